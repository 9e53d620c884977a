import numpy as np
import pytest

from pasquad import ringdiv
from pasquad.waves import MeasurementError


def pair(frequency, stop, phase=0.0, points=80):
    t = np.linspace(0, stop, int(stop * frequency * points) + 1)
    wave = np.sin(2 * np.pi * frequency * t + phase)
    return t, 0.9 + 0.9 * wave, 0.9 - 0.9 * wave


def test_ring_frequency_of_a_known_pair():
    t, plus, minus = pair(750e6, 40e-9)
    assert ringdiv.ring_frequency(t, plus, minus, 10e-9) == pytest.approx(750e6, rel=1e-3)


def test_swapped_pair_keeps_the_frequency_but_not_a_factor_of_two():
    t, plus, minus = pair(750e6, 40e-9)
    assert ringdiv.ring_frequency(t, minus, plus, 10e-9) == pytest.approx(750e6, rel=1e-3)
    assert ringdiv.ring_frequency(t, plus, minus, 10e-9) != pytest.approx(1.5e9, rel=0.1)


def test_quarter_rate_pair_is_locked_and_a_detuned_one_is_not():
    t = np.linspace(0, 60e-9, 60 * 3000 + 1)
    injp = 1.15 + 0.4 * np.sin(2 * np.pi * 3e9 * t)
    injn = 1.15 - 0.4 * np.sin(2 * np.pi * 3e9 * t)
    ring = np.sin(2 * np.pi * 750e6 * t + 0.7)
    assert ringdiv.divides_by_four(t, injp, injn, ring, -ring, 30e-9)
    slipping = np.sin(2 * np.pi * 760e6 * t)
    assert not ringdiv.divides_by_four(t, injp, injn, slipping, -slipping, 30e-9)
    third = np.sin(2 * np.pi * 1e9 * t)
    assert not ringdiv.divides_by_four(t, injp, injn, third, -third, 30e-9)


def test_transition_of_a_known_ramp():
    period = 1e-9
    t = np.linspace(0, 10e-9, 100001)
    phase = (t % period) / period
    v = np.clip(np.where(phase < 0.5, phase * 20, (1 - phase) * 20 - 0.0), 0, 1)
    rise = ringdiv.transition(t, v, 0.1, 0.9, rising=True)
    assert rise == pytest.approx(0.8 / 20 * period, rel=0.02)
    fall = ringdiv.transition(t, v, 0.1, 0.9, rising=False)
    assert fall == pytest.approx(0.8 / 20 * period, rel=0.02)


def test_transition_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        ringdiv.transition(t, np.zeros_like(t), 0.1, 0.9)


@pytest.mark.parametrize("inside, outside", [(3.0e9, 3.4e9), (3.0e9, 2.6e9)])
def test_edge_bisection_finds_the_boundary_from_either_side(inside, outside):
    low, high = 2.8e9, 3.25e9
    found = ringdiv.edge(lambda f: low <= f <= high, inside, outside, 5e6)
    boundary = high if outside > inside else low
    assert abs(found - boundary) <= 5e6
    assert low <= found <= high


def linear_trim(fast, step, ratio):
    return {code: (fast / (1 + step * (code % 64))) / (ratio if code >= 64 else 1) for code in range(128)}


def test_trim_figures_of_a_known_trim():
    codes = linear_trim(1.0e9, 0.012, 1.5)
    step, span, overlap = ringdiv.trim_figures(codes)
    assert step == pytest.approx(1.2, rel=1e-6)
    assert span == pytest.approx(1.756 * 1.5, rel=1e-3)
    assert overlap == pytest.approx(100 * (1e9 / 1.5 - 1e9 / 1.756) / 750e6, rel=1e-3)


def test_trim_figures_report_a_gap_as_negative_overlap():
    codes = linear_trim(1.0e9, 0.012, 2.2)
    assert ringdiv.trim_figures(codes)[2] < 0


def test_trim_figures_refuse_a_reversed_trim_and_missing_codes():
    codes = linear_trim(1.0e9, 0.012, 1.5)
    reversed_codes = {code: 1 / value for code, value in codes.items()}
    with pytest.raises(MeasurementError):
        ringdiv.trim_figures(reversed_codes)
    del codes[127]
    with pytest.raises(MeasurementError):
        ringdiv.trim_figures(codes)


def test_centre_shift_sign():
    assert ringdiv.centre_shift(2.9e9, 3.3e9, 750e6) == pytest.approx(100 * (3.1 / 3.0 - 1))
    assert ringdiv.centre_shift(2.7e9, 3.1e9, 750e6) < 0
    with pytest.raises(MeasurementError):
        ringdiv.centre_shift(3.1e9, 2.9e9, 750e6)


def _bench(tmp_path):
    bench = ringdiv.RingBench.__new__(ringdiv.RingBench)
    bench.folder = tmp_path
    bench.names = iter(range(100))
    bench.guard = __import__("threading").Lock()
    bench.held_starts = 0
    return bench


def _fake_run(fallbacks):
    """Stand-in for spice.run: writes a 1 GHz sine pair; the first `fallbacks` runs report the transient op."""
    calls = []

    def run(deck, name, folder):
        held = "held" in deck
        t = np.linspace(0, (30e-9 + (ringdiv.HELD_DELAY if held else 0)), 3001)
        wave = np.sin(2 * np.pi * 1e9 * t)
        np.savetxt(folder / f"{name}.txt", np.column_stack([t, wave, t, -wave]))
        calls.append(name)
        return "Note: Transient op started\n" if len(calls) <= fallbacks else "Note: Starting true gmin stepping\n"
    return run, calls


def test_a_fallback_start_runs_again_from_reset_with_its_time_shifted(tmp_path, monkeypatch):
    run, calls = _fake_run(1)
    monkeypatch.setattr(ringdiv.spice, "run", run)
    bench = _bench(tmp_path)
    (t, plus), (_, minus) = bench.simulate("deck", ("a", "b"), "held deck")
    assert calls == ["run0", "run1"] and bench.held_starts == 1
    assert 0 <= t[0] < 0.03e-9 and t[-1] == pytest.approx(30e-9)
    assert ringdiv.ring_frequency(t, plus, minus, 10e-9) == pytest.approx(1e9, rel=1e-3)


def test_a_direct_start_is_kept_as_it_is(tmp_path, monkeypatch):
    run, calls = _fake_run(0)
    monkeypatch.setattr(ringdiv.spice, "run", run)
    bench = _bench(tmp_path)
    (t, _), _ = bench.simulate("deck", ("a", "b"), "held deck")
    assert calls == ["run0"] and bench.held_starts == 0 and t[-1] == pytest.approx(30e-9)


def test_a_fallback_without_a_reset_deck_or_in_reset_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ringdiv.spice, "run", _fake_run(1)[0])
    with pytest.raises(MeasurementError):
        _bench(tmp_path).simulate("deck", ("a", "b"))
    monkeypatch.setattr(ringdiv.spice, "run", _fake_run(2)[0])
    with pytest.raises(MeasurementError):
        _bench(tmp_path).simulate("deck", ("a", "b"), "held deck")


def test_started_frequency_of_a_known_pair_either_way_round():
    t, plus, minus = pair(400e6, 45e-9)
    assert ringdiv.started_frequency(t, plus, minus, 25e-9, least=6) == pytest.approx(400e6, rel=1e-3)
    assert ringdiv.started_frequency(t, minus, plus, 25e-9, least=6) == pytest.approx(400e6, rel=1e-3)
    t, plus, minus = pair(1e9, 140e-9)
    assert ringdiv.started_frequency(t, plus, minus, 100e-9) == pytest.approx(1e9, rel=1e-3)


def latched_pair(stop=45e-9, latched_after=None, frequency=500e6):
    """A pair ringing until latched_after, then held in the latch (plus high, minus low); flat throughout without it."""
    t = np.linspace(0, stop, 9001)
    wave = np.sin(2 * np.pi * frequency * t) if latched_after is not None else np.zeros_like(t)
    plus, minus = 0.9 + 0.8 * wave, 0.9 - 0.8 * wave
    if latched_after is not None:
        plus[t > latched_after], minus[t > latched_after] = 1.7, 0.1
    return t, plus, minus


def test_a_latched_or_flat_pair_reads_none():
    assert ringdiv.started_frequency(*latched_pair(), 25e-9, least=6) is None
    assert ringdiv.started_frequency(*latched_pair(latched_after=20e-9), 25e-9, least=6) is None
    low = np.full(9001, 0.05)
    assert ringdiv.started_frequency(np.linspace(0, 45e-9, 9001), low, low, 25e-9, least=6) is None


def test_too_few_crossings_read_none():
    t, plus, minus = pair(200e6, 45e-9)
    assert ringdiv.started_frequency(t, plus, minus, 25e-9, least=6) is None
    assert ringdiv.started_frequency(t, plus, minus, 25e-9, least=4) == pytest.approx(200e6, rel=1e-3)


@pytest.mark.parametrize("garble", ["empty", "short column", "nan", "backwards", "ends early"])
def test_started_frequency_refuses_missing_or_garbled_input(garble):
    t, plus, minus = pair(400e6, 45e-9)
    if garble == "empty":
        t = plus = minus = np.array([])
    elif garble == "short column":
        plus = plus[:-1]
    elif garble == "nan":
        minus = minus.copy()
        minus[len(minus) // 2] = np.nan
    elif garble == "backwards":
        t = t.copy()
        t[100], t[101] = t[101], t[100]
    else:
        keep = t < 20e-9
        t, plus, minus = t[keep], plus[keep], minus[keep]
    with pytest.raises(MeasurementError):
        ringdiv.started_frequency(t, plus, minus, 25e-9, least=6)


def test_the_logic_start_holds_en_low_through_the_operating_point(tmp_path):
    deck = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv", "bias", "phbuf", "tspc8"])).deck(
        (85.0, 1.71), 64, stop=ringdiv.START_STOP, released=True)
    lines = deck.splitlines()
    assert "ven en 0 pwl(0 0 1e-09 0 1.1e-09 1.71)" in lines
    assert "vtrim6 trim6 0 1.71" in lines and "vtrim0 trim0 0 0" in lines
    assert "vinjp sourcep 0 1.15" in lines and "vinjn sourcen 0 1.15" in lines
    assert f".tran {ringdiv.FREE_STEP} {ringdiv.START_STOP}" in lines
    assert {line.split()[1] for line in lines if line.startswith("cw_top_")} == set(ringdiv.TOP_NETS)
    kicked = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv", "bias", "phbuf", "tspc8"])).deck((85.0, 1.71), 64)
    assert not any(line.startswith("cw_top_") for line in kicked.splitlines())


def _start_bench(tmp_path, monkeypatch, log="Note: Starting true gmin stepping\n", latched=False):
    bench = _bench(tmp_path)
    bench.logic_cache, bench.logic_locks = {}, {}
    bench.deck = lambda condition, code, stop=0, saved=(), released=False: f"stop {stop!r} released {released}"
    decks = []

    def run(deck, name, folder):
        decks.append(deck)
        t, plus, minus = latched_pair(ringdiv.START_STOP) if latched else pair(400e6, ringdiv.START_STOP)
        np.savetxt(folder / f"{name}.txt", np.column_stack([t, plus, t, minus]))
        return log
    monkeypatch.setattr(ringdiv.spice, "run", run)
    return bench, decks


def test_a_logic_start_is_run_once_and_read_over_its_window(tmp_path, monkeypatch):
    bench, decks = _start_bench(tmp_path, monkeypatch)
    assert bench.logic_start((85.0, 1.71), 127) == pytest.approx(400e6, rel=1e-3)
    assert bench.logic_start((85.0, 1.71), 127) == pytest.approx(400e6, rel=1e-3)
    assert decks == [f"stop {ringdiv.START_STOP!r} released True"]
    bench, _ = _start_bench(tmp_path, monkeypatch, latched=True)
    assert bench.logic_start((85.0, 1.71), 64) is None


def test_a_logic_start_from_the_transient_fallback_fails(tmp_path, monkeypatch):
    bench, decks = _start_bench(tmp_path, monkeypatch, log="Note: Transient op started\n")
    with pytest.raises(MeasurementError):
        bench.logic_start((85.0, 1.71), 64)
    assert len(decks) == 1 and bench.held_starts == 0


def drifting_pair(frequency, stop, drift_per_ns, points=200):
    """A pair whose frequency rises by drift_per_ns (a fraction) every nanosecond."""
    t = np.linspace(0, stop, int(stop * frequency * points) + 1)
    phase = 2 * np.pi * frequency * (t + 0.5 * drift_per_ns * t ** 2 / 1e-9)
    return t, 0.9 + 0.9 * np.sin(phase), 0.9 - 0.9 * np.sin(phase)


def test_settled_frequency_of_a_known_pair():
    t, plus, minus = pair(750e6, 44e-9)
    assert ringdiv.settled_frequency(t, plus, minus, 28e-9) == pytest.approx(750e6, rel=1e-4)
    t, plus, minus = pair(370e6, 44e-9)
    assert ringdiv.settled_frequency(t, plus, minus, 28e-9) == pytest.approx(370e6, rel=1e-4)


def test_a_pair_still_speeding_up_is_refused_and_a_slight_drift_passes():
    t, plus, minus = drifting_pair(650e6, 44e-9, 4e-4)
    with pytest.raises(ringdiv.Unsettled):
        ringdiv.settled_frequency(t, plus, minus, 28e-9)
    t, plus, minus = drifting_pair(650e6, 44e-9, -4e-4)
    with pytest.raises(ringdiv.Unsettled):
        ringdiv.settled_frequency(t, plus, minus, 28e-9)
    t, plus, minus = drifting_pair(650e6, 44e-9, 5e-5)
    assert ringdiv.settled_frequency(t, plus, minus, 28e-9) == pytest.approx(650e6 * (1 + 36 * 5e-5), rel=5e-4)


@pytest.mark.parametrize("garble", ["short column", "nan", "ends early", "flat"])
def test_settled_frequency_refuses_garbled_runs(garble):
    t, plus, minus = pair(750e6, 44e-9)
    if garble == "short column":
        minus = minus[:-10]
    elif garble == "nan":
        plus = plus.copy()
        plus[len(plus) // 2] = np.nan
    elif garble == "ends early":
        keep = t < 20e-9
        t, plus, minus = t[keep], plus[keep], minus[keep]
    else:
        plus = minus.copy()
    with pytest.raises(MeasurementError):
        ringdiv.settled_frequency(t, plus, minus, 28e-9)


def _free_bench(tmp_path, monkeypatch, settled_from):
    """A bench whose runs settle only when they stop at or after settled_from."""
    bench = _bench(tmp_path)
    bench.free_cache = {}
    bench.free_locks = {}
    bench.extended = 0
    bench.deck = lambda condition, code, stop=0, saved=(), held=False: f"stop {stop!r}"
    stops = []

    def run(deck, name, folder):
        stop = float(deck.split()[1])
        stops.append(stop)
        if stop >= settled_from:
            t, plus, minus = pair(750e6, stop)
        else:
            t, plus, minus = drifting_pair(750e6, stop, 4e-4)
        np.savetxt(folder / f"{name}.txt", np.column_stack([t, plus, t, minus]))
        return "Note: Starting true gmin stepping\n"
    monkeypatch.setattr(ringdiv.spice, "run", run)
    return bench, stops


def test_an_unsettled_run_is_extended_once(tmp_path, monkeypatch):
    bench, stops = _free_bench(tmp_path, monkeypatch, ringdiv.FREE_STOP + ringdiv.EXTENSION)
    assert bench.free_running((27.0, 1.8), 5) == pytest.approx(750e6, rel=1e-4)
    assert stops == pytest.approx([ringdiv.FREE_STOP, ringdiv.FREE_STOP + ringdiv.EXTENSION])
    assert bench.extended == 1


def test_a_run_unsettled_after_its_extension_fails(tmp_path, monkeypatch):
    bench, stops = _free_bench(tmp_path, monkeypatch, 1.0)
    with pytest.raises(ringdiv.Unsettled):
        bench.free_running((27.0, 1.8), 5)
    assert len(stops) == 2


def test_a_settled_run_is_read_once(tmp_path, monkeypatch):
    bench, stops = _free_bench(tmp_path, monkeypatch, 0.0)
    bench.free_running((27.0, 1.8), 5)
    assert len(stops) == 1 and bench.extended == 0


@pytest.mark.parametrize("low, high, margin", [
    (2.90e9, 3.20e9, 100e6),
    (2.80e9, 3.05e9, 50e6),
    (3.02e9, 3.30e9, -20e6),
    (2.60e9, 2.98e9, -20e6),
])
def test_lock_margin_is_the_nearer_edge_and_negative_on_the_wrong_side(low, high, margin):
    assert ringdiv.lock_margin(low, high) == pytest.approx(margin)


def test_lock_margin_refuses_an_empty_range():
    with pytest.raises(MeasurementError):
        ringdiv.lock_margin(3.1e9, 2.9e9)


def test_top_wires_on_the_bench_nets():
    wires = ringdiv.top_wires(ringdiv.TOP.read_text())
    assert "cw_top_ph90 ph90 0 3f" in wires and "cw_top_ib_ring ib_ring 0 20f" in wires
    assert len(wires) == len(ringdiv.TOP_NETS)
    with pytest.raises(MeasurementError):
        ringdiv.top_wires(ringdiv.TOP.read_text().replace("cw_tap_i", "* cw_tap_i"))


class _Corner:
    temp, vdd = 27.0, 1.8

    def __init__(self, folder, cells):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("".join(f".subckt {cell} a b\n.ends\n" for cell in cells))

    def prelude(self, *includes):
        return "\n".join([f".include {self.netlist}"] + [f".include {path}" for path in includes])


def test_drawn_deck_brings_the_neighbours_and_the_top_wires(tmp_path):
    deck = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv"]), drawn=True).deck((27.0, 1.8), 31, 3.0e9)
    for cell in ringdiv.NEIGHBOURS:
        assert f"cells/{cell}.spice" in deck
    assert "cw_top_ph0 ph0 0 3f" in deck and "cw_top_fb_pfd fb_pfd 0 6f" in deck


def test_drawn_deck_keeps_neighbours_that_the_netlist_has(tmp_path):
    deck = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv", "bias", "phbuf"]), drawn=True).deck((27.0, 1.8), 31)
    assert "cells/tspc8.spice" in deck and "cells/bias.spice" not in deck


def test_klu_only_where_asked(tmp_path):
    corner = _Corner(tmp_path, ["ringdiv", "bias", "phbuf", "tspc8"])
    assert ".options klu" not in ringdiv.RingBench(corner).deck((27.0, 1.8), 31)
    deck = ringdiv.RingBench(corner, klu=True).deck((27.0, 1.8), 31, 3.0e9)
    assert deck.index(".options klu") < deck.index(".tran")


def test_loop_deck_has_no_top_wires_and_drawn_needs_the_ring(tmp_path):
    deck = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv", "bias", "phbuf", "tspc8"])).deck((27.0, 1.8), 31)
    assert "cw_top" not in deck and "cells/" not in deck
    with pytest.raises(MeasurementError):
        ringdiv.RingBench(_Corner(tmp_path, ["bias"]), drawn=True)


def _range_bench(ranges, free):
    """A bench whose conditions lock over the given (low, high) ranges and run free as given."""
    bench = ringdiv.RingBench.__new__(ringdiv.RingBench)
    bench.guard = __import__("threading").Lock()
    bench.starts = {}
    bench.runs = 0

    def locked(condition, code, f):
        bench.runs += 1
        low, high = ranges[condition]
        return low <= f <= high
    bench.locked = locked
    bench.free_running = lambda condition, code: free[condition]
    return bench


HOLDS = {
    # the fastest ring has the highest low edge and the slowest the lowest high edge, as expected
    "expected": ({"a": (2.55e9, 3.25e9), "b": (2.40e9, 3.10e9), "c": (2.45e9, 3.05e9)},
                 {"a": 800e6, "b": 760e6, "c": 740e6}),
    # the order by speed is wrong on both sides
    "crossed": ({"a": (2.55e9, 3.25e9), "b": (2.62e9, 3.08e9), "c": (2.45e9, 3.20e9)},
                {"a": 700e6, "b": 760e6, "c": 800e6}),
    # c's range lies wholly below 3.0 GHz and below a's low edge
    "apart": ({"a": (2.75e9, 3.25e9), "b": (2.62e9, 3.08e9), "c": (2.10e9, 2.50e9)},
              {"a": 800e6, "b": 760e6, "c": 600e6}),
}


@pytest.mark.parametrize("case", HOLDS)
@pytest.mark.parametrize("direction", [-1, 1])
def test_worst_edge_matches_every_condition_searched_alone(case, direction):
    ranges, free = HOLDS[case]
    alone = []
    for condition in ranges:
        one = _range_bench(ranges, free)
        alone.append(one.lock_edge(condition, 31, direction))
    expected = max(alone) if direction < 0 else min(alone)
    bench = _range_bench(ranges, free)
    worst, own = bench.worst_edge(list(ranges), 31, direction)
    boundary = max(low for low, _ in ranges.values()) if direction < 0 else min(high for _, high in ranges.values())
    assert abs(worst - expected) <= ringdiv.RESOLUTION
    assert abs(worst - boundary) <= ringdiv.RESOLUTION and (worst - boundary) * direction <= 0
    assert set(own) == set(ranges)


def test_worst_edge_searches_only_the_expected_condition_when_the_others_lock_there():
    ranges, free = HOLDS["expected"]
    bench = _range_bench(ranges, free)
    worst, own = bench.worst_edge(list(ranges), 31, -1)
    assert abs(worst - 2.55e9) <= ringdiv.RESOLUTION
    assert own["b"] is None and own["c"] is None
    searched_alone = _range_bench(ranges, free)
    for condition in ranges:
        searched_alone.lock_edge(condition, 31, -1)
    assert bench.runs < searched_alone.runs / 2


def test_worst_edge_fails_when_a_condition_locks_nowhere():
    ranges, free = HOLDS["expected"]
    ranges = dict(ranges, c=(5.0e9, 5.1e9))
    with pytest.raises(MeasurementError):
        _range_bench(ranges, free).worst_edge(list(ranges), 31, -1)


def test_the_budget_run_is_the_lock_check_at_3_ghz(tmp_path):
    bench = ringdiv.RingBench(_Corner(tmp_path, ["ringdiv", "bias", "phbuf", "tspc8"]))
    runs = []
    t = np.linspace(0, ringdiv.LOCK_STOP, 45001)

    def simulate(deck, saved, held_deck=None):
        runs.append(saved)
        injection = 1.15 + 0.4 * np.sin(2 * np.pi * 3e9 * t)
        ring = np.sin(2 * np.pi * 750e6 * t)
        clock = 1.8 * (np.sin(2 * np.pi * 750e6 * t) > 0)
        waves = [injection, 2.3 - injection, ring, -ring, -1e-3 + 0 * t, -2e-3 + 0 * t] + [clock] * 4
        return [(t, wave) for wave in waves[:len(saved)]]
    bench.simulate = simulate
    assert bench.locked((27.0, 1.8), 31, 3.0e9)
    ring_power, buffer_power, *_ = bench.budget_run(31)
    assert len(runs) == 1 and runs[0] == ringdiv.LOCK_SAVED + ringdiv.BUDGET_SAVED
    assert ring_power == pytest.approx(1.8e-3) and buffer_power == pytest.approx(0.9e-3)
    assert bench.locked((27.0, 1.8), 31, 3.1e9) and bench.locked((85.0, 1.8), 31, 3.0e9)
    assert runs[1:] == [ringdiv.LOCK_SAVED, ringdiv.LOCK_SAVED]


@pytest.mark.parametrize("direction, guess", [(-1, 2.60e9), (-1, 2.79e9), (-1, 2.81e9), (-1, 2.95e9),
                                              (1, 3.10e9), (1, 3.24e9), (1, 3.26e9), (1, 3.45e9)])
def test_a_guessed_edge_is_the_boundary_from_either_side_of_it(direction, guess):
    low, high = 2.8e9, 3.25e9
    trials = []

    def locked(f):
        trials.append(f)
        return low <= f <= high
    found = ringdiv.guessed_edge(locked, guess, direction)
    boundary = high if direction > 0 else low
    assert abs(found - boundary) <= ringdiv.RESOLUTION and low <= found <= high
    assert len(trials) <= 12


def test_a_close_guess_takes_two_runs_and_a_far_one_more():
    count = []

    def locked(f):
        count.append(f)
        return 2.8e9 <= f <= 3.25e9
    assert ringdiv.guessed_edge(locked, 2.804e9, -1) == 2.804e9
    assert count == [2.804e9, 2.799e9]
    count.clear()
    assert ringdiv.guessed_edge(locked, 3.2535e9, 1) == 3.2485e9
    assert len(count) == 2
    count.clear()
    ringdiv.guessed_edge(locked, 3.0e9, -1)
    assert 2 < len(count) <= 12


def test_a_guessed_edge_fails_where_nothing_changes():
    with pytest.raises(ringdiv.NoEdge):
        ringdiv.guessed_edge(lambda f: True, 3.0e9, 1)
    with pytest.raises(ringdiv.NoEdge):
        ringdiv.guessed_edge(lambda f: False, 3.0e9, -1)
    with pytest.raises(MeasurementError):
        ringdiv.guessed_edge(lambda f: True, 3.0e9, 1, resolution=0)


@pytest.mark.parametrize("case", HOLDS)
@pytest.mark.parametrize("direction, half", [(-1, -0.2), (-1, -0.1), (1, 0.02), (1, 0.1)])
def test_worst_edge_from_a_half_range_matches_the_full_search(case, direction, half):
    ranges, free = HOLDS[case]
    boundary = max(low for low, _ in ranges.values()) if direction < 0 else min(high for _, high in ranges.values())
    for first in (None, *ranges):
        bench = _range_bench(ranges, free)
        worst, own = bench.worst_edge(list(ranges), 31, direction, half, first)
        assert abs(worst - boundary) <= ringdiv.RESOLUTION and (worst - boundary) * direction <= 0
        assert set(own) == set(ranges)


def test_worst_edge_with_the_right_first_condition_runs_once_more_a_condition():
    ranges, free = HOLDS["crossed"]
    searched = _range_bench(ranges, free)
    searched.worst_edge(list(ranges), 31, -1, 2.62e9 / (4 * 760e6) - 1, "b")
    assert searched.runs <= 3 + 2
    with pytest.raises(MeasurementError):
        _range_bench(ranges, free).worst_edge(list(ranges), 31, -1, -0.1, "d")


def test_worst_edge_does_not_retry_a_failed_run():
    ranges, free = HOLDS["crossed"]
    bench = _range_bench(ranges, free)
    checked = bench.locked

    def locked(condition, code, f):
        if condition == "c" and f < 3.0e9:
            raise MeasurementError("ngspice exited with 1")
        return checked(condition, code, f)
    bench.locked = locked
    with pytest.raises(MeasurementError) as failure:
        bench.worst_edge(list(ranges), 31, -1, -0.1, "a")
    assert not isinstance(failure.value, ringdiv.NoEdge)
