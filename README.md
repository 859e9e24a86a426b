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

All figures are from the transistor schematics (no layout is drawn yet), simulated in ngspice at the corners of the specification: tt (1.8 V, 25 C), ss_cold (ss, 1.7 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.9 V, 105 C, low). Each comes from the named bench in one `signoff run signoff/orata.toml` on a clean clone of commit 0812ed4, whose circuits are this revision's. Rows still open stand in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Fine LSB | 10 to 30 ps | 19.1 | 22.7 | 27.0 | tda_fine | met (schematic) |
| Fine LSB, 10 mismatch samples at tt | 10 to 30 ps | 11.4 to 30.2 in nine samples (see below), no value in one | | | tda_fine | open |
| Residue range, fine mode | at least 1.5 steps | 2.09 | 2.01 | 2.28 | tda_fine | met (schematic) |
| Residue range, 10 mismatch samples at tt | at least 1.5 steps | 1.19 to 2.99 | | | tda_fine | open |
| Fine LSB at ss_cold 1.9 V and ff_hot 1.7 V | 10 to 30 ps | | 33.8 (see below) | 19.6 | tda_fine | open at ss_cold |
| Wide LSB | 40 to 120 ps | 84.4 | 78.9 | 60.6 | tda_wide | met (schematic) |
| Residue range, wide mode | at least 1.5 steps | 7.67 | 7.38 | 7.81 | tda_wide | met (schematic) |
| Code error after trim | at most 2 LSB | 0.58 | 1.50 | no value | linearity | met at tt and ss_cold |
| Smallest step across the eight wraps | at least 0.5 LSB | 2 | 3 | no value | linearity | met at tt and ss_cold |
| First VCO period against steady | at most 5 % | 0.10 | 0.80 | -0.42 | wake | met (schematic) |
| Bias settled to 1 % from EN | at most 100 ns | 24.1 | 27.4 | 22.5 | wake | met (schematic) |
| First valid conversion after EN | at most 100 ns | 80.4 | not valid: 5 LSB off | 79.3 | wake | open at ss_cold |
| Energy of one 50 ns shot, EN up to EN down | at most 100 pJ | 117.5 | | | energy | open |
| Current with EN low | at most 0.5 uA (tt, ss_cold), 5 uA (ff_hot) | 0.075 | 0.0045 | 1.55 | leak | met (schematic) |
| Single-shot jitter, estimate from .noise | at most 0.7 LSB (stretch) | 0.46 | 0.32 | 0.56 | jitter | met (stretch) |

At ff_hot the linearity bench stops: its pairs are placed from the aperture of PD1, measured at 33.0 ps there against -1.1 ps at tt, and a pair did not straddle its wrap. In the channel at tt the fine code steps every 27.0 ps of interval (the linearity bench's fit), against 19.1 ps stairs in the amplifier bench, so the code error is in codes of that size. In that run the tda_fine bench stopped at ss_cold with 1.9 V and in one mismatch sample, each on a single point at the end of a stair that read the next code. The bench now leaves such a one-code blip out of the LSB and prints how many it left out, and the figures of those two runs (33.8 and 16.8 ps) are measured that way from their points. START must follow the end of CLR by 1 ns, because the control's reset is released about 0.5 ns after CLR falls.

One channel conversion of a 2.5 ns interval took about 94 s of one core in ngspice (`make convert` on commit afe1807), of which about half was loading the models and the operating point, against the plan's 60 s.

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
