# ------------------------------------------------------------------------------
# bench.py    navolt against ngspice, cost per point
# ------------------------------------------------------------------------------

import re
import time
from pathlib import Path

import numpy as np

from . import kit
from .library.characterise import batch_stage, measure_batch, netlist_path, prepare, read_grid
from .spice import SpiceError, read_raw, run_deck
from .stage import measure
from .stage.reference import MAX_STEP, OPTIONS, pwl_text, supply_lines
from .stage.solver import Options, solve

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "bench_tran.sp"
BENCH_SLEW = 1.5e-9
BENCH_EDGE = "fall"


class BenchError(RuntimeError):
    pass


# ==============================================================================
# Figures
# ==============================================================================

def account_figure(text, label):
    """One figure of ngspice's rusage account, such as 'Transient analysis time'."""
    found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"ngspice's account holds {len(found)} lines of {label!r}, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise BenchError(f"ngspice's {label!r} is not a number: {found[0]!r}") from error
    return positive(f"ngspice {label.lower()}", value)


def positive(name, value):
    if not np.isfinite(value) or value <= 0.0:
        raise BenchError(f"{name} is {value:g}, which cannot be; the bench fails")
    return value


# ==============================================================================
# Runs
# ==============================================================================

def ngspice_session(cell, header, arc, slew, edge, loads, stop, folder):
    """Delays of one arc over its loads in one session, with ngspice's own analysis time and points."""
    ramp = header.ramp_time(slew, edge)
    start, end = (0.0, header.vdd) if edge == "rise" else (header.vdd, 0.0)
    sources = supply_lines(cell, header)
    for port in cell.ports:
        if port == arc.pin:
            sources.append(f"vin_{port.lower()} {port} 0 pwl({pwl_text([0.0, ramp], [start, end])})")
        elif port in arc.side_values:
            sources.append(f"vin_{port.lower()} {port} 0 {arc.side_values[port] * header.vdd:g}")
    text = DECK.read_text() % {
        "model_library": kit.model_library(),
        "netlist": netlist_path(cell.name).resolve(),
        "temperature": f"{header.temperature:g}",
        "options": OPTIONS,
        "sources": "\n".join(sources),
        "instance": f"xdut {' '.join(cell.ports)} {cell.name}",
        "output": arc.output,
        "saves": f"v({arc.pin.lower()}) v({arc.output.lower()})",
        "loads": " ".join(f"{load:.6e}" for load in loads),
        "step": f"{MAX_STEP / 10:.3e}",
        "stop": f"{stop:.6e}",
        "max_step": f"{MAX_STEP:.3e}",
    }
    stdout = run_deck(text, folder, name="bench")
    seconds = account_figure(stdout, "Transient analysis time")
    points = account_figure(stdout, "Transient timepoints")
    plots = read_raw(Path(folder) / "bench.raw")
    if len(plots) != len(loads):
        raise SpiceError(f"{folder}: {len(plots)} transients for {len(loads)} loads")
    out_edge = arc.output_edge(edge)
    delays = []
    for plot in plots:
        vectors = plot["vectors"]
        times = np.real(vectors["time"])
        delays.append(measure.delay(times, np.real(vectors[f"v({arc.pin.lower()})"]), edge, times,
                                    np.real(vectors[f"v({arc.output.lower()})"]), out_edge,
                                    header, header.vdd))
    return seconds, points, delays


def bench(cell_name, header, models, log=print):
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    cell, inputs, outputs, arcs = prepared.cell, prepared.inputs, prepared.outputs, prepared.arcs
    grid = read_grid(full)
    runs = ROOT / "build" / "runs" / "bench"

    # ngspice's analysis time is a wall time, so navolt's is taken on the same clock
    rows = []
    for label, chosen, loads in (("one point", arcs[:1], grid.loads[:1]),
                                 ("full batch", arcs, grid.loads)):
        stage, watch, members = batch_stage(cell, models, header, chosen, inputs, outputs, BENCH_SLEW,
                                            BENCH_EDGE, loads)
        started = time.perf_counter()
        result = solve(stage, watch, Options())
        navolt_time = positive("navolt solve time", time.perf_counter() - started)
        measured = measure_batch(stage, result, members, header, BENCH_EDGE)
        stop = 1.2 * result.times[-1]

        spice_time = 0.0
        spice_points = 0
        errors = []
        for number, arc in enumerate(chosen):
            seconds, points, delays = ngspice_session(cell, header, arc, BENCH_SLEW, BENCH_EDGE, loads, stop,
                                                      runs / f"{label.replace(' ', '_')}_{number}")
            spice_time += seconds
            spice_points += points
            ours = [row[0] for (member_arc, _), row in zip(members, measured) if member_arc == arc]
            errors += [100.0 * (a - b) / b for a, b in zip(ours, delays)]
        count = len(members)
        rows.append((label, count, result.steps, result.iterations, navolt_time, navolt_time / count,
                     spice_points / count, spice_time / count, max(errors, key=abs)))

    log(f"make bench: {full}, input {BENCH_EDGE} at {BENCH_SLEW * 1e12:.0f} ps, one thread each, "
        f"seconds of the analysis alone (ngspice from its rusage account)")
    log(f"{'case':10s} {'points':>6s} {'steps':>6s} {'iter':>6s} {'ms/step':>8s} {'navolt s/pt':>11s} "
        f"{'ngspice steps/pt':>16s} {'ngspice s/pt':>12s} {'ratio':>7s} {'worst delay':>11s}")
    for label, count, steps, iterations, total, navolt_point, spice_steps, spice_point, worst in rows:
        log(f"{label:10s} {count:6d} {steps:6d} {iterations:6d} {1e3 * total / steps:8.2f} "
            f"{navolt_point:11.4f} {spice_steps:16.0f} {spice_point:12.4f} "
            f"{spice_point / navolt_point:7.2f} {worst:10.2f}%")
    return 0
