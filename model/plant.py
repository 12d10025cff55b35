from dataclasses import fields, replace

import numpy as np

from .link import CODES, COMPARATORS, Params, symbols
from .prbs import PERIOD, prbs7
from .search import RTL_TAPS, distances

WORD = 8                # samples a 150 MHz word
CYCLE = 2 * PERIOD      # a PRBS7 period on both parities
MISMATCH_RMS = 12e-3    # V, the plan's comparator offset before trim


# STEADY STATE

def fold(pulse, sample_time):
    """Cursors p(sample_time + k UI) in V summed over every k of each residue modulo the PRBS7 period."""
    k, cursor = pulse.cursors(sample_time)
    folded = np.zeros(PERIOD)
    np.add.at(folded, k % PERIOD, cursor)
    return folded


def periodic(levels, folded):
    """v(n) for n = 0..PERIOD-1 of a level pattern repeated forever: the circular convolution with the folded cursors."""
    return np.real(np.fft.ifft(np.fft.fft(levels) * np.fft.fft(folded)))


def steady_outputs(params, main, bank, bits):
    """y(n) in V at the equaliser output, [alpha code, n] over both parities of a period, for each alpha code."""
    levels = symbols(bits, params)
    n = np.arange(CYCLE)
    v = periodic(levels, main)[n % PERIOD]
    banked = periodic(levels, bank)[n % PERIOD]
    previous = np.roll(banked, 1)
    parity = n % 2
    return np.array([params.gain[parity, code] * (v - params.alpha[parity, code] * previous) for code in range(CODES)])


# COMPARATORS AND ENCODERS

def line_steps(lines):
    """Signed trim steps, [parity, k-1], that 112 trim lines set: steps on ta less steps on tb.

    Lines are an int (line 0 in bit 0) or a sequence of 0 and 1. Comparator c (even 1..7, then odd 1..7) has
    ta<3:0> on lines 8c+3..8c and tb<3:0> on 8c+7..8c+4."""
    if not isinstance(lines, (int, np.integer)):
        bits = np.asarray(lines)
        if bits.shape != (8 * 2 * COMPARATORS,) or not np.all((bits == 0) | (bits == 1)):
            raise ValueError("trim lines must be 112 values of 0 and 1")
        lines = sum(int(bit) << at for at, bit in enumerate(bits))
    if not 0 <= lines < 1 << 8 * 2 * COMPARATORS:
        raise ValueError("trim lines must fit in 112 bits")
    ta = np.array([lines >> 8 * c & 15 for c in range(2 * COMPARATORS)]).reshape(2, COMPARATORS)
    tb = np.array([lines >> 8 * c + 4 & 15 for c in range(2 * COMPARATORS)]).reshape(2, COMPARATORS)
    return ta - tb


def trim_shift(params, lines):
    """Threshold shift in V, [parity, k-1], of the 112 trim lines. The lines move each threshold as the transistors
    do, whatever code they came from: trim_sign is the direction of a step on ta, and a step on tb moves it the
    other way."""
    return params.trim_sign * params.trim_step * line_steps(lines)


class FrontEnd:
    """The receiver up to the demux at one corner, a word at a time, for the logic's alpha, cal, sel and trim lines.

    The transmitter repeats PRBS7 (inverted with invert), the held samples are the steady state of the folded
    cursors, and each comparator adds its own seeded noise and a fixed offset. With cal high the holds sit at vcm,
    so every comparator decides on zero against its threshold in calibration. With sel at k the encoders put
    comparator k of each bank on all three bits, so a code is 7 or 0."""

    def __init__(self, params, main, bank, seed, offsets=None, invert=False):
        self.params = params
        self.bits = prbs7(PERIOD) ^ int(bool(invert))
        self.sent = self.bits[np.arange(CYCLE) % PERIOD]
        self.y = steady_outputs(params, np.asarray(main, float), np.asarray(bank, float), self.bits)
        self.offsets = np.zeros((2, COMPARATORS)) if offsets is None else np.asarray(offsets, float)
        if self.offsets.shape != (2, COMPARATORS):
            raise ValueError("offsets must be [parity, k-1]")
        self.rng = np.random.default_rng(seed)
        self.position = 0

    def word(self, alpha, cal, sel, lines):
        """Eight codes, oldest first, the even bank's at even places."""
        if not 0 <= alpha < CODES or not 0 <= sel <= COMPARATORS or cal not in (0, 1):
            raise ValueError(f"alpha {alpha}, cal {cal} or sel {sel} out of range")
        index = (self.position + np.arange(WORD)) % CYCLE
        self.position += WORD
        parity = index % 2
        base = self.params.cal_thresholds if cal else self.params.thresholds
        thresholds = (base + self.offsets + trim_shift(self.params, lines))[parity]
        y = np.zeros(WORD) if cal else self.y[int(alpha), index]
        noise = self.rng.standard_normal((WORD, COMPARATORS)) * self.params.noise_rms[parity]
        decisions = y[:, None] + noise > thresholds
        if sel:
            return [7 * int(decision) for decision in decisions[:, sel - 1]]
        return [int(count) for count in decisions.sum(axis=1)]


# MARGINS

def margins(front, lines=0):
    """Noise-free margin in V, [alpha code, tap + 3]: the least signed distance of the held samples from the threshold
    the DFE decides on, positive when every decision is right.

    The thresholds are those in operation, with the front end's offsets and the shift of the trim lines. The DFE
    counts comparators, so after a 1 it decides on the (4 + tap)th lowest threshold of the parity and after a 0 on
    the (4 - tap)th, which is comparator 4 + tap or 4 - tap while the thresholds stay in order."""
    y, sent = np.asarray(front.y, float), np.asarray(front.sent)
    if y.shape != (CODES, CYCLE) or sent.shape != (CYCLE,) or not np.all((sent == 0) | (sent == 1)):
        raise ValueError(f"a front end needs y of shape {(CODES, CYCLE)} and {CYCLE} sent bits of 0 and 1")
    if np.shape(front.offsets) != (2, COMPARATORS):
        raise ValueError("offsets must be [parity, k-1]")
    params = front.params
    operating = replace(params, thresholds=params.thresholds + front.offsets + trim_shift(params, lines))
    return np.array([distances(y, sent, operating, tap).min(axis=1) for tap in RTL_TAPS]).T


def best_margin(table):
    """Alpha code, tap and margin in V of the largest entry of a margin table; a tie goes to the lower code and tap."""
    table = np.asarray(table, float)
    if table.shape != (CODES, len(RTL_TAPS)) or not np.all(np.isfinite(table)):
        raise ValueError(f"a margin table is finite with shape {(CODES, len(RTL_TAPS))}")
    code, column = np.unravel_index(int(np.argmax(table)), table.shape)
    return int(code), RTL_TAPS[column], float(table[code, column])


def margin_at(front, alpha, tap, lines=0):
    """Noise-free margin in V at one alpha code and tap, as in margins()."""
    if int(alpha) != alpha or not 0 <= alpha < CODES or int(tap) != tap or tap not in RTL_TAPS:
        raise ValueError(f"alpha {alpha} or tap {tap} out of range")
    return float(margins(front, lines)[int(alpha), RTL_TAPS.index(int(tap))])


# CASE FILES

def case(params, main, bank, seed, offsets=None, invert=False, **extra):
    """A JSON-ready description of a front end."""
    described = {item.name: getattr(params, item.name) for item in fields(params)}
    described = {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in described.items()}
    described["measured"] = list(params.measured)
    return {"params": described, "main": list(map(float, main)), "bank": list(map(float, bank)), "seed": int(seed),
            "offsets": None if offsets is None else np.asarray(offsets, float).tolist(), "invert": bool(invert), **extra}


def from_case(described):
    """The front end of a case, as written by case()."""
    try:
        values = dict(described["params"])
        values["measured"] = tuple(values.get("measured", ()))
        params = Params(**values)
        main, bank = described["main"], described["bank"]
        if len(main) != PERIOD or len(bank) != PERIOD:
            raise ValueError(f"a case needs {PERIOD} folded cursors for the main hold and for the bank")
        front = FrontEnd(params, main, bank, described["seed"], described.get("offsets"), described.get("invert", False))
    except (KeyError, TypeError) as error:
        raise ValueError(f"case is missing or garbles {error}") from None
    front.choice = described.get("choice")
    return front


def mismatch(seed, rms=MISMATCH_RMS):
    """Fixed-seed comparator offsets in V, [parity, k-1]."""
    return np.random.default_rng(seed).standard_normal((2, COMPARATORS)) * rms
