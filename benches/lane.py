#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import cores  # noqa: E402
import readout  # noqa: E402
import sources  # noqa: E402
import spice  # noqa: E402
import training  # noqa: E402
from model import channel, link, measure, plant, prbs, search  # noqa: E402

UI = 1 / 1.2e9
EDGE = 40e-12
LANE_BITS = 137  # per run, 129 compared; two runs start the PRBS on opposite paths
FIRST_EDGE = 2e-9  # first phase edge of a front-end deck
TAIL = 12  # UI after the last bit for the demux and word latency
CLOCK_LEAD = 6  # UI of clocking before bit 0 reaches the sampler; the phases are idle before that
CIRCUITS = [ROOT / "circuits/rx_fe.sp", ROOT / "circuits/rx_top.sp", ROOT / "benches/channel_10m.sp", ROOT / "benches/tx.sp"]
CABLES = [ROOT / "benches/channel_10m.sp", ROOT / "benches/channel_long.sp", ROOT / "benches/tx.sp"]
CABLE_20DB = "twinax14m"
SEED = 1  # of the model's comparator noise in training
# The CDR starts a quarter UI before the model's chosen sample time, on the eye's early slope, so that training shows
# it pulling in to its own lock point rather than starting where the model already placed the phase.
START_PHASE = 0.25  # UI from grid index 0; 0.5 is the chosen sample time
TRAINING_BUDGET = 65536  # words from reset, over every restart after a failure flag
OFFSET_ROW = 10e-3  # V, the worst comparator offset after trim that the offset row allows
SHARED = ["sep", "sen", "sop", "son", "cke", "cko", "smp"]
WORD = [f"v(d{bit})" for bit in range(12)] + ["v(clk300)"]
CONTROL_LOAD = "1k"
# Print step and largest time step, chosen against a reltol 1e-4, 2 ps reference (doc/solver_reference.md): the
# block-measurement decks sit within 0.43 mV of it at 10 ps and the lane decks within 3.6 mV at 20 ps.
TSTEP_BLOCKS = "10p"
TSTEP_LANE = "20p"
START_UP = 8  # bits after the transmitter starts, whose history is the idle line
PARITY_FIELDS = ("alpha", "gain", "thresholds", "cal_thresholds", "trim_step", "trim_sign", "noise_rms")  # [parity, ...]
# The lane bench's runs may start with two more tasks runnable than cores, so that its chain of threshold stages and
# lane runs, the longest of a sign-off run, does not wait behind the shorter benches (benches/cores.py).
LANE_SPARE = 2


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER") if not os.environ.get(name)]
        if missing:
            sys.exit(f"lane: {', '.join(missing)} not set; run it through signoff (make lane)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ["SIGNOFF_CORNER"]
        self.cpu = {}

    def simulate(self, name, lines, vectors, whole, span):
        """Runs a deck of span UI and returns its waveforms by the names asked for, with the front end's nets
        under their own names. A front-end deck whose start-up transient finds no operating point runs again
        with the next step of START_STEPS; its CPU time counts every attempt."""
        names = [probe(vector, whole) if vector in SHARED else vector for vector in vectors]
        self.step(f"{name}: {span:.0f} UI of the {'whole lane' if whole else 'front end'}")
        steps = START_STEPS[whole]
        self.cpu[name] = 0.0
        for attempt, start in enumerate(steps):
            body = "\n".join(lines + save(names, f"{name}.txt", whole, start))
            try:
                _, cpu = spice.run(name, body, self.folder, [self.header, self.netlist, *CIRCUITS])
            except spice.StartError as error:
                self.cpu[name] += error.cpu
                if attempt + 1 == len(steps):
                    raise
                kept = self.folder / f"{name}.start{start}.log"
                (self.folder / f"{name}.log").replace(kept)
                self.step(f"{name}: no operating point from the start-up transient in {start} steps ({kept.name}); "
                          f"again in {steps[attempt + 1]} steps")
                continue
            self.cpu[name] += cpu
            break
        self.step(f"{name}: done in {self.cpu[name]:.0f} CPU s")
        table = spice.read_table(self.folder / f"{name}.txt", ["time", *map(column, names)])
        return {vector: table[column(name)] for vector, name in zip(["time", *vectors], ["time", *names])}

    def log(self, text):
        with open(self.folder / "lane.log", "a") as handle:
            handle.write(text + "\n")

    def step(self, text):
        """A progress line on stderr and in lane.log; stdout carries only the figures."""
        print(f"lane {self.name}: {text}", file=sys.stderr, flush=True)
        self.log(text)


def together(*calls):
    """Runs independent simulations at once, one ngspice thread each, and returns their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# BENCH PIECES

def receiver(alpha, trims, cal=0, sel=0, whole=True, logic_lines=None):
    """The receiver (whole, or its front end up to the comparator latches) and its control inputs, driven as the
    logic would through 1 kohm. alpha is a code or a list of (time, code) steps, and trims holds a 5-bit code or a
    list of (time, code) steps for each comparator, which the bench decodes. logic_lines, where given, are the 112 trim
    lines as the logic drove them, line 0 first, and take the place of trims."""
    schedule = alpha if isinstance(alpha, list) else [(0.0, alpha)]
    ports = ["padp", "padn", "ckp", "ckn", "ck2", "ck4", "alpha2", "alpha1", "alpha0", "cal"]
    ports += ["sel2", "sel1", "sel0"] * whole + [f"trim{bit}" for bit in range(111, -1, -1)]
    if whole:
        ports += [f"d{bit}" for bit in range(11, -1, -1)] + ["clk300", "vdd", "0"]
    else:
        ports += [f"qe{k}" for k in range(7, 0, -1)] + [f"qo{k}" for k in range(7, 0, -1)] + ["cke", "cko", "vdd", "0"]
    # The bench supply has 0.2 ohm and 100 pF of board decoupling. An ideal source stalled the fast corner
    # with a zero time step on its own branch at a clock edge.
    lines = ["vsupply supply 0 {vdd}", "rsupply supply vdd 0.2", "csupply vdd 0 100p"]
    lines += ["xrx " + " ".join(ports) + (" rx_top" if whole else " rx_fe")]
    static = {"cal": [(0.0, cal)]} | {f"sel{bit}": [(0.0, sel >> bit & 1)] for bit in range(3) if whole}
    static |= {f"alpha{bit}": [(when, code >> bit & 1) for when, code in schedule] for bit in range(3)}
    if logic_lines is None:
        static |= trim_schedules(trims)
    else:
        if len(logic_lines) != 112 or any(level not in (0, 1) for level in logic_lines):
            raise ValueError("the logic's trim lines must be 112 levels of 0 and 1")
        static |= {f"trim{at}": [(0.0, level)] for at, level in enumerate(logic_lines)}
    for at, (net, steps) in enumerate(static.items()):
        if len({level for _, level in steps}) == 1:
            lines += [f"vctl{at} ctl{at} 0 {{{steps[0][1]}*vdd}}"]
        else:
            points = [(0.0, steps[0][1])]
            for when, level in steps[1:]:
                points += [(when, points[-1][1]), (when + EDGE, level)]
            lines += [f"vctl{at} ctl{at} 0 PWL(" + " ".join(f"{sources.number(time)} {{{level}*vdd}}" for time, level in points) + ")"]
        lines += [f"rctl{at} ctl{at} {net} {CONTROL_LOAD}"]
    if whole:
        lines += [f"cout{bit} d{bit} 0 5f" for bit in range(12)] + ["cout12 clk300 0 5f"]
    else:
        lines += [f"cq{bank}{k} q{bank}{k} 0 4f" for bank in "eo" for k in range(1, 8)]
    return lines


def trim_lines(codes):
    """The 112 trim lines of the front end from 5-bit sign-magnitude codes (even 1..7, then odd 1..7), as
    the logic decodes them: comparator c has ta<3:0> on lines 8c+3..8c and tb<3:0> on 8c+7..8c+4, and a set
    sign bit puts the magnitude on tb, which raises the threshold."""
    if len(codes) != 14 or any(not 0 <= code < 32 for code in codes):
        raise ValueError(f"need fourteen 5-bit trim codes, not {codes}")
    lines = []
    for code in codes:
        magnitude, raise_ = code & 15, code >> 4 & 1
        lines += [0 if raise_ else magnitude >> bit & 1 for bit in range(4)]
        lines += [magnitude >> bit & 1 if raise_ else 0 for bit in range(4)]
    return lines


def trim_schedules(trims):
    """Level steps of each trim line, {name: [(time, 0 or 1), ...]}, from fourteen codes or fourteen code schedules."""
    if len(trims) != 14:
        raise ValueError(f"need fourteen trim codes or schedules, not {len(trims)}")
    schedules = [entry if isinstance(entry, list) else [(0.0, entry)] for entry in trims]
    if any(not schedule or schedule[0][0] != 0.0 for schedule in schedules):
        raise ValueError("a trim schedule must start at time zero")
    lines = {}
    for comparator, schedule in enumerate(schedules):
        decoded = [(when, trim_lines([code] + [0] * 13)[:8]) for when, code in schedule]
        for bit in range(8):
            lines[f"trim{8 * comparator + bit}"] = [(when, levels[bit]) for when, levels in decoded]
    return lines


def probe(name, whole=True):
    """A front-end net as ngspice names it. The comparator clocks are ports of rx_fe, so they carry the name
    of the net outside it."""
    if name in ("cke", "cko"):
        return f"v(xrx.{name})" if whole else f"v({name})"
    return f"v(xrx.{'xfe.' * whole}{name})"


def column(vector):
    """The column that wrdata gives a saved vector: a node voltage under the node's name, a source's current as
    its branch."""
    if vector.startswith("i("):
        return vector[2:-1] + "#branch"
    return vector[2:-1] if vector.startswith("v(") else vector


def transmitter(bits=None, levels=None, start=0.0, through_channel=True, common=0.0):
    """Bench transmitter EMFs: PRBS bits from time zero, or one differential level per UI from start. Without
    the channel's coupling capacitors the EMFs sit at the pads' common mode, so that the legs carry no DC."""
    if bits is not None:
        positive, negative = sources.tx_pwl(bits)
    else:
        times, values = [0.0], [0.0]
        for at, level in enumerate(levels):
            times += [start + at * UI, start + at * UI + EDGE]
            values += [values[-1], level]
        positive = "PWL(" + " ".join(f"{sources.number(t)} {sources.number(common + v / 2)}" for t, v in zip(times, values)) + ")"
        negative = "PWL(" + " ".join(f"{sources.number(t)} {sources.number(common - v / 2)}" for t, v in zip(times, values)) + ")"
    lines = [f"vemfp emfp 0 {positive}", f"vemfn emfn 0 {negative}"]
    if through_channel:
        return lines + ["xtx emfp emfn txp txn bench_tx", "xch txp txn padp padn twinax10m"]
    return lines + ["xtx emfp emfn padp padn bench_tx"]


# Steps of the start-up transient, tried in turn. On the front-end decks it only finds the operating point: at
# fast, alpha6 on one extraction of rx_th found none in 1 ns steps, ngspice's initial timepoint failing in KLU and
# in Sparse alike, and ran in 0.5 and in 2 ns steps, whose waveforms agree within 0.05 mV from 3 ns on and to the
# digit from 6 ns (doc/failures/lane-start-up-operating-point.md). The whole lane's 3 ns start was not compared
# at another step, so it has one.
START_STEPS = {False: ("1n", "2n", "500p"), True: ("10p",)}


def save(vectors, file, whole, start=None):
    """Start-up and the waveforms to keep. The latches of the clock and demux blocks defeat ngspice's gmin and
    source stepping, so the operating point comes from a transient. The whole lane's is 3 ns long, with the bias
    nodes set where the ratiometric pad divider and ladder hold them (vcm at vdd/4 and 20 mV taps of vdd/60),
    although that transient does not keep them. The front-end decks take 300 ns in 1 ns steps, which settles the
    ladder taps and vcm to within 1 mV (the sndr bench found the same on rx_fe); waiting for them inside the
    analysis instead would step that wait at the decks' 10 ps."""
    inner = "xrx." + "xfe." * whole
    bias = ["v(padp)={vdd/4}", "v(padn)={vdd/4}", f"v({inner}vcm)={{vdd/4}}"]
    bias += [f"v({inner}t<{k}>)={{vdd/4+({k}-4)*vdd/60}}" for k in range(9)]
    # KLU gave the same time points and iterations as Sparse 1.3 on a 62 ns piece of the lane at tt, with
    # waveforms within 0.11 mV, in 19% less CPU time; with only the vectors read saved, that piece took
    # 327 MB against 720 MB. Fifteen digits keep the time column rising through ngspice's shortest steps.
    # wrdata takes every saved vector as "all", because the control language reads the angle brackets of a
    # bus net as redirections.
    return [".options klu", ".save " + " ".join(vectors), ".ic " + " ".join(bias), ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=15",
            f"optran 0 0 0 {start or START_STEPS[whole][0]} {'3n' if whole else '300n'} 0", "run", f"wrdata {file} all",
            ".endc"]


# READING THE RUNS

def master_instants(table, vdd):
    return readout.crossings(table["time"], table["smp"], vdd / 2, rising=False)


def shared_samples(table, vdd, when):
    """y(n) in V for each sampling instant in when: the shared node of its parity at the next edge of that
    parity's comparator clock, or nan where none follows within 1.2 UI."""
    return banked_samples(table, vdd, when)[0]


def banked_samples(table, vdd, when):
    """The samples of shared_samples and the bank whose clock took each (0 even, 1 odd, -1 none)."""
    found = np.full(len(when), np.nan)
    bank = np.full(len(when), -1)
    for at, (p, n, clock) in enumerate((("sep", "sen", "cke"), ("sop", "son", "cko"))):
        edges = readout.crossings(table["time"], table[clock], vdd / 2, rising=True)
        values = np.interp(edges, table["time"], table[p] - table[n])
        mine = readout.next_edge_values(edges, values, when, 1.2 * UI)
        taken = np.isnan(found) & ~np.isnan(mine)
        found[taken], bank[taken] = mine[taken], at
    return found, bank


def run_samples(tables, vdd, when):
    """y(n) at the equaliser output of the even-start and the odd-start lane runs, [run, n], nan where no comparator
    edge follows. Bit n of run r falls on parity (n + r) % 2, and a sample taken by the other bank fails."""
    found = []
    for start, table in enumerate(tables):
        values, bank = banked_samples(table, vdd, when)
        wrong = np.flatnonzero(~np.isnan(values) & (bank != (np.arange(len(when)) + start) % 2))
        if len(wrong):
            raise readout.ReadoutError(f"samples {wrong[:6].tolist()} of the {('even', 'odd')[start]}-start run are read by "
                                       "the bank of the other parity")
        found.append(values)
    return np.array(found)


def least_margin(samples, bits, thresholds):
    """Least signed distance in V over both lane runs of y(n), [run, n], from the DFE's threshold for its parity and
    previous bit, thresholds[parity, previous], leaving out the start-up bits and samples without an edge."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 2 or samples.shape[1] != len(bits):
        raise measure.MeasureError(f"samples {samples.shape} must be [run, n] over the {len(bits)} bits")
    n = np.arange(START_UP, len(bits))
    parity = np.concatenate([(n + start) % 2 for start in range(len(samples))])
    return measure.least_margin(samples[:, n].reshape(-1), np.tile(bits[n], len(samples)), np.tile(bits[n - 1], len(samples)),
                                parity, thresholds)


def read_codes(table, vdd):
    """The four codes of each 300 MHz word, oldest first, taken at the rising edges of clk300."""
    edges = readout.crossings(table["time"], table["v(clk300)"], vdd / 2, rising=True)
    bits = np.array([np.interp(edges, table["time"], table[f"v(d{bit})"]) > vdd / 2 for bit in range(12)]).astype(int)
    return readout.word_codes(bits)


def through_dfe(words, tap, folder):
    codes, decided = folder / "codes.txt", folder / "decisions.txt"
    codes.write_text("".join(" ".join(map(str, word)) + "\n" for word in words))
    done = subprocess.run([sys.executable, str(ROOT / "benches/dfe_run.py"), "--codes", str(codes), "--tap", str(tap), "--out", str(decided)],
                          capture_output=True, text=True)
    (folder / "dfe.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise spice.SimulationError(f"the DFE RTL run failed; see {folder / 'dfe.log'}")
    return np.array([int(line) for line in decided.read_text().split()])


class Pattern:
    """A front-end run fed one level per UI: for sample n, its master opening, the bank that reads it (n % 2,
    checked), the comparator edge, y(n) there, the pad voltage at the opening and the decisions of its bank."""

    def __init__(self, table, when, vdd):
        self.table, self.when, self.vdd = table, when, vdd
        time = table["time"]
        openings = master_instants(table, vdd)
        self.opening = readout.next_edge_values(openings, openings, when - 0.3 * UI, 0.6 * UI)
        self.edge = np.full(len(when), np.nan)
        self.next_edge = np.full(len(when), np.nan)
        for bank, clock in enumerate(("cke", "cko")):
            rising = readout.crossings(time, table[clock], vdd / 2, rising=True)
            mine = readout.next_edge_values(rising, rising, self.opening, 1.2 * UI)
            owned = ~np.isnan(mine)
            if np.any(owned & (np.arange(len(when)) % 2 != bank)):
                raise readout.ReadoutError(f"a sample of the other parity is read by {clock}; the bench's parity is wrong")
            self.edge[owned] = mine[owned]
            self.next_edge[owned] = readout.next_edge_values(rising, rising, mine[owned] + 0.5 * UI, 2 * UI)
        self.y = np.interp(self.edge, time, table["sep"] - table["sen"])
        odd = np.arange(len(when)) % 2 == 1
        self.y[odd] = np.interp(self.edge[odd], time, table["sop"] - table["son"])
        self.y[np.isnan(self.edge)] = np.nan
        self.pad = np.interp(self.opening, time, table["v(padp)"] - table["v(padn)"])
        self.pad[np.isnan(self.opening)] = np.nan

    def decisions(self, n):
        """The seven decisions of sample n's bank, read just before that bank's next evaluation."""
        if np.isnan(self.next_edge[n]):
            raise readout.ReadoutError(f"sample {n} has no later evaluation to read its decisions before")
        bank = "eo"[n % 2]
        moment = self.next_edge[n] - 10e-12
        return np.array([np.interp(moment, self.table["time"], self.table[f"v(q{bank}{k})"]) > self.vdd / 2
                         for k in range(1, 8)]).astype(int)


# BLOCK MEASUREMENTS AT THIS CORNER

class Timing:
    """Delays in s from the master opening for a sample to its bank's comparator clock rising and falling, and
    from a ckp source edge to the master opening, which the model adds to its phase."""

    def __init__(self, aperture, rise, fall):
        self.aperture, self.rise, self.fall = aperture, rise, fall

    def quiet(self, bank):
        """Delay from a sample's opening to the middle of its bank's next reset, where its trims may change."""
        return 0.5 * (self.fall[bank] + 2 * UI + self.rise[bank])


def clock_timing(corner):
    stop = FIRST_EDGE + 10.25 * UI  # off every edge: a breakpoint at the stop time stalls ngspice
    lines = receiver(0, [0] * 14, whole=False) + transmitter(levels=[0.0], start=1e-9, through_channel=False, common=corner.vdd / 4)
    lines += sources.phase_sources(FIRST_EDGE, stop) + [f".tran {TSTEP_BLOCKS} {sources.number(stop)}"]
    table = corner.simulate("clock", lines, ["smp", "cke", "cko"], whole=False, span=(stop - FIRST_EDGE) / UI)
    falls = master_instants(table, corner.vdd)
    edges = np.round((falls - FIRST_EDGE) / UI - 0.3).astype(int)
    late = falls - FIRST_EDGE - edges * UI
    settled = edges >= 4
    even, odd = late[settled & (edges % 2 == 0)], late[settled & (edges % 2 == 1)]
    if len(even) < 2 or len(odd) < 2:
        raise spice.SimulationError("the master switch opened fewer than four times in the clock run")
    if max(np.ptp(even), np.ptp(odd)) > 5e-12 or abs(np.median(even) - np.median(odd)) > 0.1 * UI:
        raise spice.SimulationError(f"the master opening wanders: even {even * 1e12} ps, odd {odd * 1e12} ps")
    rise, fall = [], []
    for bank, clock in enumerate(("cke", "cko")):
        opened = falls[settled & (edges % 2 == bank)]
        rising = readout.crossings(table["time"], table[clock], corner.vdd / 2, rising=True)
        falling = readout.crossings(table["time"], table[clock], corner.vdd / 2, rising=False)
        up = readout.next_edge_values(rising, rising, opened, 1.2 * UI)
        down = readout.next_edge_values(falling, falling, up, 2 * UI)
        if np.any(np.isnan(up[:-1])) or np.any(np.isnan(down[:-1])):
            raise spice.SimulationError(f"{clock} does not pulse once after each opening of its parity")
        rise.append(float(np.nanmedian(up - opened)))
        fall.append(float(np.nanmedian(down - opened)))
    aperture = float(0.5 * (np.median(even) + np.median(odd)))
    corner.step(f"ckp to master opening: even {np.median(even) * 1e12:.1f} ps, odd {np.median(odd) * 1e12:.1f} ps; "
                f"comparator clock from the opening: even {rise[0] * 1e12:.0f} to {fall[0] * 1e12:.0f} ps, "
                f"odd {rise[1] * 1e12:.0f} to {fall[1] * 1e12:.0f} ps")
    return Timing(aperture, rise, fall)


def pattern_run(corner, name, levels, timing, alpha=0, trims=None, cal=0, vectors=(), lines=None):
    """Front end fed at its pads with one EMF level per UI centred on each sampling instant, bit n on parity
    n % 2. A list for alpha holds (slot, code) steps, each taking effect half a UI before its slot's sample."""
    instant = FIRST_EDGE + timing.aperture + 2 * UI
    start = instant - UI / 2
    stop = start + (len(levels) + 3) * UI
    schedule = [(start + at * UI, code) for at, code in alpha] if isinstance(alpha, list) else alpha
    deck = receiver(schedule, trims or [0] * 14, cal=cal, whole=False, logic_lines=lines)
    deck += transmitter(levels=levels, start=start, through_channel=False, common=corner.vdd / 4)
    deck += sources.phase_sources(FIRST_EDGE, stop) + [f".tran {TSTEP_BLOCKS} {sources.number(stop)}"]
    quantities = [*SHARED, "v(padp)", "v(padn)", *(f"v(q{bank}{k})" for bank in "eo" for k in range(1, 8)), *vectors]
    table = corner.simulate(name, deck, quantities, whole=False, span=(stop - FIRST_EDGE) / UI)
    return Pattern(table, instant + UI * np.arange(len(levels)), corner.vdd)


# ALPHA AND GAIN

ALPHA_STEP = 0.2  # V differential EMF, about 100 mV at the pads
ALPHA_BLOCK = [0, 0, 0, 0, 0, 1, 0, 0, 1, 0]  # a step on an odd and on an even sample for each code
ALPHA_SETTLE = 3  # slots after a code change that no figure uses; the change leads slot 3 by 3.5 UI
SHARES = [f"v(xrx.{bank}<{bit}>)" for bank in ("she", "sho") for bit in range(3)]


ALPHA_RUNS = ((0, 1), (2, 3), (4, 5), (6, 7))  # codes of the four alpha decks, run side by side


def alpha_and_gain(corner, timing):
    """Realised alpha, gain from the pad voltage, and the zero-input shared node, each [parity, code], and the pad
    voltage per EMF volt, from isolated pad steps held in one sample on each parity. rx_clk retimes alpha through
    two captures, so each code starts three and a half UI before the first sample read under it, and a run
    fails unless the share pulses after every sample read match the code in force."""
    runs = together(*(lambda codes=codes: alpha_run(corner, timing, codes) for codes in ALPHA_RUNS))
    alpha, gain, base = np.zeros((2, 8)), np.zeros((2, 8)), np.zeros((2, 8))
    for codes, (found_alpha, found_gain, found_base, _) in zip(ALPHA_RUNS, runs):
        alpha[:, codes], gain[:, codes], base[:, codes] = found_alpha, found_gain, found_base
    return alpha, gain, base, float(np.mean([run[3] for run in runs]))


def alpha_run(corner, timing, codes):
    levels, schedule, used = [], [], []
    for code in codes:
        schedule.append((len(levels), code))
        used += [(len(levels) + slot, code) for slot in range(ALPHA_SETTLE, len(ALPHA_BLOCK))]
        levels += [ALPHA_STEP * slot for slot in ALPHA_BLOCK]
    run = pattern_run(corner, f"alpha{codes[0]}", levels, timing, alpha=schedule, vectors=SHARES)
    check_shares(run, used)
    return alpha_figures(run, levels, len(codes))


def alpha_figures(run, levels, codes=8):
    """Alpha, gain, zero-input shared node, each [parity, code in the run], and pad per EMF volt, from a run of
    ALPHA_BLOCK for each of its codes in turn."""
    emf = np.array(levels)
    gain, previous_only, base = np.zeros((2, codes)), np.zeros((2, codes)), np.zeros((2, codes))
    ratio = []
    for code in range(codes):
        first = code * len(ALPHA_BLOCK)
        quiet = [first + at for at in range(ALPHA_SETTLE, len(ALPHA_BLOCK)) if not ALPHA_BLOCK[at] and not ALPHA_BLOCK[at - 1]]
        for parity in (0, 1):
            base[parity, code] = np.mean([run.y[n] for n in quiet if n % 2 == parity])
        pad_zero = np.mean(run.pad[quiet])
        for step in (first + at for at, slot in enumerate(ALPHA_BLOCK) if slot):
            parity, after = step % 2, 1 - step % 2
            pad = run.pad[step] - pad_zero
            gain[parity, code] = (run.y[step] - base[parity, code]) / pad
            previous_only[after, code] = (run.y[step + 1] - base[after, code]) / pad
            ratio.append(pad / emf[step])
    if not np.all(np.isfinite(gain)) or not np.all(np.isfinite(previous_only)):
        raise readout.ReadoutError("a sample of the alpha run has no comparator edge or master opening")
    return measure.realised_alpha(previous_only, gain), gain, base, float(np.mean(ratio))


def check_shares(run, used):
    """Fails unless, after each sample n read under code c, the share gates of its parity pulse exactly on c's bits
    between the master opening and the comparator edge."""
    wrong = []
    for n, code in used:
        starts, stops = [run.opening[n]], [run.edge[n]]
        if np.isnan(starts[0]) or np.isnan(stops[0]):
            raise readout.ReadoutError(f"sample {n} of the alpha run has no opening or comparator edge")
        bank = ("she", "sho")[n % 2]
        seen = [readout.pulsed(run.table["time"], run.table[f"v(xrx.{bank}<{bit}>)"], starts, stops, run.vdd / 2)[0]
                for bit in range(3)]
        if seen != [bool(code >> bit & 1) for bit in range(3)]:
            wrong.append(f"sample {n} code {code}: {bank} {''.join(str(int(level)) for level in reversed(seen))}")
    if wrong:
        raise readout.ReadoutError("share pulses differ from the code in force: " + "; ".join(wrong[:6]))


# THRESHOLDS IN OPERATION

COARSE = 14  # levels a parity in a first threshold run
# V either side of zero at the shared node. Each pass of probes starts at an end of the span, which must clear
# every threshold it serves: at 0.18 V the outer comparators' thresholds in the trim-step run (about 0.175 V at
# tt) sat too close to it, and one edge never closed.
SPAN = 0.21
LEAD = 2  # samples before the first one read
RESOLUTION = 2e-3  # V, widest bracket of a threshold in operation, so its middle lies within 1 mV
STEP_RESOLUTION = 4e-3  # V, widest bracket in the trim step runs, 4% of the shift
STAGES = 2  # bracketing runs planned after the first, or in all where the runs start from expected brackets
SPARE = 6  # runs allowed beyond those, short ones for the last few edges
PLAN_WIDTH = 6e-3  # V either side of the plan's threshold where a threshold run first looks
NOMINAL_STEP = 4e-3  # V, the plan's trim step, to aim the trim step runs
STEP_SPREAD = 0.3  # the plan's tolerance on the trim step
EMF_LIMIT = 1.6  # V, largest EMF level of a threshold run
BAND = 6e-3  # V, widest gap expected between the thresholds after a 0 and after a 1
STEP_TRIM = np.array([[1, -1, 1, -1, 1, -1, 1], [-1, 1, -1, 1, -1, 1, -1]]) * 12  # signed steps of the step runs


class Sweep:
    """Threshold search on both banks at one alpha code and one set of trims.

    Each decision can move the comparator's next threshold a little, so a threshold is searched as the edge after a
    decision of 0, after a 1, or both, each a clean step, and the threshold is the middle of those searched. The shared node
    follows the EMF as y(n) = a e(n) + b e(n-1) + d e(n-2) + c on each parity, fitted to every run to aim the next one;
    d is what a bank keeps from the sample before last, which moves a probe by a mV or two when it follows the span's
    end where its nearest sample followed another probe."""

    def __init__(self, name, code, trim, resolution, fit, starts=None, afters=(0, 1), lines=None):
        self.name, self.code, self.trim, self.resolution, self.fit = name, code, np.asarray(trim), resolution, dict(fit)
        self.lines = lines  # the logic's trim lines, in place of the bench's decode of trim
        self.afters = afters  # edges searched: after a decision of 0, of 1, or both
        self.starts = starts or {}  # (parity, k): (low, high) expected, or a coarse first run without them
        self.planned = STAGES + (not self.starts)
        self.samples = {0: [], 1: []}  # (emf, previous emf, y, decisions, decisions of the bank's previous sample, emf before last)
        self.memory = {0: 0.0, 1: 0.0}  # d of each parity
        self.ladder = []  # LSB of each run, from the taps of comparator 7 at the comparator edges
        self.runs = 0

    def bracket(self, parity, k, after):
        """The bracket of comparator k's threshold after a decision of after on its previous sample."""
        mine = [sample for sample in self.samples[parity] if sample[4][k - 1] == after]
        if not mine:
            return np.nan, np.nan
        return readout.decision_bracket([sample[2] for sample in mine], [sample[3][k - 1] for sample in mine])

    def open(self):
        """Edges still wider than the resolution, {(parity, k, after): (low, high)}, where a missing side is taken
        from the other edge, which lies at most BAND away (a decision of 1 lowers the next threshold). An edge where
        both decisions occur over a band no wider than BAND is closed, because no probe narrows a band: the level
        history moves the threshold that far (the other parity's sample couples into a held node while its
        comparators integrate), and the threshold is the band's middle."""
        found = {}
        for parity in (0, 1):
            for k in range(1, 8):
                edges = [self.bracket(parity, k, after) for after in (0, 1)]
                for after in self.afters:
                    low, high = edges[after]
                    if not (np.isnan(low) or np.isnan(high) or abs(high - low) > self.resolution):
                        continue
                    if 0 < low - high <= BAND:
                        continue
                    other_low, other_high = edges[1 - after]
                    shift = BAND if after == 0 else -BAND
                    if np.isnan(low):
                        low = min(other_low, other_low + shift) if not np.isnan(other_low) else np.nan
                    if np.isnan(high):
                        high = max(other_high, other_high + shift) if not np.isnan(other_high) else np.nan
                    if np.isnan(low) and np.isnan(high):
                        low, high = self.starts.get((parity, k), (np.nan, np.nan))
                        low, high = low - BAND / 2, high + BAND / 2
                    found[parity, k, after] = (low, high)
        return found

    def bands(self):
        """Edges whose decisions overlap over more than the resolution, {(parity, k, after): width}."""
        widths = {}
        for parity in (0, 1):
            for k in range(1, 8):
                for after in self.afters:
                    low, high = self.bracket(parity, k, after)
                    if low - high > self.resolution:
                        widths[parity, k, after] = low - high
        return widths

    def targets(self):
        """Levels of the next run on each bank, in order. The probes of edges after a 1 fall from the top of the span
        and those of edges after a 0 rise from its bottom, in passes that take one probe of each comparator, so that
        every probe follows another comparator's probe or the end of the span and its own comparator's previous
        decision is the one its edge needs. A first run without expected brackets rises through the span, which
        brackets the edges after a 0."""
        if self.runs == 0 and not self.starts:
            rising = list(np.linspace(-SPAN, SPAN, COARSE))
            return {0: rising, 1: rising} if 0 in self.afters else {0: rising[::-1], 1: rising[::-1]}
        wanted = {(parity, after): [] for parity in (0, 1) for after in (0, 1)}
        for (parity, k, after), (low, high) in self.open().items():
            levels = readout.probe_levels(low, high, max(1, self.planned - self.runs), self.resolution)
            wanted[parity, after].append(sorted(levels, reverse=bool(after)))
        sequence = {}
        for parity in (0, 1):
            sequence[parity] = []
            for after, end in ((1, SPAN), (0, -SPAN)):
                probes = wanted[parity, after]
                for rank in range(max(map(len, probes), default=0)):
                    sequence[parity] += [end] + sorted((levels[rank] for levels in probes if rank < len(levels)), reverse=bool(after))
        return sequence

    def levels(self, wanted):
        """EMF levels that aim sample LEAD + 2i of the even bank and LEAD + 2i + 1 of the odd bank at their targets
        in order. Once samples have been taken, each level steps along the fit from the sample that needs the
        smallest step, since the hold bends a little over the whole span."""
        even, odd = list(wanted[0]), list(wanted[1])
        count = max(len(even), len(odd))
        even += [0.0] * (count - len(even))
        odd += [0.0] * (count - len(odd))
        targets = [0.0] * LEAD + [value for pair in zip(even, odd) for value in pair]
        emf, previous, before = [], 0.0, 0.0
        for n, target in enumerate(targets):
            a, b, c = self.fit[n % 2]
            d = self.memory[n % 2]
            if self.samples[n % 2]:
                def miss(sample):
                    return target - sample[2] - b * (previous - sample[1]) - d * (before - sample[5])
                near = min(self.samples[n % 2], key=lambda sample: abs(miss(sample)))
                level = near[0] + miss(near) / a
            else:
                level = (target - c - b * previous - d * before) / a
            level = float(np.clip(level, -EMF_LIMIT, EMF_LIMIT))
            emf.append(level)
            previous, before = level, previous
        return emf

    def take(self, run, emf):
        for n in range(LEAD, len(emf)):
            if np.isnan(run.y[n]):
                raise readout.ReadoutError(f"sample {n} of {self.name} has no comparator edge")
            self.samples[n % 2].append((emf[n], emf[n - 1], run.y[n], run.decisions(n), run.decisions(n - 2), emf[n - 2]))
        for parity in (0, 1):
            rows = np.array([(sample[0], sample[1], sample[5], sample[2]) for sample in self.samples[parity]])
            if len(rows) >= 8:
                basis = np.column_stack((rows[:, 0], rows[:, 1], rows[:, 2], np.ones(len(rows))))
                (a, b, d, c), *_ = np.linalg.lstsq(basis, rows[:, 3], rcond=None)
                self.fit[parity], self.memory[parity] = (a, b, c), d
        self.runs += 1

    def edges(self):
        """Thresholds in V after a decision of 0 and after a 1, [after, parity, k-1], nan for an edge not searched."""
        found = np.full((2, 2, 7), np.nan)
        for parity in (0, 1):
            for k in range(1, 8):
                for after in self.afters:
                    mine = [sample for sample in self.samples[parity] if sample[4][k - 1] == after]
                    found[after, parity, k - 1] = readout.threshold_from_decisions(
                        [sample[2] for sample in mine], [sample[3][k - 1] for sample in mine])
        return found

    def thresholds(self):
        """The middle of the two edges, or the one edge searched."""
        return np.nanmean(self.edges(), axis=0)


def search_thresholds(corner, timing, sweeps):
    """Runs the sweeps side by side, one ngspice run each a stage, until every edge is within its resolution."""
    for stage in range(STAGES + SPARE + 1):
        pending = [sweep for sweep in sweeps if sweep.open() or sweep.runs == 0]
        if not pending:
            break
        calls = []
        for sweep in pending:
            emf = sweep.levels(sweep.targets())
            taps = ["v(xrx.t<1>)", "v(xrx.t<7>)"]
            calls.append(lambda sweep=sweep, emf=emf: (sweep, emf, pattern_run(
                corner, f"{sweep.name}{sweep.runs}", emf, timing, alpha=sweep.code, trims=link.trim_codes(sweep.trim), vectors=taps,
                lines=sweep.lines)))
        for sweep, emf, run in together(*calls):
            sweep.take(run, emf)
            # The taps are read where the comparators start to integrate: the kickback of their decisions pulls the
            # outer taps inward by a few mV between edges, which the time average would count.
            edges = run.edge[~np.isnan(run.edge)]
            span = np.interp(edges, run.table["time"], run.table["v(xrx.t<7>)"] - run.table["v(xrx.t<1>)"])
            sweep.ladder.append(float(np.mean(span)) / 3)
            corner.step(f"{sweep.name}: {len(sweep.open())} of {14 * len(sweep.afters)} threshold edges wider than {sweep.resolution * 1e3:g} mV after {sweep.runs} runs")
    for sweep in sweeps:
        if sweep.open():
            brackets = "; ".join(f"{'eo'[p]}{k} after {after}: {low * 1e3:.2f} to {high * 1e3:.2f} mV"
                                 for (p, k, after), (low, high) in sweep.open().items())
            raise readout.ReadoutError(f"{sweep.name}: thresholds not within {sweep.resolution * 1e3:g} mV after {sweep.runs} runs: {brackets}")
        bands = sweep.bands()
        if bands:
            corner.step(f"{sweep.name}: bands where both decisions occur, mV "
                        + ", ".join(f"{'eo'[p]}{k} after {after} {width * 1e3:.2f}" for (p, k, after), width in bands.items()))
        if len(sweep.afters) == 2:
            band = sweep.edges()
            corner.step(f"{sweep.name}: gap between the thresholds after a 0 and after a 1, mV {np.round((band[0] - band[1]) * 1e3, 2).tolist()}")
    return sweeps


def first_fit(alpha, gain, base, ratio, code):
    """The map from EMF levels to the shared node that the alpha run gives, per parity."""
    return {parity: (gain[parity, code] * ratio, -alpha[parity, code] * gain[parity, code] * ratio, base[parity, code])
            for parity in (0, 1)}


# THRESHOLDS IN CALIBRATION

WALK = list(range(-link.TRIM_RANGE, link.TRIM_RANGE + 1))  # signed trim steps, one a comparator clock
NEAR_WALK = list(range(-7, 8))  # walked first; the whole range only where a comparator does not flip inside it
INTEGRATING = [f"v(xrx.xcq{bank}{k}.{node})" for bank in "eo" for k in range(1, 8) for node in ("da", "db")]
LATCH_START = 0.3  # of the supply, on the leading integrating node, where the walk reads the latch's imbalance


def calibration_walk(corner, timing, walk=WALK, name="calibration"):
    """With cal high, every comparator's decision and its latch's starting imbalance at each signed trim step of a
    walk, all fourteen at once, each [parity, k-1, step]. Each bank's trims change in the middle of its comparators'
    reset."""
    levels = [0.0] * (LEAD + 2 * len(walk) + 4)
    instant = FIRST_EDGE + timing.aperture + 2 * UI
    changes = {bank: [instant + (LEAD + bank + 2 * at) * UI + timing.quiet(bank) for at in range(1, len(walk))] for bank in (0, 1)}
    trims = []
    for bank in (0, 1):
        trims += [[(0.0, link.sign_magnitude(walk[0]))] + [(when, link.sign_magnitude(step)) for when, step in zip(changes[bank], walk[1:])]] * 7
    run = pattern_run(corner, name, levels, timing, cal=1, trims=trims, vectors=INTEGRATING)
    return walk_decisions(run, changes), walk_imbalances(run, changes)


def walk_evaluations(run, changes):
    """The comparator clock's rising edge that decides each step of a trim walk, [bank][step], the last before the
    next step, and the following edge, before which its decisions are read. Fails where a change meets an
    evaluation."""
    time = run.table["time"]
    found = []
    for bank, clock in enumerate(("cke", "cko")):
        rising = readout.crossings(time, run.table[clock], run.vdd / 2, rising=True)
        for when in changes[bank]:
            if np.interp(when, time, run.table[clock]) > run.vdd / 2 or np.any(np.abs(rising - when) < 50e-12):
                raise readout.ReadoutError(f"a trim change at {when * 1e9:.3f} ns meets a {clock} evaluation")
        ends = list(changes[bank]) + [run.when[-1] + UI]
        edges = []
        for at, end in enumerate(ends):
            before = rising[rising < end]
            if len(before) == 0 or (at and before[-1] < changes[bank][at - 1]):
                raise readout.ReadoutError(f"step {at} of the trim walk saw no {clock} evaluation")
            after = rising[rising > before[-1]]
            if len(after) == 0:
                raise readout.ReadoutError(f"the trim walk ends before the last decision of {clock} is read")
            edges.append((before[-1], after[0]))
        found.append(edges)
    return found


def walk_decisions(run, changes):
    """Decisions [bank, k-1, step] of a trim walk whose steps start at changes[bank], each the last evaluation before
    the next step, read before the evaluation after it."""
    time = run.table["time"]
    decided = np.zeros((2, 7, len(changes[0]) + 1), dtype=int)
    for bank, edges in enumerate(walk_evaluations(run, changes)):
        for at, (_, following) in enumerate(edges):
            moment = following - 10e-12
            decided[bank, :, at] = [np.interp(moment, time, run.table[f"v(q{'eo'[bank]}{k})"]) > run.vdd / 2 for k in range(1, 8)]
    return decided


def walk_imbalances(run, changes):
    """The latch's starting imbalance [bank, k-1, step] at each step's evaluation: db - da where the first of the
    two integrating nodes reaches LATCH_START of the supply, positive where the comparator decides 1."""
    time, level = run.table["time"], LATCH_START * run.vdd
    imbalance = np.full((2, 7, len(changes[0]) + 1), np.nan)
    for bank, edges in enumerate(walk_evaluations(run, changes)):
        for k in range(1, 8):
            da, db = (run.table[f"v(xrx.xcq{'eo'[bank]}{k}.{node})"] for node in ("da", "db"))
            lead = np.maximum(da, db)
            for at, (rise, following) in enumerate(edges):
                inside = np.flatnonzero((time > rise) & (time < following))
                crossed = inside[lead[inside] > level]
                if len(crossed) == 0 or crossed[0] == inside[0]:
                    raise readout.ReadoutError(f"comparator {'eo'[bank]}{k} never starts its latch in step {at} of the trim walk")
                end = crossed[0]
                moment = time[end - 1] + (level - lead[end - 1]) * (time[end] - time[end - 1]) / (lead[end] - lead[end - 1])
                imbalance[bank, k - 1, at] = np.interp(moment, time, db) - np.interp(moment, time, da)
    return imbalance


# MODEL FIGURES FROM THE BLOCKS

def channel_pulse(corner, cable="twinax10m"):
    folder = corner.folder / ("channel" if cable == "twinax10m" else f"channel_{cable}")
    response = channel.frequency_response(corner.header, [corner.netlist, *CABLES], folder, cable=cable)
    return channel.pulse_response(*response, UI, EDGE)


def comparator_noise(corner):
    """Input-referred comparator noise in V rms, from the comparator noise deck with this corner's models."""
    deck = (ROOT / "benches/blocks/comp_noise.sp").read_text().splitlines()
    body = [line for line in deck[1:] if not line.lower().startswith(".include") and line.strip().lower() != ".end"]
    log, corner.cpu["noise"] = spice.run("noise", "\n".join(body), corner.folder, [corner.header, corner.netlist])
    found = re.search(r"^noise_sigma_mv = (\S+)", log, re.M)
    if not found:
        raise spice.SimulationError("the comparator noise deck printed no noise_sigma_mv")
    sigma = float(found.group(1)) * 1e-3
    if not 0 < sigma < 10e-3:
        raise measure.MeasureError(f"comparator noise of {sigma * 1e3:.3g} mV rms is not believable")
    corner.step(f"comparator noise {sigma * 1e3:.3f} mV rms")
    return sigma


def walk_flips(walk, imbalance, codes=WALK):
    """Calibration flip points in trim steps and the trim sign of each comparator, [parity, k-1]. With cal high a
    comparator's decision falls as its threshold rises, so a walk whose decision falls with the code marks a trim
    that raises the threshold. The flip point is where the latch's imbalance crosses zero, since the decisions alone
    place it only between two codes, and the model then sees a tie between them that the comparator does not have."""
    middle, sign = np.zeros((2, 7)), np.zeros((2, 7), dtype=int)
    for parity in (0, 1):
        for at in range(7):
            middle[parity, at], direction = readout.interpolated_flip(codes, walk[parity, at], imbalance[parity, at])
            sign[parity, at] = -direction
    return middle, sign


def plan_lsb(corner):
    """The ladder's LSB at the shared node: taps vdd/60 apart on each side."""
    return corner.vdd / 30


def plan_starts(corner, base, code, shift=0.0, spread=0.0):
    """Where the threshold runs first look, {(parity, k): (low, high)} at the shared node: the ladder's (k-4) LSB
    on the zero-input level, moved by shift and widened by PLAN_WIDTH and spread."""
    expected = base[:, [code]] + link.plan_thresholds(plan_lsb(corner)) + shift
    width = PLAN_WIDTH + spread * np.abs(np.broadcast_to(shift, (2, 7)))
    return {(parity, k): (expected[parity, k - 1] - width[parity, k - 1], expected[parity, k - 1] + width[parity, k - 1])
            for parity in (0, 1) for k in range(1, 8)}


def calibration_flips(corner, timing):
    """Flip points and trim signs from a walk over the middle of the range, or over the whole range where a
    comparator does not flip inside the middle."""
    near, imbalance = calibration_walk(corner, timing, NEAR_WALK, "calibration")
    try:
        return walk_flips(near, imbalance, NEAR_WALK)
    except readout.ReadoutError as error:
        corner.step(f"calibration: {error}; walking the whole trim range")
    whole, imbalance = calibration_walk(corner, timing, WALK, "calibration_whole")
    return walk_flips(whole, imbalance, WALK)


def first_blocks(corner, pulse, walk=True):
    """Clock timing, alpha and gain, the comparator noise and, with walk, the calibration walk, and the model on them
    with the plan's thresholds in operation and trim step. Without the walk the thresholds in calibration stay at
    the plan's zero and the trim sign is the one the datasheet gives (a step on ta lowers the threshold), both
    listed as defaults: the model bench is kept short because the share-crossing fault reruns it at every corner."""
    timing = clock_timing(corner)
    calls = [lambda: alpha_and_gain(corner, timing), lambda: comparator_noise(corner)]
    (alpha, gain, base, ratio), noise, *walked = together(*calls, *([lambda: calibration_flips(corner, timing)] * walk))
    corner.step(f"alpha {np.round(alpha, 4).tolist()}")
    corner.step(f"gain from the pads {np.round(gain, 4).tolist()}, pad per EMF volt {ratio:.4f}")
    corner.step(f"shared node at zero input mV {np.round(base * 1e3, 2).tolist()}")
    measured = ("aperture", "alpha", "gain", "noise_rms")
    if walk:
        (middle, trim_sign), = walked
        corner.step(f"calibration flips between trim steps {np.round(middle, 3).tolist()}, trim sign {trim_sign.tolist()}")
        measured += ("cal_thresholds", "trim_sign")
    else:
        middle, trim_sign = np.zeros((2, 7)), -np.ones((2, 7), dtype=int)
    params = link.Params(corner=corner.name, aperture=timing.aperture, alpha=alpha, gain=gain, lsb=plan_lsb(corner),
                         thresholds=link.plan_thresholds(plan_lsb(corner)), cal_thresholds=-trim_sign * NOMINAL_STEP * middle,
                         trim_step=np.full((2, 7), NOMINAL_STEP), trim_sign=trim_sign, noise_rms=np.full((2, 7), noise),
                         measured=measured)
    trim, failed = link.calibrate(params)
    if failed:
        raise measure.MeasureError(f"calibration reaches the end of the trim range on {failed}")
    phase, code, tap, predicted = search.choose(pulse, params, trim=trim)
    corner.step(f"model's calibration {trim.tolist()}; its choice on the plan's thresholds: phase {phase * 1e12:.1f} ps, "
                f"alpha {code}, tap {tap}, predicted opening {predicted * 1e3:.1f} mV")
    return {"pulse": pulse, "timing": timing, "figures": (alpha, gain, base, ratio), "middle": middle, "trim_sign": trim_sign,
            "params": params, "phase": phase, "trim": trim}


def thresholds_in_place(corner, first, logic):
    """Thresholds in operation with the logic's trim lines and the trim step of each comparator, both at the logic's
    alpha code, then the model on every measured figure and the logic trained once more on it. The thresholds at
    trim 0 follow from the two sweeps, so no run is spent on them."""
    timing, (alpha, gain, base, ratio) = first["timing"], first["figures"]
    code, lines = logic["alpha"], logic["trim_lines"]
    steps = plant.line_steps(lines)
    fit = first_fit(alpha, gain, base, ratio, code)
    # Since the latch sources are shorted in reset a decision moves the next threshold by 0.25 mV at most, so one
    # edge, after a decision of 0, is searched.
    sign = first["trim_sign"]
    trimmed = Sweep("thresholds", code, steps, RESOLUTION, fit,
                    plan_starts(corner, base, code, sign * NOMINAL_STEP * steps, STEP_SPREAD), afters=(0,), lines=lines)
    stepped = Sweep("trim_steps", code, STEP_TRIM, STEP_RESOLUTION, fit,
                    plan_starts(corner, base, code, sign * NOMINAL_STEP * STEP_TRIM, STEP_SPREAD), afters=(0,))
    search_thresholds(corner, timing, [trimmed, stepped])
    on_node = trimmed.thresholds()
    trim_step, trim_sign = measure.trim_slope(trimmed.edges()[0], stepped.edges()[0], STEP_TRIM - steps)
    untrimmed = on_node - trim_sign * trim_step * steps
    lsb = float(np.mean(trimmed.ladder))
    corner.step(f"thresholds at the shared node with the logic's trims, mV {np.round(on_node * 1e3, 2).tolist()}; "
                f"ladder LSB {lsb * 1e3:.2f} mV")
    corner.step(f"trim step mV {np.round(trim_step * 1e3, 2).tolist()}, sign {trim_sign.astype(int).tolist()}")
    for side, name in ((1, "ta"), (-1, "tb")):
        chosen = np.sign(STEP_TRIM) == side
        corner.step(f"mean trim step on {name}: {np.mean(trim_step[chosen]) * 1e3:.2f} mV")
    if np.any(trim_sign != sign):
        raise readout.ReadoutError("the trim moves a comparator's decision one way with cal high and its threshold the "
                                   f"other way in operation: walk {sign.tolist()}, runs {trim_sign.astype(int).tolist()}")
    found = on_node - base[:, [code]]
    error = measure.threshold_error(found, lsb)
    corner.step(f"thresholds in operation after trim, mV {np.round(found * 1e3, 2).tolist()}; worst distance from "
                f"(k-4) LSB {error * 1e3:.2f} mV with the ladder's LSB, {measure.threshold_error(found, link.Params().lsb) * 1e3:.2f} mV with 40 mV")

    params = replace(first["params"], lsb=lsb, thresholds=untrimmed - base[:, [code]],
                     cal_thresholds=-trim_sign * trim_step * first["middle"], trim_step=trim_step, trim_sign=trim_sign,
                     measured=first["params"].measured + ("lsb", "thresholds", "trim_step"))
    corner.step(f"model inputs at plan defaults: {', '.join(params.defaults())}")
    phase, best, tap, predicted = search.choose(first["pulse"], params, trim=steps)
    corner.step(f"model's choice on the measured thresholds: phase {phase * 1e12:.1f} ps, alpha {best}, tap {tap}, "
                f"predicted opening {predicted * 1e3:.1f} mV")
    again = train(corner, "training_measured", params, first["pulse"], phase)
    return {"params": params, "phase": phase, "threshold_error": error, "again": again}


# TRAINING ON THE MODEL

def train(corner, name, params, pulse, phase, trace=False, jitter=False):
    """The logic trained from reset on the model's front end at this corner, through cocotb, with its CDR finding the
    sampling phase: its flags, settle words, the alpha, tap and trim lines it ends with, and the sample time that the
    CDR holds (held_time, s) and that less the model's chosen one (cdr_phase, s). The phase tables are centred on the
    model's choice at phase, and the CDR starts START_PHASE UI from grid index 0. Without a lock the held time is
    where the CDR ended. With jitter the result carries the jitter tolerance at each of training.JITTER_HZ."""
    sample_time = phase + params.aperture
    main = plant.fold(pulse.filtered(params.tau_main, params.track_main), sample_time)
    bank = plant.fold(pulse.filtered(params.tau_bank, params.track_bank), sample_time)
    main_phases, bank_phases = plant.phase_tables(pulse, params, sample_time)
    described = plant.case(params, main, bank, SEED, main_phases=main_phases, bank_phases=bank_phases,
                           phase_origin_s=sample_time - params.ui / 2, phase_start=START_PHASE, corner=corner.name,
                           phase_ps=1e12 * phase)
    case = corner.folder / f"{name}.json"
    case.write_text(json.dumps(described))
    corner.step(f"{name}: the logic trains on the model, its CDR starting {START_PHASE - 0.5:+.2f} UI from the "
                f"model's chosen sample time")
    result = training.train(case, corner.folder / name, trace=corner.folder / f"{name}_trace.csv" if trace else None,
                            budget=TRAINING_BUDGET, jitter=jitter)
    front = plant.from_case(json.loads(case.read_text()))
    theta = result["theta"] if result["theta"] is not None else result["end_theta"]
    result["held_time"] = held_time(front, theta)
    result["cdr_phase"] = result["held_time"] - sample_time
    corner.step(f"{name}: flags {result['flags']}, settle words {result['settle_words']}, alpha {result['alpha']}, "
                f"tap {result['tap']}, trim codes {result['trim_codes']}, after {result['words']} words in "
                f"{result['attempts']} attempts; CDR {'locked' if result['theta'] is not None else 'not locked, ended'} "
                f"at theta {theta:.4f} UI, {1e12 * result['cdr_phase']:+.1f} ps from the model's choice, "
                f"first lock at word {result['lock_words']}")
    return result


def held_time(front, theta):
    """Sample time in s that the CDR holds at theta UI from grid index 0, taken within the UI of the phase grid. A
    whole UI of code wraps moves every sample on to the next bit, which the logic's word alignment and checker follow,
    while the model's survey compares each sample with its own bit."""
    if theta is None or isinstance(theta, bool) or not np.isfinite(theta):
        raise ValueError(f"theta {theta!r} is not a phase")
    return front.sample_time(float(theta) % 1.0)


def trained(result):
    """True when training ended locked with no flag of failure."""
    flags = result["flags"]
    return bool(flags["locked"]) and not any(flags[name] for name in ("cal_fail", "cal_timeout", "adapt_timeout", "check_timeout"))


def defaults(params):
    """Model inputs still at plan defaults, as figures, scalars in ps and mV and arrays by their mean."""
    figures = {}
    for name in params.defaults():
        value = float(np.mean(getattr(params, name)))
        if name == "thresholds":
            figures["default_threshold_spacing_mv"] = 1e3 * float(np.mean(np.diff(params.thresholds, axis=1)))
        elif name in ("ui", "edge", "tau_main", "track_main", "tau_bank", "track_bank", "aperture"):
            figures[f"default_{name}_ps"] = 1e12 * value
        elif name in ("cal_thresholds", "trim_step", "noise_rms", "lsb"):
            figures[f"default_{name}_mv"] = 1e3 * value
        else:
            figures[f"default_{name}"] = value
    return figures


def margin_shortfall(survey, sample_time, alpha, tap, trim):
    """Noise-free margins at one sampling time, in mV, at the trained codes and at the best alpha and tap over
    every code, the best codes, and how far the trained margin falls short of the best."""
    if alpha not in range(link.CODES) or tap not in search.RTL_TAPS:
        raise ValueError(f"alpha {alpha} or tap {tap} is not a code of the logic")
    found = search.margin(survey, sample_time, alpha, tap, trim)
    best_alpha, best_tap, best = search.best_codes(survey, sample_time, trim)
    return {"margin_shortfall_mv": 1e3 * (best - found), "trained_margin_mv": 1e3 * found, "best_margin_mv": 1e3 * best,
            "best_alpha": best_alpha, "best_tap": best_tap}


def phase_figures(survey, chosen, held, alpha, tap, trim):
    """The sample time that the CDR holds less the model's chosen one, in ps, and noise-free margins in mV at the
    trained codes and trims: at the held time, the best over the UI around the chosen time, and how far the held
    margin falls short of that best."""
    if alpha not in range(link.CODES) or tap not in search.RTL_TAPS:
        raise ValueError(f"alpha {alpha} or tap {tap} is not a code of the logic")
    if not np.isfinite(chosen) or not np.isfinite(held) or abs(held - chosen) > survey.params.ui / 2:
        raise ValueError(f"the held sample time {held!r} s is not within half a UI of the chosen {chosen!r} s")
    at_held = search.margin(survey, held, alpha, tap, trim)
    best_time, best = search.best_sample_time(survey, chosen, alpha, tap, trim)
    return {"cdr_phase_ps": 1e12 * (held - chosen), "cdr_margin_mv": 1e3 * at_held, "best_phase_margin_mv": 1e3 * best,
            "cdr_margin_shortfall_mv": 1e3 * (best - at_held), "best_phase_ps": 1e12 * (best_time - chosen)}


def jitter_figures(result):
    """Jitter tolerance in UI peak to peak at each frequency of the sweeps, by name."""
    found = result["jitter_ui_pp"]
    if len(found) != len(training.JITTER_HZ):
        raise ValueError(f"jitter tolerance at {len(found)} frequencies, not {len(training.JITTER_HZ)}")
    return {f"jtol_{hz / 1e6:g}mhz_ui_pp": float(value) for hz, value in zip(training.JITTER_HZ, found)}


def model_figures(corner, first):
    """Training from reset on the model with the blocks measured here, on the 14 dB cable and, side by side, on the
    20 dB cable, each with its CDR pulling in from off the model's choice on that cable. On each cable the model's
    margin and error-rate estimate are taken at the codes and trims that the logic trained to and at the sample time
    that its CDR holds: the noise-free margin against the best codes and against the best sample time, the
    horizontal opening at a 1e-12 estimate and the estimate itself, with the comparator noise, the worst offset that
    the offset row allows and the assumed sampling jitter. The 14 dB training then gives the loop's tolerance of
    sinusoidal jitter."""
    params, pulse, phase = first["params"], first["pulse"], first["phase"]
    longer = channel_pulse(corner, CABLE_20DB)
    far_phase, far_alpha, far_tap, _ = search.choose(longer, params, trim=first["trim"])
    corner.step(f"model's choice on the 20 dB cable: phase {far_phase * 1e12:.1f} ps, alpha {far_alpha}, tap {far_tap}")
    result, far_result = together(lambda: train(corner, "training", params, pulse, phase, trace=True, jitter=True),
                                  lambda: train(corner, "training_20db", params, longer, far_phase))

    # 14 DB CABLE
    # Alpha and tap count as settled once adaptation has ended in an attempt that locks. Without a lock within the
    # budget the figure is every word run, a bound that the row then fails; so is the lock word without any lock.
    settled = trained(result)
    if not settled:
        corner.step(f"training did not lock within {TRAINING_BUDGET} words; settle_words is the {result['words']} words "
                    "run, and the phase figures are where the CDR ended")
    locked_at = result["lock_words"] if result["lock_words"] is not None else result["words"]
    figures = {"settle_words": result["settle_words"] if settled else result["words"], "trained_alpha": result["alpha"],
               "trained_tap": result["tap"], "locked": int(settled), "attempts": result["attempts"],
               "lock_words": locked_at}

    survey = search.Survey(pulse, params)
    steps = plant.line_steps(result["trim_lines"])
    chosen, held = phase + params.aperture, result["held_time"]
    held_phase = phase_figures(survey, chosen, held, result["alpha"], result["tap"], steps)
    corner.step(f"CDR holds {held_phase['cdr_phase_ps']:+.1f} ps from the model's choice, margin "
                f"{held_phase['cdr_margin_mv']:.1f} mV there; the best over the UI at the trained codes is "
                f"{held_phase['best_phase_margin_mv']:.1f} mV at {held_phase['best_phase_ps']:+.1f} ps")
    figures |= {name: value for name, value in held_phase.items() if name != "best_phase_ps"}
    figures["heye_ui"] = search.horizontal_opening(survey, held, result["alpha"], result["tap"], trim=steps, offset=OFFSET_ROW)
    times, rates = search.bathtub(survey, held, result["alpha"], result["tap"], trim=steps, offset=OFFSET_ROW)
    (corner.folder / "bathtub.json").write_text(json.dumps({"corner": corner.name, "ui": times.tolist(), "log10_ber": rates.tolist(),
                                                            "alpha": result["alpha"], "tap": result["tap"],
                                                            "cdr_phase_ps": held_phase["cdr_phase_ps"]}))
    shortfall = margin_shortfall(survey, held, result["alpha"], result["tap"], steps)
    corner.step(f"noise-free margin at the held sample time and the trained alpha {result['alpha']}, tap {result['tap']}: "
                f"{shortfall['trained_margin_mv']:.1f} mV; best {shortfall['best_margin_mv']:.1f} mV at alpha "
                f"{shortfall['best_alpha']}, tap {shortfall['best_tap']}")
    figures |= shortfall

    # JITTER TOLERANCE
    figures |= jitter_figures(result)
    for sweep, found in zip(result["jitter"], result["jitter_ui_pp"]):
        last = sweep["steps"][-1] if sweep["steps"] else None
        ending = ("the training before it did not lock" if last is None else
                  "every amplitude passed" if training.step_passes(last) else
                  f"{last['ui_pp']} UI lost the lock" if last["lost"] else
                  f"{last['ui_pp']} UI failed with {last['errors_after'] - last['errors_before']} new checker mismatches")
        corner.step(f"jitter tolerance at {sweep['hz'] / 1e6:g} MHz: {found} UI pp, {training.hold_words(sweep['hz'])} "
                    f"words an amplitude; {ending}")
    corner.step(f"the jitter tolerance is taken with the comparator noise alone ({1e3 * float(np.mean(params.noise_rms)):.3f} "
                "mV rms, noise_mv), no random jitter and no comparator offset beyond the case's (none), on the "
                "14 dB cable")

    # 20 DB CABLE
    # These figures gate nothing, so they are given at the codes and phase the logic ended with even without a lock.
    far_settled = trained(far_result)
    if not far_settled:
        corner.step(f"training on the 20 dB cable did not lock within {TRAINING_BUDGET} words (flags {far_result['flags']}); "
                    "its figures are at the codes and phase it ended with")
    far = search.Survey(longer, params)
    far_steps = plant.line_steps(far_result["trim_lines"])
    far_time = far_result["held_time"]
    far_codes = (far_result["alpha"], far_result["tap"])
    far_margins = margin_shortfall(far, far_time, *far_codes, far_steps)
    far_phase_figures = phase_figures(far, far_phase + params.aperture, far_time, *far_codes, far_steps)
    corner.step(f"20 dB cable: CDR holds {far_phase_figures['cdr_phase_ps']:+.1f} ps from the model's choice; noise-free "
                f"margin there {far_margins['trained_margin_mv']:.1f} mV at the trained alpha {far_codes[0]}, tap "
                f"{far_codes[1]}, {1e3 * search.margin(far, far_time, far_alpha, far_tap, far_steps):.1f} mV at the model's "
                f"alpha {far_alpha}, tap {far_tap}, best {far_margins['best_margin_mv']:.1f} mV at alpha "
                f"{far_margins['best_alpha']}, tap {far_margins['best_tap']}; best over the UI at the trained codes "
                f"{far_phase_figures['best_phase_margin_mv']:.1f} mV at {far_phase_figures['best_phase_ps']:+.1f} ps")
    figures |= {"log10_ber_20db": search.log10_error_rate(far, far_time, *far_codes, trim=far_steps, offset=OFFSET_ROW),
                "heye_ui_20db": search.horizontal_opening(far, far_time, *far_codes, trim=far_steps, offset=OFFSET_ROW),
                "alpha_20db": far_codes[0], "tap_20db": far_codes[1], "locked_20db": int(far_settled),
                "model_alpha_20db": far_alpha, "model_tap_20db": far_tap, "margin_20db_mv": far_margins["trained_margin_mv"],
                "best_margin_20db_mv": far_margins["best_margin_mv"],
                "cdr_phase_20db_ps": far_phase_figures["cdr_phase_ps"],
                "cdr_margin_shortfall_20db_mv": far_phase_figures["cdr_margin_shortfall_mv"]}
    figures |= {"noise_mv": 1e3 * float(np.mean(params.noise_rms)), "offset_mv": 1e3 * OFFSET_ROW,
                "jitter_ps": 1e12 * search.JITTER_RMS}
    return figures | defaults(params)


# LANE

def lane_run(corner, name, bits, phase, lead, alpha, lines):
    """Whole transistor lane from the transmitter's first bit. The phases start lead UI before bit 0's sampling
    edge, so that bit 0 falls on the even path for an even lead and on the odd path for an odd one."""
    edge = phase - lead * UI
    stop = phase + (len(bits) + TAIL + 0.25) * UI
    deck = receiver(alpha, [0] * 14, logic_lines=lines) + transmitter(bits=bits) + sources.phase_sources(edge, stop)
    deck += [f".tran {TSTEP_LANE} {sources.number(stop)}"]
    return corner.simulate(name, deck, ["i(vsupply)", *SHARED, *WORD], whole=True, span=(stop - edge) / UI)


def lane_runs(corner, phase, logic):
    """Both transistor lane runs on the logic's codes, PRBS starting on each path."""
    bits = prbs.prbs7(LANE_BITS)
    code, lines = logic["alpha"], logic["trim_lines"]
    tables = together(lambda: lane_run(corner, "lane_even", bits, phase, CLOCK_LEAD, code, lines),
                      lambda: lane_run(corner, "lane_odd", bits, phase, CLOCK_LEAD + 1, code, lines))
    return bits, tables


def odd_start_y(bits, pulse, params, phase, alpha, tap, steps):
    """The model's y(n) for the lane run whose bit n falls on parity (n + 1) % 2: its own run with the parities of
    every block figure and trim swapped."""
    swapped = replace(params, **{name: getattr(params, name)[::-1] for name in PARITY_FIELDS})
    return link.simulate(bits, pulse, swapped, phase, alpha, tap, seed=1, trim=np.asarray(steps)[::-1]).y


def lane_phase(first, logic):
    """The lane's phase in s, transmitter bit start to ckp edge: the sample time that the logic's CDR holds on the
    model, less the delay from ckp to the master opening."""
    return logic["held_time"] - first["timing"].aperture


def lane_figures(corner, first, measured, logic, bits, tables):
    """Errors through the DFE at the logic's tap and at the neighbouring taps where the model predicts an open eye,
    the eye against the model's, the least margin of both runs from the DFE's thresholds in operation, and the
    energy of the lane runs, all at the phase that the logic's CDR holds on the model."""
    params, phase, alpha, tap = measured["params"], lane_phase(first, logic), logic["alpha"], logic["tap"]
    pulse, tck, steps = first["pulse"], first["timing"].aperture, plant.line_steps(logic["trim_lines"])
    words = {name: read_codes(table, corner.vdd) for name, table in zip(("even", "odd"), tables)}

    # BITS THROUGH THE DFE
    survey = search.Survey(pulse, params)
    neighbours = [other for other in (tap - 1, tap + 1) if other in search.RTL_TAPS
                  and search.margin(survey, phase + tck, alpha, other, steps) > 0]
    errors = compared = neighbour_errors = 0
    for used in [tap, *neighbours]:
        for name, table in zip(("even", "odd"), tables):
            folder = corner.folder / f"dfe_{name}" / f"tap{used}"
            folder.mkdir(parents=True, exist_ok=True)
            decided = through_dfe(words[name], used, folder)
            found, count, offset = measure.align_and_count(bits[START_UP:], decided, min_bits=prbs.PERIOD)
            corner.step(f"{name} start, tap {used}: {found} errors in {count} bits at decision offset {offset}")
            if used == tap:
                errors, compared = errors + found, compared + count
            else:
                neighbour_errors += found
    corner.step(f"neighbouring taps where the model predicts an open eye: {neighbours}")

    # EYE AT THE EQUALISER OUTPUT, EVEN START
    table = tables[0]
    when = np.arange(LANE_BITS) * UI + phase + tck
    samples = run_samples(tables, corner.vdd, when)
    measured_y = samples[0]
    modelled = link.simulate(bits, pulse, params, phase, alpha, tap, seed=1, trim=steps)
    keep = np.flatnonzero(~np.isnan(measured_y))
    keep = keep[keep >= START_UP]
    eye_transistors = measure.vertical_opening(measured_y[keep], bits[keep], previous=bits[keep - 1])
    eye_model = measure.vertical_opening(modelled.y[keep], bits[keep], previous=bits[keep - 1])
    (corner.folder / "eye.json").write_text(json.dumps({
        "corner": corner.name, "bits": bits[keep].tolist(), "previous": bits[keep - 1].tolist(),
        "transistors": measured_y[keep].tolist(), "model": modelled.y[keep].tolist(), "alpha": alpha, "tap": tap}))

    # LEAST MARGIN, BOTH RUNS
    # The thresholds in operation stand from the shared node at zero input, which the transistor samples carry
    # and the model's do not, so the transistor thresholds add it.
    rule = search.decision_thresholds(params, tap, steps)
    zero_input = first["figures"][2][:, [alpha]]
    model_samples = np.array([modelled.y, odd_start_y(bits, pulse, params, phase, alpha, tap, steps)])
    model_samples[np.isnan(samples)] = np.nan
    least = least_margin(samples, bits, rule + zero_input)
    least_model = least_margin(model_samples, bits, rule)
    used = np.count_nonzero(~np.isnan(samples[:, START_UP:]))
    corner.step(f"least margin from the DFE's thresholds over {used} samples of both runs: transistors {least * 1e3:.1f} mV, "
                f"model {least_model * 1e3:.1f} mV")

    # ENERGY, EVEN START
    window = table["time"] >= when[keep[0]]
    charge = measure.supply_charge(table["time"][window], -table["i(vsupply)"][window])
    span = table["time"][window][-1] - table["time"][window][0]
    lane_cpu = corner.cpu["lane_even"] + corner.cpu["lane_odd"]
    figures = {"errors": errors, "bits": compared, "veye_error_pct": measure.agreement_pct(eye_model, eye_transistors),
               "pj_per_bit": measure.energy_pj_per_bit(charge, corner.vdd, span / UI),
               "cpu_s_per_bit": lane_cpu / (2 * (LANE_BITS + CLOCK_LEAD + TAIL)), "bits_simulated": 2 * LANE_BITS,
               "veye_model_mv": 1e3 * eye_model, "veye_transistors_mv": 1e3 * eye_transistors, "phase_ps": 1e12 * phase,
               "cdr_phase_ps": 1e12 * (phase - first["phase"]),
               "least_margin_mv": 1e3 * least, "least_margin_model_mv": 1e3 * least_model}
    if neighbours:
        figures |= {"neighbour_tap_errors": neighbour_errors, "neighbour_taps": len(neighbours)}
    return figures


def run(corner, mode):
    """Block measurements and the model. The model bench trains the logic on the model and gives the model's
    figures. The lane bench trains the logic on the model with the plan's thresholds in operation and trim step,
    runs both lanes on its codes at the phase that its CDR holds, and meanwhile measures the thresholds with its
    trims and the trim steps, and trains the logic once more on the model with them."""
    first = first_blocks(corner, channel_pulse(corner), walk=mode == "lane")
    if mode == "model":
        figures = model_figures(corner, first)
    else:
        logic = train(corner, "training", first["params"], first["pulse"], first["phase"])
        if not trained(logic):
            raise measure.MeasureError(f"the logic did not train on the model: flags {logic['flags']}")
        measured, (bits, tables) = together(lambda: thresholds_in_place(corner, first, logic),
                                            lambda: lane_runs(corner, lane_phase(first, logic), logic))
        again = measured["again"]
        same = trained(again) and [again[key] for key in ("alpha", "tap", "trim_lines")] == [logic[key] for key in ("alpha", "tap", "trim_lines")]
        corner.step(f"training on the measured thresholds {'gives the same codes' if same else 'gives other codes'}")
        figures = {"threshold_error_mv": 1e3 * measured["threshold_error"], "alpha_code": logic["alpha"], "dfe_tap": logic["tap"],
                   "settle_words": logic["settle_words"], "tck2smp_ps": 1e12 * first["timing"].aperture,
                   "phase_choice_shift_ps": 1e12 * (measured["phase"] - first["phase"]),
                   "measured_training_alpha": again["alpha"], "measured_training_tap": again["tap"],
                   "measured_training_same": int(same),
                   "measured_training_cdr_phase_ps": 1e12 * again["cdr_phase"]}
        figures |= lane_figures(corner, first, measured, logic, bits, tables)
    lanes = ("lane_even", "lane_odd")
    figures["cpu_s_blocks"] = sum(cpu for name, cpu in corner.cpu.items() if name not in lanes)
    figures["cpu_s"] = sum(corner.cpu.values())
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane", "model"], help="model stops after the block measurements, training and the model's figures")
    mode = parser.parse_args().mode
    if mode == "lane":
        cores.SPARE = LANE_SPARE
    corner = Corner()
    try:
        figures = run(corner, mode)
    except (spice.SimulationError, readout.ReadoutError, measure.MeasureError, channel.ResponseError, training.TrainingError,
            ValueError) as error:
        sys.exit(f"lane: {error}")
    corner.log("CPU s by run: " + ", ".join(f"{name} {cpu:.0f}" for name, cpu in corner.cpu.items()))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
