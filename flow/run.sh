#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
variant=sequencer
platform=ihp-sg13g2
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

mkdir -p "$work"
work=$(cd "$work" && pwd)
results=$work/results/$platform/sequencer/$variant
reports=$work/reports/$platform/sequencer/$variant
logs=$work/logs/$platform/sequencer/$variant

# Start from nothing, so that make never reuses an older run
for folder in logs objects reports results; do
    rm -rf "$work/$folder/$platform/sequencer/$variant"
done

# Run the flow to its final report, on NUM_CORES cores, 4 unless set
echo "== flow into $work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=$variant NUM_CORES="${NUM_CORES:-4}" finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "the flow failed, see $work/flow.log" >&2
    exit 1
fi

# Time each corner in its own session with only its Liberty, at 1 MHz and on a 10 ns clock
for corner in slow fast; do
    case $corner in
        slow) lib=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    for period in 1000 10; do
        log=$work/timing_${corner}_${period}ns.log
        echo "== timing at $corner, $period ns clock"
        if ! TIMING_LIB=$FLOW_HOME/platforms/$platform/lib/$lib TIMING_RESULTS=$results \
                TIMING_SDC=$root/flow/constraint.sdc TIMING_PERIOD=$period \
                sta -no_init -no_splash -exit "$root/flow/timing.tcl" > "$log" 2>&1; then
            tail -n 40 "$log"
            echo "OpenSTA failed at $corner with a $period ns clock, see $log" >&2
            exit 1
        fi
    done
done

# Simulate the routed netlist with the kit's cell models
cd "$root"
echo "== gate-level simulation of $results/6_final.v"
python3 -m readout.gate_sim --netlist "$results/6_final.v" --work "$work/gatesim"

# Slack and violations from the reports
python3 -m readout.flow_reports --slow "$work/timing_slow_1000ns.log" --fast "$work/timing_fast_1000ns.log" \
    --slow-10ns "$work/timing_slow_10ns.log" --fast-10ns "$work/timing_fast_10ns.log" \
    --reports "$reports" --logs "$logs"
