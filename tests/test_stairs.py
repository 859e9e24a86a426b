import pytest

from orata import bench, sim

PS = 1e-12


def ramp(time, volts=1.8, edge=20 * PS):
    """A wave rising through mid-rail at time."""
    return ([0, time - edge, time + edge, 1e-6], [0, 0, volts, volts])


EDGES = [(20 + 17 * i) * PS for i in range(12)]  # stage k's stair ends at 3 + 17 k ps


def test_shift_puts_each_point_on_its_stair():
    # A point at 60 ps on stage 5 ([71, 88) ps before the shift) allows shifts in (-28, -11];
    # one at 150 ps on stage 10 ([156, 173)) allows (-23, -6]: the common part's middle is -17.
    shift = bench.stair_shift(EDGES, [(60 * PS, 5), (150 * PS, 10)])
    assert shift == pytest.approx(-17 * PS)
    assert bench.stair_shift(EDGES, [(150 * PS, 10), (60 * PS, 5)]) == pytest.approx(shift)
    # one point alone is put in the middle of its stair
    assert bench.stair_shift(EDGES, [(80 * PS, 5)]) == pytest.approx(0.5 * PS)


def test_shift_of_points_that_disagree_is_the_mean():
    # (-28, -11] and (-40, -23] share (-28, -23]; (-28, -11] and (21, 38] share nothing.
    assert bench.stair_shift(EDGES, [(60 * PS, 5), (65 * PS, 6)]) == pytest.approx(-25.5 * PS)
    assert bench.stair_shift(EDGES, [(60 * PS, 5), (92 * PS, 4)]) == pytest.approx((-19.5 + 29.5) / 2 * PS)
    with pytest.raises(sim.SimError):
        bench.stair_shift(EDGES, [])


def test_first_grant_names_the_stage():
    waves = {bench.grant(k): ([0, 1e-6], [0, 0]) for k in range(1, bench.STAGES + 1)}
    waves[bench.grant(5)] = ramp(900 * PS)
    waves[bench.grant(4)] = ramp(800 * PS)
    assert bench.fired_stage(waves, 0.0, 2e-9, 0.9) == 4
    assert bench.fired_stage(waves, 0.0, 0.5e-9, 0.9) is None


def test_stairs_of_the_first_stage_take_the_second_width():
    bounds = bench.stair_bounds([20 * PS, 37 * PS, 54 * PS])
    assert bounds[1] == (pytest.approx(3 * PS), 20 * PS)
    assert bounds[3] == (37 * PS, 54 * PS)


def test_backstop_follows_the_stage_count():
    assert bench.BACKSTOP == bench.STAGES + 2
    assert bench.slow(bench.BACKSTOP) == f"xtda.s{bench.STAGES + 2}p"


def test_reframe_puts_the_window_top_at_one_and_a_half_steps():
    # Setup residues framed with a replica of 600 ps; the channel's window top at 900 ps
    # is 1.5 steps of 100 ps, so the replica becomes 750 ps and every edge falls by 150 ps.
    found = bench.Setup(tphi=100e-12, armed=2e-9, ts=130e-12, tf=113e-12, replica=600e-12, edges=[60e-12, 80e-12],
                        backstop=1.5e-9, clocking=0.5e-9, anchors=[])
    bench.reframe(found, 900e-12)
    assert found.replica == pytest.approx(750e-12)
    assert found.edges == pytest.approx([-90e-12, -70e-12])
    # A top below the old frame moves the edges up.
    bench.reframe(found, 700e-12)
    assert found.replica == pytest.approx(550e-12)
    assert found.edges == pytest.approx([110e-12, 130e-12])
