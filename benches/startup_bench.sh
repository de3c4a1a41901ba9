#!/usr/bin/env bash
# bias start-up and the mid-supply preset into the filter, after a supply ramp
set -euo pipefail
shopt -s inherit_errexit

header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
work=${SIGNOFF_DIR:?}
mkdir -p "$work"
cd "$work"

# The supply ramps for 10 us and the logic enables the bias 1 us later, with HOLD
# high from reset and the pump off but connected, as in the sequencer's bias wait.
cat > startup.sp <<EOF
bias start-up and preset
.include $header
.include $netlist

.option method=trap rshunt=1e12
.param ramp=10u enable=11u

VSUPPLY VDD 0 pwl(0 0 {ramp} {vdd})
VBIASSUPPLY VDD VDDBIAS 0

* logic outputs, kit inverters on the ramping supply
VENIN ENIN 0 pwl(0 0 {ramp} {vdd} {enable} {vdd} {enable+100p} 0)
XENP EN ENIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN EN ENIN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHOLDP HOLD 0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHOLDN HOLD 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XCPENP CPEN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XCPENN CPEN VDD 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XUPP UP VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XUPN UP VDD 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XDNP DN VDD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XDNN DN VDD 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDDBIAS 0 bias
XCP UP DN CPEN IB_CP VC RU RD VDD 0 cp
CRU RU 0 5f
CRD RD 0 5f
XLF VC VINT HOLD VMID 0 lf
XWCOMP VINT VLO VHI IB_CMP WLO WHI VDD 0 wcomp

* ring and buffer inputs, their mirror diodes, and the ring's control device on VC
XLVCO IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XLBUF1 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XLBUF2 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XLVC 0 VC 0 0 sg13_lv_nmos w=40u l=0.5u ng=4

* routing between blocks and the synchronisers on the comparator outputs
Cw_VC VC 0 10f
Cw_VINT VINT 0 10f
Cw_VMID VMID 0 15f
Cw_VLO VLO 0 10f
Cw_VHI VHI 0 10f
Cw_IB_CP IB_CP 0 10f
Cw_IB_CMP IB_CMP 0 10f
CWLO WLO 0 5f
CWHI WHI 0 5f

.control
set noinit
tran 1n 19u 0 2n
let ten = 11e-6

* levels and bias power once settled
meas tran vmid_end find v(vmid) at=18.9u
meas tran vlo_end find v(vlo) at=18.9u
meas tran vhi_end find v(vhi) at=18.9u
meas tran vdd_end find v(vdd) at=18.9u
meas tran ibias avg i(vbiassupply) from=18u to=18.9u

* the preset loads VMID, so both are held to its settled level
let error = abs(v(vc) - vmid_end)
let error = (error + abs(v(vint) - vmid_end) + abs(error - abs(v(vint) - vmid_end)))/2
let outside = (error gt 0.01) * (time gt ten)
let tlast = vecmax(outside * time)
let tend = time[length(time) - 1]
let settle_us = (tlast - ten)*1e6
let vmid_error_mv = 1000*(vmid_end - 0.5*vdd_end)
let vlo_ratio = vlo_end/vdd_end
let vhi_ratio = vhi_end/vdd_end
let bias_power_mw = 1000*ibias*vdd_end
echo "vmid_error_mv = $&vmid_error_mv"
echo "vlo_ratio = $&vlo_ratio"
echo "vhi_ratio = $&vhi_ratio"
echo "bias_power_mw = $&bias_power_mw"
if ( tlast ge tend - 1e-9 )
  echo "preset not settled within the run"
  quit 1
end
echo "settle_us = $&settle_us"
set wr_singlescale
set wr_vecnames
wrdata startup.txt v(vdd) v(en) v(vmid) v(vc) v(vint)
quit 0
.endc
.end
EOF

if ! ngspice -b startup.sp > startup.log 2>&1 \
    || grep -Eq '^(Error|ERROR)|simulation\(s\) aborted|Timestep too small|doAnalyses|failed!' startup.log; then
    echo "startup bench: ngspice failed" >&2
    grep -E 'rror|aborted|too small|failed|not settled' startup.log | awk 'NR <= 5' >&2
    exit 1
fi
grep -E '^[a-z_]+ = ' startup.log
echo "wall time of this point: $SECONDS s"
