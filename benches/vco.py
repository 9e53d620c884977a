"""VCO range, gain, swing, current, start-up margin and hold over temperature at the corner that signoff set."""

import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from pasquad import calibration, spice, vco
from pasquad.waves import MeasurementError

# klu reads every point here to the last printed digit of the sparse solver's, a quarter faster
OPTIONS = "klu"
# window points at once; each further run costs one more parse of the deck
WINDOW_RUNS = 8


class Table:
    """Band frequencies at vmid at one condition (the corner's own for None), each code simulated once."""

    def __init__(self, corner, condition=None, margin=False):
        self.corner, self.condition, self.margin = corner, condition, margin
        vdd = corner.vdd if condition is None else condition[1]
        self.vmid = round(vdd / 2, 6)
        self.name = "vmid" if condition is None else f"search_{vco.condition_name(condition)}"
        self.results = {}
        self.rounds = 0

    def simulate(self, codes):
        points = [vco.Point(code, self.vmid) for code in codes]
        self.rounds += 1
        found = vco.run_points(self.corner, points, f"{self.name}_{self.rounds}", margin=self.margin,
                               condition=self.condition, runs=len(points), options=OPTIONS)
        self.results.update({point.code: found[point] for point in points})
        return {point.code: found[point]["frequency"] for point in points}

    def frequency(self, code):
        if code not in self.results:
            self.simulate([code])
        return self.results[code]["frequency"]

    def search(self, guess):
        """Band, its frequency at vmid and the worst residual, by the logic's rule."""
        band, neighbour, _ = vco.band_search(self.simulate, guess)
        at_band = self.frequency(band)
        return band, at_band, calibration.worst_residual(at_band, self.frequency(neighbour), vco.TARGET_HZ)


def hold_figures(corner, own, guess, pool):
    """Control voltage needed where the part runs, the band having been chosen at the other end of each hold pair."""
    pairs = vco.hold_pairs(corner.temp, corner.vdd)
    conditions = sorted({condition for pair in pairs for condition in pair})
    mine = (corner.temp, corner.vdd)
    searches = {c: own if c == mine else pool.submit(Table(corner, c).search, guess) for c in conditions}
    holds = [(a, b) for pair in pairs for a, b in (pair, pair[::-1])]

    curves, guard = {}, threading.Lock()

    def simulate(condition, band, vctrls, known):
        points = [vco.Point(band, v) for v in vctrls if v not in known]
        if points:
            name = f"hold_{vco.condition_name(condition)}_b{band:02d}_{len(known)}"
            results = vco.run_points(corner, points, name, condition=condition, runs=len(points), options=OPTIONS)
            known.update({p.vctrl: results[p]["frequency"] for p in points})

    # the inner points always, an outer one only where a target lies beyond them
    def held(calibrated, running):
        band, at_vmid, residual = searches[calibrated].result()
        with guard:
            known, lock = curves.setdefault((running, band), ({}, threading.Lock()))
        with lock:
            simulate(running, band, vco.HOLD_VCTRLS[1:-1], known)
            inner = {v: known[v] for v in vco.HOLD_VCTRLS[1:-1]}
            simulate(running, band, vco.hold_outer(at_vmid, residual, inner), known)
            return sorted(known.items())

    frequencies_of = [pool.submit(held, a, b) for a, b in holds]
    chosen = {c: searches[c].result() for c in conditions}

    lows, highs, drifts = [], [], []
    for (calibrated, running), later in zip(holds, frequencies_of):
        band, at_vmid, residual = chosen[calibrated]
        vctrls, frequencies = zip(*later.result())
        low, high = vco.hold(at_vmid, residual, vctrls, frequencies)
        drift = np.interp(calibrated[1] / 2, vctrls, frequencies) - at_vmid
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
    low, high = vco.WINDOW
    codes = range(vco.TOP_CODE + 1)
    watched = [vco.Point(code, vctrl) for code in (0, vco.TOP_CODE) for vctrl in (low, high)]
    # the range's ends are read again once the varactor coupling has settled; overlaps and
    # gains are differences of short runs, in which that settling cancels
    ends = [vco.Point(vco.TOP_CODE, low), vco.Point(0, high)]
    window = [vco.Point(code, vctrl) for code in codes for vctrl in (low, high)]
    window = [point for point in window if point not in ends]

    with ThreadPoolExecutor(24) as pool:
        # the settled runs give the ends' short readings too, as their first 16 ns
        later = pool.submit(vco.run_points, corner, ends, "ends", margin=True, watched=watched,
                            settle=vco.SETTLED, stop=vco.SETTLED_STOP, options=OPTIONS, short=True)
        bands = vco.run_points(corner, window, "bands", margin=True, watched=watched, runs=WINDOW_RUNS,
                               options=OPTIONS)

        # every search starts from the slowest code whose mean over the window reaches 3 GHz
        mean = {code: np.mean([bands[p]["frequency"] for p in window if p.code == code]) for code in codes}
        guess = vco.crossing(mean)
        table = Table(corner, margin=True)
        own = pool.submit(table.search, guess)
        held = pool.submit(hold_figures, corner, own, guess, pool)

        # the search simulates the codes either side of 3 GHz, among which the nearest one lies
        own.result()
        band = vco.nearest_band({code: result["frequency"] for code, result in table.results.items()})
        sweep = [vco.Point(band, vctrl) for vctrl in vco.kvco_points(corner.vdd / 2)]
        curve_later = pool.submit(vco.run_points, corner, sweep, "kvco", runs=len(sweep), options=OPTIONS)
        below, above = max(band - 1, 0), min(band + 1, vco.TOP_CODE)
        step = (table.frequency(below) - table.frequency(above)) / (above - below)
        curve = curve_later.result()
        held = held.result()
        settled = later.result()
        bands.update({point: dict(settled[point]["short"], margin=settled[point]["margin"]) for point in ends})

    _, _, overlap = vco.band_ranges({c: bands[vco.Point(c, low)]["frequency"] for c in codes},
                                    {c: bands[vco.Point(c, high)]["frequency"] for c in codes})
    fmin, fmax = (settled[point]["frequency"] for point in ends)
    drift = max(bands[point]["frequency"] - settled[point]["frequency"] for point in ends)
    gains = vco.slopes([p.vctrl for p in sweep], [curve[p]["frequency"] for p in sweep])

    everything = list(bands.values()) + list(table.results.values()) + list(curve.values())
    current = max(result["current"] for result in everything)
    worst = max((bands[p]["stress"] for p in watched), key=lambda item: item[0])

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
        "gm_margin": min(result["margin"] for result in list(bands.values()) + list(table.results.values())),
        "band": band,
        "band_ghz": table.frequency(band) / 1e9,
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
