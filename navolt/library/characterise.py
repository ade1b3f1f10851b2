# ------------------------------------------------------------------------------
# characterise.py    NLDM tables, pin capacitance and power of a cell
# ------------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import SUPPLY_PORTS, pin_directions, read_cell
from ..spice import run_deck
from ..stage import measure
from ..stage.network import GROUND, Element, Pwl, Stage
from ..stage.solver import Options, Watch, operating_point, rest_index, solve
from .ecsm import LEVELS, level_times
from .logic import function_text, sensitised_arcs, truth_table, vectors

ROOT = Path(__file__).resolve().parents[2]
GRIDS = ROOT / "cells" / "grids"
EXTRACTED = ROOT / "build" / "extracted"
LEAKAGE_DECK = ROOT / "decks" / "leakage_op.sp"

# leakage gmin, and the agreement of every state with a tenth of it
LEAKAGE_GMIN      = 1e-18
LEAKAGE_AGREEMENT = 0.01
LEAKAGE_FLOOR     = 1e-15

EDGES = ("rise", "fall")


class CharacteriseError(RuntimeError):
    pass


# ==============================================================================
# Grids
# ==============================================================================

@dataclass
class Grid:
    """Table indices in seconds and farads, stored in ns and pF as Liberty has them."""
    slews: np.ndarray
    loads: np.ndarray

    def __post_init__(self):
        self.slews = np.asarray(self.slews, dtype=float)
        self.loads = np.asarray(self.loads, dtype=float)
        for name, axis in (("input_net_transition", self.slews), ("total_output_net_capacitance", self.loads)):
            if axis.ndim != 1 or len(axis) < 2 or np.any(np.diff(axis) <= 0.0) or axis[0] <= 0.0:
                raise CharacteriseError(f"{name} must hold two or more increasing positive values")


def grid_path(cell):
    return GRIDS / f"{kit.short_name(cell)}.toml"


def read_grid(cell, path=None):
    path = Path(path) if path else grid_path(cell)
    if not path.is_file():
        raise CharacteriseError(f"missing grid {path}")
    try:
        data = tomllib.loads(path.read_text())
        slews = np.array(data["index"]["input_net_transition"], dtype=float) * 1e-9
        loads = np.array(data["index"]["total_output_net_capacitance"], dtype=float) * 1e-12
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"grid {path} is not readable: {error}") from error
    return Grid(slews, loads)


def stored_values(values, scale):
    """Index values in ns or pF, as many digits as the grid file holds."""
    return [float(f"{value * scale:.6g}") for value in values]


def stored_grid(grid):
    """The grid as read_grid gives it back once written."""
    return Grid(np.array(stored_values(grid.slews, 1e9)) * 1e-9,
                np.array(stored_values(grid.loads, 1e12)) * 1e-12)


def write_grid(cell, grid, note, path=None, command="navolt refine-grid"):
    path = Path(path) if path else grid_path(cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    slews = ", ".join(f"{value * 1e9:.6g}" for value in grid.slews)
    loads = ", ".join(f"{value * 1e12:.6g}" for value in grid.loads)
    rule = "# " + "-" * 78
    path.write_text(
        f"{rule}\n# {path.name:<18} table indices of {kit.short_name(cell)}\n{rule}\n"
        f"# Written by {command}. {note}\n\n"
        f"[index]\n"
        f"input_net_transition         = [{slews}]    # ns\n"
        f"total_output_net_capacitance = [{loads}]    # pF\n"
    )


# ==============================================================================
# Results
# ==============================================================================

@dataclass
class ArcTables:
    arc: object
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    waveform: dict = field(default_factory=dict)


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list
    outputs: list
    functions: dict
    grid: Grid
    arcs: list
    capacitance: dict
    leakage: list
    max_capacitance: float
    vdd: float
    notes: list = field(default_factory=list)


# ==============================================================================
# Solves
# ==============================================================================

def netlist_path(cell):
    return EXTRACTED / f"{kit.full_name(cell)}.spice"


def batch(cell, models, header, arcs, inputs, outputs, slews, edge, loads, options, folded=False):
    """Every arc at every given input slew of one edge, over all loads, in one solve."""
    stage, watch, members = batch_stage(cell, models, header, arcs, inputs, outputs, slews, edge, loads,
                                        folded)
    return stage, solve(stage, watch, options), members


def batch_stage(cell, models, header, arcs, inputs, outputs, slews, edge, loads, folded=False):
    """Stage, watched edges and (arc, slew, load) members of one batch.

    Each member's input ramp has its own corners, so members of every slew share one solve.
    """
    vdd = header.vdd
    slews = np.atleast_1d(np.asarray(slews, dtype=float))
    members = [(arc, slew, load) for arc in arcs for slew in slews for load in loads]
    times = np.array([[0.0, header.ramp_time(slew, edge)] for _, slew, _ in members])
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)

    drives = {}
    for pin in inputs:
        rows = []
        for arc, _, _ in members:
            if pin == arc.pin:
                rows.append([start, end])
            else:
                level = arc.side_values[pin] * vdd
                rows.append([level, level])
        drives[pin] = Pwl(times, np.array(rows))

    load = []
    for output in outputs:
        values = np.array([value if arc.output == output else 0.0 for arc, _, value in members])
        load.append(Element("c", output, GROUND, values))

    stage = Stage(cell, models, vdd, drives, load, members=len(members), folded=folded)
    edges = {output: [arc.edges(edge)[output] for arc, _, _ in members] for output in outputs}
    return stage, Watch(edges=edges, quiet=True), members


def end_state(stage, result, options):
    """Node voltages and fixed-node currents with every input held at its last value."""
    fixed = stage.fixed(stage.corners()[-1])
    # a member's padded samples repeat its last one
    guess = result.voltages[:, -1, stage.fixed_count:]
    voltages = operating_point(stage, fixed, options, guess=guess)
    current, _ = stage.currents(voltages, with_jacobian=False)
    return voltages, current[:, :stage.fixed_count]


def settled_points(stage, result, members, edge, options):
    """Per member, the first sample after its last input corner from which every output stays
    within the settle band of its rail and no node moves by more than that band in quiet_time."""
    band = options.settle * stage.vdd
    unknown = slice(stage.fixed_count, stage.count)
    points = []
    for number, (arc, _, _) in enumerate(members):
        times = result.member_times(number)
        corner = max(pwl.member_times(number)[-1] for pwl in stage.drives.values())
        last_corner = int(np.searchsorted(times, corner * (1.0 - 1e-12)))
        outside = np.zeros(len(times), dtype=bool)
        for output, out_edge in arc.edges(edge).items():
            wave = result.voltages[number, :len(times), stage.index[output]]
            if out_edge is None:
                target = stage.vdd if wave[0] > stage.vdd / 2.0 else 0.0
            else:
                target = stage.vdd if out_edge == "rise" else 0.0
            outside |= np.abs(wave - target) > band
        point = rest_index(times, result.voltages[number, :len(times), unknown], outside, band,
                           options.quiet_time, last_corner)
        if point is None:
            raise CharacteriseError(f"{stage.cell.name}: {arc.label} has not come to rest when its solve ends")
        points.append(point)
    return np.array(points)


def measure_batch(stage, result, members, header, edge, options=Options()):
    vdd = header.vdd
    supplies = [index for index, name in enumerate(result.fixed_names) if SUPPLY_PORTS.get(name) == "vdd"]
    final, end_current = end_state(stage, result, options)
    points = settled_points(stage, result, members, edge, options)
    at_points = result.voltages[np.arange(len(members)), points]
    capacitance = stage.capacitance(at_points)

    rows = []
    for number, (arc, slew, load) in enumerate(members):
        out_edge = arc.output_edge(edge)
        times, wave_in = result.wave(arc.pin, number)
        _, wave_out = result.wave(arc.output, number)
        delay = measure.delay(times, wave_in, edge, times, wave_out, out_edge, header, vdd)
        transition = measure.slew(times, wave_out, header, out_edge, vdd)
        label = (f"{stage.cell.name} {arc.label} {out_edge} at {slew * 1e9:.6g} ns and "
                 f"{load * 1e12:.6g} pF")
        waveform = level_times(times, wave_in, edge, wave_out, out_edge, header, vdd, label)

        # supply charge up to the settled point
        point = points[number]
        charge = result.charges[number, point, supplies].sum()

        # Charge still owed to a rising output, its whole node capacitance times the rest of its
        # swing. Left out is the share of the output's charge that returns through its
        # capacitance to VPWR and VPB, below 0.03 fJ on a rising output of inv_1 or nor3_4.
        # Nodes that discharge by sub-threshold conduction (the pfet stack of nor3_4) go on
        # drawing from VPB for microseconds at a rate far below the settle band, and that tail
        # is left out.
        for output, output_edge in arc.edges(edge).items():
            node = stage.index[output]
            if output_edge == "rise":
                swing = final[number, node] - at_points[number, node]
                charge += capacitance[number, node, node] * swing

        # leakage of the start state up to the input's midpoint, of the end state after it
        ramp = stage.drives[arc.pin].member_times(number)
        switch = 0.5 * (ramp[0] + ramp[-1])
        leak = (result.start_current[number, supplies].sum() * (switch - times[0])
                + end_current[number, supplies].sum() * (times[point] - switch))

        energy = vdd * (charge - leak)
        if out_edge == "rise":
            energy -= load * vdd * vdd
        pin_charge = abs(result.charge(arc.pin)[number, -1])
        rows.append((delay, transition, energy, pin_charge / vdd, waveform))
    return rows


# ==============================================================================
# Leakage and area
# ==============================================================================

def leakage(cell, header, inputs, runs):
    """Supply power of every input vector, from ngspice operating points of the extracted cell."""
    if not LEAKAGE_DECK.is_file():
        raise CharacteriseError(f"missing deck template {LEAKAGE_DECK}")
    rows = vectors(inputs)
    sources = []
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            level = header.vdd if SUPPLY_PORTS[port] == "vdd" else 0.0
            sources.append(f"vs_{port.lower()} {port} 0 {level:g}")
        elif port in inputs:
            sources.append(f"vin_{port.lower()} {port} 0 0")
    supplies = [p for p in cell.ports if SUPPLY_PORTS.get(p) == "vdd"]
    steps = []
    for label, gmin in (("navolt_leakage", LEAKAGE_GMIN), ("navolt_check", LEAKAGE_GMIN / 10.0)):
        steps.append(f"option gmin={gmin:g}")
        for number, row in enumerate(rows):
            for pin, value in row.items():
                steps.append(f"alter vin_{pin.lower()} dc = {value * header.vdd:g}")
            steps.append("op")
            fields = " ".join(f"$&i(vs_{p.lower()})" for p in supplies)
            steps.append(f"echo {label} {number} {fields}")
    text = LEAKAGE_DECK.read_text() % {
        "model_library": kit.model_library(),
        "netlist": netlist_path(cell.name).resolve(),
        "temperature": f"{header.temperature:g}",
        "gmin": f"{LEAKAGE_GMIN:g}",
        "sources": "\n".join(sources),
        "instance": f"xdut {' '.join(cell.ports)} {cell.name}",
        "steps": "\n".join(steps),
    }
    stdout = run_deck(text, runs, name="leakage")
    found = {"navolt_leakage": {}, "navolt_check": {}}
    for match in re.finditer(r"^(navolt_leakage|navolt_check) (\d+) (.+)$", stdout, re.MULTILINE):
        try:
            currents = [float(word) for word in match.group(3).split()]
        except ValueError as error:
            raise CharacteriseError(f"{cell.name}: leakage line not understood: {match.group(0)!r}") from error
        # current enters each supply source at its + node, so leakage is its negative
        found[match.group(1)][int(match.group(2))] = -header.vdd * sum(currents)
    for label, values in found.items():
        if sorted(values) != list(range(len(rows))):
            raise CharacteriseError(f"{cell.name}: leakage run gave {len(values)} of {len(rows)} states ({label})")

    # a state that still moves with gmin is not the devices' own leakage
    for number, row in enumerate(rows):
        power, check = found["navolt_leakage"][number], found["navolt_check"][number]
        if abs(power - check) > max(LEAKAGE_AGREEMENT * abs(check), LEAKAGE_FLOOR):
            raise CharacteriseError(
                f"{cell.name}: leakage of {row} is {power * 1e12:.4g} pW at gmin {LEAKAGE_GMIN:g} S and "
                f"{check * 1e12:.4g} pW at a tenth of it, more than {100 * LEAKAGE_AGREEMENT:g} % apart")
    return [(row, found["navolt_leakage"][number]) for number, row in enumerate(rows)]


def layout_area(cell):
    """Area of the cell boundary in um2, from the FIXED_BBOX of the kit layout."""
    path = kit.layout_dir() / f"{kit.full_name(cell)}.mag"
    text = path.read_text()
    scale = re.search(r"^magscale\s+(\d+)\s+(\d+)", text, re.MULTILINE)
    box = re.search(r"FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)", text)
    if box is None:
        raise CharacteriseError(f"{path} has no FIXED_BBOX")
    numerator, denominator = (int(scale.group(1)), int(scale.group(2))) if scale else (1, 1)
    # sky130A draws in 10 nm lambda; magscale divides it further
    unit = 0.01 * numerator / denominator
    x0, y0, x1, y1 = (int(value) for value in box.groups())
    return (x1 - x0) * unit * (y1 - y0) * unit


# ==============================================================================
# Cell
# ==============================================================================

@dataclass
class Prepared:
    cell: object
    inputs: list
    outputs: list
    functions: dict
    arcs: list


def prepare(cell_name, models, header):
    """Netlist, pins, function and sensitised arcs of a cell, from DC solves."""
    full = kit.full_name(cell_name)
    cell = read_cell(netlist_path(full), full)
    inputs, outputs = pin_directions(cell)
    table = truth_table(cell, models, header.vdd, inputs, outputs)
    arcs = sensitised_arcs(table, inputs, outputs)
    if not arcs:
        raise CharacteriseError(f"{full}: no input reaches an output")
    functions = {output: function_text(table, inputs, output) for output in outputs}
    return Prepared(cell, inputs, outputs, functions, arcs)


def characterise(cell_name, models, header, grid=None, options=Options(), runs=None, folded=False,
                 log=print):
    full = kit.full_name(cell_name)
    grid = grid or read_grid(full)
    prepared = prepare(full, models, header)
    cell, inputs, outputs, arcs = prepared.cell, prepared.inputs, prepared.outputs, prepared.arcs
    functions = prepared.functions

    results = {arc: ArcTables(arc) for arc in arcs}
    shape = (len(grid.slews), len(grid.loads))
    for arc in arcs:
        for edge in EDGES:
            results[arc].delay[edge] = np.zeros(shape)
            results[arc].transition[edge] = np.zeros(shape)
            results[arc].energy[edge] = np.zeros(shape)
            results[arc].waveform[edge] = np.zeros(shape + (len(LEVELS),))
    pin_caps = {(pin, edge): [] for pin in inputs for edge in EDGES}
    middle = (len(grid.slews) // 2, len(grid.loads) // 2)

    for edge in EDGES:
        stage, result, members = batch(cell, models, header, arcs, inputs, outputs, grid.slews, edge,
                                       grid.loads, options, folded)
        rows = measure_batch(stage, result, members, header, edge, options)
        for (arc, slew, load), (delay, transition, energy, cap, waveform) in zip(members, rows):
            slew_index = int(np.flatnonzero(grid.slews == slew)[0])
            load_index = int(np.flatnonzero(grid.loads == load)[0])
            out_edge = arc.output_edge(edge)
            results[arc].delay[out_edge][slew_index, load_index] = delay
            results[arc].transition[out_edge][slew_index, load_index] = transition
            results[arc].energy[out_edge][slew_index, load_index] = energy
            results[arc].waveform[out_edge][slew_index, load_index] = waveform
            if (slew_index, load_index) == middle:
                pin_caps[(arc.pin, edge)].append(cap)
        log(f"{kit.short_name(full)}: {edge}, {len(grid.slews)} slews, {len(members)} members, "
            f"{result.member_steps} steps in {result.passes} passes, {result.iterations} iterations")

    capacitance = {}
    for pin in inputs:
        rise = max(pin_caps[(pin, "rise")])
        fall = max(pin_caps[(pin, "fall")])
        capacitance[pin] = {"rise": rise, "fall": fall, "mean": 0.5 * (rise + fall)}

    runs = Path(runs) if runs else ROOT / "build" / "runs" / f"leakage_{kit.short_name(full)}"
    leak = leakage(cell, header, inputs, runs)
    return CellModel(
        name=full, area=layout_area(full), inputs=inputs, outputs=outputs, functions=functions,
        grid=grid, arcs=[results[arc] for arc in arcs], capacitance=capacitance, leakage=leak,
        max_capacitance=float(grid.loads[-1]), vdd=header.vdd,
    )
