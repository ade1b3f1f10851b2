# ------------------------------------------------------------------------------
# spef.py    SPEF reader and net RC trees
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

TIME_UNITS        = {"S": 1.0, "MS": 1e-3, "US": 1e-6, "NS": 1e-9, "PS": 1e-12, "FS": 1e-15}
CAPACITANCE_UNITS = {"F": 1.0, "UF": 1e-6, "NF": 1e-9, "PF": 1e-12, "FF": 1e-15}
RESISTANCE_UNITS  = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
INDUCTANCE_UNITS  = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6, "NH": 1e-9}

UNITS = {
    "*T_UNIT": ("time_unit", TIME_UNITS),
    "*C_UNIT": ("cap_unit", CAPACITANCE_UNITS),
    "*R_UNIT": ("res_unit", RESISTANCE_UNITS),
    "*L_UNIT": ("ind_unit", INDUCTANCE_UNITS),
}

REQUIRED = ("*DESIGN", "*T_UNIT", "*C_UNIT", "*R_UNIT")
IGNORED = ("*SPEF", "*DATE", "*VENDOR", "*PROGRAM", "*VERSION", "*DESIGN_FLOW",
           "*POWER_NETS", "*GROUND_NETS")

DIRECTIONS = ("I", "O", "B")

# values after the direction of a *P, *I or *PORTS entry, with their word counts
PIN_FIELDS = {"*C": 2, "*L": 1, "*S": 2, "*D": 1}

# share of the D_NET total that the sum of a net's capacitors may differ by
TOTAL_SHARE = 0.01

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class SpefError(ValueError):
    pass


@dataclass
class Pin:
    node: str
    kind: str
    direction: str


@dataclass
class Net:
    name: str
    total: float
    pins: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    coupled: list = field(default_factory=list)
    resistors: list = field(default_factory=list)

    @property
    def driver(self):
        drivers = [pin for pin in self.pins if is_source(pin)]
        if len(drivers) != 1:
            names = ", ".join(pin.node for pin in drivers) or "none"
            raise SpefError(f"net {self.name} needs exactly one driver, it has {len(drivers)} ({names})")
        return drivers[0]

    @property
    def sinks(self):
        driver = self.driver
        return [pin for pin in self.pins if pin is not driver]

    def nodes(self):
        seen = dict.fromkeys(pin.node for pin in self.pins)
        for node, _ in self.grounded:
            seen.setdefault(node)
        for node, _, _ in self.coupled:
            seen.setdefault(node)
        for node1, node2, _ in self.resistors:
            seen.setdefault(node1)
            seen.setdefault(node2)
        return list(seen)

    def capacitance(self):
        return sum(value for _, value in self.grounded) + sum(value for _, _, value in self.coupled)


def is_source(pin):
    return (pin.kind == "I" and pin.direction == "O") or (pin.kind == "P" and pin.direction == "I")


@dataclass
class Spef:
    design: str
    nets: dict
    time_unit: float
    cap_unit: float
    res_unit: float
    ports: dict = field(default_factory=dict)


# ==============================================================================
# Reading
# ==============================================================================

class Reader:
    def __init__(self, where, names):
        self.where = where
        self.names = names
        self.header = {"*DIVIDER": "/", "*DELIMITER": ":"}
        self.map = {}
        self.ports = {}
        self.nets = {}
        self.units = {}
        self.section = None
        self.net = None
        self.number = 0
        self.line = ""
        self.pending = []
        self.coupling = []
        self.net_line = (0, "")

    def fail(self, message, number=None, line=None):
        number = self.number if number is None else number
        line = self.line if line is None else line
        raise SpefError(f"{self.where}:{number}: {message}: {line.strip()}")

    # names

    def name(self, word):
        if word.startswith("*"):
            if word not in self.map:
                self.fail(f"{word} is not in the name map")
            return self.map[word]
        return unescape(word)

    def node(self, word):
        delimiter = self.header["*DELIMITER"]
        cut = last_unescaped(word, delimiter)
        if cut < 0:
            return self.name(word)
        head, tail = word[:cut], word[cut + 1:]
        if not head or not tail:
            self.fail(f"node {word} is not understood")
        return f"{self.name(head)}:{self.name(tail)}"

    def value(self, word, scale):
        if not NUMBER.fullmatch(word):
            self.fail(f"{word} is not a number")
        return float(word) * scale

    # lines

    def read(self, text):
        for self.number, raw in enumerate(text.splitlines(), start=1):
            self.line = raw
            words = strip_comment(raw).split()
            if words:
                self.statement(words)
        if self.net is not None:
            self.fail(f"net {self.net.name} has no *END", self.net_line[0], self.net_line[1])
        for key in REQUIRED:
            if key not in self.header:
                raise SpefError(f"{self.where}: header has no {key} line")
        self.check_coupling()
        return Spef(
            design=self.header["*DESIGN"], nets=self.nets, ports=self.ports,
            time_unit=self.units["time_unit"], cap_unit=self.units["cap_unit"],
            res_unit=self.units["res_unit"],
        )

    def statement(self, words):
        keyword = words[0].upper()
        if self.net is not None:
            return self.net_statement(words, keyword)
        if keyword in UNITS:
            return self.unit(words, keyword)
        if keyword in ("*DESIGN", "*DIVIDER", "*DELIMITER"):
            if len(words) != 2:
                self.fail(f"{keyword} needs one value")
            self.header[keyword] = words[1].strip('"')
            self.section = None
            return
        if keyword == "*BUS_DELIMITER":
            if len(words) not in (2, 3):
                self.fail("*BUS_DELIMITER needs one or two characters")
            self.header[keyword] = "".join(words[1:])
            self.section = None
            return
        if keyword in IGNORED:
            self.section = None
            return
        if keyword in ("*NAME_MAP", "*PORTS") and len(words) == 1:
            self.section = keyword
            return
        if keyword == "*D_NET":
            return self.open_net(words)
        if self.section == "*NAME_MAP" and re.fullmatch(r"\*\d+", words[0]) and len(words) == 2:
            self.map[words[0]] = unescape(words[1])
            return
        if self.section == "*PORTS" and len(words) >= 2:
            name = self.name(words[0])
            self.ports[name] = self.direction(words[1])
            self.pin_fields(words[2:])
            return
        self.fail("line not understood")

    def unit(self, words, keyword):
        attribute, table = UNITS[keyword]
        if len(words) != 3:
            self.fail(f"{keyword} needs a number and a unit")
        unit = words[2].upper()
        if unit not in table:
            self.fail(f"unknown unit {words[2]} in {keyword}")
        self.units[attribute] = self.value(words[1], 1.0) * table[unit]
        self.header[keyword] = unit
        self.section = None

    def direction(self, word):
        if word.upper() not in DIRECTIONS:
            self.fail(f"direction {word} is not one of {', '.join(DIRECTIONS)}")
        return word.upper()

    def pin_fields(self, words):
        position = 0
        while position < len(words):
            key = words[position].upper()
            if key not in PIN_FIELDS:
                self.fail(f"field {words[position]} not understood")
            count = PIN_FIELDS[key]
            values = words[position + 1: position + 1 + count]
            if len(values) != count:
                self.fail(f"field {key} needs {count} values")
            if key != "*D":
                for word in values:
                    self.value(word, 1.0)
            position += 1 + count

    # nets

    def open_net(self, words):
        for key in REQUIRED:
            if key not in self.header:
                self.fail(f"net before the header's {key} line")
        if len(words) == 5 and words[3].upper() == "*V":
            words = words[:3]
        if len(words) != 3:
            self.fail("*D_NET needs a net and its total capacitance")
        name = self.name(words[1])
        if self.names is not None and name not in self.names:
            self.fail(f"net {name} is not in the design")
        if name in self.nets:
            self.fail(f"net {name} appears twice")
        self.net = Net(name=name, total=self.value(words[2], self.units["cap_unit"]))
        self.net_line = (self.number, self.line)
        self.section = "*D_NET"
        self.pending = []

    def net_statement(self, words, keyword):
        if keyword in ("*CONN", "*CAP", "*RES") and len(words) == 1:
            self.section = keyword
            return
        if keyword == "*END" and len(words) == 1:
            return self.close_net()
        if self.section == "*CONN" and keyword in ("*P", "*I"):
            if len(words) < 3:
                self.fail(f"{keyword} needs a pin and a direction")
            node = self.node(words[1])
            kind = keyword[1]
            if kind == "I" and ":" not in node:
                self.fail(f"instance pin {node} has no delimiter")
            self.net.pins.append(Pin(node=node, kind=kind, direction=self.direction(words[2])))
            self.pin_fields(words[3:])
            return
        if self.section == "*CONN" and keyword == "*N":
            if len(words) < 2:
                self.fail("*N needs a node")
            self.node(words[1])
            self.pin_fields(words[2:])
            return
        if self.section == "*CAP" and len(words) in (3, 4) and words[0].isdigit():
            nodes = [self.node(word) for word in words[1:-1]]
            value = self.value(words[-1], self.units["cap_unit"])
            if value < 0:
                self.fail("negative capacitance")
            self.pending.append(("cap", nodes, value, self.number, self.line))
            return
        if self.section == "*RES" and len(words) == 4 and words[0].isdigit():
            nodes = [self.node(word) for word in words[1:3]]
            value = self.value(words[3], self.units["res_unit"])
            if value < 0:
                self.fail("negative resistance")
            self.pending.append(("res", nodes, value, self.number, self.line))
            return
        self.fail("line not understood")

    def close_net(self):
        net = self.net
        pins = {pin.node for pin in net.pins}
        internal = set()
        for kind, nodes, _, number, line in self.pending:
            if kind == "res":
                for node in nodes:
                    if node not in pins and not owned(node, net.name):
                        self.fail(f"resistor node {node} is neither a pin nor a node of net {net.name}",
                                  number, line)
                internal.update(nodes)

        def reached(node):
            return node in pins or (owned(node, net.name) and node in internal)

        for kind, nodes, value, number, line in self.pending:
            if kind == "res":
                net.resistors.append((nodes[0], nodes[1], value))
            elif len(nodes) == 1:
                if not reached(nodes[0]):
                    self.fail(f"capacitor node {nodes[0]} is dangling, no pin or resistor of net {net.name} "
                              f"reaches it", number, line)
                net.grounded.append((nodes[0], value))
            else:
                own = [node for node in nodes if reached(node)]
                if not own:
                    self.fail(f"coupling capacitor reaches no pin or resistor of net {net.name}", number, line)
                other = nodes[1] if own[0] == nodes[0] else nodes[0]
                net.coupled.append((own[0], other, value))
                self.coupling.append((net.name, other, number, line))

        total = net.capacitance()
        if abs(total - net.total) > TOTAL_SHARE * abs(net.total):
            share = abs(total - net.total) / abs(net.total) * 100.0 if net.total else float("inf")
            self.fail(f"the capacitors of net {net.name} sum to {total:.6g} F, which disagrees with its "
                      f"D_NET total of {net.total:.6g} F by {share:.2f} %, more than {TOTAL_SHARE * 100:g} %",
                      *self.net_line)
        self.nets[net.name] = net
        self.net = None
        self.section = None

    def check_coupling(self):
        valid = {}
        for net in self.nets.values():
            valid.update(dict.fromkeys(net.nodes(), net.name))
        for name, other, number, line in self.coupling:
            if other not in valid:
                self.fail(f"coupling capacitor of net {name} reaches {other}, which is dangling or in "
                          f"no net of the file", number, line)
            if valid[other] == name:
                self.fail(f"coupling capacitor has both ends in net {name}", number, line)


def owned(node, net):
    """Internal node of the net, named net:N."""
    head, _, tail = node.rpartition(":")
    return head == net and tail.isdigit()


def unescape(word):
    return re.sub(r"\\(.)", r"\1", word)


def last_unescaped(word, character):
    position = len(word) - 1
    while position >= 0:
        if word[position] == character:
            slashes = 0
            while position - 1 - slashes >= 0 and word[position - 1 - slashes] == "\\":
                slashes += 1
            if slashes % 2 == 0:
                return position
        position -= 1
    return -1


def strip_comment(line):
    line = re.sub(r"/\*.*?\*/", " ", line)
    return line.split("//", 1)[0]


def read_spef(path_or_text, nets=None):
    """Every net of a SPEF file or text in SI units; nets, if given, is the set of the design's nets."""
    if isinstance(path_or_text, Path) or "\n" not in str(path_or_text):
        path = Path(path_or_text)
        if not path.is_file():
            raise SpefError(f"missing SPEF file {path}")
        where, text = str(path), path.read_text()
    else:
        where, text = "SPEF text", str(path_or_text)
    return Reader(where, None if nets is None else set(nets)).read(text)


def check_joined(net):
    """Every node of the net must reach its driver through the net's resistors."""
    groups = {node: node for node in net.nodes()}

    def root(node):
        while groups[node] != node:
            groups[node] = groups[groups[node]]
            node = groups[node]
        return node

    for node1, node2, _ in net.resistors:
        groups[root(node1)] = root(node2)
    driver = root(net.driver.node)
    apart = [node for node in net.nodes() if root(node) != driver]
    if apart:
        raise SpefError(f"net {net.name}: {', '.join(apart)} not joined to its driver {net.driver.node} "
                        f"by resistors")


# ==============================================================================
# Elmore delay
# ==============================================================================

def elmore(net, source, sink, extra=None):
    """Elmore delay (s) from source to sink over the net's resistor tree, with every capacitor
    of the net taken to ground and extra capacitance {node: F} added."""
    extra = dict(extra or {})
    nodes = net.nodes()
    for node in [source, sink, *extra]:
        if node not in nodes:
            raise SpefError(f"net {net.name} has no node {node}")

    neighbours = {node: [] for node in nodes}
    for node1, node2, ohms in net.resistors:
        neighbours[node1].append((node2, ohms))
        neighbours[node2].append((node1, ohms))

    capacitance = dict.fromkeys(nodes, 0.0)
    for node, farads in net.grounded:
        capacitance[node] += farads
    for node, _, farads in net.coupled:
        capacitance[node] += farads
    for node, farads in extra.items():
        capacitance[node] += farads

    # tree from the source, each node with its parent and the resistance to it
    parent = {source: (None, 0.0)}
    order = [source]
    stack = [source]
    while stack:
        node = stack.pop()
        used = False
        for other, ohms in neighbours[node]:
            if other == parent[node][0] and not used:
                used = True
                continue
            if other in parent:
                raise SpefError(f"net {net.name} has a resistor loop through {node} and {other}")
            parent[other] = (node, ohms)
            order.append(other)
            stack.append(other)
    if sink not in parent:
        raise SpefError(f"net {net.name}: no resistor path from {source} to {sink}")
    unreached = [node for node in nodes if node not in parent]
    if unreached:
        raise SpefError(f"net {net.name}: no resistor path from {source} to {', '.join(unreached)}")

    downstream = dict(capacitance)
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]

    delay = 0.0
    node = sink
    while node != source:
        above, ohms = parent[node]
        delay += ohms * downstream[node]
        node = above
    return delay
