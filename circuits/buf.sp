* buf

.subckt buf_inverter A Y VDD VSS wn=1u wp=2u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends buf_inverter

* input stage, shared with buf_load
* Each input reaches an inverter through a MIM plate, and a transmission gate from the
* inverter's output holds its gate at the inverter's own trip point, so the trip
* point's offset does not move the crossing. XA follows INP and XB follows INN.
.subckt buf_front INP INN XA XB EN VDD VSS
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* coupling plates, 16 ff
XCP INP GP cap_cmim w=3.3u l=3.3u
XCN INN GN cap_cmim w=3.3u l=3.3u

* self-biased inverters
* The supply switches stay in deep triode. A header mirrored from a bias current
* moved both inverters of one buffer together and doubled the pair's skew.
XMSP HP ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1 ; switch
XMIPP XB GP HP VDD sg13_lv_pmos w=3u l=0.2u ng=1 ; area against offset, short enough for 1.4 ghz at ss
XMINP XB GP VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=1
XMSN HN ENB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=1
XMIPN XA GN HN VDD sg13_lv_pmos w=3u l=0.2u ng=1
XMINN XA GN VSS VSS sg13_lv_nmos w=1.5u l=0.2u ng=1

* feedback gates, about 100 kohm, 2 ns with the plate
XMFPN GP EN XB VSS sg13_lv_nmos w=0.3u l=2u ng=1 ; long against mismatch
XMFPP GP ENB XB VDD sg13_lv_pmos w=0.3u l=2u ng=1
XMFNN GN EN XA VSS sg13_lv_nmos w=0.3u l=2u ng=1
XMFNP GN ENB XA VDD sg13_lv_pmos w=0.3u l=2u ng=1

* rest state: gates low, xa low, xb high
* The gate pull-downs are long, so the plates still see a floating gate at the ring's
* frequency and the input capacitance stays near its value with the buffer on.
XMGPOFF GP ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMGNOFF GN ENB VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
XMXAOFF XA ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMXBOFF XB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

Cw_INP INP VSS 1f
Cw_INN INN VSS 1f
Cw_GP GP VSS 0.5f
Cw_GN GN VSS 0.5f
Cw_HP HP VSS 1f
Cw_HN HN VSS 1f
Cw_XA XA VSS 1f
Cw_XB XB VSS 1f
Cw_EN EN VSS 1f
Cw_ENB ENB VSS 1f
.ends buf_front

.subckt buf INP INN OUT IB EN VDD VSS
XFRONT INP INN XA XB EN VDD VSS buf_front

* two inverter chains
* xa and xb are complements, each with unequal rise and fall. The weak
* cross-coupled pairs pull each rising edge onto the opposite falling edge, which
* averages the two and brings the duty to half.
XI1A XA A1 VDD VSS buf_inverter wn=1u wp=2u
XI1B XB B1 VDD VSS buf_inverter wn=1u wp=2u
XI2A A1 A2 VDD VSS buf_inverter wn=2u wp=4u
XI2B B1 B2 VDD VSS buf_inverter wn=2u wp=4u
XI3A A2 A3 VDD VSS buf_inverter wn=5u wp=10u
XI3B B2 B3 VDD VSS buf_inverter wn=5u wp=10u
XI4A A3 OUT VDD VSS buf_inverter wn=6u wp=12u ; drives the 100 ff converter input
XI4B B3 SPARE VDD VSS buf_inverter wn=6u wp=12u ; equal load on b3

* cross couples
XK1A B1 A1 VDD VSS buf_inverter wn=0.3u wp=0.6u ; weak, or xa cannot flip it at 2.2 ghz
XK1B A1 B1 VDD VSS buf_inverter wn=0.3u wp=0.6u
XK2A B2 A2 VDD VSS buf_inverter wn=0.6u wp=1.2u
XK2B A2 B2 VDD VSS buf_inverter wn=0.6u wp=1.2u
XK3A B3 A3 VDD VSS buf_inverter wn=1.2u wp=2.4u
XK3B A3 B3 VDD VSS buf_inverter wn=1.2u wp=2.4u

Cw_IB IB VSS 2f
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

* input stage and first inverters of buf alone, for the ring stage that has no buffer of its own
.subckt buf_load INP INN IB EN VDD VSS
XFRONT INP INN XA XB EN VDD VSS buf_front
XI1A XA A1 VDD VSS buf_inverter wn=1u wp=2u
XI1B XB B1 VDD VSS buf_inverter wn=1u wp=2u
XK1A B1 A1 VDD VSS buf_inverter wn=0.3u wp=0.6u
XK1B A1 B1 VDD VSS buf_inverter wn=0.3u wp=0.6u
Cw_IB IB VSS 2f
Cw_A1 A1 VSS 0.5f
Cw_B1 B1 VSS 0.5f
.ends buf_load
