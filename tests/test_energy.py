# ------------------------------------------------------------------------------
# test_energy.py    internal energy of a batch and its ngspice check
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from navolt.cli import main
from navolt.devices.netlist import read_cell
from navolt.library import characterise, energy
from navolt.library.characterise import Grid
from navolt.library.energy import EnergyError, Point, Row
from navolt.spice import SpiceError
from navolt.stage import reference
from navolt.stage.solver import Options

INVERTER = "sky130_fd_sc_hd__inv_1"
VDD      = 1.8

LIBRARY = """library ("test") {{
    cell ("cell_a") {{
        pin ("A") {{ direction : input; }}
        pin ("Y") {{
            direction : output;
            timing () {{
                related_pin : "A";
                timing_sense : negative_unate;
{timing}
            }}
{power}
        }}
    }}
}}
"""

TABLES = """                {kind} ("t") {{
                    index_1 ("0.005, 0.2, 1.5");
                    index_2 ("0.0005, 0.14");
                    values ("1, 2", "3, {value}", "5, 6");
                }}"""

GRID = Grid([0.005e-9, 0.2e-9, 1.5e-9], [0.5e-15, 140e-15])


@pytest.fixture(scope="module")
def inverter(header, models):
    return characterise.prepare(INVERTER, models, header), characterise.read_grid(INVERTER)


def solve(inverter, models, header, edge, loads, options=Options()):
    prepared, grid = inverter
    stage, result, members = characterise.batch(
        prepared.cell, models, header, prepared.arcs, prepared.inputs, prepared.outputs,
        grid.slews[0], edge, np.array(loads), options)
    rows = characterise.measure_batch(stage, result, members, header, edge, options)
    return stage, result, [row[2] for row in rows]


def library_text(value="4", power_kinds=("rise_power", "fall_power"), with_power=True):
    timing = "\n".join(TABLES.format(kind=kind, value="0.5")
                       for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
    power = ""
    if with_power:
        tables = "\n".join(TABLES.format(kind=kind, value=value) for kind in power_kinds)
        power = ('            internal_power () {\n                related_pin : "A";\n'
                 + tables + "\n            }")
    return LIBRARY.format(timing=timing, power=power)


def point(library_fj, arc="A"):
    return Point(cell=INVERTER, pin=arc, output="Y", sense="negative_unate", side={}, edge="rise",
                 slew=0.2e-9, load=140e-15, energy=library_fj * 1e-15, delay=0.5e-9, transition=0.5e-9)


# ==============================================================================
# navolt energy
# ==============================================================================

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_member_energy_does_not_depend_on_its_batch(inverter, models, header, edge):
    _, grid = inverter
    light, top = grid.loads[2], grid.loads[-1]
    _, _, alone = solve(inverter, models, header, edge, [light])
    _, _, beside = solve(inverter, models, header, edge, [light, top])
    assert beside[0] == pytest.approx(alone[0], rel=0.01)


def test_top_load_rise_energy_against_a_longer_solve(inverter, models, header):
    _, grid = inverter
    _, _, batch = solve(inverter, models, header, "fall", grid.loads)
    _, result, longer = solve(inverter, models, header, "fall", grid.loads[-1:], Options(settle=1e-5))
    assert abs(result.node("Y")[0, -1] - VDD) <= 1e-5 * VDD
    assert batch[-1] == pytest.approx(longer[0], rel=0.05)


def test_rising_output_energy_by_hand(inverter, models, header):
    prepared, grid = inverter
    load = grid.loads[0]
    assert prepared.arcs[0].output_edge("fall") == "rise"
    _, result, found = solve(inverter, models, header, "fall", [load])
    charge = result.charge("VPWR")[0, -1] + result.charge("VPB")[0, -1]
    hand = header.vdd * charge - load * header.vdd ** 2
    assert found[0] == pytest.approx(hand, rel=0.01)


# ==============================================================================
# Comparison
# ==============================================================================

@pytest.mark.parametrize("library_fj, passed", [
    (10.499, True), (10.501, False), (9.501, True), (9.499, False), (10.0, True),
])
def test_limit_of_five_percent(library_fj, passed):
    row = Row(point(library_fj), 10e-15)
    assert row.passed is passed
    assert energy.compare([row], log=lambda _: None) == (0 if passed else 1)


def test_negative_energy_is_judged_on_its_size():
    assert Row(point(-1.049), -1e-15).passed
    assert not Row(point(-0.949), -1e-15).passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_row_in_either_order(order):
    rows = [Row(point(10.3, "A"), 10e-15), Row(point(9.6, "B"), 10e-15)][::order]
    lines = []
    assert energy.worst_row(rows).point.pin == "B"
    energy.compare(rows, log=lines.append)
    assert lines[-1].startswith("worst: ") and "B->Y" in lines[-1]


def test_library_point_at_middle_slew_and_top_load(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library_text(value="4"))
    points = energy.read_points(path, grids=lambda name: GRID)
    assert [(p.edge, p.energy) for p in points] == [("rise", pytest.approx(4e-12)),
                                                     ("fall", pytest.approx(4e-12))]
    assert points[0].input_edge == "fall"
    assert points[0].slew == pytest.approx(0.2e-9) and points[0].load == pytest.approx(140e-15)


def test_missing_library_fails(tmp_path):
    with pytest.raises(EnergyError, match="missing library"):
        energy.read_points(tmp_path / "absent.lib", grids=lambda name: GRID)


def test_library_without_internal_power_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library_text(with_power=False))
    with pytest.raises(EnergyError, match="A->Y: no internal_power"):
        energy.read_points(path, grids=lambda name: GRID)


def test_internal_power_without_fall_power_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library_text(power_kinds=("rise_power",)))
    with pytest.raises(EnergyError, match="0 fall_power tables"):
        energy.read_points(path, grids=lambda name: GRID)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library_text(value="0.0x4"))
    with pytest.raises(EnergyError, match="rise_power"):
        energy.read_points(path, grids=lambda name: GRID)


def test_point_off_the_table_fails(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text(library_text())
    grid = Grid([0.005e-9, 0.3e-9, 1.5e-9], [0.5e-15, 140e-15])
    with pytest.raises(EnergyError, match="no entry at 0.3 ns"):
        energy.read_points(path, grids=lambda name: grid)


def test_missing_library_fails_on_the_command_line(tmp_path, capsys):
    assert main(["check-energy", str(tmp_path / "absent.lib")]) == 1
    assert "check-energy: FAIL, missing library" in capsys.readouterr().out


# ==============================================================================
# ngspice side
# ==============================================================================

def arc_points(edge_energy=1e-15):
    rise = point(edge_energy * 1e15)
    fall = Point(**{**rise.__dict__, "edge": "fall"})
    return rise, fall


def test_ngspice_failure_fails_by_name(header, tmp_path, monkeypatch):
    def failing(text, folder, name="run"):
        raise SpiceError("ngspice failed on stage.sp (exit 1)")

    monkeypatch.setattr(reference, "run_deck", failing)
    cell = read_cell(characterise.netlist_path(INVERTER), INVERTER)
    with pytest.raises(EnergyError, match=r"inv_1 A->Y rise: ngspice failed"):
        energy.reference_pair(cell, header, *arc_points(), tmp_path)


def test_unsettled_run_fails_by_name(header, tmp_path):
    runs = []

    def unsettled(cell, header, point, stop, folder):
        runs.append(stop)
        times = np.linspace(0.0, stop, 50)
        output = np.full(50, 0.99 * header.vdd)
        return {"time": times, "output": output, "current": np.zeros(50), "nodes": output[:, None]}

    cell = read_cell(characterise.netlist_path(INVERTER), INVERTER)
    with pytest.raises(EnergyError, match=r"inv_1 A->Y rise: output is 1.782000 V .* not settled"):
        energy.reference_pair(cell, header, *arc_points(), tmp_path, run=unsettled)
    assert len(runs) == energy.STOP_ROUNDS
    assert runs[1] == pytest.approx(energy.STOP_GROWTH * runs[0])


def test_reference_energy_by_hand(header, tmp_path):
    # a pulse of supply current on top of leakage, ending as the output settles
    vdd = header.vdd
    leak = {"rise": 2e-12, "fall": 5e-12}

    def square(cell, header, point, stop, folder):
        times = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
        pulse = np.array([0.0, 100e-6, 100e-6, 0.0, 0.0])
        current = pulse + np.where(times < 0.1e-9, leak[point.edge], leak["fall" if point.edge == "rise" else "rise"])
        swing = np.array([0.0, 0.5, 0.9, 1.0, 1.0]) * vdd
        output = swing if point.edge == "rise" else vdd - swing
        return {"time": times, "output": output, "current": current, "nodes": output[:, None]}

    cell = read_cell(characterise.netlist_path(INVERTER), INVERTER)
    rise, fall = arc_points()
    found = energy.reference_pair(cell, header, rise, fall, tmp_path, run=square)
    charge = 200e-6 * 1e-9
    assert found[0] == pytest.approx(vdd * charge - rise.load * vdd ** 2, rel=1e-3)
    assert found[1] == pytest.approx(vdd * charge, rel=1e-3)


def test_an_inner_node_still_moving_holds_the_settled_point(header):
    # the output is at its rail from 1 ns, an inner node falls 3 mV every 100 ps until 2 ns,
    # so it is at rest once the last 1.8 mV of its fall lies more than 100 ps back
    times = np.linspace(0.0, 4e-9, 401)
    output = np.where(times < 1e-9, times / 1e-9, 1.0) * header.vdd
    inner = 1.0 - 0.03 * np.clip(times, 0.0, 2e-9) / 1e-9
    wave = {"time": times, "output": output, "nodes": np.stack([output, inner], axis=-1)}
    index = energy.settled_index(wave, header.vdd, header.vdd, 0)
    assert times[index] == pytest.approx(2.045e-9, abs=1e-11)
    wave["nodes"] = output[:, None]
    assert times[energy.settled_index(wave, header.vdd, header.vdd, 0)] == pytest.approx(1.1e-9, abs=1.5e-11)
    wave["nodes"] = np.stack([output, np.where(times < 3.95e-9, inner, 0.9)], axis=-1)
    assert energy.settled_index(wave, header.vdd, header.vdd, 0) is None


def test_a_run_without_a_supply_current_fails_by_name(header, tmp_path, monkeypatch):
    cell = read_cell(characterise.netlist_path(INVERTER), INVERTER)
    vectors = {"time": np.array([0.0, 1e-12]), "v(y)": np.zeros(2), "i(vvpwr)": np.zeros(2)}
    monkeypatch.setattr(reference, "run_deck", lambda text, folder, name="run": "")
    monkeypatch.setattr(reference, "read_raw", lambda path: [{"vectors": vectors}])
    with pytest.raises(SpiceError, match=r"lacks i\(vvpb\)"):
        reference.run_stage(cell, characterise.netlist_path(INVERTER), header, {}, [], 1e-12, ["Y"], tmp_path)
    vectors["i(vvpb)"] = np.array([-1e-6, -2e-6])
    found = reference.run_stage(cell, characterise.netlist_path(INVERTER), header, {}, [], 1e-12, ["Y"], tmp_path)
    assert found["supply_current"] == pytest.approx([1e-6, 2e-6])
