"""Phase-domain model of the Pasquad loop: open loop, closed loop and the sampled step response."""

import math
from dataclasses import replace

import numpy as np

from pasquad.waves import MeasurementError

GRID = np.logspace(3, 9, 6001)


def check(fit):
    """Refuse a fit that no loop can have: a value missing, not finite, or of the wrong sign."""
    positive = ("icp_up_a", "icp_down_a", "r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "kvco_hz_v",
                "ratio", "f_ref_hz", "ring_corner_hz")
    for name in positive + ("reset_s", "leak_a", "divider_delay_s"):
        value = getattr(fit, name, None)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or math.isnan(value):
            raise MeasurementError(f"{name} = {value!r} is not a number")
        if name in positive and not value > 0:
            raise MeasurementError(f"{name} = {value!r} must be positive")
        if name != "ring_corner_hz" and not math.isfinite(value):
            raise MeasurementError(f"{name} = {value!r} is not finite")
    if fit.reset_s < 0 or fit.divider_delay_s < 0:
        raise MeasurementError("reset width and divider delay cannot be negative")
    if fit.divider_delay_s >= 1 / fit.f_ref_hz:
        raise MeasurementError("divider delay of a reference period or more")


def pump_current(fit):
    return 0.5 * (fit.icp_up_a + fit.icp_down_a)


def filter_impedance(fit, f):
    """vcp per unit of pump current: C2 beside R1-C1 and R3-C3."""
    s = 2j * np.pi * np.asarray(f, float)
    y1 = s * fit.c1_f / (1 + s * fit.r1_ohm * fit.c1_f)
    y3 = s * fit.c3_f / (1 + s * fit.r3_ohm * fit.c3_f)
    return 1 / (s * fit.c2_f + y1 + y3)


def control_transfer(fit, f):
    """vctrl per unit of pump current."""
    s = 2j * np.pi * np.asarray(f, float)
    return filter_impedance(fit, f) / (1 + s * fit.r3_ohm * fit.c3_f)


def injection_transfer(fit, f):
    """The ring's output phase (times 4) over the VCO's phase: a first-order low-pass at the lock's corner."""
    return 1 / (1 + 1j * np.asarray(f, float) / fit.ring_corner_hz)


def ring_noise_transfer(fit, f):
    """The ring's own phase noise to its outputs: the high-pass that the injection leaves."""
    return 1 - injection_transfer(fit, f)


def lock_corner(low_hz, high_hz, injection_hz):
    """Corner (Hz) of an injection lock, from its lock edges and the injection, all at the injection.

    For an injection at N times the ring's frequency (Adler) the error phi_inj - N theta
    decays at N K cos(psi0), K the half-range at the ring's output and sin(psi0) the
    detuning over K. Referred to the injection that is sqrt(half^2 - detuning^2), with
    the half-range and the detuning from the lock's centre both taken at the injection.
    """
    half = 0.5 * (high_hz - low_hz)
    detuning = injection_hz - 0.5 * (high_hz + low_hz)
    if not half > 0 or not abs(detuning) < half:
        raise MeasurementError(f"injection at {injection_hz:g} Hz outside a lock from {low_hz:g} to {high_hz:g} Hz")
    return math.sqrt(half ** 2 - detuning ** 2)


def open_loop(fit, f):
    """Loop gain at f: Icp/2pi, the filter, 2pi Kvco/s, 1/N, the dividers' delay and the injection lock."""
    s = 2j * np.pi * np.asarray(f, float)
    detector = pump_current(fit) / (2 * np.pi)
    oscillator = 2 * np.pi * fit.kvco_hz_v / s
    feedback = np.exp(-s * fit.divider_delay_s) * injection_transfer(fit, f) / fit.ratio
    return detector * control_transfer(fit, f) * oscillator * feedback


def closed_loop(fit, f):
    """fb over ref; the VCO's phase over the reference's is ratio times this."""
    gain = open_loop(fit, f)
    return gain / (1 + gain)


def _crossing(function, grid, level):
    """First f of the grid where function falls through level, refined by bisection in log f."""
    values = function(grid)
    below = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if below.size == 0:
        raise MeasurementError(f"no crossing of {level:g} between {grid[0]:g} and {grid[-1]:g} Hz")
    low, high = grid[below[0]], grid[below[0] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if function(middle) >= level else (low, middle)
    return math.sqrt(low * high)


def bw(fit):
    """Open-loop unity-gain frequency (Hz)."""
    check(fit)
    return _crossing(lambda f: np.abs(open_loop(fit, f)), GRID, 1.0)


def phase_margin(fit):
    """180 degrees plus the open loop's unwrapped phase at the unity-gain frequency."""
    unity = bw(fit)
    grid = np.append(GRID[GRID < unity], unity)
    phase = np.unwrap(np.angle(open_loop(fit, grid)))
    return 180 + math.degrees(phase[-1])


def closed_bandwidth(fit):
    """Closed-loop -3 dB frequency (Hz) of fb over ref, past any peaking."""
    check(fit)

    def magnitude(f):
        return np.abs(closed_loop(fit, f))

    peak = GRID[np.argmax(magnitude(GRID))]
    return _crossing(magnitude, GRID[GRID >= peak], 1 / math.sqrt(2))


def peaking(fit):
    """Largest closed-loop gain (dB) of fb over ref."""
    check(fit)
    return 20 * math.log10(float(np.max(np.abs(closed_loop(fit, GRID)))))


def static_offset(fit):
    """fb - ref (s) in lock: the error whose net charge cancels the reset's mismatch and the leakage."""
    check(fit)
    mismatch = (fit.icp_up_a - fit.icp_down_a) * fit.reset_s
    return -(mismatch + fit.leak_a / fit.f_ref_hz) / pump_current(fit)


def with_pump(fit, scale):
    """The same fit with both pump currents scaled."""
    return replace(fit, icp_up_a=fit.icp_up_a * scale, icp_down_a=fit.icp_down_a * scale)


def pump_scale_for(fit, target_hz):
    """Factor on Icp that puts the unity-gain frequency at target_hz."""
    low, high = 0.05, 20.0
    if not bw(with_pump(fit, low)) < target_hz < bw(with_pump(fit, high)):
        raise MeasurementError(f"no pump scale reaches {target_hz:g} Hz")
    for _ in range(60):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if bw(with_pump(fit, middle)) < target_hz else (low, middle)
    return math.sqrt(low * high)


# sampled step response

class _Plant:
    """Filter, VCO and injection lock as x' = A x + B i, states vcp, vc1, vctrl, vco phase, ring phase.

    Phases are in radians of the VCO. The ring's state is dropped when its corner is infinite.
    """

    def __init__(self, fit):
        r1, c1, c2, r3, c3 = fit.r1_ohm, fit.c1_f, fit.c2_f, fit.r3_ohm, fit.c3_f
        ring = math.isfinite(fit.ring_corner_hz)
        size = 5 if ring else 4
        a = np.zeros((size, size))
        a[0, :3] = [-(1 / r1 + 1 / r3) / c2, 1 / (r1 * c2), 1 / (r3 * c2)]
        a[1, :2] = [1 / (r1 * c1), -1 / (r1 * c1)]
        a[2, [0, 2]] = [1 / (r3 * c3), -1 / (r3 * c3)]
        a[3, 2] = 2 * np.pi * fit.kvco_hz_v
        if ring:
            corner = 2 * np.pi * fit.ring_corner_hz
            a[4, 3:] = [corner, -corner]
        self.matrix = np.zeros((size + 1, size + 1))
        self.matrix[:size, :size] = a
        self.matrix[0, size] = 1 / c2
        self.size = size
        self.output = size - 1
        self.vco_hz = fit.ratio * fit.f_ref_hz

    def propagate(self, state, spans, current):
        """States after each of spans (s) from state, with the pump's current held."""
        spans = np.atleast_1d(np.asarray(spans, float))
        augmented = np.append(state, current)
        chunks = [_expm_stack(self.matrix, spans[k:k + 10000]) @ augmented for k in range(0, spans.size, 10000)]
        return np.concatenate(chunks)[:, :self.size]

    def lag(self, states):
        """Delay of the fb edges (s) that the ring's phase gives, before the dividers' delay."""
        return -np.asarray(states)[..., self.output] / (2 * np.pi * self.vco_hz)


def _expm_stack(matrix, spans):
    """exp(matrix * span) for every span, by scaling and squaring a Taylor series."""
    norm = np.abs(matrix).sum(axis=1).max() * float(np.max(np.abs(spans), initial=0.0))
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25))) if norm > 0 else 0)
    scaled = matrix[None, :, :] * (spans / 2 ** squarings)[:, None, None]
    result = np.broadcast_to(np.eye(matrix.shape[0]), scaled.shape).copy()
    term = result.copy()
    for order in range(1, 14):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def _edge(plant, state, start, stop, current, target):
    """First time in (start, stop] at which t - lag(t) reaches target, or None.

    The lag moves by far less than a second a second, so t = target + lag(t) is a
    strong contraction and a few iterations settle it.
    """
    def lag(t):
        return plant.lag(plant.propagate(state, [t - start], current)[0])

    if stop - lag(stop) < target:
        return None
    time = stop
    for _ in range(8):
        moved = min(max(target + lag(time), start), stop)
        if abs(moved - time) < 1e-18:
            break
        time = moved
    return time


def step_response(fit, times_s, step_s, vctrl_offset_v=0.0):
    """fb - ref (s) at times_s after every reference edge from t = 0 on comes step_s later.

    The PFD is a tri-state machine on the edges: a reference edge starts up (or ends
    down), a feedback edge starts down (or ends up), and the pump's current flows
    for exactly the time between them. The VCO, filter and injection lock run in
    continuous time between edges. The feedback edge k comes where t - lag(t - delay)
    reaches k T, with lag the ring's phase in seconds. Between edges the error is
    that continuous lag less the step, so at the reference edges it is the error the
    PFD sees. The static offset (reset mismatch, leakage) is left out.

    A vctrl_offset_v presets the whole filter away from lock by that voltage, so
    the VCO also starts off frequency by Kvco times it.
    """
    check(fit)
    times = np.asarray(times_s, float)
    if times.ndim != 1 or times.size == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise MeasurementError("step response needs finite times from 0 on")
    if not math.isfinite(vctrl_offset_v):
        raise MeasurementError("vctrl offset is not a number")
    if not math.isfinite(step_s) or abs(step_s) >= 0.5 / fit.f_ref_hz:
        raise MeasurementError(f"step of {step_s:g} s is not within half a reference period")
    plant = _Plant(fit)
    period = 1 / fit.f_ref_hz
    delay = fit.divider_delay_s
    current = {1: fit.icp_up_a, -1: -fit.icp_down_a, 0: 0.0}
    stop = float(times.max()) + delay + period

    # events: time and state after it, with the pump's direction from then on
    state = np.zeros(plant.size)
    state[:3] = vctrl_offset_v
    now = min(0.0, step_s) - delay - period / 2
    pump = 0
    records = [(now, state.copy(), pump)]
    reference = 0
    divided = 0 if now + delay < 0 else 1
    pending = []
    while now < stop:
        ref_at = reference * period + step_s
        following = min([ref_at] + pending)
        crossing = _edge(plant, state, now, following, current[pump], divided * period - delay)
        if crossing is not None and crossing < following:
            state = plant.propagate(state, [crossing - now], current[pump])[0]
            now = crossing
            pending.append(crossing + delay)
            divided += 1
            records.append((now, state.copy(), pump))
            continue
        state = plant.propagate(state, [following - now], current[pump])[0]
        now = following
        if following == ref_at:
            reference += 1
            pump = 0 if pump == -1 else 1 if pump == 0 else _slip()
        else:
            pending.remove(following)
            pump = 0 if pump == 1 else -1 if pump == 0 else _slip()
        records.append((now, state.copy(), pump))

    starts = np.array([record[0] for record in records])
    lagged = times - delay
    errors = np.empty(times.size)
    owner = np.searchsorted(starts, lagged, side="right") - 1
    for index in np.unique(owner):
        chosen = owner == index
        start, origin, direction = records[index]
        states = plant.propagate(origin, lagged[chosen] - start, current[direction])
        errors[chosen] = plant.lag(states)
    return errors - step_s


class CycleSlip(MeasurementError):
    """A second edge of the same input before the other input's edge: the PFD slipped a cycle."""


def _slip():
    raise CycleSlip("the PFD saw two edges of one input in a row: the loop slipped a cycle")


def edge_errors(fit, cycles, step_s):
    """fb - ref at the first `cycles` reference edges after the step (s)."""
    return step_response(fit, np.arange(cycles) / fit.f_ref_hz + step_s, step_s)
