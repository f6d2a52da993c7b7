Design review
=============

The plan was read by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported only faults they could show with a failing case. R1 to R13 came from the first reading. S1 to S6 came from a second reading of the plan and the specification, also done by hand with no simulation. Every number in those failing cases is a hand estimate that the named test must confirm. R14 to R21 came from a review of the first closed loop on transistors, and their numbers come from short ngspice decks with the kit models and from the recorded runs. R22 to R27 came from a review of the calibrated loop at every corner, with numbers from short ngspice decks copied from a clean-clone CI run and from the recorded runs. R28 to R31 came from one more reading of the changes that R22 to R27 made to the plan, and their numbers are hand estimates. R32 to R36 came from a review of the loop after the two-core CI work, with numbers from clean-clone CI runs on 8 and 2 cores, short ngspice decks copied from them, one run of the stock OpenROAD flow on the logic, and a reading of the kit's model cards. R37 to R42 came from a review of the plan for the flow, the faults and the datasheet, with numbers from clean-clone CI runs on 8 and 2 cores, Icarus runs of the logic, the project's loop and noise models, and runs of the stock OpenROAD flow. R43 to R48 came from a review of the 20 nm blocks, with numbers from clean-clone CI runs on 4 and 2 cores, the crossing and wire-load records, short ngspice decks built from sign-off's own cell netlist, and an Icarus run of the logic.

The last column says whether that test exists in the repository today.

.. list-table::
   :header-rows: 1
   :widths: 5 36 9 30 14 6

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Exists
   * - R1
     - Band overlap. A 10% fine range with a 6.7% code step gives an overlap of 0.333, under the 0.334 limit. At ss −40 °C the V-to-I loses 20 to 30% of its current and the overlap falls near 0.2. Binary triode legs give steps from about 6% at low codes to 1.3% at high ones.
     - serious
     - No code step may exceed half the narrowest fine range at any corner or crossing (target overlap 0.5). The base leg and fine range are sized from the bench, the coarse span from the measured corner spread.
     - ``vco`` bench: least overlap over adjacent codes, with the pair and the largest step, at tt, ss and ff
     - yes
   * - R2
     - Trim on the wrong gain. An undegenerated square-law V-to-I has a local gain from 0.15 to 2.1 times the window secant, so a loop locked near the top of the window reaches 14 MHz and 46° at ss. A ladder from vdd also moves the taps at 0.665 V.
     - serious
     - Degenerated V-to-I (local gain within ±10% of its average), window 0.30 to 0.50 V, trim from counts at mid ± 40 mV, the ±40 mV offsets made as ``iref`` times a resistor of the filter's kind so that the spreads of ``iref`` and R1 cancel.
     - ``make vco_gain`` (the ``vco`` bench with every code at the four taps, outside sign-off) prints the worst ratio of local to average gain; ``loop_model`` sweeps the lock point after the logic's own trim
     - yes
   * - R3
     - Band search aimed at the integer channel. N = 12.8 is searched at 3.0 GHz, 6.7% low, so the loop rails and ``cal_fail`` never rises. At 17.75 the wrong band is picked in about half of the alignments, and a plain binary search ends one code low.
     - serious
     - Count with ``mash3`` running on the whole channel word (target exactly 256), check both bracketing codes at the window ends with two counts of margin, raise ``cal_fail`` only when neither holds the channel.
     - Logic bench and model over the channel grid and a sweep across two band edges in 0.1% steps; a band table with a gap must end in ``cal_fail``
     - yes
   * - R4
     - Bandwidth undefined. The closed-loop −3 dB point of this loop is 1.6 times its crossover, so a row passes or fails on the reading.
     - moderate
     - Bandwidth is the open-loop crossover. The datasheet gives the −3 dB frequency beside it.
     - Known-answer test of the noise budget: the nominal loop gives 8.0 MHz and 56°
     - yes; the ``loop_response`` test gives 7.98 MHz and 56.4°, and the noise budget takes its loops from ``loop_response``. The datasheet gives the −3 dB bandwidth of the widest channel beside the crossover at each corner, from ``loop_model``
   * - R5
     - Modulator jitter under-budgeted. Through this filter the MASH term integrates to about 8 ps at 3.2 GHz, and it grows as the square of the crossover.
     - moderate
     - Budget 8 ps and hold the crossover near 8 MHz through the trim.
     - Known-answer test: the nominal loop gives 8.1 ps ±10% at N = 12.8
     - yes; 8.23 ps at 12.8 and 5.30 ps at 19.2 with the pump trimmed so that Icp Kvco / N stays that of the nominal loop (``tests/test_noise_budget.py``). With the nominal pump current left unchanged at 12.8 the crossover moves to 9.8 MHz and the term to 10.7 ps.
   * - R6
     - Idle tones. An undithered MASH at 16 + 1/2 repeats with a half-period phase error and gives −22 dBc at 62.5 MHz.
     - serious
     - The first accumulator's LSB is set at reset.
     - ``mash3`` model test: the 1/16 sequence does not repeat within 2^16 cycles, RTL compared bit for bit with the model; the fraction grid in the loop model
     - yes (model fraction grid with the random LSB, logic bench 1/16 check)
   * - R7
     - Pump mismatch through the modulator. The ±2-period phase swing crosses the up/down boundary every cycle, and 10% mismatch gives fractional spurs of −31 to −40 dBc.
     - serious
     - Up and down within 3% over the window at every corner, set by the replica amplifier.
     - ``pump`` bench prints the mismatch over the window, with and without mismatch draws; ``loop_model`` uses the worst seed's curves
     - yes
   * - R8
     - Count-only lock detection accepts a loop railed 1.5% off, and a zero tolerance drops lock on a fractional channel.
     - serious
     - Accumulate the count error as a phase count; lock after 32 windows within ±2, loss beyond ±4.
     - Logic bench: 2000 windows at 16 + 1/3 and 12.8 with no drop, and no lock with the oscillator pinned 1% and 0.3% off
     - yes
   * - R9
     - Divider extension. With the fourth cell running while ``n4`` = 0, the first cycle after ``n4`` rises can divide by 8 where 16 was asked.
     - serious
     - The fourth cell is held in its start state while ``n4`` = 0.
     - ``mmd`` bench: ratio sequences across 15/16 at the top frequency plus 10%, each output period compared with the ratio asked
     - yes
   * - R10
     - Transistor lock run too long. About 300 devices for 300,000 steps of 1 ps is 30 minutes of transient, and a 300 ns run cannot show a lock detector that needs 1 µs.
     - serious
     - Static codes from tie cells. Lock on transistors is judged by no cycle slip, the mean phase error of the last 32 reference cycles within 5 ps, and ``vctl`` inside the window. Past 30 minutes a corner, the two-run form.
     - ``loop_tran`` prints the CPU time and device count of each ngspice run
     - yes
   * - R11
     - Pump bench and CI time. Thirty seeds at three points is 90 runs, 34 to 67 minutes a corner.
     - moderate
     - One transient a seed with three window points, 10 seeds in CI, the 30-seed sweep as a recorded make target.
     - CI log shows the ``pump`` bench under 5 minutes a corner
     - yes
   * - R12
     - Modulator timing. Ratio 9 at 3.2 GHz gives a 2.81 ns ``fdiv`` cycle and the divider samples its bits before the cycle ends, while the flow timed the logic at 4 ns.
     - moderate
     - Constrain ``fdiv`` at 2.6 ns with the divider's sampling lead as output delay.
     - Flow slack at the slow corner; ``mmd`` bench changes the ratio bits late in the cycle
     - ``mmd`` yes, flow no
   * - R13
     - Channel word tearing. A live write can land in the modulator's setup window and apply a mix of old and new bits.
     - moderate
     - Shadow copy loaded on one ``fdiv`` edge after a toggle handshake; calibration restarts on a channel write.
     - Logic bench: 1000 writes at random phases against ``fdiv``
     - yes
   * - S1
     - The pump stays active during calibration. With ``hold`` reaching only ``vset``, the loop cancels a tap that has tens of kilohms behind it with about 100 ps of phase error, so the trim measures zero gain and runs to code 31.
     - serious
     - ``pfd`` has a ``hold`` input that keeps both flip-flops reset while ``vset`` drives ``vctl``. The model must carry the tap resistance and the pump together on ``vctl``.
     - Logic bench and loop model with the tap resistance
     - yes (logic bench and model)
   * - S2
     - The ``vset`` taps move with resistor spread. Taps made wholly as ``iref`` times R put the 0.50 V tap at 0.59 V at the slow corner, with 73 mV of pump headroom.
     - serious
     - The window ends and midpoint come from a resistor ratio of ``vdd``. Only the ±40 mV offsets are ``iref`` times R. The ``vco`` bench runs at the actual tap voltages.
     - ``vco`` bench prints the tap voltages it used
     - yes
   * - S3
     - A band chosen cold cannot hold lock when the chip heats up. At fixed bias current the gyrator's gm falls with temperature, while the fine range is only about 8% and band search keeps two counts of margin.
     - serious
     - The oscillator bias needs a temperature slope that keeps fixed-code drift within the margin band search reserves.
     - Fixed-code temperature sweep in the ``vco`` bench
     - no (scratch runs only)
   * - S4
     - The fractional-spur model never sees the pump's charge against phase. A slow pump loses gain near zero phase while its static currents match.
     - serious
     - The pump bench sweeps charge per cycle against phase offset through zero over the modulator's full swing at each corner, and the model uses that curve.
     - ``pump`` bench curve, ``loop_model`` fraction grid
     - yes
   * - S5
     - ``mash3`` is timed for lock, but band search clocks it faster. A probe code can run the oscillator near 3.7 GHz at ratio 9, a 2.4 ns cycle.
     - moderate
     - Constrain ``mash3`` for ratio 9 at the highest frequency the search can select at each corner, with the divider's sampling lead, and pipeline if needed.
     - Flow slack at the slow corner
     - no
   * - S6
     - Window-end counts start before ``vctl`` settles. A tap with about 50 kΩ behind it and the 5.3 pF filter has a 0.33 µs time constant against a 1.02 µs count.
     - moderate
     - A settling wait after each tap change, from the slow-corner ``vset`` and filter time constant, and that time constant in the model.
     - Logic bench and loop model
     - yes (320-cycle wait, model carries the tap time constant)
   * - R14
     - The ``vco`` bench does not measure the oscillator that ``pll_core`` builds. At ss, band 17, ``vctl`` 0.415 V, it read 4.06 GHz in its 7 to 12 ns window, while the same circuit fed from ``bias`` (9.65 µA) read 3.89 GHz and was still falling. The loop took band, preset and gain from the wrong table and did not lock at ss.
     - serious
     - Every bench that runs the oscillator feeds it through ``bias`` and loads it as ``pll_core`` does, and reads frequency only once two windows agree within 0.2%. ``loop_tran`` takes band, preset and gain from that table at its own step.
     - ``vco`` bench against a 100 ns run at ss; ``loop_tran`` locks at ss
     - yes (``doc/runs/vco_settling_ss.txt``: −0.036% against 100 ns at ss); ``loop_tran`` locks at ss: no
   * - R15
     - The oscillator hangs on one-fin bias devices. 1σ on the reference device moves ss band 17 by −11% and +15%, and ff code 0 at the low tap past 3.2 GHz.
     - serious
     - Reference and bias devices sized for matching, less sensitivity to the bias current, coverage judged under mismatch.
     - ``vco`` bench with 10 ``delvtrand`` seeds on the coverage ends and the tightest overlap pair, and the frequency change for a 3% lower ``iref``
     - yes
   * - R16
     - The lock verdict passed a loop that had not settled (settled at 512 ns, window from 450 ns) and would pass a ±30 ps ring that averages to zero. The 1 ps and 2 ps runs differed by 6 ps.
     - serious
     - Lock needs a finite settling time before the judged window, the worst 8-cycle mean within ±5 ps, an rms bound and ``vctl`` in the window. The 1 ps and 2 ps runs must agree within 1 ps over the window.
     - Unit tests of the verdict on ringing, unsettled and settled records; ``loop_tran`` prints the worst mean and rms
     - yes; at tt the 1, 2 and 4 ps settling runs agree within 0.24 ps (8-cycle means) over a shortened run's window, 80 to 208 ns after the step (``doc/runs/loop_tran_step_check.txt``); the CI run's window is out of reach at 1 ps and 2 ps, where ngspice stops near 2^-22 s and 2^-21 s (pending)
   * - R17
     - Crossover, margin and gain in the loop table were arithmetic on the ideal-bias table, and gave 8.01 MHz and 55.3° at ss for a run that slipped.
     - moderate
     - Crossover and margin come from the loop model at the measured pump current and gain, or are labelled design estimates. The band rows are rerun after R14.
     - README figures against the recorded bench lines
     - yes (estimates labelled, crossover and margin from ``loop_model``)
   * - R18
     - Up and down pump currents differ by 12 to 20% on the worst of 10 mismatch seeds, against 3%.
     - serious
     - The devices that set up and down are sized for matching, and the fractional spur is checked with the worst seed's curve.
     - ``pump`` bench mismatch on the worst of 10 seeds; ``loop_model`` fraction grid on that seed's curve
     - yes (1.44 to 1.88% worst of 10 seeds)
   * - R19
     - CI time. A clean-clone run on a fresh machine failed with ``mmd`` and ``pump`` past their time-outs, and the whole transistor loop needs over two hours a corner there.
     - serious
     - ``loop_tran`` takes the specification's two runs, the whole transistor run is a recorded make target, each bench has a CPU budget and a time-out of three times its CI time, and steps are chosen by count.
     - CI log with each bench's ``cpu_s`` a corner and the whole run under 60 minutes
     - yes; ``vco``, ``loop_model`` and ``loop_tran`` are over their budgets (pending)
   * - R20
     - Fixed-code drift over temperature of +9.7% and −8.7% at tt against a 13% fine range, so a band chosen at one temperature cannot hold across the range.
     - moderate
     - Loss of lock restarts calibration. The temperature step that a calibrated loop holds is stated.
     - Logic bench: loss of lock and recalibration; ``vco`` bench at the crossings for the drift
     - yes; the logic bench recalibrates after loss of lock, and ``make drift`` gives +8.0% and −7.1% at most over the codes that serve 3.2 to 4.8 GHz at tt, with every grid channel holding lock at least 38 °C colder and 76.5 °C hotter than where it was calibrated, as the datasheet states
   * - R21
     - Oscillator noise. An impulse-sensitivity estimate gives about −70.5 dBc/Hz at 1 MHz from 4.09 GHz at 0.45 mW, about 9 ps rms through the loop before the modulator's share.
     - serious
     - Spend the unused power on the oscillator, about ten times at the same figure of merit, aiming its share at 3 ps.
     - ``noise`` bench and noise budget
     - yes; power 4.6 mW at tt. In the clean-clone CI run of 4501295 the ``noise`` bench gives L(1 MHz) = −79.4 dBc/Hz from 3.20 GHz at 4.17 mW at tt (figure of merit −143.3 dB), and ``loop_model`` gives the oscillator 3.4 to 3.9 ps of the 6.1 to 8.4 ps of jitter over the grid channels (schematic noise, estimate)
   * - R22
     - Gate lengths that the kit cannot draw. ASAP7 draws every gate 20 nm long (design rule manual, GATE.W.1), but ``bias`` uses 4 µm and 1 µm, ``cp`` 320 nm, the oscillator's legs and ``Nb1`` 150 nm and ``N3p``/``N3n`` 40 nm, all outside the range the model cards were fitted at.
     - serious
     - Every transistor at ``l=20n``. A long device becomes a series stack of 20 nm gates, and a mirror that needs a low gm/I takes a degeneration resistor. Every row is measured again.
     - A unit test that reads every netlist in ``spice/`` and fails on any other length; every bench at every corner
     - yes (``tests/test_gate_length.py``, with its own cases of long, missing, doubled and garbled lengths; every bench at tt, ss and ff in CI)
   * - R23
     - Lock lost as the die warms. At tt a loop calibrated at −40 °C loses 19.2 at +44.6 °C, and code 15 moves −12.5% from −40 to 125 °C against a 10.9% fine range at 125 °C, so no code can hold 19.2 over the range.
     - serious
     - A slow tracking path, ``track``, integrates ``vctl`` less the window midpoint on a large capacitor into a second V-to-I, crossing over at most 1/100 of the main loop, reset to the midpoint while ``hold`` is high.
     - ``vco`` bench drift to −40 and 125 °C; ``loop_model`` ramp of the table over 1 ms at every corner
     - no, later work (the tracking path)
   * - R24
     - Supply pushing of about −3.5 GHz/V at the 12.8 lock point against a tuning gain near 3 GHz/V. 10 mV of ripple between 1 and 30 MHz gives 67 to 240 ps of peak time deviation.
     - serious
     - The ``vco`` bench prints the pushing at the lock points. A regulated oscillator rail and a supply-noise study follow the specification's rows.
     - ``vco`` bench, MHz/mV at the lock points of 12.8 and 19.2
     - no, later work (with the tracking path)
   * - R25
     - The ten-cycle transistor run's correction showed the pump's polarity and not the loop's answer. It keeps the starting sign whether the oscillator's gain is right, inverted or zero, and at tt the modulator's draw (3.46 fC) exceeded the correction (1.40 fC).
     - moderate
     - The output frequency must move the way that reduces the phase error, and the ten cycles must follow the model run from the same state and ratio sequence within 20% of the starting offset.
     - Unit tests of the verdict with an inverted and a zero oscillator gain; ``loop_tran`` prints the largest difference from the model
     - yes (``tests/test_loop_tran_pair.py``); in the clean-clone CI run of 44054d5 the pair's half-difference followed the model within 0.64, 0.91 and 1.85 ps at tt, ss and ff
   * - R26
     - CI did not fit a 2-core machine: 343 CPU minutes and 56 minutes on 8 cores in a clean-clone run, about 170 minutes on 2 cores against CI's 120. The ``noise`` bench measured what ``loop_model`` already measures for the jitter row.
     - serious
     - A budget of 150 CPU minutes for the whole of CI. The ``noise`` bench becomes a recorded make target.
     - The summed ``cpu_s`` of a clean-clone CI run in the README
     - yes; the ``noise`` bench is the recorded target ``make noise`` (``doc/runs/noise_tt.txt``), and the clean-clone CI run of 44054d5 summed 151.8 CPU minutes, 29 minutes of wall time on 8 cores (1.8 minutes over the budget after three recorded attempts, pending)
   * - R27
     - The divider never ran at the speed band search drives it. The search counts at the middle taps from code 16, so the first ``div23`` cell sees 6.42 to 6.72 GHz at ff and up to 7.57 GHz at ff, 125 °C, 0.665 V, while the ``mmd`` bench ran at 5.28 GHz.
     - moderate
     - The ``mmd`` bench also runs at the highest frequency that the search reaches at its corner, from the oscillator measured in the same bench.
     - ``mmd`` bench at every corner and at the ff hot crossing
     - yes; 0 ratio errors at the search's fastest clock, 6.12, 5.11 and 6.73 GHz at tt, ss and ff, and 5.96 GHz at the ff hot crossing, where the search reaches less than the oscillator's 7.57 GHz top because code 16 is slower hot (``doc/runs/cross_mmd_ff_hot.txt``)
   * - R28
     - The tracking path's pull leaves a standing phase error of about 0.44 ps a mV at ff, so a settling run that locks 27 mV below the midpoint would carry about 12 ps against the ±5 ps limit.
     - serious
     - The settling run and both transistor runs start with ``vtrack`` where the model settles it, so ``vctl`` starts at the midpoint.
     - ``loop_tran`` prints ``vctl`` less the midpoint at its start
     - no, later work (the tracking path)
   * - R29
     - The R25 verdict alone fails a correct loop: with the modulator's charge above the correction the frequency moves the same way whichever side the loop starts on, and at ss the transistor oscillator started 0.233% off its table, so the model from the same ``vctl`` drifts about 39 ps in ten cycles.
     - serious
     - Judge half the difference of a run 30 ps ahead and one 30 ps behind, for the frequency move and the phase trajectory, against the same half-difference from the model.
     - Unit tests: a correct pair with a modulator charge 2.5 times the correction and a common 0.25% offset passes, inverted and zero gain fail
     - yes (``tests/test_loop_tran_pair.py``); ``loop_tran`` runs the pair and judges the half-difference at every corner
   * - R30
     - The per-bench budgets summed to 173 CPU minutes against 324 to 343 measured, and two clean-clone runs of the same benches differed by 1.3 times.
     - serious
     - One rule: 150 CPU minutes summed over a clean-clone CI run, no bench corner over 45, reached by removing work that gates nothing or that a bench's own rows do not need.
     - The summed ``cpu_s`` of a clean-clone CI run in the README
     - yes; the README gives the summed ``cpu_s`` of the clean-clone CI run of 44054d5, 9107 s against 9000, after three recorded attempts at removing work (pending)
   * - R31
     - The temperature ramp never checks bandwidth at the far end. At ss the trim for 19.2 is 19 cold and 23 hot, so a channel calibrated at −40 °C (6.90 to 7.25 MHz) runs near 6.0 MHz at 125 °C.
     - moderate
     - The ramp prints crossover and margin at its end, held to 6 to 10 MHz and 50°, and the trim constant centres the crossover on 8 MHz.
     - ``loop_model`` ramp at every corner
     - no, later work (the tracking path)
   * - R32
     - The modulator cannot run at band search's speed. At ff the search counts 12.8 on code 16 at 6.73 GHz, so the shortest ``fdiv`` cycle is 9 periods, 1.34 ns. With three 24-bit adders chained in one cycle the stock flow left −448 ps of setup slack at its slow corner (``shadow_frac`` to ``acc3[23]``, 1.87 ns), which the 2.6 ns constraint of R12 would have passed.
     - serious
     - ``mash3`` is pipelined so that a cycle holds one 24-bit adder, with the carries delayed to match and the noise transfer kept at (1 − z⁻¹)³. One SDC constrains ``fdiv`` at 1.34 ns at both corners, with the divider's sampling lead as output delay on the ratio bits.
     - The logic bench's modulator sequence against the Python model and its mean ratio on the fraction grid; the ``flow`` bench, the stock flow with ``fdiv`` at 1.34 ns at its slow and fast corners with a 5% derate
     - yes (the logic bench's modulator check; the flow bench in CI)
   * - R33
     - Converting the bias to 20 nm gates moves every copied current: stacked, ``ivco`` falls from 343 to 255 µA at ss, and single devices raise ``icp`` from 9.9 to 14.0 µA at ff. ``band_high_end`` at ss and ``band_low_end`` at ff then miss, and the pump's error reaches the crossover directly.
     - serious
     - ``bias`` is redesigned rather than converted, with cascoded or drain-matched mirrors, the ``iref`` input at least 150 mV under the supply at ss, and each copied current within ±5% at every corner.
     - A bias figure in the ``pump`` and ``vco`` benches at every corner and on the worst seed
     - yes. ``bias`` is 20 nm mirrors in weak inversion over 150 mV (NMOS) and 100 mV (PMOS) of source degeneration, and both benches print each copied current into its own block's input with its worst error over the ten seeds (``bench/bias_currents.py``). The nominal currents are within 5% at every corner, but the worst seed takes ``icp`` up to 9% high at ff, which the CI figures show
   * - R34
     - The pair verdict cannot tell the loop's gain. A 30 ps pair stays within 6 ps of the nominal half-difference for any gain from 0.7 to 1.4 times the model's, so at ss a factor of 0.7 (crossover near 5.3 MHz) passes both lock rows.
     - moderate
     - ``loop_tran`` fits the ratio of the transistor loop's gain to the model's from the pair's half-difference against model runs at a few gain factors, and the project row ``loop_gain_ratio`` holds it within 0.9 to 1.1.
     - Unit tests on records made with gain factors 0.7 and 1.3, which fail, and 1.0, which passes; the ratio at tt, ss and ff in CI
     - yes
   * - R35
     - ``loop_tran`` took the control window as 0.30 to 0.50 V while ``vset``, ``pump`` and ``loop_model`` scale it with the supply (0.285 to 0.475 V at ss), so a lock at 0.49 V at ss would have passed.
     - minor
     - One window, 3/7 to 5/7 of the corner's supply, from one definition that every bench takes.
     - A unit test of the lock verdict at ss with ``vctl`` at 0.49 V, which fails
     - yes
   * - R36
     - The noise figures rest on the simulator's default noise parameters, because the kit's model cards leave their noise section empty, while the README named the oscillator's flicker source as if it were a kit fact.
     - minor
     - The datasheet says that device noise takes BSIM-CMG's defaults, and ``loop_model`` at tt prints the jitter with the oscillator's flicker at ten times as a sensitivity, which the datasheet gives.
     - ``noise_budget.py`` with the flicker scaled, in ``loop_model`` at tt
     - yes
   * - R37
     - The four faults as planned put CI past its budget. A fault reruns its row's bench at every corner the row binds: the C2 slip on ``phase_margin`` reruns ``loop_model`` three times (1506 to 1639 CPU s), the band bits on ``band_overlap`` rerun ``vco`` three times (1353 to 1635 s), and the period slip reruns the flow (1123 to 1949 s, more at an impossible clock). With the benches (6583 to 7908 s) and the flow that is 196 to 252 CPU minutes, 98 to 142 minutes on 2 cores, against 150 and 120.
     - serious
     - The faults count in the budget, within 30 CPU minutes for the four, and each is aimed at the shortest check that catches it. The whole clean-clone run on 2 cores ends within 100 minutes.
     - The README's CPU table with a column for the faults, from a clean-clone CI run restricted to 2 cores
     - partly (clean-clone CI run of 408f75c on 2 cores: 28.8 CPU minutes for the faults and 97.9 minutes of wall time, but 158.8 CPU minutes for the benches and the flow, over the 150, on a run where the same decks took 1.3 to 1.4 times their CPU in the run of 989b802, which summed 114.4; pending as ``ci_cpu_budget``)
   * - R38
     - ``signoff`` starts the benches in the order of their first row in the locked limits, which listed the oscillator first and the transistor loop and the flow last. On 2 cores ``loop_tran``'s three corners started after every other bench, so 127 CPU minutes took 76 minutes of wall time (1.67 busy cores), and a flow bench would start last of all.
     - moderate
     - The locked limits list the transistor loop, the routed logic, the loop model, then the oscillator, divider, pump and logic bench rows. No row or limit changed.
     - A clean-clone run on 2 cores with the reordered rows
     - yes (clean-clone CI run of 408f75c on 2 cores: ``loop_tran`` and the flow started first)
   * - R39
     - No unit slip of C2 fails ``phase_margin``. Through the loop and noise models at the tt trims, 1.16f lifts the crossover to 7.45 to 8.42 MHz and the margin to 72 to 74°, which passes. 1160p stops the ``vset`` preset, so ``loop_model`` exits at every corner before computing a margin, and a crash is no catch. With 1.16f the modulator's share of the jitter at 12.8 rises from 7.54 to 21.55 ps, about 21.9 ps in all against 20.
     - serious
     - The ``lpf`` fault plants 1.16f and fails ``integrated_jitter``, which binds tt alone, so it reruns one ``loop_model`` corner. A model run whose ``vctl`` leaves the rails is a failing calibration or step figure, not a crash of the bench, and the jitter is taken over the grid channels that locked, with their count.
     - ``tests/test_lpf_c2_slip.py`` works both slips through ``model/loop_response.py`` and ``model/noise_budget.py``; ``tests/test_loop_model.py`` covers the rail failures; the ``lpf_c2_units`` fault in CI
     - yes
   * - R40
     - A flow bench built on the old flow record can't give a failing figure: it exits 1 whenever a slack is negative or the router left violations, so the period fault and any real timing miss become a crash with no figures. ``logic_power`` asks for the typical corner at 250 MHz on the logic bench's activity, while the recorded run gave power at slow and fast with default activity. A routed run with a 1.34 ps clock costs the whole flow again.
     - serious
     - ``bench/flow.py`` prints each figure as ``name = number`` and exits 0 whenever the flow and OpenSTA ran and their reports parsed. Power comes from OpenSTA at the typical Liberty with both clocks at 4 ns and a VCD of the logic bench's locked case. The bench stops after the global route's repair when the setup slack there is worse than −10% of the ``fdiv`` cycle. The flow's ``make lvs`` fails as installed and is left out.
     - ``tests/test_flow_reader.py``: a report with negative slack prints its figure and exits 0, a missing report or a power section without the typical corner exits 1; the ``flow_period_units`` fault in CI with its CPU
     - yes
   * - R41
     - The modulator's restart can be missed. ``pll_seq`` raised ``modulator_hold`` for one ``refclk`` cycle and ``mash3`` samples it through two flip-flops on ``fdiv``. In Icarus, 400 restarts at random phases missed the hold 0 times at a 3.5 ns ``fdiv`` cycle, 25 at 4.2 ns, 68 at 4.8 ns and 64 at 5.0 ns.
     - moderate
     - ``modulator_hold`` is a four-phase handshake: ``pll_seq`` keeps it up until ``mash3``'s synchronised hold (``hold_ack``) comes back to ``refclk`` through two flip-flops, and raises it again only after that acknowledge has fallen.
     - The logic bench's ``restarts`` case: 400 restarts at random phases with ``fdiv`` at 4.8 ns, each hold and the ratios checked against ``model/mash.py`` (60 of 400 missed before the fix, none after; the case also passes at 1.34, 3.1, 7.2 and 12 ns)
     - yes
   * - R42
     - The lock verdict fails a loop that settles to a steady offset. At ff, 125 °C and 0.665 V the settling run shows no slip, no ratio error, ``vctl`` 0.373 V and a correct pair, and settles to −4.40 ps, whose 8-cycle means reach −5.77 ps, so ``locked`` is 0 and the later-window rerun adds 596 CPU s for nothing.
     - moderate
     - The verdict keeps its ±5 ps bound, but its record gives the steady offset (the judged window's mean) apart from the wander about it, and the later-window rerun happens only when the wander has not settled. Holding the nominal loop's static offset within 3 ps at every corner and crossing belongs to the 20 nm rework.
     - ``tests/test_lock.py``: a settled record with a −4.4 ps offset fails on its offset and is not rerun, a ringing or unsettled record still fails; ``loop_tran`` at the four crossings after the 20 nm rework
     - yes for the verdict's tests and the crossings. After the 20 nm rework the settling run's steady offset is within 3 ps at three crossings (−2.29 ps hot and fast at low supply, +0.17 and −0.38 ps with the passives at −15% and +15%), but +3.48 ps at ss and −40 °C, where the wander takes the worst 8-cycle mean to +5.28 ps and the loop is not judged locked (``make crossings`` of 8c7ed71). With the pump's new amplifiers (R45) the slow, cold crossing settles to +2.58 ps and locks, while the fast, hot, low-supply crossing settles to −4.13 ps and no longer locks (``make crossings`` of b6d938a); that crossing stays open
   * - R43
     - The bias misses its ±5%. Each output of ``bias`` was one 20 nm PMOS over a resistor, with no cascode or drain matching, so its copy moved with its load's voltage, the corner and the temperature. On the worst of 10 seeds ``icp`` was +6.8%, +7.0% and +8.7% off at tt, ss and ff and +14.8% at ff, 125 °C and 0.665 V, and ``cp_trim`` passes any error in ``icp`` straight to the crossover.
     - serious
     - Every mirror holds its lower gate's drain at its reference's voltage: a wider 20 nm gate stacked on each NMOS mirror, and a low-voltage cascode on the PMOS side. A filter on the outputs' gates against the input mirror's resistor noise was tried and left out, because its 4 µs time constant left the pump's static decks unsettled. The ``iref`` input sits 360 mV under the supply at ss. Not every stacked gate is saturated at ss, because two saturated 20 nm gates need about 0.2 V at 125 °C and the oscillator's input leaves 0.24 V.
     - The ``bias_copy_error`` project row on the ``pump`` bench at tt, ss and ff (worst copy over ``icp``, ``ivco`` and ``ivset`` and the 10 seeds); ``make crossings``
     - yes for the copies: the worst copy over the 10 seeds is 3.3, 2.2 and 3.5% at tt, ss and ff (clean-clone CI run of 118f4f0 on 2 cores) and 3.62, 3.72, 2.74 and 2.97% at the four crossings (``make crossings`` of ec566ce and b6d938a); no for the saturation of every stacked gate at ss, which is open as ``bias_stack_saturation``
   * - R44
     - With the trim frozen at calibration, the oscillator's gain on code 0 at ff rises 21% from 125 °C to −40 °C, so a channel calibrated hot ends near 10.3 MHz of crossover once cooled.
     - serious
     - The pump current follows the oscillator gain's temperature slope, so that ``Icp × Kvco`` holds within ±10% from −40 to 125 °C on the codes in use.
     - The ``loop_model`` temperature ramp and ``Icp × Kvco`` against temperature, with the tracking path
     - no (the issue for the tracking path takes it; the cascoded bias makes ``icp`` nearly flat in temperature, 9.91 to 10.17 µA from ff cold to ff hot, which raises the gain's growth on cooling from about 1.11 to 1.18 times)
   * - R45
     - Two tails of the pump leave saturation at ss and −40 °C over the lower part of the window, the buffer's offset follows ``out``, and the loop there settles to +3.48 ps and fails the lock verdict. Two seeds' static decks read 391 and 284 ps from the transient fallback's unsettled start.
     - moderate
     - NMOS pairs of 512 fins, since PMOS inputs would have less room at the window's top end than NMOS at its bottom, the replica amplifier's tail with 35 mV of degeneration, and the buffer's tail undegenerated and biased from a copy of the replica amplifier's load. A static deck whose replica has not settled runs once more from a ``.nodeset`` and a 500 ns fallback, and fails the bench if it is still unsettled. The pump's replica loop has one DC solution.
     - The ``pump`` bench's DC sweep of each tail over the window at every corner and crossing; the ``static_offset`` project row on ``loop_tran`` at tt, ss and ff; ``make pump_settling``
     - yes for the tails, the unsettled starts and the settling record: every tail is saturated over the window at every corner and crossing, up and down match within 1.3% on the worst seed, and the replica settles within 1% in 89 to 180 ns after a trim change at tt (``make pump_settling``, with the first 20 nm bias). The static offset row is met at tt, ss and ff (+0.56, −0.09 and −0.82 ps in the clean-clone CI run of 118f4f0 on 2 cores) and the slow, cold crossing now settles to +2.58 ps and locks, but the fast, hot, low-supply crossing settles to −4.13 ps and does not lock (``make crossings`` of b6d938a), which stays open
   * - R46
     - CI has no room for the tracking path: the benches and the flow summed 138.1 to 158.8 CPU minutes in three clean-clone runs against 150.
     - serious
     - A phase-domain stand-in for the settling run, and every bench profiled by run.
     - The README's CPU table from a clean-clone 2-core run
     - no (the issue for CI time takes it)
   * - R47
     - With every wire load doubled at ss, ``loop_tran`` stopped because its transistor pair's oscillator "gave fewer than 8 cycles before the divider powered up", and ``loop_model`` stopped on the worst seed's pump curve with a timestep too small.
     - moderate
     - The pair's decks hold the PFD's flip-flop outputs idle as well as its store nodes, and stop when ``vctl`` moves by more than 2 mV before the divider powers up. The pump curve's deck runs again on a timestep failure along three more paths: the damped retry, smooth sources without breakpoints, then Gear.
     - ``make wireload`` at tt, ss and ff
     - yes: with 0.30 fF on every net every row of ``loop_tran`` and ``loop_model`` is met at tt, ss and ff (``make wireload`` of b6d938a and d2c844d), with the fast, hot, low-supply crossing's lock still open under R45
   * - R48
     - The sequencer hangs when ``fdiv`` never toggles: with ``fdiv`` held low the status read state 1 with ``cal_fail`` low after 40,000 reference cycles.
     - moderate
     - Every wait for the ``fdiv`` side ends after 128 reference cycles without an edge in the fail state with ``cal_fail`` and the status bit ``fdiv_missing`` set, at most 134 cycles (0.54 µs) after the write, the restart or the last edge.
     - The logic bench's cases with ``fdiv`` stopped before ``enable`` and during the band search (``cal_fail`` after 131 and 133 cycles, and both restarts lock)
     - yes
