#!/usr/bin/env bash
# extracted vco alone, fed by the bias block and loaded by both buffers, at both ends of its range
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}

mkdir -p "$work"
cd "$work"

# one deck a level: band code, the ladder node that feeds the control, the fastest
# frequency the time step allows at 50 points a cycle, and the run length
deck() {
    local code=$1 level=$2 fastest_mhz=$3 stop_ns=$4
    local step_ps
    step_ps=$(awk -v f="$fastest_mhz" 'BEGIN { printf "%.2f", 1e6 / f / 50 }')
    cat <<EOF
ring, band $code with the control at $level
.include $header
.include $netlist
.include $root/circuits/bias.sp
.include $root/circuits/buf.sp
.include $root/circuits/div16.sp

VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias

* the pump's and the comparator's input diodes, and the ladder's wire
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2
CLVLO VLO 0 20f
CLVMID VMID 0 30f
CLVHI VHI 0 20f

* band bits from the logic through 200 ohm
$(for bit in 5 4 3 2 1 0; do
    echo "VB$bit SB$bit 0 $(( (code >> bit) & 1 ? 1 : 0 ))"
    echo "RB$bit SB$bit B$bit 200"
done | sed "s/ 1\$/ {vdd}/")

* control from the ladder through about 2 kohm, like the pump into the filter
XRVC $level VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFOUT P2 N2 CK800 IB_BUF VDD 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDD 0 buf
XDIV CKDIV FB FBQ Q4 VDD 0 div16

* converter clock input and the divider's loads
Cconverter CK800 0 100f
CFB FB 0 10f
CFBQ FBQ 0 10f
CQ4 Q4 0 10f

.ic v(P1)=$vdd v(N1)=0

* a 1 Tohm shunt lets the divider's floating TSPC nodes find an operating point
.option method=trap rshunt=1e12 klu
.control
set num_threads=1
set wr_singlescale
save p2 n2
tran 10p ${stop_ns}n 0 ${step_ps}p
let ring = v(p2) - v(n2)
wrdata ring_$code.txt ring
.endc
.end
EOF
}

bench="ring bench"
source "$root/benches/ring_simulate.sh"

# frequency in MHz over the last two cycles, from rising ring crossings
# A level is read only when those two cycles agree within 0.01 %.
frequency() {
    awk -v name="$2" '
        NR > 1 && last < 0 && $2 >= 0 { edge[++n] = lasttime + (0 - last) * ($1 - lasttime) / ($2 - last) }
        { last = $2; lasttime = $1 }
        END {
            if (n < 8) { printf "ring bench: %s has %d rising crossings\n", name, n > "/dev/stderr"; exit 1 }
            first = edge[n - 1] - edge[n - 2]; second = edge[n] - edge[n - 1]
            if ((first - second) ^ 2 > (1e-4 * second) ^ 2) {
                printf "ring bench: %s not settled, its last two cycles differ by %.4f %%\n", name, 100 * (first - second) / second > "/dev/stderr"; exit 1
            }
            printf "%.3f\n", 2e-6 / (edge[n] - edge[n - 2])
        }' "$1"
}

# one level at 50 points a cycle or more
# A ring faster than the step allows is run once more with the step from its own period.
level() {
    local code=$1 node=$2 fastest=$3 stop=$4 name=$5 frequency_mhz
    for attempt in 1 2; do
        deck "$code" "$node" "$fastest" "$stop" > "band_$code.sp"
        simulate "band_$code.sp"
        frequency_mhz=$(frequency "ring_$code.txt" "$name")
        if awk -v f="$frequency_mhz" -v top="$fastest" 'BEGIN { exit !(f <= top) }'; then
            echo "$frequency_mhz"
            return
        fi
        echo "ring bench: $name runs at $frequency_mhz MHz, above the $fastest MHz of its step (run $attempt)" >&2
        fastest=$(awk -v f="$frequency_mhz" 'BEGIN { printf "%.0f", 1.1 * f }')
    done
    exit 1
}

fast=$(level 0 VHI 1600 40 "band 0 at VHI")
slow=$(level 63 VLO 1000 30 "band 63 at VLO")

echo "slow_vlo_mhz = $slow"
echo "fast_vhi_mhz = $fast"
awk -v slow="$slow" -v fast="$fast" 'BEGIN {
    low = 720 - slow; high = fast - 880
    printf "reach_margin_mhz = %.3f\n", (low < high) ? low : high
}'
echo "wall time of this point: $SECONDS s"
