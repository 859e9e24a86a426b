# Crossed corners

The specification's ranges allow supply and temperature to cross the process corners: slow and cold at the top of the supply range, fast and hot at the bottom. Each block's shortest bench was run once at these crossings, outside CI, on the schematic of commit a260d53 (circuit and benches as in commit 0338fc3), with

    signoff sim signoff/orata.toml BENCH --corner ss_cold --samples 0 --at vdd=1.9 --out build/cross/BENCH_ss_1v9
    signoff sim signoff/orata.toml BENCH --corner ff_hot --samples 0 --at vdd=1.7 --out build/cross/BENCH_ff_1v7

| Bench | Figure | ss_cold, 1.9 V | ff_hot, 1.7 V | Limit | At the corner's own supply |
|---|---|---|---|---|---|
| tda_gain | G, fine mode | 7.10 | 9.44 | 7.6 to 8.4 | 8.27, 7.81 |
| tda_gain | G, wide mode | 1.81 | 2.47 | 1.9 to 2.1 | 2.07, 2.03 |
| tda_gain | ts, tf fine (ps) | 201.4, 173.1 | 112.4, 100.5 | | 199.6, 175.4; 117.7, 102.7 |
| wake | first code after EN against settled | 5 codes off, not valid | 2 codes off, valid at 79.7 ns | at most 100 ns | 5 and 2 codes off |
| wake | first VCO period against steady | 3.44 % | -2.16 % | at most 5 % | 0.41 %, -0.61 % |
| wake | NB within 0.7 mV of its level 1 ns before START, from EN | 24.3 ns | 23.8 ns | at most 100 ns | 27.4, 22.4 ns |
| tda_fine | fine LSB | no value | no value | 10 to 30 ps | 19.7, 15.5 ps (see doc/supply.md) |
| tda_wide | wide LSB | 120.6 ps | 42.8 ps | 40 to 120 ps | 171.5, 63.7 ps (rows in CI) |

On commit 6cb03cb, with VCO2 1.5 % faster, START2 straight to its buffer and the sweep placed from a measured offset, the wide LSB is 110.6 ps at ss_cold and 1.9 V and 42.8 ps at ff_hot and 1.7 V, both met, and the fine LSB is 50.6 ps with one code missing at ss_cold and 1.9 V and still has no value at ff_hot and 1.7 V (doc/supply.md). The other figures above were not run again.

What fails there:

- **The amplifier's gain moves with the supply.** ts and tf move by different fractions: from the corner's own supply to the crossing, ts rises 0.9 % and tf falls 1.4 % at ss_cold, and ts falls 4.5 % and tf 2.1 % at ff_hot. So ts - tf, the gain's denominator, is 18 % larger at ss_cold and 1.9 V and 21 % smaller at ff_hot and 1.7 V, and G leaves its 5 % band in both modes. The cause, the mirror's ratio If/Is or the cells' delay against their current, has not been traced. Not mended yet: listed as gain_supply in signoff/pending.
- **The first VCO period at ss_cold and 1.9 V** is 3.44 % from the steady one, inside the 5 % limit but against 0.41 % at 1.7 V.

## Passive crossings

The resistors and capacitors were also run at the end of their range that the locked corners do not pair with the process: low with ss at -40 C and 1.7 V, high with ff at 105 C and 1.9 V. The locked configuration has no such corners, so bench/crossings/passives.toml defines them beside tt, with the gain deck and the wake deck and their rows, and is run by hand on commit 9f66472:

    signoff sim bench/crossings/passives.toml tda_gain wake --corner ss_cold_rc_low --samples 0 --out build/passives/ss_cold_rc_low
    signoff sim bench/crossings/passives.toml tda_gain wake --corner ff_hot_rc_high --samples 0 --out build/passives/ff_hot_rc_high

| Bench | Figure | ss, RC low | ff, RC high | Limit | ss_cold, ff_hot (CI of commit 6cb03cb) |
|---|---|---|---|---|---|
| tda_gain | G, fine mode | 9.90 | 6.92 | 7.6 to 8.4 | 8.27, 7.81 |
| tda_gain | G, wide mode | 2.47 | 1.75 | 1.9 to 2.1 | 2.07, 2.03 |
| tda_gain | ts, tf fine (ps) | 158.8, 142.8 | 154.0, 131.7 | | |
| wake | first code after EN against settled | 3 codes off, not valid | 2 codes off, not valid | within 2 LSB | not valid (6 codes off), valid |
| wake | first VCO period against steady | -0.84 % | 1.33 % | at most 5 % | 0.41 %, -0.61 % |
| wake | NB within 0.7 mV of its level 1 ns before START, from EN | 24.6 ns | 25.1 ns | at most 100 ns | 27.4, 22.4 ns |

G leaves its band in both modes at both passive crossings. The figures fit one cause, which may also be that of its supply dependence above, though no run has split a stage delay into its two parts yet. A stage delay is a part that does not depend on the current and a part that goes as 1/I, t = t0 + a/I, and the two chains differ only in their current. Then G = ts/(ts - tf) grows with t0 I/a, the share of the fixed part at the chain's current. With the resistors low at ss the bias current is higher than at ss_cold, ts falls from 200 to 159 ps and G rises to 9.9. With them high at ff the current is lower, ts rises from 118 to 154 ps and G falls to 6.9. The supply moves t0 and a by different fractions in the same way. The mirror ratio was set for G = 8 at the three locked corners alone, so G holds only where the bias current and the process move together. Not mended: listed with the supply crossings as gain_supply in signoff/pending.

The wake deck's first code is 2 and 3 codes from the settled one at the passive crossings, so it is not valid there. It assembles both codes with tt's trim and LSB, as at ss_cold (C7).

Not run yet: the other benches (linearity, energy, leak) at the supply crossings, and the amplifier and linearity benches at the passive crossings.

## Third revision

The amplifier of the third revision carries a 2.0 fF wire load on every delay-cell output and its legs as units on two mirror lines. Its gain deck was run again at the crossings, on the merged circuit of commit c205af9, with the commands above (schematic):

| Figure | ss_cold, 1.9 V | ff_hot, 1.7 V | ss, RC low | ff, RC high | Limit | tt, ss_cold, ff_hot (CI of commit c205af9) |
|---|---|---|---|---|---|---|
| G, fine mode | 6.63 | 10.21 | 9.77 | 6.54 | 7.6 to 8.4 | 7.64, 7.86, 7.96 |
| G, wide mode | 1.60 | 2.91 | 2.44 | 1.79 | 1.9 to 2.1 | 2.00, 1.93, 2.26 |
| ts, tf fine (ps) | 174.9, 148.5 | 111.3, 100.4 | 159.0, 142.8 | 130.0, 110.1 | | 139.4, 121.1 at tt |
| Tphi (ps) | 103.2 | 82.5 | 115.2 | 77.0 | | 90.3, 122.4, 72.0 |

The first run at ss with the resistors and capacitors low was ended by the kernel's out-of-memory killer while a clean-clone CI ran beside it; the figures above are from a second run on its own. The wake deck, the amplifier sweeps and linearity were not run at the crossings on this revision.

The gain leaves its band further than on the second revision at every crossing: 6.63 to 10.21 in fine mode against 7.10 to 9.90 before. With the wire loads the current-independent part of a stage delay is about 50 ps of the slow stage and 55 to 60 ps of the fast one (Design failures), so the share of the delay that the mirror ratio sets is smaller, and a supply or resistor that moves the bias current against the process moves G by more. The mirror ratio holds G only at the three locked corners. Not mended: gain_supply in signoff/pending.
