# Timing of pll_ctrl at both corners, in ps
current_design pll_ctrl

create_clock -name refclk -period 4000 [get_ports refclk]

# Band search counts 12.8 at 6.73 GHz at ff, so ratio 9 gives the shortest fdiv cycle of all corners.
create_clock -name fdiv -period 1340 [get_ports fdiv]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# register bus and the analog controls
set bus_inputs [get_ports {addr[*] wdata[*] we}]
set_input_delay -clock refclk -max 800 $bus_inputs
set_input_delay -clock refclk -min 0 $bus_inputs
set refclk_outputs [get_ports {rdata[*] band[*] trim[*] hold tap[*] locked cal_fail}]
set_output_delay -clock refclk -max 800 $refclk_outputs
set_output_delay -clock refclk -min 0 $refclk_outputs

# The divider samples n[4:0] three of its input periods before fdiv rises (3.01 periods at every corner
# in the mmd bench), and the 1.34 ns cycle is nine periods at 6.73 GHz, so its lead is 447 ps. Its
# swallow flip-flop also needs the bit ahead of that edge: with 450 ps the mmd bench's late run at ff,
# bits changed 2.8 ps ahead of the sampling edge, took 23 as 19, so the delay holds 55 ps more.
set_output_delay -clock fdiv -max 500 [get_ports {ratio[*]}]
set_output_delay -clock fdiv -min 0 [get_ports {ratio[*]}]

# Every crossing between refclk and fdiv ends in a two-flop synchronizer or takes a word that the
# toggle handshake holds still for two fdiv edges, so its delay is bounded by the faster period and
# its hold is not timed.
set_max_delay -ignore_clock_latency -from [get_clocks refclk] -to [get_clocks fdiv] 1340
set_max_delay -ignore_clock_latency -from [get_clocks fdiv] -to [get_clocks refclk] 1340
set_false_path -hold -from [get_clocks refclk] -to [get_clocks fdiv]
set_false_path -hold -from [get_clocks fdiv] -to [get_clocks refclk]

# rst_n is asserted asynchronously and released through the synchronizers of both clocks, so only
# its path to them is bounded.
set_input_delay -clock refclk -max 800 [get_ports rst_n]
set_input_delay -clock refclk -min 0 [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 1340
set_false_path -hold -from [get_ports rst_n]
