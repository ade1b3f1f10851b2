# ------------------------------------------------------------------------------
# test_solver.py    stage solver against hand values and ngspice
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from navolt import kit
from navolt.stage import measure, solver
from navolt.devices.netlist import parse_cell, read_cell
from navolt.stage.reference import run_stage
from navolt.stage.solver import Options, SolveError, Watch, solve
from navolt.devices.tables import MARGIN, Grid
from navolt.stage.network import GROUND, DeviceOutOfGrid, Element, Pwl, Stage, StageError

VDD = 1.8

ROOT = Path(__file__).resolve().parent.parent
RC_CELL = """
.subckt rc_stage A Y
.ends
"""


def rc_solve(header, options, resistance=1e3, capacitance=10e-15):
    cell = parse_cell(RC_CELL)
    edge = 1e-16
    drive = {"A": Pwl([0.0, edge], [[0.0, header.vdd]])}
    load = [Element("r", "A", "Y", resistance), Element("c", "Y", GROUND, capacitance)]
    stage = Stage(cell, {}, header.vdd, drive, load)
    return solve(stage, Watch(edges={"Y": ["rise"]}), options)


# ==============================================================================
# Linear RC stage
# ==============================================================================

def test_rc_step_matches_the_analytic_response(header):
    tau = 1e3 * 10e-15
    result = rc_solve(header, Options())
    times, output = result.wave("Y", 0)
    delay = measure.crossing(times, output, 0.5 * header.vdd, "rise")
    slew = measure.slew(times, output, header, "rise", header.vdd)
    assert delay == pytest.approx(math.log(2.0) * tau, rel=0.005, abs=0)
    assert slew == pytest.approx(math.log(4.0) * tau, rel=0.005, abs=0)


def test_rc_step_with_backward_euler(header):
    tau = 1e3 * 10e-15
    result = rc_solve(header, Options(formula="be", lte_volts=0.05e-3))
    delay = measure.crossing(*result.wave("Y", 0), 0.5 * header.vdd, "rise")
    assert delay == pytest.approx(math.log(2.0) * tau, rel=0.01, abs=0)


def test_a_rejected_step_is_refactorised_at_the_new_step(header, monkeypatch):
    calls = []
    original = solver.chord_step

    def recording(stage, chord, members, voltages, guess, delta_fixed, coefficient, step, trapezoidal, *rest):
        def held():
            return (float(chord.step[members[0]]), bool(chord.trapezoidal[members[0]]))
        key = (float(step[0]), bool(trapezoidal[0]))
        entry = held()
        outcome = original(stage, chord, members, voltages, guess, delta_fixed, coefficient, step, trapezoidal,
                           *rest)
        calls.append((key, entry, held()))
        return outcome

    monkeypatch.setattr(solver, "chord_step", recording)
    result = rc_solve(header, Options(lte_volts=1e-9, start_level=8, halving_limit=20))
    assert result.rejections > 0
    halved = [(key, entry, after) for (previous, _, _), (key, entry, after) in zip(calls, calls[1:])
              if key[0] < previous[0]]
    assert halved
    for key, entry, after in halved:
        assert entry != key
        assert after == key


def test_members_of_unlike_time_constants_match_the_rc_response(header):
    # a 10 ps and a 10 ns time constant in one batch, each on its own steps
    cell = parse_cell(RC_CELL)
    capacitances = np.array([10e-15, 10e-12])
    for order in (slice(None), slice(None, None, -1)):
        values = capacitances[order]
        drive = {"A": Pwl([0.0, 1e-16], [[0.0, header.vdd]])}
        load = [Element("r", "A", "Y", 1e3), Element("c", "Y", GROUND, values)]
        stage = Stage(cell, {}, header.vdd, drive, load)
        result = solve(stage, Watch(edges={"Y": ["rise", "rise"]}), Options(formula="be", lte_volts=0.05e-3))
        for member, capacitance in enumerate(values):
            delay = measure.crossing(*result.wave("Y", member), 0.5 * header.vdd, "rise")
            assert delay == pytest.approx(math.log(2.0) * 1e3 * capacitance, rel=0.01, abs=0), (member, capacitance)


def inverter_figures(header, models, times, values, loads, options):
    """inv_1 with A rising on the given PWL into each member's load, and each member's
    delay and slew."""
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice")
    stage = Stage(cell, models, header.vdd, {"A": Pwl(times, values)}, [Element("c", "Y", GROUND, loads)])
    result = solve(stage, Watch(edges={"Y": ["fall"] * len(loads)}), options)
    figures = []
    for member in range(len(loads)):
        figures.append((
            measure.delay(*result.wave("A", member), "rise", *result.wave("Y", member), "fall", header,
                          header.vdd),
            measure.slew(*result.wave("Y", member), header, "fall", header.vdd),
        ))
    return result, figures


def inverter_batch(header, models, loads, options):
    times, values = measure.ramp(0.0, 20e-12, "rise", header, header.vdd)
    return inverter_figures(header, models, times, np.tile(values, (len(loads), 1)), np.asarray(loads),
                            options)[1]


def test_a_light_member_keeps_its_single_solve_in_either_order(header, models):
    # 0.5 fF beside two members at 100 fF, solved by backward Euler; the light member
    # must keep the crossings of its own single-member solve to 0.5 % or 0.1 ps
    options = Options(formula="be")
    alone = inverter_batch(header, models, [0.5e-15], options)[0]
    first = inverter_batch(header, models, [0.5e-15, 100e-15, 100e-15], options)
    last = inverter_batch(header, models, [100e-15, 100e-15, 0.5e-15], options)
    for light in (first[0], last[2]):
        for ours, own in zip(light, alone):
            assert abs(ours - own) <= max(0.005 * abs(own), 0.1e-12), (light, alone)
    for one, other in zip(first, reversed(last)):
        assert one == pytest.approx(other, rel=1e-3, abs=0.05e-12)


# ==============================================================================
# Members with their own corners
# ==============================================================================

def test_a_pwl_of_own_corners_gives_each_member_its_value():
    pwl = Pwl([[0.0, 10e-12, 30e-12], [5e-12, 20e-12, 40e-12]], [[0.0, 1.0, 3.0], [2.0, 0.0, 1.0]])
    members = np.array([0, 1, 1, 0])
    np.testing.assert_allclose(pwl.at(np.array([5e-12, 0.0, 30e-12, 50e-12]), members),
                               [0.5, 2.0, 0.5, 3.0], rtol=1e-12)
    # exactly on the corners, either way round
    np.testing.assert_array_equal(pwl.at(np.array([10e-12, 40e-12]), np.array([0, 1])), [1.0, 1.0])
    np.testing.assert_array_equal(pwl.at(np.array([40e-12, 10e-12]), np.array([1, 0])), [1.0, 1.0])


def test_a_pwl_of_shared_corners_and_one_row_serves_every_member():
    pwl = Pwl([0.0, 10e-12], [[0.0, 1.8]])
    np.testing.assert_allclose(pwl.at(np.array([2.5e-12, 20e-12, -1.0]), np.array([0, 5, 9])), [0.45, 1.8, 0.0])


@pytest.mark.parametrize("times, values, match", [
    ([[0.0, 1e-12], [0.0, 2e-12]], [[0.0, 1.0]] * 3, "corner times for 2 members"),
    ([[0.0, 1e-12], [2e-12, 2e-12]], [[0.0, 1.0]] * 2, "must increase"),
    ([0.0, 1e-12], [[0.0, 1.0, 2.0]], "do not match"),
])
def test_a_garbled_pwl_is_refused(times, values, match):
    with pytest.raises(StageError, match=match):
        Pwl(times, values)


def ramp_batch(header, models, ramps, loads):
    """inv_1 with A rising over each member's own ramp time into its own load."""
    times = np.array([[0.0, ramp] for ramp in ramps])
    values = np.tile([0.0, header.vdd], (len(ramps), 1))
    return inverter_figures(header, models, times, values, np.asarray(loads), Options())


def test_members_with_their_own_corners_keep_their_single_solves(header, models):
    ramps = [5e-12, 200e-12, 1.5e-9]
    loads = [0.5e-15, 100e-15, 20e-15]
    alone = [ramp_batch(header, models, [ramp], [load])[1][0] for ramp, load in zip(ramps, loads)]
    for order in ([0, 1, 2], [2, 1, 0]):
        result, figures = ramp_batch(header, models, [ramps[i] for i in order], [loads[i] for i in order])
        assert len(set(result.counts)) == len(order)
        for position, member in enumerate(order):
            for ours, own in zip(figures[position], alone[member]):
                assert abs(ours - own) <= max(0.005 * abs(own), 0.1e-12), (member, ours, own)


def test_the_line_bound_holds_between_samples_of_a_slow_edge(header, models):
    # inv_1 with A falling over 0.87 ns into 8.4 fF, against steps 100 times tighter.
    # Crossings are read by a straight line between samples, which must stay within the
    # bound of the solve's own samples; without the bound it strays three times as far.
    from navolt.library import characterise
    prepared = characterise.prepare("sky130_fd_sc_hd__inv_1", models, header)

    def wave(options):
        _, result, _ = characterise.batch(prepared.cell, models, header, prepared.arcs, prepared.inputs,
                                          prepared.outputs, [0.873056e-9], "fall", [8.39643e-15], options)
        return result.wave("Y", 0)

    fine_times, fine = wave(Options(lte_volts=0.002e-3, lte_coulombs=0.01e-18))
    for options, bound in ((Options(), None), (Options(line_volts=1.0), 2 * Options().line_volts)):
        times, values = wave(options)
        middle = 0.5 * (times[1:] + times[:-1])
        line = np.max(np.abs(0.5 * (values[1:] + values[:-1]) - np.interp(middle, fine_times, fine)))
        samples = np.max(np.abs(values - np.interp(times, fine_times, fine)))
        if bound is None:
            assert line <= options.line_volts + samples
        else:
            assert line > bound


def test_the_charge_bound_keeps_the_energy_of_a_slow_heavy_point(header, models):
    # nor3_4 B rising over 1.29 ns into 180 fF gives 2.89 fJ of fall energy with steps 100
    # times tighter; without the charge bound the default steps give 11 % more
    from navolt.library import characterise
    prepared = characterise.prepare("sky130_fd_sc_hd__nor3_4", models, header)
    arc = [arc for arc in prepared.arcs if arc.pin == "B"]
    energies = {}
    for label, options in (("default", Options()), ("loose", Options(lte_coulombs=1.0)),
                           ("tight", Options(lte_volts=0.002e-3, lte_coulombs=0.01e-18))):
        stage, result, members = characterise.batch(
            prepared.cell, models, header, arc, prepared.inputs, prepared.outputs, [1.29102e-9], "rise",
            [0.18e-12], options)
        energies[label] = characterise.measure_batch(stage, result, members, header, "rise", options)[0][2]
    error = abs(energies["default"] - energies["tight"])
    assert error <= 0.05 * abs(energies["tight"])
    assert error < 0.5 * abs(energies["loose"] - energies["tight"])


# ==============================================================================
# Step bounds
# ==============================================================================

@pytest.mark.parametrize("figure", ["error", "bend", "charge"])
def test_a_step_just_past_each_bound_is_refused(figure):
    options = Options()
    bounds = {"error": options.lte_volts, "bend": options.line_volts, "charge": options.lte_coulombs}
    for share, refused in ((1.001, True), (0.999, False)):
        values = {name: np.array([0.01 * bound]) for name, bound in bounds.items()}
        values[figure] = np.array([share * bounds[figure]])
        too_large, small = solver.step_verdict(values["error"], values["bend"], values["charge"], options)
        assert bool(too_large[0]) == refused and not small[0]


@pytest.mark.parametrize("figure, room", [("error", 16.0), ("bend", 4.0), ("charge", 16.0)])
def test_a_step_grows_only_with_room_in_every_bound(figure, room):
    options = Options()
    bounds = {"error": options.lte_volts, "bend": options.line_volts, "charge": options.lte_coulombs}
    for share, grows in ((0.999 / room, True), (1.001 / room, False)):
        values = {name: np.array([0.01 * bound]) for name, bound in bounds.items()}
        values[figure] = np.array([share * bounds[figure]])
        too_large, small = solver.step_verdict(values["error"], values["bend"], values["charge"], options)
        assert bool(small[0]) == grows and not too_large[0]


def test_a_step_without_its_figures_is_kept_and_does_not_grow():
    nan = np.array([np.nan])
    too_large, small = solver.step_verdict(nan, nan, nan, Options())
    assert not too_large[0] and not small[0]


def test_the_error_estimates_read_only_the_points_they_are_given():
    # slots older than a member's count hold NaN, as after a corner, and must not be read
    times = np.array([[np.nan, np.nan, 0.0, 1e-12], [np.nan, 0.0, 1e-12, 3e-12], [0.0, 1e-12, 3e-12, 6e-12]] * 2)
    values = np.stack([np.zeros(4), np.zeros(4)], axis=-1)[None].repeat(6, axis=0)
    values[:, :, 0] = [0.0, 0.0, 0.0, 0.0]
    values[:, :, 0] = np.where(np.isnan(times), np.nan, (times * 1e11) ** 3)
    count = np.array([2, 3, 4, 2, 3, 4])
    trapezoidal = np.array([True, True, True, False, False, False])
    error, bend = solver.lte_estimate(times, values, count, trapezoidal, outputs=(0,))
    np.testing.assert_array_equal(np.isfinite(error), [False, False, True, False, True, True])
    np.testing.assert_array_equal(np.isfinite(bend), [False, True, True, False, True, True])
    # a cubic: the third divided difference is exactly its cubic coefficient
    assert error[2] == pytest.approx((3e-12) ** 3 / 2.0 * 1e33, rel=1e-6, abs=0)


def test_the_first_step_after_every_corner_starts_small(header, models, monkeypatch):
    # inv_1 with A's ramp broken at 200 ps and 350 ps; a member lands on each corner and
    # must restart at the start level however large its step was before, and no error
    # estimate may reach back across a corner
    times = [[0.0, 200e-12, 350e-12, 700e-12]]
    values = [[0.0, 0.6, 0.7, header.vdd]]
    windows = []
    original = solver.lte_estimate

    def recording(candidate_times, candidate_values, count, trapezoidal, outputs=()):
        windows.extend(row[-number:] for row, number in zip(candidate_times, count))
        return original(candidate_times, candidate_values, count, trapezoidal, outputs)

    monkeypatch.setattr(solver, "lte_estimate", recording)
    result, _ = inverter_figures(header, models, times, values, np.array([20e-15]), Options())
    for window in windows:
        assert not any(window[0] < corner < window[-1] for corner in times[0]), window
    own = result.member_times(0)
    start = Options().step(Options().start_level)
    for corner in times[0][1:]:
        landing = int(np.flatnonzero(np.isclose(own, corner, rtol=0.0, atol=1e-18))[0])
        assert own[landing] - own[landing - 1] > start
        assert own[landing + 1] - own[landing] <= start * (1.0 + 1e-9)


def test_samples_grow_past_their_first_size_and_pad_with_the_last_point():
    samples = solver.Samples(np.zeros(3), np.zeros((3, 2)), 1)
    for number in range(1, 301):
        samples.add(np.array([0, 2]), np.full(2, number * 1e-12), np.full((2, 2), float(number)),
                    np.full((2, 1), -float(number)))
    times, voltages, charges = samples.padded()
    np.testing.assert_array_equal(samples.counts, [301, 1, 301])
    assert times.shape == (3, 301) and times[0, -1] == 300e-12 and voltages[2, 150, 0] == 150.0
    np.testing.assert_array_equal(times[1], np.zeros(301))
    assert charges[0, -1, 0] == -300.0


def test_rows_outside_the_tables_are_found_one_at_a_time():
    def evaluate(rows):
        if set(rows.tolist()) & {1, 3}:
            raise DeviceOutOfGrid(f"row {rows[0]} is outside the table")
    reasons = {}
    outside = solver.rows_outside(evaluate, 5, reasons)
    np.testing.assert_array_equal(outside, [False, True, False, True, False])
    assert reasons == {1: "row 1 is outside the table", 3: "row 3 is outside the table"}


def test_a_member_driven_past_the_tables_fails_by_member_and_device(header, models):
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice")
    drive = Pwl([[0.0, 50e-12], [0.0, 50e-12]], [[0.0, header.vdd], [0.0, 3.4]])
    stage = Stage(cell, models, header.vdd, {"A": drive}, [Element("c", "Y", GROUND, [5e-15, 5e-15])])
    with pytest.raises(SolveError, match=r"in member 1 .*member 1, device X0 .* is outside the table"):
        solve(stage, Watch(edges={"Y": ["fall", "fall"]}), Options())


def test_movement_over_the_span_before_each_sample():
    times = np.array([0.0, 50e-12, 100e-12, 200e-12, 300e-12])
    slow = np.array([0.0, 0.5e-3, 1.0e-3, 2.0e-3, 3.0e-3])
    fast = np.array([0.0, 0.0, 0.0, 0.0, 10e-3])
    for order in ((slow, fast), (fast, slow)):
        moved = solver.movement(times, np.stack(order, axis=-1)[None], 100e-12)[0]
        assert np.all(np.isinf(moved[:2]))
        assert moved[2:] == pytest.approx([1.0e-3, 1.0e-3, 10e-3], rel=1e-6, abs=0)
    # a quarter of the way into an interval
    moved = solver.movement(times, slow[None, :, None], 125e-12)[0]
    assert moved[3] == pytest.approx(2.0e-3 - 0.75e-3, rel=1e-6, abs=0)


def test_a_quiet_watch_waits_for_a_slow_inner_node(header):
    # the output settles within a few ps, the far node of a 10 ns RC keeps moving
    cell = parse_cell(RC_CELL)
    drive = {"A": Pwl([0.0, 1e-16], [[0.0, header.vdd]])}
    load = [Element("c", "Y", GROUND, 1e-18), Element("r", "A", "Y", 10.0),
            Element("r", "Y", "Z", 1e6), Element("c", "Z", GROUND, 10e-15)]
    quick = solve(Stage(cell, {}, header.vdd, drive, load), Watch(edges={"Y": ["rise"]}), Options())
    rested = solve(Stage(cell, {}, header.vdd, drive, load), Watch(edges={"Y": ["rise"]}, quiet=True), Options())
    band = Options().settle * header.vdd
    assert quick.node("Z")[0, -1] < 0.5 * header.vdd
    # at rest once Z moves less than the band in 100 ps, so within 0.18 V of the rail on a 10 ns RC
    assert rested.node("Z")[0, -1] >= header.vdd - 1.05 * band * 10e-9 / 100e-12
    moved = solver.movement(rested.times[0], rested.voltages[:, :, rested.names.index("Z")][..., None],
                            Options().quiet_time)[0]
    assert moved[-1] <= band < moved[-2]


def test_step_limit_fails_with_the_time_reached(header):
    with pytest.raises(SolveError, match="step limit reached at"):
        rc_solve(header, Options(step_limit=5))


def test_a_stage_at_rest_off_its_rail_fails_by_count(header, models):
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice")
    stage = Stage(cell, models, header.vdd, {"A": Pwl([0.0, 100e-12], [[0.0, 0.5 * header.vdd]])},
                  [Element("c", "Y", GROUND, 10e-15)])
    options = Options()
    with pytest.raises(SolveError, match="at rest .* without ending"):
        solve(stage, Watch(edges={"Y": ["fall"]}), options)
    with pytest.raises(SolveError, match="step limit"):
        solve(stage, Watch(edges={"Y": ["fall"]}), Options(rest_steps=options.step_limit + 1, step_limit=2000))


# ==============================================================================
# Cells
# ==============================================================================

def test_a_node_past_the_tables_fails_by_name_with_its_voltage(header, models):
    # 200 fF from A to Y kicks Y far above VDD plus the margin on a 1 ps edge
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice")
    stage = Stage(cell, models, header.vdd, {"A": Pwl([0.0, 1e-12], [[0.0, header.vdd]])},
                  [Element("c", "A", "Y", 200e-15), Element("c", "Y", GROUND, 1e-15)])
    assert stage.high == pytest.approx(header.vdd + MARGIN, abs=1e-6)
    with pytest.raises(SolveError, match=r"Y held at the table edge \(2\.450 V\) on its way to") as caught:
        solve(stage, Watch(edges={"Y": ["fall"]}), Options())
    reached = float(re.search(r"on its way to (-?[0-9.]+) V", str(caught.value)).group(1))
    assert reached > header.vdd + MARGIN


def test_the_device_tables_reach_the_margin_on_every_terminal():
    grid = Grid()
    span = VDD + 2.0 * MARGIN
    assert grid.vgs[0] <= -span and grid.vgs[-1] >= span
    assert grid.vds[-1] >= span
    assert grid.vbs[0] <= -(VDD + MARGIN) and grid.vbs[-1] >= MARGIN
    assert grid.vj[0] <= -(VDD + MARGIN) and grid.vj[-1] >= MARGIN


def test_static_output_that_switches_fails_by_name(header, models):
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice")
    times, values = measure.ramp(0.0, 100e-12, "rise", header, header.vdd)
    stage = Stage(cell, models, header.vdd, {"A": Pwl(times, [values])},
                  [Element("c", "Y", GROUND, 10e-15)])
    with pytest.raises(SolveError, match="static output Y"):
        solve(stage, Watch(edges={"Y": [None]}), Options())


@pytest.mark.parametrize("coupling, peak, passes", [(0.20e-15, 0.1796, True), (0.22e-15, 0.1829, False)])
def test_a_static_output_just_past_its_band_fails_by_name(header, models, coupling, peak, passes):
    # nand2_1 with B low holds Y high while A rises in 20 ps; a coupling from A to Y sets the bump
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__nand2_1.spice")
    drives = {"A": Pwl([0.0, 20e-12], [[0.0, header.vdd]]), "B": Pwl([0.0], [[0.0]])}
    load = [Element("c", "Y", GROUND, 2e-15), Element("c", "A", "Y", coupling)]
    stage = Stage(cell, models, header.vdd, drives, load)
    watch = Watch(edges={"Y": [None]}, quiet=True)
    assert 0.1 * header.vdd == pytest.approx(0.18, rel=1e-6, abs=0)
    if passes:
        assert solve(stage, watch, Options()).static_peaks["Y"][0] == pytest.approx(peak, abs=1e-3)
    else:
        with pytest.raises(SolveError, match=r"static output Y moved 0\.18[0-9] V from its rail"):
            solve(stage, watch, Options())


def test_full_adder_sum_with_static_carry_ends(header, models):
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__fa_1.spice")
    times, values = measure.ramp(0.0, 100e-12, "rise", header, header.vdd)
    drives = {"A": Pwl(times, [values]), "B": Pwl([0.0], [[0.0]]), "CIN": Pwl([0.0], [[0.0]])}
    stage = Stage(cell, models, header.vdd, drives, [Element("c", "SUM", GROUND, 5e-15)])
    result = solve(stage, Watch(edges={"SUM": ["rise"], "COUT": [None]}), Options())
    assert np.max(result.steps) < 1000
    assert result.static_peaks["COUT"][0] < 0.1 * header.vdd


def test_every_column_of_the_capacitance_matrix_balances(header, models):
    # the bulk rows carry the charge of VPB and VNB, so no column may leak charge
    cell = read_cell(ROOT / "build" / "extracted" / "sky130_fd_sc_hd__nor3_4.spice")
    drives = {pin: Pwl([0.0], [[level]]) for pin, level in (("A", 0.3), ("B", 1.1), ("C", 1.8))}
    stage = Stage(cell, models, header.vdd, drives, [Element("c", "Y", GROUND, 5e-15)])
    voltages = np.tile(np.linspace(-0.2, 1.9, stage.count), (1, 1))
    voltages[:, :stage.fixed_count] = stage.fixed(0.0)
    capacitance = stage.capacitance(voltages)[0]
    scale = np.max(np.abs(np.diag(capacitance)))
    assert np.max(np.abs(capacitance.sum(axis=0))) <= 1e-9 * scale
    assert capacitance[stage.index["VPB"], stage.index["VPB"]] > 0.0
    assert capacitance[stage.index["VNB"], stage.index["VNB"]] > 0.0


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_inverter_against_ngspice(header, models, edge, tmp_path):
    path = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
    cell = read_cell(path)
    loads = np.array([1e-15, 10e-15, 50e-15])
    times, values = measure.ramp(0.0, 100e-12, edge, header, header.vdd)
    stage = Stage(cell, models, header.vdd, {"A": Pwl(times, np.tile(values, (3, 1)))},
                  [Element("c", "Y", GROUND, loads)])
    out_edge = "fall" if edge == "rise" else "rise"
    result = solve(stage, Watch(edges={"Y": [out_edge] * 3}), Options())
    for member, load in enumerate(loads):
        wave = run_stage(cell, path, header, {"A": (times, values)}, [Element("c", "Y", GROUND, load)],
                         1.3 * result.times[member, -1], ["A", "Y"], tmp_path / f"run{member}")
        for kind in ("delay", "slew"):
            if kind == "delay":
                ours = measure.delay(*result.wave("A", member), edge, *result.wave("Y", member), out_edge,
                                     header, header.vdd)
                theirs = measure.delay(wave["time"], wave["A"], edge, wave["time"], wave["Y"], out_edge,
                                       header, header.vdd)
            else:
                ours = measure.slew(*result.wave("Y", member), header, out_edge, header.vdd)
                theirs = measure.slew(wave["time"], wave["Y"], header, out_edge, header.vdd)
            assert abs(ours - theirs) <= max(0.05 * abs(theirs), 2e-12), (kind, load, ours, theirs)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_stacked_nor_against_ngspice(header, models, edge, tmp_path):
    path = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__nor3_4.spice"
    cell = read_cell(path)
    times, values = measure.ramp(0.0, 100e-12, edge, header, header.vdd)
    drives = {"A": Pwl(times, [values]), "B": Pwl([0.0], [[0.0]]), "C": Pwl([0.0], [[0.0]])}
    stage = Stage(cell, models, header.vdd, drives, [Element("c", "Y", GROUND, 1e-15)])
    out_edge = "fall" if edge == "rise" else "rise"
    result = solve(stage, Watch(edges={"Y": [out_edge]}), Options())
    wave = run_stage(cell, path, header, {"A": (times, values), "B": ([0.0], [0.0]), "C": ([0.0], [0.0])},
                     [Element("c", "Y", GROUND, 1e-15)], 1.3 * result.times[0, -1], ["A", "Y"], tmp_path)
    ours = measure.delay(*result.wave("A", 0), edge, *result.wave("Y", 0),
                         out_edge, header, header.vdd)
    theirs = measure.delay(wave["time"], wave["A"], edge, wave["time"], wave["Y"], out_edge, header, header.vdd)
    assert abs(ours - theirs) <= max(0.05 * theirs, 2e-12), (ours, theirs)


def test_leakage_held_nodes_settle_where_ngspice_puts_them(header, models, tmp_path):
    from navolt.stage.solver import operating_point
    from navolt.spice import run_deck
    path = ROOT / "build" / "extracted" / "sky130_fd_sc_hd__nor3_4.spice"
    cell = read_cell(path)
    levels = {"A": header.vdd, "B": 0.0, "C": 0.0}
    stage = Stage(cell, models, header.vdd, {p: Pwl([0.0], [[v]]) for p, v in levels.items()}, [])
    ours = operating_point(stage, stage.fixed(0.0), Options())[0]
    deck = "\n".join([
        "* leakage-held nodes",
        f'.lib "{kit.model_library()}" tt',
        f'.include "{path}"',
        f".temp {header.temperature:g}",
        *(f"v{p.lower()} {p} 0 {v:g}" for p, v in levels.items()),
        f"vpwr VPWR 0 {header.vdd:g}", f"vpb VPB 0 {header.vdd:g}", "vgnd VGND 0 0", "vnb VNB 0 0",
        f"x1 {' '.join(cell.ports)} {cell.name}",
        ".control", "op", "echo node $&v(x1.a_27_297#) $&v(x1.a_449_297#)", ".endc", ".end", "",
    ])
    words = [line for line in run_deck(deck, tmp_path).splitlines() if line.startswith("node ")][0].split()
    for name, value in zip(("a_27_297#", "a_449_297#"), words[1:]):
        assert ours[stage.index[name]] == pytest.approx(float(value), abs=0.01)


def test_rest_index_waits_for_the_last_moving_sample():
    times = np.arange(6) * 100e-12
    still = np.zeros((6, 1))
    moving = np.array([[0.0], [0.0], [0.0], [5e-3], [5e-3], [5e-3]])
    quiet = np.zeros(6, dtype=bool)
    assert solver.rest_index(times, still, quiet, 1.8e-3, 100e-12, 2) == 2
    assert solver.rest_index(times, moving, quiet, 1.8e-3, 100e-12, 0) == 4
    outside = quiet.copy()
    outside[4] = True
    assert solver.rest_index(times, moving, outside, 1.8e-3, 100e-12, 0) == 5
    outside[5] = True
    assert solver.rest_index(times, moving, outside, 1.8e-3, 100e-12, 0) is None
