"""The logic's frequency counts and code searches, for benches that stand in for the logic."""

import math

from pasquad.waves import MeasurementError

REF_HZ = 93.75e6


def count(feedback_hz, window, ref_hz=REF_HZ):
    """Feedback edges in `window` reference cycles, as the Gray counter reads them."""
    if feedback_hz < 0 or window < 1:
        raise MeasurementError(f"no count for {feedback_hz:g} Hz over {window} cycles")
    return math.floor(window * feedback_hz / ref_hz)


def search(feedback_hz_at, bits, window=128, final_window=256):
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
