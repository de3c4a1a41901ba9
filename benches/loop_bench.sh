#!/usr/bin/env bash
# closed loop at one corner with the logic beside it: band preset from short runs, then lock from a 1 ns phase error
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}
temp=${SIGNOFF_TEMP:?}
meas=$root/build/bin/meas

[ -x "$meas" ] || { echo "loop bench: $meas is missing, run make meas" >&2; exit 1; }

# corners started together share one build
mkdir -p build
flock build/model.lock make -s model || { echo "loop bench: make model failed" >&2; exit 1; }
cd "$work"

# pll.sp pulls the blocks from circuits/; here they come from the netlist under test
sed '/^\.include/Id' "$root/circuits/pll.sp" > top.sp

target_hz=800e6
ref_period_ns=20
phase_error_ns=1
held_ns=24
vmid=$(awk -v v="$vdd" 'BEGIN { print 0.5 * v }')
# Warm start to LOCK is reset synchroniser, arming and 32 near cycles, 36 at tt.
# Two more cycles keep a rise that lands a cycle or two later inside the window.
lock_cycles=38

# Trapezoidal integration reads the ring slow by about (2 pi f h)^2 / 12, 0.13 % at
# 25 ps. The preset, the bank run, the pre-run and the closed loop step at 10 ps,
# and the preset read again at 5 ps must agree within 0.02 %. The band search and
# the secant only place the preset and stay at 25 ps.
coarse_step=25p
converged_step=10p
half_step=5p
converged_pct=0.02
blocks="pfd cp vco buf div16 bias wcomp"
supplies=$(for block in $blocks; do printf ' vdd_%s' "$block"; done)
currents=$(for block in $blocks; do printf ' i(vdd_%s)' "$block"; done)

# Ring decks start with 1 Gohm shunts, about 1 nA a node, which bring the divider's
# floating TSPC nodes to an operating point. A deck that still finds none runs again
# without shunts, then with 1 Tohm ones, and the output file keeps the deck's name.
converged() {
    local deck=$1 log=${1%.sp}.log
    ngspice -b "$deck" < /dev/null > "$log" 2>&1 \
        && ! grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|doAnalyses|non-existent node' "$log" \
        && return 0
    grep -q 'operating point could not be simulated' "$log" && return 1
    echo "loop bench: ngspice failed on $deck" >&2
    grep -E 'rror|aborted|too small' "$log" | awk 'NR <= 5' >&2
    exit 1
}

simulate() {
    local deck=$1 shunt
    converged "$deck" && return 0
    for shunt in "" " rshunt=1e12"; do
        echo "$deck: no operating point, run again with${shunt:- no} shunts" >&2
        sed "s/^\.option method=trap rshunt=1e9\$/.option method=trap$shunt/" "$deck" > "${deck%.sp}_retry.sp"
        converged "${deck%.sp}_retry.sp" && { mv "${deck%.sp}_retry.log" "${deck%.sp}.log"; return 0; }
    done
    echo "loop bench: no operating point for $deck with or without shunts" >&2
    exit 1
}

band_sources() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then echo "vb$bit b$bit 0 {vdd}"; else echo "vb$bit b$bit 0 0"; fi
    done
}

held_controls() {
    local code=$1 hold=$2 cpen=$3
    band_sources "$code"
    echo "vhold hold 0 $hold"
    echo "vcpen cpen 0 $cpen"
    echo "vbiasen biasen 0 {vdd}"
}

# shared body: supply, controls, the loop and its loads
write_deck() {
    local name=$1 controls=$2 ref=$3 stop_ns=$4 initial=$5 saved=$6 step=${7:-$coarse_step}
    cat > "$name.sp" <<EOF
* $name
.include $header
.include $netlist
.include top.sp

$(for block in $blocks; do echo "vdd_$block vdd_$block 0 {vdd}"; done)
$controls

* reference through a source impedance, with real edges
vref ref_source 0 $ref
rref ref_source ref 200
cref ref 0 20f

xpll ref b5 b4 b3 b2 b1 b0 hold cpen biasen ck800 fb fbq q4 wlo whi$supplies 0 pll
* converter clock input
cload ck800 0 100f
cq4 q4 0 5f
cfbq fbq 0 5f
cwlo wlo 0 5f
cwhi whi 0 5f

* differential kick so the ring starts at once
.ic v(xpll.p1)={0.7*vdd} v(xpll.n1)={0.4*vdd}
$initial
.option method=trap rshunt=1e9
.tran 10p ${stop_ns}n 0 $step
.save $saved

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
run
wrdata $name.txt $saved
.endc
.end
EOF
}

frequency() {
    "$meas" freq "$1.txt" "v(ck800)" "$2" "$3" "$(awk -v v="$vdd" 'BEGIN { print 0.5 * v }')" | awk '/^freq_hz =/ { print $3 }'
}

# band search at VMID, as the logic does it: hold on, pump off
held_frequency() {
    local code=$1
    write_deck "band$code" "$(held_controls "$code" "{vdd}" 0)" 0 "$held_ns" "" "v(ck800)"
    simulate "band$code.sp"
    frequency "band$code" 10n "${held_ns}n"
}

code=0
f_code=
for bit in 32 16 8 4 2 1; do
    trial=$((code + bit))
    f=$(held_frequency $trial)
    [ -n "$f" ] || { echo "loop bench: no frequency for band $trial" >&2; exit 1; }
    echo "search band $trial: $f Hz"
    if awk -v f="$f" -v t="$target_hz" 'BEGIN { exit !(f >= t) }'; then
        code=$trial
        f_code=$f
    fi
done
[ -n "$f_code" ] || { echo "loop bench: even band 1 runs below 800 MHz at VMID" >&2; exit 1; }

# The model's blocks are characterised from here, beside the transistor runs that
# follow, and only as far as the step response needs: the preset band and its
# neighbours at this corner's temperature. Only the comparison after the closed loop
# reads them. A failure leaves agree_pct unmeasured and the transistor run goes on.
# The characterisation runs in a process group of its own, so that a bench that stops
# early takes it down whole.
codes=$(for neighbour in $((code - 1)) "$code" $((code + 1)); do
    (( neighbour < 0 || neighbour > 63 )) || echo "$neighbour"
done | xargs)
characterise_started=$(date +%s)
(cd "$root" && CHARACTERISE_CODES="$codes" CHARACTERISE_TEMPS="$temp" \
    exec setsid benches/characterise.sh "$work/model") > characterise.log 2>&1 &
characterise_pid=$!
stop_characterisation() {
    if [ -n "${characterise_pid:-}" ]; then
        kill -TERM -- "-$characterise_pid" 2> /dev/null || true
        wait "$characterise_pid" 2> /dev/null || true
    fi
}
trap stop_characterisation EXIT

# control voltage for 800 MHz in that band, from VMID and a point 0.1 V below
vlow=$(awk -v v="$vmid" 'BEGIN { print v - 0.1 }')
write_deck slope "$(held_controls "$code" 0 0)" 0 "$held_ns" ".ic v(xpll.vc)=$vlow v(xpll.vint)=$vlow" "v(ck800)"
simulate slope.sp
f_low=$(frequency slope 10n "${held_ns}n")
[ -n "$f_low" ] || { echo "loop bench: no frequency below VMID" >&2; exit 1; }
slope=$(awk -v fm="$f_code" -v fl="$f_low" -v vm="$vmid" -v t="$target_hz" \
    'BEGIN { k = (fm - fl) / 0.1; if (k <= 0) exit 1; print vm + (t - fm) / k, k }') \
    || { echo "loop bench: frequency does not rise with VC in band $code" >&2; exit 1; }
read -r vc_first kvco <<< "$slope"

# one more step of the secant, so the loop starts within a few MHz
write_deck secant "$(held_controls "$code" 0 0)" 0 "$held_ns" ".ic v(xpll.vc)=$vc_first v(xpll.vint)=$vc_first" "v(ck800)"
simulate secant.sp
f_first=$(frequency secant 10n "${held_ns}n")
[ -n "$f_first" ] || { echo "loop bench: no frequency at $vc_first V" >&2; exit 1; }
vc_preset=$(awk -v v="$vc_first" -v f="$f_first" -v k="$kvco" -v t="$target_hz" 'BEGIN { print v + (t - f) / k }')
echo "preset band $code, vc $vc_preset V, kvco $kvco Hz/V"

# The drains of the bank's off switches are clamped. Were they floating, the ring's
# swing would pull them below ground, their junctions would rectify it, and they
# would charge up for microseconds, so the ring would speed up at a fixed VC all
# through the loop run. Their mean, weighted by bit, is saved in every run that
# starts at the preset, and its effect on the frequency is taken from a run with
# those drains started at 0.15 V. Drains that come back no higher than the preset's
# level are held, and the bank then adds no drift.
bank_nodes=
bank_weights=
for bit in 5 4 3 2 1 0; do
    if (( !((code >> bit) & 1) )); then
        for side in p1 n1 p2 n2; do
            bank_nodes+=" v(xpll.xvco.sw$bit$side)"
            bank_weights+=" $((1 << bit))"
        done
    fi
done
bank_start() {
    local node
    for node in $bank_nodes; do echo ".ic $node=$1"; done
}

# time mean of the saved bank nodes over windows of a width from a start, one a line;
# the nodes come from the given column on
bank_mean() {
    awk -v start="$2" -v width="$3" -v count="$4" -v first="$5" -v weights="$bank_weights" '
        BEGIN { n = split(weights, w, " "); for (i = 1; i <= n; i++) total += w[i] }
        NR > 1 {
            level = 0
            for (i = 1; i <= n; i++) level += w[i] * $(first + i - 1) / total
            k = $1 >= start ? int(($1 - start) / width) : -1
            if (NR > 2 && k >= 0 && k < count && previous_k == k) { sum[k] += (level + previous) / 2 * ($1 - previous_t); span[k] += $1 - previous_t }
            previous = level; previous_t = $1; previous_k = k
        }
        END { for (k = 0; k < count; k++) if (span[k] > 0) printf "%.6g\n", sum[k] / span[k]; else print "none" }' "$1"
}

# frequency at the preset itself, where the model starts, and again at half the step
write_deck preset "$(held_controls "$code" 0 0)" 0 "$held_ns" ".ic v(xpll.vc)=$vc_preset v(xpll.vint)=$vc_preset" "v(ck800)$bank_nodes" "$converged_step"
simulate preset.sp
f_preset=$(frequency preset 10n "${held_ns}n")
[ -n "$f_preset" ] || { echo "loop bench: no frequency at the preset" >&2; exit 1; }
write_deck preset_half "$(held_controls "$code" 0 0)" 0 "$held_ns" ".ic v(xpll.vc)=$vc_preset v(xpll.vint)=$vc_preset" "v(ck800)" "$half_step"
simulate preset_half.sp
f_half=$(frequency preset_half 10n "${held_ns}n")
[ -n "$f_half" ] || { echo "loop bench: no frequency at the preset at half the step" >&2; exit 1; }
read -r step_check step_converged <<< "$(awk -v f="$f_preset" -v h="$f_half" -v limit="$converged_pct" \
    'BEGIN { d = 100 * (h / f - 1); printf "%.4f %d\n", d, (d <= limit && d >= -limit) }')"
echo "preset at $converged_step reads $f_preset Hz and at $half_step $f_half Hz, $step_check %"
(( step_converged )) || echo "loop bench: the ring has not converged at $converged_step, the preset at $half_step differs by $step_check %, past $converged_pct %" >&2

bank_slope=0
bank_preset=0
if [ -n "$bank_nodes" ]; then
    write_deck bank "$(held_controls "$code" 0 0)" 0 "$held_ns" ".ic v(xpll.vc)=$vc_preset v(xpll.vint)=$vc_preset
$(bank_start 0.15)" "v(ck800)$bank_nodes" "$converged_step"
    simulate bank.sp
    f_bank=$(frequency bank 10n "${held_ns}n")
    window=$(awk -v h="$held_ns" 'BEGIN { print (h - 10) * 1e-9 }')
    bank_preset=$(bank_mean preset.txt 10e-9 "$window" 1 3)
    bank_raised=$(bank_mean bank.txt 10e-9 "$window" 1 3)
    bank_slope=$(awk -v f0="$f_preset" -v f1="$f_bank" -v v0="$bank_preset" -v v1="$bank_raised" \
        'BEGIN { if (f1 == "" || v0 == "none" || v1 == "none") exit 1; if (v1 - v0 < 0.05) print 0; else print (f1 - f0) / (v1 - v0) }') \
        || { echo "loop bench: no frequency or bank level in the raised bank run" >&2; exit 1; }
    echo "bank drains at $bank_preset V at the preset and $bank_raised V when started at 0.15 V, $bank_slope Hz/V"
fi

# pump current at the preset, from the PFD driven 5 ns early and late
# against an aligned cycle, with the pump fed by the bias block
half=$(awk -v v="$vdd" 'BEGIN { print 0.5 * v }')
clock_pwl() {
    awk -v v="$vdd" "$@" 'BEGIN {
        printf "pwl(0 0"
        for (k = 0; k < 9; k++) {
            edge = 10 + 20 * k + (k >= 3 && k < 6 ? -shift : 0) + (k >= 6 ? shift : 0)
            printf " %.4fn 0 %.4fn %g %.4fn %g %.4fn 0", edge - 0.05, edge + 0.05, v, edge + 9.95, v, edge + 10.05
        }
        printf ")"
    }'
}
cat > pump.sp <<EOF
* pump
.include $header
.include $netlist

vdd vdd 0 {vdd}
vbiasen biasen 0 {vdd}
xbias biasen ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
* the bias currents the pump does not use end at mid-supply
vib_vco ib_vco 0 $half
vib_buf ib_buf 0 $half
vib_cmp ib_cmp 0 $half

vref ref_source 0 $(clock_pwl -v shift=5)
rref ref_source ref 200
cref ref 0 20f
vfb fb_source 0 $(clock_pwl -v shift=0)
rfb fb_source fb 200
cfb fb 0 20f

xpfd ref fb ru rd up dn vdd 0 pfd
vcpen cpen 0 {vdd}
xcp up dn cpen ib_cp vc ru rd vdd 0 cp
vvc vc 0 $vc_preset

* filter resistor at the corner, 50 mV across it
xlf rtop rbottom rhold rmid 0 lf
vrtop rtop 0 $(awk -v v="$vmid" 'BEGIN { print v + 0.05 }')
vrbottom rbottom 0 $vmid
vrhold rhold 0 0
vrmid rmid 0 $vmid

.ic v(xpfd.u1)={vdd} v(xpfd.d1)={vdd} v(xpfd.u2)={vdd} v(xpfd.d2)={vdd}
.option method=trap
.tran 10p 190n 0 25p

.control
run
meas tran q_aligned integ i(vvc) from=42.5n to=62.5n
meas tran q_early integ i(vvc) from=102.5n to=122.5n
meas tran q_late integ i(vvc) from=162.5n to=182.5n
meas tran i_filter avg i(vrtop) from=100n to=190n
echo "result q_aligned $&q_aligned"
echo "result q_early $&q_early"
echo "result q_late $&q_late"
echo "result i_filter $&i_filter"
.endc
.end
EOF
simulate pump.sp
pump_result() {
    awk -v name="$1" '$1 == "result" && $2 == name && $3 ~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/ { print $3 }' pump.log | tail -1
}
q_aligned=$(pump_result q_aligned)
q_early=$(pump_result q_early)
q_late=$(pump_result q_late)
i_filter=$(pump_result i_filter)
[ -n "$q_aligned" ] && [ -n "$q_early" ] && [ -n "$q_late" ] && [ -n "$i_filter" ] \
    || { echo "loop bench: pump or filter measurement failed" >&2; exit 1; }

# crossover and run length: a third of the step decays with 0.763/f_c, and LOCK
# must be high over the last 20 cycles
# The source above the filter resistor delivers its current, so i(vrtop) is negative.
crossover=$(awk -v qa="$q_aligned" -v qe="$q_early" -v ql="$q_late" \
    -v i="$i_filter" -v k="$kvco" -v per="$ref_period_ns" -v lock="$lock_cycles" 'BEGIN {
        up = (qe - qa) / 5e-9; down = (qa - ql) / 5e-9
        if (up <= 0 || down <= 0 || i >= 0) exit 1
        icp = (up + down) / 2; r = 0.05 / -i
        fc = icp * k * r * (1 - 1 / 36) / (2 * 3.14159265 * 16)
        n = int(3 * 0.763 / fc / (per * 1e-9)) + 1
        if (n < lock + 20) n = lock + 20
        print icp, r, fc, n }') \
    || { echo "loop bench: the pump or the filter measured no current" >&2; exit 1; }
read -r icp filter_r fc cycles <<< "$crossover"
echo "pump charge a cycle aligned, 5 ns early and 5 ns late: $q_aligned, $q_early, $q_late C"

# the logic, compiled for d_cosim
iverilog -g2012 -o pll_ctrl_cosim -s pll_ctrl_cosim "$root/circuits/pll_ctrl_cosim.sv" "$root"/rtl/*.sv > iverilog.log 2>&1 \
    || { echo "loop bench: the logic does not compile" >&2; cat iverilog.log >&2; exit 1; }

# The logic starts warm at the preset band and drives the blocks through 1 kohm,
# about a small standard cell. Outputs whose warm value is one leave the logic
# inverted (see pll_ctrl_cosim) and are inverted back here.
logic_controls() {
    local bit sources="" inputs="" outputs=""
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then
            sources+="vinit$bit init$bit 0 {vdd}"$'\n'
            outputs+=" ~out_b$bit"
        else
            sources+="vinit$bit init$bit 0 0"$'\n'
            outputs+=" out_b$bit"
        fi
        inputs+=" init$bit"
    done
    cat <<EOF
.model logic_model d_cosim simulation="ivlng" sim_args=["$work/pll_ctrl_cosim"] delay=200p
.model to_logic adc_bridge in_low=$half in_high=$half rise_delay=1p fall_delay=1p
.model to_blocks dac_bridge out_low=0 out_high=$vdd out_undef=$half input_load=1e-15 t_rise=100p t_fall=100p
vrst rst 0 pwl(0 0 0.3n 0 0.4n {vdd})
vwarm warm 0 {vdd}
$sources
asample [ref rst fb fbq q4 wlo whi warm$inputs] [d_ref d_rst d_fb d_fbq d_q4 d_wlo d_whi d_warm d_init5 d_init4 d_init3 d_init2 d_init1 d_init0] to_logic
alogic [d_ref d_rst d_fb d_fbq d_q4 d_wlo d_whi d_warm d_init5 d_init4 d_init3 d_init2 d_init1 d_init0] [$outputs out_hold ~out_cpen ~out_biasen out_lock out_lol] logic_model
adrive [out_b5 out_b4 out_b3 out_b2 out_b1 out_b0 out_hold out_cpen out_biasen out_lock out_lol] [drive_b5 drive_b4 drive_b3 drive_b2 drive_b1 drive_b0 drive_hold drive_cpen drive_biasen lock lol] to_blocks
rb5 drive_b5 b5 1k
rb4 drive_b4 b4 1k
rb3 drive_b3 b3 1k
rb2 drive_b2 b2 1k
rb1 drive_b1 b1 1k
rb0 drive_b0 b0 1k
rhold drive_hold hold 1k
rcpen drive_cpen cpen 1k
rbiasen drive_biasen biasen 1k
EOF
}

# FB starts low with the Johnson pair cleared, so its first edge is a rising one.
# The synchronous divide-by-4 starts in state 011, where the quarter-rate clock is already
# high, so the first FB edge comes four clocks later, far enough for REF to lead it.
# Where a fast ring brings that edge too close to the reset release, the pair starts
# with FBQ high instead, two quarter-rate edges before FB rises.
# The precharged PFD's dynamic nodes have no defined operating point, so they start
# precharged with both outputs low. A run without REF finds the first FB edge.
preset=".ic v(xpll.vc)=$vc_preset v(xpll.vint)=$vc_preset"
idle=".ic v(xpll.xpfd.u1)={vdd} v(xpll.xpfd.d1)={vdd} v(xpll.xpfd.u2)={vdd} v(xpll.xpfd.d2)={vdd}"
johnson_start() {
    local follow=$1 followb=$2
    echo ".ic v(xpll.xdiv.lead)=0 v(xpll.xdiv.leadb)={vdd} v(xpll.xdiv.follow)=$follow v(xpll.xdiv.followb)=$followb"
    echo ".ic v(xpll.xdiv.xlead.master)=0 v(xpll.xdiv.xlead.masterb)={vdd} v(xpll.xdiv.xfollow.master)=$follow v(xpll.xdiv.xfollow.masterb)=$followb"
    echo ".ic v(xpll.xdiv.toggle)=0 v(xpll.xdiv.early)={vdd} v(xpll.xdiv.lateb)=0"
}
for fbq_start in low high; do
    if [ "$fbq_start" = low ]; then cleared=$(johnson_start 0 "{vdd}"); else cleared=$(johnson_start "{vdd}" 0); fi
    write_deck prerun "$(logic_controls)" 0 15 "$preset
$idle
$cleared" "v(fb) v(ck800)" "$converged_step"
    simulate prerun.sp
    fb_start=$(awk 'NR == 2 { print $2 }' prerun.txt)
    awk -v v="$fb_start" -v h="$half" 'BEGIN { exit !(v < h) }' \
        || { echo "loop bench: FB starts high ($fb_start V)" >&2; exit 1; }
    fb1=$("$meas" edges prerun.txt "v(fb)" 0 15n "$vmid" | awk '/^edge / && !found++ { print $2 }')
    [ -n "$fb1" ] || { echo "loop bench: no FB edge in the first 15 ns" >&2; exit 1; }
    echo "first FB edge at $fb1 ns with FBQ starting $fbq_start"

    # reference leading the first FB edge by the phase error, after the reset release
    ref1=$(awk -v a="$fb1" -v pe="$phase_error_ns" 'BEGIN { printf "%.4f", a - pe }')
    awk -v r="$ref1" 'BEGIN { exit !(r > 0.5) }' && break
done
awk -v r="$ref1" 'BEGIN { exit !(r > 0.5) }' \
    || { echo "loop bench: the first FB edge at $fb1 ns leaves no room for REF to lead it" >&2; exit 1; }
loop_ns=$(awk -v r="$ref1" -v n="$cycles" -v per="$ref_period_ns" 'BEGIN { printf "%.4f", r + n * per + 10 }')
ref=$(awk -v first="$ref1" -v per="$ref_period_ns" -v stop="$loop_ns" -v v="$vdd" 'BEGIN {
    printf "pwl(0 0"
    for (edge = first; edge < stop; edge += per)
        printf " %.4fn 0 %.4fn %g %.4fn %g %.4fn 0", edge - 0.05, edge + 0.05, v, edge + per / 2 - 0.05, v, edge + per / 2 + 0.05
    printf ")"
}')
write_deck loop "$(logic_controls)" "$ref" "$loop_ns" "$preset
$idle
$cleared" "v(ref) v(fb) v(ck800) v(xpll.vc) v(xpll.up) v(xpll.dn) v(lock) v(lol)$bank_nodes$currents" "$converged_step"
started=$(date +%s)
simulate loop.sp
echo "closed loop took $(( $(date +%s) - started )) s"

# no PFD output may still be high late in the first reference cycle
held=$(awk -v t0="$(awk -v r="$ref1" 'BEGIN { print (r + 10) * 1e-9 }')" \
    -v t1="$(awk -v r="$ref1" 'BEGIN { print (r + 19.5) * 1e-9 }')" -v h="$half" \
    'NR > 1 && $1 >= t0 && $1 <= t1 { n++; if ($6 > h || $7 > h) held = 1 }
     END { if (n) print held + 0 }' loop.txt)
[ -n "$held" ] || { echo "loop bench: no samples late in the first cycle" >&2; exit 1; }

# lock over the last 20 reference cycles
window_start=$(awk -v s="$loop_ns" -v per="$ref_period_ns" 'BEGIN { print s - 20 * per - 1 }')
phase=$("$meas" phase loop.txt "v(ref)" "v(fb)" "${window_start}n" "${loop_ns}n" "$vmid")
f_locked=$(frequency loop "${window_start}n" "${loop_ns}n")
phase_max=$(awk '/^phase_max_ns =/ { print $3 }' <<< "$phase")
phase_mean=$(awk '/^phase_mean_ns =/ { print $3 }' <<< "$phase")
window_cycles=$(awk '/^phase_cycles =/ { print $3 }' <<< "$phase")
drift=$(awk '/^cycle / { n++; x = n; y = $3; sx += x; sy += y; sxx += x * x; sxy += x * y }
    END { if (n >= 2) printf "%.4f", 1e3 * (n * sxy - sx * sy) / (n * sxx - sx * sx) }' <<< "$phase")

# LOCK over the window, the cycle it last rose at, and LOL over the whole run
read -r logic_lock lock_rise_ns logic_lol <<< "$(awk -v h="$half" -v t0="${window_start}e-9" 'NR > 1 {
        if ($8 > h && !high) rise = $1
        high = $8 > h
        if ($1 >= t0) { seen = 1; if (!high) low = 1 }
        if ($9 > h) lol = 1 }
    END { if (seen) print low ? 0 : 1, high ? rise * 1e9 : "none", lol + 0 }' loop.txt)"
lock_rise_cycle=none
[ "$lock_rise_ns" = none ] || lock_rise_cycle=$(awk -v t="$lock_rise_ns" -v r="$ref1" -v per="$ref_period_ns" \
    'BEGIN { print int((t - r) / per) + 1 }')
[ -n "$phase_max" ] && [ -n "$phase_mean" ] && [ -n "$f_locked" ] && [ -n "$drift" ] && [ -n "$logic_lol" ] \
    || { echo "loop bench: lock measurement failed" >&2; exit 1; }

# phase-step record for the model
"$meas" phase loop.txt "v(ref)" "v(fb)" 0 "${loop_ns}n" "$vmid" | awk '/^cycle/' > phase_error.txt
[ -s phase_error.txt ] || { echo "loop bench: no phase-step record" >&2; exit 1; }

# The first reference edge must find FB the set phase error behind it. A record that
# starts at a later edge found no FB edge within half a period of the first one.
read -r first_ns first_phase <<< "$(awk 'NR == 1 { print $2, $3 }' phase_error.txt)"
first_ok=$(awk -v t="$first_ns" -v r="$ref1" -v p="$first_phase" -v pe="$phase_error_ns" \
    'BEGIN { d = p + pe; print (t - r < 1 && r - t < 1 && d <= 0.1 && d >= -0.1) ? 1 : 0 }')
(( first_ok )) || echo "loop bench: the first cycle at $first_ns ns reads $first_phase ns, not -$phase_error_ns ns at $ref1 ns" >&2

locked=$(awk -v p="$phase_max" -v m="$phase_mean" -v s="$drift" -v n="$window_cycles" -v f="$f_locked" \
    -v t="$target_hz" -v lock="$logic_lock" -v lol="$logic_lol" -v held="$held" -v first="$first_ok" 'BEGIN {
        d = f / t - 1
        ok = p <= 0.5 && p >= -0.5 && m <= 0.15 && m >= -0.15 && s < 5 && s > -5 && n >= 20
        ok = ok && d <= 0.001 && d >= -0.001 && lock == 1 && lol == 0 && held == 0 && first == 1
        print ok ? 1 : 0 }')

# power of the analog blocks over the same window, each from its own supply, in the
# order of the currents at the end of each line
read -r power block_powers <<< "$(awk -v t0="${window_start}e-9" -v v="$vdd" -v count="$(wc -w <<< "$blocks")" 'NR > 1 && $1 >= t0 {
        if (n) { for (k = 1; k <= count; k++) sum[k] += prev_i[k] * ($1 - prev_t); span += $1 - prev_t }
        for (k = 1; k <= count; k++) prev_i[k] = -$(NF - count + k)
        prev_t = $1; n++ }
    END {
        if (span <= 0) exit
        for (k = 1; k <= count; k++) { p[k] = 1e3 * v * sum[k] / span; total += p[k] }
        printf "%.6g", total
        for (k = 1; k <= count; k++) printf " %.6g", p[k]
        print "" }' loop.txt)"
[ -n "$power" ] || { echo "loop bench: no supply current" >&2; exit 1; }

# the ring's drift for the model, from the bank drains a reference period at a time
bank_levels() {
    if [ -n "$bank_nodes" ]; then
        bank_mean loop.txt "${ref1}e-9" "${ref_period_ns}e-9" "$cycles" 10
    else
        for (( k = 0; k < cycles; k++ )); do echo 0; done
    fi
}
if ! bank_levels | awk -v per="$ref_period_ns" -v s="$bank_slope" -v v0="$bank_preset" '
        $1 == "none" { exit 1 }
        { printf "drift %.4f %.6g\n", (NR - 0.5) * per, s * ($1 - v0) }' > drift.txt; then
    echo "loop bench: no bank level in a cycle of the loop run" >&2
    rm -f drift.txt
fi

# the characterisation begun before the preset, whose log follows here whole
characterised=0
if wait "$characterise_pid"; then
    characterised=1
fi
characterise_pid=
cat characterise.log
(( characterised )) || echo "loop bench: characterisation failed, agree_pct not measured" >&2
echo "loop bench: characterisation of bands $codes at $temp C, beside the runs above, took $(( $(stat -c %Y characterise.log) - characterise_started )) s"

# model from the transistors' own preset frequency, against the same record
# A failure here leaves agree_pct unprinted, so its row fails as not measured,
# while the transistor figures above stand.
agree=
if (( characterised )); then
    if [ ! -s drift.txt ]; then
        echo "loop bench: no drift table, agree_pct not measured" >&2
    elif ! "$root/build/bin/pll_model" model/params.txt agree --transistor phase_error.txt --band "$code" \
        --vc "$vc_preset" --phase-ns "$phase_error_ns" --ns "$loop_ns" --start-hz "$f_preset" \
        --drift drift.txt > agree.txt 2>&1; then
        echo "loop bench: the model comparison failed, agree_pct not measured" >&2
        tail -5 agree.txt >&2
    else
        agree=$(awk '$1 == "agree_pct" && $2 == "=" { print $3 }' agree.txt)
        [ -n "$agree" ] || echo "loop bench: the model printed no agree_pct" >&2
        grep -E '^(model|transistor)_' agree.txt || true
    fi
fi

echo "band = $code"
echo "vc_preset_v = $vc_preset"
echo "kvco_mhz_per_v = $(awk -v k="$kvco" 'BEGIN { print k / 1e6 }')"
echo "preset_mhz = $(awk -v f="$f_preset" 'BEGIN { printf "%.4f", f / 1e6 }')"
echo "preset_half_step_mhz = $(awk -v f="$f_half" 'BEGIN { printf "%.4f", f / 1e6 }')"
echo "step_check_pct = $step_check"
echo "step_converged = $step_converged"
[ ! -s drift.txt ] || echo "bank_drift_mhz = $(awk '$1 == "drift" { d = $3 } END { printf "%.4f", d / 1e6 }' drift.txt)"
echo "icp_ua = $(awk -v i="$icp" 'BEGIN { printf "%.3f", i * 1e6 }')"
echo "filter_r_kohm = $(awk -v r="$filter_r" 'BEGIN { printf "%.3f", r / 1e3 }')"
echo "fc_mhz = $(awk -v f="$fc" 'BEGIN { printf "%.4f", f / 1e6 }')"
echo "run_cycles = $cycles"
echo "run_ns = $loop_ns"
echo "pfd_held = $held"
echo "first_phase_ns = $first_phase"
if [ "$lock_rise_cycle" = none ]; then echo "loop bench: LOCK is low at the end of the run" >&2; else echo "lock_rise_cycle = $lock_rise_cycle"; fi
echo "freq_locked_mhz = $(awk -v f="$f_locked" 'BEGIN { printf "%.6f", f / 1e6 }')"
echo "phase_max_ns = $phase_max"
echo "phase_mean_ps = $(awk -v m="$phase_mean" 'BEGIN { printf "%.2f", m * 1e3 }')"
echo "phase_drift_ps_per_cycle = $drift"
echo "logic_lock = $logic_lock"
echo "logic_lol = $logic_lol"
echo "locked = $locked"
echo "power_mw = $power"
read -r -a block_power <<< "$block_powers"
index=0
for block in $blocks; do
    echo "power_${block}_mw = ${block_power[index]}"
    index=$((index + 1))
done
[ -z "$agree" ] || echo "agree_pct = $agree"

# the model's gain at the preset band over the same secant, against the transistors'
kvco_model=
if [ -s model/params.txt ] && "$root/build/bin/pll_model" model/params.txt kvco --band "$code" \
    --vc-low "$vlow" --vc-high "$vmid" > kvco_model.txt 2>&1; then
    kvco_model=$(awk '$1 == "model_kvco_mhz_per_v" && $2 == "=" { print $3 }' kvco_model.txt)
fi
if [ -n "$kvco_model" ]; then
    echo "model_kvco_mhz_per_v = $kvco_model"
    echo "kvco_model_error_pct = $(awk -v m="$kvco_model" -v k="$kvco" 'BEGIN { d = 100 * (m * 1e6 / k - 1); printf "%.3f", d < 0 ? -d : d }')"
else
    echo "loop bench: no model K_VCO at the preset band, kvco_model_error_pct not measured" >&2
fi
echo "wall time of this point: $SECONDS s"
(( characterised )) || exit 1
