* Bias distribution from the SoC reference current
.subckt bias iref ivco icp ivset vdd vss

* input diode and PMOS reference
* Long devices keep every mirror here near 10 per volt of gm/I rather than 30 in weak inversion, because
* the oscillator's frequency follows its current and a threshold offset moves the current by gm/I times it.
Nin iref iref vss vss nmos_lvt l=4u nfin=64 $ takes the 10 uA iref near 0.45 V
Nturn pgate iref vss vss nmos_lvt l=4u nfin=640 $ 100 uA into the PMOS diode, so the PMOS side matches at ten times the current
Npdiode pgate pgate vdd vdd pmos_lvt l=1u nfin=320 $ 100 uA near 0.45 V source-gate

* outputs
Nvco ivco pgate vdd vdd pmos_lvt l=1u nfin=1280 $ 400 uA to the vco
Ncp icp pgate vdd vdd pmos_lvt l=1u nfin=32 $ 10 uA to the pump
Nvset ivset pgate vdd vdd pmos_lvt l=1u nfin=32 $ 10 uA to the tap source

Cw_pgate pgate vss {cwire}
.ends bias
