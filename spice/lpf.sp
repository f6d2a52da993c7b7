* Loop filter: R1 and C1 in series, C2 in shunt
.subckt lpf vctl vss
.param r1=5.8k c1=11.6p c2=1.16p
R1 vctl zero {r1*rfac}
C1 zero vss {c1*cfac}
C2 vctl vss {c2*cfac}
Cw_zero zero vss {cwire}
.ends lpf
