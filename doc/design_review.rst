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
     - tda_fine: stair width ts/G and range 12(ts - tf). STATUS_R0
   * - R1
     - Arming the edge four steps after the reading leaves too little time for the latch, and
       SYNC comes a period late near a detector boundary.
     - serious
     - The edge six steps after the reading is armed; the STOPOUT replica stands for 4.5 steps.
       ARMEN, a delayed copy of the gated STOP, lets the arm act only while the chosen phase is
       low.
     - STOP stepped through +-10 ps of a phase edge in 1 ps steps (r1 run). STATUS_R1
   * - R2
     - With VCO2 slower than the slow chain, fine codes are 0.18 to 1 stair wide and the
       widest reaches 34 to 42 ps.
     - serious
     - VCO2 is the same cell, with the same probe load, on the slow chain's gate voltage, so its
       phase step is ts and each stair is one code.
     - tda_fine prints widest and missing codes from a sweep of over 3 points a code. STATUS_R2
   * - R3
     - The range 12 ts/G falls short of the shifted residue window.
     - serious
     - The mirror ratio is set from simulated ts and tf (G = 8); Tphi = ts/1.5.
     - tda_fine range_steps at every corner and in 10 mismatch samples. STATUS_R3
   * - R4
     - A first conversion 30 ns after a slow bias start-up is 6.7 LSB off.
     - serious
     - A bias settling to 0.1 % in under 40 ns (tau under 5 ns); valid means within 2 LSB of a
       settled conversion of the same 20 ns interval.
     - wake at every corner. STATUS_R4
   * - R5
     - A strong-inversion constant-gm reference spreads the delays 3.1 times over the corners.
     - serious
     - Weak-inversion beta multiplier on res_high_po, current as T/R.
     - Bias at the three corners: 29.5, 40.0 and 55.9 uA, a spread of 1.89
       (char/bias_check.sp). STATUS_R5
   * - R6
     - Bank B read as 8 CB + P is 64 LSB high for P = 7.
     - serious
     - E = 8(CA - 1) + P for bank A readings, 8(CB - [P >= 4]) + P otherwise.
     - tests/test_code.py; the linearity bench straddles all eight wraps. STATUS_R6
   * - R7
     - One gain trimmed from two wraps leaves a falling step elsewhere.
     - serious
     - The trim search visits all eight wraps and takes the largest span.
     - linearity min_step_lsb over eight pairs. STATUS_R7
   * - R8
     - A fine LSB fitted from five residues is off by up to 25 % (fine) and 67 % (wide).
     - serious
     - A sweep of over 3 points a code; lsb_ps is the mean code width over [0.5, 1.5) Tphi.
     - tests/test_measure.py (known staircase in both orders, factor of 2, garbled input).
       STATUS_R8
   * - R9
     - Eight phase-clocked selector flip-flops cost 14.5 pJ.
     - moderate
     - Only the armed flip-flop is clocked; the same gate and flip-flop are in the STOPOUT path.
     - energy. STATUS_R9
   * - R10
     - CLR or EN low soon after DONE clears the raw outputs before they are captured.
     - moderate
     - The channel holds its raw outputs and DONE until CLR or EN low.
     - RTL bench (not built yet). STATUS_R10
   * - W1
     - The fine LSB is largest at cold, high resistance and 1.9 V, not at the slow corner's
       1.7 V, and no bench runs that combination.
     - serious
     - STATUS_W1_FIX
     - STATUS_W1
   * - W2
     - A photon during wake-up gives a wrong code marked valid.
     - serious
     - STATUS_W2_FIX
     - STATUS_W2
   * - W3
     - The energy figure leaves out the wake-up that every shot needs.
     - moderate
     - The energy bench integrates the channel's own supply from EN rising to EN falling 30 ns
       after DONE, and prints the START-to-DONE part beside it.
     - energy e_conv_pj. STATUS_W3
