* behavioural charge pump
.subckt cp UP DN EN IB VC RU RD VDD VSS
bpump VDD VC i = 50u * (v(EN) > 0.6 ? 1 : 0) * (v(UP) - v(DN)) / 1.2
.ends cp
