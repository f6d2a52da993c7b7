* Oscillator output to rail-to-rail clock
.subckt cml2cmos inp inn out vdd vss

* coupling and self-biased input inverters
Cap inp ap {20f*cfac}
Can inn an {20f*cfac}
Rfp ap yp {100k*rfac}
Rfn an yn {100k*rfac}
Nipn yp ap vss vss nmos_lvt l=20n nfin=2 $ two fins load each output with well under 1 fF
Nipp yp ap vdd vdd pmos_lvt l=20n nfin=2 $ matches Nipn so the trip point is near mid-supply
Ninn yn an vss vss nmos_lvt l=20n nfin=2 $ two fins load each output with well under 1 fF
Ninp yn an vdd vdd pmos_lvt l=20n nfin=2 $ matches Ninn so the trip point is near mid-supply

* keeper
* A weak latch between the two halves holds them complementary, which pulls the duty cycle toward 50%
* when the trip points of the input inverters differ.
Nkpn yn yp vss vss nmos_lvt l=20n nfin=1 $ half the input stage, corrects skew without latching the pair
Nkpp yn yp vdd vdd pmos_lvt l=20n nfin=1 $ half the input stage, corrects skew without latching the pair
Nknn yp yn vss vss nmos_lvt l=20n nfin=1 $ half the input stage, corrects skew without latching the pair
Nknp yp yn vdd vdd pmos_lvt l=20n nfin=1 $ half the input stage, corrects skew without latching the pair

* output driver and its mirror image
Nmpn zp yp vss vss nmos_lvt l=20n nfin=2 $ fan-out of 2 from the input stage
Nmpp zp yp vdd vdd pmos_lvt l=20n nfin=2 $ fan-out of 2 from the input stage
Nmnn zn yn vss vss nmos_lvt l=20n nfin=2 $ dummy, keeps yn loaded like yp
Nmnp zn yn vdd vdd pmos_lvt l=20n nfin=2 $ dummy, keeps yn loaded like yp
Nopn out zp vss vss nmos_lvt l=20n nfin=6 $ 6.25 fF of divider and clkout load with 14 to 17 ps edges
Nopp out zp vdd vdd pmos_lvt l=20n nfin=6 $ 6.25 fF of divider and clkout load with 14 to 17 ps edges

* wire load
Cw_ap ap vss {cwire}
Cw_an an vss {cwire}
Cw_yp yp vss {cwire}
Cw_yn yn vss {cwire}
Cw_zp zp vss {cwire}
Cw_zn zn vss {cwire}
.ends cml2cmos
