#!/usr/bin/env bash
# pps_testctl through the stock OpenROAD flow on ihp-sg13g2, then its slack and violations
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/pps_testctl/base
logs=$work/logs/ihp-sg13g2/pps_testctl/base
platform=${FLOW_HOME:?FLOW_HOME must point at the stock flow}/platforms/ihp-sg13g2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Fresh run, so that nothing stale is read
rm -rf "$work"
mkdir -p "$work"

# Stock flow to the finished design
(cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" finish) > "$work/flow.log" 2>&1 || fail "stock flow failed, see $work/flow.log"

# Timing at each corner on its own, derated by the SDC
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  CHECK_LIB=$lib CHECK_RESULTS=$results CHECK_SDC=$root/flow/constraint.sdc \
    CHECK_OUT=$work/check_$corner.txt \
    openroad -exit -no_init -threads 1 "$root/flow/final_check.tcl" > "$work/check_$corner.log" 2>&1 \
    || fail "timing check at $corner failed, see $work/check_$corner.log"
done

# The kit's minimal KLayout deck on the final GDS. Its density rules are left out because
# they judge a whole chip after fill, not a block of 150 um.
klayout -b -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
  -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" \
  > "$work/drc.log" 2>&1 || fail "KLayout DRC failed, see $work/drc.log"
grep -q "</report-database>" "$work/drc.lyrdb" || fail "KLayout DRC report is incomplete"

# Figures, each of which must be present and numeric
python3 - "$work" "$logs" <<'PY'
import json
import re
import sys

work, logs = sys.argv[1:]

def number(text, where):
    if not re.fullmatch(r"-?\d+(\.\d+)?", text or ""):
        sys.exit(f"flow: no number for {where}: {text!r}")
    return float(text)

def check_figures(corner):
    figures = {}
    with open(f"{work}/check_{corner}.txt") as stream:
        for line in stream:
            key, _, value = line.partition(" ")
            figures[key] = number(value.strip(), f"{key} at {corner}")
    for key in ("setup", "hold", "antenna"):
        if key not in figures:
            sys.exit(f"flow: {key} missing at {corner}")
    # An untimed design reads as a huge slack
    for key in ("setup", "hold"):
        if abs(figures[key]) > 1000:
            sys.exit(f"flow: {key} at {corner} is no slack: {figures[key]}")
    return figures

def metric(name, key):
    with open(f"{logs}/{name}.json") as stream:
        data = json.load(stream)
    if key not in data:
        sys.exit(f"flow: metric {key} missing from {name}.json")
    return number(str(data[key]), key)

slow, fast = check_figures("slow"), check_figures("fast")

# Routing, antenna, electrical and deck violations of the final design
with open(f"{work}/drc.lyrdb") as stream:
    deck = len(re.findall(r"<item>", stream.read()))
violations = {
    "detailed routing DRC": metric("5_2_route", "detailedroute__route__drc_errors"),
    "antenna nets": max(slow["antenna"], fast["antenna"]),
    "max slew": metric("6_report", "finish__timing__drv__max_slew"),
    "max capacitance": metric("6_report", "finish__timing__drv__max_cap"),
    "max fanout": metric("6_report", "finish__timing__drv__max_fanout"),
    "KLayout deck": deck,
}

for name, count in violations.items():
    print(f"{name}: {int(count)}", file=sys.stderr)
print(f"setup_slack_ns = {min(slow['setup'], fast['setup']):.4f}")
print(f"hold_slack_ns = {min(slow['hold'], fast['hold']):.4f}")
print(f"violations = {int(sum(violations.values()))}")
PY
