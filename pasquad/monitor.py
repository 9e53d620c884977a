"""The quadrature monitor's reading, from the edge times of the four phases."""

import numpy as np

from pasquad.waves import MeasurementError

PHASES = ("i", "q", "ib", "qb")


def _train(name, times):
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 2:
        raise MeasurementError(f"{name}: at least two edges are needed")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"{name}: edge times hold nan or inf")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name}: edge times do not increase")
    return times


def _period(name, times):
    """Least-squares period of an edge train, and the largest departure of an edge from it."""
    index = np.arange(times.size)
    period, start = np.polyfit(index, times, 1)
    return period, np.max(np.abs(times - start - period * index))


def _phase(times, period, origin):
    """Circular mean of the edges' positions in the cycle, 0 to 1, measured from origin."""
    angle = 2 * np.pi * (times - origin) / period
    return (np.angle(np.mean(np.exp(1j * angle))) / (2 * np.pi)) % 1.0


def _overlap(a, b):
    """Shared high time, as a share of the cycle, of two waves each high over [rise, rise + width)."""
    (rise_a, width_a), (rise_b, width_b) = a, b
    total = 0.0
    for shift in (-1.0, 0.0, 1.0):
        start = max(rise_a, rise_b + shift)
        stop = min(rise_a + width_a, rise_b + shift + width_b)
        total += max(0.0, stop - start)
    return total


def _xor(a, b):
    return a[1] + b[1] - 2 * _overlap(a, b)


def centring_error(edges, tolerance=0.01):
    """Degrees by which the Q pair sits late of the midpoint of I and Ib, as the monitor reads it.

    edges maps each of i, q, ib, qb to (rising, falling): arrays of edge times
    over whole cycles of one common clock. The monitor compares the mean of
    XOR(I, Q) and XOR(Ib, Qb) with the mean of XOR(I, Qb) and XOR(Ib, Q); their
    difference in duty, times 45 degrees, is returned. For complementary pairs
    (Ib the inverse of I, Qb of Q) this is epsilon + (b - a) / 2: the Q pair's
    shift epsilon from the midpoint of I and Ib, plus half the delay b of the Q
    falling edge less half the delay a of the I falling edge. It is the mean
    centring error of the edge samplers that Q and Qb clock, taken over rising
    and falling edges alike. An edge that moves on one wire alone reads at half
    that weight.

    tolerance bounds how far any edge may stray from its train's own period,
    and how far each train's period may stray from that of I, as a share of
    the period.
    """
    if not isinstance(edges, dict) or set(edges) != set(PHASES):
        raise MeasurementError(f"edges must name exactly {', '.join(PHASES)}")
    trains = {}
    for name in PHASES:
        pair = edges[name]
        if len(pair) != 2:
            raise MeasurementError(f"{name}: give rising and falling edge times")
        trains[name] = tuple(_train(f"{name} {kind}", times) for kind, times in zip(("rising", "falling"), pair))

    period, _ = _period("i rising", trains["i"][0])
    if period <= 0:
        raise MeasurementError("i: no period")
    origin = trains["i"][0][0]
    waves = {}
    for name, (rising, falling) in trains.items():
        for kind, times in (("rising", rising), ("falling", falling)):
            own, stray = _period(f"{name} {kind}", times)
            if abs(own - period) > tolerance * period or stray > tolerance * period:
                raise MeasurementError(f"{name} {kind}: edges do not follow the clock of i")
        if abs(rising.size - falling.size) > 1:
            raise MeasurementError(f"{name}: rising and falling edges do not alternate")
        rise = _phase(rising, period, origin)
        width = (_phase(falling, period, origin) - rise) % 1.0
        if width == 0.0:
            raise MeasurementError(f"{name}: rising and falling edges coincide")
        waves[name] = (rise, width)

    lag = _xor(waves["i"], waves["q"]) + _xor(waves["ib"], waves["qb"])
    lead = _xor(waves["i"], waves["qb"]) + _xor(waves["ib"], waves["q"])
    return 45.0 * (lag - lead)
