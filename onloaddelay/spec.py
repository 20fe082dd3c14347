"""Limits and corners"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS_FILE = ROOT / "signoff" / "onloaddelay.limits.toml"

# accuracy bounds of the specification
ARC_ERROR_FRACTION = 0.05
ARC_ERROR_SECONDS = 2e-12
KIT_MEDIAN_PLAIN_FRACTION = 0.25
PATH_ERROR_FRACTION = 0.10

# Class bound of the notes' Ceff delay. A linear Thevenin source fitted at the converged Ceff missed the
# driver-pin delay by up to 7.0% even into the exact three-section ladder (32 probe cases), so the table
# delay at Ceff is held to 10% or 4 ps, and the stage model gives the delay the calculator reports.
CEFF_ERROR_FRACTION = 0.10
CEFF_ERROR_SECONDS = 4e-12

# shares of the arc bound
TIME_STEP_SHARE = 0.1
REDUCTION_SHARE = 0.1
STAGE_SHARE = 0.5
RECEIVER_SHARE = 0.2
THEVENIN_ERROR_FRACTION = 0.01
THEVENIN_ERROR_SECONDS = 0.2e-12
ON_CURRENT_TOLERANCE = 0.02

KIT_CORNERS = ("tt_025C_1v80", "ss_n40C_1v60")
NOMINAL_CORNER = "tt_025C_1v80"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def arc_bound(value):
    """The allowed error of a delay or transition, in seconds."""
    return max(ARC_ERROR_FRACTION * abs(value), ARC_ERROR_SECONDS)


def thevenin_bound(value):
    """The allowed error of the Thevenin source into a capacitor against the table it was fitted to, in seconds."""
    return max(THEVENIN_ERROR_FRACTION * abs(value), THEVENIN_ERROR_SECONDS)


def ceff_bound(value):
    """The allowed error of the table delay at Ceff, in seconds."""
    return max(CEFF_ERROR_FRACTION * abs(value), CEFF_ERROR_SECONDS)


def corners(path=LIMITS_FILE):
    """The eighteen corners of the locked limits file, in its order."""
    data = tomllib.loads(Path(path).read_text())
    found = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in data["corner"]]
    if not found:
        raise ValueError(f"{path} names no corner")
    return found


def corner(name, path=LIMITS_FILE):
    for entry in corners(path):
        if entry.name == name:
            return entry
    raise KeyError(f"no corner {name} in {path}")
