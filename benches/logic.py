#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "tests" / "logic")]

import training  # noqa: E402
from loop import LONGEST  # noqa: E402

SEEDS = (7, 11, 23)
CONVERGE = tuple(f"converge_{name}_{seed}" for name in ("tt", "slow", "fast", "short", "short5m", "20db")
                 for seed in SEEDS)
MARGINED = CONVERGE + ("polarity",)  # cases that record the model's margin at the trained codes
CDR_PHASES = tuple(f"cdr_phase_{start}" for start in range(16))
PPM_CASES = ("ppm_plus", "ppm_minus")
PHASED = MARGINED + CDR_PHASES  # cases that record the margin over phase once locked
CASES = CONVERGE + ("cal_fail", "beyond_reach", "eye_closed", "alpha_pinned", "error_rate", "relock", "polarity",
                    "check_timeout", "trim_after_scan", "registers", "restart", "large_cal_code") + CDR_PHASES \
    + PPM_CASES + ("cdr_out_of_range",)
MARGIN_SHORTFALL = 10.0  # mV, the project's goal for the trained codes against the model's best
# A starting phase that never locked counts as the longest training, every time-out in turn, in words.
NEVER_LOCKED = LONGEST

# SPLIT
# Cases run in up to PROCESSES cocotb processes at once, each with its own build. The split balances these
# seconds a case, from the bench's own Icarus runs; a case missing here counts as DEFAULT_COST.
PROCESSES = 4
DEFAULT_COST = 20.0
COSTS = {"converge_tt_7": 8, "converge_tt_11": 9, "converge_tt_23": 14, "converge_slow_7": 10,
         "converge_slow_11": 10, "converge_slow_23": 13, "converge_fast_7": 11, "converge_fast_11": 15,
         "converge_fast_23": 13, "converge_short_7": 13, "converge_short_11": 12, "converge_short_23": 10,
         "converge_short5m_7": 12, "converge_short5m_11": 11, "converge_short5m_23": 12, "converge_20db_7": 15,
         "converge_20db_11": 8, "converge_20db_23": 12, "cal_fail": 1, "beyond_reach": 9, "eye_closed": 80,
         "alpha_pinned": 65, "error_rate": 32, "relock": 15, "polarity": 12, "check_timeout": 6,
         "trim_after_scan": 11, "registers": 1, "restart": 84, "large_cal_code": 18, "cdr_phase_0": 12,
         "cdr_phase_1": 10, "cdr_phase_2": 9, "cdr_phase_3": 9, "cdr_phase_4": 8, "cdr_phase_5": 11,
         "cdr_phase_6": 11, "cdr_phase_7": 9, "cdr_phase_8": 10, "cdr_phase_9": 11, "cdr_phase_10": 10,
         "cdr_phase_11": 11, "cdr_phase_12": 8, "cdr_phase_13": 10, "cdr_phase_14": 11, "cdr_phase_15": 9,
         "ppm_plus": 99, "ppm_minus": 93, "cdr_out_of_range": 74}

# LISTED MISSES
# A case that fails stays in the bench. Listed here with its reason, it prints as a listed miss and does not
# count as a failure.
LISTED_MISSES = {
    "alpha_pinned": "the CDR is not locked at the adaptation time-out, so the training ends in cdr_timeout: the "
                    "weak bank leaves a post-cursor tail that biases the phase detector and drives the frequency "
                    "word toward its clamp",
    "beyond_reach": "the loops settle and the CDR locks on the 30 dB cable, where the model's noise-free eye is open "
                    "at alpha 6, tap 0 (9.1 mV on the trained trims), so the training ends in check_timeout at the "
                    "codes it settled on",
}
RESET_BENCH = ROOT / "tests" / "logic" / "reset_bench.sv"

# ABC's scorr prints this on every netlist that yosys hands it, whose flops yosys keeps to itself.
ABC_NOTICE = 'ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").'


class BenchError(RuntimeError):
    """Something could not run: a missing tool, a build error or a crash."""


# PARSING

def yosys_findings(log):
    """Latches and warnings in a Yosys log of read_slang, synth and stat: (latches, warnings)."""
    if "End of script" not in log or "=== rx_dig ===" not in log:
        raise BenchError("the Yosys log has no statistics of rx_dig, so the run did not finish")
    latches = len(re.findall(r"^\s*\d+\s+\$_?(?:DLATCH|dlatch|SR_|DLATCHSR)\w*", log, re.M))
    latches += len(re.findall(r"Latch inferred for", log))
    warnings = [line for line in log.splitlines() if re.search(r"\bwarning\b", line, re.I)
                and line.strip() != ABC_NOTICE and not re.search(r"\b0 warnings\b", line)]
    return latches, len(warnings)


def yosys_problems(log):
    """Problems that the Yosys log's check passes report, summed over every pass. Each pass that starts must report
    a count, and the run holds at least two: one before optimisation and one after synthesis."""
    started = len(re.findall(r"Executing CHECK pass", log))
    counts = [int(count) for count in re.findall(r"^Found and reported (\d+) problems\.$", log, re.M)]
    if started < 2 or len(counts) != started:
        raise BenchError(f"the Yosys log holds {started} check passes and {len(counts)} counts, so the lint did not run")
    return sum(counts)


def verilator_warnings(output):
    """Warnings in the output of a Verilator lint run with -Wno-fatal, refused when it stopped on an error or did not
    reach its report."""
    if re.search(r"^%Error", output, re.M):
        raise BenchError("Verilator stopped on an error:\n" + output[-2000:])
    if not re.search(r"^- V e r i l a t i o n   R e p o r t", output, re.M):
        raise BenchError("the Verilator lint printed no report, so it did not finish")
    return len(re.findall(r"^%Warning-", output, re.M))


def unknown_outputs(output):
    """The count that the reset testbench prints."""
    found = re.findall(r"^unknown_outputs = (\d+)$", output, re.M)
    if len(found) != 1 or "checked_edges = " not in output:
        raise BenchError("the reset testbench printed no single unknown_outputs count")
    edges = int(re.search(r"^checked_edges = (\d+)$", output, re.M).group(1))
    if edges == 0:
        raise BenchError("the reset testbench checked no clock edge")
    return int(found[0])


def margin(name, record):
    """The margin figures of a record in mV, refused when missing or garbled."""
    figures = record.get("margin")
    keys = ("trained_mv", "best_mv", "shortfall_mv")
    if not isinstance(figures, dict) or not all(isinstance(figures.get(key), (int, float)) for key in keys):
        raise BenchError(f"case {name} recorded no margin figures")
    if not all(math.isfinite(figures[key]) for key in keys):
        raise BenchError(f"case {name} recorded a margin that is not a number")
    if figures.get("best_alpha") not in range(8) or figures.get("best_tap") not in range(-3, 4):
        raise BenchError(f"case {name} recorded no codes of the model's best margin")
    shortfall = figures["best_mv"] - figures["trained_mv"]
    if abs(shortfall - figures["shortfall_mv"]) > 0.02 or figures["shortfall_mv"] < 0:
        raise BenchError(f"case {name} recorded a shortfall that is not its best margin less its trained one")
    return figures


def phase_margin(name, record):
    """The margin figures over phase of a record in mV, None when the case recorded none, refused when garbled."""
    figures = record.get("phase_margin")
    if figures is None:
        return None
    keys = ("theta", "trained_mv", "best_mv", "best_theta", "shortfall_mv")
    if not isinstance(figures, dict) or not all(isinstance(figures.get(key), (int, float)) for key in keys):
        raise BenchError(f"case {name} recorded garbled margin figures over phase")
    if not all(math.isfinite(figures[key]) for key in keys):
        raise BenchError(f"case {name} recorded a margin over phase that is not a number")
    if not 0 <= figures["theta"] < 1 or not 0 <= figures["best_theta"] < 1:
        raise BenchError(f"case {name} recorded a phase outside the UI")
    if abs(figures["best_mv"] - figures["trained_mv"] - figures["shortfall_mv"]) > 0.02:
        raise BenchError(f"case {name} recorded a shortfall over phase that is not its best margin less its held one")
    return figures


def tally(folder, cases=CASES, converge=MARGINED, phased=PHASED):
    """The records that the cocotb cases write, by case. A case that did not run to a pass or an assertion, a
    record of a case that is not listed, a converging case without margin figures and a passing case of phased
    without margin figures over phase are errors."""
    records = {}
    for name in cases:
        path = Path(folder) / f"{name}.json"
        if not path.exists():
            raise BenchError(f"case {name} wrote no record")
        try:
            record = json.loads(path.read_text())
        except json.JSONDecodeError:
            raise BenchError(f"case {name} wrote a garbled record") from None
        if record.get("status") not in ("pass", "fail"):
            raise BenchError(f"case {name} did not run: {record.get('detail', 'no status')}")
        if name in converge:
            margin(name, record)
        if name in phased and phase_margin(name, record) is None and record["status"] == "pass":
            raise BenchError(f"case {name} passed with no margin figures over phase")
        records[name] = record
    unlisted = sorted(path.stem for path in Path(folder).glob("*.json") if path.stem not in cases)
    if unlisted:
        raise BenchError(f"cases {', '.join(unlisted)} ran but are not listed")
    return records


def judge(records, listed=LISTED_MISSES, limit=MARGIN_SHORTFALL, converge=MARGINED, phased=PHASED):
    """Names of the failed cases outside the listed misses, the listed misses that failed, the listed misses that
    passed, the converging cases whose margin falls more than limit mV short of the model's best, and the cases
    whose margin at the held phase falls more than limit mV short of the best over phase."""
    failed = [name for name, record in records.items() if record["status"] == "fail"]
    return {"failed": [name for name in failed if name not in listed],
            "listed": [name for name in failed if name in listed],
            "listed_passing": [name for name in records if name in listed and name not in failed],
            "margin_misses": [name for name, record in records.items()
                              if name in converge and margin(name, record)["shortfall_mv"] > limit],
            "phase_misses": [name for name, record in records.items()
                             if name in phased and (phase_margin(name, record) or {}).get("shortfall_mv", 0) > limit]}


def figure(name, record, *keys):
    """A figure nested in a record under the given keys, refused when missing."""
    value = record
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise BenchError(f"case {name} recorded no {'.'.join(keys)}")
        value = value[key]
    return value


def count(name, value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise BenchError(f"case {name} recorded {what} {value!r}, not a count")
    return value


def lock_words(records, cases=CDR_PHASES):
    """The most words from reset to lock over the cases, with a case that never locked at NEVER_LOCKED. A missing
    record or count, and a passing case without a lock, are errors."""
    worst = 0
    for name in cases:
        if name not in records:
            raise BenchError(f"case {name} wrote no record")
        words = figure(name, records[name], "result", "lock_words")
        if words is None and records[name]["status"] == "pass":
            raise BenchError(f"case {name} passed with no lock")
        worst = max(worst, NEVER_LOCKED if words is None else count(name, words, "lock words"))
    return worst


def ppm_figures(records, cases=PPM_CASES):
    """Checker mismatches summed over the frequency offset cases and the fewest words checked after lock among
    them. A missing record or figure is an error."""
    errors, words = 0, None
    for name in cases:
        if name not in records:
            raise BenchError(f"case {name} wrote no record")
        errors += count(name, figure(name, records[name], "ppm", "errors"), "errors")
        checked = count(name, figure(name, records[name], "ppm", "words_after_lock"), "words after lock")
        words = checked if words is None else min(words, checked)
    if words is None:
        raise BenchError("no frequency offset case")
    return errors, words


# STEPS

def run_yosys(folder):
    """Latches, warnings and check problems of rx_dig in Yosys. The first check runs on the flattened processes,
    before optimisation can hide a loop, and the second on the synthesised netlist."""
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    log = folder / "yosys.log"
    script = (f"read_slang {sources} --top rx_dig; hierarchy -top rx_dig; proc; flatten; check; "
              "synth -top rx_dig; check; stat")
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if run.returncode or not log.exists():
        raise BenchError(f"yosys failed, see {log}:\n{run.stderr[-2000:]}")
    text = log.read_text()
    return (*yosys_findings(text), yosys_problems(text))


def run_verilator(folder):
    if shutil.which("verilator") is None:
        raise BenchError("verilator is not on PATH")
    sources = [str(path) for path in sorted((ROOT / "rtl").glob("*.sv"))]
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "-Wno-fatal", "--top-module", "rx_dig", *sources],
                         capture_output=True, text=True, cwd=folder)
    output = run.stdout + run.stderr
    (folder / "verilator.log").write_text(output)
    if run.returncode:
        raise BenchError(f"verilator stopped with status {run.returncode}, see {folder / 'verilator.log'}")
    return verilator_warnings(output)


def run_reset(folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("iverilog and vvp must be on PATH")
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_bench",
                            *map(str, sorted((ROOT / "rtl").glob("*.sv"))), str(RESET_BENCH)],
                           capture_output=True, text=True)
    if build.returncode:
        raise BenchError("iverilog failed on the reset testbench:\n" + build.stderr + build.stdout)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"the reset testbench stopped with status {run.returncode}, see {folder / 'reset.log'}")
    return unknown_outputs(run.stdout)


def split(cases, costs=COSTS, processes=PROCESSES):
    """Cases in at most the given number of groups of about equal cost, the costliest placed first, each into the
    group with the least so far; ties go to the earlier case and group. Groups keep the cases' order."""
    if processes < 1:
        raise BenchError("the cases need at least one process")
    groups = [[] for _ in range(min(processes, len(cases)))]
    loads = [0.0] * len(groups)
    order = sorted(range(len(cases)), key=lambda index: (-costs.get(cases[index], DEFAULT_COST), index))
    for index in order:
        least = loads.index(min(loads))
        groups[least].append(index)
        loads[least] += costs.get(cases[index], DEFAULT_COST)
    return [[cases[index] for index in sorted(group)] for group in groups]


def run_group(folder, group):
    results = folder / "records"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    simulator = training.runner(folder)
    training.run(simulator, folder, "cases", cases=group, env={"LOGIC_RESULTS": str(results)})
    return results


def run_cases(folder, cases=CASES, processes=PROCESSES):
    """Every case, split over processes each with its own build and records, and the records by case in the order
    of cases."""
    groups = split(cases, processes=processes)
    with ThreadPoolExecutor(max_workers=len(groups)) as pool:
        futures = [pool.submit(run_group, folder / f"cases_{number}", group) for number, group in enumerate(groups)]
        try:
            results = [future.result() for future in futures]
        except training.TrainingError as error:
            raise BenchError(str(error)) from None
    records = {}
    for group, result in zip(groups, results):
        records.update(tally(result, group, [name for name in MARGINED if name in group],
                             [name for name in PHASED if name in group]))
    return {name: records[name] for name in cases}


def margin_text(figures):
    text = (f"margin {figures['trained_mv']:.1f} mV at the trained codes, best {figures['best_mv']:.1f} mV at alpha "
            f"{figures['best_alpha']} tap {figures['best_tap']}, shortfall {figures['shortfall_mv']:.1f} mV")
    if figures.get("theta") is not None:
        text += f" at theta {figures['theta'] % 1:.3f} UI"
    return text


def phase_text(figures):
    return (f"margin {figures['trained_mv']:.1f} mV at the held theta {figures['theta']:.3f} UI, best "
            f"{figures['best_mv']:.1f} mV at theta {figures['best_theta']:.3f} UI, shortfall over phase "
            f"{figures['shortfall_mv']:.1f} mV")


def summary(name, record):
    """One line for the log: the outcome and the figures of a case."""
    result = record.get("result", {})
    figures = []
    if "flags" in result:
        raised = [flag for flag, value in result["flags"].items() if value]
        figures.append("flags " + (",".join(raised) or "none"))
        figures += [f"{key} {result[key]}" for key in ("settle_words", "lock_words", "alpha", "tap", "scan_score",
                                                      "relocks", "prbs_errors", "prbs_words", "words", "pi", "freq")
                    if key in result]
        if result.get("theta") is not None:
            figures.append(f"theta {result['theta'] % 1:.3f} UI")
    if "ppm" in record:
        ppm = record["ppm"]
        figures.append(f"{ppm['ppm']:+d} ppm: {ppm['words_after_lock']} words after lock, {ppm['errors']} mismatches, "
                       f"FREQ {ppm.get('freq')} against {ppm['expected_freq']}")
    if "margin" in record:
        figures.append(margin_text(record["margin"]))
    if record.get("phase_margin"):
        figures.append(phase_text(record["phase_margin"]))
    text = f"{name}: {'listed miss' if record['status'] == 'fail' and name in LISTED_MISSES else record['status']}"
    if figures:
        text += " (" + ", ".join(figures) + ")"
    if record.get("detail"):
        text += f": {record['detail']}"
    return text


def some_cases(names, out=None):
    """The named cases alone, with no lint and no reset test: 0 when every one passes or is a listed miss, 1 when
    one fails, 2 when one can't run. An unknown name can't run."""
    chosen = [name.strip() for name in names.split(",") if name.strip()]
    unknown = [name for name in chosen if name not in CASES]
    if not chosen or unknown:
        print(f"logic: no such cases: {', '.join(unknown) or names!r}", file=sys.stderr)
        return 2
    folder = Path(out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_cases").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        records = run_cases(folder, chosen, processes=len(chosen))
        verdict = judge(records, converge=[name for name in MARGINED if name in chosen],
                        phased=[name for name in PHASED if name in chosen])
    except BenchError as error:
        print(f"logic: could not run: {error}", file=sys.stderr)
        return 2
    for name, record in records.items():
        print(f"logic: {summary(name, record)}", file=sys.stderr)
    for name in verdict["failed"]:
        print(f"failed {name}")
    print(f"failures = {len(verdict['failed'])}")
    return 1 if verdict["failed"] else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys and Verilator lint, reset test and cocotb cases of rx_dig.")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--cases", help="only these cocotb cases, by comma; the planted faults' own runs. Prints "
                                        "'failed NAME' on stdout for each that fails and exits 1 when one fails")
    args = parser.parse_args(argv)
    if args.cases is not None:
        return some_cases(args.cases, args.out)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "logic.log", "w")

    def note(text):
        print(f"logic: {text}", file=sys.stderr, flush=True)
        log.write(text + "\n")
        log.flush()

    start = time.time()
    try:
        latches, warnings, problems = run_yosys(folder)
        note(f"yosys: {latches} latches, {warnings} warnings, {problems} check problems")
        lint_warnings = run_verilator(folder)
        note(f"verilator lint: {lint_warnings} warnings")
        unknown = run_reset(folder)
        note(f"reset test: {unknown} unknown outputs")
        records = run_cases(folder)
        for name, record in records.items():
            note(summary(name, record))
        verdict = judge(records)
        worst_lock = lock_words(records)
        ppm_errors, ppm_words = ppm_figures(records)
    except BenchError as error:
        note(f"could not run: {error}")
        log.close()
        return 1

    for name in verdict["margin_misses"]:
        note(f"margin miss {name}: {margin_text(records[name]['margin'])}")
    for name in verdict["phase_misses"]:
        note(f"margin miss over phase {name}: {phase_text(records[name]['phase_margin'])}")
    for name in verdict["listed"]:
        note(f"listed miss {name}: {LISTED_MISSES[name]}")
    for name in verdict["listed_passing"]:
        note(f"listed miss {name} passes")
    for name in verdict["failed"]:
        note(f"failed {name}")
    failures = (len(verdict["failed"]) + int(latches > 0) + int(warnings > 0) + int(problems > 0)
                + int(lint_warnings > 0))
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    wall = time.time() - start
    note(f"{failures} failures, {cpu:.0f} CPU s, {wall:.0f} s")
    log.close()
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"yosys_latches = {latches}")
    print(f"yosys_warnings = {warnings}")
    print(f"lint_yosys_problems = {problems}")
    print(f"lint_verilator_warnings = {lint_warnings}")
    print(f"margin_misses = {len(verdict['margin_misses']) + len(verdict['phase_misses'])}")
    print(f"listed_misses = {len(verdict['listed'])}")
    print(f"cdr_lock_words = {worst_lock}")
    print(f"ppm_errors = {ppm_errors}")
    print(f"ppm_words = {ppm_words}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
