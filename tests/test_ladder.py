"""RC ladder of the driving-point admittance"""

import warnings

import mpmath
import numpy as np
import pytest

from onloaddelay.ladder import Ladder, LadderError, ladder, ladder_admittance, ladder_poles, ladder_polynomials
from onloaddelay.moments import MomentError, admittance, pi_model
from test_moments import long_line, reference_admittance

# the three-section ladder and the pi that the architecture quotes for the 4 mm met1 line
ARCHITECTURE_LADDER_FF = (12.2, 58.1, 96.3, 174.2)
ARCHITECTURE_LADDER_OHM = (379, 822, 1253)
ARCHITECTURE_PI = {"C1 fF": (56, 58), "R ohm": (1714, 1760), "C2 fF": (282, 290)}


def chain(capacitances, resistances):
    return list(range(-1, len(capacitances) - 1)), [0.0, *resistances], list(capacitances)


def elements(found):
    """C1, R1, C2, ... of a ladder in order from the pin."""
    return [value for pair in zip(found.capacitances, found.resistances) for value in pair] + [found.capacitances[-1]]


def reference_ladder(moments, sections):
    """C1, R1, C2, ... of the [n/n] Pade form of Y(s)/s and its continued fraction about infinity, in 50 digits."""
    with mpmath.workdps(50):
        y1 = moments[0]
        time = -moments[1] / y1
        f = [moments[k] / (y1 * time ** k) for k in range(2 * sections + 1)]

        # solve for the denominator, then the numerator
        rows = mpmath.matrix([[f[k - j] for j in range(1, sections + 1)] for k in range(sections + 1, 2 * sections + 1)])
        solved = mpmath.lu_solve(rows, mpmath.matrix([-f[k] for k in range(sections + 1, 2 * sections + 1)]))
        denominator = [mpmath.mpf(1)] + [solved[j] for j in range(sections)]
        numerator = [mpmath.fsum(denominator[j] * f[i - j] for j in range(i + 1)) for i in range(sections + 1)]

        # expand about infinity, a capacitor then a resistor
        top, bottom, found = [mpmath.mpf(0)] + numerator, denominator, []
        while True:
            capacitance = top[-1] / bottom[-1]
            shifted = [mpmath.mpf(0)] + bottom
            remainder = [top[i] - capacitance * shifted[i] for i in range(len(top) - 1)]
            found.append(capacitance * y1)
            if len(bottom) == 1:
                return found
            resistance = bottom[-1] / remainder[-1]
            top, bottom = remainder, [bottom[i] - resistance * remainder[i] for i in range(len(bottom) - 1)]
            found.append(resistance * time / y1)


@pytest.fixture(scope="module")
def line():
    parents, resistances, capacitances = long_line()
    return admittance(parents, resistances, capacitances, order=8), reference_admittance(parents, resistances, capacitances, 8)


@pytest.mark.parametrize("sections", [1, 2, 3])
def test_long_line_against_50_digits(line, sections):
    moments, reference = line
    found = ladder(moments, sections)
    exact = reference_ladder(reference, sections)
    errors = [float(abs((value - expected) / expected)) for value, expected in zip(elements(found), exact)]
    print(f"{sections} sections: " + " ".join(f"{value:.5g}" for value in elements(found)))
    print("relative errors " + " ".join(f"{error:.1e}" for error in errors))
    assert found.sections == sections and not found.flagged
    assert len(found.capacitances) == sections + 1 and len(found.resistances) == sections
    assert max(errors) < 1e-6


@pytest.mark.parametrize("sink", [9e-15, 2e-15])
def test_four_mm_line_beside_the_architecture(sink):
    net = long_line(sink=sink)
    moments = admittance(*net, order=7)
    found = ladder(moments, 3)
    pi = pi_model(moments)
    print(f"4 mm of met1, {sink * 1e15:g} fF sink")
    print("element    here    architecture")
    for index, value in enumerate(found.capacitances):
        print(f"C{index + 1} fF  {value * 1e15:7.2f}  {ARCHITECTURE_LADDER_FF[index]:7.1f}")
    for index, value in enumerate(found.resistances):
        print(f"R{index + 1} ohm {value:7.1f}  {ARCHITECTURE_LADDER_OHM[index]:7.0f}")
    print(f"pi C1 {pi.c1 * 1e15:.2f} fF, R {pi.r:.1f} ohm, C2 {pi.c2 * 1e15:.2f} fF; architecture {ARCHITECTURE_PI}")

    # hold the figures against the 50-digit reference, not the quoted ones
    reference = reference_admittance(*net, 7)
    exact = reference_ladder(reference, 3)
    assert elements(found) == pytest.approx([float(value) for value in exact], rel=1e-6, abs=0)
    exact_pi = reference_ladder(reference, 1)
    assert (pi.c1, pi.r, pi.c2) == pytest.approx([float(value) for value in exact_pi], rel=1e-9, abs=0)
    assert sum(found.capacitances) == pytest.approx(moments.moments[0], rel=1e-12, abs=0)


def test_first_unmatched_moment(line):
    moments, reference = line
    found = ladder(moments, 3)
    ladder_moments = ladder_admittance(found, 8)
    gaps = ladder_moments / moments.moments - 1
    print("relative gaps y1..y8 " + " ".join(f"{gap:.1e}" for gap in gaps))
    assert np.max(np.abs(gaps[:7])) < 1e-9

    # the y8 of the exact ladder misses the net's y8 by the same amount
    exact = reference_ladder(reference, 3)
    parents, resistances, capacitances = chain(exact[0::2], exact[1::2])
    exact_gap = float(reference_admittance(parents, resistances, capacitances, 8)[7] / reference[7] - 1)
    print(f"y8 gap {gaps[7]:.4e}, 50 digits {exact_gap:.4e}")
    assert abs(gaps[7]) > 1e-9
    assert gaps[7] == pytest.approx(exact_gap, rel=1e-2)


def test_one_section_is_the_pi():
    print("a branching tree and the long line")
    parents = [-1, 0, 1, 1, 3]
    resistances = [0.0, 50.0, 100.0, 300.0, 20.0]
    capacitances = [2e-15, 5e-15, 10e-15, 4e-15, 6e-15]
    for net in ((parents, resistances, capacitances), long_line()):
        moments = admittance(*net, order=3)
        found, pi = ladder(moments, 1), pi_model(moments)
        print(f"ladder {elements(found)}, pi {pi}")
        assert found.sections == 1 and not found.flagged
        assert elements(found) == pytest.approx([pi.c1, pi.r, pi.c2], rel=1e-12, abs=0)


def test_three_section_chain_is_its_own_ladder():
    capacitances, resistances = (5e-15, 10e-15, 20e-15, 30e-15), (100.0, 200.0, 300.0)
    print(f"chain C {capacitances} R {resistances}")
    found = ladder(admittance(*chain(capacitances, resistances)), 3)
    print(f"ladder {elements(found)}")
    assert found.sections == 3 and not found.flagged
    assert elements(found) == pytest.approx([5e-15, 100.0, 10e-15, 200.0, 20e-15, 300.0, 30e-15], rel=1e-8, abs=0)


@pytest.mark.parametrize("capacitances, resistances", [
    ((2e-15, 10e-15, 20e-15), (100.0, 200.0)),
    ((20e-15, 10e-15, 2e-15), (200.0, 100.0)),
    ((1e-15, 8e-15), (300.0,)),
])
def test_net_that_a_shorter_ladder_realises_is_not_flagged(capacitances, resistances):
    print(f"chain C {capacitances} R {resistances}, three sections asked")
    found = ladder(admittance(*chain(capacitances, resistances)), 3)
    print(f"ladder {elements(found)}, flagged {found.flagged}")
    assert found.sections == len(resistances) and not found.flagged
    expected = [value for pair in zip(capacitances, resistances) for value in pair] + [capacitances[-1]]
    assert elements(found) == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("moment, factor, sections", [
    (7, 1 - 1e-6, 2),
    (5, 0.99, 1),
    (3, 0.5, 0),
])
def test_fallback_to_the_highest_positive_order(line, moment, factor, sections):
    moments = line[0].moments[:7].copy()
    moments[moment - 1] *= factor
    print(f"y{moment} times {factor}")
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        found = ladder(moments, 3)
    print(f"{found.sections} sections, flagged {found.flagged}: {elements(found)}")
    assert found.sections == sections and found.flagged
    assert all(value > 0 for value in elements(found))
    assert ladder_admittance(found, 2 * sections + 1) == pytest.approx(moments[:2 * sections + 1], rel=1e-9, abs=0)

    # ask for the order that holds, which then is not flagged
    if sections:
        held = ladder(moments, sections)
        assert held.sections == sections and not held.flagged
        assert elements(held) == pytest.approx(elements(found), rel=1e-12, abs=0)


def test_orders_above_and_below_the_perturbed_moment(line):
    print("y7 perturbed: three sections fall back, two and one do not")
    moments = line[0].moments[:7].copy()
    moments[6] *= 1 - 1e-6
    assert [ladder(moments, sections).sections for sections in (3, 2, 1, 0)] == [2, 2, 1, 0]
    assert [ladder(moments, sections).flagged for sections in (3, 2, 1, 0)] == [True, False, False, False]
    assert ladder(line[0], 3).sections == 3


def test_pi_that_is_not_positive_falls_to_one_capacitor_while_pi_model_fails(line):
    moments = line[0].moments[:3].copy()
    moments[2] *= 0.5
    print(f"y3 halved: {moments}")
    with pytest.raises(MomentError, match="C1"):
        pi_model(moments)
    found = ladder(moments, 1)
    assert found == Ladder((pytest.approx(moments[0], rel=1e-15, abs=0),), (), 0, True)


def test_net_with_no_resistance():
    print("three capacitors, no resistor")
    moments = admittance([-1, 0, 1], [0.0, 0.0, 0.0], [2e-15, 5e-15, 8e-15])
    for sections in (3, 1, 0):
        found = ladder(moments, sections)
        print(f"{sections} asked: {found}")
        assert found.sections == 0 and not found.flagged and found.resistances == ()
        assert found.capacitances == pytest.approx([15e-15], rel=1e-15, abs=0)
    assert ladder_admittance(found, 3) == pytest.approx([15e-15, 0, 0], rel=1e-15, abs=0)


def test_ladder_admittance_of_a_pi_by_hand():
    found = Ladder((3e-15, 27e-15), (250.0,), 1, False)
    print(f"pi {found}")
    moments = ladder_admittance(found, 3)
    assert moments == pytest.approx([30e-15, -250 * 27e-15 ** 2, 250 ** 2 * 27e-15 ** 3], rel=1e-12, abs=0)


def test_polynomials_of_a_pi_by_hand():
    # Y = s C1 + s C2 / (1 + s R C2) = s (C1 + C2 + s R C1 C2) / (1 + s R C2)
    numerator, denominator = ladder_polynomials(Ladder((3e-15, 27e-15), (250.0,), 1, False))
    print(f"N {numerator}, D {denominator}")
    assert numerator == pytest.approx([30e-15, 250 * 3e-15 * 27e-15], rel=1e-12, abs=0)
    assert denominator == pytest.approx([1.0, 250 * 27e-15], rel=1e-12, abs=0)


def test_polynomials_give_the_ladder_moments(line):
    print("series of s N / D against the ladder's own moments")
    found = ladder(line[0], 3)
    numerator, denominator = ladder_polynomials(found)
    assert len(numerator) == len(denominator) == 4 and denominator[0] == 1.0

    # divide the series N / D term by term
    series = []
    for k in range(7):
        term = (numerator[k] if k < len(numerator) else 0.0) - sum(denominator[j] * series[k - j] for j in range(1, min(k, 3) + 1))
        series.append(term)
    assert series == pytest.approx(ladder_admittance(found, 7), rel=1e-9, abs=0)


def test_poles_of_one_capacitor_by_hand():
    found = Ladder((30e-15,), (), 0, False)
    print("Rd 100 ohm into 30 fF")
    assert ladder_poles(found, 100.0) == pytest.approx([-1 / (100 * 30e-15)], rel=1e-12, abs=0)
    assert ladder_poles(found, 0.0).size == 0


def test_poles_of_the_pi_by_hand():
    c1, r, c2, rd = 3e-15, 250.0, 27e-15, 400.0
    found = Ladder((c1, c2), (r,), 1, False)

    # 1 + b1 s + b2 s^2 with b1 = R C2 + Rd (C1 + C2), b2 = Rd R C1 C2
    b1, b2 = r * c2 + rd * (c1 + c2), rd * r * c1 * c2
    root = np.sqrt(b1 ** 2 - 4 * b2)
    expected = sorted([(-b1 - root) / (2 * b2), (-b1 + root) / (2 * b2)])
    poles = ladder_poles(found, rd)
    print(f"poles {poles}, by hand {expected}")
    assert poles == pytest.approx(expected, rel=1e-12, abs=0)

    # an ideal source leaves the far capacitor's own pole
    assert ladder_poles(found, 0.0) == pytest.approx([-1 / (r * c2)], rel=1e-12, abs=0)


def test_poles_of_the_long_line_ladder(line):
    found = ladder(line[0], 3)
    numerator, denominator = ladder_polynomials(found)
    dominant = []
    for rd in (0.0, 30.0, 300.0, 3000.0, 30000.0):
        poles = ladder_poles(found, rd)
        print(f"Rd {rd:g} ohm: poles {poles}")
        assert np.all(np.isreal(poles)) and np.all(poles < 0) and np.all(np.diff(poles) > 0)
        assert len(poles) == (3 if rd == 0 else 4)

        # each is a root of D(s) + Rd s N(s)
        characteristic = np.concatenate((denominator, [0.0])) + rd * np.concatenate(([0.0], numerator))
        for pole in poles:
            powers = pole ** np.arange(len(characteristic))
            assert abs(characteristic @ powers) < 1e-9 * np.abs(characteristic) @ np.abs(powers)
        dominant.append(poles[-1])

    # a weaker driver gives a slower dominant pole
    print(f"dominant poles {dominant}")
    assert all(later > earlier for earlier, later in zip(dominant[1:], dominant[2:]))


@pytest.mark.parametrize("found, rd, named", [
    (Ladder((3e-15, 27e-15), (250.0,), 1, False), -1.0, "Rd is -1 ohm"),
    (Ladder((3e-15, 27e-15), (250.0,), 1, False), float("nan"), "Rd is nan"),
    (Ladder((3e-15, 27e-15), (250.0,), 1, False), "fast", "Rd 'fast' is not a number"),
    (Ladder((3e-15, 0.0), (250.0,), 1, False), 100.0, "must all be positive"),
    (Ladder((3e-15, 27e-15), (-250.0,), 1, False), 100.0, "finite and not negative"),
    (Ladder((3e-15, 27e-15), (250.0,), 2, False), 100.0, "2 sections needs 3 capacitances"),
    (Ladder((3e-15,), (250.0,), 1, False), 100.0, "1 sections needs 2 capacitances"),
])
def test_poles_of_a_garbled_ladder_fail_by_name(found, rd, named):
    print(f"{found}, Rd {rd}")
    with pytest.raises(LadderError, match=named):
        ladder_poles(found, rd)


@pytest.mark.parametrize("moments, sections, named", [
    ([30e-15, -1.7e-25, 1.07e-36, -6.81e-48, 4e-59], 3, "y1..y7"),
    ([30e-15, -1.7e-25], 1, "y1..y3"),
    ([-30e-15, -1.7e-25, 1.07e-36], 1, "y1 is .*negative"),
    ([30e-15, -1.7e-25, float("inf")], 1, "y3 is inf"),
    ([30e-15, -1.7e-25, 1.07e-36], -1, "sections is -1"),
    ([30e-15, -1.7e-25, 1.07e-36], 1.0, "not a whole number"),
])
def test_ladder_of_garbled_moments_fails_by_name(moments, sections, named):
    print(f"{sections} sections of {moments}")
    with pytest.raises(MomentError, match=named):
        ladder(moments, sections)
