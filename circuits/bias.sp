* bias generator
.subckt bias EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD VSS

* enable inverter
XMENP ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* window ladder, twenty equal units of about 650 ohm
* The ladder is also the preset source. Its 3.2 kohm at VMID charges the 29 pF
* series capacitor to within 10 mV in well under a microsecond.
XMLADDER LTOP ENB VDD VDD sg13_lv_pmos w=80u l=0.13u ng=8 ; about 3 mv drop at 90 ua
XRL20 LTOP L19 VSS rppd w=2u l=4.5u b=0
XRL19 L19 L18 VSS rppd w=2u l=4.5u b=0
XRL18 L18 L17 VSS rppd w=2u l=4.5u b=0
XRL17 L17 L16 VSS rppd w=2u l=4.5u b=0
XRL16 L16 L15 VSS rppd w=2u l=4.5u b=0
XRL15 L15 VHI VSS rppd w=2u l=4.5u b=0
XRL14 VHI L13 VSS rppd w=2u l=4.5u b=0
XRL13 L13 L12 VSS rppd w=2u l=4.5u b=0
XRL12 L12 L11 VSS rppd w=2u l=4.5u b=0
XRL11 L11 VMID VSS rppd w=2u l=4.5u b=0
XRL10 VMID L9 VSS rppd w=2u l=4.5u b=0
XRL9 L9 L8 VSS rppd w=2u l=4.5u b=0
XRL8 L8 L7 VSS rppd w=2u l=4.5u b=0
XRL7 L7 VLO VSS rppd w=2u l=4.5u b=0
XRL6 VLO VQUARTER VSS rppd w=2u l=4.5u b=0
XRL5 VQUARTER L4 VSS rppd w=2u l=4.5u b=0
XRL4 L4 L3 VSS rppd w=2u l=4.5u b=0
XRL3 L3 L2 VSS rppd w=2u l=4.5u b=0
XRL2 L2 L1 VSS rppd w=2u l=4.5u b=0
XRL1 L1 VSS VSS rppd w=2u l=4.5u b=0

* beta multiplier, 25 ua a branch
XMB1 VN VN VSS VSS sg13_lv_nmos w=10u l=2u ng=5 ; long for square law, wide for the ring's flicker
XMB2 VP VN RS VSS sg13_lv_nmos w=40u l=2u ng=20 ; four times xmb1
XRS RS VSS VSS rppd w=1u l=15.22u b=0 ; a fifth of the 5 ua resistor
XMB3 VN VP VDD VDD sg13_lv_pmos w=20u l=1u ng=5
XMB4 VP VP VDD VDD sg13_lv_pmos w=20u l=1u ng=5

* start-up, pulls the mirror gate low while the nmos gate sits at ground
XMSU SU ENB VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1 ; weak pull-up, about 0.2 ua
XMSD SU VN VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMSE SU ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMST VP SU VN VSS sg13_lv_nmos w=1u l=0.5u ng=1

* beta multiplier off
XMOFFP VP EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMOFFN VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* ring and buffer currents, 4u/1u fingers at 5 ua
XMVCO IB_VCO VP VDD VDD sg13_lv_pmos w=40u l=1u ng=10
XMBUF IB_BUF VP VDD VDD sg13_lv_pmos w=80u l=1u ng=20

* pump reference, quarter supply across an rppd of the filter width
XMTAIL TAIL VP VDD VDD sg13_lv_pmos w=1.6u l=1u ng=1 ; 2 ua tail
XMA1 OA VQUARTER TAIL VDD sg13_lv_pmos w=4u l=1u ng=1
XMA2 X VR TAIL VDD sg13_lv_pmos w=4u l=1u ng=1
XMA3 OA OA VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMA4 X OA VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XCX VDD X VDD VDD sg13_lv_pmos w=20u l=20u ng=2 ; dominant pole, about 6 pf
XM6 G X VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMPD G G VDD VDD sg13_lv_pmos w=8u l=1u ng=2
XMPC D1 G VDD VDD sg13_lv_pmos w=20u l=1u ng=5
XMCC VR VSS D1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 ; cascode holds d1 near the output drains
XRB VR VSS VSS rppd w=2u l=92.6u b=0 ; 12 kohm, same width as the filter resistor

* pump reference off
XMGOFF G EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMXOFF X ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* pump and comparator currents
XMCP IB_CP G VDD VDD sg13_lv_pmos w=40u l=1u ng=10 ; twice xmpc
XMCMP IB_CMP G VDD VDD sg13_lv_pmos w=8u l=1u ng=2

Cw_EN EN VSS 2f
Cw_ENB ENB VSS 3f
Cw_LTOP LTOP VSS 3f
Cw_VQUARTER VQUARTER VSS 3f
Cw_VLO VLO VSS 3f
Cw_VMID VMID VSS 3f
Cw_VHI VHI VSS 3f
Cw_VN VN VSS 3f
Cw_VP VP VSS 5f
Cw_RS RS VSS 2f
Cw_SU SU VSS 2f
Cw_TAIL TAIL VSS 2f
Cw_OA OA VSS 2f
Cw_X X VSS 2f
Cw_G G VSS 5f
Cw_D1 D1 VSS 2f
Cw_VR VR VSS 3f
Cw_IB_CP IB_CP VSS 3f
Cw_IB_VCO IB_VCO VSS 3f
Cw_IB_BUF IB_BUF VSS 3f
Cw_IB_CMP IB_CMP VSS 3f
.ends bias
