# ------------------------------------------------------------------------------
# liberty.py    Liberty writer and merge
# ------------------------------------------------------------------------------

import re
from pathlib import Path

from .. import kit
from .ecsm import waveform_lines

SUPPLIES = (
    ("VPWR", "primary_power", "vdd"),
    ("VGND", "primary_ground", "gnd"),
    ("VPB", "nwell", "vdd"),
    ("VNB", "pwell", "gnd"),
)


class LibertyError(RuntimeError):
    pass


def library_name(corner="tt"):
    return f"navolt_{kit.LIBRARY}_{corner}"


def number(value, digits=6):
    text = f"{value:.{digits}g}"
    return "0" if text in ("-0", "0") else text


def row(values, scale):
    return ", ".join(number(v * scale) for v in values)


class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text=""):
        self.lines.append("    " * self.depth + text if text else "")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def open(self, head):
        self.line(f"{head} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def text(self):
        return "\n".join(self.lines) + "\n"


# ==============================================================================
# Header
# ==============================================================================

def header_lines(writer, header, corner, note):
    vdd = header.vdd
    temperature = header.temperature
    condition = f"{corner}_{int(round(temperature)):03d}C_{str(number(vdd)).replace('.', 'v')}"
    writer.line(f"/* {note} */")
    writer.line('technology ("cmos");')
    writer.attribute("delay_model", '"table_lookup"')
    writer.attribute("time_unit", '"1ns"')
    writer.attribute("voltage_unit", '"1V"')
    writer.attribute("current_unit", '"1mA"')
    writer.attribute("leakage_power_unit", '"1nW"')
    writer.attribute("pulling_resistance_unit", '"1kohm"')
    writer.line('capacitive_load_unit (1, "pf");')
    writer.attribute("nom_process", number(header.nom_process))
    writer.attribute("nom_temperature", number(temperature))
    writer.attribute("nom_voltage", number(vdd))
    for name, _, level in SUPPLIES:
        writer.line(f'voltage_map ("{name}", {number(vdd if level == "vdd" else 0.0)});')
    writer.open(f'operating_conditions ("{condition}")')
    writer.attribute("process", number(header.nom_process))
    writer.attribute("temperature", number(temperature))
    writer.attribute("voltage", number(vdd))
    writer.close()
    writer.attribute("default_operating_conditions", f'"{condition}"')
    for key in kit.HEADER_KEYS:
        if key.startswith(("input_threshold", "output_threshold", "slew_")):
            writer.attribute(key, number(header.values[key]))
    writer.attribute("default_max_transition", "1.5")
    writer.attribute("default_cell_leakage_power", "0")
    writer.attribute("default_fanout_load", "1")
    writer.attribute("default_inout_pin_cap", "0")
    writer.attribute("default_input_pin_cap", "0")
    writer.attribute("default_output_pin_cap", "0")


def template_lines(writer, model):
    short = kit.short_name(model.name)
    slews = row(model.grid.slews, 1e9)
    loads = row(model.grid.loads, 1e12)
    for group, prefix, first in (("lu_table_template", "delay", "input_net_transition"),
                                 ("power_lut_template", "power", "input_transition_time")):
        writer.open(f'{group} ("navolt_{prefix}_{short}")')
        writer.attribute("variable_1", first)
        writer.attribute("variable_2", "total_output_net_capacitance")
        writer.line(f'index_1 ("{slews}");')
        writer.line(f'index_2 ("{loads}");')
        writer.close()


# ==============================================================================
# Cell
# ==============================================================================

def table_lines(writer, kind, template, grid, values, scale, waveforms=None, vdd=None):
    writer.open(f'{kind} ("{template}")')
    writer.line(f'index_1 ("{row(grid.slews, 1e9)}");')
    writer.line(f'index_2 ("{row(grid.loads, 1e12)}");')
    rows = [f'"{row(line, scale)}"' for line in values]
    writer.line("values (" + ", \\\n".join(rows) + ");")
    if waveforms is not None:
        waveform_lines(writer, "rise" if kind == "rise_transition" else "fall", waveforms, vdd, number)
    writer.close()


def when_text(state):
    return "&".join(pin if value else f"!{pin}" for pin, value in state.items())


def cell_lines(writer, model, skip=()):
    """One cell group; arcs whose label is in skip are left out."""
    short = kit.short_name(model.name)
    delay_template = f"navolt_delay_{short}"
    power_template = f"navolt_power_{short}"
    writer.open(f'cell ("{model.name}")')
    writer.attribute("area", number(model.area))
    leak_values = [value for _, value in model.leakage]
    writer.attribute("cell_leakage_power", number(sum(leak_values) / len(leak_values) * 1e9))
    for state, value in model.leakage:
        writer.open("leakage_power ()")
        writer.attribute("when", f'"{when_text(state)}"')
        writer.attribute("value", number(value * 1e9))
        writer.close()
    for name, kind, level in SUPPLIES:
        writer.open(f'pg_pin ("{name}")')
        writer.attribute("pg_type", kind)
        writer.attribute("voltage_name", f'"{name}"')
        writer.close()

    for pin in model.inputs:
        caps = model.capacitance[pin]
        writer.open(f'pin ("{pin}")')
        writer.attribute("direction", "input")
        writer.attribute("capacitance", number(caps["mean"] * 1e12))
        writer.attribute("rise_capacitance", number(caps["rise"] * 1e12))
        writer.attribute("fall_capacitance", number(caps["fall"] * 1e12))
        writer.attribute("related_power_pin", '"VPWR"')
        writer.attribute("related_ground_pin", '"VGND"')
        writer.attribute("max_transition", number(model.grid.slews[-1] * 1e9))
        writer.close()

    for output in model.outputs:
        writer.open(f'pin ("{output}")')
        writer.attribute("direction", "output")
        writer.attribute("function", f'"{model.functions[output]}"')
        writer.attribute("max_capacitance", number(model.max_capacitance * 1e12))
        writer.attribute("related_power_pin", '"VPWR"')
        writer.attribute("related_ground_pin", '"VGND"')
        for tables in model.arcs:
            arc = tables.arc
            if arc.output != output or arc.label in skip:
                continue
            writer.open("timing ()")
            writer.attribute("related_pin", f'"{arc.pin}"')
            writer.attribute("timing_sense", arc.sense)
            writer.attribute("timing_type", "combinational")
            if arc.side:
                writer.attribute("when", f'"{arc.when}"')
                writer.attribute("sdf_cond", f'"{arc.sdf_cond}"')
            table_lines(writer, "cell_rise", delay_template, model.grid, tables.delay["rise"], 1e9)
            table_lines(writer, "rise_transition", delay_template, model.grid, tables.transition["rise"], 1e9,
                        tables.waveform["rise"], model.vdd)
            table_lines(writer, "cell_fall", delay_template, model.grid, tables.delay["fall"], 1e9)
            table_lines(writer, "fall_transition", delay_template, model.grid, tables.transition["fall"], 1e9,
                        tables.waveform["fall"], model.vdd)
            writer.close()
        for tables in model.arcs:
            arc = tables.arc
            if arc.output != output or arc.label in skip:
                continue
            writer.open("internal_power ()")
            writer.attribute("related_pin", f'"{arc.pin}"')
            if arc.side:
                writer.attribute("when", f'"{arc.when}"')
            table_lines(writer, "rise_power", power_template, model.grid, tables.energy["rise"], 1e12)
            table_lines(writer, "fall_power", power_template, model.grid, tables.energy["fall"], 1e12)
            writer.close()
        writer.close()
    writer.close()


def cell_library(model, header, note, corner="tt", skip=()):
    writer = Writer()
    writer.open(f'library ("{library_name(corner)}")')
    header_lines(writer, header, corner, note)
    template_lines(writer, model)
    cell_lines(writer, model, skip)
    writer.close()
    return writer.text()


# ==============================================================================
# Merge
# ==============================================================================

def split_library(text, path):
    """Header lines and the cell groups of one navolt Liberty file."""
    start = re.search(r"^    cell \(", text, re.MULTILINE)
    if not text.startswith("library (") or start is None:
        raise LibertyError(f"{path} is not a navolt cell library")
    end = text.rstrip().rfind("}")
    return text[:start.start()], text[start.start():end]


def merge(paths, note):
    """One library from per-cell files: the first header, every template and every cell."""
    paths = sorted(Path(p) for p in paths)
    if not paths:
        raise LibertyError("no cell library to merge")
    header = None
    templates = []
    cells = []
    for path in paths:
        head, body = split_library(path.read_text(), path)
        lines = head.splitlines()
        first_template = next((i for i, line in enumerate(lines) if "_template (" in line), len(lines))
        if header is None:
            header = [line for line in lines[:first_template] if not line.strip().startswith("/*")]
        templates += lines[first_template:]
        cells.append(body.rstrip())
    text = header[:1] + [f"    /* {note} */"] + header[1:] + templates + cells + ["}"]
    return "\n".join(text) + "\n"
