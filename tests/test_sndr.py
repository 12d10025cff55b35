import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sndr  # noqa: E402

UI = 1 / 1.2e9
VDD = 1.14
N = np.arange(sndr.SAMPLES)


def sine(amplitude, bin_=sndr.SIGNAL_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * N / sndr.SAMPLES + phase)


# SPECTRUM

def test_ideal_three_bits_at_nine_tenths_of_full_scale():
    assert sndr.sndr_db(sndr.ideal_codes(0.9, 0.3)) == pytest.approx(19.7, abs=0.2)


def test_ideal_three_bits_dip_at_three_quarters_of_full_scale():
    assert sndr.sndr_db(sndr.ideal_codes(0.75, 0.0)) == pytest.approx(16.7, abs=0.2)


def test_known_error_tone_sets_the_ratio():
    assert sndr.sndr_db(3.5 + sine(2.0) + sine(0.2, bin_=17)) == pytest.approx(20.0, abs=1e-9)


def test_doubled_error_costs_six_decibels_and_doubled_tone_gains_them():
    base = sndr.sndr_db(sine(2.0) + sine(0.2, bin_=17))
    assert sndr.sndr_db(sine(2.0) + sine(0.4, bin_=17)) == pytest.approx(base - 20 * np.log10(2), abs=1e-9)
    assert sndr.sndr_db(sine(4.0) + sine(0.2, bin_=17)) == pytest.approx(base + 20 * np.log10(2), abs=1e-9)


def test_dc_is_not_counted_as_noise():
    assert sndr.sndr_db(100 + sine(2.0) + sine(0.2, bin_=5)) == pytest.approx(20.0, abs=1e-9)


def test_swapped_parities_raise_an_image_and_lower_the_sndr():
    codes = sndr.ideal_codes(0.9, 0.3)
    swapped = codes.reshape(-1, 2)[:, ::-1].reshape(-1)
    assert sndr.sndr_db(swapped) < sndr.sndr_db(codes) - 1


def test_tone_reads_amplitude_and_phase():
    amplitude, phase = sndr.tone(sine(2.5, phase=0.7))
    assert amplitude == pytest.approx(2.5)
    assert phase == pytest.approx(0.7)


def test_short_or_silent_records_are_refused():
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(np.ones(100))
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(sine(2.0))
    with pytest.raises(sndr.SndrError):
        sndr.sndr_db(np.full(sndr.SAMPLES, 3.0))


# WAVEFORM TABLES

def write_table(path, codes, pad_amplitude=0.144, odd_first=False, vdd=VDD, step=20e-12, stuck=None):
    """A wrdata table as the deck writes it: comparator pulses of 0.4 UI on alternate UIs for each bank, latches
    that take each code 100 ps after its pulse rises, and the tone at the pads."""
    count = len(codes)
    time = np.arange(0, (count + 4) * UI, step)
    columns = {"time": time}
    first = {"e": 1 if odd_first else 0, "o": 0 if odd_first else 1}
    for bank, clock in sndr.BANKS:
        starts = UI * (1.25 + first[bank] + 2 * np.arange((count + 1) // 2 + 1))
        phase = (time[:, None] - starts[None, :])
        columns[f"v({clock})"] = vdd * np.any((phase >= 0) & (phase < 0.4 * UI), axis=1)
        mine = codes[first[bank]::2]
        levels = np.zeros((7, len(time)))
        for at, code in enumerate(mine):
            after = time >= starts[at] + 100e-12
            for k in range(1, 8):
                levels[k - 1, after] = vdd * (code >= k)
        for k in range(1, 8):
            columns[f"v(q{bank}{k})"] = levels[k - 1]
    # the first decision's pulse rises at 1.25 UI; the sampled tone goes with the pulses
    frequency = sndr.SIGNAL_BIN / (sndr.SAMPLES * UI)
    tone_ = pad_amplitude * np.sin(2 * np.pi * frequency * (time - 1.25 * UI - sndr.SETTLE * UI))
    columns["v(padp)"] = vdd / 4 + tone_ / 2
    columns["v(padn)"] = vdd / 4 - tone_ / 2
    if stuck:
        columns[stuck] = np.full(len(time), vdd / 2)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.15e")
    return path


def record(fraction, phase=0.3):
    return np.concatenate([np.full(sndr.SETTLE, 3), sndr.ideal_codes(fraction, phase), [3, 3]]).astype(int)


def run_post(path, vdd=VDD):
    done = subprocess.run([sys.executable, str(ROOT / "benches/sndr.py"), "--table", str(path), "--vdd", str(vdd)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_post_reads_an_ideal_run(tmp_path):
    status, figures, error = run_post(write_table(tmp_path / "sndr.txt", record(0.9)))
    assert status == 0, error
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(sndr.ideal_codes(0.9, 0.3)), abs=1e-4)
    assert figures["pad_mv"] == pytest.approx(144, abs=0.5)
    assert figures["pad_fs"] == pytest.approx(0.9, abs=0.005)
    assert figures["samples"] == 128
    assert figures["bubbles"] == 0


def test_post_reads_half_the_pad_amplitude(tmp_path):
    status, figures, error = run_post(write_table(tmp_path / "sndr.txt", record(0.45), pad_amplitude=0.072))
    assert status == 0, error
    assert figures["pad_mv"] == pytest.approx(72, abs=0.5)
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(sndr.ideal_codes(0.45, 0.3)), abs=1e-4)


def test_post_orders_the_banks_by_time_whichever_starts(tmp_path):
    status, figures, error = run_post(write_table(tmp_path / "sndr.txt", record(0.9), odd_first=True))
    assert status == 0, error
    assert figures["first_parity"] == 1
    assert figures["sndr_db"] == pytest.approx(sndr.sndr_db(sndr.ideal_codes(0.9, 0.3)), abs=1e-4)


def test_post_fails_on_a_missing_table(tmp_path):
    status, figures, _ = run_post(tmp_path / "absent.txt")
    assert status != 0 and "sndr_db" not in figures


def test_post_fails_on_a_garbled_table(tmp_path):
    path = tmp_path / "sndr.txt"
    path.write_text(" time v(cke)\n1e-9 0.5 0.2\nnot numbers\n")
    status, figures, _ = run_post(path)
    assert status != 0 and "sndr_db" not in figures


def test_post_fails_on_a_table_without_the_latches(tmp_path):
    path = write_table(tmp_path / "sndr.txt", record(0.9))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(qo7)", "v(xx7)")] + lines[1:]) + "\n")
    status, figures, _ = run_post(path)
    assert status != 0 and "sndr_db" not in figures


def test_post_fails_on_a_run_too_short(tmp_path):
    status, figures, _ = run_post(write_table(tmp_path / "sndr.txt", record(0.9)[:100]))
    assert status != 0 and "sndr_db" not in figures


def test_post_fails_on_a_latch_between_the_rails(tmp_path):
    status, figures, _ = run_post(write_table(tmp_path / "sndr.txt", record(0.9), stuck="v(qo4)"))
    assert status != 0 and "sndr_db" not in figures
