#!/usr/bin/env python3
"""rx_dig through the stock OpenROAD flow on ihp-sg13g2, then timed at slow and fast.

The flow bench: runs $FLOW_HOME's Makefile with flow/config.mk in a run folder, times the
routed layout once for each library corner with that corner alone loaded (flow/timing.tcl),
counts the detailed router's violations, and prints

    setup_slack_ns = worst setup or recovery slack over slow and fast, the alpha data checks included
    hold_slack_ns = worst hold or removal slack over slow and fast
    alpha_arrival_spread_ns = latest less earliest arrival of the three alpha lines, with credit for the
        clock tree that two paths share, worst of slow and fast
    route_violations = violations left by the detailed router
    cells, area_um2 = the routed logic's standard cells (fill aside) and their area

Any step that fails, or a report that is missing or can't be read, ends the run with exit 1.
"""
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "ihp-sg13g2"
DESIGN = "rx_dig"
# The library corners that the flow repairs against, and that the figures are timed at.
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def route_violations(report, log):
    """Violations left by the detailed router: the entries of its final DRC report, which must
    agree with the last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, re.M))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != entries:
        raise FlowError(f"the router's log ends at {counts[-1]} violations and its report lists {entries}")
    return entries


def corner_figures(text, corner):
    """Setup slack, hold slack (ns) and unannotated nets from flow/timing.tcl's output at one corner."""
    found = {}
    for name, value in re.findall(rf"^figure {corner} (\w+) (\S+)$", text, re.M):
        if name in found:
            raise FlowError(f"{corner}: {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"{corner}: {name} is not a number: {value!r}") from None
    missing = {"setup_slack_ns", "hold_slack_ns", "unannotated_nets"} - set(found)
    if missing:
        raise FlowError(f"{corner}: the timer printed no {', '.join(sorted(missing))}")
    return found["setup_slack_ns"], found["hold_slack_ns"], int(found["unannotated_nets"])


def design_size(report):
    """Standard cells (fill aside) and their area in um2, from the flow's 6_report.json."""
    try:
        metrics = json.loads(report)
        return int(metrics["finish__design__instance__count"]), float(metrics["finish__design__instance__area"])
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"the flow's final report gives no cell count or area: {error}") from None


def alpha_spread(text, corner):
    """Latest less earliest arrival (ns) over the three alpha lines at one corner, the widest of
    flow/timing.tcl's 'skew' lines (the widest skew into each line, from its data checks)."""
    found = {}
    for line in re.findall(rf"^skew {corner} .*$", text, re.M):
        match = re.fullmatch(rf"skew {corner} alpha\[([0-2])\] (\S+)", line)
        if not match:
            raise FlowError(f"{corner}: a skew line can't be read: {line!r}")
        index = int(match[1])
        if index in found:
            raise FlowError(f"{corner}: alpha[{index}]'s skew printed twice")
        try:
            skew = float(match[2])
        except ValueError:
            raise FlowError(f"{corner}: alpha[{index}]'s skew is not a number: {line!r}") from None
        if not math.isfinite(skew) or skew < 0:
            raise FlowError(f"{corner}: alpha[{index}]'s skew of {skew} ns can't be")
        found[index] = skew
    if sorted(found) != [0, 1, 2]:
        raise FlowError(f"{corner}: the timer gave the skew into alpha lines {sorted(found)}, not 0 to 2")
    return max(found.values())


def worst(corners):
    """Worst setup slack, hold slack and alpha spread over the corners, from {corner: (setup, hold, spread)}."""
    if not corners:
        raise FlowError("no corner was timed")
    return (min(setup for setup, _, _ in corners.values()), min(hold for _, hold, _ in corners.values()),
            max(spread for _, _, spread in corners.values()))


def run(command, log, env, cwd):
    with open(log, "w") as handle:
        done = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace")[-3000:]
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... failed (exit {done.returncode}), see {log}:\n{tail}")


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "3")),
                        help="cores for the flow's own threads (default $FLOW_CORES or 3)")
    parser.add_argument("--timing-only", action="store_true",
                        help="time and count the routed result already in the run folder, without running the flow")
    args = parser.parse_args()
    folder = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name OpenROAD-flow-scripts' flow folder")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    work = folder / "orfs"
    env = dict(os.environ, TMPDIR="/tmp")
    if not args.timing_only:
        if work.exists():
            shutil.rmtree(work)
        work.mkdir()
        make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                f"PROJECT={ROOT}", f"WORK_HOME={work}", f"NUM_CORES={args.cores}"]
        run(make, folder / "make.log", env, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, reports / "5_route_drc.rpt", logs / "5_2_route.log", logs / "6_report.json"):
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    violations = route_violations((reports / "5_route_drc.rpt").read_text(), (logs / "5_2_route.log").read_text())
    cells, area = design_size((logs / "6_report.json").read_text())

    platform = Path(flow_home) / "platforms" / PLATFORM / "lib"
    figures = {}
    for corner, library in LIBRARIES.items():
        timing_env = dict(env, FLOW_ODB=str(odb), FLOW_SPEF=str(spef), FLOW_SDC=str(ROOT / "flow" / "rx_dig.sdc"),
                          FLOW_LIB=str(platform / library), FLOW_CORNER=corner)
        log = folder / f"timing_{corner}.log"
        run(["openroad", "-no_init", "-exit", str(ROOT / "flow" / "timing.tcl")], log, timing_env, folder)
        text = log.read_text()
        setup, hold, unannotated = corner_figures(text, corner)
        if unannotated:
            raise FlowError(f"{corner}: {unannotated} nets with loads have no extracted parasitics, see {log}")
        alpha = alpha_spread(text, corner)
        figures[corner] = setup, hold, alpha
        print(f"# {corner}: setup {setup:.4f} ns, hold {hold:.4f} ns, alpha arrival spread {alpha:.4f} ns", flush=True)

    setup, hold, alpha = worst(figures)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"alpha_arrival_spread_ns = {alpha:.4f}")
    print(f"route_violations = {violations}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
