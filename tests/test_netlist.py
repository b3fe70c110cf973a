# ==============================================================================
# tests/test_netlist.py   block subcircuits and the detector's schematic
# ==============================================================================

import pytest

from inilay.blocks import CELLS, coincidence
from inilay.netlist import subckt

TABLE = [
    ("Mn", "nfet_01v8",    ("y", "a", "vss", "vss"), 1.5,  0.15),
    ("Cx", "cap_mim_m3_1", ("y", "vss"),             1.0,  1.0),
]


# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------

def test_fingered_device_is_one_instance_a_finger():
    lines = subckt("cell", ["a", "y", "vss"], TABLE, {"Mn": 3}).splitlines()
    fingers = [line for line in lines if line.startswith("XMn")]
    assert [line.split()[0] for line in fingers] == ["XMn_1", "XMn_2", "XMn_3"]
    assert all(line.endswith("w=0.5 l=0.15") for line in fingers)


def test_one_finger_keeps_the_name():
    lines = subckt("cell", ["a", "y", "vss"], TABLE, {"Mn": 1}).splitlines()
    assert "XMn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15" in lines


@pytest.mark.parametrize("fingers, message", [
    ({"Mq": 2},    "lacks"),
    ({"Mn": 0},    "at least 1"),
    ({"Mn": -2},   "at least 1"),
    ({"Mn": 1.5},  "whole number"),
    ({"Mn": True}, "whole number"),
])
def test_bad_fingers_fail(fingers, message):
    with pytest.raises(ValueError, match=message):
        subckt("cell", ["a", "y", "vss"], TABLE, fingers)


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def test_detector_instances_follow_the_blocks_ports():
    lines = coincidence.schematic().splitlines()
    assert lines[0] == ".subckt coincidence ina inb out rst iref vtau vdd vss"
    assert lines[-1] == ".ends coincidence"
    for name, cell, nets in coincidence.INSTANCES:
        line = next(line for line in lines if line.split()[0] == name)
        assert line.split()[1:] == [*nets, cell]
        assert len(nets) == len(CELLS[cell].PORTS)


def test_detector_joins_each_synapse_to_its_pulse_generator():
    nets = {name: instance_nets for name, _, instance_nets in coincidence.INSTANCES}
    assert nets["XPA"][1] == nets["XSA"][0] == "pa"
    assert nets["XPB"][1] == nets["XSB"][0] == "pb"
    assert nets["XSA"][1] == nets["XSB"][1] == nets["XN"][0] == "mem"


def test_detector_net_count_mismatch_fails(monkeypatch):
    short = [(name, cell, nets[:-1] if name == "XN" else nets) for name, cell, nets in coincidence.INSTANCES]
    monkeypatch.setattr(coincidence, "INSTANCES", short)
    with pytest.raises(ValueError, match="XN gives 6 nets to lif_neuron, which has 7 ports"):
        coincidence.schematic()
