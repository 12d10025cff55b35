import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

import cores

# Lines of an ngspice log that make its results worthless
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|doAnalyses: .*|is not a valid .* line", re.I | re.M)
MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I | re.M)
# The start-up transient (optran) found no operating point
START_FAILED = re.compile(r"Transient op failed", re.I)


class SimulationError(RuntimeError):
    pass


class StartError(SimulationError):
    """ngspice found no operating point in its start-up transient; cpu holds the CPU seconds the run spent."""

    def __init__(self, message, cpu):
        super().__init__(message)
        self.cpu = cpu


def run(name, body, folder, includes, minutes=110):
    """Runs one deck in folder and returns (log text, CPU seconds). Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    lines = [f"* {name}"] + [f'.include "{Path(path).resolve()}"' for path in includes] + [body.strip(), ".end", ""]
    deck.write_text("\n".join(lines))
    # wait4 gives this run's own CPU time, which stays right when several runs go at once
    with open(folder / f"{name}.log", "w") as output:
        # It starts only once the machine has a core to spare (benches/cores.py).
        with cores.admitted():
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        expired = threading.Event()
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        _, status, usage = os.wait4(process.pid, 0)
        timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice ran past {minutes} minutes")
    returncode = process.returncode
    log = (folder / f"{name}.log").read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    fatal = FATAL.findall(log) and [line for line in log.splitlines() if FATAL.search(line)]
    if (returncode != 0 or fatal) and START_FAILED.search(log):
        raise StartError(f"{name}: no operating point from the start-up transient; see {folder / (name + '.log')}", cpu)
    if returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {returncode}): {(fatal or ['no message'])[0][:200]}; see {folder / (name + '.log')}")
    if failed := MEASURE_FAILED.findall(log):
        raise SimulationError(f"{name}: measure {failed[0]} failed; see {folder / (name + '.log')}")
    return log, cpu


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
