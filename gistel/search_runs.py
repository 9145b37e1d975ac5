import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("signoff") / "gistel.toml"
CLOCKS = Path("gistel") / "search.json"
SAMPLES = 30
FIGURES = ("code", "bw_mhz", "search_us")
# printed only where the search ran at 27 C and 1.8 V
OPTIONAL = ("trim_code", "code_error")
# the window that the search rows hold
WINDOWS = {0: (0.92, 1.08), 1: (0.46, 0.54)}
SEARCH_LIMIT_US = 100
CODE_LIMIT = 1

# the 20 dB search over mismatch at tt, then the 26 dB search with its own clock, at every corner and on
# the slow and fast processes at the production trim's 27 C and 1.8 V
# Temperature and supply are always given, because signoff sim otherwise adds a run for each set of
# conditions that the configuration's search rows name.
TRIM = (27, 1.8)
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "gistel.limits.toml"
CONDITIONS = {corner["name"]: (corner["temp"], corner["vdd"]) for corner in tomllib.loads(LIMITS.read_text())["corner"]}
RUNS = [
    ("tt", 0, CONDITIONS["tt"], SAMPLES),
    ("tt", 1, CONDITIONS["tt"], 0),
    ("ss_cold", 1, CONDITIONS["ss_cold"], 0),
    ("ss_hot", 1, CONDITIONS["ss_hot"], 0),
    ("ff_cold", 1, CONDITIONS["ff_cold"], 0),
    ("ff_hot", 1, CONDITIONS["ff_hot"], 0),
    ("ss_cold", 1, TRIM, 0),
    ("ff_hot", 1, TRIM, 0),
]

FIGURE = re.compile(r"^(\w+) = ([-+]?[\d.]+(?:[eE][-+]?\d+)?)$", re.M)
SAMPLE = re.compile(r"_sample_(\d+)$")


def results(folder):
    """Figures of every run of the search bench under a signoff sim output folder, a failed run as None."""
    runs = sorted(path for path in (folder / "spec" / "search").glob("*") if path.is_dir())
    if not runs:
        raise RuntimeError(f"no run of the search bench under {folder}")
    found = []
    for run in runs:
        match = SAMPLE.search(run.name)
        sample = int(match.group(1)) if match else None
        log = run / "command.log"
        figures = dict(FIGURE.findall(log.read_text(errors="replace"))) if log.exists() else {}
        if all(name in figures for name in FIGURES):
            found.append((sample, {name: float(value) for name, value in figures.items() if name in FIGURES + OPTIONAL}))
        else:
            found.append((sample, None))
    return found


def verdict(gain, figures):
    low, high = WINDOWS[gain]
    misses = []
    if not low <= figures["bw_mhz"] <= high:
        misses.append("bandwidth")
    if figures["search_us"] > SEARCH_LIMIT_US:
        misses.append("time")
    if figures.get("code_error", 0) > CODE_LIMIT:
        misses.append("code")
    return "met" if not misses else "missed " + " and ".join(misses)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the whole-circuit search over mismatch and in the 26 dB setting")
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("--out", type=Path, default=Path("build") / "search_runs")
    parser.add_argument("--jobs", type=int, default=6, help="cores for the mismatch samples")
    parser.add_argument("--parallel", type=int, default=4, help="single runs at a time beside them")
    parser.add_argument("--collect", action="store_true", help="read the run folders of an earlier run, and run nothing")
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)

    # The mismatch samples take --jobs cores and the single runs --parallel more. A gate-level search holds
    # about 1.5 GB, so the two together must fit the machine's memory.
    commands = []
    for corner, gain, (temp, vdd), samples in RUNS:
        shifted = corner != "tt" and (temp, vdd) == TRIM
        folder = arguments.out / f"{corner}_gain_{gain}{'_trim' if shifted else ''}"
        jobs = arguments.jobs if samples else 1
        command = ["signoff", "sim", str(CONFIG), "search", "--corner", corner, "--at", f"gain={gain}",
                   "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--out", str(folder), "-j", str(jobs)]
        if samples:
            command += ["--samples", str(samples)]
        where = f"{corner} at 27 C, 1.8 V" if shifted else corner
        commands.append((where, gain, samples, folder, command))

    def run(command):
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        return done.returncode, done.stdout

    if arguments.collect:
        started = [(*entry, None) for entry in commands]
    else:
        with ThreadPoolExecutor(max_workers=1 + arguments.parallel) as pool:
            futures = [pool.submit(run, command) for *_, command in commands]
            started = [(*entry, future) for entry, future in zip(commands, futures)]

    # cal to cal_done in cycles of each setting's clock, 126 to 127 as the logic runs
    settings = json.loads(CLOCKS.read_text())["settings"]
    periods = {gain: settings[str(gain)]["period_s"] for gain in (0, 1)}

    rows = []
    with open(arguments.out / "search_runs.log", "w") as log:
        for where, gain, samples, folder, command, future in started:
            returncode, output = future.result() if future else (None, "collected from an earlier run\n")
            log.write(f"$ {' '.join(command)}\n{output}\n")
            log.flush()
            found = results(folder)
            # signoff sim runs the nominal part beside the samples
            wanted = samples + 1 if samples else 1
            if len(found) != wanted:
                raise RuntimeError(f"{where} gain={gain}: {len(found)} runs of the search, not {wanted}")
            for sample, figures in found:
                label = ("nominal" if samples else "") if sample is None else sample
                row = {"corner": where, "setting": "26dB" if gain else "20dB", "sample": label}
                if figures is None:
                    # a run that failed stays in the record as a failure
                    row.update({name: "" for name in FIGURES + OPTIONAL}, cycles="", result="no figures in its log" if returncode is None else f"failed, exit code {returncode}")
                else:
                    row.update({name: f"{figures[name]:g}" if name in figures else "" for name in FIGURES + OPTIONAL},
                               cycles=f"{figures['search_us'] * 1e-6 / periods[gain]:.1f}", result=verdict(gain, figures))
                rows.append(row)
                print(" ".join(f"{key}={value}" for key, value in row.items()), flush=True)

    with open(arguments.csv, "w", newline="") as handle:
        handle.write("# generated by make search-mismatch (python3 -m gistel.search_runs)\n")
        writer = csv.DictWriter(handle, fieldnames=["corner", "setting", "sample", *FIGURES, *OPTIONAL, "cycles", "result"])
        writer.writeheader()
        writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
