from dataclasses import dataclass, replace

import numpy as np
from scipy.special import log_ndtr

from .link import CODES, equalised, held, plan_thresholds, simulate, symbols
from .measure import vertical_opening
from .prbs import PERIOD, prbs7

DATA_LEVEL = 2       # LSB, the data level of the sign-sign error at every corner
PHASE_STEPS = 64     # a UI
TAPS = range(-3, 4)  # LSB, what the LMS surveys
RTL_TAPS = range(-3, 4)  # LSB, the signed three-bit tap of the DFE RTL
FLAT = 0.02          # mean sign-sign update below which a loop is blind (PRBS7 alone gives 1/127)
LSB_PLAN = 0.04      # V, rx_ladder
LSB_CANDIDATES = (0.03, 0.035, 0.04, 0.045, 0.05)
JITTER_RMS = 2e-12   # assumed sampling jitter for the error-rate estimate, s


@dataclass
class Eye:
    """Noise-free steady-state PRBS7 samples at one sampling time (s after the bit starts at the transmitter)."""
    sample_time: float
    bits: np.ndarray
    v: np.ndarray
    banked: np.ndarray


class Survey:
    """Steady-state PRBS7 eyes of one pulse and one set of block figures, over sampling times."""

    def __init__(self, pulse, params, periods=3):
        self.pulse = pulse
        self.params = params
        # Two whole periods after one of warm-up put every bit on both parities (127 is odd).
        self.bits = prbs7(PERIOD * periods)
        self.keep = slice(PERIOD, None)
        self.levels = symbols(self.bits, params)
        self.main = pulse.filtered(params.tau_main, params.track_main)
        self.bank = pulse.filtered(params.tau_bank, params.track_bank)
        self.cache = {}

    def eye(self, sample_time):
        key = round(sample_time / self.pulse.dt * 16)
        if key not in self.cache:
            v = held(self.levels, self.main, sample_time)
            banked = held(self.levels, self.bank, sample_time)
            self.cache[key] = Eye(sample_time, self.bits, v, banked)
        return self.cache[key]

    def y(self, sample_time, alpha_code):
        eye = self.eye(sample_time)
        return equalised(eye.v, eye.banked, self.params, alpha_code)[self.keep]

    def sample_times(self):
        centre = self.pulse.peak_time()
        step = self.params.ui / PHASE_STEPS
        return centre + step * np.arange(-PHASE_STEPS, PHASE_STEPS + 1)


def decision_thresholds(params, tap, trim=None):
    """Threshold in V that decides after a 0 and after a 1, [parity, previous bit]."""
    ordered = np.sort(params.threshold(trim), axis=1)
    return np.stack((ordered[:, 3 - tap], ordered[:, 3 + tap]), axis=1)


def distances(y, bits, params, tap, trim=None):
    """Signed distance in V of each y(n) from the threshold its DFE uses, positive when decided right."""
    index = np.arange(len(bits))[-np.shape(y)[-1]:]
    current = bits[index]
    previous = bits[index - 1]
    threshold = decision_thresholds(params, tap, trim)[index % 2, previous]
    return (2.0 * current - 1.0) * (y - threshold)


def margin(survey, sample_time, alpha_code, tap, trim=None):
    """Worst distance in V of y from the DFE's thresholds over steady-state PRBS7."""
    y = survey.y(sample_time, alpha_code)
    return float(distances(y, survey.bits, survey.params, tap, trim).min())


def centre_of_eye(times, margins):
    """Sampling time in the middle of the span, around the best one, where the margin is at least half its best."""
    best = int(np.argmax(margins))
    if margins[best] <= 0:
        return times[best]
    level = 0.5 * margins[best]
    low = best
    while low > 0 and margins[low - 1] >= level:
        low -= 1
    high = best
    while high < len(margins) - 1 and margins[high + 1] >= level:
        high += 1
    return 0.5 * (times[low] + times[high])


def choose(pulse, params, trim=None, survey=None, taps=RTL_TAPS):
    """Phase (s, transmitter bit start to ckp edge), alpha code, tap (LSB) and predicted vertical opening (V) at the equaliser output."""
    survey = survey or Survey(pulse, params)
    times = survey.sample_times()
    y = np.array([[survey.y(time, alpha_code) for time in times] for alpha_code in range(CODES)])
    best = None
    for alpha_code in range(CODES):
        for tap in taps:
            margins = np.min(distances(y[alpha_code], survey.bits, params, tap, trim), axis=-1)
            centre = centre_of_eye(times, margins)
            score = margin(survey, centre, alpha_code, tap, trim)
            if best is None or score > best[0]:
                best = (score, centre, alpha_code, tap)
    _, sample_time, alpha_code, tap = best
    opening = vertical_opening(survey.y(sample_time, alpha_code), survey.bits[survey.keep])
    return sample_time - params.aperture, alpha_code, tap, opening


def best_codes(survey, sample_time, trim=None, taps=RTL_TAPS):
    """Alpha code, tap (LSB) and margin (V) of the widest noise-free margin over every code and tap at one sampling
    time; a tie keeps the lower code, then the lower tap."""
    best = None
    for alpha_code in range(CODES):
        for tap in taps:
            found = margin(survey, sample_time, alpha_code, tap, trim)
            if best is None or found > best[2]:
                best = (alpha_code, tap, found)
    return best


def best_sample_time(survey, centre, alpha_code, tap, trim=None):
    """Sampling time (s) and margin (V) of the widest noise-free margin at one alpha code and tap over the UI around
    centre: the best of PHASE_STEPS times from half a UI before centre, then the best of the quarter steps either side
    of it. A tie keeps the earlier time, and a quarter step must beat it."""
    if not np.isfinite(centre):
        raise ValueError(f"centre {centre} is not a sampling time")
    if int(alpha_code) != alpha_code or not 0 <= alpha_code < CODES or int(tap) != tap or tap not in RTL_TAPS:
        raise ValueError(f"alpha {alpha_code} or tap {tap} out of range")
    alpha_code, tap = int(alpha_code), int(tap)
    step = survey.params.ui / PHASE_STEPS
    times = centre + step * (np.arange(PHASE_STEPS) - PHASE_STEPS // 2)
    found = [margin(survey, time, alpha_code, tap, trim) for time in times]
    best = int(np.argmax(found))
    time, widest = times[best], found[best]
    for quarter in (-3, -2, -1, 1, 2, 3):
        trial = times[best] + quarter * step / 4
        value = margin(survey, trial, alpha_code, tap, trim)
        if value > widest:
            time, widest = trial, value
    return float(time), float(widest)


# LMS GRADIENTS

def error_signs(codes, decisions, tap, level=DATA_LEVEL):
    """sign(e(n)) with e(n) = code(n) - 3.5 - tap (2 d(n-1) - 1) - level (2 d(n) - 1), from n = 1."""
    codes = np.asarray(codes, dtype=float)
    current = 2.0 * np.asarray(decisions[1:], dtype=float) - 1.0
    previous = 2.0 * np.asarray(decisions[:-1], dtype=float) - 1.0
    error = codes[1:] - 3.5 - tap * previous - level * current
    return np.where(error >= 0, 1.0, -1.0)


def gradients(codes, decisions, tap, level=DATA_LEVEL):
    """Mean sign-sign updates of the tap, sign(e(n)) d(n-1), and of alpha, sign(e(n)) d(n-2), with d as +/-1."""
    sign = error_signs(codes, decisions, tap, level)[1:]
    d = 2.0 * np.asarray(decisions, dtype=float) - 1.0
    return float(np.mean(sign * d[1:-1])), float(np.mean(sign * d[:-2]))


@dataclass
class LmsRow:
    alpha_code: int
    tap: int               # where the tap loop settles at this alpha, LSB
    alpha_gradient: float  # mean of sign(e(n)) d(n-2) there
    tap_gradient: float    # mean of sign(e(n)) d(n-1) there
    errors: int            # decision errors over the run after one period


def lms_survey(pulse, params, phase, level=DATA_LEVEL, periods=16, seed=1):
    """For each alpha code, the tap the tap loop settles to and the alpha gradient there."""
    bits = prbs7(PERIOD * periods)
    keep = slice(PERIOD, None)
    rows = []
    for alpha_code in range(CODES):
        trials = []
        for tap in TAPS:
            link = simulate(bits, pulse, params, phase, alpha_code, tap, seed)
            errors = int(np.count_nonzero(link.decisions[keep] != bits[keep]))
            trials.append((tap, *gradients(link.codes[keep], link.decisions[keep], tap, level), errors))
        start = list(TAPS).index(0)
        tap, tap_gradient, alpha_gradient, errors = trials[settled([row[1] for row in trials], start)]
        rows.append(LmsRow(alpha_code, tap, alpha_gradient, tap_gradient, errors))
    return rows


def settled(gradient, start=0):
    """Index where a sign-sign loop started at start comes to rest: the nearer-zero side of a turn, or an end stop."""
    index = start
    while True:
        step = 1 if gradient[index] > 0 else -1
        following = index + step
        if gradient[index] == 0 or not 0 <= following < len(gradient):
            return index
        if np.sign(gradient[following]) != step:
            return index if abs(gradient[index]) <= abs(gradient[following]) else following
        index = following


def gradient_turns_once(gradient):
    """True when the gradient changes sign exactly once over the codes, from up to down (exact zeros skipped)."""
    signs = [int(np.sign(value)) for value in gradient if value != 0]
    turns = [(a, b) for a, b in zip(signs, signs[1:]) if a != b]
    return len(turns) == 1 and turns[0] == (1, -1)


def blind_codes(gradient, flat=FLAT):
    """Codes whose mean update is too small to steer the loop."""
    return [code for code, value in enumerate(gradient) if abs(value) < flat]


# LSB AND ERROR RATE

def lsb_survey(pulse, params, candidates=LSB_CANDIDATES, level=DATA_LEVEL):
    """For each LSB in V with plan thresholds: the choice, its margin in V, peak |y| in LSB, and whether the alpha loop turns once."""
    rows = []
    for lsb in candidates:
        trial = replace(params, lsb=lsb, thresholds=plan_thresholds(lsb))
        survey = Survey(pulse, trial)
        phase, alpha_code, tap, opening = choose(pulse, trial, survey=survey)
        sample_time = phase + trial.aperture
        peak = np.max(np.abs(survey.y(sample_time, alpha_code))) / lsb
        gradient = [row.alpha_gradient for row in lms_survey(pulse, trial, phase, level)]
        rows.append(LsbRow(lsb, alpha_code, tap, margin(survey, sample_time, alpha_code, tap), peak,
                           gradient_turns_once(gradient), blind_codes(gradient)))
    return rows


@dataclass
class LsbRow:
    lsb: float         # V
    alpha_code: int
    tap: int           # LSB
    margin: float      # V
    peak: float        # largest |y| in LSB, 4 is full scale
    turns_once: bool   # alpha gradient at the data level
    blind: list        # alpha codes where the loop is blind


def pick_lsb(rows):
    """The plan's LSB unless another gives a quarter more margin, or the plan's leaves the alpha loop without a turn."""
    plan = next(row for row in rows if abs(row.lsb - LSB_PLAN) < 1e-6)
    usable = [row for row in rows if row.turns_once and row.peak <= 4.5]
    better = [row for row in usable if row.margin > 1.25 * plan.margin]
    if better:
        return max(better, key=lambda row: row.margin).lsb
    if not plan.turns_once and usable:
        return min(usable, key=lambda row: abs(row.lsb - LSB_PLAN)).lsb
    return LSB_PLAN


def log10_error_rate(survey, sample_time, alpha_code, tap, jitter_rms=JITTER_RMS, trim=None, offset=0.0):
    """log10 of the mean error probability per bit, comparator noise and Gaussian sampling jitter, no error propagation.
    Every decision threshold stands offset V (at least 0) nearer the sample than the model puts it."""
    if offset < 0:
        raise ValueError("offset is a distance taken from every sample, so not negative")
    params = survey.params
    step = params.ui / PHASE_STEPS
    distance = distances(survey.y(sample_time, alpha_code), survey.bits, params, tap, trim) - offset
    slope = (survey.y(sample_time + step, alpha_code) - survey.y(sample_time - step, alpha_code)) / (2 * step)
    index = np.arange(len(survey.bits))[survey.keep]
    previous = survey.bits[index - 1]
    order = np.argsort(params.threshold(trim), axis=1)
    comparator = order[index % 2, np.where(previous == 1, 3 + tap, 3 - tap)]
    noise = params.noise_rms[index % 2, comparator]
    sigma = np.sqrt(noise ** 2 + (slope * jitter_rms) ** 2)
    log_probability = log_ndtr(-distance / sigma)
    return float((np.logaddexp.reduce(log_probability) - np.log(len(distance))) / np.log(10))


def horizontal_opening(survey, sample_time, alpha_code, tap, target=-12.0, jitter_rms=JITTER_RMS, trim=None, offset=0.0):
    """Width in UI of the span of sampling times around sample_time whose error-rate estimate is at most 10^target."""
    step = survey.params.ui / PHASE_STEPS

    def rate(time):
        return log10_error_rate(survey, time, alpha_code, tap, jitter_rms, trim, offset)

    if rate(sample_time) > target:
        return 0.0
    width = 0
    for direction in (-1, 1):
        moved = 1
        while moved < PHASE_STEPS and rate(sample_time + direction * moved * step) <= target:
            moved += 1
        width += moved - 1
    return width / PHASE_STEPS


def bathtub(survey, sample_time, alpha_code, tap, jitter_rms=JITTER_RMS, trim=None, offset=0.0):
    """Sampling times in UI from sample_time and the log10 error-rate estimate at each, over one UI."""
    step = survey.params.ui / PHASE_STEPS
    moves = np.arange(-PHASE_STEPS // 2, PHASE_STEPS // 2 + 1)
    return moves / PHASE_STEPS, np.array([log10_error_rate(survey, sample_time + move * step, alpha_code, tap, jitter_rms,
                                                           trim, offset) for move in moves])


# SUMMARY

def report(pulse, params, level=DATA_LEVEL, jitter_rms=JITTER_RMS, trim=None):
    """Every model figure at one corner: cursors (V), choice, opening and margin (V), LMS rows, error-rate estimate."""
    survey = Survey(pulse, params)
    phase, alpha_code, tap, opening = choose(pulse, params, trim, survey)
    sample_time = phase + params.aperture
    k, cursor = pulse.cursors(sample_time)
    rows = lms_survey(pulse, params, phase, level)
    gradient = [row.alpha_gradient for row in rows]
    return {
        "cursors": {int(index): params.emf_vppd / 2 * value
                    for index, value in zip(k, cursor) if -2 <= index <= 10},
        "phase": phase,
        "sample_time": sample_time,
        "alpha_code": alpha_code,
        "tap": tap,
        "opening": opening,
        "margin": margin(survey, sample_time, alpha_code, tap, trim),
        "level": level,
        "lms": rows,
        "gradient_turns_once": gradient_turns_once(gradient),
        "blind_codes": blind_codes(gradient),
        "settled_alpha": settled(gradient),  # walking up from code 0
        "log10_ber": log10_error_rate(survey, sample_time, alpha_code, tap, jitter_rms, trim),
        "heye_ui": horizontal_opening(survey, sample_time, alpha_code, tap, jitter_rms=jitter_rms, trim=trim),
        "jitter_rms": jitter_rms,
        "defaults": params.defaults(),
    }
