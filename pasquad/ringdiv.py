"""The ring divider bench: decks around the ring with its buffers and loads, and their readers."""

import threading
from concurrent.futures import ThreadPoolExecutor
from itertools import count as numbering
from pathlib import Path

import numpy as np

from pasquad import calibration, measure, quadrature, spice
from pasquad.measure import average_power
from pasquad.spice import LOADS, ROOT
from pasquad.waves import MeasurementError, read_wrdata

TARGET_HZ = 750e6
STANDINS = ROOT / "benches" / "ringdiv_standins.spice"
NOMINAL_VDD = 1.8
SOURCE_OHMS = 150
COMMON_MODE = 1.15
SWING = 0.8
# a free-running run still moving by more than SETTLED_PCT between its window's halves is run
# once more, EXTENSION longer, and a second such run fails
FREE_STEP, FREE_STOP, FREE_START = 15e-12, 44e-9, 28e-9
SETTLED_PCT = 0.15
EXTENSION = 16e-9
LOCK_STEP, LOCK_STOP, LOCK_START = 6e-12, 45e-9, 22e-9
# a deck whose operating point needs ngspice's transient fallback starts with the bias cell
# still waking (4 ns from zero), so it is run again from reset, held off this much longer
HELD_DELAY = 40e-9
# the logic's start: en low through the operating point, raised in 0.1 ns at 1 ns with the code on the trim
# pins and the VCO off; the logic waits 8 reference cycles (85 ns) before it counts. A latched ring gives no
# edge in the window, and code 127 at ss and -40 C gives about six
START_EDGE, START_RISE = 1e-9, 0.1e-9
START_STOP, START_WINDOW, START_LEAST = 40e-9, 20e-9, 4
# the trim's two ends and the logic's first trial between them
START_CODES = (0, 64, 127)
RESOLUTION = 5e6
# an edge searched from a guess steps one resolution from it, doubling up to 160 MHz, before bisecting
GUESS_STEP, GUESS_REACH, GUESS_TRIES = RESOLUTION, 160e6, 12
TOP = ROOT / "cells" / "pasquad.spice"
# nets of the top that the block-alone deck also has, given the top's wire on each
TOP_NETS = ("ph0", "ph90", "ph180", "ph270", "tap_i", "fb_pfd", "ib_ring")
NEIGHBOURS = ("bias", "phbuf", "tspc8")
BUDGET_HZ = 3.0e9
LOCK_SAVED = ("v(injp)", "v(injn)", "v(ph0)", "v(ph180)")
BUDGET_SAVED = ("i(vring)", "i(vbuffer)") + tuple(f"v(xload_{name}.pins)" for name in quadrature.ORDER)
TRIM_PAIRS = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 62, 63]
CODES = sorted({code + half for code in TRIM_PAIRS for half in (0, 64)})


def ring_frequency(t, plus, minus, start):
    """Frequency of a differential phase pair over its rising crossings after start."""
    edges = measure.differential_crossings(t, plus, minus)
    return measure.frequency(edges[edges >= start], least=4)


def started_frequency(t, plus, minus, after, least=8):
    """Frequency of a differential pair over its rising crossings at or after `after`, or None when there
    are fewer than `least` of them (the ring stays latched); refuses empty, unequal, non-finite or
    backward columns and a run that ends before `after`."""
    t, plus, minus = (np.asarray(column, float) for column in (t, plus, minus))
    if not (t.ndim == plus.ndim == minus.ndim == 1 and t.size == plus.size == minus.size):
        raise MeasurementError("waveform columns unequal")
    if t.size < 2:
        raise MeasurementError("waveform too short")
    if not np.all(np.isfinite(t) & np.isfinite(plus) & np.isfinite(minus)):
        raise MeasurementError("waveform not finite")
    if np.any(np.diff(t) < 0) or t[-1] <= t[0]:
        raise MeasurementError("time does not increase")
    if t[-1] <= after:
        raise MeasurementError(f"run ends before its window at {after * 1e9:g} ns")
    edges = measure.differential_crossings(t, plus, minus)
    edges = edges[edges >= after]
    return measure.frequency(edges, max(least, 2)) if edges.size >= least else None


class Unsettled(MeasurementError):
    """A free-running run whose frequency still moves inside its window."""


def settled_frequency(t, plus, minus, start, tolerance=SETTLED_PCT):
    """Frequency of a differential pair after start, refused unless the window's two halves agree within tolerance (%)."""
    t, plus, minus = (np.asarray(column, float) for column in (t, plus, minus))
    if not (t.size == plus.size == minus.size) or not np.all(np.isfinite(t) & np.isfinite(plus) & np.isfinite(minus)):
        raise MeasurementError("waveform columns unequal or not finite")
    if t.size < 2 or t[-1] <= start:
        raise MeasurementError(f"run ends before its window at {start * 1e9:g} ns")
    edges = measure.differential_crossings(t, plus, minus)
    edges = edges[edges >= start]
    if edges.size < 5:
        raise MeasurementError(f"{edges.size} edges after {start * 1e9:g} ns, 5 needed to judge settling")
    middle = edges.size // 2
    drift = 100 * (measure.frequency(edges[middle:]) / measure.frequency(edges[:middle + 1]) - 1)
    if abs(drift) > tolerance:
        raise Unsettled(f"frequency still moves {drift:+.3f} % across its window from {start * 1e9:g} ns")
    return measure.frequency(edges)


def divides_by_four(t, injp, injn, plus, minus, start, tolerance=0.02):
    """True when the ring's pair runs at a quarter of the injection with steady phase after start."""
    injection = measure.differential_crossings(t, injp, injn)
    output = measure.differential_crossings(t, plus, minus)
    return measure.locked(injection, output, 4, (start, t[-1]), tolerance)


def transition(t, v, low, high, rising=True):
    """Median time from low to high (rising) or high to low (falling) of a waveform's edges."""
    first, second = (low, high) if rising else (high, low)
    begins = measure.crossings(t, v, first, rising)
    ends = measure.crossings(t, v, second, rising)
    times = []
    for begin in begins:
        later = ends[ends > begin]
        if later.size:
            times.append(later[0] - begin)
    if len(times) < 3:
        raise MeasurementError("fewer than three whole edges")
    return float(np.median(times))


def edge(is_locked, inside, outside, resolution):
    """Bisect between a locked frequency and an unlocked one; returns the last locked frequency."""
    if abs(outside - inside) <= 0:
        raise MeasurementError("edge search needs two different frequencies")
    while abs(outside - inside) > resolution:
        middle = 0.5 * (inside + outside)
        if is_locked(middle):
            inside = middle
        else:
            outside = middle
    return inside


class NoEdge(MeasurementError):
    """An edge search from a guess that met no change of lock within its steps."""


def guessed_edge(is_locked, guess, direction, resolution=RESOLUTION, step=GUESS_STEP, reach=GUESS_REACH,
                 tries=GUESS_TRIES):
    """The low (direction -1) or high (+1) lock edge, bracketed from a guess and bisected to resolution.

    From a locked guess the trials step outward, and from an unlocked one inward, each step twice the
    one before up to reach, until the lock changes; the last pair is then bisected.
    """
    if resolution <= 0 or step <= 0:
        raise MeasurementError("edge search needs a positive step and resolution")
    start = is_locked(guess)
    heading = direction if start else -direction
    last, width = guess, step
    for _ in range(tries):
        trial = last + heading * width
        if is_locked(trial) != start:
            inside, outside = (last, trial) if start else (trial, last)
            return edge(is_locked, inside, outside, resolution)
        last, width = trial, min(2 * width, reach)
    raise NoEdge(f"no lock edge within {tries} steps of {guess / 1e9:.4f} GHz")


def trim_figures(frequency_at):
    """Largest adjacent step inside a half (%), slowest-to-fastest span, and the halves' overlap (% of 750 MHz).

    frequency_at maps codes to free-running frequencies; it must hold codes 0, 63,
    64 and 127 and pairs of adjacent codes. A higher code must run slower.
    """
    for code in (0, 63, 64, 127):
        if code not in frequency_at:
            raise MeasurementError(f"trim figures need code {code}")
    pairs = [(code, code + 1) for code in frequency_at if code + 1 in frequency_at and code != 63]
    if not pairs:
        raise MeasurementError("no adjacent codes to compare")
    steps = [100 * (frequency_at[low] / frequency_at[high] - 1) for low, high in pairs]
    if frequency_at[63] >= frequency_at[0] or frequency_at[127] >= frequency_at[64]:
        raise MeasurementError("trim runs backwards: a higher code is faster")
    fastest = max(frequency_at[0], frequency_at[64])
    slowest = min(frequency_at[63], frequency_at[127])
    overlap = min(frequency_at[0], frequency_at[64]) - max(frequency_at[63], frequency_at[127])
    return max(steps), fastest / slowest, 100 * overlap / TARGET_HZ


def lock_margin(lock_low, lock_high, centre=3.0e9):
    """Smaller distance of the two lock edges from centre; negative when an edge is on centre's wrong side."""
    if not lock_low < lock_high:
        raise MeasurementError("lock range is empty")
    return min(centre - lock_low, lock_high - centre)


def top_wires(text, nets=TOP_NETS):
    """The top's wire capacitors on the given nets, as cards for a deck's ground."""
    wires = {}
    for line in text.lower().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].startswith("cw_") and words[2] == "vss" and words[1] in nets:
            wires[words[1]] = words[3]
    missing = [net for net in nets if net not in wires]
    if missing:
        raise MeasurementError(f"the top has no wire on {', '.join(missing)}")
    return [f"cw_top_{net} {net} 0 {wires[net]}" for net in nets]


def centre_shift(lock_low, lock_high, free_running_hz):
    """Lock range centre against four times the free-running frequency, in %."""
    if not lock_low < lock_high:
        raise MeasurementError("lock range is empty")
    return 100 * (0.5 * (lock_low + lock_high) / (4 * free_running_hz) - 1)


class RingBench:
    """Decks around the ring divider with its buffers and loads, and what they measure."""

    def __init__(self, corner, folder=None, drawn=False, klu=False):
        """drawn: the netlist holds the ring divider alone; its neighbours come from cells/ and the top's wires are added.

        klu: transients with the KLU solver, which reads the same and runs free-running decks about a third faster.
        """
        self.corner = corner
        self.klu = klu
        self.folder = Path(folder or corner.folder)
        text = corner.netlist.read_text().lower()
        self.includes, self.wires = [], []
        if drawn:
            self.includes = [ROOT / "cells" / f"{cell}.spice" for cell in NEIGHBOURS if f".subckt {cell} " not in text]
            self.wires = top_wires(TOP.read_text())
            text += "".join(path.read_text().lower() for path in self.includes)
        for cell in ("bias", "ringdiv", "phbuf", "tspc8"):
            if f".subckt {cell} " not in text:
                raise MeasurementError(f"{corner.netlist}: no {cell}")
        self.names = numbering()
        self.free_cache = {}
        self.free_locks = {}
        self.budget_waves = {}
        self.budget_locks = {}
        self.starts = {}
        self.logic_cache = {}
        self.logic_locks = {}
        self.guard = threading.Lock()
        self.held_starts = 0
        self.extended = 0

    def deck(self, condition, code, injection=None, stop=FREE_STOP, saved=("v(ph0)", "v(ph180)"), held=False,
             released=False):
        """held: en low from reset, the fallback start; released: en low in the operating point and raised
        at START_EDGE, as the logic starts the ring; neither: a 0.35 ns en-low kick from en high."""
        temp, vdd = condition
        lines = [f"* ringdiv bench at {temp} C {vdd} V, code {code}",
                 self.corner.prelude(*self.includes, LOADS / "lanes.spice", STANDINS)]
        if condition != (self.corner.temp, self.corner.vdd):
            lines.append(f".temp {temp}")
        lines += [f"vring vring 0 {vdd}", f"vbuffer vbuffer 0 {vdd}", f"vaux vaux 0 {vdd}"]
        if held:
            lines.append(f"ven en 0 pwl(0 0 0.6n 0 0.65n {vdd})")
            stop += HELD_DELAY
        elif released:
            lines.append(f"ven en 0 pwl(0 0 {START_EDGE:g} 0 {START_EDGE + START_RISE:g} {vdd})")
        else:
            lines.append(f"ven en 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 0.6n 0 0.65n {vdd})")
        lines += [f"vtrim{bit} trim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(7)]
        if injection:
            amplitude = SWING / 2
            lines += [f"vinjp sourcep 0 sin({COMMON_MODE} {amplitude} {injection})",
                      f"vinjn sourcen 0 sin({COMMON_MODE} {-amplitude} {injection})"]
        else:
            lines += [f"vinjp sourcep 0 {COMMON_MODE}", f"vinjn sourcen 0 {COMMON_MODE}"]
        lines += [f"rsourcep sourcep injp {SOURCE_OHMS}", f"rsourcen sourcen injn {SOURCE_OHMS}"]
        lines.append("xbias vaux vmid ib_cp ib_vco ib_ring ib_ota ib_cmp vaux 0 bias")
        for pin in ("ib_cp", "ib_vco", "ib_ota", "ib_cmp"):
            lines.append(f"xuser_{pin} {pin} {pin} vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=0.5 "
                         "ad=1.16 as=1.16 pd=8.58 ps=8.58")
        lines.append("xring injp injn trim0 trim1 trim2 trim3 trim4 trim5 trim6 ib_ring en ph0 ph90 ph180 ph270 vring 0 ringdiv")
        for name, phase, partner in (("i", "ph0", "ib"), ("q", "ph90", "qb"), ("ib", "ph180", "i"), ("qb", "ph270", "q")):
            lines += [f"xbuffer_{name} {phase} clock_{name} tap_{name} first_{name} first_{partner} vbuffer 0 phbuf",
                      f"cw_first_{name} first_{name} 0 2f",
                      f"xload_{name} clock_{name} vaux 0 phase_load",
                      f"xmonitor1_{name} clock_{name} vaux 0 ringdiv_monitor_standin",
                      f"xmonitor2_{name} clock_{name} vaux 0 ringdiv_monitor_standin"]
            if name == "i":
                lines.append("xdivider tap_i fb_pfd fb_clk vaux 0 tspc8")
            else:
                lines.append(f"xtap_{name} tap_{name} vaux 0 ringdiv_tap_standin")
        # the logic's start carries the top's wires, which decide between a start and a latch
        lines += self.wires or (top_wires(TOP.read_text()) if released else [])
        if getattr(self, "klu", False):
            lines.append(".options klu")
        lines += [f".tran {LOCK_STEP if injection else FREE_STEP} {stop}",
                  ".control", spice.OP_FALLBACK, "run",
                  "wrdata {name}.txt " + " ".join(saved), ".endc", ".end"]
        return "\n".join(lines)

    def simulate(self, deck, saved, held_deck=None):
        name = f"run{next(self.names)}"
        log = spice.run(deck.replace("{name}", name), name, self.folder)
        delay = 0.0
        if "transient op started" in log.lower():
            if held_deck is None:
                raise MeasurementError(f"{name}: operating point from the transient fallback")
            name = f"run{next(self.names)}"
            log = spice.run(held_deck.replace("{name}", name), name, self.folder)
            if "transient op started" in log.lower():
                raise MeasurementError(f"{name}: operating point from the transient fallback, even in reset")
            delay = HELD_DELAY
            with self.guard:
                self.held_starts += 1
        waves = read_wrdata(self.folder / f"{name}.txt", [f"w{k}" for k in range(len(saved))])
        t = waves["w0"][0] - delay
        kept = t >= 0
        return [(t[kept], waves[f"w{k}"][1][kept]) for k in range(len(saved))]

    def free_running(self, condition, code):
        """Free-running frequency at a condition and code; a caller asking for a run in progress waits for it."""
        key = (condition, code)
        with self.guard:
            entry = self.free_locks.setdefault(key, threading.Lock())
        with entry:
            if key not in self.free_cache:
                try:
                    self.free_cache[key] = self.free_run(condition, code, FREE_STOP, FREE_START)
                except Unsettled:
                    with self.guard:
                        self.extended += 1
                    self.free_cache[key] = self.free_run(condition, code, FREE_STOP + EXTENSION,
                                                         FREE_START + EXTENSION)
        return self.free_cache[key]

    def free_run(self, condition, code, stop, start):
        saved = ("v(ph0)", "v(ph180)")
        (t, plus), (_, minus) = self.simulate(self.deck(condition, code, stop=stop, saved=saved), saved,
                                              self.deck(condition, code, stop=stop, saved=saved, held=True))
        return settled_frequency(t, plus, minus, start)

    def logic_start(self, condition, code):
        """Frequency of the ring started as the logic starts it, or None where it stays latched; run once a
        condition and code, a caller asking for a run in progress waits for it.

        There is no other start to fall back to, so an operating point from the transient fallback fails.
        """
        key = (condition, code)
        with self.guard:
            entry = self.logic_locks.setdefault(key, threading.Lock())
        with entry:
            if key not in self.logic_cache:
                saved = ("v(ph0)", "v(ph180)")
                (t, plus), (_, minus) = self.simulate(
                    self.deck(condition, code, stop=START_STOP, saved=saved, released=True), saved)
                self.logic_cache[key] = started_frequency(t, plus, minus, START_STOP - START_WINDOW, START_LEAST)
        return self.logic_cache[key]

    def lock_run(self, condition, code, injection):
        """Waves of an injected run: LOCK_SAVED, and BUDGET_SAVED after them in the budget's own run.

        The budget's run (3.0 GHz at the corner's own condition) is also a lock check, so it is run once and kept.
        """
        def run(saved):
            return self.simulate(self.deck(condition, code, injection, LOCK_STOP, saved), saved,
                                 self.deck(condition, code, injection, LOCK_STOP, saved, held=True))

        if injection != BUDGET_HZ or condition != (self.corner.temp, self.corner.vdd):
            return run(LOCK_SAVED)
        with self.guard:
            entry = self.budget_locks.setdefault(code, threading.Lock())
        with entry:
            if code not in self.budget_waves:
                self.budget_waves[code] = run(LOCK_SAVED + BUDGET_SAVED)
        return self.budget_waves[code]

    def locked(self, condition, code, injection):
        (t, injp), (_, injn), (_, plus), (_, minus) = self.lock_run(condition, code, injection)[:len(LOCK_SAVED)]
        return divides_by_four(t, injp, injn, plus, minus, LOCK_START)

    def lock_start(self, condition, code):
        """A locked injection to search the edges from: 3.0 GHz, or the ring's own centre.

        Both sides of a lock range ask for it, so the first caller runs it and the other waits.
        """
        with self.guard:
            entry = self.starts.setdefault((condition, code), [threading.Lock(), None])
        with entry[0]:
            if entry[1] is None:
                start = BUDGET_HZ
                if not self.locked(condition, code, start):
                    start = 4 * self.free_running(condition, code)
                    if not self.locked(condition, code, start):
                        raise MeasurementError(f"no lock at 3.0 GHz or at {start / 1e9:.3f} GHz")
                entry[1] = start
        return entry[1]

    def lock_edge(self, condition, code, direction, guess=None):
        """The low (direction -1) or high (+1) lock edge, bisected to RESOLUTION.

        Without a guess the search steps out from a locked start by 4 % at a time; with one it is bracketed there.
        """
        if guess is not None:
            return guessed_edge(lambda f: self.locked(condition, code, f), guess, direction)
        start = self.lock_start(condition, code)
        inside = start
        for step in range(1, 12):
            trial = start * (1 + direction * 0.04 * step)
            if not self.locked(condition, code, trial):
                return edge(lambda f: self.locked(condition, code, f), inside, trial, RESOLUTION)
            inside = trial
        raise MeasurementError("lock edge beyond 44 % of the start")

    def worst_edge(self, conditions, code, direction, half_range=None, first=None):
        """The innermost low (direction -1) or high (+1) lock edge over conditions, and each condition's own.

        Only one condition is searched in full: first where given, else the one whose ring runs fastest
        (low edge) or slowest (high edge). With a half_range each search starts from four times the
        condition's free-running frequency times (1 + half_range). Every other condition is checked at that
        edge and searched only when it does not lock there and its own range lies inward. A condition's own
        edge is None where it was not searched.
        """
        order = sorted(conditions, key=lambda condition: self.free_running(condition, code), reverse=direction < 0)
        if first is not None:
            if first not in order:
                raise MeasurementError(f"{first} is not among the hold conditions")
            order = [first] + [condition for condition in order if condition != first]

        def guess(condition):
            return None if half_range is None else 4 * self.free_running(condition, code) * (1 + half_range)

        def is_locked(condition):
            return lambda f: self.locked(condition, code, f)

        worst = self.lock_edge(order[0], code, direction, guess(order[0]))
        own = {order[0]: worst}
        others = order[1:]
        with ThreadPoolExecutor(max(1, len(others))) as pool:
            holds = dict(zip(others, pool.map(lambda condition: self.locked(condition, code, worst), others)))
        inner = min if direction > 0 else max
        for condition in others:
            own[condition] = None
            if holds[condition]:
                continue
            expected = guess(condition)
            if expected is not None:
                # its edge lies inward of the worst so far, unless its whole range lies beyond it
                if (expected - worst) * direction >= 0:
                    expected = worst - direction * GUESS_STEP
                try:
                    own[condition] = guessed_edge(is_locked(condition), expected, direction)
                    continue
                except NoEdge:
                    pass
            start = self.lock_start(condition, code)
            if (start - worst) * direction > 0:
                continue
            own[condition] = edge(is_locked(condition), start, worst, RESOLUTION)
        edges = [value for value in own.values() if value is not None]
        return inner(edges), own

    def lock_edges(self, condition, code, guesses=(None, None)):
        """Both lock edges, searched side by side, each from its guess where one is given."""
        with ThreadPoolExecutor(2) as pool:
            low, high = pool.map(lambda direction, guess: self.lock_edge(condition, code, direction, guess),
                                 (-1, 1), guesses)
        return low, high

    def search(self, condition):
        def feedback(code):
            return self.free_running(condition, code) / 8
        code, _ = calibration.search(feedback, bits=7)
        return code

    def budget_run(self, code):
        """Ring and buffer power, the samplers' edges and their worst duty error (%), locked at 3.0 GHz."""
        condition = (self.corner.temp, self.corner.vdd)
        (t, ring), (_, buffers), *samplers = self.lock_run(condition, code, BUDGET_HZ)[len(LOCK_SAVED):]
        vdd = self.corner.vdd
        pins = samplers[0][1]
        duties = {name: quadrature.duty_percent(t, wave, vdd / 2, LOCK_START)
                  for name, (_, wave) in zip(quadrature.ORDER, samplers)}
        return (average_power(t, -ring, vdd, LOCK_START, t[-1]),
                average_power(t, -buffers, vdd, LOCK_START, t[-1]) / 4,
                transition(t[t > LOCK_START], pins[t > LOCK_START], 0.1 * vdd, 0.9 * vdd, True),
                transition(t[t > LOCK_START], pins[t > LOCK_START], 0.1 * vdd, 0.9 * vdd, False),
                quadrature.duty_error_pct(duties)[0])


def trim_search(corner, folder=None):
    """The logic's ring trim at the corner, with the VCO off: the code it keeps."""
    bench = RingBench(corner, folder or Path(corner.folder) / "ring_trim")
    return bench.search((corner.temp, corner.vdd))
