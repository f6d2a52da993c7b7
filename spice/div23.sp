* div23: TSPC 2/3 cell after Vaucher et al., "A Family of Low-Power Truly Modular Programmable Dividers in Standard 0.35-um CMOS Technology", IEEE JSSC, 2000

.subckt div23 fin fout modin modout p vdd vss

* Each flip-flop holds stage two with a one-fin keeper while its clock is stopped low, and its two-fin
* stage-two devices override that keeper. At 20 nm that override ends only about 60 mV past the output
* inverter's switching point at ff with three sigma of mismatch against it, so the keepers stay at one fin.
* The clock PMOS of every stage one sits next to the stage-one node, with the data devices between it and
* the supply, so that their shared node can't charge stage one while the clock is high.

* prescaler flip-flop, fout = nor(fout, swallow)
Ncount_pc count_x fin count_xp vdd pmos_lvt l=20n nfin=1
Ncount_pa count_xp count_b vdd vdd pmos_lvt l=20n nfin=1
Ncount_ps count_xp swallow_b vdd vdd pmos_lvt l=20n nfin=1
Ncount_na count_x count_b count_xn vss nmos_lvt l=20n nfin=1
Ncount_ns count_xn swallow_b vss vss nmos_lvt l=20n nfin=1
Ncount_yp count_y fin vdd vdd pmos_lvt l=20n nfin=1
Ncount_yd count_y count_x count_yn vss nmos_lvt l=20n nfin=2
Ncount_yc count_yn fin vss vss nmos_lvt l=20n nfin=2
Ncount_bp count_b count_y vdd vdd pmos_lvt l=20n nfin=2
Ncount_bc count_b fin count_bn vss nmos_lvt l=20n nfin=2
Ncount_bd count_bn count_y vss vss nmos_lvt l=20n nfin=2
Ncount_kp count_b fout vdd vdd pmos_lvt l=20n nfin=1
Ncount_kn count_b fout vss vss nmos_lvt l=20n nfin=1
Nfout_p fout count_b vdd vdd pmos_lvt l=20n nfin=3 $ clocks the next cell, about 20 fins of gate
Nfout_n fout count_b vss vss nmos_lvt l=20n nfin=3

* swallow flip-flop, swallow = fout and p and modin
Nswallow_pc swallow_x fin swallow_xp vdd pmos_lvt l=20n nfin=1
Nswallow_pf swallow_xp fout vdd vdd pmos_lvt l=20n nfin=1
Nswallow_pp swallow_xp p vdd vdd pmos_lvt l=20n nfin=1
Nswallow_pm swallow_xp modin vdd vdd pmos_lvt l=20n nfin=1
Nswallow_nf swallow_x fout swallow_xf vss nmos_lvt l=20n nfin=1
Nswallow_np swallow_xf p swallow_xm vss nmos_lvt l=20n nfin=1
Nswallow_nm swallow_xm modin vss vss nmos_lvt l=20n nfin=1
Nswallow_yp swallow_y fin vdd vdd pmos_lvt l=20n nfin=1
Nswallow_yd swallow_y swallow_x swallow_yn vss nmos_lvt l=20n nfin=2
Nswallow_yc swallow_yn fin vss vss nmos_lvt l=20n nfin=2
Nswallow_bp swallow_b swallow_y vdd vdd pmos_lvt l=20n nfin=2
Nswallow_bc swallow_b fin swallow_bn vss nmos_lvt l=20n nfin=2
Nswallow_bd swallow_bn swallow_y vss vss nmos_lvt l=20n nfin=2
Nswallow_kp swallow_b swallow vdd vdd pmos_lvt l=20n nfin=1
Nswallow_kn swallow_b swallow vss vss nmos_lvt l=20n nfin=1
Nswallow_op swallow swallow_b vdd vdd pmos_lvt l=20n nfin=1
Nswallow_on swallow swallow_b vss vss nmos_lvt l=20n nfin=1

* end-of-cycle flip-flop, modout = fout and modin
Nmod_pc mod_x fin mod_xp vdd pmos_lvt l=20n nfin=1
Nmod_pf mod_xp fout vdd vdd pmos_lvt l=20n nfin=1
Nmod_pm mod_xp modin vdd vdd pmos_lvt l=20n nfin=1
Nmod_nf mod_x fout mod_xn vss nmos_lvt l=20n nfin=1
Nmod_nm mod_xn modin vss vss nmos_lvt l=20n nfin=1
Nmod_yp mod_y fin vdd vdd pmos_lvt l=20n nfin=1
Nmod_yd mod_y mod_x mod_yn vss nmos_lvt l=20n nfin=2
Nmod_yc mod_yn fin vss vss nmos_lvt l=20n nfin=2
Nmod_bp mod_b mod_y vdd vdd pmos_lvt l=20n nfin=2
Nmod_bc mod_b fin mod_bn vss nmos_lvt l=20n nfin=2
Nmod_bd mod_bn mod_y vss vss nmos_lvt l=20n nfin=2
Nmod_kp mod_b modout vdd vdd pmos_lvt l=20n nfin=1
Nmod_kn mod_b modout vss vss nmos_lvt l=20n nfin=1
Nmodout_p modout mod_b vdd vdd pmos_lvt l=20n nfin=2 $ drives the previous cell's stage one and the extension
Nmodout_n modout mod_b vss vss nmos_lvt l=20n nfin=2

* wire load
Cw_count_xp count_xp vss {cwire}
Cw_count_x count_x vss {cwire}
Cw_count_xn count_xn vss {cwire}
Cw_count_y count_y vss {cwire}
Cw_count_yn count_yn vss {cwire}
Cw_count_b count_b vss {cwire}
Cw_count_bn count_bn vss {cwire}
Cw_swallow_xp swallow_xp vss {cwire}
Cw_swallow_x swallow_x vss {cwire}
Cw_swallow_xf swallow_xf vss {cwire}
Cw_swallow_xm swallow_xm vss {cwire}
Cw_swallow_y swallow_y vss {cwire}
Cw_swallow_yn swallow_yn vss {cwire}
Cw_swallow_b swallow_b vss {cwire}
Cw_swallow_bn swallow_bn vss {cwire}
Cw_swallow swallow vss {cwire}
Cw_mod_xp mod_xp vss {cwire}
Cw_mod_x mod_x vss {cwire}
Cw_mod_xn mod_xn vss {cwire}
Cw_mod_y mod_y vss {cwire}
Cw_mod_yn mod_yn vss {cwire}
Cw_mod_b mod_b vss {cwire}
Cw_mod_bn mod_bn vss {cwire}

.ends div23
