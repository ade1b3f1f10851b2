# ------------------------------------------------------------------------------
# test_stage_grid.py    stage voltages beyond the device tables
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from navolt.devices.tables import CAPACITANCES, JUNCTION_FACTORS, JUNCTION_SHIFTS
from navolt.devices.netlist import parse_cell
from navolt.stage.network import DeviceOutOfGrid, Pwl, Stage
from navolt.devices.stm import DeviceModel, Table1, Table3

NFET = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
VDD  = 1.8

INVERTER = """
.subckt inv_test A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 Y VGND 0.1f
.ends
"""

# the pfet drain sits on VPWR and its source on Y, as magic often writes it
INVERTER_FLIPPED = """
.subckt inv_flipped A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends
"""


def flat_model(size, polarity, axes, junction_axis):
    shape = tuple(len(axis) for axis in axes)
    columns = len(CAPACITANCES) + len(JUNCTION_FACTORS) + len(JUNCTION_SHIFTS)
    return DeviceModel(
        name=f"{polarity}fet", model=size[0], w=size[1], l=size[2], polarity=polarity,
        thermal_voltage=0.0257,
        current=Table3(axes, np.zeros(shape)),
        capacitance=Table3(axes, np.zeros(shape + (columns,))),
        junction=Table1(junction_axis, np.zeros((len(junction_axis), 6)), "vbj"),
    )


def flat_models(axes, junction_axis):
    axes = [np.asarray(axis, dtype=float) for axis in axes]
    junction_axis = np.asarray(junction_axis, dtype=float)
    return {
        NFET: flat_model(NFET, "n", axes, junction_axis),
        PFET: flat_model(PFET, "p", axes, junction_axis),
    }


def stage_at(text, models, output_levels, input_level=0.0):
    cell = parse_cell(text)
    members = len(output_levels)
    drives = {"A": Pwl([0.0], [[input_level]] * members)}
    stage = Stage(cell, models, VDD, drives, [], members=members)
    voltages = np.zeros((members, stage.count))
    voltages[:, :stage.fixed_count] = stage.fixed(0.0)
    voltages[:, stage.index["Y"]] = output_levels
    return stage, voltages


# ==============================================================================
# Channel tables
# ==============================================================================

def test_drain_beyond_table_names_device_node_and_voltage():
    # only the nfet vds of the second member leaves the table
    models = flat_models(([-1.0, 3.0], [0.0, 1.0, 2.0], [-3.0, 1.0]), [-3.0, 1.0])
    stage, voltages = stage_at(INVERTER, models, [1.0])
    stage.currents(voltages)

    stage, voltages = stage_at(INVERTER, models, [1.0, 2.5])
    with pytest.raises(DeviceOutOfGrid) as caught:
        stage.currents(voltages)
    message = str(caught.value)
    assert "device X0" in message
    assert "node Y" in message
    assert "vds = 2.5000 V" in message


def test_capacitance_beyond_table_names_device_node_and_voltage():
    models = flat_models(([-1.0, 3.0], [0.0, 1.0, 2.0], [-3.0, 1.0]), [-3.0, 1.0])
    stage, voltages = stage_at(INVERTER, models, [2.5])
    with pytest.raises(DeviceOutOfGrid) as caught:
        stage.capacitance(voltages)
    message = str(caught.value)
    assert "device X0" in message and "node Y" in message and "vds = 2.5000 V" in message


def test_gate_beyond_table_names_the_source_node():
    # Y at 2.5 V takes the flipped pfet to vgs = 2.5 V, past the 2 V top of the table
    models = flat_models(([-1.0, 2.0], [0.0, 3.0], [-3.0, 3.0]), [-3.0, 1.0])
    stage, voltages = stage_at(INVERTER_FLIPPED, models, [2.5])
    with pytest.raises(DeviceOutOfGrid) as caught:
        stage.currents(voltages)
    message = str(caught.value)
    assert "device X1" in message
    assert "node Y" in message
    assert "vgs = 2.5000 V" in message


# ==============================================================================
# Junction tables
# ==============================================================================

def test_drain_junction_beyond_table():
    # Y below ground reverses the nfet; its drain junction sees 1.5 V
    models = flat_models(([-3.0, 3.0], [0.0, 4.0], [-3.0, 3.0]), [-4.0, 1.0])
    stage, voltages = stage_at(INVERTER, models, [-1.5])
    with pytest.raises(DeviceOutOfGrid) as caught:
        stage.currents(voltages)
    message = str(caught.value)
    assert "device X0" in message
    assert "node Y" in message
    assert "vbj = 1.5000 V" in message


def test_source_junction_beyond_table():
    # Y at 3 V puts the flipped pfet source junction at 1.2 V, every other value in range
    models = flat_models(([-3.0, 3.0], [0.0, 3.0], [-3.0, 3.0]), [-3.5, 1.0])
    stage, voltages = stage_at(INVERTER_FLIPPED, models, [3.0])
    with pytest.raises(DeviceOutOfGrid) as caught:
        stage.currents(voltages)
    message = str(caught.value)
    assert "device X1" in message
    assert "node Y" in message
    assert "vbj = 1.2000 V" in message
