"""Simulated transistor-ns of each job of a sign-off, from the decks and logs that it left."""

import re
import sys
from pathlib import Path

BUDGET = 12e6  # transistor-ns of the whole sign-off
OVER_BUDGET = 3  # exit status of a sum over the budget, apart from a job that can't be priced
DEVICE = re.compile(r"sky130_fd_pr__[np]fet\w*$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FINISHED = "No. of Data Rows"


class CpuError(ValueError):
    """A deck or log that can't be priced."""


def seconds(word):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)s?", word.lower())
    if not found:
        raise CpuError(f"{word!r} is not a time")
    return float(found[1]) * SCALE[found[2]]


def lines(path, seen=None):
    """Logical lines of a netlist with its includes in place, continuations joined, lower case."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    if not path.exists():
        raise CpuError(f"{path} is missing")
    found = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and found:
            found[-1] += " " + text[1:].strip()
            continue
        found.append(text)
    result = []
    for text in found:
        words = text.split()
        if words[0].lower() == ".include":
            target = Path(words[1].strip("\"'"))
            target = target if target.is_absolute() else path.parent / target
            # The model files of the kit define devices, not circuits.
            if "libs.tech" not in str(target):
                result += lines(target, seen)
            continue
        result.append(text.lower())
    return result


def deck_cost(path):
    """(transistors, simulated ns) of one deck: every transient it runs, on the flattened top level.

    A deck without a transient (.noise, .op) counts no ns.
    """
    text = lines(path)
    cells, top, stops, current = {}, [], [], None
    control = False
    for line in text:
        words = line.split()
        if words[0] == ".control":
            control = True
        elif words[0] == ".endc":
            control = False
        elif words[0] in ("tran", ".tran"):
            if len(words) < 3:
                raise CpuError(f"{path}: a transient without a stop time: {line}")
            stops.append(seconds(words[2]))
        elif control:
            continue
        elif words[0] == ".subckt":
            current = words[1]
            # ngspice keeps the first definition of a subcircuit.
            cells.setdefault(current, [])
            if cells[current]:
                current = "\0ignored"
                cells[current] = []
        elif words[0] == ".ends":
            current = None
        elif words[0][0] in "xm":
            (cells[current] if current else top).append(words)

    counted = {}

    def count(name, depth=0):
        if depth > 50:
            raise CpuError(f"{path}: subcircuit {name} includes itself")
        if name not in counted:
            counted[name] = sum(instance(words, depth) for words in cells[name])
        return counted[name]

    def instance(words, depth):
        if words[0][0] == "m":
            return 1
        model = [word for word in words[1:] if "=" not in word][-1]
        if model.startswith("sky130_fd_pr__"):
            return int(bool(DEVICE.match(model)))
        if model not in cells:
            raise CpuError(f"{path}: no subcircuit {model} for {words[0]}")
        return count(model, depth + 1)

    return sum(instance(words, 0) for words in top), sum(stops) * 1e9


def job_cost(folder):
    """Transistor-ns of the decks in one job folder that ran, each with its figures.

    A run that did not finish (killed, timed out or failed) is counted at its planned
    length, the most that it can have cost, and named as unfinished.
    """
    found = []
    for deck in sorted(Path(folder).glob("*.sp")):
        log = deck.with_suffix(".log")
        if not log.exists():
            continue
        transistors, ns = deck_cost(deck)
        name = deck.name
        if ns and FINISHED not in log.read_text(errors="replace"):
            name += " unfinished"
        found.append((name, transistors, ns))
    return found


def jobs(root):
    """Job folders of the benches under a sign-off's output (spec/BENCH/POINT), each holding a deck with its log."""
    folders = sorted({deck.parent for deck in Path(root).rglob("spec/*/*/*.sp") if deck.with_suffix(".log").exists()})
    if not folders:
        raise CpuError(f"no run under {root}")
    return folders


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    root = Path(argv[0] if argv else "build/signoff")
    try:
        total = 0.0
        for folder in jobs(root):
            cost = sum(transistors * ns for _, transistors, ns in job_cost(folder))
            runs = ", ".join(f"{name} {transistors}x{ns:.1f}" for name, transistors, ns in job_cost(folder))
            print(f"{folder.relative_to(root)}: {cost / 1e6:.3f} M transistor.ns ({runs})")
            total += cost
    except (CpuError, OSError) as error:
        sys.exit(f"cpu: {error}")
    print(f"total = {total / 1e6:.3f} M transistor.ns against {BUDGET / 1e6:g} M")
    if total > BUDGET:
        print("cpu: over the budget", file=sys.stderr)
        sys.exit(OVER_BUDGET)


if __name__ == "__main__":
    main()
