import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.measure import (MeasureError, agreement_pct, align_and_count, energy_pj_per_bit,  # noqa: E402
                           least_margin, realised_alpha, supply_charge, threshold_error, trim_slope, vertical_gaps,
                           vertical_opening)
from model.prbs import prbs7  # noqa: E402


# VERTICAL OPENING

def eye_samples(bits, worst):
    """y(n) whose worst one and zero, for each previous bit, are the given values; the rest lie further out."""
    rng = np.random.default_rng(3)
    y = np.empty(len(bits))
    seen = set()
    for n in range(len(bits)):
        key = (bits[n - 1] if n else 0, bits[n])
        spread = rng.uniform(0.001, 0.05)
        y[n] = worst[key] + (spread if bits[n] else -spread)
        if key not in seen and n:
            y[n] = worst[key]
            seen.add(key)
    return y


# (previous, current): worst value
ASYMMETRIC = {(0, 1): 0.05, (0, 0): -0.01, (1, 1): 0.09, (1, 0): -0.04}


def test_opening_known_gaps():
    bits = prbs7(300)
    y = eye_samples(bits, ASYMMETRIC)
    assert vertical_gaps(y, bits) == pytest.approx((0.06, 0.13), abs=1e-12)
    assert vertical_opening(y, bits) == pytest.approx(0.06, abs=1e-12)


def test_opening_picks_worst_gap_in_both_orders():
    bits = prbs7(300)
    swapped = {(0, 1): 0.09, (0, 0): -0.04, (1, 1): 0.05, (1, 0): -0.01}
    y = eye_samples(bits, swapped)
    assert vertical_gaps(y, bits) == pytest.approx((0.13, 0.06), abs=1e-12)
    assert vertical_opening(y, bits) == pytest.approx(0.06, abs=1e-12)


def test_opening_closed_is_negative():
    bits = prbs7(300)
    closed = {(0, 1): -0.02, (0, 0): 0.01, (1, 1): 0.09, (1, 0): -0.04}
    y = eye_samples(bits, closed)
    assert vertical_opening(y, bits) == pytest.approx(-0.03, abs=1e-12)


def test_opening_with_explicit_previous_bits():
    bits = prbs7(300)
    y = eye_samples(bits, ASYMMETRIC)
    picked = np.arange(1, 300, 3)
    gaps = vertical_gaps(y[picked], bits[picked], previous=bits[picked - 1])
    full = vertical_gaps(y, bits)
    assert gaps[0] >= full[0] - 1e-12 and gaps[1] >= full[1] - 1e-12
    assert vertical_gaps(y[1:], bits[1:], previous=bits[:-1]) == pytest.approx(full, abs=1e-12)


@pytest.mark.parametrize("y, bits", [
    ([0.1, -0.1, float("nan"), 0.1], [1, 0, 0, 1]),
    ([0.1, -0.1, 0.1], [1, 0, 0, 1]),
    ([0.1, -0.1, 0.1, 0.1], [1, 0, 2, 1]),
    ([], []),
    (["a", "b", "c"], [1, 0, 1]),
    ([0.1, 0.1, 0.1, 0.1], [1, 1, 1, 1]),
])
def test_opening_refuses_bad_input(y, bits):
    with pytest.raises(MeasureError):
        vertical_opening(y, bits)


# DECISION MARGIN

# [parity, previous bit]: after a 1 the DFE decides on a higher threshold
RULE = np.array([[-0.02, 0.03], [-0.01, 0.04]])


def test_least_margin_known_answer():
    bits = [1, 0, 1, 0]
    previous = [1, 1, 0, 0]
    parity = [0, 1, 0, 1]
    samples = [0.09, -0.02, 0.05, -0.07]   # distances 60, 60, 70 and 60 mV from 0.03, 0.04, -0.02 and -0.01
    assert least_margin(samples, bits, previous, parity, RULE) == pytest.approx(0.06, abs=1e-12)
    samples[2] = -0.01                      # a one after a 0 on the even bank, 10 mV above its threshold
    assert least_margin(samples, bits, previous, parity, RULE) == pytest.approx(0.01, abs=1e-12)


def test_least_margin_takes_the_threshold_of_the_previous_bit():
    # Against the threshold after a 0 (-20 mV) this one would stand 40 mV clear, against after a 1 it is wrong.
    assert least_margin([0.02], [1], [1], [0], RULE) == pytest.approx(-0.01, abs=1e-12)
    assert least_margin([0.02], [1], [0], [0], RULE) == pytest.approx(0.04, abs=1e-12)
    assert least_margin([0.02], [1], [1], [1], RULE) == pytest.approx(-0.02, abs=1e-12)


def test_least_margin_is_negative_when_decided_wrong():
    assert least_margin([0.05], [0], [1], [0], RULE) == pytest.approx(-0.02, abs=1e-12)
    assert least_margin([-0.05], [1], [0], [1], RULE) == pytest.approx(-0.04, abs=1e-12)


def test_least_margin_picks_the_least_in_both_orders():
    bits, previous, parity = [1, 1, 1], [0, 0, 0], [0, 0, 0]
    assert least_margin([0.03, 0.01, 0.05], bits, previous, parity, RULE) == pytest.approx(0.03, abs=1e-12)
    assert least_margin([0.05, 0.01, 0.03], bits, previous, parity, RULE) == pytest.approx(0.03, abs=1e-12)


def test_least_margin_leaves_out_nan_samples():
    found = least_margin([np.nan, 0.09, 0.031], [1, 1, 1], [1, 1, 1], [0, 0, 0], RULE)
    assert found == pytest.approx(0.001, abs=1e-12)


@pytest.mark.parametrize("samples, bits, previous, parity, thresholds", [
    ([0.1, 0.2], [1, 1, 0], [0, 0], [0, 1], RULE),
    ([0.1, 0.2], [1, 1], [0], [0, 1], RULE),
    ([0.1, 0.2], [1, 1], [0, 0], [0, 1, 0], RULE),
    ([np.nan, np.nan], [1, 1], [0, 0], [0, 1], RULE),
    ([], [], [], [], RULE),
    ([0.1, np.inf], [1, 1], [0, 0], [0, 1], RULE),
    (["a", "b"], [1, 1], [0, 0], [0, 1], RULE),
    ([0.1, 0.2], [1, 2], [0, 0], [0, 1], RULE),
    ([0.1, 0.2], [1, 1], [0, 0], [0, 2], RULE),
    ([0.1, 0.2], [1, 1], [0, 0], [0, 1], RULE[0]),
    ([0.1, 0.2], [1, 1], [0, 0], [0, 1], [[0.0, np.nan], [0.0, 0.0]]),
])
def test_least_margin_refuses_bad_input(samples, bits, previous, parity, thresholds):
    with pytest.raises(MeasureError):
        least_margin(samples, bits, previous, parity, thresholds)


# ERROR COUNT

def test_align_finds_latency_and_counts_errors():
    sent = prbs7(250)
    junk = np.random.default_rng(5).integers(0, 2, 37)
    decided = np.concatenate((junk, sent[:213]))
    assert align_and_count(sent, decided, 127) == (0, 213, 37)

    decided[[40, 100, 249]] ^= 1
    assert align_and_count(sent, decided, 127) == (3, 213, 37)


def test_align_counts_every_compared_bit():
    sent = prbs7(200)
    decided = np.concatenate(([0, 1, 1], sent))
    errors, bits, offset = align_and_count(sent, decided, 150)
    assert (errors, bits, offset) == (0, 200, 3)


def test_align_refuses_too_few_bits():
    sent = prbs7(250)
    decided = np.concatenate((np.zeros(60, dtype=int), sent[:100]))
    with pytest.raises(MeasureError, match="compared"):
        align_and_count(sent, decided, 127)


def test_align_refuses_repeat_of_the_period():
    sent = prbs7(700)
    decided = np.concatenate((np.zeros(20, dtype=int), sent))
    with pytest.raises(MeasureError, match="ambiguous"):
        align_and_count(sent, decided, 127)


def test_align_refuses_inverted_decisions():
    sent = prbs7(250)
    decided = 1 - np.concatenate((np.zeros(20, dtype=int), sent[:230]))
    with pytest.raises(MeasureError, match="no alignment"):
        align_and_count(sent, decided, 127)


@pytest.mark.parametrize("sent, decided, min_bits", [
    ([], [0, 1], 1),
    ([0, 1, 2], [0, 1, 1], 1),
    ([0, 1, 1], [0, 1, 0.5], 1),
    ([0, 1, 1], [0, 1, 1], 0),
    ([0, 1, 1], [0, 1, 1], 1.5),
])
def test_align_refuses_bad_input(sent, decided, min_bits):
    with pytest.raises(MeasureError):
        align_and_count(sent, decided, min_bits)


# ENERGY

def test_energy_known_answer():
    assert energy_pj_per_bit(2e-9, 1.2, 250) == pytest.approx(9.6, rel=1e-12)
    assert energy_pj_per_bit(2e-9, 1.2, 125.5) == pytest.approx(2.4 / 125.5 * 1e3, rel=1e-12)


def test_supply_charge_known_answer():
    time = np.linspace(0, 200e-9, 2001)
    current = 4e-3 + 2e-3 * time / 200e-9
    assert supply_charge(time, current) == pytest.approx(5e-3 * 200e-9, rel=1e-12)
    assert energy_pj_per_bit(supply_charge(time, current), 1.2, 240) == pytest.approx(5e-3 * 200e-9 * 1.2 / 240 * 1e12)


@pytest.mark.parametrize("charge, vdd, bits", [
    (-1e-9, 1.2, 100), (1e-9, 0.0, 100), (1e-9, 1.2, 0), (float("nan"), 1.2, 100), ("x", 1.2, 100), ([1e-9, 2e-9], 1.2, 10),
])
def test_energy_refuses_bad_input(charge, vdd, bits):
    with pytest.raises(MeasureError):
        energy_pj_per_bit(charge, vdd, bits)


@pytest.mark.parametrize("time, current", [
    ([0.0, 1e-9], [1e-3]), ([0.0, 1e-9, 0.5e-9], [1e-3] * 3), ([0.0], [1e-3]), ([0.0, 1e-9], [1e-3, float("inf")]),
])
def test_supply_charge_refuses_bad_input(time, current):
    with pytest.raises(MeasureError):
        supply_charge(time, current)


# ALPHA AND AGREEMENT

def test_realised_alpha_known_answer():
    assert realised_alpha(-0.05, 0.1) == pytest.approx(0.5, abs=1e-12)
    assert realised_alpha(-0.1, 0.05) == pytest.approx(2.0, abs=1e-12)
    assert realised_alpha(0.03, 0.12) == pytest.approx(-0.25, abs=1e-12)
    assert realised_alpha([-0.0125, -0.0875], [0.1, 0.1]) == pytest.approx([0.125, 0.875], abs=1e-12)


@pytest.mark.parametrize("previous, current", [
    (-0.05, 0.0), (float("nan"), 0.1), ("x", 0.1), ([0.1, 0.2], [0.1]),
])
def test_realised_alpha_refuses_bad_input(previous, current):
    with pytest.raises(MeasureError):
        realised_alpha(previous, current)


def test_agreement_known_answer_in_both_orders():
    assert agreement_pct(90e-3, 100e-3) == pytest.approx(10.0, rel=1e-12)
    assert agreement_pct(110e-3, 100e-3) == pytest.approx(10.0, rel=1e-12)
    assert agreement_pct(100e-3, 90e-3) == pytest.approx(100 / 9, rel=1e-12)
    assert agreement_pct(-0.05, 0.05) == pytest.approx(200.0, rel=1e-12)


@pytest.mark.parametrize("model_value, transistor_value", [(1.0, 0.0), (float("nan"), 1.0), (1.0, None), ("x", 1.0)])
def test_agreement_refuses_bad_input(model_value, transistor_value):
    with pytest.raises(MeasureError):
        agreement_pct(model_value, transistor_value)


# THRESHOLDS AND TRIM

def test_threshold_error_is_the_worst_comparator_in_both_orders():
    ideal = (np.arange(1, 8) - 4) * 0.04
    thresholds = np.tile(ideal, (2, 1))
    thresholds[0, 6] -= 0.012
    thresholds[1, 0] += 0.007
    assert threshold_error(thresholds, 0.04) == pytest.approx(0.012)
    assert threshold_error(thresholds[::-1], 0.04) == pytest.approx(0.012)
    thresholds[1, 0] += 0.01
    assert threshold_error(thresholds, 0.04) == pytest.approx(0.017)


@pytest.mark.parametrize("thresholds, lsb", [
    (np.zeros((2, 6)), 0.04), (np.zeros((2, 7)), 0.0), (np.full((2, 7), np.nan), 0.04), ("x", 0.04),
])
def test_threshold_error_refuses_bad_input(thresholds, lsb):
    with pytest.raises(MeasureError):
        threshold_error(thresholds, lsb)


def test_trim_slope_gives_step_and_sign():
    untrimmed = np.array([[0.010, -0.020]])
    trimmed = np.array([[0.010 - 8 * 0.004, -0.020 - 8 * 0.003]])
    step, sign = trim_slope(untrimmed, trimmed, np.array([[8, -8]]))
    assert step[0] == pytest.approx([0.004, 0.003])
    assert list(sign[0]) == [-1, 1]


def test_trim_slope_refuses_a_zero_trim_or_no_movement():
    with pytest.raises(MeasureError):
        trim_slope(np.zeros((1, 2)), np.ones((1, 2)), np.array([[8, 0]]))
    with pytest.raises(MeasureError):
        trim_slope(np.zeros((1, 2)), np.zeros((1, 2)), np.array([[8, 8]]))
    with pytest.raises(MeasureError):
        trim_slope(np.zeros((1, 2)), np.ones((1, 3)), np.array([[8, 8]]))
