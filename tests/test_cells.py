"""Own cell tests"""

import re
from pathlib import Path

import pytest

from onloaddelay import cells, spice
from onloaddelay.kit import model_lines
from onloaddelay.spec import ON_CURRENT_TOLERANCE

CASES = Path(__file__).parent / "cases" / "cells"
MIDDLE_CELL = "onloaddelay__inv_hvt_4"
MIDDLE_RISE = 0.0515
MIDDLE_FALL = 0.0365


def _line_fingers(line):
    keys = dict(word.split("=", 1) for word in line.split() if "=" in word)
    return keys.get("m"), keys.get("mult")


# ngspice checks

@pytest.mark.spice
def test_fingers_multiply_on_current(tmp_path):
    nfet, pfet = cells.FLAVOURS["hvt"]
    devices = {"hvt_n": nfet, "hvt_p": pfet, "lvt_p": cells.FLAVOURS["lvt"][1]}
    probes = {}
    for label, device in devices.items():
        probes[f"{label}_1"] = (device.polarity, cells.probe_line(f"{label}_1", device, 1))
        probes[f"{label}_16"] = (device.polarity, cells.probe_line(f"{label}_16", device, 16))
        only_mult = cells.probe_line(f"{label}_mult", device, 16)
        assert " m=16 mult=16" in only_mult
        probes[f"{label}_mult"] = (device.polarity, only_mult.replace(" m=16 mult=16", " mult=16"))
    currents = cells.on_currents(probes, tmp_path)

    for label in devices:
        ratio = currents[f"{label}_16"] / currents[f"{label}_1"]
        mult_ratio = currents[f"{label}_mult"] / currents[f"{label}_1"]
        print(f"{label}: x1 {currents[f'{label}_1']:.4e} A, x16/x1 {ratio:.4f}, mult=16 alone/x1 {mult_ratio:.4f}")
        assert ratio == pytest.approx(16, rel=ON_CURRENT_TOLERANCE)
        assert mult_ratio < 2


@pytest.mark.spice
def test_lvt_pfet_matches_svt_pull_up(tmp_path):
    svt, lvt = cells.FLAVOURS["svt"][1], cells.FLAVOURS["lvt"][1]
    assert lvt.width == cells.LVT_PFET_WIDTH and lvt.length == cells.LVT_PFET_LENGTH
    currents = cells.on_currents({"svt": ("p", cells.probe_line("svt", svt, 1)),
                                  "lvt": ("p", cells.probe_line("lvt", lvt, 1))}, tmp_path)
    print(f"svt pfet {currents['svt']:.4e} A, lvt pfet w={lvt.width:g} {currents['lvt']:.4e} A")
    assert currents["lvt"] == pytest.approx(currents["svt"], rel=ON_CURRENT_TOLERANCE)


@pytest.mark.spice
def test_netlists_switch_in_ngspice(tmp_path):
    lines = ["* logic levels", *model_lines("tt"), ".temp 25", "vpwr vpwr 0 1.8", "vhigh high 0 1.8", "vlow low 0 0"]
    expected = {}
    for index, found in enumerate(cells.own_cells()):
        lines.append(f".include {cells.CELL_FOLDER / (found.name + '.spice')}")
        states = ("00", "01", "10", "11") if len(found.inputs) == 2 else ("0", "1")
        for state in states:
            node = f"out{index}_{state}"
            pins = ["high" if bit == "1" else "low" for bit in state]
            lines.append(f"x{index}_{state} {' '.join(pins)} 0 0 vpwr vpwr {node} {found.name}")
            high = {"inv": state == "0", "buf": state == "1", "nand2": state != "11"}[found.kind]
            expected[node] = (found.name, state, high)
    lines += [".control", "op"]
    lines += [f"echo level {node} = $&v({node})" for node in expected]
    lines += ["quit", ".endc", ".end"]

    levels = spice.values(spice.run("\n".join(lines) + "\n", tmp_path, "levels"), "level")
    print(f"{len(expected)} input states over {len(cells.own_cells())} cells")
    for node, (name, state, high) in expected.items():
        assert abs(levels[node] - (1.8 if high else 0)) < 0.01, (name, state, levels[node])


# generated files

def test_committed_cells_are_current():
    rendered = cells.rendered()
    print(f"comparing {len(rendered)} generated files with {cells.CELL_FOLDER}")
    for name, text in rendered.items():
        path = cells.CELL_FOLDER / name
        assert path.is_file(), f"{name} is not committed"
        assert path.read_text() == text, f"{name} differs from the generator"
        assert text.splitlines()[0].endswith(cells.GENERATED)
    assert not cells.stale(), "cells/ holds generated files the table no longer makes"


def test_cell_structure():
    own = cells.own_cells()
    assert len(own) == 27 and len({found.name for found in own}) == 27
    for found in own:
        text = (cells.CELL_FOLDER / f"{found.name}.spice").read_text()
        subckts = [line.split() for line in text.splitlines() if line.lower().startswith(".subckt")]
        assert len(subckts) == 1 and subckts[0][1] == found.name
        assert subckts[0][2:] == [*found.inputs, "VGND", "VNB", "VPB", "VPWR", found.output]

        # Check the finger keys on every device.
        devices = [line.split() for line in text.splitlines() if line.upper().startswith("X")]
        assert devices
        for words in devices:
            m, mult = _line_fingers(" ".join(words))
            assert m is not None and m == mult, words

        # Check the buf stages.
        if found.kind == "buf":
            stages = {(words[2], int(_line_fingers(" ".join(words))[0])) for words in devices}
            assert stages == {("A", found.size // 4), ("mid", found.size)}
        print(f"{found.name}: {len(devices)} devices, {found.area_um2:.3f} um2")

    assert cells.cell("sky130_fd_sc_hd__buf_8").kind == "buf"
    assert cells.cell("sky130_fd_sc_hd__clkinv_4").output == "Y"
    with pytest.raises(cells.CellError, match="unknown cell"):
        cells.cell("onloaddelay__inv_hvt_3")


def test_specify_takes_middle_entries():
    library = CASES / "middle.lib"
    assert cells.specify_delays(library, MIDDLE_CELL) == {"A": (MIDDLE_RISE, MIDDLE_FALL)}

    text = cells.verilog(cells.cell(MIDDLE_CELL), library)
    arcs = re.findall(r"\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);", text)
    print(f"specify arcs from {library.name}: {arcs}")
    assert arcs == [("A", "Y", repr(MIDDLE_RISE), repr(MIDDLE_FALL))]

    bare = cells.verilog(cells.cell(MIDDLE_CELL), None)
    assert "specify" not in bare and "not (Y, A);" in bare


def test_specify_without_its_input_fails(tmp_path):
    print("specify delays from a missing library, a missing cell and a library with no time unit")
    with pytest.raises(cells.CellError, match="missing"):
        cells.specify_delays(CASES / "absent.lib", MIDDLE_CELL)
    with pytest.raises(cells.CellError, match="absent.lib"):
        cells.verilog(cells.cell(MIDDLE_CELL), CASES / "absent.lib")
    with pytest.raises(cells.CellError, match="no cell onloaddelay__inv_hvt_8"):
        cells.specify_delays(CASES / "middle.lib", "onloaddelay__inv_hvt_8")

    text = (CASES / "middle.lib").read_text()
    stripped, count = re.subn(r"^\s*time_unit\s*:.*\n", "", text, flags=re.M)
    assert count == 1
    (tmp_path / "no_unit.lib").write_text(stripped)
    with pytest.raises(cells.CellError, match="no time_unit"):
        cells.specify_delays(tmp_path / "no_unit.lib", MIDDLE_CELL)


# lvt pfet width

def stand_in_currents(svt_current, lvt_width_at_match, exponent=0.8):
    """On-currents that rise with width as a power of it, matching the svt pfet at the given lvt width."""
    def currents(probes, folder, name="on_current", section="tt"):
        found = {}
        for label, (_, line) in probes.items():
            width = float(re.search(r" w=(\S+)", line)[1])
            if "pfet_01v8_lvt" in line:
                found[label] = svt_current * (width / lvt_width_at_match) ** exponent
            else:
                found[label] = svt_current
        return found
    return currents


# The last case is a cubic current matched far above the starting widths, where the secant alone
# stops on 2.0 or 2.01.
@pytest.mark.parametrize("match, exponent, expected", [(1.127, 0.8, 1.13), (0.874, 0.8, 0.87), (1.4151, 0.8, 1.42),
                                                       (1.1249, 1.0, 1.12), (2.5298, 3.0, 2.53)])
def test_lvt_width_calibration(tmp_path, monkeypatch, match, exponent, expected):
    print(f"stand-in on-currents as width to the power {exponent}, matching at {match} um")
    monkeypatch.setattr(cells, "on_currents", stand_in_currents(2.5e-4, match, exponent))
    assert cells.measure_lvt_pfet_width(tmp_path) == pytest.approx(expected, abs=1e-9)


def test_lvt_width_calibration_fails_on_a_flat_current(tmp_path, monkeypatch):
    print("an on-current that does not change with width")
    monkeypatch.setattr(cells, "on_currents", stand_in_currents(2.5e-4, 1.13, 0.0))
    with pytest.raises(spice.SpiceError, match="the same at"):
        cells.measure_lvt_pfet_width(tmp_path)


def test_lvt_width_calibration_stops_by_count(tmp_path, monkeypatch):
    print("the cubic current with two steps allowed")
    monkeypatch.setattr(cells, "on_currents", stand_in_currents(2.5e-4, 2.5298, 3.0))
    monkeypatch.setattr(cells, "CALIBRATION_STEPS", 2)
    with pytest.raises(spice.SpiceError, match="did not settle in 2 steps"):
        cells.measure_lvt_pfet_width(tmp_path)
