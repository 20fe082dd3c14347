"""Effective capacitance"""

import dataclasses
import math
import warnings

import mpmath
import numpy as np
import pytest
from numpy.polynomial import polynomial
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from onloaddelay import calculate, ceff, cells, drive, ladder, moments, nets, table
from test_moments import long_line

BUFFER = "onloaddelay__buf_hvt_16"
INVERTER = "onloaddelay__inv_lvt_4"

# design review L3 on buf_hvt_16, and the O2 pi with its x8 source
L3_PI = moments.Pi(13.0e-15, 179e-15, 409.0, False)
L3_SLEW = 122.5e-12
O2_PI = moments.Pi(19e-15, 102e-15, 581.0, False)
O2_RD, O2_RAMP = 1260.0, 100e-12

# a pi whose late Ceff climbs past four times its total
STEEP_PI = moments.Pi(10e-15, 100e-15, 5000.0, False)
STEEP_RD, STEEP_RAMP = 500.0, 20e-12

# a transition whose interval slope triples at 100 fF, so Rd doubles between 60 and 100 fF
KNEE_LOADS = (20e-15, 60e-15, 100e-15, 140e-15, 180e-15, 220e-15)
KNEE_PS = (90.0, 110.0, 130.0, 190.0, 238.0, 286.0)
KNEE_SLEW = 20e-12
KNEE_PI = moments.Pi(10e-15, 120e-15, 400.0, False)


@pytest.fixture(scope="module")
def library():
    return calculate.read_library(nets.SAMPLE_LIBRARY)


def library_arc(library, cell, edge):
    return calculate.timing_arc(library, cell, "A", cells.cell(cell).output, edge)


def source(rd, ramp):
    """A Thevenin source of rd and ramp alone, which is all that solve reads of it."""
    return ceff.Thevenin(0.0, rd, ramp, 0.0, 0.0, 0.0, False)


def total(load):
    return sum(drive.elements(load)[0])


def knee_arc():
    slews = (KNEE_SLEW, 200e-12)
    transitions = [[value * 1e-12 for value in KNEE_PS],
                   [(value + 15 + 0.01 * k) * 1e-12 for k, value in enumerate(KNEE_PS)]]
    delays = [[0.5 * value + (15 + 40 * row) * 1e-12 for value in values] for row, values in enumerate(transitions)]
    return ceff.Arc("knee rise", table.Table(slews, KNEE_LOADS, delays), table.Table(slews, KNEE_LOADS, transitions),
                    0.5, 0.2, 0.8)


def small_arc(name, transitions_ps, delays_ps=((10.0, 40.0), (30.0, 62.0))):
    """A 2 x 2 arc on 20 and 200 ps by 10 and 100 fF."""
    slews, loads = (20e-12, 200e-12), (10e-15, 100e-15)
    scale = [[[value * 1e-12 for value in row] for row in values] for values in (delays_ps, transitions_ps)]
    return ceff.Arc(name, table.Table(slews, loads, scale[0]), table.Table(slews, loads, scale[1]), 0.5, 0.2, 0.8)


def pi_pin(pi, rd, ramp, time):
    """The pin of a pi behind rd at time for a ramp of duration ramp, by Radau in ps, kohm and fF."""
    c1, c2, r, rd, ramp, time = pi.c1 * 1e15, pi.c2 * 1e15, pi.r * 1e-3, rd * 1e-3, ramp * 1e12, time * 1e12
    matrix = np.array([[-(1 / rd + 1 / r) / c1, 1 / (r * c1)], [1 / (r * c2), -1 / (r * c2)]])

    def slope(t, v, level):
        return matrix @ v + np.array([level(t) / (rd * c1), 0.0])

    # integrate the ramp, then the flat top, so that no step crosses the corner at TR
    state = np.zeros(2)
    for start, end, level in ((0.0, min(time, ramp), lambda t: t / ramp), (ramp, time, lambda t: 1.0)):
        if end <= start:
            continue
        found = solve_ivp(slope, (start, end), state, method="Radau", jac=matrix, rtol=1e-12, atol=1e-15, args=(level,))
        assert found.success, found.message
        state = found.y[:, -1]
    return float(state[0])


def lumped_exact(time, tau, ramp):
    """The ramp into RC in the form of the notes, in 40 digits, where exp(TR / tau) cannot overflow."""
    with mpmath.workdps(40):
        time, tau, ramp = mpmath.mpf(time), mpmath.mpf(tau), mpmath.mpf(ramp)
        if time <= ramp:
            return (time - tau * (1 - mpmath.exp(-time / tau))) / ramp
        return (ramp - tau * mpmath.exp(-time / tau) * (mpmath.exp(ramp / tau) - 1)) / ramp


def matching_capacitance(target, rd, ramp, time, low, high):
    """The capacitor whose lumped response reaches target at time, by mpmath's Anderson search on [low, high]."""
    with mpmath.workdps(40):
        found = mpmath.findroot(lambda c: lumped_exact(time, rd * c, ramp) - target,
                                (mpmath.mpf(low), mpmath.mpf(high)), solver="anderson")
    return float(found)


def fixed_point_gap(arc, slew, load, result):
    """(Ceff solved at the result's own source, the table delay moved by it)."""
    found = result.source
    solved = ceff.solve(load, found, found.delay - found.start)
    return solved, abs(ceff.thevenin(arc, slew, solved).delay - result.delay)


def passes_text(result):
    return ", ".join(f"{found.capacitance * 1e15:.3f}>{found.solved * 1e15:.3f}" for found in result.passes)


# lumped loads

@pytest.mark.parametrize("load", [37e-15, moments.Pi(37e-15, 0.0, 0.0, True), ladder.Ladder((37e-15,), (), 0, False)],
                         ids=["capacitor", "lumped pi", "ladder of no section"])
def test_lumped_load_gives_its_total(library, load):
    arc = library_arc(library, BUFFER, "rise")
    print(f"{load!r}: solve and iterate must return y1 = 37 fF exactly")
    assert ceff.solve(load, source(900.0, 50e-12), 30e-12) == 37e-15

    found = ceff.iterate(arc, 60e-12, load)
    print(f"iterate: {found.capacitance * 1e15!r} fF in {found.count} pass, delay {found.delay * 1e12:.4f} ps")
    assert found.capacitance == 37e-15
    assert found.count == 1
    assert found.delay == ceff.thevenin(arc, 60e-12, 37e-15).delay


# responses

@pytest.mark.parametrize("pi, rd, ramp, time, during", [
    (O2_PI, O2_RD, O2_RAMP, 60e-12, True),
    (moments.Pi(30e-15, 250e-15, 800.0, False), 2000.0, 60e-12, 400e-12, False),
], ids=["during the ramp", "after the ramp"])
def test_pi_ceff_against_a_numeric_solution(pi, rd, ramp, time, during):
    target = pi_pin(pi, rd, ramp, time)
    response = ceff.response(pi, rd).at(time, ramp)
    numeric = matching_capacitance(target, rd, ramp, time, pi.c1, 4 * (pi.c1 + pi.c2))
    found = ceff.solve(pi, source(rd, ramp), time)
    print(f"pi {pi.c1 * 1e15:g} fF, {pi.r:g} ohm, {pi.c2 * 1e15:g} fF behind {rd:g} ohm, ramp {ramp * 1e12:g} ps, "
          f"matched at {time * 1e12:g} ps")
    print(f"pin {response:.15f} of the swing, Radau {target:.15f}")
    print(f"Ceff {found * 1e15:.9f} fF, numeric {numeric * 1e15:.9f} fF, relative gap {found / numeric - 1:.1e}, "
          f"{found / (pi.c1 + pi.c2):.4f} of the total")
    assert (time <= ramp) == during
    assert response == pytest.approx(target, rel=1e-9, abs=0)
    assert found == pytest.approx(numeric, rel=1e-9, abs=0)


def test_pi_response_against_the_hand_formula():
    c1, c2, r, rd = O2_PI.c1, O2_PI.c2, O2_PI.r, O2_RD
    found = ceff.response(O2_PI, rd)

    # take the poles and residues of 1 + b1 s + b2 s^2 by hand
    b1, b2 = r * c2 + rd * (c1 + c2), rd * r * c1 * c2
    root = math.sqrt(b1 ** 2 - 4 * b2)
    poles = sorted([(-b1 - root) / (2 * b2), (-b1 + root) / (2 * b2)])
    residues = [(1 + r * c2 * poles[0]) / (b2 * (poles[0] - poles[1])),
                (1 + r * c2 * poles[1]) / (b2 * (poles[1] - poles[0]))]
    order = np.argsort(found.poles)
    print(f"poles {[f'{p:.6e}' for p in poles]} 1/s, found {[f'{found.poles[i]:.6e}' for i in order]}")
    print(f"residues {[f'{k:.6e}' for k in residues]} 1/s, found {[f'{found.residues[i]:.6e}' for i in order]}")
    assert [found.poles[i] for i in order] == pytest.approx(poles, rel=1e-12, abs=0)
    assert [found.residues[i] for i in order] == pytest.approx(residues, rel=1e-12, abs=0)
    assert min(found.residues) > 0

    # check the initial slope and the area above the response
    area = sum(k / p ** 2 for k, p in zip(found.residues, found.poles))
    print(f"sum of residues {sum(found.residues):.6e} against 1/(Rd C1) {1 / (rd * c1):.6e}; "
          f"sum k/p^2 {area:.6e} against Rd (C1 + C2) {rd * (c1 + c2):.6e}")
    assert sum(found.residues) == pytest.approx(1 / (rd * c1), rel=1e-12, abs=0)
    assert area == pytest.approx(rd * (c1 + c2), rel=1e-12, abs=0)

    # check the step response from zero, at the slope 1/(Rd C1), to one
    late = 60 * found.slowest()
    print(f"step response {found.at(1e-30, 0):.3e} at 1e-30 s, {found.at(1e-18, 0):.6e} at 1 as against "
          f"{1e-18 / (rd * c1):.6e}, {found.at(late, 0)!r} at {late * 1e12:.0f} ps")
    assert found.at(1e-30, 0) == pytest.approx(0, abs=1e-15)
    assert found.at(1e-18, 0) == pytest.approx(1e-18 / (rd * c1), rel=1e-6, abs=0)
    assert found.at(late, 0) == pytest.approx(1, rel=1e-15, abs=0)

    # hold the ramp response to the notes' form on both sides of TR
    for time in (20e-12, 100e-12, 180e-12, 400e-12):
        with mpmath.workdps(40):
            terms = [mpmath.mpf(k) / mpmath.mpf(p) ** 2 for k, p in zip(residues, poles)]
            if time <= O2_RAMP:
                tail = mpmath.fsum(a * mpmath.exp(p * time) for a, p in zip(terms, poles))
                hand = (time - rd * (c1 + c2) + tail) / O2_RAMP
            else:
                hand = 1 + mpmath.fsum(a * mpmath.exp(p * (time - O2_RAMP)) * mpmath.expm1(p * O2_RAMP)
                                       for a, p in zip(terms, poles)) / O2_RAMP
        print(f"ramp response at {time * 1e12:g} ps: {found.at(time, O2_RAMP):.15f}, hand {float(hand):.15f}")
        assert found.at(time, O2_RAMP) == pytest.approx(float(hand), rel=1e-12, abs=0)


def test_ladder_residues_against_its_polynomials():
    found_ladder = ladder.Ladder((5e-15, 10e-15, 20e-15, 30e-15), (100.0, 200.0, 300.0), 3, False)
    rd = 1000.0
    found = ceff.response(found_ladder, rd)

    # form D + Rd s N and its derivative
    numerator, denominator = ladder.ladder_polynomials(found_ladder)
    characteristic = polynomial.polyadd(denominator, rd * np.concatenate(([0.0], numerator)))
    derivative = polynomial.polyder(characteristic)
    roots = np.sort(polynomial.polyroots(characteristic).real)
    expected = [polynomial.polyval(pole, denominator) / polynomial.polyval(pole, derivative) for pole in found.poles]
    print(f"poles {[f'{p:.6e}' for p in sorted(found.poles)]} 1/s, roots of D + Rd s N {[f'{p:.6e}' for p in roots]}")
    print(f"residues {[f'{k:.6e}' for k in found.residues]}, D(p) / (D + Rd s N)'(p) {[f'{k:.6e}' for k in expected]}")
    assert sorted(found.poles) == pytest.approx(list(roots), rel=1e-9, abs=0)
    assert list(found.residues) == pytest.approx(expected, rel=1e-9, abs=0)
    assert min(found.residues) > 0
    assert -sum(k / p for k, p in zip(found.residues, found.poles)) == pytest.approx(1, rel=1e-12, abs=0)


def test_capacitor_response_is_the_lumped_form():
    rd, capacitance, ramp = 800.0, 50e-15, 70e-12
    found = ceff.response(capacitance, rd)
    print(f"50 fF behind 800 ohm: pole {found.poles[0]:.6e}, residue {found.residues[0]:.6e}")
    assert found.poles == pytest.approx((-1 / (rd * capacitance),), rel=1e-15, abs=0)
    assert found.residues == pytest.approx((1 / (rd * capacitance),), rel=1e-15, abs=0)
    for time in (10e-12, 70e-12, 90e-12, 300e-12):
        exact = float(lumped_exact(time, rd * capacitance, ramp))
        print(f"{time * 1e12:g} ps: response {found.at(time, ramp):.15f}, "
              f"lumped {ceff.lumped(time, rd * capacitance, ramp):.15f}, 40 digits {exact:.15f}")
        assert found.at(time, ramp) == pytest.approx(exact, rel=1e-12, abs=0)
        assert ceff.lumped(time, rd * capacitance, ramp) == pytest.approx(exact, rel=1e-14, abs=0)


def test_tail_at_a_tiny_load_does_not_overflow():
    tau, ramp, rd = 1e-18, 100e-12, 1000.0
    print("exp(TR / tau) overflows in the textbook form at tau 1e-18 s and TR 100 ps")
    with pytest.raises(OverflowError):
        math.exp(ramp / tau)

    # let the tail underflow to zero, which is its exact value this far past TR
    response = ceff.response(tau / rd, rd)
    with np.errstate(over="raise", invalid="raise", divide="raise", under="ignore"), warnings.catch_warnings():
        warnings.simplefilter("error")
        for time in (ramp + tau, ramp + 30 * tau, 150e-12, 1e-9):
            exact = float(lumped_exact(time, tau, ramp))
            values = ceff.lumped(time, tau, ramp), response.at(time, ramp)
            print(f"{(time - ramp) * 1e12:.6g} ps past TR: lumped {values[0]!r}, response {values[1]!r}, "
                  f"exact {exact!r}")
            assert all(math.isfinite(value) for value in values)
            assert values[0] == pytest.approx(exact, rel=2e-16, abs=0)
            assert values[1] == pytest.approx(exact, rel=2e-16, abs=0)
        assert ceff.lumped(150e-12, tau, ramp) == 1.0
        assert response.at(150e-12, ramp) == 1.0


# Thevenin fit

@pytest.mark.parametrize("cell", [BUFFER, INVERTER])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("derate, lower, upper", [(1.0, 0.2, 0.8), (0.5, 0.2, 0.8), (1.0, 0.1, 0.9)],
                         ids=["as read", "derate 0.5", "10% to 90%"])
def test_fitted_source_gives_the_table_back(library, cell, edge, derate, lower, upper):
    arc = dataclasses.replace(library_arc(library, cell, edge), derate=derate, lower=lower, upper=upper)
    print(f"{arc.name}, slew derate {derate:g}, thresholds {lower:g} and {upper:g}: table against the source into C")
    for slew in (30e-12, 122.5e-12, 400e-12):
        for load in (6e-15, 85e-15, 300e-15):
            found = ceff.thevenin(arc, slew, load)
            transition = arc.transition.lookup(slew / derate, load).value * derate
            delay = arc.delay.lookup(slew / derate, load).value
            slope = ceff.transition_slope(arc, slew / derate, load) * derate
            fitted = ceff.lumped_slew(found.tau, found.ramp, arc.lower, arc.upper)
            middle = found.start + ceff.lumped_crossing(arc.middle, found.tau, found.ramp)
            print(f"{slew * 1e12:6.1f} ps {load * 1e15:5.0f} fF: Rd {found.rd:7.1f} ohm TR {found.ramp * 1e12:7.2f} ps "
                  f"t0 {found.start * 1e12:7.2f} ps, transition {fitted * 1e12:.6f}/{transition * 1e12:.6f} ps, "
                  f"delay {middle * 1e12:.6f}/{delay * 1e12:.6f} ps")
            assert found.rd == pytest.approx(slope / math.log((1 - lower) / (1 - upper)), rel=1e-12, abs=0)
            assert found.ramp > 0 and not found.extrapolated
            assert (found.transition, found.delay) == (transition, delay)
            assert fitted == pytest.approx(transition, rel=1e-9, abs=0)
            assert middle == pytest.approx(delay, rel=1e-9, abs=0)


def test_transition_below_rd_c_raises_no_ramp():
    arc = small_arc("steep rise", ((5.0, 60.0), (7.0, 63.0)))
    slope = ceff.transition_slope(arc, 50e-12, 40e-15)
    transition = arc.transition.lookup(50e-12, 40e-15).value
    print(f"at 50 ps and 40 fF the table gives {transition * 1e12:.3f} ps, Rd C ln 4 {slope * 40e-15 * 1e12:.3f} ps")
    assert transition < slope * 40e-15
    with pytest.raises(ceff.NoRampError, match="^steep rise: no Thevenin ramp") as raised:
        ceff.thevenin(arc, 50e-12, 40e-15)
    print(raised.value)


def test_transition_that_does_not_grow_raises():
    arc = small_arc("flat rise", ((30.0, 20.0), (40.0, 35.0)))
    with pytest.raises(ceff.CeffError, match="^flat rise: the transition does not grow with load") as raised:
        ceff.thevenin(arc, 50e-12, 40e-15)
    print(raised.value)
    assert not isinstance(raised.value, ceff.NoRampError)


def test_transition_slope_by_hand():
    slews, loads = (20e-12, 80e-12, 300e-12), (5e-15, 15e-15, 40e-15, 90e-15)
    values = ((11.0, 14.0, 23.0, 47.0), (13.0, 17.5, 27.0, 52.0), (30.0, 33.0, 44.0, 70.0))
    arc = ceff.Arc("slope rise", table.Table(slews, loads, [[v * 1e-12 for v in row] for row in values]),
                   table.Table(slews, loads, [[v * 1e-12 for v in row] for row in values]), 0.5, 0.2, 0.8)

    # interpolate the rows at 50 ps, then take interval slopes in ps/fF and the index means
    slew = 50e-12
    row = [a + 0.5 * (b - a) for a, b in zip(values[0], values[1])]
    intervals = [(row[1] - row[0]) / 10, (row[2] - row[1]) / 25, (row[3] - row[2]) / 50]
    nodes = [intervals[0], (intervals[0] + intervals[1]) / 2, (intervals[1] + intervals[2]) / 2, intervals[2]]
    hand = {10e-15: nodes[0] + 0.5 * (nodes[1] - nodes[0]), 25e-15: nodes[1] + 0.4 * (nodes[2] - nodes[1]),
            70e-15: nodes[2] + 0.6 * (nodes[3] - nodes[2]), 2e-15: intervals[0], 5e-15: intervals[0],
            90e-15: intervals[2], 150e-15: intervals[2]}
    for load, expected in hand.items():
        found = ceff.transition_slope(arc, slew, load) * 1e-3
        print(f"{load * 1e15:5.0f} fF: slope {found:.12f} ps/fF, hand {expected:.12f}")
        assert found == pytest.approx(expected, rel=1e-12, abs=0)

    # check that the slope is continuous at every index
    for load in loads:
        below, above = (ceff.transition_slope(arc, slew, load * (1 + side * 1e-12)) for side in (-1, 1))
        print(f"at {load * 1e15:g} fF: {below * 1e-3:.12f} below, {above * 1e-3:.12f} above")
        assert below == pytest.approx(above, rel=1e-9, abs=0)


# the bracket of the Ceff equation

def test_bracket_widens_past_the_total():
    whole = total(O2_PI)
    late = ceff.response(O2_PI, O2_RD).crossing(0.8, O2_RAMP)
    target = pi_pin(O2_PI, O2_RD, O2_RAMP, late)
    numeric = matching_capacitance(target, O2_RD, O2_RAMP, late, O2_PI.c1, 4 * whole)
    found = ceff.solve(O2_PI, source(O2_RD, O2_RAMP), late)
    print(f"O2 pi crosses 80% at {late * 1e12:.3f} ps (Radau {target:.12f}), where the lumped total is at "
          f"{ceff.lumped(late, O2_RD * whole, O2_RAMP):.4f}")
    print(f"Ceff {found * 1e15:.6f} fF, numeric {numeric * 1e15:.6f} fF, total {whole * 1e15:.1f} fF")
    assert target == pytest.approx(0.8, rel=1e-9, abs=0)
    assert numeric > whole
    assert found == pytest.approx(numeric, rel=1e-9, abs=0)


def test_bracket_stops_at_four_times_the_total():
    whole = total(STEEP_PI)
    response = ceff.response(STEEP_PI, STEEP_RD)
    edge = brentq(lambda time: ceff.lumped(time, STEEP_RD * 4 * whole, STEEP_RAMP) - response.at(time, STEEP_RAMP),
                  500e-12, 1e-9, xtol=1e-24, rtol=1e-15)
    print(f"pi 10 fF, 5 kohm, 100 fF behind 500 ohm and a 20 ps ramp: Ceff is 4 times the total "
          f"at {edge * 1e12:.4f} ps")

    # match 0.01% before the edge, then 0.01% after it
    found = ceff.solve(STEEP_PI, source(STEEP_RD, STEEP_RAMP), edge * (1 - 1e-4))
    print(f"before: Ceff {found / whole:.6f} times the total")
    assert 3.999 * whole < found < 4 * whole
    with pytest.raises(ceff.CeffError, match="no Ceff up to 4 times the total 110 fF") as raised:
        ceff.solve(STEEP_PI, source(STEEP_RD, STEEP_RAMP), edge * (1 + 1e-4))
    print(f"after: {raised.value}")


def test_a_settled_response_decides_no_ceff():
    response = ceff.response(STEEP_PI, STEEP_RD)
    slowest = response.slowest()

    # both responses round to one long after the edge, so every capacitor would match
    late = 40 * slowest
    print(f"steep pi at {late * 1e12:.0f} ps, 40 slowest time constants: response {response.at(late, STEEP_RAMP):.15f}")
    with pytest.raises(ceff.CeffError, match="decides nothing"):
        ceff.solve(STEEP_PI, source(STEEP_RD, STEEP_RAMP), late)

    # just inside the guard the root is searched, and lies past the widened bracket on this pi
    inside = brentq(lambda time: response.at(time, STEEP_RAMP) - (1 - 2 * ceff.SETTLED), 1e-12, late, xtol=1e-24, rtol=1e-15)
    print(f"at {inside * 1e12:.1f} ps the response is 2e-9 short of the rail, so the bracket search runs")
    with pytest.raises(ceff.CeffError, match="no Ceff up to 4 times") as raised:
        ceff.solve(STEEP_PI, source(STEEP_RD, STEEP_RAMP), inside)
    print(raised.value)


@pytest.mark.parametrize("factor", [1 - 1e-6, 1 + 1e-6])
def test_bracket_edge_with_a_lumped_target(monkeypatch, factor):
    whole = total(O2_PI)
    wanted = factor * ceff.WIDENING_LIMIT * whole

    # stand in a capacitor's response for the pi's, so that the root is known exactly
    class Target:
        def at(self, time, ramp):
            return ceff.lumped(time, O2_RD * wanted, ramp)

    monkeypatch.setattr(ceff, "response", lambda load, rd: Target())
    print(f"target: a lumped {wanted * 1e15:.6f} fF against the limit {ceff.WIDENING_LIMIT * whole * 1e15:g} fF")
    if factor < 1:
        found = ceff.solve(O2_PI, source(O2_RD, O2_RAMP), 150e-12)
        print(f"found {found * 1e15:.6f} fF")
        assert found == pytest.approx(wanted, rel=1e-9, abs=0)
    else:
        with pytest.raises(ceff.CeffError, match="no Ceff up to 4 times") as raised:
            ceff.solve(O2_PI, source(O2_RD, O2_RAMP), 150e-12)
        print(raised.value)


# the iteration

def test_l3_case_settles_on_a_fixed_point(library):
    arc = library_arc(library, BUFFER, "rise")
    found = ceff.iterate(arc, L3_SLEW, L3_PI)
    solved, moved = fixed_point_gap(arc, L3_SLEW, L3_PI, found)
    print(f"{arc.name} at {L3_SLEW * 1e12:g} ps into the L3 pi: Ceff {found.capacitance * 1e15:.4f} fF "
          f"in {found.count} passes ({passes_text(found)})")
    print(f"solved again at its own source: {solved * 1e15:.4f} fF, moving the delay {moved * 1e12:.5f} ps")
    assert found.count <= ceff.PASS_LIMIT
    assert L3_PI.c1 < found.capacitance < L3_PI.c1 + L3_PI.c2
    assert moved < ceff.T50_TOLERANCE
    assert found.source.capacitance == found.capacitance


def test_alternating_passes_bisect_to_a_fixed_point():
    arc = knee_arc()
    rd = [ceff.thevenin(arc, KNEE_SLEW, load).rd for load in KNEE_LOADS[1:4]]
    print(f"Rd {rd[0]:.1f}, {rd[1]:.1f} and {rd[2]:.1f} ohm at 60, 100 and 140 fF")
    assert rd[1] > 1.9 * rd[0]

    found = ceff.iterate(arc, KNEE_SLEW, KNEE_PI)
    solved, moved = fixed_point_gap(arc, KNEE_SLEW, KNEE_PI, found)
    print(f"Ceff {found.capacitance * 1e15:.4f} fF in {found.count} passes ({passes_text(found)})")
    print(f"solved again at its own source: {solved * 1e15:.4f} fF, moving the delay {moved * 1e12:.5f} ps")

    # show that the first two passes straddle the result
    first, second = found.passes[:2]
    print(f"passes 1 and 2: residual {(first.solved - first.capacitance) * 1e15:+.4f} and "
          f"{(second.solved - second.capacitance) * 1e15:+.4f} fF")
    assert (first.solved - first.capacitance) * (second.solved - second.capacitance) < 0
    assert min(first.capacitance, second.capacitance) < found.capacitance < max(first.capacitance, second.capacitance)
    assert found.passes[2].capacitance == pytest.approx((first.capacitance + second.capacitance) / 2, rel=1e-15, abs=0)
    assert moved < ceff.T50_TOLERANCE


@pytest.mark.parametrize("case", ["L3", "knee"])
def test_pass_limit_edges(library, monkeypatch, case):
    if case == "L3":
        arc, slew, load = library_arc(library, BUFFER, "rise"), L3_SLEW, L3_PI
    else:
        arc, slew, load = knee_arc(), KNEE_SLEW, KNEE_PI
    found = ceff.iterate(arc, slew, load)

    print(f"{case}: settles in {found.count} passes, so a limit of {found.count} passes it")
    monkeypatch.setattr(ceff, "PASS_LIMIT", found.count)
    assert ceff.iterate(arc, slew, load) == found

    # expect the last two passes of the shorter run in the message
    monkeypatch.setattr(ceff, "PASS_LIMIT", found.count - 1)
    last = [found.passes[index] for index in (-3, -2)]
    with pytest.raises(ceff.CeffError, match=f"did not settle in {found.count - 1} passes") as raised:
        ceff.iterate(arc, slew, load)
    print(f"a limit of {found.count - 1}: {raised.value}")
    for entry in last:
        assert f"Ceff {entry.capacitance * 1e15:.4f} fF at delay {entry.delay * 1e12:.4f} ps" in str(raised.value)


def test_unsettled_iteration_names_its_last_two_passes(library, monkeypatch):
    arc = library_arc(library, BUFFER, "rise")
    start = ceff.first_guess(L3_PI, ceff.thevenin(arc, L3_SLEW, total(L3_PI)).rd)

    # make every pass ask for 5 fF more than it had
    monkeypatch.setattr(ceff, "solve", lambda load, found, time: found.capacitance + 5e-15)
    with pytest.raises(ceff.CeffError, match=f"did not settle in {ceff.PASS_LIMIT} passes") as raised:
        ceff.iterate(arc, L3_SLEW, L3_PI)
    print(raised.value)
    for count in (ceff.PASS_LIMIT - 2, ceff.PASS_LIMIT - 1):
        assert f"Ceff {(start + count * 5e-15) * 1e15:.4f} fF" in str(raised.value)


# shielding

def test_pi_and_ladder_ceff_below_the_total_on_a_shielded_net(library):
    arc = library_arc(library, BUFFER, "rise")
    on_pi = ceff.iterate(arc, L3_SLEW, L3_PI)
    print(f"L3 pi: Ceff {on_pi.capacitance * 1e15:.3f} fF of {total(L3_PI) * 1e15:.1f} fF")
    assert on_pi.capacitance < 0.6 * total(L3_PI)

    net = moments.admittance(*long_line(segments=100), order=7)
    on_ladder = ceff.iterate(arc, 50e-12, ladder.ladder(net, 3))
    print(f"1 mm of met1 with a 9 fF sink on the ladder: Ceff {on_ladder.capacitance * 1e15:.3f} fF "
          f"of {net.moments[0] * 1e15:.3f} fF")
    assert on_ladder.capacitance < net.moments[0]


def test_short_net_ceff_is_its_total(library):
    arc = library_arc(library, BUFFER, "rise")
    net = moments.admittance(*long_line(segments=3), order=7)
    whole = net.moments[0]
    pi, found_ladder = moments.pi_model(net), ladder.ladder(net, 3)
    on_pi, on_ladder = ceff.iterate(arc, 50e-12, pi), ceff.iterate(arc, 50e-12, found_ladder)
    print(f"30 um of met1 ({pi.r:.1f} ohm on the pi, {found_ladder.sections} sections), total {whole * 1e15:.4f} fF: "
          f"Ceff {on_pi.capacitance * 1e15:.4f} fF on the pi, {on_ladder.capacitance * 1e15:.4f} fF on the ladder")
    assert on_pi.capacitance == pytest.approx(whole, rel=1e-2, abs=0)
    assert on_ladder.capacitance == pytest.approx(whole, rel=1e-2, abs=0)
    assert on_pi.capacitance < whole and on_ladder.capacitance < whole


# garbled input

@pytest.mark.parametrize("call", [
    pytest.param(lambda arc: ceff.thevenin(arc, math.nan, 50e-15), id="thevenin NaN slew"),
    pytest.param(lambda arc: ceff.thevenin(arc, -50e-12, 50e-15), id="thevenin negative slew"),
    pytest.param(lambda arc: ceff.thevenin(arc, 50e-12, math.nan), id="thevenin NaN load"),
    pytest.param(lambda arc: ceff.thevenin(arc, 50e-12, -50e-15), id="thevenin negative load"),
    pytest.param(lambda arc: ceff.iterate(arc, math.nan, L3_PI), id="iterate NaN slew"),
    pytest.param(lambda arc: ceff.iterate(arc, -50e-12, 50e-15), id="iterate negative slew"),
    pytest.param(lambda arc: ceff.solve(L3_PI, source(500.0, 50e-12), math.nan), id="solve NaN time"),
    pytest.param(lambda arc: ceff.iterate(arc, 50e-12, math.nan), id="iterate NaN load"),
    pytest.param(lambda arc: ceff.iterate(arc, 50e-12, -50e-15), id="iterate negative load"),
    pytest.param(lambda arc: ceff.iterate(arc, 50e-12, moments.Pi(13e-15, math.nan, 409.0, False)), id="iterate NaN C2"),
])
def test_garbled_number_raises_ceff_error(library, call):
    arc = library_arc(library, BUFFER, "rise")
    with pytest.raises(ceff.CeffError) as raised:
        call(arc)
    print(raised.value)


@pytest.mark.parametrize("load", ["50fF", None, True, (13e-15, 409.0, 179e-15)], ids=repr)
def test_load_of_another_kind_fails(library, load):
    arc = library_arc(library, BUFFER, "rise")
    with pytest.raises(ceff.CeffError) as raised:
        ceff.iterate(arc, 50e-12, load)
    print(f"{load!r}: {type(raised.value).__name__}: {raised.value}")


# own root finder and the closed-form crossing

@pytest.mark.parametrize("low, high", [(0.0, 2.0), (2.0, 0.0)])
def test_root_matches_brentq_in_both_orders(low, high):
    function = lambda x: x ** 3 - 2
    found = ceff.root(function, low, high, 1e-14)
    reference = brentq(function, min(low, high), max(low, high), xtol=1e-14, rtol=1e-15)
    print(f"from {low:g} to {high:g}: {found!r} against brentq {reference!r}")
    assert abs(found - 2 ** (1 / 3)) < 1e-13
    if low < high:
        assert found == reference


def test_root_without_a_sign_change_fails():
    with pytest.raises(ceff.CeffError, match="no sign change"):
        ceff.root(lambda x: x * x + 1, -1.0, 1.0, 1e-14)


@pytest.mark.parametrize("level", [0.2, 0.5, 0.8])
@pytest.mark.parametrize("tau, ramp", [(10e-12, 100e-12), (100e-12, 10e-12), (0.0, 50e-12), (30e-12, 0.0),
                                       (1e-18, 40e-12), (40e-12, 1e-18)])
def test_lumped_crossing_inverts_the_response(level, tau, ramp):
    time = ceff.lumped_crossing(level, tau, ramp)
    reference = brentq(lambda t: ceff.lumped(t, tau, ramp) - level, 0.0, 10 * (ramp + 10 * tau), xtol=1e-25, rtol=1e-15)
    print(f"tau {tau * 1e12:g} ps, ramp {ramp * 1e12:g} ps, level {level:g}: {time * 1e12:.9f} ps against "
          f"{reference * 1e12:.9f} ps by bisection of the response")
    assert ceff.lumped(time, tau, ramp) == pytest.approx(level, rel=1e-10)
    assert time == pytest.approx(reference, rel=1e-10, abs=1e-24)


@pytest.mark.parametrize("level", [0.0, 1.0, -0.1, 1.5])
def test_lumped_crossing_outside_the_swing_fails(level):
    with pytest.raises(ceff.CeffError, match="not a fraction of the swing"):
        ceff.lumped_crossing(level, 10e-12, 20e-12)
