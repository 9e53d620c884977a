"""Spacing and duty readers for the four phases at the samplers' clock pins."""

import numpy as np

from pasquad.measure import crossings
from pasquad.waves import MeasurementError

ORDER = ("i", "q", "ib", "qb")


def whole_cycles(rising, falling, start, least=3):
    """Rising edges after start, each with the first falling edge before the next rising edge."""
    rising = np.asarray(rising, float)
    falling = np.asarray(falling, float)
    rising = rising[rising >= start]
    if rising.size < least + 1:
        raise MeasurementError(f"{rising.size} rising edges after {start:g} s, {least + 1} needed")
    highs = []
    for begin, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > begin) & (falling < end)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the cycle at {begin:g} s")
        highs.append(inside[0] - begin)
    return rising, np.asarray(highs)


def duty_percent(t, v, level, start=0.0):
    """Mean high time over the mean period, whole cycles after start, in %."""
    rising, highs = whole_cycles(crossings(t, v, level, True), crossings(t, v, level, False), start)
    periods = np.diff(rising)
    return float(100 * highs.sum() / periods.sum())


def duty_error_pct(duties):
    """Largest |duty - 50 %| of the phases, with the phase that sets it."""
    duties = dict(duties)
    if not duties:
        raise MeasurementError("no duties to judge")
    for name, duty in duties.items():
        if not np.isfinite(duty) or not 0 < duty < 100:
            raise MeasurementError(f"{name}: duty {duty} is not a duty")
    worst = max(duties, key=lambda name: abs(duties[name] - 50))
    return abs(duties[worst] - 50), worst


def spacing_errors_deg(edges, start=0.0):
    """Deviation from 90 deg of each spacing I->Q, Q->Ib, Ib->Qb, Qb->I, over whole cycles after start.

    edges maps i, q, ib, qb to rising-edge times. From each edge of I the chain takes
    the next edge of Q, then of Ib, of Qb and of I again; that last edge must be the
    next edge of I, or the phases are out of order. Each spacing is the mean of its
    delays as a share of the mean period of I.
    """
    missing = [name for name in ORDER if name not in edges]
    if missing:
        raise MeasurementError(f"no edges for {', '.join(missing)}")
    trains = {name: np.asarray(edges[name], float) for name in ORDER}
    first = trains["i"][trains["i"] >= start]
    if first.size < 4:
        raise MeasurementError("fewer than four edges of I after the start")
    period = float(np.mean(np.diff(first)))

    delays = {name: [] for name in ORDER}
    for edge, following_edge in zip(first[:-1], first[1:]):
        chain = [edge]
        for name in ORDER[1:] + ORDER[:1]:
            later = trains[name][trains[name] > chain[-1]]
            if later.size == 0:
                break
            chain.append(later[0])
        if len(chain) < 5:
            break
        if abs(chain[-1] - following_edge) > 0.25 * period:
            raise MeasurementError(f"phases out of order in the cycle at {edge:g} s")
        for name, begin, end in zip(ORDER, chain[:-1], chain[1:]):
            delays[name].append(end - begin)
    if len(delays["i"]) < 2:
        raise MeasurementError("fewer than two whole cycles of the four phases")
    return {f"{name}-{following}": 360 * float(np.mean(delays[name])) / period - 90
            for name, following in zip(ORDER, ORDER[1:] + ORDER[:1])}


def spacing_error_deg(edges, start=0.0):
    """Largest |spacing - 90 deg| of the four, with the spacing that sets it."""
    errors = spacing_errors_deg(edges, start)
    worst = max(errors, key=lambda name: abs(errors[name]))
    return abs(errors[worst]), worst
