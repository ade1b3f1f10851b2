# ------------------------------------------------------------------------------
# compare.py    two builds of a library, entry by entry
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import numpy as np

TIMING_PCT = 0.5
TIMING_PS = 0.5

TIMING_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_KINDS = ("rise_power", "fall_power")


class CompareError(RuntimeError):
    pass


@dataclass
class Difference:
    key: tuple
    before: float
    after: float
    index: tuple

    @property
    def change(self):
        return self.after - self.before

    @property
    def percent(self):
        return 100.0 * self.change / abs(self.before) if self.before else float("inf")

    @property
    def share(self):
        """Change over the allowance of a timing entry, in ns as Liberty gives it."""
        allowance = max(abs(self.before) * TIMING_PCT / 100.0, TIMING_PS * 1e-3)
        return abs(self.change) / allowance


@dataclass
class Table:
    values: np.ndarray
    indices: tuple


def text_of(value):
    return str(value).strip().strip('"').strip()


def parse_library(path):
    """A Liberty file parsed whole by liberty-parser."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"missing library {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise CompareError(f"{path} does not parse: {error}") from error


def read_tables(path):
    """Every timing and power table and every pin capacitance of a library, by cell, pin,
    related pin, when and kind."""
    path = Path(path)
    library = parse_library(path)
    tables = {}
    for cell in library.get_groups("cell"):
        name = text_of(cell.args[0])
        for pin in cell.get_groups("pin"):
            pin_name = text_of(pin.args[0])
            if "capacitance" in pin:
                tables[(name, pin_name, "", "", "capacitance")] = Table(np.array([[float(pin["capacitance"])]]), ())
            for group in pin.get_groups("timing") + pin.get_groups("internal_power"):
                related = text_of(group.get("related_pin", ""))
                when = text_of(group.get("when", ""))
                for kind in TIMING_KINDS + POWER_KINDS:
                    for table in group.get_groups(kind):
                        key = (name, pin_name, related, when, kind)
                        try:
                            values = np.atleast_2d(np.asarray(table.get_array("values"), dtype=float))
                            indices = tuple(np.ravel(np.asarray(table.get_array(name), dtype=float))
                                            for name in ("index_1", "index_2"))
                        except (AttributeError, TypeError, ValueError) as error:
                            raise CompareError(f"{path}: {' '.join(key)} is not readable ({error})") from error
                        if key in tables:
                            raise CompareError(f"{path}: {' '.join(key)} is given twice")
                        if not np.all(np.isfinite(values)):
                            raise CompareError(f"{path}: {' '.join(key)} holds a value that is not a number")
                        if values.shape != tuple(len(index) for index in indices):
                            raise CompareError(f"{path}: {' '.join(key)} values do not fill its indices")
                        tables[key] = Table(values, indices)
    if not tables:
        raise CompareError(f"{path} holds no table")
    return tables


def compare(before, after):
    """The largest difference of every table, timing tables by their share of the allowance
    and the others by their change; a table that one side lacks or shapes otherwise fails."""
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise CompareError("tables in one library only: " + ", ".join(" ".join(key) for key in missing))
    worst = []
    for key in sorted(before):
        if len(before[key].indices) != len(after[key].indices) or not all(
                np.array_equal(one, other) for one, other in zip(before[key].indices, after[key].indices)):
            raise CompareError(f"{' '.join(key)} has other indices after than before")
        old, new = before[key].values, after[key].values
        differences = [Difference(key, float(old[index]), float(new[index]), index)
                       for index in np.ndindex(old.shape)]
        if key[-1] in TIMING_KINDS:
            worst.append(max(differences, key=lambda difference: difference.share))
        else:
            worst.append(max(differences, key=lambda difference: abs(difference.change)))
    return worst


def report(worst, log=print):
    """Print the worst entry of every table; return the number of timing tables out of bounds."""
    failures = 0
    for difference in worst:
        name = " ".join(part for part in difference.key if part)
        at = ",".join(str(number) for number in difference.index)
        if difference.key[-1] in TIMING_KINDS:
            verdict = "pass" if difference.share <= 1.0 else "FAIL"
            failures += verdict == "FAIL"
            log(f"{verdict} {name} [{at}]: {difference.before:.6g} to {difference.after:.6g} ns, "
                f"{difference.percent:+.3f} %, {difference.share:.2f} of {TIMING_PCT:g} % or {TIMING_PS:g} ps")
        else:
            log(f"not judged {name} [{at}]: {difference.before:.6g} to {difference.after:.6g}, "
                f"{difference.percent:+.2f} %")
    timing = [difference for difference in worst if difference.key[-1] in TIMING_KINDS]
    if not timing:
        raise CompareError("no timing table to compare")
    largest = max(timing, key=lambda difference: difference.share)
    log(f"worst timing entry: {' '.join(part for part in largest.key if part)} "
        f"[{','.join(str(number) for number in largest.index)}], {largest.share:.2f} of the bound")
    return failures
