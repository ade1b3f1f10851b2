# ------------------------------------------------------------------------------
# network.py  nodal equations of a cell with its drive and load
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from ..devices.netlist import SUPPLY_PORTS
from ..devices.stm import Bank, OutOfGrid
from ..devices.tables import MARGIN

GROUND = "0"
# nodes may swing as far past the rails as the device tables reach
OVERSHOOT = MARGIN


class StageError(RuntimeError):
    pass


class DeviceOutOfGrid(StageError):
    pass


# ==============================================================================
# Stimulus and load
# ==============================================================================

@dataclass
class Pwl:
    """Piecewise-linear voltage, one row of values per member.

    The corner times are shared by every member (one row) or each member's own (one row
    per member, each with the same number of corners).
    """
    times: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.times = np.asarray(self.times, dtype=float)
        self.values = np.atleast_2d(np.asarray(self.values, dtype=float))
        if self.times.ndim not in (1, 2) or self.times.shape[-1] < 1:
            raise StageError("PWL needs at least one corner")
        if np.any(np.diff(self.times, axis=-1) <= 0.0):
            raise StageError("PWL corner times must increase")
        if self.values.shape[1] != self.times.shape[-1]:
            raise StageError("PWL values do not match its corner times")
        if self.times.ndim == 2 and len(self.times) != len(self.values):
            raise StageError(f"PWL has corner times for {len(self.times)} members and values for "
                             f"{len(self.values)}")

    def member_times(self, member):
        """Corner times of one member."""
        return self.times if self.times.ndim == 1 else self.times[member]

    def at(self, time, members):
        """Voltage of each given member at its own time."""
        time = np.asarray(time, dtype=float)
        rows = members if len(self.values) > 1 else np.zeros(len(members), dtype=int)
        values = self.values[rows]
        corners = values.shape[1]
        if corners == 1:
            return values[:, 0].copy()
        times = np.broadcast_to(self.times, values.shape) if self.times.ndim == 1 else self.times[members]
        index = np.clip(np.count_nonzero(times <= time[:, None], axis=1) - 1, 0, corners - 2)
        line = np.arange(len(rows))
        start, end = times[line, index], times[line, index + 1]
        low, high = values[line, index], values[line, index + 1]
        share = np.clip((time - start) / (end - start), 0.0, 1.0)
        inside = low + share * (high - low)
        return np.where(time >= times[:, -1], values[:, -1], np.where(time <= times[:, 0], values[:, 0], inside))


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

        # linear capacitance and conductance, kept once when every member has the same
        members = self.members
        linear_c = np.zeros((members, self.count, self.count))
        linear_g = np.zeros((members, self.count, self.count))
        for capacitor in cell.capacitors:
            self.stamp(linear_c, capacitor.node1, capacitor.node2, capacitor.value)
        for resistor in cell.resistors:
            self.stamp(linear_g, resistor.node1, resistor.node2, 1.0 / resistor.value)
        for element in load:
            target = linear_c if element.kind == "c" else linear_g
            value = element.values if element.kind == "c" else 1.0 / element.values
            self.stamp(target, element.node1, element.node2, value)
        self.linear_c = shared(linear_c)
        self.linear_g = shared(linear_g)

        # every device in one bank
        for device in cell.devices:
            if device.mult != 1:
                raise StageError(f"{cell.name}: device {device.name} has m={device.mult}, not handled")
            if device.size not in models:
                raise StageError(f"{cell.name}: no table for {device.model} w={device.w} l={device.l}")
        self.bank = bank_of(models) if cell.devices else None
        self.folded = folded
        # a hair inside the overshoot, so that clipped iterates stay on the tables
        self.low = -OVERSHOOT + 1e-9
        self.high = self.vdd + OVERSHOOT - 1e-9
        # nfets first, so that each polarity's source is the lower or the upper of its two
        # channel terminals without a per-device choice
        devices = sorted(cell.devices, key=lambda d: models[d.size].sign < 0)
        self.device_names = [d.name for d in devices]
        if self.bank is None:
            return
        self.nfets = sum(models[d.size].sign > 0 for d in devices)
        self.drain = np.array([self.index[d.drain] for d in devices])
        self.gate = np.array([self.index[d.gate] for d in devices])
        self.source = np.array([self.index[d.source] for d in devices])
        self.bulk = np.array([self.index[d.bulk] for d in devices])
        self.sign = np.array([models[d.size].sign for d in devices])
        count = len(devices)
        place = {size: number for number, size in enumerate(models)}
        kinds = np.array([place[d.size] for d in devices])
        self.kinds = np.tile(kinds, members)

        # one junction table for each distinct terminal geometry, the physical drains' rows
        # first; a member's rows repeat, so the first k members' rows serve k members
        self.junctions = self.bank.junctions(
            np.concatenate([kinds, kinds]),
            np.array([d.ad for d in devices] + [d.as_ for d in devices]),
            np.array([d.pd for d in devices] + [d.ps for d in devices]))
        drain_rows = self.junctions.row_of[:count]
        source_rows = self.junctions.row_of[count:]
        self.junction_rows = np.tile(np.concatenate([drain_rows, source_rows]), (members, 1))
        self.drain_side_rows = np.tile(drain_rows, (members, 1))
        self.source_side_rows = np.tile(source_rows, (members, 1))

        # Terminal maps: one row a device, one column a node. A device's channel current
        # runs from its physical drain to its physical source, and its junction currents
        # from its bulk to each of them; incidence gives the current each leaves at a node.
        nodes = np.arange(self.count)
        self.at_gate, self.at_drain, self.at_source, self.at_bulk = (
            (terminal[:, None] == nodes[None, :]).astype(float)
            for terminal in (self.gate, self.drain, self.source, self.bulk))
        self.incidence = np.concatenate([
            self.at_drain - self.at_source,
            self.at_bulk - self.at_drain,
            self.at_bulk - self.at_source,
        ])

        # Capacitance stamps: the nine terminal capacitances of every device, taken with
        # its physical drain and source, times this matrix give the node capacitance
        # matrix. The bulk row keeps every column's charge balanced. Its node is a supply
        # here, so it moves no voltage but carries the charge that VPB and VNB deliver.
        (cgs_g, cgd_g, cgb_g, cgd_d, cdb_d, cds_d, cgs_s, csb_s, cds_s) = range(9)
        g, d, s_, b = self.gate, self.drain, self.source, self.bulk
        stamps = (
            (g, g, ((cgs_g, 1), (cgd_g, 1), (cgb_g, 1))), (g, s_, ((cgs_g, -1),)),
            (g, d, ((cgd_g, -1),)), (g, b, ((cgb_g, -1),)),
            (d, d, ((cgd_d, 1), (cdb_d, 1), (cds_d, 1))), (d, g, ((cgd_d, -1),)),
            (d, b, ((cdb_d, -1),)), (d, s_, ((cds_d, -1),)),
            (s_, s_, ((cgs_s, 1), (csb_s, 1), (cds_s, 1))), (s_, g, ((cgs_s, -1),)),
            (s_, b, ((csb_s, -1),)), (s_, d, ((cds_s, -1),)),
            (b, g, ((cgd_d, 1), (cgs_s, 1), (cgs_g, -1), (cgd_g, -1), (cgb_g, -1))),
            (b, d, ((cgd_g, 1), (cds_s, 1), (cgd_d, -1), (cdb_d, -1), (cds_d, -1))),
            (b, s_, ((cgs_g, 1), (cds_d, 1), (cgs_s, -1), (csb_s, -1), (cds_s, -1))),
            (b, b, ((cgb_g, 1), (cdb_d, 1), (csb_s, 1))),
        )
        self.cap_stamps = np.zeros((count, 9, self.count * self.count))
        devices_range = np.arange(count)
        for row, column, terms in stamps:
            for cap, factor in terms:
                np.add.at(self.cap_stamps, (devices_range, cap, row * self.count + column), float(factor))
        self.cap_stamps = self.cap_stamps.reshape(count * 9, self.count * self.count)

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

    def fixed(self, time, members=None):
        """Fixed node voltages of the given members (all when None), each at its own time
        or all at one time."""
        members = np.arange(self.members) if members is None else np.asarray(members)
        time = np.broadcast_to(np.asarray(time, dtype=float), (len(members),))
        values = np.tile(self.supply_values, (len(members), 1))
        for pin, pwl in self.drives.items():
            values[:, self.index[pin]] = pwl.at(time, members)
        return values

    def corners(self):
        """Every corner time of every member, once each, in order."""
        times = set()
        for pwl in self.drives.values():
            times.update(float(t) for t in pwl.times.ravel())
        return sorted(times)

    def member_corners(self):
        """Each member's own corner times in order, one row a member, padded with infinity."""
        rows = []
        for member in range(self.members):
            times = set()
            for pwl in self.drives.values():
                times.update(float(t) for t in pwl.member_times(member))
            rows.append(sorted(times))
        width = max((len(row) for row in rows), default=0)
        corners = np.full((self.members, max(width, 1)), np.inf)
        for member, row in enumerate(rows):
            corners[member, :len(row)] = row
        if not width:
            corners[:, 0] = 0.0
        return corners

    # ==========================================================================
    # Devices
    # ==========================================================================

    def linear(self, matrix, members):
        """The linear capacitance or conductance matrices of the given members."""
        if matrix.shape[0] == 1:
            return matrix
        return matrix if members is None else matrix[members]

    def own_voltages(self, voltages):
        """Own-polarity (vgs, vds, vbs) with drain and source swapped where vds is negative,
        and whether each device is the right way round."""
        vd = voltages[:, self.drain]
        vs = voltages[:, self.source]
        nfets = self.nfets
        v_source = np.concatenate([np.minimum(vd[:, :nfets], vs[:, :nfets]),
                                   np.maximum(vd[:, nfets:], vs[:, nfets:])], axis=1)
        forward = self.sign * (vd - vs) >= 0.0
        own = (self.sign * (voltages[:, self.gate] - v_source), np.abs(vd - vs),
               self.sign * (voltages[:, self.bulk] - v_source))
        return forward, own

    def out_of_grid(self, voltages, error, members=None):
        forward, own = self.own_voltages(voltages)
        drain = np.where(forward, self.drain, self.source)
        source = np.where(forward, self.source, self.drain)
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
                row, device = bad[0]
                node = self.names[int(np.broadcast_to(node_of, values.shape)[row, device])]
                member = row if members is None else int(members[row])
                where = f"member {member}, " if self.members > 1 else ""
                return DeviceOutOfGrid(
                    f"{self.cell.name}: {where}device {self.device_names[device]} at node {node}, "
                    f"{error.axis} = {values[row, device]:.4f} V is outside the table"
                )
        return DeviceOutOfGrid(f"{self.cell.name}: {error}")

    def currents(self, voltages, with_jacobian=True, members=None):
        """Current leaving every node into the devices and resistors, and its Jacobian.

        voltages holds one row per member, of all members or of those named in members.
        """
        linear_g = self.linear(self.linear_g, members)
        current = np.matmul(linear_g, voltages[..., None])[..., 0]
        if self.bank is None:
            return current, (np.broadcast_to(linear_g, (len(voltages),) + linear_g.shape[1:]).copy()
                             if with_jacobian else None)
        rows = len(voltages)
        count = len(self.sign)
        forward, own = self.own_voltages(voltages)
        vb = voltages[:, self.bulk]
        vbj = np.concatenate([self.sign * (vb - voltages[:, self.drain]),
                              self.sign * (vb - voltages[:, self.source])], axis=1)
        try:
            located = self.bank.locate(own[0], own[1], own[2], self.kinds[:rows * count])
            diode, conductance = self.junctions.current(vbj.ravel(), self.junction_rows[:rows].ravel())
        except OutOfGrid as error:
            raise self.out_of_grid(voltages, error, members) from error
        vds = own[1].ravel()
        if with_jacobian:
            value, gradient = self.bank.channel(located, vds, gradient=True)
        else:
            value = self.bank.channel(located, vds)

        # current from physical drain to physical source, and from the bulk into each side
        orientation = self.sign * (2.0 * forward - 1.0)
        channel = orientation * value.reshape(rows, count)
        diode = (np.tile(self.sign, 2) * diode.reshape(rows, 2 * count))
        current += np.concatenate([channel, diode], axis=1) @ self.incidence
        if not with_jacobian:
            return current, None

        # gradient of the own-polarity current, turned to the physical terminals; the
        # signs of the polarity cancel, so only the orientation remains
        gradient = gradient.reshape(rows, count, 3)
        d_gate, d_drain, d_bulk = gradient[..., 0], gradient[..., 1], gradient[..., 2]
        d_source = -(d_gate + d_drain + d_bulk)
        turn = np.where(forward, 1.0, -1.0)
        to_drain = turn * np.where(forward, d_drain, d_source)
        to_source = turn * np.where(forward, d_source, d_drain)
        slopes = (
            (turn * d_gate)[..., None] * self.at_gate + to_drain[..., None] * self.at_drain
            + to_source[..., None] * self.at_source + (turn * d_bulk)[..., None] * self.at_bulk
        )
        junction = conductance.reshape(rows, 2 * count)[..., None] * self.incidence[count:]
        jacobian = linear_g + np.matmul(self.incidence.T, np.concatenate([slopes, junction], axis=1))
        return current, jacobian

    def capacitance(self, voltages, members=None):
        """Full node capacitance matrix at the given node voltages."""
        linear_c = self.linear(self.linear_c, members)
        if self.bank is None:
            return np.broadcast_to(linear_c, (len(voltages),) + linear_c.shape[1:]).copy()
        rows = len(voltages)
        forward, own = self.own_voltages(voltages)
        forward = forward.ravel()
        drain_rows = np.where(forward, self.drain_side_rows[:rows].ravel(), self.source_side_rows[:rows].ravel())
        source_rows = np.where(forward, self.source_side_rows[:rows].ravel(), self.drain_side_rows[:rows].ravel())
        try:
            located = self.bank.locate(own[0], own[1], own[2], self.kinds[:rows * len(self.sign)])
            caps = self.bank.capacitances(located, own[1].ravel(), own[2].ravel(), drain_rows, source_rows,
                                          self.junctions, self.folded)
        except OutOfGrid as error:
            raise self.out_of_grid(voltages, error, members) from error
        # to the physical drain and source: a reversed device swaps its gate's two
        # capacitances and its drain's three for its source's
        physical = np.where(forward[:, None], caps, caps[:, REVERSED])
        matrix = physical.reshape(rows, -1) @ self.cap_stamps
        return linear_c + matrix.reshape(rows, self.count, self.count)


# the nine terminal capacitances of a device seen from its other end
REVERSED = [1, 0, 2, 6, 7, 8, 3, 4, 5]


# one bank for each set of device models, because stacking the tables takes seconds
BANKS = {}


def bank_of(models):
    """The bank of every model in a set, in the set's order."""
    key = id(models)
    if key not in BANKS or BANKS[key][0] is not models:
        # keep the last few, since a bank of the full tables holds about 200 MB
        while len(BANKS) >= 2:
            BANKS.pop(next(iter(BANKS)))
        BANKS[key] = (models, Bank(list(models.values())))
    return BANKS[key][1]


def shared(matrices):
    """One matrix for every member when all are equal."""
    if np.all(matrices == matrices[:1]):
        return np.ascontiguousarray(matrices[:1])
    return matrices
