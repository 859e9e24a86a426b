#!/usr/bin/env python3
"""Write a model header for a characterisation deck at one corner of the project's configuration."""

import argparse
import os
import re
import sys
import tomllib
from pathlib import Path

def kit():
    """The kit's model library and standard cells, from $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("corner.py: PDK_ROOT is not set")
    return Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice", Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def corners(config):
    with open(config, "rb") as stream:
        return {entry["name"]: entry for entry in tomllib.load(stream)["corner"]}


def section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not body:
        raise SystemExit(f"corner.py: {path} has no section {name}")
    lines = []
    for line in body[1].split("\n"):
        words = line.split()
        if line.startswith(".include "):
            lines.append(f".include {path.parent / words[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return "\n".join(lines)


def header(corner, mismatch=False):
    models, cells = kit()
    text = section(models, corner["process"] + ("_mm" if mismatch else ""))
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return f"{text}\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n.include {cells}\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--config", default="signoff/orata.limits.toml")
    parser.add_argument("--mismatch", action="store_true")
    args = parser.parse_args()
    known = corners(args.config)
    if args.corner not in known:
        sys.exit(f"corner.py: no corner {args.corner!r}; there are {', '.join(known)}")
    sys.stdout.write(header(known[args.corner], args.mismatch))


if __name__ == "__main__":
    main()
