import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from gistel.trim import positive, waveform

HARMONICS = range(2, 10)


def whole_number(number, name):
    if isinstance(number, bool) or int(number) != number or number < 1:
        raise ValueError(f"{name} must be a whole number of at least 1, got {number!r}")
    return int(number)


def thd_db(time, value, f0, periods, points=256, harmonics=HARMONICS):
    """THD of harmonics 2 to 9 against the fundamental f0, over the last whole periods of a record.

    The record is resampled onto a uniform grid by a cubic spline, so that ngspice's uneven time
    steps do not leak into the harmonic bins.
    """
    time, value = waveform(time, value)
    f0 = positive(f0, "fundamental frequency")
    periods = whole_number(periods, "periods")
    points = whole_number(points, "points per period")
    count = periods * points
    if max(harmonics) * periods >= count // 2:
        raise ValueError(f"{points} points per period cannot hold harmonic {max(harmonics)}")

    span = periods / f0
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        have = (time[-1] - time[0]) * f0
        raise ValueError(f"the record holds {have:.3g} periods of {f0:g} Hz, fewer than {periods}")
    start = max(start, time[0])

    # fit only the window and its neighbours, not the whole record
    first = max(np.searchsorted(time, start) - 3, 0)
    spline = CubicSpline(time[first:], value[first:])
    samples = spline(start + np.arange(count) * span / count)

    spectrum = np.abs(np.fft.rfft(samples))
    fundamental = spectrum[periods]
    if not fundamental > 0 or fundamental < spectrum[1:].max():
        raise ValueError(f"the strongest component of the record is not at {f0:g} Hz")
    harmonic = np.array([spectrum[order * periods] for order in harmonics])
    return 10 * math.log10(max(np.sum(harmonic**2), 1e-300) / fundamental**2)


def read_wrdata(path):
    """(time, value) from an ngspice wrdata file.

    Two columns are time and value. Four columns are time, a, time, b (two vectors written
    without wr_singlescale), and the value is a - b. One leading line of vector names is skipped.
    """
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if lines:
        try:
            float(lines[0][0])
        except ValueError:
            lines = lines[1:]
    if not lines:
        raise ValueError(f"{path} holds no samples")
    width = len(lines[0])
    if width not in (2, 4):
        raise ValueError(f"{path} has {width} columns, expected 2 (time, value) or 4 (time, a, time, b)")
    if any(len(line) != width for line in lines):
        raise ValueError(f"{path} has rows of unequal length")
    try:
        table = np.array([[float(word) for word in line] for line in lines])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if width == 2:
        return table[:, 0], table[:, 1]
    if not np.array_equal(table[:, 0], table[:, 2]):
        raise ValueError(f"{path}: the two time columns differ")
    return table[:, 0], table[:, 1] - table[:, 3]


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m gistel.spectrum",
        description="THD of a tone in an ngspice wrdata file. A relative FILE is taken from "
        "$SIGNOFF_DIR when that is set. Two columns are time and value; four columns are "
        "time, a, time, b and the value is a - b.",
    )
    parser.add_argument("file")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--periods", type=int, required=True, help="whole periods at the end of the record")
    options = parser.parse_args(arguments)

    path = Path(options.file)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        time, value = read_wrdata(path)
        result = thd_db(time, value, options.f0, options.periods)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"thd_db = {result:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
