# ------------------------------------------------------------------------------
# refine.py    table indices refined where interpolation misses
# ------------------------------------------------------------------------------

import numpy as np

from .. import kit
from ..stage.solver import Options
from .characterise import EDGES, Grid, batch, measure_batch, prepare, read_grid, write_grid

INTERPOLATION_PCT = 2.0
INTERPOLATION_PS = 0.4
TARGET_SLEW = 1.5e-9
TOP_SLEW_PCT = 10.0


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
                tables.setdefault(key, np.zeros((len(slews), len(loads))))
                tables[key][slew_index, load_index] = value
    return tables


def misses(exact, estimate):
    allowance = np.maximum(np.abs(exact) * INTERPOLATION_PCT / 100.0, INTERPOLATION_PS * 1e-12)
    return np.abs(estimate - exact) / allowance


def top_transition(tables):
    """Worst output transition at the fastest input slew and the top load."""
    return max(values[0, -1] for key, values in tables.items() if key[2] == "transition")


def refine(cell_name, rounds, header, models, log=print):
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    cell, inputs, outputs, arcs = prepared.cell, prepared.inputs, prepared.outputs, prepared.arcs
    grid = read_grid(full)

    for number in range(rounds):
        slews, loads = grid.slews, grid.loads
        slew_mid = 0.5 * (slews[:-1] + slews[1:])
        load_mid = 0.5 * (loads[:-1] + loads[1:])
        all_slews = np.sort(np.concatenate([slews, slew_mid]))
        all_loads = np.sort(np.concatenate([loads, load_mid]))
        tables = solve_points(cell, models, header, arcs, inputs, outputs, all_slews, all_loads)

        on_slew = np.isin(all_slews, slews)
        on_load = np.isin(all_loads, loads)
        split_slew = np.zeros(len(slews) - 1, dtype=bool)
        split_load = np.zeros(len(loads) - 1, dtype=bool)
        worst_before = 0.0
        for values in tables.values():
            corners = values[np.ix_(on_slew, on_load)]

            # along the slew axis, at grid loads
            exact = values[np.ix_(~on_slew, on_load)]
            ratio = misses(exact, 0.5 * (corners[:-1] + corners[1:]))
            split_slew |= np.any(ratio > 1.0, axis=1)
            worst_before = max(worst_before, float(ratio.max()))

            # along the load axis, at grid slews
            exact = values[np.ix_(on_slew, ~on_load)]
            ratio = misses(exact, 0.5 * (corners[:, :-1] + corners[:, 1:]))
            split_load |= np.any(ratio > 1.0, axis=0)
            worst_before = max(worst_before, float(ratio.max()))

            # cell centres, split the axis whose edge midpoints miss more
            exact = values[np.ix_(~on_slew, ~on_load)]
            estimate = 0.25 * (corners[:-1, :-1] + corners[1:, :-1] + corners[:-1, 1:] + corners[1:, 1:])
            ratio = misses(exact, estimate)
            worst_before = max(worst_before, float(ratio.max()))
            for i, j in np.argwhere(ratio > 1.0):
                along_slew = misses(values[np.ix_(~on_slew, on_load)][i, j:j + 2],
                                    0.5 * (corners[i, j:j + 2] + corners[i + 1, j:j + 2])).max()
                along_load = misses(values[np.ix_(on_slew, ~on_load)][i:i + 2, j],
                                    0.5 * (corners[i:i + 2, j] + corners[i:i + 2, j + 1])).max()
                if along_slew >= along_load:
                    split_slew[i] = True
                else:
                    split_load[j] = True

        top = top_transition({k: v[np.ix_(on_slew, on_load)] for k, v in tables.items()})
        log(f"{full}: round {number + 1}, worst interpolation error {worst_before:.2f} of its allowance "
            f"({INTERPOLATION_PCT:g} % or {INTERPOLATION_PS:g} ps), top-load transition {top * 1e12:.0f} ps, "
            f"{int(split_slew.sum())} slew and {int(split_load.sum())} load intervals to split")
        if not split_slew.any() and not split_load.any():
            write_grid(full, grid, f"Round {number + 1} split nothing: worst interpolation error "
                                   f"{worst_before:.2f} of {INTERPOLATION_PCT:g} % or {INTERPOLATION_PS:g} ps.")
            break
        grid = Grid(np.sort(np.concatenate([slews, slew_mid[split_slew]])),
                    np.sort(np.concatenate([loads, load_mid[split_load]])))
        write_grid(full, grid, f"Round {number + 1}: worst interpolation error before it was "
                               f"{worst_before:.2f} of {INTERPOLATION_PCT:g} % or {INTERPOLATION_PS:g} ps.")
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
