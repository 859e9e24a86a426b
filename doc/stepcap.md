# Step cap

Every transient of the command benches runs at a step cap of 20 ps (sim.STEP_CAP), and the channel then costs about 6 s of one core a simulated ns. A looser cap would make every ns cheaper, but it may move the figures. `make stepcap STEP=30p` decides it: it runs tda_fine and linearity at tt through `signoff sim` at 20 ps and at STEP side by side (ORATA_TSTEP moves the cap of every run that sits at it, while the vernier runs keep their 10 ps), runs the gain deck bench/tda_gain.sp at both caps with tt's models from build/corners, and prints every figure of the three benches at both caps beside the margin of its rows at tt.

The margin of a figure is its distance from the nearest limit of the rows at tt that hold it (rows on mismatch samples and at other supplies are left out). A looser cap goes into the sign-off only if no figure moves by more than a tenth of its margin. A figure that no row holds is printed but judges nothing, and the target fails when a figure moves too far or a run fails.

## Results

The whole target has not been run yet: the two caps take about 45 minutes of two cores. Its parts for tda_fine and tda_gain were run by hand at tt on commit 0afb8e2 (schematic): tda_fine through `signoff sim` with ORATA_TSTEP=30p against the run at 20 ps, and the gain deck through `stepcap.gain_deck` at both caps. Linearity was not run at 30 ps.

| Figure | 20 ps | 30 ps | Move | Margin | Within a tenth |
|---|---|---|---|---|---|
| tda_fine.lsb_ps | 17.72 | 16.48 | -1.24 | 7.72 | no |
| tda_fine.range_steps | 1.997 | 1.994 | -0.002 | 0.497 | yes |
| tda_fine.alpha | 0.9982 | 0.9989 | +0.0007 | 0.018 | yes |
| tda_fine.missing_codes | 0 | 0 | 0 | 0 | yes |
| tda_gain.g_fine | 7.977 | 7.875 | -0.101 | 0.377 | no |
| tda_gain.g_wide | 2.005 | 2.013 | +0.008 | 0.095 | yes |

The fine LSB and the fine gain move by about three times a tenth of their margin, so the cap stays at 20 ps. The 30 ps run of tda_fine took 625 CPU-seconds against 972 at 20 ps.
