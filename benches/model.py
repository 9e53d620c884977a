"""The loop model fitted at the corner that signoff set: the same search and fit as `benches.loop --model`."""

import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from benches.loop import band_search, trim_search, tuning
from pasquad import fit as fitting
from pasquad import model, spice
from pasquad.waves import MeasurementError

STEP = 1e-9
STEP_WINDOW = 2e-6


def step_figures(fit, step=STEP):
    """Largest |fb - ref| at the reference edges after the step, and the time it stays within 50 ps."""
    edges = np.arange(int(STEP_WINDOW * fit.f_ref_hz)) / fit.f_ref_hz + step
    try:
        errors = model.step_response(fit, edges, step)
    except model.CycleSlip:
        return {"step_peak_ps": float("inf"), "step_slips": 1, "step_settle_us": float("inf")}
    outside = np.nonzero(np.abs(errors) > 50e-12)[0]
    if outside.size and outside[-1] + 1 >= edges.size:
        raise MeasurementError("the step response has not settled within 50 ps in 2 us")
    settle = edges[outside[-1] + 1] if outside.size else edges[0]
    return {"step_peak_ps": float(np.max(np.abs(errors))) * 1e12, "step_slips": 0,
            "step_settle_us": settle * 1e6}


def figures(corner):
    trim = trim_search(corner)
    band, _ = band_search(corner, trim)
    fit = fitting.fit_corner(corner, trim, band, tuning(corner, band, trim))
    found = fitting.model_figures(fit)
    found.update(step_figures(fit))
    found.update({
        "trim": trim,
        "band": band,
        "vctrl": fit.vctrl_v,
        "icp_up_ua": fit.icp_up_a * 1e6,
        "icp_down_ua": fit.icp_down_a * 1e6,
        "leak_na": fit.leak_a * 1e9,
        "reset_ps": fit.reset_s * 1e12,
        "r1_kohm": fit.r1_ohm / 1e3,
        "c1_pf": fit.c1_f * 1e12,
        "c2_pf": fit.c2_f * 1e12,
        "r3_kohm": fit.r3_ohm / 1e3,
        "c3_pf": fit.c3_f * 1e12,
        "divider_delay_ps": fit.divider_delay_s * 1e12,
        "ring_centre_mhz": fit.ring_centre_hz / 1e6,
        "ring_free_mhz": fit.ring_free_hz / 1e6,
    })
    return fit, trim, band, found


def main():
    corner = spice.Corner()
    with ThreadPoolExecutor(1) as pool:
        table = pool.submit(fitting.ring_frequencies, corner)
        fit, trim, band, found = figures(corner)
        ring_hz = table.result()
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # the logic bench around the plant; without it the bench fails after the model's figures
    from benches.logic import lock_time_us
    vco_hz = fitting.band_frequencies(corner, trim, fit.vco_offset_hz)
    lock = lock_time_us(fitting.plant_parameters(fit, ring_hz, vco_hz))
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"lock_time_us = {lock:.6g}")
    print(f"cpu_min = {(children.ru_utime + children.ru_stime) / 60:.6g}")
    print("every figure: phase-domain model fitted to this corner's schematic block benches")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
