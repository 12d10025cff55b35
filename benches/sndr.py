#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import readout  # noqa: E402
import spice  # noqa: E402

SAMPLES = 128
SIGNAL_BIN = 63
LSB = 0.04  # V differential, the ladder's
FULL_SCALE = 4 * LSB
SETTLE = 8  # decisions after the phases start, left out
READ_BEFORE = 10e-12  # a decision is read this long before its bank's next pulse
BANKS = (("e", "cke"), ("o", "cko"))


class SndrError(ValueError):
    pass


# SPECTRUM

def spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) <= 2 * SIGNAL_BIN or not np.all(np.isfinite(samples)):
        raise SndrError(f"need more than {2 * SIGNAL_BIN} finite samples for a tone in bin {SIGNAL_BIN}")
    return np.abs(np.fft.fft(samples)) ** 2


def sndr_db(samples):
    """SNDR in dB of a coherent record with its tone in SIGNAL_BIN: every other bin but DC is noise and distortion."""
    power = spectrum(samples)
    signal = power[SIGNAL_BIN] + power[-SIGNAL_BIN]
    rest = power[1:].sum() - signal
    if signal + rest == 0:
        raise SndrError("the codes never change")
    if rest <= 1e-12 * signal:
        raise SndrError("the record holds no noise or distortion at all, so its SNDR is unbounded")
    return 10 * np.log10(signal / rest)


def sfdr_db(samples):
    power = spectrum(samples)
    half = power[1:len(power) // 2 + 1].copy()
    signal = half[SIGNAL_BIN - 1]
    half[SIGNAL_BIN - 1] = 0
    return 10 * np.log10(signal / max(half.max(), 1e-30))


def tone(samples):
    """Amplitude and phase of the tone in SIGNAL_BIN, as a * sin(2 pi k n / N + phase)."""
    samples = np.asarray(samples, dtype=float)
    line = np.fft.fft(samples)[SIGNAL_BIN] * 2 / len(samples)
    return abs(line), np.angle(line) + np.pi / 2


def ideal_codes(fraction, phase, count=SAMPLES):
    """Codes of an ideal 3-bit quantiser, thresholds at -3..3 LSB, for a tone of fraction of full scale."""
    level = 4 * fraction * np.sin(2 * np.pi * SIGNAL_BIN * np.arange(count) / count + phase)
    return np.clip(np.floor(level) + 4, 0, 7)


# READING THE RUN

def decisions(table, vdd):
    """Comparator edge times and codes of both banks in time order, each code the number of the bank's latches
    that are high just before its next pulse, with the parity of each, whether its thermometer has a bubble and
    whether a latch then sat between the rails."""
    time = table["time"]
    found = []
    for parity, (bank, clock) in enumerate(BANKS):
        edges = readout.crossings(time, table[f"v({clock})"], vdd / 2, rising=True)
        if len(edges) < 2:
            raise SndrError(f"{clock} pulsed fewer than twice")
        reads = edges[1:] - READ_BEFORE
        levels = np.array([np.interp(reads, time, table[f"v(q{bank}{k})"]) for k in range(1, 8)])
        between = np.any((levels > 0.25 * vdd) & (levels < 0.75 * vdd), axis=0)
        high = levels > vdd / 2
        # comparator k has the higher threshold, so a clean thermometer never rises with k
        bubble = np.any(high[1:] & ~high[:-1], axis=0)
        found += [(edge, int(code), parity, bool(flag), bool(lost)) for edge, code, flag, lost in zip(edges[:-1], high.sum(axis=0), bubble, between)]
    found.sort()
    when = np.array([entry[0] for entry in found])
    codes = np.array([entry[1] for entry in found])
    parity = np.array([entry[2] for entry in found])
    bubbles = np.array([entry[3] for entry in found])
    unsettled = np.array([entry[4] for entry in found])
    if np.any(parity[1:] == parity[:-1]):
        at = np.flatnonzero(parity[1:] == parity[:-1])[0]
        raise SndrError(f"the banks do not alternate: two decisions of one bank at {when[at] * 1e9:.3f} and {when[at + 1] * 1e9:.3f} ns")
    return when, codes, parity, bubbles, unsettled


def pad_amplitude(table, start, period):
    """Differential pad amplitude in V of the tone over the SAMPLES periods of the record from start."""
    time = table["time"]
    stop = start + SAMPLES * period
    if stop > time[-1]:
        raise SndrError(f"the run stops at {time[-1] * 1e9:.3f} ns, before the record's end at {stop * 1e9:.3f} ns")
    grid = start + period / 16 * np.arange(16 * SAMPLES)
    pad = np.interp(grid, time, table["v(padp)"] - table["v(padn)"])
    return 2 * abs(np.fft.fft(pad)[SIGNAL_BIN]) / len(grid)


def figures(table, vdd):
    when, codes, parity, bubbles, unsettled = decisions(table, vdd)
    if len(codes) < SETTLE + SAMPLES:
        raise SndrError(f"{len(codes)} decisions could be read, and {SETTLE} for start-up and {SAMPLES} are needed")
    record = slice(SETTLE, SETTLE + SAMPLES)
    when, codes, parity, bubbles = when[record], codes[record], parity[record], bubbles[record]
    if unsettled[record].any():
        at = np.flatnonzero(unsettled[record])[0]
        raise SndrError(f"a latch sat between the rails when the decision of {when[at] * 1e9:.3f} ns was read")
    # The period comes from a straight line through the edges, because a period 1% off smears the pad's
    # tone over its neighbouring bins.
    period = np.polyfit(np.arange(len(when)), when, 1)[0]
    if np.ptp(np.diff(when)) > 0.1 * period:
        raise SndrError(f"decisions are spaced {np.diff(when).min() * 1e12:.1f} to {np.diff(when).max() * 1e12:.1f} ps apart")
    pad = pad_amplitude(table, when[0], period)
    amplitude, phase = tone(codes)
    ideal = ideal_codes(pad / FULL_SCALE, phase)
    return {"sndr_db": sndr_db(codes), "pad_mv": 1e3 * pad, "pad_fs": pad / FULL_SCALE, "ideal_db": sndr_db(ideal),
            "gain": amplitude / tone(ideal)[0], "sfdr_db": sfdr_db(codes), "mean_code": codes.mean(),
            "first_parity": int(parity[0]), "samples": len(codes), "bubbles": int(bubbles.sum())}


def main():
    parser = argparse.ArgumentParser(description="SNDR of the front end's codes from the sndr deck's waveforms")
    parser.add_argument("--table", help="wrdata file of the deck (default $SIGNOFF_DIR/sndr.txt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    folder, supply = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if arguments.table is None and not folder or arguments.vdd is None and not supply:
        sys.exit("sndr: give --table and --vdd, or run it through signoff")
    path = Path(arguments.table or Path(folder) / "sndr.txt")
    vdd = arguments.vdd if arguments.vdd is not None else float(supply)
    names = ["time", "v(cke)", "v(cko)", "v(padp)", "v(padn)"] + [f"v(q{bank}{k})" for bank in "eo" for k in range(1, 8)]
    try:
        table = spice.read_table(path, names)
        found = figures(table, vdd)
    except (spice.SimulationError, readout.ReadoutError, SndrError, ValueError) as error:
        sys.exit(f"sndr: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
