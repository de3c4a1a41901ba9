#!/bin/bash
# doc/block_area.py on own netlists of known area, and the inputs it must refuse
set -u
cases=tests/cases/block_area
work=$(mktemp -d)
trap "rm -rf $work" EXIT
. tests/unit/check.sh

python3 doc/block_area.py --circuits $cases/good --top top --out "$work/good.rst"
check "runs on the good case" "[ \$? -eq 0 ]"
row() { grep -E "^$1 " "$work/good.rst" | tr -s ' '; }

# cell: nmos 1u x 0.5u with four fingers sharing its width, pmos 2u x 0.5u
check "a cell counts w*l, not w*l*ng" "[ \"\$(row cell)\" = 'cell 1 1.5 0.0 0.0 1.5 1.5' ]"

# block: cells at wn=2u (3.0) and the default (1.5), a kit nmos with m=3 (3.0), rppd 2u x 10u,
# cap_cmim 10u x 20u on a continuation line, its wire load left out; placed twice
check "a block with parameters, m and a continuation" "[ \"\$(row block)\" = 'block 2 7.5 20.0 200.0 227.5 455.0' ]"
check "the top counts each instance" "[ \"\$(row 'top, every block')\" = 'top, every block 16.5 40.0 400.0 456.5' ]"

for bad in unknown_device ideal_element no_width; do
    python3 doc/block_area.py --circuits $cases/$bad --top top > /dev/null 2>&1
    check "refuses $bad" "[ \$? -ne 0 ]"
done
python3 doc/block_area.py --circuits $cases/good --top nothing > /dev/null 2>&1
check "refuses a top that is not there" "[ \$? -ne 0 ]"
python3 doc/block_area.py --circuits "$work" > /dev/null 2>&1
check "refuses a folder with no netlist" "[ \$? -ne 0 ]"

echo "block_area: $failures failures"
[ "$failures" -eq 0 ]
