* ----------------------------------------------------------------------------
* gain.sp   Conversion gain and active current, transient
* ----------------------------------------------------------------------------
.include circuits/upconverter.spice
.csparam f_rf_bench = {f_rf}

* supply and enable
vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* LO: 50 ohm source, -10 dBm available
vlo lo_source 0 sin(0 0.2 {f_rf - 10e6})
rlo lo_source lo 50

* IF: floating 100 ohm differential source, -20 dBm available
* DC-coupled unless if_coupling sets a coupling capacitor a pin. A row that
* sets it overrides this default, since the last .param line wins.
.param if_coupling = 0
vifp   ifp_source if_mid sin(0 44.72m 10e6)
vifn   if_mid ifn_source sin(0 44.72m 10e6)
rifp   ifp_source ifp_couple 50
rifn   ifn_source ifn_couple 50
rfloat if_mid 0 1g
cifp   ifp_couple ifp {max(if_coupling, 1f)}
cifn   ifn_couple ifn {max(if_coupling, 1f)}
rifp_dc ifp_couple ifp {if_coupling > 0 ? 1t : 1m}
rifn_dc ifn_couple ifn {if_coupling > 0 ? 1t : 1m}

* trim code 0
vcode5 code5_drive 0 0
rcode5 code5_drive code5 1k
vcode4 code4_drive 0 0
rcode4 code4_drive code4 1k
vcode3 code3_drive 0 0
rcode3 code3_drive code3 1k
vcode2 code2_drive 0 0
rcode2 code2_drive code2 1k
vcode1 code1_drive 0 0
rcode1 code1_drive code1 1k
vcode0 code0_drive 0 0
rcode0 code0_drive code0 1k

* floating 100 ohm differential load
rload outp outn 100

xmacro vdd 0 en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn upconverter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vsupply#branch xmacro.core_outp xmacro.core_outn xmacro.dacp xmacro.dacn
+ xmacro.lop xmacro.lon xmacro.xcore.tail

* 500 ns holds whole LO and IF cycles at 824 and 836 MHz, 1 us at 849 MHz
let f_lo = f_rf_bench - 10e6
let cycles = f_lo * 500e-9
let window = 500e-9
if abs(cycles - floor(cycles + 0.5)) > 1e-3
  let window = 1e-6
end
let settle = 200e-9
let stop = settle + window
* 25 ps steps read the gain at ff within 0.011 dB of 15 ps steps
tran 5p $&stop 100n 25p

let vout = v(outp) - v(outn)
let core_cm = (v(xmacro.core_outp) + v(xmacro.core_outn)) / 2
let quad_p = v(xmacro.dacp)
let quad_n = v(xmacro.dacn)
let core_diff = v(xmacro.core_outp) - v(xmacro.core_outn)
let lo_p = v(xmacro.lop)
let lo_n = v(xmacro.lon)
let if_tail = v(xmacro.xcore.tail)
wrdata gain.txt vout core_cm quad_p quad_n core_diff lo_p lo_n if_tail
meas tran idd_avg avg vsupply#branch from=$&settle to=$&stop
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"
.endc
.end
