import math

import pytest

from gistel import search


def geometric(step, base=0.7e6):
    return [(code, base * (1 + step) ** code) for code in range(32)]


def test_code_step_reads_the_step_at_the_target():
    assert search.code_step(geometric(0.03), 1.0e6) == pytest.approx(0.03, rel=1e-9)


def test_code_step_takes_the_step_where_the_target_lies():
    table = [(code, 0.6e6 + 0.01e6 * code) for code in range(20)] + [(code, 0.79e6 + 0.05e6 * (code - 19)) for code in range(20, 32)]
    # 0.84 MHz lies between codes 20 and 21, where the step is 0.05 MHz
    assert search.code_step(table, 0.84e6) == pytest.approx(0.05e6 / 0.84e6, rel=1e-9)
    assert search.code_step(table, 0.655e6) == pytest.approx(0.01e6 / 0.65e6, rel=1e-9)


def test_code_step_is_the_same_in_both_orders():
    table = geometric(0.025)
    assert search.code_step(table, 1.0e6) == search.code_step(list(reversed(table)), 1.0e6)


def test_code_step_refuses_a_target_outside_the_table():
    with pytest.raises(ValueError, match="outside"):
        search.code_step(geometric(0.03), 5e6)


def test_code_step_refuses_a_falling_table():
    table = geometric(0.03)
    table[13] = (13, table[11][1])
    with pytest.raises(ValueError, match="rise"):
        search.code_step(table, 1.0e6)


def test_code_step_refuses_gaps_and_nan():
    table = geometric(0.03)
    del table[5]
    with pytest.raises(ValueError, match="gaps"):
        search.code_step(table, 1.0e6)
    table = geometric(0.03)
    table[3] = (3, math.nan)
    with pytest.raises(ValueError):
        search.code_step(table, 1.0e6)


def test_flip_delay_is_the_midpoint_of_the_change():
    decisions = [(delay * 1e-9, int(delay > 110.3)) for delay in range(100, 121)]
    assert search.flip_delay(decisions) == pytest.approx(110.5e-9, rel=1e-12)


def test_flip_delay_is_the_same_in_both_orders():
    decisions = [(delay * 1e-9, int(delay > 104)) for delay in (95, 100, 103, 105, 120, 140)]
    assert search.flip_delay(decisions) == search.flip_delay(list(reversed(decisions)))
    assert search.flip_delay(decisions) == pytest.approx(104e-9, rel=1e-12)


def test_flip_delay_refuses_a_swapped_sense():
    decisions = [(delay * 1e-9, int(delay < 110)) for delay in range(100, 121)]
    with pytest.raises(ValueError, match="more than once|never"):
        search.flip_delay(decisions)


def test_flip_delay_refuses_no_change_and_garbled_decisions():
    with pytest.raises(ValueError, match="never"):
        search.flip_delay([(1e-7, 0), (2e-7, 0)])
    with pytest.raises(ValueError, match="neither"):
        search.flip_delay([(1e-7, 0), (2e-7, 2)])
    with pytest.raises(ValueError, match="more than once"):
        search.flip_delay([(1e-7, 0), (1.1e-7, 1), (1.2e-7, 0), (1.3e-7, 1)])
    with pytest.raises(ValueError):
        search.flip_delay([(math.nan, 0), (2e-7, 1)])


def test_clock_period_folds_in_half_a_step():
    period = search.clock_period(0.1158, 1.0e6, 0.029)
    assert period == pytest.approx(0.1158 / 1.0145e6, rel=1e-12)
    # a doubled target halves the period
    assert search.clock_period(0.1158, 2.0e6, 0.029) == pytest.approx(period / 2, rel=1e-12)


def test_clock_period_refuses_bad_inputs():
    with pytest.raises(ValueError):
        search.clock_period(-0.1, 1e6, 0.03)
    with pytest.raises(ValueError, match="fraction"):
        search.clock_period(0.1, 1e6, 1.5)
    with pytest.raises(ValueError):
        search.clock_period(0.1, math.nan, 0.03)
