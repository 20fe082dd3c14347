"""Driver stage tables"""

import json
import math
import re
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import cells, characterise, jobs, kit, libertycache, spec
from .nets import NetError
from .errors import ProjectError

STUDY = "stages"
RAILS = {"VGND": "0", "VNB": "0", "VPWR": "vpwr", "VPB": "vpwr"}
DC_STEP = 0.025
AC_STEP = 0.1
FREQUENCY = 100e6
QUANTITIES = ("current", "c_in_in", "c_in_out", "c_out_in", "c_out_out")
CAPACITANCES = QUANTITIES[1:]
SUFFIX = "_stages.json"
MODELLED_KINDS = ("inv", "buf")
NOT_MODELLED = ("not modelled: the stage model covers the inverters and buffers only; the nand2's arc from B missed "
                "its NLDM tables")
MULTIPLIERS = ("m", "mult")

# Sweep both voltages this far past each rail, because a fast input into a small load drives the output
# past its rail through the Miller capacitance. Tables that stopped at the rails put inv_lvt_4 at 5 ps
# into 0.5 fF 2.3 ps early, 1.14 times the 5% or 2 ps bound.
MARGIN = 0.5

# Raise this when a parser below changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1


class StageError(ProjectError):
    pass


@dataclass(frozen=True)
class Stage:
    """A channel-connected group of devices that drives one output node from one input node."""

    name: str
    input: str
    output: str
    devices: tuple
    held: tuple = ()


@dataclass(frozen=True)
class KitDevice:
    """A device of a kit netlist: its model and parameters as written, without the multipliers."""

    model: str
    parameters: tuple


@dataclass(frozen=True)
class StageTable:
    """One stage at one corner, indexed [input voltage, output voltage].

    current is what the stage delivers into its output node (amperes), from the DC sweep on dc_volts. The
    capacitances, on ac_volts, are Im(Y)/omega of the currents into the stage's terminals: c_in_out is the
    input current per volt a second of the output, c_out_in the output current per volt a second of the input.
    held holds (pin, logic level) of the other inputs of the channel-connected group, fixed during the sweeps.
    """

    name: str
    input: str
    output: str
    dc_volts: tuple
    current: np.ndarray
    ac_volts: tuple
    c_in_in: np.ndarray
    c_in_out: np.ndarray
    c_out_in: np.ndarray
    c_out_out: np.ndarray
    frequency: float
    held: tuple = ()


@dataclass(frozen=True)
class StageTables:
    """The stages of one arc of a cell at one corner, from the arc's input to the cell's output."""

    cell: str
    corner: str
    vdd: float
    stages: tuple

    @property
    def pin(self):
        return self.stages[0].input if self.stages else None


# Stages of a cell

def find_stages(devices, inputs, output, held=None):
    """Stages of a device list (drain, gate, source, body, device, fingers), ordered from an input to the output.

    held maps the inputs that stay at a logic level to that level; they are no stage's input.
    """
    devices, held = list(devices), dict(held or {})

    # join devices whose channels meet off the rails
    groups = []
    for at, device in enumerate(devices):
        channel = {device[0], device[2]} - set(RAILS)
        if not channel:
            raise StageError(f"a {device[4].model} device connects only rails")
        nodes, members = set(channel), [at]
        for group in [group for group in groups if group[0] & channel]:
            nodes |= group[0]
            members += group[1]
            groups.remove(group)
        groups.append((nodes, members))

    # name each group's input, output and held inputs
    gates = {device[1] for device in devices} - set(held)
    found = {}
    for nodes, members in groups:
        driven = sorted(node for node in nodes if node in gates or node == output)
        controls = sorted({devices[at][1] for at in members} - set(held))
        if len(driven) != 1 or len(controls) != 1:
            raise StageError(f"the devices on {', '.join(sorted(nodes))} drive {', '.join(driven) or 'nothing'} from "
                             f"{', '.join(controls) or 'held inputs only'}; a stage drives one node from one input")
        fixed = tuple(sorted((pin, held[pin]) for pin in {devices[at][1] for at in members} if pin in held))
        found[controls[0]] = Stage(driven[0], controls[0], driven[0], tuple(devices[at] for at in sorted(members)), fixed)

    # chain from the input to the output
    chain, node = [], next((pin for pin in inputs if pin in found), None)
    while node in found:
        chain.append(found.pop(node))
        node = chain[-1].output
    if found or not chain or chain[-1].output != output:
        raise StageError(f"the stages do not form one chain from {', '.join(inputs)} to {output}")
    return tuple(chain)


def kit_devices(text):
    """Device tuples of a kit subcircuit, one for each X line: (drain, gate, source, body, KitDevice, fingers)."""
    found = []
    for line in text.splitlines():
        if line[:1].lower() != "x":
            continue
        words = line.split()
        if len(words) < 6 or any("=" in word for word in words[:6]) or not all("=" in word for word in words[6:]):
            raise StageError(f"not a four-terminal device line: {line.strip()}")

        # take m and mult apart from the other parameters
        multipliers, parameters = {}, []
        for word in words[6:]:
            name, _, value = word.partition("=")
            if name.lower() in MULTIPLIERS:
                multipliers[name.lower()] = value
            else:
                parameters.append(word)

        # Require m and mult to agree, because the stage netlist writes both from one finger count.
        counts = {multipliers.get(name, "1") for name in MULTIPLIERS}
        count = counts.pop() if len(counts) == 1 else ""
        if not count.isdigit() or int(count) < 1:
            raise StageError(f"m and mult are not one whole count in: {line.strip()}")
        drain, gate, source, body, model = words[1:6]
        found.append((drain, gate, source, body, KitDevice(model, tuple(parameters)), int(count)))
    if not found:
        raise StageError("no device line in the subcircuit")
    return found


def cell_devices(cell):
    """The device tuples of a cell: from the device table of an own cell, from the merged kit netlist of an anchor."""
    if cell.own:
        return cells.devices(cell.kind, cell.flavour, cell.size)

    # Take the netlist the nominal NLDM runs use, with the parallel fingers merged.
    return kit_devices(characterise.netlist(cell))


def stages(cell, pin=None):
    """The stages of one arc of a cell, from pin (the only input where not given) to the output.

    Every other input is held at the level that lets the output follow pin.
    """
    if pin is None:
        if len(cell.inputs) != 1:
            raise StageError(f"{cell.name} has inputs {', '.join(cell.inputs)}; name the input of the arc")
        pin = cell.inputs[0]
    if pin not in cell.inputs:
        raise StageError(f"{cell.name} has no input {pin}")
    return find_stages(cell_devices(cell), (pin,), cell.output, characterise.side_levels(cell, pin))


def arcs(cell):
    """{input pin: stages} of every arc of a cell."""
    return {pin: stages(cell, pin) for pin in cell.inputs}


def stage_netlist(stage):
    """The stage's devices alone, input on node in and output on node out, with the cell's body and supply ties.

    A held input sits on node held_PIN, which held_sources ties to its level.
    """
    nodes = RAILS | {stage.input: "in", stage.output: "out"} | {pin: held_node(pin) for pin, _ in stage.held}
    lines = []
    for at, (drain, gate, source, body, device, fingers) in enumerate(stage.devices):
        named = [nodes.get(node, f"inner_{node.lower()}") for node in (drain, gate, source, body)]
        if isinstance(device, KitDevice):
            lines.append(" ".join([f"X{at}", *named, device.model, *device.parameters, f"m={fingers}", f"mult={fingers}"]))
        else:
            lines.append(cells.device_line(f"X{at}", *named, device, fingers))
    return "\n".join(lines)


def held_node(pin):
    return f"held_{pin.lower()}"


def held_sources(stage, vdd):
    """One DC source for each held input of the stage, at its logic level."""
    return "\n".join(f"v{held_node(pin)} {held_node(pin)} 0 {vdd * level:g}" for pin, level in stage.held)


# Decks

def volts(vdd, step, margin=MARGIN):
    """Points at a fixed step from margin below ground to margin above the supply; both must be whole numbers of steps."""
    for name, value in (("supply", vdd), ("margin", margin)):
        if value < 0 or not math.isclose(round(value / step) * step, value, rel_tol=1e-9, abs_tol=1e-12):
            raise StageError(f"the {name} of {value:g} V is not a whole number of {step:g} V steps")
    below, count = round(margin / step), round((vdd + 2 * margin) / step)
    return tuple(round((at - below) * step, 9) for at in range(count + 1))


def _mapping(cell, corner, stage):
    return {"cell": cell.name, "stage": stage.name, "corner": corner.name, "temp": f"{corner.temp:g}",
            "vdd": f"{corner.vdd:g}", "models": "\n".join(kit.model_lines(corner.process)),
            "options": characterise.OPTIONS, "devices": "\n".join(filter(None, (held_sources(stage, corner.vdd),
                                                                                  stage_netlist(stage))))}


def dc_deck(cell, corner, stage, step=DC_STEP):
    axis = volts(corner.vdd, step)
    mapping = _mapping(cell, corner, stage) | {"low": f"{axis[0]:g}", "high": f"{axis[-1]:g}", "step": f"{step:g}",
                                               "count": len(axis)}
    return characterise.fill((characterise.DECKS / "stage_dc.sp").read_text(), mapping)


def ac_deck(cell, corner, stage, step=AC_STEP, frequency=FREQUENCY):
    # Bracket each value, because compose reads "-0.5 -0.4" as one difference.
    mapping = _mapping(cell, corner, stage) | {
        "volts": " ".join(f"({value:g})" for value in volts(corner.vdd, step)),
        "frequency": f"{frequency:.9g}", "omega": f"{2 * math.pi * frequency:.12g}"}
    return characterise.fill((characterise.DECKS / "stage_ac.sp").read_text(), mapping)


# Logs

def parse_dc(text, axis):
    """{"current": rows of the output current, one for each input voltage of the axis}; a gap raises."""
    characterise.check_finished(text)
    count, rows, found_axis = len(axis), {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["axis"]:
            if found_axis is not None:
                raise StageError("axis line twice")
            found_axis = characterise.read_numbers(words[1:], count, line)
        elif words[:1] == ["current"]:
            values = characterise.read_numbers(words[1:], count + 2, line)
            row = _index(values[0], count, line)
            if row in rows:
                raise StageError(f"current row {row} twice")
            if abs(values[1] - axis[row]) > 1e-6:
                raise StageError(f"current row {row} is at {values[1]:g} V where the axis has {axis[row]:g} V")
            rows[row] = values[2:]
    if found_axis is None:
        raise StageError("no axis line")
    if any(abs(found - expected) > 1e-6 for found, expected in zip(found_axis, axis)):
        raise StageError(f"the output sweep {found_axis[:3]}... is not the axis {list(axis[:3])}...")
    missing = sorted(set(range(count)) - set(rows))
    if missing:
        raise StageError(f"{len(missing)} current rows missing, first {missing[:3]}")
    return {"current": [rows[row] for row in range(count)]}


def parse_ac(text, count):
    """{name: count x count rows} of the four capacitances; a gap raises."""
    characterise.check_finished(text)
    points = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["capacitance"]:
            values = characterise.read_numbers(words[1:], 6, line)
            key = (_index(values[0], count, line), _index(values[1], count, line))
            if key in points:
                raise StageError(f"capacitance point {key} twice")
            points[key] = values[2:]
    missing = sorted({(i, j) for i in range(count) for j in range(count)} - set(points))
    if missing:
        raise StageError(f"{len(missing)} capacitance points missing, first {missing[:3]}")

    # the deck prints in_in, out_in, in_out, out_out
    order = {"c_in_in": 0, "c_out_in": 1, "c_in_out": 2, "c_out_out": 3}
    return {name: [[points[i, j][at] for j in range(count)] for i in range(count)] for name, at in order.items()}


def _index(value, count, line):
    if not value.is_integer() or not 0 <= value < count:
        raise StageError(f"{value:g} is not an index below {count} in: {line.strip()}")
    return int(value)


# Tables

def table(stage, dc_volts, ac_volts, dc, ac, frequency):
    """A StageTable from parsed values, after checking every table for shape and finite values."""
    arrays = {"current": np.array(dc["current"], dtype=float)} | {name: np.array(ac[name], dtype=float) for name in CAPACITANCES}
    for name, array in arrays.items():
        axis = dc_volts if name == "current" else ac_volts
        if array.shape != (len(axis), len(axis)):
            raise StageError(f"{stage.name}: {name} is {array.shape}, not {len(axis)} x {len(axis)}")
        if not np.all(np.isfinite(array)):
            raise StageError(f"{stage.name}: {name} holds a value that is not finite")
    return StageTable(stage.name, stage.input, stage.output, tuple(dc_volts), arrays["current"], tuple(ac_volts),
                      arrays["c_in_in"], arrays["c_in_out"], arrays["c_out_in"], arrays["c_out_out"], float(frequency),
                      tuple(stage.held))


def job_name(cell, pin, stage, run):
    """The run's name: the stage's output node, after the arc's input on a cell of several inputs."""
    # Keep to word characters, because kit node names such as a_27_47# become folder and deck names.
    name = f"{pin}_{stage.name}_{run}" if len(cell.inputs) > 1 else f"{stage.name}_{run}"
    return re.sub(r"\W", "_", name)


def ac_run(frequency):
    return f"ac_{frequency / 1e6:g}MHz"


def make_jobs(cell, corner, frequency=FREQUENCY):
    found = []
    for pin, chain in arcs(cell).items():
        for stage in chain:
            found += [
                jobs.Job(STUDY, cell.name, corner.name, job_name(cell, pin, stage, "dc"), dc_deck(cell, corner, stage),
                         partial(parse_dc, axis=volts(corner.vdd, DC_STEP))),
                jobs.Job(STUDY, cell.name, corner.name, job_name(cell, pin, stage, ac_run(frequency)),
                         ac_deck(cell, corner, stage, frequency=frequency),
                         partial(parse_ac, count=len(volts(corner.vdd, AC_STEP)))),
            ]
    return found


def assemble(cell, corner, values, frequency=FREQUENCY):
    """{input pin: StageTables} of a cell from {job name: values}."""
    found = {}
    for pin, chain in arcs(cell).items():
        tables = [table(stage, volts(corner.vdd, DC_STEP), volts(corner.vdd, AC_STEP),
                        values[job_name(cell, pin, stage, "dc")], values[job_name(cell, pin, stage, ac_run(frequency))],
                        frequency) for stage in chain]
        found[pin] = StageTables(cell.name, corner.name, corner.vdd, tuple(tables))
    return found


def characterise_stages(names, corner_names, workers=None, tables=None, runs=None, frequency=FREQUENCY, stream=None):
    """({(corner, cell): {input pin: StageTables}}, {corner: {cell: error}}); with tables given, each success is
    written under tables/CORNER."""
    # plan every deck before any runs
    plan = {}
    for corner_name in corner_names:
        corner = spec.corner(corner_name)
        for name in names:
            cell = cells.cell(name)
            plan[corner_name, name] = (cell, corner, make_jobs(cell, corner, frequency))
    outcomes = jobs.run_all([job for *_, found in plan.values() for job in found], workers, runs, stream)
    by_job = {(outcome.job.corner, outcome.job.cell, outcome.job.name): outcome for outcome in outcomes}

    # assemble each cell and corner, and write those whose decks all succeeded
    found, failures = {}, {}
    for (corner_name, name), (cell, corner, planned) in plan.items():
        if tables is not None:
            remove_stage_tables(Path(tables) / corner_name, name)
        errors = [f"{job.name}: {by_job[corner_name, name, job.name].error}" for job in planned
                  if by_job[corner_name, name, job.name].error]
        if not errors:
            try:
                found[corner_name, name] = assemble(cell, corner, {job.name: by_job[corner_name, name, job.name].values
                                                                   for job in planned}, frequency)
                if tables is not None:
                    write_stage_tables(Path(tables) / corner_name, *found[corner_name, name].values())
            except StageError as error:
                errors.append(str(error))
        if errors:
            failures.setdefault(corner_name, {})[name] = "; ".join(errors)
    return found, failures


# Build

def modelled(cell):
    """Whether the stage model covers the cell: the inverters and buffers, own cells and kit anchors alike.

    The nand2's arcs are found and characterised as stages, but the build leaves the nand2 out. Its arc from B
    missed the NLDM tables by up to 2.7 times the 5% or 2 ps bound at tt_025C_1v80 (250 ps into 3 fF, output
    falling), with finer DC and capacitance steps and at 10 MHz to 10 GHz alike. The stack node floats while both
    nfets are nearly off, and the rising B gate lifts it through the lower nfet's overlap capacitance to 1.58 V
    where the DC sweep holds it at 1.0 V; a table over the input and output voltages alone cannot carry that charge.
    """
    return cell.kind in MODELLED_KINDS


def build_stage_tables(names, corner_names, workers=None, tables=None, runs=None, stream=None):
    """({corner: {cell: error}}, {cell: why}) of the stage tables of a build, written under tables/CORNER.

    Every cell is run, because the calculator models a receiver by its stages. Cells the model does not cover as
    drivers come back in the second map, so that the build names why their Liberty carries no ccsn groups.
    """
    found = [cells.cell(name) for name in names]
    unmodelled = {cell.name: NOT_MODELLED for cell in found if not modelled(cell)}
    if not found:
        return {}, unmodelled
    _, failures = characterise_stages(names, corner_names, workers, tables, runs, stream=stream)
    return failures, unmodelled


def merge_failures(failures, stage_failures):
    """Add stage failures to {corner: {cell: error}} of the characterisation, in place, and return it."""
    for corner_name, reasons in stage_failures.items():
        for name, why in reasons.items():
            earlier = failures.setdefault(corner_name, {}).get(name)
            failures[corner_name][name] = f"{earlier}; stage tables: {why}" if earlier else f"stage tables: {why}"
    return failures


# Files

def stage_path(folder, cell):
    # Keep the name off CELL.*, which characterise clears before it writes the NLDM tables again.
    return Path(folder) / f"{cell}{SUFFIX}"


def write_stage_tables(folder, *arcs):
    """Write every arc of one cell and corner, one StageTables each, into the cell's stage file."""
    if not arcs or len({(found.cell, found.corner, found.vdd) for found in arcs}) != 1:
        raise StageError("stage tables of one cell and corner are written together")
    pins = [found.pin for found in arcs]
    if None in pins or len(set(pins)) != len(pins):
        raise StageError(f"{arcs[0].cell}: arcs from inputs {pins}; each arc has stages and an input of its own")
    data = {"cell": arcs[0].cell, "corner": arcs[0].corner, "vdd": arcs[0].vdd, "arcs": {
        found.pin: [{"name": stage.name, "input": stage.input, "output": stage.output, "frequency": stage.frequency,
                     "held": [list(pair) for pair in stage.held], "dc_volts": list(stage.dc_volts),
                     "ac_volts": list(stage.ac_volts)}
                    | {name: getattr(stage, name).tolist() for name in QUANTITIES}
                    for stage in found.stages]
        for found in arcs}}
    jobs.write_atomic(stage_path(folder, arcs[0].cell), json.dumps(data))


def read_arcs(folder, cell):
    """{input pin: StageTables} of a cell's stage file.

    A file written before the arcs were kept apart holds one list of stages, which is read as the arc of its first input.
    """
    path = stage_path(folder, cell)
    try:
        data = libertycache.read_json(path)
        entries = data["arcs"] if "arcs" in data else {None: data["stages"]}
        found = {}
        for pin, listed in entries.items():
            tables = []
            for entry in listed:
                stage = Stage(entry["name"], entry["input"], entry["output"], (),
                              tuple((held, int(level)) for held, level in entry.get("held", ())))
                dc = {"current": entry["current"]}
                ac = {name: entry[name] for name in CAPACITANCES}
                tables.append(table(stage, entry["dc_volts"], entry["ac_volts"], dc, ac, entry["frequency"]))
            arc = StageTables(data["cell"], data["corner"], float(data["vdd"]), tuple(tables))
            found[pin if pin is not None else arc.pin] = arc
    except NetError as error:
        raise StageError(str(error)) from None
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise StageError(f"{path}: not a stage table file ({type(error).__name__}: {error})") from None

    # check each arc runs from its own input
    if not found:
        raise StageError(f"{path}: holds no arc")
    for pin, arc in found.items():
        if arc.cell != cell or not arc.stages:
            raise StageError(f"{path}: holds {arc.cell} with {len(arc.stages)} stages")
        if arc.pin != pin:
            raise StageError(f"{path}: the arc of {pin} starts at {arc.pin}")
    return found


def read_stage_tables(folder, cell, pin=None):
    """The StageTables of one arc of a cell: of pin, or of the only arc where pin is not given."""
    found = read_arcs(folder, cell)
    if pin is None:
        if len(found) != 1:
            raise StageError(f"{stage_path(folder, cell)}: holds the arcs of {', '.join(found)}; name the input")
        return next(iter(found.values()))
    if pin not in found:
        raise StageError(f"{stage_path(folder, cell)}: no arc from {pin}")
    return found[pin]


def remove_stage_tables(folder, cell):
    stage_path(folder, cell).unlink(missing_ok=True)
