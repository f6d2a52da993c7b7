* Active-inductor oscillator with five band bits and a vctl fine tune
.subckt vco vctl b0 b1 b2 b3 b4 outp outn iref vdd vss

* reference
Nref iref iref vss vss nmos_lvt l=20n nfin=40 $ 400 uA from bias, 10 uA per fin sets the density every mirror copies, wide for matching

* source followers and integrating capacitors
* The kit's gate capacitance is far too small to put the inductive region near 4 GHz, so Cx is added
* across each follower's gate and source, where it works as a larger Cgs.
N2p vdd xp outp vss nmos_lvt l=20n nfin=400 $ gm near 37 mS, about twice the largest leg conductance
N2n vdd xn outn vss nmos_lvt l=20n nfin=400 $ gm near 37 mS, about twice the largest leg conductance
Cxp xp outp {1.8p*cfac}
Cxn xn outn {1.8p*cfac}

* x node hold
* We tie 30 fF from each x node to vdd. The 20 nm legs leave the x nodes almost no capacitance to ground,
* and without it the fast corner's 3 ps transient stops with a timestep too small.
Cxp_vdd xp vdd {30f*cfac}
Cxn_vdd xn vdd {30f*cfac}

* common-gate half, crossed to the far output
* Each common-gate device pulls on its own x node as the opposite output falls, which adds its gm to the
* leg conductance in the gyrator's 1/L. Its current also flows through the legs, which pulls xp down
* at low codes.
N3p xp vdd outn vss nmos_lvt l=20n nfin=5 $ 0.5 mS or 1.3 LSB, small because more current through the legs folds the lowest codes over at ss
N3n xn vdd outp vss nmos_lvt l=20n nfin=5 $ 0.5 mS or 1.3 LSB, small because more current through the legs folds the lowest codes over at ss

* leg gate bias
* A selected leg's gate goes to vb1 rather than vss. vb1 sits one PMOS diode drop below vdd at 400 uA, near 0.1 V, so
* a leg's conductance depends much less on the supply and the threshold.
Nb1 vb1 vb1 vdd vdd pmos_lvt l=20n nfin=5 $ scaled with the legs, so vb1 follows their threshold
Nb1s vb1 iref vss vss nmos_lvt l=20n nfin=40 $ wide for matching, because its offset moves every leg

* band legs, always-on base leg first
Nbasep xp vb1 vdd vdd pmos_lvt l=20n nfin=20 $ 6.7 LSB, which puts code 0 at ff below 3.2 GHz, and fewer lets the lowest codes fold over at ss
Nbasen xn vb1 vdd vdd pmos_lvt l=20n nfin=20 $ 6.7 LSB, which puts code 0 at ff below 3.2 GHz, and fewer lets the lowest codes fold over at ss
Nl0p xp s0 vdd vdd pmos_lvt l=20n nfin=3 $ LSB of about 0.4 mS in triode
Nl0n xn s0 vdd vdd pmos_lvt l=20n nfin=3 $ LSB of about 0.4 mS in triode
Nl1p xp s1 vdd vdd pmos_lvt l=20n nfin=6
Nl1n xn s1 vdd vdd pmos_lvt l=20n nfin=6
Nl2p xp s2 vdd vdd pmos_lvt l=20n nfin=12
Nl2n xn s2 vdd vdd pmos_lvt l=20n nfin=12
Nl3p xp s3 vdd vdd pmos_lvt l=20n nfin=24
Nl3n xn s3 vdd vdd pmos_lvt l=20n nfin=24
Nl4p xp s4 vdd vdd pmos_lvt l=20n nfin=48
Nl4n xn s4 vdd vdd pmos_lvt l=20n nfin=48

* bit inverters, a set bit turns its leg on
Ni0n s0 b0 vb1 vss nmos_lvt l=20n nfin=10 $ pulls a selected leg's gate down to vb1
Ni0p s0 b0 vdd vdd pmos_lvt l=20n nfin=10
Ni1n s1 b1 vb1 vss nmos_lvt l=20n nfin=10 $ pulls a selected leg's gate down to vb1
Ni1p s1 b1 vdd vdd pmos_lvt l=20n nfin=10
Ni2n s2 b2 vb1 vss nmos_lvt l=20n nfin=10 $ pulls a selected leg's gate down to vb1
Ni2p s2 b2 vdd vdd pmos_lvt l=20n nfin=10
Ni3n s3 b3 vb1 vss nmos_lvt l=20n nfin=10 $ pulls a selected leg's gate down to vb1
Ni3p s3 b3 vdd vdd pmos_lvt l=20n nfin=10
Ni4n s4 b4 vb1 vss nmos_lvt l=20n nfin=10 $ pulls a selected leg's gate down to vb1
Ni4p s4 b4 vdd vdd pmos_lvt l=20n nfin=10

* cross-coupled pair
* The gates are AC-coupled and biased from Nref, because a DC-coupled pair needs about 0.35 V of gate
* drive on top of its tail and the follower leaves the outputs near 0.3 V. The coupling is small and
* its feed low, so that the gates' mean level follows the swing within a nanosecond. The frequency
* follows the pair current closely, and a slow gate bias made it drift for tens of nanoseconds.
N11 outp gp vss vss nmos_lvt l=20n nfin=400 $ about 4 mA, beats the follower and leg losses at code 0
N12 outn gn vss vss nmos_lvt l=20n nfin=400 $ about 4 mA, beats the follower and leg losses at code 0
Ccp outn gp {130f*cfac}
Ccn outp gn {130f*cfac}
Rbp gp iref {3k*rfac}
Rbn gn iref {3k*rfac}

* V-to-I and its mirror
Nvi vd vctl deg vss nmos_lvt l=20n nfin=240 $ wide so it is well on at 0.3 V and the resistor sets a near-constant slope
Rdeg deg vss {400*rfac}
Nvd vd vd vdd vdd pmos_lvt l=20n nfin=60 $ 0.3 V drop at 0.5 mA leaves Nvi its drain headroom at vctl 0.5 V
Nvm td vd vdd vdd pmos_lvt l=20n nfin=60
Ntd td td vss vss nmos_lvt l=20n nfin=20 $ diode for the fine sinks and the second pair

* fine sinks, added follower bias
* N7 and N8 are let run close to triode at the top of the window. The compression this gives offsets the
* square-law rise of the V-to-I.
N7 outp td vss vss nmos_lvt l=20n nfin=34 $ 1.7 times the diode, which sets the fine range near 13%
N8 outn td vss vss nmos_lvt l=20n nfin=34 $ 1.7 times the diode, which sets the fine range near 13%

* second pair, restores Q as the fine current grows
N9 outp qp vss vss nmos_lvt l=20n nfin=20 $ same current as N7, because a larger pair makes f sag at the low end
N10 outn qn vss vss nmos_lvt l=20n nfin=20 $ same current as N7, because a larger pair makes f sag at the low end
Cqp outn qp {130f*cfac}
Cqn outp qn {130f*cfac}
Rqp qp td {3k*rfac}
Rqn qn td {3k*rfac}

* wire load
Cw_xp xp vss {cwire}
Cw_xn xn vss {cwire}
Cw_vb1 vb1 vss {cwire}
Cw_s0 s0 vss {cwire}
Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_s4 s4 vss {cwire}
Cw_gp gp vss {cwire}
Cw_gn gn vss {cwire}
Cw_qp qp vss {cwire}
Cw_qn qn vss {cwire}
Cw_vd vd vss {cwire}
Cw_td td vss {cwire}
Cw_deg deg vss {cwire}
.ends vco
