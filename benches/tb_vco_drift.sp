vco drift at fixed control, then a band step
* Run from a folder that holds corner.spice, a copy of one corner header with an
* optional .temp line appended, since the last .temp read wins. The switch drains
* start from the operating point, as after power-up, and the frequency is read
* over windows of 80 ring periods.
.include corner.spice
.include ../circuits/vco.sp
.include ../circuits/buf.sp
.include ../circuits/bias.sp
.include ../circuits/div16.sp

.param vcontrol=0.545
.param first=12
.param second=11
.param tstep=1.5u
.param tstop=1.8u

* band bits through 200 ohm with 100 ps edges
.param a5='floor(first/32)'
.param a4='floor(first/16)-2*floor(first/32)'
.param a3='floor(first/8)-2*floor(first/16)'
.param a2='floor(first/4)-2*floor(first/8)'
.param a1='floor(first/2)-2*floor(first/4)'
.param a0='first-2*floor(first/2)'
.param c5='floor(second/32)'
.param c4='floor(second/16)-2*floor(second/32)'
.param c3='floor(second/8)-2*floor(second/16)'
.param c2='floor(second/4)-2*floor(second/8)'
.param c1='floor(second/2)-2*floor(second/4)'
.param c0='second-2*floor(second/2)'
VB5 SB5 0 PWL(0 {vdd*a5} {tstep} {vdd*a5} {tstep+0.1n} {vdd*c5})
VB4 SB4 0 PWL(0 {vdd*a4} {tstep} {vdd*a4} {tstep+0.1n} {vdd*c4})
VB3 SB3 0 PWL(0 {vdd*a3} {tstep} {vdd*a3} {tstep+0.1n} {vdd*c3})
VB2 SB2 0 PWL(0 {vdd*a2} {tstep} {vdd*a2} {tstep+0.1n} {vdd*c2})
VB1 SB1 0 PWL(0 {vdd*a1} {tstep} {vdd*a1} {tstep+0.1n} {vdd*c1})
VB0 SB0 0 PWL(0 {vdd*a0} {tstep} {vdd*a0} {tstep+0.1n} {vdd*c0})
RB5 SB5 B5 200
RB4 SB4 B4 200
RB3 SB3 B3 200
RB2 SB2 B2 200
RB1 SB1 B1 200
RB0 SB0 B0 200

* bias block, with the pump's and the comparator's input diodes
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=2u ng=2

* control held through about 2 kohm, like the pump into the filter
VCONTROL HOLD 0 {vcontrol}
XRHOLD HOLD VC 0 rppd w=1u l=7.7u b=0

XVCO VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD 0 vco
XBUFOUT P2 N2 CK800 IB_BUF VDD 0 buf
XBUFDIV P1 N1 CKDIV IB_BUF VDD 0 buf
XDIV CKDIV FB FBQ Q4 VDD 0 div16
Cconverter CK800 0 100f
CFB FB 0 10f
CFBQ FBQ 0 10f
CQ4 Q4 0 10f

.ic v(P1)={vdd} v(N1)=0
.option method=trap rshunt=1e12 klu
.tran 10p {tstop} 0 20p

.control
set num_threads=1
save p2 n2 xvco.sw2p1 xvco.sw0p1 xvco.sw4p1
run
let ring = v(p2) - v(n2)
* the same as tstep and tstop above
let tstep = 1.5e-6
let tstop = 1.8e-6
let failed = 0
echo "  window_ns   freq_mhz"
let start = 0
while start < tstep - 0.09e-6
  let period = 0
  meas tran period trig ring val=0 td=$&start rise=1 targ ring val=0 td=$&start rise=81
  if period > 0
    let freq = 80 / period / 1e6
    let mid = (start + 0.05e-6) * 1e9
    echo "  $&mid   $&freq"
  else
    echo "  window at $&start: no oscillation"
    let failed = failed + 1
  end
  let start = start + 0.1e-6
end
echo "  after the band step, windows of 16 periods"
let start = tstep
while start < tstop - 0.02e-6
  let period = 0
  meas tran period trig ring val=0 td=$&start rise=1 targ ring val=0 td=$&start rise=17
  if period > 0
    let freq = 16 / period / 1e6
    let mid = (start - tstep) * 1e9
    echo "  step+$&mid   $&freq"
  else
    echo "  window at $&start: no oscillation"
    let failed = failed + 1
  end
  let start = start + 0.02e-6
end
foreach node xvco.sw2p1 xvco.sw0p1 xvco.sw4p1
  let level = 0
  let top = 0
  let bottom = 0
  meas tran level avg v($node) from=1.4u to=1.5u
  meas tran top max v($node) from=1.4u to=1.5u
  meas tran bottom min v($node) from=1.4u to=1.5u
  echo "$node from 1.4 to 1.5 us: mean $&level V, from $&bottom to $&top V"
end

* bit 2 turns off at the step
echo "  after the step   mean of xvco.sw2p1 over 5 ns"
foreach delay 0 5 10 20 40 80 160
  let from = tstep + $delay * 1e-9
  let to = from + 5e-9
  let level = -1
  meas tran level avg v(xvco.sw2p1) from=$&from to=$&to
  if level > -1
    echo "  step+$delay   $&level"
  else
    echo "  step+$delay   no level"
    let failed = failed + 1
  end
end
if failed > 0
  echo "vco drift: a window failed"
end
.endc
.end
