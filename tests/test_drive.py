"""Driver stages into a load"""

import math
from functools import partial

import numpy as np
import pytest
from scipy.optimize import brentq

from onloaddelay import cells, characterise, drive, jobs, kit, ladder, moments, nets, playback, spec, spef, stages

CORNER = spec.corner(spec.NOMINAL_CORNER)
HEADER = kit.read_header()
DRIVERS = playback.DRIVERS

# A 2 x 2 grid of each driver, every value between two indices of its grid in cells/grids.toml.
BETWEEN = {"onloaddelay__inv_lvt_4": characterise.Grid((30e-12, 250e-12), (3e-15, 50e-15)),
           "onloaddelay__buf_hvt_16": characterise.Grid((30e-12, 250e-12), (6e-15, 120e-15))}
ANCHORS_BETWEEN = {"sky130_fd_sc_hd__buf_8": characterise.Grid((30e-12, 250e-12), (6e-15, 120e-15)),
                   "sky130_fd_sc_hd__clkinv_4": characterise.Grid((30e-12, 250e-12), (3e-15, 50e-15))}


def share_runs(factory):
    """One run folder for every test module of the session, so each stage deck runs once."""
    return factory.getbasetemp() / "stage_runs"


def test_stage_share_is_two_and_a_half_percent():
    print(f"stage share {spec.STAGE_SHARE:g} of the bound: {100 * spec.STAGE_SHARE * spec.ARC_ERROR_FRACTION:g}% or "
          f"{spec.STAGE_SHARE * spec.ARC_ERROR_SECONDS * 1e12:g} ps")
    assert spec.STAGE_SHARE * spec.ARC_ERROR_FRACTION == pytest.approx(0.025, rel=1e-12, abs=0)
    assert spec.STAGE_SHARE * spec.arc_bound(10e-12) == pytest.approx(1.0e-12, rel=1e-12, abs=0)
    assert spec.STAGE_SHARE * spec.arc_bound(200e-12) == pytest.approx(5e-12, rel=1e-12, abs=0)


def test_receiver_share_is_one_percent():
    print(f"receiver share {spec.RECEIVER_SHARE:g} of the bound: {100 * spec.RECEIVER_SHARE * spec.ARC_ERROR_FRACTION:g}% "
          f"or {spec.RECEIVER_SHARE * spec.ARC_ERROR_SECONDS * 1e12:g} ps")
    assert spec.RECEIVER_SHARE * spec.ARC_ERROR_FRACTION == pytest.approx(0.01, rel=1e-12, abs=0)
    assert spec.RECEIVER_SHARE * spec.arc_bound(10e-12) == pytest.approx(0.4e-12, rel=1e-12, abs=0)


# a linear stage

def linear_tables(resistance, stage_capacitance, vdd=CORNER.vdd, step=0.1):
    """One non-inverting stage that delivers (Vin - Vout) / R, with a constant output capacitance and no other."""
    axis = stages.volts(vdd, step)
    grid = np.array(axis)
    current = (grid[:, None] - grid[None, :]) / resistance
    zero = np.zeros((len(axis), len(axis)))
    table = stages.StageTable("out", "in", "out", axis, current, axis, zero, zero, zero, zero + stage_capacitance,
                              stages.FREQUENCY)
    return stages.StageTables("linear", CORNER.name, vdd, (table,))


def ramp_into_rc(time, ramp, constant, vdd):
    """The closed form of a ramp from 0 to vdd over ramp seconds into R and C."""
    if time <= ramp:
        return vdd / ramp * (time - constant * (1 - math.exp(-time / constant)))
    return vdd - vdd * constant / ramp * (math.exp(ramp / constant) - 1) * math.exp(-time / constant)


def closed_form(slew, resistance, capacitance, vdd=CORNER.vdd):
    """(50% delay, 20% to 80% slew) of the ramp into RC, by root finding on the closed form."""
    ramp, constant = drive.ramp_time(slew, HEADER), resistance * capacitance
    marks = HEADER.thresholds("rise")

    def crossing(fraction):
        return brentq(lambda time: ramp_into_rc(time, ramp, constant, vdd) - fraction * vdd, 1e-18, ramp + 50 * constant,
                      xtol=1e-18, rtol=1e-14)
    return crossing(marks.output) - marks.input * ramp, crossing(marks.slew_upper) - crossing(marks.slew_lower)


@pytest.mark.parametrize("slew, resistance, capacitance", [(40e-12, 2000.0, 30e-15), (250e-12, 500.0, 200e-15),
                                                           (20e-12, 5000.0, 100e-15)])
@pytest.mark.parametrize("where", ["stage", "load"])
def test_linear_stage_into_rc_matches_the_closed_form(slew, resistance, capacitance, where):
    model = drive.Model(linear_tables(resistance, capacitance if where == "stage" else 0.0))
    load = 0.0 if where == "stage" else capacitance
    delay, transition = closed_form(slew, resistance, capacitance)
    for input_edge in drive.EDGES:
        found = drive.drive(model, load, slew, input_edge, HEADER)
        shares = [abs(found.delay - delay) / spec.arc_bound(delay), abs(found.slew - transition) / spec.arc_bound(transition)]
        print(f"{slew * 1e12:g} ps into {resistance:g} ohm and {capacitance * 1e15:g} fF in the {where}, {input_edge} input: "
              f"delay {found.delay * 1e12:.4f} against {delay * 1e12:.4f} ps, slew {found.slew * 1e12:.4f} against "
              f"{transition * 1e12:.4f} ps, shares {shares[0]:.4f} and {shares[1]:.4f}, {found.halvings} halvings")
        assert found.edge == input_edge
        assert max(shares) < drive.REFINE_SHARE


def test_linear_stage_into_a_ladder_matches_a_lumped_load_when_resistance_vanishes():
    print("a ladder of 1 mohm sections against its total as one capacitor")
    model = drive.Model(linear_tables(1000.0, 0.0))
    spread = ladder.Ladder((20e-15, 30e-15, 50e-15), (1e-3, 1e-3), 2, False)
    lumped = drive.drive(model, 100e-15, 60e-12, "rise", HEADER)
    found = drive.drive(model, spread, 60e-12, "rise", HEADER)
    print(f"delay {found.delay * 1e12:.4f} against {lumped.delay * 1e12:.4f} ps")
    assert abs(found.delay - lumped.delay) < 1e-3 * spec.arc_bound(lumped.delay)
    assert abs(found.slew - lumped.slew) < 1e-3 * spec.arc_bound(lumped.slew)


# the stepper

def test_refinement_stops_by_count():
    model = drive.Model(linear_tables(2000.0, 50e-15))
    found = drive.drive(model, 0.0, 40e-12, "rise", HEADER, points=1)
    print(f"from one point a transition: {found.halvings} halvings to a {found.step * 1e12:.4f} ps step, {found.steps} steps")
    assert found.halvings >= 2
    again = drive.drive(model, 0.0, 40e-12, "rise", HEADER, points=1, halvings=found.halvings)
    assert (again.delay, again.slew, again.halvings) == (found.delay, found.slew, found.halvings)

    print(f"one halving fewer, {found.halvings - 1}, fails")
    with pytest.raises(drive.DriveError, match=f"not settled after {found.halvings - 1} halvings"):
        drive.drive(model, 0.0, 40e-12, "rise", HEADER, points=1, halvings=found.halvings - 1)
    with pytest.raises(drive.DriveError, match="not settled after 0 halvings"):
        drive.drive(model, 0.0, 40e-12, "rise", HEADER, halvings=0)


def test_a_pass_stops_by_step_count():
    print("a pass limited to 50 steps of 0.1 ps never reaches the pin's 80%")
    model = drive.Model(linear_tables(2000.0, 50e-15))
    with pytest.raises(drive.DriveError, match="in 50 steps"):
        drive.integrate(model, 0.0, 40e-12, "rise", HEADER, 0.1e-12, limit=50)


@pytest.mark.parametrize("ramp, transition, expected", [(60e-12, 30e-12, 30e-12), (30e-12, 60e-12, 30e-12)])
def test_first_step_takes_the_shorter_time(ramp, transition, expected):
    print(f"ramp {ramp * 1e12:g} ps, transition {transition * 1e12:g} ps")
    assert drive.first_step(ramp, transition, 10) == pytest.approx(expected / 10, rel=1e-12, abs=0)


def case(delay_error, transition_error, net="long_01"):
    return drive.Case(DRIVERS[0], net, 40e-12, "rise", 100e-12 + delay_error, 200e-12 + transition_error, 100e-12, 200e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_takes_the_greater_share_in_either_order(order):
    found = [case(1e-12, 0.0, "small"), case(0.0, -6e-12, "large")]
    found = [found[at] for at in order]
    print(f"cases in the order {[entry.load for entry in found]}")
    assert drive.worst(found).load == "large"
    assert drive.worst(found).share() == pytest.approx(0.6, rel=1e-9, abs=0)
    assert drive.worst(found, spec.STAGE_SHARE).share(spec.STAGE_SHARE) == pytest.approx(0.6 / 0.5, rel=1e-9, abs=0)


@pytest.mark.parametrize("delay_error, transition_error, quantity", [(3e-12, -1e-12, "delay"), (1e-12, -9e-12, "transition")])
def test_case_share_is_the_larger_quantity(delay_error, transition_error, quantity):
    found = case(delay_error, transition_error)
    print(f"delay off {delay_error * 1e12:g} ps, slew off {transition_error * 1e12:g} ps")
    assert found.share() == found.share_of(quantity)
    with pytest.raises(drive.DriveError, match="no case"):
        drive.worst([])


# missing or garbled input

def test_garbled_tables_fail():
    good = linear_tables(1000.0, 10e-15)
    table = good.stages[0]
    print("a table with a value that is not finite")
    current = table.current.copy()
    current[3, 4] = math.nan
    with pytest.raises(drive.DriveError, match="not finite"):
        drive.Model(stages.StageTables("gap", CORNER.name, CORNER.vdd, (stages.StageTable(
            "out", "in", "out", table.dc_volts, current, table.ac_volts, table.c_in_in, table.c_in_out, table.c_out_in,
            table.c_out_out, table.frequency),)))

    print("an axis of unequal steps")
    bent = (0.0, 0.1, 0.3, *table.dc_volts[3:])
    with pytest.raises(drive.DriveError, match="equal steps"):
        drive.Model(stages.StageTables("bent", CORNER.name, CORNER.vdd, (stages.StageTable(
            "out", "in", "out", bent, table.current, table.ac_volts, table.c_in_in, table.c_in_out, table.c_out_in,
            table.c_out_out, table.frequency),)))

    print("two stages that do not chain, and no stage")
    other = stages.StageTable("next", "elsewhere", "next", *[getattr(table, name) for name in (
        "dc_volts", "current", "ac_volts", "c_in_in", "c_in_out", "c_out_in", "c_out_out", "frequency")])
    with pytest.raises(drive.DriveError, match="not out"):
        drive.Model(stages.StageTables("broken", CORNER.name, CORNER.vdd, (table, other)))
    with pytest.raises(drive.DriveError, match="no stage"):
        drive.Model(stages.StageTables("empty", CORNER.name, CORNER.vdd, ()))


def test_a_stage_that_never_crosses_zero_fails():
    print("a stage that only pulls up has no static state")
    table = linear_tables(1000.0, 10e-15).stages[0]
    model = drive.Model(stages.StageTables("up", CORNER.name, CORNER.vdd, (stages.StageTable(
        "out", "in", "out", table.dc_volts, np.abs(table.current) + 1e-6, table.ac_volts, table.c_in_in, table.c_in_out,
        table.c_out_in, table.c_out_out, table.frequency),)))
    with pytest.raises(drive.DriveError, match="does not change sign"):
        drive.drive(model, 10e-15, 40e-12, "rise", HEADER)


@pytest.mark.parametrize("load, slew, input_edge, message", [
    (-1e-15, 40e-12, "rise", "zero or more"),
    (math.nan, 40e-12, "rise", "zero or more"),
    ("10f", 40e-12, "rise", "not str"),
    (ladder.Ladder((1e-15, 2e-15), (0.0,), 1, False), 40e-12, "rise", "positive"),
    (ladder.Ladder((1e-15, 2e-15), (), 1, False), 40e-12, "rise", "2 capacitances for 0"),
    (10e-15, 0.0, "rise", "not a positive number"),
    (10e-15, math.inf, "rise", "not a positive number"),
    (10e-15, 40e-12, "up", "neither rise nor fall"),
])
def test_garbled_load_slew_or_edge_fails(load, slew, input_edge, message):
    print(f"load {load!r}, slew {slew!r}, input edge {input_edge!r}")
    model = drive.Model(linear_tables(1000.0, 10e-15))
    with pytest.raises(drive.DriveError, match=message):
        drive.drive(model, load, slew, input_edge, HEADER)


def test_missing_stage_file_fails(tmp_path):
    print("no stage tables for the driver")
    with pytest.raises(stages.StageError, match="is missing or not a file"):
        drive.Model(stages.read_stage_tables(tmp_path, DRIVERS[0]))


# against ngspice

@pytest.fixture(scope="module")
def models(tmp_path_factory):
    print("characterising the stages of both drivers")
    found, failures = stages.characterise_stages(list(DRIVERS), [CORNER.name], runs=share_runs(tmp_path_factory))
    assert not failures
    return {name: drive.Model(found[CORNER.name, name]["A"]) for name in DRIVERS}


def between_tables(folder, between, corner_name):
    """{cell: {pin: rows}} of a 2 x 2 characterisation on grids whose values all lie between the indices of cells/grids.toml."""
    for name, grid in between.items():
        full = characterise.grids()[name]
        for values, axis in ((grid.slews, full.slews), (grid.loads, full.loads)):
            assert all(min(abs(value - index) for index in axis) > 0.05 * value for value in values)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "grids", lambda: between)
        failures = characterise.characterise(list(between), [corner_name], tables=folder / "tables", runs=folder / "runs")
    assert not failures
    return {name: characterise.read_tables(folder / "tables" / corner_name, name)[0] for name in between}


@pytest.fixture(scope="module")
def nldm(tmp_path_factory):
    print("characterising both drivers on a 2 x 2 grid between their grid indices")
    found = between_tables(tmp_path_factory.mktemp("nldm"), BETWEEN, CORNER.name)
    return {name: arcs["A"] for name, arcs in found.items()}


def compare_with_nldm(models, nldm):
    """Every row of the drivers' tables against the stage model into the same lumped load, printed as shares."""
    found = []
    for name in models:
        for row in nldm[name]:
            for input_edge, edge in drive.both_edges(models[name], row["load"], row["slew"], HEADER).items():
                found.append(drive.Case(name, f"{row['load'] * 1e15:g} fF", row["slew"], edge.edge, edge.delay, edge.slew,
                                        row[f"cell_{edge.edge}"], row[f"{edge.edge}_transition"]))
    print("driver | load | slew | pin edge | delay, table, share | slew, table, share")
    for entry in found:
        print(f"{entry.driver} | {entry.load} | {entry.slew * 1e12:g} ps | {entry.edge} | "
              f"{entry.delay * 1e12:.2f}, {entry.reference_delay * 1e12:.2f}, {entry.share_of('delay'):.2f} | "
              f"{entry.transition * 1e12:.2f}, {entry.reference_transition * 1e12:.2f}, {entry.share_of('transition'):.2f}")
    worst = drive.worst(found)
    print(f"worst share of the 5% or 2 ps bound: {worst.share():.2f} ({worst.driver}, {worst.load}, "
          f"{worst.slew * 1e12:g} ps, {worst.edge})")
    return found


@pytest.mark.spice
def test_stage_model_against_the_nldm_tables(models, nldm):
    found = compare_with_nldm(models, nldm)
    assert len(found) == 16
    assert all(entry.share() <= 1 for entry in found)


@pytest.mark.spice
@pytest.mark.parametrize("corner_name", ["ss_n40C_1v60", "ff_n40C_1v80"])
def test_stage_model_against_the_nldm_tables_at_the_extreme_corners(tmp_path, corner_name):
    print(f"stages and a 2 x 2 table of both drivers at {corner_name}")
    found, failures = stages.characterise_stages(list(DRIVERS), [corner_name], runs=tmp_path / "stage_runs")
    assert not failures
    models = {name: drive.Model(found[corner_name, name]["A"]) for name in DRIVERS}
    nldm = {name: arcs["A"] for name, arcs in between_tables(tmp_path, BETWEEN, corner_name).items()}
    found = compare_with_nldm(models, nldm)
    assert len(found) == 16
    assert all(entry.share() <= 1 for entry in found)


@pytest.mark.spice
def test_anchor_stage_model_against_the_nldm_tables(tmp_path_factory):
    print(f"stages of the kit anchors from their merged netlists and a 2 x 2 table of each at {CORNER.name}")
    found, failures = stages.characterise_stages(list(ANCHORS_BETWEEN), [CORNER.name], runs=share_runs(tmp_path_factory))
    assert not failures
    models = {name: drive.Model(found[CORNER.name, name]["A"]) for name in ANCHORS_BETWEEN}
    assert [len(model.stages) for model in models.values()] == [2, 1]
    nldm = {name: arcs["A"] for name, arcs in between_tables(tmp_path_factory.mktemp("anchor_nldm"), ANCHORS_BETWEEN,
                                                             CORNER.name).items()}
    found = compare_with_nldm(models, nldm)
    assert len(found) == 16
    assert all(entry.share() <= 1 for entry in found)


def ladder_cases(tmp_path_factory, models):
    """Cases of both drivers on every verification net, the transistor driver into the same ladder in ngspice."""
    plan = []
    for path in sorted(nets.FOLDER.glob("*.spef")):
        tree = spef.read_spef(path.read_text())
        pin_capacitance = nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree)
        admittance = moments.admittance(tree.parents, tree.resistances, nets.loaded_capacitances(tree, pin_capacitance), order=7)
        reduced = ladder.ladder(admittance, sections=3)
        load = playback.reduced_load("ladder3", f"{tree.name}_ladder3", reduced)
        for name in DRIVERS:
            deck = playback.net_deck(cells.cell(name), CORNER, HEADER, tree.name, [load], playback.SLEWS,
                                     playback.time_constant(tree, pin_capacitance, name))
            job = jobs.Job("drive", name, CORNER.name, tree.name, deck,
                           partial(playback.parse_net, count=len(playback.SLEWS), names=playback.labels([load])))
            plan.append((name, tree.name, reduced, job))
    assert len(plan) == 24
    outcomes = jobs.run_all([job for *_, job in plan], runs=tmp_path_factory.mktemp("ladder_runs"))
    failed = [f"{outcome.job.cell} {outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    assert not failed

    found = []
    for (name, net, reduced, _), outcome in zip(plan, outcomes):
        for at, slew in enumerate(playback.SLEWS):
            reference = outcome.values[f"{at} ladder3 {playback.PIN}"]
            for half, (input_edge, edge) in enumerate(drive.both_edges(models[name], reduced, slew, HEADER).items()):
                assert edge.edge == playback.edges(cells.cell(name))[half]
                found.append(drive.Case(name, net, slew, edge.edge, edge.delay, edge.slew, reference[2 * half],
                                        reference[2 * half + 1]))
    return found


@pytest.mark.spice
def test_stage_model_against_the_transistor_driver_into_the_ladder(tmp_path_factory, models):
    print("both drivers into the three-section ladder of each verification net, stage model against ngspice")
    found = ladder_cases(tmp_path_factory, models)
    share = spec.STAGE_SHARE
    print(f"shares of {share:g} of the 5% or 2 ps bound")
    print("driver | net | slew | pin edge | delay error, share | slew error, share")
    for entry in found:
        print(f"{entry.driver} | {entry.load} | {entry.slew * 1e12:g} ps | {entry.edge} | "
              f"{entry.error('delay') * 1e12:+.2f} ps, {entry.share_of('delay', share):.2f} | "
              f"{entry.error('transition') * 1e12:+.2f} ps, {entry.share_of('transition', share):.2f}")
    for name in DRIVERS:
        worst = drive.worst((entry for entry in found if entry.driver == name), share)
        print(f"{name}: worst {worst.share(share):.2f} of the stage share ({worst.load}, {worst.slew * 1e12:g} ps, {worst.edge})")
    misses = [entry for entry in found if entry.share(share) > 1]
    assert len(found) == 96
    assert not misses, f"{len(misses)} cases miss the stage share"
