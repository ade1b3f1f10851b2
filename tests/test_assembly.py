# ------------------------------------------------------------------------------
# test_assembly.py    stage currents and capacitances against a device loop
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from navolt.devices.netlist import SUPPLY_PORTS, read_cell
from navolt.devices.tables import CAPACITANCES
from navolt.stage.network import Stage

ROOT = Path(__file__).resolve().parent.parent
COUNT = len(CAPACITANCES)


def by_hand(model, vgs, vds, vbs, drain_geometry, source_geometry):
    """The nine terminal capacitances from the table's own columns in double precision and the
    junction parts summed by geometry at each point, without the bank."""
    columns = model.capacitance(vgs, vds, vbs)
    parts_d = model.junction(vbs - vds + columns[:, 3 * COUNT])
    parts_s = model.junction(vbs + columns[:, 3 * COUNT + 1])
    drain = parts_d[:, 0] + parts_d[:, 1] * drain_geometry[0] + parts_d[:, 2] * drain_geometry[1]
    source = parts_s[:, 0] + parts_s[:, 1] * source_geometry[0] + parts_s[:, 2] * source_geometry[1]
    return (columns[:, :COUNT] + drain[:, None] * columns[:, COUNT:2 * COUNT]
            + source[:, None] * columns[:, 2 * COUNT:3 * COUNT])


def random_points(model, count, seed):
    rng = np.random.default_rng(seed)
    return rng.uniform(-1.8, 1.8, count), rng.uniform(0.0, 1.8, count), rng.uniform(-0.9, 0.0, count)


@pytest.mark.parametrize("size", [0, -1])
def test_bank_capacitances_match_the_table_columns_with_unlike_sides(models, size):
    model = list(models.values())[size]
    vgs, vds, vbs = random_points(model, 300, seed=5)
    # drain and source of unlike geometry, so that a swapped side or shift shows
    drain, source = (0.4, 2.1), (0.15, 0.9)
    ours = model.capacitances(vgs, vds, vbs, drain, source)
    expected = by_hand(model, vgs, vds, vbs, drain, source)
    scale = np.max(np.abs(expected), axis=1, keepdims=True)
    np.testing.assert_allclose(ours / scale, expected / scale, rtol=0.0, atol=1e-5)
    swapped = model.capacitances(vgs, vds, vbs, source, drain)
    assert np.max(np.abs(swapped - expected) / scale) > 1e-3


def loop_assembly(stage, cell, models, voltages):
    """Node currents and capacitance matrix, one device at a time in its own polarity."""
    members = len(voltages)
    current = np.einsum("mij,mj->mi", np.broadcast_to(stage.linear_g, (members,) + stage.linear_g.shape[1:]),
                        voltages)
    capacitance = np.broadcast_to(stage.linear_c, (members,) + stage.linear_c.shape[1:]).copy()
    rows = np.arange(members)
    for device in cell.devices:
        model = models[device.size]
        sign = model.sign
        d, g, s, b = (stage.index[node] for node in (device.drain, device.gate, device.source, device.bulk))
        vd, vg, vs, vb = (voltages[:, node] for node in (d, g, s, b))
        forward = sign * (vd - vs) >= 0.0
        own_drain, own_source = np.where(forward, d, s), np.where(forward, s, d)
        v_source = np.where(forward, vs, vd)
        vgs, vds, vbs = sign * (vg - v_source), np.abs(vd - vs), sign * (vb - v_source)

        channel = sign * model.channel_current(vgs, vds, vbs)
        np.add.at(current, (rows, own_drain), channel)
        np.add.at(current, (rows, own_source), -channel)
        for terminal, area, perimeter in ((d, device.ad, device.pd), (s, device.as_, device.ps)):
            parts = model.junction(sign * (vb - voltages[:, terminal]))
            diode = sign * (parts[:, 3] + parts[:, 4] * area + parts[:, 5] * perimeter)
            current[:, terminal] -= diode
            current[:, b] += diode

        drain_geometry = (np.where(forward, device.ad, device.as_), np.where(forward, device.pd, device.ps))
        source_geometry = (np.where(forward, device.as_, device.ad), np.where(forward, device.ps, device.pd))
        caps = by_hand(model, vgs, vds, vbs, drain_geometry, source_geometry).T
        cgs_g, cgd_g, cgb_g, cgd_d, cdb_d, cds_d, cgs_s, csb_s, cds_s = caps
        od, os_ = own_drain, own_source
        for row, column, value in (
            (g, g, cgs_g + cgd_g + cgb_g), (g, os_, -cgs_g), (g, od, -cgd_g), (g, b, -cgb_g),
            (od, od, cgd_d + cdb_d + cds_d), (od, g, -cgd_d), (od, b, -cdb_d), (od, os_, -cds_d),
            (os_, os_, cgs_s + csb_s + cds_s), (os_, g, -cgs_s), (os_, b, -csb_s), (os_, od, -cds_s),
            (b, g, cgd_d + cgs_s - cgs_g - cgd_g - cgb_g), (b, od, cgd_g + cds_s - cgd_d - cdb_d - cds_d),
            (b, os_, cgs_g + cds_d - cgs_s - csb_s - cds_s), (b, b, cgb_g + cdb_d + csb_s),
        ):
            np.add.at(capacitance, (rows, np.broadcast_to(row, members), np.broadcast_to(column, members)),
                      value)
    return current, capacitance


def random_voltages(stage, members, seed, header):
    """Supplies at their rails and every other node up to 0.4 V past them, so that every
    device, even one with a terminal on a rail, meets both orientations."""
    rng = np.random.default_rng(seed)
    voltages = rng.uniform(-0.4, header.vdd + 0.4, (members, stage.count))
    for name in stage.fixed_names:
        if name in SUPPLY_PORTS or name == "0":
            voltages[:, stage.index[name]] = header.vdd if SUPPLY_PORTS.get(name) == "vdd" else 0.0
    return voltages


@pytest.mark.parametrize("cell_name", ["nor3_4", "a221oi_1", "fa_1"])
def test_stage_matches_a_loop_over_its_devices(header, models, cell_name):
    cell = read_cell(ROOT / "build" / "extracted" / f"sky130_fd_sc_hd__{cell_name}.spice")
    stage = Stage(cell, models, header.vdd, {}, [], members=120)
    voltages = random_voltages(stage, 120, seed=17, header=header)
    current, jacobian = stage.currents(voltages)
    capacitance = stage.capacitance(voltages)
    expected_current, expected_capacitance = loop_assembly(stage, cell, models, voltages)

    # both orientations of every device come up
    drains = np.array([stage.index[device.drain] for device in cell.devices])
    sources = np.array([stage.index[device.source] for device in cell.devices])
    higher = voltages[:, drains] > voltages[:, sources]
    assert np.all(higher.any(axis=0)) and np.all((~higher).any(axis=0))

    scale = np.max(np.abs(expected_current), axis=1, keepdims=True)
    np.testing.assert_allclose(current / scale, expected_current / scale, rtol=0.0, atol=1e-9)
    scale = np.max(np.abs(expected_capacitance), axis=(1, 2), keepdims=True)
    np.testing.assert_allclose(capacitance / scale, expected_capacitance / scale, rtol=0.0, atol=1e-5)

    # the Jacobian against central differences of the currents
    step = 1e-8
    for column in range(stage.fixed_count, stage.count):
        up, down = voltages.copy(), voltages.copy()
        up[:, column] += step
        down[:, column] -= step
        difference = (stage.currents(up, with_jacobian=False)[0]
                      - stage.currents(down, with_jacobian=False)[0]) / (2.0 * step)
        scale = np.max(np.abs(jacobian), axis=(1, 2))[:, None]
        assert np.max(np.abs(jacobian[:, :, column] - difference) / scale) < 1e-3, column
