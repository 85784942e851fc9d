#!/bin/sh
# ---------------------------------------------------------------------------
# seq.sh  runs a sequencer bench in Icarus
# ---------------------------------------------------------------------------
# usage: sh benches/seq.sh seqtb|seqreset, from the project's root
set -eu

bench=${1:?bench name}
case $bench in
    seqtb)    figure=failures ;;
    seqreset) figure=unknowns ;;
    *) echo "seq.sh: unknown bench $bench" >&2; exit 2 ;;
esac

dir=${SIGNOFF_DIR:-build/seq/$bench}
mkdir -p "$dir"
log=$dir/$bench.log

iverilog -g2012 -Wall -Wno-timescale -o "$dir/$bench.vvp" -s "$bench" \
    rtl/reapia_seq.sv "benches/$bench.sv" > "$dir/compile.log" 2>&1 || {
    cat "$dir/compile.log" >&2
    echo "seq.sh: iverilog failed" >&2
    exit 1
}
if [ -s "$dir/compile.log" ]; then
    cat "$dir/compile.log" >&2
    echo "seq.sh: iverilog warned" >&2
    exit 1
fi

status=0
vvp -n "$dir/$bench.vvp" > "$log" 2>&1 || status=$?
cat "$log"
if [ "$status" -ne 0 ]; then
    echo "seq.sh: vvp exited with $status" >&2
    exit 1
fi

# the figure must be the last figure line, a whole number
last=$(grep -E '^[a-z_]+ = ' "$log" | tail -n 1)
if ! printf '%s\n' "$last" | grep -Eq "^$figure = [0-9]+\$"; then
    echo "seq.sh: no '$figure = N' as the last figure line" >&2
    exit 1
fi
