import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from gistel import spectrum  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 20e3
AMPLITUDE = 0.4


def uneven_axis(periods, points, seed=11):
    step = 1 / F0 / points
    widths = np.random.default_rng(seed).uniform(0.2 * step, 1.8 * step, int(2 * periods * points) + 10)
    time = np.concatenate(([0.0], np.cumsum(widths)))
    return np.union1d(time[time < periods / F0], [periods / F0])


def tone(harmonics, periods=10, phase=0.3, offset=1e-3, points=200):
    """Tone of AMPLITUDE at F0 with harmonics {order: amplitude relative to the fundamental}."""
    time = uneven_axis(periods, points)
    value = offset + AMPLITUDE * np.sin(2 * math.pi * F0 * time + phase)
    for order, relative in harmonics.items():
        value += relative * AMPLITUDE * np.sin(2 * math.pi * order * F0 * time + order * phase + 1.0)
    return time, value


def write_case(name, columns):
    CASES.mkdir(exist_ok=True)
    path = CASES / name
    path.write_text("".join(" ".join(f"{number:.9e}" for number in row) + "\n" for row in zip(*columns)))
    return path


def command(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "gistel.spectrum", *arguments], cwd=ROOT, capture_output=True,
                          text=True, env={**os.environ, **(environment or {})})


# known answers

def test_one_percent_third_harmonic():
    time, value = tone({3: 0.01})
    assert spectrum.thd_db(time, value, F0, 8) == pytest.approx(-40.0, abs=0.5)


def test_seventy_decibels():
    relative = 10 ** (-70 / 20)
    time, value = tone({2: relative * 0.6, 3: relative * 0.8})
    assert spectrum.thd_db(time, value, F0, 8) == pytest.approx(-70.0, abs=1.0)


def test_harmonics_two_to_nine_only():
    time, value = tone({9: 0.01, 10: 0.1, 11: 0.1})
    assert spectrum.thd_db(time, value, F0, 8) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("decibels", [-30, -50, -60, -75])
def test_level_sweep(decibels):
    time, value = tone({5: 10 ** (decibels / 20)})
    assert spectrum.thd_db(time, value, F0, 8) == pytest.approx(decibels, abs=1.0)


def test_doubled_harmonic_is_caught():
    time, value = tone({3: 0.02})
    result = spectrum.thd_db(time, value, F0, 8)
    assert result == pytest.approx(20 * math.log10(0.02), abs=0.5)
    assert result != pytest.approx(-40.0, abs=0.5)


def test_doubled_fundamental_is_caught():
    time, value = tone({3: 0.005})
    result = spectrum.thd_db(time, value, F0, 8)
    assert result == pytest.approx(-46.0, abs=0.5)
    assert result != pytest.approx(-40.0, abs=0.5)


# failures

def test_too_few_periods_fail():
    time, value = tone({3: 0.01}, periods=5)
    with pytest.raises(ValueError, match="periods"):
        spectrum.thd_db(time, value, F0, 8)


@pytest.mark.parametrize("periods", [0, -2, 2.5, True])
def test_bad_period_count_fails(periods):
    time, value = tone({3: 0.01})
    with pytest.raises(ValueError):
        spectrum.thd_db(time, value, F0, periods)


def test_nan_fails():
    time, value = tone({3: 0.01})
    value[len(value) - 50] = math.nan
    with pytest.raises(ValueError, match="NaN"):
        spectrum.thd_db(time, value, F0, 8)


def test_wrong_length_fails():
    time, value = tone({3: 0.01})
    with pytest.raises(ValueError):
        spectrum.thd_db(time[1:], value, F0, 8)


def test_empty_fails():
    with pytest.raises(ValueError):
        spectrum.thd_db([], [], F0, 8)


def test_wrong_fundamental_fails():
    time, value = tone({3: 0.01})
    with pytest.raises(ValueError, match="strongest"):
        spectrum.thd_db(time, value, F0 / 2, 4)


def test_non_monotonic_time_fails():
    time, value = tone({3: 0.01})
    time[200], time[201] = time[201], time[200]
    with pytest.raises(ValueError):
        spectrum.thd_db(time, value, F0, 8)


# command line

def test_command_two_columns():
    time, value = tone({3: 0.01}, periods=9, points=40)
    path = write_case("thd_two_columns.txt", (time, value))
    done = command(str(path), "--f0", "20e3", "--periods", "8")
    assert done.returncode == 0, done.stderr
    name, number = done.stdout.strip().split(" = ")
    assert name == "thd_db"
    assert float(number) == pytest.approx(-40.0, abs=0.5)


def test_command_four_columns_take_the_difference():
    time, value = tone({3: 0.01}, periods=9, points=40)
    common = 1.0 + 0.3 * np.sin(2 * math.pi * 3 * F0 * time)
    write_case("thd_four_columns.txt", (time, common + value / 2, time, common - value / 2))
    done = command("thd_four_columns.txt", "--f0", "20e3", "--periods", "8", environment={"SIGNOFF_DIR": str(CASES)})
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("thd_db = ")
    assert float(done.stdout.split("=")[1]) == pytest.approx(-40.0, abs=0.5)


def test_command_skips_vector_names():
    time, value = tone({3: 0.01}, periods=9, points=40)
    path = write_case("thd_named.txt", (time, value))
    path.write_text(" time v(outp)-v(outn)\n" + path.read_text())
    done = command(str(path), "--f0", "20e3", "--periods", "8")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(-40.0, abs=0.5)


@pytest.mark.parametrize("name, text", [
    ("thd_three_columns.txt", "0 1 2\n1e-6 1 2\n2e-6 1 2\n"),
    ("thd_garbled.txt", "0 0.1\n1e-6 x\n2e-6 0.2\n"),
    ("thd_ragged.txt", "0 0.1\n1e-6 0.1 3\n2e-6 0.2\n"),
    ("thd_empty.txt", ""),
    ("thd_nan.txt", "0 0.1\n1e-6 nan\n2e-6 0.2\n"),
])
def test_command_garbled_file_fails(name, text):
    CASES.mkdir(exist_ok=True)
    (CASES / name).write_text(text)
    done = command(str(CASES / name), "--f0", "20e3", "--periods", "8")
    assert done.returncode != 0
    assert "thd_db" not in done.stdout


def test_command_four_columns_with_unequal_times_fail():
    time, value = tone({3: 0.01}, periods=9, points=40)
    path = write_case("thd_four_columns_shifted.txt", (time, value, time * 1.001, value))
    assert command(str(path), "--f0", "20e3", "--periods", "8").returncode != 0


def test_command_short_record_fails():
    time, value = tone({3: 0.01}, periods=5, points=40)
    path = write_case("thd_short.txt", (time, value))
    done = command(str(path), "--f0", "20e3", "--periods", "8")
    assert done.returncode != 0
    assert "thd_db" not in done.stdout


def test_command_missing_file_fails():
    assert command(str(CASES / "no_such_record.txt"), "--f0", "20e3", "--periods", "8").returncode != 0
