import numpy as np


def _finite(name, values):
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds NaN or infinity")
    return values


def return_ratio(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point (Middlebrook's double injection).

    voltage_ratio is -v(driver side)/v(load side) with the series voltage injected, current_ratio is
    -i(driver to load)/i(into the load) with the shunt current injected.
    """
    tv = _finite("voltage ratio", voltage_ratio).astype(complex)
    ti = _finite("current ratio", current_ratio).astype(complex)
    if tv.shape != ti.shape:
        raise ValueError("voltage and current ratios differ in length")
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, loop):
    """Worst phase margin in degrees over every unity-gain crossing of the loop gain."""
    return min(crossing_margins(frequency, loop))


def crossing_margins(frequency, loop):
    """Phase margin in degrees at each unity-gain crossing, in order of frequency."""
    frequency = _finite("frequency", frequency).astype(float)
    loop = _finite("loop gain", loop).astype(complex)
    if frequency.shape != loop.shape or frequency.size < 2:
        raise ValueError("frequency and loop gain must be equal arrays of two points or more")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise strictly")

    magnitude = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # start the phase near zero, where a negative feedback loop's return ratio is real and positive
    phase -= 360 * np.round(phase[0] / 360)

    margins = []
    for index in np.flatnonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:])):
        span = magnitude[index] - magnitude[index + 1]
        share = magnitude[index] / span
        margins.append(180 + phase[index] + share * (phase[index + 1] - phase[index]))
    if not margins:
        raise ValueError("the loop gain never crosses unity in the swept band")
    return margins


def unity_frequency(frequency, loop):
    """Frequency of the first unity-gain crossing, log-interpolated."""
    frequency = _finite("frequency", frequency).astype(float)
    magnitude = 20 * np.log10(np.abs(_finite("loop gain", loop)))
    below = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if below.size == 0:
        raise ValueError("the loop gain never falls through unity in the swept band")
    index = below[0]
    share = magnitude[index] / (magnitude[index] - magnitude[index + 1])
    return float(np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index])))
