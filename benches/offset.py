#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches")]

from sources import number  # noqa: E402

# CLOCKING
# One comparator cycle of 600 MHz. The bench's track switches hold each comparator's inputs from 80 ps
# before its clock rises until after it has decided, and decisions are read, and the next inputs and trims
# set, as tracking starts again, so each probe takes one cycle.
PERIOD = 1 / 600e6
EDGE = 40e-12
CLOCK_RISE = 420e-12
PULSE = 800e-12
HOLD_START = 340e-12
TRACK_START = 1360e-12
TSTEP = "10p"  # every threshold within 0.13 mV of a reltol 1e-4, 2 ps reference run (doc/solver_reference.md)
WARM_UP = 2  # cycles after the operating point whose decisions are not used
SETTLE = 1  # cycles after cal changes whose decisions are not used

# SEARCH
POSITIONS = tuple(range(1, 8))
TRIM_RANGE = 15
CAL_WINDOW = 6.4e-3  # V either side of zero input, where the thresholds of the two codes of a reversal lie
OPERATION_WINDOW = 12.8e-3  # V either side of (k-4) LSB; with RESOLUTION, seven probes
RESOLUTION = 0.2e-3  # V, the widest bracket a threshold search stops at
MAX_WIDENINGS = 2  # times a search window may move out by its own width before the search fails
DECIDED = 0.5  # of the supply, between a decision of 0 and of 1

# LOADS
CLOCK_WIRE = "33f"  # comparator clock line of one bank, as rx_fe
HOLD_WIRE = "6f"
TRIM_WIRE = "4f"
DECISION_LOAD = "6f"  # 4 fF of wire and an inv_1 gate of the encoder
CAL_WIRE = "12f"
VCM_SOURCE = 25  # ohm, the pad's centre tap behind its two 50 ohm legs

SETS = {"s": "rx_comp", "n": "rx_comp_nominal"}  # the mismatch sample and the same netlist without mismatch
DEVICE = re.compile(r"\bsg13_lv_[np]mos\b")


class OffsetError(RuntimeError):
    pass


# SEARCHES

class Threshold:
    """Bisection for the input at which a comparator's decision turns from 0 to 1, starting in the middle of
    its window. Where the last bracket still has an end whose decision was never seen, the threshold may lie
    beyond it, and the window moves out by its width and the search starts again. The threshold is the middle
    of the last bracket."""

    def __init__(self, low, high, resolution=RESOLUTION, widenings=MAX_WIDENINGS):
        if not high > low or not resolution > 0:
            raise ValueError(f"a threshold search needs low < high and a resolution above 0, not {low}, {high}, {resolution}")
        self.resolution, self.widenings, self.width = resolution, widenings, high - low
        self._start(low, high, {"low": False, "high": False})
        self.value = None

    def _start(self, low, high, seen):
        self.low, self.high, self.seen = low, high, seen
        self.probe = 0.5 * (low + high)

    @property
    def done(self):
        return self.value is not None

    def take(self, decision):
        if self.done:
            raise OffsetError("a finished threshold search took another decision")
        if decision:
            self.high, self.seen["high"] = self.probe, True
        else:
            self.low, self.seen["low"] = self.probe, True
        if self.high - self.low > self.resolution:
            self.probe = 0.5 * (self.low + self.high)
            return
        for side, shift in (("low", -1), ("high", 1)):
            if not self.seen[side]:
                if self.widenings == 0:
                    where = "below" if shift < 0 else "above"
                    raise OffsetError(f"the threshold lies {where} {1e3 * getattr(self, side):.2f} mV, the end of its search")
                # The end it leaves was decided the other way just inside, so it counts as seen.
                self.widenings -= 1
                edge = getattr(self, side)
                if shift < 0:
                    self._start(edge - self.width, edge, {"low": False, "high": True})
                else:
                    self._start(edge, edge + self.width, {"low": True, "high": False})
                return
        self.value = 0.5 * (self.low + self.high)


class Calibration:
    """The logic's trim walk of one comparator in calibration, then its choice between the two codes of the
    reversal. From code 0 the walk steps the way the decision at zero input pushes (a 1 means the threshold
    must rise, and tb raises it, which is a negative signed step) until the decision reverses or the code
    reaches 15. With the comparator's own noise the logic keeps the code whose decisions split more evenly,
    that is the code whose threshold in calibration lies nearer zero input, and the earlier code on a tie.
    So the thresholds of both codes are searched, and the residual is that of the kept code."""

    def __init__(self, window=CAL_WINDOW):
        self.window = window
        self.code = 0
        self.walk = []  # (code, decision) in the order walked
        self.searches = {}  # code: Threshold
        self.failed = False

    @property
    def done(self):
        return self.failed or len(self.searches) == 2 and all(search.done for search in self.searches.values())

    @property
    def input(self):
        search = self._search()
        return search.probe if search else 0.0

    def _search(self):
        for search in self.searches.values():
            if not search.done:
                return search
        return None

    def take(self, decision):
        search = self._search()
        if search:
            search.take(decision)
            following = self._search()
            if following:
                self.code = next(code for code, other in self.searches.items() if other is following)
            return
        if self.done:
            raise OffsetError("a finished calibration took another decision")
        self.walk.append((self.code, decision))
        if len(self.walk) > 1 and decision != self.walk[-2][1]:
            earlier = self.walk[-2][0]
            self.searches = {earlier: Threshold(-self.window, self.window), self.code: Threshold(-self.window, self.window)}
            self.code = earlier
            return
        if abs(self.code) == TRIM_RANGE:
            self.failed = True
            return
        rising = self.walk[0][1]
        self.code += -1 if rising else 1

    @property
    def thresholds(self):
        return {code: search.value for code, search in self.searches.items()}

    @property
    def kept(self):
        if self.failed:
            raise OffsetError(f"calibration reached trim code {self.code} with no reversal of the decision")
        (earlier, first), (later, second) = self.thresholds.items()
        return later if abs(second) < abs(first) else earlier

    @property
    def residual(self):
        return abs(self.thresholds[self.kept])

    @property
    def step(self):
        values = list(self.thresholds.values())
        return abs(values[1] - values[0])


# FIGURES

def worst(records):
    """The worst offset of one sample, {position: (calibration residual, threshold in operation less the ideal
    one)} in V: the larger of the residual and the magnitude of the difference, at the
    position where it is largest. Returns (offset, position, part)."""
    if not records:
        raise OffsetError("no comparator positions to judge")
    found = None
    for position, (residual, difference) in records.items():
        for part, value in (("calibration", abs(residual)), ("operation", abs(difference))):
            if value != value:
                raise OffsetError(f"position {position} has no {part} figure")
            if found is None or value > found[0]:
                found = (value, position, part)
    return found


# DECK

def nominal_copy(netlist_text):
    """The netlist's rx_comp as rx_comp_nominal, with the kit's mismatch switch off on each of its transistors.
    The kit cells of its output latch keep their mismatch, which moves no threshold."""
    lines = netlist_text.splitlines()
    start = [at for at, line in enumerate(lines) if re.match(r"(?i)\s*\.subckt\s+rx_comp\s", line)]
    if len(start) != 1:
        raise OffsetError(f"the netlist holds {len(start)} definitions of rx_comp, not one")
    end = next((at for at in range(start[0], len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[at])), None)
    if end is None:
        raise OffsetError("rx_comp in the netlist has no .ends")
    body = lines[start[0]:end + 1]
    body[0] = re.sub(r"(?i)\brx_comp\b", SETS["n"], body[0], count=1)
    body[-1] = f".ends {SETS['n']}"
    copied, devices = [], 0
    for line in body:
        if line.startswith("+") and copied:
            copied[-1] += " " + line[1:].strip()
        else:
            copied.append(line)
    for at, line in enumerate(copied):
        words = line.split(";")[0]
        if DEVICE.search(words) and not line.lstrip().startswith("*"):
            if re.search(r"(?i)\bmm_ok\s*=", words):
                raise OffsetError(f"rx_comp sets mm_ok itself: {line.strip()}")
            copied[at] = words.rstrip() + " mm_ok=0"
            devices += 1
    if devices == 0:
        raise OffsetError("rx_comp in the netlist has no sg13_lv transistors to take the mismatch off")
    return "\n".join(copied) + "\n"


def names(set_, position):
    tag = f"{set_}{position}"
    return {"tag": tag, "inp": f"vip_{tag}", "inn": f"vin_{tag}", "calp": f"vcp_{tag}", "caln": f"vcn_{tag}", "q": f"q_{tag}",
            "ta": [f"vta{bit}_{tag}" for bit in range(4)], "tb": [f"vtb{bit}_{tag}" for bit in range(4)]}


def trim_levels(code, vdd):
    """Levels of ta<3:0> and tb<3:0> for a signed step: a positive step on ta, a negative one on tb."""
    if not -TRIM_RANGE <= code <= TRIM_RANGE:
        raise OffsetError(f"trim code {code} is outside +-{TRIM_RANGE}")
    magnitude = abs(code)
    bits = [vdd * (magnitude >> bit & 1) for bit in range(4)]
    zeros = [0.0] * 4
    return (bits, zeros) if code > 0 else (zeros, bits)


def deck(header, netlist, nominal, vdd, cycles, positions=POSITIONS):
    vcm = vdd / 4
    lines = [f".include {header}", f".include {netlist}", f".include {nominal}", "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* REFERENCES",
             "vcm vcmsrc 0 {vdd/4}", f"rcm vcmsrc vcm {VCM_SOURCE}",
             "xladder vcm t<8> t<7> t<6> t<5> t<4> t<3> t<2> t<1> t<0> vdd vss rx_ladder", "",
             "* TEMPERATURE PROBE",
             "btemperature temperature 0 v = temper", "",
             "* CLOCKS",
             "* The comparator clock comes from rx_clk's final inverter, one for each set of seven.",
             f"vck cksrc 0 pulse({{vdd}} 0 {number(CLOCK_RISE - EDGE / 2)} {number(EDGE)} {number(EDGE)} {number(PULSE)} {number(PERIOD)})",
             "rck cksrc ckin 50",
             f"vtrk trksrc 0 pulse({{vdd}} 0 {number(HOLD_START)} {number(EDGE)} {number(EDGE)} "
             f"{number(TRACK_START - HOLD_START - EDGE)} {number(PERIOD)})",
             "rtrk trksrc trk 50",
             "vcal calsrc 0 dc {vdd}", "rcal calsrc cal 1k", f"cw_cal cal vss {CAL_WIRE}"]
    for set_ in SETS:
        lines += [f"xdrive_{set_} clk_{set_} ckin vdd vss rx_clk_inv24", f"cw_clk_{set_} clk_{set_} vss {CLOCK_WIRE}"]
    lines += ["", "* COMPARATORS",
              "* Each has its own held inputs, eight MIM units a side as a main hold, tracked through a 4u switch.",
              "* Its calibration inputs sit on its own taps, moved by a source in series only to read its threshold in calibration.",
              "* Both sets share the ladder, so its own mismatch moves a sample and its mismatch-free copy alike."]
    for set_, cell in SETS.items():
        for position in positions:
            net = names(set_, position)
            tag = net["tag"]
            lines += [f"{net['inp']} ip_{tag} 0 dc {number(vcm)}", f"{net['inn']} in_{tag} 0 dc {number(vcm)}",
                      f"rip_{tag} ip_{tag} tp_{tag} 50", f"rin_{tag} in_{tag} tn_{tag} 50",
                      f"xtp_{tag} hp_{tag} trk tp_{tag} vss sg13_lv_nmos w=4u l=0.13u ng=1",
                      f"xtn_{tag} hn_{tag} trk tn_{tag} vss sg13_lv_nmos w=4u l=0.13u ng=1",
                      f"xchp_{tag} hp_{tag} vss cap_cmim w=14.14u l=14.14u",
                      f"xchn_{tag} hn_{tag} vss cap_cmim w=14.14u l=14.14u",
                      f"cwp_{tag} hp_{tag} vss {HOLD_WIRE}", f"cwn_{tag} hn_{tag} vss {HOLD_WIRE}"]
            for side in ("ta", "tb"):
                for bit, source in enumerate(net[side]):
                    lines += [f"{source} {side}src{bit}_{tag} 0 dc 0", f"r{side}{bit}_{tag} {side}src{bit}_{tag} {side}{bit}_{tag} 1k",
                              f"cw{side}{bit}_{tag} {side}{bit}_{tag} vss {TRIM_WIRE}"]
            trims = " ".join(f"ta{bit}_{tag}" for bit in (3, 2, 1, 0)) + " " + " ".join(f"tb{bit}_{tag}" for bit in (3, 2, 1, 0))
            lines += [f"{net['calp']} cp_{tag} t<{position}> dc 0", f"{net['caln']} cn_{tag} t<{8 - position}> dc 0",
                      f"xc_{tag} hp_{tag} hn_{tag} t<{position}> t<{8 - position}> cp_{tag} cn_{tag} clk_{set_} cal {trims} "
                      f"{net['q']} qb_{tag} vdd vss {cell}",
                      f"cwq_{tag} {net['q']} vss {DECISION_LOAD}", f"cwqb_{tag} qb_{tag} vss {DECISION_LOAD}"]
    saved = " ".join(["v(temperature)"] + [f"v({names(set_, position)['q']})" for set_ in SETS for position in positions])
    lines += ["", f".save {saved}", f".tran {TSTEP} {number((cycles + 1) * PERIOD)}", ".end", ""]
    return "\n".join(["* offset"] + lines)


# NGSPICE IN PIPE MODE

FATAL = re.compile(r"(?im)^\s*(error\b|fatal\b).*|timestep too small.*|simulation\(s\) aborted.*|"
                   r"no such command.*|unable to open input file.*|too (few|many) parameters for subcircuit.*|"
                   r"could not find a valid modelname.*|unknown subckt.*|is not a valid .* line.*")
# Lines that a stopped and resumed transient prints and that say nothing of its results
PAUSED = re.compile(r"(?i)doAnalyses: (pause requested|too many iterations without convergence)")


class Session:
    """One ngspice run driven line by line through its standard input, so that a transient can be stopped at
    each decision, read, and resumed with other source values."""

    def __init__(self, deck_path, log_path, temperature=None, timeout=1800):
        """temperature, where given, replaces the corner's before the transient starts."""
        self.temperature = temperature
        self.log = open(log_path, "w")
        self.count = 0
        self.started = False
        self.deadline = time.monotonic() + timeout
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck_path)], cwd=deck_path.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)

    def send(self, commands):
        """Output of a batch of commands, up to a marker echoed after them. Any ngspice error raises."""
        self.count += 1
        marker = f"@@batch{self.count}"
        try:
            for command in [*commands, f"echo {marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise OffsetError(f"ngspice ended before batch {self.count}") from None
        output = []
        while True:
            if time.monotonic() > self.deadline:
                self.process.kill()
                raise OffsetError("ngspice ran past the bench's time limit")
            line = self.process.stdout.readline()
            if not line:
                raise OffsetError(f"ngspice ended during batch {self.count}: {''.join(output[-5:]).strip()}")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        text = "".join(output)
        fatal = [found.group(0).strip() for found in FATAL.finditer(text) if not PAUSED.search(found.group(0))]
        if fatal:
            raise OffsetError(f"ngspice failed: {fatal[0][:200]}")
        return text

    def advance(self, moment):
        if self.started:
            start = ["resume"]
        elif self.temperature is None:
            start = ["run"]
        else:
            start = [f"option temp={number(self.temperature)}", "run"]
        self.send(["delete all", f"stop when time > {number(moment)}", *start])
        self.started = True

    def read(self, vectors, moment):
        """Values of vectors at moment, by meas, {vector: value}."""
        commands = [f"meas tran read{at} find {vector} at={number(moment)}" for at, vector in enumerate(vectors)]
        text = self.send(commands)
        found = dict(re.findall(r"(?im)^\s*(read\d+)\s*=\s*(\S+)", text))
        values = {}
        for at, vector in enumerate(vectors):
            value = found.get(f"read{at}")
            try:
                values[vector] = float(value)
            except (TypeError, ValueError):
                raise OffsetError(f"no value of {vector} at {moment * 1e9:.3f} ns in ngspice's output") from None
        return values

    def alter(self, settings):
        if settings:
            self.send([f"alter {source} dc = {number(value)}" for source, value in settings.items()])

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


# BENCH

@dataclass
class Comparator:
    set_: str
    position: int
    calibration: Calibration = field(default_factory=Calibration)
    operation: Threshold = None

    @property
    def net(self):
        return names(self.set_, self.position)


def plan_threshold(position, vdd):
    """(k-4) LSB with the ladder's LSB, taps vdd/60 apart on each side."""
    return (position - 4) * vdd / 30


class Bench:
    def __init__(self, folder, header, netlist, vdd, positions=POSITIONS, name="offset", max_cycles=80, nominal=None):
        """nominal, where given, is the text of rx_comp_nominal in place of the copy made from the netlist."""
        self.folder, self.vdd, self.positions, self.max_cycles = Path(folder), vdd, tuple(positions), max_cycles
        if not self.positions or any(position not in POSITIONS for position in self.positions):
            raise OffsetError(f"comparator positions must be among 1 to 7, not {positions}")
        path = self.folder / "rx_comp_nominal.spice"
        path.write_text(nominal_copy(Path(netlist).read_text()) if nominal is None else nominal)
        self.deck_path = self.folder / f"{name}.sp"
        self.deck_path.write_text(deck(header, netlist, path, vdd, max_cycles, self.positions))
        self.comparators = [Comparator(set_, position) for set_ in SETS for position in self.positions]
        self.cycle = 0
        self.cycles = 0
        self.applied = {}

    def read_time(self, cycle):
        return cycle * PERIOD + TRACK_START

    def settings(self, cal):
        vcm = self.vdd / 4
        found = {"vcal": self.vdd if cal else 0.0}
        for comparator in self.comparators:
            net = comparator.net
            if cal:
                held, level, code = 0.0, comparator.calibration.input, comparator.calibration.code
            else:
                held, level, code = comparator.operation.probe, 0.0, comparator.calibration.kept
            found[net["inp"]] = vcm + held / 2
            found[net["inn"]] = vcm - held / 2
            found[net["calp"]] = level / 2
            found[net["caln"]] = -level / 2
            ta, tb = trim_levels(code, self.vdd)
            found |= dict(zip(net["ta"], ta)) | dict(zip(net["tb"], tb))
        return found

    def apply(self, session, cal):
        wanted = self.settings(cal)
        changed = {source: value for source, value in wanted.items() if self.applied.get(source) != value}
        session.alter(changed)
        self.applied |= changed

    def decide(self, session):
        """Runs to the next read and returns each comparator's decision of this cycle. The first read of a
        session also checks that the circuit runs at the session's temperature."""
        if self.cycle >= self.max_cycles:
            raise OffsetError(f"the searches did not finish within {self.max_cycles} comparator cycles")
        moment = self.read_time(self.cycle)
        session.advance(moment)
        vectors = [f"v({comparator.net['q']})" for comparator in self.comparators]
        values = session.read(vectors + ["v(temperature)"] * (self.cycle == 0), moment)
        if self.cycle == 0 and session.temperature is not None and abs(values["v(temperature)"] - session.temperature) > 0.01:
            raise OffsetError(f"the circuit runs at {values['v(temperature)']:g} C in place of {session.temperature:g} C")
        self.cycle += 1
        self.cycles += 1
        return [values[vector] > DECIDED * self.vdd for vector in vectors]

    def open(self, log, temperature=None):
        self.cycle, self.applied = 0, {}
        return Session(self.deck_path, log, temperature)

    def search(self, session, cal, settle, part):
        """Comparator cycles until the search that part picks from each comparator is done everywhere."""
        self.apply(session, cal)
        for _ in range(settle):
            self.decide(session)
        while not all(part(comparator).done for comparator in self.comparators):
            for comparator, decision in zip(self.comparators, self.decide(session)):
                if not part(comparator).done:
                    part(comparator).take(decision)
            self.apply(session, cal)

    def calibrate(self, session):
        self.search(session, True, WARM_UP, lambda comparator: comparator.calibration)

    def operate(self, session, settle):
        for comparator in self.comparators:
            centre = plan_threshold(comparator.position, self.vdd)
            comparator.operation = Threshold(centre - OPERATION_WINDOW, centre + OPERATION_WINDOW)
        self.search(session, False, settle, lambda comparator: comparator.operation)

    def run(self, log):
        """Calibration and then operation in one transient at the corner's temperature."""
        session = self.open(log)
        try:
            self.calibrate(session)
            self.operate(session, SETTLE)
        finally:
            session.close()

    def across(self, log, found_at, read_at):
        """Calibration at one temperature, and operation at another with the codes found, each in a transient
        of its own."""
        session = self.open(f"{log}_calibration.log", found_at)
        try:
            self.calibrate(session)
        finally:
            session.close()
        session = self.open(f"{log}_operation.log", read_at)
        try:
            self.operate(session, WARM_UP)
        finally:
            session.close()

    def records(self):
        """{position: (calibration residual of the sample, its threshold in operation less the ideal one)}. The ideal
        is the mismatch-free copy's threshold in operation less its own signed residual in calibration, where that
        copy would decide had its trim left nothing: the copy's rounding to a whole code is no offset of the sample.
        The trim acts on the signal pair's integrating nodes in both configurations, so a residual in calibration
        carries over to operation unscaled."""
        by = {(comparator.set_, comparator.position): comparator for comparator in self.comparators}
        found = {}
        for position in self.positions:
            sample, nominal = by["s", position], by["n", position]
            ideal = nominal.operation.value - nominal.calibration.thresholds[nominal.calibration.kept]
            found[position] = (sample.calibration.residual, sample.operation.value - ideal)
        return found


def report(bench, step, prefix=""):
    lines = []
    for comparator in bench.comparators:
        calibration = comparator.calibration
        thresholds = ", ".join(f"code {code:+d} {1e3 * value:+.2f} mV" for code, value in calibration.thresholds.items())
        lines.append(f"{prefix}{comparator.set_}{comparator.position}: walk {[code for code, _ in calibration.walk]}, "
                     f"calibration {thresholds}, kept {calibration.kept:+d}, in operation {1e3 * comparator.operation.value:+.3f} mV")
        step(lines[-1])
    return lines


def sample(bench, position):
    return next(c for c in bench.comparators if c.set_ == "s" and c.position == position)


def at_corner(folder, header, netlist, vdd, positions, step):
    bench = Bench(folder, header, netlist, vdd, positions)
    bench.run(folder / "ngspice.log")
    report(bench, step)
    records = bench.records()
    offset, position, part = worst(records)
    figures = {"offset_mv": 1e3 * offset, "offset_position": position, "offset_in_operation": int(part == "operation"),
               "offset_operation_mv": 1e3 * max(abs(difference) for _, difference in records.values()),
               "offset_calibration_mv": 1e3 * max(residual for residual, _ in records.values()),
               "trim_step_mv": 1e3 * sum(comparator.calibration.step for comparator in bench.comparators) / len(bench.comparators),
               "cycles": bench.cycles}
    return figures | {f"trim_code_{position}": sample(bench, position).calibration.kept for position in bench.positions}


def over_temperature(folder, header, netlist, vdd, positions, temperatures, step):
    """Each comparator calibrated at one end of the temperature range and read in operation at the other, both
    ways, each against its mismatch-free copy taken the same way."""
    cold, hot = sorted(temperatures)
    figures, worst_found = {}, 0.0
    for found_at, read_at, name in ((cold, hot, "cold_to_hot"), (hot, cold, "hot_to_cold")):
        bench = Bench(folder, header, netlist, vdd, positions, name=name)
        bench.across(folder / name, found_at, read_at)
        report(bench, step, f"{name}: ")
        offset, _, _ = worst(bench.records())
        worst_found = max(worst_found, offset)
        figures[f"offset_{name}_mv"] = 1e3 * offset
        first = bench.positions[0]
        figures[f"trim_code_{name.split('_')[0]}"] = sample(bench, first).calibration.kept
        figures[f"nominal_trim_code_{name.split('_')[0]}"] = next(
            c for c in bench.comparators if c.set_ == "n" and c.position == first).calibration.kept
        figures["cycles"] = figures.get("cycles", 0) + bench.cycles
    return {"offset_over_temperature_mv": 1e3 * worst_found} | figures


def main():
    parser = argparse.ArgumentParser(description="comparator offset after trim, in calibration and in operation")
    parser.add_argument("--positions", default=",".join(map(str, POSITIONS)), help="comparator positions, as 1,7")
    parser.add_argument("--temperatures", help="two temperatures in C, as -40,125: calibrate at one, read at the other")
    arguments = parser.parse_args()
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
    if missing:
        sys.exit(f"offset: {', '.join(missing)} not set; run it through signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]

    def step(text):
        print(f"offset {corner}: {text}", file=sys.stderr, flush=True)

    started = os.times()
    try:
        positions = [int(word) for word in arguments.positions.split(",")]
        common = (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]), positions)
        if arguments.temperatures:
            temperatures = [float(word) for word in arguments.temperatures.split(",")]
            if len(temperatures) != 2 or temperatures[0] == temperatures[1]:
                raise ValueError(f"need two different temperatures, not {arguments.temperatures}")
            figures = over_temperature(*common, temperatures, step)
        else:
            figures = at_corner(*common, step)
    except (OffsetError, OSError, ValueError) as error:
        sys.exit(f"offset: {error}")
    used = os.times()
    figures["cpu_s"] = used.children_user + used.children_system - started.children_user - started.children_system
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
