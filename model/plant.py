from dataclasses import fields, replace

import numpy as np

from .link import CODES, COMPARATORS, Params, symbols
from .prbs import PERIOD, prbs7
from .search import RTL_TAPS, distances

WORD = 8                # samples a 150 MHz word
CYCLE = 2 * PERIOD      # a PRBS7 period on both parities
MISMATCH_RMS = 12e-3    # V, the plan's comparator offset before trim
PHASES = 64             # grid phases a UI, one an interpolator code
CENTRE = PHASES // 2    # grid index of the chosen sample time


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


def phase_tables(pulse, params, sample_time):
    """Folded cursors of the main hold and of the bank, [grid phase, residue], at sample_time + (j - 32) UI / 64."""
    times = sample_time + params.ui / PHASES * (np.arange(PHASES) - CENTRE)
    main = pulse.filtered(params.tau_main, params.track_main)
    bank = pulse.filtered(params.tau_bank, params.track_bank)
    return np.array([fold(main, time) for time in times]), np.array([fold(bank, time) for time in times])


def checked_table(table, name):
    table = np.asarray(table, float)
    if table.shape != (PHASES, PERIOD) or not np.all(np.isfinite(table)):
        raise ValueError(f"{name} must be finite with shape {(PHASES, PERIOD)}")
    return table


def read_phase(table, theta, bit):
    """Held value at theta UI from grid index 0 of bit, linear between the two neighbouring grid phases.

    table is [grid phase, bit modulo PERIOD]. A theta of a whole UI or more reads a later bit, and the phase after
    the last grid phase is grid phase 0 of the next bit."""
    theta = np.asarray(theta, float)
    whole = np.floor(theta)
    position = (theta - whole) * PHASES
    # theta - floor(theta) rounds to 1.0 just below a whole UI
    low = np.minimum(np.floor(position), PHASES - 1).astype(np.int64)
    fraction = position - low
    shift = whole.astype(np.int64) + np.asarray(bit, np.int64)
    high = low + 1
    return ((1 - fraction) * table[low, shift % PERIOD]
            + fraction * table[high % PHASES, (shift + high // PHASES) % PERIOD])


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
    comparator k of each bank on all three bits, so a code is 7 or 0.

    With phase tables, [grid phase, residue] of the main hold and of the bank with the chosen sample time at grid
    index 32, a word given the interpolator code samples at theta UI from grid index 0:
    start + wraps + curve[code] + drift + sj_ui_pp / 2 sin(angle). The drift gains ppm 1e-6 UI a sample and the
    angle 2 pi sj_hz UI a sample from sj_phase, so that ppm, sj_ui_pp and sj_hz can change between words."""

    def __init__(self, params, main, bank, seed, offsets=None, invert=False, phases=None, origin=None, start=0.5):
        self.params = params
        self.bits = prbs7(PERIOD) ^ int(bool(invert))
        self.sent = self.bits[np.arange(CYCLE) % PERIOD]
        self.y = steady_outputs(params, np.asarray(main, float), np.asarray(bank, float), self.bits)
        self.offsets = np.zeros((2, COMPARATORS)) if offsets is None else np.asarray(offsets, float)
        if self.offsets.shape != (2, COMPARATORS):
            raise ValueError("offsets must be [parity, k-1]")
        self.rng = np.random.default_rng(seed)
        self.position = 0

        # PHASE
        self.phased = phases is not None
        if self.phased:
            if len(phases) != 2:
                raise ValueError("phase tables are a pair, main hold then bank")
            levels = symbols(self.bits, params)
            main_phases = checked_table(phases[0], "main_phases")
            bank_phases = checked_table(phases[1], "bank_phases")
            self.held_phases = np.array([periodic(levels, folded) for folded in main_phases])
            self.banked_phases = np.array([periodic(levels, folded) for folded in bank_phases])
        if origin is not None and not np.isfinite(origin):
            raise ValueError("the grid origin must be a finite time")
        self.origin = origin
        self.start = float(start)
        self.curve = np.arange(PHASES) / PHASES  # UI, ideal interpolator
        self.ppm = 0.0
        self.sj_ui_pp = 0.0
        self.sj_hz = 0.0
        self.sj_phase = 0.0
        self.code = None
        self.wraps = 0
        self.drift = 0.0  # UI
        self.angle = 0.0  # rad, without sj_phase
        self.thetas = None
        self.theta = None

    def advance(self, code):
        """theta in UI of the next eight samples, with the code's wraps through the UI unwrapped."""
        if int(code) != code or not 0 <= code < PHASES:
            raise ValueError(f"phase code {code} out of range")
        curve = np.asarray(self.curve, float)
        if curve.shape != (PHASES,) or not np.all(np.isfinite(curve)):
            raise ValueError(f"the interpolator's curve must be {PHASES} finite phases in UI")
        code = int(code)
        if self.code is not None:
            if code - self.code > PHASES // 2:
                self.wraps -= 1
            elif self.code - code > PHASES // 2:
                self.wraps += 1
        self.code = code

        samples = np.arange(WORD)
        drift = self.drift + samples * self.ppm * 1e-6
        angle = self.angle + samples * 2 * np.pi * self.sj_hz * self.params.ui
        self.drift += WORD * self.ppm * 1e-6
        self.angle = (self.angle + WORD * 2 * np.pi * self.sj_hz * self.params.ui) % (2 * np.pi)
        jitter = self.sj_ui_pp / 2 * np.sin(angle + self.sj_phase)
        self.thetas = self.start + self.wraps + curve[code] + drift + jitter
        self.theta = float(self.thetas[-1])
        return self.thetas

    def sample_time(self, theta):
        """Sample time in s of a theta in UI, on the time axis of the case's grid."""
        if self.origin is None:
            raise ValueError("this front end has no grid origin")
        return self.origin + theta * self.params.ui

    def word(self, alpha, cal, sel, lines, phase=None):
        """Eight codes, oldest first, the even bank's at even places, sampled at the interpolator code phase. With
        phase None the samples stay at the chosen sample time and theta is not moved. A phase code needs phase
        tables, so a front end without them refuses one rather than sample at a fixed phase."""
        if not 0 <= alpha < CODES or not 0 <= sel <= COMPARATORS or cal not in (0, 1):
            raise ValueError(f"alpha {alpha}, cal {cal} or sel {sel} out of range")
        if phase is not None and not self.phased:
            raise ValueError(f"phase code {phase} given to a front end without phase tables")
        phased = phase is not None
        if phased:
            thetas = self.advance(phase)
        sample = self.position + np.arange(WORD)
        index = sample % CYCLE
        self.position += WORD
        parity = index % 2
        base = self.params.cal_thresholds if cal else self.params.thresholds
        thresholds = (base + self.offsets + trim_shift(self.params, lines))[parity]
        if cal:
            y = np.zeros(WORD)
        elif phased:
            code = int(alpha)
            v = read_phase(self.held_phases, thetas, sample)
            previous = read_phase(self.banked_phases, thetas, sample - 1)
            y = self.params.gain[parity, code] * (v - self.params.alpha[parity, code] * previous)
        else:
            y = self.y[int(alpha), index]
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


def phase_outputs(front, theta):
    """Noise-free y(n) in V, [alpha code, n], and the bit each sample is checked against, at one theta in UI from
    grid index 0, with n the sample over both parities of a period."""
    if not getattr(front, "phased", False):
        raise ValueError("the front end has no phase tables")
    if not np.isfinite(theta):
        raise ValueError(f"theta {theta} is not a phase")
    params = front.params
    sample = np.arange(CYCLE)
    parity = sample % 2
    v = read_phase(front.held_phases, theta, sample)
    previous = read_phase(front.banked_phases, theta, sample - 1)
    y = np.array([params.gain[parity, code] * (v - params.alpha[parity, code] * previous) for code in range(CODES)])
    return y, front.bits[(sample + int(np.floor(theta))) % PERIOD]


def phase_margins(front, theta, lines=0):
    """Noise-free margin in V, [alpha code, tap + 3], at theta UI from grid index 0, as margins() at the chosen
    sample time."""
    y, sent = phase_outputs(front, theta)
    if np.shape(front.offsets) != (2, COMPARATORS):
        raise ValueError("offsets must be [parity, k-1]")
    params = front.params
    operating = replace(params, thresholds=params.thresholds + front.offsets + trim_shift(params, lines))
    return np.array([distances(y, sent, operating, tap).min(axis=1) for tap in RTL_TAPS]).T


def best_phase(front, alpha, tap, lines=0):
    """theta in UI from grid index 0, within [0, 1), and margin in V of the widest noise-free margin over phase at
    one alpha code and tap: the best of the 64 grid phases, then the best of the quarter steps around it. A tie
    keeps the earlier grid phase, and a quarter step must beat it."""
    if int(alpha) != alpha or not 0 <= alpha < CODES or int(tap) != tap or tap not in RTL_TAPS:
        raise ValueError(f"alpha {alpha} or tap {tap} out of range")
    column = RTL_TAPS.index(int(tap))

    def margin(theta):
        return float(phase_margins(front, theta, lines)[int(alpha), column])

    grid = np.arange(PHASES) / PHASES
    found = [margin(theta) for theta in grid]
    best = int(np.argmax(found))
    theta, widest = grid[best], found[best]
    for quarter in (-3, -2, -1, 1, 2, 3):
        trial = grid[best] + quarter / (4 * PHASES)
        value = margin(trial)
        if value > widest:
            theta, widest = trial, value
    return float(theta % 1.0), widest


# CASE FILES

def case(params, main, bank, seed, offsets=None, invert=False, main_phases=None, bank_phases=None,
         phase_origin_s=None, **extra):
    """A JSON-ready description of a front end. Phase tables are rounded to a microvolt to keep the file small."""
    described = {item.name: getattr(params, item.name) for item in fields(params)}
    described = {name: value.tolist() if isinstance(value, np.ndarray) else value for name, value in described.items()}
    described["measured"] = list(params.measured)
    described = {"params": described, "main": list(map(float, main)), "bank": list(map(float, bank)),
                 "seed": int(seed), "offsets": None if offsets is None else np.asarray(offsets, float).tolist(),
                 "invert": bool(invert), **extra}
    tables = (main_phases, bank_phases, phase_origin_s)
    if any(item is not None for item in tables):
        if any(item is None for item in tables):
            raise ValueError("phase tables need both tables and the grid origin")
        described["main_phases"] = rounded(checked_table(main_phases, "main_phases"))
        described["bank_phases"] = rounded(checked_table(bank_phases, "bank_phases"))
        described["phase_origin_s"] = float(phase_origin_s)
    return described


def rounded(table):
    return [[round(float(value), 6) + 0.0 for value in row] for row in table]


def from_case(described):
    """The front end of a case, as written by case()."""
    try:
        values = dict(described["params"])
        values["measured"] = tuple(values.get("measured", ()))
        params = Params(**values)
        main, bank = described["main"], described["bank"]
        if len(main) != PERIOD or len(bank) != PERIOD:
            raise ValueError(f"a case needs {PERIOD} folded cursors for the main hold and for the bank")
        names = ("main_phases", "bank_phases", "phase_origin_s")
        present = [name in described for name in names]
        if any(present) and not all(present):
            raise ValueError(f"a case with phase tables needs {', '.join(names)}")
        phases = (described["main_phases"], described["bank_phases"]) if all(present) else None
        front = FrontEnd(params, main, bank, described["seed"], described.get("offsets"), described.get("invert", False),
                         phases, described.get("phase_origin_s"), described.get("phase_start", 0.5))
    except (KeyError, TypeError) as error:
        raise ValueError(f"case is missing or garbles {error}") from None
    front.choice = described.get("choice")
    return front


def mismatch(seed, rms=MISMATCH_RMS):
    """Fixed-seed comparator offsets in V, [parity, k-1]."""
    return np.random.default_rng(seed).standard_normal((2, COMPARATORS)) * rms
