import pytest

from yelsa.linearity import MeasurementError
from yelsa.secant import secant_lock


def ring(gain, offset):
    return lambda vctrl: (408e6 + gain * (vctrl - offset), vctrl)


def test_linear_ring_locks_from_either_side():
    for guess in (0.45, 0.75):
        vctrl, kept = secant_lock(ring(380e6, 0.6), guess, 408e6, 2e-3, 6, 350e6, (0.1, 1.2), "test")
        assert vctrl == pytest.approx(0.6, abs=2e-3) and kept == vctrl


def test_wrong_slope_guess_is_corrected():
    vctrl, _ = secant_lock(ring(500e6, 0.6), 0.5, 408e6, 2e-3, 6, 250e6, (0.1, 1.2), "test")
    assert vctrl == pytest.approx(0.6, abs=2e-3)


def test_ring_that_does_not_tune_fails():
    with pytest.raises(MeasurementError):
        secant_lock(lambda v: (300e6, None), 0.6, 408e6, 2e-3, 6, 350e6, (0.1, 1.2), "test")


def test_search_leaving_the_range_fails():
    with pytest.raises(MeasurementError):
        secant_lock(ring(380e6, 1.5), 0.6, 408e6, 2e-3, 6, 350e6, (0.1, 1.2), "test")
