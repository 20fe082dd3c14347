"""Liberty writer read back"""

import numpy as np
import pytest
from liberty.parser import parse_liberty

from onloaddelay import anchors, cells, characterise, kit, liberty, spec

SLEWS = (1e-11, 1e-10, 1e-9)
LOADS = (1e-15, 1e-14, 1e-13)
VOLTS = (0.0, 0.9, 1.8)


def synthetic_receiver(number, capacitance):
    """A receiver entry whose every capacitance differs, so a swapped edge, part, slew or pin shows."""
    entry = {"slews": list(SLEWS), "load": cells.RECEIVER_LOAD * (capacitance["rise"] + capacitance["fall"]) / 2,
             "volts": list(VOLTS)}
    for offset, name in enumerate(characterise.RECEIVER_TABLES):
        entry[name] = [1e-15 * (5 + offset + 0.1 * i + 10 * number) for i in range(len(SLEWS))]
    entry["charge_rise"] = [[0.0, 4e-15 + 1e-16 * i, 9e-15 + 1e-16 * i] for i in range(len(SLEWS))]
    entry["charge_fall"] = [[8e-15 + 1e-16 * i, 5e-15 + 1e-16 * i, 0.0] for i in range(len(SLEWS))]
    return entry


def synthetic(cell_name):
    """Tables whose every entry differs, so a swapped index, edge or pin shows."""
    cell, grid = cells.cell(cell_name), characterise.Grid(SLEWS, LOADS)
    arcs, capacitance, receiver = {}, {}, {}
    for number, pin in enumerate(cell.inputs):
        rows = []
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                base = 1e-12 * (10 + 3 * i + 7 * j + 100 * number)
                rows.append({"slew": slew, "load": load, "cell_rise": base, "cell_fall": 2 * base, "rise_transition": 3 * base,
                             "fall_transition": 4 * base, "rise_energy": 1e-15 * (5 + i + 2 * j), "fall_energy": -1e-15 * (1 + i + j)})
        arcs[pin] = rows
        capacitance[pin] = {"rise": 4.1e-15 + number * 1e-15, "fall": 3.9e-15 + number * 1e-15}
        receiver[pin] = synthetic_receiver(number, capacitance[pin])
    leakage = {when: 2.5e-12 * (1 + 2 * at) for at, (when, _) in enumerate(characterise.states(cell))}
    return cell, grid, arcs, {"capacitance": capacitance, "leakage": leakage, "receiver": receiver}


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


# tables read by their template

TEMPLATE_SLEWS_NS = (0.01, 0.1, 1.0)
TEMPLATE_LOADS_PF = (0.001, 0.01)
SLEW_FIRST = ("input_net_transition", "total_output_net_capacitance")
LOAD_FIRST = ("total_output_net_capacitance", "input_net_transition")


def entry_ns(i, j):
    """Entry at slew i and load j; no two of the six are equal."""
    return 0.1 + 0.01 * i + 0.001 * j


def _row_text(values):
    return '"' + ", ".join(f"{value:g}" for value in values) + '"'


def template_text(variables, quoted=False, template="delay_t", table_template="delay_t", load_first=None):
    """A library of one inverter whose cell_rise table follows its template's order of variables."""
    load_first = variables[:1] == ("total_output_net_capacitance",) if load_first is None else load_first
    mark = '"' if quoted else ""
    lines = "".join(f"    variable_{number} : {mark}{value}{mark};\n" for number, value in enumerate(variables, start=1))
    if load_first:
        index_1, index_2 = TEMPLATE_LOADS_PF, TEMPLATE_SLEWS_NS
        rows = [[entry_ns(i, j) for i in range(len(TEMPLATE_SLEWS_NS))] for j in range(len(TEMPLATE_LOADS_PF))]
    else:
        index_1, index_2 = TEMPLATE_SLEWS_NS, TEMPLATE_LOADS_PF
        rows = [[entry_ns(i, j) for j in range(len(TEMPLATE_LOADS_PF))] for i in range(len(TEMPLATE_SLEWS_NS))]
    argument = f'"{table_template}"' if table_template else ""
    return (f'library ("template_test") {{\n  lu_table_template ("{template}") {{\n{lines}  }}\n'
            '  cell ("inverter") {\n    pin ("A") { direction : input; }\n    pin ("Y") {\n      direction : output;\n'
            '      timing () {\n        related_pin : "A";\n'
            f"        cell_rise ({argument}) {{\n          index_1 ({_row_text(index_1)});\n          index_2 ({_row_text(index_2)});\n"
            f"          values ({', '.join(_row_text(row) for row in rows)});\n        }}\n"
            "      }\n    }\n  }\n}\n")


def template_arrays(text):
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    return liberty.arc_arrays(cell, "Y", "A", kit.read_header(), ("cell_rise",), liberty.table_templates(library))


@pytest.mark.parametrize("quoted", [False, True])
def test_load_first_template_gives_the_same_arrays(quoted):
    print(f"cell_rise with the slew first and with the load first, variables {'quoted as in the kit' if quoted else 'bare'}")
    normal = template_arrays(template_text(SLEW_FIRST, quoted))["cell_rise"]
    swapped = template_arrays(template_text(LOAD_FIRST, quoted))["cell_rise"]
    assert len({entry_ns(i, j) for i in range(3) for j in range(2)}) == 6
    for found in (normal, swapped):
        index_1, index_2, values = found
        assert index_1 == pytest.approx([value * 1e-9 for value in TEMPLATE_SLEWS_NS], rel=1e-12, abs=0)
        assert index_2 == pytest.approx([value * 1e-12 for value in TEMPLATE_LOADS_PF], rel=1e-12, abs=0)
        assert values.shape == (3, 2)
        assert values[2, 1] == pytest.approx(entry_ns(2, 1) * 1e-9, rel=1e-12, abs=0)
        assert values[0, 1] == pytest.approx(entry_ns(0, 1) * 1e-9, rel=1e-12, abs=0)
    for normal_array, swapped_array in zip(normal, swapped):
        assert np.array_equal(normal_array, swapped_array)


def test_load_first_table_under_a_slew_first_template_shows():
    print("a load-first table under a slew-first template reads as 2 x 3, not the written 3 x 2")
    index_1, index_2, values = template_arrays(template_text(SLEW_FIRST, load_first=True))["cell_rise"]
    assert values.shape == (2, 3)
    assert not np.array_equal(index_1, np.array(TEMPLATE_SLEWS_NS) * 1e-9)


def test_written_library_reads_back_through_its_templates(written):
    print("the inverter's cell_fall from the written library against its synthetic rows")
    entries, (library, found) = written
    cell, grid, arcs, _ = entries[0]
    index_1, index_2, values = liberty.arc_arrays(found[cell.name], cell.output, "A", kit.read_header(), ("cell_fall",),
                                                  liberty.table_templates(library))["cell_fall"]
    assert index_1 == pytest.approx(SLEWS, rel=1e-6, abs=0) and index_2 == pytest.approx(LOADS, rel=1e-6, abs=0)
    assert values[1, 2] == pytest.approx(arcs["A"][1 * 3 + 2]["cell_fall"], rel=1e-6, abs=0)
    assert values[2, 1] == pytest.approx(arcs["A"][2 * 3 + 1]["cell_fall"], rel=1e-6, abs=0)


@pytest.mark.parametrize("variables, message", [
    (("related_pin_transition", "total_output_net_capacitance"), "variable_1 related_pin_transition, not"),
    (("input_net_transition", "related_pin_transition"), "variable_2 related_pin_transition, not"),
    (("input_net_transition",), "has variable_1 input_net_transition, not variable_1 and variable_2"),
    (("total_output_net_capacitance",), "has variable_1 total_output_net_capacitance, not variable_1 and variable_2"),
    ((), "has no variable"),
    (SLEW_FIRST + ("related_pin_transition",), "variable_3 related_pin_transition, not variable_1 and variable_2"),
    (("input_net_transition", "input_net_transition"), "input_net_transition as both variables"),
])
def test_template_variables_it_cannot_use_fail(variables, message):
    print(f"template variables {', '.join(variables) or 'none'}")
    with pytest.raises(liberty.LibertyError, match=f"inverter: the cell_rise table's template delay_t .*{message}"):
        template_arrays(template_text(variables, load_first=False))


def test_missing_template_fails():
    print("cell_rise names delay_gone, which the library does not define")
    with pytest.raises(liberty.LibertyError, match="inverter: the cell_rise table's template delay_gone is not in the library"):
        template_arrays(template_text(SLEW_FIRST, table_template="delay_gone"))


def test_table_without_a_template_fails():
    print("cell_rise () names no template")
    with pytest.raises(liberty.LibertyError, match="inverter: the cell_rise table names no template"):
        template_arrays(template_text(SLEW_FIRST, table_template=""))


def test_two_templates_of_one_name_fail():
    text = template_text(SLEW_FIRST).replace('  cell ("inverter")', '  lu_table_template ("delay_t") {\n  }\n  cell ("inverter")', 1)
    print("two lu_table_template groups named delay_t")
    with pytest.raises(liberty.LibertyError, match="template_test holds two lu_table_template groups named delay_t"):
        liberty.table_templates(parse_liberty(text))


def test_kit_templates_read_from_the_header():
    path = anchors.library_path("tt_025C_1v80")
    print(f"the delay template of {path.name}, its variables quoted")
    templates = anchors.library_templates(path.read_text(errors="replace"), path)
    variables = [str(templates["del_1_7_7"].get(f"variable_{number}")).strip('"') for number in (1, 2)]
    assert variables == list(SLEW_FIRST)
    assert templates["constraint_3_0_1"].get("variable_2") is None
