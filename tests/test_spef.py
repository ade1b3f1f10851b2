# ------------------------------------------------------------------------------
# test_spef.py    SPEF reader and Elmore delays
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from navolt.timing.spef import Net, Pin, SpefError, elmore, read_spef

CASES = Path(__file__).resolve().parent / "cases" / "spef"
TWO_NETS = CASES / "two_nets.spef"
SCALED = CASES / "two_nets_scaled.spef"

FEMTO = 1e-15
PICO = 1e-12


def garbled(old, new, count=1):
    text = TWO_NETS.read_text()
    assert text.count(old) == count, old
    return text.replace(old, new)


# ==============================================================================
# Reading
# ==============================================================================

@pytest.mark.parametrize("path", [TWO_NETS, SCALED], ids=["ps_ff_ohm", "ns_pf_kohm"])
def test_two_nets(path):
    spef = read_spef(path)
    assert spef.design == "pair"
    assert sorted(spef.nets) == ["n1", "n2"]
    assert spef.ports == {"out": "O"}
    assert spef.cap_unit in (FEMTO, PICO)

    first = spef.nets["n1"]
    assert first.total == pytest.approx(13.5 * FEMTO, rel=1e-12, abs=0)
    assert first.capacitance() == pytest.approx(13.5 * FEMTO, rel=1e-12, abs=0)
    assert [pin.node for pin in first.pins] == ["u1:X", "u2:A", "u3[0]:A"]
    assert first.driver == Pin("u1:X", "I", "O")
    assert [pin.node for pin in first.sinks] == ["u2:A", "u3[0]:A"]
    assert first.nodes() == ["u1:X", "u2:A", "u3[0]:A", "n1:1", "n1:2"]
    grounded = dict(first.grounded)
    assert grounded["n1:2"] == pytest.approx(6 * FEMTO, rel=1e-12, abs=0)
    assert grounded["u3[0]:A"] == pytest.approx(2 * FEMTO, rel=1e-12, abs=0)
    (own, other, value), = first.coupled
    assert (own, other) == ("n1:2", "n2:1")
    assert value == pytest.approx(0.5 * FEMTO, rel=1e-12, abs=0)
    resistors = {(node1, node2): ohms for node1, node2, ohms in first.resistors}
    assert resistors[("n1:1", "n1:2")] == pytest.approx(120.0, rel=1e-12, abs=0)
    assert resistors[("n1:1", "u3[0]:A")] == pytest.approx(80.0, rel=1e-12, abs=0)

    second = spef.nets["n2"]
    assert second.driver.node == "u2:Y"
    assert second.sinks == [Pin("out", "P", "O")]
    assert second.coupled[0][:2] == ("n2:1", "n1:2")
    assert second.capacitance() == pytest.approx(6 * FEMTO, rel=1e-12, abs=0)


def test_units_agree():
    small, large = read_spef(TWO_NETS), read_spef(SCALED)
    assert (small.time_unit, large.time_unit) == (1e-12, 1e-9)
    assert (small.cap_unit, large.cap_unit) == (FEMTO, PICO)
    assert (small.res_unit, large.res_unit) == (1.0, 1e3)
    for name, net in small.nets.items():
        twin = large.nets[name]
        assert twin.pins == net.pins
        for mine, theirs in [(net.grounded, twin.grounded), (net.coupled, twin.coupled),
                             (net.resistors, twin.resistors)]:
            assert [row[:-1] for row in mine] == [row[:-1] for row in theirs]
            assert [row[-1] for row in theirs] == pytest.approx([row[-1] for row in mine], rel=1e-12, abs=0)


def test_text_and_design_nets():
    spef = read_spef(TWO_NETS.read_text(), nets={"n1", "n2", "in"})
    assert sorted(spef.nets) == ["n1", "n2"]


def test_escaped_names():
    spef = read_spef(garbled("*3 u1\n", "*3 top\\/u\\:1\n"))
    assert spef.nets["n1"].driver.node == "top/u:1:X"


# ==============================================================================
# Failures
# ==============================================================================

def failure(text, nets=None):
    with pytest.raises(SpefError) as caught:
        read_spef(text, nets)
    return str(caught.value)


def test_unparsed_line():
    message = failure(garbled("3 *4:A 1.0\n", "3 *4:A 1.0\nthree nodes here\n"))
    assert ":40: line not understood: three nodes here" in message


@pytest.mark.parametrize("old, new", [
    ("*T_UNIT 1 PS", "*T_UNIT 1 MIN"),
    ("*C_UNIT 1 FF", "*C_UNIT 1 ZF"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MILLIOHM"),
])
def test_unknown_unit(old, new):
    message = failure(garbled(old, new))
    assert "unknown unit" in message and new in message


@pytest.mark.parametrize("old, new, node", [
    ("1 *1:1 4.0", "1 *1:9 4.0", "n1:9"),
    ("2 *2:1 *6 25.0", "2 *2:1 *3:A 25.0", "u1:A"),
    ("2 *6 2.5", "2 *2:5 2.5", "n2:5"),
    ("3 *2:1 *1:2 0.5", "3 *2:1 *1:7 0.5", "n1:7"),
    ("3 *4:A 1.0", "3 *4:Z 1.0", "u2:Z"),
])
def test_dangling_node(old, new, node):
    message = failure(garbled(old, new))
    assert node in message and new in message


def test_coupling_within_one_net():
    message = failure(garbled("4 *1:2 *2:1 0.5", "4 *1:2 *1:1 0.5"))
    assert "both ends in net n1" in message


def test_net_not_in_design():
    message = failure(TWO_NETS.read_text(), nets={"n1", "in"})
    assert "net n2 is not in the design" in message and ":49:" in message


def test_unmapped_name():
    message = failure(garbled("*I *4:Y O", "*I *9:Y O"))
    assert "*9 is not in the name map" in message


# the capacitors of n1 sum to 13.5 fF, so 13.37 is 0.97 % off and 13.36 is 1.05 % off
@pytest.mark.parametrize("total", ["13.36", "13.64", "1.35", "0"])
def test_total_disagrees(total):
    message = failure(garbled("*D_NET *1 13.5", f"*D_NET *1 {total}"))
    assert "disagrees with its D_NET total" in message and f"*D_NET *1 {total}" in message


@pytest.mark.parametrize("total", ["13.37", "13.63"])
def test_total_within_share(total):
    spef = read_spef(garbled("*D_NET *1 13.5", f"*D_NET *1 {total}"))
    assert spef.nets["n1"].total == pytest.approx(float(total) * FEMTO, rel=1e-12, abs=0)


def test_missing_end():
    text = TWO_NETS.read_text().rstrip()
    assert text.endswith("*END")
    message = failure(text[: -len("*END")])
    assert "net n2 has no *END" in message and ":49: " in message


def test_end_of_one_net_missing():
    message = failure(garbled("*END\n\n*D_NET *2", "\n*D_NET *2"))
    assert "line not understood: *D_NET *2 6.0" in message


@pytest.mark.parametrize("line", ['*DESIGN "pair"\n', "*T_UNIT 1 PS\n", "*C_UNIT 1 FF\n", "*R_UNIT 1 OHM\n"])
def test_missing_header(line):
    message = failure(garbled(line, ""))
    assert f"header's {line.split()[0]} line" in message


def test_header_without_nets():
    message = failure('*SPEF "IEEE 1481-1998"\n*T_UNIT 1 PS\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n')
    assert "header has no *DESIGN line" in message


def test_missing_file(tmp_path):
    message = failure(tmp_path / "none.spef")
    assert "missing SPEF file" in message


@pytest.mark.parametrize("old, new", [
    ("*I *5:A I *L 1.5", "*I *5:A X *L 1.5"),
    ("*I *5:A I *L 1.5", "*I *5:A I *L"),
    ("*I *5:A I *L 1.5", "*I *5:A I *Q 1.5"),
    ("5 *5:A 2.0", "5 *5:A 2.0f"),
    ("5 *5:A 2.0", "5 *5:A -2.0"),
    ("4 *1:1 *5:A 80.0", "4 *1:1 *5:A 80.0 1.0"),
])
def test_garbled_fields(old, new):
    message = failure(garbled(old, new))
    assert new in message


# ==============================================================================
# Drivers
# ==============================================================================

def test_two_drivers():
    net = read_spef(garbled("*I *5:A I *L 1.5", "*I *5:A O *L 1.5")).nets["n1"]
    with pytest.raises(SpefError, match="exactly one driver, it has 2"):
        net.driver


def test_no_driver():
    net = read_spef(garbled("*I *4:Y O", "*I *4:Y I")).nets["n2"]
    with pytest.raises(SpefError, match="exactly one driver, it has 0"):
        net.sinks


def test_input_port_drives():
    net = read_spef(garbled("*I *4:Y O\n*P *6 O", "*I *4:Y I\n*P *6 I")).nets["n2"]
    assert net.driver == Pin("out", "P", "I")
    assert net.sinks == [Pin("u2:Y", "I", "I")]


# ==============================================================================
# Elmore delay
# ==============================================================================

def ladder():
    """R1 = 100, C1 = 10 fF, R2 = 200, C2 = 20 fF, R3 = 300, C3 = 30 fF."""
    return Net(
        name="w", total=60 * FEMTO,
        pins=[Pin("a:Y", "I", "O"), Pin("b:A", "I", "I")],
        grounded=[("w:1", 10 * FEMTO), ("w:2", 20 * FEMTO), ("b:A", 30 * FEMTO)],
        coupled=[],
        resistors=[("a:Y", "w:1", 100.0), ("w:1", "w:2", 200.0), ("w:2", "b:A", 300.0)],
    )


def test_ladder():
    net = ladder()

    # 100 * 60f, then + 200 * 50f, then + 300 * 30f
    assert elmore(net, "a:Y", "w:1") == pytest.approx(6.0 * PICO, rel=1e-12, abs=0)
    assert elmore(net, "a:Y", "w:2") == pytest.approx(16.0 * PICO, rel=1e-12, abs=0)
    assert elmore(net, "a:Y", "b:A") == pytest.approx(25.0 * PICO, rel=1e-12, abs=0)


def test_two_segments():
    net = ladder()
    net.grounded = net.grounded[:2]
    net.resistors = net.resistors[:2]
    net.pins = [Pin("a:Y", "I", "O"), Pin("w:2", "I", "I")]

    # 100 * 30f + 200 * 20f
    assert elmore(net, "a:Y", "w:2") == pytest.approx(7.0 * PICO, rel=1e-12, abs=0)


def test_ladder_extra_cap():
    net = ladder()

    # 5 fF at b:A adds (100 + 200 + 300) * 5f, and 4 fF at w:1 adds 100 * 4f
    assert elmore(net, "a:Y", "b:A", {"b:A": 5 * FEMTO}) == pytest.approx(28.0 * PICO, rel=1e-12, abs=0)
    assert elmore(net, "a:Y", "b:A", {"w:1": 4 * FEMTO}) == pytest.approx(25.4 * PICO, rel=1e-12, abs=0)


def test_coupled_cap_grounded():
    net = ladder()
    net.coupled = [("w:2", "v:1", 10 * FEMTO)]

    # (100 + 200) * 10f more
    assert elmore(net, "a:Y", "b:A") == pytest.approx(28.0 * PICO, rel=1e-12, abs=0)


def test_branch():
    net = read_spef(TWO_NETS).nets["n1"]

    # n1:1 4f, n1:2 6.5f with its coupling, u2:A 1f, u3[0]:A 2f
    near = 50 * 13.5
    assert elmore(net, "u1:X", "u2:A") == pytest.approx((near + 120 * 7.5 + 30 * 1) * FEMTO, rel=1e-12, abs=0)
    assert elmore(net, "u1:X", "u3[0]:A") == pytest.approx((near + 80 * 2) * FEMTO, rel=1e-12, abs=0)

    # 2.4 fF at u2:A and 1.5 fF at u3[0]:A
    pins = {"u2:A": 2.4 * FEMTO, "u3[0]:A": 1.5 * FEMTO}
    assert elmore(net, "u1:X", "u2:A", pins) == pytest.approx(2.160 * PICO, rel=1e-12, abs=0)
    assert elmore(net, "u1:X", "u3[0]:A", pins) == pytest.approx((near + 50 * 3.9 + 80 * 3.5) * FEMTO,
                                                                 rel=1e-12, abs=0)


def test_elmore_loop():
    net = ladder()
    net.resistors.append(("a:Y", "w:2", 50.0))
    with pytest.raises(SpefError, match="loop"):
        elmore(net, "a:Y", "b:A")


def test_elmore_parallel_resistors():
    net = ladder()
    net.resistors.append(("w:1", "w:2", 200.0))
    with pytest.raises(SpefError, match="loop"):
        elmore(net, "a:Y", "b:A")


def test_elmore_unreached_sink():
    net = ladder()
    net.resistors.pop()
    with pytest.raises(SpefError, match="no resistor path from a:Y to b:A"):
        elmore(net, "a:Y", "b:A")


def test_elmore_node_without_path():
    net = ladder()
    net.grounded.append(("w:7", 1 * FEMTO))
    with pytest.raises(SpefError, match="no resistor path from a:Y to w:7"):
        elmore(net, "a:Y", "b:A")


@pytest.mark.parametrize("source, sink, extra", [
    ("a:Z", "b:A", None),
    ("a:Y", "c:A", None),
    ("a:Y", "b:A", {"c:A": 1 * FEMTO}),
])
def test_elmore_unknown_node(source, sink, extra):
    with pytest.raises(SpefError, match="has no node"):
        elmore(ladder(), source, sink, extra)
