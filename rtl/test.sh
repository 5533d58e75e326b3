#!/bin/sh
set -u

cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl/test}
iverilog=${IVERILOG:-iverilog}
status=0
mkdir -p "$out"

run() {
    bench=$1
    figure=$2
    log=$out/$bench.log

    if ! "$iverilog" -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" rtl/trim_sar.sv "rtl/tb/$bench.sv" \
            > "$out/$bench.build.log" 2>&1; then
        echo "rtl: $bench does not build" >&2
        cat "$out/$bench.build.log" >&2
        status=1
        return
    fi

    if ! vvp -n "$out/$bench.vvp" > "$log" 2>&1; then
        echo "rtl: $bench stopped with an error" >&2
        tail -n 20 "$log" >&2
        status=1
    fi

    grep '^miss:' "$log" >&2
    lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$log")
    if [ "$lines" != 1 ]; then
        echo "rtl: $bench printed $lines lines of $figure, one expected" >&2
        status=1
        return
    fi
    grep "^$figure = " "$log"
}

run trim_sar_tb failures
run trim_sar_reset_tb reset_unknowns
exit $status
