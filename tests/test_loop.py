import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gistel import loop  # noqa: E402

FREQUENCY = np.logspace(3, 9, 2001)


def two_pole(gain, first, second):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def expected_margin(gain, first, second):
    # unity crossing of the two-pole loop, solved numerically on a fine grid
    grid = np.logspace(3, 9, 200001)
    magnitude = gain / np.sqrt((1 + (grid / first) ** 2) * (1 + (grid / second) ** 2))
    crossing = grid[np.argmin(np.abs(magnitude - 1))]
    return 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


def test_single_pole_loop_reads_ninety_degrees():
    assert loop.phase_margin(FREQUENCY, two_pole(1e4, 1e2, 1e12)) == pytest.approx(90, abs=0.5)


@pytest.mark.parametrize("second", [3e6, 1e6, 3e5])
def test_two_pole_margin_matches_the_analysis(second):
    loop_gain = two_pole(1e3, 1e3, second)
    assert loop.phase_margin(FREQUENCY, loop_gain) == pytest.approx(expected_margin(1e3, 1e3, second), abs=0.5)


def test_unity_frequency_of_a_single_pole():
    assert loop.unity_frequency(FREQUENCY, two_pole(1e3, 1e3, 1e12)) == pytest.approx(1e6, rel=0.01)


def test_double_injection_recovers_a_loaded_loop():
    # driver gain h with output impedance z_out into a load z_load: the true loop gain is h z_load / (z_out + z_load)
    h = two_pole(1e3, 1e3, 1e8)
    ratio = 0.5
    voltage_ratio = h + ratio
    current_ratio = (1 + h) / ratio
    assert np.allclose(loop.return_ratio(voltage_ratio, current_ratio), h / (1 + ratio))


def test_a_swapped_injection_is_caught():
    h = two_pole(1e3, 1e3, 1e8)
    right = loop.return_ratio(h + 0.5, (1 + h) / 0.5)
    swapped = loop.return_ratio(-(h + 0.5), (1 + h) / 0.5)
    assert not np.allclose(right, swapped, rtol=0.1)


@pytest.mark.parametrize("resonance", [5e6, 1e7])
def test_worst_of_several_crossings_is_taken(resonance):
    # a lightly damped pole pair past the main crossing lifts the gain through unity twice more
    s = 2j * math.pi * FREQUENCY
    w0 = 2 * math.pi * resonance
    peaked = 1e3 / (1 + s / (2 * math.pi * 1e3)) * w0 ** 2 / (s ** 2 + 0.05 * w0 * s + w0 ** 2)
    margins = loop.crossing_margins(FREQUENCY, peaked)
    assert len(margins) == 3
    assert len(set(np.round(margins, 3))) == 3
    assert loop.phase_margin(FREQUENCY, peaked) == min(margins) < margins[0]


def test_nan_fails():
    gain = two_pole(1e3, 1e3, 1e8)
    gain[100] = np.nan
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, gain)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY, two_pole(0.5, 1e3, 1e8))


def test_falling_frequency_fails():
    with pytest.raises(ValueError):
        loop.phase_margin(FREQUENCY[::-1], two_pole(1e3, 1e3, 1e8))


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        loop.return_ratio(np.ones(5), np.ones(4))
