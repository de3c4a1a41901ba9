* stand-in load for the divider's buffer
* The divider's synchronous first stage is the only part that runs at the ring's
* rate; the stages behind it, at a quarter of that rate and less, barely load its
* clock. A ring run with this load takes about three quarters to four fifths of
* the time it takes with the whole divider (ss, one deck of each side by side).
.subckt div16_first_stage CK VDD VSS
Xtoggle TOGGLE EARLY CK TOGGLE VDD VSS div16_logic_flop $ as in div16
Xearly TOGGLE LATE CK EARLY VDD VSS div16_logic_flop
Xlate EARLY CK LATE LATEB VDD VSS div16_follow_flop
Cw_CK CK VSS 5f $ the divider's clock wire
.ends div16_first_stage
