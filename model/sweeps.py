import argparse
import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gistel import spectrum
from gistel.model_bench import model_top, osdi_include
from gistel.trim_bench import BenchError, fixture, run_ngspice

GENERATOR = "make model-sweeps (python3 -m model.sweeps)"
THD_LIMIT_DB = -55.0
PERIODS = 8
POINTS_PER_PERIOD = 256
SETTLE = 200e-6
# the pseudo-resistors' quiet nodes settle over milliseconds at 125 C, so low tones get 20 periods first
SETTLE_PERIODS = 20
AMPLITUDES_VPP = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
AMPLITUDE_HZ = 20e3
FREQUENCIES_HZ = [1e3, 2e3, 5e3, 10e3, 20e3, 50e3, 100e3, 200e3]
FREQUENCY_VPP = 0.8
FIGURES = ("code", "model_gain_db", "model_gbw_mhz", "model_knee_v", "model_swing_v", "bw_error_pct",
           "transistor_thd_db", "model_thd_db")
SETTINGS = {0: 20, 1: 26}


def corner_conditions(root, corner):
    limits = tomllib.loads((root / "signoff" / "gistel.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return entry["temp"], entry["vdd"]
    raise BenchError(f"corner {corner} is not in signoff/gistel.limits.toml")


def fitted_run(root, corner, gain, out):
    """Runs the model bench at the corner's own temperature and supply and returns its run folder and figures.

    The model_agreement row holds the bench at 27 C and 1.8 V, so the corner's conditions are passed with --at.
    """
    temperature, supply = corner_conditions(root, corner)
    command = ["signoff", "sim", "signoff/gistel.toml", "model", "--corner", corner, "--at", f"temp={temperature}",
               "--at", f"vdd={supply}", "--at", f"gain={gain}", "-j", "1", "--out", str(out)]
    done = subprocess.run(command, cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command)} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    folders = [path for path in (out / "spec" / "model").glob(f"{corner}*") if path.is_dir()]
    if len(folders) != 1:
        raise BenchError(f"expected one run folder for {corner} under {out / 'spec' / 'model'}, found {len(folders)}")
    folder = folders[0]
    log = folder / "command.log"
    if not log.exists():
        raise BenchError(f"the model bench left no {log}")
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise BenchError(f"{log} does not print {', '.join(missing)}")
    return folder, figures


def thd_deck(includes, code, gain, frequency, amplitude_vpp, wave):
    """Tone whose input is scaled by the model's gain at its frequency, so the output lands at amplitude_vpp."""
    period = 1 / frequency
    settle = max(SETTLE, SETTLE_PERIODS * period)
    stop = settle + PERIODS * period
    step = period / POINTS_PER_PERIOD
    lines = ["* gistel model distortion", *includes, f".param code={code} amplitude=1m",
             ".options reltol=1e-5"]
    lines += fixture(f"dc 0.9 ac 0.5 sin(0.9 {{amplitude}} {frequency:g})",
                     f"dc 0.9 ac 0.5 180 sin(0.9 {{-amplitude}} {frequency:g})", "0", gain)
    lines += [
        ".control",
        "set num_threads=1",
        "save outp outn",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let gain = mag(v(outp)-v(outn))",
        f"let drive = {amplitude_vpp / 4:g}/gain",
        "alterparam amplitude = $&drive",
        "reset",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "let vout = v(outp)-v(outn)",
        f"meas tran swing_vpp pp vout from={settle:.6g} to={stop:.6g}",
        "echo \"swing_vpp $&swing_vpp\"",
        "linearize vout",
        f"wrdata {wave} vout",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def point(includes, code, gain, frequency, amplitude_vpp, folder, name):
    wave = folder / f"{name}.txt"
    run_ngspice(thd_deck(includes, code, gain, frequency, amplitude_vpp, wave), name, folder)
    swing = None
    for line in (folder / f"{name}.log").read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "swing_vpp":
            swing = float(words[1])
    if swing is None:
        raise BenchError(f"{name}: no swing_vpp in the log")
    time, value = spectrum.read_wrdata(wave)
    return swing, drift(time, value, frequency), spectrum.thd_db(time, value, frequency, PERIODS)


def drift(time, value, frequency):
    """Change of the peak-to-peak output from the first to the last period of the window, in percent.

    A THD figure with more than a few hundredths of a percent of drift is set by settling, not by harmonics.
    """
    period = 1 / frequency
    start = time[-1] - PERIODS * period
    first = value[(time >= start) & (time < start + period)]
    last = value[time >= time[-1] - period]
    if first.size < 3 or last.size < 3:
        raise ValueError("too few samples in the first or last period of the window")
    return (np.ptp(last) - np.ptp(first)) / np.ptp(first) * 100


def sweep(root, corner, gain, out):
    folder, figures = fitted_run(root, corner, gain, out)
    work = folder / "sweeps"
    work.mkdir(exist_ok=True)
    includes = [f'.include "{folder / "header.spice"}"', f'.include "{folder / "cells.spice"}"',
                f'.include "{osdi_include(root, work)}"', f'.include "{folder / "fit" / "gistel_ota.model"}"',
                f'.include "{model_top(root)}"']
    code = int(figures["code"])
    plan = [("amplitude", AMPLITUDE_HZ, vpp) for vpp in AMPLITUDES_VPP]
    plan += [("frequency", hertz, FREQUENCY_VPP) for hertz in FREQUENCIES_HZ]
    rows = []
    for kind, frequency, vpp in plan:
        row = {"corner": corner, "gain_db": f"{SETTINGS[gain]}", "sweep": kind, "frequency_khz": f"{frequency / 1e3:g}",
               "target_vpp": f"{vpp:g}"}
        row.update({name: figures[name] for name in FIGURES})
        try:
            swing, change, thd = point(includes, code, gain, frequency, vpp, work,
                                       f"{kind}_{frequency / 1e3:g}k_{vpp:g}v")
            row.update(swing_vpp=f"{swing:.4f}", drift_pct=f"{change:.3f}", thd_db=f"{thd:.2f}",
                       result="pass" if thd <= THD_LIMIT_DB else f"fail, above {THD_LIMIT_DB:g} dB")
        except (BenchError, ValueError, OSError) as error:
            row.update(swing_vpp="", drift_pct="", thd_db="", result=f"error: {error}")
        print(f"{corner} {SETTINGS[gain]} dB {kind} {frequency / 1e3:g} kHz {vpp:g} Vpp: {row['thd_db'] or '-'} dB "
              f"{row['result']}", flush=True)
        rows.append(row)
    return rows


def write_csv(path, rows):
    columns = ["corner", "gain_db", "sweep", "frequency_khz", "target_vpp", "swing_vpp", "drift_pct", "thd_db",
               "result", *FIGURES]
    with open(path, "w", newline="") as table:
        table.write(f"# generated by {GENERATOR}; THD of harmonics 2 to 9 over the last {PERIODS} periods, "
                    f"limit {THD_LIMIT_DB:g} dB\n")
        writer = csv.DictWriter(table, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)


def plot(path, rows):
    try:
        import matplotlib
    except ImportError:
        print(f"error: matplotlib is not installed, so {path} is not drawn", file=sys.stderr)
        return False
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, gain in sorted({(row["corner"], row["gain_db"]) for row in rows}):
        points = [(float(row["target_vpp"]), float(row["thd_db"])) for row in rows if row["corner"] == corner
                  and row["gain_db"] == gain and row["sweep"] == "amplitude" and row["thd_db"]]
        if points:
            axes.plot(*zip(*points), marker="o", markersize=3, label=f"{corner}, {gain} dB")
    axes.axhline(THD_LIMIT_DB, color="gray", linestyle="--", label="limit")
    axes.set_xlabel("differential output (Vpp)")
    axes.set_ylabel("THD at 20 kHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": GENERATOR})


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.sweeps")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot"])
    parser.add_argument("--gains", nargs="+", type=int, choices=sorted(SETTINGS), default=sorted(SETTINGS))
    parser.add_argument("--jobs", type=int, default=1, help="corner and gain runs at a time, one core each")
    parser.add_argument("--csv", default="doc/model_sweeps.csv")
    parser.add_argument("--png", default="doc/thd_amplitude.png")
    parser.add_argument("--out", default="build/model/sweeps", help="folder for the signoff runs")
    options = parser.parse_args(arguments)

    root = Path.cwd().resolve()
    plan = [(corner, gain) for corner in options.corners for gain in options.gains]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        runs = [pool.submit(sweep, root, corner, gain, (root / options.out / f"{corner}_{SETTINGS[gain]}db").resolve())
                for corner, gain in plan]
    rows = []
    try:
        for run in runs:
            rows += run.result()
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    write_csv(root / options.csv, rows)
    if plot(root / options.png, rows) is False:
        return 1
    errors = [row for row in rows if row["result"].startswith("error")]
    if errors:
        print(f"error: {len(errors)} points did not simulate", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
