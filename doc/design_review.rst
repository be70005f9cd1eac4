.. ----------------------------------------------------------------------------
.. design_review.rst   Design review findings and their coverage
.. ----------------------------------------------------------------------------

=================================
Up-converter design review record
=================================

1. Findings
===========

The architecture was reviewed before design work by working concrete cases
through it. Each finding that held is listed below with its failing case, its
severity, the fix now in the design and the test or run that covers it. A run
named as a bench is part of every sign-off run. A recorded run is a make target
that is run by hand, and its figure is given in the table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The leakage budget did not close by its own rule. In-phase parts add as
       amplitudes and quad offset adds in power, which gives -30.1 dBc, and with
       the low-resistor IF level and the kit's mismatch scaling for short
       devices the worst sample reached about -27 dBc.
     - serious
     - Budget recomputed at 3 sigma and 41.6 mV. IF path offset sigma held to
       0.5 mV (IF pair L of 1 um, bleed at gm/ID near 5) and quad pair sigma to
       1.25 mV.
     - ``carrier_leakage`` row, 20 samples at three corners (trim bench), and
       the ``if_offset_sigma`` row (offset bench, 20 samples at tt).
   * - 2
     - A plain mirrored DAC unit makes the input-referred step follow the IF
       pair's I/gm, which grows 20 to 30% from tt to ff at 70 C with low
       resistors. A die trimmed at tt is left with about 0.7 mV.
     - serious
     - Unit current from a scaled replica of the IF pair driven by half of the
       weak-inversion beta multiplier's resistor voltage, so the step follows
       absolute temperature alone.
     - Offset bench at all three corners, ``dac_span`` printed at each. On the
       schematic the span read 13.8, 16.6 and 20.3 mV at ss, tt and ff (runs of
       2026-12-22), a drift of 0.83 and 1.22 against the 0.15 allowed. The ff
       drift is open and stands in the pending list.
   * - 3
     - A sign-only search from code 0 in two's complement sends a die needing
       code -10 to +31 and leaves up to one LSB.
     - serious
     - Offset-binary search from code -32 on the oriented DAC axis, keeping a
       trial bit while the projection stays negative, then a comparison with
       the next code up. Nine transients.
     - Trim tests: linear dies needing -30, -3, +3 and +29, a sign-swapped
       DAC, both orders of the final comparison, a tone of known level and
       phase, and a garbled waveform that must fail.
   * - 4
     - DAC switch capacitance that moves with code on the quad source nodes
       commutates into leakage in quadrature with the DAC, about -46 dBc per
       fF, and cannot be trimmed.
     - serious
     - One common-gate NMOS cascode on each DAC output, so each quad source
       node sees one fixed drain at every code.
     - Recorded run ``make record-dac-axis``: the leakage phasor at codes -32,
       0 and +31 at tt without mismatch, on the schematic. Its quadrature part
       moved by -61.9 dBc of the sideband (run of 2026-12-22).
   * - 5
     - An AC loop-gain run about the beta multiplier's zero-current point
       reads a tiny gain and passes without measuring anything.
     - serious
     - The loop bench reads the reference at the same operating point and
       prints a failing gain below 10 uA, or when the two gate nets differ by
       over 1 mV, which shows that the operating point fell back to a
       transient one. A nodeset near the running point keeps a good circuit
       off the zero state.
     - ``bias_loop_gain`` row, and unit tests that run the loop bench with the
       bias held off (failing value expected) and from a zero-current nodeset
       (a real running point or the failing value, never a quiet pass).
   * - 6
     - A standby run that starts with en low reads only leakage, so a macro
       whose en leaves the beta multiplier running would pass.
     - serious
     - The standby bench holds en high until the macro runs, drops it with a
       1 ns edge while the LO runs, averages the current over 1 us from 2 us
       after the fall, and fails when the current before the fall was under
       10 mA.
     - ``standby_current`` row at ff, 1.9 V, 70 C.
   * - 7
     - At a -8 dBm sideband the follower gate must rise about 0.45 V with its
       body effect while only 0.33 to 0.40 V remain below vdd at ss, 0 C.
     - serious
     - Follower in an isolated p-well tied to its source. Design target
       -10 dBm against the -12 dBm limit.
     - ``output_p1db`` row, model bench (not built yet, listed in the pending
       list).
   * - 8
     - The trim repeats the tt search for each corner and sample, which with
       long windows took 160 to 240 CPU-minutes for the trim alone.
     - serious
     - Each LO-only transient starts from the operating point with 50 ns of
       settling and 16 LO cycles.
     - CPU time of each bench from the CI log, in the README.
   * - 9
     - The quad source nodes swing at twice the LO rate and put about 95 mV of
       common-mode ripple on both core outputs, which costs compression
       margin.
     - moderate
     - Ripple budgeted at 100 mV, quad source capacitance kept small.
     - Gain bench prints ``ripple_2lo_mv`` at every corner.
   * - 10
     - With the LO common mode at 0.97 V the quad sources fall near 0.34 V at
       each LO crossing at ss, under the 0.38 V the IF pair needs.
     - moderate
     - Balun load drop held to 0.60 V at high resistors, LO common mode at
       least 1.10 V at ss.
     - Gain bench prints ``quad_source_min_v`` at every corner.
   * - 11
     - An IF source AC-coupled by 1 nF per pin, which the pin table allowed,
       starts discharged after sleep. The IF common mode must charge 2 nF to
       0.9 V, which takes about 6 us from a 0.3 mA bias, against the 2 us wake
       limit. Benches that start from the operating point cannot see it.
     - serious
     - The largest coupling capacitor is stated as 1 nF per pin. The IF
       common-mode driver is a PMOS pass device under an amplifier, which
       sources up to about 20 mA while vcm_if is low, and vcm_if is held at vss
       in standby so the charge always starts from 0 V. An NMOS follower was
       not possible, because its gate would need about 1.75 V at ss.
     - ``wake_time`` row: the wake bench couples the IF through 1 nF per pin,
       discharged at the start.
