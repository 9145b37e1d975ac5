import math
import re
import shlex
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from gistel import spectrum, trim
from gistel.trim_bench import (BenchError, at_trim_conditions, checked, corner_bandwidth, gain_setting, read_product,
                               read_table, rise_times, run_ngspice, signoff_files, target_hz, top_level)

OSDI = Path("build") / "model" / "gistel_ota.osdi"
SOURCE = Path("model") / "gistel_ota.va"
TOP_LEVEL = Path("spice") / "gistel_model.spice"
THD_DECK = Path("benches") / "thd.sp"
CONFIG = Path("signoff") / "gistel.toml"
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
SWING_POINTS = [round(0.025 * step, 3) for step in range(-64, 65)]
CAPACITANCE_DEGREE = 8
SHIFT_DEGREE = 6
SLOPE_RANGE = (0.005, 0.3)
# least share of the gain loss that an edge term must carry at the end of the fitted range
EDGE_FLOOR = 1e-9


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


def swing_table(points):
    """Differential outputs and the output conductance relative to rest, 10^(drop / 20), from (output, gain in dB)."""
    table = np.array(sorted((float(output), float(gain)) for output, gain in points))
    if table.shape[0] < 5:
        raise ValueError("too few swing points")
    rest = table[np.argmin(np.abs(table[:, 0])), 1]
    return table[:, 0], 10 ** ((rest - table[:, 1]) / 20)


def edge_basis(output, slope):
    output = np.asarray(output, dtype=float)
    return np.column_stack([output, output**2, output**3, output**4,
                            np.exp(output / slope) - 1, np.exp(-output / slope) - 1])


def polynomial_part(output, coefficients, inside):
    """A polynomial without constant term that keeps its value at +-inside beyond it, and its integral from 0."""
    output = np.asarray(output, dtype=float)
    held = np.clip(output, -inside, inside)
    value = sum(coefficient * held**order for order, coefficient in enumerate(coefficients, 1))
    integral = sum(coefficient * held**(order + 1) / (order + 1) for order, coefficient in enumerate(coefficients, 1))
    return value, integral + value * (output - held)


def model_loss(output, parameters):
    """The model's output conductance relative to rest, as gistel_ota.va computes it (below its exponent cap)."""
    slope = parameters["vslope"]
    polynomial, _ = polynomial_part(output, [parameters[f"loss{order}"] for order in range(1, 5)], parameters["vfit"])
    output = np.asarray(output, dtype=float)
    positive = np.exp((output - parameters["vedgep"]) / slope) - math.exp(-parameters["vedgep"] / slope)
    negative = np.exp(-(output + parameters["vedgen"]) / slope) - math.exp(-parameters["vedgen"] / slope)
    return 1 + polynomial + positive + negative


def edge_fit(output, loss, inside):
    """Output-conductance terms of the model fitted to the swing sweep for |output| <= inside.

    For each trial vslope the weights of v, v^2, v^3, v^4, exp(v / vslope) - 1 and exp(-v / vslope) - 1 follow from
    least squares on the relative error, and vslope itself from a search. Returns the model parameters and the worst
    gain error in dB over the fitted points.
    """
    output = np.asarray(output, dtype=float)
    loss = np.asarray(loss, dtype=float)
    keep = np.abs(output) <= inside
    if np.count_nonzero(keep) < 10:
        raise ValueError(f"fewer than 10 swing points within {inside:.3f} V")
    if np.any(loss[keep] <= 0):
        raise ValueError("the swing sweep holds a gain that is not finite")

    def solve(slope):
        rows = edge_basis(output[keep], slope) / loss[keep, None]
        weights, *_ = np.linalg.lstsq(rows, (loss[keep] - 1) / loss[keep], rcond=None)
        residual = rows @ weights - (loss[keep] - 1) / loss[keep]
        return weights, float(residual @ residual)

    # a coarse grid brackets the search, because the error need not have a single minimum in vslope
    grid = np.geomspace(*SLOPE_RANGE, 60)
    errors = [solve(slope)[1] for slope in grid]
    best = int(np.argmin(errors))
    bracket = (grid[max(best - 1, 0)], grid[min(best + 1, grid.size - 1)])
    slope = minimize_scalar(lambda value: solve(value)[1], bounds=bracket, method="bounded",
                            options={"xatol": 1e-6}).x
    weights, _ = solve(slope)

    # an edge term that adds nothing at the end of the fitted range is rounding noise, whatever its sign
    reach = math.expm1(inside / slope)
    rising = [weights[4] * reach > EDGE_FLOOR, weights[5] * reach > EDGE_FLOOR]
    if not all(rising):
        side = "positive" if not rising[0] else "negative"
        raise ValueError(f"the swing sweep shows no rising output conductance on the {side} side")

    parameters = {f"loss{order}": float(weights[order - 1]) for order in range(1, 5)}
    parameters.update(vslope=float(slope), vedgep=float(-slope * math.log(weights[4])),
                      vedgen=float(-slope * math.log(weights[5])), vfit=float(inside))
    error_db = np.max(np.abs(20 * np.log10(model_loss(output[keep], parameters) / loss[keep])))
    return parameters, float(error_db)


def loss_floor(parameters, reach):
    """Lowest relative output conductance of the model for |output| <= reach."""
    return float(np.min(model_loss(np.linspace(-reach, reach, 4001), parameters)))


def model_swing(parameters, drop_db):
    """Differential output on each side where the model's incremental gain has fallen drop_db below rest."""
    level = 10 ** (drop_db / 20)
    limits = []
    for sign in (1, -1):
        reach = parameters["vedgep" if sign > 0 else "vedgen"]
        while model_loss(sign * reach, parameters) < level:
            reach *= 1.5
        limits.append(brentq(lambda value: model_loss(sign * value, parameters) - level, 0, reach, xtol=1e-7))
    return tuple(limits)


def polynomial_fit(output, values, inside, degree, constant=False):
    """Least-squares polynomial in the differential output over |output| <= inside, lowest order first.

    Returns the coefficients and the worst error over the fitted points.
    """
    output = np.asarray(output, dtype=float)
    values = np.asarray(values, dtype=float)
    keep = np.abs(output) <= inside
    orders = range(0 if constant else 1, degree + 1)
    if np.count_nonzero(keep) < 2 * len(orders):
        raise ValueError(f"fewer than {2 * len(orders)} swing points within {inside:.3f} V")
    # scaled to the fitted range, so that the powers stay of one size
    scaled = output[keep] / inside
    rows = np.column_stack([scaled**order for order in orders])
    weights, *_ = np.linalg.lstsq(rows, values[keep], rcond=None)
    coefficients = [float(weight / inside**order) for order, weight in zip(orders, weights)]
    fitted = sum(coefficient * output[keep]**order for order, coefficient in zip(orders, coefficients))
    return coefficients, float(np.max(np.abs(fitted - values[keep])))


def capacitance_fit(output, ratio, gm, inside, degree=CAPACITANCE_DEGREE):
    """Output capacitance that the swing adds on each side, as coefficients cswing1 to cswing<degree>.

    ratio is the imaginary part of vid / vod over 2 pi f at each swing point, so that gm times its rise over
    the value at rest is the capacitance added. Returns the coefficients and the worst error in farads.
    """
    output = np.asarray(output, dtype=float)
    ratio = np.asarray(ratio, dtype=float)
    added = gm * (ratio - ratio[np.argmin(np.abs(output))])
    coefficients, error = polynomial_fit(output, added, inside, degree)
    return {f"cswing{order}": value for order, value in enumerate(coefficients, 1)}, error


def shift_fit(output, level, inside, reference=VOCM, degree=SHIFT_DEGREE):
    """Output common mode against vocm as coefficients shift0 to shift<degree>, and the worst error in volts."""
    coefficients, error = polynomial_fit(output, np.asarray(level, dtype=float) - reference, inside, degree,
                                         constant=True)
    return {f"shift{order}": value for order, value in enumerate(coefficients)}, error


def input_split(differential, positive, negative):
    """Model input capacitances from the differential input capacitance and each input's common-mode one.

    A capacitance between the inputs counts twice in the differential figure and not at all in common mode.
    """
    common = (positive + negative) / 2
    between = (differential - common) / 2
    if between < 0:
        raise ValueError(f"the common-mode input capacitance {common * 1e15:.1f} fF exceeds the differential "
                         f"{differential * 1e15:.1f} fF")
    return {"cin": trim.positive(common, "common-mode input capacitance"), "cskew": positive - negative,
            "cind": between}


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


def at_gain(deck, setting):
    """A deck that includes fixture.inc directly, with the gain pin's parameter set last, where ngspice takes it
    over the fixture's own."""
    lines = deck.rstrip("\n").split("\n")
    if lines[-1].strip().lower() != ".end":
        raise BenchError("a deck does not close with .end")
    # spare parameters follow a twice-defined name, as in signoff's own decks
    overrides = [f".param gain={setting}", ".param " + " ".join(f"gain_spare{n}=0" for n in range(20))]
    return "\n".join(lines[:-1] + overrides + [lines[-1]]) + "\n"


def fit_deck(includes, code, tone):
    """The swing capacitance is read at the thd bench's tone, where it sets the distortion, and the inputs'
    common-mode capacitance at twice the tone, where the cmfb ripples the output common mode."""
    lines = ["* gistel ota with its own bias, for the model fit", *includes,
             f".param cload={LOAD:g} swing=0 phase=180 rest={VOCM:g}",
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
        "* feedback of the differential output at dc only, to the level that swing sets, with the input common mode",
        "* held at the output's rest level as in the closed loop",
        "bfbp feedp 0 v=rest+(swing-v(voutp)+v(voutn))/2",
        "lfbp feedp vip 1e12",
        "bfbn feedn 0 v=rest-(swing-v(voutp)+v(voutn))/2",
        "lfbn feedn vin 1e12",
        "cinp vip sigp 1",
        "cinn vin sign 1",
        "vsigp sigp 0 0 ac 0.5",
        "vsign sign 0 0 ac 0.5 {phase}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save voutp voutn vip vin vcore#branch vim#branch vsigp#branch vsign#branch",
        "op",
        "let common = (v(voutp)+v(voutn))/2",
        "alterparam rest = $&common",
        "reset",
        "op",
        "let iq = -i(vcore)",
        "let itail = abs(i(vim))",
        "let common = (v(voutp)+v(voutn))/2",
        # the log mixes ngspice's stdout and stderr, so the figures go to their own file
        'echo "rest_point $&iq $&itail $&common" >> points.txt',
    ]
    for name, load in (("light", LOAD), ("heavy", SECOND_LOAD)):
        lines += [f"alterparam cload={load:g}", "reset", "ac dec 20 1 1g",
                  "let vod = v(voutp)-v(voutn)", "let vid = v(vip)-v(vin)", "let iin = -i(vsigp)",
                  f"wrdata ac_{name}.txt real(vod) imag(vod) real(vid) imag(vid) real(iin) imag(iin) "
                  "real(v(vip)) imag(v(vip))"]
    lines += [f"alterparam cload={LOAD:g}", "reset",
              "noise v(voutp,voutn) vsigp dec 10 10 10meg", "setplot previous", "wrdata noise.txt onoise_spectrum"]
    lines += ["alterparam phase=0", "reset", f"ac lin 1 {2 * tone:g} {2 * tone:g}",
              f"let positive = imag(-i(vsigp)/v(vip))/(2*pi*{2 * tone:g})",
              f"let negative = imag(-i(vsign)/v(vin))/(2*pi*{2 * tone:g})",
              'echo "common_input $&positive $&negative" >> points.txt', "alterparam phase=180"]
    for point in SWING_POINTS:
        lines += [f"alterparam swing={point:g}", "reset", "op", "let vod = v(voutp)-v(voutn)",
                  'set output = "$&vod"', "let level = (v(voutp)+v(voutn))/2", 'set level = "$&level"',
                  "ac lin 1 10 10",
                  "let gain = db(abs((v(voutp)-v(voutn))/(v(vip)-v(vin))))",
                  'set gain = "$&gain"', f"ac lin 1 {tone:g} {tone:g}",
                  "let ratio = imag((v(vip)-v(vin))/(v(voutp)-v(voutn)))",
                  'echo "swing_point $output $gain $&ratio $level" >> points.txt', "destroy all"]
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


def thd_settings(root):
    """Wave file, tone and periods that the sign-off thd bench hands its post script."""
    try:
        config = tomllib.loads((root / CONFIG).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{root / CONFIG} can't be read: {error}") from None
    posts = [bench.get("post", "") for bench in config.get("bench", []) if bench.get("name") == "thd"]
    if len(posts) != 1 or not posts[0]:
        raise BenchError(f"{root / CONFIG} has no single thd bench with a post script")
    words = shlex.split(posts[0])
    try:
        wave = words[words.index("gistel.spectrum") + 1]
        tone = float(words[words.index("--f0") + 1])
        periods = int(words[words.index("--periods") + 1])
    except (ValueError, IndexError):
        raise BenchError(f"the thd bench's post script {posts[0]!r} does not read as "
                         "gistel.spectrum FILE --f0 F --periods N") from None
    return wave, tone, periods


def thd_deck(root, includes, top):
    """benches/thd.sp with the given top level in place of spice/gistel.spice and its other includes made absolute."""
    source = root / THD_DECK
    if not source.exists():
        raise BenchError(f"{source} is missing")
    title, *body = source.read_text().splitlines()
    lines = [title, *includes]
    swapped = 0
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include":
            path = (source.parent / line.split(None, 1)[1].strip().strip("\"'")).resolve()
            if path == (root / "spice" / "gistel.spice").resolve():
                path = top
                swapped += 1
            line = f'.include "{path}"'
        lines.append(line)
    if swapped != 1:
        raise BenchError(f"{source} includes spice/gistel.spice {swapped} times, not once")
    return "\n".join(lines) + "\n"


def deck_code(root):
    match = re.search(r"(?im)^\.param\s+code\s*=\s*(\d+)\b", (root / THD_DECK).read_text())
    if not match:
        raise BenchError(f"{root / THD_DECK} sets no .param code")
    return checked(int(match.group(1)))


# reading

def read_ac(path):
    table = read_table(path, 9)
    frequency = table[:, 0]
    output, difference, current, node = (table[:, 1::2] + 1j * table[:, 2::2]).T
    return frequency, output / difference, current / node


def tagged(path, tag, count):
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path}")
    rows = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                values = [float(word) for word in words[1:]]
            except ValueError:
                raise BenchError(f"{path}: unparsed line {line.strip()!r}") from None
            if len(values) != count or not all(map(math.isfinite, values)):
                raise BenchError(f"{path}: line {line.strip()!r} does not hold {count} numbers")
            rows.append(values)
    return rows


# steps

def trimmed_code(includes, root, folder, setting):
    """The production trim at 27 C and 1.8 V, as gistel.trim_bench runs it, for the target of the gain setting."""
    rises = rise_times(at_trim_conditions(includes), trim.CODES, folder, setting)
    return trim.choose_code_from_rise(rises, read_product(root, setting), target_hz(setting))


def fit(includes, code, folder, tone):
    points = folder / "points.txt"
    points.unlink(missing_ok=True)
    run_ngspice(fit_deck(includes, code, tone), "fit", folder)

    rest = tagged(points, "rest_point", 3)
    if len(rest) != 1:
        raise BenchError(f"{points}: expected one rest_point line, found {len(rest)}")
    iq, itail, level = rest[0]

    frequency, light_gain, admittance = read_ac(folder / "ac_light.txt")
    heavy_frequency, heavy_gain, _ = read_ac(folder / "ac_heavy.txt")
    if not np.array_equal(frequency, heavy_frequency):
        raise BenchError("the two load runs have different frequency points")

    noise = read_table(folder / "noise.txt", 2)
    swing = np.array(tagged(points, "swing_point", 4))
    if len(swing) != len(SWING_POINTS):
        raise BenchError(f"{points}: {len(swing)} swing points of {len(SWING_POINTS)}")
    common = tagged(points, "common_input", 2)
    if len(common) != 1:
        raise BenchError(f"{points}: expected one common_input line, found {len(common)}")

    try:
        gain0 = dc_gain(frequency, light_gain)
        ratio = load_ratio(frequency, light_gain)
        gm, output = transconductance(ratio, load_ratio(frequency, heavy_gain))
        pole = second_pole(frequency, light_gain, gain0, ratio)
        inputs = input_split(input_capacitance(frequency, admittance), *common[0])
        inside = float(np.mean(swing_limit(swing[:, :2], SWING_DROP_DB)))
        outputs, loss = swing_table(swing[:, :2])
        edges, gain_error = edge_fit(outputs, loss, inside)
        reach = float(np.max(np.abs(outputs)))
        if loss_floor(edges, reach) < 0.5:
            raise ValueError(f"the fitted output conductance falls below half its value at rest within {reach:g} V")
        order = np.argsort(swing[:, 0])
        added, capacitance_error = capacitance_fit(swing[order, 0], swing[order, 2] / (2 * math.pi * tone), gm,
                                                   inside)
        shifts, shift_error = shift_fit(swing[:, 0], swing[:, 3], inside)
        lowest = np.min(polynomial_part(np.linspace(-reach, reach, 4001), list(added.values()), inside)[0])
        if output + lowest <= 0:
            raise ValueError("the fitted output capacitance turns negative within the swing sweep")
        density = noise[:, 1] / np.abs([interpolate(frequency, light_gain, f) for f in noise[:, 0]])
        white, corner = noise_fit(noise[:, 0], density)
    except ValueError as error:
        raise BenchError(f"fit: {error}") from None

    parameters = {"gm": gm, "rout": gain0 / gm, "cout": output, **inputs, "fpole": pole, **edges, **added, **shifts,
                  "itail": trim.positive(itail, "tail current"), "iq": trim.positive(iq, "supply current"),
                  "vnoise": white, "fcorner": corner}
    quality = {"gain_error_db": gain_error, "capacitance_error": capacitance_error, "shift_error": shift_error,
               "common": level}
    (folder / "gistel_ota.model").write_text(card(parameters))
    return parameters, quality


def distortion(root, includes, top, folder, setting):
    """THD of the sign-off thd bench's deck and post script, with the given top level."""
    wave, tone, periods = thd_settings(root)
    (folder / wave).unlink(missing_ok=True)
    run_ngspice(at_gain(thd_deck(root, includes, top), setting), "thd", folder)
    try:
        time, value = spectrum.read_wrdata(folder / wave)
        return spectrum.thd_db(time, value, tone, periods)
    except (OSError, ValueError) as error:
        raise BenchError(f"thd in {folder}: {error}") from None


def main():
    root = Path.cwd().resolve()
    try:
        setting = gain_setting()
        header, netlist, folder = signoff_files()
        parts = {name: folder / name for name in ("trim", "transistors", "fit", "model", "thd_fit", "thd_transistors",
                                                   "thd_model")}
        for path in parts.values():
            path.mkdir(exist_ok=True)
        includes = [f'.include "{header}"', f'.include "{netlist}"']
        transistor_includes = includes + [f'.include "{top_level(root)}"']
        osdi = osdi_include(root, parts["model"])

        # trim on the transistors, then their bandwidth at the corner
        code = trimmed_code(transistor_includes, root, parts["trim"], setting)
        transistors = corner_bandwidth(transistor_includes, code, parts["transistors"], setting)

        # model parameters from the ota block with its own bias
        tone = thd_settings(root)[1]
        parameters, quality = fit(includes, code, parts["fit"], tone)

        # model in the feedback network
        model_includes = includes + [f'.include "{osdi}"', f'.include "{parts["fit"] / "gistel_ota.model"}"',
                                     f'.include "{model_top(root)}"']
        model = corner_bandwidth(model_includes, code, parts["model"], setting)

        # distortion at the thd bench's own code, which the model is fitted at too
        tone_code = deck_code(root)
        tone_fit = parts["fit"]
        if tone_code != code:
            fit(includes, tone_code, parts["thd_fit"], tone)
            tone_fit = parts["thd_fit"]
        transistor_thd = distortion(root, includes, top_level(root), parts["thd_transistors"], setting)
        model_thd = distortion(root, includes + [f'.include "{osdi}"', f'.include "{tone_fit / "gistel_ota.model"}"'],
                               model_top(root), parts["thd_model"], setting)
        knee = model_swing(parameters, KNEE_DROP_DB)
        limit = model_swing(parameters, SWING_DROP_DB)
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    error_pct = abs(model - transistors) / transistors * 100
    figures = {
        "gain_setting": f"{setting}",
        "target_mhz": f"{target_hz(setting) / 1e6:.3f}",
        "code": f"{code}",
        "transistor_bw_mhz": f"{transistors / 1e6:.4f}",
        "model_bw_mhz": f"{model / 1e6:.4f}",
        "bw_error_pct": f"{error_pct:.4f}",
        "thd_code": f"{tone_code}",
        "transistor_thd_db": f"{transistor_thd:.2f}",
        "model_thd_db": f"{model_thd:.2f}",
        "thd_gap_db": f"{abs(model_thd - transistor_thd):.2f}",
        "model_gain_db": f"{20 * math.log10(parameters['gm'] * parameters['rout']):.2f}",
        "model_gbw_mhz": f"{parameters['gm'] / (2 * math.pi * (LOAD + parameters['cout'])) / 1e6:.3f}",
        "model_gm_us": f"{parameters['gm'] * 1e6:.3f}",
        "model_cout_ff": f"{parameters['cout'] * 1e15:.2f}",
        "model_cin_ff": f"{(parameters['cin'] + 2 * parameters['cind']) * 1e15:.2f}",
        "model_cin_cm_ff": f"{parameters['cin'] * 1e15:.2f}",
        "model_cin_skew_ff": f"{parameters['cskew'] * 1e15:.3f}",
        "model_pole_mhz": f"{parameters['fpole'] / 1e6:.2f}",
        "model_knee_v": f"{np.mean(knee):.4f}",
        "model_swing_v": f"{np.mean(limit):.4f}",
        "model_edge_slope_mv": f"{parameters['vslope'] * 1e3:.2f}",
        "model_swing_fit_db": f"{quality['gain_error_db']:.3f}",
        "model_cswing_fit_ff": f"{quality['capacitance_error'] * 1e15:.3f}",
        "model_cm_shift_mv": f"{parameters['shift0'] * 1e3:.2f}",
        "model_cm_fit_mv": f"{quality['shift_error'] * 1e3:.3f}",
        "model_itail_ua": f"{parameters['itail'] * 1e6:.3f}",
        "model_iq_ua": f"{parameters['iq'] * 1e6:.3f}",
        "model_noise_nv": f"{parameters['vnoise'] * math.sqrt(1 + parameters['fcorner'] / NOISE_HZ) * 1e9:.2f}",
        "model_flicker_corner_khz": f"{parameters['fcorner'] / 1e3:.3f}",
        "transistor_cm_v": f"{quality['common']:.4f}",
    }
    if not all(math.isfinite(float(value)) for value in figures.values()):
        print("error: a figure is not a number", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
