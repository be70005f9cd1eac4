LO balun with the quad load
* ----------------------------------------------------------------------------
* lo_balun.sp   LO swing and balance at the balun outputs, transient
* ----------------------------------------------------------------------------
.include circuits/lo_balun.spice

* ---------------------------------------------------------------- supply and bias
vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* Reference current as the beta multiplier makes it, PTAT over a poly strip:
* 20 uA at tt, about 16 uA at ss and 26 uA at ff
bptat   ptat 0 v = 0.1 * (temper + 273.15) / 300.15
xrref   ptat sense 0 sky130_fd_pr__res_high_po w=1.41 l=20.5
vsense  sense 0 0
fref    vdd ib vsense 1

* gate bias as bias_gm makes it, twice the reference into a strip and a diode
fvblo   vdd vb_lo vsense 2
xrvblo  vb_lo lodiode 0 sky130_fd_pr__res_high_po w=1.41 l=12
xnvblo  lodiode lodiode 0 0 sky130_fd_pr__nfet_01v8 w=1.7 l=0.15 nf=2 ad=0.49 as=0.49 pd=3.98 ps=3.98
xcvblo  vb_lo 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ---------------------------------------------------------------- LO source
* 50 ohm, -10 dBm available, 826 MHz for the 836 MHz sideband
vlo lo_source 0 sin(0 0.2 826e6)
rlo lo_source lo 50

xdut vdd 0 en lo vb_lo ib lop lon lo_balun

* ---------------------------------------------------------------- quad load
* Four quad gates, two on each line, biased through 20 kohm as in the core.
* Each quad pair carries 0.5 mA into 650 ohm loads.
vbquad  vb_quad 0 1.35
xrqp    vb_quad lop 0 sky130_fd_pr__res_high_po w=0.35 l=20.5
xrqn    vb_quad lon 0 sky130_fd_pr__res_high_po w=0.35 l=20.5
xq1     outp lop srcp 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
xq2     outn lon srcp 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
xq3     outp lon srcn 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
xq4     outn lop srcn 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
isrcp   srcp 0 0.5m
isrcn   srcn 0 0.5m
xrlp    vdd outp 0 sky130_fd_pr__res_high_po w=2.85 l=4.44
xrln    vdd outn 0 sky130_fd_pr__res_high_po w=2.85 l=4.44
clop    lop 0 5f
clon    lon 0 5f

.control
set num_threads=1
save lop lon vsupply#branch

* 160 ns of settling, then 32 whole LO cycles
let f_lo = 826e6
let settle = 160e-9
let stop = settle + 32 / f_lo
tran 5p $&stop 0 10p

linearize lop lon vsupply#branch
let phase = 2 * pi * f_lo * time
let inside = time ge settle
let count = mean(inside)
let p_re = 2 * mean(v(lop) * cos(phase) * inside) / count
let p_im = -2 * mean(v(lop) * sin(phase) * inside) / count
let n_re = 2 * mean(v(lon) * cos(phase) * inside) / count
let n_im = -2 * mean(v(lon) * sin(phase) * inside) / count
let d_re = p_re - n_re
let d_im = p_im - n_im
let c_re = (p_re + n_re) / 2
let c_im = (p_im + n_im) / 2

let lo_swing_v = sqrt(d_re * d_re + d_im * d_im)
let lo_imbalance_db = 10 * log10((p_re * p_re + p_im * p_im) / (n_re * n_re + n_im * n_im))
* angle of lop over -lon
let ratio_re = -(p_re * n_re + p_im * n_im)
let ratio_im = -(p_im * n_re - p_re * n_im)
let lo_phase_error_deg = 180 / pi * atan(ratio_im / ratio_re)
let lo_common_mode_mv = 1e3 * sqrt(c_re * c_re + c_im * c_im)
let high = (v(lop) - v(lon)) gt 0
let lo_duty_error_pct = 100 * (mean(high * inside) / count - 0.5)
let idd_ma = -1e3 * mean(i(vsupply) * inside) / count
echo "lo_swing_v = $&lo_swing_v"
echo "lo_imbalance_db = $&lo_imbalance_db"
echo "lo_phase_error_deg = $&lo_phase_error_deg"
echo "lo_common_mode_mv = $&lo_common_mode_mv"
echo "lo_duty_error_pct = $&lo_duty_error_pct"
echo "idd_ma = $&idd_ma"
.endc
.end
