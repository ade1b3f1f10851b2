# ------------------------------------------------------------------------------
# test_ecsm.py    ECSM level times, Liberty groups and reading back
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from navolt import kit
from navolt.library import liberty
from navolt.library.characterise import Grid, batch, measure_batch, netlist_path, prepare
from navolt.library.ecsm import LEVELS, EcsmError, level_times, ordered_levels, read_waveforms, waveform_lines
from navolt.stage.solver import Options

PS  = 1e-12
VDD = 1.8

# input ramp from 0 to 20 ps, output a straight rise from 30 to 130 ps
INPUT_TIMES  = np.array([0.0, 20.0, 400.0]) * PS
INPUT_RISE   = np.array([0.0, VDD, VDD])
OUTPUT_TIMES = np.array([0.0, 30.0, 130.0, 400.0]) * PS


def output(values):
    return np.interp(np.linspace(0.0, 400.0, 4001) * PS, OUTPUT_TIMES, values)


def samples():
    return np.linspace(0.0, 400.0, 4001) * PS


# ==============================================================================
# Level times
# ==============================================================================

def test_level_times_of_a_straight_edge_by_hand(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    rise = np.interp(times, OUTPUT_TIMES, [0.0, 0.0, VDD, VDD])
    found = level_times(times, wave_in, "rise", rise, "rise", header, VDD)

    # input threshold at 10 ps; the output passes share s at 30 + 100 s ps
    expected = (30.0 + 100.0 * np.array(LEVELS) - 10.0) * PS
    assert found == pytest.approx(expected, rel=0, abs=1e-6 * PS)

    fall = VDD - rise
    found = level_times(times, VDD - wave_in, "fall", fall, "fall", header, VDD)
    assert found == pytest.approx(expected, rel=0, abs=1e-6 * PS)


def test_fall_levels_run_from_the_top():
    assert ordered_levels("fall")[0] == pytest.approx(0.99, rel=1e-12, abs=0)
    assert ordered_levels("fall")[-1] == pytest.approx(0.01, rel=1e-12, abs=0)
    assert ordered_levels("rise") == LEVELS
    with pytest.raises(ValueError):
        ordered_levels("up")


def test_a_waveform_that_turns_back_fails(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    # up to 60 %, back to 40 %, then on to the rail
    wave = np.interp(times, np.array([0.0, 30.0, 90.0, 120.0, 200.0, 400.0]) * PS,
                     [0.0, 0.0, 0.6 * VDD, 0.4 * VDD, VDD, VDD])
    with pytest.raises(EcsmError, match="turns back at 50 % of VDD"):
        level_times(times, wave_in, "rise", wave, "rise", header, VDD, "inv_1 A->Y")


def test_a_waveform_short_of_a_level_fails(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    # stops at 98 % of VDD, so 99 % is never passed
    wave = np.interp(times, OUTPUT_TIMES, [0.0, 0.0, 0.98 * VDD, 0.98 * VDD])
    with pytest.raises(EcsmError, match="inv_1 A->Y: the output never passes 99 % of VDD"):
        level_times(times, wave_in, "rise", wave, "rise", header, VDD, "inv_1 A->Y")


def test_a_waveform_of_the_wrong_edge_fails(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    wave = np.interp(times, OUTPUT_TIMES, [VDD, VDD, 0.0, 0.0])
    with pytest.raises(EcsmError, match="turns back"):
        level_times(times, wave_in, "rise", wave, "rise", header, VDD)


def test_a_bump_past_the_first_level_keeps_its_last_pass(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    # a coupled bump to 2 % at 10 ps, back to 0 V, then the edge from 30 to 130 ps
    wave = np.interp(times, np.array([0.0, 5.0, 10.0, 15.0, 30.0, 130.0, 400.0]) * PS,
                     [0.0, 0.0, 0.02 * VDD, 0.0, 0.0, VDD, VDD])
    found = level_times(times, wave_in, "rise", wave, "rise", header, VDD)
    assert found[0] == pytest.approx((31.0 - 10.0) * PS, rel=0, abs=1e-6 * PS)


def test_a_bump_past_the_second_level_fails(header):
    times = samples()
    wave_in = np.interp(times, INPUT_TIMES, INPUT_RISE)
    wave = np.interp(times, np.array([0.0, 5.0, 10.0, 15.0, 30.0, 130.0, 400.0]) * PS,
                     [0.0, 0.0, 0.06 * VDD, 0.0, 0.0, VDD, VDD])
    with pytest.raises(EcsmError, match="turns back at 5 % of VDD"):
        level_times(times, wave_in, "rise", wave, "rise", header, VDD)


def test_an_input_that_never_switches_fails(header):
    times = samples()
    wave = np.interp(times, OUTPUT_TIMES, [0.0, 0.0, VDD, VDD])
    with pytest.raises(EcsmError, match="input"):
        level_times(times, np.zeros_like(times), "rise", wave, "rise", header, VDD)


# ==============================================================================
# One grid point of a real solve
# ==============================================================================

def test_written_times_are_the_solver_crossings(header, models):
    # inv_1 at 50 ps and 5 fF, both edges, against crossings found here by a second route
    full = kit.full_name("inv_1")
    prepared = prepare(full, models, header)
    arcs = prepared.arcs
    for edge in ("rise", "fall"):
        stage, result, members = batch(prepared.cell, models, header, arcs, prepared.inputs, prepared.outputs,
                                       [50 * PS], edge, [5e-15], Options())
        rows = measure_batch(stage, result, members, header, edge)
        arc = members[0][0]
        out_edge = arc.output_edge(edge)
        times, wave_in = result.wave(arc.pin, 0)
        _, wave_out = result.wave(arc.output, 0)
        delay, transition, _, _, written = rows[0]

        # input threshold: the ramp's own corners
        corners = stage.drives[arc.pin].member_times(0)
        start = corners[0] + header.delay_level("input", edge) * (corners[-1] - corners[0])
        rising = wave_out if out_edge == "rise" else VDD - wave_out
        for share, value in zip(LEVELS, written):
            last_below = np.flatnonzero(rising < share * VDD)[-1]
            t0, t1 = times[last_below], times[last_below + 1]
            v0, v1 = rising[last_below], rising[last_below + 1]
            expected = t0 + (share * VDD - v0) * (t1 - t0) / (v1 - v0) - start
            assert value == pytest.approx(expected, rel=1e-9, abs=1e-18), (edge, share)

        # the NLDM entries come from the same crossings
        middle = LEVELS.index(0.5)
        assert written[middle] == pytest.approx(delay, rel=1e-12, abs=0)
        low, high = LEVELS.index(0.2), LEVELS.index(0.8)
        assert written[high] - written[low] == pytest.approx(transition, rel=1e-9, abs=0)
        assert netlist_path(full).is_file()


# ==============================================================================
# Liberty groups and reading back
# ==============================================================================

class Arc:
    pin, output, sense, side, label = "A", "Y", "negative_unate", {}, "A->Y"


class Tables:
    def __init__(self, grid):
        shape = (len(grid.slews), len(grid.loads))
        self.arc = Arc()
        corner = np.arange(shape[0] * shape[1], dtype=float).reshape(shape)
        self.delay = {"rise": 1e-11 + corner * 1e-12, "fall": 2e-11 + corner * 1e-12}
        self.transition = {"rise": 3e-11 + corner * 1e-12, "fall": 4e-11 + corner * 1e-12}
        self.energy = {"rise": np.ones(shape) * 1e-15, "fall": np.ones(shape) * 2e-15}
        # every point's times differ: point n starts at n ps, levels a picosecond apart
        steps = np.arange(len(LEVELS)) * PS
        self.waveform = {edge: (corner[..., None] * PS + steps + offset)
                         for edge, offset in (("rise", 0.0), ("fall", 100 * PS))}


class Model:
    name = "sky130_fd_sc_hd__inv_1"
    area = 3.75
    inputs = ["A"]
    outputs = ["Y"]
    functions = {"Y": "!A"}
    capacitance = {"A": {"rise": 2e-15, "fall": 2e-15, "mean": 2e-15}}
    leakage = [({"A": 0}, 1e-12), ({"A": 1}, 2e-12)]
    max_capacitance = 1e-13
    vdd = VDD

    def __init__(self):
        self.grid = Grid(np.array([10, 100, 1000]) * PS, np.array([1, 5]) * 1e-15)
        self.arcs = [Tables(self.grid)]


def test_groups_read_back_at_their_grid_points(header, tmp_path):
    model = Model()
    path = tmp_path / "inv_1.lib"
    path.write_text(liberty.cell_library(model, header, "test"))
    found = read_waveforms(path)
    assert len(found) == 2 * 3 * 2
    tables = model.arcs[0]
    for slew in range(3):
        for load in range(2):
            for edge in ("rise", "fall"):
                item = found[(model.name, "Y", "A", "", edge, slew, load)]
                assert item.times == pytest.approx(tables.waveform[edge][slew, load], rel=1e-6, abs=0)
                assert item.volts == pytest.approx([share * VDD for share in ordered_levels(edge)], rel=1e-9,
                                                   abs=0)


def test_point_numbers_run_along_the_loads(header):
    writer = liberty.Writer()
    points = np.zeros((2, 3, len(LEVELS)))
    points[1, 0] = (np.arange(len(LEVELS)) + 7) * PS
    waveform_lines(writer, "rise", points, VDD, liberty.number)
    text = writer.text()
    fourth = text.split("ecsm_waveform (3)")[1]
    assert 'values ("0.007, 0.008,' in fourth.split("}")[0]


def test_a_point_with_the_wrong_level_count_fails():
    with pytest.raises(EcsmError, match="13 expected"):
        waveform_lines(liberty.Writer(), "rise", np.zeros((2, 2, 11)), VDD, liberty.number)


def written(header, tmp_path):
    path = tmp_path / "inv_1.lib"
    path.write_text(liberty.cell_library(Model(), header, "test"))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('values ("0.1, 0.101', 'values ("0.1, x.101', "not a number"),
    ('ecsm_waveform (0) {\n                        index_1', 'ecsm_waveform (0) {\n                        index_9',
     "lacks index_1 or values"),
    ("ecsm_waveform (5)", "ecsm_waveform (6)", "outside a 3 by 2 grid"),
    ("ecsm_waveform (5)", "ecsm_waveform (4)", "written twice"),
    ("ecsm_waveform (5)", "ecsm_waveform (five)", "no grid position"),
    ('"0.018, 0.09,', '"0.09, 0.018,', "not in the order of a rise"),
])
def test_garbled_groups_fail(header, tmp_path, old, new, message):
    path = written(header, tmp_path)
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(EcsmError, match=message):
        read_waveforms(path)


def test_a_group_outside_a_transition_table_fails(header, tmp_path):
    path = written(header, tmp_path)
    text = path.read_text()
    group = '            ecsm_waveform (0) {\n                index_1 ("1, 2");\n                values ("1, 2");\n            }\n'
    path.write_text(text.replace('timing () {\n', 'timing () {\n' + group, 1))
    with pytest.raises(EcsmError, match="outside a transition table"):
        read_waveforms(path)


def test_times_that_fall_back_fail(header, tmp_path):
    path = written(header, tmp_path)
    text = path.read_text()
    first = text.index("ecsm_waveform (0)")
    values = text.index("values (", first)
    end = text.index(")", values)
    path.write_text(text[:values] + 'values ("' + ", ".join(["0.01"] * len(LEVELS)) + '"' + text[end:])
    with pytest.raises(EcsmError, match="do not increase"):
        read_waveforms(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(EcsmError, match="missing Liberty file"):
        read_waveforms(tmp_path / "none.lib")


def test_an_open_group_fails(header, tmp_path):
    path = written(header, tmp_path)
    path.write_text(path.read_text().rstrip().rstrip("}"))
    with pytest.raises(EcsmError, match="not closed"):
        read_waveforms(path)


def test_the_committed_sample_carries_every_waveform():
    sample = Path(__file__).resolve().parents[1] / "samples" / "buf_8.lib"
    found = read_waveforms(sample)
    assert len(found) == 2 * 3 * 3
    assert {key[4] for key in found} == {"rise", "fall"}
