# ------------------------------------------------------------------------------
# reference.py    ngspice transients of extracted stages
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import SUPPLY_PORTS
from ..spice import SpiceError, read_raw, run_deck

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "stage_tran.sp"

MAX_STEP = 1e-12
OPTIONS = "reltol=1e-4"


def node_name(name):
    return name.replace(":", "_")


def pwl_text(times, values):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in zip(times, values))


def supply_lines(cell, header):
    lines = []
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            level = header.vdd if SUPPLY_PORTS[port] == "vdd" else 0.0
            lines.append(f"v{port.lower()} {port} 0 {level:g}")
    return lines


def fill(cell, netlist, header, sources, load_lines, saves, runs):
    fields = {
        "model_library": kit.model_library(),
        "netlist": Path(netlist).resolve(),
        "temperature": f"{header.temperature:g}",
        "options": OPTIONS,
        "sources": "\n".join(supply_lines(cell, header) + sources),
        "instance": f"xdut {' '.join(cell.ports)} {cell.name}",
        "load": "\n".join(load_lines),
        "saves": " ".join(saves),
        "runs": "\n".join(runs),
    }
    if not DECK.is_file():
        raise SpiceError(f"missing deck template {DECK}")
    return DECK.read_text() % fields


def tran_line(stop, max_step=MAX_STEP):
    return f"tran {max_step / 10:.3e} {stop:.6e} 0 {max_step:.3e}"


def deck_text(cell, netlist, header, drives, load, stop, probes, max_step=MAX_STEP):
    """One member: drives maps pin to (times, values); load is a list of stage Elements."""
    sources = [f"vin_{pin.lower()} {pin} 0 pwl({pwl_text(times, values)})"
               for pin, (times, values) in drives.items()]
    lines = []
    for number, element in enumerate(load):
        value = float(np.asarray(element.values).ravel()[0])
        node1, node2 = node_name(element.node1), node_name(element.node2)
        lines.append(f"{element.kind}load{number} {node1} {node2} {value:.6e}")
    saves = [f"v({node_name(p)})" for p in probes] + supply_saves(cell)
    return fill(cell, netlist, header, sources, lines, saves, [tran_line(stop, max_step), "write stage.raw"])


def probe_waves(vectors, probes, path):
    """Time and the voltage of every probe from one transient's vectors."""
    if "time" not in vectors:
        raise SpiceError(f"{path}: transient has no time vector")
    waves = {"time": np.real(vectors["time"])}
    for probe in probes:
        key = f"v({node_name(probe).lower()})"
        if key not in vectors:
            raise SpiceError(f"{path}: transient lacks {key}")
        waves[probe] = np.real(vectors[key])
    return waves


def run_stage(cell, netlist, header, drives, load, stop, probes, folder, max_step=MAX_STEP):
    """Times and probe voltages of one ngspice transient, with the current that the vdd
    supplies (VPWR and VPB) deliver."""
    text = deck_text(cell, netlist, header, drives, load, stop, probes, max_step)
    run_deck(text, folder, name="stage")
    path = Path(folder) / "stage.raw"
    vectors = read_raw(path)[-1]["vectors"]
    result = probe_waves(vectors, probes, path)
    result["supply_current"] = supply_current(cell, vectors, result["time"], path)
    return result


def supply_saves(cell):
    return [f"i(v{port.lower()})" for port in cell.ports if SUPPLY_PORTS.get(port) == "vdd"]


def supply_current(cell, vectors, times, path):
    """Current that the vdd supplies deliver, summed."""
    total = np.zeros_like(times)
    for key in supply_saves(cell):
        if key not in vectors:
            raise SpiceError(f"{path}: transient lacks {key}")
        current = np.real(vectors[key])
        if current.shape != times.shape or not np.all(np.isfinite(current)):
            raise SpiceError(f"{path}: {key} is garbled, {current.size} samples against "
                             f"{times.size} times or not finite")

        # ngspice counts current into the + node, so a supply that delivers reads negative
        total = total - current
    return total


# ==============================================================================
# Sets
# ==============================================================================

@dataclass
class Member:
    """One stimulus of a set: a PWL on every signal input, a load on any output as its near
    capacitance and a ladder of (resistance, capacitance) segments, and its stop time."""
    drives: dict
    loads: dict
    stop: float


class MemberError(SpiceError):
    """A member of a set without its transient; member is its place in the set."""

    def __init__(self, message, member):
        super().__init__(message)
        self.member = member


def set_deck_text(cell, netlist, header, members, probes, max_step=MAX_STEP, nodes=(), supply=False):
    """Every member of one cell in one session, each after alter lines for its sources and loads.
    Probes are the outputs, which carry the loads, and nodes are only saved.

    Every output carries a ladder as deep as the deepest of the set. A member without a load
    on an output gets zero capacitance there, and a shorter ladder is filled out at its far end
    with 1 ohm segments without capacitance, which carry no current, so both are exact.
    """
    inputs = sorted({pin for member in members for pin in member.drives})
    outputs = sorted({pin for member in members for pin in member.loads} | set(probes) - set(inputs))
    for member in members:
        if set(member.drives) != set(inputs):
            raise SpiceError(f"{cell.name}: every member of a set must drive {inputs}")
    depth = {pin: max([1] + [len(member.loads[pin][1]) for member in members if pin in member.loads])
             for pin in outputs}

    def values(member, pin):
        near, segments = member.loads.get(pin, (0.0, ()))
        return near, list(segments) + [(1.0, 0.0)] * (depth[pin] - len(segments))

    def hold(times, volts):
        return (times, volts) if len(times) > 1 else ([0.0, 1.0], [volts[0], volts[0]])

    first = members[0]
    sources = [f"vin_{pin.lower()} {pin} 0 pwl({pwl_text(*hold(*first.drives[pin]))})" for pin in inputs]
    loads = []
    for pin in outputs:
        near, segments = values(first, pin)
        name = pin.lower()
        loads.append(f"cnear_{name} {pin} 0 {near:.6e}")
        node = pin
        for number, (resistance, capacitance) in enumerate(segments, start=1):
            far = node_name(f"{pin}:{number}")
            loads += [f"rload_{name}_{number} {node} {far} {resistance:.6e}",
                      f"cfar_{name}_{number} {far} 0 {capacitance:.6e}"]
            node = far
    runs = []
    for number, member in enumerate(members):
        for pin in inputs:
            runs.append(f"alter @vin_{pin.lower()}[pwl] = [ {pwl_text(*hold(*member.drives[pin]))} ]")
        for pin in outputs:
            near, segments = values(member, pin)
            runs.append(f"alter cnear_{pin.lower()} {near:.6e}")
            for step, (resistance, capacitance) in enumerate(segments, start=1):
                runs += [f"alter rload_{pin.lower()}_{step} {resistance:.6e}",
                         f"alter cfar_{pin.lower()}_{step} {capacitance:.6e}"]
        runs += [tran_line(member.stop, max_step), f"write member_{number:03d}.raw", "destroy all"]
    saves = [f"v({node_name(p)})" for p in list(probes) + list(nodes)]
    if supply:
        saves += supply_saves(cell)
    return fill(cell, netlist, header, sources, loads, saves, runs)


def run_set(cell, netlist, header, members, probes, folder, max_step=MAX_STEP, nodes=(), supply=False,
            name="stage_set"):
    """Times and probe voltages of every member, from one ngspice session, with the voltages
    of nodes and, if supply is set, the current that the vdd supplies deliver."""
    if not members:
        raise SpiceError(f"{cell.name}: an empty set of stimuli")
    text = set_deck_text(cell, netlist, header, members, probes, max_step, nodes, supply)
    run_deck(text, folder, name=name)
    waves = []
    for number in range(len(members)):
        path = Path(folder) / f"member_{number:03d}.raw"
        if not path.is_file():
            raise MemberError(f"{folder}: member {number} wrote no transient", number)
        vectors = read_raw(path)[-1]["vectors"]
        wave = probe_waves(vectors, list(probes) + list(nodes), path)
        if supply:
            wave["supply_current"] = supply_current(cell, vectors, wave["time"], path)
        waves.append(wave)
    return waves
