# shared by the shell tests: check NAME CONDITION counts each failed condition in failures
failures=0
check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}
