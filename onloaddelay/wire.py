"""Wire delay against ngspice"""

import math
import re
from dataclasses import dataclass
from functools import partial
from typing import NamedTuple

import numpy as np

from . import ceff, jobs, kernel, moments, nets
from .errors import ProjectError

# Raise this when parse_t50 changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1

STUDY = "elmore"
SOURCE = "ideal_step"

# The step rises in 1 fs, a seventieth of the smallest Elmore delay of the generated nets (75 fs),
# and every 50% time is taken from the input's own 50% crossing, so the ramp's half time drops out.
RISE = 1e-15

# Window and largest step are set from the tree's largest Elmore delay. The step control of
# reltol does the rest: it takes femtosecond steps after the edge and long ones in the tail.
STOP_PER_ELMORE = 2.0
STEPS_PER_ELMORE = 200
RELTOL = 1e-6
OPTIONS = "method=gear"

# nets.write_spice places the wire as Xwire inside the loaded wrapper
INSTANCE = "xnet"
WIRE_INSTANCE = "xwire"

MEASURE = re.compile(r"t50_(\d+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)")


class WireError(ProjectError):
    pass


class Margin(NamedTuple):
    tree: str
    node: str
    elmore: float
    t50: float

    @property
    def seconds(self):
        return self.elmore - self.t50

    @property
    def fraction(self):
        return (self.elmore - self.t50) / self.elmore


def elmore_delays(tree, pin_capacitance):
    """Elmore delay of every node, with each receiver's pin capacitance at its node."""
    return moments.elmore(tree.parents, tree.resistances, nets.loaded_capacitances(tree, pin_capacitance))


def spice_node(tree, node):
    """The name ngspice gives a node of the tree inside the step deck."""
    pins = {tree.driver.node, *(receiver.node for receiver in tree.receivers)}
    return node if node in pins else f"{INSTANCE}.{WIRE_INSTANCE}.{node}"


def step_deck(tree, pin_capacitance, steps=STEPS_PER_ELMORE, reltol=RELTOL):
    """One transient of the loaded tree under a 1 V step at the driver pin, with a 50% measure at every other node.

    The largest step is the tree's largest Elmore delay over steps.
    """
    largest = float(max(elmore_delays(tree, pin_capacitance)))
    if not largest > 0:
        raise WireError(f"{tree.name}: no Elmore delay to scale the window by")
    max_step = largest / steps
    stop = STOP_PER_ELMORE * largest
    root = tree.driver.node

    measures = [f"meas tran t50_{at} trig v({root}) val=0.5 rise=1 targ v({spice_node(tree, node)}) val=0.5 rise=1"
                for at, node in enumerate(tree.nodes) if at]
    return _deck(tree, pin_capacitance, f"ideal step at {root}", f"vstep {root} 0 pwl(0 0 {RISE:g} 1)", max_step, stop,
                 measures, reltol)


def _deck(tree, pin_capacitance, title, source, max_step, stop, measures, reltol):
    """The loaded tree under a source at the driver pin, one transient and its measures."""
    ports = " ".join([tree.driver.node, *(receiver.node for receiver in tree.receivers)])
    lines = [f"* {tree.name}: {title}", f".option {OPTIONS} reltol={reltol:g}", "", nets.write_spice(tree, pin_capacitance),
             f"{INSTANCE} {ports} {tree.name}_loaded", source, "",
             ".control", f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}", *measures,
             "echo finished", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def _check_finished(text):
    """Fail on a run cut short or a failed measure."""
    if not re.search(r"^finished\s*$", text, re.M):
        raise WireError("the run did not finish (output cut short)")
    failed = re.findall(r"^.*\bmeas.*failed!.*$", text, re.M | re.I)
    if failed:
        raise WireError(f"a measure failed: {failed[0].strip()}")


def parse_t50(text, count):
    """{node index: seconds from the input's 50% crossing to the node's} for nodes 1 to count - 1."""
    _check_finished(text)

    # read every measure line
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("t50_"):
            continue
        match = MEASURE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WireError(f"cannot read '{line.strip()}'")
        at = int(match[1])
        if at in found:
            raise WireError(f"node {at} is measured twice")
        found[at] = value

    expected = set(range(1, count))
    missing, extra = sorted(expected - set(found)), sorted(set(found) - expected)
    if missing:
        raise WireError(f"{len(missing)} nodes have no 50% time, first {missing[:3]}")
    if extra:
        raise WireError(f"measures of unknown nodes {extra[:3]}")
    return {str(at): found[at] for at in sorted(found)}


def step_job(tree, pin_capacitance, name="t50", **settings):
    return jobs.Job(STUDY, tree.name, SOURCE, name, step_deck(tree, pin_capacitance, **settings),
                    partial(parse_t50, count=len(tree.nodes)))


def margins(tree, pin_capacitance, values):
    """Elmore delay against the ngspice 50% time at every node but the driver pin, in the tree's order."""
    delays = elmore_delays(tree, pin_capacitance)
    return [Margin(tree.name, node, float(delays[at]), float(values[str(at)]))
            for at, node in enumerate(tree.nodes) if at]


def tightest(rows):
    """The rows of least margin in seconds and as a fraction of the Elmore delay."""
    rows = list(rows)
    if not rows:
        raise WireError("no margins to compare")
    return min(rows, key=lambda row: row.seconds), min(rows, key=lambda row: row.fraction)


def measure(trees, pin_capacitances, runs=None, workers=None, stream=None, **settings):
    """{tree name: [Margin]} from one step transient a tree; any failed run raises, naming its tree."""
    trees = list(trees)
    if len({tree.name for tree in trees}) != len(trees):
        raise WireError("two trees share a name")
    found = jobs.run_all([step_job(tree, pin_capacitances[tree.name], **settings) for tree in trees],
                         workers=workers, runs=runs, stream=stream)

    # fail on any run
    failures = [f"{outcome.job.cell}: {outcome.error}" for outcome in found if outcome.error]
    if failures:
        raise WireError(f"{len(failures)} of {len(trees)} step runs failed; " + "; ".join(failures[:3]))
    return {tree.name: margins(tree, pin_capacitances[tree.name], outcome.values) for tree, outcome in zip(trees, found)}


# Ramp at the root

RAMP_STEPS = 100
RAMP_STOP_PER_ELMORE = 6.0
RAMP_MEASURE = re.compile(r"(t20|t50|t80)_(\d+)\s*=\s*(\S+)")


def ramp_deck(tree, pin_capacitance, ramp, reltol=RELTOL):
    """One transient of the loaded tree under a 1 V ramp of ramp seconds at the driver pin, with the 20%, 50% and
    80% times of every node, the root included."""
    largest = float(max(elmore_delays(tree, pin_capacitance)))
    max_step = min(ramp, largest) / RAMP_STEPS if largest > 0 else ramp / RAMP_STEPS
    stop = ramp + RAMP_STOP_PER_ELMORE * largest + ramp
    root = tree.driver.node

    measures = [f"meas tran t{round(level * 100)}_{at} when v({spice_node(tree, node)})={level:g} rise=1"
                for at, node in enumerate(tree.nodes) for level in LEVELS]
    return _deck(tree, pin_capacitance, f"ideal ramp of {ramp * 1e12:g} ps at {root}", f"vramp {root} 0 pwl(0 0 {ramp:.6g} 1)",
                 max_step, stop, measures, reltol)


def parse_ramp(text, count):
    """{node index: (50% time less the root's, 20% to 80% slew)} of every node but the root, in seconds."""
    _check_finished(text)
    found = {}
    for match in RAMP_MEASURE.finditer(text):
        try:
            value = float(match[3])
        except ValueError:
            raise WireError(f"cannot read {match[0]!r}") from None
        key = (match[1], int(match[2]))
        if key in found or not math.isfinite(value):
            raise WireError(f"{match[1]} of node {match[2]} is measured twice or not finite")
        found[key] = value
    missing = [(name, at) for at in range(count) for name in ("t20", "t50", "t80") if (name, at) not in found]
    if missing:
        raise WireError(f"{len(missing)} times are missing, first {missing[0][0]} of node {missing[0][1]}")
    return {at: (found["t50", at] - found["t50", 0], found["t80", at] - found["t20", at]) for at in range(1, count)}


# S2P

NOT_MONOTONIC = "not monotonic"
# the two-pole fit leaves one pole where y2^2 - y1 y3 falls below this share of y2^2
SINGLE_POLE = 1e-9
LEVELS = (0.2, 0.5, 0.8)
# search a crossing out to the ramp and this many of the slowest time constants past it
TAIL_CONSTANTS = 60


@dataclass(frozen=True)
class NodeResponse:
    """A node's two-pole response to a unit step at the root: v(t) = 1 + sum of share e^(pole t), shares summing to -1."""

    poles: tuple
    shares: tuple

    def step(self, time):
        return 1.0 + sum(share * math.exp(pole * time) for pole, share in zip(self.poles, self.shares)) if time > 0 else 0.0

    def at(self, time, ramp):
        """The response to a ramp from 0 to 1 over ramp seconds, starting at time zero."""
        if time <= 0:
            return 0.0
        if time <= ramp:
            return (time + sum(share / pole * math.expm1(pole * time) for pole, share in zip(self.poles, self.shares))) / ramp

        # take the tail from the end of the ramp, whose exponents stay at or below zero
        return 1.0 + sum(share / (pole * ramp) * (math.exp(pole * time) - math.exp(pole * (time - ramp)))
                         for pole, share in zip(self.poles, self.shares))

    def pieces(self, ramp):
        """Times that split [0, inf) into pieces on which the ramp response is monotonic, the last piece unbounded."""
        found = [0.0]

        # on the ramp the slope is the step response over the ramp, which is zero at 0 and once more at most
        zero = self._step_zero()
        if zero is not None and zero < ramp:
            found.append(zero)
        found.append(ramp)

        # past it the slope is a sum of two exponentials, which is zero once at most
        if len(self.poles) == 2:
            (p1, p2), (u1, u2) = self.poles, self.shares
            d1, d2 = u1 * math.expm1(p1 * ramp) / ramp, u2 * math.expm1(p2 * ramp) / ramp
            if d1 != 0 and -d2 / d1 > 0:
                after = math.log(-d2 / d1) / (p1 - p2)
                if after > 0:
                    found.append(ramp + after)
        return found

    def _step_zero(self):
        """The time after zero at which the step response returns to zero, or None where it never leaves zero's side."""
        if len(self.poles) < 2:
            return None
        (p1, p2), (u1, u2) = self.poles, self.shares
        k1, k2 = u1 * p1, u2 * p2
        if k1 == 0 or not -k2 / k1 > 0:
            return None
        turn = math.log(-k2 / k1) / (p1 - p2)
        if not (turn > 0 and self.step(turn) < 0):
            return None
        high = turn
        while self.step(high) < 0:
            high += turn
        return ceff.root(self.step, turn, high, 1e-15 * high)

    def crossings(self, level, ramp):
        """Every time at which the ramp response crosses level, one at most on each monotonic piece."""
        slowest = -1.0 / max(self.poles)
        edges = self.pieces(ramp)
        ends = [*edges[1:], edges[-1] + TAIL_CONSTANTS * slowest + ramp]
        found = []
        for start, end in zip(edges, ends):
            low, high = self.at(start, ramp) - level, self.at(end, ramp) - level
            if low == 0:
                found.append(start)
            elif low * high < 0:
                found.append(ceff.root(lambda time: self.at(time, ramp) - level, start, end, 1e-15 * end))
        return found

    def lowest(self, ramp):
        """The lowest value of the ramp response, below zero where the node undershoots."""
        return min(self.at(time, ramp) for time in self.pieces(ramp))


@dataclass(frozen=True)
class S2P:
    """A node's wire delay (its 50% time less the root's) and 20% to 80% slew under a ramp at the root, in seconds,
    with its Elmore delay and its lowest value; a flagged node has no delay or slew."""

    node: str
    elmore: float
    delay: float
    slew: float
    lowest: float
    flags: tuple = ()


def s2p_poles(admittance):
    """The poles of the [1/2] Pade approximant of Y(s) / s from y1 to y4: one pole where the second vanishes."""
    y1, y2, y3, y4 = (float(value) for value in moments.moment_array(admittance, 4))
    determinant = y2 * y2 - y1 * y3
    if abs(determinant) <= SINGLE_POLE * y2 * y2:
        if not y1 / y2 < 0:
            raise WireError(f"the S2P pole of y1 {y1:.4g} and y2 {y2:.4g} is not negative")
        return (y1 / y2,)
    b1 = (y1 * y4 - y2 * y3) / determinant
    b2 = (y3 * y3 - y2 * y4) / determinant
    discriminant = b1 * b1 - 4 * b2
    if not (discriminant > 0 and b2 > 0 and b1 > 0):
        raise WireError(f"the S2P poles of y1..y4 {y1:.4g}, {y2:.4g}, {y3:.4g}, {y4:.4g} are not real and negative")

    # take the slower pole first, each root without cancellation
    root = math.sqrt(discriminant)
    fast = -(b1 + root) / (2 * b2)
    return (1.0 / (fast * b2), fast)


def node_response(poles, elmore):
    """The NodeResponse whose DC gain is one and whose first moment is -elmore (the Vandermonde step)."""
    if len(poles) == 1:
        return NodeResponse(poles, (-1.0,))
    p1, p2 = poles
    first = (elmore + 1.0 / p2) / (1.0 / p1 - 1.0 / p2)
    return NodeResponse(poles, (first, -1.0 - first))


def s2p(tree, capacitances, ramp):
    """The S2P of every node but the root under a ramp of ramp seconds at the root, node capacitances given."""
    if not (math.isfinite(ramp) and ramp > 0):
        raise WireError(f"ramp {ramp!r} s is not positive")
    admittance = moments.admittance(tree.parents, tree.resistances, capacitances, order=4)
    delays = moments.elmore(tree.parents, tree.resistances, capacitances)
    if admittance.lumped:
        return [S2P(node, float(delays[at]), 0.0, 0.6 * ramp, 0.0) for at, node in enumerate(tree.nodes) if at]

    try:
        poles = s2p_poles(admittance)
    except WireError:
        return [S2P(node, float(delays[at]), math.nan, math.nan, math.nan, (NOT_MONOTONIC,))
                for at, node in enumerate(tree.nodes) if at]
    root_time = 0.5 * ramp
    found = []
    for at, node in enumerate(tree.nodes):
        if not at:
            continue
        response = node_response(poles, float(delays[at]))
        times = [response.crossings(level, ramp) for level in LEVELS]
        lowest = response.lowest(ramp)
        if any(len(crossed) != 1 for crossed in times):
            found.append(S2P(node, float(delays[at]), math.nan, math.nan, lowest, (NOT_MONOTONIC,)))
            continue
        (low,), (middle,), (high,) = times
        found.append(S2P(node, float(delays[at]), middle - root_time, high - low, lowest))
    return found


# S2P by branches
#
# A node's response is the product of one factor a branch on its path: the tree is cut at the root and at every
# branch point, because the part below a cut point depends on the rest only through that point's voltage. Each
# factor takes the notes' two poles from y1 to y4 of its own branch's driving-point admittance, and matches the
# first three moments of its transfer function with two residues and a direct term. The direct term carries the
# share of a step that reaches a node near the cut point at once, which two residues alone cannot.

# poles of two factors closer than this share are moved apart by it, so that the product's residues stay finite
POLE_SPLIT = 1e-6
# crossings are searched on this many points along the ramp and as many after it
SEARCH_POINTS = 300


@dataclass(frozen=True)
class Transfer:
    """A node's transfer function from the root, H(s) = direct + sum of residue / (s - pole), with H(0) = 1."""

    direct: float
    poles: tuple = ()
    residues: tuple = ()

    @property
    def shares(self):
        """The step response is 1 + sum of share e^(pole t)."""
        return tuple(residue / pole for pole, residue in zip(self.poles, self.residues))

    def times(self, other):
        """The product of two transfer functions, by partial fractions."""
        terms = [(pole, other.direct * residue) for pole, residue in zip(self.poles, self.residues)]
        terms += [(pole, self.direct * residue) for pole, residue in zip(other.poles, other.residues)]
        for pole, residue in zip(self.poles, self.residues):
            for other_pole, other_residue in zip(other.poles, other.residues):
                if abs(pole - other_pole) <= POLE_SPLIT * abs(pole):
                    other_pole = other_pole * (1 + POLE_SPLIT)
                part = residue * other_residue / (pole - other_pole)
                terms += [(pole, part), (other_pole, -part)]
        merged = {}
        for pole, residue in terms:
            merged[pole] = merged.get(pole, 0.0) + residue
        return Transfer(self.direct * other.direct, tuple(merged), tuple(merged.values()))

    def ramp_value(self, time, ramp):
        """The response at one time to a ramp from 0 to 1 over ramp seconds from time zero."""
        return NodeResponse(self.poles, self.shares).at(time, ramp)

    def ramp_response(self, time, ramp):
        """The response at each time (an array) to a ramp from 0 to 1 over ramp seconds from time zero."""
        time = np.asarray(time, dtype=float)
        on, after = np.minimum(time, ramp), np.maximum(time, ramp)
        value = on.copy()
        for pole, share in zip(self.poles, self.shares):
            value += share / pole * np.where(time <= ramp, np.expm1(pole * on),
                                             np.exp(pole * after) - np.exp(pole * (after - ramp)))
        return np.where(time > 0, value / ramp, 0.0)


def branch_admittances(tree, capacitances):
    """y1..y4 of the admittance into each node's branch, seen from its parent through its resistor (row 0 unused)."""
    count = len(tree.nodes)
    below = [[float(value), 0.0, 0.0, 0.0] for value in capacitances]
    branch = [(0.0, 0.0, 0.0, 0.0)] * count
    parents, resistances = tree.parents, tree.resistances
    for node in range(count - 1, 0, -1):
        y1, y2, y3, y4 = below[node]
        r = resistances[node]
        found = (y1, y2 - r * y1 * y1, y3 - 2 * r * y1 * y2 + r * r * y1 ** 3,
                 y4 - r * (2 * y1 * y3 + y2 * y2) + 3 * r * r * y1 * y1 * y2 - r ** 3 * y1 ** 4)
        branch[node] = found
        target = below[parents[node]]
        for k in range(4):
            target[k] += found[k]
    return np.array(branch)


def transfer_moments(tree, capacitances):
    """m0, m1 and m2 of every node's transfer function from the root, by path tracing in SI units."""
    count = len(tree.nodes)
    parents, resistances = tree.parents, tree.resistances
    found = [[1.0, 0.0, 0.0] for _ in range(count)]
    for k in (1, 2):
        # charge below each node of the order beneath, then each node's moment from its parent's
        charge = [float(capacitances[node]) * found[node][k - 1] for node in range(count)]
        for node in range(count - 1, 0, -1):
            charge[parents[node]] += charge[node]
        for node in range(1, count):
            found[node][k] = found[parents[node]][k] - resistances[node] * charge[node]
    return found


def factor(poles, transfer):
    """The Transfer with the given poles and a direct term whose first three moments are transfer's m0 to m2."""
    if not poles:
        return Transfer(1.0)
    if len(poles) == 1:
        (pole,) = poles
        c1 = -1.0 / pole
        n1 = transfer[1] + c1
        return Transfer(n1 / c1, (pole,), ((1 + n1 * pole) / c1,))
    p1, p2 = poles
    c1, c2 = -(1 / p1 + 1 / p2), 1 / (p1 * p2)
    n1, n2 = transfer[1] + c1, transfer[2] + c1 * transfer[1] + c2
    residues = [(1 + n1 * pole + n2 * pole * pole) / (c2 * (pole - other)) for pole, other in ((p1, p2), (p2, p1))]
    return Transfer(n2 / c2, (p1, p2), tuple(residues))


def _divided(moments_at, moments_from):
    """The first three moments of the factor from one node to another: the quotient of their series."""
    found = [1.0, 0.0, 0.0]
    for k in (1, 2):
        found[k] = moments_at[k] - sum(moments_from[j] * found[k - j] for j in range(1, k + 1))
    return found


def transfers(tree, capacitances, nodes):
    """{node index: Transfer, or None where a branch's poles are not real and negative} for the nodes asked."""
    branch = branch_admittances(tree, capacitances)
    node_moments = transfer_moments(tree, capacitances)
    children = np.bincount(np.asarray(tree.parents[1:], dtype=int), minlength=len(tree.nodes))
    poles_of, found = {}, {}
    for node in nodes:
        path = [node]
        while path[-1]:
            path.append(tree.parents[path[-1]])
        path.reverse()

        # one factor from each cut point on the path to the next, the last to the node
        cuts = [0, *(at for at in path[1:-1] if children[at] >= 2)]
        result = Transfer(1.0)
        for cut, end in zip(cuts, [*cuts[1:], node]):
            first = path[path.index(cut) + 1]
            if first not in poles_of:
                y1, y2 = branch[first][:2]
                try:
                    poles_of[first] = () if moments.is_lumped(y1, y2) else s2p_poles(branch[first])
                except WireError:
                    poles_of[first] = None
            if poles_of[first] is None:
                result = None
                break
            result = result.times(factor(poles_of[first], _divided(node_moments[end], node_moments[cut])))
        found[node] = result
    return found


def ramp_crossings(transfer, ramp, levels):
    """[Every time at which the response to a ramp of ramp seconds crosses the level] for each level, searched on
    SEARCH_POINTS points along the ramp and as many out to TAIL_CONSTANTS of the slowest time constant past it."""
    if not transfer.poles:
        return [[level * ramp] for level in levels]
    slowest = -1.0 / max(transfer.poles)
    times = np.concatenate([np.linspace(0.0, ramp, SEARCH_POINTS),
                            ramp + np.geomspace(ramp / SEARCH_POINTS, TAIL_CONSTANTS * slowest + ramp, SEARCH_POINTS)])
    response = transfer.ramp_response(times, ramp)
    found = []
    for level in levels:
        values = response - level
        crossed = [ceff.root(lambda time: transfer.ramp_value(time, ramp) - level, times[at], times[at + 1],
                             1e-15 * times[at + 1])
                   for at in np.flatnonzero(np.sign(values[:-1]) * np.sign(values[1:]) < 0)]
        found.append(sorted(crossed + [float(times[at]) for at in np.flatnonzero(values == 0)]))
    return found


def s2p_branches(tree, capacitances, ramp, nodes=None):
    """The S2P by branches of the nodes (default every sink) under a ramp of ramp seconds at the root."""
    if not (math.isfinite(ramp) and ramp > 0):
        raise WireError(f"ramp {ramp!r} s is not positive")
    if nodes is None:
        nodes = [tree.nodes.index(receiver.node) for receiver in tree.receivers]
    delays = moments.elmore(tree.parents, tree.resistances, capacitances)
    found = []
    for node, transfer in transfers(tree, capacitances, nodes).items():
        name, elmore = tree.nodes[node], float(delays[node])
        if transfer is None:
            found.append(S2P(name, elmore, math.nan, math.nan, math.nan, (NOT_MONOTONIC,)))
            continue
        times = ramp_crossings(transfer, ramp, LEVELS)
        lowest = float(np.min(transfer.ramp_response(np.linspace(0.0, 2 * ramp, SEARCH_POINTS), ramp)))
        if any(len(crossed) != 1 for crossed in times):
            found.append(S2P(name, elmore, math.nan, math.nan, lowest, (NOT_MONOTONIC,)))
            continue
        (low,), (middle,), (high,) = times
        found.append(S2P(name, elmore, middle - 0.5 * ramp, high - low, lowest))
    return found


# Sinks under the driver pin's waveform

# the pin's waveform is carried past its last point as an exponential approach to the rail, on this many points
# out to TAIL_CONSTANTS of its own time constant
TAIL_POINTS = 200


class SinkTimes(NamedTuple):
    """Times from the start of the input ramp at which a sink crosses each level, or the flags of a sink without."""

    node: str
    times: tuple
    flags: tuple = ()


def extended(times, levels):
    """The pin's waveform, rising from 0 to 1, carried past its last point as an exponential approach to 1 with the
    time constant of its last slope."""
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    if len(times) < 2 or not np.all(np.diff(times) > 0):
        raise WireError(f"a pin waveform of {len(times)} points is not two or more points in time order")
    slope = (levels[-1] - levels[-2]) / (times[-1] - times[-2])
    left = 1.0 - levels[-1]
    if not (slope > 0 and left > 0):
        raise WireError(f"the pin's waveform ends at {levels[-1]:.4f} of its swing and not rising towards the rail")
    constant = left / slope
    after = np.geomspace(constant / TAIL_POINTS, TAIL_CONSTANTS * constant, TAIL_POINTS)
    return np.concatenate([times, times[-1] + after]), np.concatenate([levels, 1.0 - left * np.exp(-after / constant)])


# each piece of the stepped pin waveform is cut into this many, on the parabola through its point and the two before
PIECE_PARTS = 4
# a sink's crossing is found on this many points of its piece, and on a straight line between the two about it
PIECE_POINTS = 33


def refined(times, levels, parts=PIECE_PARTS):
    """The waveform with parts - 1 points added inside each piece after the second, on the parabola through the
    piece's end and the two points before it, the curve on which the stepper finds its own crossings."""
    times, levels = np.asarray(times, dtype=float), np.asarray(levels, dtype=float)
    if len(times) < 3 or parts < 2:
        return times, levels
    t0, t1, t2 = times[:-2], times[1:-1], times[2:]
    v0, v1, v2 = levels[:-2], levels[1:-1], levels[2:]
    share = np.arange(1, parts) / parts
    inside = t1[:, None] + (t2 - t1)[:, None] * share[None, :]

    # Lagrange form of the parabola through the three points
    value = (v0[:, None] * (inside - t1[:, None]) * (inside - t2[:, None]) / ((t0 - t1) * (t0 - t2))[:, None]
             + v1[:, None] * (inside - t0[:, None]) * (inside - t2[:, None]) / ((t1 - t0) * (t1 - t2))[:, None]
             + v2[:, None] * (inside - t0[:, None]) * (inside - t1[:, None]) / ((t2 - t0) * (t2 - t1))[:, None])
    new_times = np.concatenate([times[:2], np.column_stack([inside, t2]).ravel()])
    new_levels = np.concatenate([levels[:2], np.column_stack([value, v2]).ravel()])
    return new_times, new_levels


def sink_times(times, volts, start, end, transfers_of, levels):
    """The SinkTimes of each sink ({name: Transfer or None}) under the pin's waveform (seconds, volts) as it moves
    from start to end volts, at levels given as shares of that swing; exact on every linear piece of the waveform,
    whose pieces are first cut on the stepper's parabolas (refined)."""
    times, levels_in = extended(*refined(times, (np.asarray(volts, dtype=float) - start) / (end - start)))
    poles = sorted({pole for transfer in transfers_of.values() if transfer for pole in transfer.poles})
    filtered = np.zeros((len(poles), len(times)))
    if poles:
        arrays = kernel.Arrays()
        library = kernel.library()
        library.exponential_filter(len(times), arrays.double(times), arrays.double(levels_in), len(poles),
                                   arrays.double(poles), arrays.double(filtered, out=True))
    index = {pole: at for at, pole in enumerate(poles)}
    slopes = np.diff(levels_in) / np.diff(times)
    level_array = np.asarray(levels, dtype=float)

    found = []
    for name, transfer in transfers_of.items():
        if transfer is None:
            found.append(SinkTimes(name, (), (NOT_MONOTONIC,)))
            continue
        rows = [index[pole] for pole in transfer.poles]
        shares = np.array(transfer.shares)
        response = levels_in + shares @ filtered[rows] if rows else levels_in

        pole_array = np.array(transfer.poles)

        def within(at, offsets):
            """The response at each offset (seconds) into the piece that starts at point at, exact on the piece."""
            decay = np.exp(np.outer(offsets, pole_array))
            return (levels_in[at] + slopes[at] * offsets
                    + (decay * filtered[rows, at] + slopes[at] * (decay - 1) / pole_array) @ shares)

        # count each level's crossings at once: sign changes between points, and points on the level
        apart = response[None, :] - level_array[:, None]
        changes = apart[:, :-1] * apart[:, 1:] < 0
        on = apart == 0
        counts = changes.sum(axis=1) + on.sum(axis=1)
        crossed, flags = [], ()
        for level, count, change, touch in zip(levels, counts, changes, on):
            if count != 1:
                flags = (NOT_MONOTONIC,) if count > 1 else (f"does not cross {level:g} of the swing",)
                break
            if touch.any():
                crossed.append(float(times[int(np.argmax(touch))]))
                continue
            # the piece on a grid of PIECE_POINTS, then a straight line between the two points about the level
            at = int(np.argmax(change))
            offsets = np.linspace(0.0, times[at + 1] - times[at], PIECE_POINTS)
            values = within(at, offsets) - level if rows else levels_in[at] + slopes[at] * offsets - level
            inside = int(np.flatnonzero(values[:-1] * values[1:] <= 0)[0])
            low, high = values[inside], values[inside + 1]
            share = low / (low - high) if high != low else 0.0
            crossed.append(float(times[at] + offsets[inside] + share * (offsets[inside + 1] - offsets[inside])))
        found.append(SinkTimes(name, tuple(crossed) if not flags else (), flags))
    return found
