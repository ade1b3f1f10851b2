# ------------------------------------------------------------------------------
# energy.py    internal energy of written libraries against ngspice
# ------------------------------------------------------------------------------

import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import NetlistError, pin_directions, read_cell
from ..spice import SpiceError, numbered_pool, worker_folder
from ..stage.reference import Member, MemberError, run_set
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
SET_SIZE = 16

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

@dataclass
class Case:
    """One output edge of a timing group as an ngspice member, with its settled wave."""
    point: Point
    ramp: float
    stop: float
    wave: dict = None
    index: int = None

    @property
    def name(self):
        return f"{self.point.arc} {self.point.edge}"


def case_of(point, header):
    ramp = header.ramp_time(point.slew, point.input_edge)
    stop = ramp + max(point.delay, 0.0) + STOP_TRANSITIONS * point.transition
    return Case(point, ramp, stop)


def settled_index(wave, rail, vdd, start):
    """First sample from the input's last corner on from which the output stays within SETTLE of
    its rail and no node moves by more than that over QUIET, or None if the run ends first."""
    band = SETTLE * vdd
    outside = np.abs(np.asarray(wave["output"]) - rail) > band
    return rest_index(wave["time"], wave["nodes"], outside, band, QUIET, start)


def probe_lists(cell):
    """Outputs, which carry the loads, and the inner nodes of a cell."""
    try:
        inputs, _ = pin_directions(cell)
    except NetlistError as error:
        raise EnergyError(f"{cell.name}: pins not found ({error})") from error
    outputs = [port for port in cell.signal_ports if port not in inputs]
    inner = [f"xdut.{node}" for node in cell.nodes if node not in cell.ports]
    return inputs, outputs, inner


def member_of(cell, header, case):
    point = case.point
    vdd = header.vdd
    start, end = (0.0, vdd) if point.input_edge == "rise" else (vdd, 0.0)
    inputs, _, _ = probe_lists(cell)
    drives = {}
    for pin in inputs:
        if pin == point.pin:
            drives[pin] = (np.array([0.0, case.ramp]), np.array([start, end]))
        elif pin in point.side:
            drives[pin] = (np.array([0.0]), np.array([point.side[pin] * vdd]))
        else:
            raise EnergyError(f"{point.cell} {point.arc}: when leaves input {pin} open")
    return Member(drives, {point.output: (point.load, ())}, case.stop)


# ==============================================================================
# Sessions
# ==============================================================================

WORKER = {}


def spice_set(job):
    """Waves of one set of cases of a cell, or why the session gave none.

    A failure comes back as text with the failing member, if there is one, because an
    exception that holds the member does not survive the pool.
    """
    name, members, label = job
    cell = WORKER["cells"][name]
    _, outputs, inner = probe_lists(cell)
    try:
        runs = run_set(cell, netlist_path(name), WORKER["header"], [member for _, member in members],
                       outputs, worker_folder(), nodes=inner, supply=True, name=label)
    except MemberError as error:
        return None, str(error), error.member
    except SpiceError as error:
        return None, str(error), None
    waves = []
    for (output, _), run in zip(members, runs):
        waves.append({
            "time": run["time"], "output": run[output], "current": run["supply_current"],
            "nodes": np.stack([run[node] for node in outputs + inner], axis=-1),
        })
    return waves, "", None


def set_jobs(cases, cells, header, round_number):
    """Sets of at most SET_SIZE cases of one cell, split evenly, largest first."""
    by_cell = {}
    for case in cases:
        by_cell.setdefault(case.point.cell, []).append(case)
    jobs = []
    for name, group in by_cell.items():
        count = -(-len(group) // SET_SIZE)
        bounds = [len(group) * number // count for number in range(count + 1)]
        for number in range(count):
            chunk = group[bounds[number]:bounds[number + 1]]
            members = [(case.point.output, member_of(cells[name], header, case)) for case in chunk]
            label = f"{kit.short_name(name)}_round{round_number + 1}_set{number:02d}"
            jobs.append((chunk, (name, members, label)))
    return sorted(jobs, key=lambda job: -len(job[0]))


def take_waves(chunk, outcome, vdd):
    waves, failure, member = outcome
    if failure:
        failed = chunk if member is None else [chunk[member]]
        names = ", ".join(case.name for case in failed)
        raise EnergyError(f"{chunk[0].point.cell} {names}: ngspice failed, {failure}")
    if len(waves) != len(chunk):
        raise EnergyError(f"{chunk[0].point.cell}: {len(waves)} waves for a set of {len(chunk)}")
    for case, wave in zip(chunk, waves):
        rail = vdd if case.point.edge == "rise" else 0.0
        case.wave = wave
        case.index = settled_index(wave, rail, vdd, int(np.searchsorted(wave["time"], case.ramp)))


def unsettled_text(case):
    wave = case.wave
    return (f"{case.point.cell} {case.name}: output is {wave['output'][-1]:.6f} V at "
            f"{wave['time'][-1] * 1e9:.3g} ns, not settled within {SETTLE:g} of the rail with every "
            f"node at rest after {STOP_ROUNDS} runs")


def reference_runs(cases, cells, header, runs=RUNS, workers=None, log=print):
    """Run every case in sets until each has settled; return the number of sessions."""
    jobs = set_jobs(cases, cells, header, 0)
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs)))
    WORKER.update(header=header, cells=cells)
    started = time.perf_counter()
    sessions = 0
    pending = list(cases)
    with numbered_pool(workers, runs) as session_map:
        for round_number in range(STOP_ROUNDS):
            if round_number:
                jobs = set_jobs(pending, cells, header, round_number)
            try:
                outcomes = session_map(spice_set, [job for _, job in jobs])
            except SpiceError as error:
                raise EnergyError(str(error)) from error
            for (chunk, _), outcome in zip(jobs, outcomes):
                take_waves(chunk, outcome, header.vdd)
            sessions += len(jobs)

            # only the unsettled cases run again, as new sets with a longer stop
            pending = [case for case in pending if case.index is None]
            if not pending:
                break
            for case in pending:
                case.stop *= STOP_GROWTH
    if pending:
        raise EnergyError("\n".join(unsettled_text(case) for case in pending))
    log(f"check-energy: {len(cases)} cases on {workers} workers, ngspice {time.perf_counter() - started:.0f} s "
        f"in {sessions} sessions")
    return sessions


def pair_energies(header, rise, fall):
    """ngspice energies of the output rise and fall of one arc, in that order, from their
    settled cases."""
    vdd = header.vdd

    # the end state of each edge is the start state of the other
    leakage = {case.point.edge: float(case.wave["current"][0]) for case in (rise, fall)}
    energies = []
    for case, other in ((rise, "fall"), (fall, "rise")):
        point, wave, index, ramp = case.point, case.wave, case.index, case.ramp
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


def check_energy(paths, header, runs=RUNS, log=print, grids=read_grid, workers=None):
    if not paths:
        raise EnergyError("no library given")
    if workers is not None and workers < 1:
        raise EnergyError(f"{workers} workers, at least one is needed")

    # both edges of every timing group, one pair a library and arc
    pairs = {}
    cells = {}
    for number, path in enumerate(paths):
        for point in read_points(path, grids):
            if point.cell not in cells:
                try:
                    cells[point.cell] = read_cell(netlist_path(point.cell), point.cell)
                except (OSError, NetlistError) as error:
                    raise EnergyError(f"{point.cell}: extracted netlist not readable ({error})") from error
            pairs.setdefault((number, point.cell, point.arc), {})[point.edge] = case_of(point, header)

    cases = [case for edges in pairs.values() for case in (edges["rise"], edges["fall"])]
    reference_runs(cases, cells, header, runs, workers, log)
    rows = []
    for edges in pairs.values():
        energies = pair_energies(header, edges["rise"], edges["fall"])
        rows += [Row(edges["rise"].point, energies[0]), Row(edges["fall"].point, energies[1])]
    return compare(rows, log)
