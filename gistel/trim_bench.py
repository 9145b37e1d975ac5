import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from gistel import trim

RELEASE = 2e-6
STEP_TIME = 6e-6
STOP = 12e-6
STEP_VOLTS = 10e-3
EDGE = 1e-9
# The step control resolves the rise on its own. At tt, code 16, a 20 ns limit reads the rise 0.04 % below
# a 5 ns one for a third of the CPU time, and 50 ns reads it 0.3 % below.
MAX_STEP = 20e-9
MID_CODE = 16
# trim targets of the 20 dB and 26 dB settings
TARGETS_HZ = {0: 1.0e6, 1: 0.5e6}

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# a log line like these voids the run
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                     r"Unable to open input file|^Too (few|many) parameters for subcircuit|"
                     r"Could not find include file|^Warning: .*(can't find|not found)", re.M)


class BenchError(Exception):
    pass


def checked(code):
    if code not in trim.CODES:
        raise BenchError(f"code {code} lies outside {trim.CODES.start} to {trim.CODES.stop - 1}")
    return code


def gain_setting():
    """The gain bit of the row under test, 0 (20 dB) unless the row sets gain."""
    text = os.environ.get("SIGNOFF_GAIN", "0")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"gain {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise BenchError(f"gain {text} is neither 0 nor 1")
    return int(value)


def target_hz(gain):
    return TARGETS_HZ[gain]


def fixture(input_p, input_n, reset, gain=None):
    """The benches' own fixture around the top level, with this bench's inputs, reset and gain."""
    shared = Path(__file__).resolve().parents[1] / "benches" / "fixture.inc"
    if not shared.exists():
        raise BenchError(f"{shared} is missing")
    # the fixture's own gain=0 is overridden by the later definition, spares as in at_trim_conditions
    return [
        f'.include "{shared}"',
        f".param gain={gain_setting() if gain is None else gain}",
        ".param " + " ".join(f"gain_spare{n}=0" for n in range(20)),
        "vsupply vdd 0 {vdd}",
        f"vsinp sinp 0 {input_p}",
        f"vsinn sinn 0 {input_n}",
        f"vrst rst 0 {reset}",
    ]


def code_parameters(code):
    return f".param code={checked(code)}"


def seconds(number):
    return f"{number * 1e9:g}n"


def step_deck(includes, codes, folder, gain=None):
    """Deck that runs one step transient per code, alterparam and reset between them."""
    half = STEP_VOLTS / 2
    step_end = STEP_TIME + EDGE
    release_end = RELEASE + EDGE
    lines = ["* gistel trim steps", *includes, code_parameters(codes[0])]
    lines += fixture(
        f"pwl(0 0.9 {seconds(STEP_TIME)} 0.9 {seconds(step_end)} {0.9 + half:g})",
        f"pwl(0 0.9 {seconds(STEP_TIME)} 0.9 {seconds(step_end)} {0.9 - half:g})",
        f"pwl(0 {{vdd}} {seconds(RELEASE)} {{vdd}} {seconds(release_end)} 0)",
        gain,
    )
    lines += [".control", "set num_threads=1"]
    for code in codes:
        lines += [f"alterparam code={checked(code)}"]
        lines += ["reset", f"tran 5n {seconds(STOP)} 0 {seconds(MAX_STEP)}", f"wrdata {folder / step_file(code)} v(outp)-v(outn)", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def ac_deck(includes, code, folder, gain=None):
    lines = ["* gistel trim ac", *includes, code_parameters(code)]
    lines += fixture("dc 0.9 ac 0.5", "dc 0.9 ac 0.5 180", "pwl(0 0 1 0)", gain)
    lines += [
        ".control",
        "set num_threads=1",
        "ac dec 100 1k 100meg",
        "let gain = mag(v(outp)-v(outn))",
        f"wrdata {folder / 'ac.txt'} gain",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def step_file(code):
    return f"step_{code:02d}.txt"


def run_ngspice(deck, name, folder):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                              env=environment)
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0][:200] if failures else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {path}: {reason}; see {log}")


def read_columns(path):
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[0] < 3 or table.shape[1] < 2:
        raise BenchError(f"{path} holds too few samples or columns")
    return table[:, 0], table[:, -1]


def read_table(path, columns):
    """A wrdata table with vector names, checked for its width and for numbers."""
    if not path.exists():
        raise BenchError(f"ngspice wrote no {path}")
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} can't be read: {error}") from None
    if table.shape[1] != columns or table.shape[0] < 10:
        raise BenchError(f"{path} has {table.shape[1]} columns and {table.shape[0]} rows, not {columns} and 10 or more")
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds NaN or infinite values")
    return table


def read_product(root, gain=0):
    path = root / "gistel" / "rtbw.json"
    try:
        figures = json.loads(path.read_text())
        return trim.positive(figures["settings"][str(gain)]["product"], "rise-time-bandwidth product")
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise BenchError(f"no usable rise-time-bandwidth product in {path}: {error}") from None


def rise_times(includes, codes, folder, gain=None):
    run_ngspice(step_deck(includes, list(codes), folder, gain), "steps", folder)
    table = []
    for code in codes:
        time, value = read_columns(folder / step_file(code))
        try:
            table.append((code, trim.rise_time(time, value, STEP_TIME)))
        except ValueError as error:
            raise BenchError(f"code {code}: {error}") from None
    return table


def corner_bandwidth(includes, code, folder, gain=None):
    run_ngspice(ac_deck(includes, code, folder, gain), "ac", folder)
    frequency, magnitude = read_columns(folder / "ac.txt")
    try:
        return trim.corner_frequency(frequency, magnitude)
    except ValueError as error:
        raise BenchError(f"ac at code {code}: {error}") from None


def top_level(root):
    path = root / "spice" / "gistel.spice"
    if not path.exists():
        raise BenchError(f"{path} is missing")
    return path


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def signoff_files():
    """The corner's model header, the leaf netlist and the run folder that signoff hands a command bench."""
    header = Path(environment("SIGNOFF_HEADER")).resolve()
    netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
    folder = Path(environment("SIGNOFF_DIR")).resolve()
    for path in (header, netlist):
        if not path.exists():
            raise BenchError(f"{path} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    return header, netlist, folder


def at_trim_conditions(includes):
    """The header, then 27 C and 1.8 V, then the rest."""
    # ngspice takes the last .temp and the last .param of a name, so the overrides follow the header.
    # Spare parameters follow a twice-defined name, as in signoff's own decks.
    overrides = [".param vdd=1.8", ".temp 27", ".param " + " ".join(f"trim_spare{n}=0" for n in range(20))]
    return includes[:1] + overrides + includes[1:]


def main():
    root = Path.cwd().resolve()
    try:
        header, netlist, folder = signoff_files()
        includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{top_level(root)}"']
        gain = gain_setting()
        product = read_product(root, gain)

        # trim at 27 C and 1.8 V
        rises = rise_times(at_trim_conditions(includes), trim.CODES, folder)
        code = trim.choose_code_from_rise(rises, product, target_hz(gain))
        with open(folder / "codes.csv", "w") as table:
            table.write("code,rise_ns,bw_estimate_mhz\n")
            for entry, rise in rises:
                table.write(f"{entry},{rise * 1e9:.4f},{trim.bandwidth(rise, product) / 1e6:.5f}\n")

        # bandwidth at the corner
        bandwidth = corner_bandwidth(includes, code, folder)
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not math.isfinite(bandwidth):
        print("error: bandwidth is not a number", file=sys.stderr)
        return 1
    print(f"code = {code}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
