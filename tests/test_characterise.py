"""Characterisation decks and their logs"""

from functools import partial

import pytest

from onloaddelay import cells, characterise, jobs, kit, liberty, spec, spice

from onloaddelay.cells import SAMPLE


def exactly(value):
    """Equal to nine digits; pytest.approx alone would also pass anything within 1e-12, which is most of a femtojoule table."""
    return pytest.approx(value, rel=1e-9, abs=0)


def log_of(points, finished=True):
    lines = ["ngspice banner"]
    for (i, j), values in points.items():
        lines.append("point " + " ".join([str(i), str(j)] + [f"{value:.6e}" for value in values]))
    if finished:
        lines.append("finished")
    return "\n".join(lines) + "\n"


def good_points():
    values = [1e-11, 2e-11, 3e-11, 4e-11, 1e-14, -2e-13, 1e-9, 2e-9, 1]
    return {(i, j): values for i in range(2) for j in range(3)}


# template filling

def test_fill_keeps_ngspice_substitutions():
    print("filling a template with $&name")
    assert characterise.fill("a=$value b=$&vector", {"value": 3}) == "a=3 b=$&vector"


def test_fill_needs_every_value():
    with pytest.raises(characterise.CharacteriseError, match="missing_one"):
        characterise.fill("a=$value b=$missing_one", {"value": 3})


# log parsing

def test_parse_reads_every_point():
    print("reading a complete log")
    found = characterise.parse_nldm(log_of(good_points()), (2, 3))
    assert sorted(found) == ["0 0", "0 1", "0 2", "1 0", "1 1", "1 2"]
    assert found["1 2"][0] == exactly(1e-11)


def test_parse_fails_when_cut_short():
    with pytest.raises(characterise.CharacteriseError, match="cut short"):
        characterise.parse_nldm(log_of(good_points(), finished=False), (2, 3))


def test_parse_fails_on_garbled_value():
    text = log_of(good_points()).replace("2.000000e-11", "2.0000#0e-11", 1)
    with pytest.raises(characterise.CharacteriseError, match="unreadable"):
        characterise.parse_nldm(text, (2, 3))


def test_parse_fails_on_missing_point():
    points = good_points()
    del points[1, 1]
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.parse_nldm(log_of(points), (2, 3))


def test_parse_fails_on_failed_measure():
    text = log_of(good_points()) + "meas tran first_delay failed!\n"
    with pytest.raises(characterise.CharacteriseError, match="measure failed"):
        characterise.parse_nldm(text, (2, 3))


def test_parse_fails_on_unsettled_edge():
    text = log_of(good_points()) + "unsettled 1 2\n"
    with pytest.raises(characterise.CharacteriseError, match="settle"):
        characterise.parse_nldm(text, (2, 3))


def test_parse_fails_on_short_line():
    text = log_of(good_points()).replace("finished", "point 0 0 1\nfinished")
    with pytest.raises(characterise.CharacteriseError, match="expected 11"):
        characterise.parse_nldm(text, (2, 3))


def test_parse_leakage_needs_both_states():
    with pytest.raises(characterise.CharacteriseError, match="states"):
        characterise.parse_leakage("leakage 0 1e-12 1.8\nfinished\n")


# assembly by hand

def hand_values(kind):
    """One grid point of the NLDM deck, the pin capacitance run with its receiver run at one slew, and both leakage
    states, as the parsers return them."""
    if kind == "inv":
        # output falls on the first half, rises on the second, and the supply charges the load on the second
        point = [20e-12, 30e-12, 25e-12, 35e-12, 5e-15, -200e-15, 1e-9, 2e-9, 1]
        ends, outputs = (0.0, 1.8), (1.8, 0.0)
    else:
        # output rises on the first half, and the supply charges the load there
        point = [20e-12, 30e-12, 25e-12, 35e-12, -200e-15, 5e-15, 1e-9, 2e-9, 1]
        ends, outputs = (1.8, 0.0), (0.0, 1.8)

    # 5 and 4.5 fF over the rising input's two halves, 4 and 5 fF over the falling one's, 0.25 fC a level
    levels = len(characterise.charge_volts(1.8))
    receiver = {"receiver_load": 18e-15, "receiver": [[-4.5e-15, -4.05e-15, 3.6e-15, 4.5e-15, *ends]],
                "record_rise": [[-0.25e-15 * k for k in range(levels)]],
                "record_fall": [[0.25e-15 * (levels - 1 - k) for k in range(levels)]]}
    return {
        "nldm_A": {"0 0": point},
        "pin_cap_A": {"rise_charge": -9e-15, "fall_charge": 7.2e-15, "first_end": ends[0], "second_end": ends[1]} | receiver,
        "leakage": {"0": {"power": 2e-9, "output": outputs[0]}, "1": {"power": 1e-9, "output": outputs[1]}},
    }


HAND_CELLS = {"inv": "onloaddelay__inv_lvt_4", "buf": "onloaddelay__buf_hvt_16"}
HAND_GRID = characterise.Grid((1e-11,), (1e-13,))


@pytest.mark.parametrize("kind", ["inv", "buf"])
def test_assemble_energy_and_capacitance_by_hand(kind):
    print(f"internal energy, edge order and pin capacitance of the {kind} against a hand calculation")
    cell, corner = cells.cell(HAND_CELLS[kind]), spec.corner("tt_025C_1v80")
    arcs, scalars = characterise.assemble(cell, corner, HAND_GRID, hand_values(kind))
    row = arcs["A"][0]
    if kind == "inv":
        assert row["cell_fall"] == 20e-12 and row["fall_transition"] == 30e-12
        assert row["cell_rise"] == 25e-12 and row["rise_transition"] == 35e-12
        # falling output after the input rises: -vdd q less 1 nW (state A) over 1 ns
        assert row["fall_energy"] == exactly(-1.8 * 5e-15 - 1e-9 * 1e-9)
        # rising output: 1.8 V x 200 fC = 360 fJ, less 2 nW (state !A) over 1 ns, less 0.1 pF x 1.8 V squared
        assert row["rise_energy"] == exactly(360e-15 - 2e-18 - 324e-15)
    else:
        assert row["cell_rise"] == 20e-12 and row["rise_transition"] == 30e-12
        assert row["cell_fall"] == 25e-12 and row["fall_transition"] == 35e-12
        # rising output after the input rises: 360 fJ less 1 nW (state A) over 1 ns, less the load's 324 fJ
        assert row["rise_energy"] == exactly(360e-15 - 1e-18 - 324e-15)
        # falling output: -vdd q less 2 nW (state !A) over 1 ns
        assert row["fall_energy"] == exactly(-1.8 * 5e-15 - 2e-18)
    assert scalars["capacitance"]["A"] == {"rise": exactly(5e-15), "fall": exactly(4e-15)}
    assert scalars["leakage"] == {"!A": 2e-9, "A": 1e-9}


def test_assemble_rejects_wrong_static_output():
    cell, corner = cells.cell("onloaddelay__inv_lvt_4"), spec.corner("tt_025C_1v80")
    values = {"nldm_A": {}, "pin_cap_A": {}, "leakage": {"0": {"power": 1e-9, "output": 0.9}, "1": {"power": 1e-9, "output": 0.0}}}
    with pytest.raises(characterise.CharacteriseError, match="output"):
        characterise.assemble(cell, corner, characterise.Grid((1e-11,), (1e-13,)), values)


@pytest.mark.parametrize("fraction, settles", [(0.0098, True), (0.0102, False)])
@pytest.mark.parametrize("check", ["leakage output", "pin capacitance end"])
def test_settle_limits(check, fraction, settles):
    print(f"{check} {fraction:.2%} of the supply off its rail")
    cell, corner = cells.cell("onloaddelay__inv_lvt_4"), spec.corner("tt_025C_1v80")
    values = hand_values("inv")
    if check == "leakage output":
        values["leakage"]["0"]["output"] = 1.8 * (1 - fraction)
    else:
        values["pin_cap_A"]["first_end"] = 1.8 * fraction
    if settles:
        characterise.assemble(cell, corner, HAND_GRID, values)
    else:
        with pytest.raises(characterise.CharacteriseError, match="output|settle"):
            characterise.assemble(cell, corner, HAND_GRID, values)


@pytest.mark.parametrize("rise, fall", [(9e-15, 7.2e-15), (-9e-15, -7.2e-15), (7.2e-15, -9e-15)])
def test_pin_charge_of_the_wrong_sign_fails(rise, fall):
    print(f"pin charges {rise:.3g} C on the rising input and {fall:.3g} C on the falling one")
    values = hand_values("inv")
    values["pin_cap_A"] |= {"rise_charge": rise, "fall_charge": fall}
    with pytest.raises(characterise.CharacteriseError, match="wrong sign"):
        characterise.assemble(cells.cell("onloaddelay__inv_lvt_4"), spec.corner("tt_025C_1v80"), HAND_GRID, values)


# grids

GOOD_GRID = 'slews_ns = [0.005, 0.05, 1.5]\nloads_pf = [0.0005, 0.01, 0.7]\n'


@pytest.mark.parametrize("change, message", [
    (("0.05, 1.5", "1.5, 0.05"), "slews_ns entry 3 .* does not rise"),
    (("0.01, 0.7", "0.01, 0.01"), "loads_pf entry 3 .* does not rise"),
    (("0.05, 1.5", "0.05, x"), ""),
    (("0.05, 1.5", '0.05, "1.5"'), "slews_ns entry 3 is '1.5', not a finite positive number"),
    (("0.05, 1.5", "0.05, inf"), "slews_ns entry 3 is inf, not a finite positive number"),
    (("0.05, 1.5", "0.05, nan"), "slews_ns entry 3 is nan"),
    (("0.0005, 0.01", "0, 0.01"), "loads_pf entry 1 is 0, not a finite positive number"),
    (("0.0005, 0.01", "-0.0005, 0.01"), "loads_pf entry 1 is -0.0005"),
    (("loads_pf = [0.0005, 0.01, 0.7]\n", ""), "no loads_pf"),
    (("slews_ns = [0.005, 0.05, 1.5]", "slews_ns = [0.005]"), "slews_ns is not a list of two numbers"),
    (("loads_pf", "load_pf"), "unknown key load_pf"),
])
def test_garbled_grid_fails_by_name(tmp_path, change, message):
    text = '["onloaddelay__inv_lvt_4"]\n' + GOOD_GRID.replace(*change)
    print(f"grid file with {change[1]!r} in place of {change[0]!r}")
    path = tmp_path / "grids.toml"
    path.write_text(text)
    with pytest.raises(characterise.CharacteriseError) as raised:
        characterise.grids(path)
    assert str(path) in str(raised.value)
    assert "onloaddelay__inv_lvt_4" in str(raised.value) or message == ""
    assert raised.match(message)


def test_good_grid_reads(tmp_path):
    path = tmp_path / "grids.toml"
    path.write_text('["onloaddelay__inv_lvt_4"]\n' + GOOD_GRID)
    grid = characterise.grids(path)["onloaddelay__inv_lvt_4"]
    assert grid.slews == exactly((5e-12, 5e-11, 1.5e-9)) and grid.loads == exactly((5e-16, 1e-14, 7e-13))


def test_grids_cover_the_sample():
    grids = characterise.grids()
    for name in SAMPLE:
        grid = grids[name]
        assert len(grid.slews) >= 9 and len(grid.loads) >= 9
        assert grid.slews[0] == exactly(5e-12) and grid.slews[-1] == exactly(1.5e-9)
        assert grid.loads[0] == exactly(0.5e-15)


# failures in ngspice

REAL_NLDM_DECK = characterise.nldm_deck
TINY_GRID = characterise.Grid((1e-11, 1e-10), (1e-15, 1e-14))


def characterise_tiny(tmp_path, monkeypatch):
    """Characterise inv_lvt_4 on a 2 x 2 grid at tt, and write its library. Returns (failures, path, left out)."""
    monkeypatch.setattr(characterise, "grids", lambda: {"onloaddelay__inv_lvt_4": TINY_GRID})
    failures = characterise.characterise(["onloaddelay__inv_lvt_4"], ["tt_025C_1v80"], workers=1,
                                         tables=tmp_path / "tables", runs=tmp_path / "runs")
    written = liberty.write_library("tt_025C_1v80", ["onloaddelay__inv_lvt_4"], tmp_path / "tables", tmp_path / "lib")
    return failures, written.path, written.left_out


def broken_deck(cell, corner, grid, header, pin=None):
    """The NLDM deck with a delay measure whose target level the output never reaches."""
    text = REAL_NLDM_DECK(cell, corner, grid, header, pin)
    return text.replace("targ v(y) val=0.9 fall=1", "targ v(y) val=-0.5 fall=1", 1)


@pytest.mark.spice
def test_failed_measure_leaves_cell_out(tmp_path, monkeypatch):
    print("a deck whose delay measure fails")
    monkeypatch.setattr(characterise, "nldm_deck", broken_deck)
    failures, path, left_out = characterise_tiny(tmp_path, monkeypatch)
    assert "onloaddelay__inv_lvt_4" in failures["tt_025C_1v80"]
    assert left_out and not path.exists()


@pytest.mark.parametrize("damage", ["garbled", "cut short"])
def test_bad_output_leaves_no_liberty(tmp_path, monkeypatch, damage):
    print(f"ngspice output {damage}")
    real = spice.run

    def damaged(deck_text, folder, name="deck"):
        text = real(deck_text, folder, name)
        if name.startswith("nldm"):
            text = text.replace("point 0 1 ", "point 0 1 x", 1) if damage == "garbled" else text[: len(text) // 2]
        return text

    monkeypatch.setattr(spice, "run", damaged)
    failures, path, _ = characterise_tiny(tmp_path, monkeypatch)
    assert "onloaddelay__inv_lvt_4" in failures["tt_025C_1v80"]
    assert not path.exists()


def swapped_pin_cap_deck(cell, corner, grid, header, pin=None):
    """The pin capacitance deck with its two integration windows swapped."""
    text = REAL_PIN_CAP_DECK(cell, corner, grid, header, pin)
    swapped = text.replace("rise_charge integ", "first_window integ").replace("fall_charge integ", "rise_charge integ")
    return swapped.replace("first_window integ", "fall_charge integ")


REAL_PIN_CAP_DECK = characterise.pin_cap_deck


@pytest.mark.spice
def test_swapped_pin_charge_windows_fail(tmp_path, monkeypatch):
    print("a pin capacitance deck that integrates the falling input as the rising one")
    monkeypatch.setattr(characterise, "pin_cap_deck", swapped_pin_cap_deck)
    failures, path, left_out = characterise_tiny(tmp_path, monkeypatch)
    assert "wrong sign" in failures["tt_025C_1v80"]["onloaddelay__inv_lvt_4"]
    assert left_out and not path.exists()


# window of the next point

# An inverter of two behavioural current sources, whose edges are plain RC edges into the load, so one
# edge can be made ten times slower than the other and each rail can be moved off by a set voltage.
STAND_IN = """.subckt onloaddelay__inv_lvt_4 A VGND VNB VPB VPWR Y
bup VPWR Y i = (1 - v(A) / {vdd}) * (v(VPWR) - {high_gap} - v(Y)) / {pull_up}
bdown Y VGND i = v(A) / {vdd} * (v(Y) - {low_gap}) / {pull_down}
.ends
"""


def stand_in_run(tmp_path, name, grid, pull_up, pull_down, high_gap=0.0, low_gap=0.0):
    corner = spec.corner("tt_025C_1v80")
    text = STAND_IN.format(vdd=corner.vdd, pull_up=pull_up, pull_down=pull_down, high_gap=high_gap, low_gap=low_gap)
    deck = characterise.nldm_deck(cells.cell("onloaddelay__inv_lvt_4"), corner, grid, kit.read_header(), text=text)
    return spice.run(deck, tmp_path / name, name)


@pytest.mark.spice
@pytest.mark.parametrize("pull_up, pull_down", [(1e3, 10e3), (10e3, 1e3)])
def test_window_follows_the_slower_edge(tmp_path, pull_up, pull_down):
    slower = "fall (first)" if pull_down > pull_up else "rise (second)"
    print(f"stand-in inverter whose {slower} edge is ten times slower")
    grid = characterise.Grid((20e-12, 40e-12), (10e-15, 20e-15))
    points = characterise.parse_nldm(stand_in_run(tmp_path, "window", grid, pull_up, pull_down), (2, 2))
    first_slew, second_slew = points["0 0"][1], points["0 0"][3]
    assert max(first_slew, second_slew) > 5 * min(first_slew, second_slew)

    # the next point's window is six of the slower transitions, scaled by the load step
    ramp = 20e-12 * characterise.ramp_per_slew(kit.read_header())
    estimate = max(first_slew, second_slew) * grid.loads[1] / grid.loads[0]
    window = 1.5 * ramp + characterise.WINDOW_TRANSITIONS * estimate + characterise.WINDOW_FLOOR
    middle, tries = points["0 1"][6], points["0 1"][8]
    print(f"slews {first_slew * 1e12:.2f} and {second_slew * 1e12:.2f} ps, middle {middle * 1e12:.2f} ps after {tries:g} tries")
    assert tries == 1
    assert middle == pytest.approx(characterise.START + ramp + window, rel=1e-4)


@pytest.mark.spice
@pytest.mark.parametrize("fraction, settles", [(0.0098, True), (0.0102, False)])
@pytest.mark.parametrize("rail", ["low", "high"])
def test_deck_settle_limit(tmp_path, rail, fraction, settles):
    print(f"stand-in inverter whose {rail} level stops {fraction:.2%} of the supply short of the rail")
    gap = {f"{rail}_gap": fraction * 1.8}
    text = stand_in_run(tmp_path, "settle", characterise.Grid((20e-12, 40e-12), (10e-15, 20e-15)), 2e3, 2e3, **gap)
    if settles:
        characterise.parse_nldm(text, (2, 2))
    else:
        with pytest.raises(characterise.CharacteriseError, match="settle"):
            characterise.parse_nldm(text, (2, 2))


# time step

@pytest.mark.spice
@pytest.mark.parametrize("corner_name", ["ss_125C_1v60", "ff_n40C_1v80"])
def test_halving_the_step_moves_little(tmp_path, monkeypatch, corner_name):
    print(f"halving the maximum step at the slowest and fastest points of {corner_name}")
    corner, header, grids = spec.corner(corner_name), kit.read_header(), characterise.grids()
    standard = characterise.POINTS_PER_EDGE
    runs = []
    for points in (standard, 2 * standard):
        monkeypatch.setattr(characterise, "POINTS_PER_EDGE", points)
        for name in SAMPLE:
            grid = grids[name]
            # keep every load, so each point takes its window from its real neighbour
            two_rows = characterise.Grid((grid.slews[0], grid.slews[-1]), grid.loads)
            deck = characterise.nldm_deck(cells.cell(name), corner, two_rows, header)
            runs.append(jobs.Job("step", name, corner_name, f"points{points}", deck,
                                 partial(characterise.parse_nldm, shape=(2, len(grid.loads)))))
    outcomes = {(outcome.job.cell, outcome.job.name): outcome for outcome in jobs.run_all(runs, runs=tmp_path)}
    assert not [outcome.error for outcome in outcomes.values() if outcome.error]

    # compare the fastest (first slew, first load) and slowest (last slew, last load) points
    worst = 0.0
    for name in SAMPLE:
        coarse, fine = outcomes[name, f"points{standard}"].values, outcomes[name, f"points{2 * standard}"].values
        for key in ("0 0", f"1 {len(grids[name].loads) - 1}"):
            for at in range(4):
                share = abs(coarse[key][at] - fine[key][at]) / spec.arc_bound(fine[key][at])
                worst = max(worst, share)
                assert share < spec.TIME_STEP_SHARE, f"{name} point {key} quantity {at}: {share:.3f} of the bound"
    print(f"worst move {worst:.4f} of the bound")
