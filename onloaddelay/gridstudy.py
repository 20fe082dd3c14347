"""Interpolation between grid points"""

from dataclasses import dataclass
from functools import partial
from pathlib import Path

from . import cells, characterise, jobs, kit, spec
from .table import Table

QUANTITIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Worst:
    cell: str
    corner: str
    pin: str
    quantity: str
    share: float
    slew: float
    load: float
    simulated: float
    interpolated: float
    over: int
    points: int


def midpoints(index):
    """The arithmetic middle of each interval, where signoff's between-point item looks too."""
    return [(low + high) / 2 for low, high in zip(index, index[1:])]


def half_grid(grid):
    return characterise.Grid(tuple(sorted(set(grid.slews) | set(midpoints(grid.slews)))),
                             tuple(sorted(set(grid.loads) | set(midpoints(grid.loads)))))


def compare(cell, corner, pin, grid, rows, simulated):
    """Worst of each quantity over every interval midpoint and cell centre. simulated: the nldm values of the half grid."""
    fine = half_grid(grid)
    falling = characterise.inverting(cell, pin)
    arrays = characterise.grid_arrays(cell.name, grid, rows, QUANTITIES)
    found = []
    for quantity in QUANTITIES:
        table = Table(grid.slews, grid.loads, arrays[quantity])
        # the deck prints first and second edges, which are fall then rise for an inverting arc
        at = {"cell_fall": 0, "fall_transition": 1, "cell_rise": 2, "rise_transition": 3} if falling else \
             {"cell_rise": 0, "rise_transition": 1, "cell_fall": 2, "fall_transition": 3}
        worst, over, points = None, 0, 0
        for i, slew in enumerate(fine.slews):
            for j, load in enumerate(fine.loads):
                if slew in grid.slews and load in grid.loads:
                    continue
                value = simulated[f"{i} {j}"][at[quantity]]
                guess = table.lookup(slew, load).value
                share = abs(guess - value) / spec.arc_bound(value)
                points += 1
                over += share > 1
                if worst is None or share > worst.share:
                    worst = Worst(cell.name, corner.name, pin, quantity, share, slew, load, value, guess, 0, 0)
        found.append(Worst(**{**worst.__dict__, "over": over, "points": points}))
    return found


def study(names, corner_names, workers=None, tables=None, runs=None):
    """Simulate the half grid of every arc and compare it with the characterised tables."""
    tables = Path(tables or jobs.ROOT / characterise.TABLES)
    header, grids = kit.read_header(), characterise.grids()
    plan = []
    for corner_name in corner_names:
        corner = spec.corner(corner_name)
        for name in names:
            cell, grid = cells.cell(name), grids[name]
            fine = half_grid(grid)
            for pin in cell.inputs:
                deck = characterise.nldm_deck(cell, corner, fine, header, pin)
                plan.append((cell, corner, pin, jobs.Job("gridstudy", name, corner_name, f"nldm_{pin}", deck,
                                                         partial(characterise.parse_nldm, shape=(len(fine.slews), len(fine.loads))))))
    outcomes = jobs.run_all([job for *_, job in plan], workers, runs)
    found = []
    for (cell, corner, pin, _), outcome in zip(plan, outcomes):
        if outcome.error:
            raise characterise.CharacteriseError(f"grid study of {cell.name} at {corner.name}: {outcome.error}")
        arcs, _ = characterise.read_tables(tables / corner.name, cell.name)
        found += compare(cell, corner, pin, grids[cell.name], arcs[pin], outcome.values)
    return found


def report(found):
    lines = ["| cell | corner | arc | quantity | points | over the bound | worst share | at slew, load | ngspice | table |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for worst in found:
        lines.append(f"| {worst.cell} | {worst.corner} | {worst.pin} | {worst.quantity} | {worst.points} | {worst.over} | {worst.share:.2f} | "
                     f"{worst.slew * 1e12:.0f} ps, {worst.load * 1e15:.1f} fF | {worst.simulated * 1e12:.2f} ps | {worst.interpolated * 1e12:.2f} ps |")
    return "\n".join(lines) + "\n"
