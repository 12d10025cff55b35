#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"
sys.path.insert(0, str(ROOT / "benches"))

import cores  # noqa: E402

TOP = "logic_bench"
STARTING = 2.0  # s that a simulation start holds the admission lock, until Icarus is running
KEYS = ("flags", "settle_words", "alpha", "tap", "trim_codes", "trim_lines", "words", "prbs_errors")

# JITTER TOLERANCE
WORD_HZ = 150e6
JITTER_HZ = (1e6, 10e6)
JITTER_UI_PP = (0.05, 0.063, 0.08, 0.1, 0.125, 0.16, 0.2, 0.25, 0.315, 0.4, 0.5, 0.63, 0.8, 1.0, 1.25, 1.6, 2.0, 2.5,
                3.15, 4.0)  # about 1.25 times a step
JITTER_WORDS = 1024
JITTER_PERIODS = 8
SATURATED = 0xFFFF  # PRBS_ERRORS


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
    failed = []

    def simulate():
        try:
            simulator.test(test_module=module, hdl_toplevel=TOP, build_dir=folder / "build", test_dir=folder,
                           testcase=cases, results_xml=str(results), extra_env=env or {}, log_file=folder / f"{module}.log")
        except Exception as error:  # noqa: BLE001, handed to the caller below
            failed.append(error)

    # The runner starts Icarus and waits for it, so it runs in a thread that starts once the machine has a core to
    # spare (benches/cores.py), and the start holds the lock until Icarus is under way.
    worker = threading.Thread(target=simulate)
    with cores.admitted(settle=STARTING):
        worker.start()
    worker.join()
    if failed:
        raise TrainingError(f"the simulation failed ({failed[0]}), see {folder / (module + '.log')}") from None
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


def check_phase(result):
    """The phase the CDR reached, refused when it is missing or garbled: the mean theta after lock (None without a
    lock), the theta of the last word, and the word of the first lock."""
    missing = [key for key in ("theta", "end_theta", "lock_words") if key not in result]
    if missing:
        raise TrainingError(f"the training result lacks {', '.join(missing)}")
    for key in ("theta", "end_theta"):
        value = result[key]
        if value is None and key == "theta":
            continue
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrainingError(f"{key} {value!r} is not a phase")
    if result["flags"].get("locked") and (result["theta"] is None or result["lock_words"] is None):
        raise TrainingError("a locked training gives no phase after lock or no lock word")
    return result


def hold_words(hz):
    """Words that one amplitude is held: at least JITTER_WORDS and JITTER_PERIODS periods, in whole periods, so that
    the amplitude changes where the sine is zero and the phase takes no step."""
    period = WORD_HZ / hz
    if period != round(period):
        raise TrainingError(f"{hz:g} Hz is no whole number of words a period")
    return int(round(period)) * max(JITTER_PERIODS, math.ceil(JITTER_WORDS / period))


def step_passes(step):
    """True when an amplitude held the lock and the checker counted no new mismatch. A count at saturation could
    hide a new mismatch and so fails, as does a count that fell, which only a restarted checker gives."""
    try:
        before, after, lost = step["errors_before"], step["errors_after"], step["lost"]
    except (KeyError, TypeError):
        raise TrainingError(f"a jitter step lacks its counts: {step!r}") from None
    for count in (before, after):
        if isinstance(count, bool) or not isinstance(count, int) or not 0 <= count <= SATURATED:
            raise TrainingError(f"a jitter step's count {count!r} is not a checker count")
    if not isinstance(lost, bool):
        raise TrainingError(f"a jitter step's loss of lock {lost!r} is not true or false")
    return not lost and after == before < SATURATED


def tolerance(sweep):
    """Largest amplitude in UI peak to peak passed before the first failure of one frequency's sweep, 0 when the
    training before it did not lock or the first amplitude failed. The steps follow JITTER_UI_PP from its start and
    end at the first failure or at the end of the list; steps after a failure count for nothing."""
    try:
        locked, steps = sweep["locked"], sweep["steps"]
    except (KeyError, TypeError):
        raise TrainingError(f"a jitter sweep lacks its lock or steps: {sweep!r}") from None
    if not isinstance(steps, list) or locked not in (0, 1):
        raise TrainingError(f"a jitter sweep is garbled: {sweep!r}")
    if not locked:
        if steps:
            raise TrainingError("a jitter sweep ran without a lock")
        return 0.0
    passed = 0.0
    for at, step in enumerate(steps):
        if at >= len(JITTER_UI_PP) or not isinstance(step, dict) or step.get("ui_pp") != JITTER_UI_PP[at]:
            raise TrainingError(f"jitter step {at} is not at {JITTER_UI_PP[at] if at < len(JITTER_UI_PP) else 'any'} UI")
        if not step_passes(step):
            return passed
        passed = step["ui_pp"]
    if len(steps) != len(JITTER_UI_PP):
        raise TrainingError(f"the jitter sweep stopped after {passed} UI with no failure")
    return passed


def check_jitter(result):
    """Jitter tolerance in UI peak to peak at each of JITTER_HZ, from the sweeps of a result."""
    sweeps = result.get("jitter")
    if not isinstance(sweeps, list) or [sweep.get("hz") if isinstance(sweep, dict) else None
                                        for sweep in sweeps] != list(JITTER_HZ):
        raise TrainingError(f"the training result needs a jitter sweep at each of {JITTER_HZ} Hz")
    return [tolerance(sweep) for sweep in sweeps]


def train(case_path, folder, trace=None, budget=None, jitter=False):
    """Trains rx_dig on the model's front end of a case file in Icarus and returns what the logic reports and the
    phase its CDR reached. With a budget in words, training restarts after a failure flag until it locks or the
    budget from reset is spent. With jitter, the logic is then trained again before each of JITTER_HZ and meets
    sinusoidal jitter of rising amplitude, and jitter_ui_pp holds the tolerance at each frequency."""
    case_path = Path(case_path).resolve()
    if not case_path.is_file():
        raise TrainingError(f"no case file {case_path}")
    folder = Path(folder).resolve()
    result_path = folder / "training.json"
    if result_path.exists():
        result_path.unlink()
    simulator = runner(folder)
    env = {"TRAINING_CASE": str(case_path), "TRAINING_RESULT": str(result_path),
           "TRAINING_TRACE": str(Path(trace).resolve()) if trace else "", "TRAINING_BUDGET": str(budget or ""),
           "TRAINING_JITTER": "1" if jitter else ""}
    tests, failures = run(simulator, folder, "training_case", env=env)
    if tests != 1 or failures or not result_path.exists():
        raise TrainingError(f"the training run failed, see {folder / 'training_case.log'}")
    result = check_phase(check(json.loads(result_path.read_text())))
    if jitter:
        result["jitter_ui_pp"] = check_jitter(result)
    return result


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
