import functools
import json
import os
from pathlib import Path

import cocotb

from loop import (AFTER_LOCK, ALPHA, ALPHA_STEP, COMPARATORS, CONTROL, HOLD, LEVEL, MANUAL_TRIM, PRBS_ERRORS,
                  PRBS_WORDS, ROOT, SETTLE_WORDS, STATUS, TAP, TAP_STEP, TRIM, Bench, pack, signed3, trim_lines)
from model import plant

CASES = ROOT / "tests" / "cases"
SETTLE_LIMIT = 50_000  # words, the specification's settle row


def load(name, **changes):
    case = json.loads((CASES / f"logic_{name}.json").read_text())
    case.update(changes)
    return case


def recorded(function):
    """A cocotb test that writes its result and outcome (pass, fail or error) to LOGIC_RESULTS/<name>.json."""
    @functools.wraps(function)
    async def test(dut):
        record = {"case": function.__name__, "status": "error"}
        try:
            await function(dut, record)
            record["status"] = "pass"
        except AssertionError as error:
            record["status"] = "fail"
            record["detail"] = str(error).splitlines()[0] if str(error) else "assertion failed"
            raise
        except Exception as error:
            record["detail"] = f"{type(error).__name__}: {error}"
            raise
        finally:
            folder = Path(os.environ["LOGIC_RESULTS"])
            (folder / f"{function.__name__}.json").write_text(json.dumps(record) + "\n")
    return cocotb.test(test)


async def trained(dut, record, case):
    front = plant.from_case(case)
    bench = Bench(dut, front)
    await bench.reset()
    result = await bench.train()
    record["result"] = result
    record["choice"] = front.choice
    return result, front


def raised(result):
    return sorted(name for name, value in result["flags"].items() if value)


# TRAINING

async def converge(dut, record, name):
    result, front = await trained(dut, record, load(name))
    assert raised(result) == ["locked"], f"flags {raised(result)}, expected locked alone"
    assert 0 < result["settle_words"] <= SETTLE_LIMIT, f"settled after {result['settle_words']} words"
    assert result["prbs_words"] >= AFTER_LOCK - 1, f"only {result['prbs_words']} words checked after lock"
    assert result["prbs_errors"] == 0, f"{result['prbs_errors']} bit errors after lock"
    assert abs(result["alpha"] - front.choice["alpha"]) <= 1, f"alpha {result['alpha']}, model {front.choice['alpha']}"
    assert abs(result["tap"] - front.choice["tap"]) <= 1, f"tap {result['tap']}, model {front.choice['tap']}"


@recorded
async def converge_tt(dut, record):
    """14 dB channel at tt: locked with no fault flag, settled within 50,000 words, no bit error in the words
    checked after lock, and alpha and tap each within one code of the model's choice."""
    await converge(dut, record, "tt")


@recorded
async def converge_slow(dut, record):
    """14 dB channel at slow: locked with no fault flag, settled within 50,000 words, no bit error in the words
    checked after lock, and alpha and tap each within one code of the model's choice."""
    await converge(dut, record, "slow")


@recorded
async def converge_fast(dut, record):
    """14 dB channel at fast: locked with no fault flag, settled within 50,000 words, no bit error in the words
    checked after lock, and alpha and tap each within one code of the model's choice."""
    await converge(dut, record, "fast")


@recorded
async def cal_fail(dut, record):
    """One comparator offset beyond the trim range: cal_fail alone, that comparator's trim at magnitude 15 and
    every other trim inside the range."""
    case = load("calfail")
    result, _ = await trained(dut, record, case)
    assert raised(result) == ["cal_fail"], f"flags {raised(result)}, expected cal_fail alone"
    offsets = [abs(value) for parity in case["offsets"] for value in parity]
    failing = offsets.index(max(offsets))
    magnitudes = [code & 15 for code in result["trim_codes"]]
    assert magnitudes[failing] == 15, f"comparator {failing} stopped at trim code {result['trim_codes'][failing]}"
    others = [index for index, magnitude in enumerate(magnitudes) if magnitude == 15 and index != failing]
    assert not others, f"comparators {others} also ran to the end of the trim range"


@recorded
async def beyond_reach(dut, record):
    """30 dB cable: adapt_timeout alone, so locked stays low."""
    result, _ = await trained(dut, record, load("beyond"))
    assert raised(result) == ["adapt_timeout"], f"flags {raised(result)}, expected adapt_timeout alone"


@recorded
async def check_timeout(dut, record):
    """14 dB channel at tt with the pair swapped, so that the data arrive inverted: check_timeout alone, so locked
    stays low."""
    result, _ = await trained(dut, record, load("tt", invert=True))
    assert raised(result) == ["check_timeout"], f"flags {raised(result)}, expected check_timeout alone"


# REGISTERS

PATTERN = [7, 5, 2, 2, 5, 1, 0, 6]  # decisions differ between taps -2, 0 and 2
DECIDED = {-2: [1, 1, 1, 1, 1, 0, 0, 1], 2: [1, 0, 1, 0, 1, 0, 0, 1]}
RESET_VALUES = {CONTROL: 0, ALPHA: 0, TAP: 0, LEVEL: 2, TAP_STEP: None, ALPHA_STEP: None}


@recorded
async def registers(dut, record):
    """Register port: read-only registers read zero after reset and keep their value through a write, writable
    registers read back what was written (start reads 0), unused addresses read 0, and with hold set a written
    alpha reaches the alpha port, a written tap moves the DFE decisions as that tap must, and written trim codes
    reach the trim lines."""
    bench = Bench(dut)
    await bench.reset()

    # RESET VALUES
    # Read-only counts first, before the sequence moves on.
    before = {address: await bench.read(address, PATTERN) for address in (SETTLE_WORDS, PRBS_ERRORS, PRBS_WORDS)}
    status = await bench.read(STATUS, PATTERN)
    assert before == {SETTLE_WORDS: 0, PRBS_ERRORS: 0, PRBS_WORDS: 0}, f"read-only counts after reset {before}"
    assert status == 0, f"status {status:#06x} after reset"
    assert await bench.read(CONTROL, PATTERN) == 0
    await bench.write(CONTROL, HOLD | MANUAL_TRIM, PATTERN)
    for address, expected in RESET_VALUES.items():
        value = await bench.read(address, PATTERN)
        record.setdefault("reset_values", {})[hex(address)] = value
        if address == CONTROL:
            expected = HOLD | MANUAL_TRIM
        if expected is not None:
            assert value == expected, f"register {address:#04x} reads {value:#06x}, expected {expected:#06x}"
    assert await bench.read(TAP_STEP, PATTERN) > 0 and await bench.read(ALPHA_STEP, PATTERN) > 0
    for index in range(COMPARATORS):
        assert await bench.read(TRIM + index, PATTERN) == 0, f"trim {index} is not 0 after reset"

    # WRITES AND READS
    written = {ALPHA: 5, TAP: 0b110, LEVEL: 3, TAP_STEP: 0x123, ALPHA_STEP: 0x9AB}
    codes = [(7 * index + 3) & 31 for index in range(COMPARATORS)]
    for address, value in written.items():
        await bench.write(address, value, PATTERN)
    for index, code in enumerate(codes):
        await bench.write(TRIM + index, code, PATTERN)
    for address, value in written.items():
        read = await bench.read(address, PATTERN)
        assert read == value, f"register {address:#04x} reads {read:#06x} after a write of {value:#06x}"
    for index, code in enumerate(codes):
        read = await bench.read(TRIM + index, PATTERN)
        assert read == code, f"trim {index} reads {read:#04x} after a write of {code:#04x}"
    assert await bench.read(CONTROL, PATTERN) == HOLD | MANUAL_TRIM

    # READ-ONLY REGISTERS
    for address in (STATUS, SETTLE_WORDS, PRBS_ERRORS, PRBS_WORDS, 0x0A, 0x1E, 0x3F):
        value = await bench.read(address, PATTERN)
        await bench.write(address, 0xFFFF ^ value, PATTERN)
        again = await bench.read(address, PATTERN)
        assert again == value, f"register {address:#04x} changed from {value:#06x} to {again:#06x} on a write"
        if address >= 0x0A:
            assert value == 0, f"unused address {address:#04x} reads {value:#06x}"

    # MANUAL CODES AT THE OUTPUTS
    for _ in range(3):
        await bench.step(PATTERN)
    assert int(dut.alpha.value) == 5, f"alpha port {int(dut.alpha.value)} with 5 written"
    lines = int(dut.trim.value)
    assert [lines >> bit & 1 for bit in range(8 * COMPARATORS)] == trim_lines(codes), "trim lines do not follow the written codes"
    for tap in (-2, 2):
        await bench.write(TAP, tap & 7, PATTERN)
        for _ in range(4):
            await bench.step(PATTERN)
        assert signed3(int(dut.tap.value)) == tap
        assert int(dut.word.value) == pack(PATTERN), "the word port does not carry the codes sent"
        decided = [int(dut.bits.value) >> k & 1 for k in range(8)]
        assert decided == DECIDED[tap], f"decisions {decided} at tap {tap}, expected {DECIDED[tap]}"
    record["result"] = {"written": {hex(address): value for address, value in written.items()}, "trim_codes": codes}
