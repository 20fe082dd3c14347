"""Liberty writer read back"""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from onloaddelay import cells, characterise, kit, liberty, spec

SLEWS = (1e-11, 1e-10, 1e-9)
LOADS = (1e-15, 1e-14, 1e-13)


def synthetic(cell_name):
    """Tables whose every entry differs, so a swapped index, edge or pin shows."""
    cell, grid = cells.cell(cell_name), characterise.Grid(SLEWS, LOADS)
    arcs, capacitance = {}, {}
    for number, pin in enumerate(cell.inputs):
        rows = []
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                base = 1e-12 * (10 + 3 * i + 7 * j + 100 * number)
                rows.append({"slew": slew, "load": load, "cell_rise": base, "cell_fall": 2 * base, "rise_transition": 3 * base,
                             "fall_transition": 4 * base, "rise_energy": 1e-15 * (5 + i + 2 * j), "fall_energy": -1e-15 * (1 + i + j)})
        arcs[pin] = rows
        capacitance[pin] = {"rise": 4.1e-15 + number * 1e-15, "fall": 3.9e-15 + number * 1e-15}
    leakage = {when: 2.5e-12 * (1 + 2 * at) for at, (when, _) in enumerate(characterise.states(cell))}
    return cell, grid, arcs, {"capacitance": capacitance, "leakage": leakage}


def table_of(group, name):
    found = [child for child in group.groups if child.group_name == name][0]
    values = np.array([[float(value) for value in str(row).strip('"').split(",")] for row in found["values"]])
    return values


def read(text):
    library = parse_liberty(text)
    return library, {str(cell.args[0]).strip('"'): cell for cell in library.get_groups("cell")}


@pytest.fixture(scope="module")
def written():
    print("writing a library of one inverter and one buffer")
    corner, header = spec.corner("ss_n40C_1v60"), kit.read_header()
    entries = [synthetic("onloaddelay__inv_lvt_4"), synthetic("onloaddelay__buf_hvt_16"), synthetic("onloaddelay__nand2_hvt_4")]
    return entries, read(liberty.library_text(corner, entries, header))


def test_header_matches_the_kit(written):
    _, (library, _) = written
    header = kit.read_header()
    for name in ("input_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                 "slew_derate_from_library"):
        assert float(library[name]) == getattr(header, name)
    assert str(library["time_unit"]).strip('"') == header.time_unit
    assert str(library["leakage_power_unit"]).strip('"') == header.leakage_power_unit
    assert float(library["nom_voltage"]) == 1.6 and float(library["nom_temperature"]) == -40


def test_each_kind_of_value_reads_back(written):
    print("one value of each kind against the table it came from")
    entries, (_, found) = written
    cell, grid, arcs, scalars = entries[0]
    rows = arcs["A"]
    group = found[cell.name]
    output = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0]
    timing = output.get_groups("timing")[0]
    power = output.get_groups("internal_power")[0]
    row = rows[1 * 3 + 2]
    assert table_of(timing, "cell_rise")[1, 2] == pytest.approx(row["cell_rise"] / 1e-9, rel=1e-6)
    assert table_of(timing, "cell_fall")[1, 2] == pytest.approx(row["cell_fall"] / 1e-9, rel=1e-6)
    assert table_of(timing, "rise_transition")[1, 2] == pytest.approx(row["rise_transition"] / 1e-9, rel=1e-6)
    assert table_of(timing, "fall_transition")[1, 2] == pytest.approx(row["fall_transition"] / 1e-9, rel=1e-6)
    assert table_of(power, "rise_power")[1, 2] == pytest.approx(row["rise_energy"] / 1e-12, rel=1e-6)
    assert table_of(power, "fall_power")[1, 2] == pytest.approx(row["fall_energy"] / 1e-12, rel=1e-6)
    assert str(timing["timing_sense"]) == "negative_unate"

    # pin, leakage and area
    pin = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "A"][0]
    assert float(pin["rise_capacitance"]) == pytest.approx(4.1e-3)
    assert float(pin["fall_capacitance"]) == pytest.approx(3.9e-3)
    leakage = {str(entry["when"]).strip('"'): float(entry["value"]) for entry in group.get_groups("leakage_power")}
    assert leakage == pytest.approx({"!A": 2.5e-3, "A": 7.5e-3})
    assert float(group["cell_leakage_power"]) == pytest.approx(5e-3)
    # four fingers of each polarity and one more site, 0.46 um wide, in a 2.72 um row
    assert float(group["area"]) == pytest.approx(5 * 0.46 * 2.72)


def test_nand_has_an_arc_for_each_input(written):
    print("two arcs, two input pins and four leakage states of a nand2")
    entries, (_, found) = written
    cell, grid, arcs, scalars = entries[2]
    group = found[cell.name]
    output = [pin for pin in group.get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0]
    timings = {str(timing["related_pin"]).strip('"'): timing for timing in output.get_groups("timing")}
    assert sorted(timings) == ["A", "B"]
    assert table_of(timings["B"], "cell_rise")[2, 1] == pytest.approx(arcs["B"][2 * 3 + 1]["cell_rise"] / 1e-9, rel=1e-6)
    assert table_of(timings["A"], "cell_rise")[2, 1] == pytest.approx(arcs["A"][2 * 3 + 1]["cell_rise"] / 1e-9, rel=1e-6)
    inputs = {str(pin.args[0]).strip('"'): pin for pin in group.get_groups("pin") if str(pin["direction"]) == "input"}
    assert float(inputs["B"]["rise_capacitance"]) == pytest.approx(5.1e-3)
    leakage = {str(entry["when"]).strip('"'): float(entry["value"]) for entry in group.get_groups("leakage_power")}
    assert leakage == pytest.approx({"!A&!B": 2.5e-3, "A&!B": 7.5e-3, "!A&B": 12.5e-3, "A&B": 17.5e-3})


def test_buffer_is_positive_unate(written):
    _, (_, found) = written
    output = [pin for pin in found["onloaddelay__buf_hvt_16"].get_groups("pin") if str(pin.args[0]).strip('"') == "X"][0]
    assert str(output.get_groups("timing")[0]["timing_sense"]) == "positive_unate"
    assert str(output["function"]).strip('"') == "(A)"


def test_anchor_area_comes_from_the_kit():
    entry = synthetic("sky130_fd_sc_hd__clkinv_4")
    _, found = read(liberty.library_text(spec.corner("tt_025C_1v80"), [entry], kit.read_header()))
    cell = entry[0]
    assert float(found[cell.name]["area"]) == pytest.approx(3.22 * 2.72)


def test_rows_out_of_order_fail():
    cell, grid, arcs, scalars = synthetic("onloaddelay__inv_lvt_4")
    arcs["A"][0], arcs["A"][1] = arcs["A"][1], arcs["A"][0]
    with pytest.raises(characterise.CharacteriseError, match="row 1 is at"):
        liberty.library_text(spec.corner("tt_025C_1v80"), [(cell, grid, arcs, scalars)], kit.read_header())


def test_zero_transition_fails():
    cell, grid, arcs, scalars = synthetic("onloaddelay__inv_lvt_4")
    arcs["A"][4]["fall_transition"] = 0.0
    with pytest.raises(liberty.LibertyError, match="transition"):
        liberty.library_text(spec.corner("tt_025C_1v80"), [(cell, grid, arcs, scalars)], kit.read_header())


def test_missing_arc_fails():
    cell, grid, arcs, scalars = synthetic("onloaddelay__nand2_hvt_4")
    del arcs["B"]
    with pytest.raises(liberty.LibertyError, match="tables for"):
        liberty.library_text(spec.corner("tt_025C_1v80"), [(cell, grid, arcs, scalars)], kit.read_header())
