* precharged dead-zone-free phase-frequency detector
* A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-2-3:
* per side a precharged node (U1, D1), a clocked stage (U2, D2) and an output inverter,
* both sides reset together through the UP and DN series stacks.

.subckt pfd REF FB UP DN VDD VSS

* reference side
XMP1 U1 REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge, minimum
XMN2 U1 UP UX VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ stack fast against the pull-up, so both sides reset together
XMN3 UX DN VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ stack fast against the pull-up, so both sides reset together
XMP4 U2 U1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long weak pull-up stretches the overlap to about 1.2 ns
XMN5 U2 REF UY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMN6 UY U1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMP7 UP U2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the pump gates
XMN8 UP U2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the pump gates

* feedback side
XMP9 D1 FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge, minimum
XMN10 D1 DN DX VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ stack fast against the pull-up, so both sides reset together
XMN11 DX UP VSS VSS sg13_lv_nmos w=0.3u l=0.6u ng=1 $ stack fast against the pull-up, so both sides reset together
XMP12 D2 D1 VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 $ long weak pull-up stretches the overlap to about 1.2 ns
XMN13 D2 FB DY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMN14 DY D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMP15 DN D2 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the pump gates
XMN16 DN D2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the pump gates

* wire loads
Cw_U1 U1 VSS 2f
Cw_U2 U2 VSS 2f
Cw_UX UX VSS 1f
Cw_UY UY VSS 1f
Cw_D1 D1 VSS 2f
Cw_D2 D2 VSS 2f
Cw_DX DX VSS 1f
Cw_DY DY VSS 1f
Cw_REF REF VSS 3f
Cw_FB FB VSS 3f
Cw_UP UP VSS 5f
Cw_DN DN VSS 5f
.ends pfd
