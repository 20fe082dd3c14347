"""Calculator flags, options and one-line errors"""

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from onloaddelay import calculate, ceff, drive, jobs, ladder, moments, nets, spef, stages
from test_calculate import (CORNER, DRIVER, HEADER_LINES, LIBRARY, RECEIVER, hand_spef, linear_folder, linear_tables,
                            pin_receivers, run_main)

SECOND = "onloaddelay__buf_hvt_16"


def spef_text(name, connections, capacitors, resistors, total=None):
    """One net by hand; capacitors are (node, fF) or (node, other, fF), resistors (first, second, ohms)."""
    total = total if total is not None else sum(entry[-1] for entry in capacitors)
    lines = [f"*D_NET {name} {total:.6f}", "*CONN", *connections, "*CAP"]
    lines += [f"{at} {' '.join(map(str, entry[:-1]))} {entry[-1]:.6f}" for at, entry in enumerate(capacitors, 1)]
    lines += ["*RES", *(f"{at} {first} {second} {ohms:g}" for at, (first, second, ohms) in enumerate(resistors, 1)), "*END", ""]
    return lines


def one_net(name="hand", driver=DRIVER, receiver=RECEIVER[0], capacitors=None, resistors=None, extra_connections=()):
    capacitors = capacitors or [("driver:Y", 20.0), ("r1:A", 10.0)]
    resistors = resistors or [("driver:Y", "r1:A", 0.001)]
    connections = [f"*I driver:Y O *D {driver}", f"*I r1:A I *D {receiver}", *extra_connections]
    return "\n".join([*HEADER_LINES, "", *spef_text(name, connections, capacitors, resistors)])


# extrapolation

def test_a_slew_past_the_tables_is_flagged(linear_folder):
    index = calculate.timing_arc(calculate.read_library(LIBRARY), DRIVER, "A", "Y", "rise").delay.index_1
    inside, past = 40e-12, 2 * index[-1]
    print(f"the sample's slew index ends at {index[-1] * 1e12:g} ps: {inside * 1e12:g} ps is inside, "
          f"{past * 1e12:g} ps past it")
    for slew, expected in ((inside, False), (past, True)):
        result = calculate.calculate(LIBRARY, hand_spef(), DRIVER, slew, linear_folder)
        for row in result.rows:
            print(f"  {slew * 1e12:g} ps {row.edge}: {row.flags}")
            assert (calculate.EXTRAPOLATED in row.flags) is expected


def test_a_load_past_the_tables_is_flagged(linear_folder):
    index = calculate.timing_arc(calculate.read_library(LIBRARY), DRIVER, "A", "Y", "fall").delay.index_2
    largest = index[-1] * 1e15
    print(f"the sample's load index ends at {largest:g} fF; a lumped net of 1.2 times that")
    text = one_net(capacitors=[("driver:Y", 1.2 * largest - 10.0), ("r1:A", 10.0)])
    result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)
    assert all(calculate.EXTRAPOLATED in row.flags for row in result.rows)


def test_a_stage_past_its_table_is_flagged(tmp_path):
    print("stage tables that stop at 1.5 V of a 1.8 V supply: the ramp leaves them, so each row is flagged")
    folder = tmp_path / "short" / CORNER.name
    full = linear_tables()
    table = full.stages[0]
    kept = [at for at, level in enumerate(table.dc_volts) if level <= 1.5 + 1e-9]
    axis = [table.dc_volts[at] for at in kept]
    square = np.ix_(kept, kept)
    short = stages.StageTable(table.name, table.input, table.output, axis, table.current[square], axis,
                              *(getattr(table, name)[square] for name in stages.CAPACITANCES), table.frequency)
    stages.write_stage_tables(folder, stages.StageTables(full.cell, full.corner, full.vdd, (short,)))
    result = calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, folder)
    for row in result.rows:
        print(f"  {row.edge}: {row.flags}")
        assert calculate.EXTRAPOLATED in row.flags

    print("the same stage on its full tables is not flagged")
    model = drive.Model(full)
    edges = drive.both_edges(model, 30e-15, 40e-12, calculate.read_library(LIBRARY).header)
    assert not any(found.extrapolated for found in edges.values())


def test_bilinear_holds_its_edges_and_nothing_past_them():
    table = drive.Bilinear([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], [[[1, 2, 3], [4, 5, 6], [7, 8, 9]]], "test")
    print("inside and on the edges; then just past each edge")
    assert table.holds(0.0, 0.0) and table.holds(2.0, 1.0) and table.holds(1.3, 0.7)
    for point in ((-1e-9, 0.5), (2.0 + 1e-9, 0.5), (1.0, -1e-9), (1.0, 1.0 + 1e-9)):
        assert not table.holds(*point), point


# the ladder's order

def test_a_net_whose_three_section_ladder_is_not_positive_is_flagged(linear_folder, pin_receivers):
    # four capacitors on a line with time constants eight decades apart, found by a seeded search:
    # the three-section fit of its moments does not give them back, and neither does any lower one
    capacitors = [("driver:Y", 0.007), ("hand:1", 160.0), ("hand:2", 0.0014), ("r1:A", 2500.0)]
    resistors = [("driver:Y", "hand:1", 1.3), ("hand:1", "hand:2", 0.12), ("hand:2", "r1:A", 59000.0)]
    text = one_net(capacitors=capacitors, resistors=resistors)
    tree = spef.read_spef(text)
    loaded = nets.loaded_capacitances(tree, nets.pin_capacitances(LIBRARY, tree))
    admittance = moments.admittance(tree.parents, tree.resistances, loaded, order=7)
    scaled = ladder.moment_array(admittance, 7)
    time = abs(scaled[1]) / scaled[0]
    scaled = scaled / (scaled[0] * time ** np.arange(7))
    print("the three-section realisation of its moments is rejected")
    assert ladder.realise(scaled, 3) is None

    result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)
    print(f"timed on {result.load.sections} sections, flags {[row.flags for row in result.rows]}")
    assert result.load.sections < 3 and result.load.flagged
    assert all(calculate.LOWER_ORDER in row.flags for row in result.rows)


# a series resistor at a bare driver pin

SERIES_OHMS, SERIES_FF = 2000.0, 50.0


def series_net():
    """One resistor from a driver pin with no capacitor to a receiver pin that holds the wire's 50 fF."""
    return one_net(capacitors=[("r1:A", SERIES_FF)], resistors=[("driver:Y", "r1:A", SERIES_OHMS)])


def test_a_series_resistor_at_a_bare_pin_is_one_exact_section(linear_folder):
    tree = spef.read_spef(series_net())
    pin_capacitance = nets.pin_capacitances(LIBRARY, tree)
    total = SERIES_FF * 1e-15 + pin_capacitance[RECEIVER]
    pi, load = calculate.reduce(tree, nets.loaded_capacitances(tree, pin_capacitance))
    print(f"pi C1 {pi.c1:g} F, R {pi.r:g} ohm, C2 {pi.c2 * 1e15:.4f} fF; ladder {load}")
    assert pi.c1 == 0.0 and not pi.lumped
    assert pi.r == pytest.approx(SERIES_OHMS, rel=1e-9) and pi.c2 == pytest.approx(total, rel=1e-9, abs=0)
    assert load.sections == 1 and not load.flagged
    assert load.capacitances[0] == 0.0
    assert load.resistances[0] == pytest.approx(SERIES_OHMS, rel=1e-9)
    assert load.capacitances[1] == pytest.approx(total, rel=1e-9, abs=0)


@pytest.mark.parametrize("rd", [500.0, 5000.0])
def test_the_pin_of_a_series_resistor_by_hand(rd):
    # the source divides across rd and R at once, then the capacitor charges through both
    capacitance = 60e-15
    load = ladder.Ladder((0.0, capacitance), (SERIES_OHMS,), 1, False)
    response = ceff.response(load, rd)
    tau = (rd + SERIES_OHMS) * capacitance
    print(f"Rd {rd:g} ohm: step {rd / (rd + SERIES_OHMS):.4f} of the swing short at once, then tau {tau * 1e12:.1f} ps")
    for time in (1e-12, 30e-12, 200e-12):
        expected = 1 - rd / (rd + SERIES_OHMS) * math.exp(-time / tau)
        assert response.at(time, 0.0) == pytest.approx(expected, rel=1e-12)

    print("a ramp of 100 ps: the divided ramp plus the charging capacitor")
    ramp = 100e-12
    for time in (50e-12, 300e-12):
        share = SERIES_OHMS / (rd + SERIES_OHMS)
        expected = share * min(time / ramp, 1.0) + (1 - share) * ceff.lumped(time, tau, ramp)
        assert response.at(time, ramp) == pytest.approx(expected, rel=1e-12)


def test_ceff_and_the_stage_model_agree_on_a_series_resistor(linear_folder, pin_receivers):
    result = calculate.calculate(LIBRARY, series_net(), DRIVER, 40e-12, linear_folder)
    library = calculate.read_library(LIBRARY)
    header = library.header
    load = result.load
    print(f"timed on {load.sections} section with C1 {load.capacitances[0]:g} F")
    assert load.sections == 1 and all(row.flags == (calculate.PIN_CAPACITANCE_RECEIVER,) for row in result.rows)

    # the linear stand-in is a source behind 2 kohm, so its pin follows the Response through that Rd
    from test_calculate import STAGE_OHMS
    response = ceff.response(load, STAGE_OHMS)
    ramp = drive.ramp_time(40e-12, header)
    for row in result.rows:
        marks = header.thresholds(row.edge)
        expected = response.crossing(marks.output, ramp) - marks.input * ramp
        print(f"  {row.edge}: stage model {row.driver_delay * 1e12:.3f} ps, the Response {expected * 1e12:.3f} ps")
        assert row.driver_delay == pytest.approx(expected, abs=0.05e-12)
        assert row.ceff_ladder is not None and row.ceff_pi is not None
        assert row.ceff_ladder.capacitance == pytest.approx(row.ceff_pi.capacitance, rel=1e-6, abs=0)


# SPEF as an integrator gives it

def test_coupling_is_flagged(linear_folder):
    text = one_net(capacitors=[("driver:Y", 20.0), ("r1:A", 10.0), ("r1:A", "other:3", 4.0)])
    result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)
    print(f"flags {result.rows[0].flags}")
    assert all(calculate.COUPLING in row.flags for row in result.rows)
    plain = calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, linear_folder)
    assert not any(calculate.COUPLING in row.flags for row in plain.rows)


def two_nets():
    first = spef_text("first", [f"*I driver:Y O *D {DRIVER}", f"*I r1:A I *D {RECEIVER[0]}"],
                      [("driver:Y", 20.0), ("r1:A", 10.0)], [("driver:Y", "r1:A", 0.001)])
    second = spef_text("second", [f"*I driver2:Y O *D {DRIVER}", f"*I r2:A I *D {RECEIVER[0]}"],
                       [("driver2:Y", 60.0), ("r2:A", 10.0)], [("driver2:Y", "r2:A", 0.001)])
    return "\n".join([*HEADER_LINES, "", *first, *second])


def test_net_option_picks_one_net_and_without_it_the_nets_are_listed(tmp_path, linear_folder, capsys):
    first = calculate.calculate(LIBRARY, two_nets(), DRIVER, 40e-12, linear_folder, net="first")
    second = calculate.calculate(LIBRARY, two_nets(), DRIVER, 40e-12, linear_folder, net="second")
    print(f"first {first.rows[0].driver_delay * 1e12:.2f} ps on {first.rows[0].node}, "
          f"second {second.rows[0].driver_delay * 1e12:.2f} ps on {second.rows[0].node}")
    assert (first.net, second.net) == ("first", "second")
    assert second.rows[0].node == "driver2:Y" and second.rows[0].driver_delay > first.rows[0].driver_delay

    print("without --net: exit 2 and the list of nets")
    assert run_main(tmp_path, two_nets(), tables=linear_folder) == 2
    error = capsys.readouterr().err
    print(error)
    assert "holds 2 nets; name one with --net" in error and "  first\n  second" in error
    assert run_main(tmp_path, two_nets(), tables=linear_folder, extra=["--net", "second"]) == 0
    assert run_main(tmp_path, two_nets(), tables=linear_folder, extra=["--net", "third"]) == 2
    assert "no net third" in capsys.readouterr().err


def receiver_library(tmp_path, name, capacitance_pf, cell="other_receiver"):
    """A Liberty file of one receiver cell by hand, whose pin A takes capacitance_pf."""
    path = tmp_path / f"{name}.lib"
    path.write_text(f'library ("{name}") {{\n  capacitive_load_unit (1, pf);\n  cell ("{cell}") {{\n'
                    f'    pin ("A") {{\n      direction : input;\n      capacitance : {capacitance_pf};\n    }}\n'
                    '    pin ("Y") {\n      direction : output;\n      function : "!A";\n'
                    '      timing () {\n        related_pin : "A";\n      }\n    }\n  }\n}\n')
    return path


def test_receiver_libraries_give_pin_capacitance_in_their_order(tmp_path, linear_folder):
    small, large = receiver_library(tmp_path, "small", 0.002), receiver_library(tmp_path, "large", 0.020)
    text = one_net(receiver="other_receiver")
    print("a receiver the project library lacks fails without --receiver-lib")
    with pytest.raises(nets.NetError, match="no cell other_receiver"):
        calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)

    print("two receiver libraries that hold it: the first given wins, in both orders")
    for order, expected in (((small, large), 2e-15), ((large, small), 20e-15)):
        tree = spef.read_spef(text)
        found = nets.pin_capacitances([LIBRARY, *order], tree)
        print(f"  {[path.stem for path in order]}: {found[('other_receiver', 'A')] * 1e15:g} fF")
        assert found[("other_receiver", "A")] == pytest.approx(expected, rel=1e-12, abs=0)
        result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder, receiver_libraries=order)
        assert result.rows[0].ceff_ladder.capacitance == pytest.approx(30e-15 + expected, rel=1e-4, abs=0)

    print("the project library comes first for a cell it holds, before a receiver library that holds it too")
    rival = receiver_library(tmp_path, "rival", 0.5, cell=RECEIVER[0])
    own = nets.pin_capacitances(LIBRARY, spef.read_spef(hand_spef()))
    assert nets.pin_capacitances([LIBRARY, rival], spef.read_spef(hand_spef())) == own
    assert nets.pin_capacitances([rival, LIBRARY], spef.read_spef(hand_spef()))[RECEIVER] == pytest.approx(0.5e-12, abs=0)
    assert own[RECEIVER] < 0.1e-12


def test_a_receiver_of_no_library_fails_by_name(linear_folder):
    print("a receiver cell nokit that neither the project library nor a receiver library holds")
    with pytest.raises(nets.NetError, match="no cell nokit"):
        calculate.calculate(LIBRARY, one_net(receiver="nokit"), DRIVER, 40e-12, linear_folder)


def test_a_missing_receiver_library_fails_by_name(tmp_path, linear_folder, capsys):
    assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--receiver-lib", str(tmp_path / "none.lib")]) == 2
    assert "none.lib is missing or not a file (--receiver-lib)" in capsys.readouterr().err


def test_replacing_the_driver_is_asked_for_and_flagged(tmp_path, linear_folder, capsys):
    text = one_net(driver="sky130_fd_sc_hd__buf_2")
    print("*CONN names sky130_fd_sc_hd__buf_2, and the calculator times onloaddelay__inv_lvt_4 in its place")
    with pytest.raises(calculate.CalculateError, match="give --replace-driver"):
        calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)
    result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder, replace_driver=True)
    print(f"flags {result.rows[0].flags}")
    assert all(f"driver {DRIVER} in place of sky130_fd_sc_hd__buf_2" in row.flags for row in result.rows)
    assert run_main(tmp_path, text, tables=linear_folder, extra=["--replace-driver"]) == 0


def test_a_port_sink_takes_its_load(linear_folder, pin_receivers):
    text = one_net(extra_connections=["*P out O *L 8"], capacitors=[("driver:Y", 20.0), ("r1:A", 10.0), ("out", 5.0)],
                   resistors=[("driver:Y", "r1:A", 0.001), ("r1:A", "out", 0.001)])
    pin = nets.pin_capacitances(LIBRARY, spef.read_spef(hand_spef()))[RECEIVER]
    result = calculate.calculate(LIBRARY, text, DRIVER, 40e-12, linear_folder)
    expected = 35e-15 + pin + 8e-15
    print(f"wire 35 fF, pin {pin * 1e15:.3f} fF, port load 8 fF: Ceff {result.rows[0].ceff_ladder.capacitance * 1e15:.3f} fF")
    assert result.rows[0].ceff_ladder.capacitance == pytest.approx(expected, rel=1e-4, abs=0)
    assert not any("port" in flag for flag in result.rows[0].flags)

    print("a port without *L adds nothing and says so")
    found = calculate.calculate(LIBRARY, text.replace("*P out O *L 8", "*P out O"), DRIVER, 40e-12, linear_folder)
    assert found.rows[0].ceff_ladder.capacitance == pytest.approx(expected - 8e-15, rel=1e-4, abs=0)
    assert all("port out without load" in row.flags for row in found.rows)


# one-line errors

def test_a_negative_slew_says_so(tmp_path, linear_folder, capsys):
    for form in (["--slew", "-40ps"], ["--slew=-40ps"]):
        path = tmp_path / "net.spef"
        path.write_text(hand_spef())
        options = ["--lib", str(LIBRARY), "--spef", str(path), "--driver", DRIVER, "--tables", str(linear_folder), *form]
        print(" ".join(form))
        assert calculate.main(options) == 2
        error = capsys.readouterr().err
        assert error.strip().splitlines() == ["onloaddelay calc: slew '-40ps' is not a positive time"]


def test_csv_into_a_folder_or_a_read_only_path_fails_in_one_line_and_leaves_nothing(tmp_path, linear_folder, capsys):
    # /sys is mounted read-only, so the write fails there even for root
    folder = tmp_path / "folder"
    folder.mkdir()
    assert Path("/sys").is_dir()
    for target, message in ((folder, "is a folder"), (Path("/sys/onloaddelay.csv"), "cannot write /sys/onloaddelay.csv")):
        print(f"--csv {target}")
        assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--csv", str(target)]) == 2
        error = capsys.readouterr().err.strip().splitlines()
        print(f"  {error}")
        assert len(error) == 1 and message in error[0], error
    assert not [path.name for path in tmp_path.rglob("*.tmp")] and not list(folder.iterdir())
    assert not list(Path("/sys").glob(".onloaddelay.csv.*"))


def test_write_atomic_leaves_no_temporary_file(tmp_path):
    folder = tmp_path / "folder"
    folder.mkdir()
    print("a folder, then a path whose parent is a file")
    with pytest.raises(jobs.JobError, match="is a folder"):
        jobs.write_atomic(folder, "text")
    (tmp_path / "file").write_text("")
    with pytest.raises(jobs.JobError, match="cannot write"):
        jobs.write_atomic(tmp_path / "file" / "out.csv", "text")
    assert sorted(path.name for path in tmp_path.rglob("*")) == ["file", "folder"]


def test_a_failed_rename_leaves_no_temporary_file(tmp_path, monkeypatch):
    def refuse(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(jobs.os, "replace", refuse)
    with pytest.raises(jobs.JobError, match="cannot write .*out.csv: No space left on device"):
        jobs.write_atomic(tmp_path / "out.csv", "text")
    assert not list(tmp_path.iterdir())


def test_an_unwritable_csv_fails_before_the_calculation(tmp_path, linear_folder, monkeypatch, capsys):
    def never(*arguments, **options):
        raise AssertionError("calculated before the CSV path was checked")

    monkeypatch.setattr(calculate, "calculate", never)
    assert run_main(tmp_path, hand_spef(), tables=linear_folder, extra=["--csv", str(tmp_path)]) == 2
    assert "is a folder" in capsys.readouterr().err


@pytest.mark.parametrize("cell, message", [
    ("onloaddelay__nand2_hvt_4", "onloaddelay__nand2_hvt_4 has no stage model"),
    (DRIVER, "build them with `onloaddelay build --cells onloaddelay__inv_lvt_4 --corners tt_025C_1v80`"),
    ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_2 has no stage model")])
def test_a_driver_without_stage_tables_is_named_with_its_remedy(tmp_path, cell, message):
    (tmp_path / "empty").mkdir()
    library = calculate.read_library(LIBRARY)
    print(f"{cell}: {calculate.missing_stages(library, cell, tmp_path / 'empty' / 'x')}")
    with pytest.raises(calculate.CalculateError, match=message.replace("(", "\\(").replace("`", ".")):
        calculate.driver_model(library, cell, tmp_path / "empty")


@pytest.mark.parametrize("workers", ["-2", "0"])
def test_workers_below_one_are_refused_in_one_line(workers, capsys):
    from onloaddelay import cli
    assert cli.main(["build", f"--workers={workers}", "--corners", CORNER.name]) == 2
    error = capsys.readouterr().err.strip().splitlines()
    print(error)
    assert error == [f"onloaddelay: --workers {workers} is not a whole number of 1 or more"]
    with pytest.raises(jobs.JobError):
        jobs.check_workers(int(workers))
    assert jobs.check_workers(1) == 1


def test_a_folder_or_a_binary_file_as_input_fails_in_one_line(tmp_path, linear_folder, capsys):
    binary = tmp_path / "binary.spef"
    binary.write_bytes(bytes(range(256)) * 4)
    for option, value, message in (("--spef", tmp_path, "is missing or not a file"), ("--spef", binary, "is not a text file"),
                                   ("--lib", binary, "is not a text file")):
        options = ["--lib", str(LIBRARY), "--spef", str(tmp_path / "net.spef"), "--driver", DRIVER, "--slew", "40ps",
                   "--tables", str(linear_folder)]
        (tmp_path / "net.spef").write_text(hand_spef())
        options[options.index(option) + 1] = str(value)
        print(f"{option} {value}")
        assert calculate.main(options) == 2
        error = capsys.readouterr().err.strip().splitlines()
        assert len(error) == 1 and message in error[0], error


def pi_moments(c1, c2, r, count):
    """y1 to y_count of the pi C1, R, C2: Y = s C1 + s C2 / (1 + s R C2)."""
    found = [c1 + c2] + [(-r) ** k * c2 ** (k + 1) for k in range(1, count)]
    return np.array(found)


@pytest.mark.parametrize("share, kept", [(0.9e-9, 0.0), (-0.9e-9, 0.0), (1.1e-9, 1.1e-9), (-1.1e-9, None)])
def test_a_pin_capacitor_of_rounding_noise_is_none(share, kept):
    total, r = 100e-15, 2000.0
    print(f"C1 of {share:+.2g} of the total: {'rejected' if kept is None else f'kept as {kept:g} of it'}")
    y = pi_moments(share * total, (1 - share) * total, r, 3)
    if kept is None:
        with pytest.raises(moments.MomentError, match="negative"):
            moments.pi_model(y)
    else:
        assert moments.pi_model(y).c1 == pytest.approx(kept * total, rel=1e-3, abs=1e-30)

    # the ladder fit works in units of y1 and |y2| / y1
    time = abs(y[1]) / y[0]
    scaled = y / (y[0] * time ** np.arange(3))
    found = ladder.realise(scaled, 1)
    if kept is None:
        assert found is None
    else:
        assert found[0][0] == pytest.approx(kept, rel=1e-3, abs=1e-30)


# receiver models

def test_a_receiver_with_stage_tables_is_stepped_by_them(linear_folder, capsys):
    print("the nand2 receiver's stage tables beside the driver's: the sink takes its stages")
    stages.write_stage_tables(linear_folder, linear_tables(cell=RECEIVER[0]))
    result = calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, linear_folder)
    print(calculate.receiver_lines(result))
    assert [sink.kind for sink in result.sinks] == [calculate.STAGE_RECEIVER]
    assert all(calculate.PIN_CAPACITANCE_RECEIVER not in row.flags for row in result.rows)


def test_receiver_stage_tables_of_another_corner_fail_by_name(linear_folder):
    stages.write_stage_tables(linear_folder, linear_tables(cell=RECEIVER[0], corner="ss_n40C_1v60", vdd=1.6))
    with pytest.raises(calculate.CalculateError, match=f"{RECEIVER[0]}_stages.json holds ss_n40C_1v60 at 1.6 V"):
        calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, linear_folder)


def test_a_receiver_stage_file_without_its_pin_falls_back(linear_folder, pin_receivers):
    print("stage tables of the nand2's input B only: the sink on A takes its pin capacitance, flagged")
    tables = linear_tables(cell=RECEIVER[0])
    stages.write_stage_tables(linear_folder, replace(tables, stages=(replace(tables.stages[0], input="B"),)))
    result = calculate.calculate(LIBRARY, hand_spef(), DRIVER, 40e-12, linear_folder)
    assert [sink.kind for sink in result.sinks] == [calculate.PIN_RECEIVER]
    assert all(calculate.PIN_CAPACITANCE_RECEIVER in row.flags for row in result.rows)


@pytest.mark.built
def test_a_nand2_with_stage_tables_still_cannot_drive():
    library = calculate.read_library(LIBRARY)
    tables = calculate.TABLES / CORNER.name
    print(f"the build holds the nand2's stage tables for its receiver role: {sorted(p.name for p in tables.glob('*nand2*'))}")
    assert any(tables.glob("*nand2_hvt_4*"))
    with pytest.raises(calculate.CalculateError, match="no stage model"):
        calculate.driver_model(library, "onloaddelay__nand2_hvt_4", tables)


def test_the_command_takes_a_negative_slew_as_a_value(tmp_path, linear_folder, capsys):
    from onloaddelay import cli
    path = tmp_path / "net.spef"
    path.write_text(hand_spef())
    for form in (["--slew", "-40ps"], ["--slew=-40ps"]):
        options = ["calc", "--lib", str(LIBRARY), "--spef", str(path), "--driver", DRIVER, "--tables", str(linear_folder), *form]
        print("onloaddelay " + " ".join(options))
        assert cli.main(options) == 2
        error = capsys.readouterr().err
        assert "slew '-40ps' is not a positive time" in error and "expected one argument" not in error
