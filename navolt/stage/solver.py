# ------------------------------------------------------------------------------
# solver.py    transient solve of a stage by the simplified chord method
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from .network import DeviceOutOfGrid, StageError


@dataclass
class Options:
    formula: str = "tr"
    lte_volts: float = 0.25e-3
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
    names: list
    times: np.ndarray
    voltages: np.ndarray
    charges: np.ndarray
    fixed_names: list
    static_peaks: dict
    start_current: np.ndarray
    steps: int
    iterations: int
    factorisations: int
    rejections: int

    def node(self, name):
        return self.voltages[:, :, self.names.index(name)]

    def charge(self, name):
        return self.charges[:, :, self.fixed_names.index(name)]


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
    """Inverse of J = k C + G at the point where it was last factorised."""

    def __init__(self):
        self.key = None
        self.inverse = None
        self.count = 0

    def factorise(self, stage, voltages, capacitance, coefficient, key):
        unknown = slice(stage.fixed_count, stage.count)
        _, jacobian = stage.currents(voltages)
        matrix = coefficient * capacitance[:, unknown, unknown] + jacobian[:, unknown, unknown]
        self.inverse = np.linalg.inv(matrix)
        self.key = key
        self.count += 1


def lte_estimate(history, formula):
    """Local truncation error of the last step from divided differences."""
    times = np.array([entry[0] for entry in history])
    values = np.stack([entry[1] for entry in history])
    need = 4 if formula == "tr" else 3
    if len(times) < need:
        return None
    times = times[-need:]
    values = values[-need:]
    first = (values[1:] - values[:-1]) / (times[1:] - times[:-1])[:, None, None]
    second = (first[1:] - first[:-1]) / (times[2:] - times[:-2])[:, None, None]
    step = times[-1] - times[-2]
    if formula == "be":
        return step ** 2 * np.max(np.abs(second[-1]))
    third = (second[1:] - second[:-1]) / (times[3:] - times[:-3])[:, None, None]
    return step ** 3 / 2.0 * np.max(np.abs(third[-1]))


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


def solve(stage, watch, options=Options(), start=None):
    """Transient from the operating point at the first corner until every output settles."""
    unknown = slice(stage.fixed_count, stage.count)
    corners = stage.corners()
    time = corners[0] if start is None else start
    fixed = stage.fixed(time)
    voltages = operating_point(stage, fixed, options)
    current, _ = stage.currents(voltages, with_jacobian=False)
    start_current = current[:, :stage.fixed_count].copy()

    # per output and member: the target rail and whether it must switch
    outputs = {}
    for pin in watch.free:
        if pin in watch.edges:
            raise SolveError(f"{stage.cell.name}: {pin} is given both edges and free")
    edges_of = {**watch.edges, **{pin: [None] * stage.members for pin in watch.free}}
    for pin, edges in edges_of.items():
        edges = list(edges)
        if len(edges) != stage.members:
            raise SolveError(f"{stage.cell.name}: {len(edges)} edges given for {stage.members} members at {pin}")
        initial = voltages[:, stage.index[pin]]
        switching = np.array([edge is not None for edge in edges])
        rising = np.array([edge == "rise" for edge in edges])
        rail = np.where(initial > stage.vdd / 2.0, stage.vdd, 0.0)
        target = np.where(switching, np.where(rising, stage.vdd, 0.0), rail)
        last = np.where(rising, watch.last_levels["rise"], watch.last_levels["fall"]) * stage.vdd
        for member, edge in enumerate(edges):
            if edge is not None and abs(initial[member] - (0.0 if edge == "rise" else stage.vdd)) > 0.1 * stage.vdd:
                raise SolveError(f"{stage.cell.name}: {pin} does not start at the rail its {edge} needs")
        outputs[pin] = {
            "index": stage.index[pin], "switching": switching, "rising": rising,
            "target": target, "last": last, "rail": rail,
            "passed": ~switching, "peak": np.zeros(stage.members), "free": pin in watch.free,
        }

    times = [time]
    stored = [voltages.copy()]
    charges = [np.zeros((stage.members, stage.fixed_count))]
    history = [(time, voltages[:, unknown].copy())]
    chord = Chord()
    level = options.start_level
    formula = "be"
    halvings = 0
    steps = iterations = rejections = 0
    pending = [c for c in corners if c > time]
    resting = 0

    while True:
        if steps >= options.step_limit:
            raise SolveError(f"{stage.cell.name}: step limit reached at {time * 1e12:.3f} ps")

        step = options.step(level)
        landing = bool(pending) and pending[0] <= time + step * (1.0 + 1e-9)
        if landing:
            step = pending[0] - time
        next_time = time + step
        next_fixed = stage.fixed(next_time)

        # predictor from the last two points
        guess = voltages.copy()
        guess[:, :stage.fixed_count] = next_fixed
        if len(history) >= 2 and formula == "tr":
            previous_time, previous = history[-2]
            slope = (voltages[:, unknown] - previous) / (time - previous_time)
            guess[:, unknown] = np.clip(voltages[:, unknown] + slope * step, stage.low, stage.high)

        coefficient = (2.0 if formula == "tr" else 1.0) / step
        key = (round(step, 18), formula)
        delta_fixed = next_fixed - fixed
        history_term = current[:, unknown] if formula == "tr" else 0.0

        outcome = chord_step(stage, chord, voltages, guess, delta_fixed, coefficient, key,
                             history_term, options)
        iterations += outcome["iterations"]
        if outcome["converged"]:
            new_voltages = outcome["voltages"]
            candidate = history + [(next_time, new_voltages[:, unknown].copy())]
            error = lte_estimate(candidate, formula)
            if error is not None and error > options.lte_volts and level > 0:
                accepted = False
            else:
                accepted = True
        else:
            accepted = False

        if not accepted:
            rejections += 1
            halvings += 1
            if halvings > options.halving_limit or level == 0:
                worst = outcome.get("residual", float("nan"))
                reason = f", {outcome['clipped']}" if outcome.get("clipped") else ""
                raise SolveError(
                    f"{stage.cell.name}: no convergence at {time * 1e12:.3f} ps after {halvings} halvings "
                    f"(residual {worst:.3g} A{reason})"
                )
            level -= 1
            chord.key = None
            continue

        # accept
        halvings = 0
        steps += 1
        new_current = outcome["current"]
        capacitance = outcome["capacitance"]
        delta = new_voltages - voltages
        flow = np.einsum("mij,mj->mi", capacitance, delta)[:, :stage.fixed_count]
        if formula == "tr":
            flow += 0.5 * step * (current[:, :stage.fixed_count] + new_current[:, :stage.fixed_count])
        else:
            flow += step * new_current[:, :stage.fixed_count]
        charges.append(charges[-1] + flow)
        time, voltages, fixed, current = next_time, new_voltages, next_fixed, new_current
        times.append(time)
        stored.append(voltages.copy())

        if landing:
            pending.pop(0)
            history = [(time, voltages[:, unknown].copy())]
            formula = "be"
            level = min(level, options.start_level)
        else:
            history.append((time, voltages[:, unknown].copy()))
            history = history[-4:]
            formula = options.formula
            if error is not None and error * 16.0 < options.lte_volts and level < options.levels - 1:
                level += 1

        # outputs
        for pin, state in outputs.items():
            if state["free"]:
                continue
            value = voltages[:, state["index"]]
            reached = np.where(state["rising"], value >= state["last"], value <= state["last"])
            state["passed"] |= state["switching"] & reached
            excursion = np.where(state["switching"], 0.0, np.abs(value - state["rail"]))
            state["peak"] = np.maximum(state["peak"], excursion)
            if np.any(excursion >= watch.middle * stage.vdd):
                member = int(np.argmax(excursion))
                raise SolveError(
                    f"{stage.cell.name}: static output {pin} crossed mid-rail at {time * 1e12:.2f} ps "
                    f"in member {member}"
                )

        # An output that comes to rest off its rail would otherwise run to the step limit at
        # the largest step, which takes minutes, so a stage that stays at the largest step
        # without ending fails.
        largest = level == options.levels - 1
        moved = float(np.max(np.abs(delta[:, unknown])))
        resting = resting + 1 if not pending and largest and moved < options.settle * stage.vdd else 0
        if resting >= options.rest_steps:
            levels = ", ".join(f"{pin} at {np.min(voltages[:, state['index']]):.4g} to "
                               f"{np.max(voltages[:, state['index']]):.4g} V" for pin, state in outputs.items())
            raise SolveError(f"{stage.cell.name}: at rest at {time * 1e12:.0f} ps without ending ({levels})")

        if not pending and all(np.all(state["passed"]) for state in outputs.values()):
            settled = all(
                np.all(np.abs(voltages[:, state["index"]] - state["target"]) <= options.settle * stage.vdd)
                for state in outputs.values()
            )
            # A free output can be back at its rail while an inner stage is still on its way
            # to move it again, so every node must also have come to rest.
            if settled and (watch.free or watch.quiet):
                back = time - options.quiet_time
                first = max(0, int(np.searchsorted(times, back, side="right")) - 1)
                moved = movement(times[first:], np.stack(stored[first:], axis=1)[:, :, unknown],
                                 options.quiet_time)[:, -1]
                settled = back >= corners[-1] and np.all(moved <= options.settle * stage.vdd)
            if settled:
                break

    static = {pin: state for pin, state in outputs.items() if not state["free"]}
    for pin, state in static.items():
        if np.any(state["peak"] > options.static_limit * stage.vdd):
            raise SolveError(
                f"{stage.cell.name}: static output {pin} moved {np.max(state['peak']):.3f} V from its rail"
            )

    return Result(
        names=stage.names, times=np.array(times), voltages=np.stack(stored, axis=1),
        charges=np.stack(charges, axis=1), fixed_names=stage.fixed_names,
        static_peaks={pin: state["peak"] for pin, state in static.items()},
        start_current=start_current,
        steps=steps, iterations=iterations, factorisations=chord.count, rejections=rejections,
    )


def chord_step(stage, chord, voltages, guess, delta_fixed, coefficient, key, history_term, options):
    """Solve one step by chord iteration.

    Capacitances are taken once, at the mid-step voltages of the predictor, so their
    error is of the order of the predictor's and the local truncation error bounds it.
    """
    unknown = slice(stage.fixed_count, stage.count)
    fixed_count = stage.fixed_count
    iterate = guess.copy()
    residual_norm = float("nan")
    clipped = None
    try:
        capacitance = stage.capacitance(0.5 * (voltages + iterate))
    except DeviceOutOfGrid:
        return {"converged": False, "iterations": 0}
    if chord.key != key:
        chord.factorise(stage, iterate, capacitance, coefficient, key)
    inner = capacitance[:, unknown, unknown]
    fixed_part = np.einsum("mij,mj->mi", capacitance[:, unknown, :fixed_count], delta_fixed)

    previous_update = np.inf
    since_factor = 0
    for iteration in range(options.iteration_limit):
        try:
            current, _ = stage.currents(iterate, with_jacobian=False)
        except DeviceOutOfGrid:
            chord.factorise(stage, voltages, capacitance, coefficient, key)
            iterate = guess.copy()
            continue
        delta = iterate[:, unknown] - voltages[:, unknown]
        residual = (coefficient * (np.einsum("mij,mj->mi", inner, delta) + fixed_part)
                    + current[:, unknown] + history_term)
        update = -np.einsum("mij,mj->mi", chord.inverse, residual)
        largest = float(np.max(np.abs(update)))
        residual_norm = float(np.max(np.abs(residual)))
        if largest < options.update_tolerance and residual_norm < options.residual_tolerance:
            return {
                "converged": True, "iterations": iteration + 1, "voltages": iterate,
                "current": current, "capacitance": capacitance,
            }
        candidate = iterate[:, unknown] + update
        beyond = (candidate < stage.low) | (candidate > stage.high)
        outside = bool(np.any(beyond))
        if outside:
            member, node = np.argwhere(beyond)[0]
            edge = stage.high if candidate[member, node] > stage.high else stage.low
            clipped = f"{stage.names[stage.fixed_count + node]} held at the table edge ({edge:.3f} V)"
        else:
            clipped = None
        iterate[:, unknown] = np.clip(candidate, stage.low, stage.high)
        since_factor += 1
        if outside or largest > previous_update or since_factor >= options.chord_limit:
            try:
                chord.factorise(stage, iterate, capacitance, coefficient, key)
            except DeviceOutOfGrid:
                return {"converged": False, "iterations": iteration + 1, "residual": residual_norm,
                        "clipped": clipped}
            since_factor = 0
            previous_update = np.inf
        else:
            previous_update = largest
    return {"converged": False, "iterations": options.iteration_limit, "residual": residual_norm,
            "clipped": clipped if options.iteration_limit else None}
