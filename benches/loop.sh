#!/bin/sh
# ----------------------------------------------------------------------------
# loop.sh   Runs the loop deck on the netlist under test
# ----------------------------------------------------------------------------
# The deck reads a net inside the bias block, so it runs on the netlist under
# test included here rather than as a plain deck bench.
set -e
deck="$PWD/benches/loop.sp"
cd "$SIGNOFF_DIR"
{
  head -n 1 "$deck"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  tail -n +2 "$deck"
} > loop_run.sp
ngspice -b loop_run.sp > loop_run.log 2>&1
grep -E '^[a-z_]+ = [-+0-9.eE]+$' loop_run.log
