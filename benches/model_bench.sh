#!/usr/bin/env bash
# loop model at one corner, fitted to the blocks simulated at that corner
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
work=${SIGNOFF_DIR:?}
corner=${SIGNOFF_CORNER:?}
model=$root/build/bin/pll_model
params=$work/params.txt

fail() {
    echo "model bench: $*" >&2
    exit 1
}

# a fault's patched copy rebuilds here, and corners started together share one build
mkdir -p build
flock build/model.lock make -s meas model || fail "make meas model failed"
[ -x "$model" ] || fail "$model is missing after make model"

# every block characterised in this run folder
started=$(date +%s)
benches/characterise.sh "$work" || fail "characterisation failed"
[ -s "$params" ] || fail "characterisation wrote no $params"
echo "model bench: characterisation took $(( $(date +%s) - started )) s"

# each command's output is printed whole; the figures named must be in it
run_model() {
    local command=$1 name
    shift
    started=$(date +%s)
    "$model" "$params" "$command" > "$work/model_$command.txt" 2> "$work/model_$command.err" || {
        cat "$work/model_$command.err" >&2
        fail "pll_model $command failed"
    }
    cat "$work/model_$command.txt"
    for name in "$@"; do
        grep -Eq "^$name = [-+0-9.eE]+$" "$work/model_$command.txt" || fail "pll_model $command printed no $name"
    done
    echo "model bench: pll_model $command took $(( $(date +%s) - started )) s"
}

figure() {
    awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$work/model_$2.txt"
}

run_model bw bw_min_mhz bw_max_mhz pm_min_deg lowbw_band lowbw_temp_c lowbw_vc_v lowbw_kvco_hz_per_v lowbw_icp_a
run_model lock lock_us
run_model ramp ramp_lol_flags ramp_peak_ns ramp_band_steps
run_model bringup bringup_errors oor_error_status status_no_ref ramp_gap_lol_flags ramp_gap_relocks
run_model refgap ref_gap_vc_min_v ref_gap_vc_max_pct ref_gap_lol ref_gap_relock_us

# the preset's settling from the start-up run, VC and VINT within 10 mV of VMID
awk '$1 == "x_preset_settle_s" { printf "preset_settle_us = %.4g\n", $2 * 1e6; found = 1 } END { exit !found }' "$params" \
    || fail "params.txt has no preset settling time"

# jitter at the typical operating point with the lowest bandwidth
# Without the jitter script the other figures still stand, and the jitter row
# fails for want of its figure.
if [ "$corner" = tt ] && [ ! -x benches/jitter.sh ]; then
    echo "model bench: benches/jitter.sh is missing, so jitter_ps is not printed" >&2
elif [ "$corner" = tt ]; then
    started=$(date +%s)
    benches/jitter.sh "$params" "$(figure lowbw_band bw)" "$(figure lowbw_vc_v bw)" \
        "$(figure lowbw_kvco_hz_per_v bw)" "$(figure lowbw_icp_a bw)" "$(figure lowbw_temp_c bw)" > "$work/jitter.txt" \
        || fail "benches/jitter.sh failed"
    cat "$work/jitter.txt"
    grep -Eq '^jitter_ps = [-+0-9.eE]+$' "$work/jitter.txt" || fail "benches/jitter.sh printed no jitter_ps"
    echo "model bench: benches/jitter.sh took $(( $(date +%s) - started )) s"
fi
echo "wall time of this point: $SECONDS s"
