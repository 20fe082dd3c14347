"""Effective capacitance"""

import bisect
import math
from dataclasses import dataclass

import numpy as np

from . import drive, ladder, moments, table
from .errors import ProjectError

PASS_LIMIT = 30
T50_TOLERANCE = 0.01e-12
WIDENING_LIMIT = 4
ROOT_TOLERANCE = 1e-13
DOUBLINGS = 60
SETTLED = 1e-9
ROOT_ITERATIONS = 100
# scipy's default relative tolerance of brentq, four machine epsilons
RELATIVE = 4 * 2.220446049250313e-16
NEWTON_ITERATIONS = 60


class CeffError(ProjectError):
    pass


class NoRampError(CeffError):
    """No Thevenin ramp of zero duration or more gives the table's transition."""


@dataclass(frozen=True)
class Arc:
    """The delay and transition tables of one arc and output edge, in seconds and farads.

    middle, lower and upper are the delay and slew thresholds as fractions of the swing the output has
    completed, so a fall edge at 20% and 80% of the supply has lower 0.2 and upper 0.8 as well.
    """

    name: str
    delay: table.Table
    transition: table.Table
    middle: float
    lower: float
    upper: float
    derate: float = 1.0

    def __post_init__(self):
        if not 0 < self.lower < self.middle < self.upper < 1:
            raise CeffError(f"{self.name}: thresholds {self.lower:g}, {self.middle:g}, {self.upper:g} are not "
                            "rising fractions of the swing")
        if not (math.isfinite(self.derate) and self.derate > 0):
            raise CeffError(f"{self.name}: slew derate {self.derate!r} is not positive")


def arc(name, delay, transition, thresholds, edge, derate=1.0):
    """The Arc of an output edge, its levels taken from kit.Thresholds."""
    if edge == "rise":
        levels = (thresholds.output, thresholds.slew_lower, thresholds.slew_upper)
    elif edge == "fall":
        levels = (1 - thresholds.output, 1 - thresholds.slew_upper, 1 - thresholds.slew_lower)
    else:
        raise CeffError(f"{name}: edge {edge} is neither rise nor fall")
    return Arc(name, delay, transition, *levels, derate)


# Responses

def lumped(time, tau, ramp):
    """Fraction of the swing at time after the start of a ramp of duration ramp through Rd into C, tau = Rd C."""
    if time <= 0:
        return 0.0
    if tau == 0:
        return min(time / ramp, 1.0) if ramp > 0 else 1.0
    if ramp == 0:
        return -math.expm1(-time / tau)
    if time <= ramp:
        return (time + tau * math.expm1(-time / tau)) / ramp

    # exp(TR / tau) overflows at a small load, so take the tail from the end of the ramp
    return 1.0 + tau * math.exp(-(time - ramp) / tau) * math.expm1(-ramp / tau) / ramp


@dataclass(frozen=True)
class Response:
    """The pin voltage of a load behind Rd as H(s) = d + sum of residue / (s - pole), every pole negative.

    The residues are scaled so that H(0) is exactly one. The direct share d, nonzero only for a load with no
    capacitor at the pin, needs no term of its own: it is 1 + sum of residue / pole, and the responses below
    already hold it in that form.
    """

    poles: tuple
    residues: tuple

    def at(self, time, ramp):
        """Fraction of the swing at time after the start of a ramp of duration ramp."""
        if time <= 0:
            return 0.0
        poles, residues = np.array(self.poles), np.array(self.residues)
        if ramp == 0:
            return float(1.0 + np.sum(residues / poles * np.exp(poles * time)))
        if time <= ramp:
            return float((time + np.sum(residues / poles ** 2 * np.expm1(poles * time))) / ramp)
        return float(1.0 + np.sum(residues / poles ** 2 * np.exp(poles * (time - ramp)) * np.expm1(poles * ramp)) / ramp)

    def crossing(self, level, ramp):
        """The time at which the response to a ramp of duration ramp reaches level, a fraction of the swing."""
        return _crossing(lambda time: self.at(time, ramp), level, ramp + self.slowest())

    def slowest(self):
        return -1.0 / max(self.poles)


def elements(load):
    """(capacitances, resistances) of a capacitor, Pi or Ladder, a garbled load raising CeffError."""
    try:
        return drive.elements(load)
    except drive.DriveError as error:
        raise CeffError(str(error)) from None


def as_ladder(load):
    """The load as a ladder.Ladder: a capacitor as no section, a Pi as one."""
    capacitances, resistances = elements(load)
    return ladder.Ladder(capacitances, resistances, len(resistances), False)


def response(load, rd):
    """The Response of the pin of a capacitor, Pi or Ladder driven through rd.

    A capacitor has one pole. Otherwise the poles are the roots of D(s) + Rd s N(s), taken as the modes of the
    network with its pin tied to ground through rd, and each residue is the square of the mode's share at the
    pin over C1 Rd, so every residue is positive. With no capacitor at the pin, rd and R1 divide the source:
    the pin follows it at once by R1 / (rd + R1) and the rest through the load beyond R1 driven by rd + R1.
    """
    if not (isinstance(rd, (int, float)) and math.isfinite(rd) and rd > 0):
        raise CeffError(f"Rd {rd!r} is not a positive resistance")
    capacitances, resistances = elements(load)
    if not resistances:
        total = sum(capacitances)
        if total <= 0:
            raise CeffError("the load has no capacitance")
        return Response((-1.0 / (rd * total),), (1.0 / (rd * total),))
    if any(value <= 0 for value in capacitances[1:]):
        raise CeffError(f"load capacitances {capacitances} are not all positive past the pin, so the load has no modes")
    if capacitances[0] == 0:
        beyond = ladder.Ladder(capacitances[1:], resistances[1:], len(resistances) - 1, False)
        inner = response(beyond if resistances[1:] else capacitances[1], rd + resistances[0])
        share = rd / (rd + resistances[0])
        return Response(inner.poles, tuple(share * value for value in inner.residues))

    poles, shares = ladder.pin_modes(as_ladder(load), rd)
    residues = shares ** 2 / (capacitances[0] * rd)
    residues = residues / -np.sum(residues / poles)
    return Response(tuple(map(float, poles)), tuple(map(float, residues)))


def root(function, low, high, xtol, rtol=1e-15):
    """A zero of function between low and high, where it changes sign, by Brent's method.

    The steps follow scipy's brentq: inverse quadratic or secant steps where they land well inside the bracket,
    bisection otherwise, until the bracket is within xtol + rtol |x|.
    """
    rtol = max(rtol, RELATIVE)
    previous, current = low, high
    f_previous, f_current = function(previous), function(current)
    if f_previous == 0:
        return previous
    if f_current == 0:
        return current
    if math.copysign(1, f_previous) == math.copysign(1, f_current):
        raise CeffError(f"no sign change between {low:g} and {high:g} ({f_previous:g} and {f_current:g})")
    block, f_block, step_previous, step_current = 0.0, 0.0, 0.0, 0.0
    for _ in range(ROOT_ITERATIONS):
        if f_previous != 0 and f_current != 0 and math.copysign(1, f_previous) != math.copysign(1, f_current):
            block, f_block = previous, f_previous
            step_previous = step_current = current - previous
        if abs(f_block) < abs(f_current):
            previous, current, block = current, block, current
            f_previous, f_current, f_block = f_current, f_block, f_current

        tolerance = (xtol + rtol * abs(current)) / 2
        bisection = (block - current) / 2
        if f_current == 0 or abs(bisection) < tolerance:
            return current

        # interpolate where the last step shrank the bracket well, else bisect
        if abs(step_previous) > tolerance and abs(f_current) < abs(f_previous):
            if previous == block:
                trial = -f_current * (current - previous) / (f_current - f_previous)
            else:
                d_previous = (f_previous - f_current) / (previous - current)
                d_block = (f_block - f_current) / (block - current)
                trial = -f_current * (f_block * d_block - f_previous * d_previous) / (d_block * d_previous * (f_block - f_previous))
            if 2 * abs(trial) < min(abs(step_previous), 3 * abs(bisection) - tolerance):
                step_previous, step_current = step_current, trial
            else:
                step_previous = step_current = bisection
        else:
            step_previous = step_current = bisection

        previous, f_previous = current, f_current
        current += step_current if abs(step_current) > tolerance else math.copysign(tolerance, bisection)
        f_current = function(current)
    raise CeffError(f"no zero found between {low:g} and {high:g} in {ROOT_ITERATIONS} steps")


def _crossing(function, level, scale):
    """The first time at which a rising function of time reaches level, searched out from scale."""
    high = scale
    for _ in range(DOUBLINGS):
        if function(high) >= level:
            return root(lambda time: function(time) - level, 0.0, high, ROOT_TOLERANCE * high)
        high *= 2
    raise CeffError(f"the response does not reach {level:g} of the swing by {high:g} s")


def lumped_crossing(level, tau, ramp):
    """The time at which the response of lumped reaches level, a fraction of the swing between 0 and 1."""
    if not 0 < level < 1:
        raise CeffError(f"level {level!r} is not a fraction of the swing between 0 and 1")
    if tau == 0:
        return level * ramp
    if ramp == 0:
        return -tau * math.log1p(-level)

    # past the ramp's end the tail falls as exp(-(t - TR) / tau), which inverts at once
    at_end = (ramp + tau * math.expm1(-ramp / tau)) / ramp
    if level > at_end:
        return ramp - tau * math.log((1 - level) * ramp / (-tau * math.expm1(-ramp / tau)))

    # on the ramp solve x + expm1(-x) = a for x = t / tau by Newton from a lower bound, which steps once past the
    # root and then falls to it from above, because the left side is convex and rising
    target = level * ramp / tau
    x = max(math.sqrt(2 * target), target)
    for _ in range(NEWTON_ITERATIONS):
        step = (x + math.expm1(-x) - target) / -math.expm1(-x)
        x -= step
        if abs(step) <= 1e-15 * x:
            return min(x * tau, ramp)
    raise CeffError(f"the crossing of {level:g} through tau {tau:g} s on a {ramp:g} s ramp did not settle")


# Thevenin source

@dataclass(frozen=True)
class Thevenin:
    """The source behind Rd that gives an arc's table delay and transition into a capacitor (seconds, ohms, farads).

    start is the time from the input's delay threshold to the start of the ramp.
    """

    capacitance: float
    rd: float
    ramp: float
    start: float
    delay: float
    transition: float
    extrapolated: bool

    @property
    def tau(self):
        return self.rd * self.capacitance


def slope_nodes(arc, slew):
    """The transition's slope with load at each load index, at the input slew: the mean of its two neighbouring
    interval slopes, and the edge interval's at either end."""
    index = arc.transition.index_2
    values = [arc.transition.lookup(slew, load).value for load in index]
    intervals = [(b - a) / (d - c) for a, b, c, d in zip(values, values[1:], index, index[1:])]
    return [intervals[0], *((a + b) / 2 for a, b in zip(intervals, intervals[1:])), intervals[-1]]


def transition_slope(arc, slew, capacitance, nodes=None):
    """The transition's slope with load at the input slew, continuous in the load.

    The slope at each load index (slope_nodes, or nodes where given for this slew) is blended linearly between
    indices; past the last index it holds the edge value.
    """
    index = arc.transition.index_2
    nodes = slope_nodes(arc, slew) if nodes is None else nodes
    if capacitance <= index[0]:
        return nodes[0]
    if capacitance >= index[-1]:
        return nodes[-1]
    at = bisect.bisect_right(index, capacitance) - 1
    weight = (capacitance - index[at]) / (index[at + 1] - index[at])
    return nodes[at] + weight * (nodes[at + 1] - nodes[at])


def thevenin(arc, slew, capacitance, nodes=None):
    """The Thevenin source of arc at an input slew (seconds) and a load capacitance (farads); nodes are the
    slope_nodes of the slew where already known."""
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise CeffError(f"{arc.name}: load {capacitance!r} F is not a positive capacitance")
    if not (math.isfinite(slew) and slew > 0):
        raise CeffError(f"{arc.name}: input slew {slew!r} s is not positive")

    # look up the tables
    index = slew / arc.derate
    delay = arc.delay.lookup(index, capacitance)
    transition = arc.transition.lookup(index, capacitance)
    measured = transition.value * arc.derate

    # fit Rd to the slope, then TR to the transition and t0 to the delay
    spread = math.log((1 - arc.lower) / (1 - arc.upper))
    slope = transition_slope(arc, index, capacitance, nodes) * arc.derate
    if not slope > 0:
        raise CeffError(f"{arc.name}: the transition does not grow with load at {slew * 1e12:.4g} ps and "
                        f"{capacitance * 1e15:.4g} fF (slope {slope:g} s/F), so Rd is not positive")
    rd = slope / spread
    ramp = ramp_for(measured, rd * capacitance, arc.lower, arc.upper)
    if ramp is None:
        raise NoRampError(f"{arc.name}: no Thevenin ramp of zero or more gives the table's transition "
                          f"{measured * 1e12:.4g} ps at {slew * 1e12:.4g} ps and {capacitance * 1e15:.4g} fF, "
                          f"because Rd C alone gives {rd * capacitance * spread * 1e12:.4g} ps (Rd {rd:.4g} ohm)")
    start = delay.value - lumped_crossing(arc.middle, rd * capacitance, ramp)
    return Thevenin(capacitance, rd, ramp, start, delay.value, measured, delay.extrapolated or transition.extrapolated)


def lumped_slew(tau, ramp, lower, upper):
    return lumped_crossing(upper, tau, ramp) - lumped_crossing(lower, tau, ramp)


def ramp_for(transition, tau, lower, upper):
    """The ramp whose response through tau has the transition, or None where even a step is slower."""
    floor = tau * math.log((1 - lower) / (1 - upper))
    if transition < floor * (1 - 1e-12):
        return None
    if transition <= floor:
        return 0.0

    # widen the bracket until the ramp is slow enough
    high = transition / (upper - lower)
    for _ in range(DOUBLINGS):
        if lumped_slew(tau, high, lower, upper) >= transition:
            return root(lambda ramp: lumped_slew(tau, ramp, lower, upper) - transition, 0.0, high, ROOT_TOLERANCE * high)
        high *= 2
    raise CeffError(f"no ramp up to {high:g} s gives a transition of {transition:g} s")


# Ceff equation

def solve(load, source, time):
    """The Ceff of the notes' equation: the capacitor whose response through source.rd equals the load's at time.

    The root is searched on [C1, total] first, and the upper bound doubles up to WIDENING_LIMIT times the
    total, because a load matched late on the edge can look larger than its total.
    """
    capacitances, resistances = elements(load)
    total = sum(capacitances)
    if not resistances:
        return total
    if not (math.isfinite(time) and time > 0):
        raise CeffError(f"the Ceff equation needs a positive time, not {time!r} s")
    target = response(load, source.rd).at(time, source.ramp)
    if not SETTLED < target < 1 - SETTLED:
        raise CeffError(f"the load's response at {time * 1e12:.4g} ps is {target:.12g} of the swing, so close to a rail "
                        "that the Ceff equation decides nothing")

    # bracket the root
    def residual(capacitance):
        return lumped(time, source.rd * capacitance, source.ramp) - target

    low, high = capacitances[0], total
    if residual(low) < 0:
        raise CeffError(f"the load's response at {time * 1e12:.4g} ps is ahead of its pin capacitor alone "
                        f"({target:.6g} against {lumped(time, source.rd * low, source.ramp):.6g} of the swing)")
    while residual(high) > 0:
        if high >= WIDENING_LIMIT * total:
            raise CeffError(f"no Ceff up to {WIDENING_LIMIT} times the total {total * 1e15:.4g} fF matches the load "
                            f"at {time * 1e12:.4g} ps")
        high = min(2 * high, WIDENING_LIMIT * total)
    return root(residual, low, high, ROOT_TOLERANCE * total)


# Iteration

@dataclass(frozen=True)
class Pass:
    capacitance: float
    delay: float
    solved: float
    extrapolated: bool = False


@dataclass(frozen=True)
class Ceff:
    """The converged effective capacitance and the table's delay and transition there (seconds, farads)."""

    capacitance: float
    delay: float
    transition: float
    source: Thevenin
    passes: tuple

    @property
    def count(self):
        return len(self.passes)

    @property
    def extrapolated(self):
        """Whether a table lookup of any pass, or of the reported delay, left the table's grid."""
        return self.source.extrapolated or any(found.extrapolated for found in self.passes)


def first_guess(load, rd):
    """C1 + C2 Rd / (Rd + R) of the load's pi."""
    if isinstance(load, moments.Pi):
        pi = load
    else:
        found = as_ladder(load)
        pi = moments.pi_model(ladder.ladder_admittance(found, 3)) if found.sections else None
    if pi is None or pi.lumped:
        return sum(elements(load)[0])
    return pi.c1 + pi.c2 * rd / (rd + pi.r)


def iterate(arc, slew, load):
    """The Ceff of a load by the notes' iteration, for an input slew on arc.

    Each pass refits the source at the last Ceff and solves the Ceff equation at the time from the ramp's
    start to the table's delay. Passes that move the delay in turn up and down are followed by a bisection
    of the fixed-point residual between the two loads. The loop ends when the delay moves by less than
    T50_TOLERANCE, and a CeffError names the last two passes after PASS_LIMIT.
    """
    capacitances, resistances = elements(load)
    total = sum(capacitances)
    if not resistances:
        source = thevenin(arc, slew, total)
        return Ceff(total, source.delay, source.transition, source,
                    (Pass(total, source.delay, total, source.extrapolated),))

    passes = []
    if not (math.isfinite(slew) and slew > 0):
        raise CeffError(f"{arc.name}: input slew {slew!r} s is not positive")
    nodes = slope_nodes(arc, slew / arc.derate)

    def step(capacitance):
        source = thevenin(arc, slew, capacitance, nodes)
        found = Pass(capacitance, source.delay, solve(load, source, source.delay - source.start), source.extrapolated)
        passes.append(found)
        return source, found

    def done(source, found):
        return Ceff(found.capacitance, source.delay, source.transition, source, tuple(passes))

    def failed(reason):
        last = ", ".join(f"Ceff {found.capacitance * 1e15:.4f} fF at delay {found.delay * 1e12:.4f} ps"
                         for found in passes[-2:])
        return CeffError(f"{arc.name}: the Ceff iteration {reason} ({last})")

    # iterate from the notes' first guess
    capacitance = first_guess(load, thevenin(arc, slew, total, nodes).rd)
    bracket = None
    while len(passes) < PASS_LIMIT:
        source, found = step(capacitance)
        if len(passes) > 1 and abs(found.delay - passes[-2].delay) < T50_TOLERANCE:
            return done(source, found)
        if len(passes) > 1 and (found.solved - found.capacitance) * (passes[-2].solved - passes[-2].capacitance) < 0:
            bracket = (passes[-2], found)
            break
        capacitance = found.solved
    else:
        raise failed(f"did not settle in {PASS_LIMIT} passes")

    # bisect the fixed-point residual where the passes alternate
    low, high = bracket
    while len(passes) < PASS_LIMIT:
        source, found = step(0.5 * (low.capacitance + high.capacitance))
        if abs(found.delay - passes[-2].delay) < T50_TOLERANCE:
            return done(source, found)
        if (found.solved - found.capacitance) * (low.solved - low.capacitance) > 0:
            low = found
        else:
            high = found
    raise failed(f"did not settle in {PASS_LIMIT} passes, the last ones bisecting")
