import numpy as np
import pytest

from pasquad.monitor import centring_error
from pasquad.waves import MeasurementError

PERIOD = 1 / 750e6
CYCLES = 8


def wave(rise_deg, fall_deg, start=3.1e-9):
    """Edge times of a clock that rises at rise_deg and falls at fall_deg of each cycle."""
    cycles = np.arange(CYCLES) * PERIOD + start
    return cycles + rise_deg / 360 * PERIOD, cycles + fall_deg / 360 * PERIOD


def phases(shift=0.0, a=0.0, b=0.0, only=None):
    """Quadrature with the Q pair moved by shift and the I and Q falling edges late by a and b.

    a and b move the falling edge of I with the rising edge of Ib, and of Q with
    Qb, as a duty error of each differential pair does; only = (name, rise,
    fall) moves the edges of one wire alone.
    """
    edges = {
        "i": wave(0, 180 + a),
        "ib": wave(180 + a, 360),
        "q": wave(90 + shift, 270 + shift + b),
        "qb": wave(270 + shift + b, 450 + shift),
    }
    if only:
        name, rise, fall = only
        rising, falling = edges[name]
        edges[name] = (rising + rise / 360 * PERIOD, falling + fall / 360 * PERIOD)
    return edges


def test_exact_quadrature_reads_zero():
    assert centring_error(phases()) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("shift", [5.0, -5.0, 2.0, -7.0])
def test_pair_shift_reads_the_shift(shift):
    assert centring_error(phases(shift)) == pytest.approx(shift, abs=1e-6)


def test_q_alone_late_reads_half():
    # Q 5 deg late with Qb in place reads 2.5 deg, not 5
    assert centring_error(phases(only=("q", 5, 5))) == pytest.approx(2.5, abs=1e-6)
    assert centring_error(phases(only=("qb", 5, 5))) == pytest.approx(2.5, abs=1e-6)


def test_one_edge_alone():
    # the I falling edge alone, 8 deg late: a quarter of it, negative
    assert centring_error(phases(only=("i", 0, 8))) == pytest.approx(-2.0, abs=1e-6)
    # the Q rising edge alone, 8 deg late: a quarter, positive
    assert centring_error(phases(only=("q", 8, 0))) == pytest.approx(2.0, abs=1e-6)


def test_duty_of_the_i_pair():
    # 3 % more duty on the I pair (10.8 deg) moves the data edge, and reads -5.4 deg
    assert centring_error(phases(a=10.8)) == pytest.approx(-5.4, abs=1e-6)


def test_duty_of_the_q_pair():
    assert centring_error(phases(b=6.0)) == pytest.approx(3.0, abs=1e-6)


def test_shift_and_duties_in_both_orders():
    # epsilon + (b - a)/2 with unequal a and b, then a and b exchanged
    assert centring_error(phases(2.0, a=4.0, b=10.0)) == pytest.approx(5.0, abs=1e-6)
    assert centring_error(phases(2.0, a=10.0, b=4.0)) == pytest.approx(-1.0, abs=1e-6)


def test_edges_wrapping_past_the_cycle():
    # a large shift carries Qb's falling edge past the cycle's end
    assert centring_error(phases(40.0)) == pytest.approx(40.0, abs=1e-6)


def test_start_of_the_trains_does_not_matter():
    edges = phases(3.0)
    late = {name: (rising[1:], falling[1:]) for name, (rising, falling) in edges.items()}
    assert centring_error(late) == pytest.approx(3.0, abs=1e-6)


def test_missing_phase_fails():
    edges = phases()
    del edges["qb"]
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_missing_falling_edges_fail():
    edges = phases()
    edges["q"] = (edges["q"][0],)
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_too_few_edges_fail():
    edges = phases()
    edges["ib"] = (edges["ib"][0][:1], edges["ib"][1][:1])
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_nan_fails():
    edges = phases()
    rising = edges["i"][0].copy()
    rising[3] = np.nan
    edges["i"] = (rising, edges["i"][1])
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_edges_out_of_order_fail():
    edges = phases()
    edges["q"] = (edges["q"][0][::-1], edges["q"][1])
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_other_clock_fails():
    edges = phases()
    rising, falling = edges["q"]
    edges["q"] = (rising[0] + (rising - rising[0]) * 1.05, falling[0] + (falling - falling[0]) * 1.05)
    with pytest.raises(MeasurementError):
        centring_error(edges)


def test_missing_edge_in_a_train_fails():
    edges = phases()
    rising, falling = edges["ib"]
    edges["ib"] = (np.delete(rising, 4), falling)
    with pytest.raises(MeasurementError):
        centring_error(edges)
