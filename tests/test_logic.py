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

def write_records(folder, statuses, margins=None):
    for name, status in statuses.items():
        record = {"case": name, "status": status}
        if margins and name in margins:
            record["margin"] = margins[name]
        (folder / f"{name}.json").write_text(json.dumps(record))


def figures(trained, best):
    return {"trained_mv": trained, "best_mv": best, "best_alpha": 4, "best_tap": 0,
            "shortfall_mv": round(best - trained, 2)}


def test_records_are_read_by_case(tmp_path):
    write_records(tmp_path, {"a": "pass", "b": "fail", "c": "fail"})
    records = logic.tally(tmp_path, ("a", "b", "c"), converge=())
    assert {name: record["status"] for name, record in records.items()} == {"a": "pass", "b": "fail", "c": "fail"}


def test_missing_errored_or_garbled_record_fails(tmp_path):
    write_records(tmp_path, {"a": "pass"})
    with pytest.raises(logic.BenchError, match="no record"):
        logic.tally(tmp_path, ("a", "b"), converge=())
    write_records(tmp_path, {"b": "error"})
    with pytest.raises(logic.BenchError, match="did not run"):
        logic.tally(tmp_path, ("a", "b"), converge=())
    (tmp_path / "b.json").write_text("{\"case\": ")
    with pytest.raises(logic.BenchError, match="garbled"):
        logic.tally(tmp_path, ("a", "b"), converge=())


def test_record_of_an_unlisted_case_fails(tmp_path):
    write_records(tmp_path, {"a": "pass", "stray": "pass"})
    with pytest.raises(logic.BenchError, match="stray"):
        logic.tally(tmp_path, ("a",), converge=())


@pytest.mark.parametrize("garbled", [None, {"trained_mv": 50.0, "best_mv": 60.0},
                                     figures(50.0, float("nan")), dict(figures(50.0, 60.0), shortfall_mv=5.0),
                                     dict(figures(50.0, 60.0), trained_mv="50"), figures(60.0, 50.0),
                                     dict(figures(50.0, 60.0), best_alpha=8), dict(figures(50.0, 60.0), best_tap=None)])
def test_converging_case_without_sound_margin_fails(tmp_path, garbled):
    write_records(tmp_path, {"converge_a": "pass"}, {"converge_a": garbled} if garbled else None)
    with pytest.raises(logic.BenchError, match="converge_a"):
        logic.tally(tmp_path, ("converge_a",), converge=("converge_a",))


def judged(statuses, margins=None, listed=None, converge=()):
    records = {name: {"case": name, "status": status} for name, status in statuses.items()}
    for name, value in (margins or {}).items():
        records[name]["margin"] = value
    return logic.judge(records, listed=listed or {}, converge=converge)


def test_failures_outside_the_listed_misses_count():
    verdict = judged({"a": "pass", "b": "fail", "c": "fail"}, listed={"b": "known"})
    assert verdict["failed"] == ["c"] and verdict["listed"] == ["b"] and verdict["listed_passing"] == []
    verdict = judged({"a": "pass", "b": "fail", "c": "fail"}, listed={"c": "known"})
    assert verdict["failed"] == ["b"] and verdict["listed"] == ["c"]


def test_listed_miss_that_passes_is_named():
    verdict = judged({"a": "pass", "b": "fail"}, listed={"a": "known"})
    assert verdict["failed"] == ["b"] and verdict["listed"] == [] and verdict["listed_passing"] == ["a"]


def test_margin_misses_are_shortfalls_over_ten_mv_and_not_failures():
    margins = {"x": figures(50.0, 60.5), "y": figures(50.0, 59.5)}
    verdict = judged({"x": "pass", "y": "pass"}, margins, converge=("x", "y"))
    assert verdict["margin_misses"] == ["x"] and verdict["failed"] == []
    margins = {"x": figures(50.0, 59.5), "y": figures(50.0, 60.5)}
    assert judged({"x": "pass", "y": "pass"}, margins, converge=("x", "y"))["margin_misses"] == ["y"]


def test_margin_of_a_case_that_does_not_converge_is_not_a_miss():
    verdict = judged({"x": "pass", "y": "pass"}, {"x": figures(-110.0, -5.0), "y": figures(10.0, 40.0)},
                     converge=("y",))
    assert verdict["margin_misses"] == ["y"]


def test_every_case_is_listed_once_and_listed_misses_are_cases():
    import cases
    defined = {name for name, value in vars(cases).items() if hasattr(value, "generate_tests")}
    assert defined == set(logic.CASES) and len(set(logic.CASES)) == len(logic.CASES)
    assert set(logic.CONVERGE) <= set(logic.CASES) and set(logic.LISTED_MISSES) <= set(logic.CASES)
    assert all(reason for reason in logic.LISTED_MISSES.values())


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
