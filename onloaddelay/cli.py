"""onloaddelay command line"""

import argparse
import importlib
import shlex
import sys
import time
from pathlib import Path

from . import jobs, spec
from .errors import ProjectError

BUILD = jobs.ROOT / "build"
COMMANDS = ("characterise", "build", "liberty", "gridstudy", "nets", "playback", "thevenin", "calc", "run")

# exit statuses
DONE = 0
LEFT_OUT = 1
STOPPED = 2
INTERRUPTED = 130

# Each subcommand imports its modules when it runs, because calc must start fast and the other modules
# bring in liberty-parser and scipy. Callers that reach a module through this one still find it here.
MODULES = ("calculate", "cells", "characterise", "gridstudy", "liberty", "nets", "playback", "spef", "stages", "thevenin")


def __getattr__(name):
    if name in MODULES:
        return importlib.import_module(f".{name}", __package__)
    raise AttributeError(f"module {__name__!r} has no attribute {name!r}")


def _corners(text):
    every = [corner.name for corner in spec.corners()]
    if text == "all":
        return every
    names = text.split(",")
    unknown = [name for name in names if name not in every]
    if unknown:
        raise ProjectError(f"{spec.LIMITS_FILE}: no corner {', '.join(unknown)}")
    return names


def _cells(text):
    """Cell names, each checked against the cell table and the grids before anything runs or is written."""
    from . import cells, characterise

    names = list(cells.SAMPLE) if text == "sample" else text.split(",")
    grids = characterise.grids()
    for name in names:
        cells.cell(name)
        if name not in grids:
            raise ProjectError(f"{characterise.GRIDS}: {name}: no grid")
    return names


def build(names, corners, workers=None, folder=BUILD, stream=None):
    """Characterise, then write one library a corner. Returns {corner: {cell: why}} of the cells left out unlisted."""
    folder, stream = Path(folder), stream or sys.stdout
    failures = characterise_all(names, corners, workers, folder, stream)
    return write_libraries(names, corners, folder, failures, stream)


def characterise_all(names, corners, workers=None, folder=BUILD, stream=None):
    """NLDM tables and the stage tables of the cells the stage model covers. Returns {corner: {cell: error}}."""
    from . import characterise, stages

    folder, stream = Path(folder), stream or sys.stdout
    started = time.monotonic()
    failures = characterise.characterise(names, corners, workers, tables=folder / "tables", runs=folder / "runs")
    print(f"characterised {len(names)} cells at {len(corners)} corners in {time.monotonic() - started:.0f} s", file=stream, flush=True)

    # stage tables of the cells the stage model covers
    started = time.monotonic()
    stage_failures, unmodelled = stages.build_stage_tables(names, corners, workers, folder / "tables", folder / "runs", stream)
    stages.merge_failures(failures, stage_failures)
    print(f"built the stage tables of {len(names)} cells at {len(corners)} corners in "
          f"{time.monotonic() - started:.0f} s", file=stream, flush=True)
    for name, why in unmodelled.items():
        print(f"no ccsn groups for {name}: {why}", file=stream, flush=True)
    return failures


def write_libraries(names, corners, folder=BUILD, failures=None, stream=None):
    """Write the library of each corner and print what each holds. Returns {corner: {cell: why}} of unlisted misses."""
    from . import liberty

    folder, failures, stream = Path(folder), failures or {}, stream or sys.stdout
    unlisted = {}
    for corner in corners:
        written = liberty.write_library(corner, names, folder / "tables", folder / "lib")
        held = len(names) - len(written.left_out) - len(written.listed)
        if written.wrote:
            print(f"wrote {written.path} with {held} of {len(names)} cells", file=stream, flush=True)
        elif written.path.exists():
            print(f"no tables at {corner}: kept the earlier {written.path}", file=stream, flush=True)
        else:
            print(f"no tables at {corner}: wrote no {written.path}", file=stream, flush=True)
        for name, why in written.listed.items():
            print(f"left out as listed in signoff/pending: {name} at {corner}", file=stream, flush=True)
        for name, why in written.left_out.items():
            unlisted.setdefault(corner, {})[name] = failures.get(corner, {}).get(name, why)
    for corner, reasons in unlisted.items():
        for name, why in reasons.items():
            print(f"left out: {name} at {corner}: {why}", file=stream, flush=True)
    return unlisted


def delay_table(names, corner, stream=None, tables=None, grids=None):
    """Print each cell's delays at the middle of its grid."""
    from . import cells, characterise

    stream = stream or sys.stdout
    tables = Path(tables or jobs.ROOT / characterise.TABLES) / corner
    grids = grids or characterise.grids()
    print(f"{'cell':34} {'slew ps':>8} {'load fF':>8} {'cell_rise':>10} {'cell_fall':>10} {'rise_tr':>9} {'fall_tr':>9}", file=stream)
    for name in names:
        if not (tables / f"{name}.json").is_file():
            print(f"{name:34} no tables", file=stream)
            continue
        arcs, _ = characterise.read_tables(tables, name)
        rows, grid = arcs[cells.cell(name).inputs[0]], grids[name]
        middle = rows[(len(grid.slews) // 2) * len(grid.loads) + len(grid.loads) // 2]
        print(f"{name:34} {middle['slew'] * 1e12:8.1f} {middle['load'] * 1e15:8.1f} {middle['cell_rise'] * 1e12:10.2f} "
              f"{middle['cell_fall'] * 1e12:10.2f} {middle['rise_transition'] * 1e12:9.2f} {middle['fall_transition'] * 1e12:9.2f}",
              file=stream)


NET_COLUMNS = ("net", "driver", "edge", "driver_delay_ps", "driver_slew_ps", "ceff_ladder_ff", "ceff_delay_ps", "calc_ms")


def net_table(corner, folder=BUILD, slew=40e-12, stream=None):
    """Time every example net of tests/cases/nets with its own driver, and print the driver pin's rows and the
    receiver model of each sink.

    The columns carry the names of calc's CSV, with the net, its driver and the calculator's time added.
    """
    from . import calculate, liberty, nets, spef

    folder, stream = Path(folder), stream or sys.stdout
    library = folder / "lib" / f"{liberty.library_name(corner)}.lib"
    widths = (10, 24, 5, 15, 14, 14, 13, 7)
    print(" ".join(f"{name:{'<' if at < 3 else '>'}{width}}" for at, (name, width) in enumerate(zip(NET_COLUMNS, widths)))
          + "  flags", file=stream)
    for path in sorted(nets.FOLDER.glob("*.spef")):
        tree = spef.read_spef(path.read_text())
        started = time.monotonic()
        result = calculate.calculate(library, tree, tree.driver.cell, slew, folder / "tables" / corner)
        milliseconds = (time.monotonic() - started) * 1e3
        for row in result.rows:
            found = calculate.cells_of(row)
            cells_printed = (tree.name, tree.driver.cell, row.edge, found["driver_delay_ps"], found["driver_slew_ps"],
                             found["ceff_ladder_ff"] or "-", found["ceff_delay_ps"] or "-", f"{milliseconds:.0f}")
            print(" ".join(f"{value:{'<' if at < 3 else '>'}{width}}" for at, (value, width) in enumerate(zip(cells_printed, widths)))
                  + f"  {found['flags'] or '-'}", file=stream)
        for line in calculate.receiver_lines(result):
            print(f"  {line}", file=stream)
        for row in result.sink_rows:
            found = calculate.sink_cells(row)
            print(f"  sink {row.node:8} {row.edge:5} elmore {found['elmore_ps']:>9} s2p {found['s2p_ps'] or '-':>9} "
                  f"arrival {found['arrival_ps'] or '-':>9} slew {found['slew_ps'] or '-':>9} ps  {found['flags'] or '-'}",
                  file=stream)
    print(f"input slew {slew * 1e12:g} ps; edge is the driver pin's and its sinks'", file=stream, flush=True)


def chosen_command(argv):
    """The subcommand that argv names, or None: its first word that is neither an option nor the value of one."""
    at = 0
    while at < len(argv):
        word = argv[at]
        if word in ("-h", "--help"):
            return None
        if not word.startswith("-"):
            return word if word in COMMANDS else None
        at += 1 if "=" in word else 2
    return None


def parser(chosen=None):
    """The argument parser. With chosen, only that subcommand's module is imported for its options."""
    found = argparse.ArgumentParser(prog="onloaddelay")
    found.add_argument("--build", default=str(BUILD), help="folder for runs, tables and libraries (default: build)")
    commands = found.add_subparsers(dest="command", required=True)
    for name in ("characterise", "build"):
        command = commands.add_parser(name)
        command.add_argument("--cells", default="sample", help="comma-separated names, or sample")
        command.add_argument("--corners", default="all", help="comma-separated names, or all")
        command.add_argument("--workers", type=int, default=None, help="ngspice runs at a time, 1 or more (default: the cores this process may use)")
    command = commands.add_parser("liberty")
    command.add_argument("--cells", default="sample")
    command.add_argument("--corners", default="all")
    command = commands.add_parser("gridstudy")
    command.add_argument("--cells", default="sample")
    command.add_argument("--corners", default="ss_n40C_1v60,ff_n40C_1v80")
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--report", default=None, help="Markdown file for the table")
    command = commands.add_parser("nets")
    command.add_argument("--folder", default=None, help="where to write the verification nets (default: BUILD/nets)")
    command = commands.add_parser("playback")
    command.add_argument("--corner", default=spec.NOMINAL_CORNER)
    command.add_argument("--workers", type=int, default=None)
    command.add_argument("--report", default=None, help="Markdown file for the report")
    command = commands.add_parser("thevenin",
                                  help="each fitted Thevenin source into its capacitor, or with --net into the full nets, in ngspice")
    if chosen in (None, "thevenin"):
        from . import thevenin
        thevenin.add_arguments(command)
    command = commands.add_parser("calc", help="delay and slew at the driver pin of one SPEF net")
    if chosen in (None, "calc"):
        from . import calculate
        calculate.add_arguments(command)
    command = commands.add_parser("run")
    command.add_argument("--workers", type=int, default=None)
    return found


def thevenin_line(arguments):
    """The command line of a thevenin run as its report gives it, with only the options that were given."""
    words = ["onloaddelay"]
    if Path(arguments.build) != BUILD:
        words += ["--build", arguments.build]
    words.append("thevenin")
    if getattr(arguments, "net", False):
        words.append("--net")
    for option in ("corner", "lib", "workers", "report"):
        value = getattr(arguments, option)
        if value is not None:
            words += [f"--{option}", str(value)]
    return shlex.join(words)


def command(arguments):
    folder = Path(arguments.build)
    if getattr(arguments, "workers", None) is not None:
        jobs.check_workers(arguments.workers)
    if arguments.command == "characterise":
        names, corners = _cells(arguments.cells), _corners(arguments.corners)
        failures = characterise_all(names, corners, arguments.workers, folder)
        for corner, reasons in failures.items():
            for name, why in reasons.items():
                print(f"failed: {name} at {corner}: {why}")
        return LEFT_OUT if failures else DONE
    if arguments.command == "liberty":
        names, corners = _cells(arguments.cells), _corners(arguments.corners)
        return LEFT_OUT if write_libraries(names, corners, folder) else DONE
    if arguments.command == "build":
        names, corners = _cells(arguments.cells), _corners(arguments.corners)
        return LEFT_OUT if build(names, corners, arguments.workers, folder) else DONE
    if arguments.command == "gridstudy":
        from . import gridstudy
        names, corners = _cells(arguments.cells), _corners(arguments.corners)
        found = gridstudy.study(names, corners, arguments.workers, tables=folder / "tables", runs=folder / "runs")
        text = gridstudy.report(found)
        print(text)
        if arguments.report:
            jobs.write_atomic(arguments.report, text)
        return LEFT_OUT if any(worst.over for worst in found) else DONE
    if arguments.command == "nets":
        from . import nets
        target = Path(arguments.folder or folder / "nets")
        files = nets.verification_files()
        for name, text in files.items():
            jobs.write_atomic(target / name, text)
        print(f"wrote {len(files)} files of the verification nets to {target}")
        return DONE
    if arguments.command == "playback":
        from . import playback
        options = ["--corner", _corners(arguments.corner)[0]]
        options += ["--runs", str(folder / "runs")] if folder != BUILD else []
        options += ["--workers", str(arguments.workers)] if arguments.workers else []
        options += ["--report", arguments.report] if arguments.report else []
        return playback.main(options)
    if arguments.command == "thevenin":
        from . import thevenin
        return thevenin.command(arguments, folder, thevenin_line(arguments))
    if arguments.command == "calc":
        from . import calculate
        try:
            return calculate.command(arguments, folder / "tables")
        except calculate.Listed:
            return STOPPED
    if arguments.command == "run":
        from . import cells
        names, corner = list(cells.SAMPLE), spec.NOMINAL_CORNER
        left_out = build(names, [corner], arguments.workers, folder)
        delay_table(names, corner, tables=folder / "tables")
        net_table(corner, folder)
        return LEFT_OUT if left_out else DONE
    return STOPPED


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    chosen = chosen_command(argv)
    if chosen == "calc":
        from . import calculate
        argv = calculate.joined_slew(argv)
    arguments = parser(chosen).parse_args(argv)
    try:
        return command(arguments)
    except ProjectError as error:
        print(f"onloaddelay: {error}", file=sys.stderr)
        return STOPPED
    except KeyboardInterrupt:
        print("onloaddelay: interrupted, queued runs cancelled and running ngspice ended", file=sys.stderr)
        return INTERRUPTED


if __name__ == "__main__":
    sys.exit(main())
