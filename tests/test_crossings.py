import json
from pathlib import Path

import pytest

from benches import crossings
from pasquad.waves import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_verdict_against_each_bound():
    assert crossings.verdict(2.5, 1.9, 3.1) == "pass"
    assert crossings.verdict(1.8, 1.9, 3.1) == "miss"
    assert crossings.verdict(3.2, 1.9, 3.1) == "miss"
    assert crossings.verdict(2.93, None, 2.93) == "pass"
    assert crossings.verdict(2.94, None, 2.93) == "miss"
    assert crossings.verdict(3.06, 3.07, None) == "miss"


def test_verdict_without_a_value_is_a_miss():
    assert crossings.verdict(None, 1, 1) == "miss"
    assert crossings.verdict(float("nan"), 0, None) == "miss"
    assert crossings.verdict(None) == "miss"
    assert crossings.verdict(5.0) == ""


def test_slow_cold_header_has_slow_devices_and_high_passives():
    text = crossings.header("ss", 1.71, -40, "high")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "_nom" not in text and "typical" not in text
    assert ".temp -40" in text and ".param vdd=1.71" in text and ".option seed=1" in text


def test_fast_header_takes_high_passives_against_fast_devices():
    text = crossings.header("ff", 1.89, -40, "high")
    assert "parameters_fet_ff.spice" in text and "parameters_res_high.spice" in text
    assert "res_low" not in text and "cap_low" not in text


def test_header_refuses_an_unknown_passive_corner():
    with pytest.raises(MeasurementError):
        crossings.header("ss", 1.71, -40, "nom")


def test_header_fails_on_a_missing_kit_file(tmp_path):
    (tmp_path / "sky130.lib.spice").write_text(
        ".lib ss\n.include continuous/parameters_res_nom.spice\n.endl ss\n")
    with pytest.raises(MeasurementError):
        crossings.header("ss", 1.71, -40, "high", kit=tmp_path)


def test_pump_deck_keeps_only_its_held_sweep():
    text = crossings.held_mismatch_deck((CASES / "crossings_pump_deck.sp").read_text())
    assert "foreach level 0.5 0.6 0.7" in text and "print dc_mismatch_pct" in text
    assert "tran" not in text and "lock_offset_ps" not in text and "leak_na" not in text
    assert text.rstrip().endswith(".end") and ".endc" in text


def test_pump_deck_without_its_marks_fails():
    text = (CASES / "crossings_pump_deck.sp").read_text().replace("* leakage: en low", "* off")
    with pytest.raises(MeasurementError):
        crossings.held_mismatch_deck(text)


def test_ramp_deck_raises_supplies_enable_and_high_trims_from_zero():
    text = crossings.ramp_deck((CASES / "crossings_ring_deck.sp").read_text(), 1.71, ramp=1e-7, stop=1.4e-7)
    lines = text.splitlines()
    for name in ("vring vring", "vbuffer vbuffer", "vaux vaux", "ven en", "vtrim0 trim0", "vtrim6 trim6"):
        assert f"{name} 0 pwl(0 0 1e-07 1.71)" in lines
    assert "vtrim1 trim1 0 0" in lines and "vinjp sourcep 0 1.15" in lines
    assert ".tran 1.5e-11 1.4e-07" in lines


def test_ramp_deck_without_a_supply_fails():
    text = (CASES / "crossings_ring_deck.sp").read_text().replace("vaux vaux 0 1.71\n", "")
    with pytest.raises(MeasurementError):
        crossings.ramp_deck(text, 1.71)


def test_a_start_row_is_one_when_the_ring_runs_and_a_miss_when_it_latches_or_fails():
    ran = crossings.start_row("slow_passives_low", 127, lambda: 395e6)
    assert (ran["figure"], ran["value"], ran["verdict"]) == ("start_code127", 1, "pass")
    latched = crossings.start_row("slow_passives_low", 64, lambda: None)
    assert (latched["value"], latched["verdict"], latched["note"]) == (0, "miss", crossings.START_NOTE)

    def failing():
        raise MeasurementError("operating point from the transient fallback")
    failed = crossings.start_row("slow_passives_low", 0, failing)
    assert failed["value"] is None and failed["verdict"] == "miss" and "transient fallback" in failed["note"]


def test_deck_figures_fail_on_a_failed_measure_or_a_missing_figure():
    assert crossings.deck_figures("offset_mv = -1.5\nhysteresis_mv = 2\n", ["offset_mv"]) == {"offset_mv": -1.5}
    with pytest.raises(MeasurementError):
        crossings.deck_figures("meas tran flip when v(qsign)=0.9 rise=1 failed!\noffset_mv = 1\n", ["offset_mv"])
    with pytest.raises(MeasurementError):
        crossings.deck_figures("hysteresis_mv = 2\n", ["offset_mv"])


def test_collect_marks_a_task_not_run(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "OUTPUT", tmp_path)
    (tmp_path / "slow_cold").mkdir()
    row = crossings.result("slow_cold", "lpf", "pm_deg", 60.0, "deg", 55, None)
    (tmp_path / "slow_cold" / "lpf.json").write_text(json.dumps([row]))
    rows = crossings.collect(["slow_cold"], ["lpf", "pfd"])
    assert rows[0]["verdict"] == "pass"
    assert rows[1]["block"] == "pfd" and rows[1]["verdict"] == "miss" and "not run" in rows[1]["note"]


def test_first_flip_is_the_earlier_trip():
    log = "flip                =  1.941600e-05\nother = 1\nflip                =  7.946965e-09\n"
    assert crossings.first_flip(log) == pytest.approx(7.946965e-09)
    assert crossings.first_flip("flip = 2e-6\nflip = 1e-5\n") == pytest.approx(2e-6)


def test_first_flip_needs_both_trips():
    with pytest.raises(MeasurementError):
        crossings.first_flip("flip                =  1.941600e-05\n")
    with pytest.raises(MeasurementError):
        crossings.first_flip("trip_up_mv = 8.1\n")


BUDGET = (1.32e-3, 0.599e-3, 74.8e-12, 63.9e-12, 0.35)


def test_buffer_rows_carry_duty_edges_and_power_in_their_units():
    rows = {row["figure"]: row for row in crossings.buffer_figures("slow_cold", BUDGET)}
    assert rows["sampler_duty_err_pct"]["value"] == pytest.approx(0.35)
    assert rows["sampler_rise_ps"]["value"] == pytest.approx(74.8)
    assert rows["sampler_fall_ps"]["value"] == pytest.approx(63.9)
    assert rows["power_mw"]["value"] == pytest.approx(0.599)
    assert all(row["block"] == "phbuf" and row["verdict"] == "pass" for row in rows.values())


def test_buffer_rows_miss_a_duty_past_three_percent_and_a_slow_edge():
    rows = {row["figure"]: row for row in crossings.buffer_figures("fast_hot", (0, 0.5e-3, 86e-12, 70e-12, 3.2))}
    assert rows["sampler_duty_err_pct"]["verdict"] == "miss"
    assert rows["sampler_rise_ps"]["verdict"] == "miss"
    assert rows["sampler_fall_ps"]["verdict"] == "pass"


def test_buffer_rows_refuse_a_short_budget():
    with pytest.raises(ValueError):
        crossings.buffer_figures("fast_hot", BUDGET[:4])


def test_a_failed_buffer_run_is_a_missed_row():
    class Failing:
        def budget_run(self, code):
            raise MeasurementError("0 rising edges")

    rows = crossings.buffer_rows("slow_cold", Failing(), 9)
    assert len(rows) == 1 and rows[0]["block"] == "phbuf" and rows[0]["verdict"] == "miss"
    assert "0 rising edges" in rows[0]["note"]
