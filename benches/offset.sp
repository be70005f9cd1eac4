* ----------------------------------------------------------------------------
* offset.sp   IF path offset and DAC span, LO-only transients
* ----------------------------------------------------------------------------
.include circuits/upconverter.spice

vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* LO: 50 ohm source, -10 dBm available
vlo lo_source 0 sin(0 0.2 826e6)
rlo lo_source lo 50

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

rload outp outn 100

xmacro vdd 0 en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn upconverter

.csparam vdd_bench = {vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn ifp ifn

* 25 ns of settling and 8 LO cycles, as in the trim. The window ends at
* 34.68523 ns, and the stop is written rounded up because $& prints six digits.

* code 0, IF at rest
tran 5p 34.686n 12.5n 15p
let vout = v(outp) - v(outn)
let pins = v(ifp) - v(ifn)
wrdata offset_rest.txt vout pins

* code 0, 4 mV at the source, about 2 mV at the pins
alter vin dc = 4m
tran 5p 34.686n 12.5n 15p
let vout = v(outp) - v(outn)
let pins = v(ifp) - v(ifn)
wrdata offset_step.txt vout pins
alter vin dc = 0

* code -32
alter vcode5 dc = $&vdd_bench
tran 5p 34.686n 12.5n 15p
let vout = v(outp) - v(outn)
let pins = v(ifp) - v(ifn)
wrdata offset_low.txt vout pins

* code +31
alter vcode5 dc = 0
alter vcode4 dc = $&vdd_bench
alter vcode3 dc = $&vdd_bench
alter vcode2 dc = $&vdd_bench
alter vcode1 dc = $&vdd_bench
alter vcode0 dc = $&vdd_bench
tran 5p 34.686n 12.5n 15p
let vout = v(outp) - v(outn)
let pins = v(ifp) - v(ifn)
wrdata offset_high.txt vout pins
.endc
.end
