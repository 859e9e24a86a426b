# Amplifier core layout

The amplifier core is drawn by one gdstk script, layout/tda_core.py, which writes one GDS a cell into build/layout:

    make layout

So far it draws the leaf cells of the chains (the probe, the delay cell, a chain slice and a chain of three slices) and the array of the mirror's NMOS line diodes. Every transistor is one finger of the schematic's w and l, drawn directly from the kit's layers (diff, tap, poly, npc, licon, li1, mcon, met1, nsdm, psdm, nwell, and via1 and met2 for the straps). The rule values are those of the kit's Magic deck, sky130A.tech, and the script names the rule beside each constant. No GDS is committed.

## Construction

The delay cell is drawn for short chain nodes. Each output's devices stand beside one another, share diffusion where the netlist allows, and meet the next slice's input gates on one met1 track.

One side of the cell is an n row on its VSS rail and a p row under the VDD rail, facing each other across a channel of 0.825 um. Gates are vertical poly. From the left, both rows hold the hold inverter, the series stack, the output terminal, the hold devices, the rail terminal and the probe:

- n row: xih_n, the VSS terminal it shares with xsn, xsn, xt, xn, the output, xd_a, VSS, the probe's n device and QN.
- p row: xih_p, the VDD terminal it shares with xsp, xsp, xp, the output, xf_a, VDD, the probe's p device and QN.

The devices of a series stack share diffusion with no contact on upa, ta and sa. Where two neighbouring gates differ in width, the wider one keeps 0.25 um of diffusion beyond its gate (poly.7) and the narrower takes the rest of the shared terminal. The output terminal is one contacted diffusion for xn and xd_a and one for xp and xf_a, joined by a single li1 column across the channel.

The input gate is one poly line through xn and xp, with its pad on the track in the channel. The probe gate is one poly line through the probe's n and p devices and on up to the VDD rail, with a pad on the track and a second pad 0.7 um below the rail.

Both keepers share one p diffusion under the VDD rail, where the n tap stops. From the left it holds the drain of xk_b (OUTP), the gate of xk_b, the shared VDD terminal under the rail's mcon, the gate of xk_a and the drain of xk_a (OUTN). Side A's probe gate steps 0.215 um left at its second pad and runs on as the gate of xk_b, and side B's steps right as the gate of xk_a. Each keeper drain drops in li1 to the second pad of its own output's probe gate. So the cross-coupling needs no strap across the rail, and the two outputs meet only in the keepers themselves.

The tail's pad is on the rail side of xt, on the NB track. The pads of xd_a, xf_a and, in side B, xf_b and xd_b are on the rail side of their rows. The other pads, but for the probe gate's second one, are in the channel.

In orata_dcell, side A lies below the shared VDD rail and side B is its mirror image above it. The sides differ only at xf and xd (xf_a and xd_b take the same place, as do xd_a and xf_b), in the step of the probe gate, and in the hold inverter, whose place on side B stays empty. Side B carries a copy of the hold inverter's holdb li1 and of its holdb track over the p row, which cross the input track, so that both inputs see the same load. Met2 straps join holdb, HOLD, VSS and NB across the cell, with the VSS strap between the bias strap and the hold straps.

Tracks of side A, by height above the centre of its VSS rail (side B holds the mirrored tracks):

| Track (met1) | Height (um) | Runs |
|---|---|---|
| NB | 0.825 | whole width, on the tail's pad |
| holdb | 2.300 | hold inverter to xsn |
| HOLD | 2.700 | whole width, and to the pad of xf_b in side B |
| input and output | 4.605 | left side to the input pad, and output terminal to the right side |
| holdb | 5.680 | hold inverter to xf_a (side B's copy is open at xd_b) |
| HOLD | 6.180 | pads of the hold inverter and xsp |

The VDD rail is at 7.430 um. The straps stand at 0.460 (holdb), 0.920 (HOLD), 1.380 (VSS) and 1.840 um (NB) from the left side, and the keepers' diffusion runs from 3.450 to 4.600 um.

The output track of a side reaches the right side at the height of the input track, so the chain alternates plain slices and slices flipped about their VDD rail at the slice's pitch of 4.735 um. Each chain node then runs on one track from the output terminal of one slice to the input pad of the next, about 4.6 um.

The probe cell, orata_probe, is drawn by the older strip builder of the script, one strip a device with a channel of met1 tracks between the rows.

### Line diodes

The diodes of nbc, nbf, nbs, nbv and nby are one array, orata_tda_lines, of 45 strings. Each string is the schematic's string of eight units (w = 1, l = 0.5) in series on one diffusion, with no contact between the units. Its drain is at the left, under the pad of a poly bar that joins the eight gates, and one li1 column ties the drain contacts to the pad, so the diode is closed inside the string. The source is at the right and drops in li1 to the row's VSS rail. Every string has the same orientation and the same neighbours at the same pitch.

The lines have 10 strings each (nbc, nbs and nbv), 9 (nbf) and 6 (nby), in five rows of nine places. Each line's places are symmetric about the centre place, which nbf, the one line with an odd number of strings, takes. Every line then has its centroid at the array's centre in both directions, and no two strings of one line are neighbours in a row or a column. The placement was also chosen so that the slow chain's, the fast chain's and VCO2's lines have nearly the same mean squared distance from the centre: 6.6, 6.7 and 6.8 places along the rows and 2.0 to 2.2 along the columns, so a quadratic gradient moves their currents together. A dummy string stands at both ends of every row, and a row of eleven dummy strings above and below. A dummy is drawn as a line string is, with its gates, drain and source on VSS. Placement, top row first (C nbc, F nbf, S nbs, V nbv, Y nby, - dummy):

    -  -  -  -  -  -  -  -  -  -  -
    -  F  S  C  V  S  V  C  F  V  -
    -  V  Y  S  F  Y  C  S  C  S  -
    -  C  V  F  Y  F  Y  F  V  C  -
    -  S  C  S  C  Y  F  S  Y  V  -
    -  V  F  C  V  S  V  C  S  F  -
    -  -  -  -  -  -  -  -  -  -  -

Each row stands on a VSS rail of its own (a p tap under li1 and met1). The rows with line strings carry five met1 tracks above the poly bars at a pitch of 0.46 um, the lowest on the bars' pads. From the bottom they are nbc, nbv, nbs, nby and nbf, so that the lines of VCO1 and the SYNC-side cell, which are quiet while the chains run, stand between the lines of the slow chain, VCO2 and the fast chain. A string's drain column runs up in li1 to the track of its line. A met2 strap for each line over the left dummies joins its tracks in the five rows, and a VSS strap over the right dummies joins the eight rails. The ports are labelled on met1, each line at its strap on its lowest track (not every row holds every line) and VSS on the lowest rail.

The line array leaves out all PMOS legs and diodes, which are whole units of w = 0.5, l = 2.5 in the schematic but are not drawn yet, and the NB units that feed the two PMOS diodes.

### Taps at the sides

Every tap ends 0.135 um inside its cell's sides, half of difftap.3, and its implant runs on to the sides. Each cell alone then has 0.125 um of implant around every diffusion and tap (nsd.5a, psd.5a), and the taps of two abutted cells stand 0.27 um apart. The met1 of each rail runs on to the sides, so abutted cells share their rails.

## Cells

| Cell | Contents | Size (um) | Schematic |
|---|---|---|---|
| orata_probe | xp and xn, 0.42/0.15 | 1.28 x 3.80 | cir/orata_dcell.sp |
| orata_dcell | the 18 transistors of the delay cell | 4.74 x 14.86 | cir/orata_dcell.sp |
| orata_tda_slice | orata_dcell's layout with a probe on each output in its rows | 4.74 x 14.86 | layout/orata_tda_slice.sp |
| orata_tda_chain | three slices, the middle one flipped | 14.21 x 14.86 | layout/orata_tda_slice.sp |
| orata_tda_lines | the 360 units of the nbc, nbf, nbs, nbv and nby diodes and 256 dummy units | 70.51 x 25.56 | layout/orata_tda_lines.sp |

Ports are labelled on met1 in each top cell. VDD is the middle rail of the delay cell and VSS the lower one. In the chain, INP and INN belong to the first slice, OUTP and OUTN to the last, and QP1 to QN3 are the probe outputs of the three slices.

![Three abutted chain slices, the middle one flipped (make layout-plot)](plots/tda_chain_layout.png)

## Results

From `signoff run signoff/orata_tda_core.toml`, `make implants` and `make layout-delay` on commit 53031a1. Its taps stop inside the sides; the areas, the wiring and the drawn stage delay are those of commit a8118ca, to the digits given here.

| Check | Command | Result |
|---|---|---|
| DRC, KLayout (sky130A_mr, one thread) and Magic (full rules) | `signoff run signoff/orata_tda_core.toml` | no violation in any of the five cells |
| Implant enclosure of diffusion and tap, nsd.5a and psd.5a (layout/implants.py) | `make implants` | no violation in any of the five cells |
| LVS, Magic and netgen | same run | all five match, sizes included; orata_tda_lines matches 616 devices, its 256 dummy units among them |
| Extraction, capacitance only | same run | done for all five |
| Planted fault | same run | caught by LVS |
| core_lsb | same run | open, the core bench is not written (signoff/pending) |
| Verdict | same run | SIGNOFF OPEN |

The kit's KLayout deck on this machine, sky130A_mr.drc, has no nsd.5a or psd.5a rule, and the Magic deck names them only across a butted junction, so the sign-off's DRC passed cells whose taps broke them at the sides. layout/implants.py holds both rules on the flat layout of each cell: every edge of diffusion or tap under nsdm or psdm must lie at least 0.125 um inside that implant, except an edge that butts diffusion or tap under the other implant. It prints each cell's result with the places of any violation and exits with 1 on a violation and 2 on a file it can't read; tests/test_implants.py tests it on small layouts with known answers.

The configuration plants one layout fault, tests/faults/tail_gate_on_vss.patch. Side B's tail pad loses its mcon to the NB track and drops in li1 to the VSS rail, so xt_b has its gate on VSS and side A is unchanged. After `make layout` on the patched copy, LVS fails on orata_dcell, orata_tda_slice and orata_tda_chain (VSS has one more nfet gate in each delay cell and NB one fewer), and the faults check reports it caught.

| Cell | Area (um2) | Wiring (fF) |
|---|---|---|
| orata_probe | 6.6 | 1.2 |
| orata_dcell | 76.6 | 19.8 |
| orata_tda_slice | 76.6 | 20.2 |
| orata_tda_chain | 219.1 | 58.8 |
| orata_tda_lines | 1814.9 | 192.5 |

The area counts the nwell beyond the sides of the chain cells and the p implant beyond the outer rails of the line array. Most of the line array's wiring couples neighbouring tracks and goes to VSS. Between the lines that switch while the chains run it is 4.6 fF from nbc to nbs, 4.7 fF from nbs to nbf and 1.6 fF from nbc to nbf. With the tracks in the order nbs, nbc, nbf, nbv, nby of the first drawing of this array it was 18.9 fF from nbs to nbc and 16.2 fF from nbc to nbf.

The stage delay of the drawn chain is compared with its schematic by

    make layout-delay

which extracts the chain and runs layout/chain_delay.sp once at tt: both chains side by side, each on a slow-chain line of its own at 15.6 uA, with the stage delay taken between the falling edges of s1n and s2n. The wiring of a chain node is the sum of the extracted capacitors on s1n and on s1p (`signoff extract signoff/orata_tda_core.toml orata_tda_chain`). The schematic stage is 137.6 ps in every run.

| Commit | Cell | Wiring on s1n and s1p (fF) | Drawn stage at tt (ps) |
|---|---|---|---|
| f663471 | sides stacked, a strip and a wire for each terminal | 5.56, 5.59 | 299.4 |
| 77f659c | dense cell, output devices side by side, one track for each node | 2.97, 2.89 | 207.9 |
| ee28ca5 | hold inverter on the stack's rail terminals, keeper row beside the VDD rail | 2.48, 2.48 | 208.0 |
| 0d8c298 | node tracks at m1.1 width between their contacts | 2.39, 2.39 | 205.8 |
| d77bad4 | bias strap held off the hold straps by the VSS strap | 2.39, 2.38 | 198.5 |
| 52598b9 | n-row HOLD track below the input gate's poly end | 2.36, 2.35 | 197.9 |
| b650bdc | both keepers on one diffusion under the VDD rail, no output straps | 1.96, 2.02 | 185.6 |
| a8118ca | side B with a copy of the hold inverter's holdb wiring | 2.00, 2.03 | 185.9 |

The drawn stage is 185.9 ps, 35 % over the schematic's. The aim of 25 % (about 172 ps) is not reached. With the extracted wiring capacitors deleted from the same deck the drawn chain takes 135.2 ps, faster than the schematic, since the shared output terminals carry less junction than the schematic's ad and pd. So the 2.0 fF of wiring on each node costs about 51 ps, 25 ps for each fF.

- Of the wiring on s1n, 0.04 fF couples to s1p, which switches the other way. Moved to ground in the same deck, it would save 1.0 ps. In commits ee28ca5 to 52598b9, with the keepers in a row of their own and joined across the rail by met2 straps, it was 0.21 fF and cost 5.2 ps, and taking the straps out of a Magic extraction of orata_dcell lowered each output by about 0.4 fF.
- The largest part left is the probe gate's poly, about 2.9 um over field from the n row to the keepers with two pads. Then come the node track, the input gate's poly and pad in the channel, the output terminal's li1, and the keeper drain's li1 down to its pad.
- The loads of the two outputs differ by 1.5 % (2.00 fF on s1n, 2.03 fF on s1p). The hold devices that stand beside each output tie to different nets on the two sides, and only the hold inverter's own wiring is copied.

NB is a high-impedance line, so a coupling to HOLD or holdb kicks it at every hold edge. The deck releases HOLD at 1 ns and measures from 3 ns, and in commit 0d8c298 NB was still 6.6 mV under the schematic's there (874.4 mV against 881.0 mV), which made the stage about 7 ps slower. With the VSS strap between the bias strap and the hold straps it is 880.4 mV (commit d77bad4). The core bench must still time its first edge after HOLD against NB's settling.

## Not drawn yet

- A cell whose chain nodes carry about 1.5 fF, which the aim of 172 ps needs at 25 ps for each fF. The next step is xsp in two fingers of 1 um, which brings the VDD rail 1 um nearer the channel and shortens each probe gate by as much. Until then the schematics carry the drawn slice's 2.0 fF on every delay-cell output as an estimated wire load, and the currents are set with it.
- The two chains with their detectors, the stage-0 replica, the SYNC-side cell, the input inverters, the hold driver and the RANGE inverter, and a dummy cell at each chain end.
- The rest of the mirror: the two PMOS diodes and their legs (whole units of w = 0.5, l = 2.5, 342 of them in the schematic), the NB units that feed the diodes, and the switches of the wide mode and of the SYNC-side leg. The slow, fast and VCO2 legs and pa's diode are to be one common-centroid array of their own, interleaved as the line diodes are.
- The core bench, so core_lsb stands in signoff/pending.
- The project's configuration, signoff/orata.toml, still simulates orata_dcell from its schematic.
