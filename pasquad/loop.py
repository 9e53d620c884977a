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
