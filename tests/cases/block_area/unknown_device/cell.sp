* own case for doc/block_area.py
.subckt cell A Y VDD VSS wn=1u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.5u ng=4
XMP Y A VDD VDD sg13_lv_pmos w={2*wn} l=0.5u ng=1 ; twice the nmos
.ends cell
