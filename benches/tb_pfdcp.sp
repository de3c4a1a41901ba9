* pfd and charge pump into the loop filter

* run from a folder holding header.spice, a copy of one corner header
.include header.spice
.include circuits/pfd.sp
.include circuits/cp.sp
.include circuits/bias.sp
.include circuits/wcomp.sp

.param phase=0
.param vstart={0.5*vdd}
.param period=20n

* supplies
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}

* reference and feedback clocks
vref refsrc 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
vfb fbsrc 0 pulse(0 {vdd} {5n+phase} 100p 100p {period/2-100p} {period})
XRref refsrc ref 0 rppd w=1u l=3.6u b=0
XRfb fbsrc fb 0 rppd w=1u l=3.6u b=0

* bias block, each output into the stage it feeds
ven en 0 {vdd}
XBIAS en ib ibvco ibbuf ibcmp vlo vmid vhi vddb 0 bias
XMVCOIB ibvco ibvco 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB1 ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB2 ibbuf ibbuf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XWCOMP vint vlo vhi ibcmp wlo whi vddb 0 wcomp
cwlo wlo 0 5f
cwhi whi 0 5f

* pfd, pump, filter
xpfd ref fb up dn vddp 0 pfd
xcp up dn vddc ib vcp vddc 0 cp
vprobe vcp vc 0
XR vc vint 0 rppd w=2u l=129.7u b=0
XCS vint 0 cap_cmim w=138.8u l=138.8u
XCP vc 0 cap_cmim w=23.5u l=23.5u
.ic v(vc)={vstart} v(vint)={vstart}

* static pump for the current window
vupdc updc 0 0
vdndc dndc 0 0
vcdc vcdc 0 {0.5*vdd}
XBIAS2 en ib2 ibvco2 ibbuf2 ibcmp2 vlo2 vmid2 vhi2 vddb 0 bias
XMVCOIB2 ibvco2 ibvco2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB3 ibbuf2 ibbuf2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMBUFIB4 ibbuf2 ibbuf2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XMCMPIB2 ibcmp2 ibcmp2 0 0 sg13_lv_nmos w=2u l=2u ng=2
xcpdc updc dndc vddb ib2 vcdc vddb 0 cp

* the 1 Tohm shunts let the operating point converge with one half of the pump held on
.option method=trap rshunt=1e12
.control
let vsupply = @vddp[dc]
set phases = ( -200p -100p -50p -20p 0 20p 50p 100p 200p )
let phase_ps = vector(9)
let phase_ps[0] = -200
let phase_ps[1] = -100
let phase_ps[2] = -50
let phase_ps[3] = -20
let phase_ps[4] = 0
let phase_ps[5] = 20
let phase_ps[6] = 50
let phase_ps[7] = 100
let phase_ps[8] = 200
let charge = vector(9)
let levels = vector(3)
let levels[0] = 0.3
let levels[1] = 0.5
let levels[2] = 0.7
set names = ( vlo vmid vhi )

* up and dn currents over the window
let vfrom = 0.3*vsupply
let vto = 0.7*vsupply
let vstep = 0.01*vsupply
alter vupdc dc = $&vsupply
dc vcdc $&vfrom $&vto $&vstep
let iup = i(vcdc)
alter vupdc dc = 0
alter vdndc dc = $&vsupply
dc vcdc $&vfrom $&vto $&vstep
let idn = -i(vcdc)
alter vdndc dc = 0
let mismatch = 200*(dc1.iup-idn)/(dc1.iup+idn)
let worst = vecmax(abs(mismatch))
let iup_lo = dc1.iup[0]*1e6
let idn_lo = idn[0]*1e6
let iup_hi = dc1.iup[40]*1e6
let idn_hi = idn[40]*1e6
echo iup_vlo_ua = $&iup_lo
echo idn_vlo_ua = $&idn_lo
echo iup_vhi_ua = $&iup_hi
echo idn_vhi_ua = $&idn_hi
echo mismatch_max_pct = $&worst
setplot const

* charge per cycle against phase at each level
let k = 0
foreach name $names
  let level = levels[k]
  alterparam vstart = $&level*$&vsupply
  let j = 0
  foreach ph $phases
    alterparam phase = $ph
    reset
    tran 5p 86n 0 5p
    let q = 1e30
    meas tran q integ i(vprobe) from=64n to=84n
    if q > 1e29
      echo measure_failed = 1
    end
    let charge[j] = q
    if $ph = 0
      meas tran upw trig v(up) val=$&vsupply*0.5 td=64n rise=1 targ v(up) val=$&vsupply*0.5 td=64n fall=1
      meas tran dnw trig v(dn) val=$&vsupply*0.5 td=64n rise=1 targ v(dn) val=$&vsupply*0.5 td=64n fall=1
      let upw_ps = upw*1e12
      let dnw_ps = dnw*1e12
      echo {$name}_up_width_ps = $&upw_ps
      echo {$name}_dn_width_ps = $&dnw_ps
      if k = 1
        meas tran ipfd avg i(vddp) from=64n to=84n
        meas tran icp avg i(vddc) from=64n to=84n
        let pfd_mw = -ipfd*vsupply*1e3
        let cp_mw = -icp*vsupply*1e3
        echo pfd_power_mw = $&pfd_mw
        echo cp_power_mw = $&cp_mw
      end
    end
    let charge_fc = q*1e15
    echo {$name}_charge_fc[$ph] = $&charge_fc
    let j = j + 1
  end

* static phase error where the charge per cycle crosses zero
  let spe = 1e9
  let gain = 0
  let j = 0
  while j < 8
    let qa = charge[j]
    let qb = charge[j+1]
    if qa*qb <= 0
      if qb ne qa
        let spe = phase_ps[j] - qa*(phase_ps[j+1]-phase_ps[j])/(qb-qa)
        let gain = (qb-qa)/((phase_ps[j+1]-phase_ps[j])*1e-12)*1e6
      end
    end
    let j = j + 1
  end
  echo {$name}_spe_ps = $&spe
  echo {$name}_gain_ua = $&gain
  let k = k + 1
end

.endc
.end
