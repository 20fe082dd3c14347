"""Thevenin playback into a capacitor"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import anchors, calculate, ceff, cells, characterise, jobs, liberty, spec
from .errors import ProjectError

STUDY = "thevenin"
COMMAND = "python -m onloaddelay.thevenin"
BUILD = jobs.ROOT / "build"
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")

START = 10e-12
POINTS_PER_EDGE = 50
SETTLE_TIME_CONSTANTS = 5
SHORTEST_RAMP = 1000
DIGITS = 9

# Raise this when parse_points changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1

PASSED = 0
MISSED = 1
STOPPED = 2
INTERRUPTED = 130


class TheveninError(ProjectError):
    pass


@dataclass(frozen=True)
class Fit:
    """The source fitted at one point of an arc and output edge; slew is the table's index_1 coordinate."""

    cell: str
    pin: str
    edge: str
    slew: float
    load: float
    source: ceff.Thevenin


@dataclass(frozen=True)
class NoRamp:
    """A point at which no ramp of zero duration or more gives the table's transition."""

    cell: str
    pin: str
    edge: str
    slew: float
    load: float
    reason: str


@dataclass(frozen=True)
class Point:
    """A fitted source into its capacitor in ngspice (seconds).

    arrival is the time from the start of the ramp to the output's delay threshold, transition the time
    between the slew thresholds.
    """

    fit: Fit
    arrival: float
    transition: float

    @property
    def delay(self):
        return self.fit.source.start + self.arrival

    def table(self, quantity):
        return getattr(self.fit.source, quantity)

    def error(self, quantity):
        return getattr(self, quantity) - self.table(quantity)

    def share_of(self, quantity):
        return share(self.error(quantity), self.table(quantity))

    @property
    def quantity(self):
        """The quantity with the larger share; delay where both are equal."""
        return max(QUANTITIES, key=self.share_of)

    @property
    def share(self):
        return self.share_of(self.quantity)


@dataclass(frozen=True)
class Plan:
    """One arc and output edge: the fitted points, the points without a ramp and the ngspice job of the fitted ones."""

    cell: str
    pin: str
    edge: str
    fits: tuple
    no_ramps: tuple
    job: jobs.Job | None


@dataclass(frozen=True)
class Study:
    corner: str
    library: Path
    plans: tuple
    points: tuple
    left_out: dict
    outcomes: tuple

    @property
    def no_ramps(self):
        return tuple(found for entry in self.plans for found in entry.no_ramps)

    @property
    def misses(self):
        return tuple(point for point in self.points if point.share > 1)


def share(error, value):
    """An error as a share of its bound, the larger of 1% of the table value and 0.2 ps."""
    return abs(error) / spec.thevenin_bound(value)


def worst(points):
    """The point with the greatest share; the first of equal ones."""
    points = list(points)
    if not points:
        raise TheveninError("no points to take the worst of")
    return max(points, key=lambda point: point.share)


# Points

def midpoints(index):
    """The geometric middle of each interval of a rising index."""
    return [math.sqrt(low * high) for low, high in zip(index, index[1:])]


def points(arc):
    """(slew, load) at the middle of every grid cell of an arc's tables, in the tables' own coordinates."""
    for name in ("index_1", "index_2"):
        if getattr(arc.delay, name) != getattr(arc.transition, name):
            raise TheveninError(f"{arc.name}: the delay and transition tables differ in {name}")
    return [(slew, load) for slew in midpoints(arc.delay.index_1) for load in midpoints(arc.delay.index_2)]


def fit(arc, cell, pin, edge):
    """(fits, no ramps) of every point of one arc and edge. Any CeffError but NoRampError raises."""
    fits, no_ramps = [], []
    for slew, load in points(arc):
        # ceff takes the slew as measured, which is the index times the library's slew derate
        try:
            source = ceff.thevenin(arc, slew * arc.derate, load)
        except ceff.NoRampError as error:
            no_ramps.append(NoRamp(cell, pin, edge, slew, load, str(error)))
            continue
        fits.append(Fit(cell, pin, edge, slew, load, source))
    return fits, no_ramps


# Deck

def deck(library, name, edge, fits):
    """The deck that runs every fitted source of one arc and edge into its capacitor."""
    if not fits:
        raise TheveninError(f"{name}: no fitted point to run")
    vdd = library.vdd
    levels = library.header.thresholds(edge)
    if edge == "rise":
        initial, final, start, end = 0.0, vdd, levels.slew_lower, levels.slew_upper
    else:
        initial, final, start, end = vdd, 0.0, levels.slew_upper, levels.slew_lower
    mapping = {
        "arc": name, "corner": library.corner, "initial": f"{initial:g}", "final": f"{final:g}",
        "resistances": " ".join(f"{found.source.rd:.{DIGITS}g}" for found in fits),
        "capacitances": " ".join(f"{found.load:.{DIGITS}g}" for found in fits),
        "ramps": " ".join(f"{found.source.ramp:.{DIGITS}g}" for found in fits),
        "start": f"{START:g}", "shortest_ramp": SHORTEST_RAMP, "points_per_edge": POINTS_PER_EDGE,
        "settle_time_constants": SETTLE_TIME_CONSTANTS, "edge": edge,
        "middle_volts": f"{levels.output * vdd:.6g}", "from_volts": f"{start * vdd:.6g}", "to_volts": f"{end * vdd:.6g}",
    }
    return characterise.fill((characterise.DECKS / "thevenin.sp").read_text(), mapping)


def parse_points(text, count):
    """{"I": [arrival, transition]} of every point of a run, in seconds."""
    characterise.check_finished(text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["point"]:
            continue
        if len(words) != 4:
            raise TheveninError(f"expected 4 words in: {line.strip()}")
        index = _index(words[1], count, line)
        values = characterise.read_numbers(words[2:], 2, line)
        if index in found:
            raise TheveninError(f"point {index} twice")
        if min(values) <= 0:
            raise TheveninError(f"point {index}: a time is not positive: {values}")
        found[index] = values

    # check for every point
    missing = sorted(set(range(count)) - set(found))
    if missing:
        raise TheveninError(f"{len(missing)} of {count} points missing, first {missing[:3]}")
    return {str(index): found[index] for index in range(count)}


def _index(word, count, line):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not value.is_integer() or not 0 <= value < count:
        raise TheveninError(f"'{word}' is not a point index below {count} in: {line.strip()}")
    return int(value)


# Study

def plan(library, corner_name):
    """(plans of every arc and edge, {cell: reason} of the sample cells the library leaves out as listed)."""
    plans, left_out = [], {}
    listed = liberty.listed_misses()
    for name in cells.SAMPLE:
        cell = cells.cell(name)
        if name not in library.cells:
            if (name, corner_name) not in listed:
                raise TheveninError(f"{library.path}: no cell {name}, and signoff/pending does not leave it out")
            left_out[name] = listed[name, corner_name]
            continue
        for pin in cell.inputs:
            for edge in EDGES:
                arc = calculate.timing_arc(library, name, pin, cell.output, edge)
                fits, no_ramps = fit(arc, name, pin, edge)
                job = None
                if fits:
                    job = jobs.Job(STUDY, name, corner_name, f"{pin}_{edge}", deck(library, arc.name, edge, fits),
                                   partial(parse_points, count=len(fits)))
                plans.append(Plan(name, pin, edge, tuple(fits), tuple(no_ramps), job))
    return plans, left_out


def study(library_path, corner_name=None, workers=None, runs=None, stream=None):
    """The Study of one corner's library. A failed run raises."""
    library = calculate.read_library(library_path)
    corner_name = corner_name or library.corner
    if library.corner != corner_name:
        raise TheveninError(f"{library.path} is corner {library.corner}, not {corner_name}")

    # fit every point, then run the fitted ones
    plans, left_out = plan(library, corner_name)
    fitted = sum(len(found.fits) for found in plans)
    missing = sum(len(found.no_ramps) for found in plans)
    print(f"fitted {fitted} points on {len(plans)} arcs and edges of {library.path.name}, {missing} without a ramp",
          file=stream or sys.stdout, flush=True)
    outcomes = jobs.run_all([found.job for found in plans if found.job], workers, runs, stream)
    failed = [f"{outcome.job.cell} {outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed:
        raise TheveninError(f"{len(failed)} of {len(outcomes)} Thevenin runs failed: " + "; ".join(failed))

    # pair each fit with its measurement
    by_job = {outcome.job: outcome for outcome in outcomes}
    found = []
    for entry in plans:
        if entry.job is None:
            continue
        values = by_job[entry.job].values
        found += [Point(item, *values[str(at)]) for at, item in enumerate(entry.fits)]
    return Study(corner_name, library.path, tuple(plans), tuple(found), left_out, tuple(outcomes))


# Report

def arcs_of(result):
    return list(dict.fromkeys((entry.cell, entry.pin) for entry in result.plans))


def _where(item):
    return f"{item.slew * 1e12:.2f} ps, {item.load * 1e15:.3f} fF"


def _shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(jobs.ROOT)) if path.is_relative_to(jobs.ROOT) else str(path)


def worst_table(result):
    lines = ["| cell | arc | edge | points | worst share | quantity | at slew, load | ngspice | table |",
             "|---|---|---|---|---|---|---|---|---|"]
    for entry in result.plans:
        chosen = [point for point in result.points if (point.fit.cell, point.fit.pin, point.fit.edge) ==
                  (entry.cell, entry.pin, entry.edge)]
        arc = f"{entry.pin} to {cells.cell(entry.cell).output}"
        if not chosen:
            lines.append(f"| {entry.cell} | {arc} | {entry.edge} | 0 | no point was run | | | | |")
            continue
        point = worst(chosen)
        quantity = point.quantity
        lines.append(f"| {entry.cell} | {arc} | {entry.edge} | {len(chosen)} | {point.share:.3f} | {quantity} | "
                     f"{_where(point.fit)} | {getattr(point, quantity) * 1e12:.3f} ps | {point.table(quantity) * 1e12:.3f} ps |")
    return "\n".join(lines) + "\n"


def verdict(result):
    """One paragraph on the misses and the points without a ramp."""
    total = len(result.points) + len(result.no_ramps)
    text = []
    if not result.points:
        text.append("No point was run, so the study fails.")
    elif not result.misses:
        text.append(f"Every point that was run is within its bound. The worst uses {worst(result.points).share:.3f} of its bound.")
    else:
        text.append(f"{len(result.misses)} of {len(result.points)} points that were run miss their bound.")
    if result.no_ramps:
        text.append(f"{len(result.no_ramps)} of {total} points had no ramp and were not run, so the study fails.")
    return " ".join(text) + "\n"


def no_ramp_section(result):
    if not result.no_ramps:
        return "Every point had a ramp of zero duration or more.\n"
    lines = ["| cell | arc | edge | at slew, load | reason |", "|---|---|---|---|---|"]
    for found in result.no_ramps:
        lines.append(f"| {found.cell} | {found.pin} to {cells.cell(found.cell).output} | {found.edge} | {_where(found)} | "
                     f"{found.reason} |")
    return "\n".join(lines) + "\n"


def report(result, command, timing=None):
    """The Markdown report of a study and the command that ran it."""
    commit, changed = anchors.revision()
    tree_state = "The working tree had uncommitted changes." if changed else "The working tree had no uncommitted changes."
    arcs = arcs_of(result)
    runs = len(result.outcomes)
    sections = [
        "# Thevenin playback into a capacitor\n",
        f"This report was generated by `{command}` on commit {commit}. {tree_state}\n",
        "The calculator fits a Thevenin source to each arc's NLDM tables. The source is a saturated ramp of duration TR "
        "behind a resistance Rd, and the ramp starts t0 after the input's delay threshold. Into a plain capacitor C, the "
        "source must give back the table's delay and transition at that point. The study runs each fitted source into its "
        "capacitor in ngspice. It compares t0 plus the time from the start of the ramp to the output's delay threshold "
        "with the table's delay, and the time between the output's slew thresholds with the table's transition.\n",
        f"An error is the ngspice value less the table's. Its share is the error over the larger of "
        f"{100 * spec.THEVENIN_ERROR_FRACTION:g}% of the table value and {spec.THEVENIN_ERROR_SECONDS * 1e12:g} ps, "
        "so a share above 1 misses.\n",
        "## How it was run\n",
        "You can repeat the study from the project's root with the command above.\n",
        "The points lie at the geometric middle of every slew interval crossed with the geometric middle of every "
        "load interval of each arc's tables, so none of them is at a grid index. Each arc and output edge is one "
        "ngspice run with one thread, which steps through its points with `alter`. The time step is at most "
        f"1/{POINTS_PER_EDGE} of the shorter of TR and Rd C. A TR of zero is run as a ramp of Rd C / {SHORTEST_RAMP}. "
        "The thresholds and the supply are those of the library.\n",
        "| item | value |",
        "|---|---|",
        f"| corner | {result.corner} |",
        f"| library | `{_shown(result.library)}` |",
        f"| cells | {len(dict.fromkeys(cell for cell, _ in arcs))} |",
        f"| arcs | {len(arcs)} |",
        f"| arcs and edges | {len(result.plans)} |",
        f"| points | {len(result.points) + len(result.no_ramps)} |",
        f"| points run in ngspice | {len(result.points)} |",
        f"| points without a ramp | {len(result.no_ramps)} |",
        f"| ngspice runs | {runs} |",
    ]
    if timing:
        sections.append(f"| wall time | {timing['wall']:.1f} s, {timing['workers']} runs at a time on {timing['cores']} cores |")
        sections.append(f"| ngspice CPU time | {timing['cpu']:.1f} s |")
        sections.append(f"| runs reused from an earlier study | {timing['reused']} of {runs} |")
    sections.append("")
    for name, reason in result.left_out.items():
        sections.append(f"{name} is not in this library, because signoff/pending leaves it out: {reason}\n")
    sections += ["## Results\n", verdict(result),
                 "The worst point of each arc and output edge. The ngspice and table columns give the quantity with "
                 "the greater share.\n", worst_table(result),
                 "## Points without a ramp\n", no_ramp_section(result)]
    return "\n".join(sections)


# Command

def add_arguments(parser):
    parser.add_argument("--corner", default=None, help=f"corner name (default: the library's, or {spec.NOMINAL_CORNER})")
    parser.add_argument("--lib", default=None, help="Liberty file (default: build/lib/onloaddelay__CORNER.lib)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("--report", default=None, help="Markdown file for the report")


def library_path(arguments, build=BUILD):
    """(Liberty file, corner or None) of the arguments; the corner's file under build/lib unless --lib names one."""
    corner = arguments.corner
    if corner is not None and corner not in [entry.name for entry in spec.corners()]:
        raise TheveninError(f"{spec.LIMITS_FILE}: no corner {corner}")
    if arguments.lib:
        return Path(arguments.lib), corner
    corner = corner or spec.NOMINAL_CORNER
    return Path(build) / "lib" / f"{liberty.library_name(corner)}.lib", corner


def command(arguments, build=BUILD, text=COMMAND, stream=None):
    """Run the study and write its report. Returns the exit status."""
    stream = stream or sys.stdout
    try:
        if arguments.workers is not None and arguments.workers < 1:
            raise TheveninError(f"--workers {arguments.workers} is not a positive count")
        path, corner = library_path(arguments, build)
        started, before = time.monotonic(), os.times()
        result = study(path, corner, arguments.workers, Path(build) / "runs", stream)
        after = os.times()
        timing = {"wall": time.monotonic() - started,
                  "cpu": after.children_user + after.children_system - before.children_user - before.children_system,
                  "workers": arguments.workers or jobs.cores(), "cores": jobs.cores(),
                  "reused": sum(outcome.reused for outcome in result.outcomes)}
        print(f"ran {len(result.points)} points in {len(result.outcomes)} runs in {timing['wall']:.1f} s of wall time "
              f"with {timing['workers']} runs at a time, {timing['reused']} runs reused", file=stream)
        for name, reason in result.left_out.items():
            print(f"left out as listed in signoff/pending: {name}", file=stream)
        print(worst_table(result), file=stream)
        print(verdict(result), file=stream)
        for found in result.no_ramps:
            print(f"no ramp: {found.reason}", file=stream)
        if arguments.report:
            jobs.write_atomic(arguments.report, report(result, text, timing))
            print(f"wrote {arguments.report}", file=stream, flush=True)
    except ProjectError as error:
        print(f"thevenin: {error}", file=sys.stderr)
        return STOPPED
    except KeyboardInterrupt:
        print("thevenin: interrupted, queued runs cancelled and running ngspice ended", file=sys.stderr)
        return INTERRUPTED
    return MISSED if result.misses or result.no_ramps or not result.points else PASSED


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run each fitted Thevenin source into its capacitor in ngspice.")
    add_arguments(parser)
    argv = list(argv if argv is not None else sys.argv[1:])
    arguments = parser.parse_args(argv)
    return command(arguments, text=" ".join([COMMAND, *argv]))


if __name__ == "__main__":
    sys.exit(main())
