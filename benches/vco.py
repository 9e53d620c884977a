"""VCO range, gain, swing, current, start-up margin and hold over temperature at the corner that signoff set."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pasquad import calibration, spice, vco
from pasquad.waves import MeasurementError


class Search:
    """The band search by the logic's rule at one condition, each trial code simulated once at that vmid."""

    def __init__(self, corner, condition, known=None):
        self.corner, self.condition = corner, condition
        self.vmid = round(condition[1] / 2, 6)
        self.frequency = dict(known or {})

    def at(self, code):
        if code not in self.frequency:
            point = vco.Point(code, self.vmid)
            name = f"search_{vco.condition_name(self.condition)}_b{code:02d}"
            result = vco.run_points(self.corner, [point], name, condition=self.condition)
            self.frequency[code] = result[point]["frequency"]
        return self.frequency[code]

    def run(self):
        band, counts = calibration.search(lambda code: self.at(code) / calibration.DIVIDE, vco.BITS,
                                          final_window=calibration.BAND_FINAL_WINDOW)
        neighbour = next(code for code in counts if code != band)
        residual = calibration.worst_residual(self.at(band), self.at(neighbour), vco.TARGET_HZ)
        return band, self.at(band), residual


def hold_figures(corner, own_at_vmid):
    """Control voltage needed where the part runs, the band having been chosen at the other end of each hold pair."""
    pairs = vco.hold_pairs(corner.temp, corner.vdd)
    conditions = sorted({condition for pair in pairs for condition in pair})
    own = (corner.temp, corner.vdd)
    searches = {c: Search(corner, c, own_at_vmid if c == own else None) for c in conditions}
    with ThreadPoolExecutor(len(conditions)) as pool:
        chosen = dict(zip(conditions, pool.map(lambda c: searches[c].run(), conditions)))

    holds = [(a, b) for pair in pairs for a, b in (pair, pair[::-1])]
    curves_needed = sorted({(b, chosen[a][0]) for a, b in holds})

    def curve(item):
        condition, band = item
        points = [vco.Point(band, v) for v in vco.HOLD_VCTRLS]
        name = f"hold_{vco.condition_name(condition)}_b{band:02d}"
        results = vco.run_points(corner, points, name, condition=condition)
        return [results[p]["frequency"] for p in points]

    with ThreadPoolExecutor(len(curves_needed)) as pool:
        curves = dict(zip(curves_needed, pool.map(curve, curves_needed)))

    lows, highs, drifts = [], [], []
    for calibrated, running in holds:
        band, at_vmid, residual = chosen[calibrated]
        frequencies = curves[(running, band)]
        low, high = vco.hold(at_vmid, residual, vco.HOLD_VCTRLS, frequencies)
        drift = np.interp(calibrated[1] / 2, vco.HOLD_VCTRLS, frequencies) - at_vmid
        lows.append(low)
        highs.append(high)
        drifts.append(drift)
        print(f"# hold: band {band} chosen at {calibrated[0]:g} C {calibrated[1]:g} V "
              f"({at_vmid / 1e9:.4f} GHz at vmid, worst residual {residual / 1e6:.1f} MHz), "
              f"run at {running[0]:g} C {running[1]:g} V: drift {drift / 1e6:+.1f} MHz, "
              f"vctrl {low:.3f} to {high:.3f} V", flush=True)
    return {
        "hold_vctrl_min_v": min(lows),
        "hold_vctrl_max_v": max(highs),
        "hold_drift_mhz": max(drifts, key=abs) / 1e6,
        "hold_residual_mhz": max(chosen[c][2] for c in conditions) / 1e6,
    }


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2
    low, high = vco.WINDOW
    codes = range(vco.TOP_CODE + 1)
    points = [vco.Point(code, vctrl) for code in codes for vctrl in (low, round(vmid, 6), high)]
    watched = [vco.Point(code, vctrl) for code in (0, vco.TOP_CODE) for vctrl in (low, high)]
    # the range's ends are read again once the varactor coupling has settled; overlaps and
    # gains are differences of short runs, in which that settling cancels
    ends = [vco.Point(vco.TOP_CODE, low), vco.Point(0, high)]
    with ThreadPoolExecutor(1) as pool:
        later = pool.submit(vco.run_points, corner, ends, "ends", settle=vco.SETTLED, stop=vco.SETTLED_STOP)
        bands = vco.run_points(corner, points, "bands", margin=True, watched=watched)
        settled = later.result()

    _, _, overlap = vco.band_ranges({c: bands[vco.Point(c, low)]["frequency"] for c in codes},
                                    {c: bands[vco.Point(c, high)]["frequency"] for c in codes})

    fmin, fmax = (settled[point]["frequency"] for point in ends)
    drift = max(bands[point]["frequency"] - settled[point]["frequency"] for point in ends)
    band = vco.nearest_band({c: bands[vco.Point(c, round(vmid, 6))]["frequency"] for c in codes})

    sweep = [vco.Point(band, vctrl) for vctrl in vco.kvco_points(vmid)]
    own_at_vmid = {c: bands[vco.Point(c, round(vmid, 6))]["frequency"] for c in codes}
    with ThreadPoolExecutor(1) as pool:
        later = pool.submit(hold_figures, corner, own_at_vmid)
        curve = vco.run_points(corner, sweep, "kvco")
        held = later.result()
    gains = vco.slopes([p.vctrl for p in sweep], [curve[p]["frequency"] for p in sweep])

    everything = list(bands.values()) + list(curve.values())
    current = max(result["current"] for result in everything)
    worst = max((bands[p]["stress"] for p in watched), key=lambda item: item[0])
    centre = bands[vco.Point(band, round(vmid, 6))]["frequency"]
    step = (bands[vco.Point(max(band - 1, 0), round(vmid, 6))]["frequency"]
            - bands[vco.Point(min(band + 1, vco.TOP_CODE), round(vmid, 6))]["frequency"]) / (
        min(band + 1, vco.TOP_CODE) - max(band - 1, 0))

    figures = {
        "fmin_ghz": fmin / 1e9,
        "fmax_ghz": fmax / 1e9,
        "overlap_min_mhz": overlap / 1e6,
        "settling_drift_mhz": drift / 1e6,
        "kvco_min_mhz_v": gains.min() / 1e6,
        "kvco_max_mhz_v": gains.max() / 1e6,
        "kvco_spread_pct": 100 * (gains.max() - gains.min()) / (gains.max() + gains.min()),
        "swing_v": min(result["swing"] for result in everything),
        "current_ma": current * 1e3,
        "power_mw": current * corner.vdd * 1e3,
        "gm_margin": min(bands[p]["margin"] for p in points),
        "band": band,
        "band_ghz": centre / 1e9,
        "band_step_mhz": step / 1e6,
        "stress_v": worst[0],
    }
    figures.update(held)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"stress at {worst[1]} ({worst[2]}); kvco over vmid +- 0.35 V on band {band}: "
          + " ".join(f"{gain / 1e6:.1f}" for gain in gains))
    print(f"cpu_min = {spice.cpu_minutes():.6g}")
    print(f"ngspice cpu by part (min): {spice.usage_by_part(corner.folder)}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
