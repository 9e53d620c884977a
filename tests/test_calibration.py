import pytest

from pasquad import calibration
from pasquad.calibration import REF_HZ
from pasquad.waves import MeasurementError


def linear_trim(fast_hz, step):
    return lambda code: fast_hz / (1 + step * code) / 8


def test_count_of_an_exact_fb():
    assert calibration.count(REF_HZ, 128) == 128
    assert calibration.count(REF_HZ * 0.99, 128) == 126
    with pytest.raises(MeasurementError):
        calibration.count(-1.0, 128)


def test_search_lands_next_to_the_target():
    ring = linear_trim(1.2e9, 0.015)
    code, counts = calibration.search(ring, 6)
    best = min(range(64), key=lambda c: abs(ring(c) - REF_HZ))
    assert code == best


def test_search_keeps_code_zero_when_every_code_is_slow():
    code, _ = calibration.search(linear_trim(0.7e9, 0.015), 6)
    assert code == 0


def test_search_keeps_the_top_code_when_every_code_is_fast():
    code, _ = calibration.search(linear_trim(3.0e9, 0.015), 6)
    assert code == 63


def test_search_direction_is_not_swapped():
    ring = linear_trim(1.2e9, 0.015)
    code, _ = calibration.search(ring, 6)
    assert ring(code) == pytest.approx(REF_HZ, rel=0.01)
    assert abs(ring(code) - REF_HZ) <= abs(ring(63 - code) - REF_HZ)


def test_a_band_just_above_the_target_loses_to_a_nearer_one_below():
    at_vmid = [3.2073, 3.1748, 3.1417, 3.1111, 3.0783, 3.0495, 3.0201, 2.9928,
               2.9623, 2.9365, 2.9102, 2.8857, 2.8596, 2.8363, 2.8125, 2.7902]
    code, counts = calibration.search(lambda c: at_vmid[c] * 1e9 / 32, 4)
    assert code == 7
    assert sorted(counts) == [6, 7]


def test_a_band_just_below_the_target_wins_over_one_far_above():
    at_vmid = [3.2073, 3.1748, 3.1417, 3.1111, 3.0783, 3.0495, 3.0290, 2.9980,
               2.9623, 2.9365, 2.9102, 2.8857, 2.8596, 2.8363, 2.8125, 2.7902]
    code, _ = calibration.search(lambda c: at_vmid[c] * 1e9 / 32, 4)
    assert code == 7
    reversed_bank = at_vmid[:6] + [3.0020, 2.9710] + at_vmid[8:]
    code, _ = calibration.search(lambda c: reversed_bank[c] * 1e9 / 32, 4)
    assert code == 6


def test_one_count_at_the_divider_input():
    assert calibration.count_hz(256) == pytest.approx(11.71875e6)
    assert calibration.count_hz(512) == pytest.approx(5.859375e6)
    with pytest.raises(MeasurementError):
        calibration.count_hz(0)


def test_worst_residual_is_half_the_judged_step_and_a_count():
    count = calibration.count_hz(256)
    for chosen, neighbour in ((3.010e9, 2.978e9), (2.978e9, 3.010e9)):
        assert calibration.worst_residual(chosen, neighbour, 3.0e9, 256) == pytest.approx(16e6 + count)
    assert calibration.worst_residual(3.010e9, 2.978e9, 3.0e9, 512) == pytest.approx(16e6 + count / 2)


def test_worst_residual_past_the_end_of_the_range():
    count = calibration.count_hz(256)
    assert calibration.worst_residual(2.95e9, 2.98e9, 3.0e9, 256) == pytest.approx(50e6 + count)
    assert calibration.worst_residual(3.08e9, 3.05e9, 3.0e9, 256) == pytest.approx(80e6 + count)


def test_search_cycles_of_the_band_and_the_trim():
    assert calibration.search_cycles(4, 128, calibration.BAND_FINAL_WINDOW) == 512 + 2 * calibration.BAND_FINAL_WINDOW
    assert calibration.search_cycles(4, 128, 256, far=True) == 1280
    assert calibration.search_cycles(7) == 1408


def test_a_still_trial_reads_as_too_slow():
    fast_half = linear_trim(1.2e9, 0.015)
    stalled = lambda code: 0.0 if code >= 64 else fast_half(code)
    code, counts = calibration.search(stalled, 7)
    assert code == calibration.search(fast_half, 6)[0]
    assert min(counts.values()) > 0
    decision = calibration.decide(lambda code, w: calibration.count(stalled(code), w), 7)
    assert calibration.trim_failure(decision) is None


def test_only_a_still_kept_code_fails():
    decision = calibration.decide(lambda code, w: 0, 7)
    assert (decision.code, decision.kept) == (0, 0)
    assert calibration.trim_failure(decision) == "feedback still"
    assert calibration.band_end_failure(calibration.decide(lambda code, w: 0, 4)) == "feedback still"


def test_an_end_trim_fails_beyond_the_ring_lock():
    # 2 * 18 + 1 = 37 half counts from the target
    inside = calibration.Decision(0, 0, {0: 237, 1: 235})
    outside = calibration.Decision(0, 0, {0: 236, 1: 234})
    assert calibration.trim_failure(inside) is None
    assert calibration.trim_failure(outside) == "trim out of reach"
    assert calibration.trim_failure(calibration.Decision(127, 127, {127: 274, 126: 276})) is None
    assert calibration.trim_failure(calibration.Decision(127, 127, {127: 275, 126: 277})) == "trim out of reach"
    middle = calibration.Decision(60, 60, {60: 200, 61: 199})
    assert calibration.trim_failure(middle) is None


def test_an_end_band_fails_past_the_pump_reach_less_a_count():
    for count, failure in ((257, None), (255, None), (258, "band out of reach"), (254, "band out of reach")):
        for end, other in ((0, 1), (15, 14)):
            decision = calibration.Decision(end, end, {end: count, other: 300})
            assert calibration.band_end_failure(decision) == failure
    assert calibration.band_end_failure(calibration.Decision(7, 7, {7: 250, 8: 240})) is None


def test_bands_two_apart_must_count_apart():
    for chosen, far, dead in ((256, 256, True), (256, 255, True), (255, 256, True),
                              (256, 254, False), (252, 256, False), (256, 252, False)):
        assert calibration.vco_dead(chosen, far) is dead
    # a live VCO: 46 MHz between the two bands is 3.9 counts at W = 256
    assert 2 * 23e6 / calibration.count_hz(256) == pytest.approx(3.93, abs=0.01)
    assert [calibration.far_band(code) for code in (0, 7, 13, 14, 15)] == [2, 9, 15, 12, 13]
