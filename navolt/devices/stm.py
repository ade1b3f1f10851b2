# ------------------------------------------------------------------------------
# stm.py    simplified transistor models on device tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .tables import CAPACITANCES, JUNCTION_FACTORS, JUNCTION_SHIFTS, UNIT_SCALE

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

def cell_index(axis, values, name, widths=None):
    values = np.asarray(values, dtype=float)
    low, high = axis[0], axis[-1]
    if values.size:
        smallest, largest = values.min(), values.max()
        if not (smallest >= low and largest <= high):
            bad = ~((values >= low) & (values <= high))
            first = np.flatnonzero(bad.ravel())[0]
            raise OutOfGrid(name, float(values.ravel()[first]), low, high)
    index = np.searchsorted(axis[1:-1], values, side="right")
    width = (axis[index + 1] - axis[index]) if widths is None else widths[index]
    local = (values - axis[index]) / width
    return index, local, width


@dataclass
class Located:
    base: np.ndarray
    step1: np.ndarray
    step2: np.ndarray
    weights: tuple
    widths: tuple
    ranks: tuple


def kuhn(ix, iy, iz, ux, uy, uz, strides):
    """Corner offsets and weights of the Kuhn tetrahedron holding each point."""
    sx, sy, sz = strides
    base = ix * sx + iy * sy + iz * sz

    # order the local coordinates by comparisons, largest first
    xy = ux >= uy
    yz = uy >= uz
    xz = ux >= uz
    step1 = np.where(xy, np.where(xz, sx, sz), np.where(yz, sy, sz))
    last = np.where(xy, np.where(yz, sz, sy), np.where(xz, sz, sx))
    step2 = (sx + sy + sz) - last
    u1 = np.where(xy, np.where(xz, ux, uz), np.where(yz, uy, uz))
    u3 = np.where(xy, np.where(yz, uz, uy), np.where(xz, uz, ux))
    u2 = ux + uy + uz - u1 - u3

    # rank of each axis in that order, for the gradient
    rank_x = np.where(xy & xz, 0, np.where(~xy & ~xz, 2, 1))
    rank_y = np.where(~xy & yz, 0, np.where(xy & ~yz, 2, 1))
    rank_z = 3 - rank_x - rank_y
    weights = (1.0 - u1, u1 - u2, u2 - u3, u3)
    return base, step1, step2, weights, (rank_x, rank_y, rank_z)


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
        self.widths = [np.diff(axis) for axis in self.axes]
        self.flat = np.ascontiguousarray(values.reshape(-1, values.shape[-1]))
        self.strides = (shape[1] * shape[2], shape[2], 1)
        self.corner = sum(self.strides)

    def locate(self, x, y, z, offset=0):
        ix, ux, hx = cell_index(self.axes[0], x, self.names[0], self.widths[0])
        iy, uy, hy = cell_index(self.axes[1], y, self.names[1], self.widths[1])
        iz, uz, hz = cell_index(self.axes[2], z, self.names[2], self.widths[2])
        base, step1, step2, weights, ranks = kuhn(ix, iy, iz, ux, uy, uz, self.strides)
        return Located(base + offset, step1, step2, weights, (hx, hy, hz), ranks)

    def corners(self, located, flat=None):
        flat = self.flat if flat is None else flat
        return (
            flat[located.base],
            flat[located.base + located.step1],
            flat[located.base + located.step2],
            flat[located.base + self.corner],
        )

    def evaluate(self, located, flat=None):
        c0, c1, c2, c3 = self.corners(located, flat)
        w0, w1, w2, w3 = located.weights
        return c0 * w0[:, None] + c1 * w1[:, None] + c2 * w2[:, None] + c3 * w3[:, None]

    def evaluate_with_gradient(self, located, flat=None):
        """Values and their derivatives along the three axes, per unit of voltage."""
        c0, c1, c2, c3 = self.corners(located, flat)
        w0, w1, w2, w3 = located.weights
        value = c0 * w0[:, None] + c1 * w1[:, None] + c2 * w2[:, None] + c3 * w3[:, None]
        slopes = (c1 - c0, c2 - c1, c3 - c2)
        gradient = np.empty(value.shape + (3,))
        for axis in range(3):
            rank = located.ranks[axis][:, None]
            slope = np.where(rank == 0, slopes[0], np.where(rank == 1, slopes[1], slopes[2]))
            gradient[..., axis] = slope / located.widths[axis][:, None]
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


def transform_current(axes, current, thermal_voltage):
    """Channel current as asinh(I / (1 - exp(-vds/Vt)) / knee), for interpolation.

    Subthreshold current is exponential in vgs and saturates in vds within a few Vt, so
    the plain current cannot be interpolated to the pA level on which leakage-held nodes
    settle. Divided by 1 - exp(-vds/Vt) and taken through asinh it is close to linear.
    """
    vds = np.asarray(axes[1], dtype=float)
    if vds[0] != 0.0 or len(vds) < 3:
        raise ModelError("the drain axis must start at 0 V and hold three points or more")
    factor = -np.expm1(-vds / thermal_voltage)[None, :, None]
    factor = np.where(factor == 0.0, 1.0, factor)
    transformed = np.arcsinh(np.asarray(current, dtype=float) / factor / CURRENT_KNEE)

    # vds = 0 holds no current, so its row is extrapolated from the next two
    share = (vds[1] - vds[0]) / (vds[2] - vds[1])
    transformed[:, 0, :] = transformed[:, 1, :] - share * (transformed[:, 2, :] - transformed[:, 1, :])
    return transformed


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
    thermal_voltage: float
    current: Table3
    capacitance: Table3
    junction: Table1

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def size(self):
        return (self.model, self.w, self.l)

    def channel_current(self, vgs, vds, vbs):
        bank = Bank([self])
        located = bank.locate(vgs, vds, vbs, np.zeros(np.size(vgs), dtype=int))
        return bank.channel(located, np.ravel(vds))

    def capacitances(self, vgs, vds, vbs, drain_geometry, source_geometry, folded=False):
        bank = Bank([self])
        kinds = np.zeros(np.size(vgs), dtype=int)
        located = bank.locate(vgs, vds, vbs, kinds)
        return bank.capacitances(located, np.ravel(vds), np.ravel(vbs), kinds,
                                 drain_geometry, source_geometry, folded)


class Bank:
    """The device models of a stage stacked, so that every device is read in one pass."""

    def __init__(self, models):
        if not models:
            raise ModelError("a bank needs one device model or more")
        template = models[0].capacitance
        for model in models:
            for axis, other in zip(template.axes, model.capacitance.axes):
                if not np.array_equal(axis, other):
                    raise ModelError(f"device {model.name} has other table axes than {models[0].name}")
            if not np.array_equal(model.junction.axis, models[0].junction.axis):
                raise ModelError(f"device {model.name} has another junction axis")
        self.models = list(models)
        self.template = template
        self.points = int(np.prod(template.shape))
        self.current_flat = np.concatenate([model.current.flat for model in models])
        self.cap_flat = np.concatenate([model.capacitance.flat for model in models])
        self.junction_axis = models[0].junction.axis
        self.junction_widths = np.diff(self.junction_axis)
        self.junction_values = np.concatenate([model.junction.values for model in models])
        self.junction_points = len(self.junction_axis)
        self.vt = models[0].thermal_voltage
        self.count = len(CAPACITANCES)

    def locate(self, vgs, vds, vbs, kinds):
        return self.template.locate(np.ravel(vgs), np.ravel(vds), np.ravel(vbs), offset=kinds * self.points)

    def channel(self, located, vds, gradient=False):
        """Channel current in A, own polarity, drain to source; with its gradient if asked."""
        factor = -np.expm1(-vds / self.vt)
        if not gradient:
            transformed = self.template.evaluate(located, self.current_flat)[:, 0]
            return factor * CURRENT_KNEE * np.sinh(transformed)
        transformed, slopes = self.template.evaluate_with_gradient(located, self.current_flat)
        transformed = transformed[:, 0]
        slopes = slopes[:, 0, :]
        sinh = np.sinh(transformed)
        value = factor * CURRENT_KNEE * sinh
        result = (factor * CURRENT_KNEE * np.cosh(transformed))[:, None] * slopes
        result[:, 1] += np.exp(-vds / self.vt) / self.vt * CURRENT_KNEE * sinh
        return value, result

    def junction(self, vbj, kinds):
        """Junction parts (capacitance cj0 cja cjp, current ij0 ija ijp) and their slopes."""
        index, local, width = cell_index(self.junction_axis, vbj, "vbj", self.junction_widths)
        index = index + kinds * self.junction_points
        low = self.junction_values[index]
        high = self.junction_values[index + 1]
        return low + (high - low) * local[:, None], (high - low) / width[:, None]

    def junction_current(self, vbj, kinds, geometry):
        """Bulk-to-terminal junction current in A, own polarity, and its slope."""
        values, slopes = self.junction(vbj, kinds)
        return junction_value(values[:, 3:], geometry), junction_value(slopes[:, 3:], geometry)

    def capacitances(self, located, vds, vbs, kinds, drain_geometry, source_geometry, folded=False):
        """Per-terminal capacitances in F, with each device's junctions.

        A geometry is (area, perimeter) of that side, in the netlist's units. Folded, the
        drain-source transcapacitance goes into Cdb and Csb, which leaves the five
        capacitances of the thesis' model.
        """
        count = self.count
        values = self.template.evaluate(located, self.cap_flat)
        drain_shift = values[:, 3 * count]
        source_shift = values[:, 3 * count + 1]
        drain_parts, _ = self.junction(vbs - vds + drain_shift, kinds)
        source_parts, _ = self.junction(vbs + source_shift, kinds)
        drain = junction_value(drain_parts[:, :3], drain_geometry)
        source = junction_value(source_parts[:, :3], source_geometry)
        caps = (values[:, :count] + drain[:, None] * values[:, count:2 * count]
                + source[:, None] * values[:, 2 * count:3 * count])
        if folded:
            caps[:, CDB_D] += caps[:, CDS_D]
            caps[:, CSB_S] += caps[:, CDS_S]
            caps[:, CDS_D] = 0.0
            caps[:, CDS_S] = 0.0
        return caps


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
    try:
        current_scale = read_unit(data, "unit_current", "current")
        cap_scale = read_unit(data, "unit_capacitance", "capacitance")
        voltage = str(data["unit_voltage"]) if "unit_voltage" in keys else None
    except ModelError:
        raise
    except Exception as error:
        raise ModelError(f"device tables {path} are garbled: {error}") from error
    if voltage != "V":
        raise ModelError(f"device tables {path} have no voltage unit of V")

    models = {}
    try:
        axes = (data["vgs"], data["vds"], data["vbs"])
        for number, name in enumerate(data["sizes"]):
            name = str(name)
            model = str(data["models"][number])
            size = (model, float(data["widths"][number]), float(data["lengths"][number]))
            thermal = float(data["thermal_voltage"])
            current = Table3(axes, transform_current(axes, data[f"{name}/id"] * current_scale, thermal))
            columns = [data[f"{name}/{key}"] * cap_scale for key in CAPACITANCES]
            columns += [data[f"{name}/{key}"] for key in JUNCTION_FACTORS + JUNCTION_SHIFTS]
            capacitance = Table3(axes, np.stack(columns, axis=-1))
            parts = [data[f"{name}/{part}"] * cap_scale for part in ("cj0", "cja", "cjp")]
            parts += [data[f"{name}/{part}"] * current_scale for part in ("ij0", "ija", "ijp")]
            junction = Table1(data["vj"], np.stack(parts, axis=-1), "vbj")
            polarity = "n" if "nfet" in model else "p"
            models[size] = DeviceModel(
                name, model, size[1], size[2], polarity, thermal, current, capacitance, junction)
    except KeyError as error:
        raise ModelError(f"device tables {path} lack {error}") from error
    except Exception as error:
        raise ModelError(f"device tables {path} are garbled: {error}") from error
    return models
