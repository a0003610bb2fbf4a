#!/usr/bin/env bash
# A logic block through the stock OpenROAD flow and its timing at both corners, then for
# undershunt_filter the upset run
# Usage: flow/run.sh [--design NAME] [RUN_FOLDER]   (default undershunt_filter; folder
# $SIGNOFF_DIR, else build/flow)
set -euo pipefail

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=undershunt_filter
if [ "${1:-}" = --design ]; then
    [ $# -ge 2 ] || fail "--design needs a name"
    design=$2
    shift 2
fi
[ $# -le 1 ] || fail "usage: flow/run.sh [--design NAME] [RUN_FOLDER]"
config=$root/flow/$design.mk
[ -f "$config" ] || fail "no flow configuration $config"

run=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
results=$run/results/sky130hd/$design/base
logs=$run/logs/sky130hd/$design/base

for tool in make openroad yosys klayout python3 /usr/bin/time; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
[ -f "$flow_home/Makefile" ] || fail "no OpenROAD-flow-scripts at $flow_home"

# Every run starts empty, because make would otherwise keep results that an edited hook or
# SDC no longer produces.
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results" "$run/upset" "$run/timing.rpt"
mkdir -p "$run"
flow=(make -C "$flow_home" DESIGN_CONFIG="$config" WORK_HOME="$run" NUM_CORES=2)

# flow, to the routed and extracted design
/usr/bin/time -f "%e %U %S" -o "$run/time.txt" "${flow[@]}" finish >"$run/flow.log" 2>&1 ||
    fail "a flow step failed: see $run/flow.log"
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# timing and routing figures
"${flow[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_timing \
    TIMING_REPORT="$run/timing.rpt" >>"$run/flow.log" 2>&1 || fail "the timing report failed: see $run/flow.log"
python3 "$root/tools/flow_report.py" "$run/timing.rpt" "$logs/5_2_route.log"
awk '{ printf "flow: wall %.0f s, CPU %.0f s\n", $1, $2 + $3 }' "$run/time.txt" >&2

# upset run on the routed netlist, whose targets are the filter's tripped copies
if [ "$design" = undershunt_filter ]; then
    "$root/flow/upset.sh" "$results/6_final.v" "$run/upset"
fi
