# ------------------------------------------------------------------------------
# kit.py    kit paths and the tt Liberty header
# ------------------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt"
KIT_LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"


class KitError(RuntimeError):
    pass


# ==============================================================================
# Paths
# ==============================================================================

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise KitError(f"kit {KIT} not found under {root}")
    return path


def kit_path(*parts, kit=KIT):
    if kit != KIT:
        raise KitError(f"unknown kit {kit}, navolt knows {KIT} only")
    path = pdk_root().joinpath(*parts)
    if not path.exists():
        raise KitError(f"missing kit file {path}")
    return path


def model_library():
    return kit_path("libs.tech", "combined", "sky130.lib.spice")


def kit_liberty():
    return kit_path("libs.ref", LIBRARY, "lib", KIT_LIBERTY)


def magic_rc():
    return kit_path("libs.tech", "magic", f"{KIT}.magicrc")


def layout_dir():
    return kit_path("libs.ref", LIBRARY, "mag")


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"


def short_name(cell):
    return cell.split("__", 1)[1] if "__" in cell else cell


# ==============================================================================
# Liberty header
# ==============================================================================

EDGES = ("rise", "fall")

HEADER_KEYS = (
    "nom_voltage",
    "nom_temperature",
    "nom_process",
    "slew_derate_from_library",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)


@dataclass(frozen=True)
class Header:
    values: dict
    source: str

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)

    @property
    def vdd(self):
        return self.values["nom_voltage"]

    @property
    def temperature(self):
        return self.values["nom_temperature"]

    def delay_level(self, side, edge):
        """Delay threshold as a fraction of the swing for an input or output edge."""
        check_edge(edge)
        if side not in ("input", "output"):
            raise ValueError(f"side must be input or output, not {side!r}")
        return self.values[f"{side}_threshold_pct_{edge}"] / 100.0

    def slew_levels(self, edge):
        """Ordered (first, second) slew levels a waveform of this edge crosses."""
        check_edge(edge)
        lower = self.values[f"slew_lower_threshold_pct_{edge}"] / 100.0
        upper = self.values[f"slew_upper_threshold_pct_{edge}"] / 100.0
        return (lower, upper) if edge == "rise" else (upper, lower)

    def slew_span(self, edge):
        """Share of the full swing that the slew thresholds span."""
        lower, upper = sorted(self.slew_levels(edge))
        return upper - lower

    def ramp_time(self, slew, edge):
        """Full-swing time of a straight ramp with the given library slew."""
        return slew * self.values["slew_derate_from_library"] / self.slew_span(edge)


def check_edge(edge):
    if edge not in EDGES:
        raise ValueError(f"edge must be rise or fall, not {edge!r}")


def header_text(text):
    """Library group up to its first cell, closed, so the kit file parses fast."""
    match = re.search(r"^\s*cell\s*\(", text, re.MULTILINE)
    head = text if match is None else text[: match.start()] + "\n}\n"
    return head


def read_header(path=None):
    path = Path(path) if path is not None else kit_liberty()
    if not path.is_file():
        raise KitError(f"missing Liberty file {path}")
    text = path.read_text()
    try:
        library = parse_liberty(header_text(text))
    except Exception as error:
        raise KitError(f"cannot parse the header of {path}: {error}") from error

    values = {}
    for key in HEADER_KEYS:
        value = library.get(key)
        if value is None:
            raise KitError(f"{path} has no {key} in its header")
        try:
            values[key] = float(value)
        except (TypeError, ValueError) as error:
            raise KitError(f"{path}: {key} is not a number ({value!r})") from error

    for edge in EDGES:
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if not 0.0 < lower < upper < 100.0:
            raise KitError(f"{path}: slew thresholds of {edge} are not ordered ({lower}, {upper})")
        for side in ("input", "output"):
            level = values[f"{side}_threshold_pct_{edge}"]
            if not 0.0 < level < 100.0:
                raise KitError(f"{path}: {side}_threshold_pct_{edge} out of range ({level})")
    if values["nom_voltage"] <= 0.0:
        raise KitError(f"{path}: nom_voltage must be positive")
    if values["slew_derate_from_library"] <= 0.0:
        raise KitError(f"{path}: slew_derate_from_library must be positive")

    return Header(values=values, source=str(path))
