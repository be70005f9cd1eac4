lo_balun block testbench
* ----------------------------------------------------------------------------
* lo_balun_tb.sp   LO balun swing, balance and bias at 826 MHz
* ----------------------------------------------------------------------------

.include build/headers/tt.spice
.include circuits/lo_balun.spice

.param flo=826e6
.param vbias=1.0
.param iref=20u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Ven      en    0     {vdd}
Vvb      vbsrc 0     {vbias}
Rvb      vbsrc vb_lo 5k
Cvb      vb_lo 0     10p
Iref     vdd   ib    {iref}

* ----------------------------------------------------------------------------
* LO generator, 50 ohm and -10 dBm available
* ----------------------------------------------------------------------------

Vlo      gen   0     dc 0 ac 2 sin(0 0.2 {flo})
Rgen     gen   lo    50

* ----------------------------------------------------------------------------
* Device under test and quad gate load
* ----------------------------------------------------------------------------

Xdut     vdd 0 en lo vb_lo ib lop lon lo_balun
Cqp      lop   0     0.45p
Cqn      lon   0     0.45p

.control
set num_threads=1
option seed=1

op
let vcm_lo = (v(lop) + v(lon)) / 2
let vtail = v(xdut.tail)
let vib = v(ib)
let idd_ma = -i(Vdd) * 1000
print vcm_lo vtail vib idd_ma

ac lin 3 824e6 828e6
let gain_diff = mag(v(lop) - v(lon))
let ratio_db = db(v(lop)) - db(v(lon))
let phase_deg = (vp(lop) - vp(lon)) * 180 / pi
meas ac small_signal_gain find gain_diff at=826e6
meas ac amp_imbalance_ac_db find ratio_db at=826e6
meas ac phase_diff_deg find phase_deg at=826e6

tran 5p 30n 0
let vdiff = v(lop) - v(lon)
meas tran vdiff_max max vdiff from=20n to=30n
meas tran vdiff_min min vdiff from=20n to=30n
meas tran vlop_pp pp v(lop) from=20n to=30n
meas tran vlon_pp pp v(lon) from=20n to=30n
meas tran vpin_pp pp v(lo) from=20n to=30n
let lo_peak_diff = (vdiff_max - vdiff_min) / 2
let amp_imbalance_db = 20 * log10(vlop_pp / vlon_pp)
print lo_peak_diff amp_imbalance_db
.endc

.end
