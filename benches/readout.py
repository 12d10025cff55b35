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


def decision_bracket(level, decided):
    """(highest level decided low, lowest level decided high) in V, nan for a side with no decision yet."""
    level = np.asarray(level, dtype=float)
    decided = np.asarray(decided)
    if level.ndim != 1 or level.shape != decided.shape:
        raise ReadoutError("levels and decisions must be matching 1-D arrays")
    if not np.all(np.isfinite(level)) or not np.all((decided == 0) | (decided == 1)):
        raise ReadoutError("levels must be finite and decisions 0 or 1")
    low, high = level[decided == 0], level[decided == 1]
    return (low.max() if len(low) else np.nan), (high.min() if len(high) else np.nan)


def probe_levels(low, high, stages, resolution, reach=0.02, extra=1):
    """Levels to try next inside a threshold bracket, so that stages more runs of the same kind bring it to
    resolution: evenly inside it, one more than an exact aim would need so that a level landing a little off
    still splits it, or reach beyond the known side where one side is still missing."""
    if stages < 1 or resolution <= 0:
        raise ReadoutError("need a stage and a positive resolution")
    if np.isnan(low) and np.isnan(high):
        raise ReadoutError("a bracket needs at least one decided side")
    if np.isnan(low):
        return [high - reach]
    if np.isnan(high):
        return [low + reach]
    width = abs(high - low)
    if width <= resolution:
        return []
    count = int(np.clip(np.ceil((width / resolution) ** (1 / stages)) - 1 + extra, 1, 3))
    lower = min(low, high)
    return [lower + width * (at + 1) / (count + 1) for at in range(count)]


def flip_point(codes, decided):
    """Where a comparator's decision reverses along a walk of trim codes: the code midway between the last code
    of one decision and the first of the other (the middle of any band where both occur), and +1 where the
    decision rises with the code or -1 where it falls."""
    codes = np.asarray(codes, dtype=float)
    decided = np.asarray(decided)
    if codes.ndim != 1 or codes.shape != decided.shape or len(codes) < 2:
        raise ReadoutError("codes and decisions must be matching 1-D arrays of two points or more")
    if not np.all((decided == 0) | (decided == 1)):
        raise ReadoutError("decisions must be 0 or 1")
    if np.all(decided == decided[0]):
        raise ReadoutError(f"the decision stays {int(decided[0])} over codes {codes.min():g} to {codes.max():g}")
    direction = 1 if codes[decided == 1].mean() > codes[decided == 0].mean() else -1
    return direction * threshold_from_decisions(direction * codes, decided), direction


# With a trim unit on one side the latch reverses up to about 0.02 of a code from the zero of its starting
# imbalance (slow corner, comparator 2 at code 1)
AGREEMENT = 0.05


def interpolated_flip(codes, decided, imbalance):
    """Where a comparator's decision reverses along a walk of trim codes, to a fraction of a code: the zero of the
    latch's starting imbalance (positive where it decides 1), interpolated between the two adjacent codes where it
    changes sign, and the direction as flip_point gives it. The imbalance must agree with every decision and change
    sign exactly once, but within AGREEMENT of a code's imbalance step from zero the starting imbalance no longer
    decides alone, and a decision that disagrees there puts the flip at that code."""
    codes = np.asarray(codes, dtype=float)
    imbalance = np.asarray(imbalance, dtype=float)
    decided = np.asarray(decided)
    if codes.ndim != 1 or codes.shape != imbalance.shape or codes.shape != decided.shape or len(codes) < 2:
        raise ReadoutError("codes, decisions and imbalances must be matching 1-D arrays of two points or more")
    if not np.all(np.isfinite(imbalance)) or not np.all(np.isfinite(codes)):
        raise ReadoutError("codes and imbalances must be finite")
    _, direction = flip_point(codes, decided)
    order = np.argsort(codes)
    codes, imbalance, decided = codes[order], imbalance[order], decided[order]
    if np.any(np.diff(codes) <= 0):
        raise ReadoutError("a walk visits each code once")
    disagree = (imbalance > 0) != (decided == 1)
    step = np.median(np.abs(np.diff(imbalance)))
    near = np.abs(imbalance) <= AGREEMENT * step
    if np.any(disagree & ~near):
        raise ReadoutError("the latch's imbalance and the decision disagree in sign at code "
                           f"{codes[disagree & ~near][0]:g}")
    imbalance = np.where(disagree, np.where(decided == 1, 1e-12, -1e-12) * step, imbalance)
    changes = np.flatnonzero(np.diff(np.sign(imbalance)) != 0)
    if len(changes) != 1:
        raise ReadoutError(f"the latch's imbalance changes sign {len(changes)} times along the walk")
    at = changes[0]
    low, high = imbalance[at], imbalance[at + 1]
    return float(codes[at] + (codes[at + 1] - codes[at]) * low / (low - high)), direction


def pulsed(time, signal, starts, stops, level):
    """For each window [start, stop] in s, whether signal rises above level inside it."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 2:
        raise ReadoutError("time and signal must be matching 1-D arrays of two points or more")
    found = []
    for start, stop in zip(starts, stops):
        if not start < stop:
            raise ReadoutError(f"window {start} to {stop} is empty")
        inside = (time >= start) & (time <= stop)
        edges = np.interp([start, stop], time, signal)
        found.append(bool(max(signal[inside].max(initial=-np.inf), edges.max()) > level))
    return np.array(found)
