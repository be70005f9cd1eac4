* ----------------------------------------------------------------------------
* loop.sp   Beta-multiplier loop gain, broken at the mirror gate, AC
* ----------------------------------------------------------------------------
* The loop is closed for DC through lbreak and opened for AC by cinject, so the
* operating point is the running one. A bias that sits at zero current would show
* a tiny loop gain, so the reference is read at the same point and gates the figure.
* benches/loop.sh runs this deck on the netlist under test, which holds bias_gm.
* The break lies between the block's own gate nets, so gate_out keeps the diode and
* every output mirror gate and gate_in the copy device alone, as in the block.

vsupply vdd 0 {vdd}
vm_loop vdd vdd_loop 0
ven     en 0 {vdd}
venb    enb 0 0

xbias vdd_loop 0 en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat gate_out gate_in vcm_if vcm_if vb_lo vb_quad bias_gm

* mirror outputs into the levels of the blocks' own diodes
vib_balun ib_balun 0 0.6
vib_core  ib_core  0 0.6
vib_dac   ib_dac   0 0.6
vib_outp  ib_outp  0 0.6
vib_outn  ib_outn  0 0.6
vib_bleed ib_bleed vdd_loop -0.6

lbreak  gate_out gate_in 1g
cinject gate_in inject 1
vinject inject 0 dc 0 ac 1

.nodeset v(gate_out)=0.7 v(gate_in)=0.7 v(xbias.ngate)=0.65

.control
set num_threads=1
op
* the balun's 1:1 copy stands for the reference
let iref_ua = vib_balun#branch * 1e6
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
