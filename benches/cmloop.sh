#!/bin/sh
# ----------------------------------------------------------------------------
# cmloop.sh   Runs the IF common-mode loop deck on the netlist under test
# ----------------------------------------------------------------------------
# The deck reads nets inside the bias block, so it runs on the netlist under
# test included here rather than as a plain deck bench. An extracted block
# numbers its devices, so the pass device's probe is renamed to the device
# found on its nets (drain vcm_if, gate agate, source vdd).
set -e
deck="$PWD/benches/cmloop.sp"
cd "$SIGNOFF_DIR"
pass=$(awk '$1 == ".subckt" { inside = ($2 == "bias_gm") } $1 == ".ends" { inside = 0 }
  inside && $2 == "vcm_if" && $3 == "agate" && $4 == "vdd" && $6 ~ /pfet_01v8$/ { print tolower($1); exit }' "$SIGNOFF_NETLIST")
test -n "$pass" || { echo "cmloop: no pass device in bias_gm" >&2; exit 1; }
{
  head -n 1 "$deck"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$deck" | sed "s/xbias\.xpass\./xbias.$pass./g"
} > cmloop_run.sp
ngspice -b cmloop_run.sp > cmloop_run.log 2>&1
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' cmloop_run.log
