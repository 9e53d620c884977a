import numpy as np
import pytest

from pasquad import loop
from pasquad.waves import MeasurementError

T = 1 / 93.75e6


def test_settle_error_takes_the_last_cycles_only():
    ref = np.arange(300) * T
    fb = ref + np.where(np.arange(300) < 100, 400e-12, 12e-12)
    fb[250] = ref[250] - 30e-12
    assert loop.settle_error(ref, fb) == pytest.approx(30e-12)
    assert loop.settle_error(ref, fb, last=150) == pytest.approx(30e-12)
    assert loop.settle_error(ref, fb, last=299) == pytest.approx(400e-12)


def test_settle_error_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        loop.settle_error(np.arange(50) * T, np.arange(50) * T)


def test_divide_ratio_counts_vco_cycles_per_reference_cycle():
    ref = np.arange(30) * T
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 32, 2e-9) == pytest.approx(32.0)
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 16, 2e-9) == pytest.approx(16.0)
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 32.02, 2e-9) == pytest.approx(32.02)


def test_correction_sign():
    assert loop.correction_sign(40e-12, 1e-13) == 1
    assert loop.correction_sign(40e-12, -1e-13) == 0
    assert loop.correction_sign(-40e-12, -1e-13) == 1
    assert loop.correction_sign(-40e-12, 1e-13) == 0
    with pytest.raises(MeasurementError):
        loop.correction_sign(40e-12, 0.0)


def test_tuning_fit_and_solve():
    v = np.linspace(0.5, 1.3, 6)
    f = 2.95e9 + 80e6 * (v - 0.5)
    v0, c = loop.fit_tuning(v, f)
    assert loop.solve_tuning(v0, c, 3.0e9, 0.5, 1.3) == pytest.approx(0.5 + 50 / 80, abs=1e-6)
    with pytest.raises(MeasurementError):
        loop.solve_tuning(v0, c, 3.2e9, 0.5, 1.3)
    with pytest.raises(MeasurementError):
        loop.fit_tuning(v, f[::-1])
