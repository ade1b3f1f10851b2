# ------------------------------------------------------------------------------
# solver.py   transient stage solve by the simplified chord method
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .network import DeviceOutOfGrid, StageError


@dataclass
class Options:
    formula: str = "tr"
    lte_volts: float = 0.25e-3
    line_volts: float = 1e-3
    lte_coulombs: float = 10e-18
    quantum: float = 10e-12 / 256
    levels: int = 16
    start_level: int = 2
    chord_limit: int = 6
    iteration_limit: int = 30
    halving_limit: int = 10
    step_limit: int = 50000
    rest_steps: int = 200
    update_tolerance: float = 1e-6
    residual_tolerance: float = 1e-9
    settle: float = 1e-3
    quiet_time: float = 100e-12
    static_limit: float = 0.1
    dc_iterations: int = 300

    def step(self, level):
        return self.quantum * 2 ** level


@dataclass
class Watch:
    """Per output, the edge each member must make, or None where it must hold its rail.

    last_levels gives, per edge, the share of the swing past which a switching output
    has crossed all of its thresholds. An output named in free may leave its rail and
    come back (a pulse); it is not held to the static limits and ends the solve only
    once it has settled at the rail it started on. With quiet set, or with a free
    output, the solve also waits until no node has moved by more than the settle band
    over the last quiet_time.
    """
    edges: dict = field(default_factory=dict)
    free: tuple = ()
    quiet: bool = False
    last_levels: dict = field(default_factory=lambda: {"rise": 0.8, "fall": 0.2})
    middle: float = 0.5


@dataclass
class Result:
    """Waveforms of every member on its own time points.

    times is (members, samples), voltages (members, samples, nodes) and charges (members,
    samples, fixed nodes). A member with fewer samples than the longest repeats its last
    one; counts gives each member's own number.
    """
    names: list
    times: np.ndarray
    voltages: np.ndarray
    charges: np.ndarray
    counts: np.ndarray
    fixed_names: list
    static_peaks: dict
    start_current: np.ndarray
    steps: np.ndarray
    iterations: int
    factorisations: int
    rejections: int
    passes: int

    def node(self, name):
        return self.voltages[:, :, self.names.index(name)]

    def charge(self, name):
        return self.charges[:, :, self.fixed_names.index(name)]

    def member_times(self, member):
        """A member's own time points, without the repeated last one."""
        return self.times[member, :self.counts[member]]

    def wave(self, name, member):
        """A member's own time points and the voltage of one node at them."""
        count = self.counts[member]
        return self.times[member, :count], self.voltages[member, :count, self.names.index(name)]

    @property
    def member_steps(self):
        return int(np.sum(self.steps))


class SolveError(StageError):
    pass


# ==============================================================================
# DC operating point
# ==============================================================================

def operating_point(stage, fixed, options, guess=None):
    """Node voltages with every capacitor open, by damped Newton from mid-rail."""
    unknown = slice(stage.fixed_count, stage.count)
    voltages = np.zeros((stage.members, stage.count))
    voltages[:, :stage.fixed_count] = fixed
    voltages[:, unknown] = stage.vdd / 2.0 if guess is None else guess
    for iteration in range(options.dc_iterations):
        current, jacobian = stage.currents(voltages)
        residual = current[:, unknown]
        matrix = jacobian[:, unknown, unknown]
        update = -np.linalg.solve(matrix, residual[..., None])[..., 0]
        largest = np.max(np.abs(update), axis=1, keepdims=True)
        update *= np.minimum(1.0, 0.2 / np.maximum(largest, 1e-30))
        voltages[:, unknown] = np.clip(voltages[:, unknown] + update, stage.low, stage.high)
        if np.max(np.abs(update)) < 1e-9 and np.max(np.abs(residual)) < 1e-14:
            return voltages
    raise SolveError(
        f"{stage.cell.name}: operating point did not converge in {options.dc_iterations} iterations "
        f"(residual {np.max(np.abs(residual)):.3g} A)"
    )


# ==============================================================================
# Transient
# ==============================================================================

class Chord:
    """Per member, the inverse of J = k C + G at the point where it was last factorised,
    with the step and formula it was factorised for."""

    def __init__(self, members, unknowns):
        self.inverse = np.zeros((members, unknowns, unknowns))
        self.step = np.full(members, np.nan)
        self.trapezoidal = np.zeros(members, dtype=bool)
        self.count = 0

    def stale(self, members, step, trapezoidal):
        return ~((self.step[members] == step) & (self.trapezoidal[members] == trapezoidal))

    def forget(self, members):
        self.step[members] = np.nan

    def factorise(self, stage, members, voltages, capacitance, coefficient, step, trapezoidal):
        """Factorise the given members; return the rows whose voltages leave the tables, which
        are left as they were."""
        unknown = slice(stage.fixed_count, stage.count)
        outside = np.zeros(len(members), dtype=bool)
        try:
            _, jacobian = stage.currents(voltages, members=members)
        except DeviceOutOfGrid:
            outside = rows_outside(lambda rows: stage.currents(voltages[rows], with_jacobian=False,
                                                               members=members[rows]), len(members))
            if np.all(outside):
                return outside
            _, jacobian = stage.currents(voltages[~outside], members=members[~outside])
        inside = ~outside
        chosen = members[inside]
        matrix = (coefficient[inside, None, None] * capacitance[inside][:, unknown, unknown]
                  + jacobian[:, unknown, unknown])
        self.inverse[chosen] = np.linalg.inv(matrix)
        self.step[chosen] = step[inside]
        self.trapezoidal[chosen] = trapezoidal[inside]
        self.count += len(chosen)
        return outside


def rows_outside(evaluate, count, reasons=None):
    """Rows whose voltages leave the device tables, each tried alone once their batch has
    failed, so that one member's failure touches no other member. reasons, if given, takes
    each such row's message."""
    outside = np.zeros(count, dtype=bool)
    for row in range(count):
        try:
            evaluate(np.array([row]))
        except DeviceOutOfGrid as error:
            outside[row] = True
            if reasons is not None:
                reasons[row] = str(error)
    return outside


def lte_estimate(times, values, count, trapezoidal, outputs=()):
    """Local truncation error of each member's last step from divided differences, and the
    error of a straight line across it at the outputs.

    times is (members, points) and values (members, points, nodes), the newest point last;
    count gives how many of the newest points each member has, and outputs the node
    columns that are measured. A member with fewer points than a figure needs reads NaN.
    """
    error = np.full(len(times), np.nan)
    bend = np.full(len(times), np.nan)
    three = count >= 3
    if np.any(three):
        t = times[three, -3:]
        v = values[three, -3:]
        first = (v[:, 1:] - v[:, :-1]) / (t[:, 1:] - t[:, :-1])[..., None]
        second = (first[:, 1] - first[:, 0]) / (t[:, 2] - t[:, 0])[:, None]
        step = t[:, -1] - t[:, -2]
        bend[three] = step ** 2 / 4.0 * np.max(np.abs(second[:, list(outputs)]), axis=-1, initial=0.0)
        backward = ~trapezoidal[three]
        error[np.flatnonzero(three)[backward]] = (step ** 2 * np.max(np.abs(second), axis=-1))[backward]
    four = trapezoidal & (count >= 4)
    if np.any(four):
        t = times[four]
        v = values[four]
        first = (v[:, 1:] - v[:, :-1]) / (t[:, 1:] - t[:, :-1])[..., None]
        second = (first[:, 1:] - first[:, :-1]) / (t[:, 2:] - t[:, :-2])[..., None]
        third = (second[:, 1] - second[:, 0]) / (t[:, 3] - t[:, 0])[:, None]
        error[four] = (t[:, -1] - t[:, -2]) ** 3 / 2.0 * np.max(np.abs(third), axis=-1)
    return error, bend


def step_verdict(error, bend, charge_error, options):
    """Per member, whether the step is too large for any of its three bounds, and whether it
    is small enough for all of them at twice its size.

    The truncation errors grow eightfold with the step (TR, fourfold for BE) and the line
    error fourfold, so 16 and 4 leave room. A step whose figures cannot be had yet (NaN, too
    few points since the start or a corner) is not refused and does not grow.
    """
    too_large = (error > options.lte_volts) | (bend > options.line_volts) | (charge_error > options.lte_coulombs)
    small = ((error * 16.0 < options.lte_volts) & ~(bend * 4.0 >= options.line_volts)
             & ~(charge_error * 16.0 >= options.lte_coulombs))
    return too_large, small


def movement(times, voltages, span):
    """Per member and sample, the largest change of any node over the span before it.

    voltages is (members, samples, nodes). Samples less than a span from the start read
    infinite, so that they never count as at rest.
    """
    times = np.asarray(times, dtype=float)
    back = times - span
    before = np.clip(np.searchsorted(times, back, side="right") - 1, 0, len(times) - 1)
    after = np.minimum(before + 1, len(times) - 1)
    gap = times[after] - times[before]
    share = np.where(gap > 0.0, (back - times[before]) / np.where(gap > 0.0, gap, 1.0), 0.0)
    earlier = voltages[:, before] + share[None, :, None] * (voltages[:, after] - voltages[:, before])
    moved = np.max(np.abs(voltages - earlier), axis=-1)
    moved[:, back < times[0]] = np.inf
    return moved


def rest_index(times, nodes, outside, band, span, start):
    """First sample from start on after which outside is false and no node moves by more than
    the band over the span before it, or None if the waveform ends first. nodes is
    (samples, nodes)."""
    moving = movement(times, np.asarray(nodes)[None], span)[0] > band
    late = np.flatnonzero(moving | outside)
    if len(late) and late[-1] == len(times) - 1:
        return None
    return max(start, int(late[-1]) + 1 if len(late) else 0)


class Samples:
    """Each member's accepted points, in buffers that grow as the longest member needs."""

    def __init__(self, times, voltages, fixed_count):
        members = len(times)
        self.size = 256
        self.times = np.full((members, self.size), np.inf)
        self.voltages = np.zeros((members, self.size, voltages.shape[1]))
        self.charges = np.zeros((members, self.size, fixed_count))
        self.counts = np.zeros(members, dtype=int)
        self.add(np.arange(members), times, voltages, np.zeros((members, fixed_count)))

    def add(self, members, times, voltages, charges):
        if np.max(self.counts[members]) >= self.size:
            rows = len(self.times)
            self.times = np.concatenate([self.times, np.full((rows, self.size), np.inf)], axis=1)
            self.voltages = np.concatenate([self.voltages, np.zeros_like(self.voltages)], axis=1)
            self.charges = np.concatenate([self.charges, np.zeros_like(self.charges)], axis=1)
            self.size *= 2
        at = self.counts[members]
        self.times[members, at] = times
        self.voltages[members, at] = voltages
        self.charges[members, at] = charges
        self.counts[members] += 1

    def moved(self, members, span, unknown):
        """Largest change of any unknown node over the span before each member's last point,
        infinite where the span reaches back before its first point."""
        counts = self.counts[members]
        last = counts - 1
        now = self.times[members, last]
        back = now - span
        before = np.maximum(np.count_nonzero(self.times[members] <= back[:, None], axis=1) - 1, 0)
        after = np.minimum(before + 1, last)
        t0, t1 = self.times[members, before], self.times[members, after]
        gap = t1 - t0
        share = np.where(gap > 0.0, (back - t0) / np.where(gap > 0.0, gap, 1.0), 0.0)
        v0 = self.voltages[members, before, unknown]
        v1 = self.voltages[members, after, unknown]
        earlier = v0 + share[:, None] * (v1 - v0)
        moved = np.max(np.abs(self.voltages[members, last, unknown] - earlier), axis=1)
        moved[back < self.times[members, 0]] = np.inf
        return moved

    def padded(self):
        """Times, voltages and charges with each member's last point repeated to the longest."""
        longest = int(self.counts.max())
        index = np.minimum(np.arange(longest)[None, :], self.counts[:, None] - 1)
        rows = np.arange(len(self.counts))[:, None]
        return self.times[rows, index], self.voltages[rows, index], self.charges[rows, index]


def solve(stage, watch, options=Options(), start=None):
    """Transient of every member from the operating point at its first corner until its
    outputs settle.

    Members are independent circuits, so each takes its own steps, set by its own error
    estimate and landing on its own corners; they share every array operation of a pass.
    """
    unknown = slice(stage.fixed_count, stage.count)
    fixed_count = stage.fixed_count
    members = stage.members
    vdd = stage.vdd
    band = options.settle * vdd
    corners = stage.member_corners()
    time = corners[:, 0].copy() if start is None else np.full(members, float(start))
    fixed = stage.fixed(time)
    voltages = operating_point(stage, fixed, options)
    current, _ = stage.currents(voltages, with_jacobian=False)
    start_current = current[:, :fixed_count].copy()
    last_corner = np.max(np.where(np.isfinite(corners), corners, -np.inf), axis=1)

    # per output and member: the target rail and whether it must switch
    outputs = {}
    for pin in watch.free:
        if pin in watch.edges:
            raise SolveError(f"{stage.cell.name}: {pin} is given both edges and free")
    edges_of = {**watch.edges, **{pin: [None] * members for pin in watch.free}}
    for pin, edges in edges_of.items():
        edges = list(edges)
        if len(edges) != members:
            raise SolveError(f"{stage.cell.name}: {len(edges)} edges given for {members} members at {pin}")
        initial = voltages[:, stage.index[pin]]
        switching = np.array([edge is not None for edge in edges])
        rising = np.array([edge == "rise" for edge in edges])
        rail = np.where(initial > vdd / 2.0, vdd, 0.0)
        target = np.where(switching, np.where(rising, vdd, 0.0), rail)
        last = np.where(rising, watch.last_levels["rise"], watch.last_levels["fall"]) * vdd
        for member, edge in enumerate(edges):
            if edge is not None and abs(initial[member] - (0.0 if edge == "rise" else vdd)) > 0.1 * vdd:
                raise SolveError(f"{stage.cell.name}: {pin} does not start at the rail its {edge} needs")
        outputs[pin] = {
            "index": stage.index[pin], "switching": switching, "rising": rising,
            "target": target, "last": last, "rail": rail,
            "passed": ~switching, "peak": np.zeros(members), "free": pin in watch.free,
        }
    watched = [state for state in outputs.values() if not state["free"]]
    outputs_columns = np.array([state["index"] - fixed_count for state in outputs.values()], dtype=int)

    samples = Samples(time, voltages, fixed_count)
    # the last four accepted points of each member, the newest last
    unknowns = stage.count - fixed_count
    history_times = np.zeros((members, 4))
    history_values = np.zeros((members, 4, unknowns))
    history_times[:, -1] = time
    history_values[:, -1] = voltages[:, unknown]
    history_charges = np.zeros((members, 4, fixed_count))
    history_count = np.ones(members, dtype=int)
    chord = Chord(members, unknowns)
    level = np.full(members, options.start_level)
    trapezoidal = np.zeros(members, dtype=bool)
    halvings = np.zeros(members, dtype=int)
    steps = np.zeros(members, dtype=int)
    iterations = rejections = passes = 0
    pending = np.count_nonzero(corners <= time[:, None], axis=1)
    resting = np.zeros(members, dtype=int)
    done = np.zeros(members, dtype=bool)
    use_tr = options.formula == "tr"

    while not np.all(done):
        active = np.flatnonzero(~done)
        passes += 1
        if np.any(steps[active] >= options.step_limit):
            member = active[np.argmax(steps[active])]
            raise SolveError(f"{stage.cell.name}: step limit reached at {time[member] * 1e12:.3f} ps "
                             f"in member {member}")

        now = time[active]
        step = options.quantum * 2.0 ** level[active]
        corner = corners[active, np.minimum(pending[active], corners.shape[1] - 1)]
        corner = np.where(pending[active] < corners.shape[1], corner, np.inf)
        landing = corner <= now + step * (1.0 + 1e-9)
        step = np.where(landing, corner - now, step)
        next_time = now + step
        next_fixed = stage.fixed(next_time, active)

        # predictor from the last two points
        tr = trapezoidal[active]
        last_v = voltages[active]
        guess = last_v.copy()
        guess[:, :fixed_count] = next_fixed
        predict = tr & (history_count[active] >= 2)
        if np.any(predict):
            rows = active[predict]
            slope = ((history_values[rows, -1] - history_values[rows, -2])
                     / (history_times[rows, -1] - history_times[rows, -2])[:, None])
            guess[predict, unknown] = np.clip(history_values[rows, -1] + slope * step[predict, None],
                                              stage.low, stage.high)

        coefficient = np.where(tr, 2.0, 1.0) / step
        rounded = np.round(step, 18)
        delta_fixed = next_fixed - fixed[active]
        history_term = np.where(tr[:, None], current[active][:, unknown], 0.0)

        outcome = chord_step(stage, chord, active, last_v, guess, delta_fixed, coefficient, rounded, tr,
                             history_term, options)
        iterations += int(np.sum(outcome["iterations"]))
        converged = outcome["converged"]
        new_voltages = outcome["voltages"]

        # charge delivered by every fixed node over the step
        if "capacitance" in outcome:
            delta = new_voltages - last_v
            flow = np.matmul(outcome["capacitance"][:, :fixed_count, :], delta[..., None])[..., 0]
            old_current = current[active, :fixed_count]
            new_current = outcome["current"][:, :fixed_count]
            flow += np.where(tr[:, None], 0.5 * step[:, None] * (old_current + new_current),
                             step[:, None] * new_current)
            charges_after = history_charges[active, -1] + flow
        else:
            delta = np.zeros_like(last_v)
            charges_after = np.full((len(active), fixed_count), np.nan)

        # local truncation error against the history with the new point
        candidate_times = np.concatenate([history_times[active, 1:], next_time[:, None]], axis=1)
        candidate_values = np.concatenate([history_values[active, 1:], new_voltages[:, None, unknown]], axis=1)
        points = np.minimum(history_count[active] + 1, 4)
        error, bend = lte_estimate(candidate_times, candidate_values, points, tr, outputs_columns)
        candidate_charges = np.concatenate([history_charges[active, 1:], charges_after[:, None]], axis=1)
        charge_error, _ = lte_estimate(candidate_times, candidate_charges, points, tr)
        too_large, small = step_verdict(error, bend, charge_error, options)
        accepted = converged & ~(too_large & (level[active] > 0))

        # rejected: halve the step
        if not np.all(accepted):
            rows = active[~accepted]
            rejections += len(rows)
            halvings[rows] += 1
            failed = (halvings[rows] > options.halving_limit) | (level[rows] == 0)
            if np.any(failed):
                position = np.flatnonzero(~accepted)[np.argmax(failed)]
                member = active[position]
                worst = outcome["residual"][position]
                why = outcome["reasons"].get(position)
                reason = f", {why}" if why else ""
                raise SolveError(
                    f"{stage.cell.name}: no convergence at {time[member] * 1e12:.3f} ps after "
                    f"{halvings[member]} halvings in member {member} (residual {worst:.3g} A{reason})"
                )
            level[rows] -= 1
            chord.forget(rows)
        if not np.any(accepted):
            continue

        # accepted
        take = np.flatnonzero(accepted)
        rows = active[take]
        halvings[rows] = 0
        steps[rows] += 1
        new_v = new_voltages[take]
        delta = delta[take]
        samples.add(rows, next_time[take], new_v, charges_after[take])
        time[rows] = next_time[take]
        voltages[rows] = new_v
        fixed[rows] = next_fixed[take]
        current[rows] = outcome["current"][take]

        landed = landing[take]
        moved_on = rows[~landed]
        history_times[moved_on, :-1] = history_times[moved_on, 1:]
        history_values[moved_on, :-1] = history_values[moved_on, 1:]
        history_charges[moved_on, :-1] = history_charges[moved_on, 1:]
        history_count[moved_on] = np.minimum(history_count[moved_on] + 1, 4)
        history_times[rows, -1] = time[rows]
        history_values[rows, -1] = new_v[:, unknown]
        history_charges[rows, -1] = charges_after[take]
        landers = rows[landed]
        pending[landers] += 1
        history_count[landers] = 1
        trapezoidal[landers] = False
        level[landers] = np.minimum(level[landers], options.start_level)
        trapezoidal[moved_on] = use_tr
        grow = (~landed) & small[take] & (level[rows] < options.levels - 1)
        level[rows[grow]] += 1

        # outputs
        for pin, state in outputs.items():
            if state["free"]:
                continue
            value = new_v[:, state["index"]]
            reached = np.where(state["rising"][rows], value >= state["last"][rows], value <= state["last"][rows])
            state["passed"][rows] |= state["switching"][rows] & reached
            excursion = np.where(state["switching"][rows], 0.0, np.abs(value - state["rail"][rows]))
            state["peak"][rows] = np.maximum(state["peak"][rows], excursion)
            if np.any(excursion >= watch.middle * vdd):
                member = rows[int(np.argmax(excursion))]
                raise SolveError(
                    f"{stage.cell.name}: static output {pin} crossed mid-rail at {time[member] * 1e12:.2f} ps "
                    f"in member {member}"
                )

        # An output that comes to rest off its rail would otherwise run to the step limit at
        # the largest step, which takes minutes, so a member that stays at the largest step
        # without ending fails.
        free_of_corners = pending[rows] >= np.count_nonzero(np.isfinite(corners[rows]), axis=1)
        largest = level[rows] == options.levels - 1
        still = np.max(np.abs(delta[:, unknown]), axis=1) < band
        resting[rows] = np.where(free_of_corners & largest & still, resting[rows] + 1, 0)
        if np.any(resting[rows] >= options.rest_steps):
            member = rows[np.argmax(resting[rows])]
            levels = ", ".join(f"{pin} at {voltages[member, state['index']]:.4g} V"
                               for pin, state in outputs.items())
            raise SolveError(f"{stage.cell.name}: member {member} at rest at {time[member] * 1e12:.0f} ps "
                             f"without ending ({levels})")

        # a member ends once its corners are behind it and every watched output has passed
        # and settled
        ending = free_of_corners.copy()
        for state in watched:
            ending &= state["passed"][rows]
        for state in outputs.values():
            ending &= np.abs(voltages[rows, state["index"]] - state["target"][rows]) <= band
        if (watch.free or watch.quiet) and np.any(ending):
            # A free output can be back at its rail while an inner stage is still on its way
            # to move it again, so every node must also have come to rest.
            candidates = rows[ending]
            quiet = ((time[candidates] - options.quiet_time >= last_corner[candidates])
                     & (samples.moved(candidates, options.quiet_time, unknown) <= band))
            ending[ending] = quiet
        done[rows[ending]] = True

    static = {pin: state for pin, state in outputs.items() if not state["free"]}
    for pin, state in static.items():
        if np.any(state["peak"] > options.static_limit * vdd):
            raise SolveError(
                f"{stage.cell.name}: static output {pin} moved {np.max(state['peak']):.3f} V from its rail"
            )

    times, stored, charges = samples.padded()
    return Result(
        names=stage.names, times=times, voltages=stored, charges=charges, counts=samples.counts.copy(),
        fixed_names=stage.fixed_names,
        static_peaks={pin: state["peak"] for pin, state in static.items()},
        start_current=start_current, steps=steps, iterations=iterations, factorisations=chord.count,
        rejections=rejections, passes=passes,
    )


def chord_step(stage, chord, members, voltages, guess, delta_fixed, coefficient, step, trapezoidal,
               history_term, options):
    """Solve one step of each given member by chord iteration.

    Capacitances are taken once, at the mid-step voltages of the predictor, so their
    error is of the order of the predictor's and the local truncation error bounds it.
    Each member iterates until its own update and residual are small; a member that has
    converged is left out of the later iterations.
    """
    unknown = slice(stage.fixed_count, stage.count)
    fixed_count = stage.fixed_count
    count = len(members)
    iterate = guess.copy()
    converged = np.zeros(count, dtype=bool)
    spent = np.full(count, options.iteration_limit)
    residual_norm = np.full(count, np.nan)
    current = np.zeros_like(iterate)
    clipped_node = np.full(count, -1)
    clipped_high = np.zeros(count, dtype=bool)
    clipped_value = np.zeros(count)
    # a member whose mid-step voltages leave the tables fails this step alone
    middle = 0.5 * (voltages + iterate)
    failed = np.zeros(count, dtype=bool)
    reasons = {}
    try:
        capacitance = stage.capacitance(middle, members)
    except DeviceOutOfGrid:
        failed = rows_outside(lambda rows: stage.capacitance(middle[rows], members[rows]), count, reasons)
        capacitance = np.full((count, stage.count, stage.count), np.nan)
        if np.any(~failed):
            capacitance[~failed] = stage.capacitance(middle[~failed], members[~failed])
    stale = np.flatnonzero(chord.stale(members, step, trapezoidal) & ~failed)
    if len(stale):
        failed[stale] = chord.factorise(stage, members[stale], iterate[stale], capacitance[stale],
                                        coefficient[stale], step[stale], trapezoidal[stale])
    spent[failed] = 0
    inner = capacitance[:, unknown, unknown]
    fixed_part = np.matmul(capacitance[:, unknown, :fixed_count], delta_fixed[..., None])[..., 0]

    work = np.flatnonzero(~failed)
    previous_update = np.full(count, np.inf)
    since_factor = np.zeros(count, dtype=int)
    for iteration in range(options.iteration_limit):
        if not len(work):
            break

        # A member that leaves the tables is refactorised at the start of the step and set
        # back to its guess for the next iteration; the others go on with this one.
        try:
            now, _ = stage.currents(iterate[work], with_jacobian=False, members=members[work])
            returning = work[:0]
        except DeviceOutOfGrid:
            outside = rows_outside(lambda rows: stage.currents(iterate[work[rows]], with_jacobian=False,
                                                               members=members[work[rows]]), len(work))
            reset = work[outside]
            lost = chord.factorise(stage, members[reset], voltages[reset], capacitance[reset], coefficient[reset],
                                   step[reset], trapezoidal[reset])
            failed[reset[lost]] = True
            spent[reset[lost]] = iteration + 1
            iterate[reset] = guess[reset]
            returning = reset[~lost]
            work = work[~outside]
            now = (stage.currents(iterate[work], with_jacobian=False, members=members[work])[0] if len(work)
                   else np.zeros((0, stage.count)))

        delta = iterate[work, unknown] - voltages[work, unknown]
        residual = (coefficient[work, None] * (np.matmul(inner[work], delta[..., None])[..., 0] + fixed_part[work])
                    + now[:, unknown] + history_term[work])
        update = -np.matmul(chord.inverse[members[work]], residual[..., None])[..., 0]
        largest = np.max(np.abs(update), axis=1, initial=0.0)
        norm = np.max(np.abs(residual), axis=1, initial=0.0)
        residual_norm[work] = norm
        finished = (largest < options.update_tolerance) & (norm < options.residual_tolerance)
        if np.any(finished):
            rows = work[finished]
            converged[rows] = True
            spent[rows] = iteration + 1
            current[rows] = now[finished]
            keep = ~finished
            work, update, largest = work[keep], update[keep], largest[keep]

        candidate = iterate[work, unknown] + update
        beyond = (candidate < stage.low) | (candidate > stage.high)
        outside = np.any(beyond, axis=1)
        # the first node each member held at the table edge in its last iteration
        first = np.argmax(beyond, axis=1)
        clipped_node[work] = np.where(outside, first, -1)
        clipped_value[work] = candidate[np.arange(len(work)), first]
        clipped_high[work] = clipped_value[work] > stage.high
        iterate[work, unknown] = np.clip(candidate, stage.low, stage.high)
        since_factor[work] += 1
        refresh = outside | (largest > previous_update[work]) | (since_factor[work] >= options.chord_limit)
        previous_update[work[~refresh]] = largest[~refresh]
        if np.any(refresh):
            rows = work[refresh]
            lost = chord.factorise(stage, members[rows], iterate[rows], capacitance[rows], coefficient[rows],
                                   step[rows], trapezoidal[rows])
            failed[rows[lost]] = True
            spent[rows[lost]] = iteration + 1
            since_factor[rows] = 0
            previous_update[rows] = np.inf
            work = np.concatenate([work[~refresh], rows[~lost]])
        work = np.sort(np.concatenate([work, returning]))
    converged &= ~failed
    for position in np.flatnonzero(~converged & (clipped_node >= 0)):
        edge = stage.high if clipped_high[position] else stage.low
        reasons.setdefault(int(position), f"{stage.names[fixed_count + clipped_node[position]]} held at the "
                                          f"table edge ({edge:.3f} V) on its way to "
                                          f"{clipped_value[position]:.3f} V")
    return {"converged": converged, "iterations": spent, "voltages": iterate, "current": current,
            "capacitance": capacitance, "residual": residual_norm, "reasons": reasons}
