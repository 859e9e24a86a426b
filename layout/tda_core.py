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
MET1_PIN = (68, 16)
BOUNDARY = (235, 4)

# RULES, in nm, as the kit's Magic deck names them
CUT = 170  # licon.1, mcon.1
CUT_SPACE = 170  # licon.2
DIFF_CUT_SIDE = 60  # licon.5c
TAP_CUT_END = 120  # licon.7
POLY_CUT = 50  # licon.8
POLY_CUT_END = 80  # licon.8a
LI_CUT_END = 80  # li.5
LI_WIDTH = 170  # li.1, li.3
MCON_PITCH = 360  # mcon.1 + mcon.2
MET1_CUT = 30  # m1.4
MET1_CUT_END = 60  # m1.5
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


def mirrored(strip, axis, netmap):
    xs = strip.columns()
    return Strip(strip.kind, axis - xs[-1], strip.width,
                 [netmap.get(net, net) for net in reversed(strip.nets)],
                 list(reversed(strip.lengths)), list(reversed(strip.names)))


class Builder:
    """Draws one row of strips between a VSS and a VDD rail, wired through met1 tracks in
    the channel between the n and p rows. rows lists the nets of each track from the n side;
    a net in edges runs to the cell's left or right side, links add a contact on a further
    net where a vertical wire already crosses its track, and stretch lengthens a track."""

    def __init__(self, name, strips, jumps, rows, width, edges=None, links=(), stretch=()):
        self.name = name
        self.strips = strips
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
        wide = {k: max([s.width for s in self.strips if s.kind == k], default=0) for k in "pn"}
        reach = {k: wide[k] + POLY_OVERHANG for k in "pn"}
        for strip in self.strips:
            rail = "VDD" if strip.kind == "p" else "VSS"
            gates = strip.nets[1::2]
            if rail in gates:
                reach[strip.kind] = max(reach[strip.kind], strip.width + PAD_FAR + 190)
        for kind, left, right in self.jumps:
            strip_widths = [s.width for s in self.strips if s.kind == kind]
            reach[kind] = max(reach[kind], max(strip_widths) + 2 * LI_WIDTH + LI_WIDTH)
        reach = {k: max(reach[k], wide[k] + DIFF_SPACE + 30) for k in "pn"}
        self.far = reach
        tracks = self.assign_tracks()
        self.bottom_tap = (RAIL - TAP_HEIGHT) // 2
        tap_top = self.bottom_tap + TAP_HEIGHT
        self.y_n = round_up(tap_top + reach["n"], 10)
        first = self.y_n + PAD_FAR + 220
        self.track_y = {net: first + row * TRACK_PITCH for net, row in tracks.items()}
        self.y_p = first + (self.row_count - 1) * TRACK_PITCH + 220 + PAD_FAR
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
# Tracks of the delay cell from the n side. Each output leaves on the row where the next
# cell's input enters, so slices abut into a chain, and it crosses to that row at the gate
# of its probe. The two rails of a stage carry wires of equal length: the input consumed
# on the near side and the output that starts further right are stretched to match.
# HOLD keeps the switching rows off NB, and holdb keeps the two rails apart; both are
# static while the chains run. A second HOLD track above OUTN gives it the shield that
# OUTP has below.
CELL_ROWS = [["NB"], ["HOLD"], ["OUTP"], ["INP", "OUTP_exit"], ["holdb", "QP", "QN"],
             ["INN", "OUTN_exit"], ["OUTN"], ["HOLD_top"]]
CELL_EDGES = {"INP": "left", "INN": "left", "OUTP_exit": "right", "OUTN_exit": "right",
              "NB": "left right", "HOLD": "left right", "HOLD_top": "left right"}
CHAIN_STAGES = 3


def probe_strips(x, net_in, net_out):
    return [Strip("p", x, 420, ["VDD", net_in, net_out], [150], ["xp"]),
            Strip("n", x, 420, ["VSS", net_in, net_out], [150], ["xn"])]


def probe():
    strips = probe_strips(EDGE, "A", "Y")
    builder = Builder("orata_probe", strips, [], [["A"], ["Y"]], strips[0].right() + EDGE)
    return builder, ["VDD", "VSS", "A", "Y"]


def delay_strips():
    # Side A from the left edge; the hold inverter sits on the centre line.
    switch = Strip("n", EDGE, 2000, ["VSS", "holdb", "sa"], [150], ["xsn_a"])
    tail = Strip("n", switch.right() + STRIP_GAP, 3000, ["sa", "NB", "ta"], [500], ["xt_a"])
    inverter_n = Strip("n", tail.right() + STRIP_GAP, 1000, ["ta", "INP", "OUTN"], [150], ["xn_a"])
    dummy = Strip("n", inverter_n.right() + STRIP_GAP, 420, ["OUTN", "VSS", "VSS"], [150], ["xd_a"])
    inverter_p = Strip("p", inverter_n.x, 1000, ["upa", "INP", "OUTN"], [150], ["xp_a"])
    pull_up = Strip("p", dummy.x, 420, ["OUTN", "holdb", "VDD", "OUTP", "OUTN"], [150, 150],
                    ["xf_a", "xk_a"])
    series = Strip("p", tail.columns()[1] - 3 * COLUMN, 2000, ["VDD", "HOLD", "upa"], [150], ["xsp_a"])
    side_a = [switch, tail, inverter_n, dummy, series, inverter_p, pull_up]
    jumps_a = [("n", switch.right(), tail.x), ("n", tail.right(), inverter_n.x),
               ("p", series.right(), inverter_p.x)]

    hold_x = pull_up.right() + STRIP_GAP
    hold = [Strip("p", hold_x, 420, ["VDD", "HOLD", "holdb"], [150], ["xih_p"]),
            Strip("n", hold_x, 420, ["VSS", "HOLD", "holdb"], [150], ["xih_n"])]
    axis = 2 * hold[0].columns()[1]

    # Side B is side A mirrored, but for the gates of its hold pull-down and of its dummy.
    netmap = {"INP": "INN", "OUTN": "OUTP", "OUTP": "OUTN", "upa": "upb", "ta": "tb", "sa": "sb"}
    side_b = []
    for strip in side_a:
        other = mirrored(strip, axis, netmap)
        other.names = [name.replace("_a", "_b") for name in other.names]
        if strip is dummy:
            other.nets[1] = "HOLD"
        if strip is pull_up:
            other.nets[3] = "VDD"
        side_b.append(other)
    jumps_b = [(kind, axis - right, axis - left) for kind, left, right in jumps_a]
    strips = side_a + hold + side_b
    stretch = [(min(columns(strips, "INN")), "INP"), (min(columns(strips, "OUTN")), "OUTP")]
    shield = [(x, "HOLD_top") for x in columns([s for s in strips if s.kind == "p"], "HOLD")]
    return strips, jumps_a + jumps_b, axis, stretch, shield


def columns(strips, net):
    return [x for strip in strips for x, name in zip(strip.columns(), strip.nets) if name == net]


def dcell():
    strips, jumps, width, stretch, shield = delay_strips()
    builder = Builder("orata_dcell", strips, jumps, CELL_ROWS, width, CELL_EDGES, shield, stretch)
    return builder, ["VDD", "VSS", "NB", "INP", "INN", "OUTP", "OUTN", "HOLD"]


def slice_body():
    strips, jumps, width, stretch, shield = delay_strips()
    probe_p = probe_strips(width - EDGE + STRIP_GAP, "OUTP", "QP")
    probe_n = probe_strips(probe_p[0].right() + STRIP_GAP, "OUTN", "QN")
    links = shield + [(probe_p[0].columns()[1], "OUTP_exit"), (probe_n[0].columns()[1], "OUTN_exit")]
    return Builder("tda_slice_body", strips + probe_p + probe_n, jumps, CELL_ROWS,
                   probe_n[0].right() + EDGE, CELL_EDGES, links, stretch)


def write(out, name, cells):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in cells:
        library.add(cell)
    library.write_gds(out / f"{name}.gds")


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    out.mkdir(parents=True, exist_ok=True)
    sizes = {}

    for make in (probe, dcell):
        builder, ports = make()
        cell = builder.build()
        for port in ports:
            builder.label(cell, port, port)
        write(out, builder.name, [cell])
        sizes[builder.name] = builder

    # SLICE AND CHAIN
    body = slice_body()
    body_cell = body.build()
    ports = {"VDD": "VDD", "VSS": "VSS", "NB": "NB", "HOLD": "HOLD", "INP": "INP", "INN": "INN",
             "OUTP": "OUTP", "OUTN": "OUTN", "QP": "QP", "QN": "QN"}
    top = gdstk.Cell("orata_tda_slice")
    top.add(gdstk.Reference(body_cell))
    for text, net in ports.items():
        body.label(top, text, net)
    write(out, top.name, [top, body_cell])
    sizes[top.name] = body

    chain = gdstk.Cell("orata_tda_chain")
    for stage in range(CHAIN_STAGES):
        offset = stage * body.width
        chain.add(gdstk.Reference(body_cell, (offset / 1000, 0)))
        body.label(chain, f"QP{stage + 1}", "QP", offset)
        body.label(chain, f"QN{stage + 1}", "QN", offset)
    last = (CHAIN_STAGES - 1) * body.width
    for text, net, offset in (("VDD", "VDD", 0), ("VSS", "VSS", 0), ("NB", "NB", 0),
                              ("HOLD", "HOLD", 0), ("INP", "INP", 0), ("INN", "INN", 0),
                              ("OUTP", "OUTP_exit", last), ("OUTN", "OUTN_exit", last)):
        body.label(chain, text, net, offset)
    write(out, chain.name, [chain, body_cell])

    for name, builder in sizes.items():
        print(f"{name}: {builder.width / 1000:.2f} x {builder.height / 1000:.2f} um")
    print(f"orata_tda_chain: {CHAIN_STAGES * body.width / 1000:.2f} x {body.height / 1000:.2f} um")


if __name__ == "__main__":
    main()
