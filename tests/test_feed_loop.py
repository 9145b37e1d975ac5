import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from gistel import feed_loop  # noqa: E402
from gistel.trim_bench import BenchError  # noqa: E402

NETLIST = """.subckt other a b
Xmsink x vfeed vss vss sky130_fd_pr__nfet_01v8 l=2 w=8
.ends
.subckt feedbias vdd vss vtail vfeed
Xmcompare vfeed sense vss vss sky130_fd_pr__nfet_01v8 l=2 w=0.42
Xmsink replica vfeed vss vss sky130_fd_pr__nfet_01v8 l=2 w=8
Xmcomp vdd vfeed vdd vdd sky130_fd_pr__pfet_01v8 l=5 w=5
.ends
"""


def test_only_the_replica_sink_gate_is_opened(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = feed_loop.opened(netlist, tmp_path).read_text()
    assert text.startswith(".subckt feedbias_open vdd vss vtail vfeed vloop\n")
    assert "Xmsink replica vloop vss vss" in text
    assert "Xmcompare vfeed sense" in text and "Xmcomp vdd vfeed vdd" in text
    assert "subckt other" not in text


@pytest.mark.parametrize("text", [
    NETLIST.replace(".subckt feedbias", ".subckt feedbias_old"),
    NETLIST.replace("Xmsink replica vfeed", "Xmsink replica vtail"),
    NETLIST + NETLIST.split(".ends\n", 1)[1],
])
def test_a_netlist_that_cannot_be_opened_fails(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError):
        feed_loop.opened(netlist, tmp_path)
