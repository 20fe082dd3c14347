"""NLDM characterisation"""

import csv
import io
import json
import math
import re
import tomllib
from dataclasses import dataclass
from functools import partial
from pathlib import Path

import numpy as np

from . import cells, jobs, kit, spec
from .errors import ProjectError

ROOT = jobs.ROOT
DECKS = Path(__file__).resolve().parent / "decks"
GRIDS = ROOT / "cells" / "grids.toml"
TABLES = Path("build") / "tables"

OPTIONS = "klu method=gear reltol=1e-4 chgtol=1e-16"
FIRST_GUESS = 20e-12
START = 10e-12
WINDOW_TRANSITIONS = 6
WINDOW_FLOOR = 20e-12
POINTS_PER_EDGE = 20
LEAST_STEP = 0.02e-12
SETTLE_FRACTION = 0.01
PIN_CAP_SLEW = 50e-12
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")

# Raise this when a parser below changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 1


class CharacteriseError(ProjectError):
    pass


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple


def grids(path=None):
    """{cell: Grid} in seconds and farads, from the per-cell table in ns and pF."""
    path = Path(path or GRIDS)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"{path}: {error}") from None
    found = {}
    for name, entry in data.items():
        if not isinstance(entry, dict):
            raise CharacteriseError(f"{path}: {name} is not a table of slews_ns and loads_pf")
        unknown = sorted(set(entry) - {"slews_ns", "loads_pf"})
        if unknown:
            raise CharacteriseError(f"{path}: {name}: unknown key {', '.join(unknown)}")
        slews = _axis(path, name, entry, "slews_ns", 1e-9)
        loads = _axis(path, name, entry, "loads_pf", 1e-12)
        found[name] = Grid(slews, loads)
    return found


def _axis(path, name, entry, key, scale):
    """One rising axis of finite positive numbers, scaled to seconds or farads."""
    if key not in entry:
        raise CharacteriseError(f"{path}: {name}: no {key}")
    values = entry[key]
    if not isinstance(values, list) or len(values) < 2:
        raise CharacteriseError(f"{path}: {name}: {key} is not a list of two numbers or more")
    for at, value in enumerate(values):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise CharacteriseError(f"{path}: {name}: {key} entry {at + 1} is {value!r}, not a finite positive number")
        if at and value <= values[at - 1]:
            raise CharacteriseError(f"{path}: {name}: {key} entry {at + 1} ({value!r}) does not rise above {values[at - 1]!r}")
    return tuple(float(value) * scale for value in values)


def fill(template, mapping):
    """Put the values into a deck template. Every $name must be given; ngspice's own $&name is left alone."""
    missing = sorted({name for name in re.findall(r"\$([a-z_]+)", template) if name not in mapping})
    if missing:
        raise CharacteriseError(f"deck template needs {', '.join(missing)}")
    return re.sub(r"\$([a-z_]+)", lambda match: str(mapping[match[1]]), template)


def netlist(cell):
    """The subcircuit text of a cell: the kit's with its fingers merged for an anchor, the generated file for an own cell."""
    if cell.name.startswith(kit.LIBRARY):
        return kit.merge_fingers(kit.subcircuit(cell.name))
    path = ROOT / "cells" / f"{cell.name}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path} is missing; run python -m onloaddelay.cells")
    return path.read_text()


def ports(cell, text, pin):
    """Instance nodes in the subcircuit's port order, with pin driven on node a and the other inputs on side nodes."""
    found = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise CharacteriseError(f"no .subckt {cell.name}")
    nodes = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", cell.output: "y"}
    nodes |= {other: "a" if other == pin else f"side_{other.lower()}" for other in cell.inputs}
    return " ".join(nodes[port] for port in found[1].split())


def logic(cell, levels):
    """The output level of the cell's Liberty function for {pin: 0 or 1}."""
    expression = cell.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(expression, {"__builtins__": {}}, {pin: bool(level) for pin, level in levels.items()})))


def side_levels(cell, pin):
    """Levels of the other inputs at which the output follows pin."""
    others = [other for other in cell.inputs if other != pin]
    for code in range(2 ** len(others)):
        levels = {other: (code >> at) & 1 for at, other in enumerate(others)}
        if logic(cell, levels | {pin: 0}) != logic(cell, levels | {pin: 1}):
            return levels
    raise CharacteriseError(f"{cell.name}: the output never follows {pin}")


def states(cell):
    """Every static input state as (when, {pin: level})."""
    found = []
    for code in range(2 ** len(cell.inputs)):
        levels = {pin: (code >> at) & 1 for at, pin in enumerate(cell.inputs)}
        found.append(("&".join(pin if levels[pin] else f"!{pin}" for pin in cell.inputs), levels))
    return found


def inverting(cell, pin):
    return "negative" in sense_of(cell, pin)


def sense_of(cell, pin):
    sense = cell.timing_sense
    return sense[pin] if isinstance(sense, dict) else sense


def common(cell, corner, header, pin, text=None):
    """Template values shared by the three decks; text replaces the cell's own subcircuit."""
    text, sides = text or netlist(cell), side_levels(cell, pin)
    return {
        "cell": cell.name, "corner": corner.name, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}",
        "models": "\n".join(kit.model_lines(corner.process)), "options": OPTIONS, "netlist": text,
        "ports": ports(cell, text, pin),
        "side_inputs": "\n".join(f"vside_{other.lower()} side_{other.lower()} 0 {corner.vdd * level:g}" for other, level in sides.items()),
    }


def nldm_deck(cell, corner, grid, header, pin=None, text=None):
    pin = pin or cell.inputs[0]
    vdd, falling = corner.vdd, inverting(cell, pin)
    edges = ("fall", "rise") if falling else ("rise", "fall")

    def marks(edge):
        """(input mid, output mid, slew start, slew end) in volts for an output edge."""
        output, input_edge = header.thresholds(edge), header.thresholds(edge if not falling else ("fall" if edge == "rise" else "rise"))
        start, end = (output.slew_lower, output.slew_upper) if edge == "rise" else (output.slew_upper, output.slew_lower)
        return [f"{fraction * vdd:.6g}" for fraction in (input_edge.input, output.output, start, end)]

    first, second = marks(edges[0]), marks(edges[1])
    mapping = common(cell, corner, header, pin, text) | {
        "slews": " ".join(f"{value:.6g}" for value in grid.slews),
        "loads": " ".join(f"{value:.6g}" for value in grid.loads),
        "guess": f"{FIRST_GUESS:g}", "start": f"{START:g}", "ramp_per_slew": f"{ramp_per_slew(header):.9g}",
        "window_transitions": WINDOW_TRANSITIONS, "window_floor": f"{WINDOW_FLOOR:g}",
        "points_per_edge": POINTS_PER_EDGE, "least_step": f"{LEAST_STEP:g}",
        "first_rail": f"{0 if falling else vdd:g}", "second_rail": f"{vdd if falling else 0:g}",
        "settle_volts": f"{SETTLE_FRACTION * vdd:.6g}",
        "first_edge": edges[0], "second_edge": edges[1],
        "first_input_mid": first[0], "first_output_mid": first[1], "first_from": first[2], "first_to": first[3],
        "second_input_mid": second[0], "second_output_mid": second[1], "second_from": second[2], "second_to": second[3],
    }
    return fill((DECKS / "nldm.sp").read_text(), mapping)


def ramp_per_slew(header):
    """Full input ramp time per table transition: the slew thresholds cover only part of the swing."""
    rise = header.thresholds("rise")
    return header.slew_derate_from_library / (rise.slew_upper - rise.slew_lower)


def pin_cap_deck(cell, corner, grid, header, pin=None):
    pin = pin or cell.inputs[0]
    ramp = PIN_CAP_SLEW * ramp_per_slew(header)
    window = 4e-9
    mapping = common(cell, corner, header, pin) | {
        "start": f"{START:g}", "ramp": f"{ramp:.6g}", "window": f"{window:g}", "load": f"{grid.loads[0]:.6g}",
        "step": f"{ramp / POINTS_PER_EDGE:.6g}", "middle": f"{START + ramp + window:.6g}",
        "stop": f"{START + 2 * (ramp + window):.6g}",
    }
    return fill((DECKS / "pin_cap.sp").read_text(), mapping)


def leakage_deck(cell, corner, grid, header):
    pin, lines = cell.inputs[0], []
    for at, (_, levels) in enumerate(states(cell)):
        sources = {other: "vinput" if other == pin else f"vside_{other.lower()}" for other in cell.inputs}
        lines += [f"alter {sources[other]} dc={corner.vdd * level:g}" for other, level in levels.items()]
        lines += ["op", f"let power = -{corner.vdd:g} * i(vsupply)", "let output = v(y)", f"echo leakage {at} $&power $&output", "destroy all"]
    mapping = common(cell, corner, header, pin) | {"states": "\n".join(lines)}
    return fill((DECKS / "leakage.sp").read_text(), mapping)


def read_numbers(words, count, line):
    try:
        found = [float(word) for word in words]
    except ValueError:
        raise CharacteriseError(f"unreadable values in: {line.strip()}") from None
    if len(found) != count or not all(math.isfinite(value) for value in found):
        raise CharacteriseError(f"expected {count} values in: {line.strip()}")
    return found


def check_finished(text):
    if not re.search(r"^finished\s*$", text, re.M):
        raise CharacteriseError("the run did not finish (output cut short)")
    if re.search(r"^unsettled", text, re.M):
        raise CharacteriseError("an edge did not settle in four windows")
    failed = re.findall(r"^.*measure.*fail.*$|^.*failed!.*$", text, re.M | re.I)
    if failed:
        raise CharacteriseError(f"a measure failed: {failed[0].strip()}")


def parse_nldm(text, shape):
    """{(i, j): [first_delay, first_slew, second_delay, second_slew, first_charge, second_charge, middle, stop, tries]}."""
    check_finished(text)
    points = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            values = read_numbers(words[1:], 11, line)
            key = (int(values[0]), int(values[1]))
            if key in points:
                raise CharacteriseError(f"point {key} twice")
            points[key] = values[2:]
    expected = {(i, j) for i in range(shape[0]) for j in range(shape[1])}
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise CharacteriseError(f"{len(missing)} grid points missing, first {missing[:3]}")
    return {f"{i} {j}": values for (i, j), values in sorted(points.items())}


def parse_pin_cap(text):
    check_finished(text)
    lines = [line.split() for line in text.splitlines() if line.startswith("capacitance ")]
    if len(lines) != 1:
        raise CharacteriseError("no capacitance line")
    rise, fall, first_end, second_end = read_numbers(lines[0][1:], 4, " ".join(lines[0]))
    return {"rise_charge": rise, "fall_charge": fall, "first_end": first_end, "second_end": second_end}


def parse_leakage(text, count=2):
    check_finished(text)
    found = {}
    for line in text.splitlines():
        if line.startswith("leakage "):
            state, power, output = read_numbers(line.split()[1:], 3, line)
            found[str(int(state))] = {"power": power, "output": output}
    if set(found) != {str(state) for state in range(count)}:
        raise CharacteriseError("leakage states missing")
    return found


def make_jobs(cell, corner, grid, header):
    shape = (len(grid.slews), len(grid.loads))
    found = []
    for pin in cell.inputs:
        found += [
            jobs.Job("characterise", cell.name, corner.name, f"nldm_{pin}", nldm_deck(cell, corner, grid, header, pin),
                     partial(parse_nldm, shape=shape)),
            jobs.Job("characterise", cell.name, corner.name, f"pin_cap_{pin}", pin_cap_deck(cell, corner, grid, header, pin), parse_pin_cap),
        ]
    found.append(jobs.Job("characterise", cell.name, corner.name, "leakage", leakage_deck(cell, corner, grid, header),
                          partial(parse_leakage, count=2 ** len(cell.inputs))))
    return found


def assemble(cell, corner, grid, values):
    """Liberty quantities of one cell and corner, in seconds, farads, joules and watts: ({pin: rows}, scalars)."""
    vdd = corner.vdd
    leakage = {}
    for at, (when, levels) in enumerate(states(cell)):
        entry = values["leakage"][str(at)]
        if abs(entry["output"] - logic(cell, levels) * vdd) > SETTLE_FRACTION * vdd:
            raise CharacteriseError(f"output at {entry['output']:.3g} V in state {when}")
        leakage[when] = entry["power"]

    arcs, capacitance = {}, {}
    for pin in cell.inputs:
        falling, sides = inverting(cell, pin), side_levels(cell, pin)
        cap = values[f"pin_cap_{pin}"]
        if abs(cap["first_end"] - (0 if falling else vdd)) > SETTLE_FRACTION * vdd or abs(cap["second_end"] - (vdd if falling else 0)) > SETTLE_FRACTION * vdd:
            raise CharacteriseError(f"pin capacitance run of {pin} did not settle")

        # The source delivers charge on the rising input and takes it back on the falling one, and
        # ngspice counts current into the source's positive node, so the rise charge is negative.
        if cap["rise_charge"] >= 0 or cap["fall_charge"] <= 0:
            raise CharacteriseError(f"pin capacitance run of {pin}: charge of the wrong sign "
                                    f"(rise {cap['rise_charge']:.4g} C, fall {cap['fall_charge']:.4g} C)")
        capacitance[pin] = {"rise": -cap["rise_charge"] / vdd, "fall": cap["fall_charge"] / vdd}

        # leakage of the states reached after the input rises and after it falls
        after_rise = leakage[next(when for when, levels in states(cell) if levels == sides | {pin: 1})]
        after_fall = leakage[next(when for when, levels in states(cell) if levels == sides | {pin: 0})]
        rows = []
        for (i, slew), (j, load) in ((a, b) for a in enumerate(grid.slews) for b in enumerate(grid.loads)):
            first_delay, first_slew, second_delay, second_slew, first_charge, second_charge, middle, stop, _ = values[f"nldm_{pin}"][f"{i} {j}"]
            # energy drawn over each half, less leakage in the state reached and the load's charge where the supply gives it
            first_energy = -vdd * first_charge - after_rise * middle
            second_energy = -vdd * second_charge - after_fall * (stop - middle)
            if falling:
                second_energy -= load * vdd * vdd
                fall, rise = (first_delay, first_slew, first_energy), (second_delay, second_slew, second_energy)
            else:
                first_energy -= load * vdd * vdd
                rise, fall = (first_delay, first_slew, first_energy), (second_delay, second_slew, second_energy)
            rows.append({"slew": slew, "load": load, "cell_rise": rise[0], "cell_fall": fall[0], "rise_transition": rise[1],
                         "fall_transition": fall[1], "rise_energy": rise[2], "fall_energy": fall[2]})
        arcs[pin] = rows
    return arcs, {"capacitance": capacitance, "leakage": leakage}


def grid_arrays(name, grid, rows, quantities=QUANTITIES):
    """{quantity: slews x loads array} of one arc's rows, after checking each row's slew and load against the grid."""
    shape = (len(grid.slews), len(grid.loads))
    if len(rows) != shape[0] * shape[1]:
        raise CharacteriseError(f"{name}: {len(rows)} table rows for a {shape[0]} x {shape[1]} grid")
    for at, row in enumerate(rows):
        slew, load = grid.slews[at // shape[1]], grid.loads[at % shape[1]]
        if not (math.isclose(row["slew"], slew, rel_tol=1e-6) and math.isclose(row["load"], load, rel_tol=1e-6)):
            raise CharacteriseError(f"{name}: table row {at + 1} is at {row['slew']:.4g} s, {row['load']:.4g} F "
                                    f"where the grid has {slew:.4g} s, {load:.4g} F")
    return {quantity: np.array([row[quantity] for row in rows]).reshape(shape) for quantity in quantities}


def write_tables(folder, cell, arcs, scalars):
    for pin, rows in arcs.items():
        buffer = io.StringIO()
        writer = csv.DictWriter(buffer, fieldnames=["slew", "load", *QUANTITIES], lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.9g}" for key, value in row.items()})
        jobs.write_atomic(Path(folder) / f"{cell}.{pin}.csv", buffer.getvalue())
    jobs.write_atomic(Path(folder) / f"{cell}.json", json.dumps(scalars, indent=1))


def read_tables(folder, cell):
    """({pin: rows}, scalars) of one cell; the JSON file is written last, so it marks a complete set."""
    scalars = json.loads((Path(folder) / f"{cell}.json").read_text())
    arcs = {}
    for pin in scalars["capacitance"]:
        with open(Path(folder) / f"{cell}.{pin}.csv") as stream:
            arcs[pin] = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(stream)]
    return arcs, scalars


def remove_tables(folder, cell):
    for path in Path(folder).glob(f"{cell}.*"):
        if path.suffix in (".csv", ".json"):
            path.unlink()


def characterise(names, corner_names, workers=None, tables=None, runs=None):
    """Run every deck, write the tables of each cell and corner that succeeded, and return {corner: {cell: error}}."""
    tables = Path(tables or ROOT / TABLES)
    header, all_grids = kit.read_header(), grids()
    plan = {}
    for corner_name in corner_names:
        corner = spec.corner(corner_name)
        for name in names:
            if name not in all_grids:
                raise CharacteriseError(f"{name} has no grid in {GRIDS}")
            cell = cells.cell(name)
            plan[name, corner_name] = (cell, corner, make_jobs(cell, corner, all_grids[name], header))
    outcomes = jobs.run_all([job for _, _, found in plan.values() for job in found], workers, runs)
    by_job = {(outcome.job.cell, outcome.job.corner, outcome.job.name): outcome for outcome in outcomes}
    failures = {}
    for (name, corner_name), (cell, corner, found) in plan.items():
        folder = tables / corner_name
        remove_tables(folder, name)
        errors = [f"{job.name}: {by_job[name, corner_name, job.name].error}" for job in found if by_job[name, corner_name, job.name].error]
        if not errors:
            values = {job.name: by_job[name, corner_name, job.name].values for job in found}
            try:
                arcs, scalars = assemble(cell, corner, all_grids[name], values)
                write_tables(folder, name, arcs, scalars)
            except CharacteriseError as error:
                errors.append(str(error))
        if errors:
            failures.setdefault(corner_name, {})[name] = "; ".join(errors)
    return failures
