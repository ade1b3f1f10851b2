# ------------------------------------------------------------------------------
# test_command.py    navolt solve against direct solves and bad input
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from navolt import cli, kit
from navolt.devices.netlist import read_cell
from navolt.stage import measure
from navolt.stage.command import (CommandError, InputEdge, Request, cause_of, edge_rows, number, read_pwl,
                                  read_request, solve_request, table_text)
from navolt.stage.network import GROUND, OVERSHOOT, Element, Pwl, Stage
from navolt.stage.reference import run_stage
from navolt.stage.solver import Options, SolveError, Watch, solve

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
PS = 1e-12
VDD = 1.8

# inv_1 pulse: up from 0 to 100 ps, down from 300 to 400 ps
PULSE = "A=0 0 100p 1.8 300p 1.8 400p 0"

# fa_1 with B high and CIN low, so that COUT follows A and SUM is its inverse
FULL_ADDER = ["A=0 0 10p 1.8 150p 1.8 160p 0", "B=1.8", "CIN=0"]

# inv_1 input with a shoulder at 1.4 V, whose 80 % crossing comes 476 ps before its fall
SHOULDER = "A=0 0 10p 1.8 20p 1.8 25p 1.4 500p 1.4 510p 0"


@pytest.fixture
def run(header, models, monkeypatch, capsys):
    monkeypatch.setattr(kit, "read_header", lambda path=None: header)
    monkeypatch.setattr(cli, "load_device_models", lambda header: models)

    def call(*argv):
        code = cli.main(["solve", *argv])
        captured = capsys.readouterr()
        return code, captured.out, captured.err

    return call


def table_rows(text):
    lines = text.strip().splitlines()
    assert lines[0].split()[:2] == ["output", "edge"] and lines[0].split()[-1] == "note"

    def value(word):
        return None if word == "-" else float(word)

    rows = []
    for line in lines[1:]:
        words = line.split()
        assert len(words) == 9, line
        rows.append({"output": words[0], "edge": words[1], "at": float(words[2]), "from": value(words[3]),
                     "to": value(words[4]), "slew": value(words[5]), "delay": value(words[6]),
                     "input": words[7], "note": words[8]})
    return rows


class Waves:
    """Solver result stand-in with given waveforms and a logic function for the DC levels of Y."""

    def __init__(self, times, logic=None, **nodes):
        self.times = np.asarray(times, dtype=float) * PS
        self.logic = logic
        self.nodes = {name: np.array([values], dtype=float) for name, values in nodes.items()}

    def node(self, name):
        return self.nodes[name]

    def levels(self, points):
        high = [{pin: value > VDD / 2.0 for pin, value in point.items()} for point in points]
        return {"Y": np.array([self.logic(**point) for point in high], dtype=float) * VDD}


# ==============================================================================
# Against a direct solve
# ==============================================================================

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_ramp_gives_the_crossings_of_a_direct_solve(edge, header, models, run, tmp_path):
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    code, out, _ = run("inv_1", "--drive", f"A=0 {low:g} 100p {high:g}", "--load", "Y=10f",
                       "--csv", str(tmp_path / "inv_1.csv"))
    assert code == 0
    rows = table_rows(out)

    # full swing in 100 ps
    cell = read_cell(EXTRACTED / "sky130_fd_sc_hd__inv_1.spice")
    times, values = np.array([0.0, 100e-12]), np.array([low, high])
    stage = Stage(cell, models, header.vdd, {"A": Pwl(times, [values])}, [Element("c", "Y", GROUND, 10e-15)])
    out_edge = "fall" if edge == "rise" else "rise"
    result = solve(stage, Watch(edges={"Y": [out_edge]}), Options())
    times, wave = result.wave("Y", 0)
    marks = measure.edge_times(times, wave, header, out_edge, "output", header.vdd)
    slew = measure.slew(times, wave, header, out_edge, header.vdd)
    delay = measure.delay(times, result.node("A")[0], edge, times, wave, out_edge,
                          header, header.vdd)

    assert [(row["output"], row["edge"], row["input"]) for row in rows] == [("Y", out_edge, "A")]
    row = rows[0]
    for key, direct in (("at", marks["delay"]), ("from", marks["slew_first"]), ("to", marks["slew_second"]),
                        ("slew", slew), ("delay", delay)):
        assert abs(row[key] * PS - direct) <= 1e-15, (key, row[key], direct / PS)


def test_pulse_gives_two_edges_and_ends(header, run, tmp_path):
    path = tmp_path / "pulse.csv"
    code, out, _ = run("inv_1", "--drive", PULSE, "--load", "Y=10f", "--csv", str(path))
    assert code == 0
    rows = table_rows(out)
    assert [(row["edge"], row["input"]) for row in rows] == [("fall", "A"), ("rise", "A")]
    assert 50.0 < rows[0]["at"] < rows[0]["to"] < 300.0 < rows[1]["at"] < rows[1]["to"]
    assert all(row["delay"] > 0.0 for row in rows)
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    assert abs(data[-1, 2] - header.vdd) <= Options().settle * header.vdd


# ==============================================================================
# Waveform file
# ==============================================================================

def test_csv_columns_and_times(run, tmp_path):
    path = tmp_path / "pi.csv"
    code, out, err = run("inv_1", "--drive", "A=0 0 100p 1.8", "--load", "Y=pi:2f,500,8f", "--csv", str(path))
    assert code == 0 and err == ""
    assert table_rows(out)[0]["edge"] == "fall"
    assert path.read_text().splitlines()[0] == "time,A,Y,Y:far"
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    assert data.shape[1] == 4
    assert np.all(np.diff(data[:, 0]) > 0.0)
    corner = np.flatnonzero(data[:, 0] == 100e-12)
    assert len(corner) == 1 and data[corner[0], 1] == pytest.approx(VDD, rel=1e-6, abs=0)
    assert data[0, 2] == pytest.approx(VDD, abs=0.01) and data[-1, 3] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("target", [None, "-"])
def test_csv_on_standard_output(run, target):
    extra = [] if target is None else ["--csv", target]
    code, out, err = run("inv_1", "--drive", "A=0 0 100p 1.8", "--load", "Y=10f", *extra)
    assert code == 0
    assert out.splitlines()[0] == "time,A,Y"
    assert table_rows(err)[0]["edge"] == "fall"


# ==============================================================================
# Bad input
# ==============================================================================

@pytest.mark.parametrize("argv, message", [
    (["inv_1", "--drive", "A=0", "--drive", "Z=0"], r"inv_1 has no pin Z"),
    (["inv_1", "--drive", "A=0", "--load", "Z=10f"], r"inv_1 has no pin Z"),
    (["inv_1", "--drive", "A=0", "--load", "A=10f"], r"A is not an output"),
    (["inv_1", "--drive", "Y=0"], r"Y is not an input"),
    (["inv_1", "--drive", "VPWR=1.8", "--drive", "A=0"], r"VPWR is not an input"),
    (["inv_1", "--drive", "A=0", "--drive", "A=1.8"], r"A is driven twice"),
    (["inv_1", "--drive", "A=0", "--load", "Y=1f", "--load", "Y=2f"], r"Y is loaded twice"),
    (["nand2_1", "--drive", "A=0"], r"input B is not driven"),
    (["inv_1", "--drive", "A=0 0 100p 1.8 100p 0"], r"drive of A: time 100p does not follow 100p"),
    (["inv_1", "--drive", "A=0 0 100p 1.8 50p 0"], r"drive of A: time 50p does not follow 100p"),
    (["inv_1", "--drive", "A=0 0 100p"], r"drive of A holds 3 numbers"),
    (["inv_1", "--drive", "A="], r"drive of A holds no value"),
    (["inv_1", "--drive", "A"], r"--drive needs PIN=VALUE, not 'A'"),
    (["inv_1", "--drive", "A=0 0 100p 2.46"], r"drive of A: 2.46 is outside the table range"),
    (["inv_1", "--drive", "A=0 0 100x 1.8"], r"drive of A: cannot read '100x' as a time"),
    (["inv_1", "--drive", "A=0 0 100p 1.8W"], r"drive of A: cannot read '1.8W' as a voltage"),
    (["inv_1", "--drive", "A=0", "--load", "Y=10q"], r"load of Y: cannot read '10q' as a capacitance"),
    (["inv_1", "--drive", "A=0", "--load", "Y=10fs"], r"load of Y: cannot read '10fs' as a capacitance"),
    (["inv_1", "--drive", "A=0", "--load", "Y="], r"load of Y: cannot read '' as a capacitance"),
    (["inv_1", "--drive", "A=0", "--load", "Y=pi:2f,500"], r"load of Y: a pi load is pi:NEAR,R,FAR"),
    (["inv_1", "--drive", "A=0", "--load", "Y=pi:2f,0,8f"], r"load of Y: resistance 0 must be positive"),
    (["inv_1", "--drive", "A=0", "--load", "Y=-1f"], r"load of Y: capacitance -1f is negative"),
    (["nocell_1", "--drive", "A=0"], r"no extracted netlist of sky130_fd_sc_hd__nocell_1 at .*nocell_1\.spice"),
    (["inv_1", "--drive", "A=0.565"], r"Y rests at 1.7981 V with the inputs at their first values, "
                                       r"more than 1.8 mV from a rail"),
    (["inv_1", "--drive", "A=0 0.565 100p 0"], r"Y rests at 1.7981 V with the inputs at their first values"),
    (["inv_1", "--drive", "A=0 0 100p 0.565"], r"Y rests at 1.7981 V with the inputs at their last values"),
])
def test_bad_input_fails_and_writes_nothing(run, tmp_path, argv, message):
    path = tmp_path / "out.csv"
    code, out, err = run(*argv, "--csv", str(path))
    assert code == 1
    assert out.startswith("navolt solve: FAIL, ")
    assert len(out.splitlines()) == 1
    assert re.search(message, out), out
    assert not path.exists()


def test_input_level_inside_the_settle_band_passes(run, tmp_path):
    # inv_1 Y rests 1.66 mV below VDD with A at 0.56 V, and 1.89 mV below at 0.565 V
    code, out, _ = run("inv_1", "--drive", "A=0.56", "--csv", str(tmp_path / "out.csv"))
    assert code == 0 and out.strip() == "no output crosses its delay threshold"


def test_missing_csv_folder_fails(run, tmp_path):
    path = tmp_path / "none" / "out.csv"
    code, out, _ = run("inv_1", "--drive", "A=0 0 100p 1.8", "--csv", str(path))
    assert code == 1 and "does not exist" in out
    assert not path.parent.exists()


@pytest.mark.parametrize("value, fails", [
    (VDD + OVERSHOOT + 1e-3, True),
    (VDD + OVERSHOOT - 1e-3, False),
    (-OVERSHOOT - 1e-3, True),
    (-OVERSHOOT + 1e-3, False),
])
def test_value_at_the_table_range(value, fails):
    text = f"0 0 100p {value:.4f}"
    if fails:
        with pytest.raises(CommandError, match=f"{value:.4f} is outside the table range"):
            read_pwl("A", text, VDD)
    else:
        assert read_pwl("A", text, VDD).values[0, -1] == pytest.approx(value, rel=1e-6, abs=0)


# ==============================================================================
# Numbers
# ==============================================================================

@pytest.mark.parametrize("suffix, scale", [
    ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("meg", 1e6),
])
@pytest.mark.parametrize("unit", ["", "s"])
def test_scale_suffixes(suffix, scale, unit):
    assert number(f"2.5{suffix}{unit}", "time") == pytest.approx(2.5 * scale, rel=1e-15, abs=0)


@pytest.mark.parametrize("token, quantity, value", [
    ("1.8", "voltage", 1.8),
    ("1.8V", "voltage", 1.8),
    ("-100mV", "voltage", -0.1),
    ("10fF", "capacitance", 10e-15),
    # SPICE reads a bare F as femto
    ("10F", "capacitance", 10e-15),
    ("500", "resistance", 500.0),
    ("1e-12", "time", 1e-12),
    (".5ns", "time", 0.5e-9),
])
def test_numbers_with_units(token, quantity, value):
    assert number(token, quantity) == pytest.approx(value, rel=1e-15, abs=0)


@pytest.mark.parametrize("token, quantity", [
    ("10x", "time"), ("1..2", "time"), ("p", "time"), ("", "time"), ("1.8VV", "voltage"),
    ("10fs", "capacitance"), ("2kV", "resistance"), ("1e", "time"), ("1,8", "voltage"),
])
def test_garbled_numbers_fail(token, quantity):
    with pytest.raises(CommandError, match=f"cannot read {token!r}"):
        number(token, quantity)


# ==============================================================================
# Edges from given waveforms
# ==============================================================================

TIMES = [0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 200.0]
HIGH = [0, VDD, VDD, VDD, VDD, VDD, VDD, VDD]
LATER_HIGH = [0, 0, VDD, VDD, VDD, VDD, VDD, VDD]
Y_RISE = [0, 0, 0, 0, VDD, VDD, VDD, VDD]
Y_FALL = [VDD, VDD, VDD, VDD, 0, 0, 0, 0]


def both(**pins):
    return all(pins.values())


def either(**pins):
    return any(pins.values())


def neither(**pins):
    return not any(pins.values())


def rows_of(header, logic=None, **nodes):
    inputs = [name for name in nodes if name != "Y"]
    request = Request(cell=None, inputs=inputs, outputs=["Y"], drives={}, load=[])
    return edge_rows(Waves(TIMES, logic, **nodes), request, header, VDD)


def input_edge(start, mark, pin):
    return InputEdge(pin=pin, edge="rise", start=start, mark=mark, end=mark, left=0.0, reached=VDD)


@pytest.mark.parametrize("first, second, source", [("A", "B", "B"), ("B", "A", "A")])
def test_delay_from_the_later_of_two_inputs(first, second, source, header):
    rows = rows_of(header, both, Y=Y_RISE, **{first: HIGH, second: LATER_HIGH})
    assert [(row.edge, row.source) for row in rows] == [("rise", source)]
    assert rows[0].delay == pytest.approx(20.0 * PS, rel=1e-12, abs=0)


# either input alone raises Y, so the later one finds it high already
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_delay_from_the_earlier_of_two_inputs_that_either_switch(first, second, header):
    rows = rows_of(header, either, Y=Y_RISE, **{first: HIGH, second: LATER_HIGH})
    assert [(row.edge, row.source) for row in rows] == [("rise", first)]
    assert rows[0].delay == pytest.approx(30.0 * PS, rel=1e-12, abs=0)


# nor3_4 with A high before B rises: B's rise cannot move Y, which is already low
@pytest.mark.parametrize("first, second", [("A", "B"), ("B", "A")])
def test_an_input_that_cannot_move_the_output_is_passed_over(first, second, header):
    rows = rows_of(header, neither, Y=Y_FALL, **{first: HIGH, second: LATER_HIGH})
    assert [(row.edge, row.source) for row in rows] == [("fall", first)]
    assert rows[0].delay == pytest.approx(30.0 * PS, rel=1e-12, abs=0)


# fa_1 COUT follows A, and rises only after A has started to fall
def test_an_input_edge_that_moves_the_output_the_other_way_is_passed_over(header):
    rows = rows_of(header, lambda A: A, A=[0, VDD, VDD, 0, 0, 0, 0, 0], Y=Y_RISE)
    assert [(row.edge, row.source) for row in rows] == [("rise", "A")]
    assert rows[0].delay == pytest.approx(30.0 * PS, rel=1e-12, abs=0)


# inv_1 input that steps down to 1.4 V at 20 to 30 ps and falls at 60 to 200 ps, so that
# its 80 % crossing at 29 ps comes 81 ps before its delay crossing
def test_a_shoulder_does_not_start_the_falling_edge(header):
    rows = rows_of(header, lambda A: not A, A=[0, VDD, VDD, 1.4, 1.4, 1.4, 1.4, 0],
                   Y=[VDD, VDD, VDD, VDD, 0, 0, 0, VDD])
    fall_mark = (60.0 + 0.5 / 1.4 * 140.0) * PS
    assert [(row.edge, row.source) for row in rows] == [("fall", "A"), ("rise", "A")]
    assert rows[0].delay == pytest.approx(30.0 * PS, rel=1e-12, abs=0)
    assert rows[1].delay == pytest.approx(rows[1].mark - fall_mark, rel=1e-12, abs=0)


# A ramps over 0 to 40 ps, B over 10 to 20 ps, so A is still rising when B starts
@pytest.mark.parametrize("slow, fast", [("A", "B"), ("B", "A")])
@pytest.mark.parametrize("logic, decides, delay", [(both, "fast", 30.0), (either, "slow", 25.0)])
def test_an_input_still_on_its_edge_is_held_at_the_level_it_reaches(slow, fast, logic, decides, delay, header):
    ramps = {slow: [0, 0.45, 0.9, 1.35, VDD, VDD, VDD, VDD], fast: LATER_HIGH}
    rows = rows_of(header, logic, Y=[0, 0, 0, 0, 0, VDD, VDD, VDD], **ramps)
    assert [row.source for row in rows] == [slow if decides == "slow" else fast]
    assert rows[0].delay == pytest.approx(delay * PS, rel=1e-12, abs=0)


# identical ramps: neither input alone moves Y in the first case, and each one alone
# does in the second
@pytest.mark.parametrize("logic", [both, either])
def test_inputs_that_start_together_switch_together(logic, header):
    rows = rows_of(header, logic, A=HIGH, B=HIGH, Y=Y_RISE)
    assert [(row.source, row.delay) for row in rows] == [("A", pytest.approx(30.0 * PS, rel=1e-12, abs=0))]


# Y's DC level with A high just past and just short of its 50 % threshold
@pytest.mark.parametrize("level, source", [(0.51, "A"), (0.49, None)])
def test_the_dc_level_must_cross_the_delay_threshold(level, source, header):
    rows = rows_of(header, lambda A: level if A else 0.0, A=HIGH, Y=Y_RISE)
    assert rows[0].source == source


@pytest.mark.parametrize("edges, time, expected", [
    ([(10.0, 12.0, "A"), (20.0, 22.0, "B")], 30.0, "B"),
    ([(20.0, 22.0, "A"), (10.0, 12.0, "B")], 30.0, "A"),
    ([(10.0, 12.0, "A"), (20.0, 22.0, "B")], 15.0, "A"),
    ([(20.0, 22.0, "A"), (10.0, 12.0, "B")], 15.0, "B"),
    ([(10.0, 12.0, "A"), (20.0, 22.0, "B")], 20.0, "A"),
    ([(10.0, 12.0, "A"), (10.0, 14.0, "B")], 30.0, "B"),
    ([(10.0, 14.0, "A"), (10.0, 12.0, "B")], 30.0, "A"),
    ([(10.0, 40.0, "A")], 30.0, "A"),
    ([(10.0, 12.0, "A")], 10.0, None),
])
def test_the_cause_is_the_input_edge_that_started_last(edges, time, expected):
    cause = cause_of([input_edge(*edge) for edge in edges], time)
    assert (cause and cause.pin) == expected


def test_input_after_the_output_leaves_the_delay_blank(header):
    rows = rows_of(header, lambda A: A, A=[0, 0, 0, 0, 0, VDD, VDD, VDD], Y=Y_RISE)
    assert rows[0].delay is None and rows[0].source is None
    assert table_text(rows).splitlines()[1].split()[-3:] == ["-", "-", "-"]


def test_garbled_dc_level_fails(header):
    with pytest.raises(CommandError, match=r"DC level of Y is not a number before the A rise at 5.000 ps"):
        rows_of(header, lambda A: float("nan"), A=HIGH, Y=Y_RISE)


def test_garbled_waveform_fails(header):
    with pytest.raises(measure.MeasureError, match="not a number"):
        rows_of(header, lambda A: A, A=HIGH, Y=[0, 0, 0, float("nan"), VDD, VDD, VDD, VDD])


# ==============================================================================
# Runts from given waveforms
# ==============================================================================

def test_runt_is_a_row_of_its_own(header):
    rows = rows_of(header, A=[0] * 8, Y=[0, 0, 1.0, 0, 0, 0, 0, 0])
    assert [(row.edge, row.runt) for row in rows] == [("rise", True), ("fall", True)]
    assert rows[0].mark == pytest.approx(19.0 * PS, rel=1e-12, abs=0)
    assert rows[1].mark == pytest.approx(21.0 * PS, rel=1e-12, abs=0)
    assert all(row.slew_first is None and row.slew_second is None and row.slew is None for row in rows)
    table = table_rows(table_text(rows))
    assert [(row["from"], row["to"], row["slew"], row["note"]) for row in table] == [(None, None, None, "runt")] * 2


def test_runt_before_a_full_edge(header):
    rows = rows_of(header, A=[0] * 8, Y=[0, 0, 1.0, 0, 0, VDD, VDD, VDD])
    assert [(row.edge, row.runt) for row in rows] == [("rise", True), ("fall", True), ("rise", False)]
    assert rows[2].slew_first == pytest.approx(42.0 * PS, rel=1e-12, abs=0)
    assert table_rows(table_text(rows))[2]["note"] == "-"


@pytest.mark.parametrize("bump, runts", [(0.89, [False]), (0.91, [True, True, False])])
def test_bump_below_the_delay_level_is_not_an_edge(bump, runts, header):
    rows = rows_of(header, A=[0] * 8, Y=[0, 0, bump, 0, 0, VDD, VDD, VDD])
    assert [row.runt for row in rows] == runts

    # the slew starts on the last rise, 40 to 50 ps
    assert rows[-1].slew_first == pytest.approx(42.0 * PS, rel=1e-12, abs=0)
    assert rows[-1].slew == pytest.approx(6.0 * PS, rel=1e-12, abs=0)


# a dip just past and just short of the 20 % slew level
@pytest.mark.parametrize("dip, runt", [(0.35, False), (0.37, True)])
def test_dip_at_the_last_slew_level(dip, runt, header):
    rows = rows_of(header, A=[0] * 8, Y=[VDD, VDD, dip, VDD, VDD, VDD, VDD, VDD])
    assert [(row.edge, row.runt) for row in rows] == [("fall", runt), ("rise", runt)]
    assert (rows[0].slew is None) == runt


# inv_1 with A up over 0 to 10 ps and down over 20 to 30 ps, before Y is down
def test_runt_keeps_its_delay(header):
    rows = rows_of(header, lambda A: not A, A=[0, VDD, VDD, 0, 0, 0, 0, 0],
                   Y=[VDD, VDD, 0.5, VDD, VDD, VDD, VDD, VDD])
    assert [(row.edge, row.source, row.runt) for row in rows] == [("fall", "A", True), ("rise", "A", True)]
    assert rows[0].delay == pytest.approx(rows[0].mark - 5.0 * PS, rel=1e-12, abs=0)
    assert rows[1].delay == pytest.approx(rows[1].mark - 25.0 * PS, rel=1e-12, abs=0)


def test_no_edge_is_said_so():
    assert table_text([]) == "no output crosses its delay threshold"


# ==============================================================================
# Free outputs in the solver
# ==============================================================================

def pulse_stage(models, header):
    cell = read_cell(EXTRACTED / "sky130_fd_sc_hd__inv_1.spice")
    drive = Pwl(np.array([0.0, 100.0, 300.0, 400.0]) * PS, [[0.0, VDD, VDD, 0.0]])
    return Stage(cell, models, header.vdd, {"A": drive}, [Element("c", "Y", GROUND, 10e-15)])


def test_free_output_pulses_and_settles_at_its_rail(models, header):
    options = Options()
    result = solve(pulse_stage(models, header), Watch(free=("Y",)), options)
    output = result.node("Y")[0]
    assert output.min() < 0.1 * header.vdd
    assert abs(output[-1] - header.vdd) <= options.settle * header.vdd
    assert result.times[0, -1] > 400.0 * PS
    assert "Y" not in result.static_peaks


def test_the_same_pulse_on_a_static_output_fails(models, header):
    with pytest.raises(SolveError, match="static output Y crossed mid-rail"):
        solve(pulse_stage(models, header), Watch(edges={"Y": [None]}), Options())


def test_an_output_both_switching_and_free_fails(models, header):
    with pytest.raises(SolveError, match="Y is given both edges and free"):
        solve(pulse_stage(models, header), Watch(edges={"Y": ["fall"]}, free=("Y",)), Options())


# ==============================================================================
# Pulses and negative delays
# ==============================================================================

# buf_8's output dip comes back within the settle band at 61.4 ps while its first
# stage is still moving, which once ended the solve with X at 6.6 mV instead of 70.7 mV
def test_free_output_is_not_cut_short(models, header):
    peaks = []
    for drive in ("A=0 0 20p 1.8 40p 1.8 60p 0", "A=0 0 20p 1.8 40p 1.8 60p 0 600p 0"):
        request = read_request("buf_8", [drive], ["X=50f"], header.vdd, EXTRACTED)
        peaks.append(solve_request(request, models, header.vdd).node("X")[0].max())
    assert peaks[0] == pytest.approx(peaks[1], abs=1e-3)


# a slow input ramp into a light load: Y falls through 0.9 V 22.3 ps before A does
def test_negative_delay_is_reported(models, header):
    request = read_request("inv_1", ["A=0 0 2500p 1.8"], ["Y=0.5f"], header.vdd, EXTRACTED)
    result = solve_request(request, models, header.vdd)
    rows = edge_rows(result, request, header, header.vdd)
    expected = measure.delay(result.times, result.node("A")[0], "rise", result.times, result.node("Y")[0],
                             "fall", header, header.vdd)
    assert expected < 0.0
    assert rows[0].delay is not None and abs(rows[0].delay - expected) <= 1e-15


# ==============================================================================
# Pairing and runts end to end
# ==============================================================================

def solved_rows(models, header, cell, drives, loads):
    request = read_request(cell, drives, loads, header.vdd, EXTRACTED)
    return edge_rows(solve_request(request, models, header.vdd), request, header, header.vdd)


# COUT rises 23.8 ps after the start of A's fall, yet that fall can only pull it down
def test_full_adder_cout_is_paired_with_the_rise_of_a(models, header):
    rows = solved_rows(models, header, "fa_1", FULL_ADDER, ["SUM=20f", "COUT=5f"])
    rise = [row for row in rows if row.output == "COUT" and row.edge == "rise"]
    assert len(rise) == 1 and rise[0].source == "A"
    assert abs(rise[0].delay - 173.8 * PS) <= 1.0 * PS


# Y falls at 30.50 ps with B rising over 20 to 30 ps, and at 29.89 ps with A alone
def test_nor3_4_credits_the_input_that_moved_y(models, header):
    rows = solved_rows(models, header, "nor3_4", ["A=0 0 10p 1.8", "B=0 0 20p 0 30p 1.8", "C=0"], ["Y=10f"])
    assert [(row.edge, row.source) for row in rows] == [("fall", "A")]
    assert abs(rows[0].delay - 25.5 * PS) <= 1.0 * PS


def test_inv_1_shoulder_credits_the_rise(models, header):
    rows = solved_rows(models, header, "inv_1", [SHOULDER], ["Y=10f"])
    assert [(row.edge, row.source) for row in rows] == [("fall", "A"), ("rise", "A")]
    assert abs(rows[0].delay - 62.2 * PS) <= 1.0 * PS
    assert rows[1].delay > 0.0


# A rises over 0 to 10 ps and falls over 60 to 70 ps, before Y is down (ngspice: Y at 0.510 V)
def test_runt_pulse_writes_its_csv(run, tmp_path):
    path = tmp_path / "runt.csv"
    code, out, _ = run("inv_1", "--drive", "A=0 0 10p 1.8 60p 1.8 70p 0", "--load", "Y=10f", "--csv", str(path))
    assert code == 0
    data = np.loadtxt(path, delimiter=",", skiprows=1)
    assert abs(data[:, 2].min() - 0.510) <= 0.020
    falls = [row for row in table_rows(out) if row["edge"] == "fall"]
    assert len(falls) == 1 and falls[0]["note"] == "runt" and falls[0]["slew"] is None
    assert abs(falls[0]["at"] - 48.39) <= 1.0


# SUM dips to 0.889 V in ngspice, just past its delay threshold
def test_full_adder_sum_runt_writes_its_csv(run, tmp_path):
    path = tmp_path / "fa_1.csv"
    drives = [word for drive in FULL_ADDER for word in ("--drive", drive)]
    code, out, _ = run("fa_1", *drives, "--load", "SUM=5f", "--load", "COUT=5f", "--csv", str(path))
    assert code == 0 and path.is_file()
    rows = table_rows(out)
    falls = [row for row in rows if row["output"] == "SUM" and row["edge"] == "fall"]
    assert len(falls) == 1 and falls[0]["note"] == "runt"

    # the row's time is the written waveform's own crossing
    written = np.genfromtxt(path, delimiter=",", names=True)
    crossing = measure.crossing(written["time"], written["SUM"], 0.5 * VDD, "fall")
    assert abs(falls[0]["at"] - crossing / PS) <= 0.01
    assert all(row["note"] == "-" for row in rows if row["output"] == "COUT")


# SUM dips 3 mV below its delay threshold, so the crossing moves with every step; the
# bound is the stage bench's
def test_full_adder_sum_runt_against_ngspice(models, header, tmp_path):
    path = EXTRACTED / "sky130_fd_sc_hd__fa_1.spice"
    cell = read_cell(path)
    times = np.array([0.0, 10.0, 150.0, 160.0]) * PS
    drives = {"A": (times, np.array([0.0, VDD, VDD, 0.0])), "B": ([0.0], [VDD]), "CIN": ([0.0], [0.0])}
    load = [Element("c", "SUM", GROUND, 5e-15), Element("c", "COUT", GROUND, 5e-15)]
    stage = Stage(cell, models, VDD, {pin: Pwl(pwl_times, [values]) for pin, (pwl_times, values) in drives.items()},
                  load)
    result = solve(stage, Watch(free=("SUM", "COUT")), Options())
    ours = measure.crossing(*result.wave("SUM", 0), 0.5 * VDD, "fall")
    wave = run_stage(cell, path, header, drives, load, 1.3 * result.times[0, -1], ["A", "SUM"], tmp_path)
    theirs = measure.crossing(wave["time"], wave["SUM"], 0.5 * VDD, "fall")
    assert abs(ours - theirs) <= max(0.05 * theirs, 2e-12), (ours, theirs)


# ==============================================================================
# Listed misses
# ==============================================================================

# The pin was navolt's own crossing before each member took its own steps (commit 2172c24).
@pytest.mark.xfail(strict=True, reason=(
    "fa_1 SUM runt crossing pinned at 453.669 ps within 1 ps reads 452.522 ps; it is 449.790 ps with "
    "steps 100 times tighter and 445.096 ps in ngspice, because SUM dips only 3 mV below 0.9 V"))
def test_full_adder_sum_runt_keeps_its_pinned_crossing(run, tmp_path):
    drives = [word for drive in FULL_ADDER for word in ("--drive", drive)]
    code, out, _ = run("fa_1", *drives, "--load", "SUM=5f", "--load", "COUT=5f", "--csv", str(tmp_path / "fa_1.csv"))
    falls = [row for row in table_rows(out) if row["output"] == "SUM" and row["edge"] == "fall"]
    assert code == 0 and abs(falls[0]["at"] - 453.669) <= 1.0

# The SUM dip comes from A's fall through the two paths of the adder, but A's fall takes
# SUM's DC level up, so no DC test credits it, and the dip is paired with A's rise.
@pytest.mark.xfail(strict=True, reason=(
    "fa_1 SUM runt fall at 452.5 ps after A falls over 150 to 160 ps (B high, CIN low, SUM at "
    "5 fF) is credited to A's rise with 447.5 ps, because a hazard has no DC cause"))
def test_full_adder_sum_hazard_is_credited_to_the_fall_of_a(models, header):
    rows = solved_rows(models, header, "fa_1", FULL_ADDER, ["SUM=5f", "COUT=5f"])
    dip = [row for row in rows if row.output == "SUM" and row.edge == "fall"][0]
    assert dip.source == "A" and 250.0 * PS <= dip.delay <= 350.0 * PS
