# ------------------------------------------------------------------------------
# ecsm.py    ECSM voltage waveforms of a timing group
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import check_edge
from ..stage import measure

# shares of VDD; 1 % and 99 % keep a played-back tail from stopping short of the rail
LEVELS = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99)


class EcsmError(ValueError):
    pass


def ordered_levels(edge, levels=LEVELS):
    """Levels in the order a waveform of this edge passes them."""
    check_edge(edge)
    return tuple(levels) if edge == "rise" else tuple(1.0 - level for level in levels)


# ==============================================================================
# Level times
# ==============================================================================

def level_times(times, wave_in, in_edge, wave_out, out_edge, header, vdd, label="waveform"):
    """Times at which the output passes each level, from the input's delay threshold.

    A level the output never passes, or passes more than once, fails by name, because a
    played-back waveform holds one time a level. The first level alone may be passed and
    passed back before the edge, because a fast input couples the output that far (buf_8
    at 5 ps into 0.5 fF), and its last pass is taken.
    """
    try:
        reference = measure.crossing(times, wave_in, header.delay_level("input", in_edge) * vdd, in_edge)
    except measure.MeasureError as error:
        raise EcsmError(f"{label}: input {error}") from error

    found = []
    for number, share in enumerate(ordered_levels(out_edge)):
        passes = measure.crossings(times, wave_out, share * vdd)
        if not passes:
            raise EcsmError(f"{label}: the output never passes {100 * share:g} % of VDD")
        if number == 0:
            passes = passes[-1:]
        if len(passes) > 1 or passes[0][1] != out_edge:
            turns = ", ".join(f"{edge} at {time * 1e12:.2f} ps" for time, edge in passes)
            raise EcsmError(f"{label}: the output turns back at {100 * share:g} % of VDD ({turns})")
        found.append(passes[0][0] - reference)
    found = np.array(found)
    if np.any(np.diff(found) <= 0.0):
        raise EcsmError(f"{label}: level times do not increase")
    return found


# ==============================================================================
# Liberty groups
# ==============================================================================

def waveform_lines(writer, edge, points, vdd, number):
    """One ecsm_waveform group per grid point, index_1 in volts, values in ns.

    points holds the level times of every (slew, load) point, in seconds; group n is the
    point at slew index n // loads and load index n % loads, as the table's values run.
    """
    volts = ", ".join(number(share * vdd) for share in ordered_levels(edge))
    slews, loads, count = points.shape
    if count != len(LEVELS):
        raise EcsmError(f"{count} level times a point, {len(LEVELS)} expected")
    for slew in range(slews):
        for load in range(loads):
            writer.open(f"ecsm_waveform ({slew * loads + load})")
            writer.line(f'index_1 ("{volts}");')
            writer.line(f'values ("{", ".join(number(value * 1e9) for value in points[slew, load])}");')
            writer.close()


# ==============================================================================
# Reading back
# ==============================================================================

@dataclass
class Waveform:
    """One written waveform: volts in the order passed, and times in seconds from the input's
    delay threshold."""
    volts: np.ndarray
    times: np.ndarray


GROUP = re.compile(r"\b(cell|pin|timing|rise_transition|fall_transition|ecsm_waveform)\s*\(\s*\"?([^\"\)]*)\"?\s*\)\s*\{")


def numbers(text, what):
    try:
        return np.array([float(word) for word in re.sub(r"[\"\\\s]", " ", text).replace(",", " ").split()])
    except ValueError as error:
        raise EcsmError(f"{what} holds a value that is not a number: {error}") from error


def read_waveforms(path, time_scale=1e-9):
    """Every ECSM waveform of a navolt Liberty file.

    The key is (cell, output, related pin, when, edge, slew index, load index), with when
    empty for a group without one.
    """
    path = Path(path)
    if not path.is_file():
        raise EcsmError(f"missing Liberty file {path}")
    text = path.read_text()
    found = {}
    stack = []
    position = 0
    while True:
        opening = text.find("{", position)
        closing = text.find("}", position)
        if closing < 0:
            break
        if 0 <= opening < closing:
            start = text.rfind("\n", 0, opening) + 1
            head = GROUP.search(text, start, opening + 1)
            kind = head.group(1) if head else None
            stack.append((kind, head.group(2) if head else None, opening))
            position = opening + 1
            continue
        kind, name, begin = stack.pop() if stack else (None, None, 0)
        body = text[begin + 1:closing]
        if kind == "ecsm_waveform":
            found_waveform(found, stack, name, body, text, path, time_scale)
        position = closing + 1
    if stack:
        raise EcsmError(f"{path}: a group is not closed")
    return found


def found_waveform(found, stack, name, body, text, path, time_scale):
    kinds = [entry[0] for entry in stack]
    if kinds[-3:] != ["pin", "timing", kinds[-1]] or kinds[-1] not in ("rise_transition", "fall_transition"):
        raise EcsmError(f"{path}: ecsm_waveform ({name}) outside a transition table")
    cell = next(entry[1] for entry in stack if entry[0] == "cell")
    output = next(entry[1] for entry in reversed(stack) if entry[0] == "pin")
    timing = next(entry for entry in reversed(stack) if entry[0] == "timing")
    table = stack[-1]
    timing_head = text[timing[2] + 1:table[2]]
    pin = re.search(r"related_pin\s*:\s*\"([^\"]*)\"", timing_head)
    when = re.search(r"\bwhen\s*:\s*\"([^\"]*)\"", timing_head)
    if pin is None:
        raise EcsmError(f"{path}: a timing group of {cell} {output} has no related_pin")
    table_head = text[table[2] + 1:text.find("ecsm_waveform", table[2])]
    index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)", table_head)
    index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"\s*\)", table_head)
    if index_1 is None or index_2 is None:
        raise EcsmError(f"{path}: {table[0]} of {cell} {output} has no index_1 or index_2 before its waveforms")
    loads = len(numbers(index_2.group(1), "index_2"))
    slews = len(numbers(index_1.group(1), "index_1"))
    try:
        position = int(name)
    except (TypeError, ValueError) as error:
        raise EcsmError(f"{path}: ecsm_waveform ({name}) has no grid position") from error
    if not 0 <= position < slews * loads:
        raise EcsmError(f"{path}: ecsm_waveform ({position}) lies outside a {slews} by {loads} grid")

    volts = re.search(r"index_1\s*\(\s*\"([^\"]*)\"\s*\)", body)
    values = re.search(r"values\s*\(\s*\"([^\"]*)\"\s*\)", body)
    label = f"{cell} {output} from {pin.group(1)} ecsm_waveform ({position})"
    if volts is None or values is None:
        raise EcsmError(f"{path}: {label} lacks index_1 or values")
    volts = numbers(volts.group(1), label)
    times = numbers(values.group(1), label) * time_scale
    if len(volts) != len(times) or len(volts) < 2:
        raise EcsmError(f"{path}: {label} has {len(volts)} levels and {len(times)} times")
    if np.any(np.diff(times) <= 0.0):
        raise EcsmError(f"{path}: {label} has times that do not increase")
    edge = "rise" if table[0] == "rise_transition" else "fall"
    steps = np.diff(volts)
    if np.any(steps <= 0.0) if edge == "rise" else np.any(steps >= 0.0):
        raise EcsmError(f"{path}: {label} has levels that are not in the order of a {edge}")
    key = (cell, output, pin.group(1), when.group(1) if when else "", edge, position // loads, position % loads)
    if key in found:
        raise EcsmError(f"{path}: {label} is written twice")
    found[key] = Waveform(volts, times)
