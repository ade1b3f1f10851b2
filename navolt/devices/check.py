# ------------------------------------------------------------------------------
# check.py       device tables against direct ngspice runs
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..spice import run_deck
from .netlist import device_polarity, size_name
from .stm import load_models
from .tables import CAPACITANCES, Grid

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "device_check.sp"

SEED = 20261219
FREQUENCY = 1e6
RANDOM_POINTS = 200
LOCAL_MARGIN = 0.05
CANDIDATES = 1000

CURRENT_PCT = 5.0
CURRENT_FLOOR = 1e-6
CAPACITANCE_PCT = 5.0

TERMINALS = ("g", "d", "s", "b")
QUANTITIES = ("id",) + CAPACITANCES

# threshold-band map: bulk voltages and the top of the drain range
MAP_BULK = (0.0, -1.0, -2.0)
MAP_VDS_TOP = 0.1
MAP_BAND = (0.2, 1.4)


class CheckError(RuntimeError):
    pass


# ==============================================================================
# Limits
# ==============================================================================

def capacitance_floor(fastest_slew, header, edge="rise"):
    """Capacitance that carries the current floor at the fastest full-swing edge."""
    if fastest_slew <= 0.0:
        raise CheckError("fastest slew must be positive")
    return CURRENT_FLOOR * header.ramp_time(fastest_slew, edge) / header.vdd


def allowed(reference, pct, floor):
    return np.maximum(np.abs(reference) * pct / 100.0, floor)


def judge(table, reference, pct, floor):
    """Error over the allowance at each point; above 1 is a miss."""
    table = np.asarray(table, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if table.shape != reference.shape:
        raise CheckError(f"{table.shape} table values against {reference.shape} references")
    if not (np.all(np.isfinite(table)) and np.all(np.isfinite(reference))):
        raise CheckError("a table or reference value is not a number")
    return np.abs(table - reference) / allowed(reference, pct, floor)


def worst(ratios):
    """Index and value of the largest ratio."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.size == 0:
        raise CheckError("no points to judge")
    index = int(np.argmax(ratios))
    return index, float(ratios[index])


# ==============================================================================
# Points
# ==============================================================================

def reachable(points, grid):
    """Gate-drain and bulk-drain voltages that a cell between its rails can reach."""
    vgd = points[:, 0] - points[:, 1]
    vbd = points[:, 2] - points[:, 1]
    return (vgd >= grid.vgs[0]) & (vbd >= grid.vbs[0])


def random_points(grid, count, seed):
    rng = np.random.default_rng(seed)
    axes = (grid.vgs, grid.vds, grid.vbs)

    # last interval of each axis, then of all three
    forced = np.full((count, 3), -1)
    share = max(1, count // 20)
    for number, axis in enumerate(axes):
        forced[number * share:(number + 1) * share, number] = len(axis) - 2
    forced[3 * share:4 * share, :] = [len(axis) - 2 for axis in axes]

    # draw candidates in blocks until one is reachable, keeping the forced cells
    points = np.empty((count, 3))
    for row in range(count):
        for attempt in range(100):
            block = np.empty((CANDIDATES, 3))
            for number, axis in enumerate(axes):
                cell = forced[row, number]
                cells = np.full(CANDIDATES, cell) if cell >= 0 else rng.integers(0, len(axis) - 1, CANDIDATES)
                local = rng.uniform(LOCAL_MARGIN, 1.0 - LOCAL_MARGIN, CANDIDATES)
                block[:, number] = axis[cells] + local * (axis[cells + 1] - axis[cells])
            good = np.flatnonzero(reachable(block, grid))
            if len(good):
                points[row] = block[good[0]]
                break
        else:
            raise CheckError("no reachable point found for a forced interval")
    return points


def band_map(grid, bulks=MAP_BULK):
    """Every cell centre of the threshold band at low drain voltage and the given bulk voltages."""
    vgs, vds, vbs = grid.vgs, grid.vds, grid.vbs
    centres_gs = 0.5 * (vgs[:-1] + vgs[1:])
    centres_gs = centres_gs[(centres_gs > MAP_BAND[0]) & (centres_gs < MAP_BAND[1])]
    centres_ds = 0.5 * (vds[:-1] + vds[1:])
    centres_ds = centres_ds[centres_ds < MAP_VDS_TOP]
    centres_bs = []
    for bulk in bulks:
        index = int(np.clip(np.searchsorted(vbs, bulk) - 1, 0, len(vbs) - 2))
        centres_bs.append(0.5 * (vbs[index] + vbs[index + 1]))
    mesh = np.meshgrid(centres_gs, centres_ds, np.array(centres_bs), indexing="ij")
    return np.stack([axis.ravel() for axis in mesh], axis=1)


def check_points(grid, seed=SEED, bulks=MAP_BULK):
    return np.concatenate([random_points(grid, RANDOM_POINTS, seed), band_map(grid, bulks)])


# ==============================================================================
# Reference deck
# ==============================================================================

def reference_geometry(cells, size):
    for cell in cells:
        for device in cell.devices:
            if device.size == size:
                return device.ad, device.pd, device.as_, device.ps
    raise CheckError(f"no instance of {size_name(size)} in the netlists")


def instances_text(sizes, geometries):
    lines = []
    for index, size in enumerate(sizes):
        model, w, l = size
        ad, pd, as_, ps = geometries[index]
        lines.append(f"* {size_name(size)}")
        for terminal in TERMINALS:
            lines.append(f"v{index}{terminal} n{index}{terminal} 0 dc 0")
        for copy in TERMINALS:
            nodes = []
            for terminal in TERMINALS:
                ac = 1 if terminal == copy else 0
                node = f"c{index}{copy}{terminal}"
                lines.append(f"v{index}{copy}{terminal} {node} n{index}{terminal} dc 0 ac {ac}")
                nodes.append(node)
            drain, gate, source, bulk = nodes[1], nodes[0], nodes[2], nodes[3]
            lines.append(
                f"x{index}{copy} {drain} {gate} {source} {bulk} {model} w={w} l={l} "
                f"ad={ad:g} pd={pd:g} as={as_:g} ps={ps:g}"
            )
    return "\n".join(lines)


# (copy with the ac source, terminal whose current is read)
AC_READS = (
    ("s", "g"), ("d", "g"), ("b", "g"), ("g", "d"), ("d", "d"), ("s", "d"),
    ("g", "s"), ("s", "s"), ("d", "s"),
)


def steps_text(sizes, points):
    lines = []
    count = len(points[0])
    for number in range(count):
        for index, size in enumerate(sizes):
            sign = 1.0 if device_polarity(size[0]) == "n" else -1.0
            vgs, vds, vbs = points[index][number]
            lines.append(f"alter v{index}g dc = {sign * vgs:.9g}")
            lines.append(f"alter v{index}d dc = {sign * vds:.9g}")
            lines.append(f"alter v{index}b dc = {sign * vbs:.9g}")
        lines.append("op")
        fields = " ".join(f"$&i(v{index}gd)" for index in range(len(sizes)))
        lines.append(f"echo navolt_op {number} {fields}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        names = []
        for index in range(len(sizes)):
            for copy, terminal in AC_READS:
                name = f"y{index}{copy}{terminal}"
                lines.append(f"let {name} = imag(i(v{index}{copy}{terminal}))")
                names.append(f"$&{name}")
        lines.append(f"echo navolt_ac {number} " + " ".join(names))
        lines.append("destroy all")
    return "\n".join(lines)


def deck_text(sizes, geometries, points, header):
    if not DECK.is_file():
        raise CheckError(f"missing deck template {DECK}")
    fields = {
        "model_library": kit.model_library(),
        "temperature": f"{header.temperature:g}",
        "instances": instances_text(sizes, geometries),
        "steps": steps_text(sizes, points),
    }
    return DECK.read_text() % fields


LINE = re.compile(r"^navolt_(op|ac) (\d+) (.*)$", re.MULTILINE)


def parse_reference(stdout, sizes, count):
    """Current and per-terminal capacitances from the reference run, per device."""
    omega = 2.0 * math.pi * FREQUENCY
    op = {}
    ac = {}
    for match in LINE.finditer(stdout):
        kind, number, rest = match.group(1), int(match.group(2)), match.group(3).split()
        try:
            values = [float(word) for word in rest]
        except ValueError as error:
            raise CheckError(f"reference line not understood: {match.group(0)}") from error
        (op if kind == "op" else ac)[number] = values
    if len(op) != count or len(ac) != count:
        raise CheckError(f"reference run gave {len(op)} operating points and {len(ac)} ac points of {count}")

    result = []
    for index, size in enumerate(sizes):
        sign = 1.0 if device_polarity(size[0]) == "n" else -1.0
        current = np.empty(count)
        caps = {name: np.empty(count) for name in CAPACITANCES}
        for number in range(count):
            if len(op[number]) != len(sizes) or len(ac[number]) != len(sizes) * len(AC_READS):
                raise CheckError(f"reference point {number} has the wrong number of values")
            current[number] = -sign * op[number][index]
            y = dict(zip(AC_READS, ac[number][index * len(AC_READS):(index + 1) * len(AC_READS)]))
            caps["cgs_g"][number] = y[("s", "g")] / omega
            caps["cgd_g"][number] = y[("d", "g")] / omega
            caps["cgb_g"][number] = y[("b", "g")] / omega
            caps["cgd_d"][number] = y[("g", "d")] / omega
            caps["cds_d"][number] = y[("s", "d")] / omega
            caps["cdb_d"][number] = -y[("d", "d")] / omega - caps["cgd_d"][number] - caps["cds_d"][number]
            caps["cgs_s"][number] = y[("g", "s")] / omega
            caps["cds_s"][number] = y[("d", "s")] / omega
            caps["csb_s"][number] = -y[("s", "s")] / omega - caps["cgs_s"][number] - caps["cds_s"][number]
        result.append({"id": current, **caps})
    return result


# ==============================================================================
# Table side
# ==============================================================================

def table_values(model, points, geometry):
    """STM current and per-terminal capacitances at points in the device's own polarity."""
    vgs, vds, vbs = points[:, 0], points[:, 1], points[:, 2]
    ad, pd, as_, ps = geometry
    current = model.channel_current(vgs, vds, vbs)
    caps = model.capacitances(vgs, vds, vbs, (ad, pd), (as_, ps))
    values = {"id": current}
    for number, name in enumerate(CAPACITANCES):
        values[name] = caps[:, number]
    return values


# ==============================================================================
# Check
# ==============================================================================

@dataclass
class Result:
    device: str
    quantity: str
    points: int
    misses: int
    worst_ratio: float
    worst_point: tuple
    table: float
    reference: float


def compare(name, table, reference, points, floor):
    results = []
    for quantity in QUANTITIES:
        if quantity == "id":
            ratios = judge(table[quantity], reference[quantity], CURRENT_PCT, CURRENT_FLOOR)
        else:
            ratios = judge(table[quantity], reference[quantity], CAPACITANCE_PCT, floor)
        index, value = worst(ratios)
        results.append(Result(
            name, quantity, len(ratios), int(np.sum(ratios > 1.0)), value,
            tuple(float(x) for x in points[index]), float(table[quantity][index]),
            float(reference[quantity][index]),
        ))
    return results


def run_check(tables_path, cells, fastest_slew, header, runs, seed=SEED, bulks=MAP_BULK):
    models = load_models(tables_path)
    sizes = sorted(models)
    grid_axes = np.load(tables_path)
    grid = Grid()
    for axis, values in (("vgs", grid.vgs), ("vds", grid.vds), ("vbs", grid.vbs)):
        if not np.allclose(grid_axes[axis], values):
            raise CheckError(f"table axis {axis} differs from the grid of this version")
    points = check_points(grid, seed, bulks)
    geometries = [reference_geometry(cells, size) for size in sizes]
    per_device = [points] * len(sizes)
    stdout = run_deck(deck_text(sizes, geometries, per_device, header), runs, name="device_check")
    references = parse_reference(stdout, sizes, len(points))
    floor = capacitance_floor(fastest_slew, header)
    results = []
    for index, size in enumerate(sizes):
        table = table_values(models[size], points, geometries[index])
        results += compare(size_name(size), table, references[index], points, floor)
    return results, floor


def report(results, floor):
    lines = [
        f"{'device':28s} {'quantity':8s} {'points':>6s} {'misses':>6s} {'worst':>7s} "
        f"{'table':>11s} {'ngspice':>11s}  at (vgs, vds, vbs)",
    ]
    for result in results:
        unit, scale = ("uA", 1e6) if result.quantity == "id" else ("fF", 1e15)
        point = ", ".join(f"{value:.4f}" for value in result.worst_point)
        lines.append(
            f"{result.device:28s} {result.quantity:8s} {result.points:6d} {result.misses:6d} "
            f"{result.worst_ratio:7.3f} {result.table * scale:9.4f}{unit} "
            f"{result.reference * scale:9.4f}{unit}  ({point})"
        )
    lines.append(
        f"bounds: current {CURRENT_PCT:g} % or {CURRENT_FLOOR * 1e6:g} uA, capacitance "
        f"{CAPACITANCE_PCT:g} % or {floor * 1e15:.4f} fF; worst is the error over its allowance"
    )
    return "\n".join(lines)
