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
     - tda_fine: stair width ts/G and range 12(ts - tf). Met on the schematic: the fine LSB is 18.1, 22.3 and 26.6 ps at tt, ss_cold and ff_hot, and the range 2.09, 2.01 and 2.28 steps (CI run of commit 0d7fe03). STOP2 - START2 is flat within each stair at tt since the grant of stage k passes the slow edge of stage k + 2.
   * - R1
     - Arming the edge four steps after the reading leaves too little time for the latch, and
       SYNC comes a period late near a detector boundary.
     - serious
     - The edge six steps after the reading is armed; the STOPOUT replica stands for 4.5 steps.
       ARMEN, a delayed copy of the gated STOP, lets the arm act only while the chosen phase is
       low.
     - STOP stepped through +-10 ps of a PD1 boundary in 1 ps steps (arming bench, `make review`, run by signoff sim at each corner on commit 0d7fe03). The reading changes inside the sweep at every corner, and the armed edge jumps by one phase step there and otherwise falls one for one with the interval (within 4.6, 3.3 and 2.0 ps at tt, ss_cold and ff_hot). It comes 5.32 to 6.32, 5.40 to 6.39 and 5.03 to 6.04 steps after the sample. No SYNC is a period late or early. Open at ss_cold: on the first step past the boundary the armed edge came 58 ps (0.42 step) after its neighbours, so that conversion reads about 2.6 fine codes high. The completion gate of C3 and P1 is the fix.
   * - R2
     - With VCO2 slower than the slow chain, fine codes are 0.18 to 1 stair wide and the
       widest reaches 34 to 42 ps.
     - serious
     - VCO2 is the same cell, with the same probe load, on the slow chain's gate voltage, so its
       phase step is ts and each stair is one code.
     - tda_fine prints widest and missing codes from a sweep of 3.7 points a code, and alpha, VCO2's step from its own edges over the slow stage delay. No missing code at the three corners. Alpha is 1.008, 1.020 and 0.997 at tt, ss_cold and ff_hot and 1.030 at ss_cold with 1.9 V, and in the mismatch samples it runs from 0.951 to 1.118, because VCO2's leg and the slow chain's leg are separate copies. Open at ss_cold with 1.9 V and in mismatch.
   * - R3
     - The range 12 ts/G falls short of the shifted residue window.
     - serious
     - The mirror ratio is set from simulated ts and tf (G = 8); Tphi = ts/1.5.
     - tda_fine range_steps at every corner and in 10 mismatch samples. The range is 2.09, 2.01 and 2.28 steps at the three corners. Each chain line is now set by a 20-unit composite diode, after one of ten samples with single-unit diodes gave a 68.5 ps LSB. In ten mismatch samples at tt the range is 1.19 to 2.99 steps, and five samples give an LSB (16.9 to 31.5 ps) while four have codes too narrow for the sweep and one stops, so the rows stay open.
   * - R4
     - A first conversion 30 ns after a slow bias start-up is 6.7 LSB off.
     - serious
     - A bias settling to 0.1 % in under 40 ns (tau under 5 ns); valid means within 2 LSB of a
       settled conversion of the same 20 ns interval.
     - wake at every corner. The bias settles to 1 % in 24.1, 27.4 and 22.5 ns and the first VCO period is 0.10, 0.80 and -0.42 % long at tt, ss_cold and ff_hot. The first conversion, with START 55 ns after EN, is valid 80.4 and 79.3 ns after EN at tt and ff_hot. Open at ss_cold, where its code is 5 LSB from the settled one.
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
     - linearity min_step_lsb over eight pairs. The linearity bench prints the span of each of the eight wraps (2.9 to 3.9 codes at tt and ff_hot, 5.7 at ss_cold) and takes the largest as the gain. The code error after that trim is 0.69, 1.23 and 0.64 codes at tt, ss_cold and ff_hot. Met on the schematic, with the trim still found from the judged conversions (C7).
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
     - Confirmed and open: at ss_cold and 1.9 V the fine LSB was 33.2 ps before the stairs were flattened and 24.7 ps after the line diodes were changed, and with the present grant timing it is 33.4 ps (fine_lsb_cold_1v9, CI run of commit 0d7fe03). At ff_hot and 1.7 V it is 19.5 ps. The wide rows at these supplies are not run.
   * - W2
     - A photon during wake-up gives a wrong code marked valid.
     - serious
     - Not built yet: a bias-ready signal and an error flag for a START before it.
     - Open, listed as early_start_flag. The wake bench's first START comes 55 ns after EN, after the bias has settled.
   * - W3
     - The energy figure leaves out the wake-up that every shot needs.
     - moderate
     - The energy bench integrates the channel's own supply from EN rising to EN falling 30 ns
       after DONE, and prints the START-to-DONE part beside it.
     - energy e_conv_pj. The measurement is fixed. The row is open: 114.5 pJ at tt from EN rising to EN falling, 78.8 pJ from START to DONE.

Review of the first circuit
---------------------------

The first circuit was read as a design review, with its netlists, benches and one clean-clone
sign-off run, and the plan's second revision carries the fixes. A reading of that revision
added P1 to P7. The status column gives the run that covers each case and what it shows now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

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
       from the measured aperture; a project row holds G within 8 +- 5 %.
     - tda_fine prints each stair width in the window, the gain ts/lsb_ps and the codes a phase
       step; linearity prints span_mean. Open: the bench still sweeps the amplifier without
       VCO1 running, and the gain is 8.4, 9.0 and 4.4 at tt, ss_cold and ff_hot. A phase
       step spans 3.8, 5.7 and 3.5 codes in the channel against 5.7, 6.2 and 3.0 in the
       amplifier bench.
   * - C2
     - VCO2's step drifts against the stairs, so PD2 decides at VCO2 edges.
     - serious
     - alpha = tau2/ts within +-2 % at every corner and +-3 % in every mismatch sample.
     - tda_fine prints alpha from VCO2's own edges in the sweep: 1.008, 1.020 and 0.997 at tt,
       ss_cold and ff_hot, and 1.030 at ss_cold with 1.9 V. Open at ss_cold, and not yet a row.
   * - C3
     - A slow PD1 decision near a boundary can arm the previous conversion's phase.
     - serious
     - The arm enable waits for every comparator; CLR clears the arm decode.
     - arming at every corner (make review). Open: the completion gate is not built, and at ss_cold one step next to the boundary armed 58 ps late (see R1).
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
     - READY marks the earliest START, bias and mirror cut at DONE, lines at half current.
     - energy. Open: 117.5 pJ at tt.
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
     - .ci/run's printed wall time: 3,271 s on a clean clone of commit 0d7fe03, after the
       amplifier bench dropped its VCO2 vernier and thinned its sweep. Open.
   * - P1
     - A completion gate costs about 185 ps, so with m = 6 the armed edge can pass at ss_cold.
     - serious
     - m grows beyond 6 with the STOPOUT replica.
     - arming at every corner. Open with C3.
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
     - Open: the banks have nine bits.
   * - P6
     - Tphi/K cannot agree with the stair width within 5 %.
     - moderate
     - The channel is judged on span_mean against tda_fine's codes a phase step.
     - linearity prints span_mean and tda_fine codes_per_step. Open: not yet a row.
   * - P7
     - alpha of 4 % in a sample drifts half a stair over 12 stairs; the range target did not
       follow from the tolerances.
     - moderate
     - alpha within +-3 % in every sample; range at least 1.75 steps at every corner.
     - tda_fine prints alpha. Open in mismatch.
