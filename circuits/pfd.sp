* precharged dead-zone-free phase-frequency detector
* A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-2-3:
* per side a precharged node (U1, D1), a clocked stage (U2, D2) and an output inverter,
* both sides reset together through series stacks gated by the pump's replicas (RU, RD),
* so the reset waits for the later mirror and both pulses end on it.

.subckt pfd REF FB RU RD UP DN VDD VSS

* reference side
XMP1 U1 REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge, minimum
XMN2 U1 RU UX VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ short wide stack, both sides end soon after the later replica
XMN3 UX RD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same order in both stacks, so both ends match
XMP4 U2 U1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ strong, the end follows the shared reset
XMN5 U2 REF UY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMN6 UY U1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMP7 UP U2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the pump and its replica
XMN8 UP U2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ fast falling edge into the pump and its replica

* feedback side
XMP9 D1 FB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ precharge, minimum
XMN10 D1 RU DX VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ short wide stack, both sides end soon after the later replica
XMN11 DX RD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ same order in both stacks, so both ends match
XMP12 D2 D1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ strong, the end follows the shared reset
XMN13 D2 FB DY VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMN14 DY D1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 0.6u for a fast rising edge
XMP15 DN D2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the pump and its replica
XMN16 DN D2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 $ fast falling edge into the pump and its replica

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
Cw_RU RU VSS 3f
Cw_RD RD VSS 3f
Cw_UP UP VSS 5f
Cw_DN DN VSS 5f
.ends pfd
