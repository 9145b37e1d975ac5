import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gistel import model_bench as bench
from gistel.trim_bench import BenchError

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.logspace(0, 9, 181)
OUTPUTS = np.round(np.arange(-1.6, 1.6001, 0.025), 3)

# a curve like the extracted ota's at ss_hot, with one edge nearer than the other
EDGES = {"loss1": 0.08, "loss2": 2.4, "loss3": -0.3, "loss4": -4.0, "vslope": 0.036, "vedgep": 0.41, "vedgen": 0.43,
         "vfit": 0.5}
ADDED = {"cswing1": 2e-15, "cswing2": 3e-14, "cswing3": -1e-14, "cswing4": 4e-13, "cswing5": 5e-14, "cswing6": 6e-12,
         "cswing7": -2e-13, "cswing8": 9e-12}
SHIFTS = {"shift0": -0.018, "shift1": 0.002, "shift2": -0.2, "shift3": 0.01, "shift4": 0.3, "shift5": -0.05,
          "shift6": -1.5}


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


# swing fits

def sweep_points(parameters, rest_db=72.0):
    """(output, gain in dB) pairs of a swing sweep whose gain follows the model's curve."""
    return list(zip(OUTPUTS, rest_db - 20 * np.log10(bench.model_loss(OUTPUTS, parameters))))


def test_swing_table_from_rest():
    outputs, loss = bench.swing_table([(0.1, 70.0), (-0.1, 71.0), (0.0, 72.0), (0.2, 52.0), (-0.2, 66.0)])
    assert list(outputs) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert loss == pytest.approx([10 ** (6 / 20), 10 ** (1 / 20), 1, 10 ** (2 / 20), 10])


def test_edge_fit_recovers_a_known_curve():
    inside = float(np.mean(bench.swing_limit(sweep_points(EDGES))))
    outputs, loss = bench.swing_table(sweep_points(EDGES))
    fitted, error_db = bench.edge_fit(outputs, loss, EDGES["vfit"])
    assert error_db < 1e-3
    for name in ("vslope", "vedgep", "vedgen"):
        assert fitted[name] == pytest.approx(EDGES[name], rel=1e-3)
    for name in ("loss1", "loss2", "loss3", "loss4"):
        assert fitted[name] == pytest.approx(EDGES[name], rel=1e-2, abs=1e-3)
    assert 0.4 < inside < 0.6


def test_edge_fit_keeps_the_asymmetry():
    outputs, loss = bench.swing_table(sweep_points(EDGES))
    fitted, _ = bench.edge_fit(outputs, loss, EDGES["vfit"])
    positive, negative = bench.model_swing(fitted, 3)
    assert positive < negative
    assert (positive, negative) == pytest.approx(bench.model_swing(EDGES, 3), abs=1e-4)


def test_edge_fit_of_a_symmetric_curve_has_no_odd_terms():
    symmetric = dict(EDGES, loss1=0.0, loss3=0.0, vedgen=EDGES["vedgep"])
    outputs, loss = bench.swing_table(sweep_points(symmetric))
    fitted, _ = bench.edge_fit(outputs, loss, symmetric["vfit"])
    assert abs(fitted["loss1"]) < 1e-6 and abs(fitted["loss3"]) < 1e-6
    assert fitted["vedgep"] == pytest.approx(fitted["vedgen"], abs=1e-9)


def test_model_swing_matches_the_sweep():
    points = sweep_points(EDGES)
    for drop in (3, 20):
        assert bench.model_swing(EDGES, drop) == pytest.approx(bench.swing_limit(points, drop), abs=2e-3)


def test_edge_fit_needs_a_rising_edge():
    outputs = np.round(np.arange(-1, 1.001, 0.025), 3)
    loss = 1 + 0.5 * outputs**2
    with pytest.raises(ValueError, match="no rising output conductance"):
        bench.edge_fit(outputs, loss, 0.6)


def test_swing_limit_needs_the_drop():
    points = [(output, 74.0) for output in np.arange(-1, 1.01, 0.1)]
    with pytest.raises(ValueError, match="does not fall"):
        bench.swing_limit(points)


def test_polynomial_part_holds_its_slope_outside():
    value, integral = bench.polynomial_part([0.3, 0.5, 0.9], [1.0, 2.0], 0.5)
    assert value == pytest.approx([0.3 + 2 * 0.09, 1.0, 1.0])
    at_edge = 0.5**2 / 2 + 2 * 0.5**3 / 3
    assert integral == pytest.approx([0.045 + 0.018, at_edge, at_edge + 0.4])


def test_capacitance_fit_recovers_a_known_polynomial():
    gm = 100e-6
    outputs = OUTPUTS[np.abs(OUTPUTS) <= 0.8]
    added, _ = bench.polynomial_part(outputs, list(ADDED.values()), 0.5)
    ratio = (1.085e-12 + added) / gm
    fitted, error = bench.capacitance_fit(outputs, ratio, gm, 0.5)
    assert error < 1e-18
    for name, value in ADDED.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-20)


def test_shift_fit_recovers_a_known_polynomial():
    outputs = OUTPUTS[np.abs(OUTPUTS) <= 0.8]
    level = bench.VOCM + sum(value * np.clip(outputs, -0.5, 0.5)**order for order, value in enumerate(SHIFTS.values()))
    fitted, error = bench.shift_fit(outputs, level, 0.5)
    assert error < 1e-12
    assert fitted == pytest.approx(SHIFTS, rel=1e-6, abs=1e-12)


def test_input_split_keeps_the_differential_capacitance():
    split = bench.input_split(450e-15, 154e-15, 152e-15)
    assert split["cin"] == pytest.approx(153e-15)
    assert split["cskew"] == pytest.approx(2e-15)
    assert split["cin"] + 2 * split["cind"] == pytest.approx(450e-15)
    with pytest.raises(ValueError, match="exceeds"):
        bench.input_split(100e-15, 154e-15, 152e-15)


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


# decks

def test_gain_is_set_after_the_fixture():
    deck = bench.at_gain("* title\n.include fixture.inc\n.control\nop\n.endc\n.end\n", 1)
    lines = deck.splitlines()
    assert lines[-1] == ".end"
    assert lines.index(".param gain=1") > lines.index(".endc")
    with pytest.raises(BenchError):
        bench.at_gain("* title\n.control\n.endc\n", 1)


def test_thd_deck_and_settings_follow_the_sign_off_bench(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice").mkdir()
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches" / "thd.sp").write_text(
        "* tone\n.include ../spice/gistel.spice\n.include fixture.inc\n.param code=9 amplitude=20m\n.end\n")
    (tmp_path / "signoff" / "gistel.toml").write_text(
        '[[bench]]\nname = "thd"\ndeck = "benches/thd.sp"\n'
        'post = "python3 -m gistel.spectrum wave.txt --f0 10e3 --periods 4"\n')
    model = tmp_path / "spice" / "gistel_model.spice"
    deck = bench.thd_deck(tmp_path, ['.include "header.spice"'], model).splitlines()
    assert deck[:2] == ["* tone", '.include "header.spice"']
    assert f'.include "{model}"' in deck
    assert f'.include "{tmp_path / "benches" / "fixture.inc"}"' in deck
    assert bench.thd_settings(tmp_path) == ("wave.txt", 10e3, 4)
    assert bench.deck_code(tmp_path) == 9

    (tmp_path / "benches" / "thd.sp").write_text("* tone\n.include fixture.inc\n.end\n")
    with pytest.raises(BenchError, match="not once"):
        bench.thd_deck(tmp_path, [], model)


def test_thd_settings_of_the_project():
    assert bench.thd_settings(ROOT) == ("thd_wave.txt", 20e3, 8)


# the compiled model against the fit's own equations

def test_compiled_model_follows_the_fitted_curves(tmp_path):
    compiled = ROOT / bench.OSDI
    assert compiled.exists(), f"{compiled} is missing; build it with make {bench.OSDI}"
    rout, output = 4e7, 80e-15
    parameters = {"gm": 1e-4, "rout": rout, "cout": output, **EDGES, **ADDED, **SHIFTS, "gcm": 1e-3}
    points = [-0.7, -0.45, -0.3, -0.1, 0.0, 0.2, 0.4, 0.48, 0.6]
    lines = ["* gistel_ota alone", ".control", f"pre_osdi {compiled}", ".endc", bench.card(parameters).strip(),
             "nota inp inn outp outn vocm vdd 0 ota_model",
             "vinp inp 0 1", "vinn inn 0 1", "vvocm vocm 0 1", "vvdd vdd 0 1.8",
             "vx x 0 dc 0 ac 1",
             "ep drivep vocm x 0 0.5", "en driven vocm x 0 -0.5",
             "vmp drivep outp 0", "vmn driven outn 0",
             ".control", "set num_threads=1"]
    for point in points:
        lines += [f"alter vx dc={point}", "op", "let held = (i(vmp)-i(vmn))/2", 'set held = "$&held"',
                  "let shift = -(i(vmp)+i(vmn))/2e-3", 'set shift = "$&shift"',
                  "ac lin 1 20k 20k", "let charging = imag(i(vmp))",
                  f'echo "point {point} $held $shift $&charging" >> points.txt']
    lines += [".endc", ".end", ""]
    (tmp_path / "alone.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "alone.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    rows = bench.tagged(tmp_path / "points.txt", "point", 4)
    assert [row[0] for row in rows] == points

    fine = np.linspace(0, 1, 20001)
    for point, held, shift, charging in rows:
        axis = fine * point
        loss = bench.model_loss(axis, parameters)
        expected = 0.5 / rout * np.sum((loss[1:] + loss[:-1]) / 2 * np.diff(axis))
        assert held == pytest.approx(expected, rel=1e-4, abs=1e-15)
        inside = np.clip(point, -EDGES["vfit"], EDGES["vfit"])
        assert shift == pytest.approx(sum(value * inside**order for order, value in enumerate(SHIFTS.values())),
                                      rel=1e-6)
        added, _ = bench.polynomial_part([point], list(ADDED.values()), EDGES["vfit"])
        assert charging / (2 * math.pi * 20e3) == pytest.approx(0.5 * (output + added[0]), rel=1e-4)
