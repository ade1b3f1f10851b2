# ------------------------------------------------------------------------------
# netlist.py    extracted cell netlists and their device list
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

NFET_MODELS = ("sky130_fd_pr__nfet_01v8",)
PFET_MODELS = ("sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8")

SUPPLY_PORTS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "gnd", "VNB": "gnd"}

SUFFIXES = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    ad: float = 0.0
    pd: float = 0.0
    as_: float = 0.0
    ps: float = 0.0
    mult: int = 1

    @property
    def polarity(self):
        return device_polarity(self.model)

    @property
    def size(self):
        return (self.model, self.w, self.l)


@dataclass(frozen=True)
class Capacitor:
    name: str
    node1: str
    node2: str
    value: float


@dataclass(frozen=True)
class Resistor:
    name: str
    node1: str
    node2: str
    value: float


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)
    path: str = ""
    resistors: list = field(default_factory=list)

    @property
    def nodes(self):
        seen = dict.fromkeys(self.ports)
        for device in self.devices:
            for node in (device.drain, device.gate, device.source, device.bulk):
                seen.setdefault(node)
        for element in self.capacitors + self.resistors:
            seen.setdefault(element.node1)
            seen.setdefault(element.node2)
        return list(seen)

    @property
    def signal_ports(self):
        return [port for port in self.ports if port not in SUPPLY_PORTS]


def device_polarity(model):
    if model in NFET_MODELS:
        return "n"
    if model in PFET_MODELS:
        return "p"
    raise NetlistError(f"unknown device model {model}")


# ==============================================================================
# Parsing
# ==============================================================================

def parse_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text.strip())
    if match is None:
        raise NetlistError(f"cannot read the number {text!r}")
    number, suffix = match.groups()
    value = float(number)
    suffix = suffix.lower()
    for key in sorted(SUFFIXES, key=len, reverse=True):
        if suffix.startswith(key):
            return value * SUFFIXES[key]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_cell(path, cell=None):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"missing netlist {path}")
    return parse_cell(path.read_text(), cell=cell, path=str(path))


def parse_cell(text, cell=None, path=""):
    current = None
    cells = {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 3:
                raise NetlistError(f"{path}: subcircuit line without ports: {line}")
            current = Cell(name=words[1], ports=[w for w in words[2:] if "=" not in w], path=path)
            continue
        if keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            cells[current.name] = current
            current = None
            continue
        if keyword.startswith("."):
            continue
        if current is None:
            raise NetlistError(f"{path}: element outside a subcircuit: {line}")
        if keyword.startswith("x"):
            current.devices.append(parse_device(words, path))
        elif keyword.startswith("c"):
            current.capacitors.append(parse_capacitor(words, path))
        elif keyword.startswith("r"):
            current.resistors.append(parse_resistor(words, path))
        else:
            raise NetlistError(f"{path}: element not handled: {line}")
    if current is not None:
        raise NetlistError(f"{path}: subcircuit {current.name} has no .ends")
    if not cells:
        raise NetlistError(f"{path}: no subcircuit found")
    if cell is None:
        if len(cells) != 1:
            raise NetlistError(f"{path}: holds {len(cells)} subcircuits, name one")
        return next(iter(cells.values()))
    if cell not in cells:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    return cells[cell]


def parse_device(words, path):
    positional = [w for w in words[1:] if "=" not in w]
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    if len(positional) != 5:
        raise NetlistError(f"{path}: device {words[0]} needs four nodes and a model")
    drain, gate, source, bulk, model = positional
    device_polarity(model)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{path}: device {words[0]} has no {key}")
    mult = params.get("m", params.get("mult", "1"))
    if params.get("nf", "1") not in ("1", "1.0"):
        raise NetlistError(f"{path}: device {words[0]} has nf={params['nf']}, which is not handled")
    return Device(
        name=words[0], drain=drain, gate=gate, source=source, bulk=bulk, model=model,
        w=round(parse_value(params["w"]), 6), l=round(parse_value(params["l"]), 6),
        ad=parse_value(params.get("ad", "0")), pd=parse_value(params.get("pd", "0")),
        as_=parse_value(params.get("as", "0")), ps=parse_value(params.get("ps", "0")),
        mult=int(round(parse_value(mult))),
    )


def parse_capacitor(words, path):
    if len(words) < 4:
        raise NetlistError(f"{path}: capacitor {words[0]} needs two nodes and a value")
    value = parse_value(words[3])
    if value < 0.0:
        raise NetlistError(f"{path}: capacitor {words[0]} is negative")
    return Capacitor(name=words[0], node1=words[1], node2=words[2], value=value)


def parse_resistor(words, path):
    if len(words) < 4:
        raise NetlistError(f"{path}: resistor {words[0]} needs two nodes and a value")
    value = parse_value(words[3])
    if value <= 0.0:
        raise NetlistError(f"{path}: resistor {words[0]} must be positive")
    return Resistor(name=words[0], node1=words[1], node2=words[2], value=value)


# ==============================================================================
# Device list
# ==============================================================================

def device_sizes(cells):
    """Every (model, W, L) in the cells, sorted."""
    sizes = set()
    for cell in cells:
        for device in cell.devices:
            sizes.add(device.size)
    return sorted(sizes)


def size_name(size):
    model, w, l = size
    kind = model.replace("sky130_fd_pr__", "")
    return f"{kind}_w{w:g}_l{l:g}"


def pin_directions(cell):
    """Inputs drive only gates; outputs reach a drain or source."""
    inputs, outputs = [], []
    for port in cell.signal_ports:
        on_channel = any(port in (d.drain, d.source) for d in cell.devices)
        on_gate = any(port == d.gate for d in cell.devices)
        if on_channel:
            outputs.append(port)
        elif on_gate:
            inputs.append(port)
        else:
            raise NetlistError(f"{cell.name}: pin {port} touches no device")
    return inputs, outputs
