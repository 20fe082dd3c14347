"""Admittance and transfer moments"""

import operator
import sys
from dataclasses import dataclass

import numpy as np

from . import kernel
from .errors import ProjectError

# A net whose resistive time constant |y2| / y1 is below the rounding of one
# picosecond is timed as a plain capacitor, because no time the calculator
# reports can resolve it and the scaled units would divide by it.
LUMPED_TIME = sys.float_info.epsilon * 1e-12

# A pin capacitor below this share of y1 is taken as exactly zero, because a net whose first resistor
# starts at a bare driver pin (no wire capacitance there) fits a C1 of rounding noise, of either sign.
ZERO_SHARE = 1e-9


class MomentError(ProjectError, ValueError):
    pass


@dataclass(frozen=True)
class Admittance:
    """Moments y1..yN of Y(s) = y1 s + y2 s^2 + ... in SI units (moments[0] = y1, farads times seconds^(k-1)).

    A lumped net (see is_lumped) carries its y1 and zeros for every higher moment.
    """

    moments: np.ndarray
    lumped: bool


@dataclass(frozen=True)
class Pi:
    """The pi load: c1 at the driver pin, r, then c2 (farads and ohms); a lumped net has c2 = r = 0."""

    c1: float
    c2: float
    r: float
    lumped: bool


def is_lumped(y1, y2):
    """Whether the net's resistance is zero within rounding: |y2| <= LUMPED_TIME * y1, or no capacitance at all."""
    return y1 <= 0.0 or abs(y2) <= LUMPED_TIME * y1


def check_tree(parents, resistances, capacitances):
    """The three sequences of a tree as arrays (parents as ints), or a MomentError naming what is wrong."""
    count = len(parents)
    if count == 0:
        raise MomentError("the tree has no node")
    if len(resistances) != count or len(capacitances) != count:
        raise MomentError(f"parents, resistances and capacitances differ in length ({count}, {len(resistances)}, {len(capacitances)})")

    # read the parents
    tree = []
    for node, parent in enumerate(parents):
        try:
            index = operator.index(parent)
        except TypeError:
            if isinstance(parent, float) and parent.is_integer():
                index = int(parent)
            else:
                raise MomentError(f"parent of node {node} is {parent!r}, not a node index") from None
        tree.append(index)
    if tree[0] != -1:
        raise MomentError(f"node 0 must be the root (parent -1), its parent is {tree[0]}")
    for node, parent in enumerate(tree[1:], start=1):
        if parent == -1:
            raise MomentError(f"node {node} is a second root; the root must be node 0 and the only one")
        if not 0 <= parent < count:
            raise MomentError(f"parent of node {node} is {parent}, out of range 0..{count - 1}")
        if parent >= node:
            raise MomentError(f"parent {parent} of node {node} comes after it; every parent must precede its children")

    # check the element values
    values = {}
    for name, sequence in (("resistances", resistances), ("capacitances", capacitances)):
        try:
            array = np.asarray(sequence, dtype=float)
        except (TypeError, ValueError):
            raise MomentError(f"{name} are not numbers") from None
        if array.ndim != 1:
            raise MomentError(f"{name} must be a flat sequence")
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise MomentError(f"{name}[{bad[0]}] is {array[bad[0]]}, not finite")
        bad = np.flatnonzero(array < 0)
        if bad.size:
            raise MomentError(f"{name}[{bad[0]}] is {array[bad[0]]:g}, negative")
        values[name] = array
    if values["resistances"][0] != 0:
        raise MomentError(f"resistances[0] is {values['resistances'][0]:g}; the root has no resistor in front of it")
    return np.array(tree, dtype=int), values["resistances"], values["capacitances"]


def downstream(parents, capacitances):
    """The capacitance of each node's subtree, itself included."""
    total = np.array(capacitances, dtype=float)
    for node in range(len(parents) - 1, 0, -1):
        total[parents[node]] += total[node]
    return total


def admittance(parents, resistances, capacitances, order=7):
    """Moments y1..y_order of the driving-point admittance at the root, by the leaf-to-root recursion.

    The recursion runs with capacitance in units of y1 and time in units of |y2| / y1, and the result is
    returned in SI units. A lumped net (is_lumped on its y1 and y2) is returned as y1 with zeros and lumped set.
    """
    order = _order(order, 1)
    parents, resistances, capacitances = check_tree(parents, resistances, capacitances)

    # find y1 and y2 in SI units
    total = downstream(parents, capacitances)
    y1 = total[0]
    y2 = -float(np.sum(resistances * total ** 2))
    moments = np.zeros(order)
    moments[0] = y1
    if is_lumped(y1, y2):
        return Admittance(moments, True)
    if order == 1:
        return Admittance(moments, False)

    # scale to y1 and |y2| / y1
    time = -y2 / y1
    scaled_r = resistances * (y1 / time)
    scaled_c = capacitances / y1

    # reduce leaves to root in the compiled kernel
    subtree = np.zeros((len(parents), order))
    subtree[:, 0] = scaled_c
    arrays = kernel.Arrays()
    try:
        status = kernel.library().tree_moments(len(parents), arrays.integer(parents), arrays.double(scaled_r), order,
                                               arrays.double(subtree, out=True))
    except kernel.KernelError as error:
        raise MomentError(str(error)) from None
    if status != kernel.DONE:
        raise MomentError(f"the moment recursion stopped with status {status}")

    # return to SI units
    return Admittance(subtree[0] * y1 * time ** np.arange(order), False)


def pi_model(y):
    """The pi of y1..y3: C2 = y2^2 / y3, C1 = y1 - C2, R = -y3^2 / y2^3; a lumped net gives C1 = y1 alone."""
    moments = moment_array(y, 2)
    y1, y2 = moments[0], moments[1]
    if y1 < 0:
        raise MomentError(f"y1 is {y1:g} F, negative: the net has negative capacitance")
    if is_lumped(y1, y2):
        return Pi(float(y1), 0.0, 0.0, True)
    if len(moments) < 3:
        raise MomentError("the pi model of a net with resistance needs y1, y2 and y3")

    # fit in scaled units
    time = abs(y2) / y1
    scaled_2, scaled_3 = y2 / (y1 * time), moments[2] / (y1 * time ** 2)
    if scaled_2 > 0:
        raise MomentError(f"y2 is {y2:g}, positive: the pi resistance -y3^2/y2^3 would not be positive")
    if scaled_3 <= 0:
        raise MomentError(f"y3 is {moments[2]:g}, not positive: the pi capacitance C2 = y2^2/y3 would not be positive")
    c2 = scaled_2 ** 2 / scaled_3
    c1 = 1.0 - c2
    if abs(c1) <= ZERO_SHARE:
        c1 = 0.0
    r = -scaled_3 ** 2 / scaled_2 ** 3
    if c1 < 0:
        raise MomentError(f"pi capacitance C1 = y1 - y2^2/y3 is {c1 * y1:g} F, negative")
    return Pi(float(c1 * y1), float(c2 * y1), float(r * time / y1), False)


def transfer_moments(parents, resistances, capacitances, order):
    """Moments m0..m_order of H(s) from the root (ideal source) to every node, as a (nodes, order + 1) array.

    Path tracing from the root: m_k at a node is m_k at its parent less R times the sum of C m_(k-1) over the
    node's subtree, so m0 = 1 and m1 = -Elmore. A net that is not lumped is traced in the scaled units of admittance.
    """
    order = _order(order, 0)
    parents, resistances, capacitances = check_tree(parents, resistances, capacitances)

    # choose units
    total = downstream(parents, capacitances)
    y1 = total[0]
    y2 = -float(np.sum(resistances * total ** 2))
    if is_lumped(y1, y2):
        time, scaled_r, scaled_c = 1.0, resistances, capacitances
    else:
        time = -y2 / y1
        scaled_r, scaled_c = resistances * (y1 / time), capacitances / y1

    # trace each order from the one below
    result = np.zeros((len(parents), order + 1))
    result[:, 0] = 1.0
    for k in range(1, order + 1):
        charge = downstream(parents, scaled_c * result[:, k - 1])
        for node in range(1, len(parents)):
            result[node, k] = result[parents[node], k] - scaled_r[node] * charge[node]

    # return to SI units
    return result * time ** np.arange(order + 1)


def elmore(parents, resistances, capacitances):
    """Elmore delay of every node: the sum over the resistors on its path of R times the capacitance downstream."""
    parents, resistances, capacitances = check_tree(parents, resistances, capacitances)
    total = downstream(parents, capacitances)
    delay = np.zeros(len(parents))
    for node in range(1, len(parents)):
        delay[node] = delay[parents[node]] + resistances[node] * total[node]
    return delay


def moment_array(y, least):
    """The moments of an Admittance or a plain sequence as a float array of at least `least` finite values."""
    moments = np.asarray(y.moments if isinstance(y, Admittance) else y, dtype=float)
    if moments.ndim != 1 or len(moments) < least:
        raise MomentError(f"expected y1..y{least} or more as a flat sequence, got shape {moments.shape}")
    bad = np.flatnonzero(~np.isfinite(moments))
    if bad.size:
        raise MomentError(f"y{bad[0] + 1} is {moments[bad[0]]}, not finite")
    return moments


def _order(order, least):
    try:
        value = operator.index(order)
    except TypeError:
        raise MomentError(f"order {order!r} is not a whole number") from None
    if value < least:
        raise MomentError(f"order {value} is below {least}")
    return value
