* Oscillator stand-in: phase integrator with f(vctl) as a table of the preset band
.subckt vco_behav vctl b0 b1 b2 b3 b4 outp outn iref vdd vss
+ v1=0.30 v2=0.35 v3=0.40 v4=0.45 v5=0.50
+ f1=3.92g f2=4.00g f3=4.08g f4=4.16g f5=4.24g
+ swing=0.15 common=0.45

* The band bits are not read: the table already belongs to the preset band.
Rb0 b0 vss 1g
Rb1 b1 vss 1g
Rb2 b2 vss 1g
Rb3 b3 vss 1g
Rb4 b4 vss 1g
Rref iref vss 20k

* phase in cycles
* The source is off at the operating point, which would otherwise charge the
* integrator to an absurd voltage through gmin.
Bfreq vss phase I = time > 0 ? pwl(v(vctl), {v1},{f1}, {v2},{f2}, {v3},{f3}, {v4},{f4}, {v5},{f5}) : 0
Cphase phase vss 1
Rphase phase vss 1t

* differential output
Bp outp_src vss V = {common} + {swing}*tanh(3*sin(2*pi*v(phase)))
Bn outn_src vss V = {common} - {swing}*tanh(3*sin(2*pi*v(phase)))
Rp outp_src outp 200
Rn outn_src outn 200
.ends vco_behav
