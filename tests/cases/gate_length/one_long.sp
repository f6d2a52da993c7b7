* one device at twice the gate
.subckt one_long a b vdd vss
Nfirst a b vss vss nmos_lvt l=20n nfin=2
Nsecond a b vdd vdd pmos_lvt l=40n nfin=4
Nthird a b vss vss nmos_lvt l=20n nfin=2
.ends one_long
