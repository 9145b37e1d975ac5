import argparse
import csv
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff") / "gistel.toml"
SCRATCH = Path("build") / "skew" / "skew.toml"

# the kit's skew libraries at the supply that leaves the feed its least and most drive
CORNERS = [
    ("sf_cold", "sf", -40),
    ("sf_hot", "sf", 125),
    ("fs_cold", "fs", -40),
    ("fs_hot", "fs", 125),
]
VDD = 1.62
SAMPLES = 30

# bench, options, figures to keep; the register word is also written at the high supply end
RUNS = [
    ("feed", [], ["r_feed_mohm", "gate_v", "input_drop_mv"]),
    ("op", ["--samples", str(SAMPLES)], ["vicm_error_mv", "offset_mv", "vocm_error_mv"]),
    ("ac", [], ["gain_db", "bw_mhz"]),
    ("pseudores_swing", [], ["quiet_shift_mv"]),
    ("thd", ["--at", "gain=0,1"], ["thd_db", "cm_shift_mv", "cm_error_mv"]),
    ("thd", ["--at", "gain=1", "--at", "code=31"], ["thd_db", "cm_shift_mv", "cm_error_mv"]),
    ("top", ["--at", "gain=0,1", "--at", "vdd=1.62,1.98"], ["code_held", "code_error", "gain_db"]),
    ("thd", ["--at", "code=31"], ["thd_db", "cm_error_mv"]),
    ("comparator", ["--samples", str(SAMPLES)], ["offset_mv", "idle_na"]),
    ("search", ["--at", "vdd=1.62,1.98", "-j", "2"], ["code", "bw_mhz", "search_us"]),
]

# signoff sim prints one line a run, "name=value" or "name=low..high(sigma s)" over samples
NUMBER = r"[-+]?(?:\d+\.?\d*(?:[eE][-+]?\d+)?|nan|inf)"
FIGURE = re.compile(rf"(\w+)=({NUMBER})(?:\.\.({NUMBER})\(sigma ({NUMBER})\))?")


def text(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {text(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def table(name, entries, array=False):
    lines = [f"[[{name}]]" if array else f"[{name}]"]
    lines += [f"{key} = {text(value)}" for key, value in entries.items()]
    return "\n".join(lines)


def scratch(config):
    """The sign-off configuration's blocks and benches at the skew corners, with no rows."""
    parts = ['kind = "models"', 'kit = "sky130"',
             table("models", {"no_liberty": "scratch configuration for the skew crossings, run with signoff sim"})]
    for name, process, temp in CORNERS:
        parts.append(table("corner", {"name": name, "process": process, "vdd": VDD, "temp": temp}, array=True))
    parts.append(table("library", config["library"]))
    parts += [table("cell", cell, array=True) for cell in config.get("cell", [])]
    parts.append(table("spice", config["spice"]))
    parts += [table("bench", bench, array=True) for bench in config["bench"] if bench["name"] in {run[0] for run in RUNS}]
    return "\n\n".join(parts) + "\n"


def figures(output, bench, corner):
    """Figures of each result line of a bench at a corner, by the parameters that the line names."""
    found = {}
    for line in output.splitlines():
        label, _, values = line.partition(":")
        words = label.split()
        if len(words) < 2 or words[:2] != [bench, corner] or not values:
            continue
        at = {}
        for word in words[2:]:
            if word == "mismatch":
                continue
            name, equals, value = word.partition("=")
            if not equals:
                raise RuntimeError(f"unparsed result label {label!r}")
            at[name] = float(value)
        key = tuple(sorted(at.items()))
        if key in found:
            raise RuntimeError(f"two result lines for {label!r}")
        found[key] = {}
        for name, low, high, sigma in FIGURE.findall(values):
            if high:
                found[key][name] = {"low": float(low), "high": float(high), "sigma": float(sigma)}
            else:
                found[key][name] = {"low": float(low), "high": float(low), "sigma": 0.0}
    if not found:
        raise RuntimeError(f"no result line for {bench} at {corner}")
    return found


def expected(options):
    """Number of result lines that the --at sweeps of a run give."""
    count = 1
    for flag, value in zip(options, options[1:]):
        if flag == "--at":
            count *= len(value.split("=", 1)[1].split(","))
    return count


def setting(at):
    words = ["26dB" if at.get("gain", 0) == 1 else "20dB"]
    if "code" in at:
        words.append(f"code {int(at['code'])}")
    return " ".join(words)


def run(bench, corner, options, log):
    command = ["signoff", "sim", str(SCRATCH), bench, "--corner", corner, *options]
    done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write(f"$ {' '.join(command)}\n{done.stdout}\n")
    if done.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed with exit code {done.returncode}")
    found = figures(done.stdout, bench, corner)
    if len(found) != expected(options):
        raise RuntimeError(f"{' '.join(command)} printed {len(found)} result lines, not {expected(options)}")
    return found


def summary(name, value):
    if value is None:
        raise RuntimeError(f"no {name} was printed")
    worst = max(abs(value["low"]), abs(value["high"]))
    if name == "offset_mv":
        return {"offset_sigma_mv": value["sigma"], "offset_worst_mv": worst}
    if name in ("vicm_error_mv", "vocm_error_mv"):
        return {name: worst}
    return {name: value["low"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="the amplifier and its register word at the kit's skew libraries")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--corners", nargs="*", default=[corner[0] for corner in CORNERS])
    arguments = parser.parse_args(argv)

    config = tomllib.loads(CONFIG.read_text())
    SCRATCH.parent.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text(scratch(config))

    rows = []
    with open(SCRATCH.parent / "skew.log", "w") as log:
        for corner in arguments.corners:
            for bench, options, names in RUNS:
                for at, printed in sorted(run(bench, corner, options, log).items()):
                    at = dict(at)
                    vdd = at.get("vdd", VDD)
                    for name in names:
                        for key, value in summary(name, printed.get(name)).items():
                            rows.append({"corner": corner, "vdd": vdd, "bench": bench, "setting": setting(at),
                                         "figure": key, "value": f"{value:.4g}"})
                            print(f"{corner} {vdd} {bench} {setting(at)} {key} = {value:.4g}", flush=True)

    with open(arguments.csv, "w", newline="") as handle:
        handle.write("# generated by make skew (python3 -m gistel.skew)\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "vdd", "bench", "setting", "figure", "value"])
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
