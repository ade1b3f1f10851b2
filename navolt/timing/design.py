# ------------------------------------------------------------------------------
# design.py    gate-level design from Yosys JSON, and path stimulus
# ------------------------------------------------------------------------------

import json
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

YOSYS = "yosys"
YOSYS_TIMEOUT = 300


class DesignError(ValueError):
    pass


@dataclass
class Design:
    """Instances as (name, cell, {pin: net}); inputs and outputs are port names, and ports maps
    each port to its net."""
    name: str
    instances: list
    inputs: list
    outputs: list
    nets: list
    ports: dict = field(default_factory=dict)

    def instance(self, name):
        for instance in self.instances:
            if instance[0] == name:
                return instance
        raise DesignError(f"design {self.name} has no instance {name}")

    def connections(self, net):
        """Ports and instance pins on the net, named as in SPEF (out, u1:X)."""
        found = [port for port, other in self.ports.items() if other == net]
        found += [f"{name}:{pin}" for name, _, pins in self.instances for pin, other in pins.items() if other == net]
        return found


@dataclass
class Stimulus:
    design: Path
    top: str
    input: str
    output: str
    load: float
    slews: list
    edges: list
    side: dict = field(default_factory=dict)


# ==============================================================================
# Yosys JSON
# ==============================================================================

def write_json(verilog, top, path):
    """Run Yosys on a structural netlist and write its JSON; cells stay black boxes."""
    if shutil.which(YOSYS) is None:
        raise DesignError("yosys not found on PATH")
    verilog, path = Path(verilog), Path(path)
    if not verilog.is_file():
        raise DesignError(f"missing Verilog {verilog}")
    path.parent.mkdir(parents=True, exist_ok=True)
    script = f"read_verilog {verilog}; hierarchy -top {top}; write_json {path}"
    try:
        result = subprocess.run([YOSYS, "-q", "-p", script], capture_output=True, text=True,
                                timeout=YOSYS_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise DesignError(f"yosys timed out on {verilog}") from error
    if result.returncode != 0 or not path.is_file():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise DesignError(f"yosys failed on {verilog}: {message[-1] if message else 'exit ' + str(result.returncode)}")
    return path


def bit_names(module, where):
    """Net name of every bit; a bus bit is name[index]."""
    names = {}
    for hidden in (0, 1):
        for name, entry in module.get("netnames", {}).items():
            if entry.get("hide_name", 0) != hidden:
                continue
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                names.setdefault(bit, name if len(bits) == 1 else f"{name}[{index}]")
    if not names:
        raise DesignError(f"{where}: module has no nets")
    return names


def read_design(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing design JSON {path}")
    try:
        modules = json.loads(path.read_text())["modules"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"{path}: not a Yosys JSON netlist ({error})") from error
    if top is None:
        tops = [name for name, module in modules.items()
                if int(str(module.get("attributes", {}).get("top", "0")), 2)]
        if len(tops) != 1:
            raise DesignError(f"{path}: {len(tops)} top modules, name one")
        top = tops[0]
    if top not in modules:
        raise DesignError(f"{path}: no module {top}")
    module = modules[top]
    where = f"{path} ({top})"

    try:
        names = bit_names(module, where)

        def net(bit, owner):
            if bit not in names:
                raise DesignError(f"{where}: {owner} is tied to constant {bit}, which is not handled")
            return names[bit]

        inputs, outputs, ports = [], [], {}
        for port, entry in module.get("ports", {}).items():
            side = {"input": inputs, "output": outputs}.get(entry["direction"])
            if side is None:
                raise DesignError(f"{where}: port {port} is {entry['direction']}, which is not handled")
            bits = entry["bits"]
            for index, bit in enumerate(bits):
                name = port if len(bits) == 1 else f"{port}[{index}]"
                side.append(name)
                ports[name] = net(bit, f"port {name}")

        instances = []
        for name, cell in module.get("cells", {}).items():
            pins = {}
            for pin, bits in cell["connections"].items():
                if len(bits) != 1:
                    raise DesignError(f"{where}: pin {name}.{pin} has {len(bits)} bits")
                pins[pin] = net(bits[0], f"pin {name}.{pin}")
            instances.append((name, cell["type"], pins))
    except (KeyError, TypeError) as error:
        raise DesignError(f"{where}: entry not understood ({error})") from error
    nets = list(dict.fromkeys([*ports.values(), *(net for _, _, pins in instances for net in pins.values())]))
    return Design(name=top, instances=instances, inputs=inputs, outputs=outputs, nets=nets, ports=ports)


# ==============================================================================
# Stimulus
# ==============================================================================

def read_stimulus(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing stimulus {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from error
    try:
        stimulus = Stimulus(
            design=path.parent / table["design"], top=table["top"], input=table["input"],
            output=table["output"], load=float(table["load"]), slews=[float(s) for s in table["slews"]],
            edges=list(table["edges"]), side=dict(table.get("side", {})),
        )
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: missing or garbled entry ({error})") from error
    for pin, value in stimulus.side.items():
        if value not in (0, 1) or isinstance(value, bool):
            raise DesignError(f"{path}: side input {pin} must be 0 or 1, not {value!r}")
    for edge in stimulus.edges:
        if edge not in ("rise", "fall"):
            raise DesignError(f"{path}: edge {edge!r} is neither rise nor fall")
    if stimulus.load < 0 or not stimulus.slews or min(stimulus.slews) <= 0:
        raise DesignError(f"{path}: load must not be negative and every slew must be positive")
    return stimulus
