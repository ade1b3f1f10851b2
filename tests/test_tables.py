# ------------------------------------------------------------------------------
# test_tables.py    series resistances of the device sweep
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from navolt.cli import device_tables
from navolt.devices.tables import (RESISTANCE_CURRENT, Grid, TableError, cache_key, model_files,
                                  series_resistances)

GRID = Grid(vgs_segments=((0.0, 1.0, 0.5),), vds_segments=((0.0, 1.0, 0.5),),
            vbs_segments=((-0.5, 0.5, 0.5),))


def sweep(drain_r, source_r, current, junction=0.0):
    """Inner voltages of a device whose channel and junctions carry the given currents."""
    vgs, vds, vbs = np.meshgrid(GRID.vgs, GRID.vds, GRID.vbs, indexing="ij")
    current = np.broadcast_to(current, vgs.shape).astype(float)
    ibs = np.where(vbs > 0.0, junction, 0.0)
    ibd = np.where(vbs - vds > 0.0, junction, 0.0)
    through_source = current + ibs
    through_drain = current - ibd
    point = {
        "ibs": ibs, "ibd": ibd,
        "vgs": vgs - source_r * through_source,
        "vds": vds - source_r * through_source - drain_r * through_drain,
    }
    return current, point


def test_drain_and_source_resistances_come_out_unswapped_at_every_point():
    current, point = sweep(300.0, 125.0, 50e-6)
    drain, source = series_resistances(GRID, current, point)
    assert drain.shape == current.shape
    np.testing.assert_allclose(drain, 300.0)
    np.testing.assert_allclose(source, 125.0)


def test_forward_biased_points_do_not_move_the_resistances():
    # a junction current that nearly cancels the channel's spoils a point-by-point figure
    current, point = sweep(300.0, 125.0, 50e-6, junction=49e-6)
    forward = np.meshgrid(GRID.vgs, GRID.vds, GRID.vbs, indexing="ij")[2] > 0.0
    point["vgs"] = np.where(forward, point["vgs"] - 0.01, point["vgs"])
    drain, source = series_resistances(GRID, current, point)
    np.testing.assert_allclose(drain, 300.0)
    np.testing.assert_allclose(source, 125.0)


@pytest.mark.parametrize("share, counted", [(1.001, True), (0.999, False)])
def test_a_point_just_under_the_current_floor_is_left_out(share, counted):
    # one point per bulk voltage carries the floor; the rest carry a tenth of it with a wrong drop
    current = np.full((3, 3, 3), 0.1 * RESISTANCE_CURRENT)
    current[2, 2, :] = share * RESISTANCE_CURRENT
    _, point = sweep(200.0, 100.0, current)
    wrong = current < RESISTANCE_CURRENT
    point["vgs"] = np.where(wrong, point["vgs"] - 0.05, point["vgs"])
    if counted:
        _, source = series_resistances(GRID, current, point)
        np.testing.assert_allclose(source, 100.0)
    else:
        with pytest.raises(TableError, match="cannot be found"):
            series_resistances(GRID, current, point)


def test_a_sweep_without_a_clean_point_fails():
    current, point = sweep(300.0, 125.0, 1e-9)
    with pytest.raises(TableError, match="series resistances cannot be found"):
        series_resistances(GRID, current, point)


# sheet resistance of each model bin as ngspice's showmod prints it, over 0.14 um / W squares
SHEET = {
    "nfet_01v8_w0.42_l0.15": 655.643,
    "nfet_01v8_w0.65_l0.15": 580.577,
    "pfet_01v8_hvt_w0.42_l0.15": 2348.52,
    "pfet_01v8_hvt_w1_l0.15": 1850.0,
}


def test_the_tabulated_resistances_are_the_sheet_resistance_times_its_squares(header):
    # the junction shifts are the resistances times the channel current
    data = np.load(device_tables(header))
    for size, sheet in SHEET.items():
        width = float(size.split("_w")[1].split("_")[0])
        expected = sheet * 0.14 / width
        current = data[f"{size}/id"] * 1e-6
        on = np.abs(current) > 50e-6
        drain = data[f"{size}/jd_shift"][on] / current[on]
        source = -data[f"{size}/js_shift"][on] / current[on]
        np.testing.assert_allclose(drain, expected, rtol=1e-3)
        np.testing.assert_allclose(source, expected, rtol=1e-3)


# ==============================================================================
# Cache key
# ==============================================================================

def model_tree(folder):
    (folder / "cards").mkdir()
    (folder / "top.lib.spice").write_text(
        "* .include not_a_file.spice\n.lib tt\n.include cards/fet.spice\n.endl tt\n")
    (folder / "cards" / "fet.spice").write_text('.lib "../deep.spice" tt\n')
    (folder / "deep.spice").write_text(".lib tt\n.param vth0 = 0.45\n.endl tt\n")
    return folder / "top.lib.spice"


def test_every_included_file_is_found_and_a_section_header_is_not(tmp_path):
    library = model_tree(tmp_path)
    assert sorted(path.name for path in model_files(library)) == ["deep.spice", "fet.spice", "top.lib.spice"]


def test_a_change_two_includes_deep_changes_the_cache_key(tmp_path):
    library = model_tree(tmp_path)
    before = cache_key("deck", library)
    assert cache_key("deck", library) == before
    (tmp_path / "deep.spice").write_text(".lib tt\n.param vth0 = 0.55\n.endl tt\n")
    assert cache_key("deck", library) != before


def test_a_missing_included_file_fails_by_name(tmp_path):
    library = model_tree(tmp_path)
    (tmp_path / "deep.spice").unlink()
    with pytest.raises(TableError, match="model file .*deep.spice is missing"):
        cache_key("deck", library)
