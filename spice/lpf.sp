* Loop filter: R1 and C1 in series, C2 in shunt
.subckt lpf vctl vss
.param r1=14k c1=4.8p c2=0.48p
R1 vctl zero {r1*rfac}
C1 zero vss {c1*cfac}
C2 vctl vss {c2*cfac}
Cw_zero zero vss {cwire}
.ends lpf
