# Step cap

Every transient of the command benches runs at a step cap of 20 ps (sim.STEP_CAP), and the channel then costs about 6 s of one core a simulated ns. A looser cap would make every ns cheaper, but it may move the figures. `make stepcap STEP=30p` decides it: it runs tda_fine and linearity at tt through `signoff sim` at 20 ps and at STEP side by side (ORATA_TSTEP moves the cap of every run that sits at it, while the vernier runs keep their 10 ps), runs the gain deck bench/tda_gain.sp at both caps with tt's models from build/corners, and prints every figure of the three benches at both caps beside the margin of its rows at tt.

The margin of a figure is its distance from the nearest limit of the rows at tt that hold it (rows on mismatch samples and at other supplies are left out). A looser cap goes into the sign-off only if no figure moves by more than a tenth of its margin. A figure that no row holds is printed but judges nothing, and the target fails when a figure moves too far or a run fails.

## Results

The comparison has not been run yet: the two caps take about 45 minutes of two cores (tda_fine and linearity at tt one after the other, each cap on its own core), and the cap stays at 20 ps until it is. An earlier run of the setup alone moved the amplifier's range by 5 % at a 40 ps cap (Design failures, Simulation), so 30 ps is the first cap to try.

