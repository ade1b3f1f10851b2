# ------------------------------------------------------------------------------
# bench.py    stage bench, navolt against ngspice
# ------------------------------------------------------------------------------

import os
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..devices.netlist import pin_directions, read_cell
from ..kit import EDGES
from ..pending import gate_arcs
from ..spice import SpiceError, worker_pool
from . import measure
from .network import Pwl, Stage, StageError, bank_of, ladder_load
from .reference import Member, run_set
from .solver import Options, Watch, solve

BOUND_PCT = 5.0
BOUND_PS = 2.0
MARKS = ("delay", "slew_first", "slew_second")

# ngspice runs past navolt's end by this share, and at least by the margin
STOP_SHARE = 1.3
STOP_MARGIN = 100e-12

# histogram bins in shares of the bound
BINS = np.array([-1.0, -0.75, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 0.75, 1.0])
BAR = 40


class CaseError(ValueError):
    pass


def bound_of(reference):
    """5 % of a reference time or 2 ps, whichever is larger, in seconds."""
    return max(BOUND_PCT / 100.0 * abs(reference), BOUND_PS * 1e-12)


class Graded:
    """A figure's error as a share of its bound; a subclass gives error and bound."""

    @property
    def share(self):
        return self.error / self.bound

    @property
    def passed(self):
        return abs(self.share) <= 1.0


# ==============================================================================
# Cases
# ==============================================================================

@dataclass
class Load:
    """Capacitance at the pin and a ladder of (resistance, capacitance) segments beyond it.
    A pi load is a ladder of one segment, a lumped load one of none."""
    pin: str
    near: float
    segments: tuple = ()

    @property
    def total(self):
        return self.near + sum(capacitance for _, capacitance in self.segments)

    def elements(self):
        return ladder_load(self.pin, self.near, self.segments)


@dataclass
class Case:
    name: str
    cell: str
    arc: str
    kind: str
    pin: str
    edge: str
    times: np.ndarray
    volts: np.ndarray
    hold: dict
    outputs: dict
    loads: list = field(default_factory=list)
    peak: str = ""

    def drives(self):
        drives = {self.pin: (self.times, self.volts)}
        for pin, value in self.hold.items():
            drives[pin] = (np.array([self.times[0]]), np.array([value]))
        return drives


CASE_KEYS = {"name", "arc", "kind", "pin", "edge", "times", "volts", "hold", "outputs", "loads", "peak"}
LOAD_KEYS = {"pin", "near", "resistance", "far", "ladder"}


def number_list(value, key, where):
    if not isinstance(value, list) or not value or not all(isinstance(v, (int, float)) for v in value):
        raise CaseError(f"{where}: {key} must be a list of numbers")
    array = np.array(value, dtype=float)
    if not np.all(np.isfinite(array)):
        raise CaseError(f"{where}: {key} holds a value that is not a number")
    return array


def read_load(load, edges, where):
    """A lumped load, a pi (resistance and far) or a ladder of [resistance, capacitance] pairs."""
    if not isinstance(load, dict) or set(load) - LOAD_KEYS or not {"pin", "near"} <= set(load):
        raise CaseError(f"{where}: a load needs pin and near, and may hold resistance and far or a ladder")
    if load["pin"] not in edges:
        raise CaseError(f"{where}: load on {load['pin']}, which is not an output of the case")
    if "ladder" in load and ({"resistance", "far"} & set(load)):
        raise CaseError(f"{where}: a load is a pi or a ladder, not both")
    if {"resistance", "far"} & set(load) and not {"resistance", "far"} <= set(load):
        raise CaseError(f"{where}: a pi load needs both its resistance and its far capacitance")
    segments = [[load["resistance"], load["far"]]] if "far" in load else load.get("ladder", [])
    if not isinstance(segments, list) or not all(isinstance(pair, list) and len(pair) == 2 for pair in segments):
        raise CaseError(f"{where}: a ladder is a list of [resistance, capacitance] pairs")

    def value(number, least):
        if not isinstance(number, (int, float)) or not np.isfinite(number) or number < least:
            raise CaseError(f"{where}: load value {number!r} is not a number of {least:g} or more")
        return float(number)

    for resistance, capacitance in segments:
        if value(resistance, 0.0) <= 0.0:
            raise CaseError(f"{where}: a load resistance must be positive")
        value(capacitance, 0.0)
    return Load(load["pin"], value(load["near"], 0.0),
                tuple((float(resistance), float(capacitance)) for resistance, capacitance in segments))


def read_case(entry, cell, vdd, where):
    if not isinstance(entry, dict):
        raise CaseError(f"{where}: a case must be a table")
    missing = CASE_KEYS - {"loads", "peak"} - set(entry)
    unknown = set(entry) - CASE_KEYS
    if missing or unknown:
        raise CaseError(f"{where}: missing keys {sorted(missing)}, unknown keys {sorted(unknown)}")
    for key in ("name", "arc", "kind", "pin", "edge"):
        if not isinstance(entry[key], str) or not entry[key]:
            raise CaseError(f"{where}: {key} must be a word")
    where = f"{where} ({entry['name']})"
    if entry["edge"] not in EDGES:
        raise CaseError(f"{where}: edge {entry['edge']!r} is not rise or fall")
    times = number_list(entry["times"], "times", where)
    volts = number_list(entry["volts"], "volts", where)
    if len(times) != len(volts) or len(times) < 2 or np.any(np.diff(times) <= 0.0):
        raise CaseError(f"{where}: times must increase and match volts")
    if np.any(volts < 0.0) or np.any(volts > vdd):
        raise CaseError(f"{where}: an input voltage lies outside 0 to {vdd:g} V")
    start, end = (0.0, vdd) if entry["edge"] == "rise" else (vdd, 0.0)
    if volts[0] != start or volts[-1] != end:
        raise CaseError(f"{where}: a {entry['edge']} input must run from {start:g} V to {end:g} V")

    # a side input between the rails leaves the output off its rail, where no solve ends
    hold = entry["hold"]
    if not isinstance(hold, dict) or not all(isinstance(v, (int, float)) and v in (0.0, vdd)
                                             for v in hold.values()):
        raise CaseError(f"{where}: hold must map pins to 0 or {vdd:g} V")
    outputs = entry["outputs"]
    if not isinstance(outputs, dict) or not outputs:
        raise CaseError(f"{where}: outputs must name at least one output")
    edges = {}
    for pin, edge in outputs.items():
        if edge not in ("rise", "fall", "hold"):
            raise CaseError(f"{where}: output {pin} edge {edge!r} is not rise, fall or hold")
        edges[pin] = None if edge == "hold" else edge
    if not any(edges.values()):
        raise CaseError(f"{where}: no output switches")

    loads = []
    if not isinstance(entry.get("loads", []), list):
        raise CaseError(f"{where}: loads must be a list of tables")
    pins_loaded = [load.get("pin") for load in entry.get("loads", []) if isinstance(load, dict)]
    if len(set(pins_loaded)) != len(pins_loaded):
        raise CaseError(f"{where}: an output carries more than one load")
    for load in entry.get("loads", []):
        loads.append(read_load(load, edges, where))

    pins = {entry["pin"], *hold, *edges}
    signal = set(cell.signal_ports)
    if pins - signal or signal - pins or entry["pin"] in hold or set(hold) & set(edges):
        raise CaseError(f"{where}: pins {sorted(pins)} do not match the ports {sorted(signal)} of {cell.name}")

    # a linear cell has no devices and so no pin directions
    if cell.devices:
        inputs, outputs = pin_directions(cell)
        if {entry["pin"], *hold} - set(inputs) or set(edges) - set(outputs):
            raise CaseError(f"{where}: drives {sorted({entry['pin'], *hold})} and watches {sorted(edges)}, "
                            f"but the inputs of {cell.name} are {inputs} and its outputs {outputs}")

    label = re.fullmatch(r"(\w+)->(\w+)(?:\[((?:\w+=[01],)*\w+=[01])\])?", entry["arc"])
    side = {pin: str(round(value / vdd)) for pin, value in hold.items()}
    named = dict(item.split("=") for item in label.group(3).split(",")) if label and label.group(3) else {}
    if not label or label.group(1) != entry["pin"] or edges.get(label.group(2)) is None or named != side:
        raise CaseError(f"{where}: arc {entry['arc']} does not name the switching pin, a switching "
                        f"output and the held inputs of the case")

    peak = entry.get("peak", "")
    if "peak" in entry and (not isinstance(peak, str) or peak not in cell.nodes or peak in cell.ports):
        raise CaseError(f"{where}: peak {peak!r} is not an inner node of {cell.name}")

    level = 0.5 * vdd
    if len(measure.crossings(times, volts, level)) != 1:
        raise CaseError(f"{where}: the input crosses {level:g} V more than once")
    return Case(entry["name"], cell.name, entry["arc"], entry["kind"], entry["pin"],
                entry["edge"], times, volts, {p: float(v) for p, v in hold.items()}, edges, loads, peak)


def read_cases(path, vdd, netlists):
    """Every case of one file; netlists maps a cell name to its extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise CaseError(f"missing case file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path}: {error}") from error
    if set(data) - {"cell", "case"} or not isinstance(data.get("cell"), str):
        raise CaseError(f"{path}: a case file holds one cell name and its cases")
    cases = data.get("case")
    if not isinstance(cases, list) or not cases:
        raise CaseError(f"{path}: no cases")
    netlist = netlists(data["cell"])
    cell = read_cell(netlist, data["cell"])
    read = [read_case(entry, cell, vdd, f"{path} case {number + 1}") for number, entry in enumerate(cases)]
    names = [case.name for case in read]
    if len(set(names)) != len(names):
        raise CaseError(f"{path}: case names repeat")
    return cell, netlist, read


# ==============================================================================
# Figures
# ==============================================================================

@dataclass
class Figure(Graded):
    """One crossing or slew of one output: navolt against ngspice, in seconds."""
    case: str
    cell: str
    arc: str
    kind: str
    output: str
    edge: str
    mark: str
    navolt: float
    ngspice: float

    @property
    def error(self):
        return self.navolt - self.ngspice

    @property
    def bound(self):
        return bound_of(self.ngspice)


@dataclass
class Peak(Figure):
    """The voltage farthest past a rail of one inner node, navolt against ngspice, in volts.
    The bound is 5 % of ngspice's excursion past that rail."""
    node: str = ""
    rail: float = 0.0

    @property
    def bound(self):
        return BOUND_PCT / 100.0 * abs(self.ngspice - self.rail)


def extreme(values, vdd):
    """Voltage farthest past a rail and that rail; None where the node stays between them."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("a peak wave is empty or not a number")
    above, below = float(values.max()) - vdd, -float(values.min())
    if max(above, below) <= 0.0:
        return None
    return (float(values.max()), vdd) if above >= below else (float(values.min()), 0.0)


def peak_of(case, navolt_values, spice_values, vdd):
    """Both sides' peaks of the case's inner node; they must pass the same rail."""
    theirs = extreme(spice_values, vdd)
    if theirs is None:
        raise measure.MeasureError(f"ngspice {case.peak} stays between the rails")
    ours = extreme(navolt_values, vdd)
    if ours is None or ours[1] != theirs[1]:
        raise measure.MeasureError(f"navolt {case.peak} does not pass the rail at {theirs[1]:g} V")
    return Peak(case.name, case.cell, case.arc, case.kind, case.peak, "peak", "peak", ours[0], theirs[0],
                node=case.peak, rail=theirs[1])


@dataclass
class Outcome:
    case: Case
    figures: list = field(default_factory=list)
    failure: str = ""
    static_peaks: dict = field(default_factory=dict)
    peak: Peak = None

    @property
    def passed(self):
        return (not self.failure and all(figure.passed for figure in self.figures)
                and (self.peak is None or self.peak.passed))


def input_reference(case, header, vdd):
    """Delay-threshold crossing of the switching input, from its PWL corners."""
    level = header.delay_level("input", case.edge) * vdd
    return measure.crossing(case.times, case.volts, level, case.edge)


def output_marks(times, values, header, edge, vdd):
    marks = measure.edge_times(times, values, header, edge, "output", vdd)
    marks["slew"] = (marks["slew_second"] - marks["slew_first"]) / header.slew_derate_from_library
    return marks


def single_edge(times, values, header, edge, vdd, name):
    """An output edge must cross each of its levels once, in order, with a positive slew."""
    levels = [header.delay_level("output", edge), *header.slew_levels(edge)]
    for level in levels:
        found = measure.crossings(times, values, level * vdd)
        if len(found) != 1 or found[0][1] != edge:
            raise measure.MeasureError(f"{name} crosses {level * vdd:.3g} V {len(found)} times, not once "
                                       f"on its {edge}")
    marks = output_marks(times, values, header, edge, vdd)
    if not marks["slew_first"] <= marks["delay"] <= marks["slew_second"] or marks["slew"] <= 0.0:
        raise measure.MeasureError(f"{name} crosses its {edge} levels out of order")


def figures_of(case, reference, navolt_waves, spice_waves, header, vdd):
    """Crossings as intervals from the input's delay-threshold crossing, and the slew."""
    found = []
    for output, edge in case.outputs.items():
        if edge is None:
            continue
        ours = output_marks(*navolt_waves[output], header, edge, vdd)
        theirs = output_marks(*spice_waves[output], header, edge, vdd)
        for mark in MARKS + ("slew",):
            offset = 0.0 if mark == "slew" else reference
            found.append(Figure(case.name, case.cell, case.arc, case.kind, output, edge, mark,
                                ours[mark] - offset, theirs[mark] - offset))
    return found


def worst(figures):
    """Figure with the largest share of its bound; None for none."""
    if not figures:
        return None
    return max(figures, key=lambda figure: abs(figure.share))


# ==============================================================================
# Runs
# ==============================================================================

WORKER = {}

# cases of one ngspice session, which loads the model library once
SET_SIZE = 16


def solve_case(case, cell, models, vdd, options, folded):
    drives = {pin: Pwl(times, values[None]) for pin, (times, values) in case.drives().items()}
    load = [element for item in case.loads for element in item.elements()]
    stage = Stage(cell, models, vdd, drives, load, folded=folded)
    watch = Watch(edges={output: [edge] for output, edge in case.outputs.items()})
    return solve(stage, watch, options)


@dataclass
class Solved:
    """navolt's side of one case: output waveforms, or why there are none."""
    waves: dict = field(default_factory=dict)
    stop: float = 0.0
    seconds: float = 0.0
    static_peaks: dict = field(default_factory=dict)
    failure: str = ""


def navolt_case(case):
    cell, _ = WORKER["cells"][case.cell]
    solved = Solved()
    started = time.perf_counter()
    try:
        result = solve_case(case, cell, WORKER["models"], WORKER["header"].vdd, WORKER["options"],
                            WORKER["folded"])
    except StageError as error:
        solved.failure = f"navolt: {error}"
        return solved
    solved.seconds = time.perf_counter() - started
    times = result.member_times(0)
    solved.stop = max(STOP_SHARE * times[-1], times[-1] + STOP_MARGIN)
    solved.waves = {output: result.wave(output, 0) for output in case.outputs}
    if case.peak:
        solved.waves[case.peak] = result.wave(case.peak, 0)
    solved.static_peaks = {pin: float(peak[0]) for pin, peak in result.static_peaks.items()}
    return solved


def member_of(case, stop):
    return Member(case.drives(), {item.pin: (item.near, item.segments) for item in case.loads},
                  stop)


def spice_set(job):
    """ngspice waveforms of a set of cases of one cell, or the failure of the whole set."""
    cases, stops, folder = job
    cell, netlist = WORKER["cells"][cases[0].cell]
    outputs = list(dict.fromkeys(pin for case in cases for pin in case.outputs))
    inner = list(dict.fromkeys(f"xdut.{case.peak}" for case in cases if case.peak))
    members = [member_of(case, stop) for case, stop in zip(cases, stops)]
    started = time.perf_counter()
    try:
        waves = run_set(cell, netlist, WORKER["header"], members, outputs + inner, folder)
    except SpiceError as error:
        return f"ngspice: {error}", 0.0
    return waves, time.perf_counter() - started


def compare_case(case, solved, spice, header):
    """Figures of one case from both sides' waveforms."""
    vdd = header.vdd
    outcome = Outcome(case, static_peaks=solved.static_peaks)
    if solved.failure:
        outcome.failure = solved.failure
        return outcome
    if isinstance(spice, str):
        outcome.failure = spice
        return outcome
    spice_waves = {output: (spice["time"], spice[output]) for output in case.outputs}
    for output, edge in case.outputs.items():
        if edge is not None:
            continue
        times, values = spice_waves[output]
        middle = header.delay_level("output", "rise") * vdd
        if np.any(values > middle) and np.any(values < middle):
            outcome.failure = f"ngspice: static output {output} crosses {middle:.3g} V"
            return outcome
    try:
        for output, edge in case.outputs.items():
            if edge is None:
                continue
            for side, waves in (("navolt", solved.waves), ("ngspice", spice_waves)):
                single_edge(*waves[output], header, edge, vdd, f"{side} {output}")
        reference = input_reference(case, header, vdd)
        outcome.figures = figures_of(case, reference, solved.waves, spice_waves, header, vdd)
        if case.peak:
            outcome.peak = peak_of(case, solved.waves[case.peak][1], spice[f"xdut.{case.peak}"], vdd)
    except measure.MeasureError as error:
        outcome.failure = f"crossing: {error}"
    return outcome


def pool_map(function, jobs, workers):
    with worker_pool(workers) as mapped:
        return mapped(function, jobs)


def run_cases(groups, models, header, options, folded, runs, workers=None, log=print):
    """Outcomes of every case; groups is a list of (cell, netlist, cases)."""
    WORKER.update(models=models, header=header, options=options, folded=folded,
                  cells={cell.name: (cell, netlist) for cell, netlist, _ in groups})
    workers = workers or len(os.sched_getaffinity(0))
    cases = [case for _, _, group in groups for case in group]
    # The bank is stacked here, before the workers fork, so that they share its pages. With
    # each worker stacking its own, the bench on eight workers peaked at 10.4 GB (2.1 GB so),
    # and beside the other steps of make -j8 test it ran a 24 GB machine out of memory.
    if any(cell.devices for cell, _, _ in groups):
        bank_of(models)

    started = time.perf_counter()
    solved = pool_map(navolt_case, cases, workers)
    position = {id(case): number for number, case in enumerate(cases)}
    navolt_wall = time.perf_counter() - started

    # ngspice runs each set as long as navolt's longest member, or a nanosecond where navolt failed
    jobs = []
    for number, (cell, _, group) in enumerate(groups):
        for first in range(0, len(group), SET_SIZE):
            chunk = group[first:first + SET_SIZE]
            stops = [solved[position[id(case)]].stop or case.times[-1] + 1e-9 for case in chunk]
            name = re.sub(r"[^A-Za-z0-9_.-]", "_", f"{number:02d}_{cell.name}_{first // SET_SIZE:02d}")
            jobs.append((chunk, stops, Path(runs) / name))
    started = time.perf_counter()
    sets = pool_map(spice_set, jobs, workers)
    spice_wall = time.perf_counter() - started

    outcomes = []
    for (chunk, _, _), (waves, _) in zip(jobs, sets):
        for number, case in enumerate(chunk):
            spice = waves if isinstance(waves, str) else waves[number]
            outcomes.append(compare_case(case, solved[position[id(case)]], spice, header))
    navolt_cpu = sum(item.seconds for item in solved)
    spice_cpu = sum(seconds for _, seconds in sets)
    log(f"stage-bench: {len(cases)} cases on {workers} workers, navolt {navolt_wall:.0f} s "
        f"({navolt_cpu:.0f} s of solves), ngspice {spice_wall:.0f} s in {len(jobs)} sessions "
        f"({spice_cpu:.0f} s)")
    return outcomes


# ==============================================================================
# Report
# ==============================================================================

def listed_arcs(rows):
    """(cell, arc) pairs of the arc rows of signoff/pending whose reason is a miss of this bench."""
    return gate_arcs(rows, "stage-bench")


def histogram_lines(shares):
    """Counts of signed shares of the bound in fixed bins, as text bars."""
    shares = np.asarray(shares, dtype=float)
    edges = np.concatenate([[-np.inf], BINS, [np.inf]])
    counts, _ = np.histogram(shares, bins=edges)
    largest = max(int(counts.max()), 1)
    lines = []
    for number, count in enumerate(counts):
        low, high = edges[number], edges[number + 1]
        label = (f"below {low if np.isfinite(low) else high:+.2f}" if not np.isfinite(low)
                 else f"above {low:+.2f}" if not np.isfinite(high) else f"{low:+.2f} to {high:+.2f}")
        bar = "#" * int(np.ceil(BAR * count / largest)) if count else ""
        lines.append(f"    {label:>16s} {count:5d} {bar}")
    return lines


def figure_text(figure):
    percent = 100.0 * figure.error / abs(figure.ngspice) if figure.ngspice else float("inf")
    return (f"{figure.case} ({figure.kind}) {figure.output} {figure.edge} {figure.mark}: "
            f"navolt {figure.navolt * 1e12:.2f} ps, ngspice {figure.ngspice * 1e12:.2f} ps, "
            f"{figure.error * 1e12:+.2f} ps ({percent:+.2f} %), {figure.share:+.2f} of the bound")


def peak_text(peak):
    verdict = "" if peak.passed else ", MISS"
    return (f"peak {peak.case} {peak.node}: navolt {peak.navolt:.4f} V, ngspice {peak.ngspice:.4f} V, "
            f"{peak.error * 1e3:+.1f} mV, {peak.share:+.2f} of {BOUND_PCT:g} % of its "
            f"{abs(peak.ngspice - peak.rail) * 1e3:.0f} mV past the rail{verdict}")


@dataclass
class ArcSummary:
    cell: str
    arc: str
    cases: int
    failures: list
    figures: list
    listed: bool
    peak: float = 0.0
    inner: list = field(default_factory=list)

    @property
    def worst(self):
        return worst(self.figures)

    @property
    def passed(self):
        return (not self.failures and all(figure.passed for figure in self.figures)
                and all(item.passed for item in self.inner))


def summarise(outcomes, listed=frozenset()):
    """Per arc, its cases, failures and figures; listed holds the (cell, arc) pairs that
    signoff/pending leaves out of the library for a miss of this bench."""
    arcs = {}
    for outcome in outcomes:
        key = (outcome.case.cell, outcome.case.arc)
        summary = arcs.setdefault(key, ArcSummary(key[0], key[1], 0, [], [], key in listed))
        summary.cases += 1
        summary.figures += outcome.figures
        summary.peak = max([summary.peak, *outcome.static_peaks.values()])
        if outcome.peak is not None:
            summary.inner.append(outcome.peak)
        if outcome.failure:
            summary.failures.append(f"{outcome.case.name} ({outcome.case.kind}): {outcome.failure}")
    return list(arcs.values())


def report(summaries, log=print):
    """Print histograms and worst cases; return the lines of the verdict that fail."""
    failing = []
    for summary in summaries:
        state = "pass" if summary.passed else "MISS"
        tag = " (listed in signoff/pending)" if summary.listed else ""
        held = f", held outputs within {summary.peak * 1e3:.1f} mV of their rails" if summary.peak else ""
        log(f"{summary.cell} {summary.arc}: {summary.cases} cases, {len(summary.figures)} figures, "
            f"{state}{tag}{held}")
        if summary.figures:
            log(f"  error as a share of the bound ({BOUND_PCT:g} % or {BOUND_PS:g} ps)")
            for line in histogram_lines([figure.share for figure in summary.figures]):
                log(line)
            log(f"  worst {figure_text(summary.worst)}")
        for item in summary.inner:
            log(f"  {peak_text(item)}")
        for failure in summary.failures:
            log(f"  failed {failure}")
        if summary.listed and summary.passed:
            failing.append(f"{summary.cell} {summary.arc} passes but stands in signoff/pending (stale row)")
        elif not summary.listed and not summary.passed:
            missed = [peak_text(item) for item in summary.inner if not item.passed]
            reason = (summary.failures[0] if summary.failures else missed[0] if missed
                      else figure_text(summary.worst))
            failing.append(f"{summary.cell} {summary.arc}: {reason}")
    return failing
