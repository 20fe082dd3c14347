"""Driver stages into a load"""

import math
from dataclasses import dataclass

import numpy as np

from . import characterise, ladder, moments, spec
from .errors import ProjectError

POINTS = 40
HALVINGS = 6
REFINE_SHARE = 0.1
STEP_LIMIT = 200000
NEWTON_LIMIT = 40
NEWTON_VOLTS = 1e-7
NEWTON_STRIDE = 0.3
BISECTIONS = 80
SETTLED_VOLTS = 1e-15
EDGES = ("rise", "fall")


class DriveError(ProjectError):
    pass


@dataclass(frozen=True)
class Edge:
    """The driver pin's delay and 20% to 80% slew for one input edge, and the step that settled them (seconds)."""

    input_edge: str
    edge: str
    delay: float
    slew: float
    step: float
    halvings: int
    steps: int
    extrapolated: bool = False


@dataclass(frozen=True)
class Pass:
    delay: float
    slew: float
    edge: str
    steps: int
    extrapolated: bool = False


# Table lookup

class Bilinear:
    """Tables on one uniform grid of both voltages, looked up cell by cell as a + b u + c w + d u w.

    A voltage past the table extrapolates the nearest edge cell linearly, or with hold set keeps the edge value.
    """

    def __init__(self, volts_in, volts_out, arrays, name, hold=False):
        self.hold = hold
        self.start_in, self.scale_in, self.cells_in = _uniform(volts_in, f"{name} input axis")
        self.start_out, self.scale_out, self.cells_out = _uniform(volts_out, f"{name} output axis")
        tables = []
        for array in arrays:
            try:
                table = np.array(array, dtype=float)
            except (TypeError, ValueError):
                raise DriveError(f"{name}: a table is not {len(volts_in)} x {len(volts_out)} numbers") from None
            if table.shape != (len(volts_in), len(volts_out)):
                raise DriveError(f"{name}: a table is not {len(volts_in)} x {len(volts_out)}")
            if not np.all(np.isfinite(table)):
                raise DriveError(f"{name}: a table holds a value that is not finite")
            tables.append(table)

        # fit the coefficients of every cell, a row a cell with the input's cells outermost
        columns = []
        for table in tables:
            v00, v01, v10, v11 = table[:-1, :-1], table[:-1, 1:], table[1:, :-1], table[1:, 1:]
            columns += [v00, v10 - v00, v01 - v00, v11 - v10 - v01 + v00]
        self.array = np.stack(columns, axis=-1).reshape(self.cells_in * self.cells_out, len(columns))

    def holds(self, level_in, level_out):
        """Whether a point lies on the table, its edges included."""
        x = (level_in - self.start_in) * self.scale_in
        y = (level_out - self.start_out) * self.scale_out
        return 0.0 <= x <= self.cells_in and 0.0 <= y <= self.cells_out

    def locate(self, level_in, level_out):
        """(cell coefficients, u, w, du/dVin, dw/dVout) of a point."""
        x = (level_in - self.start_in) * self.scale_in
        y = (level_out - self.start_out) * self.scale_out
        i = min(max(int(math.floor(x)), 0), self.cells_in - 1)
        j = min(max(int(math.floor(y)), 0), self.cells_out - 1)
        u, w, scale_u, scale_w = x - i, y - j, self.scale_in, self.scale_out
        if self.hold:
            if not 0.0 <= u <= 1.0:
                u, scale_u = min(max(u, 0.0), 1.0), 0.0
            if not 0.0 <= w <= 1.0:
                w, scale_w = min(max(w, 0.0), 1.0), 0.0
        return self.array[i * self.cells_out + j].tolist(), u, w, scale_u, scale_w


def _uniform(axis, name):
    """(start, 1 / step, cells) of an axis of equal steps."""
    values = [float(value) for value in axis]
    if len(values) < 2:
        raise DriveError(f"{name} has fewer than two points")
    step = (values[-1] - values[0]) / (len(values) - 1)
    if not step > 0 or any(abs(value - (values[0] + at * step)) > 1e-6 * step for at, value in enumerate(values)):
        raise DriveError(f"{name} is not a rising axis of equal steps")
    return values[0], 1.0 / step, len(values) - 1


class Stage:
    """One stage's current and capacitances with their derivatives by input and output voltage."""

    def __init__(self, table):
        self.name = table.name
        self.current = Bilinear(table.dc_volts, table.dc_volts, [table.current], f"{table.name} current")
        # Hold the capacitances at their edge values past the table, because extrapolated linearly from a
        # fine grid the output capacitance of an overshooting node can turn negative and stall Newton.
        self.capacitance = Bilinear(table.ac_volts, table.ac_volts,
                                    [table.c_in_in, table.c_in_out, table.c_out_in, table.c_out_out],
                                    f"{table.name} capacitance", hold=True)

    def terms(self, level_in, level_out):
        """(I, dI/dVin, dI/dVout, then C, dC/dVin, dC/dVout of c_in_in, c_in_out, c_out_in, c_out_out)."""
        (a, b, c, d), u, w, scale_u, scale_w = self.current.locate(level_in, level_out)
        found = [a + b * u + c * w + d * u * w, (b + d * w) * scale_u, (c + d * u) * scale_w]
        coefficients, u, w, scale_u, scale_w = self.capacitance.locate(level_in, level_out)
        for at in range(0, 16, 4):
            a, b, c, d = coefficients[at:at + 4]
            found += [a + b * u + c * w + d * u * w, (b + d * w) * scale_u, (c + d * u) * scale_w]
        return found


class Model:
    """The stages of a driver at one corner, from its input to its pin."""

    def __init__(self, tables):
        if not tables.stages:
            raise DriveError(f"{tables.cell}: no stage")
        for first, second in zip(tables.stages, tables.stages[1:]):
            if first.output != second.input:
                raise DriveError(f"{tables.cell}: stage {second.name} is driven from {second.input}, not {first.output}")
        self.cell, self.corner, self.vdd, self.pin = tables.cell, tables.corner, float(tables.vdd), tables.pin
        self.stages = [Stage(table) for table in tables.stages]
        self._settled = {}

    def settle(self, level):
        """The DC voltage of every stage output for an input held at level."""
        level = float(level)
        if level not in self._settled:
            found, driving = [], level
            for stage in self.stages:
                found.append(self._zero(stage, driving))
                driving = found[-1]
            self._settled[level] = tuple(found)
        return list(self._settled[level])

    def _zero(self, stage, level):
        # Search from a tenth of the supply past each rail, because with leakage the static output sits a
        # few microvolts inside its rail; the current falls as the output rises, so there is one zero.
        low, high = -0.1 * self.vdd, 1.1 * self.vdd
        if not stage.terms(level, low)[0] > 0 > stage.terms(level, high)[0]:
            raise DriveError(f"{self.cell} stage {stage.name}: the current does not change sign over the output at {level:g} V")

        # take Newton steps inside the bracket, which end at once in a cell because the current is linear in the
        # output there, and bisect where a step leaves it
        point = 0.5 * (low + high)
        for _ in range(BISECTIONS):
            current, _, slope = stage.terms(level, point)[:3]
            if current > 0:
                low = point
            else:
                high = point
            guess = point - current / slope if slope < 0 else math.nan
            if not low <= guess <= high:
                guess = 0.5 * (low + high)
            if abs(guess - point) <= SETTLED_VOLTS or current == 0:
                return guess
            point = guess
        return point


# Loads

def elements(load):
    """(capacitances, resistances) from the pin outwards of a capacitor in farads, a Pi or a Ladder."""
    if isinstance(load, ladder.Ladder):
        capacitances, resistances = tuple(map(float, load.capacitances)), tuple(map(float, load.resistances))
    elif isinstance(load, moments.Pi):
        capacitances = (load.c1,) if load.lumped else (load.c1, load.c2)
        resistances = () if load.lumped else (load.r,)
    elif isinstance(load, (int, float)) and not isinstance(load, bool):
        capacitances, resistances = (float(load),), ()
    else:
        raise DriveError(f"a load is a capacitance, a Pi or a Ladder, not {type(load).__name__}")
    if len(capacitances) != len(resistances) + 1:
        raise DriveError(f"{len(capacitances)} capacitances for {len(resistances)} resistances")
    if not all(math.isfinite(value) and value >= 0 for value in capacitances):
        raise DriveError(f"load capacitances {capacitances} are not all finite and zero or more")
    if not all(math.isfinite(value) and value > 0 for value in resistances):
        raise DriveError(f"load resistances {resistances} are not all finite and positive")
    return capacitances, resistances


# Integration

def ramp_time(slew, header):
    """The full ramp of an input whose 20% to 80% time is slew."""
    if not (isinstance(slew, (int, float)) and math.isfinite(slew) and slew > 0):
        raise DriveError(f"input slew {slew!r} is not a positive number")
    return slew * characterise.ramp_per_slew(header)


def integrate(model, load, slew, input_edge, header, step, limit=STEP_LIMIT):
    """One pass at a fixed step: the pin's Pass for a straight input ramp starting at time zero.

    Second-order backward differences, with one backward Euler step to start, and Newton on the bilinear
    tables at every step. The pass ends once the pin has crossed its last slew threshold.
    """
    if input_edge not in EDGES:
        raise DriveError(f"input edge {input_edge!r} is neither rise nor fall")
    if not (math.isfinite(step) and step > 0):
        raise DriveError(f"time step {step!r} is not a positive number")
    vdd, ramp = model.vdd, ramp_time(slew, header)
    capacitances, resistances = elements(load)
    stages, count = model.stages, len(model.stages)
    pin, size = count - 1, count + len(resistances)
    start_level, end_level = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)

    # start from the static state and find the pin's edge
    state = model.settle(start_level)
    final = model.settle(end_level)[-1]
    state += [state[-1]] * len(resistances)
    edge = "rise" if final > state[pin] else "fall"
    sign = 1.0 if edge == "rise" else -1.0
    marks = header.thresholds(edge)
    lower, upper = (marks.slew_lower, marks.slew_upper) if edge == "rise" else (marks.slew_upper, marks.slew_lower)
    levels = [fraction * vdd for fraction in (marks.output, lower, upper)]
    input_fraction = header.thresholds(input_edge).input
    input_mid = (input_fraction if input_edge == "rise" else 1 - input_fraction) * ramp

    def source(time):
        fraction = min(max(time / ramp, 0.0), 1.0)
        return start_level + (end_level - start_level) * fraction

    # Cross each level once in the pin's direction, as ngspice's rise=1 and fall=1 do.
    crossed = [None, None, None]
    outside = False
    older, old = list(state), list(state)
    older_source = old_source = source(0.0)
    x = list(state)
    diagonal, lower_band, upper_band, residual = [0.0] * size, [0.0] * size, [0.0] * size, [0.0] * size
    for n in range(1, limit + 1):
        time = n * step
        now = source(time)

        # take backward Euler once, then second-order differences
        if n == 1:
            gain, history, source_slope = 1.0 / step, [-value / step for value in old], (now - old_source) / step
        else:
            gain = 1.5 / step
            history = [(-2.0 * a + 0.5 * b) / step for a, b in zip(old, older)]
            source_slope = (1.5 * now - 2.0 * old_source + 0.5 * older_source) / step

        for _ in range(NEWTON_LIMIT):
            slopes = [gain * value + past for value, past in zip(x, history)]
            for k in range(size):
                diagonal[k] = lower_band[k] = upper_band[k] = residual[k] = 0.0

            # add each stage's terminal currents
            for k, stage in enumerate(stages):
                level_in, slope_in = (now, source_slope) if k == 0 else (x[k - 1], slopes[k - 1])
                level_out, slope_out = x[k], slopes[k]
                (current, current_in, current_out, ii, ii_in, ii_out, io, io_in, io_out,
                 oi, oi_in, oi_out, oo, oo_in, oo_out) = stage.terms(level_in, level_out)
                residual[k] += -current + oi * slope_in + oo * slope_out
                diagonal[k] += -current_out + oi_out * slope_in + oo_out * slope_out + oo * gain
                if k:
                    lower_band[k] += -current_in + oi_in * slope_in + oo_in * slope_out + oi * gain
                    residual[k - 1] += ii * slope_in + io * slope_out
                    diagonal[k - 1] += ii_in * slope_in + io_in * slope_out + ii * gain
                    upper_band[k - 1] += ii_out * slope_in + io_out * slope_out + io * gain

            # add the load from the pin outwards
            for at, capacitance in enumerate(capacitances):
                node = pin + at
                residual[node] += capacitance * slopes[node]
                diagonal[node] += capacitance * gain
            for at, resistance in enumerate(resistances):
                near, far = pin + at, pin + at + 1
                conductance = 1.0 / resistance
                flow = (x[near] - x[far]) * conductance
                residual[near] += flow
                residual[far] -= flow
                diagonal[near] += conductance
                diagonal[far] += conductance
                upper_band[near] -= conductance
                lower_band[far] -= conductance

            change = _tridiagonal(lower_band, diagonal, upper_band, residual)
            largest = max(abs(value) for value in change)
            scale = NEWTON_STRIDE * vdd / largest if largest > NEWTON_STRIDE * vdd else 1.0
            for k in range(size):
                x[k] -= scale * change[k]
            if largest < NEWTON_VOLTS:
                break
        else:
            raise DriveError(f"{model.cell}: Newton did not converge in {NEWTON_LIMIT} iterations at {time * 1e12:.4g} ps")

        # note a stage that left its current table
        if not outside:
            outside = any(not stage.current.holds(now if k == 0 else x[k - 1], x[k]) for k, stage in enumerate(stages))

        # interpolate the pin's crossings
        before, after = old[pin], x[pin]
        for at, level in enumerate(levels):
            if crossed[at] is None and sign * (before - level) < 0 <= sign * (after - level):
                crossed[at] = time - step + step * (level - before) / (after - before)
        if all(value is not None for value in crossed):
            return Pass(crossed[0] - input_mid, crossed[2] - crossed[1], edge, n, outside)

        older, old, older_source, old_source = old, list(x), old_source, now
    raise DriveError(f"{model.cell}: the pin did not cross {edge} thresholds in {limit} steps of {step * 1e12:.4g} ps")


def _tridiagonal(lower, diagonal, upper, right):
    """Solve the tridiagonal system by elimination without pivoting, checking every pivot."""
    size = len(diagonal)
    factor, solved = [0.0] * size, [0.0] * size
    pivot = diagonal[0]
    if pivot == 0:
        raise DriveError("singular Newton matrix")
    solved[0] = right[0] / pivot
    for k in range(1, size):
        factor[k] = upper[k - 1] / pivot
        pivot = diagonal[k] - lower[k] * factor[k]
        if pivot == 0:
            raise DriveError("singular Newton matrix")
        solved[k] = (right[k] - lower[k] * solved[k - 1]) / pivot
    for k in range(size - 2, -1, -1):
        solved[k] -= factor[k + 1] * solved[k + 1]
    return solved


# Refinement

def drive(model, load, slew, input_edge, header, points=POINTS, halvings=HALVINGS):
    """The pin's Edge, halving the step until a halving moves delay and slew by less than REFINE_SHARE of the bound.

    The first step is the shorter of the ramp and the pin transition of a pass at ramp / points, over points.
    """
    ramp = ramp_time(slew, header)
    if not (isinstance(points, int) and points > 0 and isinstance(halvings, int) and halvings >= 0):
        raise DriveError(f"points {points!r} and halvings {halvings!r} must be whole numbers, points above zero")

    # set the step from a first pass
    step = ramp / points
    previous = integrate(model, load, slew, input_edge, header, step)
    if first_step(ramp, previous.slew, points) < step:
        step = first_step(ramp, previous.slew, points)
        previous = integrate(model, load, slew, input_edge, header, step)

    # halve until the pin stops moving
    moved = "no halving allowed"
    for count in range(1, halvings + 1):
        step /= 2
        found = integrate(model, load, slew, input_edge, header, step)
        delay_moved, slew_moved = abs(found.delay - previous.delay), abs(found.slew - previous.slew)
        if delay_moved < REFINE_SHARE * spec.arc_bound(found.delay) and slew_moved < REFINE_SHARE * spec.arc_bound(found.slew):
            return Edge(input_edge, found.edge, found.delay, found.slew, step, count, found.steps, found.extrapolated)
        moved = f"the last halving moved delay {delay_moved * 1e12:.3g} ps and slew {slew_moved * 1e12:.3g} ps"
        previous = found
    raise DriveError(f"{model.cell} {input_edge} input, {slew * 1e12:g} ps: not settled after {halvings} halvings of "
                     f"the step; {moved}")


def first_step(ramp, transition, points):
    """The shorter of the ramp and the pin transition, over points."""
    return min(ramp, transition) / points


def both_edges(model, load, slew, header, points=POINTS, halvings=HALVINGS):
    """{input edge: Edge} for a rising and a falling input."""
    return {input_edge: drive(model, load, slew, input_edge, header, points, halvings) for input_edge in EDGES}


# Comparison

@dataclass(frozen=True)
class Case:
    """The stage model's pin delay and slew beside a reference for one load, input slew and pin edge (seconds)."""

    driver: str
    load: str
    slew: float
    edge: str
    delay: float
    transition: float
    reference_delay: float
    reference_transition: float

    def error(self, quantity):
        return getattr(self, quantity) - getattr(self, f"reference_{quantity}")

    def share_of(self, quantity, share=1.0):
        """The error over share times the arc bound at the reference value."""
        return abs(self.error(quantity)) / (share * spec.arc_bound(getattr(self, f"reference_{quantity}")))

    def share(self, share=1.0):
        return max(self.share_of("delay", share), self.share_of("transition", share))


def worst(cases, share=1.0):
    """The case with the greatest share; the first of equal ones."""
    cases = list(cases)
    if not cases:
        raise DriveError("no case to take the worst of")
    found = cases[0]
    for case in cases[1:]:
        if case.share(share) > found.share(share):
            found = case
    return found
