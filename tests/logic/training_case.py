import json
import os
import sys
from pathlib import Path

import cocotb

from loop import CONTROL, LOCKED, LONGEST, PHASE, PRBS_ERRORS, ROOT, START, Bench
from model import plant

sys.path.insert(0, str(ROOT / "benches"))
import training  # noqa: E402


async def budgeted(bench, budget):
    """Training from reset, with the mean phase after lock and the phase of the last word.

    With a budget the training restarts after a failure flag, as the system's firmware does, until it locks or the
    budget of words from reset is spent. Settle words then count from reset."""
    started, attempts = 0, 1
    result = await bench.train()
    while budget and not result["flags"]["locked"] and bench.words < budget:
        await bench.write(CONTROL, START)
        started, attempts = bench.words, attempts + 1
        result = await bench.train(limit=bench.words + LONGEST)
    result["attempts"] = attempts
    result["settle_words"] += started
    result["end_theta"] = bench.theta()
    return result


async def jitter_sweep(dut, case, budget, hz):
    """The logic reset and trained again, then sinusoidal jitter of hz at each amplitude of training.JITTER_UI_PP in
    turn until one fails. Each step records the checker's count before and after and whether the lock dropped or a
    fault flag rose in any of its words; the CDR's own lock bit at the end is kept beside them."""
    front = plant.from_case(case)
    bench = Bench(dut, front)
    await bench.reset()
    result = await budgeted(bench, budget)
    sweep = {"hz": hz, "locked": result["flags"]["locked"], "lock_words": result["lock_words"], "steps": []}
    if not sweep["locked"]:
        return sweep

    # The sine starts at zero after lock and each hold is whole periods, so no amplitude change steps the phase.
    words = training.hold_words(hz)
    errors = await bench.read(PRBS_ERRORS)
    for amplitude in training.JITTER_UI_PP:
        front.sj_hz, front.sj_ui_pp = hz, amplitude
        lost = False
        for _ in range(words - 2):
            await bench.step()
            lost |= bench.flags() != LOCKED
        phase = await bench.read(PHASE)
        lost |= bench.flags() != LOCKED
        after = await bench.read(PRBS_ERRORS)
        lost |= bench.flags() != LOCKED
        step = {"ui_pp": amplitude, "words": words, "errors_before": errors, "errors_after": after, "lost": lost,
                "cdr_locked": phase >> 8 & 1}
        sweep["steps"].append(step)
        if not training.step_passes(step):
            break
        errors = after
    return sweep


@cocotb.test()
async def train(dut):
    """Trains rx_dig on the front end of the case in TRAINING_CASE and writes the result to TRAINING_RESULT, with
    the jitter sweeps when TRAINING_JITTER is set."""
    case = json.loads(Path(os.environ["TRAINING_CASE"]).read_text())
    bench = Bench(dut, plant.from_case(case), trace=os.environ.get("TRAINING_TRACE") or None)
    budget = int(os.environ.get("TRAINING_BUDGET") or 0)
    await bench.reset()
    result = await budgeted(bench, budget)
    if os.environ.get("TRAINING_JITTER"):
        result["jitter"] = [await jitter_sweep(dut, case, budget, hz) for hz in training.JITTER_HZ]
    Path(os.environ["TRAINING_RESULT"]).write_text(json.dumps(result) + "\n")
