"""RC ladder of the driving-point admittance"""

import operator
from dataclasses import dataclass

import numpy as np

from .moments import ZERO_SHARE, MomentError, admittance, is_lumped, moment_array

# A realisation is accepted only if it gives back the moments it was fitted to within this
# relative error (in scaled units). A Hankel system that is singular to rounding, as for a net
# with fewer poles than the ladder has, otherwise yields elements that match nothing.
REPRODUCTION_TOLERANCE = 1e-7


class LadderError(MomentError):
    pass


@dataclass(frozen=True)
class Ladder:
    """C1, R1, C2, ..., R_n, C_(n+1) from the driver pin outwards (farads and ohms), n = sections.

    flagged is set when the ladder has fewer sections than were asked for, because a higher order had an
    element that was not positive, and it does not match the moments that the higher order would have. A net
    that a shorter ladder realises exactly (a line of two segments asked for three sections) is therefore not
    flagged, and neither is a lumped net, which is the single capacitor y1 with no section.
    """

    capacitances: tuple
    resistances: tuple
    sections: int
    flagged: bool


def ladder(y, sections=3):
    """The ladder of the highest order up to `sections` whose elements are all positive, matched to y1..y_(2 sections + 1).

    Each order is the [n/n] Pade form of Y(s)/s, realised by continued-fraction expansion about infinity
    (Cauer I). One section is the pi model. The fit runs with capacitance in units of y1 and time in units of |y2| / y1.
    """
    sections = _sections(sections)
    moments = moment_array(y, 2 * sections + 1)
    y1 = moments[0]
    if y1 < 0:
        raise LadderError(f"y1 is {y1:g} F, negative: the net has negative capacitance")
    if sections == 0 or is_lumped(y1, moments[1]):
        return Ladder((float(y1),), (), 0, False)

    # scale to y1 and |y2| / y1
    time = abs(moments[1]) / y1
    scaled = moments / (y1 * time ** np.arange(len(moments)))

    # try from the highest order down
    for order in range(sections, 0, -1):
        found = realise(scaled[:2 * order + 1], order)
        if found is not None:
            capacitances, resistances = found
            flagged = order < sections and not reproduces(capacitances, resistances, scaled[:2 * sections + 1])
            return Ladder(tuple(float(c * y1) for c in capacitances), tuple(float(r * time / y1) for r in resistances),
                          order, flagged)
    return Ladder((float(y1),), (), 0, True)


def realise(moments, order):
    """Capacitances and resistances of the `order`-section ladder of y1..y_(2 order + 1), or None if any is not positive."""
    try:
        numerator, denominator = pade(moments, order)
    except np.linalg.LinAlgError:
        return None
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        elements = cauer(np.concatenate(([0.0], numerator)), denominator)

    # take a pin capacitor of rounding noise as none, a valid series-R load
    if len(elements) and np.isfinite(elements[0]) and abs(elements[0]) <= ZERO_SHARE:
        elements[0] = 0.0
    if not all(np.isfinite(value) and value > 0 for value in elements[1:]) or not elements[0] >= 0:
        return None
    capacitances, resistances = elements[0::2], elements[1::2]

    # reject a realisation that does not give its moments back
    if not reproduces(capacitances, resistances, moments):
        return None
    return capacitances, resistances


def reproduces(capacitances, resistances, moments):
    """Whether a ladder gives back every one of the moments within REPRODUCTION_TOLERANCE."""
    found = chain_moments(capacitances, resistances, len(moments))
    return bool(np.all(np.abs(found - moments) <= REPRODUCTION_TOLERANCE * np.abs(moments)))


def pade(moments, order):
    """Numerator and denominator (ascending, denominator[0] = 1) of the [order/order] Pade form of y1 + y2 s + y3 s^2 + ..."""
    f = np.asarray(moments, dtype=float)

    # solve the Hankel system for the denominator
    rows = np.array([[f[k - j] for j in range(1, order + 1)] for k in range(order + 1, 2 * order + 1)])
    tail = -f[order + 1:2 * order + 1]
    denominator = np.concatenate(([1.0], np.linalg.solve(rows, tail)))

    # take the numerator from the low moments
    numerator = np.array([sum(denominator[j] * f[i - j] for j in range(i + 1)) for i in range(order + 1)])
    return numerator, denominator


def cauer(numerator, denominator):
    """Elements C1, R1, C2, ... of Y = numerator / denominator (ascending coefficients, one degree apart) about infinity."""
    top, bottom = np.array(numerator, dtype=float), np.array(denominator, dtype=float)
    elements = []
    while len(top) > 1:
        # take a capacitor off the admittance
        capacitance = top[-1] / bottom[-1]
        remainder = top[:-1] - capacitance * np.concatenate(([0.0], bottom[:-1]))
        elements.append(capacitance)
        if len(bottom) == 1:
            break

        # take a resistor off the impedance bottom / remainder
        resistance = bottom[-1] / remainder[-1]
        top, bottom = remainder, bottom[:-1] - resistance * remainder[:-1]
        elements.append(resistance)
    return elements


def chain_moments(capacitances, resistances, order):
    """y1..y_order of a ladder, by the admittance recursion on a chain."""
    count = len(capacitances)
    parents = np.arange(-1, count - 1)
    return admittance(parents, np.concatenate(([0.0], resistances)), capacitances, order).moments


def ladder_admittance(ladder, order):
    """Moments y1..y_order of a ladder's driving-point admittance in SI units (a numpy array, y[0] = y1)."""
    capacitances, resistances = _elements(ladder)
    return chain_moments(capacitances, resistances, order)


def ladder_polynomials(ladder):
    """N(s) and D(s), ascending in SI units with D(0) = 1, of the ladder's admittance Y(s) = s N(s) / D(s)."""
    capacitances, resistances = _elements(ladder)

    # build from the far capacitor inwards
    top, bottom = np.array([0.0, capacitances[-1]]), np.array([1.0])
    for capacitance, resistance in zip(capacitances[-2::-1], resistances[::-1]):
        impedance = resistance * top + np.pad(bottom, (0, len(top) - len(bottom)))
        top = np.concatenate(([0.0], capacitance * impedance)) + np.pad(top, (0, 1))
        bottom = impedance
    return top[1:], bottom


def ladder_poles(ladder, rd):
    """Roots of D(s) + Rd s N(s): the poles of a Thevenin source behind Rd driving the ladder, ascending (the dominant pole last).

    They are the natural frequencies of the ladder with its pin tied to ground through Rd, found as the
    eigenvalues of the symmetric form of that network, so they are real by construction. A ladder of n sections
    has n + 1 of them for Rd > 0. At Rd = 0 the pin is held by the source, the n roots of D(s) remain (the
    ladder's own poles with its pin grounded), and the pin voltage has no pole of its own because D(s) cancels.
    """
    capacitances, conductance = _network(ladder, rd)
    if rd == 0:
        conductance, capacitances = conductance[1:, 1:], capacitances[1:]
    if not len(capacitances):
        return np.zeros(0)
    return _modes(capacitances, conductance)[0]


def pin_modes(ladder, rd):
    """(poles, shares) of the ladder behind Rd > 0: each pole with its unit mode's share at the pin, poles ascending.

    With the network in the symmetric form C^-1/2 G C^-1/2, the pin voltage for a source behind Rd is
    H(s) = sum of share^2 / (C1 Rd (s - pole)).
    """
    capacitances, conductance = _network(ladder, rd)
    if not rd > 0:
        raise LadderError(f"Rd is {rd:g} ohm; the pin's modes need a positive Rd")
    return _modes(capacitances, conductance)


def _network(ladder, rd):
    """(capacitances, nodal conductance with 1 / rd from the pin to ground) of a ladder of positive elements."""
    capacitances, resistances = _elements(ladder)
    if any(value <= 0 for value in capacitances + resistances):
        raise LadderError("ladder elements must all be positive to have poles")
    try:
        rd = float(rd)
    except (TypeError, ValueError):
        raise LadderError(f"Rd {rd!r} is not a number") from None
    if not np.isfinite(rd) or rd < 0:
        raise LadderError(f"Rd is {rd:g} ohm; it must be finite and not negative")

    # assemble the nodal conductance matrix
    count = len(capacitances)
    rows = [[0.0] * count for _ in range(count)]
    for section, resistance in enumerate(resistances):
        g = 1.0 / resistance
        rows[section][section] += g
        rows[section + 1][section + 1] += g
        rows[section][section + 1] -= g
        rows[section + 1][section] -= g
    if rd > 0:
        rows[0][0] += 1.0 / rd
    return np.array(capacitances), np.array(rows)


def _modes(capacitances, conductance):
    """Poles ascending and each mode's first component, from the eigenvectors of C^-1/2 G C^-1/2."""
    root = 1.0 / np.sqrt(capacitances)
    rates, vectors = np.linalg.eigh(root[:, None] * conductance * root[None, :])

    # take the modes slowest first, which eigh gives as rates ascending
    poles, shares = -rates[::-1], vectors[0, ::-1]
    if not (np.isfinite(poles).all() and (poles < 0).all()):
        raise LadderError(f"ladder poles {poles} are not all real and negative")
    return poles, np.abs(shares)


def _elements(ladder):
    capacitances, resistances = tuple(map(float, ladder.capacitances)), tuple(map(float, ladder.resistances))
    if len(capacitances) != len(resistances) + 1 or ladder.sections != len(resistances):
        raise LadderError(f"a ladder of {ladder.sections} sections needs {ladder.sections + 1} capacitances and "
                          f"{ladder.sections} resistances, got {len(capacitances)} and {len(resistances)}")
    if not all(np.isfinite(value) and value >= 0 for value in capacitances + resistances):
        raise LadderError(f"ladder elements must be finite and not negative: C {capacitances}, R {resistances}")
    return capacitances, resistances


def _sections(sections):
    try:
        value = operator.index(sections)
    except TypeError:
        raise LadderError(f"sections {sections!r} is not a whole number") from None
    if value < 0:
        raise LadderError(f"sections is {value}, negative")
    return value
