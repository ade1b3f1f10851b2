# ------------------------------------------------------------------------------
# sdf.py    SDF 3.0 writer for the path's own delays
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..library.compare import CompareError, parse_library, text_of

SDF_VERSION = "3.0"
TIMESCALES = {"1ps": 1e-12, "1ns": 1e-9}
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*(/[A-Za-z_][A-Za-z0-9_]*)?")


class SdfError(RuntimeError):
    pass


@dataclass(frozen=True)
class IoPath:
    instance: str
    cell: str
    start: str                 # input pin
    end: str                   # output pin
    condition: str | None      # sdf_cond of the arc's timing group
    rise: float                # s, output rising
    fall: float                # s, output falling


@dataclass(frozen=True)
class Interconnect:
    driver: str                # instance/pin, or a port
    sink: str
    rise: float                # s
    fall: float                # s


# ==============================================================================
# Conditions from the Liberty
# ==============================================================================

def when_values(when):
    """Pin values of a when made of single literals joined by &."""
    values = {}
    for literal in when.split("&"):
        literal = literal.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", literal)
        if match is None:
            raise SdfError(f"when {when!r} is not a product of pins")
        values[match.group(2)] = 0 if match.group(1) else 1
    return values


def sdf_cond_values(condition):
    values = {}
    for term in condition.split("&&"):
        match = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*==\s*1'b([01])\s*", term)
        if match is None:
            raise SdfError(f"sdf_cond {condition!r} is not a product of pin values")
        values[match.group(1)] = int(match.group(2))
    return values


def read_conditions(liberty):
    """Timing groups of every cell as (cell, related pin, output) -> [(when values, sdf_cond)]."""
    path = Path(liberty)
    try:
        library = parse_library(path)
    except CompareError as error:
        raise SdfError(str(error)) from error

    conditions = {}
    for cell in library.get_groups("cell"):
        cell_name = text_of(cell.args[0])
        for pin in cell.get_groups("pin"):
            output = text_of(pin.args[0])
            for group in pin.get_groups("timing"):
                related = text_of(group.get("related_pin", ""))
                when = group.get("when")
                condition = group.get("sdf_cond")
                if (when is None) != (condition is None):
                    raise SdfError(f"{cell_name} {related} -> {output} has a when or an sdf_cond alone")
                if when is None:
                    entry = ({}, None)
                else:
                    entry = (when_values(text_of(when)), text_of(condition))
                    if sdf_cond_values(entry[1]) != entry[0]:
                        raise SdfError(f"{cell_name} {related} -> {output}: sdf_cond {entry[1]!r} "
                                       f"is not when {text_of(when)!r}")
                conditions.setdefault((cell_name, related, output), []).append(entry)
    if not conditions:
        raise SdfError(f"{path} holds no timing group")
    return conditions


def arc_condition(conditions, cell, start, end, side):
    """sdf_cond of the one timing group of an arc whose when is exactly the side values."""
    groups = conditions.get((cell, start, end))
    if not groups:
        raise SdfError(f"{cell} has no timing group {start} -> {end}")
    side = {pin: int(value) for pin, value in side.items()}
    found = [condition for values, condition in groups if values == side]
    if len(found) != 1:
        raise SdfError(f"{cell} {start} -> {end} has {len(found)} timing groups for the side values {side}, not 1")
    return found[0]


# ==============================================================================
# Writer
# ==============================================================================

def checked_name(name):
    if NAME.fullmatch(name) is None:
        raise SdfError(f"name {name!r} would need escaping in SDF")
    return name


def triple(value, scale):
    if not math.isfinite(value):
        raise SdfError(f"delay {value} is not a number")
    text = f"{value / scale:.4f}"
    return f"({text}:{text}:{text})"


def sdf_text(design, iopaths, interconnects, timescale="1ps", voltage=None, temperature=None):
    """An SDF 3.0 DELAYFILE with one CELL a timed instance and the nets in the top CELL."""
    if timescale not in TIMESCALES:
        raise SdfError(f"timescale {timescale} is not one of {', '.join(TIMESCALES)}")
    scale = TIMESCALES[timescale]
    if not iopaths:
        raise SdfError("no IOPATH to write")

    lines = [
        "(DELAYFILE",
        f'  (SDFVERSION "{SDF_VERSION}")',
        f'  (DESIGN "{checked_name(design)}")',
        '  (VENDOR "navolt")',
        '  (PROGRAM "navolt")',
        "  (DIVIDER /)",
    ]
    if voltage is not None:
        lines.append(f"  (VOLTAGE {voltage:g}:{voltage:g}:{voltage:g})")
    if temperature is not None:
        lines.append(f"  (TEMPERATURE {temperature:g}:{temperature:g}:{temperature:g})")
    lines.append(f"  (TIMESCALE {timescale})")

    # nets
    if interconnects:
        lines += [
            "  (CELL",
            f'    (CELLTYPE "{design}")',
            "    (INSTANCE)",
            "    (DELAY",
            "      (ABSOLUTE",
        ]
        for net in interconnects:
            lines.append(f"        (INTERCONNECT {checked_name(net.driver)} {checked_name(net.sink)} "
                         f"{triple(net.rise, scale)} {triple(net.fall, scale)})")
        lines += ["      )", "    )", "  )"]

    # cells, in the order given
    for path in iopaths:
        entry = f"(IOPATH {checked_name(path.start)} {checked_name(path.end)} " \
                f"{triple(path.rise, scale)} {triple(path.fall, scale)})"
        if path.condition is not None:
            sdf_cond_values(path.condition)
            entry = f"(COND {path.condition} {entry})"
        lines += [
            "  (CELL",
            f'    (CELLTYPE "{checked_name(path.cell)}")',
            f"    (INSTANCE {checked_name(path.instance)})",
            "    (DELAY",
            "      (ABSOLUTE",
            f"        {entry}",
            "      )",
            "    )",
            "  )",
        ]
    lines.append(")")
    return "\n".join(lines) + "\n"
