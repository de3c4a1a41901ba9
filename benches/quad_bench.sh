#!/usr/bin/env bash
# skew of CK800Q against a quarter period of CK800, its duty, and the quadrature buffer with QEN low,
# on the ring, bias block, buffers and load as wired in circuits/pll.sp, for one mismatch sample
set -euo pipefail
shopt -s inherit_errexit

bench="quad bench"
source benches/bench_start.sh

vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.5 * v }')
half=$vmid
target_mhz=800

# The ring, bias block, buffers and load are the pll subcircuit's own lines, so the bench
# holds the wiring that ships. The quadrature buffer and the load each get a supply
# of their own, and their bias leg a meter, for the current with QEN low.
awk '
    tolower($1) == ".subckt" && tolower($2) == "pll" { inside = 1; next }
    tolower($1) == ".ends" { inside = 0 }
    !inside || /^\+/ { next }
    { name = tolower($1) }
    name ~ /^x(vco|bufout|bufdiv|bufq|bufload|bias)$/ {
        for (i = 2; i < NF; i++) {
            if ($i == "VDD_BUF" && name == "xbufq") $i = "VDD_BUFQ"
            if ($i == "VDD_BUF" && name == "xbufload") $i = "VDD_LOAD"
            if ($i == "IB_BUFQ" && name == "xbias") $i = "IB_BUFQ_LEG"
            nodes[$i] = 1
        }
        line[++n] = $0
        next
    }
    name ~ /^cw_/ { wire[++m] = $0; wire_node[m] = $2 }
    END {
        if (n != 6) { print "quad bench: found " n " of the 6 instances in the pll subcircuit" > "/dev/stderr"; exit 1 }
        for (i = 1; i <= n; i++) print line[i]
        print ""
        print "* routing between blocks"
        for (i = 1; i <= m; i++) if (wire_node[i] in nodes) print wire[i]
    }' "$root/circuits/pll.sp" | sed 's/\<VSS\>/0/g' > instances.sp

source "$root/benches/ring_simulate.sh"
source "$root/benches/quad_skew.sh"

circuit() {
    local code=$1 qen=$2 shunt=$3
    cat <<EOF
.include $header
.include $netlist

VDD_VCO VDD_VCO 0 {vdd}
VDD_BUF VDD_BUF 0 {vdd}
VDD_BUFQ VDD_BUFQ 0 {vdd}
VDD_LOAD VDD_LOAD 0 {vdd}
VDD_DIV16 VDD_DIV16 0 {vdd}
VDD_BIAS VDD_BIAS 0 {vdd}
VBIAS_EN BIAS_EN 0 {vdd}
VQEN QEN 0 $qen
VLEG IB_BUFQ_LEG IB_BUFQ 0

* the pump's and the comparator's input diodes
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2

$code

* control at VMID through about 2 kohm, like the pump into the filter
VSTAIR STAIR 0 $vmid
XRSTAIR STAIR VC 0 rppd w=1u l=7.7u b=0

.include instances.sp

* the divider's first stage as its buffer's load, as in the tuning decks of the model
.include $root/benches/div16_first_stage.sp
xfirst CKDIV VDD_DIV16 0 div16_first_stage

* converter clock inputs
Cconverter CK800 0 100f
CconverterQ CK800Q 0 100f

* unbalanced start so the ring never waits on numerical noise
.ic v(P1)=$vdd v(N1)=0

* shunts on every node for the divider's floating TSPC nodes, as in the vco bench, and
* more iterations a gmin step, without which mismatch samples often find no operating point
.option method=trap rshunt=$shunt klu itl1=500
EOF
}

# band bits as levels from the logic through 200 ohm
band_sources() {
    awk -v code="$1" -v vdd="$vdd" 'BEGIN {
        for (b = 5; b >= 0; b--) printf "RB%d SB%d B%d 200\nVB%d SB%d 0 %s\n", b, b, b, b, b, int(code / 2 ^ b) % 2 * vdd
    }'
}

failed_run() {
    echo "quad bench: ngspice failed on $1" >&2
    grep -E 'rror|aborted|too small' "${1%.sp}.log" | awk 'NR <= 5' >&2
    exit 1
}

# Where gmin and source stepping fail, ngspice falls back on a transient from the
# initial conditions, 10 us long by default, which on a running ring takes longer than
# the bench may (ff, sample 7). The decks bound it to 1 ns, and a run whose operating
# point came from it counts as one without an operating point.
by_transient() {
    grep -q 'Transient op started' "${1%.sp}.log"
}

simulate_once() {
    ran "$1" || failed_run "$1"
    ! by_transient "$1" || { echo "quad bench: no operating point for $1, only a transient start" >&2; exit 1; }
}

# ngspice writes the last time point twice
strictly_rising() {
    awk 'NR == 1 { print; next } NR == 2 || $1 + 0 > last { print; last = $1 + 0 }' "$1" > "$1.tmp"
    mv "$1.tmp" "$1"
}

edges() {
    # rising crossings in ns, one a line
    "$meas" edges "$@" | awk '$1 == "edge" { print $2 } $1 == "edges" { found = 1 } END { exit !found }'
}

# mean period in ns over rising edges between two times
periods() {
    awk -v t0="$2" -v t1="$3" '$1 >= t0 && $1 <= t1 { edge[++n] = $1 }
        END {
            if (n < 4) { printf "quad bench: %d edges between %s and %s ns\n", n, t0, t1 > "/dev/stderr"; exit 1 }
            printf "%.6f\n", (edge[n] - edge[1]) / (n - 1)
        }' "$1"
}

# ring alone for the band search, with 1 Gohm shunts, one transient from the operating point
# for each band, length and step listed
ring_run() {
    local name=$1 code stop step_ps bit
    shift
    {
        echo "quad bench, $name"
        circuit "$(band_sources "$1")" "$vdd" 1e9
        echo ".control"
        echo "set num_threads=1"
        echo "optran 1 1 1 20p 1n 0"
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "save p2 n2"
        while [ $# -gt 0 ]; do
            code=$1 stop=$2 step_ps=$3
            shift 3
            for bit in 5 4 3 2 1 0; do
                echo "alter vb$bit = $(awk -v c="$code" -v b="$bit" -v v="$vdd" 'BEGIN { print int(c / 2 ^ b) % 2 * v }')"
            done
            echo "tran 10p ${stop}n 0 ${step_ps}p"
            echo "let ring = v(p2) - v(n2)"
            echo "wrdata ${name}_$code.txt ring"
        done
        echo ".endc"
        echo ".end"
    } > "$name.sp"
    simulate_once "$name.sp"
}

# period of one band's run, over the cycles after 2 ns
band_period() {
    strictly_rising "$1.txt"
    edges "$1.txt" ring 0 "$2n" 0 > "$1_edges.txt"
    periods "$1_edges.txt" 2 "$2"
}

# Bands 0 and 63 at VMID, each from its own operating point and read over three cycles after
# 2 ns. The probe only places the check, so it runs at 30 to 50 steps a cycle of band 0
# (under 0.4 % slow). Band 63 runs at 2.2 to 2.5 times band 0's period and takes twice
# the step.
ring_run probe 0 5.5 20 63 11 40
period_0=$(band_period probe_0 5.5)
period_63=$(band_period probe_63 11)
echo "probe: band 0 at $period_0 ns, band 63 at $period_63 ns ($SECONDS s)"

# band from the period taken as linear in code, then checked once in its own short run from
# the operating point at 50 steps a cycle; the check moves it by the line's slope to the
# band nearest 800 MHz
line=$(awk -v p0="$period_0" -v p63="$period_63" -v f="$target_mhz" 'BEGIN {
    slope = (p63 - p0) / 63; code = int((1e3 / f - p0) / slope + 0.5)
    if (code < 0) code = 0
    if (code > 63) code = 63
    p = p0 + slope * code
    printf "%d %.6f %.3f %.2f\n", code, slope, 2 + 4.3 * p, p * 1e3 / 50
}')
read -r code slope check_ns check_step_ps <<< "$line"
ring_run check "$code" "$check_ns" "$check_step_ps"
period_check=$(band_period "check_$code" "$check_ns")
line=$(awk -v c="$code" -v p="$period_check" -v s="$slope" -v f="$target_mhz" 'BEGIN {
    move = (1e3 / f - p) / s; move = (move < 0) ? -int(-move + 0.5) : int(move + 0.5)
    band = c + move
    if (band < 0) band = 0
    if (band > 63) band = 63
    printf "%d %.6f\n", band, p + s * (band - c)
}')
read -r band period <<< "$line"
echo "band $code runs at $(awk -v p="$period_check" 'BEGIN { printf "%.2f", 1e3 / p }') MHz, band $band taken ($SECONDS s)"

# QEN high and QEN low, each from its own operating point at the same band, step and times
# A toggle inside one run kicks the bias line that the ring's feed shares, and the ring then
# returns over about 200 ns. Started from the operating point, both runs drift alike by about
# 0.1 % in their first 20 ns, so their difference settles within two cycles, long before
# either level does. Both runs read the step from 2.5 ns on, the QEN-low run reads the
# current there, and the QEN-high run goes on to the skew and duty once the buffers settle.
run_state() {
    local state=$1 qen=$2 stop=$3 step_ps=$4 shunt=$5 start=${6:-}
    {
        echo "quad bench, band $band, QEN $state"
        circuit "$(band_sources "$band")" "$qen" "$shunt"
        [ -z "$start" ] || echo ".include $start"
        if [ "$shunt" = 1e9 ]; then
            cat <<EOF
.control
set num_threads=1
optran 1 1 1 20p 1n 0
tran 1p 1p 0 1p
set filetype=ascii
write ${state}.raw all
.endc
.end
EOF
        else
            cat <<EOF
.control
set num_threads=1
optran 1 1 1 20p 1n 0
set wr_singlescale
set wr_vecnames
save p2 n2 ck800 ck800q vdd_bufq#branch vdd_load#branch vleg#branch
tran 10p ${stop}n 0 ${step_ps}p
let ring = v(p2) - v(n2)
let clock = v(ck800)
let nclock = $vdd - v(ck800)
let quadrature = v(ck800q)
let nquadrature = $vdd - v(ck800q)
let ibufq = -vdd_bufq#branch
let iload = -vdd_load#branch
let ileg = vleg#branch
wrdata $state.txt ring clock nclock quadrature nquadrature ibufq iload ileg
.endc
.end
EOF
        fi
    } > "$1${start:+_started}.sp"
}

# The current with QEN low is tens of nA, and 1 Gohm shunts add about 0.3 uA to it (tt
# without mismatch), so these runs keep 1 Tohm shunts. Where their operating point fails,
# the 1 Tohm run starts from the operating point of a 1 Gohm run, each node's voltage
# given as an initial condition, since as a .nodeset it still found none (ff, sample 7).
simulate_state() {
    local state=$1 deck=$1.sp
    if ! ran "$deck" || by_transient "$deck"; then
        by_transient "$deck" || grep -q 'operating point could not be simulated' "${deck%.sp}.log" || failed_run "$deck"
        echo "$deck: no operating point with 1 Tohm shunts, run again from the nodes of a 1 Gohm start"
        run_state "${state}_start" "$2" 0 1 1e9
        simulate_once "${state}_start.sp"
        awk '/^Variables:/ { names = 1; next }
            /^Values:/ { names = 0; values = 1; next }
            names { name[$1] = $2; kind[$1] = $3; n++ }
            values && NF == 2 && $1 ~ /^[0-9]+$/ { if ($1 > 0) exit; k = 0; next }
            values && k >= 0 && NF == 1 { value[++k] = $1; if (k == n - 1) exit }
            END {
                if (k < n - 1) { print "quad bench: short start snapshot" > "/dev/stderr"; exit 1 }
                for (i = 1; i < n; i++) if (kind[i] == "voltage" && name[i] !~ /#/) printf ".ic %s=%s\n", name[i], value[i]
            }' "${state}_start.raw" > "${state}_nodes.sp"
        run_state "$state" "$2" "$3" "$4" 1e12 "${state}_nodes.sp"
        mv "${state}_started.sp" "$deck"
        simulate_once "$deck"
    fi
    strictly_rising "$state.txt"
}

# rising crossings of a column in ns over a window
crossings_of() {
    edges "$1" "$2" "$3n" "$4n" "$5"
}

# Each level is read only once its first and last cycle agree. A QEN-high run whose skew or
# duty has not settled runs again with twice the settle, and a step or current that has
# not settled runs both again from twice as late.
step_ps=$(awk -v p="$period" 'BEGIN { printf "%.3f", p * 1e3 / 200 }')
early=2.5
settle=6
rerun="high low"
for attempt in 1 2 3; do
    early_end=$(awk -v e="$early" -v p="$period" 'BEGIN { printf "%.4f", e + 3.5 * p }')
    settle_end=$(awk -v s="$settle" -v e="$early_end" -v p="$period" 'BEGIN { t = s + 4 * p; printf "%.4f", (t > e) ? t : e }')
    if [[ $rerun == *high* ]]; then
        run_state high "$vdd" "$settle_end" "$step_ps" 1e12
        simulate_state high "$vdd" "$settle_end" "$step_ps"
        crossings_of high.txt ring 0 "$settle_end" 0 > high_ring.txt
        for signal in clock nclock quadrature nquadrature; do
            crossings_of high.txt "$signal" 0 "$settle_end" "$half" > "high_$signal.txt"
        done
    fi
    if [[ $rerun == *low* ]]; then
        run_state low 0 "$early_end" "$step_ps" 1e12
        simulate_state low 0 "$early_end" "$step_ps"
        crossings_of low.txt ring 0 "$early_end" 0 > low_ring.txt
    fi

    # step and current per cycle over the early window, cycle by cycle in both runs
    paste <(awk -v t0="$early" '$1 >= t0' high_ring.txt) <(awk -v t0="$early" '$1 >= t0' low_ring.txt) > pair_edges.txt
    awk 'NR == FNR { if (FNR > 1) { t[++m] = $1 * 1e9; for (c = 7; c <= 9; c++) value[m, c] = $c }; next }
        NF == 2 { high[++n] = $1; low[n] = $2 }
        END {
            if (n < 4) { print "quad bench: fewer than three cycles in the early window" > "/dev/stderr"; exit 1 }
            for (k = 1; k < n; k++) {
                for (c = 7; c <= 9; c++) charge[c] = 0
                for (j = 1; j < m; j++) {
                    lo = (t[j] > low[k]) ? t[j] : low[k]; hi = (t[j + 1] < low[k + 1]) ? t[j + 1] : low[k + 1]
                    if (hi <= lo) continue
                    for (c = 7; c <= 9; c++) {
                        slope = (value[j + 1, c] - value[j, c]) / (t[j + 1] - t[j])
                        charge[c] += (hi - lo) * (value[j, c] + slope * ((lo + hi) / 2 - t[j]))
                    }
                }
                ph = high[k + 1] - high[k]; pl = low[k + 1] - low[k]
                printf "%.6f %.6f %.6f %.6f %.6g %.6g %.6g %.6g\n", low[k], ph, pl, 100 * (ph / pl - 1),
                    1e6 * (charge[7] + charge[8] + charge[9]) / pl, 1e6 * charge[7] / pl, 1e6 * charge[8] / pl, 1e6 * charge[9] / pl
            }
        }' low.txt pair_edges.txt > pair_cycles.txt

    quad_timing "$settle" "$settle_end" high_ring.txt high_clock.txt high_nclock.txt high_quadrature.txt high_nquadrature.txt > skew_edges.txt

    # skew and duty as in quad_settled, step within 0.005 % and current within 5 % or 10 nA
    skew_settled=$(quad_settled skew_edges.txt 1)
    pair_settled=$(awk 'NR == 1 { step = $4; current = $5 } { n++; d = $4 - step; e = $5 - current }
        END {
            limit = 0.05 * (current < 0 ? -current : current); if (limit < 0.01) limit = 0.01
            print (n >= 3 && d <= 0.005 && d >= -0.005 && e <= limit && e >= -limit) ? 1 : 0
        }' pair_cycles.txt)
    settled=$((skew_settled && pair_settled))
    [ "$settled" = 1 ] && break
    echo "attempt $attempt: a level's first and last cycle differ (step and current from $early ns, skew and duty from $settle ns)"
    awk 'NR <= 40' skew_edges.txt pair_cycles.txt
    rerun=high
    [ "$skew_settled" = 1 ] || settle=$((2 * settle))
    if [ "$pair_settled" != 1 ]; then
        early=$(awk -v e="$early" 'BEGIN { print 2 * e }')
        rerun="high low"
    fi
done
[ "$settled" = 1 ] || { echo "quad bench: levels still unsettled with step and current from $early ns, skew and duty from $settle ns" >&2; exit 1; }

echo "skew and duty over the window, ns and ps or %:"
cat skew_edges.txt
echo "cycle, QEN-high and QEN-low periods in ns, step %, QEN-low current uA (sum, buffer, load, bias leg):"
cat pair_cycles.txt
line=$(quad_worst skew_edges.txt)
read -r worst rise fall <<< "$line"
awk -v band="$band" -v step="$step_ps" -v worst="$worst" -v rise="$rise" -v fall="$fall" 'NR == FNR {
        if ($1 == "period") period = $2
        if ($1 == "duty") { duty += $3; nd++ }
        next
    }
    { high += $2; low += $3; current += $5; buffer += $6; load += $7; leg += $8; nc++ }
    END {
        f = 1e3 / period
        if (f < 776 || f > 824) { printf "quad bench: band %d runs at %.2f MHz, not within 3 %% of 800 MHz\n", band, f > "/dev/stderr"; exit 1 }
        printf "quad_band = %d\n", band
        printf "quad_freq_mhz = %.3f\n", f
        printf "quad_steps_per_cycle = %.1f\n", period * 1e3 / step
        printf "quad_skew_rise_ps = %.3f\n", rise
        printf "quad_skew_fall_ps = %.3f\n", fall
        printf "quad_skew_ps = %.3f\n", worst
        printf "quad_duty_pct = %.3f\n", duty / nd
        printf "qen_off_ua = %.4f\n", current / nc
        printf "qen_off_buffer_ua = %.4f\n", buffer / nc
        printf "qen_off_load_ua = %.4f\n", load / nc
        printf "qen_off_leg_ua = %.4f\n", leg / nc
        step = 100 * (high / low - 1)
        printf "qen_step_pct = %.4f\n", (step < 0 ? -step : step)
    }' skew_edges.txt pair_cycles.txt
echo "wall time of this sample: $SECONDS s"
