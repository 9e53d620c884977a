import os
import subprocess
import sys
import threading
import time

import pytest

from pasquad import spice


def test_cores_are_held_one_run_each(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "2")
    running, most, lock = [0], [0], threading.Lock()

    def job():
        with spice.core():
            with lock:
                running[0] += 1
                most[0] = max(most[0], running[0])
            time.sleep(0.3)
            with lock:
                running[0] -= 1

    threads = [threading.Thread(target=job) for _ in range(5)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 2


def test_core_is_given_back_after_a_failure(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "1")
    try:
        with spice.core():
            raise ValueError("run failed")
    except ValueError:
        pass
    with spice.core() as slot:
        assert slot == 0


def test_wait_reads_cpu_not_wall_time():
    burn = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 0.4: pass\ntime.sleep(0.6)"
    started = time.monotonic()
    code, cpu = spice._wait(subprocess.Popen([sys.executable, "-c", burn]), 30)
    assert code == 0
    assert time.monotonic() - started > 0.9
    assert cpu == pytest.approx(0.4, abs=0.15)


def test_wait_gives_the_exit_code_and_kills_at_the_timeout():
    code, _ = spice._wait(subprocess.Popen([sys.executable, "-c", "raise SystemExit(3)"]), 30)
    assert code == 3
    started = time.monotonic()
    code, cpu = spice._wait(subprocess.Popen([sys.executable, "-c", "import time; time.sleep(30)"]), 0.5)
    assert code is None and cpu == 0.0
    assert time.monotonic() - started < 5


def test_wait_stops_a_cancelled_run_with_its_cpu():
    cancel = threading.Event()
    threading.Timer(0.6, cancel.set).start()
    started = time.monotonic()
    with pytest.raises(spice.Cancelled) as stopped:
        spice._wait(subprocess.Popen([sys.executable, "-c", "while True: pass"]), 30, cancel)
    assert 0.5 < time.monotonic() - started < 5
    assert stopped.value.cpu_s == pytest.approx(0.6, abs=0.3)
    code, _ = spice._wait(subprocess.Popen([sys.executable, "-c", "raise SystemExit(0)"]), 30, threading.Event())
    assert code == 0


def test_a_cancelled_run_leaves_its_place_in_the_queue(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "1")
    cancel = threading.Event()
    with spice.core():
        threading.Timer(0.3, cancel.set).start()
        with pytest.raises(spice.Cancelled):
            with spice.core(cancel):
                pass
    assert not list((tmp_path / "queue").iterdir())
    with spice.core() as slot:
        assert slot == 0


def test_waiting_runs_are_served_in_order_of_priority_and_arrival(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "1")
    order, guard = [], threading.Lock()

    def job(name, priority):
        script = (f"import os; os.environ['PASQUAD_PRIORITY'] = '{priority}'\n"
                  "from pasquad import spice\n"
                  f"with spice.core():\n    print('{name}', flush=True)\n")
        result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True,
                                env={**os.environ, "PYTHONPATH": str(spice.ROOT)}, timeout=60)
        with guard:
            order.append(result.stdout.strip())

    # each job is started once the one before holds its ticket, so that arrival order is fixed
    with spice.core():
        threads = []
        for count, (name, priority) in enumerate((("late", 1), ("later", 1), ("urgent", 0)), start=1):
            threads.append(threading.Thread(target=job, args=(name, priority)))
            threads[-1].start()
            for _ in range(600):
                if len(list((tmp_path / "queue").iterdir())) >= count:
                    break
                time.sleep(0.05)
            else:
                raise AssertionError(f"{name} took no ticket")
    for thread in threads:
        thread.join()
    assert order == ["urgent", "late", "later"]


def test_tickets_of_dead_processes_are_passed_over(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "1")
    gone = subprocess.Popen([sys.executable, "-c", "pass"])
    gone.wait()
    queue = tmp_path / "queue"
    queue.mkdir()
    stale = queue / f"0-{0:020d}-{gone.pid}-1"
    stale.touch()
    with spice.core() as slot:
        assert slot == 0
    assert not stale.exists()
    assert list(queue.iterdir()) == []


NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def ring(*lines):
    return "\n".join([".subckt ring a b vdd vss", *lines, ".ends ring", ""])


def test_identical_fingers_merge_with_their_count():
    text = ring(f"X0 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
                "C0 a vss 1e-15",
                f"X1 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
                f"X2 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15")
    merged = spice.merge_parallel(text).splitlines()
    assert merged[1] == f"X0 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15 m=3"
    assert merged[2] == "C0 a vss 1e-15"
    assert len(merged) == 4


def test_fingers_that_differ_in_a_size_or_node_stay_apart():
    lines = [f"X0 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
             f"X1 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.1425 ps=1.57 w=0.5 l=0.15",
             f"X2 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.3",
             f"X3 b a vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15",
             f"X4 a b vss vss {PFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15"]
    assert spice.merge_parallel(ring(*lines)) == ring(*lines)


def test_tied_ends_merge_in_either_order_and_untied_ones_do_not():
    tied = [f"X0 a b a vss {NFET} ad=0.16 pd=1.7 as=2.69 ps=28.6 w=0.565 l=0.73",
            f"X1 a b a vss {NFET} ad=2.69 pd=28.6 as=0.16 ps=1.7 w=0.565 l=0.73"]
    assert spice.merge_parallel(ring(*tied)).splitlines()[1].endswith(" m=2")
    untied = [f"X0 a b vss vss {NFET} ad=0.16 pd=1.7 as=2.69 ps=28.6 w=0.565 l=0.73",
              f"X1 a b vss vss {NFET} ad=2.69 pd=28.6 as=0.16 ps=1.7 w=0.565 l=0.73"]
    assert spice.merge_parallel(ring(*untied)) == ring(*untied)


def test_lines_with_m_or_a_continuation_and_other_subcircuits_are_kept():
    same = f"X0 a b vss vss {NFET} ad=0.07 pd=0.78 as=0.07 ps=0.78 w=0.5 l=0.15"
    text = "\n".join([".subckt one a b vss", same, f"{same} m=2", same, "+ nf=1", ".ends one",
                      ".subckt two a b vss", same, ".ends two", same, ""])
    merged = spice.merge_parallel(text).splitlines()
    assert merged == [".subckt one a b vss", same, f"{same} m=2", same, "+ nf=1", ".ends one",
                      ".subckt two a b vss", same, ".ends two", same]


def test_the_merged_netlist_is_used_only_without_mismatch(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(ring(*[f"X{n} a b vss vss {NFET} w=0.5 l=0.15" for n in range(4)]))
    header = tmp_path / "header.spice"
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist), ("SIGNOFF_DIR", tmp_path),
                        ("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))
    header.write_text(".param MC_MM_SWITCH=1\n")
    assert spice.Corner().simulated() == netlist
    header.write_text(".param MC_MM_SWITCH=0\n")
    merged = spice.Corner().simulated()
    assert merged != netlist
    assert f"X0 a b vss vss {NFET} w=0.5 l=0.15 m=4" in merged.read_text()
    assert f".include {merged}" in spice.Corner().prelude()


def test_each_core_slot_is_bound_to_its_own_cpu(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {5, 1, 3})
    assert [spice.processor(slot) for slot in range(4)] == [1, 3, 5, 1]


def test_a_run_is_bound_to_its_cpu_before_ngspice_starts(tmp_path, monkeypatch):
    monkeypatch.setenv("PASQUAD_CORES", str(tmp_path / "cores"))
    monkeypatch.setenv("PASQUAD_CORE_COUNT", "1")
    tool = tmp_path / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\ngrep Cpus_allowed_list /proc/self/status\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}{os.pathsep}{os.environ['PATH']}")
    log = spice.run("* bound\n.end\n", "bound", tmp_path / "run")
    assert log.split()[-1] == str(spice.processor(0))
