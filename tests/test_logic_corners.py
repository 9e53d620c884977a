import os
import tomllib

import pytest

from benches.logic_corners import (CORNERS, NAMES, CornerError, corner_entry, corner_figures, corner_parameters,
                                   from_runs, generate, parameters_of, printed, trim_half, trim_step_hz)

PREVIOUS = {
    "source": "typed in",
    "vdd_v": 1.8, "ring_code0_hz": 1047e6, "ring_code63_hz": 560e6, "ring_code64_hz": 590e6,
    "ring_code127_hz": 368e6, "ring_trimmed_code": 32, "ring_trimmed_hz": 753.1e6, "ring_lock_ghz": [2.7487, 3.3675],
    "vco_at_vmid_ghz": [3.2 - 0.025 * band for band in range(16)],
    "kvco_mhz_v": [81.5, 87.0], "icp_ua": [579.6, 581.1], "filter_total_pf": 31.8,
}


def test_printed_figures_only(tmp_path):
    text = "case x: pass\ntrim_code = 31\n# lock 2.5 GHz\nlock_lo_ghz = 2.501\nbad = n/a\nodd = nan\ntrim_code = 30\n"
    path = tmp_path / "command.log"
    path.write_text(text)
    assert printed(path) == {"trim_code": 30.0, "lock_lo_ghz": 2.501}


RINGDIV = {"trim_code": 31, "trim_residual_pct": 0.4, "trim_fast_mhz": 1050, "trim_code63_mhz": 580,
           "trim_code64_mhz": 610, "trim_slow_mhz": 370, "lock_lo_ghz": 2.501, "lock_hi_ghz": 3.270}


def test_ring_figures_from_the_ringdiv_bench_before_the_model():
    ringdiv = RINGDIV
    model = {"trim": 30, "ring_free_mhz": 748.0, "ring_centre_mhz": 720.0, "ring_lock_mhz": 90.0,
             "kvco_mhz_v": 84.0, "icp_up_ua": 570.0, "icp_down_ua": 590.0, "c1_pf": 30.1, "c2_pf": 1.2, "c3_pf": 0.9}
    found, given = from_runs(ringdiv, {}, model)
    assert found["ring_trimmed_code"] == 31 and given["ring_trimmed_code"] == "ringdiv"
    assert found["ring_trimmed_hz"] == pytest.approx(753e6)
    assert found["ring_code0_hz"] == pytest.approx(1.05e9) and found["ring_code127_hz"] == pytest.approx(370e6)
    assert found["ring_code63_hz"] == pytest.approx(580e6) and found["ring_code64_hz"] == pytest.approx(610e6)
    assert found["ring_lock_ghz"] == [2.501, 3.270]
    assert found["kvco_mhz_v"] == [84.0, 84.0] and given["kvco_mhz_v"] == "model"
    assert found["icp_ua"] == [570.0, 590.0]
    assert found["filter_total_pf"] == pytest.approx(32.2)

    # the model's ring: lock edges at the VCO are four times centre less and plus the half range; its trim
    # is never taken, so the trimmed code always comes with the ends it is checked against
    found, given = from_runs(None, {}, model)
    assert "ring_trimmed_code" not in found and "ring_trimmed_hz" not in found
    assert found["ring_lock_ghz"] == pytest.approx([2.52, 3.24])
    assert given["ring_lock_ghz"] == "model"


@pytest.mark.parametrize("name", ["trim_code63_mhz", "trim_code64_mhz", "trim_code", "trim_slow_mhz"])
def test_a_ringdiv_run_without_a_trim_figure_is_refused(name):
    ringdiv = {key: value for key, value in RINGDIV.items() if key != name}
    with pytest.raises(CornerError, match=name):
        from_runs(ringdiv, {}, {})
    with pytest.raises(CornerError):
        from_runs({}, {}, {})


def test_each_trim_half_from_its_own_ends():
    figures = dict(PREVIOUS, ring_code0_hz=1000e6, ring_code63_hz=500e6, ring_code64_hz=800e6, ring_code127_hz=400e6)
    ring = parameters_of(figures, "known answer")["ring_hz"]
    assert len(ring) == 128
    assert [ring[code] for code in (0, 63, 64, 127)] == pytest.approx([1000e6, 500e6, 800e6, 400e6])

    # a slope of 1/63 a code in both halves: code 21 of each runs at 3/4 of its half's first code
    assert ring[21] == pytest.approx(750e6) and ring[85] == pytest.approx(600e6)
    assert all(ring[code] > ring[code + 1] for code in range(127) if code != 63)
    assert trim_step_hz(ring, 21) == pytest.approx(ring[20] - ring[21])
    assert trim_step_hz(ring, 63) == pytest.approx(ring[62] - ring[63])
    assert trim_step_hz(ring, 64) == pytest.approx(ring[64] - ring[65])

    # codes 63 and 64 swapped: each stays at its own code, so the halves now overlap the other way
    swapped = parameters_of(dict(figures, ring_code63_hz=800e6, ring_code64_hz=500e6), "swapped")["ring_hz"]
    assert swapped[63] == pytest.approx(800e6) and swapped[64] == pytest.approx(500e6)
    assert swapped[96] < ring[96] and swapped[32] > ring[32]


@pytest.mark.parametrize("fastest, slowest", [(500e6, 1000e6), (800e6, 800e6), (800e6, 0.0)])
def test_a_half_that_does_not_slow_as_it_rises_is_refused(fastest, slowest):
    with pytest.raises(CornerError):
        trim_half(fastest, slowest)
    figures = dict(PREVIOUS, ring_code64_hz=fastest, ring_code127_hz=slowest)
    with pytest.raises(CornerError):
        parameters_of(figures, "backwards")


@pytest.mark.parametrize("key", ["ring_code0_hz", "ring_code63_hz", "ring_code64_hz", "ring_code127_hz"])
def test_a_table_without_an_end_code_is_refused(tmp_path, key):
    table = tmp_path / "corners.toml"
    table.write_text("[tt]\n" + "\n".join(f"{name} = {value!r}" for name, value in PREVIOUS.items()
                                           if name not in (key, "source")) + "\n")
    with pytest.raises(CornerError, match=key):
        corner_parameters("tt", table)


@pytest.mark.parametrize("corner", NAMES)
def test_the_table_gives_the_trimmed_frequency_within_a_step(corner):
    figures = corner_figures(corner)
    ring = corner_parameters(corner)["ring_hz"]
    code = figures["ring_trimmed_code"]
    assert "ringdiv" in figures["source"] and "kept_from" not in figures
    assert abs(ring[code] - figures["ring_trimmed_hz"]) <= trim_step_hz(ring, code), (
        f"code {code}: {ring[code] / 1e6:.1f} MHz in the table, {figures['ring_trimmed_hz'] / 1e6:.1f} MHz measured")


def test_vco_ends_replace_the_typed_bands():
    vco = {"fmax_ghz": 3.228, "fmin_ghz": 2.749, "kvco_min_mhz_v": 80.0, "kvco_max_mhz_v": 90.0}
    entry, source = corner_entry(PREVIOUS, {"vco": vco}, {"vco": "build/run"})
    assert entry["vco_ends_ghz"] == [3.228, 2.749] and "vco_at_vmid_ghz" not in entry
    assert entry["kvco_mhz_v"] == [80.0, 90.0]
    assert "vco build/run" in source and "ring_code0_hz" in source and "kvco_mhz_v" not in source
    assert entry["kept_from"] == "typed in"


def test_a_figure_with_no_run_and_no_previous_value_is_refused():
    previous = {key: value for key, value in PREVIOUS.items() if key != "icp_ua"}
    with pytest.raises(CornerError):
        corner_entry(previous, {}, {})
    entry, source = corner_entry(PREVIOUS, {}, {})
    assert entry["icp_ua"] == PREVIOUS["icp_ua"] and "none found" in source


def test_the_table_is_written_from_the_newest_run(tmp_path):
    table = tmp_path / "corners.toml"
    corners = "\n".join(f"[{name}]\nsource = \"typed in\"\n" + "\n".join(
        f"{key} = {value!r}" for key, value in PREVIOUS.items() if key != "source") for name in ("tt", "ss", "ff"))
    table.write_text(corners + "\n")
    trim = "".join(f"{name} = {value}\n" for name, value in RINGDIV.items() if not name.startswith("lock"))
    for folder, lock_low, when in (("old", 2.40, 1000), ("new", 2.50, 2000)):
        log = tmp_path / "runs" / folder / "spec" / "ringdiv" / "tt" / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"{trim}lock_lo_ghz = {lock_low}\nlock_hi_ghz = 3.27\n")
        os.utime(log, (when, when))
    (log.parent / "cells.spice").write_text("* ringdiv, extracted by Magic\n")
    generate(table, tmp_path / "runs")
    written = tomllib.loads(table.read_text())
    assert "spec/ringdiv/tt, commit not recorded, of 1970-01-01 00:33 UTC (ring divider extracted)" in written["tt"]["source"]
    assert table.read_text().startswith("# Generated by `python -m benches.logic_corners`")
    assert written["tt"]["ring_lock_ghz"] == [2.5, 3.27]
    assert "runs/new/spec/ringdiv/tt" in written["tt"]["source"]
    assert written["ss"]["ring_lock_ghz"] == PREVIOUS["ring_lock_ghz"]
    assert written["tt"]["ring_code64_hz"] == pytest.approx(610e6) and written["ss"]["ring_code64_hz"] == 590e6
    parameters = corner_parameters("tt", table)
    assert parameters["ring_lock_hz"] == pytest.approx((3.27e9 - 2.5e9) / 8)
    assert parameters["ring_hz"][63] == pytest.approx(580e6)
    with pytest.raises(CornerError):
        corner_parameters("fs", table)


def test_a_gathered_run_names_its_own_folder_and_commit(tmp_path):
    table = tmp_path / "corners.toml"
    table.write_text("".join(f"[{name}]\n" + "".join(f"{key} = {value!r}\n" for key, value in PREVIOUS.items()
                                                     if key != "source") for name in NAMES))
    tree = tmp_path / "runs" / "ringdiv-tt"
    log = tree / "spec" / "ringdiv" / "tt" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{name} = {value}\n" for name, value in RINGDIV.items()))
    (tree / "origin").write_text("/elsewhere/build/signoff/pasquad.sim.ringdiv/spec/ringdiv/tt 0123abc\n")
    generate(table, tmp_path / "runs")
    source = tomllib.loads(table.read_text())["tt"]["source"]
    assert "ringdiv /elsewhere/build/signoff/pasquad.sim.ringdiv/spec/ringdiv/tt at 0123abc of " in source

    # an origin without its commit is refused
    (tree / "origin").write_text("/elsewhere/build/signoff/pasquad.sim.ringdiv/spec/ringdiv/tt\n")
    with pytest.raises(CornerError):
        generate(table, tmp_path / "runs")
