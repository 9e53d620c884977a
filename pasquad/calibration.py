"""The logic's frequency counts and code searches, for benches that stand in for the logic."""

import math

from pasquad.waves import MeasurementError

REF_HZ = 93.75e6
DIVIDE = 32
STEP_WINDOW = 128
FINAL_WINDOW = 256
BAND_FINAL_WINDOW = 256


def count(feedback_hz, window, ref_hz=REF_HZ):
    """Feedback edges in `window` reference cycles, as the Gray counter reads them."""
    if feedback_hz < 0 or window < 1:
        raise MeasurementError(f"no count for {feedback_hz:g} Hz over {window} cycles")
    return math.floor(window * feedback_hz / ref_hz)


def search(feedback_hz_at, bits, window=STEP_WINDOW, final_window=FINAL_WINDOW):
    """Binary search of a code whose higher values run slower, then the nearest-code decision.

    feedback_hz_at(code) gives the feedback frequency at that code. A bit is kept
    while the trial code runs at or above the target (count >= window), so the
    kept code is the slowest one not below the target and the next code is below
    it. Both are counted again at final_window. A count truncates up to one
    edge, so each is judged by its distance from the target at the middle of its
    count, |2 count + 1 - 2 final_window|; the faster code wins a tie.
    """
    top = (1 << bits) - 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if count(feedback_hz_at(trial), window) >= window:
            code = trial
    neighbour = code + 1 if code < top else code - 1
    counts = {c: count(feedback_hz_at(c), final_window) for c in (code, neighbour)}
    best = min(counts, key=lambda c: (abs(2 * counts[c] + 1 - 2 * final_window), c))
    return best, counts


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


def search_cycles(bits, window=STEP_WINDOW, final_window=FINAL_WINDOW):
    """Reference cycles of one search: a count for each bit, then the two final counts."""
    return bits * window + 2 * final_window
