# ------------------------------------------------------------------------------
# test_stm.py    table interpolation and device table files
# ------------------------------------------------------------------------------

import itertools
import zipfile

import numpy as np
import pytest

from navolt.devices.tables import CAPACITANCES, JUNCTION_FACTORS, JUNCTION_SHIFTS, Grid
from navolt.devices.stm import Axis, ModelError, OutOfGrid, Table1, Table3, load_models

# non-uniform axes, the cube is the first cell of each
X_AXIS = np.array([0.0, 0.3, 1.0])
Y_AXIS = np.array([-1.0, -0.2, 0.5])
Z_AXIS = np.array([0.1, 0.15, 0.9])
AXES   = (X_AXIS, Y_AXIS, Z_AXIS)

CUBE_AXES   = (X_AXIS[:2], Y_AXIS[:2], Z_AXIS[:2])
CUBE_VALUES = np.array([
    [[1.0, 2.5], [4.0, -3.0]],
    [[7.5, 0.25], [-6.0, 11.0]],
])

# every value differs, none follows a plane
TABLE_VALUES = np.sin(np.arange(27.0) * 1.3).reshape(3, 3, 3) * 5.0 + np.arange(27.0).reshape(3, 3, 3)


def linear(x, y, z):
    return 1.5 + 2.0 * x - 3.0 * y + 0.5 * z


LINEAR_GRADIENT = (2.0, -3.0, 0.5)


# ==============================================================================
# Kuhn interpolation by hand
# ==============================================================================

def kuhn_by_hand(axes, values, point):
    # cell and local coordinate on each axis, the top end in the last cell
    cells, local = [], []
    for axis, coordinate in zip(axes, point):
        cell = int(np.searchsorted(axis, coordinate, side="right")) - 1
        cell = min(cell, len(axis) - 2)
        cells.append(cell)
        local.append((coordinate - axis[cell]) / (axis[cell + 1] - axis[cell]))

    # u1 >= u2 >= u3, vertices 000, e1, e1 + e2, 111
    order = sorted(range(3), key=lambda axis: -local[axis])
    u1, u2, u3 = (local[axis] for axis in order)
    corner = list(cells)
    vertices = [tuple(corner)]
    for axis in order[:2]:
        corner[axis] += 1
        vertices.append(tuple(corner))
    vertices.append(tuple(cell + 1 for cell in cells))
    weights = (1.0 - u1, u1 - u2, u2 - u3, u3)
    return sum(weight * values[vertex] for weight, vertex in zip(weights, vertices))


def at_local(axes, cells, local):
    # a share of 1 is placed on the grid line itself, so rounding cannot leave the table
    return tuple(axis[cell + 1] if share == 1.0 else axis[cell] + share * (axis[cell + 1] - axis[cell])
                 for axis, cell, share in zip(axes, cells, local))


def evaluate(table, points):
    points = np.asarray(points, dtype=float)
    return table(points[:, 0], points[:, 1], points[:, 2])[:, 0]


# ==============================================================================
# Points
# ==============================================================================

def tetrahedron_points(axes, cells):
    # one point in each of the six tetrahedra
    return [at_local(axes, cells, order) for order in itertools.permutations((0.7, 0.4, 0.15))]


def pair_points(axes, cells):
    # two axes off the grid in both orders, the third on a grid line
    points = []
    for first, second in ((0, 1), (1, 2), (0, 2)):
        third = 3 - first - second
        for shares in ((0.6, 0.25), (0.25, 0.6)):
            for grid_share in (0.0, 1.0):
                local = [0.0, 0.0, 0.0]
                local[first], local[second] = shares
                local[third] = grid_share
                points.append(at_local(axes, cells, local))
    return points


def last_interval_points(axes):
    points = []
    for axis in range(3):
        cells = [0, 0, 0]
        cells[axis] = len(axes[axis]) - 2
        points += tetrahedron_points(axes, cells)
    points += tetrahedron_points(axes, [len(axis) - 2 for axis in axes])
    points.append(tuple(axis[-1] for axis in axes))
    points.append((axes[0][-1], axes[1][0], axes[2][-1]))
    return points


CUBE_POINTS  = tetrahedron_points(CUBE_AXES, (0, 0, 0)) + pair_points(CUBE_AXES, (0, 0, 0))
TABLE_POINTS = (tetrahedron_points(AXES, (1, 0, 1)) + pair_points(AXES, (0, 1, 0))
                + pair_points(AXES, (1, 1, 1)) + last_interval_points(AXES))


# ==============================================================================
# Arithmetic index
# ==============================================================================

# every axis of the device tables, and the uneven axes of the tables below
INDEX_AXES = {"vgs": Grid().vgs, "vds": Grid().vds, "vbs": Grid().vbs, "vbj": Grid().vj,
              "x": X_AXIS, "y": Y_AXIS, "line": np.array([0.0, 0.5, 2.0])}


def cell_index(axis, values, name):
    """Interval and local coordinate by numpy's searchsorted, which Axis.index must equal."""
    values = np.asarray(values, dtype=float)
    index = np.searchsorted(axis[1:-1], values, side="right")
    return index, (values - axis[index]) / (axis[index + 1] - axis[index])


def index_points(values):
    span = values[-1] - values[0]
    last = values[-2] + np.array([0.25, 0.5, 0.999999]) * (values[-1] - values[-2])
    ends = [values[0] + 1e-12 * span, values[-1] - 1e-12 * span]
    rng = np.random.default_rng(11)
    return np.concatenate([values, 0.5 * (values[1:] + values[:-1]), ends, last,
                           rng.uniform(values[0], values[-1], 2000)])


@pytest.mark.parametrize("name", INDEX_AXES)
def test_arithmetic_index_equals_searchsorted(name):
    values = INDEX_AXES[name]
    points = index_points(values)
    index, local, inverse = Axis(values, name).index(points)
    expected_index, expected_local = cell_index(values, points, name)
    np.testing.assert_array_equal(index, expected_index)
    np.testing.assert_allclose(local, expected_local, rtol=0, atol=1e-12)
    np.testing.assert_allclose(inverse, 1.0 / np.diff(values)[expected_index], rtol=1e-15)
    # the top end lies in the last interval, at its far edge
    assert index[len(values) - 1] == len(values) - 2 and local[len(values) - 1] == pytest.approx(1.0, rel=1e-6, abs=0)


@pytest.mark.parametrize("name", INDEX_AXES)
@pytest.mark.parametrize("side", [0, -1])
def test_a_value_just_outside_an_axis_fails_by_name(name, side):
    values = INDEX_AXES[name]
    outside = values[side] + (1e-9 if side else -1e-9)
    with pytest.raises(OutOfGrid, match=name) as caught:
        Axis(values, name).index(np.array([values[1], outside]))
    assert caught.value.axis == name and caught.value.value == outside


def test_an_axis_that_does_not_increase_is_refused():
    with pytest.raises(ModelError, match="vds"):
        Axis(np.array([0.0, 0.1, 0.1, 0.2]), "vds")


# ==============================================================================
# Table3
# ==============================================================================

@pytest.mark.parametrize("point", CUBE_POINTS)
def test_cube_matches_hand_formula(point):
    table = Table3(CUBE_AXES, CUBE_VALUES)
    expected = kuhn_by_hand(CUBE_AXES, CUBE_VALUES, point)
    assert evaluate(table, [point])[0] == pytest.approx(expected, rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("point", TABLE_POINTS)
def test_table_matches_hand_formula(point):
    table = Table3(AXES, TABLE_VALUES)
    expected = kuhn_by_hand(AXES, TABLE_VALUES, point)
    assert evaluate(table, [point])[0] == pytest.approx(expected, rel=1e-12, abs=1e-12)


def test_batch_matches_single_points():
    table = Table3(AXES, TABLE_VALUES)
    batch = evaluate(table, TABLE_POINTS)
    single = [evaluate(table, [point])[0] for point in TABLE_POINTS]
    np.testing.assert_allclose(batch, single, rtol=0, atol=0)


def test_grid_nodes_return_their_values():
    table = Table3(AXES, TABLE_VALUES)
    nodes = list(itertools.product(range(3), repeat=3))
    points = [(X_AXIS[i], Y_AXIS[j], Z_AXIS[k]) for i, j, k in nodes]
    expected = [TABLE_VALUES[node] for node in nodes]
    np.testing.assert_allclose(evaluate(table, points), expected, rtol=1e-12, atol=1e-12)


def test_main_diagonal_blends_its_two_ends():
    # the diagonal is an edge of every tetrahedron, so only 000 and 111 take part
    table = Table3(CUBE_AXES, CUBE_VALUES)
    for share in (0.1, 0.5, 0.85):
        point = at_local(CUBE_AXES, (0, 0, 0), (share, share, share))
        expected = (1.0 - share) * CUBE_VALUES[0, 0, 0] + share * CUBE_VALUES[1, 1, 1]
        assert evaluate(table, [point])[0] == pytest.approx(expected, rel=1e-12, abs=0)


def random_points(count, seed=3):
    rng = np.random.default_rng(seed)
    return np.stack([rng.uniform(axis[0], axis[-1], count) for axis in AXES], axis=1)


def test_linear_function_is_exact():
    mesh = np.meshgrid(*AXES, indexing="ij")
    table = Table3(AXES, linear(*mesh))
    points = np.concatenate([random_points(200), np.array(TABLE_POINTS)])
    np.testing.assert_allclose(evaluate(table, points), linear(*points.T), rtol=1e-12, atol=1e-12)


def test_linear_gradient():
    mesh = np.meshgrid(*AXES, indexing="ij")
    table = Table3(AXES, np.stack([linear(*mesh), -2.0 * linear(*mesh)], axis=-1))
    points = np.concatenate([random_points(200), np.array(TABLE_POINTS)])
    located = table.locate(points[:, 0], points[:, 1], points[:, 2])
    value, gradient = table.evaluate_with_gradient(located)
    np.testing.assert_allclose(value[:, 0], linear(*points.T), rtol=1e-12, atol=1e-12)
    np.testing.assert_allclose(gradient[:, 0, :], np.broadcast_to(LINEAR_GRADIENT, (len(points), 3)),
                               rtol=1e-9, atol=1e-9)
    np.testing.assert_allclose(gradient[:, 1, :], -2.0 * gradient[:, 0, :], rtol=1e-12)


def test_gradient_matches_differences_inside_a_tetrahedron():
    table = Table3(AXES, TABLE_VALUES)
    step = 1e-7
    for point in tetrahedron_points(AXES, (1, 0, 1)) + tetrahedron_points(AXES, (0, 1, 0)):
        point = np.array(point)
        located = table.locate(point[:1], point[1:2], point[2:])
        _, gradient = table.evaluate_with_gradient(located)
        for axis in range(3):
            shift = np.zeros(3)
            shift[axis] = step
            difference = (evaluate(table, [point + shift])[0] - evaluate(table, [point - shift])[0]) / (2 * step)
            assert gradient[0, 0, axis] == pytest.approx(difference, rel=1e-6, abs=1e-6)


@pytest.mark.parametrize("point, axis", [
    ((1.0 + 1e-9, 0.0, 0.5),  "vgs"),
    ((-1e-9,      0.0, 0.5),  "vgs"),
    ((0.5,        0.51, 0.5), "vds"),
    ((0.5,        0.0, 0.05), "vbs"),
])
def test_point_outside_raises(point, axis):
    table = Table3(AXES, TABLE_VALUES)
    with pytest.raises(OutOfGrid, match=axis) as caught:
        evaluate(table, [point, (0.5, 0.0, 0.5)])
    assert caught.value.axis == axis
    assert caught.value.value == pytest.approx(point[("vgs", "vds", "vbs").index(axis)], rel=1e-6, abs=0)


def test_bad_tables_are_refused():
    with pytest.raises(ModelError):
        Table3(AXES, TABLE_VALUES[:2])
    with pytest.raises(ModelError):
        Table3((X_AXIS[::-1], Y_AXIS, Z_AXIS), TABLE_VALUES)


# ==============================================================================
# Table1
# ==============================================================================

LINE_AXIS   = np.array([0.0, 0.5, 2.0])
LINE_VALUES = np.array([1.0, 3.0, -1.0])


@pytest.mark.parametrize("x, expected", [
    (0.25, 2.0),
    (0.5,  3.0),
    (1.25, 1.0),
    (1.7,  3.0 - 4.0 * 1.2 / 1.5),
    (2.0,  -1.0),
])
def test_line_values(x, expected):
    table = Table1(LINE_AXIS, LINE_VALUES)
    assert table(np.array([x]))[0, 0] == pytest.approx(expected, rel=1e-12, abs=0)


def test_line_slopes():
    table = Table1(LINE_AXIS, LINE_VALUES)
    _, slope = table.evaluate_with_gradient(np.array([0.1, 1.9]))
    np.testing.assert_allclose(slope[:, 0], [4.0, -4.0 / 1.5], rtol=1e-12)


@pytest.mark.parametrize("x", [-1e-9, 2.0 + 1e-9])
def test_line_outside_raises(x):
    table = Table1(LINE_AXIS, LINE_VALUES, name="vbj")
    with pytest.raises(OutOfGrid, match="vbj"):
        table(np.array([1.0, x]))


# ==============================================================================
# Table files
# ==============================================================================

DEVICE = "nfet_01v8_w0.65_l0.15"
VGS    = np.array([-0.5, 0.0, 0.6, 1.8])
VDS    = np.array([0.0, 0.05, 0.4, 1.8])
VBS    = np.array([-1.0, 0.0, 0.3])
VJ     = np.array([-2.0, 0.0, 0.5])


def table_fields(unit_current="uA", unit_capacitance="fF"):
    shape = (len(VGS), len(VDS), len(VBS))
    fields = {
        "unit_current":     unit_current,
        "unit_capacitance": unit_capacitance,
        "unit_voltage":     "V",
        "sizes":            np.array([DEVICE]),
        "models":           np.array(["sky130_fd_pr__nfet_01v8"]),
        "widths":           np.array([0.65]),
        "lengths":          np.array([0.15]),
        "thermal_voltage":  0.0257,
        "vgs": VGS, "vds": VDS, "vbs": VBS, "vj": VJ,
    }

    # 10 units of current per volt of drain, 2 units of capacitance
    fields[f"{DEVICE}/id"] = np.broadcast_to(10.0 * VDS[None, :, None], shape).copy()
    for key in CAPACITANCES:
        fields[f"{DEVICE}/{key}"] = np.full(shape, 2.0)
    for key in JUNCTION_FACTORS + JUNCTION_SHIFTS:
        fields[f"{DEVICE}/{key}"] = np.zeros(shape)
    for part in ("cj0", "cja", "cjp", "ij0", "ija", "ijp"):
        fields[f"{DEVICE}/{part}"] = np.zeros(len(VJ))
    return fields


def write_fields(path, fields):
    np.savez(path, **fields)
    return path


@pytest.mark.parametrize("unit_current, current_scale, unit_capacitance, cap_scale", [
    ("uA", 1e-6, "fF", 1e-15),
    ("mA", 1e-3, "pF", 1e-12),
])
def test_tables_load_in_si_units(tmp_path, unit_current, current_scale, unit_capacitance, cap_scale):
    path = write_fields(tmp_path / "tables.npz", table_fields(unit_current, unit_capacitance))
    models = load_models(path)
    model = models[("sky130_fd_pr__nfet_01v8", 0.65, 0.15)]
    assert model.polarity == "n"

    vds = VDS[1:]
    ones = np.ones(len(vds))
    current = model.channel_current(0.6 * ones, vds, 0.0 * ones)
    np.testing.assert_allclose(current, 10.0 * vds * current_scale, rtol=1e-9)

    caps = model.capacitances(0.6 * ones, vds, 0.0 * ones, (0.0, 0.0), (0.0, 0.0))
    np.testing.assert_allclose(caps, 2.0 * cap_scale, rtol=1e-12)


def test_missing_file(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        load_models(tmp_path / "absent.npz")


@pytest.mark.parametrize("key", ["unit_current", "unit_capacitance", "unit_voltage"])
def test_missing_unit(tmp_path, key):
    fields = table_fields()
    del fields[key]
    with pytest.raises(ModelError):
        load_models(write_fields(tmp_path / "tables.npz", fields))


@pytest.mark.parametrize("key, unit", [
    ("unit_current",     "nA2"),
    ("unit_capacitance", "nA2"),
    ("unit_voltage",     "mV"),
])
def test_unknown_unit(tmp_path, key, unit):
    fields = table_fields()
    fields[key] = unit
    with pytest.raises(ModelError):
        load_models(write_fields(tmp_path / "tables.npz", fields))


def test_missing_device_field(tmp_path):
    fields = table_fields()
    del fields[f"{DEVICE}/cdb_d"]
    with pytest.raises(ModelError, match="cdb_d"):
        load_models(write_fields(tmp_path / "tables.npz", fields))


def test_file_that_is_no_archive(tmp_path):
    path = tmp_path / "tables.npz"
    path.write_bytes(b"navolt device tables\n" * 20)
    with pytest.raises(ModelError):
        load_models(path)


def test_truncated_archive(tmp_path):
    path = write_fields(tmp_path / "tables.npz", table_fields())
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(ModelError):
        load_models(path)


def damage_member(path, member):
    # overwrite the last bytes of one stored member; the directory stays readable
    with zipfile.ZipFile(path) as archive:
        info = archive.getinfo(member)
    data = bytearray(path.read_bytes())
    end = info.header_offset + 30 + len(info.filename) + len(info.extra) + info.compress_size
    data[end - 4:end] = b"\xde\xad\xbe\xef"
    path.write_bytes(bytes(data))


@pytest.mark.parametrize("member", ["unit_current.npy", f"{DEVICE}/id.npy"])
def test_damaged_member(tmp_path, member):
    path = write_fields(tmp_path / "tables.npz", table_fields())
    damage_member(path, member)
    with pytest.raises(ModelError):
        load_models(path)
