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


# LINT LOGS

def check_pass(problems, loops=0):
    found = "".join("Warning: found logic loop in module rx_dig:\n" for _ in range(loops))
    return f"2.3. Executing CHECK pass (checking for obvious problems).\n{found}Found and reported {problems} problems.\n"


def test_yosys_problems_are_summed_over_the_check_passes():
    assert logic.yosys_problems(check_pass(0) + check_pass(0) + STAT.format(extra="")) == 0
    assert logic.yosys_problems(check_pass(12, loops=12) + check_pass(0)) == 12
    assert logic.yosys_problems(check_pass(0) + check_pass(3) + check_pass(12)) == 15


@pytest.mark.parametrize("log", ["", check_pass(0), check_pass(0) + "3. Executing CHECK pass (checking for obvious problems).\n",
                                 check_pass(0) + check_pass(0).replace("problems.", "problem."),
                                 check_pass(0) + check_pass(0).replace("0 problems", "x problems")])
def test_missing_or_garbled_check_pass_fails(log):
    with pytest.raises(logic.BenchError):
        logic.yosys_problems(log)


VERILATOR_REPORT = ("- V e r i l a t i o n   R e p o r t: Verilator 5.046 2026-02-28 rev conda-forge build 0\n"
                    "- Verilator: Built from 0.583 MB sources in 15 modules, into 0.482 MB in 3 C++ files\n")
VERILATOR_WARNING = ("%Warning-UNUSEDSIGNAL: rtl/rx_lms.sv:112:22: Bits of signal are not used: 'alpha_code'[3]\n"
                     "                                           : ... note: In instance 'rx_dig.lms'\n"
                     "  112 |   logic signed [3:0] alpha_code, alpha_long;\n"
                     "                       ... Use \"/* verilator lint_off UNUSEDSIGNAL */\" and lint_on around source\n")


def test_verilator_warnings_are_counted():
    assert logic.verilator_warnings(VERILATOR_REPORT) == 0
    assert logic.verilator_warnings(VERILATOR_WARNING + VERILATOR_REPORT) == 1
    assert logic.verilator_warnings(3 * VERILATOR_WARNING + VERILATOR_REPORT) == 3


@pytest.mark.parametrize("output", ["", VERILATOR_WARNING,
                                    "%Error: rtl/rx_cdr.sv:32:31: syntax error, unexpected before\n" + VERILATOR_REPORT,
                                    VERILATOR_WARNING + "%Error: Exiting due to 1 warning(s)\n"])
def test_unfinished_or_failed_verilator_lint_fails(output):
    with pytest.raises(logic.BenchError):
        logic.verilator_warnings(output)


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


# MARGIN OVER PHASE

def phased(trained, best, theta=0.45, best_theta=0.5):
    return {"theta": theta, "trained_mv": trained, "best_mv": best, "best_theta": best_theta,
            "shortfall_mv": round(best - trained, 2)}


def test_passing_phased_case_without_margin_over_phase_fails(tmp_path):
    write_records(tmp_path, {"cdr_a": "pass"})
    with pytest.raises(logic.BenchError, match="cdr_a"):
        logic.tally(tmp_path, ("cdr_a",), converge=(), phased=("cdr_a",))
    write_records(tmp_path, {"cdr_a": "fail"})
    assert logic.tally(tmp_path, ("cdr_a",), converge=(), phased=("cdr_a",))["cdr_a"]["status"] == "fail"


@pytest.mark.parametrize("garbled", [{"theta": 0.4}, dict(phased(50.0, 60.0), best_mv=float("inf")),
                                     dict(phased(50.0, 60.0), shortfall_mv=1.0), phased(50.0, 60.0, theta=1.2),
                                     phased(50.0, 60.0, best_theta=-0.1), dict(phased(50.0, 60.0), theta=None), [1]])
def test_garbled_margin_over_phase_fails(tmp_path, garbled):
    (tmp_path / "cdr_a.json").write_text(json.dumps({"case": "cdr_a", "status": "fail", "phase_margin": garbled}))
    with pytest.raises(logic.BenchError, match="cdr_a"):
        logic.tally(tmp_path, ("cdr_a",), converge=(), phased=("cdr_a",))


def test_shortfall_over_phase_may_be_negative_on_the_quarter_step_grid():
    assert logic.phase_margin("a", {"phase_margin": phased(60.2, 60.0)})["shortfall_mv"] == -0.2


def test_phase_misses_are_shortfalls_over_ten_mv():
    records = {name: {"case": name, "status": "pass", "phase_margin": value} for name, value in
               (("x", phased(50.0, 60.5)), ("y", phased(50.0, 59.5)), ("z", phased(80.0, 100.0)))}
    records["w"] = {"case": "w", "status": "fail"}
    verdict = logic.judge(records, listed={}, converge=(), phased=("x", "y", "w"))
    assert verdict["phase_misses"] == ["x"] and verdict["margin_misses"] == []
    records["x"]["phase_margin"], records["y"]["phase_margin"] = phased(50.0, 59.5), phased(50.0, 60.5)
    assert logic.judge(records, listed={}, converge=(), phased=("x", "y", "z"))["phase_misses"] == ["y", "z"]


# LOCK WORDS AND FREQUENCY OFFSET

def locking(*counts, status="pass"):
    return {f"p{index}": {"case": f"p{index}", "status": status, "result": {"lock_words": words}}
            for index, words in enumerate(counts)}


def test_lock_words_are_the_worst_case_in_either_order():
    assert logic.lock_words(locking(6000, 9100, 7000), ("p0", "p1", "p2")) == 9100
    assert logic.lock_words(locking(9100, 6000, 7000), ("p0", "p1", "p2")) == 9100
    assert logic.lock_words(locking(6000, 7000, 9100), ("p0", "p1", "p2")) == 9100


def test_starting_phase_that_never_locked_counts_beyond_the_settle_row():
    records = locking(6000, None, status="fail")
    assert logic.lock_words(records, ("p0", "p1")) == logic.NEVER_LOCKED > 50_000
    with pytest.raises(logic.BenchError, match="no lock"):
        logic.lock_words(locking(6000, None), ("p0", "p1"))


@pytest.mark.parametrize("records", [locking(6000), {"p0": {"case": "p0", "status": "pass"}},
                                     locking(6000, "7000"), locking(6000, -1), locking(6000, 7000.5)])
def test_missing_or_garbled_lock_words_fail(records):
    with pytest.raises(logic.BenchError):
        logic.lock_words(records, ("p0", "p1") if len(records) == 2 or "p1" in records else ("p0", "p1"))


def ppm(errors, words):
    return {"status": "pass", "ppm": {"errors": errors, "words_after_lock": words}}


def test_ppm_figures_sum_errors_and_take_the_fewest_words_in_either_order():
    assert logic.ppm_figures({"a": ppm(0, 100_512), "b": ppm(0, 100_000)}, ("a", "b")) == (0, 100_000)
    assert logic.ppm_figures({"a": ppm(3, 100_000), "b": ppm(5, 100_512)}, ("a", "b")) == (8, 100_000)
    assert logic.ppm_figures({"a": ppm(0, 4_000), "b": ppm(2, 100_512)}, ("b", "a")) == (2, 4_000)


@pytest.mark.parametrize("records", [{"a": ppm(0, 100_000)}, {"a": ppm(0, 100_000), "b": {"status": "fail"}},
                                     {"a": ppm(0, 100_000), "b": ppm(None, 100_000)},
                                     {"a": ppm(0, 100_000), "b": ppm(0, -5)}])
def test_missing_or_garbled_ppm_figures_fail(records):
    with pytest.raises(logic.BenchError):
        logic.ppm_figures(records, ("a", "b"))


def test_freq_for_200_ppm_is_a_tenth_of_a_step_a_word_against_the_offset():
    import cases
    assert cases.expected_freq(200) == -6711 and cases.expected_freq(-200) == 6711


# SPLIT

def test_split_balances_the_costs_and_keeps_every_case_once():
    costs = {"e": 50.0, "c": 150.0, "a": 300.0, "d": 100.0, "b": 200.0}
    groups = logic.split(tuple(costs), costs, 2)
    assert groups == [["a", "d"], ["e", "c", "b"]]
    assert [sum(costs[name] for name in group) for group in groups] == [400.0, 400.0]
    groups = logic.split(tuple(costs), costs, 3)
    assert sorted(name for group in groups for name in group) == sorted(costs)
    assert max(sum(costs[name] for name in group) for group in groups) == 300.0


def test_split_into_more_processes_than_cases_and_with_unknown_costs():
    assert logic.split(("a", "b"), {}, 4) == [["a"], ["b"]]
    assert logic.split(("a", "b", "c"), {"c": 100.0}, 2) == [["c"], ["a", "b"]]
    with pytest.raises(logic.BenchError):
        logic.split(("a",), {}, 0)


def test_every_case_is_listed_once_and_listed_misses_are_cases():
    import cases
    defined = {name for name, value in vars(cases).items() if hasattr(value, "generate_tests")}
    assert defined == set(logic.CASES) and len(set(logic.CASES)) == len(logic.CASES)
    assert set(logic.CONVERGE) <= set(logic.CASES) and set(logic.LISTED_MISSES) <= set(logic.CASES)
    assert set(logic.PHASED) <= set(logic.CASES) and set(logic.PPM_CASES) <= set(logic.CASES)
    assert set(logic.COSTS) <= set(logic.CASES)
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


def test_bench_theta_is_the_mean_of_the_last_word():
    from types import SimpleNamespace
    assert loop.Bench(None, SimpleNamespace(thetas=[0.25, 0.75, 1.25, 1.75])).theta() == 1.0
    assert loop.Bench(None, SimpleNamespace(thetas=None)).theta() is None
    assert loop.Bench(None).theta() is None


@pytest.mark.parametrize("names", ["", " , ", "converge_tt_7,no_such_case", "nokit"])
def test_a_fault_run_of_unknown_or_no_cases_cannot_run(tmp_path, names, capsys):
    assert logic.main(["--cases", names, "--out", str(tmp_path)]) == 2
    assert "failed" not in capsys.readouterr().out


def test_a_fault_run_fails_on_a_failed_case_and_names_it(tmp_path, monkeypatch, capsys):
    records = {"converge_tt_7": {"status": "pass"}, "converge_short_7": {"status": "fail"}}
    monkeypatch.setattr(logic, "run_cases", lambda folder, cases, processes: {name: records[name] for name in cases})
    monkeypatch.setattr(logic, "margin", lambda name, record: {"shortfall_mv": 0.0})
    monkeypatch.setattr(logic, "phase_margin", lambda name, record: None)
    monkeypatch.setattr(logic, "summary", lambda name, record: name)
    assert logic.main(["--cases", "converge_tt_7,converge_short_7", "--out", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "failed converge_short_7" in out and "failed converge_tt_7" not in out
    assert logic.main(["--cases", "converge_tt_7", "--out", str(tmp_path)]) == 0
    assert "failed" not in capsys.readouterr().out
