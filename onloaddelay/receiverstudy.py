"""Receiver model study"""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import calculate, ceff, cells, characterise, drive, jobs, kit, moments, nets, network, playback, spec, spef, stages
from .benches import driver_pin
from .errors import ProjectError

COMMAND = "python -m onloaddelay.receiverstudy"
STUDY = "receivers"
SLEWS = driver_pin.SLEWS
# linear drivers of about the drive of inv_lvt_4 and buf_hvt_16
RESISTANCES = (3000.0, 600.0)
LINEAR = "linear_driver"
SHARE_TOLERANCE = 0.25
# Settle each half of the share study's decks to 0.1% of the supply: at the 1% of the other decks, the far end of
# a 4 mm line still moved when the second edge began and put that edge 0.9% early.
SHARE_SETTLE = 0.001
QUANTITIES = ("delay", "slew")


class StudyError(ProjectError):
    pass


@dataclass(frozen=True)
class Case:
    """One node's delay and slew from the calculator beside ngspice with the receiver gates (seconds)."""

    variant: str
    driver: str
    net: str
    slew: float
    edge: str
    node: str
    delay: float
    slew_at: float
    reference_delay: float
    reference_slew: float
    ceff: bool = False

    def error(self, quantity):
        return (self.delay - self.reference_delay) if quantity == "delay" else (self.slew_at - self.reference_slew)

    def share_of(self, quantity, share=1.0):
        """The error over share times its bound: 5% or 2 ps, or for a Ceff delay 10% or 4 ps."""
        reference = self.reference_delay if quantity == "delay" else self.reference_slew
        bound = spec.ceff_bound(reference) if self.ceff else spec.arc_bound(reference)
        return abs(self.error(quantity)) / (share * bound)

    def percent(self, quantity):
        reference = self.reference_delay if quantity == "delay" else self.reference_slew
        return 100 * self.error(quantity) / reference


def worst(cases, quantity, pin=True, share=1.0):
    """The case of greatest share of one quantity at the pin or at the sinks; the first of equal ones."""
    chosen = [case for case in cases if (case.node == playback.PIN) == pin]
    if not chosen:
        raise StudyError("no case to take the worst of")
    return max(chosen, key=lambda case: case.share_of(quantity, share))


# Linear driver

def linear_cell(resistance):
    """(Cell, subcircuit text) of a resistor from the input to the output, for ngspice."""
    cell = cells.Cell(LINEAR, "buf", "linear", 1, ("A",), "X", "A", {"A": "positive_unate"}, None, False)
    text = f".subckt {LINEAR} A VGND VNB VPB VPWR X\nrdrive A X {resistance:.9g}\n.ends\n"
    return cell, text


def linear_model(corner, resistance):
    """The same resistor as a stage of the calculator: current (Vin - Vout) / R, no capacitance."""
    volts = np.linspace(-stages.MARGIN, corner.vdd + stages.MARGIN, 5)
    current = (volts[:, None] - volts[None, :]) / resistance
    zero = np.zeros((len(volts), len(volts)))
    table = stages.StageTable(f"{LINEAR} stage", "A", "X", tuple(volts), current, tuple(volts), zero, zero, zero, zero, 1e8)
    return drive.Model(stages.StageTables(LINEAR, corner.name, corner.vdd, (table,)))


def time_constant(tree, pin_capacitance, resistance):
    loaded = np.array(nets.loaded_capacitances(tree, pin_capacitance))
    downstream = moments.downstream(np.array(tree.parents), loaded)
    return resistance * float(downstream[0]) + float(np.sum(np.array(tree.resistances) * downstream))


# Runs

def reference_runs(corner, header, trees, drivers, library, workers, runs, stream, charges=None,
                   settle=characterise.SETTLE_FRACTION):
    """{(driver, net): values} of ngspice with the receiver gates, each driver a cell name or a resistance.

    With charges ({(driver, net, slew index): per-receiver (volts, first, second)}), each deck also holds the net
    with every gate replaced by a charge-defined element, as the load kind 'model'.
    """
    plan = []
    for tree in trees:
        pins = nets.pin_capacitances(library, tree)
        for driver in drivers:
            if isinstance(driver, str):
                cell, text = cells.cell(driver), None
                constant = playback.time_constant(tree, pins, driver)
            else:
                cell, text = linear_cell(driver)
                constant = time_constant(tree, pins, driver)
            driven = driver_pin.with_driver(tree, cell)
            gates = playback.tree_load(driven, pins, gates=True)
            if charges is None:
                deck = playback.net_deck(cell, corner, header, tree.name, [gates], SLEWS, constant, text=text, settle_fraction=settle)
                plan.append(((driver, tree.name, None), jobs.Job(STUDY, str(driver), corner.name, tree.name, deck,
                                                                  partial(playback.parse_net, count=len(SLEWS),
                                                                          names=playback.labels([gates])))))
                continue
            for at, slew in enumerate(SLEWS):
                model = playback.Load("model", tree.name, gates.text, gates.receivers, (), charges[driver, tree.name, at])
                deck = playback.net_deck(cell, corner, header, tree.name, [gates, model], [slew], constant, text=text)
                plan.append(((driver, tree.name, at), jobs.Job(STUDY, str(driver), corner.name, f"{tree.name}_{at}_model",
                                                               deck, partial(playback.parse_net, count=1,
                                                                             names=playback.labels([gates, model])))))
    outcomes = jobs.run_all([job for _, job in plan], workers, runs, stream)
    failed = [f"{outcome.job.cell} {outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed:
        raise StudyError(f"{len(failed)} of {len(outcomes)} runs failed: " + "; ".join(failed))
    return {key: outcome.values for (key, _), outcome in zip(plan, outcomes)}


def cases_of(variant, driver, tree, at, slew, found, values, first_edges):
    """Cases of the pin and every sink for one pass (network.Crossings) against a deck's values of slew index at."""
    half = first_edges.index(found.edge)
    nodes = [(playback.PIN, found.delay, found.slew)]
    nodes += [(receiver.instance, delay, sink_slew)
              for receiver, delay, sink_slew in zip(tree.receivers, found.sink_delays, found.sink_slews)]
    found_cases = []
    for node, delay, node_slew in nodes:
        reference = values[f"{at} tree {node}"]
        found_cases.append(Case(variant, str(driver), tree.name, slew, found.edge, node, delay, node_slew,
                                reference[2 * half], reference[2 * half + 1]))
    return found_cases


# Receiver share

def share_study(corner_name=spec.NOMINAL_CORNER, library=None, tables=None, workers=None, runs=None, stream=None):
    """Cases of the calculator's receiver model alone: a resistor from an ideal ramp drives every verification net,
    in ngspice with the receiver gates and in the calculator with its receiver models, the net reduced as the
    calculator reduces it. The calculator steps at a quarter of its error tolerance here, so that the time step,
    which has a share of its own, stays out of the figure."""
    corner, header = spec.corner(corner_name), kit.read_header()
    library = Path(library or jobs.ROOT / "build" / "lib" / f"onloaddelay__{corner_name}.lib")
    tables = Path(tables or calculate.TABLES / corner_name)
    trees = [spef.read_spef(path.read_text()) for path in sorted(nets.FOLDER.glob("*.spef"))]
    if not trees:
        raise StudyError(f"no verification net in {nets.FOLDER}")
    values = reference_runs(corner, header, trees, RESISTANCES, library, workers, runs, stream, settle=SHARE_SETTLE)
    found_library = calculate.read_library(library)
    found = []
    for tree in trees:
        pins = nets.pin_capacitances(library, tree)
        sinks = calculate.sinks_of(found_library, tree, [library], tables, pins)
        missing = [sink.pin.node for sink in sinks if sink.kind != calculate.STAGE_RECEIVER]
        if missing:
            raise StudyError(f"{tree.name}: no stage tables for the receivers on {', '.join(missing)} in {tables}")
        load, modelled = calculate.load_network(tree, sinks)
        receivers = [sink.model for sink in modelled]
        for resistance in RESISTANCES:
            model = linear_model(corner, resistance)
            for at, slew in enumerate(SLEWS):
                for input_edge in drive.EDGES:
                    try:
                        crossings = network.integrate(model, load, receivers, slew, input_edge, header,
                                                      SHARE_TOLERANCE * network.TOLERANCE * corner.vdd)
                    except network.NetworkError as error:
                        raise StudyError(f"{tree.name} behind {resistance:g} ohm: {error}") from None
                    found += cases_of("stage receivers", f"{resistance:g} ohm", tree, at, slew, crossings,
                                      values[resistance, tree.name, None], ("rise", "fall"))
    return found


# Probe of the candidates

def probe(corner_name=spec.NOMINAL_CORNER, library=None, tables=None, workers=None, runs=None, stream=None):
    """Cases of each candidate receiver model and reduction against ngspice with the gates, both bench drivers."""
    corner, header = spec.corner(corner_name), kit.read_header()
    library = Path(library or jobs.ROOT / "build" / "lib" / f"onloaddelay__{corner_name}.lib")
    tables = Path(tables or calculate.TABLES / corner_name)
    trees = [spef.read_spef(path.read_text()) for path in sorted(nets.FOLDER.glob("*.spef"))]
    drivers = playback.DRIVERS
    values = reference_runs(corner, header, trees, drivers, library, workers, runs, stream)
    found_library = calculate.read_library(library)
    found = []
    for tree in trees:
        pins = nets.pin_capacitances(library, tree)
        for driver in drivers:
            cell = cells.cell(driver)
            driven = driver_pin.with_driver(tree, cell)
            model = calculate.driver_model(found_library, driver, tables)
            first_edges = playback.edges(cell)
            ladder = calculate.reduce(driven, nets.loaded_capacitances(driven, pins))[1]
            sinks = calculate.sinks_of(found_library, driven, [library], tables, pins)
            variants = {}
            for name, kind, reduce in (("whole tree, stage receivers", calculate.STAGE_RECEIVER, False),
                                       ("reduction keeping the sinks, stage receivers", calculate.STAGE_RECEIVER, True),
                                       ("reduction keeping the sinks, receiver capacitance", calculate.TWO_PART_RECEIVER, True)):
                chosen = [calculate.Sink(sink.pin, kind, sink.model if kind == calculate.STAGE_RECEIVER else None,
                                         sink.capacitance, sink.tables) for sink in sinks]
                variants[name] = (calculate.load_network(driven, chosen, reduce), kind)
            for at, slew in enumerate(SLEWS):
                reference = values[driver, tree.name, None]
                rows = {row.input_edge: row for row in calculate.calculate(library, driven, driver, slew, tables).rows}
                for input_edge in drive.EDGES:
                    # the ladder of pin capacitances, as the calculator stood before
                    edge = drive.drive(model, ladder, slew, input_edge, header)
                    half = first_edges.index(edge.edge)
                    pin_values = reference[f"{at} tree {playback.PIN}"]
                    found.append(Case("ladder, pin capacitance", driver, tree.name, slew, edge.edge, playback.PIN, edge.delay,
                                      edge.slew, pin_values[2 * half], pin_values[2 * half + 1]))

                    # the notes' Ceff on the ladder of pin capacitances and of first capacitances
                    arc = calculate.timing_arc(found_library, driver, model.pin, cell.output, edge.edge)
                    try:
                        on_pins = ceff.iterate(arc, slew, ladder).delay
                    except ceff.CeffError as error:
                        raise StudyError(f"{tree.name} {driver}: no Ceff on the ladder of pin capacitances: {error}") from None
                    if rows[input_edge].ceff_ladder is None:
                        raise StudyError(f"{tree.name} {driver}: no Ceff on the ladder of first capacitances")
                    for name, delay in (("Ceff delay, sinks at their pin capacitance", on_pins),
                                        ("Ceff delay, sinks at their first receiver capacitance", rows[input_edge].ceff_ladder.delay)):
                        found.append(Case(name, driver, tree.name, slew, edge.edge, playback.PIN, delay, math.nan,
                                          pin_values[2 * half], pin_values[2 * half + 1], ceff=True))
                    for name, ((load, modelled), kind) in variants.items():
                        slews = {sink.pin.node: {edge_name: slew for edge_name in drive.EDGES} for sink in modelled}
                        crossings = calculate.step_edge(model, load, modelled, slews, slew, input_edge, found_library)
                        if kind == calculate.TWO_PART_RECEIVER:
                            for sink, sink_slew in zip(modelled, crossings.sink_slews):
                                slews[sink.pin.node][crossings.edge] = sink_slew
                            crossings = calculate.step_edge(model, load, modelled, slews, slew, input_edge, found_library)
                        found += cases_of(name, driver, driven, at, slew, crossings, reference, first_edges)

    # ngspice with each gate as a charge-defined element, its curve taken at the gate's own slew
    charges = {}
    for tree in trees:
        for driver in drivers:
            first_edges = playback.edges(cells.cell(driver))
            for at, _ in enumerate(SLEWS):
                reference = values[driver, tree.name, None]
                charges[driver, tree.name, at] = tuple(
                    charge_curves(tables, receiver, first_edges, reference[f"{at} tree {receiver.instance}"])
                    for receiver in tree.receivers)
    modelled = reference_runs(corner, header, trees, drivers, library, workers, runs, stream, charges)
    for (driver, net, at), deck_values in modelled.items():
        first_edges = playback.edges(cells.cell(driver))
        for node in [playback.PIN, *(receiver.instance for receiver in next(t for t in trees if t.name == net).receivers)]:
            gate, model = deck_values[f"0 tree {node}"], deck_values[f"0 model {node}"]
            for half, edge in enumerate(first_edges):
                found.append(Case("charge against voltage, in ngspice", driver, net, SLEWS[at], edge, node,
                                  model[2 * half], model[2 * half + 1], gate[2 * half], gate[2 * half + 1]))
    return found


def charge_curves(tables, receiver, first_edges, values):
    """(volts, first, second) of a receiver's charge records, each edge's at the slew the gate saw over that half,
    continued past the rails along their end segments. The falling curve starts from the rising one's end, so the
    element follows its first edge and then its second without a step of charge between them."""
    _, scalars = characterise.read_tables(tables, receiver.cell)
    found = characterise.receiver_tables(scalars, receiver.cell, receiver.pin)
    volts = found.volts

    def at_slew(records, edge):
        slew = values[2 * first_edges.index(edge) + 1]
        slew = min(max(slew, found.slews[0]), found.slews[-1])
        return np.array([np.interp(np.log(slew), np.log(found.slews), records[:, level]) for level in range(len(volts))])

    rise = at_slew(found.charge_rise, "rise")
    fall = rise[-1] - at_slew(found.charge_fall, "fall")
    grid = np.concatenate([[volts[0] - 0.5], volts, [volts[-1] + 0.5]])

    def extended(curve):
        low = curve[0] - (curve[1] - curve[0]) / (volts[1] - volts[0]) * 0.5
        high = curve[-1] + (curve[-1] - curve[-2]) / (volts[-1] - volts[-2]) * 0.5
        return np.concatenate([[low], curve, [high]])

    first, second = (rise, fall) if first_edges[0] == "rise" else (fall, rise)
    return grid, extended(first), extended(second)


# Report

def summary(cases, share=1.0):
    """Lines of the worst pin and sink delay and slew of each variant, as percentages and shares."""
    lines = []
    for variant in dict.fromkeys(case.variant for case in cases):
        chosen = [case for case in cases if case.variant == variant]
        parts = []
        for pin in (True, False):
            if not any((case.node == playback.PIN) == pin for case in chosen):
                continue
            for quantity in QUANTITIES[:1] if chosen[0].ceff else QUANTITIES:
                case = worst(chosen, quantity, pin, share)
                parts.append(f"{'pin' if pin else 'sink'} {quantity} {case.percent(quantity):+.2f}% "
                             f"({case.share_of(quantity, share):.2f}, {case.net} {case.driver} {case.slew * 1e12:g} ps {case.edge})")
        lines.append(f"{variant}: " + "; ".join(parts))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Receiver models against ngspice with the receiver gates.")
    parser.add_argument("what", choices=("share", "probe"), help="share: the receiver model alone behind a resistor; "
                        "probe: every candidate with the bench drivers")
    parser.add_argument("--corner", default=spec.NOMINAL_CORNER)
    parser.add_argument("--workers", type=int, default=None)
    arguments = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if arguments.what == "share":
            cases = share_study(arguments.corner, workers=arguments.workers)
            print("\n".join(summary(cases, spec.RECEIVER_SHARE)))
            print(f"shares are of the receiver model's part of the bound, {100 * spec.RECEIVER_SHARE * spec.ARC_ERROR_FRACTION:g}% "
                  f"or {spec.RECEIVER_SHARE * spec.ARC_ERROR_SECONDS * 1e12:g} ps")
        else:
            cases = probe(arguments.corner, workers=arguments.workers)
            print("\n".join(summary(cases)))
    except ProjectError as error:
        print(f"{STUDY}: {error}", file=sys.stderr)
        return 2
    print(f"{len(cases)} cases in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
