import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
from model import search  # noqa: E402
from model.channel import Pulse, ResponseError, frequency_response, pulse_response, read_response  # noqa: E402
from model.link import Params, calibrate, dfe, plan_thresholds, simulate, trim_codes  # noqa: E402
from model.prbs import prbs7  # noqa: E402

UI = 1 / 1.2e9


# PRBS

def test_prbs7_first_bits_and_period():
    bits = prbs7(400)
    assert "".join(map(str, bits[:48])) == "000000100000110000101000111100100010110011101010"
    assert np.array_equal(bits[:127], bits[127:254])
    assert bits[:127].sum() == 64
    assert all(np.any(bits[:127] != np.roll(bits[:127], shift)) for shift in range(1, 127))
    n = np.arange(7, 400)
    assert np.array_equal(bits[n], bits[n - 7] ^ bits[n - 6])


def test_prbs7_refuses_zero_seed():
    with pytest.raises(ValueError):
        prbs7(10, state=0)


# CHANNEL

def expected_response(frequency):
    """Matched 5 ns line, 50 ohm source and load, 1 nF in series at the load."""
    omega = 2j * np.pi * np.maximum(frequency, 1e-30)
    return np.exp(-omega * 5e-9) * 50 / (100 + 1 / (omega * 1e-9)) * (frequency > 0)


@pytest.fixture
def one_thread(tmp_path, monkeypatch):
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))


def test_frequency_response_from_ngspice(tmp_path, one_thread):
    sweeps = (("dec", 10, 1e3, 1e6), ("lin", 101, 0.0, 1e9))
    netlists = [CASES / "model_tx.sp", CASES / "model_channel.sp", CASES / "model_pad.sp"]
    f, h = frequency_response(CASES / "model_header.spice", netlists, tmp_path, sweeps)
    assert f[0] == 0 and np.all(np.diff(f) > 0)
    assert len(f) == 31 + 101
    assert np.allclose(h, expected_response(f), atol=2e-4)


def test_frequency_response_fails_loudly(tmp_path, one_thread):
    netlists = [CASES / "model_tx.sp", CASES / "model_pad.sp"]
    with pytest.raises(ResponseError, match="ngspice failed"):
        frequency_response(CASES / "model_header.spice", netlists, tmp_path, (("lin", 11, 0.0, 1e9),))
    with pytest.raises(ResponseError, match="missing"):
        frequency_response(CASES / "nokit.spice", netlists, tmp_path)


def test_read_response_refuses_garbled_and_missing(tmp_path):
    with pytest.raises(ResponseError, match="unreadable"):
        read_response(CASES / "model_garbled.txt")
    with pytest.raises(ResponseError, match="missing"):
        read_response(tmp_path / "none.txt")
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1 0\n1e9 0.5 0.1\n")
    with pytest.raises(ResponseError, match="header"):
        read_response(headless)
    ragged = tmp_path / "ragged.txt"
    ragged.write_text(" frequency real(h) imag(h)\n0 1 0\n1e9 0.5\n")
    with pytest.raises(ResponseError, match="three numbers"):
        read_response(ragged)


def test_pulse_of_a_delay_is_the_transmitted_pulse():
    f = np.linspace(0, 20e9, 20001)
    h = 0.5 * np.exp(-2j * np.pi * f * 5e-9)
    pulse = pulse_response(f, h, UI, 40e-12, 32)
    assert pulse.delay == pytest.approx(5e-9, rel=1e-6)
    assert pulse.at(5e-9 + 0.5 * UI) == pytest.approx(0.5, rel=5e-3)
    assert pulse.at(5e-9 + 20e-12) == pytest.approx(0.25, abs=0.015)
    assert abs(pulse.at(5e-9 - 0.2 * UI)) < 5e-3
    assert abs(pulse.at(5e-9 + 1.5 * UI)) < 5e-3


def test_pulse_of_an_ac_coupled_line():
    f = np.concatenate((np.linspace(0, 1e6, 1001)[:-1], np.linspace(1e6, 20e9, 20000)))
    pulse = pulse_response(f, expected_response(f), UI, 40e-12, 32)
    assert pulse.at(5e-9 + 0.5 * UI) == pytest.approx(0.5 * np.exp(-0.5 * UI / 100e-9), rel=5e-3)
    # the coupling takes back the pulse area over its 100 ns
    assert pulse.at(5e-9 + 30e-9) == pytest.approx(-0.5 * UI / 100e-9 * np.exp(-0.3), rel=0.05)
    with pytest.raises(ValueError, match="higher"):
        pulse_response(f[f < 6e9], expected_response(f[f < 6e9]), UI, 40e-12, 32)


# LINK

def staircase(cursors, oversample=32):
    """Pulse flat over each UI, cursor k over [k UI, (k+1) UI)."""
    volts = np.repeat(np.asarray(cursors, dtype=float), oversample)
    return Pulse(UI, UI / oversample, 0.0, volts, 0.0)


def quiet_params(**changes):
    params = Params(tau_main=1e-12, track_main=0.2 * UI, tau_bank=1e-12, track_bank=0.2 * UI,
                    lsb=0.03, thresholds=plan_thresholds(0.03), noise_rms=np.zeros((2, 7)))
    return replace(params, **changes)


BITS = np.array([1, 1, 0, 1, 0, 0, 1])


def test_known_pulse_gives_known_codes():
    params = quiet_params()
    phase = 0.5 * UI - params.aperture
    codes, y, decisions = simulate(BITS, staircase([0.1, 0.05, 0.0]), params, phase, 4, 0, seed=1)
    assert y == pytest.approx(np.array([0.08, 0.08, -0.1, 0.06, -0.06, -0.1, 0.1]) / 1.5, abs=1e-9)
    assert list(codes) == [5, 5, 1, 5, 2, 1, 6]
    assert list(decisions) == list(BITS)


def test_odd_samples_use_odd_alpha_and_gain():
    params = quiet_params()
    params.alpha[1, 4] = 0.25
    params.gain[1, 4] = 0.8
    link = simulate(BITS, staircase([0.1, 0.05, 0.0]), params, 0.5 * UI - params.aperture, 4, 0, seed=1)
    assert link["y"][1::2] == pytest.approx([0.08, 0.04, -0.088], abs=1e-9)
    assert list(link.codes) == [5, 6, 1, 5, 2, 1, 6]


def test_aperture_delay_moves_the_sampling_instant():
    params = quiet_params(alpha=np.zeros((2, 8)), gain=np.ones((2, 8)))
    pulse = staircase([0.1, 0.05, 0.0])
    early = simulate(BITS, pulse, params, 0.5 * UI - params.aperture, 0, 0, seed=1).y
    late = simulate(BITS, pulse, replace(params, aperture=params.aperture + UI),
                    0.5 * UI - params.aperture, 0, 0, seed=1).y
    assert late[:-1] == pytest.approx(early[1:], abs=1e-9)


def test_dfe_hand_case():
    codes = [5, 3, 4, 4, 2, 3, 5]
    assert list(dfe(codes, 1)) == [1, 0, 1, 0, 0, 1, 1]
    assert list(dfe(codes, 0)) == [1, 0, 1, 1, 0, 0, 1]
    assert list(dfe(codes, -1)) == [1, 1, 1, 1, 0, 0, 1]
    assert list(dfe(codes, 1, previous=1)) == [1, 0, 1, 0, 0, 1, 1]
    assert list(dfe([4, 4], 1, previous=1)) == [0, 1]
    with pytest.raises(ValueError):
        dfe(codes, 0.5)


def test_seeded_noise_repeats():
    params = quiet_params(noise_rms=np.full((2, 7), 0.02))
    bits = prbs7(200)
    pulse = staircase([0.1, 0.05, 0.0])
    phase = 0.5 * UI - params.aperture
    first = simulate(bits, pulse, params, phase, 4, 0, seed=7)
    again = simulate(bits, pulse, params, phase, 4, 0, seed=7)
    other = simulate(bits, pulse, params, phase, 4, 0, seed=8)
    assert np.array_equal(first.codes, again.codes)
    assert not np.array_equal(first.codes, other.codes)


def test_trim_moves_thresholds_by_step_and_sign():
    params = quiet_params()
    params.trim_sign[1, 2] = -1
    trim = np.zeros((2, 7), dtype=int)
    trim[0, 0] = 3
    trim[1, 2] = 5
    moved = params.threshold(trim)
    assert moved[0, 0] == pytest.approx(-0.09 + 0.012)
    assert moved[1, 2] == pytest.approx(-0.03 - 0.020)


# SEARCH

def test_choose_on_a_first_order_channel():
    pulse = staircase(0.2 * 0.5 ** np.arange(40))
    params = quiet_params(lsb=0.04, thresholds=plan_thresholds(0.04))
    phase, alpha_code, tap, opening = search.choose(pulse, params)
    assert (alpha_code, tap) == (4, 0)
    assert 0.2 * UI < phase + params.aperture < 0.8 * UI
    assert opening == pytest.approx(2 * 0.8 * 0.2 / 1.5, rel=1e-6)


@pytest.mark.parametrize("post, tap", [(0.1, 2), (-0.1, -2)])
def test_best_codes_cancel_one_post_cursor_with_the_tap(post, tap):
    # At code 0 (no alpha, unit gain) a tap of 2 LSB takes out the 80 mV post cursor whole, and every other code
    # loses gain and leaves a second post cursor.
    params = quiet_params(lsb=0.04, thresholds=plan_thresholds(0.04))
    survey = search.Survey(staircase([0.2, post]), params)
    alpha_code, best_tap, margin = search.best_codes(survey, 0.5 * UI)
    assert (alpha_code, best_tap) == (0, tap)
    assert margin == pytest.approx(0.16, abs=1e-9)
    assert search.margin(survey, 0.5 * UI, 0, 0) == pytest.approx(0.08, abs=1e-9)


def test_best_codes_follow_the_trim():
    params = quiet_params(lsb=0.04, thresholds=plan_thresholds(0.04))
    survey = search.Survey(staircase([0.2, 0.1]), params)
    trim = np.zeros((2, 7), dtype=int)
    trim[:, 5] = -5   # comparator 6, the one after a 1 at tap 2, 20 mV lower
    alpha_code, tap, margin = search.best_codes(survey, 0.5 * UI, trim)
    assert (alpha_code, tap) == (0, 2)
    assert margin == pytest.approx(0.14, abs=1e-9)


def test_alpha_gradient_turns_once_on_a_first_order_channel():
    pulse = staircase(0.17 * 0.5 ** np.arange(40))
    params = quiet_params(lsb=0.04, thresholds=plan_thresholds(0.04), noise_rms=np.full((2, 7), 2e-3))
    rows = search.lms_survey(pulse, params, 0.5 * UI - params.aperture, periods=4)
    gradient = [row.alpha_gradient for row in rows]
    assert search.gradient_turns_once(gradient)
    assert search.settled(gradient) in (3, 4, 5)


def test_gradient_shape_check():
    assert search.gradient_turns_once([0.3, 0.2, 0.1, -0.1, -0.3])
    assert search.gradient_turns_once([0.3, 0.2, 0.0, -0.1, -0.3])
    assert not search.gradient_turns_once([0.3, -0.2, 0.1, -0.1, -0.3])
    assert not search.gradient_turns_once([0.3, 0.2, 0.1, 0.008, 0.008])
    assert not search.gradient_turns_once([-0.3, -0.2, 0.1, 0.2, 0.3])
    assert search.blind_codes([0.3, 0.01, -0.008, -0.3]) == [1, 2]


def test_settled_walks_from_its_start():
    gradient = [0.3, -0.2, 0.1, -0.05]
    assert search.settled(gradient, 0) == 1
    assert search.settled(gradient, 2) == 3
    assert search.settled([0.3, 0.2, -0.1, -0.3], 3) == 2
    assert search.settled([0.3, 0.2], 0) == 1
    assert search.settled([-0.3, -0.2], 1) == 0


# CALIBRATION

def test_calibration_walks_to_the_flip_and_keeps_the_nearer_code():
    params = Params(trim_sign=-np.ones((2, 7)))
    params.cal_thresholds[0, :4] = [0.0061, 0.0059, -0.0013, 0.0]
    trim, failed = calibrate(params)
    # threshold - 4 mV a step: 6.1 mV lands at 2 (-1.9), 5.9 mV at 1 (1.9), -1.3 mV stays at 0
    assert list(trim[0, :4]) == [2, 1, 0, 0] and failed == []


def test_calibration_follows_the_trim_sign():
    params = Params()
    params.cal_thresholds[1, 2] = 0.0061
    params.trim_step[1, 2] = 0.003
    trim, _ = calibrate(params)
    assert trim[1, 2] == -2


def test_calibration_tie_keeps_the_code_reached_first():
    params = Params(trim_sign=-np.ones((2, 7)))
    params.cal_thresholds[0, 0] = 0.006   # midway between steps 1 and 2
    params.cal_thresholds[0, 1] = -0.002  # midway between steps 0 and -1
    trim, _ = calibrate(params)
    assert trim[0, 0] == 1 and trim[0, 1] == 0


def test_calibration_reports_a_walk_off_the_end():
    params = Params()
    params.cal_thresholds[0, 6] = 0.07
    trim, failed = calibrate(params)
    assert trim[0, 6] == -15 and failed == [(0, 7)]


def test_trim_codes_are_sign_magnitude():
    trim = np.zeros((2, 7), dtype=int)
    trim[0, 0], trim[1, 6] = 5, -12
    codes = trim_codes(trim)
    assert codes[0] == 5 and codes[13] == 16 + 12 and codes[1:13] == [0] * 12
    with pytest.raises(ValueError):
        trim_codes(np.full((2, 7), 16))


def test_cal_thresholds_take_the_trim_in_calibration():
    params = Params(trim_sign=-np.ones((2, 7)))
    params.cal_thresholds[0, 3] = 0.005
    trim = np.zeros((2, 7), dtype=int)
    trim[0, 3] = 2
    assert params.threshold(trim, cal=True)[0, 3] == pytest.approx(-0.003)
    assert params.threshold(trim)[0, 3] == pytest.approx(-0.008)
    with pytest.raises(ValueError):
        Params(cal_thresholds=np.zeros((2, 6)))
