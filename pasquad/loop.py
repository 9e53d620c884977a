"""Readers of the loop bench: settling error, divide ratio, correction sign, tuning fit."""

import numpy as np

from pasquad.measure import cycles_in, phase_errors
from pasquad.waves import MeasurementError


def settle_error(ref_edges, fb_edges, last=200):
    """Largest |fb - ref| over the last `last` reference cycles."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.size < last + 1:
        raise MeasurementError(f"{ref_edges.size} reference edges, {last + 1} needed")
    errors = phase_errors(ref_edges[-last:], fb_edges)
    return float(np.max(np.abs(errors)))


def divide_ratio(ref_edges, vco_edges, start, cycles=10):
    """VCO cycles per reference cycle over `cycles` reference cycles from the first ref edge after start."""
    ref_edges = np.asarray(ref_edges, float)
    later = ref_edges[ref_edges >= start]
    if later.size < cycles + 1:
        raise MeasurementError(f"{later.size} reference edges after {start:g} s, {cycles + 1} needed")
    return cycles_in(vco_edges, later[0], later[cycles]) / cycles


def correction_sign(preset_error, net_charge):
    """1 when the pump's net charge moves the VCO against the preset error, else 0.

    A positive preset error is fb late, which needs a faster VCO: with a
    positive VCO gain that is charge into the filter (up).
    """
    if preset_error == 0 or net_charge == 0:
        raise MeasurementError("no preset error or no net charge to judge")
    return int(np.sign(preset_error) == np.sign(net_charge))


def lock_point(errors, charges):
    """Phase error at which the pump's net charge a cycle crosses zero, and the charge's slope.

    errors and charges are pairs from cycles or blocks of cycles (mean fb - ref at
    the pins, net charge a cycle into the filter); a straight line is fitted
    through them. A slope that is not positive leaves the loop with no lock
    point, so it fails.
    """
    errors = np.asarray(errors, float)
    charges = np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise MeasurementError("phase errors and charges of unequal shape")
    if errors.size < 3:
        raise MeasurementError(f"{errors.size} cycles, 3 needed for a lock point")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("phase errors or charges hold nan or inf")
    if np.ptp(errors) == 0:
        raise MeasurementError("every cycle at the same phase error")
    slope, intercept = np.polynomial.polynomial.polyfit(errors, charges, 1)[::-1]
    if slope <= 0:
        raise MeasurementError(f"the pump's net charge falls with phase error ({slope:.4g} C/s)")
    return float(-intercept / slope), float(slope)


def fit_tuning(vctrl, frequency, order=3):
    """Polynomial f(v - v0) about the window's centre v0, as (v0, coefficients low first)."""
    vctrl = np.asarray(vctrl, float)
    frequency = np.asarray(frequency, float)
    if vctrl.size < order + 2:
        raise MeasurementError(f"{vctrl.size} tuning points for an order-{order} fit")
    if np.any(np.diff(frequency[np.argsort(vctrl)]) <= 0):
        raise MeasurementError("tuning curve is not rising")
    v0 = float(np.mean(vctrl))
    coefficients = np.polynomial.polynomial.polyfit(vctrl - v0, frequency, order)
    return v0, coefficients


def solve_tuning(v0, coefficients, target, low, high):
    """vctrl in [low, high] where the fitted curve meets target."""
    def f(v):
        return np.polynomial.polynomial.polyval(v - v0, coefficients) - target

    if f(low) > 0 or f(high) < 0:
        raise MeasurementError(f"{target:g} Hz is outside the band over {low}-{high} V")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if f(middle) < 0 else (low, middle)
    return (low + high) / 2


def step_response(ref_edges, fb_edges, first, step, before=4):
    """Phase error fb - ref at every reference edge from a reference phase step on.

    first is the index of the first delayed reference edge, step the delay. The
    static offset, the mean error over the `before` edges ahead of the step, is
    taken off. Returns the times from the step (the first delayed edge's
    undelayed place), the errors and the offset.
    """
    ref_edges = np.asarray(ref_edges, float)
    if step == 0:
        raise MeasurementError("no step")
    if first < before or first >= ref_edges.size:
        raise MeasurementError(f"step at reference edge {first} of {ref_edges.size}, {before} needed before it")
    periods = np.diff(ref_edges[first - before:])
    period = float(np.median(periods))
    if abs(periods[before - 1] - period - step) > 0.1 * abs(step):
        raise MeasurementError(f"reference edge {first} is {periods[before - 1] - period:.4g} s late, "
                               f"not {step:.4g} s")
    offset = float(np.mean(phase_errors(ref_edges[first - before:first], fb_edges)))
    after = ref_edges[first:]
    errors = phase_errors(after, fb_edges) - offset
    return after - (after[0] - step), errors, offset


def step_error(times, measured, modelled, step, window=2e-6):
    """Largest |measured - modelled| over [0, window] as a percentage of the step."""
    times = np.asarray(times, float)
    measured = np.asarray(measured, float)
    modelled = np.asarray(modelled, float)
    if step == 0:
        raise MeasurementError("no step")
    if not times.ndim == measured.ndim == modelled.ndim == 1 or not times.size == measured.size == modelled.size:
        raise MeasurementError("step responses of unequal shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("step response holds nan or inf")
    if times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise MeasurementError("step response times are not rising from the step")
    if times[-1] < window:
        raise MeasurementError(f"step response ends {times[-1]:.4g} s after the step, {window:.4g} s needed")
    inside = times <= window
    return float(100 * np.max(np.abs(measured[inside] - modelled[inside])) / abs(step))
