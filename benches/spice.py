import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

# Lines of an ngspice log that make its results worthless
FATAL = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|Timestep too small|no such command|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"unknown subckt|doAnalyses: .*|is not a valid .* line", re.I | re.M)
MEASURE_FAILED = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*failed!", re.I | re.M)
# signoff heads each bench's copy of the cells with the bench's name, the only line in which the copies differ
BENCH_TITLE = re.compile(rb"\A\* The cells of bench \S+\n")
WRITTEN = re.compile(r"^\s*(?:wrdata|write)\s+([^\s/]+)", re.I | re.M)
POLL_S = 0.5


class SimulationError(RuntimeError):
    pass


def run(name, body, folder, includes, minutes=110):
    """Runs one deck in folder and returns (log text, CPU seconds). Any ngspice error raises SimulationError."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    lines = [f"* {name}"] + [f'.include "{Path(path).resolve()}"' for path in includes] + [body.strip(), ".end", ""]
    deck.write_text("\n".join(lines))
    # wait4 gives this run's own CPU time, which stays right when several runs go at once
    with open(folder / f"{name}.log", "w") as output:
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
    if returncode != 0 or fatal:
        raise SimulationError(f"{name}: ngspice failed (exit {returncode}): {(fatal or ['no message'])[0][:200]}; see {folder / (name + '.log')}")
    if failed := MEASURE_FAILED.findall(log):
        raise SimulationError(f"{name}: measure {failed[0]} failed; see {folder / (name + '.log')}")
    return log, cpu


def deck_key(name, body, includes):
    """SHA-256 of a deck's title and body and of the bytes of every file it includes, in order."""
    digest = hashlib.sha256()
    parts = [f"* {name}\n{body.strip()}".encode()]
    for path in includes:
        try:
            parts.append(BENCH_TITLE.sub(b"", Path(path).read_bytes()))
        except OSError as error:
            raise SimulationError(f"{name}: can't read the include {path}: {error.strerror}") from None
    for part in parts:
        digest.update(len(part).to_bytes(8, "big") + part)
    return digest.hexdigest()


def shared_run(name, body, folder, includes, shared, minutes=110):
    """run() for a deck that another bench of the same signoff run may hold too. The first to claim the deck's key in
    shared simulates it and publishes its outputs there, and the others wait and copy them. Returns (log text, CPU
    seconds, and the folder the outputs came from, or None where the deck ran here)."""
    folder, shared = Path(folder), Path(shared)
    folder.mkdir(parents=True, exist_ok=True)
    shared.mkdir(parents=True, exist_ok=True)
    key = deck_key(name, body, includes)
    done = shared / key
    try:
        (shared / f"{key}.claim").mkdir()
    except FileExistsError:
        return reuse(name, done, folder, minutes)

    origin = str(folder.resolve())
    try:
        log, cpu = run(name, body, folder, includes, minutes)
    except BaseException as error:
        publish(done, folder, {"origin": origin, "error": str(error) or type(error).__name__}, [])
        raise
    files = [f"{name}.sp", f"{name}.log", *WRITTEN.findall(body)]
    publish(done, folder, {"origin": origin, "cpu": cpu}, [file for file in dict.fromkeys(files) if (folder / file).is_file()])
    return log, cpu, None


def publish(done, folder, outcome, files):
    """Stages a finished run beside done and renames it into place, so that a waiter sees all of it or nothing."""
    staging = Path(tempfile.mkdtemp(prefix=f"{done.name}.staging", dir=done.parent))
    for file in files:
        shutil.copy2(folder / file, staging / file)
    (staging / "outcome.json").write_text(json.dumps(outcome | {"files": files}))
    staging.rename(done)


def reuse(name, done, folder, minutes):
    deadline = time.monotonic() + minutes * 60
    while not done.is_dir():
        if time.monotonic() > deadline:
            raise SimulationError(f"{name}: another bench claimed the same deck in {done.parent} and did not finish it "
                                  f"within {minutes} minutes")
        time.sleep(min(POLL_S, max(deadline - time.monotonic(), 0.01)))
    outcome = json.loads((done / "outcome.json").read_text())
    if "error" in outcome:
        raise SimulationError(f"{name}: the same deck failed in {outcome['origin']}: {outcome['error']}")
    for file in outcome["files"]:
        shutil.copy2(done / file, folder / file)
    return (folder / f"{name}.log").read_text(errors="replace"), 0.0, outcome["origin"]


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
