import numpy as np
import pytest

from pasquad import loop
from pasquad.waves import MeasurementError

T = 1 / 93.75e6


def test_settle_error_takes_the_last_cycles_only():
    ref = np.arange(300) * T
    fb = ref + np.where(np.arange(300) < 100, 400e-12, 12e-12)
    fb[250] = ref[250] - 30e-12
    assert loop.settle_error(ref, fb) == pytest.approx(30e-12)
    assert loop.settle_error(ref, fb, last=150) == pytest.approx(30e-12)
    assert loop.settle_error(ref, fb, last=299) == pytest.approx(400e-12)


def test_settle_error_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        loop.settle_error(np.arange(50) * T, np.arange(50) * T)


def test_divide_ratio_counts_vco_cycles_per_reference_cycle():
    ref = np.arange(30) * T
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 32, 2e-9) == pytest.approx(32.0)
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 16, 2e-9) == pytest.approx(16.0)
    assert loop.divide_ratio(ref, np.arange(0, 1000) * T / 32.02, 2e-9) == pytest.approx(32.02)


def test_correction_sign():
    assert loop.correction_sign(40e-12, 1e-13) == 1
    assert loop.correction_sign(40e-12, -1e-13) == 0
    assert loop.correction_sign(-40e-12, -1e-13) == 1
    assert loop.correction_sign(-40e-12, 1e-13) == 0
    with pytest.raises(MeasurementError):
        loop.correction_sign(40e-12, 0.0)


def test_lock_point_finds_the_zero_crossing():
    errors = np.array([36, -36, 18, -18, 36, -36]) * 1e-12 + 2e-12
    charges = 0.535e-3 * (errors + 12e-12)
    zero, slope = loop.lock_point(errors, charges)
    assert zero == pytest.approx(-12e-12, abs=1e-16)
    assert slope == pytest.approx(0.535e-3)
    late = loop.lock_point(errors, 0.535e-3 * (errors - 5e-12))
    assert late[0] == pytest.approx(5e-12, abs=1e-16)


def test_lock_point_fails_without_a_rising_charge():
    errors = np.array([36, -36, 18, -18]) * 1e-12
    with pytest.raises(MeasurementError):
        loop.lock_point(errors, -0.535e-3 * errors)
    with pytest.raises(MeasurementError):
        loop.lock_point(errors[:2], errors[:2])
    with pytest.raises(MeasurementError):
        loop.lock_point(errors, errors[:3])
    with pytest.raises(MeasurementError):
        loop.lock_point(np.full(4, 1e-12), errors)
    with pytest.raises(MeasurementError):
        loop.lock_point(errors, np.array([1.0, np.nan, 1.0, 1.0]))


def test_tuning_fit_and_solve():
    v = np.linspace(0.5, 1.3, 6)
    f = 2.95e9 + 80e6 * (v - 0.5)
    v0, c = loop.fit_tuning(v, f)
    assert loop.solve_tuning(v0, c, 3.0e9, 0.5, 1.3) == pytest.approx(0.5 + 50 / 80, abs=1e-6)
    with pytest.raises(MeasurementError):
        loop.solve_tuning(v0, c, 3.2e9, 0.5, 1.3)
    with pytest.raises(MeasurementError):
        loop.fit_tuning(v, f[::-1])


def reference_with_step(count=60, first=14, step=200e-12):
    k = np.arange(count)
    return k * T + np.where(k >= first, step, 0.0)


def test_step_response_takes_off_the_offset_before_the_step():
    ref = reference_with_step()
    fb = np.arange(60) * T + 5e-12
    times, errors, offset = loop.step_response(ref, fb, 14, 200e-12)
    assert offset == pytest.approx(5e-12)
    assert errors == pytest.approx(np.full(46, -200e-12), abs=1e-16)
    assert times[0] == pytest.approx(200e-12)
    assert times[1] - times[0] == pytest.approx(T)
    early = loop.step_response(ref, np.arange(60) * T - 7e-12, 14, 200e-12)
    assert early[2] == pytest.approx(-7e-12)
    assert early[1] == pytest.approx(np.full(46, -200e-12), abs=1e-16)


def test_step_response_checks_the_step():
    ref = reference_with_step()
    fb = np.arange(60) * T
    with pytest.raises(MeasurementError):
        loop.step_response(ref, fb, 14, 100e-12)
    with pytest.raises(MeasurementError):
        loop.step_response(ref, fb, 14, -200e-12)
    with pytest.raises(MeasurementError):
        loop.step_response(ref, fb, 2, 200e-12)
    with pytest.raises(MeasurementError):
        loop.step_response(ref, fb, 14, 0.0)


def ringing(times, step):
    return -step * np.exp(-times / 300e-9) * np.cos(2 * np.pi * 1e6 * times)


def test_step_error_of_known_responses():
    step = 200e-12
    times = np.arange(0, 2.1e-6, T)
    known = ringing(times, step)
    assert loop.step_error(times, known, known, step) == pytest.approx(0.0)
    assert loop.step_error(times, 2 * known, known, step) == pytest.approx(100.0)
    assert loop.step_error(times, known, 2 * known, step) == pytest.approx(100.0)
    assert loop.step_error(times, -known, known, step) == pytest.approx(200.0)
    assert loop.step_error(times, known + 0.1 * step, known, step) == pytest.approx(10.0)
    assert loop.step_error(times, known, known - 0.3 * step, step) == pytest.approx(30.0)
    assert loop.step_error(times, known, known, -step) == pytest.approx(0.0)


def test_step_error_ignores_what_follows_the_window():
    step = 200e-12
    times = np.arange(0, 2.3e-6, T)
    known = ringing(times, step)
    late = known + np.where(times > 2.05e-6, step, 0.0)
    assert loop.step_error(times, late, known, step) == pytest.approx(0.0)
    assert loop.step_error(times, late, known, step, window=2.2e-6) == pytest.approx(100.0)


def test_step_error_refuses_short_or_garbled_input():
    step = 200e-12
    times = np.arange(0, 2.1e-6, T)
    known = ringing(times, step)
    short = times < 1e-6
    with pytest.raises(MeasurementError):
        loop.step_error(times[short], known[short], known[short], step)
    garbled = known.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        loop.step_error(times, garbled, known, step)
    with pytest.raises(MeasurementError):
        loop.step_error(times, known[:-1], known, step)
    with pytest.raises(MeasurementError):
        loop.step_error(times[::-1], known, known, step)
    with pytest.raises(MeasurementError):
        loop.step_error(times, known, known, 0.0)


def test_filter_charge_reads_through_the_vco_ripple():
    from benches import loop as bench

    t = np.linspace(0, 40e-9, 40001)
    c1 = 0.97 + 1e-3 * (t > 20e-9)
    ripple = 0.09 * np.sin(2 * np.pi * 6e9 * t)
    waves = {"vcp": (t, c1), "c1": (t, c1), "vctrl": (t, c1 + ripple)}
    window = (5e-9 + 1 / 24e9, 35e-9)
    expected = (0.7e-12 + 30e-12 + bench.VCO_INPUT) * 1e-3
    assert bench.filter_charge(waves, window) == pytest.approx(expected, abs=0.3e-15)
    assert bench.filter_charge(waves, window[::-1]) == pytest.approx(-expected, abs=0.3e-15)
    with pytest.raises(MeasurementError):
        bench.filter_charge(waves, (5e-9, 39.5e-9))


def test_settle_deck_from_the_cpu_rate():
    from benches import loop as bench

    minutes, behavioural = bench.settle_deck(0.6)
    assert minutes == pytest.approx(0.6 * 3320 / 60)
    assert behavioural
    minutes, behavioural = bench.settle_deck(0.5)
    assert minutes == pytest.approx(27.67, abs=0.01)
    assert not behavioural
    for garbled in (0.0, -0.6, float("nan")):
        with pytest.raises(MeasurementError):
            bench.settle_deck(garbled)


def square(rises, period, stop, step=2e-12):
    """A 0 to 1.8 V square wave rising at each time of rises, high for half a period, sampled every step."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + period / 2)] = 1.8
    return t, v


def warm_waves(bench, frequency, refbuf_delay=150e-12, start=0.31e-9):
    stop = bench.WARMUP + bench.WARM_CYCLES * bench.REF_PERIOD
    ref = bench.REF_PERIOD + bench.REF_EDGE / 2 + refbuf_delay + bench.REF_PERIOD * np.arange(20)
    fb = start + bench.RATIO / frequency * np.arange(1, 600)
    return {"waves": {"ref": square(ref[ref < stop], bench.REF_PERIOD, stop),
                      "fb": square(fb[fb < stop], bench.RATIO / frequency, stop)},
            "frequency": frequency, "refdelay": bench.REF_PERIOD, "pump_at": stop}, fb


def test_swept_deck_places_the_reference_on_the_next_run():
    from benches import loop as bench

    corner = type("Corner", (), {"vdd": 1.8})()
    stop = bench.WARMUP + bench.WARM_CYCLES * bench.REF_PERIOD
    for frequency in (2.9962e9, 3.0041e9):
        before, _ = warm_waves(bench, frequency)
        sweep = bench.swept_deck(corner, before, stop)
        # the next run at 3 GHz, started alike
        _, fb = warm_waves(bench, 3.0e9)
        first = fb[fb - bench.REF_PERIOD / 2 >= sweep["pump_at"] - 1e-12][0]
        assert sweep["pump_at"] >= stop
        assert sweep["pump_at"] == pytest.approx(first - bench.REF_PERIOD / 2, abs=2e-12)
        deck = sweep["deck"]
        index = round((first - 150e-12 - bench.REF_EDGE / 2 - deck["refdelay"]) / bench.REF_PERIOD)
        at_pins = deck["refdelay"] + index * bench.REF_PERIOD + deck["delay"](index) + bench.REF_EDGE / 2 + 150e-12
        assert at_pins == pytest.approx(first, abs=2e-12)
        # the blocks after the first cycle: fb lags ref by 40, -40 and 40 ps
        lags = [deck["delay"](index + k) for k in range(1, sweep["cycles"])]
        assert lags == [-40e-12] * 4 + [40e-12] * 4 + [-40e-12] * 4
        assert deck["stop"] > first + (sweep["cycles"] - 1) * bench.REF_PERIOD


def test_swept_deck_needs_an_fb_edge():
    from benches import loop as bench

    corner = type("Corner", (), {"vdd": 1.8})()
    before, _ = warm_waves(bench, 2.9962e9)
    t, v = before["waves"]["fb"]
    before["waves"]["fb"] = (t, np.zeros_like(v))
    with pytest.raises(MeasurementError):
        bench.swept_deck(corner, before, bench.WARMUP + bench.WARM_CYCLES * bench.REF_PERIOD)


def test_whole_decks_place_the_ten_cycles_and_the_step():
    from benches import loop as bench

    first, delay, offset = 124.66e-9, 131.8e-12, -26.8e-12
    decks = bench.whole_decks(6, 33, 1.05845, bench.START[0], first, delay, offset, respond=True)
    for name, lag in (("ten", offset + bench.TEN_PRESET), ("step", offset)):
        deck = decks[name]
        assert deck["pump_at"] == pytest.approx(first - bench.REF_PERIOD / 2)
        index = round((first - delay - bench.REF_EDGE / 2 - deck["refdelay"]) / bench.REF_PERIOD)
        # fb lags ref at the pins by lag at the first edge after the pump turns on
        at_pins = deck["refdelay"] + index * bench.REF_PERIOD + bench.REF_EDGE / 2 + delay
        assert first - at_pins == pytest.approx(lag, abs=1e-15)
        assert deck["pump_at"] < at_pins < deck["pump_at"] + bench.REF_PERIOD
    ten, step = decks["ten"], decks["step"]
    assert "delay" not in ten
    assert ten["stop"] == pytest.approx(first + 11.5 * bench.REF_PERIOD)
    # the step: HOLD cycles after the first are read before it, then every edge is STEP late
    index = round((first - delay - bench.REF_EDGE / 2 - step["refdelay"]) / bench.REF_PERIOD)
    late = [step["delay"](index + k) for k in range(bench.HOLD + 3)]
    assert late == [0.0] * (bench.HOLD + 1) + [bench.STEP] * 2
    assert step["stop"] - (first + (bench.HOLD + 1) * bench.REF_PERIOD) > bench.RESPONSE
    assert list(bench.whole_decks(6, 33, 1.05845, bench.START[0], first, delay, offset, respond=False)) == ["ten"]


def test_whole_runs_keep_the_same_deck_and_stop_another(monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    from benches import loop as bench
    from pasquad import spice

    ran = []

    def run_full(corner, name, timeout, cancel, queued, **deck):
        queued.set()
        ran.append((name, deck["vctrl"]))
        if deck["vctrl"] == 0.9:
            cancel.wait(10)
            raise spice.Cancelled("stopped")
        return "waves " + name, 60.0, None

    monkeypatch.setattr(bench, "run_full", run_full)
    monkeypatch.setattr(bench, "full_deck", lambda corner, title, **deck: f"{title} {deck['vctrl']}")
    decks = {"ten": {"vctrl": 1.0}, "step": {"vctrl": 1.0}}
    with ThreadPoolExecutor(2) as pool:
        started = []
        ahead = bench.start_whole(None, {"ten": {"vctrl": 1.0}, "step": {"vctrl": 0.9}}, pool, started)
        runs = bench.whole_runs(None, decks, ahead, pool, started)
    assert runs == {"ten": ("waves ten", 60.0), "step": ("waves step", 60.0)}
    assert sorted(ran) == [("step", 0.9), ("step", 1.0), ("ten", 1.0)]
    assert len(started) == 3 and started[1][1].is_set() and not started[0][1].is_set()
