#!/bin/sh
# -----------------------------------------------------------------------------
# run_bench.sh  Sequencer benches in Icarus and in d_cosim
# -----------------------------------------------------------------------------
set -eu

# With --figures the exit status says only whether the benches ran, and the
# printed counts are left for sign-off to judge. --icarus-only leaves out the
# d_cosim bench around the amplifier's model.
figures_only=no
icarus_only=no
while [ $# -gt 0 ]; do
    case "$1" in
        --figures)     figures_only=yes ;;
        --icarus-only) icarus_only=yes ;;
        *)             break ;;
    esac
    shift
done

rtl_dir=$(cd "$(dirname "$0")" && pwd)
root_dir=$(cd "$rtl_dir/.." && pwd)
work_dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work_dir" ]; then
    work_dir=$(mktemp -d)
fi
mkdir -p "$work_dir"
work_dir=$(cd "$work_dir" && pwd)

# compile
iverilog -g2012 -Wall -o "$work_dir/tb_nilda_seq.vvp" \
    "$rtl_dir/nilda_seq_clock_gate.sv" "$rtl_dir/nilda_seq.sv" \
    "$rtl_dir/tb_nilda_seq.sv"

# run
# The bench's exit code and its two summary lines must both say pass.
status=0
vvp -n "$work_dir/tb_nilda_seq.vvp" > "$work_dir/tb_nilda_seq.log" || status=$?
sed 's/^failures = /icarus_failures = /; s/^unknowns = /icarus_unknowns = /' \
    "$work_dir/tb_nilda_seq.log"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work_dir/tb_nilda_seq.log")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$work_dir/tb_nilda_seq.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    echo "run_bench.sh: summary lines missing" >&2
    exit 1
fi

# d_cosim bench around the model: the counts of every build on the model's
# defaults (READY against the gain runs in the model bench, on each corner's
# fitted card). A run that cannot finish fails the bench, with or without
# --figures.
if [ "$icarus_only" = no ]; then
    cosim_status=0
    (cd "$root_dir" && ${PYTHON:-python3} -m model.sequencer_bench "$work_dir/cosim") \
        > "$work_dir/cosim.log" || cosim_status=$?
    cat "$work_dir/cosim.log"
    cosim_failures=$(sed -n 's/^cosim_failures = \([0-9][0-9]*\)$/\1/p' "$work_dir/cosim.log")
    cosim_unknowns=$(sed -n 's/^cosim_unknowns = \([0-9][0-9]*\)$/\1/p' "$work_dir/cosim.log")
    if [ "$cosim_status" -ne 0 ] || [ -z "$cosim_failures" ] || [ -z "$cosim_unknowns" ]; then
        echo "run_bench.sh: the d_cosim bench did not run" >&2
        exit 1
    fi
    failures=$((failures + cosim_failures))
    unknowns=$((unknowns + cosim_unknowns))
fi

# summary
echo "failures = $failures"
echo "unknowns = $unknowns"
if [ "$figures_only" = yes ]; then
    exit 0
fi
if [ "$status" -ne 0 ] || [ "$failures" -ne 0 ] || [ "$unknowns" -ne 0 ]; then
    exit 1
fi
