"""Step measurement of RC trees"""

import math

import pytest

from onloaddelay import wire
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
