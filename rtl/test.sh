#!/bin/sh
set -u

cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/rtl/test}
iverilog=${IVERILOG:-iverilog}
design=${1:-trim_sar}
status=0

case "$design" in
    trim_sar)    sources="rtl/trim_sar.sv" ;;
    trim_sar_iq) sources="rtl/trim_sar.sv rtl/trim_sar_iq.sv" ;;
    *)
        echo "rtl: no testbenches for $design (trim_sar or trim_sar_iq)" >&2
        exit 1
        ;;
esac

mkdir -p "$out"

run() {
    bench=$1
    figure=$2
    log=$out/$bench.log

    # $sources is left unquoted to split it into files.
    if ! "$iverilog" -g2012 -Wall -s "$bench" -o "$out/$bench.vvp" $sources "rtl/tb/$bench.sv" \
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

run "${design}_tb" failures
run "${design}_reset_tb" reset_unknowns
exit $status
