* ----------------------------------------------------------------------------
* offset.sp   IF path offset and DAC span, DC
* ----------------------------------------------------------------------------
* The LO is held static in each of its two states, so the quad steers each IF drain
* wholly to one load. The difference of the two states cancels the load mismatch.

vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* bias, core, DAC and output stages as in the top level
xbias vdd 0 en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat vcm_if vb_lo vb_quad bias_gm
xcore vdd 0 en lop lon ifp ifn vcm_if vb_quad ib_core ib_bleed dacp dacn core_outp core_outn gilbert_core
xdac  vdd 0 en enb ib_dac vptat code5 code4 code3 code2 code1 code0 dacp dacn offset_dac
xoutp vdd 0 en enb ib_outp core_outp outp output_stage
xoutn vdd 0 en enb ib_outn core_outn outn output_stage
rload outp outn 100

* balun stand-in: its diode load for the bias line, static LO levels through 270 ohm
xbalun_load ib_balun ib_balun 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vlop lop_drive 0 1.6
vlon lon_drive 0 0.9
rlop lop_drive lop 270
rlon lon_drive lon 270

* IF: floating DC source behind 50 ohm a side
vin    ifp_source ifn_source 0
rifp   ifp_source ifp 50
rifn   ifn_source ifn 50
rfloat ifn_source 0 1g

* trim code
vcode5 code5_drive 0 0
vcode4 code4_drive 0 0
vcode3 code3_drive 0 0
vcode2 code2_drive 0 0
vcode1 code1_drive 0 0
vcode0 code0_drive 0 0
rcode5 code5_drive code5 1k
rcode4 code4_drive code4 1k
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

.csparam vdd_bench = {vdd}

.control
set num_threads=1
let high = 1.6
let low = 0.9
let step = 1e-3

* LO state a
alter vlop dc = $&high
alter vlon dc = $&low
alter vin dc = $&step
op
let d = v(core_outp) - v(core_outn)
set a_plus = $&d
let pins = v(ifp) - v(ifn)
set pins_plus = $&pins
alter vin dc = -$&step
op
let d = v(core_outp) - v(core_outn)
set a_minus = $&d
let pins = v(ifp) - v(ifn)
set pins_minus = $&pins
alter vin dc = 0
op
let d = v(core_outp) - v(core_outn)
set a_zero = $&d

* LO state b
alter vlop dc = $&low
alter vlon dc = $&high
alter vin dc = $&step
op
let d = v(core_outp) - v(core_outn)
set b_plus = $&d
alter vin dc = -$&step
op
let d = v(core_outp) - v(core_outn)
set b_minus = $&d
alter vin dc = 0
op
let d = v(core_outp) - v(core_outn)
set b_zero = $&d

* code -32 and +31, input at zero, LO state b
alter vcode5 dc = $&vdd_bench
op
let d = v(core_outp) - v(core_outn)
set b_low = $&d
alter vcode5 dc = 0
alter vcode4 dc = $&vdd_bench
alter vcode3 dc = $&vdd_bench
alter vcode2 dc = $&vdd_bench
alter vcode1 dc = $&vdd_bench
alter vcode0 dc = $&vdd_bench
op
let d = v(core_outp) - v(core_outn)
set b_high = $&d
alter vlop dc = $&high
alter vlon dc = $&low
op
let d = v(core_outp) - v(core_outn)
set a_high = $&d
alter vcode5 dc = $&vdd_bench
alter vcode4 dc = 0
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
alter vcode0 dc = 0
op
let d = v(core_outp) - v(core_outn)
set a_low = $&d

* input-referred figures
* the source divides against the on-chip termination, so refer to the pins
let slope = (($a_plus) - ($a_minus) - ($b_plus) + ($b_minus)) / (($pins_plus) - ($pins_minus))
let vos_mv = (($a_zero) - ($b_zero)) / slope * 1e3
let dac_span_mv = abs((($a_high) - ($b_high)) - (($a_low) - ($b_low))) / abs(slope) * 1e3
echo "vos_mv = $&vos_mv"
echo "dac_span_mv = $&dac_span_mv"
.endc
.end
