#!/usr/bin/env python3
"""Writes the logic bench's case files (tests/cases/logic_*.json). Generated cases are committed with this script.

Usage: logic_cases.py RUN writes tt, slow, fast, calfail and beyond from one lane bench run, where RUN/CORNER holds
lane.log, header.spice and cells.spice. Each corner's block figures are read from its lane.log, and the channel pulse
comes from an ngspice AC run with that corner's header and cells, as the lane bench makes it.

Usage: logic_cases.py --header HEADER [--cells CELLS] [--only NAME ...] writes short (twinax3m), short5m (twinax5m),
20db (twinax14m) and 50db (twinax35m), or the ones named, with no lane bench run. The block figures, offsets and seed
are those already in logic_tt.json, and the channel pulse comes from an AC run with HEADER, a tt corner header, and
CELLS, a netlist holding rx_pad (its schematic by default). The committed cable cases were made with the header of
`signoff sim signoff/gompae.toml channel --corner tt`, which is its run.sp up to the line `.include cells.spice`, and
with SPICE_USERINIT_DIR set to the spice folder of that run so that ngspice loads the kit's OSDI models.

Usage: logic_cases.py --phases RUNS [--cells CELLS] adds the folded cursors at 64 phases a UI to every committed case
and changes no other field. RUNS/CORNER is the --out folder of `signoff sim signoff/gompae.toml channel --corner
CORNER` for each corner the cases name. Each case's pulse is made again from that corner's header with CELLS, and the
script stops if the cursors at the case's chosen sample time miss its stored main or bank by more than 0.1 mV.

Every case carries main_phases and bank_phases, [grid phase, residue] in V, whose grid index 32 is the chosen sample
time and index 0 half a UI earlier, at phase_origin_s."""
import argparse
import ast
import json
import os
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
# twinax3m still passes 9 % of its peak at 6 GHz and twinax5m 2 %, so their sweep goes on to 15 GHz, where both are
# under 1 %.
WIDE = channel.SWEEPS + (("lin", 901, 6e9, 15e9),)
WIDE_CABLES = ("twinax3m", "twinax5m")
CABLE_CASES = (("short", "twinax3m"), ("short5m", "twinax5m"), ("20db", "twinax14m"), ("50db", "twinax35m"))
TABLES = ("main_phases", "bank_phases")
REPRODUCE = 0.1e-3  # V, stored cursors against those made again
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


def pulse(header, cells, cable, work):
    sweeps = WIDE if cable in WIDE_CABLES else channel.SWEEPS
    response = channel.frequency_response(header, [cells, *CABLES], work, sweeps=sweeps, cable=cable)
    return channel.pulse_response(*response, UI, EDGE)


def dumped(described):
    """The case as JSON, one value a line as before, but one grid phase a line in the phase tables."""
    rest = {name: value for name, value in described.items() if name not in TABLES}
    text = json.dumps(rest, indent=1)
    tables = [name for name in TABLES if name in described]
    if tables:
        blocks = [f' "{name}": [\n' + ",\n".join("  " + json.dumps(row, separators=(",", ":"))
                                                  for row in described[name]) + "\n ]" for name in tables]
        text = text[:-len("\n}")] + ",\n" + ",\n".join(blocks) + "\n}"
    return text + "\n"


def write(name, params, shape, source, seed=SEED, **extra):
    phase, alpha, tap, _ = search.choose(shape, params)
    sample_time = phase + params.aperture
    main = plant.fold(shape.filtered(params.tau_main, params.track_main), sample_time)
    bank = plant.fold(shape.filtered(params.tau_bank, params.track_bank), sample_time)
    main_phases, bank_phases = plant.phase_tables(shape, params, sample_time)
    described = plant.case(params, main, bank, seed, source=source,
                           choice={"alpha": int(alpha), "tap": int(tap), "phase_ps": 1e12 * phase},
                           main_phases=main_phases, bank_phases=bank_phases,
                           phase_origin_s=sample_time - params.ui / 2, **extra)
    (Path(__file__).parent / f"logic_{name}.json").write_text(dumped(described))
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


def from_tt(header, cells, generator, names):
    described = json.loads((Path(__file__).parent / "logic_tt.json").read_text())
    params = plant.from_case(described).params
    source = f"{described['source']}, from logic_tt.json"
    with tempfile.TemporaryDirectory() as work:
        for name, cable in CABLE_CASES:
            if name in names:
                shape = pulse(header, cells, cable, Path(work) / name)
                write(name, params, shape, source, described["seed"], offsets=described["offsets"], cable=cable,
                      generator=generator)


def corner_header(runs, corner, work):
    """The header of a signoff channel run at one corner, and the folder of its ngspice start-up file."""
    deck = runs / corner / "spec" / "channel" / corner / "run.sp"
    init = runs / corner / "spice"
    if not deck.is_file() or not (init / ".spiceinit").is_file():
        raise SystemExit(f"no channel run at {corner} in {runs / corner}")
    lines = deck.read_text().splitlines()
    if ".include cells.spice" not in lines:
        raise SystemExit(f"{deck} has no line '.include cells.spice'")
    header = work / f"{corner}_header.spice"
    header.write_text("\n".join(lines[:lines.index(".include cells.spice")]) + "\n")
    return header, init


def add_phases(runs, cells, generator):
    failures = []
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        for path in sorted(Path(__file__).parent.glob("logic_*.json")):
            described = json.loads(path.read_text())
            params = plant.from_case(described).params
            header, init = corner_header(runs, params.corner, work)
            os.environ["SPICE_USERINIT_DIR"] = str(init)
            shape = pulse(header, cells, described["cable"], work / path.stem)
            sample_time = 1e-12 * described["choice"]["phase_ps"] + params.aperture
            main_phases, bank_phases = plant.phase_tables(shape, params, sample_time)
            main_error = np.max(np.abs(main_phases[plant.CENTRE] - described["main"]))
            bank_error = np.max(np.abs(bank_phases[plant.CENTRE] - described["bank"]))
            print(f"{path.stem}: {params.corner}, {described['cable']}, stored cursors missed by "
                  f"{main_error * 1e6:.3f} uV on the main hold and {bank_error * 1e6:.3f} uV on the bank")
            if max(main_error, bank_error) > REPRODUCE:
                failures.append(path.stem)
                continue
            made = plant.case(params, described["main"], described["bank"], described["seed"],
                              main_phases=main_phases, bank_phases=bank_phases,
                              phase_origin_s=sample_time - params.ui / 2)
            described.update({name: made[name] for name in (*TABLES, "phase_origin_s")})
            described["phase_generator"] = generator
            path.write_text(dumped(described))
    if failures:
        raise SystemExit(f"made again, the cursors of {', '.join(failures)} miss the stored ones by more than "
                         f"{REPRODUCE * 1e3} mV, so those cases were left as they were")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, nargs="?", help="folder with a tt, slow and fast folder of the lane bench")
    parser.add_argument("--header", type=Path, help="tt corner header, for the cable cases")
    parser.add_argument("--only", nargs="+", choices=[name for name, _ in CABLE_CASES],
                        help="cable cases to write, every one by default")
    parser.add_argument("--phases", type=Path, help="folder of signoff channel runs by corner, to add phase tables")
    parser.add_argument("--cells", type=Path, default=RX_PAD,
                        help="netlist with rx_pad, for the cable cases and the phase tables")
    arguments = parser.parse_args()
    if sum(item is not None for item in (arguments.run, arguments.header, arguments.phases)) != 1:
        parser.error("give one of a lane bench run, --header or --phases")
    if arguments.only and arguments.header is None:
        parser.error("--only goes with --header")
    generator = {"script": "tests/cases/logic_cases.py", "command": command()}
    if arguments.run is not None:
        from_lane(arguments.run, generator)
    elif arguments.header is not None:
        from_tt(arguments.header, arguments.cells, generator, arguments.only or [name for name, _ in CABLE_CASES])
    else:
        add_phases(arguments.phases, arguments.cells, generator)


if __name__ == "__main__":
    main()
