vco tuning of one band
* Run from a folder that holds corner.spice, a copy of one corner header with an
* optional .temp line appended, since the last .temp read wins.
.include corner.spice
.include ../circuits/vco.sp
.include ../circuits/buf.sp
.include ../circuits/bias.sp

.param band=32
.param step=25n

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

* the vco alone on VDD for its power, its currents from the bias block on VDDB
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}
XBIAS VDDB IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDDB 0 bias
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2

* control from 0.3 to 0.7 of vdd in five steps, through about 2 kohm
VSTAIR STAIR 0 PWL(0 {0.3*vdd} {2*step} {0.3*vdd} {2*step+0.1n} {0.4*vdd} {3*step} {0.4*vdd}
+ {3*step+0.1n} {0.5*vdd} {4*step} {0.5*vdd} {4*step+0.1n} {0.6*vdd} {5*step} {0.6*vdd}
+ {5*step+0.1n} {0.7*vdd})
XRSTAIR STAIR VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco

* both buffers load the ring as in the loop
XBUFOUT P2 N2 CK800 IB_BUF VDDB 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDDB 0 buf
Cconverter CK800 0 100f
Cdivider CKDIV 0 5f

.ic v(P1)={vdd} v(N1)=0
.option method=trap rshunt=1e12
.tran 10p {6*step} 0 15p

.control
run
let ring = v(p2) - v(n2)
* the same as the step parameter above
let step = 25e-9
let level = 0
let delay = 0
let found = 0
echo "  vc/vdd   freq_mhz"
foreach fraction 0.3 0.4 0.5 0.6 0.7
  let delay = (level + 1) * step + 3e-9
  if level = 0
    let delay = step
  end
  let period = 0
  meas tran period trig ring val=0 td=$&delay rise=1 targ ring val=0 td=$&delay rise=9
  if period > 0
    let freq = 8 / period / 1e6
    echo "  $fraction   $&freq"
    let found = found + 1
  else
    echo "  $fraction   no oscillation"
  end
  let level = level + 1
end
let stop = 2 * step
meas tran top max v(p2) from=$&step to=$&stop
meas tran bottom min v(p2) from=$&step to=$&stop
meas tran common avg v(p2) from=$&step to=$&stop
echo "ring output P2 at 0.3 vdd from $&bottom to $&top V, mean $&common V"
let power = -mean(i(vdd)) * 1e3 * v(vdd)[0]
echo "vco power, mean over the run: $&power mW"
if found < 5
  echo "vco tuning: a level failed"
end
.endc
.end
