#!/usr/bin/env bash
# one command bench of signoff/pll.toml at one crossing, outside CI, in build/crossings/BENCH/CROSSING
# usage: benches/crossings.sh BENCH CROSSING [SEED]
set -euo pipefail
shopt -s inherit_errexit

usage() {
    echo "usage: benches/crossings.sh BENCH CROSSING [SEED]" >&2
    echo "crossings: $(crossing_names)" >&2
    exit 2
}

# name, process, supply, temperature and the passives' corner (res, cap and hbt)
crossing_table() {
    cat <<EOF
ss-cold       ss 1.14 -40 wcs
ff-hot-low    ff 1.14 125 bcs
ff-wcs        ff 1.26 -40 wcs
ss-bcs        ss 1.14 125 bcs
sf-cold-low   sf 1.14 -40 bcs
sf-cold-high  sf 1.26 -40 bcs
sf-hot-low    sf 1.14 125 wcs
sf-hot-high   sf 1.26 125 wcs
fs-cold-low   fs 1.14 -40 bcs
fs-cold-high  fs 1.26 -40 bcs
fs-hot-low    fs 1.14 125 wcs
fs-hot-high   fs 1.26 125 wcs
tt            tt 1.2 27 typ
ss            ss 1.14 125 wcs
ff            ff 1.26 -40 bcs
EOF
}

crossing_names() {
    crossing_table | awk '{ printf "%s%s", (NR > 1 ? " " : ""), $1 }'
}

[ $# -ge 2 ] && [ $# -le 3 ] || usage
bench=$1
crossing=$2
seed=${3:-}
[ -z "$seed" ] || [[ $seed =~ ^[1-9][0-9]*$ ]] || { echo "crossings: the seed must be a whole number from 1" >&2; exit 2; }

root=$(pwd)
[ -f "$root/signoff/pll.toml" ] || { echo "crossings: run from the project's root" >&2; exit 2; }
read -r _ process vdd temp passives <<< "$(crossing_table | awk -v name="$crossing" '$1 == name')" || true
[ -n "${process:-}" ] || { echo "crossings: no crossing named $crossing" >&2; usage; }

# the bench's command and cells, as signoff/pll.toml or signoff/vco.toml gives them
read -r command cells <<< "$(python3 - "$bench" <<'EOF'
import sys, tomllib
found = []
for name in ("signoff/pll.toml", "signoff/vco.toml"):
    with open(name, "rb") as file:
        config = tomllib.load(file)
    for bench in config.get("bench", []):
        if bench["name"] == sys.argv[1] and "command" in bench:
            cells = bench.get("cell", [])
            found.append(bench["command"] + " " + " ".join([cells] if isinstance(cells, str) else cells))
if found:
    print(found[0])
EOF
)" || true
[ -n "${command:-}" ] || { echo "crossings: no command bench named $bench in signoff/pll.toml or signoff/vco.toml" >&2; exit 2; }

# the drawn cells' netlists from signoff/pll.toml, the others' schematics
extracted=$(python3 - <<'EOF'
import tomllib
with open("signoff/pll.toml", "rb") as file:
    config = tomllib.load(file)
for cell in config.get("cell", []):
    if "extracted" in cell:
        print(cell["name"], cell["extracted"])
EOF
)

work=$root/build/crossings/$bench/$crossing${seed:+_seed$seed}
rm -rf "$work"
mkdir -p "$work"

# cells, the extracted ones first since ngspice keeps a subcircuit's first definition
{
    echo "* The cells of bench $bench"
    for cell in $cells; do
        file=$(awk -v name="$cell" '$1 == name { print $2 }' <<< "$extracted")
        if [ -n "$file" ]; then
            [ -f "$root/$file" ] || { echo "crossings: $file is missing, run make layout joined" >&2; exit 1; }
            cat "$root/$file"
        fi
    done
    for cell in $cells; do
        file=$(awk -v name="$cell" '$1 == name { print $2 }' <<< "$extracted")
        [ -n "$file" ] || cat "$root/circuits/$cell.sp"
    done
} > "$work/cells.spice"

# models and corner as signoff writes them; a seed loads the mismatch sections
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
end=${seed:+_mismatch}
diode=tt
case $process in ss|ff) diode=$process ;; esac
{
    echo "* crossing $crossing: $process, $vdd V, $temp C, $passives passives${seed:+, mismatch seed $seed}"
    echo ".lib $models/cornerMOSlv.lib mos_$process$end"
    echo ".lib $models/cornerMOShv.lib mos_$process$end"
    echo ".lib $models/cornerRES.lib res_$passives$end"
    echo ".lib $models/cornerCAP.lib cap_$passives$end"
    echo ".lib $models/cornerHBT.lib hbt_$passives$end"
    echo ".lib $models/cornerDIO.lib dio_$diode"
    echo ".include $models/sg13g2_bondpad.lib"
    echo ".option seed=${seed:-1} "
    echo ".temp $temp"
    echo ".param vdd=$vdd"
} > "$work/header.spice"

# ngspice's start-up file, one thread a run
{
    echo "set num_threads=1"
    echo "set ng_nomodcheck"
    echo "set norefvalue"
    echo "set numdgt=10"
    for model in "$PDK_ROOT"/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi; do echo "osdi $model"; done
    echo "setcs sourcepath = ( \$sourcepath '$root' )"
} > "$work/.spiceinit"

echo "crossings: bench $bench at $crossing ($process, $vdd V, $temp C, $passives passives${seed:+, seed $seed}) in $work"
status=0
SIGNOFF_CORNER=$crossing SIGNOFF_PROCESS=$process SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp \
    SIGNOFF_RES=$passives SIGNOFF_CAP=$passives SIGNOFF_HBT=$passives SIGNOFF_SEED=$seed \
    SIGNOFF_DIR=$work SIGNOFF_HEADER=$work/header.spice SIGNOFF_NETLIST=$work/cells.spice \
    SPICE_USERINIT_DIR=$work PDK=ihp-sg13g2 OPENBLAS_NUM_THREADS=1 \
    bash -e -o pipefail -c "$command" > "$work/command.log" 2>&1 || status=$?
cat "$work/command.log"

if [ "$status" -ne 0 ]; then
    echo "crossings: bench $bench failed at $crossing (exit $status)" >&2
    exit 1
fi
if grep -Eq '^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small' "$work/command.log"; then
    echo "crossings: bench $bench printed an error at $crossing" >&2
    exit 1
fi
if ! grep -Eq '^[A-Za-z_][A-Za-z0-9_]* = -?[0-9.]+([eE][-+]?[0-9]+)?$' "$work/command.log"; then
    echo "crossings: bench $bench printed no figure at $crossing" >&2
    exit 1
fi
