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


@pytest.mark.parametrize("name, cable", [("short", "twinax3m"), ("20db", "twinax14m")])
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
