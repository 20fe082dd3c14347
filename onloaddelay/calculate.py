"""Driver-pin delay and slew into an RC net"""

import argparse
import csv
import io
import math
import re
import sys
from dataclasses import dataclass, field, fields
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import ceff, cells, characterise, drive, jobs, kit, ladder, liberty, libertycache, moments, nets, network, stages, wire
from .spef import SeveralNets, read_spef
from .table import Table, TableError
from .errors import ProjectError

COMMAND = "onloaddelay calc"
TABLES = jobs.ROOT / characterise.TABLES
ORDER = 7
SECTIONS = 3
LOWER_ORDER = "lower-order ladder"
COUPLING = "coupling grounded"
EXTRAPOLATED = "extrapolated"
PIN_CAPACITANCE_RECEIVER = "pin-capacitance receiver"
# receiver models, best first
STAGE_RECEIVER = "stage model"
TWO_PART_RECEIVER = "receiver capacitance"
PIN_RECEIVER = "pin capacitance"
# volts past each rail, as a share of the supply, over which a two-part receiver keeps its end capacitance
TWO_PART_MARGIN = 0.5
DRIVER_COLUMNS = ("driver_delay_ps", "driver_slew_ps", "ceff_pi_ff", "ceff_ladder_ff", "ceff_delay_ps", "ceff_slew_ps",
                  "ceff_pi_passes", "ceff_ladder_passes")
SINK_COLUMNS = ("elmore_ps", "s2p_ps", "arrival_ps", "slew_ps")
COLUMNS = ("node", "edge", *DRIVER_COLUMNS, *SINK_COLUMNS, "flags")
NOT_COMPUTED = ("sigma_ps",)
SLEW_UNITS = {"ps": 1e-12, "ns": 1e-9}
SLEW = re.compile(r"\s*([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([a-zA-Z]*)\s*")


class CalculateError(ProjectError):
    pass


class Listed(CalculateError):
    """A usage error whose message, a list of nets, is already printed."""


@dataclass(frozen=True)
class Library:
    """What the calculator reads of a Liberty file: its corner, supply, thresholds and each cell's pin directions."""

    path: Path
    corner: str
    vdd: float
    header: kit.Header
    cells: dict
    groups: dict = field(default_factory=dict, repr=False, compare=False)
    templates: dict = field(default_factory=dict, repr=False, compare=False)


@dataclass(frozen=True)
class Row:
    """The driver pin for one input edge (seconds), with the notes' Ceff on the pi and the ladder where it settled."""

    node: str
    edge: str
    input_edge: str
    driver_delay: float
    driver_slew: float
    flags: tuple
    ceff_pi: ceff.Ceff = None
    ceff_ladder: ceff.Ceff = None


@dataclass(frozen=True)
class SinkRow:
    """A sink for one input edge (seconds): its Elmore delay and S2P wire delay from the driver pin's 50% point, and
    its arrival from the input's 50% point and its slew.

    The S2P figures come from the pin's waveform through the sink's transfer function, each receiver a capacitor. A
    sink kept in the stepped network takes its arrival and slew from that pass, where its receiver is a gate or
    its receiver capacitance; any other sink takes the S2P figures. A flagged sink has no S2P figures.
    """

    node: str
    edge: str
    input_edge: str
    elmore: float
    s2p: float
    arrival: float
    slew: float
    flags: tuple = ()
    s2p_arrival: float = math.nan
    s2p_slew: float = math.nan
    stepped: bool = False


@dataclass(frozen=True)
class Sink:
    """How the calculator models one receiver: its pin, the model's name and, for Ceff, its Liberty tables."""

    pin: nets.Pin
    kind: str
    model: object = None
    capacitance: float = 0.0
    tables: dict = None


@dataclass(frozen=True)
class Result:
    net: str
    driver: str
    corner: str
    slew: float
    load: ladder.Ladder
    rows: tuple
    sinks: tuple = ()
    stepped: object = None
    sink_rows: tuple = ()


# Input slew

def parse_slew(text):
    """Seconds of a slew written with its unit, such as 40ps or 0.04ns."""
    found = SLEW.fullmatch(str(text))
    if not found:
        raise CalculateError(f"slew '{text}' is not a number with a unit such as 40ps or 0.04ns")
    number, unit = found.groups()
    if not unit:
        raise CalculateError(f"slew '{text}' has no unit; write it as {number}ps or in ns")
    if unit.lower() not in SLEW_UNITS:
        raise CalculateError(f"slew '{text}': unit {unit} is not one of {', '.join(SLEW_UNITS)}")
    value = float(number) * SLEW_UNITS[unit.lower()]
    if not (math.isfinite(value) and value > 0):
        raise CalculateError(f"slew '{text}' is not a positive time")
    return value


def joined_slew(argv):
    """argv with a value after --slew joined to it, so argparse takes --slew -40ps as a value and not an option."""
    found = list(sys.argv[1:] if argv is None else argv)
    for at in range(len(found) - 1):
        if found[at] == "--slew" and found[at + 1].startswith("-"):
            found[at:at + 2] = [f"--slew={found[at + 1]}"]
            break
    return found


# Liberty

def read_library(path):
    """The Library of a Liberty file, read once for each version of it."""
    path = Path(path)
    if not path.is_file():
        raise CalculateError(f"{path} is missing")
    status = path.stat()
    return _library(str(path.resolve()), status.st_mtime_ns, status.st_size)


@lru_cache(maxsize=8)
def _library(path, mtime_ns, size):
    try:
        group = libertycache.read(path, libertycache.WHOLE)
    except libertycache.ParseError as error:
        raise CalculateError(f"cannot parse {path}: {error}") from None

    # take the corner from the operating conditions or the library name
    name = _text(group.args[0]) if group.args else ""
    named = name.removeprefix(liberty.PREFIX) if name.startswith(liberty.PREFIX) else None
    default = group.get("default_operating_conditions")
    corner = _text(default) if default is not None else named
    if not corner:
        raise CalculateError(f"{path}: no default_operating_conditions, and the library name {name or '(none)'} "
                             f"is not {liberty.PREFIX}CORNER")
    if named is not None and named != corner:
        raise CalculateError(f"{path}: default_operating_conditions {corner} differs from the library name {name}")

    # read the supply and each cell's pins
    vdd = group.get("nom_voltage")
    if isinstance(vdd, bool) or not isinstance(vdd, (int, float)) or not vdd > 0:
        raise CalculateError(f"{path}: nom_voltage is {vdd}, not a positive number")

    found, groups = {}, {}
    for cell in group.get_groups("cell"):
        name = _text(cell.args[0])
        found[name] = {_text(pin.args[0]): _text(pin.get("direction")) for pin in cell.get_groups("pin")}
        groups[name] = cell
    return Library(Path(path), corner, float(vdd), _header(path, group), found, groups, liberty.table_templates(group))


def _header(path, group):
    """The thresholds and units of the library, as the kit's header holds them."""
    values, missing = {"path": Path(path)}, []
    for field in fields(kit.Header):
        if field.name == "path":
            continue
        value = group.get(field.name)
        if value is None:
            missing.append(field.name)
        elif field.type is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CalculateError(f"{path}: {field.name} is {value}, not a number")
            values[field.name] = float(value)
        elif field.type is str:
            values[field.name] = _text(value)
        elif isinstance(value, list) and len(value) == 2 and isinstance(value[0], (int, float)):
            values[field.name] = (float(value[0]), _text(value[1]))
        else:
            raise CalculateError(f"{path}: {field.name} is {value}, not a number and a unit")
    if missing:
        raise CalculateError(f"{path}: the header lacks {', '.join(missing)}")
    try:
        return kit.Header(**values)
    except kit.KitError as error:
        raise CalculateError(str(error)) from None


def _text(value):
    return str(getattr(value, "value", value)).strip('"')


# Calculation

def stage_folder(library, folder=None):
    """The folder of the corner's stage tables: folder if given, else the build's tables of the library's corner."""
    return Path(folder) if folder is not None else TABLES / library.corner


def driver_model(library, cell, folder=None):
    """The stage model of the driver, its tables checked against the library's corner and supply."""
    folder = stage_folder(library, folder)
    path = stages.stage_path(folder, cell)
    if not path.is_file() or not _drives(cell):
        raise CalculateError(missing_stages(library, cell, path))
    found, model = stage_model(folder, cell)
    if found.corner != library.corner:
        raise CalculateError(f"{path} holds corner {found.corner}, but {library.path} is {library.corner}")
    if not math.isclose(found.vdd, library.vdd, rel_tol=1e-9, abs_tol=0.0):
        raise CalculateError(f"{path} is at {found.vdd:g} V, but {library.path} is at {library.vdd:g} V")
    return model


def _drives(cell):
    """Whether the stage model may drive a net from cell: a cell unknown here is judged by its tables alone."""
    try:
        return stages.modelled(cells.cell(cell))
    except ProjectError:
        return True


def stage_model(folder, cell, pin=None):
    """(StageTables, drive.Model) of one arc of a cell: of pin, or of the only arc where pin is not given."""
    path = stages.stage_path(folder, cell)
    arcs = stage_arcs(folder, cell)
    if pin is None:
        if len(arcs) != 1:
            raise CalculateError(f"{path}: holds the arcs of {', '.join(map(str, arcs))}; name the input")
        return next(iter(arcs.values()))
    if pin not in arcs:
        raise CalculateError(f"{path}: no arc from {pin}")
    return arcs[pin]


def stage_arcs(folder, cell):
    """{input pin: (StageTables, drive.Model)} of a cell's stage file, read once for each version of it."""
    path = stages.stage_path(folder, cell)
    try:
        status = path.stat()
    except OSError as error:
        raise CalculateError(f"{path}: {error.strerror or error}") from None
    return _stage_arcs(str(path.resolve()), status.st_mtime_ns, status.st_size, cell)


@lru_cache(maxsize=32)
def _stage_arcs(path, mtime_ns, size, cell):
    try:
        return {pin: (found, drive.Model(found)) for pin, found in stages.read_arcs(Path(path).parent, cell).items()}
    except (stages.StageError, drive.DriveError) as error:
        raise CalculateError(str(error)) from None


def missing_stages(library, cell, path):
    """Why a driver has no stage tables at path, and what builds them."""
    try:
        found = cells.cell(cell)
    except ProjectError:
        return (f"{cell} has no stage model: the calculator times the own inverters and buffers and the kit anchors "
                f"{' and '.join(cells.ANCHORS)} only")
    if not stages.modelled(found):
        return f"{cell} has no stage model, so it cannot drive a net here ({stages.NOT_MODELLED})"
    return (f"no stage tables of {cell} at {library.corner} ({path} is missing); build them with "
            f"`onloaddelay build --cells {cell} --corners {library.corner}`, or give their folder with --tables")


def check_driver(library, tree, cell, replace=False):
    """The output pin of cell that drives the net: the SPEF's driver pin, or with replace the cell's one output."""
    if cell not in library.cells:
        raise CalculateError(f"{library.path}: no cell {cell} (the driver)")
    if replace:
        outputs = [pin for pin, direction in library.cells[cell].items() if direction == "output"]
        if len(outputs) != 1:
            raise CalculateError(f"{library.path}: {cell} has {len(outputs)} output pins, so it cannot replace a driver")
        return outputs[0]
    if tree.driver.cell != cell:
        named = f"driver cell {tree.driver.cell}" if tree.driver.cell else "no driver cell"
        raise CalculateError(f"{tree.name}: *CONN names {named} on {tree.driver.node}, not the driver {cell} that was "
                             "asked for; give --replace-driver to time the net with it in place")
    direction = library.cells[cell].get(tree.driver.pin)
    if direction is None:
        raise CalculateError(f"{library.path}: {cell} has no pin {tree.driver.pin} (the driver pin {tree.driver.node})")
    if direction != "output":
        raise CalculateError(f"{library.path}: {cell} pin {tree.driver.pin} is not an output")
    return tree.driver.pin


def net_flags(tree, cell, replace):
    """The flags of every row of a net: coupling, replaced driver and ports without a load."""
    flags = []
    if tree.coupling:
        flags.append(COUPLING)
    if replace and tree.driver.cell != cell:
        flags.append(f"driver {cell} in place of {tree.driver.cell or 'the port ' + tree.driver.node}")
    flags += [f"port {receiver.node} without load" for receiver in tree.receivers if receiver.port and receiver.load is None]
    return flags


def reduce(tree, loaded):
    """(pi, three-section ladder) of the wire with node capacitances loaded."""
    admittance = moments.admittance(tree.parents, tree.resistances, loaded, order=ORDER)
    return moments.pi_model(admittance), ladder.ladder(admittance, sections=SECTIONS)


# Receivers

@dataclass(frozen=True)
class Units:
    """The time and capacitance units of a Liberty file, as receiver_arrays takes them."""

    seconds_per_time_unit: float
    farads_per_capacitance_unit: float


@lru_cache(maxsize=8)
def _receiver_library(path, mtime_ns, size):
    """({cell: group}, templates, group) of a Liberty file, its timing groups left out to read it fast."""
    try:
        group = libertycache.read(path, libertycache.PINS)
    except libertycache.ParseError as error:
        raise CalculateError(f"cannot parse {path}: {error}") from None
    cells_of = {_text(cell.args[0]): cell for cell in group.get_groups("cell")}
    return cells_of, liberty.table_templates(group), group


def units(path, group):
    """The Units of a parsed Liberty group, which must name both."""
    time_unit, load_unit = group.get("time_unit"), group.get("capacitive_load_unit")
    seconds = kit._magnitude(_text(time_unit), "s") if time_unit is not None else None
    farads = None
    if isinstance(load_unit, list) and len(load_unit) == 2 and isinstance(load_unit[0], (int, float)):
        magnitude = kit._magnitude(_text(load_unit[1]), "f")
        farads = None if magnitude is None else float(load_unit[0]) * magnitude
    if seconds is None or farads is None:
        raise CalculateError(f"{path}: time_unit {time_unit} or capacitive_load_unit {load_unit} is not a unit of "
                             "time or capacitance, so its receiver_capacitance cannot be read")
    return Units(seconds, farads)


def receiver_tables(paths, cell, pin):
    """The receiver_capacitance tables of a cell's pin in the first Liberty file that holds the cell, or None."""
    for path in paths:
        status = Path(path).stat()
        cells_of, templates, group = _receiver_library(str(Path(path).resolve()), status.st_mtime_ns, status.st_size)
        if cell in cells_of:
            try:
                found = [pin_group for pin_group in cells_of[cell].get_groups("pin")
                         if pin_group.args and _text(pin_group.args[0]) == pin]
                if found and not found[0].get_groups(liberty.RECEIVER_GROUP):
                    return None
                return liberty.receiver_arrays(cells_of[cell], pin, units(path, group), templates)
            except liberty.LibertyError as error:
                raise CalculateError(f"{path}: {error}") from None
    return None


def receiver_stages(library, folder, cell, pin):
    """The drive.Model of a receiver cell's stages from pin, or None where the folder holds no stage tables of it."""
    path = stages.stage_path(folder, cell)
    if not path.is_file():
        return None
    if pin not in stage_arcs(folder, cell):
        return None
    found, model = stage_model(folder, cell, pin)
    if found.corner != library.corner or not math.isclose(found.vdd, library.vdd, rel_tol=1e-9, abs_tol=0.0):
        raise CalculateError(f"{path} holds {found.corner} at {found.vdd:g} V, but {library.path} is {library.corner} "
                             f"at {library.vdd:g} V")
    return model


def sinks_of(library, tree, paths, folder, pin_capacitance):
    """The Sink of every receiver that is a cell: its stages where the folder holds them, else its Liberty receiver
    capacitance, else a capacitor of its pin capacitance."""
    found = []
    for receiver in tree.receivers:
        if receiver.port:
            continue
        capacitance = pin_capacitance[receiver.cell, receiver.pin]
        tables = receiver_tables(paths, receiver.cell, receiver.pin)
        model = receiver_stages(library, folder, receiver.cell, receiver.pin)
        if model is not None:
            found.append(Sink(receiver, STAGE_RECEIVER, network.StageReceiver(model, cells.RECEIVER_LOAD * capacitance),
                              capacitance, tables))
        elif tables is not None:
            found.append(Sink(receiver, TWO_PART_RECEIVER, None, capacitance, tables))
        else:
            found.append(Sink(receiver, PIN_RECEIVER, None, capacitance, None))
    return found


def first_capacitance(sink, edge, slew):
    """The receiver's capacitance over the first part of an edge at the sink's slew, else its pin capacitance."""
    if not sink.tables:
        return sink.capacitance
    slews, values = sink.tables[f"receiver_capacitance1_{edge}"]
    return float(_lookup(slews, values, slew))


def second_capacitance(sink, edge, slew):
    """The receiver's capacitance over the second part of an edge at the sink's slew, else its pin capacitance."""
    if not sink.tables:
        return sink.capacitance
    slews, values = sink.tables[f"receiver_capacitance2_{edge}"]
    return float(_lookup(slews, values, slew))


def _lookup(slews, values, slew):
    """Linear in the input transition, the end intervals extended past the table."""
    at = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2) if len(slews) > 1 else 0
    if len(slews) == 1:
        return values[0]
    return values[at] + (values[at + 1] - values[at]) * (slew - slews[at]) / (slews[at + 1] - slews[at])


def two_part(sink, header, vdd, slews):
    """The charge curves {edge: charges} of a Liberty receiver_capacitance model at the sink's slew of each edge."""
    curves = {}
    for edge in drive.EDGES:
        first = float(_lookup(*sink.tables[f"receiver_capacitance1_{edge}"], slews[edge]))
        second = float(_lookup(*sink.tables[f"receiver_capacitance2_{edge}"], slews[edge]))
        threshold = header.thresholds(edge).input * vdd
        volts = np.array([-TWO_PART_MARGIN * vdd, threshold, vdd * (1 + TWO_PART_MARGIN)])
        if edge == "rise":
            charges = np.where(volts <= threshold, first * volts, first * threshold + second * (volts - threshold))
        else:
            charges = np.where(volts >= threshold, -first * (vdd - volts),
                               -first * (vdd - threshold) - second * (threshold - volts))
        curves[edge] = (volts, charges)
    return network.ChargeReceiver(curves)


def load_network(tree, sinks, reduce=True):
    """The network of the wire with every sink that has no model of its own as a capacitor at its node."""
    loaded = list(tree.capacitances)
    for receiver in tree.receivers:
        if receiver.port:
            loaded[tree.nodes.index(receiver.node)] += receiver.load or 0.0
    modelled = []
    for sink in sinks:
        node = tree.nodes.index(sink.pin.node)
        if sink.kind == PIN_RECEIVER:
            loaded[node] += sink.capacitance
        else:
            modelled.append((sink, node))
    build = network.reduced if reduce else network.full
    try:
        return build(tree, loaded, [node for _, node in modelled]), [sink for sink, _ in modelled]
    except network.NetworkError as error:
        raise CalculateError(str(error)) from None


def first_load(tree, sinks, edge, slews):
    """Node capacitances with every sink at its first receiver capacitance of the edge (a port at its *L load)."""
    return receiver_load(tree, sinks, edge, slews, first_capacitance)


def receiver_load(tree, sinks, edge, slews, part):
    """Node capacitances with every sink at part(sink, edge, slew), its first or second receiver capacitance (a port at
    its *L load)."""
    loaded = list(tree.capacitances)
    for receiver in tree.receivers:
        if receiver.port:
            loaded[tree.nodes.index(receiver.node)] += receiver.load or 0.0
    for sink in sinks:
        loaded[tree.nodes.index(sink.pin.node)] += part(sink, edge, slews.get(sink.pin.node, 0.0))
    return loaded


def timing_arc(library, cell, related, output, edge):
    """The ceff.Arc of the output edge of the arc from related to output, from the library's tables."""
    quantities = (f"cell_{edge}", f"{edge}_transition")
    try:
        arrays = liberty.arc_arrays(library.groups[cell], output, related, library.header, quantities, library.templates)
        tables = [Table(*arrays[quantity]) for quantity in quantities]
    except (liberty.LibertyError, TableError) as error:
        raise CalculateError(f"{library.path}: {error}") from None
    return ceff.arc(f"{cell} {related} to {output} {edge}", *tables, library.header.thresholds(edge), edge,
                    library.header.slew_derate_from_library)


def effective(found_arc, slew, pi, load):
    """(Ceff of the pi, Ceff of the ladder, flags), each Ceff None where the iteration failed and named why."""
    results, flags = [], []
    for name, reduced in (("pi", pi), ("ladder", load)):
        try:
            results.append(ceff.iterate(found_arc, slew, reduced))
        except ceff.CeffError as error:
            results.append(None)
            flags.append(f"no Ceff on the {name}: {error}")
    return (*results, tuple(flags))


def calculate(liberty_path, spef, driver_cell, slew, tables=None, net=None, receiver_libraries=(), replace_driver=False,
              reduce=True):
    """The Result of the driver pin for a rising and a falling input.

    spef is a SPEF text or a nets.Tree, net the name of the net to time in a SPEF of several, and tables the folder
    of the corner's stage tables. A receiver's pin data comes from the first of the library and the
    receiver_libraries that holds its cell, and its stages, where it has them, from tables. With replace_driver,
    driver_cell drives the net in place of the cell that the SPEF names. Without reduce, the whole tree is stepped.
    """
    library = read_library(liberty_path)
    tree = spef if isinstance(spef, nets.Tree) else read_spef(spef, net)
    pin = check_driver(library, tree, driver_cell, replace_driver)
    paths = [library.path, *receiver_libraries]
    pin_capacitance = nets.pin_capacitances(paths, tree)
    model = driver_model(library, driver_cell, tables)
    folder = stage_folder(library, tables)
    sinks = sinks_of(library, tree, paths, folder, pin_capacitance)
    flags = net_flags(tree, driver_cell, replace_driver)
    if any(sink.kind == PIN_RECEIVER for sink in sinks):
        flags.append(PIN_CAPACITANCE_RECEIVER)

    # step the driver into the net with its receivers, twice where a receiver's tables need the sinks' slews
    load, modelled = load_network(tree, sinks, reduce)
    slews = {sink.pin.node: {edge: slew for edge in drive.EDGES} for sink in sinks}
    passes = step_edges(model, load, modelled, slews, slew, drive.EDGES, library)
    if any(sink.kind == TWO_PART_RECEIVER for sink in modelled):
        for found in passes:
            for sink, sink_slew in zip(modelled, found.sink_slews):
                slews[sink.pin.node][found.edge] = sink_slew
        passes = step_edges(model, load, modelled, slews, slew, drive.EDGES, library)
    for found in passes:
        for sink, sink_slew in zip(modelled, found.sink_slews):
            slews[sink.pin.node][found.edge] = sink_slew

    rows = []
    for input_edge, found in zip(drive.EDGES, passes):
        # the notes' Ceff with every sink at its first capacitance
        pi, reduced = reduce_first(tree, sinks, found.edge, slews)
        found_arc = timing_arc(library, driver_cell, model.pin, pin, found.edge)
        on_pi, on_ladder, failed = effective(found_arc, slew, pi, reduced)
        outside = found.extrapolated or any(result.extrapolated for result in (on_pi, on_ladder) if result)
        row_flags = (*flags, *((LOWER_ORDER,) if reduced.flagged else ()), *((EXTRAPOLATED,) if outside else ()), *failed)
        rows.append(Row(tree.driver.node, found.edge, input_edge, found.delay, found.slew, row_flags, on_pi, on_ladder))
    rows.sort(key=lambda row: drive.EDGES.index(row.edge))

    # every sink under the pin's waveform, the sinks at their first and second receiver capacitance of the edge
    sink_rows = []
    kinds = {sink.pin.node: sink.kind for sink in sinks}
    for input_edge, found in sorted(zip(drive.EDGES, passes), key=lambda pair: drive.EDGES.index(pair[1].edge)):
        edge_slews = {node: values[found.edge] for node, values in slews.items()}
        loads = [receiver_load(tree, sinks, found.edge, edge_slews, part) for part in (first_capacitance, second_capacitance)]
        kept = {sink.pin.node: (delay, sink_slew) for sink, delay, sink_slew in zip(modelled, found.sink_delays, found.sink_slews)}
        sink_rows += sink_edge(tree, loads, found, input_edge, library, kinds, kept)
    return Result(tree.name, driver_cell, library.corner, slew, reduced, tuple(rows), tuple(sinks), load,
                  tuple(sink_rows))


def sink_edge(tree, loads, found, input_edge, library, kinds=None, kept=None):
    """The SinkRow of every receiver of the tree for one stepped edge (a network.Crossings).

    loads holds the node capacitances with every sink at its first and at its second receiver capacitance. As the
    receiver model splits an edge at the sink's delay threshold, the first load times the edge up to the sink's 50%
    point, and the second its part after it, taken from the same 50% point. kept holds {node: (arrival, slew)} of
    the sinks that the pass stepped with their receivers.
    """
    kinds, kept = kinds or {}, kept or {}
    nodes = [tree.nodes.index(receiver.node) for receiver in tree.receivers]
    delays = moments.elmore(tree.parents, tree.resistances, loads[0])
    marks = library.header.thresholds(found.edge)
    start, end = found.pin_volts[0], (library.vdd if found.edge == "rise" else 0.0)
    # the output level, then the slew levels in the order the edge crosses them, as shares of the swing
    shares = [(mark * library.vdd - start) / (end - start) for mark in (marks.slew_lower, marks.slew_upper)]
    levels = [(marks.output * library.vdd - start) / (end - start), min(shares), max(shares)]
    timed = []
    try:
        pin, = wire.sink_times(found.pin_times, found.pin_volts, start, end, {tree.driver.node: wire.Transfer(1.0)}, levels)
        for capacitances in loads:
            transfers = wire.transfers(tree, capacitances, nodes)
            timed.append(wire.sink_times(found.pin_times, found.pin_volts, start, end,
                                         {tree.nodes[node]: transfers[node] for node in nodes}, levels))
    except wire.WireError as error:
        raise CalculateError(f"{tree.name} {found.edge}: {error}") from None
    rows = []
    for node, first, second in zip(nodes, *timed):
        flags = (*dict.fromkeys(first.flags + second.flags),
                 *((PIN_CAPACITANCE_RECEIVER,) if kinds.get(first.node) == PIN_RECEIVER else ()))
        stepped = kept.get(first.node)
        if first.flags or second.flags:
            arrival, slew = stepped or (math.nan, math.nan)
            rows.append(SinkRow(first.node, found.edge, input_edge, float(delays[node]), math.nan, arrival, slew, flags,
                                stepped=bool(stepped)))
            continue
        # the wire delay from the pin's own 50% point on the same waveform, and the pin's delay from the stepper
        middle, early, _ = first.times
        later_middle, _, late = second.times
        s2p = middle - pin.times[0]
        s2p_arrival, s2p_slew = found.delay + s2p, (middle - early) + (late - later_middle)
        arrival, slew = stepped or (s2p_arrival, s2p_slew)
        rows.append(SinkRow(first.node, found.edge, input_edge, float(delays[node]), s2p, arrival, slew, flags,
                            s2p_arrival, s2p_slew, bool(stepped)))
    return rows


def reduce_first(tree, sinks, edge, slews):
    """(pi, ladder) of the wire with every sink at its first receiver capacitance of the edge."""
    return reduce(tree, first_load(tree, sinks, edge, {node: found[edge] for node, found in slews.items()}))


def step_edge(model, load, modelled, slews, slew, input_edge, library):
    """The network.Crossings of one input edge; see step_edges."""
    return step_edges(model, load, modelled, slews, slew, [input_edge], library)[0]


def step_edges(model, load, modelled, slews, slew, input_edges, library):
    """The network.Crossings of each input edge, stepped in one pass, each modelled sink by its stages or by its
    two-part model at the sink slews of slews ({node: {edge: seconds}})."""
    receivers = [sink.model if sink.kind == STAGE_RECEIVER else
                 two_part(sink, library.header, library.vdd, slews[sink.pin.node]) for sink in modelled]
    try:
        return network.integrate_edges(model, load, [receivers] * len(input_edges), slew, input_edges, library.header)
    except (network.NetworkError, drive.DriveError) as error:
        raise CalculateError(f"{model.cell} into {load.size} coordinates: {error}") from None


# Output

def cells_of(row):
    """The CSV cells of a row; a Ceff that did not settle leaves its cells empty and its reason in the flags."""
    pi, load = row.ceff_pi, row.ceff_ladder
    return {"node": row.node, "edge": row.edge, "driver_delay_ps": f"{row.driver_delay * 1e12:.3f}",
            "driver_slew_ps": f"{row.driver_slew * 1e12:.3f}",
            "ceff_pi_ff": f"{pi.capacitance * 1e15:.3f}" if pi else "",
            "ceff_ladder_ff": f"{load.capacitance * 1e15:.3f}" if load else "",
            "ceff_delay_ps": f"{load.delay * 1e12:.3f}" if load else "",
            "ceff_slew_ps": f"{load.transition * 1e12:.3f}" if load else "",
            "ceff_pi_passes": str(pi.count) if pi else "", "ceff_ladder_passes": str(load.count) if load else "",
            "flags": "; ".join(row.flags)}


def sink_cells(row):
    """The CSV cells of a sink row; a flagged sink leaves its S2P, arrival and slew empty and its reason in the flags."""
    timed = not math.isnan(row.arrival)
    return {"node": row.node, "edge": row.edge, "elmore_ps": f"{row.elmore * 1e12:.3f}",
            "s2p_ps": "" if math.isnan(row.s2p) else f"{row.s2p * 1e12:.3f}",
            "arrival_ps": f"{row.arrival * 1e12:.3f}" if timed else "",
            "slew_ps": f"{row.slew * 1e12:.3f}" if timed else "", "flags": "; ".join(row.flags)}


def settled(result):
    """Whether every row has a Ceff on the pi and on the ladder."""
    return all(row.ceff_pi and row.ceff_ladder for row in result.rows)


def stepped(result):
    """What the driver was stepped into, as the table's first line names it."""
    found = result.stepped
    if found is None:
        return "the net"
    modelled = len(found.sinks)
    kept = f", the pin and {modelled} sink{'' if modelled == 1 else 's'} kept" if found.reduced else ""
    return f"a reduction of {found.size} coordinates{kept}" if found.reduced else f"the whole tree of {found.size} nodes"


def receiver_lines(result):
    """One line a receiver: the model the calculator took for it."""
    names = {STAGE_RECEIVER: f"its stages, output loaded by {cells.RECEIVER_LOAD} times its pin capacitance",
             TWO_PART_RECEIVER: "its Liberty receiver_capacitance, switched at the input threshold",
             PIN_RECEIVER: f"its pin capacitance ({PIN_CAPACITANCE_RECEIVER})"}
    return [f"receiver {sink.pin.node} ({sink.pin.cell} {sink.pin.pin}): {names[sink.kind]}" for sink in result.sinks]


def table(result):
    """The printed table of a Result, with what it leaves out named."""
    lines = [f"net {result.net}, driver {result.driver}, corner {result.corner}, input slew {result.slew * 1e12:g} ps, "
             f"stepped into {stepped(result)}; Ceff on a ladder of {result.load.sections} "
             f"section{'' if result.load.sections == 1 else 's'} with each receiver at its first capacitance",
             *receiver_lines(result),
             f"{'node':24} {'edge':5} " + " ".join(f"{name:>{len(name)}}" for name in DRIVER_COLUMNS) + "  flags"]
    for row in result.rows:
        found = cells_of(row)
        lines.append(f"{found['node']:24} {found['edge']:5} " + " ".join(f"{found[name]:>{len(name)}}" for name in DRIVER_COLUMNS)
                     + f"  {found['flags']}".rstrip())
    lines.append("sinks: elmore_ps and s2p_ps (S2P by branches under the driver pin's waveform, each receiver at its "
                 "receiver capacitance) from the pin's 50% point; arrival_ps from the input's 50% point and slew_ps from "
                 "the pass that stepped the driver, where it kept the sink with its receiver, else from S2P")
    lines.append(f"{'node':24} {'edge':5} " + " ".join(f"{name:>{max(len(name), 9)}}" for name in SINK_COLUMNS) + "  flags")
    for row in result.sink_rows:
        found = sink_cells(row)
        lines.append(f"{found['node']:24} {found['edge']:5} "
                     + " ".join(f"{found[name] or '-':>{max(len(name), 9)}}" for name in SINK_COLUMNS)
                     + f"  {found['flags']}".rstrip())
    lines.append("Not computed in this release, so left out rather than written as zero: the column "
                 + ", ".join(NOT_COMPUTED) + ".")
    return "\n".join(lines) + "\n"


def csv_text(result):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(cells_of(row) for row in result.rows)
    writer.writerows(sink_cells(row) for row in result.sink_rows)
    return buffer.getvalue()


# Command

def add_arguments(parser):
    parser.add_argument("--lib", required=True, help="Liberty file of the corner")
    parser.add_argument("--spef", required=True, help="SPEF file, wire capacitance only")
    parser.add_argument("--net", default=None, help="the net to time, where the SPEF holds several")
    parser.add_argument("--driver", required=True, help="driver cell, as *CONN names it")
    parser.add_argument("--replace-driver", action="store_true",
                        help="time the net with --driver in place of the cell that *CONN names")
    parser.add_argument("--receiver-lib", action="append", default=[], metavar="LIB",
                        help="further Liberty file for receiver pin capacitance only, given once or more")
    parser.add_argument("--slew", required=True, help="input slew with its unit, such as 40ps or 0.04ns")
    parser.add_argument("--csv", default=None, help="CSV file for the rows")
    parser.add_argument("--tables", default=None,
                        help="folder holding CELL_stages.json of the corner (default: build/tables/CORNER)")


def command(arguments, tables_root=TABLES, stream=None):
    """Run one calculation from parsed arguments and print it; without --tables, the stage tables are tables_root/CORNER.

    A named error raises.
    """
    stream = stream or sys.stdout
    slew = parse_slew(arguments.slew)
    if arguments.csv:
        jobs.check_writable(arguments.csv)
    library = read_library(arguments.lib)
    path = Path(arguments.spef)
    text = nets.read_text(path)
    for receivers in arguments.receiver_lib:
        if not Path(receivers).is_file():
            raise CalculateError(f"{receivers} is missing or not a file (--receiver-lib)")
    tables = arguments.tables if arguments.tables is not None else Path(tables_root) / library.corner
    try:
        result = calculate(library.path, text, arguments.driver, slew, tables, arguments.net,
                           arguments.receiver_lib, arguments.replace_driver)
    except SeveralNets as error:
        print(f"{COMMAND}: {path} holds {len(error.names)} nets; name one with --net:", file=sys.stderr)
        print("\n".join(f"  {name}" for name in error.names), file=sys.stderr)
        raise Listed() from None

    # print the table and write the CSV
    print(table(result), end="", file=stream)
    if arguments.csv:
        jobs.write_atomic(arguments.csv, csv_text(result))
        print(f"wrote {arguments.csv}", file=stream)
    if not settled(result):
        print(f"{COMMAND}: {result.net}: the Ceff iteration failed on a row; its reason is in the flags", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Delay and slew at the driver pin of an RC net.")
    add_arguments(parser)
    arguments = parser.parse_args(joined_slew(argv))
    try:
        return command(arguments)
    except Listed:
        return 2
    except ProjectError as error:
        print(f"{COMMAND}: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
