import threading
import time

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
