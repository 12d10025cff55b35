import numpy as np


class ReadoutError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times in s at which signal crosses level in the given direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ReadoutError("time and signal must be matching 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ReadoutError("time and signal must be finite")
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    t0, t1 = time[edges], time[edges + 1]
    v0, v1 = signal[edges], signal[edges + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def next_edge_values(edges, values, when, window):
    """For each time in when, the value at the first edge after it within window s, or nan where there is none or several."""
    edges = np.asarray(edges, dtype=float)
    values = np.asarray(values, dtype=float)
    found = np.full(len(when), np.nan)
    for at, moment in enumerate(when):
        later = np.flatnonzero((edges > moment) & (edges <= moment + window))
        if len(later) == 1:
            found[at] = values[later[0]]
    return found


def word_codes(bits):
    """Codes 0..7 of 12-bit words, bits[bit, word] as 0/1, code k in bits 3k+2..3k, oldest at k = 0."""
    bits = np.asarray(bits)
    if bits.ndim != 2 or bits.shape[0] != 12 or not np.all((bits == 0) | (bits == 1)):
        raise ReadoutError("word bits must be a 12 x N array of 0 and 1")
    return [[int(bits[3 * k, at] + 2 * bits[3 * k + 1, at] + 4 * bits[3 * k + 2, at]) for k in range(4)] for at in range(bits.shape[1])]


def threshold_from_decisions(level, decided):
    """Threshold in V from a sweep of levels and the comparator decisions at each: midway between the highest
    level decided low and the lowest decided high, which is also the middle of any band where both occur."""
    level = np.asarray(level, dtype=float)
    decided = np.asarray(decided)
    if level.ndim != 1 or level.shape != decided.shape or len(level) < 4:
        raise ReadoutError("levels and decisions must be matching 1-D arrays of four points or more")
    if not np.all(np.isfinite(level)) or not np.all((decided == 0) | (decided == 1)):
        raise ReadoutError("levels must be finite and decisions 0 or 1")
    high, low = level[decided == 1], level[decided == 0]
    if len(high) == 0 or len(low) == 0:
        raise ReadoutError("the sweep never crossed the threshold")
    if high.mean() <= low.mean():
        raise ReadoutError("decisions fall as the level rises, so the comparator or its probe is inverted")
    return 0.5 * (low.max() + high.min())
