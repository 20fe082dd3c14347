"""Grid study comparison"""

import pytest

from onloaddelay import cells, characterise, gridstudy, spec

GRID = characterise.Grid((1e-11, 3e-11), (1e-15, 3e-15))
CELL = cells.cell("onloaddelay__inv_lvt_4")
BUFFER = cells.cell("onloaddelay__buf_hvt_16")
CORNER = spec.corner("tt_025C_1v80")


def rows(grid=GRID):
    """A bilinear surface, so the table is exact between its points unless the simulation says otherwise."""
    found = []
    for slew in grid.slews:
        for load in grid.loads:
            delay = 10e-12 + 0.5 * slew + 5e3 * load
            found.append({"slew": slew, "load": load, "cell_rise": delay, "cell_fall": delay, "rise_transition": delay,
                          "fall_transition": delay, "rise_energy": 0.0, "fall_energy": 0.0})
    return found


def simulated(changes=None):
    """The half grid as the NLDM deck prints it: fall delay, fall slew, rise delay, rise slew for an inverter."""
    fine = gridstudy.half_grid(GRID)
    values = {}
    for i, slew in enumerate(fine.slews):
        for j, load in enumerate(fine.loads):
            delay = 10e-12 + 0.5 * slew + 5e3 * load
            values[f"{i} {j}"] = [delay] * 4 + [0, 0, 0, 0, 1]
    for key, (at, value) in (changes or {}).items():
        values[key][at] += value
    return values


def worst_of(found, quantity):
    return next(worst for worst in found if worst.quantity == quantity)


def test_exact_surface_has_no_error():
    found = gridstudy.compare(CELL, CORNER, "A", GRID, rows(), simulated())
    assert max(worst.share for worst in found) == pytest.approx(0, abs=1e-9)
    assert all(worst.points == 5 for worst in found)


def test_just_past_the_bound_counts():
    print("a centre 2.1 ps off and a midpoint 1.9 ps off")
    found = gridstudy.compare(CELL, CORNER, "A", GRID, rows(), simulated({"1 1": (0, 2.1e-12), "0 1": (0, 1.9e-12)}))
    fall = worst_of(found, "cell_fall")
    assert fall.over == 1 and fall.share == pytest.approx(2.1e-12 / spec.arc_bound(fall.simulated), rel=1e-6)
    assert worst_of(found, "cell_rise").over == 0


@pytest.mark.parametrize("first, second", [(1.5e-12, 3e-12), (3e-12, 1.5e-12)])
def test_worst_is_taken_in_either_order(first, second):
    found = gridstudy.compare(CELL, CORNER, "A", GRID, rows(), simulated({"1 0": (2, first), "1 2": (2, second)}))
    rise = worst_of(found, "cell_rise")
    assert rise.share == pytest.approx(3e-12 / spec.arc_bound(rise.simulated), rel=1e-6)
    assert rise.load == (GRID.loads[0] if first > second else GRID.loads[1])


@pytest.mark.parametrize("cell, slot, shows, clean", [
    (CELL, 3, "rise_transition", "fall_transition"),
    (CELL, 1, "fall_transition", "rise_transition"),
    (BUFFER, 1, "rise_transition", "fall_transition"),
    (BUFFER, 2, "cell_fall", "cell_rise"),
])
def test_edges_are_not_swapped(cell, slot, shows, clean):
    print(f"an error in slot {slot} of the {cell.kind} deck's line shows on {shows} only")
    found = gridstudy.compare(cell, CORNER, "A", GRID, rows(), simulated({"1 1": (slot, 5e-12)}))
    assert worst_of(found, shows).over == 1
    assert worst_of(found, clean).over == 0


def test_rows_of_another_grid_fail():
    print("tables of a three-slew grid against a two-slew grid, and of a moved load")
    longer = characterise.Grid((1e-11, 2e-11, 3e-11), GRID.loads)
    with pytest.raises(characterise.CharacteriseError, match="6 table rows for a 2 x 2 grid"):
        gridstudy.compare(CELL, CORNER, "A", GRID, rows(longer), simulated())
    moved = characterise.Grid(GRID.slews, (1e-15, 2e-15))
    with pytest.raises(characterise.CharacteriseError, match="row 2 is at"):
        gridstudy.compare(CELL, CORNER, "A", GRID, rows(moved), simulated())


def test_missing_point_fails():
    values = simulated()
    del values["1 1"]
    with pytest.raises(KeyError):
        gridstudy.compare(CELL, CORNER, "A", GRID, rows(), values)
