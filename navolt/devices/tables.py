# ------------------------------------------------------------------------------
# tables.py     device tabulation in ngspice
# ------------------------------------------------------------------------------

import os
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..spice import digest, ngspice_version, read_raw, run_deck
from .netlist import device_polarity, size_name

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "decks" / "device_sweep.sp"
CACHE = ROOT / "build" / "devices"

CURRENT_UNIT = "uA"
CAPACITANCE_UNIT = "fF"
UNIT_SCALE = {"uA": 1e-6, "mA": 1e-3, "A": 1.0, "fF": 1e-15, "pF": 1e-12, "F": 1.0}

# each capacitance at both of its terminals, and the drain-source transcapacitance
CAPACITANCES = ("cgs_g", "cgd_g", "cgb_g", "cgd_d", "cdb_d", "cds_d", "cgs_s", "csb_s", "cds_s")
JUNCTION_FACTORS = tuple("jd_" + name for name in CAPACITANCES) + tuple("js_" + name for name in CAPACITANCES)
JUNCTION_SHIFTS = ("jd_shift", "js_shift")

# currents below this give no usable series-resistance drop
RESISTANCE_CURRENT = 10e-6

# first drain voltage of the sweep, standing for vds = 0
VDS_PROBE = 1e-6

# Junction area (um2) and perimeter (um) of the swept devices. Left out, the kit's default
# junction passes 4.8 uA at a forward bias of 0.65 V (pfet W=0.42) through the series
# resistance and so into the channel's tables, where the cell's own junction passes 64 nA.
# The junctions are tabulated apart, per geometry, below.
SWEEP_JUNCTION = 1e-6

# junction geometries per um of width: (area um2/um, perimeter um/um)
JUNCTION_GEOMETRY = ((0.15, 2.0), (0.30, 2.0), (0.15, 4.0))


class TableError(RuntimeError):
    pass


# ==============================================================================
# Grid
# ==============================================================================

def thermal_voltage(celsius):
    return 1.380649e-23 * (celsius + 273.15) / 1.602176634e-19


def segment(start, stop, step):
    count = int(round((stop - start) / step))
    return [round(start + index * step, 6) for index in range(count + 1)]


# Every node may pass either rail by this much. fa_1's floating stack nodes reach 2.393 V and
# -0.568 V in ngspice, and a capacitance error within the device check moves that peak by
# about 35 mV, so the margin holds both.
MARGIN = 0.65


@dataclass(frozen=True)
class Grid:
    vgs_segments: tuple = ((-3.1, 0.2, 0.05), (0.2, 1.4, 0.0125), (1.4, 3.1, 0.05))
    vds_segments: tuple = ((0.0, 0.0125, 0.0025), (0.0125, 0.1, 0.0125), (0.1, 0.3, 0.025), (0.3, 3.1, 0.05))
    vbs_segments: tuple = ((-2.5, 0.3, 0.1), (0.3, 0.5, 0.05), (0.5, 0.65, 0.0125))
    junction_segment: tuple = (-3.1, 0.85, 0.025)

    @staticmethod
    def axis(segments):
        values = sorted({value for part in segments for value in segment(*part)})
        return np.array(values)

    @property
    def vgs(self):
        return self.axis(self.vgs_segments)

    @property
    def vds(self):
        return self.axis(self.vds_segments)

    @property
    def vbs(self):
        return self.axis(self.vbs_segments)

    @property
    def vj(self):
        return self.axis((self.junction_segment,))



# ==============================================================================
# Deck
# ==============================================================================

def device_path(prefix, size):
    model = size[0]
    return f"@m.{prefix}.m{model}"


def instances_text(sizes, grid):
    lines = []
    (area1, perim1), (area2, _), (area3, perim3) = JUNCTION_GEOMETRY
    for index, size in enumerate(sizes):
        model, w, l = size
        p = device_polarity(model) == "p"
        g, d, b, j = ("gp", "dp", "bp", "jp") if p else ("gn", "dn", "bn", "jn")
        lines += [
            f"* {size_name(size)}",
            f"vd{index} d{index} {d} 0",
            f"x{index} d{index} {g} 0 {b} {model} w={w} l={l} "
            f"ad={SWEEP_JUNCTION:g} pd={SWEEP_JUNCTION:g} as={SWEEP_JUNCTION:g} ps={SWEEP_JUNCTION:g}",
            f"xja{index} 0 0 0 {j} {model} w={w} l={l} "
            f"ad={area1 * w:.6g} pd={perim1 * w:.6g} as={area2 * w:.6g} ps={perim1 * w:.6g}",
            f"xjb{index} 0 0 0 {j} {model} w={w} l={l} "
            f"ad={area3 * w:.6g} pd={perim3 * w:.6g} as={area3 * w:.6g} ps={perim3 * w:.6g}",
        ]
    return "\n".join(lines)


OPERATING_POINT = ("id", "ibd", "ibs", "vgs", "vds", "gm", "gds", "gmbs", "gbd", "gbs", "cgso", "cgdo", "cgbo")
INTRINSIC = tuple(f"c{row}{column}" for row in "dgs" for column in "dgsb")


def sweep_vectors(sizes):
    names = ["v(gn)", "v(dn)"]
    for index, size in enumerate(sizes):
        path = device_path(f"x{index}", size)
        names += [f"{path}[{name}]" for name in OPERATING_POINT + INTRINSIC]
    return names


def junction_vectors(sizes):
    names = ["v(jn)"]
    for index, size in enumerate(sizes):
        names += [f"{device_path('xja' + str(index), size)}[{name}]" for name in ("capbd", "capbs", "ibd", "ibs")]
        names += [f"{device_path('xjb' + str(index), size)}[{name}]" for name in ("capbd", "ibd")]
    return names


def vds_sweeps(grid):
    """Drain sweeps, with vds = 0 taken just above zero.

    At exactly 0 V BSIM4 may take either orientation, and its charge partition flips
    with it, so the first row is tabulated at VDS_PROBE, where the orientation is forward.
    """
    sweeps = []
    for start, stop, step in grid.vds_segments:
        if start == 0.0:
            sweeps.append((VDS_PROBE, VDS_PROBE, 1.0))
            start = step
        sweeps.append((start, stop, step))
    return sweeps


def sweeps_text(grid):
    lines = []
    for vgs in grid.vgs_segments:
        for vds in vds_sweeps(grid):
            lines.append(f"  dc vgs {vgs[0]} {vgs[1]} {vgs[2]} vds {vds[0]:g} {vds[1]:g} {vds[2]:g}")
            lines.append("  write sweep.raw")
            lines.append("  destroy all")
    return "\n".join(lines)


def values_text(values):
    return " ".join(f"{value:g}" for value in values)


def deck_text(sizes, header, grid=Grid()):
    fields = {
        "model_library": kit.model_library(),
        "temperature": f"{header.temperature:g}",
        "instances": instances_text(sizes, grid),
        "junction_saves": " ".join(junction_vectors(sizes)),
        "junction_sweep": " ".join(f"{value:g}" for value in grid.junction_segment),
        "sweep_saves": " ".join(sweep_vectors(sizes)),
        "bulk_values": values_text(grid.vbs),
        "sweeps": sweeps_text(grid),
    }
    if not DECK.is_file():
        raise TableError(f"missing deck template {DECK}")
    return DECK.read_text() % fields


# ==============================================================================
# Tabulation
# ==============================================================================

INCLUDE = re.compile(r'^[ \t]*\.inc(?:lude)?[ \t]+"?([^"\s]+)"?', re.IGNORECASE | re.MULTILINE)
LIBRARY_FILE = re.compile(r'^[ \t]*\.lib[ \t]+"?([^"\s]+)"?[ \t]+\S+', re.IGNORECASE | re.MULTILINE)


def model_files(library):
    """The model library and every file it includes or loads a section of, however deep.

    The kit's library file holds little but .include lines, so its own bytes do not change
    when a model card does.
    """
    found = []
    pending = [Path(library).resolve()]
    while pending:
        path = pending.pop()
        if path in found:
            continue
        if not path.is_file():
            raise TableError(f"model file {path} is missing")
        found.append(path)
        text = path.read_text(errors="replace")
        for pattern in (INCLUDE, LIBRARY_FILE):
            pending += [(path.parent / match.group(1)).resolve() for match in pattern.finditer(text)]
    return sorted(found)


def cache_key(deck, library=None):
    """Digest of the deck, every model file, ngspice's version and this module, whose
    post-processing shapes the tables as much as the deck does."""
    files = model_files(library or kit.model_library())
    return digest(deck, *(path.read_bytes() for path in files), ngspice_version(), Path(__file__).read_bytes())


def tabulate(sizes, header, grid=Grid(), cache=CACHE, runs=None):
    """Tables of every size, from the cache when the deck, models and ngspice are unchanged."""
    sizes = sorted(sizes)
    deck = deck_text(sizes, header, grid)
    key = cache_key(deck)
    cache = Path(cache)
    target = cache / f"{key[:16]}.npz"
    if target.is_file():
        return target
    runs = Path(runs) if runs else ROOT / "build" / "runs" / f"devices_{key[:16]}"
    stdout = run_deck(deck, runs, name="device_sweep")
    tables = collect(sizes, grid, stdout, runs, header)
    cache.mkdir(parents=True, exist_ok=True)
    write_tables(tables, target)

    # the raw sweeps are some hundred MB and every fault run copies build/
    for raw in runs.glob("*.raw"):
        raw.unlink()
    return target


def collect(sizes, grid, stdout, runs, header):
    tables = {
        "unit_current": CURRENT_UNIT,
        "unit_capacitance": CAPACITANCE_UNIT,
        "unit_voltage": "V",
        "sizes": np.array([size_name(size) for size in sizes]),
        "models": np.array([size[0] for size in sizes]),
        "widths": np.array([size[1] for size in sizes]),
        "lengths": np.array([size[2] for size in sizes]),
        "temperature": header.temperature,
        "vgs": grid.vgs, "vds": grid.vds, "vbs": grid.vbs, "vj": grid.vj,
    }
    sweep = collect_sweep(sizes, grid, runs / "sweep.raw")
    tables["thermal_voltage"] = thermal_voltage(header.temperature)
    junction = collect_junction(sizes, grid, runs / "junction.raw")
    for index, size in enumerate(sizes):
        name = size_name(size)
        for key, value in sweep[index].items():
            tables[f"{name}/{key}"] = value
        for key, value in junction[index].items():
            tables[f"{name}/{key}"] = value
    return tables


def take_vector(vectors, name, where):
    """ngspice files device voltages and currents such as [vgs] and [id] under v() and i()."""
    for key in (name, f"v({name})", f"i({name})"):
        if key in vectors:
            vectors[name] = vectors[key]
            return
    raise TableError(f"{where} lacks {name}")


def grid_index(axis, values, label):
    index = np.searchsorted(axis, values - 1e-6)
    index = np.clip(index, 0, len(axis) - 1)
    if np.any(np.abs(axis[index] - values) > 1e-6):
        bad = values[np.abs(axis[index] - values) > 1e-6][0]
        raise TableError(f"{label} value {bad} is not on the grid")
    return index


def collect_sweep(sizes, grid, path):
    plots = read_raw(path)
    shape = (len(grid.vgs), len(grid.vds), len(grid.vbs))
    per_bulk = len(grid.vgs_segments) * len(vds_sweeps(grid))
    if len(plots) != per_bulk * len(grid.vbs):
        raise TableError(f"{path}: {len(plots)} sweeps, expected {per_bulk * len(grid.vbs)}")
    names = sweep_vectors(sizes)
    raw = {name: np.full(shape, np.nan) for name in names[2:]}
    for number, plot in enumerate(plots):
        vectors = plot["vectors"]
        for name in names:
            take_vector(vectors, name, f"{path}: sweep {number}")
        bulk = number // per_bulk
        gi = grid_index(grid.vgs, np.asarray(vectors["v(gn)"]), "vgs")
        drain = np.asarray(vectors["v(dn)"])
        drain = np.where(np.abs(drain - VDS_PROBE) < 1e-9, 0.0, drain)
        di = grid_index(grid.vds, drain, "vds")
        for name in names[2:]:
            raw[name][gi, di, bulk] = vectors[name]
    for name, values in raw.items():
        if np.isnan(values).any():
            raise TableError(f"{path}: {name} misses {int(np.isnan(values).sum())} grid points")

    result = []
    for index, size in enumerate(sizes):
        path_name = device_path(f"x{index}", size)
        point = {name: raw[f"{path_name}[{name}]"] for name in OPERATING_POINT + INTRINSIC}
        current = point["id"].copy()
        current[:, 0, :] = 0.0
        result.append(terminal_tables(grid, current, point))
    return result


# ==============================================================================
# Terminal capacitances
# ==============================================================================

# terminal order of the matrices below
D, G, S, B = range(4)



def series_resistances(grid, current, point):
    """Drain and source series resistance from the drop between the outer and inner nodes.

    Under rdsmod 0 the kit's resistances are the diffusion sheet resistance times its
    squares, so they do not depend on bias. Each is taken as the median of the drops over
    the currents where the channel carries at least RESISTANCE_CURRENT and neither junction
    is forward biased, because a point-by-point figure divides by currents that cancel near
    vds = 0.
    """
    vgs, vds, vbs = np.meshgrid(grid.vgs, grid.vds, grid.vbs, indexing="ij")
    through_source = current + point["ibs"]
    through_drain = current - point["ibd"]
    clean = ((np.abs(through_source) >= RESISTANCE_CURRENT) & (np.abs(through_drain) >= RESISTANCE_CURRENT)
             & (vbs <= 0.0))
    if not np.any(clean):
        raise TableError(f"no point carries {RESISTANCE_CURRENT:g} A with both junctions off, so the series "
                         f"resistances cannot be found")
    source = (vgs - point["vgs"])[clean] / through_source[clean]
    drain = (vds - point["vds"])[clean] / through_drain[clean] - source * through_source[clean] / through_drain[clean]
    shape = current.shape
    return np.full(shape, float(np.median(drain))), np.full(shape, float(np.median(source)))


def per_terminal(matrix):
    """Per-terminal capacitances from a terminal matrix.

    Each row keeps its own values, so the set is not reciprocal. Cdb and Csb are what is
    left of the self term.
    """
    cgs_g = -matrix[..., G, S]
    cgd_g = -matrix[..., G, D]
    cgd_d = -matrix[..., D, G]
    cds_d = -matrix[..., D, S]
    cgs_s = -matrix[..., S, G]
    cds_s = -matrix[..., S, D]
    return {
        "cgs_g": cgs_g,
        "cgd_g": cgd_g,
        "cgb_g": matrix[..., G, G] - cgs_g - cgd_g,
        "cgd_d": cgd_d,
        "cdb_d": matrix[..., D, D] - cgd_d - cds_d,
        "cds_d": cds_d,
        "cgs_s": cgs_s,
        "csb_s": matrix[..., S, S] - cgs_s - cds_s,
        "cds_s": cds_s,
    }


def terminal_tables(grid, current, point):
    """Current and terminal capacitances seen through the series resistances.

    ngspice reports the intrinsic and overlap capacitances at the inner drain and source
    nodes. At the terminals the matrix becomes (1 + GZ)^-1 C (1 + ZG)^-1, with G the
    channel conductances and Z the series resistances.
    """
    shape = current.shape
    drain_r, source_r = series_resistances(grid, current, point)

    capacitance = np.zeros(shape + (4, 4))
    for row, name in ((D, "d"), (G, "g"), (S, "s")):
        for column, other in ((D, "d"), (G, "g"), (S, "s"), (B, "b")):
            capacitance[..., row, column] = point[f"c{name}{other}"]
    cgso, cgdo, cgbo = point["cgso"], point["cgdo"], point["cgbo"]
    capacitance[..., D, D] += cgdo
    capacitance[..., D, G] -= cgdo
    capacitance[..., G, D] -= cgdo
    capacitance[..., G, G] += cgso + cgdo + cgbo
    capacitance[..., G, S] -= cgso
    capacitance[..., G, B] -= cgbo
    capacitance[..., S, G] -= cgso
    capacitance[..., S, S] += cgso
    capacitance[..., B, :] = -capacitance[..., :3, :].sum(axis=-2)

    conductance = np.zeros(shape + (4, 4))
    gm, gds, gmbs = point["gm"], point["gds"], point["gmbs"]
    conductance[..., D, D] = gds
    conductance[..., D, G] = gm
    conductance[..., D, S] = -(gds + gm + gmbs)
    conductance[..., D, B] = gmbs
    conductance[..., S, :] = -conductance[..., D, :]
    for inner, name in ((D, "gbd"), (S, "gbs")):
        conductance[..., inner, inner] += point[name]
        conductance[..., inner, B] -= point[name]
        conductance[..., B, inner] -= point[name]
        conductance[..., B, B] += point[name]

    resistance = np.zeros(shape + (4, 4))
    resistance[..., D, D] = drain_r
    resistance[..., S, S] = source_r
    identity = np.eye(4)
    left = np.linalg.inv(identity + conductance @ resistance)
    right = np.linalg.inv(identity + resistance @ conductance)
    terminal = left @ capacitance @ right

    tables = {"id": current / UNIT_SCALE[CURRENT_UNIT]}
    scale = 1.0 / UNIT_SCALE[CAPACITANCE_UNIT]
    for key, value in per_terminal(terminal).items():
        tables[key] = value * scale

    # junction between an inner node and bulk, as seen at the terminals, per unit
    for inner, prefix in ((D, "jd_"), (S, "js_")):
        branch = np.zeros(4)
        branch[inner], branch[B] = 1.0, -1.0
        factor = (left @ branch)[..., :, None] * (branch @ right)[..., None, :]
        for key, value in per_terminal(factor).items():
            tables[prefix + key] = value
    # junctions sit behind the series resistances
    tables["jd_shift"] = drain_r * current
    tables["js_shift"] = -source_r * current
    return tables


def collect_junction(sizes, grid, path):
    plots = read_raw(path)
    if len(plots) != 1:
        raise TableError(f"{path}: {len(plots)} junction sweeps, expected 1")
    vectors = plots[0]["vectors"]
    for name in junction_vectors(sizes):
        take_vector(vectors, name, f"{path}: junction sweep")
    index = grid_index(grid.vj, np.asarray(vectors["v(jn)"]), "junction voltage")
    if len(set(index.tolist())) != len(grid.vj):
        raise TableError(f"{path}: junction sweep does not cover its grid")
    result = []
    for number, size in enumerate(sizes):
        w = size[1]
        geometry = np.array([[1.0, area * w, perim * w] for area, perim in JUNCTION_GEOMETRY])

        def split(drain, source, scale):
            """Constant, area and perimeter parts from the three junction geometries."""
            columns = [
                vectors[f"{device_path('xja' + str(number), size)}[{drain}]"],
                vectors[f"{device_path('xja' + str(number), size)}[{source}]"],
                vectors[f"{device_path('xjb' + str(number), size)}[{drain}]"],
            ]
            measured = np.zeros((len(grid.vj), 3))
            for column, data in enumerate(columns):
                measured[index, column] = np.asarray(data) / scale
            return np.linalg.solve(geometry, measured.T)

        # capacitance, and current from bulk to the terminal in own polarity with ngspice's gmin
        capacitance = split("capbd", "capbs", UNIT_SCALE[CAPACITANCE_UNIT])
        current = split("ibd", "ibs", UNIT_SCALE[CURRENT_UNIT])
        result.append({
            "cj0": capacitance[0], "cja": capacitance[1], "cjp": capacitance[2],
            "ij0": current[0], "ija": current[1], "ijp": current[2],
        })
    return result


# ==============================================================================
# Files
# ==============================================================================

def write_tables(tables, target):
    """Write atomically, so a stopped run leaves no half file behind."""
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=target.parent, suffix=".npz.part")
    os.close(handle)
    try:
        with open(temporary, "wb") as stream:
            np.savez_compressed(stream, **tables)
        os.chmod(temporary, 0o644)
        os.replace(temporary, target)
    finally:
        if os.path.exists(temporary):
            os.remove(temporary)
