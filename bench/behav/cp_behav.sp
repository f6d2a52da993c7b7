* Charge pump stand-in: 2.5 uA times the trim code, matched up and down, soft at the rails
.subckt cp_behav up upb dn dnb out iref t0 t1 t2 t3 t4 vdd vss
Rref iref vss 20k
Rt0 t0 vss 1g
Rt1 t1 vss 1g
Rt2 t2 vss 1g
Rt3 t3 vss 1g
Rt4 t4 vss 1g
Bpump vss out I = 2.5u*(u(v(t0)-0.35) + 2*u(v(t1)-0.35) + 4*u(v(t2)-0.35) + 8*u(v(t3)-0.35) + 16*u(v(t4)-0.35))
+ * ((0.5 + 0.5*tanh(40*(v(up) - v(vdd)/2)))*tanh(max(v(vdd) - v(out), 0)/0.05)
+  - (0.5 + 0.5*tanh(40*(v(dn) - v(vdd)/2)))*tanh(max(v(out), 0)/0.05))
.ends cp_behav
