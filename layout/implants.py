#!/usr/bin/env python3
"""Implant enclosure of diffusion and tap on the drawn cells: nsd.5a and psd.5a of the SKY130
rules, 0.125 um of nsdm or psdm around every diffusion or tap that it covers, except at an
edge that butts diffusion or tap under the other implant. The kit's KLayout deck on this
machine has no such rule, and the sign-off's DRC passed cells that broke it, so this check
stands beside it (make implants).

    implants.py GDS [GDS ...]

Each file's top cell is judged flat. The exit code is 0 when every cell passes, 1 when one
breaks a rule, and 2 when a file can't be read or holds no single top cell."""

import sys

import klayout.db as db

DIFF = (65, 20)
TAP = (65, 44)
NSDM = (93, 44)
PSDM = (94, 20)
ENCLOSURE_UM = 0.125
RULES = (("nsd.5a", NSDM, PSDM), ("psd.5a", PSDM, NSDM))


class Unreadable(Exception):
    pass


def read(path):
    """The layout of path and its one top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unreadable(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def violations(layout, top):
    """{rule: [(x_um, y_um), ...]}, the middle of each edge that its implant encloses by
    less than the rule, for each rule broken."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    difftap = region(DIFF) + region(TAP)
    limit = round(ENCLOSURE_UM / layout.dbu)
    found = {}
    for rule, own, other in RULES:
        implant = region(own)
        covered = difftap & implant
        butting = covered.edges() & (difftap & region(other)).edges()
        inner = covered.edges() - butting
        pairs = implant.edges().enclosing_check(inner, limit)
        places = []
        for pair in pairs.each():
            edge = pair.second
            places.append(((edge.p1.x + edge.p2.x) / 2 * layout.dbu,
                           (edge.p1.y + edge.p2.y) / 2 * layout.dbu))
        if places:
            found[rule] = sorted(places)
    return found


def main(paths):
    if not paths:
        print("usage: implants.py GDS [GDS ...]", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            layout, top = read(path)
        except Unreadable as error:
            print(f"error {error}")
            status = 2
            continue
        found = violations(layout, top)
        if not found:
            print(f"pass {top.name}: nsd.5a and psd.5a")
            continue
        status = max(status, 1)
        for rule, places in found.items():
            shown = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in places[:4])
            more = f" and {len(places) - 4} more" if len(places) > 4 else ""
            print(f"fail {top.name}/{rule}: {len(places)} edges enclosed by less than "
                  f"{ENCLOSURE_UM} um at {shown}{more}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
