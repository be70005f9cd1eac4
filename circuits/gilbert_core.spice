* ----------------------------------------------------------------------------
* gilbert_core.spice   Double-balanced Gilbert mixer core
* ----------------------------------------------------------------------------

.subckt gilbert_core vdd vss en lop lon ifp ifn vcm_if vb_quad ib ib_bleed dacp dacn outp outn

* ---------------------------------------------------------------- IF termination
* 50 ohm each side, four 200 ohm strips in parallel
Xrtp ifp vcm_if vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4
Xrtn ifn vcm_if vss sky130_fd_pr__res_high_po w=5.73 l=2.24 mult=4 m=4

* ---------------------------------------------------------------- IF pair
* gm/ID 13, L 1 for matching, 2.53 uA/um at tt (gmid_nfet_01v8_tt), so W 400
* The pair sits in its own p-well over deep n-well with body tied to the tail,
* which removes body effect and gives the tail mirror about 35 mV more headroom.
Xifp dacp ifp tail tail sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20
+ ad=116 as=116 pd=800.58 ps=800.58
Xifn dacn ifn tail tail sky130_fd_pr__nfet_01v8 w=400 l=1 nf=20
+ ad=116 as=116 pd=800.58 ps=800.58
* The p-well junction and the deep n-well diode are not in this netlist. The
* extracted layout carries the p-well to deep n-well capacitance, and Magic
* draws no ps2dn diode outside a photodiode, so LVS could not match one.

* ---------------------------------------------------------------- tail mirror
* gm/ID 18, L 0.5, 1.48 uA/um (gmid_nfet_01v8_tt), saturated with 0.18 V across it
* Unit W 7, reference 8 units at 80 uA and tail 200 units for the 1:25 ratio. A
* 2-unit reference at 20 uA gave a ratio sigma of 2.8 % over 40 seeds.
Xtref nref ib   vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 mult=8 m=8
+ ad=2.03 as=2.03 pd=14.58 ps=14.58
Xtail tail ib   vss vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 mult=200 m=200
+ ad=2.03 as=2.03 pd=14.58 ps=14.58

* The reference drain is held at the tail voltage by a 1:12.5 replica of one IF
* device, gate at vcm_if. It shares the pair's p-well, whose tail lies within a
* few mV of nref. At the tail's low drain voltage a plain diode would leave the
* tail about 10 % short.
Xtrep nrep vcm_if nref tail sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4
+ ad=9.28 as=9.28 pd=64.58 ps=64.58

* enable switch and gate clamp
Xten  ib   en   nrep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtoff ib   enb  vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- enable inverter
Xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ---------------------------------------------------------------- bleed mirror
* gm/ID 5, L 1 for low offset, 5.04 uA/um (gmid_pfet_01v8_tt), unit W 4
* Diode 1 unit and each bleed 25 units for 0.5 mA from 20 uA
Xbref ib_bleed ib_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=1 m=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbp   dacp     ib_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=25 m=25
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbn   dacn     ib_bleed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=25 m=25
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xboff ib_bleed en       vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---------------------------------------------------------------- quad gate bias
* The balun drives lop and lon through its coupling capacitors. Each gate sits
* at vb_quad through 20 kohm, 40 ns with the 2 pF coupling.
Xrqp vb_quad lop vss sky130_fd_pr__res_high_po w=0.35 l=20.5
Xrqn vb_quad lon vss sky130_fd_pr__res_high_po w=0.35 l=20.5

* ---------------------------------------------------------------- switching quad
* L 0.3, W 63 (19 um2), gm/ID 13 at 0.5 mA and 16 at the crossing (gmid_nfet_01v8_tt)
* Eight fingers, drawn as two halves of four so that every drain stripe is inner
* Body stays at vss. Separate quad p-wells tied to dacp and dacn were tried, but
* their well diodes stop the transient with a vanishing timestep in ngspice.
Xq1 outp lop dacp vss sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=8
+ ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq2 outn lon dacp vss sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=8
+ ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq3 outp lon dacn vss sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=8
+ ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq4 outn lop dacn vss sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=8
+ ad=18.27 as=18.27 pd=126.58 ps=126.58

* ---------------------------------------------------------------- loads
* 650 ohm as two 1300 ohm strips each, W 1.41 keeps 0.18 mA/um at the 0.5 mA mean
* current. Two whole strips let each load be drawn on both sides of the centre.
Xrlp vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=4.43 mult=2 m=2
Xrln vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=4.43 mult=2 m=2

.ends gilbert_core
