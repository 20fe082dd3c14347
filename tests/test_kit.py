"""Kit access tests"""

import re
from functools import partial
from itertools import islice

import pytest

from onloaddelay import cells, characterise, jobs, kit, spec, spice
from onloaddelay.kit import KitError

INVERTER = """* inverter delay through {name}
{models}
.temp 25
vsupply vpwr 0 1.8
vinput a 0 pwl(0 0 100p 0 150p 1.8)
xn y a 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1 mult=1
xp y a vpwr vpwr sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1 mult=1
cload y 0 10f
.tran 0.1p 600p
.measure tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.end
"""

CLKINV = "sky130_fd_sc_hd__clkinv_4"
BUFFER = "sky130_fd_sc_hd__buf_8"
FINGER = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
# The NLDM deck cannot index a one-value axis, so the smallest grid it runs is 2 x 2; every value
# lies between the anchors' grid indices.
TWO_SLEWS = (100e-12, 250e-12)
TWO_LOADS = (50e-15, 120e-15)


def printed_delay(log):
    found = re.search(r"^delay\s*=\s*([-+]?\d\.\d+e[-+]\d+)\s", log, re.M)
    assert found, "ngspice printed no delay"
    return found[1]


@pytest.fixture(scope="module")
def kit_head():
    path = kit.kit_folder() / "libs.ref" / kit.LIBRARY / "lib" / f"{kit.LIBRARY}__{kit.CORNER}.lib"
    with open(path) as stream:
        return "".join(islice(stream, 400))


@pytest.fixture
def fake_root(tmp_path, monkeypatch):
    root = tmp_path / "pdk"
    (root / kit.KIT / "libs.ref" / kit.LIBRARY / "lib").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    return root


def install_header(root, text):
    path = root / kit.KIT / "libs.ref" / kit.LIBRARY / "lib" / f"{kit.LIBRARY}__{kit.CORNER}.lib"
    path.write_text(text)
    print(f"header copy at {path}")


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].upper() == "X"]


def multiplier(line):
    found = dict(word.split("=") for word in line.split()[6:])
    assert found["m"] == found["mult"], f"m and mult differ in: {line}"
    return int(found["m"])


def subcircuit_of(*lines):
    return "\n".join([".subckt pair A VGND VNB VPB VPWR Y", *lines, ".ends"]) + "\n"


# Model expansion

@pytest.mark.spice
def test_expansion_matches_lib(tmp_path):
    delays = {}
    for name, models in (("lib", f".lib {kit.combined_library()} tt"), ("expansion", "\n".join(kit.model_lines("tt")))):
        print(f"running the {name} deck")
        log = spice.run(INVERTER.format(name=name, models=models), tmp_path / name, name)
        delays[name] = printed_delay(log)
        print(f"delay through {name}: {delays[name]}")
    assert delays["lib"] == delays["expansion"]


# Liberty header

def test_typical_header():
    header = kit.read_header()
    print(f"read {header.path}")

    # check thresholds
    for edge in ("rise", "fall"):
        assert getattr(header, f"input_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"output_threshold_pct_{edge}") == 50.0
        assert getattr(header, f"slew_lower_threshold_pct_{edge}") == 20.0
        assert getattr(header, f"slew_upper_threshold_pct_{edge}") == 80.0
        assert header.thresholds(edge) == (0.5, 0.5, 0.2, 0.8)
    assert header.slew_derate_from_library == 1.0

    # check units
    assert header.time_unit == "1ns"
    assert header.voltage_unit == "1V"
    assert header.current_unit == "1mA"
    assert header.leakage_power_unit == "1nW"
    assert header.pulling_resistance_unit == "1kohm"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.seconds_per_time_unit == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert header.farads_per_capacitance_unit == pytest.approx(1e-12, rel=1e-12, abs=0)


def test_header_copy_reads(fake_root, kit_head):
    install_header(fake_root, kit_head)
    assert kit.read_header().slew_derate_from_library == 1.0


def test_missing_header_raises(fake_root):
    with pytest.raises(KitError, match="missing"):
        kit.read_header()


def test_garbled_header_raises(fake_root, kit_head):
    garbled = kit_head.replace('tree_type : "balanced_tree";\n    }\n', 'tree_type : "balanced_tree";\n', 1)
    assert garbled != kit_head, "the header copy has no operating_conditions brace to break"
    install_header(fake_root, garbled)
    with pytest.raises(KitError, match="cannot parse"):
        kit.read_header()


def test_header_without_derate_raises(fake_root, kit_head):
    stripped, count = re.subn(r"^\s*slew_derate_from_library\s*:.*\n", "", kit_head, flags=re.M)
    assert count == 1, "the header copy has no slew_derate_from_library line to remove"
    install_header(fake_root, stripped)
    with pytest.raises(KitError, match="slew_derate_from_library"):
        kit.read_header()


def test_unknown_kit_raises():
    with pytest.raises(KitError, match="nokit"):
        kit.read_header(kit="nokit")


# Cell netlists and sizes

def test_subcircuit():
    lines = kit.subcircuit(CLKINV).splitlines()
    print(f"{CLKINV}: {len(lines)} lines")
    assert lines[0].split() == [".subckt", CLKINV, "A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert len([line for line in lines if line[:1].upper() == "X"]) == 10
    assert lines[-1].split()[0] == ".ends"


def test_unknown_subcircuit_raises():
    with pytest.raises(KitError, match="no subcircuit"):
        kit.subcircuit("sky130_fd_sc_hd__nocell")


def test_cell_area():
    area = kit.cell_area(CLKINV)
    print(f"{CLKINV}: {area} square microns")
    assert area == pytest.approx(3.22 * 2.72, abs=1e-9)
    assert kit.CELL_HEIGHT_UM == 2.72


# Merged fingers

@pytest.mark.parametrize("name, expected", [
    (BUFFER, {"X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8": 8, "X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt": 8,
              "a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8": 3, "a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt": 3}),
    (CLKINV, {"Y A VGND VNB sky130_fd_pr__nfet_01v8": 4, "Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt": 6}),
])
def test_kit_fingers_merge(name, expected):
    text = kit.subcircuit(name)
    merged = kit.merge_fingers(text)
    print(merged)

    # check terminals and finger counts
    found = {" ".join(line.split()[1:6]): multiplier(line) for line in device_lines(merged)}
    assert found == expected
    assert sum(found.values()) == len(device_lines(text))

    # check the lines around the devices
    assert merged.splitlines()[0] == text.splitlines()[0]
    assert merged.splitlines()[-1] == ".ends"


@pytest.mark.parametrize("other", [
    "X1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 Y A VPWR VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.65 l=0.15",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.18",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nrd=0.5",
], ids=["drain", "gate", "source", "body", "model", "w", "l", "extra"])
def test_different_fingers_stay_apart(other):
    text = subcircuit_of(FINGER, other)
    print(f"{FINGER}\n{other}")
    assert kit.merge_fingers(text) == text


@pytest.mark.parametrize("first, second", [
    ("w=0.65 l=0.15", "w=650000u l=150000u"),
    ("w=1 l=0.15", "w=1e+06u l=15e-2"),
    ("w=0.65 l=0.15", "W=6.5e-1 L=0.150"),
])
def test_number_formats_merge(first, second):
    text = subcircuit_of(f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {first}", f"X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 {second}")
    print(f"{first} against {second}")
    assert device_lines(kit.merge_fingers(text)) == [f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {first} m=2 mult=2"]


def test_swapped_finger_swaps_sided_parameters():
    sided = "w=0.65 l=0.15 ad=0.1 as=0.2 pd=1 ps=2 nrd=0.3 nrs=0.4"
    mirrored = "w=0.65 l=0.15 ad=0.2 as=0.1 pd=2 ps=1 nrd=0.4 nrs=0.3"
    first = f"X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 {sided}"

    # merge a swapped finger with its parameters mirrored
    print("swapped finger, mirrored parameters")
    merged = kit.merge_fingers(subcircuit_of(first, f"X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 {mirrored}"))
    assert device_lines(merged) == [f"{first} m=2 mult=2"]

    # keep a swapped finger with the same parameters apart
    print("swapped finger, same parameters")
    text = subcircuit_of(first, f"X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 {sided}")
    assert kit.merge_fingers(text) == text


def test_merged_source_sits_on_rail():
    print("first finger with its drain on VGND")
    text = subcircuit_of("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", FINGER.replace("X0", "X1"))
    assert device_lines(kit.merge_fingers(text)) == [f"{FINGER} m=2 mult=2"]

    print("every finger with its drain on VGND")
    text = subcircuit_of(*(f"X{at} VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" for at in range(2)))
    assert device_lines(kit.merge_fingers(text)) == ["X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2 mult=2"]


def test_multipliers_multiply():
    print("three fingers of m=2 mult=2")
    text = subcircuit_of(*(f"X{at} Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 m=2 l=0.15 mult=2" for at in range(3)))
    assert device_lines(kit.merge_fingers(text)) == ["X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=6 mult=6"]

    print("m=2 against m=1")
    text = subcircuit_of(f"{FINGER} m=2 mult=2", f"{FINGER} m=1 mult=1".replace("X0", "X1"))
    assert kit.merge_fingers(text) == text

    print("m as an expression")
    text = subcircuit_of(f"{FINGER} m={{fingers}}", f"{FINGER} m={{fingers}}".replace("X0", "X1"))
    assert kit.merge_fingers(text) == text


def test_other_lines_stay():
    lines = ["* pull-down", FINGER, ".param fingers=2", FINGER.replace("X0", "X1"), "", "R0 Y out 10"]
    merged = kit.merge_fingers(subcircuit_of(*lines))
    print(merged)
    assert merged == subcircuit_of("* pull-down", f"{FINGER} m=2 mult=2", ".param fingers=2", "", "R0 Y out 10")


@pytest.mark.parametrize("line", [
    "X1 Y A VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
    "X1 Y A VGND VNB",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 extra",
    "X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 w=0.42",
], ids=["no body", "no model", "loose word", "twice"])
def test_garbled_finger_raises(line):
    print(line)
    with pytest.raises(KitError, match=re.escape(line)):
        kit.merge_fingers(subcircuit_of(FINGER, line))


def test_continued_finger_raises():
    with pytest.raises(KitError, match="continued"):
        kit.merge_fingers(subcircuit_of("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "+ l=0.15"))


@pytest.mark.spice
@pytest.mark.parametrize("name", [BUFFER, CLKINV])
def test_merged_fingers_time_like_kit(name, tmp_path, monkeypatch):
    cell, corner, header = cells.cell(name), spec.corner(spec.NOMINAL_CORNER), kit.read_header()
    grid = characterise.Grid(TWO_SLEWS, TWO_LOADS)
    plain = kit.subcircuit(name)

    # build the merged deck, then the deck of the kit's own fingers
    decks = {"merged": characterise.nldm_deck(cell, corner, grid, header)}
    assert kit.merge_fingers(plain) in decks["merged"]
    monkeypatch.setattr(characterise, "netlist", lambda cell: plain)
    decks["kit"] = characterise.nldm_deck(cell, corner, grid, header)
    assert plain in decks["kit"]

    # run both on one core
    parser = partial(characterise.parse_nldm, shape=(len(TWO_SLEWS), len(TWO_LOADS)))
    found = [jobs.Job(study="kit", cell=name, corner=corner.name, name=f"nldm_{form}", deck=deck, parser=parser)
             for form, deck in decks.items()]
    outcomes = jobs.run_all(found, workers=1, runs=tmp_path)
    assert not [outcome.error for outcome in outcomes if outcome.error]

    # compare the printed delays and transitions
    edges = ("fall", "rise") if characterise.inverting(cell, cell.inputs[0]) else ("rise", "fall")
    labels = [f"cell_{edges[0]}", f"{edges[0]}_transition", f"cell_{edges[1]}", f"{edges[1]}_transition"]
    printed = {}
    for form, outcome in zip(decks, outcomes):
        print(f"{name} {form}: {outcome.seconds:.2f} s for {len(outcome.values)} points")
        log = (outcome.job.folder(tmp_path) / f"{outcome.job.name}.log").read_text()
        points = [line.split() for line in log.splitlines() if line.startswith("point ")]
        printed[form] = {(int(words[1]), int(words[2])): words[3:7] for words in points}
        for (i, j), values in printed[form].items():
            print(f"  {TWO_SLEWS[i] * 1e12:g} ps {TWO_LOADS[j] * 1e15:g} fF: " + ", ".join(f"{label} {value}" for label, value in zip(labels, values)))
    assert len(printed["kit"]) == len(TWO_SLEWS) * len(TWO_LOADS)
    assert printed["merged"] == printed["kit"]
