import pytest

from orata import measure
from orata.measure import MeasureError, covered, fit_error, lsb, min_step, records


def staircase(width, start, stop, points_per_code, offset=0.3, falling=False):
    step = width / points_per_code
    residues = [start + i * step for i in range(int((stop - start) / step))]
    codes = [int((r - offset * width) // width) for r in residues]
    if falling:
        codes = [100 - c for c in codes]
    return residues, codes


@pytest.mark.parametrize("falling", [False, True])
def test_known_width_in_both_orders(falling):
    residues, codes = staircase(17.5, 0, 200, 4.1, falling=falling)
    mean, widest, missing = lsb(residues, codes, 40, 160)
    assert mean == pytest.approx(17.5, rel=0.03)
    assert 17.5 <= widest <= 17.5 * (1 + 1 / 4.1) + 1e-9
    assert missing == 0
    backwards = lsb(residues[::-1], codes[::-1], 40, 160)
    assert backwards == (mean, widest, missing)


def test_factor_of_two_is_seen():
    residues, codes = staircase(35, 0, 300, 4)
    assert lsb(residues, codes, 40, 240)[0] == pytest.approx(35, rel=0.03)


def test_wide_and_missing_codes():
    residues, codes = staircase(10, 0, 100, 5)
    codes = [c + 1 if c >= 6 else c for c in codes]          # code 6 never given
    codes = [5 if c == 4 else c for c in codes]              # code 4 merged into 5
    mean, widest, missing = lsb(residues, codes, 0, 100)
    assert missing == 2
    assert widest == pytest.approx(20, rel=0.1)


def test_sparse_sweep_fails():
    residues, codes = staircase(17.5, 0, 200, 2)
    with pytest.raises(MeasureError):
        lsb(residues, codes, 40, 160)


def test_non_monotonic_fails():
    residues, codes = staircase(10, 0, 100, 4)
    codes[20], codes[21] = codes[21] + 2, codes[20]
    with pytest.raises(MeasureError):
        lsb(residues, codes, 0, 100)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        records("point r=1.0e-12 code=3\npoint r=abc code=4\n", "point")
    with pytest.raises(MeasureError):
        lsb([1.0, 2.0], [1], 0, 3)
    with pytest.raises(MeasureError):
        lsb([], [], 0, 3)


def test_records_read_in_order():
    assert records("x\npoint r=1e-12 code=3\npoint r=2e-12 code=4\n", "point") == [
        {"r": 1e-12, "code": 3.0}, {"r": 2e-12, "code": 4.0}]


def test_covered_range_ends_at_backstop():
    residues, codes = staircase(10, 0, 200, 4, offset=0)
    codes = [min(c, 12) for c in codes]
    assert covered(residues, codes, None) == pytest.approx(120, abs=3)


def test_fit_error_and_gain():
    intervals = [0, 1, 2, 3, 4, 5, 6, 7]
    codes = [2 * t for t in intervals]
    codes[3] += 3
    error, slope = fit_error(intervals, codes)
    assert 2.4 < error < 3.0
    assert slope == pytest.approx(2, abs=0.3)


def test_min_step_picks_the_worst_in_either_order():
    assert min_step([(0, 0, 1, 3), (5, 10, 6, 11)]) == 1
    assert min_step([(5, 10, 6, 11), (0, 0, 1, 3)]) == 1
    assert min_step([(1, 3, 0, 0)]) == 3
    assert min_step([(0, 5, 1, 4)]) == -1


def test_flip_point_known_answer():
    decisions = [(k * 3e-12, k * 3e-12 < 40e-12) for k in range(30)]
    assert measure.flip_point(decisions) == pytest.approx(40.5e-12)


def test_flip_point_noisy_flips_are_averaged():
    decisions = [(k * 2e-12, k < 10 or k == 11) for k in range(20)]
    assert measure.flip_point(decisions) == pytest.approx(21e-12)


def test_flip_point_swapped_polarity_fails():
    decisions = [(k * 3e-12, k * 3e-12 >= 40e-12) for k in range(30)]
    with pytest.raises(measure.MeasureError):
        measure.flip_point(decisions)


def test_flip_point_two_far_flips_fail():
    decisions = [(k * 3e-12, k < 5 or 10 <= k < 15) for k in range(30)]
    with pytest.raises(measure.MeasureError):
        measure.flip_point(decisions)


def test_flip_point_garbled_input_fails():
    with pytest.raises(measure.MeasureError):
        measure.flip_point([(1e-12, True)])
    with pytest.raises(measure.MeasureError):
        measure.flip_point([(2e-12, True), (1e-12, False)])


def test_width_floor_with_one_edge_and_none():
    residues = [i * 5e-12 for i in range(40)]
    one = [0 if r < 120e-12 else 1 for r in residues]
    assert measure.width_floor(residues, one, 50e-12, 150e-12) == pytest.approx(50e-12)
    assert measure.width_floor(residues, [7] * 40, 50e-12, 150e-12) == pytest.approx(100e-12)


def test_width_floor_leaves_a_full_staircase_to_lsb():
    residues, codes = staircase(20e-12, 0.0, 300e-12, 5)
    assert measure.width_floor(residues, codes, 50e-12, 250e-12) is None


def test_width_floor_garbled_input_fails():
    with pytest.raises(MeasureError):
        measure.width_floor([1e-12, 2e-12], [0], 0.0, 3e-12)
    with pytest.raises(MeasureError):
        measure.width_floor([1e-12, 2e-12], [0, 1], 5e-12, 9e-12)


@pytest.mark.parametrize("falling", [False, True])
def test_blip_at_a_stair_end_is_left_out_and_counted(falling):
    residues, codes = staircase(10, 0, 100, 5, falling=falling)
    step = -1 if falling else 1
    codes[24] += step
    assert lsb(residues, codes, 0, 100)[0] == pytest.approx(10, rel=0.03)
    assert measure.blips(residues, codes, 0, 100) == 1


def test_step_back_before_the_first_edge_is_left_out():
    residues, codes = staircase(10, 0, 100, 5)
    codes[0] += 1
    assert lsb(residues, codes, 0, 100)[0] == pytest.approx(10, rel=0.03)
    assert measure.blips(residues, codes, 0, 100) == 1


def test_step_back_by_two_codes_fails():
    residues, codes = staircase(10, 0, 100, 5)
    codes[24] += 2
    with pytest.raises(MeasureError):
        lsb(residues, codes, 0, 100)


def test_phase_step_of_merged_phases():
    step = 90e-12
    edges = [1e-9 + k * step + (3e-12 if k % 2 else 0) for k in range(12)]
    assert measure.phase_step(edges[::-1]) == pytest.approx(step, rel=0.01)
    assert measure.phase_step([e * 2 for e in edges]) == pytest.approx(2 * step, rel=0.01)


def test_phase_step_with_a_missing_edge_fails():
    edges = [k * 90e-12 for k in range(10)]
    del edges[5]
    with pytest.raises(MeasureError):
        measure.phase_step(edges)
    with pytest.raises(MeasureError):
        measure.phase_step(edges[:2])


def test_bracket_shift_moves_wraps_onto_brackets():
    predicted = [100.0, 190.0, 280.0]
    readings = [(60.0, 0), (90.0, 0), (120.0, 1), (150.0, 1), (180.0, 1), (210.0, 2)]
    assert measure.bracket_shift(predicted, readings) == 0.0
    late = [wrap + 40 for wrap in predicted]
    assert measure.bracket_shift(late, readings) == pytest.approx(-35.0)
    early = [wrap - 30 for wrap in predicted]
    assert measure.bracket_shift(early, readings) == pytest.approx(35.0)


def test_bracket_shift_needs_a_change():
    with pytest.raises(MeasureError):
        measure.bracket_shift([100.0], [(60.0, 3), (90.0, 3)])
    with pytest.raises(MeasureError):
        measure.bracket_shift([100.0], [(90.0, 3), (60.0, 4)])


# APERTURE OF A DETECTOR CLOCKED ACROSS A VCO'S EDGES

# RESIDUE WINDOW
PS = 1e-12


def sweep(late_above=None, bottom=780 * PS, step=5 * PS, boundary=2.512e-9, tphi=94 * PS):
    """Conversions 5 ps apart through a boundary: the residue falls with the interval and jumps
    by tphi; the fast edge leads at stage 0 below the residue bottom."""
    points = []
    for k in range(-5, 6):
        interval = 2.5e-9 + k * step
        past = interval > boundary
        residue = 850 * PS - (interval - boundary) + (0 if past else -tphi)
        late = int(late_above is not None and residue > late_above)
        points.append((interval, 2 if past else 1, residue, late, bottom - residue))
    return points


def test_window_sweep_known_answer():
    found = measure.window_sweep(sweep(late_above=840 * PS))
    # past the boundary at 2.512 ns the residues are 847, 842 and 837 ps, and before it
    # 793 down to 758 ps in 5 ps steps, five of them under 780 ps
    assert found.late == 2
    assert found.early == 5
    assert found.converted_max == pytest.approx(837 * PS)
    assert found.late_min == pytest.approx(842 * PS)
    assert found.before == pytest.approx(37.5 * PS)
    assert found.after == pytest.approx(12.5 * PS)


def test_window_sweep_in_both_orders():
    points = sweep(late_above=840 * PS, bottom=770 * PS)
    assert measure.window_sweep(points[::-1]) == measure.window_sweep(points)
    assert measure.window_sweep(points).early == 3


def test_window_sweep_without_late_or_early():
    found = measure.window_sweep(sweep(bottom=700 * PS))
    assert (found.late, found.early, found.late_min) == (0, 0, None)
    assert found.converted_max == pytest.approx(847 * PS)


def test_window_sweep_that_crosses_no_boundary_fails():
    points = [(t, 1, r, late, lead) for t, _, r, late, lead in sweep()]
    with pytest.raises(MeasureError):
        measure.window_sweep(points)


@pytest.mark.parametrize("bad", [(2.5e-9, 1, float("nan"), 0, 0.0), (2.5e-9, 1, 800 * PS, 2, 0.0),
                                 (float("inf"), 1, 800 * PS, 0, 0.0), (2.6e-9, 2, 800 * PS, 0, float("nan"))])
def test_window_sweep_garbled_fails(bad):
    with pytest.raises(MeasureError):
        measure.window_sweep(sweep()[:3] + [bad])
    with pytest.raises(MeasureError):
        measure.window_sweep(sweep()[:1])


def coarse(step=3 * PS, boundary=2.5005e-9, top=860 * PS, tphi=94 * PS):
    """Coarse-stage conversions 3 ps apart: SYNC - STOPOUT0 is top just past the flip at boundary
    and falls one for one with the interval, a phase step lower before it."""
    points = []
    for k in range(-3, 4):
        interval = 2.5e-9 + k * step
        past = interval > boundary
        points.append((interval, 5 if past else 4, top - (interval - boundary) - (0 if past else tphi)))
    return points


def test_window_top_known_answer():
    # the flip at 2.5005 ns is taken at 2.5015 ns, midway between 2.500 and 2.503 ns, so the
    # point at 2.503 ns (857.5 ps) is moved back 1.5 ps
    assert measure.window_top(coarse()) == pytest.approx(859 * PS)
    # a flip at 2.5025 ns is read 1 ps early, within half the 3 ps step
    assert measure.window_top(coarse(boundary=2.5025e-9)) == pytest.approx(861 * PS)
    assert measure.window_top(coarse(top=700 * PS, tphi=75 * PS)) == pytest.approx(699 * PS)


def test_window_top_in_both_orders():
    assert measure.window_top(coarse()[::-1]) == measure.window_top(coarse())


@pytest.mark.parametrize("change", ["no flip", "no sync", "nan"])
def test_window_top_garbled_fails(change):
    points = coarse()
    if change == "no flip":
        points = [(t, 4, r) for t, _, r in points]
    elif change == "no sync":
        points[4] = (points[4][0], points[4][1], None)
    else:
        points[4] = (points[4][0], points[4][1], float("nan"))
    with pytest.raises(MeasureError):
        measure.window_top(points)
