# ------------------------------------------------------------------------------
# test_decks.py    temperature and options of every generated ngspice deck
# ------------------------------------------------------------------------------

import re

import numpy as np
import pytest

from navolt import kit
from navolt.devices import check as checkdev
from navolt.devices import tables as devices
from navolt.library import characterise
from navolt.stage import reference
from navolt.kit import Header
from navolt.devices.netlist import parse_cell
from navolt.stage.network import Element
from navolt.timing import reference as path_reference
from navolt.timing.design import Design
from navolt.timing.spef import read_spef

NFET = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)

INVERTER = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
.ends
"""


@pytest.fixture(scope="module")
def kit_header():
    try:
        header = kit.read_header()
        kit.model_library()
    except kit.KitError as error:
        pytest.skip(f"kit not available: {error}")
    return header


# the kit corner, and one far from it so that a fixed 25 in a deck shows
@pytest.fixture(params=[None, -40.0], ids=["kit", "minus40"])
def header(request, kit_header):
    if request.param is None:
        return kit_header
    return Header(values={**kit_header.values, "nom_temperature": request.param}, source="")


def deck_temperatures(text):
    return [float(value) for value in re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)]


def deck_gmins(text):
    return [float(value) for value in re.findall(r"^\.options?\b.*\bgmin\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)]


# ==============================================================================
# Decks
# ==============================================================================

def test_device_sweep_deck(header):
    text = devices.deck_text([NFET, PFET], header)
    assert deck_temperatures(text) == [header.temperature]


def test_device_check_deck(header):
    points = [np.array([[0.9, 0.9, 0.0], [1.2, 0.05, -0.5]])] * 2
    geometries = [(0.169, 1.82, 0.169, 1.82), (0.26, 2.52, 0.26, 2.52)]
    text = checkdev.deck_text([NFET, PFET], geometries, points, header)
    assert deck_temperatures(text) == [header.temperature]


def test_stage_transient_deck(header, tmp_path):
    netlist = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    netlist.write_text(INVERTER)
    cell = parse_cell(INVERTER)
    drives = {"A": (np.array([0.0, 10e-12]), np.array([0.0, header.vdd]))}
    load = [Element("c", "Y", "0", 2e-15)]
    text = reference.deck_text(cell, netlist, header, drives, load, 200e-12, ["A", "Y"])
    assert deck_temperatures(text) == [header.temperature]


WIRE = """*SPEF "IEEE 1481-1998"
*DESIGN "wire1"
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*D_NET in 10
*CONN
*P in I
*P out O
*CAP
1 out 10
*RES
1 in out 100
*END
"""


def test_path_transient_deck(header):
    design = Design(name="wire1", instances=[], inputs=["in"], outputs=["out"], nets=["in"],
                    ports={"in": "in", "out": "in"})
    text, _ = path_reference.path_deck(design, read_spef(WIRE), {}, header, "in", "out", 20e-12, "rise", 1e-15)
    assert deck_temperatures(text) == [header.temperature]


def leakage_with(header, tmp_path, monkeypatch, check_scale=1.0):
    decks = []

    def capture(text, folder, name="run"):
        decks.append(text)
        # both vdd ports (VPWR, VPB) are echoed for each input state, at two gmin values
        lines = ["navolt_leakage 0 -1.0e-12 -0.5e-12", "navolt_leakage 1 -2.0e-12 0.0",
                 "navolt_check 0 -1.0e-12 -0.5e-12",
                 f"navolt_check 1 {-2.0e-12 * check_scale:.6e} 0.0"]
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(characterise, "run_deck", capture)
    cell = parse_cell(INVERTER)
    return decks, characterise.leakage(cell, header, ["A"], tmp_path)


def test_leakage_deck(header, tmp_path, monkeypatch):
    decks, result = leakage_with(header, tmp_path, monkeypatch)
    assert len(decks) == 1
    assert deck_temperatures(decks[0]) == [header.temperature]
    assert deck_gmins(decks[0]) == [characterise.LEAKAGE_GMIN]
    assert re.findall(r"^option gmin=(\S+)", decks[0], re.MULTILINE) == ["1e-18", "1e-19"]
    assert [row for row, _ in result] == [{"A": 0}, {"A": 1}]
    np.testing.assert_allclose([power for _, power in result],
                               [header.vdd * 1.5e-12, header.vdd * 2.0e-12], rtol=1e-12)


@pytest.mark.parametrize("scale, passes", [(1.0100, True), (1.0103, False), (0.9902, True), (0.9899, False)])
def test_leakage_state_that_moves_with_gmin_fails(header, tmp_path, monkeypatch, scale, passes):
    if passes:
        leakage_with(header, tmp_path, monkeypatch, scale)
    else:
        with pytest.raises(characterise.CharacteriseError, match=r"\{'A': 1\} .* apart"):
            leakage_with(header, tmp_path, monkeypatch, scale)


def test_leakage_run_missing_a_state_fails(header, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck", lambda text, folder, name="run": "navolt_leakage 0 -1e-12 0\n")
    with pytest.raises(characterise.CharacteriseError, match="1 of 2 states"):
        characterise.leakage(parse_cell(INVERTER), header, ["A"], tmp_path)


def test_garbled_leakage_line_fails(header, tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "run_deck",
                        lambda text, folder, name="run": "navolt_leakage 0 -1e-12 x\n")
    with pytest.raises(characterise.CharacteriseError, match="not understood"):
        characterise.leakage(parse_cell(INVERTER), header, ["A"], tmp_path)
