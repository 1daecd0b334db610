#!/bin/sh
# Controller bench around the model and reset test, in Icarus
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work" || exit 1
work=$(cd "$work" && pwd)
cd "$root" || exit 1

# compile and run one testbench, then print the named figures from its last lines
run() {
    top=$1
    figures=$2
    shift 2
    log=$work/$top.log
    if ! iverilog -g2012 -o "$work/$top.vvp" -s "$top" "$@" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$top: compile failed" >&2
        return 1
    fi
    vvp -n "$work/$top.vvp" >> "$log" 2>&1
    status=$?
    grep -v ' = ' "$log" | grep -v 'cannot be synthesized' >&2
    if [ $status -ne 0 ]; then
        echo "$top: simulation exited with $status" >&2
        return 1
    fi
    for figure in $figures; do
        line=$(grep -E "^$figure = [0-9]+\$" "$log" | tail -n 1)
        if [ -z "$line" ]; then
            echo "$top: no figure $figure" >&2
            return 1
        fi
        echo "$line"
    done
}

run pps_testctl_tb "failures checks" tb/pps_testctl_tb.sv rtl/pps_testctl.sv rtl/pawphase_model.sv || exit 1
run pps_testctl_reset_tb "reset_unknown_outputs" tb/pps_testctl_reset_tb.sv rtl/pps_testctl.sv || exit 1
