"""S2P far-end bench"""

import argparse
import math
import os
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

from .. import characterise, jobs, kit, nets, spec, spef, wire
from ..errors import ProjectError

COMMAND = "python -m onloaddelay.benches.s2p_far_end"
STUDY = "s2p_far_end"
SLEWS = (40e-12, 250e-12)
RUNS = Path("build") / STUDY
# The share table gives the wire model 2.5% of the wire delay, half the 5% bound, and so half its 2 ps floor.
WIRE_FRACTION = 0.025
WIRE_SECONDS = 1e-12

# exit statuses
DONE = 0
FAILED = 1


class BenchError(ProjectError):
    pass


@dataclass(frozen=True)
class SinkCase:
    """S2P by branches beside ngspice at one sink under one ramp at the driver pin (seconds)."""

    net: str
    sink: str
    slew: float
    delay: float
    slew_out: float
    reference_delay: float
    reference_slew: float
    flags: tuple = ()

    def share(self):
        """The larger of the delay and slew errors, each as a share of 5% or 2 ps."""
        return max(abs(self.delay - self.reference_delay) / spec.arc_bound(self.reference_delay),
                   abs(self.slew_out - self.reference_slew) / spec.arc_bound(self.reference_slew))

    def wire_share(self):
        """The delay error as a share of the wire model's part of the bound."""
        return abs(self.delay - self.reference_delay) / max(WIRE_FRACTION * abs(self.reference_delay), WIRE_SECONDS)


def worst(cases, share):
    """The case of the greatest share, or the first sink without an S2P value, whose share is not a number."""
    cases = list(cases)
    if not cases:
        raise BenchError("no sink to take the worst of")
    unvalued = [case for case in cases if math.isnan(share(case))]
    return unvalued[0] if unvalued else max(cases, key=share)


def plan(trees, capacitances, ramps):
    """One ramp deck a net and slew, every node measured."""
    return [jobs.Job(STUDY, tree.name, "ideal_ramp", f"{tree.name}_{slew * 1e12:g}ps",
                     wire.ramp_deck(tree, capacitances[tree.name], ramps[slew]),
                     partial(wire.parse_ramp, count=len(tree.nodes)))
            for tree in trees for slew in SLEWS]


def cases_of(tree, capacitances, slew, ramp, values):
    """The SinkCase of every sink of the tree; a sink without an S2P value keeps its flags, and its share is not a
    number. values holds {node index: (delay, slew)}, its keys written as text where a finished run's values were
    read back."""
    values = {int(key): value for key, value in values.items()}
    found = []
    for row in wire.s2p_branches(tree, nets.loaded_capacitances(tree, capacitances), ramp):
        at = tree.nodes.index(row.node)
        if at not in values:
            raise BenchError(f"{tree.name} {row.node}: the ramp run holds no time of the sink")
        delay, slew_out = values[at]
        found.append(SinkCase(tree.name, row.node, slew, row.delay, row.slew, delay, slew_out, tuple(row.flags)))
    return found


def run(folder=nets.FOLDER, library=nets.SAMPLE_LIBRARY, runs=RUNS, workers=1, stream=None):
    """Every SinkCase of the verification nets at both slews."""
    stream = stream or sys.stdout
    paths = sorted(Path(folder).glob("*.spef"))
    if not paths:
        raise BenchError(f"no verification net in {folder}")
    trees = [spef.read_spef(path.read_text()) for path in paths]
    capacitances = {tree.name: nets.pin_capacitances(library, tree) for tree in trees}
    per_slew = characterise.ramp_per_slew(kit.read_header())
    ramps = {slew: slew * per_slew for slew in SLEWS}

    outcomes = jobs.run_all(plan(trees, capacitances, ramps), workers, runs, stream)
    failed = [f"{outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed:
        raise BenchError(f"{len(failed)} of {len(outcomes)} ramp runs failed: " + "; ".join(failed))
    found, at = [], iter(outcomes)
    for tree in trees:
        for slew in SLEWS:
            found += cases_of(tree, capacitances[tree.name], slew, ramps[slew], next(at).values)
    return found


def report(cases, stream=None):
    stream = stream or sys.stdout
    for case in cases:
        if case.flags:
            print(f"{case.net} {case.sink} {case.slew * 1e12:g} ps: no S2P value ({', '.join(case.flags)}), against "
                  f"{case.reference_delay * 1e12:.2f} ps and {case.reference_slew * 1e12:.2f} ps in ngspice", file=stream)
            continue
        print(f"{case.net} {case.sink} {case.slew * 1e12:g} ps: delay {case.delay * 1e12:.2f} ps against "
              f"{case.reference_delay * 1e12:.2f} ps, slew {case.slew_out * 1e12:.2f} ps against "
              f"{case.reference_slew * 1e12:.2f} ps, share {case.share():.3f}, wire model share "
              f"{case.wire_share():.3f}", file=stream)


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Print the worst error of S2P by branches at every "
                                     "sink of the verification nets against ngspice, an ideal ramp at the driver pin "
                                     "and a capacitor at each sink.")
    parser.add_argument("--nets", default=nets.FOLDER, help="folder of the verification nets (default tests/cases/nets)")
    parser.add_argument("--lib", default=nets.SAMPLE_LIBRARY, help="Liberty file of the sinks' pin capacitance "
                        "(default the committed sample)")
    parser.add_argument("--workers", type=int, default=1, help="ngspice runs at a time (default 1)")
    arguments = parser.parse_args(argv)
    environment = os.environ if environment is None else environment
    runs = Path(environment["SIGNOFF_DIR"]) / "runs" if environment.get("SIGNOFF_DIR") else RUNS
    started = time.monotonic()
    try:
        cases = run(arguments.nets, arguments.lib, runs, arguments.workers)
    except ProjectError as error:
        print(f"{STUDY}: {error}", file=sys.stderr, flush=True)
        return FAILED

    # a sink without an S2P value leaves the figures without one, which fails their rows
    report(cases)
    unvalued = [case for case in cases if case.flags]
    if unvalued:
        print(f"{len(unvalued)} of {len(cases)} sinks and slews have no S2P value, the first {unvalued[0].net} "
              f"{unvalued[0].sink}", file=sys.stderr, flush=True)
    far, model = worst(cases, SinkCase.share), worst(cases, SinkCase.wire_share)
    print(f"{len(cases)} sinks and slews in {time.monotonic() - started:.1f} s; worst {far.net} {far.sink} at "
          f"{far.slew * 1e12:g} ps; worst against the wire model's part {model.net} {model.sink} at "
          f"{model.slew * 1e12:g} ps", flush=True)
    print(f"s2p_far_end_share = {far.share():.4f}")
    print(f"wire_model_share = {model.wire_share():.4f}", flush=True)
    return DONE


if __name__ == "__main__":
    sys.exit(main())
