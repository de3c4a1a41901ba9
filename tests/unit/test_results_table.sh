#!/bin/bash
# doc/results_table.py on an own run folder written in signoff's report form: each status
# as the report gives it, rows with no figure as not measured, and runs it must refuse
set -u
case_root=tests/cases/results_run
work=$(mktemp -d)
trap "rm -rf $work" EXIT
. tests/unit/check.sh
table() {
    python3 doc/results_table.py --root $case_root --run "$1" --commit abc1234 --date 2026-12-22 --out "$work" 2> "$work/stderr"
}
# the cells of one row of the list-table, joined by |
row() {
    awk -v name="$1" '/^   \* - /{found = ($3 == name)} found && /^     - /{sub(/^     - /, ""); printf "%s|", $0} found && /^$/{exit}' "$work/results_table.rst"
}

table $case_root/run
check "runs on the case" "[ \$? -eq 0 ]"
check "names the run" "grep -q 'at abc1234 on 2026-12-22 (signoff 1.6c; verdicts vco PASS, pll OPEN)' '$work/results_table.rst'"
check "met row with its corner and temperature" "[ \"\$(row drawn_vco_reach)\" = 'at least 0 MHz|6.455 MHz|ff, -40 °C|met|extracted layout of vco|ring bench, vco sign-off|' ]"
check "unmet row, pending" "[ \"\$(row model_agreement)\" = 'at most 20 %|27.89 %|ss|unmet, listed in signoff/pending|model against the transistor loop|loop bench, pll sign-off|' ]"
check "unmet row of samples" "row static_phase_error | grep -q '^at most 150 ps|192.73 ps|ss, sample 90009|unmet, listed'"
check "stretch row from its note" "row jitter_stretch | grep -q '|6.48 ps|tt|met (stretch row, gates nothing)|model, estimate'"
check "row without a figure is not measured" "[ \"\$(row flow_routing)\" = '0|none|none|not measured, listed in signoff/pending|OpenROAD flow of the logic|flow bench, pll sign-off|' ]"
check "own row marked" "grep -q '^   \* - preset_settling (own row)$' '$work/results_table.rst'"
check "says which rows are not measured" "grep -q 'not measured: flow_routing' '$work/stderr'"
check "power of a block from the loop log" "grep -A2 '^   \* - vco$' '$work/power_table.rst' | grep -q '^     - 6.25$'"
check "power not printed stays so" "grep -A1 '^   \* - div16$' '$work/power_table.rst' | grep -q '^     - not printed$'"
check "drawn area from the vco report" "grep -q '^     - 348,210$' '$work/area_table.rst'"
check "logic area from the flow log" "grep -q '^     - 5,120$' '$work/area_table.rst'"

copy() { rm -rf "$work/run"; cp -r $case_root/run "$work/run"; }
copy; sed -i 's/stretch row jitter_stretch, met/stretch row jitter_stretch, missed/' "$work/run/pll/report.json"
table "$work/run"
check "missed stretch row from its note" "row jitter_stretch | grep -q '|6.48 ps|tt|unmet (stretch row, gates nothing)|'"

# a run whose parts are missing or garbled fails
copy; rm "$work/run/vco/report.json"
table "$work/run"; check "refuses a missing report" "[ \$? -ne 0 ]"
copy; echo '{"version": ' > "$work/run/pll/report.json"
table "$work/run"; check "refuses a garbled report" "[ \$? -ne 0 ]"
copy; sed -i 's/"not_run": \[\]/"not_run": ["spec"]/' "$work/run/pll/report.json"
table "$work/run"; check "refuses a run without the spec check" "[ \$? -ne 0 ]"
copy; sed -i 's/ at tt"}/"}/' "$work/run/pll/report.json"
table "$work/run"; check "refuses a figure with no corner" "[ \$? -ne 0 ]"
copy; python3 doc/results_table.py --root $case_root --run "$work/run" --out "$work" 2> /dev/null
check "refuses a run with no commit named" "[ \$? -ne 0 ]"

echo "results_table: $failures failures"
[ "$failures" -eq 0 ]
