* bedframe-pll loop core
.subckt pll_core refclk clkout fdiv n0 n1 n2 n3 n4 b0 b1 b2 b3 b4 t0 t1 t2 t3 t4 hold s0 s1 iref vdd vss

* bias
Xbias iref ivco icp ivset vdd vss bias

* phase detector and pump
Xpfd refclk fdiv hold up upb dn dnb vdd vss pfd
Xcp up upb dn dnb vctl icp t0 t1 t2 t3 t4 vdd vss cp

* filter and tap
Xlpf vctl vss lpf
Xvset vctl hold s0 s1 ivset vdd vss vset

* oscillator and output buffer
Xvco vctl b0 b1 b2 b3 b4 outp outn ivco vdd vss vco
Xbuf outp outn clkout vdd vss cml2cmos

* feedback divider
Xdiv clkout fdiv n0 n1 n2 n3 n4 vdd vss mmd

* wire load
Cw_ivco ivco vss {cwire}
Cw_icp icp vss {cwire}
Cw_ivset ivset vss {cwire}
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vctl vctl vss {cwire}
Cw_outp outp vss {cwire}
Cw_outn outn vss {cwire}
.ends pll_core
