#!/bin/bash
set -euo pipefail

bench=$1
case $bench in
    fsm)       summary=failures ;;
    fsm_reset) summary=unknown_outputs ;;
    *)         echo "run.sh: no logic bench $bench" >&2; exit 2 ;;
esac
root=$(pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -s "${bench}_tb" -o "$out/$bench.vvp" \
    "$root/benches/logic/${bench}_tb.sv" "$root/rtl/cal_fsm.sv"
vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"

# vvp exits 0 when its events run out, so a bench that stops early is told by its last line
tail -n 1 "$out/$bench.log" | grep -q "^$summary = [0-9]" || {
    echo "run.sh: $bench ended before its summary" >&2
    exit 1
}
