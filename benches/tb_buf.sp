* buf block testbench
* Run from a folder that holds corner.spice, a copy of the corner header with an
* optional .temp line appended, since the last .temp read wins.
.include corner.spice
.include ../circuits/buf.sp
.include ../circuits/div16.sp
.include ../circuits/bias.sp

.param cm=0.8 amp=0.25 freq=800e6
.option method=trap

* supplies, the converter instance alone on vdd for its power
* The divider side ramps up from zero, because the operating point of a powered
* divider beside a powered buffer does not converge at ss.
VDD VDD 0 {vdd}
VDDR VDDR 0 pwl(0 0 1n {vdd})
VDDB VDDB 0 {vdd}
VSS VSS 0 0
VEN EN 0 {vdd}

* bias block with the pump's and the comparator's input diodes
XBIAS EN IB_CP IB_VCO IB_BUF IB_BUFQ IB_CMP VLO VMID VHI VDDB VSS bias
XLCP IB_CP IB_CP VSS VSS sg13_lv_nmos w=32u l=2u ng=4
XLCMP IB_CMP IB_CMP VSS VSS sg13_lv_nmos w=2u l=2u ng=2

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
xbufout PIN NIN CK800 IB_BUFQ EN VDD VSS buf
Cconverter CK800 VSS 100f

* divider instance
xbufdiv P N CKDIV IB_BUF EN VDDR VSS buf
xdiv CKDIV FB FBQ Q4 VDDR VSS div16
Cw_CKDIV CKDIV VSS 10f

.control
set failed = 0
set duty_800_min = 100
set duty_800_max = 0
set duty_band_min = 100
set duty_band_max = 0
set div_toggle = 1
set div_first_fail = 1e6

* off current from vdd and the resting output
op
let supply_v = v(vdd)
set supply = "$&supply_v"
alter ven dc = 0
op
let off_ua = -1e6*i(vdd)
let off_out_v = v(ck800)
echo "off_ua = $&off_ua"
echo "off_out_v = $&off_out_v"
alter ven dc = $supply
foreach level 0.6 0.8 1.0
  foreach f 400e6 600e6 800e6 1.2e9 1.4e9 1.8e9 2.2e9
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
    set div_here = 1
    let divrise1 = -1
    let divrise2 = -1
    meas tran divrise1 when v(ckdiv)=$&half rise=20
    meas tran divrise2 when v(ckdiv)=$&half rise=30
    if divrise1 < 0 or divrise2 < 0
      echo "no divider clock at $&mhz MHz, common mode $&mv mV"
      set div_here = 0
    else
      let divmax = 0
      let divmin = 2
      meas tran divmax max v(ckdiv) from=$&divrise1 to=$&divrise2
      meas tran divmin min v(ckdiv) from=$&divrise1 to=$&divrise2
      let divmhz = 10e-6/(divrise2-divrise1)
      echo "f_mhz $&mhz cm_mv $&mv ckdiv_mhz $&divmhz ckdiv_v $&divmin to $&divmax"
      if divmax < 0.9*v(vdd)[0] or divmin > 0.1*v(vdd)[0] or abs(divmhz/mhz-1) > 0.01
        set div_here = 0
      end
    end

    * first frequency at which the divider clock stopped, over every common mode
    if $div_here = 0
      set div_toggle = 0
      if $&mhz < $div_first_fail
        set div_first_fail = "$&mhz"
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

            * input capacitance from the fundamentals of the input's voltage and current
            let omega = 2*pi*$f
            let vcos = (v(pin)-$level)*cos(omega*time)
            let vsin = (v(pin)-$level)*sin(omega*time)
            let icos = i(vmp)*cos(omega*time)
            let isin = i(vmp)*sin(omega*time)
            meas tran vre integ vcos from=$&rise1 to=$&rise2
            meas tran vim integ vsin from=$&rise1 to=$&rise2
            meas tran ire integ icos from=$&rise1 to=$&rise2
            meas tran iim integ isin from=$&rise1 to=$&rise2
            let cin_ff = 1e15*(ire*vim - iim*vre)/(vre^2 + vim^2)/omega
            echo "cin_ff = $&cin_ff"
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
let div_max_mhz = 0
foreach f 400 600 800 1200 1400 1800 2200
  if $f < $div_first_fail
    let div_max_mhz = $f
  end
end
echo "div_max_mhz = $&div_max_mhz"
if $failed = 1
  echo "buf bench failed"
  quit 1
end
quit 0
.endc
.end
