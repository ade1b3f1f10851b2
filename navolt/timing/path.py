# ------------------------------------------------------------------------------
# path.py    waveform propagation along a chain of cells
# ------------------------------------------------------------------------------

import os
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from ..devices.netlist import SUPPLY_PORTS, Capacitor, Cell, Resistor, pin_directions, read_cell
from ..library.compare import CompareError, read_tables
from ..spice import SpiceError, numbered_pool, worker_folder
from ..stage import measure
from ..stage.command import watch_of
from ..stage.network import GROUND, Element, Pwl, Stage, StageError, bank_of
from ..stage.solver import Options, SolveError, solve
from .design import DesignError, read_design, read_stimulus, write_json
from .opensta import StaCase, StaError, library_units, run_sta
from .reference import input_ramp, run_path
from .sdf import Interconnect, IoPath, SdfError, arc_condition, read_conditions, sdf_text
from .spef import SpefError, check_joined, elmore, read_spef

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"

# a propagated waveform keeps the samples that a straight line between kept ones misses by more
THIN_VOLTS = 0.5e-3

# rerun names of a stage, and the cause each one names
RERUNS = {
    "ramp":     "input waveform shape",
    "slew":     "input slew from the stage before",
    "lumped":   "resistive shielding",
    "pin":      "receiver model",
}
TABLE_CAUSE = "table model (interpolation or effective capacitance)"


class PathError(RuntimeError):
    pass


# ==============================================================================
# Chain
# ==============================================================================

@dataclass
class Hop:
    """One net of the chain with the cell that drives it and the one it feeds.

    source and sink are node names in the SPEF's form (instance:pin, or a port).
    The first hop has no driver cell, the last no receiver.
    """
    net: str
    source: str
    sink: str
    driver: str = None
    driver_cell: str = None
    timed_input: str = None
    receiver: str = None
    receiver_cell: str = None

    @property
    def name(self):
        return self.driver or self.source


def pin_node(instance, pin):
    return f"{instance}:{pin}"


def chain_hops(design, case, cells):
    """Walk from the input port along the one sink of each net to the output port.

    cells maps a cell name to its extracted Cell.
    """
    instances = {name: (cell, pins) for name, cell, pins in design.instances}
    for name, (cell, pins) in instances.items():
        if cell not in cells:
            raise PathError(f"{name}: no extracted netlist of {cell}")
    sinks = {}
    for name, (cell, pins) in instances.items():
        inputs, _ = pin_directions(cells[cell])
        for pin in inputs:
            if pin not in pins:
                raise PathError(f"{name}: input {pin} of {cell} is not connected")
            sinks.setdefault(pins[pin], []).append((name, pin))

    hops = []
    net, source, driver, driver_cell, timed = case.input, case.input, None, None, None
    seen = set()
    while True:
        if net in seen:
            raise PathError(f"the chain loops at net {net}")
        seen.add(net)
        on = sinks.get(net, [])
        if net == case.output:
            if on:
                raise PathError(f"the output net {net} also feeds {on[0][0]}")
            hops.append(Hop(net, source, case.output, driver, driver_cell, timed))
            return hops
        if len(on) != 1:
            raise PathError(f"net {net} feeds {len(on)} cell inputs; a chain needs exactly one")
        receiver, pin = on[0]
        cell, pins = instances[receiver]
        hops.append(Hop(net, source, pin_node(receiver, pin), driver, driver_cell, timed, receiver, cell))
        _, outputs = pin_directions(cells[cell])
        onward = [p for p in outputs if p in pins and (pins[p] in sinks or pins[p] == case.output)]
        if len(onward) != 1:
            raise PathError(f"{receiver} has {len(onward)} outputs that reach the chain; a chain needs one")
        net, source, driver, driver_cell, timed = pins[onward[0]], pin_node(receiver, onward[0]), receiver, cell, pin


# ==============================================================================
# Wires
# ==============================================================================

@dataclass
class Wire:
    """Elements of a net's RC tree as navolt solves it, with coupling grounded."""
    elements: list
    capacitance: float
    alias: dict = field(default_factory=dict)


def wire_of(net, spef, hop):
    """A net's RC tree from the SPEF, or the pins alone when there is none."""
    if spef is None:
        return Wire([], 0.0, alias={hop.sink: hop.source})
    if net not in spef.nets:
        raise PathError(f"the SPEF has no net {net}")
    record = spef.nets[net]
    try:
        check_joined(record)
    except SpefError as error:
        raise PathError(str(error)) from error
    nodes = record.nodes()
    for pin in (hop.source, hop.sink):
        if pin not in nodes:
            raise PathError(f"SPEF net {net} does not reach {pin}")
    elements = [Element("r", a, b, ohms) for a, b, ohms in record.resistors]
    elements += [Element("c", node, GROUND, farads) for node, farads in record.grounded]
    elements += [Element("c", node, GROUND, farads) for node, _, farads in record.coupled]
    return Wire(elements, record.capacitance())


def lumped_wire(wire, hop):
    """The same net as its total capacitance on the driving pin."""
    return Wire([Element("c", hop.source, GROUND, wire.capacitance)] if wire.capacitance else [],
                wire.capacitance, alias={hop.sink: hop.source})


def net_capacitance(net, spef, design, case, pin_caps):
    """Wire and pin capacitance of a net, with the primary output's load."""
    total = spef.nets[net].capacitance() if spef is not None and net in spef.nets else 0.0
    for name, cell, pins in design.instances:
        for pin, other in pins.items():
            if other == net and (cell, pin) in pin_caps:
                total += pin_caps[(cell, pin)]
    if net == case.output:
        total += case.load
    return total


# ==============================================================================
# Stage
# ==============================================================================

def renamed(cell, instance, alias):
    """A cell's devices and parasitics with every node but the supplies under its instance."""
    def node(name):
        if name in SUPPLY_PORTS:
            return name
        qualified = pin_node(instance, name)
        return alias.get(qualified, qualified)

    devices = [replace(d, name=pin_node(instance, d.name), drain=node(d.drain), gate=node(d.gate),
                       source=node(d.source), bulk=node(d.bulk)) for d in cell.devices]
    capacitors = [Capacitor(pin_node(instance, c.name), node(c.node1), node(c.node2), c.value)
                  for c in cell.capacitors]
    resistors = [Resistor(pin_node(instance, r.name), node(r.node1), node(r.node2), r.value)
                 for r in cell.resistors]
    return devices, capacitors, resistors


@dataclass
class Variant:
    """What a rerun replaces: the input by a ramp of its own slew or of OpenSTA's, the tree by
    its total, the receiver by its pin."""
    ramp: bool = False
    slew: bool = False
    lumped: bool = False
    pin: bool = False


@dataclass
class Context:
    design: object
    case: object
    cells: dict
    models: dict
    header: object
    spef: object
    pin_caps: dict
    options: Options = field(default_factory=Options)

    @property
    def vdd(self):
        return self.header.vdd

    def instance(self, name):
        for instance, cell, pins in self.design.instances:
            if instance == name:
                return cell, pins
        raise PathError(f"no instance {name}")

    def side_value(self, instance, pin, net):
        if net not in self.case.side:
            raise PathError(f"{instance}:{pin} is on net {net}, which is neither the chain nor a side input")
        return self.case.side[net] * self.vdd


def build_stage(context, hop, drive, variant=Variant()):
    """The driving cell, the net and the receiving cell of one hop, as one Stage.

    drive is the waveform (times, volts) at the driving cell's timed input, or at the
    input port for the first hop.
    """
    wire = wire_of(hop.net, context.spef, hop)
    if variant.lumped:
        wire = lumped_wire(wire, hop)
    alias = dict(wire.alias)
    parts = ([], [], [])
    ports = list(SUPPLY_PORTS)
    drives, load, outputs = {}, list(wire.elements), []

    # driving cell
    if hop.driver:
        cell, pins = context.instance(hop.driver)
        for part, more in zip(parts, renamed(context.cells[cell], hop.driver, alias)):
            part.extend(more)
        inputs, own_outputs = pin_directions(context.cells[cell])
        for pin in inputs:
            node = pin_node(hop.driver, pin)
            ports.append(node)
            if pin == hop.timed_input:
                drives[node] = Pwl(drive[0], [drive[1]])
            else:
                drives[node] = Pwl([0.0], [[context.side_value(hop.driver, pin, pins[pin])]])
        for pin in own_outputs:
            node = pin_node(hop.driver, pin)
            outputs.append(node)
            if node != hop.source and pin in pins:
                load.append(Element("c", node, GROUND, net_capacitance(
                    pins[pin], context.spef, context.design, context.case, context.pin_caps)))
    else:
        ports.append(hop.source)
        drives[hop.source] = Pwl(drive[0], [drive[1]])

    # receiving cell, or its pin capacitance
    if hop.receiver and variant.pin:
        cell, pins = context.instance(hop.receiver)
        pin = hop.sink.split(":", 1)[1]
        load.append(Element("c", alias.get(hop.sink, hop.sink), GROUND, context.pin_caps[(cell, pin)]))
    elif hop.receiver:
        cell, pins = context.instance(hop.receiver)
        for part, more in zip(parts, renamed(context.cells[cell], hop.receiver, alias)):
            part.extend(more)
        inputs, own_outputs = pin_directions(context.cells[cell])
        for pin in inputs:
            node = pin_node(hop.receiver, pin)
            if node == hop.sink:
                continue
            ports.append(node)
            drives[node] = Pwl([0.0], [[context.side_value(hop.receiver, pin, pins[pin])]])
        for pin in own_outputs:
            node = pin_node(hop.receiver, pin)
            outputs.append(node)
            if pin in pins:
                load.append(Element("c", node, GROUND, net_capacitance(
                    pins[pin], context.spef, context.design, context.case, context.pin_caps)))
    else:
        load.append(Element("c", alias.get(hop.sink, hop.sink), GROUND, context.case.load))
    if hop.driver and hop.source not in outputs:
        raise PathError(f"{hop.source} is not an output of {hop.driver}")

    devices, capacitors, resistors = parts
    cell = Cell(name=f"stage {hop.name}", ports=list(dict.fromkeys(ports)), devices=devices,
                capacitors=capacitors, resistors=resistors)
    try:
        stage = Stage(cell, context.models, context.vdd, drives, load)
    except StageError as error:
        raise PathError(f"stage {hop.name}: {error}") from error
    request = SimpleNamespace(cell=cell, inputs=list(drives), drives=drives, outputs=outputs, load=load)
    return stage, request, alias


def solve_hop(context, hop, drive, variant=Variant()):
    """Waveforms at the hop's driving pin and receiving pin."""
    stage, request, alias = build_stage(context, hop, drive, variant)
    try:
        watch = watch_of(request, context.models, context.vdd, context.options)
        result = solve(stage, watch, context.options)
    except (StageError, SolveError) as error:
        raise PathError(f"stage {hop.name}: {error}") from error
    source = result.wave(hop.source, 0)
    sink = result.wave(alias.get(hop.sink, hop.sink), 0)
    return source, sink


# ==============================================================================
# Waveforms
# ==============================================================================

def thinned(times, volts, tolerance=THIN_VOLTS):
    """Samples of a waveform that keep it within the tolerance of straight lines between them."""
    times = np.asarray(times, dtype=float)
    volts = np.asarray(volts, dtype=float)
    kept = [0]
    anchor = 0
    end = 2
    while end < len(times):
        span = slice(anchor + 1, end)
        line = volts[anchor] + (volts[end] - volts[anchor]) * (times[span] - times[anchor]) / (
            times[end] - times[anchor])
        if np.max(np.abs(line - volts[span])) > tolerance:
            anchor = end - 1
            kept.append(anchor)
        end += 1
    kept.append(len(times) - 1)
    kept = sorted(set(kept))
    return times[kept], volts[kept]


def edge_of(volts, vdd):
    """The full-swing edge a waveform makes, from its first and last values."""
    first, last = float(volts[0]), float(volts[-1])
    if first < 0.1 * vdd and last > 0.9 * vdd:
        return "rise"
    if first > 0.9 * vdd and last < 0.1 * vdd:
        return "fall"
    raise PathError(f"waveform goes from {first:.3f} V to {last:.3f} V, not rail to rail")


def marks(wave, header, vdd):
    """Delay-threshold crossing, library slew and edge of a waveform."""
    times, volts = wave
    edge = edge_of(volts, vdd)
    try:
        at = measure.crossing(times, volts, header.delay_level("output", edge) * vdd, edge)
        slew = measure.slew(times, volts, header, edge, vdd)
    except measure.MeasureError as error:
        raise PathError(str(error)) from error
    return at, slew, edge


# ==============================================================================
# Propagation
# ==============================================================================

@dataclass
class Point:
    """Arrival and slew of one pin, with arrival measured from the input port's threshold."""
    node: str
    edge: str
    arrival: float
    slew: float


@dataclass
class Propagation:
    slew: float
    edge: str
    points: list
    drives: list


def propagate(context, hops, slew, edge):
    """Solve every hop in turn, each driven by the waveform the hop before gave at its pin."""
    vdd = context.vdd
    drive = input_ramp(slew, edge, context.header)
    start = measure.crossing(drive[0], drive[1], context.header.delay_level("input", edge) * vdd, edge)
    points = [Point(context.case.input, edge, 0.0, slew)]
    drives = []
    for hop in hops:
        drives.append(drive)
        source, sink = solve_hop(context, hop, drive)
        for node, wave in ((hop.source, source), (hop.sink, sink)):
            if node == points[-1].node:
                continue
            at, value, wave_edge = marks(wave, context.header, vdd)
            points.append(Point(node, wave_edge, at - start, value))
        drive = thinned(*sink)
    return Propagation(slew, edge, points, drives)


def hop_delay(context, hop, drive, wave):
    """Delay of a hop from its driving cell's input (or the port) to its receiving pin."""
    vdd = context.vdd
    in_edge = edge_of(drive[1], vdd)
    begin = measure.crossing(drive[0], drive[1], context.header.delay_level("input", in_edge) * vdd, in_edge)
    end, _, _ = marks(wave, context.header, vdd)
    return end - begin


# ==============================================================================
# Cause
# ==============================================================================

def ramp_like(drive, header, vdd, slew=None):
    """A straight ramp with the drive's delay-threshold crossing and its slew, or the slew given."""
    edge = edge_of(drive[1], vdd)
    middle = measure.crossing(drive[0], drive[1], header.delay_level("input", edge) * vdd, edge)
    if slew is None:
        slew = measure.slew(drive[0], drive[1], header, edge, vdd)
    duration = header.ramp_time(slew, edge)
    share = header.delay_level("input", edge) if edge == "rise" else 1.0 - header.delay_level("input", edge)
    begin = middle - share * duration
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    first = min(float(drive[0][0]), begin - 1e-12)
    return np.array([first, begin, begin + duration]), np.array([low, low, high])


def rerun_delays(context, hop, drive, opensta_slew=None):
    """The hop's delay with each replacement made alone. The slew rerun needs OpenSTA's slew
    at the driving cell's input."""
    delays = {}
    for name in RERUNS:
        variant = Variant(**{name: True})
        if name == "pin" and not hop.receiver:
            continue
        if name == "lumped" and context.spef is None:
            continue
        if name == "slew" and opensta_slew is None:
            continue
        if variant.ramp or variant.slew:
            used = ramp_like(drive, context.header, context.vdd, opensta_slew if variant.slew else None)
        else:
            used = drive
        _, sink = solve_hop(context, hop, used, variant)
        delays[name] = hop_delay(context, hop, used, sink)
    return delays


def cause_of(navolt, opensta, reruns):
    """The rerun that removes most of navolt's difference from OpenSTA, or the table model
    where none removes half of it. Returns (cause, the rerun's name or None)."""
    difference = abs(navolt - opensta)
    if difference <= 0.0:
        raise PathError("no difference to explain")
    if not reruns:
        raise PathError("no rerun to weigh")
    removed = {name: difference - abs(delay - opensta) for name, delay in reruns.items()}
    best = max(sorted(removed), key=lambda name: removed[name])
    if removed[best] < 0.5 * difference:
        return TABLE_CAUSE, None
    return RERUNS[best], best


# ==============================================================================
# Library
# ==============================================================================

def pin_capacitances(library):
    """Pin capacitance of every input of the written library, in farads, by (cell, pin)."""
    library = Path(library)
    if not library.is_file():
        raise PathError(f"missing library {library}; run make lib")
    try:
        scale = library_units(library).capacitance
    except StaError as error:
        raise PathError(str(error)) from error
    try:
        tables = read_tables(library)
    except CompareError as error:
        raise PathError(str(error)) from error
    return {(cell, pin): float(table.values[0, 0]) * scale
            for (cell, pin, _, _, kind), table in tables.items() if kind == "capacitance"}


# ==============================================================================
# Gates
# ==============================================================================

PATH_BOUND     = 0.10
CAPACITY_BOUND = 0.01
STAGE_LIMIT    = 0.05
ELMORE_FLOOR   = 10e-12
SDF_AGREEMENT  = 1e-12


@dataclass
class Check:
    """One figure against its reference, within a share of the reference or, where absolute
    is given, within that many seconds."""
    figure: str
    where: str
    value: float
    reference: float
    bound: float
    absolute: float = None

    def __post_init__(self):
        for name in ("value", "reference"):
            number = getattr(self, name)
            if not np.isfinite(number):
                raise PathError(f"{self.figure} at {self.where}: {name} is not a number")
            if number <= 0.0:
                raise PathError(f"{self.figure} at {self.where}: {name} {number:.4g} is not positive")

    @property
    def error(self):
        return (self.value - self.reference) / self.reference

    @property
    def share(self):
        if self.absolute is not None:
            return abs(self.value - self.reference) / self.absolute
        return abs(self.error) / self.bound

    @property
    def passed(self):
        return self.share <= 1.0


def worst(checks):
    """The check whose error takes the largest share of its bound; the first such on a tie."""
    if not checks:
        raise PathError("no check to judge")
    return max(checks, key=lambda check: check.share)


def stage_delays(points, hops):
    """Delay of each cell from its timed input to the pin its output net feeds."""
    arrival = {point.node: point.arrival for point in points}
    delays = {}
    for hop in hops:
        if not hop.driver:
            continue
        start = pin_node(hop.driver, hop.timed_input)
        for node in (start, hop.sink):
            if node not in arrival:
                raise PathError(f"no arrival at {node}")
        delays[hop.driver] = arrival[hop.sink] - arrival[start]
    return delays


def too_short(elmore_delay):
    """A long net whose far-end Elmore delay is under the floor cannot show its resistance."""
    return elmore_delay < ELMORE_FLOOR


def differs(navolt, opensta):
    """A stage whose delays differ by more than the limit gets its cause found."""
    return abs(navolt / opensta - 1.0) > STAGE_LIMIT


def stage_outputs(hops):
    """The driving pin of every cell on the chain."""
    return [hop.source for hop in hops if hop.driver]


# ==============================================================================
# Check of the three timers
# ==============================================================================

@dataclass
class Run:
    """One input slew and edge, timed by navolt, ngspice and OpenSTA."""
    slew: float
    edge: str
    navolt: list = None
    spice: list = None
    sta: list = None
    drives: list = None
    waves: dict = None

    @property
    def label(self):
        return f"{self.edge} {self.slew * 1e12:g} ps"


def spice_points(waves, nodes, header, vdd, input_node, edge):
    """Arrival and slew of every node of an ngspice run, from the input port's threshold."""
    if input_node not in waves:
        raise PathError(f"ngspice saved no {input_node}")
    times, volts = waves[input_node]
    start = measure.crossing(times, volts, header.delay_level("input", edge) * vdd, edge)
    points = []
    for node in nodes:
        if node not in waves:
            raise PathError(f"ngspice saved no {node}")
        at, slew, wave_edge = marks(waves[node], header, vdd)
        points.append(Point(node, wave_edge, at - start, slew))
    return points


def sta_points(points):
    """OpenSTA's path points with SPEF-style pin names."""
    return [Point(point.pin.replace("/", ":", 1), point.edge, point.arrival, point.slew) for point in points]


def by_node(points):
    return {point.node: point for point in points}


def path_checks(run, hops, output):
    """The accuracy gates of one run: both path arrivals and navolt's every stage output."""
    spice = by_node(run.spice)
    navolt = by_node(run.navolt)
    sta = by_node(run.sta)
    for name, found in (("navolt", navolt), ("OpenSTA", sta), ("ngspice", spice)):
        if output not in found:
            raise PathError(f"{run.label}: {name} has no arrival at {output}")
    checks = [
        Check("navolt path arrival", f"{run.label}, {output}", navolt[output].arrival,
              spice[output].arrival, PATH_BOUND),
        Check("OpenSTA path arrival", f"{run.label}, {output}", sta[output].arrival,
              spice[output].arrival, PATH_BOUND),
    ]
    for node in stage_outputs(hops):
        for name, found in (("navolt", navolt), ("ngspice", spice)):
            if node not in found:
                raise PathError(f"{run.label}: {name} has no arrival at {node}")
        if navolt[node].edge != spice[node].edge:
            raise PathError(f"{run.label}: {node} makes a {navolt[node].edge} in navolt and a "
                            f"{spice[node].edge} in ngspice")
        checks.append(Check("navolt stage arrival", f"{run.label}, {node}", navolt[node].arrival,
                            spice[node].arrival, PATH_BOUND))
    return checks


# one context for every forked worker, set before the pool starts
SHARED = {}


def timed_run(job):
    """navolt's propagation or ngspice's transient of one slew and edge."""
    kind, slew, edge = job
    context = SHARED["context"]
    if kind == "navolt":
        return propagate(context, SHARED["hops"], slew, edge)

    case = context.case
    folder = worker_folder() / f"path_{edge}_{slew * 1e12:g}ps"
    return run_path(SHARED["design"], context.spef, case.side, context.header, case.input, case.output,
                    slew, edge, case.load, folder)


def rerun_job(job):
    """The reruns of one stage of one run."""
    hop_index, drive, opensta_slew = job
    context = SHARED["context"]
    return rerun_delays(context, SHARED["hops"][hop_index], drive, opensta_slew)


def long_net(context, hops):
    """Far-end Elmore delay of every chain net with its receiving pin, and the longest."""
    delays = {}
    for hop in hops:
        extra = {}
        if hop.receiver:
            pin = hop.sink.split(":", 1)[1]
            extra[hop.sink] = context.pin_caps[(hop.receiver_cell, pin)]
        try:
            delays[hop.net] = elmore(context.spef.nets[hop.net], hop.source, hop.sink, extra)
        except SpefError as error:
            raise PathError(str(error)) from error
    longest = max(sorted(delays), key=lambda net: delays[net])
    return delays, longest


def switching_couplings(spef, hops):
    """Coupling capacitors between two nets of the chain, once each."""
    chain = {hop.net for hop in hops}
    owner = {node: name for name, net in spef.nets.items() for node in net.nodes()}
    found = {}
    for name in sorted(chain):
        for own, other, farads in spef.nets[name].coupled:
            if owner.get(other) in chain:
                found.setdefault(tuple(sorted((own, other))), farads)
    return [(a, b, farads) for (a, b), farads in sorted(found.items())]


def capacitance_checks(context, hops, reports):
    """Every chain net's total as navolt reads it against OpenSTA's report_net."""
    checks = []
    for hop in hops:
        if hop.net not in reports:
            raise PathError(f"OpenSTA reported no net {hop.net}")
        least, greatest = reports[hop.net].total
        ours = net_capacitance(hop.net, context.spef, context.design, context.case, context.pin_caps)
        checks.append(Check("net capacitance", hop.net, ours, 0.5 * (least + greatest), CAPACITY_BOUND))
    return checks


def sta_name(node):
    """OpenSTA's name of a port or instance pin in SPEF form (u5:Y becomes u5/Y)."""
    return node.replace(":", "/", 1)


def sdf_entries(runs, hops, design, case, conditions):
    """IOPATH and INTERCONNECT delays of navolt's runs at one slew, rise and fall each."""

    edges = {}
    for run in runs:
        arrival = by_node(run.navolt)
        for hop in hops:
            if hop.driver:
                start = arrival[pin_node(hop.driver, hop.timed_input)]
                edges.setdefault(("cell", hop.net), {})[arrival[hop.source].edge] = (
                    arrival[hop.source].arrival - start.arrival)
            edges.setdefault(("net", hop.net), {})[arrival[hop.sink].edge] = (
                arrival[hop.sink].arrival - arrival[hop.source].arrival)
    for (kind, net), found in edges.items():
        if set(found) != {"rise", "fall"}:
            raise PathError(f"navolt's runs give the {kind} of net {net} only a {', '.join(found)} delay")

    iopaths, interconnects = [], []
    for hop in hops:
        if hop.driver:
            cell, pins = next((c, p) for name, c, p in design.instances if name == hop.driver)
            side = {pin: case.side[net] for pin, net in pins.items()
                    if pin != hop.timed_input and net in case.side}
            end = hop.source.split(":", 1)[1]
            try:
                condition = arc_condition(conditions, cell, hop.timed_input, end, side)
            except SdfError as error:
                raise PathError(str(error)) from error
            delay = edges[("cell", hop.net)]
            iopaths.append(IoPath(hop.driver, cell, hop.timed_input, end, condition, delay["rise"], delay["fall"]))
        delay = edges[("net", hop.net)]
        interconnects.append(Interconnect(sta_name(hop.source), sta_name(hop.sink), delay["rise"], delay["fall"]))
    return iopaths, interconnects


def sdf_checks(runs, hops, context, liberty, folder, conditions):
    """navolt's SDF of each slew, read back by OpenSTA, against navolt's own path arrival."""

    case = context.case
    checks = []
    for slew in dict.fromkeys(run.slew for run in runs):
        at_slew = [run for run in runs if run.slew == slew]
        iopaths, interconnects = sdf_entries(at_slew, hops, context.design, case, conditions)
        path = folder / f"chain_{slew * 1e12:g}ps.sdf"
        try:
            path.write_text(sdf_text(case.top, iopaths, interconnects, voltage=context.vdd,
                                     temperature=context.header.temperature))
            sta_case = StaCase(case.top, case.input, case.output, dict(case.side), slew, case.load)
            reports = run_sta(liberty, case.design, sta_case, folder / f"sdf_{slew * 1e12:g}ps", sdf=path)
        except (SdfError, StaError) as error:
            raise PathError(str(error)) from error
        missing = unannotated(hops, iopaths, reports.annotated)
        if missing:
            raise PathError(f"OpenSTA did not annotate {', '.join(missing)} from {path.name}")
        for run in at_slew:
            annotated = by_node(sta_points(reports.paths[run.edge]))
            ours = by_node(run.navolt)
            if case.output not in annotated:
                raise PathError(f"OpenSTA on {path.name} has no arrival at {case.output}")
            for node in ours:
                if node == case.input:
                    continue
                if node not in annotated:
                    raise PathError(f"OpenSTA on {path.name} has no arrival at {node}")
                figure = "SDF path arrival" if node == case.output else "SDF pin arrival"
                checks.append(Check(figure, f"{run.label}, {node}", annotated[node].arrival, ours[node].arrival,
                                    PATH_BOUND, absolute=SDF_AGREEMENT))
    return checks


def unannotated(hops, iopaths, annotated):
    """Every timed arc and chain net that OpenSTA's list of annotated arcs lacks, and every
    written IOPATH whose condition it lacks."""
    listed = {(start, end, condition) for start, end, condition in annotated}
    pairs = {(start, end) for start, end, _ in annotated}
    expected = []
    for hop in hops:
        if hop.driver:
            expected.append((sta_name(pin_node(hop.driver, hop.timed_input)), sta_name(hop.source)))
        expected.append((sta_name(hop.source), sta_name(hop.sink)))
    missing = [f"{start} -> {end}" for start, end in expected if (start, end) not in pairs]
    for entry in iopaths:
        start, end = f"{entry.instance}/{entry.start}", f"{entry.instance}/{entry.end}"
        if (start, end) in pairs and (start, end, entry.condition) not in listed:
            missing.append(f"{start} -> {end} ({entry.condition or 'no condition'})")
    return missing


# ==============================================================================
# Report
# ==============================================================================

def picoseconds(value):
    return f"{value * 1e12:9.2f}"


def run_table(run, hops):
    """Arrival and slew of every pin of one run for the three timers."""
    spice, navolt, sta = by_node(run.spice), by_node(run.navolt), by_node(run.sta)
    lines = [f"path, input {run.label}",
             f"{'pin':10s} {'edge':4s} {'ngspice':>9s} {'navolt':>9s} {'error':>7s} {'OpenSTA':>9s} "
             f"{'error':>7s}   {'slew':>7s} {'navolt':>9s} {'OpenSTA':>9s}"]
    nodes = [node for node in navolt if node in spice]
    for node in nodes:
        reference = spice[node]
        row = f"{node:10s} {reference.edge:4s} {picoseconds(reference.arrival)}"
        for found in (navolt, sta):
            point = found.get(node)
            if point is None:
                row += f" {'':9s} {'':7s}"
            elif reference.arrival > 0.0:
                row += f" {picoseconds(point.arrival)} {100.0 * (point.arrival / reference.arrival - 1.0):6.2f}%"
            else:
                row += f" {picoseconds(point.arrival)} {'':7s}"
        row += f"   {picoseconds(reference.slew)}"
        for found in (navolt, sta):
            point = found.get(node)
            row += f" {picoseconds(point.slew) if point else '':9s}"
        lines.append(row)
    return lines


@dataclass
class StageCause:
    run: str
    stage: str
    navolt: float
    opensta: float
    reruns: dict
    cause: str
    slews: tuple = (None, None)

    @property
    def difference(self):
        return self.navolt / self.opensta - 1.0


def cause_lines(causes):
    lines = ["stages where navolt and OpenSTA differ by more than 5 %, with the stage delay of each "
             "rerun and the input slew of each timer (ps)",
             f"{'input':12s} {'stage':5s} {'navolt':>9s} {'OpenSTA':>9s} {'diff':>7s}"
             + "".join(f" {name:>9s}" for name in RERUNS) + f" {'in navolt':>9s} {'in STA':>9s}  cause"]
    for item in causes:
        reruns = "".join(f" {picoseconds(item.reruns[name]) if name in item.reruns else '':9s}"
                         for name in RERUNS)
        slews = "".join(f" {picoseconds(value) if value is not None else '':9s}" for value in item.slews)
        lines.append(f"{item.run:12s} {item.stage:5s} {picoseconds(item.navolt)} {picoseconds(item.opensta)} "
                     f"{100.0 * item.difference:6.2f}%{reruns}{slews}  {item.cause}")
    if not causes:
        lines.append("none")
    return lines


def gate_lines(checks):
    lines = [f"{'figure':24s} {'where':28s} {'value':>9s} {'reference':>9s} {'error':>7s} {'share':>6s}",
             "(times in ps, capacitances in fF, share of the bound)"]
    for check in checks:
        value, reference = check.value, check.reference
        scale = 1e15 if "capacitance" in check.figure else 1e12
        lines.append(f"{check.figure:24s} {check.where:28s} {value * scale:9.3f} {reference * scale:9.3f} "
                     f"{100.0 * check.error:6.2f}% {check.share:6.2f}  {'pass' if check.passed else 'FAIL'}")
    return lines


# ==============================================================================
# Command
# ==============================================================================

def load_chain(case_path, spef_path, liberty, models, header, folder, load=None):
    """The case, its design from Yosys, the hops of the chain and a solve context."""

    folder.mkdir(parents=True, exist_ok=True)
    try:
        case = read_stimulus(case_path)
        if load is not None:
            case = replace(case, load=load)
        design = read_design(write_json(case.design, case.top, folder / "design.json"), case.top)
        spef = None if spef_path is None else read_spef(Path(spef_path), design.nets)
    except (DesignError, SpefError) as error:
        raise PathError(str(error)) from error
    cells = {}
    for _, cell, _ in design.instances:
        netlist = EXTRACTED / f"{cell}.spice"
        if not netlist.is_file():
            raise PathError(f"missing extracted netlist {netlist}; run make extract")
        cells[cell] = read_cell(netlist, cell)
    hops = chain_hops(design, case, cells)
    context = Context(design, case, cells, models, header, spef, pin_capacitances(liberty))
    return case, design, hops, context


def check(case_path, spef_path, liberty, models, header, folder, workers, log=print):
    """Time the chain with navolt, ngspice and OpenSTA on the SPEF and judge the gates.

    Returns the number of failed gates.
    """

    folder = Path(folder)
    case, design, hops, context = load_chain(case_path, spef_path, liberty, models, header, folder)
    spef = context.spef
    failures = 0
    lines = [f"path of {case.top}: {' -> '.join(hop.sink for hop in hops)}", ""]

    # long net
    delays, longest = long_net(context, hops)
    lines.append(f"far-end Elmore delay with the receiving pin, {longest} ({dict((h.net, h) for h in hops)[longest].source}"
                 f" to {dict((h.net, h) for h in hops)[longest].sink}): {delays[longest] * 1e12:.2f} ps, "
                 f"at least {ELMORE_FLOOR * 1e12:g} ps needed")
    if too_short(delays[longest]):
        lines.append("FAIL, the long net is too short for its resistance to matter")
        failures += 1
    couplings = switching_couplings(spef, hops)
    lines.append("coupling between switching nets, kept in ngspice and grounded in navolt and OpenSTA: "
                 + (", ".join(f"{a} to {b} {farads * 1e15:.3f} fF" for a, b, farads in couplings) or "none"))
    lines.append("OpenSTA's slew at a pin is the larger of the min:max pair that report_checks keeps there, "
                 "which can exceed report_dcalc's slew of the enabled arc")
    lines.append("")

    # navolt and ngspice, every slew and edge
    bank_of(models)
    SHARED.update(context=context, hops=hops, design=design)
    runs = [Run(slew, edge) for slew in case.slews for edge in case.edges]
    jobs = [(kind, run.slew, run.edge) for run in runs for kind in ("spice", "navolt")]
    try:
        with numbered_pool(min(workers, len(jobs)), folder / "runs") as mapped:
            results = mapped(timed_run, jobs)
    except SpiceError as error:
        raise PathError(str(error)) from error
    for number, run in enumerate(runs):
        waves, propagation = results[2 * number], results[2 * number + 1]
        run.navolt = propagation.points
        run.drives = propagation.drives
        run.spice = spice_points(waves, [p.node for p in run.navolt], header, header.vdd, case.input, run.edge)
        run.waves = waves

    # OpenSTA on the SPEF
    arcs = tuple((sta_name(pin_node(hop.driver, hop.timed_input)), sta_name(hop.source))
                 for hop in hops if hop.driver)
    nets = tuple(hop.net for hop in hops)
    net_reports = None
    for slew in case.slews:
        sta_case = StaCase(case.top, case.input, case.output, dict(case.side), slew, case.load, arcs, nets)
        try:
            reports = run_sta(liberty, case.design, sta_case, folder / f"sta_{slew * 1e12:g}ps", spef=spef_path)
        except StaError as error:
            raise PathError(str(error)) from error
        net_reports = net_reports or reports.nets
        for run in runs:
            if run.slew == slew:
                run.sta = sta_points(reports.paths[run.edge])

    # gates
    checks = capacitance_checks(context, hops, net_reports)
    for run in runs:
        checks += path_checks(run, hops, case.output)
        lines += run_table(run, hops) + [""]

    # stages that differ, and why
    wanted = []
    for run in runs:
        ours, theirs = stage_delays(run.navolt, hops), stage_delays(run.sta, hops)
        for index, hop in enumerate(hops):
            if hop.driver and differs(ours[hop.driver], theirs[hop.driver]):
                start = pin_node(hop.driver, hop.timed_input)
                slews = (by_node(run.navolt)[start].slew, by_node(run.sta)[start].slew)
                wanted.append((run, index, ours[hop.driver], theirs[hop.driver], slews))
    with numbered_pool(max(1, min(workers, len(wanted))), folder / "runs") as mapped:
        reruns = mapped(rerun_job, [(index, run.drives[index], slews[1]) for run, index, _, _, slews in wanted])
    causes = []
    for (run, index, ours, theirs, slews), delays_of in zip(wanted, reruns):
        cause, _ = cause_of(ours, theirs, delays_of)
        causes.append(StageCause(run.label, hops[index].driver, ours, theirs, delays_of, cause, slews))
    lines += cause_lines(causes) + [""]

    # SDF of navolt's delays, read back by OpenSTA
    try:
        conditions = read_conditions(liberty)
    except SdfError as error:
        raise PathError(str(error)) from error
    checks += sdf_checks(runs, hops, context, liberty, folder, conditions)

    lines.append("gates")
    lines += gate_lines(checks)
    failed = [check for check in checks if not check.passed]
    for figure in dict.fromkeys(check.figure for check in checks):
        found = worst([check for check in checks if check.figure == figure])
        lines.append(f"worst {figure}: {100.0 * found.error:+.2f} % at {found.where}, "
                     f"{found.share:.2f} of the bound")
    failures += len(failed)
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    return failures, runs, hops, context


def propagation_lines(propagation):
    lines = [f"navolt path, input {propagation.edge} {propagation.slew * 1e12:g} ps",
             f"{'pin':10s} {'edge':4s} {'arrival':>9s} {'slew':>9s}   (ps)"]
    for point in propagation.points:
        lines.append(f"{point.node:10s} {point.edge:4s} {picoseconds(point.arrival)} {picoseconds(point.slew)}")
    return lines


def command(arguments, load_models, header):
    """navolt path: the chain of a case timed by navolt alone, or by all three timers with --check.

    load_models gives the device models, which take seconds to load, once the arguments hold."""
    folder = Path(arguments.folder)
    if arguments.check:
        if arguments.spef is None:
            raise PathError("--check needs the SPEF of the chain")
        given = [f"--{name}" for name in ("slew", "edge", "load") if getattr(arguments, name) is not None]
        if given:
            raise PathError(f"--check times the case's own slews, edges and load, so {', '.join(given)} "
                            f"cannot be given with it")
        from .pathspice import PathSpiceError
        from .pathspice import check as second_route

        workers = arguments.jobs or len(os.sched_getaffinity(0))
        failures, runs, _, context = check(arguments.case, arguments.spef, arguments.liberty, load_models(),
                                           header, folder, workers)
        print()
        slew = context.case.slews[0]
        try:
            failed, _ = second_route(arguments.case, arguments.spef, arguments.liberty, header,
                                     folder / "path_spice", slew=slew, workers=workers,
                                     navolt_waves={run.edge: run.waves for run in runs if run.slew == slew})
        except PathSpiceError as error:
            raise PathError(f"second route: {error}") from error
        failures += len(failed)
        print(f"path: {'PASS' if not failures else f'FAIL, {failures} gates missed'}")
        return 1 if failures else 0

    case, design, hops, context = load_chain(arguments.case, arguments.spef, arguments.liberty, load_models(),
                                             header, folder, load=arguments.load)
    slews = [arguments.slew] if arguments.slew else case.slews
    edges = [arguments.edge] if arguments.edge else case.edges
    for slew in slews:
        for edge in edges:
            for line in propagation_lines(propagate(context, hops, slew, edge)):
                print(line)
            print()
    return 0
