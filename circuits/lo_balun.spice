* ----------------------------------------------------------------------------
* lo_balun.spice   Active LO balun, single-ended to differential
* ----------------------------------------------------------------------------

.subckt lo_balun vdd vss en lo vb_lo ib lop lon

* ----------------------------------------------------------------------------
* LO input
* ----------------------------------------------------------------------------

* termination
* Four 200 ohm strips, because a strip of l 0.48 is under the kit's rule for
* the width of its resistor marker.
Xrterm   lo    vss   vss  sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4 ; 50 ohm

* coupling and AC ground
Xcin     gp    lo    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, 96 ohm at the LO
Xcgnd    gn    vss   sky130_fd_pr__cap_mim_m3_1 w=72   l=72   ; 10.4 pF, 18 ohm at the LO

* gate bias
* The grounded gate's resistor sets its RC equal to the driven gate's, 44 ns with
* 2 pF against 10.4 pF. A gate left behind at enable steers the tails to one side.
Xrbp     vb_lo gp    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 21.4 kohm
Xrbn     vb_lo gn    vss  sky130_fd_pr__res_high_po w=0.35 l=3.3  ; 4.25 kohm, RC of Xrbp

* ----------------------------------------------------------------------------
* Splitter stage, 1.2 mA
* ----------------------------------------------------------------------------

Xr1p     vdd   an    vss  sky130_fd_pr__res_high_po w=1.41 l=5.8 mult=2 m=2 ; 800 ohm, two strips for interleaving
Xr1n     vdd   ap    vss  sky130_fd_pr__res_high_po w=1.41 l=5.8 mult=2 m=2 ; as Xr1p

Xm1      an    gp    t1   t1   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=17.4 as=17.4 pd=124.64 ps=124.64 ; gain at the LO, offset is coupled out
Xm2      ap    gn    t1   t1   sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=8 ad=17.4 as=17.4 pd=124.64 ps=124.64 ; as Xm1

* ----------------------------------------------------------------------------
* Limiting stage, 2.0 mA
* ----------------------------------------------------------------------------

* input coupling
* Both limiter gates are biased from acm, the splitter's output common mode taken
* between two matched strips. The splitter's offset then stays out of the limiter,
* and the limiter's tail keeps the headroom it had when the stages were DC-coupled.
Xclp     bp    ap    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, three times the limiter gate
Xcln     bn    an    sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; as Xclp
Xrsp     ap    acm   vss  sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 21.4 kohm, 4% of the splitter gain
Xrsn     an    acm   vss  sky130_fd_pr__res_high_po w=0.35 l=20.5 ; as Xrsp
Xrgp     acm   bp    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5 ; 29 ns with Xclp and the gate
Xrgn     acm   bn    vss  sky130_fd_pr__res_high_po w=0.35 l=20.5 ; as Xrgp

* loads
Xr2p     vdd   dn    vss  sky130_fd_pr__res_high_po w=2.85 l=5.6 mult=2 m=2 ; 390 ohm, 0.49 V of swing at ss when drawn
Xr2n     vdd   dp    vss  sky130_fd_pr__res_high_po w=2.85 l=5.6 mult=2 m=2 ; as Xr2p

* The limiter's own offset against its input amplitude sets the LO duty error, so
* the devices are four times the area they were at L 0.15 (sigma about 0.9 mV).
Xm3      dn    bp    t2   t2   sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 ; 36 um2 for offset
Xm4      dp    bn    t2   t2   sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 ; as Xm3

* output coupling to the quad gates
Xcop     lop   dp    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF, four times the quad gate load
Xcon     lon   dn    sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; as Xcop

* ----------------------------------------------------------------------------
* Tail mirror, 20 uA to 1.2 and 2.0 mA
* ----------------------------------------------------------------------------

* Unit W 2, L 0.5 at 10 uA/um. The small units keep the tail capacitance near
* 0.1 pF, so the splitter's tail stays put at the LO rate. Each pair sits in its
* own p-well tied to its tail, over its own deep n-well on vdd, because the body
* effect would add about 0.1 V to VGS and push the tails into triode.
Xmdiode  ib    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one unit
Xmtail1  t1    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=60 ad=34.8 as=34.8 pd=274.8 ps=274.8 ; 60 units
Xmtail2  t2    ib    vss  vss  sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=458 ps=458 ; 100 units

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------

Xmenp    enb   en    vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum inverter
Xmenn    enb   en    vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; minimum inverter
Xmoff    ib    enb   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror gate pull-down

.ends lo_balun
