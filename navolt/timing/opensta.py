# ------------------------------------------------------------------------------
# opensta.py    OpenSTA path runs and report readers
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from navolt import kit

STA = "sta"
SCRIPT = Path(__file__).resolve().parents[2] / "sta" / "path.tcl"
RUN_TIMEOUT = 600
EDGES = ("rise", "fall")
EDGE_MARKS = {"^": "rise", "v": "fall"}
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class StaError(RuntimeError):
    pass


@dataclass(frozen=True)
class Units:
    time: float           # s per unit
    capacitance: float    # F per unit


@dataclass(frozen=True)
class StaCase:
    top: str
    input: str
    output: str
    side: dict            # port -> 0 or 1
    slew: float           # s, 20 % to 80 % of the input ramp
    load: float           # F, on the output port
    arcs: tuple = ()      # (from pin, to pin) of every timed arc
    nets: tuple = ()


@dataclass(frozen=True)
class Point:
    pin: str
    edge: str
    increment: float
    arrival: float
    slew: float
    capacitance: float | None


@dataclass(frozen=True)
class ArcTiming:
    input_edge: str
    input_slew: float
    load: float           # total_output_net_capacitance of the table look-up
    ceff: float | None    # effective capacitance, printed with parasitics only
    delay: float
    slew: float


@dataclass(frozen=True)
class Dcalc:
    from_pin: str
    to_pin: str
    sense: str
    condition: str | None
    rise: ArcTiming | None    # by output edge
    fall: ArcTiming | None


@dataclass(frozen=True)
class NetReport:
    net: str
    pin: tuple            # F, (least, greatest) over rise and fall
    wire: tuple
    total: tuple


@dataclass
class Reports:
    folder: Path
    log: str
    paths: dict = field(default_factory=dict)    # input edge -> list of Point
    arcs: dict = field(default_factory=dict)     # (from pin, to pin) -> Dcalc
    nets: dict = field(default_factory=dict)     # net -> NetReport
    annotated: list = field(default_factory=list)  # (from pin, to pin, condition) of every SDF arc


# ==============================================================================
# Case file
# ==============================================================================

def unit_scale(text, symbol):
    match = re.fullmatch(rf"\s*([0-9.]+)\s*([fpnum]?){symbol}\s*", text, re.IGNORECASE)
    if match is None:
        raise StaError(f"unit {text!r} is not in {symbol}")
    return float(match.group(1)) * PREFIXES[match.group(2).lower()]


def library_units(liberty):
    path = Path(liberty)
    if not path.is_file():
        raise StaError(f"missing Liberty file {path}")
    try:
        library = parse_liberty(kit.header_text(path.read_text()))
        time_unit = str(library["time_unit"]).strip('"')
        load_unit = library["capacitive_load_unit"]
        capacitance = float(load_unit[0]) * unit_scale("1" + str(load_unit[1]).strip('"'), "f")
    except StaError:
        raise
    except Exception as error:
        raise StaError(f"{path}: no readable time_unit or capacitive_load_unit ({error})") from error
    return Units(time=unit_scale(time_unit, "s"), capacitance=capacitance)


def tcl_list(items):
    return "{" + " ".join(items) + "}"


def case_lines(case, liberty):
    """The Tcl case file that sta/path.tcl sources, in the Liberty's own units."""
    units = library_units(liberty)
    header = kit.read_header(liberty)

    # A table index is the time between the slew thresholds divided by
    # slew_derate_from_library, so the ramp's 20 % to 80 % time is divided by it.
    transition = case.slew / header.slew_derate_from_library / units.time
    load = case.load / units.capacitance

    side = tcl_list(f"{{{port} {int(value)}}}" for port, value in case.side.items())
    arcs = tcl_list(f"{{{start} {end}}}" for start, end in case.arcs)
    return [
        f"# case of {case.top}, written by navolt",
        f"set top        {case.top}",
        f"set input      {case.input}",
        f"set output     {case.output}",
        f"set transition {transition:.9g}",
        f"set load       {load:.9g}",
        f"set side       {side}",
        f"set arcs       {arcs}",
        f"set nets       {tcl_list(case.nets)}",
    ]


# ==============================================================================
# Run
# ==============================================================================

LOG_FAILURES = re.compile(r"^\s*(Warning|Error)\b", re.MULTILINE)


def check_log(text):
    found = LOG_FAILURES.search(text)
    if found:
        line = text[found.start():].strip().splitlines()[0]
        raise StaError(f"OpenSTA: {line}")


def arc_report_name(start, end):
    return f"arc_{start.replace('/', '_')}_{end.split('/')[-1]}.rpt"


def read_report(folder, name):
    path = Path(folder) / name
    if not path.is_file():
        raise StaError(f"OpenSTA wrote no {path}")
    return path.read_text()


def run_script(script, folder, variables, log_name):
    """Run an OpenSTA script in its folder with the given environment variables, keep its log
    there and fail on any warning or error in it."""
    sta = shutil.which(STA)
    if sta is None:
        raise StaError("sta is not on the path")
    env = os.environ.copy()
    env.update(variables)
    try:
        done = subprocess.run([sta, "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=folder, env=env, capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise StaError(f"sta timed out after {RUN_TIMEOUT} s in {folder}") from error
    log = done.stdout + done.stderr
    (Path(folder) / log_name).write_text(log)
    check_log(log)
    if done.returncode != 0:
        raise StaError(f"sta exited with {done.returncode}, see {Path(folder) / log_name}")
    return log


def run_sta(liberty, verilog, case, folder, spef=None, sdf=None):
    """Time the path of a case with sta/path.tcl and read every report it writes."""
    if spef is not None and sdf is not None:
        raise StaError("a run takes SPEF or SDF, not both")
    inputs = {"NAVOLT_LIBERTY": liberty, "NAVOLT_VERILOG": verilog, "NAVOLT_SPEF": spef, "NAVOLT_SDF": sdf}
    for name, path in inputs.items():
        if path is not None and not Path(path).is_file():
            raise StaError(f"missing {name[7:].lower()} file {path}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.rpt"):
        stale.unlink()
    case_file = folder / "case.tcl"
    case_file.write_text("\n".join(case_lines(case, liberty)) + "\n")

    variables = {name: str(Path(path).resolve()) for name, path in inputs.items() if path is not None}
    variables.update({name: "" for name, path in inputs.items() if path is None})
    variables.update({"NAVOLT_CASE": str(case_file), "NAVOLT_REPORT": str(folder)})
    log = run_script(SCRIPT, folder, variables, "sta.log")

    # the reports must be in the Liberty's units, in which the case was written
    reports = Reports(folder=folder, log=log)
    units = library_units(liberty)
    for edge in EDGES:
        text = read_report(folder, f"path_{edge}.rpt")
        if report_units(text) != units:
            raise StaError(f"path_{edge}.rpt is not in the units of {liberty}")
        reports.paths[edge] = read_path(text)
    if sdf is None:
        for start, end in case.arcs:
            reports.arcs[(start, end)] = read_dcalc(read_report(folder, arc_report_name(start, end)))
        for net in case.nets:
            reports.nets[net] = read_net(read_report(folder, f"net_{net}.rpt"))
    else:
        reports.annotated = read_annotated(read_report(folder, "annotated.rpt"))
    return reports


# ==============================================================================
# Report readers
# ==============================================================================

NUMBER = r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?"
UNIT_LINE = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance)\s+(\S+)\s*$")


def report_units(text):
    """Units of the report_units lines that open every report."""
    found = {}
    for line in text.splitlines():
        match = UNIT_LINE.match(line)
        if match is None:
            if found:
                break
            continue
        found[match.group(1)] = match.group(2)
    if "time" not in found or "capacitance" not in found:
        raise StaError("report does not open with the time and capacitance units")
    return Units(time=unit_scale(found["time"], "s"), capacitance=unit_scale(found["capacitance"], "f"))


def body_lines(text):
    """Lines after the units header."""
    lines = text.splitlines()
    index = 0
    while index < len(lines) and (UNIT_LINE.match(lines[index]) or not lines[index].strip()):
        index += 1
    return lines[index:]


# ------------------------------------------------------------------------------
# report_checks
# ------------------------------------------------------------------------------

PATH_HEADER = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): .+$")
EXTERNAL_DELAY = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+[\^v]\s+input external delay$")
PATH_ROW = re.compile(rf"^\s*((?:{NUMBER}\s+){{2,4}})([\^v])\s+(\S+)(?:\s+\((.+)\))?\s*$")


def read_path(text):
    """Points of one report_checks path with the fields cap and slew, in seconds and farads."""
    units = report_units(text)
    if "No paths found" in text:
        raise StaError("OpenSTA found no path (No paths found)")
    lines = body_lines(text)
    if sum(line.startswith("Startpoint:") for line in lines) != 1:
        raise StaError("report holds no path or more than one")

    points = []
    arrival = None
    columns = None
    rules = 0
    for number, line in enumerate(lines, 1):
        stripped = line.strip()
        if not stripped or PATH_HEADER.match(stripped) or stripped == "(Path is unconstrained)":
            continue
        if set(stripped) == {"-"}:
            rules += 1
            continue
        if stripped.split()[-1] == "Description":
            columns = stripped.split()[:-1]
            continue
        if stripped.endswith("data arrival time"):
            values = stripped.split()
            if len(values) != 4 or arrival is not None:
                raise StaError(f"path line {number} is not an arrival: {line!r}")
            arrival = float(values[0]) * units.time
            continue
        if EXTERNAL_DELAY.match(line):
            continue
        match = PATH_ROW.match(line)
        if match is None or columns is None:
            raise StaError(f"path line {number} is not understood: {line!r}")
        values = [float(value) for value in match.group(1).split()]
        points.append(path_point(values, match.group(3), EDGE_MARKS[match.group(2)], units, line))

    if columns != ["Cap", "Slew", "Delay", "Time"]:
        raise StaError(f"path columns are {columns}, not Cap Slew Delay Time")
    if arrival is None or rules < 2:
        raise StaError("path report is cut (no data arrival time)")
    if not points:
        raise StaError("path report holds no pin")
    if abs(points[-1].arrival - arrival) > 0.5e-4 * units.time:
        raise StaError("data arrival time is not the arrival of the last pin")
    return points


def path_point(values, pin, edge, units, line):
    # the Cap column is empty on input pins
    if len(values) == 4:
        capacitance, slew, increment, arrival = values
        capacitance *= units.capacitance
    elif len(values) == 3:
        capacitance = None
        slew, increment, arrival = values
    else:
        raise StaError(f"path line has no slew: {line!r}")
    return Point(pin=pin, edge=edge, increment=increment * units.time, arrival=arrival * units.time,
                 slew=slew * units.time, capacitance=capacitance)


# ------------------------------------------------------------------------------
# report_edges and report_dcalc
# ------------------------------------------------------------------------------

EDGE_HEAD = re.compile(r"^(\S+) -> (\S+) (\w+)$")
EDGE_DELAY = re.compile(rf"^\s+([\^v]) -> ([\^v]) ({NUMBER}):({NUMBER})( disabled)?$")
ARC_HEAD = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
PI_MODEL = re.compile(rf"^Pi model C2=({NUMBER}) Rpi=({NUMBER}) C1=({NUMBER}), Ceff=({NUMBER})$")
TABLE_AXIS = re.compile(rf"^(?:-------|\|)\s+(input_net_transition|total_output_net_capacitance) = ({NUMBER})$")
TABLE_LINE = re.compile(rf"^(?:\|(?:\s+{NUMBER})*|v\s+-+|{NUMBER} \|(?:\s+{NUMBER})*)$")
RESULT = re.compile(rf"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew) = ({NUMBER})$")
DCALC_HEAD = re.compile(r"^(Library|Cell|Arc sense|Arc type): (.+)$")
PVT_LINE = re.compile(rf"^P = {NUMBER} V = {NUMBER} T = {NUMBER}$")


@dataclass
class Edge:
    start: str
    end: str
    disabled: bool = False
    condition: str | None = None
    delays: dict = field(default_factory=dict)    # (input edge, output edge) -> delay, None if disabled


@dataclass
class ArcSet:
    sense: str
    arcs: list = field(default_factory=list)


def read_dcalc(text):
    """The one enabled edge of a report_edges and report_dcalc pair of one arc."""
    units = report_units(text)
    edges = []
    sets = []
    arc = None
    for number, line in enumerate(body_lines(text), 1):
        stripped = line.strip()
        if not stripped or set(stripped) == {"."}:
            continue

        # report_edges
        match = EDGE_HEAD.match(line)
        if match and not line.startswith(" "):
            edges.append(Edge(match.group(1), match.group(2)))
            continue
        if line.startswith("  ") and edges and not sets:
            if stripped.startswith("Disabled"):
                edges[-1].disabled = True
                continue
            if stripped.startswith("Condition: "):
                edges[-1].condition = stripped[len("Condition: "):]
                continue
            match = EDGE_DELAY.match(line)
            if match:
                key = (EDGE_MARKS[match.group(1)], EDGE_MARKS[match.group(2)])
                edges[-1].delays[key] = None if match.group(5) else float(match.group(4))
                continue

        # report_dcalc
        match = DCALC_HEAD.match(line)
        if match:
            if match.group(1) == "Library":
                sets.append(ArcSet(sense=""))
            elif not sets:
                raise StaError(f"dcalc line {number} comes before its Library line: {line!r}")
            elif match.group(1) == "Arc sense":
                sets[-1].sense = match.group(2)
            continue
        match = ARC_HEAD.match(line)
        if match and sets:
            arc = {"input_edge": EDGE_MARKS[match.group(2)], "output_edge": EDGE_MARKS[match.group(4)]}
            sets[-1].arcs.append(arc)
            continue
        if arc is None:
            raise StaError(f"dcalc line {number} is not understood: {line!r}")
        match = PI_MODEL.match(line)
        if match:
            arc["ceff"] = float(match.group(4)) * units.capacitance
            continue
        match = TABLE_AXIS.match(line)
        if match:
            # the slew table repeats the axes of the delay table
            if match.group(1) == "input_net_transition":
                arc.setdefault("input_slew", float(match.group(2)) * units.time)
            else:
                arc.setdefault("load", float(match.group(2)) * units.capacitance)
            continue
        match = RESULT.match(line)
        if match:
            if match.group(1) in ("Delay", "Slew"):
                arc[match.group(1).lower()] = float(match.group(2)) * units.time
            continue
        if TABLE_LINE.match(stripped) or PVT_LINE.match(stripped):
            continue
        raise StaError(f"dcalc line {number} is not understood: {line!r}")

    return enabled_arc(edges, sets, units)


def enabled_arc(edges, sets, units):
    if not edges:
        raise StaError("dcalc report holds no report_edges part")
    if len(edges) != len(sets):
        raise StaError(f"report_edges lists {len(edges)} edges and report_dcalc {len(sets)}")
    enabled = [index for index, edge in enumerate(edges) if not edge.disabled]
    if len(enabled) != 1:
        raise StaError(f"{len(enabled)} of {len(edges)} edges {edges[0].start} -> {edges[0].end} are enabled, not 1")

    # the two reports must list the edges in one order, which their delays show
    for edge, arc_set in zip(edges, sets):
        printed = {(arc["input_edge"], arc["output_edge"]): arc.get("delay") for arc in arc_set.arcs}
        if set(printed) != set(edge.delays):
            raise StaError(f"edge {edge.start} -> {edge.end} has other transitions in report_dcalc")
        for key, delay in edge.delays.items():
            if delay is None:
                continue
            if printed[key] is None or abs(printed[key] - delay * units.time) > 0.5e-4 * units.time:
                raise StaError(f"edge {edge.start} -> {edge.end} {key} is {delay} in report_edges "
                               f"and not in report_dcalc")

    edge = edges[enabled[0]]
    by_output = {}
    for arc in sets[enabled[0]].arcs:
        missing = [key for key in ("input_slew", "load", "delay", "slew") if key not in arc]
        if missing:
            raise StaError(f"arc {edge.start} -> {edge.end} lacks {', '.join(missing)}")
        if arc["output_edge"] in by_output:
            raise StaError(f"arc {edge.start} -> {edge.end} gives the output {arc['output_edge']} twice")
        by_output[arc["output_edge"]] = ArcTiming(
            input_edge=arc["input_edge"], input_slew=arc["input_slew"], load=arc["load"],
            ceff=arc.get("ceff"), delay=arc["delay"], slew=arc["slew"])
    return Dcalc(from_pin=edge.start, to_pin=edge.end, sense=sets[enabled[0]].sense, condition=edge.condition,
                 rise=by_output.get("rise"), fall=by_output.get("fall"))


# ------------------------------------------------------------------------------
# report_net
# ------------------------------------------------------------------------------

NET_VALUE = re.compile(rf"^ (Pin|Wire|Total) capacitance: ({NUMBER})(?:-({NUMBER}))?$")
NET_COUNT = re.compile(r"^ Number of (drivers|loads|pins): \d+$")


def read_net(text):
    """Pin, wire and total capacitance of one report_net, in farads."""
    units = report_units(text)
    name = None
    values = {}
    section = None
    for number, line in enumerate(body_lines(text), 1):
        if not line.strip():
            continue
        if line.startswith("Net "):
            if name is not None:
                raise StaError("report holds more than one net")
            name = line[4:].strip()
            continue
        match = NET_VALUE.match(line)
        if match:
            first = float(match.group(2)) * units.capacitance
            second = float(match.group(3)) * units.capacitance if match.group(3) else first
            values[match.group(1).lower()] = (min(first, second), max(first, second))
            continue
        if NET_COUNT.match(line):
            continue
        if line in ("Driver pins", "Load pins"):
            section = line
            continue
        if section is not None and line.startswith(" "):
            continue
        raise StaError(f"net line {number} is not understood: {line!r}")
    if name is None:
        raise StaError("report holds no Net line")
    missing = [kind for kind in ("pin", "wire", "total") if kind not in values]
    if missing:
        raise StaError(f"net {name} lacks the {', '.join(missing)} capacitance")
    return NetReport(net=name, **values)


ANNOTATED_HEAD = re.compile(r"^Annotated Arcs$")
ANNOTATED_ARC = re.compile(r"^ (delay|internal net|primary input net|primary output net)\s+(\S+) -> (\S+)\s*(.*?)\s*$")
ANNOTATED_COUNT = re.compile(r"^(cell arcs|internal net arcs|net arcs from primary inputs|net arcs to primary outputs"
                             r"|)\s+\d+\s+\d+\s+\d+$")
ANNOTATED_TABLE = re.compile(r"^(\s*Not\s*|Delay type\s+Total\s+Annotated\s+Annotated|-+)$")


def read_annotated(text):
    """(from pin, to pin, condition or None) of every arc that report_annotated_delay lists as
    annotated."""
    lines = body_lines(text)
    heads = [number for number, line in enumerate(lines) if ANNOTATED_HEAD.match(line)]
    if len(heads) != 1:
        raise StaError("report_annotated_delay has no Annotated Arcs section")
    for line in lines[:heads[0]]:
        if line.strip() and not (ANNOTATED_COUNT.match(line) or ANNOTATED_TABLE.match(line)):
            raise StaError(f"report_annotated_delay line not understood: {line!r}")
    arcs = []
    for line in lines[heads[0] + 1:]:
        if not line.strip():
            continue
        match = ANNOTATED_ARC.match(line)
        if match is None:
            raise StaError(f"report_annotated_delay line not understood: {line!r}")
        arcs.append((match.group(2), match.group(3), match.group(4) or None))
    return arcs
