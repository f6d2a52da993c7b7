* Loop filter stand-in with the values of the transistor loop
.subckt lpf_behav vctl vss
R1 vctl mid {5.8k*rfac}
C1 mid vss {11.6p*cfac}
C2 vctl vss {1.16p*cfac}
.ends lpf_behav
