# ------------------------------------------------------------------------------
# skew.py    delay against skew of two switching inputs
# ------------------------------------------------------------------------------

import os
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from .. import kit
from ..devices.netlist import pin_directions, read_cell
from ..library.compare import CompareError, read_tables
from ..spice import SpiceError, numbered_pool, worker_folder
from ..stage import measure
from ..stage.bench import STOP_MARGIN, STOP_SHARE, Graded, bound_of
from ..stage.command import dc_levels
from ..stage.network import GROUND, Element, Pwl, Stage, StageError, bank_of
from ..spice import read_raw, run_deck
from ..stage.reference import Member, fill, probe_waves, pwl_text, run_set, tran_line
from ..stage.solver import Options, SolveError, Watch, solve
from .opensta import StaError, library_units

ROOT = Path(__file__).resolve().parents[2]
EXTRACTED = ROOT / "build" / "extracted"
CASES = ROOT / "tests" / "cases" / "skew" / "a221oi_1.toml"
LIBRARY = ROOT / "build" / "navolt_tt.lib"

CELL        = "a221oi_1"
SKEW_SPAN   = 200e-12
SKEW_POINTS = 17
SLEWS       = (50e-12, 400e-12)
LOADS       = (5e-15, 40e-15)
OUTPUT      = "Y"

# flat time before the earliest input ramp of a curve
LEAD = 50e-12

# the four families of the architecture's Section 8: switching inputs (first, second), their
# edge, the held inputs, and the input whose edge decides the output
FAMILIES = {
    "series":    (("A1", "A2"), "rise", {"B1": 0, "B2": 0, "C1": 0}, "later"),
    "both":      (("A1", "B1"), "fall", {"A2": 1, "B2": 1, "C1": 0}, "later"),
    "either":    (("A1", "B1"), "rise", {"A2": 1, "B2": 1, "C1": 0}, "earlier"),
    "stacks":    (("C1", "A1"), "rise", {"A2": 1, "B1": 0, "B2": 0}, "earlier"),
}


class SkewError(ValueError):
    pass


# ==============================================================================
# Cases
# ==============================================================================

@dataclass(frozen=True)
class Family:
    name: str
    inputs: tuple
    edge: str
    held: dict
    decides: str

    def __hash__(self):
        return hash(self.name)


@dataclass(frozen=True)
class Curve:
    family: Family
    slew: float
    load: float
    skews: tuple

    @property
    def label(self):
        return f"{self.family.name} {self.slew * 1e12:g} ps {self.load * 1e15:g} fF"


def case_text():
    """The committed case list: the families and every curve of 17 skews."""
    skews = np.linspace(-SKEW_SPAN, SKEW_SPAN, SKEW_POINTS)
    lines = [
        "# " + "-" * 78,
        "# a221oi_1.toml    skew curves of a221oi_1",
        "# " + "-" * 78,
        "# Written by navolt skew --write-cases. A positive skew means that the second input",
        "# switches later. Times in s, loads in F.",
        "",
    ]
    for name, (inputs, edge, held, decides) in FAMILIES.items():
        lines += [f"[family.{name}]",
                  f'inputs  = ["{inputs[0]}", "{inputs[1]}"]',
                  f'edge    = "{edge}"',
                  f'decides = "{decides}"',
                  "held    = { " + ", ".join(f"{pin} = {value}" for pin, value in held.items()) + " }",
                  ""]
    for name in FAMILIES:
        for slew in SLEWS:
            for load in LOADS:
                lines += ["[[curve]]",
                          f'family = "{name}"',
                          f"slew   = {slew:.6g}",
                          f"load   = {load:.6g}",
                          "skews  = [" + ", ".join(f"{skew:.6g}" for skew in skews) + "]",
                          ""]
    return "\n".join(lines)


def read_cases(path=CASES):
    path = Path(path)
    if not path.is_file():
        raise SkewError(f"missing skew cases {path}; run navolt skew --write-cases")
    try:
        data = tomllib.loads(path.read_text())
        families = {}
        for name, entry in data["family"].items():
            family = Family(name, tuple(entry["inputs"]), entry["edge"], dict(entry["held"]), entry["decides"])
            if len(family.inputs) != 2 or family.edge not in kit.EDGES or family.decides not in ("later", "earlier"):
                raise SkewError(f"{path}: family {name} is not two inputs, an edge and later or earlier")
            if any(type(value) is not int or value not in (0, 1) for value in family.held.values()):
                raise SkewError(f"{path}: family {name} holds an input at neither 0 nor 1")
            if set(family.inputs) & set(family.held) or family.inputs[0] == family.inputs[1]:
                raise SkewError(f"{path}: family {name} both switches and holds an input")
            families[name] = family
        curves = []
        for entry in data["curve"]:
            if entry["family"] not in families:
                raise SkewError(f"{path}: curve of unknown family {entry['family']}")
            skews = tuple(float(skew) for skew in entry["skews"])
            curve = Curve(families[entry["family"]], float(entry["slew"]), float(entry["load"]), skews)
            numbers = (curve.slew, curve.load) + skews
            if not all(np.isfinite(numbers)) or curve.slew <= 0.0 or curve.load <= 0.0 or not skews \
                    or list(skews) != sorted(set(skews)):
                raise SkewError(f"{path}: curve {curve.label} needs a positive slew and load and rising skews")
            if max(abs(skew) for skew in skews) > SKEW_SPAN * (1.0 + 1e-9):
                raise SkewError(f"{path}: curve {curve.label} reaches past the skew span of "
                                f"{SKEW_SPAN * 1e12:g} ps, for which its inputs are placed")
            curves.append(curve)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError, AttributeError) as error:
        if isinstance(error, SkewError):
            raise
        raise SkewError(f"{path}: {error}") from error
    return curves


# ==============================================================================
# Stimulus and measure
# ==============================================================================

def ramps(curve, header):
    """Each switching input's PWL corners, one row a skew, and the middle of the first input."""
    vdd = header.vdd
    edge = curve.family.edge
    duration = header.ramp_time(curve.slew, edge)
    share = header.delay_level("input", edge) if edge == "rise" else 1.0 - header.delay_level("input", edge)
    middle = LEAD + SKEW_SPAN + share * duration
    low, high = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    skews = np.asarray(curve.skews)
    rows = {}
    for pin, offset in zip(curve.family.inputs, (np.zeros_like(skews), skews)):
        begin = middle + offset - share * duration
        rows[pin] = (np.stack([np.zeros_like(begin), begin, begin + duration], axis=1),
                     np.tile([low, low, high], (len(skews), 1)))
    return rows


def deciding(crossings, decides):
    """The input whose delay-threshold crossing decides the output, and that crossing."""
    if len(crossings) != 2:
        raise SkewError(f"a point needs the crossings of two inputs, not {len(crossings)}")
    ordered = sorted(crossings.items(), key=lambda item: (item[1], item[0]))
    if decides == "later":
        return ordered[-1]
    if decides == "earlier":
        return ordered[0]
    raise SkewError(f"an output is decided by the later or the earlier input, not {decides!r}")


def point_figures(inputs, output, family, header, vdd):
    """Delay from the deciding input's threshold crossing to the output's, and the output slew.

    inputs maps each switching pin to its (times, volts), output is the output's.
    """
    edge = family.edge
    crossings = {pin: measure.crossing(*wave, header.delay_level("input", edge) * vdd, edge)
                 for pin, wave in inputs.items()}
    pin, start = deciding(crossings, family.decides)
    times, volts = output
    out_edge = "fall" if volts[0] > volts[-1] else "rise"
    try:
        end = measure.crossing(times, volts, header.delay_level("output", out_edge) * vdd, out_edge)
        slew = measure.slew(times, volts, header, out_edge, vdd)
    except measure.MeasureError as error:
        raise SkewError(f"{OUTPUT} never completes its edge: {error}") from error
    return pin, end - start, slew


# ==============================================================================
# navolt and ngspice
# ==============================================================================

def output_edge(cell, models, header, family, options):
    """The edge the output makes between the inputs' first and last values; a static output fails."""
    inputs, _ = pin_directions(cell)
    vdd = header.vdd
    first = 0.0 if family.edge == "rise" else vdd
    ends = []
    for level in (first, vdd - first):
        point = {pin: family.held[pin] * vdd for pin in family.held}
        point.update({pin: level for pin in family.inputs})
        if set(point) != set(inputs):
            raise SkewError(f"family {family.name} drives {sorted(point)}, not every input {sorted(inputs)}")
        ends.append(point)
    if OUTPUT not in pin_directions(cell)[1]:
        raise SkewError(f"{cell.name} has no output {OUTPUT}")
    request = SimpleNamespace(cell=cell, inputs=inputs, outputs=[OUTPUT], load=[])
    levels = dc_levels(request, models, vdd, ends, options)[OUTPUT]
    rails = [value > vdd / 2.0 for value in levels]
    if rails[0] == rails[1]:
        raise SkewError(f"family {family.name}: {OUTPUT} rests at {levels[0]:.3f} V and {levels[1]:.3f} V, "
                        f"so the two inputs leave it static")
    return "rise" if rails[1] else "fall"


def drives_of(curve, header, inputs):
    """Pwl drives of every input of a curve's members."""
    vdd = header.vdd
    rows = ramps(curve, header)
    drives = {pin: Pwl(times, values) for pin, (times, values) in rows.items()}
    for pin in inputs:
        if pin not in drives:
            drives[pin] = Pwl([0.0], [[curve.family.held[pin] * vdd]])
    return drives, rows


def navolt_curve(curve, cell, models, header, options=Options()):
    """navolt's delay and slew at every skew of a curve, solved as one batch."""
    inputs, _ = pin_directions(cell)
    edge = output_edge(cell, models, header, curve.family, options)
    members = len(curve.skews)
    load = [Element("c", OUTPUT, GROUND, np.full(members, curve.load))]
    try:
        drives, rows = drives_of(curve, header, inputs)
        stage = Stage(cell, models, header.vdd, drives, load, members=members)
        result = solve(stage, Watch(edges={OUTPUT: [edge] * members}, quiet=True), options)
    except (StageError, SolveError) as error:
        raise SkewError(f"{curve.label}: {error}") from error
    figures, stops = [], []
    for member, skew in enumerate(curve.skews):
        waves = {pin: (rows[pin][0][member], rows[pin][1][member]) for pin in curve.family.inputs}
        output = result.wave(OUTPUT, member)
        figures.append(named(curve, skew, "navolt", point_figures, waves, output, curve.family, header,
                             header.vdd))
        stops.append(float(output[0][-1]))
    return figures, stops, edge


def spice_curve(curve, cell, netlist, header, stops, folder):
    """ngspice's delay and slew at every skew of a curve, all in one session."""
    inputs, _ = pin_directions(cell)
    rows = ramps(curve, header)
    vdd = header.vdd
    members = []
    for member, stop in enumerate(stops):
        drives = {pin: (rows[pin][0][member], rows[pin][1][member]) for pin in curve.family.inputs}
        drives.update({pin: ([0.0], [curve.family.held[pin] * vdd]) for pin in inputs if pin not in drives})
        members.append(Member(drives=drives, loads={OUTPUT: (curve.load, ())},
                              stop=max(stop * STOP_SHARE, stop + STOP_MARGIN)))
    waves = run_set(cell, netlist, header, members, [OUTPUT], folder, name="skew_set")
    figures = []
    for member, wave in enumerate(waves):
        inputs_of = {pin: (rows[pin][0][member], rows[pin][1][member]) for pin in curve.family.inputs}
        figures.append(named(curve, curve.skews[member], "ngspice", point_figures, inputs_of,
                             (wave["time"], wave[OUTPUT]), curve.family, header, vdd))
    return figures


def named(curve, skew, timer, function, *arguments):
    """A point's measure, whose failure names the curve, the skew and the timer."""
    try:
        return function(*arguments)
    except (SkewError, measure.MeasureError) as error:
        raise SkewError(f"{curve.label} at {skew * 1e12:g} ps in {timer}: {error}") from error


# ==============================================================================
# Gate
# ==============================================================================

@dataclass
class Figure(Graded):
    """One delay or slew of one skew point against ngspice, within 5 % or 2 ps."""
    curve: str
    skew: float
    kind: str
    value: float
    reference: float

    @property
    def error(self):
        return self.value - self.reference

    @property
    def bound(self):
        return bound_of(self.reference)


def point_checks(curve, ours, theirs):
    """Delay and slew of every skew against ngspice; the deciding input must be the same."""
    if len(ours) != len(curve.skews) or len(theirs) != len(curve.skews):
        raise SkewError(f"{curve.label}: {len(ours)} and {len(theirs)} points for {len(curve.skews)} skews")
    figures = []
    for skew, (pin, delay, slew), (their_pin, their_delay, their_slew) in zip(curve.skews, ours, theirs):
        if pin != their_pin and abs(skew) > 0.0:
            raise SkewError(f"{curve.label} at {skew * 1e12:g} ps: navolt measures from {pin}, ngspice from "
                            f"{their_pin}")
        for kind, value, reference in (("delay", delay, their_delay), ("slew", slew, their_slew)):
            if not (np.isfinite(value) and np.isfinite(reference)) or reference <= 0.0 or value <= 0.0:
                raise SkewError(f"{curve.label} at {skew * 1e12:g} ps: {kind} {value:.4g} against "
                                f"{reference:.4g} is not a positive time")
            figures.append(Figure(curve.label, skew, kind, value, reference))
    return figures


def worst(figures):
    if not figures:
        raise SkewError("no skew point to judge")
    return max(figures, key=lambda figure: abs(figure.share))


# ==============================================================================
# Single-input delay from the written library
# ==============================================================================

def table_value(values, slews, loads, slew, load):
    """Bilinear interpolation of an NLDM table at one slew and load inside its indices."""
    values = np.asarray(values, dtype=float)
    slews, loads = np.asarray(slews, dtype=float), np.asarray(loads, dtype=float)
    if values.shape != (len(slews), len(loads)) or len(slews) < 2 or len(loads) < 2:
        raise SkewError(f"a table of {values.shape} values does not fill indices of {len(slews)} and {len(loads)}")
    for name, axis, point in (("slew", slews, slew), ("load", loads, load)):
        if not axis[0] <= point <= axis[-1]:
            raise SkewError(f"{name} {point:.6g} lies outside the table's {axis[0]:.6g} to {axis[-1]:.6g}")
    row = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    column = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    along = (slew - slews[row]) / (slews[row + 1] - slews[row])
    across = (load - loads[column]) / (loads[column + 1] - loads[column])
    corners = values[row:row + 2, column:column + 2]
    return float((1 - along) * ((1 - across) * corners[0, 0] + across * corners[0, 1])
                 + along * ((1 - across) * corners[1, 0] + across * corners[1, 1]))


def single_when(cell_inputs, pin, family, decides):
    """The Liberty when of the deciding pin's arc, with the other switching input at the value
    it holds while the deciding one switches."""
    other, = [name for name in family.inputs if name != pin]
    before = 0 if family.edge == "rise" else 1
    values = dict(family.held)
    values[other] = 1 - before if decides == "later" else before
    return "&".join(name if values[name] else f"!{name}" for name in cell_inputs if name != pin)


def single_delays(tables, units, cell, cell_inputs, curve, edge):
    """The library's delay of each switching input's arc alone, at the curve's slew and load.
    units holds the library's time and capacitance units in s and F."""
    kind = f"cell_{edge}"
    found = {}
    for pin in curve.family.inputs:
        when = single_when(cell_inputs, pin, curve.family, curve.family.decides)
        key = (cell, OUTPUT, pin, when, kind)
        if key not in tables:
            raise SkewError(f"the library has no {kind} of {cell} {pin} to {OUTPUT} when {when}")
        table = tables[key]
        found[pin] = table_value(table.values, table.indices[0] * units.time,
                                 table.indices[1] * units.capacitance, curve.slew, curve.load) * units.time
    return found


# ==============================================================================
# Report
# ==============================================================================

PLOT_WIDTH = 56


def curve_lines(curve, ours, theirs, singles, figures):
    """Table and text plot of one curve beside the single-input delay of each deciding input."""
    share = {(figure.skew, figure.kind): figure.share for figure in figures}
    lines = [f"{curve.label}: inputs {curve.family.inputs[0]} then {curve.family.inputs[1]} "
             f"{curve.family.edge}, held " + ", ".join(f"{pin}={value}" for pin, value in curve.family.held.items())
             + f", decided by the {curve.family.decides} input",
             f"{'skew':>7s} {'from':4s} {'ngspice':>8s} {'navolt':>8s} {'share':>6s} {'alone':>8s}"
             f" {'slew ng':>8s} {'navolt':>8s} {'share':>6s}   (ps)"]
    for skew, (pin, delay, slew), (_, their_delay, their_slew) in zip(curve.skews, ours, theirs):
        lines.append(f"{skew * 1e12:7.0f} {pin:4s} {their_delay * 1e12:8.2f} {delay * 1e12:8.2f} "
                     f"{share[(skew, 'delay')]:6.2f} {singles[alone(curve, pin, skew, singles)] * 1e12:8.2f} "
                     f"{their_slew * 1e12:8.2f} "
                     f"{slew * 1e12:8.2f} {share[(skew, 'slew')]:6.2f}")

    # text plot: n navolt, s ngspice, * both, | the single-input delay of the deciding input
    values = [delay for _, delay, _ in ours] + [delay for _, delay, _ in theirs] + list(singles.values())
    low, high = min(values), max(values)
    span = max(high - low, 1e-15)

    def column(value):
        return int(round((value - low) / span * (PLOT_WIDTH - 1)))

    lines.append(f"{'':12s}{low * 1e12:<{PLOT_WIDTH // 2}.1f}{high * 1e12:>{PLOT_WIDTH - PLOT_WIDTH // 2}.1f} ps")
    for skew, (pin, delay, _), (_, their_delay, _) in zip(curve.skews, ours, theirs):
        row = [" "] * PLOT_WIDTH
        row[column(singles[alone(curve, pin, skew, singles)])] = "|"
        ours_at, theirs_at = column(delay), column(their_delay)
        row[theirs_at] = "s"
        row[ours_at] = "*" if ours_at == theirs_at else "n"
        lines.append(f"{skew * 1e12:7.0f} ps  {''.join(row)}")

    for name, points in (("ngspice", theirs), ("navolt", ours)):
        largest, at, pin = multiple_input_effect(curve, points, singles)
        lines.append(f"multiple-input effect in {name}: {largest * 1e12:+.2f} ps "
                     f"({100.0 * largest / singles[pin]:+.1f} % of {pin} alone) at {at * 1e12:g} ps skew")
    return lines


def alone(curve, pin, skew, singles):
    """The input whose single-input delay a point is set beside. At zero skew both inputs cross
    together, so the faster arc stands for an output that the earlier input decides and the
    slower for one that the later input decides."""
    if skew != 0.0:
        return pin
    pick = min if curve.family.decides == "earlier" else max
    return pick(sorted(curve.family.inputs), key=lambda name: singles[name])


def multiple_input_effect(curve, points, singles):
    """The largest difference between a curve and the single-input delay of each point's
    deciding input, with its skew and that input; the earlier skew on a tie."""
    effect = []
    for skew, (pin, delay, _) in zip(curve.skews, points):
        pin = alone(curve, pin, skew, singles)
        effect.append((delay - singles[pin], skew, pin))
    return max(effect, key=lambda item: (abs(item[0]), -item[1]))


# ==============================================================================
# Tied inputs
# ==============================================================================

def tied_delay(cell, netlist, header, curve, stop, folder):
    """ngspice's delay with the curve's two inputs tied to one source, from its crossing."""
    vdd = header.vdd
    first, second = curve.family.inputs
    times, volts = (row[len(curve.skews) // 2] for row in ramps(curve, header)[first])
    sources = [f"vin_{first.lower()} {first} 0 pwl({pwl_text(times, volts)})",
               f"vtie {second} {first} 0"]
    sources += [f"vin_{pin.lower()} {pin} 0 {value * vdd:g}" for pin, value in curve.family.held.items()]
    text = fill(cell, netlist, header, sources, [f"cload {OUTPUT} 0 {curve.load:.6e}"],
                [f"v({first})", f"v({second})", f"v({OUTPUT})"], [tran_line(stop), "write tied.raw"])
    run_deck(text, folder, name="tied")
    path = Path(folder) / "tied.raw"
    wave = probe_waves(read_raw(path)[-1]["vectors"], [first, second, OUTPUT], path)
    inputs = {pin: (wave["time"], wave[pin]) for pin in (first, second)}
    return point_figures(inputs, (wave["time"], wave[OUTPUT]), curve.family, header, vdd)[1]


def alone_delay(cell, netlist, header, curve, stop, folder):
    """ngspice's delay of the first input switching alone, the second held where it starts."""
    inputs, _ = pin_directions(cell)
    vdd = header.vdd
    first, second = curve.family.inputs
    times, volts = (row[len(curve.skews) // 2] for row in ramps(curve, header)[first])
    drives = {first: (times, volts), second: ([0.0], [volts[0]])}
    drives.update({pin: ([0.0], [curve.family.held[pin] * vdd]) for pin in inputs if pin not in drives})
    wave, = run_set(cell, netlist, header, [Member(drives, {OUTPUT: (curve.load, ())}, stop)], [OUTPUT],
                    folder, name="alone")
    edge = curve.family.edge
    start = measure.crossing(times, volts, header.delay_level("input", edge) * vdd, edge)
    out_edge = "fall" if wave[OUTPUT][0] > wave[OUTPUT][-1] else "rise"
    end = measure.crossing(wave["time"], wave[OUTPUT], header.delay_level("output", out_edge) * vdd, out_edge)
    return end - start


# ==============================================================================
# Check
# ==============================================================================

# the cell and models for every forked worker, set before the pool starts
SHARED = {}


def curve_job(curve):
    """navolt's batch and ngspice's session of one curve."""
    cell, netlist, models, header = (SHARED[key] for key in ("cell", "netlist", "models", "header"))
    started = time.perf_counter()
    ours, stops, edge = navolt_curve(curve, cell, models, header)
    seconds = time.perf_counter() - started
    folder = worker_folder() / curve.label.replace(" ", "_")
    return ours, edge, spice_curve(curve, cell, netlist, header, stops, folder), seconds, max(stops)


def check(models, header, folder, workers, cases=CASES, library=LIBRARY, log=print):
    """Every skew point against ngspice, each curve beside the library's single-input delay,
    and the tied-input speed-up against a second ngspice run. Returns the failed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    curves = read_cases(cases)
    name = kit.full_name(CELL)
    netlist = EXTRACTED / f"{name}.spice"
    if not netlist.is_file():
        raise SkewError(f"missing extracted netlist {netlist}; run make extract")
    cell = read_cell(netlist, name)
    inputs, _ = pin_directions(cell)
    try:
        units = library_units(library)
        tables = read_tables(library)
    except (StaError, CompareError) as error:
        raise SkewError(str(error)) from error

    # the bank is stacked before the workers fork, so that they share it
    bank_of(models)
    SHARED.update(cell=cell, netlist=netlist, models=models, header=header)
    started = time.perf_counter()
    try:
        with numbered_pool(max(1, min(workers, len(curves))), folder / "runs") as mapped:
            results = mapped(curve_job, curves)
    except SpiceError as error:
        raise SkewError(f"ngspice: {error}") from error
    wall = time.perf_counter() - started

    lines, figures, effects = [], [], []
    for curve, (ours, edge, theirs, _, _) in zip(curves, results):
        checks = point_checks(curve, ours, theirs)
        singles = single_delays(tables, units, name, inputs, curve, edge)
        lines += curve_lines(curve, ours, theirs, singles, checks) + [""]
        figures += checks
        effects.append((curve, multiple_input_effect(curve, theirs, singles)))
    points = sum(len(curve.skews) for curve in curves)
    lines.insert(0, f"skew: {points} points in {len(curves)} curves of {name}, navolt "
                    f"{sum(item[3] for item in results):.0f} s of solves, {wall:.0f} s wall on {workers} workers")
    lines.insert(1, "")

    # tied inputs at zero skew, the lightest point of the either family
    curve = tied_curve(curves)
    ours, _, _, _, stop = results[curves.index(curve)]
    zero = curve.skews.index(0.0) if 0.0 in curve.skews else None
    if zero is None:
        raise SkewError(f"{curve.label} has no point at zero skew")
    stop = max(stop * STOP_SHARE, stop + STOP_MARGIN)
    tied = tied_delay(cell, netlist, header, curve, stop, folder / "tied")
    alone = alone_delay(cell, netlist, header, curve, stop, folder / "alone")
    singles = single_delays(tables, units, name, inputs, curve, results[curves.index(curve)][1])
    first = curve.family.inputs[0]
    speedup = Figure(curve.label, 0.0, "speed-up", singles[first] - ours[zero][1], alone - tied)
    lines += [f"tied inputs, {curve.label}: ngspice {first} alone {alone * 1e12:.2f} ps, tied "
              f"{tied * 1e12:.2f} ps, speed-up {speedup.reference * 1e12:.2f} ps; navolt at zero skew "
              f"{ours[zero][1] * 1e12:.2f} ps against the library's {singles[first] * 1e12:.2f} ps alone, "
              f"speed-up {speedup.value * 1e12:.2f} ps; {speedup.share:+.2f} of the bound", ""]

    # gate
    failed = [figure for figure in figures + [speedup] if not figure.passed]
    for kind in ("delay", "slew"):
        found = worst([figure for figure in figures if figure.kind == kind])
        lines.append(f"worst {kind}: {found.curve} at {found.skew * 1e12:g} ps, navolt "
                     f"{found.value * 1e12:.2f} ps against {found.reference * 1e12:.2f} ps, "
                     f"{found.share:+.2f} of the bound")
    largest = largest_effect(effects)
    lines.append(f"largest multiple-input effect: {largest[0].label}, {largest[1][0] * 1e12:+.2f} ps at "
                 f"{largest[1][1] * 1e12:g} ps skew")
    for figure in failed:
        lines.append(f"FAIL {figure.curve} at {figure.skew * 1e12:g} ps: {figure.kind} navolt "
                     f"{figure.value * 1e12:.2f} ps against {figure.reference * 1e12:.2f} ps, "
                     f"{figure.share:+.2f} of the bound")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    return failed


def tied_curve(curves):
    """The either-family curve of the fastest slew and, among those, the lightest load."""
    either = [curve for curve in curves if curve.family.name == "either"]
    if not either:
        raise SkewError("the cases hold no curve of the either family for the tied-input check")
    return min(either, key=lambda curve: (curve.slew, curve.load))


def largest_effect(effects):
    """The (curve, effect) whose multiple-input effect is largest either way; the first on a tie."""
    if not effects:
        raise SkewError("no curve to weigh")
    return max(effects, key=lambda item: abs(item[1][0]))


def command(arguments, load_models, header):
    """navolt skew: the committed curves against ngspice, or --write-cases to write them."""
    if arguments.write_cases:
        CASES.parent.mkdir(parents=True, exist_ok=True)
        CASES.write_text(case_text() + "\n")
        print(f"skew: wrote {CASES.relative_to(ROOT)}")
        return 0
    workers = arguments.jobs or len(os.sched_getaffinity(0))
    failed = check(load_models(), header, Path(arguments.folder), workers, cases=Path(arguments.cases))
    print(f"skew: {'pass' if not failed else f'FAIL, {len(failed)} figures outside 5 % or 2 ps'}")
    return 1 if failed else 0
