"""Driver, net and receivers stepped together"""

import math

import numpy as np
import pytest

from onloaddelay import calculate, characterise, drive, kit, nets, network, receiverstudy, spec, spef
from test_calculate import CORNER, closed_form

HEADER = kit.read_header()
LINEAR_OHMS = 2000.0


def line(segments, ohms, farads, sinks=()):
    """A line of equal segments from the pin, with receivers at the node numbers in sinks."""
    count = segments + 1
    nodes = ("driver:Y", *(f"line:{at}" for at in range(1, count)))
    pins = tuple(nets.Pin(nodes[at], f"r{number}", "onloaddelay__inv_lvt_4", "A") for number, at in enumerate(sinks, 1))
    return nets.Tree("line", nets.Pin("driver:Y", "driver", "onloaddelay__inv_lvt_4", "Y"), nodes, (-1, *range(count - 1)),
                     (0.0, *([ohms] * segments)), (farads / 2, *([farads] * (segments - 1)), farads / 2), pins)


def linear(resistance=LINEAR_OHMS):
    return receiverstudy.linear_model(CORNER, resistance)


# a linear driver into a lumped capacitor

@pytest.mark.parametrize("slew", [40e-12, 250e-12])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_driver_into_a_capacitor_matches_the_closed_form(slew, edge):
    capacitance = 42e-15
    tree = nets.Tree("lumped", nets.Pin("d:Y", "d", None, "Y"), ("d:Y",), (-1,), (0.0,), (capacitance,), ())
    found = network.integrate(linear(), network.full(tree, tree.capacitances, ()), (), slew, edge, HEADER)
    delay, transition = closed_form(slew, LINEAR_OHMS * capacitance)
    print(f"{slew * 1e12:g} ps {edge}: delay {found.delay * 1e12:.4f} ps against {delay * 1e12:.4f} ps, slew "
          f"{found.slew * 1e12:.4f} ps against {transition * 1e12:.4f} ps in {found.steps} steps")
    assert found.edge == edge
    assert abs(found.delay - delay) < spec.TIME_STEP_SHARE * spec.arc_bound(delay)
    assert abs(found.slew - transition) < spec.TIME_STEP_SHARE * spec.arc_bound(transition)

    print("twice the capacitance is far outside that")
    double = closed_form(slew, 2 * LINEAR_OHMS * capacitance)
    assert abs(found.delay - double[0]) > 10 * spec.TIME_STEP_SHARE * spec.arc_bound(delay)

    print("the pin's waveform starts at its rail, steps forward in time and ends past its last crossing")
    vdd = CORNER.vdd
    start, end = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    assert 3 <= len(found.pin_times) <= found.steps + 1 and found.pin_times[0] == 0.0
    assert np.all(np.diff(found.pin_times) > 0)
    assert found.pin_volts[0] == pytest.approx(start, rel=0, abs=1e-6)
    share = (found.pin_volts[-1] - start) / (end - start)
    print(f"  {len(found.pin_times)} points, the last at {share:.4f} of the swing")
    assert 0.8 <= share < 1
    assert found.input_mid == pytest.approx(0.5 * slew * characterise.ramp_per_slew(HEADER), rel=1e-12, abs=0)


def test_halving_the_tolerance_moves_little():
    tree = line(40, 25.0, 4e-15, sinks=(20, 40))
    load = network.full(tree, tree.capacitances, (20, 40))
    receivers = (network.ChargeReceiver({edge: (np.array([-1.0, 3.0]), np.array([-10e-15, 30e-15]))
                                         for edge in drive.EDGES}),) * 2
    for slew in (30e-12, 200e-12):
        coarse = network.integrate(linear(), load, receivers, slew, "rise", HEADER)
        fine = network.integrate(linear(), load, receivers, slew, "rise", HEADER, network.TOLERANCE * CORNER.vdd / 2)
        moved = max(abs(coarse.delay - fine.delay) / spec.arc_bound(fine.delay),
                    abs(coarse.slew - fine.slew) / spec.arc_bound(fine.slew),
                    *(abs(a - b) / spec.arc_bound(b) for a, b in zip(coarse.sink_delays, fine.sink_delays)))
        print(f"{slew * 1e12:g} ps: {coarse.steps} and {fine.steps} steps, moved {moved:.4f} of the bound")
        assert moved < spec.TIME_STEP_SHARE


# the reduction that keeps the sinks

def test_reduction_matches_the_whole_line():
    tree = line(200, 25.0, 4e-15, sinks=(60, 200))
    whole = network.full(tree, tree.capacitances, (60, 200))
    reduced = network.reduced(tree, tree.capacitances, (60, 200))
    print(f"{whole.size} nodes reduced to {reduced.size} coordinates")
    assert reduced.reduced and reduced.size < 20

    print("every node at one volt holds the whole capacitance")
    assert reduced.uniform @ reduced.capacitance @ reduced.uniform == pytest.approx(sum(tree.capacitances), rel=1e-9, abs=0)
    assert np.abs(reduced.conductance @ reduced.uniform).max() < 1e-9 * np.abs(reduced.conductance).max()

    for edge in drive.EDGES:
        found = [network.integrate(linear(500.0), load, (capacitor(5e-15), capacitor(5e-15)), 40e-12, edge, HEADER)
                 for load in (whole, reduced)]
        print(f"{edge}: pin {found[0].delay * 1e12:.3f} and {found[1].delay * 1e12:.3f} ps, far sink "
              f"{found[0].sink_delays[1] * 1e12:.3f} and {found[1].sink_delays[1] * 1e12:.3f} ps")
        for a, b in [(found[0].delay, found[1].delay), (found[0].slew, found[1].slew),
                     *zip(found[0].sink_delays, found[1].sink_delays), *zip(found[0].sink_slews, found[1].sink_slews)]:
            assert abs(a - b) < spec.REDUCTION_SHARE * spec.arc_bound(a)


def capacitor(farads):
    """A receiver of constant capacitance as a charge curve."""
    volts = np.array([-1.0, 3.0])
    return network.ChargeReceiver({edge: (volts, farads * volts) for edge in drive.EDGES})


def test_a_small_tree_is_kept_whole():
    tree = line(4, 25.0, 4e-15, sinks=(4,))
    found = network.reduced(tree, tree.capacitances, (4,))
    print(f"{len(tree.nodes)} nodes with two ports stay {found.size} nodes")
    assert not found.reduced and found.size == len(tree.nodes)


def test_a_charge_curve_of_one_slope_is_a_capacitor():
    tree = line(10, 50.0, 3e-15, sinks=(10,))
    plain = list(tree.capacitances)
    plain[10] += 12e-15
    as_capacitor = network.integrate(linear(), network.full(tree, plain, ()), (), 60e-12, "fall", HEADER)
    as_charge = network.integrate(linear(), network.full(tree, tree.capacitances, (10,)), (capacitor(12e-15),), 60e-12,
                                  "fall", HEADER)
    print(f"pin delay {as_capacitor.delay * 1e12:.4f} and {as_charge.delay * 1e12:.4f} ps")
    assert as_charge.delay == pytest.approx(as_capacitor.delay, rel=1e-3, abs=0)
    assert as_charge.slew == pytest.approx(as_capacitor.slew, rel=1e-3, abs=0)


def test_bad_arguments_fail():
    tree = line(2, 50.0, 3e-15, sinks=(2,))
    load = network.full(tree, tree.capacitances, (2,))
    with pytest.raises(network.NetworkError, match="1 receivers for 0 sinks"):
        network.integrate(linear(), network.full(tree, tree.capacitances, ()), (capacitor(1e-15),), 40e-12, "rise", HEADER)
    with pytest.raises(network.NetworkError, match="neither rise nor fall"):
        network.integrate(linear(), load, (capacitor(1e-15),), 40e-12, "up", HEADER)
    with pytest.raises(network.NetworkError, match="not a positive number"):
        network.integrate(linear(), load, (capacitor(1e-15),), 40e-12, "rise", HEADER, tolerance=0.0)


def test_crossing_on_a_parabola():
    # v = t^2 through t = 0, 1, 2 crosses 2.25 at t = 1.5, where the straight line between t = 1 and 2 says 1.4167
    found = network._crossing([0.0, 1.0, 2.0], [0.0, 1.0, 4.0], 2.25)
    print(f"crossing at {found:.6f}")
    assert found == pytest.approx(1.5, abs=1e-9)
    falling = network._crossing([0.0, 1.0, 2.0], [0.0, -1.0, -4.0], -2.25)
    assert falling == pytest.approx(1.5, abs=1e-9)


# receiver tables as the calculator takes them

SLEW_AXIS = np.array([10e-12, 40e-12, 160e-12])
FIRST = np.array([9e-15, 10e-15, 12e-15])


@pytest.mark.parametrize("slew, expected", [(25e-12, 9.5e-15), (100e-12, 11e-15), (40e-12, 10e-15),
                                            (200e-12, 12e-15 + 2e-15 * 40 / 120), (5e-12, 9e-15 - 1e-15 * 5 / 30)])
def test_first_capacitance_in_and_past_the_table(slew, expected):
    sink = calculate.Sink(None, calculate.TWO_PART_RECEIVER, None, 1e-15,
                          {"receiver_capacitance1_rise": (SLEW_AXIS, FIRST)})
    found = calculate.first_capacitance(sink, "rise", slew)
    print(f"{slew * 1e12:g} ps: {found * 1e15:.4f} fF")
    assert found == pytest.approx(expected, rel=1e-12, abs=0)


def test_two_part_charge_by_hand():
    tables = {"receiver_capacitance1_rise": (SLEW_AXIS, np.array([9e-15, 10e-15, 12e-15])),
              "receiver_capacitance2_rise": (SLEW_AXIS, np.array([15e-15, 14e-15, 13e-15])),
              "receiver_capacitance1_fall": (SLEW_AXIS, np.array([6e-15, 7e-15, 8e-15])),
              "receiver_capacitance2_fall": (SLEW_AXIS, np.array([18e-15, 19e-15, 20e-15]))}
    sink = calculate.Sink(None, calculate.TWO_PART_RECEIVER, None, 1e-15, tables)
    found = calculate.two_part(sink, HEADER, 1.8, {"rise": 40e-12, "fall": 160e-12})
    rise, fall = found.curves["rise"], found.curves["fall"]
    print(f"rise {rise}, fall {fall}")

    # rising: 10 fF to 0.9 V, 14 fF beyond; falling from 1.8 V: 8 fF to 0.9 V, 20 fF below
    assert network._charge(*rise, 0.9) == pytest.approx(9e-15, rel=1e-12, abs=0)
    assert network._charge(*rise, 1.8) - network._charge(*rise, 0.9) == pytest.approx(0.9 * 14e-15, rel=1e-12, abs=0)
    assert network._charge(*fall, 1.8) - network._charge(*fall, 0.9) == pytest.approx(0.9 * 8e-15, rel=1e-12, abs=0)
    assert network._charge(*fall, 0.9) - network._charge(*fall, 0.0) == pytest.approx(0.9 * 20e-15, rel=1e-12, abs=0)
    assert network._slope(*rise, 0.3) == pytest.approx(10e-15, rel=1e-12, abs=0)
    assert network._slope(*fall, 0.3) == pytest.approx(20e-15, rel=1e-12, abs=0)


# the study's worst case

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_study_worst_in_either_order(order):
    cases = [receiverstudy.Case("v", "d", "small", 40e-12, "rise", "pin", 101e-12, 50e-12, 100e-12, 50e-12),
             receiverstudy.Case("v", "d", "large", 40e-12, "rise", "pin", 104e-12, 50e-12, 100e-12, 50e-12)]
    cases = [cases[at] for at in order]
    found = receiverstudy.worst(cases, "delay")
    print(f"worst {found.net}, {found.share_of('delay'):.2f} of the bound")
    assert found.net == "large" and found.share_of("delay") == pytest.approx(0.8, rel=1e-9)
    assert found.share_of("delay", spec.RECEIVER_SHARE) == pytest.approx(4.0, rel=1e-9)


# the reduction on the verification nets

@pytest.mark.built
def test_reduction_against_the_whole_tree_on_every_verification_net():
    print("both bench drivers and their receivers' stages, 30 and 200 ps, both edges: reduction against the whole tree")
    from onloaddelay import cells, jobs, liberty
    from onloaddelay.benches import driver_pin
    library_path = jobs.ROOT / liberty.LIBRARIES / f"{liberty.library_name(CORNER.name)}.lib"
    library = calculate.read_library(library_path)
    tables = calculate.TABLES / CORNER.name
    worst = (0.0, "")
    for path in sorted(nets.FOLDER.glob("*.spef")):
        for driver in ("onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16"):
            tree = driver_pin.with_driver(spef.read_spef(path.read_text()), cells.cell(driver))
            sinks = calculate.sinks_of(library, tree, [library_path], tables, nets.pin_capacitances(library_path, tree))
            model = calculate.driver_model(library, driver, tables)
            loads = [calculate.load_network(tree, sinks, reduce) for reduce in (False, True)]
            for slew in driver_pin.SLEWS:
                slews = {sink.pin.node: {edge: slew for edge in drive.EDGES} for sink in sinks}
                for input_edge in drive.EDGES:
                    whole, reduced = (calculate.step_edge(model, load, modelled, slews, slew, input_edge, library)
                                      for load, modelled in loads)
                    pairs = [(whole.delay, reduced.delay), (whole.slew, reduced.slew),
                             *zip(whole.sink_delays, reduced.sink_delays), *zip(whole.sink_slews, reduced.sink_slews)]
                    share = max(abs(b - a) / (spec.REDUCTION_SHARE * spec.arc_bound(a)) for a, b in pairs)
                    if share >= worst[0]:
                        worst = (share, f"{tree.name} {driver} {slew * 1e12:g} ps {whole.edge}, {loads[1][0].size} "
                                        f"coordinates for {loads[0][0].size} nodes")
    print(f"worst {worst[0]:.3f} of the reduction share: {worst[1]}")
    assert worst[0] <= 1


# the time step on the verification nets

@pytest.mark.built
def test_halving_the_tolerance_moves_no_verification_case():
    print("both bench drivers and their receivers' stages, 30 and 200 ps: both edges in one pass at the tolerance, "
          "at half of it, and one edge a pass")
    from onloaddelay import cells, jobs, liberty
    from onloaddelay.benches import driver_pin
    library_path = jobs.ROOT / liberty.LIBRARIES / f"{liberty.library_name(CORNER.name)}.lib"
    library = calculate.read_library(library_path)
    tables = calculate.TABLES / CORNER.name
    worst = {"halved": (0.0, ""), "one edge a pass": (0.0, "")}
    for path in sorted(nets.FOLDER.glob("*.spef")):
        for driver in ("onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16"):
            tree = driver_pin.with_driver(spef.read_spef(path.read_text()), cells.cell(driver))
            sinks = calculate.sinks_of(library, tree, [library_path], tables, nets.pin_capacitances(library_path, tree))
            model = calculate.driver_model(library, driver, tables)
            load, modelled = calculate.load_network(tree, sinks)
            receivers = [sink.model for sink in modelled]
            for slew in driver_pin.SLEWS:
                coarse = network.integrate_edges(model, load, [receivers] * 2, slew, drive.EDGES, library.header)
                fine = network.integrate_edges(model, load, [receivers] * 2, slew, drive.EDGES, library.header,
                                               network.TOLERANCE * model.vdd / 2)
                alone = [network.integrate(model, load, receivers, slew, edge, library.header) for edge in drive.EDGES]
                for name, other in (("halved", fine), ("one edge a pass", alone)):
                    for a, b in zip(coarse, other):
                        pairs = [(b.delay, a.delay), (b.slew, a.slew), *zip(b.sink_delays, a.sink_delays),
                                 *zip(b.sink_slews, a.sink_slews)]
                        share = max(abs(found - reference) / spec.arc_bound(reference) for reference, found in pairs)
                        if share >= worst[name][0]:
                            worst[name] = (share, f"{tree.name} {driver} {slew * 1e12:g} ps {a.edge}, {a.steps} and "
                                                  f"{b.steps} steps")
    for name, (share, case) in worst.items():
        print(f"{name}: moved at most {share:.4f} of the 5% or 2 ps bound, at {case}")
    assert all(share <= spec.TIME_STEP_SHARE for share, _ in worst.values())
