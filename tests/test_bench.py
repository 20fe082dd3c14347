"""Driver-pin bench"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from onloaddelay import calculate, cells, characterise, drive, jobs, kit, liberty, nets, spec, spef, stages
from onloaddelay.benches import driver_pin

CORNER = spec.corner(spec.NOMINAL_CORNER)
DRIVER = "onloaddelay__inv_lvt_4"
CELL_FILE = jobs.ROOT / "cells" / f"{DRIVER}.spice"


def case(delay, reference_delay, transition=200e-12, reference_transition=200e-12, net="long_01"):
    return drive.Case(DRIVER, net, 30e-12, "fall", delay, transition, reference_delay, reference_transition)


# shares

def ceff_case(delay, reference, net="long_04"):
    return driver_pin.CeffCase(net, 30e-12, "fall", delay, reference)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_shares_take_each_quantity_over_every_case_in_either_order(order):
    found = [case(103e-12, 100e-12, 190e-12, 200e-12, "delay_worst"), case(100.5e-12, 100e-12, 212e-12, 200e-12, "slew_worst")]
    ceff_found = [ceff_case(104e-12, 100e-12, "smaller"), ceff_case(88e-12, 100e-12, "larger")]
    sink_found = [case(310e-12, 300e-12, 200e-12, 200e-12, "r1 arrival_worst"),
                  case(300e-12, 300e-12, 207e-12, 200e-12, "r2 slew_worst")]
    found, ceff_found = [found[at] for at in order], [ceff_found[at] for at in order]
    sink_found = [sink_found[at] for at in order]
    print(f"cases in the order {[entry.load for entry in found]}, {[entry.load for entry in ceff_found]} and "
          f"{[entry.load for entry in sink_found]}")
    shares = driver_pin.worst_shares(found, ceff_found, sink_found)
    print(shares)
    assert shares["delay"] == pytest.approx(3 / 5, rel=1e-9, abs=0)
    assert shares["transition"] == pytest.approx(12 / 10, rel=1e-9, abs=0)
    assert shares["ceff_delay"] == pytest.approx(12 / 10, rel=1e-9, abs=0)
    assert shares["sink_arrival"] == pytest.approx(10 / 15, rel=1e-9, abs=0)
    assert shares["sink_slew"] == pytest.approx(7 / 10, rel=1e-9, abs=0)


@pytest.mark.parametrize("reference, error, expected", [
    (100e-12, 4.99e-12, 0.998), (100e-12, -5.01e-12, 1.002),
    (20e-12, 1.99e-12, 0.995), (20e-12, -2.01e-12, 1.005),
])
def test_share_is_the_error_over_five_percent_or_two_picoseconds(reference, error, expected):
    branch = "5%" if spec.ARC_ERROR_FRACTION * reference > spec.ARC_ERROR_SECONDS else "2 ps"
    print(f"{error * 1e12:+g} ps on {reference * 1e12:g} ps, the {branch} branch")
    off = case(reference + error, reference, reference + error, reference)
    shares = driver_pin.worst_shares([off], [ceff_case(reference, reference)], [off])
    for quantity in ("delay", "transition", "sink_arrival", "sink_slew"):
        assert shares[quantity] == pytest.approx(expected, rel=1e-9, abs=0)
        assert (shares[quantity] <= 1) == (expected < 1)


@pytest.mark.parametrize("reference, error, expected", [
    (100e-12, 9.99e-12, 0.999), (100e-12, -10.01e-12, 1.001),
    (30e-12, 3.99e-12, 0.9975), (30e-12, -4.01e-12, 1.0025),
])
def test_ceff_share_is_the_error_over_ten_percent_or_four_picoseconds(reference, error, expected):
    branch = "10%" if spec.CEFF_ERROR_FRACTION * reference > spec.CEFF_ERROR_SECONDS else "4 ps"
    print(f"Ceff delay {error * 1e12:+g} ps on {reference * 1e12:g} ps, the {branch} branch")
    shares = driver_pin.worst_shares([case(reference, reference)], [ceff_case(reference + error, reference)],
                                     [case(reference, reference)])
    assert shares["ceff_delay"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert (shares["ceff_delay"] <= 1) == (expected < 1)


def test_figures_are_printed_as_name_and_number():
    lines = driver_pin.figure_lines({"delay": 0.25, "transition": 1.5, "ceff_delay": 0.75, "sink_arrival": 0.5,
                                     "sink_slew": 1.25})
    print(lines)
    assert lines == ["pin_delay_share = 0.2500", "pin_slew_share = 1.5000", "ceff_delay_share = 0.7500",
                     "sink_arrival_share = 0.5000", "sink_slew_share = 1.2500"]
    for found, ceff_found, sink_found in (([], [ceff_case(1e-10, 1e-10)], [case(1e-10, 1e-10)]),
                                          ([case(1e-10, 1e-10)], [], [case(1e-10, 1e-10)]),
                                          ([case(1e-10, 1e-10)], [ceff_case(1e-10, 1e-10)], [])):
        with pytest.raises(driver_pin.BenchError, match="no case"):
            driver_pin.worst_shares(found, ceff_found, sink_found)


def test_bench_slews_lie_between_the_grid_indices():
    for name in ("onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16"):
        axis = characterise.grids()[name].slews
        for slew in driver_pin.SLEWS:
            nearest = min(axis, key=lambda index: abs(slew - index) / index)
            print(f"{name}: {slew * 1e12:g} ps, nearest index {nearest * 1e12:.4g} ps")
            assert abs(slew - nearest) / nearest >= nets.GRID_MARGIN


# nets and decks

def test_each_net_is_driven_by_the_bench_cell():
    trees = driver_pin.read_nets(nets.FOLDER, cells.cell("onloaddelay__buf_hvt_16"))
    print(f"{len(trees)} nets, roots {sorted({tree.nodes[0] for tree in trees})}")
    assert len(trees) == 12
    for tree in trees:
        original = spef.read_spef((nets.FOLDER / f"{tree.name}.spef").read_text())
        assert (tree.driver.cell, tree.driver.pin, tree.nodes[0]) == ("onloaddelay__buf_hvt_16", "X", "driver:X")
        assert tree.receivers == original.receivers and tree.capacitances == original.capacitances


def test_a_named_net_is_read_alone():
    trees = driver_pin.read_nets(nets.FOLDER, cells.cell("onloaddelay__buf_hvt_16"), ["long_04"])
    print(f"read {[tree.name for tree in trees]}, {len(trees[0].nodes)} nodes")
    assert [tree.name for tree in trees] == ["long_04"]
    assert trees[0].capacitances == spef.read_spef((nets.FOLDER / "long_04.spef").read_text()).capacitances


def test_subcircuit_is_found_through_the_netlist_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f'* The cells of bench driver_pin_inv\n.include "{CELL_FILE}"')
    text = driver_pin.subcircuit(netlist, DRIVER)
    print(text)
    assert text.startswith(f".subckt {DRIVER} ") and text.rstrip().endswith(".ends")
    with pytest.raises(driver_pin.BenchError, match="holds no .subckt onloaddelay__buf_hvt_16"):
        driver_pin.subcircuit(netlist, "onloaddelay__buf_hvt_16")


def test_deck_takes_signoffs_header_and_netlist(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(f'.include "{CELL_FILE}"\n')
    cell = cells.cell(DRIVER)
    library = calculate.read_library(nets.SAMPLE_LIBRARY)
    tree = driver_pin.with_driver(spef.read_spef((nets.FOLDER / "short_01.spef").read_text()), cell)
    text = driver_pin.subcircuit(netlist, DRIVER)
    deck, _ = driver_pin.net_deck(cell, CORNER, library, tree, nets.pin_capacitances(nets.SAMPLE_LIBRARY, tree), text,
                                  header, netlist)
    print(deck[:400])
    assert f'.include "{header}"' in deck and f'.include "{netlist}"' in deck
    assert not any(line in deck for line in kit.model_lines(CORNER.process) if line.startswith(".include"))
    assert ".subckt onloaddelay__inv_lvt_4" not in deck


# failures

def linear_tables(vdd=CORNER.vdd, resistance=2000.0, step=0.1):
    """An inverting linear stand-in, (vdd - Vin - Vout) / R, so its pin edges are those of the inverter."""
    axis = stages.volts(vdd, step)
    grid = np.array(axis)
    zero = np.zeros((len(axis), len(axis)))
    current = ((vdd - grid)[:, None] - grid[None, :]) / resistance
    table = stages.StageTable("out", "A", "out", axis, current, axis, zero, zero, zero, zero, stages.FREQUENCY)
    return stages.StageTables(DRIVER, CORNER.name, vdd, (table,))


@pytest.fixture
def bench_files(tmp_path):
    """A Liberty folder, stage tables of a linear stand-in, one net, and what signoff would set, all under tmp_path."""
    libraries, tables, folder, run = (tmp_path / name for name in ("lib", "tables", "nets", "run"))
    for made in (libraries, folder, run):
        made.mkdir()
    shutil.copy(nets.SAMPLE_LIBRARY, libraries / f"{liberty.library_name(CORNER.name)}.lib")
    stages.write_stage_tables(tables / CORNER.name, linear_tables())
    shutil.copy(nets.FOLDER / "short_01.spef", folder)
    (run / "cells.spice").write_text(f'* The cells of bench driver_pin_inv\n.include "{CELL_FILE}"')
    (run / "header.spice").write_text(f"* {CORNER.name}\n" + "\n".join(kit.model_lines(CORNER.process)) + "\n")
    environment = {"SIGNOFF_CORNER": CORNER.name, "SIGNOFF_PROCESS": CORNER.process, "SIGNOFF_VDD": f"{CORNER.vdd:g}",
                   "SIGNOFF_TEMP": f"{CORNER.temp:g}", "SIGNOFF_DIR": str(run),
                   "SIGNOFF_HEADER": str(run / "header.spice"), "SIGNOFF_NETLIST": str(run / "cells.spice")}
    options = ["--cell", DRIVER, "--lib", str(libraries), "--tables", str(tables), "--nets", str(folder)]
    return options, environment, run


@pytest.mark.spice
def test_a_failed_simulation_exits_non_zero(bench_files, capsys):
    options, environment, run = bench_files
    print("a header with no device models, so ngspice knows no sky130_fd_pr device")
    (run / "header.spice").write_text(f"* {CORNER.name} without models\n")
    status = driver_pin.main(options, environment)
    printed = capsys.readouterr()
    print(printed.out[-600:], printed.err[-600:])
    assert status == driver_pin.FAILED
    assert "1 of 1 net runs failed" in printed.err
    assert "pin_delay_share" not in printed.out


@pytest.mark.spice
def test_the_bench_runs_on_a_stand_in_and_prints_every_figure(bench_files, capsys):
    options, environment, _ = bench_files
    print("the linear stand-in against the transistor driver: figures are printed, whatever their size")
    assert driver_pin.main(options, environment) == driver_pin.DONE
    printed = capsys.readouterr().out
    print(printed[-800:])
    figures = [line for line in printed.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in figures] == ["pin_delay_share", "pin_slew_share", "ceff_delay_share",
                                                          "sink_arrival_share", "sink_slew_share",
                                                          "s2p_sink_arrival_share", "s2p_sink_slew_share"]
    assert all(float(line.split(" = ")[1]) > 0 for line in figures)


def test_a_missing_liberty_exits_with_its_name(bench_files, capsys):
    options, environment, _ = bench_files
    (Path(options[3]) / f"{liberty.library_name(CORNER.name)}.lib").unlink()
    assert driver_pin.main(options, environment) == driver_pin.STOPPED
    message = capsys.readouterr().err
    print(message)
    assert f"{liberty.library_name(CORNER.name)}.lib is missing" in message


def test_a_missing_stage_file_exits_with_its_name(bench_files, capsys):
    options, environment, _ = bench_files
    stages.remove_stage_tables(Path(options[5]) / CORNER.name, DRIVER)
    assert driver_pin.main(options, environment) == driver_pin.STOPPED
    message = capsys.readouterr().err
    print(message)
    assert f"{DRIVER}_stages.json" in message


def test_stage_tables_of_another_corner_exit_with_both_names(bench_files, capsys):
    options, environment, _ = bench_files
    stages.write_stage_tables(Path(options[5]) / CORNER.name,
                              stages.StageTables(DRIVER, "ss_n40C_1v60", 1.6, linear_tables(1.6).stages))
    assert driver_pin.main(options, environment) == driver_pin.STOPPED
    message = capsys.readouterr().err
    print(message)
    assert "holds corner ss_n40C_1v60" in message and CORNER.name in message


def test_an_unknown_net_exits_with_its_name(bench_files, capsys):
    options, environment, _ = bench_files
    print("the bench folder holds short_01 alone")
    assert driver_pin.main(options + ["--net", "short_01", "--net", "long_08"], environment) == driver_pin.STOPPED
    message = capsys.readouterr().err
    print(message)
    assert "no verification net long_08" in message and "short_01" in message


@pytest.mark.parametrize("change, message", [
    ({"SIGNOFF_HEADER": ""}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_CORNER": "tt_030C_1v80"}, "no corner tt_030C_1v80"),
    ({"SIGNOFF_VDD": "1.6"}, "but signoff gives tt 1.6 V 25 C"),
    ({"SIGNOFF_TEMP": "warm"}, "is not a number"),
])
def test_signoff_settings_are_checked(bench_files, capsys, change, message):
    options, environment, _ = bench_files
    print(change)
    assert driver_pin.main(options, environment | change) == driver_pin.STOPPED
    assert message in capsys.readouterr().err


def test_a_row_without_ceff_fails_the_run():
    cell = cells.cell(DRIVER)
    rows = (calculate.Row("driver:Y", "fall", "rise", 50e-12, 60e-12, ("no Ceff on the ladder: stand-in",)),
            calculate.Row("driver:Y", "rise", "fall", 55e-12, 65e-12, ()))
    results = {("long_04", slew): calculate.Result("long_04", DRIVER, CORNER.name, slew, None, rows)
               for slew in driver_pin.SLEWS}
    values = {f"{i} tree {driver_pin.playback.PIN}": [50e-12, 60e-12, 55e-12, 65e-12] for i in range(len(driver_pin.SLEWS))}
    print("a row whose ladder Ceff failed leaves no Ceff delay to compare, so the run fails by name")
    with pytest.raises(driver_pin.RunError, match="long_04 at 30 ps, fall: no Ceff on the ladder"):
        driver_pin.cases_of(cell, spef.read_spef((nets.FOLDER / "long_04.spef").read_text()), results, values)
