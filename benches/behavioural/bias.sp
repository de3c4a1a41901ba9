* behavioural bias
.subckt bias EN IB_CP IB_VCO IB_BUF IB_CMP VLO VMID VHI VDD VSS
elo VLO VSS VDD VSS 0.3
emid VMID VSS VDD VSS 0.5
ehi VHI VSS VDD VSS 0.7

* bias currents as resistive loads
rcp IB_CP VSS 12k
rvco IB_VCO VSS 12k
rbuf IB_BUF VSS 6k
rcmp IB_CMP VSS 60k
.ends bias
