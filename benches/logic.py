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
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import training  # noqa: E402

SEEDS = (7, 11, 23)
CONVERGE = tuple(f"converge_{name}_{seed}" for name in ("tt", "slow", "fast", "short", "20db") for seed in SEEDS)
MARGINED = CONVERGE + ("polarity",)  # cases that record the model's margin at the trained codes
CASES = CONVERGE + ("cal_fail", "beyond_reach", "eye_closed", "alpha_pinned", "error_rate", "relock", "polarity",
                    "check_timeout", "trim_after_scan", "registers")
MARGIN_SHORTFALL = 10.0  # mV, the project's goal for the trained codes against the model's best

# LISTED MISSES
# A case that fails stays in the bench. Listed here with its reason, it prints as a listed miss and does not
# count as a failure.
LISTED_MISSES = {
    "beyond_reach": "the training locks the 30 dB cable, where the model's noise-free eye is open at alpha 6, tap 0 "
                    "(11.9 mV with no offsets, 9.1 mV on the trained trims)",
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


def tally(folder, cases=CASES, converge=MARGINED):
    """The records that the cocotb cases write, by case. A case that did not run to a pass or an assertion, a
    record of a case that is not listed, and a converging case without margin figures are errors."""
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
        records[name] = record
    unlisted = sorted(path.stem for path in Path(folder).glob("*.json") if path.stem not in cases)
    if unlisted:
        raise BenchError(f"cases {', '.join(unlisted)} ran but are not listed")
    return records


def judge(records, listed=LISTED_MISSES, limit=MARGIN_SHORTFALL, converge=MARGINED):
    """Names of the failed cases outside the listed misses, the listed misses that failed, the listed misses that
    passed, and the converging cases whose margin falls more than limit mV short of the model's best."""
    failed = [name for name, record in records.items() if record["status"] == "fail"]
    return {"failed": [name for name in failed if name not in listed],
            "listed": [name for name in failed if name in listed],
            "listed_passing": [name for name in records if name in listed and name not in failed],
            "margin_misses": [name for name, record in records.items()
                              if name in converge and margin(name, record)["shortfall_mv"] > limit]}


# STEPS

def run_yosys(folder):
    if shutil.which("yosys") is None:
        raise BenchError("yosys is not on PATH")
    sources = " ".join(str(path) for path in sorted((ROOT / "rtl").glob("*.sv")))
    log = folder / "yosys.log"
    script = f"read_slang {sources} --top rx_dig; synth -top rx_dig; check; stat"
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    if run.returncode or not log.exists():
        raise BenchError(f"yosys failed, see {log}:\n{run.stderr[-2000:]}")
    return yosys_findings(log.read_text())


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


def run_cases(folder):
    results = folder / "cases"
    results.mkdir(parents=True, exist_ok=True)
    for stale in results.glob("*.json"):
        stale.unlink()
    try:
        simulator = training.runner(folder)
        training.run(simulator, folder, "cases", env={"LOGIC_RESULTS": str(results)})
    except training.TrainingError as error:
        raise BenchError(str(error)) from None
    return tally(results)


def margin_text(figures):
    return (f"margin {figures['trained_mv']:.1f} mV at the trained codes, best {figures['best_mv']:.1f} mV at alpha "
            f"{figures['best_alpha']} tap {figures['best_tap']}, shortfall {figures['shortfall_mv']:.1f} mV")


def summary(name, record):
    """One line for the log: the outcome and the figures of a case."""
    result = record.get("result", {})
    figures = []
    if "flags" in result:
        raised = [flag for flag, value in result["flags"].items() if value]
        figures.append("flags " + (",".join(raised) or "none"))
        figures += [f"{key} {result[key]}" for key in ("settle_words", "alpha", "tap", "scan_score", "relocks",
                                                      "prbs_errors", "prbs_words", "words") if key in result]
    if "margin" in record:
        figures.append(margin_text(record["margin"]))
    text = f"{name}: {'listed miss' if record['status'] == 'fail' and name in LISTED_MISSES else record['status']}"
    if figures:
        text += " (" + ", ".join(figures) + ")"
    if record.get("detail"):
        text += f": {record['detail']}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Yosys read, reset test and cocotb cases of rx_dig.")
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    log = open(folder / "logic.log", "w")

    def note(text):
        print(f"logic: {text}", file=sys.stderr, flush=True)
        log.write(text + "\n")
        log.flush()

    start = time.time()
    try:
        latches, warnings = run_yosys(folder)
        note(f"yosys: {latches} latches, {warnings} warnings")
        unknown = run_reset(folder)
        note(f"reset test: {unknown} unknown outputs")
        records = run_cases(folder)
        for name, record in records.items():
            note(summary(name, record))
        verdict = judge(records)
    except BenchError as error:
        note(f"could not run: {error}")
        log.close()
        return 1

    for name in verdict["margin_misses"]:
        note(f"margin miss {name}: {margin_text(records[name]['margin'])}")
    for name in verdict["listed"]:
        note(f"listed miss {name}: {LISTED_MISSES[name]}")
    for name in verdict["listed_passing"]:
        note(f"listed miss {name} passes")
    for name in verdict["failed"]:
        note(f"failed {name}")
    failures = len(verdict["failed"]) + int(latches > 0) + int(warnings > 0)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    note(f"{failures} failures, {cpu:.0f} CPU s, {time.time() - start:.0f} s")
    log.close()
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"yosys_latches = {latches}")
    print(f"yosys_warnings = {warnings}")
    print(f"margin_misses = {len(verdict['margin_misses'])}")
    print(f"listed_misses = {len(verdict['listed'])}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
