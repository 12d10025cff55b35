import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import reference  # noqa: E402
import spice  # noqa: E402


# WORST DIFFERENCE

def test_worst_difference_takes_the_largest_either_sign():
    base = np.array([0.10, -0.05, 0.02, 0.30, -0.20])
    assert reference.worst_difference(base, base + [0.001, -0.004, 0.0, 0.002, 0.0]) == pytest.approx(0.004)
    assert reference.worst_difference(base, base + [0.004, -0.001, 0.0, 0.002, 0.0]) == pytest.approx(0.004)


def test_worst_difference_is_in_volts_and_symmetric():
    base = np.zeros(6)
    moved = np.array([0.0, 0.0, 2e-3, 0.0, -1e-3, 0.0])
    assert reference.worst_difference(base, moved) == pytest.approx(2e-3)
    assert reference.worst_difference(moved, base) == pytest.approx(2e-3)


def test_worst_difference_skips_samples_the_reference_lacks():
    base = np.array([np.nan, 0.1, 0.2, 0.3, 0.4])
    assert reference.worst_difference(base, [5.0, 0.1, 0.2, 0.3, 0.401]) == pytest.approx(1e-3)


def test_worst_difference_refuses_a_missing_or_mismatched_sample():
    base = np.array([0.1, 0.2, 0.3, 0.4, 0.5])
    with pytest.raises(ValueError):
        reference.worst_difference(base, [0.1, np.nan, 0.3, 0.4, 0.5])
    with pytest.raises(ValueError):
        reference.worst_difference(base, base[:4])
    with pytest.raises(ValueError):
        reference.worst_difference([np.nan] * 5, base)


# CPU A UI

def test_cpu_per_ui_counts_clocked_time():
    ui = reference.lane.UI
    assert reference.cpu_per_ui(200.0, 1e-9, 1e-9 + 20 * ui) == pytest.approx(10.0)
    assert reference.cpu_per_ui(200.0, 1e-9, 1e-9 + 10 * ui) == pytest.approx(20.0)


def test_cpu_per_ui_refuses_an_empty_run():
    with pytest.raises(ValueError):
        reference.cpu_per_ui(0.0, 0.0, 1e-9)
    with pytest.raises(ValueError):
        reference.cpu_per_ui(10.0, 2e-9, 1e-9)


# DECK SETTINGS

def test_settings_rewrite_options_and_step(tmp_path, monkeypatch):
    seen = {}
    monkeypatch.setattr(spice, "run", lambda name, body, folder, includes: seen.setdefault("body", body))
    with reference.Settings(".options klu reltol=2e-3", "10p"):
        spice.run("deck", "r1 a 0 1k\n.options klu\n.tran 100p 3.5e-08", tmp_path, [])
    assert seen["body"].splitlines() == ["r1 a 0 1k", ".options klu reltol=2e-3", ".tran 10p 3.5e-08"]


def test_settings_refuse_a_deck_without_options(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda name, body, folder, includes: body)
    with reference.Settings(".options klu", "10p"):
        with pytest.raises(spice.SimulationError):
            spice.run("deck", "r1 a 0 1k\n.tran 100p 3.5e-08", tmp_path, [])


# COMPARISON TABLE

def result(kind, setting, samples, cpu=10.0):
    return {"kind": kind, "setting": setting, "samples": samples, "cpu_s_per_ui": cpu}


def test_comparison_holds_each_kind_to_its_own_reference():
    results = [result("lane", "reference", [0.0, 0.1, 0.2, 0.3], 40.0), result("lane", "step100p", [0.0, 0.1, 0.206, 0.3]),
               result("pattern", "reference", [0.5, 0.5, 0.5, 0.5], 30.0), result("pattern", "step100p", [0.5, 0.502, 0.5, 0.5], 8.0)]
    rows = {(kind, name): (worst, cpu) for kind, name, worst, cpu in reference.comparison(results)}
    assert rows[("lane", "step100p")][0] == pytest.approx(6e-3)
    assert rows[("pattern", "step100p")] == (pytest.approx(2e-3), 8.0)
    assert rows[("lane", "reference")] == (None, 40.0)


def test_comparison_refuses_a_kind_without_its_reference():
    with pytest.raises(ValueError):
        reference.comparison([result("lane", "step100p", [0.0] * 4)])


def test_reference_step_is_the_lanes_own_and_the_patterns_stays():
    assert reference.reference_for("lane", "5p") == ("reference", ".options klu reltol=1e-4", "5p")
    assert reference.reference_for("pattern", "5p") == ("reference", ".options klu reltol=1e-4", "2p")


def test_settings_stay_with_their_own_thread(tmp_path, monkeypatch):
    # Pieces run side by side; each deck must take its own thread's settings, whichever entered last.
    import threading
    seen = {}
    monkeypatch.setattr(spice, "run", lambda name, body, folder, includes: seen.setdefault(name, body))
    both_in = threading.Barrier(2)

    def piece(name, step):
        with reference.Settings(".options klu", step):
            both_in.wait()
            spice.run(name, ".options klu\n.tran 100p 3.5e-08", tmp_path, [])
            both_in.wait()

    threads = [threading.Thread(target=piece, args=(name, step)) for name, step in (("a", "2p"), ("b", "20p"))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert seen["a"].endswith(".tran 2p 3.5e-08") and seen["b"].endswith(".tran 20p 3.5e-08")
    assert spice.run("c", "x", tmp_path, []) == "x"
