"""Phase-domain loop at the reference rate, closed around the logic in its testbench."""

import math
from dataclasses import dataclass

import numpy as np

from pasquad import calibration

TRIM_CODES = 128
BANDS = 16
RING_RATIO = 4
TSPC_RATIO = 8
COMPLIANCE_STEP_S = 0.25e-9

KEYS = ("f_ref_hz", "ratio", "ring_hz", "ring_lock_hz", "ring_shift_hz", "vco_hz", "kvco_hz_v",
        "vmid_v", "window_v", "icp_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")


class PlantError(ValueError):
    pass


def checked(parameters):
    """The plant's parameters as floats, refusing a missing, extra or impossible one."""
    missing = [key for key in KEYS if key not in parameters]
    extra = [key for key in parameters if key not in KEYS]
    if missing or extra:
        raise PlantError(f"plant parameters: missing {missing}, unknown {extra}")
    values = dict(parameters)
    if values["ratio"] != RING_RATIO * TSPC_RATIO:
        raise PlantError(f"ratio {values['ratio']}: the plant divides by {RING_RATIO} then {TSPC_RATIO}")
    for key, length in (("ring_hz", TRIM_CODES), ("vco_hz", BANDS), ("window_v", 2)):
        values[key] = [float(value) for value in values[key]]
        if len(values[key]) != length:
            raise PlantError(f"{key}: {len(values[key])} values, {length} needed")
    for key in KEYS:
        if key in ("ring_hz", "vco_hz", "window_v", "ring_shift_hz"):
            continue
        values[key] = float(values[key])
        if not math.isfinite(values[key]) or values[key] <= 0:
            raise PlantError(f"{key} = {values[key]}: must be positive")
    if any(not math.isfinite(f) or f < 0 for f in values["ring_hz"] + values["vco_hz"]):
        raise PlantError("ring_hz and vco_hz must be finite and not negative")
    low, high = values["window_v"]
    if not low < values["vmid_v"] < high:
        raise PlantError(f"vmid {values['vmid_v']} V outside the window {low}-{high} V")
    values["ring_shift_hz"] = float(values["ring_shift_hz"])
    return values


def pulled(free_hz, injected_hz, lock_hz):
    """Adler: the ring's mean frequency under injection at its own output, and whether it locks."""
    detuning = injected_hz - free_hz
    if abs(detuning) <= lock_hz:
        return injected_hz, True
    return injected_hz - math.copysign(math.sqrt(detuning**2 - lock_hz**2), detuning), False


class Filter:
    """Third-order passive filter, C1 under R1 and C2 on the pump node, R3 into C3 at vctrl.

    States are the three capacitor voltages. Over an interval of constant pump
    current the network evolves exactly through its eigenvalues, one of which is
    zero because no resistor goes to ground.
    """

    def __init__(self, r1, c1, c2, r3, c3):
        a = np.array([
            [-1 / (r1 * c1), 1 / (r1 * c1), 0],
            [1 / (r1 * c2), -(1 / r1 + 1 / r3) / c2, 1 / (r3 * c2)],
            [0, 1 / (r3 * c3), -1 / (r3 * c3)],
        ])
        eigenvalues, vectors = np.linalg.eig(a)
        self.eigenvalues = eigenvalues.real
        self.vectors = vectors.real
        self.inverse = np.linalg.inv(self.vectors)
        self.drive = self.inverse @ np.array([0.0, 1 / c2, 0.0])

    def _through(self, weights, modal):
        return self.vectors @ (weights * modal)

    def evolve(self, state, duration, current=0.0):
        """States after `duration` with a constant pump current, and their integral over it."""
        lam, d = self.eigenvalues, duration
        small = np.abs(lam * d) < 1e-9
        safe = np.where(small, 1.0, lam)
        once = np.where(small, d, np.expm1(lam * d) / safe)
        twice = np.where(small, d * d / 2, (np.expm1(lam * d) - lam * d) / safe**2)
        modal = self.inverse @ state
        after = self._through(np.exp(lam * d), modal) + self._through(once, self.drive) * current
        integral = self._through(once, modal) + self._through(twice, self.drive) * current
        return after, integral


class PhaseDetector:
    """Tri-state PFD: a second edge of one input while that side is on is lost, which is a cycle slip."""

    def __init__(self):
        self.state = 0
        self.slips = 0

    def intervals(self, events, duration):
        """Pump sign over a cycle as (start, stop, sign); events are (time, 'ref' or 'fb') in order."""
        pieces, since = [], 0.0
        for time, name in list(events) + [(duration, None)]:
            if time > since:
                pieces.append((since, time, self.state))
            since = time
            if name == "ref":
                self.slips += self.state > 0
                self.state = 0 if self.state < 0 else 1
            elif name == "fb":
                self.slips += self.state < 0
                self.state = 0 if self.state > 0 else -1
        return pieces


@dataclass
class Controls:
    bias_en: int = 0
    ring_en: int = 0
    vco_en: int = 0
    cp_en: int = 0
    force: int = 1
    band: int = 0
    trim: int = 0


@dataclass
class Cycle:
    toggles: list
    phase_error_s: float
    vctrl_v: float
    vco_hz: float
    ring_hz: float
    ring_locked: bool
    slip_count: int
    cycle_slips: int


class Plant:
    """The analog loop seen from the logic, one reference cycle a step.

    The reference edge opens each cycle. The ring's phase is its own state: it
    runs at its trim code's frequency with the VCO off, at Adler's pulled mean
    frequency when the injection is outside its lock range, and follows the
    VCO's phase divided by four inside it. fb_clk is the ring's phase over
    eight.
    """

    def __init__(self, parameters):
        self.p = checked(parameters)
        self.period = 1 / self.p["f_ref_hz"]
        self.filter = Filter(self.p["r1_ohm"], self.p["c1_f"], self.p["c2_f"], self.p["r3_ohm"], self.p["c3_f"])
        self.pfd = PhaseDetector()
        self.state = np.full(3, self.p["vmid_v"])
        self.fb_phase = 0.0
        self.feedback_edges = 0
        self.reference_edges = 0
        self.slip_origin = None
        self.vco_offset_hz = 0.0
        self.window_v = list(self.p["window_v"])
        self.injection = True

    def vco_frequency(self, band, vctrl):
        return self.p["vco_hz"][band] + self.vco_offset_hz + self.p["kvco_hz_v"] * (vctrl - self.p["vmid_v"])

    def ring_frequency(self, controls, vco_hz):
        """Mean ring frequency over a cycle and whether the injection holds it."""
        if not (controls.bias_en and controls.ring_en):
            return 0.0, False
        free = self.p["ring_hz"][controls.trim]
        if not (controls.vco_en and vco_hz > 0 and self.injection):
            return free, False
        if free <= 0:
            return 0.0, False
        return pulled(free + self.p["ring_shift_hz"], vco_hz / RING_RATIO, self.p["ring_lock_hz"])

    def feedback_hz(self, trim, band, vco_en=True, vctrl=None):
        """fb_clk's mean frequency at held codes, the force holding vctrl at vmid unless given."""
        controls = Controls(bias_en=1, ring_en=1, vco_en=int(vco_en), trim=trim, band=band)
        vco = self.vco_frequency(band, self.p["vmid_v"] if vctrl is None else vctrl) if vco_en else 0.0
        return self.ring_frequency(controls, vco)[0] / TSPC_RATIO

    def set_phase(self, cycles_late):
        """Move fb_clk so its next edge comes `cycles_late` of a reference period after this cycle's edge."""
        self.fb_phase = math.floor(self.fb_phase) + 1 - cycles_late

    def edges(self, fb_start, fb_rate, duration):
        """fb_clk's toggles over a cycle as (time, rising), and its rising edges, at a steady rate.

        A toggle belongs to the cycle when its phase lies in (start, end], so an
        edge on the boundary is neither lost nor given twice.
        """
        toggles = []
        if fb_rate > 0:
            end = fb_start + fb_rate * duration
            for half in range(math.floor(2 * fb_start) + 1, math.floor(2 * end) + 1):
                toggles.append((min((half / 2 - fb_start) / fb_rate, duration), half % 2 == 0))
        return toggles, [time for time, rising in toggles if rising]

    def pump(self, edges, pumping, duration):
        """Filter states, the PFD's state and the integral of vctrl after a cycle with these fb edges."""
        saved = self.pfd.state, self.pfd.slips
        events = sorted([(0.0, "ref")] + [(time, "fb") for time in edges], key=lambda e: (e[0], e[1] == "fb"))
        pieces = self.pfd.intervals(events, duration) if pumping else [(0.0, duration, 0)]
        state, vctrl_integral = self.state.copy(), 0.0
        low, high = self.window_v
        for start, stop, sign in pieces:
            # the pump holds its current inside the window alone: at an edge it gives none outward,
            # and the pump node is clamped in short steps
            steps = max(1, math.ceil((stop - start) / COMPLIANCE_STEP_S)) if sign else 1
            for _ in range(steps):
                outward = (sign > 0 and state[1] >= high) or (sign < 0 and state[1] <= low)
                current = 0.0 if outward else sign * self.p["icp_a"]
                state, integral = self.filter.evolve(state, (stop - start) / steps, current)
                vctrl_integral += integral[2]
                state[1] = min(max(state[1], low), high)
        after = self.pfd.state, self.pfd.slips
        self.pfd.state, self.pfd.slips = saved
        return state, after, vctrl_integral

    def step(self, controls):
        """Advance one reference cycle from its reference edge; returns the fb_clk toggles in it."""
        t = self.period
        self.reference_edges += 1
        fb_start = self.fb_phase
        error_cycles = fb_start - round(fb_start)

        # vctrl and the VCO over the cycle, no pump
        if controls.force:
            self.state[:] = self.p["vmid_v"]
        mean_vctrl = self.filter.evolve(self.state, t)[1][2] / t
        vco = self.vco_frequency(controls.band, mean_vctrl) if controls.bias_en and controls.vco_en else 0.0
        vco = max(vco, 0.0)
        ring, locked = self.ring_frequency(controls, vco)

        # pump and filter over the cycle, edges placed at the rate the pump's own charge gives
        pumping = bool(controls.cp_en and not controls.force)
        if not pumping:
            self.pfd.state = 0
            self.pfd.slips = 0
        fb_rate = ring / TSPC_RATIO
        for _ in range(2):
            edges = self.edges(fb_start, fb_rate, t)[1]
            state, pfd_state, vctrl_integral = self.pump(edges, pumping, t)
            if locked:
                fb_rate = (vco + self.p["kvco_hz_v"] * (vctrl_integral / t - mean_vctrl)) / self.p["ratio"]
        toggles, edges = self.edges(fb_start, fb_rate, t)
        self.state, (self.pfd.state, self.pfd.slips) = state, pfd_state
        if controls.force:
            self.state[:] = self.p["vmid_v"]
        self.fb_phase = fb_start + fb_rate * t
        self.feedback_edges += len(edges)

        # fb edges less reference edges since the pump started
        if not pumping:
            self.slip_origin = None
        elif self.slip_origin is None:
            self.slip_origin = self.feedback_edges - len(edges) - self.reference_edges + 1
        count = 0 if self.slip_origin is None else self.feedback_edges - self.reference_edges - self.slip_origin
        return Cycle(toggles, error_cycles * t, self.state[2], vco, ring, locked, count, self.pfd.slips)


def readings(feedback_hz, window, ref_hz):
    """What a count can read: a window opens at an arbitrary phase of fb_clk, so W f / f_ref edges
    read as their floor or one more, and a still fb_clk reads none."""
    edges = window * feedback_hz / ref_hz
    if edges <= 0:
        return (0,)
    return (math.floor(edges), math.floor(edges) + 1)


def search_outcomes(feedback_hz_at, kind, ref_hz):
    """Every end the calibration rule allows over every reading of its counts, as (code, failure).

    kind is "trim" or "band"; failure is None or the reason the logic sets
    cal_fail. A band search that passes its end check also counts the band two
    steps away.
    """
    if kind == "trim":
        bits, final_window = 7, calibration.FINAL_WINDOW
    elif kind == "band":
        bits, final_window = 4, calibration.BAND_FINAL_WINDOW
    else:
        raise PlantError(f"no search of kind {kind!r}")
    rates = {}

    def rate(code):
        if code not in rates:
            rates[code] = feedback_hz_at(code)
        return rates[code]

    outcomes, pending = set(), [[]]
    while pending:
        fixed, taken = pending.pop(), []

        # replay the readings fixed so far; branch at each later one that can read two ways
        def counts_of(code, window):
            options = readings(rate(code), window, ref_hz)
            if len(taken) < len(fixed):
                pick = fixed[len(taken)]
            else:
                pick = 0
                if len(options) > 1:
                    pending.append(taken + [1])
            taken.append(pick)
            return options[pick]

        decision = calibration.decide(counts_of, bits, calibration.STEP_WINDOW, final_window)
        if kind == "trim":
            failure = calibration.trim_failure(decision, bits, final_window)
        else:
            failure = calibration.band_end_failure(decision, bits, final_window)
            if failure is None:
                far = counts_of(calibration.far_band(decision.code, bits), final_window)
                if calibration.vco_dead(decision.counts[decision.code], far):
                    failure = "no injection"
        outcomes.add((decision.code, failure))
    return outcomes
