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
in the CI run of 2026-12-23 on commit 7dec9f3 (`.ci/run` in a fresh clone with an empty HOME).
"Extracted" is the whole macro on transistors with the core, the balun, the DAC and both output
stages from their extracted layouts (Magic, capacitance only, fingers merged, p-well junctions
completed) and the bias block as a schematic. "Schematic" is the bias block alone. "Model" is the
Verilog-A model, whose parameters come from block runs at the same corner. The sign-off command
labels each row "on the schematic" because the bias block is not drawn. The rows below the line are
the project's own.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 3 dB | 4.68 dB | ff, 849 MHz | extracted | met |
| carrier_leakage | at most -30 dBc | -44.5 dBc | ff, sample 18 | extracted | met |
| carrier_leakage_untrimmed (printed) | none | -31.6 dBc (greatest) | | extracted | printed |
| wake_time | at most 2 us | 0.9 us | ss | extracted | met |
| standby_current | at most 2 uA | 0.042 uA | ff | extracted | met |
| active_current | at most 20 mA | 16.27 mA | tt, 836 MHz | extracted | met |
| output_return_loss_p | at most -10 dB | -20.4 dB | ff | extracted | met |
| output_return_loss_n | at most -10 dB | -20.4 dB | ff | extracted | met |
| output_p1db | at least -12 dBm | -10.11 dBm | tt (ss and ff up to -6.21 dBm) | model | met |
| function_typical | at least 3 dB | 5.85 dB | tt, 836 MHz | extracted | met |
| conversion_gain_low_supply_hot | at least 3 dB | 4.55 dB | ff at 1.7 V, 70 C | extracted | met |
| power_up_function | at least 3 dB | 4.69 dB | ff | extracted | met |
| bias_startup | at least 5 uA | 16.4 uA | ss, 1 us ramp | extracted | met |
| bias_loop_gain | at most -3 dB | -7.97 dB | ff | schematic | met |
| if_cm_loop_phase_margin | at least 45 deg | 63.2 deg | ss, worst of floating and 1 to 2.2 nF a pin | extracted | met |
| model_gain_error | at most 1 dB | 0.089 dB | tt | model against extracted | met |
| if_offset_sigma | at most 2 mV | 0.310 mV | tt, sigma of 20 samples | extracted | met |
| dac_span | 14.4 to 17.6 mV | 16.06 mV | tt | extracted | met |
| carrier_leakage_stretch (printed) | at most -40 dBc | -44.5 dBc | ff, sample 18 | extracted | met, gates nothing |
| if_feedthrough (printed) | at most -30 dBc | -33.6 dBc | ss, sample 16 | extracted | met, gates nothing |
| conversion_gain_coupled_source | at least 3 dB | 4.58 dB | ff, 836 MHz, 1 nF a pin | extracted | met |
| model_gain_error_lo_low | at most 1 dB | 0.221 dB | ff, LO -13 dBm | model against extracted | met |
| model_gain_error_lo_high | at most 1 dB | 0.070 dB | tt, LO -7 dBm | model against extracted | met |
| model_compression_agreement | at most 1.3 dB | 0.793 dB | ss | extracted | met |
| carrier_leakage_source_offset | at most -30 dBc | -36.0 dBc | ss, 12 mV in the source | extracted | met |

The gain is lower than the first drawn macro's 8.4 dB at worst for two reasons found by the review.
The core's loads were drawn 22 % high, and are now 650 ohm as designed. The output stage's input
high-pass, which rejects the IF, costs about 1.2 dB on its schematic and as much again drawn. The
worst gain keeps 1.5 dB of margin.

The drawn blocks and their own configurations are listed below, with each block's row on the block
alone. Each ended in SIGNOFF PASS in the same run, with zero DRC errors in Magic and KLayout and an
LVS match. Areas are the LVS figure `CELL.area_um2`.

| Block | Configuration | Area | Row on the block alone |
|---|---|---|---|
| gilbert_core | `signoff/gilbert_core.toml` | 15,597 um2 | tail current 1.8 to 2.2 mA, also over 20 samples |
| lo_balun | `signoff/lo_balun.toml` | 26,117 um2 | LO swing at the quad gates 0.45 to 0.65 V |
| offset_dac | `signoff/offset_dac.toml` | 30,815 um2 | full-scale current 160 to 260 uA |
| output_stage (two) | `signoff/output_stage.toml` | 9,468 um2 each | output pair gain -10 to -4.5 dB |

The macro's area is the floorplan's, 465.3 x 318.8 um or 148,324 um2 (`make floorplan` on commit
7dec9f3), with the bias block as a square of its estimated area. The floorplan also sizes the wires
between blocks in `circuits/upconverter.spice`. Every planted fault was caught in the same run: a quad source strap cut to its drain fingers (core,
LVS), the balun's limiter loads drawn at half length (balun, LVS), an MSB pair of the DAC array
wired to bit 4 (DAC, LVS), an MSB cell of 16 units redrawn and re-extracted (`dac_span` 12.04 mV),
and a follower sink of 100 units redrawn and re-extracted (`output_p1db` -13.57 dBm at ss). The
largest offset of a DC-coupled IF source is 0.54 mV at the pins at ff (datasheet, section 7.1).

What is still open stands in `signoff/pending`: the bias block is not drawn, the kit's p-well
diode is not simulated, the CI run time is over its aim, and two rows of the sign-off command's own
behaviour. None of them is a row
of the specification.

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
of 2026-12-23 on commit 7dec9f3 on 8 cores, read from the run folders by `uplink/cputime.py` and
printed in its CI log by `make test`. The whole of `.ci/run` took about 53 minutes of wall time.

The sum is 13,017 s, over the 10,500 s aimed at so that CI fits its 120 minutes on a 2-core machine.
The trim bench's 62 runs take 7,947 s, 128 s each against 101 s with only the core drawn, because
every drawn block adds its extracted capacitance to each transient, and the model bench now makes
five more transistor runs a corner for its LO and compression rows. On a 2-core machine the benches
alone would take about 110 minutes, and the fault check's reruns of the model bench (844 s of wall
time on 8 cores here) come on top, so CI would not fit its 120 minutes there. This is not yet mended
and stands in `signoff/pending`.

| Bench | Runs | Seconds |
|---|---|---|
| trim | 62 | 7947 |
| model | 3 | 2512 |
| gain | 14 | 1010 |
| wake | 3 | 853 |
| offset | 21 | 558 |
| standby | 1 | 111 |
| startup | 6 | 10 |
| cmloop | 3 | 9 |
| match | 3 | 5 |
| loop | 3 | 1 |
| total | | 13017 |

## 6. Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Datasheet: function, pins, operating conditions, every row of the specification, model, trim, layout, crossings |
| `doc/design_review.rst` | Findings of the design review, with the test or run that covers each |
| `doc/design_notes.rst` | Design failures met so far, each with its cause and fix |
| `doc/crossings.rst` | Figures at the crossings of the operating ranges |
| `sizing/` | gm/ID tables, generated by `uplink/gmid.py` (`make sizing`) |
