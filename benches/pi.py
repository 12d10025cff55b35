#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import readout  # noqa: E402
import spice  # noqa: E402

PERIOD = 1 / 1.2e9
CODES = 64
STEP = PERIOD / CODES
START_EDGES = 3  # edges of ck left out while the register fills
CODE_BITS = [f"v(code{bit})" for bit in range(5, -1, -1)]
NAMES = ["time", "v(ck)", "v(ckb)", "v(ck0)", "i(vpi)"] + CODE_BITS


class PiError(ValueError):
    pass


# CODE-TO-PHASE CURVE

def codes_at(table, moments, vdd):
    """The bench's code at each moment, read from its six bit lines at half supply."""
    code = np.zeros(len(moments), dtype=int)
    for name in CODE_BITS:
        level = np.interp(moments, table["time"], table[name])
        code = 2 * code + (level > vdd / 2)
    return code


def settled_phases(rises, captured, origin):
    """Phase in s of the last rising edge of ck at each code held for two edges or more.

    The register takes the code at one rising edge, and the next rising edge is the first formed
    at that code. The shaped phases keep some of the periods before at tt and slow, so only the
    last edge before the code moves on is read.
    """
    phases, codes = [], []
    for k in range(2, len(rises) - 1):
        if captured[k - 1] == captured[k - 2] and captured[k] != captured[k - 1]:
            phases.append((rises[k] - origin) % PERIOD)
            codes.append(captured[k - 1])
    return np.array(phases), np.array(codes, dtype=int)


def curve(phases, codes):
    """Mean phase in s of every code, averaged on the circle so that a code near 0 or 833 ps keeps its
    place, and the largest distance in s of one edge from its code's mean."""
    missing = sorted(set(range(CODES)) - set(codes.tolist()))
    if missing:
        raise PiError(f"no edge of ck for codes {missing[:8]}")
    angle = np.exp(2j * np.pi * phases / PERIOD)
    means = np.array([np.angle(angle[codes == code].mean()) for code in range(CODES)])
    phase = (means % (2 * np.pi)) * PERIOD / (2 * np.pi)
    offsets = (phases - phase[codes] + PERIOD / 2) % PERIOD - PERIOD / 2
    return phase, float(np.abs(offsets).max())


def linearity(phase):
    """Steps from each code to the next (63 to 0 included), DNL and INL in steps.

    INL is taken against the ideal 13.02 ps steps with the mean offset removed: the 64 steps of a
    working interpolator add up to one period, which fixes the line's slope.
    """
    phase = np.asarray(phase, dtype=float)
    if phase.shape != (CODES,) or not np.all(np.isfinite(phase)):
        raise PiError(f"need {CODES} finite phases")
    steps = (np.roll(phase, -1) - phase + PERIOD / 2) % PERIOD - PERIOD / 2
    dnl = steps / STEP - 1
    unwrapped = np.concatenate(([0.0], np.cumsum(steps[:-1])))
    error = unwrapped - STEP * np.arange(CODES)
    inl = (error - error.mean()) / STEP
    return steps, dnl, inl


# EDGES

def edge_check(time, signal, vdd, after):
    """Edge intervals that are no period at all, and the narrowest pulse, of one output leg."""
    rises = readout.crossings(time, signal, vdd / 2, rising=True)
    falls = readout.crossings(time, signal, vdd / 2, rising=False)
    rises, falls = rises[rises > after], falls[falls > after]
    if len(rises) < 3 or len(falls) < 3:
        raise PiError("an output leg does not toggle")
    bad = 0
    for edges in (rises, falls):
        bad += int(np.sum(np.abs(np.diff(edges) - PERIOD) > PERIOD / 4))
    merged = np.sort(np.concatenate((rises, falls)))
    return bad, float(np.diff(merged).min())


def figures(table, vdd):
    time = table["time"]
    rises = readout.crossings(time, table["v(ck)"], vdd / 2, rising=True)
    references = readout.crossings(time, table["v(ck0)"], vdd / 2, rising=True)
    if len(rises) <= START_EDGES + 2 or len(references) < 8:
        raise PiError("ck or the 0 degree input does not toggle")
    if np.abs(np.diff(references) - PERIOD).max() > 1e-12:
        raise PiError("the 0 degree input is not the 1.2 GHz reference")
    origin = references[0]
    rises = rises[START_EDGES:]
    captured = codes_at(table, rises, vdd)
    phases, codes = settled_phases(rises, captured, origin)
    phase, spread = curve(phases, codes)
    steps, dnl, inl = linearity(phase)

    # Supply power over whole periods from the first code change on
    start, stop = references[6], references[-1]
    inside = (time >= start) & (time <= stop)
    supply = -np.trapezoid(table["i(vpi)"][inside], time[inside]) * vdd / (time[inside][-1] - time[inside][0])

    after = rises[0]
    glitches, narrowest = 0, np.inf
    for leg in ("v(ck)", "v(ckb)"):
        bad, pulse = edge_check(time, table[leg], vdd, after)
        glitches += bad
        narrowest = min(narrowest, pulse)
    return phase, {
        "dnl_steps": float(np.abs(dnl).max()),
        "inl_steps": float(np.abs(inl).max()),
        "monotonic": int(np.all(steps > 0)),
        "step_ps_mean": float(steps.mean() * 1e12),
        "step_ps_min": float(steps.min() * 1e12),
        "step_ps_max": float(steps.max() * 1e12),
        "code_spread_ps": spread * 1e12,
        "glitch_edges": glitches,
        "min_pulse_ps": float(narrowest * 1e12),
        "pi_mw": float(supply * 1e3),
    }


def main():
    parser = argparse.ArgumentParser(description="rx_pi's code-to-phase curve and edge check from the pi deck's waveforms")
    parser.add_argument("--table", help="wrdata file of the deck (default $SIGNOFF_DIR/pi.txt)")
    parser.add_argument("--vdd", type=float, help="supply in V (default $SIGNOFF_VDD)")
    arguments = parser.parse_args()
    folder, supply = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if arguments.table is None and not folder or arguments.vdd is None and not supply:
        sys.exit("pi: give --table and --vdd, or run it through signoff")
    path = Path(arguments.table or Path(folder) / "pi.txt")
    vdd = arguments.vdd if arguments.vdd is not None else float(supply)
    try:
        table = spice.read_table(path, NAMES)
        phase, found = figures(table, vdd)
    except (spice.SimulationError, readout.ReadoutError, PiError, ValueError) as error:
        sys.exit(f"pi: {error}")
    with (path.parent / "pi_curve.csv").open("w") as handle:
        handle.write("code,phase_ps\n")
        for code, value in enumerate(phase):
            handle.write(f"{code},{value * 1e12:.4f}\n")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
