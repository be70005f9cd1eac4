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
the tester at 1.8 V and 27 C and then held, so that the leakage stays at -30 dBc or better over
the operating ranges.

The macro holds five blocks, each a hand-written SPICE subcircuit on the kit's devices. A two-stage
active balun splits the LO and drives the quad gates through 2 pF. The Gilbert core carries the IF
terminations, an NMOS IF pair with PMOS bleeds, the switching quad biased from vb_quad, and 650 ohm
loads. Each output side is a common-source stage and a source follower with a 27 ohm
back-termination. A constant-gm beta multiplier gives every block its current and makes the IF
common mode, the LO gate bias and the quad gate bias. The offset DAC sinks a differential current
from the IF pair's drains. The Gilbert core is drawn, and every transistor figure below comes from
its extracted layout with the other four blocks as schematics.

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
     - IF, 100 ohm differential on chip with the common mode set on chip. The source must float,
       or be AC-coupled by at most 1 nF a pin.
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
     - tt; ss with resistors and capacitors high; ff with them low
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
covers. The Netlist column marks each figure as it was made. "Extracted core" means the whole
macro on transistors with the Gilbert core taken from its extracted layout (Magic, capacitance
only, with the parallel fingers of each device merged) and the other four blocks as schematics,
which carry junction areas and estimated wire and well capacitance. "Model" means the Verilog-A
model of section 6, whose parameters come from block runs at the same corner in the same run.
No figure in this datasheet comes from a schematic of the Gilbert core.

.. begin generated characteristics

.. end generated characteristics

5. Typical characteristics
==========================

The plots below are drawn by ``uplink/plots.py`` (``make plots``) from the result folders of the
run named in each plot's footer.

.. figure:: plots/conversion_gain.png

   Conversion gain against RF frequency at the three corners, extracted core.

.. figure:: plots/carrier_leakage.png

   LO leakage before and after trim for every die at each corner, extracted core.

.. figure:: plots/output_compression.png

   Upper-sideband output power against available IF power at 836 MHz, model curves with the
   transistor points of the same corner.

.. figure:: plots/wake.png

   Output level after enable rises from zero bias, extracted core.

6. Behavioural model
====================

6.1 Equations
-------------

``model/upconverter.va`` is continuous-time Verilog-A, compiled by OpenVAF into
``build/model/upconverter.osdi`` (``make model``). Its ports are the macro's pins. The enable and
the code bits are read against half the supply through a tanh step 50 mV wide. The supply draws
``supply_current_active`` when enabled and ``supply_current_standby`` when not. The LO pin is
``lo_input_resistance`` in parallel with ``lo_input_capacitance`` to vss, and each IF pin is
``if_input_resistance`` in parallel with ``if_input_capacitance`` to ``if_common_mode``.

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
blocks below at the corner under test through the sign-off header and netlist, with the drawn core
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
       terminations, ``if_common_mode``, ``lo_switching_voltage`` (from the ratio of the tone at
       3 fLO + fIF to the upper sideband), ``supply_current_active``
   * - The same, LO only, at codes -16 and +16
     - ``offset_voltage``, ``dac_step_voltage``, ``leakage_quadrature``
   * - Output stages driven by the core's outputs from the -20 dBm run, rebuilt from their tones
       with the 2 fLO ripple kept, the difference scaled by 0.5 to 3
     - ``stage_gain``, ``stage_output_limit``, ``stage_limiter_smoothness``, ``output_common_mode``
   * - Macro with enable low
     - ``supply_current_standby``

Each limiter is fitted by solving its limit at every compressed level for each smoothness of a
fixed set, keeping the narrowest limit, and taking the smoothness whose narrowest limit follows
every level best. The narrowest limit makes the model's compression point err low. The bench then
sweeps the model's IF power from -35 to 0 dBm at 836 MHz into 100 ohm differential for
``op1db_dbm``, and runs the whole macro on transistors at -20 dBm for ``gain_error_db`` and at the
model's input 1 dB point as a check of the compression. The tables below give the bench's figures and
the parameters at each corner.

.. begin generated model

.. end generated model

6.3 Records with the model
--------------------------

RECORDS

7. Trim procedure
=================

The trim runs on the tester at 1.8 V and 27 C with the LO applied and the IF pins at rest behind
their source. Each measurement is the LO tone at the output, read as a complex amplitude over a
whole number of LO cycles. The tester first measures codes -16 and +16, which give the DAC's axis,
and orients it so that the leakage projected on it rises with the code. Starting from code -32 in
offset binary, it tries each bit from the MSB down and keeps the bit while the projection at the
trial code is still negative. It then measures the neighbour of the final code and keeps the one
of the two with the smaller leakage. That is nine measurements. The code is written to code5 to
code0 and held over supply and temperature.

The trim bench (``uplink/trim.py``) runs this search on each die at tt, then applies the held code
at the corner under test. It prints the trimmed leakage, the leakage at code 0, and the parts of
the trimmed residual in phase with the corner's own DAC axis and in quadrature with it. The table
below gives the worst of each part, the DAC step at the corner over the tester's for the same die,
and the loss from holding the tester's code against the code that the corner would choose.

.. begin generated trim

.. end generated trim

8. Enable and standby
=====================

With en low every current path is cut, the beta multiplier's branches and its start-up are off,
vcm_if is held at vss, vb_quad is pulled to vdd, and the follower gates are pulled to vss. The
wake time is measured from the enable edge, with every bias node starting from zero, to an output
within 1 dB of its settled level. The standby current is averaged over 1 us from 2 us after a real
falling edge of en with the LO applied. Both are rows of section 4.

9. Layout
=========

Only the Gilbert core is drawn, by ``layout/gilbert_core.py``, which places the kit's Magic device
cells with gdstk. The IF pair is two devices of four units each in an ABBA/BAAB array with
dummies, in its own p-well over deep n-well. The quad is four devices whose pairs share one
centroid, and the loads are interdigitated. dacp and dacn are routed as a matched pair, and so are
lop and lon. The LO lines reach the two quad columns as mirror images on the same levels but do
not cross, which section 12 lists as open.

.. figure:: plots/gilbert_core_layout.png

   The drawn Gilbert core.

The core measures 101.6 by 148.7 um, 15,110 um2. It has no DRC error in Magic or in the kit's
KLayout deck, and it matches its schematic in netgen. Its extracted capacitance of dacp against
dacn, and of lop against lon, agrees net by net within 0.5 fF (``make record-core-caps``).

The whole macro is estimated at about 54,200 um2 (``make area``). The estimate packs every
transistor and resistor of the four undrawn blocks as densely as the drawn core packs its own,
4.26 times their drawn device area, and adds the MIM capacitors at 1.2 times their plate area,
because they can sit over other devices and need only their spacing. The MIM capacitors of the
bias block and the balun, 14,100 um2 of plate, dominate the estimate.

10. Crossings
=============

Besides the three sign-off corners, each block's shortest bench was run once at four crossings of
the operating ranges: ss and ff at 1.7 V and 70 C, ff at 1.9 V and 0 C with resistors and
capacitors high, and ss at 1.7 V and 0 C with them low (``make crossings``, configuration
``crossings/crossings.toml``, on commit c46a773, extracted core). Every crossing met the limits of
the rows that its benches carry. The conversion gain at 836 MHz read 8.14 to 9.97 dB, the IF pair
kept 0.267 to 0.313 V across it at the LO crossing, and the common-mode loop kept 58.5 to 59.5
degrees of margin. The supply current at ff, 1.7 V and 70 C read 20.4 mA, above the 20 mA that
the specification states at tt, 1.8 V and 27 C only. The figures and the two failures that the
first crossing run found and that were mended are in ``doc/crossings.rst``.

11. Verification
================

``make test`` builds the model, draws and extracts the core, runs the unit tests, and then runs
the sign-off command ``signoff run`` on ``signoff/gilbert_core.toml`` (the drawn core's DRC, LVS,
extraction and tail current) and ``signoff/upconverter.toml`` (every row of section 4). Only a
run whose last line is SIGNOFF PASS is signed off. The sign-off command plants each fault below in
a copy of the project and reruns the check that must catch it.

.. begin generated faults

.. end generated faults

VERIFICATION

12. Open items
==============

The items below stand in ``signoff/pending``, which CI prints. None of them is a row of the
specification, and each is a finding of the design review that is not yet closed.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - DAC step drift
     - The DAC step at ss and ff differs from the tester's step for the same die by more than the
       0.15 that the plan allows (section 7 gives the figures). The cause is the unequal drain
       levels of the DAC's replica pair, and a cascode does not fit at ss. Every trimmed die still
       meets the leakage row.
   * - P-well junctions
     - Every p-well outside the drawn core keeps an estimated junction capacitor, because the kit's
       pw2dn diode stalled the transients in which it was tried.
   * - LO line crossing
     - The LO lines of the drawn core mirror each other but do not cross. Each quad device would
       have to be split into halves in a 2 x 4 array.
