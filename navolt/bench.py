# ------------------------------------------------------------------------------
# bench.py    navolt against ngspice, cost per point
# ------------------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

from . import kit
from .library.characterise import batch, measure_batch, netlist_path, prepare, read_grid
from .spice import SpiceError, read_raw, run_deck
from .stage import measure
from .stage.solver import Options

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "decks" / "bench_tran.sp"
BENCH_SLEW = 1.5e-9
BENCH_EDGE = "fall"


def ngspice_session(cell, header, arc, slew, edge, loads, stop, folder):
    """Delays of one arc over its loads in one ngspice session, and the session's time."""
    from .devices.netlist import SUPPLY_PORTS
    from .stage.reference import MAX_STEP, OPTIONS, pwl_text
    ramp = header.ramp_time(slew, edge)
    start, end = (0.0, header.vdd) if edge == "rise" else (header.vdd, 0.0)
    sources = []
    for port in cell.ports:
        if port in SUPPLY_PORTS:
            sources.append(f"v{port.lower()} {port} 0 {header.vdd if SUPPLY_PORTS[port] == 'vdd' else 0.0:g}")
        elif port == arc.pin:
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
    started = time.perf_counter()
    run_deck(text, folder, name="bench")
    elapsed = time.perf_counter() - started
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
    return elapsed, delays


def model_load_time(folder):
    """Wall time of an ngspice session that only loads the model library."""
    text = f'navolt model load\n.lib "{kit.model_library()}" tt\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n'
    started = time.perf_counter()
    run_deck(text, folder, name="load")
    return time.perf_counter() - started


def bench(cell_name, header, models, log=print):
    full = kit.full_name(cell_name)
    prepared = prepare(full, models, header)
    cell, inputs, outputs, arcs = prepared.cell, prepared.inputs, prepared.outputs, prepared.arcs
    grid = read_grid(full)
    runs = ROOT / "build" / "runs" / "bench"

    load_time = model_load_time(runs / "load")
    rows = []
    for label, chosen, loads in (("one point", arcs[:1], grid.loads[:1]),
                                 ("full batch", arcs, grid.loads)):
        started = time.perf_counter()
        stage, result, members = batch(cell, models, header, chosen, inputs, outputs, BENCH_SLEW,
                                       BENCH_EDGE, loads, Options())
        navolt_time = time.perf_counter() - started
        measured = measure_batch(stage, result, members, header, BENCH_EDGE)
        stop = 1.2 * result.times[-1]

        # one session per arc over all loads, less the one-time model load
        spice_time = 0.0
        errors = []
        for number, arc in enumerate(chosen):
            elapsed, delays = ngspice_session(cell, header, arc, BENCH_SLEW, BENCH_EDGE, loads, stop,
                                              runs / f"{label.replace(' ', '_')}_{number}")
            spice_time += elapsed - load_time
            ours = [row[0] for (member_arc, _), row in zip(members, measured) if member_arc == arc]
            errors += [100.0 * (a - b) / b for a, b in zip(ours, delays)]
        count = len(members)
        rows.append((label, count, result.steps, result.iterations, navolt_time,
                     navolt_time / count, spice_time / count, max(errors, key=abs)))

    log(f"ngspice model load {load_time:.2f} s a session, left out of the ngspice figures")
    log(f"make bench: {full}, input {BENCH_EDGE} at {BENCH_SLEW * 1e12:.0f} ps, one thread each")
    log(f"{'case':10s} {'points':>6s} {'steps':>6s} {'iter':>6s} {'ms/step':>8s} "
        f"{'navolt s/pt':>11s} {'ngspice s/pt':>12s} {'ratio':>6s} {'worst delay':>11s}")
    for label, count, steps, iterations, total, navolt_point, spice_point, worst in rows:
        log(f"{label:10s} {count:6d} {steps:6d} {iterations:6d} {1e3 * total / steps:8.2f} "
            f"{navolt_point:11.4f} {spice_point:12.4f} {spice_point / navolt_point:6.2f} {worst:10.2f}%")
    return 0
