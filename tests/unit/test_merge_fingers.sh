#!/bin/bash
# layout/merge_fingers.py on an own case: fingers joined under the kit's multiplier,
# every other line kept, inputs it can't read refused, and the joined netlist
# simulating as its fingers apart
set -u
case_file=$(pwd)/tests/cases/fingers_extracted.spice
work=$(mktemp -d)
trap "rm -rf $work" EXIT
failures=0
check() {
    if eval "$2"; then echo "pass: $1"; else echo "FAIL: $1"; failures=$((failures + 1)); fi
}

python3 layout/merge_fingers.py "$case_file" "$work/joined.spice" > "$work/out.txt"
check "runs on the case" "[ \$? -eq 0 ]"
check "reports 4 fingers in 2 transistors" "grep -q '4 fingers in 2 transistors' '$work/out.txt'"
nmos=$(grep ' sg13_lv_nmos ' "$work/joined.spice")
check "one nmos line" "[ \$(grep -c ' sg13_lv_nmos ' '$work/joined.spice') -eq 1 ]"
check "nmos with m=3 and the finger's width" "grep -q ' w=3u l=0.13u m=3 ' <<< '$nmos'"
# A is the drain of X0 and X2 and the source of X1: (0.9 + 0.6 + 0.6) / 3 and (0.6 + 0.6 + 0.9) / 3
check "mean drain and source areas in the device's own order" "grep -q 'ad=0.7p as=0.7p' <<< '$nmos'"
check "mean perimeters" "grep -q 'pd=4.03333u ps=4.03333u' <<< '$nmos'"
check "pmos kept with m=1" "grep -q 'X3 B G VDD VDD sg13_lv_pmos w=2u l=0.13u m=1 ' '$work/joined.spice'"
for line in 'X4 A B cap_cmim l=5u w=5u' 'C0 A VSS 1.5e-15' 'C1 A B 2e-16' '.subckt pair A B G VDD VSS' '.ends pair'; do
    check "keeps '$line'" "grep -qxF '$line' '$work/joined.spice'"
done

# each refused input: a subcircuit of one device line, or of a device and a continuation
refused() {
    printf '.subckt x A\n%b\n.ends x\n' "$2" > "$work/refused.spice"
    python3 layout/merge_fingers.py "$work/refused.spice" "$work/bad.spice" 2> /dev/null
    check "refuses $1" "[ \$? -ne 0 ]"
}
device='X0 A A 0 0 sg13_lv_nmos ad=1p pd=1u as=1p ps=1u w=1u l=0.13u'
refused "continuation lines" "$device\n+ pre_layout=0"
refused "a device that already has ng" "$device ng=2 pre_layout=0"
refused "a parameter it would drop" "$device nrd=2 pre_layout=0"
refused "a device without pre_layout=0" "$device"

# the case apart and joined, in ngspice with the kit's typical models: drain current and gate charge
if [ -z "${PDK_ROOT:-}" ] || ! command -v ngspice > /dev/null; then
    echo "FAIL: ngspice or PDK_ROOT missing for the simulation check"
    exit 1
fi
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
for netlist in apart joined; do
    source_file=$case_file
    [ $netlist = joined ] && source_file=$work/joined.spice
    cat > "$work/$netlist.sp" <<EOF
* fingers $netlist
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $source_file
vdd vdd 0 1.2
va a 0 0.6
vg g 0 dc 0.6 ac 1
vb b 0 0.6
x1 a b g vdd 0 pair
.control
op
echo "result id" \$&i(va)
ac lin 1 1e9 1e9
let cg = -imag(i(vg)) / (2 * pi * 1e9)
echo "result cg" \$&cg
.endc
.end
EOF
    (cd "$work" && PDK=ihp-sg13g2 ngspice -b $netlist.sp > $netlist.log 2>&1)
done
read_result() { awk -v n="$2" '$1 == "result" && $2 == n { print $3 }' "$work/$1.log"; }
for name in id cg; do
    a=$(read_result apart $name) j=$(read_result joined $name)
    check "$name apart ($a) and joined ($j) within 1e-6" \
        "[ -n '$a' ] && [ -n '$j' ] && awk -v a='$a' -v j='$j' 'BEGIN { d = (a - j) / a; exit !(a != 0 && d < 1e-6 && d > -1e-6) }'"
done

[ $failures -eq 0 ] || { echo "$failures failures"; exit 1; }
echo "all passed"
