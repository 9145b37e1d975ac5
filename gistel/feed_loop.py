import re
import sys

import numpy as np

from gistel import loop
from gistel.trim_bench import BenchError, read_table, run_ngspice, signoff_files

BLOCK = re.compile(r"(?ims)^\.subckt\s+feedbias\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*\n")
SINK = re.compile(r"(?im)^(xmsink\s+\S+\s+)vfeed(\s)")

FIXTURE = """
vsupply vdd 0 {vdd}
vground vss 0 0
vreset rst 0 0
vout vout 0 1.0
ibias vdd vtail 2.5u
xunit vtail vtail vss vss sky130_fd_pr__nfet_01v8 l=4 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* loop opened at the replica sink's gate, closed at dc through the injection
xfeed vdd vss vtail vfeed vloop feedbias_open
vinject vloop vfeed dc 0 ac 1
cwire vfeed vss 10f

* the two pseudo-resistors' sinks load vfeed as in the amplifier
xrp vout inp rst vfeed vdd vss pseudores
xrn vout inn rst vfeed vdd vss pseudores
vinp inp 0 1.0
vinn inn 0 1.0
"""


def opened(netlist, folder):
    """feedbias with the replica sink's gate brought out as vloop, in a copy in the run folder."""
    text = netlist.read_text()
    blocks = BLOCK.findall(text)
    if len(blocks) != 1:
        raise BenchError(f"{netlist} has no single feedbias subcircuit")
    ports, body = blocks[0]
    if len(SINK.findall(body)) != 1:
        raise BenchError("feedbias has no single xmsink with its gate on vfeed")
    path = folder / "feedbias_open.spice"
    body = SINK.sub(r"\1vloop\2", body)
    path.write_text(f".subckt feedbias_open {ports.strip()} vloop\n{body}.ends\n")
    return path


def deck(includes, folder):
    lines = ["* feedbias loop gain", *includes, FIXTURE, ".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "op", "ac dec 50 1 1g",
             f"wrdata {folder / 'loop.txt'} real(v(vfeed)) imag(v(vfeed)) real(v(vloop)) imag(v(vloop))",
             ".endc", ".end", ""]
    return "\n".join(lines)


def main():
    try:
        header, netlist, folder = signoff_files()
        includes = [f'.include "{header}"', f'.include "{netlist}"', f'.include "{opened(netlist, folder)}"']
        run_ngspice(deck(includes, folder), "loop", folder)
        table = read_table(folder / "loop.txt", 5)
        frequency = table[:, 0]
        returned = table[:, 1] + 1j * table[:, 2]
        injected = table[:, 3] + 1j * table[:, 4]
        gain = -returned / injected
        margin = loop.phase_margin(frequency, gain)
        unity = loop.unity_frequency(frequency, gain)
        dc_gain = 20 * np.log10(abs(gain[0]))
    except (BenchError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"loop_gain_db = {dc_gain:.2f}")
    print(f"unity_khz = {unity / 1e3:.2f}")
    print(f"feed_loop_pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
