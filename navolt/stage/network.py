# ------------------------------------------------------------------------------
# network.py  nodal equations of one cell with its drive and load
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from ..devices.netlist import SUPPLY_PORTS
from ..devices.stm import Bank, OutOfGrid

GROUND = "0"
# Nodes may swing this far past the rails. inv_1 at a 5 ps edge into 0.5 fF reaches 0.37 V
# in ngspice, and past 0.5 V the source junctions conduct enough to spoil the tables.
OVERSHOOT = 0.5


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


def ladder_load(pin, near, segments):
    """Capacitance at the pin and a chain of (resistance, capacitance) segments beyond it."""
    elements = [Element("c", pin, GROUND, near)]
    node = pin
    for number, (resistance, capacitance) in enumerate(segments, start=1):
        far = f"{pin}:{number}"
        elements += [Element("r", node, far, resistance), Element("c", far, GROUND, capacitance)]
        node = far
    return elements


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
        for resistor in cell.resistors:
            self.stamp(self.linear_g, resistor.node1, resistor.node2, 1.0 / resistor.value)
        for element in load:
            target = self.linear_c if element.kind == "c" else self.linear_g
            value = element.values if element.kind == "c" else 1.0 / element.values
            self.stamp(target, element.node1, element.node2, value)

        # every device in one bank
        sizes = []
        for device in cell.devices:
            if device.mult != 1:
                raise StageError(f"{cell.name}: device {device.name} has m={device.mult}, not handled")
            if device.size not in models:
                raise StageError(f"{cell.name}: no table for {device.model} w={device.w} l={device.l}")
            if device.size not in sizes:
                sizes.append(device.size)
        self.bank = Bank([models[size] for size in sizes]) if sizes else None
        devices = cell.devices
        self.device_names = [d.name for d in devices]
        self.drain = np.array([self.index[d.drain] for d in devices])
        self.gate = np.array([self.index[d.gate] for d in devices])
        self.source = np.array([self.index[d.source] for d in devices])
        self.bulk = np.array([self.index[d.bulk] for d in devices])
        self.sign = np.array([models[d.size].sign for d in devices])
        self.kinds = np.tile([sizes.index(d.size) for d in devices], members)
        self.drain_geometry = np.array([(d.ad, d.pd) for d in devices])
        self.source_geometry = np.array([(d.as_, d.ps) for d in devices])
        shape = (members, len(devices))
        self.gate_rows = np.ascontiguousarray(np.broadcast_to(self.gate, shape))
        self.bulk_rows = np.ascontiguousarray(np.broadcast_to(self.bulk, shape))
        self.drain_rows = np.ascontiguousarray(np.broadcast_to(self.drain, shape))
        self.source_rows = np.ascontiguousarray(np.broadcast_to(self.source, shape))
        self.member_offset = (np.arange(members) * self.count)[:, None]
        self.matrix_offset = (np.arange(members) * self.count * self.count)[:, None]
        self.folded = folded
        # a hair inside the overshoot, so that clipped iterates stay on the tables
        self.low = -OVERSHOOT + 1e-9
        self.high = self.vdd + OVERSHOOT - 1e-9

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

    def own_voltages(self, voltages):
        """Own-polarity voltages with drain and source swapped where vds is negative."""
        sign = self.sign
        vd = voltages[:, self.drain]
        vs = voltages[:, self.source]
        forward = sign * (vd - vs) >= 0.0
        drain = np.where(forward, self.drain, self.source)
        source = np.where(forward, self.source, self.drain)
        v_drain = np.where(forward, vd, vs)
        v_source = np.where(forward, vs, vd)
        vg = voltages[:, self.gate]
        vb = voltages[:, self.bulk]
        own = (sign * (vg - v_source), sign * (v_drain - v_source), sign * (vb - v_source))
        return forward, drain, source, own

    def out_of_grid(self, voltages, error):
        forward, drain, source, own = self.own_voltages(voltages)
        axis = {"vgs": 0, "vds": 1, "vbs": 2}.get(error.axis)
        if axis is None:
            # a junction: bulk to the physical drain, then to the physical source
            candidates = (
                (self.sign * (voltages[:, self.bulk] - voltages[:, self.drain]), self.drain),
                (self.sign * (voltages[:, self.bulk] - voltages[:, self.source]), self.source),
            )
        else:
            candidates = ((own[axis], drain if axis == 1 else source),)
        for values, node_of in candidates:
            bad = np.argwhere(~((values >= error.low) & (values <= error.high)))
            if len(bad):
                member, device = bad[0]
                node = self.names[int(np.broadcast_to(node_of, values.shape)[member, device])]
                return DeviceOutOfGrid(
                    f"{self.cell.name}: device {self.device_names[device]} at node {node}, "
                    f"{error.axis} = {values[member, device]:.4f} V is outside the table"
                )
        return DeviceOutOfGrid(f"{self.cell.name}: {error}")

    def scatter(self, rows, values):
        """Sum values into a (members, nodes) array at per-member node indices."""
        flat = (rows + self.member_offset).ravel()
        total = np.bincount(flat, weights=values.ravel(), minlength=self.members * self.count)
        return total.reshape(self.members, self.count)

    def scatter_matrix(self, entries):
        """Sum (row, column, value) entries into a (members, nodes, nodes) array."""
        flat = np.concatenate([(row * self.count + column + self.matrix_offset).ravel()
                               for row, column, _ in entries])
        weights = np.concatenate([value.ravel() for _, _, value in entries])
        total = np.bincount(flat, weights=weights, minlength=self.members * self.count * self.count)
        return total.reshape(self.members, self.count, self.count)

    def currents(self, voltages, with_jacobian=True):
        """Current leaving every node into the devices and resistors, and its Jacobian."""
        if self.bank is None:
            current = np.einsum("mij,mj->mi", self.linear_g, voltages)
            return current, (self.linear_g.copy() if with_jacobian else None)
        shape = (self.members, len(self.sign))
        forward, drain, source, own = self.own_voltages(voltages)
        try:
            located = self.bank.locate(own[0], own[1], own[2], self.kinds)
            vbd = self.sign * (voltages[:, self.bulk] - voltages[:, self.drain])
            vbs = self.sign * (voltages[:, self.bulk] - voltages[:, self.source])
            vbj = np.concatenate([vbd.ravel(), vbs.ravel()])
            geometry = np.concatenate([np.tile(self.drain_geometry, (self.members, 1)),
                                       np.tile(self.source_geometry, (self.members, 1))])
            diode, conductance = self.bank.junction_current(
                vbj, np.concatenate([self.kinds, self.kinds]), (geometry[:, 0], geometry[:, 1]))
        except OutOfGrid as error:
            raise self.out_of_grid(voltages, error) from error
        vds = own[1].ravel()
        if with_jacobian:
            value, gradient = self.bank.channel(located, vds, gradient=True)
        else:
            value = self.bank.channel(located, vds)
        into_drain = self.sign * value.reshape(shape)
        diode_d = (self.sign * diode[:shape[0] * shape[1]].reshape(shape))
        diode_s = (self.sign * diode[shape[0] * shape[1]:].reshape(shape))
        gate = self.gate_rows
        bulk = self.bulk_rows
        physical_drain = self.drain_rows
        physical_source = self.source_rows

        rows = np.concatenate([drain, source, physical_drain, bulk, physical_source, bulk], axis=1)
        values = np.concatenate([into_drain, -into_drain, -diode_d, diode_d, -diode_s, diode_s], axis=1)
        current = np.einsum("mij,mj->mi", self.linear_g, voltages) + self.scatter(rows, values)
        if not with_jacobian:
            return current, None

        gradient = gradient.reshape(shape + (3,))
        d_gate, d_drain, d_bulk = gradient[..., 0], gradient[..., 1], gradient[..., 2]
        d_source = -(d_gate + d_drain + d_bulk)
        g_d = conductance[:shape[0] * shape[1]].reshape(shape)
        g_s = conductance[shape[0] * shape[1]:].reshape(shape)
        entries = []
        for column, slope in ((gate, d_gate), (drain, d_drain), (source, d_source), (bulk, d_bulk)):
            entries.append((drain, column, slope))
            entries.append((source, column, -slope))
        for terminal, g in ((physical_drain, g_d), (physical_source, g_s)):
            entries += [(terminal, terminal, g), (terminal, bulk, -g), (bulk, terminal, -g), (bulk, bulk, g)]
        jacobian = self.linear_g + self.scatter_matrix(entries)
        return current, jacobian

    def capacitance(self, voltages):
        """Full node capacitance matrix at the given node voltages."""
        if self.bank is None:
            return self.linear_c.copy()
        shape = (self.members, len(self.sign))
        forward, drain, source, own = self.own_voltages(voltages)
        flip = ~forward.ravel()[:, None]
        drain_geometry = np.tile(self.drain_geometry, (self.members, 1))
        source_geometry = np.tile(self.source_geometry, (self.members, 1))
        drain_geometry, source_geometry = (np.where(flip, source_geometry, drain_geometry),
                                           np.where(flip, drain_geometry, source_geometry))
        try:
            located = self.bank.locate(own[0], own[1], own[2], self.kinds)
            caps = self.bank.capacitances(
                located, own[1].ravel(), own[2].ravel(), self.kinds,
                (drain_geometry[:, 0], drain_geometry[:, 1]),
                (source_geometry[:, 0], source_geometry[:, 1]), self.folded,
            )
        except OutOfGrid as error:
            raise self.out_of_grid(voltages, error) from error
        caps = caps.reshape(shape + (caps.shape[-1],))
        cgs_g, cgd_g, cgb_g, cgd_d, cdb_d, cds_d, cgs_s, csb_s, cds_s = np.moveaxis(caps, -1, 0)
        gate = self.gate_rows
        bulk = self.bulk_rows
        entries = (
            (gate, gate, cgs_g + cgd_g + cgb_g), (gate, source, -cgs_g),
            (gate, drain, -cgd_g), (gate, bulk, -cgb_g),
            (drain, drain, cgd_d + cdb_d + cds_d), (drain, gate, -cgd_d),
            (drain, bulk, -cdb_d), (drain, source, -cds_d),
            (source, source, cgs_s + csb_s + cds_s), (source, gate, -cgs_s),
            (source, bulk, -csb_s), (source, drain, -cds_s),

            # The bulk row keeps every column's charge balanced. Its node is a supply here,
            # so it moves no voltage but carries the charge that VPB and VNB deliver.
            (bulk, gate, cgd_d + cgs_s - cgs_g - cgd_g - cgb_g),
            (bulk, drain, cgd_g + cds_s - cgd_d - cdb_d - cds_d),
            (bulk, source, cgs_g + cds_d - cgs_s - csb_s - cds_s),
            (bulk, bulk, cgb_g + cdb_d + csb_s),
        )
        return self.linear_c + self.scatter_matrix(entries)
