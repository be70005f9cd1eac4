# noon-uplink: SKY130 Gilbert-cell up-converter

noon-uplink is analog and RF IP on the open SKY130 PDK. Its first macro is a double-balanced
Gilbert-cell up-converter for the 824 to 849 MHz uplink of a wearable ECG patch, one of the two
mixers of a quadrature transmitter. It runs from one supply of 1.7 to 1.9 V over 0 to 70 C. Its
headline figure is carrier leakage of -30 dBc or better after a production trim of a signed 6-bit
offset DAC.

Every block is a hand-written SPICE subcircuit on the kit's devices, sized from gm/ID tables that
the project generates in ngspice. The Gilbert core is drawn, and every bench of the macro simulates
its extracted netlist with the other four blocks as schematics.

## 1. Block diagram

The single-ended LO is split by a two-stage active balun. Its first stage is a resistor-loaded pair
with one gate AC-grounded by 10.4 pF, and its second stage limits, so the quad gates see a balanced
LO with little common mode. The balun drives the quad gates through 2 pF, and each quad gate is
biased through 20 kohm from vb_quad. The quad sits on an NMOS IF pair whose tail and PMOS bleed
currents, like every other current in the macro, come from one constant-gm beta multiplier. vb_quad
is made from one of its currents through a copy of the IF tail level, a headroom resistor and a
quad-density diode, so the IF pair keeps its headroom as the supply falls. The offset DAC sinks a
differential current from the IF pair drains through one cascode a side. Its unit current is made
by a scaled replica of the IF pair driven by half of the beta multiplier's resistor voltage. Each
output side is buffered by a common-source stage and a source follower in an isolated p-well with a
back-termination resistor.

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
| bias_gm | `circuits/bias_gm.spice` | Weak-inversion beta multiplier (K = 8), start-up, enable, 20 uA mirrors, vptat tap, IF common-mode regulator, LO gate bias, quad gate bias |
| lo_balun | `circuits/lo_balun.spice` | 50 ohm termination, splitter pair at 1.2 mA, limiting pair at 2.0 mA, 2 pF coupling to the quad gates |
| gilbert_core | `circuits/gilbert_core.spice`, drawn by `layout/gilbert_core.py` | IF terminations, IF pair (W 400, L 1), 2.0 mA tail, two 0.5 mA PMOS bleeds, quad gate bias resistors, quad, 650 ohm loads |
| offset_dac | `circuits/offset_dac.spice` | Replica transconductor, cells of 1 to 32 units and a fixed unit, one cascode a side |
| output_stage | `circuits/output_stage.spice` | 1 pF coupling, common-source stage at 1.0 mA, follower at 4.0 mA, 27 ohm back-termination |
| upconverter | `circuits/upconverter.spice` | Top level, wiring only |

## 2. Pins

The pins are listed below. The trim code and the enable are static 1.8 V CMOS inputs.

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V |
| en | input | high enables the macro, low cuts every current path |
| code5 .. code0 | input | trim code, two's complement, -32 to +31 |
| lo | input | LO, -10 dBm, 50 ohm to vss on chip, DC-coupled |
| ifp, ifn | input | IF, 100 ohm differential on chip, common mode set on chip. The source must float, or be AC-coupled by at most 1 nF a pin |
| outp, outn | output | RF, 50 ohm a side, for a floating 100 ohm differential load |

## 3. Results

Every row of the specification is listed below with its limit and its worst figure over the
corners (tt 1.8 V 27 C; ss 1.7 V 0 C with resistors and capacitors high; ff 1.9 V 70 C with them low)
and, where the row asks, 20 fixed-seed mismatch samples. Every figure comes from the schematic
netlists of the five blocks, simulated in ngspice by `signoff run` in the CI run of 2026-12-22 on commit 6f49fbc
(`.ci/run` in a fresh clone). No figure comes from the model or from an extracted layout yet.

| Row | Limit | Worst figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| conversion_gain | at least 3 dB | 5.57 dB | ff, 849 MHz (tt 836 MHz: 7.15 dB) | schematic | met on the schematic, extracted core not drawn yet |
| carrier_leakage | at most -30 dBc | -35.3 dBc | ff, sample 8 | schematic | met |
| carrier_leakage_untrimmed (printed) | none | -28.4 dBc | ff | schematic | printed |
| wake_time | at most 2 us | 0.6 us | ss | schematic | met |
| standby_current | at most 2 uA | 1.13 uA | ff | schematic | met |
| active_current | at most 20 mA | 16.3 mA | tt, 836 MHz | schematic | met |
| output_return_loss_p | at most -10 dB | -19.4 dB | ff | schematic | met |
| output_return_loss_n | at most -10 dB | -19.4 dB | ff | schematic | met |
| output_p1db | at least -12 dBm | not measured | | model | open: the model is not built yet |
| function_typical | at least 3 dB | 7.15 dB | tt, 836 MHz | schematic | met |
| power_up_function | at least 3 dB | 5.49 dB | ff | schematic | met |
| bias_startup | at least 5 uA | 16.4 uA | ss, 1 us ramp | schematic | met |
| bias_loop_gain | at most -3 dB | -7.97 dB | ff | schematic | met |
| model_gain_error | at most 1 dB | not measured | | model | open: the model is not built yet |
| if_offset_sigma | at most 2 mV | 0.298 mV | tt, sigma of 20 samples | schematic | met |
| dac_span | 14.4 to 17.6 mV | 16.9 mV | tt | schematic | met |
| carrier_leakage_stretch (printed) | at most -40 dBc | -35.3 dBc | ff, sample 8 | schematic | missed, gates nothing |
| if_feedthrough (printed) | at most -30 dBc | -14.1 dBc | ss, sample 16 | schematic | missed, gates nothing |

The run ended in SIGNOFF OPEN. The two rows of the model, the drawn core, the datasheet and the faults
still to come stand in `signoff/pending` with their reasons, together with four design items that the
specification's rows do not catch (DAC step drift at ff, balun swing, output-stage headroom at the
compression peak, and the p-well junction estimates). The planted DAC fault (an MSB cell of 16 units in
place of 32) was caught by the `dac_span` row in the same run.

## 4. Tools and commands

The project needs ngspice, Magic, netgen and KLayout, the SKY130 PDK under `$PDK_ROOT`, Python 3
with NumPy, pytest and gdstk, and the sign-off command `signoff`, which holds every figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in `signoff/pending` with its reason.

The build and the test command are:

```
make
make test
```

`make` writes the model headers for the block testbenches, checks that the committed gm/ID tables
are what the generator gives on this kit, draws the Gilbert core into `build/gds/` (`make gds`),
and extracts it with each device's fingers merged (`make extract`). `make test` runs the unit tests,
then `signoff run` whole on each configuration in `signoff/` (`gilbert_core.toml` for the drawn
core's DRC, LVS and extraction, `upconverter.toml` for the macro), then prints `signoff/pending`.
CI runs `.ci/run`, which installs what the project uses and then runs `make test`.

Recorded runs outside the test are make targets, listed below.

| Target | Run |
|---|---|
| `make crossings` | Each block's shortest bench at the crossings of the operating ranges, configuration `crossings/crossings.toml` |
| `make record-quad-headroom` | IF pair headroom at the LO crossing, 20 mismatch samples at ss and ff, configuration `records/records.toml` |
| `make record-core-caps` | Extracted capacitance of dacp against dacn and lop against lon, net by net |
| `make record-dac-axis` | Leakage phasor at codes -32, 0 and +31 at tt without mismatch |
| `make blocks` | Block testbenches under `benches/blocks/` at tt |

## 5. CPU time

Each ngspice run is one thread. The table below gives, for each bench, the number of runs and the
sum of their run times in the CI run of 2026-12-22 on commit 6f49fbc on 8 cores, read from the run folders by `uplink/cputime.py`
and printed in its CI log by `make test`. The whole of `.ci/run` took about 20 minutes of wall time,
under the 30 minutes planned.

| Bench | Runs | Seconds |
|---|---|---|
| gain | 9 | 471 |
| trim | 60 | 5455 |
| wake | 3 | 605 |
| standby | 1 | 70 |
| offset | 21 | 34 |
| startup | 6 | 9 |
| match | 3 | 3 |
| loop | 3 | 1 |
| total | | 6647 |

## 6. Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | Findings of the design review, with the test or run that covers each |
| `doc/design_notes.rst` | Design failures met so far, each with its cause and fix |
| `sizing/` | gm/ID tables, generated by `uplink/gmid.py` (`make sizing`) |
