# ------------------------------------------------------------------------------
# test_design.py    Yosys JSON and path stimulus reading
# ------------------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from navolt.timing.design import DesignError, read_design, read_stimulus, write_json

PATH_CASES = Path(__file__).resolve().parent / "cases" / "path"
CHAIN = PATH_CASES / "chain.v"
STIMULUS = PATH_CASES / "chain.toml"


@pytest.fixture(scope="module")
def chain_json(tmp_path_factory):
    return write_json(CHAIN, "chain", tmp_path_factory.mktemp("design") / "chain.json")


def test_chain(chain_json):
    design = read_design(chain_json)
    assert design.name == "chain"
    assert [name for name, _, _ in design.instances] == ["u1", "u2", "u3", "u4", "u5", "u6"]
    assert design.instance("u4") == ("u4", "sky130_fd_sc_hd__fa_1",
                                     {"A": "u4_a", "B": "u4_b", "CIN": "n3", "COUT": "u4_cout", "SUM": "n4"})
    assert design.inputs[0] == "in" and len(design.inputs) == 14
    assert design.outputs == ["out"]
    assert design.ports["u6_a2_n"] == "u6_a2_n"
    assert set(design.nets) == {*design.inputs, "out", "n1", "n2", "n3", "n4", "n5", "u4_cout"}
    assert design.connections("n1") == ["u1:X", "u2:B2"]
    assert design.connections("out") == ["out", "u6:Y"]
    assert design.connections("u4_cout") == ["u4:COUT"]


def test_top_by_name(chain_json):
    assert read_design(chain_json, top="chain").name == "chain"
    with pytest.raises(DesignError, match="no module other"):
        read_design(chain_json, top="other")


def test_port_on_an_inner_net(tmp_path):
    verilog = tmp_path / "wire.v"
    verilog.write_text("module wire1 (input in, output out);\n  assign out = in;\nendmodule\n")
    design = read_design(write_json(verilog, "wire1", tmp_path / "wire.json"))
    assert design.instances == []
    assert design.ports == {"in": "in", "out": "in"}
    assert design.connections("in") == ["in", "out"]


def garbled_json(chain_json, tmp_path, change):
    data = json.loads(chain_json.read_text())
    change(data["modules"]["chain"])
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(data))
    return path


def test_constant_pin(chain_json, tmp_path):
    def tie(module):
        module["cells"]["u2"]["connections"]["A1"] = ["0"]
    with pytest.raises(DesignError, match="pin u2.A1 is tied to constant 0"):
        read_design(garbled_json(chain_json, tmp_path, tie))


def test_inout_port(chain_json, tmp_path):
    def flip(module):
        module["ports"]["u5_a"]["direction"] = "inout"
    with pytest.raises(DesignError, match="port u5_a is inout"):
        read_design(garbled_json(chain_json, tmp_path, flip))


def test_garbled_json(tmp_path):
    path = tmp_path / "bad.json"
    path.write_text('{"modules": {"chain": {"cells": ')
    with pytest.raises(DesignError, match="not a Yosys JSON netlist"):
        read_design(path)
    with pytest.raises(DesignError, match="missing design JSON"):
        read_design(tmp_path / "none.json")


def test_yosys_failure(tmp_path):
    verilog = tmp_path / "broken.v"
    verilog.write_text("module broken (input a;\nendmodule\n")
    with pytest.raises(DesignError, match="yosys failed"):
        write_json(verilog, "broken", tmp_path / "broken.json")


# ==============================================================================
# Stimulus
# ==============================================================================

def test_stimulus():
    stimulus = read_stimulus(STIMULUS)
    assert stimulus.design == CHAIN
    assert (stimulus.input, stimulus.output, stimulus.top) == ("in", "out", "chain")
    assert stimulus.load == pytest.approx(10e-15, rel=1e-12, abs=0)
    assert stimulus.slews == pytest.approx([20e-12, 400e-12], rel=1e-12, abs=0)
    assert stimulus.edges == ["rise", "fall"]
    assert len(stimulus.side) == 13
    assert (stimulus.side["u2_b1"], stimulus.side["u2_a1"]) == (1, 0)


@pytest.mark.parametrize("old, new, message", [
    ("u2_b1   = 1", "u2_b1   = 2", "u2_b1 must be 0 or 1"),
    ("u2_b1   = 1", "u2_b1   = true", "u2_b1 must be 0 or 1"),
    ('edges  = ["rise", "fall"]', 'edges  = ["rise", "down"]', "'down' is neither"),
    ('output = "out"\n', "", "missing or garbled entry"),
    ("load   = 10e-15", "load   = 10e-15 fF", "Expected newline"),
])
def test_garbled_stimulus(tmp_path, old, new, message):
    text = STIMULUS.read_text()
    assert old in text
    path = tmp_path / "chain.toml"
    path.write_text(text.replace(old, new))
    with pytest.raises(DesignError, match=message):
        read_stimulus(path)
