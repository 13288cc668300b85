#!/usr/bin/env bash
# Stock OpenROAD flow on cal_search, as flow.sh [synth] [DIR] (DIR defaults to $SIGNOFF_DIR)
set -euo pipefail

mode=all
if [[ ${1:-} == synth ]]; then
    mode=synth
    shift
fi
work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "usage: logic/flow.sh [synth] DIR" >&2
    exit 2
fi

logic=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
case $work/ in
    "$FLOW_HOME"/*) echo "flow.sh: $work lies inside FLOW_HOME" >&2; exit 2 ;;
esac

results=$work/results/sky130hd/cal_search/base
reports=$work/reports/sky130hd/cal_search/base
logs=$work/logs/sky130hd/cal_search/base

flow() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$logic/flow/config.mk" WORK_HOME="$work" \
        NUM_CORES="${NUM_CORES:-2}" "$@" >> "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow.sh: make $* failed, see $work/flow.log" >&2
        exit 1
    }
}

: > "$work/flow.log"

# synthesis only, for the gate-level reset test
if [[ $mode == synth ]]; then
    flow "$results/1_2_yosys.v"
    echo "$results/1_2_yosys.v"
    exit 0
fi

# place and route, then the GDS through the platform's KLayout deck
flow
flow drc

# DRC of the route and of the GDS, and antennas
python3 - "$reports" "$logs" <<'PYTHON' > "$work/violations.txt"
import json, pathlib, re, sys

reports, logs = map(pathlib.Path, sys.argv[1:])

def last(pattern, text):
    found = re.findall(pattern, text)
    if not found:
        sys.exit(f"flow.sh: no match for {pattern!r} in the route log")
    return int(found[-1])

metrics = json.loads((logs / "5_2_route.json").read_text())
log = (logs / "5_2_route.log").read_text()
drc = max(int(metrics["detailedroute__route__drc_errors"]),
          last(r"DRT-0199\]\s+Number of violations = (\d+)", log))
antenna = max(int(metrics["detailedroute__antenna__violating__nets"]),
              last(r"ANT-0002\] Found (\d+) net violations", log))

# The router's and check_antennas' reports are empty when clean, but must exist.
drc_report = (reports / "5_route_drc.rpt").read_text()
(reports / "drt_antennas.log").read_text()
drc = max(drc, len(re.findall(r"^\s*violation type", drc_report, re.M)))
gds = len(re.findall(r"<item>", (reports / "6_drc.lyrdb").read_text()))
print(drc + gds + antenna)
PYTHON
violations=$(cat "$work/violations.txt")

# own timing, one corner at a time
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
kit_rcx=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A
time_corner() {
    FINAL_ODB=$results/6_final.odb SDC_FILE=$logic/flow/cal_search.sdc \
        CORNER_LIB=$kit_lib/$2 CORNER_RCX=$kit_rcx.$3.calibre \
        openroad -exit -no_init -threads "${NUM_CORES:-2}" "$logic/flow/timing.tcl" \
        > "$work/timing_$1.log" 2>&1 || {
        tail -n 20 "$work/timing_$1.log" >&2
        echo "flow.sh: timing at the $1 corner failed" >&2
        exit 1
    }
    local setup hold
    setup=$(sed -n 's/^setup_slack_ns = //p' "$work/timing_$1.log")
    hold=$(sed -n 's/^hold_slack_ns = //p' "$work/timing_$1.log")
    echo "$1: setup $setup ns, hold $hold ns" >&2
    python3 -c "print(f'{min($setup, $hold):.3f}')"
}

# The slow corner is also timed cold, because at 1.6 V the cold cells are the slower ones on the
# longest path.
slow_hot=$(time_corner slow_hot sky130_fd_sc_hd__ss_100C_1v60.lib max)
slow_cold=$(time_corner slow_cold sky130_fd_sc_hd__ss_n40C_1v60.lib max)
fast=$(time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib min)
slow=$(python3 -c "print(min($slow_hot, $slow_cold))")

echo "route_violations = $violations"
echo "slack_slow_ns = $slow"
echo "slack_fast_ns = $fast"
