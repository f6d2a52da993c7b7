* Tap source stand-in: nominal taps through 2 kOhm while hold is high
.subckt vset_behav vctl hold s0 s1 iref vdd vss
Rref iref vss 20k
Rs0 s0 vss 1g
Rs1 s1 vss 1g
Btap vss vctl I = v(hold) > v(vdd)/2 ? ((v(s1) > v(vdd)/2 ? (v(s0) > v(vdd)/2 ? 0.50 : 0.44) : (v(s0) > v(vdd)/2 ? 0.36 : 0.30)) - v(vctl))/2k : 0
.ends vset_behav
