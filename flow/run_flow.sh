#!/bin/sh
# ---------------------------------------------------------------------------
# run_flow.sh              fold_logic through the stock OpenROAD flow
# ---------------------------------------------------------------------------
# usage: flow/run_flow.sh [VCD SCOPE]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
case $out in /*) ;; *) out=$root/$out ;; esac
vcd=${1:-}
scope=${2:-}

fail() {
  echo "flow: $*" >&2
  exit 1
}

if [ -n "$vcd" ]; then
  [ -f "$vcd" ] || fail "no VCD at $vcd"
  [ -n "$scope" ] || fail "a VCD needs the scope of fold_logic in it"
  vcd=$(cd "$(dirname "$vcd")" && pwd)/$(basename "$vcd")
fi
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in openroad yosys python3; do
  command -v $tool > /dev/null || fail "missing tool: $tool"
done

orfs=$out/orfs
results=$orfs/results/sky130hd/fold_logic/base
reports=$orfs/reports/sky130hd/fold_logic/base
logs=$orfs/logs/sky130hd/fold_logic/base
rm -rf "$orfs" "$out/figures.txt"
mkdir -p "$out"

# ---------------------------------------------------------------------------
# Synthesis to routing, one core
# ---------------------------------------------------------------------------
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FOLD_ROOT="$root" \
  WORK_HOME="$orfs" NUM_CORES=1 > "$out/flow.log" 2>&1 || {
    tail -n 30 "$out/flow.log"
    fail "the OpenROAD flow stopped, see $out/flow.log"
  }

# ---------------------------------------------------------------------------
# Slack, power and size, then routing violations
# ---------------------------------------------------------------------------
FLOW_ROOT=$root FLOW_RESULTS=$results FLOW_OUT=$out FLOW_SDC=$root/flow/fold_logic.sdc \
FLOW_VCD=$vcd FLOW_VCD_SCOPE=$scope \
  openroad -no_init -no_splash -exit "$root/flow/fold_logic_report.tcl" > "$out/report.log" 2>&1 || {
    cat "$out/report.log"
    fail "the routed design could not be timed"
  }
python3 "$root/flow/route_violations.py" "$reports/5_route_drc.rpt" "$logs/5_2_route.json" >> "$out/figures.txt"

for figure in setup_slack_ns hold_slack_ns route_violations logic_power_mw die_area_um2 cell_count; do
  grep -q "^$figure = " "$out/figures.txt" || fail "no $figure written"
done
cat "$out/figures.txt"
grep '^power activity:' "$out/report.log"
