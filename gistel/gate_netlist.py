"""Writes a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit, with the subcircuits of the cells it uses."""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
# cell, then its input and output pin
CLOCK_BUFFER = ("sky130_fd_sc_hd__clkbuf_8", ("A", "X"))
# contacted diffusion length in um, as the kit's device symbols default it
DIFFUSION = 0.29
TRANSISTOR = re.compile(r"^[XxMm]\S*(\s+\S+){4}\s+sky130_fd_pr__\S*fet\S*\s")
WIDTH = re.compile(r"\bw=(\S+)", re.I)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def with_junctions(line):
    """A cell transistor with the drain and source diffusions of its width.

    The kit's cell netlists give none, so a node between two off devices rests on gate capacitance alone.
    At ff, 27 C the search counter then missed toggles at reltol 1e-4, as it did not at 1e-5.
    """
    if not TRANSISTOR.match(line) or re.search(r"\b(ad|as|pd|ps)=", line, re.I):
        return line
    width = WIDTH.search(line)
    if width is None:
        raise NetlistError(f"transistor without a width: {line}")
    microns = spice_number(width.group(1))
    area = f"{DIFFUSION * microns:.6g}"
    perimeter = f"{2 * (microns + DIFFUSION):.6g}"
    return f"{line} ad={area} as={area} pd={perimeter} ps={perimeter}"


def kit_cells(path):
    """Each cell's port order and its subcircuit text, from the kit's cell netlist."""
    cells = {}
    name = None
    for line in Path(path).read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            name = words[1]
            cells[name] = {"ports": words[2:], "text": [line]}
        elif name is not None:
            cells[name]["text"].append(with_junctions(line))
            if line.lower().startswith(".ends"):
                name = None
    return cells


def bit_names(module):
    """A net name for every bit: ports and named registers by name, the rest by number."""
    names = {}
    for kind in ("ports", "netnames"):
        for name, entry in module[kind].items():
            if entry.get("hide_name"):
                continue
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                if isinstance(bit, int) and bit not in names:
                    flat = re.sub(r"[^A-Za-z0-9_]", "_", name)
                    names[bit] = f"{flat}{index}" if len(bits) > 1 else flat
    for entry in module["netnames"].values():
        for bit in entry["bits"]:
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"net{bit}"
    return names


def port_list(module, names):
    ports = []
    for name, entry in module["ports"].items():
        bits = entry["bits"]
        # most significant bit first, as trim4 ... trim0
        for bit in reversed(bits):
            ports.append(names[bit])
    return ports


def clock_bits(module, clocks):
    """The bit of each single-bit input port named in clocks."""
    bits = {}
    for clock in clocks:
        entry = module["ports"].get(clock)
        if entry is None or entry.get("direction") != "input" or len(entry["bits"]) != 1:
            raise NetlistError(f"{clock} is not a single-bit input port")
        bits[entry["bits"][0]] = clock
    return bits


def pin_nodes(cell, pins, connections, names, instance):
    nodes = []
    for pin in pins:
        if pin in SUPPLIES:
            nodes.append(SUPPLIES[pin])
            continue
        bits = connections.get(pin)
        if bits is None or len(bits) != 1:
            raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected to one bit")
        bit = bits[0]
        if bit in ("0", "1"):
            raise NetlistError(f"pin {pin} of {instance} is tied to a constant; map it to a tie cell")
        nodes.append(names[bit])
    return nodes


def convert(design, top, cells, clocks=(), clock_buffer=CLOCK_BUFFER):
    """The subcircuit lines, with a clock buffer between each port named in clocks and its sinks."""
    if top not in design["modules"]:
        raise NetlistError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    names = bit_names(module)
    used = {}
    lines = [f".subckt {top} {' '.join(port_list(module, names))} vdd vss"]

    # the buffer drives a net of its own, and every cell pin on the port moves to that net
    buffered = clock_bits(module, clocks)
    sinks = dict(names)
    if buffered:
        cell, (source, drain) = clock_buffer
        if cell not in cells:
            raise NetlistError(f"clock buffer {cell} is not in the kit's cell netlist")
        used[cell] = cells[cell]
        for bit, clock in buffered.items():
            sinks[bit] = f"{clock}_tree"
            nodes = []
            for pin in cells[cell]["ports"]:
                if pin in SUPPLIES:
                    nodes.append(SUPPLIES[pin])
                elif pin == source:
                    nodes.append(names[bit])
                elif pin == drain:
                    nodes.append(sinks[bit])
                else:
                    raise NetlistError(f"pin {pin} of the clock buffer {cell} has no connection")
            lines.append(f"xclock_{clock} {' '.join(nodes)} {cell}")
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {kind} of {instance} is not in the kit's cell netlist")
        used[kind] = cells[kind]
        nodes = pin_nodes(kind, cells[kind]["ports"], cell["connections"], sinks, instance)
        lines.append(f"xcell{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    for kind in sorted(used):
        lines += [""] + used[kind]["text"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("--top", required=True)
    parser.add_argument("--output", help="the subcircuit, with the cells that it uses")
    parser.add_argument("--list", action="store_true", help="print the cells that the netlist uses, and stop")
    parser.add_argument("--library", help="the cells' subcircuits, needed with --output")
    parser.add_argument("--clock", action="append", default=[],
                        help="an input port that reaches its flip-flops through a clock buffer, as after clock tree synthesis")
    arguments = parser.parse_args(argv)
    design = json.loads(Path(arguments.json).read_text())
    if arguments.list:
        if arguments.top not in design["modules"]:
            raise NetlistError(f"module {arguments.top} is not in the netlist")
        print(" ".join(sorted({cell["type"] for cell in design["modules"][arguments.top]["cells"].values()})))
        return
    if not arguments.output or not arguments.library:
        raise NetlistError("--output and --library are needed")
    library = Path(arguments.library)
    if not library.exists():
        raise NetlistError(f"{library} is missing")
    lines = convert(design, arguments.top, kit_cells(library), arguments.clock)
    header = [f"* {arguments.top} on sky130_fd_sc_hd, generated by gistel/gate_netlist.py from {arguments.json} and {library}"]
    Path(arguments.output).write_text("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"gate_netlist: {error}")
