"""Command benches of the channel: the amplifier and fine stage swept over the residue."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from . import calibrate, measure, sim
from .code import CodeError, Raw, assemble, phase, steps, COARSE_BITS, FINE_OFS

# AMPLIFIER AND FINE STAGE
# The deck holds what the channel holds around the amplifier: bias, VCO1 with its phase
# detectors and control loads, the amplifier, VCO2 with its detectors and bank loads.
# STOPOUT0 and SYNC come from standard-cell drivers as in the control block.
FIXTURE = """
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vrange range0 0 {range_volts}
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
xtda vdd 0 nb range ins inf start2 stop2 end clr nbs nbv orata_tda_core
xvco2 vdd 0 nbs start2 0 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco2
xck2 stop2 0 0 vdd vdd pdclk2 sky130_fd_sc_hd__buf_4
{detectors}
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl({clr})
{drive}"""

# INS and INF from standard-cell drivers, for the edge pair that times the stages
EDGES = """
xins ins0 0 0 vdd vdd ins sky130_fd_sc_hd__buf_2
xinf inf0 0 0 vdd vdd inf sky130_fd_sc_hd__buf_2
vins ins0 0 pwl({ins})
vinf inf0 0 pwl({inf})
{coarse}"""

# VCO1 with its detectors and control loads, for the phase step and the armed edge. PD1
# samples once at a STOP 0.8 ns after RUN1 through the control's clock path, since its
# kickback delays the later edges of VCO1 by up to about 30 ps, as in a conversion.
COARSE = """
xvco1 vdd 0 nbv run1 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xrun run0 0 0 vdd vdd run1 sky130_fd_sc_hd__buf_2
vrun run0 0 pwl({run})
vstop stop0 0 pwl({stop})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
xstopg stop vdd 0 0 vdd vdd stopgn sky130_fd_sc_hd__nand2_2
xpdclk1 stopgn 0 0 vdd vdd pdclk1 sky130_fd_sc_hd__clkinv_4
"""


# The channel around the amplifier for the residue sweep. VCO1 starts on RUN1 and is
# frozen by its own SYNC; SYNC is phase 0 through a slice of the control, armed by ARMEN,
# and STOPOUT0 is STOP through the replica slice, each on a bus as in the control; PD1
# samples VCO1 at STOP through the control's clock path. The other seven slices load
# their phases and the SYNC bus but are never armed: their gates' outputs stay low, so
# each stands as its two gates and its bus driver, off, without the flip-flop.
SURROUNDINGS = """
xtie 0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1
xrsti clr 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
xrstnl clr 0 0 vdd vdd rstn sky130_fd_sc_hd__inv_2
vrun run0 0 pwl({run})
xrun run0 0 0 vdd vdd run1 sky130_fd_sc_hd__buf_2
xvco1 vdd 0 nbv run1 frz1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
vstop stop0 0 pwl({stop})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
xstopg stop hi 0 0 vdd vdd stopgn sky130_fd_sc_hd__nand2_2
xpdclk1 stopgn 0 0 vdd vdd pdclk1 sky130_fd_sc_hd__clkinv_4
varmen armen0 0 pwl({armen})
xarmen armen0 0 0 vdd vdd armen sky130_fd_sc_hd__buf_2
xph0 vdd 0 rstn hi ph0 hi armen lo nc0 syncbus orata_ctrl_phase
{unarmed}
xsync syncbus 0 0 vdd vdd inf sky130_fd_sc_hd__clkinv_2
xsynckeep inf rst 0 0 vdd vdd syncbus sky130_fd_sc_hd__einvn_0
xsyncpre lo rstn 0 0 vdd vdd syncbus sky130_fd_sc_hd__einvn_2
xstopslice vdd 0 rstn hi stop hi hi vdd stopx stopbus orata_ctrl_phase
xstopbus1 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus2 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus3 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus4 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus5 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus6 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopbus7 hi lo 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvp_1
xstopout stopbus 0 0 vdd vdd ins sky130_fd_sc_hd__clkinv_2
xstopkeep ins rst 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvn_0
xstoppre lo rstn 0 0 vdd vdd stopbus sky130_fd_sc_hd__einvn_2
xsyncd inf 0 0 vdd vdd syncd sky130_fd_sc_hd__dlygate4sd1_1
xstopoutd ins 0 0 vdd vdd stopoutd sky130_fd_sc_hd__dlygate4sd1_1
xfrz syncd lo 0 0 vdd vdd frz1 sky130_fd_sc_hd__or2_2
cw_sync inf 0 6f
cw_stopout0 ins 0 6f
"""


UNARMED = "\n".join(f"xcount{j} ph{j} lo 0 0 vdd vdd nc{j} sky130_fd_sc_hd__and2_1\n"
                     f"xarm{j} ph{j} lo 0 0 vdd vdd ncl{j} sky130_fd_sc_hd__and2_1\n"
                     f"xdrive{j} hi lo 0 0 vdd vdd syncbus sky130_fd_sc_hd__einvp_1" for j in range(1, 8))


def detectors(coarse, slices=False):
    """PD2 with its bank loads; with coarse, PD1 and the wire on VCO1's phases, and the
    control's gates on them unless the control's own slices are in the deck."""
    lines = []
    for j in range(4):
        lines.append(f"xpd2{j} vdd 0 pdclk2 ph2{j} ph2{j + 4} p2{j} pb2{j} d2{j} orata_pd")
        if coarse:
            lines.append(f"xpd1{j} vdd 0 pdclk1 ph{j} ph{j + 4} q1{j} qb1{j} d1{j} orata_pd")
    for j in range(8):
        lines.append(f"xl2{j} ph2{j} 0 0 0 vdd vdd l2{j} sky130_fd_sc_hd__and2_1")
        lines.append(f"cw2{j} ph2{j} 0 3f")
        if coarse:
            if not slices:
                lines.append(f"xla{j} ph{j} 0 0 0 vdd vdd la{j} sky130_fd_sc_hd__and2_1")
                lines.append(f"xlb{j} ph{j} 0 0 0 vdd vdd lb{j} sky130_fd_sc_hd__and2_1")
            lines.append(f"cw1{j} ph{j} 0 4f")
    return "\n".join(lines)


def pwl(edges, volts, edge=60e-12):
    """A pwl source from (time, level) steps, starting low."""
    points = [(0.0, 0.0)]
    for time, level in edges:
        points += [(time, points[-1][1]), (time + edge, level * volts)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


def deck(mode, events, run_at, stop):
    """events: (start of INS, delay of INF, time high), each followed by a CLR pulse; run_at starts VCO1."""
    volts = sim.vdd()
    ins, inf, clr = [], [], [(0.1e-9, 1), (0.5e-9, 0)]
    for start, delay, high in events:
        ins += [(start, 1), (start + high, 0)]
        inf += [(start + delay, 1), (start + high, 0)]
        clr += [(start + high, 1), (start + high + CLR_WIDTH, 0)]
    coarse = ""
    if run_at:
        kick = [(run_at + 0.8e-9, 1), (run_at + 1.5e-9, 0)]
        coarse = COARSE.format(run=pwl([(run_at, 1)], volts), stop=pwl(kick, volts))
    drive = EDGES.format(ins=pwl(ins, volts), inf=pwl(inf, volts), coarse=coarse)
    return FIXTURE.format(vdd="{vdd}", range_volts="{vdd}" if mode == "wide" else 0, detectors=detectors(bool(run_at)),
                          clr=pwl(clr, volts), drive=drive), stop


def surrounded(mode, events, stop):
    """events: (start, STOP time, ARMEN time, time high), each followed by a CLR pulse.

    RUN1 rises at the start, and STOP, ARMEN and RUN1 fall when CLR rises."""
    volts = sim.vdd()
    run, stops, armen, clr = [], [], [], [(0.1e-9, 1), (0.5e-9, 0)]
    for start, t_stop, t_armen, high in events:
        run += [(start, 1), (start + high, 0)]
        stops += [(t_stop, 1), (start + high, 0)]
        armen += [(t_armen, 1), (start + high, 0)]
        clr += [(start + high, 1), (start + high + CLR_WIDTH, 0)]
    drive = SURROUNDINGS.format(run=pwl(run, volts), stop=pwl(stops, volts), armen=pwl(armen, volts), unarmed=UNARMED)
    return FIXTURE.format(vdd="{vdd}", range_volts="{vdd}" if mode == "wide" else 0,
                          detectors=detectors(True, slices=True), clr=pwl(clr, volts), drive=drive), stop


def slow(k, side="p"):
    return f"xtda.s{k}{side}"


def fast(k, side="p"):
    return f"xtda.f{k}{side}"


def grant(k, top=""):
    return f"{top}xtda.e{k}"


FINE_NODES = ["start2", "pdclk2"] + [f"p2{j}" for j in range(4)] + [f"ph2{j}" for j in range(8)]


def fine_count(waves, start, high, half):
    """(code, VCO2 launch, PD2 sample, bank A, bank B, reading) of the conversion begun at start, or None
    if PD2 was not clocked in time to decide before the read at start + high."""
    launch = sim.first(waves["start2"], half, True, start)
    clocks = sim.crossings(waves["pdclk2"], half, True, start, start + high - PD2_DECIDE)
    if not clocks:
        return None
    sample = clocks[0]
    # The fine banks count up to their gate, which closes about when PD2 samples.
    bank_a = len(sim.crossings(waves["ph20"], half, True, launch - 0.2e-9, sample))
    bank_b = len(sim.crossings(waves["ph24"], half, True, launch - 0.2e-9, sample))
    reading = phase([int(sim.value(waves[f"p2{j}"], start + high) > half) for j in range(4)])
    return steps(bank_a, bank_b, reading, FINE_OFS), launch, sample, bank_a, bank_b, reading


def fired_stage(waves, start, stop, half, top=""):
    """The stage whose grant ends the stair: the first of the detecting stages to rise, or None."""
    fired = [(times[0], k) for k in range(1, STAGES + 1)
             if (times := sim.crossings(waves[grant(k, top)], half, True, start, stop))]
    return min(fired)[1] if fired else None


@dataclass
class Setup:
    tphi: float
    armed: float  # the phase-0 edge that a conversion arms, after RUN1
    ts: float
    tf: float
    replica: float  # what SYNC - STOPOUT0 holds beyond the residue
    edges: list  # residue at which the crossover moves from stage k to k + 1, k = 1 .. STAGES
    backstop: float  # from INS to the backstop stage's edge
    clocking: float  # from a grant to PD2's clock
    anchors: list  # (stage, fine code) of the probe pairs


def setup(mode):
    """Phase step, stage edge times and two anchored fine codes from one run of the amplifier with VCO1.

    The residue is taken from the replica's own path alone, as the calibration does;
    reframe moves it onto the channel's window."""
    volts, half = sim.vdd(), sim.vdd() / 2
    probes = [(8e-9 + i * PROBE_PERIOD, delay, PROBE_HIGH) for i, delay in enumerate(PROBE_DELAYS)]
    body, stop = deck(mode, probes, 1e-9, probes[-1][0] + PROBE_HIGH + 1e-9)
    stages = range(STAGES + 1)
    nodes = ([f"ph{j}" for j in range(8)] + ["run1", "ins", "inf", "xtda.sclk"] + [slow(BACKSTOP)]
             + [name(k, side) for name in (slow, fast) for k in stages for side in "pn"]
             + [grant(k) for k in range(1, STAGES + 1)] + FINE_NODES)
    waves = sim.run("tda_setup", body, nodes, stop)
    edges = sim.crossings(waves["ph1"], half, True, 1e-9, 8e-9)
    if len(edges) < 5:
        raise sim.SimError(f"VCO1 gave {len(edges)} edges of phase 1 in 7 ns")
    tphi = (edges[-1] - edges[-3]) / 16
    t_run = sim.first(waves["run1"], half, True, 0.5e-9)
    armed = sim.first(waves["ph0"], half, True, t_run + FIRST_WRAP) - t_run

    # Stage edge times from the first pair, which no crossover disturbs before stage 1
    begin = probes[0][0] - 0.5e-9
    t_ins = sim.first(waves["ins"], half, True, begin)
    t_inf = sim.first(waves["inf"], half, True, begin)
    s = [sim.first(waves[slow(k)], half, True, begin) - t_ins for k in stages]
    f = [sim.first(waves[fast(k)], half, True, begin) - t_inf for k in stages]
    ts, tf = (s[-1] - s[0]) / STAGES, (f[-1] - f[0]) / STAGES
    if ts <= tf:
        raise sim.SimError(f"the fast chain is not faster: ts {ts * 1e12:.1f} ps, tf {tf * 1e12:.1f} ps")
    backstop = sim.first(waves[slow(BACKSTOP)], half, True, begin) - t_ins

    # The residue is SYNC - STOPOUT0 at the amplifier's pins less what the channel adds to
    # it: the 5.5 steps that the STOPOUT replica stands for and the copy of the STOP-to-PDCLK1
    # path.
    replica = REPLICA_STEPS * tphi + sim.first(waves["xtda.sclk"], half, True, begin) - t_ins
    # The detectors compare the falling outputs of the two chains, so the fast edge leads
    # at stage k while INF - INS is under the gap between those.
    fall = lambda name, k, t: sim.first(waves[name(k, "n")], half, False, begin) - t
    crossings = [fall(slow, k, t_ins) - fall(fast, k, t_inf) - replica for k in range(1, STAGES + 1)]

    # A pair beyond the amplifier's range reaches the backstop and anchors nothing.
    anchors, clocking = [], []
    for start, delay, high in probes:
        stage = fired_stage(waves, start - 0.5e-9, start + high, half)
        found = fine_count(waves, start - 0.5e-9, high, half)
        if stage is not None and found is not None:
            anchors.append((stage, found[0]))
            granted = sim.first(waves[grant(stage)], half, True, start - 0.5e-9)
            clocking.append(found[2] - granted)
    if not anchors:
        raise sim.SimError("no probe pair of the setup run crossed over with a PD2 decision")
    return Setup(tphi, armed, ts, tf, replica, crossings, backstop, max(clocking), anchors)


def reframe(found, top):
    """The setup's residues moved so that SYNC - STOPOUT0 at the top of the channel's window is 1.5 steps."""
    replica = top - 1.5 * found.tphi
    found.edges = [edge + found.replica - replica for edge in found.edges]
    found.replica = replica
    return found


def stair_shift(edges, fired):
    """The shift of the stage edges that puts each (residue, stage) of fired on its stage's stair.

    Each point allows a range of shifts one stair wide; the middle of their common part is
    taken, or the mean of their middles where they have none.
    """
    if not fired:
        raise sim.SimError("no placement point fired a detecting stage")
    bounds = stair_bounds(edges)
    ranges = [(r - bounds[k][1], r - bounds[k][0]) for r, k in fired]
    low, high = max(a for a, _ in ranges), min(b for _, b in ranges)
    if low <= high:
        return (low + high) / 2
    return sum(a + b for a, b in ranges) / (2 * len(ranges))


def stair_bounds(edges):
    """(low, high) residue of each stage's stair; the first stair is taken as wide as the second."""
    bounds = {1: (2 * edges[0] - edges[1], edges[0])}
    for k in range(2, len(edges) + 1):
        bounds[k] = (edges[k - 2], edges[k - 1])
    return bounds


class Surroundings:
    """Points of the amplifier in the channel's surroundings, each at a planned residue."""

    def __init__(self, mode, found):
        self.mode, self.found, self.offset = mode, found, 0.0
        # Each point is read after its slowest case: the grant of the last detecting stage,
        # which comes with the slow edge at the backstop stage, PD2's clock after it and
        # PD2's decision. A grant clocks PD2 about 0.55 ns later at tt, and with 0.8 ns
        # more the grants of stage 9 at ss_cold clocked PD2 just at the read's limit.
        self.high = found.armed + found.backstop + found.clocking + 1.2e-9
        self.period = self.high + 1.9e-9

    def events(self, residues):
        """Each point starts VCO1, arms its phase-0 edge two steps ahead and places STOP so that
        SYNC - STOPOUT0 gives the residue; SYNC comes a slice delay after the armed edge, as
        STOPOUT0 after STOP. The first point is run twice and its first run dropped: the buses,
        VCO1 and the amplifier then start every measured point from the state that a
        conversion leaves."""
        armed, replica, tphi, period = self.found.armed, self.found.replica, self.found.tphi, self.period
        return [(1e-9 + i * period, 1e-9 + i * period + armed - r - replica, 1e-9 + i * period + armed - 2 * tphi,
                 self.high) for i, r in enumerate(residues[:1] + residues)]

    def points(self, name, residues):
        """(residue, code, stage, VCO2 step or None) of each point, in the residues' order; the residue
        is taken from SYNC and STOPOUT0 as they came."""
        half = sim.vdd() / 2
        events = self.events([r - self.offset for r in residues])
        body, stop = surrounded(self.mode, events, events[-1][0] + self.period)
        nodes = ["ins", "inf"] + FINE_NODES + [grant(k) for k in range(1, STAGES + 1)]
        waves = sim.run(name, body, nodes, stop)
        found = []
        for start, _, _, length in events[1:]:
            r = sim.first(waves["inf"], half, True, start) - sim.first(waves["ins"], half, True, start) - self.found.replica
            try:
                read = fine_count(waves, start, length, half)
            except CodeError as error:
                print(f"point residue_ps={r * 1e12:.3f} {error}")
                read = None
            if read is None:
                print(f"point residue_ps={r * 1e12:.3f} no fine code")
                found.append((r, None, None, None))
                continue
            code, launch, clocked, bank_a, bank_b, reading = read
            # VCO2's step from its steady edges, VCO2_SETTLE after its start
            vco2 = [edge for j in range(8)
                    for edge in sim.crossings(waves[f"ph2{j}"], half, True, launch + VCO2_SETTLE, clocked)]
            stage = fired_stage(waves, start, start + length, half)
            print(f"point residue_ps={r * 1e12:.3f} out_ps={(clocked - launch) * 1e12:.3f} "
                  f"a={bank_a} b={bank_b} reading={reading} code={code} stage={stage} vco2_edges={len(vco2)}")
            found.append((r, code, stage, measure.phase_step(vco2) if len(vco2) >= 4 else None))
        return found

    def placement(self, low, high):
        """Stage edges moved onto the channel's stairs by two points at low and high, and those points.

        The slices' delays from the armed edge to SYNC and from STOP to STOPOUT0 differ by a
        few tens of ps over the corners, so the two points measure that offset, and every
        later point is placed with it. The setup run's stage edges, whose two edges never
        meet, lie up to about a stair from the channel's, where the edges meet at the stage
        fired, so they are moved by the shift that puts each point inside its stair.
        """
        ends = [low, high]
        placed = self.points("tda_place", ends)
        offsets = [r - planned for (r, *_), planned in zip(placed, ends)]
        self.offset = sum(offsets) / len(offsets)
        print(f"sweep_offset_ps = {self.offset * 1e12:.3f}")
        shift = stair_shift(self.found.edges, [(r, k) for r, _, k, _ in placed if k is not None])
        print(f"prediction_shift_ps = {shift * 1e12:.3f}")
        return [edge + shift for edge in self.found.edges], placed


def tda(mode):
    found = setup(mode)
    found = reframe(found, window_top("tda_top", found.tphi))
    tphi, ts, tf = found.tphi, found.ts, found.tf

    print(f"tphi_ps = {tphi * 1e12:.3f}")
    print(f"ts_ps = {ts * 1e12:.3f}")
    print(f"tf_ps = {tf * 1e12:.3f}")

    # The wide LSB is about 0.8 Tphi, so its window spans three phase steps from 0.4, 0.1
    # step below the channel's residues of 0.5 to 1.5 steps. The window holds at least
    # three codes, so that an amplifier whose gain has fallen still gives its LSB rather
    # than too few edges.
    low, high_end = WINDOWS[mode]
    least = 3 * (ts - tf) / tphi
    if high_end - low < least:
        # upwards, into the amplifier's range, since below its window the first stages are uneven
        high_end = low + least
        print(f"note: window widened to {low:.3f} to {high_end:.3f} phase steps for codes of {(ts - tf) * 1e12:.1f} ps")

    # Points on the predicted stairs that meet the window, two a stair (one in a mismatch
    # sample and in wide mode)
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    fractions = [0.5] if mode == "wide" or sample else [1 / 3, 2 / 3]
    surround = Surroundings(mode, found)
    edges, placed = surround.placement(low * tphi, high_end * tphi)
    # A residue crosses over by the last detecting stage up to that stage's edge.
    print(f"range_steps = {edges[-1] / tphi:.4f}")
    bounds = stair_bounds(edges)
    chosen = [k for k, (a, b) in bounds.items() if b > low * tphi and a < high_end * tphi]
    planned = [(k, bounds[k][0] + share * (bounds[k][1] - bounds[k][0])) for k in chosen for share in fractions]

    # Every point must fire its stair's stage, the points of a stair must agree, and each
    # stair must read one code more than the stair below it.
    points = surround.points("tda_points", [r for _, r in planned])
    codes, failed = {}, set()
    for (k, _), (_, code, stage, _) in zip(planned, points):
        if code is None or stage != k or codes.setdefault(k, code) != code:
            failed.add(k)
    for below, above in zip(chosen, chosen[1:]):
        if below not in failed and above not in failed and codes[above] - codes[below] != 1:
            failed.add(above)

    # A failed stair is swept densely from the middle of the stair below it to the middle
    # of the stair above, which holds both of its edges.
    dense = []
    if failed:
        step = (ts - tf) / POINTS_PER_CODE[mode]
        spans = []
        for k in sorted(failed):
            a, b = sum(bounds[max(k - 1, 1)]) / 2, sum(bounds[min(k + 1, STAGES)]) / 2
            if spans and a <= spans[-1][1]:
                spans[-1] = (spans[-1][0], b)
            else:
                spans.append((a, b))
        residues = [a + i * step for a, b in spans for i in range(int((b - a) / step) + 1)]
        dense = surround.points("tda_dense", residues)
    print(f"dense_stairs = {len(failed)}")

    # The staircase of every point: with two points a stair, a code edge lies midway between
    # the last point of one code and the first of the next, within a third of a predicted
    # stair where the points confirmed it. Points a sixth from the predicted edges failed
    # on most stairs at tt, where the predicted stairs are about 6 % too wide.
    staircase = [(r, code) for r, code, *_ in dense if code is not None]
    if len(fractions) > 1:
        staircase += [(r, code) for r, code, *_ in placed + points if code is not None]
    else:
        # With one point a stair, the points can't place an edge, so a confirmed edge
        # between two stairs is taken from the shifted prediction.
        for below, above in zip(chosen, chosen[1:]):
            if below not in failed and above not in failed:
                edge = bounds[above][0]
                staircase += [(edge - EDGE_SPLIT, codes[below]), (edge + EDGE_SPLIT, codes[above])]
    staircase.sort()
    residues_all = [r for r, _ in staircase]
    codes_all = [code for _, code in staircase]

    # The stages that the channel's residues of 0.5 to 1.5 phase steps use
    inside = [(r, stage) for r, _, stage, _ in points + dense if 0.5 * tphi <= r < 1.5 * tphi]
    if not inside or any(stage is None for _, stage in inside):
        raise sim.SimError("a residue inside 0.5 to 1.5 phase steps crossed over at no detecting stage")
    print(f"first_stage = {min(stage for _, stage in inside)}")
    print(f"last_stage = {max(stage for _, stage in inside)}")
    # The amplifier's own gain from its stage delays
    print(f"g = {ts / (ts - tf):.4f}")
    floor = measure.width_floor(residues_all, codes_all, low * tphi, high_end * tphi)
    if floor is not None:
        # Too few codes in the window for a mean, so the codes are at least this wide.
        print("note: fewer than two code edges in the window; lsb_ps is a lower bound")
        print(f"lsb_ps = {floor * 1e12:.4f}")
    else:
        widths, missing, _ = measure.stairs(residues_all, codes_all, low * tphi, high_end * tphi)
        lsb = sum(widths) / len(widths)
        print("stairs_ps " + " ".join(f"{width * 1e12:.1f}" for width in widths))
        print(f"gain = {ts / lsb:.4f}")
        print(f"codes_per_step = {tphi / lsb:.4f}")
        print(f"lsb_ps = {lsb * 1e12:.4f}")
        print(f"widest_ps = {max(widths) * 1e12:.3f}")
        print(f"missing_codes = {missing}")
        print(f"blips = {measure.blips(residues_all, codes_all, low * tphi, high_end * tphi)}")
    vco2_steps = [tau for _, _, _, tau in points + dense if tau is not None]
    if not vco2_steps:
        raise sim.SimError("VCO2 gave too few steady edges for its phase step")
    # VCO2's step against the slow stage delay, the stair height
    alphas = [tau / ts for tau in vco2_steps]
    print(f"alpha = {sum(alphas) / len(alphas):.4f}")
    print(f"alpha_min = {min(alphas):.4f}")
    print(f"alpha_max = {max(alphas):.4f}")


# CHANNEL
# START comes from the SPAD front-end model, a 100 ps edge through 2 kohm. STOP, CLR, EN
# and RANGE come from standard-cell drivers, and every output drives one gate. The channel
# has a supply of its own, so its energy leaves out the bench's drivers and loads.
OUTPUTS = ([f"c1a{i}" for i in range(COARSE_BITS)] + [f"c1b{i}" for i in range(COARSE_BITS)] + [f"p1{i}" for i in range(4)]
           + [f"c2a{i}" for i in range(3)] + [f"c2b{i}" for i in range(3)] + [f"p2{i}" for i in range(4)]
           + ["done", "hit", "ovf", "ready", "early", "late"])
CHANNEL = """
vdd vdd 0 {vdd}
vchannel vchannel 0 {vdd}
vspad spad 0 pwl({start})
rspad spad start 2k
ven en0 0 pwl({en})
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
vstop stop0 0 pwl({stop})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl({clr})
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
vrange range0 0 {range_volts}
xrange range0 0 0 vdd vdd range sky130_fd_sc_hd__buf_2
xdut vchannel 0 en start stop range clr {outputs} orata_channel
{loads}
"""


def channel(conversions, mode="fine"):
    """Deck body for conversions (start, interval, read time), with EN high; CLR follows each read."""
    volts = sim.vdd()
    start, stop, clr = [], [], [(0.1e-9, 1), (1.3e-9, 0)]
    for begin, interval, read in conversions:
        start += [(begin, 1), (read, 0)]
        stop += [(begin + interval, 1), (read, 0)]
        clr += [(read, 1), (read + CLR_WIDTH, 0)]
    loads = "\n".join(f"xl{name} {name} 0 0 vdd vdd nc{name} sky130_fd_sc_hd__inv_1" for name in OUTPUTS)
    return CHANNEL.format(vdd="{vdd}", start=pwl(start, volts, 100e-12), stop=pwl(stop, volts), clr=pwl(clr, volts),
                          en=f"0 {volts}", range_volts="{vdd}" if mode == "wide" else 0,
                          outputs=" ".join(OUTPUTS), loads=loads)


def raw_at(waves, time, half):
    bit = {name: int(sim.value(waves[name], time) > half) for name in OUTPUTS}
    number = lambda prefix, width: sum(bit[f"{prefix}{i}"] << i for i in range(width))
    return Raw(c1a=number("c1a", COARSE_BITS), c1b=number("c1b", COARSE_BITS), p1=tuple(bit[f"p1{i}"] for i in range(4)),
               c2a=number("c2a", 3), c2b=number("c2b", 3), p2=tuple(bit[f"p2{i}"] for i in range(4)),
               done=bit["done"], hit=bit["hit"], ovf=bit["ovf"], early=bit["early"], late=bit["late"])


def convert(conversions, name, mode="fine", extra=(), step=sim.STEP_CAP):
    """Run the channel and return (measured interval, raw outputs, DONE time) of each conversion."""
    half = sim.vdd() / 2
    nodes = OUTPUTS + ["start", "stop"] + list(extra)
    waves = sim.run(name, channel(conversions, mode), nodes, conversions[-1][2] + 0.6e-9, step)
    return measured(waves, conversions, half), waves


def measured(waves, conversions, half):
    """(interval at the pins, raw outputs, first DONE or None) of each conversion.

    The outputs are read DONE_READ after DONE, and a conversion whose DONE has not come by
    its read time, the bound, gives the outputs as they stand then and None for DONE.
    """
    found = []
    for begin, interval, read in conversions:
        t_start = sim.first(waves["start"], half, True, begin - 0.05e-9)
        t_stop = sim.first(waves["stop"], half, True, begin + interval - 0.05e-9)
        done = sim.crossings(waves["done"], half, True, begin, read)
        at = min(done[0] + DONE_READ, read - 0.05e-9) if done else read - 0.05e-9
        found.append((t_stop - t_start, raw_at(waves, at, half), done[0] if done else None))
    return found


def schedule(intervals, settle, conversion):
    """(start, interval, read) for back-to-back conversions, each read followed by CLR."""
    found, begin = [], settle
    for interval in intervals:
        read = begin + interval + conversion
        found.append((begin, interval, read))
        begin = read + CLR_WIDTH + CLR_RECOVERY
    return found


def timing(mode):
    """Phase edges of VCO1 after START, the STOP-to-sample delay and the conversion time, from one conversion."""
    half = sim.vdd() / 2
    extra = [f"xdut.ph{j}" for j in range(8)] + ["xdut.pdclk1"]
    # A first conversion leaves the channel as every later one finds it, unlike the
    # operating point, so the second is timed.
    runs = schedule([2e-9, TIMING_INTERVAL], 2e-9, READ_AFTER_STOP)
    found, waves = convert(runs, "timing", mode, extra=extra)
    interval, raw, done = found[1]
    if done is None or not raw.hit:
        raise sim.SimError("the timing conversion gave no DONE or no HIT")
    begin = runs[1][0]
    t_start = sim.first(waves["start"], half, True, begin - 0.1e-9)
    t_stop = sim.first(waves["stop"], half, True, begin + TIMING_INTERVAL - 0.1e-9)
    sample = sim.first(waves["xdut.pdclk1"], half, True, t_stop) - t_stop
    edges = {j: sim.crossings(waves[f"xdut.ph{j}"], half, True, t_start, t_stop) for j in range(8)}
    if min(len(times) for times in edges.values()) < 4:
        raise sim.SimError(f"VCO1 gave fewer than four periods in {TIMING_INTERVAL * 1e9:g} ns")
    period = (edges[2][-1] - edges[2][-3]) / 2
    # The STOP driver and the START source impedance make the interval at the pins longer
    # than the one the sources are given; later runs subtract this skew.
    skew = interval - TIMING_INTERVAL
    return t_start, edges, sample, period / 8, done - t_stop, skew


# The instant after its clock at which a phase detector's decision flips, taken from a
# VCO's own edges. A free-running VCO with its channel loads is sampled by four detectors
# on a clock through the control's STOP-to-PDCLK1 path (buf_2, nand2_2, clkinv_4), whose
# period slides the clock across the phase edges. The flip lies where the mid-rail
# rising edge of a phase passes the clock plus the aperture.
# The VCO's gate line comes from its own leg of the amplifier's mirror, copied from the
# amplifier's netlist, since the whole amplifier would make the run ten times longer.
VERNIER = """
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
{mirror}
vrun run0 0 pwl(0 0 1n 0 1.06n {vdd})
xrun run0 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xvco vdd 0 {line} run 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
vclock clock0 0 pulse(0 {vdd} 2.9n 50p 50p {high} {period})
xclockb clock0 0 0 vdd vdd clockb sky130_fd_sc_hd__buf_2
xclockg clockb vdd 0 0 vdd vdd clockgn sky130_fd_sc_hd__nand2_2
xclock clockgn 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
cw clk 0 8f
{detectors}
"""


def mirror_leg(line):
    """The devices of the amplifier's mirror that set one gate line, as top-level instances."""
    prefixes = {"nbv": ("xrefb", "xpdiob", "xpvco", "xnvco"), "nbs": ("xrefa", "xpdioa", "xpslow", "xnslow")}[line]
    text = (sim.ROOT / "cir" / "orata_tda_core.sp").read_text()
    found = [" ".join("0" if word == "VSS" else word for word in row.split("$")[0].split())
             for row in text.splitlines() if row.startswith(prefixes)]
    if len(found) < 4:
        raise sim.SimError(f"the amplifier's netlist has no mirror leg for {line}")
    return "\n".join(found)


# PD1's eight boundaries and the coarse banks' gate, from a longer vernier run. The count
# gates of phases 0 and 4 take the control's count enable, which STOP closes through
# nand2_1 and nor2_1 while PDCLK1 follows through clkinv_4.
GATE_PATH = """
xstopped clockgn vdd 0 0 vdd vdd stopped sky130_fd_sc_hd__nand2_1
xcounten stopped 0 0 0 vdd vdd counten sky130_fd_sc_hd__nor2_1
"""
BOUNDARY_CYCLES = 200
# The clock's period is a whole number and this share of VCO1's period. The golden share
# (0.618) lies 0.007 from 5/8, and at ss_cold the detectors' clock pulled VCO1 onto 13
# periods in 8 clocks, so the clock's edges met the VCO in eight narrow groups and missed
# a boundary's flip. 0.646 lies midway between 5/8 and 2/3.
SHARE = 0.646


def pd_boundaries(tphi):
    """Flip of each of PD1's eight boundaries after PDCLK1, the close of the banks' gate after PDCLK1, and Tphi.

    Boundary b is the rising edge of phase b: comparator b sets Q there for b < 4, and
    comparator b - 4 clears it for b >= 4. The clock's period is a whole number and the
    share SHARE of VCO1's period (tphi, from an earlier run), so that its edges fall
    evenly over the VCO's phase.
    """
    half = sim.vdd() / 2
    cycles = max(0, math.ceil(1.3e-9 / (8 * tphi) - SHARE))
    period = (cycles + SHARE) * 8 * tphi
    lines = [GATE_PATH]
    for j in range(4):
        lines.append(f"xpd{j} vdd 0 clk ph{j} ph{j + 4} q{j} qb{j} d{j} orata_pd")
    for j in range(8):
        lines.append(f"xla{j} ph{j} {'counten' if j % 4 == 0 else 0} 0 0 vdd vdd la{j} sky130_fd_sc_hd__and2_1")
        lines.append(f"xlb{j} ph{j} 0 0 0 vdd vdd lb{j} sky130_fd_sc_hd__and2_1")
        lines.append(f"cw{j} ph{j} 0 4f")
    body = VERNIER.format(vdd="{vdd}", line="nbv", detectors="\n".join(lines), mirror=mirror_leg("nbv"),
                          high=f"{period / 2:.6e}", period=f"{period:.6e}")
    nodes = ["clk", "counten"] + [f"ph{j}" for j in range(8)] + [f"q{j}" for j in range(4)]
    waves = sim.run("boundaries", body, nodes, 3.5e-9 + BOUNDARY_CYCLES * period, "10p")
    clocks = sim.crossings(waves["clk"], half, True, 3.0e-9)
    rising = {b: sim.crossings(waves[f"ph{b}"], half, True, 2.0e-9) for b in range(8)}
    if len(clocks) < BOUNDARY_CYCLES - 2 or min(len(edges) for edges in rising.values()) < 20:
        raise sim.SimError("the VCO of the boundary run or its detector clock did not run")
    tphi = (rising[0][-1] - rising[0][-11]) / 80
    flips = []
    for b in range(8):
        decisions = []
        for time in clocks[:-1]:
            near = min(rising[b], key=lambda edge: abs(edge - time))
            if abs(near - time) < 1.5 * tphi:
                high = sim.value(waves[f"q{b % 4}"], time + period / 3) > half
                decisions.append((near - time, high if b < 4 else not high))
        decisions.sort()
        flips.append(measure.flip_point(decisions, spread=10e-12))
    closes = [sim.first(waves["counten"], half, False, time - 0.4e-9, time + 0.4e-9) - time for time in clocks[:-1]]
    return flips, sum(closes) / len(closes), tphi


def calibration(mode="fine"):
    """Trim and LSB at this corner from block runs: PD1's boundaries and the amplifier's stairs."""
    found = setup(mode)
    flips, gate, _ = pd_boundaries(found.tphi)
    aperture = sum(flips) / len(flips)
    found.edges = [edge - aperture for edge in found.edges]
    found.replica += aperture

    # The stairs moved onto the channel's by two points at the residue window's ends
    edges, placed = Surroundings(mode, found).placement(0.5 * found.tphi, 1.5 * found.tphi)
    found.anchors += [(stage, code) for _, code, stage, _ in placed if stage is not None and code is not None]
    anchors = sorted(set(found.anchors))
    for (k0, c0), (k1, c1) in zip(anchors, anchors[1:]):
        if c1 - c0 != k1 - k0:
            print(f"note: the fine count rises by {c1 - c0} from stage {k0} to stage {k1}")
    result = calibrate.calibrate(found.tphi, [flip - aperture for flip in flips], edges, anchors, gate - aperture)
    print(f"cal_tphi_ps = {found.tphi * 1e12:.3f}")
    print(f"cal_aperture_ps = {aperture * 1e12:.3f}")
    print("cal_boundaries_ps " + " ".join(f"{(flip - aperture) * 1e12:.1f}" for flip in flips))
    print(f"cal_gate_ps = {(gate - aperture) * 1e12:.3f}")
    print("cal_anchors " + " ".join(f"{k}:{c}" for k, c in found.anchors))
    print("cal_edges_ps " + " ".join(f"{edge * 1e12:.1f}" for edge in edges))
    for line in calibrate.report(result):
        print(line)
    return result, flips


def linearity(mode):
    cal, flips = calibration(mode)
    trim, tphi = cal.trim, cal.tphi
    print(f"tphi_ps = {tphi * 1e12:.3f}")
    # Every conversion is read at DONE and is given READ_STEPS phase steps after STOP, so
    # that VCO1's gate line recovers alike before each START: its edges move by tens of ps
    # with the time since the last conversion.
    bound = READ_STEPS * tphi

    # Eight intervals over two wraps. The first wrap lies within a phase step of 1.6 ns, so
    # eight intervals from 1.6 ns plus one step to two steps later span two wraps. A long
    # conversion follows them, whose VCO1 edges, all before its STOP, place the wraps:
    # edges after a sample come about 30 ps late, because PD1 kicks back onto the phases.
    spread = [FIRST_WRAP + tphi + i * 2 * tphi / 7 for i in range(8)]
    extra = [f"xdut.ph{j}" for j in range(8)] + ["xdut.pdclk1"]
    found, waves, runs = conversions(spread + [WRAP_INTERVAL], 0.0, bound, "spread", mode, extra)
    found = found[:8]
    skew = sum(interval - programmed for (interval, _, _), programmed in zip(found, spread)) / len(found)

    # Wraps from VCO1's edges in the long conversion, each at its own boundary's flip, then
    # moved onto the two wraps that the eight readings bracket
    half = sim.vdd() / 2
    begin, interval, _ = runs[-1]
    t_start = sim.first(waves["start"], half, True, begin - 0.1e-9)
    t_stop = sim.first(waves["stop"], half, True, begin + interval - 0.1e-9)
    sample = sim.first(waves["xdut.pdclk1"], half, True, t_stop) - t_stop
    edges = {j: sim.crossings(waves[f"xdut.ph{j}"], half, True, t_start, t_stop) for j in range(8)}
    wraps = sorted(first_wrap(edges[j], t_start, sample, flips[j]) for j in range(8))
    shift = measure.bracket_shift(wraps, [(interval, phase(raw.p1)) for interval, raw, _ in found])
    print(f"sample_ps = {sample * 1e12:.3f}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"wrap_shift_ps = {shift * 1e12:.3f}")

    # A pair 2.5 LSB of this corner apart across each of the eight wraps
    pairs = [w + shift + sign * 1.25 * cal.lsb for w in wraps for sign in (-1, 1)]
    found += conversions(pairs, skew, bound, "pairs", mode)[0]

    spans = wrap_spans(found[:8], found[8:], trim.pd_ofs)
    print(f"spans = {' '.join(f'{span:.2f}' for span in spans)}")
    print(f"span_mean = {sum(spans) / len(spans):.4f}")
    codes = [assemble(raw, trim)[0] for _, raw, _ in found]
    intervals = [interval for interval, _, _ in found]
    error, slope = measure.fit_error(intervals[:8], codes[:8])
    pairs_found = [(intervals[8 + 2 * j], codes[8 + 2 * j], intervals[9 + 2 * j], codes[9 + 2 * j]) for j in range(8)]
    step = measure.min_step(pairs_found)
    flagged = sum(assemble(raw, trim)[1] for _, raw, _ in found)
    print(f"trim n_min={trim.n_min} n_max={trim.n_max} n_th={trim.n_th} pd_ofs={trim.pd_ofs}")
    print(f"lsb_fit_ps = {1 / slope * 1e12:.3f}")
    print(f"flagged = {flagged}")
    print(f"err_lsb = {error:.4f}")
    print(f"min_step_lsb = {step:.4f}")


def first_wrap(edges, t_start, sample, aperture):
    """Interval at which a detector first flips on the given rising edges of its phase, from FIRST_WRAP on.

    The detector flips when PDCLK1, sample after STOP, plus its aperture passes the edge.
    """
    later = [t - sample - aperture - t_start for t in edges if t - sample - aperture - t_start >= FIRST_WRAP]
    if not later:
        raise sim.SimError(f"VCO1 gave no phase edge after {FIRST_WRAP * 1e9:g} ns")
    return later[0]


def conversions(intervals, skew, read, name, mode, extra=()):
    """Channel conversions of the given intervals at the pins, after one that is not measured.

    Each is read a time read after STOP and must have given DONE by then. Returns the
    measured conversions, the waves and the schedule of those conversions.
    """
    runs = schedule([intervals[0] - skew] + [interval - skew for interval in intervals], 2e-9, read)
    found, waves = convert(runs, name, mode, extra=extra)
    for (begin, _, end), (interval, raw, done) in zip(runs[1:], found[1:]):
        if done is None:
            raise sim.SimError(f"the conversion at {begin * 1e9:.2f} ns gave no DONE by {end * 1e9:.2f} ns")
        print(f"conversion interval_ps={interval * 1e12:.3f} c1a={raw.c1a} c1b={raw.c1b} p1={phase(raw.p1)} "
              f"c2a={raw.c2a} c2b={raw.c2b} p2={phase(raw.p2)} hit={raw.hit} ovf={raw.ovf} done_ps={(done - begin) * 1e12:.1f}")
    return found[1:], waves, runs[1:]


def wrap_spans(spread, pairs, offset):
    """Fine codes a phase step across each wrap, from the pairs and the fine slope of the spread."""
    fine = lambda raw: steps(raw.c2a, raw.c2b, phase(raw.p2), FINE_OFS)
    coarse = lambda raw: steps(raw.c1a, raw.c1b, phase(raw.p1), offset)

    # Fine code slope between wraps, from intervals with the same coarse count
    slopes = []
    for (t0, r0, _), (t1, r1, _) in zip(spread, spread[1:]):
        if coarse(r0) == coarse(r1) and fine(r0) != fine(r1):
            slopes.append((t1 - t0) / (fine(r0) - fine(r1)))
    if not slopes:
        raise measure.MeasureError("no two intervals within one phase step gave different fine counts")
    lsb = sum(slopes) / len(slopes)

    spans = []
    for (t0, r0, _), (t1, r1, _) in zip(pairs[::2], pairs[1::2]):
        if coarse(r1) - coarse(r0) != 1:
            raise measure.MeasureError(f"the pair at {t0 * 1e12:.1f} ps does not straddle one wrap "
                                       f"(coarse {coarse(r0)} and {coarse(r1)})")
        spans.append(fine(r1) - fine(r0) + (t1 - t0) / lsb)
    return spans


def interval_from(text):
    """Seconds from an interval written in ns ("0.9n", "0.9ns") or in seconds ("9e-10"), 0.1 to 250 ns."""
    body = text.strip()
    scale = 1e9  # to ns
    for suffix in ("ns", "n"):
        if body.endswith(suffix):
            body, scale = body[:-len(suffix)], 1.0
            break
    try:
        ns = float(body) * scale
    except ValueError:
        raise ValueError(f"ORATA_INTERVAL {text!r} is not a time: write it in ns, as 2.5n") from None
    if not 0.1 <= ns <= 250:
        raise ValueError(f"ORATA_INTERVAL {text!r} is outside 0.1 to 250 ns")
    return ns * 1e-9


def convert_one(mode):
    """The main job: one conversion of ORATA_INTERVAL with this corner's calibration, its raw outputs,
    code and the interval that the code stands for."""
    interval = interval_from(os.environ.get("ORATA_INTERVAL", "2.5n"))
    cal, flips = calibration(mode)
    half = sim.vdd() / 2
    runs = [(2e-9, interval, 2e-9 + interval + READ_AFTER_STOP)]
    found, waves = convert(runs, "convert", mode, extra=["xdut.ph0", "xdut.pdclk1"])
    measured_interval, raw, done = found[0]
    if done is None:
        raise sim.SimError(f"no DONE within {READ_AFTER_STOP * 1e9:g} ns of STOP")
    t_start = sim.first(waves["start"], half, True, 1.9e-9)
    t_stop = sim.first(waves["stop"], half, True, t_start + interval - 0.1e-9)
    print(f"interval_ps = {measured_interval * 1e12:.3f}")
    print(f"done_after_stop_ns = {(done - t_stop) * 1e9:.3f}")
    for name in ("c1a", "c1b", "c2a", "c2b", "hit", "ovf", "early", "late", "done"):
        print(f"{name} = {getattr(raw, name)}")
    print(f"p1 = {phase(raw.p1)}")
    print(f"p2 = {phase(raw.p2)}")
    code, err = assemble(raw, cal.trim)
    print(f"code = {code}")
    print(f"err = {int(err)}")

    # The code counts LSBs from VCO1's phase-0 edge of count 1 to PD1's sampling instant,
    # so the interval is that count plus the delay from START to that edge less the one
    # from STOP to the sample. VCO1's first period runs about two steps long, so the edge
    # is placed eight steps before the second phase-0 edge.
    rising = sim.crossings(waves["xdut.ph0"], half, True, t_start, done)
    if len(rising) < 2:
        raise sim.SimError("VCO1 gave fewer than two phase-0 edges before it froze, too few to place the code")
    first = rising[1] - 8 * cal.tphi
    sample = sim.first(waves["xdut.pdclk1"], half, True, t_stop) + sum(flips) / len(flips)
    origin = (first - t_start) - (sample - t_stop)
    print(f"code_low_ps = {(code * cal.lsb + origin) * 1e12:.1f}")
    print(f"code_high_ps = {((code + 1) * cal.lsb + origin) * 1e12:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orata.bench", description=__doc__)
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--mode", choices=["fine", "wide"], default="fine")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](args.mode)
    except (sim.SimError, measure.MeasureError, ValueError) as error:
        sys.exit(f"bench {args.bench}: {error}")


def arming(mode):
    """STOP stepped through +-10 ps of a PD1 flip in 1 ps steps on the coarse stage: wrong, late and right SYNCs."""
    flip, _ = first_flip("arming_coarse")
    points = arming_points([flip + step * 1e-12 for step in range(-10, 11)], "arming")
    # the flip at the pins, between the last conversion of the first reading and the next
    changes = [(a["interval"] + b["interval"]) / 2 for a, b in zip(points, points[1:]) if a["p1"] != b["p1"]]
    if not changes:
        raise sim.SimError("the reading did not change inside the 1 ps sweep")
    flip = changes[0]

    # SYNC must be the first edge of the armed phase 2 to 10 steps after PDCLK1 (6 to 7
    # steps after the sample); a period late is 8 steps after it.
    late = wrong = 0
    for point in points:
        lag = point["lag"]
        verdict = measure.sync_verdict(lag, point["tphi"])
        late += verdict == "late"
        wrong += verdict == "wrong"
        shown = {key: "none" if point[key] is None else f"{point[key] * 1e12:.1f}" for key in ("decide", "armen", "margin", "lag")}
        print(f"arming offset_ps={(point['interval'] - flip) * 1e12:.1f} p1={point['p1']} decide_ps={shown['decide']} "
              f"armen_ps={shown['armen']} margin_ps={shown['margin']} lag_ps={shown['lag']} {verdict}")
    print(f"tphi_ps = {points[0]['tphi'] * 1e12:.3f}")
    # A decision that never came counts as the read time, so the slowest is never understated.
    slowest = lambda key, default: max(default if point[key] is None else point[key] for point in points)
    print(f"decide_max_ps = {slowest('decide', ARMING_WAIT) * 1e12:.1f}")
    print(f"armen_max_ps = {slowest('armen', ARMING_WAIT) * 1e12:.1f}")
    margin = min(0.0 if point["margin"] is None else point["margin"] for point in points)
    print(f"margin_min_ps = {margin * 1e12:.1f}")
    print(f"late_syncs = {late}")
    print(f"wrong_syncs = {wrong}")


def first_flip(name, spacing=18e-12, span=144e-12, wait=None):
    """Programmed STOP interval of the first PD1 flip from ARMING_FIRST on, within half the spacing, on
    the coarse stage, and the conversions that found it."""
    # Any span of intervals longer than a phase step holds a flip of one of the four
    # comparators, so the default 144 ps, a step at ss_cold, always finds one.
    coarse = [ARMING_FIRST + step * spacing for step in range(math.ceil(span / spacing - 1e-6) + 1)]
    points = arming_points(coarse, name, wait)
    flips = [(a["programmed"] + b["programmed"]) / 2 for a, b in zip(points, points[1:]) if a["p1"] != b["p1"]]
    if not flips:
        raise sim.SimError(f"no PD1 reading changed over {span * 1e12:.0f} ps of STOP")
    return flips[0], points


def window_top(name, tphi):
    """SYNC - STOPOUT0 at the top of the channel's residue window, from conversions of the coarse
    stage 4 ps apart through a PD1 flip."""
    # The flips of the eight boundaries lie up to a step and 18 ps apart, so a coarse pass that
    # long brackets one. Its two points there join the five between them, and every point
    # is read TOP_STEPS phase steps after STOP, once SYNC has come.
    flip, coarse = first_flip(name + "_coarse", TOP_COARSE, tphi + 18e-12, TOP_STEPS * tphi)
    fine = [flip + step * TOP_STEP for step in range(-2, 3)]
    points = coarse + arming_points(fine, name, TOP_STEPS * tphi)
    top = measure.window_top([(point["interval"], point["p1"], point["residue"]) for point in points])
    print(f"window_top_ps = {top * 1e12:.3f}")
    return top


# RESIDUE WINDOW IN THE CHANNEL
# Just past a PD1 boundary the residue stands at the top of the window and just before it
# at the bottom, so conversions stepped through a boundary try both ends of the window on
# the detecting stages where the channel itself places them. The probes of stages 0 and 9
# give the fast edge's lead there: a residue at the bottom must still trail at stage 0,
# one at the top must lead by stage 9.
CORE = "xdut.xtda."


def window(mode):
    """Conversions of the channel stepped through a PD1 boundary: LATE, the stages and the residues at both ends."""
    flip, coarse = first_flip("window_coarse")
    tphi = coarse[0]["tphi"]
    intervals = [flip + k * WINDOW_STEP for k in range(-WINDOW_POINTS, WINDOW_POINTS + 1)]
    nodes = (["xdut.sync", "xdut.stopout0", "xdut.start2", "xdut.stop2"]
             + [CORE + f"{probe}{k}" for probe in ("qs", "pf") for k in (0, STAGES)]
             + [grant(k, "xdut.") for k in range(1, STAGES + 1)])
    found, waves, runs = conversions(intervals, 0.0, READ_STEPS * tphi, "window", mode, nodes)
    half = sim.vdd() / 2
    rise = lambda node, start, stop: sim.first(waves[node], half, True, start, stop)
    points, leads = [], []
    for (begin, programmed, read), (interval, raw, done) in zip(runs, found):
        t_stop = rise("stop", begin + programmed - 0.05e-9, read)
        residue = rise("xdut.sync", t_stop, read) - rise("xdut.stopout0", t_stop, read)
        late = int(sim.value(waves["late"], done + DONE_READ) > half)
        stage = fired_stage(waves, t_stop, read, half, "xdut.")
        lead = {k: rise(CORE + f"qs{k}", t_stop, read) - rise(CORE + f"pf{k}", t_stop, read) for k in (0, STAGES)}
        out = rise("xdut.stop2", t_stop, read) - rise("xdut.start2", t_stop, read)
        reading = phase(raw.p1)
        points.append((interval, reading, residue, late, lead[0]))
        leads.append((residue, stage, lead[0], lead[STAGES]))
        print(f"window interval_ps={interval * 1e12:.3f} p1={reading} residue_ps={residue * 1e12:.1f} "
              f"stage={stage if stage else 'none'} lead0_ps={lead[0] * 1e12:.1f} lead{STAGES}_ps={lead[STAGES] * 1e12:.1f} "
              f"out_ps={out * 1e12:.1f} late={late}")

    found = measure.window_sweep(points)
    print(f"tphi_ps = {tphi * 1e12:.3f}")
    print(f"sweep_before_ps = {found.before * 1e12:.1f}")
    print(f"sweep_after_ps = {found.after * 1e12:.1f}")
    if found.converted_max is not None:
        print(f"converted_max_ps = {found.converted_max * 1e12:.1f}")
    if found.late_min is not None:
        print(f"late_min_ps = {found.late_min * 1e12:.1f}")
    # How far the residue at each end lies inside the detecting stages
    low, high = min(leads), max(leads)
    print(f"bottom_lag_ps = {-low[2] * 1e12:.1f}")
    print(f"top_lead_ps = {high[3] * 1e12:.1f}")
    print(f"stage_gain_ps = {sum(b - a for _, _, a, b in leads) / (STAGES * len(leads)) * 1e12:.2f}")
    stages = [stage for _, stage, _, _ in leads if stage]
    if stages:
        print(f"low_stage = {min(stages)}")
        print(f"high_stage = {max(stages)}")
    print(f"early_conversions = {found.early}")
    print(f"late_conversions = {found.late}")


# The coarse stage alone: bias, VCO1's leg of the amplifier's mirror, VCO1, PD1 and the
# whole control with its counters. SYNC and STOPOUT0 each drive the input of a delay cell
# on NBV, as the SYNC-side cell and the replica load them in the channel.
COARSE_STAGE = """
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb ready orata_bias
cw_nb nb 0 20f
{mirror}
vspad spad 0 pwl({start})
rspad spad start 2k
vstop stop0 0 pwl({stop})
xstop stop0 0 0 vdd vdd stop sky130_fd_sc_hd__buf_2
vclr clr0 0 pwl({clr})
xclr clr0 0 0 vdd vdd clr sky130_fd_sc_hd__buf_2
xvco1 vdd 0 nbv run1 frz1 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
xpd10 vdd 0 pdclk1 ph0 ph4 q0 qb0 dec0 orata_pd
xpd11 vdd 0 pdclk1 ph1 ph5 q1 qb1 dec1 orata_pd
xpd12 vdd 0 pdclk1 ph2 ph6 q2 qb2 dec2 orata_pd
xpd13 vdd 0 pdclk1 ph3 ph7 q3 qb3 dec3 orata_pd
xctrl vdd 0 en clr start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 dec0 dec1 dec2 dec3 0 0 0 0 run1 frz1 pdclk1
+ sync stopout0 rst pdclk2 hit ovf done {counts} ready early late frz2 orata_ctrl
xsyncside vdd 0 nbv sync 0 syncp syncn rst orata_dcell
xreplica vdd 0 nbv stopout0 0 replp replc rst orata_dcell
{wires}
"""


def arming_points(intervals, name, wait=None):
    """Conversions of the coarse stage at the given STOP intervals after START, after one that is not measured,
    each read the time wait after STOP.

    Returns, for each, the interval, the reading, the phase step, PD1's slowest decision and
    ARMEN after PDCLK1, the time from ARMEN to the armed edge, and SYNC's lag behind the armed edge.
    """
    volts = sim.vdd()
    half = volts / 2
    wait = ARMING_WAIT if wait is None else wait
    runs, begin = [], 2e-9
    for interval in [intervals[0]] + list(intervals):
        runs.append((begin, interval, begin + interval + wait))
        begin += interval + wait + 2 * ARMING_CLR
    start, stop, clr = [], [], [(0.1e-9, 1), (1.3e-9, 0)]
    for begin, interval, read in runs:
        start += [(begin, 1), (read, 0)]
        stop += [(begin + interval, 1), (read, 0)]
        clr += [(read, 1), (read + ARMING_CLR, 0)]
    counts = " ".join(f"c1a{i}" for i in range(COARSE_BITS)) + " " + " ".join(f"c1b{i}" for i in range(COARSE_BITS))
    counts += " c2a0 c2a1 c2a2 c2b0 c2b1 c2b2"
    wires = [f"cw_ph{j} ph{j} 0 4f" for j in range(8)]
    wires += ["cw_pdclk1 pdclk1 0 8f", "cw_sync sync 0 6f", "cw_stopout0 stopout0 0 6f", "cw_rst rst 0 10f",
              "cw_run1 run1 0 5f", "cw_frz1 frz1 0 5f", "cw_nbv nbv 0 15f"]
    body = COARSE_STAGE.format(vdd="{vdd}", mirror=mirror_leg("nbv"), start=pwl(start, volts, 100e-12),
                               stop=pwl(stop, volts), clr=pwl(clr, volts), counts=counts, wires="\n".join(wires))
    nodes = (["start", "stop", "pdclk1", "sync", "stopout0", "xctrl.armen"] + [f"ph{j}" for j in range(8)]
             + [f"q{j}" for j in range(4)] + [f"dec{j}" for j in range(4)])
    waves = sim.run(name, body, nodes, runs[-1][2] + 0.2e-9)
    points = []
    for begin, interval, read in runs[1:]:
        t_start = sim.first(waves["start"], half, True, begin - 0.05e-9)
        t_stop = sim.first(waves["stop"], half, True, begin + interval - 0.05e-9)
        clock = sim.first(waves["pdclk1"], half, True, t_stop, read)
        rising = {j: sim.crossings(waves[f"ph{j}"], half, True, t_start, read) for j in range(8)}
        before = sorted(edge for j in range(8) for edge in rising[j] if edge < t_stop)
        if len(before) < 9:
            raise sim.SimError(f"VCO1 gave fewer than nine phase edges before STOP at {t_stop * 1e9:.3f} ns")
        tphi = (before[-1] - before[-9]) / 8
        # A comparator still undecided at the read leaves DEC and ARMEN low: no time.
        decided = [sim.crossings(waves[f"dec{j}"], half, True, clock, read) for j in range(4)]
        decide = max(times[0] for times in decided) - clock if all(decided) else None
        armen = sim.crossings(waves["xctrl.armen"], half, True, clock, read)
        armen = armen[0] if armen else None
        reading = phase(tuple(int(sim.value(waves[f"q{j}"], read - 0.05e-9) > half) for j in range(4)))
        armed = (reading + 7) % 8
        expected = [edge for edge in rising[armed] if clock + 2 * tphi <= edge < clock + 10 * tphi]
        if len(expected) != 1:
            raise sim.SimError(f"phase {armed} has {len(expected)} edges 2 to 10 steps after PDCLK1 at {clock * 1e9:.3f} ns")
        stopout = sim.first(waves["stopout0"], half, True, t_stop, read)
        syncs = sim.crossings(waves["sync"], half, True, t_stop, read)
        # SYNC and STOPOUT0 leave through the same gate, flop and bus, so SYNC - STOPOUT0 + STOP
        # is the time at the pins of the phase edge that clocked SYNC.
        lag = syncs[0] - stopout + t_stop - expected[0] if syncs else None
        points.append({"interval": t_stop - t_start, "programmed": interval, "p1": reading, "tphi": tphi, "decide": decide,
                       "armen": None if armen is None else armen - clock,
                       "margin": None if armen is None else expected[0] - armen, "lag": lag,
                       "residue": syncs[0] - stopout if syncs else None})
    return sorted(points, key=lambda point: point["programmed"])


STAGES = 9  # detecting stages of each chain
BACKSTOP = STAGES + 2  # the slow stage that times the last grant and forces STOP2
PROBE_DELAYS = (0.6e-9, 0.8e-9)  # INF after INS in the setup run: the first crosses over at stage 1
PROBE_HIGH = 5e-9
PROBE_PERIOD = 7e-9  # 5 ns high, then CLR and its recovery
EDGE_SPLIT = 0.05e-12  # the two sides of a predicted code edge in the staircase
REPLICA_STEPS = 5.5  # m - 1.5 phase steps, with the edge armed m = 7 steps after the reading
CLR_WIDTH = 1.5e-9  # the amplifier's HOLD needs 1.5 ns at ss_cold
CLR_RECOVERY = 1.0e-9  # the control's reset ends 0.5 ns after CLR falls at tt, and START must follow it
SYNC_WAIT = 3e-9  # a SYNC a period late still comes within this at ss_cold
ARMING_FIRST = 2.5e-9  # the coarse sweep starts with VCO1 steady
ARMING_CLR = 1.0e-9  # the control resets in 0.5 ns at ss_cold, and START follows CLR by as much again
ARMING_WAIT = 2.6e-9  # a SYNC a period late comes within 2.3 ns of STOP at ss_cold
FIRST_WRAP = 1.6e-9  # VCO1 runs steadily from here on
WINDOW_STEP = 5e-12  # conversions of the window sweep
TOP_COARSE = 24e-12  # coarse pass that brackets the flip for the top of the window
TOP_STEP = 4e-12  # the pass through that flip, which with the bracket's ends gives points 4 ps apart
TOP_STEPS = 21  # SYNC comes at most 18 phase steps after STOP at the corners
WINDOW_POINTS = 5  # each side of the coarse flip, which lies within 9 ps of PD1's flip
READ_STEPS = 64  # DONE comes 53 phase steps after STOP at tt and ss_cold and 56 at ff_hot
READ_AFTER_STOP = 10e-9  # DONE comes 5.4 ns after STOP at tt and 7.4 ns at ss_cold
TIMING_INTERVAL = 6e-9  # four VCO1 periods at ss_cold
WRAP_INTERVAL = 5e-9  # every wrap before STOP at ss_cold
WINDOWS = {"fine": (0.5, 1.5), "wide": (0.4, 3.4)}
POINTS_PER_CODE = {"fine": 4.5, "wide": 4.5}  # codes come out up to 20 % under ts - tf (fine at tt, wide at ss_cold)
PD2_DECIDE = 0.4e-9  # PD2's outputs are valid 197 ps after its clock at tt and 312 ps at ss_cold
VCO2_SETTLE = 0.7e-9  # VCO2 gives its first steady edge about 0.5 ns after RUN
DONE_READ = 0.1e-9  # the outputs settle about 70 ps before DONE rises
BENCHES = {"tda": tda, "linearity": linearity, "convert": convert_one, "arming": arming, "window": window}

if __name__ == "__main__":
    main()
