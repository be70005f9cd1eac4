* ----------------------------------------------------------------------------
* startup.sp   Bias start-up from a supply ramp, transient
* ----------------------------------------------------------------------------
* The blocks are wired as in the top level, with a zero-volt ammeter in each bias line.

* supply ramp from zero, enable tied high through its driver
vsupply vdd 0 pwl(0 0 {ramp_s} {vdd})
ren     vdd en 1k

* bias and its loads
xbias vdd 0 en enb ib_balun_b ib_core_b ib_bleed_b ib_dac_b ib_outp_b ib_outn_b vptat pgate pgate vcm_if vcm_if vb_lo vb_quad bias_gm
vm_balun ib_balun_b ib_balun 0
vm_core  ib_core_b  ib_core  0
vm_bleed ib_bleed   ib_bleed_b 0
vm_dac   ib_dac_b   ib_dac   0
vm_outp  ib_outp_b  ib_outp  0
vm_outn  ib_outn_b  ib_outn  0

xbalun vdd 0 en lo vb_lo ib_balun lop lon lo_balun
rlo    lo 0 50
xcore  vdd 0 en lop lon ifp ifn vcm_if vb_quad ib_core ib_bleed dacp dacn core_outp core_outn gilbert_core
rifp   ifp if_mid 50
rifn   ifn if_mid 50
rfloat if_mid 0 1g
xdac   vdd 0 en enb ib_dac vptat 0 0 0 0 0 0 dacp dacn offset_dac
xoutp  vdd 0 en enb ib_outp core_outp outp output_stage
xoutn  vdd 0 en enb ib_outn core_outn outn output_stage
rload  outp outn 100

.csparam ramp = {ramp_s}

.control
set num_threads=1
save vm_core#branch vm_balun#branch vm_dac#branch vm_bleed#branch
let stop = ramp + 5e-6
let step = ramp / 200
tran $&step $&stop 0 $&step
let from = ramp + 4e-6
meas tran i_ref avg vm_balun#branch from=$&from to=$&stop
let iref_ua = i_ref * 1e6
echo "iref_ua = $&iref_ua"
.endc
.end
