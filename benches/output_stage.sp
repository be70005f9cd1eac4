Output stage pair testbench
* ----------------------------------------------------------------------------
* output_stage.sp   Gain and output resistance of the output pair, AC
* ----------------------------------------------------------------------------

* supply, enable and the 20 uA bias of each side
vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k
venb    enb_drive 0 0
renb    enb_drive enb 1k
iibp    vdd ibp 20u
iibn    vdd ibn 20u

* Gilbert core outputs, 650 ohm each at their 1.45 V level
vcore   core_cm 0 1.45
vrfp    core_p core_cm dc 0 ac 0.5
vrfn    core_n core_cm dc 0 ac 0.5 180
rcorep  core_p inp 650
rcoren  core_n inn 650

* both sides into a floating 100 ohm load, with current probes for the output resistance
xoutp   vdd 0 en enb ibp inp outp output_stage
xoutn   vdd 0 en enb ibn inn outn output_stage
rload   outp outn 100
iprobep 0 outp dc 0 ac 0
iproben 0 outn dc 0 ac 0 180

.control
set num_threads=1
op
let out_dc_v = v(outp)
let idd_side_ma = -i(vsupply) * 1e3 / 2
echo "out_dc_v = $&out_dc_v"
echo "idd_side_ma = $&idd_side_ma"

* gain from the core's open-circuit voltage to the load
ac lin 1 836e6 836e6
let gain = (v(outp) - v(outn)) / (v(core_p) - v(core_n))
let gain_db = db(gain)
print gain_db

* Each side's output resistance, from the differential impedance with the 100 ohm load taken off
alter @vrfp[acmag] = 0
alter @vrfn[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = 1
ac lin 1 836e6 836e6
let zd = v(outp) - v(outn)
let zs = 1 / (1 / zd - 1 / 100)
let rout_ohm = real(zs) / 2
print rout_ohm
.endc
.end
