# Edge noise: kicks on the coupling node and a divider window that started too late

## Seen
In the first buffer run (tt, band 6, the 12.8 lock point, 200 steps a period), the moves of kicks at the AC-coupled input `xbuf.ap` grew from 5.8 to 34 fs over the twelve kicks, and still read 34 fs for a kick 4 ps after the clk crossing. 5 aC at `xbuf.yp` moved the edge by 83 fs, 1.06% of its 7.8 ps rise, and the half charge at `xbuf.zp` was 9.3% off the full charge. In the first divider run (window from 24 ps before the fdiv crossing), `xdiv.xcell1.mod_b` already had 1.8e4 s/C at the window's start, the white density there was 1.3e-15 against a peak of 5.2e-15, and a kick of 3 aC moved fdiv by 1.05% of its rise.

## Cause
`ap` sits between a 20 fF coupling capacitor and the 100 kOhm self-bias resistor, so charge left on it decays over about 1.5 ns and each kick also moves the next few edges. With one kick a period the moves piled up, so they are not a sensitivity of one edge. Its noise (the resistors' thermal noise) is slow and moves every edge alike. The divider's first cell starts to respond to noise on `mod_b` about 40 ps before fdiv crosses, 15 ps before the clk edge that triggers it.

## Fix
`ap` and `an` are held and not kicked. From the piled-up moves (about 34 fs for 5 aC each period, so about 2e-6 s/A for a steady current), the two 100 kOhm resistors give roughly 13 fs in the band before the loop takes its share off, a design estimate. The buffer's charges are 2.5 aC (5 aC on clk), the divider's window runs from 44 ps before the crossing to 4 ps after it, with 1.5 aC on `mod_b` and 2 to 3 aC elsewhere. The runs in doc/runs/edge_noise_tt.txt then keep every move under 0.64% of the rise, the half charges agree within 0.43% (divider) and 4.5% (buffer), and the densities at the window ends are under 0.4% of the peak.
