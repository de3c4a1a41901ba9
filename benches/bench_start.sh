# start of a command bench, sourced with $bench set to the bench's name: signoff's inputs,
# the run folder and buf's matching load
root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/build/bin/meas

[ -x "$meas" ] || { echo "$bench: $meas is missing, run make meas" >&2; exit 1; }
mkdir -p "$work"
cd "$work"

# Signoff's netlist holds each listed cell and the subcircuits it instantiates, which
# leaves out buf's matching load, so the load is taken from buf's own file.
awk 'tolower($1) == ".subckt" && tolower($2) == "buf_load" { inside = 1 }
    inside { print }
    inside && tolower($1) == ".ends" { inside = 0; found = 1 }
    END { exit !found }' "$root/circuits/buf.sp" > buf_load.sp \
    || { echo "$bench: no buf_load in $root/circuits/buf.sp" >&2; exit 1; }
