import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests" / "logic")]

import logic  # noqa: E402
import loop  # noqa: E402
import training  # noqa: E402

STAT = """
=== rx_dig ===
     3297 cells
      272   $_DFFE_PN0P_
{extra}
End of script. Logfile hash: 3e7d81f803
"""


# YOSYS LOG

def test_clean_log_has_no_finding():
    log = "Build succeeded: 0 errors, 0 warnings\n" + logic.ABC_NOTICE + "\n" + STAT.format(extra="")
    assert logic.yosys_findings(log) == (0, 0)


def test_latch_cells_and_inferred_latches_are_counted():
    log = STAT.format(extra="        2   $_DLATCH_P_\n        1   $_DLATCH_N_")
    assert logic.yosys_findings(log) == (2, 0)
    log = "Latch inferred for signal `\\rx_cal.$proc' from process\n" + STAT.format(extra="")
    assert logic.yosys_findings(log) == (1, 0)


def test_warnings_are_counted_apart_from_the_abc_notice():
    log = ("Warning: Resizing cell port rx_dig.dfe.tap from 3 bits to 4 bits.\n"
           "rtl/rx_cal.sv:12:3: warning: implicit conversion truncates [-Wwidth-trunc]\n"
           + logic.ABC_NOTICE + "\n" + STAT.format(extra=""))
    assert logic.yosys_findings(log) == (0, 2)


def test_unfinished_yosys_log_fails():
    with pytest.raises(logic.BenchError):
        logic.yosys_findings("Executing SYNTH pass.\nERROR: Design elaboration failed\n")


# RESET TESTBENCH OUTPUT

def test_unknown_count_is_read():
    assert logic.unknown_outputs("checked_edges = 13528\nunknown_outputs = 3\n") == 3
    assert logic.unknown_outputs("checked_edges = 12\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "checked_edges = 10\n", "unknown_outputs = 2\n",
                                  "checked_edges = 10\nunknown_outputs = x\n",
                                  "checked_edges = 10\nunknown_outputs = 1\nunknown_outputs = 0\n",
                                  "checked_edges = 0\nunknown_outputs = 0\n"])
def test_missing_or_garbled_unknown_count_fails(text):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(text)


# CASE RECORDS

def write_records(folder, statuses):
    for name, status in statuses.items():
        (folder / f"{name}.json").write_text(json.dumps({"case": name, "status": status}))


def test_failed_cases_are_counted(tmp_path):
    write_records(tmp_path, {"a": "pass", "b": "fail", "c": "fail"})
    failed, records = logic.tally(tmp_path, ("a", "b", "c"))
    assert failed == 2
    assert set(records) == {"a", "b", "c"}
    write_records(tmp_path, {"a": "fail", "b": "pass", "c": "pass"})
    assert logic.tally(tmp_path, ("a", "b", "c"))[0] == 1


def test_missing_errored_or_garbled_record_fails(tmp_path):
    write_records(tmp_path, {"a": "pass"})
    with pytest.raises(logic.BenchError, match="no record"):
        logic.tally(tmp_path, ("a", "b"))
    write_records(tmp_path, {"b": "error"})
    with pytest.raises(logic.BenchError, match="did not run"):
        logic.tally(tmp_path, ("a", "b"))
    (tmp_path / "b.json").write_text("{\"case\": ")
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.tally(tmp_path, ("a", "b"))


# TRAINING RESULT

def result(**changes):
    values = {"flags": {}, "settle_words": 100, "alpha": 4, "tap": -1, "trim_codes": [0] * 14,
              "trim_lines": [0] * 112, "words": 700, "prbs_errors": 0}
    values.update(changes)
    return values


def test_complete_result_passes():
    assert training.check(result())["tap"] == -1


@pytest.mark.parametrize("changes", [{"alpha": 8}, {"alpha": -1}, {"tap": 4}, {"tap": -4},
                                     {"trim_codes": [0] * 13}, {"trim_lines": [0] * 111}])
def test_result_out_of_range_fails(changes):
    with pytest.raises(training.TrainingError):
        training.check(result(**changes))


def test_result_missing_a_key_fails():
    values = result()
    del values["settle_words"]
    with pytest.raises(training.TrainingError, match="settle_words"):
        training.check(values)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(training.TrainingError, match="no case file"):
        training.train(tmp_path / "none.json", tmp_path / "out")


# BENCH HELPERS

def test_codes_pack_oldest_first():
    assert loop.pack([1, 0, 0, 0, 0, 0, 0, 0]) == 1
    assert loop.pack([0, 0, 0, 0, 0, 0, 0, 7]) == 7 << 21
    assert loop.pack([1, 2, 3, 4, 5, 6, 7, 0]) == 0o07654321


@pytest.mark.parametrize("codes", [[0] * 7, [0] * 9, [8] + [0] * 7, [-1] + [0] * 7])
def test_bad_codes_fail(codes):
    with pytest.raises(loop.BenchError):
        loop.pack(codes)


def test_trim_sign_picks_the_line_group():
    # Sign 0 puts the magnitude on ta (lines 3:0), sign 1 on tb (lines 7:4).
    assert loop.trim_lines([0b00011]) == [1, 1, 0, 0, 0, 0, 0, 0]
    assert loop.trim_lines([0b10101]) == [0, 0, 0, 0, 1, 0, 1, 0]
    assert loop.trim_lines([0, 0b01000])[8:] == [0, 0, 0, 1, 0, 0, 0, 0]
    assert loop.decode(0b10101) == -5 and loop.decode(0b00101) == 5


def test_tap_reads_signed():
    assert [loop.signed3(value) for value in (0, 3, 4, 5, 7)] == [0, 3, -4, -3, -1]
