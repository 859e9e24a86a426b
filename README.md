# ORATA

ORATA is one channel of a SPAD lidar line receiver on SKY130: a two-stage time-to-digital converter in reverse-start mode. The first photon edge on START starts a gated ring oscillator (VCO1), and the laser sync on STOP ends the coarse count. The residue between STOP and a chosen VCO1 edge is amplified by a crossover time-difference amplifier and counted by a second ring oscillator (VCO2) built from the same delay cell. EN wakes the channel for one shot and READY marks the earliest START. EN low turns the bias off and stops both rings while the raw outputs hold until CLR; nothing pulls the mirror's lines to a rail, so they discharge through their own diodes and the legs still conduct for a time after EN falls (no_bias_path in `signoff/pending`).

```
EN ──► orata_bias (I ∝ T/R) ──► NB, READY ──► mirror line pa: slow (Is), fast (If), VCO2 legs    line pb: VCO1, SYNC-side, wide legs
START ─(2 kΩ)─► orata_ctrl ─► RUN1 ─► orata_vco (VCO1) ─► PH0..PH7 ─► banks A/B (10 b), PD1 (4 x orata_pd) ─► P1, DEC
STOP ──► orata_ctrl ─► PDCLK1 ─► PD1;  once all four DEC: arm phase P1 + 7 through a clock-gate latch ─► SYNC;  same slice ─► STOPOUT0
STOPOUT0 ─► replica (6 cells) ─► slow chain: input cell, 9 stages, 2 grant cells (12 cells at Is) ─┐ first stage where fast leads ─► STOP2
SYNC ─► SYNC-side cell ────────► fast chain: input cell, 9 stages (11 cells with the SYNC-side cell) ─┘ stage-0 replica ─► START2
START2 ─► orata_vco2 (VCO2, step ts) ─► banks A/B (3 b), PD2 (4 x orata_pd, clocked by STOP2) ─► P2
raw C1A C1B P1 C2A C2B P2 DONE HIT OVF READY EARLY LATE ─► code assembly: CODE = K·E1 + (N_MAX − F2)
```

## Results

All figures are from the transistor schematics, with a 2.0 fF wire load on every delay-cell output (the wiring of the drawn chain slice, `make layout-delay`), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Only the amplifier's delay cell, chain slice and NMOS line-diode array are drawn (doc/layout.md), so no figure comes from an extracted layout yet. Rows still open stand in `signoff/pending` with their reason.

Every figure in the table is from the clean-clone CI of commit 4931bfc (schematic), each the same as in that of commit 238fd84, except the rows judged outside CI by `make review` and `make supply` (doc/review.md): arming and the window come from `signoff sim` of each bench at each corner on commit f0209c9, whose circuits are this revision's, and the supply ramp and the supply crossings from the clean-clone CI of commit 0275c75, before VCO1's start release. The energy's three parts are EN to READY, START to DONE and DONE to EN low.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 16.6 | 20.8 | 13.9 | tda_fine | met |
| Residue range, fine mode | at least 1.5 steps | 1.87 | 1.65 | 1.93 | tda_fine | met |
| Missing codes in the fine window | none | 0 | 0 | 0 | tda_fine | met |
| VCO2 step over stair (alpha) | 0.98 to 1.02 | 0.990 | 0.967 | 0.975 | tda_fine | open at ss_cold and ff_hot |
| Amplifier gain ts/(ts - tf), fine | 7.6 to 8.4 | 7.73 | 7.94 | 7.96 | tda_gain | met |
| Amplifier gain, wide | 1.9 to 2.1 | 2.00 | 1.93 | 2.26 | tda_gain | open at ff_hot |
| Wide LSB | 40 to 120 ps | 61.8 | 85.8 | 30.5 | tda_wide | open at ff_hot |
| Wide range | at least 1.5 steps | 5.42 | 5.17 | 4.88 | tda_wide | met |
| Wide LSB at ss_cold 1.9 V and ff_hot 1.7 V | 40 to 120 ps |  | no value | 26.8 | tda_wide (make supply) | open |
| Conversions with LATE, STOP in 5 ps steps through a PD1 boundary | none | 0 | 0 | 0 | window (make review) | met |
| Conversions crossing over before stage 1, same sweep | none | 0 | 0 | 0 | window (make review) | met |
| Detecting stages that the window uses in the channel | 1 to 9 | 1 to 7 | 3 to 9 | 1 to 6 | window (make review) | met |
| Code error after trim | at most 2 LSB | 0.46 | 0.39 | 0.43 | linearity | met |
| Smallest step across the eight wraps | at least 0.5 LSB | 2 | 2 | 2 | linearity | met |
| Channel LSB, phase step over the trimmed gain | 10 to 30 ps | 16.4 | 21.7 | 12.5 | linearity | met |
| First valid conversion after EN | at most 100 ns | 80.2 | 82.2 | 79.2 | wake | met |
| First VCO1 period against steady, worst of the eight phases | -5 to 5 % | 2.05 | 1.81 | 1.96 | wake | met |
| NB within 0.7 mV of its level at 55 ns, 1 ns before START, from EN (row bias_settle) | at most 100 ns | 47.3 | 24.5 | 41.5 | wake | met |
| READY after EN | at most 40 ns | 23.3 | 36.3 | 14.8 | wake | met |
| EARLY for a START 10 ns after EN, none at READY | flag | yes | yes | yes | wake | met |
| READY after a 100 ns supply ramp with EN high | at most 40 ns | 30.5 | 54.1 | 10.1 | wake_ramp (make review) | open at ss_cold |
| Late and wrong SYNCs, STOP within 10 ps of a PD1 flip in 1 ps steps | none | 0, 0 | 0, 0 | 0, 0 | arming (make review) | met |
| Energy of one shot with a 50 ns interval, EN up to EN down | at most 100 pJ | 120.7 (18.6, 98.4, 3.7) |  |  | energy | open |
| Current with EN low, the larger of the means from the operating point with EN low (100 to 290 ns) and after a conversion (450 to 700 ns, about 90 to 340 ns after EN falls at DONE) | 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 2.49 | 0.93 | 4.10 | leak | open at tt and ss_cold |
| Single-shot jitter, estimate from .noise | at most 0.7 LSB (stretch) | 0.56 | 0.40 | 0.69 | jitter | met (stretch) |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 12.3 to 27.4 in nine samples, no value in one |  |  | tda_fine | open |
| Residue range, 10 mismatch samples at tt | at least 1.5 steps | 1.62 to 2.15 |  |  | tda_fine | open |
| Alpha, 10 mismatch samples at tt | 0.97 to 1.03 | 0.961 to 1.019 in nine samples |  |  | tda_fine | open |
| Drawn delay cell, slice, chain and line-diode array: DRC (the sign-off's KLayout and Magic decks, and nsd.5a and psd.5a by `make implants`) and LVS | clean | | | | orata_tda_core, make implants | met |
| Planted faults caught (wide switch on; tail gate on VSS) | caught | | | | faults | met |

The amplifier bench runs the amplifier as the channel holds it: VCO1 is started for each point and frozen by its own SYNC, SYNC and STOPOUT0 come through slices of the control and their buses, and PD1 samples VCO1 at STOP. The residue is SYNC - STOPOUT0 less its value at the top of the channel's window, plus 1.5 phase steps. That top is SYNC - STOPOUT0 just past a PD1 flip, from conversions of the coarse stage (bias, VCO1, PD1 and the control) 4 ps apart, each read 21 phase steps after STOP, and it lies within 2 ps of the channel's own at each corner (864.2, 1,186.0 and 699.9 ps at tt, ss_cold and ff_hot in tda_fine against 862.6, 1,184.7 and 701.7 ps in the window bench, on commit f0209c9). The stairs are predicted from the stage edges of one setup run and shifted so that two points at the window's ends lie on the stairs of the stages they fired. The bench then places two points on each stair of the window (one in a mismatch sample and in wide mode); each must fire its stair's stage and each stair must read one code more than the one below, and a stair that fails is swept densely (dense_stairs). The window bench (`make review`, doc/review.md) converts in the whole channel with STOP stepped by 5 ps through a PD1 boundary, which it first finds on the coarse stage, so that the residue runs over both ends of the window. Every conversion must cross over at a detecting stage: LATE marks one that crossed over at none, and a fast edge that already leads at stage 0 marks one that crossed over before the first. Linearity and convert take their trim and LSB from a calibration at their own corner (doc/calibration.md) and read every conversion at DONE. The wake bench compares its first code with a settled one from the fine counts alone when both read the same coarse count, which makes the trim cancel, and from that calibration otherwise.

PD1's arm enable waits for all four comparators, and the edge armed is seven phase steps after the reading. Each slice's flip-flop takes its clock through two delay gates and a clock-gate latch that passes only while the phase is low, so an arm enable that comes early waits for the armed edge, and one that comes late gives a SYNC one VCO1 period late, which reaches the amplifier's backstop and raises LATE. The LATE flop samples STOP2 from the DONE chain, between the STOP2 of a crossover at stage 9 and that of the backstop, about 200 ps from each at tt (char/tda_late.sp). The banks have ten bits, 644 ns of full scale at ff_hot.

The channel converts intervals from a shortest one up. In single conversions of `make convert` from the operating point (signoff sim of convert on commit 2ae0791, schematic, intervals at the pins as measured in each run), the shortest interval tried that gave a valid code and each shorter one, all of which set LATE, were:

| Corner | Shortest valid | Shorter, LATE set |
|---|---|---|
| tt | 766.9 ps | 666.9, 566.9, 365.6 ps |
| ss_cold | 1,096.9 ps | 996.9, 796.9, 595.2 ps |
| ff_hot | 553.9 ps | 454.0, 351.9 ps |

The intervals were stepped by 100 ps near the limit, so the true shortest interval lies within 100 ps below each figure. The code assembly (model/orata/code.py) raises ERR for a conversion with LATE, so a shorter interval is flagged, not given a wrong code. Each valid code's interval lay within 1.2 LSB of the measured one (18.1 ps, 1.15 LSB at tt; 4.3 ps at ss_cold; 10.8 ps at ff_hot). Longer intervals tried below linearity's first wrap (1.6 ns) converted: 1,196.9 and 1,396.9 ps at ss_cold and 753.9 ps at ff_hot.

The clean-clone `.ci/run` of commit 4931bfc took 6,993 s on 8 cores, eight benches at a time with a swap file, against the 7,200 s in which a CI must end and the specification's aim of 30 minutes, and ended with SIGNOFF OPEN: all that failed stood in `signoff/pending`. The sign-off simulated 34.51 M transistor-ns (`make cpu` in that CI) against the plan's 12 M. The CI of commit 238fd84 ran the same benches to the same figures in 3,621 s, and that of commit 28da65d, which changes only the layout script's code and gives the same figures and drawn cells, in 5,999 s; in that of 4931bfc the machine counted about 53,300 s of user time on its eight cores and under 300 s stolen by its host, so the runs themselves took longer, for a cause not found.

The chains pass their edge through 12 cells (slow: input cell, nine detecting stages and two grant-timing cells) and 11 cells (fast: SYNC-side cell, input cell and nine stages).

## Commands

The sign-off command `signoff` (installed on the machine) is a tool this project needs: it runs the benches at the three corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| What | Command |
|---|---|
| The main job: convert one interval (0.1 to 250 ns) at the typical corner with that corner's calibration, print the raw outputs, the code, ERR and the interval the code stands for | `make convert INTERVAL=2.5n` |
| The same at another corner | `make convert INTERVAL=2.5n CORNER=ss_cold` |
| Simulated transistor-ns of each job of the last sign-off, against the budget of 12 M | `make cpu` |
| Every figure of tda_fine, tda_gain and linearity at tt at the 20 ps step cap and at a looser one | `make stepcap STEP=30p` |
| Unit tests, the implant check of the drawn cells, `signoff run` on every configuration, then the pending list (the project's tests) | `make test` |
| Rows too long for CI: the arming and window sweeps and the start-up from a supply ramp at each corner (doc/review.md) | `make review` |
| Both amplifier benches at ss_cold with 1.9 V and ff_hot with 1.7 V (doc/supply.md) | `make supply` |
| Draw the amplifier core's cells into build/layout | `make layout` |
| Implant enclosure of diffusion and tap (nsd.5a, psd.5a) on each drawn cell, which the kit's KLayout deck here does not check | `make implants` |
| Stage delay of the drawn chain against its schematic at tt | `make layout-delay` |
| Picture of the drawn chain (doc/plots/tda_chain_layout.png) | `make layout-plot` |

RANGE selects fine (low) or wide (high) mode and is a static setting: hold it for the whole shot. Switched 6.5 ns before an edge pair into the amplifier, its mirror had not settled and the slow stage came 18 % late in wide mode (Design failures, Simulation).

`make convert` calibrates the code at its corner from block runs (doc/calibration.md), runs the whole channel in ngspice through `signoff sim`, reads the outputs at DONE and prints the measured interval, the raw outputs, the assembled code and the interval that the code stands for. `make cpu` reads the decks and logs that a sign-off left under build/signoff (or SIGNOFF_OUT) and exits with status 3 when their sum exceeds 12 M transistor-ns; `.ci/run` runs it after the sign-off and lists such a sum as cpu_budget in `signoff/pending`. `make review` and `make supply` judge the rows of review/orata.toml, which CI leaves out because with them it would not end within 7,200 s; their results are recorded in doc/review.md and doc/supply.md. bench/crossings/passives.toml runs the gain and wake decks with the resistors and capacitors crossed against the process, by hand (doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block: orata_bias, orata_dcell (with orata_probe), orata_vco (with orata_vco2 and their ring, orata_ring), orata_pd, orata_tda_core, orata_ctrl, orata_channel |
| char/ | gm/ID and delay extraction decks behind the device sizes |
| layout/ | the gdstk script that draws the amplifier core's cells, and implants.py, the check of their implant enclosure (doc/layout.md) |
| model/orata/ | code assembly, the calibration of its trim, bench drivers, measurements and the sign-off's CPU count (the behavioural model is not written yet) |
| bench/ | plain ngspice decks run by signoff (tda_gain, jitter, wake, wake_ramp, energy, leak), channel_loads.sp, the channel with a gate on each output that the wake, wake_ramp, energy and leak decks include, and wake_post.py, which assembles the wake bench's two codes from the waves its deck writes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| review/ | the rows judged outside CI by `make review` and `make supply` |
| doc/ | design review and design failures |
| tests/ | unit tests of the code assembly, the measurements and the implant check |
