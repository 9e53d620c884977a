from types import SimpleNamespace

import numpy as np
import pytest

from pasquad import quad
from pasquad.waves import MeasurementError

VDD = 1.8
RING_HZ = 750e6


def corner():
    return SimpleNamespace(vdd=VDD, prelude=lambda *paths: "* models and cells")


def instances(text):
    return [line for line in text.splitlines()
            if line and not line.startswith((".param", ".ic", "*", "tran", "wrdata"))]


def phase(t, shift_deg, duty=50.0, frequency=RING_HZ):
    """A smooth clock whose rising edge is shift_deg late and which is high for duty % of a cycle."""
    angle = 2 * np.pi * (frequency * t - shift_deg / 360) - np.pi * duty / 100
    return VDD / 2 * (1 + np.tanh((np.cos(angle) - np.cos(np.pi * duty / 100)) / 0.05))


def injection(t):
    swing = 0.4 * np.sin(2 * np.pi * 4 * RING_HZ * t)
    return 1.15 + swing, 1.15 - swing


def clocks(shifts, duties=(50, 50, 50, 50), stop=30e-9):
    t = np.linspace(0, stop, int(stop / 0.5e-12) + 1)
    pins = {name: phase(t, shift, duty) for (name, _), shift, duty in zip(quad.PHASES, shifts, duties)}
    return t, pins


def test_every_setting_expands_the_same_instances():
    first = quad.deck(corner(), (64, 4, 0.9, False), ["tran 20p 28n", "wrdata a.txt v(ph0)"])
    second = quad.deck(corner(), (29, 7, 1.04, True), ["tran 2p 26n", "wrdata b.txt v(lp)"])
    assert instances(first) == instances(second)
    assert first != second


def test_deck_sets_the_trim_and_band_bits():
    text = quad.deck(corner(), (0b1010011, 0b0110, 0.9, True), [])
    assert ".param t0=1 t1=1 t2=0 t3=0 t4=1 t5=0 t6=1 b0=0 b1=1 b2=1 b3=0 vc=0.9 vco_on=1" in text
    with pytest.raises(MeasurementError):
        quad.deck(corner(), (128, 0, 0.9, True), [])


def test_buffers_take_the_ring_nodes_in_quadrature_order():
    lines = [line for line in quad.buffer_lines() if line.startswith("xbuf_")]
    assert [line.split()[1:3] for line in lines] == [["ph0", "i"], ["ph90", "q"], ["ph180", "ib"], ["ph270", "qb"]]


def test_buffers_are_tied_to_their_complements():
    lines = [line.split() for line in quad.buffer_lines() if line.startswith("xbuf_")]
    assert [line[4:6] for line in lines] == [["first_i", "first_ib"], ["first_q", "first_qb"],
                                              ["first_ib", "first_i"], ["first_qb", "first_q"]]


def test_band_between_two_trials():
    assert quad.band_between(4, 3.0735e9, 11, 2.8817e9) == 7
    assert quad.band_between(4, 3.20e9, 11, 3.06e9) == 14
    assert quad.band_between(4, 3.30e9, 11, 3.16e9) == 15
    assert quad.band_between(4, 2.95e9, 11, 2.80e9) == 2
    assert quad.band_between(4, 2.90e9, 11, 2.75e9) == 0


def test_band_between_refuses_trials_in_the_wrong_order():
    with pytest.raises(MeasurementError):
        quad.band_between(4, 2.88e9, 11, 3.07e9)
    with pytest.raises(MeasurementError):
        quad.band_between(11, 2.88e9, 4, 3.07e9)


def test_locked_reading_of_known_phases():
    t, pins = clocks((0, 94, 180, 270), duties=(50, 50, 47.5, 50))
    reading = quad.read_locked(t, *injection(t), pins, VDD, start=5e-9)
    assert reading["frequency"] == pytest.approx(3.0e9, rel=1e-4)
    assert reading["errors"]["i-q"] == pytest.approx(4.0, abs=0.05)
    assert reading["errors"]["q-ib"] == pytest.approx(-4.0, abs=0.05)
    assert reading["duties"]["ib"] == pytest.approx(47.5, abs=0.05)
    assert reading["worst_duty"] == (pytest.approx(2.5, abs=0.05), "ib")
    assert reading["worst_spacing"][0] == pytest.approx(4.0, abs=0.05)


def test_locked_reading_of_a_short_duty_on_every_phase():
    t, pins = clocks((0, 90, 180, 270), duties=(44.6, 44.6, 44.6, 44.6))
    reading = quad.read_locked(t, *injection(t), pins, VDD, start=5e-9)
    assert reading["worst_duty"][0] == pytest.approx(5.4, abs=0.05)
    assert reading["worst_spacing"][0] == pytest.approx(0.0, abs=0.05)


def test_a_phase_that_slips_fails_the_reading():
    t, pins = clocks((0, 90, 180, 270))
    pins["qb"] = phase(t, 270, frequency=760e6)
    with pytest.raises(MeasurementError):
        quad.read_locked(t, *injection(t), pins, VDD, start=5e-9)


def test_a_ring_at_a_third_of_the_injection_fails_the_reading():
    t, pins = clocks((0, 90, 180, 270))
    injp = 1.15 + 0.4 * np.sin(2 * np.pi * 3 * RING_HZ * t)
    with pytest.raises(MeasurementError):
        quad.read_locked(t, injp, 2.3 - injp, pins, VDD, start=5e-9)


def test_a_missing_or_flat_phase_fails_the_reading():
    t, pins = clocks((0, 90, 180, 270))
    del pins["ib"]
    with pytest.raises(MeasurementError):
        quad.read_locked(t, *injection(t), pins, VDD, start=5e-9)
    t, pins = clocks((0, 90, 180, 270))
    pins["q"] = np.full_like(t, VDD)
    with pytest.raises(MeasurementError):
        quad.read_locked(t, *injection(t), pins, VDD, start=5e-9)


def test_ring_edges_pair_each_node_with_its_opposite():
    t = np.linspace(0, 20e-9, 40001)
    nodes = {node: phase(t, shift) for node, shift in (("ph0", 0), ("ph90", 92), ("ph180", 180), ("ph270", 270))}
    errors = quad.quadrature.spacing_errors_deg(quad.ring_edges(t, nodes), 2e-9)
    # a pair crosses halfway between its two nodes' edges, so ph90's 2 deg moves Q and Qb by 1 deg
    assert errors["i-q"] == pytest.approx(1.0, abs=0.05)
    assert errors["q-ib"] == pytest.approx(-1.0, abs=0.05)
    assert errors["ib-qb"] == pytest.approx(1.0, abs=0.05)
    swapped = dict(nodes, ph90=nodes["ph270"], ph270=nodes["ph90"])
    with pytest.raises(MeasurementError):
        quad.quadrature.spacing_errors_deg(quad.ring_edges(t, swapped), 2e-9)
    del nodes["ph270"]
    with pytest.raises(MeasurementError):
        quad.ring_edges(t, nodes)


THRESHOLD = 750e6


class CountedTrim(quad.QuadBench):
    """The bench's trim search on a given trim curve, counting the runs it asks for."""

    def __init__(self, curve):
        self.free = {}
        self.curve = curve
        self.runs = []

    def free_running(self, code):
        if code not in self.free:
            self.runs.append(code)
            self.free[code] = self.curve(code)
        return self.free[code]


class CountedSetting(quad.QuadBench):
    """The bench's VCO setting on tuning curves straight in vctrl, a band 26.7 MHz apart, counting the trials."""

    def __init__(self, band_hz):
        self.corner = SimpleNamespace(vdd=VDD)
        self.band_hz = band_hz
        self.runs = []

    def oscillator(self, band, vctrl, stop=quad.VCO_STOP, start=quad.VCO_START):
        self.runs.append((band, vctrl, stop))
        return self.band_hz - 26.7e6 * band + 86e6 * (vctrl - VDD / 2)


def test_band_holds_on_its_settled_trials():
    span = quad.BANDS["tt"][1]
    assert quad.band_holds(span, [2.9732e9, 2.9991e9], 1.0447)
    assert quad.band_holds(span, [2.9991e9, 2.9732e9], 1.0447)
    assert not quad.band_holds(span, [2.9700e9, 2.9960e9], 1.08)
    assert not quad.band_holds(span, [2.9980e9, 3.0240e9], 0.79)
    assert not quad.band_holds(span, [2.9732e9, 2.9991e9], 1.35)


def test_band_holds_refuses_garbled_trials():
    span = quad.BANDS["tt"][1]
    with pytest.raises(MeasurementError):
        quad.band_holds(span, [2.9732e9], 1.0447)
    with pytest.raises(MeasurementError):
        quad.band_holds(span, [2.9732e9, float("nan")], 1.0447)
    with pytest.raises(MeasurementError):
        quad.band_holds(span[::-1], [2.9732e9, 2.9991e9], 1.0447)


def test_setting_from_a_predicted_band():
    # band 6 at 2.988 GHz at vmid: its settled trials alone set it
    bench = CountedSetting(2.988e9 + 6 * 26.7e6)
    band, vctrl, slope, trials = bench.setting(quad.BANDS["tt"])
    assert band == 6
    assert len(bench.runs) == 2 and {run[2] for run in bench.runs} == {quad.SETTLED_STOP}
    assert slope == pytest.approx(86e6)
    target = quad.TARGET_HZ * quad.numerical_share(quad.VCO_STEP) / quad.numerical_share(quad.LOCK_STEP)
    assert vctrl == pytest.approx(VDD / 2 + (target - 2.988e9) / 86e6)


def test_setting_falls_back_to_the_band_trials():
    # band 6 at 2.975 GHz at vmid: the band trials pick band 5, whose settled trials follow
    bench = CountedSetting(2.975e9 + 6 * 26.7e6)
    band, vctrl, _, trials = bench.setting(quad.BANDS["tt"])
    assert band == 5 == quad.band_between(4, trials[(4, VDD / 2)], 11, trials[(11, VDD / 2)])
    assert len(bench.runs) == 6
    assert quad.vco.WINDOW[0] <= vctrl <= quad.vco.WINDOW[1]
    # band 6 at 2.988 GHz, short of a narrower span: the band trials keep it, its settled trials not run again
    bench = CountedSetting(2.988e9 + 6 * 26.7e6)
    assert bench.setting((6, (2.990e9, 3.0085e9)))[0] == 6
    assert len(bench.runs) == 4
    bench = CountedSetting(2.988e9 + 6 * 26.7e6)
    assert bench.setting()[0] == 6
    assert len(bench.runs) == 4


def test_step_trial_follows_the_trim_curve_order():
    known = {24: 760e6, 32: 735e6}
    assert quad.step_trial(known, 16, THRESHOLD) is True
    assert quad.step_trial(known, 24, THRESHOLD) is True
    assert quad.step_trial(known, 40, THRESHOLD) is False
    assert quad.step_trial(known, 28, THRESHOLD) is None
    assert quad.step_trial({}, 64, THRESHOLD) is None


def test_crossing_code_between_and_beyond_two_codes():
    # period straight in code: 1.3 ns at code 20, 1.4 ns at code 30, so 750 MHz lies at code 23.3
    known = {20: 1 / 1.3e-9, 30: 1 / 1.4e-9}
    assert quad.crossing_code(known, THRESHOLD) == pytest.approx(23.33, abs=0.01)
    assert quad.crossing_code({30: 1 / 1.4e-9, 20: 1 / 1.3e-9}, THRESHOLD) == pytest.approx(23.33, abs=0.01)
    beyond = {40: 1 / 1.5e-9, 50: 1 / 1.6e-9}
    assert quad.crossing_code(beyond, THRESHOLD) == pytest.approx(23.33, abs=0.01)
    with pytest.raises(MeasurementError):
        quad.crossing_code({20: 740e6, 30: 760e6}, THRESHOLD)


def test_crossing_code_from_one_code():
    assert quad.crossing_code({64: 600e6}, THRESHOLD) == pytest.approx(64 - 0.2 / quad.TRIM_PERIOD_STEP)
    assert quad.crossing_code({10: 800e6}, THRESHOLD) > 10
    with pytest.raises(MeasurementError):
        quad.crossing_code({}, THRESHOLD)


def test_monotonic_trim_curve():
    assert quad.monotonic({0: 850e6, 32: 740e6, 64: 610e6})
    assert not quad.monotonic({0: 850e6, 31: 740e6, 32: 745e6})


def test_trim_search_gives_the_logic_code_in_fewer_runs():
    for f0, step in ((850e6, 0.0063), (900e6, 0.011), (800e6, 0.0025), (760e6, 0.004)):
        curve = lambda code: f0 / (1 + step * code)
        expected, _ = quad.calibration.search(lambda code: curve(code) / 8, quad.TRIM_BITS)
        bench = CountedTrim(curve)
        assert bench.trim() == expected
        assert len(bench.runs) <= 4
        assert expected in bench.runs


def test_trim_search_out_of_order_falls_back_to_the_logic_trials():
    # code 22 runs faster than code 21 across the threshold: the logic's own trials decide
    curve = lambda code: 850e6 / (1 + 0.0063 * code) * (1.02 if code == 22 else 1.0)
    expected, _ = quad.calibration.search(lambda code: curve(code) / 8, quad.TRIM_BITS)
    bench = CountedTrim(curve)
    assert bench.trim(21) == expected
    assert not quad.monotonic(bench.free)
    assert {64, 32, 16, 24, 20} <= set(bench.runs)


def test_trim_search_from_a_predicted_code():
    # period 0.8 % of its own a code near 750 MHz, the threshold crossed at code 31.5
    curve = lambda code: 750e6 * 1.252 / (1 + 0.008 * code)
    expected, _ = quad.calibration.search(lambda code: curve(code) / 8, quad.TRIM_BITS)
    assert expected == 31
    for start in range(25, 38):
        bench = CountedTrim(curve)
        assert bench.trim(start) == expected
        assert bench.runs[0] == start
        assert len(bench.runs) <= (2 if start in (31, 32) else 3)
        assert {31, 32} <= set(bench.runs)


def test_corrected_vctrl_moves_along_the_slope():
    assert quad.corrected_vctrl(0.83, 2.986e9, 87e6) == pytest.approx(0.83 + 14e6 / 87e6)
    assert quad.corrected_vctrl(0.83, 3.010e9, 87e6) == pytest.approx(0.83 - 10e6 / 87e6)
    with pytest.raises(MeasurementError):
        quad.corrected_vctrl(0.83, 2.986e9, -87e6)
    with pytest.raises(MeasurementError):
        quad.corrected_vctrl(0.83, float("nan"), 87e6)
    with pytest.raises(MeasurementError):
        quad.corrected_vctrl(1.25, 2.9e9, 87e6)
