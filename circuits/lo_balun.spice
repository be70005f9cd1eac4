* ----------------------------------------------------------------------------
* lo_balun.spice   Active LO balun, single-ended to differential
* ----------------------------------------------------------------------------

.subckt lo_balun vdd vss en lo vb_lo ib lop lon

* ----------------------------------------------------------------------------
* LO input
* ----------------------------------------------------------------------------

* termination, two 100 ohm strips in parallel
Xrterm1  lo    vss   vss  sky130_fd_pr__res_high_po w=5.73 l=0.48
Xrterm2  lo    vss   vss  sky130_fd_pr__res_high_po w=5.73 l=0.48

* coupling 2 pF, AC ground 10.4 pF
Xcin     lo    gp    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcgnd    gn    vss   sky130_fd_pr__cap_mim_m3_1 w=72   l=72

* gate bias, 21.4 and 4.25 kohm
* The grounded gate's resistor sets its RC equal to the driven gate's, 44 ns with
* 2 pF against 10.4 pF. A gate left behind at enable steers the tails to one side.
Xrbp     vb_lo gp    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5
Xrbn     vb_lo gn    vss  sky130_fd_pr__res_high_po w=0.35 l=3.3

* ----------------------------------------------------------------------------
* Splitter stage, 1.2 mA
* ----------------------------------------------------------------------------

* loads, 770 ohm
Xr1p     vdd   an    vss  sky130_fd_pr__res_high_po w=2.85 l=5.8
Xr1n     vdd   ap    vss  sky130_fd_pr__res_high_po w=2.85 l=5.8

Xm1      an    gp    t1   t1   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8  ad=17.4 as=17.4 pd=124.64 ps=124.64
Xm2      ap    gn    t1   t1   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8  ad=17.4 as=17.4 pd=124.64 ps=124.64

* ----------------------------------------------------------------------------
* Limiting stage, 2.0 mA
* ----------------------------------------------------------------------------

* The splitter's outputs drive this pair directly. Its input is nearly balanced and
* large enough to switch the tail fully, so its own tail moves only at twice the LO
* rate and the splitter's imbalance and common mode do not reach lop and lon.

* loads, 280 ohm
* At 340 ohm the swing reached 0.59 to 0.68 V and the quad sources rippled 130 mV at
* twice the LO rate, which the output stages must carry. 280 ohm keeps 0.49 V at ss.
Xr2p     vdd   dn    vss  sky130_fd_pr__res_high_po w=5.73 l=3.4
Xr2n     vdd   dp    vss  sky130_fd_pr__res_high_po w=5.73 l=3.4

Xm3      dn    ap    t2   t2   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96
Xm4      dp    an    t2   t2   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=17.4 as=17.4 pd=126.96 ps=126.96

* output coupling to the quad gates, 2 pF each
Xcop     dp    lop   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcon     dn    lon   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Wells
* ----------------------------------------------------------------------------

* Each pair sits in its own p-well tied to its tail, both in one deep n-well.
* Without them the body effect adds about 0.1 V to VGS and pushes the tails into triode.
* The p-well junctions are carried as capacitance only, because the kit's pw2dn
* diode stalls ngspice's transient with a vanishing timestep.
Cwell_t1 t1    vdd   60f ; p-well junction estimate, 14 x 10 um
Cwell_t2 t2    vdd   60f ; p-well junction estimate, 14 x 10 um
Xddnw    vss   vdd   sky130_fd_pr__model__parasitic__diode_ps2dn area=720 perim=116

* ----------------------------------------------------------------------------
* Tail mirror, 20 uA to 1.2 and 2.0 mA
* ----------------------------------------------------------------------------

* Unit W 2, L 0.5 at 10 uA/um. The small units keep the tail capacitance near
* 0.1 pF, so the splitter's tail stays put at the LO rate.
Xmdiode  ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmtail1  t1    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=60 m=60
Xmtail2  t2    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=100 m=100

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* minimum inverter
Xmenp    enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmenn    enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror gate pull-down
Xmoff    ib    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwire_ap ap    vss   15f
Cwire_an an    vss   15f

.ends lo_balun
