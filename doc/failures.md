# Design failures

Each entry is a failure met while designing, its cause and the fix. Figures are from the named characterisation decks at tt unless a corner is given.

## Delay cell and amplifier

- **Probe load doubled the cell delay.** With a sky130_fd_sc_hd__inv_1 on every chain node as detector input, the slow cell took 307 ps at 30 uA (char/tda_sweep.sp). The cell's own load is about 5 fF and the inv_1 gate adds as much again. Fix: a minimum inverter (`orata_probe`, 0.42/0.15 both devices) is the one load of every cell output, in the chains and in both VCOs.
- **Rails of the pseudo-differential cell drifted apart.** With long keepers (l = 0.5 and 1 um) the two halves of each cell ran as two interleaved inverter chains. The skew of the input drivers survived for eight stages, stage delays alternated between 219 and 94 ps, and the stair edges of the amplifier were not monotonic (char/tda_arrivals.sp). Fix: minimum-length keepers (w = 0.42, l = 0.15). The rails now lock within two stages, and the current-independent delay fell from about 75 to 30 ps, which also made a wide-mode gain of 2 reachable.
- **Last stage fast.** Stage 12 of each chain drove only its probe and was 116 ps against 150 ps for the others. Fix: a dummy cell loads each chain end, as the layout needs anyway.
- **Amplifier reset took 2.3 ns.** The chains were cleared by the falling input edge running through the replica and twelve cells, so a residue sweep needed 8 ns a point and the first bench took 25 minutes a corner. Fix: CLR drives HOLD of every replica and chain cell, which parks each cell at its idle state within 0.2 ns.
- **HOLD too slow to reset the amplifier.** The chain cells' HOLD inputs, about 300 fF, were driven by the CLR driver of the bench, which reached 0.14 V in a 0.5 ns pulse, so START2 and STOP2 stayed set. Fix: a sky130_fd_sc_hd__buf_8 inside the amplifier drives HOLD, and CLR must stay high for 1 ns.
- **Crossover missed by a NAND detector.** The pulse between the fast and the slow arrival was filtered out by the NAND, NAND4 and NOR4 path below a lead of about 30 ps, and near that lead its delay grew, so STOP2 - START2 rose by up to 100 ps inside a stair instead of staying flat (char/tda_sweep.sp and the tda_fine bench). Fix: a mutual-exclusion element with a threshold filter at every stage.
- **Stairs not flat with a mutual-exclusion detector either.** Its resolution time grows as the lead at the crossover falls, so STOP2 still moved by 50 to 60 ps inside a stair and fine codes changed in the middle of stairs. Fix: the grant of stage k passes the slow edge of stage k + 1, so STOP2 - START2 = k ts exactly and a grant has ts to resolve.
- **Replica window on the irregular first stages.** The first two stages after a sharp input edge are 115 and 192 ps against 153 ps, so a window placed from the plan's 4.5 steps fell on a 60 ps stair. Fix: both chain inputs come from a delay cell, a probe and inverters, and the replica (four cells and four inverters against one cell on the SYNC side) puts the window on stages 3 to 11.
- **Sampling at a VCO2 edge.** With STOP2 - START2 a multiple of ts, the stairs lay 15 ps before VCO2 edges and one stair crossed an edge. Fix: START2 is held back by two inverters, about half a VCO2 step.
- **VCO2 slowed the slow chain.** VCO2's eight tails shared the slow chain's gate line and pulled it down while they ran, which slowed the later stages by 4 ps and moved the fine LSB by 20 % (char/tda_arrivals.sp with and without VCO2). Fix: VCO2 runs on its own copy of the slow leg.
- **Residue moved the SYNC-side delay.** The SYNC-side cell shared NBV with the four replica cells, which switch just before it, so its delay depended on the residue and one stair at ff_hot was 41 ps wide against 15.5 ps of stage gain (tda_fine bench). Fix: that cell has a line of its own.
- **STOP2 stuck set at ss_cold.** The slow chain was still running when CLR came, HOLD rose in 1 ns through a buf_8, and the set-dominant latch kept STOP2 through the next conversion. Fix: a buf_16 drives HOLD, CLR masks both set inputs, and CLR must stay high for 1.5 ns.
- **Wide-mode stairs read before VCO2 moved.** VCO2 gives its first steady edge about 500 ps after RUN, so the first wide stairs all read one code. Fix: START2 comes from the first replica cell, 3.2 ts ahead of the slow chain input.
- **VCO2 sampled at its own edges.** With START2 held back by two inverters the code error of the channel was 2.02 LSB, and without them 3.52 LSB, with fine codes changing inside stairs (linearity bench). The tda_fine bench now prints where PD2 decides within each stair, which showed two causes. First, the stairs were not flat: a grant near a tie resolved after the slow edge of the next stage and moved STOP2 by up to 90 ps at the end of each stair. Second, the sample had been placed from the mid-rail rising edges of VCO2 as if PD2 decided at its clock, but it decides 44 ps before its clock's mid-rail point relative to those edges, so samples that looked 0.35 step clear sat within 0.1 step of an edge. Fix: the grant of stage k passes the slow edge of stage k + 2, which gives a grant 2 ts to resolve, and START2 is held back by two inverters again. PD2 now decides 0.47 to 0.68 step after an edge at tt. Open: at ss_cold VCO2's step is about 5 % longer than the stairs, so the decision drifts by 0.1 step a stair and reaches an edge at 1.9 V.
- **Mismatch of the chain lines.** Each of the gate lines of the slow and fast chains was set by one unit diode (w = 1, l = 0.5). In the ten mismatch samples at tt one sample ran its slow chain 17 % slow and gave a fine LSB of 68.5 ps, and another made the fast chain slower than the slow one. Fix: every line diode is five strings of four units in series, the area of 20 units with the threshold of the tails' own length, so its offset tracks the tails over corners. The legs were widened by 6.4 % to keep each line within 2 mV of its former voltage at three corners. In 20 seeded operating points with mismatch at tt the standard deviation of the voltage between the fast and slow lines fell from 11.0 to 3.9 mV, against a mean of 22 mV.
- **Wide mode crossed over in the first stages.** At gain 2 a residue of 0.5 to 1.5 steps crosses over within the first two stages, where the stairs are uneven, so at ff_hot every residue below 1.1 steps read one code and at ss_cold the code was not monotonic (tda_wide bench). Fix: in wide mode five sixths of the SYNC-side cell's leg are switched off, which delays the fast chain's input. Cutting two thirds moved the stairs by only one wide stair at ss_cold, which left the lowest residues of the sweep on the first stage.
- **Chains longer than twelve cells.** The slow chain passed its edge through 15 cells (input cell, 12 stages, two grant-timing cells) and the fast chain through 14 (SYNC-side cell, input cell, 12 stages). Fix: 9 detecting stages, so the slow chain is the input cell, stages 1 to 9 and the two cells that time the grants of stages 8 and 9 (12 cells), and the fast chain is the SYNC-side cell, the input cell and stages 1 to 9 (11 cells). The end dummies carry no edge that is used.
- **Wiring loads slowed every stage.** With the drawn slice's 2.0 fF on every delay-cell output and the legs at about their former currents (18 slow and 21 fast units), the slow stage took 158.6 ps and G was 9.83 fine and 2.09 wide at tt (tda_gain, schematic). Fitting two leg sizes to td0 + k/I gives a current-independent part of about 50 ps in the slow chain and 55 to 60 ps in the fast chain, about twice the 30 ps of the unloaded cell. Fix: the currents set again with the loads (below).
- **G out of reach in whole units.** With the mirror as units, one PMOS unit of the fast leg at 27 units moves G by about 15 %: 22 slow and 27 fast units gave G = 8.70 at tt (tda_gain), and the fit puts 28 units at 7.55, while G must hold 8 +- 5 % and moves by +4 % from tt to both ss_cold and ff_hot. Fix: the fast line's diode has 9 strings against 10 on the slow line, which raises If by about 11 % for the same leg, and the fast leg is 25 units. G is 7.64 at tt, 7.86 at ss_cold and 7.96 at ff_hot (tda_gain on commit a0b469f, schematic). G moves by tenths with the input cells' edges: the replica of six cells took it from 7.72 to 7.62 at tt.
- **G = 2 needs a large wide leg.** With the fast chain's current-independent delay at about 60 ps of a 139 ps slow stage, G = 2 leaves about 10 ps of current-dependent delay in the fast stage, so the wide leg grows steeply: 96 units gave 2.109 and 110 units (about 137 uA) 2.085 at tt (tda_gain). The wide gain also rises by 11 % from tt to ff_hot against -3 % to ss_cold, more than the +- 5 % window holds. With the wide-mode switches widened (71 mV at w = 4 and 140 uA) G wide is 2.00 at tt, 1.93 at ss_cold and 2.26 at ff_hot (tda_gain on commit a0b469f, schematic). Not fixed at ff_hot. In wide mode the fast line sits at 1.35 V at tt, so the PMOS legs into it have about 0.45 V of headroom, and less at ss_cold.
- **Mirror gate too slow with the matched legs.** With each PMOS unit at 1.25 uA (gm/ID 4.6), the settling time constant of a PMOS line is about 1.2 ns times the ratio of the line's whole current to its diode's. pa with two NB units (20 uA) would have been about 6.4 ns, and pb with three (30 uA) was 6.2 ns at tt (char/mirror_settle.sp), against the 5.8 ns that READY within 40 ns allows. Fix: three NB units on pa (4.4 ns at tt, 4.8 ns at ss_cold) and four on pb (5.0 and 5.5 ns), and pb's diode doubles in wide mode with the wide leg (4.2 ns at tt).
- **Amplifier range short with nine stages.** With the former replica of five cells and five inverters a side, the amplifier bench's setup at tt gave a range of 0.89 phase steps, so residues above it crossed over at no stage. PD1's aperture at tt had moved to 54.6 ps with the wired rings, against 2 to 5 ps before, and three stages fewer give about 0.6 step less. A replica of four cells gave -0.14 step, and six cells with four inverters a side 1.50. Fix: six replica cells and five inverters a side, which give 1.91 phase steps at tt (tda_fine setup, schematic).
- **Window on the first stages.** With the replica of six cells and five inverters a side, the channel's residues of 0.5 to 1.5 phase steps crossed over on stages 1 to 5 at tt, and the stair of stage 3 was 36.8 ps against 16.1 and 16.4 ps for its neighbours, so the mean code was 23.1 ps and a phase step held 4.07 codes (tda_fine, schematic). The slow probes of stages 1 and 2 drove one NAND each and those of stages 3 to 9 a NAND and a grant AND, so the detectors of stages 1 and 2 saw the slow edge earlier. Fix: a twin AND on the probes of stages 1 and 2, and a twin NAND on those of stages 10 and 11. The stairs in the window are then 20.5, 16.1 and 16.2 ps and the mean code 17.6 ps, 5.34 codes a phase step, still on stages 1 to 5 (tda_fine at tt, schematic).
- **VCO2's step 2 % long.** With VCO2's leg as many units as the slow chain's (22), alpha was 1.0203 at tt (tda_fine, schematic), against 0.98 to 1.02. Fix: VCO2's leg is 23 units, which gives alpha = 0.994 at tt, its steps 0.974 to 1.001 of the stair height (tda_fine, schematic). Not fixed: at ss_cold alpha is then 0.957 (0.947 to 0.966), so alpha moves by about 3.5 % from tt to ss_cold, and one unit of VCO2's leg moves it by about 2.7 %. With 22 units alpha would be about 0.985 at ss_cold and is 1.020 at tt.
- **Window on stage 1 at ss_cold.** With the window on stages 1 to 5 at tt, PD1's aperture of 73.1 ps at ss_cold against 54.6 ps at tt and the slower stages put every residue from 0.5 to 0.88 phase steps on stage 1 at ss_cold, and points that crossed over on stage 5 and later gave no PD2 decision before the bench read them (tda_fine, schematic). Nine stages cannot hold the window at both corners while it moves this far with PD1's aperture: moving it off stage 1 at ss_cold takes about 45 ps at tt, which leaves a range of about 1.4 phase steps there. A SYNC-side leg of 13 units in fine mode against 18, which slows the SYNC-side cell, moved the window about one stage later: stages 1 to 6 at tt with stairs of 20.9, 16.7, 16.5 and 16.5 ps, and at ss_cold stage 1 then held the residues up to 0.72 phase steps, the stairs inside were 27.5, 15.8, 27.4 and 10.8 ps and the mean code 20.4 ps with none missing (tda_fine, schematic). It also changed the fast chain's input edge and so G, to 7.48 at tt (tda_gain), below 7.6, so the 18 units are kept. On the final netlist (commit a0b469f) stage 1 still holds the residues from 0.5 to 0.88 phase steps at ss_cold, so the window's first code is about 48 ps wide, which the bench's mean and widest code leave out as the window's partial end; inside, the stairs are 20.7, 21.2 and 21.6 ps, the mean code 21.2 ps with none missing and the range 1.86 steps (tda_fine, schematic). Not fixed: a replica that follows PD1's sampling instant is needed to hold the window still.
- **SYNC-side inverters taken across the pair changed the fast chain.** To hold the lowest residues off stage 1, a second inverter a side was added after the SYNC-side cell, each side taking its inverters from the other side's probe to keep the polarity. The fast chain's input then came from the other edge of the pseudo-differential pair, its stage 0 came 40 ps earlier and its mean stage over stages 0 to 9 rose from 121.3 to 127.5 ps at tt, which reads as G = 11.6 (tda_fine setup). Fix: none kept; both chains take their inputs from the same side of their last cell, as before.
- **Strong coupling between line tracks.** The first drawing of the array of strings of eight kept the tracks in the order nbs, nbc, nbf, nbv, nby, which coupled nbs to nbc by 18.9 fF and nbc to nbf by 16.2 fF (extraction of orata_tda_lines). Fix: the tracks run nbc, nbv, nbs, nby, nbf, so the quiet lines stand between the switching ones: 4.6 fF and 1.6 fF.
- **Window's lowest residues before stage 1 at tt and ff_hot.** In the whole channel with STOP stepped by 5 ps through a PD1 boundary (window bench), the conversions just before the boundary, at the bottom of the residue window, had the fast edge already leading at stage 0 by up to 4.5 ps at tt and 14 ps at ff_hot, so one conversion at tt and four at ff_hot crossed over before the first detecting stage and read the code of stage 1. Fix: the first replica cell takes the copied PD1 clock and one inverse of it, in place of two inverters, which moves the window 29, 41 and 22 ps later at tt, ss_cold and ff_hot. The bottom now trails at stage 0 by 24.9, 62.9 and 7.7 ps and the top leads at stage 9 by 43.1, 16.3 and 50.6 ps (window bench at each corner, schematic). Two other trims placed the window as well and were dropped. Three tail inverters a side in place of five, with loads, moved the slow chain but not START2, so PD2's sample moved 32 ps against VCO2's edges and the amplifier bench found a fine code missing at tt and codes out of order at ss_cold (tda_fine on that trim). Loads on the SYNC-side inverters changed the fast chain's input edge, the bench's tf fell by 0.6 ps at tt, which reads as a gain of 7.37, and the top at ss_cold led at stage 9 by only 2.7 ps.
- **Amplifier bench's window not the channel's.** The amplifier bench took the residue as SYNC - STOPOUT0 less 5.5 phase steps, the replica's copy of the STOP-to-PDCLK1 path and PD1's aperture on the vernier. In the channel at tt the top of the window crossed over at stage 5 and its bottom before stage 1, while the bench put 0.5 and 1.5 phase steps on stages 2 and 7; at ff_hot the bench's setup gave a range of 1.46 steps while the channel's top led at stage 9 by 71 ps. The sum leaves out PD1's kickback on the armed edge and the slices' own delays, and the vernier gave an aperture of 76 ps at ff_hot against 60 ps at tt. Fix: the bench takes SYNC - STOPOUT0 at the top of the window from conversions of the coarse stage 3 ps apart through a PD1 flip, 862.96, 1184.6 and 698.7 ps at tt, ss_cold and ff_hot against 861.6, 1185.1 and 697.7 ps for the first conversion past the boundary in the channel (window bench).
- **Range read one stage short.** The amplifier bench's range came from the rising outputs of stage 9, which follow the falling outputs of stage 8 through the fast pull-up, while the detectors compare the falling outputs. Fix: the range is the residue at which the crossover leaves stage 9, on the stairs as the bench's two placement points moved them.
- **Points past stage 5 read before PD2's clock.** With the window on later stages, every point past stage 5 at tt and past stage 4 at ss_cold gave no fine code. Each was read 0.8 ns after the slow edge reached the backstop stage, but a grant clocks PD2 about 0.55 ns after it at tt, and the grant of stage 9 comes with that edge. Fix: the read adds the grant-to-PDCLK2 delay of the setup run and 1.2 ns.
- **Line port labelled on a missing track.** The array's ports were labelled on the middle row's track, and that row holds no nbs string, so LVS found nbs's 80 gates on a net without the port. Fix: each line is labelled at its strap on its lowest track.

## Control and channel

- **OR tree skew.** A nand2/nor2 tree for SYNC gave up to 18 ps of pin-to-pin skew at tt. Fix: a bus that each of the eight flip-flops pulls down through the same cell (einvp_1), with a weak keeper and a reset precharge. A first tri-state bus selected by the decoder was disturbed for about 200 ps whenever the selection changed, which moved SYNC by about 1 ps; the pull-down bus moves only when a flop fires.
- **A decision next to a boundary armed late at ss_cold.** In the arming bench at ss_cold, the first step past a PD1 boundary gave an armed edge 58 ps after its neighbours, 6.81 steps after the sample against 6.37 to 6.39. That conversion reads about 2.6 fine codes high and raises no flag. The timing fits the arm line of the new reading rising after its phase edge, so that the flip-flop is clocked by the arm line, but the run did not probe that node. Fix: the completion gate of the plan, an arm enable that waits for every PD1 comparator (below).
- **ARMEN too late at ff_hot.** Standard cells scale by 1.4 at ss_cold and 0.86 at ff_hot, against 1.47 and 0.68 for Tphi, so two delay cells put ARMEN 5.7 Tphi after PDCLK1 at ff_hot, past the earliest selected edge. Fix: one clkdlybuf4s25 and an and2_2, giving 3.0, 2.7 and 3.7 Tphi at tt, ss_cold and ff_hot (char/ctrl_bench.py sync). Open: with cells extracted by Magic the path is about 50 % slower and ARMEN comes 5.5 Tphi after PDCLK1 at ff_hot, so the chain must be centred again on extracted cells before layout.
- **Slow PDCLK1.** With nand2_1 the clock took 222 ps after STOP; nand2_2 gives 176 ps.
- **STOP held high across CLR.** Its release made a false STOP edge and the next conversion was marked as having no START. Fix: the no-START flop samples EN-gated STOP edges, and a START while STOP is high is ignored.
- **STOPPED set again after a short CLR at ss_cold.** Fix: the reset also forces the active signal low (and4bb), driven by a nand2b_2. With an einvn_0 precharge SYNC stayed high after a 1 ns CLR at ss_cold; the precharge is an einvn_2.
- **Counter energy.** Live counter outputs cost 20.4 pJ in a 50 ns conversion at tt, 5 pJ of it charging the port wiring. Fix: the outputs are gated by DONE, which rises after them; 15.5 pJ is left, over the plan's 12 pJ, because the dfrbp_1 ripple bits alone take about 12.4 pJ.
- **Leak deck past 20 minutes.** With a 5 ns line from START to STOP and 1.2 us in all, the leak deck at ff_hot had not finished after 20 minutes. Fix: fixed START and STOP 45 ns after EN, past READY at every corner, and 700 ns in all, which runs in 2 minutes.
- **Current with EN low after a conversion.** With EN dropped at DONE the channel draws 1.20 uA at tt and 4.17 uA at ff_hot from 90 ns after EN falls, against 0.081 and 1.66 uA from the operating point with EN low (leak deck on commit d4987f4). Open: the path is not found yet.
- **Energy of a shot over the plan's 85 pJ.** The energy deck now starts its conversion at READY and drops EN at DONE through the bench's own gates. The steps, each from the energy deck at tt on the schematic:
  - 118.7 pJ, START 55 ns after EN and EN low 30 ns after DONE (CI of commit 6cb03cb).
  - 93.5 pJ with START at READY, EN low at DONE and one NB diode in place of four (32 uA less): 10.1 pJ from EN to READY, 82.8 from START to DONE and 0.5 from DONE to EN low (circuits of commit 98f45e5).
  - 90.3 pJ with the decode held low until STOP, so that no slice follows its phase before the reading, and with the faster PD1 and the slices' delay gates: 9.7, 77.1 and 3.5 pJ (commit 7a29849). DONE to EN low rose by 3 pJ, because EN low now clears the amplifier.
  Open: the counters (about 15.5 pJ), VCO1's eight phase buffers and the lines' static current are untouched, and 85 pJ is not reached.
- **Net names clashing by case.** Internal nets q0 to q8 were the ports Q0 to Q8 to ngspice, which ignores case, and the contention drew 83 pJ. Fix: renamed.
- **Bank B counted the resting phase.** The count gates opened at HIT while VCO1 was held with PH4 high, so bank B took one count that no PH4 edge made and read 8 steps high against bank A (linearity bench). Fix: the gates stand open from reset until STOP, so a phase that rests high makes no edge when counting starts.
- **Residues past the amplifier's range.** STOPOUT0 leaves the control block at STOP, but PD1 samples at PDCLK1, 142 ps later, so SYNC - STOPOUT0 came out 7.2 Tphi instead of 5 to 6 and every conversion ran to the backstop. Fix: the STOPOUT replica starts with a copy of the STOP-to-PDCLK1 path and its load, and the replica stands for 4.95 steps.
- **Arm enable through four gates after PD1's decision.** With DEC of the four comparators into a nand4, an inverter and an and2, and the decode lines gated by the same NAND, ARMEN rose 585 ps after PDCLK1 at tt, later than the armed phase edge (549 to 598 ps), so SYNC came from ARMEN itself (channel runs of 8 conversions at the three corners, saving the arm path's nodes). Fix: ARMEN is a nor2 of the NAND and STOPPEDN, two gates after DEC, and the decode is cleared by CLR instead, so it settles at least 150 ps before ARMEN.
- **Edge armed six steps after the reading passed at ss_cold.** With the two-gate arm enable, ARMEN came 663 to 680 ps after PDCLK1 at ss_cold against an earliest armed edge near 722 ps, and one comparator at a tie took 866 ps to decide, so SYNC came a VCO1 period late (same runs). Fix: the edge seven steps after the reading is armed (m = 7), and the STOPOUT replica has a fifth cell at the VCO1 current. The armed phase is now low from about 3 to 6 steps after the sample, and ARMEN lies 75 to 195 ps inside that window at the three corners.
- **Residue window of the amplifier bench not the channel's.** The amplifier bench took the residue as SYNC - STOPOUT0 less 4.95 phase steps, that is with PD1's aperture at 0.45 Tphi, but PD1's aperture measured at each corner is 2.5 ps at tt, 6.6 ps at ss_cold and 34.7 ps at ff_hot (vernier of VCO1 and PD1). With the aperture measured and the amplifier in the channel's surroundings (VCO1 started and frozen by its own SYNC, SYNC and STOPOUT0 through slices of the control), the channel's residues of 0.5 to 1.5 steps used stages 1 to 5 at tt, with a 41 ps stair on stage 3 (tda_fine). Fix: two of the seven inverters after the STOPOUT replica are dropped, which moves the window two stages on: stages 3 to 7 at tt, 3 to 8 at ss_cold and 5 to 10 at ff_hot.
- **Slow PD1 decisions next to a boundary at ss_cold.** With the completion gate and m = 7, the arming bench at ss_cold gave four SYNCs of 21 that came 1.2 phase steps late, all within 8 ps before the boundary: ARMEN came 1127 to 1177 ps after PDCLK1 there, against 665 ps away from the boundary, so it clocked the flip-flop itself while the armed phase was high. At tt ARMEN slows only from 455 to 695 ps, at the one step next to the boundary. Open: PD1 regenerates too slowly at ss_cold for inputs this close to its boundary.
- **Amplifier range short at ff_hot and 1.7 V.** PD1's aperture, measured in the amplifier bench's setup run, is -24 ps at ss_cold and 1.9 V, 2.5 ps at tt, 42 ps at ff_hot and 57 ps at ff_hot and 1.7 V, so the channel's residue window moves by 0.7 phase step over the supply and temperature range. With the window two stages on, the range at ff_hot and 1.7 V is 1.14 steps and residues above it cross over at no stage. Open: the STOPOUT replica must follow PD1's aperture, or the range must grow, before the window can be centred at every crossing.
- **An arm enable while the armed phase was high clocked the flop.** The armed flop took its clock from the phase gated by its arm line and ARMEN, so an ARMEN that came while the phase was high fired SYNC at once, and no m kept ARMEN inside the phase's low half at every corner. Fix: the phase, selected by the arm line, passes a clock-gate latch (dlclkp_1) whose gate is ARMEN and which is transparent only while the phase is low. An early ARMEN now waits for the armed edge, and a late one gives a SYNC exactly one VCO1 period late (835 ps at tt, arming bench at tt on commit 3c0b30a, which then reached the amplifier's backstop). Selecting the phase ahead of the latch keeps the seven unarmed latches still.
- **ARMEN at the armed edge at ss_cold.** With the clock-gate latch and the faster PD1, the arming bench at ss_cold gave one SYNC of 21, 0.5 ps before a flip, that came 44 ps late with no flag: PD1 decided in 567 ps there and ARMEN came 897 ps after PDCLK1, 29 ps after the armed edge reached the pins, so the latch passed part of the edge. Away from the flip ARMEN came about 700 ps after PDCLK1, 330 ps after DEC. Fix: two delay gates (dlygate4sd1_1) in every slice between the phase select and the latch, the STOP slice included, so that SYNC and STOPOUT0 move together.
- **The previous reading's slice clocked its gates through the conversion.** The arm decode held the previous conversion's reading from the end of CLR, so that slice's select gate and latch followed its phase for the whole conversion. Fix: the decode lines stay low from CLR until STOP.
- **A late SYNC raised no flag.** Fix: a flop clocked by END through one delay gate samples STOP2. A crossover in the window sets STOP2 several stages before END, while the backstop, or no STOP2 at all, sets LATE, held until CLR.
- **LATE for every crossover past stage 4.** In the whole channel with STOP stepped by 5 ps through a PD1 boundary (window bench), the two conversions just past the boundary set LATE at tt (SYNC - STOPOUT0 of 854.0 and 862.2 ps) and six of eleven at ss_cold, although they had crossed over at stages 5 to 7. A grant sets STOP2 through five gates, about 450 ps at tt, and the LATE flop, clocked by END through one delay gate, sampled STOP2 about 120 ps after the slow edge reached stage 11, so only crossovers up to stage 4 set STOP2 in time. The backstop's STOP2 came with that of a stage-9 grant. Fix: the LATE flop takes its clock from the second delay buffer of the DONE chain, and the backstop waits a delay buffer and a delay gate after stage 11. A crossover at stage 9 sets STOP2 223, 322 and 176 ps before that clock at tt, ss_cold and ff_hot, and the backstop 194, 271 and 153 ps after it (char/tda_late.sp). A dlygate4sd3 in the backstop stopped ngspice at ss_cold, where the kit's model of its long PMOS fails its parameter check.
- **EN low cleared the raw outputs.** The control's reset was CLR or EN low. Fix: the control is reset by CLR alone, and only the amplifier is still cleared by EN low, so that its chain nodes sit at a rail while its lines are off. Cleared at EN low, STOP2 falls while VCO2 rests with PH24 high, so the fine count gates now close on STOP2 or the internal DONE (nor2) rather than on STOP2 alone. A first version that cleared the amplifier by CLR alone left its chain nodes at 1.45 V with EN low, drew 1.05 mA at the operating point of the leak deck and made that deck run for over 15 minutes at tt.
- **VCO1's armed edge came late in the surrounded amplifier bench.** PD1's kickback at STOP delays VCO1's later edges, which the setup run did not have, so at ff_hot the sweep's residues came 25 ps above the planned ones and left the bottom of the window without points. Fix: PD1 samples once at a STOP in the setup run as well.

## Benches

- **Wrap pairs placed beside the wraps.** The linearity bench placed its pairs from a fixed 44 ps comparator aperture and the programmed intervals, and at ff_hot a pair missed its wrap. Two errors had cancelled at tt. The interval at the pins is 67 ps longer than the programmed one, because STOP passes a buffer and START the 2 kohm source, and PD1 decides 1 ps before its clock's mid-rail point relative to the mid-rail rising edge of its phase, not 44 ps after it. Fix: the bench subtracts the measured skew, and the aperture is measured at each corner with the VCO's own edges and loads, a free-running VCO sampled by a clock that slides across its edges (-1.1, 6.6 and 38.3 ps at tt, ss_cold and ff_hot for VCO1).
- **First conversion of a run unlike the rest.** RUN1 came 465 ps after START in the first conversion from the operating point and 535 ps after it in the next, and VCO1's edges moved by 45 ps. The control's reset is released about 0.5 ns after CLR falls, and START followed CLR by 0.4 ns, so the START capture waited for the reset. Fix: START follows CLR by 1 ns in every bench, and the timing, linearity and arming runs start with a conversion that is not measured. With START 3.6 ns after CLR, VCO1's edges still came 31 ps earlier than in the first conversion, which points to VCO1's gate line recovering from the conversion before. Open.

- **Wrap pairs still missed at ff_hot, and at tt once.** Two causes, seen in the linearity bench's readings. The vernier gives PD1 an aperture of 32 ps at ff_hot, but the channel's own conversions flip about 30 ps later than that predicts, so every pair sat early. And VCO1's edges after a PD1 sample come about 30 ps late, because the comparators kick back onto the phases: wraps placed from edges after the sample of a short conversion were late by that much, which moved one pair off its wrap at tt and four at ff_hot. Fix: the eight judged intervals run first and bracket two wraps in the channel's own readings, a long conversion after them gives VCO1's edges with every wrap before its STOP, and the predicted wraps are shifted onto the brackets before the pairs run. Every conversion is read a fixed number of phase steps after STOP, so the time that VCO1's gate line has to recover before each START is the same.
- **Arming bench counted every SYNC as late.** Its bounds of 5 and 6 phase steps were applied to SYNC - PDCLK1, which also holds the SYNC path's gate, flip-flop and bus, about 5.3 steps at tt. The bench also stopped when a SYNC came after its read, 1.4 ns after STOP. Fix: the armed edge is taken as SYNC - STOPOUT0, since both leave through the same cells, less the sample delay from STOP; the read comes 3 ns after STOP and a missing SYNC counts as late.
- **The planted wide-switch fault gave no LSB.** With the fast chain at the wide-mode current in fine mode, fewer than two code edges fell in the fine window, and the bench stopped instead of printing a failing LSB. Fix: a window shorter than three codes is widened, and a window with fewer than two edges gives a lower bound of the code width. Widening about the window's centre took in a residue below the first stage at ss_cold, whose code was out of order, so the window is widened upwards only. At ss_cold a near tie at the end of a stair then made one point read the next code, and the bench stopped on that blip, as it did for the channel's own amplifier at 1.9 V. The bench now leaves a one-code blip out of the LSB and prints how many it left out; any larger step against the code's direction still stops it.
- **EN-low current read 7 % high from meas integ.** Taken over to a plain deck, the leak bench's mean supply current from 100 ns to 1 us came out 0.0792 uA at tt with `meas integ`, against 0.0738 uA from the trapezoid of the same run's samples. The channel's supply current alternates by about 11 uA from one 1 ns time step to the next, the ringing of the trapezoidal integration, around a mean under 0.1 uA, so the partial step at 100 ns alone moves the mean by several percent, and `meas integ` takes that step otherwise. Fix: the deck takes the trapezoid of the samples with the current at 100 ns interpolated between its neighbours, as the earlier Python bench did. Open: where 100 ns falls within a time step still moves the figure by about 3 %.
- **First VCO1 period not measured at ss_cold.** The wake deck took the steady period from the third and fifth rising edges of phase 1 within 6 ns of START, but at ss_cold, with a period of about 1.13 ns, only four come in that time, so the measure of the fifth failed and the whole run with it. Fix: where the fifth edge comes after 6 ns, the steady period is taken from the second and fourth edges, as the Python bench did.
- **Late crossings read before PD2 had decided.** The amplifier bench read each point a fixed margin after the slow edge reached the last detecting stage, but the last grants and the backstop come two slow stages later. Once the window reached stage 6, the points that crossed over on stage 6 and later gave no PD2 decision before the read, at tt and at ss_cold (tda_fine, schematic). Fix: the read time counts the backstop from stage 11.

- **Stairs predicted from the setup run missed the channel's stairs.** The amplifier bench's setup run times every stage from one edge pair whose edges never meet. Points placed on its stage edges at tt fired the stage below at the low end of the window: the channel's stair of stage 3 ends at about 82 ps of residue where the setup run's edges end it near 50 ps, and its codes are 16.9 ps wide (dense sweep of commit 246d6b1) against about 17.9 ps between the setup run's edges. In the surrounded points of this revision, each detector fires once the fast edge trails its slow edge by less than about 26 ps at the chains' falling outputs (stages 3 to 7, tt), so a point's own stage edges can't place its stair either. Fix: the stage edges are shifted so that each of the two placement points lies on the stair of the stage it fired, the points of every stair are checked for their stage and code, and the code edges are taken midway between the points of neighbouring stairs, or from a dense sweep where a stair fails. Open: with points at a third and two thirds of each predicted stair, the edges follow the prediction within a third of a stair, and points a sixth from the predicted edges failed on most stairs at tt. In wide mode, with one point a stair, the predicted stairs are 141.9, 18.7 and 88.6 ps at tt against 118.5, 67.0 and 79.9 ps in the dense sweep of commit 246d6b1, because the setup run does not place the uneven first stages, so the wide LSB of 83.0 ps (against 88.5 ps) is not yet a measurement. The prediction needs edges that meet at each stage, as in the channel.

## Simulation

- **A 40 ps time step gave non-monotonic stairs.** The residues of the sweep came out unevenly spaced and codes skipped. Fix: 20 ps, with KLU, which runs the channel 3.6 times faster than the default solver at 10 ps.

- **Sign-off took 70 minutes on 8 cores.** Every amplifier bench ran a 138 ns vernier of VCO2 and its detectors only to print where PD2 decides, swept 4.5 points a code, the jitter deck stepped its 4 ns transient at 1 ps, the linearity bench ran its vernier for 90 clock cycles, and the channel benches read 12 ns after STOP. Fix: the amplifier benches measure VCO2's step from its own edges in the sweep (alpha) and drop the vernier, the fine sweep takes 3.7 points a code, the jitter transient steps at 5 ps (0.46 LSB either way at tt), the vernier runs 50 cycles and reads come 10 ns after STOP. One amplifier run at one corner fell from 12.6 to about 7.5 minutes with eight runs side by side. With 3.5 points a code the mean code width moved by up to one point spacing over the number of codes in the window, about 7 % at tt (17.8 ps against 19.1 ps at 4.5 points).
- **A 40 ps step cap moved the amplifier's range by 5 %.** With ORATA_TSTEP=40p the tda_fine setup gave 2.20 steps of range against 2.09 at 20 ps, and one channel conversion at 50 ps read a different phase near a wrap. The cap stays at 20 ps, which holds about 55 time points a nanosecond in the channel.
- **Sweep too sparse for the channel's codes.** With PD1's aperture from a train of 25 STOPs (-8.1 ps at tt), the amplifier bench's codes at tt came out 15.3 ps wide against ts - tf = 19.1 ps, so its 3.7 points a ts - tf gave 2.99 points a code and the bench stopped on its own density check. Fix: 4.5 points a ts - tf in fine mode as in wide mode, and the train stays at 50 STOPs.
- **Amplifier bench over its time limit in CI.** With VCO1, the control's slices and a 75 ns train of STOPs for PD1's aperture in the amplifier bench, its setup run took about 9 minutes and its sweep over 16 minutes with eight ngspice runs side by side, so the sign-off run stopped it at its 25 minutes before the sweep wrote its data, at every corner and sample (clean-clone CI run of commit de38817, stopped after 47 minutes). A train of 25 STOPs moved the aperture at tt by 8.6 ps against 50, so the train stays at 50. Fix: the amplifier benches have 60 minutes and linearity 100. The time goes into the transients: under the sign-off's simulator settings ngspice reads the channel's 4,600 transistors in about 14 s and finds its operating point in about 66 s (one core, tt).
- **Sign-off stopped at the CI's 7,200 s.** The CI run of commit b47ce86 spent 6,200 s on the sign-off's rows and was stopped at 7,200 s during the planted fault, which ran the amplifier bench again at three corners. Every one of the twenty amplifier runs (three corners, ten mismatch samples, four supply points, three wide) carried a 75 ns train of STOPs through the whole amplifier deck of about 1,900 transistors for PD1's aperture. Fix: the aperture comes from the vernier deck of VCO1 and PD1 (about 450 transistors) clocked through the control's own STOP-to-PDCLK1 cells, at a 10 ps step (0.4 ps from 5 ps at tt); the setup run keeps the single STOP whose kickback places the armed edge; the seven slices that are never armed lose their flip-flops, whose clocks stay low; the fault is aimed at a gain deck (tda_gain) of a few minutes; and the fine LSB at the two supply crossings is `make supply`. The clean-clone CI of commit 0338fc3 then took 5,101 s.
- **Mode switched during a run: the mirror had not settled.** A gain deck that switched RANGE 6.5 ns before its wide-mode edge pair, during CLR, gave a slow stage of 178.9 ps against 151.3 ps in fine mode, and G = 1.87 at tt; with RANGE static from the start the slow stage is 151.3 ps in both modes and G = 2.00. Fix: the gain deck holds two amplifiers, one a mode. RANGE is a static setting of the channel and is documented as such.
- **Sweep points read before PD2 had decided at ss_cold.** Each point was read 0.7 ns plus 16 slow stages after its armed edge, but at ss_cold a crossover at stage 7 clocks PD2 only 4.27 ns after STOPOUT0, and PD2 needs about 0.3 ns more, so the last points of the window read PD2's previous state. The fine LSB at ss_cold was 24.6 ps that way; with every read timed from the slow chain's backstop, 12 stages on, plus 0.8 ns, and a point whose PD2 clock comes less than 0.4 ns before its read counted as having no code, it is 19.7 ps (signoff sim of this revision). A residue beyond the amplifier's range, which reaches neither a detector nor the backstop in time, now stops the bench with its reason instead of a missing-crossing error.
- **The sweep's residues miss part of the window at ss_cold and ff_hot.** Each point places STOP for a planned residue from the armed edge of the setup run, but the residues that SYNC and STOPOUT0 then give lie 26 to 31 ps under the plan at ss_cold, 3 to 6 ps under at tt and 10 to 13 ps over at ff_hot (signoff sim runs of this revision at each corner). So at ss_cold the sweep stops at 1.33 phase steps against the window's 1.5, and at ff_hot it starts at 0.62 against 0.5, and the fine LSB, the stages and alpha there come from the stairs inside the part covered. Fix: a run of two points at the window's ends measures the offset at each corner before the sweep, and the sweep is placed with it. The offset is -1.4, -28.0 and 13.6 ps at tt, ss_cold and ff_hot, and the window now uses stages 3 to 8 at each (signoff sim of tda_fine at each corner, with the VCO2 change below).
- **A fine code missing at tt.** In the clean-clone CI of commit 0338fc3, stages 3 and 4 of the amplifier both read code 7 and stage 5 read 9. The stairs themselves are regular (STOP2 - START2 steps by 142 to 169 ps), but at stage 4 PD2 samples VCO2 within about 12 ps of one of its edges: in a run whose points were 0.5 ns shorter, alpha was 1.0067 against 1.0137 and stage 4 read 8. Fix, in two steps. VCO2's leg was raised to Is/3 plus 1.5 %, which brought alpha to 1.001 at tt and 0.986 at ff_hot against 1.014 and 0.998, and the missing code at tt went. At ss_cold the same change put PD2's sample on a flip point: stage 4 read 7 and 8 in turn, codes of 11 ps stopped the bench, and stage 7 read the code of stage 6. PD2 flips about 30 ps after the mid-rail crossing of a VCO2 edge at its clock, and at ss_cold the window's stairs are about 4 % shorter than VCO2's step, so the sample drifts by 0.04 step a stair. The two inverters that held START2 back were then removed, which moves the sample about 0.4 step. No code is missing at the three corners, and alpha is 1.002, 1.014 and 0.984 (signoff sim of tda_fine at each corner). Open: at ss_cold with 1.9 V alpha is 1.023, and PD2 again samples next to its flip points, so one code is missing and the fine LSB is 50.6 ps (`make supply` on commit 6cb03cb). PD2's sample must be set half a VCO2 step from its flip points by a delay that tracks VCO2's step, not by standard cells.
- **A wide third stair.** With the sweep placed on the whole window, the stair of stage 3 is 48 ps wide at ss_cold against 17 to 22 ps for stages 4 to 8, and at tt and ff_hot the first stair in the window is also wider than the rest (tda_fine at each corner). The first stages after the chains' input cells are still uneven. The fine LSB at ss_cold, the mean over the window, rose from 19.7 ps to 25.8 ps. Not fixed: moving the window one stage on costs about 0.17 phase step of range, which ff_hot does not have to spare.
- **Wide mode uses stage 2 alone.** With G = 2 the channel's residues of 0.5 to 1.5 phase steps cross over on stage 2 at every corner, so a wide code spans 0.8 to 1.3 phase steps and the wide LSB was 132.8 ps at tt and 171.5 ps at ss_cold against 120 ps (CI of commit 0338fc3), with one code missing at tt. With START2 straight to its buffer and the sweep placed from its measured offset (above), no wide code is missing and the wide LSB is 88.5, 114.0 and 63.7 ps at tt, ss_cold and ff_hot, 110.6 ps at ss_cold with 1.9 V and 42.8 ps at ff_hot with 1.7 V (signoff sim of tda_wide). Those rows are met, but the channel's residues still cross over on stage 2 alone, and a wide residue offset of its own onto the regular stages is not in.
- **The amplifier's gain moves with the supply.** G is 7.10 fine and 1.81 wide at ss_cold with 1.9 V and 9.44 and 2.47 at ff_hot with 1.7 V, since ts and tf move by different fractions with the supply (doc/crossings.md). With the resistors and capacitors crossed against the process, G is 9.90 and 2.47 at ss with them low and 6.92 and 1.75 at ff with them high (bench/crossings/passives.toml). The figures fit a stage delay with a part that does not depend on the current, which makes G grow with the bias current against the process, so the mirror ratio set at the three locked corners holds G only where the current and the process move together; no run has split the delay into its two parts yet. Not fixed.

## Bias

- **Start-up node stuck at mid-rail.** The keeper (l = 4, about 2 uA) outpulled the sense device (w = 2), so IOUT drifted at 95 uA. Fix: keeper l = 16 (0.7 uA) and sense w = 4 (3.0 uA).
- **Start-up delayed by about 10 ns.** The keeper gate was on the inverted enable, and its long channel coupled the start-up node to -0.15 V at the EN edge. Fix: keeper gate at VSS with a short switch in series.
- **False operating point at ss_cold.** Pulling the PMOS gates to the core NMOS gate settled both at 0.59 V with IOUT at 5.9 uA. Fix: the start-up pull goes to VSS through a device gated by EN.
- **Supply sensitivity of 23 to 26 %/V.** DIBL of the leg devices is multiplied by 1/(I R). Fix: a wide lvt cascode on the legs and 0.7 um output PMOS, giving 9.2 %/V. A narrow cascode starved the legs to 40 mV and IOUT fell by 40 %.
- **Mismatch sigma of 10.7 %** from the two core PMOS. Fix: 10 uA a branch and l = 0.7 um, giving 4.7 % in 100 samples.
- **About 1 uA for microseconds after EN fell.** The floating leg drains coupled to -0.17 V and opened the cascode. The first EN-low check measured only before the block had ever run. Fix: a clamp on the leg drains, and the check now also measures after a shutdown.
- **NB diodes that fed nothing.** Four diode units took 32 uA on NB, of which the amplifier mirrors one unit. Fix: two output units (10 uA at tt) into one reference diode, so NB keeps its voltage and current density.
- **READY timer charged by the start-up kick.** A unit on the PMOS gate line charging the timer capacitor passed its threshold 3.7 ns after EN at tt, because the kick pulls that line near VSS. Fix: a switch gated by the kick node holds the unit off until the kick has ended. With an 8.5 um square MIM capacitor READY comes 23.2 ns after EN at tt, 36.0 ns at ss_cold and 14.7 ns at ff_hot (char/bias_ready.sp); with a 9 um one it was 40.2 ns at ss_cold.
- **Lines not settled to 0.1 % by READY.** NB overshoots by 9.5 % 10 ns after EN and settles within 0.1 % about 55 ns after EN at tt. The currents of the amplifier's lines (nbv, nbs, nbc, nbf) stay 0.1 to 0.2 % above their final value until 80 to 124 ns after EN at tt and 111 to 116 ns at ss_cold (char/bias_ready.sp, schematic). Open: the bias's start-up overshoot and the lines' slow tail must both go before READY can mean 0.1 % within 40 ns.
- **First conversion after EN 9 codes off at tt.** The wake deck at tt on commit d4987f4 (START 10 ns after EN for EARLY, one NB diode) gives READY at 23.3 ns, EARLY for the early START and none at READY, but the first code at 56 ns is 9 codes below the settled one, and NB reaches its 1 % band 47.1 ns after EN against 24.1 ns before. Open: not yet separated between the early conversion, which runs VCO1 while the lines start, and the single NB diode.

## Phase detector

- **Decisions at 1 mV repeated the previous one.** A NAND latch straight on the comparator's internal outputs loaded them by its stored state, which gave over 0.5 mV of hysteresis. Fix: an isolating inverter on each internal output.
- **A NAND set-reset latch was too slow.** Both outputs were valid only 268 ps after CLK at tt and 400 ps at ss_cold. Fix: Q and QB are driven by the set and reset inverters, with a weak cross-coupled pair that holds them through precharge (197 and 312 ps).
- **800 nA of leakage at ff_hot.** Minimum-length PMOS leaks about 83 nA/um there. Fix: high-threshold PMOS on every device that blocks the full supply while CLK is low (2.3 nA). The high-threshold keeper at 0.42 x 0.5 um still leaked 47 nA at ss_cold in the kit's models, so it is 0.35 um long.
- **Dropping the precharge of the input-pair drains** was faster, but 1 mV decisions at ss_cold then followed the previous one. Fix: that precharge is kept.
- **A wide tail looked faster only because it slowed the clock.** With 20 um tails the CLK edge took 450 ps, which timing from CLK at 50 % hid. Fix: a 5 um low-threshold tail.
- **No decision at all within 4 ps of a boundary at ss_cold.** PD1 samples phases that swing rail to rail. When a phase edge passed while the latch regenerated, the input device of the winning side turned off, its drain floated at 0.65 V, and out_p and out_n stalled at 0.65 and 1.45 V: for offsets within a 4 ps band DEC had not risen 2 ns after the clock, and 2 ps either side it took over 1 ns (char/pd_boundary.sp at ss_cold). Wider cross-coupled PMOS (1.5 um) moved the band without narrowing it. Fix: an NMOS shorts the two input drains about 60 ps after the clock, so the latch regenerates through whichever input device is on. The slowest decision is now 654 ps at 1 ps from the flip and 750 ps at 0.05 ps at ss_cold, against 416 ps far from it, which is 70 ps slower than before.

## Layout

- **Chain nodes carried more wiring than device load.** The first slice drew both sides of the delay cell side by side on one channel, so each output ran across the cell and on into the next input, and the li1 wires crossed a channel of eight tracks. Each chain node carried 8.1 to 8.4 fF of wiring, and a stage took 350 ps against 138 ps on the schematic (make layout-delay on commit 99d92c7). Fix, in part: side B mirrored above side A, every other slice flipped so that each output runs straight into the next input, and the OUTN and OUTP straps 1.15 um apart (5.9 fF and 309 ps, commit 4ce9b67). With the nearest tracks moved onto the gate pads it is 5.6 fF and 299 ps (commit f663471). The dense cell, with both keepers on one diffusion under the VDD rail, brings it to 2.0 fF and 185.9 ps (commit a8118ca). Open: the aim of 172 ps (Amplifier core layout, Not drawn yet).
- **Bias line kicked by the hold edge.** In the dense cell the NB strap ran 0.46 um beside the HOLD strap over most of the cell's height, 3.7 fF of NB to HOLD in the chain. The HOLD edge at 1 ns pulled NB down, and at 2.9 ns it was still 6.6 mV under the schematic's, so the stage took 205.8 ps (make layout-delay on commit 0d8c298). A trial with the HOLD track of the n row moved to 1.1 um from the NB track gave 211.6 ps the same way. Fix: the VSS strap stands between the NB strap and the hold straps, and the HOLD track stays at the hold pads (1.3 fF, NB within 0.6 mV and 198.5 ps, commit d77bad4).
- **First DRC run.** Magic found the nwell short of 0.18 um around the n tap where both met the cell's side, and KLayout found mcons half off li1 where a wire stopped at the contact's centre. Fix: the nwell reaches past the sides, and each wire runs through its contact.
- **First DRC run of the line array.** The drain column of a string on the lowest track stopped at the top of the pad's licon (li.5), the met2 strap's via landings on the highest track stood 0.13 um from the next VSS rail (m1.2), and in the dummy rows the pad's licon stood 0.23 um from the next row's p tap (licon.9 with psdm.5a). Fix: the drain column runs 0.08 um past the pad's licon, and the line rows and dummy rows are 10 and 20 nm taller (orata_tda_lines, commit 3823513).
- **Implant short of the taps at the cells' sides.** The VSS taps of the delay cell, slice and chain, both taps of the probe and the rails of the line array ran to the cells' sides, where their implant stopped too, so each cell alone broke nsd.5a or psd.5a (0.125 um of implant around diffusion or tap): 32 edges in the five cells (layout/implants.py on the layout of commit 5c03955). The kit's KLayout deck here has no such rule, so the sign-off's DRC passed them. Fix: every tap ends 0.135 um inside the sides, half of difftap.3, and `make implants` holds both rules on each cell (commit 53031a1).
- **A channel run ended by the out-of-memory killer.** In the clean-clone CI of commit c205af9, linearity's spread run at ss_cold (4.1 GB) was killed by the kernel while eight sign-off runs and a gain run at a supply crossing went side by side on 24 GB, so code_error, monotonic and fine_lsb_channel have no value at ss_cold. Cause: each channel run keeps its saved nodes in memory, and wake_ramp (3.4 GB) and linearity (up to 4.1 GB) now overlap. Not mended: the runs must save fewer nodes, and nothing else may run beside a sign-off. `make cpu` now counts a run that never finished at its planned length instead of stopping.
- **Again out of memory, with the window bench.** In the clean-clone CI of commit 0275c75 the window bench's channel run at ss_cold (3.3 GB) was killed while the other two window runs, two wake_ramp runs, two wide-mode amplifier runs and an arming run went side by side, with nothing beside the CI, so window_late and window_early had no value there. Fix: `make signoff` runs six benches at a time. The run at ss_cold alone gave no LATE and no early conversion (signoff sim of that commit).
- **CI past its 7,200 s.** The clean-clone CI of commit 0275c75 took 10,874 s. Seven mismatch samples hung for their whole time-out (below), and the window sweep, the supply ramp and the wide rows at the supply crossings took about 11,600 s of one core. Fix: those rows and later the arming sweep run in `make review` and `make supply` (doc/review.md), the sign-off runs eight benches at a time over a swap file, each run parses only the kit cells that it uses, and the wake bench needs no calibration where both codes read the same coarse count.
- **The faults check ran the whole sign-off again.** In the clean-clone CI of commit 5083732 the rows took 7,043 s, and then the faults check began the whole sign-off a second time on a clean copy. Cause: the 8 GB swap file that .ci/run had placed in build/ took the tree past 3 GB. Above that size the check copies a built file over 1 MB only if the run reads it, so it checked the fault's row again on a clean copy. Fix: the swap file lies in /var/tmp.
- **make cpu stopped on a rewritten file.** On the same CI `make cpu` could not price linearity's placement run, since every run of a job wrote its kit cells to one file and the later runs had rewritten it with other cells. Fix: each run has its own file of kit cells.
- **The energy deck four times slower past 50 ns.** The transmission line that times STOP 50 ns after START set breakpoints that held the step near 4.5 ps once its delay had passed, 220 time points a ns against 50 before, so the deck took 1,540 s and was the last job of the sign-off but one. Fix: rel and abs of the line at 1000, with which a run of the deck to 58 ns keeps 50 points a ns throughout.
- **The gain deck without KLU.** bench/tda_gain.sp, two amplifiers with VCO1 and VCO2 (5,320 transistors), ran on ngspice's default solver and took 430 to 510 s a corner, most of it in the operating point, in the sign-off and again in the planted fault. Fix: .options klu, as in the other channel decks.
- **Setup runs of seven mismatch samples never finished.** In the same CI the setup run of samples 3, 4, 5, 7 and 8 and the placement run of samples 2 and 10 of tda_fine ran into the 60-minute time-out. Each setup log ends with gmin and source stepping failed and ngspice's transient operating point started. Cause: under the compatibility mode that the sign-off sets (hsa), the operating point of these samples does not converge within ngspice's 100 iterations a Newton pass, and the transient operating point that follows ran for over an hour; without that mode the same deck converged at once. Fix: every command bench's deck sets itl1=1000, with which the operating points of samples 2, 3 and 4 converged at once or by true gmin stepping.
- **Top of the window flagged ERR at ss_cold.** With the window moved onto stages 3 to 9 at ss_cold, the two linearity conversions just past a PD1 boundary read a fine count of 16 against the calibration's N_MAX of 14 and N_TH of 15, so the code assembly flags them ERR (clean-clone CI of commit 0275c75). Cause: the calibration still places the residue window from 5.5 phase steps, the replica's path and PD1's aperture on a vernier, not from the channel's own window top. Not mended (calibration_frame).
- **Setup runs of four mismatch samples never finished.** The amplifier bench's setup run, a 21 ns transient that takes about 2 minutes at tt, had not finished after 60 minutes in samples 2, 6, 7 and 8 of tda_fine (clean-clone CI of commit c205af9), so those samples give no figure and cost a whole time-out each. The same operating point as in the seven samples above, and the same fix.
- **Linearity's pairs off the wraps at ff_hot.** At ff_hot the pair 2.5 LSB apart meant to straddle the wrap at 1,620.5 ps read coarse 14 on both sides (clean-clone CI of commit c205af9): the wraps that the calibration places from PD1's boundaries lie off the channel's at that corner. Not mended.
- **Wide LSB from predicted stairs.** With one point a stair in wide mode, the code edges are the predicted stair edges that the points confirm, and the setup run's prediction misses the uneven first stages, so tda_wide gives 192.2 ps at ss_cold and 37.8 ps at ff_hot (clean-clone CI of commit c205af9). Not mended: wide mode needs either two points a stair or the dense sweep until the prediction holds on the first stages.
- **VCO1's first period 10 % long on phase 0.** The wake deck measured phase 1 alone, whose first period is about -4 %; measured on all eight phases, phase 0's first period was 9.87, 9.85 and 9.53 % longer than the steady one at tt, ss_cold and ff_hot, and phase 1's -3.9, -3.5 and -3.9 % (signoff sim of wake on commit 28c5491, schematic). Cause: stage 0 is held with OUTP low and OUTN high. On release its OUTP rises at once through its pull-up, but its OUTN falls only once the cell's hold inverter has turned the tail on and the tail has emptied the charge it took while held, 130 ps later at tt; in the running ring both outputs of a stage cross within 20 ps. Phase 0's first edge came about one phase step ahead of the others. A held driver cell that made HOLD fall slowly gave 11.5 % at tt, since OUTN still waits for the tail. Holding p0 low with an ideal gate for 0 to 350 ps after RUN gave 10.6 % at 0 ps, 0.8 % at 250 ps and -2.8 % at 350 ps (VCO1 alone on the amplifier's mirror in a copy of char/vco_period.sp, the gate driven by a source, tt). Fix: a replica cell held and released with stage 0, with its inputs and loads, keeps p0 low through a 0.42 um NMOS until its own OUTN falls. A first cut gave every other ring node an equal drain: the worst phase was then 2.08, 1.82 and 2.02 % at tt, ss_cold and ff_hot (signoff sim of wake), but VCO1's period grew by 4.0, 4.4 and 3.6 %, and since the armed edge lies seven phase steps after PD1's reading, the residue window moved up by 26 to 39 ps: at ss_cold fine_range fell to 1.40 steps (tda_fine) and five conversions of the window bench set LATE (signoff sim of each). The equal drains were removed, so p0 alone carries the drain and the phase steps of the running ring spread by 5.0, 7.9 and 3.2 ps at tt, ss_cold and ff_hot, against 0.4 ps in VCO2 (char/vco_period.sp; pending vco1_steps). VCO2 keeps the plain release, since alpha needs its nodes to carry what a chain node carries; its phase 0 runs 18.7, 16.3 and 17.2 % long in its first period at tt, ss_cold and ff_hot (char/vco_period.sp, schematic; pending vco2_first_period).
- **PD1's boundary run locked at ss_cold.** With VCO1's start release (commit f0209c9) linearity gave no value at ss_cold: boundary 7 never flipped (clean-clone CI of that commit). Cause: the run's clock period was 1.618 times VCO1's period from the setup run, 0.007 from 13/8, and the clock pulled VCO1 onto 13 periods in 8 clocks, so the VCO period swung from 974 to 1,043 ps and the clock met each phase in eight groups of 12 ps, the last ending 71 ps after the edge, where boundary 7 flips. The old ring, 0.6 % faster, stayed off the lock. Fix: the share is 0.646, midway between 5/8 and 2/3; the boundary decks of that CI rerun with it give one flip on every boundary at tt, ss_cold and ff_hot, with clock edges over the whole +-1.5 steps, and linearity at ss_cold gives 0.39 LSB of code error, a smallest step of 2 LSB and a channel LSB of 21.7 ps (signoff sim on commit fc8e83b).
