Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic only, and then
fixed. A second reading of the plan added three cases (W1 to W3). The table keeps each
failing case, how serious it is, what was done about it, and the run that covers it. The last
column says whether that run passes now, from the runs named in the closing table of the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R0
     - Taking the amplifier's output at the chain ends gives no gain: the ends differ by
       12(ts - tf) - r, a slope of -1.
     - serious
     - STOP2 is the crossover instant, the first stage where the fast edge leads. START2 is the
       leading edge through a stage-0 replica of the detector path.
     - tda_fine: stair width ts/G and range. Met on the schematic: the fine LSB is 16.9, 25.8 and 15.8 ps at tt, ss_cold and ff_hot, and the range 2.00, 1.95 and 1.72 steps, with the amplifier in the channel's surroundings and the sweep placed over the whole window from a measured offset (clean-clone CI of commit 6cb03cb). STOP2 - START2 is flat within each stair since the grant of stage k passes the slow edge of stage k + 2.
   * - R1
     - Arming the edge four steps after the reading leaves too little time for the latch, and
       SYNC comes a period late near a detector boundary.
     - serious
     - The edge seven steps after the reading is armed (m = 7, see P1); the STOPOUT replica
       stands for 5.5 steps. ARMEN waits for every PD1 comparator to decide (C3).
     - STOP stepped through +-10 ps of a PD1 boundary in 1 ps steps (arming bench, `make review`; run outside CI on this revision at each corner). At tt the reading changes inside the sweep, the armed edge comes 6.36 to 6.42 steps after the sample before the boundary and 7.22 to 7.37 after it, falling one for one with the interval within 4.2 ps, and no SYNC is late or early. At ss_cold four of the 21 conversions, within 8 ps before the boundary, give a SYNC 1.2 steps late: ARMEN itself clocks the flip-flop, since it comes up to 1177 ps after PDCLK1 there against 665 ps away from the boundary. At ff_hot (signoff sim on the circuit of commit de38817, unchanged since) the reading changes inside the sweep, the armed edge comes 6.04 to 6.18 steps after the sample before the boundary and 6.92 to 7.06 after it, within 2.85 ps of one for one, and no SYNC is late or early. Open at ss_cold.
   * - R2
     - With VCO2 slower than the slow chain, fine codes are 0.18 to 1 stair wide and the
       widest reaches 34 to 42 ps.
     - serious
     - VCO2 is the same cell, with the same probe load, on the slow chain's gate voltage, so its
       phase step is ts and each stair is one code.
     - tda_fine prints widest and missing codes from a sweep of 4.5 points a ts - tf, and alpha, VCO2's step from its own edges over the slow stage delay. No missing code at the three corners, and alpha is 1.0018, 1.0143 and 0.9843 at tt, ss_cold and ff_hot (clean-clone CI of commit 6cb03cb). At ss_cold with 1.9 V alpha is 1.023 and one code is missing (`make supply`), and in the four mismatch samples with a value alpha runs from 0.957 to 0.977, because VCO2's leg and the slow chain's leg are separate copies. Open at ss_cold with 1.9 V and in mismatch.
   * - R3
     - The range 12 ts/G falls short of the shifted residue window.
     - serious
     - The mirror ratio is set from simulated ts and tf (G = 8); Tphi = ts/1.5.
     - tda_fine range_steps at every corner and in 10 mismatch samples. The range is 2.00, 1.95 and 1.72 steps at the three corners, and 1.09 to 2.66 steps in the ten mismatch samples at tt, under 1.5 in three of them; two samples give no value, as their PD1 aperture can't be measured (clean-clone CI of commit 6cb03cb). Open in mismatch.
   * - R4
     - A first conversion 30 ns after a slow bias start-up is 6.7 LSB off.
     - serious
     - A bias settling to 0.1 % in under 40 ns (tau under 5 ns); valid means within 2 LSB of a
       settled conversion of the same 20 ns interval.
     - wake at every corner, a plain deck with a post script that assembles its two codes. NB lies within 0.7 mV of its level 1 ns before START from 47.3, 24.5 and 41.5 ns after EN at tt, ss_cold and ff_hot, and the first conversion, with START 55 ns after EN, is valid 80.2, 82.2 and 79.2 ns after EN (clean-clone CI of commit f0209c9). The first VCO period is in case L2.
   * - R5
     - A strong-inversion constant-gm reference spreads the delays 3.1 times over the corners.
     - serious
     - Weak-inversion beta multiplier on res_high_po, current as T/R.
     - Bias at the three corners: 29.5, 40.0 and 55.9 uA, a spread of 1.89
       (char/bias_check.sp). Met: the reference spreads 1.89 times over the corners and ts runs from 118 to 198 ps, 1.68 times (tda_fine setup at ff_hot and ss_cold).
   * - R6
     - Bank B read as 8 CB + P is 64 LSB high for P = 7.
     - serious
     - E = 8(CA - 1) + P for bank A readings, 8(CB - [P >= 4]) + P otherwise.
     - tests/test_code.py; the linearity bench straddles all eight wraps. The formula and the bank choice pass tests/test_code.py. In the channel the pairs straddle all eight wraps at the three corners, and the smallest step is 2, 3 and 2 codes at tt, ss_cold and ff_hot. Met on the schematic.
   * - R7
     - One gain trimmed from two wraps leaves a falling step elsewhere.
     - serious
     - The trim search visits all eight wraps and takes the largest span.
     - linearity min_step_lsb over eight pairs. The eight wraps span 5.39 to 6.39 codes at the three corners and the largest sets the gain. The code error after that trim is 0.39, 5.48 and 0.45 codes at tt, ss_cold and ff_hot, and the smallest step 2, 3 and 2 codes (clean-clone CI of commit 0338fc3). At ss_cold one judged interval, 16 ps before a PD1 boundary, reads one phase step too many, as a late SYNC gives (C3). Open at ss_cold; the trim is still found from the judged conversions (C7).
   * - R8
     - A fine LSB fitted from five residues is off by up to 25 % (fine) and 67 % (wide).
     - serious
     - A sweep of over 3 points a code; lsb_ps is the mean code width over [0.5, 1.5) Tphi.
     - tests/test_measure.py (known staircase in both orders, factor of 2, garbled input).
       Passes.
   * - R9
     - Eight phase-clocked selector flip-flops cost 14.5 pJ.
     - moderate
     - Only the armed flip-flop is clocked; the same gate and flip-flop are in the STOPOUT path.
     - energy. The control clocks only the armed flip-flop. The energy bench does not yet itemise the blocks, so this stays open.
   * - R10
     - CLR or EN low soon after DONE clears the raw outputs before they are captured.
     - moderate
     - The channel holds its raw outputs and DONE until CLR or EN low.
     - RTL bench (not built yet). Open: the channel holds its raw outputs and DONE until CLR or EN low, but the RTL bench and the run with CLR 2 ns after DONE are not built yet.
   * - W1
     - The fine LSB is largest at cold, high resistance and 1.9 V, not at the slow corner's
       1.7 V, and no bench runs that combination.
     - serious
     - Rows of the project's own configuration run the fine and wide LSB at ss_cold with 1.9 V and at ff_hot with 1.7 V.
     - The rows wide_lsb_cold_1v9 and wide_lsb_hot_1v7 of review/orata.toml and the fine LSB at the same two points are `make supply`, recorded with its commands in doc/supply.md. Open: no wide LSB at ss_cold and 1.9 V and 26.8 ps at ff_hot and 1.7 V (clean-clone CI of commit 0275c75), and a fine LSB of 50.6 ps with one code missing at ss_cold and 1.9 V and none at ff_hot and 1.7 V (commit 6cb03cb), listed as wide_lsb_supply and fine_lsb_supply.
   * - W2
     - A photon during wake-up gives a wrong code marked valid.
     - serious
     - READY from a timer in the bias that follows its current, and EARLY for a START before
       READY, held until CLR.
     - wake: early_flag, early_at_ready and ready_ns rows. READY comes 23.2 ns after EN at tt
       and 14.7 ns at ff_hot (char/bias_ready.sp). Open: the lines are not yet within 0.1 % at
       READY (ready_settle).
   * - W3
     - The energy figure leaves out the wake-up that every shot needs.
     - moderate
     - The energy bench integrates the channel's own supply from EN rising to EN falling, with
       START at READY and EN low at DONE, and prints EN to READY, START to DONE and DONE to EN
       low.
     - energy: 121.4 pJ at tt, 18.6, 99.0 and 3.7 pJ in its three parts (clean-clone CI of
       commit c205af9). Open.
   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - C1
     - The residue window falls on the first, uneven stages, and in the channel a wrap spans
       2.9 to 3.9 fine codes against 5.3 in the amplifier bench.
     - serious
     - The amplifier bench reproduces the channel around the amplifier and places its window
       from the channel's own window top; a project row holds G within 8 +- 5 %.
     - tda_fine now runs the amplifier in the channel's surroundings: VCO1 started and frozen by its own SYNC, SYNC and STOPOUT0 through slices of the control, PD1 sampling at STOP, and the residue taken against the top of the channel's window, SYNC - STOPOUT0 just past a PD1 flip in conversions of the coarse stage. Two points at the window's ends measure the offset of the actual residues from the planned ones before the sweep, which is placed with it. The bench prints each stair, the first and last stage that the window uses and G = ts/(ts - tf); the rows gain_fine and gain_wide hold G at 8 +- 5 % and 2 +- 5 % from the gain deck tda_gain (7.98, 8.27 and 7.81 fine, 2.00, 2.07 and 2.03 wide at tt, ss_cold and ff_hot). The window uses stages 3 to 8 at the three corners. In the channel a phase step spans 5.52, 5.95 and 4.59 fine codes (linearity span_mean) against 6.04, 5.38 and 4.98 in the amplifier bench: 8.6 %, 10.7 % and 7.8 % apart (all clean-clone CI of commit 6cb03cb). The channel LSB is 17.4, 19.1 and 15.9 ps. Open: the two spans differ by more than 5 %, and the first stair in the window is about twice as wide as the rest (48 ps at ss_cold).
   * - C2
     - VCO2's step drifts against the stairs, so PD2 decides at VCO2 edges.
     - serious
     - alpha = tau2/ts within +-2 % at every corner and +-3 % in every mismatch sample.
     - tda_fine prints alpha, widest and missing codes, and the rows alpha and alpha_mismatch hold them. With VCO2's leg at Is/3 plus 1.5 % and START2 straight to its buffer, alpha is 1.0018, 1.0143 and 0.9843 at tt, ss_cold and ff_hot and no code is missing; in the four mismatch samples that give a value it is 0.957 to 0.977 (clean-clone CI of commit 6cb03cb). PD2's sample is not set mid-step by construction, so at ss_cold with 1.9 V it lies next to a flip point and one code is missing (`make supply`). Open in mismatch and at the supply crossing.
   * - C3
     - A slow PD1 decision near a boundary can arm the previous conversion's phase.
     - serious
     - The arm enable waits for every comparator: orata_pd has a decided output DEC (set XOR reset), ARMEN is a nor2 of a nand4 of the four DEC and STOPPEDN, and CLR clears the arm decode.
     - arming at every corner (make review). Met at tt and ff_hot: no late or early SYNC, and the decode settles at least 150 ps before ARMEN. Open at ss_cold: PD1 decides slowly within about 5 ps of its boundary, and four SYNCs come from ARMEN 1.2 steps late (see R1).
   * - C4
     - The slow chain holds 15 edge-carrying cells and the fast chain 13, against 12.
     - serious
     - At most 12 edge-carrying cells a chain, input and grant-timing cells included.
     - Open: the chains are unchanged.
   * - C5
     - Ten mismatch samples spread the LSB from 11.4 to 30.2 ps and the range from 1.19 to 2.99
       steps.
     - serious
     - Line devices and tails sized from a mismatch budget of 10 %, separate instances, a
       common-centroid mirror array.
     - fine_lsb_mismatch and fine_range_mismatch. Open.
   * - C6
     - 117.5 pJ a shot against 100 pJ.
     - moderate
     - READY marks the earliest START, EN low at DONE, one NB diode, no slice clocked before
       the reading.
     - energy: 90.3 pJ at tt with the second revision's amplifier (commit 7a29849), 121.4 pJ with the wired amplifier (clean-clone CI of commit c205af9). Open.
   * - C7
     - The trim comes from the judged conversions, and tt's trim and LSB judge other corners.
     - moderate
     - A separate calibration from block runs at each corner.
     - linearity and wake. Open: linearity still takes its trim from the judged conversions,
       and the wake bench uses tt's trim. The main job now waits 10 ns after STOP for DONE.
   * - C8
     - CI takes 70 minutes on 8 cores against an aim of 30.
     - moderate
     - CPU budgets for a conversion and a bench run; block runs for calibration.
     - .ci/run's wall time: 5,730 s on a clean clone of commit 6cb03cb, 5,457 s of it in the sign-off's rows and 260 s in the planted circuit fault (5,101 s for commit 0338fc3; the CI of commit b47ce86 stopped at 7,200 s). PD1's aperture comes from a vernier of about 450 transistors, the fault runs a gain deck of a few minutes, and the fine LSB at the supply crossings is `make supply`. A tda_fine run takes about 23 minutes with eight ngspice runs side by side, and a mismatch sample with a short range up to 35. Open: the aim is 30 minutes.
   * - P1
     - A completion gate costs about 185 ps, so with m = 6 the armed edge can pass at ss_cold.
     - serious
     - m = 7, with a fifth cell in the STOPOUT replica.
     - arming at every corner. With m = 6 ARMEN came 663 to 680 ps after PDCLK1 at ss_cold against an earliest armed edge near 722 ps; with m = 7 it lies 75 to 195 ps inside the armed phase's low half at the three corners away from a boundary (channel runs of seven conversions a corner). Open at ss_cold next to a boundary (C3).
   * - P2
     - The energy items did not match the measured split.
     - serious
     - A budget in three parts priced at measured powers.
     - energy. Open: the bench prints the total and START to DONE only.
   * - P3
     - The wide window holds only 1.3 wide codes.
     - serious
     - tda_wide sweeps the whole detecting range.
     - tda_wide sweeps 0.4 to 3.4 phase steps, over three wide codes. Open: not the whole
       detecting range.
   * - P4
     - A calibration sweep in the channel takes 36 to 48 minutes a corner.
     - serious
     - Calibration from block runs through the model; the channel runs the judged conversions.
     - linearity. The channel runs only the judged conversions and one long conversion that
       places the wraps, but the trim is still found from the judged ones. Open.
   * - P5
     - Nine-bit coarse banks give 322 ns of full scale at ff_hot.
     - moderate
     - Ten-bit banks.
     - Ten-bit banks in cir/orata_ctrl.sp, 1024 VCO1 periods or 644 ns at ff_hot. No bench converts an interval near full scale yet.
   * - P6
     - Tphi/K cannot agree with the stair width within 5 %.
     - moderate
     - The channel is judged on span_mean against tda_fine's codes a phase step.
     - linearity prints span_mean and tda_fine codes_per_step: 5.52 against 6.04 at tt, 5.95 against 5.38 at ss_cold and 4.59 against 4.98 at ff_hot (clean-clone CI of commit 6cb03cb). Open at every corner, and not a row, since the two figures come from two benches.
   * - P7
     - alpha of 4 % in a sample drifts half a stair over 12 stairs; the range target did not
       follow from the tolerances.
     - moderate
     - alpha within +-3 % in every sample; range at least 1.75 steps at every corner.
     - tda_fine prints alpha. Open in mismatch.

Review of the first drawn cells and of the third revision
----------------------------------------------------------

The second circuit and the first drawn cells were read as a design review, with the netlists,
the layout script and the job folders of one clean-clone sign-off, and the third revision of
the plan that fixes them was read again by arithmetic (Q1 to Q5).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - No delay-cell node carried its wiring, while the drawn slice puts 2.0 fF on each chain
       node and makes a stage 35 % slower.
     - serious
     - A 2.0 fF wire load (make layout-delay) on both outputs of every delay cell of the
       amplifier and of both rings; the legs set again with the loads.
     - tda_gain and tda_fine at every corner. With the loads, ts is 139.4, 186.0 and 107.6 ps and
       G 7.64, 7.86 and 7.96 at tt, ss_cold and ff_hot (tda_gain, schematic). The loads about
       double the fast cell's current-independent delay, so the wide gain is 2.26 at ff_hot and
       alpha moves 3.5 % from tt to ss_cold: gain_wide and alpha open. core_lsb on the extracted
       core not built.
   * - D2
     - The mirror legs shared no unit and were about four times too small for the mismatch
       budget; VCO2's leg was a separate copy.
     - serious
     - Every leg and line diode is a whole number of one PMOS unit (w 0.5, l 2.5) or one NMOS
       unit (w 1, l 0.5), each a separate instance. The slow, fast and VCO2 legs and their diode
       form one line (pa) with an estimated sigma(If/Is) of 0.82 % and 0.85 % for VCO2 against
       the slow chain; VCO1, SYNC-side and wide legs hang on a second line (pb). The drawn line-
       diode array holds the new NMOS strings and passes DRC and LVS.
     - fine_lsb_mismatch, fine_range_mismatch and alpha_mismatch in ten samples at tt (CI). The
       30-sample make target is not built. The PMOS units are not drawn.
   * - D3
     - PD1 decided so slowly near a boundary at ss_cold that ARMEN came after the armed edge.
     - serious
     - The input drains of the phase detector are shorted shortly after the clock, so a phase
       edge passing during regeneration no longer stalls it; two delay gates in every slice
       ahead of the clock-gate latch; LATE for a SYNC a period late.
     - arming rows arming_wrong and arming_late (make review): no wrong or late SYNC at tt,
       ss_cold and ff_hot (clean-clone CI of commit 5083732, the last with arming in CI).
       Open: the design review asks for this run in CI, which would then not end within
       7,200 s (rows_outside_ci).
   * - D4
     - The slow chain passed its edge through 15 cells and the fast chain through 14.
     - serious
     - Slow chain: input cell, 9 detecting stages and the two cells that time the last two grants
       (12). Fast chain: SYNC-side cell, input cell and 9 stages (11).
     - cir/orata_tda_core.sp counts; fine_range at every corner (CI), window (make review). In the channel
       the window lies on stages 1 to 7 at tt, 3 to 9 at ss_cold and 1 to 6 at ff_hot (window
       bench, schematic); the STOPOUT replica that follows PD1's sampling instant (Q2) is not
       built.
   * - D5
     - 163 uA of static current, 32 uA of it in NB diodes that feed nothing.
     - serious
     - One NB diode; START at READY and EN low at DONE.
     - energy at tt: 90.3 pJ with the second revision's amplifier (commit 7a29849), 121.4 pJ
       with the wired amplifier and its two-line mirror (clean-clone CI of commit c205af9). Open.
   * - D6
     - The sign-off spent about 29,300 CPU-seconds.
     - serious
     - Stair points predicted from one setup run, two a stair and one in samples and wide mode,
       dense sweep only where a stair fails; trim from block runs at each corner through the
       calibration; conversions read at DONE; make cpu and make stepcap.
     - make cpu after the sign-off in .ci/run, and .ci/run's wall time (closing table of the
       README). The 30 ps step cap moved tda_fine's LSB by 1.24 ps and G by 0.10, over a tenth of
       their margins, so the cap stays at 20 ps (doc/stepcap.md).
   * - D7
     - The layout script had grown to 905 lines with three drawing styles before most of the core
       was placed.
     - moderate
     - The slice is frozen; the rest of the core is to be placed as instances with short wires by
       hand.
     - orata_tda_core DRC and LVS on its five cells, including the new line-diode array, and
       nsd.5a and psd.5a on each (make implants), which the kit's KLayout deck here lacks. Open:
       the chains with their detectors and the PMOS units are not drawn, so core_lsb is not
       built.
   * - Q1
     - An ARMEN that comes while the armed phase is high fires SYNC at once.
     - serious
     - A clock-gate latch (dlclkp) in every slice, transparent while the selected phase is low.
     - arming at every corner (make review): a late ARMEN gave a SYNC exactly one period late
       at tt before the decision was made faster; none since (clean-clone CI of commit 5083732).
   * - Q2
     - PD1's sampling instant moves by about 4.7 stairs over the supply and temperature points,
       more than 9 detecting stages can hold.
     - serious
     - A STOPOUT replica that copies PD1's clock path and sampling, so that the window moves by
       at most one stair.
     - Not built. At the three corners the window holds with 11.9 ps to spare at its bottom at
       ff_hot and 18.6 ps at its top at ss_cold (window bench, schematic, commit f0209c9); the supply crossings
       are not run on this revision.
   * - Q3
     - Legs and diodes sized for mismatch on one line load its gate with picofarads, so the lines
       settle far beyond the wake-up budget.
     - serious
     - The matched legs on one line (pa) at gm/ID about 5 with three NB units into a 24-unit
       diode; the other legs on a second line (pb) with four NB units into a 32-unit diode; no
       decoupling capacitor.
     - char/mirror_settle.sp: C/gm of pa 4.4, 4.8 and 3.9 ns and of pb 5.0, 5.5 and 4.5 ns at tt,
       ss_cold and ff_hot, within 5.8 ns; wake at every corner (CI).
   * - Q4
     - The energy budget did not close.
     - serious
     - The budget in three parts from the measured figures.
     - energy prints the three parts: 18.6, 99.0 and 3.7 pJ, 121.4 pJ in all (clean-clone CI of
       commit c205af9). Open.
   * - Q5
     - Cutting the bias at DONE makes every chained conversion wait for READY.
     - serious
     - The bias stays on while EN is high; EN low turns it off while the raw outputs hold until CLR.
     - energy and leak drop EN at DONE. The control is reset by CLR alone. Open: the mirror's
       lines discharge through their diodes after EN falls, and the channel draws 2.49 uA at tt
       from the operating point with EN low (no_bias_path, clean-clone CI of commit f0209c9).
   * - L1
     - LATE was sampled before STOP2 of crossovers past stage 4, and the lowest residues crossed
       over before stage 1.
     - serious
     - LATE clocked from the DONE chain, the first replica cell driven by the copied clock.
     - window at every corner.
   * - L2
     - VCO1's released stage 0 raised OUTP 130 ps before OUTN fell: phase 0's first period ran 10 % long.
     - serious
     - A held replica cell keeps p0 low until its OUTN falls.
     - wake, all eight phases, every corner.
