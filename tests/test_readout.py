import resource
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import readout  # noqa: E402
import spice  # noqa: E402


# EDGES

def test_crossings_find_rising_and_falling_edges_apart():
    time = np.linspace(0, 4e-9, 4001)
    clock = np.where((time % 2e-9) < 1e-9, 0.0, 1.2)
    rising = readout.crossings(time, clock, 0.6, rising=True)
    falling = readout.crossings(time, clock, 0.6, rising=False)
    assert rising == pytest.approx([1e-9, 3e-9], abs=2e-12)
    assert falling == pytest.approx([2e-9, 4e-9], abs=2e-12)


def test_crossings_interpolate_a_ramp():
    time = np.array([0.0, 1e-9])
    assert readout.crossings(time, np.array([0.0, 1.2]), 0.3)[0] == pytest.approx(0.25e-9)


def test_crossings_refuse_garbled_input():
    with pytest.raises(readout.ReadoutError):
        readout.crossings(np.arange(3.0), np.arange(4.0), 0.5)
    with pytest.raises(readout.ReadoutError):
        readout.crossings(np.arange(3.0), np.array([0, np.nan, 1.0]), 0.5)


# SAMPLES AT CLOCK EDGES

def test_next_edge_values_pairs_each_instant_with_its_own_edge():
    edges = np.array([1.4, 2.4, 3.4])
    values = np.array([10.0, 20.0, 30.0])
    found = readout.next_edge_values(edges, values, np.array([1.0, 2.0, 3.0, 5.0]), 0.5)
    assert found[:3] == pytest.approx([10.0, 20.0, 30.0])
    assert np.isnan(found[3])


def test_next_edge_values_refuse_two_edges_in_the_window():
    found = readout.next_edge_values(np.array([1.1, 1.2]), np.array([1.0, 2.0]), np.array([1.0]), 0.5)
    assert np.isnan(found[0])


# WORDS

def test_word_codes_keep_bit_order_and_age_order():
    word = np.zeros((12, 1), dtype=int)
    word[0, 0] = 1           # code 0 = 1
    word[4, 0] = 1           # code 1 = 2
    word[6:9, 0] = 1         # code 2 = 7
    word[11, 0] = 1          # code 3 = 4
    assert readout.word_codes(word) == [[1, 2, 7, 4]]


def test_word_codes_refuse_a_short_word():
    with pytest.raises(readout.ReadoutError):
        readout.word_codes(np.zeros((11, 2), dtype=int))


# THRESHOLDS

def test_threshold_sits_between_the_decisions():
    level = np.linspace(-0.1, 0.1, 21)
    assert readout.threshold_from_decisions(level, (level > 0.035).astype(int)) == pytest.approx(0.035)
    assert readout.threshold_from_decisions(level, (level > -0.065).astype(int)) == pytest.approx(-0.065)


def test_threshold_takes_the_middle_of_a_noisy_band():
    level = np.array([-0.02, -0.01, 0.0, 0.01, 0.02, 0.03])
    decided = np.array([0, 1, 0, 1, 1, 1])
    assert readout.threshold_from_decisions(level, decided) == pytest.approx(-0.005)


def test_threshold_refuses_an_inverted_comparator_and_a_sweep_that_never_crosses():
    level = np.linspace(-0.1, 0.1, 21)
    with pytest.raises(readout.ReadoutError, match="inverted"):
        readout.threshold_from_decisions(level, (level < 0.0).astype(int))
    with pytest.raises(readout.ReadoutError, match="never crossed"):
        readout.threshold_from_decisions(level, np.ones(21, dtype=int))


# WAVEFORM FILES

def test_read_table_finds_columns_by_name(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    table = spice.read_table(path, ["time", "v(b)"])
    assert table["v(b)"] == pytest.approx([2, 4])


def test_read_table_fails_on_missing_file_vector_or_garble(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "none.txt", ["time"])
    path = tmp_path / "run.txt"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(spice.SimulationError, match="lacks"):
        spice.read_table(path, ["time", "v(b)"])
    path.write_text("time v(a)\n0 1 5\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        spice.read_table(path, ["time"])


# NGSPICE RUNS

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_run_returns_the_log_and_its_own_cpu_time(tmp_path):
    before = children_cpu()
    log, cpu = spice.run("divider", "v1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.op\n.control\nrun\nprint v(b)\n.endc", tmp_path, [])
    spent = children_cpu() - before
    assert float(log.split("v(b) = ")[1].split()[0]) == pytest.approx(0.9)
    # ngspice is the only child reaped in the call, so its CPU time is the whole rise of the children's total
    assert spent > 0 and cpu == pytest.approx(spent, abs=1e-4)


def test_run_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run("broken", "v1 a 0 1.2\nx1 a b nosuchcell\n.op", tmp_path, [])


# BRACKETS AND TRIM WALKS

def test_decision_bracket_reads_both_sides_and_marks_a_missing_one():
    level = np.array([0.01, -0.02, 0.004, 0.002, -0.001])
    assert readout.decision_bracket(level, (level > 0.003).astype(int)) == pytest.approx((0.002, 0.004))
    low, high = readout.decision_bracket(level, np.zeros(5, dtype=int))
    assert low == pytest.approx(0.01) and np.isnan(high)
    with pytest.raises(readout.ReadoutError):
        readout.decision_bracket(level, np.array([0, 1, 2, 0, 1]))


def test_probe_levels_split_a_bracket_to_reach_the_resolution():
    # one probe more than an exact aim would need, so that a level landing a little off still splits it
    assert readout.probe_levels(0.0, 0.016, 3, 1e-3) == pytest.approx([0.004, 0.008, 0.012])
    assert readout.probe_levels(0.0, 0.004, 2, 1e-3) == pytest.approx([0.0013333, 0.0026667], abs=1e-7)
    assert readout.probe_levels(0.003, 0.0015, 1, 1e-3) == pytest.approx([0.002, 0.0025])
    assert readout.probe_levels(0.0, 0.0009, 3, 1e-3) == []
    assert readout.probe_levels(np.nan, 0.01, 2, 1e-3) == pytest.approx([-0.01])
    assert readout.probe_levels(0.01, np.nan, 2, 1e-3) == pytest.approx([0.03])
    with pytest.raises(readout.ReadoutError):
        readout.probe_levels(np.nan, np.nan, 2, 1e-3)


def test_flip_point_gives_the_middle_and_the_direction():
    codes = np.arange(-15, 16)
    assert readout.flip_point(codes, (codes >= 3).astype(int)) == (pytest.approx(2.5), 1)
    assert readout.flip_point(codes, (codes <= -4).astype(int)) == (pytest.approx(-3.5), -1)
    with pytest.raises(readout.ReadoutError, match="stays"):
        readout.flip_point(codes, np.ones(31, dtype=int))


def test_interpolated_flip_finds_the_imbalance_zero_between_codes():
    codes = np.arange(-7, 8)
    rising = 6e-3 * (codes + 0.2)
    assert readout.interpolated_flip(codes, (rising > 0).astype(int), rising) == (pytest.approx(-0.2), 1)
    falling = -5e-3 * (codes - 0.3)
    assert readout.interpolated_flip(codes, (falling > 0).astype(int), falling) == (pytest.approx(0.3), -1)
    order = codes[::-1]
    backward = 6e-3 * (order - 0.45)
    assert readout.interpolated_flip(order, (backward > 0).astype(int), backward) == (pytest.approx(0.45), 1)


def test_interpolated_flip_refuses_a_disagreeing_or_garbled_walk():
    codes = np.arange(-7, 8)
    imbalance = 6e-3 * (codes + 0.2)
    decided = (imbalance > 0).astype(int)
    wrong = decided.copy()
    wrong[7] = 0
    with pytest.raises(readout.ReadoutError, match="disagree"):
        readout.interpolated_flip(codes, wrong, imbalance)
    twice = np.where(codes > 4, -1e-3, imbalance)
    with pytest.raises(readout.ReadoutError):
        readout.interpolated_flip(codes, (twice > 0).astype(int), twice)
    with pytest.raises(readout.ReadoutError, match="finite"):
        readout.interpolated_flip(codes, decided, np.where(codes == 2, np.nan, imbalance))
    with pytest.raises(readout.ReadoutError, match="matching"):
        readout.interpolated_flip(codes, decided, imbalance[:-1])
    with pytest.raises(readout.ReadoutError, match="stays"):
        readout.interpolated_flip(codes, np.ones(15, dtype=int), np.full(15, 1e-3))


def test_interpolated_flip_puts_a_near_disagreement_at_its_code():
    codes = np.arange(-7, 8)
    imbalance = 4.9e-3 * (codes - 0.983)
    decided = (codes >= 2).astype(int)
    flip, direction = readout.interpolated_flip(codes, decided, imbalance)
    assert direction == 1 and flip == pytest.approx(1.0, abs=1e-6)
    falling = -imbalance
    flip, direction = readout.interpolated_flip(codes, 1 - decided, falling)
    assert direction == -1 and flip == pytest.approx(1.0, abs=1e-6)
    far = 4.9e-3 * (codes - 0.9)
    with pytest.raises(readout.ReadoutError, match="disagree in sign at code 1"):
        readout.interpolated_flip(codes, decided, far)


def test_pulsed_sees_a_pulse_only_inside_its_window():
    time = np.linspace(0, 10e-9, 1001)
    gate = np.where((time > 2e-9) & (time < 2.3e-9), 1.2, 0.0)
    assert list(readout.pulsed(time, gate, [1.5e-9, 3e-9], [2.5e-9, 4e-9], 0.6)) == [True, False]
    with pytest.raises(readout.ReadoutError):
        readout.pulsed(time, gate, [3e-9], [2e-9], 0.6)
