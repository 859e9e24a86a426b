# ORATA

ORATA is one channel of a SPAD lidar line receiver on SKY130: a two-stage time-to-digital converter in reverse-start mode. The first photon edge on START starts a gated ring oscillator (VCO1), and the laser sync on STOP ends the coarse count. The residue between STOP and a chosen VCO1 edge is amplified by a crossover time-difference amplifier and counted by a second ring oscillator (VCO2) built from the same delay cell. EN wakes the channel for one shot and cuts every bias path after it.

```
EN ──► orata_bias (I ∝ T/R) ──► NB ──► TDA mirror ──► NBV (VCO1, STOPOUT replica), NBS (slow chain, VCO2), NBF (fast chain)
START ─(2 kΩ)─► orata_ctrl ─► RUN1 ─► orata_vco (VCO1) ─► PH0..PH7 ─► banks A/B (9 b), PD1 (4 x orata_pd) ─► P1
STOP ──► orata_ctrl ─► PDCLK1 ─► PD1;  arm phase P1 + 6 ─► SYNC;  same gate and flop ─► STOPOUT0
STOPOUT0 ─► replica (4.5 Tφ) ─► slow chain (12 x orata_dcell at Is) ─┐ first stage where fast leads ─► STOP2
SYNC ─────────────────────────► fast chain (12 x orata_dcell at If) ─┘ stage-0 replica ─► START2
START2 ─► orata_vco (VCO2, step ts) ─► banks A/B (3 b), PD2 (4 x orata_pd, clocked by STOP2) ─► P2
raw C1A C1B P1 C2A C2B P2 DONE HIT OVF ─► code assembly: CODE = K·E1 + (N_MAX − F2)
```

## Results

All figures are from the transistor schematics (no layout is drawn yet), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Each names the bench that made it, run through `signoff run signoff/orata.toml` on a clean clone of commit afe1807, whose circuits and benches are this revision's, or, where marked, through `signoff sim` on the revision before it. Rows still open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 18.5 | 22.3 | 19.4 | tda_fine | met (schematic) |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 20.5 and 68.5 in the first two finished samples, and one sample with the fast chain slower than the slow one | | | tda_fine | open |
| Residue range, fine mode | at least 1.5 steps | 2.10 | 2.05 | 2.40 | tda_fine | met (schematic) |
| Fine LSB at ss_cold 1.9 V and ff_hot 1.7 V | 10 to 30 ps | | 33.2 | 19.5 | tda_fine (`signoff sim`) | open at ss_cold |
| Wide LSB | 40 to 120 ps | 75.7 on the earlier revision; the bench's sweep stops at every corner on this one | | | tda_wide | open |
| Code error after trim | at most 2 LSB | 3.52 | not measured | not measured | linearity | open |
| Smallest step across the eight wraps | at least 0.5 LSB | 7 | not measured | not measured | linearity | met at tt |
| First VCO period against steady | at most 5 % | 0.39 | not measured | -0.27 | wake | open at ss_cold |
| Bias settled to 1 % from EN | at most 100 ns | 24.1 | not measured | 22.5 | wake | open at ss_cold |
| First conversion after EN within 2 LSB of a settled one | valid by 100 ns | 2.0 LSB off | not measured | 2.0 LSB off | wake | open |
| Energy of one 50 ns shot, EN up to EN down | at most 100 pJ | 117.2 | | | energy | open |
| Current with EN low | at most 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 0.370 | 0.0019 | 1.49 | leak | met |
| Single-shot jitter, estimate from .noise | at most 0.7 LSB (stretch) | 0.44 | 0.32 | 0.52 | jitter | met (stretch) |

One channel conversion of a 2.5 ns interval takes about 94 s of one core in ngspice (`make convert`), of which about half is loading the models and the operating point, against the plan's 60 s.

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
| model/orata/ | code assembly, bench drivers and measurements |
| bench/ | plain ngspice decks run by signoff |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, datasheet |
| tests/ | unit tests of the code assembly and the measurements |
