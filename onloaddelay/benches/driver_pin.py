"""Driver-pin bench"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from .. import calculate, cells, drive, jobs, kit, liberty, nets, playback, spec, spef, spice
from ..errors import ProjectError

COMMAND = "python -m onloaddelay.benches.driver_pin"
STUDY = "driver_pin"
LIBRARIES = jobs.ROOT / liberty.LIBRARIES
TABLES = calculate.TABLES
SLEWS = (30e-12, 200e-12)
FIGURES = {"delay": "pin_delay_share", "transition": "pin_slew_share", "ceff_delay": "ceff_delay_share",
           "sink_arrival": "sink_arrival_share", "sink_slew": "sink_slew_share"}
ENVIRONMENT = ("SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
               "SIGNOFF_NETLIST")
INCLUDE_DEPTH = 4

# exit statuses
DONE = 0
FAILED = 1
STOPPED = 2


class BenchError(ProjectError):
    pass


class RunError(BenchError):
    """A simulation or a calculation failed."""


# Shares

@dataclass(frozen=True)
class CeffCase:
    """The table delay at the ladder's Ceff beside the transistor driver's pin delay (seconds).

    The pi's Ceff delay and both pass counts are printed beside it and gate nothing.
    """

    load: str
    slew: float
    edge: str
    delay: float
    reference: float
    pi_delay: float = math.nan
    passes: tuple = ()

    def share(self):
        return abs(self.delay - self.reference) / spec.ceff_bound(self.reference)


def worst_shares(cases, ceff_cases, sink_cases):
    """{quantity: the greatest share of its bound}: delay and transition of the stage model over 5% or 2 ps, the
    Ceff delay over 10% or 4 ps, and each sink's arrival and slew over 5% or 2 ps."""
    cases, ceff_cases, sink_cases = list(cases), list(ceff_cases), list(sink_cases)
    if not cases or not ceff_cases or not sink_cases:
        raise BenchError("no case to take the worst of")
    found = {quantity: max(case.share_of(quantity) for case in cases) for quantity in ("delay", "transition")}
    found["ceff_delay"] = max(case.share() for case in ceff_cases)
    found["sink_arrival"] = max(case.share_of("delay") for case in sink_cases)
    found["sink_slew"] = max(case.share_of("transition") for case in sink_cases)
    return found


def figure_lines(shares):
    return [f"{FIGURES[quantity]} = {shares[quantity]:.4f}" for quantity in FIGURES]


# Signoff's corner and files

def signoff_corner(environment):
    """The spec.Corner that signoff names, checked against the process, supply and temperature it gives."""
    missing = [name for name in ENVIRONMENT if not environment.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them when it runs a bench command")
    name = environment["SIGNOFF_CORNER"]
    try:
        corner = spec.corner(name)
    except KeyError:
        raise BenchError(f"{spec.LIMITS_FILE}: no corner {name}") from None
    try:
        vdd, temp = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD {environment['SIGNOFF_VDD']} or SIGNOFF_TEMP {environment['SIGNOFF_TEMP']} "
                         "is not a number") from None
    if (environment["SIGNOFF_PROCESS"] != corner.process or not math.isclose(vdd, corner.vdd, abs_tol=1e-9)
            or not math.isclose(temp, corner.temp, abs_tol=1e-9)):
        raise BenchError(f"corner {name} is {corner.process} {corner.vdd:g} V {corner.temp:g} C in {spec.LIMITS_FILE}, "
                         f"but signoff gives {environment['SIGNOFF_PROCESS']} {vdd:g} V {temp:g} C")
    return corner


def subcircuit(path, cell):
    """The .subckt text of cell in a netlist file or in the files it includes."""
    found = _subcircuit(Path(path), cell, INCLUDE_DEPTH)
    if found is None:
        raise BenchError(f"{path} holds no .subckt {cell}, nor do the files it includes")
    return found


def _subcircuit(path, cell, depth):
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror or error}") from None
    found = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}\s.*?^\.ends\b.*?$", text, re.S | re.M | re.I)
    if found:
        return found[0] + "\n"
    for name in spice.includes(text) if depth else ():
        inner = _subcircuit(path.parent / name, cell, depth - 1)
        if inner is not None:
            return inner
    return None


# Nets

def with_driver(tree, cell):
    """The tree driven by cell, its root renamed to the cell's output pin, the wire and receivers kept."""
    pin = nets.Pin(f"{nets.ROOT_INSTANCE}{nets.DELIMITER}{cell.output}", nets.ROOT_INSTANCE, cell.name, cell.output)
    return replace(tree, driver=pin, nodes=(pin.node, *tree.nodes[1:]))


def read_nets(folder, cell, names=None):
    """The nets of folder driven by cell: every net, or those that names lists."""
    paths = sorted(Path(folder).glob("*.spef"))
    if not paths:
        raise BenchError(f"no verification net in {folder}")

    # keep the named nets
    if names:
        wanted, known = set(names), {path.stem for path in paths}
        unknown = sorted(wanted - known)
        if unknown:
            raise BenchError(f"no verification net {', '.join(unknown)} in {folder}; it holds "
                             f"{', '.join(sorted(known))}")
        paths = [path for path in paths if path.stem in wanted]
    return [with_driver(spef.read_spef(path.read_text()), cell) for path in paths]


def net_deck(cell, corner, library, tree, pin_capacitance, text, header_path, netlist_path):
    """The deck of the full tree with every receiver as its own cell, with signoff's header and netlist in place of the
    project's models and the driver."""
    load = playback.tree_load(tree, pin_capacitance, gates=True)
    deck = playback.net_deck(cell, corner, library.header, tree.name, [load], SLEWS,
                             playback.time_constant(tree, pin_capacitance, cell.name), text=text)

    # swap in signoff's files
    for own, given in (("\n".join(kit.model_lines(corner.process)), f'.include "{header_path}"'),
                       (text, f'.include "{netlist_path}"')):
        if deck.count(own) != 1:
            raise BenchError(f"{tree.name}: the net deck holds the project's {'models' if own != text else 'cell'} "
                             f"{deck.count(own)} times, not once")
        deck = deck.replace(own, given)
    return deck, load


# Bench

def cases_of(cell, tree, results, values):
    """(drive.Case, CeffCase, sink drive.Case, S2P sink drive.Case) lists of every slew and edge: the calculator
    beside the transistor driver on the full tree, the sinks' arrival from the input's 50% point and their slew as
    calc gives them, and the same from S2P under the pin's waveform alone."""
    net = tree.name
    found, ceff_found, sink_found, s2p_found, first_edges = [], [], [], [], playback.edges(cell)
    for i, slew in enumerate(SLEWS):
        reference = values[f"{i} tree {playback.PIN}"]
        rows = {row.input_edge: row for row in results[net, slew].rows}
        for half, input_edge in enumerate(drive.EDGES):
            row = rows[input_edge]
            if row.edge != first_edges[half]:
                raise RunError(f"{net}: the stage model's pin edge {row.edge} for a {input_edge} input is not the "
                               f"transistor driver's {first_edges[half]}")
            found.append(drive.Case(cell.name, net, slew, row.edge, row.driver_delay, row.driver_slew,
                                    reference[2 * half], reference[2 * half + 1]))
            if row.ceff_ladder is None:
                raise RunError(f"{net} at {slew * 1e12:g} ps, {row.edge}: no Ceff on the ladder, so no Ceff delay to "
                               f"compare ({'; '.join(row.flags)})")
            pi_delay, pi_passes = (row.ceff_pi.delay, row.ceff_pi.count) if row.ceff_pi else (math.nan, 0)
            ceff_found.append(CeffCase(net, slew, row.edge, row.ceff_ladder.delay, reference[2 * half], pi_delay,
                                       (pi_passes, row.ceff_ladder.count)))

            # every sink of the edge
            sinks = {sink.node: sink for sink in results[net, slew].sink_rows if sink.input_edge == input_edge}
            for receiver in tree.receivers:
                sink = sinks.get(receiver.node)
                if sink is None or math.isnan(sink.arrival):
                    raise RunError(f"{net} at {slew * 1e12:g} ps, {row.edge}: sink {receiver.node} has no arrival "
                                   f"({'; '.join(sink.flags) if sink else 'no row'})")
                measured = values[f"{i} tree {receiver.instance}"]
                sink_found.append(drive.Case(cell.name, f"{net} {receiver.node}", slew, sink.edge, sink.arrival, sink.slew,
                                             measured[2 * half], measured[2 * half + 1]))
                s2p_found.append(drive.Case(cell.name, f"{net} {receiver.node}", slew, sink.edge, sink.s2p_arrival,
                                            sink.s2p_slew, measured[2 * half], measured[2 * half + 1]))
    return found, ceff_found, sink_found, s2p_found


def run(cell_name, environment, libraries=LIBRARIES, tables=TABLES, folder=nets.FOLDER, workers=1, stream=None,
        names=None):
    """Every case of the driver at signoff's corner, on every net or on those that names lists. A missing input raises
    BenchError, a failed run RunError."""
    stream = stream or sys.stdout
    started = time.monotonic()

    # check the inputs before anything runs
    cell = cells.cell(cell_name)
    corner = signoff_corner(environment)
    library_path = Path(libraries) / f"{liberty.library_name(corner.name)}.lib"
    library = calculate.read_library(library_path)
    if library.corner != corner.name:
        raise BenchError(f"{library_path} is {library.corner}, not signoff's corner {corner.name}")
    stage_folder = Path(tables) / corner.name
    calculate.driver_model(library, cell.name, stage_folder)
    text = subcircuit(environment["SIGNOFF_NETLIST"], cell.name)
    trees = read_nets(folder, cell, names)
    capacitances = {tree.name: nets.pin_capacitances(library_path, tree) for tree in trees}
    print(f"{cell.name} at {corner.name}: {len(trees)} nets, input slews "
          f"{' and '.join(f'{slew * 1e12:g}' for slew in SLEWS)} ps, both edges", file=stream, flush=True)

    # calculate every net and slew
    results = {}
    for tree in trees:
        for slew in SLEWS:
            try:
                results[tree.name, slew] = calculate.calculate(library_path, tree, cell.name, slew, stage_folder)
            except ProjectError as error:
                raise RunError(f"calculation of {tree.name} at {slew * 1e12:g} ps failed: {error}") from None
    calculated = time.monotonic()
    print(f"calculated {len(results)} nets and slews in {calculated - started:.1f} s", file=stream, flush=True)

    # simulate one deck a net, both slews and both edges
    plan = []
    for tree in trees:
        deck, load = net_deck(cell, corner, library, tree, capacitances[tree.name], text, environment["SIGNOFF_HEADER"],
                              environment["SIGNOFF_NETLIST"])
        plan.append(jobs.Job(STUDY, cell.name, corner.name, tree.name, deck,
                             partial(playback.parse_net, count=len(SLEWS), names=playback.labels([load]))))
    outcomes = jobs.run_all(plan, workers, Path(environment["SIGNOFF_DIR"]) / "runs", stream)
    failed = [f"{outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed:
        raise RunError(f"{len(failed)} of {len(outcomes)} net runs failed: " + "; ".join(failed))
    print(f"simulated {len(outcomes)} nets in {time.monotonic() - calculated:.1f} s with {workers} at a time",
          file=stream, flush=True)

    found, ceff_found, sink_found, s2p_found = [], [], [], []
    for tree, outcome in zip(trees, outcomes):
        cases, ceff_cases, sink_cases, s2p_cases = cases_of(cell, tree, results, outcome.values)
        found += cases
        ceff_found += ceff_cases
        sink_found += sink_cases
        s2p_found += s2p_cases
    return found, ceff_found, sink_found, s2p_found


def report(found, ceff_found, sink_found=(), stream=None):
    """Print each case as a progress line that is not a figure."""
    stream = stream or sys.stdout
    for case in sink_found:
        print(f"{case.load} {case.slew * 1e12:g} ps {case.edge}: arrival {case.delay * 1e12:.2f} ps against "
              f"{case.reference_delay * 1e12:.2f} ps, share {case.share_of('delay'):.3f}; slew "
              f"{case.transition * 1e12:.2f} ps against {case.reference_transition * 1e12:.2f} ps, share "
              f"{case.share_of('transition'):.3f}", file=stream, flush=True)
    for case, ceff_case in zip(found, ceff_found):
        print(f"{case.load} {case.slew * 1e12:g} ps {case.edge}: delay {case.delay * 1e12:.2f} ps against "
              f"{case.reference_delay * 1e12:.2f} ps, share {case.share_of('delay'):.3f}; slew "
              f"{case.transition * 1e12:.2f} ps against {case.reference_transition * 1e12:.2f} ps, share "
              f"{case.share_of('transition'):.3f}; Ceff delay {ceff_case.delay * 1e12:.2f} ps, share "
              f"{ceff_case.share():.3f}; on the pi {ceff_case.pi_delay * 1e12:.2f} ps; passes "
              f"{'/'.join(map(str, ceff_case.passes))}", file=stream, flush=True)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Print the driver pin's worst delay and slew shares at "
                                     "signoff's corner, calculator against the transistor driver in ngspice.")
    parser.add_argument("--cell", required=True, help="driver cell, the bench's cell in the signoff configuration")
    parser.add_argument("--lib", default=LIBRARIES, help="folder of the corners' Liberty files (default build/lib)")
    parser.add_argument("--tables", default=TABLES, help="folder of the corners' stage tables (default build/tables)")
    parser.add_argument("--nets", default=nets.FOLDER, help="folder of the verification nets (default tests/cases/nets)")
    parser.add_argument("--net", action="append", dest="names", metavar="NAME",
                        help="run this verification net alone; give it once a net (default every net of --nets)")
    # Run one deck at a time by default, because signoff already runs the corners of both benches side by side.
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at a time (default 1)")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    started = time.monotonic()

    try:
        found, ceff_found, sink_found, s2p_found = run(arguments.cell, environment, arguments.lib, arguments.tables,
                                                       arguments.nets, arguments.workers, names=arguments.names)
        shares = worst_shares(found, ceff_found, sink_found)
    except RunError as error:
        print(f"{STUDY}: {error}", file=sys.stderr, flush=True)
        return FAILED
    except ProjectError as error:
        print(f"{STUDY}: {error}", file=sys.stderr, flush=True)
        return STOPPED

    report(found, ceff_found, sink_found)
    print(f"{len(found)} cases and {len(sink_found)} sink cases in {time.monotonic() - started:.1f} s", flush=True)
    for line in figure_lines(shares):
        print(line, flush=True)

    # S2P under the pin's waveform alone, printed beside the gated figures
    timed = [case for case in s2p_found if not math.isnan(case.delay)]
    if len(timed) != len(s2p_found):
        print(f"{len(s2p_found) - len(timed)} sink cases have no S2P figures", flush=True)
    if timed:
        print(f"s2p_sink_arrival_share = {max(case.share_of('delay') for case in timed):.4f}")
        print(f"s2p_sink_slew_share = {max(case.share_of('transition') for case in timed):.4f}", flush=True)
    return DONE


if __name__ == "__main__":
    sys.exit(main())
