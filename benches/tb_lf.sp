loop filter preset and impedance
* run from a folder holding header.spice, a copy of one corner header
.include header.spice
.include circuits/lf.sp
.include circuits/bias.sp

.option method=trap

* supply, and the bias block as the mid-supply source, enabled at 100 ns
VDD VDD 0 {vdd}
VENIN ENIN 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
XENP EN ENIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN EN ENIN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLVCO IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XLBUF IB_BUF IB_BUF 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2

* hold driver, a kit inverter on a stepped input, high from the start
VHOLDIN HOLDB 0 pwl(0 0 10u 0 10.0001u {vdd})
XHP HOLD HOLDB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHN HOLD HOLDB 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

* filter under test, loaded by the pump, oscillator and comparator inputs
XLF VC VINT HOLD VMID 0 lf
CLOADVC VC 0 40f
CLOADVINT VINT 0 10f

* impedance test copy, held off
IAC 0 VCZ dc 0 ac 1
VZMID VMIDZ 0 {0.5*vdd}
XLFZ VCZ VINTZ 0 VMIDZ 0 lf

.ic v(VC)=0 v(VINT)=0 v(VMID)=0 v(VCZ)={0.5*vdd} v(VINTZ)={0.5*vdd}

.control
tran 0.2n 11u 0 2n uic
set wr_singlescale
set wr_vecnames
wrdata lf_tran.txt v(VC) v(VINT) v(VMID) v(HOLD)
meas tran target find v(VMID) at=9.99u
meas tran supply find v(VDD) at=9.99u
let target_low = target - 10m
meas tran t_cross when v(VINT)=$&target_low rise=1
meas tran vint_hold find v(VINT) at=9.99u
meas tran vc_hold find v(VC) at=9.99u
meas tran vc_peak min v(VC) from=10.0u to=10.1u
meas tran vc_after find v(VC) at=10.9u
meas tran vint_after find v(VINT) at=10.9u
let settle_us = (t_cross - 100.1n)*1e6
let error_hold_mv = (vint_hold - 0.5*supply)*1e3
let step_vint_mv = (vint_after - vint_hold)*1e3
let step_vc_peak_mv = (vc_peak - vc_hold)*1e3
let step_vc_mv = (vc_after - vc_hold)*1e3
echo settle_us = $&settle_us
echo error_hold_mv = $&error_hold_mv
echo step_vint_mv = $&step_vint_mv
echo step_vc_peak_mv = $&step_vc_peak_mv
echo step_vc_mv = $&step_vc_mv

* element values from the impedance at two frequencies
ac dec 1 1k 100meg
let y = 1/v(VCZ)
let omega = 2*pi*frequency
let c_total = imag(y[0])/omega[0]
let r_est = 1/real(y[5])
let b_high = imag(y[5])
let cs_est = c_total
let cp_est = b_high/omega[5] - 1/(omega[5]*omega[5]*r_est*r_est*cs_est)
let cs_est = c_total - cp_est
let cp_est = b_high/omega[5] - 1/(omega[5]*omega[5]*r_est*r_est*cs_est)
let r_kohm = r_est/1e3
let cs_pf = cs_est*1e12
let cp_pf = cp_est*1e12
echo r_kohm = $&r_kohm
echo cs_pf = $&cs_pf
echo cp_pf = $&cp_pf
.endc
.end
