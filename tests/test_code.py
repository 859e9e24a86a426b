import pytest

from orata.code import CodeError, Raw, Trim, assemble, phase, steps

TRIM = Trim(n_min=2, n_max=8, n_th=14, pd_ofs=0)


def test_johnson_readings_count_up():
    readings = [(1, 0, 0, 0), (1, 1, 0, 0), (1, 1, 1, 0), (1, 1, 1, 1), (0, 1, 1, 1), (0, 0, 1, 1), (0, 0, 0, 1), (0, 0, 0, 0)]
    assert [phase(bits) for bits in readings] == list(range(8))


def test_garbled_reading_fails():
    with pytest.raises(CodeError):
        phase((1, 0, 1, 0))


def test_banks_agree_where_both_are_safe():
    # Bank A has counted one more phase-0 edge than bank B while the reading is 0 to 3.
    for reading in range(8):
        a = steps(5, 4 + (reading >= 4), reading, 0)
        b = steps(5, 4 + (reading >= 4), reading, 4)
        assert a == b == 32 + reading


def test_bank_b_reading_is_not_64_high():
    # Reading 7 from bank B after its phase-4 edge of this period.
    assert steps(count_a=3, count_b=3, reading=7, offset=0) == 23


def test_code_rises_across_a_wrap():
    before = Raw(c1a=3, c1b=2, p1=(1, 1, 1, 1), c2a=1, c2b=1, p2=(0, 0, 0, 1))   # coarse 19, fine 6
    after = Raw(c1a=3, c1b=3, p1=(0, 1, 1, 1), c2a=2, c2b=1, p2=(1, 1, 1, 1))    # coarse 20, fine 11
    low, _ = assemble(before, TRIM)
    high, _ = assemble(after, TRIM)
    assert (low, high) == (6 * 19 + 8 - 6, 6 * 20 + 8 - 11)
    assert high > low


def test_flags():
    raw = Raw(c1a=3, c1b=2, p1=(1, 0, 0, 0), c2a=2, c2b=2, p2=(0, 0, 0, 0))     # fine 15 > N_TH
    assert assemble(raw, TRIM)[1]
    assert assemble(Raw(3, 2, (1, 0, 0, 0), 1, 0, (1, 0, 0, 0), hit=0), TRIM)[1]
    with pytest.raises(CodeError):
        assemble(Raw(3, 2, (1, 0, 0, 0), 1, 0, (1, 0, 0, 0), done=0), TRIM)


def test_late_and_early_flag_a_code_that_is_otherwise_good():
    good = Raw(3, 2, (1, 0, 0, 0), 1, 1, (1, 1, 0, 0))                          # fine 9, within N_TH
    assert not assemble(good, TRIM)[1]
    late = Raw(3, 2, (1, 0, 0, 0), 1, 1, (1, 1, 0, 0), late=1)
    early = Raw(3, 2, (1, 0, 0, 0), 1, 1, (1, 1, 0, 0), early=1)
    assert assemble(late, TRIM) == (assemble(good, TRIM)[0], True)
    assert assemble(early, TRIM) == (assemble(good, TRIM)[0], True)


def test_bad_trim_fails():
    with pytest.raises(CodeError):
        Trim(n_min=8, n_max=8, n_th=10, pd_ofs=0)
    with pytest.raises(CodeError):
        Trim(n_min=1, n_max=8, n_th=10, pd_ofs=9)
