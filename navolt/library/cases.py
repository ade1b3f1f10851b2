# ------------------------------------------------------------------------------
# cases.py    stage bench cases between the grid points
# ------------------------------------------------------------------------------

import numpy as np

from .. import kit
from ..stage.bench import CaseError
from .characterise import EDGES, Grid

SEED = 20261220

# every cell gets at least this many cases, and these fast, light ones per input edge
LEAST_CASES = 16
FAST_LIGHT = {"sky130_fd_sc_hd__buf_8": 4}
FAST_LIGHT_SLEWS = (5e-12, 25e-12)
FAST_LIGHT_LOADS = (0.5e-15, 4e-15)

# pi and ladder loads
RESISTANCES = (10.0, 2000.0)
NEAR_SHARE = (0.1, 0.5)
LADDER_SEGMENTS = 3

SHAPES = ("tail", "two-slope", "shoulder")

# grid used for cells that have no committed one (the stack study)
STUDY_GRID = Grid(np.geomspace(5e-12, 1.5e-9, 8), np.geomspace(0.5e-15, 60e-15, 7))

# cases named by the design review: (cell, pin, input edge, slew, load)
REVIEW_CASES = (
    ("sky130_fd_sc_hd__nor3_4", "A", "rise", 100e-12, 10e-15),
    ("sky130_fd_sc_hd__nor3_4", "A", "fall", 100e-12, 1e-15),
    ("sky130_fd_sc_hd__nor3_4", "A", "rise", 100e-12, 1e-15),
)

# Floating stack nodes that coupling pushes past a rail, whose peak is compared as well:
# (cell, pin, input edge, held inputs, slew, load on every output, node). Only the node's
# junction to the well clamps it, so these set the margin of the device tables.
PEAK_CASES = (
    ("sky130_fd_sc_hd__fa_1", "B", "rise", {"A": 1, "CIN": 1}, 5e-12, 0.5e-15, "a_1091_413#"),
    ("sky130_fd_sc_hd__fa_1", "B", "fall", {"A": 0, "CIN": 0}, 5e-12, 0.5e-15, "a_1091_47#"),
    ("sky130_fd_sc_hd__fa_1", "B", "rise", {"A": 1, "CIN": 1}, 20e-12, 0.5e-15, "a_1091_413#"),
    ("sky130_fd_sc_hd__fa_1", "B", "fall", {"A": 0, "CIN": 0}, 20e-12, 0.5e-15, "a_1091_47#"),
)


# ==============================================================================
# Draws
# ==============================================================================

def between(rng, axis):
    """A value strictly inside a random interval of the axis, log-uniform in its middle half."""
    index = int(rng.integers(len(axis) - 1))
    share = rng.uniform(0.25, 0.75)
    return float(np.exp(np.log(axis[index]) + share * (np.log(axis[index + 1]) - np.log(axis[index]))))


def log_uniform(rng, low, high):
    return float(np.exp(rng.uniform(np.log(low), np.log(high))))


# ==============================================================================
# Input shapes
# ==============================================================================

def shape(kind, ramp, rng, lead=0.0):
    """Corner times and shares of the swing of one input edge.

    Every shape crosses the middle of the swing once, so the input's delay-threshold
    crossing is the same for both simulators.
    """
    if kind == "ramp":
        times, shares = [0.0, ramp], [0.0, 1.0]
    elif kind == "tail":
        knee = rng.uniform(0.7, 0.85)
        times = [0.0, knee * ramp, knee * ramp + ramp, knee * ramp + 3.0 * ramp]
        shares = [0.0, knee, knee + 0.75 * (1.0 - knee), 1.0]
    elif kind == "two-slope":
        knee = rng.uniform(0.3, 0.7)
        fast = rng.uniform(0.2, 0.5)
        times = [0.0, fast * knee * ramp, fast * knee * ramp + 2.0 * (1.0 - knee) * ramp]
        shares = [0.0, knee, 1.0]
        if rng.uniform() < 0.5:
            times = [0.0, 2.0 * knee * ramp, 2.0 * knee * ramp + fast * (1.0 - knee) * ramp]
    elif kind == "shoulder":
        top = rng.uniform(0.3, 0.45)
        dip = top - rng.uniform(0.02, 0.08)
        times = [0.0, top * ramp, top * ramp + 0.15 * ramp, top * ramp + 0.5 * ramp,
                 top * ramp + 0.5 * ramp + (1.0 - dip) * ramp]
        shares = [0.0, top, dip, dip, 1.0]
    else:
        raise CaseError(f"unknown input shape {kind!r}")
    times = np.array(times)
    if lead > 0.0:
        times = np.concatenate([[0.0], times + lead])
        shares = [0.0] + list(shares)
    return times, np.array(shares)


def volts(shares, edge, vdd):
    return shares * vdd if edge == "rise" else (1.0 - shares) * vdd


# ==============================================================================
# Cases
# ==============================================================================

def load_entry(pin, total, resistance=None, near_share=None, segments=1):
    """A lumped load, a pi, or a ladder whose resistance and far capacitance are split evenly."""
    if resistance is None:
        return {"pin": pin, "near": total}
    near = near_share * total
    if segments == 1:
        return {"pin": pin, "near": near, "resistance": resistance, "far": total - near}
    part = [resistance / segments, (total - near) / segments]
    return {"pin": pin, "near": near, "ladder": [part] * segments}


def case_entry(name, arc, kind, edge, times, values, loads, vdd, peak=None):
    outputs = {output: (edge_of or "hold") for output, edge_of in arc.edges(edge).items()}
    entry = {
        "name": name, "arc": arc.label, "kind": kind, "pin": arc.pin, "edge": edge,
        "times": times, "volts": values,
        "hold": {pin: float(value) * vdd for pin, value in arc.side_values.items()},
        "outputs": outputs, "loads": loads,
    }
    if peak:
        entry["peak"] = peak
    return entry


def cell_cases(full, arcs, grid, header, rng):
    """Cases of one cell: ramps and shaped inputs between grid points, then the special ones."""
    vdd = header.vdd
    short = kit.short_name(full)
    entries = []

    def add(arc, kind, edge, slew, loads, lead=0.0, peak=None):
        ramp = header.ramp_time(slew, edge)
        times, shares = shape(kind if kind in SHAPES else "ramp", ramp, rng, lead)
        entries.append(case_entry(f"{short}-{len(entries) + 1:03d}", arc, kind, edge, times,
                                  volts(shares, edge, vdd), loads, vdd, peak))

    # between grid points, each arc and edge, until the cell has enough
    rounds = 0
    while rounds == 0 or len(entries) < LEAST_CASES:
        for arc in arcs:
            for edge in EDGES:
                add(arc, "ramp", edge, between(rng, grid.slews),
                    [load_entry(arc.output, between(rng, grid.loads))])
                kind = SHAPES[(len(entries) // 2) % len(SHAPES)]
                add(arc, kind, edge, between(rng, grid.slews),
                    [load_entry(arc.output, between(rng, grid.loads), log_uniform(rng, *RESISTANCES),
                                rng.uniform(*NEAR_SHARE))])
        rounds += 1

    # fast edges into light loads
    first = arcs[0]
    for edge in EDGES:
        for _ in range(FAST_LIGHT.get(full, 1)):
            add(first, "fast-light", edge, log_uniform(rng, *FAST_LIGHT_SLEWS),
                [load_entry(first.output, log_uniform(rng, *FAST_LIGHT_LOADS))])

    # a long flat lead-in before a 5 ps edge into 0.5 fF
    for edge in EDGES:
        add(first, "lead-in", edge, 5e-12, [load_entry(first.output, 0.5e-15)], lead=1e-9)

    for cell, pin, edge, slew, load in REVIEW_CASES:
        if cell != full:
            continue
        arc = next(arc for arc in arcs if arc.pin == pin)
        add(arc, "review", edge, slew, [load_entry(arc.output, load)])

    # a distributed wire as a ladder
    for edge in EDGES:
        add(first, "ladder", edge, between(rng, grid.slews),
            [load_entry(first.output, between(rng, grid.loads), log_uniform(rng, *RESISTANCES),
                        rng.uniform(*NEAR_SHARE), LADDER_SEGMENTS)])

    # floating nodes past the rails
    for cell, pin, edge, side, slew, load, node in PEAK_CASES:
        if cell != full:
            continue
        arc = next((arc for arc in arcs if arc.pin == pin and arc.side_values == side), None)
        if arc is None:
            raise CaseError(f"{short}: no arc of {pin} with {side} for the peak of {node}")
        outputs = [arc.output] + [output for output, _, _ in arc.others]
        add(arc, "peak", edge, slew, [load_entry(output, load) for output in outputs], peak=node)
    return entries


# ==============================================================================
# File
# ==============================================================================

def number_text(value):
    return f"{value:.6e}"


def entry_text(entry):
    lines = ["[[case]]"]
    for key in ("name", "arc", "kind", "pin", "edge"):
        lines.append(f'{key:7s} = "{entry[key]}"')
    lines.append(f"times   = [{', '.join(number_text(t) for t in entry['times'])}]")
    lines.append(f"volts   = [{', '.join(f'{v:.6g}' for v in entry['volts'])}]")
    hold = ", ".join(f"{pin} = {value:g}" for pin, value in entry["hold"].items())
    lines.append(f"hold    = {{{hold}}}" if hold else "hold    = {}")
    outputs = ", ".join(f'{pin} = "{edge}"' for pin, edge in entry["outputs"].items())
    lines.append(f"outputs = {{{outputs}}}")
    if "peak" in entry:
        lines.append(f'peak    = "{entry["peak"]}"')

    def field_text(key, value):
        if key == "pin":
            return f'{key} = "{value}"'
        if key == "ladder":
            pairs = ", ".join(f"[{number_text(r)}, {number_text(c)}]" for r, c in value)
            return f"{key} = [{pairs}]"
        return f"{key} = {number_text(value)}"

    tables = []
    for load in entry["loads"]:
        fields = ", ".join(field_text(key, value) for key, value in load.items())
        tables.append(f"{{{fields}}}")
    lines.append(f"loads   = [{', '.join(tables)}]")
    return "\n".join(lines)


def cases_text(full, entries, grid_note):
    rule = "# " + "-" * 78
    name = f"{kit.short_name(full)}.toml"
    head = [
        rule,
        f"# {name:<18} stage bench cases of {kit.short_name(full)}",
        rule,
        f"# Generated by navolt stage-cases with seed {SEED}, {grid_note}.",
        "# Times in s, voltages in V, capacitances in F and resistances in ohm.",
        "",
        f'cell = "{full}"',
    ]
    return "\n".join(head) + "\n\n" + "\n\n".join(entry_text(entry) for entry in entries) + "\n"


def generate(full, arcs, grid, header, grid_note):
    """Case file text of one cell; the seed is fixed per cell, so cells do not disturb each other."""
    rng = np.random.default_rng([SEED, sum(full.encode())])
    return cases_text(full, cell_cases(full, arcs, grid, header, rng), grid_note)
