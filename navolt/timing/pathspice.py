# ------------------------------------------------------------------------------
# pathspice.py    the path's wiring by way of OpenSTA's deck
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import Cell, NetlistError, parse_value, read_cell
from ..spice import SpiceError, numbered_pool, worker_folder
from ..stage import measure
from ..stage.measure import MeasureError
from ..stage.network import GROUND, Element, Pwl, Stage, StageError
from ..stage.reference import OPTIONS, pwl_text, tran_line
from ..stage.solver import Options, SolveError, Watch, solve
from .opensta import StaCase, StaError, case_lines, run_script
from .path import Check, PathError, edge_of, gate_lines, load_chain, long_net, sta_name
from .reference import EXTRACTED, MAX_STEP, PathDeckError, netlist_paths, run_path, run_waves

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "path_spice.tcl"

WIRING_BOUND = 0.01
SOURCE_OHMS  = 1e3
STEP_RISE    = 1e-15
# a step deck runs this many times the net's total RC with the source
STEP_SPAN    = 10

STUBS    = "stubs.sp"
MODELS   = "models.sp"
PATH_RAW = "path.raw"


class PathSpiceError(RuntimeError):
    pass


# ==============================================================================
# Files for write_path_spice
# ==============================================================================

def stub_text(cells, netlists=EXTRACTED):
    """Each cell's .subckt line, with the ports of its extracted netlist, and .ends.

    write_path_spice reads this file itself and takes the last word of a Magic
    capacitor line for a subcircuit name, so the extracted netlists cannot go in.
    """
    try:
        paths = netlist_paths(dict.fromkeys(cells), netlists)
        subckts = [read_cell(path, kit.full_name(cell)) for cell, path in paths.items()]
    except (PathDeckError, NetlistError) as error:
        raise PathSpiceError(str(error)) from error
    lines = []
    for subckt in subckts:
        lines += [f".subckt {subckt.name} {' '.join(subckt.ports)}", ".ends", ""]
    return "\n".join(lines)


def model_text():
    return f'.lib "{kit.model_library()}" tt\n'


def written_deck(folder, stem):
    """The deck and subcircuit file that OpenSTA wrote for a stem.

    OpenSTA 3.1.0 numbers every path it writes, so path_rise becomes path_rise_1.sp
    and path_rise_1.subckt.
    """
    folder = Path(folder)
    decks = sorted(folder.glob(f"{stem}_*.sp"))
    if not decks:
        raise PathSpiceError(f"OpenSTA wrote no deck {stem}_1.sp in {folder}")
    if len(decks) > 1:
        raise PathSpiceError(f"OpenSTA wrote {len(decks)} decks for {stem} in {folder}, not one")
    subckts = decks[0].with_suffix(".subckt")
    if not subckts.is_file():
        raise PathSpiceError(f"OpenSTA wrote no {subckts.name} beside {decks[0].name}")
    return decks[0], subckts


def write_path_deck(liberty, verilog, spef, case, edge, cells, folder, netlists=EXTRACTED):
    """Run sta/path_spice.tcl for one input edge. Returns the deck and subcircuit file paths."""
    kit.check_edge(edge)
    inputs = {"NAVOLT_LIBERTY": liberty, "NAVOLT_VERILOG": verilog, "NAVOLT_SPEF": spef}
    for name, path in inputs.items():
        if not Path(path).is_file():
            raise PathSpiceError(f"missing {name[7:].lower()} file {path}")
    if not SCRIPT.is_file():
        raise PathSpiceError(f"missing script {SCRIPT}")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stem = f"path_{edge}"
    for stale in [*folder.glob(f"{stem}_*.sp"), *folder.glob(f"{stem}_*.subckt")]:
        stale.unlink()
    try:
        (folder / "case.tcl").write_text("\n".join(case_lines(case, liberty)) + "\n")
    except StaError as error:
        raise PathSpiceError(str(error)) from error
    (folder / STUBS).write_text(stub_text(cells, netlists))
    (folder / MODELS).write_text(model_text())

    # Names inside the folder are given relative to it, so the deck reads the same
    # wherever it was written.
    variables = {name: str(Path(path).resolve()) for name, path in inputs.items()}
    variables.update({"NAVOLT_CASE": "case.tcl", "NAVOLT_EDGE": edge, "NAVOLT_DECK": stem,
                      "NAVOLT_STUBS": STUBS, "NAVOLT_MODELS": MODELS})
    try:
        run_script(SCRIPT, folder, variables, f"{stem}.log")
    except StaError as error:
        raise PathSpiceError(str(error)) from error
    return written_deck(folder, stem)


# ==============================================================================
# Deck rewrite
# ==============================================================================

@dataclass
class Deck:
    text: str
    nodes: list        # printed by OpenSTA, in its names
    stop: float
    source: tuple      # (times, volts) of OpenSTA's input source


def statements(text):
    """Physical lines grouped into statements, each with its text joined over + lines."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and found and not found[-1][1].startswith("*"):
            found[-1][0].append(line)
            found[-1][1] += " " + stripped[1:]
        else:
            found.append([[line], stripped])
    return [(lines, joined) for lines, joined in found]


def unquoted(word):
    return word.strip("\"'")


def stub_cells(subckts, netlists):
    """Extracted netlist of each cell of OpenSTA's subcircuit file, with its ports in the same order."""
    try:
        stubs = {}
        for lines, joined in statements(subckts):
            words = joined.split()
            if words and words[0].lower() == ".subckt":
                stubs[words[1]] = words[2:]
        if not stubs:
            raise PathSpiceError("OpenSTA's subcircuit file defines no cell")
        paths = netlist_paths(stubs, netlists)
        for cell, ports in stubs.items():
            extracted = read_cell(paths[cell], cell).ports
            if ports != extracted:
                raise PathSpiceError(f"{cell}: OpenSTA's ports {' '.join(ports)} differ from the extracted "
                                     f"{' '.join(extracted)}")
    except (PathDeckError, NetlistError) as error:
        raise PathSpiceError(str(error)) from error
    return paths


def pwl_corners(joined, where):
    match = re.search(r"pwl\s*\(([^)]*)\)", joined, re.IGNORECASE)
    if match is None:
        raise PathSpiceError(f"{where} is not a PWL source: {joined!r}")
    try:
        values = [parse_value(word) for word in match.group(1).split()]
    except NetlistError as error:
        raise PathSpiceError(f"{where}: {error}") from error
    if len(values) < 4 or len(values) % 2:
        raise PathSpiceError(f"{where} has no corner pairs: {joined!r}")
    return np.array(values[0::2]), np.array(values[1::2])


def runnable_deck(text, subckts, subckts_name, header, input_node, output_node, load, path_nodes=(),
                  netlists=EXTRACTED, models=MODELS):
    """OpenSTA's deck with the kit models, the extracted cells, .temp, the case's output
    load and one thread, saving every node that OpenSTA prints into a raw file.

    subckts is the text of the subcircuit file that the deck includes as subckts_name.
    Node names are OpenSTA's (u5/Y).
    """
    title, body = None, []
    includes, nodes, stop, sources, ended = [], None, None, [], False
    library = f'.lib "{kit.model_library()}" tt'
    has_library = included = False
    depth = 0
    for lines, joined in statements(text):
        if title is None:
            title = lines
            continue
        words = joined.split()
        keyword = words[0].lower() if words else ""
        if ended and words:
            raise PathSpiceError(f"OpenSTA's deck goes on after .end: {joined!r}")
        if not keyword.startswith("."):
            if keyword[:1] == "v" and depth == 0 and len(words) > 2 and words[1] == input_node:
                sources.append(joined)
            body += lines
            continue

        # dot statements
        if keyword == ".include":
            target = unquoted(words[1]) if len(words) > 1 else ""
            if target == models:
                includes.append(library)
                has_library = True
            elif target == subckts_name:
                paths = stub_cells(subckts, netlists)
                includes += [f'.include "{Path(path).resolve()}"' for path in paths.values()]
                included = True
            else:
                raise PathSpiceError(f"OpenSTA's deck includes {target}, which is neither {models} "
                                     f"nor {subckts_name}")
        elif keyword == ".lib":
            if len(words) != 3 or unquoted(words[1]) != str(kit.model_library()) or words[2].lower() != "tt":
                raise PathSpiceError(f"OpenSTA's deck loads {joined!r}, not the kit's models at tt")
            includes.append(library)
            has_library = True
        elif keyword == ".tran":
            try:
                stop = parse_value(words[2])
            except (IndexError, NetlistError) as error:
                raise PathSpiceError(f"OpenSTA's .tran has no stop time: {joined!r}") from error
        elif keyword == ".print":
            nodes = re.findall(r"\bv\(([^)\s]+)\)", joined, re.IGNORECASE)
        elif keyword in (".temp", ".option", ".options"):
            # navolt's own settings go in their place
            continue
        elif keyword == ".subckt":
            depth += 1
            body += lines
        elif keyword == ".ends":
            depth -= 1
            body += lines
        elif keyword == ".end":
            ended = True
        else:
            raise PathSpiceError(f"OpenSTA's deck holds {keyword}, which navolt does not rewrite")

    # what the run needs
    if title is None:
        raise PathSpiceError("OpenSTA's deck is empty")
    if not ended:
        raise PathSpiceError("OpenSTA's deck has no .end")
    if stop is None:
        raise PathSpiceError("OpenSTA's deck has no .tran")
    if not nodes:
        raise PathSpiceError("OpenSTA's deck has no .print of the path's nodes")
    if not included:
        raise PathSpiceError(f"OpenSTA's deck does not include {subckts_name}")
    for node in dict.fromkeys([input_node, output_node, *path_nodes]):
        if node not in nodes:
            raise PathSpiceError(f"OpenSTA's deck lacks node {node}")
    if len(sources) != 1:
        raise PathSpiceError(f"OpenSTA's deck has {len(sources)} sources on {input_node}, not one")
    source = pwl_corners(sources[0], f"source on {input_node}")
    if not has_library:
        includes.insert(0, library)

    head = [*includes, f".temp {header.temperature:g}", f".option {OPTIONS}"]
    tail = [
        "",
        "* ------------------------------------------------------------------------------",
        "* Output load and run, added by navolt",
        "* ------------------------------------------------------------------------------",
        "* write_path_spice leaves out the set_load of the output port, so the case's",
        "* load is placed here.",
        f"cload {output_node} 0 {load:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(f'v({node})' for node in nodes)}",
        tran_line(stop, MAX_STEP),
        f"write {PATH_RAW}",
        ".endc",
        ".end",
    ]
    return Deck("\n".join([*title, *head, *body, *tail]) + "\n", list(nodes), stop, source)


# ==============================================================================
# Runs
# ==============================================================================

def run_sta_deck(deck, folder):
    try:
        return run_waves(deck.text, deck.nodes, folder, "path", PATH_RAW)
    except SpiceError as error:
        raise PathSpiceError(f"OpenSTA's deck: {error}") from error


def arrival(waves, input_node, output_node, header, edge):
    """Output's delay-threshold crossing less the input's, with the output's edge."""
    vdd = header.vdd
    for node in (input_node, output_node):
        if node not in waves:
            raise PathSpiceError(f"no waveform at {node}")
    try:
        start = measure.crossing(*waves[input_node], header.delay_level("input", edge) * vdd, edge)
        times, volts = waves[output_node]
        out_edge = edge_of(volts, vdd)
        end = measure.crossing(times, volts, header.delay_level("output", out_edge) * vdd, out_edge)
    except (MeasureError, PathError) as error:
        raise PathSpiceError(f"{input_node} to {output_node}: {error}") from error
    return end - start, out_edge


def input_shape(wave, header, edge):
    """Delay-threshold crossing and library slew of an input waveform."""
    try:
        middle = measure.crossing(*wave, header.delay_level("input", edge) * header.vdd, edge)
        slew = measure.slew(*wave, header, edge, header.vdd)
    except MeasureError as error:
        raise PathSpiceError(f"input waveform: {error}") from error
    return middle, slew


# ==============================================================================
# Long net alone
# ==============================================================================

def net_elements(text, net):
    """R and C elements that OpenSTA wrote under its '* Net' comment, as
    (kind, node1, node2, value) in its own names."""
    heading = f"* net {net}".lower()
    found = [index for index, line in enumerate(text.splitlines()) if line.strip().lower() == heading]
    if len(found) != 1:
        raise PathSpiceError(f"OpenSTA's deck has {len(found)} sections of net {net}, not one")
    elements = []
    for line in text.splitlines()[found[0] + 1:]:
        words = line.split()
        if not words or words[0][0] not in "rRcC":
            break
        if len(words) != 4:
            raise PathSpiceError(f"net {net}: element line not understood: {line!r}")
        try:
            value = parse_value(words[3])
        except NetlistError as error:
            raise PathSpiceError(f"net {net}: {error}") from error
        elements.append((words[0][0].lower(), words[1], words[2], value))
    if not elements:
        raise PathSpiceError(f"OpenSTA's deck has no element of net {net}")
    return elements


def check_ends(elements, source, sink, where):
    nodes = {node for _, node1, node2, _ in elements for node in (node1, node2)}
    for node in (source, sink):
        if node not in nodes:
            raise PathSpiceError(f"{where} has no node {node}")


def step_stop(elements):
    ohms = SOURCE_OHMS + sum(value for kind, _, _, value in elements if kind == "r")
    farads = sum(value for kind, _, _, value in elements if kind == "c")
    return STEP_SPAN * ohms * farads


def step_deck(elements, source, sink, header, net):
    """The net alone, driven at its source by an ideal step through SOURCE_OHMS."""
    lines = [
        f"navolt net {net} from OpenSTA's deck, stepped through {SOURCE_OHMS:g} ohm",
        f".temp {header.temperature:g}",
        f".option {OPTIONS}",
        f"vstep step 0 pwl({pwl_text([0.0, STEP_RISE], [0.0, header.vdd])})",
        f"rsource step {source} {SOURCE_OHMS:.6e}",
    ]
    for number, (kind, node1, node2, value) in enumerate(elements, start=1):
        lines.append(f"{kind}{number} {node1} {node2} {value:.6e}")
    lines += [
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save v(step) v({source}) v({sink})",
        tran_line(step_stop(elements), MAX_STEP),
        "write net.raw",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def far_end_time(wave, step, header):
    """The far end's 50 % time after the step's."""
    level = 0.5 * header.vdd
    try:
        return measure.crossing(*wave, level, "rise") - measure.crossing(*step, level, "rise")
    except MeasureError as error:
        raise PathSpiceError(f"far end: {error}") from error


def spice_step(elements, source, sink, header, net, folder):
    """Far-end 50 % time of OpenSTA's elements of the net in ngspice."""
    check_ends(elements, source, sink, f"OpenSTA's net {net}")
    try:
        waves = run_waves(step_deck(elements, source, sink, header, net), ["step", sink], folder, "net",
                          "net.raw")
    except SpiceError as error:
        raise PathSpiceError(f"net {net}: {error}") from error
    return far_end_time(waves[sink], waves["step"], header)


def navolt_step(record, source, sink, header, options=Options()):
    """Far-end 50 % time of navolt's SPEF reading of the net, solved with no devices."""
    elements = [("r", node1, node2, ohms) for node1, node2, ohms in record.resistors]
    elements += [("c", node, GROUND, farads) for node, farads in record.grounded]
    elements += [("c", node, GROUND, farads) for node, _, farads in record.coupled]
    check_ends(elements, source, sink, f"navolt's net {record.name}")
    load = [Element("r", "step", source, SOURCE_OHMS)]
    load += [Element(kind, node1, node2, value) for kind, node1, node2, value in elements]
    drive = Pwl([0.0, STEP_RISE], [[0.0, header.vdd]])
    try:
        stage = Stage(Cell(name=f"net {record.name}", ports=["step"]), {}, header.vdd, {"step": drive}, load)
        result = solve(stage, Watch(edges={sink: ["rise"]}), options)
    except (StageError, SolveError) as error:
        raise PathSpiceError(f"net {record.name}: {error}") from error
    return far_end_time(result.wave(sink, 0), (drive.times, drive.values[0]), header)


# ==============================================================================
# Gates
# ==============================================================================

# ==============================================================================
# Check
# ==============================================================================

def transient(job):
    """One ngspice run of a pool: OpenSTA's deck, or navolt's path deck."""
    kind, edge, payload = job
    folder = worker_folder() / f"{kind}_{edge}"
    if kind == "sta":
        return run_sta_deck(payload, folder)
    return run_path(*payload, folder)


def check(case_path, spef_path, liberty, header, folder, slew=20e-12, workers=2, log=print, navolt_waves=None):
    """Path arrival through OpenSTA's deck against navolt's deck for each input edge, and
    the long net's far-end 50 % time in ngspice on OpenSTA's elements against navolt's
    solve of its own SPEF reading. Returns the failed figures and all figures.

    navolt_waves, by input edge, holds runs of navolt's deck at this slew that were made
    already, so that they are not run again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        case, design, hops, context = load_chain(case_path, spef_path, liberty, None, header, folder)
        spef = context.spef
        _, longest = long_net(context, hops)
    except (PathError, NetlistError) as error:
        raise PathSpiceError(str(error)) from error
    path_nodes = [sta_name(node) for node in dict.fromkeys(n for hop in hops for n in (hop.source, hop.sink))]
    input_node, output_node = sta_name(case.input), sta_name(case.output)

    # OpenSTA's decks
    decks = {}
    sta_case = StaCase(case.top, case.input, case.output, dict(case.side), slew, case.load)
    for edge in case.edges:
        deck_path, subckts = write_path_deck(liberty, case.design, spef_path, sta_case, edge,
                                             [cell for _, cell, _ in design.instances], folder / "sta")
        decks[edge] = runnable_deck(deck_path.read_text(), subckts.read_text(), subckts.name, header,
                                    input_node, output_node, case.load, path_nodes)

    # both decks of every edge, at most two ngspice runs at once
    made = dict(navolt_waves or {})
    jobs = [("sta", edge, decks[edge]) for edge in case.edges]
    jobs += [("navolt", edge, (design, spef, case.side, header, case.input, case.output, slew, edge, case.load))
             for edge in case.edges if edge not in made]
    try:
        with numbered_pool(min(workers, 2), folder / "runs") as mapped:
            results = dict(zip(((kind, edge) for kind, edge, _ in jobs), mapped(transient, jobs)))
    except (SpiceError, PathDeckError) as error:
        raise PathSpiceError(f"ngspice: {error}") from error

    figures = []
    lines = [f"path of {case.top} through OpenSTA's write_path_spice, input slew {slew * 1e12:g} ps", ""]
    for edge in case.edges:
        theirs = results[("sta", edge)]
        ours = made[edge] if edge in made else results[("navolt", edge)]
        value, their_edge = arrival(theirs, input_node, output_node, header, edge)
        reference, our_edge = arrival(ours, case.input, case.output, header, edge)
        if their_edge != our_edge:
            raise PathSpiceError(f"{edge} input: the output makes a {their_edge} in OpenSTA's deck and a "
                                 f"{our_edge} in navolt's")
        figures.append(Check("path arrival", f"{edge} {slew * 1e12:g} ps, {case.output}", value, reference, WIRING_BOUND))
        (their_middle, their_slew), (our_middle, our_slew) = (input_shape(theirs[input_node], header, edge),
                                                              input_shape(ours[case.input], header, edge))
        corners = decks[edge].source[0]
        lines.append(f"{edge} input: OpenSTA's source ramps over {(corners[1] - corners[0]) * 1e12:.3f} ps "
                     f"from {corners[0] * 1e12:g} ps, 50 % at {their_middle * 1e12:.3f} ps, slew "
                     f"{their_slew * 1e12:.3f} ps; navolt's ramps over "
                     f"{header.ramp_time(slew, edge) * 1e12:.3f} ps, 50 % at {our_middle * 1e12:.3f} ps, "
                     f"slew {our_slew * 1e12:.3f} ps")

    # the long net alone
    hop = next(hop for hop in hops if hop.net == longest)
    elements = net_elements(decks[case.edges[0]].text, longest)
    theirs = spice_step(elements, sta_name(hop.source), sta_name(hop.sink), header, longest,
                        folder / "long_net")
    ours = navolt_step(spef.nets[longest], hop.source, hop.sink, header)
    figures.append(Check("long net far-end 50 %", f"{longest}, {SOURCE_OHMS / 1e3:g} kohm step", theirs, ours,
                         WIRING_BOUND))
    lines.append(f"long net {longest} ({hop.source} to {hop.sink}): {len(elements)} elements in OpenSTA's "
                 f"deck, {len(spef.nets[longest].resistors)} resistors and "
                 f"{len(spef.nets[longest].grounded) + len(spef.nets[longest].coupled)} capacitors in navolt's "
                 f"reading, far end loaded by nothing else")

    lines += ["", "OpenSTA's deck in ngspice against navolt's own", *gate_lines(figures)]
    failed = [item for item in figures if not item.passed]
    lines.append(f"path spice: {'PASS' if not failed else f'FAIL, {len(failed)} figures outside 1 %'}")
    (folder / "report.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        log(line)
    return failed, figures
