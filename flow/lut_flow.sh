#!/bin/sh
# The look-up logic's digital view (rtl/cm_lut.sv) through the kit's stock OpenROAD flow
# (OpenROAD-flow-scripts in $FLOW_HOME, sky130hd, flow/config.mk), then its slack at each corner
# (flow/lut_slack.tcl) and the figures slack_ns and violations (flow/lut_flow_report.py).
#   sh flow/lut_flow.sh [RUN_FOLDER]     default: $SIGNOFF_DIR, else build/flow/lut
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/flow/lut}}
mkdir -p "$run"
run=$(cd "$run" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp
orfs() {
    make --no-print-directory -C "$run" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "$@"
}

if ! orfs > "$run/flow.log" 2>&1; then
    tail -40 "$run/flow.log" >&2
    echo "lut_flow: the stock flow failed; its log is $run/flow.log" >&2
    exit 1
fi

results=$run/results/sky130hd/cm_lut/base
for corner in slow fast; do
    name=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    lib=$(orfs "print-$name" | sed -n "s/^$name: //p")
    if [ -z "$lib" ]; then
        echo "lut_flow: flow/config.mk gives no $name" >&2
        exit 1
    fi
    RESULTS=$results CORNER=$corner LIB=$lib \
        openroad -no_splash -exit "$root/flow/lut_slack.tcl" > "$run/slack_$corner.log" 2>&1 || {
        cat "$run/slack_$corner.log" >&2
        echo "lut_flow: timing at $corner failed" >&2
        exit 1
    }
done

python3 "$root/flow/lut_flow_report.py" "$run"
