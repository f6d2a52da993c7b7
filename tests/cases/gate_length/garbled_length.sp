* a length that is not a number
.subckt garbled_length a b vss
Nn a b vss vss nmos_lvt l=twenty nfin=2
.ends garbled_length
