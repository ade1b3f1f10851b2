# ------------------------------------------------------------------------------
# command.py    navolt solve: one stage from the command line
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass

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

def watch_of(request, models, vdd, options):
    """Outputs whose DC level differs between the first and last input values switch.

    The others are left free, because a pulse on an input can take them away from
    their rail and back. Both levels must lie within the solver's settle band of a
    rail, because the solve ends only once every output is back inside that band.
    """
    ends = {pin: Pwl([0.0], [[pwl.values[0, 0]], [pwl.values[0, -1]]])
            for pin, pwl in request.drives.items()}
    stage = Stage(request.cell, models, vdd, ends, request.load, members=2)
    voltages = operating_point(stage, stage.fixed(0.0), options)
    band = options.settle * vdd
    edges, free = {}, []
    for pin in request.outputs:
        levels = []
        for member, moment in enumerate(("first", "last")):
            value = voltages[member, stage.index[pin]]
            if abs(value) <= band:
                levels.append(0)
            elif abs(value - vdd) <= band:
                levels.append(1)
            else:
                raise CommandError(f"{request.cell.name}: {pin} rests at {value:.4f} V with the inputs "
                                   f"at their {moment} values, more than {band * 1e3:.1f} mV from a rail, "
                                   f"so the solve could not settle")
        if levels[0] == levels[1]:
            free.append(pin)
        else:
            edges[pin] = ["rise" if levels[1] else "fall"]
    return Watch(edges=edges, free=tuple(free))


def solve_request(request, models, vdd, options=Options()):
    watch = watch_of(request, models, vdd, options)
    stage = Stage(request.cell, models, vdd, request.drives, request.load)
    return solve(stage, watch, options)


# ==============================================================================
# Edges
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


def delay_marks(times, values, header, side, vdd):
    """Delay-threshold crossings of one waveform, each at the level of its own edge."""
    marks = []
    for edge in kit.EDGES:
        level = header.delay_level(side, edge) * vdd
        marks += [(time, edge) for time, way in measure.crossings(times, values, level) if way == edge]
    return sorted(marks)


def input_edges(times, values, pin, header, vdd):
    """(start, delay crossing, pin) of every edge of an input.

    The start is the last crossing of the edge's first slew level before its delay
    crossing, so that an output edge that comes before the input's own delay crossing
    (a negative delay) is still paired with the input edge that caused it.
    """
    found = []
    for mark, edge in delay_marks(times, values, header, "input", vdd):
        first_level = header.slew_levels(edge)[0] * vdd
        starts = [t for t, way in measure.crossings(times, values, first_level) if way == edge and t <= mark]
        found.append((max(starts) if starts else mark, mark, pin))
    return found


def cause_of(edges, time):
    """The input edge that started last before the time, or None."""
    earlier = [edge for edge in edges if edge[0] < time]
    return max(earlier, key=lambda edge: edge[0]) if earlier else None


def edge_rows(result, request, header, vdd):
    times = result.times
    inputs = []
    for pin in request.inputs:
        inputs += input_edges(times, result.node(pin)[0], pin, header, vdd)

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
            first_level = header.slew_levels(edge)[0] * vdd
            back = [t for t, way in measure.crossings(times, values, first_level) if way != edge and t < time]
            if position:
                back.append(marks[position - 1][0])
            after = max(back) if back else None
            try:
                found = measure.edge_times(times, values, header, edge, "output", vdd, after=after)
                slew = measure.slew(times, values, header, edge, vdd, after=after)
            except measure.MeasureError as error:
                raise CommandError(f"{where}: {error}") from error
            if found["delay"] != time:
                raise CommandError(f"{where}: delay crossing read as {found['delay'] / PS:.3f} ps")
            if end is not None and found["slew_second"] > end:
                raise CommandError(f"{where}: turns back before its last slew threshold")
            cause = cause_of(inputs, time)
            rows.append(Edge(
                output=pin, edge=edge, mark=time, slew_first=found["slew_first"],
                slew_second=found["slew_second"], slew=slew,
                delay=None if cause is None else time - cause[1],
                source=None if cause is None else cause[2],
            ))
    return rows


# ==============================================================================
# Output
# ==============================================================================

def table_text(rows):
    titles = ("output", "edge", "delay at (ps)", "slew from (ps)", "slew to (ps)",
              "slew (ps)", "delay (ps)", "input")
    if not rows:
        return "no output crosses its delay threshold"
    lines = []
    for row in rows:
        delay = "-" if row.delay is None else f"{row.delay / PS:.3f}"
        lines.append((row.output, row.edge, f"{row.mark / PS:.3f}", f"{row.slew_first / PS:.3f}",
                      f"{row.slew_second / PS:.3f}", f"{row.slew / PS:.3f}", delay, row.source or "-"))
    widths = [max(len(text) for text in column) for column in zip(titles, *lines)]
    numeric = [False, False, True, True, True, True, True, False]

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
