"""Liberty writer"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, characterise, jobs, kit, spec, stages
from .errors import ProjectError

ROOT = jobs.ROOT
LIBRARIES = Path("build") / "lib"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "onloaddelay__"
DIGITS = 7
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"
RECEIVER_GROUP = "receiver_capacitance"
RECEIVER_TABLES = tuple(f"receiver_{name}" for name in characterise.RECEIVER_TABLES)

# Write dc_current on the 0.1 V grid of the capacitance tables, every fourth point of the 25 mV sweep,
# with the 0.5 V margins past each rail kept: the kit's own CCS noise tables also run past the rails.
DC_CURRENT_STEP = stages.AC_STEP


class LibertyError(ProjectError):
    pass


def library_name(corner_name):
    return f"{PREFIX}{corner_name}"


# Reading

def _name(value):
    return str(getattr(value, "value", value)).strip('"')


def table_templates(library_group):
    """{name: lu_table_template group} of a parsed library group."""
    library = _name(library_group.args[0]) if library_group.args else "(unnamed library)"
    found = {}
    for group in library_group.get_groups("lu_table_template"):
        if not group.args:
            raise LibertyError(f"library {library} holds an lu_table_template with no name")
        name = _name(group.args[0])
        if name in found:
            raise LibertyError(f"library {library} holds two lu_table_template groups named {name}")
        found[name] = group
    return found


def _load_first(cell, quantity, table, templates):
    """Whether the table's template puts the load in index_1 and the input transition in index_2."""
    if not table.args:
        raise LibertyError(f"{cell}: the {quantity} table names no template")
    name = _name(table.args[0])
    if name not in templates:
        raise LibertyError(f"{cell}: the {quantity} table's template {name} is not in the library")
    variables = {number: _name(value) for number in (1, 2, 3)
                 if (value := templates[name].get(f"variable_{number}")) is not None}
    given = ", ".join(f"variable_{number} {value}" for number, value in variables.items()) or "no variable"
    if sorted(variables) != [1, 2]:
        raise LibertyError(f"{cell}: the {quantity} table's template {name} has {given}, not variable_1 and variable_2")
    for number, value in variables.items():
        if value not in (SLEW_VARIABLE, LOAD_VARIABLE):
            raise LibertyError(f"{cell}: the {quantity} table's template {name} has variable_{number} {value}, "
                               f"not {SLEW_VARIABLE} or {LOAD_VARIABLE}")
    if variables[1] == variables[2]:
        raise LibertyError(f"{cell}: the {quantity} table's template {name} has {variables[1]} as both variables")
    return variables[1] == LOAD_VARIABLE


def arc_arrays(cell_group, output, related, header, quantities, templates):
    """{quantity: (input transitions, loads, values)} of the timing arc from related to output of a parsed cell group.

    Times are in seconds and capacitances in farads, scaled by the units of header (a kit.Header). templates maps
    each name to its lu_table_template group (table_templates), whose variables say which index holds the load.
    """
    cell = _name(cell_group.args[0]) if cell_group.args else "(unnamed cell)"
    outputs = [found for found in cell_group.get_groups("pin") if _name(found.args[0]) == output]
    if len(outputs) != 1:
        raise LibertyError(f"{cell} has no single output pin {output}")
    arcs = [found for found in outputs[0].get_groups("timing") if _name(found.get("related_pin")) == related]
    if len(arcs) != 1:
        raise LibertyError(f"{cell} has no single arc from {related} to {output}")

    # read each table in the library's units
    seconds, farads = header.seconds_per_time_unit, header.farads_per_capacitance_unit
    tables = {}
    for quantity in quantities:
        found = arcs[0].get_groups(quantity)
        if len(found) != 1:
            raise LibertyError(f"{cell}: no single {quantity} table")
        load_first = _load_first(cell, quantity, found[0], templates)
        scale_1, scale_2 = (farads, seconds) if load_first else (seconds, farads)
        try:
            index_1 = np.ravel(found[0].get_array("index_1")) * scale_1
            index_2 = np.ravel(found[0].get_array("index_2")) * scale_2
            values = np.atleast_2d(found[0].get_array("values")) * seconds
        except (TypeError, ValueError) as error:
            raise LibertyError(f"{cell}: unreadable {quantity} table: {error}") from None
        if values.shape != (len(index_1), len(index_2)):
            raise LibertyError(f"{cell}: {quantity} values are {values.shape[0]} x {values.shape[1]}, "
                               f"the index {len(index_1)} x {len(index_2)}")
        if not (np.isfinite(values).all() and np.isfinite(index_1).all() and np.isfinite(index_2).all()):
            raise LibertyError(f"{cell}: {quantity} holds a number that is not finite")

        # transpose a load-first table
        if load_first:
            index_1, index_2, values = index_2, index_1, values.T
        tables[quantity] = (index_1, index_2, values)
    return tables


def receiver_arrays(cell_group, pin, header, templates):
    """{table: (input transitions, values)} of the receiver_capacitance group of an input pin of a parsed cell group,
    with the tables named as Liberty names them (receiver_capacitance1_rise and so on), or None where the pin
    has no such group.

    Times are in seconds and capacitances in farads, scaled by the units of header (a kit.Header). templates maps
    each name to its lu_table_template group (table_templates). A group that is there but cannot be read raises.
    """
    cell = _name(cell_group.args[0]) if cell_group.args else "(unnamed cell)"
    pins = [found for found in cell_group.get_groups("pin") if found.args and _name(found.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{cell} has no single pin {pin}")
    groups = pins[0].get_groups(RECEIVER_GROUP)
    if not groups:
        return None
    if len(groups) > 1:
        raise LibertyError(f"{cell} pin {pin}: {len(groups)} {RECEIVER_GROUP} groups")

    seconds, farads = header.seconds_per_time_unit, header.farads_per_capacitance_unit
    tables = {}
    for quantity in RECEIVER_TABLES:
        where = f"{cell} pin {pin}: the {quantity} table"
        found = groups[0].get_groups(quantity)
        if len(found) != 1:
            raise LibertyError(f"{where} is missing" if not found else f"{where} is there {len(found)} times")
        table = found[0]
        if not table.args:
            raise LibertyError(f"{where} names no template")
        name = _name(table.args[0])
        if name not in templates:
            raise LibertyError(f"{where}'s template {name} is not in the library")
        template = templates[name]
        variables = [_name(value) for number in (1, 2, 3) if (value := template.get(f"variable_{number}")) is not None]
        if variables != [SLEW_VARIABLE]:
            raise LibertyError(f"{where}'s template {name} has {', '.join(variables) or 'no variable'}, not {SLEW_VARIABLE} alone")

        # take the index from the table, or else from its template
        source = table if table.get("index_1") is not None else template
        try:
            slews = np.ravel(source.get_array("index_1")) * seconds
            values = np.ravel(table.get_array("values")) * farads
        except (TypeError, ValueError, KeyError, AttributeError) as error:
            raise LibertyError(f"{where} cannot be read: {error}") from None
        if len(values) != len(slews):
            raise LibertyError(f"{where} holds {len(values)} values for {len(slews)} input transitions")
        if not (np.isfinite(values).all() and np.isfinite(slews).all()):
            raise LibertyError(f"{where} holds a number that is not finite")
        if (values <= 0).any():
            raise LibertyError(f"{where} holds a capacitance that is not positive")
        tables[quantity] = (slews, values)
    return tables


def _number(value):
    return f"{value:.{DIGITS}g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _table(kind, template, index_1, index_2, values, indent):
    pad = " " * indent
    lines = [f'{pad}{kind} ("{template}") {{', f'{pad}  index_1 ("{_row(index_1)}");', f'{pad}  index_2 ("{_row(index_2)}");']
    rows = [f'"{_row(row)}"' for row in values]
    separator = ", \\\n" + pad + "    "
    lines.append(f"{pad}  values ({separator.join(rows)});")
    lines.append(f"{pad}}}")
    return lines


class Units:
    """Scale factors from SI to the header's units."""

    def __init__(self, header):
        self.time = header.seconds_per_time_unit
        self.capacitance = header.farads_per_capacitance_unit
        self.voltage = _scale(header.voltage_unit, "V")
        self.energy = self.voltage * self.capacitance
        self.leakage = _scale(header.leakage_power_unit, "W")
        self.current = _scale(header.current_unit, "A")


def _scale(text, base):
    found = re.fullmatch(rf"\s*(\d+(?:\.\d*)?)?\s*([fpnumk]?){base}\s*", text)
    if not found:
        raise LibertyError(f"unit {text} is not a multiple of {base}")
    prefix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}[found[2]]
    return float(found[1] or 1) * prefix


def header_lines(corner, header):
    # label every process corner 1, as the kit's own libraries do
    process = 1.0
    number, unit = header.capacitive_load_unit
    lines = [
        f'library ("{library_name(corner.name)}") {{',
        '  technology ("cmos");',
        '  delay_model : "table_lookup";',
        f'  time_unit : "{header.time_unit}";',
        f'  voltage_unit : "{header.voltage_unit}";',
        f'  current_unit : "{header.current_unit}";',
        f'  leakage_power_unit : "{header.leakage_power_unit}";',
        f'  pulling_resistance_unit : "{header.pulling_resistance_unit}";',
        f"  capacitive_load_unit ({number:g}, {unit});",
    ]
    for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        for edge in ("rise", "fall"):
            lines.append(f"  {name}_{edge} : {getattr(header, f'{name}_{edge}'):g};")
    lines += [
        f"  slew_derate_from_library : {header.slew_derate_from_library:g};",
        f"  nom_process : {process:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        f'  default_operating_conditions : "{corner.name}";',
        f'  operating_conditions ("{corner.name}") {{',
        f"    process : {process:g};",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  voltage_map (VPWR, {corner.vdd:g});",
        f"  voltage_map (VPB, {corner.vdd:g});",
        "  voltage_map (VGND, 0);",
        "  voltage_map (VNB, 0);",
    ]
    return lines


def area_of(cell):
    return cell.area_um2 if cell.area_um2 is not None else kit.cell_area(cell.name)


def _vector(kind, template, values, indent):
    pad = " " * indent
    return [f'{pad}{kind} ("{template}") {{', f'{pad}  values ("{_row(values)}");', f"{pad}}}"]


def receivers_of(cell, grid, scalars):
    """{input pin: characterise.Receiver}, each on the cell's own slews."""
    found = {}
    for pin in cell.inputs:
        try:
            receiver = characterise.receiver_tables(scalars, cell.name, pin)
        except characterise.CharacteriseError as error:
            raise LibertyError(str(error)) from None
        if len(receiver.slews) != len(grid.slews) or not np.allclose(receiver.slews, grid.slews, rtol=1e-6, atol=0):
            raise LibertyError(f"{cell.name} pin {pin}: receiver tables on other slews than the cell's grid")
        found[pin] = receiver
    return found


def _tables(cell, grid, rows):
    tables = characterise.grid_arrays(cell.name, grid, rows)
    if (tables["rise_transition"] <= 0).any() or (tables["fall_transition"] <= 0).any():
        raise LibertyError(f"{cell.name}: a transition of zero or less")
    return tables


def cell_lines(cell, grid, arcs, scalars, units, stage_tables=None):
    """The templates and the cell group of one cell; with stage_tables ({input pin: StageTables}), each arc also
    carries its CCS noise stages."""
    slews = np.array(grid.slews) / units.time
    loads = np.array(grid.loads) / units.capacitance
    if sorted(arcs) != sorted(cell.inputs) or sorted(scalars["capacitance"]) != sorted(cell.inputs):
        raise LibertyError(f"{cell.name}: tables for {sorted(arcs)}, inputs {list(cell.inputs)}")
    tables = {pin: _tables(cell, grid, rows) for pin, rows in arcs.items()}
    receivers = receivers_of(cell, grid, scalars)
    template, energy_template, receiver_template = f"delay_{cell.name}", f"energy_{cell.name}", f"receiver_{cell.name}"
    leakage = scalars["leakage"]

    lines = [
        f'  lu_table_template ("{template}") {{',
        '    variable_1 : input_net_transition;',
        '    variable_2 : total_output_net_capacitance;',
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f'  power_lut_template ("{energy_template}") {{',
        '    variable_1 : input_transition_time;',
        '    variable_2 : total_output_net_capacitance;',
        f'    index_1 ("{_row(slews)}");',
        f'    index_2 ("{_row(loads)}");',
        "  }",
        f'  lu_table_template ("{receiver_template}") {{',
        f"    variable_1 : {SLEW_VARIABLE};",
        f'    index_1 ("{_row(slews)}");',
        "  }",
    ]
    noise = stage_groups(cell, stage_tables, units) if stage_tables is not None else None
    if noise:
        lines += noise.template
    lines += [
        f'  cell ("{cell.name}") {{',
        f"    area : {_number(area_of(cell))};",
        f"    cell_leakage_power : {_number(np.mean(list(leakage.values())) / units.leakage)};",
    ]
    for when, watts in leakage.items():
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_number(watts / units.leakage)};", "    }"]
    for name, kind in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"), ("VPWR", "primary_power")):
        lines += [f'    pg_pin ("{name}") {{', f"      pg_type : {kind};", f'      voltage_name : "{name}";', "    }"]

    # input pins
    for pin in cell.inputs:
        rise = scalars["capacitance"][pin]["rise"] / units.capacitance
        fall = scalars["capacitance"][pin]["fall"] / units.capacitance
        lines += [
            f'    pin ("{pin}") {{',
            "      direction : input;",
            f"      capacitance : {_number((rise + fall) / 2)};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
            f"      max_transition : {_number(slews[-1])};",
            '      related_power_pin : "VPWR";',
            '      related_ground_pin : "VGND";',
            f"      {RECEIVER_GROUP} () {{",
        ]
        for quantity, source in zip(RECEIVER_TABLES, characterise.RECEIVER_TABLES):
            lines += _vector(quantity, receiver_template, getattr(receivers[pin], source) / units.capacitance, 8)
        lines += ["      }", "    }"]

    # output pin with one arc for each input
    lines += [
        f'    pin ("{cell.output}") {{',
        "      direction : output;",
        f'      function : "{cell.function}";',
        f"      max_capacitance : {_number(loads[-1])};",
        '      related_power_pin : "VPWR";',
        '      related_ground_pin : "VGND";',
    ]
    for pin in cell.inputs:
        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {characterise.sense_of(cell, pin)};",
                  "        timing_type : combinational;"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(name, template, slews, loads, tables[pin][name] / units.time, 8)
        if noise:
            lines += noise.arcs[pin]
        lines.append("      }")
    for pin in cell.inputs:
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for name, source in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            lines += _table(name, energy_template, slews, loads, tables[pin][source] / units.energy, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


# CCS noise stages

@dataclass(frozen=True)
class NoiseGroups:
    """The dc_current template of a cell and {input pin: ccsn group lines} of its arcs."""

    template: list
    arcs: dict


def dc_current_points(table, step=DC_CURRENT_STEP):
    """Indices of the DC sweep that lie on the step grid, from one end of the sweep to the other."""
    axis = np.array(table.dc_volts)
    kept = [at for at, value in enumerate(axis) if abs(value / step - round(value / step)) < 1e-6]
    spacing = np.diff(axis[kept])
    if not kept or kept[0] != 0 or kept[-1] != len(axis) - 1 or not np.allclose(spacing, step, rtol=0, atol=1e-9):
        raise LibertyError(f"stage {table.name}: the DC sweep {axis[0]:g} to {axis[-1]:g} V does not hold a {step:g} V grid "
                           "from end to end")
    return kept


def miller_caps(table, vdd):
    """(miller_cap_rise, miller_cap_fall) of an inverting stage in farads."""
    # Take the mean |C_out_in| over the capacitance grid inside the rails: for the input rising where the
    # DC current pulls the output down, and for the input falling where it pulls the output up.
    volts = np.array(table.ac_volts)
    inside = [at for at, value in enumerate(volts) if -1e-9 <= value <= vdd + 1e-9]
    dc_index = {round(value, 6): at for at, value in enumerate(table.dc_volts)}
    try:
        rows = [dc_index[round(volts[at], 6)] for at in inside]
    except KeyError as error:
        raise LibertyError(f"stage {table.name}: capacitance point {error} V is not on the DC sweep") from None
    current = table.current[np.ix_(rows, rows)]
    miller = np.abs(table.c_out_in[np.ix_(inside, inside)])
    falling, rising = current < 0, current > 0
    if not falling.any() or not rising.any():
        raise LibertyError(f"stage {table.name}: the current does not both pull up and pull down inside the rails")
    return float(miller[falling].mean()), float(miller[rising].mean())


def _inverting(table, vdd):
    """Whether the stage pulls its output up with the input at ground and down with it at the supply."""
    dc_index = {round(value, 6): at for at, value in enumerate(table.dc_volts)}
    ground, supply, middle = (dc_index.get(round(value, 6)) for value in (0.0, vdd, vdd / 2))
    if None in (ground, supply, middle):
        raise LibertyError(f"stage {table.name}: the DC sweep misses 0, {vdd / 2:g} or {vdd:g} V")
    return table.current[ground, middle] > 0 > table.current[supply, middle]


def _stage_lines(kind, table, template, vdd, units, indent):
    pad = " " * indent
    if not _inverting(table, vdd):
        raise LibertyError(f"stage {table.name}: does not invert, and only inverting stages are written")
    rise, fall = miller_caps(table, vdd)
    kept = dc_current_points(table)
    volts = np.array(table.dc_volts)[kept] / units.voltage

    # Write the current the stage drives into its output node with its own sign, as the kit's CCS noise
    # library at ff_n40C_1v95 does: sky130_fd_sc_hd__inv_1 holds +0.206 mA at 0 V in and vdd/2 out.
    current = table.current[np.ix_(kept, kept)] / units.current
    lines = [f"{pad}{kind} () {{", f"{pad}  is_needed : true;", f"{pad}  is_inverting : true;", f"{pad}  stage_type : both;",
             f"{pad}  miller_cap_rise : {_number(rise / units.capacitance)};",
             f"{pad}  miller_cap_fall : {_number(fall / units.capacitance)};"]
    lines += _table("dc_current", template, volts, volts, current, indent + 2)
    lines.append(f"{pad}}}")
    return lines


def stage_groups(cell, stage_tables, units):
    """NoiseGroups of a cell from {input pin: StageTables}: in each arc ccsn_first_stage, and ccsn_last_stage where
    the arc has two stages or more."""
    if not stages.modelled(cell):
        raise LibertyError(f"{cell.name}: stage tables given for a cell the stage model does not cover")
    if sorted(stage_tables) != sorted(cell.inputs):
        raise LibertyError(f"{cell.name}: stage tables of the arcs from {', '.join(sorted(stage_tables)) or 'no input'}, "
                           f"not from {', '.join(cell.inputs)}")
    every = [table for found in stage_tables.values() for table in found.stages]
    for pin, found in stage_tables.items():
        if found.cell != cell.name or not found.stages:
            raise LibertyError(f"{cell.name}: stage tables of {found.cell} with {len(found.stages)} stages")
        if found.stages[0].input != pin or found.stages[-1].output != cell.output:
            raise LibertyError(f"{cell.name}: stages of the arc from {pin} run from {found.stages[0].input} to "
                               f"{found.stages[-1].output}, not from {pin} to {cell.output}")
    if any(tuple(table.dc_volts) != tuple(every[0].dc_volts) for table in every):
        raise LibertyError(f"{cell.name}: the stages are swept over different voltages")

    template = f"ccsn_dc_{cell.name}"
    volts = np.array(every[0].dc_volts)[dc_current_points(every[0])] / units.voltage
    template_lines = [
        f'  lu_table_template ("{template}") {{',
        "    variable_1 : input_voltage;",
        "    variable_2 : output_voltage;",
        f'    index_1 ("{_row(volts)}");',
        f'    index_2 ("{_row(volts)}");',
        "  }",
    ]

    # A one-stage arc carries ccsn_first_stage alone, as the kit's inverters do.
    arcs = {}
    for pin, found in stage_tables.items():
        try:
            arcs[pin] = _stage_lines("ccsn_first_stage", found.stages[0], template, found.vdd, units, 8)
            if len(found.stages) > 1:
                arcs[pin] += _stage_lines("ccsn_last_stage", found.stages[-1], template, found.vdd, units, 8)
        except LibertyError as error:
            raise LibertyError(f"{cell.name}: {error}") from None
    return NoiseGroups(template_lines, arcs)


def library_text(corner, entries, header, stage_tables=None):
    """The whole library of one corner. entries: [(cell, grid, {pin: rows}, scalars)];
    stage_tables: {cell: {input pin: StageTables}}."""
    units, stage_tables = Units(header), stage_tables or {}
    for name, arcs in stage_tables.items():
        for found in arcs.values():
            if (found.cell, found.corner) != (name, corner.name) or not math.isclose(found.vdd, corner.vdd):
                raise LibertyError(f"{name}: stage tables of {found.cell} at {found.corner}, {found.vdd:g} V, "
                                   f"not of {name} at {corner.name}, {corner.vdd:g} V")
    lines = [f"/* {library_name(corner.name)}: generated by onloaddelay.liberty from the project's ngspice runs */"]
    lines += header_lines(corner, header)
    for cell, grid, arcs, scalars in entries:
        lines += cell_lines(cell, grid, arcs, scalars, units, stage_tables.get(cell.name))
    lines.append("}")
    return "\n".join(lines) + "\n"


def listed_misses(path=PENDING):
    """{(cell, corner): reason} of the models the pending list leaves out, rows onloaddelay:liberty:CELL/CORNER/present."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split(None, 1)
        if not words or words[0].startswith("#"):
            continue
        key = re.fullmatch(r"onloaddelay:liberty:([^/\s]+)/([^/\s]+)/present", words[0])
        if key:
            found[key[1], key[2]] = words[1].strip() if len(words) > 1 else ""
    return found


@dataclass
class Written:
    """One corner's library: where it is, whether it was written, and the cells left out with the reason."""

    path: Path
    wrote: bool
    left_out: dict
    listed: dict


def write_library(corner_name, names, tables=None, folder=None, pending=PENDING):
    """Write one corner's library from the tables that exist. A corner with no tables keeps its earlier library.

    Every cell needs its stage tables as well, because the calculator models a receiver by them, and is left out
    without them; only a cell the stage model covers as a driver carries them as ccsn groups. A cell without
    usable receiver tables is left out too.
    """
    tables = Path(tables or ROOT / characterise.TABLES) / corner_name
    folder = Path(folder or ROOT / LIBRARIES)
    corner, header, grids = spec.corner(corner_name), kit.read_header(), characterise.grids()
    misses, units = listed_misses(pending), Units(header)
    entries, stage_tables, left_out, listed = [], {}, {}, {}
    for name in names:
        if (name, corner_name) in misses:
            listed[name] = misses[name, corner_name]
            continue
        if not (tables / f"{name}.json").is_file():
            left_out[name] = "no tables (its characterisation failed or was not run)"
            continue
        cell = cells.cell(name)

        # read and check the stage tables, which every cell needs as a receiver and a modelled one as a driver
        try:
            found = stages.read_arcs(tables, name)
            for arc in found.values():
                if arc.corner != corner_name or not math.isclose(arc.vdd, corner.vdd):
                    raise LibertyError(f"{stages.stage_path(tables, name)}: holds {arc.corner} at {arc.vdd:g} V")
            if stages.modelled(cell):
                stage_groups(cell, found, units)
        except (stages.StageError, LibertyError) as error:
            left_out[name] = f"no usable stage tables: {error}"
            continue
        if stages.modelled(cell):
            stage_tables[name] = found

        arcs, scalars = characterise.read_tables(tables, name)
        try:
            receivers_of(cell, grids[name], scalars)
        except LibertyError as error:
            left_out[name] = f"no usable receiver tables: {error}"
            continue
        entries.append((cell, grids[name], arcs, scalars))
    path = folder / f"{library_name(corner_name)}.lib"
    if entries:
        jobs.write_atomic(path, library_text(corner, entries, header, stage_tables))
    return Written(path, bool(entries), left_out, listed)
