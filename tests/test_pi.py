import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import pi  # noqa: E402

VDD = 1.2
T = pi.PERIOD
STEP = pi.STEP
ORIGIN = 1.02e-9
RAMP = 20e-12
SWEEP = [0] * 6 + [code for code in list(range(1, 64)) + [0] + list(range(63, -1, -1)) for _ in range(2)]
CURRENT = 0.75e-3


def wave(edges, first_level, time):
    """A rail-to-rail wave that toggles at each edge time with a short linear ramp."""
    points, levels = [0.0], [first_level]
    level = first_level
    for edge in edges:
        points += [edge - RAMP / 2, edge + RAMP / 2]
        levels += [level, VDD - level]
        level = VDD - level
    points.append(time[-1] + 1e-9)
    levels.append(level)
    return np.interp(time, points, levels)


def table(phase, sweep=SWEEP, runt_after=None):
    """Waveforms of an interpolator with the curve phase(code) in s, run through the bench's sweep,
    with a 50 ps low runt in one high half period if asked."""
    rises, delay, previous = [], phase(sweep[0]), sweep[0]
    rises.append(ORIGIN + delay)
    for k, code in enumerate(sweep):
        delay += (phase(code) - phase(previous) + T / 2) % T - T / 2
        previous = code
        rises.append(ORIGIN + (k + 1) * T + delay)
    rises = np.array(rises)
    falls = rises + T / 2
    time = np.arange(0.0, rises[-1] + T, 2e-12)
    edges = np.sort(np.concatenate((rises, falls)))
    ck = wave(edges, 0.0, time)
    if runt_after is not None:
        start = rises[runt_after] + 150e-12
        ck = np.where((time > start) & (time < start + 50e-12), 0.0, ck)
    columns = {"time": time, "v(ck)": ck, "v(ckb)": VDD - ck, "i(vpi)": np.full_like(time, -CURRENT)}
    columns["v(ck0)"] = wave(np.sort(np.concatenate((ORIGIN + T * np.arange(len(rises) + 1),
                                                     ORIGIN + T / 2 + T * np.arange(len(rises) + 1)))), 0.0, time)
    changes = rises[: len(sweep)] + T / 2
    code = np.array(sweep)[np.clip(np.searchsorted(changes, time), 0, len(sweep) - 1)]
    for bit in range(6):
        columns[f"v(code{bit})"] = VDD * ((code >> bit) & 1)
    return columns


def ideal(code):
    return 100e-12 + code * STEP


# CURVE

def test_ideal_interpolator_gives_its_steps():
    _, found = pi.figures(table(ideal), VDD)
    assert found["dnl_steps"] == pytest.approx(0.0, abs=1e-3)
    assert found["inl_steps"] == pytest.approx(0.0, abs=1e-3)
    assert found["step_ps_mean"] == pytest.approx(13.0208, abs=1e-3)
    assert found["monotonic"] == 1
    assert found["glitch_edges"] == 0
    assert found["min_pulse_ps"] == pytest.approx(T / 2 * 1e12 - 13.02, abs=0.1)
    assert found["code_spread_ps"] == pytest.approx(0.0, abs=1e-3)
    assert found["pi_mw"] == pytest.approx(CURRENT * VDD * 1e3, rel=1e-9)


def test_a_code_held_one_period_is_not_read():
    sweep = SWEEP[:20] + [40] + SWEEP[20:]
    phase, _ = pi.figures(table(ideal, sweep=sweep), VDD)
    assert phase[40] == pytest.approx(ideal(40), abs=1e-14)


def test_one_long_step_and_its_short_neighbour():
    def uneven(code):
        return ideal(code) + (0.5 * STEP if code == 11 else 0.0)
    phase, found = pi.figures(table(uneven), VDD)
    assert found["dnl_steps"] == pytest.approx(0.5, abs=1e-3)
    assert found["inl_steps"] == pytest.approx(0.5 - 0.5 / 64, abs=1e-3)
    assert found["monotonic"] == 1
    assert phase[11] - phase[10] == pytest.approx(1.5 * STEP, abs=1e-14)


def test_doubled_steps_read_as_twice_the_step():
    _, found = pi.figures(table(lambda code: 2 * code * STEP), VDD)
    assert found["step_ps_mean"] == pytest.approx(2 * 13.0208, abs=1e-3)
    assert found["dnl_steps"] == pytest.approx(1.0, abs=1e-3)


def test_reversed_curve_is_not_monotonic():
    _, found = pi.figures(table(lambda code: 300e-12 - code * STEP), VDD)
    assert found["monotonic"] == 0
    assert found["step_ps_mean"] == pytest.approx(-13.0208, abs=1e-3)


def test_swapped_codes_break_monotonicity():
    def swapped(code):
        return ideal({20: 21, 21: 20}.get(code, code))
    _, found = pi.figures(table(swapped), VDD)
    assert found["monotonic"] == 0
    assert found["dnl_steps"] == pytest.approx(2.0, abs=1e-3)


# EDGES

def test_runt_pulse_counts_as_a_glitch():
    _, found = pi.figures(table(ideal, runt_after=40), VDD)
    assert found["glitch_edges"] >= 2
    assert found["min_pulse_ps"] == pytest.approx(50.0, abs=3.0)


def test_a_code_never_reached_fails():
    with pytest.raises(pi.PiError, match="no edge"):
        pi.figures(table(ideal, sweep=SWEEP[:90]), VDD)


def test_stuck_output_fails():
    columns = table(ideal)
    columns["v(ck)"] = np.zeros_like(columns["time"])
    with pytest.raises(pi.PiError):
        pi.figures(columns, VDD)


# SCRIPT

def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data)


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "pi.py"), "--table", str(path), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def test_script_prints_figures_and_the_curve(tmp_path):
    path = tmp_path / "pi.txt"
    write(path, table(ideal))
    result = run(path)
    assert result.returncode == 0, result.stderr
    assert "monotonic = 1" in result.stdout
    assert (tmp_path / "pi_curve.csv").read_text().count("\n") == 65


def test_script_fails_on_a_missing_vector(tmp_path):
    columns = table(ideal)
    del columns["v(ckb)"]
    path = tmp_path / "pi.txt"
    write(path, columns)
    result = run(path)
    assert result.returncode != 0
    assert "v(ckb)" in result.stderr


def test_script_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "pi.txt"
    path.write_text("time v(ck)\n1 2 3\n4 5\n")
    assert run(path).returncode != 0


def test_script_fails_without_its_file(tmp_path):
    assert run(tmp_path / "absent.txt").returncode != 0


def test_the_committed_deck_is_the_generators():
    import pi_deck
    assert (Path(__file__).resolve().parents[1] / "benches" / "pi.sp").read_text() == pi_deck.deck()
