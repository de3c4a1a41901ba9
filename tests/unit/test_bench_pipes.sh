#!/bin/bash
# no script of the project reads a pipe with a reader that may leave before its writer
# is done (tests/unit/pipe_readers.py), and the scan finds such readers in its cases
set -u
. tests/unit/check.sh
scan() { python3 tests/unit/pipe_readers.py "$@"; }

early=$(scan tests/cases/pipes/early_readers.sh)
check "finds head, grep -q, sed q and awk exit in its case" "[ \"\$(wc -l <<< '$early')\" -eq 4 ]"
check "passes readers that read to the end or fail" "scan tests/cases/pipes/whole_readers.sh"
# the scan exits 0 only when it read every file and found none, so a scan that could
# not run fails here too
found=$(scan benches/*.sh flow/*.sh .ci/run tests/cases/*.sh)
status=$?
check "no early reader in the project's scripts" "[ $status -eq 0 ] && [ -z '$found' ]"
[ -z "$found" ] || echo "$found"

[ $failures -eq 0 ] || { echo "$failures failures"; exit 1; }
echo "all passed"
