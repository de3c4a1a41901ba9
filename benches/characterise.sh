#!/usr/bin/env bash
# block characterisation at one corner for the loop model, written to OUTDIR/params.txt
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
out=$(realpath -m "${1:?usage: benches/characterise.sh OUTDIR}")
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
corner=${SIGNOFF_CORNER:?}
meas=$root/build/bin/meas

fail() {
    echo "characterise: $*" >&2
    exit 1
}

[ -x "$meas" ] || fail "$meas is missing, run make meas"
command -v ngspice > /dev/null || fail "ngspice is not on the path"
mkdir -p "$out"
rm -f "$out/params.txt"

rm -rf "$out/blocks"
mkdir -p "$out/blocks"
cd "$out/blocks"

characterise_started=$(date +%s)
half=$(awk -v v="$vdd" 'BEGIN { print 0.5 * v }')
params=$out/params.txt
partial=$params.partial
: > "$partial"

# ngspice runs in the background, so a stopped chain can end it at once
simulation=
simulate() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" > "$log" 2>&1 &
    simulation=$!
    if ! wait "$simulation" \
        || grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|non-existent node|doAnalyses' "$log"; then
        grep -E 'rror|aborted|too small' "$log" | awk 'NR <= 5' >&2
        fail "ngspice failed on $deck"
    fi
}

# a control block echoes "result NAME VALUE"; a missing or non-numeric one is an error
result() {
    local value
    value=$(awk -v name="$2" '$1 == "result" && $2 == name { print $3 }' "$1" | tail -1)
    awk -v x="$value" 'BEGIN { exit !(x ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) }' \
        || fail "no result $2 in $1"
    echo "$value"
}

elapsed() {
    local seconds=$(( $(date +%s) - $1 ))
    echo "characterise: $2 took $seconds s"
    echo "x_wall_$3_s $seconds" >> "$partial"
}

# deck head: title, corner, cells and options
deck() {
    cat <<EOF
$1
.include $header
.include $netlist
.option method=trap rshunt=1e12
EOF
}

# kit diodes take the bias currents a deck has no block for, two for the buffers
bias_loads() {
    local port
    for port in "$@"; do
        if [ "$port" = ib_buf ]; then
            echo "xload_$port $port $port 0 0 sg13_lv_nmos w=4u l=0.5u ng=2"
        else
            echo "xload_$port $port $port 0 0 sg13_lv_nmos w=2u l=0.5u ng=1"
        fi
    done
}

band_sources() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then echo "vb$bit b$bit 0 {vdd}"; else echo "vb$bit b$bit 0 0"; fi
    done
}

# filter from its impedance
# C_S + C_P comes from the admittance at 100 Hz. At 30 MHz the real part of the
# admittance is the series branch's alone, which gives R whatever C_P is, and the
# imaginary part then gives C_P; a few passes settle C_S in the branch's reactance.
started=$(date +%s)
{
    deck "filter impedance"
    cat <<EOF
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_cp ib_vco ib_buf ib_cmp)
vhold hold 0 0
iac 0 vc dc 0 ac 1
xlf vc vint hold vmid 0 lf

.control
set num_threads=1
ac lin 1 100 100
let y_low = 1 / v(vc)
ac lin 1 30meg 30meg
let y_high = 1 / v(vc)
let w_high = 2 * pi * 30e6
let c_total = imag(ac1.y_low) / (2 * pi * 100)
let g = real(y_high)
let b = imag(y_high)
let c_s = c_total
repeat 20
  let x = 1 / (w_high * c_s)
  let r = (1 + sqrt(1 - 4 * g * g * x * x)) / (2 * g)
  let c_p = (b - x / (r * r + x * x)) / w_high
  let c_s = c_total - c_p
end
echo result filter_r $&r
echo result filter_cs $&c_s
echo result filter_cp $&c_p
.endc
.end
EOF
} > filter.sp
simulate filter.sp
filter_r=$(result filter.log filter_r)
filter_cs=$(result filter.log filter_cs)
filter_cp=$(result filter.log filter_cp)
awk -v r="$filter_r" -v s="$filter_cs" -v p="$filter_cp" 'BEGIN { exit !(r > 0 && s > 0 && p > 0) }' \
    || fail "filter fit gave R $filter_r, C_S $filter_cs, C_P $filter_cp"
{
    echo "filter_r $filter_r"
    echo "filter_cs $filter_cs"
    echo "filter_cp $filter_cp"
} >> "$partial"
elapsed "$started" "filter impedance" filter

# window levels and comparator thresholds
# VINT ramps at 5 mV/us from below VLO to above VHI and back, with the bias block
# feeding the window and the comparator current.
started=$(date +%s)
IFS='|' read -r ramp stop_us <<< "$(awk -v v="$vdd" 'BEGIN {
    low = 0.3 * v - 0.15; high = 0.7 * v + 0.15; span = (high - low) / 5e-3
    printf "pwl(0 %g 10u %g %gu %g %gu %g %gu %g)|%g\n", low, low, 10 + span, high, 20 + span, high, 20 + 2 * span, low, 22 + 2 * span
}')"
{
    deck "window comparator thresholds"
    cat <<EOF
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_cp ib_vco ib_buf)
vramp vint 0 $ramp
xcmp vint vlo vhi ib_cmp wlo whi vdd 0 wcomp
cwlo wlo 0 5f
cwhi whi 0 5f

.control
set num_threads=1
tran 20n ${stop_us}u 0 50n
meas tran vlo find v(vlo) at=5u
meas tran vmid find v(vmid) at=5u
meas tran vhi find v(vhi) at=5u
echo result vlo $&vlo
echo result vmid $&vmid
echo result vhi $&vhi
$(for crossing in "wlo_clear wlo fall" "whi_set whi rise" "whi_clear whi fall" "wlo_set wlo rise"; do
    set -- $crossing
    printf 'let t_cross = -1\nmeas tran t_cross when v(%s)=%s %s=1\nif t_cross > 0\n' "$2" "$half" "$3"
    printf '  meas tran level find v(vint) at=$&t_cross\n  echo result %s $&level\nend\n' "$1"
done)
meas tran wlo_start find v(wlo) at=9u
echo result wlo_start $&wlo_start
.endc
.end
EOF
} > window.sp
simulate window.sp
vlo=$(result window.log vlo)
vmid=$(result window.log vmid)
vhi=$(result window.log vhi)
awk -v w="$(result window.log wlo_start)" -v h="$half" 'BEGIN { exit !(w > h) }' \
    || fail "WLO is not high with VINT below the window"
{
    echo "vlo $vlo"
    echo "vmid $vmid"
    echo "vhi $vhi"
    for key in wlo_set wlo_clear whi_set whi_clear; do
        echo "$key $(result window.log $key)"
    done
} >> "$partial"
elapsed "$started" "window comparator" window

# pump currents over VC from rail to rail, UP held and then DN held
# Each output device leaves saturation within about 0.2 V of its rail, so the
# steps are 1/40 of VDD and the ends lie on the rails themselves.
started=$(date +%s)
vc_step=$(awk -v v="$vdd" 'BEGIN { print v / 40 }')
vc_high=$(awk -v v="$vdd" 'BEGIN { print v * 40.5 / 40 }')
{
    deck "pump currents"
    cat <<EOF
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_vco ib_buf ib_cmp)
vup up 0 {vdd}
vdn dn 0 0
vcpen cpen 0 {vdd}
vvc vc 0 $vlo
xcp up dn cpen ib_cp vc ru rd vdd 0 cp
cru ru 0 5f
crd rd 0 5f

.control
set num_threads=1
set wr_singlescale
dc vvc 0 $vc_high $vc_step
wrdata pump_up.txt i(vvc)
alter vup dc = 0
alter vdn dc = $vdd
dc vvc 0 $vc_high $vc_step
wrdata pump_dn.txt i(vvc)
.endc
.end
EOF
} > pump.sp
simulate pump.sp
# The source takes what the pump sources, so UP reads positive and DN negative.
# At a rail the current is gone and may read either sign, so the sign is checked
# over the window alone.
paste pump_up.txt pump_dn.txt | awk -v low="$vlo" -v high="$vhi" -v v="$vdd" '
    NF != 4 || $1 != $3 { bad = 1 }
    $1 >= low && $1 <= high && ($2 <= 0 || $4 >= 0) { bad = 1 }
    { printf "pump %.6g %.6g %.6g\n", $1, $2, -$4; rows++; last = $1 }
    NR == 1 && ($1 < -1e-6 || $1 > 1e-6) { bad = 1 }
    END { if (bad || rows < 41 || last < v - 1e-6) exit 1 }' > pump_rows.txt \
    || fail "pump currents are missing, miss a rail or have the wrong sign in the window (pump_up.txt, pump_dn.txt)"
cat pump_rows.txt >> "$partial"
elapsed "$started" "pump currents" pump

# pfd transfer
# Each offset gets a slot from an idle PFD: the leading input rises at the slot's
# start, the other input the offset later, each for half a reference period. Both
# rise together late in the slot, which resets any output still held, and the slot
# ends idle. Offsets alternate in sign so the pump's charge cancels.
started=$(date +%s)
period_ns=20
slot_ns=48
offsets="0 0.1 -0.1 0.25 -0.25 0.5 -0.5 1 -1 2 -2 4 -4 7 -7 8.5 -8.5 9 -9 9.25 -9.25 9.5 -9.5 10.5 -10.5 13 -13 16 -16 18 -18 19.5 -19.5 20 -20"
pfd_waves=$(awk -v offsets="$offsets" -v per="$period_ns" -v slot="$slot_ns" -v v="$vdd" '
    function pulse(edge, width) {
        return sprintf(" %.4fn 0 %.4fn %g %.4fn %g %.4fn 0", edge - 0.05, edge + 0.05, v, edge + width - 0.05, v, edge + width + 0.05)
    }
    BEGIN {
        n = split(offsets, list, " ")
        ref = "pwl(0 0" pulse(2, 4); fb = "pwl(0 0" pulse(2, 4)
        for (i = 1; i <= n; i++) {
            start = 10 + (i - 1) * slot; offset = list[i]
            ref_edge = offset >= 0 ? start : start - offset
            fb_edge = offset >= 0 ? start + offset : start
            ref = ref pulse(ref_edge, per / 2) pulse(start + 33, 4)
            fb = fb pulse(fb_edge, per / 2) pulse(start + 33, 4)
            printf "slot %s %.4f\n", offset, start > "pfd_slots.txt"
        }
        printf "%s)\n%s)\n%.1f\n", ref, fb, 10 + n * slot
    }')
pfd_ref=$(sed -n 1p <<< "$pfd_waves")
pfd_fb=$(sed -n 2p <<< "$pfd_waves")
pfd_stop=$(sed -n 3p <<< "$pfd_waves")
{
    deck "pfd transfer"
    cat <<EOF
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_vco ib_buf ib_cmp)

* reference and feedback through a source impedance, with real edges
vref ref_source 0 $pfd_ref
rref ref_source ref 200
cref ref 0 10f
vfb fb_source 0 $pfd_fb
rfb fb_source fb 200
cfb fb 0 10f

* pump and filter held at VMID, as in the preset
xpfd ref fb ru rd up dn vdd 0 pfd
vcpen cpen 0 {vdd}
xcp up dn cpen ib_cp vc ru rd vdd 0 cp
vhold hold 0 {vdd}
xlf vc vint hold vmid 0 lf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p ${pfd_stop}n 0 0.2n
wrdata pfd.txt v(ref) v(fb) v(up) v(dn)
.endc
.end
EOF
} > pfd.sp
simulate pfd.sp
# high time of UP and DN over one reference period from the leading edge
awk -v h="$half" -v per="$period_ns" '
    FNR == NR { offset[NR] = $2; start[NR] = $3 * 1e-9; slots = NR; next }
    FNR == 1 { next }
    {
        t = $1; u = $4; d = $5
        if (started) {
            for (i = 1; i <= slots; i++) {
                a = start[i]; b = a + per * 1e-9
                idle = a - 1e-9
                if (prev_t < idle && t >= idle && (u > h || d > h)) busy = busy " " offset[i]
                lo = (prev_t > a ? prev_t : a); hi = (t < b ? t : b)
                if (hi <= lo) continue
                on_up[i] += high(prev_u, u, prev_t, t, lo, hi)
                on_dn[i] += high(prev_d, d, prev_t, t, lo, hi)
            }
        }
        prev_t = t; prev_u = u; prev_d = d; started = 1
    }
    # time above the threshold within [lo, hi] of a linear segment
    function high(y0, y1, t0, t1, lo, hi,    ya, yb, tc) {
        ya = y0 + (y1 - y0) * (lo - t0) / (t1 - t0)
        yb = y0 + (y1 - y0) * (hi - t0) / (t1 - t0)
        if (ya >= h && yb >= h) return hi - lo
        if (ya < h && yb < h) return 0
        tc = lo + (hi - lo) * (h - ya) / (yb - ya)
        return ya >= h ? tc - lo : hi - tc
    }
    END {
        if (busy != "") { print "pfd not idle before the offsets" busy > "/dev/stderr"; exit 1 }
        for (i = 1; i <= slots; i++)
            printf "pfd %.6g %.6g %.6g\n", offset[i] * 1e-9, on_up[i], on_dn[i]
    }' pfd_slots.txt pfd.txt > pfd_unsorted.txt || fail "pfd slots do not start idle"
sort -g -k2 pfd_unsorted.txt > pfd_rows.txt
[ "$(wc -l < pfd_rows.txt)" -ge 24 ] || fail "pfd transfer has fewer than 24 offsets"
cat pfd_rows.txt >> "$partial"
elapsed "$started" "pfd transfer" pfd

# control input of the ring at VMID, the start-up run's load on VC
started=$(date +%s)
{
    deck "vco control input"
    cat <<EOF
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_cp ib_buf ib_cmp)
$(band_sources 0)
vvc vc 0 dc $vmid ac 1
xvco vc b5 b4 b3 b2 b1 b0 ib_vco p1 n1 p2 n2 vdd 0 vco

.control
set num_threads=1
ac lin 1 1meg 1meg
let c_in = imag(-i(vvc)) / (2 * pi * 1e6)
echo result vco_input_c $&c_in
.endc
.end
EOF
} > vco_input.sp
simulate vco_input.sp
vco_input_c=$(result vco_input.log vco_input_c)
awk -v c="$vco_input_c" 'BEGIN { exit !(c > 0 && c < 1e-11) }' || fail "ring control input of $vco_input_c F"
echo "x_vco_input_c $vco_input_c" >> "$partial"

# start-up: supply ramp, bias enabled at 11 us with HOLD high, filter from 0 V
# The ring's control input is a capacitor of the value just measured, because the
# running ring would take a million time steps here.
enable_us=11
{
    deck "start-up of the bias and the preset"
    cat <<EOF
vdd vdd 0 pwl(0 0 10u {vdd})
ven en 0 pwl(0 0 ${enable_us}u 0 $(awk -v t="$enable_us" 'BEGIN { print t * 1000 + 0.1 }')n {vdd})
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_vco ib_buf)

* HOLD is high from reset, so it follows the supply
vcpen cpen 0 0
vup up 0 0
vdn dn 0 0
xcp up dn cpen ib_cp vc ru rd vdd 0 cp
cru ru 0 5f
crd rd 0 5f
xlf vc vint vdd vmid 0 lf
xcmp vint vlo vhi ib_cmp wlo whi vdd 0 wcomp
cvco vc 0 $vco_input_c
.ic v(vc)=0 v(vint)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $((enable_us + 4))u 0 50n
wrdata startup.txt v(vc) v(vint) v(vmid) v(vdd)
.endc
.end
EOF
} > startup.sp
simulate startup.sp
awk -v t_en="$enable_us" '
    FNR == 1 { next }
    {
        t = ($1 - t_en * 1e-6)
        while (next_row <= rows_wanted && t >= sample[next_row]) {
            s = sample[next_row]
            f = (t > prev_t) ? (s - prev_t) / (t - prev_t) : 1
            printf "startup %.4g %.6g %.6g\n", s, prev_vc + f * ($2 - prev_vc), prev_vint + f * ($3 - prev_vint)
            next_row++
        }
        prev_t = t; prev_vc = $2; prev_vint = $3
    }
    BEGIN {
        rows_wanted = 0
        for (s = 0; s < 1e-6 - 1e-12; s += 50e-9) sample[++rows_wanted] = s
        for (s = 1e-6; s <= 3.5e-6 + 1e-12; s += 100e-9) sample[++rows_wanted] = s
        next_row = 1
    }
    END { if (next_row <= rows_wanted) exit 1 }' startup.txt > startup_rows.txt \
    || fail "start-up run ends before 3.5 us after the enable"
cat startup_rows.txt >> "$partial"
# settled against the run's own final VMID
settle=$(awk -v t_en="$enable_us" '
    FNR == 1 { next }
    FNR == NR { vmid = $4; next }
    { t = $1 - t_en * 1e-6; if (t < 0) next
      e1 = $2 - vmid; e2 = $3 - vmid; if (e1 < 0) e1 = -e1; if (e2 < 0) e2 = -e2
      if (e1 > 0.01 || e2 > 0.01) last = t; seen = 1 }
    END { if (!seen) exit 1; printf "%.4g\n", last }' startup.txt startup.txt) \
    || fail "no start-up samples after the enable"
echo "x_preset_settle_s $settle" >> "$partial"
elapsed "$started" "start-up" startup

# vco tuning and divider delays
# One transient per code and temperature, VC stepped as a staircase from 0 V to
# VDD in twelve steps. Each level waits at least six cycles at a guess of its
# frequency less its spread, longer where the chain's probe shows that a step
# settles slowly, and is read from ring crossings over the next two. A level
# counts only when the first and last cycle of its reading agree within 0.05 %.
# After a step of VC the ring's period closes about half its remaining error a
# cycle, so a shorter wait leaves the reading unsettled. The first level waits
# six cycles more, because the frequency drifts by about 0.3 % over the first
# 10 ns after the operating point. The time step is a fiftieth of the period at
# the fastest guess plus its spread.
# With four staircases or more the divider's buffer drives a stand-in for the
# divider's first stage, which is checked against the whole divider at the end of
# the chain at the corner's own temperature.
# Each temperature is one chain of staircases in a folder of its own, and the
# chains run side by side. A chain of four codes or more runs as two streams, one
# ngspice process each (tune_temperature). A stream's first guess comes from a
# short probe of its first code, later ones from the runs before. A run is
# made again from its own readings when a level has too few cycles, has not
# settled, or runs faster than its time step allows, and each level that has not
# settled waits twice as long; each level of the codes after it starts with the
# longest wait it took in a code before in the same chain. The loop bench asks for
# a few codes at one temperature through CHARACTERISE_CODES and CHARACTERISE_TEMPS,
# which is one chain.
started=$(date +%s)
codes=${CHARACTERISE_CODES:-0 1 2 4 8 16 32 63}
temps=${CHARACTERISE_TEMPS:--40 27 125}
awk -v list="$codes" 'BEGIN { n = split(list, c, " "); if (!n) exit 1
    for (i = 1; i <= n; i++) { if (c[i] !~ /^[0-9]+$/ || c[i] > 63 || seen[c[i] + 0]++) exit 1 } }' \
    || fail "CHARACTERISE_CODES must list distinct band codes 0..63, not '$codes'"
awk -v list="$temps" 'BEGIN { n = split(list, t, " "); if (!n) exit 1
    for (i = 1; i <= n; i++) { if (t[i] !~ /^-?[0-9]+$/ || seen[t[i] + 0]++) exit 1 } }' \
    || fail "CHARACTERISE_TEMPS must list distinct whole temperatures, not '$temps'"
awk -v list="$temps" -v t="$temp" 'BEGIN { n = split(list, temps, " "); for (i = 1; i <= n; i++) if (temps[i] == t) exit 0; exit 1 }' \
    || fail "CHARACTERISE_TEMPS must hold the corner's own $temp C for the divider run, not '$temps'"
codes=$(tr ' ' '\n' <<< "$codes" | awk 'NF' | sort -n | tr '\n' ' ')
levels=$(awk -v v="$vdd" 'BEGIN { for (j = 0; j <= 12; j++) printf "%.4f ", v * j / 12 }')
settle_cycles=6
first_cycles=6
read_cycles=2
steps_per_cycle=50
agreement=5e-4

# the divider's buffer drives the divider itself or the stand-in for its first stage
write_vco_deck() {
    local name=$1 run_temp=$2 code=$3 stair=$4 stop=$5 step=$6 load=$7 load_lines outputs
    if [ "$load" = divider ]; then
        load_lines="xdiv ckdiv fb fbq q4 vdd 0 div16

* pfd and logic inputs
cfb fb 0 10f
cfbq fbq 0 5f
cq4 q4 0 5f"
        outputs="v(ckdiv) v(fb) v(fbq) v(q4)"
    else
        load_lines=".include $root/benches/div16_first_stage.sp
xfirst ckdiv vdd 0 div16_first_stage"
        outputs="v(ckdiv)"
    fi
    {
        deck "vco tuning at $run_temp C, code $code"
        cat <<EOF
vdd vdd 0 {vdd}
$(band_sources "$code")
ven en 0 {vdd}
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
$(bias_loads ib_cp ib_cmp)

* control staircase through about 2 kohm, like the pump into the filter
vstair stair 0 $stair
xrstair stair vc 0 rppd w=1u l=7.7u b=0

xvco vc b5 b4 b3 b2 b1 b0 ib_vco p1 n1 p2 n2 vdd 0 vco
xbufout p2 n2 ck800 ib_buf vdd 0 buf
xbufdiv p1 n1 ckdiv ib_buf vdd 0 buf
$load_lines

* converter clock input
cconverter ck800 0 100f

* unbalanced start so the ring never waits on numerical noise
.ic v(p1)={vdd} v(n1)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option temp=$run_temp
tran 10p $stop 0 $step
let ring = v(p2) - v(n2)
wrdata $name.txt ring $outputs
.endc
.end
EOF
    } > "$name.sp"
}

# writes the staircase and windows from the guesses, runs the deck and reads each
# level as "VC FREQ CYCLES SPREAD", FREQ 0 where the window holds no whole cycle
# and SPREAD the first cycle's period against the last one's
run_vco() {
    local name=$1 run_temp=$2 code=$3 stair_levels=$4 guesses=$5 spread=$6 settles=$7 load=$8 plan vc t0 t1
    plan=$(awk -v levels="$stair_levels" -v g="$guesses" -v u="$spread" -v settles="$settles" \
        -v first="$first_cycles" -v reading="$read_cycles" -v steps="$steps_per_cycle" '
        BEGIN {
            n = split(levels, vc, " "); split(g, f, " "); split(settles, settle, " ")
            fmax = 0; for (j = 1; j <= n; j++) if (f[j] > fmax) fmax = f[j]
            t = 0.2e-9
            stair = sprintf("pwl(0 %s", vc[1])
            for (j = 1; j <= n; j++) {
                if (j > 1) { stair = stair sprintf(" %.5gn %s", (t + 0.1e-9) * 1e9, vc[j]); t += 0.1e-9 }
                slow = f[j] * (1 - u)
                read_from = t + (settle[j] + (j == 1 ? first : 0)) / slow; t = read_from + (reading + 1) / slow
                windows = windows sprintf("%s %.6g %.6g ", vc[j], read_from, t)
                if (j < n) stair = stair sprintf(" %.5gn %s", t * 1e9, vc[j])
            }
            # the last corner is the stop itself: one a picosecond before it
            # crowds time points closer than the written time resolution
            stop = sprintf("%.6g", t)
            printf "%s %s %s)|%s|%.4g|%.6g|%s\n", stair, stop, vc[n], stop, 1 / (steps * fmax * (1 + u)), fmax * (1 + u), windows
        }')
    IFS='|' read -r stair stop step fstep windows <<< "$plan"
    write_vco_deck "$name" "$run_temp" "$code" "$stair" "$stop" "$step" "$load"
    simulate "$name.sp"
    vco_runs=$((vco_runs + 1))
    echo "$windows" > "$name.windows"
    echo "$fstep" > "$name.fstep"

    set -- $windows
    while [ $# -ge 3 ]; do
        vc=$1 t0=$2 t1=$3
        shift 3
        "$meas" edges "$name.txt" ring "$t0" "$t1" 0 > "$name.edges" 2> "$name.meas" \
            || fail "meas could not read the ring in $name.txt: $(head -1 "$name.meas")"
        awk -v vc="$vc" '
            $1 == "edge" { edge[++n] = $2 * 1e-9 }
            END {
                if (n < 3) { print vc, 0, 0, 1; exit }
                first = edge[2] - edge[1]; last = edge[n] - edge[n - 1]
                print vc, (n - 1) / (edge[n] - edge[1]), n - 1, (last - first) / first
            }' "$name.edges"
    done > "$name.read"
}

# the levels that are refused, none when the run stands
vco_refused() {
    awk -v fstep="$(cat "$1.fstep")" -v reading="$read_cycles" -v agreement="$agreement" '
        $2 <= 0 || $3 < reading || $4 > agreement || -$4 > agreement || $2 > fstep { printf "%s V (%s Hz, %s cycles, %s) ", $1, $2, $3, $4 }' "$1.read"
}

# runs a staircase until every level stands, at most three times, each again from
# its own readings and with twice the wait at each level that has not settled; the
# run that stands leaves its plan in NAME.plan as "GUESSES|SPREAD|WAITS"
settled_vco() {
    local name=$1 run_temp=$2 code=$3 guesses=$4 spread=$5 settles=$6 load=$7 attempt refused
    for attempt in 1 2 3; do
        run_vco "$name" "$run_temp" "$code" "$levels" "$guesses" "$spread" "$settles" "$load"
        refused=$(vco_refused "$name")
        if [ -z "$refused" ]; then
            echo "$guesses|$spread|$settles" > "$name.plan"
            return
        fi
        [ "$attempt" -lt 3 ] || fail "vco levels of $name stay unsettled or off their guesses after three runs: $refused"
        # a level that gave no reading runs at half its guess
        guesses=$(awk -v g="$guesses" 'BEGIN { split(g, guess, " ") }
            { printf "%.6g ", ($2 > 0 ? $2 : guess[NR] / 2) }' "$name.read")
        spread=0.03
        settles=$(awk -v s="$settles" -v agreement="$agreement" 'BEGIN { split(s, settle, " ") }
            { printf "%d ", settle[NR] * ($2 > 0 && ($4 > agreement || -$4 > agreement) ? 2 : 1) }' "$name.read")
        echo "characterise: $name run again with its own readings and waits of $settles cycles, for $refused"
    done
}

# With fewer than four staircases, as in the loop bench, the extra run with the
# divider would cost more than the stand-in saves, so every staircase drives the
# whole divider.
staircase_load=standin
(( $(wc -w <<< "$codes") * $(wc -w <<< "$temps") >= 4 )) || staircase_load=divider

# divider run at the corner's own temperature, in the code nearest 800 MHz
# After staircases with the stand-in, that code's staircase runs again, to the same
# plan, with the whole divider as the buffer's load. Every level must read as with
# the stand-in within the agreement a level's first and last cycle need, so the
# stand-in moves no reading by more than a reading may already be off. It is the
# last step of that temperature's chain.
divider_run() {
    local started nearest standin name guesses spread settles standin_error
    started=$(date +%s)
    nearest=$(awk -v t="$temp" '$2 == t { d = $5 - 8e8; if (d < 0) d = -d; if (best == "" || d < best) { best = d; c = $3 } } END { print c }' vco_rows.txt)
    [ -n "$nearest" ] || fail "no vco rows at $temp C"
    standin=vco_t${temp}_c$nearest
    name=$standin
    : > divider_partial.txt
    if [ "$staircase_load" = standin ]; then
        name=${standin}_divider
        IFS='|' read -r guesses spread settles < "$standin.plan"
        settled_vco "$name" "$temp" "$nearest" "$guesses" "$spread" "$settles" divider
        standin_error=$(paste "$standin.read" "$name.read" | awk '
            NF != 8 || $1 != $5 { exit 1 }
            { d = ($2 - $6) / $6; if (d < 0) d = -d; if (d > worst) worst = d; n++ }
            END { if (!n) exit 1; printf "%.4g %d\n", 100 * worst, n }') \
            || fail "the runs with the stand-in and with the divider read different levels ($standin.read, $name.read)"
        echo "characterise: at code $nearest, $temp C, the stand-in and the divider give ring frequencies ${standin_error% *} % apart at most, over ${standin_error#* } levels"
        echo "x_standin_error_pct ${standin_error% *}" >> divider_partial.txt
        awk -v e="${standin_error% *}" -v a="$agreement" 'BEGIN { exit !(e <= 100 * a) }' \
            || fail "the divider's first stage stands in for the divider only within ${standin_error% *} %, over the $(awk -v a="$agreement" 'BEGIN { print 100 * a }') % a level's reading needs"
        echo "characterise: the divider run took $(( $(date +%s) - started )) s"
        echo "x_wall_divider_run_s $(( $(date +%s) - started ))" >> divider_partial.txt
    fi
    echo "$name" > divider_name.txt
}

# waits from the probe's middle level, which VC reaches in one step of six staircase
# steps
# A staircase's step settles like the probe's with a sixth of the swing, so each level
# after the first waits until the probe's change over two cycles stays within six
# times the agreement. Past the six cycles of the minimum the creep is slow and the
# sixth is not quite enough, so such a level waits a cycle more: at ff and 125 C the
# probe settles from its cycle 11 and code 0 still read 0.04 % after a wait of 12.
# The first level keeps the drift from the operating point, which the probe's step
# does not show.
probe_settles() {
    local name=$1 step_end middle_end wait
    read -r _ _ step_end _ _ middle_end _ < "$name.windows"
    step_end=$(awk -v t="$step_end" 'BEGIN { printf "%.6g", t + 0.1e-9 }')
    "$meas" edges "$name.txt" ring "$step_end" "$middle_end" 0 > "$name.middle" 2> "$name.meas" \
        || fail "meas could not read the probe's middle level in $name.txt: $(head -1 "$name.meas")"
    wait=$(awk -v limit="$(awk -v a="$agreement" 'BEGIN { print 6 * a }')" -v floor="$settle_cycles" '
        $1 == "edge" { edge[++n] = $2 }
        END {
            if (n < 8) exit 1
            for (k = 1; k < n; k++) period[k] = edge[k + 1] - edge[k]
            for (k = 1; k + 2 < n; k++) {
                change = (period[k + 2] - period[k]) / period[k]
                if (change > limit || -change > limit) last = k
            }
            if (last + 3 >= n) exit 1
            print (last + 1 > floor ? last + 2 : floor), last + 1
        }' "$name.middle") \
        || fail "the probe's middle level in $name.txt has too few cycles or has not settled by its end"
    echo "characterise: the probe's middle level settles from its cycle ${wait#* }, so the levels after the first wait ${wait% *} cycles" >&2
    for level in $levels; do
        printf '%d ' "$([ "$level" = "${levels%% *}" ] && echo "$settle_cycles" || echo "${wait% *}")"
    done
}

# max of two lists of waits, level by level
longer_waits() {
    awk -v a="$1" -v b="$2" 'BEGIN { n = split(a, x, " "); split(b, y, " ")
        for (j = 1; j <= n; j++) printf "%d ", (y[j] > x[j] ? y[j] : x[j]) }'
}

# a code's staircase from its guesses, its waits then the longest of those and the run's
# in WAITS_FILE
tune_code() {
    local run_temp=$1 code=$2 guesses=$3 spread=$4 waits_file=$5 name learned_settles
    name=vco_t${run_temp}_c$code
    learned_settles=$(cat "$waits_file")
    awk -v s="$learned_settles" -v c="$settle_cycles" 'BEGIN { n = split(s, settle, " ")
        for (j = 1; j <= n; j++) if (settle[j] != c) exit 1 }' \
        || echo "characterise: $name starts with waits of $learned_settles cycles"
    settled_vco "$name" "$run_temp" "$code" "$guesses" "$spread" "$learned_settles" "$staircase_load"
    longer_waits "$learned_settles" "$(cut -d'|' -f3 "$name.plan")" > "$waits_file"
}

# a code probed at three levels first, its guesses and waits from the probe
# The probe's guess is a fixed rough one, since the probe only places the run after it.
probed_code() {
    local run_temp=$1 code=$2 probe_hz=$3 waits_file=$4 probe guesses
    probe=vco_t${run_temp}_probe
    [ "$code" = "$(awk '{ print $1 }' <<< "$codes")" ] || probe=vco_t${run_temp}_probe_c$code
    run_vco "$probe" "$run_temp" "$code" "$(awk '{ print $1, $7, $NF }' <<< "$levels")" "$probe_hz $probe_hz $probe_hz" 0 "$settle_cycles $settle_cycles $settle_cycles" standin
    awk '$2 <= 0 { exit 1 }' "$probe.read" \
        || fail "the probe of code $code at $run_temp C gave no ring frequency ($probe.read)"
    guesses=$(awk -v levels="$levels" '{ v[NR] = $1; f[NR] = $2 }
        END { n = split(levels, vc, " ")
              for (j = 1; j <= n; j++) { k = vc[j] <= v[2] ? 1 : 2
                  printf "%.6g ", f[k] + (f[k + 1] - f[k]) * (vc[j] - v[k]) / (v[k + 1] - v[k]) } }' "$probe.read")
    probe_settles "$probe" > "$waits_file"
    tune_code "$run_temp" "$code" "$guesses" 0.06 "$waits_file"
}

# codes one after another, each guessed from the first code's readings and the last
# code's before it: the period linear in code between them, or 3 % a code when both are
# the first
guessed_codes() {
    local run_temp=$1 first_code=$2 previous_code=$3 waits_file=$4 code guesses
    shift 4
    for code in "$@"; do
        guesses=$(paste "vco_t${run_temp}_c$first_code.read" "vco_t${run_temp}_c$previous_code.read" | awk \
            -v a="$first_code" -v p="$previous_code" -v c="$code" '{
                step = (p != a) ? (1 / $6 - 1 / $2) / (p - a) : 0.03 / $6
                printf "%.6g ", 1 / (1 / $6 + step * (c - p)) }')
        tune_code "$run_temp" "$code" "$guesses" 0.04 "$waits_file"
        previous_code=$code
    done
}

# the runs that a stream made, added to the chain's count
stream_runs() {
    echo "$vco_runs" > "$1"
}

# one temperature's staircases in the current folder, rows in vco_rows.txt
# With four codes or more the chain runs as two streams side by side, one ngspice
# process each: the lowest and the highest code first, each from a probe of its own,
# then the lower half of the codes between upwards from the lowest, guessed as the
# single stream guesses them, and the upper half downwards from the highest, each
# guessed between the lowest code and the code run before it. Both streams of the
# second step start with the longest waits of the first. With fewer codes, as in the
# loop bench, the codes run in one stream from a probe of the lowest.
tune_temperature() {
    local run_temp=$1 list first_code last_code count low high status code runs_before
    read -r -a list <<< "$codes"
    count=${#list[@]}
    first_code=${list[0]}
    last_code=${list[count - 1]}
    vco_runs=0
    if (( count >= 4 )); then
        # the highest code runs about 2.4 times slower than the lowest, so its probe's
        # guess is 0.25 GHz against the lowest code's 0.6 GHz
        ( trap end_stream TERM; probed_code "$run_temp" "$last_code" 0.25e9 waits_high.txt; stream_runs runs_high.txt ) &
        stream=$!
        probed_code "$run_temp" "$first_code" 0.6e9 waits_low.txt
        status=0
        wait "$stream" || status=$?
        stream=
        (( status == 0 )) || fail "the stream from code $last_code at $run_temp C failed (exit $status)"
        vco_runs=$((vco_runs + $(cat runs_high.txt)))
        longer_waits "$(cat waits_low.txt)" "$(cat waits_high.txt)" > waits_low.txt.new
        mv waits_low.txt.new waits_low.txt
        cp waits_low.txt waits_high.txt
        low=("${list[@]:1:(count - 2 + 1) / 2}")
        high=("${list[@]:1 + (count - 2 + 1) / 2:(count - 2) / 2}")
        high=($(printf '%s\n' "${high[@]}" | sort -n -r))
        runs_before=$vco_runs
        vco_runs=0
        ( trap end_stream TERM; guessed_codes "$run_temp" "$first_code" "$last_code" waits_high.txt "${high[@]}"; stream_runs runs_high.txt ) &
        stream=$!
        guessed_codes "$run_temp" "$first_code" "$first_code" waits_low.txt "${low[@]}"
        status=0
        wait "$stream" || status=$?
        stream=
        (( status == 0 )) || fail "the stream from code $last_code at $run_temp C failed (exit $status)"
        vco_runs=$((runs_before + vco_runs + $(cat runs_high.txt)))
    else
        probed_code "$run_temp" "$first_code" 0.6e9 waits_low.txt
        guessed_codes "$run_temp" "$first_code" "$first_code" waits_low.txt "${list[@]:1}"
    fi
    : > vco_rows.txt
    for code in "${list[@]}"; do
        awk -v t="$run_temp" -v c="$code" '{ printf "vco %s %s %s %.6g\n", t, c, $1, $2 }' "vco_t${run_temp}_c$code.read" >> vco_rows.txt
    done
    echo "$vco_runs" > runs.txt
    [ "$run_temp" != "$temp" ] || divider_run
}

# A chain that is stopped takes its ngspice run and its second stream down with it,
# and a chain that fails its second stream. The chains' results are read only once
# every chain has ended well.
stream=
stop_stream() {
    if [ -n "$stream" ]; then
        kill -TERM "$stream" 2> /dev/null || true
        wait "$stream" 2> /dev/null || true
        stream=
    fi
}
end_stream() {
    if [ -n "$simulation" ]; then
        kill "$simulation" 2> /dev/null || true
        wait "$simulation" 2> /dev/null || true
    fi
    exit 143
}
stop_chain() {
    stop_stream
    if [ -n "$simulation" ]; then
        kill "$simulation" 2> /dev/null || true
        wait "$simulation" 2> /dev/null || true
    fi
    echo "characterise: the chain at $1 C was stopped because another chain failed" >&2
    exit 143
}
declare -A chain_temp chain_folder
chain_order=$(printf '%s\n' $temps | awk -v t="$temp" '{ print ($1 == t ? 0 : 1), $1 }' | sort -n | awk '{ print $2 }')
for run_temp in $chain_order; do
    folder=$PWD/chain_t$run_temp
    mkdir -p "$folder"
    (
        trap "stop_chain $run_temp" TERM
        trap stop_stream EXIT
        cd "$folder"
        tune_temperature "$run_temp"
    ) > "$folder/chain.log" 2>&1 &
    chain_temp[$!]=$run_temp
    chain_folder[$!]=$folder
done
for chain in "${!chain_temp[@]}"; do
    status=0
    wait -n -p finished "${!chain_temp[@]}" || status=$?
    run_temp=${chain_temp[$finished]}
    folder=${chain_folder[$finished]}
    unset "chain_temp[$finished]"
    seconds=$(( $(date +%s) - started ))
    if (( status )); then
        for pid in "${!chain_temp[@]}"; do
            kill -TERM "$pid" 2> /dev/null || true
        done
        for pid in "${!chain_temp[@]}"; do
            wait "$pid" || true
        done
        tail -5 "$folder/chain.log" >&2
        fail "the chain at $run_temp C failed after $seconds s (exit $status), so the others were stopped; every chain's log stays in its folder (chain_t*/chain.log)"
    fi
    echo "characterise: the chain at $run_temp C took $seconds s"
    echo "x_wall_vco_t${run_temp}_s $seconds" >> "$partial"
done

vco_runs=0
: > vco_rows.txt
for run_temp in $chain_order; do
    folder=chain_t$run_temp
    sed 's/^/  /' "$folder/chain.log"
    cat "$folder/vco_rows.txt" >> vco_rows.txt
    runs=$(cat "$folder/runs.txt")
    echo "characterise: $runs staircase runs at $run_temp C"
    vco_runs=$((vco_runs + runs))
done
cat vco_rows.txt >> "$partial"
echo "characterise: $vco_runs staircase runs"
echo "x_vco_runs $vco_runs" >> "$partial"
elapsed "$started" "vco tuning" vco

# divider delays from the corner's own chain
# Each output edge is timed from the last rising buffer edge before it.
started=$(date +%s)
name=chain_t$temp/$(cat "chain_t$temp/divider_name.txt")
cat "chain_t$temp/divider_partial.txt" >> "$partial"
read -r _ settled _ <<< "$(cat "$name.windows")"
stop=$(awk '{ print $NF }' "$name.windows")
edges() {
    "$meas" edges "$name.txt" "$1" "$settled" "$stop" "$half" | awk '$1 == "edge" { print $2 }'
}
edges "v(ckdiv)" > clock_edges.txt
for output in fb fbq q4; do
    edges "v($output)" > "${output}_edges.txt"
    delay=$(awk '
        FNR == NR { clock[++n] = $1; next }
        { last = ""; for (i = 1; i <= n && clock[i] < $1; i++) last = clock[i]
          if (last != "") { sum += $1 - last; count++ } }
        END { if (!count) exit 1; printf "%.6g %d\n", sum / count * 1e-9, count }' clock_edges.txt "${output}_edges.txt") \
        || fail "no $output edge after a buffer edge in $name"
    echo "div_delay $output ${delay% *}" >> "$partial"
    echo "x_div_edges_$output ${delay#* }" >> "$partial"
done
elapsed "$started" "divider delays" divider_delays

# header and the whole file at once, so a failed run leaves no params.txt
total=$(( $(date +%s) - characterise_started ))
{
    echo "# written by benches/characterise.sh at corner $corner"
    echo "corner $corner"
    echo "vdd $vdd"
    echo "temp $temp"
    echo "ref_hz 50e6"
    echo "divide 16"
    echo "x_filter_from ac_impedance"
    cat "$partial"
    echo "x_wall_total_s $total"
} > "$params.new"
mv "$params.new" "$params"
rm -f "$partial"
echo "characterise: the whole characterisation took $total s"
echo "characterise: wrote $params"
