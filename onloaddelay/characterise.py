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
PIN_CAP_WINDOW = 4e-9
# Settle each receiver half for 1 ns: its output load is only four pin capacitances, and against 4 ns no
# receiver capacitance moved by more than 0.23% while the deck ran 30% to 40% faster.
RECEIVER_WINDOW = 1e-9

# Step the receiver's charge record by 0.05 V, which divides both supplies (1.80 V and 1.60 V) into whole steps.
CHARGE_STEP = 0.05
RECEIVER_TABLES = ("capacitance1_rise", "capacitance1_fall", "capacitance2_rise", "capacitance2_fall")
QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")

# Raise this when a parser below changes what it returns, so finished runs are parsed again.
PARSER_VERSION = 2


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


def level_count(vdd):
    """Steps of the charge record from rail to rail."""
    count = round(vdd / CHARGE_STEP)
    if count < 1 or not math.isclose(count * CHARGE_STEP, vdd, rel_tol=1e-9):
        raise CharacteriseError(f"a supply of {vdd:g} V is not a whole number of {CHARGE_STEP:g} V steps")
    return count


def charge_volts(vdd):
    """The input levels of the charge record, from ground to the supply."""
    count = level_count(vdd)
    return [vdd * k / count for k in range(count + 1)]


def pin_cap_deck(cell, corner, grid, header, pin=None):
    """Pin capacitance at one slew and light load, then the receiver runs at every slew of the grid."""
    pin = pin or cell.inputs[0]
    ramp = PIN_CAP_SLEW * ramp_per_slew(header)
    window = PIN_CAP_WINDOW
    mapping = common(cell, corner, header, pin) | {
        "start": f"{START:g}", "ramp": f"{ramp:.6g}", "window": f"{window:g}", "load": f"{grid.loads[0]:.6g}",
        "step": f"{ramp / POINTS_PER_EDGE:.6g}", "middle": f"{START + ramp + window:.6g}",
        "stop": f"{START + 2 * (ramp + window):.6g}",
        "load_factor": cells.RECEIVER_LOAD, "slews": " ".join(f"{value:.6g}" for value in grid.slews),
        "ramp_per_slew": f"{ramp_per_slew(header):.9g}", "points_per_edge": POINTS_PER_EDGE, "least_step": f"{LEAST_STEP:g}",
        "rise_threshold": f"{header.thresholds('rise').input:.9g}", "fall_threshold": f"{header.thresholds('fall').input:.9g}",
        "level_count": level_count(corner.vdd), "receiver_window": f"{RECEIVER_WINDOW:g}",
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


def parse_pin_cap(text, slew_count, volt_count):
    """The whole-swing charges, the receiver load and, for each slew, the receiver's split charges, output ends
    and charge records, as ngspice signs them."""
    check_finished(text)
    lines = [line.split() for line in text.splitlines() if line.startswith("capacitance ")]
    if len(lines) != 1:
        raise CharacteriseError("no capacitance line")
    rise, fall, first_end, second_end = read_numbers(lines[0][1:], 4, " ".join(lines[0]))
    loads = [line.split() for line in text.splitlines() if line.startswith("receiver_load ")]
    if len(loads) != 1:
        raise CharacteriseError("no single receiver_load line")
    [load] = read_numbers(loads[0][1:], 1, " ".join(loads[0]))

    # gather each slew's lines
    rows = {"receiver": {}, "record_rise": {}, "record_fall": {}}
    counts = {"receiver": 7, "record_rise": 1 + volt_count, "record_fall": 1 + volt_count}
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0] in rows:
            values = read_numbers(words[1:], counts[words[0]], line)
            at = int(values[0])
            if at in rows[words[0]]:
                raise CharacteriseError(f"{words[0]} of slew {at} twice")
            rows[words[0]][at] = values[1:]
    for kind, found in rows.items():
        missing, extra = sorted(set(range(slew_count)) - set(found)), sorted(set(found) - set(range(slew_count)))
        if missing:
            raise CharacteriseError(f"{kind} lines missing for {len(missing)} slews, first {missing[:3]}")
        if extra:
            raise CharacteriseError(f"{kind} line of slew {extra[0]}, beyond the {slew_count} slews of the grid")
    return {"rise_charge": rise, "fall_charge": fall, "first_end": first_end, "second_end": second_end,
            "receiver_load": load, "receiver": [rows["receiver"][at] for at in range(slew_count)],
            "record_rise": [rows["record_rise"][at] for at in range(slew_count)],
            "record_fall": [rows["record_fall"][at] for at in range(slew_count)]}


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
            jobs.Job("characterise", cell.name, corner.name, f"pin_cap_{pin}", pin_cap_deck(cell, corner, grid, header, pin),
                     partial(parse_pin_cap, slew_count=len(grid.slews), volt_count=len(charge_volts(corner.vdd)))),
        ]
    found.append(jobs.Job("characterise", cell.name, corner.name, "leakage", leakage_deck(cell, corner, grid, header),
                          partial(parse_leakage, count=2 ** len(cell.inputs))))
    return found


def assemble(cell, corner, grid, values, header=None):
    """Liberty quantities of one cell and corner, in seconds, farads, joules and watts: ({pin: rows}, scalars)."""
    vdd, header = corner.vdd, header or kit.read_header()
    leakage = {}
    for at, (when, levels) in enumerate(states(cell)):
        entry = values["leakage"][str(at)]
        if abs(entry["output"] - logic(cell, levels) * vdd) > SETTLE_FRACTION * vdd:
            raise CharacteriseError(f"output at {entry['output']:.3g} V in state {when}")
        leakage[when] = entry["power"]

    arcs, capacitance, receiver = {}, {}, {}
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
        receiver[pin] = receiver_entry(cell, corner, grid, header, pin, cap, capacitance[pin])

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
    return arcs, {"capacitance": capacitance, "leakage": leakage, "receiver": receiver}


def receiver_entry(cell, corner, grid, header, pin, cap, capacitance):
    """The stored receiver model of one pin from its pin capacitance run, in seconds, farads and coulombs."""
    vdd, falling = corner.vdd, inverting(cell, pin)
    where = f"receiver run of {pin}"
    expected = cells.RECEIVER_LOAD * (capacitance["rise"] + capacitance["fall"]) / 2
    if not math.isclose(cap["receiver_load"], expected, rel_tol=1e-4):
        raise CharacteriseError(f"{where}: load {cap['receiver_load']:.4g} F, not {cells.RECEIVER_LOAD} times the pin "
                                f"capacitance ({expected:.4g} F)")
    rise_step, fall_step = header.thresholds("rise").input * vdd, (1 - header.thresholds("fall").input) * vdd
    volts = charge_volts(vdd)
    if len(cap["receiver"]) != len(grid.slews):
        raise CharacteriseError(f"{where}: {len(cap['receiver'])} slews for a grid of {len(grid.slews)}")

    tables = {name: [] for name in RECEIVER_TABLES}
    charge_rise, charge_fall = [], []
    for slew, row, record_rise, record_fall in zip(grid.slews, cap["receiver"], cap["record_rise"], cap["record_fall"]):
        rise_first, rise_second, fall_first, fall_second, rise_end, fall_end = row
        at = f"{where} at {slew * 1e12:.4g} ps"
        if abs(rise_end - (0 if falling else vdd)) > SETTLE_FRACTION * vdd or abs(fall_end - (vdd if falling else 0)) > SETTLE_FRACTION * vdd:
            raise CharacteriseError(f"{at} did not settle (output {rise_end:.4g} V and {fall_end:.4g} V)")

        # The rising input's charges are negative and the falling input's positive, as in the pin capacitance run.
        if max(rise_first, rise_second) >= 0 or min(fall_first, fall_second) <= 0:
            raise CharacteriseError(f"{at}: charge of the wrong sign (rise {rise_first:.4g} C and {rise_second:.4g} C, "
                                    f"fall {fall_first:.4g} C and {fall_second:.4g} C)")
        tables["capacitance1_rise"].append(-rise_first / rise_step)
        tables["capacitance2_rise"].append(-rise_second / (vdd - rise_step))
        tables["capacitance1_fall"].append(fall_first / fall_step)
        tables["capacitance2_fall"].append(fall_second / (vdd - fall_step))

        # check the charge records
        if len(record_rise) != len(volts) or len(record_fall) != len(volts):
            raise CharacteriseError(f"{at}: charge records of {len(record_rise)} and {len(record_fall)} levels, not {len(volts)}")
        if record_rise[0] != 0 or record_fall[-1] != 0 or max(record_rise[1:]) >= 0 or min(record_fall[:-1]) <= 0:
            raise CharacteriseError(f"{at}: charge record of the wrong sign")
        charge_rise.append([-value for value in record_rise])
        charge_fall.append(list(record_fall))
    return {"slews": list(grid.slews), "load": cap["receiver_load"], **tables, "volts": volts,
            "charge_rise": charge_rise, "charge_fall": charge_fall}


@dataclass(frozen=True, eq=False)
class Receiver:
    """The CCS receiver model of one input pin at one corner, in seconds, farads, volts and coulombs.

    capacitance1 holds the charge into the pin from the start of the edge to the input's delay threshold over
    that voltage step, capacitance2 the charge from there to the end of the settled half over the rest of the
    swing, one entry a slew. charge_rise[i, k] is the charge into the pin from the start of a rising input at
    slews[i] until the input reaches volts[k], and charge_fall[i, k] the charge out of the pin from the start of a
    falling input until it falls to volts[k]; the last level of each edge is taken at the end of the ramp, so
    the charge that still flows while the output settles is left out. load is the output load of the runs.
    """

    slews: np.ndarray
    load: float
    capacitance1_rise: np.ndarray
    capacitance1_fall: np.ndarray
    capacitance2_rise: np.ndarray
    capacitance2_fall: np.ndarray
    volts: np.ndarray
    charge_rise: np.ndarray
    charge_fall: np.ndarray


def receiver_tables(scalars, cell_name, pin):
    """The Receiver of one input pin from a cell's scalars (read_tables), after checking every table."""
    where = f"{cell_name} pin {pin}"
    entry = (scalars.get("receiver") or {}).get(pin)
    if not isinstance(entry, dict):
        raise CharacteriseError(f"{where}: no receiver tables")

    def numbers(name, dimensions):
        if name not in entry:
            raise CharacteriseError(f"{where}: receiver table {name} is missing")
        try:
            found = np.array(entry[name], dtype=float)
        except (TypeError, ValueError):
            raise CharacteriseError(f"{where}: receiver table {name} holds something other than numbers") from None
        if found.ndim != dimensions or found.size == 0:
            raise CharacteriseError(f"{where}: receiver table {name} is not a {'list' if dimensions == 1 else 'table'} of numbers")
        if not np.isfinite(found).all():
            raise CharacteriseError(f"{where}: receiver table {name} holds a number that is not finite")
        return found

    # axes and load
    slews, volts = numbers("slews", 1), numbers("volts", 1)
    load = numbers("load", 0)
    if (slews <= 0).any() or (np.diff(slews) <= 0).any():
        raise CharacteriseError(f"{where}: receiver table slews does not rise from above zero")
    if len(volts) < 2 or volts[0] != 0 or (np.diff(volts) <= 0).any():
        raise CharacteriseError(f"{where}: receiver table volts does not rise from zero")
    if load <= 0:
        raise CharacteriseError(f"{where}: receiver table load is {float(load):.4g} F, not positive")

    # capacitance tables, one entry a slew
    tables = {}
    for name in RECEIVER_TABLES:
        found = numbers(name, 1)
        if len(found) != len(slews):
            raise CharacteriseError(f"{where}: receiver table {name} has {len(found)} entries for {len(slews)} slews")
        if (found <= 0).any():
            raise CharacteriseError(f"{where}: receiver table {name} holds a capacitance that is not positive")
        tables[name] = found

    # charge records, zero at the start of each edge
    records = {}
    for name, start in (("charge_rise", 0), ("charge_fall", -1)):
        found = numbers(name, 2)
        if found.shape != (len(slews), len(volts)):
            raise CharacteriseError(f"{where}: receiver table {name} is {found.shape[0]} x {found.shape[1]}, "
                                    f"not {len(slews)} slews x {len(volts)} volts")
        rest = np.delete(found, start, axis=1)
        if (found[:, start] != 0).any() or (rest <= 0).any():
            raise CharacteriseError(f"{where}: receiver table {name} is not zero at the start of the edge and positive after it")
        records[name] = found
    return Receiver(slews, float(load), volts=volts, **tables, **records)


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
                arcs, scalars = assemble(cell, corner, all_grids[name], values, header)
                write_tables(folder, name, arcs, scalars)
            except CharacteriseError as error:
                errors.append(str(error))
        if errors:
            failures.setdefault(corner_name, {})[name] = "; ".join(errors)
    return failures
