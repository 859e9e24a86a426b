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
| wake | bias settled to 1 % | 24.3 ns | 23.8 ns | at most 100 ns | 27.4, 22.4 ns |
| tda_fine | fine LSB | no value | no value | 10 to 30 ps | 19.7, 15.5 ps (see doc/supply.md) |
| tda_wide | wide LSB | 120.6 ps | 42.8 ps | 40 to 120 ps | 171.5, 63.7 ps (rows in CI) |

On commit 6cb03cb, with VCO2 1.5 % faster, START2 straight to its buffer and the sweep placed from a measured offset, the wide LSB is 110.6 ps at ss_cold and 1.9 V and 42.8 ps at ff_hot and 1.7 V, both met, and the fine LSB is 50.6 ps with one code missing at ss_cold and 1.9 V and still has no value at ff_hot and 1.7 V (doc/supply.md). The other figures above were not run again.

What fails there:

- **The amplifier's gain moves with the supply.** ts and tf move by different fractions: from the corner's own supply to the crossing, ts rises 0.9 % and tf falls 1.4 % at ss_cold, and ts falls 4.5 % and tf 2.1 % at ff_hot. So ts - tf, the gain's denominator, is 18 % larger at ss_cold and 1.9 V and 21 % smaller at ff_hot and 1.7 V, and G leaves its 5 % band in both modes. The cause, the mirror's ratio If/Is or the cells' delay against their current, has not been traced. Not mended yet: listed as gain_supply in signoff/pending.
- **The first VCO period at ss_cold and 1.9 V** is 3.44 % from the steady one, inside the 5 % limit but against 0.41 % at 1.7 V.

Not run yet: the passive crossings (resistors and capacitors high with ff, low with ss), which need corners that the locked configuration does not define, and the other benches (linearity, energy, leak) at the supply crossings.
