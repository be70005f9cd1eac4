* ----------------------------------------------------------------------------
* bias_gm.spice   Constant-gm bias, reference copies and bias voltages
* ----------------------------------------------------------------------------

* ============================================================================
* Bias block
* ============================================================================
* The beta multiplier's two gate nets and the regulator's sense input are ports
* of their own, so the loop and cmloop benches can break either loop at the
* running operating point with each side keeping its own load. gate_out carries
* the diode and every output mirror, gate_in the copy device alone. The top
* level joins both breaks through bias_gm_closed, which holds no devices. The
* beta multiplier is written inline, so the schematic is the same flat leaf as
* the layout and its inner nets (ngate, rtop, kick) keep their names in the
* extraction.
.subckt bias_gm vdd vss en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat gate_out gate_in vcm_sense vcm_if vb_lo vb_quad

* enable inverter
Xinvp   enb      en       vdd   vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the enb port
Xinvn   enb      en       vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* beta multiplier, pmos mirror
Xpdiode gate_out gate_out vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; gm/ID 13 at 0.52 uA/um, L 1 for matching
Xpcopy  ngate    gate_in  vdd  vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; same unit as Xpdiode

* nmos pair, one unit against eight
Xnunit  ngate    ngate    vss  vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gm/ID 17 at 1 uA/um
Xnk1    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; unit of the K side, gm/ID 22
Xnk2    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk3    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk4    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk5    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk6    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk7    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xnk8    gate_out ngate    rtop vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* degeneration resistor in two halves
* The unit runs in moderate inversion, so the drop is 83 mV and the total is 4.2 kohm rather than 3.5 kohm.
Xrtop   rtop     vptat    vss      sky130_fd_pr__res_high_po w=1.41 l=7.8 ; 2.1 kohm, sets 20 uA at tt
Xrbot   vptat    vss      vss      sky130_fd_pr__res_high_po w=1.41 l=7.8 ; equal half for the vptat tap

* loop enable
Xpoff   gate_out en       vdd  vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overrides the diode
Xnoff   ngate    enb      vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; overrides Xpcopy

* start-up
Xsleak  leak     enb      vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, cut in standby
* Xsleak2 has its gate on ngate, so the pull-up nearly shuts once the loop runs (0.1 uA left at tt).
Xsleak2 kick     ngate    leak vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak
Xssense kick     ngate    vss  vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; Xnunit density, well above the pull-up
Xskick  gate_out kick     vss  vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; starts the loop within 30 ns at ss
Xsoff   kick     enb      vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum

* output mirrors
Xobalun ib_balun gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
Xocore  ib_core  gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=160 l=1 nf=32 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; 4:1 with Xpdiode, 80 uA into the tail reference
Xodac   ib_dac   gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
Xooutp  ib_outp  gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
Xooutn  ib_outn  gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode

* nmos bias rail and bleed sink
Xpnbias nbias    gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
Xnbias  nbias    nbias    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 13 at 2.5 uA/um
Xnboff  nbias    enb      vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
Xobleed ib_bleed nbias    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with Xnbias

* IF common-mode replica
Xpref   vref     gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
* Xnrep has its body at vss while the IF pair has its own, so vcm_if and with it the
* IF tail sit about 45 mV higher than a replica in its own well would put them.
Xnrep   vref     vref     rtail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 13 at 2.5 uA/um, IF pair density
Xrtail  rtail    vss      vss       sky130_fd_pr__res_high_po w=1.41 l=52 ; 12.3 kohm, 0.24 V of tail headroom

* common-mode amplifier
Xatail  atail    nbias    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 1:1 with Xnbias
Xafb    adiode   vcm_sense atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 16 at 10 uA
Xain    agate    vref     atail vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; gm/ID 16 at 10 uA
Xaload  adiode   adiode   vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gm/ID 13 at 10 uA
Xaout   agate    adiode   vdd   vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gm/ID 13 at 10 uA

* pass device and sink
* A PMOS pass device replaces the source follower because an nfet_01v8 follower needs its gate near 1.75 V at ss.
* L is 0.3 because L 0.15 leaks 2.9 uA at ff with the gate at vdd.
Xpass   vcm_if   agate    vdd   vdd sky130_fd_pr__pfet_01v8 w=600 l=0.3 nf=120 ad=174 as=174 pd=1200.58 ps=1200.58 ; 20 mA peak charging current
Xpoffa  agate    en       vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
* vcm_if is held at vss in standby, so leakage cannot charge the coupling capacitors toward vdd.
Xnoffc  vcm_if   enb      vss   vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
* The sink is 480 uA, not 60 uA. With the IF source AC-coupled, vcm_if sees 50 ohm above
* the coupling corner, and the Miller loop around the pass device holds there only while
* the pass device's gm is not small against 20 mS. At 240 uA a source coupled by 100 to
* 470 pF left 36 to 45 degrees of margin.
Xsink   vcm_if   nbias    vss   vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 mult=24 m=24 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 24:1 with Xnbias
Xccm    vcm_if   vss      sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF bypass
* Miller capacitor across the pass device: without it the loop of the amplifier and the
* pass device has two slow poles and vcm_if oscillates at about 0.7 V peak to peak.
* Xrz puts a zero near 15 MHz, which returns the phase lost where the coupled branch turns
* resistive. Its value stays below 1/gm of Xafb, so the floating case flattens under 0 dB.
Xcmill  vcm_if   cmill    sky130_fd_pr__cap_mim_m3_1 w=45 l=45 ; 4.1 pF, unity gain near 6 MHz
Xrz     cmill    agate    vss       sky130_fd_pr__res_high_po w=1.41 l=10 ; 2.6 kohm

* LO balun gate bias
Xplo    vb_lo    gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58 ; 2:1 with Xpdiode, 40 uA
Xrlo    vb_lo    lodiode  vss       sky130_fd_pr__res_high_po w=1.41 l=12 ; 3.1 kohm, 0.12 V above the diode
Xnlo    lodiode  lodiode  vss   vss sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=2 ad=0.49 as=0.49 pd=3.98 ps=3.98 ; gm/ID 10 at 23.6 uA/um, doubled for Vth matching
Xclo    vb_lo    vss      sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, 10 ns with the 5.6 kohm source
* quad gate bias
* One current sets the stack. Xrqt repeats Xrtail at the same current for the IF
* tail level, Xrqh adds the IF pair's headroom, and Xnq is one quad device at its
* density at the LO crossing, body at vss like the quad.
Xpq     vb_quad  gate_out vdd   vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 1:1 with Xpdiode
Xnq     vb_quad  vb_quad  qsrc  vss sky130_fd_pr__nfet_01v8 w=5.25 l=0.3 ad=1.52 as=1.52 pd=11.08 ps=11.08 ; 3.8 uA/um, quad at 0.25 mA a device
Xrqt    qsrc     qmid     vss       sky130_fd_pr__res_high_po w=1.41 l=52 ; 12.3 kohm, as Xrtail
Xrqh    qmid     qbot     vss       sky130_fd_pr__res_high_po w=1.41 l=72 ; 17 kohm, 0.34 V of IF pair headroom
Xnqen   qbot     en       vss   vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; cuts the stack in standby
* vb_quad, and through 20 kohm the quad gates, rest at vdd in standby, where the balun
* outputs also rest. The coupling capacitors then carry almost no charge at enable.
Xpqoff  vb_quad  en       vdd   vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum
Xcq     vb_quad  vss      sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 ; 1 pF, shunts the LO common mode
.ends bias_gm
