#!/usr/bin/env python3
"""Writes the logic bench's case files (tests/cases/logic_*.json). Generated cases are committed with this script.

Usage: logic_cases.py RUN writes tt, slow, fast, calfail and beyond from one lane bench run, where RUN/CORNER holds
lane.log, header.spice and cells.spice. Each corner's block figures are read from its lane.log, and the channel pulse
comes from an ngspice AC run with that corner's header and cells, as the lane bench makes it.

Usage: logic_cases.py --header HEADER [--cells CELLS] writes short (twinax3m), 20db (twinax14m) and 50db (twinax35m)
with no lane bench run. The block figures, offsets and seed are those already in logic_tt.json, and the channel pulse
comes from an AC run with HEADER, a tt corner header, and CELLS, a netlist holding rx_pad (its schematic by default).
The committed short, 20db and 50db cases were made with the header of `signoff sim signoff/gompae.toml channel
--corner tt`, which is its run.sp up to the line `.include cells.spice`, and with SPICE_USERINIT_DIR set to the spice
folder of that run so that ngspice loads the kit's OSDI models."""
import argparse
import ast
import json
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import channel, link, plant, search  # noqa: E402

UI = 1 / 1.2e9
EDGE = 40e-12
CABLES = [ROOT / "benches/channel_10m.sp", ROOT / "benches/channel_long.sp", ROOT / "benches/tx.sp"]
RX_PAD = ROOT / "circuits/rx_pad.sp"
SEED = 7
# twinax3m still passes 9 % of its peak at 6 GHz, so its sweep goes on to 15 GHz, where it is under 1 %.
WIDE = channel.SWEEPS + (("lin", 901, 6e9, 15e9),)
CAL_FAIL_OFFSET = 0.09  # V on even comparator 4, beyond the 15 steps of about 4 mV


def listed(log, pattern):
    """The Python list that follows pattern on its line of the log."""
    found = re.search(pattern + r"\s*(\[\[.*?\]\])", log)
    if not found:
        raise ValueError(f"no line with '{pattern}' in the lane log")
    return np.array(ast.literal_eval(found.group(1)), dtype=float)


def figures(log, corner):
    """Block figures of one corner from its lane.log, as the lane bench's model takes them."""
    opening = re.search(r"ckp to master opening: even ([\d.]+) ps, odd ([\d.]+) ps", log)
    code = int(re.search(r"choice on the plan's thresholds: .*?alpha (\d)", log).group(1))
    base = listed(log, r"shared node at zero input mV") * 1e-3
    on_node = listed(log, r"thresholds at the shared node, trim 0, mV") * 1e-3
    lsb = float(re.search(r"ladder LSB ([\d.]+) mV", log).group(1)) * 1e-3
    step = listed(log, r"trim step mV") * 1e-3
    sign = listed(log, r"trim step mV \[\[.*?\]\], sign")
    middle = listed(log, r"calibration flips between trim steps")
    return link.Params(corner=corner, aperture=0.5e-12 * (float(opening.group(1)) + float(opening.group(2))),
                       alpha=listed(log, r"alpha"), gain=listed(log, r"gain from the pads"), lsb=lsb,
                       thresholds=on_node - base[:, [code]], cal_thresholds=-sign * step * middle,
                       trim_step=step, trim_sign=sign,
                       measured=("aperture", "alpha", "gain", "lsb", "thresholds", "cal_thresholds", "trim_step", "trim_sign"))


def pulse(header, cells, cable, work, sweeps=channel.SWEEPS):
    response = channel.frequency_response(header, [cells, *CABLES], work, sweeps=sweeps, cable=cable)
    return channel.pulse_response(*response, UI, EDGE)


def write(name, params, shape, source, seed=SEED, **extra):
    phase, alpha, tap, _ = search.choose(shape, params)
    sample_time = phase + params.aperture
    main = plant.fold(shape.filtered(params.tau_main, params.track_main), sample_time)
    bank = plant.fold(shape.filtered(params.tau_bank, params.track_bank), sample_time)
    described = plant.case(params, main, bank, seed, source=source,
                           choice={"alpha": int(alpha), "tap": int(tap), "phase_ps": 1e12 * phase}, **extra)
    (Path(__file__).parent / f"logic_{name}.json").write_text(json.dumps(described, indent=1) + "\n")
    print(f"logic_{name}: alpha {alpha}, tap {tap}, phase {phase * 1e12:.1f} ps")


def command():
    script = Path(sys.argv[0]).resolve()
    shown = script.relative_to(ROOT) if script.is_relative_to(ROOT) else script
    return " ".join([str(shown), *sys.argv[1:]])


def from_lane(run, generator):
    offsets = plant.mismatch(SEED)
    with tempfile.TemporaryDirectory() as work:
        for corner in ("tt", "slow", "fast"):
            folder = run / corner
            header, cells = folder / "header.spice", folder / "cells.spice"
            params = figures((folder / "lane.log").read_text(), corner)
            shape = pulse(header, cells, "twinax10m", Path(work) / corner)
            source = f"lane bench, {corner}, schematic"
            write(corner, params, shape, source, offsets=offsets.tolist(), cable="twinax10m", generator=generator)
            if corner == "tt":
                failing = offsets.copy()
                failing[0, 3] = CAL_FAIL_OFFSET
                write("calfail", params, shape, source, offsets=failing.tolist(), cable="twinax10m", generator=generator)
                write("beyond", params, pulse(header, cells, "twinax21m", Path(work) / "beyond"), source,
                      offsets=offsets.tolist(), cable="twinax21m", generator=generator)


def from_tt(header, cells, generator):
    described = json.loads((Path(__file__).parent / "logic_tt.json").read_text())
    params = plant.from_case(described).params
    source = f"{described['source']}, from logic_tt.json"
    with tempfile.TemporaryDirectory() as work:
        for name, cable, sweeps in (("short", "twinax3m", WIDE), ("20db", "twinax14m", channel.SWEEPS),
                                    ("50db", "twinax35m", channel.SWEEPS)):
            shape = pulse(header, cells, cable, Path(work) / name, sweeps)
            write(name, params, shape, source, described["seed"], offsets=described["offsets"], cable=cable,
                  generator=generator)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, nargs="?", help="folder with a tt, slow and fast folder of the lane bench")
    parser.add_argument("--header", type=Path, help="tt corner header, for the short, 20db and 50db cases")
    parser.add_argument("--cells", type=Path, default=RX_PAD,
                        help="netlist with rx_pad, for the short, 20db and 50db cases")
    arguments = parser.parse_args()
    if (arguments.run is None) == (arguments.header is None):
        parser.error("give either a lane bench run or --header")
    generator = {"script": "tests/cases/logic_cases.py", "command": command()}
    if arguments.run is not None:
        from_lane(arguments.run, generator)
    else:
        from_tt(arguments.header, arguments.cells, generator)


if __name__ == "__main__":
    main()
