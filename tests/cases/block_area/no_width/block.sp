.subckt block A Y VDD VSS
X1 A B VDD VSS cell wn=2u
X2 B Y VDD VSS cell
XR A VSS VSS rppd l=10u b=0 $ 20 um2
XC Y VSS cap_cmim w=10u
+ l=20u
XMK Y A VSS VSS sg13_lv_nmos w=1u l=1u m=3
Cw_A A VSS 5f
.ends block
