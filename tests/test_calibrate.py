import itertools
import math

import pytest

from orata.calibrate import bank_offset, calibrate, fine_count
from orata.measure import MeasureError

PS = 1e-12
TPHI = 90 * PS
EDGES = [(20 + 17 * i) * PS for i in range(12)]  # stairs of 17 ps from stage 1


def test_known_answer():
    # The wrap 8.5 ps below the sampling instant takes six stair edges, the others five.
    wraps = [0, 0, 0, -8.5 * PS, 0, 0, 0, 0]
    found = calibrate(TPHI, wraps, EDGES, anchors=[(1, 3)], gate=0.3 * TPHI)
    assert found.spans == (5, 5, 5, 6, 5, 5, 5, 5)
    assert (found.trim.n_min, found.trim.n_max, found.trim.n_th, found.trim.pd_ofs) == (4, 10, 14, 2)
    assert found.lsb == pytest.approx(15 * PS)
    assert found.stair == pytest.approx(17 * PS)


def test_anchor_moves_every_count():
    low = calibrate(TPHI, [0] * 8, EDGES, anchors=[(1, 3)], gate=0)
    high = calibrate(TPHI, [0] * 8, EDGES, anchors=[(4, 3)], gate=0)
    assert low.trim.n_max - high.trim.n_max == 3
    assert low.trim.n_th - high.trim.n_th == 3
    assert low.trim.gain == high.trim.gain == 5


@pytest.mark.parametrize("order", list(itertools.permutations(range(3))))
def test_wraps_in_any_order(order):
    offsets = [-8.5 * PS, 3 * PS, 12 * PS]
    wraps = [offsets[i] for i in order] + [0] * 5
    found = calibrate(TPHI, wraps, EDGES, anchors=[(1, 3)], gate=0)
    assert found.trim.gain == 6
    assert found.trim.n_max == fine_count(1.5 * TPHI + 12 * PS, EDGES, [(1, 3)]) == 11
    assert sorted(found.spans) == [5, 5, 5, 5, 5, 5, 5, 6]


def test_twice_the_stair_halves_the_gain():
    wide = [(20 + 34 * i) * PS for i in range(12)]
    found = calibrate(2 * TPHI, [0] * 8, wide, anchors=[(1, 0)], gate=0)
    assert found.trim.gain == 5
    assert found.lsb == pytest.approx(2 * TPHI / 5)


def test_bank_offset_follows_the_gate():
    assert [bank_offset(g * TPHI, TPHI) for g in (0.3, 1.2, -0.2, 3.0)] == [2, 1, 2, 7]


@pytest.mark.parametrize("wraps, edges, stage", [
    ([0] * 7, EDGES, 1),                                   # a boundary missing
    ([0] * 8, EDGES[::-1], 1),                             # edges falling
    ([0] * 7 + [math.nan], EDGES, 1),                      # garbled offset
    ([0] * 8, EDGES[:5], 1),                               # window past the last stage
    ([0] * 7 + [60 * PS], EDGES, 1),                       # boundary a phase step away
    ([0] * 8, EDGES, 13),                                  # no such stage
])
def test_garbled_input_fails(wraps, edges, stage):
    with pytest.raises(MeasureError):
        calibrate(TPHI, wraps, edges, anchors=[(stage, 3)], gate=0)


def test_flat_staircase_fails():
    flat = [(20 + 200 * i) * PS for i in range(4)]
    with pytest.raises(MeasureError):
        calibrate(TPHI, [0] * 8, flat, anchors=[(1, 0)], gate=0)


def test_a_skipped_code_between_anchors_widens_the_span():
    # Stage 9 reads one code more than one a stage from stage 1 gives: the skip is placed
    # between stages 5 and 6, inside the window of stages 3 to 8, so one wrap takes one
    # code more.
    plain = calibrate(TPHI, [0] * 8, EDGES, anchors=[(1, 3)], gate=0)
    skipped = calibrate(TPHI, [0] * 8, EDGES, anchors=[(1, 3), (9, 12)], gate=0)
    assert skipped.trim.gain == plain.trim.gain + 1
    assert skipped.trim.n_th == plain.trim.n_th + 1
    assert fine_count(100 * PS, EDGES, [(1, 3), (9, 12)]) == fine_count(100 * PS, EDGES, [(1, 3)]) + 1
