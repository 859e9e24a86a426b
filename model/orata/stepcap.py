"""Figures of tda_fine, tda_gain and linearity at tt at two step caps, each against its rows' margin."""

import csv
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from .sim import ROOT, STEP_CAP

BENCHES = ["tda_fine", "linearity"]
SHARE = 0.1  # a figure may move by this share of its margin
CONFIGS = [ROOT / "signoff" / "orata.limits.toml", ROOT / "signoff" / "orata.toml"]
PRINTED = re.compile(r"^(\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*$", re.M)


class StepError(RuntimeError):
    """A run failed or left no figure."""


def rows():
    """figure: [(row, min, max)] of every row of the two configurations at tt without samples."""
    found = {}
    for path in CONFIGS:
        with open(path, "rb") as stream:
            for row in tomllib.load(stream).get("spec", []):
                if row.get("samples") or row.get("at") or "tt" not in row.get("corners", ["tt"]):
                    continue
                found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def margin(value, limits):
    """Distance of a figure from the nearest limit of its rows."""
    return min(abs(value - bound) for _, low, high in limits for bound in (low, high) if bound is not None)


def gain_deck(step, folder):
    """The amplifier gain deck at another step cap, with tt's models from build/corners."""
    header = ROOT / "build" / "corners" / "tt.spice"
    if not header.exists():
        raise StepError(f"{header} is missing: run make all first")
    lines = (ROOT / "bench" / "tda_gain.sp").read_text().splitlines()
    body = "\n".join(lines[1:]).replace("../cir/", f"{ROOT}/cir/")
    body, changed = re.subn(r"(?m)^tran \S+ ", f"tran {step} ", body)
    if changed != 1:
        raise StepError("bench/tda_gain.sp does not hold exactly one transient")
    cells = "\n".join(f".include {ROOT / 'cir' / name}.sp" for name in ("orata_bias", "orata_pd"))
    deck = folder / f"tda_gain_{step}.sp"
    deck.write_text(f"{lines[0]}, step cap {step}\n.include {header}\n{cells}\n{body}\n")
    log = deck.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode or re.search(r"(?mi)^error", text):
        raise StepError(f"ngspice failed on {deck}; see {log}")
    return {f"tda_gain.{name}": float(value) for name, value in PRINTED.findall(text)}


def start(step, folder):
    """signoff sim of the command benches at tt and the given step cap, one core, not waited for."""
    environment = dict(os.environ, ORATA_TSTEP=step)
    command = ["signoff", "sim", "signoff/orata.toml", *BENCHES, "--corner", "tt", "--samples", "0", "-j", "1",
               "--out", str(folder)]
    stream = open(folder.parent / f"signoff_{step}.log", "w")
    return subprocess.Popen(command, cwd=ROOT, env=environment, stdout=stream, stderr=subprocess.STDOUT)


def bench_figures(step, folder, process):
    """Figures of the command benches once their run at the given step cap has ended."""
    if process.wait():
        raise StepError(f"signoff sim failed at {step}; see {folder.parent / f'signoff_{step}.log'}")
    found = {}
    for bench in BENCHES:
        logs = list((folder / "spec" / bench).glob("*/command.log"))
        if len(logs) != 1:
            raise StepError(f"{bench} left {len(logs)} logs at {step}")
        found |= {f"{bench}.{name}": float(value) for name, value in PRINTED.findall(logs[0].read_text())}
    return found


def compare(base, loose, limits):
    """Rows (figure, base, loose, move, margin or None, within) over every figure in both runs."""
    missing = sorted(set(base) ^ set(loose))
    if missing:
        raise StepError(f"figures in one run only: {', '.join(missing)}")
    table = []
    for name in sorted(base):
        move = loose[name] - base[name]
        room = margin(base[name], limits[name]) if name in limits else None
        table.append((name, base[name], loose[name], move, room, room is None or abs(move) <= SHARE * room))
    return table


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        sys.exit("usage: python3 -m orata.stepcap LOOSER_CAP")
    caps = [STEP_CAP, argv[0]]
    found = []
    try:
        # The two caps run side by side, one core each.
        folders = [ROOT / "build" / "stepcap" / cap for cap in caps]
        for folder in folders:
            folder.mkdir(parents=True, exist_ok=True)
        runs = [start(cap, folder) for cap, folder in zip(caps, folders)]
        for cap, folder, process in zip(caps, folders, runs):
            found.append(bench_figures(cap, folder, process) | gain_deck(cap, folder))
        table = compare(found[0], found[1], rows())
    except (StepError, OSError) as error:
        sys.exit(f"stepcap: {error}")
    print(f"| figure | {caps[0]} | {caps[1]} | move | margin | within a tenth |")
    print("|---|---|---|---|---|---|")
    for name, base, loose, move, room, within in table:
        print(f"| {name} | {base:.4g} | {loose:.4g} | {move:+.3g} | {'' if room is None else f'{room:.3g}'} | "
              f"{'no row' if room is None else 'yes' if within else 'NO'} |")
    held = all(within for *_, within in table)
    print(f"verdict = {'the looser cap holds every figure' if held else 'the looser cap moves a figure too far'}")
    if not held:
        sys.exit(1)


if __name__ == "__main__":
    main()
