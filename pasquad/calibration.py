"""The logic's frequency counts and code searches, for benches that stand in for the logic."""

import math
from dataclasses import dataclass

from pasquad.waves import MeasurementError

REF_HZ = 93.75e6
DIVIDE = 32
STEP_WINDOW = 128
FINAL_WINDOW = 256
BAND_FINAL_WINDOW = 256
TRIM_RANGE_COUNTS = 18
BAND_REACH_COUNTS = 1
DEAD_VCO_COUNTS = 2


def count(feedback_hz, window, ref_hz=REF_HZ):
    """Feedback edges in `window` reference cycles, as the Gray counter reads them."""
    if feedback_hz < 0 or window < 1:
        raise MeasurementError(f"no count for {feedback_hz:g} Hz over {window} cycles")
    return math.floor(window * feedback_hz / ref_hz)


@dataclass
class Decision:
    """The end of a search: the chosen code, the code kept by the binary steps, and the final counts."""

    code: int
    kept: int
    counts: dict


def decide(counts_of, bits, window=STEP_WINDOW, final_window=FINAL_WINDOW):
    """The search on counts, counts_of(code, window) giving each reading.

    A bit is kept while the trial code counts at least the window, so a stalled
    code (no edge) reads as too slow and the search goes on among faster codes.
    The kept code and its neighbour are counted again at final_window and the
    one nearer the target at the middle of its count, |2 count + 1 - 2
    final_window|, is chosen, the faster code on a tie.
    """
    top = (1 << bits) - 1
    kept = 0
    for bit in reversed(range(bits)):
        trial = kept | (1 << bit)
        if counts_of(trial, window) >= window:
            kept = trial
    neighbour = kept + 1 if kept < top else kept - 1
    counts = {kept: counts_of(kept, final_window), neighbour: counts_of(neighbour, final_window)}
    code = min(counts, key=lambda c: (distance(counts[c], final_window), c))
    return Decision(code, kept, counts)


def search(feedback_hz_at, bits, window=STEP_WINDOW, final_window=FINAL_WINDOW):
    """Binary search of a code whose higher values run slower, then the nearest-code decision.

    feedback_hz_at(code) gives the feedback frequency at that code; each count
    truncates. Returns the chosen code and the final counts of the kept code
    and its neighbour.
    """
    decision = decide(lambda code, w: count(feedback_hz_at(code), w), bits, window, final_window)
    return decision.code, decision.counts


def distance(count_read, window):
    """Twice the distance from the target of the middle of a count's one-edge interval."""
    return abs(2 * count_read + 1 - 2 * window)


def far_band(code, bits=4):
    """The band two steps slower than the chosen one, or two faster at the slow end."""
    top = (1 << bits) - 1
    return code + 2 if code + 2 <= top else code - 2


def trim_failure(decision, bits=7, final_window=FINAL_WINDOW):
    """Why the trim search fails, or None: the kept code still, or an end code beyond the ring's lock."""
    if decision.counts[decision.kept] == 0:
        return "feedback still"
    at_end = decision.code in (0, (1 << bits) - 1)
    if at_end and distance(decision.counts[decision.code], final_window) > 2 * TRIM_RANGE_COUNTS + 1:
        return "trim out of reach"
    return None


def band_end_failure(decision, bits=4, final_window=BAND_FINAL_WINDOW):
    """Why the band search fails before the far band is counted, or None.

    A count reads within one edge of the true one, so an end band accepted at
    BAND_REACH_COUNTS from the target lies within the pump's reach.
    """
    if decision.counts[decision.kept] == 0:
        return "feedback still"
    at_end = decision.code in (0, (1 << bits) - 1)
    if at_end and abs(decision.counts[decision.code] - final_window) > BAND_REACH_COUNTS:
        return "band out of reach"
    return None


def vco_dead(chosen_count, far_count):
    """The chosen band and the band two steps away count alike: the ring runs free of the VCO."""
    return abs(chosen_count - far_count) < DEAD_VCO_COUNTS


def count_hz(window, divide=DIVIDE, ref_hz=REF_HZ):
    """One count at `window`, as a frequency at the divider's input."""
    if window < 1 or divide < 1:
        raise MeasurementError(f"no count over {window} cycles at divide {divide}")
    return divide * ref_hz / window


def worst_residual(chosen_hz, neighbour_hz, target_hz, window=BAND_FINAL_WINDOW, divide=DIVIDE):
    """Largest distance from the target that the nearest-code decision can leave (Hz at the divider's input).

    Counts truncate, so either code can win while the two lie within one count
    of equidistant: the bound is half the step between the two judged codes plus
    one count. When the target lies beyond both (an end of the range), the
    chosen code's own distance stands in for the half step.
    """
    if min(chosen_hz, neighbour_hz) <= target_hz <= max(chosen_hz, neighbour_hz):
        distance = abs(chosen_hz - neighbour_hz) / 2
    else:
        distance = abs(chosen_hz - target_hz)
    return distance + count_hz(window, divide)


def search_cycles(bits, window=STEP_WINDOW, final_window=FINAL_WINDOW, far=False):
    """Reference cycles of one search's counts: one for each bit, the two final ones and the far band's."""
    return bits * window + (3 if far else 2) * final_window
