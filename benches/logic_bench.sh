#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

for tool in make iverilog vvp; do
    command -v "$tool" > /dev/null || { echo "logic bench: $tool is missing" >&2; exit 1; }
done

# verilated bench around the model
if ! make -s logic-tb > "$work/logic_tb.log" 2>&1; then
    echo "logic bench: make logic-tb failed" >&2
    tail -20 "$work/logic_tb.log" >&2
    exit 1
fi
if ! grep -Eq '^failures = [0-9]+$' "$work/logic_tb.log"; then
    [ -x build/bin/logic_bench ] || { echo "logic bench: build/bin/logic_bench was not built" >&2; exit 1; }
    status=0
    build/bin/logic_bench > "$work/logic_tb.log" 2>&1 || status=$?
    # a failed case exits 1, anything else is a crash
    if (( status > 1 )); then
        echo "logic bench: build/bin/logic_bench ended with status $status" >&2
        tail -20 "$work/logic_tb.log" >&2
        exit 1
    fi
fi
for figure in failures cases; do
    if [ "$(grep -Ec "^$figure = [0-9]+$" "$work/logic_tb.log")" != 1 ]; then
        echo "logic bench: no single '$figure = N' line from the verilated bench" >&2
        exit 1
    fi
done
cat "$work/logic_tb.log"

# icarus reset test
iverilog -g2012 -Wall -o "$work/reset_test.vvp" -s reset_test tb/reset_test.sv rtl/*.sv > "$work/reset_test.log" 2>&1 || {
    echo "logic bench: the reset test does not compile" >&2
    cat "$work/reset_test.log" >&2
    exit 1
}
vvp -n "$work/reset_test.vvp" > "$work/reset_run.log" 2>&1 || {
    echo "logic bench: the reset test crashed" >&2
    tail -20 "$work/reset_run.log" >&2
    exit 1
}
grep -Eq '^reset_unknown = [0-9]+$' "$work/reset_run.log" || {
    echo "logic bench: the reset test printed no reset_unknown" >&2
    exit 1
}
grep -E '^reset_unknown' "$work/reset_run.log"
