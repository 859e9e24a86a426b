"""ngspice runs of the project's command benches, and the waveforms they leave."""

import os
import subprocess
import re
from bisect import bisect_left
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LEVELS = ["orata_vco", "orata_tda_core", "orata_channel"]
STEP_CAP = "20p"
KIT_CELL = re.compile(r"\bsky130_fd_sc_hd__\w+")


class SimError(RuntimeError):
    """ngspice failed, or left no usable waveform."""


def environment():
    """The files signoff hands a command bench: its model header, its cells and its folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimError(f"{', '.join(missing)} not set: run this bench through 'signoff sim' or 'signoff run'")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def kit_library():
    """The kit's standard-cell netlists, {cell name: .subckt block}."""
    if not os.environ.get("PDK_ROOT"):
        raise SimError("PDK_ROOT not set: the standard cells come from the kit under it")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not path.exists():
        raise SimError(f"no standard-cell netlist at {path}")
    blocks, name, lines = {}, None, []
    for line in path.read_text().splitlines(keepends=True):
        if line.lower().startswith(".subckt"):
            name, lines = line.split()[1], []
        if name:
            lines.append(line)
            if line.lower().startswith(".ends"):
                blocks[name] = "".join(lines)
                name = None
    return blocks


def kit_cells(texts, path):
    """The standard cells that the texts name, copied from the kit to path.

    Parsing the whole library adds about 18 s to every run, so only these are included."""
    library = kit_library()
    wanted = sorted(set(KIT_CELL.findall("\n".join(texts))))
    missing = [name for name in wanted if name not in library]
    if missing:
        raise SimError(f"the kit has no standard cell {', '.join(missing)}")
    Path(path).write_text("".join(library[name] for name in wanted))
    return Path(path)


def includes(name, body):
    """Model header and cells first, since ngspice keeps the first definition of a subcircuit.

    Each deck has a file of kit cells of its own, which make cpu reads after the run."""
    header, netlist, folder = environment()
    sources = [netlist] + [ROOT / "cir" / f"{level}.sp" for level in LEVELS + ["orata_dcell"]]
    lines = [f'.include "{header}"'] + [f'.include "{source}"' for source in sources]
    cells = kit_cells([body] + [source.read_text() for source in sources], folder / f"{name}_kit.spice")
    lines.append(f'.include "{cells}"')
    return "\n".join(lines)


def vdd():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise SimError("SIGNOFF_VDD not set")
    return float(value)


def run(name, body, nodes, stop, step=STEP_CAP):
    """Run a transient of the deck body and return {node: (times, values)} of the saved nodes."""
    folder = environment()[2]
    # ORATA_TSTEP moves the step cap of the runs that sit at it, not the finer aperture runs.
    if step == STEP_CAP:
        step = os.environ.get("ORATA_TSTEP", step)
    data = folder / f"{name}.data"
    data.unlink(missing_ok=True)
    saved = " ".join(node if node.startswith("i(") else f"v({node})" for node in nodes)
    deck = folder / f"{name}.sp"
    # KLU solves these netlists of a few thousand devices three to four times faster than
    # the default solver. It breaks .noise, which no command bench runs. In some mismatch
    # samples the operating point fails gmin and source stepping within the default 100
    # iterations, and ngspice's transient operating point then ran for over an hour, so
    # each Newton pass gets 1000.
    deck.write_text(f"* {name}\n{includes(name, body)}\n.option klu itl1=1000\n{body}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                    f"save {saved}\ntran {step} {stop}\nwrdata {data} {saved}\n.endc\n.end\n")
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines() if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or bad or not data.exists():
        raise SimError(f"ngspice failed on {deck.name} (exit {done.returncode}): {bad[:2]}; see {log}")
    return read(data, nodes)


def read(path, nodes):
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    columns = [header.index(node if node.startswith("i(") else f"v({node})") for node in nodes]
    times, values = [], [[] for _ in nodes]
    for line in lines[1:]:
        words = line.split()
        if not words:
            continue
        times.append(float(words[0]))
        for column, found in zip(columns, values):
            found.append(float(words[column]))
    if len(times) < 10:
        raise SimError(f"{path} holds {len(times)} time points")
    return {node: (times, found) for node, found in zip(nodes, values)}


def crossings(wave, level, rising=True, start=0.0, stop=float("inf")):
    """Times where the wave crosses level in one direction, by linear interpolation."""
    times, values = wave
    found = []
    for i in range(max(1, bisect_left(times, start)), len(times)):
        if times[i] > stop:
            break
        a, b = values[i - 1], values[i]
        if (a < level <= b) if rising else (a > level >= b):
            found.append(times[i - 1] + (level - a) * (times[i] - times[i - 1]) / (b - a))
    return found


def first(wave, level, rising=True, start=0.0, stop=float("inf")):
    found = crossings(wave, level, rising, start, stop)
    if not found:
        raise SimError(f"no {'rising' if rising else 'falling'} crossing of {level:g} V between {start:.4g} and {stop:.4g} s")
    return found[0]


def value(wave, time):
    times, values = wave
    i = min(max(1, bisect_left(times, time)), len(times) - 1)
    t0, t1 = times[i - 1], times[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (time - t0) / (t1 - t0 or 1)

