import json
import math
import re
import sys
from pathlib import Path

from gistel import trim, trim_bench

RAMP = 20e-6
RELEASE = 40e-6
# the datasheet asks for cal at least 50 us after rst falls, twice the slowest start-up
CAL_START = RELEASE + 50e-6
# longest search at either setting, with room, before the bench gives up
SEARCH_LIMIT = 150e-6
AFTER_DONE = 1e-6
MAX_STEP = 200e-9
# cal_done is a cmos output, so any level between the rails marks its edge
DONE_LEVEL = 0.8
# codes on each side of the searched one whose step responses give the production code
WINDOW = 2

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.M)


def read_clock(root, gain):
    """The cal_clk period of a gain setting, from the fitted products."""
    path = root / "gistel" / "search.json"
    try:
        setting = json.loads(path.read_text())["settings"][str(gain)]
        return trim.positive(setting["period_s"], "cal_clk period")
    except (OSError, KeyError, ValueError, TypeError) as error:
        raise trim_bench.BenchError(f"no usable cal_clk period in {path}: {error}") from None


def logic_netlist(root):
    path = root / "build" / "logic" / "trim_reg.spice"
    if not path.exists() or not re.search(r"(?im)^\.subckt\s+trim_reg\s", path.read_text()):
        raise trim_bench.BenchError(f"{path} holds no trim_reg; run make first")
    return path


def seconds(number):
    return f"{number * 1e9:.4f}n"


def search_deck(includes, root, gain, period):
    benches = root / "benches"
    stop = CAL_START + SEARCH_LIMIT
    half = period / 2
    lines = [
        "* gistel trim search from power-up",
        *includes,
        f".param gain={gain} code=12 ramp={seconds(RAMP)} release={seconds(RELEASE)}",
        ".param load=25u write=26u period=1u edge=1n",
        "",
        "* supply ramp, power-on reset, the gain bit written, inputs at rest",
        "vsupply vdd 0 pwl(0 0 {ramp} {vdd})",
        "vrst rst 0 pwl(0 0 {ramp} {vdd} {release} {vdd} {release+edge} 0)",
        f'.include "{benches / "amplifier.inc"}"',
        f'.include "{benches / "serial_write.inc"}"',
        "vsinp sinp 0 0.9",
        "vsinn sinn 0 0.9",
        "",
        "* Some 2000 transistors of gate-level logic make the matrix large. KLU took a 4 us stretch of the",
        "* search from 193 to 115 CPU-seconds at reltol 1e-4. Device bypass would save more, but it left the",
        "* amplifier deaf to the plate steps.",
        ".options klu",
        "",
        "* cal and cal_clk from the tester",
        f"vcal cal_drive 0 pwl(0 0 {seconds(CAL_START)} 0 {seconds(CAL_START + 1e-9)} {{vdd}})",
        f"vcalclk cal_clk_drive 0 pulse(0 {{vdd}} {seconds(CAL_START - 4 * period)} 1n 1n {seconds(half - 1e-9)} {seconds(period)})",
        "",
        ".control",
        "set num_threads=1",
        "save cal cal_done trim4 trim3 trim2 trim1 trim0 vdd",
        f"stop when v(cal_done) > {DONE_LEVEL}",
        f"tran {seconds(MAX_STEP)} {seconds(stop)}",
        "let t_hit = time[length(time)-1]",
        f"let t_more = t_hit + {AFTER_DONE}",
        "delete all",
        "stop when time > $&t_more",
        "resume",
        "let vhalf = v(vdd)[length(v(vdd))-1]/2",
        "meas tran cal_at when v(cal)=$&vhalf rise=1",
        "meas tran done_at when v(cal_done)=$&vhalf rise=1",
        "let search_us = (done_at - cal_at)*1e6",
        "let t_end = time[length(time)-1]",
        "let bits = (v(trim4) gt vhalf)*16 + (v(trim3) gt vhalf)*8 + (v(trim2) gt vhalf)*4 + (v(trim1) gt vhalf)*2 + (v(trim0) gt vhalf)",
        "let searched = bits[length(bits)-1]",
        "print search_us searched t_end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_search(includes, root, folder, gain, period):
    trim_bench.run_ngspice(search_deck(includes, root, gain, period), "search", folder)
    text = (folder / "search.log").read_text(errors="replace")
    figures = {key: value for key, value in FIGURE.findall(text) if key in ("search_us", "searched", "t_end")}
    if set(figures) != {"search_us", "searched", "t_end"}:
        raise trim_bench.BenchError(f"the search deck printed {sorted(figures)}, not search_us, searched and t_end; "
                                    f"see {folder / 'search.log'}")
    try:
        search_us = float(figures["search_us"])
        searched = float(figures["searched"])
        t_end = float(figures["t_end"])
    except ValueError as error:
        raise trim_bench.BenchError(f"the search deck printed a figure that is not a number: {error}") from None
    if t_end >= CAL_START + SEARCH_LIMIT:
        raise trim_bench.BenchError(f"cal_done did not rise within {SEARCH_LIMIT * 1e6:g} us of cal")
    if not (math.isfinite(search_us) and search_us > 0) or searched != int(searched):
        raise trim_bench.BenchError(f"search time {search_us} us or code {searched} is not usable")
    return trim_bench.checked(int(searched)), search_us


def production_code(includes, folder, gain, searched, product):
    """The code that the production procedure picks, from the step responses of codes round the searched one.

    The window widens until its best code lies inside it. Where the bandwidth rises with the code, the
    error against the target falls and then rises along the codes, so the best code of such a window is
    the procedure's best over all 32. The rise is checked inside the window.
    """
    rises = {}
    low, high = searched, searched
    while True:
        low, high = max(trim.CODES.start, low - WINDOW), min(trim.CODES.stop - 1, high + WINDOW)
        missing = [code for code in range(low, high + 1) if code not in rises]
        rises.update(trim_bench.rise_times(includes, missing, folder, gain))
        # a rise time that does not fall with the code voids the window, and every code is stepped
        ordered = [rises[code] for code in sorted(rises)]
        if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
            missing = [code for code in trim.CODES if code not in rises]
            rises.update(trim_bench.rise_times(includes, missing, folder, gain) if missing else [])
            return trim.choose_code_from_rise(sorted(rises.items()), product, trim_bench.target_hz(gain))
        code = trim.choose_code_from_rise(sorted(rises.items()), product, trim_bench.target_hz(gain))
        if (code > low or low == trim.CODES.start) and (code < high or high == trim.CODES.stop - 1):
            return code


def at_trim_conditions():
    """Whether the run is at the production trim's 27 C and 1.8 V."""
    try:
        temp = float(trim_bench.environment("SIGNOFF_TEMP"))
        vdd = float(trim_bench.environment("SIGNOFF_VDD"))
    except ValueError as error:
        raise trim_bench.BenchError(f"temperature or supply is not a number: {error}") from None
    return math.isclose(temp, 27) and math.isclose(vdd, 1.8)


def main():
    root = Path.cwd().resolve()
    try:
        header, netlist, folder = trim_bench.signoff_files()
        includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{trim_bench.top_level(root)}"']
        gain = trim_bench.gain_setting()
        period = read_clock(root, gain)

        searched, search_us = run_search(includes + [f'.include "{logic_netlist(root)}"'], root, folder, gain, period)
        bandwidth = trim_bench.corner_bandwidth(includes, searched, folder, gain)

        # the production procedure's code, where the search ran at its conditions
        produced = None
        if at_trim_conditions():
            product = trim_bench.read_product(root, gain)
            produced = production_code(includes, folder, gain, searched, product)
    except (trim_bench.BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    if not math.isfinite(bandwidth):
        print("error: bandwidth is not a number", file=sys.stderr)
        return 1
    print(f"code = {searched}")
    print(f"bw_mhz = {bandwidth / 1e6:.4f}")
    print(f"search_us = {search_us:.3f}")
    # from cal to cal_done the logic takes 126 to 127 cycles, and the gate-level runs have taken more
    print(f"cycles = {search_us * 1e-6 / period:.2f}")
    if produced is not None:
        print(f"trim_code = {produced}")
        print(f"code_error = {abs(searched - produced)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
