# ------------------------------------------------------------------------------
# stm.py    simplified transistor models on device tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .devices import CAPACITANCES, JUNCTION_FACTORS, JUNCTION_SHIFTS, UNIT_SCALE

CDB_D = CAPACITANCES.index("cdb_d")
CDS_D = CAPACITANCES.index("cds_d")
CSB_S = CAPACITANCES.index("csb_s")
CDS_S = CAPACITANCES.index("cds_s")


class OutOfGrid(ValueError):
    def __init__(self, axis, value, low, high, where=""):
        self.axis = axis
        self.value = value
        self.low = low
        self.high = high
        self.where = where
        text = f"{axis} = {value:.6g} V outside the table ({low:g} to {high:g} V)"
        super().__init__(f"{where}: {text}" if where else text)


class ModelError(RuntimeError):
    pass


# ==============================================================================
# Interpolation
# ==============================================================================

def cell_index(axis, values, name):
    values = np.asarray(values, dtype=float)
    low, high = axis[0], axis[-1]
    bad = (values < low) | (values > high) | ~np.isfinite(values)
    if np.any(bad):
        first = np.flatnonzero(bad.ravel())[0]
        raise OutOfGrid(name, float(values.ravel()[first]), low, high)
    index = np.searchsorted(axis, values, side="right") - 1
    index = np.clip(index, 0, len(axis) - 2)
    width = axis[index + 1] - axis[index]
    local = (values - axis[index]) / width
    return index, local, width


@dataclass
class Located:
    base: np.ndarray
    step1: np.ndarray
    step2: np.ndarray
    weights: np.ndarray
    widths: np.ndarray
    axes_order: np.ndarray


class Table3:
    """Values on a rectilinear grid, blended over the Kuhn tetrahedra of each cube."""

    def __init__(self, axes, values, names=("vgs", "vds", "vbs")):
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        values = np.asarray(values, dtype=float)
        if values.ndim == 3:
            values = values[..., None]
        shape = tuple(len(axis) for axis in self.axes)
        if values.shape[:3] != shape:
            raise ModelError(f"table shape {values.shape[:3]} does not match its axes {shape}")
        for axis, name in zip(self.axes, names):
            if len(axis) < 2 or np.any(np.diff(axis) <= 0.0):
                raise ModelError(f"axis {name} is not strictly increasing")
        self.names = names
        self.shape = shape
        self.flat = np.ascontiguousarray(values.reshape(-1, values.shape[-1]))
        self.strides = np.array([shape[1] * shape[2], shape[2], 1])

    def locate(self, x, y, z):
        ix, ux, hx = cell_index(self.axes[0], x, self.names[0])
        iy, uy, hy = cell_index(self.axes[1], y, self.names[1])
        iz, uz, hz = cell_index(self.axes[2], z, self.names[2])
        base = ix * self.strides[0] + iy * self.strides[1] + iz

        # order the local coordinates by comparisons, largest first
        xy = ux >= uy
        yz = uy >= uz
        xz = ux >= uz
        first = np.where(xy, np.where(xz, 0, 2), np.where(yz, 1, 2))
        third = np.where(xy, np.where(yz, 2, 1), np.where(xz, 2, 0))
        second = 3 - first - third

        local = np.stack([ux, uy, uz])
        u1 = np.take_along_axis(local, first[None], 0)[0]
        u2 = np.take_along_axis(local, second[None], 0)[0]
        u3 = np.take_along_axis(local, third[None], 0)[0]
        step1 = self.strides[first]
        step2 = step1 + self.strides[second]
        weights = np.stack([1.0 - u1, u1 - u2, u2 - u3, u3])
        order = np.stack([first, second, third])
        return Located(base, step1, step2, weights, np.stack([hx, hy, hz]), order)

    def corners(self, located):
        flat = self.flat
        total = self.strides.sum()
        return (
            flat[located.base],
            flat[located.base + located.step1],
            flat[located.base + located.step2],
            flat[located.base + total],
        )

    def evaluate(self, located):
        c0, c1, c2, c3 = self.corners(located)
        w = located.weights
        return c0 * w[0][..., None] + c1 * w[1][..., None] + c2 * w[2][..., None] + c3 * w[3][..., None]

    def evaluate_with_gradient(self, located):
        """Values and their derivatives along the three axes, per unit of voltage."""
        c0, c1, c2, c3 = self.corners(located)
        w = located.weights
        value = c0 * w[0][..., None] + c1 * w[1][..., None] + c2 * w[2][..., None] + c3 * w[3][..., None]
        slopes = np.stack([c1 - c0, c2 - c1, c3 - c2], axis=-1)
        order = np.moveaxis(located.axes_order, 0, -1)
        widths = np.take_along_axis(np.moveaxis(located.widths, 0, -1), order, -1)
        gradient = np.empty_like(slopes)
        np.put_along_axis(gradient, np.broadcast_to(order[..., None, :], slopes.shape), slopes / widths[..., None, :], -1)
        return value, gradient

    def __call__(self, x, y, z):
        return self.evaluate(self.locate(x, y, z))


class Table1:
    """Values on one axis, linear between points."""

    def __init__(self, axis, values, name="v"):
        self.axis = np.asarray(axis, dtype=float)
        values = np.asarray(values, dtype=float)
        if values.ndim == 1:
            values = values[:, None]
        if values.shape[0] != len(self.axis):
            raise ModelError(f"table of {values.shape[0]} points on an axis of {len(self.axis)}")
        if len(self.axis) < 2 or np.any(np.diff(self.axis) <= 0.0):
            raise ModelError(f"axis {name} is not strictly increasing")
        self.values = values
        self.name = name

    def __call__(self, x):
        index, local, _ = cell_index(self.axis, x, self.name)
        low = self.values[index]
        high = self.values[index + 1]
        return low + (high - low) * local[..., None]

    def evaluate_with_gradient(self, x):
        index, local, width = cell_index(self.axis, x, self.name)
        low = self.values[index]
        high = self.values[index + 1]
        return low + (high - low) * local[..., None], (high - low) / width[..., None]


# ==============================================================================
# Channel current
# ==============================================================================

# knee of the asinh transform, below which the current is interpolated linearly
CURRENT_KNEE = 1e-16


class CurrentTable:
    """Channel current, interpolated as asinh(I / (1 - exp(-vds/Vt)) / knee).

    Subthreshold current is exponential in vgs and saturates in vds within a few Vt, so
    the plain current cannot be interpolated to the pA level on which leakage-held nodes
    settle. Divided by 1 - exp(-vds/Vt) and taken through asinh it is close to linear.
    """

    def __init__(self, axes, current, thermal_voltage):
        self.vt = float(thermal_voltage)
        vds = np.asarray(axes[1], dtype=float)
        if vds[0] != 0.0 or len(vds) < 3:
            raise ModelError("the drain axis must start at 0 V and hold three points or more")
        shape = np.ones(3, dtype=int)
        shape[1] = len(vds)
        factor = -np.expm1(-vds / self.vt).reshape(shape)
        factor[:, 0, :] = 1.0
        transformed = np.arcsinh(np.asarray(current, dtype=float) / factor / CURRENT_KNEE)

        # vds = 0 holds no current, so its row is extrapolated from the next two
        share = (vds[1] - vds[0]) / (vds[2] - vds[1])
        transformed[:, 0, :] = transformed[:, 1, :] - share * (transformed[:, 2, :] - transformed[:, 1, :])
        self.table = Table3(axes, transformed)
        self.axes = self.table.axes

    def locate(self, vgs, vds, vbs):
        return self.table.locate(vgs, vds, vbs)

    def evaluate(self, located, vds):
        transformed = self.table.evaluate(located)[:, 0]
        return -np.expm1(-vds / self.vt) * CURRENT_KNEE * np.sinh(transformed)

    def evaluate_with_gradient(self, located, vds):
        transformed, gradient = self.table.evaluate_with_gradient(located)
        transformed = transformed[:, 0]
        gradient = gradient[:, 0, :]
        factor = -np.expm1(-vds / self.vt)
        slope = np.exp(-vds / self.vt) / self.vt
        sinh = np.sinh(transformed)
        value = factor * CURRENT_KNEE * sinh
        result = (factor * CURRENT_KNEE * np.cosh(transformed))[:, None] * gradient
        result[:, 1] += slope * CURRENT_KNEE * sinh
        return value, result

    def __call__(self, vgs, vds, vbs):
        vds = np.asarray(vds, dtype=float)
        return self.evaluate(self.locate(vgs, vds, vbs), vds.ravel())[:, None]


# ==============================================================================
# Device models
# ==============================================================================

@dataclass
class DeviceModel:
    name: str
    model: str
    w: float
    l: float
    polarity: str
    current: CurrentTable
    capacitance: Table3
    junction: Table1

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    def capacitances(self, vgs, vds, vbs, drain_geometry, source_geometry, folded=False):
        """Per-terminal capacitances in F, with the junctions of one geometry.

        Each geometry is (area, perimeter) of that side, in the netlist's units. Folded,
        the drain-source transcapacitance goes into Cdb and Csb, which leaves the five
        capacitances of the thesis' model.
        """
        values = self.capacitance(vgs, vds, vbs)
        count = len(CAPACITANCES)
        base = values[:, :count]
        drain_factor = values[:, count:2 * count]
        source_factor = values[:, 2 * count:3 * count]
        drain_shift = values[:, 3 * count]
        source_shift = values[:, 3 * count + 1]
        drain = junction_value(self.junction(vbs - vds + drain_shift), drain_geometry)
        source = junction_value(self.junction(vbs + source_shift), source_geometry)
        caps = base + drain[:, None] * drain_factor + source[:, None] * source_factor
        if folded:
            caps[:, CDB_D] += caps[:, CDS_D]
            caps[:, CSB_S] += caps[:, CDS_S]
            caps[:, CDS_D] = 0.0
            caps[:, CDS_S] = 0.0
        return caps

    def junction_current(self, vbj, geometry):
        """Bulk-to-terminal junction current in A, own polarity, and its slope."""
        values, slopes = self.junction.evaluate_with_gradient(vbj)
        return junction_value(values[:, 3:], geometry), junction_value(slopes[:, 3:], geometry)


def junction_value(parts, geometry):
    area, perimeter = geometry
    return parts[:, 0] + parts[:, 1] * area + parts[:, 2] * perimeter


def read_unit(data, key, kind):
    if key not in data:
        raise ModelError(f"device tables have no {key} field")
    unit = str(data[key])
    if unit not in UNIT_SCALE:
        raise ModelError(f"device tables have an unknown {kind} unit {unit!r}")
    return UNIT_SCALE[unit]


def load_models(path):
    """Every device of a table file, in A, F and V."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing device tables {path}")
    try:
        data = np.load(path, allow_pickle=False)
        keys = set(data.files)
    except Exception as error:
        raise ModelError(f"cannot read device tables {path}: {error}") from error
    current_scale = read_unit(data, "unit_current", "current")
    cap_scale = read_unit(data, "unit_capacitance", "capacitance")
    if "unit_voltage" not in keys or str(data["unit_voltage"]) != "V":
        raise ModelError(f"device tables {path} have no voltage unit of V")

    models = {}
    try:
        axes = (data["vgs"], data["vds"], data["vbs"])
        for number, name in enumerate(data["sizes"]):
            name = str(name)
            model = str(data["models"][number])
            size = (model, float(data["widths"][number]), float(data["lengths"][number]))
            current = CurrentTable(axes, data[f"{name}/id"] * current_scale, float(data["thermal_voltage"]))
            columns = [data[f"{name}/{key}"] * cap_scale for key in CAPACITANCES]
            columns += [data[f"{name}/{key}"] for key in JUNCTION_FACTORS + JUNCTION_SHIFTS]
            capacitance = Table3(axes, np.stack(columns, axis=-1))
            parts = [data[f"{name}/{part}"] * cap_scale for part in ("cj0", "cja", "cjp")]
            parts += [data[f"{name}/{part}"] * current_scale for part in ("ij0", "ija", "ijp")]
            junction = Table1(data["vj"], np.stack(parts, axis=-1), "vbj")
            polarity = "n" if "nfet" in model else "p"
            models[size] = DeviceModel(name, model, size[1], size[2], polarity, current, capacitance, junction)
    except KeyError as error:
        raise ModelError(f"device tables {path} lack {error}") from error
    except ValueError as error:
        raise ModelError(f"device tables {path} are garbled: {error}") from error
    return models
