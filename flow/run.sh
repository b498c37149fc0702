#!/bin/sh
set -eu

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$root/rtl/bazlc_ctrl.sv" ] || fail "rtl/bazlc_ctrl.sv is missing"

# flow
# stale stages are cleared so that make can't reuse them
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
# qt needs a runtime folder for the final report's images
export XDG_RUNTIME_DIR="$work/runtime"
mkdir -p -m 700 "$XDG_RUNTIME_DIR"
start=$(date +%s)
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi
echo "flow: finished in $(($(date +%s) - start)) s" >&2

results=$work/results/ihp-sg13g2/bazlc_ctrl/base
drc_report=$work/reports/ihp-sg13g2/bazlc_ctrl/base/5_route_drc.rpt
for file in "$results/6_final.odb" "$results/6_final.spef" "$drc_report"; do
  [ -f "$file" ] || fail "$file is missing"
done

# timing
# each corner is timed alone on the routed database with the flow's extracted
# parasitics and the project's own constraints, so the derate always applies
cat > "$work/sta.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)
report_checks -path_delay min_max
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"
TCL
slacks=$work/slacks.txt
: > "$slacks"
for corner in slow_1p08V_125C fast_1p32V_m40C; do
  log=$work/sta_$corner.log
  CORNER_LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_$corner.lib \
  FINAL_ODB=$results/6_final.odb FINAL_SPEF=$results/6_final.spef \
  FINAL_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$work/sta.tcl" > "$log" 2>&1 ||
    fail "timing at $corner failed, see $log"
  grep -q '^\[ERROR' "$log" && fail "timing at $corner reported errors, see $log"
  for name in setup_slack hold_slack; do
    awk -v name="$name" '$1 == name && $2 ~ /^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$/ && $2 > -1e6 && $2 < 1e6 { print name, $2; n++ }
      END { exit n != 1 }' "$log" >> "$slacks" || fail "no finite $name at $corner in $log"
  done
done

# routing
# the report holds one 'violation type' line for each violation left
drc=$(grep -c '^violation type' "$drc_report" || true)
if [ -s "$drc_report" ] && [ "$drc" -eq 0 ]; then
  fail "no violation read from $drc_report, which is not empty"
fi

awk '!($1 in worst) || $2 < worst[$1] { worst[$1] = $2 }
  END { printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", worst["setup_slack"], worst["hold_slack"] }' "$slacks"
echo "drc_violations = $drc"
