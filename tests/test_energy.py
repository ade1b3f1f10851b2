# ------------------------------------------------------------------------------
# test_energy.py    internal energy of a batch and its ngspice check
# ------------------------------------------------------------------------------

import os

import numpy as np
import pytest

from navolt.cli import main
from navolt.devices.netlist import read_cell
from navolt.library import characterise, energy
from navolt.library.characterise import Grid
from navolt.library.energy import EnergyError, Point, Row
from navolt.spice import SpiceError
from navolt.stage import reference
from navolt.stage.network import GROUND, Element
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
    assert beside[0] == pytest.approx(alone[0], rel=0.01, abs=0)


def test_top_load_rise_energy_against_a_longer_solve(inverter, models, header):
    _, grid = inverter
    _, _, batch = solve(inverter, models, header, "fall", grid.loads)
    _, result, longer = solve(inverter, models, header, "fall", grid.loads[-1:], Options(settle=1e-5))
    assert abs(result.node("Y")[0, -1] - VDD) <= 1e-5 * VDD
    assert batch[-1] == pytest.approx(longer[0], rel=0.05, abs=0)


def test_rising_output_energy_by_hand(inverter, models, header):
    prepared, grid = inverter
    load = grid.loads[0]
    assert prepared.arcs[0].output_edge("fall") == "rise"
    _, result, found = solve(inverter, models, header, "fall", [load])
    charge = result.charge("VPWR")[0, -1] + result.charge("VPB")[0, -1]
    hand = header.vdd * charge - load * header.vdd ** 2
    assert found[0] == pytest.approx(hand, rel=0.01, abs=0)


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
    assert [(p.edge, p.energy) for p in points] == [("rise", pytest.approx(4e-12, rel=1e-6, abs=0)),
                                                     ("fall", pytest.approx(4e-12, rel=1e-6, abs=0))]
    assert points[0].input_edge == "fall"
    assert points[0].slew == pytest.approx(0.2e-9, rel=1e-6, abs=0) and points[0].load == pytest.approx(140e-15, rel=1e-6, abs=0)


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
    assert main(["check-energy", "--jobs", "0", str(tmp_path / "absent.lib")]) == 1
    assert "check-energy: FAIL, 0 workers" in capsys.readouterr().out


# ==============================================================================
# ngspice side
# ==============================================================================

def arc_points(edge_energy=1e-15):
    rise = point(edge_energy * 1e15)
    fall = Point(**{**rise.__dict__, "edge": "fall"})
    return rise, fall


@pytest.fixture(scope="module")
def inverter_cell():
    return read_cell(characterise.netlist_path(INVERTER), INVERTER)


def arc_cases(header):
    return [energy.case_of(item, header) for item in arc_points()]


def fake_vectors(samples=50, stop=1e-9):
    return {"time": np.linspace(0.0, stop, samples), "v(y)": np.zeros(samples),
            "i(vvpwr)": np.zeros(samples), "i(vvpb)": np.zeros(samples)}


def fake_session(monkeypatch, vectors, written=None):
    """An ngspice that leaves empty raw files for the written members, read back as vectors."""
    def run_deck(text, folder, name="run"):
        folder.mkdir(parents=True, exist_ok=True)
        for number in range(text.count("\ntran ")) if written is None else written:
            (folder / f"member_{number:03d}.raw").touch()

    monkeypatch.setattr(reference, "run_deck", run_deck)
    monkeypatch.setattr(reference, "read_raw", lambda path: [{"vectors": vectors}])


def test_ngspice_failure_fails_by_name(header, inverter_cell, tmp_path, monkeypatch):
    def failing(text, folder, name="run"):
        raise SpiceError("ngspice failed on stage.sp (exit 1)")

    monkeypatch.setattr(reference, "run_deck", failing)
    with pytest.raises(EnergyError, match=r"inv_1 A->Y rise, A->Y fall: ngspice failed"):
        energy.reference_runs(arc_cases(header), {INVERTER: inverter_cell}, header, tmp_path, workers=1)


def test_a_set_member_without_its_transient_fails_by_name(header, inverter_cell, tmp_path, monkeypatch):
    fake_session(monkeypatch, fake_vectors(), written=[0])
    with pytest.raises(EnergyError, match=r"inv_1 A->Y fall: ngspice failed, .*member 1 wrote no transient"):
        energy.reference_runs(arc_cases(header), {INVERTER: inverter_cell}, header, tmp_path, workers=1)


@pytest.mark.parametrize("change, message", [
    (lambda vectors: vectors.pop("i(vvpb)"), r"lacks i\(vvpb\)"),
    (lambda vectors: vectors.update({"i(vvpwr)": np.zeros(49)}), r"i\(vvpwr\) is garbled, 49 samples"),
    (lambda vectors: vectors["i(vvpb)"].__setitem__(7, np.nan), r"i\(vvpb\) is garbled"),
])
def test_a_missing_or_garbled_supply_current_fails(header, inverter_cell, tmp_path, monkeypatch, change, message):
    vectors = fake_vectors()
    change(vectors)
    fake_session(monkeypatch, vectors)
    members = [energy.member_of(inverter_cell, header, case) for case in arc_cases(header)]
    netlist = characterise.netlist_path(INVERTER)
    with pytest.raises(SpiceError, match=message):
        reference.run_set(inverter_cell, netlist, header, members, ["Y"], tmp_path, supply=True)
    with pytest.raises(EnergyError, match=r"inv_1 A->Y rise, A->Y fall: ngspice failed, .*" + message):
        energy.reference_runs(arc_cases(header), {INVERTER: inverter_cell}, header, tmp_path, workers=1)


def test_a_set_returns_supply_current_and_saved_nodes(header, inverter_cell, tmp_path, monkeypatch):
    vectors = fake_vectors(samples=2)
    vectors.update({"i(vvpwr)": np.array([-1e-6, -2e-6]), "i(vvpb)": np.array([-1e-9, 0.0]),
                    "v(xdut.inner_1)": np.array([0.3, 0.4])})
    fake_session(monkeypatch, vectors)
    members = [energy.member_of(inverter_cell, header, case) for case in arc_cases(header)]
    netlist = characterise.netlist_path(INVERTER)
    waves = reference.run_set(inverter_cell, netlist, header, members, ["Y"], tmp_path,
                              nodes=["xdut.inner:1"], supply=True)
    assert waves[1]["supply_current"] == pytest.approx([1.001e-6, 2e-6], rel=1e-6, abs=0)
    assert waves[1]["xdut.inner:1"] == pytest.approx([0.3, 0.4], rel=1e-6, abs=0)
    text = reference.set_deck_text(inverter_cell, netlist, header, members, ["Y"], nodes=["xdut.inner:1"],
                                   supply=True)
    assert "save v(Y) v(xdut.inner_1) i(vvpb) i(vvpwr)" in text
    assert "cnear_xdut" not in text


def stuck_sets(header, stuck_rounds, calls):
    """Sets whose output rise stays 1 % short of vdd for stuck_rounds rounds, with the fall at rest."""
    def run_set(cell, netlist, header, members, probes, folder, nodes=(), supply=False, name=""):
        calls.append([member.stop for member in members])
        waves = []
        for member in members:
            level = 0.0
            if member.drives["A"][1][0] > member.drives["A"][1][-1]:
                level = 0.99 * header.vdd if len(calls) <= stuck_rounds else header.vdd
            times = np.linspace(0.0, member.stop, 50)
            waves.append({"time": times, "Y": np.full(50, level), "supply_current": np.zeros(50)})
        return waves
    return run_set


def test_an_unsettled_case_runs_again_alone_and_fails_by_name_after_the_last_round(
        header, inverter_cell, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(energy, "run_set", stuck_sets(header, energy.STOP_ROUNDS, calls))
    with pytest.raises(EnergyError, match=r"inv_1 A->Y rise: output is 1.782000 V .* not settled") as caught:
        energy.reference_runs(arc_cases(header), {INVERTER: inverter_cell}, header, tmp_path, workers=1)
    assert "A->Y fall" not in str(caught.value)
    assert len(calls) == energy.STOP_ROUNDS
    assert [len(stops) for stops in calls] == [2] + [1] * (energy.STOP_ROUNDS - 1)
    assert calls[1][0] == pytest.approx(energy.STOP_GROWTH * calls[0][0], rel=1e-6, abs=0)
    assert calls[-1][0] == pytest.approx(energy.STOP_GROWTH ** (energy.STOP_ROUNDS - 1) * calls[0][0], rel=1e-6, abs=0)


def test_a_case_that_settles_on_its_rerun_passes(header, inverter_cell, tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(energy, "run_set", stuck_sets(header, 1, calls))
    cases = arc_cases(header)
    lines = []
    assert energy.reference_runs(cases, {INVERTER: inverter_cell}, header, tmp_path, workers=1,
                                 log=lines.append) == 2
    assert [len(stops) for stops in calls] == [2, 1]
    assert all(case.index is not None for case in cases)
    assert "in 2 sessions" in lines[-1]


def test_sets_hold_one_cell_and_at_most_sixteen_cases(header, inverter_cell):
    other = "sky130_fd_sc_hd__other_1"
    cases = [energy.case_of(point(1.0), header) for _ in range(34)]
    cases += [energy.case_of(Point(**{**point(1.0).__dict__, "cell": other}), header) for _ in range(3)]
    jobs = energy.set_jobs(cases, {INVERTER: inverter_cell, other: inverter_cell}, header, 0)
    assert sorted(len(chunk) for chunk, _ in jobs) == [3, 11, 11, 12]
    for chunk, (name, members, label) in jobs:
        assert {case.point.cell for case in chunk} == {name} and len(members) == len(chunk)
        assert label.startswith("other_1_round1_set" if name == other else "inv_1_round1_set")
    assert sum(len(chunk) for chunk, _ in jobs) == len(cases)


def test_every_worker_keeps_its_own_folder(header, inverter_cell, tmp_path, monkeypatch):
    def run_set(cell, netlist, header, members, probes, folder, nodes=(), supply=False, name=""):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.pid").write_text(str(os.getpid()))
        times = np.linspace(0.0, 1e-9, 50)
        levels = [header.vdd * (member.drives["A"][1][0] > member.drives["A"][1][-1]) for member in members]
        return [{"time": times, "Y": np.full(50, level), "supply_current": np.zeros(50)} for level in levels]

    monkeypatch.setattr(energy, "run_set", run_set)
    cells = {f"{INVERTER}{number}": inverter_cell for number in range(4)}
    cases = [energy.case_of(Point(**{**item.__dict__, "cell": name}), header)
             for name in cells for item in arc_points()]
    assert energy.reference_runs(cases, cells, header, tmp_path, workers=2, log=lambda line: None) == 4
    folders = sorted(tmp_path.glob("worker_*"))
    assert 1 <= len(folders) <= 2
    for folder in folders:
        assert len({path.read_text() for path in folder.glob("*.pid")}) == 1
    assert len(list(tmp_path.glob("worker_*/*.pid"))) == 4


def test_a_worker_that_dies_fails(header, inverter_cell, tmp_path, monkeypatch):
    def dying(cell, netlist, header, members, probes, folder, nodes=(), supply=False, name=""):
        os._exit(3)

    monkeypatch.setattr(energy, "run_set", dying)
    cells = {f"{INVERTER}{number}": inverter_cell for number in range(2)}
    cases = [energy.case_of(Point(**{**item.__dict__, "cell": name}), header)
             for name in cells for item in arc_points()]
    with pytest.raises(EnergyError, match="an ngspice worker died"):
        energy.reference_runs(cases, cells, header, tmp_path, workers=2)


def test_zero_workers_fail(header, tmp_path):
    with pytest.raises(EnergyError, match="0 workers"):
        energy.check_energy([tmp_path / "absent.lib"], header, runs=tmp_path, workers=0)


def test_reference_energy_by_hand(header):
    # a pulse of supply current on top of leakage, ending as the output settles
    vdd = header.vdd
    leak = {"rise": 2e-12, "fall": 5e-12}
    rise, fall = arc_cases(header)
    for case in (rise, fall):
        edge = case.point.edge
        times = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
        pulse = np.array([0.0, 100e-6, 100e-6, 0.0, 0.0])
        current = pulse + np.where(times < 0.1e-9, leak[edge], leak["fall" if edge == "rise" else "rise"])
        swing = np.array([0.0, 0.5, 0.9, 1.0, 1.0]) * vdd
        output = swing if edge == "rise" else vdd - swing
        case.wave = {"time": times, "output": output, "current": current, "nodes": output[:, None]}
        case.index = 4
    found = energy.pair_energies(header, rise, fall)
    charge = 200e-6 * 1e-9
    assert found[0] == pytest.approx(vdd * charge - rise.point.load * vdd ** 2, rel=1e-3, abs=0)
    assert found[1] == pytest.approx(vdd * charge, rel=1e-3, abs=0)


def test_a_set_member_draws_the_charge_of_the_same_case_run_alone(header, inverter_cell, tmp_path):
    grid = characterise.read_grid(INVERTER)
    middle = dict(slew=float(grid.slews[len(grid.slews) // 2]), load=float(grid.loads[-1]))
    cases = [energy.case_of(Point(**{**item.__dict__, **middle}), header) for item in arc_points()]
    members = [energy.member_of(inverter_cell, header, case) for case in cases]
    netlist = characterise.netlist_path(INVERTER)
    _, outputs, inner = energy.probe_lists(inverter_cell)
    waves = reference.run_set(inverter_cell, netlist, header, members, outputs, tmp_path / "set",
                              nodes=inner, supply=True)
    load = [Element("c", "Y", GROUND, middle["load"])]
    alone = reference.run_stage(inverter_cell, netlist, header, members[0].drives, load, members[0].stop,
                                outputs + inner, tmp_path / "alone")

    def charge(wave):
        current = wave["supply_current"]
        return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(wave["time"])))

    assert cases[0].point.edge == "rise"
    assert charge(alone) > 0.9 * middle["load"] * header.vdd

    # the deck's reltol is the tolerance, the ladder that a set adds to Y carries no current
    assert charge(waves[0]) == pytest.approx(charge(alone), rel=1e-4, abs=0)
    assert waves[0]["Y"][-1] == pytest.approx(alone["Y"][-1], abs=1e-4)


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
    assert found["supply_current"] == pytest.approx([1e-6, 2e-6], rel=1e-6, abs=0)
