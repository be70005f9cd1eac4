Offset DAC testbench
* ----------------------------------------------------------------------------
* offset_dac_tb.sp   Offset DAC transfer and span at tt
* ----------------------------------------------------------------------------
.include build/headers/tt.spice
.include circuits/offset_dac.spice

* ---------------------------------------------------------------- supplies and bias
Vdd  vdd 0 {vdd}
Ven  en  0 {vdd}
Venb enb 0 0
Ib   vdd ib 20u
Vpt  vptat_src 0 41.5m
Rpt  vptat_src vptat 1k

* ---------------------------------------------------------------- code, starts at 0
Vc5 code5 0 0
Vc4 code4 0 0
Vc3 code3 0 0
Vc2 code2 0 0
Vc1 code1 0 0
Vc0 code0 0 0

* ---------------------------------------------------------------- quad source nodes
Vp dacp 0 0.55
Vn dacn 0 0.55

Xdut vdd 0 en enb ib vptat code5 code4 code3 code2 code1 code0 dacp dacn offset_dac

.control
set num_threads=1
let hi = 1.8

* code 0
op
let i_zero = i(vn) - i(vp)
let i_supply = -i(vdd)

* code +31 (011111)
alter vc4 dc = hi
alter vc3 dc = hi
alter vc2 dc = hi
alter vc1 dc = hi
alter vc0 dc = hi
op
let i_plus = i(vn) - i(vp)

* code -32 (100000)
alter vc5 dc = hi
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let i_minus = i(vn) - i(vp)

* IF pair gm at tt (12.81 mS) is taken from gilbert_core_tb.sp
let i_zero = op1.i_zero
let i_supply = op1.i_supply
let i_plus = op2.i_plus
let i_unit = (i_plus - i_minus) / 126
let span_mv = 1000 * (i_plus - i_minus) / 12.81e-3
let step_mv = span_mv / 63
echo "idiff_code_minus32 = $&i_minus"
echo "idiff_code_0 = $&i_zero"
echo "idiff_code_plus31 = $&i_plus"
echo "i_unit = $&i_unit"
echo "i_supply_code0 = $&i_supply"
echo "span_input_mv = $&span_mv"
echo "step_input_mv = $&step_mv"
.endc
.end
