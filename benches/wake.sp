* ----------------------------------------------------------------------------
* wake.sp   Wake from enable with the bias at zero, transient
* ----------------------------------------------------------------------------
.include circuits/upconverter.spice

* supply, and enable rising at 100 ns with a 1 ns edge
vsupply vdd 0 {vdd}
ven     en_drive 0 pwl(0 0 100n 0 101n {vdd})
ren     en_drive en 1k

* LO: 50 ohm source, -10 dBm available
vlo lo_source 0 sin(0 0.2 826e6)
rlo lo_source lo 50

* IF: ground-referenced 100 ohm source, AC-coupled by 2.2 nF per pin, the largest
* capacitor the pin table allows and the slowest to charge at enable
* The coupling capacitors start discharged because the macro's common mode is off while en is low.
vifp ifp_source 0 sin(0 44.72m 10e6)
vifn ifn_source 0 sin(0 -44.72m 10e6)
rifp ifp_source ifp_couple 50
rifn ifn_source ifn_couple 50
cifp ifp_couple ifp 2.2n
cifn ifn_couple ifn 2.2n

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
save outp outn
* 25 ps steps read the same wake time at ss as 15 ps steps
tran 5p 3.1u 0 25p
let vout = v(outp) - v(outn)
wrdata wake.txt vout
.endc
.end
