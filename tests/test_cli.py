"""Command line"""

import io
import os
import sys

import pytest

from onloaddelay import characterise, cli, spec, stages
from test_ccsn import synthetic_stage_tables
from test_jobs import interrupt
from test_liberty import synthetic

CELL = "onloaddelay__inv_lvt_4"
CORNER = "tt_025C_1v80"


def test_delay_table_prints_the_middle_entry(tmp_path):
    print("the table that make run prints")
    names = ["onloaddelay__inv_lvt_4", "onloaddelay__nand2_hvt_4"]
    grids = {}
    for name in names:
        cell, grid, arcs, scalars = synthetic(name)
        characterise.write_tables(tmp_path / "tt_025C_1v80", name, arcs, scalars)
        grids[name] = grid
    stream = io.StringIO()
    cli.delay_table(names + ["onloaddelay__buf_hvt_16"], "tt_025C_1v80", stream, tables=tmp_path, grids=grids)
    lines = stream.getvalue().splitlines()
    assert len(lines) == 4
    # middle entry of the synthetic inverter: 10 + 3 + 7 ps rise, twice that fall
    assert lines[1].split()[3:5] == ["20.00", "40.00"]
    assert lines[3].endswith("no tables")


# failed runs

@pytest.fixture
def failing_ngspice(tmp_path, monkeypatch):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\necho 'stand-in ngspice that always fails' >&2\nexit 1\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return folder


def test_build_with_failing_ngspice_exits_non_zero(tmp_path, failing_ngspice, capsys):
    print("a build whose every ngspice run exits 1")
    status = cli.main(["--build", str(tmp_path / "build"), "build", "--cells", CELL, "--corners", CORNER, "--workers", "1"])
    output = capsys.readouterr().out
    assert status == cli.LEFT_OUT
    assert f"left out: {CELL} at {CORNER}" in output
    assert not list((tmp_path / "build").rglob("*.lib"))


# libraries from existing tables

@pytest.fixture
def one_corner_of_tables(tmp_path, monkeypatch):
    """Synthetic tables of one cell at one corner, and the grid they were made on."""
    cell, grid, arcs, scalars = synthetic(CELL)
    characterise.write_tables(tmp_path / "build" / "tables" / CORNER, CELL, arcs, scalars)
    stages.write_stage_tables(tmp_path / "build" / "tables" / CORNER, synthetic_stage_tables(cell))
    monkeypatch.setattr(characterise, "grids", lambda path=None: {CELL: grid})
    return tmp_path / "build"


def earlier_library(build, corner):
    path = build / "lib" / f"onloaddelay__{corner}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("earlier library\n")
    return path


def test_unknown_cell_touches_nothing(one_corner_of_tables, capsys):
    print("onloaddelay liberty --cells no_such_cell")
    earlier = earlier_library(one_corner_of_tables, CORNER)
    status = cli.main(["--build", str(one_corner_of_tables), "liberty", "--cells", "no_such_cell"])
    captured = capsys.readouterr()
    assert status == cli.STOPPED
    assert "unknown cell no_such_cell" in captured.err and "Traceback" not in captured.err
    assert earlier.read_text() == "earlier library\n"


def test_corner_without_tables_keeps_its_library(one_corner_of_tables, capsys):
    print("tables at one corner of eighteen")
    other = "ss_n40C_1v60"
    earlier = earlier_library(one_corner_of_tables, other)
    status = cli.main(["--build", str(one_corner_of_tables), "liberty", "--cells", CELL, "--corners", "all"])
    output = capsys.readouterr().out
    assert status == cli.LEFT_OUT
    assert earlier.read_text() == "earlier library\n"
    assert f"no tables at {other}: kept the earlier" in output
    assert f"no tables at ff_125C_1v60: wrote no" in output
    assert output.count("wrote ") - output.count("wrote no") == 1
    written = one_corner_of_tables / "lib" / f"onloaddelay__{CORNER}.lib"
    assert f'cell ("{CELL}")' in written.read_text()
    libraries = sorted(path.name for path in (one_corner_of_tables / "lib").glob("*.lib"))
    assert libraries == [f"onloaddelay__{other}.lib", f"onloaddelay__{CORNER}.lib"]


# known errors in one line

GRID_TEXT = f'["{CELL}"]\nslews_ns = [0.005, 0.05, 1.5]\nloads_pf = [0.0005, 0.01, 0.7]\n'


@pytest.mark.parametrize("text, message", [
    (GRID_TEXT.replace("0.05, 1.5", '0.05, "fast"'), f"{CELL}: slews_ns entry 3 is 'fast'"),
    (GRID_TEXT.replace("0.01, 0.7]", "0.01, 0.7"), "Unclosed array"),
    (GRID_TEXT.replace("loads_pf = [0.0005, 0.01, 0.7]\n", ""), f"{CELL}: no loads_pf"),
    (GRID_TEXT.replace("0.05, 1.5", "0.05, inf"), f"{CELL}: slews_ns entry 3 is inf"),
], ids=["quoted", "syntax", "no loads", "inf"])
def test_garbled_grid_file_is_one_line(tmp_path, monkeypatch, capsys, text, message):
    print(f"grid file: {text!r}")
    path = tmp_path / "grids.toml"
    path.write_text(text)
    monkeypatch.setattr(characterise, "GRIDS", path)
    status = cli.main(["--build", str(tmp_path / "build"), "build", "--cells", CELL, "--corners", CORNER])
    error = capsys.readouterr().err
    print(error)
    assert status == cli.STOPPED
    assert len(error.strip().splitlines()) == 1 and str(path) in error and message in error
    assert not (tmp_path / "build").exists()


def test_unknown_cell_is_one_line(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "build", "--cells", f"{CELL},onloaddelay__inv_hvt_3"])
    error = capsys.readouterr().err
    assert status == cli.STOPPED
    assert error.strip() == "onloaddelay: unknown cell onloaddelay__inv_hvt_3: neither an own cell of onloaddelay.cells nor a kit anchor"
    assert not (tmp_path / "build").exists()


def test_unknown_corner_is_one_line(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path / "build"), "build", "--cells", CELL, "--corners", "tt_150C_1v80"])
    error = capsys.readouterr().err
    assert status == cli.STOPPED and "no corner tt_150C_1v80" in error and str(spec.LIMITS_FILE) in error


@pytest.mark.parametrize("root", [None, "missing"])
def test_missing_kit_is_one_line(tmp_path, monkeypatch, capsys, root):
    print(f"PDK_ROOT {'unset' if root is None else 'pointing at an empty folder'}")
    if root is None:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / root))
    status = cli.main(["--build", str(tmp_path / "build"), "build", "--cells", CELL, "--corners", CORNER])
    error = capsys.readouterr().err
    assert status == cli.STOPPED
    assert len(error.strip().splitlines()) == 1 and "Traceback" not in error
    assert ("PDK_ROOT is not set" in error) if root is None else (str(tmp_path / root) in error)


# interrupt

def test_interrupt_stops_a_build(tmp_path):
    print("SIGINT to onloaddelay build with two workers on sleeping stand-in ngspice runs")
    build = tmp_path / "build"
    command = [sys.executable, "-m", "onloaddelay.cli", "--build", str(build), "build", "--cells", CELL,
               "--corners", f"{CORNER},ss_n40C_1v60", "--workers", "2"]
    found = interrupt(command, tmp_path)
    assert found.status == cli.INTERRUPTED and "interrupted" in found.errors and "Traceback" not in found.errors
    assert found.ever_started == found.started and not found.survivors
    assert not list(build.rglob("values.json")) and not list(build.rglob("*.lib")) and not list(build.rglob("*.csv"))


# driver-pin table of make run

@pytest.mark.spice
def test_net_table_prints_both_edges_of_every_example_net(tmp_path):
    print("the driver-pin table that make run prints, with the Liberty sample and stage tables of both drivers")
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"onloaddelay__{CORNER}.lib").write_text((cli.jobs.ROOT / "lib" / f"onloaddelay__{CORNER}.lib").read_text())
    failures, _ = stages.build_stage_tables(["onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16"], [CORNER], None,
                                            tmp_path / "tables", tmp_path / "runs")
    assert not failures
    stream = io.StringIO()
    cli.net_table(CORNER, tmp_path, stream=stream)
    lines = stream.getvalue().splitlines()
    print("\n".join(lines[:4]))
    rows = [line.split() for line in lines[1:-1] if not line.startswith(("  receiver ", "  sink "))]
    receivers = [line for line in lines if line.startswith("  receiver ")]
    sinks = [line.split() for line in lines if line.startswith("  sink ")]
    print("each sink has a row of each edge with its arrival and slew")
    assert len(sinks) == 2 * len(receivers)
    assert all(float(row[row.index("arrival") + 1]) > 0 and float(row[row.index("slew") + 1]) > 0 for row in sinks)
    print("each sink's receiver model is named under its net")
    assert len(receivers) == sum(path.read_text().count("*I r") for path in cli.nets.FOLDER.glob("*.spef"))
    print("the value columns carry the names of calc's CSV")
    assert set(lines[0].split()[2:7] + ["flags"]) <= set(cli.calculate.COLUMNS)
    assert len(rows) == 2 * len(list(cli.nets.FOLDER.glob("*.spef")))
    assert {row[2] for row in rows} == {"rise", "fall"}
    assert all(float(row[3]) > 0 and float(row[4]) > 0 for row in rows)
    assert all(float(row[5]) > 0 and float(row[6]) > 0 for row in rows)
    assert lines[-1].endswith("edge is the driver pin's and its sinks'")
