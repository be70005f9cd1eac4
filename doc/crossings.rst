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
on commit c46a773: the gain bench at 836 MHz (LO balun, Gilbert core and output
stages), ``startup``, ``loop`` and ``cmloop`` (bias), ``offset`` (offset DAC) and
``match`` (output stages). The Gilbert core is the extracted layout and the other
blocks are schematics. The table below is the one that ``make crossings`` prints
(``uplink/crossings.py``). The start-up figure is the worse of the 1 us and 100 us
supply ramps, and the common-mode margin is the worst over a floating IF source
and couplings of 100 pF to 1 nF a pin.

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
     - 8.221
     - 0.3131
     - 0.5698
     - 15.04
     - -20.42
     - 19.21
     - -8.215
     - 58.51
     - 17.9
   * - ff_1v70_70C
     - 8.14
     - 0.3006
     - 0.5286
     - 20.4
     - -19.82
     - 26.2
     - -7.911
     - 59.46
     - 19.29
   * - ff_1v90_0C_rc_high
     - 9.972
     - 0.2845
     - 0.524
     - 13.52
     - -24.31
     - 16.65
     - -8.274
     - 59.29
     - 15.59
   * - ss_1v70_0C_rc_low
     - 8.652
     - 0.2669
     - 0.4909
     - 17.89
     - -20.27
     - 22.91
     - -7.731
     - 59.53
     - 14.75

Every crossing meets the limits of the rows that its benches carry. The DAC span
is held to its limits at tt only, where the trim code is found; its values here
follow temperature as described in the pending list (DAC step drift). The supply
current of 20.4 mA at ff_1v70_70C is above 20 mA, but the specification states
that limit at tt, 1.8 V and 27 C only (15.9 mA there).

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
