#!/usr/bin/env python3
"""Write, run and check the transistor-level testbenches of orata_ctrl."""

import argparse
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "orata_ctrl"

# Tphi, supply, PD1 decision time after STOP, and estimates of PDCLK1 after the STOP source
# (against a phase edge), PDCLK1 to ARMEN and the bench phase buffer delay
CORNERS = {
    "tt": dict(tphi=95e-12, vdd=1.8, qdelay=200e-12, dpd=194e-12, arm=274e-12, dbuf=107.6e-12),
    "ss_cold": dict(tphi=140e-12, vdd=1.7, qdelay=295e-12, dpd=306e-12, arm=364e-12,
                    dbuf=161.3e-12),
    "ff_hot": dict(tphi=65e-12, vdd=1.9, qdelay=137e-12, dpd=153e-12, arm=236e-12, dbuf=85.6e-12),
}
EDGE = 60e-12
ARM_STEPS = 7  # the edge armed after the reading, as the decode of orata_ctrl
PORTS_OUT = ["run1", "frz1", "sync", "stopout0", "rst", "hit", "ovf", "done"] + [
    f"c1{bank}{bit}" for bank in "ab" for bit in range(10)] + [
    f"c2{bank}{bit}" for bank in "ab" for bit in range(3)]
JOHNSON = ["1000", "1100", "1110", "1111", "0111", "0011", "0001", "0000"]


def ps(t):
    return f"{t * 1e12:.2f}p"


class Wave:
    """Piecewise-linear logic waveform built from level changes."""

    def __init__(self, level=0, edge=EDGE):
        self.level0 = level
        self.edge = edge
        self.changes = []

    def set(self, t, level):
        self.changes.append((t, level))
        return self

    def pulse(self, t, width):
        return self.set(t, 1).set(t + width, 0)

    def pwl(self, vdd):
        points = [(0.0, self.level0)]
        level = self.level0
        for t, new in sorted(self.changes):
            if new == level:
                continue
            if t <= points[-1][0]:
                raise ValueError(f"overlapping edges at {t}")
            points.append((t, level))
            points.append((t + self.edge, new))
            level = new
        text = " ".join(f"{ps(t)} {v * vdd:g}" for t, v in points)
        return "pwl(" + text + ")"


class Phases:
    """Bench VCO1: eight phases that run in bursts and rest with PH4..PH7 high."""

    def __init__(self, tphi):
        self.tphi = tphi
        self.waves = [Wave(1 if j >= 4 else 0) for j in range(8)]
        self.rises = [[] for _ in range(8)]

    def burst(self, start, stop, rest):
        period = 8 * self.tphi
        for j in range(8):
            stage = j % 4
            n = 0
            while True:
                up = start + (stage + (4 if j >= 4 else 0)) * self.tphi + n * period
                down = start + (stage + (0 if j >= 4 else 4)) * self.tphi + n * period
                if min(up, down) >= stop:
                    break
                if up < stop:
                    self.waves[j].set(up, 1)
                    self.rises[j].append(up)
                if down < stop:
                    self.waves[j].set(down, 0)
                n += 1
            self.waves[j].set(rest, 1 if j >= 4 else 0)

    def source_rise(self, j, n):
        """Start of the n-th rising ramp of phase j."""
        return self.rises[j][n]


def header(corner, title):
    c = CORNERS[corner]
    return f"""{title}
.include build/corners/{corner}.spice
.include cir/orata_ctrl.sp
.options klu

* SUPPLIES
vdut vdut 0 {{vdd}}
vbench vbench 0 {{vdd}}
vss vss 0 0
"""


def bench_body(waves, vdd):
    """Sources, drivers, loads and the DUT. waves maps a bench net to a Wave."""
    lines = ["* STIMULUS"]
    buffered = {f"ph{j}": "buf_2" for j in range(8)}
    buffered.update(stop="buf_2", stop2="buf_2", end="buf_2", ph20="buf_2", ph24="buf_2",
                    en="buf_1", clr="buf_1", q0="buf_1", q1="buf_1", q2="buf_1", q3="buf_1")
    for net, wave in waves.items():
        lines.append(f"vs{net} s{net} 0 {wave.pwl(vdd)}")
        if net == "start":
            lines.append("xrstart sstart start vss sky130_fd_pr__res_high_po_0p35 l=1.04 $ 2 kohm")
        else:
            lines.append(f"xd{net} s{net} vss vss vbench vbench {net} sky130_fd_sc_hd__{buffered[net]}")
    lines.append("\n* WIRE ON EACH DRIVEN INPUT")
    for net in waves:
        if net != "start":
            lines.append(f"xw{net} {net} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09")
    lines.append("\n* OUTPUT LOADS, 10 FF WIRE AND ONE GATE")
    for port in PORTS_OUT:
        lines.append(f"xw{port} {port} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09")
        lines.append(f"xl{port} {port} vss vss vbench vbench nc_{port} sky130_fd_sc_hd__inv_1")
    lines.append("\n* COMPARATOR CLOCKS, 4 X 10 FF AND 10 FF WIRE")
    for port in ["pdclk1", "pdclk2"]:
        for k in range(5):
            lines.append(f"xc{port}{k} {port} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09")
    lines.append("""
* DEVICE UNDER TEST
* PD1's decided outputs: PDCLK1 delayed by one delay buffer, about a comparator's decision
xdec pdclk1 vss vss vbench vbench dec sky130_fd_sc_hd__clkdlybuf4s25_1
xdut vdut vss en clr start stop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 q0 q1 q2 q3 dec dec dec dec stop2 end ph20 ph24
+ run1 frz1 pdclk1 sync stopout0 rst pdclk2 hit ovf done
+ c1a0 c1a1 c1a2 c1a3 c1a4 c1a5 c1a6 c1a7 c1a8 c1a9 c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 c1b8 c1b9
+ c2a0 c2a1 c2a2 c2b0 c2b1 c2b2 orata_ctrl
""")
    text = "\n".join(lines)
    # ngspice lines stay short: wrap long PWL lists
    wrapped = []
    for line in text.split("\n"):
        while len(line) > 200:
            cut = line.rfind(" ", 0, 200)
            cut = line.rfind(" ", 0, cut)
            wrapped.append(line[:cut])
            line = "+ " + line[cut + 1:]
        wrapped.append(line)
    return "\n".join(wrapped)


class Meas:
    def __init__(self, vdd):
        self.vh = vdd / 2
        self.lines = []

    def delay(self, name, start, stop, after, later=None, edge="rise"):
        later = after if later is None else later
        self.lines.append(f".meas tran {name} trig v({start}) val={self.vh:g} rise=1 td={ps(after)} "
                          f"targ v({stop}) val={self.vh:g} {edge}=1 td={ps(later)}")

    def when(self, name, node, after, edge="rise"):
        self.lines.append(f".meas tran {name} when v({node})={self.vh:g} {edge}=1 td={ps(after)}")

    def find(self, name, node, at):
        self.lines.append(f".meas tran {name} find v({node}) at={ps(at)}")

    def maximum(self, name, node, start, stop):
        self.lines.append(f".meas tran {name} max v({node}) from={ps(start)} to={ps(stop)}")

    def charge(self, name, start, stop):
        self.lines.append(f".meas tran {name} integ i(vdut) from={ps(start)} to={ps(stop)}")

    def minimum(self, name, node, start, stop):
        self.lines.append(f".meas tran {name} min v({node}) from={ps(start)} to={ps(stop)}")

    def average(self, name, start, stop):
        self.lines.append(f".meas tran {name} avg i(vdut) from={ps(start)} to={ps(stop)}")


def conversion(sched, m, k, t0, corner, p=None, frac=0.5, reported=None, periods=2,
               start=True, stop=True, fine=3.4, start_again=None, stage2=True, qlate=None,
               stale=None):
    """One conversion from START at t0. Returns the time the next one may begin."""
    c = CORNERS[corner]
    tphi, scale = c["tphi"], c["tphi"] / 95e-12
    ph = sched["phases"]
    w = sched["waves"]
    burst = t0 + 0.8e-9 * scale
    if start:
        w["start"].set(t0, 1).set(t0 + 2e-9, 0)
    if start_again is not None:
        w["start"].set(t0 + start_again, 1).set(t0 + start_again + 0.5e-9, 0)
    first = len(ph.rises[0])
    if start and stop:
        tstop = burst + (periods * 8 + p + frac) * tphi - c["dpd"]
        w["stop"].set(tstop, 1).set(tstop + 3e-9 * scale, 0)
        code = JOHNSON[(p if reported is None else reported) % 8]
        qtime = tstop + (c["qdelay"] if qlate is None else qlate) - EDGE / 2
        for bit in range(4):
            if stale is not None:
                w[f"q{bit}"].set(tstop - 1e-9, int(JOHNSON[stale % 8][bit]))
            w[f"q{bit}"].set(qtime, int(code[bit]))
        run_end = tstop + 18 * tphi
    else:
        tstop = t0 + 1e-9
        w["stop"].set(tstop, 1).set(tstop + 1e-9, 0)
        run_end = None
    if start and stop and not stage2:
        finish = run_end + 0.3e-9
    elif start and stop:
        start2 = tstop + 1.2e-9 * scale
        stop2 = start2 + fine * 8 * 140e-12 * scale
        period2 = 8 * 140e-12 * scale
        # bench VCO2: PH24 rests high, both phases freeze at STOP2
        n = 0
        fine_rises = [0, 0]
        while start2 + n * period2 < stop2:
            w["ph20"].set(start2 + n * period2, 1)
            w["ph24"].set(start2 + n * period2, 0)
            fine_rises[0] += 1
            if start2 + n * period2 + period2 / 2 < stop2:
                w["ph20"].set(start2 + n * period2 + period2 / 2, 0)
                w["ph24"].set(start2 + n * period2 + period2 / 2, 1)
                fine_rises[1] += 1
            n += 1
        w["stop2"].set(stop2, 1)
        tend = stop2 + 0.4e-9 * scale
        w["end"].set(tend, 1)
        finish = tend + 2.6e-9 * scale
        w["stop2"].set(finish + 0.2e-9, 0)
        w["end"].set(finish + 0.2e-9, 0)
        w["ph20"].set(finish + 0.5e-9, 0)
        w["ph24"].set(finish + 0.5e-9, 1)
        sched.setdefault("fine", {})[k] = fine_rises
    else:
        finish = tstop + 4.5e-9 * scale
    if start and stop:
        ph.burst(burst, run_end, finish + 0.5e-9)
    after = t0 - 0.2e-9
    for node, name in [("stop", "tstop"), ("pdclk1", "tpd"), ("xdut.armen", "tarm"),
                       ("stopout0", "tso"), ("sync", "tsync"), ("frz1", "tfrz"),
                       ("end", "tend"), ("done", "tdone"), ("hit", "thit"), ("run1", "trun")]:
        m.when(f"{name}_{k}", node, after)
    m.when(f"tcntoff_{k}", "xdut.counten", after, "fall")
    for port in ["hit", "ovf", "done", "sync", "pdclk1", "run1"]:
        m.maximum(f"max{port}_{k}", port, after, finish)
    for bank, bits in [("c1a", 9), ("c1b", 9), ("c2a", 3), ("c2b", 3)]:
        for bit in range(bits):
            m.find(f"{bank}{bit}_{k}", f"{bank}{bit}", finish)
    # CLR re-arm
    w["clr"].set(finish + 0.1e-9, 1).set(finish + 1.1e-9, 0)
    sched["plan"].append(dict(k=k, t0=t0, tstop=tstop, p=p, frac=frac, reported=reported, first=first,
                              burst=burst, start=start, stop=stop, finish=finish,
                              run_end=run_end, fine=fine, qlate=qlate, stale=stale))
    return max(finish, (run_end or 0) + 1e-9 * scale) + 1.8e-9


def new_schedule(corner, en_on=2e-9):
    waves = {net: Wave(0) for net in ["en", "clr", "start", "stop", "q0", "q1", "q2", "q3",
                                      "stop2", "end", "ph20", "ph24"]}
    waves["en"].set(en_on, 1)
    waves["ph24"] = Wave(1)
    phases = Phases(CORNERS[corner]["tphi"])
    for j in range(8):
        waves[f"ph{j}"] = phases.waves[j]
    return dict(waves=waves, phases=phases, plan=[])


def write_deck(path, corner, title, sched, m, tstop, step="20p"):
    vdd = CORNERS[corner]["vdd"]
    text = header(corner, title) + "\n" + bench_body(sched["waves"], vdd) + "\n" + \
        "* MEASUREMENTS\n" + "\n".join(m.lines) + \
        f"\n\n.tran {step} {ps(tstop)}\n.end\n"
    path.write_text(text)


def run(deck, log):
    with open(log, "w") as stream:
        subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=stream,
                       stderr=subprocess.STDOUT, check=False)
    values = {}
    for line in Path(log).read_text().splitlines():
        hit = re.match(r"^(\w+)\s+=\s+([-+0-9.eE]+)", line)
        if hit:
            values[hit[1]] = float(hit[2])
    return values


def bits(values, name, k, count, vdd):
    total = 0
    for bit in range(count):
        v = values.get(f"{name}{bit}_{k}")
        if v is None:
            return None
        total += (v > vdd / 2) << bit
    return total


def pin_rise(ph, j, n, dbuf):
    return ph.source_rise(j, n) + EDGE / 2 + dbuf


def expected_counts(ph, j, opened, closed, dbuf, tphi):
    """Rising edges of phase j between the gate opening and closing, and whether one is close."""
    edges = [ph.rises[j][n] + EDGE / 2 + dbuf for n in range(len(ph.rises[j]))]
    count = sum(1 for t in edges if opened < t < closed)
    near = any(abs(t - closed) < 0.6 * tphi for t in edges)
    return count, near


def report(name, value, unit=""):
    if value is None:
        print(f"{name} = failed")
    else:
        print(f"{name} = {value:.6g}" + (f"  $ {unit}" if unit else ""))


# SYNC SWEEP
def deck_sync(corner, cases=None):
    c = CORNERS[corner]
    tphi = c["tphi"]
    sched = new_schedule(corner)
    m = Meas(c["vdd"])
    if cases is None:
        cases = []
        for p in range(8):
            cases += [dict(p=p, frac=0.5), dict(p=p, frac=0.95), dict(p=p, frac=0.05),
                      dict(p=p, frac=0.05, reported=p - 1)]
        # late PD1 decision over a stale code whose phase is high when ARMEN rises
        for share in [0.4, 0.6, 0.8, 0.9, 1.0, 1.1, 1.2]:
            cases.append(dict(p=3, frac=0.5, stale=7, qlate=c["dpd"] + share * c["arm"]))
    t = 3e-9
    for k, case in enumerate(cases):
        t = conversion(sched, m, k, t, corner, periods=1, stage2=False, **case)
    first = sched["phases"].rises[0][0]
    m.when("tph0ref", "ph0", first - 0.1e-9)
    ph = sched["phases"]
    for k, case in enumerate(cases):
        plan = sched["plan"][k]
        reported = case["p"] if case.get("reported") is None else case["reported"]
        s = (reported + ARM_STEPS) % 8
        tstop = plan["tstop"] + EDGE / 2 + c["dbuf"]
        armen = tstop + c["dpd"] + c["arm"]
        edge = min(t + EDGE / 2 + c["dbuf"] for t in ph.rises[s] if t + EDGE / 2 + c["dbuf"] > armen)
        plan["edge_est"] = edge
        after = plan["t0"]
        m.delay(f"dso_{k}", "stopout0", "sync", after)
        m.delay(f"dres_{k}", "stop", f"ph{s}", after, edge - tphi / 2)
        m.delay(f"dlead_{k}", "xdut.armen", f"ph{s}", after, edge - tphi / 2)
        m.delay(f"dpd_{k}", "stop", "pdclk1", after)
        m.delay(f"darm_{k}", "pdclk1", "xdut.armen", after)
        m.delay(f"dout_{k}", "stop", "stopout0", after)
        if case.get("qlate") is not None:
            code, old = JOHNSON[case["p"] % 8], JOHNSON[case["stale"] % 8]
            bit = next(b for b in range(4) if code[b] != old[b])
            m.when(f"tq_{k}", f"q{bit}", plan["t0"] + 0.6e-9 + 8 * tphi, "cross")
            m.delay(f"dq_{k}", "stop", f"q{bit}", after, plan["tstop"], "cross")
    return sched, m, t + 1e-9


def check_sync(corner, sched, values):
    c = CORNERS[corner]
    tphi, vdd = c["tphi"], c["vdd"]
    ph = sched["phases"]
    dbuf = values["tph0ref"] - (ph.rises[0][0] + EDGE / 2)
    rows = []
    for plan in sched["plan"]:
        k = plan["k"]
        def get(name):
            value = values.get(f"{name}_{k}")
            return value if value is not None and value < plan["finish"] else None
        tstop, tpd, tarm, tso, tsync = (get(n) for n in ["tstop", "tpd", "tarm", "tso", "tsync"])
        reported = plan["p"] if plan["reported"] is None else plan["reported"]
        s = (reported + ARM_STEPS) % 8
        if None in (tstop, tpd, tarm, tso, tsync):
            rows.append(dict(k=k, ok=False, why="missing edge"))
            continue
        pins = [t + EDGE / 2 + dbuf for t in ph.rises[s]]
        falls = [t + EDGE / 2 + dbuf for t, v in sched["waves"][f"ph{s}"].changes if v == 0]
        edge = min(t for t in pins if t > tarm)
        last_rise = max([t for t in pins if t <= tarm], default=-1)
        last_fall = max([t for t in falls if t <= tarm], default=-1)
        high = last_rise > last_fall
        residue = edge - tstop
        offset = (tsync - tso) - residue
        precise = [values.get(f"{n}_{k}") for n in ["dso", "dres", "dlead", "dpd", "darm", "dout"]]
        if None not in precise:
            dso, dres, dlead, dpd, darm, dout = precise
            residue, offset = dres, dso - dres
            tpd, tarm, tso, tsync = tstop + dpd, tstop + dpd + darm, tstop + dout, tstop + dout + dso
            edge = tstop + dres
            last_rise = max([t for t in pins if t <= tarm], default=-1)
            last_fall = max([t for t in falls if t <= tarm], default=-1)
            high = last_rise > last_fall
        # sampling position: last phase edge before PDCLK1
        last = max((t, j) for j in range(8) for t in
                   [x + EDGE / 2 + dbuf for x in ph.rises[j]] if t <= tpd)
        frac_pd = (tpd - last[0]) / tphi
        rows.append(dict(k=k, p=plan["p"], reported=reported, frac=plan["frac"], s=s,
                         sampled=last[1], frac_pd=frac_pd, qlate=plan["qlate"],
                         residue=residue, offset=offset, edge_pd=(edge - tpd) / tphi,
                         margin_up=edge - tarm, margin_down=tarm - last_fall, high=high,
                         sync_so=tsync - tso, armen_stop=tarm - tstop, armen_pd=tarm - tpd,
                         pd_stop=tpd - tstop, so_stop=tso - tstop,
                         tq=None if values.get(f"dq_{k}") is None else tstop + values[f"dq_{k}"],
                         tstop=tstop))
    normal = [r for r in rows if "offset" in r and r["qlate"] is None]
    median = sorted(r["offset"] for r in normal)[len(normal) // 2]
    for r in rows:
        if "offset" in r:
            r["ok"] = (abs(r["offset"] - median) < 0.5e-12 and not r["high"]
                       and 4.5 < r["edge_pd"] < 7.2)
            r["edge_ok"] = abs(r["offset"] - median) < tphi / 2
    return rows, median, dbuf


def print_sync(corner, rows, median, dbuf):
    c = CORNERS[corner]
    tphi = c["tphi"]
    print(f"* {corner}, Tphi = {tphi * 1e12:.0f} ps")
    print(f"{'k':>3} {'P':>2} {'rep':>3} {'frac':>5} {'s':>2} {'samp':>4} {'fr_pd':>6} "
          f"{'SYNC-SO':>8} {'resid':>8} {'offs':>7} {'edge/T':>6} {'up':>6} {'down':>6} ok")
    for r in rows:
        if "offset" not in r:
            print(f"{r['k']:>3} {r['why']}")
            continue
        print(f"{r['k']:>3} {r['p']:>2} {r['reported']:>3} {r['frac']:>5.2f} {r['s']:>2} "
              f"{r['sampled']:>4} {r['frac_pd']:>6.2f} {r['sync_so'] * 1e12:>8.1f} "
              f"{r['residue'] * 1e12:>8.1f} {r['offset'] * 1e12:>7.2f} {r['edge_pd']:>6.2f} "
              f"{r['margin_up'] * 1e12:>6.1f} {r['margin_down'] * 1e12:>6.1f} "
              f"{'yes' if r['ok'] else 'NO'}"
              + (f"  q at STOP+{(r['tq'] - r['tstop']) * 1e12:.0f}p" if r.get("tq") else ""))
    normal = [r for r in rows if "offset" in r and r["qlate"] is None]
    late = [r for r in rows if "offset" in r and r["qlate"] is not None]
    spread = [r["offset"] - median for r in normal]
    report(f"{corner}_phase_buffer_delay_ps", dbuf * 1e12)
    report(f"{corner}_stop_to_pdclk1_ps", sum(r["pd_stop"] for r in normal) / len(normal) * 1e12)
    report(f"{corner}_stop_to_stopout0_ps", sum(r["so_stop"] for r in normal) / len(normal) * 1e12)
    report(f"{corner}_armen_after_stop_ps", sum(r["armen_stop"] for r in normal) / len(normal) * 1e12)
    report(f"{corner}_armen_after_pdclk1_ps", sum(r["armen_pd"] for r in normal) / len(normal) * 1e12)
    report(f"{corner}_armen_after_pdclk1_tphi", sum(r["armen_pd"] for r in normal) / len(normal) / tphi)
    report(f"{corner}_sync_offset_ps", median * 1e12)
    report(f"{corner}_sync_offset_spread_ps", (max(spread) - min(spread)) * 1e12)
    report(f"{corner}_edge_after_armen_min_ps", min(r["margin_up"] for r in normal) * 1e12)
    report(f"{corner}_armen_after_fall_min_ps", min(r["margin_down"] for r in normal) * 1e12)
    report(f"{corner}_sync_conversions", len(normal))
    report(f"{corner}_sync_failures", sum(1 for r in normal if not r["ok"]))
    passed = [r for r in late if r["ok"] and r.get("tq")]
    if passed:
        latest = max(passed, key=lambda r: r["tq"])
        report(f"{corner}_latest_q_after_stop_ps", (latest["tq"] - latest["tstop"]) * 1e12)
        report(f"{corner}_latest_q_after_pdclk1_ps",
               (latest["tq"] - latest["tstop"] - latest["pd_stop"]) * 1e12)
    failed = [r for r in late if not r["ok"] and r.get("tq")]
    if failed:
        first = min(failed, key=lambda r: r["tq"])
        report(f"{corner}_first_failing_q_after_stop_ps", (first["tq"] - first["tstop"]) * 1e12)
    right = [r for r in late if r.get("edge_ok") and r.get("tq")]
    if right:
        latest = max(right, key=lambda r: r["tq"])
        report(f"{corner}_latest_q_right_edge_after_pdclk1_ps",
               (latest["tq"] - latest["tstop"] - latest["pd_stop"]) * 1e12)


# FUNCTIONAL CHECK
def deck_check(corner):
    c = CORNERS[corner]
    sched = new_schedule(corner, en_on=2.5e-9)
    m = Meas(c["vdd"])
    m.average("ileak_en_low", 1.5e-9, 2.4e-9)
    steps = [
        ("long", dict(p=3, frac=0.5, periods=64)),
        ("nostart", dict(start=False, start_again=2.5e-9)),
        ("stophigh", dict(start=False, start_again=1.5e-9)),
        ("rearm", dict(p=6, frac=0.3, periods=12, start_again=3e-9)),
    ]
    t = 3e-9
    for k, (name, case) in enumerate(steps):
        t0 = t
        t = conversion(sched, m, k, t, corner, **case)
        sched["plan"][-1]["name"] = name
        m.charge(f"q_{k}", t0 - 0.1e-9, sched["plan"][-1]["finish"])
    # EN low instead of the last CLR resets the outputs
    plan = sched["plan"][-1]
    w = sched["waves"]
    w["clr"].changes = [(t, v) for t, v in w["clr"].changes if t < plan["finish"]]
    w["en"].set(plan["finish"] + 0.1e-9, 0)
    first_clr = sched["plan"][0]["finish"]
    m.when("tclr", "clr", first_clr)
    m.when("trst", "rst", first_clr)
    m.when("tdone_clr", "done", first_clr, "fall")
    m.when("ten_low", "en", plan["finish"], "fall")
    m.when("tdone_en", "done", plan["finish"], "fall")
    m.when("tc1a_en", "c1a0", plan["finish"], "fall")
    m.minimum("minrst_enlow", "rst", plan["finish"] + 1.5e-9, plan["finish"] + 2e-9)
    m.maximum("maxdone_enlow", "done", plan["finish"] + 1.5e-9, plan["finish"] + 2e-9)
    m.average("ileak_end", plan["finish"] + 3e-9, plan["finish"] + 5e-9)
    t = plan["finish"] + 5e-9
    first = sched["phases"].rises[0][0]
    m.when("tph0ref", "ph0", first - 0.1e-9)
    return sched, m, t


def print_check(corner, sched, values):
    c = CORNERS[corner]
    vdd, tphi = c["vdd"], c["tphi"]
    ph = sched["phases"]
    dbuf = values["tph0ref"] - (ph.rises[0][0] + EDGE / 2)
    report(f"{corner}_ileak_en_low_ua", -values["ileak_en_low"] * 1e6)
    for plan in sched["plan"]:
        k, name = plan["k"], plan["name"]

        def get(key):
            value = values.get(f"{key}_{k}")
            return value if value is not None and plan["t0"] - 0.3e-9 < value < plan["finish"] else None

        energy = -values[f"q_{k}"] * vdd
        report(f"{corner}_{name}_energy_pj", energy * 1e12)
        for flag in ["hit", "done", "pdclk1", "sync", "run1", "ovf"]:
            report(f"{corner}_{name}_max_{flag}_v", values.get(f"max{flag}_{k}"))
        if plan["start"] and plan["stop"]:
            # the count gates stand open from reset, so every rising edge of the burst counts
            opened, closed = plan["t0"], get("tcntoff")
            ca = bits(values, "c1a", k, 10, vdd)
            cb = bits(values, "c1b", k, 10, vdd)
            ea, near_a = expected_counts(ph, 0, opened, closed, dbuf, tphi)
            eb, near_b = expected_counts(ph, 4, opened, closed, dbuf, tphi)
            report(f"{corner}_{name}_c1a", ca)
            report(f"{corner}_{name}_c1a_expected", ea)
            report(f"{corner}_{name}_c1a_near_edge", int(near_a))
            report(f"{corner}_{name}_c1b", cb)
            report(f"{corner}_{name}_c1b_expected", eb)
            report(f"{corner}_{name}_c1b_near_edge", int(near_b))
            fine = sched["fine"][k]
            report(f"{corner}_{name}_c2a", bits(values, "c2a", k, 3, vdd))
            report(f"{corner}_{name}_c2a_expected", fine[0] % 8)
            report(f"{corner}_{name}_c2b", bits(values, "c2b", k, 3, vdd))
            report(f"{corner}_{name}_c2b_expected", fine[1] % 8)
            tstop, tend, tdone = get("tstop"), get("tend"), get("tdone")
            report(f"{corner}_{name}_start_to_hit_ps", (get("thit") - plan["t0"]) * 1e12)
            report(f"{corner}_{name}_start_to_run1_ps", (get("trun") - plan["t0"]) * 1e12)
            report(f"{corner}_{name}_stop_to_counten_off_ps", (closed - tstop) * 1e12)
            report(f"{corner}_{name}_stop_to_counten_off_tphi", (closed - tstop) / tphi)
            report(f"{corner}_{name}_sync_to_frz1_ps", (get("tfrz") - get("tsync")) * 1e12)
            report(f"{corner}_{name}_end_to_done_ps", (tdone - tend) * 1e12)
            report(f"{corner}_{name}_stop_to_done_ns", (tdone - tstop) * 1e9)
        else:
            tstop, tdone = get("tstop"), get("tdone")
            report(f"{corner}_{name}_stop_to_done_ns", None if tdone is None else (tdone - tstop) * 1e9)
            report(f"{corner}_{name}_c1a", bits(values, "c1a", k, 10, vdd))
            report(f"{corner}_{name}_c1b", bits(values, "c1b", k, 10, vdd))
    report(f"{corner}_en_low_max_done_v", values.get("maxdone_enlow"))
    report(f"{corner}_en_low_min_rst_v", values.get("minrst_enlow"))
    report(f"{corner}_en_low_to_done_low_ps", (values["tdone_en"] - values["ten_low"]) * 1e12)
    report(f"{corner}_en_low_to_c1a0_low_ps", (values["tc1a_en"] - values["ten_low"]) * 1e12)
    report(f"{corner}_clr_to_rst_ps", (values["trst"] - values["tclr"]) * 1e12)
    report(f"{corner}_clr_to_done_low_ps", (values["tdone_clr"] - values["tclr"]) * 1e12)
    report(f"{corner}_ileak_en_low_end_ua", -values["ileak_end"] * 1e6)


# OVERFLOW
def deck_ovf(corner):
    c = CORNERS[corner]
    tphi, vdd = c["tphi"], c["vdd"]
    sched = new_schedule(corner)
    m = Meas(vdd)
    w, ph = sched["waves"], sched["phases"]
    t0 = 3e-9
    w["start"].set(t0, 1).set(t0 + 2e-9, 0)
    burst = t0 + 0.8e-9 * tphi / 95e-12
    wrap = burst + 511 * 8 * tphi
    ph.burst(burst, wrap + 6e-9, wrap + 12e-9)
    tstop = wrap + 8e-9
    w["stop"].set(tstop, 1).set(tstop + 1e-9, 0)
    for node, name in [("ovf", "tovf"), ("frz1", "tfrz"), ("done", "tdone")]:
        m.when(name, node, t0)
    m.when("tcntoff", "xdut.counten", t0, "fall")
    m.when("tc1a8fall", "xdut.xbanka.bit8", t0, "fall")
    m.maximum("maxpdclk1", "pdclk1", tstop - 0.5e-9, tstop + 3e-9)
    m.maximum("maxsync", "sync", tstop - 0.5e-9, tstop + 3e-9)
    m.maximum("maxovf_before", "ovf", t0, wrap - 1e-9)
    m.when("tph0ref", "ph0", burst - 0.1e-9)
    for bank in ["c1a", "c1b"]:
        for bit in range(10):
            m.find(f"{bank}{bit}_end", f"{bank}{bit}", tstop + 3e-9)
    sched["ovf"] = dict(wrap=wrap, tstop=tstop)
    return sched, m, tstop + 3.5e-9


def print_ovf(corner, sched, values):
    c = CORNERS[corner]
    vdd, tphi = c["vdd"], c["tphi"]
    ph = sched["phases"]
    dbuf = values["tph0ref"] - (ph.rises[0][0] + EDGE / 2)
    edge512 = ph.rises[0][511] + EDGE / 2 + dbuf
    report(f"{corner}_ovf_before_wrap_max_v", values.get("maxovf_before"))
    report(f"{corner}_ovf_after_512th_edge_ns", (values["tovf"] - edge512) * 1e9)
    report(f"{corner}_c1a8_fall_after_512th_edge_ns", (values["tc1a8fall"] - edge512) * 1e9)
    report(f"{corner}_ovf_to_frz1_ps", (values["tfrz"] - values["tovf"]) * 1e12)
    report(f"{corner}_ovf_to_done_ns", (values["tdone"] - values["tovf"]) * 1e9)
    report(f"{corner}_ovf_to_counten_off_ps", (values["tcntoff"] - values["tovf"]) * 1e12)
    report(f"{corner}_stop_after_ovf_max_pdclk1_v", values.get("maxpdclk1"))
    report(f"{corner}_stop_after_ovf_max_sync_v", values.get("maxsync"))
    ca = sum((values[f"c1a{b}_end"] > vdd / 2) << b for b in range(10))
    cb = sum((values[f"c1b{b}_end"] > vdd / 2) << b for b in range(10))
    opened, closed = 0, values["tcntoff"]
    ea, _ = expected_counts(ph, 0, opened, closed, dbuf, tphi)
    eb, _ = expected_counts(ph, 4, opened, closed, dbuf, tphi)
    report(f"{corner}_ovf_c1a_final", ca)
    report(f"{corner}_ovf_c1a_expected", ea % 512)
    report(f"{corner}_ovf_c1b_final", cb)
    report(f"{corner}_ovf_c1b_expected", eb % 512)


# EN-LOW LEAKAGE
def deck_leak(corner):
    c = CORNERS[corner]
    sched = new_schedule(corner, en_on=1)
    sched["waves"]["en"] = Wave(0)
    m = Meas(c["vdd"])
    m.average("ileak", 5e-9, 10e-9)
    return sched, m, 10e-9


def print_leak(corner, values):
    report(f"{corner}_ileak_en_low_ua", -values["ileak"] * 1e6)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["sync", "check", "ovf", "leak"])
    parser.add_argument("corner", choices=list(CORNERS))
    parser.add_argument("--write-only", action="store_true")
    parser.add_argument("--deck", help="deck path, default build/orata_ctrl/ctrl_<bench>_<corner>.sp")
    parser.add_argument("--step", default="20p", help="transient step; 5p for sub-ps timing")
    args = parser.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    deck = Path(args.deck) if args.deck else OUT / f"ctrl_{args.bench}_{args.corner}.sp"
    builder = {"sync": deck_sync, "check": deck_check, "ovf": deck_ovf, "leak": deck_leak}
    sched, m, tstop = builder[args.bench](args.corner)
    write_deck(deck, args.corner, f"orata_ctrl {args.bench} bench, {args.corner}", sched, m, tstop,
               args.step)
    if args.write_only:
        return
    values = run(deck, OUT / f"ctrl_{args.bench}_{args.corner}.log")
    if args.bench == "sync":
        print_sync(args.corner, *check_sync(args.corner, sched, values))
    elif args.bench == "check":
        print_check(args.corner, sched, values)
    elif args.bench == "ovf":
        print_ovf(args.corner, sched, values)
    else:
        print_leak(args.corner, values)


if __name__ == "__main__":
    main()
