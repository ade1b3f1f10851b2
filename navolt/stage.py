# ------------------------------------------------------------------------------
# stage.py    nodal equations of one cell with its drive and load
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from .netlist import SUPPLY_PORTS
from .stm import OutOfGrid

GROUND = "0"
OVERSHOOT = 0.3


class StageError(RuntimeError):
    pass


class DeviceOutOfGrid(StageError):
    pass


# ==============================================================================
# Stimulus and load
# ==============================================================================

@dataclass
class Pwl:
    """Piecewise-linear voltage on shared corner times, one row of values per member."""
    times: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.values = np.atleast_2d(np.asarray(self.values, dtype=float))
        if self.times.ndim != 1 or len(self.times) < 1:
            raise StageError("PWL needs at least one corner")
        if np.any(np.diff(self.times) <= 0.0):
            raise StageError("PWL corner times must increase")
        if self.values.shape[1] != len(self.times):
            raise StageError("PWL values do not match its corner times")

    def __call__(self, time):
        if time <= self.times[0]:
            return self.values[:, 0].copy()
        if time >= self.times[-1]:
            return self.values[:, -1].copy()
        index = np.searchsorted(self.times, time, side="right") - 1
        share = (time - self.times[index]) / (self.times[index + 1] - self.times[index])
        return self.values[:, index] + share * (self.values[:, index + 1] - self.values[:, index])


@dataclass
class Element:
    kind: str
    node1: str
    node2: str
    values: np.ndarray

    def __post_init__(self):
        if self.kind not in ("c", "r"):
            raise StageError(f"load element kind {self.kind!r} is not c or r")
        self.values = np.atleast_1d(np.asarray(self.values, dtype=float))
        if np.any(self.values <= 0.0) if self.kind == "r" else np.any(self.values < 0.0):
            raise StageError(f"load {self.kind} from {self.node1} to {self.node2} has a bad value")


def lumped_load(pin, capacitance):
    return [Element("c", pin, GROUND, capacitance)]


def pi_load(pin, near, resistance, far):
    far_node = f"{pin}:far"
    return [
        Element("c", pin, GROUND, near),
        Element("r", pin, far_node, resistance),
        Element("c", far_node, GROUND, far),
    ]


# ==============================================================================
# Stage
# ==============================================================================

@dataclass
class DeviceGroup:
    model: object
    names: list
    drain: np.ndarray
    gate: np.ndarray
    source: np.ndarray
    bulk: np.ndarray
    drain_geometry: np.ndarray
    source_geometry: np.ndarray


class Stage:
    def __init__(self, cell, models, vdd, drives, load, members=None, folded=False):
        self.cell = cell
        self.vdd = float(vdd)
        self.drives = dict(drives)
        for pin in self.drives:
            if pin not in cell.ports:
                raise StageError(f"{cell.name} has no pin {pin}")
        counts = {len(p.values) for p in self.drives.values()}
        counts |= {len(e.values) for e in load}
        counts.discard(1)
        if len(counts) > 1:
            raise StageError(f"stimulus and load disagree on the batch size {sorted(counts)}")
        self.members = members or (counts.pop() if counts else 1)

        # nodes: fixed first, then the unknowns
        fixed = [GROUND] + [p for p in cell.ports if p in SUPPLY_PORTS] + list(self.drives)
        names = list(dict.fromkeys(fixed))
        unknown = [n for n in cell.nodes if n not in names]
        for element in load:
            for node in (element.node1, element.node2):
                if node not in names and node not in unknown:
                    unknown.append(node)
        self.fixed_names = names
        self.unknown_names = unknown
        self.names = names + unknown
        self.index = {name: number for number, name in enumerate(self.names)}
        self.fixed_count = len(names)
        self.count = len(self.names)
        if not unknown:
            raise StageError(f"{cell.name} has no node to solve")

        self.supply_values = np.zeros(self.fixed_count)
        for name in names:
            if SUPPLY_PORTS.get(name) == "vdd":
                self.supply_values[self.index[name]] = self.vdd

        # linear capacitance and conductance
        members = self.members
        self.linear_c = np.zeros((members, self.count, self.count))
        self.linear_g = np.zeros((members, self.count, self.count))
        for capacitor in cell.capacitors:
            self.stamp(self.linear_c, capacitor.node1, capacitor.node2, capacitor.value)
        for element in load:
            target = self.linear_c if element.kind == "c" else self.linear_g
            value = element.values if element.kind == "c" else 1.0 / element.values
            self.stamp(target, element.node1, element.node2, value)

        # devices grouped by size
        groups = {}
        for device in cell.devices:
            if device.mult != 1:
                raise StageError(f"{cell.name}: device {device.name} has m={device.mult}, not handled")
            if device.size not in models:
                raise StageError(f"{cell.name}: no table for {device.model} w={device.w} l={device.l}")
            groups.setdefault(device.size, []).append(device)
        self.groups = []
        for size, devices in sorted(groups.items()):
            self.groups.append(DeviceGroup(
                model=models[size],
                names=[d.name for d in devices],
                drain=np.array([self.index[d.drain] for d in devices]),
                gate=np.array([self.index[d.gate] for d in devices]),
                source=np.array([self.index[d.source] for d in devices]),
                bulk=np.array([self.index[d.bulk] for d in devices]),
                drain_geometry=np.array([(d.ad, d.pd) for d in devices]),
                source_geometry=np.array([(d.as_, d.ps) for d in devices]),
            ))

        self.folded = folded
        self.low = -OVERSHOOT
        self.high = self.vdd + OVERSHOOT

    def stamp(self, matrix, node1, node2, value):
        a = self.index[node1]
        b = self.index[node2]
        matrix[:, a, a] += value
        matrix[:, b, b] += value
        matrix[:, a, b] -= value
        matrix[:, b, a] -= value

    # ==========================================================================
    # Fixed nodes
    # ==========================================================================

    def fixed(self, time):
        values = np.tile(self.supply_values, (self.members, 1))
        for pin, pwl in self.drives.items():
            values[:, self.index[pin]] = np.broadcast_to(pwl(time), (self.members,))
        return values

    def corners(self):
        times = set()
        for pwl in self.drives.values():
            times.update(float(t) for t in pwl.times)
        return sorted(times)

    # ==========================================================================
    # Devices
    # ==========================================================================

    def own_voltages(self, group, voltages):
        """Own-polarity voltages with drain and source swapped where vds is negative."""
        sign = group.model.sign
        vd = voltages[:, group.drain]
        vs = voltages[:, group.source]
        forward = sign * (vd - vs) >= 0.0
        drain = np.where(forward, group.drain, group.source)
        source = np.where(forward, group.source, group.drain)
        v_drain = np.where(forward, vd, vs)
        v_source = np.where(forward, vs, vd)
        vg = voltages[:, group.gate]
        vb = voltages[:, group.bulk]
        own = (sign * (vg - v_source), sign * (v_drain - v_source), sign * (vb - v_source))
        return forward, drain, source, own

    def locate_error(self, group, voltages, error):
        forward, drain, source, own = self.own_voltages(group, voltages)
        names = {"vgs": 0, "vds": 1, "vbs": 2}
        values = own[names.get(error.axis, 0)]
        bad = np.argwhere((values < error.low) | (values > error.high))
        member, device = bad[0] if len(bad) else (0, 0)
        node = self.names[int(drain[member, device] if error.axis == "vds" else source[member, device])]
        return DeviceOutOfGrid(
            f"{self.cell.name}: device {group.names[device]} at node {node}, "
            f"{error.axis} = {values[member, device]:.4f} V is outside the table"
        )

    def currents(self, voltages, with_jacobian=True):
        """Current leaving every node into the devices and resistors, and its Jacobian."""
        members = self.members
        current = np.einsum("mij,mj->mi", self.linear_g, voltages)
        jacobian = self.linear_g.copy() if with_jacobian else None
        rows = np.arange(members)[:, None]
        for group in self.groups:
            forward, drain, source, own = self.own_voltages(group, voltages)
            shape = own[0].shape
            table = group.model.current
            try:
                located = table.locate(*(axis.ravel() for axis in own))
            except OutOfGrid as error:
                raise self.locate_error(group, voltages, error) from error
            vds = own[1].ravel()
            if with_jacobian:
                value, gradient = table.evaluate_with_gradient(located, vds)
                gradient = gradient.reshape(shape + (3,))
            else:
                value = table.evaluate(located, vds)
            value = value.reshape(shape)
            sign = group.model.sign
            into_drain = sign * value
            np.add.at(current, (rows, drain), into_drain)
            np.add.at(current, (rows, source), -into_drain)
            if with_jacobian:
                d_gate, d_drain, d_bulk = gradient[..., 0], gradient[..., 1], gradient[..., 2]
                d_source = -(d_gate + d_drain + d_bulk)
                gate_columns = np.broadcast_to(group.gate, shape)
                bulk_columns = np.broadcast_to(group.bulk, shape)
                for column, slope in ((gate_columns, d_gate), (drain, d_drain), (source, d_source), (bulk_columns, d_bulk)):
                    np.add.at(jacobian, (rows, drain, column), slope)
                    np.add.at(jacobian, (rows, source, column), -slope)

            # junction diodes to bulk, on the physical terminals
            bulk_columns = np.broadcast_to(group.bulk, shape)
            for terminal, geometry in ((group.drain, group.drain_geometry), (group.source, group.source_geometry)):
                terminal_columns = np.broadcast_to(terminal, shape)
                vbj = sign * (voltages[:, group.bulk] - voltages[:, terminal])
                try:
                    diode, conductance = group.model.junction_current(
                        vbj.ravel(), (np.tile(geometry[:, 0], members), np.tile(geometry[:, 1], members)))
                except OutOfGrid as error:
                    raise self.locate_error(group, voltages, error) from error
                diode = diode.reshape(shape)
                conductance = conductance.reshape(shape)
                np.add.at(current, (rows, terminal_columns), -sign * diode)
                np.add.at(current, (rows, bulk_columns), sign * diode)
                if with_jacobian:
                    np.add.at(jacobian, (rows, terminal_columns, terminal_columns), conductance)
                    np.add.at(jacobian, (rows, terminal_columns, bulk_columns), -conductance)
                    np.add.at(jacobian, (rows, bulk_columns, terminal_columns), -conductance)
                    np.add.at(jacobian, (rows, bulk_columns, bulk_columns), conductance)
        return current, jacobian

    def capacitance(self, voltages):
        """Full node capacitance matrix at the given node voltages."""
        matrix = self.linear_c.copy()
        rows = np.arange(self.members)[:, None]
        for group in self.groups:
            forward, drain, source, own = self.own_voltages(group, voltages)
            shape = own[0].shape
            drain_geometry = np.where(forward[..., None], group.drain_geometry, group.source_geometry)
            source_geometry = np.where(forward[..., None], group.source_geometry, group.drain_geometry)
            try:
                caps = group.model.capacitances(
                    *(axis.ravel() for axis in own),
                    drain_geometry.reshape(-1, 2).T, source_geometry.reshape(-1, 2).T, self.folded,
                )
            except OutOfGrid as error:
                raise self.locate_error(group, voltages, error) from error
            caps = caps.reshape(shape + (caps.shape[-1],))
            cgs_g, cgd_g, cgb_g, cgd_d, cdb_d, cds_d, cgs_s, csb_s, cds_s = np.moveaxis(caps, -1, 0)
            gate = np.broadcast_to(group.gate, shape)
            bulk = np.broadcast_to(group.bulk, shape)
            entries = (
                (gate, gate, cgs_g + cgd_g + cgb_g), (gate, source, -cgs_g),
                (gate, drain, -cgd_g), (gate, bulk, -cgb_g),
                (drain, drain, cgd_d + cdb_d + cds_d), (drain, gate, -cgd_d),
                (drain, bulk, -cdb_d), (drain, source, -cds_d),
                (source, source, cgs_s + csb_s + cds_s), (source, gate, -cgs_s),
                (source, bulk, -csb_s), (source, drain, -cds_s),
            )
            for row, column, value in entries:
                np.add.at(matrix, (rows, row, column), value)
        return matrix
