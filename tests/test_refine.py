# ------------------------------------------------------------------------------
# test_refine.py    grid refinement and the starting grid
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from navolt import cli
from navolt.library import refine as refine_module
from navolt.library.characterise import Grid, read_grid, write_grid
from navolt.library.refine import (PROBE_LOADS, RefineError, estimates, misses, refine, split_grid, splits,
                                   start_grid, top_load, worst_transitions)

# values compare in ps and fF, where the absolute tolerance of pytest.approx (1e-12) is negligible
PS = 1e-12
FF = 1e-15

# corners in ps, every one different
CORNERS = np.array([[10.0, 14.0, 30.0],
                    [20.0, 27.0, 50.0],
                    [45.0, 61.0, 95.0]]) * PS


def bilinear_table(a, b, c, d, slew_count=3, load_count=3):
    """Solved table, in ps, of a + b s + c l + d s l on grid points and midpoints (index units)."""
    s = np.arange(2 * slew_count - 1)[:, None] / 2.0
    l = np.arange(2 * load_count - 1)[None, :] / 2.0
    return (a + b * s + c * l + d * s * l) * PS


# ==============================================================================
# Estimates
# ==============================================================================

def test_estimates_match_the_hand_values():
    found = estimates(CORNERS)

    # along slew: (10+20)/2, (14+27)/2, (30+50)/2 and (20+45)/2, (27+61)/2, (50+95)/2
    assert found.along_slew / PS == pytest.approx(np.array([[15.0, 20.5, 40.0],
                                                            [32.5, 44.0, 72.5]]), rel=1e-12, abs=0)

    # along load: (10+14)/2, (14+30)/2 and so on down to the last slew, (61+95)/2
    assert found.along_load / PS == pytest.approx(np.array([[12.0, 22.0],
                                                            [23.5, 38.5],
                                                            [53.0, 78.0]]), rel=1e-12, abs=0)

    # centres: (10+14+20+27)/4, (14+30+27+50)/4, (20+27+45+61)/4, (27+50+61+95)/4
    assert found.centre / PS == pytest.approx(np.array([[17.75, 30.25],
                                                        [38.25, 58.25]]), rel=1e-12, abs=0)


def test_solved_table_at_the_hand_values_splits_nothing():
    values = np.zeros((5, 5))
    values[::2, ::2] = CORNERS
    values[1::2, ::2] = np.array([[15.0, 20.5, 40.0], [32.5, 44.0, 72.5]]) * PS
    values[::2, 1::2] = np.array([[12.0, 22.0], [23.5, 38.5], [53.0, 78.0]]) * PS
    values[1::2, 1::2] = np.array([[17.75, 30.25], [38.25, 58.25]]) * PS
    found = splits(values, 3, 3)
    assert not found.slew.any() and not found.load.any()
    assert found.worst == pytest.approx(0.0, abs=1e-9)


# ==============================================================================
# Split limits
# ==============================================================================

# midpoint changed, and the intervals it splits when it misses
SLEW_MIDPOINT = ((1, 2), [True, False], [False, False])
LOAD_MIDPOINT = ((2, 3), [False, False], [False, True])


@pytest.mark.parametrize("where, slew, load", [SLEW_MIDPOINT, LOAD_MIDPOINT])
@pytest.mark.parametrize("share, sign, splits_it", [
    (0.02001, +1, True),
    (0.01999, +1, False),
    (0.02001, -1, True),
    (0.01999, -1, False),
])
def test_two_percent_limit(where, slew, load, share, sign, splits_it):
    # entries of 100 ps to 220 ps, where 2 % is above 0.4 ps
    values = bilinear_table(100.0, 20.0, 30.0, 5.0)
    estimate = values[where]
    values[where] = estimate / (1.0 - sign * share)
    assert abs(estimate - values[where]) / PS == pytest.approx(share * values[where] / PS, rel=1e-9, abs=0)

    found = splits(values, 3, 3)
    assert found.worst == pytest.approx(share / 0.02, rel=1e-6, abs=0)
    assert list(found.slew) == (slew if splits_it else [False, False])
    assert list(found.load) == (load if splits_it else [False, False])


@pytest.mark.parametrize("where, slew, load", [SLEW_MIDPOINT, LOAD_MIDPOINT])
@pytest.mark.parametrize("error, splits_it", [
    (0.4004, True), (0.3996, False), (-0.4004, True), (-0.3996, False),
])
def test_picosecond_limit_on_a_small_entry(where, slew, load, error, splits_it):
    # entries of 5 ps to 11 ps, where 2 % is below 0.4 ps
    values = bilinear_table(5.0, 1.0, 1.5, 0.25)
    values[where] += error * PS
    found = splits(values, 3, 3)
    assert found.worst == pytest.approx(abs(error) / 0.4, rel=1e-6, abs=0)
    assert list(found.slew) == (slew if splits_it else [False, False])
    assert list(found.load) == (load if splits_it else [False, False])


# ==============================================================================
# Cell centres
# ==============================================================================

@pytest.mark.parametrize("slew_error, load_error, slew, load", [
    (0.32, 0.20, [False, True], [False, False]),
    (0.20, 0.32, [False, False], [True, False]),
])
def test_centre_splits_the_axis_whose_midpoints_miss_more(slew_error, load_error, slew, load):
    # cell of slew interval 1 and load interval 0, every allowance 0.4 ps; its midpoints stay
    # inside their allowance (0.8 and 0.5 of it) while its centre misses by 1.5
    values = bilinear_table(5.0, 1.0, 1.5, 0.25)
    values[3, 1] += 0.6 * PS
    values[3, 2] += slew_error * PS
    values[2, 1] += load_error * PS
    found = splits(values, 3, 3)
    assert found.worst == pytest.approx(1.5, rel=1e-6, abs=0)
    assert list(found.slew) == slew
    assert list(found.load) == load


# ==============================================================================
# Garbled input
# ==============================================================================

def test_table_of_the_wrong_shape_fails():
    with pytest.raises(RefineError, match="shape"):
        splits(bilinear_table(5.0, 1.0, 1.5, 0.25)[:, :4], 3, 3)
    with pytest.raises(RefineError, match="shape"):
        splits(bilinear_table(5.0, 1.0, 1.5, 0.25), 3, 2)


@pytest.mark.parametrize("where", [(0, 0), (1, 2), (3, 3)])
def test_table_with_a_nan_fails(where):
    values = bilinear_table(5.0, 1.0, 1.5, 0.25)
    values[where] = np.nan
    with pytest.raises(RefineError, match="not a number"):
        splits(values, 3, 3)


def test_garbled_estimate_inputs_fail():
    with pytest.raises(RefineError, match="shape"):
        misses(np.ones((2, 3)) * PS, np.ones((2, 1)) * PS)
    with pytest.raises(RefineError, match="not a number"):
        misses(np.ones(2) * PS, np.array([1.0, np.inf]) * PS)
    with pytest.raises(RefineError, match="no interval"):
        estimates(CORNERS[:1])


def test_split_flags_of_the_wrong_length_fail():
    grid = Grid([5 * PS, 50 * PS, 500 * PS], [1 * FF, 10 * FF])
    with pytest.raises(RefineError, match="slew splits"):
        split_grid(grid, [True], [False])
    with pytest.raises(RefineError, match="load splits"):
        split_grid(grid, [True, False], [1])


# ==============================================================================
# Grid file
# ==============================================================================

def test_split_grid_reads_back_equal(tmp_path):
    path = tmp_path / "inv_1.toml"
    grid = Grid(np.array([0.005, 0.0112939, 0.664074, 1.5]) * 1e-9, np.array([0.0005, 0.00127934, 0.1403]) * 1e-12)
    split = split_grid(grid, [True, False, True], [False, True])

    # (0.664074 + 1.5) / 2 = 1.082037 ns, held as 1.08204 in the file
    assert split.slews[-2] * 1e9 == pytest.approx(1.08204, rel=1e-12, abs=0)
    write_grid("inv_1", split, "Round trip.", path)
    read = read_grid("inv_1", path)
    np.testing.assert_array_equal(read.slews, split.slews)
    np.testing.assert_array_equal(read.loads, split.loads)

    text = path.read_text()
    write_grid("inv_1", read, "Round trip.", path)
    assert path.read_text() == text


def test_hand_grid_reads_back_within_rounding(tmp_path):
    path = tmp_path / "inv_1.toml"
    grid = Grid(np.array([0.005, 0.0255105, 1.5]) * 1e-9, np.array([0.0005, 0.0214303, 0.141]) * 1e-12)
    write_grid("inv_1", grid, "Hand grid.", path)
    read = read_grid("inv_1", path)
    np.testing.assert_allclose(read.slews, grid.slews, rtol=1e-12)
    np.testing.assert_allclose(read.loads, grid.loads, rtol=1e-12)


# ==============================================================================
# Rounds
# ==============================================================================

def flat_delay(slews, loads):
    # bilinear in slew and load, so midpoints of any grid interpolate exactly
    return 20 * PS + 0.3 * slews[:, None] + 4e3 * loads[None, :] + 1e12 * slews[:, None] * loads[None, :]


def curved_delay(slews, loads):
    return 20 * PS + 0.3 * slews[:, None] ** 0.5 * 1e-5 + 4e3 * loads[None, :]


def fake_cell(monkeypatch, delay):
    calls = []

    def solve_points(cell, models, header, arcs, inputs, outputs, slews, loads):
        calls.append((len(slews), len(loads)))
        transition = 10 * PS + 1e4 * loads[None, :] + 0.5 * slews[:, None]
        return {("A", "rise", "delay"): delay(slews, loads),
                ("A", "rise", "transition"): np.broadcast_to(transition, (len(slews), len(loads))).copy()}

    monkeypatch.setattr(refine_module, "prepare",
                        lambda cell, models, header: SimpleNamespace(cell=None, inputs=["A"], outputs=["Y"], arcs=[]))
    monkeypatch.setattr(refine_module, "solve_points", solve_points)
    return calls


def starting_file(tmp_path):
    path = tmp_path / "inv_1.toml"
    write_grid("inv_1", Grid(np.geomspace(5 * PS, 1.5e-9, 3), np.geomspace(0.5 * FF, 100 * FF, 3)),
               "Test grid.", path)
    return path


def test_round_that_splits_nothing_ends_the_run_and_says_so(tmp_path, monkeypatch):
    calls = fake_cell(monkeypatch, flat_delay)
    path = starting_file(tmp_path)
    lines = []
    assert refine("inv_1", 3, None, None, log=lines.append, path=path) == 0
    assert calls == [(5, 5)]
    assert "# Written by navolt refine-grid. Round 1 split nothing: worst interpolation error" in path.read_text()
    assert len(read_grid("inv_1", path).slews) == 3
    assert "0 slew and 0 load intervals to split" in lines[0]


def test_run_stops_at_its_round_count(tmp_path, monkeypatch):
    calls = fake_cell(monkeypatch, curved_delay)
    path = starting_file(tmp_path)
    lines = []
    assert refine("inv_1", 2, None, None, log=lines.append, path=path) == 0
    assert len(calls) == 2
    text = path.read_text()
    assert "# Written by navolt refine-grid. Round 2 of 2 split" in text
    assert "No round has checked the split grid." in text
    assert lines[-1].endswith("round limit of 2 reached, the grid of the last split is not checked")
    assert len(read_grid("inv_1", path).slews) > 3


def test_no_round_fails(tmp_path, monkeypatch):
    calls = fake_cell(monkeypatch, flat_delay)
    with pytest.raises(RefineError, match="one round or more"):
        refine("inv_1", 0, None, None, path=starting_file(tmp_path))
    assert calls == []


def test_solved_nan_fails_naming_its_table(tmp_path, monkeypatch):
    def delay(slews, loads):
        values = flat_delay(slews, loads)
        values[1, 1] = np.nan
        return values

    fake_cell(monkeypatch, delay)
    path = starting_file(tmp_path)
    text = path.read_text()
    with pytest.raises(RefineError, match="A rise delay: solved table holds a value that is not a number"):
        refine("inv_1", 1, None, None, path=path)
    assert path.read_text() == text


def test_round_without_tables_fails(tmp_path, monkeypatch):
    fake_cell(monkeypatch, flat_delay)
    monkeypatch.setattr(refine_module, "solve_points", lambda *arguments: {})
    with pytest.raises(RefineError, match="round 1 solved no transition table"):
        refine("inv_1", 1, None, None, path=starting_file(tmp_path))


def test_rounds_of_zero_fail_on_the_command_line(monkeypatch, capsys):
    monkeypatch.setattr(cli, "load_device_models", lambda header: None)
    assert cli.main(["refine-grid", "inv_1", "--rounds", "0"]) == 1
    assert "navolt refine-grid: FAIL, refine-grid needs one round or more" in capsys.readouterr().out


# ==============================================================================
# Top load
# ==============================================================================

LOADS = np.array([2.5, 10.0, 40.0, 160.0]) * FF


@pytest.mark.parametrize("transitions, load", [
    # 1.5 ns between 375 ps at 10 fF and 6 ns at 40 fF, slope log(16)/log(4) = 2 in log-log,
    # so 10 fF * (1500 / 375) ** (1 / 2) = 20 fF
    ([300.0, 375.0, 6000.0, 9000.0], 20.0),
    # last interval, 375 ps at 40 fF and 6 ns at 160 fF, so 40 fF * 2 = 80 fF
    ([100.0, 200.0, 375.0, 6000.0], 80.0),
    # on the top load itself
    ([100.0, 200.0, 375.0, 1500.0], 160.0),
])
def test_top_load_matches_the_hand_value(transitions, load):
    assert top_load(LOADS, np.array(transitions) * PS) / FF == pytest.approx(load, rel=1e-12, abs=0)


@pytest.mark.parametrize("transitions", [
    [100.0, 200.0, 375.0, 1499.9],
    [1500.1, 2000.0, 3000.0, 6000.0],
])
def test_top_load_not_bracketed_fails(transitions):
    with pytest.raises(RefineError, match="1500 ps is not bracketed by the solved loads"):
        top_load(LOADS, np.array(transitions) * PS)


@pytest.mark.parametrize("loads, transitions, message", [
    (LOADS, [300.0, np.nan, 6000.0, 9000.0], "not a number"),
    (LOADS[::-1], [300.0, 375.0, 6000.0, 9000.0], "must increase"),
    (LOADS[:3], [300.0, 375.0, 6000.0, 9000.0], "loads against"),
    (LOADS, [0.0, 375.0, 6000.0, 9000.0], "must be positive"),
])
def test_garbled_top_load_input_fails(loads, transitions, message):
    with pytest.raises(RefineError, match=message):
        top_load(loads, np.array(transitions) * PS)


@pytest.mark.parametrize("rise, fall", [(900.0, 700.0), (700.0, 900.0)])
def test_worst_transition_is_taken_in_either_order(rise, fall):
    tables = {("A", "rise", "transition"): np.array([[100.0, rise], [5000.0, 5000.0]]) * PS,
              ("A", "fall", "transition"): np.array([[150.0, fall], [5000.0, 5000.0]]) * PS,
              ("A", "rise", "delay"): np.array([[9000.0, 9000.0], [9000.0, 9000.0]]) * PS}
    assert worst_transitions(tables) / PS == pytest.approx([150.0, 900.0], rel=1e-12, abs=0)


def test_worst_transition_without_a_table_fails():
    with pytest.raises(RefineError, match="no transition table"):
        worst_transitions({("A", "rise", "delay"): np.ones((1, 2)) * PS})


# ==============================================================================
# Starting grid
# ==============================================================================

def fake_probe(monkeypatch, top):
    def solve_points(cell, models, header, arcs, inputs, outputs, slews, loads):
        assert list(slews) == [5 * PS] and np.array_equal(loads, PROBE_LOADS)
        return {("A", "rise", "transition"): (1.5e-9 * loads / top)[None, :]}

    monkeypatch.setattr(refine_module, "prepare",
                        lambda cell, models, header: SimpleNamespace(cell=None, inputs=["A"], outputs=["Y"], arcs=[]))
    monkeypatch.setattr(refine_module, "solve_points", solve_points)


def test_starting_grid_is_written_and_says_so(tmp_path, monkeypatch):
    fake_probe(monkeypatch, 100 * FF)
    path = tmp_path / "inv_1.toml"
    assert start_grid("inv_1", None, None, log=lambda line: None, path=path) == 0
    text = path.read_text()
    assert "# Written by navolt refine-grid --start. Starting grid, not refined" in text
    grid = read_grid("inv_1", path)
    assert len(grid.slews) == 8 and len(grid.loads) == 7
    assert grid.slews[[0, -1]] / PS == pytest.approx([5.0, 1500.0], rel=1e-12, abs=0)
    assert grid.loads[[0, -1]] / FF == pytest.approx([0.5, 100.0], rel=1e-12, abs=0)


def test_starting_grid_without_a_bracket_fails_by_name(tmp_path, monkeypatch):
    fake_probe(monkeypatch, 10e-12)
    path = tmp_path / "inv_1.toml"
    with pytest.raises(RefineError, match="sky130_fd_sc_hd__inv_1: 1500 ps is not bracketed"):
        start_grid("inv_1", None, None, path=path)
    assert not path.exists()


def test_start_runs_from_the_command_line(monkeypatch):
    found = []
    monkeypatch.setattr(cli, "load_device_models", lambda header: None)
    monkeypatch.setattr(refine_module, "start_grid", lambda cell, header, models: found.append(cell) or 0)
    assert cli.main(["refine-grid", "nand2_1", "--start"]) == 0
    assert found == ["nand2_1"]
