"""Edge, period, phase and power readers for the Pasquad benches."""

import numpy as np

from pasquad.waves import MeasurementError


def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, linearly interpolated."""
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    if t.size != v.size or t.size < 2:
        raise MeasurementError("waveform too short or unequal columns")
    if rising:
        index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        index = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    share = v[index] / (v[index] - v[index + 1])
    return t[index] + share * (t[index + 1] - t[index])


def differential_crossings(t, plus, minus, rising=True):
    """Zero crossings of plus - minus."""
    return crossings(t, np.asarray(plus) - np.asarray(minus), 0.0, rising)


def frequency(edges, least=3):
    """Mean frequency over whole cycles between the first and last edge."""
    edges = np.asarray(edges, float)
    if edges.size < least:
        raise MeasurementError(f"{edges.size} edges, {least} needed for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def cycles_in(edges, start, stop):
    """Cycles of an edge train in [start, stop], counting the part cycles at each end."""
    edges = np.asarray(edges, float)
    if edges.size < 2 or edges[0] > start or edges[-1] < stop:
        raise MeasurementError("edge train does not cover the window")

    def position(time):
        k = np.searchsorted(edges, time, side="right") - 1
        k = min(k, edges.size - 2)
        return k + (time - edges[k]) / (edges[k + 1] - edges[k])

    return position(stop) - position(start)


def phase_errors(ref_edges, fb_edges):
    """fb minus ref for each ref edge, paired with the nearest fb edge (positive: fb late)."""
    ref_edges = np.asarray(ref_edges, float)
    fb_edges = np.asarray(fb_edges, float)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise MeasurementError("no edges to pair")
    nearest = np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)
    return fb_edges[nearest] - ref_edges


def locked(inj_edges, out_edges, ratio, window, tolerance=0.02):
    """True when the output runs at exactly inj/ratio over the window, with steady phase.

    The output's phase against every ratio-th injection edge may wander by less
    than tolerance of an output period over the window.
    """
    inj_edges = np.asarray(inj_edges, float)
    out_edges = np.asarray(out_edges, float)
    start, stop = window
    inj = inj_edges[(inj_edges >= start) & (inj_edges <= stop)]
    out = out_edges[(out_edges >= start) & (out_edges <= stop)]
    if inj.size < 4 * ratio or out.size < 4:
        raise MeasurementError("window holds too few edges to judge lock")
    inj_period = np.median(np.diff(inj))
    out_period = ratio * inj_period
    phase = ((out - out[0]) / out_period) % 1.0
    phase = (phase + 0.5) % 1.0 - 0.5
    return bool(np.ptp(phase) < tolerance)


def lock_edges(frequencies, locks, centre):
    """Lowest and highest injection frequency of the locked run around centre."""
    order = np.argsort(frequencies)
    frequencies = np.asarray(frequencies, float)[order]
    locks = np.asarray(locks, bool)[order]
    k = int(np.abs(frequencies - centre).argmin())
    if not locks[k]:
        raise MeasurementError(f"not locked at {centre:g}")
    low = k
    while low > 0 and locks[low - 1]:
        low -= 1
    high = k
    while high < frequencies.size - 1 and locks[high + 1]:
        high += 1
    return frequencies[low], frequencies[high]


def mean_over(t, v, start, stop):
    """Time average of v over [start, stop], trapezoidal between the samples."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.size != v.size or t.size < 2 or t[0] > start or t[-1] < stop or stop <= start:
        raise MeasurementError("waveform does not cover the window")
    inside = (t >= start) & (t <= stop)
    grid = np.concatenate(([start], t[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, t, v), grid) / (stop - start))


def average_power(t, current, vdd, start, stop):
    """Mean of vdd times the current drawn from the supply over [start, stop]."""
    try:
        return vdd * mean_over(t, current, start, stop)
    except MeasurementError as error:
        raise MeasurementError("supply current does not cover the window") from error
