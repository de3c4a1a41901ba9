#!/usr/bin/env bash
# two clock buffers on the ring's first stage, fed by the extracted vco and the bias block,
# and the difference of their rising output edges at the band nearest 800 MHz at VMID
set -euo pipefail
shopt -s inherit_errexit

root=$(pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
vdd=${SIGNOFF_VDD:?}

mkdir -p "$work"
cd "$work"

vmid=$(awk -v v="$vdd" 'BEGIN { printf "%.4f", 0.5 * v }')
half=$vmid

# ring with both stages loaded as in the loop with QEN high: the pair on stage 1,
# the converter's buffer and the matching load on stage 2
circuit() {
    cat <<EOF
.include $header
.include $netlist

VDD VDD 0 {vdd}
VDDA VDDA 0 {vdd}
VDDB VDDB 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_BUFQ IB_CMP VLO VMID VHI VDD 0 bias

* the pump's and the comparator's input diodes, and the ladder's wire
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2
CLVLO VLO 0 20f
CLVMID VMID 0 30f
CLVHI VHI 0 20f

* control from VMID through about 2 kohm, like the pump into the filter
XRVC VMID VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFA P1 N1 OUTA IB_BUFQ EN VDDA 0 buf
XBUFB P1 N1 OUTB IB_BUF EN VDDB 0 buf
XBUFOUT P2 N2 CK800 IB_BUF EN VDD 0 buf
XLOAD P2 N2 IB_BUFQ EN VDD 0 buf_load

CA OUTA 0 100f
CB OUTB 0 100f
Cconverter CK800 0 100f

* unbalanced start so the ring never waits on numerical noise
.ic v(P1)=$vdd v(N1)=0
.option method=trap rshunt=1e12 klu
EOF
}

bench="buffer pair bench"
source "$root/benches/ring_simulate.sh"

# band bits through 200 ohm, from a code or from PWL sources
bits() {
    local code=$1 bit
    for bit in 5 4 3 2 1 0; do
        if (( (code >> bit) & 1 )); then echo "VB$bit SB$bit 0 {vdd}"; else echo "VB$bit SB$bit 0 0"; fi
        echo "RB$bit SB$bit B$bit 200"
    done
}

# band 0 for 12 ns, then band 63 for 18 ns, at fifty steps of band 0's period
{
    echo "buffer pair bench, extreme bands"
    circuit
    for bit in 5 4 3 2 1 0; do
        echo "VB$bit SB$bit 0 PWL(0 0 12n 0 12.1n $vdd)"
        echo "RB$bit SB$bit B$bit 200"
    done
    cat <<EOF
.control
set num_threads=1
set wr_singlescale
tran 12p 30n 0 12p
let ring = v(p1) - v(n1)
wrdata probe.txt ring
.endc
.end
EOF
} > probe.sp
simulate probe.sp

# mean period over the last four cycles before a given time, in ns
period() {
    awk -v stop="$2" -v name="$3" '
        $1 > stop { exit_now = 1 }
        !exit_now && NR > 1 && last < 0 && $2 >= 0 { edge[++n] = lasttime + (0 - last) * ($1 - lasttime) / ($2 - last) }
        { last = $2; lasttime = $1 }
        END {
            if (n < 6) { printf "buffer pair bench: %s has %d rising crossings\n", name, n > "/dev/stderr"; exit 1 }
            printf "%.6f\n", 1e9 * (edge[n] - edge[n - 4]) / 4
        }' "$1"
}
fast=$(period probe.txt 12e-9 "band 0")
slow=$(period probe.txt 30e-9 "band 63")

# The bank adds capacitance linearly in its code, so the period is taken as linear in it.
code=$(awk -v fast="$fast" -v slow="$slow" 'BEGIN {
    code = int(63 * (1.25 - fast) / (slow - fast) + 0.5)
    print (code < 0) ? 0 : (code > 63) ? 63 : code }')
echo "band 0 at VMID: $fast ns; band 63: $slow ns; band $code for 800 MHz"

# the pair at that band, at 200 steps of an 800 MHz cycle, read over eight ring
# cycles from 30 ns, when the ring and the coupling plates (about 3 ns) have settled
{
    echo "buffer pair bench, band $code"
    circuit
    bits "$code"
    cat <<EOF
.control
set num_threads=1
tran 6.25p 42n 0 6.25p
let count = 0
let skew_sum = 0
let delay_sum = 0
let high_sum = 0
let cycles = 8
let failed = 0
let k = 1
while k <= cycles
  let ring_edge = -1
  let edge_a = -1
  let edge_b = -1
  let fall_a = -1
  meas tran ring_edge when v(p1)=v(n1) rise=\$&k td=30n
  meas tran edge_a when v(outa)=$half rise=1 td=\$&ring_edge
  meas tran edge_b when v(outb)=$half rise=1 td=\$&ring_edge
  meas tran fall_a when v(outa)=$half fall=1 td=\$&edge_a
  if ring_edge < 0 or edge_a < 0 or edge_b < 0 or fall_a < 0
    let failed = 1
  else
    let skew_sum = skew_sum + edge_a - edge_b
    let delay_sum = delay_sum + edge_a - ring_edge
    let high_sum = high_sum + fall_a - edge_a
    let count = count + 1
  end
  let k = k + 1
end
let first = -1
let last = -1
meas tran first when v(p1)=v(n1) rise=1 td=30n
meas tran last when v(p1)=v(n1) rise=9 td=30n
let supply_a = 0
let supply_b = 0
meas tran supply_a avg i(vdda) from=\$&first to=\$&last
meas tran supply_b avg i(vddb) from=\$&first to=\$&last
if failed = 1 or first < 0 or last < 0
  echo "buffer pair bench: an edge is missing after 30 ns"
  quit 1
end
let period = (last - first) / 8
let skew_ps = 1e12 * skew_sum / count
let delay_ps = 1e12 * delay_sum / count
let duty_pct = 100 * high_sum / count / period
let ring_mhz = 1e-6 / period
let power_a_mw = -1000 * supply_a * $vdd
let power_b_mw = -1000 * supply_b * $vdd
echo "band = $code"
echo "ring_mhz = \$&ring_mhz"
echo "skew_ps = \$&skew_ps"
echo "delay_ps = \$&delay_ps"
echo "duty_pct = \$&duty_pct"
echo "power_a_mw = \$&power_a_mw"
echo "power_b_mw = \$&power_b_mw"
quit 0
.endc
.end
EOF
} > pair.sp
simulate pair.sp
awk '/^(band|ring_mhz|skew_ps|delay_ps|duty_pct|power_a_mw|power_b_mw) = / { print; n++ } END { exit n != 7 }' pair.log \
    || { echo "buffer pair bench: pair.log lacks a figure" >&2; exit 1; }
awk '/^ring_mhz = / { exit !($3 >= 720 && $3 <= 880) }' pair.log \
    || { echo "buffer pair bench: the ring is not near 800 MHz" >&2; exit 1; }
echo "wall time of this point: $SECONDS s"
