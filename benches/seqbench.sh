#!/bin/bash
# seqbench: kiecol_ctrl around the column model in Icarus, compiled into the run folder
set -u
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
iverilog -g2012 -Wall -s seqbench -o "$run/seqbench.vvp" benches/seqbench.sv rtl/kiecol_ctrl.sv rtl/kiecol_model.sv || exit 1
vvp -n "$run/seqbench.vvp" > "$run/seqbench.log" 2>&1
rc=$?
cat "$run/seqbench.log"
[ $rc -eq 0 ] && grep -q '^failures = [0-9]' "$run/seqbench.log" && grep -q '^checks = [0-9]' "$run/seqbench.log"
