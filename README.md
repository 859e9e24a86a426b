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

All figures are from the transistor schematics (no layout is drawn yet), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Rows marked *bench* come from the project's bench functions run at each corner outside CI on the commit that added the arm completion gate (`python3 -m orata.bench NAME` with signoff's model header for that corner); rows marked *CI 0d7fe03* are from the clean-clone `.ci/run` of commit 0d7fe03 and have not been rerun since outside CI. Rows still open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 17.3 | 24.6 | 16.2 | tda_fine | bench | met (schematic) |
| Residue range, fine mode | at least 1.5 steps | 1.97 | 1.89 | 1.58 | tda_fine | bench | met (schematic) |
| Amplifier gain ts/(ts - tf), fine | 7.6 to 8.4 | 7.93 | 8.15 | 7.88 | tda_fine | bench | met (schematic) |
| VCO2 step over stair (alpha) | 0.98 to 1.02 | 1.0095 | 1.0235 | 1.0006 | tda_fine | bench | open at ss_cold |
| Stages the channel's residues use | | 3 to 7 | 3 to 8 | 4 to 9 | tda_fine | bench | |
| Fine LSB at ss_cold 1.9 V and ff_hot 1.7 V | 10 to 30 ps | | no value: codes of 27.5 ps under three sweep points | no value: range 1.14 steps | tda_fine | bench | open |
| Wide LSB | 40 to 120 ps | 88.4 | | | tda_wide | bench | met at tt (schematic) |
| Wide LSB at ss_cold 1.9 V | 40 to 120 ps | | 134.9 | | tda_wide | bench | open |
| Energy of one 50 ns shot, EN up to EN down | at most 100 pJ | 118.6 | | | energy | bench | open |
| Current with EN low, ff_hot | at most 5 uA | | | 1.59 | leak | bench | met (schematic) |
| First valid conversion after EN, ss_cold | at most 100 ns | | not valid: 5 LSB off | | wake | bench | open |
| Channel LSB, phase step over the trimmed gain | 10 to 30 ps | 17.4 | 22.9 | 16.4 | linearity | bench | met (schematic) |
| Code error after trim | at most 2 LSB | 0.39 | 0.49 | 1.18 | linearity | bench | met (schematic) |
| Smallest step across the eight wraps | at least 0.5 LSB | 2 | 2 | 2 | linearity | bench | met (schematic) |
| Fine codes a phase step, channel and amplifier bench | within 5 % | 5.64, 5.93 | 5.52, 5.67 | 5.36, 4.87 | linearity, tda_fine | bench | open at ff_hot |
| Late or early SYNCs, STOP within 10 ps of a PD1 boundary | none | 0, 0 | 4, 0 | 0, 0 | arming | bench (ff_hot: signoff sim) | open at ss_cold |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 17.4 to 31.5 in five samples, no value in five | | | tda_fine | CI 0d7fe03 | open |
| Residue range, 10 mismatch samples at tt | at least 1.5 steps | 1.19 to 2.99 | | | tda_fine | CI 0d7fe03 | open |
| Wide LSB | 40 to 120 ps | 84.4 | 78.9 | 60.6 | tda_wide | CI 0d7fe03 | met (schematic) |
| Amplifier gain, wide | 1.9 to 2.1 | 2.00 | 2.07 | 2.02 | tda_wide | CI 0d7fe03 (ts and tf) | met (schematic) |
| First VCO period against steady | at most 5 % | 0.10 | 0.80 | -0.42 | wake | CI 0d7fe03 | met (schematic) |
| Bias settled to 1 % from EN | at most 100 ns | 24.1 | 27.4 | 22.5 | wake | CI 0d7fe03 | met (schematic) |
| First valid conversion after EN | at most 100 ns | 80.4 | not valid: 5 LSB off | 79.3 | wake | CI 0d7fe03 | open at ss_cold |
| Energy of one 50 ns shot, EN up to EN down | at most 100 pJ | 117.5 | | | energy | CI 0d7fe03 | open |
| Current with EN low | at most 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 0.075 | 0.0045 | 1.55 | leak | CI 0d7fe03 | met (schematic) |
| Single-shot jitter, estimate from .noise | at most 0.7 LSB (stretch) | 0.46 | 0.32 | 0.56 | jitter | CI 0d7fe03 | met (stretch) |

The amplifier bench now runs the amplifier as the channel holds it: VCO1 is started for each point and frozen by its own SYNC, SYNC and STOPOUT0 come through slices of the control and their buses, PD1 samples VCO1 at STOP, and the residue is SYNC - STOPOUT0 less 5.5 phase steps, the copy of the STOP-to-PDCLK1 path and PD1's aperture measured at that corner. PD1's arm enable waits for all four comparators, and the edge armed is seven phase steps after the reading. The arming bench puts the armed edge 6.36 to 6.42 steps after the sample before a boundary and 7.22 to 7.37 after it at tt; at ss_cold, within 8 ps before the boundary, PD1 decides so slowly that the arm enable clocks the flip-flop itself, 1.2 steps late.

The banks have ten bits, 644 ns of full scale at ff_hot. The clean-clone CI run of commit 0d7fe03 took 3,271 s of wall time on 8 cores, against an aim of 30 minutes. With the amplifier in the channel's surroundings each amplifier run is longer: the clean-clone run of commit de38817 was stopped after 47 minutes, with every amplifier bench over its 25-minute limit, so the rows above have no CI figures for that commit.

## Commands

The sign-off command `signoff` (installed on the machine) is a tool this project needs: it runs the benches at the three corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| What | Command |
|---|---|
| Convert one interval at the typical corner, print the raw outputs and the code | `make convert INTERVAL=2.5n` |
| Unit tests, `signoff run` on every configuration, then the pending list | `make test` |

RANGE selects fine (low) or wide (high) mode and is a static setting: hold it for the whole shot. Switched 6.5 ns before a conversion, the amplifier's mirror had not settled and the slow stage came 18 % late in wide mode (Design failures, Simulation).

`make convert` runs the whole channel in ngspice through `signoff sim` and prints the measured interval, the raw outputs and the assembled code with the nominal trim. `make review` runs the arming bench at the three corners, which is too long for CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| cir/ | one SPICE subcircuit a block: orata_bias, orata_dcell (with orata_probe), orata_vco, orata_pd, orata_tda_core, orata_ctrl, orata_channel |
| char/ | gm/ID and delay extraction decks behind the device sizes |
| model/orata/ | code assembly, bench drivers and measurements (the behavioural model is not written yet) |
| bench/ | plain ngspice decks run by signoff |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
| tests/ | unit tests of the code assembly and the measurements |
