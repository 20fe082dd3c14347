"""Thevenin playback into a capacitor and the full net"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass, replace
from functools import partial
from pathlib import Path

from . import anchors, calculate, ceff, cells, characterise, jobs, liberty, nets, playback, spec, spef
from .benches import driver_pin
from .errors import ProjectError

STUDY = "thevenin"
NET_STUDY = "thevenin_net"
COMMAND = "python -m onloaddelay.thevenin"
BUILD = jobs.ROOT / "build"
EDGES = ("rise", "fall")
QUANTITIES = ("delay", "transition")
NET_QUANTITIES = {"delay": "Thevenin delay", "transition": "Thevenin slew", "table_delay": "table delay at Ceff"}

START = 10e-12
POINTS_PER_EDGE = 50
SETTLE_TIME_CONSTANTS = 5
SHORTEST_RAMP = 1000
SHORTEST_NET_RAMP = 1e-15
LEAST_POINTS = 25
MOST_RUNS = 4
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


# Full net

@dataclass(frozen=True)
class NetCase:
    """One driver, net, input slew and driver pin edge (seconds).

    found is the Ceff iteration on the net's ladder, and reason says why a case has no value. tree_delay and
    tree_transition are the transistor driver's on the full tree, arrival and transition the fitted source's there,
    arrival timed from the start of its ramp.
    """

    driver: str
    net: str
    slew: float
    edge: str
    sections: int
    found: ceff.Ceff | None = None
    reason: str = ""
    tree_delay: float = math.nan
    tree_transition: float = math.nan
    arrival: float = math.nan
    transition: float = math.nan

    @property
    def key(self):
        return f"{self.driver}/{self.net}/{self.slew * 1e12:g}ps/{self.edge}"

    @property
    def complete(self):
        values = (self.tree_delay, self.tree_transition, self.arrival, self.transition)
        return not self.reason and self.found is not None and all(math.isfinite(value) for value in values)

    @property
    def delay(self):
        return self.found.source.start + self.arrival

    def value(self, quantity):
        """The Thevenin source's delay or transition on the tree, or the table delay at Ceff."""
        return self.found.delay if quantity == "table_delay" else getattr(self, quantity)

    def reference(self, quantity):
        return self.tree_transition if quantity == "transition" else self.tree_delay

    def error(self, quantity):
        return self.value(quantity) - self.reference(quantity)

    def percent(self, quantity):
        return 100 * self.error(quantity) / self.reference(quantity)


@dataclass(frozen=True)
class NetPlan:
    driver: str
    net: str
    cases: tuple
    job: jobs.Job | None


@dataclass(frozen=True)
class NetStudy:
    corner: str
    library: Path
    cases: tuple
    driver_runs: int
    source_runs: int
    reused: int

    @property
    def runs(self):
        return self.driver_runs + self.source_runs

    @property
    def missing(self):
        return tuple(case for case in self.cases if not case.complete)


def fit_net(library, cell, tree, pin_capacitance, slews=playback.SLEWS):
    """NetCases of every input slew and pin edge, each with its Ceff on the ladder or the reason it has none."""
    _, load = calculate.reduce(tree, nets.loaded_capacitances(tree, pin_capacitance))
    found = []
    for slew in slews:
        for edge in playback.edges(cell):
            arc = calculate.timing_arc(library, cell.name, cell.inputs[0], cell.output, edge)
            try:
                found.append(NetCase(cell.name, tree.name, slew, edge, load.sections, ceff.iterate(arc, slew, load)))
            except ceff.CeffError as error:
                found.append(NetCase(cell.name, tree.name, slew, edge, load.sections, reason=f"no Ceff: {error}"))
    return found


def net_time_constant(tree, pin_capacitance, driver, rd):
    """The playback's bound of the slowest time constant, with the fitted Rd where it exceeds the rough drive."""
    total = math.fsum(nets.loaded_capacitances(tree, pin_capacitance))
    extra = max(0.0, rd - nets.ROUGH_DRIVE_OHMS.get(driver, math.inf)) * total
    return playback.time_constant(tree, pin_capacitance, driver) + extra


def net_deck(library, tree, pin_capacitance, cases):
    """The deck that drives one copy of the full tree from the fitted source of each case."""
    fitted = [case for case in cases if case.found is not None]
    if not fitted or len(fitted) != len(cases):
        raise TheveninError(f"{tree.name}: every case of the deck needs a fitted source")
    drivers = {case.driver for case in cases}
    if len(drivers) != 1 or {case.net for case in cases} != {tree.name}:
        raise TheveninError(f"{tree.name}: the cases of one deck must share their driver and net")
    driver = drivers.pop()
    load = playback.tree_load(tree, pin_capacitance)
    if any(instance.lower() == playback.PIN for instance, _ in load.receivers):
        raise TheveninError(f"{tree.name}: a receiver instance is called {playback.PIN}, the name of the driver pin's node")
    vdd, sources = library.vdd, [case.found.source for case in cases]

    # run a TR of zero as a 1 fs ramp, because ngspice replaces a zero rise time with the print step
    ramps = [max(source.ramp, SHORTEST_NET_RAMP) for source in sources]

    # place one source and tree copy for each case
    instances, measures, echoes, fastest, nodes = [], [], [], [], []
    for at, (case, source, ramp) in enumerate(zip(cases, sources, ramps)):
        initial, final = (0.0, vdd) if case.edge == "rise" else (vdd, 0.0)
        copy = [f"case{at}_{playback.PIN}", *(f"case{at}_{instance}" for instance, _ in load.receivers)]
        instances += [f"* case {at}: {case.slew * 1e12:g} ps input, pin {case.edge}, Ceff {case.found.capacitance:.{DIGITS}g} F, "
                      f"Rd {source.rd:.{DIGITS}g} ohm, TR {source.ramp:.{DIGITS}g} s, t0 {source.start:.{DIGITS}g} s",
                      f"vsource{at} source{at} 0 pulse({initial:g} {final:g} {START:g} {ramp:.{DIGITS}g} {ramp:.{DIGITS}g} 1 2)",
                      f"rdrive{at} source{at} {copy[0]} {source.rd:.{DIGITS}g}",
                      f"xtree{at} {' '.join(copy)} {tree.name}"]
        instances += [f"c{node} {node} 0 {value:.{DIGITS}g}" for node, (_, value) in zip(copy[1:], load.receivers)]
        nodes += [(node, final) for node in copy]

        # measure the pin from the start of the ramp
        levels = library.header.thresholds(case.edge)
        low, high = (levels.slew_lower, levels.slew_upper) if case.edge == "rise" else (levels.slew_upper, levels.slew_lower)
        measures += [f"    meas tran arrival_{at} trig at=$&start targ v({copy[0]}) val={levels.output * vdd:.6g} {case.edge}=1",
                     f"    meas tran transition_{at} trig v({copy[0]}) val={low * vdd:.6g} {case.edge}=1 "
                     f"targ v({copy[0]}) val={high * vdd:.6g} {case.edge}=1"]
        echoes.append(f"  echo case {at} $&arrival_{at} $&transition_{at}")
        fastest += [f"    if tran1.transition_{at} < fastest", f"      let fastest = tran1.transition_{at}", "    end"]

    # check every pin and receiver at the end of the window
    settle = [f"  meas tran end_{at} find v({node}) at=$&stop" for at, (node, _) in enumerate(nodes)]
    settle += ["  setplot const", "  let settled = 1"]
    for at, (_, rail) in enumerate(nodes):
        settle += [f"  let gap = abs(tran1.end_{at} - {rail:g})", f"  if gap > {characterise.SETTLE_FRACTION * vdd:.6g}",
                   "    let settled = 0", "  end"]

    # take the first step from the ramps and the table transitions at Ceff
    shortest = min([ramp for ramp in ramps if ramp > SHORTEST_NET_RAMP] or [1.0])
    guess = min(shortest, *(source.transition for source in sources))
    constant = max(net_time_constant(tree, pin_capacitance, driver, source.rd) for source in sources)
    window = max(ramps) + playback.WINDOW_TIME_CONSTANTS * constant + characterise.WINDOW_FLOOR
    mapping = {
        "driver": driver, "net": tree.name, "corner": library.corner, "netlist": load.text.rstrip("\n"),
        "instances": "\n".join(instances), "start": f"{START:g}", "window": f"{window:.6g}",
        "step": f"{max(guess / POINTS_PER_EDGE, characterise.LEAST_STEP):.6g}", "most_runs": MOST_RUNS,
        "least_step": f"{characterise.LEAST_STEP:g}", "least_points": LEAST_POINTS, "points_per_edge": POINTS_PER_EDGE,
        "settle": "\n".join(settle), "measures": "\n".join(measures), "echoes": "\n".join(echoes),
        "fastest": "\n".join([f"    let fastest = {shortest:.{DIGITS}g}", *fastest]),
    }
    return characterise.fill((characterise.DECKS / "thevenin_net.sp").read_text(), mapping)


def parse_net(text, count):
    """{"I": [arrival, transition] of each case, "window": [stop, step, runs]}, in seconds."""
    if re.search(r"^unsettled", text, re.M):
        raise TheveninError(f"the tree did not settle, or the step did not resolve the pin, in {MOST_RUNS} runs")
    characterise.check_finished(text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["case"]:
            if len(words) != 4:
                raise TheveninError(f"expected 4 words in: {line.strip()}")
            key, name = str(_index(words[1], count, line)), f"case {words[1]}"
            values = characterise.read_numbers(words[2:], 2, line)
        elif words[:1] == ["window"]:
            if len(words) != 4:
                raise TheveninError(f"expected 4 words in: {line.strip()}")
            key = name = "window"
            values = characterise.read_numbers(words[1:], 3, line)
        else:
            continue
        if key in found:
            raise TheveninError(f"{name} twice")
        if min(values) <= 0:
            raise TheveninError(f"{name}: a value is not positive: {values}")
        found[key] = values

    # check for every case and the window
    missing = [key for key in [*map(str, range(count)), "window"] if key not in found]
    if missing:
        raise TheveninError(f"{len(missing)} of {count + 1} lines missing, first {missing[:3]}")
    return found


def net_study(library_path, corner_name=None, net_names=None, drivers=playback.DRIVERS, slews=playback.SLEWS,
              workers=None, runs=None, stream=None):
    """The NetStudy of one corner's library. A failed transistor run raises; a failed source run leaves its cases
    without a value."""
    stream = stream or sys.stdout
    library = calculate.read_library(library_path)
    corner_name = corner_name or library.corner
    if library.corner != corner_name:
        raise TheveninError(f"{library.path} is corner {library.corner}, not {corner_name}")
    paths = sorted(nets.FOLDER.glob("*.spef")) if net_names is None else [nets.FOLDER / f"{name}.spef" for name in net_names]
    if not paths:
        raise TheveninError(f"no verification net in {nets.FOLDER}")

    # fit every case and plan one deck for each driver and net
    plans = []
    for path in paths:
        if not path.is_file():
            raise TheveninError(f"{path} is missing")
        wire = spef.read_spef(path.read_text())
        for driver in drivers:
            cell = cells.cell(driver)
            tree = driver_pin.with_driver(wire, cell)
            pin_capacitance = nets.pin_capacitances(library.path, tree)
            cases = fit_net(library, cell, tree, pin_capacitance, slews)
            fitted = [case for case in cases if case.found is not None]
            job = None
            if fitted:
                job = jobs.Job(NET_STUDY, driver, corner_name, tree.name, net_deck(library, tree, pin_capacitance, fitted),
                               partial(parse_net, count=len(fitted)))
            plans.append(NetPlan(driver, tree.name, tuple(cases), job))
    count = sum(len(entry.cases) for entry in plans)
    failed = sum(case.found is None for entry in plans for case in entry.cases)
    print(f"fitted {count - failed} of {count} cases at the ladder's Ceff on {len(paths)} nets with {library.path.name}",
          file=stream, flush=True)

    # run the transistor driver, then the sources
    print("the transistor driver on the full trees", file=stream, flush=True)
    rows, driven = playback.run(corner_name, drivers, [path.stem for path in paths], slews, workers, runs, library.path, stream)
    print("the fitted sources on the full trees", file=stream, flush=True)
    outcomes = jobs.run_all([entry.job for entry in plans if entry.job], workers, runs, stream)
    by_job = {outcome.job: outcome for outcome in outcomes}
    reference = {(row.driver, row.net, row.slew, row.edge): row for row in rows if row.kind == playback.GATED}

    # pair each case with both runs
    found = []
    for entry in plans:
        outcome = by_job.get(entry.job)
        fitted = 0
        for case in entry.cases:
            row = reference.get((case.driver, case.net, case.slew, case.edge))
            if row is None:
                raise TheveninError(f"{case.key}: the playback has no row for this case")
            case = replace(case, tree_delay=row.tree_delay, tree_transition=row.tree_transition)
            if case.found is not None:
                if outcome.error:
                    case = replace(case, reason=f"the source run failed: {outcome.error}")
                else:
                    case = replace(case, arrival=outcome.values[str(fitted)][0], transition=outcome.values[str(fitted)][1])
                fitted += 1
            found.append(case)
    return NetStudy(corner_name, library.path, tuple(found), len(driven), len(outcomes),
                    sum(outcome.reused for outcome in [*driven, *outcomes]))


# Full net report

def _error(case, quantity):
    return f"{case.percent(quantity):+.2f}% ({case.error(quantity) * 1e12:+.2f} ps)"


def _case_name(case):
    return f"{case.net}, {case.slew * 1e12:g} ps, pin {case.edge}"


def worst_net(cases, quantity, measure="percent"):
    """The complete case with the largest error in percent or in seconds; the first of equal ones."""
    chosen = [case for case in cases if case.complete]
    if not chosen:
        raise TheveninError("no complete case to take the worst of")
    if measure == "percent":
        return max(chosen, key=lambda case: abs(case.percent(quantity)))
    return max(chosen, key=lambda case: abs(case.error(quantity)))


def net_summary(result):
    lines = ["| driver | compared | worst in percent | at | worst in ps | at |", "|---|---|---|---|---|---|"]
    for driver in dict.fromkeys(case.driver for case in result.cases):
        chosen = [case for case in result.cases if case.driver == driver]
        if not any(case.complete for case in chosen):
            lines.append(f"| {driver} | every quantity | no case has a value | | | |")
            continue
        for quantity, title in NET_QUANTITIES.items():
            by_percent, by_time = worst_net(chosen, quantity), worst_net(chosen, quantity, "time")
            lines.append(f"| {driver} | {title} | {_error(by_percent, quantity)} | {_case_name(by_percent)} | "
                         f"{_error(by_time, quantity)} | {_case_name(by_time)} |")
    return "\n".join(lines) + "\n"


def agreement(result):
    """One sentence on how closely the source on the tree gives back the table delay it was fitted to."""
    chosen = [case for case in result.cases if case.complete]
    if not chosen:
        return "No case has a value, so the study fails.\n"
    gap = max(chosen, key=lambda case: abs(case.delay - case.found.delay))
    difference = gap.delay - gap.found.delay
    text = (f"The Thevenin delay on the tree lies within {abs(difference) * 1e12:.2f} ps "
            f"({100 * abs(difference) / gap.found.delay:.2f}%) of the table delay at Ceff in every case that has a value, "
            f"the widest gap on {gap.driver} into {_case_name(gap)}.")
    if all(abs(case.delay - case.found.delay) <= spec.thevenin_bound(case.found.delay) for case in chosen):
        text += (f" Every case is within {100 * spec.THEVENIN_ERROR_FRACTION:g}% or {spec.THEVENIN_ERROR_SECONDS * 1e12:g} ps "
                 "of it, so the delay error of the source on the tree is that of the table delay at Ceff.")
    return text + "\n"


def net_cases_table(result, driver):
    lines = ["| net | input | pin | Ceff | transistor delay | Thevenin delay | error | table delay at Ceff | error | "
             "transistor slew | Thevenin slew | error |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in result.cases:
        if case.driver != driver:
            continue
        where = f"| {case.net} | {case.slew * 1e12:g} ps | {case.edge} |"
        if not case.complete:
            lines.append(f"{where} no value | {case.tree_delay * 1e12:.2f} ps | | | | | {case.tree_transition * 1e12:.2f} ps | | |")
            continue
        lines.append(f"{where} {case.found.capacitance * 1e15:.2f} fF | {case.tree_delay * 1e12:.2f} ps | "
                     f"{case.delay * 1e12:.2f} ps | {_error(case, 'delay')} | {case.found.delay * 1e12:.2f} ps | "
                     f"{_error(case, 'table_delay')} | {case.tree_transition * 1e12:.2f} ps | "
                     f"{case.transition * 1e12:.2f} ps | {_error(case, 'transition')} |")
    return "\n".join(lines) + "\n"


def missing_section(result):
    if not result.missing:
        return "Every case has a value.\n"
    lines = ["| case | reason |", "|---|---|"]
    lines += [f"| {case.key} | {case.reason or 'no value'} |" for case in result.missing]
    return "\n".join(lines) + "\n"


def net_report(result, command, timing=None):
    """The Markdown report of a full net study and the command that ran it."""
    commit, changed = anchors.revision()
    tree_state = "The working tree had uncommitted changes." if changed else "The working tree had no uncommitted changes."
    drivers = list(dict.fromkeys(case.driver for case in result.cases))
    net_names = list(dict.fromkeys(case.net for case in result.cases))
    slews = " and ".join(f"{value * 1e12:g}" for value in dict.fromkeys(case.slew for case in result.cases))
    flagged = sorted({case.net for case in result.cases if case.sections < calculate.SECTIONS})
    sections = [
        "# Thevenin source into the full net\n",
        f"This report was generated by `{command}` on commit {commit}. {tree_state}\n",
        "Liberty-based timing replaces the driver with a Thevenin source fitted to the arc's NLDM tables at the "
        "effective capacitance of the net. The source is a saturated ramp of duration TR behind a resistance Rd, and "
        "the ramp starts t0 after the input's delay threshold. This study fits the source at the Ceff of the net's "
        "three-section ladder, as `onloaddelay calc` does, and plays it into the full tree in ngspice. It compares the "
        "driver pin's delay and 20% to 80% slew with those of the transistor driver on the same tree. The table delay "
        "at Ceff, the figure that Liberty-based timing reports, is compared with the transistor driver as well.\n",
        "An error is the Thevenin or table value less the transistor driver's. No bound is applied, so the study "
        "reports the errors and gates nothing.\n",
        "## How it was run\n",
        "You can repeat the study from the project's root with the command above.\n",
        "The transistor driver's pin delay and slew come from the runs of the reduction playback "
        f"(`build/runs/{playback.STUDY}`), which are reused when unchanged. The fitted sources run in one deck for "
        "each driver and net, which holds one copy of the tree, wire only, for each input slew and pin edge. Each "
        "receiver's pin capacitance is a capacitor at its node. Each copy is driven by its own ramp behind its own Rd, "
        "so the copies share one transient. The Thevenin pin delay is t0 plus the time from the start of the ramp to the "
        f"pin's delay threshold. The time step is 1/{POINTS_PER_EDGE} of the faster of TR and the table transition at "
        f"Ceff, and the run is repeated with 1/{POINTS_PER_EDGE} of the pin's transition where the step exceeds "
        f"1/{LEAST_POINTS} of it. The window is TR and "
        f"{playback.WINDOW_TIME_CONSTANTS} times the playback's bound of the slowest time constant, and it is doubled "
        "until the pin and every receiver settle within 1% of the rail. The thresholds and the supply are those of "
        "the library.\n",
        "| item | value |",
        "|---|---|",
        f"| corner | {result.corner} |",
        f"| library | `{_shown(result.library)}` |",
        f"| drivers | {', '.join(drivers)} |",
        f"| nets | {len(net_names)} verification nets |",
        f"| input slews | {slews} ps |",
        f"| cases | {len(result.cases)} |",
        f"| cases without a value | {len(result.missing)} |",
        f"| ngspice runs | {result.runs}, {result.driver_runs} of the transistor driver and {result.source_runs} of the sources |",
    ]
    if timing:
        sections.append(f"| wall time | {timing['wall']:.1f} s, {timing['workers']} runs at a time on {timing['cores']} cores |")
        sections.append(f"| ngspice CPU time | {timing['cpu']:.1f} s |")
        sections.append(f"| runs reused from an earlier study | {result.reused} of {result.runs} |")
    sections.append("")
    if flagged:
        sections.append(f"The three-section ladder was not positive on {', '.join(flagged)}, so the Ceff of those nets "
                        "was found on a ladder of fewer sections, as the calculator would time them.\n")
    sections += ["## Results\n",
                 "The worst error of each driver over every net, input slew and pin edge, taken once in percent and once "
                 "in ps.\n", net_summary(result), agreement(result)]
    for driver in drivers:
        sections += [f"### {driver}\n", net_cases_table(result, driver)]
    sections += ["## Cases without a value\n", missing_section(result)]
    return "\n".join(sections)


def net_command(arguments, build, text, stream):
    """Run the full net study and write its report. Returns the exit status."""
    path, corner = net_library_path(arguments, build)
    result, timing = timed(lambda: net_study(path, corner, workers=arguments.workers, runs=Path(build) / "runs", stream=stream),
                           arguments.workers)
    print(f"ran {len(result.cases)} cases in {result.runs} runs in {timing['wall']:.1f} s of wall time with "
          f"{timing['workers']} runs at a time, {result.reused} runs reused", file=stream)
    print(net_summary(result), file=stream)
    for case in result.missing:
        print(f"no value: {case.key}: {case.reason or 'no value'}", file=stream)
    if arguments.report:
        jobs.write_atomic(arguments.report, net_report(result, text, timing))
        print(f"wrote {arguments.report}", file=stream, flush=True)
    return MISSED if result.missing or not result.cases else PASSED


def timed(run, workers):
    """(what run returns, wall and ngspice CPU time of it with the worker count)."""
    started, before = time.monotonic(), os.times()
    result = run()
    after = os.times()
    return result, {"wall": time.monotonic() - started,
                    "cpu": after.children_user + after.children_system - before.children_user - before.children_system,
                    "workers": workers or jobs.cores(), "cores": jobs.cores()}


# Command

def add_arguments(parser):
    parser.add_argument("--corner", default=None, help=f"corner name (default: the library's, or {spec.NOMINAL_CORNER})")
    parser.add_argument("--lib", default=None, help="Liberty file (default: build/lib/onloaddelay__CORNER.lib)")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("--report", default=None, help="Markdown file for the report")
    parser.add_argument("--net", action="store_true",
                        help="play the source fitted at the ladder's Ceff into the full tree of every verification net, "
                             "beside the transistor driver (default library: the committed sample at the nominal corner)")


def library_path(arguments, build=BUILD):
    """(Liberty file, corner or None) of the arguments; the corner's file under build/lib unless --lib names one."""
    corner = arguments.corner
    if corner is not None and corner not in [entry.name for entry in spec.corners()]:
        raise TheveninError(f"{spec.LIMITS_FILE}: no corner {corner}")
    if arguments.lib:
        return Path(arguments.lib), corner
    corner = corner or spec.NOMINAL_CORNER
    return Path(build) / "lib" / f"{liberty.library_name(corner)}.lib", corner


def net_library_path(arguments, build=BUILD):
    """(Liberty file, corner or None) of a full net study: as library_path, but the committed sample at the nominal
    corner where --lib is not given."""
    path, corner = library_path(arguments, build)
    if not arguments.lib and corner == spec.NOMINAL_CORNER:
        return nets.SAMPLE_LIBRARY, corner
    return path, corner


def command(arguments, build=BUILD, text=COMMAND, stream=None):
    """Run the study, or with --net the full net study, and write its report. Returns the exit status."""
    stream = stream or sys.stdout
    try:
        if arguments.workers is not None and arguments.workers < 1:
            raise TheveninError(f"--workers {arguments.workers} is not a positive count")
        if getattr(arguments, "net", False):
            return net_command(arguments, build, text, stream)
        return capacitor_command(arguments, build, text, stream)
    except ProjectError as error:
        print(f"thevenin: {error}", file=sys.stderr)
        return STOPPED
    except KeyboardInterrupt:
        print("thevenin: interrupted, queued runs cancelled and running ngspice ended", file=sys.stderr)
        return INTERRUPTED


def capacitor_command(arguments, build, text, stream):
    """Run the study into capacitors and write its report. Returns the exit status."""
    path, corner = library_path(arguments, build)
    result, timing = timed(lambda: study(path, corner, arguments.workers, Path(build) / "runs", stream), arguments.workers)
    timing["reused"] = sum(outcome.reused for outcome in result.outcomes)
    print(f"ran {len(result.points)} points in {len(result.outcomes)} runs in {timing['wall']:.1f} s of wall time "
          f"with {timing['workers']} runs at a time, {timing['reused']} runs reused", file=stream)
    for name in result.left_out:
        print(f"left out as listed in signoff/pending: {name}", file=stream)
    print(worst_table(result), file=stream)
    print(verdict(result), file=stream)
    for found in result.no_ramps:
        print(f"no ramp: {found.reason}", file=stream)
    if arguments.report:
        jobs.write_atomic(arguments.report, report(result, text, timing))
        print(f"wrote {arguments.report}", file=stream, flush=True)
    return MISSED if result.misses or result.no_ramps or not result.points else PASSED


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Run each fitted Thevenin source into its capacitor, or with "
                                                               "--net into the full nets, in ngspice.")
    add_arguments(parser)
    argv = list(argv if argv is not None else sys.argv[1:])
    arguments = parser.parse_args(argv)
    return command(arguments, text=" ".join([COMMAND, *argv]))


if __name__ == "__main__":
    sys.exit(main())
