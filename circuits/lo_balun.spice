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

* coupling and AC ground, 2 pF each
Xcin     lo    gp    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcgnd    gn    vss   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* gate bias, 20 kohm each
Xrbp     vb_lo gp    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5
Xrbn     vb_lo gn    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5

* ----------------------------------------------------------------------------
* Differential pair
* ----------------------------------------------------------------------------

* loads, 270 ohm
Xrlp     vdd   dn    vss  sky130_fd_pr__res_high_po w=5.73 l=3.48
Xrln     vdd   dp    vss  sky130_fd_pr__res_high_po w=5.73 l=3.48

* gm/ID 15, L 0.15, above the usual 10 to 12 to get swing from 100 mV of LO
Xm1      dn    gp    tail tail sky130_fd_pr__nfet_01v8 w=336 l=0.15 nf=48 ad=97.4 as=97.4 pd=699.8 ps=699.8
Xm2      dp    gn    tail tail sky130_fd_pr__nfet_01v8 w=336 l=0.15 nf=48 ad=97.4 as=97.4 pd=699.8 ps=699.8

* The pair sits in its own p-well tied to the tail. Without it the body effect
* adds about 0.1 V to VGS and pushes the tail into triode.
* well estimate, 70 x 12 um p-well in a 76 x 18 um deep n-well
* The p-well junction is carried as its capacitance only, because the kit's pw2dn
* diode stalls ngspice's transient with a vanishing timestep.
Cwell_tail tail vdd 260f ; p-well junction estimate, 840 um2 and 164 um of edge
Xddnw    vss   vdd   sky130_fd_pr__model__parasitic__diode_ps2dn area=1370 perim=188

* output coupling to the quad gates, 2 pF each
Xcop     dp    lop   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
Xcon     dn    lon   sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Tail mirror, 20 uA to 3.9 mA
* ----------------------------------------------------------------------------

* gm/ID 14, L 0.5, saturated on 0.25 V, 975 um in all
Xmdiode  ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmtail   tail  ib    vss  vss  sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=195 m=195

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

* minimum inverter
Xmenp    enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmenn    enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror gate pull-down
Xmoff    ib    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
Cwire_lo lo vss 40f
Cwire_vb vb_lo vss 20f

.ends lo_balun
