* ----------------------------------------------------------------------------
* cmloop.sp   IF common-mode regulator loop gain, broken at the sense input
* ----------------------------------------------------------------------------
* The loop is closed for DC through lbreak and opened for AC by cinject, so the
* operating point is the running one. A regulator that is off or pinned reads a
* small loop gain, so the operating point is checked as well as the crossover.
* benches/cmloop.sh runs this deck on the netlist under test, which holds bias_gm.

.param c_if     = 1u
.param r_if_mid = 1g

* supply and enable
vsupply vdd 0 {vdd}
ven     en  0 {vdd}

* bias with the regulator's sense input brought out
xbias vdd 0 en enb ib_balun ib_core ib_bleed ib_dac ib_outp ib_outn vptat pgate pgate sense vcm_if vb_lo vb_quad bias_gm

* loop break at the sense input
* cinject is 1 uF, far above the sense gate. At 1 F its admittance at GHz swamped
* the matrix and the AC solve returned noise.
lbreak  vcm_if sense  1g
cinject sense  inject 1u
vinject inject 0      dc 0 ac 1

* rest of the macro, wired as in the top level, LO at rest and code 0
xbalun vdd 0 en lo vb_lo ib_balun lop lon lo_balun
rlo    lo 0 50
xcore  vdd 0 en lop lon ifp ifn vcm_if vb_quad ib_core ib_bleed dacp dacn core_outp core_outn gilbert_core
xdac   vdd 0 en enb ib_dac vptat 0 0 0 0 0 0 dacp dacn offset_dac
xoutp  vdd 0 en enb ib_outp core_outp outp output_stage
xoutn  vdd 0 en enb ib_outn core_outn outn output_stage
rload  outp outn 100

* IF source, 50 ohm a pin
* Floating: c_if large and r_if_mid 1 Gohm. AC-coupled: c_if from 1 nF to 2.2 nF and
* if_mid at ground. The pole and zero of the coupled branch move up with smaller
* capacitors and reach the crossover near a few hundred pF, so every value allowed is
* swept rather than only the largest.
cifp ifp      ifp_src {c_if}
cifn ifn      ifn_src {c_if}
rifp ifp_src  if_mid  50
rifn ifn_src  if_mid  50
rmid if_mid   0       {r_if_mid}

* running state
.nodeset v(pgate)=0.7 v(xbias.ngate)=0.66 v(xbias.nbias)=0.72 v(vcm_if)=1.0 v(sense)=1.0 v(xbias.agate)=0.9

.control
set num_threads=1
save v(vcm_if) v(sense) v(xbias.vref) @m.xbias.xpass.msky130_fd_pr__pfet_01v8[id]
set worst = 999

foreach picofarads 0 1000 1500 2200
  set source = floating
  if $picofarads > 0
    set source = c$picofarads
    let farads = $picofarads * 1e-12
    alterparam c_if = $&farads
    alterparam r_if_mid = 1m
    reset
  end

  * operating point
  op
  set dead = 0
  let vcm_err_mv = (v(vcm_if) - v(xbias.vref)) * 1e3
  let pass_ua = abs(@m.xbias.xpass.msky130_fd_pr__pfet_01v8[id]) * 1e6
  let gap_mv = abs(v(vcm_if) - v(sense)) * 1e3
  echo "cm_vcm_error_{$source}_mv = $&vcm_err_mv"
  echo "cm_pass_{$source}_ua = $&pass_ua"
  if abs(vcm_err_mv) > 50
    echo "cmloop: vcm_if is $&vcm_err_mv mV from vref with the $source source"
    set dead = 1
  end
  if pass_ua < 50
    echo "cmloop: the pass device carries only $&pass_ua uA with the $source source"
    set dead = 1
  end

  * A failed operating point falls back to a transient one, in which lbreak no
  * longer closes the loop, so the gap across it is checked as well.
  if gap_mv > 1
    echo "cmloop: vcm_if and sense are $&gap_mv mV apart, so the operating point did not converge"
    set dead = 1
  end

  * loop gain and every 0 dB crossing
  ac dec 40 1 10e9
  let freq = real(frequency)
  let gain = -v(vcm_if) / v(sense)
  let mag = db(gain)
  let phase = cph(gain) * 180 / pi
  let margin = 999
  let crossover = 0
  let k = 1
  while k < length(mag)
    if mag[k - 1] * mag[k] <= 0
      let t = mag[k - 1] / (mag[k - 1] - mag[k] + 1e-30)
      let here = 180 + phase[k - 1] + t * (phase[k] - phase[k - 1])
      if here < margin
        let margin = here
        let crossover = freq[k - 1] * (freq[k] / freq[k - 1]) ^ t
      end
    end
    let k = k + 1
  end

  * A negative low-frequency gain means positive feedback, and no crossover means
  * the regulator is not regulating.
  if real(gain[0]) <= 0
    echo "cmloop: the low-frequency loop gain is not negative feedback with the $source source"
    set dead = 1
  end
  if crossover = 0
    echo "cmloop: no 0 dB crossing with the $source source"
    set dead = 1
  end
  if $dead > 0
    let margin = -99
  end
  let dc_gain_db = mag[0]
  let crossover_mhz = crossover / 1e6
  echo "cm_dc_gain_{$source}_db = $&dc_gain_db"
  echo "crossover_{$source}_mhz = $&crossover_mhz"
  echo "phase_margin_{$source}_deg = $&margin"
  if $&margin < $worst
    set worst = "$&margin"
  end
end

echo "phase_margin_deg = $worst"
.endc
.end
