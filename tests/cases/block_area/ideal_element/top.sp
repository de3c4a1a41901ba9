.include cell.sp
.include block.sp
.subckt top A Y VDD VSS
xfirst A M VDD VSS block
xsecond M N VDD VSS block
xcell N Y VDD VSS cell
Cw_M M VSS 10f
.ends top
