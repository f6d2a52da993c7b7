+ l=80n nfin=2
Nn a b vss vss nmos_lvt l=20n nfin=2
