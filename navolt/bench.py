# ------------------------------------------------------------------------------
# bench.py    navolt against ngspice, cost per point
# ------------------------------------------------------------------------------

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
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


def navolt_row(prepared, models, header, arcs, slews, loads):
    """Solve time and measured delays of one batch, with its stop time for each arc and slew."""
    cell, inputs, outputs = prepared.cell, prepared.inputs, prepared.outputs
    stage, watch, members = batch_stage(cell, models, header, arcs, inputs, outputs, slews, BENCH_EDGE, loads)
    started = time.perf_counter()
    result = solve(stage, watch, Options())
    seconds = positive("navolt solve time", time.perf_counter() - started)
    measured = measure_batch(stage, result, members, header, BENCH_EDGE)
    stops, delays = {}, {}
    for number, ((arc, slew, load), row) in enumerate(zip(members, measured)):
        key = (arc.label, float(slew))
        stops[key] = max(stops.get(key, 0.0), 1.2 * result.times[number, -1])
        delays[(arc.label, float(slew), float(load))] = row[0]
    return result, seconds, stops, delays


def spice_row(cell, header, arcs, slews, loads, stops, folder, jobs):
    """ngspice analysis time, time points and delays of every member, one session an arc and slew."""
    sessions = [(arc, float(slew)) for arc in arcs for slew in slews]

    def run(number):
        arc, slew = sessions[number]
        return ngspice_session(cell, header, arc, slew, BENCH_EDGE, loads, stops[(arc.label, slew)],
                               folder / f"session_{number}")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        outcomes = list(pool.map(run, range(len(sessions))))
    seconds = points = 0.0
    delays = {}
    for (arc, slew), (session_seconds, session_points, session_delays) in zip(sessions, outcomes):
        seconds += session_seconds
        points += session_points
        for load, delay in zip(loads, session_delays):
            delays[(arc.label, slew, float(load))] = delay
    return seconds, points, delays


def bench(cell_name, header, models, jobs=None, log=print):
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    arcs = prepared.arcs
    grid = read_grid(full)
    jobs = jobs or os.cpu_count() or 1
    runs = ROOT / "build" / "runs" / "bench"
    cases = (("one point", arcs[:1], [BENCH_SLEW], grid.loads[:1]),
             ("one slew", arcs, [BENCH_SLEW], grid.loads),
             ("whole cell", arcs, grid.slews, grid.loads))

    # every navolt solve first, alone on the machine, then ngspice on up to jobs cores
    solved = [navolt_row(prepared, models, header, chosen, slews, loads) for _, chosen, slews, loads in cases]
    rows = []
    for (label, chosen, slews, loads), (result, navolt_time, stops, ours) in zip(cases, solved):
        folder = runs / label.replace(" ", "_")
        spice_time, spice_points, theirs = spice_row(prepared.cell, header, chosen, slews, loads, stops, folder,
                                                     jobs)
        errors = [100.0 * (ours[key] - theirs[key]) / theirs[key] for key in ours]
        count = len(ours)
        rows.append((label, count, result.passes, result.member_steps / count, result.iterations / count,
                     navolt_time / count, spice_points / count, spice_time / count, max(errors, key=abs)))

    log(f"make bench: {full}, input {BENCH_EDGE}, one thread each, seconds of the analysis alone "
        f"(ngspice from its rusage account, {jobs} sessions at a time)")
    log(f"{'case':10s} {'points':>6s} {'passes':>6s} {'steps/pt':>8s} {'iter/pt':>8s} {'navolt ms/pt':>12s} "
        f"{'ngspice steps/pt':>16s} {'ngspice s/pt':>12s} {'ratio':>7s} {'worst delay':>11s}")
    for label, count, passes, steps, iterations, navolt_point, spice_steps, spice_point, worst in rows:
        log(f"{label:10s} {count:6d} {passes:6d} {steps:8.1f} {iterations:8.1f} {1e3 * navolt_point:12.2f} "
            f"{spice_steps:16.0f} {spice_point:12.4f} {spice_point / navolt_point:7.1f} {worst:10.2f}%")
    return 0
