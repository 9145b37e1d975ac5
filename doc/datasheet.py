"""Writes the datasheet's generated tables from signoff's spec/values.csv and the limits of each configuration."""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

# benches whose figure is not a transistor simulation of the drawn core
SOURCES = {
    "model": "model against extracted core",
    "logic": "RTL in Icarus",
    "flow": "routed trim_reg, OpenSTA",
    "pseudores": "schematic",
    "pseudores_swing": "schematic",
}


class DatasheetError(Exception):
    pass


def rows(root, config):
    """Every [[spec]] row of a configuration and its includes, by name."""
    table = {}
    data = tomllib.loads((root / config).read_text())
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        table.update(rows(root, include))
    for row in data.get("spec", []):
        table[row["name"]] = row
    return table


def read_values(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run signoff run first")
    values = defaultdict(list)
    with open(path, newline="") as table:
        for entry in csv.DictReader(table):
            try:
                value = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}: row {entry['row']} has no number ({entry['value']})") from None
            values[entry["row"]].append((value, entry["where"], entry["unit"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    return "reported"


def margin(row, value):
    """Distance inside the limit (negative when outside), for the worst value."""
    sides = []
    if row.get("min") is not None:
        sides.append(value - row["min"])
    if row.get("max") is not None:
        sides.append(row["max"] - value)
    return min(sides) if sides else 0.0


# benches that no analog corner bears on
CORNER_FREE = {"logic": "no corner", "flow": "slow and fast libraries"}


def source(row, default):
    bench = row["figure"].split(".")[0]
    return SOURCES.get(bench, default)


def number(value):
    return f"{value:.4g}"


def table_lines(title, specs, values, run, default_source):
    lines = [f".. list-table:: {title} (``{run}``)", "   :header-rows: 1", "   :widths: 30 12 12 6 18 12 10", "",
             "   * - Row", "     - Limit", "     - Worst", "     - Unit", "     - Where", "     - Source", "     - Status"]
    for name, row in specs.items():
        entries = values.get(name)
        if not entries:
            lines += [f"   * - {row.get('about', name)} (``{name}``)", f"     - {limit_text(row)}", "     - not run", "     - ",
                      "     - ", "     - ", "     - open"]
            continue
        worst = min(entries, key=lambda entry: margin(row, entry[0]))
        met = all(margin(row, entry[0]) >= 0 for entry in entries)
        status = "met" if met else "missed"
        if row.get("min") is None and row.get("max") is None:
            status = "reported"
        elif row.get("stretch"):
            status += " (stretch)"
        where = CORNER_FREE.get(row["figure"].split(".")[0], worst[1])
        lines += [
            f"   * - {row.get('about', name)} (``{name}``)",
            f"     - {limit_text(row)}",
            f"     - {number(worst[0])}",
            f"     - {row.get('unit', worst[2])}",
            f"     - {where}",
            f"     - {source(row, default_source)}",
            f"     - {status}",
        ]
    return lines


def code_table(path):
    if not path.exists():
        raise DatasheetError(f"{path} is missing; run make plots first")
    with open(path, newline="") as table:
        entries = list(csv.DictReader(line for line in table if not line.startswith("#")))
    processes = [key for key in entries[0] if key != "code"]
    lines = [".. list-table:: Bandwidth against code at 27 C and 1.8 V (``make plots``, extracted core)",
             "   :header-rows: 1", "", "   * - Code", *[f"     - {process} (MHz)" for process in processes]]
    for entry in entries:
        lines += [f"   * - {entry['code']}", *[f"     - {float(entry[process]):.3f}" for process in processes]]
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 doc/datasheet.py", description=__doc__)
    parser.add_argument("--gistel", default="build/signoff/gistel/spec/values.csv")
    parser.add_argument("--core", default="build/signoff/core/spec/values.csv")
    parser.add_argument("--codes", default="doc/bandwidth_code.csv")
    parser.add_argument("--output", default="doc/datasheet_tables.rst")
    options = parser.parse_args(arguments)
    root = Path.cwd()
    try:
        gistel = rows(root, "signoff/gistel.toml")
        core = rows(root, "signoff/core.toml")
        lines = [".. generated by doc/datasheet.py from signoff's spec/values.csv of each configuration; do not edit", ""]
        lines += table_lines("Specification and project rows", gistel, read_values(root / options.gistel),
                             "signoff run signoff/gistel.toml", "extracted core")
        lines += [""] + table_lines("Drawn core", core, read_values(root / options.core), "signoff run signoff/core.toml",
                                    "extracted")
        lines += [""] + code_table(root / options.codes)
    except (DatasheetError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (root / options.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
