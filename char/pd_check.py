#!/usr/bin/env python3
"""Run the orata_pd decks at the project's corners and over mismatch samples, and print one table."""

import argparse
import concurrent.futures
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("pd_gmid.sp", "pd_check.sp", "pd_aperture.sp")
CORNERS = ("tt", "ss_cold", "ff_hot")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def header(corner, mismatch):
    command = [sys.executable, str(ROOT / "char" / "corner.py"), corner,
               "--config", str(ROOT / "signoff" / "orata.limits.toml")]
    if mismatch:
        command.append("--mismatch")
    return subprocess.run(command, check=True, capture_output=True, text=True).stdout


def simulate(deck, name, corner, netlist, seed=None):
    folder = ROOT / "build" / "pd_check" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner, seed is not None))
    (folder / ".spiceinit").write_text((ROOT / ".spiceinit").read_text())
    text = (ROOT / "char" / deck).read_text()
    text = re.sub(r"^\.include \.\./build/corners/\S+", f".include {folder / 'header.spice'}", text, flags=re.M)
    text = re.sub(r"^\.include \.\./cir/orata_pd\.sp", f".include {netlist}", text, flags=re.M)
    if seed is not None:
        # Mismatch samples stop after the offset search.
        text = text.replace("clkon=1 mc=0", "clkon=1 mc=1")
        text = text.replace("\n.control", f"\n.option seed={seed}\n.control", 1)
    (folder / deck).write_text(text)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    (folder / deck.replace(".sp", ".log")).write_text(run.stdout + run.stderr)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match[1]] = float(match[2])
        if "fails at edge" in line:
            print(f"{name}: {line.strip()}")
    if run.returncode or not figures:
        raise SystemExit(f"pd_check.py: {deck} at {name} failed, see {folder}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "cir" / "orata_pd.sp"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--decks", default=",".join(DECKS))
    args = parser.parse_args()
    netlist = str(Path(args.netlist).resolve())
    corners = [corner for corner in args.corners.split(",") if corner]
    decks = [deck for deck in args.decks.split(",") if deck]

    with concurrent.futures.ThreadPoolExecutor(os.cpu_count() or 2) as pool:
        nominal = {(deck, corner): pool.submit(simulate, deck, corner, corner, netlist)
                   for deck in decks for corner in corners}
        samples = [pool.submit(simulate, "pd_check.sp", f"tt_mm{seed}", "tt", netlist, seed)
                   for seed in range(1, args.samples + 1)]
        results = {corner: {} for corner in corners}
        for (deck, corner), job in nominal.items():
            results[corner].update(job.result())
        offsets = [job.result()["offset_mv"] for job in samples]

    names = list(dict.fromkeys(name for corner in corners for name in results[corner]))
    print(f"{'figure':20s}" + "".join(f"{corner:>11s}" for corner in corners))
    for name in names:
        print(f"{name:20s}" + "".join(f"{results[corner].get(name, float('nan')):11.4g}" for corner in corners))
    if len(offsets) > 1:
        print(f"offset_mv over {len(offsets)} mismatch samples at tt: mean {statistics.mean(offsets):.2f}, "
              f"sigma {statistics.stdev(offsets):.2f}, worst {max(offsets, key=abs):.2f}")
        print("samples: " + " ".join(f"{value:.2f}" for value in offsets))


if __name__ == "__main__":
    main()
