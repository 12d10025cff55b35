from dataclasses import dataclass, field, fields

import numpy as np
from scipy.signal import fftconvolve

CODES = 8
COMPARATORS = 7
TRIM_RANGE = 15  # signed steps; the code is 5-bit sign-magnitude


def plan_alpha():
    return np.tile(np.arange(CODES) / CODES, (2, 1))


def plan_gain():
    return 1.0 / (1.0 + plan_alpha())


def plan_thresholds(lsb=0.04):
    return np.tile((np.arange(1, COMPARATORS + 1) - 4) * lsb, (2, 1))


@dataclass
class Params:
    """Block figures at one corner. Arrays are indexed [parity, code] or [parity, comparator k-1]; volts differential, seconds."""
    corner: str = "tt"
    measured: tuple = ()  # fields set from block simulations; every other field is a plan default
    ui: float = 1 / 1.2e9
    emf_vppd: float = 1.6  # transmitter EMF, 800 mVppd into a matched load
    edge: float = 40e-12  # 0 to 100 %, linear
    lsb: float = 0.04
    alpha: np.ndarray = field(default_factory=plan_alpha)
    gain: np.ndarray = field(default_factory=plan_gain)
    tau_main: float = 120e-12
    track_main: float = 750e-12
    tau_bank: float = 75e-12
    track_bank: float = 410e-12
    aperture: float = 200e-12  # ckp at rx_clk input to master opening
    thresholds: np.ndarray = field(default_factory=plan_thresholds)  # in place, trim code 0
    cal_thresholds: np.ndarray = field(default_factory=lambda: np.zeros((2, COMPARATORS)))  # cal high, trim code 0
    trim_step: np.ndarray = field(default_factory=lambda: np.full((2, COMPARATORS), 4e-3))
    trim_sign: np.ndarray = field(default_factory=lambda: np.ones((2, COMPARATORS)))
    noise_rms: np.ndarray = field(default_factory=lambda: np.full((2, COMPARATORS), 1e-3))

    def __post_init__(self):
        for name, shape in (("alpha", (2, CODES)), ("gain", (2, CODES)),
                            ("thresholds", (2, COMPARATORS)), ("cal_thresholds", (2, COMPARATORS)),
                            ("trim_step", (2, COMPARATORS)),
                            ("trim_sign", (2, COMPARATORS)), ("noise_rms", (2, COMPARATORS))):
            value = np.array(getattr(self, name), dtype=float)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ValueError(f"Params.{name} must be finite with shape {shape}")
            setattr(self, name, value)
        if np.any(self.trim_step <= 0):
            raise ValueError("Params.trim_step must be positive")
        if not np.all(np.isin(self.trim_sign, (-1.0, 1.0))):
            raise ValueError("Params.trim_sign must be +1 or -1")
        if np.any(self.noise_rms < 0):
            raise ValueError("Params.noise_rms must not be negative")
        unknown = set(self.measured) - {item.name for item in fields(self)}
        if unknown:
            raise ValueError(f"Params.measured names unknown fields {sorted(unknown)}")

    def defaults(self):
        """Names of the fields still at plan defaults."""
        return [item.name for item in fields(self)
                if item.name not in ("corner", "measured") and item.name not in self.measured]

    def threshold(self, trim=None, cal=False):
        """Comparator thresholds in V, [parity, k-1], with trim in signed steps, in operation or with cal high."""
        base = self.cal_thresholds if cal else self.thresholds
        if trim is None:
            return base.copy()
        trim = np.asarray(trim)
        if trim.shape != (2, COMPARATORS) or np.any(np.abs(trim) > TRIM_RANGE):
            raise ValueError("trim must be signed steps of -15..15 with shape (2, 7)")
        return base + self.trim_sign * self.trim_step * trim


@dataclass
class Link:
    codes: np.ndarray      # 0..7
    y: np.ndarray          # equaliser output, V differential
    decisions: np.ndarray  # 0/1

    # Unpacks as (codes, y, decisions) and reads as link["y"] as well.
    def __iter__(self):
        return iter((self.codes, self.y, self.decisions))

    def __getitem__(self, key):
        if isinstance(key, str):
            return getattr(self, key)
        return tuple(self)[key]


# EQUATIONS

def symbols(bits, params):
    """Transmitter EMF level of each bit in V differential."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a 1-D array of 0 and 1")
    return (2.0 * bits - 1.0) * params.emf_vppd / 2


def held(levels, pulse, sample_time):
    """Hold voltage v(n) in V at n UI + sample_time, by superposition of pulse responses; the line is at zero before bit 0."""
    k, cursor = pulse.cursors(sample_time)
    count = len(levels)
    full = fftconvolve(levels, cursor) if len(cursor) > 64 else np.convolve(levels, cursor)
    # full[j] sums levels[m] * cursor[j - m], which is sample n = j + k[0]
    index = np.arange(count) - k[0]
    inside = (index >= 0) & (index < len(full))
    v = np.zeros(count)
    v[inside] = full[index[inside]]
    return v


def equalised(v, banked, params, alpha_code):
    """y(n) = gain * (v(n) - alpha * v(n-1)) in V, with the realised alpha and gain of the parity of n."""
    parity = np.arange(len(v)) % 2
    previous = np.concatenate(([0.0], banked[:-1]))
    alpha = params.alpha[parity, alpha_code]
    gain = params.gain[parity, alpha_code]
    return gain * (v - alpha * previous)


def quantise(y, thresholds, noise_rms, rng):
    """Flash code 0..7: the number of comparators of the parity of n above threshold, each with its own noise."""
    parity = np.arange(len(y)) % 2
    noise = rng.standard_normal((len(y), COMPARATORS)) * noise_rms[parity]
    return np.sum(y[:, None] + noise > thresholds[parity], axis=1).astype(np.int64)


def dfe(codes, tap, previous=0):
    """One-tap DFE on codes: d(n) = code(n) > 3.5 + tap after a 1 and > 3.5 - tap after a 0."""
    if int(tap) != tap or not -3 <= tap <= 3:
        raise ValueError("tap must be an integer number of LSB from -3 to 3")
    decisions = np.empty(len(codes), dtype=np.uint8)
    for n, code in enumerate(codes):
        previous = int(code > (3.5 + tap if previous else 3.5 - tap))
        decisions[n] = previous
    return decisions


def calibrate(params):
    """Signed trim steps [parity, k-1] that offset calibration settles on, and the comparators it fails on.

    With cal high every comparator has its own reference taps on both of its pairs, so its decision turns on
    its threshold in calibration alone, the input offset at which it would reverse at trim 0. The walk starts at
    trim 0 and steps the way the majority of decisions pushes until the majority reverses between two
    adjacent codes. It keeps the code whose threshold lies nearer zero, which is the code nearer an even split
    whatever the noise. A tie keeps the code reached first, the one of smaller magnitude. The lane bench
    places the threshold in calibration between two codes by the latch's starting imbalance, since the
    decisions of a noiseless transient alone would put it midway and always tie.
    A walk that reaches either end with the majority still pushing outward is a failure, as cal_fail."""
    trim = np.zeros((2, COMPARATORS), dtype=int)
    failed = []
    for parity in range(2):
        for at in range(COMPARATORS):
            slope = params.trim_sign[parity, at] * params.trim_step[parity, at]

            def level(code):
                return params.cal_thresholds[parity, at] + slope * code

            code = 0
            if level(code) == 0:
                continue
            high = level(code) < 0
            step = 1 if high == (slope > 0) else -1
            while True:
                following = code + step
                if abs(following) > TRIM_RANGE:
                    failed.append((parity, at + 1))
                    break
                if level(following) == 0 or (level(following) < 0) != high:
                    nearer = abs(level(following)) < abs(level(code)) - 1e-9 * abs(slope)
                    code = following if nearer else code
                    break
                code = following
            trim[parity, at] = code
    return trim, failed


def sign_magnitude(step):
    """The 5-bit trim code of one signed step; the sign bit marks a negative step."""
    return int(abs(step)) | (16 if step < 0 else 0)


def trim_codes(trim):
    """5-bit sign-magnitude codes (even 1..7, then odd 1..7) from signed steps; the sign bit marks a negative step."""
    trim = np.asarray(trim)
    if trim.shape != (2, COMPARATORS) or np.any(np.abs(trim) > TRIM_RANGE) or np.any(trim != np.round(trim)):
        raise ValueError("trim must be whole signed steps of -15..15 with shape (2, 7)")
    return [sign_magnitude(step) for step in trim.reshape(-1).astype(int)]


def simulate(bits, pulse, params, phase, alpha_code, tap, seed, trim=None, previous=0):
    """Bit-by-bit lane; phase in s from the start of bit n at the transmitter to the ckp edge that samples it. Returns codes, y (V) and decisions."""
    if int(alpha_code) != alpha_code or not 0 <= alpha_code < CODES:
        raise ValueError("alpha_code must be an integer from 0 to 7")
    alpha_code = int(alpha_code)
    levels = symbols(bits, params)
    sample_time = phase + params.aperture

    v = held(levels, pulse.filtered(params.tau_main, params.track_main), sample_time)
    banked = held(levels, pulse.filtered(params.tau_bank, params.track_bank), sample_time)
    y = equalised(v, banked, params, alpha_code)

    rng = np.random.default_rng(seed)
    codes = quantise(y, params.threshold(trim), params.noise_rms, rng)
    return Link(codes, y, dfe(codes, tap, previous))
