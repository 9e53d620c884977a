import numpy as np
import pytest

from pasquad.quadrature import duty_error_pct, duty_percent, spacing_error_deg, spacing_errors_deg
from pasquad.waves import MeasurementError

PERIOD = 1 / 750e6


def square(duty, delay=0.0, cycles=12, steps=400):
    t = np.linspace(0, cycles * PERIOD, cycles * steps + 1)
    phase = ((t - delay) / PERIOD) % 1.0
    return t, np.where(phase < duty / 100, 1.8, 0.0)


def trains(shifts_deg, cycles=10):
    base = np.arange(cycles) * PERIOD
    return {name: base + shift / 360 * PERIOD for name, shift in zip(("i", "q", "ib", "qb"), shifts_deg)}


def test_duty_of_known_square():
    t, v = square(44.6)
    assert duty_percent(t, v, 0.9, start=PERIOD) == pytest.approx(44.6, abs=0.3)


def test_duty_of_inverted_square():
    t, v = square(44.6)
    assert duty_percent(t, 1.8 - v, 0.9, start=PERIOD) == pytest.approx(55.4, abs=0.3)


def test_duty_needs_whole_cycles():
    t, v = square(50, cycles=2)
    with pytest.raises(MeasurementError):
        duty_percent(t, v, 0.9)


def test_duty_of_flat_line_fails():
    t = np.linspace(0, 10 * PERIOD, 1000)
    with pytest.raises(MeasurementError):
        duty_percent(t, np.full_like(t, 1.8), 0.9)


def test_worst_duty_in_both_orders():
    assert duty_error_pct({"i": 48.0, "q": 53.5})[0] == pytest.approx(3.5)
    assert duty_error_pct({"q": 53.5, "i": 48.0}) == (pytest.approx(3.5), "q")
    assert duty_error_pct({"i": 46.0, "q": 51.0}) == (pytest.approx(4.0), "i")


def test_garbled_duty_fails():
    with pytest.raises(MeasurementError):
        duty_error_pct({"i": float("nan")})
    with pytest.raises(MeasurementError):
        duty_error_pct({})


def test_ideal_quadrature():
    errors = spacing_errors_deg(trains([0, 90, 180, 270]))
    assert all(abs(error) < 1e-9 for error in errors.values())


def test_known_spacing_error():
    errors = spacing_errors_deg(trains([0, 94, 180, 270]))
    assert errors["i-q"] == pytest.approx(4.0)
    assert errors["q-ib"] == pytest.approx(-4.0)
    assert spacing_error_deg(trains([0, 94, 180, 270]))[0] == pytest.approx(4.0)


def test_worst_spacing_in_both_orders():
    worst, name = spacing_error_deg(trains([0, 93, 181, 275]))
    assert (worst, name) == (pytest.approx(5.0), "qb-i")
    worst, name = spacing_error_deg(trains([0, 95, 181, 272]))
    assert (worst, name) == (pytest.approx(5.0), "i-q")


def test_swapped_phases_fail():
    with pytest.raises(MeasurementError):
        spacing_errors_deg(trains([0, 270, 180, 90]))


def test_missing_phase_fails():
    edges = trains([0, 90, 180, 270])
    del edges["qb"]
    with pytest.raises(MeasurementError):
        spacing_errors_deg(edges)
