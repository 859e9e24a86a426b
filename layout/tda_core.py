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
# A tap ends this far from the cell's side: nsd.5a or psd.5a within the cell, difftap.3 to the next
# cell's tap.
TAP_INSET = DIFF_SPACE // 2

PAD_NEAR = PAD_GAP - POLY_CUT_END  # pad edge to its own diffusion
PAD_FAR = PAD_GAP + CUT + POLY_CUT_END


def column_step(length):
    return max(2 * COLUMN, length + CUT + 2 * GATE_CUT)


class Drawing:
    """Rectangles in nm on the kit's layers, into self.cell."""

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))

    def cut(self, layer, x, y):
        self.box(layer, x - CUT // 2, y - CUT // 2, x + CUT // 2, y + CUT // 2)

    def li(self, x, y0, y1):
        self.box(LI, x - LI_WIDTH // 2, y0, x + LI_WIDTH // 2, y1)

    def tap_rail(self, low, high, middle):
        """A tap from low to high centred on middle, with a row of licon and mcon on li1."""
        self.box(TAP, low, middle - TAP_HEIGHT // 2, high, middle + TAP_HEIGHT // 2)
        count = (high - low - 2 * TAP_CUT_END - CUT) // MCON_PITCH + 1
        start = (low + high - (count - 1) * MCON_PITCH) // 2 // 5 * 5  # x.1b
        for i in range(count):
            self.cut(LICON, start + i * MCON_PITCH, middle)
            self.cut(MCON, start + i * MCON_PITCH, middle)
        self.box(LI, low, middle - CUT // 2, high, middle + CUT // 2)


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


class Builder(Drawing):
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
            middle = (y0 + y1) // 2
            self.tap_rail(TAP_INSET, self.width - TAP_INSET, middle)
            self.box(PSDM if kind == "p" else NSDM, 0, y0 - IMPLANT, self.width, y1 + IMPLANT)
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
CHAIN_STAGES = 3


def probe_strips(x, net_in, net_out):
    return [Strip("p", x, 420, ["VDD", net_in, net_out], [150], ["xp"]),
            Strip("n", x, 420, ["VSS", net_in, net_out], [150], ["xn"])]


def probe():
    strips = probe_strips(EDGE, "A", "Y")
    builder = Builder("orata_probe", strips, [], [["A"], ["Y"]], strips[0].right() + EDGE)
    return builder, ["VDD", "VSS", "A", "Y"]


# DELAY CELL
# Heights in one side, from the VSS rail of side A; side B is its mirror about the VDD rail.
N_EDGE = 4100  # channel edge of the n row
TRACK = 260  # met1 track, wide enough for via.4a
PAD_WIDTH = CUT + 2 * POLY_CUT
PAD_HEIGHT = CUT + 2 * POLY_CUT_END
CHANNEL = 825  # a pad on the track clear of the tail's poly end, and of the p row by licon.9
P_EDGE = N_EDGE + CHANNEL
TRACK_Y = N_EDGE + 505  # input and output tracks, on the gate pads
SWITCH_PAD_Y = N_EDGE + 275  # licon.14
N_RAIL_PAD_Y = N_EDGE - 420 - 275  # pads of the 0.42 um devices on the rail side
P_RAIL_PAD_Y = P_EDGE + 420 + 335  # licon.9 with psdm.5a
TAIL_PAD_Y = N_EDGE - 3000 - 275
Q_Y = P_EDGE + 210
HOLD_P_Y = P_RAIL_PAD_Y + 500
VDD_Y = P_EDGE + 2000 + 300 + TAP_HEIGHT // 2  # centre of the VDD rail
SIDE_TOP = VDD_Y + RAIL // 2
# The two keepers share one p diffusion under the VDD rail, where the n tap stops: each probe
# gate runs up to it as one keeper's gate, and each drain drops to the probe pad of its side.
KEEPER_OFFSET = 75 + 55 + CUT // 2  # gate from the shared VDD terminal, licon.11
KEEPER_DRAIN = KEEPER_OFFSET + 75 + 55 + CUT // 2  # drain from the VDD terminal
KEEPER_END = KEEPER_DRAIN + DIFF_SIDE
KEEPER_DRAIN_Y = VDD_Y - 210 + DIFF_CUT_SIDE + CUT // 2
KEEPER_PAD_Y = VDD_Y - 210 - POLY_OVERHANG - 210 - PAD_HEIGHT // 2  # poly.2 to the other gate's end
RISER_TOP = KEEPER_PAD_Y - CUT // 2 - LI_CUT_END - LI_WIDTH
N_TAP = (RAIL - TAP_HEIGHT) // 2
P_TAP = VDD_Y - TAP_HEIGHT // 2
NB_Y = TAIL_PAD_Y
HOLDB_N_Y = N_EDGE - 1800
HOLD_N_Y = N_EDGE - 1400  # clear of the input gate's poly end
NARROW = 140  # m1.1, m2.1
NPC_SPACE = 270  # npc.2
OVERHANG = 250  # poly.7

# Columns of side A. A contacted terminal whose li1 runs beside a gate pad stands COLUMN from
# the gate; the output terminal is closer to the hold gates, whose pads are on the rail side.
SIDE_EDGE = 200
HOLD_DRAIN = SIDE_EDGE + DIFF_SIDE
HOLD_GATE = HOLD_DRAIN + COLUMN
TAIL_SOURCE = HOLD_GATE + COLUMN  # shared by the hold inverter and the series switch
SWITCH_GATE = TAIL_SOURCE + COLUMN
TAIL_GATE = SWITCH_GATE + 75 + COLUMN + 250
INPUT_GATE = TAIL_GATE + 250 + COLUMN + 75
SERIES_GATE = INPUT_GATE - 150 - COLUMN
SERIES_SOURCE = SERIES_GATE - COLUMN
OUTPUT = INPUT_GATE + COLUMN
OUTPUT_MCON = INPUT_GATE + 2 * (CUT // 2 + MET1_CUT_END) + 140  # m1.2 from the input track
HOLD_PULL = OUTPUT + 310  # xf and xd, clear of the input's wider diffusion by licon.9
RAIL_TERMINAL = HOLD_PULL + COLUMN
PROBE_GATE = RAIL_TERMINAL + COLUMN
PROBE_OUT = PROBE_GATE + COLUMN
CELL_WIDTH = PROBE_GATE + KEEPER_END + DIFF_SPACE // 2
TAP_END = PROBE_GATE - KEEPER_END - DIFF_SPACE
# The bias strap keeps a VSS strap between itself and the hold straps, whose edges would
# otherwise kick NB off its line.
GLOBAL_STRAPS = {"holdb": 460, "HOLD": 920, "VSS": 1380, "NB": 1840}


class Side(Drawing):
    """One side of the delay cell as drawn below the VDD rail: side A holds the hold inverter
    and the hold pull-up; side B holds the hold pull-down and the dummy in their places."""

    def __init__(self, name, side, with_probe):
        self.side = side
        self.with_probe = with_probe
        self.cell = gdstk.Cell(name)
        self.npc = []


    def mcon(self, x, y):
        self.cut(MCON, x, y)

    def via(self, x, y):
        self.box(VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)

    def track(self, x0, x1, y):
        self.box(MET1, x0, y - TRACK // 2, x1, y + TRACK // 2)

    def node_track(self, x0, x1, y, mcons):
        """A chain node's track: m1.1 wide, and wide enough for m1.4 only at its contacts."""
        self.box(MET1, x0, y - NARROW // 2, x1, y + NARROW // 2)
        for x in mcons:
            self.box(MET1, x - CUT // 2 - MET1_CUT_END, y - CUT // 2 - MET1_CUT,
                     x + CUT // 2 + MET1_CUT_END, y + CUT // 2 + MET1_CUT)

    # DEVICES
    def row(self, kind, edge, gates, ends, reach=None):
        """Gates (x, length, width) in one diffusion between two end terminals. A wider gate
        keeps poly.7 of diffusion on its near side, or reaches to reach[x] to take in a shared
        terminal's contacts, and the narrower gate takes the rest of the terminal."""
        reach = reach or {}
        sign = 1 if kind == "p" else -1
        for index, (x, length, width) in enumerate(gates):
            left = ends[0] - DIFF_SIDE if index == 0 else None
            right = ends[1] + DIFF_SIDE if index == len(gates) - 1 else None
            if left is None:
                before_x, before_length, before_width = gates[index - 1]
                left = (before_x + before_length // 2 if width <= before_width
                        else reach.get(x, x - length // 2 - OVERHANG))
            if right is None:
                after_x, after_length, after_width = gates[index + 1]
                right = (after_x - after_length // 2 if width <= after_width
                         else x + length // 2 + OVERHANG)
            self.box(DIFF, left, edge, right, edge + sign * width)

    def contacts(self, x, low, high):
        room = high - low - 2 * DIFF_CUT_SIDE
        count = max(1, (room - CUT) // COLUMN + 1)
        span = (count - 1) * COLUMN
        middle = (low + high) // 2
        ys = [middle - span // 2 + i * COLUMN for i in range(count)]
        for y in ys:
            self.cut(LICON, x, y)
        return ys[0] - CUT // 2 - LI_CUT_END, ys[-1] + CUT // 2 + LI_CUT_END

    def gate(self, x, length, low, high):
        self.box(POLY, x - length // 2, low, x + length // 2, high)

    def pad(self, x, y, length=150):
        half = max(length, PAD_WIDTH) // 2
        self.box(POLY, x - half, y - PAD_HEIGHT // 2, x + half, y + PAD_HEIGHT // 2)
        self.cut(LICON, x, y)
        self.npc.append([x - CUT // 2 - NPC_GROW, y - CUT // 2 - NPC_GROW,
                         x + CUT // 2 + NPC_GROW, y + CUT // 2 + NPC_GROW])
        self.li(x, y - PAD_HEIGHT // 2, y + PAD_HEIGHT // 2)

    def npc_boxes(self):
        boxes = [list(b) for b in self.npc]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    gap_x = max(a[0], b[0]) - min(a[2], b[2])
                    gap_y = max(a[1], b[1]) - min(a[3], b[3])
                    if gap_x < NPC_SPACE and gap_y < NPC_SPACE:
                        boxes[i] = [min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3])]
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        for b in boxes:
            self.box(NPC, *b)

    # RAILS AND WELLS
    def rails(self):
        for middle, low, high in ((RAIL // 2, TAP_INSET, CELL_WIDTH - TAP_INSET),
                                  (VDD_Y, TAP_INSET, TAP_END)):
            self.tap_rail(low, high, middle)
            self.box(MET1, 0, middle - RAIL // 2, CELL_WIDTH, middle + RAIL // 2)
        self.box(PSDM, 0, N_TAP - IMPLANT, CELL_WIDTH, N_TAP + TAP_HEIGHT + IMPLANT)
        self.box(NSDM, 0, N_EDGE - 3000 - IMPLANT, CELL_WIDTH, N_EDGE + IMPLANT)
        self.box(PSDM, 0, P_EDGE - IMPLANT, CELL_WIDTH, P_TAP - IMPLANT)
        self.box(NSDM, 0, P_TAP - IMPLANT, TAP_END + IMPLANT, SIDE_TOP)
        self.box(PSDM, TAP_END + IMPLANT, P_TAP - IMPLANT, CELL_WIDTH, SIDE_TOP)
        self.box(NWELL, -WELL_DIFF, P_EDGE - WELL_DIFF, CELL_WIDTH + WELL_DIFF, SIDE_TOP)

    def build(self):
        side_a = self.side == "a"
        probe = self.with_probe
        vss_li = RAIL // 2 - CUT // 2
        vdd_li = VDD_Y + CUT // 2
        self.rails()

        # ROWS
        # The hold inverter shares the tail's VSS terminal and the series switch's VDD
        # terminal; side B keeps its place empty.
        hold = [(HOLD_GATE, 150, 420)] if side_a else []
        n_gates = hold + [(SWITCH_GATE, 150, 2000), (TAIL_GATE, 500, 3000), (INPUT_GATE, 150, 1000),
                          (HOLD_PULL, 150, 420)]
        p_gates = hold + [(SERIES_GATE, 150, 2000), (INPUT_GATE, 150, 1000), (HOLD_PULL, 150, 420)]
        if probe:
            n_gates.append((PROBE_GATE, 150, 420))
            p_gates.append((PROBE_GATE, 150, 420))
        end = PROBE_OUT if probe else RAIL_TERMINAL
        self.row("n", N_EDGE, n_gates, (HOLD_DRAIN if side_a else TAIL_SOURCE, end),
                 {SWITCH_GATE: TAIL_SOURCE - DIFF_SIDE})
        self.row("p", P_EDGE, p_gates, (HOLD_DRAIN if side_a else SERIES_SOURCE, end),
                 {SERIES_GATE: SERIES_SOURCE - DIFF_SIDE})

        # HOLD INVERTER
        if side_a:
            self.gate(HOLD_GATE, 150, N_EDGE - 420 - POLY_OVERHANG, P_EDGE + 420 + POLY_OVERHANG)
            self.pad(HOLD_GATE, TRACK_Y)
            self.li(HOLD_GATE, TRACK_Y, HOLD_P_Y + CUT // 2)
            self.mcon(HOLD_GATE, HOLD_P_Y)
            self.contacts(HOLD_DRAIN, N_EDGE - 420, N_EDGE)
            self.contacts(HOLD_DRAIN, P_EDGE, P_EDGE + 420)
            low, _ = self.contacts(TAIL_SOURCE, P_EDGE, P_EDGE + 420)
            self.li(TAIL_SOURCE, low, vdd_li)

        # Side B copies the hold inverter's holdb wiring, which crosses the input track, so
        # that both inputs carry the same load.
        self.li(HOLD_DRAIN, HOLDB_N_Y - CUT // 2, P_RAIL_PAD_Y + CUT // 2)
        self.mcon(HOLD_DRAIN, HOLDB_N_Y)
        self.mcon(HOLD_DRAIN, P_RAIL_PAD_Y)

        # SWITCHES AND TAIL
        _, high = self.contacts(TAIL_SOURCE, N_EDGE - 2000, N_EDGE)
        self.li(TAIL_SOURCE, vss_li, high)
        self.gate(SWITCH_GATE, 150, N_EDGE - 2000 - POLY_OVERHANG, SWITCH_PAD_Y)
        self.pad(SWITCH_GATE, SWITCH_PAD_Y)
        self.li(SWITCH_GATE, HOLDB_N_Y - CUT // 2, SWITCH_PAD_Y)
        self.mcon(SWITCH_GATE, HOLDB_N_Y)
        self.gate(TAIL_GATE, 500, TAIL_PAD_Y, N_EDGE + POLY_OVERHANG)
        self.pad(TAIL_GATE, TAIL_PAD_Y, 500)
        self.mcon(TAIL_GATE, NB_Y)
        low, _ = self.contacts(SERIES_SOURCE, P_EDGE, P_EDGE + 2000)
        self.li(SERIES_SOURCE, low, vdd_li)
        self.gate(SERIES_GATE, 150, TRACK_Y, P_EDGE + 2000 + POLY_OVERHANG)
        self.pad(SERIES_GATE, TRACK_Y)
        self.li(SERIES_GATE, TRACK_Y, HOLD_P_Y + CUT // 2)
        self.mcon(SERIES_GATE, HOLD_P_Y)

        # HOLD PULL-UP, PULL-DOWN AND DUMMIES
        self.gate(HOLD_PULL, 150, N_RAIL_PAD_Y, N_EDGE + POLY_OVERHANG)
        self.pad(HOLD_PULL, N_RAIL_PAD_Y)
        if side_a:
            self.li(HOLD_PULL, vss_li, N_RAIL_PAD_Y)
        else:
            self.li(HOLD_PULL, HOLD_N_Y - CUT // 2, N_RAIL_PAD_Y)
            self.mcon(HOLD_PULL, HOLD_N_Y)
        self.gate(HOLD_PULL, 150, P_EDGE - POLY_OVERHANG, P_RAIL_PAD_Y)
        self.pad(HOLD_PULL, P_RAIL_PAD_Y)
        if side_a:
            self.mcon(HOLD_PULL, P_RAIL_PAD_Y)
        else:
            self.box(LI, HOLD_PULL, P_RAIL_PAD_Y - CUT // 2, RAIL_TERMINAL, P_RAIL_PAD_Y + CUT // 2)
        self.contacts(RAIL_TERMINAL, N_EDGE - 420, N_EDGE)
        self.li(RAIL_TERMINAL, vss_li, N_EDGE - 210 + CUT // 2 + LI_CUT_END)

        # The rail terminal's li1 stops short of the keeper drain's li1 and climbs to the VDD
        # rail in met1.
        self.contacts(RAIL_TERMINAL, P_EDGE, P_EDGE + 420)
        self.li(RAIL_TERMINAL, P_EDGE + 210 - CUT // 2 - LI_CUT_END, RISER_TOP)
        self.mcon(RAIL_TERMINAL, RISER_TOP - CUT // 2)
        self.box(MET1, RAIL_TERMINAL - CUT // 2 - MET1_CUT, RISER_TOP - CUT - MET1_CUT_END,
                 RAIL_TERMINAL + CUT // 2 + MET1_CUT, VDD_Y)

        # INPUT AND OUTPUT
        # Both run on one track: the output's li1 steps right so that its track clears the
        # end of the input track, and the next slice, flipped or not, takes it on.
        self.gate(INPUT_GATE, 150, N_EDGE - 1000 - POLY_OVERHANG, P_EDGE + 1000 + POLY_OVERHANG)
        self.pad(INPUT_GATE, TRACK_Y)
        self.mcon(INPUT_GATE, TRACK_Y)
        self.node_track(0, INPUT_GATE + CUT // 2 + MET1_CUT_END, TRACK_Y, [INPUT_GATE])
        self.cut(LICON, OUTPUT, N_EDGE - DIFF_CUT_SIDE - CUT // 2)
        self.cut(LICON, OUTPUT, P_EDGE + DIFF_CUT_SIDE + CUT // 2)
        self.li(OUTPUT, N_EDGE - DIFF_CUT_SIDE - CUT - LI_CUT_END, P_EDGE + DIFF_CUT_SIDE + CUT + LI_CUT_END)
        self.box(LI, OUTPUT, TRACK_Y - CUT // 2, OUTPUT_MCON + CUT // 2, TRACK_Y + CUT // 2)
        self.mcon(OUTPUT_MCON, TRACK_Y)
        self.node_track(OUTPUT_MCON - CUT // 2 - MET1_CUT_END, CELL_WIDTH, TRACK_Y, [OUTPUT_MCON, PROBE_GATE])

        # PROBE AND KEEPERS
        # The probe gate runs on to the shared keeper diffusion as the gate of the keeper
        # whose drain is the other output. Side A's gate steps left and side B's right, and each
        # keeper drain lies beyond the other gate, so the two outputs meet only in the keepers.
        step = -1 if side_a else 1
        gate_x = PROBE_GATE + step * KEEPER_OFFSET
        drain_x = PROBE_GATE - step * KEEPER_DRAIN
        low = N_EDGE - 420 - POLY_OVERHANG if probe else TRACK_Y - PAD_HEIGHT // 2
        self.gate(PROBE_GATE, 150, low, KEEPER_PAD_Y)
        self.pad(PROBE_GATE, TRACK_Y)
        self.mcon(PROBE_GATE, TRACK_Y)
        self.pad(PROBE_GATE, KEEPER_PAD_Y)
        self.box(POLY, PROBE_GATE, KEEPER_PAD_Y - PAD_HEIGHT // 2, gate_x, KEEPER_PAD_Y + PAD_HEIGHT // 2)
        self.gate(gate_x, 150, KEEPER_PAD_Y - PAD_HEIGHT // 2, VDD_Y + 210 + POLY_OVERHANG)
        if probe:
            self.contacts(PROBE_OUT, N_EDGE - 420, N_EDGE)
            self.contacts(PROBE_OUT, P_EDGE, P_EDGE + 420)
            self.li(PROBE_OUT, N_EDGE - 210 - CUT // 2 - LI_CUT_END, Q_Y + CUT // 2 + LI_CUT_END)
            self.mcon(PROBE_OUT, Q_Y)
            self.box(MET1, PROBE_OUT - 160, Q_Y - 140, PROBE_OUT + 160, Q_Y + 140)
        self.box(DIFF, PROBE_GATE - KEEPER_END, VDD_Y - 210, PROBE_GATE + KEEPER_END, VDD_Y + 210)
        self.cut(LICON, PROBE_GATE, VDD_Y)
        self.li(PROBE_GATE, VDD_Y - CUT // 2 - LI_CUT_END, VDD_Y + CUT // 2 + LI_CUT_END)
        self.mcon(PROBE_GATE, VDD_Y)
        self.cut(LICON, drain_x, KEEPER_DRAIN_Y)
        self.li(drain_x, KEEPER_PAD_Y - CUT // 2, KEEPER_DRAIN_Y + CUT // 2 + LI_CUT_END)
        self.box(LI, PROBE_GATE, KEEPER_PAD_Y - CUT // 2, drain_x, KEEPER_PAD_Y + CUT // 2)

        # TRACKS
        self.track(0, CELL_WIDTH, NB_Y)
        self.track(0, CELL_WIDTH, HOLD_N_Y)
        self.track(HOLD_GATE - CUT // 2 - MET1_CUT_END, SERIES_GATE + CUT // 2 + MET1_CUT_END, HOLD_P_Y)
        self.track(HOLD_DRAIN - CUT // 2 - MET1_CUT_END, SWITCH_GATE + CUT // 2 + MET1_CUT_END, HOLDB_N_Y)
        self.track(HOLD_DRAIN - CUT // 2 - MET1_CUT_END, HOLD_PULL + CUT // 2 + MET1_CUT_END, P_RAIL_PAD_Y)
        self.npc_boxes()
        return self.cell


def strap(cell, x, ys, landings=True, body=VIA + 2 * VIA_MET):
    """A met2 strap with a via at each of ys; a narrow body widens to its landings."""
    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                 layer=layer[0], datatype=layer[1]))

    for y in ys:
        if landings:
            add(MET1, x - VIA // 2 - VIA_MET_END, y - VIA // 2 - VIA_MET,
                x + VIA // 2 + VIA_MET_END, y + VIA // 2 + VIA_MET)
            add(VIA1, x - VIA // 2, y - VIA // 2, x + VIA // 2, y + VIA // 2)
        add(MET2, x - VIA // 2 - VIA_MET, y - VIA // 2 - VIA_MET_END,
            x + VIA // 2 + VIA_MET, y + VIA // 2 + VIA_MET_END)
    add(MET2, x - body // 2, min(ys), x + body // 2, max(ys))


class DelayCell:
    """Side A below the shared VDD rail, side B mirrored above it, and the met2 straps that
    join the nets of both sides."""

    def __init__(self, name, with_probe):
        cell_a = Side(f"{name}_a", "a", with_probe).build()
        cell_b = Side(f"{name}_b", "b", with_probe).build()
        self.width = CELL_WIDTH
        self.height = 2 * VDD_Y
        self.cell = gdstk.Cell(name)
        self.cells = [self.cell, cell_a, cell_b]
        self.cell.add(gdstk.Reference(cell_a))
        self.cell.add(gdstk.Reference(cell_b, (0, self.height / 1000), x_reflection=True))

        def both(y):
            return [y, self.height - y]

        strap(self.cell, GLOBAL_STRAPS["VSS"], both(RAIL // 2))
        strap(self.cell, GLOBAL_STRAPS["NB"], both(NB_Y))
        strap(self.cell, GLOBAL_STRAPS["holdb"], both(HOLDB_N_Y))
        strap(self.cell, GLOBAL_STRAPS["HOLD"], both(HOLD_N_Y) + both(HOLD_P_Y))
        self.cell.add(gdstk.rectangle((0, 0), (self.width / 1000, self.height / 1000),
                                      layer=BOUNDARY[0], datatype=BOUNDARY[1]))
        self.places = {"VDD": (self.width // 2, VDD_Y), "VSS": (self.width // 2, RAIL // 2),
                       "NB": (self.width // 2, NB_Y), "HOLD": (self.width // 2, HOLD_N_Y),
                       "INP": (INPUT_GATE // 2, TRACK_Y),
                       "OUTN": ((OUTPUT_MCON + PROBE_GATE) // 2, TRACK_Y), "QN": (PROBE_OUT, Q_Y)}
        for a, b in (("INP", "INN"), ("OUTN", "OUTP"), ("QN", "QP")):
            x, y = self.places[a]
            self.places[b] = (x, self.height - y)

    def place(self, net, flipped=False):
        x, y = self.places[net]
        return x, (self.height - y if flipped else y)

    def label(self, cell, text, net, offset=0, flipped=False):
        x, y = self.place(net, flipped)
        cell.add(gdstk.Label(text, ((x + offset) / 1000, y / 1000), layer=MET1_LABEL[0],
                             texttype=MET1_LABEL[1]))


# LINE DIODES
# Every place holds one string, and each line's places are symmetric about the centre
# place, so every line has its centroid at the array's centre. The line with an odd
# number of strings takes the centre. No two strings of one line are neighbours, and the
# slow, fast and VCO2 lines have their mean squared distances from the centre within 3 %
# of one another along the rows and 10 % along the columns.
# The tracks run in this order from the bar, so that the quiet lines of VCO1 and the
# SYNC-side cell stand between the slow chain's, VCO2's and the fast chain's.
LINES = {"c": "NBC", "v": "NBV", "s": "NBS", "y": "NBY", "f": "NBF"}
STRINGS = {"s": 10, "c": 10, "f": 9, "v": 10, "y": 6}
PLACEMENT = ["fscvsvcfv",  # top row first
             "vysfycscs",
             "cvfyfyfvc",
             "scscyfsyv",
             "vfcvsvcsf"]
UNIT_WIDTH = 1000
UNIT_LENGTH = 500
UNITS = 8  # in series in each string
UNIT_PITCH = UNIT_LENGTH + 210  # poly.2
END_GATE = CUT // 2 + GATE_CUT + UNIT_LENGTH // 2  # contact column to the nearest gate
STRING_SPAN = 2 * END_GATE + (UNITS - 1) * UNIT_PITCH  # drain column to source column
STRING_PITCH = STRING_SPAN + 2 * DIFF_SIDE + DIFF_SPACE
DIFF_LOW = TAP_HEIGHT // 2 + DIFF_SPACE  # above the centre of the row's VSS rail
DIFF_HIGH = DIFF_LOW + UNIT_WIDTH
BAR_Y = DIFF_HIGH + 190 + CUT // 2  # licon.14
LINE_TRACK = [BAR_Y + k * TRACK_PITCH for k in range(len(LINES))]
LINE_ROW = round_up(LINE_TRACK[-1] + VIA // 2 + VIA_MET + NARROW + RAIL // 2, 10)
DUMMY_ROW = round_up(BAR_Y + CUT // 2 + PAD_GAP + TAP_HEIGHT // 2, 10)
STRAP_START = 500  # from the drain column of the left dummies
STRAP_PITCH = 460


class LineArray(Drawing):
    """The NMOS line diodes of nbc, nbv, nbs, nby and nbf, a string of eight units in one
    diffusion for each place, with the drain at the left under the pad of the poly bar that
    joins the eight gates and the source at the right. Every row sits on a VSS rail of its
    own, the line rows carry a met1 track for each line, and the outer rows and columns are
    dummy strings on VSS."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.columns = len(PLACEMENT[0]) + 2
        self.rows = ["." * self.columns] + ["." + row + "." for row in reversed(PLACEMENT)] + \
                    ["." * self.columns]
        self.rail_y = [RAIL // 2]
        for row in self.rows:
            self.rail_y.append(self.rail_y[-1] + (DUMMY_ROW if set(row) == {"."} else LINE_ROW))
        self.width = self.columns * STRING_PITCH
        self.height = self.rail_y[-1] + RAIL // 2
        self.drain_x = [DIFF_SPACE // 2 + DIFF_SIDE + column * STRING_PITCH
                        for column in range(self.columns)]
        self.strap_x = {line: self.drain_x[0] + STRAP_START + k * STRAP_PITCH
                        for k, line in enumerate(LINES.values())}
        self.check_centroid()


    def check_centroid(self):
        for key in LINES:
            places = [(row, column) for row, text in enumerate(PLACEMENT)
                      for column, place in enumerate(text) if place == key]
            middle = ((len(PLACEMENT) - 1) / 2, (len(PLACEMENT[0]) - 1) / 2)
            if len(places) != STRINGS[key] or any(sum(p[i] for p in places) != STRINGS[key] * middle[i]
                                                  for i in (0, 1)):
                raise SystemExit(f"orata_tda_lines: line {LINES[key]} is off the centre")

    # RAILS
    def rail(self, y):
        self.tap_rail(TAP_INSET, self.width - TAP_INSET, y)
        self.box(PSDM, 0, y - TAP_HEIGHT // 2 - IMPLANT, self.width, y + TAP_HEIGHT // 2 + IMPLANT)
        self.box(MET1, 0, y - RAIL // 2, self.width, y + RAIL // 2)

    # STRINGS
    def contacts(self, x, y):
        room = UNIT_WIDTH - 2 * DIFF_CUT_SIDE
        count = (room - CUT) // COLUMN + 1
        first = y + DIFF_LOW + UNIT_WIDTH // 2 - (count - 1) * COLUMN // 2
        ys = [first + i * COLUMN for i in range(count)]
        for cut_y in ys:
            self.cut(LICON, x, cut_y)
        return ys[0] - CUT // 2 - LI_CUT_END, ys[-1] + CUT // 2 + LI_CUT_END

    def string(self, x, y, track):
        """One string with its drain column at x on the rail at y; track None makes a dummy."""
        source = x + STRING_SPAN
        self.box(DIFF, x - DIFF_SIDE, y + DIFF_LOW, source + DIFF_SIDE, y + DIFF_HIGH)
        gates = [x + END_GATE + i * UNIT_PITCH for i in range(UNITS)]
        for gate in gates:
            self.box(POLY, gate - UNIT_LENGTH // 2, y + DIFF_LOW - POLY_OVERHANG,
                     gate + UNIT_LENGTH // 2, y + BAR_Y)
        self.box(POLY, x - PAD_WIDTH // 2, y + BAR_Y - PAD_HEIGHT // 2,
                 gates[-1] + UNIT_LENGTH // 2, y + BAR_Y + PAD_HEIGHT // 2)
        self.cut(LICON, x, y + BAR_Y)
        self.box(NPC, x - CUT // 2 - NPC_GROW, y + BAR_Y - CUT // 2 - NPC_GROW,
                 x + CUT // 2 + NPC_GROW, y + BAR_Y + CUT // 2 + NPC_GROW)
        low, _ = self.contacts(x, y)
        if track is None:
            self.li(x, y, y + BAR_Y + CUT // 2 + LI_CUT_END)
        else:
            self.li(x, low, max(track + CUT // 2, y + BAR_Y + CUT // 2 + LI_CUT_END))
            self.cut(MCON, x, track)
        _, high = self.contacts(source, y)
        self.li(source, y, high)

    def build(self):
        for y in self.rail_y:
            self.rail(y)
        spans = {}
        for row, (y, text) in enumerate(zip(self.rail_y, self.rows)):
            self.box(NSDM, 0, y + TAP_HEIGHT // 2 + IMPLANT, self.width,
                     self.rail_y[row + 1] - TAP_HEIGHT // 2 - IMPLANT)
            for column, place in enumerate(text):
                x = self.drain_x[column]
                if place == ".":
                    self.string(x, y, None)
                    continue
                line = LINES[place]
                track = y + LINE_TRACK[list(LINES).index(place)]
                self.string(x, y, track)
                spans[line, track] = max(spans.get((line, track), 0), x)

        # TRACKS AND STRAPS
        for (line, track), last in spans.items():
            self.box(MET1, self.strap_x[line], track - TRACK_WIDTH // 2,
                     last + CUT // 2 + MET1_CUT_END, track + TRACK_WIDTH // 2)
        for line, x in self.strap_x.items():
            strap(self.cell, x, sorted(track for name, track in spans if name == line))
        strap(self.cell, self.drain_x[-1] + STRING_SPAN // 2, self.rail_y)
        self.box(BOUNDARY, 0, 0, self.width, self.height)

        # PORTS
        # Each line is labelled at its strap on its lowest track, since not every row holds every line.
        for line in LINES.values():
            self.label(line, self.strap_x[line], min(track for name, track in spans if name == line))
        self.label("VSS", self.width // 2, self.rail_y[0])
        return self.cell

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=MET1_LABEL[0],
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
                              ("OUTP", "OUTP", last), ("OUTN", "OUTN", last)):
        body.label(chain, text, net, offset, (CHAIN_STAGES - 1) % 2 == 1 and offset == last)
    write(out, chain.name, [chain] + body.cells)
    sizes[chain.name] = (CHAIN_STAGES * body.width, body.height)

    lines = LineArray("orata_tda_lines")
    write(out, "orata_tda_lines", [lines.build()])
    sizes["orata_tda_lines"] = (lines.width, lines.height)

    for name, (width, height) in sizes.items():
        print(f"{name}: {width / 1000:.2f} x {height / 1000:.2f} um")


if __name__ == "__main__":
    main()
