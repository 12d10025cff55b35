#!/usr/bin/env python3
"""Writes the logic bench's case files (tests/cases/logic_*.json) from the lane bench's logs of one run.

Generated cases are committed with this script. Each corner's block figures are read from its lane.log,
and the channel pulse comes from an ngspice AC run with that corner's header and cells, as the lane
bench makes it. Usage: logic_cases.py RUN, where RUN/CORNER holds lane.log, header.spice and cells.spice."""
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
SEED = 7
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


def pulse(folder, cable, work):
    response = channel.frequency_response(folder / "header.spice", [folder / "cells.spice", *CABLES], work, cable=cable)
    return channel.pulse_response(*response, UI, EDGE)


def write(name, params, shape, source, **extra):
    phase, alpha, tap, _ = search.choose(shape, params)
    sample_time = phase + params.aperture
    main = plant.fold(shape.filtered(params.tau_main, params.track_main), sample_time)
    bank = plant.fold(shape.filtered(params.tau_bank, params.track_bank), sample_time)
    described = plant.case(params, main, bank, SEED, source=source,
                           choice={"alpha": int(alpha), "tap": int(tap), "phase_ps": 1e12 * phase}, **extra)
    (Path(__file__).parent / f"logic_{name}.json").write_text(json.dumps(described, indent=1) + "\n")
    print(f"logic_{name}: alpha {alpha}, tap {tap}, phase {phase * 1e12:.1f} ps")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="folder with a tt, slow and fast folder of the lane bench")
    run = parser.parse_args().run
    offsets = plant.mismatch(SEED)
    with tempfile.TemporaryDirectory() as work:
        for corner in ("tt", "slow", "fast"):
            folder = run / corner
            params = figures((folder / "lane.log").read_text(), corner)
            shape = pulse(folder, "twinax10m", Path(work) / corner)
            source = f"lane bench, {corner}, schematic"
            write(corner, params, shape, source, offsets=offsets.tolist(), cable="twinax10m")
            if corner == "tt":
                failing = offsets.copy()
                failing[0, 3] = CAL_FAIL_OFFSET
                write("calfail", params, shape, source, offsets=failing.tolist(), cable="twinax10m")
                write("beyond", params, pulse(folder, "twinax21m", Path(work) / "beyond"), source,
                      offsets=offsets.tolist(), cable="twinax21m")


if __name__ == "__main__":
    main()
