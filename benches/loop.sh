#!/bin/sh
# ----------------------------------------------------------------------------
# loop.sh   Runs the loop deck on the netlist under test
# ----------------------------------------------------------------------------
# The deck instantiates the inner loop subcircuit alone, which a plain deck bench
# cannot bring in, so the netlist is included here.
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
