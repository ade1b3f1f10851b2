# ------------------------------------------------------------------------------
# playback.py    ECSM waveforms played back into receivers in ngspice
# ------------------------------------------------------------------------------

import json
import os
import re
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import SUPPLY_PORTS, NetlistError, pin_directions, read_cell
from ..pending import gate_arcs
from ..spice import SpiceError, numbered_pool, read_raw, run_deck, worker_folder
from ..stage import measure
from ..stage.bench import BOUND_PCT, BOUND_PS, Graded, bound_of, histogram_lines, worst
from ..stage.reference import OPTIONS, probe_waves, pwl_text, tran_line
from .ecsm import LEVELS, EcsmError, Waveform, ordered_levels, read_waveforms
from .logic import Arc

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "playback_tran.sp"
RECEIVERS = ROOT / "cells" / "receivers.toml"
LIBRARIES = ROOT / "build" / "lib" / "full" / "tt"
EXTRACTED = ROOT / "build" / "extracted"
REPORT = ROOT / "build" / "playback" / "report.json"

KINDS = ("downstream delay", "receiver slew", "driver delay", "driver slew")

# cases of one ngspice session, which loads the model library once
SET_SIZE = 16

# Time before the earliest corner of a member, and the run past its last expected edge.
# The maximum step is kept off the 10 fs lattice of the PWL corners, which carry the six
# digits of the Liberty times. With 1 ps a step can land a few 1e-21 s short of a corner,
# and ngspice stops with "Timestep too small" (fa_1 CIN->SUM[A=1,B=1] rise at 1.5 ns into
# 140.9 fF).
LEAD        = 20e-12
STOP_MARGIN = 100e-12
STOP_SHARE  = 0.25
MAX_STEP    = 0.9961827e-12

# Liberty writes level voltages with six digits
LEVEL_TOLERANCE = 1e-4

# study case, and the level set that stopped at 5 % and 95 %
STUDY_CELL = "buf_8"
STUDY_EDGE = "rise"
OLD_LEVELS = (0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95)


class PlaybackError(ValueError):
    pass


# ==============================================================================
# Timing groups
# ==============================================================================

@dataclass
class Group:
    """One timing group of a written library: its arc and its table indices (s, F)."""
    cell: str
    arc: Arc
    slews: np.ndarray
    loads: np.ndarray


HEAD = re.compile(r"\b(cell|pin|timing)\s*\(\s*\"?([^\"\)]*)\"?\s*\)\s*\{")


def parse_when(text, where):
    side = {}
    for term in filter(None, (word.strip() for word in text.split("&"))):
        pin = term[1:] if term.startswith("!") else term
        if not re.fullmatch(r"[A-Za-z_]\w*", pin) or pin in side:
            raise PlaybackError(f"{where}: when \"{text}\" is not a product of distinct pins")
        side[pin] = 0 if term.startswith("!") else 1
    return side


def index_values(text, name, scale, where):
    match = re.search(rf"\b{name}\s*\(\s*\"([^\"]*)\"\s*\)", text)
    if match is None:
        raise PlaybackError(f"{where}: no {name} in its first table")
    try:
        values = np.array([float(word) for word in match.group(1).replace(",", " ").split()]) * scale
    except ValueError as error:
        raise PlaybackError(f"{where}: {name} is not a list of numbers") from error
    if len(values) < 2 or np.any(np.diff(values) <= 0.0):
        raise PlaybackError(f"{where}: {name} does not increase")
    return values


def timing_groups(path):
    """Every timing group of a navolt library, in file order."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"missing library {path}")
    text = path.read_text()
    groups = []
    cell = output = None
    for match in HEAD.finditer(text):
        kind, name = match.groups()
        if kind == "cell":
            cell = name
            continue
        if kind == "pin":
            output = name
            continue
        where = f"{path}: {cell} {output} timing group at line {text.count(chr(10), 0, match.start()) + 1}"
        head = text[match.end():text.find("{", match.end())]
        related = re.search(r"\brelated_pin\s*:\s*\"([^\"]*)\"", head)
        sense = re.search(r"\btiming_sense\s*:\s*(\w+)", head)
        when = re.search(r"\bwhen\s*:\s*\"([^\"]*)\"", head)
        if cell is None or related is None or sense is None:
            raise PlaybackError(f"{where}: no cell, related_pin or timing_sense")
        if sense.group(1) not in ("positive_unate", "negative_unate"):
            raise PlaybackError(f"{where}: timing_sense {sense.group(1)} is not unate")
        side = parse_when(when.group(1) if when else "", where)
        arc = Arc(related.group(1), output, tuple(sorted(side.items())), sense.group(1))
        if arc.when != (when.group(1) if when else ""):
            raise PlaybackError(f"{where}: when \"{when.group(1)}\" is not in pin order")
        table = text[match.end():text.find("}", text.find("{", match.end()) + 1)]
        groups.append(Group(cell, arc, index_values(table, "index_1", 1e-9, where),
                            index_values(table, "index_2", 1e-12, where)))
    if not groups:
        raise PlaybackError(f"{path} holds no timing group")
    return groups


def input_edge(arc, output_edge):
    """Input edge that gives this output edge."""
    if arc.sense == "positive_unate":
        return output_edge
    return "fall" if output_edge == "rise" else "rise"


# ==============================================================================
# Receivers
# ==============================================================================

@dataclass
class Receiver:
    """Receiving cell, its sensitised arc and output load, with the time from its input's delay
    threshold to its output's last level at every grid point of both output edges (s)."""
    cell: str
    arc: Arc
    load: float
    slews: np.ndarray
    loads: np.ndarray
    last: dict

    def settle_time(self, edge, slew):
        """Latest time to the last level over the grid slews up to the first at or above slew, at
        the first grid load at or above the receiver's own. edge is the receiver's output edge."""
        row = min(int(np.searchsorted(self.slews, slew)), len(self.slews) - 1)
        column = min(int(np.searchsorted(self.loads, self.load)), len(self.loads) - 1)
        return float(np.max(self.last[edge][:row + 1, column]))


def read_receivers(cells, libraries=LIBRARIES, path=RECEIVERS):
    """Receiver of every driving cell; each must be one of the receiver's own timing groups."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"missing receiver list {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PlaybackError(f"{path}: {error}") from error
    missing = [cell for cell in cells if kit.short_name(cell) not in data]
    if missing:
        raise PlaybackError(f"{path} gives no receiver for {', '.join(missing)}")
    receivers = {}
    for cell in cells:
        entry = data[kit.short_name(cell)]
        where = f"{path} [{kit.short_name(cell)}]"
        if not isinstance(entry, dict) or set(entry) != {"cell", "pin", "side", "load"}:
            raise PlaybackError(f"{where}: a receiver holds cell, pin, side and load")
        side = entry["side"]
        if (not isinstance(side, dict) or not all(value in (0, 1) and not isinstance(value, bool)
                                                  for value in side.values())):
            raise PlaybackError(f"{where}: side must map pins to 0 or 1")
        load = entry["load"]
        if not isinstance(load, (int, float)) or isinstance(load, bool) or not 0.0 < load < 1e4:
            raise PlaybackError(f"{where}: load must be a capacitance in fF")
        name = kit.full_name(str(entry["cell"]))
        library = Path(libraries) / f"{kit.short_name(name)}.lib"
        found = [group for group in timing_groups(library)
                 if group.arc.pin == entry["pin"] and group.arc.side_values == side]
        if len(found) != 1:
            raise PlaybackError(f"{where}: {entry['pin']} with {side} is not one sensitised arc of "
                                f"{kit.short_name(name)} ({len(found)} timing groups)")
        group = found[0]
        try:
            waveforms = read_waveforms(library)
        except EcsmError as error:
            raise PlaybackError(str(error)) from error
        last = {}
        for edge in ("rise", "fall"):
            last[edge] = np.zeros((len(group.slews), len(group.loads)))
            for row in range(len(group.slews)):
                for column in range(len(group.loads)):
                    key = (group.cell, group.arc.output, group.arc.pin, group.arc.when, edge, row, column)
                    if key not in waveforms:
                        raise PlaybackError(f"{library}: {group.arc.label} {edge} has no ecsm_waveform "
                                            f"at ({row}, {column})")
                    last[edge][row, column] = waveforms[key].times[-1]
        receivers[kit.full_name(cell)] = Receiver(name, group.arc, load * 1e-15, group.slews, group.loads,
                                                  last)
    return receivers


# ==============================================================================
# Sample
# ==============================================================================

def sample_point(number, count, slews, loads):
    """Grid point of case number of count in a cell: slews rise and loads fall along the
    cell's cases, from the fastest slew into the lightest load."""
    return number * slews // count, ((count - number) % count) * loads // count


@dataclass
class Case:
    """One output edge of a timing group at one grid point, with its placed waveforms.

    times and volts are the played waveform from rail to rail, in seconds from the input's
    delay-threshold crossing; ramp is the reference input's start and end time."""
    name: str
    cell: str
    arc: Arc
    edge: str
    slew: float
    load: float
    point: tuple
    waveform: Waveform
    receiver: Receiver
    times: np.ndarray = None
    volts: np.ndarray = None
    ramp: tuple = (0.0, 0.0)
    input_time: float = 0.0
    stop: float = 0.0

    @property
    def input_edge(self):
        return input_edge(self.arc, self.edge)

    @property
    def played(self):
        return self.input_time + self.times, self.volts


def check_levels(waveform, edge, vdd, where, levels=LEVELS):
    expected = np.array(ordered_levels(edge, levels)) * vdd
    if len(waveform.volts) != len(expected) or np.any(np.abs(waveform.volts - expected) > LEVEL_TOLERANCE):
        found = ", ".join(f"{value:g}" for value in waveform.volts)
        raise PlaybackError(f"{where}: levels ({found}) V are not the {len(expected)} levels of a {edge}")


def played_points(waveform, edge, vdd, tail="slope"):
    """The waveform from rail to rail. Its first segment is extended back to the starting rail;
    after its last level it follows the last segment to the other rail, or holds (tail hold)."""
    times, volts = np.asarray(waveform.times, dtype=float), np.asarray(waveform.volts, dtype=float)
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    if len(times) < 2:
        raise PlaybackError("a waveform needs two levels or more")
    first = (volts[1] - volts[0]) / (times[1] - times[0])
    times = np.concatenate([[times[0] - (volts[0] - start) / first], times])
    volts = np.concatenate([[start], volts])
    if tail == "slope":
        last = (volts[-1] - volts[-2]) / (times[-1] - times[-2])
        times = np.append(times, times[-1] + (end - volts[-1]) / last)
        volts = np.append(volts, end)
    elif tail != "hold":
        raise PlaybackError(f"tail must be slope or hold, not {tail!r}")
    if np.any(np.diff(times) <= 0.0):
        raise PlaybackError("played waveform times do not increase")
    return times, volts


def place(case, header, tail="slope"):
    """Reference ramp and played waveform in time: the waveform's zero is the ramp's crossing of
    the input delay threshold, and nothing starts before LEAD.

    The run stops after the receiver's output should have passed its last level, taken from the
    receiver's own waveforms at the driver's slew, so that a slow receiver (fa_1 SUM from CIN)
    is not cut short.
    """
    vdd = header.vdd
    case.times, case.volts = played_points(case.waveform, case.edge, vdd, tail)
    duration = header.ramp_time(case.slew, case.input_edge)
    start, end = (0.0, vdd) if case.input_edge == "rise" else (vdd, 0.0)
    crossing = measure.crossing([0.0, duration], [start, end],
                                header.delay_level("input", case.input_edge) * vdd, case.input_edge)
    begin = max(LEAD, LEAD - crossing - case.times[0])
    case.ramp = (begin, begin + duration)
    case.input_time = begin + crossing

    try:
        slew = measure.slew(case.waveform.times, case.waveform.volts, header, case.edge, vdd)
        middle = measure.crossing(case.waveform.times, case.waveform.volts,
                                  header.delay_level("input", case.edge) * vdd, case.edge)
    except measure.MeasureError as error:
        raise PlaybackError(f"{case.name}: {error}") from error
    receiving = case.receiver.arc.output_edge(case.edge)
    last = max(case.ramp[1], case.input_time + case.times[-1],
               case.input_time + middle + case.receiver.settle_time(receiving, slew))
    case.stop = last + max(STOP_MARGIN, STOP_SHARE * last)
    return case


def sample_cases(cells, header, receivers, libraries=LIBRARIES):
    """Both output edges of every timing group of every cell, each at its grid point of the
    sample rule, with its waveform read back from the written library."""
    cases = []
    for cell in cells:
        path = Path(libraries) / f"{kit.short_name(cell)}.lib"
        groups = timing_groups(path)
        try:
            waveforms = read_waveforms(path)
        except EcsmError as error:
            raise PlaybackError(str(error)) from error
        count = 2 * len(groups)
        for number in range(count):
            group, edge = groups[number // 2], ("rise", "fall")[number % 2]
            slew_index, load_index = sample_point(number, count, len(group.slews), len(group.loads))
            arc = group.arc
            key = (group.cell, arc.output, arc.pin, arc.when, edge, slew_index, load_index)
            where = f"{path}: {kit.short_name(group.cell)} {arc.label} {edge} at ({slew_index}, {load_index})"
            if key not in waveforms:
                raise PlaybackError(f"{where}: no ecsm_waveform")
            check_levels(waveforms[key], edge, header.vdd, where)
            case = Case(f"{kit.short_name(group.cell)}-{number:03d}", group.cell, arc, edge,
                        float(group.slews[slew_index]), float(group.loads[load_index]),
                        (slew_index, load_index), waveforms[key], receivers[kit.full_name(cell)])
            cases.append(place(case, header))
    return cases


# ==============================================================================
# Deck
# ==============================================================================

def node(prefix, pin):
    return f"{prefix}_{pin.lower()}"


def instance(name, cell, nets):
    """Subcircuit line; nets maps signal ports to nets, supplies keep their own names."""
    return f"{name} {' '.join(nets.get(port, port) for port in cell.ports)} {cell.name}"


@dataclass
class Bench:
    """The two cells of a set, their pins and netlists."""
    driver: object
    driver_netlist: Path
    inputs: list
    outputs: list
    receiver: object
    receiver_netlist: Path
    receiver_outputs: list
    setting: Receiver

    @property
    def receiver_output(self):
        return self.setting.arc.output


def bench_of(driver_name, setting, extracted=EXTRACTED):
    found = []
    for name in (driver_name, setting.cell):
        path = Path(extracted) / f"{kit.full_name(name)}.spice"
        if not path.is_file():
            raise PlaybackError(f"missing extracted netlist {path}")
        try:
            cell = read_cell(path, kit.full_name(name))
            found.append((cell, path, *pin_directions(cell)))
        except NetlistError as error:
            raise PlaybackError(str(error)) from error
    (driver, driver_path, inputs, outputs), (receiver, receiver_path, _, receiver_outputs) = found
    return Bench(driver, driver_path, inputs, outputs, receiver, receiver_path, receiver_outputs, setting)


def probes(bench):
    found = {}
    for output in bench.outputs:
        found[f"driver {output}"] = node("drv", output)
        found[f"reference in {output}"] = node(f"ref_{output.lower()}", bench.setting.arc.pin)
        found[f"reference out {output}"] = node(f"ref_{output.lower()}", bench.receiver_output)
    found["played"] = node("play", bench.setting.arc.pin)
    found["playback out"] = node("play", bench.receiver_output)
    return found


def hold(value):
    return pwl_text([0.0, 1.0], [value, value])


def drive_text(case, pin, vdd):
    if pin == case.arc.pin:
        start, end = (0.0, vdd) if case.input_edge == "rise" else (vdd, 0.0)
        return pwl_text(case.ramp, [start, end])
    if pin not in case.arc.side_values:
        raise PlaybackError(f"{case.name}: when of {case.arc.label} leaves input {pin} open")
    return hold(case.arc.side_values[pin] * vdd)


def deck_text(bench, cases, header, direct=False, max_step=MAX_STEP):
    """Every case of one driving cell in one session, each after alter lines for its sources and
    load. With direct set, receiver copy 1 loads the driver through a 0 V source instead."""
    vdd = header.vdd
    setting = bench.setting
    if not DECK.is_file():
        raise SpiceError(f"missing deck template {DECK}")
    for case in cases:
        if kit.full_name(case.cell) != bench.driver.name:
            raise PlaybackError(f"{case.name} is not a case of {bench.driver.name}")
    first = cases[0]

    supplies = [f"v{port.lower()} {port} 0 {vdd if level == 'vdd' else 0.0:g}"
                for port, level in SUPPLY_PORTS.items()]
    side = [f"vside_{pin.lower()} {node('side', pin)} 0 {value * vdd:g}"
            for pin, value in setting.arc.side]
    drives = [f"vin_{pin.lower()} {node('drv', pin)} 0 pwl({drive_text(first, pin, vdd)})"
              for pin in bench.inputs]
    driver = instance("xdrv", bench.driver, {port: node("drv", port) for port in bench.driver.signal_ports})
    loads = [f"cload_{output.lower()} {node('drv', output)} 0 "
             f"{first.load if output == first.arc.output else 0.0:.6e}" for output in bench.outputs]

    def receiver_nets(prefix):
        nets = {pin: node("side", pin) for pin, _ in setting.arc.side}
        nets[setting.arc.pin] = node(prefix, setting.arc.pin)
        nets.update({output: node(prefix, output) for output in bench.receiver_outputs})
        return nets

    coupling, reference = [], []
    for output in bench.outputs:
        prefix = f"ref_{output.lower()}"
        copy = node(prefix, setting.arc.pin)
        if direct:
            coupling.append(f"vcopy_{output.lower()} {node('drv', output)} {copy} 0")
        else:
            coupling.append(f"ecopy_{output.lower()} {copy} 0 {node('drv', output)} 0 1")
        reference += [instance(f"x{prefix}", bench.receiver, receiver_nets(prefix)),
                      f"c{prefix} {node(prefix, bench.receiver_output)} 0 {setting.load:.6e}"]
    played = node("play", setting.arc.pin)
    playback = [f"vplay {played} 0 pwl({pwl_text(*first.played)})",
                instance("xplay", bench.receiver, receiver_nets("play")),
                f"cplay {node('play', bench.receiver_output)} 0 {setting.load:.6e}"]

    runs = []
    for number, case in enumerate(cases):
        runs += [f"alter @vin_{pin.lower()}[pwl] = [ {drive_text(case, pin, vdd)} ]" for pin in bench.inputs]
        runs += [f"alter cload_{output.lower()} {case.load if output == case.arc.output else 0.0:.6e}"
                 for output in bench.outputs]
        runs += [f"alter @vplay[pwl] = [ {pwl_text(*case.played)} ]",
                 tran_line(case.stop, max_step), f"write member_{number:03d}.raw", "destroy all"]

    includes = [f'.include "{bench.driver_netlist.resolve()}"']
    if bench.receiver_netlist.resolve() != bench.driver_netlist.resolve():
        includes.append(f'.include "{bench.receiver_netlist.resolve()}"')
    fields = {
        "model_library": kit.model_library(),
        "includes": "\n".join(includes),
        "temperature": f"{header.temperature:g}",
        "options": OPTIONS,
        "supplies": "\n".join(supplies),
        "side": "\n".join(side),
        "drives": "\n".join(drives),
        "driver": driver,
        "loads": "\n".join(loads),
        "coupling": "\n".join(coupling),
        "reference": "\n".join(reference),
        "playback": "\n".join(playback),
        "saves": " ".join(f"v({name})" for name in probes(bench).values()),
        "runs": "\n".join(runs),
    }
    return DECK.read_text() % fields


# ==============================================================================
# Sessions
# ==============================================================================

WORKER = {}


def run_set(bench, cases, header, folder, label, direct=False):
    """Waves of every case of a set, each a dict of probe waves, or the text of its failure."""
    names = probes(bench)
    try:
        run_deck(deck_text(bench, cases, header, direct), folder, name=label)
    except (SpiceError, PlaybackError) as error:
        return [f"ngspice: {error}"] * len(cases)
    found = []
    for number in range(len(cases)):
        path = Path(folder) / f"member_{number:03d}.raw"
        if not path.is_file():
            found.append(f"ngspice: {label} member {number} wrote no transient")
            continue
        try:
            vectors = read_raw(path)[-1]["vectors"]
            waves = probe_waves(vectors, list(names.values()), path)
        except SpiceError as error:
            found.append(f"ngspice: {error}")
            continue
        found.append({key: (waves["time"], waves[name]) for key, name in names.items()})
    return found


def play_set(job):
    bench, cases, label = job
    started = time.perf_counter()
    waves = run_set(bench, cases, WORKER["header"], worker_folder(), label)
    return waves, time.perf_counter() - started


def set_jobs(cases, benches):
    """Sets of at most SET_SIZE cases of one cell, split evenly, largest first."""
    by_cell = {}
    for case in cases:
        by_cell.setdefault(case.cell, []).append(case)
    jobs = []
    for cell, group in by_cell.items():
        count = -(-len(group) // SET_SIZE)
        bounds = [len(group) * number // count for number in range(count + 1)]
        for number in range(count):
            jobs.append((benches[cell], group[bounds[number]:bounds[number + 1]],
                         f"{kit.short_name(cell)}_set{number:02d}"))
    return sorted(jobs, key=lambda job: -len(job[1]))


def run_cases(cases, benches, header, runs, workers=None, log=print):
    """Waves of every case, in the order of cases."""
    jobs = set_jobs(cases, benches)
    workers = max(1, min(workers or len(os.sched_getaffinity(0)), len(jobs)))
    WORKER.update(header=header)
    started = time.perf_counter()
    with numbered_pool(workers, runs) as session_map:
        sets = session_map(play_set, jobs)
    found = {}
    for (_, chunk, _), (waves, _) in zip(jobs, sets):
        for case, wave in zip(chunk, waves):
            found[case.name] = wave
    log(f"playback: {len(cases)} cases on {workers} workers, ngspice {time.perf_counter() - started:.0f} s "
        f"in {len(jobs)} sessions ({sum(seconds for _, seconds in sets):.0f} s)")
    return [found[case.name] for case in cases]


# ==============================================================================
# Figures
# ==============================================================================

@dataclass
class Figure(Graded):
    """One figure of one case: the reference run against the playback, in seconds."""
    case: str
    cell: str
    arc: str
    edge: str
    kind: str
    reference: float
    playback: float

    @property
    def error(self):
        return self.playback - self.reference

    @property
    def bound(self):
        return bound_of(self.reference)


@dataclass
class Outcome:
    case: Case
    figures: list = field(default_factory=list)
    failure: str = ""

    @property
    def passed(self):
        return not self.failure and bool(self.figures) and all(figure.passed for figure in self.figures)

    @property
    def worst(self):
        return worst(self.figures)


def single_crossing(wave, level, edge, name):
    """The one pass of a wave through a level, which must be on its edge."""
    found = measure.crossings(*wave, level)
    if len(found) != 1 or found[0][1] != edge:
        raise measure.MeasureError(f"{name} passes {level:.4g} V {len(found)} times, not once on its {edge}")
    return found[0][0]


def edge_marks(wave, header, edge, side, name):
    """Delay-threshold crossing and slew of a single edge."""
    vdd = header.vdd
    delay = single_crossing(wave, header.delay_level(side, edge) * vdd, edge, name)
    first, second = (single_crossing(wave, level * vdd, edge, name) for level in header.slew_levels(edge))
    if second <= first:
        raise measure.MeasureError(f"{name} passes its slew levels out of order")
    return delay, (second - first) / header.slew_derate_from_library


def case_figures(case, waves, header):
    """Downstream delay, receiver slew, driver delay and driver slew of both runs of a case.

    The driver slew holds the waveform's own shape, which a receiver that hardly answers to
    its input slew would let pass (every time of a buf_8 or inv_1 waveform squeezed by 15 %
    about its middle passed the first three figures).
    """
    edge = case.edge
    receiving = case.receiver.arc.output_edge(edge)
    output = case.arc.output
    sides = {"reference": (waves[f"reference in {output}"], waves[f"reference out {output}"],
                           waves[f"driver {output}"]),
             "playback": (waves["played"], waves["playback out"], waves["played"])}
    found = {}
    for side, (receiver_in, receiver_out, driver_out) in sides.items():
        entering, _ = edge_marks(receiver_in, header, edge, "input", f"{side} receiver input")
        leaving, slew = edge_marks(receiver_out, header, receiving, "output", f"{side} receiver output")
        driven, driven_slew = edge_marks(driver_out, header, edge, "output", f"{side} driver output")
        found[side] = (leaving - entering, slew, driven - case.input_time, driven_slew)
    label = kit.short_name(case.cell)
    return [Figure(case.name, label, case.arc.label, edge, kind, reference, playback)
            for kind, reference, playback in zip(KINDS, found["reference"], found["playback"])]


def compare_case(case, waves, header):
    outcome = Outcome(case)
    if isinstance(waves, str):
        outcome.failure = waves
        return outcome
    try:
        outcome.figures = case_figures(case, waves, header)
    except (measure.MeasureError, KeyError) as error:
        outcome.failure = f"crossing: {error}"
    return outcome


# ==============================================================================
# Report
# ==============================================================================

def listed_arcs(rows):
    """(cell, arc) pairs of the arc rows of signoff/pending whose reason is a playback miss."""
    return {(kit.full_name(cell), label) for cell, label in gate_arcs(rows, "playback")}


@dataclass
class ArcSummary:
    cell: str
    arc: str
    outcomes: list
    listed: bool

    @property
    def figures(self):
        return [figure for outcome in self.outcomes for figure in outcome.figures]

    @property
    def failures(self):
        return [f"{outcome.case.name} {outcome.case.edge}: {outcome.failure}"
                for outcome in self.outcomes if outcome.failure]

    @property
    def worst(self):
        return worst(self.figures)

    @property
    def passed(self):
        return bool(self.outcomes) and all(outcome.passed for outcome in self.outcomes)


def summarise(outcomes, listed=frozenset()):
    arcs = {}
    for outcome in outcomes:
        key = (outcome.case.cell, outcome.case.arc.label)
        arcs.setdefault(key, ArcSummary(key[0], key[1], [], key in listed)).outcomes.append(outcome)
    return list(arcs.values())


def figure_text(figure):
    percent = 100.0 * figure.error / abs(figure.reference) if figure.reference else float("inf")
    return (f"{figure.case} {figure.edge} {figure.kind}: reference {figure.reference * 1e12:.2f} ps, "
            f"playback {figure.playback * 1e12:.2f} ps, {figure.error * 1e12:+.2f} ps ({percent:+.2f} %), "
            f"{figure.share:+.2f} of the bound")


def report(summaries, log=print):
    """Print histograms and worst cases; return the lines of the verdict that fail."""
    failing = []
    for summary in summaries:
        state = "pass" if summary.passed else "MISS"
        tag = " (listed in signoff/pending)" if summary.listed else ""
        log(f"{kit.short_name(summary.cell)} {summary.arc}: {len(summary.outcomes)} cases, "
            f"{len(summary.figures)} figures, {state}{tag}")
        if summary.figures:
            log(f"  error as a share of the bound ({BOUND_PCT:g} % or {BOUND_PS:g} ps)")
            for line in histogram_lines([figure.share for figure in summary.figures]):
                log(line)
            log(f"  worst {figure_text(summary.worst)}")
        for failure in summary.failures:
            log(f"  failed {failure}")
        name = f"{kit.short_name(summary.cell)} {summary.arc}"
        if summary.listed and summary.passed:
            failing.append(f"{name} passes but stands in signoff/pending (stale row)")
        elif not summary.listed and not summary.passed:
            missed = [figure for figure in summary.figures if not figure.passed]
            reason = summary.failures[0] if summary.failures else figure_text(worst(missed))
            failing.append(f"{name}: {reason}")
    return failing


def worst_lines(outcomes):
    """The worst figure of each kind over every case."""
    lines = []
    for kind in KINDS:
        found = worst([figure for outcome in outcomes for figure in outcome.figures if figure.kind == kind])
        lines.append(f"worst {kind}: " + (f"{figure_text(found)}" if found else "none measured"))
    return lines


def report_rows(outcomes, listed=frozenset()):
    rows = []
    for outcome in outcomes:
        case = outcome.case
        found = outcome.worst
        rows.append({
            "cell": kit.short_name(case.cell), "arc": case.arc.label, "edge": case.edge, "case": case.name,
            "worst_share": None if found is None else round(found.share, 4),
            "worst_figure": None if found is None else found.kind,
            "passed": outcome.passed, "listed": (case.cell, case.arc.label) in listed,
            "failure": outcome.failure,
        })
    return rows


def write_report(path, verdict, rows, error=""):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {"verdict": verdict, "bound_pct": BOUND_PCT, "bound_ps": BOUND_PS, "error": error, "results": rows}
    path.write_text(json.dumps(data, indent=1) + "\n")


# ==============================================================================
# Study
# ==============================================================================

def study_cases(case, header):
    """The case with all 13 levels, and with the levels from 5 % to 95 % held flat at 95 %."""
    shares = ordered_levels(case.edge)
    keep = [number for number, share in enumerate(shares)
            if any(abs(share - level) < 1e-9 for level in ordered_levels(case.edge, OLD_LEVELS))]
    old = Case(f"{case.name} 5-95 %", case.cell, case.arc, case.edge, case.slew, case.load, case.point,
               Waveform(case.waveform.volts[keep], case.waveform.times[keep]), case.receiver)
    return [case, place(old, header, tail="hold")]


def study(header, receivers, runs, libraries=LIBRARIES, log=print):
    """Downstream figures of the study case for three ways of driving the receiver."""
    cases = sample_cases([kit.full_name(STUDY_CELL)], header, receivers, libraries)
    case = next(item for item in cases if item.edge == STUDY_EDGE)
    bench = bench_of(case.cell, case.receiver)
    members = study_cases(case, header)
    jobs = [(bench, members, "study_decoupled", False), (bench, members[:1], "study_direct", True)]
    results = []
    for number, (bench, chunk, label, direct) in enumerate(jobs):
        results.append(run_set(bench, chunk, header, Path(runs) / f"study_{number}", label, direct))
    for waves in results[0] + results[1]:
        if isinstance(waves, str):
            raise PlaybackError(waves)

    output = case.arc.output
    reference = {key: results[0][0][key] for key in (f"reference in {output}", f"reference out {output}",
                                                     f"driver {output}")}
    direct = dict(results[1][0])
    direct.update({"played": direct[f"reference in {output}"],
                   "playback out": direct[f"reference out {output}"]})
    rows = []
    for title, member, waves in (("13 levels, slope to the rail", members[0], results[0][0]),
                                 ("5 % to 95 %, held at 95 %", members[1], results[0][1]),
                                 ("receiver loads the driver", members[0], direct)):
        combined = dict(waves)
        combined.update(reference)
        rows.append((title, case_figures(member, combined, header)))

    receiver = receivers[case.cell]
    log(f"playback study: {kit.short_name(case.cell)} {output} {case.edge} into "
        f"{kit.short_name(receiver.cell)} {receiver.arc.pin}, {case.slew * 1e12:.3g} ps and "
        f"{case.load * 1e15:.3g} fF (grid point {case.point}), receiver load {receiver.load * 1e15:g} fF")
    log(f"  {'receiver input':30s} {'figure':18s} {'reference':>11s} {'this run':>11s} {'error':>9s} "
        f"{'share':>6s}")
    for title, figures in rows:
        for figure in figures:
            percent = 100.0 * figure.error / abs(figure.reference)
            log(f"  {title:30s} {figure.kind:18s} {figure.reference * 1e12:8.2f} ps "
                f"{figure.playback * 1e12:8.2f} ps {percent:+7.2f} % {figure.share:+6.2f}")
    return rows
