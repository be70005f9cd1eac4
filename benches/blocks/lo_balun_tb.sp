lo_balun block testbench
* ----------------------------------------------------------------------------
* lo_balun_tb.sp   LO balun swing, balance and bias at 826 MHz
* ----------------------------------------------------------------------------

.include build/headers/tt.spice
.include circuits/lo_balun.spice

.option reltol=1e-4 method=gear

.param flo=826e6
.param vbias=1.0
.param vquad=1.40
.param iref=20u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Ven      en    0     {vdd}
Vvb      vbsrc 0     {vbias}
Rvb      vbsrc vb_lo 5.6k
Cvb      vb_lo 0     1.8p
Iref     vdd   ib    {iref}

* ----------------------------------------------------------------------------
* LO generator, 50 ohm and -10 dBm available
* ----------------------------------------------------------------------------

Vlo      gen   0     dc 0 ac 2 sin(0 0.2 {flo})
Rgen     gen   lo    50

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

Xdut     vdd 0 en lo vb_lo ib lop lon lo_balun

* ----------------------------------------------------------------------------
* Quad gate load
* ----------------------------------------------------------------------------

* Each line carries two quad gates, biased through 20 kohm as in the core. The
* quad drains and sources sit at their levels in the whole macro at tt.
Vqb      qbias 0     {vquad}
Vqs      qsrc  0     0.57
Vqd      qdrn  0     1.45
Xrqp     qbias lop   0    sky130_fd_pr__res_high_po w=0.35 l=20.5
Xrqn     qbias lon   0    sky130_fd_pr__res_high_po w=0.35 l=20.5
Xq1      qdrn  lop   qsrc 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq2      qdrn  lon   qsrc 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq3      qdrn  lon   qsrc 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
Xq4      qdrn  lop   qsrc 0 sky130_fd_pr__nfet_01v8 w=63 l=0.3 nf=6 ad=18.27 as=18.27 pd=126.58 ps=126.58
Cwp      lop   0     30f
Cwn      lon   0     30f

.control
set num_threads=1
option seed=1

* operating point
op
let vtail_split = v(xdut.t1)
let vtail_limit = v(xdut.t2)
let vsplit_out = (v(xdut.ap) + v(xdut.an)) / 2
let vlimit_out = (v(xdut.dp) + v(xdut.dn)) / 2
let idd_ma = -i(Vdd) * 1000
print vtail_split vtail_limit vsplit_out vlimit_out idd_ma

* small signal
ac lin 3 824e6 828e6
let gain_diff = mag(v(lop) - v(lon))
let ratio_db = db(v(lop)) - db(v(lon))
let phase_deg = cph(v(lop) / (-v(lon))) * 180 / pi
let cm_ratio_db = db((v(lop) + v(lon)) / (v(lop) - v(lon)))
meas ac small_signal_gain find gain_diff at=826e6
meas ac amp_imbalance_ac_db find ratio_db at=826e6
meas ac phase_error_ac_deg find phase_deg at=826e6
meas ac common_mode_ac_db find cm_ratio_db at=826e6

* large signal, 50 LO cycles after 40 ns
tran 5p 100.5327n 40n 5p
linearize v(lop) v(lon)
let last = length(time) - 2
let tw = time[0,last]
let vp = v(lop)[0,last]
let vn = v(lon)[0,last]
let cosine = cos(2 * pi * 826e6 * tw)
let sine = sin(2 * pi * 826e6 * tw)
let p_re = 2 * mean(vp * cosine)
let p_im = -2 * mean(vp * sine)
let n_re = 2 * mean(vn * cosine)
let n_im = -2 * mean(vn * sine)
let lo_peak_diff = sqrt((p_re - n_re)^2 + (p_im - n_im)^2)
let lo_common_mv = 1000 * sqrt((p_re + n_re)^2 + (p_im + n_im)^2) / 2
let amp_imbalance_db = 10 * log10((p_re^2 + p_im^2) / (n_re^2 + n_im^2))
let phase_error_deg = atan((p_re * n_im - p_im * n_re) / (-p_re * n_re - p_im * n_im)) * 180 / pi
print lo_peak_diff amp_imbalance_db phase_error_deg lo_common_mv
.endc

.end
