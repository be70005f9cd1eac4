* ----------------------------------------------------------------------------
* standby.sp   Supply current after enable falls, transient
* ----------------------------------------------------------------------------
.include circuits/upconverter.spice

* supply, and enable falling at 300 ns with a 1 ns edge while the LO runs
vsupply vdd 0 {vdd}
ven     en_drive 0 pwl(0 {vdd} 300n {vdd} 301n 0)
ren     en_drive en 1k

* LO: 50 ohm source, -10 dBm available
vlo lo_source 0 sin(0 0.2 826e6)
rlo lo_source lo 50

* IF at rest behind its floating 100 ohm source
rifp   ifp if_mid 50
rifn   ifn if_mid 50
rfloat if_mid 0 1g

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

rload outp outn 100

xmacro vdd 0 en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn upconverter

.control
set num_threads=1
save vsupply#branch
tran 10p 3.3u 0 50p
meas tran idd_on avg vsupply#branch from=200n to=300n
meas tran idd_off avg vsupply#branch from=2.3u to=3.3u
let on_ma = -idd_on * 1e3
let off_ua = -idd_off * 1e6

* a macro that never woke proves nothing about standby
if on_ma < 10
  echo "standby: only $&on_ma mA before en fell, so the macro never ran"
  let off_ua = 1e6
end
echo "idd_before_ma = $&on_ma"
echo "idd_off_ua = $&off_ua"
.endc
.end
