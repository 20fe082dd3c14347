"""Driver, net and receivers stepped together"""

import math
from dataclasses import dataclass

import numpy as np
from scipy import sparse
from scipy.sparse.linalg import spsolve

from . import drive
from .errors import ProjectError

# Krylov blocks of the port-preserving reduction, each matching two more moments of every port's admittance
BLOCKS = 4
# columns whose norm falls below this share of the block's largest are dropped as dependent
DEFLATION = 1e-9
# a tree of this many nodes or fewer is stepped whole, which costs little and loses nothing
WHOLE_NODES = 64
# beyond this many unknowns the Newton matrix is kept sparse
DENSE_LIMIT = 96
NEWTON_LIMIT = 40
NEWTON_VOLTS = 1e-7
NEWTON_STRIDE = 0.3
STEP_LIMIT = 200000

# step control: local error per step as a share of the supply, first step and floor as shares of the ramp
TOLERANCE = 2e-4
FIRST_STEP = 0.02
LEAST_STEP = 1e-4
GROWTH = 2.0
SHRINK = 0.3
# BDF2's local error is 2/11 of the corrector's distance from a quadratic predictor on equal steps
ERROR_WEIGHT = 2 / 11
CROSSING_BISECTIONS = 40


class NetworkError(ProjectError):
    pass


# Linear load

@dataclass(frozen=True)
class Network:
    """The wire as conductance and capacitance matrices over coordinates, with the driver pin at coordinate 0 and
    each sink at the coordinate of sinks. A reduced network keeps the pin and sinks as node voltages."""

    conductance: np.ndarray
    capacitance: np.ndarray
    sinks: tuple
    uniform: np.ndarray
    reduced: bool = False

    @property
    def size(self):
        return len(self.conductance)


def matrices(tree, capacitances):
    """(G, C) of a tree over its nodes, node capacitances given."""
    count = len(tree.nodes)
    conductance = np.zeros((count, count))
    for node, (parent, resistance) in enumerate(zip(tree.parents, tree.resistances)):
        if node == 0:
            continue
        value = 1.0 / resistance
        conductance[node, node] += value
        conductance[parent, parent] += value
        conductance[node, parent] -= value
        conductance[parent, node] -= value
    return conductance, np.diag(np.asarray(capacitances, dtype=float))


def full(tree, capacitances, sink_nodes):
    """The whole tree as the network."""
    conductance, capacitance = matrices(tree, capacitances)
    return Network(conductance, capacitance, tuple(sink_nodes), np.ones(len(tree.nodes)))


def reduced(tree, capacitances, sink_nodes, blocks=BLOCKS):
    """A congruence projection that keeps the pin and sink voltages and matches block moments of every port.

    The basis holds a unit vector of each port and, over the other nodes, the response to each port's voltage
    with the other ports held at zero, then blocks of its moments, orthonormalised.
    """
    conductance, capacitance = matrices(tree, capacitances)
    ports = [0, *dict.fromkeys(sink_nodes)]
    inner = [node for node in range(len(tree.nodes)) if node not in ports]
    if len(tree.nodes) <= max(WHOLE_NODES, len(ports) * (1 + blocks)):
        return full(tree, capacitances, sink_nodes)
    g_inner = conductance[np.ix_(inner, inner)]
    c_inner = capacitance[np.ix_(inner, inner)]
    try:
        factor = np.linalg.cholesky(g_inner)
    except np.linalg.LinAlgError:
        raise NetworkError(f"{tree.name}: the wire's conductance with the ports held is not positive definite") from None

    def solve(right):
        return np.linalg.solve(factor.T, np.linalg.solve(factor, right))

    # block Krylov vectors over the inner nodes
    block = solve(-conductance[np.ix_(inner, ports)])
    columns = []
    for _ in range(blocks):
        block = _orthonormal(block, columns)
        if block.shape[1] == 0:
            break
        columns.append(block)
        block = solve(-(c_inner @ block))
    basis_inner = np.hstack(columns) if columns else np.zeros((len(inner), 0))

    # ports as node voltages, then the inner vectors
    basis = np.zeros((len(tree.nodes), len(ports) + basis_inner.shape[1]))
    for at, node in enumerate(ports):
        basis[node, at] = 1.0
    basis[inner, len(ports):] = basis_inner
    sinks = tuple(ports.index(node) for node in sink_nodes)

    # express every node at one volt in the basis, which holds it exactly
    uniform, _, _, _ = np.linalg.lstsq(basis, np.ones(len(tree.nodes)), rcond=None)
    return Network(basis.T @ conductance @ basis, basis.T @ capacitance @ basis, sinks, uniform, reduced=True)


def _orthonormal(block, earlier):
    """The block's columns made orthonormal to the earlier blocks and to each other, dependent ones dropped."""
    scale = max(float(np.max(np.linalg.norm(block, axis=0))), 1e-300) if block.shape[1] else 1.0
    for found in earlier:
        block = block - found @ (found.T @ block)
        block = block - found @ (found.T @ block)
    if block.shape[1] == 0:
        return block
    q, r = np.linalg.qr(block)
    keep = np.abs(np.diag(r)) > DEFLATION * scale
    return q[:, keep]


# Receivers

@dataclass(frozen=True)
class StageReceiver:
    """A receiver as its own stages from the sink, its output carrying load farads."""

    model: drive.Model
    load: float


@dataclass(frozen=True)
class ChargeReceiver:
    """A receiver as charge against its input voltage: curves {input edge: (volts, charges)}, the edge's own curve
    followed over the whole pass and extended along its end segments."""

    curves: dict


# Pass

@dataclass(frozen=True)
class Crossings:
    """The pin's delay and slew, each sink's delay and slew from the input's mid point (seconds)."""

    delay: float
    slew: float
    edge: str
    steps: int
    sink_delays: tuple
    sink_slews: tuple
    extrapolated: bool = False


def integrate(model, network, receivers, slew, input_edge, header, tolerance=None, limit=STEP_LIMIT):
    """One pass: the driver's stages into the network, each sink with its receiver. The pass ends once the pin and
    every sink have crossed their last slew threshold.

    Second-order backward differences on a variable step, one backward Euler step to start, and Newton at every
    step. The step follows a local error estimate, the corrector's distance from a quadratic predictor, held
    below tolerance volts (TOLERANCE of the supply where not given), and lands on the end of the input ramp.
    """
    if input_edge not in drive.EDGES:
        raise NetworkError(f"input edge {input_edge!r} is neither rise nor fall")
    if len(receivers) != len(network.sinks):
        raise NetworkError(f"{len(receivers)} receivers for {len(network.sinks)} sinks")
    vdd, ramp = model.vdd, drive.ramp_time(slew, header)
    tolerance = TOLERANCE * vdd if tolerance is None else tolerance
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise NetworkError(f"error tolerance {tolerance!r} is not a positive number")
    start_level, end_level = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)

    # number the unknowns: driver stages before the pin, the network, then each receiver's stages
    drivers = len(model.stages) - 1
    offset = drivers
    size = drivers + network.size
    chains = []
    for sink, receiver in zip(network.sinks, receivers):
        if isinstance(receiver, StageReceiver):
            chains.append((offset + sink, receiver, list(range(size, size + len(receiver.model.stages)))))
            size += len(receiver.model.stages)
    charges = [(offset + sink, receiver) for sink, receiver in zip(network.sinks, receivers)
               if isinstance(receiver, ChargeReceiver)]

    # linear part: the network and each receiver's output load
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    block = slice(offset, offset + network.size)
    capacitance[block, block] = network.capacitance
    conductance[block, block] = network.conductance
    for _, receiver, nodes in chains:
        capacitance[nodes[-1], nodes[-1]] += receiver.load
    dense = size <= DENSE_LIMIT
    if not dense:
        capacitance, conductance = sparse.csr_matrix(capacitance), sparse.csr_matrix(conductance)

    # start from the static state
    state = np.zeros(size)
    driven = model.settle(start_level)
    final = model.settle(end_level)[-1]
    state[:drivers] = driven[:-1]
    state[block] = driven[-1] * network.uniform
    for sink, receiver, nodes in chains:
        state[nodes] = receiver.model.settle(driven[-1])
    pin = offset
    edge = "rise" if final > driven[-1] else "fall"
    sign = 1.0 if edge == "rise" else -1.0
    marks = header.thresholds(edge)
    lower, upper = (marks.slew_lower, marks.slew_upper) if edge == "rise" else (marks.slew_upper, marks.slew_lower)
    levels = np.array([marks.output, lower, upper]) * vdd
    input_fraction = header.thresholds(input_edge).input
    input_mid = (input_fraction if input_edge == "rise" else 1 - input_fraction) * ramp
    watched = [pin, *(offset + sink for sink in network.sinks)]
    curves = [(node, np.asarray(receiver.curves[edge][0]), np.asarray(receiver.curves[edge][1])) for node, receiver in charges]

    def source(time):
        fraction = min(max(time / ramp, 0.0), 1.0)
        return start_level + (end_level - start_level) * fraction

    # keep the last three accepted points for the predictor and the crossings
    times, states, sources = [0.0], [state.copy()], [source(0.0)]
    step = ramp * FIRST_STEP
    crossed = np.full((len(watched), 3), np.nan)
    outside = False
    steps = 0
    while steps < limit:
        time_old = times[-1]
        if time_old < ramp < time_old + step * (1 + 1e-9):
            step = ramp - time_old
        time = time_old + step
        now = source(time)
        old = states[-1]

        # take backward Euler first, then variable-step second-order differences
        if len(times) == 1:
            coefficients = (1.0 / step, -1.0 / step, 0.0)
        else:
            ratio = step / (time_old - times[-2])
            coefficients = ((1 + 2 * ratio) / ((1 + ratio) * step), -(1 + ratio) / step,
                            ratio * ratio / ((1 + ratio) * step))
        gain, back, back2 = coefficients
        older = states[-2] if len(times) > 1 else old
        history = back * old + back2 * older
        source_slope = gain * now + back * sources[-1] + back2 * (sources[-2] if len(times) > 1 else sources[-1])
        base = gain * capacitance + conductance
        charge_history = [back * _charge(volts, values, old[node]) + back2 * _charge(volts, values, older[node])
                          for node, volts, values in curves]

        # predict from the last three points
        if len(times) >= 3:
            predicted = _extrapolate(times[-3:], states[-3:], time)
        elif len(times) == 2:
            predicted = old + (old - states[-2]) * (step / (time_old - times[-2]))
        else:
            predicted = old.copy()
        x = predicted.copy()

        for _ in range(NEWTON_LIMIT):
            slopes = gain * x + history
            residual = capacitance @ slopes + conductance @ x
            jacobian = base.copy() if dense else _Entries()

            # add the driver's stages, the last driving the pin
            for k, stage in enumerate(model.stages):
                node_in = None if k == 0 else k - 1
                level_in, slope_in = (now, source_slope) if k == 0 else (x[node_in], slopes[node_in])
                _stage(stage, node_in, k, level_in, slope_in, x, slopes, gain, residual, jacobian)

            # add each receiver's stages from its sink
            for sink, receiver, nodes in chains:
                node_in = sink
                for stage, node_out in zip(receiver.model.stages, nodes):
                    _stage(stage, node_in, node_out, x[node_in], slopes[node_in], x, slopes, gain, residual, jacobian)
                    node_in = node_out

            # add each charge receiver
            for (node, volts, values), past in zip(curves, charge_history):
                residual[node] += gain * _charge(volts, values, x[node]) + past
                jacobian[node, node] += gain * _slope(volts, values, x[node])

            change = np.linalg.solve(jacobian, residual) if dense else spsolve(jacobian.added(base), residual)
            largest = float(np.max(np.abs(change)))
            if largest > NEWTON_STRIDE * vdd:
                change *= NEWTON_STRIDE * vdd / largest
            x -= change
            if largest < NEWTON_VOLTS:
                break
        else:
            raise NetworkError(f"{model.cell}: Newton did not converge in {NEWTON_LIMIT} iterations at {time * 1e12:.4g} ps")
        steps += 1

        # judge the step by the local error estimate, and shrink and retry a step that failed it
        error = ERROR_WEIGHT * float(np.max(np.abs(x - predicted))) if len(times) >= 3 else 0.0
        if error > tolerance and step > ramp * LEAST_STEP:
            step *= max(SHRINK, 0.9 * (tolerance / error) ** (1 / 3))
            continue
        grow = GROWTH if error == 0 else min(GROWTH, max(SHRINK, 0.9 * (tolerance / error) ** (1 / 3)))

        if not outside:
            levels_in = [now, *(x[k] for k in range(drivers))]
            outputs = [*(x[k] for k in range(drivers)), x[pin]]
            outside = any(not stage.current.holds(a, b) for stage, a, b in zip(model.stages, levels_in, outputs))

        # find each watched node's crossings on the quadratic through the last three points
        recent = [*times[-2:], time]
        for row, node in enumerate(watched):
            before, after = old[node], x[node]
            values = [*(state[node] for state in states[-2:]), after]
            for at, level in enumerate(levels):
                if math.isnan(crossed[row, at]) and sign * (before - level) < 0 <= sign * (after - level):
                    crossed[row, at] = _crossing(recent, values, level)
        times.append(time)
        states.append(x)
        sources.append(now)
        del times[:-3], states[:-3], sources[:-3]
        if not np.isnan(crossed).any():
            delays = tuple(crossed[1:, 0] - input_mid)
            slews = tuple(crossed[1:, 2] - crossed[1:, 1])
            return Crossings(crossed[0, 0] - input_mid, crossed[0, 2] - crossed[0, 1], edge, steps, delays, slews, outside)
        step *= grow
    raise NetworkError(f"{model.cell}: the pin or a sink did not cross its {edge} thresholds in {limit} steps")


def _extrapolate(times, states, time):
    """The quadratic through three points, at time."""
    (t0, t1, t2), (x0, x1, x2) = times, states
    return (x0 * ((time - t1) * (time - t2)) / ((t0 - t1) * (t0 - t2)) + x1 * ((time - t0) * (time - t2)) / ((t1 - t0) * (t1 - t2))
            + x2 * ((time - t0) * (time - t1)) / ((t2 - t0) * (t2 - t1)))


def _crossing(times, values, level):
    """The time at which the curve through the points (two or three) crosses level within its last interval."""
    t_before, t_after = times[-2], times[-1]
    v_before, v_after = values[-2], values[-1]
    linear = t_before + (t_after - t_before) * (level - v_before) / (v_after - v_before)
    if len(times) < 3:
        return linear

    # refine on the quadratic by bisection, which stays inside the interval
    low, high = t_before, t_after
    falling = v_after < v_before
    for _ in range(CROSSING_BISECTIONS):
        middle = 0.5 * (low + high)
        value = float(_extrapolate(times, values, middle))
        if (value < level) != falling:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


class _Entries(dict):
    """Additions to a sparse Newton matrix, taken as jacobian[row, column] += value."""

    def __getitem__(self, key):
        return self.get(key, 0.0)

    def added(self, base):
        if not self:
            return sparse.csc_matrix(base)
        rows, columns = zip(*self)
        extra = sparse.csr_matrix((list(self.values()), (rows, columns)), shape=base.shape)
        return sparse.csc_matrix(base + extra)


def _stage(stage, node_in, node_out, level_in, slope_in, x, slopes, gain, residual, jacobian):
    """Add one stage's terminal currents and their derivatives; node_in None for the ideal source."""
    (current, current_in, current_out, ii, ii_in, ii_out, io, io_in, io_out,
     oi, oi_in, oi_out, oo, oo_in, oo_out) = stage.terms(level_in, x[node_out])
    slope_out = slopes[node_out]
    residual[node_out] += -current + oi * slope_in + oo * slope_out
    jacobian[node_out, node_out] += -current_out + oi_out * slope_in + oo_out * slope_out + oo * gain
    if node_in is not None:
        jacobian[node_out, node_in] += -current_in + oi_in * slope_in + oo_in * slope_out + oi * gain
        residual[node_in] += ii * slope_in + io * slope_out
        jacobian[node_in, node_in] += ii_in * slope_in + io_in * slope_out + ii * gain
        jacobian[node_in, node_out] += ii_out * slope_in + io_out * slope_out + io * gain


def _charge(volts, values, level):
    """Charge at level, linear between the curve's points and along its end segments past them."""
    at = min(max(int(np.searchsorted(volts, level)) - 1, 0), len(volts) - 2)
    fraction = (level - volts[at]) / (volts[at + 1] - volts[at])
    return values[at] + fraction * (values[at + 1] - values[at])


def _slope(volts, values, level):
    at = min(max(int(np.searchsorted(volts, level)) - 1, 0), len(volts) - 2)
    return (values[at + 1] - values[at]) / (volts[at + 1] - volts[at])
