# clocks
create_clock -name ref -period 20.0 [get_ports clk]
create_clock -name q4 -period 5.0 [get_ports q4]
# the fastest band at VHI divides to about 120 MHz in the search
create_clock -name fb -period 8.333 [get_ports fb]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# register bus, synchronous to REF, with 30 % of the period for the processor's side
set bus_inputs [get_ports {addr[*] wdata[*] we re}]
set_input_delay -max 6.0 -clock ref $bus_inputs
set_input_delay -min 0.5 -clock ref $bus_inputs
set_output_delay -max 6.0 -clock ref [get_ports {rdata[*]}]
set_output_delay -min 0.0 -clock ref [get_ports {rdata[*]}]

# straps, held from before reset release
set_input_delay -max 6.0 -clock ref [get_ports {warm band_init[*]}]
set_input_delay -min 0.5 -clock ref [get_ports {warm band_init[*]}]

# the analog blocks act on these levels within the cycle, so a fifth of it goes to the wire
set analog_outputs [get_ports {band[*] hold cp_en bias_en lock}]
set_output_delay -max 4.0 -clock ref $analog_outputs
set_output_delay -min 0.0 -clock ref $analog_outputs

# fb and fbq leave the divider's Johnson flops a clock-to-output after q4 rises
set_input_delay -max 1.0 -clock q4 [get_ports {fb fbq}]
set_input_delay -min 0.05 -clock q4 [get_ports {fb fbq}]

# The fb port also carries the fb clock to the retiming flops' inputs. That path is
# timed from its input delay on q4, and no fb-clocked flop feeds the q4 domain.
set_false_path -from [get_clocks fb] -to [get_clocks q4]

# The window comparator is asynchronous to every clock. Its outputs only reach a
# synchroniser, bounded below.
set_input_delay 0.0 -clock ref [get_ports {wlo whi}]

# The reset reaches only the two reset synchronisers, which release it on REF and
# on FB, and the retiming flops, whose outputs are synchronised again on REF.
set_false_path -from [get_ports rst_n]

# Synchroniser first stages sample asynchronous data, so they have no hold check.
# Each path is bounded to 2.5 ns, one position of the divider code, so the code's
# four bits and the Gray count's eight reach their synchroniser within one position
# of each other.
set sync_ref [get_pins {divider_sync.first*/D window_sync.first*/D counting_sync.first*/D
    fb_gray_sync_stage.first*/D ref_lost_sync_stage.first*/D}]
set_max_delay 2.5 -ignore_clock_latency -to $sync_ref
set_false_path -hold -to $sync_ref
set sync_fb [get_pins {counter.gate_first*/D watchdog.toggle_first*/D watchdog.run_sync[0]*/D}]
set_max_delay 2.5 -ignore_clock_latency -to $sync_fb
set_false_path -hold -to $sync_fb

# The warm strap reaches the watchdog's run synchroniser through CP_EN. The strap
# is held from before reset release, so that path is quasi-static.
set_false_path -from [get_ports warm] -to [get_pins {watchdog.run_sync[0]*/D}]

# The search count is read in the REF domain only in the drain phase, eight REF
# cycles after the count has stopped.
set_false_path -from [get_cells -regexp {counter\.count\[[0-9]+\].*}] -to [get_clocks ref]

# REF_LOST drops LOCK and shows in the status word at once, since REF may have
# stopped. It is asynchronous to REF there, with no hold check, and bounded to half
# a REF period ahead of the ports' own output delays.
set ref_lost [get_cells {watchdog.ref_lost*}]
set_max_delay 10.0 -ignore_clock_latency -from $ref_lost -to [get_ports {lock rdata[*]}]
set_false_path -hold -from $ref_lost -to [get_ports {lock rdata[*]}]
