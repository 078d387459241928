#!/bin/bash
# seqreset: kiecol_ctrl through resets in Icarus, compiled into the run folder
set -u
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
iverilog -g2012 -Wall -s seqreset -o "$run/seqreset.vvp" benches/seqreset.sv rtl/kiecol_ctrl.sv || exit 1
vvp -n "$run/seqreset.vvp" > "$run/seqreset.log" 2>&1
rc=$?
cat "$run/seqreset.log"
[ $rc -eq 0 ] && grep -q '^unknown_outputs = [0-9]' "$run/seqreset.log" || exit 1
# a mid-run case that never reached TSTEP high did not run
grep -q '^mid_run_missed = 0$' "$run/seqreset.log" || { echo "seqreset: a mid-run case did not run" >&2; exit 1; }
