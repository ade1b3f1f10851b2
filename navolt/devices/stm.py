# ------------------------------------------------------------------------------
# stm.py    simplified transistor models on device tables
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .tables import CAPACITANCES, JUNCTION_FACTORS, JUNCTION_SHIFTS, UNIT_SCALE

FEMTO = 1e-15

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

# an axis cut into more bins than this is refused, so that its bin map stays small
BIN_LIMIT = 100000


class Axis:
    """A strictly increasing table axis whose interval is found by arithmetic.

    The axis is cut into bins as wide as its narrowest interval. Each bin names the
    interval that holds its start, so a value's interval is read from its bin. A bin
    holds at most one interval edge, so one comparison with the upper edge moves a value
    past that edge, and one with the lower edge moves back a value that rounding put in
    the next bin. The result equals numpy's searchsorted on the inner points, side right,
    with the top end in the last interval. The device tables' axes are piecewise uniform
    on a common step, so there every bin lies inside one interval.
    """

    def __init__(self, values, name):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or len(values) < 2 or np.any(np.diff(values) <= 0.0):
            raise ModelError(f"axis {name} is not strictly increasing")
        self.values = values
        self.name = name
        self.low, self.high = float(values[0]), float(values[-1])
        widths = np.diff(values)
        self.inverse = 1.0 / widths
        step = float(widths.min())
        count = int(np.ceil((self.high - self.low) / step)) + 2
        if count > BIN_LIMIT:
            raise ModelError(f"axis {name} needs {count} bins, more than {BIN_LIMIT}")
        starts = self.low + step * np.arange(count)
        self.bins = np.minimum(np.searchsorted(values[1:-1], starts, side="right"), len(values) - 2)
        self.scale = 1.0 / step
        # edges of each interval, open at both ends of the axis
        self.upper = np.append(values[1:-1], np.inf)
        self.lower = np.concatenate([[-np.inf], values[1:-1]])

    def __len__(self):
        return len(self.values)

    def index(self, x):
        """Interval, local coordinate in it and its inverse width, for every value."""
        x = np.asarray(x, dtype=float)
        if x.size and not (x.min() >= self.low and x.max() <= self.high):
            bad = ~((x >= self.low) & (x <= self.high))
            first = np.flatnonzero(bad.ravel())[0]
            raise OutOfGrid(self.name, float(x.ravel()[first]), self.low, self.high)
        index = self.bins[((x - self.low) * self.scale).astype(np.intp)]
        index += x >= self.upper[index]
        index -= x < self.lower[index]
        inverse = self.inverse[index]
        return index, (x - self.values[index]) * inverse, inverse


@dataclass
class Located:
    base: np.ndarray
    step1: np.ndarray
    step2: np.ndarray
    weights: tuple
    inverse: tuple
    order: tuple


def kuhn(ix, iy, iz, ux, uy, uz, strides):
    """Corner offsets and weights of the Kuhn tetrahedron holding each point."""
    sx, sy, sz = strides
    base = ix * sx + iy * sy + iz * sz

    # order the local coordinates by comparisons, largest first; sums of comparisons stand
    # in for np.where, which costs several times more
    xy = ux >= uy
    yz = uy >= uz
    xz = ux >= uz
    x_first = xy & xz
    y_first = yz & ~xy
    z_last = xy & yz | xz & ~xy
    y_last = xy & ~yz
    step1 = sz + x_first * (sx - sz) + y_first * (sy - sz)
    step2 = (sx + sy) - y_last * (sy - sz) - ~(z_last | y_last) * (sx - sz)
    u1 = np.maximum(np.maximum(ux, uy), uz)
    u3 = np.minimum(np.minimum(ux, uy), uz)
    u2 = ux + uy + uz - u1 - u3
    weights = (1.0 - u1, u1 - u2, u2 - u3, u3)
    return base, step1, step2, weights, (xy, yz, xz)


def ranks(order):
    """Place of each axis in the order of its local coordinate, largest first."""
    xy, yz, xz = order
    rank_x = np.where(xy & xz, 0, np.where(~xy & ~xz, 2, 1))
    rank_y = np.where(~xy & yz, 0, np.where(xy & ~yz, 2, 1))
    return rank_x, rank_y, 3 - rank_x - rank_y


class Table3:
    """Values on a rectilinear grid, blended over the Kuhn tetrahedra of each cube."""

    def __init__(self, axes, values, names=("vgs", "vds", "vbs")):
        self.axes = [Axis(axis, name) for axis, name in zip(axes, names)]
        values = np.asarray(values, dtype=float)
        if values.ndim == 3:
            values = values[..., None]
        shape = tuple(len(axis) for axis in self.axes)
        if values.shape[:3] != shape:
            raise ModelError(f"table shape {values.shape[:3]} does not match its axes {shape}")
        self.names = names
        self.shape = shape
        self.flat = np.ascontiguousarray(values.reshape(-1, values.shape[-1]))
        self.strides = (shape[1] * shape[2], shape[2], 1)
        self.corner = sum(self.strides)

    def locate(self, x, y, z, offset=0):
        ix, ux, hx = self.axes[0].index(x)
        iy, uy, hy = self.axes[1].index(y)
        iz, uz, hz = self.axes[2].index(z)
        base, step1, step2, weights, order = kuhn(ix, iy, iz, ux, uy, uz, self.strides)
        return Located(base + offset, step1, step2, weights, (hx, hy, hz), order)

    def offsets(self, located):
        return (located.base, located.base + located.step1, located.base + located.step2,
                located.base + self.corner)

    def corners(self, located, flat=None):
        flat = self.flat if flat is None else flat
        # np.take reads whole rows several times faster than indexing; for single values
        # indexing is the faster
        if flat.ndim == 1:
            return tuple(flat[offset] for offset in self.offsets(located))
        return tuple(np.take(flat, offset, axis=0) for offset in self.offsets(located))

    def evaluate(self, located, flat=None):
        """Values at the located points; a one-dimensional flat table gives one value a point."""
        flat = self.flat if flat is None else flat
        w0, w1, w2, w3 = located.weights
        if flat.ndim == 1:
            c0, c1, c2, c3 = self.corners(located, flat)
            return c0 * w0 + c1 * w1 + c2 * w2 + c3 * w3

        # Each point's sum is taken in the same order whatever the batch, so that a member's
        # result does not depend on the members beside it.
        total = None
        for offset, weight in zip(self.offsets(located), located.weights):
            term = np.take(flat, offset, axis=0) * weight[:, None]
            total = term if total is None else total.__iadd__(term)
        return total

    def evaluate_with_gradient(self, located, flat=None):
        """Values and their derivatives along the three axes, per unit of voltage."""
        c0, c1, c2, c3 = self.corners(located, flat)
        single = c0.ndim == 1
        if single:
            c0, c1, c2, c3 = (c[:, None] for c in (c0, c1, c2, c3))
        w0, w1, w2, w3 = located.weights
        value = c0 * w0[:, None] + c1 * w1[:, None] + c2 * w2[:, None] + c3 * w3[:, None]
        slopes = (c1 - c0, c2 - c1, c3 - c2)
        gradient = np.empty(value.shape + (3,))
        for axis, rank in enumerate(ranks(located.order)):
            rank = rank[:, None]
            slope = np.where(rank == 0, slopes[0], np.where(rank == 1, slopes[1], slopes[2]))
            gradient[..., axis] = slope * located.inverse[axis][:, None]
        if single:
            return value[:, 0], gradient[:, 0, :]
        return value, gradient

    def __call__(self, x, y, z):
        return self.evaluate(self.locate(x, y, z))


class Table1:
    """Values on one axis, linear between points."""

    def __init__(self, axis, values, name="v"):
        self.axis = Axis(axis, name)
        values = np.asarray(values, dtype=float)
        if values.ndim == 1:
            values = values[:, None]
        if values.shape[0] != len(self.axis):
            raise ModelError(f"table of {values.shape[0]} points on an axis of {len(self.axis)}")
        self.values = values
        self.name = name

    def __call__(self, x):
        index, local, _ = self.axis.index(x)
        low = self.values[index]
        high = self.values[index + 1]
        return low + (high - low) * local[..., None]

    def evaluate_with_gradient(self, x):
        index, local, inverse = self.axis.index(x)
        low = self.values[index]
        high = self.values[index + 1]
        return low + (high - low) * local[..., None], (high - low) * inverse[..., None]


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
        """Per-terminal capacitances at points in the device's own polarity; a geometry is
        (area, perimeter) of that side, each a number or one a point, in the netlist's units."""
        bank = Bank([self])
        size = np.size(vgs)
        kinds = np.zeros(size, dtype=int)
        located = bank.locate(vgs, vds, vbs, kinds)
        sides = [np.broadcast_to(np.ravel(np.asarray(value, dtype=float)), (size,))
                 for value in (*drain_geometry, *source_geometry)]
        junctions = bank.junctions(np.zeros(2 * size, dtype=int), np.concatenate([sides[0], sides[2]]),
                                   np.concatenate([sides[1], sides[3]]))
        rows = junctions.row_of
        return bank.capacitances(located, np.ravel(vds), np.ravel(vbs), rows[:size], rows[size:],
                                 junctions, folded)


class Bank:
    """The device models of a stage stacked, so that every device is read in one pass."""

    def __init__(self, models):
        if not models:
            raise ModelError("a bank needs one device model or more")
        template = models[0].capacitance
        for model in models:
            for axis, other in zip(template.axes, model.capacitance.axes):
                if not np.array_equal(axis.values, other.values):
                    raise ModelError(f"device {model.name} has other table axes than {models[0].name}")
            if not np.array_equal(model.junction.axis.values, models[0].junction.axis.values):
                raise ModelError(f"device {model.name} has another junction axis")
        self.models = list(models)
        self.template = template
        self.points = int(np.prod(template.shape))
        self.current_flat = np.concatenate([model.current.flat[:, 0] for model in models])
        # Capacitance rows are gathered from hundreds of megabytes at random, so they are
        # kept in single precision, in fF, without the columns that are zero in every model.
        # Each model is cast on its own, because a stacked copy in double precision would
        # double the peak memory of every process that builds a bank.
        self.cap_columns = np.flatnonzero(np.any([np.any(model.capacitance.flat != 0.0, axis=0)
                                                  for model in models], axis=0))
        scale = np.where(self.cap_columns < len(CAPACITANCES), 1.0 / FEMTO, 1.0)
        self.cap_flat = np.empty((self.points * len(models), len(self.cap_columns)), dtype=np.float32)
        for number, model in enumerate(models):
            rows = slice(number * self.points, (number + 1) * self.points)
            self.cap_flat[rows] = model.capacitance.flat[:, self.cap_columns] * scale

        # where each term sits among the kept columns: the nine capacitances, the share of
        # each that follows the drain and the source junction, and the two junction shifts
        place = {column: number for number, column in enumerate(self.cap_columns)}
        count = len(CAPACITANCES)

        def part(offset, size=count):
            kept = [term for term in range(size) if offset + term in place]
            return np.array(kept, dtype=int), np.array([place[offset + term] for term in kept], dtype=int)

        self.cap_parts = (part(0), part(count), part(2 * count), part(3 * count, 2))
        self.count = count
        self.junction_axis = models[0].junction.axis
        self.junction_parts = np.stack([model.junction.values for model in models])
        self.vt = models[0].thermal_voltage

    def locate(self, vgs, vds, vbs, kinds):
        return self.template.locate(np.ravel(vgs), np.ravel(vds), np.ravel(vbs), offset=kinds * self.points)

    def channel(self, located, vds, gradient=False):
        """Channel current in A, own polarity, drain to source; with its gradient if asked."""
        factor = -np.expm1(-vds / self.vt)
        if not gradient:
            transformed = self.template.evaluate(located, self.current_flat)
            return factor * CURRENT_KNEE * np.sinh(transformed)
        transformed, slopes = self.template.evaluate_with_gradient(located, self.current_flat)
        sinh = np.sinh(transformed)
        value = factor * CURRENT_KNEE * sinh
        result = (factor * CURRENT_KNEE * np.cosh(transformed))[:, None] * slopes
        result[:, 1] += np.exp(-vds / self.vt) / self.vt * CURRENT_KNEE * sinh
        return value, result

    def junctions(self, kinds, areas, perimeters):
        """Junction tables of the given terminals, with their geometry folded in."""
        return Junctions(self, kinds, areas, perimeters)

    def capacitances(self, located, vds, vbs, drain_rows, source_rows, junctions, folded=False):
        """Per-terminal capacitances in F, with each device's junctions.

        drain_rows and source_rows name each device's junction table, on the side that is
        its drain and its source in its own polarity. Folded, the drain-source
        transcapacitance goes into Cdb and Csb, which leaves the five capacitances of the
        thesis' model.
        """
        values = self.template.evaluate(located, self.cap_flat)
        base, drain_part, source_part, (shift_targets, shift_columns) = self.cap_parts
        shifts = np.zeros((len(vds), 2))
        shifts[:, shift_targets] = values[:, shift_columns]
        drain = junctions.capacitance(vbs - vds + shifts[:, 0], drain_rows)
        source = junctions.capacitance(vbs + shifts[:, 1], source_rows)
        caps = np.zeros((len(vds), self.count))
        caps[:, base[0]] = values[:, base[1]] * FEMTO
        for (targets, columns), junction in ((drain_part, drain), (source_part, source)):
            caps[:, targets] += junction[:, None] * values[:, columns]
        if folded:
            caps[:, CDB_D] += caps[:, CDS_D]
            caps[:, CSB_S] += caps[:, CDS_S]
            caps[:, CDS_D] = 0.0
            caps[:, CDS_S] = 0.0
        return caps


class Junctions:
    """One table a terminal geometry: junction capacitance and current, each part times its
    share of the geometry (constant, area, perimeter), summed at every point of the axis.

    Rows are the distinct (model, area, perimeter) triples; row_of gives each terminal's.
    A look-up reads the value at the point below and the rise to the next one.
    """

    def __init__(self, bank, kinds, areas, perimeters):
        triples = np.stack(np.broadcast_arrays(np.ravel(kinds).astype(float), np.ravel(areas).astype(float),
                                               np.ravel(perimeters).astype(float)), axis=1)
        unique, self.row_of = np.unique(triples, axis=0, return_inverse=True)
        self.row_of = self.row_of.ravel()
        self.axis = bank.junction_axis
        self.points = len(self.axis)
        parts = bank.junction_parts[unique[:, 0].astype(int)]
        area = unique[:, 1][:, None]
        perimeter = unique[:, 2][:, None]
        capacitance = parts[..., 0] + parts[..., 1] * area + parts[..., 2] * perimeter
        current = parts[..., 3] + parts[..., 4] * area + parts[..., 5] * perimeter
        self.capacitance_values, self.capacitance_rises = self.flatten(capacitance)
        self.current_values, self.current_rises = self.flatten(current)

    @staticmethod
    def flatten(values):
        rises = np.zeros_like(values)
        rises[:, :-1] = np.diff(values, axis=1)
        return values.ravel(), rises.ravel()

    def capacitance(self, vbj, rows):
        index, local, _ = self.axis.index(vbj)
        flat = rows * self.points + index
        return self.capacitance_values[flat] + self.capacitance_rises[flat] * local

    def current(self, vbj, rows):
        """Current and its slope."""
        index, local, inverse = self.axis.index(vbj)
        flat = rows * self.points + index
        rise = self.current_rises[flat]
        return self.current_values[flat] + rise * local, rise * inverse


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
