import re
import sys
from pathlib import Path

import numpy as np

from gistel import loop
from gistel.trim_bench import BenchError, code_parameters, fixture, read_table, run_ngspice, signoff_files, top_level

CODES = (0, 12, 31)
# injections per side: (voltage p, voltage n, current p, current n)
RUNS = {
    "dm_voltage": (1, -1, 0, 0),
    "dm_current": (0, 0, 1, -1),
    "cm_voltage": (1, 1, 0, 0),
    "cm_current": (0, 0, 1, 1),
}


def probed_top(root, folder):
    """The top level with the loops broken at the ota outputs, where both the differential and the
    common-mode loop pass. The probes are added to a copy in the run folder only."""
    text = top_level(root).read_text()
    amplifier = re.compile(r"(?m)^(xota +vdd +vss +xp +xn +)outp +outn( .*)$")
    if len(amplifier.findall(text)) != 1 or len(re.findall(r"(?m)^\.ends gistel", text)) != 1:
        raise BenchError("spice/gistel.spice has no single xota line or .ends gistel to probe")
    text = amplifier.sub(r"\1drivep driven\2", text)
    probes = "\n".join([
        "vprobep outp drivep dc 0 ac {inject_vp}",
        "vproben outn driven dc 0 ac {inject_vn}",
        "iprobep 0 outp dc 0 ac {inject_ip}",
        "iproben 0 outn dc 0 ac {inject_in}",
    ])
    text = text.replace(".ends gistel", probes + "\n.ends gistel")
    path = folder / "gistel_probed.spice"
    path.write_text(text)
    return path


def deck(includes, code):
    lines = ["* gistel loop gains", *includes, code_parameters(code),
             ".param inject_vp=0 inject_vn=0 inject_ip=0 inject_in=0"]
    lines += fixture("0.9", "0.9", "0")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    for name, (vp, vn, ip, current_n) in RUNS.items():
        lines += [f"alterparam inject_vp={vp}", f"alterparam inject_vn={vn}",
                  f"alterparam inject_ip={ip}", f"alterparam inject_in={current_n}", "reset",
                  "ac dec 40 1k 1g",
                  f"wrdata {name}_{code:02d}.txt real(v(xdut.drivep)) imag(v(xdut.drivep)) real(v(xdut.driven)) "
                  "imag(v(xdut.driven)) real(v(outp)) imag(v(outp)) real(v(outn)) imag(v(outn)) "
                  "real(i(v.xdut.vprobep)) imag(i(v.xdut.vprobep)) real(i(v.xdut.vproben)) imag(i(v.xdut.vproben))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path):
    table = read_table(path, 13)
    frequency = table[:, 0]
    pairs = table[:, 1::2] + 1j * table[:, 2::2]
    drive_p, drive_n, load_p, load_n, probe_p, probe_n = pairs.T
    # ngspice gives a source's current from its + node (load side) to its - node (driver side)
    return frequency, drive_p, drive_n, load_p, load_n, -probe_p, -probe_n


def loop_gain(folder, code, mode):
    sign = -1 if mode == "dm" else 1
    frequency, drive_p, drive_n, load_p, load_n, _, _ = read_run(folder / f"{mode}_voltage_{code:02d}.txt")
    voltage_ratio = -(drive_p + sign * drive_n) / (load_p + sign * load_n)
    same, _, _, _, _, current_p, current_n = read_run(folder / f"{mode}_current_{code:02d}.txt")
    if not np.array_equal(same, frequency):
        raise BenchError(f"code {code}: the {mode} runs have different frequency points")
    returned = (current_p + sign * current_n) / 2
    current_ratio = -returned / (returned + 1)
    return frequency, loop.return_ratio(voltage_ratio, current_ratio)


def main():
    root = Path.cwd().resolve()
    try:
        header, netlist, folder = signoff_files()
        includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{probed_top(root, folder)}"']

        margins = {"dm": [], "cm": []}
        for code in CODES:
            run_ngspice(deck(includes, code), f"stb_{code:02d}", folder)
            for mode in margins:
                frequency, gain = loop_gain(folder, code, mode)
                margin = loop.phase_margin(frequency, gain)
                print(f"{mode}_code{code:02d}: unity {loop.unity_frequency(frequency, gain) / 1e6:.3f} MHz, "
                      f"margin {margin:.1f} deg", file=sys.stderr)
                margins[mode].append(margin)
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"pm_diff_deg = {min(margins['dm']):.2f}")
    print(f"pm_cm_deg = {min(margins['cm']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
