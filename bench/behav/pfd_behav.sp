* PFD stand-in: two flip-flops reset by their AND after 40 ps, or by hold
.subckt pfd_behav ref fb hold up upb dn dnb vdd vss
Cref ref vss 0.5f
Cfb fb vss 0.5f
Aadc [ref fb hold] [dref dfb dhold] pfd_behav_adc
Aup high dref null clear dup dupb pfd_behav_flop
Adn high dfb null clear ddn ddnb pfd_behav_flop
Aboth [dup ddn] both pfd_behav_and
Aclear [both dhold] clear pfd_behav_or
Ahigh high pfd_behav_high
Adac [dup dupb ddn ddnb] [up upb dn dnb] pfd_behav_dac
.model pfd_behav_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfd_behav_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p)
.model pfd_behav_and d_and(rise_delay=40p fall_delay=40p)
.model pfd_behav_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_behav_high d_pullup
.model pfd_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)
.ends pfd_behav
