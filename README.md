# ORATA

ORATA is one channel of a SPAD lidar line receiver on SKY130: a two-stage time-to-digital converter in reverse-start mode. The first photon edge on START starts a gated ring oscillator (VCO1), and the laser sync on STOP ends the coarse count. The residue between STOP and a chosen VCO1 edge is amplified by a crossover time-difference amplifier and counted by a second ring oscillator (VCO2) built from the same delay cell. EN wakes the channel for one shot and cuts every bias path after it.

```
EN ──► orata_bias (I ∝ T/R) ──► NB ──► TDA mirror ──► NBV (VCO1, STOPOUT replica), NBS (VCO2), slow, fast and SYNC-side lines
START ─(2 kΩ)─► orata_ctrl ─► RUN1 ─► orata_vco (VCO1) ─► PH0..PH7 ─► banks A/B (9 b), PD1 (4 x orata_pd) ─► P1
STOP ──► orata_ctrl ─► PDCLK1 ─► PD1;  arm phase P1 + 6 ─► SYNC;  same gate and flop ─► STOPOUT0
STOPOUT0 ─► replica (4.95 Tφ) ─► slow chain (12 x orata_dcell at Is) ─┐ first stage where fast leads ─► STOP2
SYNC ─► SYNC-side cell ────────► fast chain (12 x orata_dcell at If) ─┘ stage-0 replica ─► START2
START2 ─► orata_vco (VCO2, step ts) ─► banks A/B (3 b), PD2 (4 x orata_pd, clocked by STOP2) ─► P2
raw C1A C1B P1 C2A C2B P2 DONE HIT OVF ─► code assembly: CODE = K·E1 + (N_MAX − F2)
```

## Results

All figures are from the transistor schematics (no layout is drawn yet), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Each comes from the named bench in one `.ci/run` (`signoff run signoff/orata.toml`) on a clean clone of commit 0d7fe03 with an empty HOME. Rows still open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 18.1 | 22.3 | 26.6 | tda_fine | met (schematic) |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 17.4 to 31.5 in five samples, no value in five | | | tda_fine | open |
| Residue range, fine mode | at least 1.5 steps | 2.09 | 2.01 | 2.28 | tda_fine | met (schematic) |
| Residue range, 10 mismatch samples at tt | at least 1.5 steps | 1.19 to 2.99 | | | tda_fine | open |
| Fine LSB at ss_cold 1.9 V and ff_hot 1.7 V | 10 to 30 ps | | 33.4 | 19.5 | tda_fine | open at ss_cold |
| Channel LSB, phase step over the trimmed gain | 10 to 30 ps | 25.8 | 21.8 | 19.6 | linearity | met (schematic) |
| Wide LSB | 40 to 120 ps | 84.4 | 78.9 | 60.6 | tda_wide | met (schematic) |
| Residue range, wide mode | at least 1.5 steps | 7.67 | 7.38 | 7.81 | tda_wide | met (schematic) |
| Code error after trim | at most 2 LSB | 0.69 | 1.23 | 0.64 | linearity | met (schematic) |
| Smallest step across the eight wraps | at least 0.5 LSB | 2 | 3 | 2 | linearity | met (schematic) |
| First VCO period against steady | at most 5 % | 0.10 | 0.80 | -0.42 | wake | met (schematic) |
| Bias settled to 1 % from EN | at most 100 ns | 24.1 | 27.4 | 22.5 | wake | met (schematic) |
| First valid conversion after EN | at most 100 ns | 80.4 | not valid: 5 LSB off | 79.3 | wake | open at ss_cold |
| Energy of one 50 ns shot, EN up to EN down | at most 100 pJ | 117.5 | | | energy | open |
| Current with EN low | at most 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 0.075 | 0.0045 | 1.55 | leak | met (schematic) |
| Single-shot jitter, estimate from .noise | at most 0.7 LSB (stretch) | 0.46 | 0.32 | 0.56 | jitter | met (stretch) |

The amplifier bench also prints what the plan holds it to beside the rows. The stair gain ts/lsb_ps is 8.39, 8.97 and 4.44 at tt, ss_cold and ff_hot against 8 +- 5 %, so at ff_hot the residue window still falls on uneven stages. VCO2's step against the slow stage delay (alpha) is 1.008, 1.020 and 0.997 against 1 +- 2 %, and 1.030 at ss_cold with 1.9 V. In the channel a phase step spans 3.79, 5.74 and 3.54 fine codes (linearity's span_mean) against 5.65, 6.20 and 2.95 in the amplifier bench (Tphi/lsb_ps), so the two disagree by more than the plan's 5 % at every corner.

The linearity bench runs the eight judged intervals first, then a pair 2.5 LSB apart across each of the eight wraps. The pairs are placed from VCO1's edges in a long conversion and moved onto the two wraps that the eight readings bracket (by 0, -12.1 and +30.6 ps at the three corners), and its trim still comes from the judged conversions themselves. The arming bench (`make review`, 21 steps of 1 ps through a PD1 boundary, run by signoff sim on commit 0d7fe03) sees the reading change inside the sweep at all three corners, and no SYNC a period late or early. At ss_cold the first step past the boundary armed 58 ps late, which that conversion's code would carry as about 2.6 fine codes. The arm enable does not yet wait for PD1's decision.

The planted fault (the wide-mode switch held on in fine mode) gives fine LSBs of 78.8 to 105.9 ps at the three corners in that run, and so fails fine_lsb at each.

That CI run took 3,271 s of wall time on 8 cores, against an aim of 30 minutes, of which the specification rows took 2,921 s and the planted fault 347 s. The three linearity runs take about 40 minutes each with the other benches beside them, and the amplifier bench runs 18 times (three corners, two supply crossings, ten mismatch samples and the planted fault at three corners) at about 7.5 minutes each. One channel conversion of 2.5 ns (`make convert`) takes 139 s of one core in ngspice, 45 s of it for the operating point, against the plan's 15 s.

## Commands

The sign-off command `signoff` (installed on the machine) is a tool this project needs: it runs the benches at the three corners and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| What | Command |
|---|---|
| Convert one interval at the typical corner, print the raw outputs and the code | `make convert INTERVAL=2.5n` |
| Unit tests, `signoff run` on every configuration, then the pending list | `make test` |

`make convert` runs the whole channel in ngspice through `signoff sim` and prints the measured interval, the raw outputs and the assembled code with the nominal trim.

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
