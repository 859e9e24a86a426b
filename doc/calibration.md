# Calibration of the code

The code assembly needs four constants a die and mode: N_MIN, N_MAX, N_TH and PD_OFS. On silicon they come from a density test. In the benches they come from short block runs at the corner of the run, taken through the model in model/orata/calibrate.py, so that the channel itself runs only the conversions that are judged. No constant found at one corner judges another: linearity, wake and convert each calibrate at their own corner and sample.

## Block runs

Three runs feed the calibration, all at the bench's own corner:

- **Setup run of the amplifier** (tda_setup, about 21 ns of the amplifier deck with VCO1 and PD1). It gives VCO1's phase step Tφ, the slow and fast edge of every stage from one edge pair that never crosses over, and the fine code of two probe pairs at known stages.
- **Boundary run of PD1** (boundaries, 200 clocks of VCO1 with PD1 and the control's clock path, 10 ps step). The clock's period is a whole number plus 0.646 of VCO1's period, midway between 5/8 and 2/3, so that its edges fall evenly over VCO1's phase and the clock does not pull VCO1 onto a ratio of small numbers. It gives the flip of each of the eight boundaries after PDCLK1 (comparator j on the rising and on the falling edge of phase j) and the instant at which the count enable closes the coarse banks' gates, through the control's nand2_1 and nor2_1.
- **Two points in the channel's surroundings** (tda_place, the amplifier bench's placement run at both ends of the residue window, about 20 ns of the amplifier deck with VCO1, the control's slices and their buses). Each point gives the stage it fired and its fine code.

The setup run's stage edges are taken from the chains' falling outputs, which the detectors compare, but its two edges never meet, and the channel's stairs lie up to about a stair from them. At tt the detectors fire where the fast edge still trails by about 26 ps, and the channel's codes are about 6 % narrower than the setup run's stairs (16.9 ps in the dense sweep of commit 246d6b1 against about 17.9 ps). The stage edges are therefore shifted so that each placement point lies on the stair of the stage it fired, and the placement points' codes anchor the count.

## Model

The residue r is SYNC − STOPOUT0 at the amplifier's pins less the replica (5.5 Tφ, the copy of the STOP-to-PDCLK1 path and PD1's mean flip). A boundary whose flip lies δ after the mean wraps the residue from 0.5 Tφ + δ up to 1.5 Tφ + δ. The fine count F2 of a residue is the anchor's code plus the number of stage edges between the anchor's stage and the residue, so every stage adds one code, which the amplifier bench checks in its window.

| Constant | Rule |
|---|---|
| K = N_MAX − N_MIN | the largest span of fine codes across the eight wraps, F2(1.5 Tφ + δ) − F2(0.5 Tφ + δ) |
| N_MAX | the largest F2 at the top of the residue window, 1.5 Tφ + δ, over the eight boundaries |
| N_TH | the F2 of the last detecting stage, the largest count that a residue inside the amplifier's range can give |
| PD_OFS | round(2 − g/Tφ) modulo 8, with g the time from PD1's mean flip to the close of the banks' gates, so that the phase edge of the bank read lies about four steps from the gate |
| LSB | Tφ/K, the total code's LSB |

The calibration fails, and so does its bench, when a boundary input is missing or not a finite number, when the stage edges do not rise, when a boundary lies half a phase step from the mean, when the window reaches past the last detecting stage, when the fine count does not change across a wrap, or when the anchors disagree on one code a stage.

## Use in the benches

| Bench | What it takes |
|---|---|
| linearity | the trim for every code; its pairs across the eight wraps are 2.5 of this LSB apart; each wrap is placed from VCO1's edges at its own boundary's flip |
| wake | the trim for both codes; validity is judged in this LSB (the post script takes the model header from the deck it ran, since signoff writes none for a deck's post) |
| convert | the trim for the code, and this LSB for the interval that the code stands for |

Every conversion of these benches is read at DONE, 0.1 ns after it rises, and fails when DONE has not come by its bound: READ_STEPS phase steps after STOP in linearity, 10 ns in convert, and the read time of the deck in wake.

## Figures at tt

From `make convert CORNER=tt` on commit 0afb8e2 (schematic):

| Figure | Value |
|---|---|
| Tφ | 102.40 ps |
| PD1's eight boundaries from their mean flip (-4.2 ps after PDCLK1) | -0.1, -0.4, 3.3, 1.5, 2.0, -2.1, -2.1, -2.0 ps |
| Close of the banks' gates from the mean flip | -0.3 ps |
| Anchors (stage:code) | 1:5, 3:7, 4:8, 7:11 |
| Spans across the eight wraps | 6 at each |
| N_MIN, N_MAX, N_TH, PD_OFS | 6, 12, 16, 2 |
| LSB (Tφ/K) | 17.07 ps |

The conversion of 2,566.8 ps (at the pins) read code 101, which stands for 2,528.0 to 2,545.1 ps, so the interval printed lies about 1.3 LSB low. N_MAX sets that origin and moves by one code with the stairs' shift: an earlier version of the calibration, which shifted the stairs by their own stage edges, gave N_MAX = 14 and an interval of 2,562 to 2,579 ps for the same conversion.

The linearity bench at tt with that earlier version (trim 7, 13, 16, 2) gave err_lsb 0.391, min_step_lsb 2, lsb_fit_ps 17.43 and span_mean 5.59, the figures of the clean-clone CI of commit 6cb03cb with the trim found from the judged conversions (0.39, 2, 17.4 and 5.52), in 1,840 CPU-seconds.

`make convert CORNER=ff_hot` on commit 0afb8e2 read code 172 for 2,553.8 ps, which stands for 2,530.6 to 2,541.8 ps with the calibration there (Tφ 78.64 ps, N_MIN 7, N_MAX 14, N_TH 17, PD_OFS 2, LSB 11.24 ps). Its anchors put one code more between stages 4 and 9 than one a stage, which raises two of the spans to 7, while the linearity bench of the clean-clone CI of commit 6cb03cb found a gain of 5 there (LSB 15.9 ps). No linearity run at ff_hot has judged this calibration yet. `make convert CORNER=ss_cold` ran on the earlier version (N_MIN 8, N_MAX 15, N_TH 16, PD_OFS 2, LSB 19.78 ps) and read code 72 for 2,597.3 ps, which stands for 2,594.6 to 2,614.4 ps.

The linearity bench at tt on commit 0afb8e2, with the trim 6, 12, 16, 2 of its own calibration, gave err_lsb 0.391, min_step_lsb 2, lsb_fit_ps 17.43, span_mean 5.59 and no flagged conversion, in 1,287 CPU-seconds. No linearity or wake run at ss_cold or ff_hot has been made with the calibration.

