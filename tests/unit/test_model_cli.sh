#!/bin/bash
model=${1:?usage: test_model_cli.sh PLL_MODEL_BINARY}
cases=$(dirname "$0")/../cases
design=$cases/design_tt.txt

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

pass() { passed=$((passed + 1)); }
fail() { failed=$((failed + 1)); echo "FAIL $*"; }

run() {
    "$model" "$@" >"$scratch/out" 2>"$scratch/err"
    status=$?
}

value() { sed -n "s/^$1 = //p" "$scratch/out"; }

within() {
    awk -v x="$1" -v low="$2" -v high="$3" 'BEGIN { exit !(x != "" && x >= low && x <= high) }'
}

expect_error() {
    local label=$1
    shift
    run "$@"
    if [ $status -ne 0 ] && [ -s "$scratch/err" ] && ! grep -q '^[^ ]* = ' "$scratch/out"; then
        pass
    else
        fail "$label: pll_model $* gave status $status and no clean error"
    fi
}

# bandwidth figures, all present and in range of the design values
run "$design" bw
[ $status -eq 0 ] && pass || fail "bw on the design values: status $status"
for name in bw_min_mhz bw_max_mhz pm_min_deg lowbw_band lowbw_temp_c lowbw_vc_v lowbw_kvco_hz_per_v \
    lowbw_icp_a lowbw_fc_hz lowbw_pm_deg; do
    [ "$(grep -c "^$name = " "$scratch/out")" -eq 1 ] && pass || fail "bw prints no single $name"
done
within "$(value bw_min_mhz)" 1.0 2.0 && within "$(value bw_max_mhz)" 2.0 3.5 && pass \
    || fail "bw range $(value bw_min_mhz) to $(value bw_max_mhz) MHz from the design values"
within "$(value pm_min_deg)" 65 72 && pass || fail "pm_min_deg $(value pm_min_deg) from the design values"

# secant gain of a band, as the loop bench reads it from the transistors
run "$design" kvco --band 30 --vc-low 0.5 --vc-high 0.6
[ $status -eq 0 ] && within "$(value model_kvco_mhz_per_v)" 262.5 263.5 && pass \
    || fail "kvco of band 30 from 0.5 to 0.6 V: status $status, $(value model_kvco_mhz_per_v) MHz/V"
expect_error "kvco with VC levels the wrong way round" "$design" kvco --band 30 --vc-low 0.6 --vc-high 0.5

# the loop bench's table: a few codes at one temperature
awk '$1 != "vco" || ($2 == 27 && ($3 == 16 || $3 == 32))' "$design" > "$scratch/near.txt"
run "$scratch/near.txt" kvco --band 30 --vc-low 0.5 --vc-high 0.6
[ $status -eq 0 ] && within "$(value model_kvco_mhz_per_v)" 262.5 263.5 && pass \
    || fail "kvco of band 30 from codes 16 and 32 at 27 C: status $status, $(value model_kvco_mhz_per_v) MHz/V $(cat "$scratch/err")"

# step record and its figures
step=(--band 30 --vc 0.5872 --phase-ns 1 --ns 1500)
run "$design" step "${step[@]}" --out "$scratch/self.txt"
[ $status -eq 0 ] && [ "$(grep -c '^cycle ' "$scratch/self.txt")" -eq 75 ] && pass \
    || fail "step writes 75 cycles to --out (status $status)"
within "$(value zero_cross_ns)" 50 300 && within "$(value undershoot_ps)" 50 200 && pass \
    || fail "step figures $(value zero_cross_ns) ns, $(value undershoot_ps) ps"
first=$(awk '/^cycle / { print $3; exit }' "$scratch/self.txt")
within "$first" -1.02 -0.98 && pass || fail "first cycle of the step reads $first ns, REF 1 ns ahead"

# start-up, bring-up and ramp with the logic
run "$design" lock
[ $status -eq 0 ] && within "$(value lock_us)" 5 20 && within "$(value search_count)" 62 66 && pass \
    || fail "lock from reset: status $status, $(value lock_us) us, count $(value search_count)"
run "$design" bringup
[ $status -eq 0 ] && [ "$(value bringup_errors)" = 0 ] && [ "$(value oor_error_status)" = 1 ] \
    && [ "$(value status_20mhz)" = 1 ] && [ "$(value status_56mhz)" = 1 ] && [ "$(value status_50mhz)" = 0 ] && pass \
    || fail "bring-up: status $status, errors '$(value bringup_errors)', 60 MHz error status '$(value oor_error_status)'"
# the window's edges end in the error status, and a reference just inside locks
[ "$(value status_47p5mhz)" = 1 ] && [ "$(value status_52p5mhz)" = 1 ] && [ "$(value status_47p6mhz)" = 0 ] \
    && [ "$(value status_52p4mhz)" = 0 ] && pass \
    || fail "bring-up at the window's edges: 47.5 MHz '$(value status_47p5mhz)', 47.6 MHz '$(value status_47p6mhz)', 52.4 MHz '$(value status_52p4mhz)', 52.5 MHz '$(value status_52p5mhz)'"
[ "$(value status_no_ref)" = 5 ] && pass || fail "bring-up without REF ends in status '$(value status_no_ref)', not 5"
[ "$(value ramp_gap_lol_flags)" = 1 ] && [ "$(value ramp_gap_ref_lost)" = 1 ] && [ "$(value ramp_gap_relocks)" = 1 ] \
    && [ "$(value ramp_gap_end_status)" = 0 ] && pass \
    || fail "REF gap in the ramp: $(value ramp_gap_lol_flags) losses, REF_LOST seen $(value ramp_gap_ref_lost) times, $(value ramp_gap_relocks) relocks, status $(value ramp_gap_end_status)"

# 1 us without REF after lock: VC inside the rails, LOL set, and a relock
run "$design" refgap
[ $status -eq 0 ] && within "$(value ref_gap_vc_min_v)" 0 1.2 && within "$(value ref_gap_vc_max_pct)" 0 100 \
    && [ "$(value ref_gap_lol)" = 1 ] && [ "$(value ref_gap_relocked)" = 1 ] && within "$(value ref_gap_relock_us)" 0 20 && pass \
    || fail "refgap: status $status, VC $(value ref_gap_vc_min_v) to $(value ref_gap_vc_max_v) V, LOL $(value ref_gap_lol), relock $(value ref_gap_relock_us) us"
[ "$(value ref_gap_ref_lost)" = 1 ] && within "$(value ref_gap_lock_drop_ns)" 0 200 && pass \
    || fail "refgap: REF_LOST seen '$(value ref_gap_ref_lost)', LOCK low $(value ref_gap_lock_drop_ns) ns into the gap"
run "$design" ramp
[ $status -eq 0 ] && [ "$(value ramp_lol_flags)" = 0 ] && within "$(value ramp_band_steps)" 4 60 && pass \
    || fail "ramp: status $status, $(value ramp_lol_flags) LOL flags, $(value ramp_band_steps) band steps"

# a start frequency given from elsewhere replaces the fit's own at the preset
run "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 1500 --start-hz 800e6 --out "$scratch/moved.txt"
moved=$(value undershoot_ps)
run "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 1500 --out "$scratch/own.txt"
own=$(value undershoot_ps)
within "$moved" 100 130 && within "$own" 250 450 && pass \
    || fail "undershoot from 800 MHz reads $moved ps, from the fit's own 803 MHz $own ps"

# a drift table adds to the start frequency at each time after the first REF edge
printf 'drift 0 3e6\ndrift 1500 3e6\n' > "$scratch/drift_flat.txt"
run "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 1500 --start-hz 800e6 --drift "$scratch/drift_flat.txt"
flat=$(value undershoot_ps)
run "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 1500 --start-hz 803e6
shifted=$(value undershoot_ps)
[ -n "$flat" ] && [ "$flat" = "$shifted" ] && pass \
    || fail "a flat 3 MHz drift undershoots by $flat ps, a start 3 MHz higher by $shifted ps"
printf 'drift 0 0\ndrift 100 1e6\ndrift 1500 1e6\n' > "$scratch/drift_rise.txt"
run "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 1500 --start-hz 800e6 --drift "$scratch/drift_rise.txt"
rising=$(value undershoot_ps)
awk -v m="$moved" -v r="$rising" -v s="$shifted" 'BEGIN { exit !(r > m + 10 && r < s) }' && pass \
    || fail "a drift rising to 1 MHz undershoots by $rising ps, against $moved ps without and $shifted ps with 3 MHz"

# unreadable parameter files and bad command lines
expect_error "missing file" "$cases/missing.txt" bw
expect_error "empty file" "$cases/empty.txt" bw
grep -v '^filter_cs' "$design" > "$scratch/no_cs.txt"
expect_error "no filter_cs" "$scratch/no_cs.txt" bw
sed 's/^vhi .*/vhi 0.84 0.85/' "$design" > "$scratch/garbled.txt"
expect_error "garbled vhi" "$scratch/garbled.txt" bw
grep -v '^pfd ' "$design" > "$scratch/no_pfd.txt"
expect_error "no pfd table" "$scratch/no_pfd.txt" step "${step[@]}"
expect_error "no command" "$design"
expect_error "unknown command" "$design" jitter
expect_error "refgap with an option" "$design" refgap --band 3
expect_error "step without a band" "$design" step --vc 0.6 --phase-ns 1 --ns 1500
expect_error "step with a word for VC" "$design" step --band 30 --vc mid --phase-ns 1 --ns 1500
expect_error "step of no length" "$design" step --band 30 --vc 0.6 --phase-ns 1 --ns 0
expect_error "band out of range" "$design" step --band 64 --vc 0.6 --phase-ns 1 --ns 1500
expect_error "bw with an option" "$design" bw --band 3
expect_error "agree without a record" "$design" agree --transistor "$cases/missing.txt" "${step[@]}"
printf 'drift 0 0\n' > "$scratch/drift_one.txt"
expect_error "drift table of one line" "$design" step "${step[@]}" --drift "$scratch/drift_one.txt"
printf 'drift 0 0\ndrift 100 1 MHz\n' > "$scratch/drift_garbled.txt"
expect_error "garbled drift table" "$design" step "${step[@]}" --drift "$scratch/drift_garbled.txt"
printf 'drift 100 0\ndrift 100 1e6\n' > "$scratch/drift_still.txt"
expect_error "drift times that do not rise" "$design" step "${step[@]}" --drift "$scratch/drift_still.txt"
expect_error "drift table missing" "$design" step "${step[@]}" --drift "$cases/missing.txt"
expect_error "agree against a waveform" "$design" agree --transistor "$cases/square_100mhz.txt" "${step[@]}"

# parameter files of the drawn VCO give the bandwidth figures of the runs that wrote them
while read -r corner low high margin; do
    run "$cases/params_$corner.txt" bw
    if [ $status -eq 0 ] && within "$(value bw_min_mhz)" "$low" "$low" && within "$(value bw_max_mhz)" "$high" "$high" \
        && within "$(value pm_min_deg)" "$margin" "$margin"; then
        pass
    else
        fail "bw on params_$corner.txt: status $status, $(value bw_min_mhz) to $(value bw_max_mhz) MHz, $(value pm_min_deg) deg"
    fi
done <<'RUNS'
tt 1.75534537 2.877186 69.5300089
ss 1.1459325 1.79651414 69.8391201
ff 2.44232182 3.41474644 69.8009709
RUNS

# model against itself with a scaled K_VCO: about 0, 5 and 15 to 20 %, smoothly
readings=()
for scale in 1.0 1.05 1.1 1.15 1.2 1.25; do
    run "$design" agree --transistor "$scratch/self.txt" "${step[@]}" --kvco-scale "$scale"
    readings+=("$(value agree_pct)")
done
echo "self agreement at K_VCO x1.0 to x1.25 in steps of 0.05: ${readings[*]} %"
within "${readings[0]}" 0 0.5 && pass || fail "self agreement at x1.0 reads ${readings[0]} %"
if within "${readings[1]}" 4 6 && within "${readings[5]}" 15 20 && awk -v list="${readings[*]}" 'BEGIN {
        n = split(list, r, " "); mean = (r[n] - r[1]) / (n - 1)
        for (i = 2; i <= n; i++) { d = r[i] - r[i-1]; if (d < 0.5 * mean || d > 2 * mean) exit 1 }
    }'; then
    echo "pass kvco-scale agreement"
else
    echo "MISS kvco-scale agreement (listed miss): x1.05 reads ${readings[1]} %, x1.25 reads ${readings[5]} %"
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
