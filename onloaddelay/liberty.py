"""Liberty writer"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, characterise, jobs, kit, spec
from .errors import ProjectError

ROOT = jobs.ROOT
LIBRARIES = Path("build") / "lib"
PENDING = ROOT / "signoff" / "pending"
PREFIX = "onloaddelay__"
DIGITS = 7


class LibertyError(ProjectError):
    pass


def library_name(corner_name):
    return f"{PREFIX}{corner_name}"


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


def _tables(cell, grid, rows):
    tables = characterise.grid_arrays(cell.name, grid, rows)
    if (tables["rise_transition"] <= 0).any() or (tables["fall_transition"] <= 0).any():
        raise LibertyError(f"{cell.name}: a transition of zero or less")
    return tables


def cell_lines(cell, grid, arcs, scalars, units):
    slews = np.array(grid.slews) / units.time
    loads = np.array(grid.loads) / units.capacitance
    if sorted(arcs) != sorted(cell.inputs) or sorted(scalars["capacitance"]) != sorted(cell.inputs):
        raise LibertyError(f"{cell.name}: tables for {sorted(arcs)}, inputs {list(cell.inputs)}")
    tables = {pin: _tables(cell, grid, rows) for pin, rows in arcs.items()}
    template, energy_template = f"delay_{cell.name}", f"energy_{cell.name}"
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
            "    }",
        ]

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
        lines.append("      }")
    for pin in cell.inputs:
        lines += ["      internal_power () {", f'        related_pin : "{pin}";']
        for name, source in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
            lines += _table(name, energy_template, slews, loads, tables[pin][source] / units.energy, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def library_text(corner, entries, header):
    """The whole library of one corner. entries: [(cell, grid, {pin: rows}, scalars)]."""
    units = Units(header)
    lines = [f"/* {library_name(corner.name)}: generated by onloaddelay.liberty from the project's ngspice runs */"]
    lines += header_lines(corner, header)
    for cell, grid, arcs, scalars in entries:
        lines += cell_lines(cell, grid, arcs, scalars, units)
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
    """Write one corner's library from the tables that exist. A corner with no tables keeps its earlier library."""
    tables = Path(tables or ROOT / characterise.TABLES) / corner_name
    folder = Path(folder or ROOT / LIBRARIES)
    corner, header, grids = spec.corner(corner_name), kit.read_header(), characterise.grids()
    misses = listed_misses(pending)
    entries, left_out, listed = [], {}, {}
    for name in names:
        if (name, corner_name) in misses:
            listed[name] = misses[name, corner_name]
            continue
        if not (tables / f"{name}.json").is_file():
            left_out[name] = "no tables (its characterisation failed or was not run)"
            continue
        arcs, scalars = characterise.read_tables(tables, name)
        entries.append((cells.cell(name), grids[name], arcs, scalars))
    path = folder / f"{library_name(corner_name)}.lib"
    if entries:
        jobs.write_atomic(path, library_text(corner, entries, header))
    return Written(path, bool(entries), left_out, listed)
