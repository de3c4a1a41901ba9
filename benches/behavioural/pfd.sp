* behavioural phase-frequency detector
.subckt pfd REF FB RU RD UP DN VDD VSS
aref [REF FB] [ref_d fb_d] to_digital
aup one ref_d NULL reset up_d nup_d flop
adn one fb_d NULL reset dn_d ndn_d flop
aand [up_d dn_d] reset_and and_gate
adelay reset_and reset reset_delay
aone one logic_one
aout [up_d dn_d] [UP DN] to_analog
* nodes named as in the precharged PFD, so that the loop bench's idle preset applies
rkeep1 U1 VDD 1meg
rkeep2 U2 VDD 1meg
rkeep3 D1 VDD 1meg
rkeep4 D2 VDD 1meg
.model to_digital adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=30p fall_delay=30p)
.model and_gate d_and(rise_delay=30p fall_delay=30p)
.model reset_delay d_buffer(rise_delay=150p fall_delay=30p)
.model logic_one d_pullup
.ends pfd
