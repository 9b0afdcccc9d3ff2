#!/usr/bin/env bash
# Auctra controller logic bench
set -u
cd "$(dirname "$0")/.."
folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"

# Compile one test
# The test comes first, so its timescale carries into the files after it.
compile() {
    local name=$1
    shift
    echo "logic: compiling $name"
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$folder/$name.vvp" "$@" > "$folder/$name.compile.log" 2>&1; then
        cat "$folder/$name.compile.log"
        echo "logic: $name did not compile"
        exit 1
    fi
}

# Run one test and pass on its figure line
# Every other line of the log is printed with its equals signs spelt out, so that none reads as
# a figure.
run() {
    local name=$1 figure=$2
    echo "logic: running $name"
    vvp -n "$folder/$name.vvp" > "$folder/$name.log" 2>&1
    local status=$?
    grep -v "^$figure = " "$folder/$name.log" | sed 's/=/ equals /g'
    if [ $status -ne 0 ]; then
        echo "logic: $name stopped with status $status"
        exit 1
    fi
    local lines
    lines=$(grep -c -E "^$figure = [0-9]+$" "$folder/$name.log")
    if [ "$lines" -ne 1 ]; then
        echo "logic: $name printed $lines figure lines for $figure, not one"
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$folder/$name.log"
}

compile bench benches/logic/auctra_ctrl_bench.sv benches/logic/auctra_ctrl_model.sv rtl/auctra_ctrl.sv
compile reset benches/logic/auctra_ctrl_reset.sv rtl/auctra_ctrl.sv

run bench failures
run reset unknown_outputs
