"""Admission of the benches' heavy runs (ngspice, the cocotb simulations) on a machine that other runs share.

signoff hands one core to each bench run, yet the lane, model and logic benches each start several simulations
at once. Beside the deck benches that signoff starts itself, that put up to 40 runnable tasks on 8 cores, and
every simulation ran about 1.7 times its own CPU time: a lane run's CPU s a UI rose from 4.3 on a quiet machine to
7.3 in CI. So a run here starts only while the machine has a core to spare: while the tasks runnable on it, the
fourth field of /proc/loadavg, number fewer than its cores. The count takes in every process and thread, whoever
started it. One lock file serialises the starts, and each start holds it a moment longer, until its process has
joined the count.

The count is read a few times and its middle value taken, since a single reading catches a run between two steps.
A count that can't be read is an error, never a free core.

The lane bench's runs are the longest chain of a sign-off run, so they may start while up to SPARE more tasks than
cores are runnable (the lane bench sets it), and the other benches' runs wait for a core below the count.
"""
import contextlib
import fcntl
import os
import re
import statistics
import time
from pathlib import Path

LOADAVG = Path("/proc/loadavg")
LOCK = Path(os.environ.get("TMPDIR", "/tmp")) / "gompae-cores.lock"
READINGS = 5  # readings of the count a decision, READING_GAP apart
READING_GAP = 0.02  # s
POLL = 0.5  # s between decisions while the machine is full
SETTLE = 0.3  # s that a start holds the lock after its process was started
SPARE = 0  # runnable tasks beyond the cores that this process's starts may add to
FIELD = re.compile(r"^\s*\S+\s+\S+\s+\S+\s+(\d+)/(\d+)\s+\d+\s*$")


class CoresError(RuntimeError):
    """The machine's runnable count could not be read."""


def runnable(text):
    """Tasks runnable now, from the text of /proc/loadavg ('0.50 0.40 0.30 3/412 12345' gives 3)."""
    found = FIELD.match(text)
    if not found:
        raise CoresError(f"/proc/loadavg reads {text.strip()!r}, with no runnable/total field")
    running, total = int(found[1]), int(found[2])
    if running < 1 or running > total:
        raise CoresError(f"/proc/loadavg counts {running} runnable of {total} tasks")
    return running


def busy(read=None, readings=READINGS, gap=READING_GAP):
    """Runnable tasks other than the one reading, the middle of several readings."""
    read = read or (lambda: LOADAVG.read_text())
    counts = []
    for at in range(readings):
        try:
            text = read()
        except OSError as error:
            raise CoresError(f"{LOADAVG} can't be read: {error}") from None
        counts.append(runnable(text) - 1)  # the reader itself is running while it reads
        if at + 1 < readings:
            time.sleep(gap)
    return int(statistics.median_low(counts))


def cores():
    """The cores that runs may fill: GOMPAE_CORES where it is set, else those this process may use."""
    given = os.environ.get("GOMPAE_CORES")
    if given is None:
        return len(os.sched_getaffinity(0))
    if not given.isdigit() or int(given) < 1:
        raise CoresError(f"GOMPAE_CORES is {given!r}, not a count of cores")
    return int(given)


def free(count, threads=1, spare=0):
    """True when a run of threads more leaves no more runnable tasks than cores and spare; a run always fits an idle
    machine."""
    if spare < 0:
        raise CoresError(f"a spare of {spare} tasks is no count")
    return count == 0 or count + threads <= cores() + spare


@contextlib.contextmanager
def admitted(threads=1, read=None, lock=LOCK, poll=POLL, settle=SETTLE):
    """Waits until the machine has threads cores to spare, then lets the caller start its process in the body.
    The lock is held through the body and settle seconds after it."""
    lock = Path(lock)
    while True:
        with open(lock, "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            if free(busy(read), threads, SPARE):
                try:
                    yield
                finally:
                    time.sleep(settle)
                return
        time.sleep(poll)
