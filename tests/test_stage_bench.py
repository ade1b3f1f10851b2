# ------------------------------------------------------------------------------
# test_stage_bench.py    stage bench comparison, cases and hand check
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from navolt import kit
from navolt.cli import cell_list
from navolt.devices.netlist import parse_cell
from navolt.library import cases as generator
from navolt.library.characterise import prepare, read_grid
from navolt.pending import read_rows
from navolt.spice import SpiceError
from navolt.stage import bench, reference
from navolt.stage.bench import Case, CaseError, Figure, Load, Outcome, Solved
from navolt.stage.solver import Options

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "stage"
HAND = CASES / "hand"
EXTRACTED = ROOT / "build" / "extracted"

INVERTER_PORTS = ".subckt inv_test A VGND VNB VPB VPWR Y\n.ends\n"

GOOD_CASE = """
cell = "inv_test"

[[case]]
name    = "one"
arc     = "A->Y"
kind    = "ramp"
pin     = "A"
edge    = "rise"
times   = [0.0, 50e-12]
volts   = [0.0, 1.8]
hold    = {}
outputs = {Y = "fall"}
loads   = [{pin = "Y", near = 2e-15}]
"""


def figure(navolt_ps, ngspice_ps, mark="delay"):
    return Figure("case", "cell", "A->Y", "ramp", "Y", "fall", mark, navolt_ps * 1e-12, ngspice_ps * 1e-12)


def write_cases(tmp_path, text):
    netlist = tmp_path / "inv_test.spice"
    netlist.write_text(INVERTER_PORTS)
    path = tmp_path / "cases.toml"
    path.write_text(text)
    return path, (lambda cell: netlist)


# ==============================================================================
# Bound
# ==============================================================================

@pytest.mark.parametrize("navolt_ps, passed", [(105.01, False), (104.99, True), (94.99, False), (95.01, True)])
def test_five_percent_bound_on_a_long_interval(navolt_ps, passed):
    assert figure(navolt_ps, 100.0).passed is passed


@pytest.mark.parametrize("navolt_ps, passed", [(22.01, False), (21.99, True), (17.99, False), (18.01, True)])
def test_two_picosecond_floor_on_a_short_interval(navolt_ps, passed):
    assert figure(navolt_ps, 20.0).passed is passed


def test_a_negative_interval_is_bounded_by_its_size():
    assert figure(-31.9, -30.0).passed
    assert not figure(-32.1, -30.0).passed
    assert not figure(-70.0, -66.0).passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_figure_whatever_the_order(order):
    figures = [figure(101.0, 100.0), figure(12.9, 10.0), figure(96.0, 100.0)][::order]
    assert bench.worst(figures).ngspice == pytest.approx(10e-12, rel=1e-6, abs=0)
    figures = [figure(-12.5, -10.0), figure(11.0, 10.0)][::order]
    assert bench.worst(figures).navolt == pytest.approx(-12.5e-12, rel=1e-6, abs=0)


def test_no_figure_has_no_worst():
    assert bench.worst([]) is None


def test_histogram_counts_every_share_once():
    shares = [-1.5, -0.8, -0.05, 0.0, 0.05, 0.3, 0.3, 0.99, 1.01]
    lines = bench.histogram_lines(shares)
    assert len(lines) == len(bench.BINS) + 1
    assert sum(int(line.split()[-2] if line.endswith("#") else line.split()[-1]) for line in lines) == len(shares)
    assert lines[0].split()[-2] == "1" and lines[-1].split()[-2] == "1"


# ==============================================================================
# Verdict
# ==============================================================================

def outcome_of(name, arc, figures, failure=""):
    case = Case(name, "cell", arc, "ramp", "A", "rise", np.array([0.0, 1e-11]), np.array([0.0, 1.8]),
                {}, {"Y": "fall"})
    return Outcome(case, figures=figures, failure=failure)


def test_an_arc_that_misses_fails_the_bench():
    outcomes = [outcome_of("a", "A->Y", [figure(100.0, 100.0)]), outcome_of("b", "A->Y", [figure(106.0, 100.0)])]
    failing = bench.report(bench.summarise(outcomes), log=lambda line: None)
    assert len(failing) == 1 and "A->Y" in failing[0]


def test_a_listed_arc_that_misses_does_not_fail_and_one_that_passes_is_stale():
    outcomes = [outcome_of("a", "A->Y", [figure(106.0, 100.0)]), outcome_of("b", "B->Y", [figure(100.0, 100.0)])]
    listed = {("cell", "A->Y"), ("cell", "B->Y")}
    failing = bench.report(bench.summarise(outcomes, listed), log=lambda line: None)
    assert failing == ["cell B->Y passes but stands in signoff/pending (stale row)"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_held_output_peak_is_reported(order):
    outcomes = [outcome_of("a", "A->Y", [figure(100.0, 100.0)]), outcome_of("b", "A->Y", [figure(100.0, 100.0)])]
    outcomes[0].static_peaks = {"COUT": 0.021}
    outcomes[1].static_peaks = {"COUT": 0.054}
    lines = []
    bench.report(bench.summarise(outcomes[::order]), log=lines.append)
    assert "held outputs within 54.0 mV of their rails" in lines[0]


# ==============================================================================
# Peak of an inner node
# ==============================================================================

def peak_case():
    case = outcome_of("p", "B->SUM[A=1,CIN=1]", []).case
    case.peak = "a_1091_413#"
    return case


@pytest.mark.parametrize("navolt_v, passed", [
    (2.4 + 0.0301, False), (2.4 + 0.0299, True), (2.4 - 0.0301, False), (2.4 - 0.0299, True),
])
def test_a_peak_just_past_five_percent_of_its_excursion_fails(navolt_v, passed):
    # ngspice 2.4 V is 0.6 V past VDD, so the bound is 30 mV
    peak = bench.peak_of(peak_case(), np.array([1.8, navolt_v, 1.9]), np.array([1.8, 2.4, 1.9]), 1.8)
    assert peak.rail == 1.8 and peak.bound == pytest.approx(0.030, rel=1e-6, abs=0)
    assert peak.passed is passed


def test_a_peak_below_ground_is_judged_against_ground():
    peak = bench.peak_of(peak_case(), np.array([0.0, -0.55, 0.1]), np.array([0.0, -0.568, 0.2]), 1.8)
    assert peak.rail == 0.0 and peak.ngspice == pytest.approx(-0.568, rel=1e-6, abs=0)
    assert peak.bound == pytest.approx(0.05 * 0.568, rel=1e-6, abs=0) and peak.passed


@pytest.mark.parametrize("order", [1, -1])
def test_the_farther_excursion_is_the_peak_in_either_order(order):
    values = np.array([1.9, 0.5, -0.3])[::order]
    assert bench.extreme(values, 1.8) == (-0.3, 0.0)
    values = np.array([2.2, 0.5, -0.3])[::order]
    assert bench.extreme(values, 1.8) == (pytest.approx(2.2, rel=1e-6, abs=0), 1.8)


@pytest.mark.parametrize("navolt_values, spice_values, match", [
    ([1.0, 2.0], [1.0, 1.7], "ngspice a_1091_413# stays between the rails"),
    ([1.0, 1.7], [1.0, 2.4], "navolt a_1091_413# does not pass the rail at 1.8 V"),
    ([1.0, -0.5], [1.0, 2.4], "navolt a_1091_413# does not pass the rail at 1.8 V"),
    ([1.0, np.nan], [1.0, 2.4], "not a number"),
    ([], [1.0, 2.4], "empty"),
])
def test_a_peak_that_cannot_be_compared_fails(navolt_values, spice_values, match):
    with pytest.raises(bench.measure.MeasureError, match=match):
        bench.peak_of(peak_case(), np.array(navolt_values), np.array(spice_values), 1.8)


def test_a_peak_that_misses_fails_its_arc_by_name():
    outcome = outcome_of("a", "A->Y", [figure(100.0, 100.0)])
    outcome.peak = bench.Peak("a", "cell", "A->Y", "peak", "a_1091_413#", "peak", "peak", 2.45, 2.39,
                              node="a_1091_413#", rail=1.8)
    lines = []
    failing = bench.report(bench.summarise([outcome]), log=lines.append)
    assert len(failing) == 1 and "peak a a_1091_413#" in failing[0] and "MISS" in failing[0]


@pytest.mark.parametrize("peak, match", [("Y", "not an inner node"), ("nowhere", "not an inner node"),
                                         (3, "not an inner node")])
def test_a_peak_on_a_port_or_an_unknown_node_is_refused(tmp_path, peak, match):
    text = GOOD_CASE + (f'peak    = "{peak}"\n' if isinstance(peak, str) else f"peak    = {peak}\n")
    path, netlists = write_cases(tmp_path, text)
    with pytest.raises(CaseError, match=match):
        bench.read_cases(path, 1.8, netlists)


def test_a_case_that_could_not_run_fails_its_arc():
    outcomes = [outcome_of("a", "A->Y", [], failure="ngspice: no raw file")]
    failing = bench.report(bench.summarise(outcomes), log=lambda line: None)
    assert failing and "ngspice: no raw file" in failing[0]


def test_a_crossing_that_ngspice_never_makes_fails(header):
    case = outcome_of("a", "A->Y", []).case
    times = np.linspace(0.0, 1e-9, 101)
    falling = header.vdd * np.clip(1.0 - (times - 50e-12) / 100e-12, 0.0, 1.0)
    solved = Solved(waves={"Y": (times, falling)})
    flat = {"time": times, "Y": np.full_like(times, header.vdd)}
    outcome = bench.compare_case(case, solved, flat, header)
    assert outcome.failure.startswith("crossing") and not outcome.passed
    outcome = bench.compare_case(case, solved, {"time": times, "Y": falling}, header)
    assert outcome.passed and len(outcome.figures) == 4


def glitch(times, vdd):
    """A falling output that dips to a third of the rail and recovers before its real edge."""
    wave = np.full_like(times, vdd)
    dip = (times > 50e-12) & (times < 150e-12)
    wave[dip] = vdd * (1.0 - (2.0 / 3.0) * np.sin(np.pi * (times[dip] - 50e-12) / 100e-12))
    late = times >= 300e-12
    wave[late] = vdd * np.clip(1.0 - (times[late] - 300e-12) / 100e-12, 0.0, 1.0)
    return wave


def test_an_output_that_crosses_a_level_twice_fails(header):
    case = outcome_of("a", "A->Y", []).case
    times = np.linspace(0.0, 1e-9, 2001)
    clean = header.vdd * np.clip(1.0 - (times - 300e-12) / 100e-12, 0.0, 1.0)
    twice = glitch(times, header.vdd)
    outcome = bench.compare_case(case, Solved(waves={"Y": (times, twice)}), {"time": times, "Y": clean}, header)
    assert outcome.failure.startswith("crossing: navolt Y") and not outcome.passed
    outcome = bench.compare_case(case, Solved(waves={"Y": (times, clean)}), {"time": times, "Y": twice}, header)
    assert outcome.failure.startswith("crossing: ngspice Y")


def test_swapped_slew_thresholds_fail_the_case(header):
    values = dict(header.values)
    values["slew_lower_threshold_pct_fall"], values["slew_upper_threshold_pct_fall"] = (
        values["slew_upper_threshold_pct_fall"], values["slew_lower_threshold_pct_fall"])
    swapped = kit.Header(values, header.source)
    case = outcome_of("a", "A->Y", []).case
    times = np.linspace(0.0, 1e-9, 2001)
    falling = header.vdd * np.clip(1.0 - (times - 300e-12) / 100e-12, 0.0, 1.0)
    waves = {"time": times, "Y": falling}
    assert bench.compare_case(case, Solved(waves={"Y": (times, falling)}), waves, header).passed
    outcome = bench.compare_case(case, Solved(waves={"Y": (times, falling)}), waves, swapped)
    assert "out of order" in outcome.failure


def test_only_rows_of_this_bench_waive_a_miss(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arc:cell:A->Y   stage-bench: worst 6.1 % on a shoulder case\n"
                    "arc:cell:B->Y   signoff arcs: fall delay 5.6 % at 40 ps / 2 fF\n"
                    "cell:other      not characterised yet\n")
    assert bench.listed_arcs(read_rows(path)) == {("cell", "A->Y")}


def test_a_failed_ngspice_set_fails_its_cases(header):
    case = outcome_of("a", "A->Y", []).case
    outcome = bench.compare_case(case, Solved(waves={}), "ngspice: failed", header)
    assert outcome.failure == "ngspice: failed"


# ==============================================================================
# Case files
# ==============================================================================

def test_a_good_case_file_reads(header, tmp_path):
    path, netlists = write_cases(tmp_path, GOOD_CASE)
    cell, _, cases = bench.read_cases(path, header.vdd, netlists)
    assert cell.name == "inv_test" and len(cases) == 1
    assert cases[0].outputs == {"Y": "fall"} and cases[0].loads == [Load("Y", 2e-15)]


def test_pi_and_ladder_loads_read_into_segments(header, tmp_path):
    pi = GOOD_CASE.replace('{pin = "Y", near = 2e-15}', '{pin = "Y", near = 2e-15, resistance = 100.0, far = 3e-15}')
    path, netlists = write_cases(tmp_path, pi)
    load = bench.read_cases(path, header.vdd, netlists)[2][0].loads[0]
    assert load == Load("Y", 2e-15, ((100.0, 3e-15),))
    ladder = GOOD_CASE.replace('{pin = "Y", near = 2e-15}',
                               '{pin = "Y", near = 2e-15, ladder = [[100.0, 1e-15], [200.0, 2e-15]]}')
    path, netlists = write_cases(tmp_path, ladder)
    load = bench.read_cases(path, header.vdd, netlists)[2][0].loads[0]
    assert load.segments == ((100.0, 1e-15), (200.0, 2e-15)) and load.total == pytest.approx(5e-15, rel=1e-6, abs=0)
    kinds = [(element.kind, element.node1, element.node2) for element in load.elements()]
    assert kinds == [("c", "Y", "0"), ("r", "Y", "Y:1"), ("c", "Y:1", "0"), ("r", "Y:1", "Y:2"), ("c", "Y:2", "0")]


@pytest.mark.parametrize("change", [
    ('times   = [0.0, 50e-12]', 'times   = [50e-12, 0.0]'),
    ('volts   = [0.0, 1.8]', 'volts   = [0.0, 1.9]'),
    ('volts   = [0.0, 1.8]', 'volts   = [0.0, 0.9]'),
    ('edge    = "rise"', 'edge    = "up"'),
    ('outputs = {Y = "fall"}', 'outputs = {Y = "down"}'),
    ('outputs = {Y = "fall"}', 'outputs = {Y = "hold"}'),
    ('hold    = {}', 'hold    = {B = 0}'),
    ('hold    = {}', 'hold    = {A = 1.9}'),
    ('hold    = {}', 'hold    = {A = 1}'),
    ('kind    = "ramp"', 'kind    = "ramp"\nspeed   = 1'),
    ('loads   = [{pin = "Y", near = 2e-15}]', 'loads   = [{pin = "Y", near = 2e-15, resistance = 100.0}]'),
    ('loads   = [{pin = "Y", near = 2e-15}]', 'loads   = [{pin = "Y", near = -2e-15}]'),
    ('loads   = [{pin = "Y", near = 2e-15}]', 'loads   = [{pin = "A", near = 2e-15}]'),
    ('name    = "one"', 'name    = one'),
    ('pin     = "A"\n', ''),
    ('loads   = [{pin = "Y", near = 2e-15}]', 'loads   = [{pin = "Y", near = 2e-15}, {pin = "Y", near = 1e-15}]'),
    ('times   = [0.0, 50e-12]\nvolts   = [0.0, 1.8]',
     'times   = [0.0, 20e-12, 60e-12, 400e-12, 430e-12]\nvolts   = [0.0, 1.8, 0.0, 0.0, 1.8]'),
    ('arc     = "A->Y"', 'arc     = "B->Y"'),
    ('arc     = "A->Y"', 'arc     = "A->Y[B=0]"'),
    ('arc     = "A->Y"', 'arc     = "A->Z"'),
    ('arc     = "A->Y"', 'arc     = "A->Y[B]"'),
    ('loads   = [{pin = "Y", near = 2e-15}]', 'loads   = {pin = "Y", near = 2e-15}'),
    ('near = 2e-15}', 'near = 2e-15, ladder = [[100.0, 1e-15], [0.0, 1e-15]]}'),
    ('near = 2e-15}', 'near = 2e-15, ladder = [[100.0]]}'),
    ('near = 2e-15}', 'near = 2e-15, ladder = [[100.0, 1e-15]], far = 1e-15, resistance = 10.0}'),
])
def test_a_garbled_case_file_fails(header, tmp_path, change):
    assert change[0] in GOOD_CASE
    path, netlists = write_cases(tmp_path, GOOD_CASE.replace(*change))
    with pytest.raises(CaseError):
        bench.read_cases(path, header.vdd, netlists)


def test_a_case_that_drives_an_output_fails(header, tmp_path):
    netlist = tmp_path / "inv_test.spice"
    netlist.write_text(".subckt inv_test A VGND VNB VPB VPWR Y\n"
                       "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n")
    path = tmp_path / "cases.toml"
    path.write_text(GOOD_CASE)
    assert bench.read_cases(path, header.vdd, lambda cell: netlist)[2][0].pin == "A"
    swapped = (GOOD_CASE.replace('arc     = "A->Y"', 'arc     = "Y->A"').replace('pin     = "A"', 'pin     = "Y"')
               .replace('outputs = {Y = "fall"}', 'outputs = {A = "fall"}')
               .replace('{pin = "Y", near = 2e-15}', '{pin = "A", near = 2e-15}'))
    path.write_text(swapped)
    with pytest.raises(CaseError, match="inputs of inv_test"):
        bench.read_cases(path, header.vdd, lambda cell: netlist)


def test_a_missing_case_file_fails(header, tmp_path):
    with pytest.raises(CaseError):
        bench.read_cases(tmp_path / "none.toml", header.vdd, lambda cell: tmp_path / "none.spice")


def test_repeated_case_names_fail(header, tmp_path):
    path, netlists = write_cases(tmp_path, GOOD_CASE + GOOD_CASE.split("\n", 2)[2])
    with pytest.raises(CaseError):
        bench.read_cases(path, header.vdd, netlists)


# ==============================================================================
# ngspice sets
# ==============================================================================

def set_members(header):
    ramp = (np.array([0.0, 50e-12]), np.array([0.0, header.vdd]))
    hold = (np.array([0.0]), np.array([0.0]))
    return [
        reference.Member({"A": ramp, "B": hold}, {"Y": (2e-15, ())}, 1e-9),
        reference.Member({"A": hold, "B": ramp}, {"Y": (1e-15, ((500.0, 3e-15),))}, 2e-9),
        reference.Member({"A": ramp, "B": hold}, {"Y": (1e-15, ((100.0, 1e-15), (100.0, 1e-15)))}, 2e-9),
    ]


def test_a_set_deck_alters_every_source_and_load_per_member(header, tmp_path):
    cell = parse_cell(".subckt nand_test A B VGND VNB VPB VPWR Y\n.ends\n")
    text = reference.set_deck_text(cell, tmp_path / "n.spice", header, set_members(header), ["Y"])
    runs = text[text.index(".control"):]
    assert runs.count("tran ") == 3 and runs.count("write member_") == 3
    members = runs.split("write member_")
    assert "alter rload_y_1 1.000000e+00" in members[0] and "alter cfar_y_2 0.000000e+00" in members[0]
    assert "alter rload_y_1 5.000000e+02" in members[1] and "alter cfar_y_1 3.000000e-15" in members[1]
    assert "alter rload_y_2 1.000000e+00" in members[1] and "alter cfar_y_2 0.000000e+00" in members[1]
    assert "alter rload_y_2 1.000000e+02" in members[2] and "alter cfar_y_2 1.000000e-15" in members[2]
    assert "rload_y_2 Y_1 Y_2" in text and "cfar_y_2 Y_2 0" in text
    assert runs.count("alter @vin_a[pwl]") == 3 and runs.count("alter @vin_b[pwl]") == 3
    assert f".temp {header.temperature:g}" in text


def test_a_set_member_without_its_raw_file_fails(header, tmp_path, monkeypatch):
    cell = parse_cell(".subckt nand_test A B VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(reference, "run_deck", lambda text, folder, name="run": "")
    with pytest.raises(SpiceError, match="wrote no transient"):
        reference.run_set(cell, tmp_path / "n.spice", header, set_members(header), ["Y"], tmp_path)


def test_members_of_a_set_must_drive_the_same_inputs(header, tmp_path):
    cell = parse_cell(".subckt nand_test A B VGND VNB VPB VPWR Y\n.ends\n")
    members = set_members(header)
    members[1].drives.pop("B")
    with pytest.raises(SpiceError):
        reference.set_deck_text(cell, tmp_path / "n.spice", header, members, ["Y"])


# ==============================================================================
# Hand check
# ==============================================================================

def closed_form(times, case, resistance, load, vdd):
    """Node voltages of a resistor driving a pi load from a PWL ramp, mode by mode."""
    (pi_resistance, far), = load.segments
    conductance = np.array([[1.0 / resistance + 1.0 / pi_resistance, -1.0 / pi_resistance],
                            [-1.0 / pi_resistance, 1.0 / pi_resistance]])
    capacitance = np.diag([load.near, far])
    matrix = -np.linalg.solve(capacitance, conductance)
    rates, vectors = np.linalg.eig(matrix)
    drive = np.linalg.solve(vectors, np.linalg.solve(capacitance, [1.0 / resistance, 0.0]))
    start, end = case.volts
    ramp = case.times[1] - case.times[0]
    slope = (end - start) / ramp
    values = np.zeros((len(times), 2))
    for number, time in enumerate(times):
        # the node starts at rest at the first level, so only the change is solved
        inside = min(time, ramp)
        modes = drive * slope * (np.exp(rates * inside) - 1.0 - rates * inside) / rates ** 2
        if time > ramp:
            held = drive * slope * ramp
            modes = (modes + held / rates) * np.exp(rates * (time - ramp)) - held / rates
        values[number] = start + np.real(vectors @ modes)
    return values[:, 0]


def level_time(times, wave, level, edge):
    """Time at which a monotonic wave passes the level, by interpolation."""
    if edge == "rise":
        return float(np.interp(level, wave, times))
    return float(np.interp(-level, -wave, times))


def test_bench_against_the_closed_form_of_a_linear_driver(header, tmp_path):
    # the levels are the kit's 50 %, 20 % and 80 % of 1.8 V, written out so that a fault in
    # the header's thresholds or in the crossing code cannot move the expected values
    assert header.vdd == 1.8
    middle, low, high = 0.9, 0.36, 1.44
    cell, netlist, cases = bench.read_cases(HAND / "rc_driver.toml", header.vdd,
                                            lambda name: HAND / f"{name}.spice")
    outcomes = bench.run_cases([(cell, netlist, cases)], {}, header, Options(), False, tmp_path, workers=1,
                               log=lambda line: None)
    resistance = cell.resistors[0].value
    assert resistance == pytest.approx(1e3, rel=1e-6, abs=0)
    for outcome in outcomes:
        assert outcome.passed, outcome.failure
        case = outcome.case
        edge = case.outputs["Y"]
        assert edge == case.edge
        times = np.linspace(0.0, 400e-12, 40001)
        exact = closed_form(times, case, resistance, case.loads[0], header.vdd)
        first, second = (low, high) if edge == "rise" else (high, low)
        start = 15e-12
        expected = {
            "delay": level_time(times, exact, middle, edge) - start,
            "slew_first": level_time(times, exact, first, edge) - start,
            "slew_second": level_time(times, exact, second, edge) - start,
        }
        expected["slew"] = expected["slew_second"] - expected["slew_first"]
        assert expected["slew"] > 0.0
        assert sorted(item.mark for item in outcome.figures) == sorted(expected)
        for item in outcome.figures:
            assert item.edge == edge
            assert item.navolt == pytest.approx(expected[item.mark], rel=0.005, abs=0.05e-12), (case.name, item.mark)
            assert item.ngspice == pytest.approx(expected[item.mark], rel=0.005, abs=0.05e-12), (case.name, item.mark)

    # Elmore delay of the pi, R1 (C1 + C2) + R2 C2 = 17 ps, with a step; the 50 % point of the
    # near end comes before ln 2 of it, because the far capacitor is shielded by R2
    load = cases[0].loads[0]
    step = Case("step", "rc_driver", "A->Y", "hand", "A", "rise", np.array([0.0, 1e-18]),
                np.array([0.0, header.vdd]), {}, {"Y": "rise"}, [load])
    times = np.linspace(0.0, 400e-12, 40001)
    exact = closed_form(times, step, resistance, load, header.vdd)
    (pi_resistance, far), = load.segments
    elmore = resistance * load.total + pi_resistance * far
    delay = level_time(times, exact, middle, "rise")
    assert elmore == pytest.approx(17e-12, rel=1e-6, abs=0)
    assert 0.8 * np.log(2.0) * elmore < delay < np.log(2.0) * elmore


def test_two_sets_of_one_cell_keep_their_own_ngspice_runs(header, tmp_path):
    cell, netlist, cases = bench.read_cases(HAND / "rc_driver.toml", header.vdd,
                                            lambda name: HAND / f"{name}.spice")
    heavier = [Case(**{**case.__dict__, "loads": [Load("Y", 20 * case.loads[0].near, case.loads[0].segments)]})
               for case in cases]
    outcomes = bench.run_cases([(cell, netlist, cases), (cell, netlist, heavier)], {}, header, Options(), False,
                               tmp_path, workers=2, log=lambda line: None)
    assert all(outcome.passed for outcome in outcomes)
    light = {item.mark: item.ngspice for item in outcomes[0].figures}
    heavy = {item.mark: item.ngspice for item in outcomes[2].figures}
    assert heavy["delay"] > 3.0 * light["delay"]


def test_the_bank_is_stacked_before_the_workers_fork(header, models, tmp_path, monkeypatch):
    # each worker stacking its own bank ran CI out of memory, so the pool must find it built
    from navolt.stage import network
    cell, netlist, cases = bench.read_cases(CASES / "inv_1.toml", header.vdd,
                                            lambda name: EXTRACTED / f"{name}.spice")
    network.BANKS.clear()
    seen = []

    class Forked(Exception):
        pass

    def pool_map(function, jobs, workers):
        seen.append(any(entry[0] is models for entry in network.BANKS.values()))
        raise Forked

    monkeypatch.setattr(bench, "pool_map", pool_map)
    with pytest.raises(Forked):
        bench.run_cases([(cell, netlist, cases[:1])], models, header, Options(), False, tmp_path, workers=2,
                        log=lambda line: None)
    assert seen == [True]


# ==============================================================================
# Generator
# ==============================================================================

@pytest.mark.parametrize("name", cell_list("characterised"))
def test_the_generator_gives_the_committed_cases_again(header, models, name):
    full = kit.full_name(name)
    prepared = prepare(full, models, header)
    text = generator.generate(full, prepared.arcs, read_grid(full), header,
                              "between the points of the committed grid")
    assert text == (CASES / f"{name}.toml").read_text()


@pytest.mark.parametrize("name", cell_list("characterised"))
def test_ramp_cases_lie_between_the_committed_grid_points(header, name):
    full = kit.full_name(name)
    grid = read_grid(full)
    _, _, cases = bench.read_cases(CASES / f"{name}.toml", header.vdd, lambda cell: EXTRACTED / f"{cell}.spice")
    ramps = [case for case in cases if case.kind == "ramp"]
    assert ramps
    for case in ramps:
        slew = (case.times[1] - case.times[0]) * header.slew_span(case.edge) / header.slew_derate_from_library
        load = case.loads[0].total
        for value, axis in ((slew, grid.slews), (load, grid.loads)):
            index = int(np.searchsorted(axis, value)) - 1
            assert 0 <= index < len(axis) - 1
            share = np.log(value / axis[index]) / np.log(axis[index + 1] / axis[index])
            assert 0.25 - 1e-6 <= share <= 0.75 + 1e-6, (case.name, value)


@pytest.mark.parametrize("name", cell_list("characterised"))
def test_every_arc_and_edge_has_cases(header, models, name):
    full = kit.full_name(name)
    arcs = prepare(full, models, header).arcs
    _, _, cases = bench.read_cases(CASES / f"{name}.toml", header.vdd, lambda cell: EXTRACTED / f"{cell}.spice")
    covered = {(case.arc, case.edge) for case in cases}
    assert covered == {(arc.label, edge) for arc in arcs for edge in ("rise", "fall")}
    kinds = {case.kind for case in cases}
    assert {"ramp", "tail", "two-slope", "shoulder", "lead-in", "fast-light", "ladder"} <= kinds


def test_every_shape_crosses_the_middle_once():
    rng = np.random.default_rng(1)
    for kind in ("ramp",) + generator.SHAPES:
        for _ in range(20):
            times, shares = generator.shape(kind, 100e-12, rng)
            assert np.all(np.diff(times) > 0.0) and shares[0] == 0.0 and shares[-1] == 1.0
            above = shares > 0.5
            assert np.count_nonzero(above[1:] != above[:-1]) == 1, kind


def test_an_unknown_shape_fails():
    with pytest.raises(CaseError):
        generator.shape("square", 100e-12, np.random.default_rng(1))


# ==============================================================================
# Model choice
# ==============================================================================

@pytest.mark.xfail(strict=True, reason="listed miss: with the drain-source capacitance folded into Cdb and "
                   "Csb, nor3_4-013 Y fall slew_first comes out 9.73 ps (94 %) early against ngspice; "
                   "navolt keeps Cds as its own element, which meets the bound")
def test_folded_drain_source_capacitance_on_the_nor3_4_stack(header, models, tmp_path):
    cell, netlist, cases = bench.read_cases(CASES / "nor3_4.toml", header.vdd,
                                            lambda name: EXTRACTED / f"{name}.spice")
    chosen = [case for case in cases if case.name == "nor3_4-013"]
    outcomes = bench.run_cases([(cell, netlist, chosen)], models, header, Options(), True, tmp_path,
                               workers=1, log=lambda line: None)
    assert outcomes[0].passed, bench.figure_text(bench.worst(outcomes[0].figures))
