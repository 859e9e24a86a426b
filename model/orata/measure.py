"""Figures of the benches, computed from what ngspice printed."""

import math
import re
from dataclasses import dataclass

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MeasureError(ValueError):
    """The data can't give the figure: too few points, a gap, or a garbled line."""


def records(text, tag):
    """Every line 'tag name=value name=value ...' of a log, as dicts of floats, in order."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        record = {}
        for word in words[1:]:
            name, _, value = word.partition("=")
            if not name or not re.fullmatch(NUMBER, value):
                raise MeasureError(f"unreadable field {word!r} in line: {line.strip()}")
            record[name] = float(value)
        found.append(record)
    return found


# STAIRCASE

def transitions(residues, codes):
    """(edge, code below, code above) for every code change along the residue, edges at midpoints."""
    if len(residues) != len(codes) or len(residues) < 2:
        raise MeasureError("a staircase needs two or more points, each with a residue and a code")
    if any(not math.isfinite(value) for value in residues):
        raise MeasureError("a residue is not a finite number")
    pairs = sorted(zip(residues, codes))
    if any(b[0] == a[0] for a, b in zip(pairs, pairs[1:])):
        raise MeasureError("two points have the same residue")
    return [((a[0] + b[0]) / 2, a[1], b[1]) for a, b in zip(pairs, pairs[1:]) if a[1] != b[1]]


def window_edges(residues, codes, low, high):
    """The code edges that lie inside [low, high)."""
    return [edge for edge in transitions(residues, codes) if low <= edge[0] < high]


def ordered_edges(residues, codes, low, high):
    """Code edges inside [low, high) in the code's own direction, and the one-code blips left out.

    A near tie at the end of a stair can make one point read the next code, a blip of one
    code that the next edge undoes. Such a blip, or a one-code step back before the first
    edge, is left out and counted; any other step against the direction is an error.
    """
    edges = window_edges(residues, codes, low, high)
    if len(edges) < 2:
        raise MeasureError(f"fewer than two code edges between {low:g} and {high:g}")
    inside = [c for r, c in sorted(zip(residues, codes)) if low <= r < high]
    net = inside[-1] - inside[0]
    rising = net > 0 if net else sum(above > below for _, below, above in edges) * 2 > len(edges)
    kept, blips = [], 0
    for edge in edges:
        _, below, above = edge
        if (above > below) == rising:
            kept.append(edge)
        elif abs(above - below) == 1 and (not kept or (kept[-1][1], kept[-1][2]) == (above, below)):
            if kept:
                kept.pop()
            blips += 1
        else:
            raise MeasureError("the code is not monotonic in the residue")
    if len(kept) < 2:
        raise MeasureError(f"fewer than two ordered code edges between {low:g} and {high:g}")
    return kept, blips


def blips(residues, codes, low, high):
    """Number of one-code blips against the direction of the code inside [low, high)."""
    return ordered_edges(residues, codes, low, high)[1]


def stairs(residues, codes, low, high):
    """Widths of the codes wholly inside [low, high), with the number of codes skipped.

    The code may rise or fall with the residue, but must do so monotonically, one-code
    blips apart.
    """
    edges, _ = ordered_edges(residues, codes, low, high)
    widths = [b[0] - a[0] for a, b in zip(edges, edges[1:])]
    missing = sum(abs(above - below) - 1 for _, below, above in edges)
    spacing = (high - low) / sum(low <= r < high for r in residues)
    return widths, missing, spacing


def width_floor(residues, codes, low, high):
    """With fewer than two code edges in [low, high), the least mean width of the codes there, else None.

    The one or two codes that meet the window cover it, so their mean width is at least
    the window's width over their number.
    """
    if not low < high or not any(low <= r < high for r in residues):
        raise MeasureError("the window holds no point of the sweep")
    edges = window_edges(residues, codes, low, high)
    if len(edges) >= 2:
        return None
    return (high - low) / (len(edges) + 1)


def lsb(residues, codes, low, high, per_code=3):
    """Mean code width over [low, high), the widest code and the codes skipped, from a dense sweep."""
    widths, missing, spacing = stairs(residues, codes, low, high)
    mean = (sum(widths) + 0.0) / len(widths)
    if spacing * per_code > mean * 1.0001:
        raise MeasureError(f"{spacing:.3g} between points is under {per_code} points a code of {mean:.3g}")
    return mean, max(widths), missing


def covered(residues, codes, ceiling):
    """Largest residue before the code stops changing, which it does at the backstop."""
    pairs = sorted(zip(residues, codes))
    last = None
    for (r0, c0), (r1, c1) in zip(pairs, pairs[1:]):
        if c0 != c1 and (ceiling is None or c1 <= ceiling or c0 <= ceiling):
            last = (r0 + r1) / 2
    if last is None:
        raise MeasureError("the code never changes")
    return last


# LINE FIT

def fit_error(intervals, codes):
    """Largest distance of a code from the least-squares line through codes against intervals."""
    n = len(intervals)
    if n != len(codes) or n < 3:
        raise MeasureError("a line fit needs three or more conversions")
    mx, my = sum(intervals) / n, sum(codes) / n
    sxx = sum((x - mx) ** 2 for x in intervals)
    if sxx == 0:
        raise MeasureError("all intervals are equal")
    slope = sum((x - mx) * (y - my) for x, y in zip(intervals, codes)) / sxx
    return max(abs(y - (my + slope * (x - mx))) for x, y in zip(intervals, codes)), slope


def min_step(pairs):
    """Smallest code step over pairs (interval, code, interval, code) taken in rising interval."""
    if not pairs:
        raise MeasureError("no pair of conversions")
    found = []
    for t0, d0, t1, d1 in pairs:
        if t0 == t1:
            raise MeasureError("a pair has two equal intervals")
        found.append(d1 - d0 if t1 > t0 else d0 - d1)
    return min(found)


# PHASE DETECTOR

def bracket_shift(predicted, readings):
    """Mean shift that moves predicted wraps into the brackets of a sweep's readings.

    readings: (interval, reading) in rising interval. Where the reading changes between two
    intervals, a wrap lies between them; the predicted wrap nearest to that bracket is moved
    onto its middle unless it already lies inside.
    """
    if len(readings) < 2 or any(b[0] <= a[0] for a, b in zip(readings, readings[1:])):
        raise MeasureError("readings are needed at two or more rising intervals")
    if not predicted:
        raise MeasureError("no predicted wrap")
    shifts = []
    for (t0, r0), (t1, r1) in zip(readings, readings[1:]):
        if r0 == r1:
            continue
        middle = (t0 + t1) / 2
        nearest = min(predicted, key=lambda wrap: abs(wrap - middle))
        shifts.append(0.0 if t0 <= nearest <= t1 else middle - nearest)
    if not shifts:
        raise MeasureError("the reading never changes, so no wrap is bracketed")
    return sum(shifts) / len(shifts)


def flip_point(decisions, spread=9e-12):
    """Offset at which a detector's decision goes from high (early input) to low (late input).

    decisions: (offset, decided high) in rising offset. Flips near the point from a slow
    decision are averaged if they lie within spread of each other.
    """
    if len(decisions) < 2 or any(b[0] <= a[0] for a, b in zip(decisions, decisions[1:])):
        raise MeasureError("decisions are needed at two or more rising offsets")
    if not decisions[0][1] or decisions[-1][1]:
        raise MeasureError("the decision does not go from high at the earliest offset to low at the latest")
    flips = [(a[0] + b[0]) / 2 for a, b in zip(decisions, decisions[1:]) if a[1] != b[1]]
    if flips[-1] - flips[0] > spread:
        raise MeasureError(f"the decision flips {len(flips)} times over {(flips[-1] - flips[0]) * 1e12:.1f} ps")
    return (flips[0] + flips[-1]) / 2


# VCO

def phase_step(edges):
    """Mean phase step of a ring from the rising edges of its phases, in any order.

    Successive edges of the merged phases are one step apart; a step over 1.5 times the
    median means a phase edge is missing, and the edges can't give the step.
    """
    merged = sorted(edges)
    if len(merged) < 3:
        raise MeasureError("three or more phase edges are needed")
    steps = [b - a for a, b in zip(merged, merged[1:])]
    middle = sorted(steps)[len(steps) // 2]
    if middle <= 0 or max(steps) > 1.5 * middle:
        raise MeasureError(f"the phase edges are not evenly spaced: steps from {min(steps):.3g} to {max(steps):.3g}")
    return (merged[-1] - merged[0]) / len(steps)



# ARMING

def sync_verdict(lag, tphi):
    """'right', 'late' or 'wrong' for a SYNC that lags the armed phase edge by lag.

    The armed edge itself is right within half a phase step. The same phase's next edge,
    eight steps later, or no SYNC at all (lag None) is late: the amplifier's backstop then
    sets LATE. Any other edge is wrong, since no flag marks it.
    """
    if not tphi > 0:
        raise MeasureError(f"the phase step must be positive, not {tphi!r}")
    if lag is None:
        return "late"
    if lag != lag:
        raise MeasureError("the lag of SYNC is not a number")
    if abs(lag) < 0.5 * tphi:
        return "right"
    if abs(lag - 8 * tphi) < 0.5 * tphi:
        return "late"
    return "wrong"


# RESIDUE WINDOW

@dataclass(frozen=True)
class WindowSweep:
    late: int  # conversions that set LATE
    early: int  # conversions whose fast edge already led at stage 0
    converted_max: float  # largest residue that converted, or None
    late_min: float  # smallest residue that set LATE, or None
    before: float  # reach of the sweep before the first boundary
    after: float  # and after it


def window_sweep(points):
    """Figures of conversions stepped through a PD1 boundary.

    points: (interval, reading, residue, late, lead at stage 0) in any order. The reading
    must change somewhere in the sweep, else it crossed no boundary and proves nothing.
    """
    if len(points) < 2:
        raise MeasureError("a sweep through a boundary needs two or more conversions")
    for interval, _, residue, late, lead in points:
        if not all(math.isfinite(value) for value in (interval, residue, lead)) or late not in (0, 1):
            raise MeasureError(f"unreadable conversion: interval {interval!r}, residue {residue!r}, "
                               f"LATE {late!r}, lead {lead!r}")
    ordered = sorted(points)
    if any(b[0] == a[0] for a, b in zip(ordered, ordered[1:])):
        raise MeasureError("two conversions have the same interval")
    changes = [(a[0] + b[0]) / 2 for a, b in zip(ordered, ordered[1:]) if a[1] != b[1]]
    if not changes:
        raise MeasureError("the reading never changes, so the sweep crossed no PD1 boundary")
    converted = [residue for _, _, residue, late, _ in points if not late]
    flagged = [residue for _, _, residue, late, _ in points if late]
    return WindowSweep(late=len(flagged), early=sum(lead > 0 for *_, lead in points),
                       converted_max=max(converted) if converted else None, late_min=min(flagged) if flagged else None,
                       before=changes[0] - ordered[0][0], after=ordered[-1][0] - changes[0])


def window_top(points):
    """SYNC - STOPOUT0 at the top of the residue window from conversions through a PD1 flip.

    points: (interval, reading, SYNC - STOPOUT0 or None) in any order. Just past the flip
    the armed edge is a step later and SYNC - STOPOUT0 is largest, and it falls one for one
    with the interval, so the first conversion past the flip is moved back to the flip,
    taken midway between it and the last conversion before it.
    """
    ordered = sorted(points, key=lambda point: point[0])
    for before, after in zip(ordered, ordered[1:]):
        if before[1] != after[1]:
            residue = after[2]
            if residue is None or not math.isfinite(residue):
                raise MeasureError(f"the conversion just past the flip gave no SYNC - STOPOUT0 ({residue!r})")
            return residue + (after[0] - before[0]) / 2
    raise MeasureError("the reading never changes, so no conversion lies past a PD1 flip")
