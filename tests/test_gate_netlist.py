import json
from pathlib import Path

import pytest

from gistel import gate_netlist

CASES = Path(__file__).parent / "cases"


def design():
    return json.loads((CASES / "gate_netlist.json").read_text())


def cells():
    return gate_netlist.kit_cells(CASES / "gate_cells.spice")


def test_ports_most_significant_bit_first():
    lines = gate_netlist.convert(design(), "toggle", cells())
    assert lines[0] == ".subckt toggle clock reset_n state1 state0 vdd vss"


def test_pins_follow_each_cell_own_order():
    lines = gate_netlist.convert(design(), "toggle", cells())
    flop = next(line.split() for line in lines if line.endswith("sky130_fd_sc_hd__dfrtp_1"))
    assert flop[1:-1] == ["vss", "vdd", "vdd", "vss", "clock", "net6", "reset_n", "state0"]
    inverters = [line.split() for line in lines if line.endswith("sky130_fd_sc_hd__inv_1")]
    assert sorted(inverter[1:-1] for inverter in inverters) == [
        ["net6", "vss", "vss", "vdd", "vdd", "state1"],
        ["state0", "vss", "vss", "vdd", "vdd", "net6"],
    ]


def test_used_cells_are_appended_once():
    lines = gate_netlist.convert(design(), "toggle", cells())
    headers = [line for line in lines if line.lower().startswith(".subckt sky130")]
    assert len(headers) == 2


def test_unknown_cell_fails():
    netlist = design()
    netlist["modules"]["toggle"]["cells"]["$auto$copy"]["type"] = "sky130_fd_sc_hd__buf_1"
    with pytest.raises(gate_netlist.NetlistError, match="buf_1"):
        gate_netlist.convert(netlist, "toggle", cells())


def test_constant_pin_fails():
    netlist = design()
    netlist["modules"]["toggle"]["cells"]["$auto$copy"]["connections"]["A"] = ["0"]
    with pytest.raises(gate_netlist.NetlistError, match="constant"):
        gate_netlist.convert(netlist, "toggle", cells())


def test_missing_module_fails():
    with pytest.raises(gate_netlist.NetlistError, match="absent"):
        gate_netlist.convert(design(), "absent", cells())


def test_clock_reaches_the_flop_through_its_buffer():
    lines = gate_netlist.convert(design(), "toggle", cells(), ["clock"])
    buffer = next(line.split() for line in lines if line.endswith("sky130_fd_sc_hd__clkbuf_8"))
    assert buffer[1:-1] == ["clock", "vss", "vss", "vdd", "vdd", "clock_tree"]
    flop = next(line.split() for line in lines if line.endswith("sky130_fd_sc_hd__dfrtp_1"))
    assert flop[5] == "clock_tree"
    assert lines[0] == ".subckt toggle clock reset_n state1 state0 vdd vss"
    assert sum(line.lower().startswith(".subckt sky130_fd_sc_hd__clkbuf_8") for line in lines) == 1


def test_clock_buffer_needs_a_single_bit_input():
    with pytest.raises(gate_netlist.NetlistError, match="single-bit input"):
        gate_netlist.convert(design(), "toggle", cells(), ["state"])
    with pytest.raises(gate_netlist.NetlistError, match="single-bit input"):
        gate_netlist.convert(design(), "toggle", cells(), ["absent"])


def test_clock_buffer_must_be_in_the_library():
    library = cells()
    del library["sky130_fd_sc_hd__clkbuf_8"]
    with pytest.raises(gate_netlist.NetlistError, match="clkbuf_8"):
        gate_netlist.convert(design(), "toggle", library, ["clock"])


def test_cell_transistors_get_the_diffusions_of_their_width():
    lines = gate_netlist.convert(design(), "toggle", cells())
    nfet = next(line for line in lines if "sky130_fd_pr__nfet_01v8 w=650000u" in line)
    pfet = next(line for line in lines if "sky130_fd_pr__pfet_01v8_hvt" in line)
    assert nfet.endswith("w=650000u l=150000u ad=0.1885 as=0.1885 pd=1.88 ps=1.88")
    assert pfet.endswith("w=1e+06u l=150000u ad=0.29 as=0.29 pd=2.58 ps=2.58")
    instances = [line for line in lines if line.startswith("xcell")]
    assert instances and not any("ad=" in line for line in instances)


def test_given_diffusions_are_kept():
    line = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1 as=0.1 pd=1 ps=1"
    assert gate_netlist.with_junctions(line) == line


def test_transistor_without_a_readable_width_fails():
    with pytest.raises(gate_netlist.NetlistError, match="SPICE number"):
        gate_netlist.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15")
    with pytest.raises(gate_netlist.NetlistError, match="width"):
        gate_netlist.with_junctions("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=0.15")

