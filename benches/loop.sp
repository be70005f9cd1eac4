* ----------------------------------------------------------------------------
* loop.sp   Beta-multiplier loop gain, broken at the mirror gate, AC
* ----------------------------------------------------------------------------
* The loop is closed for DC through lbreak and opened for AC by cinject, so the
* operating point is the running one. A bias that sits at zero current would show
* a tiny loop gain, so the reference is read at the same point and gates the figure.
* benches/loop.sh runs this deck on the netlist under test, which holds bias_gm_loop.

vsupply vdd 0 {vdd}
vm_loop vdd vdd_loop 0
ven     en 0 {vdd}
venb    enb 0 0

xloop vdd_loop 0 en enb gate_out gate_in ngate vptat bias_gm_loop

* gate load of the output mirrors that bias_gm hangs on the joined gate net
vmirror mirror_drain 0 0.75

xload1 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload2 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload3 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload4 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload5 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload6 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload7 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload8 mirror_drain gate_in vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=16 ad=23.2 as=23.2 pd=160.58 ps=160.58
lbreak  gate_out gate_in 1g
cinject gate_in inject 1
vinject inject 0 dc 0 ac 1

.nodeset v(gate_out)=0.7 v(gate_in)=0.7 v(ngate)=0.65

.control
set num_threads=1
op
let iref_ua = vm_loop#branch / 2 * 1e6
echo "loop_iref_ua = $&iref_ua"
set iref = $&iref_ua

* A failed operating point falls back to a transient one, in which lbreak no longer
* closes the loop, so the gate gap is checked as well.
let gap_mv = abs(v(gate_out) - v(gate_in)) * 1e3
echo "loop_gate_gap_mv = $&gap_mv"
set gap = $&gap_mv
ac dec 20 1e3 10e9
let gain = db(v(gate_out) / v(gate_in))
meas ac peak max gain
let peak_gain_db = peak
if $iref < 10
  echo "loop: the reference is only $iref uA at this operating point"
  let peak_gain_db = 99
end
if $gap > 1
  echo "loop: the gate nets are $gap mV apart, so the operating point did not converge"
  let peak_gain_db = 99
end
echo "peak_gain_db = $&peak_gain_db"
.endc
.end
