"""Driver stage tables"""

import json
import math

import numpy as np
import pytest

from onloaddelay import cells, characterise, spec, stages

CORNER = spec.corner(spec.NOMINAL_CORNER)
INVERTER = cells.cell("onloaddelay__inv_lvt_4")
BUFFER = cells.cell("onloaddelay__buf_hvt_16")
NAND = cells.cell("onloaddelay__nand2_hvt_4")
KIT_BUFFER = cells.cell("sky130_fd_sc_hd__buf_8")
KIT_INVERTER = cells.cell("sky130_fd_sc_hd__clkinv_4")
DC_AXIS = stages.volts(CORNER.vdd, stages.DC_STEP)
AC_COUNT = len(stages.volts(CORNER.vdd, stages.AC_STEP))
GROUND, SUPPLY = DC_AXIS.index(0.0), DC_AXIS.index(CORNER.vdd)

# Leakage of the static states against the peak drive: the lvt inverter leaks 14 nA of a few mA.
STATIC_FRACTION = 1e-4

# The x16 stage's two transcapacitances differ by about three times their smaller value.
TRANSCAPACITANCE_GAP = 0.2

# Halving the frequency may move a capacitance by this much of the table's largest.
FREQUENCY_MOVE = 1e-3


def share_runs(factory):
    """One run folder for every test module of the session, so each stage deck runs once."""
    return factory.getbasetemp() / "stage_runs"


# stages of a cell

def test_inverter_is_one_stage():
    print("stages of inv_lvt_4")
    found = stages.stages(INVERTER)
    assert [(stage.input, stage.output, len(stage.devices)) for stage in found] == [("A", "Y", 2)]


def test_buffer_is_two_stages_through_mid():
    print("stages of buf_hvt_16")
    found = stages.stages(BUFFER)
    assert [(stage.input, stage.output) for stage in found] == [("A", "mid"), ("mid", "X")]
    assert [sorted(device[5] for device in stage.devices) for stage in found] == [[4, 4], [16, 16]]


def test_second_stage_is_driven_alone_at_its_input():
    print("netlist of the x16 stage of buf_hvt_16")
    text = stages.stage_netlist(stages.stages(BUFFER)[1])
    lines = text.splitlines()
    assert len(lines) == 2
    assert lines[0].split()[1:5] == ["out", "in", "0", "0"]
    assert lines[1].split()[1:5] == ["out", "in", "vpwr", "vpwr"]
    assert all("m=16 mult=16" in line for line in lines)


def test_two_input_group_is_not_a_stage():
    print("the nand2's pull-down stack has two inputs unless one is held")
    with pytest.raises(stages.StageError, match="inputs A, B"):
        stages.stages(NAND)
    with pytest.raises(stages.StageError, match="drive Y from A, B"):
        stages.find_stages(cells.devices("nand2", "hvt", 4), ("A",), "Y")
    with pytest.raises(stages.StageError, match="no input C"):
        stages.stages(NAND, "C")


@pytest.mark.parametrize("pin, other", [("A", "B"), ("B", "A")])
def test_nand2_arc_is_one_stage_with_the_other_input_held(pin, other):
    found = stages.stages(NAND, pin)
    print(f"nand2_hvt_4 arc from {pin}: {[(stage.input, stage.output, stage.held) for stage in found]}")
    assert [(stage.input, stage.output, len(stage.devices)) for stage in found] == [(pin, "Y", 4)]
    assert found[0].held == ((other, characterise.side_levels(NAND, pin)[other]),) == ((other, 1),)

    # the held input is tied to the supply, and the stack node stays inside the stage
    text = stages.dc_deck(NAND, CORNER, found[0])
    assert f"vheld_{other.lower()} held_{other.lower()} 0 1.8" in text
    lines = stages.stage_netlist(found[0]).splitlines()
    assert sum("inner_stack" in line for line in lines) == 2
    assert sum(line.split()[2] == "in" for line in lines) == 2 and sum(line.split()[2] == f"held_{other.lower()}" for line in lines) == 2
    assert {name for name in stages.arcs(NAND)} == {"A", "B"}


def test_devices_that_do_not_chain_fail():
    print("a ring of two stages beside the chain, a group that drives no gate, and a device on the rails alone")
    nfet, pfet = cells.FLAVOURS["hvt"]
    devices = [(*nodes, "VGND", "VNB", nfet, 1) for nodes in (("mid", "A"), ("X", "mid"), ("ring", "back"), ("back", "ring"))]
    with pytest.raises(stages.StageError, match="one chain"):
        stages.find_stages(devices, ("A",), "X")
    with pytest.raises(stages.StageError, match="drive nothing"):
        stages.find_stages([("mid", "A", "VGND", "VNB", nfet, 1)], ("A",), "X")
    with pytest.raises(stages.StageError, match="only rails"):
        stages.find_stages([("VPWR", "A", "VGND", "VNB", nfet, 1)], ("A",), "X")
    print("a group whose every gate is held")
    with pytest.raises(stages.StageError, match="held inputs only"):
        stages.find_stages([("Y", "B", "VGND", "VNB", nfet, 1)], ("A",), "Y", {"B": 1})


def test_modelled_cells_are_the_inverters_and_buffers():
    print("the cells whose stages the model covers, and their stage chains")
    found = [cell for cell in cells.all_cells() if stages.modelled(cell)]
    assert sorted(cell.name for cell in found) == sorted(cell.name for cell in cells.all_cells() if cell.kind in ("inv", "buf"))
    assert all(stages.modelled(cell) for cell in cells.anchor_cells())
    for cell in found:
        assert stages.stages(cell)[-1].output == cell.output
    assert not stages.modelled(NAND)


def test_kit_buffer_is_two_stages_through_its_inner_node():
    print("stages of sky130_fd_sc_hd__buf_8 from the merged kit netlist")
    found = stages.stages(KIT_BUFFER)
    assert [(stage.input, stage.output) for stage in found] == [("A", "a_27_47#"), ("a_27_47#", "X")]
    assert [sorted(device[5] for device in stage.devices) for stage in found] == [[3, 3], [8, 8]]
    assert [sorted(device[4].model for device in stage.devices) for stage in found] == [
        ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]] * 2
    assert all(stage.held == () for stage in found)


def test_kit_inverter_is_one_stage():
    print("stages of sky130_fd_sc_hd__clkinv_4 from the merged kit netlist")
    found = stages.stages(KIT_INVERTER)
    assert [(stage.input, stage.output) for stage in found] == [("A", "Y")]
    assert sorted((device[4].model, device[5]) for device in found[0].devices) == [
        ("sky130_fd_pr__nfet_01v8", 4), ("sky130_fd_pr__pfet_01v8_hvt", 6)]


def test_kit_stage_netlist_keeps_the_kit_parameters():
    text = stages.stage_netlist(stages.stages(KIT_BUFFER)[1])
    print(text)
    lines = text.splitlines()
    assert [line.split()[1:6] for line in lines] == [["out", "in", "0", "0", "sky130_fd_pr__nfet_01v8"],
                                                     ["out", "in", "vpwr", "vpwr", "sky130_fd_pr__pfet_01v8_hvt"]]
    assert lines[0].split()[6:] == ["w=650000u", "l=150000u", "m=8", "mult=8"]
    assert "ad=" not in text and "as=" not in text


def test_kit_fingers_either_way_round_make_one_stage():
    print("two fingers of one nfet, the second with drain and source swapped, and an inverter after them")
    text = "\n".join([".subckt two A VGND VNB VPB VPWR Y", "X0 mid A VGND VNB nfet w=1 l=0.15",
                      "X1 VGND A mid VNB nfet w=1 l=0.15 m=2 mult=2", "X2 mid A VPWR VPB pfet w=1 l=0.15",
                      "X3 VGND mid Y VNB nfet w=1 l=0.15", "X4 Y mid VPWR VPB pfet w=1 l=0.15", ".ends"])
    devices = stages.kit_devices(text)
    assert [device[5] for device in devices] == [1, 2, 1, 1, 1]
    found = stages.find_stages(devices, ("A",), "Y")
    assert [(stage.input, stage.output, len(stage.devices)) for stage in found] == [("A", "mid", 3), ("mid", "Y", 2)]


@pytest.mark.parametrize("line, message", [("X0 Y A VGND VNB nfet w=1 m=2 mult=3", "one whole count"),
                                           ("X0 Y A VGND VNB nfet w=1 m=1.5 mult=1.5", "one whole count"),
                                           ("X0 Y A VGND nfet w=1", "four-terminal"),
                                           (".ends", "no device line")])
def test_kit_line_that_cannot_be_read_fails(line, message):
    print(line)
    with pytest.raises(stages.StageError, match=message):
        stages.kit_devices(line)


def test_axis_runs_past_both_rails():
    print(f"DC axis from {DC_AXIS[0]:g} V to {DC_AXIS[-1]:g} V in {len(DC_AXIS)} points")
    assert (DC_AXIS[0], DC_AXIS[-1]) == (-stages.MARGIN, CORNER.vdd + stages.MARGIN)
    assert DC_AXIS[GROUND + 1] == stages.DC_STEP and len(DC_AXIS) == round((CORNER.vdd + 2 * stages.MARGIN) / stages.DC_STEP) + 1
    assert stages.volts(1.6, 0.1, 0.0) == tuple(round(0.1 * at, 9) for at in range(17))


@pytest.mark.parametrize("vdd, step, margin, name", [(1.8, 0.07, 0.0, "supply"), (1.8, 0.1, 0.25, "margin"),
                                                     (1.8, 0.1, -0.1, "margin")])
def test_supply_or_margin_off_the_step_fails(vdd, step, margin, name):
    print(f"{vdd:g} V supply, {margin:g} V margin, {step:g} V steps")
    with pytest.raises(stages.StageError, match=f"{name} of .* whole number"):
        stages.volts(vdd, step, margin)


# DC logs

def dc_log(count=len(DC_AXIS), change=None, drop=None, tail=("finished",)):
    lines = ["ngspice banner", "axis " + " ".join(f"{value:g}" for value in DC_AXIS[:count])]
    for row in range(count):
        lines.append(f"current {row} {DC_AXIS[row]:g} " + " ".join(f"{(count - row - column) * 1e-5:.6e}" for column in range(count)))
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    if change:
        start, replacement = change
        lines = [replacement if line.startswith(start) else line for line in lines]
    return "\n".join([*lines, *tail]) + "\n"


def test_dc_parse_reads_every_row():
    print("a whole DC log")
    found = stages.parse_dc(dc_log(), DC_AXIS)
    assert len(found["current"]) == len(DC_AXIS)
    assert found["current"][2][5] == pytest.approx((len(DC_AXIS) - 7) * 1e-5, rel=1e-9, abs=0)


def test_dc_deck_sweeps_past_both_rails():
    text = stages.dc_deck(INVERTER, CORNER, stages.stages(INVERTER)[0])
    line = next(line for line in text.splitlines() if line.startswith("dc "))
    print(line)
    assert line.split()[1:] == ["voutput", "-0.5", "2.3", "0.025", "vinput", "-0.5", "2.3", "0.025"]


def test_ac_deck_brackets_negative_voltages():
    text = stages.ac_deck(INVERTER, CORNER, stages.stages(INVERTER)[0])
    line = next(line for line in text.splitlines() if line.startswith("compose volts"))
    print(line[:60])
    assert line.split()[3:5] == ["(-0.5)", "(-0.4)"] and len(line.split()) == 3 + AC_COUNT


@pytest.mark.parametrize("drop, message", [("current 40 ", "missing"), ("axis", "no axis")])
def test_dc_parse_fails_on_a_gap(drop, message):
    print(f"DC log without '{drop}'")
    with pytest.raises(stages.StageError, match=message):
        stages.parse_dc(dc_log(drop=drop), DC_AXIS)


@pytest.mark.parametrize("start, replacement, message", [
    ("current 3 ", f"current 3 {DC_AXIS[3]:g} 1e-3 garbled", "unreadable"),
    ("current 3 ", f"current 3 {DC_AXIS[3]:g} " + " ".join(["1e-3"] * (len(DC_AXIS) - 1)) + " nan", "expected"),
    ("current 3 ", f"current 3 {DC_AXIS[3]:g} 1e-3", "expected"),
    ("current 3 ", f"current 2 {DC_AXIS[2]:g} " + " ".join(["1e-3"] * len(DC_AXIS)), "twice"),
    ("current 3 ", f"current 3 {DC_AXIS[4]:g} " + " ".join(["1e-3"] * len(DC_AXIS)), "axis has"),
    ("current 3 ", f"current {len(DC_AXIS)} {DC_AXIS[3]:g} " + " ".join(["1e-3"] * len(DC_AXIS)), "not an index"),
    ("axis", "axis " + " ".join(f"{value:g}" for value in stages.volts(CORNER.vdd, 0.1)), "expected"),
])
def test_dc_parse_fails_on_a_garbled_line(start, replacement, message):
    print(f"DC log with '{replacement[:40]}...'")
    with pytest.raises((stages.StageError, characterise.CharacteriseError), match=message):
        stages.parse_dc(dc_log(change=(start, replacement)), DC_AXIS)


def test_dc_parse_fails_when_cut_short():
    with pytest.raises(characterise.CharacteriseError, match="cut short"):
        stages.parse_dc(dc_log(tail=()), DC_AXIS)


# AC logs

def ac_log(count=AC_COUNT, change=None, drop=None, tail=("finished",)):
    lines = ["ngspice banner"]
    for i in range(count):
        for j in range(count):
            lines.append(f"capacitance {i} {j} {2e-14 + i * 1e-16:.6e} {-9e-15:.6e} {-4e-15:.6e} {1.2e-14 + j * 1e-16:.6e}")
    if drop is not None:
        lines = [line for line in lines if not line.startswith(drop)]
    if change:
        start, replacement = change
        lines = [replacement if line.startswith(start) else line for line in lines]
    return "\n".join([*lines, *tail]) + "\n"


def test_ac_parse_orders_the_four_capacitances():
    print("a whole AC log: in_in, out_in, in_out, out_out on each line")
    found = stages.parse_ac(ac_log(), AC_COUNT)
    assert found["c_in_in"][3][0] == pytest.approx(2.03e-14, rel=1e-9, abs=0)
    assert found["c_out_in"][0][0] == pytest.approx(-9e-15, rel=1e-9, abs=0)
    assert found["c_in_out"][0][0] == pytest.approx(-4e-15, rel=1e-9, abs=0)
    assert found["c_out_out"][0][5] == pytest.approx(1.25e-14, rel=1e-9, abs=0)


def test_ac_parse_fails_on_a_gap():
    print("AC log without the point 7 11")
    with pytest.raises(stages.StageError, match="missing"):
        stages.parse_ac(ac_log(drop="capacitance 7 11 "), AC_COUNT)


@pytest.mark.parametrize("replacement, message", [
    ("capacitance 7 11 2e-14 -9e-15 -4e-15", "expected"),
    ("capacitance 7 11 2e-14 -9e-15 -4e-15 inf", "expected"),
    ("capacitance 7 11 2e-14 -9e-15 garbled 1e-14", "unreadable"),
    ("capacitance 7 10 2e-14 -9e-15 -4e-15 1e-14", "twice"),
    ("capacitance 7 1.5 2e-14 -9e-15 -4e-15 1e-14", "not an index"),
])
def test_ac_parse_fails_on_a_garbled_line(replacement, message):
    print(f"AC log with '{replacement}'")
    with pytest.raises((stages.StageError, characterise.CharacteriseError), match=message):
        stages.parse_ac(ac_log(change=("capacitance 7 11 ", replacement)), AC_COUNT)


# tables

def synthetic_values(dc_count=len(DC_AXIS), ac_count=AC_COUNT):
    dc = {"current": [[1e-3 * (1 - row / dc_count) - 1e-3 * column / dc_count for column in range(dc_count)] for row in range(dc_count)]}
    ac = {name: [[value] * ac_count for _ in range(ac_count)]
          for name, value in (("c_in_in", 2e-14), ("c_in_out", -4e-15), ("c_out_in", -9e-15), ("c_out_out", 1.2e-14))}
    return dc, ac


def test_table_with_a_gap_fails():
    stage = stages.stages(INVERTER)[0]
    dc, ac = synthetic_values()
    ac_axis = stages.volts(CORNER.vdd, stages.AC_STEP)
    stages.table(stage, DC_AXIS, ac_axis, dc, ac, stages.FREQUENCY)
    for name, table in (("current", dc["current"]), ("c_out_in", ac["c_out_in"])):
        print(f"{name} with a value that is not finite")
        saved = table[4][5]
        table[4][5] = math.nan
        with pytest.raises(stages.StageError, match=f"{name} holds a value that is not finite"):
            stages.table(stage, DC_AXIS, ac_axis, dc, ac, stages.FREQUENCY)
        table[4][5] = saved
    print("c_in_in with a short row")
    ac["c_in_in"][2] = ac["c_in_in"][2][:-1]
    with pytest.raises((stages.StageError, ValueError)):
        stages.table(stage, DC_AXIS, ac_axis, dc, ac, stages.FREQUENCY)


def test_stage_tables_round_trip(tmp_path):
    print("writing and reading the stage tables of a synthetic inverter")
    stage = stages.stages(INVERTER)[0]
    dc, ac = synthetic_values()
    table = stages.table(stage, DC_AXIS, stages.volts(CORNER.vdd, stages.AC_STEP), dc, ac, stages.FREQUENCY)
    written = stages.StageTables(INVERTER.name, CORNER.name, CORNER.vdd, (table,))
    stages.write_stage_tables(tmp_path, written)
    found = stages.read_stage_tables(tmp_path, INVERTER.name)
    assert (found.cell, found.corner, found.vdd) == (written.cell, written.corner, written.vdd)
    for name in stages.QUANTITIES:
        assert np.array_equal(getattr(found.stages[0], name), getattr(table, name))


def test_stage_tables_survive_an_nldm_rewrite(tmp_path):
    print("characterise clears CELL.* before it writes the NLDM tables; the stage file is kept off that pattern")
    stage = stages.stages(INVERTER)[0]
    dc, ac = synthetic_values()
    table = stages.table(stage, DC_AXIS, stages.volts(CORNER.vdd, stages.AC_STEP), dc, ac, stages.FREQUENCY)
    stages.write_stage_tables(tmp_path, stages.StageTables(INVERTER.name, CORNER.name, CORNER.vdd, (table,)))
    characterise.remove_tables(tmp_path, INVERTER.name)
    assert stages.read_stage_tables(tmp_path, INVERTER.name).stages[0].name == "Y"


def test_two_arcs_round_trip(tmp_path):
    print("writing and reading the two arcs of a synthetic nand2, each with its own current")
    dc, ac = synthetic_values()
    written = {}
    for scale, pin in enumerate(NAND.inputs, start=1):
        scaled = {"current": [[scale * value for value in row] for row in dc["current"]]}
        table = stages.table(stages.stages(NAND, pin)[0], DC_AXIS, stages.volts(CORNER.vdd, stages.AC_STEP), scaled, ac,
                             stages.FREQUENCY)
        written[pin] = stages.StageTables(NAND.name, CORNER.name, CORNER.vdd, (table,))
    stages.write_stage_tables(tmp_path, *written.values())
    found = stages.read_arcs(tmp_path, NAND.name)
    assert sorted(found) == ["A", "B"]
    for pin, arc in found.items():
        assert arc.pin == pin and arc.stages[0].held == written[pin].stages[0].held
        assert np.array_equal(arc.stages[0].current, written[pin].stages[0].current)
    assert not np.array_equal(found["A"].stages[0].current, found["B"].stages[0].current)
    assert stages.read_stage_tables(tmp_path, NAND.name, "B").stages[0].held == (("A", 1),)

    print("a two-arc file read without naming the input, or for an input it does not hold")
    with pytest.raises(stages.StageError, match="arcs of A, B; name the input"):
        stages.read_stage_tables(tmp_path, NAND.name)
    with pytest.raises(stages.StageError, match="no arc from C"):
        stages.read_stage_tables(tmp_path, NAND.name, "C")
    with pytest.raises(stages.StageError, match="each arc has stages and an input of its own"):
        stages.write_stage_tables(tmp_path, written["A"], written["A"])


def test_file_of_one_stage_list_still_reads(tmp_path):
    print("a stage file written before the arcs were kept apart: one list of stages")
    stage = stages.stages(INVERTER)[0]
    dc, ac = synthetic_values()
    table = stages.table(stage, DC_AXIS, stages.volts(CORNER.vdd, stages.AC_STEP), dc, ac, stages.FREQUENCY)
    stages.write_stage_tables(tmp_path, stages.StageTables(INVERTER.name, CORNER.name, CORNER.vdd, (table,)))
    data = json.loads(stages.stage_path(tmp_path, INVERTER.name).read_text())
    data["stages"] = data.pop("arcs")["A"]
    for entry in data["stages"]:
        del entry["held"]
    stages.stage_path(tmp_path, INVERTER.name).write_text(json.dumps(data))
    found = stages.read_stage_tables(tmp_path, INVERTER.name)
    assert found.pin == "A" and np.array_equal(found.stages[0].current, table.current)


def test_arc_that_starts_elsewhere_fails(tmp_path):
    print("an arc filed under B whose stages start at A")
    stage = stages.stages(INVERTER)[0]
    dc, ac = synthetic_values()
    table = stages.table(stage, DC_AXIS, stages.volts(CORNER.vdd, stages.AC_STEP), dc, ac, stages.FREQUENCY)
    stages.write_stage_tables(tmp_path, stages.StageTables(INVERTER.name, CORNER.name, CORNER.vdd, (table,)))
    path = stages.stage_path(tmp_path, INVERTER.name)
    path.write_text(path.read_text().replace('"arcs": {"A"', '"arcs": {"B"'))
    with pytest.raises(stages.StageError, match="the arc of B starts at A"):
        stages.read_stage_tables(tmp_path, INVERTER.name)


@pytest.mark.parametrize("text, message", [
    (None, "is missing or not a file"),
    ("{", "not a stage table"),
    (json.dumps({"cell": INVERTER.name, "corner": CORNER.name, "vdd": 1.8}), "not a stage table"),
    (json.dumps({"cell": INVERTER.name, "corner": CORNER.name, "vdd": 1.8, "stages": []}), "0 stages"),
])
def test_missing_or_garbled_stage_file_fails(tmp_path, text, message):
    print(f"stage file {text!r:.40}")
    if text is not None:
        stages.stage_path(tmp_path, INVERTER.name).write_text(text)
    with pytest.raises(stages.StageError, match=message):
        stages.read_stage_tables(tmp_path, INVERTER.name)


# ngspice runs

@pytest.fixture(scope="module")
def characterised(tmp_path_factory):
    print("characterising the stages of inv_lvt_4 and buf_hvt_16")
    folder = tmp_path_factory.mktemp("stage_tables")
    found, failures = stages.characterise_stages([INVERTER.name, BUFFER.name], [CORNER.name], tables=folder,
                                                 runs=share_runs(tmp_path_factory))
    assert not failures
    return found, folder


def each_stage(characterised):
    found, _ = characterised
    for arcs in found.values():
        for tables in arcs.values():
            for table in tables.stages:
                yield tables.cell, table


@pytest.mark.spice
def test_tables_are_whole_and_written(characterised):
    found, folder = characterised
    for (corner_name, name), arcs in found.items():
        tables = arcs["A"]
        print(f"{name}: {len(tables.stages)} stages, current {tables.stages[0].current.shape}, "
              f"capacitance {tables.stages[0].c_in_in.shape}")
        read = stages.read_stage_tables(folder / corner_name, name)
        assert [table.name for table in read.stages] == [table.name for table in tables.stages]
        for table, again in zip(tables.stages, read.stages):
            assert table.current.shape == (len(DC_AXIS), len(DC_AXIS))
            assert table.c_out_in.shape == (AC_COUNT, AC_COUNT)
            assert np.array_equal(table.current, again.current) and np.array_equal(table.c_in_out, again.c_in_out)
    assert [table.name for table in found[CORNER.name, BUFFER.name]["A"].stages] == ["mid", "X"]


@pytest.mark.spice
def test_static_states_draw_only_leakage(characterised):
    for name, table in each_stage(characterised):
        peak = float(np.max(np.abs(table.current)))
        low_in, high_in = table.current[GROUND, SUPPLY], table.current[SUPPLY, GROUND]
        print(f"{name} {table.name}: {low_in:.3g} A at Vin 0, Vout vdd and {high_in:.3g} A at Vin vdd, Vout 0; peak {peak:.3g} A")
        assert abs(low_in) < STATIC_FRACTION * peak
        assert abs(high_in) < STATIC_FRACTION * peak


@pytest.mark.spice
def test_current_pulls_against_the_input(characterised):
    for name, table in each_stage(characterised):
        print(f"{name} {table.name}: pulls up with the input low, down with it high, and falls as the output rises")

        # an inverter stage pulls its output up with the input low and down with it high
        assert np.all(table.current[GROUND, :SUPPLY] > 0)
        assert np.all(table.current[SUPPLY, GROUND + 1:] < 0)
        quarter, middle = DC_AXIS.index(round(CORNER.vdd / 4, 9)), DC_AXIS.index(round(CORNER.vdd / 2, 9))
        assert table.current[quarter, middle] > 0 > table.current[SUPPLY - (quarter - GROUND), middle]

        # the current falls as the output rises, at every input level
        assert np.all(np.diff(table.current, axis=1) < 0)


@pytest.mark.spice
def test_transcapacitances_differ_on_the_x16_stage(characterised):
    found, _ = characterised
    table = found[CORNER.name, BUFFER.name]["A"].stages[1]
    gap = np.max(np.abs(table.c_out_in - table.c_in_out))
    scale = np.max(np.abs(table.c_in_out))
    middle = stages.volts(CORNER.vdd, stages.AC_STEP).index(0.9)
    print(f"x16 stage: C_out_in {table.c_out_in[middle, middle] * 1e15:.2f} fF and C_in_out {table.c_in_out[middle, middle] * 1e15:.2f} fF at "
          f"0.9 V, 0.9 V; largest gap {gap * 1e15:.2f} fF, {gap / scale:.2f} of the largest C_in_out")
    assert gap > TRANSCAPACITANCE_GAP * scale
    assert np.all(table.c_in_in > 0) and np.all(table.c_out_out > 0)


@pytest.mark.spice
def test_capacitance_does_not_move_at_half_the_frequency(characterised, tmp_path_factory):
    found, _ = characterised
    half, failures = stages.characterise_stages([INVERTER.name, BUFFER.name], [CORNER.name], frequency=stages.FREQUENCY / 2,
                                                runs=share_runs(tmp_path_factory))
    assert not failures
    for key, arcs in found.items():
        for table, slower in zip(arcs["A"].stages, half[key]["A"].stages):
            for name in stages.CAPACITANCES:
                moved = np.max(np.abs(getattr(table, name) - getattr(slower, name)))
                largest = np.max(np.abs(getattr(table, name)))
                print(f"{key[1]} {table.name} {name}: {stages.FREQUENCY / 2e6:g} MHz moves it by {moved * 1e18:.3f} aF, "
                      f"{moved / largest:.2e} of its largest {largest * 1e15:.2f} fF")
                assert moved <= FREQUENCY_MOVE * largest


@pytest.mark.spice
def test_failed_sweep_fails_the_cell(tmp_path, monkeypatch):
    print("a DC deck that ngspice refuses fails inv_lvt_4 and writes no stage table")
    good = stages.dc_deck
    monkeypatch.setattr(stages, "dc_deck", lambda *arguments, **keywords: good(*arguments, **keywords).replace(
        "dc voutput", "dc vnothing"))
    found, failures = stages.characterise_stages([INVERTER.name], [CORNER.name], workers=1, tables=tmp_path / "tables",
                                                 runs=tmp_path / "runs")
    print(failures)
    assert not found
    assert list(failures) == [CORNER.name] and "Y_dc" in failures[CORNER.name][INVERTER.name]
    assert not stages.stage_path(tmp_path / "tables" / CORNER.name, INVERTER.name).exists()
