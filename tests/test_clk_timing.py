import re
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
DECK = BENCHES / "clk_timing.sp"
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(TESTS))
from sources import EDGE, UI  # noqa: E402
from test_channel import run_ngspice  # noqa: E402

VDD = 1.2
HALF = VDD / 2
HIGH = 0.9 * VDD
PS = 1e-12
SAMPLE_DELAY = 60 * PS  # even sampling instant after t_even
WINDOW_START = -150 * PS  # first source edge, from the even sampling instant
TAU = 9 * PS  # 1 kohm into 10 fF in series with 90 fF
RESET_TAU = 50 * PS  # 1 kohm into 50 fF

MARKER = re.compile(r"\* ([A-Z][A-Z0-9 ]*[A-Z0-9])")


# DECK SECTIONS

def deck_text():
    return DECK.read_text()


def deck_sections(text):
    """{name: [lines]} for each section comment in capitals, up to the next one."""
    found, current = {}, None
    for line in text.splitlines():
        match = MARKER.fullmatch(line.strip())
        if match:
            current = match[1]
            found[current] = []
        elif current is not None:
            found[current].append(line)
    return found


def section(text, name):
    found = deck_sections(text)
    if name not in found:
        raise ValueError(f"the clk_timing deck has no '* {name}' section")
    return found[name]


def measure_lines(text):
    """The deck's lines from its .tran line through the end of its INTERLOCK section."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".tran")]
    markers = [n for n, line in enumerate(lines) if MARKER.fullmatch(line.strip())]
    interlock = [n for n in markers if lines[n].strip() == "* INTERLOCK"]
    if len(starts) != 1:
        raise ValueError(f"the clk_timing deck has {len(starts)} .tran lines, not one")
    if not interlock:
        raise ValueError("the clk_timing deck has no '* INTERLOCK' section")
    if starts[0] > interlock[0]:
        raise ValueError("the clk_timing deck's .tran line comes after its INTERLOCK section")
    end = next((n for n in markers if n > interlock[0]), len(lines))
    return [line for line in lines[starts[0]:end] if line.strip().lower() != ".end"]


def logical_lines(lines):
    """Lines with their + continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def front_end_instance(text):
    """(the xfe line as the deck has it, its nodes)."""
    lines = [line for line in logical_lines(section(text, "FRONT END")) if line.lower().startswith("xfe ")]
    if len(lines) != 1:
        raise ValueError("the clk_timing deck's FRONT END section has no single xfe line")
    words = lines[0].split()
    if "rx_fe" not in words:
        raise ValueError("the clk_timing deck's xfe line does not instantiate rx_fe")
    nodes = words[1:words.index("rx_fe")]
    for node in ("ckp", "cke", "cko", "supply", "0"):
        if node not in nodes:
            raise ValueError(f"the clk_timing deck's xfe line has no node {node}")
    return lines[0], nodes


def replica_lines(text):
    """The share replica's gate step, precharge switches and difference source, without its kit devices."""
    lines = logical_lines(section(text, "SHARE TIME CONSTANT"))
    lines = lines[:next((n for n, line in enumerate(lines) if line.lower().startswith(".tran")), len(lines))]
    kept = [line for line in lines if line[:1].lower() in ("v", "e", "s") or line.lower().startswith(".model")]
    needs = {
        "the gate step": r"(?i)^v\w*\s+share_gate\s+0\s",
        "the plate's precharge switch": r"(?i)^s\w*\s+share_plate\s",
        "the hold's precharge switch": r"(?i)^s\w*\s+share_hold\s",
        "the difference source": r"(?i)^e\w*\s+share_difference\s+0\s+share_plate\s+share_hold\s",
    }
    for what, pattern in needs.items():
        if not any(re.search(pattern, line) for line in kept):
            raise ValueError(f"the clk_timing deck's SHARE TIME CONSTANT section lacks {what}")
    return kept


def reset_replica_lines(text):
    """The reset replica's gate step, precharge switch and difference source, without its kit devices."""
    lines = logical_lines(section(text, "RESET TIME CONSTANT"))
    kept = [line for line in lines if line[:1].lower() in ("v", "e", "s")]
    needs = {
        "the gate step": r"(?i)^v\w*\s+reset_gate\s+0\s",
        "the hold's precharge switch": r"(?i)^s\w*\s+reset_hold\s",
        "the difference source": r"(?i)^e\w*\s+reset_difference\s+0\s+reset_hold\s+reset_vcm\s",
    }
    for what, pattern in needs.items():
        if not any(re.search(pattern, line) for line in kept):
            raise ValueError(f"the clk_timing deck's RESET TIME CONSTANT section lacks {what}")
    return kept


# IDEAL PHASES

def default_timeline():
    """{net: {edge: (parity, ps after that parity's sampling instant)}} at half the supply.

    smp and smpn repeat every UI, so their edges are ps after either sampling instant.
    """
    timeline = {"smp": {"fall": 0, "rise": 90}, "smpn": {"rise": 0, "fall": 90}}

    # one parity of the sequence
    for parity, other in (("even", "odd"), ("odd", "even")):
        own = parity[0]
        timeline[f"tm{own}"] = {"fall": (parity, 30), "rise": (other, 100)}
        for bit, delay in ((2, 0), (1, 2), (0, 4)):
            timeline[f"tb{own}<{bit}>"] = {"fall": (parity, 32 + delay), "rise": (other, 260 + delay)}
            timeline[f"sh{own}<{bit}>"] = {"rise": (parity, 70 + delay), "fall": (parity, 190 + delay)}
        timeline[f"ck{own}"] = {"rise": (parity, 240), "fall": (other, 120)}
        timeline[f"rm{own}"] = {"rise": (parity, 400), "fall": (other, 10)}
    return timeline


def moved(timeline, net, edge, parity, offset):
    changed = {name: dict(edges) for name, edges in timeline.items()}
    changed[net][edge] = (parity, offset)
    return changed


def edge_time(timeline, net, edge):
    """Seconds after the even sampling instant of the edge that the deck's search window finds."""
    parity, offset = timeline[net][edge]
    return offset * PS + (UI if parity == "odd" else 0)


def ramp_starts(rise, fall, peak):
    """Starts of the two 40 ps ramps whose half-supply points lie at rise and fall."""
    return rise - EDGE * HALF / peak, fall - EDGE * (1 - HALF / peak)


def pulse_source(name, net, rise, fall, peak, period):
    """A periodic PULSE from rise and fall (seconds after the even sample), first edge after WINDOW_START."""
    up, down = ramp_starts(rise, fall, peak)
    up = (up - WINDOW_START) % period + WINDOW_START
    down = (down - WINDOW_START) % period + WINDOW_START
    first, second, low, high = (up, down, 0, peak) if up < down else (down, up, peak, 0)
    flat = second - first - EDGE
    if flat <= 0 or period - (second - first) - EDGE <= 0:
        raise ValueError(f"{net} pulse is too short for its 40 ps edges")
    delay = SAMPLE_DELAY + first
    return (f"{name} {net} 0 PULSE({low:.6g} {high:.6g} {{t_even + {delay:.6e}}} {EDGE:.6g} {EDGE:.6g} "
            f"{flat:.6e} {{{period / UI:.0f}*per}})")


def phase_sources(timeline, peaks, missing=(), stuck=()):
    lines = []
    for net, edges in timeline.items():
        if net in missing:
            continue
        name = "v" + re.sub(r"\W", "", net)
        if net in stuck:
            lines.append(f"{name} {net} 0 0")
            continue
        peak = peaks.get(net, VDD)
        if net in ("smp", "smpn"):
            lines.append(pulse_source(name, net, edges["rise"] * PS, edges["fall"] * PS, peak, UI))
        else:
            rise, fall = edge_time(timeline, net, "rise"), edge_time(timeline, net, "fall")
            lines.append(pulse_source(name, net, rise, fall, peak, 2 * UI))
    return lines


def fake_front_end(nodes, sources):
    ports = ["ground" if node == "0" else node for node in nodes]
    driven = {line.split()[1] for line in sources}
    loads = [f"rload{n} {port} 0 1meg" for n, port in enumerate(ports) if port != "ground" and port not in driven]
    return "\n".join([f".subckt rx_fe {' '.join(ports)} params: clk_wire=1", *sources, *loads, ".ends"])


def bench_deck(timeline=None, peaks=None, share_resistance=1e3, reset_resistance=1e3, missing=(), stuck=(), text=None):
    text = deck_text() if text is None else text
    instance, nodes = front_end_instance(text)
    sources = phase_sources(timeline or default_timeline(), peaks or {}, missing, stuck)
    lines = [
        "clk_timing measures on ideal phases",
        f".include {BENCHES}/tx.sp",
        f".param vdd={VDD} clk_wire=1",
        *section(text, "PHASES"),
        "vsupply supply 0 {vdd}",
        fake_front_end(nodes, sources),
        instance,
        *replica_lines(text),
        "sshare share_plate share_hold share_gate 0 share_switch",
        f".model share_switch sw vt={HALF} vh=0 ron={share_resistance:g} roff=1e15",
        "cshare_plate share_plate 0 10f",
        "cshare_hold share_hold 0 90f",
        *reset_replica_lines(text),
        "sreset reset_hold reset_vcm reset_gate 0 reset_switch",
        f".model reset_switch sw vt={HALF} vh=0 ron={reset_resistance:g} roff=1e15",
        "creset_hold reset_hold 0 50f",
        *measure_lines(text),
        ".end",
    ]
    return "\n".join(lines) + "\n"


# RESULTS

def figures(log):
    """{name: value} of the printed measures, with None for a measure that failed."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[name.lower()] = float(value)
        except ValueError:
            found[name.lower()] = None
    return found


def run(folder, **options):
    folder.mkdir()
    return figures(run_ngspice(bench_deck(**options), folder))


def figure(values, name):
    assert name in values, f"the clk_timing deck printed no {name}"
    assert values[name] is not None, f"the clk_timing measure {name} failed"
    return values[name]


# Deck names of each ordering margin, for the even and the odd sample
MARGIN_NAMES = {
    "hold_interlock": ("interlock_tmo", "interlock_tme"),
    "reset_before_track": ("reset_track_me", "reset_track_mo"),
    "share_before_bank_track": ("share_track", "share_track_odd"),
    "share_before_comparator": ("share_comp", "share_comp_odd"),
    "hold_before_share": ("freeze_share", "freeze_share_odd"),
    "freeze_before_master": ("freeze_master", "freeze_master_odd"),
    "master_before_freeze": ("sample_freeze", "sample_freeze_odd"),
    "comparator_before_reset": ("comp_hold", "comp_hold_odd"),
}


def reference_margins(timeline):
    """{deck name: seconds} of every ordering margin, from the edges as built."""
    def at(net, edge):
        return edge_time(timeline, net, edge)

    margins = {}
    for index, (own, other, instant) in enumerate((("e", "o", 0.0), ("o", "e", UI))):
        bank_falls = [at(f"tb{own}<{bit}>", "fall") for bit in (2, 1, 0)]
        share_rises = [at(f"sh{own}<{bit}>", "rise") for bit in (2, 1, 0)]
        share_falls = [at(f"sh{own}<{bit}>", "fall") for bit in (2, 1, 0)]
        other_bank_rises = [at(f"tb{other}<{bit}>", "rise") for bit in (2, 1, 0)]
        hold_fall = at(f"tm{own}", "fall")
        master_rise = instant + timeline["smp"]["rise"] * PS
        rules = {
            "hold_interlock": at(f"tm{other}", "rise") - max(hold_fall, *bank_falls),
            "reset_before_track": at(f"tm{own}", "rise") - at(f"rm{own}", "fall"),
            "share_before_bank_track": min(other_bank_rises) - max(share_falls),
            "share_before_comparator": at(f"ck{own}", "rise") - max(share_falls),
            "hold_before_share": min(share_rises) - hold_fall,
            "freeze_before_master": master_rise - max(hold_fall, *bank_falls),
            "master_before_freeze": min(hold_fall, *bank_falls) - instant,
            "comparator_before_reset": at(f"rm{own}", "rise") - at(f"ck{own}", "rise"),
        }
        for rule, value in rules.items():
            margins[MARGIN_NAMES[rule][index]] = value
    return margins


def time_above(timeline, peaks, net):
    """Seconds a share gate spends above 90 % of the supply."""
    width = edge_time(timeline, net, "fall") - edge_time(timeline, net, "rise")
    return width - 2 * EDGE * (HIGH - HALF) / peaks.get(net, VDD)


SHARE_GATES = [f"sh{side}<{bit}>" for side in "eo" for bit in (2, 1, 0)]


# SECTIONS

def test_measure_lines_run_from_tran_through_interlock():
    lines = measure_lines(deck_text())
    markers = [line.strip() for line in lines if MARKER.fullmatch(line.strip())]
    assert lines[0].lower().startswith(".tran")
    assert markers[-1] == "* INTERLOCK"


@pytest.mark.parametrize("marker", ["PHASES", "FRONT END", "SHARE TIME CONSTANT", "RESET TIME CONSTANT", "INTERLOCK"])
def test_missing_marker_fails(marker):
    text = deck_text().replace(f"* {marker}\n", "* \n")
    with pytest.raises(ValueError, match=marker):
        bench_deck(text=text)


# INTERLOCK MARGINS

def test_margins_known(tmp_path):
    timeline = default_timeline()
    values = run(tmp_path / "run")
    expected = reference_margins(timeline)
    for name, value in expected.items():
        assert figure(values, name) == pytest.approx(value, abs=1 * PS), name
    assert figure(values, "interlock_margin_ps") == pytest.approx(30, abs=1)
    assert figure(values, "interlock_margin_ps") == pytest.approx(min(expected.values()) / PS, abs=1)


# (moved net, edge, parity of the sample it follows, ps after that sample, margin that turns worst)
SWAPS = [
    ("she<1>", "fall", "even", 252, "share_comp"),
    ("sho<2>", "fall", "odd", 255, "share_comp_odd"),
    ("tmo", "rise", "even", 20, "interlock_tmo"),
    ("tme", "rise", "odd", 25, "interlock_tme"),
    ("rme", "fall", "odd", 120, "reset_track_me"),
    ("rmo", "fall", "even", 115, "reset_track_mo"),
    ("tbo<0>", "rise", "even", 180, "share_track"),
    ("tbe<2>", "rise", "odd", 170, "share_track_odd"),
    ("she<0>", "rise", "even", 22, "freeze_share"),
    ("sho<1>", "rise", "odd", 12, "freeze_share_odd"),
    ("tbe<1>", "fall", "even", 99, "freeze_master"),
    ("tbo<2>", "fall", "odd", 104, "freeze_master_odd"),
    ("tme", "fall", "even", -12, "sample_freeze"),
    ("tbo<1>", "fall", "odd", -7, "sample_freeze_odd"),
    ("rme", "rise", "even", 225, "comp_hold"),
    ("rmo", "rise", "odd", 230, "comp_hold_odd"),
]


@pytest.mark.parametrize("net, edge, parity, offset, worst", SWAPS, ids=[case[-1] for case in SWAPS])
def test_swapped_edge_turns_margin_negative(tmp_path, net, edge, parity, offset, worst):
    timeline = moved(default_timeline(), net, edge, parity, offset)
    expected = reference_margins(timeline)
    assert min(expected, key=expected.get) == worst and expected[worst] < 0
    values = run(tmp_path / "run", timeline=timeline)
    for name, value in expected.items():
        assert figure(values, name) == pytest.approx(value, abs=1 * PS), name
    assert figure(values, "interlock_margin_ps") == pytest.approx(expected[worst] / PS, abs=1)


def check_gates(values, kind, peak, least, tau):
    """The peak, time constant, time above 90 % and their ratio that the deck prints for the share or reset gates."""
    assert figure(values, f"{kind}_peak") == pytest.approx(peak / VDD, abs=1e-4)
    assert figure(values, f"{kind}_tau_ps") == pytest.approx(tau / PS, rel=0.05)
    assert figure(values, f"{kind}_above_ps") == pytest.approx(least / PS, abs=0.5)
    assert figure(values, f"{kind}_time_constants") == pytest.approx(least / tau, rel=0.05)


# SHARE GATES

def test_share_known(tmp_path):
    peaks = {"she<2>": 1.11}
    timeline = default_timeline()
    values = run(tmp_path / "run", peaks=peaks)
    least = min(time_above(timeline, peaks, net) for net in SHARE_GATES)
    assert least == pytest.approx(time_above(timeline, peaks, "she<2>"))
    check_gates(values, "share", 1.11, least, TAU)


# (gate with the low peak, gate with the short pulse)
SHARE_PAIRS = [("she<2>", "sho<0>"), ("sho<0>", "she<2>"), ("she<0>", "she<1>"), ("she<1>", "she<0>"),
               ("sho<1>", "sho<2>"), ("sho<2>", "sho<1>")]


@pytest.mark.parametrize("low, short", SHARE_PAIRS)
def test_share_picks_least_in_both_orders(tmp_path, low, short):
    timeline = default_timeline()
    for net, width in ((low, 150), (short, 90)):
        parity, rise = timeline[net]["rise"]
        timeline = moved(timeline, net, "fall", parity, rise + width)
    peaks = {low: 1.11}
    values = run(tmp_path / "run", timeline=timeline, peaks=peaks)
    above = {net: time_above(timeline, peaks, net) for net in SHARE_GATES}
    assert min(above, key=above.get) == short
    assert figure(values, "share_peak") == pytest.approx(1.11 / VDD, abs=1e-4)
    assert figure(values, "share_above_ps") == pytest.approx(above[short] / PS, abs=0.5)
    assert figure(values, "share_time_constants") == pytest.approx(above[short] / TAU, rel=0.05)
    ratio = figure(values, "share_above_ps") / figure(values, "share_tau_ps")
    assert figure(values, "share_time_constants") == pytest.approx(ratio, rel=1e-3)


def test_share_tau_doubles_with_resistance(tmp_path):
    single = run(tmp_path / "single", share_resistance=1e3)
    double = run(tmp_path / "double", share_resistance=2e3)
    assert figure(single, "share_tau_ps") == pytest.approx(9, rel=0.05)
    assert figure(double, "share_tau_ps") == pytest.approx(18, rel=0.05)
    assert figure(double, "share_tau_ps") / figure(single, "share_tau_ps") == pytest.approx(2, rel=0.03)
    assert figure(double, "share_time_constants") / figure(single, "share_time_constants") == pytest.approx(0.5, rel=0.03)


# RESET GATES

RESET_GATES = ["rme", "rmo"]


def reset_above(timeline, peaks, net):
    """Seconds a reset gate spends above 90 % of the supply; its pulse may end after the next even sample."""
    width = (edge_time(timeline, net, "fall") - edge_time(timeline, net, "rise")) % (2 * UI)
    return width - 2 * EDGE * (HIGH - HALF) / peaks.get(net, VDD)


def test_reset_known(tmp_path):
    peaks = {"rmo": 1.13}
    timeline = default_timeline()
    values = run(tmp_path / "run", peaks=peaks)
    least = min(reset_above(timeline, peaks, net) for net in RESET_GATES)
    assert least == pytest.approx(reset_above(timeline, peaks, "rmo"))
    check_gates(values, "reset", 1.13, least, RESET_TAU)


@pytest.mark.parametrize("low, short", [("rme", "rmo"), ("rmo", "rme")])
def test_reset_picks_least_in_both_orders(tmp_path, low, short):
    timeline = default_timeline()
    parity, rise = timeline[short]["rise"]
    other = "odd" if parity == "even" else "even"
    timeline = moved(timeline, short, "rise", parity, 600)
    timeline = moved(timeline, short, "fall", other, -80)  # 153 ps wide at half swing
    peaks = {low: 1.11}
    values = run(tmp_path / "run", timeline=timeline, peaks=peaks)
    above = {net: reset_above(timeline, peaks, net) for net in RESET_GATES}
    assert min(above, key=above.get) == short
    check_gates(values, "reset", 1.11, above[short], RESET_TAU)


def test_reset_tau_doubles_with_resistance(tmp_path):
    single = run(tmp_path / "single", reset_resistance=1e3)
    double = run(tmp_path / "double", reset_resistance=2e3)
    assert figure(single, "reset_tau_ps") == pytest.approx(50, rel=0.05)
    assert figure(double, "reset_tau_ps") == pytest.approx(100, rel=0.05)
    assert figure(double, "reset_time_constants") / figure(single, "reset_time_constants") == pytest.approx(0.5, rel=0.03)


# MISSING AND GARBLED INPUTS

# (how the gate is spoilt, the name its measures carry)
BAD_GATES = [({"missing": ("she<1>",)}, "she1"), ({"stuck": ("sho<0>",)}, "sho0"), ({"peaks": {"she<0>": 1.0}}, "she0"),
             ({"stuck": ("rmo",)}, "rmo"), ({"peaks": {"rme": 1.0}}, "rme")]


@pytest.mark.parametrize("options, gate", BAD_GATES, ids=["missing", "stuck", "runt", "stuck_reset", "runt_reset"])
def test_bad_share_gate_fails(tmp_path, options, gate):
    with pytest.raises(RuntimeError) as caught:
        run(tmp_path / "run", **options)
    assert re.search(rf"(?m)^Undefined parameter \[\w*{gate}\]|\w*{gate}\b.*failed!", str(caught.value))
