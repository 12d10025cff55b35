import functools
import json
import os
from pathlib import Path

import cocotb

from loop import (AFTER_LOCK, ALPHA, ALPHA_STEP, COMPARATORS, CONTROL, HOLD, INVERT, LEVEL, LONGEST, MANUAL_TRIM,
                  PRBS_ERRORS, PRBS_WORDS, ROOT, SCAN_SCORE, SETTLE_WORDS, START, STATUS, TAP, TAP_STEP, TRAININGS,
                  TRIM, Bench, pack, signed3, trim_lines)
from model import plant

CASES = ROOT / "tests" / "cases"
SETTLE_LIMIT = 50_000  # words, the specification's settle row
SEEDS = (7, 11, 23)    # 7 is the seed of the committed case files
CONVERGE = ("tt", "slow", "fast", "short", "20db")
BURST = 256            # words of mirrored codes at the most, to break a lock
# The DFE decides on a count of seven noisy comparators, which averages the noise, so a bit error in 1,000
# needs this much. The rate is from the model's front end at alpha 4 and tap 0 of the tt case, seed 7 trims.
NOISE_RMS = 42e-3      # V


def load(name, seed=None, **changes):
    """A case file, with the comparator offsets and noise of another seed when one is given."""
    case = json.loads((CASES / f"logic_{name}.json").read_text())
    if seed is not None:
        case.update(seed=seed, offsets=plant.mismatch(seed).tolist())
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


async def trained(dut, record, case, **options):
    front = plant.from_case(case)
    bench = Bench(dut, front)
    await bench.reset()
    result = await bench.train(**options)
    record["result"] = result
    record["choice"] = front.choice
    return result, front


def raised(result):
    return sorted(name for name, value in result["flags"].items() if value)


def margin_figures(front, result):
    """The model's noise-free margin in mV at the trained codes and at its best codes, both on the trained trim
    lines, and the shortfall between them."""
    table = plant.margins(front, result["trim_lines"])
    alpha, tap, best = plant.best_margin(table)
    trained = plant.margin_at(front, result["alpha"], result["tap"], result["trim_lines"])
    return {"trained_mv": round(1e3 * trained, 2), "best_mv": round(1e3 * best, 2), "best_alpha": alpha,
            "best_tap": tap, "shortfall_mv": round(1e3 * (best - trained), 2)}


# TRAINING

async def converge(dut, record, name, seed):
    result, front = await trained(dut, record, load(name, seed))
    record["margin"] = margin_figures(front, result)
    assert raised(result) == ["locked"], f"flags {raised(result)}, expected locked alone"
    assert result["relocks"] == 0, f"{result['relocks']} relocks"
    assert 0 < result["settle_words"] <= SETTLE_LIMIT, f"settled after {result['settle_words']} words"
    assert result["prbs_words"] >= AFTER_LOCK - 1, f"only {result['prbs_words']} words checked after lock"
    assert result["prbs_errors"] == 0, f"{result['prbs_errors']} bit errors after lock"


def converging(name, seed):
    async def case(dut, record):
        await converge(dut, record, name, seed)
    case.__name__ = case.__qualname__ = f"converge_{name}_{seed}"
    case.__doc__ = (f"Case {name} with the offsets and noise of seed {seed}: locked with no fault flag and no "
                    "relock, settled within 50,000 words, and no bit error in the words checked after lock. The "
                    "model's margin at the trained codes is recorded beside its best.")
    return recorded(case)


for _name in CONVERGE:
    for _seed in SEEDS:
        globals()[f"converge_{_name}_{_seed}"] = converging(_name, _seed)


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
    result, front = await trained(dut, record, load("beyond"))
    record["margin"] = margin_figures(front, result)
    assert raised(result) == ["adapt_timeout"], f"flags {raised(result)}, expected adapt_timeout alone"


@recorded
async def eye_closed(dut, record):
    """50 dB cable, where the model's eye is closed at every alpha code and tap: adapt_timeout or check_timeout
    alone, so locked stays low."""
    result, front = await trained(dut, record, load("50db"))
    record["margin"] = margin_figures(front, result)
    assert raised(result) in (["adapt_timeout"], ["check_timeout"]), \
        f"flags {raised(result)}, expected adapt_timeout or check_timeout alone"
    assert record["margin"]["best_mv"] < 0, f"the model's eye is open by {record['margin']['best_mv']} mV"


@recorded
async def alpha_pinned(dut, record):
    """20 dB cable with an equaliser bank that realises a third of its alpha, so that alpha runs to code 7 and
    keeps pushing outward: adapt_timeout alone."""
    case = load("20db")
    case["params"]["alpha"] = [[value / 3 for value in parity] for parity in case["params"]["alpha"]]
    result, _ = await trained(dut, record, case)
    assert raised(result) == ["adapt_timeout"], f"flags {raised(result)}, expected adapt_timeout alone"
    assert result["alpha"] == 7, f"alpha stopped at {result['alpha']}"


@recorded
async def error_rate(dut, record):
    """14 dB channel at tt with comparator noise of NOISE_RMS, about one bit error in 1,000 at the best codes:
    training ends on a single fault flag, not locked, within four trainings rather than relocking for ever."""
    case = load("tt")
    case["params"]["noise_rms"] = [[NOISE_RMS] * len(parity) for parity in case["params"]["noise_rms"]]
    result, _ = await trained(dut, record, case, limit=TRAININGS * LONGEST, after_lock=None)
    faults = [name for name in raised(result) if name != "locked"]
    assert not result["flags"]["locked"] and len(faults) == 1, f"flags {raised(result)}, expected one fault flag"


@recorded
async def relock(dut, record):
    """14 dB channel at tt, locked, then mirrored codes until the lock drops: training starts again from the wait
    state and locks, relocks reads 1, and settle_words and the word count run from reset."""
    front = plant.from_case(load("tt"))
    bench = Bench(dut, front)
    await bench.reset()
    first = await bench.train()
    assert raised(first) == ["locked"], f"flags {raised(first)} before the burst, expected locked alone"
    burst = bench.words
    for _ in range(BURST):
        await bench.step(mirror=True)
        if not bench.flags():
            break
    assert not bench.flags(), f"still flags {bench.flags():#04x} after {BURST} words of mirrored codes"
    dropped = bench.words
    result = await bench.train()
    record["result"] = result
    record["burst"] = {"first_settle_words": first["settle_words"], "burst_at": burst, "dropped_at": dropped}
    assert raised(result) == ["locked"], f"flags {raised(result)} after the burst, expected locked alone"
    assert result["relocks"] == 1, f"relocks reads {result['relocks']}"
    assert result["prbs_errors"] == 0, f"{result['prbs_errors']} bit errors after the relock"
    assert result["settle_words"] > dropped, f"settle_words {result['settle_words']}, lock dropped at word {dropped}"


@recorded
async def polarity(dut, record):
    """14 dB channel at tt with the pair swapped and CONTROL bit 3 written with a start: locked with no fault
    flag, with the model's margin at the trained codes recorded as in the converging cases."""
    front = plant.from_case(load("tt", invert=True))
    bench = Bench(dut, front)
    await bench.reset()
    await bench.write(CONTROL, INVERT | START)
    result = await bench.train()
    record["result"] = result
    record["margin"] = margin_figures(front, result)
    assert raised(result) == ["locked"], f"flags {raised(result)}, expected locked alone"
    assert result["prbs_errors"] == 0, f"{result['prbs_errors']} bit errors after lock"


@recorded
async def check_timeout(dut, record):
    """14 dB channel at tt with the pair swapped, so that the data arrive inverted: check_timeout alone, so locked
    stays low."""
    result, _ = await trained(dut, record, load("tt", invert=True))
    assert raised(result) == ["check_timeout"], f"flags {raised(result)}, expected check_timeout alone"


@recorded
async def trim_after_scan(dut, record):
    """14 dB channel at tt: the scan moves trim lines after calibration, and from the end of the scan on, through
    check and lock, the trim lines are the decode of the TRIM registers."""
    front = plant.from_case(load("tt"))
    bench = Bench(dut, front)
    await bench.reset()
    bench.history = []
    result = await bench.train()
    record["result"] = result
    assert raised(result) == ["locked"], f"flags {raised(result)}, expected locked alone"
    expected = sum(line << at for at, line in enumerate(trim_lines(result["trim_codes"])))

    # The trim decode has a register, so the lines follow a word after the scan ends.
    after = [(word, lines) for word, lines, _, _ in bench.history if word > result["settle_words"] + 2]
    trained = [lines for word, lines, _, cal in bench.history if not cal and word <= result["settle_words"]]
    moved = sum(lines != expected for lines in trained)
    wrong = [word for word, lines in after if lines != expected]
    locked = [word for word, _, flags, _ in bench.history if flags]
    record["trim"] = {"words_checked": len(after), "moved_in_training": moved, "first_locked": locked[0]}
    assert moved > 0, "the trim lines never left the calibration codes in the scan"
    assert after and locked[0] > after[0][0], "no word of the check state was seen"
    assert not wrong, f"trim lines differ from the TRIM registers at {len(wrong)} words, the first {wrong[0]}"


# REGISTERS

PATTERN = [7, 5, 2, 2, 5, 1, 0, 6]  # decisions differ between taps -2, 0 and 2
DECIDED = {-2: [1, 1, 1, 1, 1, 0, 0, 1], 2: [1, 0, 1, 0, 1, 0, 0, 1]}
RESET_VALUES = {CONTROL: 0, ALPHA: 0, TAP: 0, LEVEL: 2, TAP_STEP: None, ALPHA_STEP: None}
UNUSED = (0x0B, 0x1E, 0x3F)


@recorded
async def registers(dut, record):
    """Register port, through the top-level ports alone: read-only registers read zero after reset and keep their
    value through a write, writable registers read back what was written (start reads 0, invert reads back),
    unused addresses read 0, and with hold set a written alpha reaches the alpha port, a written tap reads back and
    moves the DFE decisions as that tap must, and written trim codes reach the trim lines."""
    bench = Bench(dut)
    await bench.reset()

    # RESET VALUES
    # Read-only counts first, before the sequence moves on.
    counts = (SETTLE_WORDS, PRBS_ERRORS, PRBS_WORDS, SCAN_SCORE)
    before = {address: await bench.read(address, PATTERN) for address in counts}
    status = await bench.read(STATUS, PATTERN)
    assert before == dict.fromkeys(counts, 0), f"read-only counts after reset {before}"
    assert status == 0, f"status {status:#06x} after reset"
    assert await bench.read(CONTROL, PATTERN) == 0
    await bench.write(CONTROL, INVERT | HOLD | MANUAL_TRIM, PATTERN)
    control = await bench.read(CONTROL, PATTERN)
    assert control == INVERT | HOLD | MANUAL_TRIM, f"control reads {control:#06x} with invert, hold and manual trim"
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
    for address in (STATUS, SETTLE_WORDS, PRBS_ERRORS, PRBS_WORDS, SCAN_SCORE, *UNUSED):
        value = await bench.read(address, PATTERN)
        await bench.write(address, 0xFFFF ^ value, PATTERN)
        again = await bench.read(address, PATTERN)
        assert again == value, f"register {address:#04x} changed from {value:#06x} to {again:#06x} on a write"
        if address in UNUSED:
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
        read = signed3(await bench.read(TAP, PATTERN))
        assert read == tap, f"tap reads {read} after a write of {tap}"
        assert int(dut.word.value) == pack(PATTERN), "the word port does not carry the codes sent"
        decided = [int(dut.bits.value) >> k & 1 for k in range(8)]
        assert decided == DECIDED[tap], f"decisions {decided} at tap {tap}, expected {DECIDED[tap]}"
    record["result"] = {"written": {hex(address): value for address, value in written.items()}, "trim_codes": codes}
