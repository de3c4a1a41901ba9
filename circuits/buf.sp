* buf

.subckt buf_inverter A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends buf_inverter

.subckt buf INP INN OUT IB VDD VSS
* bias
XMB IB IB VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; 50 ua diode, same in both instances
XMT TAIL IB VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 ; 100 ua tail

* input pair with diode loads
XM1 ON INP TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; about 5 ff per input on the ring
XM2 OP INN TAIL VSS sg13_lv_nmos w=2u l=0.13u ng=1
XML1 ON ON VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ; wide, keeps the pair out of triode at a 1 v input
XML2 OP OP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* replica of the load current
* The sinks below follow the pair's own tail current, so each gain stage trips at
* the input crossing even when a low common mode starves the tail.
XMR1 NR ON VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ; half of a load
XMR2 NR OP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMRD NR NR VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ; carries half the tail

* gain stages, one a side
XMGA XA ON VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 ; twice a load, 100 ua at the crossing
XMSA XA NR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ; 100 ua sink
XMGB XB OP VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XMSB XB NR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1

* two inverter chains
* xa and xb are complements, each with unequal rise and fall. The weak
* cross-coupled pairs pull each rising edge onto the opposite falling edge, which
* averages the two and brings the duty to half.
XI1A XA A1 VDD VSS buf_inverter wn=0.5u wp=1u ; light load on xa
XI1B XB B1 VDD VSS buf_inverter wn=0.5u wp=1u
XI2A A1 A2 VDD VSS buf_inverter wn=1u wp=2u
XI2B B1 B2 VDD VSS buf_inverter wn=1u wp=2u
XI3A A2 A3 VDD VSS buf_inverter wn=2.5u wp=5u
XI3B B2 B3 VDD VSS buf_inverter wn=2.5u wp=5u
XI4A A3 OUT VDD VSS buf_inverter wn=6u wp=12u ; drives the 100 ff converter input
XI4B B3 SPARE VDD VSS buf_inverter wn=6u wp=12u ; equal load on b3

* cross couples
XK1A B1 A1 VDD VSS buf_inverter wn=0.15u wp=0.3u ; weak, or xa cannot flip it at 2.2 ghz
XK1B A1 B1 VDD VSS buf_inverter wn=0.15u wp=0.3u
XK2A B2 A2 VDD VSS buf_inverter wn=0.3u wp=0.6u
XK2B A2 B2 VDD VSS buf_inverter wn=0.3u wp=0.6u
XK3A B3 A3 VDD VSS buf_inverter wn=0.6u wp=1.2u
XK3B A3 B3 VDD VSS buf_inverter wn=0.6u wp=1.2u

Cw_INP INP VSS 2f
Cw_INN INN VSS 2f
Cw_IB IB VSS 2f
Cw_TAIL TAIL VSS 1f
Cw_ON ON VSS 1f
Cw_OP OP VSS 1f
Cw_NR NR VSS 1f
Cw_XA XA VSS 1f
Cw_XB XB VSS 1f
Cw_A1 A1 VSS 0.5f
Cw_B1 B1 VSS 0.5f
Cw_A2 A2 VSS 1f
Cw_B2 B2 VSS 1f
Cw_A3 A3 VSS 2f
Cw_B3 B3 VSS 2f
Cw_SPARE SPARE VSS 2f
Cw_OUT OUT VSS 5f
Cw_VDD VDD VSS 5f
.ends buf
