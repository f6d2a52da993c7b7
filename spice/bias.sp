* Bias distribution from the SoC reference current
.subckt bias iref ivco icp ivset vdd vss

* input diode and PMOS reference
Nin iref iref vss vss nmos_lvt l=80n nfin=8 $ takes the 10 uA iref near 0.3 V, long for output resistance
Nturn pgate iref vss vss nmos_lvt l=80n nfin=8 $ copies iref 1:1 into the PMOS diode
Npdiode pgate pgate vdd vdd pmos_lvt l=80n nfin=8 $ 10 uA at about 0.35 V source-gate, long to match the outputs

* outputs
Nvco ivco pgate vdd vdd pmos_lvt l=80n nfin=8 $ 10 uA to the vco, within 6% down to 0.2 V drop at ss
Ncp icp pgate vdd vdd pmos_lvt l=80n nfin=8 $ 10 uA to the pump, within 6% down to 0.2 V drop at ss
Nvset ivset pgate vdd vdd pmos_lvt l=80n nfin=8 $ 10 uA to the tap source, within 6% down to 0.2 V drop at ss

Cw_pgate pgate vss {cwire}
.ends bias
