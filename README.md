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

RESULTS_TABLE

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
