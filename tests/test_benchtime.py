import pytest

from pasquad import benchtime
from pasquad.benchtime import BenchTimeError


def write_run(root, config, bench, run, text):
    folder = root / config / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    return folder / "command.log"


def test_last_printed_cpu_is_read(tmp_path):
    log = write_run(tmp_path, "pasquad", "vco", "tt", "fmax_ghz = 3.2\ncpu_min = 1.5\ncpu_min = 4.25\n")
    assert benchtime.printed_cpu(log) == pytest.approx(4.25)


@pytest.mark.parametrize("text", ["fmax_ghz = 3.2\n", "cpu_min = fast\n", "cpu_min = nan\n", "cpu_min = -1\n"])
def test_missing_or_garbled_cpu_fails(tmp_path, text):
    log = write_run(tmp_path, "pasquad", "vco", "tt", text)
    with pytest.raises(BenchTimeError):
        benchtime.printed_cpu(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(BenchTimeError):
        benchtime.printed_cpu(tmp_path / "command.log")


def test_over_budget_fails_unless_pending(tmp_path):
    write_run(tmp_path, "pasquad", "ringdiv", "tt", "cpu_min = 11.9\n")
    write_run(tmp_path, "pasquad", "ringdiv", "ss", "cpu_min = 24.0\n")
    write_run(tmp_path, "ringdiv", "ringdiv", "tt", "cpu_min = 6.0\n")
    lines, failures = benchtime.report(tmp_path, ["pasquad", "ringdiv"], set())
    assert failures == ["pasquad ringdiv ss: 24.0 CPU minutes, budget 12"]
    assert any("all" in line and "35.9" in line for line in lines)
    assert lines[-1].split()[-1] == "41.9"

    lines, failures = benchtime.report(tmp_path, ["pasquad", "ringdiv"], {"cpu-ringdiv"})
    assert failures == []
    assert any("over (cpu-ringdiv pending)" in line for line in lines)


def test_drawn_ring_has_its_own_budget(tmp_path):
    write_run(tmp_path, "ringdiv", "ringdiv", "tt", "cpu_min = 9.0\n")
    write_run(tmp_path, "pasquad", "ringdiv", "tt", "cpu_min = 9.0\n")
    _, failures = benchtime.report(tmp_path, ["pasquad", "ringdiv"], set())
    assert failures == ["ringdiv ringdiv tt: 9.0 CPU minutes, budget 8"]
    _, failures = benchtime.report(tmp_path, ["pasquad", "ringdiv"], {"cpu-ringdiv"})
    assert failures == ["ringdiv ringdiv tt: 9.0 CPU minutes, budget 8"]


def test_run_without_cpu_and_unknown_bench_fail(tmp_path):
    write_run(tmp_path, "pasquad", "loop", "ff", "loop bench failed\n")
    write_run(tmp_path, "pasquad", "jitter", "tt", "cpu_min = 1\n")
    _, failures = benchtime.report(tmp_path, ["pasquad"], set())
    assert len(failures) == 3
    assert any("no cpu_min" in failure for failure in failures)
    assert any("no budget" in failure for failure in failures)
    assert "no bench run printed its CPU" in failures


def test_missing_configuration_fails(tmp_path):
    write_run(tmp_path, "pasquad", "vco", "tt", "cpu_min = 1\n")
    assert benchtime.main(["--runs", str(tmp_path), "--pending", str(write_pending(tmp_path)),
                           "pasquad", "ringdiv"]) == 1


def test_main_passes_within_budget(tmp_path, capsys):
    write_run(tmp_path, "pasquad", "quad", "tt-1", "cpu_min = 2.4\n")
    write_run(tmp_path, "pasquad", "quad", "tt-2", "cpu_min = 2.0\n")
    assert benchtime.main(["--runs", str(tmp_path), "--pending", str(write_pending(tmp_path)), "pasquad"]) == 0
    assert "4.4" in capsys.readouterr().out


def write_pending(tmp_path):
    path = tmp_path / "pending"
    path.write_text("monitor  bench not built yet\n")
    return path
