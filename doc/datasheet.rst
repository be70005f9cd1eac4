.. ----------------------------------------------------------------------------
.. datasheet.rst   Datasheet of the up-converter macro
.. ----------------------------------------------------------------------------

======================================================
Up-converter macro, 824 to 849 MHz, SKY130: datasheet
======================================================

1. Description
==============

The macro is a double-balanced Gilbert-cell up-converter for the 824 to 849 MHz uplink of a
wearable ECG patch, built on the open SKY130 PDK. It mixes a differential IF onto a single-ended
LO of -10 dBm and delivers the upper sideband to a floating 100 ohm differential load from two
back-terminated outputs. It runs from one supply of 1.7 to 1.9 V over 0 to 70 C. The LO carrier
that leaks to the output is cancelled by a signed 6-bit offset DAC, whose code is found once on
the tester at 1.8 V and 27 C and then held. After trim the leakage meets -30 dBc on every die run at
the three corners (section 4).

The macro holds five blocks, each a hand-written SPICE subcircuit on the kit's devices. A two-stage
active balun splits the LO and drives the quad gates through 2 pF. The Gilbert core carries the IF
terminations, an NMOS IF pair with PMOS bleeds, the switching quad biased from vb_quad, and 650 ohm
loads. Each output side is a common-source stage and a source follower with a 27 ohm
back-termination. A constant-gm beta multiplier gives every block its current and makes the IF
common mode, the LO gate bias and the quad gate bias. The offset DAC sinks a differential current
from the IF pair's drains. Every block is drawn, and every transistor figure of the whole macro
below comes from the five extracted layouts joined by the top level's wires, whose capacitance is
estimated from the floorplan because the top level is not drawn yet.

.. code-block:: text

              +----------+  lop/lon  +---------------------------+ core out  +----------+ outp
    lo  o-----| lo_balun |=========>| gilbert_core              |==========>| output   |----o
   50R to vss | 2 stages |  2 pF    |  quad gates at vb_quad,   |           | stage x2 |----o outn
              +----------+          |  IF pair, bleeds, loads,  |           +----------+
   ifp o---------------------------->|  IF termination           |
   ifn o---------------------------->|          dacp/dacn        |
                                    +------------^--------------+
   code5..0 o----------------------> offset_dac +
   en  o-----> bias_gm ---> 20 uA to every block, vptat, vcm_if, vb_lo, vb_quad

The macro contains no logic. The trim code and the enable are static pins, and the trim search
runs on the tester, so no synthesis flow and no logic fault apply to it.

2. Pins
=======

The pins are listed below. The trim code and the enable are static 1.8 V CMOS inputs.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
   * - en
     - input
     - High enables the macro. Low cuts every current path.
   * - code5 to code0
     - input
     - Trim code in two's complement, -32 to +31, code5 the sign bit
   * - lo
     - input
     - LO at -10 dBm, 50 ohm to vss on chip, DC-coupled
   * - ifp, ifn
     - input
     - IF, 100 ohm differential on chip with the common mode set on chip. The source must be
       AC-coupled by 1 nF to 2.2 nF a pin, or float with a DC offset at the pins within the
       bound of section 7.1.
   * - outp, outn
     - output
     - RF, 50 ohm a side, for a floating 100 ohm differential load

3. Operating conditions
=======================

The macro is specified over the conditions below. Every figure of this datasheet was taken with
the sources and load listed here.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - In the testbenches
   * - Supply
     - 1.7 to 1.9 V
     - 1.8 V at tt, 1.7 V at ss, 1.9 V at ff, and 1.7 V at 70 C at ss and ff
   * - Temperature
     - 0 to 70 C
     - 27 C at tt, 0 C at ss, 70 C at ff
   * - Process
     - SKY130 corners
     - tt, ss with resistors and capacitors high, and ff with them low
   * - RF output
     - 824 to 849 MHz, upper sideband
     - 824, 836 and 849 MHz
   * - LO
     - -10 dBm from 50 ohm
     - 10 MHz below the RF, sine
   * - IF
     - 100 ohm differential source
     - 10 MHz, -20 dBm available, floating source
   * - Load
     - floating 100 ohm differential
     - 100 ohm between outp and outn

Mismatch is sampled with 20 fixed seeds of the kit's mismatch models wherever a row asks for
samples. The same seed draws the same die at every corner.

4. Electrical characteristics
=============================

Every row of the specification is listed in the table below, with its limit and the least and
greatest of its figures over the corners, RF frequencies and mismatch samples that the row
covers. The Netlist column marks each figure as it was made. "Extracted" means the whole macro, or
for the bias loop the bias block alone, on transistors with every block taken from its extracted
layout (Magic, capacitance only, with the parallel fingers of each device merged and the p-well
junction that Magic misses added), joined by the top level's estimated wires. "Model" means the
Verilog-A model of section 6, whose parameters come from block runs at the same corner in the
same run.

.. begin generated characteristics

.. Written by uplink/datasheet.py from the sign-off table of the CI run on commit 3201164; do not edit.

.. list-table:: Electrical characteristics, CI run on commit 3201164
   :header-rows: 1
   :widths: 12 30 7 9 7 7 12 8 8

   * - Row
     - Parameter
     - Kind
     - Limit
     - Least
     - Greatest
     - Worst at
     - Netlist
     - Status
   * - ``conversion_gain``
     - Conversion gain, upper sideband over available IF power, 100 ohm differential load, transistors with the extracted core
     - binding
     - at least 3 dB
     - 4.648
     - 6.639
     - ff_1v90_70C, 849 MHz
     - extracted
     - met
   * - ``carrier_leakage``
     - LO leakage over the upper sideband at 836 MHz, code set at tt, 1.8 V, 27 C and held
     - binding
     - at most -30 dBc
     - -59.695
     - -44.816
     - ss_1v70_0C, sample 4
     - extracted
     - met
   * - ``wake_time``
     - Enable to output within 1 dB of settled, bias starting from zero
     - binding
     - at most 2 us
     - 0.6
     - 1
     - ss_1v70_0C
     - extracted
     - met
   * - ``standby_current``
     - Supply current with enable low
     - binding
     - at most 2 uA
     - 0.044197
     - 0.044197
     - ff_1v90_70C
     - extracted
     - met
   * - ``active_current``
     - Supply current with LO and IF applied
     - binding
     - at most 20 mA
     - 16.267
     - 16.267
     - tt_1v80_27C, 836 MHz
     - extracted
     - met
   * - ``output_return_loss_p``
     - Output return loss of outp against 50 ohm, worst over 824 to 849 MHz
     - binding
     - at most -10 dB
     - -23.669
     - -20.386
     - ff_1v90_70C
     - extracted
     - met
   * - ``output_return_loss_n``
     - Output return loss of outn against 50 ohm, worst over 824 to 849 MHz
     - binding
     - at most -10 dB
     - -23.669
     - -20.386
     - ff_1v90_70C
     - extracted
     - met
   * - ``output_p1db``
     - Output 1 dB compression of the upper sideband into 100 ohm differential, model
     - binding
     - at least -12 dBm
     - -10.116
     - -6.25
     - tt_1v80_27C
     - model
     - met
   * - ``function_typical``
     - Whole circuit on transistors, conversion gain at 836 MHz
     - binding
     - at least 3 dB
     - 5.846
     - 5.846
     - tt_1v80_27C, 836 MHz
     - extracted
     - met
   * - ``conversion_gain_low_supply_hot``
     - Whole circuit on transistors, conversion gain at 836 MHz at 1.7 V and 70 C
     - binding
     - at least 3 dB
     - 4.518
     - 5.65
     - ff_1v90_70C, 836 MHz, 1.7 V, 70 C
     - extracted
     - met
   * - ``power_up_function``
     - Whole circuit on transistors, conversion gain at 836 MHz once settled after enable from zero bias
     - binding
     - at least 3 dB
     - 4.666
     - 6.581
     - ff_1v90_70C
     - extracted
     - met
   * - ``bias_startup``
     - Beta-multiplier reference current after a supply ramp from zero with enable high
     - binding
     - at least 5 uA
     - 16.424
     - 26.619
     - ss_1v70_0C, 1 us ramp
     - extracted
     - met
   * - ``bias_loop_gain``
     - Peak magnitude of the beta-multiplier loop gain, loop broken at the mirror gate
     - binding
     - at most -3 dB
     - -8.1083
     - -7.9643
     - ff_1v90_70C
     - extracted
     - met
   * - ``if_cm_loop_phase_margin``
     - Phase margin of the IF common-mode regulator loop, worst of a floating IF source and one AC-coupled by 1 nF a pin
     - binding
     - at least 45 deg
     - 62.103
     - 66.573
     - ss_1v70_0C
     - extracted
     - met
   * - ``model_gain_error``
     - Model conversion gain against the transistors at 836 MHz, magnitude of the difference
     - binding
     - at most 1 dB
     - 0.056
     - 0.093
     - tt_1v80_27C
     - model
     - met
   * - ``if_offset_sigma``
     - Input-referred offset of the IF pair before trim, sigma of 20 samples at tt
     - binding
     - at most 2 mV
     - 0.22684
     - 0.22684
     - tt_1v80_27C, sigma of 20 samples
     - extracted
     - met
   * - ``dac_span``
     - Input-referred span of the offset DAC from code -32 to +31, about 16 mV
     - binding
     - 14.4 to 17.6 mV
     - 16.054
     - 16.054
     - tt_1v80_27C
     - extracted
     - met
   * - ``carrier_leakage_untrimmed``
     - LO leakage over the upper sideband at 836 MHz with code 0, printed beside the trimmed value
     - printed
     - none
     - -59.695
     - -29.407
     - -
     - extracted
     - printed
   * - ``carrier_leakage_stretch``
     - LO leakage after trim, stretch goal
     - stretch
     - at most -40 dBc
     - -59.695
     - -44.816
     - ss_1v70_0C, sample 4
     - extracted
     - met (stretch)
   * - ``if_feedthrough``
     - IF tone at the output over the upper sideband, stretch goal
     - stretch
     - at most -30 dBc
     - -46.004
     - -32.671
     - ss_1v70_0C, sample 20
     - extracted
     - met (stretch)

.. end generated characteristics

A few conditions of these rows are worth stating. The common-mode loop's margin is the worst over a
floating IF source and couplings of 1 nF, 1.5 nF and 2.2 nF a pin, the range that the pin table
allows. The active current is held at tt only, and read 20.69 mA at ff, 1.9 V and 70 C in the same
gain bench. The DAC span is held at tt only, where the code is found. The standby current is
measured at code 0. A held trim code with bits high draws more. The specification has no noise
row, and no noise analysis of the macro was run.

5. Typical characteristics
==========================

The plots below are drawn by ``uplink/plots.py`` (``make plots``) from the result folders of the
run named in each plot's footer.

.. figure:: plots/conversion_gain.png

   Conversion gain against RF frequency at the three corners, every block extracted.

.. figure:: plots/carrier_leakage.png

   LO leakage before and after trim for every die at each corner, every block extracted.

.. figure:: plots/output_compression.png

   Upper-sideband output power against available IF power at 836 MHz, model curves with the
   transistor points of the same corner.

.. figure:: plots/wake.png

   Output level after enable rises from zero bias, every block extracted.

6. Behavioural model
====================

6.1 Equations
-------------

``model/upconverter.va`` is continuous-time Verilog-A, compiled by OpenVAF into
``build/model/upconverter.osdi`` (``make model``). Its ports are the macro's pins. The enable and
the code bits are read against half the supply through a tanh step 50 mV wide. The supply draws
``supply_current_active`` when enabled and ``supply_current_standby`` when not. The LO pin is
``lo_input_resistance`` in parallel with ``lo_input_capacitance`` to vss. Each IF pin is
``if_input_resistance`` to ``if_common_mode`` in parallel with ``if_input_capacitance`` to vss.
With en low the IF common mode, the core voltage and the output common mode fall to zero, so each
output is ``output_resistance`` to vss.

The core voltage at the output stage's input is

.. code-block:: text

   v_core = 2 g / a1 * L(v_if + v_os + code * v_step, x_if, s_if) * tanh(v_lo / v_sw)
          + v_quad * (dv_lo/dt) / (2 pi f_lo A_lo)

where ``g`` is ``core_conversion_gain``, ``a1`` is ``switching_fundamental`` (the fundamental of the
model's own switching function at the nominal LO amplitude ``A_lo``), ``v_sw`` is
``lo_switching_voltage``, and ``L(x, limit, s) = x / (1 + |x / limit|^(2 s))^(1 / (2 s))`` is the
limiter of the IF pair with ``x_if = if_linear_range`` and ``s_if = if_limiter_smoothness``. An IF
tone therefore appears in the upper sideband at ``g`` times its amplitude, and a DC input-referred
offset leaks at ``2 g`` times its value. The DAC moves the offset by ``dac_step_voltage`` a code
along that in-phase axis, and ``leakage_quadrature`` is the part of the leakage at right angles to
it. Each output is a Thevenin source of ``output_common_mode`` plus or minus half of
``stage_gain * L(v_core, stage_output_limit, stage_limiter_smoothness)`` behind
``output_resistance``.

6.2 Parameters from block runs
------------------------------

The model bench (``uplink/modelbench.py``, bench ``model`` of ``signoff/upconverter.toml``) runs the
blocks below at the corner under test through the sign-off header and netlist, with every block
extracted, and derives every parameter from them. It is never fitted to the whole chain.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Run
     - Parameters
   * - Output stages with the bias block, AC at the operating point
     - input impedance at 836 MHz (the core's load in the next run), ``output_resistance``
   * - Macro with the stage inputs cut from the core and the core loaded by that impedance, IF at
       -20, -14 and -10 dBm
     - ``core_conversion_gain``, ``if_linear_range``, ``if_limiter_smoothness``, the LO and IF
       terminations, ``if_common_mode``, ``lo_nominal_amplitude`` (the LO at the pin),
       ``switching_fundamental`` (computed from it and the switching voltage),
       ``supply_current_active``
   * - The same at -20 dBm with the LO at -13 and -7 dBm
     - ``lo_switching_voltage``, solved from the core's gain at the two LO levels
   * - The same, LO only, at codes -16 and +16
     - ``offset_voltage``, ``dac_step_voltage``, ``leakage_quadrature``
   * - Output stages driven by the core's outputs from the -20 dBm run, rebuilt from their tones
       with the 2 fLO ripple kept, the difference scaled by 0.5 to 3
     - ``stage_gain``, ``stage_output_limit``, ``stage_limiter_smoothness``, ``output_common_mode``
   * - Macro with enable low
     - ``supply_current_standby``

Each limiter is fitted by solving its limit at every compressed level for each smoothness of a
fixed set, keeping the narrowest limit, and taking the smoothness whose narrowest limit follows
every level best. The narrowest limit makes the model's compression point err low.
``lo_frequency`` is the bench's LO frequency, 826 MHz, and is not extracted. The bench then
sweeps the model's IF power from -35 to 0 dBm at 836 MHz into 100 ohm differential for
``op1db_dbm``, and runs the whole macro on transistors at -20 dBm for ``gain_error_db``, at -20 dBm
with the LO at -13 and -7 dBm for the two LO rows, and at -35 dBm and the model's input 1 dB point
for the transistors' compression. The tables below give the bench's figures and
the parameters at each corner.

.. begin generated model

.. Written by uplink/datasheet.py from the model bench folders of the CI run on commit 3201164; do not edit.

.. list-table:: Model bench figures, CI run on commit 3201164
   :header-rows: 1
   :widths: 30 12 12 12

   * - Figure
     - tt_1v80_27C
     - ss_1v70_0C
     - ff_1v90_70C
   * - op1db_dbm
     - -10.116
     - -9.050
     - -6.250
   * - ip1db_dbm
     - -15.466
     - -14.881
     - -10.175
   * - model_gain_db
     - 5.948
     - 6.648
     - 4.778
   * - transistor_gain_db
     - 5.856
     - 6.592
     - 4.704
   * - gain_error_db
     - 0.093
     - 0.056
     - 0.074
   * - transistor_compression_at_model_ip1db_db
     - 0.180
     - 0.613
     - 0.554

.. list-table:: Model parameters from the block runs, CI run on commit 3201164
   :header-rows: 1
   :widths: 30 8 12 12 12

   * - Parameter
     - Unit
     - tt_1v80_27C
     - ss_1v70_0C
     - ff_1v90_70C
   * - ``supply_current_active``
     - A
     - 0.016217
     - 0.01362
     - 0.020652
   * - ``supply_current_standby``
     - A
     - 3.2689e-10
     - 1.0932e-10
     - 1.7019e-08
   * - ``lo_input_resistance``
     - ohm
     - 49.651
     - 55.706
     - 43.461
   * - ``lo_input_capacitance``
     - F
     - 1.4444e-13
     - 1.4381e-13
     - 1.464e-13
   * - ``lo_switching_voltage``
     - V
     - 0.038223
     - 0.036055
     - 0.038147
   * - ``lo_frequency``
     - Hz
     - 8.26e+08
     - 8.26e+08
     - 8.26e+08
   * - ``lo_nominal_amplitude``
     - V
     - 0.099582
     - 0.10532
     - 0.092941
   * - ``if_input_resistance``
     - ohm
     - 49.908
     - 56.001
     - 43.677
   * - ``if_input_capacitance``
     - F
     - 2.7672e-12
     - 2.7643e-12
     - 2.7653e-12
   * - ``if_common_mode``
     - V
     - 1.0207
     - 1.0046
     - 1.0562
   * - ``core_conversion_gain``
     - V/V
     - 4.2889
     - 4.1276
     - 4.0008
   * - ``switching_fundamental``
     - 1
     - 1.1837
     - 1.2034
     - 1.1698
   * - ``if_linear_range``
     - V
     - 0.24299
     - 0.10286
     - 0.58056
   * - ``if_limiter_smoothness``
     - 1
     - 0.75
     - 3
     - 0.75
   * - ``offset_voltage``
     - V
     - -7.0439e-06
     - 1.1375e-05
     - -2.0395e-05
   * - ``dac_step_voltage``
     - V
     - 0.00024629
     - 0.0002645
     - 0.00024781
   * - ``leakage_quadrature``
     - V
     - -7.5115e-05
     - -4.2958e-05
     - -0.00010781
   * - ``stage_gain``
     - V/V
     - 0.96904
     - 1.0655
     - 0.87462
   * - ``stage_output_limit``
     - V
     - 0.8969
     - 0.71022
     - 1.8753
   * - ``stage_limiter_smoothness``
     - 1
     - 1.5
     - 1.5
     - 1
   * - ``output_resistance``
     - ohm
     - 49.841
     - 56.045
     - 42.645
   * - ``output_common_mode``
     - V
     - 0.68366
     - 0.55511
     - 0.79149

.. end generated model

6.3 Records with the model
--------------------------

Two records that are too long for CI use the model. Both were run by ``uplink/modelrecords.py`` at
commit 0c7f677 on the model cards of the CI run on commit 554ccca, one ngspice run at a time, and
every figure in them comes from the model.

``make record-model-band`` sweeps the IF power from -35 to 0 dBm at 824, 836 and 849 MHz at each
corner, with the LO 10 MHz below, and reads the output tones at -20 dBm. It took 207 s of ngspice
time in 324 runs. Its results are listed below, the tones in dBc of the upper sideband.

.. list-table:: Model over the band, model cards of the CI run on commit 554ccca
   :header-rows: 1
   :widths: 14 11 11 11 11 11 11 11 9

   * - Corner
     - Small-signal gain
     - Gain at -20 dBm
     - Input 1 dB point
     - Output 1 dB point
     - Lower sideband
     - LO at code 0
     - 3 fLO - fIF and 3 fLO + fIF
     - Output 1 dB point, -12 dBm least
   * - tt_1v80_27C
     - 9.31 dB
     - 9.00 dB
     - -16.16 dBm
     - -7.85 to -7.86 dBm
     - 0.00 dBc
     - -53.8 dBc
     - -16.0 dBc
     - met at every frequency
   * - ss_1v70_0C
     - 9.52 dB
     - 8.93 dB
     - -18.21 dBm
     - -9.69 dBm
     - 0.00 dBc
     - -54.6 dBc
     - -16.3 dBc
     - met at every frequency
   * - ff_1v90_70C
     - 8.65 dB
     - 8.52 dB
     - -13.55 dBm
     - -5.89 to -5.90 dBm
     - 0.00 dBc
     - -53.0 dBc
     - -15.8 dBc
     - met at every frequency

The model has no frequency response in its core or output stage, so these figures are flat over
the band by construction. On the transistors the gain falls by 0.11 dB from 824 to 849 MHz at tt
(9.04 to 8.94 dB in the CI run whose cards the record used). The model has no path from the IF
to the output at the IF, so the IF feedthrough comes from the trim bench alone. The products at
3 fLO come from the model's switching function, whose softness is set by the third harmonic at the
core's output and so also stands for the roll-off of the core's load. The model's stage limiter
mixes the sidebands into them as well, but no output-stage bandwidth shapes them.

``make record-model-trim`` trims 200 dies at seed 1. Each die's input-referred offset is the tt
card's offset plus a normal draw with the sigma of the ``if_offset_sigma`` row of the same run
(0.2665 mV, itself from 20 samples). The code is found at the tt card by the tester's search of
section 7 and held at each corner's card, and the leakage is read in dBc of the model's upper
sideband at -20 dBm of IF. It took 84 s of ngspice time in 3,003 runs. Its results are listed
below.

.. list-table:: Model trim of 200 dies, model cards of the CI run on commit 554ccca
   :header-rows: 1
   :widths: 16 12 12 12 14 14 14 8

   * - Corner
     - Trimmed, worst
     - Trimmed, median
     - Trimmed, best
     - Dies above -30 dBc
     - Dies above -40 dBc
     - Untrimmed, worst
     - Codes
   * - tt_1v80_27C
     - -43.6 dBc
     - -49.2 dBc
     - -53.6 dBc
     - 0
     - 0
     - -29.1 dBc
     - -3 to +3
   * - ss_1v70_0C
     - -39.95 dBc
     - -50.0 dBc
     - -54.1 dBc
     - 0
     - 1
     - -29.3 dBc
     - -3 to +3
   * - ff_1v90_70C
     - -38.1 dBc
     - -46.8 dBc
     - -52.9 dBc
     - 0
     - 12
     - -28.6 dBc
     - -3 to +3

The model gives every die the nominal die's quadrature part, so this record shows the search, the
DAC's quantization and the drift of its step between corners, but not the spread of the quadrature
part with mismatch, which only the transistor trim bench of section 7 shows. At ff, 12 of the 200
dies lie above the -40 dBc stretch goal, which the 20 transistor dies of that run met with -40.007 dBc at
worst.

6.4 Limits of the model
-----------------------

The model compresses earlier than the transistors, so its output 1 dB point errs low. In the CI
run on commit 3201164 the transistors' gain fell by 0.18 to 0.61 dB from -20 dBm of IF power to the
model's input 1 dB point (table of section 6.2), and by 0.25 to 0.80 dB from -35 dBm
(``model_compression_agreement``), where the model's falls by 1 dB. The transistors' own 1 dB point
was not run. The model takes the core's conversion into the output stage's input as
a voltage gain into the impedance with which the bench loads the core, not as a transconductance
with the core's own output impedance. It carries no noise, no frequency response in its signal
path, no IF feedthrough, and no mismatch. Its dependence on the LO level, through the switching
function and the quadrature term, was not compared with transistors. ``supply_current_standby``
comes from a 200 ns run with en low from the start and no LO, so it reads 17.0 nA at ff where the
standby row, after a falling edge of en with the LO applied, reads 44.2 nA.

7. Trim procedure
=================

The trim runs on the tester at 1.8 V and 27 C with the LO applied and the IF pins at rest behind
their source. Each measurement is the LO tone at the output, read as a complex amplitude over 8 LO
cycles after 15 ns, with the code held on its pins from the start. The tester first measures codes
-16 and +16, which give the DAC's axis, and orients it so that the leakage projected on it rises
with the code. Starting from code -32 in offset binary, it tries each bit from the MSB down and
keeps the bit while the projection at the trial code is still negative. It then measures the
neighbour of the final code, if that code was not measured yet, and keeps the one of the two with
the smaller leakage. No code is measured twice, so a die takes seven or eight measurements. The
code is written to code5 to code0 and held over supply and temperature.

The trim bench (``uplink/trim.py``) runs this search on each die at tt, then applies the held code
at the corner under test. It prints the trimmed leakage, the leakage at code 0, and the parts of
the trimmed residual in phase with the corner's own DAC axis and in quadrature with it. The leakage
in dBc is taken over the die's own upper sideband from one run with the gain bench's stimulus at
the held code, because benches share no results. At ff that sideband's gain reads 4.29 to 4.99 dB
over the dies against 4.69 dB for the gain bench's die without mismatch. The table below gives
the worst of each part, the DAC step at the corner over the tester's for the same die, and the
loss from holding the tester's code against the code that the corner would choose.

.. begin generated trim

.. Written by uplink/datasheet.py from the trim bench folders of the CI run on commit 3201164; do not edit.

.. list-table:: Parts of the trimmed leakage, 20 dies a corner, CI run on commit 3201164
   :header-rows: 1
   :widths: 14 12 12 14 14

   * - Corner
     - In phase, worst
     - Quadrature, worst
     - DAC step over the tester's
     - Cost of the held code, worst
   * - tt_1v80_27C
     - -46.0 dBc
     - -53.1 dBc
     - 0.99 to 1.01
     - 0.00 dB
   * - ss_1v70_0C
     - -44.9 dBc
     - -52.4 dBc
     - 1.04 to 1.08
     - 4.62 dB
   * - ff_1v90_70C
     - -45.5 dBc
     - -51.5 dBc
     - 0.91 to 0.93
     - 0.00 dB

.. end generated trim

7.1 DC-coupled source
---------------------

A floating source that is DC-coupled puts its differential offset straight onto the IF pair, where
no code removes it. An offset Vdc between the pins gives an LO tone of 2 Vdc / Vif against the
sideband, which adds in phase to the trimmed residual at worst. The table below gives, for each
corner, the largest offset at the pins that keeps the worst trimmed die of the run within -30 dBc.
No offset keeps a die within the -40 dBc stretch goal, so a DC-coupled system that needs better
than -30 dBc must be trimmed with its baseband attached. An AC-coupled source must use at least
1 nF a pin, the capacitor that costs 0.2 dB of gain at 10 MHz with 50 ohm on each side of it, and
at most 2.2 nF, the largest with which the common-mode loop and the wake time were run.

.. begin generated offset

.. Written by uplink/datasheet.py from the trim and model bench folders of the CI run on commit 3201164; do not edit.

.. list-table:: Largest offset of a DC-coupled IF source, CI run on commit 3201164
   :header-rows: 1
   :widths: 14 14 12 12 14 12

   * - Corner
     - Trimmed leakage, worst
     - IF termination a pin
     - IF between the pins, peak
     - Offset at the pins for -30 dBc
     - Offset in the source
   * - tt_1v80_27C
     - -45.89 dBc
     - 49.9 ohm
     - 44.7 mV
     - 0.59 mV
     - 1.19 mV
   * - ss_1v70_0C
     - -44.82 dBc
     - 56.0 ohm
     - 47.3 mV
     - 0.61 mV
     - 1.22 mV
   * - ff_1v90_70C
     - -45.33 dBc
     - 43.7 ohm
     - 41.7 mV
     - 0.55 mV
     - 1.09 mV

.. end generated offset

8. Enable and standby
=====================

With en low every current path is cut, the beta multiplier's branches and its start-up are off,
vcm_if is held at vss, vb_quad is pulled to vdd, and the follower gates are pulled to vss. The
wake time is measured from the enable edge, with every bias node starting from zero, to an output
within 1 dB of its settled level. The standby current is averaged at code 0 over 1 us from 2 us
after a real falling edge of en with the LO applied. Both are rows of section 4.

9. Layout
=========

Every block is drawn by a short gdstk script in ``layout/`` that places the kit's Magic device
cells and joins them with metal2 straps, metal3 stubs and metal4 buses in channels between the
rows. Each block has a sign-off configuration of its own, in which it had zero DRC errors in Magic
and in the kit's KLayout deck and matched its schematic in netgen in the CI run on commit 3201164. Its extraction
(Magic, capacitance only) is what every bench of the macro simulates, with the parallel fingers of
each device merged and the p-well junction that Magic misses added from the layout's list of wells.
Every drawn resistor equals its schematic device's resistance with its end contacts within 2 %,
from the kit's model (``tests/test_resistors.py``). The matching of each block is listed below.

.. list-table:: Drawn blocks, areas from LVS in the CI run on commit 3201164
   :header-rows: 1
   :widths: 16 14 70

   * - Block
     - Area
     - Matching
   * - gilbert_core
     - 15,597 um2
     - IF pair in an ABBA/BAAB array with dummies in its own p-well over deep n-well, each quad
       device split into halves in a 2 x 4 array with the LO lines crossed, loads interdigitated,
       dacp and dacn and lop and lon routed as matched pairs
   * - lo_balun
     - 26,117 um2
     - one column that is its own mirror image with the two sides of each pair exchanged, the
       splitter and limiter pairs over deep n-well, the grounded gate's capacitor beside its gate
   * - offset_dac
     - 30,815 um2
     - binary cells of unit devices in one common-centroid array with dummies, bit 5 at both ends,
       the replica pair over deep n-well, the two cascodes and bus lines mirrored
   * - output_stage
     - 9,468 um2, drawn once and used twice
     - follower in its isolated p-well over deep n-well, sink and common-source devices about a
       central replica, back-termination strips under the output bus
   * - bias_gm
     - 25,112 um2
     - the 1 : 8 pair in one row (dummy, four K units, the unit, four K units, dummy), every mirror
       of the reference in one array of 4 rows of 8 units with a dummy at each row end, each
       mirror's units point-symmetric about the array's centre

.. figure:: plots/bias_gm_layout.png

   The drawn bias block.

.. figure:: plots/gilbert_core_layout.png

   The drawn Gilbert core.

.. figure:: plots/lo_balun_layout.png

   The drawn LO balun.

.. figure:: plots/offset_dac_layout.png

   The drawn offset DAC.

.. figure:: plots/output_stage_layout.png

   The drawn output stage.

The top level is not drawn yet. Its nets between blocks are capacitors in ``circuits/upconverter.spice``,
sized by ``uplink/floorplan.py`` from the blocks' drawn outlines and pins, and the macro's area is
the floorplan's, 465.3 by 328.9 um or 153,030 um2 (``make floorplan`` on commit 3201164).
The sign-off DRC ran no antenna rules, and no antenna check of the blocks was run.

10. Crossings
=============

Besides the three sign-off corners, each block's shortest bench was run once at four crossings of
the operating ranges: ss and ff at 1.7 V and 70 C, ff at 1.9 V and 0 C with resistors and
capacitors high, and ss at 1.7 V and 0 C with them low (``make crossings``, configuration
``crossings/crossings.toml``, on commit 7791b83, every block extracted). Every crossing met the
limits of the rows that its benches carry. The conversion gain at 836 MHz with the IF source
coupled by 1 nF a pin read 4.39 to 6.83 dB, the lowest at ff, 1.7 V and 70 C, and the IF pair kept
0.259 to 0.300 V across it at the LO crossing. The common-mode loop kept 61.9 to 66.5 degrees of
margin, and the DAC span read 15.6 to 17.1 mV. The supply current at ff, 1.7 V and 70 C read
19.9 mA. The figures, and the two failures that an earlier crossing run found and that were mended,
are in the crossings record (Up-converter crossings, sections 2 and 3).

11. Verification
================

``make test`` builds the model, draws and extracts every block, runs the unit tests, and then runs
the sign-off command ``signoff run`` on the configuration of each drawn block (its DRC, LVS,
extraction and its row on the block alone) and on ``signoff/upconverter.toml`` (every row of
section 4). Only a run whose last line is SIGNOFF PASS is signed off. The sign-off command plants
each fault below in a copy of the project and reruns the check that must catch it.

.. begin generated faults

.. Written by uplink/datasheet.py from the sign-off reports of the CI run on commit 3201164; do not edit.

.. list-table:: Planted faults, CI run on commit 3201164
   :header-rows: 1
   :widths: 20 14 8 58

   * - Fault
     - Configuration
     - Status
     - Result
   * - ``quad_source_on_drain_fingers``
     - gilbert_core
     - pass
     - caught by lvs:gilbert_core: the ports dacp and dacn are shorted; the ports dacp and outp are shorted; the ports dacp and outn are shorted
   * - ``limiter_loads_half_length``
     - lo_balun
     - pass
     - caught by lvs:lo_balun: Xr2p is res_high_po W=5.7 L=5.6 in the schematic and W=5.7 L=2.8 in the layout; Xr2n is res_high_po W=5.7 L=5.6 in the schematic and W=5.7 L=2.8 in the layout
   * - ``dac_msb_pair_on_bit4``
     - offset_dac
     - pass
     - caught by lvs:offset_dac: Xc4 is nfet_01v8 W=32 L=2 in the schematic and W=40 L=2 in the layout; Xc5 is nfet_01v8 W=64 L=2 in the schematic and W=56 L=2 in the layout
   * - ``dac_msb_cell_units``
     - upconverter
     - pass
     - caught by spec:dac_span: 12.034 mV (at least 14.4, at most 17.6) at tt_1v80_27C
   * - ``follower_sink_half_units``
     - upconverter
     - pass
     - caught by spec:output_p1db: -13.538 dBm (at least -12) at ss_1v70_0C; 3 values from -13.538 to -10.907, 2 outside

``signoff/bias_gm.toml`` ended in SIGNOFF PASS.
``signoff/gilbert_core.toml`` ended in SIGNOFF PASS.
``signoff/lo_balun.toml`` ended in SIGNOFF PASS.
``signoff/offset_dac.toml`` ended in SIGNOFF PASS.
``signoff/output_stage.toml`` ended in SIGNOFF PASS.
``signoff/upconverter.toml`` ended in SIGNOFF PASS.

.. end generated faults

Except for the crossings of section 10 and the model records of section 6.3, which name their own
runs, the figures of this datasheet come from the CI run on commit 3201164, one run of ``.ci/run``
in a fresh clone with an empty HOME, on 8 cores. It exited 0 after 44 minutes and 39 seconds of
wall time. The bench run times, the span of each single-thread run's folder summed over the runs of
each bench, are listed below as ``make test`` prints them (``uplink/cputime.py``). Their sum of
9,750 s is within the 10,500 s that keeps CI inside 120 minutes on a 2-core machine.

.. list-table:: Bench run times, CI run on commit 3201164
   :header-rows: 1
   :widths: 20 12 16

   * - Bench
     - Runs
     - Seconds
   * - trim
     - 62
     - 4,893
   * - model
     - 3
     - 2,691
   * - gain
     - 14
     - 876
   * - wake
     - 3
     - 713
   * - offset
     - 21
     - 406
   * - standby
     - 1
     - 136
   * - startup
     - 6
     - 17
   * - cmloop
     - 3
     - 13
   * - match
     - 3
     - 4
   * - loop
     - 3
     - 2
   * - total
     - 
     - 9,750

12. Open items
==============

The items below stand in ``signoff/pending``, which CI prints. None of them is a row of the
specification.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - DAC step drift
     - The DAC step at each corner over the tester's step for the same die reads 0.905 to 0.931 at ff
       and 1.041 to 1.084 at ss in the CI run on commit 3201164, outside the 0.95 to 1.05 that the plan asks. Every
       trimmed die still meets the leakage row, and so does the run with 12 mV in the source.
   * - P-well junctions
     - Every drawn block takes its p-well capacitance from extraction, with the part that Magic
       misses added as an estimate, because the kit's pw2dn diode stalled the whole-macro
       transient in which it was tried.
   * - Series resistor ends
     - LVS adds the lengths of series resistor strips and ignores their end contacts, so the
       project's own resistor test stands in for it.
   * - Sign-off table
     - For the printed row ``carrier_leakage_untrimmed``, which has no limit, the sign-off command's
       own table gives the first sample's value as the worst. The row gates nothing, and the table
       of section 4 shows no worst for it.
