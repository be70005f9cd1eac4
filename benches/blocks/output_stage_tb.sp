output_stage block testbench
* ----------------------------------------------------------------------------
* output_stage_tb.sp   Output pair gain, S22 and headroom
* ----------------------------------------------------------------------------

.include build/headers/tt.spice
.include circuits/output_stage.spice

.param frf=836e6
.param fripple=1.652e9
.param vrf=0.1
.param vripple=0.1
.param iref=20u

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------

Vdd      vdd   0     {vdd}
Ven      en    0     {vdd}
Venb     enb   0     0
Iibp     vdd   ibp   {iref}
Iibn     vdd   ibn   {iref}
Iibs     vdd   ibs   {iref}

* ----------------------------------------------------------------------------
* Gilbert core outputs, 650 ohm at 1.45 V with 2LO ripple
* ----------------------------------------------------------------------------

Vcore    cm    0     dc 1.45 sin(1.45 {vripple} {fripple})
Vrfp     cpp   cm    dc 0 ac 0.5 sin(0 {vrf} {frf})
Vrfn     cpn   cm    dc 0 ac 0.5 180 sin(0 {vrf} {frf} 0 0 180)
Rcorep   cpp   inp   650
Rcoren   cpn   inn   650

* ----------------------------------------------------------------------------
* Output pair into a floating 100 ohm load
* ----------------------------------------------------------------------------

Xoutp    vdd 0 en enb ibp inp outp output_stage
Xoutn    vdd 0 en enb ibn inn outn output_stage
Rload    outp  outn  100

* ----------------------------------------------------------------------------
* S22 side, input AC-grounded, output driven from 50 ohm
* ----------------------------------------------------------------------------

Vcores   cs    0     1.45
Rcores   cs    ins   650
Xouts    vdd 0 en enb ibs ins outs output_stage
Cblock   outs  port  1u
Rport    port  drv   50
Vport    drv   0     dc 0 ac 1

.control
set num_threads=1
option seed=1

op
let vgate_dc = v(xoutp.dcs)
let vout_dc = v(outp)
let vcs_gate_dc = v(xoutp.gcs)
let idd_side_ma = -i(Vdd) * 1000 / 3
print vgate_dc vout_dc vcs_gate_dc idd_side_ma

ac lin 51 824e6 849e6
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let cs_gain_db = db(v(xoutp.dcs) / v(inp))
let s22_db = db(2 * v(outs) - 1)
meas ac gain_836_db find gain_db at=836e6
meas ac cs_gain_836_db find cs_gain_db at=836e6
meas ac s22_824_db find s22_db at=824e6
meas ac s22_836_db find s22_db at=836e6
meas ac s22_849_db find s22_db at=849e6
meas ac s22_worst_db max s22_db from=824e6 to=849e6

tran 10p 40n 0
let vgate_headroom = vdd - v(xoutp.dcs)
let vsink = v(xoutp.src)
let vout_diff = v(outp) - v(outn)
meas tran gate_margin_min min vgate_headroom from=20n to=40n
meas tran sink_vds_min min vsink from=20n to=40n
meas tran in_pp pp v(inp) from=20n to=40n
meas tran out_diff_pp pp vout_diff from=20n to=40n
.endc

.end
