import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from gistel import trim
from gistel.trim_bench import (BenchError, at_trim_conditions, checked, corner_bandwidth, read_product, read_table,
                               rise_times, run_ngspice, signoff_files, top_level)

OSDI = Path("build") / "model" / "gistel_ota.osdi"
SOURCE = Path("model") / "gistel_ota.va"
TOP_LEVEL = Path("spice") / "gistel_model.spice"
CARD = "ota_model"

VOCM = 1.0
IREF = 10e-6
LOAD = 1e-12
SECOND_LOAD = 2e-12
FIT_HZ = 1e6
NOISE_HZ = 100e3
NOISE_BAND = (10.0, 1e6)
SWING_DROP_DB = 20.0
KNEE_DROP_DB = 3.0
SHARPNESS_RANGE = (1.0, 40.0)
SWING_POINTS = [round(0.05 * step, 3) for step in range(-32, 33)]


# pure fits

def interpolate(frequency, values, at):
    """Complex or real values at frequency `at`, interpolated on a logarithmic axis."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if not (frequency[0] <= at <= frequency[-1]):
        raise ValueError(f"{at:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    axis = np.log10(frequency)
    point = math.log10(at)
    if np.iscomplexobj(values):
        return np.interp(point, axis, values.real) + 1j * np.interp(point, axis, values.imag)
    return float(np.interp(point, axis, values))


def dc_gain(frequency, gain):
    if frequency[0] > 10:
        raise ValueError(f"the sweep starts at {frequency[0]:g} Hz, above the dominant pole's reach")
    return trim.positive(abs(gain[0]), "dc gain")


def load_ratio(frequency, gain, at=FIT_HZ):
    """Load capacitance over gm, from the imaginary part of vid/vod above the dominant pole."""
    inverse = interpolate(frequency, 1 / np.asarray(gain), at)
    return trim.positive(inverse.imag / (2 * math.pi * at), "capacitance over gm")


def transconductance(light_ratio, heavy_ratio, light=LOAD, heavy=SECOND_LOAD):
    """gm and output capacitance from the capacitance-over-gm ratios at two known loads."""
    if not heavy_ratio > light_ratio:
        raise ValueError("the heavier load does not slow the ota")
    gm = (heavy - light) / (heavy_ratio - light_ratio)
    output = light_ratio * gm - light
    if output < 0:
        raise ValueError(f"output capacitance comes out negative ({output * 1e15:.1f} fF)")
    return gm, output


def unity_frequency(frequency, gain):
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open-loop gain never crosses unity in the sweep")
    index = below[0]
    axis = np.log10(frequency)
    level = np.log10(magnitude)
    fraction = level[index - 1] / (level[index - 1] - level[index])
    return 10 ** (axis[index - 1] + fraction * (axis[index] - axis[index - 1]))


def second_pole(frequency, gain, gain0, ratio):
    """Non-dominant pole that gives the one-pole fit the ota's phase at its unity-gain frequency."""
    unity = unity_frequency(frequency, gain)
    measured = interpolate(frequency, 1 / np.asarray(gain), unity)
    excess = measured / (1 / gain0 + 2j * math.pi * unity * ratio)
    # below a thousandth the pole would lie far beyond any frequency the fit has seen
    if not excess.imag > 1e-3 * excess.real:
        raise ValueError("the ota shows no excess phase at its unity-gain frequency")
    return unity * excess.real / excess.imag


def input_capacitance(frequency, admittance, at=FIT_HZ):
    return trim.positive(interpolate(frequency, admittance, at).imag / (2 * math.pi * at), "input capacitance")


def swing_limit(points, drop_db=SWING_DROP_DB):
    """Differential output on each side where the incremental gain has fallen drop_db below its value at rest.

    points are (differential output, gain in dB) pairs from the operating points of the swing sweep.
    """
    table = sorted((float(output), float(gain)) for output, gain in points)
    if len(table) < 5:
        raise ValueError("too few swing points")
    rest = min(table, key=lambda pair: abs(pair[0]))
    level = rest[1] - drop_db
    limits = []
    for sign in (1, -1):
        side = sorted((pair for pair in table if sign * pair[0] >= 0), key=lambda pair: abs(pair[0]))
        found = None
        for inner, outer in zip(side, side[1:]):
            if outer[1] <= level < inner[1]:
                fraction = (inner[1] - level) / (inner[1] - outer[1])
                found = abs(inner[0]) + fraction * (abs(outer[0]) - abs(inner[0]))
                break
        if found is None:
            raise ValueError(f"the gain does not fall {drop_db:g} dB on the {'positive' if sign > 0 else 'negative'} side")
        limits.append(found)
    return tuple(limits)


def soft_clip(knee, limit, knee_db=KNEE_DROP_DB, limit_db=SWING_DROP_DB):
    """vswing and sharpness of the model's soft clip, whose incremental gain is
    (1 - |v / vswing|^sharpness)^(1 + 1 / sharpness), so that it falls knee_db at knee and limit_db at limit."""
    if not 0 < knee < limit:
        raise ValueError(f"the {knee_db:g} dB point {knee:.3f} V does not lie below the {limit_db:g} dB point {limit:.3f} V")

    def depth(sharpness, drop_db):
        return 1 - 10 ** (-drop_db / 20 * sharpness / (sharpness + 1))

    def mismatch(sharpness):
        return (depth(sharpness, knee_db) / depth(sharpness, limit_db)) ** (1 / sharpness) - knee / limit

    low, high = SHARPNESS_RANGE
    if mismatch(low) > 0 or mismatch(high) < 0:
        raise ValueError(f"no sharpness from {low:g} to {high:g} puts the knee at {knee / limit:.3f} of the limit")
    sharpness = brentq(mismatch, low, high)
    return limit / depth(sharpness, limit_db) ** (1 / sharpness), sharpness


def noise_fit(frequency, density, band=NOISE_BAND):
    """White density (V/rtHz) and flicker corner (Hz) of S(f) = white^2 * (1 + corner / f)."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    keep = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(keep) < 5:
        raise ValueError("fewer than 5 noise points in the fit band")
    if not np.all(np.isfinite(power[keep])) or np.any(power[keep] <= 0):
        raise ValueError("noise density is not finite and positive")
    # relative weights, so the white floor counts as much as the flicker slope
    rows = np.column_stack([np.ones(np.count_nonzero(keep)), 1 / frequency[keep]]) / power[keep, None]
    (white, flicker), *_ = np.linalg.lstsq(rows, np.ones(np.count_nonzero(keep)), rcond=None)
    if not white > 0:
        raise ValueError("the noise fit has no white floor")
    return math.sqrt(white), max(flicker, 0.0) / white


def card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model {CARD} gistel_ota {words}\n"


# decks

def bits(code):
    return [(checked(code) >> bit) & 1 for bit in range(4, -1, -1)]


def fit_deck(includes, code):
    lines = ["* gistel ota with its own bias, for the model fit", *includes,
             f".param cload={LOAD:g} swing=0",
             "vsupply vdd 0 {vdd}",
             "vcore core vdd 0",
             f"vvocm vocm 0 {VOCM:g}",
             "vrefsupply refsupply 0 {vdd}",
             f"iiref refsupply iref {IREF:g}"]
    lines += [f"etrim{4 - index} trim{4 - index} 0 vdd 0 {bit}" for index, bit in enumerate(bits(code))]
    lines += [
        "xtrim vdd 0 iref imirror trim4 trim3 trim2 trim1 trim0 trim_mirror",
        "vim imirror im 0",
        "xbias vdd 0 im vocm vtail vcasn vcasp biasgen",
        "xota core 0 vip vin voutp voutn vcmfb vtail vcasn vcasp ota",
        "xcmfb core 0 voutp voutn vocm vtail vcmfb cmfb",
        "cloadp voutp 0 {cload}",
        "cloadn voutn 0 {cload}",
        "* unity feedback at dc only, the series sources set the differential output",
        "lfbp voutn feedp 1e12",
        "vswp feedp vip {swing/2}",
        "lfbn voutp feedn 1e12",
        "vswn feedn vin {-swing/2}",
        "cinp vip sigp 1",
        "cinn vin sign 1",
        "vsigp sigp 0 0 ac 0.5",
        "vsign sign 0 0 ac 0.5 180",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save voutp voutn vip vin vcore#branch vim#branch vsigp#branch",
        "op",
        "let iq = -i(vcore)",
        "let itail = abs(i(vim))",
        "let common = (v(voutp)+v(voutn))/2",
        'echo "rest_point $&iq $&itail $&common"',
    ]
    for name, load in (("light", LOAD), ("heavy", SECOND_LOAD)):
        lines += [f"alterparam cload={load:g}", "reset", "ac dec 20 1 1g",
                  "let vod = v(voutp)-v(voutn)", "let vid = v(vip)-v(vin)", "let iin = -i(vsigp)",
                  f"wrdata ac_{name}.txt real(vod) imag(vod) real(vid) imag(vid) real(iin) imag(iin) "
                  "real(v(vip)) imag(v(vip))"]
    lines += [f"alterparam cload={LOAD:g}", "reset",
              "noise v(voutp,voutn) vsigp dec 10 10 10meg", "setplot previous", "wrdata noise.txt onoise_spectrum"]
    for point in SWING_POINTS:
        lines += [f"alterparam swing={point:g}", "reset", "op", "let vod = v(voutp)-v(voutn)",
                  'set output = "$&vod"', "ac lin 1 10 10",
                  "let gain = db(abs((v(voutp)-v(voutn))/(v(vip)-v(vin))))",
                  'echo "swing_point $output $&gain"', "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def osdi_include(root, folder):
    compiled = root / OSDI
    source = root / SOURCE
    if not compiled.exists():
        raise BenchError(f"{compiled} is missing; build it with make {OSDI}")
    if source.exists() and source.stat().st_mtime > compiled.stat().st_mtime:
        raise BenchError(f"{compiled} is older than {source}; rebuild it with make {OSDI}")
    path = folder / "osdi.inc"
    path.write_text(f".control\npre_osdi {compiled}\n.endc\n")
    return path


def model_top(root):
    path = root / TOP_LEVEL
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path


# reading

def read_ac(path):
    table = read_table(path, 9)
    frequency = table[:, 0]
    output, difference, current, node = (table[:, 1::2] + 1j * table[:, 2::2]).T
    return frequency, output / difference, current / node


def tagged(log, tag, count):
    rows = []
    for line in log.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"{log}: unparsed line {line.strip()!r}") from None
            if len(values) != count or not all(map(math.isfinite, values)):
                raise BenchError(f"{log}: line {line.strip()!r} does not hold {count} numbers")
            rows.append(values)
    return rows


# steps

def trimmed_code(includes, root, folder):
    """The production trim at 27 C and 1.8 V, as gistel.trim_bench runs it."""
    rises = rise_times(at_trim_conditions(includes), trim.CODES, folder)
    return trim.choose_code_from_rise(rises, read_product(root))


def fit(includes, code, folder):
    run_ngspice(fit_deck(includes, code), "fit", folder)
    log = folder / "fit.log"

    rest = tagged(log, "rest_point", 3)
    if len(rest) != 1:
        raise BenchError(f"{log}: expected one rest_point line, found {len(rest)}")
    iq, itail, common = rest[0]

    frequency, light_gain, admittance = read_ac(folder / "ac_light.txt")
    heavy_frequency, heavy_gain, _ = read_ac(folder / "ac_heavy.txt")
    if not np.array_equal(frequency, heavy_frequency):
        raise BenchError("the two load runs have different frequency points")

    noise = read_table(folder / "noise.txt", 2)
    swing = tagged(log, "swing_point", 2)
    if len(swing) != len(SWING_POINTS):
        raise BenchError(f"{log}: {len(swing)} swing points of {len(SWING_POINTS)}")

    try:
        gain0 = dc_gain(frequency, light_gain)
        ratio = load_ratio(frequency, light_gain)
        gm, output = transconductance(ratio, load_ratio(frequency, heavy_gain))
        pole = second_pole(frequency, light_gain, gain0, ratio)
        capacitance = input_capacitance(frequency, admittance)
        knee = np.mean(swing_limit(swing, KNEE_DROP_DB))
        vswing, sharpness = soft_clip(knee, np.mean(swing_limit(swing, SWING_DROP_DB)))
        density = noise[:, 1] / np.abs([interpolate(frequency, light_gain, f) for f in noise[:, 0]])
        white, corner = noise_fit(noise[:, 0], density)
    except ValueError as error:
        raise BenchError(f"fit: {error}") from None

    return {
        "gm": gm,
        "rout": gain0 / gm,
        "cout": output,
        "cin": capacitance,
        "fpole": pole,
        "vswing": vswing,
        "sharpness": sharpness,
        "itail": trim.positive(itail, "tail current"),
        "iq": trim.positive(iq, "supply current"),
        "vnoise": white,
        "fcorner": corner,
    }, common


def main():
    root = Path.cwd().resolve()
    try:
        header, netlist, folder = signoff_files()
        parts = {name: folder / name for name in ("trim", "transistors", "fit", "model")}
        for path in parts.values():
            path.mkdir(exist_ok=True)
        includes = [f'.include "{header}"', f'.include "{netlist}"']

        # trim on the transistors, then their bandwidth at the corner
        code = trimmed_code(includes + [f'.include "{top_level(root)}"'], root, parts["trim"])
        transistors = corner_bandwidth(includes + [f'.include "{top_level(root)}"'], code, parts["transistors"])

        # model parameters from the ota block with its own bias
        parameters, common = fit(includes, code, parts["fit"])
        model_card = parts["model"] / "gistel_ota.model"
        model_card.write_text(card(parameters))

        # model in the feedback network
        model_includes = includes + [f'.include "{osdi_include(root, parts["model"])}"', f'.include "{model_card}"',
                                     f'.include "{model_top(root)}"']
        model = corner_bandwidth(model_includes, code, parts["model"])
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    error_pct = abs(model - transistors) / transistors * 100
    figures = {
        "code": f"{code}",
        "transistor_bw_mhz": f"{transistors / 1e6:.4f}",
        "model_bw_mhz": f"{model / 1e6:.4f}",
        "bw_error_pct": f"{error_pct:.4f}",
        "model_gain_db": f"{20 * math.log10(parameters['gm'] * parameters['rout']):.2f}",
        "model_gbw_mhz": f"{parameters['gm'] / (2 * math.pi * (LOAD + parameters['cout'])) / 1e6:.3f}",
        "model_gm_us": f"{parameters['gm'] * 1e6:.3f}",
        "model_cout_ff": f"{parameters['cout'] * 1e15:.2f}",
        "model_cin_ff": f"{parameters['cin'] * 1e15:.2f}",
        "model_pole_mhz": f"{parameters['fpole'] / 1e6:.2f}",
        "model_swing_v": f"{parameters['vswing']:.4f}",
        "model_sharpness": f"{parameters['sharpness']:.3f}",
        "model_itail_ua": f"{parameters['itail'] * 1e6:.3f}",
        "model_iq_ua": f"{parameters['iq'] * 1e6:.3f}",
        "model_noise_nv": f"{parameters['vnoise'] * math.sqrt(1 + parameters['fcorner'] / NOISE_HZ) * 1e9:.2f}",
        "model_flicker_corner_khz": f"{parameters['fcorner'] / 1e3:.3f}",
        "transistor_cm_v": f"{common:.4f}",
    }
    if not all(math.isfinite(float(value)) for value in figures.values()):
        print("error: a figure is not a number", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
