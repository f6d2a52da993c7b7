* two small cells for the mismatch draw
.subckt pfd ref fb hold up upb dn dnb vdd vss
Nrefpull refstore ref vdd vdd pmos_lvt l=20n nfin=2
Nrefclear refstore rst vss vss nmos_lvt l=20n nfin=2 $ clears the store node on reset
Cw_refstore refstore vss {cwire}
.ends pfd

.subckt cp up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss
Nin iref iref vss vss nmos_lvt l=40n nfin=8
Nleg4 sink4 iref vss vss nmos_lvt l=40n nfin=32
Nsource head vbp vdd vdd pmos_lvt l=20n nfin=64
Ccomp vbp vdd {4p*cfac}
.ends cp

.subckt INVx2_ASAP7_75t_L VSS VDD A Y
NM0 Y A VSS VSS nmos_lvt l=2e-08 nfin=3 $x=0.071 $y=0.027
.ends INVx2_ASAP7_75t_L
