# ------------------------------------------------------------------------------
# energy.py    internal energy of written libraries against ngspice
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import NetlistError, pin_directions, read_cell
from ..spice import SpiceError
from ..stage.network import GROUND, Element
from ..stage.reference import run_stage
from ..stage.solver import Options, rest_index
from .characterise import CharacteriseError, netlist_path, read_grid

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "runs" / "check_energy"

BOUND_PCT = 5.0
SETTLE = Options().settle
QUIET  = Options().quiet_time
STOP_TRANSITIONS = 12
STOP_ROUNDS = 3
STOP_GROWTH = 4.0

POWER_EDGES = (("rise_power", "rise", "cell_rise", "rise_transition"),
               ("fall_power", "fall", "cell_fall", "fall_transition"))


class EnergyError(RuntimeError):
    pass


@dataclass
class Point:
    cell: str
    pin: str
    output: str
    sense: str
    side: dict
    edge: str
    slew: float
    load: float
    energy: float
    delay: float
    transition: float

    @property
    def arc(self):
        side = ",".join(f"{pin}={value}" for pin, value in self.side.items())
        return f"{self.pin}->{self.output}" + (f"[{side}]" if side else "")

    @property
    def input_edge(self):
        if self.sense == "positive_unate":
            return self.edge
        return "fall" if self.edge == "rise" else "rise"


@dataclass
class Row:
    point: Point
    reference: float

    @property
    def error(self):
        if self.reference == 0.0:
            return float("inf")
        return 100.0 * (self.point.energy - self.reference) / abs(self.reference)

    @property
    def passed(self):
        return abs(self.error) <= BOUND_PCT


# ==============================================================================
# Library points
# ==============================================================================

def text_of(value):
    return str(value).strip().strip('"').strip()


def parse_when(text, source):
    side = {}
    for term in filter(None, (word.strip() for word in text.split("&"))):
        pin = term.lstrip("!").strip()
        if not pin.isidentifier():
            raise EnergyError(f"{source}: when \"{text}\" is not a product of pins")
        side[pin] = 0 if term.startswith("!") else 1
    return side


def table_value(group, kind, slew, load, source):
    """One entry of a table at grid indices, which must both be table points."""
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise EnergyError(f"{source}: {len(tables)} {kind} tables, not one")
    try:
        slews = np.ravel(tables[0].get_array("index_1")) * 1e-9
        loads = np.ravel(tables[0].get_array("index_2")) * 1e-12
        values = np.atleast_2d(tables[0].get_array("values"))
    except (AttributeError, TypeError, ValueError) as error:
        raise EnergyError(f"{source}: {kind} is not readable ({error})") from error
    if values.shape != (len(slews), len(loads)) or not np.all(np.isfinite(values)):
        raise EnergyError(f"{source}: {kind} values do not fill its {len(slews)} by {len(loads)} indices")
    row = np.flatnonzero(np.isclose(slews, slew, rtol=1e-5, atol=0.0))
    column = np.flatnonzero(np.isclose(loads, load, rtol=1e-5, atol=0.0))
    if len(row) != 1 or len(column) != 1:
        raise EnergyError(f"{source}: {kind} has no entry at {slew * 1e9:.6g} ns and {load * 1e12:.6g} pF")
    return float(values[row[0], column[0]])


def read_points(path, grids=read_grid):
    """Energy of both output edges of every timing group, at the middle slew and top load."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"missing library {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise EnergyError(f"{path} does not parse: {error}") from error

    points = []
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        try:
            grid = grids(name)
        except CharacteriseError as error:
            raise EnergyError(f"{path}: {name} has no committed grid ({error})") from error
        slew = float(grid.slews[len(grid.slews) // 2])
        load = float(grid.loads[-1])
        timings = 0
        for pin in cell.get_groups("pin"):
            output = text_of(pin.args[0])
            powers = {(text_of(group.get("related_pin", "")), text_of(group.get("when", ""))): group
                      for group in pin.get_groups("internal_power")}
            for timing in pin.get_groups("timing"):
                timings += 1
                related = text_of(timing.get("related_pin", ""))
                when = text_of(timing.get("when", ""))
                source = f"{path}: {name} {related}->{output}" + (f" when {when}" if when else "")
                sense = text_of(timing.get("timing_sense", ""))
                if sense not in ("positive_unate", "negative_unate"):
                    raise EnergyError(f"{source}: timing_sense \"{sense}\" is not unate")
                power = powers.get((related, when))
                if power is None:
                    raise EnergyError(f"{source}: no internal_power group")
                side = parse_when(when, source)
                for kind, edge, delay_kind, transition_kind in POWER_EDGES:
                    points.append(Point(
                        cell=name, pin=related, output=output, sense=sense, side=side, edge=edge,
                        slew=slew, load=load,
                        energy=table_value(power, kind, slew, load, source) * 1e-12,
                        delay=table_value(timing, delay_kind, slew, load, source) * 1e-9,
                        transition=table_value(timing, transition_kind, slew, load, source) * 1e-9,
                    ))
        if not timings:
            raise EnergyError(f"{path}: {name} has no timing group")
    if not points:
        raise EnergyError(f"{path} holds no cell")
    return points


# ==============================================================================
# ngspice
# ==============================================================================

def settled_index(wave, rail, vdd, start):
    """First sample from the input's last corner on from which the output stays within SETTLE of
    its rail and no node moves by more than that over QUIET, or None if the run ends first."""
    band = SETTLE * vdd
    outside = np.abs(np.asarray(wave["output"]) - rail) > band
    return rest_index(wave["time"], wave["nodes"], outside, band, QUIET, start)


def transient(cell, header, point, stop, folder):
    """Time, output voltage and total vdd supply current of one ngspice run."""
    vdd = header.vdd
    ramp = header.ramp_time(point.slew, point.input_edge)
    start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    try:
        inputs, _ = pin_directions(cell)
    except NetlistError as error:
        raise EnergyError(f"{point.cell}: pins not found ({error})") from error
    drives = {}
    for pin in inputs:
        if pin == point.pin:
            drives[pin] = (np.array([0.0, ramp]), np.array([start, end]))
        elif pin in point.side:
            drives[pin] = (np.array([0.0]), np.array([point.side[pin] * vdd]))
        else:
            raise EnergyError(f"{point.cell} {point.arc}: when leaves input {pin} open")
    load = [Element("c", point.output, GROUND, point.load)]
    outputs = [port for port in cell.signal_ports if port not in inputs]
    inner = [f"xdut.{node}" for node in cell.nodes if node not in cell.ports]
    run = run_stage(cell, netlist_path(cell.name), header, drives, load, stop, outputs + inner, folder)
    return {
        "time": run["time"], "output": run[point.output], "current": run["supply_current"],
        "nodes": np.stack([run[node] for node in outputs + inner], axis=-1),
    }


def reference_pair(cell, header, rise, fall, folder, run=transient):
    """ngspice energies of the output rise and fall of one arc, in that order."""
    vdd = header.vdd
    waves = {}
    for point in (rise, fall):
        ramp = header.ramp_time(point.slew, point.input_edge)
        stop = ramp + max(point.delay, 0.0) + STOP_TRANSITIONS * point.transition
        rail = vdd if point.edge == "rise" else 0.0
        for _ in range(STOP_ROUNDS):
            try:
                wave = run(cell, header, point, stop, Path(folder) / point.edge)
            except SpiceError as error:
                raise EnergyError(f"{point.cell} {point.arc} {point.edge}: ngspice failed, {error}") from error
            index = settled_index(wave, rail, vdd, int(np.searchsorted(wave["time"], ramp)))
            if index is not None:
                break
            stop *= STOP_GROWTH
        else:
            raise EnergyError(
                f"{point.cell} {point.arc} {point.edge}: output is {wave['output'][-1]:.6f} V at "
                f"{wave['time'][-1] * 1e9:.3g} ns, not settled within {SETTLE:g} of the rail with every "
                f"node at rest after {STOP_ROUNDS} runs")
        waves[point.edge] = (wave, index, ramp)

    # the end state of each edge is the start state of the other
    leakage = {edge: float(wave["current"][0]) for edge, (wave, _, _) in waves.items()}
    energies = []
    for point, other in ((rise, "fall"), (fall, "rise")):
        wave, index, ramp = waves[point.edge]
        times = wave["time"][:index + 1]
        current = wave["current"][:index + 1]
        charge = float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times)))
        switch = 0.5 * ramp
        leak = leakage[point.edge] * switch + leakage[other] * (times[-1] - switch)
        energy = vdd * (charge - leak)
        if point.edge == "rise":
            # the load's share of the charge still owed; the cell's own is below 0.03 fJ
            energy += vdd * point.load * (vdd - wave["output"][index])
            energy -= point.load * vdd * vdd
        energies.append(energy)
    return energies


# ==============================================================================
# Check
# ==============================================================================

def compare(rows, log=print):
    """Print one line a point and the worst; return the number outside the bound."""
    if not rows:
        raise EnergyError("no point to compare")
    log(f"{'cell':24s} {'arc':18s} {'edge':4s} {'slew ps':>8s} {'load fF':>8s} "
        f"{'navolt fJ':>10s} {'ngspice fJ':>10s} {'error %':>8s}")
    for row in rows:
        log(row_text(row))
    log("worst: " + row_text(worst_row(rows)))
    return sum(not row.passed for row in rows)


def worst_row(rows):
    return max(rows, key=lambda row: abs(row.error))


def row_text(row):
    point = row.point
    verdict = "" if row.passed else "  FAIL"
    return (f"{kit.short_name(point.cell):24s} {point.arc:18s} {point.edge:4s} {point.slew * 1e12:8.1f} "
            f"{point.load * 1e15:8.2f} {point.energy * 1e15:10.4f} {row.reference * 1e15:10.4f} "
            f"{row.error:8.2f}{verdict}")


def check_energy(paths, header, runs=RUNS, log=print, grids=read_grid):
    if not paths:
        raise EnergyError("no library given")
    rows = []
    for path in paths:
        points = read_points(path, grids)
        pairs = {}
        for point in points:
            pairs.setdefault((point.cell, point.arc), {})[point.edge] = point
        for (name, arc), edges in pairs.items():
            try:
                cell = read_cell(netlist_path(name), name)
            except (OSError, NetlistError) as error:
                raise EnergyError(f"{name}: extracted netlist not readable ({error})") from error
            folder = Path(runs) / kit.short_name(name) / re.sub(r"[^A-Za-z0-9]+", "_", arc).strip("_")
            energies = reference_pair(cell, header, edges["rise"], edges["fall"], folder)
            rows += [Row(edges["rise"], energies[0]), Row(edges["fall"], energies[1])]
    return compare(rows, log)
