# ------------------------------------------------------------------------------
# refine.py    table indices refined where interpolation misses
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .. import kit
from ..stage.solver import Options
from .characterise import (EDGES, CharacteriseError, Grid, batch, measure_batch, prepare, read_grid,
                           stored_grid, write_grid)

INTERPOLATION_PCT = 2.0
INTERPOLATION_PS  = 0.4
TARGET_SLEW       = 1.5e-9
TOP_SLEW_PCT      = 10.0

# starting grid, its top load between solves at loads in steps of two
START_SLEWS   = 8
START_LOADS   = 7
FASTEST_SLEW  = 5e-12
SMALLEST_LOAD = 0.5e-15
TOP_LOAD_STEP = 0.1e-15
PROBE_LOADS   = 1e-15 * 2.0 ** np.arange(13)


class RefineError(CharacteriseError):
    pass


# ==============================================================================
# Estimates and splits
# ==============================================================================

@dataclass
class Estimates:
    along_slew: np.ndarray
    along_load: np.ndarray
    centre: np.ndarray


@dataclass
class Splits:
    slew: np.ndarray
    load: np.ndarray
    worst: float


def finite_table(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise RefineError(f"{what} holds a value that is not a number")
    return values


def estimates(corners):
    """Bilinear values at the interval midpoints and cell centres of a table on its grid points.

    The midpoints are arithmetic, so every weight is one half along each axis.
    """
    corners = finite_table(corners, "table")
    if corners.ndim != 2 or min(corners.shape) < 2:
        raise RefineError(f"a table of {corners.shape} values has no interval on one of its axes")
    return Estimates(
        along_slew=0.5 * (corners[:-1] + corners[1:]),
        along_load=0.5 * (corners[:, :-1] + corners[:, 1:]),
        centre=0.25 * (corners[:-1, :-1] + corners[1:, :-1] + corners[:-1, 1:] + corners[1:, 1:]),
    )


def misses(exact, estimate):
    """Interpolation error over its allowance, 2 % of the solved value or 0.4 ps."""
    exact = finite_table(exact, "solved table")
    estimate = finite_table(estimate, "estimate")
    if exact.shape != estimate.shape:
        raise RefineError(f"solved values of shape {exact.shape} against estimates of shape {estimate.shape}")
    allowance = np.maximum(np.abs(exact) * INTERPOLATION_PCT / 100.0, INTERPOLATION_PS * 1e-12)
    return np.abs(estimate - exact) / allowance


def splits(values, slew_count, load_count):
    """Intervals to split, from a table solved on the grid points and every midpoint between them.

    Rows and columns alternate grid point and midpoint. A cell centre that misses splits the axis
    whose edge midpoints around it miss more, the slew axis on a tie.
    """
    shape = (2 * slew_count - 1, 2 * load_count - 1)
    values = finite_table(values, "solved table")
    if values.shape != shape:
        raise RefineError(f"solved table of shape {values.shape}, a grid of {slew_count} slews and "
                          f"{load_count} loads needs {shape}")
    estimate = estimates(values[::2, ::2])

    along_slew = misses(values[1::2, ::2], estimate.along_slew)
    along_load = misses(values[::2, 1::2], estimate.along_load)
    centre = misses(values[1::2, 1::2], estimate.centre)
    split_slew = np.any(along_slew > 1.0, axis=1)
    split_load = np.any(along_load > 1.0, axis=0)

    # missing cell centres
    for i, j in np.argwhere(centre > 1.0):
        if along_slew[i, j:j + 2].max() >= along_load[i:i + 2, j].max():
            split_slew[i] = True
        else:
            split_load[j] = True

    worst = max(along_slew.max(), along_load.max(), centre.max())
    return Splits(split_slew, split_load, float(worst))


def split_grid(grid, split_slew, split_load):
    """The grid with the midpoints of the given intervals added, as the grid file will hold it."""
    split_slew = np.asarray(split_slew)
    split_load = np.asarray(split_load)
    for name, axis, split in (("slew", grid.slews, split_slew), ("load", grid.loads, split_load)):
        if split.dtype != bool or split.shape != (len(axis) - 1,):
            raise RefineError(f"{name} splits must be {len(axis) - 1} flags, one an interval")
    slew_mid = 0.5 * (grid.slews[:-1] + grid.slews[1:])
    load_mid = 0.5 * (grid.loads[:-1] + grid.loads[1:])
    return stored_grid(Grid(np.sort(np.concatenate([grid.slews, slew_mid[split_slew]])),
                            np.sort(np.concatenate([grid.loads, load_mid[split_load]]))))


# ==============================================================================
# Rounds
# ==============================================================================

def solve_points(cell, models, header, arcs, inputs, outputs, slews, loads):
    """Delay and transition of every arc and input edge on a slew-by-load grid."""
    tables = {}
    for edge in EDGES:
        stage, result, members = batch(cell, models, header, arcs, inputs, outputs, slews, edge, loads,
                                       Options())
        rows = measure_batch(stage, result, members, header, edge)
        for (arc, slew, load), (delay, transition, _, _) in zip(members, rows):
            slew_index = int(np.flatnonzero(slews == slew)[0])
            load_index = int(np.flatnonzero(loads == load)[0])
            for name, value in (("delay", delay), ("transition", transition)):
                key = (arc.label, edge, name)
                tables.setdefault(key, np.full((len(slews), len(loads)), np.nan))
                tables[key][slew_index, load_index] = value
    return tables


def top_transition(tables):
    """Worst output transition at the fastest input slew and the top load."""
    return max(values[0, -1] for key, values in tables.items() if key[2] == "transition")


def with_midpoints(axis):
    return np.sort(np.concatenate([axis, 0.5 * (axis[:-1] + axis[1:])]))


def allowance_text():
    return f"{INTERPOLATION_PCT:g} % or {INTERPOLATION_PS:g} ps"


def refine(cell_name, rounds, header, models, log=print, path=None):
    if rounds < 1:
        raise RefineError(f"refine-grid needs one round or more, not {rounds}")
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    cell, inputs, outputs, arcs = prepared.cell, prepared.inputs, prepared.outputs, prepared.arcs
    grid = read_grid(full, path)

    for number in range(1, rounds + 1):
        slews, loads = grid.slews, grid.loads
        all_slews, all_loads = with_midpoints(slews), with_midpoints(loads)
        tables = solve_points(cell, models, header, arcs, inputs, outputs, all_slews, all_loads)
        if not any(key[2] == "transition" for key in tables):
            raise RefineError(f"{full}: round {number} solved no transition table")

        split_slew = np.zeros(len(slews) - 1, dtype=bool)
        split_load = np.zeros(len(loads) - 1, dtype=bool)
        worst = 0.0
        for key, values in tables.items():
            try:
                found = splits(values, len(slews), len(loads))
            except RefineError as error:
                raise RefineError(f"{full}: {' '.join(key)}: {error}") from error
            split_slew |= found.slew
            split_load |= found.load
            worst = max(worst, found.worst)

        top = top_transition({key: values[::2, ::2] for key, values in tables.items()})
        slew_count, load_count = int(split_slew.sum()), int(split_load.sum())
        log(f"{full}: round {number}, worst interpolation error {worst:.2f} of its allowance "
            f"({allowance_text()}), top-load transition {top * 1e12:.0f} ps, "
            f"{slew_count} slew and {load_count} load intervals to split")

        if not slew_count and not load_count:
            write_grid(full, grid, f"Round {number} split nothing: worst interpolation error "
                                   f"{worst:.2f} of {allowance_text()}.", path)
            return 0

        grid = split_grid(grid, split_slew, split_load)
        write_grid(full, grid, f"Round {number} of {rounds} split {slew_count} slew and {load_count} load "
                               f"intervals after a worst interpolation error of {worst:.2f} of "
                               f"{allowance_text()}. No round has checked the split grid.", path)

    log(f"{full}: round limit of {rounds} reached, the grid of the last split is not checked")
    return 0


# ==============================================================================
# Starting grid
# ==============================================================================

def worst_transitions(tables):
    """Worst output transition over every arc and edge, per load, at the first slew."""
    rows = [np.asarray(values, dtype=float) for key, values in tables.items() if key[2] == "transition"]
    if not rows:
        raise RefineError("no transition table was solved")
    if any(row.ndim != 2 or row.shape != rows[0].shape for row in rows):
        raise RefineError("transition tables differ in shape")
    return finite_table(np.max([row[0] for row in rows], axis=0), "worst transition")


def top_load(loads, transitions, target=TARGET_SLEW):
    """Load at which the transition reaches the target, interpolated in log-log between solved loads."""
    loads = finite_table(loads, "solved loads")
    transitions = finite_table(transitions, "transitions")
    if loads.ndim != 1 or loads.shape != transitions.shape or len(loads) < 2:
        raise RefineError(f"{loads.shape} loads against {transitions.shape} transitions")
    if np.any(loads <= 0.0) or np.any(np.diff(loads) <= 0.0) or np.any(transitions <= 0.0):
        raise RefineError("solved loads must increase and loads and transitions must be positive")
    if not transitions[0] <= target <= transitions[-1]:
        raise RefineError(
            f"{target * 1e12:.0f} ps is not bracketed by the solved loads, whose worst transitions run "
            f"from {transitions[0] * 1e12:.1f} ps at {loads[0] * 1e15:g} fF to "
            f"{transitions[-1] * 1e12:.1f} ps at {loads[-1] * 1e15:g} fF")

    above = int(np.flatnonzero(transitions >= target)[0])
    if above == 0:
        return float(loads[0])
    x0, x1 = np.log(loads[above - 1:above + 1])
    y0, y1 = np.log(transitions[above - 1:above + 1])
    return float(np.exp(x0 + (np.log(target) - y0) * (x1 - x0) / (y1 - y0)))


def start_grid(cell_name, header, models, log=print, path=None):
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    slews = np.array([FASTEST_SLEW])
    tables = solve_points(prepared.cell, models, header, prepared.arcs, prepared.inputs, prepared.outputs,
                          slews, PROBE_LOADS)
    try:
        top = top_load(PROBE_LOADS, worst_transitions(tables))
    except RefineError as error:
        raise RefineError(f"{full}: {error}") from error

    # a top load on a 0.1 fF step reads cleanly in the note, and moves by 0.05 fF at most
    top = round(top / TOP_LOAD_STEP) * TOP_LOAD_STEP
    grid = stored_grid(Grid(np.geomspace(FASTEST_SLEW, TARGET_SLEW, START_SLEWS),
                            np.geomspace(SMALLEST_LOAD, top, START_LOADS)))
    write_grid(full, grid, f"Starting grid, not refined: {START_SLEWS} geometric slews from "
                           f"{FASTEST_SLEW * 1e12:g} ps to {TARGET_SLEW * 1e9:g} ns and {START_LOADS} geometric "
                           f"loads from {SMALLEST_LOAD * 1e15:g} fF to {top * 1e15:.1f} fF, the load at which "
                           f"the worst output transition at {FASTEST_SLEW * 1e12:g} ps reaches "
                           f"{TARGET_SLEW * 1e9:g} ns, interpolated in log-log between navolt solves at "
                           f"{len(PROBE_LOADS)} loads from {PROBE_LOADS[0] * 1e15:g} fF to "
                           f"{PROBE_LOADS[-1] * 1e15:g} fF.",
               path, command="navolt refine-grid --start")
    log(f"{full}: top load {top * 1e15:.1f} fF, starting grid of {START_SLEWS} slews and {START_LOADS} loads "
        f"written")
    return 0


# ==============================================================================
# Top load of a written library
# ==============================================================================

class GridCheckError(RuntimeError):
    pass


def top_load_transition(text, source="library"):
    """Worst output transition at the fastest input slew and the top load of every cell."""
    from liberty.parser import parse_liberty
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise GridCheckError(f"{source} does not parse: {error}") from error
    found = {}
    for cell in library.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        worst = None
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for kind in ("rise_transition", "fall_transition"):
                    for table in timing.get_groups(kind):
                        values = table.get_array("values")
                        if values.ndim != 2 or values.size == 0:
                            raise GridCheckError(f"{source}: {name} {kind} has no value table")
                        corner = float(values[0, -1]) * 1e-9
                        worst = corner if worst is None else max(worst, corner)
        if worst is None:
            raise GridCheckError(f"{source}: {name} has no transition table")
        found[name] = worst
    if not found:
        raise GridCheckError(f"{source} holds no cell")
    return found


def check_top_loads(paths, log=print):
    """Each committed top load must still give a transition within 10 % of 1.5 ns."""
    failures = 0
    for path in paths:
        for name, worst in top_load_transition(path.read_text(), str(path)).items():
            error = 100.0 * (worst - TARGET_SLEW) / TARGET_SLEW
            verdict = "pass" if abs(error) <= TOP_SLEW_PCT else "FAIL"
            failures += verdict == "FAIL"
            log(f"{verdict} {name}: top-load transition {worst * 1e12:.0f} ps, {error:+.1f} % from "
                f"{TARGET_SLEW * 1e12:.0f} ps (at most {TOP_SLEW_PCT:g} %)")
    return failures
