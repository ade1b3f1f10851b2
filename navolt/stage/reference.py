# ------------------------------------------------------------------------------
# reference.py    ngspice transients of extracted stages
# ------------------------------------------------------------------------------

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


def deck_text(cell, netlist, header, drives, load, stop, probes, max_step=MAX_STEP):
    """One member: drives maps pin to (times, values); load is a list of stage Elements."""
    sources = []
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            level = header.vdd if SUPPLY_PORTS[port] == "vdd" else 0.0
            sources.append(f"v{port.lower()} {port} 0 {level:g}")
    for pin, (times, values) in drives.items():
        sources.append(f"vin_{pin.lower()} {pin} 0 pwl({pwl_text(times, values)})")
    nodes = " ".join(cell.ports)
    instance = f"xdut {nodes} {cell.name}"
    lines = []
    for number, element in enumerate(load):
        value = float(np.asarray(element.values).ravel()[0])
        node1, node2 = node_name(element.node1), node_name(element.node2)
        lines.append(f"{element.kind}load{number} {node1} {node2} {value:.6e}")
    saves = [f"v({node_name(p)})" for p in probes]
    saves += [f"i(v{port.lower()})" for port in cell.ports if SUPPLY_PORTS.get(port) == "vdd"]
    fields = {
        "model_library": kit.model_library(),
        "netlist": Path(netlist).resolve(),
        "temperature": f"{header.temperature:g}",
        "options": OPTIONS,
        "sources": "\n".join(sources),
        "instance": instance,
        "load": "\n".join(lines),
        "saves": " ".join(saves),
        "step": f"{max_step / 10:.3e}",
        "stop": f"{stop:.6e}",
        "max_step": f"{max_step:.3e}",
    }
    if not DECK.is_file():
        raise SpiceError(f"missing deck template {DECK}")
    return DECK.read_text() % fields


def run_stage(cell, netlist, header, drives, load, stop, probes, folder, max_step=MAX_STEP):
    """Times and probe voltages of one ngspice transient, with the current that the vdd
    supplies (VPWR and VPB) deliver."""
    text = deck_text(cell, netlist, header, drives, load, stop, probes, max_step)
    run_deck(text, folder, name="stage")
    plots = read_raw(Path(folder) / "stage.raw")
    vectors = plots[-1]["vectors"]
    if "time" not in vectors:
        raise SpiceError(f"{folder}: transient has no time vector")
    result = {"time": np.real(vectors["time"])}
    for probe in probes:
        key = f"v({node_name(probe).lower()})"
        if key not in vectors:
            raise SpiceError(f"{folder}: transient lacks {key}")
        result[probe] = np.real(vectors[key])

    # ngspice counts current into the + node, so a supply that delivers reads negative
    result["supply_current"] = np.zeros_like(result["time"])
    for port in cell.ports:
        if SUPPLY_PORTS.get(port) != "vdd":
            continue
        key = f"i(v{port.lower()})"
        if key not in vectors:
            raise SpiceError(f"{folder}: transient lacks {key}")
        result["supply_current"] = result["supply_current"] - np.real(vectors[key])
    return result
