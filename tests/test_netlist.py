# ---------------------------------------------------------------------------
# test_netlist.py   synthesised logic to SPICE
# ---------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from kaiboost import netlist
from kaiboost.netlist import NetlistError

CASES = Path(__file__).parent / "cases"
LIBRARY = """
.subckt sg13g2_xor2_1 X A B VDD VSS
.ends
.subckt sg13g2_and2_1 X A
+ B VDD VSS
.ends
"""


def _design():
    return json.loads((CASES / "half_adder.json").read_text())


def test_pins_follow_the_library_order():
    pins = netlist.cell_pins(LIBRARY)
    assert pins["sg13g2_and2_1"] == ["X", "A", "B", "VDD", "VSS"]


def test_instances_connect_by_pin_name():
    text = netlist.to_spice(_design(), "kaiboost_cal", netlist.cell_pins(LIBRARY))
    lines = text.splitlines()
    assert lines[0] == ".subckt kaiboost_cal a b sum_0 sum_1 VDD VSS"
    assert "Xcell0 sum_1 a VDD VDD VSS sg13g2_and2_1" in lines
    assert "Xcell1 sum_0 a b VDD VSS sg13g2_xor2_1" in lines
    assert lines[-1] == ".ends kaiboost_cal"


def test_a_cell_missing_from_the_library_fails():
    pins = netlist.cell_pins(LIBRARY)
    del pins["sg13g2_xor2_1"]
    with pytest.raises(NetlistError):
        netlist.to_spice(_design(), "kaiboost_cal", pins)


def test_an_unconnected_pin_fails():
    design = _design()
    del design["modules"]["kaiboost_cal"]["cells"]["$xor"]["connections"]["B"]
    with pytest.raises(NetlistError):
        netlist.to_spice(design, "kaiboost_cal", netlist.cell_pins(LIBRARY))


def test_an_undriven_constant_fails():
    design = _design()
    design["modules"]["kaiboost_cal"]["cells"]["$and"]["connections"]["B"] = ["x"]
    with pytest.raises(NetlistError):
        netlist.to_spice(design, "kaiboost_cal", netlist.cell_pins(LIBRARY))
