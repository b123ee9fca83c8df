#!/bin/sh
set -u
cd "$(dirname "$0")/.."
mkdir -p build/tb

# run NAME FIGURE SOURCES...: compile, run, and pass on the figure only if the bench reached its end
run() {
    name=$1
    figure=$2
    shift 2
    if ! iverilog -g2012 -Wall -o "build/tb/$name.vvp" "$@"; then
        echo "$name: compile failed" >&2
        return 1
    fi
    vvp -n "build/tb/$name.vvp" > "build/tb/$name.log" 2>&1
    code=$?
    grep -v "^$figure = " "build/tb/$name.log"
    if [ $code -ne 0 ]; then
        echo "$name: vvp exited with $code" >&2
        return 1
    fi
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "build/tb/$name.log")" -ne 1 ] ||
       ! grep -q '\$finish called' "build/tb/$name.log"; then
        echo "$name: the bench did not reach its end" >&2
        return 1
    fi
    grep "^$figure = " "build/tb/$name.log"
}

status=0
run sequencer_tb failures rtl/kispdh_sequencer.sv tb/channel_model.sv tb/sequencer_rules.sv tb/sequencer_tb.sv ||
    status=1
run sequencer_reset_tb unknown_outputs rtl/kispdh_sequencer.sv tb/sequencer_reset_tb.sv || status=1
exit $status
