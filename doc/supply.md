# Amplifier LSB at the supply crossings

The fine LSB goes as C V (1/Is - 1/If), and the bias sets Is by T/R alone, so the LSB is largest cold at the top of the supply range and smallest hot at the bottom. Both amplifier benches, tda_fine and tda_wide, run at these two points on the schematic outside CI, with the rows wide_lsb_cold_1v9 and wide_lsb_hot_1v7 of review/orata.toml, by

    make supply

which runs, one after the other and each whatever the other gives,

    signoff sim review/orata.toml tda_fine tda_wide --corner ss_cold --samples 0 --at vdd=1.9 --out build/supply/ss_cold_1v9
    signoff sim review/orata.toml tda_fine tda_wide --corner ff_hot --samples 0 --at vdd=1.7 --out build/supply/ff_hot_1v7

The limits are the fine LSB's, 10 to 30 ps, and the wide LSB's, 40 to 120 ps. Both points stand in signoff/pending as fine_lsb_supply and wide_lsb_supply. The wide rows last ran in the clean-clone CI of commit 0275c75, whose circuits are those of this revision: no value at ss_cold and 1.9 V, where the bench printed no LSB after the dense sweep of one stair with the window widened to 0.40 to 3.43 phase steps, and 26.8 ps at ff_hot and 1.7 V, where G wide is 2.91. The table below holds the fine bench.

| Point | Fine LSB | Range | G = ts/(ts - tf) | Stages used | PD1 aperture | Run |
|---|---|---|---|---|---|---|
| ss_cold, 1.9 V | 50.6 ps, one code missing and two blips | 2.37 steps | 7.09 | 3 to 7 | -21.2 ps | first line, on commit 6cb03cb |
| ff_hot, 1.7 V | no value: no crossover for residues above 1.26 steps | 1.26 steps | 9.41 | | 49.8 ps | second line, on commit 6cb03cb |
| ss_cold, 1.9 V | no value: codes of 22 ps against 7.6 ps between points | 2.37 steps | 7.09 | 3 to 6 | -21.2 ps | first line, on commit 0338fc3 |
| ss_cold, 1.9 V | 26.7 ps | 2.37 steps | 7.09 | 3 to 6 | -21.2 ps | first line, on the bench before each sweep point's read was timed from the backstop, so that the window's last points read PD2 before it had decided |
| ff_hot, 1.7 V | no value: no crossover for residues above 1.26 steps | 1.26 steps | 9.41 | | 49.8 ps | second line, on commit 0338fc3 |

On commit 6cb03cb the sweep is placed from a measured offset (-27.0 ps at ss_cold and 1.9 V) and covers the whole window, VCO2 runs 1.5 % faster and START2 goes straight to its buffer. At ss_cold and 1.9 V alpha is 1.023 there, against 1.014 at 1.7 V, and PD2's sample now lies next to its flip points: stage 4 reads 8 and 7, stage 6 reads 9 and 10, and stage 7 reads the code of stage 6. The one stair that the bench can take whole, stage 3's, is 50.6 ps wide. At ff_hot and 1.7 V the range is still 1.26 steps. The earlier rows below are kept for the record.

At ss_cold and 1.9 V the sweep's points lie 7.6 ps apart on average inside the window, and the codes come out 22 ps wide, under the three points a code that the bench's LSB needs, so the bench gives no value; its points are set 6.3 ps apart (4.5 a ts - tf of 28.5 ps), and the residues that SYNC and STOPOUT0 give lie unevenly, 3.8 to 8.2 ps apart at the start of the sweep. G from the stage delays there is 7.09, against 7.6 to 8.4 at the corners' own supplies.

At ff_hot and 1.7 V the bench stops with "a residue inside 0.5 to 1.5 phase steps crossed over at no detecting stage": the amplifier's range is 1.26 phase steps, so residues from 1.26 to 1.5 steps reach the backstop with no decision. PD1's aperture there is 49.8 ps, 0.61 phase step, against 32.1 ps at ff_hot and 1.9 V, which moves the channel's residues up by 0.2 step.

