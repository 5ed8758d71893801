#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb, as under
# signoff, so the temporary files go to /tmp.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-$(nproc)}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# SYNTHESIS TO GDS
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results} "$work"/timing_*
results=$work/results/sky130hd/stim_ctrl/base
logs=$work/logs/sky130hd/stim_ctrl/base

if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      WORK_HOME="$work" finish) >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.gds" "$logs/5_2_route.log"; do
  [ -s "$file" ] || fail "missing $file"
done

# TIMING, ONE CORNER A SESSION
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
for corner in slow fast; do
  case $corner in
    slow) lib=$libs/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max ;;
    fast) lib=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min ;;
  esac
  figures=$work/timing_$corner.txt
  if ! CTRL_SDC=$root/flow/stim_ctrl.sdc FINAL_ODB=$results/6_final.odb CORNER_LIB=$lib \
       CORNER_RCX=$rules/rules.openrcx.sky130A.$rc.calibre CORNER_FIGURES=$figures \
       openroad -no_splash -exit "$root/flow/timing.tcl" >"$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    fail "timing at the $corner corner stopped, see $work/timing_$corner.log"
  fi
  for name in setup_slack_ns hold_slack_ns; do
    grep -Eq "^$name = -?[0-9]+\.[0-9]+$" "$figures" || fail "no $name at the $corner corner"
  done
done

# ROUTING VIOLATIONS
# The detailed router logs its count after every pass, and the last one
# stands once it reports the routing complete.
grep -q 'DRT-0198\] Complete detail routing' "$logs/5_2_route.log" ||
  fail "detailed routing did not complete"
violations=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.$/\1/p' \
  "$logs/5_2_route.log" | tail -n 1)
[ -n "$violations" ] || fail "no violation count in $logs/5_2_route.log"

# FIGURES
cat "$work/timing_slow.txt" "$work/timing_fast.txt"
echo "route_violations = $violations"
