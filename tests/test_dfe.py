import random
import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import dfe_run  # noqa: E402


def reference(codes, tap, previous=0):
    """Plain one-tap DFE: the threshold is 3.5 + tap after a one, 3.5 - tap after a zero."""
    decisions = []
    for code in codes:
        previous = int(code > 3.5 + tap) if previous else int(code > 3.5 - tap)
        decisions.append(previous)
    return decisions


def run_cli(tmp_path, text, tap=1):
    codes = tmp_path / "codes.txt"
    bits = tmp_path / "bits.txt"
    codes.write_text(text)
    result = subprocess.run([sys.executable, str(BENCHES / "dfe_run.py"), "--codes", str(codes), "--tap", str(tap),
                             "--out", str(bits)], capture_output=True, text=True)
    return result, bits


def lines(codes):
    return "".join(" ".join(map(str, codes[i:i + 4])) + "\n" for i in range(0, len(codes), 4))


# REFERENCE

def test_reference_moves_the_threshold_the_right_way():
    assert reference([5], 2, previous=1) == [0]
    assert reference([2], 2, previous=0) == [1]
    assert reference([2], -2, previous=1) == [1]
    assert reference([5, 2], 0) == [1, 0]


# AGAINST THE REFERENCE

@pytest.mark.parametrize("tap", range(-3, 4))
def test_random_codes_match_reference(tap):
    generator = random.Random(20 + tap)
    codes = [generator.randrange(8) for _ in range(400)]
    assert dfe_run.decide(codes, tap) == reference(codes, tap)


def test_command_line_writes_one_decision_per_code(tmp_path):
    generator = random.Random(5)
    codes = [generator.randrange(8) for _ in range(48)]
    result, bits = run_cli(tmp_path, lines(codes), tap=2)
    assert result.returncode == 0, result.stderr
    assert [int(line) for line in bits.read_text().split()] == reference(codes, 2)


# KNOWN ANSWERS
# Against a plain slicer, tap 2 flips the codes 5 and 2 and tap -2 the codes 2,
# so a swapped candidate or a threshold moved the wrong way changes the answer.

def test_tap_changes_decisions():
    codes = [7, 5, 2, 2, 5, 1, 0, 6] * 2
    assert dfe_run.decide(codes, 0) == [1, 1, 0, 0, 1, 0, 0, 1] * 2
    assert dfe_run.decide(codes, 2) == [1, 0, 1, 0, 1, 0, 0, 1] * 2
    assert dfe_run.decide(codes, -2) == [1, 1, 1, 1, 1, 0, 0, 1] * 2


def test_chain_crosses_every_word_boundary():
    # A line ends in 7 (always one) or 0 (always zero), and the next starts with
    # 4, which at tap 1 is the inverse of the decision before it.
    ends = [7, 0, 0, 7, 7, 7, 0, 0, 7, 0, 7, 0]
    codes = [code for end in ends for code in (4, 4, 4, end)]
    decisions = dfe_run.decide(codes, 1)
    assert decisions == reference(codes, 1)
    for line in range(1, len(ends)):
        assert decisions[4 * line] == 1 - decisions[4 * line - 1]
    assert decisions[0] == 1


# GARBLED INPUT

@pytest.mark.parametrize("text", ["1 2 3\n", "1 2 x 4\n", "1 2 3 8\n", "1 2 3 -1\n", "1 2 3 4 5\n", "", "\n\n",
                                  "1 2 3 4\n1,2,3,4\n"])
def test_garbled_codes_file_fails(tmp_path, text):
    result, bits = run_cli(tmp_path, text)
    assert result.returncode != 0
    assert not bits.exists()


def test_missing_codes_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(BENCHES / "dfe_run.py"), "--codes", str(tmp_path / "none.txt"),
                             "--tap", "1", "--out", str(tmp_path / "bits.txt")], capture_output=True, text=True)
    assert result.returncode != 0


@pytest.mark.parametrize("tap", [4, -4])
def test_tap_out_of_range_fails(tmp_path, tap):
    result, bits = run_cli(tmp_path, "1 2 3 4\n", tap=tap)
    assert result.returncode != 0
    assert not bits.exists()


def test_lost_alignment_is_caught(monkeypatch):
    monkeypatch.setattr(dfe_run, "FIRST_RECORDED", dfe_run.FIRST_RECORDED - 2)
    with pytest.raises(dfe_run.HarnessError, match="alignment"):
        dfe_run.decide([1, 2, 3, 4, 5, 6, 7, 0], 1)


# RESET

def test_no_unknown_output_after_reset():
    assert dfe_run.decide([3] * 8, 3) == [1, 0] * 4


def test_unknown_output_is_caught():
    with pytest.raises(dfe_run.HarnessError, match="unknown_outputs"):
        dfe_run.decide([3] * 8, "zzz")
