* ----------------------------------------------------------------------------
* match.sp   Output return loss of each side, AC
* ----------------------------------------------------------------------------
.include circuits/upconverter.spice

vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* LO and IF sources at rest
rlo    lo 0 50
rifp   ifp if_mid 50
rifn   ifn if_mid 50
rfloat if_mid 0 1g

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

* 50 ohm ports behind board DC blocks, the p side driven, the n side terminated
vport_p port_p_source 0 dc 0 ac 1
rport_p port_p_source port_p 50
cblock_p port_p outp 10n
rterm_n port_n 0 50
cblock_n port_n outn 10n

xmacro vdd 0 en code5 code4 code3 code2 code1 code0 lo ifp ifn outp outn upconverter

* the same macro, the n side driven
rlo2    lo2 0 50
rifp2   ifp2 if_mid2 50
rifn2   ifn2 if_mid2 50
rfloat2 if_mid2 0 1g
vport_n port_n2_source 0 dc 0 ac 1
rport_n port_n2_source port_n2 50
cblock_n2 port_n2 outn2 10n
rterm_p2 port_p2 0 50
cblock_p2 port_p2 outp2 10n
xmacro2 vdd 0 en code5 code4 code3 code2 code1 code0 lo2 ifp2 ifn2 outp2 outn2 upconverter

.control
set num_threads=1
ac lin 26 824e6 849e6
let s22_p = db(2 * v(port_p) - 1)
let s22_n = db(2 * v(port_n2) - 1)
meas ac s22_p_worst max s22_p
meas ac s22_n_worst max s22_n
echo "s22_p_db = $&s22_p_worst"
echo "s22_n_db = $&s22_n_worst"
.endc
.end
