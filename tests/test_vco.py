import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from pasquad import calibration, vco
from pasquad.waves import MeasurementError


def tank(frequency, peak, stop=16e-9, settle=0.0, points=50):
    t = np.linspace(0, stop, int(stop * frequency * points) + 1)
    envelope = peak * (1 - np.exp(-t / settle)) if settle else peak
    half = envelope / 2 * np.sin(2 * np.pi * frequency * t)
    return t, 0.9 + half, 0.9 - half


def test_oscillation_reads_frequency_and_differential_peak():
    t, plus, minus = tank(3.0e9, 1.2)
    frequency, swing = vco.oscillation(t, plus, minus)
    assert frequency == pytest.approx(3.0e9, rel=1e-4)
    assert swing == pytest.approx(1.2, rel=0.01)


def test_oscillation_sign_of_the_pair_does_not_halve_or_double():
    t, plus, minus = tank(2.5e9, 0.8)
    assert vco.oscillation(t, minus, plus)[1] == pytest.approx(0.8, rel=0.01)
    assert vco.oscillation(t, plus, minus)[0] == pytest.approx(vco.oscillation(t, minus, plus)[0], rel=1e-4)


def test_oscillation_fails_on_a_dead_tank_and_a_growing_one():
    t = np.linspace(0, 16e-9, 3000)
    with pytest.raises(MeasurementError):
        vco.oscillation(t, 0.9 + 1e-4 * np.sin(2 * np.pi * 3e9 * t), np.full_like(t, 0.9))
    t, plus, minus = tank(3.0e9, 1.0, settle=8e-9)
    with pytest.raises(MeasurementError):
        vco.oscillation(t, plus, minus)


def test_oscillation_fails_when_the_wave_ends_early():
    t, plus, minus = tank(3.0e9, 1.0, stop=5e-9)
    with pytest.raises(MeasurementError):
        vco.oscillation(t, plus, minus)


def admittance(gm, loss, capacitance=1.4e-12, inductance=2e-9):
    frequency = np.linspace(2.2e9, 3.8e9, 321)
    omega = 2 * np.pi * frequency
    return frequency, np.full_like(frequency, loss - gm / 2), omega * capacitance - 1 / (omega * inductance)


def test_gm_margin_of_a_known_tank():
    frequency, conductance, susceptance = admittance(gm=0.02, loss=0.004)
    assert vco.gm_margin(frequency, conductance, susceptance, [0.02, 0.02]) == pytest.approx(2.5, rel=1e-6)
    frequency, conductance, susceptance = admittance(gm=0.01, loss=0.004)
    assert vco.gm_margin(frequency, conductance, susceptance, [0.01, 0.01]) == pytest.approx(1.25, rel=1e-6)


def test_gm_margin_needs_one_resonance_and_a_lossy_tank():
    frequency, conductance, susceptance = admittance(gm=0.02, loss=0.004, capacitance=0.1e-12)
    with pytest.raises(MeasurementError):
        vco.gm_margin(frequency, conductance, susceptance, [0.02, 0.02])
    frequency, conductance, susceptance = admittance(gm=0.02, loss=0.004)
    with pytest.raises(MeasurementError):
        vco.gm_margin(frequency, conductance - 0.01, susceptance, [0.02, 0.02])


def bands(step=30e6, width=70e6, top=3.25e9):
    low = {code: top - width - step * code for code in range(16)}
    high = {code: top - step * code for code in range(16)}
    return low, high


def test_band_ranges_of_even_bands():
    low, high = bands()
    fmin, fmax, overlap = vco.band_ranges(low, high)
    assert fmin == pytest.approx(3.25e9 - 70e6 - 15 * 30e6)
    assert fmax == pytest.approx(3.25e9)
    assert overlap == pytest.approx(40e6)


def test_band_ranges_finds_the_least_overlap_wherever_it_sits():
    for code in (2, 13):
        low, high = bands()
        high[code + 1] -= 45e6
        low[code + 1] -= 45e6
        assert vco.band_ranges(low, high)[2] == pytest.approx(-5e6)


def test_band_ranges_overlap_does_not_depend_on_the_sign_of_the_gain():
    low, high = bands()
    assert vco.band_ranges(high, low)[2] == pytest.approx(vco.band_ranges(low, high)[2])
    assert vco.band_ranges(high, low)[:2] == (high[15], low[0])


def test_band_ranges_needs_every_band():
    low, high = bands()
    del low[7]
    with pytest.raises(MeasurementError):
        vco.band_ranges(low, high)


def test_nearest_band():
    assert vco.nearest_band({0: 3.2e9, 1: 3.01e9, 2: 2.98e9}) == 1
    assert vco.nearest_band({0: 3.2e9, 1: 3.03e9, 2: 2.99e9}) == 2
    with pytest.raises(MeasurementError):
        vco.nearest_band({})


def test_slopes_in_either_order_and_sign():
    volts = [0.55, 0.65, 0.75, 0.85]
    rising = [3.0e9, 3.008e9, 3.017e9, 3.025e9]
    gains = vco.slopes(volts, rising)
    assert gains / 1e6 == pytest.approx([80, 90, 80])
    assert vco.slopes(volts[::-1], rising[::-1]) / 1e6 == pytest.approx([80, 90, 80])
    assert vco.slopes(volts, rising[::-1]).max() < 0
    with pytest.raises(MeasurementError):
        vco.slopes([0.5, 0.5, 0.6], rising[:3])


def test_kvco_points_cover_both_ends():
    points = vco.kvco_points(0.9)
    assert points[0] == pytest.approx(0.55) and points[-1] == pytest.approx(1.25)
    assert len(points) == 8
    with pytest.raises(MeasurementError):
        vco.kvco_points(0.9, half=0.33)


def test_bits_are_lsb_first():
    assert vco.bits(1) == [1, 0, 0, 0]
    assert vco.bits(8) == [0, 0, 0, 1]
    with pytest.raises(MeasurementError):
        vco.bits(16)


CELL = """.subckt vco a b vdd vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 $ pair
xm2 vdd mid a vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=5
.ends vco
"""


def test_stress_finds_the_worst_pair_of_terminals():
    ports, rows = vco.devices(CELL)
    assert ports == ["a", "b", "vdd", "vss"] and [row[0] for row in rows] == ["xm1", "xm2"]
    name_of = vco.nets(ports, ["lp", "lm", "vdd_vco", "0"])
    waves = {"lp": np.array([0.2, 1.7]), "lm": np.array([1.9, 0.1]), "vdd_vco": np.array([1.8, 1.8]),
             "xvco.mid": np.array([0.5, 0.5])}
    assert vco.stress(waves, rows, name_of) == (pytest.approx(1.9), "xm1", "gs")
    waves["xvco.mid"] = np.array([-0.3, -0.3])
    assert vco.stress(waves, rows, name_of) == (pytest.approx(2.1), "xm2", "gd")


def test_stress_fails_on_a_missing_net():
    ports, rows = vco.devices(CELL)
    with pytest.raises(MeasurementError):
        vco.stress({"lp": np.zeros(2)}, rows, vco.nets(ports, ["lp", "lm", "vdd_vco", "0"]))
    with pytest.raises(MeasurementError):
        vco.devices(CELL, cell="ringdiv")


def test_read_point_and_margin_fail_on_missing_or_garbled_files(tmp_path):
    point = vco.Point(3, 0.9)
    with pytest.raises(MeasurementError):
        vco.read_point(tmp_path, point, 1.8)
    (tmp_path / f"{point.name}.ac").write_text("1 2 x\n")
    with pytest.raises(MeasurementError):
        vco.read_margin(tmp_path, point, f"{point.name}_gm1 = 0.02\n{point.name}_gm2 = 0.02\n")
    with pytest.raises(MeasurementError):
        vco.read_margin(tmp_path, point, "")


def test_read_point_from_a_written_wave(tmp_path):
    point = vco.Point(0, 1.3)
    t, plus, minus = tank(3.1e9, 1.1)
    supply = np.full_like(t, -5.5e-3)
    np.savetxt(tmp_path / f"{point.name}.txt", np.column_stack([t, plus, t, minus, t, supply]))
    result = vco.read_point(tmp_path, point, 1.8)
    assert result["frequency"] == pytest.approx(3.1e9, rel=1e-4)
    assert result["swing"] == pytest.approx(1.1, rel=0.01)
    assert result["current"] == pytest.approx(5.5e-3, rel=1e-6)


def test_hold_pairs_at_each_corner():
    assert vco.hold_pairs(85, 1.71) == [((85, 1.71), (-40, 1.71)), ((85, 1.71), (-40, 1.89))]
    assert vco.hold_pairs(-40, 1.89) == [((-40, 1.89), (85, 1.89)), ((-40, 1.89), (85, 1.71))]
    assert vco.hold_pairs(27, 1.8) == [((-40, 1.8), (85, 1.8)), ((-40, 1.89), (85, 1.71))]


def test_control_for_inside_and_past_the_curve():
    volts = [0.3, 0.7, 1.1, 1.5]
    rising = [2.95e9, 2.98e9, 3.02e9, 3.05e9]
    assert vco.control_for(volts, rising, 3.0e9) == pytest.approx(0.9)
    assert vco.control_for(volts[::-1], rising[::-1], 3.0e9) == pytest.approx(0.9)
    assert vco.control_for(volts, rising, 2.935e9) == pytest.approx(0.1)
    assert vco.control_for(volts, rising, 3.065e9) == pytest.approx(1.7)


def test_control_for_fails_on_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        vco.control_for([0.3, 0.7, 1.1], [3.0e9, 2.99e9, 2.98e9], 2.99e9)
    with pytest.raises(MeasurementError):
        vco.control_for([0.3], [3.0e9], 3.0e9)
    with pytest.raises(MeasurementError):
        vco.control_for([0.3, 0.7], [3.0e9, float("nan")], 3.0e9)


def test_hold_a_fast_band_needs_less_control():
    volts = [0.3, 0.7, 1.1, 1.5]
    curve = [2.95e9, 2.99e9, 3.03e9, 3.07e9]
    low, high = vco.hold(3.01e9, 20e6, volts, curve)
    assert low == pytest.approx(0.7) and high == pytest.approx(1.1)
    drifted = [f + 10e6 for f in curve]
    low, high = vco.hold(3.01e9, 20e6, volts, drifted)
    assert low == pytest.approx(0.6) and high == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        vco.hold(3.01e9, -1.0, volts, curve)


def test_condition_name():
    assert vco.condition_name((-40, 1.89)) == "m40c_1890mv"
    assert vco.condition_name((85, 1.71)) == "p85c_1710mv"


def test_read_point_up_to_a_stop(tmp_path):
    point = vco.Point(15, 0.5)
    t, plus, minus = tank(2.7e9, 1.0, stop=30e-9)
    slower = t > 16e-9
    t[slower] = 16e-9 + (t[slower] - 16e-9) * 1.1
    supply = np.where(slower, -9e-3, -4.5e-3)
    np.savetxt(tmp_path / f"{point.name}.txt", np.column_stack([t, plus, t, minus, t, supply]))
    short = vco.read_point(tmp_path, point, 1.8, stop=16e-9)
    assert short["frequency"] == pytest.approx(2.7e9, rel=1e-4)
    assert short["current"] == pytest.approx(4.5e-3, rel=1e-6)
    assert vco.read_point(tmp_path, point, 1.8)["frequency"] < 2.6e9
    with pytest.raises(MeasurementError):
        vco.read_point(tmp_path, point, 1.8, stop=8e-9)


def test_deck_carries_options_only_when_asked(tmp_path):
    points = [vco.Point(6, 0.9)]
    assert ".options klu" in vco.deck("* kit", points, "", tmp_path, options="klu").splitlines()
    assert not any(line.startswith(".options") for line in vco.deck("* kit", points, "", tmp_path).splitlines())


def falling(top, steps):
    table = {0: top}
    for code, step in enumerate(steps, start=1):
        table[code] = table[code - 1] - step
    return table


def searched(table, guess):
    asked = []

    def simulate(codes):
        asked.append(list(codes))
        return {code: table[code] for code in codes}

    return vco.band_search(simulate, guess), asked


def logic(table):
    code, counts = calibration.search(lambda c: table[c] / calibration.DIVIDE, vco.BITS,
                                      final_window=calibration.BAND_FINAL_WINDOW)
    return code, next(c for c in counts if c != code)


def test_band_search_chooses_as_the_logic_from_any_guess():
    rng = np.random.default_rng(7)
    for _ in range(300):
        table = falling(rng.uniform(2.75e9, 3.45e9), rng.uniform(12e6, 45e6, vco.TOP_CODE))
        for guess in (-1, 0, 5, 8, 14, 15):
            (band, neighbour, known), _ = searched(table, guess)
            assert (band, neighbour) == logic(table)
            assert all(known[c] == table[c] for c in known)


def test_band_search_simulates_the_bracket_and_walks_one_code_a_round():
    table = falling(3.2e9, [30e6] * vco.TOP_CODE)
    (band, neighbour, known), asked = searched(table, 6)
    assert table[6] >= 3.0e9 > table[7]
    assert (band, neighbour) == (7, 6) and asked == [[6, 7]]
    (band, neighbour, known), asked = searched(table, 3)
    assert (band, neighbour) == (7, 6) and asked == [[3, 4], [5], [6], [7]]
    (band, _, _), asked = searched(table, 10)
    assert band == 7 and asked == [[10, 11], [9], [8], [7], [6]]


def test_band_search_at_both_ends():
    fast = falling(3.9e9, [30e6] * vco.TOP_CODE)
    (band, neighbour, _), _ = searched(fast, 13)
    assert (band, neighbour) == (15, 14) == logic(fast)
    slow = falling(2.9e9, [30e6] * vco.TOP_CODE)
    (band, neighbour, _), _ = searched(slow, 2)
    assert (band, neighbour) == (0, 1) == logic(slow)


def test_band_search_fails_on_a_table_that_does_not_fall_or_a_short_answer():
    table = falling(3.2e9, [30e6] * vco.TOP_CODE)
    table[7] = table[6] + 1e6
    with pytest.raises(MeasurementError):
        searched(table, 6)
    with pytest.raises(MeasurementError):
        vco.band_search(lambda codes: {codes[0]: 3.0e9}, 6)


def test_crossing():
    table = falling(3.2e9, [30e6] * vco.TOP_CODE)
    assert vco.crossing(table) == 6
    assert vco.crossing({0: 2.9e9, 1: 2.8e9}) == -1
    assert vco.crossing({1: 3.1e9, 0: 3.2e9}) == 1


def test_hold_outer_reads_as_the_whole_curve():
    volts = vco.HOLD_VCTRLS
    curve = dict(zip(volts, [2.955e9, 2.988e9, 3.023e9, 3.050e9]))
    inner = {v: curve[v] for v in volts[1:-1]}
    cases = {(2.990e9, 25.8e6): [0.3], (3.012e9, 20e6): [1.5], (3.005e9, 5e6): [],
             (3.005e9, 60e6): [0.3, 1.5], (2.90e9, 10e6): [0.3], (3.10e9, 10e6): [1.5]}
    for (calibrated, residual), outer in cases.items():
        assert vco.hold_outer(calibrated, residual, inner) == outer
        kept = sorted(list(volts[1:-1]) + outer)
        assert vco.hold(calibrated, residual, kept, [curve[v] for v in kept]) == pytest.approx(
            vco.hold(calibrated, residual, volts, [curve[v] for v in volts]), abs=1e-12)


def test_hold_outer_needs_the_inner_points():
    with pytest.raises(MeasurementError):
        vco.hold_outer(3.0e9, 25e6, {0.7: 2.99e9})
    with pytest.raises(MeasurementError):
        vco.hold_outer(3.0e9, 25e6, {0.3: 2.95e9, 0.7: 2.99e9})


class FakeCorner:
    vdd, temp = 1.8, 27.0

    def __init__(self, folder):
        self.folder = folder

    def prelude(self):
        return "* kit"


def test_run_points_gives_the_short_window_of_a_settled_run(tmp_path, monkeypatch):
    points = [vco.Point(15, 0.5), vco.Point(0, 1.3)]
    speeds = {points[0]: 2.7e9, points[1]: 3.2e9}

    def run(text, name, folder):
        for point, frequency in speeds.items():
            if f"wrdata {point.name}.txt" not in text:
                continue
            t, plus, minus = tank(frequency, 1.0, stop=vco.SETTLED_STOP)
            later = t > vco.STOP
            t[later] = vco.STOP + (t[later] - vco.STOP) * 1.01
            supply = np.where(later, -6e-3, -5e-3)
            np.savetxt(folder / f"{point.name}.txt", np.column_stack([t, plus, t, minus, t, supply]))
        return ""

    monkeypatch.setattr(vco.spice, "run", run)
    results = vco.run_points(FakeCorner(tmp_path), points, "ends", settle=vco.SETTLED, stop=vco.SETTLED_STOP,
                             short=True)
    for point, frequency in speeds.items():
        assert results[point]["short"]["frequency"] == pytest.approx(frequency, rel=1e-4)
        assert results[point]["short"]["current"] == pytest.approx(5e-3, rel=1e-6)
        assert results[point]["frequency"] == pytest.approx(frequency / 1.01, rel=1e-4)
        assert results[point]["current"] == pytest.approx(6e-3, rel=1e-6)
    assert "short" not in vco.run_points(FakeCorner(tmp_path), points, "ends", settle=vco.SETTLED,
                                         stop=vco.SETTLED_STOP)[points[0]]


def test_run_points_runs_a_folders_decks_once(tmp_path, monkeypatch):
    speeds = {15: 2.7e9, 0: 3.2e9, 7: 2.95e9}
    runs, failing = [], []

    def run(text, name, folder):
        runs.append(name)
        time.sleep(0.2)
        if name in failing:
            failing.remove(name)
            raise MeasurementError(f"{name}: ngspice exited with 1")
        for code, frequency in speeds.items():
            point = vco.Point(code, 0.9)
            if f"wrdata {point.name}.txt" in text:
                t, plus, minus = tank(frequency, 1.0)
                np.savetxt(folder / f"{point.name}.txt", np.column_stack([t, plus, t, minus, t, -5e-3 + 0 * t]))
        return ""

    monkeypatch.setattr(vco.spice, "run", run)
    corner = FakeCorner(tmp_path)
    pair = [vco.Point(15, 0.9), vco.Point(0, 0.9)]
    with ThreadPoolExecutor(3) as pool:
        found = list(pool.map(lambda _: vco.run_points(corner, pair, "bands"), range(3)))
    assert sorted(runs) == ["bands_0", "bands_1"]
    for result in found:
        assert [result[point]["frequency"] for point in pair] == pytest.approx([2.7e9, 3.2e9], rel=1e-4)

    # other decks in the folder run there, and the first ones then run again
    other = vco.run_points(corner, [vco.Point(7, 0.9)], "bands")
    assert other[vco.Point(7, 0.9)]["frequency"] == pytest.approx(2.95e9, rel=1e-4)
    vco.run_points(corner, pair, "bands")
    assert runs[2] == "bands" and sorted(runs[3:]) == ["bands_0", "bands_1"]

    # a failed run is not kept
    failing.append("single")
    with pytest.raises(MeasurementError):
        vco.run_points(corner, [vco.Point(7, 0.9)], "single")
    assert vco.run_points(corner, [vco.Point(7, 0.9)], "single")[vco.Point(7, 0.9)]["frequency"] == pytest.approx(
        2.95e9, rel=1e-4)
    assert runs[5:] == ["single", "single"]
