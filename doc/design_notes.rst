.. ----------------------------------------------------------------------------
.. design_notes.rst   Design failures met so far, with cause and fix
.. ----------------------------------------------------------------------------

==============================
Up-converter design-fail notes
==============================

1. Bias (bias_gm)
=================

Each failure below was met in block or whole-macro ngspice runs.

1.1 IF common-mode regulator oscillated
   The amplifier and the PMOS pass device that drive vcm_if formed a loop with two slow poles. In the
   whole macro at tt, vcm_if swung 0.67 V peak to peak, the conversion gain wandered between 3 and
   7.3 dB with the time of the measurement window, and a tone at the LO frequency reached -10 dBc with
   the IF applied. Fix: a 2 pF Miller capacitor from vcm_if to the pass gate. The ripple fell to
   12 mV peak to peak and the LO tone with IF applied to -77 dBc.

1.2 No NMOS follower could drive vcm_if
   An nfet_01v8 follower that sets vcm_if near 1.0 V needs its gate near 1.75 V at ss, 1.7 V. Fix: a
   PMOS pass device from vdd driven by an NMOS-input amplifier, with a 60 uA sink.

1.3 vcm_if drifted to vdd in standby
   With the pass gate at vdd and nothing else on the node, leakage charged vcm_if, and so the IF
   coupling capacitors, to 1.8 V. The 60 uA sink then needed tens of us after enable. Fix: an NMOS
   driven by enb holds vcm_if at vss in standby.

1.4 Pass device leaked 2.9 uA at ff
   At L 0.15 the pass device leaked 2.9 uA at ff, 1.9 V, 70 C with its gate at vdd. Fix: L 0.3.

1.5 Start-up pull-up drew current while running
   A lone long PMOS pull-up drew 1.4 to 1.9 uA at all times. Fix: a second PMOS in series, gated by
   the NMOS gate net of the loop, which shuts once the loop runs (0.02 to 0.31 uA left).

1.6 pfet at L 20 um failed at ss
   The kit's model gives "Pclm is not positive" for pfet_01v8 at L 20 um at ss. Fix: every pfet at
   L 8 um or less.

1.7 IF pair headroom short at ss with the first vb_quad stack
   With 15 kohm of headroom resistor the gain bench read an IF pair headroom of 0.196 V at the LO
   crossing at ss, 1.7 V, 0 C (schematic, 836 MHz), under the 0.2 V planned. Fix: 17 kohm, which
   adds 40 mV.

1.8 Common-mode regulator margin with an AC-coupled IF source
   The first cmloop runs gave 35.9, 33.4 and 39.6 degrees at tt, ss and ff with the IF coupled through
   1 nF a pin, crossing over at 0.7 to 1.1 MHz, where 50 ohm in series with 2 nF still looks
   capacitive and the pass device's gm was low. A nulling resistor of 3 to 30 kohm alone reached at
   most 46.8 degrees and cost the floating case its margin. Fix: the regulator's sink raised from 60
   to 240 uA, which puts the crossover at 1.5 to 2.3 MHz and the margin at 52.9 to 59.8 degrees
   (schematic), for about 0.18 mA. A sweep of the coupling from 100 pF to 1 nF then showed 36 to 45
   degrees below 470 pF, where the pass device's 4 mS is small against the 20 mS of the coupled
   branch. Fix: a 480 uA sink and a 4.1 pF Miller capacitor with a 2.6 kohm zero resistor, 58.5
   degrees at the worst coupling.

1.9 Floating DAC nodes stalled the transient in standby
   With the larger Miller capacitor, the wake bench stopped before enable with a vanishing time step,
   and the standby bench at ff ran past 30 minutes. The DAC's follower outputs and its replica p-well
   floated while en was low. Fix: three minimum NMOS switches on enb hold them at vss.

1.10 DAC step drifts beyond absolute temperature
   The span reads 0.90 and 1.30 of tt at ss and ff against 0.91 and 1.14 for absolute temperature.
   DC runs of the macro showed vptat tracking absolute temperature within 1%, and the drift came mostly
   from the replica pair's drains sitting at unequal levels, which moved its split with process and
   temperature. Holding them equal in a test deck took the ff ratio from 1.20 to 1.15. Not fixed:
   cascoding both drains to one level does not fit in the 1.7 V stack at ss, so a new level plan is
   needed. Listed in the pending list.

2. Gilbert core and offset DAC
==============================

2.1 Tail mirror 10% short
   The tail drain sits near 0.19 V while a plain diode reference sat at 0.67 V. Fix: a 1:50 replica of
   one IF device, gate at vcm_if, holds the reference drain at the tail voltage.

2.2 IF offset read 1.44 mV
   ``m=`` on a kit device leaves ``mult`` at 1, so a 25-unit bleed carried the mismatch of one unit.
   Fix: ``mult=N`` beside every ``m=N`` on kit devices, in every block.

2.3 DAC cells in triode
   With the cascode bias at 0.85 V the cell bus sat at 0.10 V. Fix: a W 1, L 2 bias diode, which puts
   the bus at 0.20 to 0.25 V.

2.4 DAC span collapsed at ss
   The replica pair's drains sat 0.09 V above its tail at ss, 1.7 V, 0 C. Fix: wider PMOS loads and
   followers (W 80 and W 100).

2.5 DAC span 19.4 mV at tt
   The block was sized with 33 mV on vptat, and the beta multiplier gives 41.5 mV. Fix: a unit diode
   of 6 units in place of 5, which gives 16.6 mV.

2.6 Quad source low at ss in the block testbench
   With an ideal LO at a 1.1 V common mode, the quad sources fell to 0.33 V at the LO crossing at ss,
   under the 0.38 V planned. Quad p-wells could not be simulated (3.1). In the whole macro the balun
   holds the LO common mode higher, and the gain bench reads a minimum of 0.413 V at ss (schematic,
   836 MHz).

3. Simulation
=============

3.1 The kit's pw2dn diode stalls transients
   Every whole-macro transient with a p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn)
   stopped with "Timestep too small" (1.9e-23 s), at times from 0.5 to 240 ns, with Gear or trapezoidal
   integration and any tolerance tried. The failure grows with the diode's area. Fix: each isolated p-well
   carries its junction capacitance as an estimate (0.29 fF/um2 and 0.30 fF/um at about 1 V reverse,
   measured from the same model in an AC run). The deep n-well to substrate diodes stay as kit devices.

3.2 Kit diode units
   With the kit's scale of 1e-6 the diode area and perimeter are in um2 and um. Values written in m2 and
   m gave 4e-20 F.

3.3 Inline comments
   ``*`` inside a device line is not a comment in ngspice. Size comments use ``;``.

3.4 Loop bench passed on a failed operating point
   With the bias held off, the operating point of the loop bench failed and ngspice fell back to a
   transient one, in which the DC break inductor no longer closed the loop. The bench read 430 uA and
   printed a passing loop gain. Fix: the bench also fails when the two gate nets differ by over 1 mV.
   The same run showed wire capacitors left on unconnected nets of the loop subcircuit, which made its
   matrix singular. They were removed.

3.5 Trim sideband run drove the IF in common mode
   The first trim deck gave the second IF source a negative amplitude and also reversed its nodes, so
   both pins moved together and the sideband read 86 dB below the IF. Fix: the same sign on both
   sources, as in the gain bench.

3.6 Offset bench read the source, not the pins
   The first offset bench divided by the source voltage, which the on-chip termination halves, and
   reported a DAC span of 38.8 mV. Fix: the slope is taken against the pin voltage.

3.7 Loop bench swamped by its injection capacitor
   A 1 F injection capacitor in the cmloop bench swamped the matrix at GHz, and one trial read a false
   0 degree margin. Fix: 1 uF, still far above the sense gate's capacitance.

3.8 pw2dn diodes still stall some transients
   Tried well by well in the whole macro. In the offset DAC's well the kit diode ran the gain bench at
   tt (7.02 dB), but the start-up bench's supply ramp stopped with a vanishing time step at ff, 1.9 V
   and at ff, 1.7 V, 70 C, and ran again with the estimate. One output stage's well alone ran, both
   together stopped at 98 ns at tt. The balun's two wells ran the gain bench at tt in 2.2 times the
   time and left lop and lon 14.8 mV apart in the window, against 0.03 mV with the estimates. Fix: every
   remaining p-well keeps its estimated junction capacitor, and the drawn core takes its p-well
   capacitance from extraction.

3.9 Extracted core four times slower than its schematic
   Magic extracts every finger as a device of its own, 371 MOSFETs in the core against 18 in its
   schematic, and a gain run at tt took 170 s in place of 45 s. Fix: the parallel fingers of each
   device are merged after extraction (``uplink/merge_fingers.py``), widths, junction areas and
   perimeters summed, every capacitor kept. The merged netlist read 9.001 dB, a 2fLO ripple of
   108.6 mV and 0.2926 V of IF pair headroom at tt against 9.035 dB, 110.4 mV and 0.2917 V unmerged,
   in 47 s.

4. LO balun and output stage
============================

4.1 Balun tail in triode
   With the pair's body at vss its threshold rose to 0.77 V and the tail sat at 0.28 V. Fix: the pair is
   placed in its own p-well tied to the tail.

4.2 Balun swing short of plan
   The one-stage balun gave 0.27 to 0.38 V peak differential from -10 dBm against the planned 0.6 V.
   The pair's gain was capped by the 0.45 pF of quad gates and its own output resistance at L 0.15.
   Fixed by the two-stage balun of 4.3.

4.3 One stage could not balance the LO
   With the grounded gate decoupled by 2 pF, lop and lon differed by 3.3 dB and 8 to 13 degrees and
   carried 26 to 40 mV of LO-rate common mode (gain bench, schematic). An ideal, capacitance-free tail
   still left 3.7 degrees from gate-drain feedthrough on the driven side, and 0.31 V of swing. Fix: a
   splitter pair at 1.2 mA with 10.4 pF on its grounded gate drives a limiting pair at 2.0 mA, whose
   input is large and nearly balanced, with tails of small mirror units near 0.1 pF. The quad gates
   then see 0.59 to 0.68 V within 0.3 dB and 1 degree with 3 to 5 mV of common mode, for 3.2 mA in
   place of 3.9 mA.

4.4 IF tone between the core outputs came from the LO common mode
   On a die with no mismatch the IF tone read -20 to -26 dBc between the core outputs at tt and ss. A
   side run with an ideal drive through 2 pF in place of the balun gave -102 dBc with no LO common
   mode and -28 dBc with 32 mV of it at either phase, and a larger swing did not help. Fix: the balun
   of 4.3, after which the tone reads -46 to -55 dBc.

4.5 Grounded gate resistor longer than drawn
   The first 4.5 kohm grounded-gate resistor measured 5.34 kohm at l = 4.4 um, because a 0.35 um strip
   adds about 0.95 kohm at its ends. Its 56 ns time constant let the balun gates drift 34 to 44 mV
   apart during the bias ramp at ss and ff. Fix: l = 3.3 um (4.25 kohm), the driven gate's 44 ns.

4.6 Limiting stage over-drove the quad
   At 2.4 mA and 340 ohm the limiting stage gave 0.70 to 0.81 V of LO and 106 to 169 mV of ripple at
   twice the LO rate on the core outputs, against 100 mV budgeted for the output stages. Fix: 2.0 mA
   and 280 ohm loads, 0.49 V at ss and 0.53 V at tt with 86 to 110 mV of ripple.

4.7 Output-stage load switch leaked
   The load switch at L 0.15 leaked 0.6 uA a side at ff, 70 C. Fix: W 80, L 0.3 (0.2 nA a side).

5. Layout of the Gilbert core
=============================

5.1 Metal1 area on the gate contacts
   Magic's generator leaves a small contact pad on each gate finger, under the 0.083 um2 metal1 area
   rule, and the first layout left the unused side's pads alone (87 errors in Magic). Fix: every
   gate-contact row is joined with metal1 on both sides.

5.2 N-well notches in the bleed row
   The n-well fill between the PMOS devices followed the short inverter's height and left notches
   beside the taller bleed cells (nwell.2a, hvi.5). Fix: the fill follows the bleed cells' height.

5.3 LO lines 0.92 fF apart to ground
   lop and lon ran on buses of different levels and a vss stub crossed only lop. Fix: both share one
   bus level, left and right of the centre, with symmetric vss stubs.

5.4 dacp and dacn 7.7 fF apart in total
   The dacp strap lay beside the ifp gate line while the dacn strap sat in the middle of the row.
   Fix: each strap lies beside its own IF gate line and the tail takes the middle.

5.5 dacp and dacn 1.8 fF apart after the first match
   The totals still differed because larger couplings pulled in opposite directions: the tail stubs
   crossed different numbers of rows, the ifp stubs sat beside the dac stubs, upper quad sources ran
   over the lower row's outn drains, and two vdd drops in the bleed row had no mirror. Fix: every stub
   spans the whole IF array, the IF stubs are point-symmetric about the centre, each quad row routes
   its sources away from the other row, and the bleed row's drops are mirrored. Every coupling now
   agrees within 0.25 fF and the totals within 0.32 fF.

5.6 Bus spacing check matched en inside enb
   The layout script's own spacing check took the net en as part of enb by a substring test and
   reported a false clash. Fix: nets are matched by whole name.

5.7 Drawn loads 22 % above the schematic, LVS matched
   Each load was drawn as two res_high_po_2p85 strips of l 2.22 in series, with two more end
   contacts than the schematic's one strip of l 4.44. The kit's model reads 792.2 ohm against
   648.9 ohm, and LVS, which adds strip lengths, matched. Fix: each load is two whole strips of
   w 1.41 and l 4.43 in parallel (649.1 ohm), placed A B B A, and ``tests/test_resistors.py`` checks
   every drawn resistor against its schematic device from the kit's model. The correct loads cost
   the macro about 0.8 dB of gain (9.0 to 8.2 dB at tt, gain bench by signoff sim, extracted core
   and schematic blocks).

5.8 Split quad put 67 fF on each output
   The first 2 x 4 quad brought the lower row's drains to buses below the array and up to the load
   channel by trunks beside it, so outp and outn ran side by side in two channels and two trunk
   pairs. Each output carried 67 fF against 35 fF before, 16 fF of it to the other output, and the
   gain fell by a further 0.6 dB. Fix: the two halves in a column share their drain net, so each
   lower drain goes up on its column's upper drain stub. With halves of four fingers, whose drain
   stripes are all inner, each output carries 40 fF.

5.9 First quad arrangement left 1.1 fF of LO on the output
   The first arrangement was its own mirror image with lop and lon, and outp and outn, exchanged.
   That matches lop to outp against lon to outn, but the leakage at an output is lop to outp against
   lon to outp, which differed by 0.58 fF at each output in opposite senses. Fix: an arrangement
   whose mirror image exchanges lop and lon, and dacp and dacn, so each LO line couples alike to each
   output (0.064 fF apart) and dacp and dacn agree in total within 0.02 fF.

5.10 Tail reference of two units
   The 1:100 tail mirror had a 2-unit reference on an island of its own, and a 40-seed run gave a
   ratio sigma of 2.8 %. Fix: the reference is 8 units at 80 uA from a 4:1 bias copy, between two
   dummies in the tail row, for 1:25. The tail row with 20 samples reads 1.93 to 2.05 mA.

6. Behavioural model
====================

Each failure below was met in runs of the model bench (``uplink/modelbench.py``) at tt and, where
stated, at ss and ff.

6.1 PWL drive of the output stage took 91 s a run
   The output stages were first driven by PWL sources holding every time point of the core's
   recorded outputs, about 46,000 a side. ngspice set a breakpoint at each point, so one 700 ns run
   of two output stages took 91 s, and six drive levels took longer than the whole-macro runs. Fix:
   the core's outputs repeat every 500 ns window, so each side is rebuilt from its tones over that
   window above 0.1% of the largest, 19 in the difference and 18 in the common mode at tt. The
   rebuilt waveform differs from the recorded one by 1 mV rms against 214 mV, and a run takes 20 s.

6.2 tanh compression too soft
   With each block's compression as limit x tanh(x / limit), fitted at one compressed level, the
   model at tt lost 0.7 dB of gain already at -20 dBm of IF power, read 8.53 dB against 8.99 dB on
   the transistors, and put the output 1 dB point at -10.2 dBm, where the transistors had compressed
   by only 0.15 dB. Both the IF pair and the output stage stay linear longer and then compress more
   sharply than tanh. Fix: a limiter with a smoothness exponent, fitted over three IF levels for the
   core and six drive levels for the stage, the narrowest limit over the compressed levels being
   kept. At tt the gain error fell to 0.01 dB. From -20 dBm of IF power to the model's input 1 dB
   point the transistors' gain falls by 0.5 dB and the model's by 0.7 dB, so the model's point
   still errs low.

6.3 Switching softness taken from a fixed fraction
   The quad's switching voltage was first a fixed fifth of the LO amplitude at the pin, a number
   from no run. Fix: it is solved from the ratio of the core output's tone at 3 fLO + fIF to the
   upper sideband, 0.149 at tt, which gives 0.56 of the LO amplitude. The gain does not move with
   it, because the core's gain is divided by the fundamental of the model's own switching function.

6.4 Model gain moved five times too much with LO level
   The switching voltage set from the tone at 3 fLO + fIF stood for the core output's roll-off, not
   for switching, so at tt the model read 7.81, 9.01 and 9.69 dB at LO -13, -10 and -7 dBm against
   8.74, 8.99 and 9.14 dB on the transistors. Fix: the switching voltage is solved from the core's
   gain in two more core runs, at LO -13 and -7 dBm, and rows hold the model to the transistors at
   both levels. At tt the model now errs by 0.13 and 0.05 dB there (model bench, schematic blocks
   round the extracted core).

7. Benches
==========

7.1 Conditional coupling capacitor broke the kit's parameters
   The gain bench first placed the IF coupling capacitor inside an ngspice ``.if`` block on the
   row's parameter. ngspice then lost the kit's own parameters (rrdl, cp1f and others) and stopped
   with "Cannot compute substitute". Fix: a series capacitor and a series resistor in parallel on
   each pin, whose values follow the parameter by expression (1 mohm when DC-coupled, 1 Tohm when
   coupled).

7.2 The bias loop bench lacked a mirror gate
   The loop bench hung the output mirrors' gates on the driven side of its break, as copies typed
   into the bench, and listed seven of the eight W 40 copies. Fix: the bias block brings both loop
   gate nets out as pins, each with its own devices, and the bench breaks the loop between them on
   the block's own netlist.

7.3 Core testbench fed the old tail reference
   The core's testbench still fed 20 uA into ib after the tail reference became 8 units at
   80 uA, so the tail carried 0.5 mA against the 1 mA of the two bleeds, the quad sources rose to
   1.62 V and the bench read -80 dB of gain (``make blocks`` on the drawn bias block's merge).
   Fix: 80 uA, which gives a 2.0 mA tail and 15.2 dB into the bench's 20 kohm loads.

7.4 Layout plots titled with a layer name
   Every layout plot of the datasheet was titled "met3", because the plot's loop over layers reused
   the variable that held the block's name. Fix: the loop has a variable of its own, and each plot
   is titled with its block.

8. Offset DAC repair and layout
===============================

Each failure below was met in block or whole-macro runs while the DAC step was repaired and the
block drawn.

8.1 Step drift stayed after cascoding the replica drains
   The drift read 0.81 at ss and 1.21 at ff. The PMOS diode mirror copied the replica current with
   x1 and x2 0.5 V apart, which added 13 to 30 % to the unit current by corner. Fix: a cascoded
   mirror, biased from a low-threshold diode.

8.2 No headroom for the mirror cascodes at ss
   With standard PMOS loads x1 sat at 0.58 V where the cascode source needs 0.6 V. Fix:
   low-threshold PMOS loads. A cascode bias diode of W 1 then left a cascode in triode at ff, so it
   is W 2.

8.3 Too little negative temperature coefficient in the drive
   A divided diode of W 20 in moderate inversion gave a drift of 0.951 at ss. Fix: W 80 in weak
   inversion.

8.4 Unit cells near triode at ss
   Cells of W 1, L 2 with the bus near 0.2 V lost about 1.5 % of step. Fix: W 2, L 2.

8.5 Layout opens and spacing errors
   The generator's L 0.15 devices contact alternate fingers top and bottom, straps met stubs on one
   side only, jumpers between strips of unequal length missed, cuts snapped to 0.165 um spacing, and
   stubs from above and below a channel overlapped. Fix: both gate rows joined, straps extended both
   ways, L-shaped jumpers, terminal boxes on a 0.01 um grid, and separate level groups for each side
   of a channel.

9. LO balun repair and layout
=============================

9.1 Design decks gave wrong multi-finger devices
   Decks without ``set ngbehavior=hsa`` read the 60-finger tails 13 % high. Fix: design decks set it,
   as the sign-off runs do.

9.2 A fixed reference hid the balun's corners
   A bench with 20 uA at every corner read 0.43 V of swing where the macro read 0.56 V. Fix: the
   bench reference follows the beta multiplier's over a poly strip, within 1 % of the macro.

9.3 Drawn parasitics took 18 % of the swing
   About 100 fF sits on each of the splitter and limiter nodes. Fix: limiter loads raised from 320
   to 390 ohm, which restores 0.49 V at ss.

9.4 Termination strip under the poly width rule
   The l 0.48 strip failed Magic's P+poly.1a. Fix: four strips of w 5.73, l 2.24, as in the core's
   IF termination.

10. Output stage repair and layout
==================================

10.1 A 1 pF coupling barely rejected the IF
   With the bias resistor's far end bypassed, the IF rejection bottoms out at Cin / (Cin + Cbyp).
   Fix: 0.40 pF coupling, 3.9 kohm and 3.2 pF of bypass. The smaller coupling costs about 1.2 dB of
   gain against the stage's gate capacitance, and the drawn stage about 1.2 dB more, mostly the
   coupling capacitor's bottom plate.

10.2 LVS split the follower
   At L 0.15 the generator puts gate contacts on alternating sides. Fix: both gate rows strapped to
   dcs.

10.3 MIM and metal spacing errors
   The top-plate via landed 0.35 um from the bottom plate, channel via pads fell between stubs
   0.79 um apart, and a ring strap left a metal1 notch. Fix: the via lands 1.35 um clear, the pads
   sit over drain fingers, and the strap moved up 0.2 um.

11. Run time
============

11.1 Trim code edges set the settling time
   Each LO-only trim run raised its code pins in the first nanosecond, so the DAC's current was
   still settling 25 ns later, 1.5 % low at code +31 on an ss die, and the runs waited 50 ns and
   read 16 LO cycles. Fix: the trim deck holds the code from the operating point, as a trimmed
   part does, which leaves under 0.1 % after 25 ns. The runs now settle 25 ns and read 8 cycles,
   and the IF run settles 50 ns, where its sideband was within 0.01 % and its IF tone within
   0.05 dB of the values after 600 ns. Every LO-only run takes half its former time, and the 15 ps
   step stays, because 25 ps moved the sideband by 0.14 % and the IF tone between the core outputs
   by 1.4 dB.

11.2 Rounded stop time cut the window short
   The shorter LO-only window ended at 34.685230 ns, and the stop time written with six digits fell
   below it, so every tone read failed. Fix: the deck writes a stop time rounded up on a 10 fs
   grid, and a unit test checks it against the window for both kinds of run.

11.3 Model bench settled twice as long as its tones need
   The model bench's core, stage and whole-chain runs waited 200 ns before their 500 ns window. At
   tt, runs that wait 100 ns gave every model figure within 0.004 dB of the longer runs (output
   1 dB point -10.112 against -10.113 dBm, gain error 0.092 against 0.089 dB) in 14 % less time.
   Fix: 100 ns, as the gain and trim benches use.

11.4 Offset bench read as long a window as the trim
   The offset bench already holds its code and source from the operating point, yet waited 50 ns
   and read 16 LO cycles. Fix: 25 ns and 8 cycles, as in the trim. At tt on three samples the
   offset moved by at most 0.002 mV and the span by 0.003 mV, in 36 % less time. The stop is
   written as 34.686 ns, because ngspice's ``$&`` substitution prints six digits and cut the
   window short on the first try.

12. Bias block layout
=====================

12.1 A device cell named after a memory cell came out empty
   Magic loaded ``pinv`` from the kit's SRAM macros instead of drawing the PMOS inverter device.
   Fix: device cells take names that no library cell uses.

12.2 Capacitor cells written twice
   The shared cell loader and the capacitor helper both added the MIM cells to the library, and
   KLayout refused the GDS. Fix: the loaded cells are handed to the capacitor helper.

12.3 Mirror array channels 23 levels tall
   Both rows of each mirror pair use the same nets, and a level for each row made each channel 23
   levels tall, while one shared level let the two rows' stubs meet. Fix: the lower row drops from
   the left half of each unit and the upper row from the right half, so one level a net serves both.

12.4 Stubs of one net on one bus broke metal3 and via3 spacing
   The drawing helper checks spacing between different nets only. Fix: stubs within 0.9 um share
   one via3 and are joined in metal3, and same-net gaps under the spacing rule are filled on metal2
   to metal4.

12.5 Via1 enclosure on the W 0.42 PMOS cells
   The metal2 band over their contacts was 0.30 um tall. Fix: 0.34 um.

12.6 Two n-wells 0.4 um apart
   The pass device's well, cut to its own width, ended 0.4 um from the mirror array's well. Fix:
   the two wells merge.

12.7 Capacitor tabs on the buses, resistor stubs crossing
   A bottom-plate tab fell at a channel's height, and short resistor strips stacked in one column
   crossed each other's stubs. Fix: every tab runs clear of the channels, each short strip stands
   across the channel that holds both of its nets, and the long strips stand in columns of their
   own.

12.8 The pass device's probe lost its name
   The extraction numbers its devices, so ``@m.xbias.xpass`` does not exist on the drawn block.
   Fix: ``benches/cmloop.sh`` finds the device by its drain, gate and source nets and renames the
   probe.

12.9 Reference window missed ff
   A first window of 15 to 25 uA for the block's own row missed ff, where the reference reads
   26.8 uA because it moves with the resistor corner. Fix: 14 to 30 uA, about 2.5 uA outside the
   extracted corners and above the 12 uA that every block needs.

11.5 The drawn macro still missed its run-time aim
   With every block drawn, the CI run on commit 5fe26f0 summed 12,988 s of bench run time against
   the 10,500 s aim, although the changes of 11.1 to 11.4 had cut each trim run by about a third:
   this machine ran the unchanged gain and wake benches 18 to 30 % slower than the machine of the
   run on commit 7dec9f3, and the extracted bias block itself ran a trim transient in 4.5 s against
   5.5 s for its schematic. Fix: the runs whose tones are large take 25 ps steps (the trim's
   sideband run, the gain bench and the wake bench), and the trim's LO-only runs settle 15 ns. On
   the same dies 25 ps moved the gain at ff by 0.011 dB and the settled wake gain at ss by 0.017 dB,
   left the wake time at 1.000 us, and moved the IF feedthrough by at most 0.12 dB. Every code was
   found again, and the trimmed leakage moved by at most 0.6 dB on the dies above -54 dBc. On one
   ss die at code 0 it read -53.96 against -57.51 dBc, a difference of -63.5 dBc of the sideband,
   which is the LO's own start-up left after 15 ns.
