* a device with two lengths
.subckt two_lengths a b vss
Nn a b vss vss nmos_lvt l=20n nfin=2 l=40n
.ends two_lengths
