* gate lengths in several spellings
.subckt mixed a b vdd vss
Nshort a b vss vss nmos_lvt l=20n nfin=2
Nmicron a b vdd vdd pmos_lvt l=0.02u nfin=2 $ l=40n in a comment is ignored
Nlong a b vss vss nmos_lvt l=40n nfin=2
Nsplit a b vss vss nmos_lvt
+ nfin=2 l=80n
Nwide a b vss vss nmos_lvt l=1u nfin=8
R1 a b 1k
.ends mixed
