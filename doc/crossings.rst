.. ----------------------------------------------------------------------------
.. crossings.rst   Figures at the crossings of the operating ranges
.. ----------------------------------------------------------------------------

========================
Up-converter crossings
========================

1. Crossings
============

Besides its three sign-off corners, the macro was run once at the crossings that
the specification's ranges allow. Each crossing is a corner of the configuration
``crossings/crossings.toml``, which lives outside ``signoff/`` so that CI does not
run it.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 12 32

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
     - Reason
   * - ss_1v70_70C
     - ss
     - 1.7 V
     - 70 C
     - high
     - slow and hot at low supply, least stack headroom
   * - ff_1v70_70C
     - ff
     - 1.7 V
     - 70 C
     - low
     - fast and hot at low supply, where the first cut lost its gain
   * - ff_1v90_0C_rc_high
     - ff
     - 1.9 V
     - 0 C
     - high
     - passives against transistors, fast devices with high resistors
   * - ss_1v70_0C_rc_low
     - ss
     - 1.7 V
     - 0 C
     - low
     - passives against transistors, slow devices with low resistors

2. Results
==========

Each block's shortest bench was run once at each crossing by ``make crossings``
on commit 7791b83, with every block taken from its extracted layout: the gain
bench at 836 MHz (whole macro), ``startup``, ``loop`` and ``cmloop`` (bias),
``offset`` (offset DAC) and ``match`` (output stages). The table below is the one
that ``make crossings`` prints (``uplink/crossings.py``). The gain is the gain
bench's last run at the crossing, with the IF source coupled by 1 nF a pin, which
read 0.11 to 0.14 dB below the floating source at every crossing. The start-up
figure is the worse of the 1 us and 100 us supply ramps, and the common-mode
margin is the worst over a floating IF source and couplings of 1 nF, 1.5 nF and
2.2 nF a pin.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain (dB)
     - IF pair headroom (V)
     - LO swing (V)
     - Supply (mA)
     - S22 (dB)
     - Start-up (uA)
     - Bias loop (dB)
     - CM margin (deg)
     - DAC span (mV)
   * - ss_1v70_70C
     - 5.559
     - 0.3
     - 0.5226
     - 15.56
     - -20.1
     - 19.16
     - -8.223
     - 61.94
     - 15.56
   * - ff_1v70_70C
     - 4.393
     - 0.2935
     - 0.4713
     - 19.94
     - -20.8
     - 26.02
     - -7.904
     - 65.95
     - 15.62
   * - ff_1v90_0C_rc_high
     - 6.828
     - 0.2689
     - 0.502
     - 12.93
     - -22.87
     - 16.55
     - -8.264
     - 62.41
     - 15.59
   * - ss_1v70_0C_rc_low
     - 5.221
     - 0.2593
     - 0.4872
     - 18.61
     - -20.29
     - 22.87
     - -7.74
     - 66.54
     - 17.07

Every crossing meets the limits of the rows that its benches carry. The lowest
gain is 4.39 dB at ff_1v70_70C. The DAC span is held to its limits at tt only,
where the trim code is found, and stays inside them at every crossing here. The
supply current of 19.9 mA at ff_1v70_70C is within 20 mA, a limit that the
specification states at tt, 1.8 V and 27 C only. The same run also took the gain
bench's row at 1.7 V and 70 C at the two crossings of other supply and
temperature, which the table leaves out because they are not the crossing's own
conditions. The lowest of them, ss with resistors and capacitors low at 1.7 V and
70 C, read 3.96 dB.

3. Failures met and mended
==========================

The first run of the crossings found two failures, both mended before the run
above:

- The start-up bench's supply ramp stopped with a vanishing time step at
  ff_1v70_70C. The kit's pw2dn diode on the offset DAC's p-well caused it, and
  the well returned to its estimated junction capacitor. The same case at
  ff_1v90_70C is the sign-off corner and is a row in every CI run.
- The common-mode loop read 36.5 to 37.0 degrees at every crossing with an IF
  source coupled by 100 pF a pin. The regulator was recompensated, and the
  ``if_cm_loop_phase_margin`` row now runs the whole coupling sweep at every
  corner.
