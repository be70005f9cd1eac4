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
     - ``standby_current`` row at ff, 1.9 V, 70 C, run at code 0 only. A
       held trim code with bits high draws more, which the datasheet states
       beside the row.
   * - 7
     - At a -8 dBm sideband the follower gate must rise about 0.45 V with its
       body effect while only 0.33 to 0.40 V remain below vdd at ss, 0 C.
     - serious
     - Follower in an isolated p-well tied to its source. Design target
       -10 dBm against the -12 dBm limit.
     - ``output_p1db`` row, model bench: -9.69 dBm at ss, -7.85 dBm at tt and
       -5.89 dBm at ff (model, CI run on commit 554ccca). The planted follower
       sink of 100 units in place of 200 is caught by it at -15.97 dBm (ss).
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
     - Ripple budgeted at 100 mV, quad source capacitance kept small. The
       model's output-stage runs are driven by the core's outputs with this
       ripple kept.
     - Gain bench prints ``ripple_2lo_mv`` at every corner, and the
       ``output_p1db`` row.
   * - 10
     - With the LO common mode at 0.97 V the quad sources fall near 0.34 V at
       each LO crossing at ss, under the 0.38 V the IF pair needs.
     - moderate
     - Balun load drop held to 0.60 V at high resistors, LO common mode at
       least 1.10 V at ss.
     - Gain bench prints ``quad_source_min_v`` at every corner.

2. Review of the first cut
==========================

The first cut was run outside its three corners and its waveforms were read.
Each finding is listed below with the same columns. Figures marked schematic
or extracted name the netlist of the Gilbert core in that run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The gain read -3.2 dB at ff, 1.7 V, 70 C and 1.5 dB at ss, 1.7 V,
       70 C. The quad gates sat at vdd less the balun drop while the IF pair's
       gate was held near 1.0 V, so every volt of supply lost came out of the
       IF pair, which kept 0.08 V.
     - serious
     - The quad gates are AC-coupled from the balun by 2 pF and biased through
       20 kohm from ``vb_quad``. bias_gm makes ``vb_quad`` from one 20 uA
       current through a copy of the tail resistor, a 17 kohm headroom
       resistor and one quad-density diode.
     - ``conversion_gain_low_supply_hot`` row at ss and ff, and
       ``if_pair_vds_min_v`` printed by the gain bench at every corner.
   * - 12
     - The IF common-mode regulator had oscillated until a Miller capacitor
       was added, and no row showed its stability.
     - serious
     - ``cmloop`` bench, loop broken at the regulator's sense input with the
       real core and the IF source floating or coupled. The first bench run
       showed 33 to 40 degrees with 1 nF a pin, so the regulator's sink was
       raised from 60 to 240 uA, and finding 25 raised it again.
     - ``if_cm_loop_phase_margin`` row at every corner, and unit tests that
       run the bench with the macro and the pass device held off (failing
       value expected).
   * - 13
     - The offset bench drove the quad gates from two ideal sources through
       270 ohm in place of the balun.
     - serious
     - The offset and DAC span come from four LO-only transients of the whole
       macro: code 0 at rest, code 0 with about 2 mV at the IF pins, and codes
       -32 and +31.
     - ``if_offset_sigma`` and ``dac_span`` rows, and unit tests of the
       measurement with a known slope and offset, a sign-swapped axis, a
       quadrature part, an input that never reached the pins and a garbled or
       missing run.
   * - 14
     - Every die trimmed to a code near zero and was left with a part in
       quadrature with the DAC, -38.0, -36.7 and -35.3 dBc worst at tt, ss and
       ff.
     - serious
     - The AC-coupled quad gates and the balun rework of finding 15 lowered
       the LO common mode on the quad sources. The core is drawn with dacp and
       dacn matched. In the CI run on commit c46a773, with the extracted core,
       the worst trimmed dies read -42.7, -41.1 and -40.0 dBc at tt, ss and ff,
       and the worst quadrature parts -44.4, -41.1 and -48.5 dBc.
     - ``carrier_leakage`` row with the extracted core, and ``inphase_dbc``
       and ``quadrature_dbc`` printed by the trim bench for every die.
   * - 15
     - The balun's grounded gate was decoupled by 2 pF, so lop and lon
       differed by 2.8 dB and 7 degrees, the swing was 0.29 to 0.40 V, and 30
       to 40 mV of LO common mode reached the quad gates.
     - moderate
     - Two-stage balun: a splitter pair with 10.4 pF on its grounded gate
       drives a limiting pair, and both tails are made of small mirror units.
       The quad gates see 0.49 to 0.57 V within 0.3 dB and 1 degree with 2 to
       5 mV of LO common mode, and the IF tone between the core outputs of a
       die with no mismatch fell from -20 to -26 dBc to -44 to -55 dBc (gain
       bench, extracted core, corners and crossings). With mismatch the IF
       tone at the output still reads up to -20.7 dBc at ss.
     - Gain bench prints ``lo_swing_v``, ``lo_imbalance_db``,
       ``lo_phase_error_deg``, ``lo_common_mode_mv`` and ``core_if_dbc``, and
       the stretch row ``if_feedthrough``.
   * - 16
     - The trim's tester header had no reltol or integration method, while
       every corner run carried ``reltol=1e-4 method=gear``.
     - moderate
     - The tester header copies every option of the corner's header but the
       seed.
     - Unit tests that compare the options of the two headers.
   * - 17
     - The DAC span read 13.8, 16.6 and 20.3 mV at ss, tt and ff, a drift of
       0.83 and 1.22 against 0.91 and 1.14 for absolute temperature alone.
     - moderate
     - Cause found, not yet fixed. vptat follows absolute temperature within
       1%, so the beta multiplier is not the cause. The replica pair's two
       drains sit at different levels (0.58 against 0.76 V at ss, 0.88
       against 0.73 V at ff), and holding them equal removed about a third of
       the drift. The offset bench reads 14.75, 16.41 and 21.25 mV at ss, tt
       and ff (0.90 and 1.30 of tt). The trim bench prints the step ratio
       (``dac_step_drift``) and the cost of holding the tester's code
       (``held_code_cost_db``) for every die, and the item stays in the
       pending list.
     - Trim bench, every die at every corner.
   * - 18
     - With all five isolated p-wells as the kit's pw2dn diode the transient
       stalled near 9.5 ns.
     - moderate
     - The kit diode was tried well by well in the whole macro. It stopped the
       start-up bench at ff in the offset DAC, stalled the transient with both
       output stages, and misplaced the balun's LO bias, so every well outside
       the core keeps its estimate. The drawn core takes its p-well
       capacitance from extraction.
     - The pending list names each estimate that remains.

3. Review of the revision
=========================

The revision of the plan was reviewed once more by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - At enable each 2 pF coupling capacitor had to move about 7.5 pC from a
       20 uA branch, and the grounded balun gate settled about 170 ns after
       the driven one.
     - serious
     - ``vb_quad`` and the quad gates are pulled to vdd in standby, where the
       balun outputs also rest, so the coupling capacitors hold nearly the
       same voltage asleep and awake and need no buffer. The grounded gate's
       bias resistor matches the driven gate's time constant.
     - ``wake_time`` row from zero bias with the IF coupled through 1 nF a
       pin.
   * - 20
     - A replica stack with a tail current sink at the bottom and the IF
       replica's gate pinned at vcm_if sets its current twice.
     - serious
     - One mirrored 20 uA current sets the stack, and every other element in
       it is a resistor or a diode.
     - ``if_pair_vds_min_v`` from the gain bench, and the recorded run
       ``make record-quad-headroom``: 20 mismatch samples on the schematic,
       least 0.235 V at ss and 0.307 V at ff.
   * - 21
     - A smaller IF pair raises the offset sigma and with it the drift term of
       the leakage budget.
     - serious
     - The IF pair keeps its 400 um2 a device (sigma about 0.3 mV).
     - ``if_offset_sigma`` row and ``carrier_leakage`` row.
   * - 22
     - Table 4.3 of the plan took an LO amplitude of 0.6 V while the revision
       targeted 0.45 V.
     - moderate
     - The swing is judged on the measured leakage parts.
     - ``inphase_dbc`` and ``quadrature_dbc`` from the trim bench, and the
       ``carrier_leakage`` row.
   * - 23
     - Two board capacitors of 1 nF at the IF pins must be lifted about 0.9 V
       at enable, which a 20 uA branch supplies in 90 us.
     - serious
     - None needed in this revision. The IF common-mode driver is a PMOS pass
       device under an amplifier, which sources up to about 20 mA while vcm_if
       is low, vcm_if is held at vss in standby so the charge always starts
       from 0 V, and 1 nF a pin is stated as the largest coupling capacitor.
     - ``wake_time`` row: the wake bench couples the IF through 1 nF a pin,
       discharged at the start.
   * - 24
     - The CPU table left out the offset bench of LO-only transients.
     - moderate
     - The CPU table is renewed from the CI run.
     - CPU table in the README.

4. Review of the second revision
================================

The second revision (the two-stage balun, the unbuffered ``vb_quad`` with its
standby pull-up, the 240 uA regulator sink, the drawn core and the trim's axis
run) was given with the specification alone to a reviewer who had no part in it,
who worked cases through it by reading and arithmetic. Each finding is listed
below, and the last column says what the project's own runs showed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - The regulator's margin was shown only with a floating source and with
       1 nF a pin, but any coupling up to 1 nF is allowed. With smaller
       capacitors the coupled branch's pole and zero move up to the
       crossover, and about 25 to 35 degrees were estimated at 150 to
       330 pF.
     - serious
     - The cmloop bench sweeps 1000, 470, 220 and 100 pF a pin besides the
       floating source and prints the worst. Its first run read 36.4 to 37.4
       degrees at 100 pF. The sink was raised to 480 uA and the
       Miller capacitor to 4.1 pF with a 2.6 kohm zero resistor, which gives
       58.5 to 68.9 degrees coupled and 104 to 106 floating (schematic bias,
       extracted core).
     - ``if_cm_loop_phase_margin`` row at every corner over the whole sweep,
       and the crossings.
   * - 26
     - The LO swing of 0.59 to 0.68 V nearly doubled the ripple at twice the
       LO rate on the core outputs, which the output stages must carry, and
       was estimated to move the output compression at ss under its limit.
     - serious
     - The limiting stage's loads were cut from 340 to 280 ohm. The swing
       reads 0.49 to 0.57 V and the ripple 85 to 127 mV against 100 mV
       budgeted (gain bench, extracted core, corners and crossings).
     - ``ripple_2lo_mv`` printed by the gain bench, and the ``output_p1db``
       row, met at every corner with the ripple in the stage's drive (-9.69 dBm
       at worst, ss, CI run on commit 554ccca).
   * - 27
     - The vcm_if replica has its body at vss while the IF pair's body is tied
       to its tail, which was estimated to leave the worst die about 0.18 V of
       IF pair headroom at ss.
     - moderate
     - None. The recorded mismatch run of 20 samples read at least 0.235 V at
       ss and 0.307 V at ff at the LO crossing, and the gain bench with the IF
       applied reads at least 0.266 V at every corner and crossing.
     - ``make record-quad-headroom`` and ``if_pair_vds_min_v``.
   * - 28
     - A DAC axis taken at the held code plus 16 would leave the code range
       for a die held at +29 and wrap to -19.
     - moderate
     - None needed. The axis is taken 16 codes towards the centre of the
       range (+29 takes +13, -30 takes -14).
     - Unit test of the reference code at both ends of the range.
   * - 29
     - ``vb_quad`` has a time constant of about 0.2 us, against 100 ns planned
       for any bias node.
     - moderate
     - None. The plan's budget is exceeded, and the wake row is measured from
       zero bias with the IF coupled through 1 nF a pin.
     - ``wake_time`` row.

5. Read of the datasheet and the model against the run
======================================================

The datasheet, the README, the model and its bench were read by a helper with no part in the
design, against the result folders and log of the CI run on commit 554ccca. Every figure of the
generated tables matched the run. The findings that changed a figure or a claim are listed below,
each corrected in the documents. The read did not cover the circuits, the layout's placement, the
standby behaviour, the unit tests, or the rendering of the documents.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - No.
     - Finding
     - Correction
   * - 30
     - The bias loop row was marked "extracted core", but its bench runs the bias block's
       schematic alone.
     - The datasheet's generator marks each row by its bench's netlist, and the loop row reads
       "schematic".
   * - 31
     - The model bench was said to make 19 ngspice runs a corner. It makes 51, of which 36 are
       short model runs.
     - Run counts and times corrected in the datasheet and the README.
   * - 32
     - The model was said to be pessimistic by about 1 dB, from the transistors' compression at
       the model's 1 dB point, which is taken against a different reference.
     - Both compressions are now given from -20 dBm to the model's input 1 dB point (0.35 to
       0.57 dB on transistors, 0.42 to 0.88 dB on the model).
   * - 33
     - The MIM capacitors were said to dominate the area estimate, which they do not (31%).
     - Shares of the estimate given, and the estimate's run named.
   * - 34
     - The core's DRC was said to be clean without saying that antenna and density rules were
       not run, and the crossings' DAC span outside its limits was not stated.
     - Both written down in the datasheet.


6. Review of the signed-off macro and of the plan to draw every block
=====================================================================

The signed-off macro was read as at a design review, and the plan to draw the other four blocks
was read against it. Each finding is listed below with the fix in the design and the test or run
that covers it. Figures named "CI run" come from the CI run on commit 7dec9f3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - An IF source coupled by 100 pF a pin, which the pin table allowed, put a corner at
       15.9 MHz and left 2.63 dB of gain at ff.
     - serious
     - The pin table asks for 1 nF to 2.2 nF a pin. The cmloop sweep runs floating, 1, 1.5 and
       2.2 nF, and the wake bench runs with 2.2 nF.
     - ``conversion_gain_coupled_source`` row (1 nF, 836 MHz, every corner),
       ``if_cm_loop_phase_margin`` and ``wake_time`` rows.
   * - 36
     - A DC-coupled source's offset is leakage that no code removes.
     - serious
     - The datasheet gives the largest offset at the pins for -30 dBc, and says that a
       DC-coupled system trims with its baseband attached for anything better.
     - Datasheet table 7.1, computed by ``uplink/datasheet.py`` from the run's trimmed leakage
       and the model cards' IF termination, with unit tests.
   * - 37
     - The drawn core loads read 792 ohm against 650 ohm, and LVS matched.
     - serious
     - Each load is two whole strips in parallel, 649.1 ohm. Every drawn resistor of every drawn
       block is compared with its schematic devices from the kit's model.
     - ``tests/test_resistors.py``, and the ``lvs_series_resistor_ends`` row of
       ``signoff/pending`` for the tool.
   * - 38
     - The finger merge moved junction area between drain and source.
     - serious
     - Each finger's areas and perimeters go to the net that they lie on.
     - ``tests/test_merge_fingers.py``: per-net conservation on a swapped-finger case and on
       every built extraction.
   * - 39
     - The quad had no common centroid and its LO lines did not cross.
     - moderate
     - Each quad device is two halves of four fingers in a 2 x 4 array, point-symmetric, with the
       LO lines crossed. The layout script prints each matched device's centroid.
     - The printed centroids (all four quad devices at the array centre) and
       ``make record-core-caps``, which now compares lop and lon to each output (0.064 fF apart).
   * - 40
     - The LO duty error set the IF feedthrough (-20.7 dBc).
     - serious
     - The limiter is AC-coupled from the splitter's common mode and sized for offset. The output
       stage's input high-pass sits near 80 MHz with its bias resistor on a bypassed node. The
       gain and trim benches print ``lo_duty_error_pct`` and ``core_if_dbc``.
     - ``if_feedthrough`` stretch row over 20 samples a corner, -33.6 dBc at worst (ss, CI run
       on commit 7dec9f3), and the printed duty error.
   * - 41
     - The DAC step did not track, so only small codes held at the corners.
     - serious
     - The replica is driven by a divided weak-inversion diode voltage, with its drains cascoded
       to the IF pair's level and a cascoded load mirror.
     - ``dac_step_drift`` printed by the trim bench, and the ``carrier_leakage_source_offset``
       row.
   * - 42
     - The model's gain moved five times too much with LO level.
     - moderate
     - The switching voltage is solved from core runs at LO -13 and -7 dBm.
     - ``model_gain_error_lo_low`` and ``model_gain_error_lo_high`` rows at every corner.
   * - 43
     - Nothing held the model's compression to the transistors'.
     - moderate
     - One whole-chain run at -35 dBm a corner, and the transistors' drop from it at the model's
       input 1 dB point.
     - ``model_compression_agreement`` row, at most 1.3 dB at every corner.
   * - 44
     - The core's tail mirror had a 2-unit reference (ratio sigma 2.8 %).
     - minor
     - An 8-unit reference at 80 uA between dummies in the tail row, 1:25.
     - ``tail_current_mismatch`` row of ``signoff/gilbert_core.toml``, 20 samples.
   * - 45
     - The IF pair's p-well capacitance was extracted 2.5 times low.
     - minor
     - Each drawn block's layout lists its isolated p-wells, and the extraction step adds the
       pw2dn junction that Magic misses (393.6 fF on the core's tail).
     - ``tests/test_wells.py``, and the gain and wake rows on the merged extractions.
   * - 46
     - The bias loop bench left out a mirror gate load.
     - minor
     - The bias block brings both loop gate nets out as pins, and the bench breaks the loop
       between them on the block's own netlist.
     - ``bias_loop_gain`` row.
   * - 47
     - Drawing a block would take its planted circuit fault out of the simulation.
     - serious
     - The DAC MSB and follower sink faults patch the layout script and the schematic and rebuild
       the extraction (``build = "make extract"``).
     - Faults check of ``signoff/upconverter.toml``.
   * - 48
     - A flat bias block would remove both loop breaks.
     - serious
     - bias_gm is one leaf, drawn flat by ``layout/bias_gm.py``, with both loop breaks as pins
       (gate_out and gate_in, vcm_sense and vcm_if), joined by ``bias_gm_closed`` at the top
       level, which holds no devices.
     - ``bias_loop_gain`` and ``if_cm_loop_phase_margin`` rows on the extracted bias block, and the
       block's own configuration ``signoff/bias_gm.toml`` (DRC, LVS, extraction and its reference
       current).
   * - 49
     - A step window of 0.9 to 1.1 could not hold a code near the end of the range.
     - serious
     - As finding 41. The helper runs read a step of 0.97 to 0.99 over the tester's at ss and ff.
     - ``carrier_leakage_source_offset`` row at ss and ff (12 mV in the source, held code near
       -23).
   * - 50
     - The DC-coupled offset bound ignored the trimmed residual.
     - serious
     - The bound subtracts the run's worst trimmed residual.
     - As finding 36.
   * - 51
     - Dropping the blocks' wire estimates would leave the nets between blocks at zero.
     - serious
     - The top level carries every net between blocks, sized from a floorplan of the drawn
       blocks by ``uplink/floorplan.py``. The macro's area is the floorplan's.
     - ``tests/test_floorplan.py`` checks that the committed estimates are the floorplan's.
