# ------------------------------------------------------------------------------
# bench.py    navolt against ngspice, cost per point
# ------------------------------------------------------------------------------

import time
from pathlib import Path

import numpy as np

from . import kit, measure
from .characterise import batch, measure_batch, netlist_path, read_grid
from .logic import pin_directions, sensitised_arcs, truth_table
from .netlist import read_cell
from .reference import run_stage
from .solver import Options
from .stage import GROUND, Element

ROOT = Path(__file__).resolve().parent.parent
BENCH_SLEW = 1.5e-9
BENCH_EDGE = "fall"


def ngspice_point(cell, header, arc, slew, edge, load, stop, folder):
    ramp = header.ramp_time(slew, edge)
    start, end = (0.0, header.vdd) if edge == "rise" else (header.vdd, 0.0)
    drives = {arc.pin: ([0.0, ramp], [start, end])}
    for pin, value in arc.side:
        drives[pin] = ([0.0], [value * header.vdd])
    started = time.perf_counter()
    wave = run_stage(cell, netlist_path(cell.name), header, drives,
                     [Element("c", arc.output, GROUND, load)], stop, [arc.pin, arc.output], folder)
    elapsed = time.perf_counter() - started
    out_edge = arc.output_edge(edge)
    delay = measure.delay(wave["time"], wave[arc.pin], edge, wave["time"], wave[arc.output], out_edge,
                          header, header.vdd)
    return elapsed, delay


def bench(cell_name, log=print):
    from .cli import device_tables
    from .stm import load_models
    header = kit.read_header()
    models = load_models(device_tables(header))
    full = kit.full_name(cell_name)
    cell = read_cell(netlist_path(full), full)
    inputs, outputs = pin_directions(cell)
    arcs = sensitised_arcs(truth_table(cell, models, header.vdd, inputs, outputs), inputs, outputs)
    grid = read_grid(full)
    runs = ROOT / "build" / "runs" / "bench"

    rows = []
    for label, chosen, loads in (("one point", arcs[:1], grid.loads[:1]),
                                 ("full batch", arcs, grid.loads)):
        started = time.perf_counter()
        stage, result, members = batch(cell, models, header, chosen, inputs, outputs, BENCH_SLEW,
                                       BENCH_EDGE, loads, Options())
        navolt_time = time.perf_counter() - started
        measured = measure_batch(stage, result, members, header, BENCH_EDGE)
        stop = 1.2 * result.times[-1]

        spice_time = 0.0
        errors = []
        for number, ((arc, load), row) in enumerate(zip(members, measured)):
            elapsed, delay = ngspice_point(cell, header, arc, BENCH_SLEW, BENCH_EDGE, load, stop,
                                           runs / f"{label.replace(' ', '_')}_{number}")
            spice_time += elapsed
            errors.append(100.0 * (row[0] - delay) / delay)
        count = len(members)
        rows.append((label, count, result.steps, result.iterations, navolt_time,
                     navolt_time / count, spice_time / count, max(errors, key=abs)))

    log(f"make bench: {full}, input {BENCH_EDGE} at {BENCH_SLEW * 1e12:.0f} ps, one thread each")
    log(f"{'case':10s} {'points':>6s} {'steps':>6s} {'iter':>6s} {'ms/step':>8s} "
        f"{'navolt s/pt':>11s} {'ngspice s/pt':>12s} {'ratio':>6s} {'worst delay':>11s}")
    for label, count, steps, iterations, total, navolt_point, spice_point, worst in rows:
        log(f"{label:10s} {count:6d} {steps:6d} {iterations:6d} {1e3 * total / steps:8.2f} "
            f"{navolt_point:11.4f} {spice_point:12.4f} {spice_point / navolt_point:6.2f} {worst:10.2f}%")
    return 0
