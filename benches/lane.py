#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import readout  # noqa: E402
import sources  # noqa: E402
import spice  # noqa: E402
from model import channel, link, measure, prbs, search  # noqa: E402

UI = 1 / 1.2e9
EDGE = 40e-12
LANE_BITS = 137  # per run, 129 compared; two runs start the PRBS on opposite paths
FIRST_EDGE = 2e-9
TAIL = 12  # UI after the last bit for the demux and word latency
CLOCK_LEAD = 6  # UI of clocking before bit 0 reaches the sampler; the phases are idle before that
CIRCUITS = [ROOT / "circuits/rx_fe.sp", ROOT / "circuits/rx_top.sp", ROOT / "benches/channel_10m.sp", ROOT / "benches/tx.sp"]
SHARED = ["sep", "sen", "sop", "son", "cke", "cko", "smp"]
WORD = [f"v(d{bit})" for bit in range(12)] + ["v(clk300)"]
CONTROL_LOAD = "1k"
TSTEP = "100p"  # print step and largest time step; edges are resolved by the truncation-error control
START_UP = 8  # bits after the transmitter starts, whose history is the idle line


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not os.environ.get(name)]
        if missing:
            sys.exit(f"lane: {', '.join(missing)} not set; run it through signoff (make lane)")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.cpu = {}

    def simulate(self, name, lines, vectors, whole):
        """Runs a deck and returns its waveforms, with the front end's nets under their own names."""
        names = [probe(vector, whole) if vector in SHARED else vector for vector in vectors]
        body = "\n".join(lines + save(names, f"{name}.txt", whole))
        _, self.cpu[name] = spice.run(name, body, self.folder, [self.header, self.netlist, *CIRCUITS])
        table = spice.read_table(self.folder / f"{name}.txt", ["time", *names])
        return {vector: table[name] for vector, name in zip(["time", *vectors], ["time", *names])}

    def log(self, text):
        with open(self.folder / "lane.log", "a") as handle:
            handle.write(text + "\n")


def together(*calls):
    """Runs independent simulations at once, one ngspice thread each, and returns their results in order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


# BENCH PIECES

def receiver(alpha, trims, cal=0, sel=0, whole=True):
    """The receiver (whole, or its front end up to the comparator latches) and its static control inputs, driven
    as the logic would through 1 kohm. alpha is a code or a list of (time, code) steps."""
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
    static = {"cal": cal} | {f"sel{bit}": sel >> bit & 1 for bit in range(3) if whole}
    static |= {f"trim{bit}": level for bit, level in enumerate(trim_lines(trims))}
    for at, (net, level) in enumerate(static.items()):
        lines += [f"vctl{at} ctl{at} 0 {{{level}*vdd}}", f"rctl{at} ctl{at} {net} {CONTROL_LOAD}"]
    for bit in range(3):
        points = [(0.0, schedule[0][1] >> bit & 1)]
        for when, code in schedule[1:]:
            points += [(when, points[-1][1]), (when + EDGE, code >> bit & 1)]
        pwl = " ".join(f"{time!r} {{{level}*vdd}}" for time, level in points)
        lines += [f"valpha{bit} alphae{bit} 0 PWL({pwl})", f"ralpha{bit} alphae{bit} alpha{bit} {CONTROL_LOAD}"]
    if whole:
        lines += [f"cout{bit} d{bit} 0 5f" for bit in range(12)] + ["cout12 clk300 0 5f"]
    else:
        lines += [f"cq{bank}{k} q{bank}{k} 0 4f" for bank in "eo" for k in range(1, 8)]
        lines += ["* the encoders' inputs stand in for their gates"] * 0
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


def probe(name, whole=True):
    """A front-end net as ngspice names it. The comparator clocks are ports of rx_fe, so they carry the name
    of the net outside it."""
    if name in ("cke", "cko"):
        return f"v(xrx.{name})" if whole else f"v({name})"
    return f"v(xrx.{'xfe.' * whole}{name})"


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
        positive = "PWL(" + " ".join(f"{t!r} {common + v / 2!r}" for t, v in zip(times, values)) + ")"
        negative = "PWL(" + " ".join(f"{t!r} {common - v / 2!r}" for t, v in zip(times, values)) + ")"
    lines = [f"vemfp emfp 0 {positive}", f"vemfn emfn 0 {negative}"]
    if through_channel:
        return lines + ["xtx emfp emfn txp txn bench_tx", "xch txp txn padp padn twinax10m"]
    return lines + ["xtx emfp emfn padp padn bench_tx"]


def save(vectors, file, whole):
    """Start-up and the waveforms to keep. The latches of the clock and demux blocks defeat ngspice's gmin and
    source stepping, so the operating point comes from a short transient with the bias nodes set where the
    ratiometric pad divider and ladder hold them: vcm at vdd/4 and 20 mV taps of vdd/60."""
    inner = "xrx." + "xfe." * whole
    bias = ["v(padp)={vdd/4}", "v(padn)={vdd/4}", f"v({inner}vcm)={{vdd/4}}"]
    bias += [f"v({inner}t<{k}>)={{vdd/4+({k}-4)*vdd/60}}" for k in range(9)]
    # KLU gave the same time points and iterations as Sparse 1.3 on a 62 ns piece of the lane at tt, with
    # waveforms within 0.11 mV, in 19% less CPU time; with only the vectors read saved, that piece took
    # 327 MB against 720 MB. Fifteen digits keep the time column rising through ngspice's shortest steps.
    return [".options klu", ".save " + " ".join(vectors), ".ic " + " ".join(bias), ".control", "set wr_singlescale",
            "set wr_vecnames", "option numdgt=15",
            "optran 0 0 0 10p 3n 0", "run", f"wrdata {file} " + " ".join(vectors), ".endc"]


# READING THE RUNS

def master_instants(table, vdd):
    return readout.crossings(table["time"], table["smp"], vdd / 2, rising=False)


def shared_samples(table, vdd, when):
    """y(n) in V for each sampling instant in when: the shared node of its parity at the next edge of that
    parity's comparator clock, or nan where none follows within 1.2 UI."""
    found = np.full(len(when), np.nan)
    for p, n, clock in (("sep", "sen", "cke"), ("sop", "son", "cko")):
        edges = readout.crossings(table["time"], table[clock], vdd / 2, rising=True)
        values = np.interp(edges, table["time"], table[p] - table[n])
        mine = readout.next_edge_values(edges, values, when, 1.2 * UI)
        found = np.where(np.isnan(found), mine, found)
    return found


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


# BLOCK MEASUREMENTS AT THIS CORNER

def clock_delay(corner):
    """Delay in s from a ckp source edge to the master switch opening, which the model adds to its phase."""
    stop = FIRST_EDGE + 10.25 * UI  # off every edge: a breakpoint at the stop time stalls ngspice
    lines = receiver(0, [0] * 14, whole=False) + transmitter(levels=[0.0], start=1e-9, through_channel=False, common=corner.vdd / 4)
    lines += sources.phase_sources(FIRST_EDGE, stop) + [f".tran {TSTEP} {stop}"]
    table = corner.simulate("clock", lines, ["smp"], whole=False)
    falls = master_instants(table, corner.vdd)
    edges = np.round((falls - FIRST_EDGE) / UI - 0.3).astype(int)
    late = falls - FIRST_EDGE - edges * UI
    settled = edges >= 4
    even, odd = late[settled & (edges % 2 == 0)], late[settled & (edges % 2 == 1)]
    if len(even) < 2 or len(odd) < 2:
        raise spice.SimulationError("the master switch opened fewer than four times in the clock run")
    if max(np.ptp(even), np.ptp(odd)) > 5e-12 or abs(np.median(even) - np.median(odd)) > 0.1 * UI:
        raise spice.SimulationError(f"the master opening wanders: even {even * 1e12} ps, odd {odd * 1e12} ps")
    corner.log(f"ckp to master opening: even {np.median(even) * 1e12:.1f} ps, odd {np.median(odd) * 1e12:.1f} ps")
    return float(0.5 * (np.median(even) + np.median(odd)))


def pattern_run(corner, name, levels, alpha, tck, probes=()):
    """Receiver fed at its pads with one level per UI centred on each sampling instant, bit n on parity n % 2."""
    instant = FIRST_EDGE + tck + 2 * UI
    start = instant - UI / 2
    stop = start + (len(levels) + 2) * UI
    schedule = [(start + at * UI, code) for at, code in alpha] if isinstance(alpha, list) else alpha
    lines = receiver(schedule, [0] * 14, whole=False) + transmitter(levels=levels, start=start, through_channel=False, common=corner.vdd / 4)
    lines += sources.phase_sources(FIRST_EDGE, stop) + [f".tran {TSTEP} {stop}"]
    table = corner.simulate(name, lines, [*SHARED, *probes], whole=False)
    when = instant + UI * np.arange(len(levels))
    return table, when, shared_samples(table, corner.vdd, when)


ALPHA_STEP = 0.2  # V differential EMF, 100 mV at the pads
ALPHA_SLOTS = [0, 0, 1, 0, 0, 1, 0, 0]  # a step on an even and on an odd sample for each code
QUIET = [0, 1, 7]  # slots with no step in the sample before them


def alpha_and_gain(corner, tck):
    """Realised alpha and gain per [parity, code] from isolated pad steps held in one sample on each parity."""
    levels, schedule = [], []
    for code in range(8):
        schedule.append((len(levels), code))
        levels += [ALPHA_STEP * slot for slot in ALPHA_SLOTS]
    _, _, y = pattern_run(corner, "alpha", levels, schedule, tck)
    pad = np.array(levels) / 2
    gain, previous_only = np.zeros((2, 8)), np.zeros((2, 8))
    for code in range(8):
        first = code * len(ALPHA_SLOTS)
        base = {parity: np.mean([y[first + at] for at in QUIET if (first + at) % 2 == parity]) for parity in (0, 1)}
        for step in (first + at for at, slot in enumerate(ALPHA_SLOTS) if slot):
            parity, after = step % 2, 1 - step % 2
            gain[parity, code] = (y[step] - base[parity]) / pad[step]
            previous_only[after, code] = (y[step + 1] - base[after]) / pad[step]
    return measure.realised_alpha(previous_only, gain), gain


def thresholds_in_place(corner, tck, gain, lsb, count=64):
    """Each comparator's threshold in V at its shared node, alpha 0, with the ladder and its six neighbours."""
    y_wanted = np.linspace(-4 * lsb, 4 * lsb, count)
    levels = list(2 * y_wanted / gain)
    probes = [f"v(q{bank}{k})" for bank in "eo" for k in range(1, 8)]
    table, when, y = pattern_run(corner, "thresholds", levels, 0, tck, probes)
    found = np.zeros((2, 7))
    for parity, (bank, clock) in enumerate((("e", "cke"), ("o", "cko"))):
        edges = readout.crossings(table["time"], table[clock], corner.vdd / 2, rising=True)
        mine = [n for n in range(parity, count, 2) if not np.isnan(y[n])]
        # q holds a decision until the next evaluation of its bank, so it is read just before that edge
        reads = readout.next_edge_values(edges, edges, when[mine] + 1.2 * UI, 2 * UI) - 10e-12
        keep = ~np.isnan(reads)
        for k in range(1, 8):
            q = np.interp(reads[keep], table["time"], table[f"v(q{bank}{k})"]) > corner.vdd / 2
            found[parity, k - 1] = readout.threshold_from_decisions(y[mine][keep], q.astype(int))
    return found


def block_parameters(corner, tck):
    """The model's figures for this corner. The threshold sweep spans the plan's gain at alpha 0, and both runs go at once."""
    plan = link.Params()
    (alpha, gain), thresholds = together(lambda: alpha_and_gain(corner, tck),
                                         lambda: thresholds_in_place(corner, tck, plan.gain[0, 0], plan.lsb))
    return link.Params(corner=corner.name, aperture=tck, alpha=alpha, gain=gain, thresholds=thresholds,
                       measured=("aperture", "alpha", "gain", "thresholds"))


def trim_codes(params):
    """Sign-magnitude trim per comparator (even 1..7, then odd 1..7): the signed step nearest each ideal threshold.
    Until the trim step and sign are measured in place every trim stays at zero, since a guessed sign would push
    the thresholds the wrong way."""
    if not {"trim_step", "trim_sign"} <= set(params.measured):
        return [0] * 14, np.zeros((2, 7), dtype=int)
    steps = np.round((link.plan_thresholds(params.lsb) - params.thresholds) / (params.trim_sign * params.trim_step))
    steps = np.clip(steps, -15, 15).astype(int)
    return [int(abs(step)) | (16 if step < 0 else 0) for step in steps.reshape(-1)], steps


# LANE

def lane_run(corner, name, bits, phase, lead, alpha, trims):
    """Whole transistor lane from the transmitter's first bit. The phases start lead UI before bit 0's sampling
    edge, so that bit 0 falls on the even path for an even lead and on the odd path for an odd one."""
    edge = phase - lead * UI
    stop = phase + (len(bits) + TAIL + 0.25) * UI
    lines = receiver(alpha, trims) + transmitter(bits=bits) + sources.phase_sources(edge, stop) + [f".tran {TSTEP} {stop}"]
    return corner.simulate(name, lines, ["i(vsupply)", *SHARED, *WORD], whole=True)


def run_lane(corner):
    tck = clock_delay(corner)
    return lane_figures(corner, tck, block_parameters(corner, tck))


def lane_figures(corner, tck, params):
    """The model's choice for this corner, then the transistor lane with it, and the figures of both."""
    response = channel.frequency_response(corner.header, [corner.netlist, *CIRCUITS[2:]], corner.folder / "channel")
    pulse = channel.pulse_response(*response, UI, EDGE)
    trims, steps = trim_codes(params)
    phase, alpha, tap, predicted = search.choose(pulse, params, trim=steps.reshape(2, 7))
    corner.log(f"tck {tck * 1e12:.1f} ps, phase {phase * 1e12:.1f} ps, alpha {alpha}, tap {tap}, predicted opening {predicted * 1e3:.1f} mV")
    corner.log(f"alpha {np.round(params.alpha, 3).tolist()}\ngain {np.round(params.gain, 3).tolist()}")
    corner.log(f"thresholds mV {np.round(params.thresholds * 1e3, 1).tolist()}\ntrim steps {steps.tolist()}")

    # TRANSISTOR LANE, PRBS STARTING ON EACH PATH
    bits = prbs.prbs7(LANE_BITS)
    tables = together(lambda: lane_run(corner, "lane_even", bits, phase, CLOCK_LEAD, alpha, trims),
                      lambda: lane_run(corner, "lane_odd", bits, phase, CLOCK_LEAD + 1, alpha, trims))

    # BITS THROUGH THE DFE
    errors = compared = 0
    for name, table in zip(("even", "odd"), tables):
        folder = corner.folder / f"dfe_{name}"
        folder.mkdir(exist_ok=True)
        decided = through_dfe(read_codes(table, corner.vdd), tap, folder)
        found, count, offset = measure.align_and_count(bits[START_UP:], decided, min_bits=prbs.PERIOD)
        corner.log(f"{name} start: {found} errors in {count} bits at decision offset {offset}")
        errors, compared = errors + found, compared + count

    # EYE AT THE EQUALISER OUTPUT, EVEN START
    table = tables[0]
    when = np.arange(LANE_BITS) * UI + phase + tck
    measured = shared_samples(table, corner.vdd, when)
    modelled = link.simulate(bits, pulse, params, phase, alpha, tap, seed=1, trim=steps.reshape(2, 7))
    keep = np.flatnonzero(~np.isnan(measured))
    keep = keep[keep >= START_UP]
    eye_transistors = measure.vertical_opening(measured[keep], bits[keep], previous=bits[keep - 1])
    eye_model = measure.vertical_opening(modelled.y[keep], bits[keep], previous=bits[keep - 1])
    (corner.folder / "eye.json").write_text(json.dumps({
        "corner": corner.name, "bits": bits[keep].tolist(), "previous": bits[keep - 1].tolist(),
        "transistors": measured[keep].tolist(), "model": modelled.y[keep].tolist(), "alpha": alpha, "tap": tap}))

    # ENERGY, EVEN START
    window = table["time"] >= when[keep[0]]
    charge = measure.supply_charge(table["time"][window], -table["i(vsupply)"][window])
    span = table["time"][window][-1] - table["time"][window][0]
    lane_cpu = corner.cpu["lane_even"] + corner.cpu["lane_odd"]
    return {"errors": errors, "bits": compared, "veye_error_pct": measure.agreement_pct(eye_model, eye_transistors),
            "pj_per_bit": measure.energy_pj_per_bit(charge, corner.vdd, span / UI),
            "cpu_s_per_bit": lane_cpu / (2 * (LANE_BITS + CLOCK_LEAD + TAIL)), "bits_simulated": 2 * LANE_BITS,
            "veye_model_mv": 1e3 * eye_model, "veye_transistors_mv": 1e3 * eye_transistors, "alpha_code": alpha,
            "dfe_tap": tap, "phase_ps": 1e12 * phase, "tck2smp_ps": 1e12 * tck, "cpu_s": sum(corner.cpu.values())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=["lane"])
    parser.parse_args()
    corner = Corner()
    try:
        figures = run_lane(corner)
    except (spice.SimulationError, readout.ReadoutError, measure.MeasureError, ValueError) as error:
        sys.exit(f"lane: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
