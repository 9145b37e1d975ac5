import math
import random
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gistel import trim  # noqa: E402

# single-pole stand-in for the fitted product, ln(9) / (2 pi) rounded
PRODUCT = 0.35
STEP = 6e-6
STOP = 12e-6


def uneven_axis(stop, step, seed=7):
    widths = np.random.default_rng(seed).uniform(0.2 * step, 1.8 * step, int(2 * stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(widths)))
    return np.union1d(time[time < stop], [STEP, stop])


def single_pole(tau, amplitude=0.1, offset=0.02, stop=STOP, step=2e-9):
    time = uneven_axis(stop, step)
    rise = np.where(time > STEP, 1 - np.exp(-(time - STEP) / tau), 0.0)
    return time, offset + amplitude * rise


def within(value, expected, tolerance):
    return abs(value / expected - 1) <= tolerance


def code_bandwidth(code):
    return 1e6 * (18 + code) / 30


def code_tau(code):
    return 1 / (2 * math.pi * code_bandwidth(code))


# known answer

@pytest.mark.parametrize("tau", [160e-9, 1 / (2 * math.pi * 1e6), 80e-9, 300e-9])
@pytest.mark.parametrize("amplitude", [0.1, -0.1, 1e-3])
def test_single_pole_rise_and_bandwidth(tau, amplitude):
    time, value = single_pole(tau, amplitude)
    rise = trim.rise_time(time, value, STEP)
    assert within(rise, math.log(9) * tau, 0.02)
    assert within(trim.bandwidth(rise, PRODUCT), 1 / (2 * math.pi * tau), 0.02)


def test_single_pole_on_coarse_steps():
    tau = 1 / (2 * math.pi * 1e6)
    time, value = single_pole(tau, step=20e-9)
    assert within(trim.rise_time(time, value, STEP), math.log(9) * tau, 0.02)


def test_product_from_single_pole():
    tau = 200e-9
    time, value = single_pole(tau)
    rise = trim.rise_time(time, value, STEP)
    assert within(trim.product(1 / (2 * math.pi * tau), rise), math.log(9) / (2 * math.pi), 0.02)


def test_corner_frequency_of_single_pole():
    frequency = np.logspace(3, 8, 501)
    for pole in (0.6e6, 1e6, 1.6e6):
        magnitude = 10 / np.abs(1 + 1j * frequency / pole)
        assert within(trim.corner_frequency(frequency, magnitude), pole, 0.01)


def test_corner_frequency_against_reference_not_peak():
    def response(frequency):
        return 10 * np.abs(1j * frequency / 2e3 / (1 + 1j * frequency / 2e3) / (1 + 1j * frequency / 1e6))

    level = response(10e3) * 10 ** (-3 / 20)
    expected = brentq(lambda frequency: response(frequency) - level, 1e5, 1e7)
    peak = brentq(lambda frequency: response(frequency) - response(50e3) * 10 ** (-3 / 20), 1e5, 1e7)
    assert not within(peak, expected, 0.01)
    frequency = np.logspace(3, 8, 501)
    assert within(trim.corner_frequency(frequency, response(frequency)), expected, 0.002)


# wrong time constant or conversion

def test_doubled_time_constant_is_caught():
    tau = 1 / (2 * math.pi * 1e6)
    time, value = single_pole(2 * tau)
    estimate = trim.bandwidth(trim.rise_time(time, value, STEP), PRODUCT)
    assert within(estimate, 0.5e6, 0.02)
    assert not within(estimate, 1e6, 0.02)


def rise_tables(tau_of_code):
    """Rise times of every code, as designed and with each time constant doubled."""
    honest, doubled = [], []
    for code in trim.CODES:
        for table, scale in ((honest, 1), (doubled, 2)):
            time, value = single_pole(scale * tau_of_code(code))
            table.append((code, trim.rise_time(time, value, STEP)))
    return honest, doubled


def test_doubled_time_constant_moves_the_code():
    honest, doubled = rise_tables(code_tau)
    assert trim.choose_code_from_rise(honest, PRODUCT) == 12
    assert trim.choose_code_from_rise(doubled, PRODUCT) != 12


@pytest.mark.parametrize("wrong", [
    lambda rise: 2 * PRODUCT / rise,
    lambda rise: PRODUCT / 2 / rise,
    lambda rise: -PRODUCT / rise,
    lambda rise: rise / PRODUCT,
])
def test_wrong_conversion_misses_the_tolerance(wrong):
    tau = 1 / (2 * math.pi * 1e6)
    time, value = single_pole(tau)
    rise = trim.rise_time(time, value, STEP)
    assert not within(wrong(rise), 1e6, 0.02)


def test_swapped_edges_are_refused():
    time, value = single_pole(160e-9)
    with pytest.raises(ValueError):
        trim.rise_time(time, value, STEP, low=0.9, high=0.1)


def test_swapped_edges_would_miss_the_tolerance():
    tau = 160e-9
    time, value = single_pole(tau)
    early = trim.rise_time(time, value, STEP, low=0.1, high=0.5)
    late = trim.rise_time(time, value, STEP, low=0.5, high=0.9)
    assert not within(early - late, math.log(9) * tau, 0.02)


@pytest.mark.parametrize("rise, product", [(-350e-9, PRODUCT), (350e-9, -PRODUCT), (0.0, PRODUCT), (math.nan, PRODUCT)])
def test_bandwidth_refuses_bad_figures(rise, product):
    with pytest.raises(ValueError):
        trim.bandwidth(rise, product)


# code choice

def table_of_codes():
    return [(code, code_bandwidth(code) * 1.05) for code in trim.CODES]


def test_choice_is_nearest():
    assert trim.choose_code(table_of_codes()) == 11


def test_choice_independent_of_order_unequal():
    table = table_of_codes()
    shuffled = table[:]
    random.Random(3).shuffle(shuffled)
    choices = {trim.choose_code(order) for order in (table, table[::-1], shuffled)}
    assert choices == {11}


def test_choice_independent_of_order_tie():
    table = [(10, 0.90e6), (11, 0.95e6), (13, 1.05e6), (14, 1.10e6)]
    assert trim.choose_code(table) == 11
    assert trim.choose_code(table[::-1]) == 11


def test_choice_from_rise_independent_of_order_tie():
    table = [(code, PRODUCT / bandwidth) for code, bandwidth in [(20, 0.8e6), (7, 1.25e6), (3, 0.75e6)]]
    assert trim.choose_code_from_rise(table, PRODUCT) == 20
    assert trim.choose_code_from_rise(table[::-1], PRODUCT) == 20
    tied = [(5, PRODUCT / 0.96e6), (9, PRODUCT / 1.04e6)]
    assert trim.choose_code_from_rise(tied, PRODUCT) == 5
    assert trim.choose_code_from_rise(tied[::-1], PRODUCT) == 5


def test_choice_from_rise_matches_choice_from_bandwidth():
    table = table_of_codes()
    rises = [(code, PRODUCT / bandwidth) for code, bandwidth in table]
    assert trim.choose_code_from_rise(rises[::-1], PRODUCT) == trim.choose_code(table)


@pytest.mark.parametrize("table", [
    [],
    [(3, 1e6), (3, 1.1e6)],
    [(32, 1e6)],
    [(-1, 1e6)],
    [(2.5, 1e6)],
    [(4, math.nan)],
    [(4, -1e6)],
    [(4, 1e6, 0)],
])
def test_bad_tables_fail(table):
    with pytest.raises(ValueError):
        trim.choose_code(table)


# truncated or garbled waveforms

def test_record_ending_before_settling_fails():
    time, value = single_pole(160e-9, stop=STEP + 3 * 160e-9)
    with pytest.raises(ValueError, match="settled"):
        trim.rise_time(time, value, STEP)


def test_record_ending_before_ninety_percent_fails():
    tau = 160e-9
    time, value = single_pole(tau)
    keep = time <= STEP + 1.5 * tau
    with pytest.raises(ValueError):
        trim.rise_time(time[keep], value[keep], STEP)


def test_ramp_that_never_settles_fails():
    time = np.linspace(0, STOP, 3001)
    value = np.where(time > STEP, (time - STEP) * 1e4, 0.0)
    with pytest.raises(ValueError, match="settled"):
        trim.rise_time(time, value, STEP)


def test_step_during_unsettled_baseline_fails():
    time, value = single_pole(160e-9)
    value = value + 0.05 * np.exp(-time / 2e-6)
    with pytest.raises(ValueError, match="baseline"):
        trim.rise_time(time, value, STEP)


def test_flat_record_fails():
    time = np.linspace(0, STOP, 1001)
    with pytest.raises(ValueError):
        trim.rise_time(time, np.full_like(time, 0.3), STEP)


def test_nan_fails():
    time, value = single_pole(160e-9)
    value[len(value) // 2] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        trim.rise_time(time, value, STEP)


def test_empty_fails():
    with pytest.raises(ValueError):
        trim.rise_time([], [], STEP)


def test_unequal_lengths_fail():
    time, value = single_pole(160e-9)
    with pytest.raises(ValueError):
        trim.rise_time(time, value[:-1], STEP)


def test_non_monotonic_time_fails():
    time, value = single_pole(160e-9)
    time[100], time[101] = time[101], time[100]
    with pytest.raises(ValueError, match="increasing"):
        trim.rise_time(time, value, STEP)


def test_step_outside_record_fails():
    time, value = single_pole(160e-9)
    with pytest.raises(ValueError):
        trim.rise_time(time, value, 2 * STOP)


def test_corner_frequency_beyond_sweep_fails():
    frequency = np.logspace(3, 6, 301)
    with pytest.raises(ValueError):
        trim.corner_frequency(frequency, 10 / np.abs(1 + 1j * frequency / 10e6))


def test_corner_frequency_nan_fails():
    frequency = np.logspace(3, 8, 501)
    magnitude = 10 / np.abs(1 + 1j * frequency / 1e6)
    magnitude[50] = math.nan
    with pytest.raises(ValueError):
        trim.corner_frequency(frequency, magnitude)


# the 26 dB setting, trimmed to half the bandwidth

HALF_TARGET = 0.5e6


def half_code_tau(code):
    return 2 * code_tau(code)


def test_single_pole_at_half_target():
    tau = 1 / (2 * math.pi * HALF_TARGET)
    time, value = single_pole(tau)
    rise = trim.rise_time(time, value, STEP)
    assert within(trim.bandwidth(rise, PRODUCT), HALF_TARGET, 0.02)


def test_doubled_time_constant_moves_the_half_target_code():
    honest, doubled = rise_tables(half_code_tau)
    assert trim.choose_code_from_rise(honest, PRODUCT, HALF_TARGET) == 12
    assert trim.choose_code_from_rise(doubled, PRODUCT, HALF_TARGET) != 12
    assert trim.choose_code_from_rise(honest, PRODUCT) != 12


def test_half_target_choice_independent_of_order():
    table = [(code, code_bandwidth(code) / 2 * 1.05) for code in trim.CODES]
    shuffled = table[:]
    random.Random(5).shuffle(shuffled)
    choices = {trim.choose_code(order, HALF_TARGET) for order in (table, table[::-1], shuffled)}
    assert choices == {11}
    tied = [(10, 0.45e6), (11, 0.475e6), (13, 0.525e6), (14, 0.55e6)]
    assert trim.choose_code(tied, HALF_TARGET) == 11
    assert trim.choose_code(tied[::-1], HALF_TARGET) == 11


def test_truncated_or_nan_record_at_half_target_fails():
    tau = 1 / (2 * math.pi * HALF_TARGET)
    time, value = single_pole(tau, stop=STEP + 3 * tau)
    with pytest.raises(ValueError):
        trim.rise_time(time, value, STEP)
    time, value = single_pole(tau)
    value[len(value) // 3] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        trim.rise_time(time, value, STEP)
