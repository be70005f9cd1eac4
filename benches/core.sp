Gilbert core operating point
* ----------------------------------------------------------------------------
* core.sp   Operating point of the Gilbert core alone
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies and bias
Vdd   vdd     0  {vdd}
Vsink vss     0  0
Ven   en      0  {vdd}
Ib    vdd     ib 80u
Ibl   ib_bleed 0 20u
Vcm   vcm_if  0  0.9
Vbq   vb_quad 0  1.35

Xdut vdd vss en lop lon ifp ifn vcm_if vb_quad ib ib_bleed dacp dacn outp outn gilbert_core

.control
set num_threads=1
op
* The reference current returns through vss as well, so it is taken off.
let tail_ma = (i(vsink) - 80e-6) * 1e3
let if_vds_v = v(dacp) - v(xdut.tail)
echo "tail_ma = $&tail_ma"
echo "if_vds_v = $&if_vds_v"
.endc
.end
