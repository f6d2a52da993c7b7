# Both clocks at 250 MHz for the logic's typical power, in ps
current_design pll_ctrl

create_clock -name refclk -period 4000 [get_ports refclk]
create_clock -name fdiv -period 4000 [get_ports fdiv]
set_clock_groups -asynchronous -group refclk -group fdiv
