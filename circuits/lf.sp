* loop filter
.subckt lf VC VINT HOLD VMID VSS

* zero resistor, 64 squares at the pump reference width
XR VC VINT VSS rppd w=2u l=127.4u b=0

* series capacitor, four square plates
XCS1 VINT VSS cap_cmim w=69.35u l=69.35u
XCS2 VINT VSS cap_cmim w=69.35u l=69.35u
XCS3 VINT VSS cap_cmim w=69.35u l=69.35u
XCS4 VINT VSS cap_cmim w=69.35u l=69.35u

* pole capacitor
XCP VC VSS cap_cmim w=23.47u l=23.47u

* preset to mid-supply, nmos only since the cell has no supply
XMINT VINT HOLD VMID VSS sg13_lv_nmos w=24u l=0.13u ng=6 ; wide for ss at -40 c, where vgs nears threshold, 0.1 mv injection
XMVC VC HOLD VMID VSS sg13_lv_nmos w=2u l=0.13u ng=1 ; small, c_p takes its charge

Cw_VC VC VSS 5f
Cw_VINT VINT VSS 10f
Cw_HOLD HOLD VSS 5f
Cw_VMID VMID VSS 5f
.ends lf
