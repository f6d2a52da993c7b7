* Bias distribution from the SoC reference current
.subckt bias iref ivco icp ivset vdd vss
.param rn=15k rp=1k

* input diode and PMOS reference
* Each mirror sits in weak inversion over about 100 to 150 mV of source degeneration, which brings its gm/I
* from about 28 down to near 7 per volt. The oscillator's frequency follows its current, and a threshold
* offset moves the current by gm/I times it.
Nin iref iref sin vss nmos_lvt l=20n nfin=32
Rin sin vss {rn*rfac}
Nturn pgate iref sturn vss nmos_lvt l=20n nfin=320 $ 100 uA into the PMOS diode, so the PMOS side matches at ten times the current
Rturn sturn vss {rn/10*rfac}
Npdiode pgate pgate spdiode vdd pmos_lvt l=20n nfin=320
Rpdiode vdd spdiode {rp*rfac}

* outputs
Nvco ivco pgate svco vdd pmos_lvt l=20n nfin=1280 $ 400 uA to the vco
Rvco vdd svco {rp/4*rfac}
Ncp icp pgate scp vdd pmos_lvt l=20n nfin=32 $ 10 uA to the pump
Rcp vdd scp {rp*10*rfac}
Nvset ivset pgate svset vdd pmos_lvt l=20n nfin=32 $ 10 uA to the tap source
Rvset vdd svset {rp*10*rfac}

Cw_pgate pgate vss {cwire}
Cw_sin sin vss {cwire}
Cw_sturn sturn vss {cwire}
Cw_spdiode spdiode vss {cwire}
Cw_svco svco vss {cwire}
Cw_scp scp vss {cwire}
Cw_svset svset vss {cwire}
.ends bias
