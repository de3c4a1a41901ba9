window comparator thresholds and hysteresis
* run from a folder holding header.spice, a copy of one corner header
.include header.spice
.include circuits/bias.sp
.include circuits/wcomp.sp

.option method=trap

VDD VDD 0 {vdd}
VDDCMP VDDCMP 0 {vdd}

* bias block supplies the window and the comparator current
VENIN ENIN 0 0
XENP EN ENIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN EN ENIN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLVCO IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLBUF1 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLBUF2 IB_BUF IB_BUF 0 0 sg13_lv_nmos w=2u l=1u ng=1

* slow triangle on the filter node, 2 mv/us
VTRI VINT 0 pwl(0 0.2 20u 0.2 420u 1.0 820u 0.2)

XCMP VINT VLO VHI IB_CMP WLO WHI VDDCMP 0 wcomp
CLWLO WLO 0 5f
CLWHI WHI 0 5f

.control
tran 20n 820u 0 50n
meas tran supply find v(VDD) at=10u
let half = supply/2
meas tran vlo find v(VLO) at=10u
meas tran vhi find v(VHI) at=10u
meas tran icmp avg i(VDDCMP) from=20u to=800u
meas tran t_whi_on when v(WHI)=$&half rise=1
meas tran t_whi_off when v(WHI)=$&half fall=1
meas tran t_wlo_off when v(WLO)=$&half fall=1
meas tran t_wlo_on when v(WLO)=$&half rise=1
meas tran vhi_up find v(VINT) at=t_whi_on
meas tran vhi_down find v(VINT) at=t_whi_off
meas tran vlo_up find v(VINT) at=t_wlo_off
meas tran vlo_down find v(VINT) at=t_wlo_on
let whi_hyst_mv = (vhi_up - vhi_down)*1e3
let whi_error_mv = ((vhi_up + vhi_down)/2 - vhi)*1e3
let wlo_hyst_mv = (vlo_up - vlo_down)*1e3
let wlo_error_mv = ((vlo_up + vlo_down)/2 - vlo)*1e3
let power_mw = -icmp*supply*1e3
let whi_up_mv = (vhi_up - vhi)*1e3
let whi_down_mv = (vhi_down - vhi)*1e3
let wlo_up_mv = (vlo_up - vlo)*1e3
let wlo_down_mv = (vlo_down - vlo)*1e3
echo vlo_v = $&vlo
echo vhi_v = $&vhi
echo wlo_hyst_mv = $&wlo_hyst_mv
echo wlo_error_mv = $&wlo_error_mv
echo wlo_rise_trip_mv = $&wlo_up_mv
echo wlo_fall_trip_mv = $&wlo_down_mv
echo whi_hyst_mv = $&whi_hyst_mv
echo whi_error_mv = $&whi_error_mv
echo whi_rise_trip_mv = $&whi_up_mv
echo whi_fall_trip_mv = $&whi_down_mv
echo power_mw = $&power_mw
.endc
.end
