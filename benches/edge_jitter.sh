#!/usr/bin/env bash
# timing noise of the divider's FB edge, the PFD's pulses and the CK800 buffer's edge at one
# operating point, each from charge kicks on its nets and .noise at points along its edges
set -euo pipefail
shopt -s inherit_errexit

usage="usage: edge_jitter.sh VC TEMP RING_HZ REF_HZ"
root=$(cd "$(dirname "$0")/.." && pwd)
vc=${1:?$usage}
temp=${2:?$usage}
ring_hz=${3:?$usage}
ref_hz=${4:?$usage}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
vdd=${SIGNOFF_VDD:?}

fail() { echo "edge jitter: $*" >&2; exit 1; }

models=".include $header
.temp $temp"
. "$root/benches/jitter_decks.sh"

# kicks of about 20 mV on a net of a few fF, short against an edge
kick_charge=0.05e-15
kick_width=10e-12
period=$(awk -v f="$ring_hz" 'BEGIN { printf "%.6e", 1 / f }')
# The copies share every time step, so a coarser step than the ring's moves their edges
# alike and leaves the shifts.
step=$(awk -v p="$period" 'BEGIN { printf "%.4e", p / 100 }')

flatten div16 xdiv_a "ckdiv_a fb_a fbq_a q4_a vdd 0" > divider_flat.txt
flatten buf xbufout_a "p2_a n2_a ck800_a ib_buf_a vdd 0" > buffer_flat.txt

# transitions of the nets whose mid-level crossing falls in a window: net, the times at 5,
# 50 and 95 % of the transition, and its swing
# A transition runs from the last turn before the crossing to the first after it, where a
# turn is a reversal of more than 5 mV.
transitions() {
    local waves=$1 nets=$2 from=$3 to=$4
    awk -v from="$from" -v to="$to" '
        FILENAME == ARGV[1] { wanted["v(" $1 ")"] = $1; next }
        FNR == 1 { for (i = 2; i <= NF; i++) if ($i in wanted) column[i] = wanted[$i]; next }
        $1 > from - 1.5e-9 && $1 < to + 1.5e-9 { t[n] = $1; for (i in column) v[i, n] = $i; n++ }
        function level(i, k, target,    m) {
            for (m = k; m < n - 1; m++) if ((v[i, m] - target) * (v[i, m + 1] - target) <= 0 && v[i, m + 1] != v[i, m])
                return t[m] + (target - v[i, m]) / (v[i, m + 1] - v[i, m]) * (t[m + 1] - t[m])
            return t[k]
        }
        END {
            for (i in column) {
                low = high = v[i, 0]
                for (k = 1; k < n; k++) { if (v[i, k] < low) low = v[i, k]; if (v[i, k] > high) high = v[i, k] }
                if (high - low < 0.1) continue
                middle = (low + high) / 2
                for (k = 0; k < n - 1; k++) {
                    if ((v[i, k] - middle) * (v[i, k + 1] - middle) > 0 || v[i, k + 1] == v[i, k]) continue
                    crossing = t[k] + (middle - v[i, k]) / (v[i, k + 1] - v[i, k]) * (t[k + 1] - t[k])
                    if (crossing < from || crossing > to) continue
                    up = v[i, k + 1] > v[i, k] ? 1 : -1
                    first = k; extreme = v[i, k]
                    for (s = k - 1; s >= 0 && up * (v[i, s] - extreme) < 5e-3; s--)
                        if (up * (v[i, s] - extreme) < 0) { extreme = v[i, s]; first = s }
                    last = k + 1; extreme = v[i, k + 1]
                    for (s = k + 2; s < n && up * (extreme - v[i, s]) < 5e-3; s++)
                        if (up * (v[i, s] - extreme) > 0) { extreme = v[i, s]; last = s }
                    swing = v[i, last] - v[i, first]
                    if (swing * swing < 0.01) continue
                    t05 = level(i, first, v[i, first] + 0.05 * swing)
                    t95 = level(i, k, v[i, first] + 0.95 * swing)
                    printf "%s %.6e %.6e %.6e %.4f\n", column[i], t05, crossing, t95, swing
                }
            }
        }' "$nets" "$waves" | sort -k3 -g
}

# points along the edges: each transition's 5, 50 and 95 % times and the kick between the
# first two, with the trapezoid weight of each point and every net's sensitivity there
# Each transition's sensitivity is its kick's from its start to its crossing, and falls
# to zero at 95 %, since the net integrates charge until it crosses.
edge_points() {
    local events=$1 gammas=$2
    awk '
        FILENAME == ARGV[1] { n++; net[n] = $1; t05[n] = $2; t50[n] = $3; t95[n] = $4; next }
        FILENAME == ARGV[2] { gamma[$1] = $2; next }
        END {
            for (e = 1; e <= n; e++) {
                point[++m] = t05[e]; point[++m] = (t05[e] + t50[e]) / 2; point[++m] = t50[e]
                point[++m] = (t50[e] + t95[e]) / 2; point[++m] = t95[e]
            }
            for (a = 1; a <= m; a++) for (b = a + 1; b <= m; b++) if (point[b] < point[a]) { x = point[a]; point[a] = point[b]; point[b] = x }
            kept = 0
            for (a = 1; a <= m; a++) if (kept == 0 || point[a] - time[kept] > 1e-12) time[++kept] = point[a]
            for (j = 1; j <= kept; j++) {
                weight = ((j < kept ? time[j + 1] : time[j]) - (j > 1 ? time[j - 1] : time[j])) / 2
                printf "point %d %.6e %.6e\n", j, time[j], weight
                for (e = 1; e <= n; e++) {
                    g = gamma[e]; x = time[j]
                    if (x < t05[e] || x > t95[e]) continue
                    share = x <= t50[e] ? 1 : (t95[e] - x) / (t95[e] - t50[e])
                    printf "gamma %d %s %.6e\n", j, net[e], g * share
                }
            }
        }' "$events" "$gammas"
}

# levels of every net at each point, from the unkicked record
point_levels() {
    local points=$1 waves=$2 nets=$3
    awk '
        FILENAME == ARGV[1] { if ($1 == "point") at[$2] = $3; next }
        FILENAME == ARGV[2] { wanted["v(" $1 ")"] = $1; next }
        FNR == 1 { for (i = 2; i <= NF; i++) if ($i in wanted) column[i] = wanted[$i]; next }
        {
            for (j in at) if (last != "" && last <= at[j] && $1 >= at[j]) {
                f = $1 > last ? (at[j] - last) / ($1 - last) : 0
                for (i in column) printf "level %d %s %.6f\n", j, column[i], previous[i] + f * ($i - previous[i])
            }
            last = $1; for (i in column) previous[i] = $i
        }' "$points" "$nets" "$waves"
}

# the block with every net held at its level, and the output the sum of the currents into
# the nets weighted by their sensitivities, so that each device's noise at the output is its
# share of the edge's timing at that point
noise_deck() {
    local block=$1 instance=$2 points=$3 levels=$4 nets=$5 devices=$6 high=$7 index
    cat <<EOF
* timing noise of the $block edge at points along it
$models
.include $netlist

vdd vdd 0 {vdd}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
$instance
EOF
    awk '{ printf "vf%d %s 0 dc 0\nhsense%d sense%d 0 vf%d 1\n", NR, $1, NR, NR, NR }' "$nets"
    awk -v count="$(wc -l < "$nets")" 'BEGIN {
        for (i = 1; i <= count; i++) printf "eweight%d %s %s sense%d 0 0\n", i, i == count ? "out" : "sum" i, i == 1 ? "0" : "sum" (i - 1), i }'
    echo ".option rshunt=1e12"
    echo ".control"
    printf 'set wr_singlescale\nset wr_vecnames\nset numdgt=8\n'
    for index in $(awk '$1 == "point" { print $2 }' "$points"); do
        awk -v j="$index" '
            FILENAME == ARGV[1] { number[$1] = NR; next }
            FILENAME == ARGV[2] { if ($1 == "level" && $2 == j) printf "alter vf%d dc = %s\n", number[$3], $4; next }
            $1 == "gamma" && $2 == j { gain[number[$3]] = $4 }
            END { for (i in number) printf "alter eweight%d gain = %s\n", number[i], (number[i] in gain ? gain[number[i]] : 0) }' \
            "$nets" "$levels" "$points"
        echo "noise v(out) vnoise dec 10 1e3 1e8 1"
        echo "setplot previous"
        echo "wrdata ${block}_noise_$index.txt $(awk '{ printf "onoise_n.%s ", $1 }' "$devices")"
        echo "noise v(out) vnoise lin 2 $high $(awk -v f="$high" 'BEGIN { printf "%.6e", 1.001 * f }') 1"
        echo "setplot previous"
        echo "wrdata ${block}_high_$index.txt $(awk '{ printf "onoise_n.%s ", $1 }' "$devices")"
        echo "destroy all"
    done
    echo ".endc"
    echo ".end"
}

# timing noise of the edge from each device's noise along it, in s^2/Hz
# Below the edge's own bandwidth each device's noise acts as one slow source: the sum of its
# signed root along the edge, squared. Its white part also adds the variance of each edge,
# 2 var / f_edge, folded into the band below half the edge rate, less the slow part of it.
edge_spectrum() {
    local block=$1 points=$2 devices=$3 edge_hz=$4
    local files index
    files=$(for index in $(awk '$1 == "point" { print $2 }' "$points"); do printf '%s_noise_%d.txt %s_high_%d.txt ' "$block" "$index" "$block" "$index"; done)
    # shellcheck disable=SC2086
    awk -v edge_hz="$edge_hz" -v block="$block" '
        FILENAME == ARGV[1] { if ($1 == "point") { weight[$2] = $4; points++ } else gamma[$2, $3] = $4; next }
        FILENAME == ARGV[2] { devices++; name[devices] = $1; drain[devices] = $2; source[devices] = $3; next }
        FNR == 1 { j = FILENAME; sub(/^.*_/, "", j); sub(/\.txt$/, "", j); high = FILENAME ~ /_high_/; rows = 0; next }
        {
            if (NF != devices + 1) { print "edge jitter: " FILENAME " has " NF " columns for " devices " devices" > "/dev/stderr"; bad = 1; exit }
            if (high) { if (FNR == 2) { for (d = 1; d <= devices; d++) white[j, d] = $(d + 1) ^ 2; seen[j]++ } next }
            frequency[rows] = $1
            for (d = 1; d <= devices; d++) power[j, d, rows] = $(d + 1) ^ 2
            rows++; total_rows = rows
        }
        END {
            if (bad) exit 1
            for (j = 1; j <= points; j++) if (seen[j] != 1) { print "edge jitter: no high-frequency noise for " block " point " j > "/dev/stderr"; exit 1 }
            for (d = 1; d <= devices; d++) {
                root = 0; variance = 0
                for (j = 1; j <= points; j++) {
                    sign[j, d] = gamma[j, drain[d]] - gamma[j, source[d]] < 0 ? -1 : 1
                    root += weight[j] * sign[j, d] * sqrt(white[j, d]); variance += weight[j] * white[j, d] / 2
                }
                folded[d] = 2 * variance / edge_hz - root ^ 2
                if (folded[d] < 0) folded[d] = 0
                edge_variance += variance
            }
            for (i = 0; i < total_rows; i++) {
                sum = 0
                for (d = 1; d <= devices; d++) {
                    root = 0
                    for (j = 1; j <= points; j++) root += weight[j] * sign[j, d] * sqrt(power[j, d, i])
                    sum += root ^ 2 + folded[d]
                    if (frequency[i] > 0.99e6 && frequency[i] < 1.01e6) share[d] = root ^ 2 + folded[d]
                }
                printf "%.6e %.6e\n", frequency[i], sum
            }
            printf "%s: white timing noise %.2f fs rms an edge\n", block, 1e15 * sqrt(edge_variance) > "/dev/stderr"
            for (d = 1; d <= devices; d++) total += share[d]
            for (d = 1; d <= devices; d++) if (share[d] > 0.1 * total) printf "%s: %s %.1f %% at 1 MHz\n", block, name[d], 100 * share[d] / total > "/dev/stderr"
        }' "$points" "$devices" $files
}

timed() {
    local started=$SECONDS
    "$@"
    echo "edge jitter: $2 took $((SECONDS - started)) s" >&2
}

kick_pulse() {
    awk -v t="$1" -v q="$kick_charge" -v w="$kick_width" \
        'BEGIN { printf "pwl(0 0 %.6e 0 %.6e %.6e %.6e 0)", t - w / 2, t, 2 * q / w, t + w / 2 }'
}

# crossings at a level in one column of a record, rising or falling
crossings() {
    awk -v name="$2" -v level="$3" -v rising="$4" '
        FNR == 1 { for (i = 2; i <= NF; i++) if ($i == name) c = i; if (!c) exit 1; next }
        FNR > 2 && (rising ? last < level && $c >= level : last > level && $c <= level) { printf "%.9e\n", time + (level - last) / ($c - last) * ($1 - time) }
        { time = $1; last = $c }' "$1" || fail "$1 has no column $2"
}

# one column of the chain's record from a time on, as a source's pwl with time zero there,
# repeated every period when one is given
# Points that a straight line between their neighbours kept meets within 0.5 mV are left
# out, because each point of a pwl is a breakpoint that restarts the time step.
replay() {
    awk -v name="v($1)" -v from="$2" -v to="$3" -v repeat="${4:-}" '
        FNR == 1 { for (i = 2; i <= NF; i++) if ($i == name) c = i; if (!c) exit 1; next }
        $1 >= from && $1 < to { n++; t[n] = $1 - from; v[n] = $c }
        function fits(a, b,    k, line) {
            for (k = a + 1; k < b; k++) {
                line = v[a] + (v[b] - v[a]) * (t[k] - t[a]) / (t[b] - t[a])
                if ((line - v[k]) ^ 2 > 0.25e-6) return 0
            }
            return 1
        }
        END {
            if (n < 2) exit 1
            t[1] = 0; printf "pwl(0 %.6f", v[1]; anchor = 1
            for (j = 3; j <= n; j++) if (!fits(anchor, j)) { printf " %.6e %.6f", t[j - 1], v[j - 1]; anchor = j - 1 }
            printf " %.6e %.6f", t[n], v[n]
            if (repeat != "") printf " %.6e %.6f) r=0", repeat, v[1]; else printf ")"
        }' chain.txt || fail "chain.txt has no column v($1) from $2 to $3 s"
}

# every net of a block at one time of the chain's record, "net level" lines
chain_levels() {
    awk -v at="$1" '
        FILENAME == ARGV[1] { wanted["v(" $1 ")"] = $1; next }
        FNR == 1 { for (i = 2; i <= NF; i++) if ($i in wanted) column[i] = wanted[$i]; next }
        $1 >= at { for (i in column) printf "%s %.6f\n", column[i], $i; exit }' "$2" chain.txt
}

# a net of the chain's own block as the same net of copy k: inside the instance, or a port
# net with the copy's number, while the inputs that copies share keep their own names
copy_net() {
    local name=$1 instance=$2 k=$3
    if [[ $name == "$instance."* ]]; then echo "${instance}_$k.${name#"$instance".}"; else echo "${name}_$k"; fi
}

# each copy's kick on its own net, at its transition's time from the copies' start, and the
# transient that records every copy's edge
copy_kicks() {
    local events=$1 start=$2 instance=$3 stop=$4 record=$5 vectors=$6
    awk -v start="$start" '{ print NR, $1, ($2 + $3) / 2 - start }' "$events" | while read -r number name at; do
        echo "ikick$number 0 $(copy_net "$name" "$instance" "$number") $(kick_pulse "$at")"
    done
    echo ".option method=trap rshunt=1e12"
    echo ".control"
    output_settings
    echo "tran 1p $stop 0 $step"
    echo "wrdata $record $vectors"
    echo ".endc"
    echo ".end"
}

[ -s chain.txt ] || fail "chain.txt is missing"
awk '$1 == "net" { print $2 }' divider_flat.txt > divider_nets.txt
awk '$1 == "net" { print $2 }' buffer_flat.txt > buffer_nets.txt
awk '$1 == "device" { print $2, $3, $4 }' divider_flat.txt > divider_devices.txt
awk '$1 == "device" { print $2, $3, $4 }' buffer_flat.txt > buffer_devices.txt
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# one FB edge and one CK800 edge of the chain after its settle, with the clock edge that
# starts FB, and the ring's period there
crossings chain.txt "v(fb_a)" "$half" 1 > fb_edges.txt
crossings chain.txt "v(ckdiv_a)" "$half" 1 > ckdiv_edges.txt
crossings chain.txt "v(ck800_a)" "$half" 1 > ck800_edges.txt
fb_edge=$(awk -v t0="$settle" '$1 > t0 + 3e-9 { print; exit }' fb_edges.txt)
[ -n "$fb_edge" ] || fail "the chain has no FB edge after its settle"
ring_period=$(awk -v t0="$settle" '$1 > t0 { if (!n++) first = $1; last = $1 } END { if (n > 8) printf "%.9e", (last - first) / (n - 1) }' ckdiv_edges.txt)
[ -n "$ring_period" ] || fail "the divider's clock does not run in the chain"
clock_edge=$(awk -v t="$fb_edge" '$1 < t - 50e-12 { last = $1 } END { print last }' ckdiv_edges.txt)
ck_edge=$(awk -v t0="$settle" -v p="$ring_period" '$1 > t0 + 2 * p { print; exit }' ck800_edges.txt)
[ -n "$ck_edge" ] || fail "the chain has no CK800 edge after its settle"

# transitions from the clock edge that starts FB to FB, and within 0.4 of a ring period
# before CK800, less the nets that the blocks before them drive
transitions chain.txt divider_nets.txt "$(awk -v t="$clock_edge" 'BEGIN { print t - 20e-12 }')" \
    "$(awk -v t="$fb_edge" 'BEGIN { print t + 20e-12 }')" | awk '$1 != "ckdiv_a"' > divider_events.txt
transitions chain.txt buffer_nets.txt "$(awk -v t="$ck_edge" -v p="$ring_period" 'BEGIN { print t - 0.4 * p }')" \
    "$(awk -v t="$ck_edge" 'BEGIN { print t + 20e-12 }')" | awk '$1 != "p2_a" && $1 != "n2_a" && $1 != "ib_buf_a"' > buffer_events.txt
divider_count=$(wc -l < divider_events.txt)
buffer_count=$(wc -l < buffer_events.txt)
(( divider_count > 3 && buffer_count > 3 )) || fail "too few transitions before FB ($divider_count) or CK800 ($buffer_count)"

# copies of the divider and of the CK800 buffer, one for each transition, beside an unkicked
# one, started from the chain's own levels and driven by the chain's own clock and ring
# waveforms, so that each kicked copy's edge is read against the unkicked one in the same
# time steps; each copy is kicked once, on its own net. One more buffer copy has its bias
# line 1 mV higher, for the delay's sensitivity to IB_BUF.
divider_start=$(awk -v t="$clock_edge" -v p="$ring_period" 'BEGIN { printf "%.9e", t - 1.5 * p }')
divider_stop=$(awk -v t="$fb_edge" -v s="$divider_start" 'BEGIN { printf "%.6e", t - s + 0.3e-9 }')
chain_levels "$divider_start" divider_nets.txt > divider_start_levels.txt
{
    echo "* divider copies kicked against an unkicked one"
    echo "$models"
    echo ".include $netlist"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vclock ckdiv 0 $(replay ckdiv_a "$divider_start" "$(awk -v t="$fb_edge" 'BEGIN { print t + 0.5e-9 }')")"
    for ((k = 0; k <= divider_count; k++)); do
        echo "xdiv_a_$k ckdiv fb_a_$k fbq_a_$k q4_a_$k vdd 0 div16"
        echo "cfb_$k fb_a_$k 0 10f"
        echo "cfbq_$k fbq_a_$k 0 5f"
        echo "cq4_$k q4_a_$k 0 5f"
        while read -r name level; do
            [ "$name" = ckdiv_a ] || echo ".ic v($(copy_net "$name" xdiv_a "$k"))=$level"
        done < divider_start_levels.txt
    done
    copy_kicks divider_events.txt "$divider_start" xdiv_a "$divider_stop" divider_kicks.txt \
        "$(for ((k = 0; k <= divider_count; k++)); do printf 'v(fb_a_%d) ' "$k"; done)"
} > divider_kicks.sp

buffer_start=$(awk -v t="$ck_edge" -v p="$ring_period" 'BEGIN { printf "%.9e", t - 1.5 * p }')
buffer_stop=$(awk -v t="$ck_edge" -v s="$buffer_start" 'BEGIN { printf "%.6e", t - s + 0.3e-9 }')
chain_levels "$buffer_start" buffer_nets.txt > buffer_start_levels.txt
ib_level=$(awk -v at="$buffer_start" 'NR == 1 { for (i = 2; i <= NF; i++) if ($i == "v(ib_buf_a)") c = i; next } $1 >= at { print $c; exit }' chain.txt)
[ -n "$ib_level" ] || fail "chain.txt has no IB_BUF level"
{
    echo "* CK800 buffer copies kicked against an unkicked one"
    echo "$models"
    echo ".include $netlist"
    echo
    echo "vdd vdd 0 {vdd}"
    echo "vinp inp 0 $(replay p2_a "$buffer_start" "$(awk -v t="$ck_edge" 'BEGIN { print t + 0.5e-9 }')")"
    echo "vinn inn 0 $(replay n2_a "$buffer_start" "$(awk -v t="$ck_edge" 'BEGIN { print t + 0.5e-9 }')")"
    echo "vib ib 0 $ib_level"
    echo "vib_step ib_step 0 $(awk -v v="$ib_level" 'BEGIN { printf "%.6f", v + 1e-3 }')"
    for ((k = 0; k <= buffer_count + 1; k++)); do
        if (( k <= buffer_count )); then echo "xbufout_a_$k inp inn ck800_a_$k ib vdd 0 buf"; else echo "xbufout_a_$k inp inn ck800_a_$k ib_step vdd 0 buf"; fi
        echo "cconverter_$k ck800_a_$k 0 100f"
        while read -r name level; do
            case $name in p2_a | n2_a | ib_buf_a) ;; *) echo ".ic v($(copy_net "$name" xbufout_a "$k"))=$level" ;; esac
        done < buffer_start_levels.txt
    done
    copy_kicks buffer_events.txt "$buffer_start" xbufout_a "$buffer_stop" buffer_kicks.txt \
        "$(for ((k = 0; k <= buffer_count + 1; k++)); do printf 'v(ck800_a_%d) ' "$k"; done)"
} > buffer_kicks.sp
timed simulate divider_kicks.sp
timed simulate buffer_kicks.sp

# shift of each kicked copy's edge against the unkicked copy's, per charge
edge_shifts() {
    local record=$1 vector=$2 count=$3 at=$4 k
    for ((k = 0; k <= count; k++)); do
        crossings "$record" "v(${vector}_$k)" "$half" 1 | awk -v at="$at" -v p="$ring_period" \
            'BEGIN { best = -1 } { d = ($1 - at) ^ 2; if (best < 0 || d < best) { best = d; t = $1 } } END { if (best < 0 || best > (0.25 * p) ^ 2) exit 1; print t }' \
            || fail "copy $k has no edge near $at s in $record"
    done | awk -v q="$kick_charge" -v p="$ring_period" -v record="$record" '
        NR == 1 { reference = $1; next }
        { shift = $1 - reference
          if (shift * shift > (0.1 * p) ^ 2) { print "edge jitter: kick " NR - 1 " moved its edge by " shift " s in " record > "/dev/stderr"; exit 1 }
          printf "%d %.6e\n", NR - 1, shift / q }'
}
edge_shifts divider_kicks.txt fb_a "$divider_count" "$(awk -v t="$fb_edge" -v s="$divider_start" 'BEGIN { print t - s }')" > divider_gammas.txt
edge_shifts buffer_kicks.txt ck800_a "$((buffer_count + 1))" "$(awk -v t="$ck_edge" -v s="$buffer_start" 'BEGIN { print t - s }')" > buffer_shifts.txt
head -n "$buffer_count" buffer_shifts.txt > buffer_gammas.txt
ib_sensitivity=$(awk -v n="$((buffer_count + 1))" -v q="$kick_charge" '$1 == n { printf "%.6e", $2 * q / 1e-3 }' buffer_shifts.txt)
[ -n "$ib_sensitivity" ] || fail "no delay step of the buffer with its bias line raised"

# noise of the bias line IB_BUF with both buffers on it, inputs held apart
cat > ib_noise.sp <<EOF
* noise of IB_BUF
$models
.include $netlist

vdd vdd 0 {vdd}
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1k
xbias vdd ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
cib_cp ib_cp 0 10f
cib_cmp ib_cmp 0 10f
xload_ib_vco ib_vco ib_vco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
vhigh high 0 0.8
vlow low 0 0.4
xbufout high low ck800 ib_buf vdd 0 buf
xbufdiv high low ckdiv ib_buf vdd 0 buf
.option rshunt=1e12

.control
$(output_settings)
noise v(ib_buf) vnoise dec 10 1e3 1e8
setplot previous
wrdata ib_noise.txt onoise_spectrum
.endc
.end
EOF

# PFD copies, each with its pump at the operating VC, REF through a source impedance with
# real edges and FB as the chain's divider gave it, period after period; the copies' pumps
# share one reference current, since only their inputs load the PFD. The first reference
# period settles the precharged nodes, and each copy is kicked once in the second. The figure
# is the change of the up pulse's width less the down pulse's against the unkicked copy.
# With the pump's flat loops the operating point found none unless the precharged
# nodes start high, as in the other PFD decks.
# The unkicked record, whose levels the noise is taken at, runs at a 5 ps step; the shifts
# read the same at 20, 50 and 100 ps, but the levels along the slow reset did not.
fb_period=$(awk -v p="$ring_period" 'BEGIN { printf "%.9e", 16 * p }')
fb_start=$(awk -v t="$fb_edge" -v f="$fb_period" 'BEGIN { printf "%.9e", t - f / 2 }')
fb_source=$(replay fb_a "$fb_start" "$(awk -v t="$fb_start" -v f="$fb_period" 'BEGIN { print t + f }')" "$fb_period")
# REF edges with the FB edges, the first a half FB period in
ref_edge=$(awk -v f="$fb_period" 'BEGIN { printf "%.6e", f / 2 }')
pfd_edge=$(awk -v t="$ref_edge" -v f="$fb_period" 'BEGIN { printf "%.6e", t + f }')
pfd_stop=$(awk -v t="$pfd_edge" -v f="$fb_period" 'BEGIN { printf "%.6e", t + 0.45 * f }')
pfd_deck() {
    local title=$1 copies=$2 kicks=$3 vectors=$4 most=$5 k
    cat <<EOF
* $title
$models
.include $netlist

vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
cib_vco ib_vco 0 10f
cib_buf ib_buf 0 10f
cib_cmp ib_cmp 0 10f
vref ref_source 0 pulse(0 {vdd} $(awk -v t="$ref_edge" -v f="$fb_period" 'BEGIN { printf "%.6e 100p 100p %.6e %.6e", t - 50e-12, f / 2 - 100e-12, f }'))
vfb fb 0 $fb_source
vhold vc_pump 0 $vc
EOF
    for ((k = 0; k <= copies; k++)); do
        echo "rref_$k ref_source ref_$k 200"
        echo "cref_$k ref_$k 0 10f"
        echo "xpfd_$k ref_$k fb ru_$k rd_$k up_$k dn_$k vdd 0 pfd"
        echo "xcp_$k up_$k dn_$k en ib_cp vc_pump ru_$k rd_$k vdd 0 cp"
        echo ".ic v(xpfd_$k.u1)={vdd} v(xpfd_$k.d1)={vdd} v(xpfd_$k.u2)={vdd} v(xpfd_$k.d2)={vdd}"
    done
    cat "$kicks"
    cat <<EOF
.option method=trap rshunt=1e12

.control
$(output_settings)
tran 1p $pfd_stop 0 $most
wrdata $title.txt $vectors
.endc
.end
EOF
}

flatten pfd xpfd_0 "ref_0 fb ru_0 rd_0 up_0 dn_0 vdd 0" > pfd_flat.txt
awk '$1 == "net" { print $2 }' pfd_flat.txt > pfd_nets.txt
awk '$1 == "device" { print $2, $3, $4 }' pfd_flat.txt > pfd_devices.txt
: > no_kicks.txt
pfd_deck pfd_edges 0 no_kicks.txt "$(awk '{ printf "v(%s) ", $1 }' pfd_nets.txt)" 5e-12 > pfd_edges.sp
timed simulate pfd_edges.sp
transitions pfd_edges.txt pfd_nets.txt "$(awk -v t="$pfd_edge" 'BEGIN { print t - 0.1e-9 }')" \
    "$(awk -v t="$pfd_edge" -v f="$fb_period" 'BEGIN { print t + 0.4 * f }')" | awk '$1 != "ref_0" && $1 != "fb" && $1 != "ru_0" && $1 != "rd_0"' > pfd_events.txt
pfd_count=$(wc -l < pfd_events.txt)
(( pfd_count > 3 )) || fail "too few PFD transitions ($pfd_count)"
awk '{ print NR, $1, ($2 + $3) / 2 }' pfd_events.txt | while read -r number name at; do
    echo "ikick$number 0 $(sed "s/^xpfd_0\./xpfd_$number./; s/_0\$/_$number/" <<< "$name") $(kick_pulse "$at")"
done > pfd_kick_sources.txt
pfd_deck pfd_kicks "$pfd_count" pfd_kick_sources.txt \
    "$(for ((k = 0; k <= pfd_count; k++)); do printf 'v(up_%d) v(dn_%d) ' "$k" "$k"; done)" 100e-12 > pfd_kicks.sp
timed simulate pfd_kicks.sp
# the time an output is high from its rise near the reference edge
pulse_width() {
    awk -v at="$2" -v f="$fb_period" 'FILENAME == ARGV[1] { if (($1 - at) ^ 2 < (0.25 * f) ^ 2) rise = $1; next }
        rise != "" && $1 > rise { printf "%.9e\n", $1 - rise; found = 1; exit }
        END { exit !found }' <(crossings pfd_kicks.txt "v($1)" "$half" 1) <(crossings pfd_kicks.txt "v($1)" "$half" 0)
}
for ((k = 0; k <= pfd_count; k++)); do
    up_width=$(pulse_width "up_$k" "$pfd_edge") || fail "copy $k of the PFD has no up pulse at $pfd_edge s"
    dn_width=$(pulse_width "dn_$k" "$pfd_edge") || fail "copy $k of the PFD has no down pulse at $pfd_edge s"
    awk -v u="$up_width" -v d="$dn_width" 'BEGIN { printf "%.9e\n", u - d }'
done | awk -v q="$kick_charge" 'NR == 1 { reference = $1; next } { printf "%d %.6e\n", NR - 1, ($1 - reference) / q }' > pfd_gammas.txt
[ "$(wc -l < pfd_gammas.txt)" -eq "$pfd_count" ] || fail "the PFD's pulses do not pair with its kicks"

# points, levels and the noise decks
edge_points divider_events.txt divider_gammas.txt > divider_points.txt
edge_points buffer_events.txt buffer_gammas.txt > buffer_points.txt
edge_points pfd_events.txt pfd_gammas.txt > pfd_points.txt
point_levels divider_points.txt chain.txt divider_nets.txt > divider_levels.txt
point_levels buffer_points.txt chain.txt buffer_nets.txt > buffer_levels.txt
point_levels pfd_points.txt pfd_edges.txt pfd_nets.txt > pfd_levels.txt
noise_deck divider "xdiv_a ckdiv_a fb_a fbq_a q4_a vdd 0 div16" divider_points.txt divider_levels.txt divider_nets.txt divider_devices.txt "$ring_hz" > divider_noise.sp
noise_deck buffer "xbufout_a p2_a n2_a ck800_a ib_buf_a vdd 0 buf" buffer_points.txt buffer_levels.txt buffer_nets.txt buffer_devices.txt "$ring_hz" > buffer_noise.sp
noise_deck pfd "xpfd_0 ref_0 fb ru_0 rd_0 up_0 dn_0 vdd 0 pfd" pfd_points.txt pfd_levels.txt pfd_nets.txt pfd_devices.txt "$ring_hz" > pfd_noise.sp
timed simulate divider_noise.sp
timed simulate buffer_noise.sp
timed simulate pfd_noise.sp
timed simulate ib_noise.sp

edge_spectrum divider divider_points.txt divider_devices.txt "$ref_hz" > edge_divider.txt
edge_spectrum pfd pfd_points.txt pfd_devices.txt "$ref_hz" > edge_pfd.txt
edge_spectrum buffer buffer_points.txt buffer_devices.txt "$ring_hz" > edge_buffer_out.txt
edge_spectrum buffer buffer_points.txt buffer_devices.txt "$ref_hz" > edge_buffer_div.txt 2> /dev/null

# the bias line's noise as delay of both buffers, in s^2/Hz
awk -v k="$ib_sensitivity" 'NR > 1 { printf "%.6e %.6e\n", $1, (k * $2) ^ 2 }' ib_noise.txt > edge_bias_buffers.txt
[ "$(wc -l < edge_bias_buffers.txt)" -eq 51 ] || fail "ib_noise.txt has not 51 rows"
echo "edge jitter: CK800 delay moves $(awk -v k="$ib_sensitivity" 'BEGIN { printf "%.3f", k * 1e9 }') ps for 1 mV on IB_BUF" >&2
echo "edge jitter: $divider_count divider, $buffer_count buffer and $pfd_count PFD transitions kicked" >&2
