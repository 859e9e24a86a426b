# Amplifier core layout

The amplifier core is drawn by one gdstk script, layout/tda_core.py, which writes one GDS a cell into build/layout:

    make layout

So far it draws the leaf cells of the chains: the probe, the delay cell, a chain slice and a chain of three slices. Every transistor is one finger of the schematic's w and l, drawn directly from the kit's layers (diff, tap, poly, npc, licon, li1, mcon, met1, nsdm, psdm, nwell, and via1 and met2 for the straps). The rule values are those of the kit's Magic deck, sky130A.tech, and the script names the rule beside each constant. No GDS is committed.

## Construction

The delay cell is drawn for short chain nodes. Each output's devices stand beside one another, share diffusion where the netlist allows, and meet the next slice's input gates on one met1 track.

One side of the cell is an n row on its VSS rail and a p row under the VDD rail, facing each other across a channel of 0.825 um. Gates are vertical poly. From the left, both rows hold the hold inverter, the series stack, the output terminal, the hold devices, the rail terminal and the probe:

- n row: xih_n, the VSS terminal it shares with xsn, xsn, xt, xn, the output, xd_a, VSS, the probe's n device and QN.
- p row: xih_p, the VDD terminal it shares with xsp, xsp, xp, the output, xf_a, VDD, the probe's p device and QN.

The devices of a series stack share diffusion with no contact on upa, ta and sa. Where two neighbouring gates differ in width, the wider one keeps 0.25 um of diffusion beyond its gate (poly.7) and the narrower takes the rest of the shared terminal. The output terminal is one contacted diffusion for xn and xd_a and one for xp and xf_a, joined by a single li1 column across the channel.

The input gate is one poly line through xn and xp, with its pad on the track in the channel. The probe gate is one poly line through the probe's n and p devices and on through a keeper row beside the VDD rail. That keeper is the other side's (xk_b on side A, gate OUTN, drain OUTP), so each output's keeper gate is the poly of its own probe. The probe gate has a second pad above the keeper row. Two narrow met2 straps cross the VDD rail, each from one side's keeper drain to the other side's top pad, and their met1 stubs are equal in length for both outputs.

The tail's pad is on the rail side of xt, on the NB track. The pads of xd_a, xf_a and, in side B, xf_b and xd_b are on the rail side of their rows. Everything else has its pad in the channel.

In orata_dcell, side A lies below the shared VDD rail and side B is its mirror image above it. The sides differ only at xf and xd (xf_a and xd_b take the same place, as do xd_a and xf_b) and in the hold inverter, whose place on side B stays empty. Met2 straps join holdb, HOLD, VSS and NB across the cell, with the VSS strap between the bias strap and the hold straps.

Tracks of side A, by height above the centre of its VSS rail (side B holds the mirrored tracks):

| Track (met1) | Height (um) | Runs |
|---|---|---|
| NB | 0.825 | whole width, on the tail's pad |
| holdb | 2.700 | hold inverter to xsn |
| HOLD | 3.405 | whole width, on the pad of xf_b in side B |
| input and output | 4.605 | left side to the input pad, and output terminal to the right side |
| holdb | 5.680 | hold inverter to xf_a, side A only |
| HOLD | 6.180 | pads of the hold inverter and xsp |
| keeper drain stub | 6.375 | keeper drain to its output strap |
| top pad stub | 6.920 | probe gate's top pad to its output strap |

The VDD rail is at 7.430 um. The straps stand at 0.460 (holdb), 0.920 (HOLD), 1.380 (VSS), 1.840 (NB), 3.775 (OUTP) and 4.490 um (OUTN) from the left side.

The output track of a side reaches the right side at the height of the input track, so the chain alternates plain slices and slices flipped about their VDD rail at the slice's pitch of 4.72 um. Each chain node then runs on one track from the output terminal of one slice to the input pad of the next, about 4.6 um.

The probe cell, orata_probe, is drawn by the older strip builder of the script, one strip a device with a channel of met1 tracks between the rows.

## Cells

| Cell | Contents | Size (um) | Schematic |
|---|---|---|---|
| orata_probe | xp and xn, 0.42/0.15 | 1.28 x 3.80 | cir/orata_dcell.sp |
| orata_dcell | the 18 transistors of the delay cell | 4.72 x 14.86 | cir/orata_dcell.sp |
| orata_tda_slice | orata_dcell's layout with a probe on each output in its rows | 4.72 x 14.86 | layout/orata_tda_slice.sp |
| orata_tda_chain | three slices, the middle one flipped | 14.16 x 14.86 | layout/orata_tda_slice.sp |

Ports are labelled on met1 in each top cell. VDD is the middle rail and VSS the lower one. In the chain, INP and INN belong to the first slice, OUTP and OUTN to the last, and QP1 to QN3 are the probe outputs of the three slices.

## Results

All from commit 0809258.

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
| orata_dcell | 76.4 | 18.8 |
| orata_tda_slice | 76.4 | 19.2 |
| orata_tda_chain | 218.4 | 56.1 |

The area counts the nwell beyond the sides. The stage delay of the drawn chain is compared with its schematic by

    make layout-delay

which extracts the chain and runs layout/chain_delay.sp once at tt: both chains side by side, each on a slow-chain line of its own at 15.6 uA, with the stage delay taken between the falling edges of s1n and s2n. The wiring of a chain node is the sum of the extracted capacitors on s1n and on s1p (`signoff extract signoff/orata_tda_core.toml orata_tda_chain`). The schematic stage is 137.6 ps in every run.

| Commit | Cell | Wiring on s1n and s1p (fF) | Drawn stage at tt (ps) |
|---|---|---|---|
| f663471 | sides stacked, a strip and a wire for each terminal | 5.56, 5.59 | 299.4 |
| 77f659c | dense cell, output devices side by side, one track for each node | 2.97, 2.89 | 207.9 |
| ee28ca5 | hold inverter on the stack's rail terminals, keeper row beside the VDD rail | 2.48, 2.48 | 208.0 |
| 0d8c298 | node tracks at m1.1 width between their contacts | 2.39, 2.39 | 205.8 |
| d77bad4 | bias strap held off the hold straps by the VSS strap | 2.39, 2.38 | 198.5 |

The drawn stage is 198.5 ps, 44 % over the schematic's. The aim of 25 % (about 172 ps) is not reached. With the extracted wiring capacitors deleted from the same deck the drawn chain takes 135.2 ps, faster than the schematic, since the shared output terminals carry less junction than the schematic's ad and pd. So the 2.39 fF of wiring on each node costs about 63 ps.

- Of the wiring on s1n, 0.21 fF couples to s1p, which switches the other way. Moved to ground in the same deck, it would save 5.2 ps. Most of it lies at the keeper row and the two output straps, where each output's keeper drain meets the other output's keeper gate.
- Taking the two output straps out of orata_dcell and extracting it again with Magic lowers OUTN by 0.36 fF and OUTP by 0.44 fF, so the straps and their stubs carry about 0.4 fF of each output.
- The rest is the node track, the input gate's and the probe gate's poly across the channel and up to the keeper row, and the output terminal's li1.

NB is a high-impedance line, so a coupling to HOLD or holdb kicks it at every hold edge. The deck releases HOLD at 1 ns and measures from 3 ns, and in commit 0d8c298 NB was still 6.6 mV under the schematic's there (874.4 mV against 881.0 mV), which made the stage about 7 ps slower. With the VSS strap between the bias strap and the hold straps it is 880.4 mV (commit d77bad4). The core bench must still time its first edge after HOLD against NB's settling.

## Not drawn yet

- A cell whose chain nodes carry about 1.4 fF, which the aim of 172 ps needs at 26 ps for each fF. The keeper cross-coupling and its straps, the second probe pad and the input track's run across the hold inverter and the series stack are the places left, or the chain's currents must be set again on the extracted cells.
- The two chains with their detectors, the stage-0 replica, the SYNC-side cell, the input inverters, the hold driver and the RANGE inverter, and a dummy cell at each chain end.
- The mirror: the Is, If and VCO2 legs and the line diodes as one common-centroid array with end dummies.
- The core bench, so core_lsb stands in signoff/pending.
- The project's configuration, signoff/orata.toml, still simulates orata_dcell from its schematic.
