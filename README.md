# ORATA

ORATA is one channel of a SPAD lidar line receiver on SKY130: a two-stage time-to-digital converter in reverse-start mode. The first photon edge on START starts a gated ring oscillator (VCO1), and the laser sync on STOP ends the coarse count. The residue between STOP and a chosen VCO1 edge is amplified by a crossover time-difference amplifier and counted by a second ring oscillator (VCO2) built from the same delay cell. EN wakes the channel for one shot and cuts every bias path after it.

```
EN ──► orata_bias (I ∝ T/R) ──► NB ──► TDA mirror ──► NBV (VCO1, STOPOUT replica), NBS (VCO2), slow, fast and SYNC-side lines
START ─(2 kΩ)─► orata_ctrl ─► RUN1 ─► orata_vco (VCO1) ─► PH0..PH7 ─► banks A/B (10 b), PD1 (4 x orata_pd) ─► P1, DEC
STOP ──► orata_ctrl ─► PDCLK1 ─► PD1;  once all four DEC: arm phase P1 + 7 ─► SYNC;  same gate and flop ─► STOPOUT0
STOPOUT0 ─► replica (5 cells) ─► slow chain (12 x orata_dcell at Is) ─┐ first stage where fast leads ─► STOP2
SYNC ─► SYNC-side cell ────────► fast chain (12 x orata_dcell at If) ─┘ stage-0 replica ─► START2
START2 ─► orata_vco (VCO2, step ts) ─► banks A/B (3 b), PD2 (4 x orata_pd, clocked by STOP2) ─► P2
raw C1A C1B P1 C2A C2B P2 DONE HIT OVF ─► code assembly: CODE = K·E1 + (N_MAX − F2)
```

## Results

All figures are from the transistor schematics (only the amplifier chain's leaf cells and the mirror's NMOS line diodes are drawn so far, doc/layout.md), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Rows marked *CI 6cb03cb* come from the clean-clone `.ci/run` of commit 6cb03cb; the others name their run. Rows still open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 16.9 | 25.8 | 15.8 | tda_fine | CI 6cb03cb | met (schematic) |
| Residue range, fine mode | at least 1.5 steps | 2.00 | 1.95 | 1.72 | tda_fine | CI 6cb03cb | met (schematic) |
| Missing codes in the fine window | none | 0 | 0 | 0 | tda_fine | CI 6cb03cb | met (schematic) |
| VCO2 step over stair (alpha) | 0.98 to 1.02 | 1.0018 | 1.0143 | 0.9843 | tda_fine | CI 6cb03cb | met (schematic) |
| Stages the channel's residues use | | 3 to 8 | 3 to 8 | 3 to 8 | tda_fine | CI 6cb03cb | |
| Amplifier gain ts/(ts - tf), fine | 7.6 to 8.4 | 7.98 | 8.27 | 7.81 | tda_gain | CI 6cb03cb | met (schematic) |
| Amplifier gain, wide | 1.9 to 2.1 | 2.00 | 2.07 | 2.03 | tda_gain | CI 6cb03cb | met (schematic) |
| Wide LSB | 40 to 120 ps | 88.5 | 114.0 | 63.7 | tda_wide | CI 6cb03cb | met (schematic) |
| Wide range | at least 1.5 steps | 7.58 | 7.31 | 7.26 | tda_wide | CI 6cb03cb | met (schematic) |
| Channel LSB, phase step over the trimmed gain | 10 to 30 ps | 17.4 | 19.1 | 15.9 | linearity | CI 6cb03cb | met (schematic) |
| Code error after trim | at most 2 LSB | 0.39 | 5.48 | 0.45 | linearity | CI 6cb03cb | open at ss_cold |
| Smallest step across the eight wraps | at least 0.5 LSB | 2 | 3 | 2 | linearity | CI 6cb03cb | met (schematic) |
| Fine codes a phase step, channel (span_mean) and amplifier bench (codes_per_step) | within 5 % | 5.52, 6.04 | 5.95, 5.38 | 4.59, 4.98 | linearity, tda_fine | CI 6cb03cb | open: 8.6, 10.7 and 7.8 % apart |
| First VCO period against steady | at most 5 % | -0.11 | 0.41 | -0.61 | wake | CI 6cb03cb | met (schematic) |
| Bias settled to 1 % from EN | at most 100 ns | 24.1 | 27.4 | 22.4 | wake | CI 6cb03cb | met (schematic) |
| First valid conversion after EN | at most 100 ns | not valid: 9 codes off (wake on d4987f4) | not valid: 6 codes off | 79.3 | wake | CI 6cb03cb, tt on d4987f4 | open at tt and ss_cold |
| Energy of one 50 ns shot, EN up to EN down, START at READY and EN low at DONE | at most 100 pJ | 90.3 (9.7 EN to READY, 77.1 START to DONE, 3.5 DONE to EN low) | | | energy | energy at tt on 7a29849 | met (schematic), over the plan's 85 pJ |
| Current with EN low, from power-up and after a conversion with EN low at DONE | at most 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 0.081, 1.20 | | 1.66, 4.17 | leak | leak at tt and ff_hot on d4987f4 | open at tt after a conversion; ff_hot over the plan's 2.5 uA |
| Single-shot jitter, estimate from .noise with the bias and mirror lines | at most 0.7 LSB (stretch) | 0.63 | 0.49 | 0.74 | jitter | CI 6cb03cb | missed at ff_hot (stretch) |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 18.8 to 37.7 in four samples, no value in six | | | tda_fine | CI 6cb03cb | open |
| Residue range, 10 mismatch samples at tt | at least 1.5 steps | 1.09 to 2.66, no value in two | | | tda_fine | CI 6cb03cb | open |
| Alpha, 10 mismatch samples at tt | 0.97 to 1.03 | 0.957 to 0.977 in four samples | | | tda_fine | CI 6cb03cb | open |
| Wide LSB at ss_cold 1.9 V and ff_hot 1.7 V | 40 to 120 ps | | 110.6 | 42.8 | tda_wide | CI 6cb03cb | met (schematic) |
| Fine LSB at ss_cold 1.9 V and ff_hot 1.7 V | 10 to 30 ps | | 50.6, one code missing | no value: range 1.26 steps | tda_fine | `make supply` on 6cb03cb | open |
| SYNCs a period late, and other wrong SYNCs, STOP within 10 ps of a PD1 flip in 1 ps steps | none | 0, 0 | 0, 0 | 0, 0 | arming | arming on 7a29849 | met (schematic) |
| READY after EN | at most 40 ns | 23.3 | 36.0 | 14.7 | wake, char/bias_ready.sp | wake at tt on d4987f4; ss_cold and ff_hot from char/bias_ready.sp | lines not yet within 0.1 % at READY |
| READY after a 100 ns supply ramp with EN high, from the ramp's end | at most 40 ns | 30.5, conversion at READY clean | | | wake_ramp | wake_ramp at tt on d4987f4 | met at tt (schematic) |
| EARLY for a START 10 ns after EN, and none at READY | 1, 0 | 1, 0 | | | wake | wake at tt on d4987f4 | met at tt (schematic) |
| Drawn delay cell, slice, chain and line-diode array: DRC and LVS | clean | | | | orata_tda_core | CI 6cb03cb | met |
| Stage delay of the drawn chain, extracted, against the schematic | | 185.9 ps, 137.6 ps | | | layout-delay | `make layout-delay` on 8cb3f04 | open: chain currents not yet set on the extracted cells |

The amplifier bench runs the amplifier as the channel holds it: VCO1 is started for each point and frozen by its own SYNC, SYNC and STOPOUT0 come through slices of the control and their buses, PD1 samples VCO1 at STOP, and the residue is SYNC - STOPOUT0 less 5.5 phase steps, the copy of the STOP-to-PDCLK1 path and PD1's aperture, measured at that corner on a vernier of VCO1 and PD1 clocked through the control's own cells. Each point is read after the slow chain's backstop plus 0.8 ns. Two points at the window's ends are run first, and the later points are placed with the offset they measure between the planned and the actual residues (-1.4, -28.0 and 13.6 ps at tt, ss_cold and ff_hot). The stairs are predicted from the stage edges of the setup run, shifted so that the two points lie on the stairs of the stages they fired, and the bench places two points on each stair of the window (one in a mismatch sample and in wide mode). Each point must fire its stair's stage and each stair must read one code more than the one below; a stair that fails is swept densely, and the bench prints how many did (dense_stairs). PD1's arm enable waits for all four comparators, and the edge armed is seven phase steps after the reading; at ss_cold, within 8 ps before a PD1 boundary, PD1 decides so slowly that a SYNC comes a phase step late, and one of linearity's judged intervals at ss_cold, 16 ps before a boundary, reads one phase step too many in the same way.

The banks have ten bits, 644 ns of full scale at ff_hot. The clean-clone `.ci/run` of commit 6cb03cb took 5,730 s of wall time on 8 cores, 5,457 s of it in the sign-off's rows and 260 s in the planted circuit fault, against an aim of 30 minutes. Its verdicts were SIGNOFF OPEN for both configurations, orata and orata_tda_core: every row that failed stands in `signoff/pending`.

## Commands

The sign-off command `signoff` (installed on the machine) is a tool this project needs: it runs the benches at the three corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| What | Command |
|---|---|
| Convert one interval at one corner with that corner's calibration, print the raw outputs, the code and the interval it stands for | `make convert INTERVAL=2.5n CORNER=ss_cold` |
| Simulated transistor-ns of each job of the last sign-off, against the budget of 12 M | `make cpu` |
| Every figure of tda_fine, tda_gain and linearity at tt at the 20 ps step cap and at a looser one | `make stepcap STEP=30p` |
| Unit tests, `signoff run` on every configuration, then the pending list | `make test` |
| Draw the amplifier core's cells into build/layout | `make layout` |
| Stage delay of the drawn chain against its schematic at tt | `make layout-delay` |
| Picture of the drawn chain (doc/plots/tda_chain_layout.png) | `make layout-plot` |

RANGE selects fine (low) or wide (high) mode and is a static setting: hold it for the whole shot. Switched 6.5 ns before an edge pair into the amplifier, its mirror had not settled and the slow stage came 18 % late in wide mode (Design failures, Simulation).

`make convert` calibrates the code at its corner from block runs (doc/calibration.md), runs the whole channel in ngspice through `signoff sim`, reads the outputs at DONE and prints the measured interval, the raw outputs, the assembled code and the interval that the code stands for. `make cpu` reads the decks and logs that a sign-off left under build/signoff (or SIGNOFF_OUT) and fails when their sum exceeds 12 M transistor-ns; `.ci/run` runs it after the sign-off. `make review` runs the arming bench at the three corners, and `make supply` the fine amplifier bench at ss_cold with 1.9 V and ff_hot with 1.7 V (doc/supply.md); both are too long for CI. bench/crossings/passives.toml runs the gain and wake decks with the resistors and capacitors crossed against the process, by hand (doc/crossings.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block: orata_bias, orata_dcell (with orata_probe), orata_vco, orata_pd, orata_tda_core, orata_ctrl, orata_channel |
| char/ | gm/ID and delay extraction decks behind the device sizes |
| layout/ | the gdstk script that draws the amplifier core's cells (doc/layout.md) |
| model/orata/ | code assembly, the calibration of its trim, bench drivers, measurements and the sign-off's CPU count (the behavioural model is not written yet) |
| bench/ | plain ngspice decks run by signoff (tda_gain, jitter, wake, energy, leak), channel_loads.sp, the channel with a gate on each output that the wake, energy and leak decks include, and wake_post.py, which assembles the wake bench's two codes from the waves its deck writes |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests of the code assembly and the measurements |
