#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import spice  # noqa: E402
from model import channel, link, prbs, search  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
RUNS_AT_ONCE = 2

# The reference and the candidates: name, .options line, print and largest time step
REFERENCE = ("reference", ".options klu reltol=1e-4", "2p")
CANDIDATES = [
    ("step100p", ".options klu", "100p"),
    ("step20p", ".options klu", "20p"),
    ("step10p", ".options klu", "10p"),
    ("step5p", ".options klu", "5p"),
    ("step10p_reltol2e3", ".options klu reltol=2e-3", "10p"),
]
KINDS = ["pattern", "lane"]
LIMIT_V = {"pattern": 1e-3, "lane": 5e-3}

# PIECES
# A block-measurement piece holds the alpha run's isolated steps at code 4 and then seeded random levels; a lane
# piece sends the lane's first PRBS7 bits through the channel at the model's phase. Both are compared at every
# comparator edge from the one that reads the first level or bit to the end of the run.
PATTERN_STEPS = [0.0, 0.0, 0.2, 0.0, 0.0, 0.2, 0.0, 0.0]
PATTERN_RANDOM = 12
PATTERN_SEED = 7
LANE_BITS = 12
ALPHA_CODE = 4
# ckp to master opening from the lane bench's clock run (schematic); it only picks the comparator edge that reads each level
APERTURE = {"tt": 125e-12, "slow": 161e-12, "fast": 102e-12}


def pattern_levels():
    rng = np.random.default_rng(PATTERN_SEED)
    return PATTERN_STEPS + [float(level) for level in rng.uniform(-0.3, 0.3, PATTERN_RANDOM)]


class Settings:
    """Rewrites the .options and .tran lines of every deck that lane.py runs in this thread while it is in force.
    Pieces run side by side in threads, so spice.run is replaced once for all of them and each deck takes the
    settings of its own thread."""

    def __init__(self, options, step):
        self.options, self.step = options, step

    def rewrite(self, name, body):
        lines = []
        for line in body.splitlines():
            words = line.split()
            if words and words[0].lower() == ".options":
                line = self.options
            elif words and words[0].lower() == ".tran":
                line = f".tran {self.step} {words[2]}"
            lines.append(line)
        if self.options not in lines or not any(line.startswith(".tran ") for line in lines):
            raise spice.SimulationError(f"{name}: the deck has no .options or .tran line to set")
        return "\n".join(lines)

    def __enter__(self):
        with _INSTALLED["lock"]:
            if _INSTALLED["count"] == 0:
                _INSTALLED["original"] = spice.run
                spice.run = _run_with_settings
            _INSTALLED["count"] += 1
        self.previous = getattr(_ACTIVE, "settings", None)
        _ACTIVE.settings = self
        return self

    def __exit__(self, *exception):
        _ACTIVE.settings = self.previous
        with _INSTALLED["lock"]:
            _INSTALLED["count"] -= 1
            if _INSTALLED["count"] == 0:
                spice.run = _INSTALLED["original"]


_ACTIVE = threading.local()
_INSTALLED = {"lock": threading.Lock(), "count": 0, "original": None}


def _run_with_settings(name, body, folder, includes, **keywords):
    settings = getattr(_ACTIVE, "settings", None)
    if settings is not None:
        body = settings.rewrite(name, body)
    return _INSTALLED["original"](name, body, folder, includes, **keywords)


# MEASUREMENT

def worst_difference(reference, candidate):
    """Largest |candidate - reference| in V over the samples that the reference holds. A sample the
    reference holds and the candidate lacks is an error, since the two decks sample the same edges."""
    reference, candidate = np.asarray(reference, dtype=float), np.asarray(candidate, dtype=float)
    if reference.ndim != 1 or reference.shape != candidate.shape:
        raise ValueError("reference and candidate samples must be matching 1-D arrays")
    held = ~np.isnan(reference)
    if held.sum() < 4:
        raise ValueError(f"the reference holds only {held.sum()} samples")
    if np.isnan(candidate[held]).any():
        raise ValueError("the candidate lacks samples that the reference holds")
    return float(np.max(np.abs(candidate[held] - reference[held])))


def cpu_per_ui(cpu_s, start, stop):
    """CPU seconds a clocked UI, from the first phase edge to the end of the run."""
    if not (cpu_s > 0 and stop > start):
        raise ValueError(f"need positive CPU time and a run that ends after its phases start (cpu {cpu_s}, {start} to {stop})")
    return cpu_s * lane.UI / (stop - start)


# PIECES AT ONE CORNER

def lane_phase(corner):
    response = channel.frequency_response(corner.header, [corner.netlist, *lane.CIRCUITS[2:]], corner.folder / "channel")
    phase, _, _, _ = search.choose(channel.pulse_response(*response, lane.UI, lane.EDGE), link.Params())
    return phase


def piece(corner, kind, name, options, step, phase):
    """Shared-node samples, CPU seconds and CPU seconds a clocked UI of one piece under one setting."""
    aperture = APERTURE.get(corner.name, APERTURE["tt"])
    with Settings(options, step):
        if kind == "pattern":
            levels = pattern_levels()
            run = lane.pattern_run(corner, f"{kind}_{name}", levels, lane.Timing(aperture, None, None), alpha=[(0, ALPHA_CODE)])
            table, start = run.table, lane.FIRST_EDGE
            when = lane.FIRST_EDGE + aperture + 2 * lane.UI + lane.UI * np.arange(len(levels) + 1)
        else:
            table = lane.lane_run(corner, f"{kind}_{name}", prbs.prbs7(LANE_BITS), phase, lane.CLOCK_LEAD, ALPHA_CODE, [0] * 112)
            start = phase - lane.CLOCK_LEAD * lane.UI
            when = phase + aperture + lane.UI * np.arange(LANE_BITS + lane.TAIL - 1)
    cpu = corner.cpu[f"{kind}_{name}"]
    return {"kind": kind, "setting": name, "options": options, "step": step, "cpu_s": cpu,
            "cpu_s_per_ui": cpu_per_ui(cpu, start, table["time"][-1]),
            "samples": lane.shared_samples(table, corner.vdd, when).tolist()}


def reference_for(kind, lane_step):
    """The reference setting of a kind of piece. The lane piece's reference may take a longer step for time."""
    name, options, step = REFERENCE
    return (name, options, lane_step) if kind == "lane" else (name, options, step)


def run_corner(kinds, names, lane_step=REFERENCE[2], at_once=RUNS_AT_ONCE):
    corner = lane.Corner()
    phase = lane_phase(corner) if "lane" in kinds else None
    candidates = [setting for setting in CANDIDATES if setting[0] in names]
    # Lane pieces go first because they are the longest
    jobs = [(kind, *setting) for kind in sorted(kinds, key=lambda kind: kind != "lane")
            for setting in [reference_for(kind, lane_step)] + candidates]
    with concurrent.futures.ThreadPoolExecutor(max_workers=at_once) as pool:
        results = list(pool.map(lambda job: piece(corner, *job, phase), jobs))
    (corner.folder / "pieces.json").write_text(json.dumps(results))
    for row in comparison(results):
        kind, name, worst, cpu = row
        if worst is not None:
            print(f"{kind}_{name}_worst_mv = {worst * 1e3:.6g}")
        print(f"{kind}_{name}_cpu_s_per_ui = {cpu:.6g}")


def comparison(results):
    """(kind, setting, worst difference in V or None for the reference, CPU s a UI) for each piece."""
    rows = []
    for kind in KINDS:
        mine = [result for result in results if result["kind"] == kind]
        if not mine:
            continue
        references = [result for result in mine if result["setting"] == REFERENCE[0]]
        if len(references) != 1:
            raise ValueError(f"the {kind} pieces hold {len(references)} reference runs")
        for result in mine:
            worst = None if result is references[0] else worst_difference(references[0]["samples"], result["samples"])
            rows.append((kind, result["setting"], worst, result["cpu_s_per_ui"]))
    return rows


# ALL CORNERS THROUGH SIGNOFF

def run_all(folder, corners, kinds, names, lane_step=REFERENCE[2], at_once=RUNS_AT_ONCE):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    configuration = folder / "reference.toml"
    command = (f"python3 benches/reference.py corner --kinds {' '.join(kinds)} --settings {' '.join(names)} "
               f"--lane-reference-step {lane_step} --runs-at-once {at_once}")
    configuration.write_text(f'include = "signoff/gompae.toml"\nname = "gompae"\n\n[[bench]]\nname = "reference"\n'
                             f'command = "{command}"\n'
                             'cell = ["rx_pad", "rx_th", "rx_ladder", "rx_comp", "rx_enc", "rx_demux", "rx_clk"]\nminutes = 600\n')
    table = ["| Deck | Setting | Corner | Worst difference (mV) | Limit (mV) | CPU s a UI |", "|---|---|---|---|---|---|"]
    for corner in corners:
        done = subprocess.run(["signoff", "sim", str(configuration), "reference", "--corner", corner, "--out", str(folder / corner)],
                              cwd=ROOT, capture_output=True, text=True)
        (folder / f"{corner}.log").write_text(done.stdout + done.stderr)
        found = list((folder / corner).rglob("pieces.json"))
        if done.returncode != 0 or len(found) != 1:
            sys.exit(f"reference: the {corner} corner failed; see {folder / (corner + '.log')}")
        for kind, name, worst, cpu in comparison(json.loads(found[0].read_text())):
            shown = "-" if worst is None else f"{worst * 1e3:.2f}"
            table.append(f"| {kind} | {name} | {corner} | {shown} | {LIMIT_V[kind] * 1e3:g} | {cpu:.1f} |")
    (folder / "comparison.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["corner", "all"])
    parser.add_argument("--out", type=Path, default=ROOT / "build/reference")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    parser.add_argument("--kinds", nargs="+", choices=KINDS, default=KINDS)
    parser.add_argument("--settings", nargs="+", choices=[name for name, _, _ in CANDIDATES], default=[name for name, _, _ in CANDIDATES])
    parser.add_argument("--lane-reference-step", choices=["2p", "5p"], default=REFERENCE[2],
                        help="step of the lane piece's reference; 5p is within 0.02 mV of 2p on the block piece at tt")
    parser.add_argument("--runs-at-once", type=int, choices=range(1, 9), default=RUNS_AT_ONCE)
    arguments = parser.parse_args()
    try:
        if arguments.mode == "corner":
            run_corner(arguments.kinds, arguments.settings, arguments.lane_reference_step, arguments.runs_at_once)
        else:
            run_all(arguments.out, arguments.corners, arguments.kinds, arguments.settings,
                    arguments.lane_reference_step, arguments.runs_at_once)
    except (spice.SimulationError, channel.ResponseError, ValueError) as error:
        sys.exit(f"reference: {error}")


if __name__ == "__main__":
    main()
