* ----------------------------------------------------------------------------
* offset_dac.spice   6-bit offset trim DAC for the IF pair
* ----------------------------------------------------------------------------

.subckt offset_dac vdd vss en enb ib vptat code5 code4 code3 code2 code1 code0 dacp dacn
* vptat is left unconnected. The drive below replaces it, and the port stays so
* that the top level and the bias block are unchanged.

* ---------------------------------------------------------------- bias input
* 20 uA from ib, unit W 4, L 1, gm/ID 10
Xben  ib   en   nbias vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbref nbias ib  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboff ib   enb  vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS bias, 20 uA into a 2-unit diode
Xpleg pbias ib  vss   vss sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xpoff pbias en  vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- drive
* The replica is driven by a fraction of a diode's gate voltage rather than by the
* PTAT vptat. The diode's fall with temperature and its rise with threshold cancel
* the pair's gm/ID, so the unit current follows the IF pair's gm over the corners.
Xcv   vc   pbias vdd  vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 mult=2 m=2 ; 20 uA, two Xpref units
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcd   vc   vc   vss  vss  sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ; weak inversion for its slope
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xrc1  vc   rc1  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; divider top, 8 x 12 kohm
Xrc2  rc1  rc2  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc3  rc2  rc3  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc4  rc3  rc4  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc5  rc4  rc5  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc6  rc5  rc6  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc7  rc6  rc7  vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrc8  rc7  vd   vss  sky130_fd_pr__res_high_po w=0.35 l=12.3 ; as Xrc1
Xrd   vd   vss  vss  sky130_fd_pr__res_high_po w=0.35 l=6.95 ; 6.8 kohm, 41 mV at tt for a 16 mV span

* ---------------------------------------------------------------- level shift
* Matched PMOS followers, 10 uA each, each in its own n-well tied to its source
* W 100 at 0.1 uA/um, near gm/ID 17 (gmid_pfet_01v8_tt), for a low source-gate
* drop that leaves the replica its drain headroom at ss
Xfsp  gp   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfsn  gn   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfp   vss  vd    gp  gp  sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ; matched to Xfn
+ ad=29 as=29 pd=200.58 ps=200.58
Xfn   vss  vss   gn  gn  sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10
+ ad=29 as=29 pd=200.58 ps=200.58
* Follower outputs and the replica p-well are pulled to vss in standby. Left
* floating, they hold the whole-macro transient to femtosecond steps.
Xgoffp gp   enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xgoffn gn   enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtoff rtail enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- replica transconductor
* 1:45 scale of one IF device (gm/ID 13, L 1), 22 uA each from a 44 uA share of the tail
* The pair sits in its own p-well over deep n-well with body tied to its tail.
Xr1   d1   gp   rtail rtail sky130_fd_pr__nfet_01v8 w=8.8 l=1 ; 400 / 45
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xr2   d2   gn   rtail rtail sky130_fd_pr__nfet_01v8 w=8.8 l=1 ; as Xr1
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xrt   rtail ib  vss   vss   sky130_fd_pr__nfet_01v8 w=5.4 l=1 mult=2 m=2 ; 54 uA, 10 uA of it from Xrh
+ ad=1.566 as=1.566 pd=11.38 ps=11.38
* The p-well junction and the deep n-well diode are not in this netlist. The
* extraction carries the p-well to deep n-well capacitance, and the part that
* Magic misses is added from build/gds/offset_dac_wells.txt.

* ---------------------------------------------------------------- replica drain level
* The cascodes hold both replica drains at the tail plus the drop across Xrh,
* which stands for the IF pair's drain to source voltage whatever the loads do.
* The 10 uA of the bias string returns into rtail, so Xrt carries it on top.
Xk1   x1   vcr  d1   vss  sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 mult=2 m=2 ; wide for a low drop
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xk2   x2   vcr  d2   vss  sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 mult=2 m=2 ; as Xk1
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xksrc vcr  pbias vdd vdd  sky130_fd_pr__pfet_01v8 w=4 l=1 ; 10 uA, one Xpref unit
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xkd   vcr  vcr  kbot vss  sky130_fd_pr__nfet_01v8 w=8.8 l=0.5 ; near the cascodes' density
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xrh1  kbot kmid1 vss     sky130_fd_pr__res_high_po w=0.35 l=10.2 ; 3 x 10 kohm, 0.3 V at 10 uA
Xrh2  kmid1 kmid2 vss    sky130_fd_pr__res_high_po w=0.35 l=10.2 ; as Xrh1
Xrh3  kmid2 rtail vss    sky130_fd_pr__res_high_po w=0.35 l=10.2 ; as Xrh1
Xkoff vcr  enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ; minimum
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- replica loads
* The PMOS mirror returns I1 to the x2 side, so I1 - I2 leaves x2 into the unit
* diode. Low threshold devices leave the cascodes their headroom at 1.7 V. The
* mirror is cascoded because x1 and x2 sit 0.5 V apart, which put 22% on the copy.
Xl1   m1   x1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ; 0.35 uA/um
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xl2   m2   x1   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ; as Xl1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xlc1  x1   vpc  m1   vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ; as Xl1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xlc2  x2   vpc  m2   vdd  sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ; as Xl1
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xloff x1   en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ; minimum
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpc   vpc  vpc  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ; 5 uA/um, 0.15 to 0.3 V across Xl1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xpcs  vpc  ib   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=1 ; 10 uA, half of Xbref
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- unit reference
* Unit cell W 2, L 2 at 1.9 uA, L 2 for matching, W 2 to stay saturated at ss
* The diode is 6 units, so Iunit = (I1 - I2) / 6, which sets the span to 16 mV.
Xuref x2   x2   vss  vss  sky130_fd_pr__nfet_01v8 w=2 l=2 mult=6 m=6 ; 6 units
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xuoff x2   enb  vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- cascode bias
* 10 uA into W 1, L 2 gives about 0.99 V, leaving 0.23 V under the cascodes
Xcsrc vcas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcref vcas vcas  vss vss sky130_fd_pr__nfet_01v8 w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- switch drives
* bits 0 to 4 steer to dacp when set, the sign bit when clear
Xi0p c0b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi0n c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1p c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2p c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2n c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi3p c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi3n c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi4p c4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi4n c4b code4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi5p c5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi5n c5b code5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- current cells
Xc0  s0 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc1  s1 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=2 m=2
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc2  s2 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=4 m=4
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc3  s3 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=8 m=8
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc4  s4 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=16 m=16
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xc5  s5 x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=32 m=32
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcf  sf x2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 mult=1 m=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------- steering switches
* Switch width follows the cell weight so every cell sees the same drop, 0.5 um a
* unit in fingers of w 1. The single-unit cells get one finger of w 1.
Xs0p busp code0 s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs0n busn c0b   s0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1p busp code1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs1n busn c1b   s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2p busp code2 s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs2n busn c2b   s2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3p busp code3 s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs3n busn c3b   s3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs4p busp code4 s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=8 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs4n busn c4b   s4 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=8 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs5p busp c5b   s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xs5n busn code5 s5 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsf  busn vdd   sf vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- output cascodes
* W 20, L 0.5 keeps the cascode saturated with dacp at 0.4 V
Xkp  dacp vcas busp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
Xkn  dacn vcas busn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends offset_dac
