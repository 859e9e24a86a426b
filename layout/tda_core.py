#!/usr/bin/env python3
import sys
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

# LAYERS (GDS layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
NPC = (95, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
BOUNDARY = (235, 4)

# RULES, in nm, as the kit's Magic deck names them
CUT = 170  # licon.1, mcon.1
DIFF_CUT_SIDE = 60  # licon.5c
TAP_CUT_END = 120  # licon.7
POLY_CUT = 50  # licon.8
POLY_CUT_END = 80  # licon.8a
LI_CUT_END = 80  # li.5
LI_WIDTH = 170  # li.1, li.3
MCON_PITCH = 360  # mcon.1 + mcon.2
MET1_CUT = 30  # m1.4
MET1_CUT_END = 60  # m1.5
VIA = 150  # via.1a
VIA_MET = 55  # via.4a, m2.4
VIA_MET_END = 85  # via.5a, m2.5
GATE_CUT = 105  # licon.11 is 55: the gap below keeps a diffusion contact off the gate
POLY_OVERHANG = 130  # poly.8
PAD_GAP = 250  # licon.9 with psdm.5a asks 235 from a poly contact to p diffusion
NPC_GROW = 100  # licon.15
IMPLANT = 125  # nsd.5a, psd.5a
WELL_DIFF = 180  # difftap.8, difftap.10
DIFF_SPACE = 270  # difftap.3

# GEOMETRY OF THE CELLS
COLUMN = 2 * LI_WIDTH  # pitch of the vertical li1 wires
DIFF_SIDE = CUT // 2 + DIFF_CUT_SIDE
STRIP_GAP = 2 * DIFF_SIDE + DIFF_SPACE  # between the outer columns of two strips
TRACK_PITCH = 460
CHANNEL_EDGE = 0  # gate pad to the centre of the nearest track
TRACK_WIDTH = CUT + 2 * MET1_CUT
TRACK_SHORT = 400  # a track that holds one contact, long enough for m1.6
RAIL = 480
TAP_HEIGHT = CUT + 2 * TAP_CUT_END
EDGE = 300  # outer column to the cell's side

PAD_NEAR = PAD_GAP - POLY_CUT_END  # pad edge to its own diffusion
PAD_FAR = PAD_GAP + CUT + POLY_CUT_END


def column_step(length):
    return max(2 * COLUMN, length + CUT + 2 * GATE_CUT)


@dataclass
class Strip:
    """A row of gates on one diffusion: nets alternate terminal, gate, terminal."""
    kind: str  # "p" or "n"
    x: int  # centre of the first terminal column
    width: int
    nets: list
    lengths: list
    names: list = field(default_factory=list)

    def columns(self):
        xs = [self.x]
        for length in self.lengths:
            step = column_step(length)
            xs += [xs[-1] + step // 2, xs[-1] + step]
        return xs

    def right(self):
        return self.columns()[-1]


class Builder:
    """Draws one row of strips between a VSS and a VDD rail, wired through met1 tracks in
    the channel between the n and p rows. rows lists the nets of each track from the n side;
    a net in edges runs to the cell's left or right side, links add a contact on a further
    net where a vertical wire already crosses its track, and stretch lengthens a track."""

    def __init__(self, name, strips, jumps, rows, width, edges=None, links=(), stretch=(),
                 frame=()):
        self.name = name
        self.strips = strips
        self.frame = list(frame)  # further strips that size the rows, for a twin cell
        self.jumps = jumps
        self.row_nets = rows
        self.width = width
        self.edges = edges or {}
        self.links = list(links)
        self.stretch = list(stretch)
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def cut_column(self, x, low, high):
        count = max(1, (high - low - CUT) // COLUMN + 1)
        span = (count - 1) * COLUMN
        first = (low + high) // 2 - span // 2
        ys = [first + i * COLUMN for i in range(count)]
        for y in ys:
            self.cut(LICON, x, y)
        return ys[0] - CUT // 2, ys[-1] + CUT // 2

    # ROWS AND RAILS
    def rows(self):
        sizing = self.strips + self.frame
        wide = {k: max([s.width for s in sizing if s.kind == k], default=0) for k in "pn"}
        reach = {k: wide[k] + POLY_OVERHANG for k in "pn"}
        for strip in sizing:
            rail = "VDD" if strip.kind == "p" else "VSS"
            gates = strip.nets[1::2]
            if rail in gates:
                reach[strip.kind] = max(reach[strip.kind], strip.width + PAD_FAR + 190)
        for kind, left, right in self.jumps:
            strip_widths = [s.width for s in self.strips if s.kind == kind]
            reach[kind] = max(reach[kind], max(strip_widths) + 2 * LI_WIDTH + LI_WIDTH)
        reach = {k: max(reach[k], wide[k] + DIFF_SPACE + 30) for k in "pn"}
        tracks = self.assign_tracks()
        self.bottom_tap = (RAIL - TAP_HEIGHT) // 2
        tap_top = self.bottom_tap + TAP_HEIGHT
        self.y_n = round_up(tap_top + reach["n"], 10)
        first = self.y_n + PAD_FAR + CHANNEL_EDGE
        self.track_y = {net: first + row * TRACK_PITCH for net, row in tracks.items()}
        self.y_p = first + (self.row_count - 1) * TRACK_PITCH + CHANNEL_EDGE + PAD_FAR
        self.height = round_up(self.y_p + reach["p"] + TAP_HEIGHT + (RAIL - TAP_HEIGHT) // 2, 10)
        self.top_tap = self.height - (RAIL - TAP_HEIGHT) // 2 - TAP_HEIGHT

    def assign_tracks(self):
        spans = {}
        points = [(x, net) for strip in self.strips
                  for index, (x, net) in enumerate(zip(strip.columns(), strip.nets))
                  if self.route(strip, index) == "channel"]
        for x, net in points + self.links + self.stretch:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        self.spans = spans
        rows = {net: row for row, nets in enumerate(self.row_nets) for net in nets if net in spans}
        missing = set(spans) - set(rows)
        if missing:
            raise SystemExit(f"{self.name}: no track for {sorted(missing)}")
        for row, nets in enumerate(self.row_nets):
            extents = sorted(self.track_extent(net) for net in nets if net in spans)
            for (_, high), (low, _) in zip(extents, extents[1:]):
                if low - high < 140:
                    raise SystemExit(f"{self.name}: tracks overlap on row {row}")
        self.row_count = len(self.row_nets)
        return rows

    def track_extent(self, net):
        low, high = self.spans[net]
        low, high = low - CUT // 2 - MET1_CUT_END, high + CUT // 2 + MET1_CUT_END
        if high - low < TRACK_SHORT:
            middle = (low + high) // 2
            low, high = middle - TRACK_SHORT // 2, middle + TRACK_SHORT // 2
        side = self.edges.get(net, "")
        if "left" in side:
            low = 0
        if "right" in side:
            high = self.width
        return low, high

    def route(self, strip, index):
        net = strip.nets[index]
        rail = "VDD" if strip.kind == "p" else "VSS"
        if net == rail:
            return "rail"
        if index % 2 == 0:
            for kind, left, right in self.jumps:
                if kind == strip.kind and (strip.columns()[index] in (left, right)):
                    return "jump"
        return "channel"

    def taps(self):
        for y0, kind in ((self.bottom_tap, "p"), (self.top_tap, "n")):
            y1 = y0 + TAP_HEIGHT
            self.box(TAP, 0, y0, self.width, y1)
            self.box(PSDM if kind == "p" else NSDM, 0, y0 - IMPLANT, self.width, y1 + IMPLANT)
            middle = (y0 + y1) // 2
            count = (self.width - 2 * TAP_CUT_END - CUT) // MCON_PITCH + 1
            start = (self.width - (count - 1) * MCON_PITCH) // 2
            for i in range(count):
                x = start + i * MCON_PITCH
                self.cut(LICON, x, middle)
                self.cut(MCON, x, middle)
            self.box(LI, 0, middle - CUT // 2, self.width, middle + CUT // 2)
            rail_low = middle - RAIL // 2
            self.box(MET1, 0, rail_low, self.width, rail_low + RAIL)
        well_low = self.y_p - WELL_DIFF
        self.box(NWELL, -WELL_DIFF, well_low, self.width + WELL_DIFF, self.top_tap + TAP_HEIGHT + WELL_DIFF)
        tap_p_top = self.bottom_tap + TAP_HEIGHT + IMPLANT
        self.box(NSDM, 0, tap_p_top, self.width, self.y_n + IMPLANT)
        self.box(PSDM, 0, self.y_p - IMPLANT, self.width, self.top_tap - IMPLANT)

    # DEVICES
    def strip(self, strip):
        sign = 1 if strip.kind == "p" else -1
        edge = self.y_p if strip.kind == "p" else self.y_n
        rail = "VDD" if strip.kind == "p" else "VSS"
        rail_li = (self.top_tap if strip.kind == "p" else self.bottom_tap) + TAP_HEIGHT // 2

        def y(v):
            return edge + sign * v

        xs = strip.columns()
        self.box(DIFF, xs[0] - DIFF_SIDE, y(0), xs[-1] + DIFF_SIDE, y(strip.width))
        for index, (x, net) in enumerate(zip(xs, strip.nets)):
            route = self.route(strip, index)
            if index % 2 == 0:
                low, high = self.cut_column(x, y(0) if sign > 0 else y(strip.width),
                                            y(strip.width) if sign > 0 else y(0))
                wire = [low - LI_CUT_END, high + LI_CUT_END]
                if route == "rail":
                    wire.append(rail_li)
                elif route == "jump":
                    wire.append(y(self.jump_top(strip.kind)))
                else:
                    wire += [self.track_y[net] - CUT // 2, self.track_y[net] + CUT // 2]
                self.li_wire(x, wire)
                continue
            length = strip.lengths[index // 2]
            half = max(length // 2, CUT // 2 + POLY_CUT)
            if route == "rail":
                near, far = strip.width + PAD_NEAR, strip.width + PAD_FAR
                self.box(POLY, x - length // 2, y(-POLY_OVERHANG), x + length // 2, y(near))
                target = rail_li
            else:
                near, far = -PAD_NEAR, -PAD_FAR
                self.box(POLY, x - length // 2, y(near), x + length // 2, y(strip.width + POLY_OVERHANG))
                target = self.track_y[net] - sign * CUT // 2
            self.box(POLY, x - half, y(near), x + half, y(far))
            cut_y = (y(near) + y(far)) // 2
            self.cut(LICON, x, cut_y)
            self.box(NPC, x - CUT // 2 - NPC_GROW, cut_y - CUT // 2 - NPC_GROW,
                     x + CUT // 2 + NPC_GROW, cut_y + CUT // 2 + NPC_GROW)
            self.li_wire(x, [y(near), y(far), target])

    def li_wire(self, x, ys):
        self.box(LI, x - LI_WIDTH // 2, min(ys), x + LI_WIDTH // 2, max(ys))

    def jump_top(self, kind):
        return max(s.width for s in self.strips if s.kind == kind) + 2 * LI_WIDTH

    def jumpers(self):
        for kind, left, right in self.jumps:
            sign, edge = (1, self.y_p) if kind == "p" else (-1, self.y_n)
            top = edge + sign * self.jump_top(kind)
            self.box(LI, left - LI_WIDTH // 2, top, right + LI_WIDTH // 2, top - sign * LI_WIDTH)

    # CHANNEL
    def tracks(self):
        for net, y in self.track_y.items():
            low, high = self.track_extent(net)
            self.box(MET1, low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2)
        placed = set(self.links)
        for strip in self.strips:
            for index, (x, net) in enumerate(zip(strip.columns(), strip.nets)):
                if self.route(strip, index) == "channel":
                    placed.add((x, net))
        for x, net in placed:
            self.cut(MCON, x, self.track_y[net])

    def check_columns(self):
        wires = []
        for strip in self.strips:
            for index, (x, net) in enumerate(zip(strip.columns(), strip.nets)):
                if self.route(strip, index) == "channel":
                    wires.append((strip.kind, x, net, self.track_y[net]))
        for kind, x, net, y in wires:
            if kind != "p":
                continue
            for other, x2, net2, y2 in wires:
                if other == "n" and net2 != net and abs(x - x2) < COLUMN:
                    if y - y2 < CUT + LI_WIDTH:
                        raise SystemExit(f"{self.name}: {net} and {net2} cross at x = {x} nm")

    def place(self, net):
        rails = {"VDD": self.top_tap + TAP_HEIGHT // 2, "VSS": self.bottom_tap + TAP_HEIGHT // 2}
        if net in rails:
            return self.width // 2, rails[net]
        low, high = self.track_extent(net)
        return (low + high) // 2, self.track_y[net]

    def label(self, cell, text, net, offset=0):
        x, y = self.place(net)
        cell.add(gdstk.Label(text, ((x + offset) / 1000, y / 1000), layer=MET1_LABEL[0],
                             texttype=MET1_LABEL[1]))

    def build(self):
        self.rows()
        self.check_columns()
        self.taps()
        for strip in self.strips:
            self.strip(strip)
        self.jumpers()
        self.tracks()
        self.box(BOUNDARY, 0, 0, self.width, self.height)
        return self.cell


def round_up(value, step):
    return -(-value // step) * step


# CELLS
# Tracks of one side of the delay cell, from the n side. The input enters from the left and
# the output leaves to the right on one row, so a flipped slice takes it straight on. Side B
# is side A mirrored about the VDD rail between them.
SIDE_ROWS = [["NB"], ["holdb", "QN"], ["INP", "OUTN_exit"], ["OUTN"], ["OUTP"], ["HOLD"]]
SIDE_EDGES = {"INP": "left", "OUTN_exit": "right", "NB": "left right", "HOLD": "left right"}
SIDE_B = {"INP": "INN", "OUTN": "OUTP", "OUTP": "OUTN", "OUTN_exit": "OUTP_exit", "QN": "QP",
          "upa": "upb", "ta": "tb", "sa": "sb"}
STRAP_STEP = 460  # between met2 straps
CHAIN_STAGES = 3


def probe_strips(x, net_in, net_out):
    return [Strip("p", x, 420, ["VDD", net_in, net_out], [150], ["xp"]),
            Strip("n", x, 420, ["VSS", net_in, net_out], [150], ["xn"])]


def probe():
    strips = probe_strips(EDGE, "A", "Y")
    builder = Builder("orata_probe", strips, [], [["A"], ["Y"]], strips[0].right() + EDGE)
    return builder, ["VDD", "VSS", "A", "Y"]


def side_a(with_probe):
    hold = [Strip("p", EDGE, 420, ["VDD", "HOLD", "holdb"], [150], ["xih_p"]),
            Strip("n", EDGE, 420, ["VSS", "HOLD", "holdb"], [150], ["xih_n"])]
    switch = Strip("n", hold[1].right() + STRIP_GAP, 2000, ["VSS", "holdb", "sa"], [150], ["xsn_a"])
    tail = Strip("n", switch.right() + STRIP_GAP, 3000, ["sa", "NB", "ta"], [500], ["xt_a"])
    inverter_n = Strip("n", tail.right() + STRIP_GAP, 1000, ["ta", "INP", "OUTN"], [150], ["xn_a"])
    dummy = Strip("n", inverter_n.right() + STRIP_GAP, 420, ["OUTN", "VSS", "VSS"], [150], ["xd_a"])
    inverter_p = Strip("p", inverter_n.x, 1000, ["upa", "INP", "OUTN"], [150], ["xp_a"])
    series = Strip("p", inverter_p.x - STRIP_GAP - 2 * COLUMN, 2000, ["VDD", "HOLD", "upa"], [150],
                   ["xsp_a"])
    pull_up = Strip("p", dummy.x, 420, ["OUTN", "holdb", "VDD", "OUTP", "OUTN"], [150, 150],
                    ["xf_a", "xk_a"])
    strips = [switch, tail, inverter_n, dummy, series, inverter_p, pull_up]
    jumps = [("n", switch.right(), tail.x), ("n", tail.right(), inverter_n.x),
             ("p", series.right(), inverter_p.x)]
    width = pull_up.right() + EDGE
    if with_probe:
        strips += probe_strips(pull_up.right() + STRIP_GAP, "OUTN", "QN")
        width = strips[-1].right() + EDGE
    # OUTN and OUTP switch in opposite directions, so their straps stand 1.15 um apart.
    keeper = pull_up.columns()[3]
    straps = {"NB": tail.columns()[1], "HOLD": tail.columns()[1] + STRAP_STEP,
              "holdb": switch.columns()[1] + STRAP_STEP, "OUTN": keeper - 2 * STRAP_STEP,
              "OUTP": keeper + STRAP_STEP // 2, "VSS": EDGE}
    return hold, strips, jumps, width, (dummy.x, "OUTN_exit"), straps


def side_builders(name, with_probe):
    """The two sides of a delay cell, each wired in its own channel; the hold inverter is on
    side A alone, and side B is sized as if it were there too."""
    hold, strips, jumps, width, exit_link, straps = side_a(with_probe)
    # A strap lands on the same net on both sides, so both tracks reach its place.
    landings = [(x, net) for net, x in straps.items() if net != "VSS"]
    side = Builder(f"{name}_a", hold + strips, jumps, SIDE_ROWS, width, SIDE_EDGES,
                   [exit_link], landings)

    def other(net):
        return SIDE_B.get(net, net)

    strips_b = []
    for strip in strips:
        nets = [other(net) for net in strip.nets]
        if strip.names == ["xd_a"]:
            nets[1] = "HOLD"
        if strip.names == ["xf_a", "xk_a"]:
            nets[1] = "VDD"
        strips_b.append(Strip(strip.kind, strip.x, strip.width, nets, strip.lengths,
                              [name.replace("_a", "_b") for name in strip.names]))
    rows_b = [[other(net) for net in row] for row in SIDE_ROWS]
    edges_b = {other(net): side for net, side in SIDE_EDGES.items()}
    mirror = Builder(f"{name}_b", strips_b, jumps, rows_b, width, edges_b,
                     [(exit_link[0], other(exit_link[1]))], landings, hold)
    return side, mirror, straps


def strap(cell, x, low, high):
    for y in (low, high):
        cell.add(gdstk.rectangle(((x - VIA // 2 - VIA_MET_END) / 1000, (y - VIA // 2 - VIA_MET) / 1000),
                                 ((x + VIA // 2 + VIA_MET_END) / 1000, (y + VIA // 2 + VIA_MET) / 1000),
                                 layer=MET1[0], datatype=MET1[1]))
        cell.add(gdstk.rectangle(((x - VIA // 2) / 1000, (y - VIA // 2) / 1000),
                                 ((x + VIA // 2) / 1000, (y + VIA // 2) / 1000),
                                 layer=VIA1[0], datatype=VIA1[1]))
    cell.add(gdstk.rectangle(((x - VIA // 2 - VIA_MET) / 1000, (low - VIA // 2 - VIA_MET_END) / 1000),
                             ((x + VIA // 2 + VIA_MET) / 1000, (high + VIA // 2 + VIA_MET_END) / 1000),
                             layer=MET2[0], datatype=MET2[1]))


class DelayCell:
    """Side A below the shared VDD rail, side B mirrored above it, and the met2 straps that
    join the nets of both sides."""

    def __init__(self, name, with_probe):
        self.side, self.mirror, straps = side_builders(name, with_probe)
        cell_a, cell_b = self.side.build(), self.mirror.build()
        self.axis = self.side.height - RAIL // 2
        self.width = self.side.width
        self.height = 2 * self.axis
        self.cell = gdstk.Cell(name)
        self.cells = [self.cell, cell_a, cell_b]
        self.cell.add(gdstk.Reference(cell_a))
        self.cell.add(gdstk.Reference(cell_b, (0, self.height / 1000), x_reflection=True))
        for net, x in straps.items():
            if net == "VSS":
                low, high = RAIL // 2, self.height - RAIL // 2
            else:
                low, high = self.side.track_y[net], self.height - self.mirror.track_y[net]
            strap(self.cell, x, low, high)

    def place(self, net, flipped=False):
        if net in ("VDD",):
            x, y = self.width // 2, self.axis
        elif net in ("VSS",):
            x, y = self.width // 2, RAIL // 2
        elif net in self.side.track_y:
            x, y = self.side.place(net)
        else:
            x, y = self.mirror.place(net)
            y = self.height - y
        return x, (self.height - y if flipped else y)

    def label(self, cell, text, net, offset=0, flipped=False):
        x, y = self.place(net, flipped)
        cell.add(gdstk.Label(text, ((x + offset) / 1000, y / 1000), layer=MET1_LABEL[0],
                             texttype=MET1_LABEL[1]))


def write(out, name, cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(out / f"{name}.gds")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    sizes = {}

    builder, ports = probe()
    cell = builder.build()
    for port in ports:
        builder.label(cell, port, port)
    write(out, builder.name, [cell])
    sizes[builder.name] = (builder.width, builder.height)

    dcell = DelayCell("orata_dcell", False)
    for port in ("VDD", "VSS", "NB", "HOLD", "INP", "INN", "OUTP", "OUTN"):
        dcell.label(dcell.cell, port, port)
    write(out, "orata_dcell", dcell.cells)
    sizes["orata_dcell"] = (dcell.width, dcell.height)

    # SLICE AND CHAIN
    # Every other slice is flipped about its VDD rail, so each side's output runs straight
    # into the input of the same side of the next slice.
    body = DelayCell("tda_slice_body", True)
    ports = ("VDD", "VSS", "NB", "HOLD", "INP", "INN", "OUTP", "OUTN", "QP", "QN")
    top = gdstk.Cell("orata_tda_slice")
    top.add(gdstk.Reference(body.cell))
    for port in ports:
        body.label(top, port, port)
    write(out, top.name, [top] + body.cells)
    sizes[top.name] = (body.width, body.height)

    chain = gdstk.Cell("orata_tda_chain")
    for stage in range(CHAIN_STAGES):
        offset, flipped = stage * body.width, stage % 2 == 1
        if flipped:
            chain.add(gdstk.Reference(body.cell, (offset / 1000, body.height / 1000), x_reflection=True))
        else:
            chain.add(gdstk.Reference(body.cell, (offset / 1000, 0)))
        body.label(chain, f"QP{stage + 1}", "QP", offset, flipped)
        body.label(chain, f"QN{stage + 1}", "QN", offset, flipped)
    last = (CHAIN_STAGES - 1) * body.width
    for text, net, offset in (("VDD", "VDD", 0), ("VSS", "VSS", 0), ("NB", "NB", 0),
                              ("HOLD", "HOLD", 0), ("INP", "INP", 0), ("INN", "INN", 0),
                              ("OUTP", "OUTP_exit", last), ("OUTN", "OUTN_exit", last)):
        body.label(chain, text, net, offset, (CHAIN_STAGES - 1) % 2 == 1 and offset == last)
    write(out, chain.name, [chain] + body.cells)
    sizes[chain.name] = (CHAIN_STAGES * body.width, body.height)

    for name, (width, height) in sizes.items():
        print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main()
