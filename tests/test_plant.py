import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.special import log_ndtr

ROOT = Path(__file__).resolve().parents[1]
import sys  # noqa: E402

sys.path.insert(0, str(ROOT))

from model import plant, search  # noqa: E402
from model.channel import Pulse  # noqa: E402
from model.link import Params  # noqa: E402
from model.prbs import PERIOD, prbs7  # noqa: E402

UI = 1 / 1.2e9


def impulse_pulse(cursors, oversample=4):
    """A pulse that is cursors[k] at k UI after time zero, straight between."""
    volts = np.interp(np.arange(len(cursors) * oversample) / oversample, np.arange(len(cursors)), cursors)
    return Pulse(UI, UI / oversample, 0.0, volts, 0.0)


def ideal_front(main, bank=None, **changes):
    params = Params(noise_rms=np.zeros((2, 7)), **changes)
    bank = main if bank is None else bank
    return plant.FrontEnd(params, main, bank, seed=1)


# FOLDING

def test_fold_sums_cursors_a_period_apart():
    cursors = np.zeros(300)
    cursors[[0, 1, 128]] = [0.5, 0.25, 0.125]
    folded = plant.fold(impulse_pulse(cursors), 0.0)
    assert folded[0] == pytest.approx(0.5)
    assert folded[1] == pytest.approx(0.25 + 0.125)
    assert np.sum(folded) == pytest.approx(0.875)


def test_steady_state_is_the_circular_convolution():
    main = np.zeros(PERIOD)
    main[0], main[1] = 0.5, 0.2
    front = ideal_front(main)
    bits = prbs7(PERIOD)
    level = 0.8 * (2.0 * bits - 1.0)
    for n in (0, 1, 5, 126):
        expected = 0.5 * level[n] + 0.2 * level[n - 1]
        # alpha code 0 gives gain 1 and no share
        assert front.y[0, n] == pytest.approx(expected)
        assert front.y[0, n + PERIOD] == pytest.approx(expected)


def test_alpha_takes_the_previous_banked_sample_away():
    main = np.zeros(PERIOD)
    main[0] = 0.5
    bank = np.zeros(PERIOD)
    bank[0] = 0.4
    front = ideal_front(main, bank)
    level = 0.8 * (2.0 * prbs7(PERIOD) - 1.0)
    n = 10
    alpha, gain = 4 / 8, 1 / 1.5
    assert front.y[4, n] == pytest.approx(gain * (0.5 * level[n] - alpha * 0.4 * level[n - 1]))


# TRIM LINES

def test_line_steps_read_ta_less_tb():
    lines = 3 | 5 << 12 | 2 << 8 * 13 + 4
    steps = plant.line_steps(lines)
    assert steps[0, 0] == 3
    assert steps[0, 1] == -5
    assert steps[1, 6] == -2
    assert np.count_nonzero(steps) == 3


def test_line_steps_take_a_list_with_line_zero_first():
    bits = [0] * 112
    bits[8 * 9 + 1] = 1
    steps = plant.line_steps(bits)
    assert steps[1, 2] == 2


@pytest.mark.parametrize("lines", [-1, 1 << 112, [0] * 111, [2] + [0] * 111])
def test_line_steps_refuse_garbled_lines(lines):
    with pytest.raises(ValueError):
        plant.line_steps(lines)


def test_tb_moves_the_threshold_against_ta():
    params = Params(trim_sign=-np.ones((2, 7)), trim_step=np.full((2, 7), 4e-3))
    shift = plant.trim_shift(params, 1 | 2 << 12)
    assert shift[0, 0] == pytest.approx(-4e-3)
    assert shift[0, 1] == pytest.approx(8e-3)


# WORDS

def test_calibration_puts_the_selected_comparator_on_every_code():
    params = Params(noise_rms=np.zeros((2, 7)), cal_thresholds=np.full((2, 7), -1e-3))
    params.cal_thresholds[1, 2] = 1e-3
    front = plant.FrontEnd(params, np.zeros(PERIOD), np.zeros(PERIOD), seed=1)
    assert front.word(0, 1, 3, 0) == [7, 0] * 4
    assert front.word(0, 1, 2, 0) == [7] * 8


def test_trim_lines_reach_the_comparator_they_name():
    params = Params(noise_rms=np.zeros((2, 7)), cal_thresholds=np.full((2, 7), -1e-3), trim_sign=-np.ones((2, 7)))
    front = plant.FrontEnd(params, np.zeros(PERIOD), np.zeros(PERIOD), seed=1)
    # one step on tb of odd comparator 3 (c = 9) raises its threshold above zero
    assert front.word(0, 1, 3, 1 << 8 * 9 + 4) == [7, 0] * 4
    assert front.word(0, 1, 3, 1 << 8 * 9) == [7] * 8


def test_operation_codes_count_comparators_below_the_sample():
    main = np.zeros(PERIOD)
    main[0] = 0.0625
    front = ideal_front(main)
    # y is +-50 mV against thresholds of (k-4) 40 mV, so a one gives code 5 and a zero code 2
    assert front.word(0, 0, 0, 0) == [5 if bit else 2 for bit in prbs7(8)]


def test_inverted_data_inverts_the_codes():
    main = np.zeros(PERIOD)
    main[0] = 0.0625
    plain = ideal_front(main).word(0, 0, 0, 0)
    params = Params(noise_rms=np.zeros((2, 7)))
    inverted = plant.FrontEnd(params, main, main, seed=1, invert=True).word(0, 0, 0, 0)
    assert [7 - code for code in plain] == inverted


@pytest.mark.parametrize("alpha, cal, sel", [(8, 0, 0), (-1, 0, 0), (0, 2, 0), (0, 0, 8)])
def test_word_refuses_out_of_range_controls(alpha, cal, sel):
    with pytest.raises(ValueError):
        ideal_front(np.zeros(PERIOD)).word(alpha, cal, sel, 0)


# CASES

def test_case_round_trips_through_json():
    main = np.linspace(0.1, 0.0, PERIOD)
    params = Params(noise_rms=np.full((2, 7), 1e-3), measured=("noise_rms",))
    described = json.loads(json.dumps(plant.case(params, main, main, 3, choice={"alpha": 4, "tap": 0})))
    front = plant.from_case(described)
    assert front.choice == {"alpha": 4, "tap": 0}
    assert front.params.measured == ("noise_rms",)
    again = plant.FrontEnd(params, main, main, seed=3)
    assert front.word(2, 0, 0, 0) == again.word(2, 0, 0, 0)


def test_case_without_cursors_fails():
    described = plant.case(Params(), np.zeros(PERIOD), np.zeros(PERIOD), 1)
    del described["main"]
    with pytest.raises(ValueError):
        plant.from_case(described)
    described = plant.case(Params(), np.zeros(PERIOD - 1), np.zeros(PERIOD - 1), 1)
    with pytest.raises(ValueError):
        plant.from_case(described)


# MARGINS

CASES = ROOT / "tests/cases"


def two_cursor_front(**changes):
    """Held samples of 80 mV main and 30 mV first post-cursor at alpha code 0, with nothing on the bank."""
    main = np.zeros(PERIOD)
    main[0], main[1] = 0.1, 0.0375
    return ideal_front(main, np.zeros(PERIOD), **changes)


def test_margins_known_answer():
    table = plant.margins(two_cursor_front())
    assert table.shape == (8, 7)
    # samples of 110, 50, -50 and -110 mV against thresholds of 40 mV steps: tap 1 sits 70 mV from the nearest
    expected = np.array([-70, -30, 10, 50, 70, 30, -10]) * 1e-3
    assert table[0] == pytest.approx(expected, abs=1e-9)
    # an empty bank leaves only the gain of the code, 1 / 1.5 at code 4
    assert table[4, 3] == pytest.approx(50e-3 / 1.5, abs=1e-9)


def test_margins_take_offsets_and_trim_lines_of_their_own_parity():
    front = two_cursor_front()
    front.offsets = np.zeros((2, 7))
    front.offsets[1, 3] = 20e-3
    assert plant.margin_at(front, 0, 0) == pytest.approx(30e-3, abs=1e-9)
    # one step on ta of odd comparator 4 (c = 10) raises its threshold by 4 mV
    assert plant.margin_at(front, 0, 0, 1 << 8 * 10) == pytest.approx(26e-3, abs=1e-9)
    front.offsets[1, 3] = 0.0
    assert plant.margin_at(front, 0, 0, 1 << 8 * 10) == pytest.approx(46e-3, abs=1e-9)


def test_best_margin_picks_the_largest_either_way_round():
    table = np.full((8, 7), -0.1)
    table[2, 1], table[5, 6] = 0.05, 0.03
    assert plant.best_margin(table) == (2, -2, pytest.approx(0.05))
    table[2, 1], table[5, 6] = 0.03, 0.05
    assert plant.best_margin(table) == (5, 3, pytest.approx(0.05))
    assert plant.best_margin(plant.margins(two_cursor_front()))[:2] == (0, 1)


@pytest.mark.parametrize("table", [np.zeros((8, 6)), np.zeros((7, 7)), np.zeros(56), np.full((8, 7), np.nan)])
def test_best_margin_refuses_garbled_tables(table):
    with pytest.raises(ValueError):
        plant.best_margin(table)


@pytest.mark.parametrize("alpha, tap", [(0, 4), (0, -4), (0, 1.5), (8, 0), (-1, 0)])
def test_margin_at_refuses_codes_out_of_range(alpha, tap):
    with pytest.raises(ValueError):
        plant.margin_at(two_cursor_front(), alpha, tap)


def test_margins_refuse_garbled_front_ends():
    front = two_cursor_front()
    front.y = front.y[:, :-1]
    with pytest.raises(ValueError):
        plant.margins(front)
    front = two_cursor_front()
    front.sent = front.sent * 2
    with pytest.raises(ValueError):
        plant.margins(front)
    front = two_cursor_front()
    front.offsets = np.zeros((2, 8))
    with pytest.raises(ValueError):
        plant.margins(front)
    with pytest.raises(ValueError):
        plant.margins(two_cursor_front(), [0] * 111)


def load(name, offsets=True):
    described = json.loads((CASES / f"logic_{name}.json").read_text())
    if not offsets:
        described["offsets"] = None
    return plant.from_case(described), described


def test_margins_of_the_committed_cases():
    table = plant.margins(load("tt", offsets=False)[0])
    assert plant.best_margin(table) == (4, 0, pytest.approx(73.8e-3, abs=0.05e-3))
    assert table[4, 2] == pytest.approx(40.9e-3, abs=0.05e-3)
    assert table[3, 3] == pytest.approx(63.2e-3, abs=0.05e-3)
    assert plant.margin_at(load("slow", offsets=False)[0], 4, 0) == pytest.approx(75.5e-3, abs=0.05e-3)


@pytest.mark.parametrize("name, cable", [("short", "twinax3m"), ("short5m", "twinax5m"), ("20db", "twinax14m")])
def test_cable_cases_load_with_an_open_eye_at_their_choice(name, cable):
    front, described = load(name)
    assert described["cable"] == cable
    assert described["generator"]["script"] == "tests/cases/logic_cases.py"
    choice = front.choice
    assert plant.margin_at(front, choice["alpha"], choice["tap"]) > 0
    alpha, tap, _ = plant.best_margin(plant.margins(load(name, offsets=False)[0]))
    assert (alpha, tap) == (choice["alpha"], choice["tap"])


# ERROR RATE WITH AN OFFSET

def single_cursor_survey():
    """Every held sample +-80 mV at 2 UI, with 4 mV of comparator noise and no tracking filter."""
    cursors = np.zeros(200)
    cursors[2] = 0.1
    pulse = impulse_pulse(cursors, oversample=64)
    params = Params(noise_rms=np.full((2, 7), 4e-3), tau_main=1e-15, tau_bank=1e-15)
    return search.Survey(pulse, params)


def test_offset_raises_the_error_rate_estimate():
    survey = single_cursor_survey()
    time = 2 * UI
    clean = search.log10_error_rate(survey, time, 0, 0, jitter_rms=0.0)
    shifted = search.log10_error_rate(survey, time, 0, 0, jitter_rms=0.0, offset=20e-3)
    # every sample is 80 mV from its threshold, so 20 sigma, then 15 sigma with the offset
    assert clean == pytest.approx(log_ndtr(-20) / math.log(10), abs=0.05)
    assert shifted == pytest.approx(log_ndtr(-15) / math.log(10), abs=0.05)
    with pytest.raises(ValueError):
        search.log10_error_rate(survey, time, 0, 0, offset=-1e-3)


def test_bathtub_is_lowest_at_the_eye_centre_and_spans_one_ui():
    survey = single_cursor_survey()
    times, rates = search.bathtub(survey, 2 * UI, 0, 0, jitter_rms=0.0)
    assert times[0] == pytest.approx(-0.5) and times[-1] == pytest.approx(0.5)
    centre = int(np.argmin(rates))
    assert times[centre] == pytest.approx(0.0)
    assert rates[centre] == pytest.approx(search.log10_error_rate(survey, 2 * UI, 0, 0, jitter_rms=0.0))
    assert rates[0] > rates[centre] + 10 and rates[-1] > rates[centre] + 10


# PHASE

def phased_front(main_phases, bank_phases=None, start=0.5, **changes):
    """A noiseless front end on the given phase tables, with its grid origin at zero."""
    params = Params(noise_rms=np.zeros((2, 7)), **changes)
    bank_phases = np.zeros((64, PERIOD)) if bank_phases is None else bank_phases
    return plant.FrontEnd(params, main_phases[32], bank_phases[32], seed=1, phases=(main_phases, bank_phases),
                          origin=0.0, start=start)


def ramp_tables():
    """Main cursor 62.5 mV times the phase in UI from grid index 0, so y of a bit is +-50 mV times that phase."""
    main = np.zeros((64, PERIOD))
    main[:, 0] = 0.0625 * np.arange(64) / 64
    return main


def ones(codes, first):
    """The codes of the ones among samples first, first + 1 and on."""
    bits = prbs7(PERIOD)
    return [code for k, code in enumerate(codes, first) if bits[k % PERIOD]]


def test_a_held_value_linear_in_phase_is_interpolated():
    front = phased_front(ramp_tables())
    y, sent = plant.phase_outputs(front, 0.8)
    level = 0.8 * (2.0 * sent - 1.0)
    assert y[0] == pytest.approx(level * 0.0625 * 0.8, abs=1e-12)
    # comparator 5 sits at 40 mV, which a one reaches at 0.8 UI, between grid phases 51 and 52
    below, above = phased_front(ramp_tables(), start=0.799), phased_front(ramp_tables(), start=0.801)
    assert set(ones(below.word(0, 0, 5, 0, phase=0), 0)) == {0}
    assert set(ones(above.word(0, 0, 5, 0, phase=0), 0)) == {7}


def test_code_zero_at_the_default_start_is_the_chosen_sample_time():
    main = ramp_tables()
    main[:, 1] = 0.02
    fixed = phased_front(main)
    moving = phased_front(main)
    for _ in range(40):
        assert moving.word(3, 0, 0, 0, phase=0) == fixed.word(3, 0, 0, 0)
    assert moving.theta == 0.5 and fixed.theta is None


def test_code_wraps_are_unwrapped_both_ways():
    front = phased_front(ramp_tables())
    front.word(0, 0, 0, 0, phase=63)
    assert front.theta == pytest.approx(0.5 + 63 / 64)
    front.word(0, 0, 0, 0, phase=0)
    assert front.theta == pytest.approx(1.5)
    front.word(0, 0, 0, 0, phase=63)
    assert front.theta == pytest.approx(0.5 + 63 / 64)
    front.word(0, 0, 0, 0, phase=0)
    front.word(0, 0, 0, 0, phase=63)
    front.word(0, 0, 0, 0, phase=62)
    assert front.theta == pytest.approx(0.5 + 62 / 64)


def test_a_change_of_more_than_half_the_codes_goes_the_short_way():
    front = phased_front(ramp_tables())
    front.word(0, 0, 0, 0, phase=0)
    front.word(0, 0, 0, 0, phase=32)
    assert front.theta == pytest.approx(1.0)
    front.word(0, 0, 0, 0, phase=0)
    front.word(0, 0, 0, 0, phase=33)
    assert front.theta == pytest.approx(0.5 - 31 / 64)
    front.word(0, 0, 0, 0, phase=0)
    assert front.theta == pytest.approx(0.5)


def test_the_measured_curve_replaces_the_ideal_one():
    front = phased_front(ramp_tables())
    front.curve = np.arange(64) / 64 + 0.01
    front.word(0, 0, 0, 0, phase=10)
    assert front.theta == pytest.approx(0.5 + 10 / 64 + 0.01)
    assert front.sample_time(front.theta) == pytest.approx((0.5 + 10 / 64 + 0.01) * UI)


def test_a_faster_far_end_drifts_the_samples_late():
    front = phased_front(ramp_tables(), start=0.79)
    front.ppm = 100
    codes = []
    for _ in range(25):
        codes += front.word(0, 0, 5, 0, phase=0)
    # 1e-4 UI a sample from 0.79 UI puts sample 100 on the 40 mV of comparator 5
    assert front.theta == pytest.approx(0.79 + 199e-4)
    assert set(ones(codes[:100], 0)) == {0}
    assert set(ones(codes[101:], 101)) == {7}
    front.ppm = -300
    front.word(0, 0, 5, 0, phase=0)
    assert front.theta == pytest.approx(0.79 + 200e-4 - 7 * 3e-4)


def test_sinusoidal_jitter_has_its_amplitude_and_frequency():
    front = phased_front(ramp_tables())
    front.sj_ui_pp = 0.2
    front.sj_hz = 1.2e9 / 64
    thetas = []
    for _ in range(8):
        front.word(0, 0, 0, 0, phase=0)
        thetas += list(front.thetas)
    thetas = np.array(thetas)
    k = np.arange(64)
    assert thetas == pytest.approx(0.5 + 0.1 * np.sin(2 * np.pi * k / 64), abs=1e-9)
    assert thetas.max() - thetas.min() == pytest.approx(0.2, abs=1e-9)
    front.sj_phase = np.pi / 2
    front.word(0, 0, 0, 0, phase=0)
    assert front.thetas[0] == pytest.approx(0.6)


def single_cursor_tables():
    main = np.zeros((64, PERIOD))
    main[:, 0] = 0.0625
    return main


def test_a_theta_of_one_ui_samples_the_next_bit():
    bits = prbs7(PERIOD)
    front = phased_front(single_cursor_tables(), start=1.5)
    assert front.word(0, 0, 0, 0, phase=0) == [5 if bit else 2 for bit in bits[1:9]]
    late = phased_front(single_cursor_tables(), start=0.5)
    late.word(0, 0, 0, 0, phase=63)
    # code 0 after code 63 is a whole UI after code 0
    assert late.word(0, 0, 0, 0, phase=0) == [5 if bit else 2 for bit in bits[9:17]]
    early = phased_front(single_cursor_tables(), start=-0.5)
    assert early.word(0, 0, 0, 0, phase=0) == [5 if bit else 2 for bit in np.roll(bits, 1)[:8]]
    # half a step after grid phase 63 is halfway to grid phase 0 of the next bit
    y, sent = plant.phase_outputs(front, 127 / 128)
    level = 0.8 * (2.0 * bits - 1.0)
    assert y[0, :126] == pytest.approx(0.0625 * 0.5 * (level[:126] + level[1:127]))
    assert list(sent[:PERIOD]) == list(bits)


def test_the_receiving_path_keeps_its_parity_and_the_bank_its_bit():
    bits = prbs7(PERIOD)
    main = single_cursor_tables()
    gain = np.array([[1.0] * 8, [0.5] * 8])
    alpha = np.array([[0.0] + [0.5] * 7, [0.0] + [0.5] * 7])
    front = phased_front(main, main, start=1.5, gain=gain, alpha=alpha)
    codes = front.word(4, 0, 0, 0, phase=0)
    for k, code in enumerate(codes):
        now, before = 2.0 * bits[k + 1] - 1.0, 2.0 * bits[k] - 1.0
        # odd samples have half the gain whatever bit they read, and the bank gives the bit before
        y = (1.0 if k % 2 == 0 else 0.5) * 0.05 * (now - 0.5 * before)
        assert code == int(np.sum(y > (np.arange(1, 8) - 4) * 0.04)), f"sample {k}"


def test_phase_tables_fold_the_pulse_at_each_grid_phase():
    cursors = np.zeros(300)
    cursors[[2, 3]] = [0.5, 0.25]
    pulse = impulse_pulse(cursors, oversample=64)
    params = Params(tau_main=1e-15, tau_bank=1e-15)
    main, bank = plant.phase_tables(pulse, params, 2 * UI)
    assert main.shape == bank.shape == (64, PERIOD)
    assert main[32, 0] == pytest.approx(0.5) and main[32, 1] == pytest.approx(0.25)
    # half a UI earlier the held value is halfway up the slope to the main cursor
    assert main[0, 0] == pytest.approx(0.25, abs=1e-3) and main[0, 1] == pytest.approx(0.375, abs=1e-3)
    assert bank == pytest.approx(main, abs=1e-3)


def test_phase_tables_round_trip_through_a_case():
    main = ramp_tables()
    params = Params(noise_rms=np.zeros((2, 7)))
    described = json.loads(json.dumps(plant.case(params, main[32], main[32], 1, main_phases=main,
                                                 bank_phases=np.zeros((64, PERIOD)), phase_origin_s=1e-9)))
    front = plant.from_case(described)
    assert front.phased
    assert front.sample_time(0.5) == pytest.approx(1e-9 + 0.5 * UI)
    plain = plant.from_case({name: value for name, value in described.items() if "phase" not in name})
    assert not plain.phased
    with pytest.raises(ValueError, match="without phase tables"):
        plain.word(0, 0, 0, 0, phase=5)
    plain.word(0, 0, 0, 0)
    assert plain.theta is None
    with pytest.raises(ValueError):
        plain.sample_time(0.5)


@pytest.mark.parametrize("garble", ["no main", "no bank", "no origin", "short", "nan", "text", "ragged"])
def test_a_missing_or_garbled_phase_table_fails(garble):
    main = ramp_tables()
    described = json.loads(json.dumps(plant.case(Params(), main[32], main[32], 1, main_phases=main,
                                                 bank_phases=main, phase_origin_s=0.0)))
    if garble == "no main":
        del described["main_phases"]
    elif garble == "no bank":
        del described["bank_phases"]
    elif garble == "no origin":
        del described["phase_origin_s"]
    elif garble == "short":
        described["bank_phases"] = described["bank_phases"][:63]
    elif garble == "nan":
        described["main_phases"][3][5] = float("nan")
    elif garble == "text":
        described["main_phases"] = "main"
    else:
        described["main_phases"][7] = described["main_phases"][7][:-1]
    with pytest.raises(ValueError):
        plant.from_case(described)


def test_case_refuses_half_its_phase_tables():
    with pytest.raises(ValueError):
        plant.case(Params(), np.zeros(PERIOD), np.zeros(PERIOD), 1, main_phases=ramp_tables())


@pytest.mark.parametrize("code", [-1, 64, 2.5])
def test_word_refuses_a_phase_code_out_of_range(code):
    with pytest.raises(ValueError):
        phased_front(ramp_tables()).word(0, 0, 0, 0, phase=code)


@pytest.mark.parametrize("curve", [np.arange(63) / 64, np.full(64, np.nan)])
def test_word_refuses_a_garbled_curve(curve):
    front = phased_front(ramp_tables())
    front.curve = curve
    with pytest.raises(ValueError):
        front.word(0, 0, 0, 0, phase=0)


def test_phase_margins_need_phase_tables():
    with pytest.raises(ValueError):
        plant.phase_margins(ideal_front(np.zeros(PERIOD)), 0.5)
    with pytest.raises(ValueError):
        plant.best_phase(ideal_front(np.zeros(PERIOD)), 0, 0)


# MARGIN OVER PHASE

def peaked_tables(peaks):
    """Main cursor over the grid that rises to each (grid phase, V) of peaks and falls 1 mV a step from it."""
    main = np.zeros((64, PERIOD))
    grid = np.arange(64)
    main[:, 0] = np.max([height - 1e-3 * np.abs(grid - at) for at, height in peaks], axis=0)
    return main


def test_best_phase_finds_the_higher_peak_either_way_round():
    first = phased_front(peaked_tables([(20, 0.07), (45, 0.06)]))
    assert plant.best_phase(first, 0, 0) == (pytest.approx(20 / 64), pytest.approx(0.8 * 0.07))
    second = phased_front(peaked_tables([(20, 0.06), (45, 0.07)]))
    assert plant.best_phase(second, 0, 0) == (pytest.approx(45 / 64), pytest.approx(0.8 * 0.07))
    tied = phased_front(peaked_tables([(20, 0.07), (45, 0.07)]))
    assert plant.best_phase(tied, 0, 0)[0] == pytest.approx(20 / 64)
    assert plant.best_phase(phased_front(single_cursor_tables()), 0, 0) == (0.0, pytest.approx(0.05))


def test_best_phase_refines_to_a_quarter_step():
    # a post-cursor that crosses zero a quarter step after grid phase 20 leaves the widest eye there
    main = np.zeros((64, PERIOD))
    main[:, 0] = 0.0625
    main[:, 1] = (np.arange(64) - 20.25) * 1e-3
    front = phased_front(main)
    theta, widest = plant.best_phase(front, 0, 0)
    assert theta == pytest.approx(20.25 / 64)
    assert widest == pytest.approx(0.05)
    assert plant.phase_margins(front, 20 / 64)[0, 3] == pytest.approx(0.05 - 0.8 * 0.25e-3)


def test_phase_margins_read_trim_lines_and_taps():
    front = phased_front(single_cursor_tables())
    table = plant.phase_margins(front, 0.5)
    assert table.shape == (8, 7)
    # +-50 mV against comparators 4 - tap and 4 + tap at 40 mV steps
    assert table[0] == pytest.approx(np.array([-70, -30, 10, 50, 10, -30, -70]) * 1e-3)
    assert plant.phase_margins(front, 0.5, 1 << 8 * 3)[0, 3] == pytest.approx(46e-3)


def test_the_committed_cases_carry_their_chosen_phase_at_grid_index_32():
    for name in ("tt", "slow", "fast", "calfail", "beyond", "short", "short5m", "20db", "50db"):
        front, described = load(name, offsets=False)
        assert front.phased, name
        assert np.max(np.abs(np.array(described["main_phases"])[32] - described["main"])) <= 0.5e-6
        assert np.max(np.abs(np.array(described["bank_phases"])[32] - described["bank"])) <= 0.5e-6
        chosen = 1e-12 * described["choice"]["phase_ps"] + front.params.aperture
        assert front.sample_time(0.5) == pytest.approx(chosen, abs=1e-15)
        assert plant.phase_margins(front, 0.5) == pytest.approx(plant.margins(front), abs=20e-6)


def test_best_phase_of_the_tt_case():
    front = load("tt", offsets=False)[0]
    theta, widest = plant.best_phase(front, 4, 0)
    assert widest >= plant.margin_at(front, 4, 0)
    assert theta == pytest.approx(0.449, abs=0.01)
    assert widest == pytest.approx(75.0e-3, abs=0.05e-3)
