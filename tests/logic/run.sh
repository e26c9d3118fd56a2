#!/bin/sh
# The sequencer's testbench and reset test under Icarus; prints failures and reset_unknown_outputs.
# SELFTEST_RTL and LOGIC_OUT replace the RTL and the output folder.
set -u
cd "$(dirname "$0")/../.."
rtl=${SELFTEST_RTL:-rtl/selftest_seq.sv}
out=${LOGIC_OUT:-build/logic}
mkdir -p "$out"
status=0

run() {
    bench=$1
    figure=$2
    log=$out/$bench.log
    if ! iverilog -g2012 -Wall -I tests/logic -o "$out/$bench.vvp" -s "$bench" "tests/logic/$bench.sv" "$rtl"; then
        echo "$bench: compile failed" >&2
        status=1
        return
    fi
    if ! vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
        cat "$log"
        echo "$bench: simulation failed" >&2
        status=1
        return
    fi
    grep -v "^$figure = " "$log"
    count=$(grep -Ec "^$figure = [0-9]+$" "$log")
    if [ "$count" -ne 1 ]; then
        echo "$bench: expected one '$figure' figure in the log, found $count" >&2
        status=1
        return
    fi
    grep -E "^$figure = [0-9]+$" "$log"
}

run selftest_tb failures
run reset_tb reset_unknown_outputs
exit $status
