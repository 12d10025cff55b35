import copy
import functools
import json
import os
from pathlib import Path

import cocotb

import numpy as np

from loop import (AFTER_LOCK, ALPHA, ALPHA_STEP, COMPARATORS, CONTROL, FREQ, HOLD, INVERT, LEVEL, LOCKED, LONGEST,
                  MANUAL_TRIM, OFFSET, PHASE, PRBS_ERRORS, PRBS_WORDS, ROOT, SCAN_SCORE, SETTLE_WORDS, START, STATUS,
                  TAP, TAP_STEP, TRAININGS, TRIM, Bench, decode, pack, signed3, trim_lines)
from model import plant

CASES = ROOT / "tests" / "cases"
SETTLE_LIMIT = 50_000  # words, the specification's settle row
SEEDS = (7, 11, 23)    # 7 is the seed of the committed case files
CONVERGE = ("tt", "slow", "fast", "short", "short5m", "20db")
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
    lines and at the phase the CDR held after lock, and the shortfall between them. Without a lock the margins are
    taken at the model's chosen phase."""
    theta = result.get("theta")
    lines = result["trim_lines"]
    table = plant.margins(front, lines) if theta is None else plant.phase_margins(front, theta, lines)
    alpha, tap, best = plant.best_margin(table)
    trained = float(table[result["alpha"], plant.RTL_TAPS.index(result["tap"])])
    return {"trained_mv": round(1e3 * trained, 2), "best_mv": round(1e3 * best, 2), "best_alpha": alpha,
            "best_tap": tap, "shortfall_mv": round(1e3 * (best - trained), 2),
            "theta": None if theta is None else round(theta, 5)}


def phase_figures(front, result):
    """The model's noise-free margin in mV at the trained codes and trim lines, at the phase the CDR held after lock
    and at the best phase for those codes, and the shortfall between them; None without a lock."""
    theta = result.get("theta")
    if theta is None:
        return None
    lines = result["trim_lines"]
    held = float(plant.phase_margins(front, theta, lines)[result["alpha"], plant.RTL_TAPS.index(result["tap"])])
    best_theta, best = plant.best_phase(front, result["alpha"], result["tap"], lines)
    return {"theta": round(theta % 1.0, 5), "trained_mv": round(1e3 * held, 2), "best_mv": round(1e3 * best, 2),
            "best_theta": round(best_theta, 5), "shortfall_mv": round(1e3 * (best - held), 2)}


def margins(record, front, result):
    record["margin"] = margin_figures(front, result)
    figures = phase_figures(front, result)
    if figures is not None:
        record["phase_margin"] = figures


# TRAINING

async def converge(dut, record, name, seed):
    result, front = await trained(dut, record, load(name, seed))
    margins(record, front, result)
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
                    "model's margin at the trained codes is recorded beside its best, at the phase the CDR holds, "
                    "and that margin beside the best over phase at the trained codes.")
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
    """50 dB cable, where the model's eye is closed at every alpha code and tap: adapt_timeout, check_timeout or
    cdr_timeout alone, so locked stays low. cdr_timeout is accepted here alone among the cases beyond reach, because
    the phase detector has no eye to lock on at any code."""
    result, front = await trained(dut, record, load("50db"))
    record["margin"] = margin_figures(front, result)
    assert raised(result) in (["adapt_timeout"], ["check_timeout"], ["cdr_timeout"]), \
        f"flags {raised(result)}, expected adapt_timeout, check_timeout or cdr_timeout alone"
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
    flag, with the model's margins at the trained codes and over phase recorded as in the converging cases."""
    front = plant.from_case(load("tt", invert=True))
    bench = Bench(dut, front)
    await bench.reset()
    await bench.write(CONTROL, INVERT | START)
    result = await bench.train()
    record["result"] = result
    margins(record, front, result)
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


# PHASE RECOVERY

STARTS = 16              # starting phases evenly across the UI
PPM = 200                # far end's frequency offset that the loop must track
OUT_OF_RANGE_PPM = 1000  # beyond the frequency word's clamp of about 490 ppm
HELD_WORDS = 100_000     # words after lock at the frequency offset
READ_EVERY = 16_384      # words between reads of PRBS_ERRORS, as PRBS_WORDS saturates at 65,535
FREQ_TOLERANCE = 0.2


def expected_freq(ppm):
    """FREQ in 2^-16 interpolator steps a word that holds the phase against a frequency offset. A positive offset
    moves the samples later in the UI by 8 ppm 1e-6 UI a word, so the code must fall."""
    return -round(8 * ppm * 1e-6 * plant.PHASES * 2 ** 16)


def starting_phase(start):
    async def case(dut, record):
        result, front = await trained(dut, record, load("tt", phase_start=start / STARTS))
        record["cdr"] = {"start_ui": start / STARTS, "lock_words": result["lock_words"], "theta": result["theta"]}
        figures = phase_figures(front, result)
        if figures is not None:
            record["phase_margin"] = figures
        assert raised(result) == ["locked"], f"flags {raised(result)}, expected locked alone"
        assert result["prbs_errors"] == 0, f"{result['prbs_errors']} bit errors after lock"
    case.__name__ = case.__qualname__ = f"cdr_phase_{start}"
    case.__doc__ = (f"14 dB channel at tt, seed 7, sampled from {start}/16 UI after grid index 0 at reset: locked "
                    "alone with no bit error after lock. The words to lock, the phase the CDR holds and the model's "
                    "margin there against the best over phase at the trained codes are recorded.")
    return recorded(case)


for _start in range(STARTS):
    globals()[f"cdr_phase_{_start}"] = starting_phase(_start)


async def held(bench, words):
    """Steps until the given number of words after the first lock, reading PRBS_ERRORS every READ_EVERY words.
    Returns the reads as (word, errors), the mean theta after lock and the word at which a fault flag rose or the
    lock dropped, or None."""
    reads, thetas, lost = [], [], None
    while bench.words - bench.lock_words < words:
        if (bench.words - bench.lock_words) % READ_EVERY == 0:
            reads.append((bench.words, await bench.read(PRBS_ERRORS)))
        else:
            await bench.step()
        thetas.append(bench.theta())
        if bench.flags() != LOCKED:
            lost = bench.words
            break
    return reads, None if None in thetas else float(np.mean(thetas)), lost


def tracking(sign):
    async def case(dut, record):
        front = plant.from_case(load("tt"))
        front.ppm = sign * PPM
        bench = Bench(dut, front)
        await bench.reset()
        first = await bench.train()
        figures = {"ppm": front.ppm, "expected_freq": expected_freq(front.ppm), "lock_words": first["lock_words"],
                   "words_after_lock": 0, "errors": first["prbs_errors"], "reads": [], "lost_at": None}
        record.update(result=first, ppm=figures)
        assert raised(first) == ["locked"], f"flags {raised(first)}, expected locked alone"

        reads, theta, lost = await held(bench, HELD_WORDS)
        checked = (lost or bench.words) - bench.lock_words
        result = await bench.result(theta)
        # A lost lock clears the checker, so its errors are the last read before.
        errors = max([value for _, value in reads] + [0]) if lost else result["prbs_errors"]
        figures.update(words_after_lock=checked, errors=errors, reads=reads, lost_at=lost, freq=result["freq"])
        record["result"] = result
        assert lost is None, f"flags {bench.flags():#04x} at word {lost}, {lost - bench.lock_words} words after lock"
        assert not any(value for _, value in reads) and result["prbs_errors"] == 0, \
            f"{errors} checker mismatches after lock, reads {reads}"
        assert raised(result) == ["locked"] and result["relocks"] == 0, \
            f"flags {raised(result)} and {result['relocks']} relocks at the end"
        expected = figures["expected_freq"]
        assert abs(result["freq"] - expected) <= FREQ_TOLERANCE * abs(expected), \
            f"FREQ {result['freq']}, expected {expected} within {FREQ_TOLERANCE:.0%}"
    name = "ppm_plus" if sign > 0 else "ppm_minus"
    case.__name__ = case.__qualname__ = name
    case.__doc__ = (f"14 dB channel at tt with the far end {'+' if sign > 0 else '-'}200 ppm off from reset: locked "
                    "alone, then 100,000 words after lock with no checker mismatch, read every 16,384 words and at "
                    "the end, and no loss of lock; FREQ within 20% of the word that tracks the offset.")
    return recorded(case)


ppm_plus = tracking(1)
ppm_minus = tracking(-1)


@recorded
async def cdr_out_of_range(dut, record):
    """14 dB channel at tt with the far end 1,000 ppm off, beyond the frequency word's clamp: cdr_timeout alone, so
    locked stays low."""
    front = plant.from_case(load("tt"))
    front.ppm = OUT_OF_RANGE_PPM
    bench = Bench(dut, front)
    await bench.reset()
    result = await bench.train()
    record["result"] = result
    assert raised(result) == ["cdr_timeout"], f"flags {raised(result)}, expected cdr_timeout alone"


# RESTARTS

STATES = {"wait": 0, "calibrate": 1, "adapt": 2, "scan": 5, "check": 3, "locked": 4}
BEFORE_SCAN_END = 140  # words before the scan's own end at which the scan state is restarted
STOPPED_WORDS = 300    # words after the restart in which the scan must stay stopped


def entered(states, state, after):
    """The first word after the given word at which the sequencer reads the given state."""
    return next((word for word, value in states if word > after and value == state), None)


async def restarted_training(dut, bench, name, record):
    """A start written now, in the state of the given name, and the training after it, checked and recorded."""
    state = STATES[name]
    assert int(dut.state.value) == state, f"state {int(dut.state.value)} at the restart, expected {name}"
    bench.states = []
    await bench.write(CONTROL, START)
    restarted = bench.words
    figures = {"restarted_at": restarted}
    record[name] = figures

    if name == "scan":
        codes = (int(dut.alpha.value), int(dut.tap.value))
        stopped = []
        for _ in range(STOPPED_WORDS):
            await bench.step()
            stopped.append((bench.words, int(dut.state.value), int(dut.scan_active.value), int(dut.scan_done.value),
                            (int(dut.alpha.value), int(dut.tap.value))))
        active = [word for word, _, busy, _, _ in stopped if busy and word > restarted + 1]
        done = [word for word, _, _, pulse, _ in stopped if pulse]
        moved = [word for word, _, _, _, held in stopped if held != codes]
        states = sorted({value for _, value, _, _, _ in stopped})
        figures["stopped"] = {"codes": codes, "states": states, "active": len(active), "done": len(done),
                              "moved": len(moved)}
        assert states == [STATES["wait"], STATES["calibrate"]], f"states {states} after the restart"
        assert not active, f"the scan still ran {len(active)} words after the restart, the last at {active[-1]}"
        assert not done, f"the scan's done pulse came {done[0] - restarted} words after the restart"
        assert not moved, f"alpha and tap left {codes} {moved[0] - restarted} words after the restart"

    result = await bench.train()
    checked = entered(bench.states, STATES["check"], restarted)
    figures.update(result=result, check_at=checked)
    assert raised(result) == ["locked"], f"restart in {name}: flags {raised(result)}, expected locked alone"
    assert result["relocks"] == 0, f"restart in {name}: {result['relocks']} relocks"
    assert result["prbs_errors"] == 0, f"restart in {name}: {result['prbs_errors']} bit errors after lock"
    assert 0 < result["settle_words"] <= SETTLE_LIMIT, f"restart in {name}: settled after {result['settle_words']} words"
    # The start takes effect a word after the word that writes it.
    assert checked is not None and result["settle_words"] == checked - restarted - 1, \
        f"restart in {name}: settle_words {result['settle_words']}, {checked - restarted - 1} words from the start"


@recorded
async def restart(dut, record):
    """14 dB channel at tt, a start written to CONTROL in each state of the sequencer: each is followed by a
    training that locks alone with no relock and no bit error, with settle_words counting exactly the words from
    the start to the scan's end. A training from reset locks first and is restarted in LOCKED. After a reset the
    same training is restarted in SCAN 140 words before the end it reached without the start; for the 300 words
    after it the scan stays stopped with no done pulse, and alpha and tap hold the values they took at the
    restart. The other states are restarted after their own reset, halfway through the words that the first
    training spent in them."""
    case = load("tt")
    bench = Bench(dut, plant.from_case(case))
    bench.states = []
    await bench.reset()
    first = await bench.train()
    assert raised(first) == ["locked"], f"flags {raised(first)} before any restart, expected locked alone"
    scan_end = entered(bench.states, STATES["check"], 0)
    into = {name: [value for _, value in bench.states].count(STATES[name]) // 2
            for name in ("wait", "calibrate", "adapt", "check")}
    record["result"] = {"first": first, "scan_end": scan_end, "into_state": into}
    await restarted_training(dut, bench, "locked", record)

    for name in ("wait", "calibrate", "adapt", "scan", "check"):
        bench = Bench(dut, plant.from_case(case))
        await bench.reset()
        if name == "scan":
            while bench.words < scan_end - BEFORE_SCAN_END:
                await bench.step()
        else:
            while int(dut.state.value) != STATES[name]:
                await bench.step()
                assert bench.words <= LONGEST, f"the sequencer never reached {name}"
            for _ in range(into[name]):
                await bench.step()
        await restarted_training(dut, bench, name, record)


# TRIM HEADROOM

LARGE_CODE = 12   # trim steps that raise one DFE comparator in calibration
LARGE_INDEX = 1   # even comparator 2, which the lower edge lifts at tap 0 two pitches down
SCORE_SLACK = 2   # score steps between the trainings for the calibration residual and the detector's noise


@recorded
async def large_cal_code(dut, record):
    """Fast corner, seed 7, where the scan lifts even comparator 2 by more than three steps on the trained codes'
    lower edge: trained once as it is and once with that comparator offset so far below its threshold that
    calibration raises it by about 12 trim steps, which leaves 3 steps of headroom to lift it. Both lock alone at
    tap 0, the second calibration code of that comparator is -11 or beyond, the scan lifts it to the end of the
    trim range, and the second scan score is no more than 2 below the first, so that the clamp does not cut it."""
    case = load("fast", 7)
    params = case["params"]
    large = copy.deepcopy(case)
    large["offsets"][0][LARGE_INDEX] = (-params["cal_thresholds"][0][LARGE_INDEX]
                                        + LARGE_CODE * params["trim_sign"][0][LARGE_INDEX]
                                        * params["trim_step"][0][LARGE_INDEX])
    results = {}
    for name, described in (("baseline", case), ("large", large)):
        bench = Bench(dut, plant.from_case(described))
        await bench.reset()
        bench.history = []
        results[name] = await bench.train()
    record["result"] = results
    baseline, lifted = results["baseline"], results["large"]
    code = decode(lifted["trim_codes"][LARGE_INDEX])
    tb = [lines >> 8 * LARGE_INDEX + 4 & 15 for _, lines, _, _ in bench.history]
    record["headroom"] = {"code": code, "most_tb_steps": max(tb), "baseline_score": baseline["scan_score"],
                          "score": lifted["scan_score"]}
    for name, result in results.items():
        assert raised(result) == ["locked"], f"{name}: flags {raised(result)}, expected locked alone"
    assert baseline["tap"] == 0, f"the baseline trained tap {baseline['tap']}, so comparator 2 is not the one lifted"
    assert code <= -(LARGE_CODE - 1), f"calibration ended at {code} steps, not near {-LARGE_CODE}"
    assert max(tb) == 15, f"the scan raised the comparator to {max(tb)} steps on tb, not to the end of the range"
    assert lifted["scan_score"] >= baseline["scan_score"] - SCORE_SLACK, \
        f"scan score {lifted['scan_score']}, without the large code {baseline['scan_score']}"


# REGISTERS

PATTERN = [7, 5, 2, 2, 5, 1, 0, 6]  # decisions differ between taps -2, 0 and 2
DECIDED = {-2: [1, 1, 1, 1, 1, 0, 0, 1], 2: [1, 0, 1, 0, 1, 0, 0, 1]}
RESET_VALUES = {CONTROL: 0, ALPHA: 0, TAP: 0, LEVEL: 2, TAP_STEP: None, ALPHA_STEP: None, OFFSET: 0}
UNUSED = (0x0F, 0x1E, 0x3F)
CDR_ENABLED = 1 << 9  # PHASE bit


@recorded
async def registers(dut, record):
    """Register port, through the top-level ports alone: read-only registers read zero after reset and keep their
    value through a write, writable registers read back what was written (start reads 0, invert reads back, the
    phase offset keeps bits 4:0), unused addresses read 0, PHASE shows the CDR enabled once the sequencer has left
    the wait state, and with hold set a written alpha reaches the alpha port, a written tap reads back and moves
    the DFE decisions as that tap must, and written trim codes reach the trim lines. A start then holds the CDR in
    the wait state with its frequency word kept off zero, and PHASE and FREQ keep their values through a write."""
    bench = Bench(dut)
    await bench.reset()

    # RESET VALUES
    # Read-only counts first, before the sequence moves on.
    counts = (SETTLE_WORDS, PRBS_ERRORS, PRBS_WORDS, SCAN_SCORE, PHASE, FREQ)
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
    written = {ALPHA: 5, TAP: 0b110, LEVEL: 3, TAP_STEP: 0x123, ALPHA_STEP: 0x9AB, OFFSET: 0b10110}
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
    await bench.write(OFFSET, 0xFFE9, PATTERN)
    offset = await bench.read(OFFSET, PATTERN)
    assert offset == 0x09, f"offset reads {offset:#06x} after a write of 0xffe9"
    phase = await bench.read(PHASE, PATTERN)
    assert phase & CDR_ENABLED, f"PHASE reads {phase:#06x} with the sequencer past the wait state"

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

    # CDR REGISTERS IN THE WAIT STATE
    # A start stops the CDR for the wait state and keeps its phase and
    # frequency word, which the pattern has moved off zero.
    await bench.write(CONTROL, START | HOLD | MANUAL_TRIM, PATTERN)
    held = {address: await bench.read(address, PATTERN) for address in (PHASE, FREQ)}
    assert not held[PHASE] & CDR_ENABLED, f"PHASE reads {held[PHASE]:#06x} in the wait state"
    assert held[FREQ] != 0, "the frequency word reads 0 after the pattern ran through the CDR"
    for address, value in held.items():
        await bench.write(address, 0xFFFF ^ value, PATTERN)
        again = await bench.read(address, PATTERN)
        assert again == value, f"register {address:#04x} changed from {value:#06x} to {again:#06x} on a write"
    record["result"] = {"written": {hex(address): value for address, value in written.items()}, "trim_codes": codes,
                        "held": {hex(address): value for address, value in held.items()}}
