import math

import numpy as np
import pytest

from pasquad import calibration
from pasquad.plant import Controls, Filter, PhaseDetector, Plant, PlantError, pulled, readings, search_outcomes

F_REF = 93.75e6
T = 1 / F_REF


def parameters(**changes):
    values = {
        "f_ref_hz": F_REF, "ratio": 32,
        "ring_hz": [1050e6 / (1 + 0.012 * code) for code in range(64)]
        + [650e6 / (1 + 0.012 * code) for code in range(64)],
        "ring_lock_hz": 77e6, "ring_shift_hz": 0.0,
        "vco_hz": [3.2e9 - 28e6 * band for band in range(16)],
        "kvco_hz_v": 84e6, "vmid_v": 0.9, "window_v": [0.5, 1.3], "icp_a": 580e-6,
        "r1_ohm": 12e3, "c1_f": 30e-12, "c2_f": 1e-12, "r3_ohm": 1.5e3, "c3_f": 0.8e-12,
    }
    values.update(changes)
    return values


def run(plant, controls, cycles):
    return [plant.step(controls) for _ in range(cycles)]


def test_adler_locks_inside_its_range_and_pulls_outside():
    assert pulled(750e6, 800e6, 77e6) == (800e6, True)
    assert pulled(750e6, 700e6, 77e6) == (700e6, True)
    below, locked = pulled(750e6, 660e6, 77e6)
    assert not locked
    assert below == pytest.approx(660e6 + math.sqrt(90e6**2 - 77e6**2))
    above, _ = pulled(750e6, 840e6, 77e6)
    assert above == pytest.approx(840e6 - math.sqrt(90e6**2 - 77e6**2))
    assert 660e6 < below < 750e6 < above < 840e6


def test_filter_keeps_the_pumped_charge():
    network = Filter(12e3, 30e-12, 1e-12, 1.5e3, 0.8e-12)
    state = np.full(3, 0.9)
    state, integral = network.evolve(state, 1e-9, 1e-3)
    state, _ = network.evolve(state, 20e-6)
    assert state == pytest.approx(np.full(3, 0.9 + 1e-12 / 31.8e-12), abs=1e-6)
    held, integral = network.evolve(np.full(3, 0.7), 10e-9)
    assert held == pytest.approx(np.full(3, 0.7))
    assert integral == pytest.approx(np.full(3, 7e-9))


def test_filter_pump_raises_the_pump_node_first():
    network = Filter(12e3, 30e-12, 1e-12, 1.5e3, 0.8e-12)
    state, _ = network.evolve(np.zeros(3), 0.2e-9, 1e-3)
    assert state[1] > state[2] > state[0] >= 0
    state, _ = network.evolve(np.zeros(3), 0.2e-9, -1e-3)
    assert state[1] < state[2] < state[0] <= 0


def test_phase_detector_pulses_and_slips():
    detector = PhaseDetector()
    assert detector.intervals([(0.0, "ref"), (3e-9, "fb")], 10e-9) == [(0.0, 3e-9, 1), (3e-9, 10e-9, 0)]
    detector = PhaseDetector()
    pieces = detector.intervals([(2e-9, "fb"), (6e-9, "ref")], 10e-9)
    assert pieces == [(0.0, 2e-9, 0), (2e-9, 6e-9, -1), (6e-9, 10e-9, 0)]
    assert detector.slips == 0
    detector = PhaseDetector()
    detector.intervals([(1e-9, "fb"), (5e-9, "fb")], 10e-9)
    assert detector.state == -1 and detector.slips == 1
    detector = PhaseDetector()
    detector.intervals([(0.0, "ref")], 10e-9)
    detector.intervals([(0.0, "ref")], 10e-9)
    assert detector.state == 1 and detector.slips == 1


def test_free_running_ring_gives_its_code_over_eight():
    plant = Plant(parameters())
    cycles = run(plant, Controls(bias_en=1, ring_en=1, trim=0), 1000)
    edges = sum(sum(rising for _, rising in cycle.toggles) for cycle in cycles)
    assert edges == pytest.approx(1000 * 1050e6 / 8 / F_REF, abs=1)
    slow = Plant(parameters())
    cycles = run(slow, Controls(bias_en=1, ring_en=1, trim=100), 1000)
    edges = sum(sum(rising for _, rising in cycle.toggles) for cycle in cycles)
    assert edges == pytest.approx(1000 * 650e6 / (1 + 0.012 * 36) / 8 / F_REF, abs=1)


def test_ring_is_still_without_bias_or_enable():
    plant = Plant(parameters())
    assert all(not cycle.toggles for cycle in run(plant, Controls(bias_en=0, ring_en=1), 50))
    assert all(not cycle.toggles for cycle in run(plant, Controls(bias_en=1, ring_en=0), 50))


def test_feedback_follows_the_vco_in_lock_and_the_pulled_ring_outside():
    plant = Plant(parameters(ring_shift_hz=5e6))
    assert plant.feedback_hz(27, 7) == pytest.approx(3.004e9 / 32)
    assert plant.feedback_hz(27, 7, vco_en=False) == pytest.approx(1050e6 / (1 + 0.012 * 27) / 8)
    far = plant.feedback_hz(27, 15)
    free = 1050e6 / (1 + 0.012 * 27) + 5e6
    assert far * 8 == pytest.approx(pulled(free, 2.78e9 / 4, 77e6)[0])
    assert 2.78e9 / 32 < far < free / 8


def test_loop_settles_at_the_vctrl_that_gives_3_ghz():
    plant = Plant(parameters())
    run(plant, Controls(1, 1, 1, 0, 1, band=7, trim=27), 20)
    plant.set_phase(0.95)
    cycles = run(plant, Controls(1, 1, 1, 1, 0, band=7, trim=27), 800)
    assert max(abs(cycle.phase_error_s) for cycle in cycles[-200:]) < 5e-12
    assert cycles[-1].vctrl_v == pytest.approx(0.9 + (3e9 - 3.004e9) / 84e6, abs=1e-3)
    assert cycles[-1].vco_hz == pytest.approx(3e9, rel=1e-6)
    assert cycles[-1].slip_count == 1 and cycles[-1].cycle_slips == 0


def test_force_holds_vctrl_at_vmid():
    plant = Plant(parameters())
    cycles = run(plant, Controls(1, 1, 1, 1, 1, band=3, trim=27), 100)
    assert all(cycle.vctrl_v == pytest.approx(0.9) for cycle in cycles)
    assert all(cycle.slip_count == 0 and cycle.cycle_slips == 0 for cycle in cycles)


def test_a_vco_held_fast_gains_edges_and_one_held_slow_loses_them():
    for offset, sign in ((30e6, 1), (-30e6, -1)):
        plant = Plant(parameters())
        plant.window_v = [0.9, 0.9]
        plant.vco_offset_hz = offset
        cycles = run(plant, Controls(1, 1, 1, 1, 0, band=7, trim=27), 1000)
        expected = 1000 * (cycles[-1].vco_hz - 3e9) / 3e9
        assert abs(expected) > 5
        assert cycles[-1].slip_count == pytest.approx(expected, abs=1.5)
        assert sign * cycles[-1].slip_count > 0
        assert cycles[-1].cycle_slips >= abs(expected) - 2


def test_search_outcomes_match_the_rule_away_from_thresholds():
    bank = [3.2073, 3.1748, 3.1417, 3.1111, 3.0783, 3.0495, 3.0201, 2.9928,
            2.9623, 2.9365, 2.9102, 2.8857, 2.8596, 2.8363, 2.8125, 2.7902]
    assert search_outcomes(lambda c: bank[c] * 1e9 / 32, "band", F_REF) == {(7, None)}
    swapped = bank[:6] + [3.0020, 2.9710] + bank[8:]
    assert search_outcomes(lambda c: swapped[c] * 1e9 / 32, "band", F_REF) == {(6, None)}
    ring = lambda code: 1.2e9 / (1 + 0.015 * code) / 8
    assert search_outcomes(ring, "trim", F_REF) == {(calibration.search(ring, 7)[0], None)}
    with pytest.raises(PlantError):
        search_outcomes(ring, "ring", F_REF)


def test_search_outcomes_hold_both_readings_near_a_threshold():
    # band 3 counts 127.4 at W = 128: read as 128 it is kept, read as 127 band 2 is, and
    # then bands 2 and 3 can tie at W = 256 (257.4 and 254.8), which the faster one wins
    bank = [3e9 * (1 - 0.6 / 128) + 30e6 * (3 - band) for band in range(16)]
    assert search_outcomes(lambda c: bank[c] / 32, "band", F_REF) == {(2, None), (3, None)}
    bank[2] = 3.03e9
    assert search_outcomes(lambda c: bank[c] / 32, "band", F_REF) == {(3, None)}


def test_an_end_band_fails_past_the_pump_reach_at_either_end():
    for offset, accepted in ((8e6, True), (35e6, False), (45e6, False)):
        slow = [3e9 - offset - 30e6 * band for band in range(16)]
        fast = [3e9 + offset + 30e6 * (15 - band) for band in range(16)]
        expected = None if accepted else "band out of reach"
        assert search_outcomes(lambda c: slow[c] / 32, "band", F_REF) == {(0, expected)}
        assert search_outcomes(lambda c: fast[c] / 32, "band", F_REF) == {(15, expected)}


def test_a_still_code_reads_zero_and_counts_as_too_slow():
    assert readings(0.0, 128, F_REF) == (0,)
    assert readings(F_REF * 1.004, 128, F_REF) == (128, 129)
    stalled = lambda code: 0.0 if code >= 64 else 1.2e9 / (1 + 0.015 * code) / 8
    outcomes = search_outcomes(stalled, "trim", F_REF)
    assert outcomes == {(calibration.search(stalled, 7)[0], None)}
    assert all(code < 64 for code, _ in outcomes)
    assert search_outcomes(lambda code: 0.0, "trim", F_REF) == {(0, "feedback still")}


def test_bands_that_count_alike_are_a_dead_vco():
    outcomes = search_outcomes(lambda band: 750e6 / 8, "band", F_REF)
    assert outcomes and all(why == "no injection" for _, why in outcomes)
    plant = Plant(parameters())
    plant.injection = False
    free = 1050e6 / (1 + 0.012 * 27) / 8
    assert plant.feedback_hz(27, 3) == pytest.approx(free) == plant.feedback_hz(27, 12)
    plant.injection = True
    assert plant.feedback_hz(27, 7) == pytest.approx(3.004e9 / 32)


def test_a_pump_at_its_window_edge_gives_no_charge_outward():
    plant = Plant(parameters())
    plant.state[:] = 0.95
    plant.window_v = [0.5, 0.95]
    # band 7 runs at 3.0082 GHz at 0.95 V: 14.2 MHz lower leaves it 0.2 % slow
    plant.vco_offset_hz = -14.2e6
    cycles = run(plant, Controls(1, 1, 1, 1, 0, band=7, trim=27), 1500)
    assert max(plant.state) == pytest.approx(0.95, abs=1e-4)
    assert cycles[-1].vco_hz == pytest.approx(2.994e9, rel=1e-6)
    assert cycles[-1].slip_count <= -2


def test_parameters_that_cannot_make_a_plant_are_refused():
    with pytest.raises(PlantError):
        Plant({key: value for key, value in parameters().items() if key != "icp_a"})
    with pytest.raises(PlantError):
        Plant(parameters(vco_hz=[3e9] * 15))
    with pytest.raises(PlantError):
        Plant(parameters(c1_f=-1e-12))
    with pytest.raises(PlantError):
        Plant(parameters(ratio=16))
    with pytest.raises(PlantError):
        Plant(parameters(vmid_v=1.5))
    with pytest.raises(PlantError):
        Plant(parameters(ring_hz=[float("nan")] * 128))
    with pytest.raises(PlantError):
        Plant(dict(parameters(), extra=1))
