"""Driver-pin calculator"""

import csv
import math
from functools import partial

import numpy as np
import pytest
from scipy.optimize import brentq

from onloaddelay import calculate, cells, drive, jobs, kit, nets, playback, spec, spef, stages

CORNER = spec.corner(spec.NOMINAL_CORNER)
LIBRARY = nets.SAMPLE_LIBRARY
DRIVER = "onloaddelay__inv_lvt_4"
RECEIVER = ("onloaddelay__nand2_hvt_4", "A")
STAGE_OHMS = 2000.0
WIRE = (20e-15, 10e-15)

HEADER_LINES = ['*SPEF "IEEE 1481-1998"', '*DESIGN "hand"', '*DATE "not recorded"', '*VENDOR "onloaddelay"',
                '*PROGRAM "by hand"', '*VERSION "1"', '*DESIGN_FLOW "PIN_CAP NONE"', "*DIVIDER /", "*DELIMITER :",
                "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY"]


def hand_spef(driver=DRIVER, receiver=RECEIVER[0]):
    """A lumped net by hand: 20 fF at the driver pin, a milliohm, and 10 fF at one receiver pin."""
    return "\n".join([*HEADER_LINES, "", "*D_NET hand 30.000", "*CONN", f"*I driver:Y O *D {driver}",
                      f"*I r1:A I *D {receiver}", "*CAP", "1 driver:Y 20.000", "2 r1:A 10.000", "*RES",
                      "1 driver:Y r1:A 0.001", "*END", ""])


def linear_tables(cell=DRIVER, corner=CORNER.name, vdd=CORNER.vdd, resistance=STAGE_OHMS, step=0.1):
    """A linear stand-in: one non-inverting stage that delivers (Vin - Vout) / R and has no capacitance."""
    axis = stages.volts(vdd, step)
    grid = np.array(axis)
    current = (grid[:, None] - grid[None, :]) / resistance
    zero = np.zeros((len(axis), len(axis)))
    table = stages.StageTable("out", "A", "out", axis, current, axis, zero, zero, zero, zero, stages.FREQUENCY)
    return stages.StageTables(cell, corner, vdd, (table,))


@pytest.fixture
def pin_receivers(monkeypatch):
    """Receivers at their pin capacitance, whatever receiver tables the sample library holds."""
    monkeypatch.setattr(calculate, "receiver_tables", lambda paths, cell, pin: None)


@pytest.fixture
def linear_folder(tmp_path):
    folder = tmp_path / "tables" / CORNER.name
    stages.write_stage_tables(folder, linear_tables())
    return folder


def closed_form(slew, constant, vdd=CORNER.vdd):
    """(50% delay, 20% to 80% slew) of a straight 20% to 80% ramp of slew into one RC time constant."""
    ramp = slew / (0.8 - 0.2)

    def level(time):
        if time <= ramp:
            return vdd / ramp * (time - constant * (1 - math.exp(-time / constant)))
        return vdd - vdd * constant / ramp * (math.exp(ramp / constant) - 1) * math.exp(-time / constant)

    def crossing(fraction):
        return brentq(lambda time: level(time) - fraction * vdd, 1e-18, ramp + 50 * constant, xtol=1e-18, rtol=1e-14)
    return crossing(0.5) - 0.5 * ramp, crossing(0.8) - crossing(0.2)


# one net by hand

@pytest.mark.parametrize("slew", [40e-12, 250e-12])
def test_linear_stage_into_a_lumped_net_matches_the_closed_form(linear_folder, pin_receivers, slew):
    header = calculate.read_library(LIBRARY).header
    print("the sample Liberty's thresholds are 50%, 20% and 80% with no derate")
    assert [header.input_threshold_pct_rise, header.output_threshold_pct_fall, header.slew_lower_threshold_pct_rise,
            header.slew_upper_threshold_pct_fall, header.slew_derate_from_library] == [50, 50, 20, 80, 1]

    # add the receiver's pin capacitance once
    pin = nets.pin_capacitances(LIBRARY, spef.read_spef(hand_spef()))[RECEIVER]
    total = sum(WIRE) + pin
    delay, transition = closed_form(slew, STAGE_OHMS * total)
    twice = closed_form(slew, STAGE_OHMS * (total + pin))
    print(f"{slew * 1e12:g} ps into {STAGE_OHMS:g} ohm and {total * 1e15:.3f} fF (pin {pin * 1e15:.3f} fF): "
          f"delay {delay * 1e12:.3f} ps, slew {transition * 1e12:.3f} ps; with the pin added twice "
          f"{twice[0] * 1e12:.3f} ps and {twice[1] * 1e12:.3f} ps")

    found = calculate.calculate(LIBRARY, hand_spef(), DRIVER, slew, linear_folder)
    assert [row.edge for row in found.rows] == ["rise", "fall"]
    for row in found.rows:
        shares = [abs(row.driver_delay - delay) / spec.arc_bound(delay),
                  abs(row.driver_slew - transition) / spec.arc_bound(transition)]
        print(f"{row.edge}: delay {row.driver_delay * 1e12:.3f} ps, slew {row.driver_slew * 1e12:.3f} ps, shares "
              f"{shares[0]:.4f} and {shares[1]:.4f}")
        assert row.node == "driver:Y"
        assert row.input_edge == row.edge
        assert row.flags == (calculate.PIN_CAPACITANCE_RECEIVER,)
        assert max(shares) < drive.REFINE_SHARE
        assert abs(row.driver_delay - twice[0]) > 10 * drive.REFINE_SHARE * spec.arc_bound(delay)


# input slew

@pytest.mark.parametrize("text, seconds", [("40ps", 40e-12), ("0.04ns", 40e-12), ("250PS", 250e-12), ("4e1ps", 40e-12),
                                           (" 40 ps ", 40e-12), (".2ns", 200e-12)])
def test_slew_parser_reads_a_number_and_its_unit(text, seconds):
    print(f"'{text}' is {seconds * 1e12:g} ps")
    assert calculate.parse_slew(text) == pytest.approx(seconds, rel=1e-12, abs=0)


@pytest.mark.parametrize("text, message", [("forty ps", "not a number with a unit"), ("40p s", "not a number"),
                                           ("-40ps", "not a positive time"), ("40ms", "not one of ps, ns"),
                                           ("40pss", "not one of"), ("0ps", "not a positive time"), ("", "not a number")])
def test_garbled_slew_fails_by_name(text, message):
    print(f"'{text}'")
    with pytest.raises(calculate.CalculateError, match=message):
        calculate.parse_slew(text)


@pytest.mark.parametrize("text", ["40", "0.04"])
def test_slew_without_a_unit_fails(text):
    print(f"'{text}' has no unit")
    with pytest.raises(calculate.CalculateError, match="has no unit"):
        calculate.parse_slew(text)


# named errors

def run_main(tmp_path, spef_text, driver=DRIVER, tables=None, extra=()):
    path = tmp_path / "net.spef"
    path.write_text(spef_text)
    options = ["--lib", str(LIBRARY), "--spef", str(path), "--driver", driver, "--slew", "40ps"]
    options += ["--tables", str(tables)] if tables is not None else []
    return calculate.main([*options, *extra])


def test_receiver_cell_missing_from_the_liberty_fails_by_name(tmp_path, linear_folder, capsys):
    print("a receiver of cell sky130_fd_sc_hd__inv_2, which the library does not hold")
    with pytest.raises(nets.NetError, match="no cell sky130_fd_sc_hd__inv_2"):
        calculate.calculate(LIBRARY, hand_spef(receiver="sky130_fd_sc_hd__inv_2"), DRIVER, 40e-12, linear_folder)
    assert run_main(tmp_path, hand_spef(receiver="sky130_fd_sc_hd__inv_2"), tables=linear_folder) == 2
    assert "no cell sky130_fd_sc_hd__inv_2" in capsys.readouterr().err


def test_driver_cell_missing_from_the_liberty_fails_by_name(tmp_path, linear_folder, capsys):
    print("the driver onloaddelay__inv_lvt_8, on *CONN and asked for, is not in the library")
    with pytest.raises(calculate.CalculateError, match="no cell onloaddelay__inv_lvt_8 \\(the driver\\)"):
        calculate.calculate(LIBRARY, hand_spef(driver="onloaddelay__inv_lvt_8"), "onloaddelay__inv_lvt_8", 40e-12,
                            linear_folder)
    assert run_main(tmp_path, hand_spef(driver="onloaddelay__inv_lvt_8"), "onloaddelay__inv_lvt_8", linear_folder) == 2
    assert "no cell onloaddelay__inv_lvt_8" in capsys.readouterr().err


def test_driver_other_than_the_spef_names_fails(linear_folder):
    print("*CONN names inv_lvt_4, and buf_hvt_16 is asked for")
    with pytest.raises(calculate.CalculateError, match="names driver cell onloaddelay__inv_lvt_4 .* not the driver "
                                                       "onloaddelay__buf_hvt_16"):
        calculate.calculate(LIBRARY, hand_spef(), "onloaddelay__buf_hvt_16", 40e-12, linear_folder)


def test_stage_tables_of_another_corner_fail_by_name(tmp_path, capsys):
    print("stage tables of ss_n40C_1v60 beside the tt_025C_1v80 library")
    folder = tmp_path / "tables" / "ss_n40C_1v60"
    stages.write_stage_tables(folder, linear_tables(corner="ss_n40C_1v60", vdd=1.6))
    with pytest.raises(calculate.CalculateError, match="holds corner ss_n40C_1v60, but .* is tt_025C_1v80"):
        calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, folder)
    assert run_main(tmp_path, hand_spef(), tables=folder) == 2
    assert "holds corner ss_n40C_1v60" in capsys.readouterr().err

    print("tables named for the corner but at another supply")
    stages.write_stage_tables(tmp_path / "wrong", linear_tables(vdd=1.6))
    with pytest.raises(calculate.CalculateError, match="at 1.6 V, but .* at 1.8 V"):
        calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, tmp_path / "wrong")


def test_missing_stage_tables_fail_by_name(tmp_path, capsys):
    print("an empty tables folder")
    (tmp_path / "empty").mkdir()
    with pytest.raises(calculate.CalculateError, match=f"{DRIVER}_stages.json is missing\\); build them with"):
        calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, tmp_path / "empty")
    assert run_main(tmp_path, hand_spef(), tables=tmp_path / "empty") == 2
    assert f"{DRIVER}_stages.json is missing" in capsys.readouterr().err


def test_missing_liberty_and_spef_fail_by_name(tmp_path, capsys):
    print("no Liberty, then no SPEF")
    with pytest.raises(calculate.CalculateError, match="nowhere.lib is missing"):
        calculate.read_library(tmp_path / "nowhere.lib")
    assert calculate.main(["--lib", str(LIBRARY), "--spef", str(tmp_path / "nowhere.spef"), "--driver", DRIVER,
                           "--slew", "40ps"]) == 2
    assert "nowhere.spef is missing" in capsys.readouterr().err


# the library's corner

def test_corner_from_the_operating_conditions_and_the_default_tables():
    library = calculate.read_library(LIBRARY)
    print(f"{LIBRARY.name}: corner {library.corner}, {library.vdd:g} V")
    assert (library.corner, library.vdd) == (CORNER.name, CORNER.vdd)
    assert calculate.stage_folder(library) == jobs.ROOT / "build" / "tables" / CORNER.name


def test_corner_from_the_library_name_and_a_conflict(tmp_path):
    text = LIBRARY.read_text()
    print("without default_operating_conditions the name onloaddelay__CORNER gives the corner")
    bare = tmp_path / "bare.lib"
    bare.write_text(text.replace('  default_operating_conditions : "tt_025C_1v80";\n', ""))
    assert calculate.read_library(bare).corner == CORNER.name

    print("a library named for one corner whose operating conditions name another")
    other = tmp_path / "other.lib"
    other.write_text(text.replace('library ("onloaddelay__tt_025C_1v80")', 'library ("onloaddelay__ss_n40C_1v60")'))
    with pytest.raises(calculate.CalculateError, match="tt_025C_1v80 differs from the library name onloaddelay__ss_n40C_1v60"):
        calculate.read_library(other)


# output

def test_csv_holds_the_driver_pin_rows_and_the_computed_columns(tmp_path, linear_folder, pin_receivers, capsys):
    target = tmp_path / "out.csv"
    assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--csv", str(target)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    with open(target, newline="") as stream:
        reader = csv.DictReader(stream)
        rows = list(reader)
    assert tuple(reader.fieldnames) == calculate.COLUMNS
    flag = calculate.PIN_CAPACITANCE_RECEIVER
    assert [(row["node"], row["edge"], row["flags"]) for row in rows] == [
        ("driver:Y", "rise", flag), ("driver:Y", "fall", flag), ("r1:A", "rise", flag), ("r1:A", "fall", flag)]
    drivers, sinks = rows[:2], rows[2:]

    print("the printout names the receiver model of each sink")
    assert f"receiver r1:A ({RECEIVER[0]} A): its pin capacitance ({flag})" in printed
    assert all(float(row["driver_delay_ps"]) > 0 and float(row["driver_slew_ps"]) > 0 for row in drivers)
    assert all(row[name] == "" for row in drivers for name in calculate.SINK_COLUMNS)
    assert all(row[name] == "" for row in sinks for name in calculate.DRIVER_COLUMNS)

    print("a milliohm delays nothing: each sink takes the pin's arrival and slew, and its Elmore delay by hand")
    receiver = nets.pin_capacitances(LIBRARY, spef.read_spef(hand_spef()))[RECEIVER]
    for driver, sink in zip(drivers, sinks):
        print(f"  {sink['edge']}: sink {sink['arrival_ps']} and {sink['slew_ps']} ps, pin {driver['driver_delay_ps']} and "
              f"{driver['driver_slew_ps']} ps, elmore {sink['elmore_ps']} ps, s2p {sink['s2p_ps']} ps")
        assert float(sink["arrival_ps"]) == pytest.approx(float(driver["driver_delay_ps"]), rel=0, abs=2e-3)
        # the stepper takes its crossings on one parabola, the S2P route on the waveform cut on such parabolas
        assert float(sink["slew_ps"]) == pytest.approx(float(driver["driver_slew_ps"]), rel=0, abs=0.05)
        assert float(sink["s2p_ps"]) == pytest.approx(0.0, rel=0, abs=2e-3)
        assert float(sink["elmore_ps"]) == pytest.approx(0.001 * (WIRE[1] + receiver) * 1e12, rel=0, abs=1e-3)

    print("the printout says what is not computed")
    assert "Not computed in this release" in printed
    assert all(column in printed for column in calculate.NOT_COMPUTED)
    assert not set(calculate.NOT_COMPUTED) & set(reader.fieldnames)


def test_ceff_columns_of_an_unshielded_net_by_hand(tmp_path, linear_folder):
    target = tmp_path / "out.csv"
    assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--csv", str(target)]) == 0
    with open(target, newline="") as stream:
        rows = {row["edge"]: row for row in csv.DictReader(stream) if row["node"] == "driver:Y"}

    # A milliohm shields nothing, so Ceff is the wire and the receiver's first capacitance of the pin's edge at
    # the pin's slew, which the sink shares.
    tables = calculate.receiver_tables([LIBRARY], *RECEIVER)
    library = calculate.read_library(LIBRARY)
    for edge, row in rows.items():
        first = tables[f"receiver_capacitance1_{edge}"] if tables else None
        receiver = (np.interp(float(row["driver_slew_ps"]) * 1e-12, *first) if first
                    else nets.pin_capacitances(LIBRARY, spef.read_spef(hand_spef()))[RECEIVER])
        total = sum(WIRE) + receiver
        print(f"{edge}: receiver {receiver * 1e15:.3f} fF ({'first capacitance' if first else 'pin capacitance'})")
        arc = calculate.timing_arc(library, DRIVER, "A", "Y", edge)
        delay = arc.delay.lookup(40e-12, total).value
        transition = arc.transition.lookup(40e-12, total).value
        print(f"{edge}: Ceff {row['ceff_pi_ff']} and {row['ceff_ladder_ff']} fF against {total * 1e15:.3f} fF; "
              f"delay {row['ceff_delay_ps']} ps against the table's {delay * 1e12:.3f} ps")
        assert float(row["ceff_pi_ff"]) == pytest.approx(total * 1e15, rel=1e-4, abs=0)
        assert float(row["ceff_ladder_ff"]) == pytest.approx(total * 1e15, rel=1e-4, abs=0)
        assert float(row["ceff_delay_ps"]) == pytest.approx(delay * 1e12, abs=2e-3)
        assert float(row["ceff_slew_ps"]) == pytest.approx(transition * 1e12, abs=2e-3)
        assert int(row["ceff_pi_passes"]) >= 1 and int(row["ceff_ladder_passes"]) >= 1


def test_a_ceff_that_fails_leaves_its_cells_empty_and_exits_one(tmp_path, linear_folder, monkeypatch, capsys):
    def no_ramp(arc, slew, load):
        raise calculate.ceff.NoRampError(f"{arc.name}: no Thevenin ramp (stand-in)")

    print("the Ceff iteration fails on every load: the rows stay, the Ceff cells are empty and the reason is a flag")
    monkeypatch.setattr(calculate.ceff, "iterate", no_ramp)
    target = tmp_path / "out.csv"
    assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--csv", str(target)]) == 1
    printed = capsys.readouterr()
    print(printed.err)
    assert "hand: the Ceff iteration failed" in printed.err
    with open(target, newline="") as stream:
        rows = [row for row in csv.DictReader(stream) if row["node"] == "driver:Y"]
    assert len(rows) == 2
    for row in rows:
        assert all(row[name] == "" for name in calculate.COLUMNS if name.startswith("ceff_"))
        assert "no Ceff on the pi" in row["flags"] and "no Ceff on the ladder" in row["flags"]
        assert float(row["driver_delay_ps"]) > 0


# against ngspice

@pytest.mark.spice
def test_real_net_against_the_transistor_driver(tmp_path):
    name = "long_04"
    print(f"{DRIVER} stage tables at {CORNER.name}")
    found, failures = stages.characterise_stages([DRIVER], [CORNER.name], tables=tmp_path / "tables",
                                                 runs=tmp_path / "stage_runs")
    assert not failures

    print(f"the calculator on {name} from the committed Liberty sample")
    text = (nets.FOLDER / f"{name}.spef").read_text()
    slew = calculate.parse_slew("40ps")
    result = calculate.calculate(LIBRARY, text, DRIVER, slew, tmp_path / "tables" / CORNER.name)

    print("the transistor driver on the full tree in ngspice")
    tree = spef.read_spef(text)
    pin_capacitance = nets.pin_capacitances(LIBRARY, tree)
    load = playback.tree_load(tree, pin_capacitance)
    cell = cells.cell(DRIVER)
    deck = playback.net_deck(cell, CORNER, kit.read_header(), name, [load], (slew,),
                             playback.time_constant(tree, pin_capacitance, DRIVER))
    job = jobs.Job("calculate", DRIVER, CORNER.name, name, deck,
                   partial(playback.parse_net, count=1, names=playback.labels([load])))
    outcome = jobs.run_all([job], runs=tmp_path / "runs")[0]
    assert outcome.error is None
    reference = outcome.values[f"0 tree {playback.PIN}"]

    rows = {row.input_edge: row for row in result.rows}
    for half, input_edge in enumerate(drive.EDGES):
        row = rows[input_edge]
        case = drive.Case(DRIVER, name, slew, row.edge, row.driver_delay, row.driver_slew, reference[2 * half],
                          reference[2 * half + 1])
        print(f"{input_edge} input, pin {row.edge}: delay {case.delay * 1e12:.2f} against {case.reference_delay * 1e12:.2f} ps, "
              f"share {case.share_of('delay'):.3f}; slew {case.transition * 1e12:.2f} against "
              f"{case.reference_transition * 1e12:.2f} ps, share {case.share_of('transition'):.3f}")
        assert row.edge == playback.edges(cell)[half]
        assert case.share() <= 1
