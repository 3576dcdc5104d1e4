#!/usr/bin/env bash
# ==============================================================================
# run.sh   Build and run the SAR logic benches
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$work"
work=$(cd "$work" && pwd)

fail() {
    echo "logic: $1" >&2
    [ -f "${2:-}" ] && tail -n 20 "$2" >&2
    exit 1
}

# the one figure line of a log, exactly once, a count unless a pattern is given
figure() {
    local name=$1 log=$2 value=${3:-[0-9]+} lines
    lines=$(grep -E "^$name = $value\$" "$log" || true)
    [ -n "$lines" ] || fail "$log has no $name line" "$log"
    [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || fail "$log has more than one $name line" "$log"
    printf '%s\n' "$lines"
}

rm -rf "$work/obj_dir" "$work"/sar_check*.log "$work"/sar_reset*

# ---- self-checking bench, Verilator -------------------------------------------
# The C++ is built without optimisation, because -Os takes most of a minute to
# build a run of a few seconds.
verilator --binary --timing --no-sched-zero-delay -j 2 \
    -MAKEFLAGS "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0" \
    --Mdir "$work/obj_dir" --top-module sar_check -o sar_check \
    "$root/benches/logic/sar_check.sv" "$root/rtl/sar.sv" \
    > "$work/sar_check_build.log" 2>&1 \
    || fail "Verilator build of sar_check failed" "$work/sar_check_build.log"
timeout 300 "$work/obj_dir/sar_check" > "$work/sar_check.log" 2>&1 \
    || fail "sar_check did not finish" "$work/sar_check.log"

# ---- reset test, Icarus -------------------------------------------------------
iverilog -g2012 -o "$work/sar_reset.vvp" -s sar_reset \
    "$root/benches/logic/sar_reset.sv" "$root/rtl/sar.sv" \
    > "$work/sar_reset_build.log" 2>&1 \
    || fail "Icarus build of sar_reset failed" "$work/sar_reset_build.log"
timeout 300 vvp -n "$work/sar_reset.vvp" > "$work/sar_reset.log" 2>&1 \
    || fail "sar_reset did not finish" "$work/sar_reset.log"

# ---- figures ------------------------------------------------------------------
check_figure=$(figure failures "$work/sar_check.log")
done_min_figure=$(figure done_cycles_min "$work/sar_check.log" '[0-9]+\.[0-9]+')
done_max_figure=$(figure done_cycles_max "$work/sar_check.log" '[0-9]+\.[0-9]+')
chop_min_figure=$(figure chop_done_cycles_min "$work/sar_check.log" '[0-9]+\.[0-9]+')
chop_max_figure=$(figure chop_done_cycles_max "$work/sar_check.log" '[0-9]+\.[0-9]+')
reset_figure=$(figure unknown_outputs "$work/sar_reset.log")
echo "$check_figure"
echo "$done_min_figure"
echo "$done_max_figure"
echo "$chop_min_figure"
echo "$chop_max_figure"
echo "$reset_figure"
