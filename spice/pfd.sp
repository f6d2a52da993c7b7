* Tri-state phase-frequency detector with hold
.subckt pfd ref fb hold up upb dn dnb vdd vss
.param cdelay=0.7f cdndelay=0.3f

* ref flip-flop
Nrefpre refseries rst vdd vdd pmos_lvt l=20n nfin=2 $ series precharge, off during reset so it never fights the discharge
Nrefpull refstore ref refseries vdd pmos_lvt l=20n nfin=2 $ precharges the store node while ref is low
Nrefclear refstore rst vss vss nmos_lvt l=20n nfin=2 $ clears the store node on reset
Nrefhigh refout refstore vdd vdd pmos_lvt l=20n nfin=2 $ returns the output high after reset
Nrefclock refout ref refstack vss nmos_lvt l=20n nfin=3 $ fast pull-down on the ref edge
Nreflow refstack refstore vss vss nmos_lvt l=20n nfin=3 $ fast pull-down on the ref edge
Nrefkeepp refout upint vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper, overridden by the edge stack
Nrefkeepn refout upint vss vss nmos_lvt l=20n nfin=1 $ weak keeper, overridden by the reset pull-up

* fb flip-flop
Nfbpre fbseries rst vdd vdd pmos_lvt l=20n nfin=2 $ series precharge, off during reset so it never fights the discharge
Nfbpull fbstore fb fbseries vdd pmos_lvt l=20n nfin=2 $ precharges the store node while fb is low
Nfbclear fbstore rst vss vss nmos_lvt l=20n nfin=2 $ clears the store node on reset
Nfbhigh fbout fbstore vdd vdd pmos_lvt l=20n nfin=2 $ returns the output high after reset
Nfbclock fbout fb fbstack vss nmos_lvt l=20n nfin=3 $ fast pull-down on the fb edge
Nfblow fbstack fbstore vss vss nmos_lvt l=20n nfin=3 $ fast pull-down on the fb edge
Nfbkeepp fbout dnint vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper, overridden by the edge stack
Nfbkeepn fbout dnint vss vss nmos_lvt l=20n nfin=1 $ weak keeper, overridden by the reset pull-up

* up drivers
* The NOR pair keeps up and upb from being high together, so both PMOS switches conduct through every edge.
Nupintn upint refout vss vss nmos_lvt l=20n nfin=2 $ drives the reset gate and the upb NOR
Nupintp upint refout vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gate and the upb NOR
Nupn1 up refout vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, up falls one gate after reset
Nupn2 up upb vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down
Nupp1 upmid refout vdd vdd pmos_lvt l=20n nfin=4 $ series pull-up sized for 16 switch fins
Nupp2 up upb upmid vdd pmos_lvt l=20n nfin=4 $ series pull-up sized for 16 switch fins
Nupbn1 upb upint vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down, upb falls two gates after the edge
Nupbn2 upb up vss vss nmos_lvt l=20n nfin=2 $ NOR pull-down
Nupbp1 upbmid upint vdd vdd pmos_lvt l=20n nfin=4 $ series pull-up sized for 16 switch fins
Nupbp2 upb up upbmid vdd pmos_lvt l=20n nfin=4 $ series pull-up sized for 16 switch fins

* down drivers
* The NAND pair keeps dn and dnb from being low together, so both NMOS switches conduct through every edge.
Ndnintn dnint fbout vss vss nmos_lvt l=20n nfin=2 $ drives the reset gate, the dnb NAND and one inverter
Ndnintp dnint fbout vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gate, the dnb NAND and one inverter
* The load on dndelay makes dn end 5 to 9 ps after upb rises, which centres the static phase error over the
* window. The pull-down is doubled so that dn still starts on time.
Ndndelayn dndelay dnint vss vss nmos_lvt l=20n nfin=2
Ndndelayp dndelay dnint vdd vdd pmos_lvt l=20n nfin=1
Cdndelay dndelay vss {cdndelay*cfac}
Ndnn1 dn dndelay dnstack vss nmos_lvt l=20n nfin=4 $ series pull-down sized for 16 switch fins
Ndnn2 dnstack dnb vss vss nmos_lvt l=20n nfin=4 $ series pull-down sized for 16 switch fins
Ndnp1 dn dndelay vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up, dn rises three gates after the edge
Ndnp2 dn dnb vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up
Ndnbn1 dnb dnint dnbstack vss nmos_lvt l=20n nfin=4 $ series pull-down sized for 16 switch fins
Ndnbn2 dnbstack dn vss vss nmos_lvt l=20n nfin=4 $ series pull-down sized for 16 switch fins
Ndnbp1 dnb dnint vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up, dnb rises two gates after reset
Ndnbp2 dnb dn vdd vdd pmos_lvt l=20n nfin=2 $ NAND pull-up

* reset AND
Nandn1 both upint andstack vss nmos_lvt l=20n nfin=2 $ minimum NAND, load is one inverter
Nandn2 andstack dnint vss vss nmos_lvt l=20n nfin=2 $ minimum NAND, load is one inverter
Nandp1 both upint vdd vdd pmos_lvt l=20n nfin=1 $ minimum NAND, load is one inverter
Nandp2 both dnint vdd vdd pmos_lvt l=20n nfin=1 $ minimum NAND, load is one inverter

* reset delay
* Load capacitors on both inverters keep the 40 ps from the later edge to reset, which 20 nm devices
* alone would cut by 20 ps.
Ndelay1n delay1 both vss vss nmos_lvt l=20n nfin=1
Ndelay1p delay1 both vdd vdd pmos_lvt l=20n nfin=1
Ndelay2n delay2 delay1 vss vss nmos_lvt l=20n nfin=1
Ndelay2p delay2 delay1 vdd vdd pmos_lvt l=20n nfin=1
Cdelay1 delay1 vss {cdelay*cfac}
Cdelay2 delay2 vss {cdelay*cfac}

* hold gate
* Hold keeps both flip-flops in reset, so the pump stays off while vset drives vctl.
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=1 $ static input
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=1 $ static input
Nrstn1 rst delay2 rststack vss nmos_lvt l=20n nfin=2 $ rst is high when both pulses overlap or hold is high
Nrstn2 rststack holdb vss vss nmos_lvt l=20n nfin=2 $ rst is high when both pulses overlap or hold is high
Nrstp1 rst delay2 vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates of the flip-flops
Nrstp2 rst holdb vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates of the flip-flops

Cw_refseries refseries vss {cwire}
Cw_refstore refstore vss {cwire}
Cw_refout refout vss {cwire}
Cw_refstack refstack vss {cwire}
Cw_fbseries fbseries vss {cwire}
Cw_fbstore fbstore vss {cwire}
Cw_fbout fbout vss {cwire}
Cw_fbstack fbstack vss {cwire}
Cw_upint upint vss {cwire}
Cw_dnint dnint vss {cwire}
Cw_upmid upmid vss {cwire}
Cw_upbmid upbmid vss {cwire}
Cw_dndelay dndelay vss {cwire}
Cw_dnstack dnstack vss {cwire}
Cw_dnbstack dnbstack vss {cwire}
Cw_both both vss {cwire}
Cw_andstack andstack vss {cwire}
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_rst rst vss {cwire}
Cw_rststack rststack vss {cwire}
.ends pfd
