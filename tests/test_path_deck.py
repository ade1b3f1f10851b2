# ------------------------------------------------------------------------------
# test_path_deck.py    ngspice deck and transient of a whole path
# ------------------------------------------------------------------------------

import math
import re
import shutil
from pathlib import Path

import pytest

from navolt import kit
from navolt.devices.netlist import read_cell
from navolt.kit import Header
from navolt.stage import measure
from navolt.timing.design import Design, read_design, read_stimulus, write_json
from navolt.timing.reference import (EXTRACTED, LEAD, PathDeckError, path_deck, run_path,
                                     spice_node)
from navolt.timing.spef import Pin, read_spef

PATH_CASES = Path(__file__).resolve().parent / "cases" / "path"
STIMULUS = read_stimulus(PATH_CASES / "chain.toml")

OUTPUT_PINS = {"X", "Y", "SUM", "COUT"}
COUPLING = 0.5

# sense of each stage's timed arc, in chain order
SENSES = [("u1:A", "u1:X", "positive"), ("u2:B2", "u2:Y", "negative"), ("u3:S", "u3:Y", "positive"),
          ("u4:CIN", "u4:SUM", "negative"), ("u5:B", "u5:Y", "negative"), ("u6:A1_N", "u6:Y", "positive")]


@pytest.fixture(scope="module")
def chain(tmp_path_factory):
    path = write_json(STIMULUS.design, STIMULUS.top, tmp_path_factory.mktemp("chain") / "chain.json")
    return read_design(path)


def direction(design, node):
    if ":" in node:
        return "O" if node.split(":")[1] in OUTPUT_PINS else "I"
    return "I" if node in design.inputs else "O"


def chain_spef(design):
    """A star of resistors on every net of two or more connections, 2 fF at its centre and
    1 fF on every sink, with n4 and n5 coupled at their centres."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "chain"', "*DIVIDER /", "*DELIMITER :",
             "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", ""]
    partner = {"n4": "n5", "n5": "n4"}
    for net in design.nets:
        connections = design.connections(net)
        if len(connections) < 2:
            continue
        sinks = [node for node in connections if (":" in node) == (direction(design, node) == "I")]
        caps = [f"{net}:1 2.0"] + [f"{node} 1.0" for node in sinks]
        if net in partner:
            caps.append(f"{net}:1 {partner[net]}:1 {COUPLING}")
        total = 2.0 + len(sinks) + (COUPLING if net in partner else 0.0)
        lines += [f"*D_NET {net} {total:g}", "*CONN"]
        lines += [f"*{'I' if ':' in node else 'P'} {node} {direction(design, node)}" for node in connections]
        lines += ["*CAP"] + [f"{number} {cap}" for number, cap in enumerate(caps, start=1)]
        lines += ["*RES"] + [f"{number} {node} {net}:1 {100.0 * number:g}"
                             for number, node in enumerate(connections, start=1)]
        lines += ["*END", ""]
    return "\n".join(lines)


def chain_deck(design, header, **changes):
    arguments = dict(design=design, spef=read_spef(chain_spef(design), set(design.nets)), side=STIMULUS.side,
                     header=header, input_port=STIMULUS.input, output_port=STIMULUS.output,
                     slew=STIMULUS.slews[0], edge="rise", load=STIMULUS.load)
    arguments.update(changes)
    return path_deck(**arguments)


def element_lines(text, letter):
    return [line.split() for line in text.splitlines() if re.match(rf"{letter}\d+ ", line)]


# ==============================================================================
# Deck
# ==============================================================================

def test_chain_deck(chain, header):
    cold = Header(values={**header.values, "nom_temperature": -40.0}, source="")
    text, probes = chain_deck(chain, cold)
    lines = text.splitlines()
    assert lines[0] == "navolt path transient"
    assert re.findall(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE) == ["-40"]
    assert f'.lib "{kit.model_library()}" tt' in lines

    # one subcircuit line per instance, terminals in the order of the extracted ports
    calls = [line.split() for line in lines if line.startswith("xu")]
    assert [call[0] for call in calls] == ["xu1", "xu2", "xu3", "xu4", "xu5", "xu6"]
    for call, (name, cell, pins) in zip(calls, chain.instances):
        ports = read_cell(EXTRACTED / f"{cell}.spice", cell).ports
        assert call[-1] == cell
        expected = [port if port not in pins else f"{name}.{port}" for port in ports]
        expected = ["u4_cout" if node == "u4.COUT" else node for node in expected]
        assert call[1:-1] == expected
    assert f'.include "{(EXTRACTED / "sky130_fd_sc_hd__fa_1.spice").resolve()}"' in lines

    # every resistor and capacitor once, the coupling between the two nets' nodes
    spef = read_spef(chain_spef(chain))
    resistors = [(node1, node2, ohms) for net in spef.nets.values() for node1, node2, ohms in net.resistors]
    grounded = [(node, farads) for net in spef.nets.values() for node, farads in net.grounded]
    assert sorted((r[1], r[2], float(r[3])) for r in element_lines(text, "r")) == sorted(
        (spice_node(node1), spice_node(node2), ohms) for node1, node2, ohms in resistors)
    capacitors = element_lines(text, "c")
    assert sorted((c[1], c[2], float(c[3])) for c in capacitors) == sorted(
        [(spice_node(node), "0", farads) for node, farads in grounded] + [("n4.1", "n5.1", COUPLING * 1e-15)])
    # 20 nets of two connections, each with two resistors and two capacitors
    assert len(resistors) == 40 and len(capacitors) == 41

    # held inputs, ramp, load and control
    side = {words[1]: float(words[3]) for words in (line.split() for line in lines if line.startswith("vside"))}
    assert side == {port: value * header.vdd for port, value in STIMULUS.side.items()}
    assert side["u2_b1"] == pytest.approx(1.8, rel=1e-12, abs=0)
    assert re.search(r"^vin in 0 pwl\(0\.000000e\+00 0 1\.000000e-10 0 1\.333333e-10 1\.8\)$", text, re.MULTILINE)
    assert "cload out 0 1.000000e-14" in lines
    control = text[text.index(".control"):]
    assert control.index("tran ") < control.index("write path.raw") < control.index(".endc")
    assert "set num_threads=1" in control
    assert "v(u4.SUM)" in control and "v(u4_cout)" in control
    assert "u2:A1" not in probes and "u6:B2" not in probes
    assert probes[:2] == ["in", "out"] and "u5:Y" in probes


def test_falling_ramp(chain, header):
    text, _ = chain_deck(chain, header, edge="fall", slew=400e-12)
    ramp = 400e-12 / 0.6
    assert f"vin in 0 pwl(0.000000e+00 1.8 1.000000e-10 1.8 {LEAD + ramp:.6e} 0)" in text


def test_missing_netlist(chain, header, tmp_path):
    for path in EXTRACTED.glob("*.spice"):
        if "fa_1" not in path.name:
            shutil.copy(path, tmp_path)
    with pytest.raises(PathDeckError, match="missing extracted netlist of sky130_fd_sc_hd__fa_1"):
        chain_deck(chain, header, netlists=tmp_path)


def test_missing_netlist_in_dict(chain, header):
    netlists = {cell: EXTRACTED / f"{cell}.spice" for _, cell, _ in chain.instances}
    del netlists["sky130_fd_sc_hd__nor3_4"]
    with pytest.raises(PathDeckError, match="sky130_fd_sc_hd__nor3_4"):
        chain_deck(chain, header, netlists=netlists)


@pytest.mark.parametrize("side, message", [
    ({port: value for port, value in STIMULUS.side.items() if port != "u4_b"}, "input u4_b has no side value"),
    ({**STIMULUS.side, "u4_b": 2}, "u4_b must be 0 or 1"),
    ({**STIMULUS.side, "in": 0}, "in is not a held input"),
    ({**STIMULUS.side, "u7_a": 0}, "u7_a is not a held input"),
])
def test_side_inputs(chain, header, side, message):
    with pytest.raises(PathDeckError, match=message):
        chain_deck(chain, header, side=side)


def test_net_missing_from_spef(chain, header):
    spef = read_spef(chain_spef(chain))
    del spef.nets["n3"]
    with pytest.raises(PathDeckError, match="net n3 of 2 connections is not in the SPEF"):
        chain_deck(chain, header, spef=spef)


def test_pin_missing_from_spef(chain, header):
    spef = read_spef(chain_spef(chain))
    spef.nets["n1"].pins = [pin for pin in spef.nets["n1"].pins if pin.node != "u2:B2"]
    with pytest.raises(PathDeckError, match="u2:B2 is on net n1 in the design, but not in its SPEF"):
        chain_deck(chain, header, spef=spef)


def test_pin_missing_from_design(chain, header):
    spef = read_spef(chain_spef(chain))
    spef.nets["n1"].pins.append(Pin("u7:A", "I", "I"))
    with pytest.raises(PathDeckError, match="SPEF net n1 connects u7:A, which the design does not"):
        chain_deck(chain, header, spef=spef)


def test_pin_apart_from_driver(chain, header):
    spef = read_spef(chain_spef(chain))
    spef.nets["n4"].resistors.pop()
    with pytest.raises(PathDeckError, match="net n4: u5:B not joined to its driver u4:SUM"):
        chain_deck(chain, header, spef=spef)


def test_coupling_values_disagree(chain, header):
    text = chain_spef(chain)
    old = f"3 n5:1 n4:1 {COUPLING}"
    assert old in text
    text = text.replace(old, "3 n5:1 n4:1 0.6").replace("*D_NET n5 3.5", "*D_NET n5 3.6")
    with pytest.raises(PathDeckError, match="coupling between n4:1 and n5:1 differs"):
        chain_deck(chain, header, spef=read_spef(text))


def test_folded_names(header):
    design = Design(name="pair", instances=[], inputs=["in", "IN.1"], outputs=["out"], nets=["in", "IN.1"],
                    ports={"in": "in", "IN.1": "IN.1", "out": "in"})
    spef = read_spef(chain_spef(design))
    assert "in:1" in spef.nets["in"].nodes()
    with pytest.raises(PathDeckError, match="share the ngspice name in.1"):
        path_deck(design, spef, {"IN.1": 0}, header, "in", "out", 20e-12, "rise", 0.0)


# ==============================================================================
# Transients
# ==============================================================================

WIRE = """*SPEF "IEEE 1481-1998"
*DESIGN "wire1"
*T_UNIT 1 PS
*C_UNIT 1 FF
*R_UNIT 1 KOHM
*D_NET in 105
*CONN
*P in I
*P out O
*CAP
1 in 5
2 out 100
*RES
1 in out 1
*END
"""


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_wire_transient(header, tmp_path, edge):
    """One RC, 1 kohm into 100 fF and the 10 fF load, after a ramp of duration T. Past the ramp
    the output is 1 - (tau / T) (exp(T / tau) - 1) exp(-t / tau) of the swing, t from the ramp's
    start, so the 50 % time is tau ln(2 (tau / T) (exp(T / tau) - 1)), and the 20 % and 80 %
    crossings, both after the ramp here, lie tau ln 4 apart."""
    design = Design(name="wire1", instances=[], inputs=["in"], outputs=["out"], nets=["in"],
                    ports={"in": "in", "out": "in"})
    waves = run_path(design, read_spef(WIRE), {}, header, "in", "out", 20e-12, edge, 10e-15, tmp_path)
    assert set(waves) == {"in", "out"}

    tau = 1e3 * 110e-15
    ramp = header.ramp_time(20e-12, edge)
    assert 1.0 - (tau / ramp) * (1.0 - math.exp(-ramp / tau)) < 0.2
    arrival = LEAD + tau * math.log(2.0 * (tau / ramp) * (math.exp(ramp / tau) - 1.0))
    times, volts = waves["out"]
    assert measure.crossing(times, volts, 0.5 * header.vdd, edge) == pytest.approx(arrival, rel=0, abs=0.05e-12)
    assert measure.slew(times, volts, header, edge, header.vdd) == pytest.approx(tau * math.log(4.0), rel=0,
                                                                                  abs=0.05e-12)
    assert volts[0] == pytest.approx(0.0 if edge == "rise" else header.vdd, rel=0, abs=1e-6)


def test_chain_transient(chain, header, tmp_path):
    """Every stage switches once, each in the sense of its timed arc."""
    spef = read_spef(chain_spef(chain), set(chain.nets))
    waves = run_path(chain, spef, STIMULUS.side, header, "in", "out", 20e-12, "rise", STIMULUS.load, tmp_path)
    edge = "rise"
    previous = measure.crossing(*waves["in"], 0.5 * header.vdd, "rise")
    for pin, output, sense in SENSES:
        assert [mark[1] for mark in measure.crossings(*waves[pin], 0.5 * header.vdd)] == [edge]
        edge = edge if sense == "positive" else {"rise": "fall", "fall": "rise"}[edge]
        marks = measure.crossings(*waves[output], 0.5 * header.vdd)
        assert [mark[1] for mark in marks] == [edge], output
        assert marks[0][0] > previous
        previous = marks[0][0]
    assert edge == "fall"
    assert waves["out"][1][-1] == pytest.approx(0.0, rel=0, abs=0.01)
