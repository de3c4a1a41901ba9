* behavioural limiting buffer
.subckt buf INP INN OUT IB VDD VSS
bout OUT VSS v = 0.6 * (1 + tanh(40 * (v(INP) - v(INN))))
.ends buf
