import argparse
import json
import os
import re
import sys
from pathlib import Path

from gistel import trim, trim_bench

CORNER = {"process": "tt", "temp": 27, "vdd": 1.8}
DRAWN = ("ota", "biasgen")
SOURCE = "extracted ota and biasgen (signoff extract, capacitance only), schematics of the other blocks"


def leaf_netlists(root, folder):
    """The drawn blocks from their extraction, the others from the xschem netlists that the Makefile gathers."""
    path = root / "build" / "cells.spice"
    if not path.exists() or not re.search(r"(?im)^\.subckt\s", path.read_text()):
        raise trim_bench.BenchError(f"{path} holds no subcircuit; run make first")
    text = path.read_text()
    for cell in DRAWN:
        block = re.compile(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends\b[^\n]*\n")
        if len(block.findall(text)) != 1:
            raise trim_bench.BenchError(f"{path} has no single subcircuit {cell}")
        text = block.sub("", text)
    drawn = [root / "build" / "extracted" / f"{cell}.spice" for cell in DRAWN]
    for extracted in drawn:
        if not extracted.exists() or not re.search(r"(?im)^\.subckt\s", extracted.read_text()):
            raise trim_bench.BenchError(f"{extracted} holds no subcircuit; run signoff extract first")
    others = folder / "schematic_cells.spice"
    others.write_text(text)
    return [others, *drawn]


def write_header(folder, corner, root=None):
    """Models, corner, supply and the well diodes, as signoff's header gives them."""
    root = root or Path.cwd().resolve()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise trim_bench.BenchError("$PDK_ROOT is not set")
    library = Path(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not library.exists():
        raise trim_bench.BenchError(f"{library} is missing")
    header = folder / "header.spice"
    parasitics = Path(pdk, "sky130A", "libs.tech", "ngspice", "parasitics")
    wells = [parasitics / f"sky130_fd_pr__model__parasitic__diode_{kind}.model.spice" for kind in ("ps2nw", "pw2dn_noresistor")]
    header.write_text(f'.lib "{library}" {corner["process"]}\n.temp {corner["temp"]}\n.param vdd={corner["vdd"]}\n'
                      f'.include "{root / "spice" / "well_diode.spice"}"\n' + "".join(f'.include "{well}"\n' for well in wells))
    return header


def fit_includes(root, folder):
    """Include lines of the fit decks: the tt header, the leaves with the drawn ones extracted, the top level."""
    header = write_header(folder, CORNER, root)
    netlists = [header, *leaf_netlists(root, folder), trim_bench.top_level(root)]
    return [f'.include "{path}"' for path in netlists]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m gistel.fit_product",
                                     description="Fits the rise-time-bandwidth product of each gain setting at tt, 27 C, 1.8 V and the mid code.")
    parser.add_argument("--dir", default="build/rtbw", help="run folder for the decks and logs")
    parser.add_argument("--output", default="gistel/rtbw.json")
    options = parser.parse_args(arguments)

    root = Path.cwd().resolve()
    folder = (root / options.dir).resolve()
    output = root / options.output
    try:
        folder.mkdir(parents=True, exist_ok=True)
        includes = fit_includes(root, folder)

        code = trim_bench.MID_CODE
        settings = {}
        for gain in trim_bench.TARGETS_HZ:
            [(_, rise)] = trim_bench.rise_times(includes, [code], folder, gain)
            f3db = trim_bench.corner_bandwidth(includes, code, folder, gain)
            product = trim.product(f3db, rise)
            settings[str(gain)] = {"product": round(product, 6), "f3db_hz": round(f3db, 1),
                                   "rise_time_s": float(f"{rise:.6e}")}
            print(f"gain {gain}: product = {product:.5f}, f3db_mhz = {f3db / 1e6:.5f}, rise_ns = {rise * 1e9:.3f}")
    except (trim_bench.BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figures = {
        "settings": settings,
        "code": code,
        "corner": CORNER,
        "source": SOURCE,
        "generated_by": "gistel/fit_product.py",
    }
    output.write_text(json.dumps(figures, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
