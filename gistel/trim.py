import math

import numpy as np

TARGET_HZ = 1.0e6
CODES = range(32)

# two estimates this close (in hertz) count as a tie
TIE_HZ = 1e-3


def waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1:
        raise ValueError("time and value must be one-dimensional")
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but value has {value.size}")
    if time.size < 3:
        raise ValueError(f"a waveform needs at least 3 samples, got {time.size}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time axis is not strictly increasing")
    return time, value


def positive(number, name):
    number = float(number)
    if not math.isfinite(number) or number <= 0:
        raise ValueError(f"{name} must be finite and positive, got {number}")
    return number


def crossing(time, level, start):
    """First time at or after index start where level goes from below 1 to at least 1."""
    above = np.nonzero(level[start:] >= 1.0)[0]
    if above.size == 0:
        return None
    index = start + above[0]
    if index == 0:
        return time[0]
    fraction = (1.0 - level[index - 1]) / (level[index] - level[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def rise_time(time, value, step_time, low=0.1, high=0.9, window=0.2, settle=0.01):
    """10 to 90 % rise time of a step at step_time, in the unit of time.

    The final value is the mean of the last window share of the record after the step, and the
    baseline the mean of an equally long stretch just before the step. Either stretch moving by
    more than settle of the step means the record is not usable.
    """
    time, value = waveform(time, value)
    step_time = float(step_time)
    if not (0.0 < low < high < 1.0):
        raise ValueError(f"levels {low} and {high} must satisfy 0 < low < high < 1")
    if not (0.0 < window < 1.0) or not (0.0 < settle < 1.0):
        raise ValueError("window and settle must lie between 0 and 1")
    if not (time[0] < step_time < time[-1]):
        raise ValueError(f"step at {step_time} lies outside the record {time[0]} to {time[-1]}")

    length = window * (time[-1] - step_time)
    before = (time >= step_time - length) & (time < step_time)
    tail = time >= time[-1] - length
    if np.count_nonzero(before) < 3:
        raise ValueError("fewer than 3 samples before the step to set the baseline")
    if np.count_nonzero(tail) < 3:
        raise ValueError("fewer than 3 samples in the tail to set the final value")

    baseline = value[before].mean()
    final = value[tail].mean()
    amplitude = final - baseline
    if amplitude == 0:
        raise ValueError("the step has no amplitude")
    if np.ptp(value[tail]) > settle * abs(amplitude):
        raise ValueError("the step has not settled by the end of the record")
    if np.ptp(value[before]) > settle * abs(amplitude):
        raise ValueError("the baseline is not at rest before the step")

    # normalised so that the step rises whatever its sign
    level = (value - baseline) / amplitude
    start = max(np.searchsorted(time, step_time) - 1, 0)
    first = crossing(time, level / low, start)
    if first is None:
        raise ValueError(f"the response never reaches {low:.0%} of the step")
    second = crossing(time, level / high, np.searchsorted(time, first))
    if second is None:
        raise ValueError(f"the response never reaches {high:.0%} of the step")
    if not second > first:
        raise ValueError("rise time is not positive")
    return second - first


def bandwidth(rise, product):
    return positive(product, "rise-time-bandwidth product") / positive(rise, "rise time")


def product(f3db, rise):
    return positive(f3db, "-3 dB frequency") * positive(rise, "rise time")


def code_table(table):
    pairs = list(table)
    if not pairs:
        raise ValueError("the code table is empty")
    checked = {}
    for pair in pairs:
        if len(pair) != 2:
            raise ValueError(f"a table entry must be (code, value), got {pair!r}")
        code, figure = pair
        if isinstance(code, bool) or int(code) != code:
            raise ValueError(f"code {code!r} is not an integer")
        code = int(code)
        if code not in CODES:
            raise ValueError(f"code {code} lies outside {CODES.start} to {CODES.stop - 1}")
        if code in checked:
            raise ValueError(f"code {code} appears twice")
        checked[code] = positive(figure, f"figure of code {code}")
    return checked


def choose_code(table, target=TARGET_HZ):
    """Code whose bandwidth is nearest target, from (code, bandwidth) pairs in any order.

    A tie goes to the lower code.
    """
    target = positive(target, "target")
    errors = {code: abs(figure - target) for code, figure in code_table(table).items()}
    best = min(errors.values())
    return min(code for code, error in errors.items() if error <= best + TIE_HZ)


def choose_code_from_rise(table, rise_product, target=TARGET_HZ):
    """As choose_code, from (code, rise time) pairs and a rise-time-bandwidth product."""
    rises = code_table(table)
    return choose_code([(code, bandwidth(rise, rise_product)) for code, rise in rises.items()], target)


def corner_frequency(frequency, magnitude, reference=10e3, drop_db=3.0):
    """Frequency above reference where the magnitude first falls drop_db below its value at reference.

    Magnitudes are linear. Both the reference level and the crossing are interpolated on a
    logarithmic frequency axis.
    """
    frequency, magnitude = waveform(frequency, magnitude)
    reference = positive(reference, "reference frequency")
    if frequency[0] <= 0:
        raise ValueError("frequencies must be positive")
    if np.any(magnitude <= 0):
        raise ValueError("magnitude must be positive")
    if not (frequency[0] <= reference <= frequency[-1]):
        raise ValueError(f"reference {reference} Hz lies outside the sweep")

    axis = np.log10(frequency)
    decibels = 20 * np.log10(magnitude)
    level = np.interp(math.log10(reference), axis, decibels) - drop_db
    start = np.searchsorted(frequency, reference, side="right")
    below = np.nonzero(decibels[start:] <= level)[0]
    if below.size == 0:
        raise ValueError(f"the response never falls {drop_db} dB below its value at {reference} Hz")
    index = start + below[0]
    fraction = (decibels[index - 1] - level) / (decibels[index - 1] - decibels[index])
    return 10 ** (axis[index - 1] + fraction * (axis[index] - axis[index - 1]))
