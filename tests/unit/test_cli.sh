#!/bin/bash
meas=${1:?usage: test_cli.sh MEAS_BINARY}
cases=$(dirname "$0")/../cases
square=$cases/square_100mhz.txt
steps=$cases/phase_steps.txt
ripple=$cases/ripple_50mhz.txt
slope=$cases/phase_noise_slope.txt
kinked=$cases/phase_noise_kinked.txt

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

passed=0
failed=0

pass() { passed=$((passed + 1)); }
fail() { failed=$((failed + 1)); echo "FAIL $*"; }

run() {
    "$meas" "$@" >"$scratch/out" 2>"$scratch/err"
    status=$?
}

near() {
    awk -v actual="$1" -v expected="$2" -v tolerance="$3" \
        'BEGIN { d = actual - expected; exit !(actual != "" && d <= tolerance && -d <= tolerance) }'
}

expect_value() {
    local name=$1 expected=$2 tolerance=$3
    shift 3
    run "$@"
    local actual
    actual=$(sed -n "s/^$name = //p" "$scratch/out")
    if [ $status -eq 0 ] && near "$actual" "$expected" "$tolerance"; then
        pass
    else
        fail "$name from meas $*: status $status, got '$actual', expected $expected"
    fi
}

expect_error() {
    local label=$1
    shift
    run "$@"
    if [ $status -ne 0 ] && [ -s "$scratch/err" ] && ! grep -q '^[^ ]* = ' "$scratch/out"; then
        pass
    else
        fail "$label: meas $* gave status $status and no clean error"
    fi
}

# frequency
expect_value freq_hz 100e6 1 freq "$square" 'v(ref)' 0 45n 0.6
expect_value cycles 4 0 freq "$square" 'v(ref)' 0 45n 0.6
expect_value freq_hz 100e6 1 freq "$square" 2 0 45n 0.6
expect_value freq_hz 100e6 1 freq "$square" 'v(ref)' 0 0.045u 600m
expect_value freq_hz 100e6 1 freq "$square" 'v(ref)' 0 45e-9 6E-1
expect_value cycles 2 0 freq "$square" 'v(ref)' 0 25n 0.6

# duty and edges
expect_value duty_pct 30 1e-6 duty "$square" 'v(ref)' 0 45n 0.6
expect_value duty_pct 30 1e-6 duty "$square" 'v(fb)' 0 45n 0.6
expect_value edges 5 0 edges "$square" 'v(ref)' 0 45n 0.6
expect_value edges 3 0 edges "$square" 'v(ref)' 0 25n 0.6
expect_value edges 0 0 edges "$square" 'v(stuck)' 0 45n 0.6

# edge times listed in order, in ns
run edges "$square" 'v(ref)' 0 25n 0.6
listed=$(awk '/^edge / { printf "%s ", $2 }' "$scratch/out")
if [ $status -eq 0 ] && [ "$(wc -w <<< "$listed")" -eq 3 ] && awk -v list="$listed" \
    'BEGIN { n = split(list, t, " "); for (i = 2; i <= n; i++) if (!(t[i] - t[i-1] > 9.99 && t[i] - t[i-1] < 10.01)) exit 1 }'; then
    pass
else
    fail "edge listing: status $status, got '$listed'"
fi

# phase with feedback 1.5 ns late, then as reference
expect_value phase_cycles 5 0 phase "$square" 'v(ref)' 'v(fb)' 0 45n 0.6
expect_value phase_mean_ns -1.5 1e-6 phase "$square" 'v(ref)' 'v(fb)' 0 45n 0.6
expect_value phase_max_ns -1.5 1e-6 phase "$square" 'v(ref)' 'v(fb)' 0 45n 0.6
expect_value phase_last_ns -1.5 1e-6 phase "$square" 'v(ref)' 'v(fb)' 0 45n 0.6
expect_value phase_mean_ns 1.5 1e-6 phase "$square" 'v(fb)' 'v(ref)' 0 45n 0.6

run phase "$square" 'v(ref)' 'v(fb)' 0 45n 0.6
if [ "$(grep -c '^cycle ' "$scratch/out")" -eq 5 ] \
    && near "$(awk '/^cycle /{ print $2; exit }' "$scratch/out")" 1 1e-6 \
    && near "$(awk '/^cycle /{ print $3; exit }' "$scratch/out")" -1.5 1e-6; then
    pass
else
    fail "cycle lines of phase on $square"
fi

# phase errors of 0.5, -2 and 1 ns
expect_value phase_cycles 3 0 phase "$steps" 'v(ref)' 'v(fb)' 0 30n 0.6
expect_value phase_mean_ns -0.1666667 1e-6 phase "$steps" 'v(ref)' 'v(fb)' 0 30n 0.6
expect_value phase_max_ns -2 1e-6 phase "$steps" 'v(ref)' 'v(fb)' 0 30n 0.6
expect_value phase_last_ns 1 1e-6 phase "$steps" 'v(ref)' 'v(fb)' 0 30n 0.6

# ripple of 2 mV at 50 MHz among a harmonic and 800 MHz, and 4 mV with a phase
expect_value ripple_v 2e-3 2e-6 spur "$ripple" 'v(vc)' 0 100n 50meg 284meg
expect_value ripple_cycles 5 0 spur "$ripple" 'v(vc)' 13.3n 129n 50meg 284meg
expect_value ripple_v 2e-3 2e-6 spur "$ripple" 'v(vc)' 13.3n 129n 50meg 284meg
expect_value spur_dbc -44.913 0.01 spur "$ripple" 'v(vc)' 13.3n 129n 50meg 284meg
expect_value spur_dbc -44.913 0.01 spur "$ripple" 2 0 100n 50e6 2.84e8
expect_value ripple_v 1e-3 2e-6 spur "$ripple" 'v(vc)' 0 100n 100meg 284meg
expect_value ripple_v 4e-3 4e-6 spur "$ripple" 'v(wide)' 3n 123n 50meg 284meg
expect_value spur_dbc -38.892 0.01 spur "$ripple" 'v(wide)' 3n 123n 50meg 284meg
expect_value ripple_v 0 1e-9 spur "$ripple" 'v(flat)' 0 100n 50meg 284meg

# integrated jitter of -20 dB a decade through -100 dBc/Hz at 1 MHz, and of a kinked record
expect_value jitter_ps 28.1208 1e-3 jitter "$slope" 10k 10meg 800meg
expect_value jitter_ps 28.1208 1e-3 jitter "$slope" 1e4 1e7 8e8
expect_value jitter_ps 14.0604 1e-3 jitter "$slope" 10k 10meg 1.6g
expect_value jitter_ps 29.2386 1e-3 jitter "$kinked" 10k 10meg 800meg

# unreadable files
expect_error "missing file" freq "$cases/missing.txt" 'v(ck)' 0 3n 0.6
for name in garbled_row short_row time_backwards repeated_time nan_value empty no_header; do
    expect_error "$name" freq "$cases/$name.txt" 'v(ck)' 0 3n 0.6
done

# signals and windows
expect_error "unknown signal" freq "$square" 'v(nothing)' 0 45n 0.6
expect_error "column 0" freq "$square" 0 0 45n 0.6
expect_error "column past the last" freq "$square" 5 0 45n 0.6
expect_error "reversed window" freq "$square" 'v(ref)' 45n 0 0.6
expect_error "empty window" freq "$square" 'v(ref)' 20n 20n 0.6
expect_error "window after the data" edges "$square" 'v(ref)' 100n 200n 0.6

# too few crossings
expect_error "freq of a stuck signal" freq "$square" 'v(stuck)' 0 45n 0.6
expect_error "duty of a stuck signal" duty "$square" 'v(stuck)' 0 45n 0.6
expect_error "freq of one edge" freq "$square" 'v(ref)' 0 5n 0.6
expect_error "duty of one edge" duty "$square" 'v(ref)' 0 5n 0.6
expect_error "phase against a stuck signal" phase "$square" 'v(ref)' 'v(stuck)' 0 45n 0.6
expect_error "phase with no reference edge" phase "$square" 'v(ref)' 'v(fb)' 2n 9n 0.6

# spur and jitter inputs
expect_error "spur of an unknown signal" spur "$ripple" 'v(nothing)' 0 100n 50meg 284meg
expect_error "spur under a cycle" spur "$ripple" 'v(vc)' 0 15n 50meg 284meg
expect_error "spur window reversed" spur "$ripple" 'v(vc)' 100n 0 50meg 284meg
expect_error "spur beyond the record" spur "$ripple" 'v(vc)' 100n 200n 50meg 284meg
expect_error "spur at negative gain" spur "$ripple" 'v(vc)' 0 100n 50meg -284meg
expect_error "spur of a garbled file" spur "$cases/garbled_row.txt" 'v(ck)' 0 2n 1g 284meg
expect_error "spur missing argument" spur "$ripple" 'v(vc)' 0 100n 50meg
expect_error "jitter of a missing file" jitter "$cases/missing.txt" 10k 10meg 800meg
for name in garbled decreasing one_row three_columns short_row; do
    expect_error "jitter of $name" jitter "$cases/phase_noise_$name.txt" 10k 10meg 800meg
done
expect_error "jitter of an empty file" jitter "$cases/empty.txt" 10k 10meg 800meg
expect_error "jitter band reversed" jitter "$slope" 10meg 10k 800meg
expect_error "jitter band beyond the record" jitter "$kinked" 1k 10meg 800meg
expect_error "jitter at no carrier" jitter "$slope" 10k 10meg 0
expect_error "jitter bad offset" jitter "$slope" 10k 10mex 800meg
expect_error "jitter extra argument" jitter "$slope" 10k 10meg 800meg 1

# arguments
expect_error "bad level" freq "$square" 'v(ref)' 0 45n 0.6x
expect_error "word as time" freq "$square" 'v(ref)' 0 end 0.6
expect_error "infinite time" freq "$square" 'v(ref)' 0 inf 0.6
expect_error "empty level" freq "$square" 'v(ref)' 0 45n ''
expect_error "missing argument" freq "$square" 'v(ref)' 0 45n
expect_error "extra argument" freq "$square" 'v(ref)' 0 45n 0.6 1
expect_error "unknown command" period "$square" 'v(ref)' 0 45n 0.6
expect_error "no command"

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
