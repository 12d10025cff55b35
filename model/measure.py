import numpy as np


class MeasureError(ValueError):
    pass


def as_bits(name, values):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty 1-D sequence")
    if array.dtype.kind not in "biuf" or not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} must hold only 0 and 1")
    return array.astype(np.uint8)


def as_count(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer, float)):
        raise MeasureError(f"{name} must be a positive integer")
    if value != int(value) or value < 1:
        raise MeasureError(f"{name} must be a positive integer")
    return int(value)


def as_scalar(name, value):
    array = as_finite(name, value)
    if array.ndim != 0:
        raise MeasureError(f"{name} must be a single number")
    return float(array)


def as_finite(name, values):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric") from error
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a non-finite value")
    return array


# VERTICAL OPENING

def vertical_gaps(y, bits, previous=None):
    """Gap in V between the lowest one and the highest zero of y, after a previous 0 and after a previous 1.

    Without previous, bits[n - 1] is the previous bit of y[n] and the first sample only serves as history.
    """
    y = as_finite("y", y)
    bits = as_bits("bits", bits)
    if y.shape != bits.shape:
        raise MeasureError(f"y {y.shape} and bits {bits.shape} must match")
    if previous is None:
        y, current, previous = y[1:], bits[1:], bits[:-1]
    else:
        previous = as_bits("previous", previous)
        if previous.shape != bits.shape:
            raise MeasureError(f"previous {previous.shape} and bits {bits.shape} must match")
        current = bits

    gaps = []
    for before in (0, 1):
        ones = y[(previous == before) & (current == 1)]
        zeros = y[(previous == before) & (current == 0)]
        if len(ones) == 0 or len(zeros) == 0:
            raise MeasureError(f"no {'one' if len(ones) == 0 else 'zero'} follows a {before}")
        gaps.append(ones.min() - zeros.max())
    return tuple(gaps)


def vertical_opening(y, bits, previous=None):
    """Vertical opening in V of y(n) against the sent bits: the smaller of the two gaps by previous bit, negative when closed."""
    return min(vertical_gaps(y, bits, previous))


# DECISION MARGIN

def least_margin(samples, bits, previous, parity, thresholds):
    """Least signed distance in V of the samples from the threshold that the DFE decides each on,
    thresholds[parity, previous bit], positive when decided right. Samples that are nan are left out."""
    try:
        samples = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError("samples are not numeric") from error
    if samples.ndim != 1 or samples.size == 0:
        raise MeasureError("samples must be a non-empty 1-D sequence")
    if np.any(np.isinf(samples)):
        raise MeasureError("samples hold an infinite value")
    bits = as_bits("bits", bits)
    previous = as_bits("previous", previous)
    parity = as_bits("parity", parity)
    if not samples.shape == bits.shape == previous.shape == parity.shape:
        raise MeasureError(f"samples {samples.shape}, bits {bits.shape}, previous {previous.shape} and parity "
                           f"{parity.shape} must match")
    thresholds = as_finite("thresholds", thresholds)
    if thresholds.shape != (2, 2):
        raise MeasureError("thresholds must be [parity, previous bit], two by two")

    kept = ~np.isnan(samples)
    if not np.any(kept):
        raise MeasureError("every sample is nan")
    threshold = thresholds[parity[kept], previous[kept]]
    return float(np.min((2.0 * bits[kept] - 1.0) * (samples[kept] - threshold)))


# ERROR COUNT

def align_and_count(sent, decided, min_bits, max_offset=None, limit=0.25):
    """Errors, bits compared and offset (decided[n + offset] against sent[n], in bits); raises when too short or ambiguous."""
    sent = as_bits("sent", sent)
    decided = as_bits("decided", decided)
    min_bits = as_count("min_bits", min_bits)
    if max_offset is None:
        max_offset = len(decided) - min_bits
    if max_offset < 0:
        raise MeasureError(f"{len(decided)} decisions cannot give {min_bits} compared bits")

    candidates = []
    for offset in range(max_offset + 1):
        count = min(len(sent), len(decided) - offset)
        if count < min_bits:
            break
        errors = int(np.count_nonzero(sent[:count] != decided[offset:offset + count]))
        candidates.append((errors / count, errors, count, offset))
    if not candidates:
        raise MeasureError(f"fewer than {min_bits} bits can be compared")

    # A PRBS against a shifted copy of itself errs in about half its bits, so a good
    # alignment stands far below the limit and any second one below it is a repeat.
    good = [item for item in candidates if item[0] < limit]
    if not good:
        short = short_alignment(sent, decided, len(candidates), min(min_bits, 32), limit)
        if short is not None:
            raise MeasureError(f"only {short[1]} bits can be compared at offset {short[0]}, fewer than {min_bits}")
        best = min(candidates)
        raise MeasureError(f"no alignment: best offset {best[3]} has {best[1]} errors in {best[2]} bits")
    if len(good) > 1:
        offsets = ", ".join(str(item[3]) for item in good)
        raise MeasureError(f"ambiguous alignment: offsets {offsets} all fit")
    _, errors, count, offset = good[0]
    return errors, count, offset


def short_alignment(sent, decided, first, least, limit):
    """Offset and bit count of an alignment beyond the comparable range, if one fits."""
    for offset in range(first, len(decided) - least + 1):
        count = min(len(sent), len(decided) - offset)
        errors = np.count_nonzero(sent[:count] != decided[offset:offset + count])
        if errors / count < limit:
            return offset, count
    return None


# ENERGY

def energy_pj_per_bit(charge_c, vdd, bits):
    """Energy in pJ/bit from the charge in C that the supply at vdd V delivered over bits UI (which may be fractional)."""
    charge = as_scalar("charge", charge_c)
    vdd = as_scalar("vdd", vdd)
    bits = as_scalar("bits", bits)
    if bits <= 0:
        raise MeasureError("bits must be positive")
    if charge < 0:
        raise MeasureError("charge must be what the supply delivered, so not negative")
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    return charge * vdd / bits * 1e12


def supply_charge(time_s, current_a):
    """Charge in C from a supply current in A, delivered current positive, by the trapezoid rule."""
    time_s = as_finite("time", time_s)
    current_a = as_finite("current", current_a)
    if time_s.ndim != 1 or time_s.shape != current_a.shape or len(time_s) < 2:
        raise MeasureError("time and current must be matching 1-D arrays of two points or more")
    if np.any(np.diff(time_s) <= 0):
        raise MeasureError("time must rise strictly")
    return float(np.sum(0.5 * (current_a[1:] + current_a[:-1]) * np.diff(time_s)))


# ALPHA AND AGREEMENT

def realised_alpha(response_prev_only, response_current_only):
    """Realised alpha (V/V) from the shared-node response to a step in sample n-1 only and in sample n only."""
    previous = as_finite("response_prev_only", response_prev_only)
    current = as_finite("response_current_only", response_current_only)
    if previous.shape != current.shape:
        raise MeasureError("the two responses must have the same shape")
    if np.any(np.abs(current) < 1e-6):
        raise MeasureError("the current-sample response is below 1 uV, so no ratio")
    alpha = -previous / current
    return float(alpha) if alpha.ndim == 0 else alpha


def agreement_pct(model_value, transistor_value):
    """Disagreement in % of the transistor figure: 100 * |model - transistor| / |transistor|."""
    model_value = as_scalar("model_value", model_value)
    transistor_value = as_scalar("transistor_value", transistor_value)
    if transistor_value == 0:
        raise MeasureError("transistor figure is zero, so no relative agreement")
    return 100.0 * abs(model_value - transistor_value) / abs(transistor_value)


# THRESHOLDS AND TRIM

def threshold_error(thresholds, lsb):
    """Worst |threshold - (k-4) lsb| in V over comparators k = 1..7 of every bank, thresholds[bank, k-1] in V."""
    thresholds = as_finite("thresholds", thresholds)
    lsb = as_scalar("lsb", lsb)
    if thresholds.ndim != 2 or thresholds.shape[1] != 7 or thresholds.size == 0:
        raise MeasureError("thresholds must be [bank, k-1] with seven comparators a bank")
    if lsb <= 0:
        raise MeasureError("lsb must be positive")
    return float(np.max(np.abs(thresholds - (np.arange(1, 8) - 4) * lsb)))


def trim_slope(untrimmed, trimmed, trim):
    """Trim step in V and sign (+1 where a positive step raises the threshold) of each comparator, from its
    thresholds at trim 0 and at a signed trim of whole steps, all arrays alike in shape."""
    untrimmed = as_finite("untrimmed", untrimmed)
    trimmed = as_finite("trimmed", trimmed)
    trim = as_finite("trim", trim)
    if not untrimmed.shape == trimmed.shape == trim.shape:
        raise MeasureError("thresholds and trims must have the same shape")
    if np.any(trim == 0) or np.any(trim != np.round(trim)):
        raise MeasureError("every comparator needs a whole, non-zero trim")
    slope = (trimmed - untrimmed) / trim
    if np.any(slope == 0):
        raise MeasureError("a trim left its threshold where it was")
    return np.abs(slope), np.sign(slope)
