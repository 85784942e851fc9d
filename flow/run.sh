#!/bin/sh
# ---------------------------------------------------------------------------
# run.sh  OpenROAD flow of the test-mode sequencer, sky130hd
# ---------------------------------------------------------------------------
# usage: sh flow/run.sh, from the project's root
set -eu

[ -f rtl/reapia_seq.sv ] || { echo "run.sh: run from the project's root" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
root=$(pwd)

out=${SIGNOFF_DIR:-build/flow}
case $out in /*) ;; *) out=$root/$out ;; esac
work=$out/orfs
rm -rf "$work"
mkdir -p "$work"

# routed, filled, extracted and reported, then KLayout's DRC of the GDS;
# the flow's lvs target fails as installed and is not run
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" REAPIA_ROOT="$root" NUM_CORES=2 \
        finish drc > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    echo "run.sh: the flow failed, log in $out/flow.log" >&2
    exit 1
fi

# Magic's full DRC, flat
gds=$work/results/sky130hd/reapia_seq/base/6_final.gds
if ! GDS=$gds REPORT=$work/magic_drc.rpt magic -dnull -noconsole \
        -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
        flow/drc.tcl < /dev/null > "$out/magic.log" 2>&1; then
    tail -n 30 "$out/magic.log" >&2
    echo "run.sh: Magic failed, log in $out/magic.log" >&2
    exit 1
fi

# leakage at the fast hot library corner
python3 flow/report.py --work "$work" --magic-drc "$work/magic_drc.rpt" \
    --leakage-liberty "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib"
