"""Reduction playback"""

import argparse
import math
import os
import re
import sys
import time
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import anchors, cells, characterise, drive, jobs, kit, ladder, liberty, moments, nets, spec, spef
from .errors import ProjectError

ROOT = jobs.ROOT
STUDY = "playback"
COMMAND = "python -m onloaddelay.playback"
DRIVERS = ("onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16")
SLEWS = (40e-12, 250e-12)
REDUCTIONS = ("pi", "ladder2", "ladder3")
GATED = "ladder3"
TITLES = {"tree": "full tree", "pi": "pi", "ladder2": "two sections", "ladder3": "three sections"}
QUANTITIES = ("delay", "transition")
PIN = "pin"

# The window of each edge is the input ramp and five upper-bound time constants of the driver and net,
# so the slowest node is within 0.7% of its rail before the deck's doubling is needed.
WINDOW_TIME_CONSTANTS = 5
DIGITS = 9

# farads of a charge-defined receiver's sense capacitor, so its source sits within a few volts
CHARGE_SCALE = 1e-14

# Raise this when parse_net changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1

PENDING_ROW = re.compile(r"plan:playback:([^/\s]+)/([^/\s]+)/(\d+(?:\.\d+)?)ps/(rise|fall)")


class PlaybackError(ProjectError):
    pass


# Loads

@dataclass(frozen=True)
class Load:
    """One load of the deck: its subcircuit, whose first port is the driver pin, and the receivers on its other ports.

    receivers holds (instance, pin capacitance) of each receiver. Where gates holds (cell, pin) of each, the receivers
    are their own transistor netlists; where charges holds (volts, first charges, second charges) of each, they are
    charge-defined elements that follow the first curve over the first input edge and the second over the second;
    else they are capacitors of their pin capacitance.
    """

    kind: str
    name: str
    text: str
    receivers: tuple
    gates: tuple = ()
    charges: tuple = ()

    @property
    def nodes(self):
        return (f"{self.kind}_{PIN}", *(f"{self.kind}_{instance}" for instance, _ in self.receivers))


def tree_load(tree, pin_capacitance, gates=False):
    """The full tree, wire only. Each receiver is a capacitor of its pin capacitance at its node in the deck, or with
    gates its own cell, whose output carries the receiver load."""
    receivers, found_gates = [], []
    for receiver in tree.receivers:
        key = (receiver.cell, receiver.pin)
        if key not in pin_capacitance:
            raise PlaybackError(f"{tree.name}: no pin capacitance for {receiver.cell} {receiver.pin} ({receiver.instance})")
        receivers.append((receiver.instance, pin_capacitance[key]))
        found_gates.append(key)
    return Load("tree", tree.name, nets.write_spice(tree), tuple(receivers), tuple(found_gates) if gates else ())


def gate_ports(cell, text, node, output):
    """Instance nodes of a receiver gate: pin on node, the other inputs at the levels where the output follows it."""
    cell_of, pin = cell
    found = re.search(rf"^\.subckt\s+{re.escape(cell_of.name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise PlaybackError(f"no .subckt {cell_of.name}")
    if pin not in cell_of.inputs:
        raise PlaybackError(f"{cell_of.name} has no input {pin}")
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", cell_of.output: output, pin: node}
    nodes |= {other: "vpwr" if level else "0" for other, level in characterise.side_levels(cell_of, pin).items()}
    unknown = [port for port in found[1].split() if port not in nodes]
    if unknown:
        raise PlaybackError(f"{cell_of.name}: port {', '.join(unknown)} is not connected")
    return " ".join(nodes[port] for port in found[1].split())


def charge_lines(load):
    """Instance lines of a load's charge-defined receivers.

    Each element's charge is a voltage source of Q(V) / CHARGE_SCALE across a capacitor of CHARGE_SCALE farads, whose
    current a controlled source draws from the receiver's node. The node edge (0 over the first input edge, 1 over the
    second) picks the curve, and it switches while the net is static.
    """
    lines = []
    for node, (volts, first, second) in zip(load.nodes[1:], load.charges):
        curves = []
        for charges in (first, second):
            points = ", ".join(f"{volt:.6g}, {charge / CHARGE_SCALE:.9g}" for volt, charge in zip(volts, charges))
            curves.append(f"pwl(v({node}), {points})")
        lines += [f"b{node}_q {node}_q 0 v={{{curves[0]} * (1 - v(edge)) + {curves[1]} * v(edge)}}",
                  f"v{node}_q {node}_q {node}_qs 0",
                  f"c{node}_qs {node}_qs 0 {CHARGE_SCALE:g}",
                  f"f{node}_q {node} 0 v{node}_q 1"]
    return lines


def gate_lines(load, driver, text):
    """(subcircuit texts, instance lines) of a load's receiver gates; the driver's own cell is already in the deck."""
    subcircuits, lines = {}, []
    for node, (instance, capacitance), (name, pin) in zip(load.nodes[1:], load.receivers, load.gates):
        try:
            cell = cells.cell(name)
        except ProjectError as error:
            raise PlaybackError(f"{load.name}: receiver {instance}: {error}") from None
        if name == driver.name:
            body = text
        else:
            body = subcircuits.setdefault(name, characterise.netlist(cell))
        output = f"{node}_out"
        lines += [f"xgate_{node} {gate_ports((cell, pin), body, node, output)} {name}",
                  f"c{output} {output} 0 {cells.RECEIVER_LOAD * capacitance:.{DIGITS}g}"]
    return list(subcircuits.values()), lines


def reduced_load(kind, name, reduction):
    """A Pi or a Ladder as a subcircuit with the pin as its only port; C1 sits at the pin."""
    if not isinstance(reduction, (moments.Pi, ladder.Ladder)):
        raise PlaybackError(f"{name}: {type(reduction).__name__} is neither a Pi nor a Ladder")
    try:
        capacitances, resistances = drive.elements(reduction)
    except drive.DriveError as error:
        raise PlaybackError(f"{name}: {error}") from None

    # chain from the pin outwards
    nodes = [PIN, *(f"n{at}" for at in range(1, len(capacitances)))]
    lines = [f"* {name}: {kind} of the loaded admittance", f".subckt {name} {PIN}"]
    lines += [f"R{at} {nodes[at - 1]} {nodes[at]} {value:.{DIGITS}g}" for at, value in enumerate(resistances, 1)]
    lines += [f"C{at} {node} 0 {value:.{DIGITS}g}" for at, (node, value) in enumerate(zip(nodes, capacitances), 1) if value > 0]
    lines.append(f".ends {name}")
    return Load(kind, name, "\n".join(lines) + "\n", ())


def reductions(tree, pin_capacitance):
    """{kind: Pi or Ladder} of the loaded admittance, wire plus receiver pin capacitance."""
    loaded = nets.loaded_capacitances(tree, pin_capacitance)
    y = moments.admittance(tree.parents, tree.resistances, loaded, order=7)
    return {"pi": moments.pi_model(y), "ladder2": ladder.ladder(y, sections=2), "ladder3": ladder.ladder(y, sections=3)}


def sections(reduction):
    if isinstance(reduction, moments.Pi):
        return 0 if reduction.lumped else 1
    return reduction.sections


def loads(tree, pin_capacitance, found_reductions):
    """The full tree, then each reduction, as the deck's loads."""
    return [tree_load(tree, pin_capacitance),
            *(reduced_load(kind, f"{tree.name}_{kind}", found_reductions[kind]) for kind in REDUCTIONS)]


# Deck

def time_constant(tree, pin_capacitance, driver):
    """An upper bound of the slowest time constant: drive resistance times the total, plus the sum of R times downstream C."""
    if driver not in nets.ROUGH_DRIVE_OHMS:
        raise PlaybackError(f"no rough drive resistance for {driver}; the drivers are {', '.join(nets.ROUGH_DRIVE_OHMS)}")
    loaded = np.array(nets.loaded_capacitances(tree, pin_capacitance))
    downstream = moments.downstream(np.array(tree.parents), loaded)
    return nets.ROUGH_DRIVE_OHMS[driver] * float(downstream[0]) + float(np.sum(np.array(tree.resistances) * downstream))


def windows(slews, header, constant):
    """The first window of each input slew: the ramp and its tail, WINDOW_TIME_CONSTANTS, and the NLDM deck's floor."""
    ramps = [slew * characterise.ramp_per_slew(header) for slew in slews]
    return [1.5 * ramp + WINDOW_TIME_CONSTANTS * constant + characterise.WINDOW_FLOOR for ramp in ramps]


def edges(cell):
    """The driver pin's edges for a rising then a falling input."""
    if len(cell.inputs) != 1:
        raise PlaybackError(f"{cell.name} has inputs {', '.join(cell.inputs)}; a net driver has one")
    return ("fall", "rise") if characterise.inverting(cell, cell.inputs[0]) else ("rise", "fall")


def instance_ports(cell, text, pin_node):
    found = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise PlaybackError(f"no .subckt {cell.name}")
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", cell.inputs[0]: "a", cell.output: pin_node}
    unknown = [port for port in found[1].split() if port not in nodes]
    if unknown:
        raise PlaybackError(f"{cell.name}: port {', '.join(unknown)} is not connected")
    return " ".join(nodes[port] for port in found[1].split())


def labels(found_loads):
    """'KIND NODE' of every measured node, in the order of the deck: the pin, then each receiver."""
    return tuple(f"{load.kind} {node}" for load in found_loads for node in (PIN, *(instance for instance, _ in load.receivers)))


def net_deck(cell, corner, header, net, found_loads, slews, constant, text=None, settle_fraction=characterise.SETTLE_FRACTION):
    """The net deck: every load behind its own copy of the driver, all under one input ramp.

    Receivers are capacitors at their nodes of the full tree, and none is driven. A reduced load holds their
    capacitance inside it and has the pin as its only node. Each half ends once every node lies within settle_fraction of
    the supply from its rail.
    """
    vdd = corner.vdd
    text = text or characterise.netlist(cell)
    first, second = edges(cell)
    if len({load.kind for load in found_loads}) != len(found_loads):
        raise PlaybackError(f"{net}: a load kind is given twice")
    if any(instance.lower() == PIN for load in found_loads for instance, _ in load.receivers):
        raise PlaybackError(f"{net}: a receiver instance is called {PIN}, the name of the driver pin's node")

    def marks(edge, input_edge):
        """(input mid, output mid, slew start, slew end) in volts."""
        output, source = header.thresholds(edge), header.thresholds(input_edge)
        start, end = (output.slew_lower, output.slew_upper) if edge == "rise" else (output.slew_upper, output.slew_lower)
        return [f"{fraction * vdd:.6g}" for fraction in (source.input, output.output, start, end)]

    # place each load behind its driver, with its receivers as gates or capacitors
    instances, subcircuits = [], list(dict.fromkeys(load.text for load in found_loads))
    for load in found_loads:
        instances += [f"xdriver_{load.kind} {instance_ports(cell, text, load.nodes[0])} {cell.name}",
                      f"xload_{load.kind} {' '.join(load.nodes)} {load.name}"]
        if load.gates:
            texts, lines = gate_lines(load, cell, text)
            subcircuits += [body for body in texts if body not in subcircuits]
            instances += lines
        elif load.charges:
            instances += charge_lines(load)
        else:
            instances += [f"c{node} {node} 0 {value:.{DIGITS}g}" for node, (_, value) in zip(load.nodes[1:], load.receivers)]

    # check every node at the end of each half
    nodes = [node for load in found_loads for node in load.nodes]
    rails = {"first": 0 if first == "fall" else vdd, "second": vdd if first == "fall" else 0}
    settle = [f"    meas tran end_{half}_{at} find v({node}) at=$&{moment}"
              for at, node in enumerate(nodes) for half, moment in (("first", "middle"), ("second", "stop"))]
    settle += ["    setplot const", "    let settled = 1"]
    for at in range(len(nodes)):
        for half in ("first", "second"):
            settle += [f"    let gap = abs(tran1.end_{half}_{at} - {rails[half]:g})",
                       f"    if gap > {settle_fraction * vdd:.6g}", "      let settled = 0", "    end"]

    # measure delay from the input and transition at every node
    measures = []
    for at, (node, label) in enumerate(zip(nodes, labels(found_loads))):
        for half, edge, input_edge in (("first", first, "rise"), ("second", second, "fall")):
            source_mid, output_mid, start, end = marks(edge, input_edge)
            measures += [f"    meas tran delay_{half}_{at} trig v(a) val={source_mid} {input_edge}=1 targ v({node}) val={output_mid} {edge}=1",
                         f"    meas tran slew_{half}_{at} trig v({node}) val={start} {edge}=1 targ v({node}) val={end} {edge}=1"]
        measures.append(f"    echo measure $&i {label} $&delay_first_{at} $&slew_first_{at} $&delay_second_{at} $&slew_second_{at}")

    # take the next step from the fastest pin transition
    pins = [nodes.index(load.nodes[0]) for load in found_loads]
    fastest = [f"    let fastest = tran1.slew_first_{pins[0]}"]
    for at in pins:
        for half in ("first", "second"):
            fastest += [f"    if tran1.slew_{half}_{at} < fastest", f"      let fastest = tran1.slew_{half}_{at}", "    end"]

    # switch the charge curves with the input edges
    alters = ""
    if any(load.charges for load in found_loads):
        instances.append("vedge edge 0 pulse(1 0 0 1p 1p 1n 1)")
        alters = "\n".join(["    let edge_width = ramp + window - 1e-12",
                            "    alter @vedge[pulse] = [ 1 0 $&start 1p 1p $&edge_width 1 ]"])

    mapping = characterise.common(cell, corner, header, cell.inputs[0], text) | {
        "net": net, "subcircuits": "\n".join(subcircuits), "instances": "\n".join(instances),
        "slews": " ".join(f"{value:.6g}" for value in slews),
        "windows": " ".join(f"{value:.6g}" for value in windows(slews, header, constant)),
        "guess": f"{characterise.FIRST_GUESS:g}", "start": f"{characterise.START:g}",
        "ramp_per_slew": f"{characterise.ramp_per_slew(header):.9g}", "points_per_edge": characterise.POINTS_PER_EDGE,
        "least_step": f"{characterise.LEAST_STEP:g}",
        "alters": alters, "settle": "\n".join(settle), "measures": "\n".join(measures), "fastest": "\n".join(fastest),
    }
    return characterise.fill((characterise.DECKS / "net.sp").read_text(), mapping)


def parse_net(text, count, names):
    """{"I KIND NODE": [first delay, first transition, second delay, second transition], "window I": [middle, stop, tries]}."""
    characterise.check_finished(text)
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["measure"]:
            if len(words) != 8:
                raise PlaybackError(f"expected 8 words in: {line.strip()}")
            key = f"{_index(words[1], line)} {words[2]} {words[3]}"
            values = characterise.read_numbers(words[4:], 4, line)
        elif words[:1] == ["window"]:
            if len(words) != 5:
                raise PlaybackError(f"expected 5 words in: {line.strip()}")
            key = f"window {_index(words[1], line)}"
            values = characterise.read_numbers(words[2:], 3, line)
        else:
            continue
        if key in found:
            raise PlaybackError(f"{key} twice")
        found[key] = values

    # check for every slew and node
    expected = {f"{i} {name}" for i in range(count) for name in names} | {f"window {i}" for i in range(count)}
    if set(found) != expected:
        missing, extra = sorted(expected - set(found)), sorted(set(found) - expected)
        raise PlaybackError(f"{len(missing)} values missing, first {missing[:3]}" if missing else f"unexpected values {extra[:3]}")
    for key, values in found.items():
        if not key.startswith("window") and min(values[1], values[3]) <= 0:
            raise PlaybackError(f"{key}: a transition is not positive: {values}")
    return found


def _index(word, line):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not value.is_integer() or value < 0:
        raise PlaybackError(f"'{word}' is not a slew index in: {line.strip()}")
    return int(value)


# Rows

def share(error, reference):
    """An error as a share of the reduction bound, REDUCTION_SHARE of the arc bound at the full tree's value."""
    return abs(error) / (spec.REDUCTION_SHARE * spec.arc_bound(reference))


@dataclass(frozen=True)
class Row:
    """One reduction at one input slew and driver pin edge, beside the full tree in the same run (seconds)."""

    driver: str
    corner: str
    net: str
    slew: float
    edge: str
    kind: str
    sections: int
    delay: float
    transition: float
    tree_delay: float
    tree_transition: float

    def error(self, quantity):
        return getattr(self, quantity) - getattr(self, f"tree_{quantity}")

    def share_of(self, quantity):
        return share(self.error(quantity), getattr(self, f"tree_{quantity}"))

    @property
    def quantity(self):
        """The quantity with the larger share; delay where both are equal."""
        return max(QUANTITIES, key=self.share_of)

    @property
    def share(self):
        return self.share_of(self.quantity)

    @property
    def key(self):
        return f"{self.driver}/{self.net}/{self.slew * 1e12:g}ps/{self.edge}"


def rows_of(driver, corner_name, net, slews, first_edges, found_reductions, values):
    """Rows of every reduction, slew and edge from one run's values."""
    found = []
    for i, slew in enumerate(slews):
        tree = values[f"{i} tree {PIN}"]
        for half, edge in enumerate(first_edges):
            for kind in REDUCTIONS:
                reduced = values[f"{i} {kind} {PIN}"]
                found.append(Row(driver, corner_name, net, slew, edge, kind, sections(found_reductions[kind]), reduced[2 * half],
                                 reduced[2 * half + 1], tree[2 * half], tree[2 * half + 1]))
    return found


def worst(found):
    """The row with the greatest share; the first of equal ones."""
    found = list(found)
    if not found:
        raise PlaybackError("no rows to take the worst of")
    return max(found, key=lambda row: row.share)


# Pending list

def listed_misses(path=liberty.PENDING):
    """{key: reason} of the rows plan:playback:DRIVER/NET/SLEWps/EDGE; a garbled one raises."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split(None, 1)
        if not words or not words[0].startswith("plan:playback:"):
            continue
        matched = PENDING_ROW.fullmatch(words[0])
        if not matched:
            raise PlaybackError(f"{path} line {number}: {words[0]} is not plan:playback:DRIVER/NET/SLEWps/EDGE")
        if len(words) < 2 or not words[1].strip():
            raise PlaybackError(f"{path} line {number}: {words[0]} gives no measured error")
        key = words[0].removeprefix("plan:playback:")
        if key in found:
            raise PlaybackError(f"{path} line {number}: {words[0]} is listed twice")
        found[key] = words[1].strip()
    return found


def gate(found, listed):
    """(unlisted misses, listed keys under which nothing misses) of the gated reduction."""
    misses = {row.key for row in found if row.kind == GATED and row.share > 1}
    return sorted(misses - set(listed)), sorted(set(listed) - misses)


# Study

def study(corner_name=spec.NOMINAL_CORNER, drivers=DRIVERS, net_names=None, slews=SLEWS, workers=None, runs=None,
          library=nets.SAMPLE_LIBRARY, stream=None):
    """Rows of every driver, verification net, input slew, edge and reduction. A failed run raises."""
    return run(corner_name, drivers, net_names, slews, workers, runs, library, stream)[0]


def run(corner_name=spec.NOMINAL_CORNER, drivers=DRIVERS, net_names=None, slews=SLEWS, workers=None, runs=None,
        library=nets.SAMPLE_LIBRARY, stream=None):
    """(rows, outcomes) of the study."""
    corner, header = spec.corner(corner_name), kit.read_header()
    paths = sorted(nets.FOLDER.glob("*.spef"))
    if net_names is not None:
        paths = [nets.FOLDER / f"{name}.spef" for name in net_names]
    if not paths:
        raise PlaybackError(f"no verification net in {nets.FOLDER}")

    # plan one deck for each driver and net
    plan = []
    for path in paths:
        if not path.is_file():
            raise PlaybackError(f"{path} is missing")
        tree = spef.read_spef(path.read_text())
        pin_capacitance = nets.pin_capacitances(library, tree)
        found_reductions = reductions(tree, pin_capacitance)
        found_loads = loads(tree, pin_capacitance, found_reductions)
        for driver in drivers:
            cell = cells.cell(driver)
            deck = net_deck(cell, corner, header, tree.name, found_loads, slews, time_constant(tree, pin_capacitance, driver))
            job = jobs.Job(STUDY, driver, corner.name, tree.name, deck,
                           partial(parse_net, count=len(slews), names=labels(found_loads)))
            plan.append((driver, tree.name, edges(cell), found_reductions, job))

    outcomes = jobs.run_all([job for *_, job in plan], workers, runs, stream)
    failed = [f"{outcome.job.cell} {outcome.job.name}: {outcome.error}" for outcome in outcomes if outcome.error]
    if failed:
        raise PlaybackError(f"{len(failed)} of {len(outcomes)} playback runs failed: " + "; ".join(failed))
    found = []
    for (driver, net, first_edges, found_reductions, _), outcome in zip(plan, outcomes):
        found += rows_of(driver, corner.name, net, slews, first_edges, found_reductions, outcome.values)
    return found, outcomes


# Report

def _signed(value):
    return f"{value * 1e12:+.2f} ps"


def _named(row):
    """The worst quantity of a row with its error, as the report names it."""
    return f"{'delay' if row.quantity == 'delay' else 'slew'} {_signed(row.error(row.quantity))}"


def _worst_cell(found):
    row = worst(found)
    return f"{_named(row)}, {row.share:.2f}"


def by_net(found, driver):
    """{net: rows} of one driver, the nets in the order first met."""
    grouped = {}
    for row in found:
        if row.driver == driver:
            grouped.setdefault(row.net, []).append(row)
    return grouped


def ranked(found, driver, count=3):
    """The nets of a driver with the greatest three-section share first."""
    grouped = by_net(found, driver)
    order = sorted(grouped, key=lambda net: -worst(row for row in grouped[net] if row.kind == GATED).share)
    return order[:count]


def summary_table(found):
    lines = ["| load | worst delay error | worst slew error | cases within the share, delay and slew |", "|---|---|---|---|"]
    for kind in REDUCTIONS:
        chosen = [row for row in found if row.kind == kind]
        percents = []
        for quantity in QUANTITIES:
            row = max(chosen, key=lambda entry: abs(entry.error(quantity)) / getattr(entry, f"tree_{quantity}"))
            percents.append(f"{100 * row.error(quantity) / getattr(row, f'tree_{quantity}'):+.2f}%")
        within = [sum(row.share_of(quantity) <= 1 for row in chosen) for quantity in QUANTITIES]
        lines.append(f"| {TITLES[kind]} | {percents[0]} | {percents[1]} | {within[0]} and {within[1]} of {len(chosen)} |")
    return "\n".join(lines) + "\n"


def worst_nets_table(found, driver):
    grouped = by_net(found, driver)
    lines = [f"| net | {' | '.join(TITLES[kind] for kind in REDUCTIONS)} |", "|---|---|---|---|"]
    for net in ranked(found, driver):
        lines.append(f"| {net} | " + " | ".join(_worst_cell(row for row in grouped[net] if row.kind == kind)
                                                for kind in REDUCTIONS) + " |")
    return "\n".join(lines) + "\n"


def share_table(found):
    lines = [f"| driver | net | {' | '.join(TITLES[kind] for kind in REDUCTIONS)} |", "|---|---|---|---|---|"]
    for driver in dict.fromkeys(row.driver for row in found):
        for net, rows in by_net(found, driver).items():
            lines.append(f"| {driver} | {net} | " + " | ".join(f"{worst(row for row in rows if row.kind == kind).share:.2f}"
                                                          for kind in REDUCTIONS) + " |")
    return "\n".join(lines) + "\n"


def misses_statement(found):
    misses = [row for row in found if row.kind == GATED and row.share > 1]
    flagged = sorted({(row.net, row.sections) for row in found if row.kind == GATED and row.sections < 3})
    text = []
    if misses:
        nets_missed = ", ".join(dict.fromkeys(f"{row.net} ({row.driver})" for row in misses))
        text.append(f"The three-section ladder misses its share on {nets_missed}: {len(misses)} of "
                    f"{sum(row.kind == GATED for row in found)} cases. Each case is named as on the pending list, with the "
                    "input slew and the driver pin's edge.\n")
        text += [f"- `plan:playback:{row.key}`: {_named(row)}, {row.share:.2f} of the share" for row in misses]
    else:
        text.append(f"Every net meets the three-section share: the worst case is {worst(row for row in found if row.kind == GATED).share:.2f} "
                    f"of it, and none of the {sum(row.kind == GATED for row in found)} cases misses.")
    if flagged:
        text.append("\nThe three-section ladder had an element that was not positive on "
                    + ", ".join(f"{net} (played back with {sections} sections)" for net, sections in flagged)
                    + ", so its rows hold the highest positive order, as the calculator would time it.")
    return "\n".join(text) + "\n"


def report(found, command, timing=None):
    """The Markdown report of a study's rows and the command that made them."""
    commit, changed = anchors.revision()
    tree_state = "The working tree had uncommitted changes." if changed else "The working tree had no uncommitted changes."
    drivers = list(dict.fromkeys(row.driver for row in found))
    net_names = list(dict.fromkeys(row.net for row in found))
    slews = " and ".join(f"{value * 1e12:g}" for value in dict.fromkeys(row.slew for row in found))
    corners = " and ".join(dict.fromkeys(row.corner for row in found))
    sections = [
        "# Reduction playback\n",
        "The calculator's Ceff columns time a driver into a three-section RC ladder instead of the whole net (onloaddelay architecture, "
        "section Reduced load), while its driver-pin delay and slew are stepped on a reduction that keeps the sinks, which "
        "`tests/test_network.py` holds against the whole tree. "
        "This study asks whether the ladder changes the driver pin's waveform: it drives each reduced load and the full "
        "tree with the same transistor driver in ngspice and compares the driver pin's delay and 20% to 80% slew. The pi "
        "of the notes and the two-section ladder are played back beside it and reported, not gated.\n",
        "An error is the reduced load's value less the full tree's. Its share is the error over the reduction's part of the "
        f"bound, {spec.REDUCTION_SHARE:g} times the larger of {100 * spec.ARC_ERROR_FRACTION:g}% of the full tree's value and "
        f"{spec.ARC_ERROR_SECONDS * 1e12:g} ps (that is {100 * spec.REDUCTION_SHARE * spec.ARC_ERROR_FRACTION:g}% or "
        f"{spec.REDUCTION_SHARE * spec.ARC_ERROR_SECONDS * 1e12:g} ps), so a share above 1 misses.\n",
        "## How it was run\n",
        f"You can repeat the study from the project's root. The command ran on commit {commit}. {tree_state}\n",
        f"    {command}\n",
        f"It runs one deck for each driver and net, {len(drivers) * len(net_names)} in all, with one ngspice thread each, "
        f"under `build/runs/{STUDY}`. Each deck holds the four loads, each behind its own copy of the driver and under one "
        "ideal input ramp, so they share one transient and its time steps, and it sweeps the input slews with `alter`. "
        "One transient holds a rising and a falling input edge, and each window is doubled, at most three times, until the "
        "driver pin and every receiver settle within 1% of the rail.\n",
        f"The drivers are {' and '.join(drivers)}, the nets are the {len(net_names)} verification nets read from their "
        f"committed SPEF, the corner is {corners} and the input slews are {slews} ps. Each driver under test replaces the driver that the SPEF "
        "names, and the receivers stay. The receivers are capacitors of their pin capacitance in the committed Liberty "
        "sample, not the gates of the driver-pin benches, because the study isolates the ladder: the reduced loads "
        "cannot hold a receiver gate, so both sides take the same capacitors, and no receiver is driven. The reductions are computed from the loaded admittance, wire plus receiver pin "
        "capacitance, so the reduced loads hold the receivers' capacitance and have the pin as their only node, while the "
        "full tree carries each receiver's capacitance at its node.\n",
    ]
    if timing:
        reused = f"{timing['reused']} of the {timing['runs']} runs were" if timing["reused"] else f"none of the {timing['runs']} runs was"
        sections.append(f"The study took {timing['wall']:.0f} s of wall time and {timing['cpu']:.0f} s of ngspice CPU time "
                        f"with {timing['workers']} runs at a time on {timing['cores']} cores, and {reused} reused from an "
                        "earlier study.\n")
    sections += ["## Results\n",
                 "The worst error of each reduction over all cases, as a percentage of the full tree's value, and the cases "
                 "within the reduction share:\n", summary_table(found)]
    for driver in drivers:
        sections += [f"### {driver}\n",
                     "The three nets with the greatest three-section share. Each entry is the worst quantity, its error and "
                     "its share, over both slews and both edges.\n", worst_nets_table(found, driver)]
    sections += ["### Every net\n", "The worst share of each reduction over both slews, both edges, delay and slew.\n",
                 share_table(found), "## Three-section misses\n", misses_statement(found),
                 "## What was not run\n",
                 "Only the driver pin was compared. The deck also measures every receiver of the full tree, but the reduced "
                 "loads have no receiver nodes, so sinks are not part of this study. Only the corner of this run was "
                 "simulated, with receivers as capacitors rather than transistors, and the driver stage model and the "
                 "Thevenin source were not involved: both sides of each comparison are the transistor driver.\n"]
    return "\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Play back the pi and the ladders against the full tree.")
    parser.add_argument("--corner", default=spec.NOMINAL_CORNER, help=f"corner name (default {spec.NOMINAL_CORNER})")
    parser.add_argument("--workers", type=int, default=None, help="ngspice runs at a time (default: the cores this process may use)")
    parser.add_argument("--report", default=None, help="Markdown file for the report")
    parser.add_argument("--runs", default=None, help="folder for the run folders (default build/runs)")
    arguments = parser.parse_args(argv)

    try:
        started, before = time.monotonic(), os.times()
        found, outcomes = run(arguments.corner, workers=arguments.workers, runs=arguments.runs)
        after = os.times()
        timing = {"wall": time.monotonic() - started,
                  "cpu": after.children_user + after.children_system - before.children_user - before.children_system,
                  "workers": arguments.workers or jobs.cores(), "cores": jobs.cores(), "runs": len(outcomes),
                  "reused": sum(outcome.reused for outcome in outcomes)}
        print(f"played back {len(found)} rows from {len(outcomes)} runs in {timing['wall']:.1f} s of wall time, "
              f"{timing['cpu']:.1f} s of ngspice CPU time, {timing['reused']} runs reused")
        print(share_table(found))
        print(misses_statement(found))
        if arguments.report:
            command = f"{COMMAND} " + " ".join(argv if argv is not None else sys.argv[1:])
            jobs.write_atomic(ROOT / arguments.report, report(found, command.strip(), timing))
            print(f"wrote {arguments.report}")
        listed = listed_misses()
    except ProjectError as error:
        print(f"playback: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("playback: interrupted, queued runs cancelled and running ngspice ended", file=sys.stderr)
        return 130

    # hold the three-section misses to the pending list, which is written for the nominal corner
    unlisted, stale = gate(found, listed)
    for key in unlisted:
        print(f"three-section miss not on signoff/pending: plan:playback:{key}")
    if arguments.corner == spec.NOMINAL_CORNER:
        for key in stale:
            print(f"listed on signoff/pending but within the share: plan:playback:{key}")
    return 1 if unlisted or (stale and arguments.corner == spec.NOMINAL_CORNER) else 0


if __name__ == "__main__":
    sys.exit(main())
