* ----------------------------------------------------------------------------
* quad_headroom.sp   IF pair headroom at the LO crossing, DC
* ----------------------------------------------------------------------------
* With the LO at rest both quad gates sit at vb_quad through their bias resistors,
* which is the LO crossing, so the operating point gives the crossing headroom.
.include circuits/upconverter.spice

* supply and enable
vsupply vdd 0 {vdd}
ven     en_drive 0 {vdd}
ren     en_drive en 1k

* LO at rest behind 50 ohm, IF floating at rest, code 0
rlo    lo 0 50
rifp   ifp if_mid 50
rifn   ifn if_mid 50
rfloat if_mid 0 1g
rload  outp outn 100

xmacro vdd 0 en 0 0 0 0 0 0 lo ifp ifn outp outn upconverter

.control
set num_threads=1
op

let idd_ma = -vsupply#branch * 1e3
let vb_quad_v = v(xmacro.vb_quad)
let vcm_if_v = v(xmacro.vcm_if)
let tail_v = v(xmacro.xcore.tail)
let if_pair_vds_v = v(xmacro.dacp) - tail_v
if v(xmacro.dacn) < v(xmacro.dacp)
  let if_pair_vds_v = v(xmacro.dacn) - tail_v
end
echo "idd_ma = $&idd_ma"
echo "vb_quad_v = $&vb_quad_v"
echo "vcm_if_v = $&vcm_if_v"
echo "tail_v = $&tail_v"

* A macro that failed to start would show a headroom that means nothing.
if idd_ma < 5
  echo "quad_headroom: the macro draws only $&idd_ma mA, so it is not running"
  let if_pair_vds_v = -1
end
echo "if_pair_vds_v = $&if_pair_vds_v"
.endc
.end
