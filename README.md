# noon-uplink: SKY130 Gilbert-cell up-converter

noon-uplink is analog and RF IP on the open SKY130 PDK. Its first macro is a double-balanced
Gilbert-cell up-converter for the 824 to 849 MHz uplink of a wearable ECG patch, one of the two
mixers of a quadrature transmitter. It runs from one supply of 1.7 to 1.9 V over 0 to 70 C. Its
headline figure is carrier leakage of -30 dBc or better after a production trim of a signed 6-bit
offset DAC.

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID tables that
the project generates in ngspice. Every block is drawn: the Gilbert core, the LO balun, the offset
DAC, the output stage and the bias block each have a layout script, a sign-off configuration of
their own and an extraction, and every bench of the whole macro simulates the five extracted
netlists joined by the top level's estimated wires. The top level itself is not drawn yet. A
Verilog-A model, whose parameters come from block runs at each corner, carries the output
compression and the long records. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

The macro contains no logic. The trim code and the enable are static pins and the trim search runs
on the tester, so no synthesis flow and no logic fault apply.

## 1. Block diagram

The single-ended LO is split by a two-stage active balun. Its first stage is a resistor-loaded pair
with one gate AC-grounded by 10.4 pF, and its second stage limits. The limiter's gates are
AC-coupled and biased from the splitter's output common mode, so neither stage's offset shifts the
LO duty cycle, and the quad gates see a balanced LO with little common mode. The balun drives the quad gates through 2 pF, and each quad gate is
biased through 20 kohm from vb_quad. The quad sits on an NMOS IF pair whose tail and PMOS bleed
currents, like every other current in the macro, come from one constant-gm beta multiplier. vb_quad
is made from one of its currents through a copy of the IF tail level, a headroom resistor and a
quad-density diode, so the IF pair keeps its headroom as the supply falls. The offset DAC sinks a
differential current from the IF pair drains through one cascode a side. Its unit current is made
by a scaled replica of the IF pair whose drains are held at the IF pair's own level, driven by a
fraction of a weak-inversion diode's gate voltage, so that a code found at tt holds at ss and ff.
Each output side is buffered by a common-source stage, whose input high-pass near 80 MHz rejects
the IF, and a source follower in an isolated p-well with a back-termination resistor.

```
            +----------+  lop/lon  +---------------------------+ core out  +----------+ outp
  lo  o-----| lo_balun |=========>| gilbert_core              |==========>| output   |----o
 50R to vss | 2 stages |  2 pF    |  quad gates at vb_quad,   |           | stage x2 |----o outn
            +----------+          |  IF pair, bleeds, loads,  |           +----------+
 ifp o---------------------------->|  IF termination           |
 ifn o---------------------------->|          dacp/dacn        |
                                  +------------^--------------+
 code5..0 o----------------------> offset_dac +
 en  o-----> bias_gm ---> 20 uA to every block, vptat, vcm_if, vb_lo, vb_quad
```

The blocks are listed below with their files.

| Block | File | Contents |
|---|---|---|
| bias_gm | `circuits/bias_gm.spice`, drawn by `layout/bias_gm.py` | Weak-inversion beta multiplier (K = 8), start-up, enable, 20 uA mirrors and an 80 uA copy for the core, vptat tap, IF common-mode regulator, LO gate bias, quad gate bias; both loop breaks are pins |
| lo_balun | `circuits/lo_balun.spice`, drawn by `layout/lo_balun.py` | 50 ohm termination, splitter pair at 1.2 mA, limiter AC-coupled from the splitter's common mode at 2.0 mA, 2 pF coupling to the quad gates |
| gilbert_core | `circuits/gilbert_core.spice`, drawn by `layout/gilbert_core.py` | IF terminations, IF pair (W 400, L 1), 2.0 mA tail from an 8-unit reference, two 0.5 mA PMOS bleeds, quad gate bias resistors, quad in halves, 650 ohm loads |
| offset_dac | `circuits/offset_dac.spice`, drawn by `layout/offset_dac.py` | Replica transconductor driven by a divided diode voltage, replica drains cascoded to the IF pair's level, cascoded low-threshold load mirror, cells of 1 to 32 units and a fixed unit in one common-centroid array, one cascode a side |
| output_stage | `circuits/output_stage.spice`, drawn by `layout/output_stage.py` | 0.40 pF coupling into 3.9 kohm from a replica gate bypassed by 3.2 pF, common-source stage at 1.0 mA, follower at 4.0 mA, 27 ohm back-termination |
| upconverter | `circuits/upconverter.spice` | Top level: wiring, the bias block's loop joins, and the wires between blocks from the floorplan |

## 2. Pins

The pins are listed below. The trim code and the enable are static 1.8 V CMOS inputs.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| en | input | high enables the macro, low cuts every current path |
| code5 .. code0 | input | trim code, two's complement, -32 to +31 |
| lo | input | LO, -10 dBm, 50 ohm to vss on chip, DC-coupled |
| ifp, ifn | input | IF, 100 ohm differential on chip, common mode set on chip. The source must be AC-coupled by 1 nF to 2.2 nF a pin, or float with a DC offset at the pins within the datasheet's bound (section 7.1) |
| outp, outn | output | RF, 50 ohm a side, for a floating 100 ohm differential load |

## 3. Results

Every row is listed below with its limit and its worst figure over the corners (tt at 1.8 V and
27 C, ss at 1.7 V and 0 C with resistors and capacitors high, and ff at 1.9 V and 70 C with them
low) and, where the row asks, 20 fixed-seed mismatch samples. Every figure comes from `signoff run`
in the CI run of 2026-12-23 on commit 3201164 (`.ci/run` in a fresh clone with an empty HOME).
"Extracted" is the whole macro on transistors with all five blocks from their extracted layouts
(Magic, capacitance only, fingers merged, p-well junctions completed), joined by the top level's
wires estimated from the floorplan. For the bias loop it is the extracted bias block alone.
"Model" is the Verilog-A model, whose parameters come from block runs at the same corner. The rows
below the line are the project's own.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 3 dB | 4.65 dB | ff, 849 MHz | extracted | met |
| carrier_leakage | at most -30 dBc | -44.8 dBc | ss, sample 4 | extracted | met |
| carrier_leakage_untrimmed (printed) | none | -29.4 dBc (greatest) | | extracted | printed |
| wake_time | at most 2 us | 1.0 us | ss | extracted | met |
| standby_current | at most 2 uA | 0.044 uA | ff, code 0 | extracted | met |
| active_current | at most 20 mA | 16.27 mA | tt, 836 MHz | extracted | met |
| output_return_loss_p | at most -10 dB | -20.4 dB | ff | extracted | met |
| output_return_loss_n | at most -10 dB | -20.4 dB | ff | extracted | met |
| output_p1db | at least -12 dBm | -10.12 dBm | tt (ss and ff up to -6.25 dBm) | model | met |
| function_typical | at least 3 dB | 5.85 dB | tt, 836 MHz | extracted | met |
| conversion_gain_low_supply_hot | at least 3 dB | 4.52 dB | ff at 1.7 V, 70 C | extracted | met |
| power_up_function | at least 3 dB | 4.67 dB | ff | extracted | met |
| bias_startup | at least 5 uA | 16.4 uA | ss, 1 us ramp | extracted | met |
| bias_loop_gain | at most -3 dB | -7.96 dB | ff | extracted | met |
| if_cm_loop_phase_margin | at least 45 deg | 62.1 deg | ss, worst of floating and 1 to 2.2 nF a pin | extracted | met |
| model_gain_error | at most 1 dB | 0.093 dB | tt | model against extracted | met |
| if_offset_sigma | at most 2 mV | 0.227 mV | tt, sigma of 20 samples | extracted | met |
| dac_span | 14.4 to 17.6 mV | 16.05 mV | tt | extracted | met |
| carrier_leakage_stretch (printed) | at most -40 dBc | -44.8 dBc | ss, sample 4 | extracted | met, gates nothing |
| if_feedthrough (printed) | at most -30 dBc | -32.7 dBc | ss, sample 20 | extracted | met, gates nothing |
| conversion_gain_coupled_source | at least 3 dB | 4.55 dB | ff, 836 MHz, 1 nF a pin | extracted | met |
| model_gain_error_lo_low | at most 1 dB | 0.221 dB | ff, LO -13 dBm | model against extracted | met |
| model_gain_error_lo_high | at most 1 dB | 0.074 dB | tt, LO -7 dBm | model against extracted | met |
| model_compression_agreement | at most 1.3 dB | 0.795 dB | ss | extracted | met |
| carrier_leakage_source_offset | at most -30 dBc | -36.2 dBc | ss, 12 mV in the source | extracted | met |

The gain is lower than the first drawn macro's 8.4 dB at worst for two reasons found by the review.
The core's loads were drawn 22 % high, and are now 650 ohm as designed. The output stage's input
high-pass, which rejects the IF, costs about 1.2 dB on its schematic and as much again drawn. The
worst gain keeps 1.6 dB of margin.

The drawn blocks and their own configurations are listed below, with each block's row on the block
alone. Each ended in SIGNOFF PASS in the same run, with zero DRC errors in Magic and KLayout and an
LVS match. Areas are the LVS figure `CELL.area_um2`.

| Block | Configuration | Area | Row on the block alone |
|---|---|---|---|
| bias_gm | `signoff/bias_gm.toml` | 25,112 um2 | reference current 14 to 30 uA |
| gilbert_core | `signoff/gilbert_core.toml` | 15,597 um2 | tail current 1.8 to 2.2 mA, also over 20 samples |
| lo_balun | `signoff/lo_balun.toml` | 26,117 um2 | LO swing at the quad gates 0.45 to 0.65 V |
| offset_dac | `signoff/offset_dac.toml` | 30,815 um2 | full-scale current 160 to 260 uA |
| output_stage (two) | `signoff/output_stage.toml` | 9,468 um2 each | output pair gain -10 to -4.5 dB |

The top level is not drawn yet. The macro's area is the floorplan's, 465.3 x 328.9 um or
153,030 um2 (`make floorplan` on commit 3201164), now with the bias block's drawn outline. The
floorplan also sizes the wires between blocks in `circuits/upconverter.spice`. Every planted fault was caught in the same run: a quad source strap cut to its drain fingers (core, LVS), the balun's limiter loads drawn at half length (balun, LVS), an MSB pair of the DAC array wired to bit 4 (DAC, LVS), an MSB cell of 16 units redrawn and re-extracted (`dac_span` 12.03 mV), and a follower sink of 100 units redrawn and re-extracted (`output_p1db` -13.54 dBm at ss).
The largest offset of a DC-coupled IF source is 0.55 mV at the pins at ff (datasheet, section 7.1).

What is still open stands in `signoff/pending`: the DAC step drift, which is outside the window
that the plan asks at ss and ff, the kit's p-well diode, which is not simulated, and two rows of
the sign-off command's own behaviour. None of them is a row of the specification.

## 4. Tools and commands

The project needs ngspice, OpenVAF, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`,
Python 3 with NumPy, pytest, gdstk and matplotlib, and the sign-off command `signoff`, which holds
every figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

The build and the test command are:

```
make
make test
```

`make` writes the model headers for the block testbenches, checks that the committed gm/ID tables
are what the generator gives on this kit, compiles the Verilog-A model into `build/model/`
(`make model`), draws every block that has a script in `layout/` into `build/gds/` (`make gds`),
and extracts each with its fingers merged and its p-well junctions completed (`make extract`).
`make test` runs the unit tests, then `signoff run` whole on each configuration in `signoff/` (one
of kind analog for each drawn block, then `upconverter.toml` for the macro), then prints the run
time of each bench and `signoff/pending`. CI runs `.ci/run`, which installs what the project uses
and then runs `make test`.

Recorded runs outside the test are make targets, listed below.

| Target | Run |
|---|---|
| `make crossings` | Each block's shortest bench at the crossings of the operating ranges, configuration `crossings/crossings.toml` |
| `make record-quad-headroom` | IF pair headroom at the LO crossing, 20 mismatch samples at ss and ff, configuration `records/records.toml` |
| `make record-core-caps` | Extracted capacitance of dacp against dacn and lop against lon, net by net |
| `make record-dac-axis` | Leakage phasor at codes -32, 0 and +31 at tt without mismatch |
| `make blocks` | Block testbenches under `benches/blocks/` at tt |
| `make record-model-band SPEC=RUN/build/signoff/upconverter/spec` | Model gain, 1 dB compression and output tones at 824, 836 and 849 MHz at each corner, from a run's model cards |
| `make record-model-trim SPEC=RUN/build/signoff/upconverter/spec` | Model trim of 200 dies at seed 1, the code found at tt and held at each corner, offset sigma from the run's `values.csv` |
| `make area` | Estimate of each block's area from the drawn core's packing |
| `make floorplan` | Floorplan of the macro from the drawn blocks, its area, and the top level's wires between blocks |
| `make datasheet RUN=ROOT` | Generated tables of the datasheet from the result folders of a finished run |
| `make plots RUN=ROOT` | Datasheet plots from the result folders of a finished run |

## 5. Run time

Each ngspice run is one thread. The table below gives, for each bench, the number of runs and the
sum of their run times (the span of each single-thread run's folder, Python included) in the CI run
of 2026-12-23 on commit 3201164 on 8 cores, read from the run folders by `uplink/cputime.py` and
printed in its CI log by `make test`. The whole of `.ci/run` took 44 minutes and 39 seconds of wall time.

The sum is 9,750 s, within the 10,500 s aimed at so that CI fits its 120 minutes on a 2-core
machine. With every block drawn, the same benches summed 12,988 s in the CI run on commit 5fe26f0
on this machine, which ran the unchanged gain and wake benches 18 to 30 % slower than the machine
of the earlier run on commit 7dec9f3 (13,017 s). The trim's LO-only runs now hold their code from
the operating point and read 8 LO cycles after 15 ns, its sideband run settles 50 ns, the runs with
large tones (the trim's sideband run, the gain and wake benches) take 25 ps steps, the model bench
settles 100 ns and the offset bench reads the trim's window. Each change and what it moved is in
the design notes (section 11). The fault check's reruns of the model bench come on top of the sum.

| Bench | Runs | Seconds |
|---|---|---|
| trim | 62 | 4893 |
| model | 3 | 2691 |
| gain | 14 | 876 |
| wake | 3 | 713 |
| offset | 21 | 406 |
| standby | 1 | 136 |
| startup | 6 | 17 |
| cmloop | 3 | 13 |
| match | 3 | 4 |
| loop | 3 | 2 |
| total | | 9750 |

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Datasheet: function, pins, operating conditions, every row of the specification, model, trim, layout, crossings |
| `doc/design_review.rst` | Findings of the design review, with the test or run that covers each |
| `doc/design_notes.rst` | Design failures met so far, each with its cause and fix |
| `doc/crossings.rst` | Figures at the crossings of the operating ranges |
| `sizing/` | gm/ID tables, generated by `uplink/gmid.py` (`make sizing`) |
