import math

import numpy as np
import pytest

from gistel import model_bench as bench

FREQUENCY = np.logspace(0, 9, 181)


def open_loop(gain0, dominant, second):
    return gain0 / ((1 + 1j * FREQUENCY / dominant) * (1 + 1j * FREQUENCY / second))


def test_dc_gain_and_second_pole():
    gain = open_loop(5000, 3e3, 40e6)
    gain0 = bench.dc_gain(FREQUENCY, gain)
    assert gain0 == pytest.approx(5000, rel=1e-6)
    ratio = 1 / (2 * math.pi * gain0 * 3e3)
    assert bench.load_ratio(FREQUENCY, gain) == pytest.approx(ratio, rel=1e-3)
    assert bench.second_pole(FREQUENCY, gain, gain0, ratio) == pytest.approx(40e6, rel=0.02)


def test_second_pole_needs_excess_phase():
    gain = 5000 / (1 + 1j * FREQUENCY / 3e3)
    with pytest.raises(ValueError, match="excess phase"):
        bench.second_pole(FREQUENCY, gain, 5000, 1 / (2 * math.pi * 5000 * 3e3))


def test_transconductance_from_two_loads():
    gm, output = 100e-6, 80e-15
    light = (1e-12 + output) / gm
    heavy = (2e-12 + output) / gm
    assert bench.transconductance(light, heavy) == pytest.approx((gm, output), rel=1e-9)
    with pytest.raises(ValueError):
        bench.transconductance(heavy, light)


def test_input_capacitance():
    admittance = 2j * math.pi * FREQUENCY * 450e-15
    assert bench.input_capacitance(FREQUENCY, admittance) == pytest.approx(450e-15, rel=1e-6)


def model_gain_db(output, vswing, sharpness):
    ratio = np.minimum(np.abs(output) / vswing, 0.9999)
    return 74 + 20 * (1 + 1 / sharpness) * np.log10(1 - ratio**sharpness)


def test_swing_and_soft_clip_round_trip():
    outputs = np.round(np.arange(-1.6, 1.601, 0.01), 3)
    points = list(zip(outputs, model_gain_db(outputs, 0.6, 6.0)))
    knee = np.mean(bench.swing_limit(points, 3))
    limit = np.mean(bench.swing_limit(points, 20))
    vswing, sharpness = bench.soft_clip(knee, limit)
    assert vswing == pytest.approx(0.6, rel=0.01)
    assert sharpness == pytest.approx(6.0, rel=0.05)


def test_swing_limit_needs_the_drop():
    points = [(output, 74.0) for output in np.arange(-1, 1.01, 0.1)]
    with pytest.raises(ValueError, match="does not fall"):
        bench.swing_limit(points)


def test_noise_fit():
    frequency = np.logspace(1, 7, 61)
    density = np.sqrt((30e-9) ** 2 * (1 + 15e3 / frequency))
    white, corner = bench.noise_fit(frequency, density)
    assert white == pytest.approx(30e-9, rel=1e-6)
    assert corner == pytest.approx(15e3, rel=1e-6)


def test_noise_fit_refuses_nan():
    frequency = np.logspace(1, 6, 20)
    density = np.full(20, 30e-9)
    density[3] = np.nan
    with pytest.raises(ValueError):
        bench.noise_fit(frequency, density)


def test_card_and_bits():
    assert bench.card({"gm": 1e-4, "rout": 5e7}) == ".model ota_model gistel_ota gm=0.0001 rout=5e+07\n"
    assert bench.bits(12) == [0, 1, 1, 0, 0]
    with pytest.raises(Exception):
        bench.bits(32)
