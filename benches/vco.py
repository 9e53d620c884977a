"""VCO range, gain, swing, current and start-up margin at the corner that signoff set."""

import sys

from pasquad import spice, vco
from pasquad.waves import MeasurementError


def main():
    corner = spice.Corner()
    vmid = corner.vdd / 2
    low, high = vco.WINDOW
    codes = range(vco.TOP_CODE + 1)
    points = [vco.Point(code, vctrl) for code in codes for vctrl in (low, round(vmid, 6), high)]
    watched = [vco.Point(code, vctrl) for code in (0, vco.TOP_CODE) for vctrl in (low, high)]
    bands = vco.run_points(corner, points, "bands", margin=True, watched=watched)

    _, _, overlap = vco.band_ranges({c: bands[vco.Point(c, low)]["frequency"] for c in codes},
                                    {c: bands[vco.Point(c, high)]["frequency"] for c in codes})

    # the range's ends are read again once the varactor coupling has settled; overlaps and
    # gains are differences of short runs, in which that settling cancels
    ends = [vco.Point(vco.TOP_CODE, low), vco.Point(0, high)]
    settled = vco.run_points(corner, ends, "ends", settle=vco.SETTLED, stop=vco.SETTLED_STOP)
    fmin, fmax = (settled[point]["frequency"] for point in ends)
    drift = max(bands[point]["frequency"] - settled[point]["frequency"] for point in ends)
    band = vco.nearest_band({c: bands[vco.Point(c, round(vmid, 6))]["frequency"] for c in codes})

    sweep = [vco.Point(band, vctrl) for vctrl in vco.kvco_points(vmid)]
    curve = vco.run_points(corner, sweep, "kvco")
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
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"stress at {worst[1]} ({worst[2]}); kvco over vmid +- 0.35 V on band {band}: "
          + " ".join(f"{gain / 1e6:.1f}" for gain in gains))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
