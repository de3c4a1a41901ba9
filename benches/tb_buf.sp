* buf block testbench
* Run from a folder that holds corner.spice, a copy of the corner header with an
* optional .temp line appended, since the last .temp read wins.
.include corner.spice
.include ../circuits/buf.sp
.include ../circuits/div16.sp

.param cm=0.8 amp=0.25 freq=800e6
.option method=trap

* supplies, the converter instance alone on vdd for its power
* The divider side ramps up from zero, because the operating point of a powered
* divider beside a powered buffer does not converge at ss.
VDD VDD 0 {vdd}
VDDR VDDR 0 pwl(0 0 1n {vdd})
VSS VSS 0 0
IBUF VDDR IB_BUF 100u

* ring outputs through about 2 kohm of source resistance
VP SP VSS dc {cm} ac 1 sin({cm} {amp} {freq} 0 0 90)
VN SN VSS dc {cm} ac 1 180 sin({cm} {amp} {freq} 0 0 270)
XRP SP P VSS rppd w=1u l=7.7u b=0
XRN SN N VSS rppd w=1u l=7.7u b=0
Cw_P P VSS 20f
Cw_N N VSS 20f

* converter instance, probed at its inputs
VMP P PIN 0
VMN N NIN 0
xbufout PIN NIN CK800 IB_BUF VDD VSS buf
Cconverter CK800 VSS 100f

* divider instance
xbufdiv P N CKDIV IB_BUF VDDR VSS buf
xdiv CKDIV FB FBQ Q4 VDDR VSS div16
Cw_CKDIV CKDIV VSS 10f

.control
set failed = 0
set duty_800_min = 100
set duty_800_max = 0
set duty_band_min = 100
set duty_band_max = 0
set div_toggle = 1

* input capacitance at the crossing
ac lin 1 800e6 800e6
let cin_ff = 1e15*imag(i(vmp)/v(pin))/(2*pi*800e6)
echo "cin_ff = $&cin_ff"

foreach level 0.6 0.8 1.0
  foreach f 400e6 600e6 800e6 1.2e9 2.2e9
    alter @vp[sin] = [ $level 0.25 $f 0 0 90 ]
    alter @vn[sin] = [ $level 0.25 $f 0 0 270 ]
    let period = 1/$f
    let tstep = period/50
    let tstop = 32*period
    tran $&tstep $&tstop 0 $&tstep

    * whole periods 20 to 30
    let half = v(vdd)[0]/2
    let mhz = $f/1e6
    let mv = 1000*$level

    * divider clock toggles full swing at every frequency
    let divrise1 = -1
    let divrise2 = -1
    meas tran divrise1 when v(ckdiv)=$&half rise=20
    meas tran divrise2 when v(ckdiv)=$&half rise=30
    if divrise1 < 0 or divrise2 < 0
      echo "no divider clock at $&mhz MHz, common mode $&mv mV"
      set div_toggle = 0
    else
      let divmax = 0
      let divmin = 2
      meas tran divmax max v(ckdiv) from=$&divrise1 to=$&divrise2
      meas tran divmin min v(ckdiv) from=$&divrise1 to=$&divrise2
      let divmhz = 10e-6/(divrise2-divrise1)
      echo "f_mhz $&mhz cm_mv $&mv ckdiv_mhz $&divmhz ckdiv_v $&divmin to $&divmax"
      if divmax < 0.9*v(vdd)[0] or divmin > 0.1*v(vdd)[0] or abs(divmhz/mhz-1) > 0.01
        set div_toggle = 0
      end
    end

    * converter clock duty, delay and power up to 1.2 GHz
    if $f <= 1.2e9
      let rise1 = -1
      let rise2 = -1
      let fall1 = -1
      let cross1 = -1
      meas tran rise1 when v(ck800)=$&half rise=20
      meas tran rise2 when v(ck800)=$&half rise=30
      meas tran fall1 when v(ck800)=$&half fall=20
      meas tran cross1 when v(p)=v(n) rise=20
      if rise1 < 0 or rise2 < 0 or fall1 < 0 or cross1 < 0
        echo "no converter clock at $&mhz MHz, common mode $&mv mV"
        set failed = 1
      else
        let supply = 0
        meas tran supply avg i(vdd) from=$&rise1 to=$&rise2
        let cycle = (rise2-rise1)/10
        let high = fall1-rise1
        if high < 0
          let high = high+cycle
        end
        let duty = 100*high/cycle
        let delay = rise1-cross1
        while delay < 0
          let delay = delay+cycle
        end
        while delay > cycle
          let delay = delay-cycle
        end
        let delay_ps = 1e12*delay
        let power_mw = -1000*supply*v(vdd)[0]
        echo "f_mhz $&mhz cm_mv $&mv duty_pct $&duty delay_ps $&delay_ps power_mw $&power_mw"
        if $f = 800e6
          if duty < $duty_800_min
            set duty_800_min = "$&duty"
          end
          if duty > $duty_800_max
            set duty_800_max = "$&duty"
          end
          if $level = 0.8
            echo "power_mw = $&power_mw"
            echo "delay_ps = $&delay_ps"
          end
        end
        if $f >= 600e6
          if duty < $duty_band_min
            set duty_band_min = "$&duty"
          end
          if duty > $duty_band_max
            set duty_band_max = "$&duty"
          end
        end
      end
    end
  end
end

echo "duty_800_min = $duty_800_min"
echo "duty_800_max = $duty_800_max"
echo "duty_band_min = $duty_band_min"
echo "duty_band_max = $duty_band_max"
echo "div_toggle = $div_toggle"
if $failed = 1
  echo "buf bench failed"
  quit 1
end
quit 0
.endc
.end
