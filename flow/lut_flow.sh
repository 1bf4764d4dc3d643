#!/bin/sh
# The look-up logic's digital view (rtl/cm_lut.sv) through the kit's stock OpenROAD flow
# (OpenROAD-flow-scripts in $FLOW_HOME, sky130hd, flow/config.mk), then its slack at each corner
# (flow/lut_slack.tcl), the routed netlist in the view's own Icarus bench with the kit's cell
# models, and the figures (flow/lut_flow_report.py).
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

# the routed netlist, with the kit's functional cell models at a unit delay, in the bench of the
# view (tb/cm_lut_tb.sv) on the shared vectors
models=${PDK_ROOT:?PDK_ROOT must name the process kits}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$run/routed_tb.vvp" \
        "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" \
        "$root/tb/cm_lut_tb.sv" > "$run/routed_compile.log" 2>&1; then
    cat "$run/routed_compile.log" >&2
    echo "lut_flow: the routed netlist does not compile in Icarus" >&2
    exit 1
fi
if ! vvp -n "$run/routed_tb.vvp" "+vectors=$root/tests/cases/lut_vectors.txt" > "$run/routed_sim.log" 2>&1; then
    cat "$run/routed_sim.log" >&2
    echo "lut_flow: the routed netlist's simulation failed" >&2
    exit 1
fi

python3 "$root/flow/lut_flow_report.py" "$run"
