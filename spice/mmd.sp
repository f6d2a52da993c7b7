* mmd: 8 to 31 multi-modulus divider, four div23 cells and the extension

.subckt mmd fin fout n0 n1 n2 n3 n4 vdd vss

* divider chain
Xcell1 fin div1 mod1 mod0 n0 vdd vss div23
Xcell2 div1 div2 mod2 mod1 n1 vdd vss div23
Xcell3 div2 div3 mod3_in mod2 n2 vdd vss div23
Xcell4 clock4 div4 vdd mod3 p4 vdd vss div23

* extension flip-flop
* n4 is taken in only at the third cell's end-of-cycle event (mod2 rising), so a change of n4 in
* mid-cycle can neither end the running cycle early nor stretch it. mod2 stays low for most of a cycle,
* so stage two has a weak keeper as in div23.
Next_pc ext_x mod2 ext_xp vdd pmos_lvt l=20n nfin=1
Next_pd ext_xp n4 vdd vdd pmos_lvt l=20n nfin=1
Next_nd ext_x n4 vss vss nmos_lvt l=20n nfin=1
Next_yp ext_y mod2 vdd vdd pmos_lvt l=20n nfin=1
Next_yd ext_y ext_x ext_yn vss nmos_lvt l=20n nfin=2
Next_yc ext_yn mod2 vss vss nmos_lvt l=20n nfin=2
Next_bp ext_b ext_y vdd vdd pmos_lvt l=20n nfin=2
Next_bc ext_b mod2 ext_bn vss nmos_lvt l=20n nfin=2
Next_bd ext_bn ext_y vss vss nmos_lvt l=20n nfin=2
Next_kp ext_b ext vdd vdd pmos_lvt l=20n nfin=1
Next_kn ext_b ext vss vss nmos_lvt l=20n nfin=1
Next_op ext ext_b vdd vdd pmos_lvt l=20n nfin=1
Next_on ext ext_b vss vss nmos_lvt l=20n nfin=1

* fourth cell clock gate
* With ext low the fourth cell is stopped with its clock low, in the state it has at the start of a
* 16 to 31 cycle, and the keepers in div23 hold that state. ext only moves while div3 is low.
Ngate_pd clock4_b div3 vdd vdd pmos_lvt l=20n nfin=1
Ngate_pe clock4_b ext vdd vdd pmos_lvt l=20n nfin=1
Ngate_nd clock4_b div3 gate_n vss nmos_lvt l=20n nfin=2
Ngate_ne gate_n ext vss vss nmos_lvt l=20n nfin=2
Nclock4_p clock4 clock4_b vdd vdd pmos_lvt l=20n nfin=2 $ clocks the fourth cell, about 20 fins of gate
Nclock4_n clock4 clock4_b vss vss nmos_lvt l=20n nfin=2

* third cell modulus input, mod3 or not ext
Nmod3_p mod3_b mod3 vdd vdd pmos_lvt l=20n nfin=1
Nmod3_n mod3_b mod3 vss vss nmos_lvt l=20n nfin=1
Nmodin_pm mod3_in mod3_b vdd vdd pmos_lvt l=20n nfin=1
Nmodin_pe mod3_in ext vdd vdd pmos_lvt l=20n nfin=1
Nmodin_nm mod3_in mod3_b modin_n vss nmos_lvt l=20n nfin=2
Nmodin_ne modin_n ext vss vss nmos_lvt l=20n nfin=2

* fourth cell swallow bit, n3 and n4
* It is gated by n4 itself, not by ext, so the last 16 to 31 cycle leaves the fourth cell with no swallow
* pending. The stopped cell can't take in n3, so a step from 8-15 straight to 24-31 gives one cycle
* 8 short. Every other step is whole, which covers all the ratios in use (9 to 23).
Np4_p3 p4_b n3 vdd vdd pmos_lvt l=20n nfin=1
Np4_p4 p4_b n4 vdd vdd pmos_lvt l=20n nfin=1
Np4_n3 p4_b n3 p4_n vss nmos_lvt l=20n nfin=2
Np4_n4 p4_n n4 vss vss nmos_lvt l=20n nfin=2
Np4_op p4 p4_b vdd vdd pmos_lvt l=20n nfin=1
Np4_on p4 p4_b vss vss nmos_lvt l=20n nfin=1

* output buffer
Nfout_bp fout_b mod0 vdd vdd pmos_lvt l=20n nfin=1
Nfout_bn fout_b mod0 vss vss nmos_lvt l=20n nfin=1
Nfout_p fout fout_b vdd vdd pmos_lvt l=20n nfin=3 $ drives the PFD and the modulator clock buffer
Nfout_n fout fout_b vss vss nmos_lvt l=20n nfin=3

* wire load
Cw_div1 div1 vss {cwire}
Cw_div2 div2 vss {cwire}
Cw_div3 div3 vss {cwire}
Cw_div4 div4 vss {cwire}
Cw_mod0 mod0 vss {cwire}
Cw_mod1 mod1 vss {cwire}
Cw_mod2 mod2 vss {cwire}
Cw_mod3 mod3 vss {cwire}
Cw_mod3_b mod3_b vss {cwire}
Cw_mod3_in mod3_in vss {cwire}
Cw_modin_n modin_n vss {cwire}
Cw_clock4 clock4 vss {cwire}
Cw_clock4_b clock4_b vss {cwire}
Cw_gate_n gate_n vss {cwire}
Cw_ext_xp ext_xp vss {cwire}
Cw_ext_x ext_x vss {cwire}
Cw_ext_y ext_y vss {cwire}
Cw_ext_yn ext_yn vss {cwire}
Cw_ext_b ext_b vss {cwire}
Cw_ext_bn ext_bn vss {cwire}
Cw_ext ext vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p4_b p4_b vss {cwire}
Cw_p4_n p4_n vss {cwire}
Cw_fout_b fout_b vss {cwire}

.ends mmd
