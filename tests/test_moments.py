"""Admittance and transfer moments"""

import warnings

import mpmath
import numpy as np
import pytest

from onloaddelay.errors import ProjectError
from onloaddelay.moments import LUMPED_TIME, MomentError, admittance, elmore, pi_model, transfer_moments

# met1 at minimum width, cut as the nets are
MET1_OHM_PER_UM = 0.893
MET1_FARAD_PER_UM = 0.0847e-15
SEGMENT_UM = 10.0
SINK_FARAD = 9e-15


def long_line(segments=400, sink=SINK_FARAD):
    """A met1 line of 10 um segments, each with half its capacitance at either end, and a sink at the far end."""
    resistance = MET1_OHM_PER_UM * SEGMENT_UM
    capacitance = MET1_FARAD_PER_UM * SEGMENT_UM
    parents = list(range(-1, segments))
    resistances = [0.0] + [resistance] * segments
    capacitances = [capacitance / 2] + [capacitance] * (segments - 1) + [capacitance / 2 + sink]
    return parents, resistances, capacitances


def reference_transfer(parents, resistances, capacitances, order):
    """m0..m_order of every node in 50-digit arithmetic, by path tracing from the root."""
    with mpmath.workdps(50):
        r = [mpmath.mpf(value) for value in resistances]
        c = [mpmath.mpf(value) for value in capacitances]
        found = [[mpmath.mpf(1)] * len(parents)]
        for _ in range(order):
            charge = [c[node] * found[-1][node] for node in range(len(parents))]
            for node in range(len(parents) - 1, 0, -1):
                charge[parents[node]] += charge[node]
            moments = [mpmath.mpf(0)] * len(parents)
            for node in range(1, len(parents)):
                moments[node] = moments[parents[node]] - r[node] * charge[node]
            found.append(moments)
        return found


def reference_admittance(parents, resistances, capacitances, order):
    """y1..y_order in 50-digit arithmetic as the charge of every node's transfer moments: y_(k+1) = sum of C m_k."""
    transfer = reference_transfer(parents, resistances, capacitances, order - 1)
    with mpmath.workdps(50):
        return [mpmath.fsum(mpmath.mpf(capacitances[node]) * transfer[k][node] for node in range(len(parents)))
                for k in range(order)]


def relative_errors(found, reference):
    return [float(abs((mpmath.mpf(value) - exact) / exact)) for value, exact in zip(found, reference)]


def test_two_segment_line_by_hand():
    print("R1 C1 R2 C2 = 100 ohm, 10 fF, 200 ohm, 20 fF")
    parents, resistances, capacitances = [-1, 0, 1], [0.0, 100.0, 200.0], [0.0, 10e-15, 20e-15]

    # far capacitor behind 200 ohm: C2, -R2 C2^2, R2^2 C2^3, -R2^3 C2^4
    a1, a2, a3, a4 = 10e-15 + 20e-15, -200 * 4e-28, 4e4 * 8e-42, -8e6 * 1.6e-55
    assert (a2, a3, a4) == pytest.approx((-8e-26, 3.2e-37, -1.28e-48), rel=1e-12, abs=0)

    # through 100 ohm
    y1 = a1
    y2 = -8e-26 - 100 * 9e-28
    y3 = 3.2e-37 - 2 * 100 * 3e-14 * -8e-26 + 1e4 * 2.7e-41
    y4 = -1.28e-48 - 100 * (6.4e-51 + 2 * 3e-14 * 3.2e-37) + 3 * 1e4 * 9e-28 * -8e-26 - 1e6 * 8.1e-55
    assert (y1, y2, y3, y4) == pytest.approx((3e-14, -1.7e-25, 1.07e-36, -6.81e-48), rel=1e-12, abs=0)

    found = admittance(parents, resistances, capacitances, order=4)
    print(f"y1..y4 {found.moments}")
    assert not found.lumped
    assert found.moments == pytest.approx([y1, y2, y3, y4], rel=1e-12, abs=0)

    # pi: C2 = y2^2 / y3 = 27.01 fF, C1 = 2.99 fF, R = y3^2 / -y2^3 = 233.0 ohm
    pi = pi_model(found)
    print(f"pi {pi.c1 * 1e15:.4f} fF, {pi.r:.3f} ohm, {pi.c2 * 1e15:.4f} fF")
    assert pi.c2 == pytest.approx(2.89e-50 / 1.07e-36, rel=1e-12, abs=0)
    assert pi.c1 == pytest.approx(3e-14 - 2.89e-50 / 1.07e-36, rel=1e-12, abs=0)
    assert pi.r == pytest.approx(1.1449e-72 / 4.913e-75, rel=1e-12, abs=0)
    assert not pi.lumped

    # Elmore: 100 x 30 fF, then 200 x 20 fF more
    delay = elmore(parents, resistances, capacitances)
    print(f"Elmore {delay * 1e12} ps")
    assert delay == pytest.approx([0.0, 3e-12, 3e-12 + 4e-12], rel=1e-12, abs=0)

    # m1 = -Elmore; m2 = -R1 (C1 m1 + C2 m1) at node 1, then less R2 C2 m1 at node 2
    transfer = transfer_moments(parents, resistances, capacitances, 2)
    assert transfer[:, 0] == pytest.approx([1.0, 1.0, 1.0], rel=1e-15, abs=0)
    assert transfer[:, 1] == pytest.approx(-delay, rel=1e-12, abs=0)
    m2_node_1 = -100 * (10e-15 * -3e-12 + 20e-15 * -7e-12)
    assert transfer[:, 2] == pytest.approx([0.0, m2_node_1, m2_node_1 - 200 * 20e-15 * -7e-12], rel=1e-12, abs=0)
    assert transfer[2, 2] == pytest.approx(4.5e-23, rel=1e-12, abs=0)


def test_tree_of_unequal_branches_by_hand():
    print("pin 2 fF, 50 ohm to 5 fF, then 100 ohm to 10 fF and 300 ohm to 4 fF")
    parents = [-1, 0, 1, 1]
    resistances = [0.0, 50.0, 100.0, 300.0]
    capacitances = [2e-15, 5e-15, 10e-15, 4e-15]

    # each branch behind its resistor
    branch_10 = (1e-14, -100 * 1e-28, 1e4 * 1e-42, -1e6 * 1e-56)
    branch_4 = (4e-15, -300 * 1.6e-29, 9e4 * 6.4e-44, -2.7e7 * 2.56e-58)

    # junction adds 5 fF, then 50 ohm
    a1 = 5e-15 + branch_10[0] + branch_4[0]
    a2 = branch_10[1] + branch_4[1]
    a3 = branch_10[2] + branch_4[2]
    a4 = branch_10[3] + branch_4[3]
    assert (a1, a2, a3, a4) == pytest.approx((1.9e-14, -1.48e-26, 1.576e-38, -1.6912e-50), rel=1e-12, abs=0)
    y2 = -1.48e-26 - 50 * 3.61e-28
    y3 = 1.576e-38 - 2 * 50 * 1.9e-14 * -1.48e-26 + 2500 * 6.859e-42
    y4 = -1.6912e-50 - 50 * (2.1904e-52 + 2 * 1.9e-14 * 1.576e-38) + 3 * 2500 * 3.61e-28 * -1.48e-26 - 1.25e5 * 1.30321e-55

    # the pin adds 2 fF to y1 only
    expected = [2e-15 + 1.9e-14, y2, y3, y4]
    assert expected == pytest.approx([2.1e-14, -3.285e-26, 6.10275e-38, -1.14169125e-49], rel=1e-12, abs=0)
    found = admittance(parents, resistances, capacitances, order=4)
    print(f"y1..y4 {found.moments}")
    assert found.moments == pytest.approx(expected, rel=1e-12, abs=0)

    # pi from the hand moments
    pi = pi_model(found)
    print(f"pi {pi.c1 * 1e15:.4f} fF, {pi.r:.3f} ohm, {pi.c2 * 1e15:.4f} fF")
    c2 = 3.285e-26 ** 2 / 6.10275e-38
    assert pi.c2 == pytest.approx(c2, rel=1e-12, abs=0)
    assert pi.c1 == pytest.approx(2.1e-14 - c2, rel=1e-12, abs=0)
    assert pi.r == pytest.approx(6.10275e-38 ** 2 / 3.285e-26 ** 3, rel=1e-12, abs=0)

    # Elmore: the lighter branch behind the larger resistor is the slower one
    delay = elmore(parents, resistances, capacitances)
    print(f"Elmore {delay * 1e12} ps")
    junction = 50 * 19e-15
    assert delay == pytest.approx([0.0, junction, junction + 100 * 10e-15, junction + 300 * 4e-15], rel=1e-12, abs=0)
    assert delay[1:] == pytest.approx([0.95e-12, 1.95e-12, 2.15e-12], rel=1e-12, abs=0)

    # m1 = -Elmore, m2 by path tracing
    transfer = transfer_moments(parents, resistances, capacitances, 2)
    assert transfer[:, 1] == pytest.approx(-delay, rel=1e-12, abs=0)
    m2_junction = -50 * (5e-15 * -0.95e-12 + 10e-15 * -1.95e-12 + 4e-15 * -2.15e-12)
    expected_m2 = [0.0, m2_junction, m2_junction + 100 * 10e-15 * 1.95e-12, m2_junction + 300 * 4e-15 * 2.15e-12]
    assert transfer[:, 2] == pytest.approx(expected_m2, rel=1e-12, abs=0)


def test_long_line_against_50_digits():
    print("400 segments of 10 um of met1 and a 9 fF sink, y1..y7")
    parents, resistances, capacitances = long_line()
    found = admittance(parents, resistances, capacitances, order=7)
    reference = reference_admittance(parents, resistances, capacitances, 7)
    errors = relative_errors(found.moments, reference)
    print("relative errors " + " ".join(f"{error:.1e}" for error in errors))
    assert len(found.moments) == 7 and not found.lumped
    assert all(np.isfinite(found.moments))
    assert max(errors) < 1e-9

    # show the range that the scaling is there for
    print(f"y1 {found.moments[0]:.3e}, y7 {found.moments[6]:.3e}")
    assert abs(found.moments[6]) < 1e-60 < found.moments[0]


def test_long_line_transfer_moments_against_50_digits():
    print("far end and midpoint m1..m4 of the long line")
    parents, resistances, capacitances = long_line()
    found = transfer_moments(parents, resistances, capacitances, 4)
    reference = reference_transfer(parents, resistances, capacitances, 4)
    for node in (200, 400):
        errors = relative_errors(found[node, 1:], [reference[k][node] for k in range(1, 5)])
        print(f"node {node}: " + " ".join(f"{error:.1e}" for error in errors))
        assert max(errors) < 1e-9
    assert elmore(parents, resistances, capacitances) == pytest.approx(-found[:, 1], rel=1e-12, abs=0)


def test_admittance_is_the_charge_of_the_transfer_moments():
    print("y_(k+1) = sum over nodes of C m_k on a branching tree")
    parents = [-1, 0, 1, 2, 2, 1, 5, 0]
    resistances = [0.0, 40.0, 120.0, 15.0, 600.0, 80.0, 250.0, 900.0]
    capacitances = [3e-15, 1e-15, 6e-15, 2e-15, 11e-15, 4e-15, 7e-15, 1.5e-15]
    found = admittance(parents, resistances, capacitances, order=7).moments
    transfer = transfer_moments(parents, resistances, capacitances, 6)
    charge = np.asarray(capacitances) @ transfer
    print(f"largest relative gap {np.max(np.abs(found / charge - 1)):.1e}")
    assert found == pytest.approx(charge, rel=1e-12, abs=0)


def test_lumped_net():
    print("three nodes, no resistance")
    parents, resistances, capacitances = [-1, 0, 0], [0.0, 0.0, 0.0], [2e-15, 5e-15, 8e-15]
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        found = admittance(parents, resistances, capacitances)
        pi = pi_model(found)
        transfer = transfer_moments(parents, resistances, capacitances, 3)
        delay = elmore(parents, resistances, capacitances)
    print(f"y {found.moments}, pi {pi}")
    assert found.lumped
    assert found.moments == pytest.approx([15e-15, 0, 0, 0, 0, 0, 0], rel=1e-15, abs=0)
    assert (pi.c1, pi.c2, pi.r, pi.lumped) == (pytest.approx(15e-15, rel=1e-15, abs=0), 0.0, 0.0, True)
    assert np.array_equal(transfer, np.tile([1.0, 0.0, 0.0, 0.0], (3, 1)))
    assert np.array_equal(delay, np.zeros(3))

    # pass the same moments as a plain array
    assert pi_model([15e-15, 0.0, 0.0]).lumped


@pytest.mark.parametrize("factor, lumped", [(1.01, False), (0.99, True)])
def test_tiny_resistance_either_side_of_the_lumped_limit(factor, lumped):
    # one resistor between two 10 fF capacitors: |y2| / y1 = R (10 fF)^2 / 20 fF
    limit = LUMPED_TIME * 20e-15 / 10e-15 ** 2
    resistance = factor * limit
    print(f"R = {resistance:.3e} ohm, {factor} of the limit")
    parents, resistances, capacitances = [-1, 0], [0.0, resistance], [10e-15, 10e-15]
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        found = admittance(parents, resistances, capacitances)
        pi = pi_model(found)
        delay = elmore(parents, resistances, capacitances)
        transfer = transfer_moments(parents, resistances, capacitances, 2)
    print(f"lumped {found.lumped}, pi {pi}")
    assert found.lumped == lumped == pi.lumped
    assert delay[1] == pytest.approx(resistance * 10e-15, rel=1e-12, abs=0)
    assert transfer[1, 1] == pytest.approx(-delay[1], rel=1e-12, abs=0)
    if lumped:
        assert found.moments == pytest.approx([20e-15, 0, 0, 0, 0, 0, 0], rel=1e-15, abs=0)
        assert (pi.c1, pi.c2, pi.r) == (pytest.approx(20e-15, rel=1e-15, abs=0), 0.0, 0.0)
    else:
        # a single resistor is its own pi
        assert found.moments[:3] == pytest.approx([20e-15, -resistance * 1e-28, resistance ** 2 * 1e-42], rel=1e-12, abs=0)
        assert np.all(np.isfinite(found.moments))
        assert (pi.c1, pi.r, pi.c2) == pytest.approx((10e-15, resistance, 10e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("moments, named", [
    ([30e-15, 1.7e-25, 1.07e-36], "y2 is .*positive"),
    ([30e-15, -1.7e-25, -1.07e-36], "y3 is .*not positive"),
    ([30e-15, -1.7e-25, 0.0], "y3 is .*not positive"),
    ([30e-15, -1.7e-25, 0.5e-36], "C1 = y1 - y2\\^2/y3 .* negative"),
    ([-30e-15, -1.7e-25, 1.07e-36], "y1 is .*negative"),
    ([30e-15, -1.7e-25, float("nan")], "y3 is nan"),
    ([30e-15, -1.7e-25], "needs y1, y2 and y3"),
    ([30e-15], "expected y1..y2"),
])
def test_pi_that_is_not_physical_fails_by_name(moments, named):
    print(f"pi of {moments}")
    with pytest.raises(MomentError, match=named):
        pi_model(moments)


GARBLED = [
    ([-1, 0], [0.0, 1.0, 2.0], [1e-15, 1e-15], "differ in length"),
    ([-1, 0, 1], [0.0, 1.0, 2.0], [1e-15, 1e-15], "differ in length"),
    ([], [], [], "no node"),
    ([-1, 2, 1], [0.0, 1.0, 2.0], [1e-15] * 3, "parent 2 of node 1 comes after it"),
    ([-1, 0, 7], [0.0, 1.0, 2.0], [1e-15] * 3, "parent of node 2 is 7, out of range"),
    ([-1, 0, -4], [0.0, 1.0, 2.0], [1e-15] * 3, "parent of node 2 is -4, out of range"),
    ([-1, 1], [0.0, 1.0], [1e-15] * 2, "parent 1 of node 1 comes after it"),
    ([0, -1], [0.0, 1.0], [1e-15] * 2, "node 0 must be the root"),
    ([-1, -1], [0.0, 0.0], [1e-15] * 2, "node 1 is a second root"),
    ([-1, 0.5], [0.0, 1.0], [1e-15] * 2, "parent of node 1 is 0.5"),
    ([-1, 0, 1], [0.0, -1.0, 2.0], [1e-15] * 3, "resistances\\[1\\] is -1, negative"),
    ([-1, 0, 1], [0.0, 1.0, 2.0], [1e-15, 1e-15, -1e-15], "capacitances\\[2\\] is -1e-15, negative"),
    ([-1, 0, 1], [0.0, float("nan"), 2.0], [1e-15] * 3, "resistances\\[1\\] is nan, not finite"),
    ([-1, 0, 1], [0.0, 1.0, 2.0], [1e-15, float("inf"), 1e-15], "capacitances\\[1\\] is inf, not finite"),
    ([-1, 0], [5.0, 1.0], [1e-15] * 2, "resistances\\[0\\] is 5; the root"),
    ([-1, 0], [0.0, "one"], [1e-15] * 2, "resistances are not numbers"),
]


@pytest.mark.parametrize("function", [
    lambda *tree: admittance(*tree, order=4),
    lambda *tree: transfer_moments(*tree, 2),
    elmore,
], ids=["admittance", "transfer_moments", "elmore"])
@pytest.mark.parametrize("parents, resistances, capacitances, named", GARBLED)
def test_garbled_tree_fails_by_name(function, parents, resistances, capacitances, named):
    print(f"parents {parents}, R {resistances}, C {capacitances}")
    with pytest.raises(MomentError, match=named):
        function(parents, resistances, capacitances)


def test_moment_error_is_a_project_error():
    assert issubclass(MomentError, ProjectError)


@pytest.mark.parametrize("order, named", [(0, "order 0 is below 1"), (2.0, "not a whole number"), ("7", "not a whole number")])
def test_admittance_order_fails_by_name(order, named):
    print(f"order {order!r}")
    with pytest.raises(MomentError, match=named):
        admittance([-1, 0], [0.0, 10.0], [1e-15, 1e-15], order=order)


def test_transfer_order_zero_and_negative():
    print("order 0 gives m0 alone; order -1 fails")
    assert np.array_equal(transfer_moments([-1, 0], [0.0, 10.0], [1e-15, 1e-15], 0), [[1.0], [1.0]])
    with pytest.raises(MomentError, match="order -1 is below 0"):
        transfer_moments([-1, 0], [0.0, 10.0], [1e-15, 1e-15], -1)


def test_order_one_and_numpy_input():
    print("y1 alone, from numpy arrays")
    parents, resistances, capacitances = (np.asarray(values) for values in long_line(segments=5))
    found = admittance(parents, resistances, capacitances, order=1)
    assert found.moments == pytest.approx([sum(capacitances)], rel=1e-14, abs=0) and not found.lumped
