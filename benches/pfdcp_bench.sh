#!/usr/bin/env bash
# pfd and pump into the filter at VLO, VMID and VHI for one mismatch sample, with the ring's gain
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
meas=$root/build/bin/meas

[ -x "$meas" ] || { echo "pfdcp bench: $meas is missing, run make meas" >&2; exit 1; }
mkdir -p "$work"
cd "$work"

half=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.5 * v }')
ref_hz=50e6
ref_period_ns=20
first_edge_ns=5
probe_ps=100
lead_ns=3

# ngspice's notes go to a second file: a note written to a shared log split a printed line
# at a buffer boundary ("i" + notes + "dle_vmid = ...") in one ff sample
simulate() {
    local deck=$1 log=${1%.sp}.log notes=${1%.sp}.notes
    if ! ngspice -b "$deck" > "$log" 2> "$notes" \
        || grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|doAnalyses|non-existent' "$log" "$notes"; then
        echo "pfdcp bench: ngspice failed on $deck" >&2
        grep -hE 'rror|aborted|too small' "$log" "$notes" | awk 'NR <= 5' >&2
        exit 1
    fi
}

# Shunts of 1 Gohm on every node, about 1 nA each, bring the divider's floating nodes to
# an operating point. With 1 Tohm ones one tt mismatch sample found none and two ff
# samples stalled in the transient operating point. A ring deck that still finds none
# runs again without shunts, then with 1 Tohm ones.
ring_converged() {
    local deck=$1
    ngspice -b "$deck" > "${deck%.sp}.log" 2>&1 \
        && ! grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|doAnalyses|non-existent' "${deck%.sp}.log" \
        && return 0
    grep -q 'operating point could not be simulated' "${deck%.sp}.log" && return 1
    echo "pfdcp bench: ngspice failed on $deck" >&2
    grep -E 'rror|aborted|too small' "${deck%.sp}.log" | awk 'NR <= 5' >&2
    exit 1
}

simulate_ring() {
    local deck=$1
    ring_converged "$deck" && return 0
    echo "$deck: no operating point with the shunts, run again without them"
    sed 's/^\.option method=trap rshunt=1e9$/.option method=trap/' "$deck" > "${deck%.sp}_noshunt.sp"
    ring_converged "${deck%.sp}_noshunt.sp" && return 0
    echo "$deck: no operating point without the shunts, run again with 1 Tohm ones"
    sed 's/^\.option method=trap rshunt=1e9$/.option method=trap rshunt=1e12/' "$deck" > "${deck%.sp}_teraohm.sp"
    simulate "${deck%.sp}_teraohm.sp"
}

# value of "name = number" in a log; a missing or failed measure is an error
logged() {
    local log=$1 name=$2 value
    value=$(awk -v n="$name" '$1 == n && $2 == "=" { v = $3 } END { if (v != "") print v }' "$log")
    [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "pfdcp bench: no $name in $log" >&2; return 1; }
    echo "$value"
}

# pwl of a clock with 100 ps edges, rising edges crossing mid-supply at the given times (ns)
clock_pwl() {
    awk -v v="$vdd" -v per="$ref_period_ns" -v list="$*" 'BEGIN {
        n = split(list, edge, " ")
        printf "pwl(0 0"
        for (i = 1; i <= n; i++)
            printf " %.4fn 0 %.4fn %g %.4fn %g %.4fn 0", edge[i] - 0.05, edge[i] + 0.05, v, edge[i] + per / 2 - 0.05, v, edge[i] + per / 2 + 0.05
        printf ")"
    }'
}

# rising edges of the feedback clock for phase offsets given cycle by cycle (ps, REF ahead when positive)
feedback_edges() {
    local cycle=0 phase
    for phase in "$@"; do
        awk -v t="$first_edge_ns" -v per="$ref_period_ns" -v k="$cycle" -v p="$phase" \
            'BEGIN { printf "%.4f ", t + k * per + p / 1000 }'
        cycle=$((cycle + 1))
    done
}

# control lines that time one mirror's turn-on from its pump input edge: the time
# constant from the 50 and 90 % points of the output current, and the time to 98 %
turn_on() {
    local side=$1 direction=$2 after=$3 settled=$4 share
    echo "meas tran ${side}edge when v($side)=$half rise=1 td=$after"
    echo "meas tran ${side}final find i(VPROBE) at=$settled"
    for share in 50 90 98; do
        echo "let level = 0.$share * ${side}final"
        echo "meas tran $side$share when i(VPROBE)=\$&level $direction=1 td=\$&${side}edge"
    done
    echo "let tau_$side = (${side}90 - ${side}50) / ln(5)"
    echo "let on_$side = ${side}98 - ${side}edge"
}

# title, models, cells, supplies and the bias block of every deck
deck_head() {
    cat <<EOF
$1
.include $header
.include $netlist

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
EOF
}

# the pump at one level of the window
# The first transient runs two cycles with FB early, one with FB late, and two long leads
# for the mirrors' turn-on. The second runs at the offset where the charge per cycle
# crossed zero and records the control ripple there. Both run in one ngspice process, so
# the sample's mismatch stays the same.
pump_deck() {
    local name=$1 level=$2 phases stop1 cycles2 ref_edges
    phases="-$probe_ps -$probe_ps $probe_ps $((lead_ns * 1000)) -$((lead_ns * 1000))"
    stop1=87
    ref_edges=$(awk -v t="$first_edge_ns" -v per="$ref_period_ns" 'BEGIN { for (k = 0; k < 7; k++) printf "%.4f ", t + k * per }')
    cycles2=3
    deck_head "pfdcp pump at $name"
    cat <<EOF
VHOLD HOLD 0 0

* each bias output into the stage it feeds
VSENSE IB_CP IB_PUMP 0
XMVCOIB IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB1 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB2 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XWCOMP VINT VLO VHI IB_CMP WLO WHI VDD 0 wcomp
CWLO WLO 0 5f
CWHI WHI 0 5f

* reference and feedback through about 1 kohm, with 100 ps edges
VREF REFSRC 0 $(clock_pwl $ref_edges)
XRREF REFSRC REF 0 rppd w=1u l=3.6u b=0
VFB FBSRC 0 $(clock_pwl $(feedback_edges $phases))
XRFB FBSRC FB 0 rppd w=1u l=3.6u b=0

XPFD REF FB RU RD UP DN VDD 0 pfd
XCP UP DN EN IB_PUMP VCP RU RD VDD 0 cp
VPROBE VCP VC 0
XLF VC VINT HOLD VMID 0 lf

* The ring's control input is a copy of its voltage-to-current branch. The oscillating
* ring itself triples the run time and moved the charge per cycle by 0.01 fC at tt.
XMVCLOAD VCLOADD VC VCLOADS 0 sg13_lv_nmos w=40u l=0.5u ng=4
XRVCLOAD VCLOADS 0 0 rppd w=1u l=28u b=0
XMVCLOADP VCLOADD VCLOADD VDD VDD sg13_lv_pmos w=32u l=0.26u ng=8

* filter at the level, and the detector's dynamic nodes precharged with both outputs low
.ic v(VC)=$level v(VINT)=$level v(xpfd.u1)={vdd} v(xpfd.d1)={vdd} v(xpfd.u2)={vdd} v(xpfd.d2)={vdd}

* The tight reltol lets the step grow to 100 ps between pulses. With the default the
* charge per cycle scattered by 2 fC, 40 ps of phase.
.option method=trap rshunt=1e12 reltol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p ${stop1}n 0 100p
meas tran pbias find v(xcp.pb) at=1n
meas tran vcstart find v(VC) at=1n
meas tran ipump avg i(VSENSE) from=24n to=44n
meas tran qlow integ i(VPROBE) from=24n to=44n
meas tran qhigh integ i(VPROBE) from=44n to=64n
EOF
    echo
    echo "* turn-on of each mirror alone, after the last edge that starts it"
    turn_on up rise 64n "$((65 + lead_ns - 1)).9n"
    turn_on dn fall 80n 84.9n
    echo "print tau_up tau_dn on_up on_dn upfinal dnfinal"
    cat <<EOF

* offset where the charge per cycle crosses zero
let gain = (qhigh - qlow) / (2 * ${probe_ps}e-12)
let offset = ${probe_ps}e-12 * (qhigh + qlow) / (qlow - qhigh)
print gain offset qlow qhigh pbias ipump vcstart
EOF
    # feedback edges of the second transient, all at the offset
    local k
    echo "let ramp = 0.05e-9"
    echo "let half = $((ref_period_ns / 2))e-9"
    for ((k = 0; k < cycles2; k++)); do
        echo "let e$k = ${first_edge_ns}e-9 + $k * ${ref_period_ns}e-9 + offset"
        echo "let a$k = e$k - ramp"
        echo "let b$k = e$k + ramp"
        echo "let c$k = e$k + half - ramp"
        echo "let d$k = e$k + half + ramp"
    done
    printf 'alter @VFB[pwl] = [ 0 0'
    for ((k = 0; k < cycles2; k++)); do
        printf ' $&a%d 0 $&b%d %s $&c%d %s $&d%d 0' "$k" "$k" "$vdd" "$k" "$vdd" "$k"
    done
    echo ' ]'
    cat <<EOF
tran 10p 65n 0 100p
meas tran pbias2 find v(xcp.pb) at=1n
meas tran qrest integ i(VPROBE) from=24n to=64n
meas tran upwidth trig v(up) val=$half td=44n rise=1 targ v(up) val=$half td=44n fall=1
meas tran dnwidth trig v(dn) val=$half td=44n rise=1 targ v(dn) val=$half td=44n fall=1
meas tran upend when v(up)=$half fall=1 td=44n
meas tran dnend when v(dn)=$half fall=1 td=44n
let residual = qrest / 2
let overlap = (upwidth + dnwidth) / 2
let ends = upend - dnend
print residual overlap ends pbias2
wrdata ripple_$name.txt v(vc)
.endc
.end
EOF
}

# VC at a level of the window
level_of() {
    local fraction
    case $1 in
        vlo) fraction=0.3 ;;
        vmid) fraction=0.5 ;;
        vhi) fraction=0.7 ;;
    esac
    awk -v v="$vdd" -v f="$fraction" 'BEGIN { printf "%.4f", f * v }'
}

# idle current into VC, with both outputs off and VC held at each level
{
    deck_head "pfdcp idle pump"
    cat <<EOF
XMVCOIB IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB1 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB2 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XWCOMP VMID VLO VHI IB_CMP WLO WHI VDD 0 wcomp
XCP 0 0 EN IB_CP VCP RU RD VDD 0 cp
CRU RU 0 5f
CRD RD 0 5f
VLEVEL VCP 0 0
.option rshunt=1e12

.control
set num_threads=1
EOF
    for name in vlo vmid vhi; do
        echo "alter VLEVEL dc = $(level_of "$name")"
        echo "op"
        echo "let idle_$name = i(VLEVEL)"
        echo "print idle_$name"
    done
    echo ".endc"
    echo ".end"
} > idle.sp
simulate idle.sp
idle_worst=
for name in vlo vmid vhi; do
    idle=$(logged idle.log "idle_$name")
    idle_worst=$(awk -v a="$idle" -v b="$idle_worst" 'BEGIN { x = a < 0 ? -a : a; print (b == "" || x > b) ? x : b }')
done

# pump at the three levels
spe_worst=
ripple_worst=
overlap_min=
margin_min=
ends_worst=
for name in vlo vmid vhi; do
    level=$(level_of "$name")
    pump_deck "$name" "$level" > "pump_$name.sp"
    simulate "pump_$name.sp"
    log=pump_$name.log

    gain=$(logged "$log" gain)
    offset=$(logged "$log" offset)
    residual=$(logged "$log" residual)
    overlap=$(logged "$log" overlap)
    ends=$(logged "$log" ends)
    on_up=$(logged "$log" on_up)
    on_dn=$(logged "$log" on_dn)
    idle=$(logged idle.log "idle_$name")
    pbias=$(logged "$log" pbias)
    pbias2=$(logged "$log" pbias2)
    vcstart=$(logged "$log" vcstart)

    # A transient operating point can drop the .ic and start VC near a rail.
    awk -v a="$vcstart" -v b="$level" 'BEGIN { d = a - b; exit !(d < 0.02 && d > -0.02) }' \
        || { echo "pfdcp bench: VC starts at $vcstart V at $name, not at $level V" >&2; exit 1; }
    ipump=$(logged "$log" ipump)

    # a charge slope far from the pump current means the sweep did not see both outputs work
    awk -v g="$gain" 'BEGIN { exit !(g > 20e-6 && g < 100e-6) }' \
        || { echo "pfdcp bench: charge per cycle rises by $gain C/s with phase at $name, not about 50 uA" >&2; exit 1; }
    # both transients must see the same mismatch draw
    awk -v a="$pbias" -v b="$pbias2" 'BEGIN { d = a - b; exit !(d < 1e-6 && d > -1e-6) }' \
        || { echo "pfdcp bench: the second transient at $name drew other devices" >&2; exit 1; }
    if [ -z "${sample_pbias:-}" ]; then
        sample_pbias=$pbias
    else
        awk -v a="$pbias" -v b="$sample_pbias" 'BEGIN { d = a - b; exit !(d < 1e-6 && d > -1e-6) }' \
            || { echo "pfdcp bench: the run at $name drew other devices than the first level" >&2; exit 1; }
    fi

    # one secant step from the offset, with the slope of the sweep
    spe=$(awk -v o="$offset" -v r="$residual" -v g="$gain" 'BEGIN { s = (o - r / g) * 1e12; printf "%.2f", s < 0 ? -s : s }')
    amplitude=$("$meas" spur "ripple_$name.txt" "v(vc)" 24n 64n "$ref_hz" 1 | awk '$1 == "ripple_v" && $2 == "=" { print $3 }')
    [ -n "$amplitude" ] || { echo "pfdcp bench: no ripple at $name" >&2; exit 1; }

    # the overlap must cover both mirrors' turn-on to 98 %
    margin=$(awk -v o="$overlap" -v u="$on_up" -v d="$on_dn" 'BEGIN { printf "%.1f", (o - (u > d ? u : d)) * 1e12 }')

    printf '%s: vc %s V, gain %.2f uA, offset %.2f ps, residual %.3f fC, spe %s ps, ripple %.4g mV, overlap %.1f ps, ib %.2f uA, end difference %.1f ps, on up %.1f ps, on dn %.1f ps, overlap - max(on) %s ps, idle current into VC %.2f nA\n' \
        "$name" "$level" "$(awk -v g="$gain" 'BEGIN { print g * 1e6 }')" "$(awk -v o="$offset" 'BEGIN { print o * 1e12 }')" \
        "$(awk -v r="$residual" 'BEGIN { print r * 1e15 }')" "$spe" "$(awk -v a="$amplitude" 'BEGIN { print a * 1e3 }')" \
        "$(awk -v o="$overlap" 'BEGIN { print o * 1e12 }')" "$(awk -v i="$ipump" 'BEGIN { print -i * 1e6 }')" \
        "$(awk -v e="$ends" 'BEGIN { print e * 1e12 }')" "$(awk -v t="$on_up" 'BEGIN { print t * 1e12 }')" \
        "$(awk -v t="$on_dn" 'BEGIN { print t * 1e12 }')" "$margin" "$(awk -v i="$idle" 'BEGIN { print i * 1e9 }')"

    spe_worst=$(awk -v a="$spe" -v b="$spe_worst" 'BEGIN { print (b == "" || a > b) ? a : b }')
    if [ -z "$ripple_worst" ] || awk -v a="$amplitude" -v b="$ripple_worst" 'BEGIN { exit !(a > b) }'; then
        ripple_worst=$amplitude
        ripple_level=$name
    fi
    overlap_min=$(awk -v a="$overlap" -v b="$overlap_min" 'BEGIN { print (b == "" || a < b) ? a : b }')
    margin_min=$(awk -v a="$margin" -v b="$margin_min" 'BEGIN { print (b == "" || a < b) ? a : b }')
    ends_worst=$(awk -v a="$ends" -v b="$ends_worst" 'BEGIN { x = a < 0 ? -a : a; print (b == "" || x > b) ? x : b }')
    if [ "$name" = vmid ]; then
        tau_up=$(logged "$log" tau_up)
        tau_dn=$(logged "$log" tau_dn)
        on_up_mid=$on_up
        on_dn_mid=$on_dn
    fi
done

echo "tau up $(awk -v t="$tau_up" 'BEGIN { printf "%.1f", t * 1e12 }') ps, tau dn $(awk -v t="$tau_dn" 'BEGIN { printf "%.1f", t * 1e12 }') ps at VMID, smallest overlap - max(on) $margin_min ps"
awk -v m="$margin_min" 'BEGIN { exit !(m >= 0) }' \
    || { echo "pfdcp bench: the overlap ends $margin_min ps before the slower mirror reaches 98 %" >&2; exit 1; }

# ring gain, from two short runs of the ring fed by the bias block and loaded as in the loop
# The first run times codes 0, 32 and 63 at VMID, one transient each, and picks the band
# nearest 800 MHz there from 1/f, which is close to linear in the code. A code changed
# inside a transient takes several nanoseconds to settle. The second run steps VC over
# the window in that band.
vco_deck() {
    local name=$1 stair=$2 control=$3
    deck_head "pfdcp ring $name"
    cat <<EOF
XMCPIB IB_CP IB_CP 0 0 sg13_lv_nmos w=16u l=2u ng=2
XMCMPIB IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2
VB5 B5 0 0
VB4 B4 0 0
VB3 B3 0 0
VB2 B2 0 0
VB1 B1 0 0
VB0 B0 0 0

* control through about 2 kohm, like the pump into the filter
VSTAIR STAIR 0 $stair
XRSTAIR STAIR VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFOUT P2 N2 CK800 IB_BUF VDD 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDD 0 buf
XDIV CKDIV FB FBQ Q4 VDD 0 div16
CCONVERTER CK800 0 100f
CFB FB 0 10f
CFBQ FBQ 0 10f
CQ4 Q4 0 10f

.ic v(P1)={vdd} v(N1)=0
.option method=trap rshunt=1e9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
$control
.endc
.end
EOF
}

# band bits of one code as alter lines
band_alter() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then echo "alter VB$bit dc = $vdd"; else echo "alter VB$bit dc = 0"; fi
    done
}

frequency_between() {
    local file=$1 start=$2 stop=$3 value
    value=$("$meas" freq "$file" "v(ck800)" "$start" "$stop" "$half" | awk '$1 == "freq_hz" && $2 == "=" { print $3 }')
    [ -n "$value" ] || { echo "pfdcp bench: no frequency from $start to $stop in $file" >&2; return 1; }
    echo "$value"
}

# the slowest band runs near 300 MHz at fs and 125 C, so its window holds two cycles only from 10 ns
band_ns=10
window_ns=4.5
settle_ns=1.5
vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.5 * v }')
control=
for code in 0 32 63; do
    control+="$(band_alter "$code")
tran 5p ${band_ns}n 0 12p
wrdata band_$code.txt v(ck800)
"
done
vco_deck bands "dc $vmid" "$control" > bands.sp
simulate_ring bands.sp
f0=$(frequency_between band_0.txt "${settle_ns}n" "${band_ns}n")
f32=$(frequency_between band_32.txt "${settle_ns}n" "${band_ns}n")
f63=$(frequency_between band_63.txt "${settle_ns}n" "${band_ns}n")
band=$(awk -v a="$f0" -v b="$f32" -v c="$f63" 'BEGIN {
    x = 1 / 800e6
    if (x <= 1 / b) code = 32 * (x - 1 / a) / (1 / b - 1 / a)
    else code = 32 + 31 * (x - 1 / b) / (1 / c - 1 / b)
    code = int(code + 0.5)
    print (code < 0 ? 0 : (code > 63 ? 63 : code))
}')
echo "ring at VMID: band 0 $f0 Hz, band 32 $f32 Hz, band 63 $f63 Hz, picked band $band"

levels="0.3 0.4 0.5 0.6 0.7"
stair=$(awk -v v="$vdd" -v w="$window_ns" -v list="$levels" 'BEGIN {
    n = split(list, f, " ")
    printf "pwl(0 %.4f", f[1] * v
    for (i = 2; i <= n; i++)
        printf " %.4fn %.4f %.4fn %.4f", (i - 1) * w - 0.05, f[i - 1] * v, (i - 1) * w + 0.05, f[i] * v
    printf ")"
}')
stop=$(awk -v w="$window_ns" 'BEGIN { print 5 * w }')
vco_deck tuning "$stair" "$(band_alter "$band")
tran 5p ${stop}n 0 20p
wrdata tuning.txt v(ck800)" > tuning.sp
simulate_ring tuning.sp
: > tuning.csv
window=0
for fraction in $levels; do
    start=$(awk -v w="$window_ns" -v k="$window" -v s="$settle_ns" 'BEGIN { print k * w + s }')
    end=$(awk -v w="$window_ns" -v k="$window" 'BEGIN { print (k + 1) * w }')
    echo "$fraction $(frequency_between tuning.txt "${start}n" "${end}n")" >> tuning.csv
    window=$((window + 1))
done
read -r kvco f_vlo f_vhi <<< "$(awk -v v="$vdd" '
    NR == 1 { first = $2 }
    NR > 1 { k = ($2 - f) / (($1 - x) * v); if (best == "" || k > best) best = k }
    { x = $1; f = $2 }
    END { print best, first, f }' tuning.csv)"
echo "band $band over the window: $(awk '{ printf "%.1f ", $2 / 1e6 }' tuning.csv)MHz"
awk -v a="$f_vlo" -v b="$f_vhi" 'BEGIN { exit !(a <= 800e6 && b >= 800e6) }' \
    || { echo "pfdcp bench: band $band does not hold 800 MHz over the window ($f_vlo to $f_vhi Hz)" >&2; exit 1; }
awk -v k="$kvco" 'BEGIN { exit !(k > 0) }' || { echo "pfdcp bench: the ring does not speed up with VC in band $band" >&2; exit 1; }

spur=$("$meas" spur "ripple_$ripple_level.txt" "v(vc)" 24n 64n "$ref_hz" "$kvco" | awk '$1 == "spur_dbc" && $2 == "=" { print $3 }')
[ -n "$spur" ] || { echo "pfdcp bench: no spur from ripple_$ripple_level.txt" >&2; exit 1; }

echo "band = $band"
echo "kvco_mhz_per_v = $(awk -v k="$kvco" 'BEGIN { printf "%.1f", k / 1e6 }')"
echo "ripple_mv = $(awk -v a="$ripple_worst" 'BEGIN { printf "%.4f", a * 1e3 }')"
echo "tau_up_ps = $(awk -v t="$tau_up" 'BEGIN { printf "%.1f", t * 1e12 }')"
echo "tau_dn_ps = $(awk -v t="$tau_dn" 'BEGIN { printf "%.1f", t * 1e12 }')"
echo "on_up_ps = $(awk -v t="$on_up_mid" 'BEGIN { printf "%.1f", t * 1e12 }')"
echo "on_dn_ps = $(awk -v t="$on_dn_mid" 'BEGIN { printf "%.1f", t * 1e12 }')"
echo "overlap_ps = $(awk -v t="$overlap_min" 'BEGIN { printf "%.1f", t * 1e12 }')"
echo "overlap_margin_ps = $margin_min"
echo "end_difference_ps = $(awk -v e="$ends_worst" 'BEGIN { printf "%.1f", e * 1e12 }')"
echo "idle_na = $(awk -v i="$idle_worst" 'BEGIN { printf "%.2f", i * 1e9 }')"
echo "spe_ps = $spe_worst"
echo "spur_dbc = $spur"
echo "wall time of this point: $SECONDS s"
