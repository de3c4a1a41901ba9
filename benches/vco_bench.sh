#!/usr/bin/env bash
# vco, both buffers and the divider over all 64 bands at one corner and temperature, fed by the bias block
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/build/bin/meas

[ -x "$meas" ] || { echo "vco bench: $meas is missing, run make meas" >&2; exit 1; }
mkdir -p "$work"
cd "$work"

vlo=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.3 * v }')
vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.5 * v }')
vhi=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.7 * v }')
half=$vmid

# ring, buffers, divider and loads, with the bias block as the only source of IB_VCO and IB_BUF
circuit() {
    cat <<EOF
.include $header
.include $netlist

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias

* the pump's and the comparator's input diodes, and the ladder's wire
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2
CLVLO VLO 0 20f
CLVMID VMID 0 30f
CLVHI VHI 0 20f

* band bits from the logic through 200 ohm with 100 ps edges
$(for bit in 5 4 3 2 1 0; do echo "RB$bit SB$bit B$bit 200"; done)

* control through about 2 kohm, like the pump into the filter
XRSTAIR STAIR VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFOUT P2 N2 CK800 IB_BUF VDD 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDD 0 buf
XDIV CKDIV FB FBQ Q4 VDD 0 div16

* converter clock input and the divider's loads
Cconverter CK800 0 100f
CFB FB 0 10f
CFBQ FBQ 0 10f
CQ4 Q4 0 10f

* unbalanced start so the ring never waits on numerical noise
.ic v(P1)=$vdd v(N1)=0

* a 1 Tohm shunt on every node lets the operating point converge at ss below 125 C,
* where the divider's floating TSPC nodes defeat gmin and source stepping
.option method=trap rshunt=1e12 klu
EOF
}

bench="vco bench"
source "$root/benches/ring_simulate.sh"

# ngspice writes the last time point twice
strictly_rising() {
    awk 'NR == 1 { print; next } NR == 2 || $1 + 0 > last { print; last = $1 + 0 }' "$1" > "$1.tmp"
    mv "$1.tmp" "$1"
}

edges() {
    # rising crossings in ns, one a line
    "$meas" edges "$@" | awk '$1 == "edge" { print $2 } $1 == "edges" { found = 1 } END { exit !found }'
}

# ring crossings of either sign in ns, one a line
crossings() {
    { edges "$1" ring 0 "$2" 0; edges "$1" nring 0 "$2" 0; } | sort -g
}

# frequency over five cycles from the first crossing after the settling time
level_frequency() {
    awk -v t0="$2" -v t1="$3" -v settle="$4" '$1 >= t0 + settle && $1 <= t1 { edge[++n] = $1 }
        END {
            if (n < 11) { printf "vco bench: %d ring crossings between %s and %s ns\n", n, t0 + settle, t1 > "/dev/stderr"; exit 1 }
            printf "%.6f %.6f %.6f\n", 5e3 / (edge[11] - edge[1]), edge[1], edge[11]
        }' "$1"
}

# the extreme bands at both ends of the window, for the length of every level
# Band 0 runs at VLO and VHI, then all bits rise and band 63 runs at VHI and VLO.
# Band 63 settles 10 ns, since at slow transistors with fast passives it read 5.6 %
# fast 3 ns after every bit turned on.
{
    echo "vco bench, extreme bands"
    circuit
    for bit in 5 4 3 2 1 0; do echo "VB$bit SB$bit 0 PWL(0 0 22n 0 22.1n $vdd)"; done
    echo "VSTAIR STAIR 0 PWL(0 $vlo 12n $vlo 12.1n $vhi 47n $vhi 47.1n $vlo)"
    cat <<EOF
.control
set wr_singlescale
set wr_vecnames
save p2 n2
tran 10p 77n 0 12p
let ring = v(p2) - v(n2)
let nring = -ring
wrdata probe.txt ring nring
.endc
.end
EOF
} > probe.sp
simulate probe.sp
strictly_rising probe.txt
crossings probe.txt 77n > probe_edges.txt
line=$(level_frequency probe_edges.txt 0 12 3)
f0_lo=${line%% *}
line=$(level_frequency probe_edges.txt 12 22 3)
f0_hi=${line%% *}
line=$(level_frequency probe_edges.txt 22 47 10)
f63_hi=${line%% *}
line=$(level_frequency probe_edges.txt 47 77 10)
f63_lo=${line%% *}
echo "band 0: $f0_lo MHz at VLO, $f0_hi MHz at VHI; band 63: $f63_lo MHz at VLO, $f63_hi MHz at VHI"

# all bands in two transients, the fast half of the bank (B5 low) and the slow
# half, with band bits and control stepped by PWL sources
# Each half takes its own time step, a 35th of its fastest period, because the
# bands' periods span 2.4 to 1. In each half the control stays at VLO, then VMID,
# then VHI while the bands pass in the complement of a Gray code of the low five
# bits, so that each band change moves one bit. Each pass starts and ends where
# every switch of the half but one is on, and the control steps there. A switch node
# that a bit leaves is clamped back up over several nanoseconds, so such a level
# settles for 8 ns, or -0.1 + 2.6 log2(1 + u) ns where that is longer (u the
# capacitance turned off, in units of bit 0), and at least two periods, and a step
# of the control settles for 8 ns while the ring's bias follows it. The ring's
# periods are taken as linear in its code between the extreme bands, and a level
# lasts its settling plus 1.15 times five and a half periods, since its first
# crossing may come up to half a period after the settling and a band can run up to
# a tenth slower than that line (band 30 at VMID at ff and 125 C). The slow half starts in
# band 63 at VLO and the fast half in band 31 at VLO, which settles for 40 ns from
# the operating point. The divider is counted over five FB periods after ten cycles
# in band 63 at VLO and in band 0 at VHI, and those bands are read at the end of the
# count.
awk -v f0lo="$f0_lo" -v f0hi="$f0_hi" -v f63lo="$f63_lo" -v f63hi="$f63_hi" '
function bit(value, b) { return int(value / 2 ^ b) % 2 }
function turned_off(from, to,   b, units) {
    units = 0
    for (b = 0; b < 6; b++) if (bit(from, b) && !bit(to, b)) units += 2 ^ b
    return units
}
function band_order(i,   b, gray) {
    gray = 0
    for (b = 0; b < 5; b++) if (bit(i, b) != bit(i, b + 1)) gray += 2 ^ b
    return 31 - gray
}
BEGIN {
    for (half = 0; half < 2; half++) {
        t = 0; previous = 32 * half + 31
        for (level = 0; level < 3; level++) {
            for (i = 0; i < 32; i++) {
                code = 32 * half + band_order(i)
                plo = (1e3 / f0lo) + (1e3 / f63lo - 1e3 / f0lo) * code / 63
                phi = (1e3 / f0hi) + (1e3 / f63hi - 1e3 / f0hi) * code / 63
                period = (level == 0) ? plo : (level == 2) ? phi : (plo + phi) / 2
                units = turned_off(previous, code)
                settle = (units > 0) ? -0.1 + 2.6 * log(1 + units) / log(2) : 0
                if (units > 0 && settle < 8) settle = 8
                if (settle < 2 * period) settle = 2 * period
                if (i == 0 && level > 0 && settle < 8) settle = 8
                if (i == 0 && level == 0) settle = 40
                span = settle + 1.15 * 5.5 * period + 0.05
                counted = 0
                if ((code == 63 && level == 0) || (code == 0 && level == 2)) {
                    counted = t + 10 * period
                    span = 1.03 * (10 + 5 * 16) * period
                    settle = span - 1.15 * 5.5 * period - 0.05
                }
                printf "%d %d %d %.4f %.4f %.4f %.4f\n", half, code, level, t, t + span, counted, settle
                t += span + 0.2
                previous = code
            }
        }
    }
}' > levels.txt

for part in 0 1; do
    awk -v part="$part" '$1 == part' levels.txt > "levels_$part.txt"
    sweep_ns=$(awk 'END { printf "%.1f", $5 + 1 }' "levels_$part.txt")
    step_ps=$(awk -v f0="$f0_hi" -v f63="$f63_hi" -v code=$((32 * part)) 'BEGIN {
        printf "%.2f", ((1e3 / f0) + (1e3 / f63 - 1e3 / f0) * code / 63) * 1e3 / 35
    }')
    {
        echo "vco bench, bands $((32 * part)) to $((32 * part + 31))"
        circuit
        awk -v vlo="$vlo" -v vmid="$vmid" -v vhi="$vhi" -v vdd="$vdd" '
        { code[NR] = $2; level[NR] = $3; start[NR] = $4; n = NR }
        END {
            volt[0] = vlo; volt[1] = vmid; volt[2] = vhi
            line = sprintf("VSTAIR STAIR 0 PWL(0 %s", volt[level[1]])
            for (i = 2; i <= n; i++) {
                if (level[i] == level[i - 1]) continue
                edge = start[i] - 0.2
                line = line sprintf(" %.4fn %s %.4fn %s", edge, volt[level[i - 1]], edge + 0.1, volt[level[i]])
            }
            print line ")"
            for (bit = 5; bit >= 0; bit--) {
                old = int(code[1] / 2 ^ bit) % 2; changes = 0
                line = sprintf("VB%d SB%d 0 PWL(0 %s", bit, bit, old * vdd)
                for (i = 2; i <= n; i++) {
                    now = int(code[i] / 2 ^ bit) % 2
                    if (now != old) {
                        edge = start[i] - 0.2
                        line = line sprintf(" %.4fn %s %.4fn %s", edge, old * vdd, edge + 0.1, now * vdd)
                        old = now
                        if (++changes % 6 == 0) line = line "\n+"
                    }
                }
                print line ")"
            }
        }' "levels_$part.txt"
        cat <<EOF
.control
set wr_singlescale
set wr_vecnames
save p2 n2 ck800 ckdiv fb
tran 10p ${sweep_ns}n 0 ${step_ps}p
let ring = v(p2) - v(n2)
let nring = -ring
wrdata sweep_$part.txt ring nring v(ck800) v(ckdiv) v(fb)
.endc
.end
EOF
    } > "sweep_$part.sp"
    simulate "sweep_$part.sp"
    strictly_rising "sweep_$part.txt"
    crossings "sweep_$part.txt" "${sweep_ns}n" > "sweep_${part}_edges.txt"
done

# divider count: every FB period in the window holds 16 rising CKDIV edges
divider_errors() {
    local file=$1 start=$2 stop=$3
    edges "$file" "v(ckdiv)" "${start}n" "${stop}n" "$half" > ck_edges.txt
    edges "$file" "v(fb)" "${start}n" "${stop}n" "$half" > fb_edges.txt
    awk 'NR == FNR { ck[++n] = $1; next } { fb[++m] = $1 }
        END {
            if (m < 5) { print "vco bench: fewer than four FB periods in the window" > "/dev/stderr"; print 1; exit }
            bad = 0
            for (i = 1; i < m; i++) {
                count = 0
                for (j = 1; j <= n; j++) if (ck[j] >= fb[i] && ck[j] < fb[i + 1]) count++
                if (count != 16) bad = 1
            }
            print bad
        }' ck_edges.txt fb_edges.txt
}

div_errors=0
while read -r part code level _ t1 counted _; do
    if { [ "$code" -eq 0 ] && [ "$level" -eq 2 ]; } || { [ "$code" -eq 63 ] && [ "$level" -eq 0 ]; }; then
        errors=$(divider_errors "sweep_$part.txt" "$counted" "$t1")
        div_errors=$((div_errors + errors))
    fi
done < levels.txt

# frequency of each level, then VLO, VMID and VHI of each band on one line
while read -r part code level t0 t1 _ settle; do
    line=$(level_frequency "sweep_${part}_edges.txt" "$t0" "$t1" "$settle")
    echo "$code $level $line"
done < levels.txt > level_freqs.txt
awk '{ f[$1, $2] = $3; a[$1, $2] = $4; b[$1, $2] = $5 }
    END {
        for (code = 0; code < 64; code++)
            printf "%d %s %s %s %s %s %s %s %s %s\n", code, f[code, 0], f[code, 1], f[code, 2],
                a[code, 0], b[code, 0], a[code, 1], b[code, 1], a[code, 2], b[code, 2]
    }' level_freqs.txt > bands.txt

# the operating point nearest 800 MHz for the duty of CK800
read -r duty_code duty_t0 duty_t1 <<< "$(awk '{
    for (i = 0; i < 3; i++) {
        d = $(2 + i) - 800; if (d < 0) d = -d
        if (best == "" || d < best) { best = d; code = $1; t0 = $(5 + 2 * i); t1 = $(6 + 2 * i) }
    }
} END { print code, t0, t1 }' bands.txt)"
duty=$("$meas" duty "sweep_$((duty_code / 32)).txt" "v(ck800)" "${duty_t0}n" "${duty_t1}n" "$half" | awk '$1 == "duty_pct" { print $3 }')
[ -n "$duty" ] || { echo "vco bench: no duty figure" >&2; exit 1; }

echo "band  f_vlo_mhz  f_vmid_mhz  f_vhi_mhz"
awk '{ printf "%4d  %9.1f  %10.1f  %9.1f\n", $1, $2, $3, $4 }' bands.txt

# cover, overlap, steps, gain at 800 MHz
# A band covers its range between the VLO and VHI frequencies. Steps are taken at
# VMID as a share of the slower band of each pair, and are positive when a higher
# code runs slower, so a step the wrong way shows as negative. The gain at 800 MHz
# is the slope of the half window that holds it.
awk -v duty="$duty" -v errors="$div_errors" -v window="$(awk -v a="$vlo" -v b="$vmid" 'BEGIN { print b - a }')" '
{
    n = $1; flo[n] = $2; fmid[n] = $3; fhi[n] = $4
    lo[n] = ($2 < $4 ? $2 : $4); hi[n] = ($2 < $4 ? $4 : $2); last = n
}
END {
    overlap = ""; step_max = ""; step_min = ""
    for (n = 0; n < last; n++) {
        o = (hi[n] < hi[n + 1] ? hi[n] : hi[n + 1]) - (lo[n] > lo[n + 1] ? lo[n] : lo[n + 1])
        if (overlap == "" || o < overlap) overlap = o
        s = 100 * (fmid[n] - fmid[n + 1]) / fmid[n + 1]
        if (step_max == "" || s > step_max) step_max = s
        if (step_min == "" || s < step_min) step_min = s
    }

    # grow the covered range outward from 800 MHz over the union of the bands
    cover_lo = 800; cover_hi = 800; inside = 0
    for (n = 0; n <= last; n++) if (lo[n] <= 800 && hi[n] >= 800) inside = 1
    if (inside) {
        do {
            grown = 0
            for (n = 0; n <= last; n++) {
                if (hi[n] >= cover_lo && lo[n] <= cover_hi) {
                    if (lo[n] < cover_lo) { cover_lo = lo[n]; grown = 1 }
                    if (hi[n] > cover_hi) { cover_hi = hi[n]; grown = 1 }
                }
            }
        } while (grown)
    } else {
        print "800 MHz lies in no band"
    }

    kmin = ""; kmax = ""
    for (n = 0; n <= last; n++) {
        k = ""
        if ((flo[n] - 800) * (fmid[n] - 800) <= 0) k = (fmid[n] - flo[n]) / window
        else if ((fmid[n] - 800) * (fhi[n] - 800) <= 0) k = (fhi[n] - fmid[n]) / window
        if (k == "") continue
        printf "band %d holds 800 MHz, gain %.1f MHz/V\n", n, k
        if (kmin == "" || k < kmin) kmin = k
        if (kmax == "" || k > kmax) kmax = k
    }

    printf "cover_lo_mhz = %.2f\n", cover_lo
    printf "cover_hi_mhz = %.2f\n", cover_hi
    printf "overlap_min_mhz = %.2f\n", overlap
    printf "step_max_pct = %.3f\n", step_max
    printf "step_min_pct = %.3f\n", step_min
    printf "div_errors = %d\n", errors
    printf "duty_pct = %.2f\n", duty
    if (kmin != "") {
        printf "kvco_min_mhz_per_v = %.1f\n", kmin
        printf "kvco_max_mhz_per_v = %.1f\n", kmax
    }
    printf "fast_vhi_mhz = %.2f\n", fhi[0]
}' bands.txt
echo "wall time of this point: $SECONDS s"
