* a device without its length
.subckt no_length a b vss
Nn a b vss vss nmos_lvt nfin=2
.ends no_length
