divide-by-16 behind the divider buffer
* run from a folder holding header.spice, a copy of one corner header, with the
* project's root on the source path
.include header.spice
.include circuits/buf.sp
.include circuits/div16.sp
.include circuits/bias.sp

* The divider's floating tspc nodes defeat gmin and source stepping at ss, and a
* 1 Tohm shunt on every node lets the operating point converge.
.option method=trap rshunt=1e12

* supplies, the divider alone on vdiv for its power
* In the frequency sweep the divider's supply ramps up after the operating point,
* so it starts from whatever state its dynamic nodes take. The start runs hold the
* supply and set the three flop outputs in the operating point, with the clock low.
.param toggle=0 early=0 lateb=0
VDD VDD 0 {vdd}
VDIV VDIV 0 pwl(0 0 1n {vdd})
VEN EN 0 {vdd}
XBIAS EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD 0 bias
.ic v(xdiv.toggle)={toggle*vdd} v(xdiv.early)={early*vdd} v(xdiv.lateb)={lateb*vdd}

* ring outputs through about 2 kohm of source resistance
VP SP 0 sin(0.8 0.25 800e6 0 0 90)
VN SN 0 sin(0.8 0.25 800e6 0 0 270)
XRP SP P 0 rppd w=1u l=7.7u b=0
XRN SN N 0 rppd w=1u l=7.7u b=0
Cw_P P 0 20f
Cw_N N 0 20f

* both buffers share the bias line as in the loop
XBUFOUT P N CK800 IB_BUF VDD 0 buf
XBUFDIV P N CKDIV IB_BUF VDD 0 buf
Cconverter CK800 0 100f
Cw_CKDIV CKDIV 0 10f
XDIV CKDIV FB FBQ Q4 VDIV 0 div16

* phase detector, logic and wire
CLOADFB FB 0 10f
CLOADFBQ FBQ 0 10f
CLOADQ4 Q4 0 10f

* the bias block's unused outputs into their loads
XLCP IB_CP IB_CP 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLVCO IB_VCO IB_VCO 0 0 sg13_lv_nmos w=2u l=1u ng=1
XLCMP IB_CMP IB_CMP 0 0 sg13_lv_nmos w=2u l=1u ng=1

.control
set noinit
let failures = 0
let fmax = 0
let passing = 1
let vh = 0.5*@vdd[dc]

* eight sweep runs, then one start run in each state at 2 ghz
compose frequencies values 0.4e9 0.8e9 1.2e9 1.6e9 2.0e9 2.4e9 2.8e9 3.2e9 2e9 2e9 2e9 2e9 2e9 2e9 2e9 2e9
compose states values 0 0 0 0 0 0 0 0 0 1 2 3 4 5 6 7
let run = 0
while run lt 16
  let freq = frequencies[run]
  let state = states[run]
  let bit_toggle = floor(state/4)
  let bit_early = floor(state/2) - 2*bit_toggle
  let bit_late = state - 2*floor(state/2)
  let bit_lateb = (run ge 8)*(1 - bit_late)
  alterparam toggle = $&bit_toggle
  alterparam early = $&bit_early
  alterparam lateb = $&bit_lateb
  reset
  if ( run ge 8 )
    alter @vdiv[pwl] = [ 0 $&@vdd[dc] 1n $&@vdd[dc] ]
  end
  alter @vp[sin] = [ 0.8 0.25 $&freq 0 0 90 ]
  alter @vn[sin] = [ 0.8 0.25 $&freq 0 0 270 ]
  let period = 1/freq
  let step = period/50
  let stop = 10n + 160*period
  if ( run ge 8 )
    let stop = 10n + 100*period
  end
  tran $&step $&stop 0 $&step

  * skip the first feedback period, which starts from an arbitrary state
  let tstart = 0
  let tend = 0
  let idiv = 0
  meas tran tstart when v(fb)=$&vh rise=2
  meas tran tend when v(fb)=$&vh rise=last
  meas tran idiv avg i(vdiv) from=tstart to=tend
  let ckedges = -1
  let q4edges = -1
  let fbedges = -1
  let fbqedges = -1
  let n1 = length(time) - 1
  let n2 = n1 - 1
  if ( tend gt tstart )
    let inside = (time gt tstart) * (time le tend)
    let ckhigh = v(ckdiv) gt vh
    let q4high = v(q4) gt vh
    let fbhigh = v(fb) gt vh
    let fbqhigh = v(fbq) gt vh
    let ckedges = mean(ckhigh[1,$&n1] * (1 - ckhigh[0,$&n2]) * inside[1,$&n1]) * n1
    let q4edges = mean(q4high[1,$&n1] * (1 - q4high[0,$&n2]) * inside[1,$&n1]) * n1
    let fbedges = mean(fbhigh[1,$&n1] * (1 - fbhigh[0,$&n2]) * inside[1,$&n1]) * n1
    let fbqedges = mean(fbqhigh[1,$&n1] * (1 - fbqhigh[0,$&n2]) * inside[1,$&n1]) * n1
  end
  let frequency = freq/1e6
  let power = -idiv*@vdd[dc]*1e3

  * clock edges over the whole run tell a buffer that fails from a divider that fails
  let ckhigh = v(ckdiv) gt vh
  let ckall = mean(ckhigh[1,$&n1] * (1 - ckhigh[0,$&n2])) * n1
  if ( run lt 8 )
    echo "freq_mhz $&frequency ck_edges_run $&ckall ck_edges $&ckedges q4_edges $&q4edges fb_edges $&fbedges fbq_edges $&fbqedges power_mw $&power"
  else
    echo "start state $&state at $&frequency MHz: ck_edges $&ckedges q4_edges $&q4edges fb_edges $&fbedges fbq_edges $&fbqedges"
  end

  * the feedback edge count must be the clock edge count over 16
  * The sweep must hold to 2 ghz, above 1.2 times the fastest band at tt and ss.
  let wrong = (fbedges lt 4) | (abs(ckedges - 16*fbedges) gt 0.5) | (abs(q4edges - 4*fbedges) gt 0.5) | (abs(fbqedges - fbedges) gt 0.5)
  if ( run ge 8 )
    if ( wrong )
      let const.failures = const.failures + 1
    end
  else
    if ( wrong )
      let const.passing = 0
      if ( freq le 2.0e9 )
        let const.failures = const.failures + 1
      end
    else
      if ( const.passing )
        let const.fmax = frequency
      end
    end
  end

  * quarter-rate clock duty, and the delays from its rising edge to the outputs at 800 mhz
  if ( (freq = 0.8e9) & (wrong = 0) )
    echo "power_mw = $&power"
    let q4period = 4*period
    let q4rise = -1
    let q4fall = -1
    meas tran q4rise when v(q4)=$&vh rise=4
    meas tran q4fall when v(q4)=$&vh fall=1 td=q4rise
    if ( (q4rise gt 0) & (q4fall gt q4rise) )
      let q4_duty_pct = 100*(q4fall - q4rise)/q4period
      echo "q4_duty_pct = $&q4_duty_pct"
    else
      let const.failures = const.failures + 1
    end
    let delay_fb = 0
    let delay_fbq = 0
    foreach direction rise fall
      let tout = -1
      let tq4 = -1
      meas tran tout when v(fb)=$&vh $direction=2
      let search = tout - q4period/2
      meas tran tq4 when v(q4)=$&vh rise=1 td=search
      let delay = 1e12*(tout - tq4)
      if ( (tout gt 0) & (tq4 gt 0) & (delay gt 0) )
        let delay_fb = (delay_fb + delay + abs(delay_fb - delay))/2
      else
        let const.failures = const.failures + 1
      end
      let tout = -1
      let tq4 = -1
      meas tran tout when v(fbq)=$&vh $direction=2
      let search = tout - q4period/2
      meas tran tq4 when v(q4)=$&vh rise=1 td=search
      let delay = 1e12*(tout - tq4)
      if ( (tout gt 0) & (tq4 gt 0) & (delay gt 0) )
        let delay_fbq = (delay_fbq + delay + abs(delay_fbq - delay))/2
      else
        let const.failures = const.failures + 1
      end
    end
    echo "q4_to_fb_ps = $&delay_fb"
    echo "q4_to_fbq_ps = $&delay_fbq"
  end
  let const.run = const.run + 1
  destroy all
end
echo "fmax_mhz = $&const.fmax"
echo "failures = $&const.failures"
if ( const.failures gt 0 )
  quit 1
end
.endc
.end
