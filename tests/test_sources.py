import re
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from sources import EDGE, UI, phase_sources, tx_pwl  # noqa: E402
from test_channel import read_wrdata, run_ngspice  # noqa: E402

VDD = 1.2


def pwl_points(text):
    match = re.fullmatch(r"PWL\(([^()]*)\)", text)
    assert match, f"not a PWL source: {text!r}"
    numbers = [float(word) for word in match[1].split()]
    assert len(numbers) % 2 == 0
    return np.array(numbers).reshape(-1, 2)


def pwl_value(points, time):
    return np.interp(time, points[:, 0], points[:, 1])


def pulses(lines):
    """{node: (v1, v2, td, tr, tf, pw, per)} of the PULSE sources, with {vdd} as VDD."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"Vemf_(\w+) emf_(\w+) 0 PULSE\(([^()]*)\)", line)
        if match:
            assert match[1] == match[2]
            words = match[3].replace("{vdd}", str(VDD)).split()
            found[match[1]] = tuple(float(word) for word in words)
    return found


def pulse_value(source, time):
    v1, v2, delay, rise, fall, width, period = source
    phase = np.mod(np.asarray(time) - delay, period)
    value = np.select(
        [phase < rise, phase < rise + width, phase < rise + width + fall],
        [v1 + (v2 - v1) * phase / rise, v2, v2 - (v2 - v1) * (phase - rise - width) / fall],
        v1,
    )
    return np.where(np.asarray(time) < delay, v1, value)


def crossings(time, value, level, rising=True):
    sign = value > level if rising else value < level
    index = np.nonzero(~sign[:-1] & sign[1:])[0]
    return time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


# TRANSMITTER

def test_tx_pwl_known_points():
    positive, negative = tx_pwl([1, 1, 0], start=2e-9)
    expected = [(0, 0), (2e-9, 0), (2e-9 + EDGE, 0.4), (2e-9 + 2 * UI, 0.4), (2e-9 + 2 * UI + EDGE, -0.4)]
    assert pwl_points(positive) == pytest.approx(np.array(expected), abs=1e-15)
    assert pwl_points(negative) == pytest.approx(np.array([(t, -v) for t, v in expected]), abs=1e-15)


def test_tx_pwl_starting_at_zero_has_rising_times():
    points = pwl_points(tx_pwl([0, 1, 0, 1])[0])
    assert np.all(np.diff(points[:, 0]) > 0)
    assert points[:2] == pytest.approx(np.array([[0, 0], [EDGE, -0.4]]))


def test_tx_pwl_levels_edges_and_polarity():
    bits = [1, 0, 0, 1, 1, 1, 0, 1]
    start = 3e-9
    positive, negative = (pwl_points(text) for text in tx_pwl(bits, start=start))
    middle = start + (np.arange(len(bits)) + 0.5) * UI
    assert pwl_value(positive, middle) == pytest.approx([0.4 if bit else -0.4 for bit in bits])
    assert pwl_value(negative, middle) == pytest.approx([-0.4 if bit else 0.4 for bit in bits])
    assert pwl_value(positive, [0, start / 2, start]) == pytest.approx([0, 0, 0])

    # The differential crosses zero half an edge after every bit boundary where the bit changes
    time = np.linspace(0, start + len(bits) * UI, 200001)
    differential = pwl_value(positive, time) - pwl_value(negative, time)
    changes = [start + n * UI + EDGE / 2 for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    after = time > start + EDGE
    both = np.concatenate([crossings(time[after], differential[after], 0.0), crossings(time[after], differential[after], 0.0, rising=False)])
    assert np.sort(both) == pytest.approx(changes, abs=0.1e-12)


def test_tx_pwl_swap_is_caught():
    bits = [1, 0, 1, 1, 0]
    positive, negative = (pwl_points(text) for text in tx_pwl(bits))
    middle = (np.arange(len(bits)) + 0.5) * UI

    def decoded(plus, minus):
        return [int(level > 0) for level in pwl_value(plus, middle) - pwl_value(minus, middle)]

    assert decoded(positive, negative) == bits
    assert decoded(negative, positive) != bits


def test_tx_pwl_swing_and_timing_arguments():
    positive, _ = (pwl_points(text) for text in tx_pwl([0, 1], ui=1e-9, edge=100e-12, swing=0.5, start=1e-9))
    assert positive == pytest.approx(np.array([[0, 0], [1e-9, 0], [1.1e-9, -0.25], [2e-9, -0.25], [2.1e-9, 0.25]]), abs=1e-15)


@pytest.mark.parametrize(
    "arguments",
    [
        dict(bits=[]),
        dict(bits=[0, 2]),
        dict(bits=[1, -1]),
        dict(bits=[0.5]),
        dict(bits=[1], edge=UI),
        dict(bits=[1], edge=0),
        dict(bits=[1], swing=0),
        dict(bits=[1], start=-1e-9),
    ],
)
def test_tx_pwl_refuses_bad_arguments(arguments):
    with pytest.raises(ValueError):
        tx_pwl(**arguments)


def test_tx_pwl_in_ngspice(tmp_path):
    generator = np.random.default_rng(7)
    bits = [int(bit) for bit in generator.integers(0, 2, 400)]
    positive, negative = tx_pwl(bits, start=1e-9)
    run_ngspice(
        f"""bench transmitter levels
.include {BENCHES}/tx.sp
Vemfp emfp 0 {positive}
Vemfn emfn 0 {negative}
Xtx emfp emfn padp padn bench_tx
Rloadp padp 0 50
Rloadn padn 0 50
.control
tran 20p {1e-9 + 401 * UI:.6g}
wrdata levels.txt v(emfp)-v(emfn) v(padp)-v(padn)
.endc
.end
""",
        tmp_path,
    )
    data = read_wrdata(tmp_path / "levels.txt", 4)
    middle = 1e-9 + (np.arange(len(bits)) + 0.5) * UI
    emf = np.interp(middle, data[:, 0], data[:, 1])
    launched = np.interp(middle, data[:, 2], data[:, 3])
    assert emf == pytest.approx([0.8 if bit else -0.8 for bit in bits], abs=1e-6)
    assert launched == pytest.approx([0.4 if bit else -0.4 for bit in bits], abs=2e-3)


# CLOCK PHASES

def test_phase_sources_edges_and_levels():
    delay = 0.3e-9
    sources = pulses(phase_sources(delay, 100e-9))
    assert sorted(sources) == ["ck2", "ck4", "ckn", "ckp"]
    time = np.arange(0, delay + 12 * UI, 0.5e-12)
    wave = {name: pulse_value(source, time) for name, source in sources.items()}

    assert wave["ckp"][time < delay] == pytest.approx(0)
    assert wave["ckn"][time < delay] == pytest.approx(VDD)
    assert wave["ckp"] + wave["ckn"] == pytest.approx(VDD)
    for name in sources:
        assert wave[name].min() == pytest.approx(0) and wave[name].max() == pytest.approx(VDD)

    rises = {name: crossings(time, wave[name], VDD / 2) for name in sources}
    falls = {name: crossings(time, wave[name], VDD / 2, rising=False) for name in sources}
    first = delay + EDGE / 2
    assert rises["ckp"] == pytest.approx(first + UI * np.arange(12), abs=0.3e-12)
    assert falls["ckp"] == pytest.approx(first + UI / 2 + UI * np.arange(12), abs=0.3e-12)
    assert rises["ck2"] == pytest.approx(rises["ckp"][::2], abs=0.3e-12)
    assert rises["ck4"] == pytest.approx(rises["ck2"][::2], abs=0.3e-12)
    assert falls["ck2"] == pytest.approx(rises["ckp"][1::2], abs=0.3e-12)
    assert falls["ck4"] == pytest.approx(rises["ckp"][2::4], abs=0.3e-12)


def test_phase_sources_go_through_bench_clk():
    lines = phase_sources(0.0, 10e-9, vdd_param="supply")
    assert all("{supply}" in line for line in lines if "PULSE" in line)
    assert [line for line in lines if line.startswith("X")] == [
        f"Xsrc_{name} emf_{name} {name} bench_clk" for name in ("ckp", "ckn", "ck2", "ck4")
    ]


@pytest.mark.parametrize("delay, stop", [(-1e-12, 10e-9), (0.0, 3e-9), (9e-9, 10e-9)])
def test_phase_sources_refuse_bad_windows(delay, stop):
    with pytest.raises(ValueError):
        phase_sources(delay, stop)


def test_phase_sources_in_ngspice(tmp_path):
    delay = 0.25e-9
    lines = "\n".join(phase_sources(delay, 10e-9))
    run_ngspice(
        f"""bench phases
.include {BENCHES}/tx.sp
.param vdd=1.2
{lines}
Cckp ckp 0 20f
Cckn ckn 0 20f
Cck2 ck2 0 20f
Cck4 ck4 0 20f
.control
tran 1p 10n
wrdata phases.txt v(ckp) v(ckn) v(ck2) v(ck4)
.endc
.end
""",
        tmp_path,
    )
    data = read_wrdata(tmp_path / "phases.txt", 8)
    time = data[:, 0]
    ckp, ckn, ck2, ck4 = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    assert ckp[time < delay] == pytest.approx(0, abs=1e-6)
    assert ckn[time < delay] == pytest.approx(VDD, abs=1e-6)
    rises = crossings(time, ckp, VDD / 2)
    assert rises[:8] == pytest.approx(delay + EDGE / 2 + 1e-12 + UI * np.arange(8), abs=2e-12)
    assert crossings(time, ck2, VDD / 2) == pytest.approx(rises[::2][: len(crossings(time, ck2, VDD / 2))], abs=1e-12)
    assert crossings(time, ck4, VDD / 2) == pytest.approx(rises[::4][: len(crossings(time, ck4, VDD / 2))], abs=1e-12)
    assert crossings(time, ckn, VDD / 2, rising=False)[:8] == pytest.approx(rises[:8], abs=1e-12)
