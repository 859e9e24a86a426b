import pytest

from orata import stepcap

LIMITS = {"tda_fine.lsb_ps": [("fine_lsb", 10, 30)], "tda_fine.range_steps": [("fine_range", 1.5, None)]}


def test_margin_is_the_nearer_limit():
    assert stepcap.margin(18, LIMITS["tda_fine.lsb_ps"]) == pytest.approx(8)
    assert stepcap.margin(26, LIMITS["tda_fine.lsb_ps"]) == pytest.approx(4)
    assert stepcap.margin(2.0, LIMITS["tda_fine.range_steps"]) == pytest.approx(0.5)


def test_known_answer_and_either_sign():
    base = {"tda_fine.lsb_ps": 18.0, "tda_fine.range_steps": 2.0, "tda_fine.tphi_ps": 102.4}
    for sign in (1, -1):
        loose = {"tda_fine.lsb_ps": 18.0 + sign * 0.7, "tda_fine.range_steps": 2.0 + sign * 0.06, "tda_fine.tphi_ps": 110.0}
        table = {row[0]: row for row in stepcap.compare(base, loose, LIMITS)}
        assert table["tda_fine.lsb_ps"][5] is True        # 0.7 against 0.8
        assert table["tda_fine.range_steps"][5] is False  # 0.06 against 0.05
        assert table["tda_fine.tphi_ps"][4] is None       # no row, printed only


def test_a_figure_in_one_run_only_fails():
    with pytest.raises(stepcap.StepError):
        stepcap.compare({"tda_fine.lsb_ps": 18.0}, {}, LIMITS)


def test_rows_of_the_configuration():
    found = stepcap.rows()
    assert ("fine_lsb", 10, 30) in found["tda_fine.lsb_ps"]
    # rows on mismatch samples or at other supplies do not judge a tt run
    assert all(name != "fine_lsb_mismatch" for name, _, _ in found["tda_fine.lsb_ps"])
    assert "tda_wide.lsb_ps" not in found or all(name == "wide_lsb" for name, _, _ in found["tda_wide.lsb_ps"])
