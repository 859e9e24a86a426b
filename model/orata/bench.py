"""Command benches of the channel: the amplifier and fine stage swept over the residue."""

import argparse
import sys

from . import measure, sim
from .code import Raw, Trim, assemble, phase, steps, COARSE_BITS, FINE_OFS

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
xbias vdd 0 en nb orata_bias
xtda vdd 0 nb range ins inf start2 stop2 end clr nbs nbv orata_tda_core
xvco2 vdd 0 nbs start2 0 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 orata_vco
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
                     f"xarm{j} ph{j} lo armen 0 0 vdd vdd ncl{j} sky130_fd_sc_hd__and3_1\n"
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
                lines.append(f"xlb{j} ph{j} 0 0 0 0 vdd vdd lb{j} sky130_fd_sc_hd__and3_1")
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


def stage_times(waves, start, volts):
    half = volts / 2
    slow = [sim.first(waves[f"xtda.s{k}p"], half, True, start) for k in (0, STAGES)]
    fast = [sim.first(waves[f"xtda.f{k}p"], half, True, start) for k in (0, STAGES)]
    return slow, fast


def tda(mode):
    volts, half = sim.vdd(), sim.vdd() / 2

    # Phase step, stage delays and the amplifier's range, from one edge pair
    probe = [(8e-9, 0.6e-9, 5e-9)]
    body, stop = deck(mode, probe, 1e-9, 14e-9)
    nodes = ([f"ph{j}" for j in range(8)] + [f"q1{j}" for j in range(4)]
             + ["run1", "pdclk1", "ins", "inf", "xtda.s0p", f"xtda.s{STAGES}p", "xtda.f0p", f"xtda.f{STAGES}p", "start2", "stop2",
                "pdclk2", "xtda.sclk"])
    waves = sim.run("tda_setup", body, nodes, stop)
    edges = sim.crossings(waves["ph1"], half, True, 1e-9, 8e-9)
    if len(edges) < 5:
        raise sim.SimError(f"VCO1 gave {len(edges)} edges of phase 1 in 7 ns")
    tphi = (edges[-1] - edges[-3]) / 16
    # The phase-0 edge that the sweep arms, the first after FIRST_WRAP from RUN1
    t_run = sim.first(waves["run1"], half, True, 0.5e-9)
    armed = sim.first(waves["ph0"], half, True, t_run + FIRST_WRAP) - t_run
    (s0, s_last), (f0, f_last) = stage_times(waves, 7.5e-9, volts)
    t_ins = sim.first(waves["ins"], half, True, 7.5e-9)
    t_inf = sim.first(waves["inf"], half, True, 7.5e-9)
    ts, tf = (s_last - s0) / STAGES, (f_last - f0) / STAGES
    # The backstop and the last grant come two slow stages after the last detecting stage.
    backstop = s_last - t_ins + 2 * ts
    if ts <= tf:
        raise sim.SimError(f"the fast chain is not faster: ts {ts * 1e12:.1f} ps, tf {tf * 1e12:.1f} ps")

    # The residue is SYNC - STOPOUT0 at the amplifier's pins less the 5.5 phase steps that
    # the STOPOUT replica stands for, the aperture of PD1 measured at this corner and the
    # copy of the STOP-to-PDCLK1 path, so the channel puts it in [0.5, 1.5) Tphi.
    aperture = pd_aperture("nbv")[0]
    clock = sim.first(waves["xtda.sclk"], half, True, 7.5e-9) - t_ins
    replica = REPLICA_STEPS * tphi + clock + aperture

    def residue(ins, inf):
        return inf - ins - replica

    # A residue crosses over by the last stage while the fast edge gains on the slow one enough.
    reach = (s_last - t_ins) - (f_last - t_inf) - replica

    print(f"tphi_ps = {tphi * 1e12:.3f}")
    print(f"aperture_ps = {aperture * 1e12:.3f}")
    print(f"ts_ps = {ts * 1e12:.3f}")
    print(f"tf_ps = {tf * 1e12:.3f}")
    print(f"range_steps = {reach / tphi:.4f}")


    # Residue sweep: 4.5 points a code of ts - tf across the window. The wide LSB is about
    # 0.8 Tphi, so its window spans three phase steps from 0.4, 0.1 step below the
    # channel's residues of 0.5 to 1.5 steps. A code is about ts - tf
    # wide; the window holds at least three codes, so that an amplifier whose gain has
    # fallen still gives its LSB rather than too few edges.
    low, high_end = WINDOWS[mode]
    least = 3 * (ts - tf) / tphi
    if high_end - low < least:
        # upwards, into the amplifier's range, since below its window the first stages are uneven
        high_end = low + least
        print(f"note: window widened to {low:.3f} to {high_end:.3f} phase steps for codes of {(ts - tf) * 1e12:.1f} ps")
    step = (ts - tf) / POINTS_PER_CODE[mode]
    residues = [(low - 0.05) * tphi + i * step for i in range(int((high_end - low + 0.1) * tphi / step) + 1)]
    # Each point starts VCO1, arms its phase-0 edge two steps ahead and places STOP so that
    # SYNC - STOPOUT0 gives the residue; SYNC comes a slice delay after the armed edge, as
    # STOPOUT0 after STOP. The residue is then taken from SYNC and STOPOUT0 as they came.
    # Each point is read after its slowest case: the slow edge at the backstop, eleven stages
    # on, with PD2's clock and decision after it. SYNC, and so STOPOUT0, comes within a
    # slice delay of the armed edge.
    high = armed + backstop + 0.8e-9
    period = high + 1.9e-9

    def place(planned):
        # The first point is run twice and its first run dropped: the buses, VCO1 and the
        # amplifier then start every measured point from the state that a conversion leaves.
        events = [(1e-9 + i * period, 1e-9 + i * period + armed - r - replica, 1e-9 + i * period + armed - 2 * tphi, high)
                  for i, r in enumerate(planned[:1] + planned)]
        body, stop = surrounded(mode, events, events[-1][0] + period)
        return body, stop, events[1:]

    # Placement: the slices' delays from the armed edge to SYNC and from STOP to STOPOUT0
    # differ by a few tens of ps over the corners, so two points at the window's ends
    # measure that offset first and the sweep is placed with it.
    ends = [low * tphi, high_end * tphi]
    body, stop, events = place(ends)
    waves = sim.run("tda_place", body, ["ins", "inf"], stop)
    offsets = [residue(sim.first(waves["ins"], half, True, start), sim.first(waves["inf"], half, True, start)) - r
               for (start, _, _, _), r in zip(events, ends)]
    offset = sum(offsets) / len(offsets)
    print(f"sweep_offset_ps = {offset * 1e12:.3f}")
    body, stop, events = place([r - offset for r in residues])
    nodes = (["ins", "inf", "start2", "stop2", "pdclk2", "p20", "p21", "p22", "p23"] + [f"ph2{j}" for j in range(8)]
             + [f"xtda.e{k}" for k in range(1, STAGES + 1)])
    waves = sim.run("tda_sweep", body, nodes, stop)
    found, codes, vco2_steps, stages, residues_all = [], [], [], [], []
    for start, _, _, high in events:
        t_ins = sim.first(waves["ins"], half, True, start)
        t_inf = sim.first(waves["inf"], half, True, start)
        found_residue = residue(t_ins, t_inf)
        residues_all.append(found_residue)
        launch = sim.first(waves["start2"], half, True, start)
        clocks = sim.crossings(waves["pdclk2"], half, True, start, start + high - PD2_DECIDE)
        if not clocks:
            # PD2 was not clocked in time to decide before the read: the point has no code.
            stages.append(None)
            print(f"point residue_ps={found_residue * 1e12:.3f} no PD2 decision before the read")
            continue
        sample = clocks[0]
        # The fine banks count up to their gate, which closes about when PD2 samples.
        bank_a = len(sim.crossings(waves["ph20"], half, True, launch - 0.2e-9, sample))
        bank_b = len(sim.crossings(waves["ph24"], half, True, launch - 0.2e-9, sample))
        bits = [int(sim.value(waves[f"p2{j}"], start + high) > half) for j in range(4)]
        reading = phase(bits)
        found.append(found_residue)
        codes.append(steps(bank_a, bank_b, reading, FINE_OFS))
        # VCO2's step from its steady edges, VCO2_SETTLE after its start
        edges = [edge for j in range(8) for edge in sim.crossings(waves[f"ph2{j}"], half, True, launch + VCO2_SETTLE, sample)]
        if len(edges) >= 4:
            vco2_steps.append(measure.phase_step(edges))
        # The stage whose grant ends the stair: the first grant to rise
        grants = {k: sim.crossings(waves[f"xtda.e{k}"], half, True, start, start + high) for k in range(1, STAGES + 1)}
        fired = [(times[0], k) for k, times in grants.items() if times]
        stages.append(min(fired)[1] if fired else None)
        print(f"point residue_ps={found[-1] * 1e12:.3f} out_ps={(sample - launch) * 1e12:.3f} "
              f"a={bank_a} b={bank_b} reading={reading} code={codes[-1]} stage={stages[-1]} vco2_edges={len(edges)}")

    # The stages that the channel's residues of 0.5 to 1.5 phase steps use
    inside = [k for r, k in zip(residues_all, stages) if 0.5 * tphi <= r < 1.5 * tphi]
    if None in inside or not inside:
        raise sim.SimError("a residue inside 0.5 to 1.5 phase steps crossed over at no detecting stage")
    print(f"first_stage = {min(inside)}")
    print(f"last_stage = {max(inside)}")
    # The amplifier's own gain from its stage delays
    print(f"g = {ts / (ts - tf):.4f}")
    floor = measure.width_floor(found, codes, low * tphi, high_end * tphi)
    if floor is not None:
        # Too few codes in the window for a mean, so the codes are at least this wide.
        print("note: fewer than two code edges in the window; lsb_ps is a lower bound")
        print(f"lsb_ps = {floor * 1e12:.4f}")
    else:
        lsb, widest, missing = measure.lsb(found, codes, low * tphi, high_end * tphi)
        widths = measure.stairs(found, codes, low * tphi, high_end * tphi)[0]
        print("stairs_ps " + " ".join(f"{width * 1e12:.1f}" for width in widths))
        print(f"gain = {ts / lsb:.4f}")
        print(f"codes_per_step = {tphi / lsb:.4f}")
        print(f"lsb_ps = {lsb * 1e12:.4f}")
        print(f"widest_ps = {widest * 1e12:.3f}")
        print(f"missing_codes = {missing}")
        print(f"blips = {measure.blips(found, codes, low * tphi, high_end * tphi)}")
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
               done=bit["done"], hit=bit["hit"], ovf=bit["ovf"])


def convert(conversions, name, mode="fine", extra=(), step="20p"):
    """Run the channel and return (measured interval, raw outputs, DONE time) of each conversion."""
    half = sim.vdd() / 2
    nodes = OUTPUTS + ["start", "stop"] + list(extra)
    waves = sim.run(name, channel(conversions, mode), nodes, conversions[-1][2] + 0.6e-9, step)
    return measured(waves, conversions, half), waves


def measured(waves, conversions, half):
    """(interval at the pins, raw outputs just before the read, first DONE or None) of each conversion."""
    found = []
    for begin, interval, read in conversions:
        t_start = sim.first(waves["start"], half, True, begin - 0.05e-9)
        t_stop = sim.first(waves["stop"], half, True, begin + interval - 0.05e-9)
        done = sim.crossings(waves["done"], half, True, begin, read)
        raw = raw_at(waves, read - 0.05e-9, half)
        found.append((t_stop - t_start, raw, done[0] if done else None))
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
# 1.5 ns period slides the clock across the phase edges. The flip lies where the mid-rail
# rising edge of a phase passes the clock plus the aperture.
# The VCO's gate line comes from its own leg of the amplifier's mirror, copied from the
# amplifier's netlist, since the whole amplifier would make the run ten times longer.
VERNIER = """
vdd vdd 0 {vdd}
ven en0 0 {vdd}
xen en0 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbias vdd 0 en nb orata_bias
{mirror}
vrun run0 0 pwl(0 0 1n 0 1.06n {vdd})
xrun run0 0 0 vdd vdd run sky130_fd_sc_hd__buf_2
xvco vdd 0 {line} run 0 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 orata_vco
vclock clock0 0 pulse(0 {vdd} 2.9n 50p 50p 0.7n 1.5n)
xclockb clock0 0 0 vdd vdd clockb sky130_fd_sc_hd__buf_2
xclockg clockb vdd 0 0 vdd vdd clockgn sky130_fd_sc_hd__nand2_2
xclock clockgn 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_4
cw clk 0 8f
{detectors}
"""
CYCLES = 50  # clocks of the aperture run: with 25 the amplifier bench's aperture at tt moved by 8.6 ps


def mirror_leg(line):
    """The devices of the amplifier's mirror that set one gate line, as top-level instances."""
    prefixes = {"nbv": ("xrefb", "xpdiob", "xpvco", "xnvco"), "nbs": ("xrefa", "xpdioa", "xpslow", "xnslow")}[line]
    text = (sim.ROOT / "cir" / "orata_tda_core.sp").read_text()
    found = [" ".join("0" if word == "VSS" else word for word in row.split("$")[0].split())
             for row in text.splitlines() if row.startswith(prefixes)]
    if len(found) < 4:
        raise sim.SimError(f"the amplifier's netlist has no mirror leg for {line}")
    return "\n".join(found)


def pd_aperture(line="nbv"):
    """Aperture of the detectors of VCO1 (line nbv) or VCO2 (line nbs) after their clock, and the VCO's phase step."""
    lines = []
    for j in range(4):
        lines.append(f"xpd{j} vdd 0 clk ph{j} ph{j + 4} q{j} qb{j} d{j} orata_pd")
    for j in range(8):
        lines.append(f"xla{j} ph{j} 0 0 0 vdd vdd la{j} sky130_fd_sc_hd__and2_1")
        if line == "nbv":
            lines.append(f"xlb{j} ph{j} 0 0 0 0 vdd vdd lb{j} sky130_fd_sc_hd__and3_1")
        lines.append(f"cw{j} ph{j} 0 {4 if line == 'nbv' else 3}f")
    body = VERNIER.format(vdd="{vdd}", line=line, detectors="\n".join(lines), mirror=mirror_leg(line))
    nodes = ["clk"] + [f"ph{j}" for j in range(8)] + [f"q{j}" for j in range(4)]
    # A 10 ps step moves the aperture at tt by 0.4 ps against 5 ps, a 20 ps step by 2.5 ps.
    waves = sim.run(f"aperture_{line}", body, nodes, 3.5e-9 + CYCLES * 1.5e-9, "10p")
    return aperture_flips(waves, "clk", "ph", "q", 3.0e-9, line, CYCLES)


def aperture_flips(waves, clock, phases, outputs, after, name, cycles):
    """Aperture of four detectors clocked by a train that slides across a VCO's edges, and the VCO's step.

    The clock's period is not a multiple of the VCO's, so its edges fall at every point of
    the VCO's phase; a detector flips where its phase's mid-rail rising edge passes the
    clock plus the aperture.
    """
    half = sim.vdd() / 2
    clocks = sim.crossings(waves[clock], half, True, after)
    rising = {j: sim.crossings(waves[f"{phases}{j}"], half, True, after - 1e-9) for j in range(4)}
    if len(clocks) < cycles - 2 or min(len(edges) for edges in rising.values()) < 20:
        raise sim.SimError(f"the {name} VCO or its detector clock did not run")
    tphi = (rising[0][-1] - rising[0][-11]) / 80
    decisions = []
    for time in clocks[:-1]:
        for j in range(4):
            # only edges well inside the half period that phase j is high
            near = min(rising[j], key=lambda edge: abs(edge - time))
            if abs(near - time) < 1.5 * tphi:
                decisions.append((near - time, sim.value(waves[f"{outputs}{j}"], time + 0.5e-9) > half))
    decisions.sort()
    # An edge before the sampling instant leaves the phase high and sets Q. The four
    # detectors are pooled, so their offsets under mismatch spread the flips.
    return measure.flip_point(decisions, spread=20e-12), tphi


def linearity(mode):
    # A comparator flips when PDCLK1, plus its aperture, passes the rising edge of its phase.
    aperture, tphi = pd_aperture("nbv")
    print(f"aperture_ps = {aperture * 1e12:.3f}")
    print(f"tphi_ps = {tphi * 1e12:.3f}")
    lsb_guess = 1.53 * tphi / (8 if mode == "fine" else 2)
    # Every conversion is read a fixed number of phase steps after STOP, so that VCO1's gate
    # line recovers alike before each START: its edges move by tens of ps with the time
    # since the last conversion.
    read = READ_STEPS * tphi

    # Eight intervals over two wraps. The first wrap lies within a phase step of 1.6 ns, so
    # eight intervals from 1.6 ns plus one step to two steps later span two wraps. A long
    # conversion follows them, whose VCO1 edges, all before its STOP, place the wraps:
    # edges after a sample come about 30 ps late, because PD1 kicks back onto the phases.
    spread = [FIRST_WRAP + tphi + i * 2 * tphi / 7 for i in range(8)]
    extra = [f"xdut.ph{j}" for j in range(8)] + ["xdut.pdclk1"]
    found, waves, runs = conversions(spread + [WRAP_INTERVAL], 0.0, read, "spread", mode, extra)
    found = found[:8]
    skew = sum(interval - programmed for (interval, _, _), programmed in zip(found, spread)) / len(found)

    # Wraps from VCO1's edges in the long conversion, then moved onto the two wraps that
    # the eight readings bracket
    half = sim.vdd() / 2
    begin, interval, _ = runs[-1]
    t_start = sim.first(waves["start"], half, True, begin - 0.1e-9)
    t_stop = sim.first(waves["stop"], half, True, begin + interval - 0.1e-9)
    sample = sim.first(waves["xdut.pdclk1"], half, True, t_stop) - t_stop
    edges = {j: sim.crossings(waves[f"xdut.ph{j}"], half, True, t_start, t_stop) for j in range(8)}
    wraps = sorted(first_wrap(edges[j], t_start, sample, aperture) for j in range(8))
    shift = measure.bracket_shift(wraps, [(interval, phase(raw.p1)) for interval, raw, _ in found])
    print(f"sample_ps = {sample * 1e12:.3f}")
    print(f"skew_ps = {skew * 1e12:.3f}")
    print(f"wrap_shift_ps = {shift * 1e12:.3f}")

    # A pair 2.5 LSB apart across each of the eight wraps
    pairs = [w + shift + sign * 1.25 * lsb_guess for w in wraps for sign in (-1, 1)]
    found += conversions(pairs, skew, read, "pairs", mode)[0]

    trim = search(found[:8], found[8:])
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


def search(spread, pairs):
    """Trim constants from the conversions: bank offset, fine counts at the residue ends, wrap threshold."""
    best = None
    for offset in range(8):
        coarse = [steps(raw.c1a, raw.c1b, phase(raw.p1), offset) for _, raw, _ in spread + pairs]
        times = [interval for interval, _, _ in spread + pairs]
        # The right bank offset leaves the coarse count monotonic in the interval.
        order = sorted(range(len(times)), key=times.__getitem__)
        falls = sum(coarse[b] < coarse[a] for a, b in zip(order, order[1:]))
        jumps = max(abs(coarse[b] - coarse[a]) for a, b in zip(order, order[1:]))
        score = (falls, jumps)
        if best is None or score < best[0]:
            best = (score, offset)
    offset = best[1]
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

    # Span of fine codes across each wrap
    spans = []
    for (t0, r0, _), (t1, r1, _) in zip(pairs[::2], pairs[1::2]):
        if coarse(r1) - coarse(r0) != 1:
            raise measure.MeasureError(f"the pair at {t0 * 1e12:.1f} ps does not straddle one wrap "
                                       f"(coarse {coarse(r0)} and {coarse(r1)})")
        spans.append(fine(r1) - fine(r0) + (t1 - t0) / lsb)
    gain = max(round(span) for span in spans)
    top = max(fine(raw) for _, raw, _ in spread + pairs)
    print(f"spans = {' '.join(f'{span:.2f}' for span in spans)}")
    print(f"span_mean = {sum(spans) / len(spans):.4f}")
    return Trim(n_min=top - gain, n_max=top, n_th=top + 2, pd_ofs=offset)


def convert_one(mode):
    """The main job: one conversion of ORATA_INTERVAL, with its raw outputs and code."""
    import os
    text = os.environ.get("ORATA_INTERVAL", "2.5n")
    interval = float(text.rstrip("ns").rstrip("n")) * (1e-9 if text.endswith("n") or text.endswith("ns") else 1)
    if not 0.5e-9 <= interval <= 250e-9:
        raise ValueError(f"ORATA_INTERVAL {text!r} is outside 0.5 to 250 ns")
    found, _ = convert([(2e-9, interval, 2e-9 + interval + READ_AFTER_STOP)], "convert", mode)
    measured, raw, done = found[0]
    if done is None:
        raise sim.SimError(f"no DONE within {READ_AFTER_STOP * 1e9:g} ns of STOP")
    print(f"interval_ps = {measured * 1e12:.3f}")
    for name in ("c1a", "c1b", "c2a", "c2b", "hit", "ovf", "done"):
        print(f"{name} = {getattr(raw, name)}")
    print(f"p1 = {phase(raw.p1)}")
    print(f"p2 = {phase(raw.p2)}")
    code, err = assemble(raw, NOMINAL)
    print(f"code = {code}")
    print(f"err = {int(err)}")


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
    # Any span of intervals longer than a phase step holds a flip of one of the four
    # comparators, so a coarse pass over 144 ps, a step at ss_cold, always finds one.
    coarse = [ARMING_FIRST + step * 18e-12 for step in range(9)]
    points = arming_points(coarse, "arming_coarse")
    flips = [(a["programmed"] + b["programmed"]) / 2 for a, b in zip(points, points[1:]) if a["p1"] != b["p1"]]
    if not flips:
        raise sim.SimError("no PD1 reading changed over 144 ps of STOP")
    points = arming_points([flips[0] + step * 1e-12 for step in range(-10, 11)], "arming")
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


def arming_points(intervals, name):
    """Conversions of the coarse stage at the given STOP intervals after START, after one that is not measured.

    Returns, for each, the interval, the reading, the phase step, PD1's slowest decision and
    ARMEN after PDCLK1, the time from ARMEN to the armed edge, and SYNC's lag behind the armed edge.
    """
    volts = sim.vdd()
    half = volts / 2
    runs, begin = [], 2e-9
    for interval in [intervals[0]] + list(intervals):
        runs.append((begin, interval, begin + interval + ARMING_WAIT))
        begin += interval + ARMING_WAIT + 2 * ARMING_CLR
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
                       "margin": None if armen is None else expected[0] - armen, "lag": lag})
    return sorted(points, key=lambda point: point["programmed"])


STAGES = 9  # detecting stages of each chain
REPLICA_STEPS = 5.5  # m - 1.5 phase steps, with the edge armed m = 7 steps after the reading
CLR_WIDTH = 1.5e-9  # the amplifier's HOLD needs 1.5 ns at ss_cold
CLR_RECOVERY = 1.0e-9  # the control's reset ends 0.5 ns after CLR falls at tt, and START must follow it
SYNC_WAIT = 3e-9  # a SYNC a period late still comes within this at ss_cold
ARMING_FIRST = 2.5e-9  # the coarse sweep starts with VCO1 steady
ARMING_CLR = 1.0e-9  # the control resets in 0.5 ns at ss_cold, and START follows CLR by as much again
ARMING_WAIT = 2.6e-9  # a SYNC a period late comes within 2.3 ns of STOP at ss_cold
FIRST_WRAP = 1.6e-9  # VCO1 runs steadily from here on
READ_STEPS = 64  # DONE comes 53 phase steps after STOP at tt and ss_cold and 56 at ff_hot
READ_AFTER_STOP = 10e-9  # DONE comes 5.4 ns after STOP at tt and 7.4 ns at ss_cold
TIMING_INTERVAL = 6e-9  # four VCO1 periods at ss_cold
WRAP_INTERVAL = 5e-9  # every wrap before STOP at ss_cold
WINDOWS = {"fine": (0.5, 1.5), "wide": (0.4, 3.4)}
POINTS_PER_CODE = {"fine": 4.5, "wide": 4.5}  # codes come out up to 20 % under ts - tf (fine at tt, wide at ss_cold)
PD2_DECIDE = 0.4e-9  # PD2's outputs are valid 197 ps after its clock at tt and 312 ps at ss_cold
VCO2_SETTLE = 0.7e-9  # VCO2 gives its first steady edge about 0.5 ns after RUN
NOMINAL = Trim(n_min=7, n_max=13, n_th=15, pd_ofs=1)  # the linearity bench's trim at tt
BENCHES = {"tda": tda, "linearity": linearity, "convert": convert_one, "arming": arming}

if __name__ == "__main__":
    main()
