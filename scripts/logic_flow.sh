#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
threads=2

fail() { echo "logic_flow: $*" >&2; exit 1; }

# tools and kit
for tool in make openroad yosys klayout python3; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
clock_arrival=/opt/signoff/sdc.tcl
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rc_dir=$PDK_ROOT/sky130A/libs.tech/openlane
slow_lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
fast_lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
slow_rc=$rc_dir/rules.openrcx.sky130A.max.calibre
fast_rc=$rc_dir/rules.openrcx.sky130A.min.calibre
for file in "$clock_arrival" "$slow_lib" "$fast_lib" "$slow_rc" "$fast_rc"; do
  [ -f "$file" ] || fail "missing file: $file"
done

# clean work folder
design=$root/flow/cal_ctrl
work=$root/build/flow/cal_ctrl
rm -rf "$work"
mkdir -p "$work"
results=$work/results/sky130hd/cal_ctrl/base
reports=$work/reports/sky130hd/cal_ctrl/base
logs=$work/logs/sky130hd/cal_ctrl/base

# flow through the final report and KLayout DRC. the flow's lvs target fails as installed
# (KLayout can't read the platform's CDL of conb_1), so LVS is left out.
for target in finish drc; do
  if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" \
      DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" NUM_CORES=$threads \
      OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$target" \
      > "$work/$target.log" 2>&1; then
    tail -n 30 "$work/$target.log" >&2
    fail "flow target $target failed, see $work/$target.log"
  fi
done

# sign-off timing, one corner per session
for corner in slow fast; do
  lib=${corner}_lib rc=${corner}_rc
  if ! FINAL_ODB="$results/6_final.odb" CORNER="$corner" CORNER_LIB="${!lib}" CORNER_RC="${!rc}" \
      CORNER_SPEF="$work/6_final_$corner.spef" CAL_CTRL_SDC="$design/constraint.sdc" \
      openroad -exit -no_init -threads $threads "$design/corner_sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 30 "$work/sta_$corner.log" >&2
    fail "timing at the $corner corner failed, see $work/sta_$corner.log"
  fi
done

# violations counted: the detailed router's DRC report, antenna nets after the router's last
# repair, KLayout's DRC of the final GDS, and slew, capacitance and fanout violations in the
# final report and at each corner above
python3 scripts/flow_reports.py \
  --netlist "$results/1_2_yosys.v" --registers sync,state,timer,count,cb,trial \
  --route-drc "$reports/5_route_drc.rpt" --route-metrics "$logs/5_2_route.json" \
  --klayout-drc "$reports/6_drc.lyrdb" --final-metrics "$logs/6_report.json" \
  --slow "$work/sta_slow.log" --fast "$work/sta_fast.log"
