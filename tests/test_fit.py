import math
import time

import numpy as np
import pytest

from pasquad import fit as fitting
from pasquad.waves import MeasurementError

VALUES = dict(r1_ohm=12e3, c1_f=30e-12, c2_f=1e-12, r3_ohm=1.5e3, c3_f=0.8e-12)


def sweep(r1_ohm, c1_f, c2_f, r3_ohm, c3_f, ladder_ohm=0.0):
    """vcp, vctrl and C1's top plate for 1 A into vcp, from the lumped filter.

    ladder_ohm puts a resistor between vctrl and C3, as the VCO's varactor ladder does.
    """
    f = np.logspace(3, 9, 301)
    s = 2j * np.pi * f
    y1 = s * c1_f / (1 + s * r1_ohm * c1_f)
    y3 = s * c3_f / (1 + s * (r3_ohm + ladder_ohm) * c3_f)
    vcp = 1 / (s * c2_f + y1 + y3)
    vctrl = vcp * (1 + s * ladder_ohm * c3_f) / (1 + s * (r3_ohm + ladder_ohm) * c3_f)
    return f, vcp, vctrl, vcp / (1 + s * r1_ohm * c1_f)


def test_filter_values_from_a_known_filter():
    found = fitting.filter_values(*sweep(**VALUES))
    for name, value in VALUES.items():
        assert found[name] == pytest.approx(value, rel=1e-3)
    other = dict(r1_ohm=10e3, c1_f=36e-12, c2_f=1.3e-12, r3_ohm=2e3, c3_f=0.6e-12)
    found = fitting.filter_values(*sweep(**other))
    for name, value in other.items():
        assert found[name] == pytest.approx(value, rel=1e-3)


def test_filter_values_take_the_ladder_into_r3():
    # 1.5 kOhm in the filter and 2.1 kOhm of ladder before the varactors: the branch is 3.6 kOhm
    found = fitting.filter_values(*sweep(**VALUES, ladder_ohm=2.1e3))
    expected = dict(VALUES, r3_ohm=3.6e3)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-3)
    assert found["miss"] < 1e-6
    found = fitting.filter_values(*sweep(r1_ohm=10e3, c1_f=27e-12, c2_f=0.7e-12, r3_ohm=1.5e3, c3_f=1.1e-12,
                                         ladder_ohm=6e3))
    assert found["r3_ohm"] == pytest.approx(7.5e3, rel=1e-3)
    assert found["c3_f"] == pytest.approx(1.1e-12, rel=1e-3)
    assert found["c2_f"] == pytest.approx(0.7e-12, rel=1e-3)


def test_filter_values_with_swapped_nodes_fail():
    f, vcp, vctrl, c1top = sweep(**VALUES)
    with pytest.raises(MeasurementError):
        fitting.filter_values(f, vcp, c1top, vctrl)


def test_garbled_filter_sweep_fails():
    f, vcp, vctrl, c1top = sweep(**VALUES)
    broken = vcp.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        fitting.filter_values(f, broken, vctrl, c1top)
    with pytest.raises(MeasurementError):
        fitting.filter_values(f[:10], vcp[:10], vctrl[:10], c1top[:10])
    with pytest.raises(MeasurementError):
        fitting.filter_values(f[::-1], vcp, vctrl, c1top)
    with pytest.raises(MeasurementError):
        fitting.filter_values(f[f > 1e8], vcp[f > 1e8], vctrl[f > 1e8], c1top[f > 1e8])


def test_filter_of_the_wrong_sign_or_not_lumped_fails():
    f, vcp, vctrl, c1top = sweep(**VALUES)
    with pytest.raises(MeasurementError):
        fitting.filter_values(f, np.conj(vcp), np.conj(vctrl), np.conj(c1top))
    # a second branch that no lumped R3 C3 holds: 2 pF more behind 20 kOhm
    s = 2j * np.pi * f
    extra = s * 2e-12 / (1 + s * 20e3 * 2e-12)
    bent = 1 / (1 / vcp + extra)
    with pytest.raises(MeasurementError, match="misses"):
        fitting.filter_values(f, bent, bent * vctrl / vcp, bent * c1top / vcp)


def test_pump_reading_of_known_charges():
    # two periods, base charge 3 fC, a 200 ps longer up pulse adds 2 x 0.58 mA x 200 ps
    base = 3e-15
    found = {"charge_base": base, "charge_up": base + 2 * 0.58e-3 * 200e-12,
             "charge_down": base - 2 * 0.56e-3 * 200e-12, "leak": 2e-12}
    up, down, leak = fitting.pump_reading(found)
    assert up == pytest.approx(0.58e-3)
    assert down == pytest.approx(0.56e-3)
    assert leak == pytest.approx(2e-12)
    swapped = dict(found, charge_up=found["charge_down"], charge_down=found["charge_up"])
    with pytest.raises(MeasurementError):
        fitting.pump_reading(swapped)


def test_spice_figures_need_every_name():
    log = "charge_base = 1.5e-15\ncharge_up = 2.5e-13\nnoise line\n"
    assert fitting.spice_figures(log, ["charge_base", "charge_up"]) == {"charge_base": 1.5e-15,
                                                                      "charge_up": 2.5e-13}
    with pytest.raises(MeasurementError):
        fitting.spice_figures(log, ["charge_base", "leak"])
    with pytest.raises(MeasurementError):
        fitting.spice_figures("leak = abc\n", ["leak"])


def test_pulse_widths():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where(((t > 2e-9) & (t < 2.2e-9)) | ((t > 6e-9) & (t < 6.3e-9)), 1.8, 0.0)
    widths = fitting.pulse_widths(t, v, 0.9, 1e-9)
    assert widths == pytest.approx([0.2e-9, 0.3e-9], abs=2e-12)
    with pytest.raises(MeasurementError):
        fitting.pulse_widths(t, v, 0.9, 7e-9)


def linear_ring(top_half_extra=0.45e-9):
    """Periods of a ring whose period is linear in its trim: 1.0 ns plus 0.01 ns a capacitive step."""
    def period(code):
        return 1.0e-9 + (code & 63) * 0.01e-9 + (top_half_extra if code & 64 else 0.0)
    return period


def test_trim_table_of_a_linear_ring():
    period = linear_ring()
    table = fitting.trim_table({code: period(code) for code in fitting.ring_codes()})
    assert len(table) == 128
    for code in (0, 5, 37, 63, 64, 100, 127):
        assert table[code] == pytest.approx(1 / period(code), rel=1e-9)
    assert table[0] > table[63] > table[127]


def test_trim_table_fails_on_a_missing_code_or_a_bit_that_speeds_up():
    period = linear_ring()
    periods = {code: period(code) for code in fitting.ring_codes()}
    with pytest.raises(MeasurementError):
        fitting.trim_table({code: value for code, value in periods.items() if code != 8})
    periods[4] = periods[0] - 1e-12
    with pytest.raises(MeasurementError):
        fitting.trim_table(periods)


def test_divider_delay_through_buffer_and_tspc():
    t = np.linspace(0, 40e-9, 400001)
    ring = np.sin(2 * np.pi * 750e6 * t)
    # the tap rises 80 ps after every falling crossing of ph0 - ph180; fb rises 300 ps after every 8th tap
    falls = (np.arange(30) + 0.5) / 750e6
    tap = np.zeros_like(t)
    for edge in falls:
        tap[(t >= edge + 80e-12) & (t < edge + 80e-12 + 0.5 / 750e6)] = 1.8
    fb = np.zeros_like(t)
    for edge in falls[::8]:
        fb[(t >= edge + 380e-12) & (t < edge + 380e-12 + 4 / 750e6)] = 1.8
    delay = fitting.divider_delay(t, 0.9 + 0.5 * ring, 0.9 - 0.5 * ring, tap, fb, 1.8, 5e-9)
    assert delay == pytest.approx(380e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        fitting.divider_delay(t, 0.9 + 0.5 * ring, 0.9 - 0.5 * ring, tap, np.zeros_like(t), 1.8, 5e-9)


def test_operating_point_on_a_known_curve():
    tuning = (0.9, [2.99e9, 85e6, 10e6])
    vctrl, kvco = fitting.operating_point(tuning)
    expected = 0.9 + (-85e6 + math.sqrt(85e6 ** 2 + 4 * 10e6 * 10e6)) / (2 * 10e6)
    assert vctrl == pytest.approx(expected, rel=1e-9)
    assert kvco == pytest.approx(85e6 + 2 * 10e6 * (expected - 0.9), rel=1e-9)
    with pytest.raises(MeasurementError):
        fitting.operating_point((0.9, [2.5e9, 85e6]))
    with pytest.raises(MeasurementError):
        fitting.operating_point((0.9, [3.0e9, -85e6]))


def test_curve_moved_onto_a_reading_once():
    short = (0.9, [2.99e9, 85e6, 10e6])
    curve, shift = fitting.moved(short, 0.9, 2.983e9)
    assert shift == pytest.approx(-7e6)
    assert curve[1][0] == pytest.approx(2.983e9)
    assert list(short[1]) == [2.99e9, 85e6, 10e6]
    slower, _ = fitting.operating_point(curve)
    faster, _ = fitting.operating_point(fitting.moved(short, 0.9, 2.997e9)[0])
    plain, _ = fitting.operating_point(short)
    assert faster < plain < slower
    assert slower - plain == pytest.approx(7e6 / 85e6, rel=0.1)
    again, shift = fitting.moved(curve, 1.0, np.polynomial.polynomial.polyval(0.1, curve[1]))
    assert shift == pytest.approx(0.0, abs=1e-3)


class Ring:
    """A ring whose lock holds from low to high (Hz at the injection), counting its runs."""

    def __init__(self, low, high):
        self.low, self.high, self.runs = low, high, []

    def locked(self, condition, code, injection):
        self.runs.append(injection)
        return self.low <= injection <= self.high


def test_lock_range_of_a_known_ring():
    ring = Ring(2.50e9, 3.27e9)
    low, high = fitting.lock_range(ring, None, 32)
    assert low == pytest.approx(2.50e9, abs=fitting.LOCK_RESOLUTION / 2)
    assert high == pytest.approx(3.27e9, abs=fitting.LOCK_RESOLUTION / 2)
    assert 3.0e9 not in ring.runs
    swapped = Ring(2.73e9, 3.50e9)
    low, high = fitting.lock_range(swapped, None, 32)
    assert (low, high) == (pytest.approx(2.73e9, abs=6e7), pytest.approx(3.50e9, abs=6e7))


def test_lock_range_runs_the_centre_when_a_first_step_fails():
    ring = Ring(2.50e9, 3.10e9)
    low, high = fitting.lock_range(ring, None, 32)
    assert 3.0e9 in ring.runs
    assert high == pytest.approx(3.10e9, abs=6e7)
    with pytest.raises(MeasurementError):
        fitting.lock_range(Ring(3.05e9, 3.15e9), None, 32)
    with pytest.raises(MeasurementError):
        fitting.lock_range(Ring(1.0e9, 5.0e9), None, 32)


@pytest.mark.parametrize("edges", [(2.50e9, 3.27e9), (2.03e9, 3.55e9), (2.95e9, 3.89e9), (2.64e9, 3.05e9)])
def test_lock_range_from_a_prediction_finds_the_full_search_edges(edges):
    full = fitting.lock_range(Ring(*edges), None, 32)
    for predicted, most in ((edges, 5), ((edges[0] + 30e6, edges[1] - 30e6), 8), ((2.3e9, 3.6e9), 12)):
        ring = Ring(*edges)
        assert fitting.lock_range(ring, None, 32, predicted=predicted) == full
        assert len(ring.runs) == len(set(ring.runs)) <= most


def test_lock_range_from_a_prediction_runs_fewer():
    plain, guided = Ring(2.64e9, 3.89e9), Ring(2.64e9, 3.89e9)
    fitting.lock_range(plain, None, 32)
    fitting.lock_range(guided, None, 32, predicted=(3.89e9, 2.64e9))
    assert (len(plain.runs), len(guided.runs)) == (8, 4)
    with pytest.raises(MeasurementError):
        fitting.lock_range(Ring(3.05e9, 3.15e9), None, 32, predicted=(2.9e9, 3.2e9))


class FreeRing:
    """A ring whose period is linear in its trim capacitance, counting its free-running runs."""

    def __init__(self, fastest_hz, weights, slow_half=0.35):
        self.fastest_hz, self.weights, self.slow_half, self.runs = fastest_hz, weights, slow_half, []

    def period(self, code):
        bits = sum(weight for bit, weight in enumerate(self.weights) if code >> bit & 1)
        return (1 + bits + (self.slow_half if code & 64 else 0)) / self.fastest_hz

    def free_running(self, condition, code):
        self.runs.append(code)
        return 1 / self.period(code)


@pytest.mark.parametrize("fastest_hz", [1.226e9, 1.10e9, 0.98e9, 1.30e9])
def test_trim_on_table_keeps_the_logic_search(monkeypatch, tmp_path, fastest_hz):
    weights = [0.0112 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)]
    ring = FreeRing(fastest_hz, weights)
    monkeypatch.setattr(fitting, "ring_bench", lambda corner, folder: ring)
    corner = type("Corner", (), {"folder": tmp_path, "temp": 27.0, "vdd": 1.8})()
    code, bench, table = fitting.trim_on_table(corner)
    expected, _ = fitting.calibration.search(lambda trial: 1 / ring.period(trial) / 8, 7)
    assert code == expected and bench is ring
    assert table[code] == pytest.approx(1 / ring.period(code), rel=1e-3)
    assert set(fitting.ring_codes()) <= set(ring.runs)
    kept = [c for c in ring.runs if c not in fitting.ring_codes()]
    assert len(set(ring.runs)) <= len(fitting.ring_codes()) + 4
    assert all(abs(1 / ring.period(c) / 750e6 - 1) <= fitting.TABLE_MARGIN or c in (code, code + 1, code - 1)
               for c in kept)


def test_trim_on_table_runs_a_trial_near_its_decision(monkeypatch, tmp_path):
    # 750 MHz lies between codes 66 and 67, each within the margin
    weights = [0.0112 * 2 ** bit for bit in range(6)]
    ring = FreeRing(750e6 * (1 + 0.35 + 0.0112 * 2.5), weights)
    monkeypatch.setattr(fitting, "ring_bench", lambda corner, folder: ring)
    corner = type("Corner", (), {"folder": tmp_path, "temp": 27.0, "vdd": 1.8})()
    code, _, _ = fitting.trim_on_table(corner)
    assert code in (66, 67)
    assert 66 in ring.runs and 67 in ring.runs


def lc_bands(tilt=0.0):
    """Short-run frequencies of 16 bands whose bits add capacitance, the larger bits tilt more."""
    return [(3.0e9 * 1.06) / np.sqrt(1 + 0.0205 * code * (1 + tilt * code)) for code in range(16)]


def table_runs(monkeypatch, frequencies):
    runs = []

    def run_points(corner, points, name, surroundings=None):
        runs.append([point.code for point in points])
        return {point: {"frequency": frequencies[point.code]} for point in points}

    monkeypatch.setattr(fitting.vco, "run_points", run_points)
    monkeypatch.setattr(fitting, "ring_surroundings", lambda trim: "")
    monkeypatch.setattr(fitting, "settled_frequency", lambda corner, trim, band: frequencies[band] - 7e6)
    return runs


def test_bands_on_demand_run_only_what_the_search_asks(monkeypatch):
    frequencies = [3.21e9 - 40e6 * code for code in range(16)]
    runs = table_runs(monkeypatch, frequencies)
    corner = type("Corner", (), {"vdd": 1.8})()
    lazy = fitting.BandTable(corner, 31)
    assert fitting.band_search(corner, 31, lazy) == fitting.band_search(corner, 31, frequencies)
    assert len(runs) == len(set(map(tuple, runs))) <= 6 and all(len(bands) == 1 for bands in runs)
    assert lazy[3] == frequencies[3] and lazy[5] == frequencies[5]
    with pytest.raises(MeasurementError):
        lazy.estimate(14)


@pytest.mark.parametrize("tilt", [0.0, 0.0004, -0.0004])
@pytest.mark.parametrize("shift", [0.0, -17e6, 11e6, 25e6])
def test_band_table_from_its_basis_keeps_the_search(monkeypatch, tilt, shift):
    frequencies = [f * (1 + shift / 3e9) for f in lc_bands(tilt)]
    runs = table_runs(monkeypatch, frequencies)
    corner = type("Corner", (), {"vdd": 1.8})()
    table = fitting.BandTable(corner, 31, basis=True)
    assert runs[0] == list(fitting.BAND_BASIS)
    assert fitting.band_search(corner, 31, table) == fitting.band_search(corner, 31, frequencies)
    every = table.every_band()
    assert len(every) == 16
    assert every == pytest.approx(frequencies, abs=2e6)
    assert sum(map(len, runs)) <= len(fitting.BAND_BASIS) + 4
    if tilt == 0.0:
        assert every == pytest.approx(frequencies, rel=1e-9)


def plant_fit():
    return fitting.LoopFit(corner="tt", icp_up_a=0.58e-3, icp_down_a=0.57e-3, reset_s=190e-12, leak_a=0.0,
                           kvco_hz_v=85e6, vctrl_v=0.95, ratio=32, divider_delay_s=400e-12,
                           ring_lock_hz=77e6, ring_corner_hz=75e6, f_ref_hz=93.75e6, vmid_v=0.9,
                           ring_centre_hz=760e6, ring_free_hz=752e6, **VALUES)


def test_plant_parameters():
    found = fitting.plant_parameters(plant_fit(), [750e6] * 128, [3e9] * 16)
    assert found["icp_a"] == pytest.approx(0.575e-3)
    assert found["ring_shift_hz"] == pytest.approx(8e6)
    assert found["window_v"] == [0.5, 1.3]
    assert found["vmid_v"] == 0.9
    for key in ("f_ref_hz", "ratio", "ring_hz", "ring_lock_hz", "vco_hz", "kvco_hz_v", "r1_ohm",
                "c1_f", "c2_f", "r3_ohm", "c3_f"):
        assert key in found


def test_plant_parameters_refuse_garbled_tables():
    with pytest.raises(MeasurementError):
        fitting.plant_parameters(plant_fit(), [750e6] * 127, [3e9] * 16)
    with pytest.raises(MeasurementError):
        fitting.plant_parameters(plant_fit(), [750e6] * 128, [3e9] * 15 + [math.nan])
    missing = plant_fit()
    missing.ring_free_hz = math.nan
    with pytest.raises(MeasurementError):
        fitting.plant_parameters(missing, [750e6] * 128, [3e9] * 16)


def test_band_search_on_the_table_with_the_kept_band_settled(monkeypatch):
    settled = [3.21e9 - 40e6 * code for code in range(16)]
    runs = []

    def settled_frequency(corner, trim, band):
        runs.append(band)
        return settled[band]

    monkeypatch.setattr(fitting, "settled_frequency", settled_frequency)
    band, found = fitting.band_search(None, 31, [f + 7e6 for f in settled])
    assert (band, runs) == (5, [5])
    assert found == {5: settled[5]}
    runs.clear()
    band, found = fitting.band_search(None, 31, [f + 25e6 for f in settled])
    assert (band, runs) == (5, [6, 5])


def test_band_search_that_moves_between_two_bands_fails(monkeypatch):
    table = [3.235e9 - 40e6 * code for code in range(16)]
    offsets = {5: 0.0, 6: -40e6}
    monkeypatch.setattr(fitting, "settled_frequency", lambda corner, trim, band: table[band] + offsets[band])
    with pytest.raises(MeasurementError):
        fitting.band_search(None, 31, table)


def test_ring_decks_solved_with_klu(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("bias", "ringdiv", "phbuf", "tspc8")))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    corner = type("Corner", (), {"netlist": netlist, "header": header, "folder": tmp_path, "temp": 27.0,
                                 "vdd": 1.8, "prelude": lambda self, *paths: ""})()
    plain = fitting.RingBench(corner).deck((27.0, 1.8), 31, 3.0e9)
    solved = fitting.ring_bench(corner, tmp_path).deck((27.0, 1.8), 31, 3.0e9)
    assert solved.replace(".options klu\n", "", 1) == plain
    assert solved.index(".options klu") < solved.index(".control") < solved.index(".endc")
    assert solved.count("klu") == 1


def test_search_path_of_a_known_answer():
    assert fitting.search_path(9, 7) == [64, 32, 16, 8, 12, 10, 9]
    assert fitting.search_path(6, 4) == [8, 4, 6, 7]
    assert fitting.searched_codes(6, 4) == [8, 4, 6, 7, 5]
    assert fitting.searched_codes(58, 7) == [64, 32, 48, 56, 60, 58, 59, 57]


@pytest.mark.parametrize("fastest_hz", [1.226e9, 1.10e9, 0.98e9, 1.30e9, 0.80e9, 3.0e9])
def test_search_path_is_what_the_search_asks_of_a_ring(fastest_hz):
    ring = FreeRing(fastest_hz, [0.0112 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)])
    asked = []

    def counts_of(code, window):
        asked.append(code)
        return fitting.calibration.count(1 / ring.period(code) / 8, window)

    decision = fitting.calibration.decide(counts_of, 7)
    assert fitting.search_path(decision.kept, 7) == list(dict.fromkeys(asked))
    assert set(asked) <= set(fitting.searched_codes(decision.code, 7))


def test_search_path_at_both_ends():
    assert fitting.search_path(0, 7) == [64, 32, 16, 8, 4, 2, 1, 0]
    assert fitting.search_path(127, 7) == [64, 96, 112, 120, 124, 126, 127]
    assert fitting.searched_codes(0, 7) == fitting.search_path(0, 7)
    assert set(fitting.searched_codes(127, 7)) == {64, 96, 112, 120, 124, 126, 127}
    assert fitting.search_path(15, 4)[-2:] == [14, 15]


@pytest.mark.parametrize("predicted, bits", [(128, 7), (-1, 7), ("9", 7), (9.0, 7), (True, 7), (None, 7),
                                             (16, 4), (0, 0), (9, "7"), (9, None)])
def test_search_path_refuses_garbage(predicted, bits):
    with pytest.raises(MeasurementError):
        fitting.search_path(predicted, bits)
    with pytest.raises(MeasurementError):
        fitting.searched_codes(predicted, bits)


class TimedRing(fitting.RingBench):
    """The ringdiv bench's run cache on a ring whose runs take a while, each counted."""

    def __init__(self, corner, ring):
        super().__init__(corner, corner.folder)
        self.ring, self.runs = ring, []

    def free_run(self, condition, code, stop, start):
        with self.guard:
            self.runs.append(code)
        time.sleep(0.02)
        return 1 / self.ring.period(code)


def ring_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in ("bias", "ringdiv", "phbuf", "tspc8")))
    return type("Corner", (), {"netlist": netlist, "folder": tmp_path, "temp": 27.0, "vdd": 1.8})()


def timed_benches(monkeypatch, tmp_path, fastest_hz):
    """A corner whose fit benches run on a synthetic ring, and the list of the benches made."""
    ring = FreeRing(fastest_hz, [0.0112 * 2 ** bit * (1 + 0.01 * bit) for bit in range(6)])
    benches = []
    monkeypatch.setattr(fitting, "ring_bench", lambda corner, folder: benches.append(TimedRing(corner, ring))
                        or benches[-1])
    return ring_corner(tmp_path), benches


def settle_threads():
    # runs started ahead that no search asked for may still be going
    time.sleep(0.5)


@pytest.mark.parametrize("fastest_hz", [1.226e9, 1.10e9, 0.98e9])
def test_ring_trim_from_a_prediction_keeps_the_search(monkeypatch, tmp_path, fastest_hz):
    corner, benches = timed_benches(monkeypatch, tmp_path, fastest_hz)
    plain, _ = fitting.ring_trim(corner)
    asked = set(benches[-1].runs)
    for predicted in (plain, max(plain - 1, 0), min(plain + 1, 127), 100, 0):
        code, bench = fitting.ring_trim(corner, predicted)
        settle_threads()
        assert code == plain and bench is benches[-1]
        assert len(bench.runs) == len(set(bench.runs))
        assert set(bench.runs) == asked | set(fitting.searched_codes(predicted, 7))


@pytest.mark.parametrize("fastest_hz", [1.226e9, 1.10e9, 0.98e9])
def test_trim_on_table_from_a_prediction_keeps_the_search(monkeypatch, tmp_path, fastest_hz):
    corner, benches = timed_benches(monkeypatch, tmp_path, fastest_hz)
    plain, _, table = fitting.trim_on_table(corner)
    asked = set(benches[-1].runs)
    for predicted in (plain, 100):
        code, bench, again = fitting.trim_on_table(corner, predicted)
        settle_threads()
        assert code == plain and again == table
        assert len(bench.runs) == len(set(bench.runs))
        started = {c for c in range(max(predicted - 1, 0), predicted + 2)} - set(fitting.ring_codes())
        assert set(bench.runs) == asked | started


def calibration_runs(monkeypatch, frequencies):
    """Band runs that read frequencies[band] at vmid, less 7 MHz settled, rising 100 MHz/V; the names asked."""
    names = []

    def run_points(corner, points, name, surroundings=None, settle=fitting.vco.SETTLE, stop=fitting.vco.STOP):
        names.append(name)
        time.sleep(0.01)
        late = 7e6 if settle > fitting.vco.SETTLE else 0.0
        return {point: {"frequency": frequencies[point.code] - late + 100e6 * (point.vctrl - 0.9)}
                for point in points}

    monkeypatch.setattr(fitting.vco, "run_points", run_points)
    monkeypatch.setattr(fitting, "ring_surroundings", lambda trim: "")
    return names


@pytest.mark.parametrize("every_band", [True, False])
@pytest.mark.parametrize("speed", [1.0, 1.012, 0.991])
def test_calibrate_from_a_prediction_keeps_its_answer(monkeypatch, every_band, speed):
    frequencies = [f * speed for f in lc_bands()]
    names = calibration_runs(monkeypatch, frequencies)
    corner = type("Corner", (), {"vdd": 1.8})()
    plain = fitting.calibrate(corner, 31, every_band)
    asked = set(names)
    assert f"band{plain.band:02d}" in asked and "tuning" in asked
    for predicted in (plain.band, 15):
        names.clear()
        found = fitting.calibrate(corner, 31, every_band, predicted)
        settle_threads()
        assert (found.band, found.table, found.offset_hz) == (plain.band, plain.table, plain.offset_hz)
        assert found.curve[0] == plain.curve[0] and list(found.curve[1]) == list(plain.curve[1])
        assert asked <= set(names)
        assert f"band{predicted:02d}" in names
