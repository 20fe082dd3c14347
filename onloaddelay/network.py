"""Driver, net and receivers stepped together"""

import ctypes
import math
from dataclasses import dataclass, field
from functools import lru_cache

import numpy as np

from . import drive, kernel
from .errors import ProjectError

# Krylov blocks of the port-preserving reduction, each matching two more moments of every port's admittance
BLOCKS = 4
# columns whose norm falls below this share of the block's largest are dropped as dependent
DEFLATION = 1e-9
# a tree of this many nodes or fewer is stepped whole, which costs little and loses nothing
WHOLE_NODES = 64
NEWTON_LIMIT = 40
NEWTON_VOLTS = 1e-7
NEWTON_STRIDE = 0.3
STEP_LIMIT = 200000
# points of the pin's waveform kept for each edge
TRACE_LIMIT = 20000

# step control: local error per step as a share of the supply, first step and floor as shares of the ramp
TOLERANCE = 2e-4
FIRST_STEP = 0.02
LEAST_STEP = 1e-4
GROWTH = 2.0
SHRINK = 0.3
# BDF2's local error is 2/11 of the corrector's distance from a quadratic predictor on equal steps
ERROR_WEIGHT = 2 / 11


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


def branches(tree):
    """(child nodes, their parents, the conductance between each pair) of every resistor of a tree."""
    count = len(tree.nodes)
    return (np.arange(1, count), np.asarray(tree.parents[1:], dtype=np.intp),
            1.0 / np.asarray(tree.resistances[1:], dtype=float))


def matrices(tree, capacitances):
    """(G, C) of a tree over its nodes, node capacitances given."""
    count = len(tree.nodes)
    children, parents, values = branches(tree)
    conductance = np.zeros((count, count))
    np.add.at(conductance, (children, children), values)
    np.add.at(conductance, (parents, parents), values)
    conductance[children, parents] -= values
    conductance[parents, children] -= values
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
    ports = [0, *dict.fromkeys(sink_nodes)]
    if len(tree.nodes) <= max(WHOLE_NODES, len(ports) * (1 + blocks)):
        return full(tree, capacitances, sink_nodes)

    # keep the wire as its branches, because a dense matrix of a long line costs more than the whole reduction
    count = len(tree.nodes)
    children, parents, values = branches(tree)
    node_capacitance = np.asarray(capacitances, dtype=float)
    diagonal_all = np.zeros(count)
    np.add.at(diagonal_all, children, values)
    np.add.at(diagonal_all, parents, values)
    held = np.zeros(count, dtype=bool)
    held[ports] = True
    inner = np.flatnonzero(~held)

    # solve the inner nodes' conductance along the tree, each node after its parent
    position = np.full(count, -1)
    position[inner] = np.arange(len(inner))
    parent = position[np.asarray(tree.parents, dtype=np.intp)[inner]]
    link = 1.0 / np.asarray(tree.resistances, dtype=float)[inner]
    diagonal = diagonal_all[inner]

    # couple each inner node to the ports beside it
    column = np.full(count, -1)
    column[ports] = np.arange(len(ports))
    coupling = np.zeros((len(inner), len(ports)))
    for near, far in ((children, parents), (parents, children)):
        touching = ~held[near] & held[far]
        np.add.at(coupling, (position[near[touching]], column[far[touching]]), -values[touching])

    def solve(right):
        arrays = kernel.Arrays()
        found = np.array(right, dtype=np.float64, order="C")
        status = _kernel().tree_solve(len(inner), arrays.integer(parent), arrays.double(diagonal), arrays.double(link),
                                      arrays.double(found, out=True), found.shape[1])
        if status == kernel.SINGULAR:
            raise NetworkError(f"{tree.name}: the wire's conductance with the ports held is not positive definite")
        if status != kernel.DONE:
            raise NetworkError(f"{tree.name}: the tree solve stopped with status {status}")
        return found

    # block Krylov vectors over the inner nodes
    block = solve(-coupling)
    columns = []
    for _ in range(blocks):
        block = _orthonormal(block, columns)
        if block.shape[1] == 0:
            break
        columns.append(block)
        block = solve(-(node_capacitance[inner, None] * block))
    basis_inner = np.hstack(columns) if columns else np.zeros((len(inner), 0))

    # ports as node voltages, then the inner vectors
    basis = np.zeros((count, len(ports) + basis_inner.shape[1]))
    for at, node in enumerate(ports):
        basis[node, at] = 1.0
    basis[inner, len(ports):] = basis_inner
    sinks = tuple(ports.index(node) for node in sink_nodes)

    # project the branches and the node capacitances
    across = basis[children] - basis[parents]
    conductance = across.T @ (values[:, None] * across)
    capacitance = basis.T @ (node_capacitance[:, None] * basis)

    # express every node at one volt in the basis, which holds it exactly
    uniform, _, _, _ = np.linalg.lstsq(basis, np.ones(count), rcond=None)
    return Network(conductance, capacitance, sinks, uniform, reduced=True)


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
    # the input's 50% time from the start of its ramp
    input_mid: float = 0.0
    # the pin's waveform, seconds from the start of the input ramp and volts, up to its last crossing
    pin_times: np.ndarray = field(default=None, compare=False, repr=False)
    pin_volts: np.ndarray = field(default=None, compare=False, repr=False)


def integrate(model, network, receivers, slew, input_edge, header, tolerance=None, limit=STEP_LIMIT):
    """The Crossings of one input edge; see integrate_edges."""
    return integrate_edges(model, network, [receivers], slew, [input_edge], header, tolerance, limit)[0]


def integrate_edges(model, network, receivers, slew, input_edges, header, tolerance=None, limit=STEP_LIMIT):
    """The Crossings of each input edge, every edge stepped in the same pass: the driver's stages into the network,
    each sink with its receiver (receivers holds one list of sink receivers for each edge). An edge is done once the
    pin and every sink have crossed their last slew threshold.

    Second-order backward differences on a variable step, one backward Euler step to start, and Newton at every
    step, in the compiled stepper. The step follows a local error estimate, the corrector's distance from a
    quadratic predictor, held below tolerance volts (TOLERANCE of the supply where not given) on every edge not yet
    done, and lands on the end of the input ramp.
    """
    input_edges = list(input_edges)
    if not input_edges:
        raise NetworkError("no input edge to step")
    for edge in input_edges:
        if edge not in drive.EDGES:
            raise NetworkError(f"input edge {edge!r} is neither rise nor fall")
    if len(receivers) != len(input_edges):
        raise NetworkError(f"{len(receivers)} receiver lists for {len(input_edges)} edges")
    for found in receivers:
        if len(found) != len(network.sinks):
            raise NetworkError(f"{len(found)} receivers for {len(network.sinks)} sinks")
        if [type(receiver) for receiver in found] != [type(receiver) for receiver in receivers[0]]:
            raise NetworkError("the edges of one pass take different kinds of receiver")
        if [receiver.model for receiver in found if isinstance(receiver, StageReceiver)] != \
                [receiver.model for receiver in receivers[0] if isinstance(receiver, StageReceiver)]:
            raise NetworkError("the edges of one pass take different receiver stages")
    vdd, ramp = model.vdd, drive.ramp_time(slew, header)
    tolerance = TOLERANCE * vdd if tolerance is None else tolerance
    if not (math.isfinite(tolerance) and tolerance > 0):
        raise NetworkError(f"error tolerance {tolerance!r} is not a positive number")
    count = len(input_edges)
    start_level = np.array([0.0 if edge == "rise" else vdd for edge in input_edges])
    end_level = vdd - start_level

    # number the unknowns: driver stages before the pin, the network, then each receiver's stages
    drivers = len(model.stages) - 1
    offset = drivers
    size = drivers + network.size
    instances = [(stage, -1 if k == 0 else k - 1, k) for k, stage in enumerate(model.stages)]
    chains, charged = [], []
    for at, (sink, receiver) in enumerate(zip(network.sinks, receivers[0])):
        if isinstance(receiver, StageReceiver):
            nodes = list(range(size, size + len(receiver.model.stages)))
            instances += [(stage, node_in, node_out)
                          for stage, node_in, node_out in zip(receiver.model.stages, [offset + sink, *nodes], nodes)]
            chains.append((receiver, nodes))
            size += len(receiver.model.stages)
        else:
            charged.append((at, offset + sink))

    # linear part: the network and each receiver's output load
    capacitance = np.zeros((size, size))
    conductance = np.zeros((size, size))
    block = slice(offset, offset + network.size)
    capacitance[block, block] = network.capacitance
    conductance[block, block] = network.conductance
    for receiver, nodes in chains:
        capacitance[nodes[-1], nodes[-1]] += receiver.load

    # start every edge from its static state
    state = np.zeros((count, size))
    edges, levels = [], np.zeros((count, 3))
    for e in range(count):
        driven = model.settle(start_level[e])
        final = model.settle(end_level[e])[-1]
        state[e, :drivers] = driven[:-1]
        state[e, block] = driven[-1] * network.uniform
        for receiver, nodes in chains:
            state[e, nodes] = receiver.model.settle(driven[-1])
        edge = "rise" if final > driven[-1] else "fall"
        marks = header.thresholds(edge)
        lower, upper = (marks.slew_lower, marks.slew_upper) if edge == "rise" else (marks.slew_upper, marks.slew_lower)
        edges.append(edge)
        levels[e] = np.array([marks.output, lower, upper]) * vdd
    input_mid = [(header.thresholds(edge).input if edge == "rise" else 1 - header.thresholds(edge).input) * ramp
                 for edge in input_edges]
    watched = [offset, *(offset + sink for sink in network.sinks)]

    # each edge's curve of every charge receiver
    volts, values, offsets, lengths = [], [], [], []
    for found, edge in zip(receivers, edges):
        for at, _ in charged:
            curve = (np.asarray(found[at].curves[edge][0], dtype=float), np.asarray(found[at].curves[edge][1], dtype=float))
            if len(curve[0]) < 2 or len(curve[0]) != len(curve[1]) or not np.all(np.diff(curve[0]) > 0):
                raise NetworkError(f"a charge curve of {len(curve[0])} points is not two or more points of rising voltage")
            offsets.append(sum(map(len, volts)))
            lengths.append(len(curve[0]))
            volts.append(curve[0])
            values.append(curve[1])

    # step in the compiled stepper
    arrays = kernel.Arrays()
    stages = [stage for stage, _, _ in instances]
    found = _Pass(
        count=count, size=size, stages=len(instances), driver_stages=len(model.stages),
        capacitance=arrays.double(capacitance), conductance=arrays.double(conductance),
        inputs=arrays.integer([node for _, node, _ in instances]), outputs=arrays.integer([node for _, _, node in instances]),
        current=_tables(arrays, [stage.current for stage in stages]),
        capacitances=_tables(arrays, [stage.capacitance for stage in stages]),
        charges=len(charged), charge_nodes=arrays.integer([node for _, node in charged]),
        curve_offsets=arrays.integer(offsets), curve_lengths=arrays.integer(lengths),
        curve_volts=arrays.double(np.concatenate(volts) if volts else []),
        curve_values=arrays.double(np.concatenate(values) if values else []),
        start_level=arrays.double(start_level), end_level=arrays.double(end_level), state=arrays.double(state),
        ramp=ramp, watched_count=len(watched), watched=arrays.integer(watched), levels=arrays.double(levels),
        sign=arrays.double([1.0 if edge == "rise" else -1.0 for edge in edges]),
        tolerance=tolerance, vdd=vdd, first_step=FIRST_STEP, least_step=LEAST_STEP, growth=GROWTH, shrink=SHRINK,
        error_weight=ERROR_WEIGHT, newton_volts=NEWTON_VOLTS, newton_stride=NEWTON_STRIDE, newton_limit=NEWTON_LIMIT,
        step_limit=limit)
    crossed = np.full((count, len(watched), 3), np.nan)
    steps, outside, failed = np.zeros(count, dtype=np.int32), np.zeros(count, dtype=np.int32), np.zeros(1)
    found.crossed, found.failed_time = arrays.double(crossed, out=True), arrays.double(failed, out=True)
    found.steps, found.outside = arrays.integer(steps, out=True), arrays.integer(outside, out=True)
    trace, kept = np.zeros((count, TRACE_LIMIT, 2)), np.zeros(count, dtype=np.int32)
    found.trace_limit, found.trace = TRACE_LIMIT, arrays.double(trace, out=True)
    found.trace_count = arrays.integer(kept, out=True)
    status = _kernel().integrate(ctypes.byref(found))
    if status == kernel.NEWTON_FAILED:
        raise NetworkError(f"{model.cell}: Newton did not converge in {NEWTON_LIMIT} iterations at {failed[0] * 1e12:.4g} ps")
    if status == kernel.SINGULAR:
        raise NetworkError(f"{model.cell}: the Newton matrix is singular at {failed[0] * 1e12:.4g} ps")
    if status == kernel.STEP_LIMIT:
        late = edges[int(np.argmax(np.isnan(crossed).reshape(count, -1).any(axis=1)))]
        raise NetworkError(f"{model.cell}: the pin or a sink did not cross its {late} thresholds in {limit} steps")
    if status != kernel.DONE:
        raise NetworkError(f"{model.cell}: the stepper stopped with status {status}")
    if np.any(kept >= TRACE_LIMIT):
        raise NetworkError(f"{model.cell}: the pin's waveform takes more than {TRACE_LIMIT} points")
    return [Crossings(float(times[0, 0] - mid), float(times[0, 2] - times[0, 1]), edge, int(taken),
                      tuple(map(float, times[1:, 0] - mid)), tuple(map(float, times[1:, 2] - times[1:, 1])), bool(off),
                      float(mid), wave[:length, 0].copy(), wave[:length, 1].copy())
            for times, mid, edge, taken, off, wave, length in zip(crossed, input_mid, edges, steps, outside, trace, kept)]


# Compiled stepper

_DOUBLE, _INTEGER = kernel.DOUBLE, kernel.INTEGER


class _Tables(ctypes.Structure):
    _fields_ = [("array", _DOUBLE), ("width", ctypes.c_int), ("base", _INTEGER), ("start_in", _DOUBLE),
                ("scale_in", _DOUBLE), ("start_out", _DOUBLE), ("scale_out", _DOUBLE), ("cells_in", _INTEGER),
                ("cells_out", _INTEGER), ("hold", ctypes.c_int)]


class _Pass(ctypes.Structure):
    _fields_ = [("count", ctypes.c_int), ("size", ctypes.c_int), ("stages", ctypes.c_int), ("driver_stages", ctypes.c_int),
                ("capacitance", _DOUBLE), ("conductance", _DOUBLE), ("inputs", _INTEGER), ("outputs", _INTEGER),
                ("current", _Tables), ("capacitances", _Tables),
                ("charges", ctypes.c_int), ("charge_nodes", _INTEGER), ("curve_offsets", _INTEGER),
                ("curve_lengths", _INTEGER), ("curve_volts", _DOUBLE), ("curve_values", _DOUBLE),
                ("start_level", _DOUBLE), ("end_level", _DOUBLE), ("state", _DOUBLE), ("ramp", ctypes.c_double),
                ("watched_count", ctypes.c_int), ("watched", _INTEGER), ("levels", _DOUBLE), ("sign", _DOUBLE),
                ("tolerance", ctypes.c_double), ("vdd", ctypes.c_double), ("first_step", ctypes.c_double),
                ("least_step", ctypes.c_double), ("growth", ctypes.c_double), ("shrink", ctypes.c_double),
                ("error_weight", ctypes.c_double), ("newton_volts", ctypes.c_double),
                ("newton_stride", ctypes.c_double), ("newton_limit", ctypes.c_int), ("step_limit", ctypes.c_int),
                ("crossed", _DOUBLE), ("failed_time", _DOUBLE), ("steps", _INTEGER), ("outside", _INTEGER),
                ("trace_limit", ctypes.c_int), ("trace", _DOUBLE), ("trace_count", _INTEGER)]


def _tables(arrays, tables):
    """The _Tables of each stage's drive.Bilinear, the tables that stages share stored once."""
    packed = _packed(tuple(tables))
    arrays.kept.append(packed)
    return _Tables(*(value.ctypes.data_as(_INTEGER if value.dtype == np.int32 else _DOUBLE) if isinstance(value, np.ndarray)
                     else value for value in packed))


@lru_cache(maxsize=64)
def _packed(tables):
    """The fields of _Tables as arrays, kept while the tables are, because packing them costs more than a short pass."""
    unique = list({id(table): table for table in tables}.values())
    base, at = {}, 0
    for table in unique:
        base[id(table)] = at
        at += len(table.array)
    doubles = [np.ascontiguousarray([getattr(table, name) for table in tables], dtype=np.float64)
               for name in ("start_in", "scale_in", "start_out", "scale_out")]
    integers = [np.ascontiguousarray(values, dtype=np.int32) for values in
                ([base[id(table)] for table in tables], [table.cells_in for table in tables],
                 [table.cells_out for table in tables])]
    return (np.ascontiguousarray(np.concatenate([table.array for table in unique]), dtype=np.float64),
            unique[0].array.shape[1], integers[0], *doubles, integers[1], integers[2], int(unique[0].hold))


def _kernel():
    try:
        return kernel.library()
    except kernel.KernelError as error:
        raise NetworkError(str(error)) from None


def _crossing(times, values, level):
    """The time at which the curve through the points (two or three) crosses level within its last interval."""
    arrays = kernel.Arrays()
    return _kernel().crossing(arrays.double(times), arrays.double(values), len(times), level)


def _charge(volts, values, level):
    """Charge at level, linear between the curve's points and along its end segments past them."""
    arrays = kernel.Arrays()
    return _kernel().charge(arrays.double(volts), arrays.double(values), len(volts), level, None)


def _slope(volts, values, level):
    arrays = kernel.Arrays()
    slope = np.zeros(1)
    _kernel().charge(arrays.double(volts), arrays.double(values), len(volts), level, arrays.double(slope, out=True))
    return float(slope[0])
