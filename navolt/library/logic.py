# ------------------------------------------------------------------------------
# logic.py    cell function and sensitised arcs from DC solves
# ------------------------------------------------------------------------------

import itertools
from dataclasses import dataclass

import numpy as np

from ..stage.network import Pwl, Stage
from ..stage.solver import Options, operating_point


class LogicError(RuntimeError):
    pass


LOW_SHARE = 0.1
HIGH_SHARE = 0.9


def vectors(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def level(name, pin, value, vdd, row):
    """Logic level of a DC output voltage, which must lie within a tenth of VDD of a rail."""
    if value >= HIGH_SHARE * vdd:
        return 1
    if value <= LOW_SHARE * vdd:
        return 0
    state = " ".join(f"{k}={v}" for k, v in row.items())
    raise LogicError(f"{name}: {pin} is at {value:.6g} V for {state}, between the {LOW_SHARE * vdd:.6g} V "
                     f"and {HIGH_SHARE * vdd:.6g} V limits, no defined level")


def truth_table(cell, models, vdd, inputs, outputs):
    """Output level of every input vector, from one batched DC solve."""
    rows = vectors(inputs)
    drives = {pin: Pwl([0.0], [[row[pin] * vdd] for row in rows]) for pin in inputs}
    stage = Stage(cell, models, vdd, drives, [], members=len(rows))
    voltages = operating_point(stage, stage.fixed(0.0), Options())
    table = []
    for member, row in enumerate(rows):
        levels = {pin: level(cell.name, pin, voltages[member, stage.index[pin]], vdd, row) for pin in outputs}
        table.append((row, levels))
    return table


def check_table(table, inputs, outputs):
    """Every input vector exactly once, each with a 0 or 1 on every output."""
    seen = set()
    for row, levels in table:
        if sorted(row) != sorted(inputs) or any(row[pin] not in (0, 1) for pin in inputs):
            raise LogicError(f"truth table row {row} is not a 0 or 1 on each of {', '.join(inputs)}")
        if any(levels.get(output) not in (0, 1) for output in outputs):
            raise LogicError(f"truth table row {row} gives {levels}, not a 0 or 1 on each of {', '.join(outputs)}")
        key = tuple(row[pin] for pin in inputs)
        if key in seen:
            raise LogicError(f"truth table holds {row} twice")
        seen.add(key)
    if len(seen) != 2 ** len(inputs):
        missing = next(row for row in vectors(inputs) if tuple(row.values()) not in seen)
        raise LogicError(f"truth table holds {len(seen)} of {2 ** len(inputs)} input vectors, {missing} missing")


# ==============================================================================
# Function
# ==============================================================================

def minterms(table, output):
    return [row for row, levels in table if levels[output] == 1]


def combine(a, b):
    differ = [k for k in a if a[k] != b[k]]
    if len(differ) != 1 or None in (a[differ[0]], b[differ[0]]):
        return None
    merged = dict(a)
    merged[differ[0]] = None
    return merged


def prime_implicants(terms):
    current = [dict(t) for t in terms]
    primes = []
    while current:
        used = [False] * len(current)
        merged = []
        for i, j in itertools.combinations(range(len(current)), 2):
            result = combine(current[i], current[j])
            if result is not None:
                used[i] = used[j] = True
                if result not in merged:
                    merged.append(result)
        primes += [term for term, flag in zip(current, used) if not flag and term not in primes]
        current = merged
    return primes


def covers(implicant, row):
    return all(value is None or row[pin] == value for pin, value in implicant.items())


def minimum_cover(primes, terms):
    """Smallest set of prime implicants covering the minterms, by exhaustive search."""
    for size in range(1, len(primes) + 1):
        best = None
        for choice in itertools.combinations(primes, size):
            if all(any(covers(p, t) for p in choice) for t in terms):
                literals = sum(v is not None for p in choice for v in p.values())
                if best is None or literals < best[0]:
                    best = (literals, choice)
        if best is not None:
            return list(best[1])
    return []


def function_text(table, inputs, output):
    """Liberty function of an output as a minimised sum of products."""
    check_table(table, inputs, [output])
    terms = minterms(table, output)
    if not terms:
        return "0"
    if len(terms) == len(table):
        return "1"
    cover = minimum_cover(prime_implicants(terms), terms)
    products = []
    for implicant in cover:
        literals = [pin if implicant[pin] == 1 else f"!{pin}" for pin in inputs if implicant[pin] is not None]
        products.append("&".join(literals))
    if len(products) == 1:
        return f"({products[0]})"
    return " | ".join(f"({p})" for p in products)


# ==============================================================================
# Arcs
# ==============================================================================

@dataclass(frozen=True)
class Arc:
    """One input, one output and the side-input vector that sensitises it.

    others holds each other output with its level for the input low and high. side is in pin
    name order and others in output name order, so a label or when string does not change with
    the order of the netlist ports.
    """
    pin: str
    output: str
    side: tuple
    sense: str
    others: tuple = ()

    @property
    def side_values(self):
        return dict(self.side)

    @property
    def when(self):
        return "&".join(pin if value else f"!{pin}" for pin, value in self.side)

    @property
    def sdf_cond(self):
        return " && ".join(f"{pin} == 1'b{value}" for pin, value in self.side)

    def output_edge(self, input_edge):
        if self.sense == "positive_unate":
            return input_edge
        return "fall" if input_edge == "rise" else "rise"

    def edges(self, input_edge):
        """Edge of every output for this input edge, None where the output holds."""
        edges = {self.output: self.output_edge(input_edge)}
        for output, low, high in self.others:
            before, after = (low, high) if input_edge == "rise" else (high, low)
            edges[output] = None if before == after else ("rise" if after else "fall")
        return edges

    @property
    def label(self):
        side = ",".join(f"{p}={v}" for p, v in self.side)
        return f"{self.pin}->{self.output}" + (f"[{side}]" if side else "")


def sensitised_arcs(table, inputs, outputs):
    """Every side-input vector under which an output follows an input is an arc."""
    check_table(table, inputs, outputs)
    lookup = {tuple(row[p] for p in inputs): levels for row, levels in table}
    arcs = []
    for pin in inputs:
        side_pins = [p for p in inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(side_pins)):
            side = dict(zip(side_pins, bits))
            low = lookup[tuple(0 if p == pin else side[p] for p in inputs)]
            high = lookup[tuple(1 if p == pin else side[p] for p in inputs)]
            for output in outputs:
                if low[output] == high[output]:
                    continue
                sense = "positive_unate" if high[output] == 1 else "negative_unate"
                others = tuple((o, low[o], high[o]) for o in sorted(outputs) if o != output)
                arcs.append(Arc(pin, output, tuple(sorted(side.items())), sense, others))
    return arcs
