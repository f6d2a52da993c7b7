* CML to CMOS stand-in: limiting comparator with a finite output resistance
.subckt cml2cmos_behav inp inn out vdd vss
Bout out_src vss V = v(vdd, vss)*(0.5 + 0.5*tanh(40*(v(inp) - v(inn))))
Rout out_src out 300
Cinp inp vss 0.5f
Cinn inn vss 0.5f
.ends cml2cmos_behav
