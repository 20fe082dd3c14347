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

def characterise_ramp():
    """Seconds of ramp a second of 20% to 80% slew."""
    from onloaddelay import characterise, kit
    return characterise.ramp_per_slew(kit.read_header())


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

    print("S2P by branches at every node of the same tree and ramp")
    ramp = 40e-12 * characterise_ramp()
    branches = wire.s2p_branches(tree, nets.loaded_capacitances(tree, nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree)),
                                 ramp, nodes=range(1, len(tree.nodes)))
    worst = (0.0, "")
    for row in branches:
        delay, slew = values[tree.nodes.index(row.node)]
        share = max(abs(row.delay - delay) / spec.arc_bound(delay), abs(row.slew - slew) / spec.arc_bound(slew))
        if share >= worst[0]:
            worst = (share, f"{row.node}: delay {row.delay * 1e12:.2f} ps against {delay * 1e12:.2f} ps")
    print(f"  worst {worst[0]:.3f} of the bound, {worst[1]}")
    assert len(branches) == len(found) and worst[0] <= 1


@pytest.mark.spice
def test_the_far_end_of_the_4mm_line_undershoots_and_keeps_its_50_percent_time(tmp_path):
    tree, found, values, spec = ramp_case(tmp_path, "long_04", 40e-12)
    far = found[-1]
    delay, slew = values[len(tree.nodes) - 1]
    print(f"{far.node}: lowest {far.lowest:.4f} of the swing, delay {far.delay * 1e12:.2f} ps against "
          f"{delay * 1e12:.2f} ps, slew {far.slew * 1e12:.2f} ps against {slew * 1e12:.2f} ps, flags {far.flags}")
    assert far.lowest < -0.05 and not far.flags
    assert abs(far.delay - delay) <= spec.arc_bound(delay) and abs(far.slew - slew) <= spec.arc_bound(slew)


# S2P by branches

def fork():
    """Driver pin, 100 ohm to a branch point of 40 fF; 300 ohm to r1 (20 fF), and 200 ohm to 60 fF then 150 ohm to r2
    (30 fF). The receivers are listed out of node order."""
    driver = Pin("driver:X", "driver", "onloaddelay__buf_hvt_16", "X")
    r1, r2 = Pin("r1:A", "r1", *RECEIVER), Pin("r2:A", "r2", *RECEIVER)
    return Tree("fork", driver, ("driver:X", "fork:1", "r1:A", "fork:2", "r2:A"), (-1, 0, 1, 1, 3),
                (0.0, 100.0, 300.0, 200.0, 150.0), (0.0, 40e-15, 20e-15, 60e-15, 30e-15), (r2, r1))


def series_moments(transfer, count=3):
    """m0 to m(count - 1) of direct + sum residue / (s - pole) about s = 0."""
    found = [transfer.direct - sum(k / p for p, k in zip(transfer.poles, transfer.residues))]
    found += [-sum(k / p ** (n + 1) for p, k in zip(transfer.poles, transfer.residues)) for n in range(1, count)]
    return found


def test_s2p_by_branches_by_hand_on_a_fork():
    tree = fork()
    c = tree.capacitances

    # the branch behind the first resistor is the whole tree; its moments by hand, leaves to root
    def series(r, y):
        return [y[0], y[1] - r * y[0] ** 2, y[2] - 2 * r * y[0] * y[1] + r ** 2 * y[0] ** 3,
                y[3] - r * (y[1] ** 2 + 2 * y[0] * y[2]) + 3 * r ** 2 * y[0] ** 2 * y[1] - r ** 3 * y[0] ** 4]

    r2_branch = series(150.0, [c[4], 0, 0, 0])
    middle = series(200.0, [c[3] + r2_branch[0], *r2_branch[1:]])
    r1_branch = series(300.0, [c[2], 0, 0, 0])
    below = [c[1] + middle[0] + r1_branch[0], middle[1] + r1_branch[1], middle[2] + r1_branch[2], middle[3] + r1_branch[3]]
    whole = series(100.0, below)
    found = wire.branch_admittances(tree, c)
    assert list(found[1]) == pytest.approx(whole, rel=1e-12, abs=0)
    assert list(found[2]) == pytest.approx(r1_branch, rel=1e-12, abs=0)

    print("r1: the whole tree's two poles to the branch point, then r1's own single pole")
    transfers = wire.transfers(tree, c, [2, 4])
    poles = wire.s2p_poles(whole)
    own = -1 / (300.0 * c[2])
    assert sorted(transfers[2].poles) == pytest.approx(sorted([*poles, own]), rel=1e-12, abs=0)
    assert sorted(transfers[4].poles) == pytest.approx(sorted([*poles, *wire.s2p_poles(middle)]), rel=1e-12, abs=0)

    print("each factor matches three moments, so each product matches the node's m0 to m2")
    exact = moments.transfer_moments(tree.parents, tree.resistances, c, 2)
    for node in (2, 4):
        print(f"  {tree.nodes[node]}: {series_moments(transfers[node])} against {list(exact[node])}")
        assert series_moments(transfers[node]) == pytest.approx(list(exact[node]), rel=1e-9, abs=0)
    print("  and the Elmore delay of r1 by hand is -m1")
    assert -exact[2][1] == pytest.approx(100.0 * sum(c[1:]) + 300.0 * c[2], rel=1e-12, abs=0)

    # r1's 50% time under a ramp, by bisection on the response written out from the shares
    ramp = 40e-12
    transfer = transfers[2]

    def by_hand(time):
        inside = min(time, ramp)
        value = inside + sum(u / p * math.expm1(p * inside) for u, p in zip(transfer.shares, transfer.poles))
        if time > ramp:
            value = ramp + sum(u / p * (math.exp(p * time) - math.exp(p * (time - ramp)))
                               for u, p in zip(transfer.shares, transfer.poles))
        return value / ramp

    low, high = 0.0, 20 * ramp
    for _ in range(200):
        middle_time = 0.5 * (low + high)
        low, high = (middle_time, high) if by_hand(middle_time) < 0.5 else (low, middle_time)
    rows = {row.node: row for row in wire.s2p_branches(tree, c, ramp)}
    print(f"r1 wire delay {rows['r1:A'].delay * 1e12:.6f} ps, by hand {(low - ramp / 2) * 1e12:.6f} ps")
    assert rows["r1:A"].delay == pytest.approx(low - ramp / 2, rel=1e-9, abs=0)
    assert list(rows) == ["r2:A", "r1:A"] and not any(row.flags for row in rows.values())


def test_the_product_of_two_transfer_functions_is_their_product_at_any_s():
    first = wire.Transfer(0.2, (-1e10, -3e11), (-5e9, -3e10))
    second = wire.Transfer(0.0, (-2e10,), (2e10,))
    product = first.times(second)

    def value(transfer, s):
        return transfer.direct + sum(k / (s - p) for p, k in zip(transfer.poles, transfer.residues))

    for s in (1e9, 3e10 + 2e10j, -5e9 + 1e11j):
        print(f"s = {s}: {value(product, s)} against {value(first, s) * value(second, s)}")
        assert abs(value(product, s) - value(first, s) * value(second, s)) <= 1e-12 * abs(value(first, s) * value(second, s))
    print("equal poles are moved apart, not divided by zero")
    again = first.times(wire.Transfer(0.0, (-1e10,), (1e10,)))
    assert all(math.isfinite(k) for k in again.residues)


def test_a_sink_under_an_exponential_pin_by_hand():
    """The pin 1 - e^(-t / 60 ps) through one pole of 25 ps: the sink's response is written out in closed form."""
    constant, pole = 60e-12, -1 / 25e-12
    times = np.linspace(0.0, 400e-12, 4001)
    volts = 1.8 * (1 - np.exp(-times / constant))
    transfer = wire.Transfer(0.0, (pole,), (-pole,))
    a = -pole

    def by_hand(time):
        return 1 - (a * math.exp(-time / constant) - math.exp(-a * time) / constant) / (a - 1 / constant)

    found = wire.sink_times(times, volts, 0.0, 1.8, {"r1:A": transfer}, (0.5, 0.2, 0.8))
    for level, time in zip((0.5, 0.2, 0.8), found[0].times):
        low, high = 0.0, 1e-9
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if by_hand(middle) < level else (low, middle)
        print(f"{level:g} of the swing at {time * 1e12:.6f} ps, by hand {low * 1e12:.6f} ps")
        assert time == pytest.approx(low, rel=1e-6, abs=0)


def test_a_falling_pin_is_timed_as_its_swing():
    times = np.linspace(0.0, 400e-12, 2001)
    transfer = wire.Transfer(0.0, (-1 / 25e-12,), (1 / 25e-12,))
    rising = wire.sink_times(times, 1.8 * (1 - np.exp(-times / 60e-12)), 0.0, 1.8, {"r": transfer}, (0.5,))
    falling = wire.sink_times(times, 1.8 * np.exp(-times / 60e-12), 1.8, 0.0, {"r": transfer}, (0.5,))
    print(rising, falling)
    assert falling[0].times == pytest.approx(rising[0].times, rel=1e-12, abs=0)


@pytest.mark.parametrize("times, levels, message", [
    ([0.0], [0.0], "not two or more points"),
    ([0.0, 2e-12, 1e-12], [0.0, 0.5, 0.9], "not two or more points in time order"),
    ([0.0, 1e-12, 2e-12], [0.0, 0.6, 0.5], "not rising towards the rail"),
    ([0.0, 1e-12, 2e-12], [0.0, 0.6, 1.0], "not rising towards the rail"),
])
def test_a_pin_waveform_that_cannot_be_carried_on_fails(times, levels, message):
    with pytest.raises(wire.WireError, match=message):
        wire.extended(times, levels)


def test_a_sink_that_never_crosses_or_crosses_twice_is_flagged():
    times = np.linspace(0.0, 400e-12, 2001)
    volts = 1 - np.exp(-times / 60e-12)
    print("a direct term of 1.5 overshoots to past 1.2 of the swing and falls back through it")
    overshoot = wire.Transfer(1.5, (-1 / 100e-12,), (-0.5 / 100e-12,))
    fast = np.linspace(0.0, 150e-12, 1501)
    (found,) = wire.sink_times(fast, 1 - np.exp(-fast / 10e-12), 0.0, 1.0, {"r": overshoot}, (1.2,))
    print(found)
    assert found.flags == (wire.NOT_MONOTONIC,) and found.times == ()
    print("one pole never reaches 1.2 of the swing")
    (found,) = wire.sink_times(times, volts, 0.0, 1.0, {"r": wire.Transfer(0.0, (-1 / 25e-12,), (1 / 25e-12,))}, (1.2,))
    print(found)
    assert found.flags == ("does not cross 1.2 of the swing",) and found.times == ()
    print("a sink whose branch has no real negative poles")
    (found,) = wire.sink_times(times, volts, 0.0, 1.0, {"r": None}, (0.5,))
    assert found.flags == (wire.NOT_MONOTONIC,)


def test_refined_points_lie_on_the_parabola_of_the_pieces():
    times = np.array([0.0, 1e-12, 3e-12, 4e-12, 7e-12])
    curve = lambda time: 0.1 + 2e11 * time + 3e22 * time ** 2
    found_times, found_levels = wire.refined(times, curve(times), parts=4)
    print(f"{len(times)} points become {len(found_times)}")
    assert len(found_times) == len(times) + 3 * (len(times) - 2)
    assert np.all(np.diff(found_times) > 0)
    assert found_levels == pytest.approx(curve(found_times), rel=1e-12, abs=0)
    print("two points stay as they are")
    assert wire.refined(times[:2], curve(times[:2]))[0].tolist() == times[:2].tolist()


def test_a_single_pole_that_is_not_negative_fails():
    tree = single_rc(1000.0, 20e-15)
    y = moments.admittance(tree.parents, tree.resistances, tree.capacitances, order=4)
    print(f"y1 {y.moments[0]:.4g}, y2 {y.moments[1]:.4g}; with y2's sign changed the one pole turns positive")
    wrong = moments.Admittance(np.array([y.moments[0], -y.moments[1], *y.moments[2:4]]), False)
    with pytest.raises(wire.WireError, match="is not negative"):
        wire.s2p_poles(wrong)
