* every gate at 20 nm
.subckt short a b vdd vss
Nn a b vss vss nmos_lvt l=20n nfin=2
Np a b vdd vdd pmos_lvt l=20n nfin=4
.ends short
