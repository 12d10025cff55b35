import functools
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
DECK = BENCHES / "div.sp"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(TESTS))
from sources import UI, number  # noqa: E402
from test_channel import run_ngspice  # noqa: E402
from test_clk_timing import figures, logical_lines  # noqa: E402

VDD = 1.2
HALF = VDD / 2
PS = 1e-12
SOURCE_RESISTANCE = 50  # bench_clk
CK_INPUT = 20e-15  # fake rx_div's load on ck and ckb
SUPPLY_RESISTANCE = 1440  # 1 mW from 1.2 V
EDGE = 40e-12
CKP_RISE = 30e-12  # 0 to 100 %, so 24 ps from 10 to 90 %
CKP_FALL = 45e-12
PARITY_DELAY = 50e-12  # after ckp falls
FIRST_START = 4  # ck edge on which ck2 first rises after rst_n rises at 2.9 ns
RESTART = 3  # ck edges from the release to ck2's first rise

MARKER = re.compile(r"\* ([A-Z][A-Z0-9 ]*[A-Z0-9])")
PORTS = ["ck", "ckb", "rst_n", "ckp", "ckn", "ck2", "ck4", "vdd", "vss"]


# DECK SECTIONS

def deck_text():
    return DECK.read_text()


def split_deck(text):
    """(netlist lines, measure lines): the measures run from the first .save or .tran line to the end."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith((".save", ".tran"))]
    if not starts:
        raise ValueError("the div deck has no .save or .tran line")
    measures = [line for line in lines[starts[0]:] if line.strip().lower() != ".end"]
    if not any(line.strip().lower() == ".control" for line in measures):
        raise ValueError("the div deck has no .control section after its .tran line")
    return lines[:starts[0]], measures


def netlist_sections(text):
    """{name: [lines]} for each section comment in capitals of the netlist, up to the next one."""
    found, current = {"": []}, ""
    for line in split_deck(text)[0]:
        match = MARKER.fullmatch(line.strip())
        if match:
            current = match[1]
            found[current] = []
        else:
            found[current].append(line)
    return found


def section(text, name):
    found = netlist_sections(text)
    if name not in found:
        raise ValueError(f"the div deck has no '* {name}' section")
    return found[name]


def parameters(text):
    """{name: value} of the deck's own .param lines ahead of its first section."""
    values = {}
    for line in logical_lines(section(text, "")):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                values[name.lower()] = float(value)
    for name in ("steps", "t_hold", "t_release"):
        if name not in values:
            raise ValueError(f"the div deck's .param line has no {name}")
    return values


def dut_instance(text):
    """The xdut line, checked for rx_div and its nodes."""
    lines = [line for line in logical_lines(section(text, "RESET")) if line.lower().startswith("xdut ")]
    if len(lines) != 1:
        raise ValueError("the div deck's RESET section has no single xdut line")
    words = lines[0].split()
    if words[-1] != "rx_div":
        raise ValueError("the div deck's xdut line does not instantiate rx_div")
    if words[1:-1] != PORTS:
        raise ValueError(f"the div deck's xdut nodes are {words[1:-1]}, not {PORTS}")
    return lines[0]


def source_values(line, kind):
    words = re.search(rf"(?i){kind}\((.*)\)", line)
    if not words:
        raise ValueError(f"no {kind} in {line[:40]}")
    return words[1].split()


def level(word):
    """A source value, with the interpolator's parameters at the step run's values."""
    return float(eval(word.strip("{}"), {"__builtins__": {}}, {"vdd": VDD, "steps": 1.0}))


def ck_rises(text):
    """{case: 50 % times of ck's rising EMF}, case 1 from the PULSE source and case 2 from the PWL."""
    lines = logical_lines(section(text, "INTERPOLATOR OUTPUT"))
    pulse = [line for line in lines if re.match(r"(?i)vpulse_ck\s+pulse_ck\s+0\s", line)]
    steps = [line for line in lines if re.match(r"(?i)vstep_ck\s+emf_ck\s+pulse_ck\s", line)]
    if len(pulse) != 1 or len(steps) != 1:
        raise ValueError("the div deck's INTERPOLATOR OUTPUT section lacks Vpulse_ck or Vstep_ck")

    words = source_values(steps[0], "PWL")
    points = [(float(words[n]), level(words[n + 1])) for n in range(0, len(words), 2)]
    stepped = [(start + end) / 2 for (start, low), (end, high) in zip(points, points[1:]) if low < HALF < high]

    delay, rise, _, _, period = map(float, source_values(pulse[0], "PULSE")[2:7])
    steady, time = [], delay + rise / 2
    while time < points[-1][0]:
        steady.append(time)
        time += period
    return {1: steady, 2: stepped}


# IDEAL DIVIDER

@dataclass
class Fake:
    delay: float = 30 * PS  # ckp after ck's EMF
    high: float = 400 * PS  # ckp high time, 48 % of ui
    ckn_skew: float = 2 * PS
    ckn: str = "complement"  # or "in phase" with ckp, or "stuck" high
    skews: dict = field(default_factory=lambda: {("ck2", "rise"): 6 * PS, ("ck2", "fall"): -3 * PS,
                                                ("ck4", "rise"): 8 * PS, ("ck4", "fall"): -2 * PS})
    edge_skews: dict = field(default_factory=dict)  # (net, case, edge): skew against ckp
    ckp_shifts: dict = field(default_factory=dict)  # (case, edge): ckp later by
    ckp_dropped: set = field(default_factory=set)  # (case, edge): no ckp pulse
    skipped: set = field(default_factory=set)  # (net, case, edge): toggle left out
    extra: set = field(default_factory=set)  # (case, edge): ck4 toggles where it would not
    glitches: set = field(default_factory=set)  # (net, case, edge): net turns back and forth after the edge
    runts: list = field(default_factory=list)  # (net, case, time, peak)
    missing: tuple = ()


@functools.lru_cache
def timing(text):
    """(ck rises by case, first ck edge of the hold, ck edge on which ck2 restarts) of a deck text."""
    rises, values = ck_rises(text), parameters(text)

    def first_edge(time):
        return next(n for n, rise in enumerate(rises[1]) if rise > time - 1 * PS)

    return rises, first_edge(values["t_hold"]), first_edge(values["t_release"]) + RESTART


def window_edge(text, window, index):
    """(case, ck edge) of an edge of an edge window, counted from the window's first edge."""
    starts = {"steady": (1, FIRST_START), "released": (1, timing(text)[2]), "steps": (2, FIRST_START)}
    case, start = starts[window]
    return case, start + index


def in_reset(text, case, edge):
    _, hold, restart = timing(text)
    return edge < FIRST_START or (case == 1 and hold <= edge < restart)


def waveforms(text, fake, case):
    """{net: (initial level, [(50 % time, level, ramp)])} of the fake's outputs and parity_even."""
    ckn_high = fake.ckn != "in phase"
    nets = {"ckp": (0, []), "ckn": (VDD * ckn_high, []), "ck2": (0, []), "ck4": (0, []), "parity_even": (0, [])}
    ck2 = ck4 = parity = 0
    for edge, rise in enumerate(timing(text)[0][case]):
        tp = rise + fake.delay + fake.ckp_shifts.get((case, edge), 0)
        tf = tp + fake.high
        if (case, edge) not in fake.ckp_dropped:
            nets["ckp"][1].extend([(tp, VDD, CKP_RISE), (tf, 0, CKP_FALL)])
        if fake.ckn == "complement":
            skew = fake.edge_skews.get(("ckn", case, edge), fake.ckn_skew)
            nets["ckn"][1].extend([(tp + skew, 0, EDGE), (tf + skew, VDD, EDGE)])
        elif fake.ckn == "in phase":
            nets["ckn"][1].extend([(tp, VDD, EDGE), (tf, 0, EDGE)])

        if in_reset(text, case, edge):
            next2 = next4 = 0
        else:
            next2 = ck2 if ("ck2", case, edge) in fake.skipped else 1 - ck2
            toggle4 = next2 > ck2 and ("ck4", case, edge) not in fake.skipped
            next4 = 1 - ck4 if toggle4 or (case, edge) in fake.extra else ck4
        for net, old, new in (("ck2", ck2, next2), ("ck4", ck4, next4)):
            if new != old:
                skew = fake.edge_skews.get((net, case, edge), fake.skews[net, "rise" if new else "fall"])
                nets[net][1].append((tp + skew, VDD * new, EDGE))
        for net, now in (("ck2", next2), ("ck4", next4)):
            if (net, case, edge) in fake.glitches:
                nets[net][1].extend([(tp + 150 * PS, VDD * (1 - now), EDGE), (tp + 250 * PS, VDD * now, EDGE)])
        ck2, ck4 = next2, next4

        # parity flop samples ck2 as ckp falls
        if ck2 != parity and ("parity_even", case, edge) not in fake.skipped:
            parity = ck2
            nets["parity_even"][1].append((tf + PARITY_DELAY, VDD * parity, EDGE))

    for net, runt_case, time, peak in fake.runts:
        if runt_case == case:
            nets[net][1].extend([(time, peak, EDGE), (time + 100 * PS, 0, EDGE)])
    return nets


def pwl(initial, transitions, scale):
    """PWL text of ramps centred on their 50 % times, each value times the case's scale."""
    points, value = [(0.0, initial)], initial
    for time, target, ramp in sorted(transitions):
        start, end = time - ramp / 2, time + ramp / 2
        if start <= points[-1][0]:
            raise ValueError(f"a ramp at {time:.4g} s overlaps the one before it")
        points.extend([(start, value), (end, target)])
        value = target
    return "PWL(" + " ".join(f"{number(time)} {{{number(value)}*{scale}}}" for time, value in points) + ")"


def output_sources(text, fake, net, ground):
    """Two PWL sources in series, each switched on by steps for its own case."""
    if net in fake.missing:
        return [f"r{net} {net} {ground} 1meg"]
    steady, stepped = waveforms(text, fake, 1)[net], waveforms(text, fake, 2)[net]
    return [f"v{net}_steady {net} {net}_steps {pwl(*steady, '(1-steps)')}",
            f"v{net}_steps {net}_steps {ground} {pwl(*stepped, 'steps')}"]


def fake_divider(text, fake):
    lines = [f".subckt rx_div {' '.join(PORTS)}",
             f"cck ck vss {CK_INPUT:g}",
             f"cckb ckb vss {CK_INPUT:g}",
             f"rsupply vdd vss {SUPPLY_RESISTANCE}"]
    for net in ("ckp", "ckn", "ck2", "ck4"):
        lines.extend(output_sources(text, fake, net, "vss"))
    return [*lines, ".ends"]


def bench_deck(fake=None, text=None):
    text = deck_text() if text is None else text
    fake = fake or Fake()
    dut_instance(text)
    preamble = [line for line in logical_lines(section(text, "")) if line.lower().startswith(".param")]
    lines = [
        "div measures on an ideal divider",
        f".include {BENCHES}/tx.sp",
        f".param vdd={VDD}",
        *preamble,
        *section(text, "SUPPLY"),
        *section(text, "INTERPOLATOR OUTPUT"),
        *fake_divider(text, fake),
        *section(text, "RESET"),
        *output_sources(text, fake, "parity_even", "0"),
        *split_deck(text)[1],
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RESULTS

def run(folder, fake=None, text=None):
    folder.mkdir()
    return figures(run_ngspice(bench_deck(fake, text), folder))


def figure(values, name):
    assert name in values, f"the div deck printed no {name}"
    assert values[name] is not None, f"the div figure {name} is not a number"
    return values[name]


def window_figures(values, window):
    return {name[len(window) + 1:]: figure(values, name) for name in values if name.startswith(window + "_")}


def signed_worst(low, high):
    return low if abs(low) > abs(high) else high


def steady(text, index):
    return window_edge(text, "steady", index)


# SECTIONS

@pytest.mark.parametrize("marker", ["SUPPLY", "INTERPOLATOR OUTPUT", "RESET"])
def test_missing_marker_fails(marker):
    text = deck_text().replace(f"* {marker}\n", "* \n")
    with pytest.raises(ValueError, match=marker):
        bench_deck(text=text)


def test_other_subcircuit_fails():
    text = deck_text().replace("vdd vss rx_div\n", "vdd vss rx_div_other\n")
    with pytest.raises(ValueError, match="rx_div"):
        bench_deck(text=text)


def test_fake_needs_no_kit():
    deck = bench_deck()
    assert "sg13" not in deck.lower() and "pdk_root" not in deck.lower()
    assert deck.count(".subckt rx_div ") == 1


def test_interpolator_edges():
    rises = ck_rises(deck_text())
    steady_steps = [later - earlier for earlier, later in zip(rises[1], rises[1][1:])]
    stepped = [later - earlier - UI for earlier, later in zip(rises[2], rises[2][1:])]
    assert rises[1][0] == pytest.approx(1.02e-9, abs=1e-15)
    assert rises[2][0] == pytest.approx(1.02e-9, abs=1e-15)
    assert max(steady_steps) == pytest.approx(UI, abs=1e-16) and min(steady_steps) == pytest.approx(UI, abs=1e-16)
    assert max(stepped) == pytest.approx(UI / 64, abs=1e-16)
    assert min(stepped) == pytest.approx(-UI / 64, abs=1e-16)


# KNOWN FIGURES

def test_known_figures(tmp_path):
    text, fake = deck_text(), Fake()
    values = run(tmp_path / "run", fake)
    rises, _, restart = timing(text)
    rise2, fall2 = fake.skews["ck2", "rise"] / PS, fake.skews["ck2", "fall"] / PS
    rise4, fall4 = fake.skews["ck4", "rise"] / PS, fake.skews["ck4", "fall"] / PS
    window_steps = {"steady": [0], "released": [0]}
    stepped = rises[2][FIRST_START:FIRST_START + 36]
    window_steps["steps"] = [(later - earlier - UI) / PS for earlier, later in zip(stepped, stepped[1:])]

    assert figure(values, "steady_edges") == 16
    assert figure(values, "released_edges") == 6
    assert figure(values, "steps_edges") == 36
    for window, steps in window_steps.items():
        found = window_figures(values, window)
        assert found["edge_errors"] == 0, window
        assert found["skew_ck2_min_ps"] == pytest.approx(fall2, abs=0.05), window
        assert found["skew_ck2_max_ps"] == pytest.approx(rise2, abs=0.05), window
        assert found["skew_ck4_min_ps"] == pytest.approx(fall4, abs=0.05), window
        assert found["skew_ck4_max_ps"] == pytest.approx(rise4, abs=0.05), window
        assert found["skew_ckn_min_ps"] == pytest.approx(fake.ckn_skew / PS, abs=0.05), window
        assert found["skew_ckn_max_ps"] == pytest.approx(fake.ckn_skew / PS, abs=0.05), window
        assert found["period_step_min_ps"] == pytest.approx(min(steps), abs=0.05), window
        assert found["period_step_max_ps"] == pytest.approx(max(steps), abs=0.05), window
    assert max(window_steps["steps"]) == pytest.approx(UI / 64 / PS, abs=1e-3)

    assert figure(values, "skew_ck2_ps") == pytest.approx(rise2, abs=0.05)
    assert figure(values, "skew_ck4_ps") == pytest.approx(rise4, abs=0.05)
    assert figure(values, "skew_ck2_rise_ps") == pytest.approx(rise2, abs=0.05)
    assert figure(values, "skew_ck2_fall_ps") == pytest.approx(fall2, abs=0.05)
    assert figure(values, "skew_ck4_rise_ps") == pytest.approx(rise4, abs=0.05)
    assert figure(values, "skew_ck4_fall_ps") == pytest.approx(fall4, abs=0.05)
    assert figure(values, "duty_ckp_pct") == pytest.approx(100 * fake.high / UI, abs=0.01)
    lag = SOURCE_RESISTANCE * CK_INPUT  # ck behind its EMF on a ramp
    assert figure(values, "delay_ckp_ps") == pytest.approx((fake.delay - lag) / PS, abs=0.1)
    assert figure(values, "rise_ckp_ps") == pytest.approx(0.8 * CKP_RISE / PS, abs=0.1)
    assert figure(values, "fall_ckp_ps") == pytest.approx(0.8 * CKP_FALL / PS, abs=0.1)
    assert figure(values, "div_mw") == pytest.approx(1e3 * VDD ** 2 / SUPPLY_RESISTANCE, rel=1e-3)
    assert figure(values, "cin_ck_ff") == pytest.approx(CK_INPUT / 1e-15, rel=0.03)
    release = (rises[1][restart] + fake.delay + fake.skews["ck2", "rise"] - parameters(text)["t_release"]) / UI
    assert figure(values, "release_cycles") == pytest.approx(release, abs=1e-4)
    assert figure(values, "release_cycles") == pytest.approx(RESTART + 36 * PS / UI, abs=1e-4)

    assert figure(values, "parity_errors") == 0
    assert figure(values, "reset_held_pct") == pytest.approx(0, abs=0.01)
    assert figure(values, "reset_ok") == 1
    assert figure(values, "steps_ok") == 1
    assert figure(values, "failures") == 0


@pytest.mark.parametrize("percent, delay", [(40, 180), (60, 90)])
def test_duty_and_delay_known(tmp_path, percent, delay):
    values = run(tmp_path / "run", Fake(high=percent / 100 * UI, delay=delay * PS))
    assert figure(values, "duty_ckp_pct") == pytest.approx(percent, abs=0.01)
    lag = SOURCE_RESISTANCE * CK_INPUT
    assert figure(values, "delay_ckp_ps") == pytest.approx(delay - lag / PS, abs=0.1)
    assert figure(values, "failures") == 0


# WORST SKEWS

def direction(net, index):
    """Whether net rises at an edge of the steady window: ck2 rises on even edges, ck4 on every fourth."""
    return index % 2 == 0 if net == "ck2" else index % 4 == 0


# (net, edge of the steady window, its skew in ps), so that the minimum and the maximum each come
# from a rising edge and from a falling one, and each wins the signed worst. ck4 moves on even edges only.
PLANTED = [("ck2", 6, 11), ("ck2", 7, 11), ("ck2", 6, -9), ("ck2", 7, -9),
           ("ck4", 4, 13), ("ck4", 6, 13), ("ck4", 4, -11), ("ck4", 6, -11)]


@pytest.mark.parametrize("net, index, skew", PLANTED)
def test_worst_skew_in_both_orders(tmp_path, net, index, skew):
    text, fake = deck_text(), Fake()
    fake.edge_skews[(net, *steady(text, index))] = skew * PS
    values = run(tmp_path / "run", fake)

    rises = {fake.skews[net, "rise"] / PS}
    falls = {fake.skews[net, "fall"] / PS}
    (rises if direction(net, index) else falls).add(skew)
    low, high = min(rises | falls), max(rises | falls)
    assert figure(values, f"steady_skew_{net}_min_ps") == pytest.approx(low, abs=0.05)
    assert figure(values, f"steady_skew_{net}_max_ps") == pytest.approx(high, abs=0.05)
    assert figure(values, f"skew_{net}_ps") == pytest.approx(signed_worst(low, high), abs=0.05)
    assert figure(values, f"skew_{net}_rise_ps") == pytest.approx(max(rises), abs=0.05)
    assert figure(values, f"skew_{net}_fall_ps") == pytest.approx(max(falls), abs=0.05)
    assert figure(values, f"released_skew_{net}_max_ps") == pytest.approx(fake.skews[net, "rise"] / PS, abs=0.05)
    assert figure(values, "failures") == 0


@pytest.mark.parametrize("skew", [-5, 9])
def test_ckn_skew_in_both_orders(tmp_path, skew):
    text, fake = deck_text(), Fake()
    fake.edge_skews[("ckn", *steady(text, 5))] = skew * PS
    values = run(tmp_path / "run", fake)
    usual = fake.ckn_skew / PS
    assert figure(values, "steady_skew_ckn_min_ps") == pytest.approx(min(usual, skew), abs=0.05)
    assert figure(values, "steady_skew_ckn_max_ps") == pytest.approx(max(usual, skew), abs=0.05)
    assert figure(values, "failures") == 0


@pytest.mark.parametrize("shift", [7, -4])
def test_period_step_in_both_orders(tmp_path, shift):
    text, fake = deck_text(), Fake()
    case, start = steady(text, 5)
    fake.ckp_shifts = {(case, edge): shift * PS for edge in range(start, len(timing(text)[0][case]))}
    values = run(tmp_path / "run", fake)
    assert figure(values, "steady_period_step_min_ps") == pytest.approx(min(shift, 0), abs=0.05)
    assert figure(values, "steady_period_step_max_ps") == pytest.approx(max(shift, 0), abs=0.05)
    assert figure(values, "released_period_step_max_ps") == pytest.approx(0, abs=0.05)
    assert figure(values, "failures") == 0


# EDGE ERRORS

def edge_faults(text):
    """{fault: (fake, edge errors of the steady, released and steps windows, parity errors)}."""
    high = Fake().high
    return {
        "ck4_missing": (Fake(skipped={("ck4", *steady(text, 6))}), (1, 0, 0), 0),  # 7 ck4 edges in 16
        "ck4_extra": (Fake(extra={steady(text, 5)}), (2, 0, 0), 0),  # 9 ck4 edges, one where ck2 falls
        "ck4_where_ck2_falls": (Fake(extra={steady(text, 5)}, skipped={("ck4", *steady(text, 6))}), (1, 0, 0), 0),
        "ckp_missing": (Fake(ckp_dropped={steady(text, 5)}), (1, 0, 0), 0),  # 16 windows over 17 cycles, 9 ck4 edges
        "ck2_missing": (Fake(skipped={("ck2", *steady(text, 3))}), (1, 0, 0), 1),
        "ck2_glitch": (Fake(glitches={("ck2", *steady(text, 7))}), (1, 0, 0), 0),
        "ck4_glitch": (Fake(glitches={("ck4", *steady(text, 8))}), (1, 0, 0), 0),  # on one of its own edges
        "ck2_on_ckp_fall": (Fake(skews={**Fake().skews, ("ck2", "rise"): high, ("ck2", "fall"): high}), (16, 6, 36), 0),
        "ck4_on_ckp_fall": (Fake(skews={**Fake().skews, ("ck4", "rise"): high, ("ck4", "fall"): high}), (8, 3, 18), 0),
        "ckn_in_phase": (Fake(ckn="in phase"), (16, 6, 36), 0),
        "released_ck4_missing": (Fake(skipped={("ck4", *window_edge(text, "released", 2))}), (0, 1, 0), 0),
        "steps_ck4_missing": (Fake(skipped={("ck4", *window_edge(text, "steps", 2))}), (0, 0, 1), 0),
        "parity_held": (Fake(skipped={("parity_even", *steady(text, 7))}), (0, 0, 0), 2),
        "parity_missing": (Fake(missing=("parity_even",)), (0, 0, 0), 16),
    }


@pytest.mark.parametrize("fault", list(edge_faults(deck_text())))
def test_edge_errors_counted(tmp_path, fault):
    fake, (steady_errors, released_errors, steps_errors), parity_errors = edge_faults(deck_text())[fault]
    values = run(tmp_path / "run", fake)
    assert figure(values, "steady_edge_errors") == steady_errors
    assert figure(values, "released_edge_errors") == released_errors
    assert figure(values, "steps_edge_errors") == steps_errors
    assert figure(values, "parity_errors") == parity_errors
    assert figure(values, "failures") == steady_errors + released_errors + steps_errors + parity_errors
    assert figure(values, "reset_ok") == (steady_errors + released_errors + parity_errors == 0)
    assert figure(values, "steps_ok") == (steps_errors == 0)


# RESET HOLDS

# (net, time) in the first hold and in the second
RUNT_PLACES = [("ck2", 2.5e-9), ("ck4", 2.5e-9), ("ck2", 24e-9), ("ck4", 24e-9)]
RUNT_NAMES = [f"{net}_{time * 1e9:g}ns" for net, time in RUNT_PLACES]


@pytest.mark.parametrize("highest", range(len(RUNT_PLACES)), ids=RUNT_NAMES)
def test_reset_hold_picks_highest_runt(tmp_path, highest):
    others = iter([0.10, 0.15, 0.20])
    runts = [(net, 1, time, VDD * (0.35 if n == highest else next(others)))
             for n, (net, time) in enumerate(RUNT_PLACES)]
    values = run(tmp_path / "run", Fake(runts=runts))
    assert figure(values, "reset_held_pct") == pytest.approx(35, abs=0.05)
    assert figure(values, "reset_ok") == 0
    assert figure(values, "steady_edge_errors") == 0
    assert figure(values, "released_edge_errors") == 0


# MISSING OUTPUTS

def failed_run(folder, fake):
    """The printed output of a run that run_ngspice must refuse."""
    with pytest.raises(RuntimeError):
        run(folder, fake)

    # run_ngspice keeps only the end of the log, which the errors on stderr fill, so the deck is rerun for its stdout
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder / "init")})
    return done.stdout


# (how the output is spoilt, the first measure that must fail)
MISSING = [({"missing": ("ckp",)}, "tp"), ({"missing": ("ckn",)}, "tn"), ({"ckn": "stuck"}, "tn"),
           ({"missing": ("ck2",)}, "release_first"), ({"missing": ("ck4",)}, "t4")]


@pytest.mark.parametrize("options, measure", MISSING, ids=["ckp", "ckn", "ckn_stuck", "ck2", "ck4"])
def test_missing_output_fails(tmp_path, options, measure):
    log = failed_run(tmp_path / "run", Fake(**options))
    failed = re.findall(r"(?m)^\s*meas tran (\w+) .*failed!$", log)
    assert failed and failed[0] == measure
