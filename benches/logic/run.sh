#!/bin/sh
# The logic bench and the reset test, compiled afresh in the work folder on each run.
# An optional argument names another copy of the calibration RTL (the bench's own tests).
set -eu
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${1:-$root/rtl/gg_cal.sv}
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

# COMPILE
for part in bench reset; do
    case $part in
        bench) sources="$root/benches/logic/gg_cal_bench.sv $root/model/gg_macro.sv $rtl"; top=gg_cal_bench ;;
        reset) sources="$root/benches/logic/gg_cal_reset.sv $rtl"; top=gg_cal_reset ;;
    esac
    if ! iverilog -g2012 -Wall -s $top -o "$work/$part.vvp" $sources >"$work/$part.compile.log" 2>&1; then
        cat "$work/$part.compile.log"
        echo "logic: $part does not compile"
        exit 1
    fi
done

# SIMULATE
# Model noise off: the reference search is exact, and each case sits half a step from MID.
vvp -n "$work/bench.vvp" +gg_vn=0 +gg_cmp_vn=0 +gg_seed=1 >"$work/bench.log" 2>&1 || {
    cat "$work/bench.log"; echo "logic: the bench did not run to its end"; exit 1; }
vvp -n "$work/reset.vvp" >"$work/reset.log" 2>&1 || {
    cat "$work/reset.log"; echo "logic: the reset test did not run to its end"; exit 1; }

# FIGURES
# Each must be printed exactly once, or the run is void.
grep -v '\$finish called' "$work/bench.log" "$work/reset.log" | sed 's/^[^:]*log://'
for figure in failures unknown_outputs; do
    count=$(cat "$work/bench.log" "$work/reset.log" | grep -c "^$figure = [0-9][0-9]*\$" || true)
    [ "$count" = 1 ] || { echo "logic: $figure printed $count times"; exit 1; }
done
