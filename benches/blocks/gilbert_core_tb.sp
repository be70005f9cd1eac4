Gilbert core testbench
* ----------------------------------------------------------------------------
* gilbert_core_tb.sp   Gilbert core conversion gain at tt
* ----------------------------------------------------------------------------
.include build/headers/tt.spice
.include circuits/gilbert_core.spice

* ---------------------------------------------------------------- supplies
Vdd  vdd 0 {vdd}
Ven  en_src 0 {vdd}
Ren  en_src en 1k
Ib   vdd ib 80u
Ibl  ib_bleed 0 20u

* ---------------------------------------------------------------- LO, 826 MHz
* 0.8 V peak differential on 1.25 V, 270 ohm per side
Vlop lop_src 0 sin(1.25  0.4 826e6 0 0 0)
Vlon lon_src 0 sin(1.25 -0.4 826e6 0 0 0)
Rlop lop_src lop 270
Rlon lon_src lon 270

* ---------------------------------------------------------------- IF, 10 MHz
* Floating 100 ohm source, -20 dBm available (89.4 mV peak open circuit)
Vif  if_a if_b sin(0 89.44m 10e6 0 0 0)
Rifp if_a ifp 50
Rifn if_b ifn 50
Vcm  vcm_src 0 0.9
Rcm  vcm_src vcm_if 10

* ---------------------------------------------------------------- output stage model
Ccp outp xp 1p
Rxp xp 0 20k
Ccn outn xn 1p
Rxn xn 0 20k

* quad gate bias at the LO common mode, so the 20 kohm gate resistors carry no current
Vbq  vb_quad 0 1.25

Xdut vdd 0 en lop lon ifp ifn vcm_if vb_quad ib ib_bleed dacp dacn outp outn gilbert_core

* Gear and a tighter abstol are used because the default settings stop with
* a vanishing timestep partway through the run.
.option method=gear maxord=2 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
op
echo "op_v_tail = $&v(xdut.tail)"
echo "op_v_dacp = $&v(dacp)"
echo "op_v_outp = $&v(outp)"
echo "op_v_ib = $&v(ib)"
echo "op_v_ib_bleed = $&v(ib_bleed)"
echo "op_i_tail = $&@m.xdut.xtail.msky130_fd_pr__nfet_01v8[id]"
echo "op_i_if = $&@m.xdut.xifp.msky130_fd_pr__nfet_01v8[id]"
echo "op_gm_if = $&@m.xdut.xifp.msky130_fd_pr__nfet_01v8[gm]"
echo "op_i_bleed = $&@m.xdut.xbp.msky130_fd_pr__pfet_01v8[id]"
let idd = -i(vdd)
echo "op_i_vdd = $&idd"

tran 12.5p 700n 200n 12.5p
linearize v(outp) v(outn) v(ifp) v(ifn) v(dacp) v(dacn)
let npts = length(time) - 1
let tw = time[0,npts-1]
let vo = v(outp)[0,npts-1] - v(outn)[0,npts-1]
let vi = v(ifp)[0,npts-1] - v(ifn)[0,npts-1]
let ousb_c = 2*mean(vo*cos(2*pi*836e6*tw))
let ousb_s = 2*mean(vo*sin(2*pi*836e6*tw))
let olsb_c = 2*mean(vo*cos(2*pi*816e6*tw))
let olsb_s = 2*mean(vo*sin(2*pi*816e6*tw))
let olo_c  = 2*mean(vo*cos(2*pi*826e6*tw))
let olo_s  = 2*mean(vo*sin(2*pi*826e6*tw))
let if_c   = 2*mean(vi*cos(2*pi*10e6*tw))
let if_s   = 2*mean(vi*sin(2*pi*10e6*tw))
let a_usb = sqrt(ousb_c^2 + ousb_s^2)
let a_lsb = sqrt(olsb_c^2 + olsb_s^2)
let a_lo  = sqrt(olo_c^2 + olo_s^2)
let a_if  = sqrt(if_c^2 + if_s^2)
let gain_db = 20*log10(a_usb/a_if)
let vmin_p = vecmin(v(dacp))
let vmin_n = vecmin(v(dacn))
echo "if_amplitude = $&a_if"
echo "usb_amplitude = $&a_usb"
echo "lsb_amplitude = $&a_lsb"
echo "lo_feedthrough = $&a_lo"
echo "conversion_gain_db = $&gain_db"
echo "min_v_dacp = $&vmin_p"
echo "min_v_dacn = $&vmin_n"
.endc
.end
