"""Trim constants of the code assembly from block runs at one corner, through the model."""

import math
from bisect import bisect_right
from dataclasses import dataclass

from .code import Trim
from .measure import MeasureError

BOUNDARIES = 8


@dataclass(frozen=True)
class Calibration:
    trim: Trim
    lsb: float  # phase step over the trimmed gain, the total code's LSB
    tphi: float
    spans: tuple  # fine codes across each wrap, in the order of the boundaries given
    stair: float  # mean stair width over the residue window


def fine_count(residue, edges, anchors):
    """VCO2 count that a residue gives on the amplifier's staircase.

    edges[i] is the residue at which the crossover moves from stage i + 1 to stage i + 2.
    anchors are (stage, code) pairs that were measured; a stage reads the code of the
    nearest anchor plus one for each stage beyond it, so a code that VCO2 skips between two
    anchors is placed midway between them.
    """
    crossed = 1 + bisect_right(edges, residue)
    if crossed > len(edges):
        raise MeasureError(f"a residue of {residue * 1e12:.1f} ps lies beyond the last detecting stage")
    stage, code = min(anchors, key=lambda anchor: (abs(anchor[0] - crossed), anchor[0]))
    return code + crossed - stage


def bank_offset(gate, tphi):
    """First reading of bank A's range, so that neither bank's own edge comes near the gate.

    gate is the time from PD1's sampling instant to the close of the coarse banks' gates.
    A reading P leaves the last phase-0 edge (P + 0.5) steps before the sample on average,
    so bank A is safest for readings centred 4 steps from the gate.
    """
    return round(2 - gate / tphi) % 8


def calibrate(tphi, wraps, edges, anchors, gate):
    """Calibration from PD1's eight boundaries and the amplifier's stairs, all in the residue frame.

    wraps: the offset of each PD1 boundary from the sampling instant that the residue frame
    assumes, so that the residue runs from 1.5 Tphi + offset down to 0.5 Tphi + offset in
    the coarse step that the boundary begins. edges: residues of the stage edges, rising.
    """
    values = [tphi, gate, *wraps, *edges]
    if any(not isinstance(value, (int, float)) or not math.isfinite(value) for value in values):
        raise MeasureError("a calibration input is not a finite number")
    if tphi <= 0:
        raise MeasureError(f"the phase step must be positive, not {tphi:g}")
    if len(wraps) != BOUNDARIES:
        raise MeasureError(f"PD1 has {BOUNDARIES} boundaries, {len(wraps)} given")
    if len(edges) < 3 or any(b <= a for a, b in zip(edges, edges[1:])):
        raise MeasureError("the stage edges must be three or more rising residues")
    if any(abs(offset) >= 0.5 * tphi for offset in wraps):
        raise MeasureError("a PD1 boundary lies half a phase step or more from the sampling instant")
    if not anchors or any(not 1 <= stage <= len(edges) for stage, _ in anchors):
        raise MeasureError(f"the anchors {anchors} are not all on detecting stages (1 to {len(edges)})")

    # Span of fine codes across each wrap
    tops, spans = [], []
    for offset in wraps:
        bottom = fine_count(0.5 * tphi + offset, edges, anchors)
        top = fine_count(1.5 * tphi + offset, edges, anchors)
        if top - bottom < 1:
            raise MeasureError(f"the fine count does not change across the wrap at {offset * 1e12:.1f} ps")
        tops.append(top)
        spans.append(top - bottom)
    gain = max(spans)

    n_max = max(tops)
    last = max(anchors)
    n_th = last[1] + len(edges) - last[0]
    low, high = 0.5 * tphi + min(wraps), 1.5 * tphi + max(wraps)
    inside = [edge for edge in edges if low <= edge < high]
    stair = (inside[-1] - inside[0]) / (len(inside) - 1) if len(inside) >= 2 else high - low
    trim = Trim(n_min=n_max - gain, n_max=n_max, n_th=n_th, pd_ofs=bank_offset(gate, tphi))
    return Calibration(trim=trim, lsb=tphi / gain, tphi=tphi, spans=tuple(spans), stair=stair)


def report(calibration):
    """Lines 'name = value' of a calibration, as a bench prints them."""
    trim = calibration.trim
    return [f"cal_n_min = {trim.n_min}", f"cal_n_max = {trim.n_max}", f"cal_n_th = {trim.n_th}",
            f"cal_pd_ofs = {trim.pd_ofs}", f"cal_lsb_ps = {calibration.lsb * 1e12:.3f}",
            f"cal_stair_ps = {calibration.stair * 1e12:.3f}",
            "cal_spans " + " ".join(str(span) for span in calibration.spans)]
