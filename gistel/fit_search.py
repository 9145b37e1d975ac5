import argparse
import json
import sys
from pathlib import Path

import numpy as np

from gistel import fit_product, search, trim, trim_bench

CODE = 16
TARGETS_HZ = trim_bench.TARGETS_HZ
# decision cycles as the search runs them, zero then plates at -Vs
ZERO_TIME = 3e-6
SETTLE_CYCLES = 8
# strobe delays tried in each round, the last round brackets the flip within a few picoseconds
ROUNDS = 3
DELAYS_PER_ROUND = 12
FIRST_RANGE = (0.4, 1.6)


def bandwidth_table(includes, folder, gain):
    """-3 dB bandwidth of every code from AC, one deck."""
    lines = ["* gistel bandwidth of every code", *includes, trim_bench.code_parameters(0)]
    lines += trim_bench.fixture("dc 0.9 ac 0.5", "dc 0.9 ac 0.5 180", "pwl(0 0 1 0)", gain)
    lines += [".control", "set num_threads=1"]
    for code in trim.CODES:
        lines += [f"alterparam code={code}", "reset", "ac dec 100 1k 100meg", "let gain = mag(v(outp)-v(outn))",
                  f"wrdata {folder / f'ac_{code:02d}.txt'} gain", "destroy all"]
    lines += [".endc", ".end", ""]
    trim_bench.run_ngspice("\n".join(lines), "bandwidths", folder)
    table = []
    for code in trim.CODES:
        frequency, magnitude = trim_bench.read_columns(folder / f"ac_{code:02d}.txt")
        table.append((code, trim.corner_frequency(frequency, magnitude)))
    return table


def decision_deck(includes, folder, gain, cycle, delays, name):
    """The calibration path with the register's sequence for one decision, one strobe delay a run."""
    release = ZERO_TIME
    settle = release + cycle
    reversal = settle + SETTLE_CYCLES * cycle
    stop = reversal + max(delays) + 3 * cycle
    edge = 1e-9
    ns = trim_bench.seconds
    lines = [f"* gistel decision delay, {name}", *includes, trim_bench.code_parameters(CODE),
             f".param gain={gain} delay={ns(delays[0])}",
             f'.include "{Path(__file__).resolve().parents[1] / "benches" / "amplifier.inc"}"',
             f'.include "{Path(__file__).resolve().parents[1] / "benches" / "code_bits.inc"}"',
             f".param gain={gain}",
             "* the search bench's tolerance and solver, so that the fitted delay is the one it sees",
             ".options reltol=1e-4 klu",
             "vsupply vdd 0 {vdd}", "vsinp sinp 0 0.9", "vsinn sinn 0 0.9", "vrst rst 0 0",
             "* register outputs through their drive, zero falls, plates to -Vs, reversal, strobe",
             "vcalon cal_on_drive 0 {vdd}",
             f"vzero zero_drive 0 pwl(0 {{vdd}} {ns(release)} {{vdd}} {ns(release + edge)} 0)",
             f"vplateon plate_on_drive 0 pwl(0 0 {ns(settle)} 0 {ns(settle + edge)} {{vdd}})",
             f"vplatedir plate_dir_drive 0 pwl(0 0 {ns(reversal)} 0 {ns(reversal + edge)} {{vdd}})",
             f"vstrobe strobe_drive 0 pwl(0 0 {{{reversal}+delay}} 0 {{{reversal}+delay+{edge}}} {{vdd}})"]
    for pin in ("cal_on", "zero", "plate_on", "plate_dir", "strobe"):
        lines.append(f"r{pin} {pin}_drive {pin} 1k")
    lines += [".control", "set num_threads=1", "save decision vdd"]
    for index, delay in enumerate(delays):
        lines += [f"alterparam delay={ns(delay)}", "reset", f"tran 1n {ns(stop)} 0 1n",
                  f"let read = v(decision)[length(v(decision))-1] gt v(vdd)[length(v(vdd))-1]/2",
                  f"echo decision {index} $&read", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decisions(includes, folder, gain, cycle, delays, name):
    trim_bench.run_ngspice(decision_deck(includes, folder, gain, cycle, delays, name), name, folder)
    read = {}
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "decision":
            read[int(words[1])] = int(float(words[2]))
    if sorted(read) != list(range(len(delays))):
        raise trim_bench.BenchError(f"{name} printed {len(read)} of {len(delays)} decisions; see {folder / name}.log")
    return [(delay, read[index]) for index, delay in enumerate(delays)]


def flip(includes, folder, gain, guess, cycle):
    """Strobe delay at which the decision turns, narrowed over a few rounds."""
    low, high = (factor * guess for factor in FIRST_RANGE)
    for round_number in range(ROUNDS):
        delays = list(np.linspace(low, high, DELAYS_PER_ROUND))
        found = decisions(includes, folder, gain, cycle, delays, f"flip_{gain}_{round_number}")
        middle = search.flip_delay(found)
        spacing = delays[1] - delays[0]
        low, high = middle - spacing, middle + spacing
    return middle


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m gistel.fit_search",
                                     description="Fits the decision delay product and the cal_clk period of each gain setting.")
    parser.add_argument("--dir", default="build/search_fit", help="run folder for the decks and logs")
    parser.add_argument("--output", default="gistel/search.json")
    options = parser.parse_args(arguments)

    root = Path.cwd().resolve()
    folder = (root / options.dir).resolve()
    output = root / options.output
    settings = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        includes = fit_product.fit_includes(root, folder)

        for gain, target in TARGETS_HZ.items():
            table = bandwidth_table(includes, folder, gain)
            f3db = dict(table)[CODE]
            step = search.code_step(table, target)
            # a single pole's 50 % delay is the first guess for the strobe delay
            guess = np.log(2) / (2 * np.pi * f3db)
            # the plates hold -Vs for SETTLE_CYCLES periods of the clock that the guess would give
            delay = flip(includes, folder, gain, guess, search.clock_period(guess * f3db, target, step))
            product = delay * f3db
            period = search.clock_period(product, target, step)
            settings[str(gain)] = {"product": round(product, 6), "f3db_hz": round(f3db, 1),
                                   "flip_delay_s": float(f"{delay:.6e}"), "code_step": round(step, 5),
                                   "target_hz": target, "period_s": float(f"{period:.6e}"),
                                   "clock_mhz": round(1e-6 / period, 4)}
            print(f"gain {gain}: product = {product:.5f}, flip_ns = {delay * 1e9:.3f}, f3db_mhz = {f3db / 1e6:.5f}, "
                  f"step = {step:.4f}, clock_mhz = {1e-6 / period:.4f}")
    except (trim_bench.BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "settings": settings,
        "code": CODE,
        "corner": fit_product.CORNER,
        "source": fit_product.SOURCE,
        "generated_by": "gistel/fit_search.py",
    }
    output.write_text(json.dumps(figures, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
