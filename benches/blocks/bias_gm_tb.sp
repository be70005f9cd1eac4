bias_gm block testbench, tt 1.8 V 27 C
* ----------------------------------------------------------------------------
* bias_gm_tb.sp   Block testbench for bias_gm
* ----------------------------------------------------------------------------
.include build/headers/tt.spice
.include circuits/bias_gm.spice

* ============================================================================
* Supplies and enable driver
* ============================================================================
Vdd   vdd   0 {vdd}
Vload vddl  0 {vdd}
Ven   endrv 0 pulse(0 {vdd} 1u 1n 1n 10 20)
Ren   endrv en 1k

* ============================================================================
* Block under test
* ============================================================================
Xbias vdd 0 en enb balun core bleed dac outp outn vptat pgate pgate vcm_if vcm_if vb_lo vb_quad bias_gm

* ============================================================================
* Next-stage models
* ============================================================================
* current inputs, diode loads with ammeters
Vmbalun balun nbalun 0
Vmcore  core  ncore  0
Vmdac   dac   ndac   0
Vmoutp  outp  noutp  0
Vmoutn  outn  noutn  0
Vmbleed pbleed bleed 0
Xlbalun nbalun nbalun 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlcore  ncore  ncore  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xldac   ndac   ndac   0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloutp  noutp  noutp  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xloutn  noutn  noutn  0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xlbleed pbleed pbleed vddl vddl sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58

* AC-coupled IF port, 50 ohm termination and 50 ohm source on each side
Rtermp vcm_if ifp 50
Rtermn vcm_if ifn 50
Ccplp  ifp    bdp 1n
Ccpln  ifn    bdn 1n
Rsrcp  bdp    0   50
Rsrcn  bdn    0   50

* LO balun gate feeds
Rlop   vb_lo  lgp 20k
Rlon   vb_lo  lgn 20k
Xlgp   0 lgp 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xlgn   0 lgn 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* vptat gate load
Xlptat 0 vptat 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=gear

.save v(en) v(vcm_if) v(ifp) v(bdp) v(vb_lo) v(vptat) v(enb) i(Vdd) i(Vmbalun) i(Vmcore) i(Vmdac) i(Vmoutp) i(Vmoutn) i(Vmbleed)
.save @m.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 2n 4u 0 2n
let iref = @m.xbias.xpdiode.msky130_fd_pr__pfet_01v8[id]
let iout = i(Vmbalun)+i(Vmcore)+i(Vmdac)+i(Vmoutp)+i(Vmoutn)
let idd = -i(Vdd)
let vfin = v(vcm_if)[length(v(vcm_if))-1]
let verr = abs(v(vcm_if)-vfin)
let cerr = abs(v(ifp)-v(bdp)-vfin)
meas tran iref_a    find iref         at=3.9u
meas tran ibalun_a  find i(Vmbalun)   at=3.9u
meas tran icore_a   find i(Vmcore)    at=3.9u
meas tran idac_a    find i(Vmdac)     at=3.9u
meas tran ioutp_a   find i(Vmoutp)    at=3.9u
meas tran ioutn_a   find i(Vmoutn)    at=3.9u
meas tran ibleed_a  find i(Vmbleed)   at=3.9u
meas tran vptat_v   find v(vptat)     at=3.9u
meas tran vcm_if_v  find v(vcm_if)    at=3.9u
meas tran vb_lo_v   find v(vb_lo)     at=3.9u
meas tran idd_a     find idd          at=3.9u
meas tran iout_a    find iout         at=3.9u
meas tran idd_off_a find idd          at=0.9u
meas tran ten       when v(en)=0.9    rise=1
meas tran tsettle   when verr=0.01    cross=last
meas tran tcharge   when cerr=0.01    cross=last
let iref_ua      = iref_a*1e6
let ib_balun_ua  = ibalun_a*1e6
let ib_core_ua   = icore_a*1e6
let ib_dac_ua    = idac_a*1e6
let ib_outp_ua   = ioutp_a*1e6
let ib_outn_ua   = ioutn_a*1e6
let ib_bleed_ua  = ibleed_a*1e6
let vptat_mv     = vptat_v*1e3
let vcm_if_mv    = vcm_if_v*1e3
let vb_lo_mv     = vb_lo_v*1e3
let idd_ua       = idd_a*1e6
let idd_own_ua   = (idd_a-iout_a)*1e6
let idd_off_ua   = idd_off_a*1e6
let vcm_settle_ns = (tsettle-ten)*1e9
let cap_charge_ns = (tcharge-ten)*1e9
echo
print iref_ua ib_balun_ua ib_core_ua ib_dac_ua ib_outp_ua ib_outn_ua ib_bleed_ua
print vptat_mv vcm_if_mv vb_lo_mv
print idd_ua idd_own_ua idd_off_ua
print vcm_settle_ns cap_charge_ns
.endc
.end
