# ------------------------------------------------------------------------------
# pending.py    rows of signoff/pending
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass
from pathlib import Path

# signoff's accuracy checks and navolt's own gates are never waived by a row
GATES = re.compile(r"^navolt[^:]*:(arcs|reference)(:|$)|^(check-devices|gate):"
                   r"|^(stage-bench|bench:stage|playback|bench:playback|path|bench:path|skew|bench:skew)(:|$)")


class PendingError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    key: str
    reason: str
    line: int


def read_rows(path):
    """Every row of a pending file; a row must hold a key and a written reason."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"missing pending list {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = text.split(None, 1)
        if len(words) < 2 or ":" not in words[0]:
            raise PendingError(f"{path}:{number}: a row needs a KEY:ITEM key and its reason")
        rows.append(Row(words[0], words[1].strip(), number))
    return rows


def gate_rows(rows):
    return [row for row in rows if GATES.search(row.key)]


def gate_arcs(rows, gate):
    """(cell, label) of every arc:CELL:LABEL row whose reason starts with the gate's name."""
    found = set()
    for row in rows:
        parts = row.key.split(":", 2)
        if len(parts) == 3 and parts[0] == "arc" and row.reason.startswith(gate):
            found.add((parts[1], parts[2]))
    return found


def left_out_arcs(rows, cell):
    """Arc labels of a cell that stand as arc:CELL:LABEL rows."""
    labels = set()
    for row in rows:
        parts = row.key.split(":", 2)
        if len(parts) == 3 and parts[0] == "arc" and parts[1] == cell:
            labels.add(parts[2])
    return labels
