#!/usr/bin/env python3
import argparse
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
TOP = "logic_bench"
KEYS = ("flags", "settle_words", "alpha", "tap", "trim_codes", "trim_lines", "words", "prbs_errors")


class TrainingError(RuntimeError):
    pass


def sources():
    return sorted((ROOT / "rtl").glob("*.sv")) + [LOGIC / f"{TOP}.sv"]


def runner(folder):
    """An Icarus runner with rx_dig and the testbench top built in folder."""
    from cocotb_tools.runner import get_runner
    for path in (str(ROOT), str(LOGIC)):
        if path not in sys.path:
            sys.path.insert(0, path)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    simulator = get_runner("icarus")
    try:
        simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "build", always=True,
                        timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except Exception as error:
        raise TrainingError(f"the build failed ({error}), see {folder / 'build.log'}") from None
    return simulator


def run(simulator, folder, module, cases=None, env=None):
    """Runs the cocotb module's tests (or those named in cases) and returns the number of tests and of failures."""
    from cocotb_tools.runner import get_results
    folder = Path(folder)
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    try:
        simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                       testcase=cases, results_xml=str(results), extra_env=env or {}, log_file=folder / f"{module}.log")
    except Exception as error:
        raise TrainingError(f"the simulation failed ({error}), see {folder / (module + '.log')}") from None
    if not results.exists():
        raise TrainingError(f"the simulation wrote no results, see {folder / (module + '.log')}")
    return get_results(results)


def check(result):
    """The result of one training run, refused when a key is missing or out of range."""
    missing = [key for key in KEYS if key not in result]
    if missing:
        raise TrainingError(f"the training result lacks {', '.join(missing)}")
    if len(result["trim_codes"]) != 14 or len(result["trim_lines"]) != 112:
        raise TrainingError("the training result needs 14 trim codes and 112 trim lines")
    if not 0 <= result["alpha"] <= 7 or not -3 <= result["tap"] <= 3:
        raise TrainingError(f"alpha {result['alpha']} or tap {result['tap']} out of range")
    return result


def train(case_path, folder, trace=None, budget=None):
    """Trains rx_dig on the model's front end of a case file in Icarus and returns what the logic reports. With a
    budget in words, training restarts after a failure flag until it locks or the budget from reset is spent."""
    case_path = Path(case_path).resolve()
    if not case_path.is_file():
        raise TrainingError(f"no case file {case_path}")
    folder = Path(folder).resolve()
    result_path = folder / "training.json"
    if result_path.exists():
        result_path.unlink()
    simulator = runner(folder)
    env = {"TRAINING_CASE": str(case_path), "TRAINING_RESULT": str(result_path),
           "TRAINING_TRACE": str(Path(trace).resolve()) if trace else "", "TRAINING_BUDGET": str(budget or "")}
    tests, failures = run(simulator, folder, "training_case", env=env)
    if tests != 1 or failures or not result_path.exists():
        raise TrainingError(f"the training run failed, see {folder / 'training_case.log'}")
    return check(json.loads(result_path.read_text()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Train rx_dig on the model's front end of a case file.")
    parser.add_argument("case", help="case file, as tests/cases/logic_tt.json")
    parser.add_argument("--out", required=True, help="folder for the build and the logs")
    parser.add_argument("--trace", help="CSV of word, alpha, tap and the mean error sign of each word")
    args = parser.parse_args(argv)
    try:
        result = train(args.case, args.out, args.trace)
    except TrainingError as error:
        print(f"training: {error}", file=sys.stderr)
        return 1
    print(json.dumps(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
