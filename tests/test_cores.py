import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cores  # noqa: E402


def test_runnable_reads_the_fourth_field():
    assert cores.runnable("0.50 0.40 0.30 3/412 12345\n") == 3
    assert cores.runnable("12.33 8.71 5.95 17/981 4242") == 17


@pytest.mark.parametrize("text", ["", "0.50 0.40 0.30 412 12345", "0.5 0.4 0.3 3/412", "busy", "0.5 0.4 0.3 x/412 1",
                                  "0.5 0.4 0.3 0/412 1", "0.5 0.4 0.3 413/412 1"])
def test_a_garbled_count_is_an_error(text):
    with pytest.raises(cores.CoresError):
        cores.runnable(text)


def test_busy_takes_the_middle_reading_less_the_reader():
    readings = iter(["0 0 0 4/99 1", "0 0 0 12/99 1", "0 0 0 4/99 1", "0 0 0 12/99 1", "0 0 0 12/99 1"])
    assert cores.busy(lambda: next(readings), gap=0) == 11
    readings = iter(["0 0 0 12/99 1", "0 0 0 4/99 1", "0 0 0 4/99 1", "0 0 0 12/99 1", "0 0 0 4/99 1"])
    assert cores.busy(lambda: next(readings), gap=0) == 3


def test_an_unreadable_count_is_an_error():
    def missing():
        raise FileNotFoundError("no /proc here")
    with pytest.raises(cores.CoresError):
        cores.busy(missing, gap=0)


def test_a_run_fits_while_runnable_tasks_stay_within_the_cores(monkeypatch):
    monkeypatch.setenv("GOMPAE_CORES", "4")
    assert cores.free(3)
    assert not cores.free(4)
    assert not cores.free(3, threads=2)
    assert cores.free(2, threads=2)
    assert cores.free(0, threads=8)  # an idle machine takes any run


@pytest.mark.parametrize("given", ["0", "-2", "four", ""])
def test_a_wrong_core_count_is_an_error(monkeypatch, given):
    monkeypatch.setenv("GOMPAE_CORES", given)
    with pytest.raises(cores.CoresError):
        cores.cores()


def test_without_a_setting_the_cores_are_those_the_process_may_use(monkeypatch):
    monkeypatch.delenv("GOMPAE_CORES", raising=False)
    assert cores.cores() >= 1


def test_a_start_waits_while_the_machine_is_full(monkeypatch, tmp_path):
    monkeypatch.setenv("GOMPAE_CORES", "2")
    counts = iter(["0 0 0 3/9 1"] * 3 + ["0 0 0 2/9 1"] * 100)  # 2 busy, twice, then 1
    entered = []
    with cores.admitted(read=lambda: next(counts), lock=tmp_path / "lock", poll=0, settle=0):
        entered.append(True)
    assert entered == [True]
    assert next(counts) == "0 0 0 2/9 1"


def test_starts_are_one_at_a_time(monkeypatch, tmp_path):
    monkeypatch.setenv("GOMPAE_CORES", "8")
    inside, most = [0], [0]

    def start():
        with cores.admitted(read=lambda: "0 0 0 1/9 1", lock=tmp_path / "lock", poll=0, settle=0.05):
            inside[0] += 1
            most[0] = max(most[0], inside[0])
            time.sleep(0.02)
            inside[0] -= 1

    threads = [threading.Thread(target=start) for _ in range(4)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert most[0] == 1


def test_a_spare_lets_a_run_start_beyond_the_cores(monkeypatch):
    monkeypatch.setenv("GOMPAE_CORES", "4")
    assert not cores.free(4)
    assert cores.free(4, spare=1)
    assert cores.free(5, spare=2)
    assert not cores.free(6, spare=2)
    with pytest.raises(cores.CoresError):
        cores.free(1, spare=-1)


def test_the_spare_applies_to_starts(monkeypatch, tmp_path):
    monkeypatch.setenv("GOMPAE_CORES", "2")
    monkeypatch.setattr(cores, "SPARE", 2)
    entered = []
    with cores.admitted(read=lambda: "0 0 0 4/9 1", lock=tmp_path / "lock", poll=0, settle=0):  # 3 busy
        entered.append(True)
    assert entered == [True]
