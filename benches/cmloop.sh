#!/bin/sh
# ----------------------------------------------------------------------------
# cmloop.sh   Runs the IF common-mode loop deck on the netlist under test
# ----------------------------------------------------------------------------
# The deck reads nets inside the bias block, so it runs on the netlist under
# test included here rather than as a plain deck bench.
set -e
deck="$PWD/benches/cmloop.sp"
cd "$SIGNOFF_DIR"
{
  head -n 1 "$deck"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$deck"
} > cmloop_run.sp
ngspice -b cmloop_run.sp > cmloop_run.log 2>&1
grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' cmloop_run.log
