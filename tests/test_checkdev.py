# ------------------------------------------------------------------------------
# test_checkdev.py    device check bounds, points and reference parsing
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from navolt.devices.check import (
    AC_READS, CAPACITANCE_PCT, CURRENT_FLOOR, CURRENT_PCT, FREQUENCY, LOCAL_MARGIN, QUANTITIES,
    SEED, CheckError, band_map, capacitance_floor, compare, judge, parse_reference, random_points,
    reachable, worst,
)
from navolt.devices.tables import Grid

FASTEST_SLEW = 5e-12
FLOOR_5PS    = 1e-6 * (5e-12 / 0.6) / 1.8

NFET = ("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
PFET = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)


@pytest.fixture(scope="module")
def floor(header):
    return capacitance_floor(FASTEST_SLEW, header)


def missed(table, reference, pct, floor):
    return bool(judge([table], [reference], pct, floor)[0] > 1.0)


# ==============================================================================
# Bounds
# ==============================================================================

def test_floor_of_the_kit_header(header, floor):
    assert floor == pytest.approx(FLOOR_5PS, rel=1e-12, abs=0)
    assert floor == pytest.approx(4.63e-18, rel=1e-3, abs=0)
    assert capacitance_floor(FASTEST_SLEW, header, "fall") == pytest.approx(FLOOR_5PS, rel=1e-12, abs=0)


@pytest.mark.parametrize("slew", [0.0, -1e-12])
def test_floor_needs_a_positive_slew(header, slew):
    with pytest.raises(CheckError):
        capacitance_floor(slew, header)


@pytest.mark.parametrize("reference, table, miss", [
    # 5 % of 100 uA
    (100e-6, 105.1e-6, True),
    (100e-6, 104.9e-6, False),
    (100e-6, 94.9e-6,  True),
    (100e-6, 95.1e-6,  False),
    (-100e-6, -105.1e-6, True),
    (-100e-6, -104.9e-6, False),
    # 1 uA floor
    (2e-6,   3.01e-6,  True),
    (2e-6,   2.99e-6,  False),
    (0.0,    1.01e-6,  True),
    (0.0,    -0.99e-6, False),
])
def test_current_bounds(reference, table, miss):
    assert missed(table, reference, CURRENT_PCT, CURRENT_FLOOR) is miss


@pytest.mark.parametrize("reference, error, miss", [
    # 5 % of 10 fF
    (10e-15,    0.51e-15,   True),
    (10e-15,    0.49e-15,   False),
    (10e-15,    -0.51e-15,  True),
    (10e-15,    -0.49e-15,  False),
    # floor of 0.00463 fF near zero
    (0.001e-15, 0.005e-15,  True),
    (0.001e-15, 0.004e-15,  False),
    (0.0,       -0.005e-15, True),
    (0.0,       -0.004e-15, False),
])
def test_capacitance_bounds(floor, reference, error, miss):
    assert missed(reference + error, reference, CAPACITANCE_PCT, floor) is miss


def test_judge_refuses_not_a_number():
    with pytest.raises(CheckError):
        judge([1e-6, np.nan], [1e-6, 1e-6], CURRENT_PCT, CURRENT_FLOOR)
    with pytest.raises(CheckError):
        judge([1e-6, 1e-6], [np.inf, 1e-6], CURRENT_PCT, CURRENT_FLOOR)


def test_judge_refuses_shape_mismatch():
    with pytest.raises(CheckError):
        judge([1e-6, 2e-6, 3e-6], [1e-6, 2e-6], CURRENT_PCT, CURRENT_FLOOR)


@pytest.mark.parametrize("ratios, index, value", [
    ([0.5, 2.0],      1, 2.0),
    ([2.0, 0.5],      0, 2.0),
    ([0.1, 0.3, 0.2], 1, 0.3),
    ([0.3, 0.1, 0.2], 0, 0.3),
    ([0.1, 0.2, 0.3], 2, 0.3),
])
def test_worst_takes_the_largest(ratios, index, value):
    assert worst(ratios) == (index, value)


def test_worst_of_nothing():
    with pytest.raises(CheckError):
        worst([])


# ==============================================================================
# Compare
# ==============================================================================

def test_compare_counts_misses_and_keeps_the_worst_point(floor):
    points = np.array([[0.1, 0.2, 0.0], [0.9, 1.8, -0.5], [1.8, 0.05, -1.0]])
    reference = {quantity: np.array([0.001e-15, 2e-15, 3e-15]) for quantity in QUANTITIES}
    reference["id"] = np.array([50e-6, 100e-6, 20e-6])
    table = {quantity: values.copy() for quantity, values in reference.items()}

    # id: 10 % at the middle point, 2 % at the last
    table["id"][1] *= 1.10
    table["id"][2] *= 1.02

    # cgs_g: a floor miss at the first point, a small error at the last
    table["cgs_g"][0] += 0.01e-15
    table["cgs_g"][2] += 0.001e-15

    results = {result.quantity: result for result in compare("nfet", table, reference, points, floor)}
    assert list(results) == list(QUANTITIES)

    current = results["id"]
    assert (current.misses, current.points) == (1, 3)
    assert current.worst_point == tuple(points[1])
    assert current.worst_ratio == pytest.approx(10.0 / CURRENT_PCT, rel=1e-9, abs=0)
    assert current.table == pytest.approx(110e-6, rel=1e-6, abs=0)
    assert current.reference == pytest.approx(100e-6, rel=1e-6, abs=0)

    gate = results["cgs_g"]
    assert gate.misses == 1
    assert gate.worst_point == tuple(points[0])
    assert gate.worst_ratio == pytest.approx(0.01e-15 / floor, rel=1e-9, abs=0)

    for quantity in QUANTITIES:
        if quantity not in ("id", "cgs_g"):
            assert results[quantity].misses == 0
            assert results[quantity].worst_ratio == 0.0


# ==============================================================================
# Points
# ==============================================================================

def test_random_points_reach_every_last_interval():
    grid = Grid()
    axes = (grid.vgs, grid.vds, grid.vbs)
    points = random_points(grid, 40, seed=SEED)
    assert points.shape == (40, 3)
    assert np.all(reachable(points, grid))
    np.testing.assert_array_equal(points, random_points(grid, 40, seed=SEED))

    # rows 0-1 vgs, 2-3 vds, 4-5 vbs, 6-7 all three in the last interval
    for number, axis in enumerate(axes):
        rows = points[2 * number:2 * number + 2, number]
        assert np.all((rows > axis[-2]) & (rows < axis[-1]))
        rows = points[6:8, number]
        assert np.all((rows > axis[-2]) & (rows < axis[-1]))

    # every coordinate off the grid lines by the local margin
    for number, axis in enumerate(axes):
        values = points[:, number]
        cell = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        local = (values - axis[cell]) / (axis[cell + 1] - axis[cell])
        assert np.all((local >= LOCAL_MARGIN - 1e-9) & (local <= 1.0 - LOCAL_MARGIN + 1e-9))


def test_random_points_with_another_seed():
    grid = Grid()
    assert reachable(np.array([[1.0, grid.vds[-1] - 0.01, grid.vbs[-1] - 0.01]]), grid)[0]
    points = random_points(grid, 40, seed=11)
    assert np.all(reachable(points, grid))


def test_band_map_covers_the_threshold_band():
    grid = Grid()
    points = band_map(grid)
    vgs_centres = 0.5 * (grid.vgs[:-1] + grid.vgs[1:])
    vds_centres = 0.5 * (grid.vds[:-1] + grid.vds[1:])
    vgs_centres = vgs_centres[(vgs_centres > 0.2) & (vgs_centres < 1.4)]
    vds_centres = vds_centres[vds_centres < 0.1]
    assert len(points) == len(vgs_centres) * len(vds_centres) * 3
    assert set(np.round(points[:, 0], 9)) == set(np.round(vgs_centres, 9))
    assert set(np.round(points[:, 1], 9)) == set(np.round(vds_centres, 9))
    np.testing.assert_allclose(sorted(set(np.round(points[:, 2], 9))), [-2.05, -1.05, -0.05], atol=1e-9)


# ==============================================================================
# Reference output
# ==============================================================================

OMEGA = 2.0 * math.pi * FREQUENCY

# femtofarads per AC_READS entry
ADMITTANCE_FF = (0.4, 0.3, 0.1, 0.35, -0.9, 0.05, 0.45, -1.2, 0.06)


def reference_stdout(currents, count):
    lines = ["Circuit: navolt device check"]
    for number in range(count):
        lines.append(f"navolt_op {number} " + " ".join(f"{value:.9e}" for value in currents))
        fields = [f"{value * 1e-15 * OMEGA:.9e}" for _ in currents for value in ADMITTANCE_FF]
        lines.append(f"navolt_ac {number} " + " ".join(fields))
    lines.append("navolt check done")
    return "\n".join(lines) + "\n"


def test_reference_is_read_per_device():
    stdout = reference_stdout([-2e-6, 3e-6], 2)
    nfet, pfet = parse_reference(stdout, [NFET, PFET], 2)
    np.testing.assert_allclose(nfet["id"], [2e-6, 2e-6], rtol=1e-9)
    np.testing.assert_allclose(pfet["id"], [3e-6, 3e-6], rtol=1e-9)

    admittance = dict(zip(AC_READS, ADMITTANCE_FF))
    assert nfet["cgs_g"][0] == pytest.approx(admittance[("s", "g")] * 1e-15, rel=1e-9, abs=0)
    assert nfet["cgd_d"][1] == pytest.approx(admittance[("g", "d")] * 1e-15, rel=1e-9, abs=0)
    cdb_d = -admittance[("d", "d")] - admittance[("g", "d")] - admittance[("s", "d")]
    assert pfet["cdb_d"][0] == pytest.approx(cdb_d * 1e-15, rel=1e-9, abs=0)


def test_reference_with_a_missing_point():
    stdout = reference_stdout([-2e-6], 2)
    stdout = "\n".join(line for line in stdout.splitlines() if not line.startswith("navolt_ac 1 "))
    with pytest.raises(CheckError):
        parse_reference(stdout, [NFET], 2)


def test_reference_with_fewer_points_than_asked():
    with pytest.raises(CheckError):
        parse_reference(reference_stdout([-2e-6], 2), [NFET], 3)


def test_reference_with_a_garbled_number():
    stdout = reference_stdout([-2e-6], 1).replace("navolt_op 0 -2.000000000e-06", "navolt_op 0 -2.0e-0.6")
    with pytest.raises(CheckError):
        parse_reference(stdout, [NFET], 1)


def test_reference_with_a_short_line():
    stdout = reference_stdout([-2e-6, 3e-6], 1)
    with pytest.raises(CheckError):
        parse_reference(stdout, [NFET, PFET, NFET], 1)


# ==============================================================================
# Forward-biased threshold band
# ==============================================================================

FORWARD_BULK = (0.4, 0.55, 0.65)


@pytest.mark.xfail(strict=True, reason=(
    "listed miss: at the threshold-band cell centres of Vbs 0.375, 0.544 and 0.644 V, 134 points "
    "of the four devices miss, worst 4.61 times the allowance (Cds at the drain of "
    "pfet_01v8_hvt at 0.581, 0.031, 0.644 V), mostly Cds near threshold at low Vds. The "
    "12.5 mV steps in Vgs and Vds are too coarse there, and ngspice's own Cds of "
    "pfet_01v8_hvt W=1 jumps by 0.025 fF between Vbs 0.555 and 0.5575 V at Vsg 0.75 V"))
def test_the_forward_biased_threshold_band_is_within_the_bounds(header, tmp_path):
    from navolt.cli import device_tables, extracted_cells
    from navolt.devices.check import run_check
    results, _ = run_check(device_tables(header), extracted_cells(), FASTEST_SLEW, header, tmp_path,
                           bulks=FORWARD_BULK)
    missing = {f"{result.device} {result.quantity}": result.worst_ratio for result in results if result.misses}
    assert not missing


def test_the_forward_map_sits_in_the_forward_band():
    grid = Grid()
    bulks = sorted(set(np.round(band_map(grid, FORWARD_BULK)[:, 2], 9)))
    np.testing.assert_allclose(bulks, [0.375, 0.54375, 0.64375], atol=1e-9)


def test_pfet_w1_at_a_forward_biased_point_near_threshold(header, tmp_path):
    # missed by 2.46 times the allowance (Cds at the drain) on the 0.05 V Vbs step
    from navolt.cli import device_tables, extracted_cells
    from navolt.devices.check import deck_text, reference_geometry, table_values
    from navolt.devices.stm import load_models
    from navolt.spice import run_deck
    models = load_models(device_tables(header))
    size = ("sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15)
    geometry = reference_geometry(extracted_cells(), size)
    points = np.array([[0.7549, 0.0635, 0.5663]])
    stdout = run_deck(deck_text([size], [geometry], [points], header), tmp_path, name="device_check")
    reference = parse_reference(stdout, [size], 1)[0]
    table = table_values(models[size], points, geometry)
    floor = capacitance_floor(FASTEST_SLEW, header)
    for quantity in QUANTITIES[1:]:
        assert judge(table[quantity], reference[quantity], CAPACITANCE_PCT, floor)[0] <= 1.0, quantity
