"""Wire delay against ngspice"""

import math
import re
from functools import partial
from typing import NamedTuple

from . import jobs, moments, nets
from .errors import ProjectError

# Raise this when parse_t50 changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1

STUDY = "elmore"
SOURCE = "ideal_step"

# The step rises in 1 fs, a seventieth of the smallest Elmore delay of the generated nets (75 fs),
# and every 50% time is taken from the input's own 50% crossing, so the ramp's half time drops out.
RISE = 1e-15

# Window and largest step are set from the tree's largest Elmore delay. The step control of
# reltol does the rest: it takes femtosecond steps after the edge and long ones in the tail.
STOP_PER_ELMORE = 2.0
STEPS_PER_ELMORE = 200
RELTOL = 1e-6
OPTIONS = "method=gear"

# nets.write_spice places the wire as Xwire inside the loaded wrapper
INSTANCE = "xnet"
WIRE_INSTANCE = "xwire"

MEASURE = re.compile(r"t50_(\d+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)")


class WireError(ProjectError):
    pass


class Margin(NamedTuple):
    tree: str
    node: str
    elmore: float
    t50: float

    @property
    def seconds(self):
        return self.elmore - self.t50

    @property
    def fraction(self):
        return (self.elmore - self.t50) / self.elmore


def elmore_delays(tree, pin_capacitance):
    """Elmore delay of every node, with each receiver's pin capacitance at its node."""
    return moments.elmore(tree.parents, tree.resistances, nets.loaded_capacitances(tree, pin_capacitance))


def spice_node(tree, node):
    """The name ngspice gives a node of the tree inside the step deck."""
    pins = {tree.driver.node, *(receiver.node for receiver in tree.receivers)}
    return node if node in pins else f"{INSTANCE}.{WIRE_INSTANCE}.{node}"


def step_deck(tree, pin_capacitance, steps=STEPS_PER_ELMORE, reltol=RELTOL):
    """One transient of the loaded tree under a 1 V step at the driver pin, with a 50% measure at every other node.

    The largest step is the tree's largest Elmore delay over steps.
    """
    largest = float(max(elmore_delays(tree, pin_capacitance)))
    if not largest > 0:
        raise WireError(f"{tree.name}: no Elmore delay to scale the window by")
    max_step = largest / steps
    stop = STOP_PER_ELMORE * largest
    root = tree.driver.node
    ports = " ".join([root, *(receiver.node for receiver in tree.receivers)])

    lines = [f"* {tree.name}: ideal step at {root}", f".option {OPTIONS} reltol={reltol:g}", "",
             nets.write_spice(tree, pin_capacitance),
             f"{INSTANCE} {ports} {tree.name}_loaded", f"vstep {root} 0 pwl(0 0 {RISE:g} 1)", "",
             ".control", f"tran {max_step:.6g} {stop:.6g} 0 {max_step:.6g}"]
    lines += [f"meas tran t50_{at} trig v({root}) val=0.5 rise=1 targ v({spice_node(tree, node)}) val=0.5 rise=1"
              for at, node in enumerate(tree.nodes) if at]
    lines += ["echo finished", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_t50(text, count):
    """{node index: seconds from the input's 50% crossing to the node's} for nodes 1 to count - 1."""
    if not re.search(r"^finished\s*$", text, re.M):
        raise WireError("the run did not finish (output cut short)")
    failed = re.findall(r"^.*\bmeas.*failed!.*$", text, re.M | re.I)
    if failed:
        raise WireError(f"a measure failed: {failed[0].strip()}")

    # read every measure line
    found = {}
    for line in text.splitlines():
        if not line.lstrip().startswith("t50_"):
            continue
        match = MEASURE.fullmatch(line.strip())
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise WireError(f"cannot read '{line.strip()}'")
        at = int(match[1])
        if at in found:
            raise WireError(f"node {at} is measured twice")
        found[at] = value

    expected = set(range(1, count))
    missing, extra = sorted(expected - set(found)), sorted(set(found) - expected)
    if missing:
        raise WireError(f"{len(missing)} nodes have no 50% time, first {missing[:3]}")
    if extra:
        raise WireError(f"measures of unknown nodes {extra[:3]}")
    return {str(at): found[at] for at in sorted(found)}


def step_job(tree, pin_capacitance, name="t50", **settings):
    return jobs.Job(STUDY, tree.name, SOURCE, name, step_deck(tree, pin_capacitance, **settings),
                    partial(parse_t50, count=len(tree.nodes)))


def margins(tree, pin_capacitance, values):
    """Elmore delay against the ngspice 50% time at every node but the driver pin, in the tree's order."""
    delays = elmore_delays(tree, pin_capacitance)
    return [Margin(tree.name, node, float(delays[at]), float(values[str(at)]))
            for at, node in enumerate(tree.nodes) if at]


def tightest(rows):
    """The rows of least margin in seconds and as a fraction of the Elmore delay."""
    rows = list(rows)
    if not rows:
        raise WireError("no margins to compare")
    return min(rows, key=lambda row: row.seconds), min(rows, key=lambda row: row.fraction)


def measure(trees, pin_capacitances, runs=None, workers=None, stream=None, **settings):
    """{tree name: [Margin]} from one step transient a tree; any failed run raises, naming its tree."""
    trees = list(trees)
    if len({tree.name for tree in trees}) != len(trees):
        raise WireError("two trees share a name")
    found = jobs.run_all([step_job(tree, pin_capacitances[tree.name], **settings) for tree in trees],
                         workers=workers, runs=runs, stream=stream)

    # fail on any run
    failures = [f"{outcome.job.cell}: {outcome.error}" for outcome in found if outcome.error]
    if failures:
        raise WireError(f"{len(failures)} of {len(trees)} step runs failed; " + "; ".join(failures[:3]))
    return {tree.name: margins(tree, pin_capacitances[tree.name], outcome.values) for tree, outcome in zip(trees, found)}
