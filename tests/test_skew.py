# ------------------------------------------------------------------------------
# test_skew.py    skew cases, measure, gate and library delays of a221oi_1
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from navolt.devices.netlist import read_cell
from navolt.timing import skew
from navolt.timing.skew import Family, Figure, SkewError

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__a221oi_1.spice"
INPUTS = ["A1", "A2", "B1", "B2", "C1"]


def family(name):
    inputs, edge, held, decides = skew.FAMILIES[name]
    return Family(name, inputs, edge, held, decides)


# ==============================================================================
# Cases
# ==============================================================================

def test_generator_gives_the_committed_cases():
    assert skew.CASES.read_text() == skew.case_text() + "\n"


def test_committed_cases():
    curves = skew.read_cases()
    assert len(curves) == 16
    assert sum(len(curve.skews) for curve in curves) == 272
    assert {curve.family.name for curve in curves} == {"series", "both", "either", "stacks"}
    for curve in curves:
        assert curve.skews[0] == pytest.approx(-200e-12, rel=1e-9, abs=0)
        assert curve.skews[-1] == pytest.approx(200e-12, rel=1e-9, abs=0)
        assert np.diff(curve.skews) == pytest.approx(np.full(16, 25e-12), rel=1e-9, abs=0)
        assert 0.0 in curve.skews


def test_missing_cases_fail(tmp_path):
    with pytest.raises(SkewError, match="missing skew cases"):
        skew.read_cases(tmp_path / "none.toml")


@pytest.mark.parametrize("old, new, message", [
    ('decides = "later"', 'decides = "last"', "later or earlier"),
    ("held    = { B1 = 0, B2 = 0, C1 = 0 }", "held    = { B1 = 2, B2 = 0, C1 = 0 }", "neither 0 nor 1"),
    ('family = "stacks"', 'family = "ladder"', "unknown family ladder"),
    ("slew   = 5e-11", "slew   = -5e-11", "positive slew"),
    ("skews  = [-2e-10, -1.75e-10", "skews  = [-1.75e-10, -2e-10", "rising skews"),
    ('edge    = "rise"', 'edge    = up', "Invalid value"),
    ("slew   = 5e-11", "slew   = nan", "positive slew"),
    ("load   = 5e-15", "load   = inf", "positive slew"),
    ("held    = { B1 = 0, B2 = 0, C1 = 0 }", "held    = { B1 = false, B2 = 0, C1 = 0 }", "neither 0 nor 1"),
    ("held    = { B1 = 0, B2 = 0, C1 = 0 }", "held    = { A1 = 1, B1 = 0, B2 = 0, C1 = 0 }",
     "both switches and holds"),
    ("skews  = [-2e-10, -1.75e-10", "skews  = [-9e-10, -1.75e-10", "past the skew span"),
])
def test_garbled_cases_fail(tmp_path, old, new, message):
    text = skew.CASES.read_text()
    assert old in text
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(SkewError, match=message):
        skew.read_cases(path)


def test_ramps_place_each_skew(header):
    curve = skew.read_cases()[0]
    rows = skew.ramps(curve, header)
    vdd = header.vdd
    for member, value in enumerate(curve.skews):
        crossings = [skew.measure.crossing(rows[pin][0][member], rows[pin][1][member], 0.5 * vdd, "rise")
                     for pin in curve.family.inputs]
        assert crossings[1] - crossings[0] == pytest.approx(value, rel=0, abs=1e-18)
        assert min(rows[pin][0][member][1] for pin in curve.family.inputs) >= skew.LEAD - 1e-18
    slews = [skew.measure.slew(rows["A1"][0][0], rows["A1"][1][0], header, "rise", vdd)]
    assert slews[0] == pytest.approx(curve.slew, rel=1e-9, abs=0)


# ==============================================================================
# Measure
# ==============================================================================

@pytest.mark.parametrize("crossings", [{"A1": 10e-12, "A2": 30e-12}, {"A2": 30e-12, "A1": 10e-12}])
def test_deciding_input_in_either_order(crossings):
    assert skew.deciding(crossings, "later") == ("A2", 30e-12)
    assert skew.deciding(crossings, "earlier") == ("A1", 10e-12)
    swapped = {"A1": 30e-12, "A2": 10e-12}
    assert skew.deciding(swapped, "later") == ("A1", 30e-12)
    assert skew.deciding(swapped, "earlier") == ("A2", 10e-12)


def test_deciding_input_needs_two_crossings_and_a_rule():
    with pytest.raises(SkewError, match="two inputs"):
        skew.deciding({"A1": 1e-12}, "later")
    with pytest.raises(SkewError, match="not 'last'"):
        skew.deciding({"A1": 1e-12, "A2": 2e-12}, "last")


def ramp(start, duration, vdd, rising=True):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return np.array([0.0, start, start + duration, 2e-9]), np.array([low, low, high, high])


def test_point_figures_from_hand_ramps(header):
    vdd = header.vdd
    inputs = {"A1": ramp(100e-12, 50e-12, vdd), "A2": ramp(160e-12, 50e-12, vdd)}
    output = ramp(200e-12, 100e-12, vdd, rising=False)
    pin, delay, slew = skew.point_figures(inputs, output, family("series"), header, vdd)
    assert pin == "A2"
    assert delay == pytest.approx(250e-12 - 185e-12, rel=1e-9, abs=0)
    assert slew == pytest.approx(60e-12, rel=1e-9, abs=0)
    pin, delay, _ = skew.point_figures(inputs, output, family("stacks"), header, vdd)
    assert (pin, delay) == ("A1", pytest.approx(250e-12 - 125e-12, rel=1e-9, abs=0))


def test_output_that_never_crosses_fails_by_name(header):
    vdd = header.vdd
    inputs = {"A1": ramp(100e-12, 50e-12, vdd), "A2": ramp(160e-12, 50e-12, vdd)}
    output = (np.array([0.0, 1e-9]), np.array([vdd, 0.7 * vdd]))
    with pytest.raises(SkewError, match="Y never completes its edge"):
        skew.point_figures(inputs, output, family("series"), header, vdd)


def test_two_inputs_that_leave_the_output_static_fail(header, models):
    cell = read_cell(NETLIST, "sky130_fd_sc_hd__a221oi_1")
    static = Family("static", ("A1", "A2"), "rise", {"B1": 0, "B2": 0, "C1": 1}, "later")
    with pytest.raises(SkewError, match="leave it static"):
        skew.output_edge(cell, models, header, static, skew.Options())
    assert skew.output_edge(cell, models, header, family("series"), skew.Options()) == "fall"
    assert skew.output_edge(cell, models, header, family("both"), skew.Options()) == "rise"


# ==============================================================================
# Gate
# ==============================================================================

@pytest.mark.parametrize("value, reference, passed", [
    (105.01, 100.0, False), (104.99, 100.0, True), (94.99, 100.0, False),
    (12.01, 10.0, False), (11.99, 10.0, True), (7.99, 10.0, False),
])
def test_bound_edges(value, reference, passed):
    assert Figure("series", 0.0, "delay", value * 1e-12, reference * 1e-12).passed is passed


def test_worst_in_either_order():
    small = Figure("a", 0.0, "delay", 101e-12, 100e-12)
    large = Figure("b", 25e-12, "slew", 9e-12, 10e-12)
    assert skew.worst([small, large]) is large
    assert skew.worst([large, small]) is large
    with pytest.raises(SkewError, match="no skew point"):
        skew.worst([])


def test_point_checks_fail_on_another_deciding_input_or_a_bad_time():
    curve = skew.Curve(family("series"), 50e-12, 5e-15, (-25e-12, 0.0, 25e-12))
    ours = [("A1", 80e-12, 70e-12), ("A2", 90e-12, 71e-12), ("A2", 85e-12, 70e-12)]
    assert len(skew.point_checks(curve, ours, ours)) == 6
    theirs = [("A2", 80e-12, 70e-12)] + ours[1:]
    with pytest.raises(SkewError, match="navolt measures from A1, ngspice from A2"):
        skew.point_checks(curve, ours, theirs)
    with pytest.raises(SkewError, match="not a positive time"):
        skew.point_checks(curve, ours, [("A1", -1e-12, 70e-12)] + ours[1:])
    with pytest.raises(SkewError, match="points for 3 skews"):
        skew.point_checks(curve, ours[:2], ours)


# ==============================================================================
# Library delay
# ==============================================================================

SLEWS = np.array([1.0, 2.0, 4.0])
LOADS = np.array([10.0, 20.0, 50.0, 100.0])
# every corner differs: value = 3 slew + 0.5 load + 0.1 slew load
VALUES = 3.0 * SLEWS[:, None] + 0.5 * LOADS[None, :] + 0.1 * SLEWS[:, None] * LOADS[None, :]


def bilinear_hand(slew, load, row, column):
    s0, s1, l0, l1 = SLEWS[row], SLEWS[row + 1], LOADS[column], LOADS[column + 1]
    a, b = (slew - s0) / (s1 - s0), (load - l0) / (l1 - l0)
    return ((1 - a) * (1 - b) * VALUES[row, column] + (1 - a) * b * VALUES[row, column + 1]
            + a * (1 - b) * VALUES[row + 1, column] + a * b * VALUES[row + 1, column + 1])


@pytest.mark.parametrize("slew, load, row, column", [
    (1.5, 15.0, 0, 0), (3.0, 75.0, 1, 2), (3.9, 99.0, 1, 2), (1.2, 60.0, 0, 2), (2.0, 20.0, 1, 1),
    (4.0, 100.0, 1, 2),
])
def test_table_value_off_the_grid_in_both_axes(slew, load, row, column):
    assert skew.table_value(VALUES, SLEWS, LOADS, slew, load) == pytest.approx(
        bilinear_hand(slew, load, row, column), rel=1e-12, abs=0)


def test_table_value_on_the_grid_and_its_corners():
    assert skew.table_value(VALUES, SLEWS, LOADS, 2.0, 50.0) == pytest.approx(VALUES[1, 2], rel=1e-12, abs=0)
    assert skew.table_value(VALUES, SLEWS, LOADS, 1.0, 10.0) == pytest.approx(VALUES[0, 0], rel=1e-12, abs=0)
    # 3 s + 0.5 l + 0.1 s l at (3, 75) is 9 + 37.5 + 22.5, and bilinear is exact for it
    assert skew.table_value(VALUES, SLEWS, LOADS, 3.0, 75.0) == pytest.approx(69.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew, load, message", [(0.9, 20.0, "slew 0.9"), (2.0, 101.0, "load 101")])
def test_table_value_outside_fails(slew, load, message):
    with pytest.raises(SkewError, match=message):
        skew.table_value(VALUES, SLEWS, LOADS, slew, load)


def test_table_value_of_a_garbled_table_fails():
    with pytest.raises(SkewError, match="does not fill"):
        skew.table_value(VALUES[:, :3], SLEWS, LOADS, 2.0, 20.0)


@pytest.mark.parametrize("name, pin, when", [
    ("series", "A1", "A2&!B1&!B2&!C1"), ("series", "A2", "A1&!B1&!B2&!C1"),
    ("both", "A1", "A2&!B1&B2&!C1"), ("both", "B1", "!A1&A2&B2&!C1"),
    ("either", "A1", "A2&!B1&B2&!C1"), ("either", "B1", "!A1&A2&B2&!C1"),
    ("stacks", "C1", "!A1&A2&!B1&!B2"), ("stacks", "A1", "A2&!B1&!B2&!C1"),
])
def test_single_input_vector(name, pin, when):
    chosen = family(name)
    assert skew.single_when(INPUTS, pin, chosen, chosen.decides) == when


def test_multiple_input_effect_picks_the_largest_either_sign():
    curve = skew.Curve(family("either"), 50e-12, 5e-15, (-25e-12, 0.0, 25e-12))
    singles = {"A1": 80e-12, "B1": 82e-12}
    points = [("B1", 70e-12, 0.0), ("A1", 50e-12, 0.0), ("A1", 88e-12, 0.0)]
    largest, at, pin = skew.multiple_input_effect(curve, points, singles)
    assert (largest, at, pin) == (pytest.approx(-30e-12, rel=1e-9, abs=0), 0.0, "A1")
    points = [("B1", 70e-12, 0.0), ("A1", 75e-12, 0.0), ("A1", 95e-12, 0.0)]
    assert skew.multiple_input_effect(curve, points, singles)[1] == 25e-12


def test_single_delays_read_each_arc_and_fail_on_a_missing_one():
    from navolt.library.compare import Table
    from navolt.timing.opensta import Units

    curve = skew.Curve(family("series"), 1.5e-9, 30e-15, (0.0,))
    units = Units(time=1e-9, capacitance=1e-12)
    tables = {("cell", "Y", "A1", "A2&!B1&!B2&!C1", "cell_fall"): Table(VALUES, (SLEWS, LOADS / 1000.0)),
              ("cell", "Y", "A2", "A1&!B1&!B2&!C1", "cell_fall"): Table(2.0 * VALUES, (SLEWS, LOADS / 1000.0))}
    found = skew.single_delays(tables, units, "cell", INPUTS, curve, "fall")
    assert found["A1"] == pytest.approx(bilinear_hand(1.5, 30.0, 0, 1) * 1e-9, rel=1e-12, abs=0)
    assert found["A2"] == pytest.approx(2.0 * found["A1"], rel=1e-12, abs=0)
    with pytest.raises(SkewError, match="no cell_rise of cell A1 to Y when A2&!B1&!B2&!C1"):
        skew.single_delays(tables, units, "cell", INPUTS, curve, "rise")


def test_zero_skew_stands_beside_the_arc_that_decides():
    singles = {"C1": 40e-12, "A1": 90e-12}
    stacks = skew.Curve(family("stacks"), 50e-12, 5e-15, (-25e-12, 0.0, 25e-12))
    assert skew.alone(stacks, "A1", 0.0, singles) == "C1"
    assert skew.alone(stacks, "A1", -25e-12, singles) == "A1"
    series = skew.Curve(family("series"), 50e-12, 5e-15, (0.0,))
    assert skew.alone(series, "A1", 0.0, {"A1": 85e-12, "A2": 88e-12}) == "A2"
    assert skew.alone(series, "A1", 0.0, {"A1": 88e-12, "A2": 85e-12}) == "A1"


def test_deciding_input_at_equal_crossings_is_one_of_them_by_name():
    crossings = {"B1": 10e-12, "A1": 10e-12}
    assert skew.deciding(crossings, "earlier") == ("A1", 10e-12)
    assert skew.deciding(crossings, "later") == ("B1", 10e-12)


def test_point_figures_of_falling_inputs(header):
    vdd = header.vdd
    inputs = {"A1": ramp(100e-12, 50e-12, vdd, rising=False), "B1": ramp(40e-12, 50e-12, vdd, rising=False)}
    output = ramp(200e-12, 100e-12, vdd)
    pin, delay, slew = skew.point_figures(inputs, output, family("both"), header, vdd)
    assert (pin, delay) == ("A1", pytest.approx(250e-12 - 125e-12, rel=1e-9, abs=0))
    assert slew == pytest.approx(60e-12, rel=1e-9, abs=0)


def test_tied_curve_is_the_fastest_lightest_either_curve_in_any_order():
    curves = [skew.Curve(family("either"), slew, load, (0.0,)) for slew, load in
              ((400e-12, 5e-15), (50e-12, 40e-15), (50e-12, 5e-15))]
    others = [skew.Curve(family("stacks"), 10e-12, 1e-15, (0.0,))]
    for order in (curves, curves[::-1]):
        chosen = skew.tied_curve(others + order)
        assert (chosen.slew, chosen.load) == (50e-12, 5e-15)
    with pytest.raises(SkewError, match="no curve of the either family"):
        skew.tied_curve(others)


def test_largest_effect_either_sign_in_any_order():
    effects = [("a", (-30e-12, 0.0, "A1")), ("b", (20e-12, 25e-12, "B1")), ("c", (29e-12, 0.0, "C1"))]
    assert skew.largest_effect(effects)[0] == "a"
    assert skew.largest_effect(effects[::-1])[0] == "a"
    with pytest.raises(SkewError, match="no curve"):
        skew.largest_effect([])


def test_multiple_input_effect_tie_takes_the_earlier_skew():
    curve = skew.Curve(family("series"), 50e-12, 5e-15, (-25e-12, 25e-12))
    singles = {"A1": 80e-12, "A2": 80e-12}
    points = [("A1", 90e-12, 0.0), ("A2", 90e-12, 0.0)]
    assert skew.multiple_input_effect(curve, points, singles)[1] == -25e-12
    assert skew.multiple_input_effect(curve, points[::-1], singles)[1] == -25e-12


def test_a_point_that_fails_names_its_curve_skew_and_timer(header):
    curve = skew.Curve(family("series"), 50e-12, 5e-15, (25e-12,))
    vdd = header.vdd
    flat = (np.array([0.0, 1e-9]), np.array([vdd, vdd]))
    inputs = {"A1": ramp(100e-12, 50e-12, vdd), "A2": ramp(160e-12, 50e-12, vdd)}
    with pytest.raises(SkewError, match="series 50 ps 5 fF at 25 ps in ngspice: Y never completes"):
        skew.named(curve, 25e-12, "ngspice", skew.point_figures, inputs, flat, curve.family, header, vdd)
