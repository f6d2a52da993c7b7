* Control voltage taps for band search and pump trim
.subckt vset vctl hold s0 s1 iref vdd vss
.param rstring=14k roffset=4k rdegeneration=5k

* divider for the window ends and midpoint, 3/7 to 5/7 of vdd
Rtop vdd high {rstring*2/7*rfac}
Rhigh high mid {rstring*1/7*rfac}
Rlow mid low {rstring*1/7*rfac}
Rbottom low vss {rstring*3/7*rfac}

* offset current around the midpoint
* The 10 uA enters at plus and leaves at minus, so the divider only carries the source-sink mismatch.
* The NMOS mirrors sit on 50 mV of degeneration, which holds the sink to the diode's current although its
* drain sits 30 to 70 mV higher. The PMOS pair needs none, as the source's drain is within 20 mV of the diode's.
Nin iref iref insource vss nmos_lvt l=20n nfin=8 $ takes the 10 uA iref near 0.3 V
Nsink minus iref sinksource vss nmos_lvt l=20n nfin=8 $ 10 uA out of the lower offset tap
Nturn pgate iref turnsource vss nmos_lvt l=20n nfin=8 $ 10 uA into the PMOS diode
Rin insource vss {rdegeneration*rfac}
Rsink sinksource vss {rdegeneration*rfac}
Rturn turnsource vss {rdegeneration*rfac}
Npdiode pgate pgate vdd vdd pmos_lvt l=20n nfin=8 $ 10 uA at about 0.28 V source-gate
Nsource plus pgate vdd vdd pmos_lvt l=20n nfin=8 $ 10 uA into the upper offset tap, 0.24 V drop at ss
Rplus plus mid {roffset*rfac}
Rminus mid minus {roffset*rfac}

* select inverters
Nholdn holdb hold vss vss nmos_lvt l=20n nfin=2 $ drives two switch gates
Nholdp holdb hold vdd vdd pmos_lvt l=20n nfin=2 $ drives two switch gates
Ns0n s0b s0 vss vss nmos_lvt l=20n nfin=2 $ drives four switch gates
Ns0p s0b s0 vdd vdd pmos_lvt l=20n nfin=2 $ drives four switch gates
Ns1n s1b s1 vss vss nmos_lvt l=20n nfin=2 $ drives two switch gates
Ns1p s1b s1 vdd vdd pmos_lvt l=20n nfin=2 $ drives two switch gates

* s0 picks within each pair
Ntap00n lowpair s0b low vss nmos_lvt l=20n nfin=8 $ low on-resistance at 0.3 V
Ntap00p lowpair s0 low vdd pmos_lvt l=20n nfin=8 $ low on-resistance at 0.3 V
Ntap01n lowpair s0 minus vss nmos_lvt l=20n nfin=8 $ low on-resistance at 0.36 V
Ntap01p lowpair s0b minus vdd pmos_lvt l=20n nfin=8 $ low on-resistance at 0.36 V
Ntap10n highpair s0b plus vss nmos_lvt l=20n nfin=8 $ low on-resistance at 0.44 V
Ntap10p highpair s0 plus vdd pmos_lvt l=20n nfin=8 $ low on-resistance at 0.44 V
Ntap11n highpair s0 high vss nmos_lvt l=20n nfin=8 $ low on-resistance at 0.5 V
Ntap11p highpair s0b high vdd pmos_lvt l=20n nfin=8 $ low on-resistance at 0.5 V

* s1 picks the pair
Npairlown tap s1b lowpair vss nmos_lvt l=20n nfin=8 $ low on-resistance over the window
Npairlowp tap s1 lowpair vdd pmos_lvt l=20n nfin=8 $ low on-resistance over the window
Npairhighn tap s1 highpair vss nmos_lvt l=20n nfin=8 $ low on-resistance over the window
Npairhighp tap s1b highpair vdd pmos_lvt l=20n nfin=8 $ low on-resistance over the window

* hold switch onto vctl
* Two devices in series here, because their off leakage becomes a pump offset while the loop is closed.
* The stack holds it under 0.1 nA at ss, where a single 20 nm pair leaks 0.16 nA.
Nholdpassn1 vctl hold holdmid vss nmos_lvt l=20n nfin=8 $ on-resistance near the tree's
Nholdpassp1 vctl holdb holdmid vdd pmos_lvt l=20n nfin=8 $ on-resistance near the tree's
Nholdpassn2 holdmid hold tap vss nmos_lvt l=20n nfin=8
Nholdpassp2 holdmid holdb tap vdd pmos_lvt l=20n nfin=8

Cw_high high vss {cwire}
Cw_mid mid vss {cwire}
Cw_low low vss {cwire}
Cw_plus plus vss {cwire}
Cw_minus minus vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_insource insource vss {cwire}
Cw_sinksource sinksource vss {cwire}
Cw_turnsource turnsource vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_s0b s0b vss {cwire}
Cw_s1b s1b vss {cwire}
Cw_lowpair lowpair vss {cwire}
Cw_highpair highpair vss {cwire}
Cw_tap tap vss {cwire}
Cw_holdmid holdmid vss {cwire}
.ends vset
