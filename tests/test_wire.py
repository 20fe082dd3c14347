"""Step measurement of RC trees"""

import math

import numpy as np
import pytest

from onloaddelay import moments, nets, wire
from onloaddelay.nets import Pin, Tree

RECEIVER = ("onloaddelay__inv_lvt_4", "A")

GOOD_LOG = """
No. of Data Rows : 412
t50_1               =  1.302100e-15 targ=  1.802100e-15 trig=  5.000000e-16
t50_2               =  4.688910e-11 targ=  4.688960e-11 trig=  5.000000e-16
t50_3               =  2.533000e-12 targ=  2.533500e-12 trig=  5.000000e-16
finished
"""


def single_rc(resistance, wire_capacitance):
    """A driver pin, one resistor and one receiver whose node also holds some wire capacitance."""
    driver = Pin("driver:X", "driver", "onloaddelay__buf_hvt_16", "X")
    receiver = Pin("r1:A", "r1", *RECEIVER)
    return Tree("single", driver, ("driver:X", "r1:A"), (-1, 0), (0.0, resistance), (0.0, wire_capacitance), (receiver,))


def test_parse_reads_every_node():
    print(GOOD_LOG.strip())
    found = wire.parse_t50(GOOD_LOG, 4)
    assert found == {"1": 1.3021e-15, "2": 4.68891e-11, "3": 2.533e-12}


@pytest.mark.parametrize("case, old, new, message", [
    ("missing node", "t50_2 ", "t50_9 ", "no 50% time"),
    ("garbled value", "4.688910e-11 targ", "4.68.8910e-11 targ", "cannot read"),
    ("cut line", "=  2.533000e-12 targ=  2.533500e-12 trig=  5.000000e-16", "=", "cannot read"),
    ("node twice", "t50_3 ", "t50_1 ", "measured twice"),
    ("failed measure", "finished", " meas tran t50_4 trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1 failed!\nfinished",
     "a measure failed"),
    ("cut short", "finished", "", "did not finish"),
])
def test_parse_fails_by_name(case, old, new, message):
    print(f"{case}: {old!r} -> {new!r}")
    assert old in GOOD_LOG
    with pytest.raises(wire.WireError, match=message):
        wire.parse_t50(GOOD_LOG.replace(old, new, 1), 4)


def test_tightest_takes_the_least_in_either_order():
    near = wire.Margin("a", "a:1", 0.1e-12, 0.001e-12)
    far = wire.Margin("b", "r2:A", 60e-12, 47e-12)
    middle = wire.Margin("c", "c:5", 10e-12, 2e-12)
    print(f"margins {near.seconds * 1e12:.3f} ps ({near.fraction:.1%}), {far.seconds * 1e12:.3f} ps ({far.fraction:.1%}), "
          f"{middle.seconds * 1e12:.3f} ps ({middle.fraction:.1%})")
    for rows in ([near, far, middle], [middle, far, near]):
        assert wire.tightest(rows) == (near, far)
    with pytest.raises(wire.WireError):
        wire.tightest([])


@pytest.mark.spice
def test_single_rc_by_hand(tmp_path):
    resistance, wire_capacitance, pin_capacitance = 1000.0, 40e-15, 60e-15
    tree = single_rc(resistance, wire_capacitance)
    product = resistance * (wire_capacitance + pin_capacitance)
    print(f"{resistance:g} ohm into {wire_capacitance * 1e15:g} fF of wire and a {pin_capacitance * 1e15:g} fF pin: "
          f"R C {product * 1e12:g} ps, R C ln 2 {product * math.log(2) * 1e12:.4f} ps")
    [row] = wire.measure([tree], {tree.name: {RECEIVER: pin_capacitance}}, runs=tmp_path)["single"]
    print(f"ngspice {row.t50 * 1e12:.4f} ps, Elmore {row.elmore * 1e12:.4f} ps at {row.node}")
    assert row.node == "r1:A"
    assert row.elmore == pytest.approx(product, rel=1e-12, abs=0)
    assert row.t50 == pytest.approx(product * math.log(2), rel=0.005, abs=0)


def test_deck_measures_every_node_but_the_pin():
    tree = single_rc(500.0, 10e-15)
    deck = wire.step_deck(tree, {RECEIVER: 5e-15})
    print(deck)
    measures = [line for line in deck.splitlines() if line.startswith("meas ")]
    assert measures == ["meas tran t50_1 trig v(driver:X) val=0.5 rise=1 targ v(r1:A) val=0.5 rise=1"]
    assert "Cr1 r1:A 0 5e-15" in deck


@pytest.mark.spice
def test_a_failed_run_fails_the_study(tmp_path, monkeypatch):
    tree = single_rc(1000.0, 100e-15)
    monkeypatch.setattr(wire, "STOP_PER_ELMORE", 0.5)
    print("a window of half the Elmore delay, which ends before the 50% crossing at R C ln 2")
    with pytest.raises(wire.WireError, match="single"):
        wire.measure([tree], {tree.name: {RECEIVER: 0.0}}, runs=tmp_path)


# S2P by hand

def two_segment_line():
    """Driver pin, 100 ohm to 100 fF, then 200 ohm to 50 fF at the receiver."""
    driver = Pin("driver:X", "driver", "onloaddelay__buf_hvt_16", "X")
    receiver = Pin("r1:A", "r1", *RECEIVER)
    return Tree("two", driver, ("driver:X", "two:1", "r1:A"), (-1, 0, 1), (0.0, 100.0, 200.0), (0.0, 100e-15, 50e-15),
                (receiver,))


def test_s2p_by_hand_on_a_two_segment_line():
    tree = two_segment_line()
    r1, r2, c1, c2 = 100.0, 200.0, 100e-15, 50e-15

    # admittance behind each resistor, leaves to root
    a = [c2, 0.0, 0.0, 0.0]
    y = [a[0], a[1] - r2 * a[0] ** 2, a[2] - 2 * r2 * a[0] * a[1] + r2 ** 2 * a[0] ** 3,
         a[3] - r2 * (a[1] ** 2 + 2 * a[0] * a[2]) + 3 * r2 ** 2 * a[0] ** 2 * a[1] - r2 ** 3 * a[0] ** 4]
    a = [y[0] + c1, y[1], y[2], y[3]]
    y = [a[0], a[1] - r1 * a[0] ** 2, a[2] - 2 * r1 * a[0] * a[1] + r1 ** 2 * a[0] ** 3,
         a[3] - r1 * (a[1] ** 2 + 2 * a[0] * a[2]) + 3 * r1 ** 2 * a[0] ** 2 * a[1] - r1 ** 3 * a[0] ** 4]

    # poles of the [1/2] Pade of Y / s, and the far node's residues from H(0) = 1 and H'(0) = -Elmore
    b1 = (y[0] * y[3] - y[1] * y[2]) / (y[1] ** 2 - y[0] * y[2])
    b2 = (y[2] ** 2 - y[1] * y[3]) / (y[1] ** 2 - y[0] * y[2])
    poles = sorted(((-b1 + sign * math.sqrt(b1 * b1 - 4 * b2)) / (2 * b2) for sign in (1, -1)), reverse=True)
    elmore = r1 * (c1 + c2) + r2 * c2
    k1, k2 = [float(value) for value in np.linalg.solve([[1 / poles[0], 1 / poles[1]], [1 / poles[0] ** 2, 1 / poles[1] ** 2]],
                                                        [-1.0, elmore])]
    print(f"poles {poles[0]:.6e} and {poles[1]:.6e} per second, residues {k1:.6e} and {k2:.6e}")

    found = wire.s2p_poles(moments.admittance(tree.parents, tree.resistances, tree.capacitances, order=4))
    assert found == pytest.approx(poles, rel=1e-10, abs=0)
    response = wire.node_response(found, elmore)
    assert response.shares == pytest.approx([k1 / poles[0], k2 / poles[1]], rel=1e-9, abs=0)

    # the ramp response written out from the residues, its 50% time by bisection
    ramp = 40e-12

    def by_hand(time):
        inside = min(time, ramp)
        value = inside + sum(k / p ** 2 * math.expm1(p * inside) for k, p in zip((k1, k2), poles))
        if time > ramp:
            value = ramp + sum(k / p ** 2 * (math.exp(p * time) - math.exp(p * (time - ramp))) for k, p in zip((k1, k2), poles))
        return value / ramp

    low, high = 0.0, 10 * (ramp + elmore)
    for _ in range(200):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if by_hand(middle) < 0.5 else (low, middle)
    far = wire.s2p(tree, tree.capacitances, ramp)[-1]
    print(f"far node: S2P wire delay {far.delay * 1e12:.6f} ps, by hand {(low - ramp / 2) * 1e12:.6f} ps, Elmore "
          f"{elmore * 1e12:.3f} ps")
    assert far.delay == pytest.approx(low - ramp / 2, rel=1e-9, abs=0) and not far.flags

    print("a sign error in y2 moves the poles far off")
    wrong = moments.Admittance(np.array([y[0], -y[1], y[2], y[3]]), False)
    with pytest.raises(wire.WireError, match="not real and negative"):
        wire.s2p_poles(wrong)


def test_one_resistor_and_one_capacitor_has_one_pole():
    tree = single_rc(1000.0, 20e-15)
    found = wire.s2p_poles(moments.admittance(tree.parents, tree.resistances, tree.capacitances, order=4))
    print(f"pole {found}")
    assert found == pytest.approx((-1 / (1000.0 * 20e-15),), rel=1e-9, abs=0)
    far = wire.s2p(tree, tree.capacitances, 1e-12)[-1]
    assert far.delay == pytest.approx(math.log(2) * 20e-12, rel=0.03, abs=0)


class Twice(wire.NodeResponse):
    """A response that crosses 0.5 twice, which two real negative poles with shares summing to -1 never gave in a
    seeded search of 20,000 cases, so it is made by hand."""

    def crossings(self, level, ramp):
        return [10e-12, 30e-12] if level == 0.5 else [5e-12 if level < 0.5 else 40e-12]


def test_a_response_that_crosses_a_level_twice_is_flagged(monkeypatch):
    monkeypatch.setattr(wire, "node_response", lambda poles, elmore: Twice(poles, (-1.0, 0.0)))
    found = wire.s2p(two_segment_line(), two_segment_line().capacitances, 40e-12)
    print([(row.node, row.flags) for row in found])
    assert all(row.flags == (wire.NOT_MONOTONIC,) and math.isnan(row.delay) and math.isnan(row.slew) for row in found)


def test_poles_that_are_not_real_and_negative_flag_every_node(monkeypatch):
    def complex_poles(admittance):
        raise wire.WireError("the S2P poles are not real and negative")

    monkeypatch.setattr(wire, "s2p_poles", complex_poles)
    found = wire.s2p(two_segment_line(), two_segment_line().capacitances, 40e-12)
    assert len(found) == 2 and all(row.flags == (wire.NOT_MONOTONIC,) and math.isnan(row.delay) for row in found)


@pytest.mark.parametrize("ramp", [0.0, -1e-12, math.nan])
def test_a_ramp_that_is_not_positive_fails(ramp):
    with pytest.raises(wire.WireError, match="not positive"):
        wire.s2p(two_segment_line(), two_segment_line().capacitances, ramp)


def test_parse_ramp_fails_on_a_missing_time():
    text = "t20_0 = 1e-12\nt50_0 = 2e-12\nt80_0 = 3e-12\nt20_1 = 2e-12\nt50_1 = 4e-12\nfinished\n"
    with pytest.raises(wire.WireError, match="1 times are missing, first t80 of node 1"):
        wire.parse_ramp(text, 2)
    found = wire.parse_ramp(text + "t80_1 = 7e-12\n", 2)
    assert found == {1: pytest.approx((2e-12, 5e-12), rel=1e-12, abs=0)}


# S2P against ngspice with the same ramp at the root

def ramp_case(tmp_path, name, slew):
    from onloaddelay import characterise, kit, spec, spef, spice
    tree = spef.read_spef((nets.FOLDER / f"{name}.spef").read_text())
    pins = nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree)
    ramp = slew * characterise.ramp_per_slew(kit.read_header())
    found = wire.s2p(tree, nets.loaded_capacitances(tree, pins), ramp)
    values = wire.parse_ramp(spice.run(wire.ramp_deck(tree, pins, ramp), tmp_path / name, name), len(tree.nodes))
    return tree, found, values, spec


@pytest.mark.spice
def test_every_node_of_a_medium_tree_against_ngspice(tmp_path):
    tree, found, values, spec = ramp_case(tmp_path, "medium_01", 40e-12)
    worst = (0.0, "")
    for at, row in enumerate(found, 1):
        delay, slew = values[at]
        share = max(abs(row.delay - delay) / spec.arc_bound(delay), abs(row.slew - slew) / spec.arc_bound(slew))
        if share >= worst[0]:
            worst = (share, f"{row.node}: delay {row.delay * 1e12:.2f} ps against {delay * 1e12:.2f} ps, slew "
                            f"{row.slew * 1e12:.2f} ps against {slew * 1e12:.2f} ps")
    print(f"{len(found)} nodes of medium_01 at 40 ps: worst {worst[0]:.3f} of the 5% or 2 ps bound, {worst[1]}")
    assert worst[0] <= 1


@pytest.mark.spice
def test_the_far_end_of_the_4mm_line_undershoots_and_keeps_its_50_percent_time(tmp_path):
    tree, found, values, spec = ramp_case(tmp_path, "long_04", 40e-12)
    far = found[-1]
    delay, slew = values[len(tree.nodes) - 1]
    print(f"{far.node}: lowest {far.lowest:.4f} of the swing, delay {far.delay * 1e12:.2f} ps against "
          f"{delay * 1e12:.2f} ps, slew {far.slew * 1e12:.2f} ps against {slew * 1e12:.2f} ps, flags {far.flags}")
    assert far.lowest < -0.05 and not far.flags
    assert abs(far.delay - delay) <= spec.arc_bound(delay) and abs(far.slew - slew) <= spec.arc_bound(slew)
