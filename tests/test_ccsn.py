"""CCS noise stages in the Liberty"""

import re
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from onloaddelay import cells, characterise, jobs, kit, liberty, mapping, spec, spice, sta, stages
from onloaddelay.errors import ProjectError
from test_liberty import synthetic
from test_stages import share_runs

CORNER = spec.corner(spec.NOMINAL_CORNER)
INVERTER = cells.cell("onloaddelay__inv_lvt_4")
BUFFER = cells.cell("onloaddelay__buf_hvt_16")
NAND = cells.cell("onloaddelay__nand2_hvt_4")
ANCHOR_BUFFER = cells.cell("sky130_fd_sc_hd__buf_8")
ANCHOR_INVERTER = cells.cell("sky130_fd_sc_hd__clkinv_4")
SAMPLE = list(cells.SAMPLE)
MODELLED = [name for name in SAMPLE if stages.modelled(cells.cell(name))]
DESIGN = jobs.ROOT / "tests" / "cases" / "yosys" / "small.v"

# library units of the kit header: 1 mA, 1 V, 1 pF
MILLIAMP, VOLT, PICOFARAD = 1e-3, 1.0, 1e-12

# the kit's CCS noise library and the inverter read from it for the sign
KIT_NOISE_LIBRARY = "sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib"
KIT_INVERTER = "sky130_fd_sc_hd__inv_1"


def dc_index(volts):
    """The index of a voltage on the 25 mV sweep that starts 0.5 V below ground."""
    return round((volts + stages.MARGIN) / stages.DC_STEP)


def synthetic_current(level_in, level_out, vdd=CORNER.vdd):
    """An inverting stage whose current differs at every point, so a swapped index shows."""
    return 1e-3 * (1 - level_in / vdd - 0.7 * level_out / vdd) + 1e-6 * level_in * level_out


def synthetic_stage(stage, scale=1.0):
    dc_axis = stages.volts(CORNER.vdd, stages.DC_STEP)
    ac_axis = stages.volts(CORNER.vdd, stages.AC_STEP)
    dc = {"current": [[scale * synthetic_current(vin, vout) for vout in dc_axis] for vin in dc_axis]}
    count = len(ac_axis)
    ac = {"c_in_in": [[2e-15 * scale] * count for _ in range(count)],
          "c_in_out": [[-1e-15 * scale] * count for _ in range(count)],
          "c_out_in": [[-scale * (1e-15 + 1e-16 * i + 1e-17 * j) for j in range(count)] for i in range(count)],
          "c_out_out": [[3e-15 * scale] * count for _ in range(count)]}
    return stages.table(stage, dc_axis, ac_axis, dc, ac, stages.FREQUENCY)


def synthetic_stage_tables(cell, corner=CORNER, pin=None, scale=1.0):
    found = stages.stages(cell, pin)
    return stages.StageTables(cell.name, corner.name, corner.vdd,
                              tuple(synthetic_stage(stage, scale * (4.0 if at else 1.0)) for at, stage in enumerate(found)))


def synthetic_arcs(cell, corner=CORNER):
    """{input pin: StageTables}, each arc's current scaled by its place among the inputs so the arcs differ."""
    return {pin: synthetic_stage_tables(cell, corner, pin, at + 1.0) for at, pin in enumerate(cell.inputs)}


def read(text):
    library = parse_liberty(text)
    return library, {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}


def arc_of(cell_group, output):
    pin = [pin for pin in cell_group.get_groups("pin") if str(pin.args[0]).strip('"') == output][0]
    return pin.get_groups("timing")[0]


def numbers(attribute):
    """The numbers of a quoted list, or of a complex attribute holding one."""
    text = attribute[0] if isinstance(attribute, list) else attribute
    return [float(value) for value in str(text).strip('"').split(",")]


def table_values(group):
    return np.array([numbers(row) for row in group["values"]])


def value_at(group, level_in, level_out):
    """The dc_current value at one input and one output voltage."""
    return table_values(group)[numbers(group["index_1"]).index(level_in), numbers(group["index_2"]).index(level_out)]


def stage_group(arc, kind):
    found = arc.get_groups(kind)
    assert len(found) == 1, f"{len(found)} {kind} groups"
    return found[0]


def expected_miller(table, vdd=CORNER.vdd):
    """(rise, fall) by plain loops: mean |C_out_in| inside the rails where the output is pulled down, and up."""
    pulled_down, pulled_up = [], []
    for i, level_in in enumerate(table.ac_volts):
        for j, level_out in enumerate(table.ac_volts):
            if not (-1e-9 <= level_in <= vdd + 1e-9 and -1e-9 <= level_out <= vdd + 1e-9):
                continue
            current = table.current[dc_index(level_in), dc_index(level_out)]
            if current < 0:
                pulled_down.append(abs(table.c_out_in[i, j]))
            elif current > 0:
                pulled_up.append(abs(table.c_out_in[i, j]))
    return sum(pulled_down) / len(pulled_down), sum(pulled_up) / len(pulled_up)


# groups written from synthetic stage tables

@pytest.fixture(scope="module")
def written():
    print(f"writing a library of the five sample cells, with stage tables for {', '.join(MODELLED)}")
    entries = [synthetic(name) for name in SAMPLE]
    found = {name: synthetic_arcs(cells.cell(name)) for name in MODELLED}
    return found, read(liberty.library_text(CORNER, entries, kit.read_header(), found))


def test_inverter_arc_carries_the_first_stage_alone(written):
    _, (_, groups) = written
    arc = arc_of(groups[INVERTER.name], "Y")
    print("inv_lvt_4: ccsn_first_stage only, as the kit's one-stage inverters")
    assert len(arc.get_groups("ccsn_first_stage")) == 1
    assert not arc.get_groups("ccsn_last_stage")


def test_buffer_arc_carries_both_stages(written):
    found, (_, groups) = written
    arc = arc_of(groups[BUFFER.name], "X")
    print("buf_hvt_16: ccsn_first_stage from the x4 stage, ccsn_last_stage from the x16 stage")
    first, last = stage_group(arc, "ccsn_first_stage"), stage_group(arc, "ccsn_last_stage")
    mid, pin = found[BUFFER.name]["A"].stages
    assert (mid.output, pin.output) == ("mid", "X")
    point = dc_index(0.0), dc_index(0.9)
    assert value_at(first.get_groups("dc_current")[0], 0.0, 0.9) == pytest.approx(mid.current[point] / MILLIAMP, rel=1e-6, abs=0)
    assert value_at(last.get_groups("dc_current")[0], 0.0, 0.9) == pytest.approx(pin.current[point] / MILLIAMP, rel=1e-6, abs=0)
    assert mid.current[point] != pin.current[point]


def test_stage_attributes(written):
    found, (_, groups) = written
    for cell, output in ((INVERTER, "Y"), (BUFFER, "X"), (ANCHOR_INVERTER, "Y"), (ANCHOR_BUFFER, "X")):
        arc = arc_of(groups[cell.name], output)
        chain = found[cell.name]["A"].stages
        for kind, table in (("ccsn_first_stage", chain[0]), ("ccsn_last_stage", chain[-1])):
            if kind == "ccsn_last_stage" and len(chain) == 1:
                continue
            group = stage_group(arc, kind)
            rise, fall = expected_miller(table)
            print(f"{cell.name} {kind}: miller_cap_rise {rise * 1e15:.4f} fF, miller_cap_fall {fall * 1e15:.4f} fF")
            assert (str(group["is_needed"]), str(group["is_inverting"]), str(group["stage_type"])) == ("true", "true", "both")
            assert float(group["miller_cap_rise"]) == pytest.approx(rise / PICOFARAD, rel=1e-6, abs=0)
            assert float(group["miller_cap_fall"]) == pytest.approx(fall / PICOFARAD, rel=1e-6, abs=0)
            assert rise != fall


def test_every_dc_current_value_reads_back(written):
    found, (library, groups) = written
    table = found[INVERTER.name]["A"].stages[0]
    group = stage_group(arc_of(groups[INVERTER.name], "Y"), "ccsn_first_stage").get_groups("dc_current")[0]
    index_1, index_2, values = numbers(group["index_1"]), numbers(group["index_2"]), table_values(group)
    print(f"inv_lvt_4 dc_current: {len(index_1)} x {len(index_2)} points from {index_1[0]:g} to {index_1[-1]:g} V")

    # the 0.1 V grid with both margins, in volts
    expected_axis = [round(-stages.MARGIN + 0.1 * at, 9) for at in range(round((CORNER.vdd + 2 * stages.MARGIN) / 0.1) + 1)]
    assert index_1 == pytest.approx(expected_axis, rel=0, abs=1e-9) and index_2 == index_1
    assert values.shape == (len(index_1), len(index_2))

    # every value against the stage table, in mA
    for a, level_in in enumerate(index_1):
        for b, level_out in enumerate(index_2):
            assert values[a, b] == pytest.approx(table.current[dc_index(level_in), dc_index(level_out)] / MILLIAMP,
                                                 rel=1e-6, abs=0), (level_in, level_out)

    # the template the table names
    template = [group for group in library.get_groups("lu_table_template")
                if str(group.args[0]).strip('"') == f"ccsn_dc_{INVERTER.name}"][0]
    assert (str(template["variable_1"]), str(template["variable_2"])) == ("input_voltage", "output_voltage")
    assert numbers(template["index_1"]) == index_1


def test_one_point_by_hand(written):
    _, (_, groups) = written
    group = stage_group(arc_of(groups[INVERTER.name], "Y"), "ccsn_first_stage").get_groups("dc_current")[0]
    value = value_at(group, 0.0, 0.9)

    # 1 mA x (1 - 0/1.8 - 0.7 x 0.9/1.8) + 1 uA x 0 x 0.9 = 0.65 mA, sourced into the output node
    print(f"dc_current at an input of 0 V and an output of 0.9 V: {value} mA")
    assert value == pytest.approx(0.65, rel=1e-6, abs=0)
    assert value > 0


def test_anchors_carry_the_groups_of_their_kit_stages(written):
    _, (_, groups) = written
    print("buf_8: both stages; clkinv_4: the first alone")
    assert stage_group(arc_of(groups[ANCHOR_BUFFER.name], "X"), "ccsn_first_stage")
    assert stage_group(arc_of(groups[ANCHOR_BUFFER.name], "X"), "ccsn_last_stage")
    assert stage_group(arc_of(groups[ANCHOR_INVERTER.name], "Y"), "ccsn_first_stage")
    assert not arc_of(groups[ANCHOR_INVERTER.name], "Y").get_groups("ccsn_last_stage")


def test_cells_without_stage_tables_have_no_groups(written):
    _, (_, groups) = written
    assert set(SAMPLE) - set(MODELLED) == {NAND.name}
    for name in set(SAMPLE) - set(MODELLED):
        text = str(groups[name])
        print(f"{name}: no ccsn group")
        assert "ccsn" not in text and "dc_current" not in text


def test_stage_tables_of_an_unmodelled_cell_fail():
    print("stage tables handed in for the nand2")
    with pytest.raises(liberty.LibertyError, match=f"{NAND.name}: stage tables given for a cell the stage model does not"):
        liberty.library_text(CORNER, [synthetic(NAND.name)], kit.read_header(), {NAND.name: synthetic_arcs(NAND)})


def nand2_arcs(monkeypatch):
    """The nand2 written with a synthetic stage of each arc, the build's choice to leave it out set aside."""
    monkeypatch.setattr(stages, "modelled", lambda cell: True)
    found = synthetic_arcs(NAND)
    _, groups = read(liberty.library_text(CORNER, [synthetic(NAND.name)], kit.read_header(), {NAND.name: found}))
    pin = [pin for pin in groups[NAND.name].get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0]
    return found, {str(arc["related_pin"]).strip('"'): arc for arc in pin.get_groups("timing")}


def test_nand2_arcs_carry_their_own_first_stage(monkeypatch):
    found, arcs = nand2_arcs(monkeypatch)
    assert sorted(arcs) == ["A", "B"]
    values = {}
    for pin, arc in arcs.items():
        assert not arc.get_groups("ccsn_last_stage")
        group = stage_group(arc, "ccsn_first_stage").get_groups("dc_current")[0]
        table = found[pin].stages[0]
        values[pin] = table_values(group)
        print(f"nand2 arc from {pin}, other input held at {table.held}: {value_at(group, 0.0, 0.9):.6g} mA at 0 V in, 0.9 V out")
        for a, level_in in enumerate(numbers(group["index_1"])):
            for b, level_out in enumerate(numbers(group["index_2"])):
                assert values[pin][a, b] == pytest.approx(table.current[dc_index(level_in), dc_index(level_out)] / MILLIAMP,
                                                          rel=1e-6, abs=0)
    assert not np.allclose(values["A"], values["B"], rtol=1e-3, atol=0)


@pytest.mark.parametrize("pins, message", [(("A",), "arcs from A, not from A, B"), (("B", "B"), "run from B to Y, not from A")])
def test_nand2_arcs_that_do_not_match_the_inputs_fail(monkeypatch, pins, message):
    print(f"nand2 stage tables for the arcs {pins}")
    monkeypatch.setattr(stages, "modelled", lambda cell: True)
    found = synthetic_arcs(NAND)
    given = {"A": found[pins[0]], "B": found[pins[1]]} if len(pins) == 2 else {"A": found["A"]}
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.library_text(CORNER, [synthetic(NAND.name)], kit.read_header(), {NAND.name: given})


def test_stage_tables_of_another_corner_fail():
    other = spec.corner("ss_n40C_1v60")
    print(f"stage tables of {other.name} in the {CORNER.name} library")
    with pytest.raises(liberty.LibertyError, match=f"{INVERTER.name}: stage tables of .* at {other.name}"):
        liberty.library_text(CORNER, [synthetic(INVERTER.name)], kit.read_header(),
                             {INVERTER.name: {"A": synthetic_stage_tables(INVERTER, other)}})


def test_stage_that_does_not_invert_fails():
    print("a stage whose current has the wrong sign everywhere")
    found = synthetic_stage_tables(INVERTER)
    table = found.stages[0]
    flipped = stages.StageTable(table.name, table.input, table.output, table.dc_volts, -table.current, table.ac_volts,
                                table.c_in_in, table.c_in_out, table.c_out_in, table.c_out_out, table.frequency)
    with pytest.raises(liberty.LibertyError, match=f"{INVERTER.name}: stage Y: does not invert"):
        liberty.library_text(CORNER, [synthetic(INVERTER.name)], kit.read_header(),
                             {INVERTER.name: {"A": stages.StageTables(found.cell, found.corner, found.vdd, (flipped,))}})


# sign against the kit

def kit_dc_current(cell_name, path):
    """(index_1, index_2, values) of the first dc_current of a cell in a kit library, read line by line."""
    lines, inside = [], False
    with open(path) as text:
        for line in text:
            if not inside and re.match(rf'\s*cell\s*\(\s*"{cell_name}"\s*\)', line):
                inside = True
            elif inside and (lines or "dc_current" in line):
                lines.append(line)
                if line.strip() == "}":
                    break
    assert lines, f"no dc_current of {cell_name} in {path}"
    block = "".join(lines)
    index_1 = [float(value) for value in re.search(r'index_1\s*\(\s*"([^"]*)"', block)[1].split(",")]
    index_2 = [float(value) for value in re.search(r'index_2\s*\(\s*"([^"]*)"', block)[1].split(",")]
    rows = re.findall(r'"([^"]*)"', re.search(r"values\s*\((.*?)\)\s*;", block, re.S)[1])
    return index_1, index_2, np.array([[float(value) for value in row.split(",")] for row in rows])


def test_sign_matches_the_kit():
    path = kit.kit_folder() / "libs.ref" / kit.LIBRARY / "lib" / KIT_NOISE_LIBRARY
    print(f"reading the dc_current of {KIT_INVERTER} from {path.name}")
    assert path.is_file(), f"{path} is missing"
    index_1, index_2, values = kit_dc_current(KIT_INVERTER, path)
    vdd = 1.95
    middle = min(range(len(index_2)), key=lambda at: abs(index_2[at] - vdd / 2))
    low, high = index_1.index(0.0), min(range(len(index_1)), key=lambda at: abs(index_1[at] - vdd))
    print(f"kit inv_1: {values[low, middle]:+.4f} mA at 0 V in, {values[high, middle]:+.4f} mA at {index_1[high]:g} V in, "
          f"{index_2[middle]:g} V out")

    # the kit's inverter sources current at a low input and sinks it at a high one, and so does ours
    assert values[low, middle] > 0 > values[high, middle]
    table = synthetic_stage_tables(INVERTER).stages[0]
    assert table.current[dc_index(0.0), dc_index(0.9)] > 0 > table.current[dc_index(CORNER.vdd), dc_index(0.9)]


# write_library and the tables folder

@pytest.fixture
def tables_folder(tmp_path, monkeypatch):
    """Synthetic NLDM and stage tables of the five sample cells at one corner."""
    folder = tmp_path / "tables"
    grids = {}
    for name in SAMPLE:
        cell, grid, arcs, scalars = synthetic(name)
        characterise.write_tables(folder / CORNER.name, name, arcs, scalars)
        grids[name] = grid
    for name in SAMPLE:
        stages.write_stage_tables(folder / CORNER.name, *synthetic_arcs(cells.cell(name)).values())
    monkeypatch.setattr(characterise, "grids", lambda path=None: grids)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    return folder, pending


def write(tmp_path, tables_folder):
    folder, pending = tables_folder
    written = liberty.write_library(CORNER.name, SAMPLE, folder, tmp_path / "lib", pending)
    _, groups = read(written.path.read_text()) if written.wrote else (None, {})
    return written, groups


def test_write_library_takes_the_stage_files(tmp_path, tables_folder):
    written, groups = write(tmp_path, tables_folder)
    print(f"wrote {sorted(groups)}, left out {written.left_out}")
    assert not written.left_out and sorted(groups) == sorted(SAMPLE)
    assert arc_of(groups[INVERTER.name], "Y").get_groups("ccsn_first_stage")
    assert arc_of(groups[BUFFER.name], "X").get_groups("ccsn_last_stage")
    assert arc_of(groups[ANCHOR_BUFFER.name], "X").get_groups("ccsn_last_stage")
    assert arc_of(groups[ANCHOR_INVERTER.name], "Y").get_groups("ccsn_first_stage")
    assert not arc_of(groups[NAND.name], "Y").get_groups("ccsn_first_stage")


@pytest.mark.parametrize("damage", ["missing", "garbled", "other corner"])
def test_bad_stage_file_leaves_the_cell_out(tmp_path, tables_folder, damage):
    folder, _ = tables_folder
    path = stages.stage_path(folder / CORNER.name, INVERTER.name)
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text()[:200])
    else:
        stages.write_stage_tables(folder / CORNER.name, synthetic_stage_tables(INVERTER, spec.corner("ss_n40C_1v60")))
    written, groups = write(tmp_path, tables_folder)
    print(f"stage file {damage}: left out {written.left_out}")
    assert list(written.left_out) == [INVERTER.name]
    assert f"{INVERTER.name}_stages.json" in written.left_out[INVERTER.name]
    assert INVERTER.name not in groups and sorted(groups) == sorted(set(SAMPLE) - {INVERTER.name})


def test_stage_file_of_an_unmodelled_cell_is_needed_but_not_written(tmp_path, tables_folder):
    folder, _ = tables_folder
    written, groups = write(tmp_path, tables_folder)
    print(f"the nand2 with its stage file: written, {'with' if 'ccsn' in str(groups[NAND.name]) else 'without'} ccsn groups")
    assert not written.left_out and "ccsn" not in str(groups[NAND.name])

    print("a garbled stage file beside the nand2's tables leaves it out, as its receiver model is gone")
    stages.stage_path(folder / CORNER.name, NAND.name).write_text("{")
    written, groups = write(tmp_path, tables_folder)
    assert list(written.left_out) == [NAND.name] and "no usable stage tables" in written.left_out[NAND.name]


# stage tables of the build

def test_build_runs_every_cell_and_names_the_unmodelled(tmp_path, monkeypatch):
    print("build_stage_tables on the sample runs every cell, the nand2 for its receiver model")
    asked = []

    def recorded(names, corner_names, workers=None, tables=None, runs=None, frequency=stages.FREQUENCY, stream=None):
        asked.append(list(names))
        return {}, {corner_names[0]: {names[0]: "a stand-in failure"}}

    monkeypatch.setattr(stages, "characterise_stages", recorded)
    failures, unmodelled = stages.build_stage_tables(SAMPLE, [CORNER.name], 1, tmp_path / "tables", tmp_path / "runs")
    print(failures, unmodelled)
    assert asked == [list(SAMPLE)]
    assert list(unmodelled) == [NAND.name]
    assert failures == {CORNER.name: {ANCHOR_BUFFER.name: "a stand-in failure"}}


def test_stage_failures_merge_into_the_characterisation():
    failures = {CORNER.name: {NAND.name: "nldm: measure failed", INVERTER.name: "pin_cap: wrong sign"}}
    stages.merge_failures(failures, {CORNER.name: {INVERTER.name: "Y_dc: exit 1"}, "ss_n40C_1v60": {BUFFER.name: "X_ac: cut"}})
    print(failures)
    assert failures[CORNER.name][INVERTER.name] == "pin_cap: wrong sign; stage tables: Y_dc: exit 1"
    assert failures[CORNER.name][NAND.name] == "nldm: measure failed"
    assert failures["ss_n40C_1v60"] == {BUFFER.name: "stage tables: X_ac: cut"}


# real stage tables, OpenSTA and Yosys

@pytest.fixture(scope="module")
def real_library(tmp_path_factory):
    print("characterising the stages of the five sample cells at tt and writing them with synthetic NLDM tables, "
          "the nand2's arcs included")
    folder = tmp_path_factory.mktemp("ccsn_real")
    found, failures = stages.characterise_stages(SAMPLE, [CORNER.name], tables=folder / "tables",
                                                 runs=share_runs(tmp_path_factory))
    assert not failures
    grids = {}
    for name in SAMPLE:
        _, grid, arcs, scalars = synthetic(name)
        characterise.write_tables(folder / "tables" / CORNER.name, name, arcs, scalars)
        grids[name] = grid
    pending = folder / "pending"
    pending.write_text("# nothing listed\n")

    # Write the nand2's groups too, although the build leaves it out, so the tools read every kind of arc.
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "grids", lambda path=None: grids)
        patch.setattr(stages, "modelled", lambda cell: True)
        written = liberty.write_library(CORNER.name, SAMPLE, folder / "tables", folder / "lib", pending)
    assert written.wrote and not written.left_out
    return found, written.path


def run_tool(command, folder):
    for tool in ("sta", "yosys"):
        assert shutil.which(tool), f"{tool} is not on the PATH"
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    print(text.strip()[-600:])
    problems = [line for line in text.splitlines() if sta.PROBLEM.search(line)]
    assert done.returncode == 0 and not problems, problems or f"exit code {done.returncode}"
    return text


@pytest.mark.spice
def test_real_dc_current_reads_back(real_library):
    found, path = real_library
    _, groups = read(path.read_text())
    table = found[CORNER.name, BUFFER.name]["A"].stages[-1]
    group = stage_group(arc_of(groups[BUFFER.name], "X"), "ccsn_last_stage").get_groups("dc_current")[0]
    index_1, index_2, values = numbers(group["index_1"]), numbers(group["index_2"]), table_values(group)
    print(f"buf_hvt_16 x16 stage: {values.size} values, {value_at(group, 0.0, 0.9):.6g} mA at 0 V in, 0.9 V out")
    for a, level_in in enumerate(index_1):
        for b, level_out in enumerate(index_2):
            assert values[a, b] == pytest.approx(table.current[dc_index(level_in), dc_index(level_out)] / MILLIAMP,
                                                 rel=1e-6, abs=0)

    # the inverter at 0 V in and 0.9 V out, by hand: amperes from the table, over 1 mA
    inverter = found[CORNER.name, INVERTER.name]["A"].stages[0]
    amperes = inverter.current[dc_index(0.0), dc_index(0.9)]
    group = stage_group(arc_of(groups[INVERTER.name], "Y"), "ccsn_first_stage").get_groups("dc_current")[0]
    value = value_at(group, 0.0, 0.9)
    print(f"inv_lvt_4: {amperes * 1e3:.6g} mA sourced at 0 V in, 0.9 V out; written {value}")
    assert amperes > 0 and value == pytest.approx(amperes * 1e3, rel=1e-6, abs=0)


@pytest.mark.spice
def test_real_nand2_arcs_differ(real_library):
    found, path = real_library
    _, groups = read(path.read_text())
    pin = [pin for pin in groups[NAND.name].get_groups("pin") if str(pin.args[0]).strip('"') == "Y"][0]
    arcs = {str(arc["related_pin"]).strip('"'): arc for arc in pin.get_groups("timing")}
    values = {}
    for name, arc in sorted(arcs.items()):
        table = found[CORNER.name, NAND.name][name].stages[0]
        group = stage_group(arc, "ccsn_first_stage").get_groups("dc_current")[0]
        values[name] = table_values(group)
        print(f"nand2_hvt_4 arc from {name}, {table.held} held: {value_at(group, 0.9, 0.9):.6g} mA at 0.9 V in and out")
        assert value_at(group, 0.9, 0.9) == pytest.approx(table.current[dc_index(0.9), dc_index(0.9)] / MILLIAMP, rel=1e-6, abs=0)
    gap = np.max(np.abs(values["A"] - values["B"]))
    print(f"largest gap between the arcs' dc_current: {gap:.4g} mA")
    assert gap > 0.01 * np.max(np.abs(values["A"]))


@pytest.mark.spice
def test_opensta_reads_the_groups_without_a_warning(real_library, tmp_path):
    _, path = real_library
    text = path.read_text()
    for name in SAMPLE:
        block = text[text.index(f'cell ("{name}")'):]
        assert "ccsn_first_stage" in block[:block.index("internal_power")], f"{name} has no ccsn group"
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(
        f"puts \"cell [get_full_name [get_lib_cells {liberty.library_name(CORNER.name)}/{name}]]\"\n" for name in SAMPLE))
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    for name in SAMPLE:
        assert f"cell {liberty.library_name(CORNER.name)}/{name}" in text


@pytest.mark.spice
def test_yosys_reads_the_groups_without_a_warning(real_library, tmp_path):
    _, path = real_library
    text = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert f"Imported {len(SAMPLE)} cell types from liberty file." in text


@pytest.mark.spice
def test_abc_maps_onto_the_library_with_the_groups(real_library, tmp_path):
    _, path = real_library
    counts = mapping.map_design(path, DESIGN, "small", tmp_path / "map")
    print(f"mapped: {counts}")
    assert counts.get(NAND.name, 0) > 0


# Miller capacitance against a transient reference

# Liberty defines miller_cap_rise and miller_cap_fall alike, as "the Miller capacitance value for the
# channel-connecting block", and names no edge. The writer takes miller_cap_rise for the stage's input rising,
# which pulls its output down, and miller_cap_fall for the input falling, which pulls it up.
# Of the sample's stages, clkinv_4's two values differ most, 1.51 times at tt_025C_1v80.
MILLER_CELL = ANCHOR_INVERTER
MILLER_TOLERANCE = 0.1
HELD_STEP = 0.1
RAMP = 20e-12
RAMP_STEPS = 200
RAMP_START = 5e-12
RAMP_HOLD = 10e-12
INPUT_POINTS = 1801


class MillerReferenceError(ProjectError):
    pass


def ramp_times():
    """(start, end) of the rising and of the falling input ramp."""
    up = (RAMP_START, RAMP_START + RAMP)
    down = (up[1] + RAMP_HOLD, up[1] + RAMP_HOLD + RAMP)
    return up, down


def miller_deck(cell, corner):
    """The kit's own subcircuit of cell with its input ramped from ground to the supply and back, once with the
    output held by a source at each level of the swing."""
    text = kit.subcircuit(cell.name)
    (up_start, up_end), (down_start, down_end) = ramp_times()
    levels = stages.volts(corner.vdd, HELD_STEP, margin=0)
    step = RAMP / RAMP_STEPS
    return "\n".join([
        f"* miller reference {cell.name} at {corner.name}",
        *kit.model_lines(corner.process),
        f".temp {corner.temp:g}",
        f".option {characterise.OPTIONS}",
        "",
        f"vsupply vpwr 0 {corner.vdd:g}",
        f"vinput a 0 pwl(0 0 {up_start:g} 0 {up_end:g} {corner.vdd:g} {down_start:g} {corner.vdd:g} {down_end:g} 0)",
        "voutput y 0 dc 0",
        text.strip(),
        f"xcell {characterise.ports(cell, text, cell.inputs[0])} {cell.name}",
        "",
        ".control",
        "option gmin=1e-15",
        "compose levels values " + " ".join(f"({level:g})" for level in levels),
        "let count = length(levels)",
        "let j = 0",
        "while j < count",
        "  let level = levels[j]",
        "  alter voutput dc = $&level",
        f"  tran {step:g} {down_end + RAMP_START:g} 0 {step:g}",
        "  let ramp_input = v(a)",
        "  let ramp_current = i(voutput)",
        "  echo held_level $&j $&level",
        "  echo ramp_time $&time",
        "  echo ramp_input $&ramp_input",
        "  echo ramp_current $&ramp_current",
        "  destroy all",
        "  let j = j + 1",
        "end",
        "echo finished",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def parse_miller(text, levels):
    """[(time, input voltage, output current)] of each held output level, in the order of levels."""
    characterise.check_finished(text)
    rows, held = {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["held_level"]:
            try:
                held, level = int(words[1]), float(words[2])
            except (IndexError, ValueError):
                raise MillerReferenceError(f"unreadable held level line: {line.strip()}") from None
            if not 0 <= held < len(levels) or abs(level - levels[held]) > 1e-6 or held in rows:
                raise MillerReferenceError(f"held level {held} at {level:g} V is not expected once: {line.strip()}")
            rows[held] = {}
        elif words[:1] in (["ramp_time"], ["ramp_input"], ["ramp_current"]):
            if held is None:
                raise MillerReferenceError(f"{words[0]} before any held level")
            try:
                values = np.array([float(word) for word in words[1:]])
            except ValueError:
                raise MillerReferenceError(f"unreadable {words[0]} values at held level {held}") from None
            if not np.isfinite(values).all() or words[0] in rows[held]:
                raise MillerReferenceError(f"{words[0]} at held level {held} is not finite or comes twice")
            rows[held][words[0]] = values

    # check every level has three vectors of one length
    found = []
    for at, level in enumerate(levels):
        vectors = [rows.get(at, {}).get(name) for name in ("ramp_time", "ramp_input", "ramp_current")]
        if any(vector is None for vector in vectors) or len({len(vector) for vector in vectors}) != 1:
            raise MillerReferenceError(f"held level {level:g} V lacks a vector or has vectors of unequal length")
        found.append(tuple(vectors))
    return found


def reference_miller(rows, vdd):
    """(rise, fall) in farads: the mean Miller capacitance over the input swing at every held output level, where
    the stage pulls its output down and where it pulls it up."""
    (up_start, up_end), (down_start, down_end) = ramp_times()
    slope = vdd / RAMP
    grid = np.linspace(0.0, vdd, INPUT_POINTS)
    charge, width = np.zeros(2), np.zeros(2)
    for time, level_in, current in rows:
        up = (time >= up_start) & (time <= up_end)
        down = (time >= down_start) & (time <= down_end)
        if min(up.sum(), down.sum()) < RAMP_STEPS // 2:
            raise MillerReferenceError(f"a ramp holds {min(up.sum(), down.sum())} time points, "
                                       f"fewer than {RAMP_STEPS // 2}")
        rising = np.interp(grid, level_in[up], current[up])
        falling = np.interp(grid, level_in[down][::-1], current[down][::-1])

        # Take the Miller current as half the difference of the two ramps at each input voltage, because the
        # DC current into the held output is the same on both and cancels.
        miller = (rising - falling) / (2 * slope)
        drive = (rising + falling) / 2
        for at, part in enumerate((drive < 0, drive > 0)):
            charge[at] += miller[part].sum()
            width[at] += part.sum()
    if not width.all():
        raise MillerReferenceError("the stage does not both pull its output down and pull it up over the swing")
    rise, fall = charge / width
    return float(rise), float(fall)


def miller_problems(written, measured, tolerance=MILLER_TOLERANCE):
    """What keeps the written (rise, fall) from the measured (rise, fall) within tolerance; empty where they match."""
    problems = []
    low, high = sorted(measured)
    if not high * (1 - tolerance) > low * (1 + tolerance):
        problems.append(f"the measured {measured[0]:.4g} and {measured[1]:.4g} F lie within {tolerance:.0%} of each "
                        "other, so a swap would pass")
    for name, value, reference in zip(("miller_cap_rise", "miller_cap_fall"), written, measured):
        if not abs(value - reference) <= tolerance * reference:
            problems.append(f"{name} {value:.4g} F is {value / reference - 1:+.1%} from the measured {reference:.4g} F")
    return problems


def synthetic_miller_log(levels, vdd=CORNER.vdd, rise=2e-15, fall=3e-15):
    """A log of the reference deck from a stage that pulls its output down above half the supply with rise
    farads of Miller capacitance, and up below it with fall farads."""
    (up_start, up_end), (down_start, down_end) = ramp_times()
    time = np.linspace(0.0, down_end + RAMP_START, round((down_end + RAMP_START) / (RAMP / RAMP_STEPS)) + 1)
    level_in = np.interp(time, [0.0, up_start, up_end, down_start, down_end], [0.0, 0.0, vdd, vdd, 0.0])
    slope = np.gradient(level_in, time)
    lines = ["ngspice banner"]
    for at, level in enumerate(levels):
        drive = 1e-3 * (vdd / 2 - level_in) - 1e-4 * level
        current = drive + np.where(drive < 0, rise, fall) * slope
        lines += [f"held_level {at} {level:g}"] + [f"{name} " + " ".join(f"{value:.12g}" for value in vector)
                                                   for name, vector in (("ramp_time", time), ("ramp_input", level_in),
                                                                        ("ramp_current", current))]
    return "\n".join(lines + ["finished"]) + "\n"


def test_reference_reads_a_known_stage():
    levels = stages.volts(CORNER.vdd, HELD_STEP, margin=0)
    rise, fall = reference_miller(parse_miller(synthetic_miller_log(levels), levels), CORNER.vdd)

    # The ramp's 9 mV steps blur the change of capacitance at each level, which moves the means by well under 1%.
    print(f"a stage of 2 fF pulling down and 3 fF pulling up reads {rise * 1e15:.4f} fF and {fall * 1e15:.4f} fF")
    assert rise == pytest.approx(2e-15, rel=0.01, abs=0)
    assert fall == pytest.approx(3e-15, rel=0.01, abs=0)


@pytest.mark.parametrize("damage, message", [
    ("cut short", "did not finish"),
    ("garbled current", "unreadable ramp_current values at held level 3"),
    ("missing level", "held level 1.8 V lacks a vector"),
    ("short vector", "held level 0.3 V lacks a vector or has vectors of unequal length"),
])
def test_damaged_reference_log_fails(damage, message):
    levels = stages.volts(CORNER.vdd, HELD_STEP, margin=0)
    lines = synthetic_miller_log(levels).splitlines()
    if damage == "cut short":
        lines = lines[:-1]
    elif damage == "garbled current":
        at = lines.index("held_level 3 0.3") + 3
        lines[at] = lines[at].replace(" ", " x", 1)
    elif damage == "missing level":
        lines = lines[:-5] + lines[-1:]
    else:
        at = lines.index("held_level 3 0.3") + 2
        lines[at] = lines[at].rsplit(" ", 1)[0]
    print(f"reference log with a {damage}")
    with pytest.raises(ProjectError, match=message):
        parse_miller("\n".join(lines) + "\n", levels)


MEASURED = (2e-15, 3e-15)


@pytest.mark.parametrize("rise, fall, failing", [
    (1.099, 1.0, []), (1.101, 1.0, ["miller_cap_rise"]), (0.901, 1.0, []), (0.899, 1.0, ["miller_cap_rise"]),
    (1.0, 1.099, []), (1.0, 1.101, ["miller_cap_fall"]), (1.0, 0.901, []), (1.0, 0.899, ["miller_cap_fall"]),
    (2.0, 2.0, ["miller_cap_rise", "miller_cap_fall"]), (0.5, 0.5, ["miller_cap_rise", "miller_cap_fall"]),
])
def test_miller_check_limits(rise, fall, failing):
    written = (MEASURED[0] * rise, MEASURED[1] * fall)
    problems = miller_problems(written, MEASURED)
    print(f"written {written[0]:.4g} and {written[1]:.4g} F against {MEASURED}: {problems}")
    assert [problem.split()[0] for problem in problems] == failing


@pytest.mark.parametrize("measured", [MEASURED, MEASURED[::-1]])
def test_miller_check_fails_a_swap(measured):
    problems = miller_problems(measured[::-1], measured)
    print(f"written {measured[::-1]} against {measured}: {problems}")
    assert [problem.split()[0] for problem in problems] == ["miller_cap_rise", "miller_cap_fall"]


@pytest.mark.parametrize("ratio, separate", [(1.23, True), (1.22, False)])
@pytest.mark.parametrize("order", ["rise below", "rise above"])
def test_miller_check_needs_rise_and_fall_apart(ratio, separate, order):
    # Rise and fall must lie more than 1.1/0.9 = 1.222 times apart for a 10% band to tell them apart.
    measured = (2e-15, 2e-15 * ratio) if order == "rise below" else (2e-15 * ratio, 2e-15)
    problems = miller_problems(measured, measured)
    print(f"measured {measured}: {problems}")
    assert (not problems) == separate
    assert separate or "so a swap would pass" in problems[0]


@pytest.mark.spice
def test_miller_caps_match_a_transient_reference(real_library, tmp_path):
    _, path = real_library
    _, groups = read(path.read_text())
    group = stage_group(arc_of(groups[MILLER_CELL.name], MILLER_CELL.output), "ccsn_first_stage")
    written = tuple(float(group[name]) * PICOFARAD for name in ("miller_cap_rise", "miller_cap_fall"))

    # run the reference
    levels = stages.volts(CORNER.vdd, HELD_STEP, margin=0)
    print(f"{MILLER_CELL.name}: input ramped over {RAMP * 1e12:g} ps with the output held at {len(levels)} levels "
          f"from 0 to {CORNER.vdd:g} V")
    text = spice.run(miller_deck(MILLER_CELL, CORNER), tmp_path / "miller", "miller")
    measured = reference_miller(parse_miller(text, levels), CORNER.vdd)

    # compare within the band
    for name, value, reference in zip(("miller_cap_rise", "miller_cap_fall"), written, measured):
        print(f"{name}: written {value * 1e15:.4f} fF, measured {reference * 1e15:.4f} fF, {value / reference - 1:+.1%}")
    problems = miller_problems(written, measured)
    assert not problems, problems
