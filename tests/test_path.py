# ------------------------------------------------------------------------------
# test_path.py    chain walk, propagation, gates and cause of the path
# ------------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from navolt.devices.netlist import read_cell
from navolt.timing import path
from navolt.timing.design import read_stimulus
from navolt.timing.path import Check, PathError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "path"
EXTRACTED = ROOT / "build" / "extracted"

CHAIN = [
    ("u1", "sky130_fd_sc_hd__buf_8", {"A": "in", "X": "n1"}),
    ("u2", "sky130_fd_sc_hd__a221oi_1",
     {"A1": "u2_a1", "A2": "u2_a2", "B1": "u2_b1", "B2": "n1", "C1": "u2_c1", "Y": "n2"}),
    ("u3", "sky130_fd_sc_hd__mux2i_2", {"A0": "u3_a0", "A1": "u3_a1", "S": "n2", "Y": "n3"}),
    ("u4", "sky130_fd_sc_hd__fa_1", {"A": "u4_a", "B": "u4_b", "CIN": "n3", "COUT": "u4_cout", "SUM": "n4"}),
    ("u5", "sky130_fd_sc_hd__nor3_4", {"A": "u5_a", "B": "n4", "C": "u5_c", "Y": "n5"}),
    ("u6", "sky130_fd_sc_hd__o2bb2ai_1", {"A1_N": "n5", "A2_N": "u6_a2_n", "B1": "u6_b1", "B2": "u6_b2", "Y": "out"}),
]


def cells_of(instances):
    return {cell: read_cell(EXTRACTED / f"{cell}.spice", cell) for _, cell, _ in instances}


def design_of(instances):
    nets = {net for _, _, pins in instances for net in pins.values()}
    return SimpleNamespace(instances=instances, nets=nets)


# ==============================================================================
# Chain
# ==============================================================================

def test_chain_hops_follow_the_timed_arcs():
    case = read_stimulus(CASES / "chain.toml")
    hops = path.chain_hops(design_of(CHAIN), case, cells_of(CHAIN))
    assert [(h.source, h.sink) for h in hops] == [
        ("in", "u1:A"), ("u1:X", "u2:B2"), ("u2:Y", "u3:S"), ("u3:Y", "u4:CIN"),
        ("u4:SUM", "u5:B"), ("u5:Y", "u6:A1_N"), ("u6:Y", "out")]
    assert [h.timed_input for h in hops] == [None, "A", "B2", "S", "CIN", "B", "A1_N"]


def test_chain_with_a_fanout_fails():
    case = read_stimulus(CASES / "chain.toml")
    instances = [CHAIN[0], ("u9", "sky130_fd_sc_hd__buf_8", {"A": "n1", "X": "spare"})] + CHAIN[1:]
    with pytest.raises(PathError, match="feeds 2 cell inputs"):
        path.chain_hops(design_of(instances), case, cells_of(instances))


def test_chain_with_an_unconnected_input_fails():
    case = read_stimulus(CASES / "chain.toml")
    instances = [CHAIN[0], ("u2", CHAIN[1][1], {k: v for k, v in CHAIN[1][2].items() if k != "C1"})] + CHAIN[2:]
    with pytest.raises(PathError, match="C1"):
        path.chain_hops(design_of(instances), case, cells_of(instances))


def test_chain_without_a_netlist_fails():
    case = read_stimulus(CASES / "chain.toml")
    cells = cells_of(CHAIN)
    del cells["sky130_fd_sc_hd__fa_1"]
    with pytest.raises(PathError, match="no extracted netlist"):
        path.chain_hops(design_of(CHAIN), case, cells)


# ==============================================================================
# Waveforms
# ==============================================================================

def test_thinned_keeps_the_corners_of_a_dense_pwl():
    corners = np.array([0.0, 10e-12, 30e-12, 35e-12, 80e-12])
    values = np.array([0.0, 0.0, 1.2, 1.8, 1.8])
    times = np.linspace(0.0, 80e-12, 801)
    volts = np.interp(times, corners, values)
    kept_times, kept_volts = path.thinned(times, volts, 1e-4)
    assert len(kept_times) == 5
    assert kept_times == pytest.approx(corners, rel=0, abs=1e-16)
    assert np.max(np.abs(np.interp(times, kept_times, kept_volts) - volts)) <= 1e-4


def test_edge_of_a_partial_swing_fails():
    with pytest.raises(PathError, match="not rail to rail"):
        path.edge_of(np.array([0.0, 0.5, 1.0]), 1.8)


def test_ramp_like_matches_slew_and_crossing(header):
    vdd = header.vdd
    times = np.array([0.0, 100e-12, 130e-12, 220e-12, 400e-12])
    volts = np.array([vdd, vdd, 0.6 * vdd, 0.1 * vdd, 0.0])
    ramp = path.ramp_like((times, volts), header, vdd)
    for wave in ((times, volts), ramp):
        assert wave[1][-1] == pytest.approx(0.0, rel=0, abs=1e-12)
    middle = [path.measure.crossing(*w, 0.5 * vdd, "fall") for w in ((times, volts), ramp)]
    slews = [path.measure.slew(*w, header, "fall", vdd) for w in ((times, volts), ramp)]
    assert middle[1] == pytest.approx(middle[0], rel=1e-9, abs=0)
    assert slews[1] == pytest.approx(slews[0], rel=1e-9, abs=0)
    assert len(ramp[0]) == 3


# ==============================================================================
# Gates
# ==============================================================================

@pytest.mark.parametrize("value, passed", [(110.01, False), (109.99, True), (89.99, False), (90.01, True)])
def test_path_bound_edges(value, passed):
    check = Check("path arrival", "rise 20 ps", value * 1e-12, 100e-12, path.PATH_BOUND)
    assert check.passed is passed


def test_capacitance_bound_edges():
    assert Check("net capacitance", "n5", 1.0101e-15, 1e-15, path.CAPACITY_BOUND).passed is False
    assert Check("net capacitance", "n5", 1.0099e-15, 1e-15, path.CAPACITY_BOUND).passed is True


def test_worst_in_either_order():
    small = Check("arrival", "u1:X", 103e-12, 100e-12, path.PATH_BOUND)
    large = Check("arrival", "u4:SUM", 500e-12, 520e-12, path.PATH_BOUND)
    assert path.worst([small, large]) is large
    assert path.worst([large, small]) is large


@pytest.mark.parametrize("value, reference, message", [
    (float("nan"), 1e-12, "not a number"), (1e-12, 0.0, "reference 0 is not positive"),
    (1e-12, -1e-12, "not positive"), (0.0, 1e-12, "value 0 is not positive")])
def test_check_with_a_bad_figure_fails(value, reference, message):
    with pytest.raises(PathError, match=message):
        Check("arrival", "u1:X", value, reference, path.PATH_BOUND)


def test_worst_of_nothing_fails():
    with pytest.raises(PathError, match="no check"):
        path.worst([])


def test_stage_delays_from_points():
    case = read_stimulus(CASES / "chain.toml")
    hops = path.chain_hops(design_of(CHAIN), case, cells_of(CHAIN))
    nodes = ["in", "u1:A", "u1:X", "u2:B2", "u2:Y", "u3:S", "u3:Y", "u4:CIN", "u4:SUM", "u5:B",
             "u5:Y", "u6:A1_N", "u6:Y", "out"]
    points = [path.Point(node, "rise", 10e-12 * number, 20e-12) for number, node in enumerate(nodes)]
    delays = path.stage_delays(points, hops)
    assert list(delays) == ["u1", "u2", "u3", "u4", "u5", "u6"]
    assert all(value == pytest.approx(20e-12, rel=1e-12, abs=0) for value in delays.values())
    with pytest.raises(PathError, match="no arrival at u3:S"):
        path.stage_delays([p for p in points if p.node != "u3:S"], hops)


# ==============================================================================
# Cause
# ==============================================================================

def test_cause_picks_the_rerun_that_removes_most():
    reruns = {"ramp": 101e-12, "lumped": 108e-12, "pin": 109e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == ("input waveform shape", "ramp")
    reruns = {"ramp": 109e-12, "lumped": 101e-12, "pin": 108e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == ("resistive shielding", "lumped")
    reruns = {"ramp": 109e-12, "lumped": 108e-12, "pin": 99e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == ("receiver model", "pin")
    reruns = {"ramp": 105e-12, "slew": 100.5e-12, "lumped": 108e-12, "pin": 109e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == ("input slew from the stage before", "slew")
    reruns = {"ramp": 100.5e-12, "slew": 105e-12, "lumped": 108e-12, "pin": 109e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == ("input waveform shape", "ramp")


def test_cause_is_the_table_when_no_rerun_removes_half():
    reruns = {"ramp": 106e-12, "lumped": 107e-12, "pin": 108e-12}
    assert path.cause_of(110e-12, 100e-12, reruns) == (path.TABLE_CAUSE, None)
    reruns = {"ramp": 104.9e-12, "lumped": 107e-12, "pin": 108e-12}
    assert path.cause_of(110e-12, 100e-12, reruns)[1] == "ramp"


def test_cause_over_shoot_counts_as_what_remains():
    # a rerun that passes OpenSTA by as much as navolt was above it removes nothing
    reruns = {"ramp": 90e-12, "lumped": 104e-12}
    assert path.cause_of(110e-12, 100e-12, reruns)[1] == "lumped"


def test_cause_without_reruns_or_difference_fails():
    with pytest.raises(PathError, match="no rerun"):
        path.cause_of(110e-12, 100e-12, {})
    with pytest.raises(PathError, match="no difference"):
        path.cause_of(100e-12, 100e-12, {"ramp": 1e-12})


# ==============================================================================
# Cause on planted stages
# ==============================================================================

PAIR = [
    ("u1", "sky130_fd_sc_hd__inv_1", {"A": "in", "Y": "n1"}),
    ("u2", "sky130_fd_sc_hd__nand2_1", {"A": "n1", "B": "side_b", "Y": "out"}),
]


@pytest.fixture(scope="module")
def pair_context(header, models):
    from navolt.timing.spef import read_spef

    case = read_stimulus(CASES / "pair.toml")
    design = design_of(PAIR)
    cells = cells_of(PAIR)
    hops = path.chain_hops(design, case, cells)
    caps = {("sky130_fd_sc_hd__inv_1", "A"): 2.3e-15, ("sky130_fd_sc_hd__nand2_1", "A"): 2.4e-15,
            ("sky130_fd_sc_hd__nand2_1", "B"): 2.5e-15}
    spef = read_spef(CASES / "pair.spef", design.nets)
    return hops, (lambda wiring: path.Context(design, case, cells, models, header,
                                              spef if wiring else None, caps))


def hop_figures(context, hop, drive):
    _, sink = path.solve_hop(context, hop, drive)
    return path.hop_delay(context, hop, drive, sink), path.rerun_delays(context, hop, drive)


def test_cause_names_the_waveform_where_only_the_input_shape_differs(pair_context, header):
    hops, context_of = pair_context
    context = context_of(False)
    vdd = header.vdd
    # a fast start and a long tail, which a ramp of the same slew cannot hold
    drive = (np.array([0.0, 50e-12, 65e-12, 400e-12]), np.array([0.0, 0.0, 0.7 * vdd, vdd]))
    navolt, reruns = hop_figures(context, hops[1], drive)
    assert set(reruns) == {"ramp", "pin"}
    assert abs(reruns["ramp"] - navolt) > 0.05 * navolt
    assert path.cause_of(navolt, reruns["ramp"], reruns) == ("input waveform shape", "ramp")


def test_cause_names_shielding_where_only_the_tree_differs(pair_context, header):
    hops, context_of = pair_context
    context = context_of(True)
    drive = path.input_ramp(50e-12, "rise", header)
    navolt, reruns = hop_figures(context, hops[1], drive)
    assert set(reruns) == {"ramp", "lumped", "pin"}
    assert abs(reruns["lumped"] - navolt) > 0.1 * navolt
    assert path.cause_of(navolt, reruns["lumped"], reruns) == ("resistive shielding", "lumped")


def test_cause_names_the_receiver_where_only_the_receiver_differs(pair_context, header):
    hops, context_of = pair_context
    context = context_of(False)
    drive = path.input_ramp(50e-12, "rise", header)
    navolt, reruns = hop_figures(context, hops[1], drive)
    assert reruns["pin"] != pytest.approx(navolt, rel=1e-3, abs=0)
    assert path.cause_of(navolt, reruns["pin"], reruns) == ("receiver model", "pin")


# ==============================================================================
# Figures of the check
# ==============================================================================

def test_sdf_agreement_edges():
    assert Check("SDF path arrival", "rise", 1001.01e-12, 1000e-12, path.PATH_BOUND,
                 absolute=path.SDF_AGREEMENT).passed is False
    assert Check("SDF path arrival", "rise", 999.01e-12, 1000e-12, path.PATH_BOUND,
                 absolute=path.SDF_AGREEMENT).passed is True


def test_spice_points_from_hand_ramps(header):
    vdd = header.vdd
    times = np.array([0.0, 100e-12, 200e-12, 1e-9])
    waves = {
        "in": (times, np.array([0.0, 0.0, vdd, vdd])),
        "u1:X": (times + 30e-12, np.array([vdd, vdd, 0.0, 0.0])),
    }
    points = path.spice_points(waves, ["in", "u1:X"], header, vdd, "in", "rise")
    assert [p.edge for p in points] == ["rise", "fall"]
    assert points[1].arrival == pytest.approx(30e-12, rel=1e-9, abs=0)
    assert points[1].slew == pytest.approx(60e-12, rel=1e-9, abs=0)
    with pytest.raises(PathError, match="saved no u2:Y"):
        path.spice_points(waves, ["u2:Y"], header, vdd, "in", "rise")


def run_of(navolt, spice, sta):
    run = path.Run(20e-12, "rise")
    run.navolt = [path.Point(n, e, a, 10e-12) for n, e, a in navolt]
    run.spice = [path.Point(n, e, a, 10e-12) for n, e, a in spice]
    run.sta = [path.Point(n, e, a, 10e-12) for n, e, a in sta]
    return run


def test_path_checks_judge_every_stage_output():
    case = read_stimulus(CASES / "pair.toml")
    hops = path.chain_hops(design_of(PAIR), case, cells_of(PAIR))
    spice = [("in", "rise", 0.0), ("u1:Y", "fall", 20e-12), ("u2:A", "fall", 40e-12), ("u2:Y", "rise", 59e-12),
             ("out", "rise", 60e-12)]
    navolt = [("in", "rise", 0.0), ("u1:Y", "fall", 22.5e-12), ("u2:A", "fall", 41e-12), ("u2:Y", "rise", 60e-12),
              ("out", "rise", 61e-12)]
    sta = [("in", "rise", 0.0), ("out", "rise", 66.1e-12)]
    checks = path.path_checks(run_of(navolt, spice, sta), hops, "out")
    assert [(c.figure, c.where) for c in checks] == [
        ("navolt path arrival", "rise 20 ps, out"), ("OpenSTA path arrival", "rise 20 ps, out"),
        ("navolt stage arrival", "rise 20 ps, u1:Y"), ("navolt stage arrival", "rise 20 ps, u2:Y")]
    failed = [(c.figure, c.where.split(", ")[1]) for c in checks if not c.passed]
    assert failed == [("OpenSTA path arrival", "out"), ("navolt stage arrival", "u1:Y")]


def test_path_checks_fail_on_a_missing_output_or_a_swapped_edge():
    case = read_stimulus(CASES / "pair.toml")
    hops = path.chain_hops(design_of(PAIR), case, cells_of(PAIR))
    spice = [("in", "rise", 0.0), ("u1:Y", "fall", 20e-12), ("out", "rise", 60e-12)]
    with pytest.raises(PathError, match="OpenSTA has no arrival at out"):
        path.path_checks(run_of(spice, spice, spice[:2]), hops, "out")
    swapped = [("in", "rise", 0.0), ("u1:Y", "rise", 20e-12), ("out", "rise", 60e-12)]
    with pytest.raises(PathError, match="u1:Y makes a rise in navolt and a fall in ngspice"):
        path.path_checks(run_of(swapped, spice, spice), hops, "out")


def test_sdf_entries_take_each_edge_from_its_own_run():
    case = read_stimulus(CASES / "pair.toml")
    design = design_of(PAIR)
    hops = path.chain_hops(design, case, cells_of(PAIR))
    rising = path.Run(20e-12, "rise")
    rising.navolt = [path.Point(n, e, a * 1e-12, 10e-12) for n, e, a in (
        ("in", "rise", 0.0), ("u1:A", "rise", 1.0), ("u1:Y", "fall", 11.0), ("u2:A", "fall", 14.0),
        ("u2:Y", "rise", 34.0), ("out", "rise", 35.0))]
    falling = path.Run(20e-12, "fall")
    falling.navolt = [path.Point(n, e, a * 1e-12, 10e-12) for n, e, a in (
        ("in", "fall", 0.0), ("u1:A", "fall", 2.0), ("u1:Y", "rise", 22.0), ("u2:A", "rise", 27.0),
        ("u2:Y", "fall", 67.0), ("out", "fall", 70.0))]
    conditions = {
        ("sky130_fd_sc_hd__inv_1", "A", "Y"): [({}, None)],
        ("sky130_fd_sc_hd__nand2_1", "A", "Y"): [({"B": 0}, "B == 1'b0"), ({"B": 1}, "B == 1'b1")],
    }
    for runs in ([rising, falling], [falling, rising]):
        iopaths, interconnects = path.sdf_entries(runs, hops, design, case, conditions)
        assert [(p.instance, p.start, p.end, p.condition, round(p.rise * 1e12, 6), round(p.fall * 1e12, 6))
                for p in iopaths] == [("u1", "A", "Y", None, 20.0, 10.0), ("u2", "A", "Y", "B == 1'b1", 20.0, 40.0)]
        assert [(n.driver, n.sink, round(n.rise * 1e12, 6), round(n.fall * 1e12, 6)) for n in interconnects] == [
            ("in", "u1/A", 1.0, 2.0), ("u1/Y", "u2/A", 5.0, 3.0), ("u2/Y", "out", 1.0, 3.0)]
    with pytest.raises(PathError, match="only a"):
        path.sdf_entries([rising], hops, design, case, conditions)


def test_switching_couplings_once_each():
    from navolt.timing.spef import read_spef

    spef = read_spef(ROOT / "tests" / "cases" / "spef" / "two_nets.spef")
    both = [path.Hop("n1", "u1:X", "u2:A"), path.Hop("n2", "u2:Y", "out")]
    assert path.switching_couplings(spef, both) == [("n1:2", "n2:1", pytest.approx(0.5e-15, rel=1e-9, abs=0))]
    assert path.switching_couplings(spef, both[:1]) == []


def test_long_net_of_the_pair(pair_context):
    hops, context_of = pair_context
    delays, longest = path.long_net(context_of(True), hops)
    assert longest == "n1"
    # 500 ohm x 42.4 fF + 1500 ohm x 32.4 fF + 1000 ohm x 12.4 fF, with 2.4 fF of pin
    assert delays["n1"] == pytest.approx(82.2e-12, rel=1e-9, abs=0)
    assert delays["out"] == pytest.approx(5.0 * 1e-15, rel=1e-9, abs=0)


def test_capacitance_checks_against_report_net(pair_context):
    from navolt.timing.opensta import NetReport

    hops, context_of = pair_context
    reports = {"in": NetReport("in", (2.3e-15,) * 2, (0.5e-15,) * 2, (2.8e-15, 2.8e-15)),
               "n1": NetReport("n1", (2.4e-15,) * 2, (40e-15,) * 2, (42.3e-15, 42.5e-15)),
               "out": NetReport("out", (5e-15,) * 2, (1e-15,) * 2, (6.07e-15, 6.07e-15))}
    checks = path.capacitance_checks(context_of(True), hops, reports)
    assert [(c.where, c.passed) for c in checks] == [("in", True), ("n1", True), ("out", False)]
    assert checks[1].value == pytest.approx(42.4e-15, rel=1e-9, abs=0)
    with pytest.raises(PathError, match="no net out"):
        path.capacitance_checks(context_of(True), hops, {k: v for k, v in reports.items() if k != "out"})


# ==============================================================================
# Limits
# ==============================================================================

def test_elmore_floor_edges():
    assert path.too_short(9.99e-12) is True
    assert path.too_short(10.01e-12) is False


@pytest.mark.parametrize("navolt, opensta, differ", [
    (105.01, 100.0, True), (104.99, 100.0, False), (94.99, 100.0, True), (95.01, 100.0, False)])
def test_stage_limit_edges(navolt, opensta, differ):
    assert path.differs(navolt * 1e-12, opensta * 1e-12) is differ


def test_a_net_whose_pins_no_resistor_joins_fails(tmp_path):
    from navolt.timing.spef import read_spef

    text = (CASES / "pair.spef").read_text()
    tree = ("*CAP\n1 *2:1 10.0\n2 *2:2 20.0\n3 *5:A 10.0\n"
            "*RES\n1 *4:Y *2:1 500.0\n2 *2:1 *2:2 1500.0\n3 *2:2 *5:A 1000.0\n")
    assert tree in text
    lumped = text.replace(tree, "*CAP\n1 *4:Y 20.0\n2 *5:A 20.0\n")
    spef = read_spef(lumped, {"in", "n1", "out", "side_b"})
    hop = path.Hop("n1", "u1:Y", "u2:A", "u1", "sky130_fd_sc_hd__inv_1", "A", "u2", "sky130_fd_sc_hd__nand2_1")
    with pytest.raises(PathError, match="not joined to its driver u1:Y"):
        path.wire_of("n1", spef, hop)


def test_check_refuses_a_slew_edge_or_load_of_its_own(capsys):
    from navolt.cli import main

    for option in (["--slew", "20e-12"], ["--edge", "rise"], ["--load", "1e-15"]):
        status = main(["path", str(CASES / "chain.toml"), "--spef", str(CASES / "chain.spef"), "--check",
                       *option])
        assert status == 1
        assert f"{option[0]} cannot be given" in capsys.readouterr().out


# ==============================================================================
# SDF read back
# ==============================================================================

def test_unannotated_names_each_missing_entry():
    from navolt.timing.sdf import IoPath

    case = read_stimulus(CASES / "pair.toml")
    hops = path.chain_hops(design_of(PAIR), case, cells_of(PAIR))
    iopaths = [IoPath("u1", "inv", "A", "Y", None, 1e-12, 2e-12),
               IoPath("u2", "nand", "A", "Y", "B == 1'b1", 1e-12, 2e-12)]
    listed = [("u2/A", "u2/Y", "B == 1'b0"), ("in", "u1/A", None), ("u2/Y", "out", None)]
    assert path.unannotated(hops, iopaths, listed) == ["u1/A -> u1/Y", "u1/Y -> u2/A",
                                                       "u2/A -> u2/Y (B == 1'b1)"]
    listed += [("u1/A", "u1/Y", None), ("u2/A", "u2/Y", "B == 1'b1"), ("u1/Y", "u2/A", None)]
    assert path.unannotated(hops, iopaths, listed) == []
    assert path.unannotated(hops, iopaths[1:], listed) == []


@pytest.fixture(scope="module")
def pair_runs(pair_context):
    hops, context_of = pair_context
    rising = path.Run(20e-12, "rise")
    rising.navolt = [path.Point(n, e, a * 1e-12, 10e-12) for n, e, a in (
        ("in", "rise", 0.0), ("u1:A", "rise", 1.0), ("u1:Y", "fall", 11.0), ("u2:A", "fall", 14.0),
        ("u2:Y", "rise", 34.0), ("out", "rise", 35.0))]
    falling = path.Run(20e-12, "fall")
    falling.navolt = [path.Point(n, e, a * 1e-12, 10e-12) for n, e, a in (
        ("in", "fall", 0.0), ("u1:A", "fall", 2.0), ("u1:Y", "rise", 22.0), ("u2:A", "rise", 27.0),
        ("u2:Y", "fall", 67.0), ("out", "fall", 70.0))]
    return hops, context_of(True), [rising, falling]


LIBERTY = ROOT / "build" / "navolt_tt.lib"


@pytest.fixture(scope="module")
def conditions():
    from navolt.timing.sdf import read_conditions

    return read_conditions(LIBERTY)


def test_sdf_read_back_matches_every_pin(pair_runs, tmp_path, conditions):
    hops, context, runs = pair_runs
    checks = path.sdf_checks(runs, hops, context, LIBERTY, tmp_path, conditions)
    assert len(checks) == 10
    assert all(check.passed for check in checks)
    assert (tmp_path / "chain_20ps.sdf").is_file()


def test_sdf_with_a_net_delay_moved_into_the_cell_fails_at_the_pin(pair_runs, tmp_path, monkeypatch, conditions):
    hops, context, runs = pair_runs
    entries = path.sdf_entries

    def moved(*arguments):
        iopaths, interconnects = entries(*arguments)
        net = interconnects[1]
        iopaths[0] = path.replace(iopaths[0], rise=iopaths[0].rise + net.rise, fall=iopaths[0].fall + net.fall)
        interconnects[1] = path.replace(net, rise=0.0, fall=0.0)
        return iopaths, interconnects

    monkeypatch.setattr(path, "sdf_entries", moved)
    checks = path.sdf_checks(runs, hops, context, LIBERTY, tmp_path, conditions)
    failed = [(c.figure, c.where) for c in checks if not c.passed]
    assert failed == [("SDF pin arrival", "rise 20 ps, u1:Y"), ("SDF pin arrival", "fall 20 ps, u1:Y")]
    assert all(c.passed for c in checks if c.figure == "SDF path arrival")


def test_sdf_with_a_missing_iopath_fails_by_name(pair_runs, tmp_path, monkeypatch, conditions):
    hops, context, runs = pair_runs
    entries = path.sdf_entries
    monkeypatch.setattr(path, "sdf_entries", lambda *arguments: (entries(*arguments)[0][1:],
                                                                 entries(*arguments)[1]))
    with pytest.raises(PathError, match="did not annotate u1/A -> u1/Y"):
        path.sdf_checks(runs, hops, context, LIBERTY, tmp_path, conditions)


def test_cause_names_the_upstream_slew_where_only_the_input_slew_differs(pair_context, header):
    hops, context_of = pair_context
    context = context_of(False)
    drive = path.input_ramp(50e-12, "rise", header)
    _, sink = path.solve_hop(context, hops[1], drive)
    navolt = path.hop_delay(context, hops[1], drive, sink)
    reruns = path.rerun_delays(context, hops[1], drive, opensta_slew=100e-12)
    assert set(reruns) == {"ramp", "slew", "pin"}
    assert reruns["ramp"] == pytest.approx(navolt, rel=1e-3, abs=0)
    assert abs(reruns["slew"] - navolt) > 0.05 * navolt
    assert path.cause_of(navolt, reruns["slew"], reruns) == ("input slew from the stage before", "slew")


def test_ramp_like_takes_a_slew_of_its_own(header):
    vdd = header.vdd
    drive = path.input_ramp(50e-12, "fall", header)
    ramp = path.ramp_like(drive, header, vdd, slew=80e-12)
    assert path.measure.slew(*ramp, header, "fall", vdd) == pytest.approx(80e-12, rel=1e-9, abs=0)
    middle = [path.measure.crossing(*w, 0.5 * vdd, "fall") for w in (drive, ramp)]
    assert middle[1] == pytest.approx(middle[0], rel=1e-9, abs=0)
