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
