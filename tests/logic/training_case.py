import json
import os
from pathlib import Path

import cocotb

from loop import CONTROL, LONGEST, START, Bench
from model import plant


@cocotb.test()
async def train(dut):
    """Trains rx_dig on the front end of the case in TRAINING_CASE and writes the result to TRAINING_RESULT."""
    case = json.loads(Path(os.environ["TRAINING_CASE"]).read_text())
    bench = Bench(dut, plant.from_case(case), trace=os.environ.get("TRAINING_TRACE") or None)
    budget = int(os.environ.get("TRAINING_BUDGET") or 0)
    await bench.reset()
    started, attempts = 0, 1
    result = await bench.train()

    # RETRIES
    # With a budget the training restarts after a failure flag, as the system's firmware does, until it
    # locks or the budget of words from reset is spent. Settle words then count from reset.
    while budget and not result["flags"]["locked"] and bench.words < budget:
        await bench.write(CONTROL, START)
        started, attempts = bench.words, attempts + 1
        result = await bench.train(limit=bench.words + LONGEST)
    result["attempts"] = attempts
    result["settle_words"] += started
    Path(os.environ["TRAINING_RESULT"]).write_text(json.dumps(result) + "\n")
