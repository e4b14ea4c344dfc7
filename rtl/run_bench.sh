#!/bin/sh
# -----------------------------------------------------------------------------
# run_bench.sh  Compile and run the sequencer testbench in Icarus
# -----------------------------------------------------------------------------
set -eu

# With --figures the exit status says only whether the bench ran, and the
# printed counts are left for sign-off to judge.
figures_only=no
if [ "${1:-}" = "--figures" ]; then
    figures_only=yes
    shift
fi

rtl_dir=$(cd "$(dirname "$0")" && pwd)
work_dir=${1:-${SIGNOFF_DIR:-}}
if [ -z "$work_dir" ]; then
    work_dir=$(mktemp -d)
fi
mkdir -p "$work_dir"

# compile
iverilog -g2012 -Wall -o "$work_dir/tb_nilda_seq.vvp" \
    "$rtl_dir/nilda_seq_clock_gate.sv" "$rtl_dir/nilda_seq.sv" \
    "$rtl_dir/tb_nilda_seq.sv"

# run
# The bench's exit code and its two summary lines must both say pass.
status=0
vvp -n "$work_dir/tb_nilda_seq.vvp" > "$work_dir/tb_nilda_seq.log" || status=$?
cat "$work_dir/tb_nilda_seq.log"

failures=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work_dir/tb_nilda_seq.log")
unknowns=$(sed -n 's/^unknowns = \([0-9][0-9]*\)$/\1/p' "$work_dir/tb_nilda_seq.log")
if [ -z "$failures" ] || [ -z "$unknowns" ]; then
    echo "run_bench.sh: summary lines missing" >&2
    exit 1
fi
if [ "$figures_only" = yes ]; then
    exit 0
fi
if [ "$status" -ne 0 ] || [ "$failures" -ne 0 ] || [ "$unknowns" -ne 0 ]; then
    exit 1
fi
