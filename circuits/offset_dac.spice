* ----------------------------------------------------------------------------
* offset_dac.spice   6-bit PTAT offset trim DAC for the IF pair
* ----------------------------------------------------------------------------

.subckt offset_dac vdd vss en enb ib vptat code5 code4 code3 code2 code1 code0 dacp dacn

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

* ---------------------------------------------------------------- level shift
* Matched PMOS followers, 10 uA each, each in its own n-well tied to its source
* W 100 at 0.1 uA/um, near gm/ID 17 (gmid_pfet_01v8_tt), for a low source-gate
* drop that leaves the replica its drain headroom at ss
Xfsp  gp   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfsn  gn   pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xfp   vss  vptat gp  gp  sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10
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
* 1:45 scale of one IF device (gm/ID 13, L 1), 22 uA each from a 44 uA tail
* The tail is 44 uA rather than 40 uA to put the span at 16 mV with the IF pair gm at tt.
* The pair sits in its own p-well over deep n-well with body tied to its tail.
Xr1   x1   gp   rtail rtail sky130_fd_pr__nfet_01v8 w=8.8 l=1
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xr2   x2   gn   rtail rtail sky130_fd_pr__nfet_01v8 w=8.8 l=1
+ ad=2.552 as=2.552 pd=18.18 ps=18.18
Xrt   rtail ib  vss   vss   sky130_fd_pr__nfet_01v8 w=4.4 l=1 mult=2 m=2
+ ad=1.276 as=1.276 pd=9.38 ps=9.38
* well junctions
* With the kit's pw2dn diode here the supply-ramp start-up stopped at ff with a
* vanishing time step, so the p-well junction is an estimate.
Cwell_rtail rtail vdd 45f ; p-well junction estimate, 120 um2 and 44 um of edge
Xdnw  vss   vdd sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80

* PMOS mirror returns I1 to the x2 side, so I1 - I2 leaves x2 into the unit diode
* W 80, gm/ID 15, for the same reason as the followers
Xl1   x1   x1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xl2   x2   x1   vdd  vdd  sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8
+ ad=23.2 as=23.2 pd=160.58 ps=160.58
Xloff x1   en   vdd  vdd  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- unit reference
* Unit cell W 1, L 2, gm/ID 12 at 1.6 uA (gmid_nfet_01v8_tt), L 2 for matching
* The diode is 6 units, so Iunit = (I1 - I2) / 6, which sets the span to 16 mV with
* vptat from the beta multiplier (41.5 mV at tt).
Xuref x2   x2   vss  vss  sky130_fd_pr__nfet_01v8 w=1 l=2 mult=6 m=6
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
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
Xi0n c0b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi1p c1b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi1n c1b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi2p c2b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi2n c2b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi3p c3b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi3n c3b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi4p c4b code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi4n c4b code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xi5p c5b code5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xi5n c5b code5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- current cells
Xc0  s0 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc1  s1 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=2 m=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc2  s2 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=4 m=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc3  s3 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=8 m=8
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc4  s4 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=16 m=16
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xc5  s5 x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=32 m=32
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcf  sf x2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 mult=1 m=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- steering switches
* Switch width follows the cell weight so every cell sees the same drop.
Xs0p busp code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs0n busn c0b   s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs1p busp code1 s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=2 m=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs1n busn c1b   s1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=2 m=2
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2p busp code2 s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=4 m=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs2n busn c2b   s2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=4 m=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs3p busp code3 s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=8 m=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs3n busn c3b   s3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=8 m=8
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs4p busp code4 s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=16 m=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs4n busn c4b   s4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=16 m=16
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs5p busp c5b   s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=32 m=32
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xs5n busn code5 s5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=32 m=32
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsf  busn vdd   sf vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 mult=1 m=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- output cascodes
* W 20, L 0.5 keeps the cascode saturated with dacp at 0.4 V
Xkp  dacp vcas busp vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58
Xkn  dacn vcas busn vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

.ends offset_dac
