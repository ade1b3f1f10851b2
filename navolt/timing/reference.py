# ------------------------------------------------------------------------------
# reference.py    ngspice transient of a whole path
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np

from .. import kit
from ..devices.netlist import SUPPLY_PORTS, NetlistError, read_cell
from ..spice import SpiceError, read_raw, run_deck
from ..stage import measure
from ..stage.reference import OPTIONS, pwl_text, tran_line
from .spef import SpefError, check_joined

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "path_tran.sp"
EXTRACTED = ROOT / "build" / "extracted"

# Flat input ahead of the ramp, and the run past its end when no stop time is given.
# The maximum step is kept off the 10 fs lattice of the PWL corners, as in playback.
LEAD     = 100e-12
SETTLE   = 3e-9
MAX_STEP = 0.9961827e-12

# ngspice ties these names to ground
RESERVED = ("0", "gnd")


class PathDeckError(ValueError):
    pass


def spice_node(node):
    """ngspice name of a SPEF node: u1:X becomes u1.X and n1:3 becomes n1.3."""
    name = node.replace(":", ".")
    if name.lower() in RESERVED or any(character.isspace() for character in name):
        raise PathDeckError(f"node {node} cannot be named in ngspice")
    return name


def netlist_paths(cells, netlists):
    """Extracted netlist of every cell; netlists is a folder or a dict of cell to path."""
    found = {}
    for cell in cells:
        if isinstance(netlists, dict):
            path = netlists.get(cell)
        else:
            path = Path(netlists) / f"{kit.full_name(cell)}.spice"
        if path is None or not Path(path).is_file():
            raise PathDeckError(f"missing extracted netlist of {cell}{'' if path is None else f' ({path})'}")
        found[cell] = Path(path)
    return found


# ==============================================================================
# Wiring
# ==============================================================================

def pin_nodes(design, spef):
    """SPEF node of every port and instance pin, checked against the SPEF connections.

    A net with one connection can be missing from the SPEF (an unloaded output), and its
    pin is then tied to a node named after the net. Every other net must be there.
    """
    nodes = {}
    for net in design.nets:
        connections = design.connections(net)
        if net not in spef.nets:
            if len(connections) > 1:
                raise PathDeckError(f"net {net} of {len(connections)} connections is not in the SPEF")
            nodes.update(dict.fromkeys(connections, net))
            continue
        pins = [pin.node for pin in spef.nets[net].pins]
        for missing in sorted(set(connections) - set(pins)):
            raise PathDeckError(f"{missing} is on net {net} in the design, but not in its SPEF connections")
        for extra in sorted(set(pins) - set(connections)):
            raise PathDeckError(f"SPEF net {net} connects {extra}, which the design does not")
        nodes.update({connection: connection for connection in connections})
    for net in spef.nets:
        if net not in design.nets:
            raise PathDeckError(f"SPEF net {net} is not in the design")
        try:
            check_joined(spef.nets[net])
        except SpefError as error:
            raise PathDeckError(str(error)) from error
    return nodes


def coupling_pairs(spef):
    """Every coupling capacitor once, as (node1, node2, farads).

    A capacitor listed by both of its nets must carry the same value in both.
    """
    listed = {}
    for net in spef.nets.values():
        for own, other, farads in net.coupled:
            key = tuple(sorted((own, other)))
            listed.setdefault(key, {}).setdefault(net.name, []).append(farads)
    pairs = []
    for (node1, node2), sides in listed.items():
        lists = [sorted(values) for values in sides.values()]
        if len(lists) == 2 and not np.allclose(lists[0], lists[1], rtol=1e-6, atol=0.0):
            raise PathDeckError(f"coupling between {node1} and {node2} differs between its nets "
                                f"({lists[0]} against {lists[1]} F)")
        pairs += [(node1, node2, farads) for farads in lists[0]]
    return pairs


def wire_lines(spef):
    lines = []
    count = {"r": 0, "c": 0}

    def element(kind, node1, node2, value):
        count[kind] += 1
        lines.append(f"{kind}{count[kind]} {spice_node(node1)} {node2 if node2 == '0' else spice_node(node2)} "
                     f"{value:.6e}")

    for net in spef.nets.values():
        lines.append(f"* {net.name}")
        for node1, node2, ohms in net.resistors:
            element("r", node1, node2, ohms)
        for node, farads in net.grounded:
            element("c", node, "0", farads)
    pairs = coupling_pairs(spef)
    if pairs:
        lines.append("* coupling")
    for node1, node2, farads in pairs:
        element("c", node1, node2, farads)
    return lines


# ==============================================================================
# Deck
# ==============================================================================

def input_ramp(slew, edge, header):
    """PWL corners of the input: flat for the lead, then a full-swing ramp of the library slew."""
    times, volts = measure.ramp(LEAD, slew, edge, header, header.vdd)
    return np.concatenate([[0.0], times]), np.concatenate([[volts[0]], volts])


def timed_nodes(design, side, nodes):
    """Ports and every instance pin off the held nets, named as in SPEF."""
    held = {design.ports[port] for port in side}
    found = [port for port in design.inputs + design.outputs if port not in side]
    for name, _, pins in design.instances:
        found += [f"{name}:{pin}" for pin, net in pins.items() if net not in held]
    return [node for node in dict.fromkeys(found) if node in nodes]


def path_deck(design, spef, side, header, input_port, output_port, slew, edge, load, netlists=EXTRACTED,
              stop=None):
    """Deck of one input edge. side maps each held input port to 0 or 1; load is in F on the
    output port. Returns the deck text and the ports and pins that it saves."""
    kit.check_edge(edge)
    if input_port not in design.inputs:
        raise PathDeckError(f"{input_port} is not an input of {design.name}")
    if output_port not in design.outputs:
        raise PathDeckError(f"{output_port} is not an output of {design.name}")
    for port, value in side.items():
        if port not in design.inputs or port == input_port:
            raise PathDeckError(f"side input {port} is not a held input of {design.name}")
        if value not in (0, 1):
            raise PathDeckError(f"side input {port} must be 0 or 1, not {value!r}")
    for port in design.inputs:
        if port != input_port and port not in side:
            raise PathDeckError(f"input {port} has no side value")
    if slew <= 0.0 or load < 0.0:
        raise PathDeckError(f"slew must be positive and load not negative ({slew}, {load})")
    if not DECK.is_file():
        raise SpiceError(f"missing deck template {DECK}")

    # cells
    paths = netlist_paths(dict.fromkeys(cell for _, cell, _ in design.instances), netlists)
    cells = {}
    for cell, path in paths.items():
        try:
            cells[cell] = read_cell(path, kit.full_name(cell))
        except NetlistError as error:
            raise PathDeckError(str(error)) from error

    nodes = pin_nodes(design, spef)
    instances = []
    for name, cell, pins in design.instances:
        subckt = cells[cell]
        for pin in pins:
            if pin not in subckt.ports:
                raise PathDeckError(f"{name}: {subckt.name} has no pin {pin}")
        terminals = []
        for port in subckt.ports:
            if port in SUPPLY_PORTS:
                terminals.append(port)
            elif port in pins:
                terminals.append(spice_node(nodes[f"{name}:{port}"]))
            else:
                raise PathDeckError(f"{name}: pin {port} of {subckt.name} is not connected")
        instances.append(f"x{name} {' '.join(terminals)} {subckt.name}")

    # names that ngspice folds together
    wires = wire_lines(spef)
    spelled = {}
    for node in [*set(nodes.values()), *(node for net in spef.nets.values() for node in net.nodes())]:
        spelled.setdefault(spice_node(node).lower(), set()).add(node)
    for port in SUPPLY_PORTS:
        spelled.setdefault(port.lower(), set()).add(port)
    for name, found in spelled.items():
        if len(found) > 1:
            raise PathDeckError(f"nodes {', '.join(sorted(found))} share the ngspice name {name}")

    vdd = header.vdd
    times, volts = input_ramp(slew, edge, header)
    stop = times[-1] + SETTLE if stop is None else stop
    probes = timed_nodes(design, side, nodes)
    fields = {
        "model_library": kit.model_library(),
        "includes": "\n".join(f'.include "{path.resolve()}"' for path in paths.values()),
        "temperature": f"{header.temperature:g}",
        "options": OPTIONS,
        "supplies": "\n".join(f"v{port.lower()} {port} 0 {vdd if level == 'vdd' else 0.0:g}"
                              for port, level in SUPPLY_PORTS.items()),
        "side": "\n".join(f"vside{number} {spice_node(nodes[port])} 0 {value * vdd:g}"
                          for number, (port, value) in enumerate(side.items(), start=1)),
        "drive": f"vin {spice_node(nodes[input_port])} 0 pwl({pwl_text(times, volts)})",
        "instances": "\n".join(instances),
        "wires": "\n".join(wires),
        "load": f"cload {spice_node(nodes[output_port])} 0 {load:.6e}",
        "saves": " ".join(f"v({spice_node(nodes[probe])})" for probe in probes),
        "runs": "\n".join([tran_line(stop, MAX_STEP), "write path.raw"]),
    }
    return DECK.read_text() % fields, probes


def run_path(design, spef, side, header, input_port, output_port, slew, edge, load, folder,
             netlists=EXTRACTED, stop=None):
    """Voltage of every timed node, SPEF-named, as (times, volts) from one ngspice transient."""
    text, probes = path_deck(design, spef, side, header, input_port, output_port, slew, edge, load,
                             netlists, stop)
    nodes = pin_nodes(design, spef)
    waves = run_waves(text, [spice_node(nodes[probe]) for probe in probes], folder, "path", "path.raw")
    return {probe: waves[spice_node(nodes[probe])] for probe in probes}


def run_waves(text, nodes, folder, name, raw):
    """Waveform of every named node of one ngspice run, as (times, volts)."""
    run_deck(text, folder, name=name)
    path = Path(folder) / raw
    vectors = read_raw(path)[-1]["vectors"]
    if "time" not in vectors:
        raise SpiceError(f"{path}: transient has no time vector")
    times = np.real(vectors["time"])
    waves = {}
    for node in nodes:
        key = f"v({node.lower()})"
        if key not in vectors:
            raise SpiceError(f"{path}: transient lacks {key}")
        waves[node] = (times, np.real(vectors[key]))
    return waves
