import pytest

from orata.measure import MeasureError, sync_verdict

TPHI = 90e-12


@pytest.mark.parametrize("lag, verdict", [
    (0.0, "right"), (0.4 * TPHI, "right"), (-0.4 * TPHI, "right"),
    (8 * TPHI, "late"), (8.3 * TPHI, "late"), (None, "late"),
    (-TPHI, "wrong"), (TPHI, "wrong"), (4 * TPHI, "wrong"), (16 * TPHI, "wrong"), (-8 * TPHI, "wrong"),
])
def test_known_lags(lag, verdict):
    assert sync_verdict(lag, TPHI) == verdict


def test_step_scales_the_windows():
    assert sync_verdict(40e-12, 2 * TPHI) == "right"
    assert sync_verdict(8 * 2 * TPHI, 2 * TPHI) == "late"
    assert sync_verdict(8 * TPHI, 2 * TPHI) == "wrong"


@pytest.mark.parametrize("tphi", [0.0, -TPHI, float("nan"), None])
def test_garbled_step_fails(tphi):
    with pytest.raises((MeasureError, TypeError)):
        sync_verdict(0.0, tphi)


def test_garbled_lag_fails():
    with pytest.raises(MeasureError):
        sync_verdict(float("nan"), TPHI)
