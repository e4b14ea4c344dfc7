#!/bin/sh
# -----------------------------------------------------------------------------
# run_flow.sh  Place and route the sequencer through ORFS
# -----------------------------------------------------------------------------
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
root_dir=$(dirname "$flow_dir")
work_dir=${1:-${SIGNOFF_DIR:-$root_dir/build/flow}}
mkdir -p "$work_dir"
work_dir=$(cd "$work_dir" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

fail() {
    echo "run_flow.sh: $*" >&2
    exit 1
}

# design folder
design_dir=$work_dir/design
rm -rf "$design_dir" "$work_dir/results" "$work_dir/logs" \
    "$work_dir/reports" "$work_dir/objects"
mkdir -p "$design_dir"
cp "$flow_dir/config.mk" "$flow_dir/nilda_seq.sdc" \
    "$flow_dir/make_tracks.tcl" "$flow_dir/fastroute.tcl" \
    "$root_dir/rtl/nilda_seq_clock_gate.sv" "$root_dir/rtl/nilda_seq.sv" \
    "$design_dir/"

# flow
# Two threads at most, as other benches run beside this one.
# Yosys keeps one yosys-abc process for its mappings and reads its answers
# through a pipe; with some lengths of the paths that yosys-abc is given and
# echoes, both wait on each other forever at no CPU (the flow's first ABC
# mapping hung every time with TMPDIR at a work folder 46 characters long,
# and passed at 47 and at 13). So every path the flow hands its tools has a
# fixed length, whatever the project's folder: the flow runs in a folder of
# mktemp's fixed-length name under /tmp, which holds yosys-abc's scratch
# files and a link to the work folder, and is removed when the script ends.
short=$(mktemp -d /tmp/nilda_flow.XXXXXX) || fail "no folder under /tmp"
trap 'rm -rf "$short"' EXIT
ln -s "$work_dir" "$short/w"
mkdir "$short/tmp"
if ! (cd "$short/w" && TMPDIR=$short/tmp make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$short/w/design/config.mk" WORK_HOME="$short/w" \
        NUM_CORES=2 finish) > "$work_dir/flow.log" 2>&1; then
    tail -n 40 "$work_dir/flow.log" >&2
    fail "the flow failed, see $work_dir/flow.log"
fi

results=$work_dir/results/ihp-sg13g2/nilda_seq/base
logs=$work_dir/logs/ihp-sg13g2/nilda_seq/base
libs=$FLOW_HOME/platforms/ihp-sg13g2/lib
for file in 6_final.odb 6_final.spef; do
    [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# figure of one report
# Prints the number after "NAME = " on the report's last such line, and fails
# when there is none.
figure() {
    value=$(sed -n "s/^$1 = \([-+0-9.eE]*\)\$/\1/p" "$2" | tail -n 1)
    [ -n "$value" ] || fail "no $1 in $2"
    echo "$value"
}

# timing
# The routed design is loaded with one corner's Liberty at a time, with the
# SDC's derate and the final extraction; the worse corner gives each figure.
setup=
hold=
for corner in slow fast; do
    case $corner in
        slow) liberty=$libs/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$libs/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    report=$work_dir/timing_$corner.log
    CORNER_LIBERTY=$liberty FINAL_ODB=$results/6_final.odb \
        FINAL_SPEF=$results/6_final.spef FINAL_SDC=$flow_dir/nilda_seq.sdc \
        openroad -no_init -no_splash -exit "$flow_dir/corner_timing.tcl" \
        > "$report" 2>&1 || fail "timing at the $corner corner failed, see $report"
    grep -q '^\[ERROR' "$report" && fail "timing at the $corner corner reported errors"
    corner_setup=$(figure setup_slack_ns "$report")
    corner_hold=$(figure hold_slack_ns "$report")
    echo "setup_slack_${corner}_ns = $corner_setup"
    echo "hold_slack_${corner}_ns = $corner_hold"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b ? a : b) }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b ? a : b) }')
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

# route violations
# The detailed router's own count after its last pass, from its metrics, and
# the same count on the last pass in its log.
metrics=$logs/5_2_route.json
[ -s "$metrics" ] || fail "$metrics is missing"
violations=$(python3 -c '
import json, sys
count = json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]
assert isinstance(count, int) and count >= 0
print(count)
' "$metrics") || fail "no violation count in $metrics"
last_pass=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' \
    "$logs/5_2_route.log" | tail -n 1)
[ "$last_pass" = "$violations" ] ||
    fail "the router's log and metrics disagree on violations"
echo "violations = $violations"

# idle power
# At the typical corner, the datasheet's conditions.
report=$work_dir/idle_power.log
CORNER_LIBERTY=$libs/sg13g2_stdcell_typ_1p20V_25C.lib FINAL_ODB=$results/6_final.odb \
    FINAL_SPEF=$results/6_final.spef FINAL_SDC=$flow_dir/nilda_seq.sdc \
    openroad -no_init -no_splash -exit "$flow_dir/idle_power.tcl" \
    > "$report" 2>&1 || fail "the power report failed, see $report"
grep -q '^\[ERROR' "$report" && fail "the power report reported errors"
idle_power=$(figure idle_power_uw "$report")
echo "idle_power_uw = $idle_power"

# area
metrics=$logs/6_report.json
[ -s "$metrics" ] || fail "$metrics is missing"
python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("cell_area_um2 = %.2f" % metrics["finish__design__instance__area__stdcell"])
print("core_area_um2 = %.2f" % metrics["finish__design__core__area"])
' "$metrics" || fail "no area in $metrics"
