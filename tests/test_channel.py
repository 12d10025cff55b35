import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))
from sources import EDGE, UI, tx_pwl  # noqa: E402

PULSE_START = 1e-9
CURSORS = (-1, 1, 2, 3)


# NGSPICE

def run_ngspice(deck, folder):
    """Run a deck in folder with one thread and return the log text."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on the PATH")
    init = folder / "init"
    init.mkdir(exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\n")
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(
        ["ngspice", "-b", path.name],
        cwd=folder,
        env={**os.environ, "SPICE_USERINIT_DIR": str(init)},
        capture_output=True,
        text=True,
    )
    log = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?im)^\s*error", log):
        raise RuntimeError(f"ngspice failed (exit {done.returncode}):\n{log[-2000:]}")
    return log


def read_wrdata(path, columns):
    """Rows of an ngspice wrdata file as an array with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no wrdata file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise ValueError(f"{path.name} line {number} is not numbers: {line!r}") from None
        if len(row) != columns or not all(map(math.isfinite, row)):
            raise ValueError(f"{path.name} line {number} does not hold {columns} finite numbers: {line!r}")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{path.name} holds fewer than two rows")
    return np.array(rows)


# PULSE FROM S21

def trapezoid_spectrum(freq, ui, edge, start, amplitude=1.0):
    """Spectrum of a pulse that rises over [start, start+edge] and falls over [start+ui, start+ui+edge]."""
    return amplitude * ui * np.sinc(freq * ui) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * (start + (ui + edge) / 2))


def bulk_delay(freq, response):
    """Delay from the phase slope over the band where the response is within 20 dB of its largest."""
    magnitude = np.abs(response)
    phase = np.unwrap(np.angle(response))
    band = magnitude >= 0.1 * magnitude.max()
    band &= freq >= 10 * freq[0]
    if band.sum() < 10:
        raise ValueError("too few frequencies in the pass band to find the delay")
    slope = np.polyfit(2 * np.pi * freq[band], phase[band], 1)[0]
    return -slope


def pulse_from_ac(freq, response, ui, edge, start, window=4e-6, step=5e-12, longest=80e-9):
    """Pulse response from a sampled transfer function, by inverse FFT.

    The bulk delay is taken out before the response is interpolated onto the
    FFT grid, and put back as an exact phase. The sweep must be fine enough to
    unwrap the phase of any delay up to longest. The window is several times
    the AC coupling's time constant so that its long tail does not wrap round.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or freq.shape != response.shape or len(freq) < 50:
        raise ValueError("need matching one-dimensional frequency and response arrays of 50 points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ValueError("frequency or response holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and rising")
    if freq[0] > 1 / window:
        raise ValueError(f"the sweep starts at {freq[0]:g} Hz, above the FFT step of {1 / window:g} Hz")
    largest = np.abs(response).max()
    reach = np.abs(response * trapezoid_spectrum(freq, ui, edge, start))
    if reach[-1] > 1e-4 * reach.max():
        raise ValueError(f"the pulse spectrum at {freq[-1]:g} Hz has not died away, so the sweep stops too low")

    matters = reach > 1e-6 * reach.max()
    coarsest = np.diff(freq)[matters[1:]].max()
    if coarsest * longest >= 0.5:
        raise ValueError(f"a sweep step of {coarsest:g} Hz is too coarse to unwrap a delay of up to {longest:g} s")
    delay = bulk_delay(freq, response)
    if not 0 < delay < longest:
        raise ValueError(f"the bulk delay of {delay:g} s lies outside 0 to {longest:g} s")
    smooth = response * np.exp(2j * np.pi * freq * delay)
    alive = np.abs(response) > 1e-6 * largest
    alive = alive[1:] & alive[:-1]
    turns = np.abs(np.angle(smooth[1:][alive] / smooth[:-1][alive]))
    if turns.max() > np.pi / 4:
        raise ValueError("the sweep is too coarse for the response's phase once the bulk delay is out")

    count = int(round(window / step))
    grid = np.arange(count // 2 + 1) / window
    inside = grid <= freq[-1]
    sampled = np.zeros(len(grid), dtype=complex)
    sampled[inside] = np.interp(grid[inside], freq, smooth.real) + 1j * np.interp(grid[inside], freq, smooth.imag)
    sampled[0] = sampled[0].real
    spectrum = sampled * np.exp(-2j * np.pi * grid * delay) * trapezoid_spectrum(grid, ui, edge, start)
    value = np.fft.irfft(spectrum, n=count) * count / window
    return np.arange(count) * window / count, value


# COMPARISON

def pulse_figures(time, value, ui, cursors=CURSORS):
    """Main cursor (largest magnitude, sign kept), its time, and the cursors at whole UI from it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise ValueError("need matching one-dimensional time and value arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("time or value holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise")
    index = int(np.argmax(np.abs(value)))
    if value[index] == 0:
        raise ValueError("the pulse is zero everywhere")
    if index == 0 or index == len(value) - 1:
        raise ValueError("the main cursor sits at the end of the record")

    # Parabola through the three samples round the largest
    t0, t1, t2 = time[index - 1:index + 2]
    y0, y1, y2 = value[index - 1:index + 2]
    a, b, c = np.polyfit([t0 - t1, 0.0, t2 - t1], [y0, y1, y2], 2)
    shift = -b / (2 * a) if a != 0 else 0.0
    shift = min(max(shift, t0 - t1), t2 - t1)
    peak_time = t1 + shift
    peak = a * shift**2 + b * shift + c

    figures = {"peak": peak, "time": peak_time, "cursors": {}}
    for k in cursors:
        at = peak_time + k * ui
        if not time[0] <= at <= time[-1]:
            raise ValueError(f"cursor {k:+d} at {at:g} s lies outside the record")
        figures["cursors"][k] = float(np.interp(at, time, value))
    return figures


def compare_pulses(reference, candidate, ui, height=0.005, shift=2e-12, cursor=0.002):
    """Disagreements between two pulse responses, each given as (time, value).

    Peaks must agree within height (relative), their times within shift, and
    each cursor within cursor times the reference main cursor.
    """
    one = pulse_figures(*reference, ui)
    two = pulse_figures(*candidate, ui)
    problems = []
    if abs(two["peak"] - one["peak"]) > height * abs(one["peak"]):
        problems.append(f"peak {two['peak']:.5g} against {one['peak']:.5g}")
    if abs(two["time"] - one["time"]) > shift:
        problems.append(f"peak time {two['time'] * 1e9:.4f} ns against {one['time'] * 1e9:.4f} ns")
    for k in one["cursors"]:
        if abs(two["cursors"][k] - one["cursors"][k]) > cursor * abs(one["peak"]):
            problems.append(f"cursor {k:+d} {two['cursors'][k]:.5g} against {one['cursors'][k]:.5g}")
    return problems


def droop(coupled, direct):
    """Fraction lost to AC coupling, from the coupled and the DC-coupled level at one instant."""
    if not (math.isfinite(coupled) and math.isfinite(direct)) or direct == 0 or coupled * direct <= 0:
        raise ValueError(f"levels {coupled!r} and {direct!r} can't give a droop")
    return 1 - coupled / direct


# KNOWN ANSWERS

def gaussian_train(time, start, ui, amplitudes):
    """Narrow pulses of the given heights at start, start+ui, ..."""
    width = ui / 10
    return sum(height * np.exp(-(((time - start - k * ui) / width) ** 2)) for k, height in enumerate(amplitudes))


def lowpass_pulse(time, ui, edge, start, tau):
    """Trapezoid pulse through a single pole of time constant tau."""
    def ramp(t):
        t = np.maximum(t, 0)
        return t + tau * np.expm1(-t / tau)
    return (ramp(time - start) - ramp(time - start - edge) - ramp(time - start - ui) + ramp(time - start - ui - edge)) / edge


def sweep():
    """Frequencies as the channel's own AC run samples them."""
    low = np.logspace(3, np.log10(5e6), 189)[:-1]
    return np.concatenate([low, np.linspace(5e6, 20e9, 4000)])


def test_figures_of_known_pulse():
    time = np.arange(0, 20e-9, 7e-12)
    value = gaussian_train(time, 4e-9, UI, [0.05, 1.0, 0.4, 0.2, 0.1])
    figures = pulse_figures(time, value, UI)
    assert figures["peak"] == pytest.approx(1.0, abs=2e-3)
    assert figures["time"] == pytest.approx(4e-9 + UI, abs=0.2e-12)
    assert figures["cursors"] == pytest.approx({-1: 0.05, 1: 0.4, 2: 0.2, 3: 0.1}, abs=2e-3)


def test_compare_agrees_with_itself_and_catches_slips():
    time = np.arange(0, 20e-9, 5e-12)
    value = gaussian_train(time, 4e-9, UI, [0.05, 1.0, 0.4, 0.2, 0.1])
    other_time = np.arange(0.0013e-9, 20e-9, 3e-12)
    other = gaussian_train(other_time, 4e-9, UI, [0.05, 1.0, 0.4, 0.2, 0.1])
    assert compare_pulses((time, value), (other_time, other), UI) == []

    assert any("peak " in p for p in compare_pulses((time, value), (time, 2 * value), UI))
    assert any("peak " in p for p in compare_pulses((time, 2 * value), (time, value), UI))
    assert any("peak " in p for p in compare_pulses((time, value), (time, -value), UI))
    assert any("time" in p for p in compare_pulses((time, value), (time + 20e-12, value), UI))
    assert any("time" in p for p in compare_pulses((time + 20e-12, value), (time, value), UI))
    wrong = gaussian_train(time, 4e-9, UI, [0.05, 1.0, 0.4, 0.25, 0.1])
    assert compare_pulses((time, value), (time, wrong), UI) == [f"cursor +2 {0.25:.5g} against {0.2:.5g}"]


def test_garbled_pulse_fails():
    time = np.arange(0, 20e-9, 5e-12)
    value = gaussian_train(time, 4e-9, UI, [0.05, 1.0, 0.4])
    with pytest.raises(ValueError):
        pulse_figures(time, value[:-1], UI)
    with pytest.raises(ValueError):
        pulse_figures(time, np.where(time > 5e-9, np.nan, value), UI)
    with pytest.raises(ValueError):
        pulse_figures(time[::-1], value, UI)
    with pytest.raises(ValueError):
        pulse_figures(time, np.zeros_like(time), UI)
    with pytest.raises(ValueError):
        pulse_figures(time[time < 5e-9], value[time < 5e-9], UI)
    with pytest.raises(ValueError):
        pulse_figures([], [], UI)


def test_pulse_from_ac_matches_analytic_response():
    freq = sweep()
    delay, coupling, poles = 45e-9, 1e-6, (100e-12, 60e-12)
    s = 2j * np.pi * freq
    response = np.exp(-s * delay) * s * coupling / ((1 + s * poles[0]) * (1 + s * poles[1]) * (1 + s * coupling))
    time, value = pulse_from_ac(freq, response, UI, EDGE, PULSE_START)

    # The same pulse in closed form, as a sum of single poles with their residues
    taus = (*poles, coupling)
    exact = np.zeros_like(time)
    for i, tau in enumerate(taus):
        residue = -coupling / tau / np.prod([1 - other / tau for j, other in enumerate(taus) if j != i])
        exact += residue * lowpass_pulse(time, UI, EDGE, PULSE_START + delay, tau)
    near = time < 100e-9
    assert np.max(np.abs(value[near] - exact[near])) < 1e-3 * np.max(np.abs(exact))
    assert compare_pulses((time[near], exact[near]), (time[near], value[near]), UI) == []


def test_pulse_from_ac_refuses_bad_sweeps():
    freq = sweep()
    s = 2j * np.pi * freq
    response = np.exp(-s * 45e-9) / (1 + s * 100e-12) ** 4
    pulse_from_ac(freq, response, UI, EDGE, PULSE_START)
    with pytest.raises(ValueError, match="died away"):
        pulse_from_ac(freq, np.exp(-s * 45e-9) / (1 + s * 100e-12), UI, EDGE, PULSE_START)
    coarse = np.concatenate([freq[:188], freq[188::10]])
    with pytest.raises(ValueError, match="too coarse"):
        pulse_from_ac(coarse, np.exp(-2j * np.pi * coarse * 45e-9) / (1 + 2j * np.pi * coarse * 100e-12) ** 4, UI, EDGE, PULSE_START)
    with pytest.raises(ValueError, match="not finite"):
        pulse_from_ac(freq, np.where(freq > 1e9, np.nan, response), UI, EDGE, PULSE_START)
    with pytest.raises(ValueError, match="rising"):
        pulse_from_ac(freq[::-1], response[::-1], UI, EDGE, PULSE_START)
    with pytest.raises(ValueError, match="starts at"):
        pulse_from_ac(freq[freq > 1e6], response[freq > 1e6], UI, EDGE, PULSE_START)


def test_droop_known_answer():
    assert droop(math.exp(-7 * UI / 1e-6), 1.0) == pytest.approx(1 - math.exp(-7 * UI / 1e-6), rel=1e-12)
    assert droop(-0.99, -1.0) == pytest.approx(0.01)
    for coupled, direct in ((0.5, 0.0), (-0.5, 1.0), (float("nan"), 1.0)):
        with pytest.raises(ValueError):
            droop(coupled, direct)


def test_read_wrdata_refuses_garbled_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", 2)
    (tmp_path / "text.txt").write_text(" 1.0e-9 2.0\n 2.0e-9 garbage\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "text.txt", 2)
    (tmp_path / "short.txt").write_text(" 1.0e-9 2.0\n 2.0e-9\n")
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "short.txt", 2)
    (tmp_path / "good.txt").write_text(" 1.0e-9 2.0\n 2.0e-9 3.0\n")
    assert read_wrdata(tmp_path / "good.txt", 2).tolist() == [[1e-9, 2.0], [2e-9, 3.0]]


# CHANNEL

CIRCUIT = """.include {benches}/tx.sp
.include {channel}
Vemfp emfp 0 dc 0 ac 0.5 {positive}
Vemfn emfn 0 dc 0 ac 0.5 180 {negative}
Xtx emfp emfn padp padn bench_tx
Xchannel padp padn outp outn twinax10m
Rloadp outp 0 50
Rloadn outn 0 50
"""


def trapezoid_pwl(height):
    points = [(0, 0), (PULSE_START, 0), (PULSE_START + EDGE, height), (PULSE_START + UI, height), (PULSE_START + UI + EDGE, 0)]
    return "PWL(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


@pytest.fixture(scope="module")
def channel_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    circuit = CIRCUIT.format(benches=BENCHES, channel=BENCHES / "channel_10m.sp", positive=trapezoid_pwl(0.5), negative=trapezoid_pwl(-0.5))
    run_ngspice(
        "channel pulse response and S21\n" + circuit + """
.control
tran 5p 70n
wrdata tran.txt v(outp)-v(outn)
ac dec 50 1k 5meg
wrdata low.txt v(outp)-v(outn)
ac lin 4000 5meg 20g
wrdata high.txt v(outp)-v(outn)
.endc
.end
""",
        folder,
    )
    transient = read_wrdata(folder / "tran.txt", 2)
    low, high = read_wrdata(folder / "low.txt", 3), read_wrdata(folder / "high.txt", 3)
    ac = np.vstack([low[low[:, 0] < high[0, 0]], high])
    return transient, ac


def test_pulse_agrees_with_ac(channel_runs):
    transient, ac = channel_runs
    time, value = pulse_from_ac(ac[:, 0], ac[:, 1] + 1j * ac[:, 2], UI, EDGE, PULSE_START)
    near = time < 70e-9
    problems = compare_pulses((time[near], value[near]), (transient[:, 0], transient[:, 1]), UI)
    assert problems == []


def test_seven_equal_bits_droop_under_one_percent(channel_runs, tmp_path):
    transient, _ = channel_runs
    flight = pulse_figures(transient[:, 0], transient[:, 1], UI)["time"] - PULSE_START
    text = (BENCHES / "channel_10m.sp").read_text()
    direct, count = re.subn(r"(?m)^(Cac[pn] \S+ \S+) 10n\s*$", r"\1 1", text)
    assert count == 2, "the two 10 nF coupling capacitors are not where the test expects them"
    (tmp_path / "direct.sp").write_text(direct)

    bits = [1] * 7 + [0] * 3
    positive, negative = tx_pwl(bits, start=PULSE_START)
    levels = {}
    for name, channel in (("coupled", BENCHES / "channel_10m.sp"), ("direct", tmp_path / "direct.sp")):
        folder = tmp_path / name
        folder.mkdir()
        circuit = CIRCUIT.format(benches=BENCHES, channel=channel, positive=positive, negative=negative)
        run_ngspice(f"seven ones\n{circuit}.control\ntran 10p {PULSE_START + flight + 8 * UI:.6g}\nwrdata run.txt v(outp)-v(outn)\n.endc\n.end\n", folder)
        run = read_wrdata(folder / "run.txt", 2)
        levels[name] = float(np.interp(PULSE_START + flight + 6 * UI, run[:, 0], run[:, 1]))
    assert 0 < droop(levels["coupled"], levels["direct"]) < 0.01


# CABLE LOSS

def stated_losses():
    """Loss in dB at 600 MHz that each cable of channel_long.sp states on the line after its .subckt."""
    text = (BENCHES / "channel_long.sp").read_text()
    cables = re.findall(r"(?m)^\.subckt (twinax\d+m) ", text)
    stated = dict(re.findall(r"(?m)^\.subckt (twinax\d+m) .*\n\* ([\d.]+) dB at 600 MHz", text))
    return {cable: float(stated[cable]) if cable in stated else None for cable in cables}


def test_every_long_cable_states_its_loss():
    losses = stated_losses()
    assert {"twinax3m", "twinax5m", "twinax14m", "twinax21m", "twinax35m"} <= set(losses)
    assert None not in losses.values()


@pytest.mark.parametrize("cable", sorted(stated_losses()))
def test_cable_loss_matches_its_comment(cable, tmp_path):
    deck = (BENCHES / "channel.sp").read_text()
    includes = f".include {BENCHES / 'channel_10m.sp'}\n.include {BENCHES / 'channel_long.sp'}"
    deck, included = re.subn(r"(?m)^\.include channel_10m\.sp$", includes, deck)
    deck, placed = re.subn(r"(?m)^(Xchannel .*) twinax10m$", rf"\1 {cable}", deck)
    assert included == 1 and placed == 1, "channel.sp no longer has the lines the test rewrites"
    found = re.search(r"(?m)^loss_db\s*=\s*(\S+)", run_ngspice(deck, tmp_path))
    assert found, "the loss deck printed no loss_db"
    assert float(found.group(1)) == pytest.approx(stated_losses()[cable], abs=0.01)
