"""The loop model fitted at the corner that signoff set, and the logic's lock time around it."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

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


def fit_figures(fit, found):
    return {
        **found,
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
        "ring_lock_low_ghz": fit.ring_low_hz / 1e9,
        "ring_lock_high_ghz": fit.ring_high_hz / 1e9,
        "ring_centre_mhz": fit.ring_centre_hz / 1e6,
        "ring_free_mhz": fit.ring_free_hz / 1e6,
        "vco_offset_mhz": fit.vco_offset_hz / 1e6,
    }


def main():
    corner = spice.Corner()

    # searches, with the ring's lock and the PFD beside them
    trim, _, ring_hz = fitting.trim_on_table(corner, fitting.TRIMS.get(corner.name))
    with ThreadPoolExecutor(2) as pool:
        ring = pool.submit(fitting.ring_at_trim, corner, trim)
        reset = pool.submit(fitting.reset_width, corner)
        found = fitting.calibrate(corner, trim, predicted=fitting.BANDS.get(corner.name))
        vctrl, kvco = fitting.operating_point(found.curve)
        fit = fitting.fit_corner(corner, trim, found.band, vctrl, kvco, found.offset_hz, ring=ring, reset=reset)

    figures = fit_figures(fit, {"trim": trim, "band": found.band})
    figures.update(fitting.model_figures(fit))
    figures.update(step_figures(fit))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()

    # the logic bench around the plant; without it the bench fails after the model's figures
    from benches.logic import lock_time_us
    try:
        lock = lock_time_us(fitting.plant_parameters(fit, ring_hz, found.table))
    finally:
        print(f"cpu_min = {spice.cpu_minutes():.6g}")
        print(f"ngspice cpu by part (min): {spice.usage_by_part(corner.folder)}")
    print(f"lock_time_us = {lock:.6g}")
    print("every figure: phase-domain model fitted to this corner's block runs on transistors "
          "(the netlists that signoff gave: the ring divider's extraction where its layout is listed, "
          "the other blocks' schematics); lock_time_us: the logic in Icarus around that plant")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ImportError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
