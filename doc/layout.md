# Amplifier core layout

The amplifier core is drawn by one gdstk script, layout/tda_core.py, which writes one GDS a cell into build/layout:

    make layout

So far it draws the leaf cells of the chains: the probe, the delay cell, a chain slice and a chain of three slices. Every transistor is one finger of the schematic's w and l, drawn directly from the kit's layers (diff, tap, poly, npc, licon, li1, mcon, met1, nsdm, psdm, nwell, and via1 and met2 for the straps). The rule values are those of the kit's Magic deck, sky130A.tech, and the script names the rule beside each constant. No GDS is committed.

## Construction

One side of a cell is a row of n strips on a VSS rail and a row of p strips under a VDD rail, with a channel of met1 tracks between the rows. A strip is one diffusion with one gate, or two where the widths are equal (xf_a and xk_a).

- Each source, drain and gate has a vertical li1 wire of its own, 0.34 um apart, which meets the track of its net in the channel through an mcon. A terminal on the row's rail runs to the rail's tap instead, and a gate tied to a rail (xd_a, xd_b) has its contact on the rail side.
- The nodes inside the series stacks (upa, ta, sa) are li1 bars on the rail side of the rows and take no track.
- An n tap runs under the VDD rail and a p tap under each VSS rail, over the cell's whole width. The nwell reaches 0.18 um beyond the cell's sides.
- A column of the p row and one of the n row may share an x only where both carry the same net or their wires can't meet; the script stops otherwise.

In orata_dcell, side A lies below the shared VDD rail and side B is its mirror image above it. The sides differ only at xf and xd: xf_a (hold pull-up, holdb) and xd_b (dummy, VDD) take the same place, as do xd_a (dummy, VSS) and xf_b (hold pull-down, HOLD). The hold inverter sits at the left of side A, and its place on side B stays empty. Met2 straps join NB, HOLD, holdb, OUTN and OUTP across the VDD rail, and a sixth joins the two VSS rails. The OUTN and OUTP straps are 1.15 um apart, since they switch in opposite directions.

Tracks of side A, from the n row (side B holds the mirrored nets in the same order):

| Row | Nets |
|---|---|
| 0 | NB, whole width |
| 1 | holdb; QN in the slice |
| 2 | INP from the left side; OUTN to the right side |
| 3 | OUTN |
| 4 | OUTP (keeper gate) |
| 5 | HOLD, whole width |

Each side's input enters from the left and its output leaves to the right on the same row, so a slice flipped about its VDD rail takes both rails straight on. The chain therefore alternates plain and flipped slices at the slice's pitch of 8.36 um, and the input and output tracks of a chain node together run about one slice width.

## Cells

| Cell | Contents | Size (um) | Schematic |
|---|---|---|---|
| orata_probe | xp and xn, 0.42/0.15 | 1.28 x 3.80 | cir/orata_dcell.sp |
| orata_dcell | the 18 transistors of the delay cell | 7.12 x 19.96 | cir/orata_dcell.sp |
| orata_tda_slice | orata_dcell with an orata_probe on each output | 8.36 x 19.96 | layout/orata_tda_slice.sp |
| orata_tda_chain | three slices, the middle one flipped | 25.08 x 19.96 | layout/orata_tda_slice.sp |

Ports are labelled on met1 in each top cell. VDD is the middle rail and VSS the lower one. In the chain, INP and INN belong to the first slice, OUTP and OUTN to the last, and QP1 to QN3 are the probe outputs of the three slices.

## Results

All from commit f663471.

| Check | Command | Result |
|---|---|---|
| DRC, KLayout (sky130A_mr, one thread) and Magic (full rules) | `signoff run signoff/orata_tda_core.toml` | no violation in any of the four cells |
| LVS, Magic and netgen | same run | all four match, sizes included |
| Extraction, capacitance only | same run | done for all four |
| core_lsb | same run | open, the core bench is not written (signoff/pending) |
| Verdict | same run | SIGNOFF OPEN |

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| orata_probe | 6.6 | 1.2 |
| orata_dcell | 150.7 | 23.7 |
| orata_tda_slice | 175.6 | 27.1 |
| orata_tda_chain | 512.4 | 80.2 |

The area counts the nwell beyond the sides. In the extracted chain (`signoff extract signoff/orata_tda_core.toml orata_tda_chain`) each node between slices carries 5.6 fF of wiring (5.56 fF on s1n and 5.59 fF on s1p).

The stage delay of the drawn chain is compared with its schematic by

    make layout-delay

which extracts the chain and runs layout/chain_delay.sp once at tt: both chains side by side, each on a slow-chain line of its own at 15.6 uA, with the stage delay taken between the falling edges of s1n and s2n.

| Netlist | Stage delay at tt |
|---|---|
| schematic | 137.6 ps |
| drawn, extracted | 299.4 ps |
| drawn, the same deck with the extracted wiring capacitors deleted | 144.2 ps |

The junctions of the drawn cell add 5 %, since each contacted diffusion is 0.41 um long against the schematic's 0.29 um (ad of 0.172 against 0.12 um2 on the 0.42 um devices). The wiring more than doubles the delay, so the device load of a chain node is of the same order as its 5.6 fF of wiring. The chain cells were sized with no wiring on their nodes, and ts is planned at 140 ps at tt, so the chain can't be used as drawn.

## Not drawn yet

- A dense delay cell. Of the 5.56 fF on s1n, 1.19 fF is to VSS, 0.92 fF to HOLD, 0.79 fF to s1p and 0.50 fF to NB, and four of its li1 wires cross the whole channel, about 4 um each. The next cut should share poly between the p and n gates of each input, put the gate contacts between the rows and run met1 over the devices, as standard cells do, or the chain's currents must be set again on the extracted cells.
- The two chains with their detectors, the stage-0 replica, the SYNC-side cell, the input inverters, the hold driver and the RANGE inverter, and a dummy cell at each chain end.
- The mirror: the Is, If and VCO2 legs and the line diodes as one common-centroid array with end dummies.
- The core bench, so core_lsb stands in signoff/pending.
- The project's configuration, signoff/orata.toml, still simulates orata_dcell from its schematic.
