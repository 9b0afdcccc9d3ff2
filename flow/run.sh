#!/usr/bin/env bash
# Auctra controller flow
# Everything that the flow writes goes under build/flow, which each run empties first.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
figures=$work/figures.txt

# Check the tools and the kit
for tool in make yosys openroad klayout; do
    if ! command -v "$tool" > /dev/null; then
        echo "flow: $tool is not on PATH"
        exit 1
    fi
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ] || [ ! -d "${PDK_ROOT:-}/sky130A" ]; then
    echo "flow: FLOW_HOME must hold the OpenROAD flow scripts and PDK_ROOT the sky130A kit"
    exit 1
fi

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Copy the kit's DRC deck with one thread
# The deck asks for four threads itself, more than a shared machine may take.
deck=$work/sky130hd.lydrc
sed 's/^threads([0-9]*)/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
if ! grep -q '^threads(1)$' "$deck"; then
    echo "flow: the kit's DRC deck sets no thread count that this script can lower"
    exit 1
fi

flow_make() {
    make -C "$work" -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KLAYOUT_DRC_FILE="$deck" "$@"
}

# Run each step, keeping its output in a log
run_step() {
    local name=$1
    shift
    echo "flow: $name"
    if ! "$@" > "$work/$name.log" 2>&1; then
        echo "flow: $name failed, see build/flow/$name.log"
        exit 1
    fi
}

run_step synthesis flow_make synth
run_step floorplan flow_make floorplan
run_step placement flow_make place
run_step clock_tree flow_make cts
run_step routing flow_make route
run_step finishing flow_make finish
run_step layout_drc flow_make drc
run_step report flow_make run RUN_SCRIPT="$root/flow/report.tcl" FIGURE_FILE="$figures"

# Print the figures once all three are there
for name in setup_slack_ns hold_slack_ns violations; do
    if ! grep -Eq "^$name = -?[0-9]+(\.[0-9]+)?$" "$figures"; then
        echo "flow: no figure $name in build/flow/figures.txt"
        exit 1
    fi
done
cat "$figures"
