import re
import resource
import subprocess
from pathlib import Path

import numpy as np

# Lines of an ngspice log that make its results worthless
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|doAnalyses: .*|is not a valid .* line", re.I | re.M)
MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(name, body, folder, includes, minutes=60):
    """Runs one deck in folder and returns (log text, CPU seconds). Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    lines = [f"* {name}"] + [f'.include "{Path(path).resolve()}"' for path in includes] + [body.strip(), ".end", ""]
    deck.write_text("\n".join(lines))
    start = cpu_seconds()
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = FATAL.findall(log) and [line for line in log.splitlines() if FATAL.search(line)]
    if done.returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {done.returncode}): {(fatal or ['no message'])[0][:200]}; see {folder / (name + '.log')}")
    if failed := MEASURE_FAILED.findall(log):
        raise SimulationError(f"{name}: measure {failed[0]} failed; see {folder / (name + '.log')}")
    return log, cpu_seconds() - start


def measures(log):
    """{name: value} of the lines 'name = number' in an ngspice log."""
    found = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        found[name.lower()] = float(value)
    return found


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by the names asked for."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    with path.open() as handle:
        header = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise SimulationError(f"{path} has no data or a garbled header")
    columns = {word.lower(): data[:, at] for at, word in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise SimulationError(f"{path} lacks the vectors {', '.join(missing)}")
    return {name: columns[name.lower()] for name in names}
