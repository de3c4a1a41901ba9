* three fingers of one nmos drawn both ways round, one pmos, a capacitor and a mim, as Magic writes them
.subckt pair A B G VDD VSS
X0 A G VSS VSS sg13_lv_nmos ad=0.9p pd=5.3u as=0.6p ps=3.4u w=3u l=0.13u pre_layout=0
X1 VSS G A VSS sg13_lv_nmos ad=0.6p pd=3.4u as=0.6p ps=3.4u w=3u l=0.13u pre_layout=0
X2 A G VSS VSS sg13_lv_nmos ad=0.6p pd=3.4u as=0.9p ps=5.3u w=3u l=0.13u pre_layout=0
X3 B G VDD VDD sg13_lv_pmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=2u l=0.13u pre_layout=0
X4 A B cap_cmim l=5u w=5u
C0 A VSS 1.5e-15
C1 A B 2e-16
.ends pair
