Bias block reference current
* ----------------------------------------------------------------------------
* bias_gm.sp   Reference current of the bias block alone, operating point
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supply and enable
vsupply vdd 0 {vdd}
ven     en  0 {vdd}

* ---------------------------------------------------------------- block, both loops closed
xbias vdd 0 en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat pgate pgate vcm_if vcm_if vb_lo vb_quad bias_gm

* ---------------------------------------------------------------- loads
* Each mirror output sees the 0.6 V of the diode it feeds in its block, the bleed
* sink the same drop below vdd.
vib_balun ib_balun 0 0.6
vib_core  ib_core  0 0.6
vib_dac   ib_dac   0 0.6
vib_outp  ib_outp  0 0.6
vib_outn  ib_outn  0 0.6
vib_bleed vdd ib_bleed 0.6

.control
set num_threads=1
op
let iref_ua = vib_balun#branch * 1e6
let core_ua = vib_core#branch * 1e6
let vptat_mv = v(vptat) * 1e3
let vcm_if_v = v(vcm_if)
echo "iref_ua = $&iref_ua"
echo "core_ua = $&core_ua"
echo "vptat_mv = $&vptat_mv"
echo "vcm_if_v = $&vcm_if_v"
.endc
.end
