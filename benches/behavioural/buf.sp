* behavioural limiting buffer, off and low with EN low
.subckt buf INP INN OUT IB EN VDD VSS
bout OUT VSS v = 0.6 * (1 + tanh(40 * (v(INP) - v(INN)))) * (v(EN) > 0.5 * v(VDD) ? 1 : 0)
.ends buf

* matching load: the inputs' capacitance alone
.subckt buf_load INP INN IB EN VDD VSS
cinp INP VSS 5f
cinn INN VSS 5f
.ends buf_load
