* Divider stand-in: counter of 8 to 31 fin cycles, ratio taken at the end of each cycle
* The state table mmd_behav.states is written into the run folder by the bench.
* The counter is held at its start while vdd is low and the output is held low with it, so that the
* stand-in powers up with one output edge, as the transistor divider does.
.subckt mmd_behav fin fout n0 n1 n2 n3 n4 vdd vss delay=30p
Cfin fin vss 0.5f
Aadc [fin n4 n3 n2 n1 n0 vdd] [dfin d4 d3 d2 d1 d0 powered] mmd_behav_adc
Aoff powered off mmd_behav_not
Acount [d4 d3 d2 d1 d0] dfin off [dcount] mmd_behav_count
Agate [dcount powered] dout mmd_behav_and
Adac [dout] [fout] mmd_behav_dac
.model mmd_behav_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model mmd_behav_not d_inverter(rise_delay=1p fall_delay=1p)
.model mmd_behav_count d_state(clk_delay={delay} reset_delay=1p state_file="mmd_behav.states" reset_state=0)
.model mmd_behav_and d_and(rise_delay=1p fall_delay=1p)
* The transistor divider's output edge takes 8 ps from 10 to 90% in the loop at tt.
.model mmd_behav_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends mmd_behav
