* Bias stand-in: sinks iref and sources 10 uA to each block
.subckt bias_behav iref ivco icp ivset vdd vss
Rref iref vss 20k
Ivco vdd ivco 10u
Icp vdd icp 10u
Ivset vdd ivset 10u
.ends bias_behav
