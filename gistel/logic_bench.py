import os
import re
import subprocess
import sys
from pathlib import Path

RTL = ["rtl/trim_search.sv", "rtl/trim_reg.sv"]
BENCH = "benches/trim_reg_tb.sv"
RESET_BENCH = "benches/trim_reg_reset_tb.sv"
# sdo, gain, trim[4:0], cal_done and the five analog controls
OUTPUT_BITS = 13

FIGURE = re.compile(r"^(\w+) = (-?\d+)$", re.M)
# icarus reports unsupported constructs as "sorry" and may still build a partial design
TROUBLE = re.compile(r"\b(error|sorry|fatal)\b|syntax error|Unknown module", re.I)


class BenchError(Exception):
    pass


def run_folder(root):
    named = os.environ.get("SIGNOFF_DIR")
    folder = Path(named).resolve() if named else root / "build" / "logic_bench"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, folder):
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} can't be started: {error}") from None
    log.write_text(done.stdout)
    trouble = [line.strip() for line in done.stdout.splitlines() if TROUBLE.search(line)]
    if done.returncode != 0 or trouble:
        reason = trouble[0][:200] if trouble else f"exit code {done.returncode}"
        raise BenchError(f"{command[0]} failed: {reason}; see {log}")
    return done.stdout


def simulate(root, folder, bench, name):
    sources = [root / bench, *(root / path for path in RTL)]
    for path in sources:
        if not path.exists():
            raise BenchError(f"{path} is missing")
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)], folder / f"{name}_compile.log", folder)
    output = run(["vvp", "-n", str(image)], folder / f"{name}.log", folder)
    if "$finish called" not in output:
        raise BenchError(f"{name} stopped before its end; see {folder / name}.log")
    return figures(output, name)


def figures(output, name):
    table = {}
    for key, value in FIGURE.findall(output):
        if key in table:
            raise BenchError(f"{name} printed {key} twice")
        table[key] = int(value)
    return table


def figure(table, key, name):
    if key not in table:
        raise BenchError(f"{name} printed no {key}")
    return table[key]


def main():
    root = Path.cwd().resolve()
    try:
        folder = run_folder(root)

        bench = simulate(root, folder, BENCH, "trim_reg_tb")
        failures = figure(bench, "failures", "trim_reg_tb")
        for key in ("checks", "loads", "resets", "searches"):
            if figure(bench, key, "trim_reg_tb") <= 0:
                raise BenchError(f"trim_reg_tb ran with no {key}")

        # a test that starts from known flops shows nothing about reset
        reset = simulate(root, folder, RESET_BENCH, "trim_reg_reset_tb")
        unknowns = figure(reset, "reset_unknowns", "trim_reg_reset_tb")
        power_up = figure(reset, "power_up_unknowns", "trim_reg_reset_tb")
        if power_up != OUTPUT_BITS:
            raise BenchError(
                f"{power_up} of {OUTPUT_BITS} output bits were unknown at power-up, so the reset test is void"
            )
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
