* karst-tick loop top
.include pfd.sp
.include cp.sp
.include lf.sp
.include vco.sp
.include buf.sp
.include div16.sp
.include bias.sp
.include wcomp.sp

* block supplies brought out apart, so each block's current can be read
.subckt pll REF B5 B4 B3 B2 B1 B0 HOLD CP_EN BIAS_EN CK800 FB FBQ Q4 WLO WHI
+ VDD_PFD VDD_CP VDD_VCO VDD_BUF VDD_DIV16 VDD_BIAS VDD_WCOMP VSS
xpfd REF FB RU RD UP DN VDD_PFD VSS pfd
xcp UP DN CP_EN IB_CP VC RU RD VDD_CP VSS cp
xlf VC VINT HOLD VMID VSS lf
xvco VC B5 B4 B3 B2 B1 B0 IB_VCO P1 N1 P2 N2 VDD_VCO VSS vco
xbufout P2 N2 CK800 IB_BUF VDD_BUF VSS buf
xbufdiv P1 N1 CKDIV IB_BUF VDD_BUF VSS buf
xdiv CKDIV FB FBQ Q4 VDD_DIV16 VSS div16
xbias BIAS_EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD_BIAS VSS bias
xwcomp VINT VLO VHI IB_CMP WLO WHI VDD_WCOMP VSS wcomp

* routing between blocks
Cw_UP UP VSS 5f
Cw_DN DN VSS 5f
Cw_RU RU VSS 5f
Cw_RD RD VSS 5f
Cw_VC VC VSS 10f
Cw_VINT VINT VSS 10f
Cw_CKDIV CKDIV VSS 10f
Cw_FB FB VSS 10f
Cw_FBQ FBQ VSS 5f
Cw_Q4 Q4 VSS 5f
Cw_IB_CP IB_CP VSS 10f
Cw_IB_VCO IB_VCO VSS 10f
Cw_IB_BUF IB_BUF VSS 15f
Cw_IB_CMP IB_CMP VSS 10f
Cw_VLO VLO VSS 10f
Cw_VMID VMID VSS 15f
Cw_VHI VHI VSS 10f
Cw_WLO WLO VSS 5f
Cw_WHI WHI VSS 5f
Cw_CK800 CK800 VSS 10f
.ends pll
