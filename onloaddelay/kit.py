"""Process kit access"""

import os
import re
from dataclasses import dataclass, fields
from decimal import Decimal
from functools import cache
from pathlib import Path
from typing import NamedTuple

from .errors import ProjectError

KIT = "sky130A"
LIBRARY = "sky130_fd_sc_hd"
CORNER = "tt_025C_1v80"
ROW_CELL = "inv_1"

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}
CELL_GROUP = re.compile(r"^\s*cell\s*\(")

SPICE_SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "": "1", "m": "1e-3", "mil": "25.4e-6",
                "u": "1e-6", "n": "1e-9", "p": "1e-12", "f": "1e-15"}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
SIDED_PARAMETERS = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"))
RAILS = ("VGND", "VPWR")
MULTIPLIERS = ("m", "mult")


class KitError(ProjectError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def kit_folder(kit=KIT):
    folder = pdk_root() / kit
    if not folder.is_dir():
        raise KitError(f"no kit {kit} under {pdk_root()}")
    return folder


def combined_library(kit=KIT):
    path = kit_folder(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def _section(path, name):
    text = path.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise KitError(f"{path} has no section {name}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(section, kit=KIT):
    """The .param and .include lines of a section of the combined model library, with whole paths."""
    return list(_section(combined_library(kit), section))


# Liberty header

class Thresholds(NamedTuple):
    input: float
    output: float
    slew_lower: float
    slew_upper: float


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple
    path: Path

    def __post_init__(self):
        # Check the scaled units here, so a header the decks cannot use fails where it is read.
        if _magnitude(self.time_unit, "s") is None:
            raise KitError(f"{self.path}: time unit {self.time_unit} is not a multiple of seconds")
        if _magnitude(self.capacitive_load_unit[1], "f") is None:
            raise KitError(f"{self.path}: capacitance unit {self.capacitive_load_unit[1]} is not a multiple of farads")

    @property
    def seconds_per_time_unit(self):
        return _magnitude(self.time_unit, "s")

    @property
    def farads_per_capacitance_unit(self):
        number, unit = self.capacitive_load_unit
        return number * _magnitude(unit, "f")

    def thresholds(self, edge):
        """Input, output and slew thresholds of a rise or fall edge, as fractions of the supply."""
        if edge not in ("rise", "fall"):
            raise ValueError(f"edge {edge} is neither rise nor fall")
        return Thresholds(*(getattr(self, f"{name}_threshold_pct_{edge}") / 100
                            for name in ("input", "output", "slew_lower", "slew_upper")))


def _magnitude(text, base):
    found = re.fullmatch(rf"\s*(\d+(?:\.\d*)?(?:e[-+]?\d+)?)?\s*([fpnumk]?){base}\s*", text, re.I)
    if not found:
        return None
    return float(found[1] or 1) * PREFIXES[found[2].lower()]


def liberty_path(corner=CORNER, library=LIBRARY, kit=KIT):
    """The kit's shipped Liberty file of a corner, which must exist."""
    path = kit_folder(kit) / "libs.ref" / library / "lib" / f"{library}__{corner}.lib"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    return path


def read_header(corner=CORNER, library=LIBRARY, kit=KIT):
    """The library-level thresholds and units of one Liberty corner of the kit."""
    from liberty.parser import LibertyParserError, parse_liberty

    path = liberty_path(corner, library, kit)

    try:
        group = parse_liberty(_header_text(path))
    except LibertyParserError as error:
        raise KitError(f"cannot parse the header of {path}: {error}") from None
    if group.group_name != "library":
        raise KitError(f"{path} does not begin with a library group")

    # gather attributes
    values = {"path": path}
    missing = []
    for field in fields(Header):
        if field.name == "path":
            continue
        value = group.get(field.name)
        if value is None:
            missing.append(field.name)
        else:
            values[field.name] = _attribute(path, field, value)
    if missing:
        raise KitError(f"{path} header lacks {', '.join(missing)}")

    return Header(**values)


def _header_text(path):
    lines = []
    with open(path, errors="replace") as stream:
        for line in stream:
            # Close the library at the first cell group, so the megabytes of cells are neither read nor parsed.
            if CELL_GROUP.match(line):
                lines.append("}\n")
                break
            lines.append(line)
    return "".join(lines)


def _attribute(path, field, value):
    if field.type is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{path}: {field.name} is {value}, not a number")
        return float(value)

    if field.type is str:
        value = getattr(value, "value", value)
        if not isinstance(value, str):
            raise KitError(f"{path}: {field.name} is {value}, not a string")
        return value

    # pair of number and unit
    if (not isinstance(value, list) or len(value) != 2 or isinstance(value[0], bool)
            or not isinstance(value[0], (int, float))):
        raise KitError(f"{path}: {field.name} is {value}, not a number and a unit")
    return float(value[0]), str(getattr(value[1], "value", value[1]))


# Cell netlists

def subcircuit(cell, library=LIBRARY, kit=KIT):
    """The .subckt to .ends text of one cell of the library netlist."""
    path = kit_folder(kit) / "libs.ref" / library / "spice" / f"{library}.spice"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    found = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}\s.*?^\.ends\b.*?$", path.read_text(), re.S | re.M | re.I)
    if not found:
        raise KitError(f"{path} has no subcircuit {cell}")
    return found[0] + "\n"


def merge_fingers(text):
    """The subcircuit text with the parallel fingers of each device written as one line with m=N mult=N.

    Fingers merge when model, gate, body and every parameter are equal and drain and source are the
    same pair; a finger with the pair swapped is compared with ad/as, pd/ps and nrd/nrs swapped too.
    Numbers compare by value, so w=650000u equals w=0.65. Equal m and mult are multiplied by the
    finger count. The merged line takes the first finger's name and place. Other lines are kept as written.
    """
    # Use the merged text for nominal runs only: under Monte Carlo every finger draws its own
    # mismatch, while one merged device draws a single sample.
    lines = text.splitlines()
    groups, after_device = {}, False
    for at, line in enumerate(lines):
        if line[:1] == "+" and after_device:
            raise KitError(f"continued device line is not merged: {lines[at - 1].strip()}")
        if line[:1].lower() == "x":
            words, parameters = _finger(line)
            groups.setdefault(min(_finger_key(words, parameters, swapped) for swapped in (False, True)), []).append(at)
        if line.strip() and line[:1] != "*":
            after_device = line[:1].lower() == "x"

    # write each group at its first finger
    merged, dropped = {}, set()
    for members in groups.values():
        if len(members) > 1:
            # Write the device with its source on a rail where a finger has it so: ngspice then steps
            # closer to the kit's fingers. With the drain on the rail, clkinv_4 delays and transitions
            # moved by up to 14 fs at the test points.
            chosen = next((at for at in members if lines[at].split()[3] in RAILS), members[0])
            line = _merged_line(lines[chosen], len(members), lines[members[0]].split()[0])
            if line is not None:
                merged[members[0]] = line
                dropped.update(members[1:])
    kept = [merged.get(at, line) for at, line in enumerate(lines) if at not in dropped]
    return "\n".join(kept) + ("\n" if text.endswith("\n") else "")


def _finger(line):
    """(name, drain, gate, source, body, model) and {parameter: value as written} of one X line."""
    words = line.split()
    named = next((at for at, word in enumerate(words) if "=" in word), len(words))
    if named != 6 or not all("=" in word for word in words[named:]):
        raise KitError(f"not a four-terminal device line: {line.strip()}")
    parameters = {}
    for word in words[6:]:
        name, _, value = word.partition("=")
        name = name.lower()
        if not name or not value or name in parameters:
            raise KitError(f"unreadable parameter {word} in: {line.strip()}")
        parameters[name] = value
    return words[:6], parameters


def _finger_key(words, parameters, swapped):
    _, drain, gate, source, body, model = words
    if swapped:
        sides = {one: other for pair in SIDED_PARAMETERS for one, other in (pair, pair[::-1])}
        drain, source = source, drain
        parameters = {sides.get(name, name): value for name, value in parameters.items()}
    return drain, gate, source, body, model, tuple(sorted((name, _canonical(value)) for name, value in parameters.items()))


def _spice_number(word):
    """The exact value of a SPICE number such as 650000u or 1e+06u, or None for anything else."""
    found = SPICE_NUMBER.fullmatch(word)
    if not found:
        return None
    return Decimal(found[1]) * Decimal(SPICE_SCALES[(found[2] or "").lower()])


def _canonical(word):
    number = _spice_number(word)
    return ("text", word) if number is None else ("number", str(number.normalize()))


def _merged_line(line, count, instance):
    """One device line for count fingers like line, or None when an m or mult is not a plain number."""
    words, parameters = _finger(line)
    multipliers = {name: _spice_number(parameters.get(name, "1")) for name in MULTIPLIERS}
    if None in multipliers.values():
        return None
    kept = [word for word in line.split()[6:] if word.partition("=")[0].lower() not in MULTIPLIERS]
    scaled = [f"{name}={(count * value).normalize():f}" for name, value in multipliers.items()]
    return " ".join([instance, *words[1:6], *kept, *scaled])


# Cell sizes

def cell_size(cell, library=LIBRARY, kit=KIT):
    """(width, height) in microns of one cell of the library LEF."""
    path = kit_folder(kit) / "libs.ref" / library / "lef" / f"{library}.lef"
    if not path.is_file():
        raise KitError(f"{path} is missing")
    sizes = _lef_sizes(path)
    if cell not in sizes:
        raise KitError(f"{path} has no macro {cell}")
    return sizes[cell]


def cell_area(cell, library=LIBRARY, kit=KIT):
    width, height = cell_size(cell, library, kit)
    return width * height


@cache
def _lef_sizes(path):
    sizes = {}
    macro = None
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            macro = words[1]
        elif macro and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes.setdefault(macro, (float(words[1]), float(words[3])))
    return sizes


def __getattr__(name):
    # Read the row height on first use, so importing this module does not need the kit.
    if name == "CELL_HEIGHT_UM":
        return cell_size(f"{LIBRARY}__{ROW_CELL}")[1]
    raise AttributeError(f"module {__name__} has no attribute {name}")
