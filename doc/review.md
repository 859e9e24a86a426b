# Rows judged outside CI

Four groups of rows take too long for CI, which must end within 7,200 s: the arming sweep on the coarse stage and the window sweep and the start-up from a supply ramp in the whole channel at each corner, and both amplifier benches at the supply crossings. They stand in review/orata.toml, which is the sign-off's configuration with these benches and rows added, and are judged by `signoff sim` through two make targets. We run them whenever the channel, the control or the amplifier changes, and record the results here and in doc/supply.md.

    make review    # arming, window and wake_ramp at tt, ss_cold and ff_hot, in build/review/CORNER
    make supply    # tda_fine and tda_wide at ss_cold with 1.9 V and ff_hot with 1.7 V (doc/supply.md)

The arming bench steps STOP through +-10 ps of a PD1 flip in 1 ps steps on the coarse stage and judges every SYNC: it must be the armed edge, never a period late or another edge. The window bench finds a PD1 flip on the coarse stage in the same way, then converts in the whole channel with STOP stepped by 5 ps from 25 ps before the flip to 25 ps after it, so that the residue runs from the bottom of the window to its top. Each conversion must cross over at a detecting stage: LATE marks one that crossed over at none, and a fast edge that already leads at stage 0 marks one that crossed over before the first. The wake_ramp deck ramps the supply over 100 ns with EN high and converts once READY rises.

## Results

Arming and the window are from `signoff sim review/orata.toml arming --corner C` and `signoff sim review/orata.toml window --corner C` at each corner on commit f0209c9, the revision that added VCO1's start release, on the schematic with the 2.0 fF wire loads. The supply ramp and the supply crossings are from the clean-clone CI of commit 0275c75, when these rows were still in CI; VCO1's release has changed since, and they were not run again.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| arming_wrong and arming_late, SYNCs neither armed nor a period late, and a period late | none | 0, 0 | 0, 0 | 0, 0 | met |
| window_late, conversions that set LATE | none | 0 | 0 | 0 | met |
| window_early, conversions leading at stage 0 | none | 0 | 0 | 0 | met |
| Stages that the window uses | 1 to 9 | 1 to 7 | 3 to 9 | 1 to 6 | met |
| Lag of the bottom at stage 0, lead of the top at stage 9 | above 0 | 26.1, 43.7 ps | 61.8, 18.6 ps | 11.9, 48.0 ps | met |
| ramp_ready, READY after a 100 ns supply ramp | at most 40 ns | 30.5 | 54.1 | 10.1 | open at ss_cold |
| ramp_conversion, a clean conversion at READY | flag | yes | yes | yes | met |
| wide_lsb_cold_1v9 and wide_lsb_hot_1v7 | 40 to 120 ps | | no value (1.9 V) | 26.8 (1.7 V) | open |
