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

def vernier_waves(aperture, tphi=97e-12, clocks=50, volts=1.8):
    """Waves of a VCO's four phases, a clock train of 1.5 ns period and four detectors that
    set Q when their phase's rising edge comes before the clock plus the aperture."""
    def square(rises, period, stop):
        times, values = [0.0], [0.0]
        for rise in rises:
            for t, v in ((rise - 10e-12, 0.0), (rise + 10e-12, volts), (rise + period / 2 - 10e-12, volts),
                         (rise + period / 2 + 10e-12, 0.0)):
                if t > times[-1] and t < stop:
                    times.append(t)
                    values.append(v)
        return times, values
    stop = 14e-9 + clocks * 1.5e-9 + 1e-9
    period = 8 * tphi
    waves = {}
    for j in range(4):
        rises = [0.2e-9 + j * tphi + n * period for n in range(int(stop / period) + 1)]
        waves[f"ph{j}"] = square(rises, period, stop)
    ticks = [14e-9 + k * 1.5e-9 for k in range(clocks)]
    waves["clk"] = square(ticks, 1.5e-9, stop)
    for j in range(4):
        times, values = [0.0], [0.0]
        for tick in ticks:
            near = min((0.2e-9 + j * tphi + n * period for n in range(int(stop / period) + 1)), key=lambda e: abs(e - tick))
            level = volts if near - tick < aperture else 0.0
            times += [tick + 0.2e-9, tick + 0.21e-9]
            values += [values[-1], level]
        times.append(stop)
        values.append(values[-1])
        waves[f"q{j}"] = (times, values)
    return waves


def test_aperture_flips_known_answers(monkeypatch):
    from orata import bench
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for aperture, clocks in ((12e-12, 50), (-20e-12, 50), (12e-12, 25)):
        found, tphi = bench.aperture_flips(vernier_waves(aperture, clocks=clocks), "clk", "ph", "q", 14e-9, "test", clocks)
        assert found == pytest.approx(aperture, abs=4e-12)
        assert tphi == pytest.approx(97e-12, rel=1e-3)


def test_aperture_flips_without_clock_fails(monkeypatch):
    from orata import bench, sim
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    waves = vernier_waves(12e-12)
    waves["clk"] = ([0.0, 1e-9, 100e-9], [0.0, 0.0, 0.0])
    with pytest.raises(sim.SimError):
        bench.aperture_flips(waves, "clk", "ph", "q", 14e-9, "test", 50)
