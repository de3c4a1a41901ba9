#!/usr/bin/env bash
# random jitter of the locked loop at one operating point, from the ring's ISF and device noise
set -euo pipefail
shopt -s inherit_errexit

usage="usage: jitter.sh PARAMS_FILE BAND VC KVCO ICP TEMP"
root=$(cd "$(dirname "$0")/.." && pwd)
params=$(realpath "${1:?$usage}")
band=${2:?$usage}
vc=${3:?$usage}
kvco=${4:?$usage}
icp=${5:?$usage}
temp=${6:?$usage}
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
vdd=${SIGNOFF_VDD:?}
meas=$root/build/bin/meas
carrier_hz=800e6
band_low_hz=10e3
band_high_hz=25e6

fail() { echo "jitter: $*" >&2; exit 1; }

positive() {
    awk -v x="$1" 'BEGIN { exit !(x ~ /^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][+-]?[0-9]+)?$/ && x + 0 > 0) }' \
        || fail "$2 '$1' is not a positive number"
}

[ -x "$meas" ] || fail "$meas is missing, run make meas"
[[ $band =~ ^[0-9]+$ ]] && (( band <= 63 )) || fail "band '$band' is not a code from 0 to 63"
positive "$vc" VC
positive "$kvco" KVCO
positive "$icp" ICP
awk -v x="$temp" 'BEGIN { exit !(x ~ /^[+-]?[0-9]+([.][0-9]*)?$/) }' || fail "TEMP '$temp' is not a temperature"

# one key of the parameter file
parameter() {
    local value
    value=$(awk -v key="$1" '{ sub(/#.*/, "") } $1 == key && NF == 2 { print $2; found++ } END { exit found != 1 }' "$params") \
        || fail "$params has no single line '$1 VALUE'"
    positive "$value" "$1"
    echo "$value"
}
ref_hz=$(parameter ref_hz)
divide=$(parameter divide)
filter_r=$(parameter filter_r)
filter_cs=$(parameter filter_cs)
filter_cp=$(parameter filter_cp)

# time each output of the PFD is high in a reference period at zero phase, from its table
read -r up_on dn_on <<< "$(awk '{ sub(/#.*/, "") } $1 == "pfd" && NF == 4 { print $2, $3, $4 }' "$params" | sort -g | awk '
    BEGIN { n = 0 }
    { offset[n] = $1; up[n] = $2; dn[n] = $3; n++ }
    END {
        for (i = 1; i < n; i++) if (offset[i - 1] <= 0 && offset[i] >= 0) {
            w = offset[i] > offset[i - 1] ? -offset[i - 1] / (offset[i] - offset[i - 1]) : 0
            printf "%.6g %.6g\n", up[i - 1] + w * (up[i] - up[i - 1]), dn[i - 1] + w * (dn[i] - dn[i - 1])
            exit
        }
    }')"
[ -n "${dn_on:-}" ] || fail "$params has no pfd table around zero offset"

# under signoff the run's own folder, since the model bench calls this from the project root
mkdir -p "${SIGNOFF_DIR:-.}/jitter"
cd "${SIGNOFF_DIR:-.}/jitter"

# the operating point's temperature overrides the corner's, since the last .temp wins
models=".include $header
.temp $temp"

. "$root/benches/jitter_decks.sh"

# VC that holds the carrier at this band and temperature, as the locked loop would
# The model's fit can leave the ring some MHz off, and kicks spaced by the carrier's
# period then bunch into a small part of the ring's cycle, so the ring is trimmed
# first, by a step on the model's gain and then by secant steps.
trim_stop=$(awk -v t0="$settle" -v f="$carrier_hz" 'BEGIN { printf "%.6e", t0 + 24 / f }')
near_carrier() { awk -v f="$1" -v c="$carrier_hz" 'BEGIN { exit !((f - c) ^ 2 < (2.5e-3 * c) ^ 2) }'; }
ring_hz=
gain=$kvco
for trim in 1 2 3 4; do
    cat > trim_$trim.sp <<EOF
* ring alone at the operating point
$(operating_point)
$(ring a)

.ic v(p1_a)=$vdd v(n1_a)=0
.option method=trap rshunt=1e12

.control
$(output_settings)
tran 1p $trim_stop 0 $(awk -v f="$carrier_hz" 'BEGIN { printf "%.4e", 1 / f / 50 }')
let ring_a = v(p1_a) - v(n1_a)
wrdata trim_$trim.txt ring_a
.endc
.end
EOF
    simulate trim_$trim.sp
    ring_hz=$("$meas" freq trim_$trim.txt ring_a "$settle" "$trim_stop" 0 | awk '$1 == "freq_hz" && $2 == "=" { print $3 }')
    positive "$ring_hz" "ring frequency at VC $vc"
    echo "jitter: trim $trim, VC $vc V, ring $(awk -v f="$ring_hz" 'BEGIN { printf "%.3f", f / 1e6 }') MHz" >&2
    near_carrier "$ring_hz" && break
    if [ "$trim" -gt 1 ]; then
        gain=$(awk -v v="$vc" -v f="$ring_hz" -v v0="$last_vc" -v f0="$last_hz" -v k="$gain" \
            'BEGIN { g = (f - f0) / (v - v0); printf "%.6e", (g > 0 ? g : k) }')
    fi
    last_vc=$vc
    last_hz=$ring_hz
    vc=$(awk -v v="$vc" -v f="$ring_hz" -v c="$carrier_hz" -v k="$gain" 'BEGIN { printf "%.6f", v + (c - f) / k }')
    awk -v v="$vc" -v d="$vdd" 'BEGIN { exit !(v > 0 && v < d) }' || fail "VC for the carrier would leave the supply ($vc V)"
done
near_carrier "$ring_hz" || fail "the ring does not reach the carrier within 0.25 % at band $band by VC"

# impulse sensitivity from charge kicks on P1 of copy b, against the unkicked copy a
# Both copies sit in one transient so that they share every time step, and the crossing
# times differ only by what the kicks did.
kicks=24
kick_spacing=2
kick_charge=2e-15
kick_width=20e-12
period=$(awk -v f="$ring_hz" 'BEGIN { printf "%.6e", 1 / f }')
kick_times=$(awk -v n="$kicks" -v s="$kick_spacing" -v t0="$settle" -v p="$period" \
    'BEGIN { for (k = 0; k < n; k++) printf "%.6e\n", t0 + k * (s + 1 / n) * p }')
stop=$(awk -v t0="$settle" -v n="$kicks" -v s="$kick_spacing" -v p="$period" \
    'BEGIN { printf "%.6e", t0 + n * (s + 1 / n) * p + 3 * p }')
kick_source=$(awk -v q="$kick_charge" -v w="$kick_width" '
    BEGIN { peak = 2 * q / w; printf "pwl(0 0" }
    { printf " %.6e 0 %.6e %.6e %.6e 0", $1 - w / 2, $1, peak, $1 + w / 2 }
    END { printf ")" }' <<< "$kick_times")

# pump current noise into VC with each output held, and with both off; filter noise at VC
# with the pump's high impedance, so the divider of R, C_S and C_P is in it
cat > pump_noise.sp <<EOF
* pump and filter noise at VC
$models
.include $netlist

vdd vdd 0 {vdd}
ven en 0 {vdd}
vup up 0 0
vdn dn 0 0
xbias en ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
xcp up dn en ib_cp vc_pump ru rd vdd 0 cp
cru ru 0 5f
crd rd 0 5f
vhold vc_pump 0 dc $vc ac 1
hsense pump_current 0 vhold 1
cib_vco ib_vco 0 10f
cib_buf ib_buf 0 10f
cib_cmp ib_cmp 0 10f

vpreset preset 0 dc $vc ac 1
vholdoff hold 0 0
xlf vc_filter vint hold preset 0 lf

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
alter vup dc = $vdd
noise v(pump_current) vhold dec 10 1e3 1e8
setplot previous
wrdata up_noise.txt onoise_spectrum
alter vup dc = 0
alter vdn dc = $vdd
noise v(pump_current) vhold dec 10 1e3 1e8
setplot previous
wrdata dn_noise.txt onoise_spectrum
alter vdn dc = 0
noise v(pump_current) vhold dec 10 1e3 1e8
setplot previous
wrdata off_noise.txt onoise_spectrum
noise v(vc_filter) vpreset dec 10 1e3 1e8
setplot previous
wrdata filter_noise.txt onoise_spectrum
.endc
.end
EOF

# the pump's deck beside the ring's transient
( simulate pump_noise.sp ) &
pump_pid=$!

# the copy a record of the divider's and the CK800 buffer's nets gives their edges
chain_vectors=$( { flatten div16 xdiv_a "ckdiv_a fb_a fbq_a q4_a vdd 0"; flatten buf xbufout_a "p2_a n2_a ck800_a ib_buf_a vdd 0"; } \
    | awk '$1 == "net" { print $2 }' | sort -u | awk '{ printf "v(%s) ", $1 }')

cat > isf.sp <<EOF
* ring kicked against its unkicked copy
$(operating_point)
$(ring a)
$(ring b)
ikick 0 p1_b $kick_source

* unbalanced start so the ring never waits on numerical noise
.ic v(p1_a)=$vdd v(n1_a)=0 v(p1_b)=$vdd v(n1_b)=0
.option method=trap rshunt=1e12

.control
$(output_settings)
tran 1p $stop 0 $(awk -v p="$period" 'BEGIN { printf "%.4e", p / 200 }')
let ring_a = v(p1_a) - v(n1_a)
let ring_b = v(p1_b) - v(n1_b)
wrdata isf.txt ring_a ring_b v(p1_a) v(n1_a) v(p2_a) v(n2_a)
wrdata chain.txt $chain_vectors
.endc
.end
EOF
simulate isf.sp
echo "$kick_times" > kick_times.txt

# crossings of the ring and of each node at its mid level, in ns
edges() { "$meas" edges isf.txt "$1" 0 "$stop" "$2" | awk '/^edge / { print $2 }'; }
edges ring_a 0 > ring_a.txt
edges ring_b 0 > ring_b.txt
for node in p1 n1 p2 n2; do
    level=$(awk -v c="v(${node}_a)" 'NR == 1 { for (i = 1; i <= NF; i++) if ($i == c) k = i; next }
        $1 > 5e-9 { if (lo == "" || $k < lo) lo = $k; if (hi == "" || $k > hi) hi = $k }
        END { print (lo + hi) / 2 }' isf.txt)
    edges "v(${node}_a)" "$level" > "${node}_edges.txt"
done

# phase shift of each kick from the crossing just before the next one
awk -v q="$kick_charge" -v w="$kick_width" -v stop="$stop" '
    BEGIN { n = 0; na = 0; nb = 0 }
    FILENAME == "kick_times.txt" { kick[n++] = $1 * 1e9; next }
    FILENAME == "ring_a.txt" { a[na++] = $1; next }
    FILENAME == "ring_b.txt" { b[nb++] = $1; next }
    END {
        if (na != nb || na < 20) { print "jitter: the kicked and unkicked rings cross " na " and " nb " times" > "/dev/stderr"; exit 1 }
        for (first = 0; a[first] < kick[0] / 2; first++);
        period = (a[na - 1] - a[first]) / (na - 1 - first)
        kick[n] = stop * 1e9
        for (k = -1; k < n; k++) {
            limit = (k + 1 < n ? kick[k + 1] : kick[n]) - w * 1e9
            for (i = 0; i < na && a[i] < limit; i++) last = i
            shift[k] = b[last] - a[last]
        }
        for (k = 0; k < n; k++) {
            phase = (kick[k] - a[first]) / period; phase -= int(phase)
            printf "%.6f %.6e\n", phase, -2 * 3.14159265358979 * (shift[k] - shift[k - 1]) / period / q
        }
        printf "%.9e\n", period * 1e-9 > "period.txt"
    }' kick_times.txt ring_a.txt ring_b.txt | sort -g > isf_p1.txt
awk -v n="$kicks" 'NR == 1 { first = $1 } NR > 1 && $1 - last > gap { gap = $1 - last } { last = $1 }
    END { if (1 + first - last > gap) gap = 1 + first - last; exit !(NR == n && gap < 2 / n) }' isf_p1.txt \
    || fail "the kicks leave part of the ring's cycle unsampled"
period=$(cat period.txt)
ring_hz=$(awk -v p="$period" 'BEGIN { printf "%.6e", 1 / p }')

# operating points along one late cycle of copy a, phase 0 at a rising crossing of P1 - N1,
# with the sensitivity of each ring node from the kicks on P1, shifted by that node's delay
# behind P1 (N1 half a period, P2 and N2 by the stage delay)
points=24
awk -v points="$points" -v period="$period" '
    function last_edge(file,    t, v) { while ((getline v < file) > 0) t = v; close(file); return t }
    function isf(x,    i) {
        x -= int(x); if (x < 0) x += 1
        for (i = 0; i < n && phase[i] < x; i++);
        lo = i == 0 ? n - 1 : i - 1; hi = i == n ? 0 : i
        span = phase[hi] - phase[lo]; if (span <= 0) span += 1
        into = x - phase[lo]; if (into < 0) into += 1
        return value[lo] + (value[hi] - value[lo]) * into / span
    }
    BEGIN { n = 0; rows = 0 }
    FILENAME == "isf_p1.txt" { phase[n] = $1; value[n] = $2; n++; next }
    FNR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; next }
    { t[rows] = $1 * 1e9; for (c in column) v[rows, c] = $column[c]; rows++ }
    END {
        p = period * 1e9
        p1 = last_edge("p1_edges.txt")
        delay["p1"] = 0
        split("n1 p2 n2", others, " ")
        for (k in others) { d = (last_edge(others[k] "_edges.txt") - p1) / p; delay[others[k]] = d - int(d) + (d < int(d) ? 1 : 0) }
        printf "node delays in periods: n1 %.3f p2 %.3f n2 %.3f\n", delay["n1"], delay["p2"], delay["n2"] > "/dev/stderr"
        while ((getline c < "ring_a.txt") > 0) if (c + 1.2 * p < t[rows - 1]) base = c
        split("p1 n1 p2 n2", nodes, " ")
        r = 0
        for (m = 0; m < points; m++) {
            at = base + m * p / points
            while (t[r + 1] < at) r++
            f = (at - t[r]) / (t[r + 1] - t[r])
            line = sprintf("%d %.5f", m, m / points)
            for (k = 1; k <= 4; k++) { c = "v(" nodes[k] "_a)"; line = line sprintf(" %.6f", v[r, c] + f * (v[r + 1, c] - v[r, c])) }
            for (k = 1; k <= 4; k++) line = line sprintf(" %.6e", isf(m / points - delay[nodes[k]]))
            print line
        }
    }' isf_p1.txt isf.txt > bias_points.txt

# devices of the ring and its bias block: vector name, drain or first node, source or second node
# Nodes of the ring's own subcircuit are reached from the top level by their flattened names.
awk '
    BEGIN { top["vc"] = "vc"; top["ib"] = "ib_vco"; top["p1"] = "p1"; top["n1"] = "n1"; top["p2"] = "p2"; top["n2"] = "n2" }
    function node(cell, name) {
        name = tolower(name)
        if (name == "vdd" || name == "vss" || name == "0") return "0"
        if (cell == "bias") return "ib_vco"
        return name in top ? top[name] : "xvco." name
    }
    tolower($1) == ".subckt" { cell = tolower($2); next }
    tolower($1) == ".ends" { cell = ""; next }
    (cell == "vco" || cell == "bias") && tolower($1) ~ /^x/ {
        model = tolower($6)
        if (model == "sg13_lv_nmos" || model == "sg13_lv_pmos")
            print "onoise_n.x" cell "." tolower($1) ".n" model, node(cell, $2), node(cell, $4)
        else if (tolower($5) == "rppd")
            print "onoise_n.x" cell "." tolower($1) ".nr1", node(cell, $2), node(cell, $3)
    }' "$netlist" > devices.txt
[ "$(awk '$1 ~ /xvco/' devices.txt | wc -l)" -gt 10 ] || fail "found no ring devices in $netlist"

# injection points whose transfer to the ISF-weighted node currents gives each device its sign;
# the switch nodes of the band bank couple through capacitors and are left out
awk '{ print $2; print $3 }' devices.txt | sort -u | grep -v -e '^0$' -e 'xvco\.sw' > injections.txt

# the ring at each operating point, nodes held by sources whose currents the ISF weighs
# The operating points are dealt to three decks that run side by side, as the
# characterisation's chains do, each with one ngspice thread.
ring_noise_deck() {
    local part=$1 parts=$2
    cat <<EOF
* ring noise at operating points along the cycle
$models
.include $netlist

vdd vdd 0 {vdd}
$(band_sources)
vvc vcs 0 dc $vc ac 1
xbias vdd ib_cp ib_vco ib_buf ib_cmp vlo vmid vhi vdd 0 bias
xrvc vcs vc 0 rppd w=1u l=7.7u b=0
xvco vc b5 b4 b3 b2 b1 b0 ib_vco p1 n1 p2 n2 vdd 0 vco
EOF
    index=1
    for node in p1 n1 p2 n2; do
        echo "vf$index $node 0 dc 0"
        echo "hsense$index sense$index 0 vf$index 1"
        index=$((index + 1))
    done
    echo "eweight1 sum1 0 sense1 0 0"
    echo "eweight2 sum2 sum1 sense2 0 0"
    echo "eweight3 sum3 sum2 sense3 0 0"
    echo "eweight4 out sum3 sense4 0 0"
    awk '{ printf "iinject%d %s 0 dc 0\n", NR, $1 }' injections.txt
    echo ".option rshunt=1e12"
    echo ".control"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "set numdgt=8"
    while read -r m x v1 v2 v3 v4 w1 w2 w3 w4; do
        (( m % parts == part )) || continue
        echo "alter vf1 dc = $v1"
        echo "alter vf2 dc = $v2"
        echo "alter vf3 dc = $v3"
        echo "alter vf4 dc = $v4"
        echo "alter eweight1 gain = $w1"
        echo "alter eweight2 gain = $w2"
        echo "alter eweight3 gain = $w3"
        echo "alter eweight4 gain = $w4"
        awk -v m="$m" '{ printf "tf v(out) iinject%d\nlet t = transfer_function\necho \"transfer %d %s $&t\"\n", NR, m, $1 }' injections.txt
        echo "noise v(out) vvc dec 10 1e3 1e8 1"
        echo "setplot previous"
        echo "wrdata noise_$m.txt $(awk '{ printf "%s ", $1 }' devices.txt)"
        echo "noise v(out) vvc lin 2 $ring_hz $(awk -v f="$ring_hz" 'BEGIN { printf "%.6e", 1.001 * f }') 1"
        echo "setplot previous"
        echo "wrdata harmonic_$m.txt $(awk '{ printf "%s ", $1 }' devices.txt)"
    done < bias_points.txt
    echo ".endc"
    echo ".end"
}
noise_parts=3
for ((part = 0; part < noise_parts; part++)); do
    ring_noise_deck "$part" "$noise_parts" > "ring_noise_$part.sp"
done

# the ring's decks, the edges' and the pump's side by side; any that fails fails the estimate
noise_pids=("$pump_pid")
for ((part = 0; part < noise_parts; part++)); do
    ( simulate "ring_noise_$part.sp" ) &
    noise_pids+=($!)
done
"$root/benches/edge_jitter.sh" "$vc" "$temp" "$ring_hz" "$ref_hz" > edges.log 2>&1 &
noise_pids+=($!)
noise_failed=0
for pid in "${noise_pids[@]}"; do
    wait "$pid" || noise_failed=1
done
[ "$noise_failed" -eq 0 ] || { cat edges.log >&2; fail "a noise deck failed"; }

# free-running phase noise of the ring
# Each device's noise at each operating point is its share of the ISF-weighted node currents.
# Near the carrier it counts as one slow source modulated along the cycle: the cycle mean of its
# signed root, with the sign of its transfer to the weighted currents, squared. Its noise at
# the harmonics adds the rest of its mean square over the cycle, taken at the ring frequency.
# Bias block devices take the sign of IB_VCO and are kept apart as the bias block's share. The
# bank switches couple through capacitors and have no sign, so they add as mean squares.
noise_files=$(for ((m = 0; m < points; m++)); do printf 'noise_%d.txt harmonic_%d.txt ' "$m" "$m"; done)
grep -h '^transfer ' $(for ((part = 0; part < noise_parts; part++)); do printf 'ring_noise_%d.log ' "$part"; done) > transfers.txt \
    || fail "the ring's noise logs have no transfers"
[ "$(wc -l < transfers.txt)" -eq $((points * $(wc -l < injections.txt))) ] || fail "the ring's noise logs lack transfers"
awk -v points="$points" '
    function db(x) { return 10 * log(x > 1e-300 ? x : 1e-300) / log(10) }
    BEGIN { pi = 3.14159265358979; devices = 0 }
    FILENAME == "transfers.txt" { transfer[$2, $3] = $4; known[$3] = 1; next }
    FILENAME == "devices.txt" { name[devices] = $1; drain[devices] = $2; source[devices] = $3; devices++; next }
    FNR == 1 { m = FILENAME; sub(/^[a-z]*_/, "", m); sub(/\.txt$/, "", m); harmonic = FILENAME ~ /^harmonic/; if (!harmonic) rows = 0; next }
    {
        if (NF != devices + 1) { print "jitter: " FILENAME " has " NF " columns for " devices " devices" > "/dev/stderr"; failed = 1; exit }
        if (harmonic) {
            if (FNR == 2) for (j = 0; j < devices; j++) high[m, j] = $(j + 2) ^ 2
            seen[m]++
            next
        }
        frequency[rows] = $1
        for (j = 0; j < devices; j++) power[m, j, rows] = $(j + 2) ^ 2
        rows++
    }
    END {
        if (failed) exit 1
        for (m = 0; m < points; m++) if (seen[m] != 2) { print "jitter: no ring noise at the harmonics for point " m > "/dev/stderr"; exit 1 }
        known["0"] = 1
        for (m = 0; m < points; m++) transfer[m, "0"] = 0
        for (j = 0; j < devices; j++) {
            coherent[j] = (drain[j] in known) && (source[j] in known)
            root = 0; square = 0
            for (m = 0; m < points; m++) {
                sign[j, m] = transfer[m, drain[j]] - transfer[m, source[j]] < 0 ? -1 : 1
                root += sign[j, m] * sqrt(high[m, j]) / points; square += high[m, j] / points
            }
            folded[j] = coherent[j] ? square - root ^ 2 : square
            if (folded[j] < 0) folded[j] = 0
        }
        for (i = 0; i < rows; i++) {
            total = 0; bias = 0
            for (j = 0; j < devices; j++) {
                root = 0; square = 0
                for (m = 0; m < points; m++) {
                    root += sign[j, m] * sqrt(power[m, j, i]) / points; square += power[m, j, i] / points
                }
                share = folded[j] + (coherent[j] ? root ^ 2 : square)
                total += share
                if (name[j] ~ /^onoise_n\.xbias\./) bias += share
                if (frequency[i] > 0.99e6 && frequency[i] < 1.01e6) printf "%s %.4e\n", name[j], share > "vco_devices.txt"
            }
            omega = 2 * pi * frequency[i]
            printf "%.6e %.4f %.4f %.4f\n", frequency[i], db(total / omega ^ 2 / 2), db((total - bias) / omega ^ 2 / 2), db(bias / omega ^ 2 / 2)
        }
    }' transfers.txt devices.txt $noise_files > vco_free.txt

# each source through the closed loop at the operating point, as L(f) in dBc/Hz
# Pump noise flows only while an output is on, so each side's noise counts with its share of
# the reference period, and the off state's for the rest. The divider's and the PFD's timing
# noise is an input phase, N times larger at the output in the band and low-passed by the
# loop; the divider's buffer counts with the divider, with the CK800 buffer's edge noise
# at the reference rate. The CK800 buffer's own edge noise reaches the output unshaped.
for name in up dn off filter; do tail -n +2 "${name}_noise.txt" > "${name}_rows.txt"; done
paste vco_free.txt up_rows.txt dn_rows.txt off_rows.txt filter_rows.txt \
    edge_divider.txt edge_buffer_div.txt edge_pfd.txt edge_buffer_out.txt | awk \
    -v r="$filter_r" -v cs="$filter_cs" -v cp="$filter_cp" -v icp="$icp" -v kvco="$kvco" -v n="$divide" \
    -v carrier="$(awk -v f="$ref_hz" -v n="$divide" 'BEGIN { print f * n }')" \
    -v up_share="$(awk -v t="$up_on" -v f="$ref_hz" 'BEGIN { print t * f }')" \
    -v dn_share="$(awk -v t="$dn_on" -v f="$ref_hz" 'BEGIN { print t * f }')" '
    function db(x) { return 10 * log(x > 1e-300 ? x : 1e-300) / log(10) }
    function apart(a, b) { return ((a - b) / b) ^ 2 > 1e-10 }
    BEGIN { pi = 3.14159265358979; print "# offset_hz l_vco_free l_vco l_pump l_res l_total l_divider l_pfd l_buffer l_bias (dBc/Hz)" }
    NF == 20 {
        f = $5; w = 2 * pi * f
        if (apart($1, f) || $7 != f || $9 != f || $11 != f || apart($13, f) || apart($15, f) || apart($17, f) || apart($19, f)) {
            print "jitter: frequency grids differ at " f > "/dev/stderr"; exit 1
        }
        rows++
        # Z = (1 + jw R Cs) / (jw (Cs + Cp) (1 + jw R Cs Cp / (Cs + Cp)))
        ctotal = cs + cp; tz = r * cs; tp = r * cs * cp / ctotal
        zre = 1; zim = w * tz
        dre = -w * ctotal * w * tp; dim = w * ctotal
        den = dre ^ 2 + dim ^ 2
        re = (zre * dre + zim * dim) / den; im = (zim * dre - zre * dim) / den
        z2 = re ^ 2 + im ^ 2
        # G = Icp K Z / (N jw), so 1 + G = 1 + Icp K (im - j re) / (N w)
        g = icp * kvco / (n * w)
        loop2 = (1 + g * im) ^ 2 + (g * re) ^ 2
        closed2 = g ^ 2 * z2 / loop2
        pump = ($6 ^ 2 * up_share + $8 ^ 2 * dn_share + $10 ^ 2 * (1 - up_share - dn_share)) * z2
        vco = 10 ^ ($3 / 10) * 2 / loop2
        bias = 10 ^ ($4 / 10) * 2 / loop2
        pump = pump * (kvco / f) ^ 2 / loop2
        res = $12 ^ 2 * (kvco / f) ^ 2 / loop2
        timing = (2 * pi * carrier) ^ 2
        divider = timing * ($14 + $16) * closed2
        pfd = timing * $18 * closed2
        buffer = timing * $20
        total = vco + pump + res + divider + pfd + buffer + bias
        printf "%.6e %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f %.3f\n", f, $2, db(vco / 2), db(pump / 2), db(res / 2), db(total / 2),
            db(divider / 2), db(pfd / 2), db(buffer / 2), db(bias / 2)
    }
    END { if (rows != 51) { print "jitter: " rows " rows of phase noise, not 51" > "/dev/stderr"; exit 1 } }' > phase_noise.txt

for column in 3:vco 4:pump 5:res 6:total 7:divider 8:pfd 9:buffer 10:bias; do
    awk -v c="${column%%:*}" '$1 !~ /^#/ { print $1, $c }' phase_noise.txt > "pn_${column#*:}.txt"
done
jitter_of() {
    "$meas" jitter "pn_$1.txt" "$band_low_hz" "$band_high_hz" "$carrier_hz" | awk '$1 == "jitter_ps" && $2 == "=" { print $3 }'
}
jitter_total=$(jitter_of total)
jitter_vco=$(jitter_of vco)
jitter_pump=$(jitter_of pump)
jitter_res=$(jitter_of res)
jitter_divider=$(jitter_of divider)
jitter_pfd=$(jitter_of pfd)
jitter_buffer=$(jitter_of buffer)
jitter_bias=$(jitter_of bias)
l_1mhz=$(awk '$1 > 0.99e6 && $1 < 1.01e6 { print $2 }' vco_free.txt)
for figure in "$jitter_total" "$jitter_vco" "$jitter_pump" "$jitter_res" "$jitter_divider" "$jitter_pfd" "$jitter_buffer" "$jitter_bias" "$l_1mhz"; do
    [ -n "$figure" ] || fail "a jitter figure is missing"
done

echo "operating point: band $band at $temp C, VC $vc V, ring $(awk -v f="$ring_hz" 'BEGIN { printf "%.2f", f / 1e6 }') MHz, K $(awk -v k="$kvco" 'BEGIN { printf "%.0f", k / 1e6 }') MHz/V"
echo "largest shares of the ring's phase noise at 1 MHz offset"
# Every stage of the pipe reads its input to the end: under pipefail a reader that leaves
# early (head) ends the writer with SIGPIPE, and the bench with it.
awk '{ total += $2; share[$1] = $2 } END { for (d in share) printf "%s %.1f\n", d, 100 * share[d] / total }' vco_devices.txt \
    | sort -k2 -g -r | awk 'NR <= 8 { sub(/^onoise_n\./, "", $1); printf "  %-40s %5.1f %%\n", $1, $2 }'

echo "edges of the divider, the PFD and the CK800 buffer"
sed 's/^edge jitter: //; s/^/  /' edges.log

# These are estimates from the ring's simulated sensitivity and the devices' .noise, since
# ngspice's devices are silent in transient; they are not taken from a noisy transient.
echo "l_1mhz_dbc = $l_1mhz"
echo "jitter_vco_ps = $jitter_vco"
echo "jitter_pump_ps = $jitter_pump"
echo "jitter_res_ps = $jitter_res"
echo "jitter_divider_ps = $jitter_divider"
echo "jitter_pfd_ps = $jitter_pfd"
echo "jitter_buffer_ps = $jitter_buffer"
echo "jitter_bias_ps = $jitter_bias"
echo "jitter_ps = $jitter_total"
