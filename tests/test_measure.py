import numpy as np
import pytest

from pasquad import measure
from pasquad.waves import MeasurementError, read_figures, read_wrdata


def sine(frequency, stop, phase=0.0, points=40):
    t = np.linspace(0, stop, int(stop * frequency * points) + 1)
    return t, np.sin(2 * np.pi * frequency * t + phase)


def test_frequency_of_a_known_sine():
    t, v = sine(750e6, 40e-9)
    assert measure.frequency(measure.crossings(t, v, 0.0)) == pytest.approx(750e6, rel=1e-4)


def test_falling_edges_lag_rising_by_half_a_period():
    t, v = sine(1e9, 10e-9, phase=0.3)
    rise = measure.crossings(t, v, 0.0, rising=True)
    fall = measure.crossings(t, v, 0.0, rising=False)
    lag = (fall[1] - rise[rise < fall[1]][-1])
    assert lag == pytest.approx(0.5e-9, rel=1e-3)


def test_cycles_in_window_counts_part_cycles():
    edges = np.arange(0, 101) * 1e-9
    assert measure.cycles_in(edges, 10.25e-9, 20.75e-9) == pytest.approx(10.5)


def test_cycles_in_refuses_a_short_train():
    with pytest.raises(MeasurementError):
        measure.cycles_in(np.arange(5) * 1e-9, 0.0, 10e-9)


def test_phase_error_sign_is_fb_late_positive():
    ref = np.arange(10) * 10e-9
    assert np.allclose(measure.phase_errors(ref, ref + 40e-12), 40e-12)
    assert np.allclose(measure.phase_errors(ref, ref - 25e-12), -25e-12)


def test_lock_is_seen_and_a_beat_is_not():
    inj = np.arange(0, 400) / 3.0e9
    out_locked = np.arange(0, 100) / 0.75e9 + 0.1e-9
    out_slipping = np.arange(0, 100) / 0.7425e9
    window = (0.0, inj[-1])
    assert measure.locked(inj, out_locked, 4, window)
    assert not measure.locked(inj, out_slipping, 4, window)


def test_lock_edges_take_the_run_around_the_centre():
    f = [2.8, 2.9, 3.0, 3.1, 3.2, 3.3]
    ok = [True, False, True, True, False, True]
    assert measure.lock_edges(f, ok, 3.0) == (3.0, 3.1)
    assert measure.lock_edges(f[::-1], ok[::-1], 3.0) == (3.0, 3.1)
    with pytest.raises(MeasurementError):
        measure.lock_edges(f, ok, 2.9)


def test_average_power_of_a_square_current():
    t = np.linspace(0, 2e-9, 2001)
    i = np.where(t % 1e-9 < 0.5e-9, 2e-3, 0.0)
    assert measure.average_power(t, i, 1.8, 0, 2e-9) == pytest.approx(1.8e-3, rel=2e-3)


def test_mean_over_whole_cycles_drops_the_ripple():
    t = np.linspace(0, 4e-9, 4001)
    v = 0.95 + 0.09 * np.sin(2 * np.pi * 6e9 * t)
    assert measure.mean_over(t, v, 0.5e-9, 3.5e-9) == pytest.approx(0.95, abs=1e-5)
    assert measure.mean_over(t, 2 * t, 1e-9, 3e-9) == pytest.approx(4e-9)
    with pytest.raises(MeasurementError):
        measure.mean_over(t, v, 1e-9, 5e-9)
    with pytest.raises(MeasurementError):
        measure.mean_over(t, v[:10], 1e-9, 2e-9)


def test_wrdata_reader(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    waves = read_wrdata(path, ["a", "b"])
    assert waves["b"][1].tolist() == [2.0, 4.0]
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a"])
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "missing.txt", ["a"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])


def test_figures_reader():
    text = "junk\nfmin_ghz = 2.91\nfmax_ghz=3.1e0\n"
    assert read_figures(text, ["fmin_ghz", "fmax_ghz"]) == {"fmin_ghz": 2.91, "fmax_ghz": 3.1}
    with pytest.raises(MeasurementError):
        read_figures(text, ["overlap_min_mhz"])
