bias start-up, currents, ladder and pump product
* run from a folder holding header.spice, a copy of one corner header
.include header.spice
.include circuits/bias.sp
.include circuits/lf.sp

.option method=trap

* supply ramp, enable held with the supply, then cycled off and on
VDD VDD 0 pwl(0 0 10u {vdd})
VENIN ENIN 0 pwl(0 0 30u 0 30.0001u {vdd} 40u {vdd} 40.0001u 0)
XENP EN ENIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN EN ENIN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias

* receiving diodes
VSENSECP IB_CP DCP 0
XLCP DCP DCP 0 0 sg13_lv_nmos w=2u l=1u ng=1
VSENSEVCO IB_VCO DVCO 0
XLVCO DVCO DVCO 0 0 sg13_lv_nmos w=2u l=1u ng=1
VSENSEBUF IB_BUF DBUF 0
XLBUF1 DBUF DBUF 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLBUF2 DBUF DBUF 0 0 sg13_lv_nmos w=2u l=1u ng=1
VSENSECMP IB_CMP DCMP 0
XLCMP DCMP DCMP 0 0 sg13_lv_nmos w=2u l=1u ng=1
CLVLO VLO 0 20f
CLVMID VMID 0 30f
CLVHI VHI 0 20f

* filter copy for its resistance at the same corner and temperature
VRTOP RTOP 0 1
VRBOT RBOT 0 0
XLF RTOP RBOT 0 RMID 0 lf
VRMID RMID 0 0

.control
tran 2n 60u 0 20n
set wr_singlescale
set wr_vecnames
wrdata bias_tran.txt v(VDD) v(EN) i(VSENSECP) i(VSENSEVCO) i(VSENSEBUF) i(VSENSECMP) i(VDD) v(XBIAS.X) v(XBIAS.G) v(XBIAS.VP) v(XBIAS.VN) v(XBIAS.SU) v(VMID)
meas tran supply find v(VDD) at=25u
meas tran icp avg i(VSENSECP) from=25u to=29u
meas tran ivco avg i(VSENSEVCO) from=25u to=29u
meas tran ibuf avg i(VSENSEBUF) from=25u to=29u
meas tran icmp avg i(VSENSECMP) from=25u to=29u
meas tran isupply avg i(VDD) from=25u to=29u
meas tran vlo find v(VLO) at=29u
meas tran vmid find v(VMID) at=29u
meas tran vhi find v(VHI) at=29u
meas tran ioff_cp avg i(VSENSECP) from=35u to=39.9u
meas tran ioff_vco avg i(VSENSEVCO) from=35u to=39.9u
meas tran ioff_supply avg i(VDD) from=35u to=39.9u
meas tran icp_restart find i(VSENSECP) at=58u
meas tran ivco_restart find i(VSENSEVCO) at=58u
meas tran ibuf_restart find i(VSENSEBUF) at=58u
meas tran icmp_restart find i(VSENSECMP) at=58u
meas tran t_vco_half when i(VSENSEVCO)=25u rise=1
let icp_ua = icp*1e6
let ivco_ua = ivco*1e6
let ibuf_ua = ibuf*1e6
let icmp_ua = icmp*1e6
let power_mw = -isupply*supply*1e3
let vlo_ratio = vlo/supply
let vmid_ratio = vmid/supply
let vhi_ratio = vhi/supply
let ioff_cp_na = ioff_cp*1e9
let ioff_vco_na = ioff_vco*1e9
let ioff_supply_ua = -ioff_supply*1e6
let icp_restart_ua = icp_restart*1e6
let ivco_restart_ua = ivco_restart*1e6
let ibuf_restart_ua = ibuf_restart*1e6
let icmp_restart_ua = icmp_restart*1e6
let vco_half_us = t_vco_half*1e6
echo icp_ua = $&icp_ua
echo ivco_ua = $&ivco_ua
echo ibuf_ua = $&ibuf_ua
echo icmp_ua = $&icmp_ua
echo power_mw = $&power_mw
echo vlo_ratio = $&vlo_ratio
echo vmid_ratio = $&vmid_ratio
echo vhi_ratio = $&vhi_ratio
echo ioff_cp_na = $&ioff_cp_na
echo ioff_vco_na = $&ioff_vco_na
echo ioff_supply_ua = $&ioff_supply_ua
echo icp_restart_ua = $&icp_restart_ua
echo ivco_restart_ua = $&ivco_restart_ua
echo ibuf_restart_ua = $&ibuf_restart_ua
echo icmp_restart_ua = $&icmp_restart_ua
echo vco_half_us = $&vco_half_us

* pump product at three temperatures, bias settled at full supply
alter VDD dc = $&supply
alter VENIN dc = 0
option temp = -40
op
let icp_now = i(VSENSECP)
let rfilter = 1/(-i(VRTOP))
let product = icp_now*rfilter
let icp_now_ua = icp_now*1e6
let rfilter_kohm = rfilter/1e3
echo icp_ua_cold = $&icp_now_ua
echo rfilter_kohm_cold = $&rfilter_kohm
echo icp_r_v_cold = $&product

option temp = 27
op
let icp_now = i(VSENSECP)
let rfilter = 1/(-i(VRTOP))
let product = icp_now*rfilter
let icp_now_ua = icp_now*1e6
let rfilter_kohm = rfilter/1e3
echo icp_ua_room = $&icp_now_ua
echo rfilter_kohm_room = $&rfilter_kohm
echo icp_r_v_room = $&product

option temp = 125
op
let icp_now = i(VSENSECP)
let rfilter = 1/(-i(VRTOP))
let product = icp_now*rfilter
let icp_now_ua = icp_now*1e6
let rfilter_kohm = rfilter/1e3
echo icp_ua_hot = $&icp_now_ua
echo rfilter_kohm_hot = $&rfilter_kohm
echo icp_r_v_hot = $&product

.endc
.end
