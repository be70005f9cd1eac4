* ----------------------------------------------------------------------------
* output_stage.spice   Output buffer, common source and follower
* ----------------------------------------------------------------------------

.subckt output_stage vdd vss en enb ib in out

* ----------------------------------------------------------------------------
* Bias replica, 20 uA unit
* ----------------------------------------------------------------------------

* The enable switch sits in the drain, so the diode keeps its gate at ib and
* the mirrors see no switch drop.
Xmrsw    ib    en    rep  vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* gm/ID 4.8, L 0.5, low gm/ID sets the follower gate level
Xmrep    rep   ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78

* ----------------------------------------------------------------------------
* Common-source stage, 1.0 mA
* ----------------------------------------------------------------------------

* 0.40 pF into 3.9 kohm, a high-pass near 80 MHz with the gate load, far
* below the band and well above the 10 MHz IF that a duty error leaves between
* the core outputs. Against the gate's own capacitance the smaller coupling
* costs about 1.2 dB of gain in the band.
Xcin     in    gcs   sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Xrbias   ib    gcs   vss  sky130_fd_pr__res_high_po w=0.35 l=3

* The replica gate is the bias resistor's far end. 3.2 pF holds it under the
* resistor at the IF, where the diode's own 10 kohm would otherwise add in
* series, and 20 uA charges it in about 100 ns at enable.
Xcbyp    ib    vss   sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=4 m=4

* 50 replica units, gain about +2.9 dB into the follower
Xmcs     dcs   gcs   vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=50 m=50

* load, 260 ohm plus about 80 ohm of switch
* The switch uses L 0.3 because at L 0.15 it leaks 0.6 uA into the pull-down
* at ff 70 C.
Xmlsw    sw    enb   vdd  vdd  sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
Xrload   sw    dcs   vss  sky130_fd_pr__res_high_po w=5.73 l=3.3

* ----------------------------------------------------------------------------
* Source follower, 4.0 mA
* ----------------------------------------------------------------------------

* gm/ID 12, L 0.15, body tied to source in its own p-well
Xmsf     vdd   dcs   src  src  sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=40 ad=81.2 as=81.2 pd=583.2 ps=583.2
* The p-well junction and the deep n-well diode are not in this netlist. The
* extraction carries the p-well to deep n-well capacitance, about 2.5 times low,
* and Magic draws no ps2dn diode outside a photodiode, so LVS could not match one.

* 200 replica units
Xmsink   src   ib    vss  vss  sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 ad=0.174 as=0.174 pd=1.78 ps=1.78 mult=200 m=200

* back-termination, 27 ohm from four 108 ohm strips, plus 1/gm of the follower
Xrbt1    src   out   vss  sky130_fd_pr__res_high_po w=5.73 l=0.62
Xrbt2    src   out   vss  sky130_fd_pr__res_high_po w=5.73 l=0.62
Xrbt3    src   out   vss  sky130_fd_pr__res_high_po w=5.73 l=0.62
Xrbt4    src   out   vss  sky130_fd_pr__res_high_po w=5.73 l=0.62

* ----------------------------------------------------------------------------
* Disable pull-downs
* ----------------------------------------------------------------------------

Xmoffg   dcs   enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmoffb   ib    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends output_stage
