"""Receiver capacitance"""

import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from onloaddelay import anchors, cells, characterise, kit, liberty, spec, spice, sta, stages
from onloaddelay.cells import SAMPLE
from test_characterise import HAND_CELLS, HAND_GRID, REAL_PIN_CAP_DECK, characterise_tiny, hand_values
from test_ccsn import synthetic_arcs
from test_liberty import SLEWS, read, synthetic

CORNER = spec.corner("tt_025C_1v80")
INVERTER = cells.cell("onloaddelay__inv_lvt_4")
TOLERANCE = 0.02
LIBERTY_NAMES = dict(zip(characterise.RECEIVER_TABLES, liberty.RECEIVER_TABLES))


# log parsing

def receiver_log(slew_count=2, volt_count=37, drop=None, extra=""):
    """A pin capacitance log with its receiver lines; drop names a line to leave out, as 'receiver 1'."""
    lines = ["ngspice banner", "capacitance -2.57e-14 2.56e-14 4e-06 1.8", "receiver_load 5.71e-14"]
    for i in range(slew_count):
        lines.append(f"receiver {i} -1.3e-14 -1.2e-14 9.1e-15 1.6e-14 4e-06 1.8")
        lines.append(f"record_rise {i} 0 " + " ".join(f"{-7e-16 * k:.6e}" for k in range(1, volt_count)))
        lines.append(f"record_fall {i} " + " ".join(f"{7e-16 * (volt_count - 1 - k):.6e}" for k in range(volt_count - 1)) + " 0")
    lines = [line for line in lines if drop is None or not line.startswith(drop + " ")]
    return "\n".join(lines) + "\n" + extra + "finished\n"


def test_parse_reads_every_slew():
    print("a log of two slews and 37 levels")
    found = characterise.parse_pin_cap(receiver_log(), slew_count=2, volt_count=37)
    assert found["receiver_load"] == 5.71e-14 and found["rise_charge"] == -2.57e-14
    assert [len(row) for row in found["receiver"]] == [6, 6]
    assert [len(row) for row in found["record_rise"] + found["record_fall"]] == [37] * 4
    assert found["record_rise"][1][0] == 0 and found["record_fall"][1][-1] == 0


@pytest.mark.parametrize("damage, message", [
    ({"drop": "receiver 1"}, "receiver lines missing for 1 slews, first \\[1\\]"),
    ({"drop": "record_fall 0"}, "record_fall lines missing"),
    ({"drop": "receiver_load"}, "no single receiver_load line"),
    ({"extra": "meas tran fall_first failed!\n"}, "a measure failed"),
    ({"extra": "receiver 0 1 2 3 4 5 6\n"}, "receiver of slew 0 twice"),
    ({"volt_count": 36}, "expected 38 values"),
])
def test_damaged_receiver_log_fails(damage, message):
    print(f"receiver log damaged by {damage}")
    text = receiver_log(**damage)
    with pytest.raises(characterise.CharacteriseError, match=message):
        characterise.parse_pin_cap(text, slew_count=2, volt_count=37)


# assembly by hand

def assemble(values, kind="inv"):
    _, scalars = characterise.assemble(cells.cell(HAND_CELLS[kind]), CORNER, HAND_GRID, values)
    return scalars


@pytest.mark.parametrize("kind", ["inv", "buf"])
def test_receiver_by_hand(kind):
    print(f"receiver tables of the {kind} from one slew of hand values")
    receiver = assemble(hand_values(kind), kind)["receiver"]["A"]
    assert receiver["slews"] == list(HAND_GRID.slews)
    assert receiver["load"] == 18e-15
    for name, farads in (("capacitance1_rise", 5e-15), ("capacitance2_rise", 4.5e-15),
                         ("capacitance1_fall", 4e-15), ("capacitance2_fall", 5e-15)):
        assert receiver[name] == [pytest.approx(farads, rel=1e-12, abs=0)], name
    assert len(receiver["volts"]) == 37 and receiver["volts"][0] == 0 and receiver["volts"][-1] == pytest.approx(1.8)
    assert receiver["charge_rise"][0][8] == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert receiver["charge_fall"][0][8] == pytest.approx(7e-15, rel=1e-12, abs=0)


@pytest.mark.parametrize("at, value", [(0, 4.5e-15), (1, 0.0), (2, -3.6e-15), (3, 0.0)])
def test_receiver_charge_of_the_wrong_sign_fails(at, value):
    print(f"receiver charge {at} set to {value:.3g} C")
    values = hand_values("inv")
    values["pin_cap_A"]["receiver"][0][at] = value
    with pytest.raises(characterise.CharacteriseError, match="receiver run of A at 10 ps: charge of the wrong sign"):
        assemble(values)


@pytest.mark.parametrize("record, level", [("record_rise", 5), ("record_fall", 30), ("record_rise", 0)])
def test_charge_record_of_the_wrong_sign_fails(record, level):
    print(f"{record} level {level} of the wrong sign")
    values = hand_values("inv")
    values["pin_cap_A"][record][0][level] = 1e-16 if record == "record_rise" else -1e-16
    with pytest.raises(characterise.CharacteriseError, match="charge record of the wrong sign"):
        assemble(values)


@pytest.mark.parametrize("at", [4, 5])
def test_unsettled_receiver_half_fails(at):
    print(f"output {'after the rising' if at == 4 else 'after the falling'} input 1.02% of the supply off its rail")
    values = hand_values("inv")
    values["pin_cap_A"]["receiver"][0][at] = 0.0102 * 1.8 if at == 4 else 1.8 * (1 - 0.0102)
    with pytest.raises(characterise.CharacteriseError, match="receiver run of A at 10 ps did not settle"):
        assemble(values)


def test_receiver_load_other_than_four_pin_capacitances_fails():
    print("a receiver load of 9 fF for a pin of 4.5 fF")
    values = hand_values("inv")
    values["pin_cap_A"]["receiver_load"] = 9e-15
    with pytest.raises(characterise.CharacteriseError, match="not 4 times the pin capacitance"):
        assemble(values)


# stored tables

def stored(tmp_path, change=None):
    """Write the synthetic nand2's tables, change its stored receiver of pin B, and read them back."""
    cell, grid, arcs, scalars = synthetic("onloaddelay__nand2_hvt_4")
    if change:
        change(scalars["receiver"]["B"])
    characterise.write_tables(tmp_path, cell.name, arcs, scalars)
    return characterise.read_tables(tmp_path, cell.name)[1]


def test_stored_receiver_reads_back(tmp_path):
    print("the nand2's receiver of pin B through write_tables and read_tables")
    expected = synthetic("onloaddelay__nand2_hvt_4")[3]["receiver"]["B"]
    found = characterise.receiver_tables(stored(tmp_path), "onloaddelay__nand2_hvt_4", "B")
    assert found.slews.tolist() == list(SLEWS) and found.load == expected["load"]
    for name in (*characterise.RECEIVER_TABLES, "volts", "charge_rise", "charge_fall"):
        assert np.array_equal(getattr(found, name), np.array(expected[name])), name
    assert found.charge_rise.shape == (3, 3)


def set_entry(name, value):
    return lambda entry: entry.__setitem__(name, value)


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry.pop("capacitance2_fall"), "receiver table capacitance2_fall is missing"),
    (set_entry("capacitance1_rise", [1e-15, 2e-15]), "receiver table capacitance1_rise has 2 entries for 3 slews"),
    (set_entry("capacitance1_fall", [1e-15, float("nan"), 2e-15]), "receiver table capacitance1_fall holds a number that is not finite"),
    (set_entry("capacitance2_rise", [1e-15, -2e-15, 2e-15]), "receiver table capacitance2_rise holds a capacitance that is not positive"),
    (set_entry("capacitance2_rise", [1e-15, 0.0, 2e-15]), "receiver table capacitance2_rise holds a capacitance that is not positive"),
    (set_entry("capacitance1_rise", [1e-15, "x", 2e-15]), "receiver table capacitance1_rise holds something other than numbers"),
    (set_entry("charge_rise", [[0.0, 1e-15, 2e-15]] * 2), "receiver table charge_rise is 2 x 3, not 3 slews x 3 volts"),
    (set_entry("charge_fall", [[2e-15, -1e-15, 0.0]] * 3), "receiver table charge_fall is not zero at the start"),
    (set_entry("load", 0.0), "receiver table load is 0 F, not positive"),
    (set_entry("slews", [1e-11, 1e-9, 1e-10]), "receiver table slews does not rise"),
    (lambda entry: entry.clear(), "receiver table slews is missing"),
])
def test_garbled_stored_receiver_fails_by_name(tmp_path, change, message):
    print(f"stored receiver of nand2_hvt_4 pin B: {message}")
    scalars = stored(tmp_path, change)
    with pytest.raises(characterise.CharacteriseError, match=f"onloaddelay__nand2_hvt_4 pin B: {message}"):
        characterise.receiver_tables(scalars, "onloaddelay__nand2_hvt_4", "B")


def test_missing_pin_entry_fails_by_name(tmp_path):
    print("stored receivers of the nand2 without pin B")
    scalars = stored(tmp_path)
    del scalars["receiver"]["B"]
    with pytest.raises(characterise.CharacteriseError, match="onloaddelay__nand2_hvt_4 pin B: no receiver tables"):
        characterise.receiver_tables(scalars, "onloaddelay__nand2_hvt_4", "B")


# Liberty groups

@pytest.fixture(scope="module")
def written():
    print(f"writing a library of the five sample cells at {CORNER.name} from synthetic tables")
    entries = [synthetic(name) for name in SAMPLE]
    text = liberty.library_text(CORNER, entries, kit.read_header())
    library, groups = read(text)
    return entries, text, library, groups


def test_every_input_pin_carries_the_group(written):
    print("receiver_capacitance groups and templates of the sample's input pins")
    entries, _, library, groups = written
    templates = liberty.table_templates(library)
    for cell, *_ in entries:
        template = templates[f"receiver_{cell.name}"]
        assert str(template["variable_1"]) == "input_net_transition" and template.get("variable_2") is None
        assert np.ravel(template.get_array("index_1")) == pytest.approx(np.array(SLEWS) / 1e-9, rel=1e-9)
        pins = {str(pin.args[0]).strip('"'): pin for pin in groups[cell.name].get_groups("pin")}
        for pin in cell.inputs:
            [group] = pins[pin].get_groups("receiver_capacitance")
            names = [(table.group_name, str(table.args[0]).strip('"')) for table in group.groups]
            print(f"{cell.name} {pin}: {[name for name, _ in names]}")
            assert sorted(names) == sorted((name, f"receiver_{cell.name}") for name in liberty.RECEIVER_TABLES)
        assert not pins[cell.output].get_groups("receiver_capacitance")


def test_groups_read_back_to_the_stored_values(written):
    print("the four tables of every input pin read back through receiver_arrays")
    entries, _, library, groups = written
    templates = liberty.table_templates(library)
    for cell, _, _, scalars in entries:
        for pin in cell.inputs:
            found = liberty.receiver_arrays(groups[cell.name], pin, kit.read_header(), templates)
            expected = scalars["receiver"][pin]
            for stored_name, name in LIBERTY_NAMES.items():
                slews, values = found[name]
                assert slews == pytest.approx(SLEWS, rel=1e-6, abs=0)
                assert values == pytest.approx(expected[stored_name], rel=1e-6, abs=0), f"{cell.name} {pin} {name}"


def test_kit_cell_has_no_group():
    path = anchors.library_path(CORNER.name)
    print(f"sky130_fd_sc_hd__clkinv_4 pin A in {path.name}")
    text = path.read_text(errors="replace")
    group = parse_liberty(anchors.cell_group(text, "sky130_fd_sc_hd__clkinv_4"))
    assert liberty.receiver_arrays(group, "A", kit.read_header(), anchors.library_templates(text, path)) is None


def inverter_text():
    return liberty.library_text(CORNER, [synthetic(INVERTER.name)], kit.read_header())


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace('receiver_capacitance2_rise ("receiver_onloaddelay__inv_lvt_4")',
                               'receiver_capacitance3_rise ("receiver_onloaddelay__inv_lvt_4")', 1),
     "the receiver_capacitance2_rise table is missing"),
    (lambda text: text.replace('receiver_capacitance1_fall ("receiver_onloaddelay__inv_lvt_4")',
                               'receiver_capacitance1_fall ("receiver_gone")', 1),
     "the receiver_capacitance1_fall table's template receiver_gone is not in the library"),
    (lambda text: text.replace('values ("0.006, 0.0061, 0.0062")', 'values ("0.006, 0.0061")', 1),
     "the receiver_capacitance1_fall table holds 2 values for 3 input transitions"),
    (lambda text: text.replace('values ("0.006, 0.0061, 0.0062")', 'values ("0.006, -0.0061, 0.0062")', 1),
     "the receiver_capacitance1_fall table holds a capacitance that is not positive"),
    (lambda text: text.replace('lu_table_template ("receiver_onloaddelay__inv_lvt_4") {\n    variable_1 : input_net_transition;',
                               'lu_table_template ("receiver_onloaddelay__inv_lvt_4") {\n    variable_1 : input_net_transition;\n'
                               '    variable_2 : total_output_net_capacitance;', 1),
     "the receiver_capacitance1_rise table's template receiver_onloaddelay__inv_lvt_4 has input_net_transition, "
     "total_output_net_capacitance, not input_net_transition alone"),
])
def test_garbled_group_fails(damage, message):
    text = damage(inverter_text())
    assert text != inverter_text()
    print(f"garbled: {message}")
    library, groups = read(text)
    with pytest.raises(liberty.LibertyError, match=f"onloaddelay__inv_lvt_4 pin A: {message}"):
        liberty.receiver_arrays(groups["onloaddelay__inv_lvt_4"], "A", kit.read_header(), liberty.table_templates(library))


def test_cell_without_receiver_tables_is_left_out(tmp_path, monkeypatch):
    print("write_library with the inverter's receiver tables missing")
    folder = tmp_path / "tables" / CORNER.name
    grids = {}
    for name in ("onloaddelay__inv_lvt_4", "onloaddelay__nand2_hvt_4"):
        cell, grid, arcs, scalars = synthetic(name)
        if name == INVERTER.name:
            del scalars["receiver"]
        characterise.write_tables(folder, name, arcs, scalars)
        stages.write_stage_tables(folder, *synthetic_arcs(cell).values())
        grids[name] = grid
    monkeypatch.setattr(characterise, "grids", lambda path=None: grids)
    pending = tmp_path / "pending"
    pending.write_text("# nothing listed\n")
    written = liberty.write_library(CORNER.name, list(grids), tmp_path / "tables", tmp_path / "lib", pending)
    print(f"left out: {written.left_out}")
    assert list(written.left_out) == [INVERTER.name]
    assert "no usable receiver tables: onloaddelay__inv_lvt_4 pin A: no receiver tables" in written.left_out[INVERTER.name]
    assert INVERTER.name not in read(written.path.read_text())[1]


# OpenSTA and Yosys

def run_tool(command, folder):
    assert shutil.which(command[0]), f"{command[0]} is not on the PATH"
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    text = done.stdout + done.stderr
    print(text.strip()[-400:])
    problems = [line for line in text.splitlines() if sta.PROBLEM.search(line)]
    assert done.returncode == 0 and not problems, problems or f"exit code {done.returncode}"
    return text


def test_tools_read_the_groups_without_a_warning(written, tmp_path):
    print("OpenSTA and Yosys read the synthetic library of the sample")
    _, text, _, _ = written
    assert text.count("receiver_capacitance () {") == sum(len(cells.cell(name).inputs) for name in SAMPLE)
    path = tmp_path / "receivers.lib"
    path.write_text(text)
    name = liberty.library_name(CORNER.name)
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\n" + "".join(f'puts "cell [get_full_name [get_lib_cells {name}/{cell}]]"\n'
                                                         for cell in SAMPLE))
    found = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)], tmp_path)
    assert all(f"cell {name}/{cell}" in found for cell in SAMPLE)
    found = run_tool(["yosys", "-p", f"read_liberty -lib {path}"], tmp_path)
    assert f"Imported {len(SAMPLE)} cell types from liberty file." in found


# against a second ngspice run

@pytest.fixture(scope="module")
def real(tmp_path_factory):
    """The stored receiver of inv_lvt_4 at tt on its own slews, with two loads to keep the NLDM deck short."""
    folder = tmp_path_factory.mktemp("receiver")
    grid = characterise.grids()[INVERTER.name]
    grid = characterise.Grid(grid.slews, grid.loads[:2])
    print(f"characterising inv_lvt_4 at {CORNER.name} on {len(grid.slews)} slews")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(characterise, "grids", lambda path=None: {INVERTER.name: grid})
        failures = characterise.characterise([INVERTER.name], [CORNER.name], tables=folder / "tables", runs=folder / "runs")
    assert not failures
    _, scalars = characterise.read_tables(folder / "tables" / CORNER.name, INVERTER.name)
    return folder, scalars, characterise.receiver_tables(scalars, INVERTER.name, "A")


def reference_run(folder, slew, load):
    """Split charges of both edges from a deck of its own: a PWL input through a 0 V ammeter, the threshold
    crossings found by when, a finer step and a shorter window."""
    vdd, ramp, window, start = CORNER.vdd, slew * characterise.ramp_per_slew(kit.read_header()), 2e-9, 0.1e-9
    fall_start = start + ramp + window
    stop = fall_start + ramp + window
    step = ramp / 50
    text = "\n".join([
        "* receiver reference", *kit.model_lines(CORNER.process), f".temp {CORNER.temp:g}", ".option method=gear reltol=1e-5",
        (cells.CELL_FOLDER / f"{INVERTER.name}.spice").read_text(),
        f"vsupply vpwr 0 {vdd:g}",
        f"vdrive drive 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} {vdd:g} {fall_start:.6g} {vdd:g} {fall_start + ramp:.6g} 0)",
        "vammeter drive pin 0",
        f"xdut pin 0 0 vpwr vpwr out {INVERTER.name}",
        f"cload out 0 {load:.6g}",
        ".control",
        f"tran {step:.6g} {stop + 10 * step:.6g} 0 {step:.6g}",
        f"meas tran rise_mid when v(pin)={vdd / 2:g} rise=1",
        f"meas tran fall_mid when v(pin)={vdd / 2:g} fall=1",
        f"meas tran rise_first integ i(vammeter) from={start:.6g} to=$&rise_mid",
        f"meas tran rise_second integ i(vammeter) from=$&rise_mid to={fall_start:.6g}",
        f"meas tran fall_first integ i(vammeter) from={fall_start:.6g} to=$&fall_mid",
        f"meas tran fall_second integ i(vammeter) from=$&fall_mid to={stop:.6g}",
        *[f"echo figure {name} = $&{name}" for name in ("rise_first", "rise_second", "fall_first", "fall_second")],
        "quit", ".endc", ".end"])
    output = spice.run(text, folder / "reference", "reference")
    assert not [line for line in output.splitlines() if "failed" in line.lower()]
    found = spice.values(output, "figure")

    # The ammeter counts the charge into the pin, so the rising input's charges are positive here.
    half = vdd / 2
    return {"capacitance1_rise": found["rise_first"] / half, "capacitance2_rise": found["rise_second"] / half,
            "capacitance1_fall": -found["fall_first"] / half, "capacitance2_fall": -found["fall_second"] / half}


@pytest.mark.spice
def test_one_slew_against_a_second_run(real):
    folder, scalars, receiver = real
    at = int(np.argmin(np.abs(receiver.slews - 50e-12)))
    capacitance = scalars["capacitance"]["A"]
    load = cells.RECEIVER_LOAD * (capacitance["rise"] + capacitance["fall"]) / 2
    print(f"slew {receiver.slews[at] * 1e12:.2f} ps, load {load * 1e15:.2f} fF")
    assert receiver.load == pytest.approx(load, rel=1e-4)
    reference = reference_run(folder, receiver.slews[at], load)

    # the four values must lie apart, so a swapped edge or part would show
    figures = sorted(reference.values())
    assert all(high > low * (1 + 2 * TOLERANCE) for low, high in zip(figures, figures[1:]))
    for name, farads in reference.items():
        stored = getattr(receiver, name)[at]
        print(f"{name}: {stored * 1e15:.3f} fF stored, {farads * 1e15:.3f} fF in the second run")
        assert stored == pytest.approx(farads, rel=TOLERANCE, abs=0), name
    assert receiver.capacitance1_fall[at] / receiver.capacitance2_fall[at] == pytest.approx(0.56, abs=0.03)


@pytest.mark.spice
def test_two_parts_make_the_whole_swing(real):
    _, scalars, receiver = real
    capacitance = scalars["capacitance"]["A"]
    middle = len(receiver.volts) // 2
    for edge in ("rise", "fall"):
        halves = (getattr(receiver, f"capacitance1_{edge}") + getattr(receiver, f"capacitance2_{edge}")) / 2
        print(f"{edge}: (C1 + C2)/2 from {halves.min() * 1e15:.3f} to {halves.max() * 1e15:.3f} fF, "
              f"whole swing {capacitance[edge] * 1e15:.3f} fF")
        assert halves == pytest.approx(np.full(len(halves), capacitance[edge]), rel=TOLERANCE, abs=0)

        # the record at the threshold level holds the first part's charge
        record = getattr(receiver, f"charge_{edge}")[:, middle]
        assert receiver.volts[middle] == pytest.approx(CORNER.vdd / 2)
        assert record == pytest.approx(getattr(receiver, f"capacitance1_{edge}") * CORNER.vdd / 2, rel=1e-4, abs=0)


def broken_receiver_deck(cell, corner, grid, header, pin=None):
    """The pin capacitance deck with a receiver measure at a time after the end of the run."""
    text = REAL_PIN_CAP_DECK(cell, corner, grid, header, pin)
    assert "rise_end find v(y) at=$&middle" in text
    return text.replace("rise_end find v(y) at=$&middle", "rise_end find v(y) at=1", 1)


@pytest.mark.spice
def test_failed_receiver_measure_leaves_cell_out(tmp_path, monkeypatch):
    print("a receiver measure that fails")
    monkeypatch.setattr(characterise, "pin_cap_deck", broken_receiver_deck)
    failures, path, left_out = characterise_tiny(tmp_path, monkeypatch)
    print(failures)
    assert "pin_cap_A: ngspice failed" in failures["tt_025C_1v80"]["onloaddelay__inv_lvt_4"]
    assert "rise_end" in failures["tt_025C_1v80"]["onloaddelay__inv_lvt_4"]
    assert left_out and not path.exists()
