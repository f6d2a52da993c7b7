* Divider stand-in: counter of 8 to 31 fin cycles, ratio taken at the end of each cycle
* The state table mmd_behav.states is written into the run folder by the bench.
.subckt mmd_behav fin fout n0 n1 n2 n3 n4 vdd vss delay=30p
Cfin fin vss 0.5f
Aadc [fin n4 n3 n2 n1 n0] [dfin d4 d3 d2 d1 d0] mmd_behav_adc
Acount [d4 d3 d2 d1 d0] dfin low [dout] mmd_behav_count
Alow low mmd_behav_low
Adac [dout] [fout] mmd_behav_dac
.model mmd_behav_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model mmd_behav_count d_state(clk_delay={delay} reset_delay=1p state_file="mmd_behav.states" reset_state=0)
.model mmd_behav_low d_pulldown
.model mmd_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends mmd_behav
