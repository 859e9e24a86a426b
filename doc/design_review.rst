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
     - tda_fine: stair width ts/G and range 12(ts - tf). Met on the schematic: STOP2 - START2 is flat within each stair, one VCO2 step per stair, and the fine LSB is 18.5, 22.3 and 19.4 ps at tt, ss_cold and ff_hot.
   * - R1
     - Arming the edge four steps after the reading leaves too little time for the latch, and
       SYNC comes a period late near a detector boundary.
     - serious
     - The edge six steps after the reading is armed; the STOPOUT replica stands for 4.5 steps.
       ARMEN, a delayed copy of the gated STOP, lets the arm act only while the chosen phase is
       low.
     - STOP stepped through +-10 ps of a phase edge in 1 ps steps (r1 run). Open: the arming bench (`make review`) ran at tt but did not finish within its 40 minutes on a loaded machine, so no figure is recorded yet.
   * - R2
     - With VCO2 slower than the slow chain, fine codes are 0.18 to 1 stair wide and the
       widest reaches 34 to 42 ps.
     - serious
     - VCO2 is the same cell, with the same probe load, on the slow chain's gate voltage, so its
       phase step is ts and each stair is one code.
     - tda_fine prints widest and missing codes from a sweep of over 3 points a code. Met at the three corners: no missing code in the window, widest code 21 to 33 ps.
   * - R3
     - The range 12 ts/G falls short of the shifted residue window.
     - serious
     - The mirror ratio is set from simulated ts and tf (G = 8); Tphi = ts/1.5.
     - tda_fine range_steps at every corner and in 10 mismatch samples. The range is 2.10, 2.05 and 2.40 steps at the three corners. Open in mismatch: one of the ten samples drew its slow-chain line 17 % slow, because each chain line is set by a single unit diode, and its LSB was 68.5 ps.
   * - R4
     - A first conversion 30 ns after a slow bias start-up is 6.7 LSB off.
     - serious
     - A bias settling to 0.1 % in under 40 ns (tau under 5 ns); valid means within 2 LSB of a
       settled conversion of the same 20 ns interval.
     - wake at every corner. At tt the bias settled to 1 % in 24.1 ns and the first VCO period was 0.37 % long, but with START 45 ns after EN the first code was 2 LSB from the settled one, so START now comes 55 ns after EN; the other corners are open.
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
     - tests/test_code.py; the linearity bench straddles all eight wraps. The formula and the bank choice pass tests/test_code.py. In the channel the count gates first counted PH4 at rest; they now stand open from reset (see doc/failures.md).
   * - R7
     - One gain trimmed from two wraps leaves a falling step elsewhere.
     - serious
     - The trim search visits all eight wraps and takes the largest span.
     - linearity min_step_lsb over eight pairs. The linearity bench prints the span of each of the eight wraps (6.2 and 7.2 codes at tt) and takes the largest as the gain.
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
     - Confirmed and open: 33.2 ps at ss_cold and 1.9 V (fine_lsb_cold_1v9); 19.5 ps at ff_hot and 1.7 V.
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
