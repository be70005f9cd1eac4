Offset DAC full-scale current
* ----------------------------------------------------------------------------
* offset_dac.sp   Full-scale differential current of the offset DAC
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
* ib_dac comes from a PMOS mirror of the bias block, so an ideal source stands in.
Vdd  vdd  0 {vdd}
Ven  en   0 {vdd}
Venb enb  0 0
Ib   vdd  ib 20u
Vpt  vptat_src 0 42m
Rpt  vptat_src vptat 1k

* ---------------------------------------------------------------- code, starts at +31
Vc5 code5 0 0
Vc4 code4 0 {vdd}
Vc3 code3 0 {vdd}
Vc2 code2 0 {vdd}
Vc1 code1 0 {vdd}
Vc0 code0 0 {vdd}

* ---------------------------------------------------------------- IF pair drains
* The quad sources hold dacp and dacn near 0.58 V at tt.
Vp dacp 0 0.58
Vn dacn 0 0.58

Xdut vdd 0 en enb ib vptat code5 code4 code3 code2 code1 code0 dacp dacn offset_dac

.csparam vdd_bench = {vdd}

.control
set num_threads=1
op
let i_high = i(vp) - i(vn)
alter vc5 dc = $&vdd_bench
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
op
let i_low = i(vp) - i(vn)
let fullscale_ua = (i_low - op1.i_high) * 1e6
let unit_ua = fullscale_ua / 126
echo "fullscale_ua = $&fullscale_ua"
echo "unit_ua = $&unit_ua"
.endc
.end
