# ------------------------------------------------------------------------------
# renewal.py    arc rows of signoff/pending against signoff's arcs items
# ------------------------------------------------------------------------------

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

OWN_PREFIX     = "signoff"
BENCH_PREFIXES = ("stage-bench", "playback")
TIMING_KINDS   = ("delay", "slew")
OTHER_KINDS    = ("capacitance", "leakage", "energy")
STATUSES       = ("pass", "fail", "error")

# CELL/CORNER/KIND/RELATED-PIN@WHEN/EDGE, then /between or /bendN for signoff's extra points
ITEM_NAME = re.compile(r"(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<kind>delay|slew)/(?P<related>\w+)-(?P<pin>\w+)"
                       r"(?:@(?P<when>[^/]+))?/(?P<edge>rise|fall)(?:/between)?(?:/bend\d+)?")
LITERAL = re.compile(r"(!?)(\w+)")


class RenewalError(ValueError):
    pass


@dataclass(frozen=True)
class Item:
    name: str
    status: str
    text: str
    table: float = None
    ngspice: tuple = ()

    @property
    def kind(self):
        parts = self.name.split("/")
        return parts[2] if len(parts) > 2 else ""

    @property
    def short(self):
        return self.name.split("/", 2)[-1]


# ==============================================================================
# Report
# ==============================================================================

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_item(entry, number, path):
    where = f"{path}: arcs item {number}"
    if not isinstance(entry, dict):
        raise RenewalError(f"{where} is not an object")
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise RenewalError(f"{where} has no name")
    where = f"{path}: item {name}"
    status, text = entry.get("status"), entry.get("text")
    if status not in STATUSES:
        raise RenewalError(f"{where} has status {status!r}, not one of {', '.join(STATUSES)}")
    if not isinstance(text, str):
        raise RenewalError(f"{where} has no text")
    item = Item(name, status, text)
    if item.kind not in TIMING_KINDS or status == "error":
        return item

    table, ngspice = entry.get("table_ps"), entry.get("ngspice_ps")
    if not finite(table):
        raise RenewalError(f"{where} has table_ps {table!r}, not a number")
    if not isinstance(ngspice, list) or len(ngspice) > 2 or not all(finite(value) for value in ngspice):
        raise RenewalError(f"{where} has ngspice_ps {ngspice!r}, not a list of at most two numbers")
    if status == "pass" and not ngspice:
        raise RenewalError(f"{where} passes with no ngspice figure")
    return Item(name, status, text, float(table), tuple(float(value) for value in ngspice))


def read_report(path):
    """Items of the arcs check of a signoff report.json."""
    path = Path(path)
    if not path.is_file():
        raise RenewalError(f"missing report {path}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RenewalError(f"{path} is not a JSON report: {error}") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    arcs = checks.get("arcs") if isinstance(checks, dict) else None
    if not isinstance(arcs, dict):
        raise RenewalError(f"{path} holds no arcs check")
    entries = arcs.get("items")
    if not isinstance(entries, list) or not entries:
        raise RenewalError(f"{path}: the arcs check holds no items")
    return [read_item(entry, number, path) for number, entry in enumerate(entries)]


# ==============================================================================
# Mapping
# ==============================================================================

def side_state(when):
    """{pin: level} of a when string such as !A&B, None if it is not a plain product."""
    if not when:
        return {}
    state = {}
    for literal in when.split("&"):
        match = LITERAL.fullmatch(literal)
        if not match or match[2] in state:
            return None
        state[match[2]] = 0 if match[1] else 1
    return state


def arc_index(cells):
    """(cell, pin, output, side) of every arc of {cell: [Arc]}."""
    return {(cell, arc.pin, arc.output, frozenset(arc.side)): arc for cell, arcs in cells.items() for arc in arcs}


def map_item(name, index, corner):
    """The (cell, arc) that a delay or slew item names, None if it names none."""
    match = ITEM_NAME.fullmatch(name)
    if not match or match["corner"] != corner:
        return None
    state = side_state(match["when"])
    if state is None:
        return None
    arc = index.get((match["cell"], match["related"], match["pin"], frozenset(state.items())))
    return None if arc is None else (match["cell"], arc)


# ==============================================================================
# Renewal
# ==============================================================================

@dataclass(frozen=True)
class Error:
    item: Item
    ngspice: float

    @property
    def ps(self):
        return self.item.table - self.ngspice

    @property
    def relative(self):
        return self.ps / abs(self.ngspice) if self.ngspice else math.copysign(math.inf, self.ps)

    def text(self):
        return (f"{self.item.short}: table {self.item.table:.4g} ps, ngspice {self.ngspice:.4g} ps, "
                f"{100 * self.relative:+.2f} % ({self.ps:+.3g} ps)")


def worst(items):
    """Largest error against ngspice relative to its figure, among the failing items if any fail."""
    failing = [item for item in items if item.status == "fail"]
    errors = [Error(item, value) for item in failing or items for value in item.ngspice]
    if not errors:
        return None
    return max(errors, key=lambda error: abs(error.relative))


def figure_text(items):
    failing = [item for item in items if item.status == "fail"]
    found = worst(items)
    count = f"{len(failing)} of {len(items)} delay and slew items fail"
    if found is None:
        return f"{count}, no ngspice figure ({failing[0].short}: {failing[0].text})"
    return f"{count}, worst {found.text()}"


def arc_rows(rows):
    """(cell, label, row) of every arc:CELL:LABEL row."""
    found = []
    for row in rows:
        parts = row.key.split(":", 2)
        if parts[0] == "arc":
            found.append((parts[1] if len(parts) > 1 else "", parts[2] if len(parts) > 2 else "", row))
    return found


def renew(items, rows, cells, corner="tt", log=print):
    """Print the renewed figure of every row of signoff's own arcs; return the lines of the verdict that fail.

    cells is {cell: [Arc]} of every characterised cell.
    """
    failing = []
    index = arc_index(cells)

    # items by arc
    judged = {(cell, arc.label): [] for cell, arcs in cells.items() for arc in arcs}
    others = []
    for item in items:
        if item.kind in OTHER_KINDS:
            others.append(item)
            continue
        mapped = map_item(item.name, index, corner) if item.kind in TIMING_KINDS else None
        if mapped is None:
            failing.append(f"item {item.name} names no arc of the characterised cells")
        elif item.status == "error":
            failing.append(f"item {item.name} was not measured: {item.text}")
        else:
            judged[(mapped[0], mapped[1].label)].append(item)
    for (cell, label), found in judged.items():
        if not found:
            failing.append(f"{cell} {label} has no delay or slew item in the report")

    # rows, one for each gate that an arc misses
    listed, seen = {}, set()
    for cell, label, row in arc_rows(rows):
        gate = next((prefix for prefix in (OWN_PREFIX, *BENCH_PREFIXES) if row.reason.startswith(prefix)), None)
        if (cell, label) not in judged:
            failing.append(f"signoff/pending line {row.line}: {row.key} names an arc the cells do not have")
        elif gate is None:
            failing.append(f"signoff/pending line {row.line}: {row.key} gives a reason that starts with none of "
                           f"{', '.join((OWN_PREFIX, *BENCH_PREFIXES))}, so nothing renews it")
        elif (cell, label, gate) in seen:
            failing.append(f"signoff/pending line {row.line}: {row.key} stands twice for {gate}")
        else:
            seen.add((cell, label, gate))
            if gate == OWN_PREFIX:
                listed[(cell, label)] = row

    # renewed figures, stale and missing rows; a bench's row does not stand for signoff's miss
    renewed = 0
    for (cell, label), found in judged.items():
        if not found:
            continue
        fails = any(item.status == "fail" for item in found)
        row = listed.get((cell, label))
        if row is None:
            if fails:
                failing.append(f"{cell} {label} misses and has no arc: row for signoff (missing row): "
                               f"{figure_text(found)}")
            continue
        renewed += 1
        log(f"renew-arcs: {cell} {label}")
        log(f"    row    {row.reason}")
        if fails:
            log(f"    now    {figure_text(found)}")
        else:
            log(f"    now    every delay and slew item passes, worst {worst(found).text()}")
            failing.append(f"{cell} {label} passes every delay and slew item but stands in signoff/pending "
                           f"(stale row)")

    timing = sum(len(found) for found in judged.values())
    log(f"renew-arcs: {timing} delay and slew items of {len(judged)} arcs in {len(cells)} cells, "
        f"{renewed} {'row' if renewed == 1 else 'rows'} of signoff renewed")
    log(f"renew-arcs: rows of {' and '.join(BENCH_PREFIXES)} are renewed by their own benches")
    missed = sum(item.status != "pass" for item in others)
    log(f"renew-arcs: {len(others)} capacitance, leakage and energy items ({missed} not passed) are not arcs "
        f"and are not judged here")
    return failing
