ring frequency from the bias start
* Run from a folder that holds corner.spice, a copy of one corner header with an
* optional .temp line appended, since the last .temp read wins.
.include corner.spice
.include ../circuits/vco.sp
.include ../circuits/buf.sp
.include ../circuits/bias.sp
.include ../circuits/lf.sp
.include ../circuits/div16.sp

.param band=32
.param enable=20n

* band bits
.param b5='floor(band/32)'
.param b4='floor(band/16)-2*floor(band/32)'
.param b3='floor(band/8)-2*floor(band/16)'
.param b2='floor(band/4)-2*floor(band/8)'
.param b1='floor(band/2)-2*floor(band/4)'
.param b0='band-2*floor(band/2)'
VB5 B5 0 {vdd*b5}
VB4 B4 0 {vdd*b4}
VB3 B3 0 {vdd*b3}
VB2 B2 0 {vdd*b2}
VB1 B1 0 {vdd*b1}
VB0 B0 0 {vdd*b0}

VDD VDD 0 {vdd}

* logic outputs from kit inverters, the bias enabled and the preset held as in the search
VENIN ENIN 0 pwl(0 {vdd} {enable} {vdd} {enable+100p} 0)
XENP EN ENIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XENN EN ENIN 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XHOLDP HOLD 0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XHOLDN HOLD 0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1

XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2
XLF VC VINT HOLD VMID 0 lf

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFOUT P2 N2 CK800 IB_BUF VDD 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDD 0 buf
Cconverter CK800 0 100f
XDIV CKDIV FB FBQ Q4 VDD 0 div16
Cfb FB 0 10f
Cfbq FBQ 0 5f
Cq4 Q4 0 5f

.ic v(P1)={vdd} v(N1)=0
.option method=trap rshunt=1e12
.tran 10p 3.2u 0 25p

.control
run
let ring = v(p2) - v(n2)
* the same as the enable parameter above
let start = 20e-9

* frequency over 16 cycles from each time after the enable, then against the last
let final = 0
meas tran last trig ring val=0 td=3.1u rise=1 targ ring val=0 td=3.1u rise=17
if last > 0
  let final = 16 / last
end
if final = 0
  echo "ring start: no oscillation at the end"
  quit 1
end
let final_mhz = final / 1e6
echo "final_mhz = $&final_mhz"
echo "  after_us  freq_mhz  error_pct"
foreach after 0.2 0.3 0.4 0.5 0.6 0.8 1.0 1.2 1.44 1.8 2.2 2.72
  let delay = start + $after * 1e-6
  let span = 0
  meas tran span trig ring val=0 td=$&delay rise=1 targ ring val=0 td=$&delay rise=17
  if span > 0
    let freq = 16 / span / 1e6
    let error = 100 * (16 / span - final) / final
    echo "  $after  $&freq  $&error"
  else
    echo "  $after  no oscillation"
  end
end
meas tran vmid find v(vmid) at=3.1u
meas tran vc find v(vc) at=3.1u
.endc
.end
