# start of a command bench, sourced with $bench set to the bench's name: signoff's inputs,
# the run folder
root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/build/bin/meas

[ -x "$meas" ] || { echo "$bench: $meas is missing, run make meas" >&2; exit 1; }
mkdir -p "$work"
cd "$work"

