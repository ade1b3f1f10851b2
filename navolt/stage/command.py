# ------------------------------------------------------------------------------
# command.py    navolt solve: one stage from the command line
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

import numpy as np

from .. import kit
from ..devices.netlist import SUFFIXES, SUPPLY_PORTS, pin_directions, read_cell
from . import measure
from .network import GROUND, OVERSHOOT, Pwl, Stage, lumped_load, pi_load
from .solver import Options, Watch, operating_point, solve

PS = 1e-12

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
SCALES = "|".join(sorted(SUFFIXES, key=len, reverse=True))

# optional unit letter after the scale suffix, by quantity
UNITS = {"time": "s", "voltage": "v", "capacitance": "f", "resistance": ""}


class CommandError(ValueError):
    pass


# ==============================================================================
# Numbers
# ==============================================================================

def number(token, quantity):
    """SPICE number with an optional scale suffix and unit letter, such as 100ps or 1.8V."""
    unit = UNITS[quantity]
    pattern = rf"({NUMBER})({SCALES})?" + (f"(?:{unit})?" if unit else "")
    match = re.fullmatch(pattern, token, re.IGNORECASE)
    if match is None:
        letter = f" (unit {unit.upper()})" if unit else ""
        raise CommandError(f"cannot read {token!r} as a {quantity}{letter}")
    value = float(match.group(1))
    return value * SUFFIXES[match.group(2).lower()] if match.group(2) else value


def split_pin(text, option):
    pin, equals, rest = text.partition("=")
    if not equals or not pin.strip():
        raise CommandError(f"{option} needs PIN=VALUE, not {text!r}")
    return pin.strip(), rest.strip()


def read_pwl(pin, text, vdd):
    """Time-value pairs, or one constant value from time zero."""
    tokens = text.split()
    if not tokens:
        raise CommandError(f"drive of {pin} holds no value")
    if len(tokens) == 1:
        time_tokens, value_tokens = ["0"], tokens
    elif len(tokens) % 2:
        raise CommandError(f"drive of {pin} holds {len(tokens)} numbers, not time-value pairs")
    else:
        time_tokens, value_tokens = tokens[0::2], tokens[1::2]
    try:
        times = [number(token, "time") for token in time_tokens]
        values = [number(token, "voltage") for token in value_tokens]
    except CommandError as error:
        raise CommandError(f"drive of {pin}: {error}") from None

    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise CommandError(f"drive of {pin}: time {time_tokens[index]} does not follow "
                               f"{time_tokens[index - 1]}")
    low, high = -OVERSHOOT, vdd + OVERSHOOT
    for token, value in zip(value_tokens, values):
        if not low <= value <= high:
            raise CommandError(f"drive of {pin}: {token} is outside the table range "
                               f"{low:g} V to {high:g} V")
    return Pwl(times, [values])


def read_load(pin, text):
    """Lumped capacitance, or pi:NEAR,R,FAR."""
    pi = text.lower().startswith("pi:")
    parts = [part.strip() for part in text[3:].split(",")] if pi else [text]
    if pi and len(parts) != 3:
        raise CommandError(f"load of {pin}: a pi load is pi:NEAR,R,FAR, not {text!r}")
    quantities = ("capacitance", "resistance", "capacitance") if pi else ("capacitance",)
    try:
        values = [number(part, quantity) for part, quantity in zip(parts, quantities)]
    except CommandError as error:
        raise CommandError(f"load of {pin}: {error}") from None
    for part, quantity, value in zip(parts, quantities, values):
        if quantity == "resistance" and value <= 0.0:
            raise CommandError(f"load of {pin}: resistance {part} must be positive")
        if value < 0.0:
            raise CommandError(f"load of {pin}: capacitance {part} is negative")
    return pi_load(pin, *values) if pi else lumped_load(pin, values[0])


# ==============================================================================
# Request
# ==============================================================================

@dataclass
class Request:
    cell: object
    inputs: list
    outputs: list
    drives: dict
    load: list

    @property
    def load_nodes(self):
        nodes = self.cell.nodes
        names = [n for e in self.load for n in (e.node1, e.node2) if n != GROUND and n not in nodes]
        return list(dict.fromkeys(names))


def read_request(name, drive_texts, load_texts, vdd, folder):
    full = kit.full_name(name)
    path = folder / f"{full}.spice"
    if not path.is_file():
        raise CommandError(f"no extracted netlist of {full} at {path}; run make extract")
    cell = read_cell(path, full)
    inputs, outputs = pin_directions(cell)
    pins = ", ".join(cell.signal_ports)

    # drives
    drives = {}
    for text in drive_texts:
        pin, rest = split_pin(text, "--drive")
        if pin not in cell.ports:
            raise CommandError(f"{full} has no pin {pin} (pins {pins})")
        if pin in SUPPLY_PORTS or pin in outputs:
            raise CommandError(f"{full}: {pin} is not an input and cannot be driven")
        if pin in drives:
            raise CommandError(f"{full}: {pin} is driven twice")
        drives[pin] = read_pwl(pin, rest, vdd)
    undriven = [pin for pin in inputs if pin not in drives]
    if undriven:
        raise CommandError(f"{full}: input {', '.join(undriven)} is not driven")

    # loads
    load = []
    loaded = set()
    for text in load_texts:
        pin, rest = split_pin(text, "--load")
        if pin not in cell.ports:
            raise CommandError(f"{full} has no pin {pin} (pins {pins})")
        if pin not in outputs:
            raise CommandError(f"{full}: {pin} is not an output and cannot be loaded")
        if pin in loaded:
            raise CommandError(f"{full}: {pin} is loaded twice")
        loaded.add(pin)
        load += read_load(pin, rest)

    return Request(cell=cell, inputs=inputs, outputs=outputs,
                   drives={pin: drives[pin] for pin in inputs}, load=load)


# ==============================================================================
# Solve
# ==============================================================================

def dc_levels(request, models, vdd, points, options):
    """Output voltages with the inputs held at the values of each point, a batch member each."""
    drives = {pin: Pwl([0.0], [[point[pin]] for point in points]) for pin in request.inputs}
    stage = Stage(request.cell, models, vdd, drives, request.load, members=len(points))
    voltages = operating_point(stage, stage.fixed(0.0), options)
    return {pin: voltages[:, stage.index[pin]] for pin in request.outputs}


def watch_of(request, models, vdd, options):
    """Outputs whose DC level differs between the first and last input values switch.

    The others are left free, because a pulse on an input can take them away from
    their rail and back. Both levels must lie within the solver's settle band of a
    rail, because the solve ends only once every output is back inside that band.
    """
    ends = [{pin: pwl.values[0, moment] for pin, pwl in request.drives.items()} for moment in (0, -1)]
    levels = dc_levels(request, models, vdd, ends, options)
    band = options.settle * vdd
    edges, free = {}, []
    for pin in request.outputs:
        rails = []
        for member, moment in enumerate(("first", "last")):
            value = levels[pin][member]
            if abs(value) <= band:
                rails.append(0)
            elif abs(value - vdd) <= band:
                rails.append(1)
            else:
                raise CommandError(f"{request.cell.name}: {pin} rests at {value:.4f} V with the inputs "
                                   f"at their {moment} values, more than {band * 1e3:.1f} mV from a rail, "
                                   f"so the solve could not settle")
        if rails[0] == rails[1]:
            free.append(pin)
        else:
            edges[pin] = ["rise" if rails[1] else "fall"]
    return Watch(edges=edges, free=tuple(free))


class Solution:
    """Transient of a request, with DC output levels of the same stage on demand."""

    def __init__(self, result, request, models, vdd, options):
        self.result = result
        # one member, so its own times are the whole of them
        self.times = result.member_times(0)
        self.request = request
        self.models = models
        self.vdd = vdd
        self.options = options

    def node(self, name):
        return self.result.node(name)

    def levels(self, points):
        return dc_levels(self.request, self.models, self.vdd, points, self.options)


def solve_request(request, models, vdd, options=Options()):
    watch = watch_of(request, models, vdd, options)
    stage = Stage(request.cell, models, vdd, request.drives, request.load)
    return Solution(solve(stage, watch, options), request, models, vdd, options)


# ==============================================================================
# Input edges
# ==============================================================================

@dataclass
class InputEdge:
    pin: str
    edge: str
    start: float
    mark: float
    end: float
    left: float
    reached: float


def delay_marks(times, values, header, side, vdd):
    """Delay-threshold crossings of one waveform, each at the level of its own edge."""
    marks = []
    for edge in kit.EDGES:
        level = header.delay_level(side, edge) * vdd
        marks += [(time, edge) for time, way in measure.crossings(times, values, level) if way == edge]
    return sorted(marks)


def span(times, values, begin, end):
    """Samples from begin to end, both ends interpolated."""
    inside = (times > begin) & (times < end)
    return (np.concatenate([[begin], times[inside], [end]]),
            np.concatenate([[np.interp(begin, times, values)], values[inside], [np.interp(end, times, values)]]))


def input_edges(times, values, pin, header, vdd):
    """Every edge of an input, from the level it leaves to the level it reaches.

    The start is the last crossing of the edge's first slew level since the previous
    edge, so that an output edge that comes before the input's own delay crossing (a
    negative delay) is still paired with it. An edge that never passed its first slew
    level starts where the input turned.
    """
    marks = delay_marks(times, values, header, "input", vdd)
    found = []
    for position, (mark, edge) in enumerate(marks):
        earlier = marks[position - 1][0] if position else times[0]
        later = marks[position + 1][0] if position + 1 < len(marks) else times[-1]
        lowest, highest = (np.argmin, np.argmax) if edge == "rise" else (np.argmax, np.argmin)
        before_times, before_values = span(times, values, earlier, mark)
        after_times, after_values = span(times, values, mark, later)
        turn, top = lowest(before_values), highest(after_values)

        first_level = header.slew_levels(edge)[0] * vdd
        starts = [t for t, way in measure.crossings(times, values, first_level)
                  if way == edge and earlier <= t <= mark]
        found.append(InputEdge(
            pin=pin, edge=edge, start=max(starts) if starts else float(before_times[turn]), mark=mark,
            end=float(after_times[top]), left=float(before_values[turn]), reached=float(after_values[top]),
        ))
    return found


def probe_points(result, request, inputs):
    """Input values before and after each input edge, two points an edge.

    The other inputs are held at their values at the start of the edge, except that
    one still on its way through an edge of its own is held at the level that edge
    reaches, and one whose edge starts at the same instant switches with it.
    """
    points = []
    for edge in inputs:
        before, after = {}, {}
        for pin in request.inputs:
            own = [other for other in inputs if other.pin == pin and other.start <= edge.start]
            latest = own[-1] if own else None
            if latest is not None and latest.start == edge.start:
                before[pin], after[pin] = latest.left, latest.reached
            elif latest is not None and edge.start < latest.end:
                before[pin] = after[pin] = latest.reached
            else:
                before[pin] = after[pin] = float(np.interp(edge.start, result.times, result.node(pin)[0]))
        points += [before, after]
    return points


def effects(result, request, inputs, header, vdd):
    """Per input edge, the edge its change gives each output's DC level, or None.

    Only a change across the output's delay threshold counts, because a change on the
    far side of it can be a few nanovolts the same way (nor3_4, B rising with A high).
    """
    if not inputs:
        return []
    levels = result.levels(probe_points(result, request, inputs))
    for pin in request.outputs:
        bad = np.flatnonzero(~np.isfinite(levels[pin]))
        if len(bad):
            edge = inputs[bad[0] // 2]
            moment = "after" if bad[0] % 2 else "before"
            raise CommandError(f"DC level of {pin} is not a number {moment} the {edge.pin} {edge.edge} "
                               f"at {edge.mark / PS:.3f} ps")
    rise = header.delay_level("output", "rise") * vdd
    fall = header.delay_level("output", "fall") * vdd
    found = []
    for number in range(len(inputs)):
        outcome = {}
        for pin in request.outputs:
            before, after = levels[pin][2 * number], levels[pin][2 * number + 1]
            outcome[pin] = "rise" if before < rise <= after else "fall" if before > fall >= after else None
        found.append(outcome)
    return found


def cause_of(edges, time):
    """The input edge that started last before the time, or None.

    Of two that started together, the one with the later delay crossing is taken.
    """
    earlier = [edge for edge in edges if edge.start < time]
    return max(earlier, key=lambda edge: (edge.start, edge.mark)) if earlier else None


# ==============================================================================
# Output edges
# ==============================================================================

@dataclass
class Edge:
    output: str
    edge: str
    mark: float
    slew_first: float
    slew_second: float
    slew: float
    delay: float
    source: str
    runt: bool = False


def edge_rows(result, request, header, vdd):
    times = result.times
    inputs = []
    for pin in request.inputs:
        inputs += input_edges(times, result.node(pin)[0], pin, header, vdd)
    outcomes = effects(result, request, inputs, header, vdd)

    rows = []
    for pin in request.outputs:
        values = result.node(pin)[0]
        marks = delay_marks(times, values, header, "output", vdd)
        for position, (time, edge) in enumerate(marks):
            end = marks[position + 1][0] if position + 1 < len(marks) else None
            where = f"{pin} {edge} at {time / PS:.3f} ps"

            # Read the edge from the last time the output left its first slew level the
            # other way, so that an earlier bump that never reached the delay level is
            # not taken as the start of this edge.
            first_level, second_level = (level * vdd for level in header.slew_levels(edge))
            passes = measure.crossings(times, values, first_level)
            back = [t for t, way in passes if way != edge and t < time]
            if position:
                back.append(marks[position - 1][0])
            after = max(back) if back else None

            # runt: a slew level missed on either side of the delay crossing
            first = any(way == edge and (after is None or t >= after) and t <= time for t, way in passes)
            second = any(way == edge and t >= time and (end is None or t <= end)
                         for t, way in measure.crossings(times, values, second_level))
            runt = not (first and second)
            found = {"delay": time, "slew_first": None, "slew_second": None}
            slew = None
            if not runt:
                try:
                    found = measure.edge_times(times, values, header, edge, "output", vdd, after=after)
                    slew = measure.slew(times, values, header, edge, vdd, after=after)
                except measure.MeasureError as error:
                    raise CommandError(f"{where}: {error}") from error
                if found["delay"] != time:
                    raise CommandError(f"{where}: delay crossing read as {found['delay'] / PS:.3f} ps")

            causes = [input_edge for input_edge, outcome in zip(inputs, outcomes) if outcome[pin] == edge]
            cause = cause_of(causes, time)
            rows.append(Edge(
                output=pin, edge=edge, mark=time, slew_first=found["slew_first"],
                slew_second=found["slew_second"], slew=slew,
                delay=None if cause is None else time - cause.mark,
                source=None if cause is None else cause.pin, runt=runt,
            ))
    return rows


# ==============================================================================
# Output
# ==============================================================================

def table_text(rows):
    titles = ("output", "edge", "delay at (ps)", "slew from (ps)", "slew to (ps)",
              "slew (ps)", "delay (ps)", "input", "note")
    if not rows:
        return "no output crosses its delay threshold"

    def picoseconds(value):
        return "-" if value is None else f"{value / PS:.3f}"

    lines = []
    for row in rows:
        lines.append((row.output, row.edge, picoseconds(row.mark), picoseconds(row.slew_first),
                      picoseconds(row.slew_second), picoseconds(row.slew), picoseconds(row.delay),
                      row.source or "-", "runt" if row.runt else "-"))
    widths = [max(len(text) for text in column) for column in zip(titles, *lines)]
    numeric = [False, False, True, True, True, True, True, False, False]

    def line(cells):
        parts = [cell.rjust(width) if right else cell.ljust(width)
                 for cell, width, right in zip(cells, widths, numeric)]
        return "  ".join(parts).rstrip()

    return "\n".join([line(titles)] + [line(cells) for cells in lines])


def csv_text(result, request):
    """Time, then every signal port, then the nodes that the load adds."""
    names = request.cell.signal_ports + request.load_nodes
    times = result.times
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise CommandError(f"{request.cell.name}: solver times do not increase")
    columns = [result.node(name)[0] for name in names]
    lines = [",".join(["time"] + names)]
    for index, time in enumerate(times):
        lines.append(",".join([repr(float(time))] + [f"{column[index]:.6f}" for column in columns]))
    return "\n".join(lines) + "\n"
