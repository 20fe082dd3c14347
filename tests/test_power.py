"""Pin capacitance, leakage and energy against second runs"""

import pytest

from onloaddelay import cells, characterise, kit, spec, spice

CORNER = "tt_025C_1v80"
GRID = characterise.Grid((20e-12, 200e-12), (2e-15, 50e-15))
TOLERANCE = 0.05


@pytest.fixture(scope="module", params=["onloaddelay__inv_lvt_4", "onloaddelay__buf_hvt_16"])
def tables(tmp_path_factory, request):
    name = request.param
    print(f"characterising {name} on a 2 x 2 grid")
    folder = tmp_path_factory.mktemp("power")
    original = characterise.grids
    characterise.grids = lambda: {name: GRID}
    try:
        failures = characterise.characterise([name], [CORNER], tables=folder / "tables", runs=folder / "runs")
    finally:
        characterise.grids = original
    assert not failures
    arcs, scalars = characterise.read_tables(folder / "tables" / CORNER, name)
    return cells.cell(name), folder, arcs["A"], scalars


def second_run(cell, folder, name, body):
    """A plain deck of its own: the cell between a supply and a driven input."""
    corner = spec.corner(CORNER)
    deck = "\n".join([f"* second run {name}", *kit.model_lines(corner.process), f".temp {corner.temp:g}",
                      ".option method=gear reltol=1e-5", (cells.CELL_FOLDER / f"{cell.name}.spice").read_text(),
                      f"vsupply vpwr 0 {corner.vdd:g}", f"xdut in 0 0 vpwr vpwr out {cell.name}", body, ".end"])
    return spice.values(spice.run(deck, folder / "second" / name, name), "figure")


def test_energy_of_each_edge(tables):
    print("internal energy of each edge at one grid point, from a long fixed-step run")
    cell, folder, rows, scalars = tables
    row = rows[1 * 2 + 1]
    vdd, slew, load = 1.8, row["slew"], row["load"]
    ramp, half = slew / 0.6, 4e-9
    body = f"""vin in 0 pulse(0 {vdd} 0.1n {ramp:.6g} {ramp:.6g} {half:.6g} 1)
cl out 0 {load:.6g}
.control
tran 0.2p {2 * half + 2 * ramp + 0.2e-9:.6g} 0 0.2p
meas tran rising_input integ i(vsupply) from=0 to={0.1e-9 + ramp + half:.6g}
meas tran falling_input integ i(vsupply) from={0.1e-9 + ramp + half:.6g} to={2 * half + 2 * ramp + 0.1e-9:.6g}
echo figure rising = $&rising_input
echo figure falling = $&falling_input
quit
.endc"""
    found = second_run(cell, folder, "energy", body)
    duration = 0.1e-9 + ramp + half
    leakage = scalars["leakage"]
    if cell.kind == "inv":
        # input rise: output falls, and the supply gives only crossover and internal charge
        fall = -vdd * found["rising"] - leakage["A"] * duration
        # input fall: output rises, and the supply also charges the load
        rise = -vdd * found["falling"] - leakage["!A"] * duration - load * vdd ** 2
    else:
        # input rise: output rises, and the supply also charges the load
        rise = -vdd * found["rising"] - leakage["A"] * duration - load * vdd ** 2
        fall = -vdd * found["falling"] - leakage["!A"] * duration
    print(f"fall {fall * 1e15:.3f} fJ against {row['fall_energy'] * 1e15:.3f}; rise {rise * 1e15:.3f} fJ against {row['rise_energy'] * 1e15:.3f}")
    assert rise == pytest.approx(row["rise_energy"], rel=TOLERANCE, abs=0)
    assert fall == pytest.approx(row["fall_energy"], rel=TOLERANCE, abs=0)


def test_pin_capacitance_at_another_slew(tables):
    print("input charge over the swing with a 200 ps input and a 50 fF load")
    cell, folder, _, scalars = tables
    vdd, ramp = 1.8, 200e-12 / 0.6
    body = f"""vin in 0 pulse(0 {vdd} 0.1n {ramp:.6g} {ramp:.6g} 5n 1)
cl out 0 50f
.control
tran 0.5p 10.8n 0 0.5p
meas tran rising integ i(vin) from=0 to=5.4n
meas tran falling integ i(vin) from=5.4n to=10.8n
echo figure rising = $&rising
echo figure falling = $&falling
quit
.endc"""
    found = second_run(cell, folder, "pin_cap", body)
    stated = scalars["capacitance"]["A"]
    print(f"rise {abs(found['rising']) / vdd * 1e15:.3f} fF against {stated['rise'] * 1e15:.3f}")
    assert abs(found["rising"]) / vdd == pytest.approx(stated["rise"], rel=TOLERANCE, abs=0)
    assert abs(found["falling"]) / vdd == pytest.approx(stated["fall"], rel=TOLERANCE, abs=0)


def test_leakage_from_a_held_transient(tables):
    print("supply power after holding each input level for 20 ns")
    cell, folder, _, scalars = tables
    figures = {}
    for level, when in ((0.0, "!A"), (1.8, "A")):
        # match the leakage deck's gmin, which is otherwise a large share of a few pW
        body = f"""vin in 0 {level:g}
.option gmin=1e-15
.control
tran 10p 20n
meas tran current avg i(vsupply) from=19n to=20n
echo figure power = $&current
quit
.endc"""
        figures[when] = -1.8 * second_run(cell, folder, f"leakage_{when.replace('!', 'not_')}", body)["power"]
    print(f"leakage {figures} against {scalars['leakage']}")
    for when, watts in figures.items():
        assert watts == pytest.approx(scalars["leakage"][when], rel=TOLERANCE, abs=0)
    assert figures["A"] != pytest.approx(figures["!A"], rel=TOLERANCE, abs=0)
