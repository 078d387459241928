#!/bin/bash
# kiecol_ctrl through the kit's stock ORFS flow, then its routed slacks, one corner at a time.
set -euo pipefail
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/orfs
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
rm -rf "$run" && mkdir -p "$run"

# routing tracks on the cells' grid, and a lighter global-routing adjustment
cat > "$run/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$run/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
    > "$run/make.log" 2>&1; then
  tail -n 30 "$run/make.log" >&2
  echo "flow: the ORFS flow failed (log: $run/make.log)" >&2
  exit 1
fi
res=$run/results/ihp-sg13g2/kiecol_ctrl/base
for f in 6_final.odb 6_final.v 6_final.spef; do
  [ -s "$res/$f" ] || { echo "flow: $res/$f is missing" >&2; exit 1; }
done

# violations left by detailed routing, from its metrics
route=$run/logs/ihp-sg13g2/kiecol_ctrl/base/5_2_route.json
viol=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$route") \
  || { echo "flow: no violation count in $route" >&2; exit 1; }

# worst slacks on the routed netlist and its extracted parasitics, one Liberty loaded a session
cat > "$run/sta.tcl" <<'TCL'
read_liberty $::env(STA_LIB)
read_verilog $::env(STA_RES)/6_final.v
link_design kiecol_ctrl
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05
read_spef $::env(STA_RES)/6_final.spef
# every driver with a net is annotated (the clock tree's dummy loads drive none)
report_parasitic_annotation -report_unannotated > $::env(STA_ANN)
set f [open $::env(STA_ANN)]
foreach line [split [read $f] "\n"] {
  set p [string trim $line]
  if {$p ne "" && ![string match Found* $p] && [[get_pins $p] net] ne "NULL"} {
    error "no parasitics for the net at $p"
  }
}
close $f
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
TCL
slack() {  # corner liberty -> "setup hold" in ns
  STA_LIB=$2 STA_RES=$res STA_ANN=$run/annotation_$1.txt STA_SDC=$root/flow/kiecol_ctrl.sdc \
    sta -no_init -no_splash -exit "$run/sta.tcl" > "$run/sta_$1.log" 2>&1 \
    || { echo "flow: sta failed at $1 (log: $run/sta_$1.log)" >&2; return 1; }
  if grep -q -E '^(Error|Warning)' "$run/sta_$1.log"; then
    echo "flow: sta at $1 warned (log: $run/sta_$1.log)" >&2; return 1
  fi
  awk '/^setup_slack = /{s=$3} /^hold_slack = /{h=$3}
       END {if (s == "" || h == "" || s+0 > 1e6 || h+0 > 1e6) exit 1; print s, h}' "$run/sta_$1.log" \
    || { echo "flow: no slack read at $1 (log: $run/sta_$1.log)" >&2; return 1; }
}
read -r setup_slow hold_slow < <(slack slow "$lib/sg13g2_stdcell_slow_1p08V_125C.lib") || exit 1
read -r setup_fast hold_fast < <(slack fast "$lib/sg13g2_stdcell_fast_1p32V_m40C.lib") || exit 1

echo "route_violations = $viol"
echo "setup_slack_slow_ns = $setup_slow"
echo "hold_slack_slow_ns = $hold_slow"
echo "setup_slack_fast_ns = $setup_fast"
echo "hold_slack_fast_ns = $hold_fast"
