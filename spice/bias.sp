* Bias distribution from the SoC reference current
.subckt bias iref ivco icp ivset vdd vss

* input and turn-around, NMOS
* Each NMOS mirror is a stack of a narrow lower gate and a wide upper one with a common gate. The upper gate
* sets the lower one's drain near nUT*ln(width ratio), so Nin and Nturn see the same drain voltage at every
* corner. Nintop is 1.3 times wider than the ratio asks, which makes up for its low drain voltage when hot.
Nin xin iref sin vss nmos_lvt l=20n nfin=192 $ wide for matching, its offset moves every output
Nintop iref iref xin vss nmos_lvt l=20n nfin=1000
Rin sin vss {15k*rfac}
Nturn xturn iref sturn vss nmos_lvt l=20n nfin=1920 $ 100 uA into the PMOS reference
Nturntop pcas iref xturn vss nmos_lvt l=20n nfin=7680
Rturn sturn vss {1.5k*rfac}

* PMOS reference, low-voltage cascode
* Rshift holds the cascode gates about 70 mV under the mirror gate, so the mirrors keep their drains at
* the same voltage whatever their loads. Npref's cascode is 1.6 times wider than the outputs' for the same
* reason as Nintop.
Npref dpref pgate spref vdd pmos_lvt l=20n nfin=1280
Nprefcas pgate pcas dpref vdd pmos_lvt l=20n nfin=2048
Rpref vdd spref {1k*rfac}
Rshift pgate pcas {700*rfac}

* outputs
Nvco dvco pgate svco vdd pmos_lvt l=20n nfin=5120 $ 400 uA to the vco
Nvcocas ivco pcas dvco vdd pmos_lvt l=20n nfin=5120
Rvco vdd svco {250*rfac}
Ncp dcp pgate scp vdd pmos_lvt l=20n nfin=128 $ 10 uA to the pump
Ncpcas icp pcas dcp vdd pmos_lvt l=20n nfin=128
Rcp vdd scp {10k*rfac}
Nvset dvset pgate svset vdd pmos_lvt l=20n nfin=128 $ 10 uA to the tap source
Nvsetcas ivset pcas dvset vdd pmos_lvt l=20n nfin=128
Rvset vdd svset {10k*rfac}

Cw_xin xin vss {cwire}
Cw_sin sin vss {cwire}
Cw_xturn xturn vss {cwire}
Cw_sturn sturn vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_pcas pcas vss {cwire}
Cw_dpref dpref vss {cwire}
Cw_spref spref vss {cwire}
Cw_dvco dvco vss {cwire}
Cw_svco svco vss {cwire}
Cw_dcp dcp vss {cwire}
Cw_scp scp vss {cwire}
Cw_dvset dvset vss {cwire}
Cw_svset svset vss {cwire}
.ends bias
