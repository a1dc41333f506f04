#!/bin/sh
# usage: flow/run.sh [work folder]   (default $SIGNOFF_DIR/flow under signoff, else build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
if [ $# -gt 0 ]; then
    work=$1
elif [ -n "${SIGNOFF_DIR:-}" ]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
rm -rf "$work"
mkdir -p "$work/home" "$work/runtime"
work=$(cd "$work" && pwd)
chmod 700 "$work/runtime"

# the flow writes KLayout's and Yosys's state under HOME and XDG_RUNTIME_DIR
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime
export SHIMRA_ROOT=$root

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" route > "$work/flow.log" 2>&1 || {
    tail -40 "$work/flow.log"
    echo "flow: the stock flow failed, log in $work/flow.log" >&2
    exit 1
}

results=$work/results/sky130hd/dwa/base
logs=$work/logs/sky130hd/dwa/base
rules=$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# PARASITICS
# one session a corner: maximum RC for slow, minimum for fast
for corner in slow:max fast:min; do
    FIGURE_ODB=$results/5_route.odb FIGURE_RULES=$rules.${corner#*:}.calibre \
    FIGURE_SPEF=$work/${corner%:*}.spef \
        openroad -exit -no_init -threads 1 "$root/flow/extract.tcl" > "$work/extract_${corner%:*}.log" 2>&1 || {
        tail -20 "$work/extract_${corner%:*}.log"
        echo "flow: extraction failed at $corner" >&2
        exit 1
    }
done

# FIGURES
FIGURE_ODB=$results/5_route.odb FIGURE_SDC=$results/5_route.sdc FIGURE_WORK=$work \
FIGURE_SLOW_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib \
FIGURE_FAST_LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -threads 1 "$root/flow/figures.tcl" > "$work/figures.log" 2>&1 || {
    tail -30 "$work/figures.log"
    echo "flow: timing failed" >&2
    exit 1
}

# VIOLATIONS
drc=$(python3 -c 'import json, sys; print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' \
    "$logs/5_2_route.json") || { echo "flow: no DRC count in 5_2_route.json" >&2; exit 1; }
antenna=$(sed -n 's/^antenna_violations = \([0-9][0-9]*\)$/\1/p' "$work/figures.log")
[ -n "$antenna" ] || { echo "flow: no antenna count" >&2; exit 1; }

for name in slack_slow_ns slack_fast_ns decision_ns; do
    line=$(grep -E "^$name = -?[0-9.]+(e-?[0-9]+)?$" "$work/figures.log") || {
        echo "flow: no $name in figures.log" >&2
        exit 1
    }
    echo "$line"
done
echo "violations = $((drc + antenna))"
