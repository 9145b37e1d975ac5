import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

DESIGN = "trim_reg"
PLATFORM = "sky130hd"
VARIANT = "base"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib"
SLOW = "ss_n40C_1v60"
FAST = "ff_n40C_1v95"

# the route stage's own metrics, which the flow writes whether or not a count is zero
ROUTE_COUNTS = [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
]
SLACK = re.compile(r"^worst_slack = (-?\d+(\.\d+)?)$", re.M)
# the reversal and the strobe, launched one period apart
OUTPUTS = ("plate_dir", "strobe")
TROUBLE = re.compile(r"^(\[?(ERROR|WARNING)\b|Error:|Warning:)", re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def stage_folders(work):
    return [work / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "objects", "reports", "results")]


def run(command, log, folder, extra=None):
    settings = dict(os.environ, TMPDIR="/tmp", **(extra or {}))
    try:
        with open(log, "w") as output:
            done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, env=settings)
    except OSError as error:
        raise BenchError(f"{command[0]} can't be started: {error}") from None
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} ended with exit code {done.returncode}; see {log}")
    return log.read_text(errors="replace")


def flow(root, work):
    # a stale stage would be taken as done
    for folder in stage_folders(work):
        shutil.rmtree(folder, ignore_errors=True)
    command = [
        "make", "-f", str(Path(environment("FLOW_HOME")) / "Makefile"),
        f"DESIGN_CONFIG={root / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FLOW_VARIANT={VARIANT}",
    ]
    run(command, work / "flow.log", work)


def read_file(path):
    if not path.exists():
        raise BenchError(f"the flow wrote no {path}")
    return path.read_text(errors="replace")


def violations(work):
    logs, _, reports, _ = stage_folders(work)
    try:
        metrics = json.loads(read_file(logs / "5_2_route.json"))
        counts = [int(metrics[key]) for key in ROUTE_COUNTS]
    except (KeyError, ValueError, TypeError) as error:
        raise BenchError(f"route metrics in {logs / '5_2_route.json'} can't be read: {error}") from None
    if min(counts) < 0:
        raise BenchError(f"the route stage skipped a count: {dict(zip(ROUTE_COUNTS, counts))}")

    # the detailed router's own list must agree with its metric
    listed = read_file(reports / "5_route_drc.rpt").count("violation type:")
    if listed != counts[0]:
        raise BenchError(f"5_route_drc.rpt lists {listed} violations and the metrics {counts[0]}")

    log = read_file(logs / "5_2_route.log")
    if "Number of violations" not in log:
        raise BenchError("the detailed router printed no violation count")
    return sum(counts)


def worst_slack(root, work, corner, check):
    _, _, _, results = stage_folders(work)
    name = f"timing_{check}_{corner}"
    settings = {
        "TIMING_LIBERTY": str(Path(environment("PDK_ROOT")) / LIBERTY.format(corner)),
        "TIMING_ODB": str(results / "6_final.odb"),
        "TIMING_SPEF": str(results / "6_final.spef"),
        "TIMING_SDC": str(root / "flow" / "constraint.sdc"),
        "TIMING_CHECK": check,
    }
    for key in ("TIMING_LIBERTY", "TIMING_ODB", "TIMING_SPEF", "TIMING_SDC"):
        if not Path(settings[key]).exists():
            raise BenchError(f"{settings[key]} is missing")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(root / "flow" / "timing.tcl")]
    text = run(command, work / f"{name}.log", work, settings)
    trouble = TROUBLE.findall(text)
    if trouble:
        raise BenchError(f"openroad warned while timing {corner}; see {work / name}.log")
    found = SLACK.findall(text)
    if len(found) != 1:
        raise BenchError(f"no worst slack in {work / name}.log")
    delays = {}
    for port in OUTPUTS:
        delay = re.findall(rf"^{port}_delay = (-?\d+\.\d+)$", text, re.M)
        if len(delay) != 1:
            raise BenchError(f"no clock-to-output delay of {port} in {work / name}.log")
        delays[port] = float(delay[0])
    return float(found[0][0]), delays


def main():
    root = Path.cwd().resolve()
    try:
        named = os.environ.get("SIGNOFF_DIR")
        work = Path(named).resolve() if named else root / "build" / "flow"
        work.mkdir(parents=True, exist_ok=True)

        flow(root, work)
        count = violations(work)

        # one corner in each session
        setup, slow = worst_slack(root, work, SLOW, "max")
        hold, fast = worst_slack(root, work, FAST, "min")
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    skew = max(abs(delays["strobe"] - delays["plate_dir"]) for delays in (slow, fast))
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    for port in OUTPUTS:
        print(f"{port}_slow_ns = {slow[port]:.4f}")
        print(f"{port}_fast_ns = {fast[port]:.4f}")
    print(f"strobe_skew_ns = {skew:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
