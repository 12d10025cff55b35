import csv
import sys
from pathlib import Path

import numpy as np

from cocotb.triggers import FallingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# REGISTER MAP
# As in the table at the top of rtl/rx_regs.sv.
CONTROL = 0x00
STATUS = 0x01
ALPHA = 0x02
TAP = 0x03
LEVEL = 0x04
TAP_STEP = 0x05
ALPHA_STEP = 0x06
SETTLE_WORDS = 0x07
PRBS_ERRORS = 0x08
PRBS_WORDS = 0x09
TRIM = 0x10
COMPARATORS = 14

HOLD = 0b010
MANUAL_TRIM = 0b100
START = 0b001

SCAN_SCORE = 0x0A
PHASE = 0x0B
FREQ = 0x0C
OFFSET = 0x0D

FLAGS = ("cal_fail", "cal_timeout", "adapt_timeout", "check_timeout", "locked", "lock_lost",
         "cdr_timeout")  # flag bit 0 first
FAULTS = 0b1101111
LOCKED = 0b0010000
INVERT = 0b1000

AFTER_LOCK = 512  # words checked after lock before a run ends
TRAININGS = 4     # the first and three restarts after a loss of lock

LONGEST = 16 + 4096 + 65536 + 40960 + 4096 + AFTER_LOCK + 256  # every time-out in turn, and the reads


class BenchError(RuntimeError):
    """The bench could not run a case to its end."""


def pack(codes):
    """A 24-bit word of eight codes, code 0 in bits 2:0."""
    if len(codes) != 8 or not all(0 <= int(code) < 8 for code in codes):
        raise BenchError(f"expected eight codes from 0 to 7, got {codes}")
    return sum(int(code) << 3 * k for k, code in enumerate(codes))


def signed3(value):
    return value - 8 if value & 4 else value


def signed(value, bits):
    """A two's complement field of the given width as an int."""
    return value - (1 << bits) if value >> bits - 1 & 1 else value


def decode(code):
    """Signed steps of a 5-bit sign-magnitude trim code, negative when the sign bit is set."""
    return -(code & 15) if code & 16 else code & 15


def trim_lines(codes):
    """The 112 ta and tb lines, line 0 first, of fourteen sign-magnitude codes."""
    lines = []
    for code in codes:
        magnitude = code & 15
        ta, tb = (0, magnitude) if code & 16 else (magnitude, 0)
        lines += [ta >> bit & 1 for bit in range(4)] + [tb >> bit & 1 for bit in range(4)]
    return lines


class Bench:
    """rx_dig in logic_bench, fed a word at a time by the model's front end or by given codes.

    Every step waits for clk150 to fall, reads the logic's outputs, which settled on the rising edge
    before, and sets the codes that go out on d300 over the next two clk300 cycles."""

    def __init__(self, dut, front=None, trace=None):
        self.dut = dut
        self.front = front
        self.words = 0
        self.lines = 0
        self.trace_path = trace
        self.trace = None
        self.rows = []
        self.history = None  # (word, trim lines, flags, cal) of every word once set to a list
        self.states = None   # (word, sequencer state) of every word once set to a list
        self.lock_words = None

    async def reset(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.reg_wr.value = 0
        dut.reg_addr.value = 0
        dut.reg_wdata.value = 0
        dut.next_word.value = 0
        await Timer(20, unit="ns")
        dut.rst_n.value = 1
        self.words = 0
        self.lock_words = None
        await self.step([0] * 8)

    async def step(self, codes=None, mirror=False):
        """One word: the given codes, else the front end's, mirrored (7 - code) with mirror as a swapped pair gives."""
        dut = self.dut
        await FallingEdge(dut.clk150)
        if codes is None:
            if self.front is None:
                raise BenchError("no front end and no codes to send")
            # The margin scan moves trims in adaptation too, so the lines are read every word.
            self.lines = int(dut.trim.value)
            codes = self.front.word(int(dut.alpha.value), int(dut.cal.value), int(dut.sel.value), self.lines,
                                    phase=int(dut.pi.value))
            if mirror:
                codes = [7 - code for code in codes]
        dut.next_word.value = pack(codes)
        self.words += 1
        if self.history is not None:
            self.history.append((self.words, int(dut.trim.value), self.flags(), int(dut.cal.value)))
        if self.states is not None:
            self.states.append((self.words, int(dut.state.value)))
        if self.trace_path:
            above = int(dut.above.value)
            mean = (2 * bin(above).count("1") - 8) / 8
            theta = self.theta()
            self.rows.append((self.words, int(dut.alpha.value), signed3(int(dut.tap.value)), mean, int(dut.pi.value),
                              "" if theta is None else round(theta, 5), int(bool(self.flags() & LOCKED))))

    def theta(self):
        """Mean theta in UI of the last word's samples, or None when the front end did not sample at a phase."""
        thetas = getattr(self.front, "thetas", None)
        return None if thetas is None else float(np.mean(thetas))

    async def read(self, address, codes=None):
        """A register read over the port, one word."""
        self.dut.reg_addr.value = address
        await self.step(codes)
        return int(self.dut.reg_rdata.value)

    async def write(self, address, value, codes=None):
        """A register write over the port, one word."""
        dut = self.dut
        dut.reg_addr.value = address
        dut.reg_wdata.value = value
        dut.reg_wr.value = 1
        await self.step(codes)
        dut.reg_wr.value = 0

    def flags(self):
        return int(self.dut.flags.value)

    async def train(self, limit=LONGEST, after_lock=AFTER_LOCK):
        """Runs until a fault flag, or until after_lock words after lock (never with None), and returns the result.
        A lock that drops before then is waited for again. theta is the mean over the words after lock."""
        locked_at = None
        thetas = []
        while True:
            await self.step()
            flags = self.flags()
            if flags & FAULTS:
                break
            if not flags & LOCKED:
                locked_at = None
                thetas = []
            elif locked_at is None:
                locked_at = self.words
                if self.lock_words is None:
                    self.lock_words = self.words
            else:
                thetas.append(self.theta())
                if after_lock is not None and self.words - locked_at >= after_lock:
                    break
            # Every state has its own time-out, so a run this long means the sequencer hung.
            assert self.words <= limit, f"no flag after {self.words} words"
        theta = None if not thetas or None in thetas else float(np.mean(thetas))
        return await self.result(theta)

    async def result(self, theta=None):
        flags = self.flags()
        values = {name: await self.read(address) for name, address in
                  (("settle_words", SETTLE_WORDS), ("alpha", ALPHA), ("tap", TAP), ("prbs_errors", PRBS_ERRORS),
                   ("prbs_words", PRBS_WORDS), ("status", STATUS), ("scan_score", SCAN_SCORE), ("phase", PHASE),
                   ("freq", FREQ), ("offset", OFFSET))}
        codes = [await self.read(TRIM + index) for index in range(COMPARATORS)]
        await self.step()
        lines = int(self.dut.trim.value)
        if self.trace_path:
            with open(self.trace_path, "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["word", "alpha", "tap", "error_sign", "pi", "theta", "locked"])
                writer.writerows(self.rows)
        return {
            "flags": {name: flags >> bit & 1 for bit, name in enumerate(FLAGS)},
            "settle_words": values["settle_words"],
            "alpha": values["alpha"],
            "tap": signed3(values["tap"]),
            "trim_codes": codes,
            "trim_lines": [lines >> bit & 1 for bit in range(8 * COMPARATORS)],
            "words": self.words,
            "prbs_errors": values["prbs_errors"],
            "prbs_words": values["prbs_words"],
            "state": values["status"] >> 5 & 7,
            "relocks": values["status"] >> 13 & 3,
            "scan_score": values["scan_score"],
            "pi": values["phase"] & 63,
            "cdr_locked": values["phase"] >> 8 & 1,
            "freq": signed(values["freq"], 16),
            "phase_offset": signed(values["offset"], 5),
            "lock_words": self.lock_words,
            "theta": theta,
        }
