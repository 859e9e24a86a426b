import pytest

from orata.bench import interval_from


def test_ns_and_seconds_agree():
    assert interval_from("0.9n") == pytest.approx(0.9e-9)
    assert interval_from("0.9ns") == pytest.approx(0.9e-9)
    assert interval_from("9e-10") == pytest.approx(0.9e-9)
    assert interval_from("250n") == pytest.approx(250e-9)


def test_garbled_or_out_of_range_fails():
    for text in ("", "n", "0.9ps", "abc", "0.09n", "251n", "-1n"):
        with pytest.raises(ValueError):
            interval_from(text)
