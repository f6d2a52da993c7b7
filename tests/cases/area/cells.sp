* two-level test netlist
.subckt leaf a b vdd vss
.param rleg=2k
Nn a b vss vss nmos_lvt l=20n nfin=3
Np a b vdd vdd pmos_lvt l=80n nfin=2 $ long for a keeper
Rleg a vss {rleg*2*rfac}
Cleg a vss {1.5p*cfac}
Cw_a a vss {cwire}
.ends leaf

.subckt top in out vdd vss
X1 in m1 vdd vss leaf
X2 m1 m2 vdd vss leaf
X3 m2 m3 vdd vss leaf
X4 m3 out vdd vss leaf
Xtie t vdd vss TIEHIx1_ASAP7_75t_L
Nout out in vss vss nmos_lvt
+ l=20n nfin=10
C1 out vss 2p
.ends top
