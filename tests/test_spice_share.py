import json
import math
import sys
import threading
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import spice  # noqa: E402

RC = """v1 a 0 pulse(0 1 0 1n 1n 10n 20n)
r1 a b {rval}
c1 b 0 1p
.tran 0.1n 8n
.control
set wr_singlescale
set wr_vecnames
run
wrdata rc.txt v(b)
.endc"""


@pytest.fixture
def counted(monkeypatch):
    """Counts the ngspice runs that shared_run starts."""
    calls = []
    original = spice.run

    def run(name, body, folder, includes, minutes=110):
        calls.append(Path(folder))
        return original(name, body, folder, includes, minutes)

    monkeypatch.setattr(spice, "run", run)
    return calls


def include(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def both(*calls):
    """Runs the calls in two threads at once and returns their results or exceptions in order."""
    results = [None] * len(calls)
    start = threading.Barrier(len(calls))

    def go(at, call):
        start.wait()
        try:
            results[at] = call()
        except Exception as error:
            results[at] = error

    threads = [threading.Thread(target=go, args=(at, call)) for at, call in enumerate(calls)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


def at_3ns(tau_ns):
    """v(b) at 3 ns, after the 1 ns ramp of v1, for a time constant of tau_ns."""
    return 1 - tau_ns * math.expm1(1 / tau_ns) * math.exp(-3 / tau_ns)


def sample_3ns(folder):
    rc = table(folder)
    return float(np.interp(3e-9, rc["time"], rc["v(b)"]))


def table(folder):
    return spice.read_table(folder / "rc.txt", ["time", "v(b)"])


# ONE RUN FOR ONE DECK

def test_two_benches_with_the_same_deck_run_ngspice_once(tmp_path, counted):
    shared = tmp_path / "spec/shared_runs"
    model, lane = tmp_path / "spec/model/tt", tmp_path / "spec/lane/tt"
    header = [include(folder / "header.spice", ".param rval=1k\n") for folder in (model, lane)]
    results = both(lambda: spice.shared_run("rc", RC, model, [header[0]], shared),
                   lambda: spice.shared_run("rc", RC, lane, [header[1]], shared))
    assert [result for result in results if isinstance(result, Exception)] == []
    assert len(counted) == 1
    owner = counted[0]
    waiter = lane if owner == model else model
    by_folder = dict(zip((model, lane), results))
    assert by_folder[owner][1] > 0 and by_folder[owner][2] is None
    assert by_folder[waiter][1] == 0.0 and by_folder[waiter][2] == str(owner.resolve())
    assert by_folder[waiter][0] == by_folder[owner][0]
    for name in ("rc.sp", "rc.log", "rc.txt"):
        assert (waiter / name).read_bytes() == (owner / name).read_bytes()
    mine, theirs = table(owner), table(waiter)
    assert len(mine["time"]) > 20
    assert (mine["v(b)"] == theirs["v(b)"]).all()
    assert sample_3ns(waiter) == pytest.approx(at_3ns(1.0), abs=2e-3)


def test_different_include_content_runs_twice(tmp_path, counted):
    shared = tmp_path / "spec/shared_runs"
    fast, slow = tmp_path / "spec/a/tt", tmp_path / "spec/b/tt"
    results = both(lambda: spice.shared_run("rc", RC, fast, [include(fast / "header.spice", ".param rval=1k\n")], shared),
                   lambda: spice.shared_run("rc", RC, slow, [include(slow / "header.spice", ".param rval=2k\n")], shared))
    assert [result for result in results if isinstance(result, Exception)] == []
    assert sorted(counted) == sorted([fast, slow])
    assert all(result[1] > 0 and result[2] is None for result in results)
    assert sample_3ns(fast) == pytest.approx(at_3ns(1.0), abs=2e-3)
    assert sample_3ns(slow) == pytest.approx(at_3ns(2.0), abs=2e-3)


# KEYS

def test_the_key_follows_content_not_paths(tmp_path):
    first = include(tmp_path / "one/header.spice", ".param rval=1k\n")
    second = include(tmp_path / "two/header.spice", ".param rval=1k\n")
    other = include(tmp_path / "three/header.spice", ".param rval=1.1k\n")
    assert spice.deck_key("rc", RC, [first]) == spice.deck_key("rc", RC, [second])
    assert spice.deck_key("rc", RC, [first]) != spice.deck_key("rc", RC, [other])
    assert spice.deck_key("rc", RC, [first]) != spice.deck_key("rd", RC, [first])
    assert spice.deck_key("rc", RC, [first]) != spice.deck_key("rc", RC.replace("8n", "9n"), [first])
    assert spice.deck_key("rc", RC, [first, other]) != spice.deck_key("rc", RC, [other, first])


def test_the_key_leaves_out_only_the_bench_title_of_the_cells(tmp_path):
    cells = "\n.subckt cell a b\nr1 a b 1k\n.ends\n"
    model = include(tmp_path / "model/cells.spice", "* The cells of bench model" + cells)
    lane = include(tmp_path / "lane/cells.spice", "* The cells of bench lane" + cells)
    other = include(tmp_path / "other/cells.spice", "* Other cells of bench lane" + cells)
    changed = include(tmp_path / "changed/cells.spice", "* The cells of bench lane" + cells.replace("1k", "2k"))
    assert spice.deck_key("rc", RC, [model]) == spice.deck_key("rc", RC, [lane])
    assert spice.deck_key("rc", RC, [lane]) != spice.deck_key("rc", RC, [other])
    assert spice.deck_key("rc", RC, [lane]) != spice.deck_key("rc", RC, [changed])


def test_the_same_content_under_two_paths_runs_once(tmp_path, counted):
    shared = tmp_path / "spec/shared_runs"
    first = include(tmp_path / "one/header.spice", ".param rval=1k\n")
    second = include(tmp_path / "two/header.spice", ".param rval=1k\n")
    spice.shared_run("rc", RC, tmp_path / "spec/model/tt", [first], shared)
    _, cpu, origin = spice.shared_run("rc", RC, tmp_path / "spec/lane/tt", [second], shared)
    assert len(counted) == 1 and cpu == 0.0 and origin == str((tmp_path / "spec/model/tt").resolve())


def test_a_missing_include_fails(tmp_path, counted):
    with pytest.raises(spice.SimulationError, match="can't read the include"):
        spice.shared_run("rc", RC, tmp_path / "spec/model/tt", [tmp_path / "absent.spice"], tmp_path / "spec/shared_runs")
    assert counted == []


# FAILURES

def test_an_owner_that_fails_makes_the_waiter_fail(tmp_path, counted):
    shared = tmp_path / "spec/shared_runs"
    broken = "v1 a 0 1\nx1 a b nosuchcell\n.op"
    with pytest.raises(spice.SimulationError, match="ngspice failed"):
        spice.shared_run("broken", broken, tmp_path / "spec/model/tt", [], shared)
    with pytest.raises(spice.SimulationError, match=r"the same deck failed in .*model.*ngspice failed"):
        spice.shared_run("broken", broken, tmp_path / "spec/lane/tt", [], shared, minutes=0.05)
    assert len(counted) == 1


def test_a_waiter_past_its_limit_fails(tmp_path, counted):
    shared = tmp_path / "spec/shared_runs"
    header = include(tmp_path / "header.spice", ".param rval=1k\n")
    (shared / f"{spice.deck_key('rc', RC, [header])}.claim").mkdir(parents=True)
    outcome = []

    def wait():
        try:
            spice.shared_run("rc", RC, tmp_path / "spec/lane/tt", [header], shared, minutes=0.02)
        except spice.SimulationError as error:
            outcome.append(str(error))

    began = time.monotonic()
    waiter = threading.Thread(target=wait, daemon=True)
    waiter.start()
    waiter.join(30)
    assert not waiter.is_alive(), "the waiter kept waiting past its limit"
    assert 1.2 <= time.monotonic() - began < 2.0
    assert len(outcome) == 1 and "did not finish it within 0.02 minutes" in outcome[0]
    assert counted == []


# PUBLISHING

def test_the_outputs_are_complete_before_the_run_shows_as_done(tmp_path, counted, monkeypatch):
    shared = tmp_path / "spec/shared_runs"
    header = include(tmp_path / "header.spice", ".param rval=1k\n")
    key = spice.deck_key("rc", RC, [header])
    seen = []
    copy = spice.shutil.copy2

    def slow_copy(source, target):
        if Path(target).parent.parent == shared:
            seen.append((shared / key).exists())
            time.sleep(0.3)
        return copy(source, target)

    monkeypatch.setattr(spice.shutil, "copy2", slow_copy)
    model, lane = tmp_path / "spec/model/tt", tmp_path / "spec/lane/tt"
    spice.shared_run("rc", RC, model, [header], shared)
    spice.shared_run("rc", RC, lane, [header], shared)
    assert seen == [False, False, False]
    outcome = json.loads((shared / key / "outcome.json").read_text())
    assert outcome["files"] == ["rc.sp", "rc.log", "rc.txt"] and outcome["cpu"] > 0
    assert (lane / "rc.txt").read_bytes() == (model / "rc.txt").read_bytes()
    assert [path.name for path in shared.iterdir() if "staging" in path.name] == []


def test_a_waiter_reads_nothing_while_the_owner_publishes(tmp_path, counted, monkeypatch):
    shared = tmp_path / "spec/shared_runs"
    header = include(tmp_path / "header.spice", ".param rval=1k\n")
    copy = spice.shutil.copy2

    def slow_copy(source, target):
        if Path(target).parent.parent == shared:
            time.sleep(0.3)
        return copy(source, target)

    monkeypatch.setattr(spice.shutil, "copy2", slow_copy)
    model, lane = tmp_path / "spec/model/tt", tmp_path / "spec/lane/tt"
    owner = threading.Thread(target=lambda: spice.shared_run("rc", RC, model, [header], shared))
    owner.start()
    while not any(path.name.endswith(".claim") for path in shared.glob("*")):
        time.sleep(0.01)
    log, cpu, origin = spice.shared_run("rc", RC, lane, [header], shared)
    owner.join()
    assert len(counted) == 1 and cpu == 0.0 and origin == str(model.resolve())
    assert (lane / "rc.txt").read_bytes() == (model / "rc.txt").read_bytes()
    assert len(table(lane)["time"]) > 20
