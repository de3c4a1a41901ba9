* div16
* rising-edge ratioed tspc flop, Q is the complement of D
* A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-1
.subckt div16_ratioed_flop D CK Q VDD VSS
* clocked pseudo-nmos input stage
XM1 A D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ beta ratio near 6 against XM2, a low below 0.15 v
XM2 A CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak load, small clock gate

* precharged n stage
XM3 B CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ precharges B within a half period at 4 ghz
XM4 B A NODE VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 $ stack of two discharges B in about 30 ps
XM5 NODE CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* n-c2mos output stage
XM6 Q B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives the next flop and one inverter
XM7 Q B OUTNODE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM8 OUTNODE CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

Cw_A A VSS 1f
Cw_B B VSS 1f
Cw_NODE NODE VSS 0.5f
Cw_OUTNODE OUTNODE VSS 0.5f
.ends div16_ratioed_flop

* rising-edge ratioed tspc logic flop, Q is the nand of D1 and D2
* A 2 V 13.62 mW 900 MHz CMOS Phase-Locked Loop with On-Chip Loop Filter, section 4-1-2
.subckt div16_logic_flop D1 D2 CK Q VDD VSS
* clocked pseudo-nmos nand
XM1 A D1 STACK VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ stack of two at twice the flop width keeps the low level
XM2 STACK D2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XM3 A CK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same load as the plain flop

* precharged n stage
XM4 B CK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM5 B A NODE VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM6 NODE CK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1

* n-c2mos output stage
XM7 Q B VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ drives two flop inputs and one inverter
XM8 Q B OUTNODE VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM9 OUTNODE CK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

Cw_A A VSS 1f
Cw_STACK STACK VSS 0.5f
Cw_B B VSS 1f
Cw_NODE NODE VSS 0.5f
Cw_OUTNODE OUTNODE VSS 0.5f
.ends div16_logic_flop

* rising-edge flop, Q follows D and QB is its complement from the ratioed core
.subckt div16_follow_flop D CK Q QB VDD VSS
Xcore D CK QB VDD VSS div16_ratioed_flop
XM1 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one logic flop input and wire
XM2 Q QB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
Cw_Q Q VSS 1f
.ends div16_follow_flop

* static master-slave flop, Q follows D and QB is its complement
.subckt div16_static_flop D CK CKB Q QB VDD VSS
* master, open while the clock is low
XM1 D CKB MASTER VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ 200 mhz needs no more than near-minimum gates
XM2 D CK MASTER VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3 MASTERB MASTER VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 MASTERB MASTER VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5 HOLD MASTERB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper, overridden by the input gate
XM6 HOLD MASTERB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7 HOLD CK MASTER VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8 HOLD CKB MASTER VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* slave, open while the clock is high
XM9 MASTERB CK QB VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM10 MASTERB CKB QB VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM11 Q QB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 KEEP Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ weak keeper, overridden by the slave gate
XM14 KEEP Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM15 KEEP CKB QB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 KEEP CK QB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

Cw_MASTER MASTER VSS 0.5f
Cw_MASTERB MASTERB VSS 0.5f
Cw_HOLD HOLD VSS 0.5f
Cw_KEEP KEEP VSS 0.5f
.ends div16_static_flop

.subckt div16 CK FB FBQ Q4 VDD VSS
* synchronous divide-by-4, next state toggle = nand(toggle, early), early = nand(toggle, late), late = early
* The cycle is 110, 011, 111, 001 in (toggle, early, late), and the other four states
* reach it within two clocks.
Xtoggle TOGGLE EARLY CK TOGGLE VDD VSS div16_logic_flop
Xearly TOGGLE LATE CK EARLY VDD VSS div16_logic_flop
Xlate EARLY CK LATE LATEB VDD VSS div16_follow_flop

* quarter-rate clock, high while early and late are both high
* Early rises as late falls. Its complement comes one inverter after the flop while
* lateb comes straight from the flop core, so the nor never sees both inputs low there.
XM1 EARLYB EARLY VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, keeps early light and delays earlyb
XM2 EARLYB EARLY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM3 QUARTER EARLYB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM4 QUARTER LATEB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XM5 QUARTER EARLYB PNOR VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 $ series pair at three times the nmos width
XM6 PNOR LATEB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM7 SLOWB QUARTER VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM8 SLOWB QUARTER VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM9 SLOW SLOWB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clocks eight pass gates
XM10 SLOW SLOWB VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XM11 Q4 SLOWB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ 10 ff of synchroniser and wire in about 40 ps
XM12 Q4 SLOWB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* johnson counter on the rising quarter-rate edge
Xlead FOLLOWB SLOW SLOWB LEAD LEADB VDD VSS div16_static_flop
Xfollow LEAD SLOW SLOWB FOLLOW FOLLOWB VDD VSS div16_static_flop

* output drivers
XM13 FB LEADB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ phase detector input and wire, about 15 ff
XM14 FB LEADB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XM15 FBQ FOLLOWB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 $ same drive as FB
XM16 FBQ FOLLOWB VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

Cw_CK CK VSS 5f
Cw_TOGGLE TOGGLE VSS 2f
Cw_EARLY EARLY VSS 2f
Cw_LATE LATE VSS 2f
Cw_LATEB LATEB VSS 1f
Cw_EARLYB EARLYB VSS 1f
Cw_QUARTER QUARTER VSS 1f
Cw_PNOR PNOR VSS 0.5f
Cw_SLOWB SLOWB VSS 2f
Cw_SLOW SLOW VSS 3f
Cw_LEAD LEAD VSS 1f
Cw_LEADB LEADB VSS 1f
Cw_FOLLOW FOLLOW VSS 1f
Cw_FOLLOWB FOLLOWB VSS 1f
Cw_Q4 Q4 VSS 3f
Cw_FB FB VSS 3f
Cw_FBQ FBQ VSS 3f
Cw_VDD VDD VSS 5f
.ends div16
