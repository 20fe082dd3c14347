"""The OpenRCX extraction of the flow's gcd design"""

import csv
import re
from functools import partial

import pytest

from onloaddelay import calculate, cells, drive, jobs, kit, liberty, moments, nets, playback, spec, spef, sta
from onloaddelay.benches import driver_pin

FIXTURE = jobs.ROOT / "tests" / "fixtures" / "gcd"
SPEF = FIXTURE / "6_final.spef"
VERILOG = FIXTURE / "6_final.v"
CORNER = spec.NOMINAL_CORNER

# An upper bound of buf_8's drive resistance, which sizes the first window of the ngspice runs
ROUGH_OHMS = 1000.0

# Nets timed here. None of the flow's drivers but net370's is a cell that onloaddelay models, so
# sky130_fd_sc_hd__buf_8 replaces the buffers and sky130_fd_sc_hd__clkinv_4 the inverter.
TIMED = {
    "net197": ("sky130_fd_sc_hd__buf_8", True),
    "net370": ("sky130_fd_sc_hd__buf_8", False),
    "_119_/_035_": ("sky130_fd_sc_hd__clkinv_4", True),
    "resp_msg[2]": ("sky130_fd_sc_hd__buf_8", True),
}


def instance_pins(text, instance):
    """The pins connected on an instance of the Verilog netlist."""
    found = re.search(rf"^\s*\S+\s+{re.escape(instance)}\s*\((.*?)\);", text, re.M | re.S)
    assert found, f"no instance {instance} in {VERILOG.name}"
    return set(re.findall(r"\.(\w+)\(", found[1]))


def test_opensta_reads_the_extraction_without_a_warning(tmp_path):
    library = kit.liberty_path(CORNER)
    print(f"OpenSTA links {VERILOG.name} on {library.name} and reads {SPEF.name}")
    found = sta.annotate(library, VERILOG, "gcd", SPEF, tmp_path)
    print(f"unannotated drivers: {', '.join(found.unannotated)}; partially unannotated: {len(found.partial)}")
    assert not found.partial

    # every driver left unannotated drives no net at all
    text = VERILOG.read_text()
    for driver in found.unannotated:
        instance, pin = driver.rsplit("/", 1)
        assert pin not in instance_pins(text, instance), f"{driver} drives a net that the SPEF does not hold"


def test_the_largest_net_is_among_those_timed():
    text = SPEF.read_text()
    totals = {name: spef.read_spef(text, name).total_wire_capacitance for name in spef.net_names(text)}
    largest = max(totals, key=totals.get)
    print(f"{len(totals)} nets; the largest is {largest} with {totals[largest] * 1e15:.2f} fF of wire")
    assert largest in TIMED


@pytest.mark.built
@pytest.mark.parametrize("name", list(TIMED))
def test_calc_times_a_net_of_the_extraction(tmp_path, name, capsys):
    driver, replaced = TIMED[name]
    library = jobs.ROOT / liberty.LIBRARIES / f"{liberty.library_name(CORNER)}.lib"
    receivers = kit.liberty_path(CORNER)
    target = tmp_path / "out.csv"
    options = ["--lib", str(library), "--spef", str(SPEF), "--net", name, "--driver", driver, "--receiver-lib",
               str(receivers), "--slew", "40ps", "--csv", str(target)]
    options += ["--replace-driver"] if replaced else []
    print(f"onloaddelay calc {' '.join(options)}")
    assert calculate.main(options) == 0
    printed = capsys.readouterr().out
    print(printed)

    with open(target, newline="") as stream:
        every = list(csv.DictReader(stream))
    tree = spef.read_spef(SPEF.read_text(), name)
    rows = [row for row in every if row["node"] == tree.driver.node]
    sinks = [row for row in every if row["node"] != tree.driver.node]

    print("the kit's Liberty holds no receiver_capacitance, so each kit receiver takes its pin capacitance, named")
    kit_receivers = [receiver for receiver in tree.receivers if not receiver.port and receiver.cell not in cells.ANCHORS]
    for receiver in kit_receivers:
        assert f"receiver {receiver.node} ({receiver.cell} {receiver.pin}): its pin capacitance" in printed
    assert all((calculate.PIN_CAPACITANCE_RECEIVER in row["flags"]) is bool(kit_receivers) for row in rows)
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    for row in rows:
        assert row["node"] == tree.driver.node
        assert all(row[column] for column in ("node", "edge", *calculate.DRIVER_COLUMNS))
        assert float(row["driver_delay_ps"]) > 0 and float(row["driver_slew_ps"]) > 0
        assert calculate.COUPLING in row["flags"]
        assert (f"driver {driver} in place of" in row["flags"]) is replaced

    print("every receiver has a sink row of each edge, with its wire delay, arrival and slew")
    assert sorted((row["node"], row["edge"]) for row in sinks) == \
        sorted((receiver.node, edge) for receiver in tree.receivers for edge in ("rise", "fall"))
    for row in sinks:
        assert all(row[column] for column in calculate.SINK_COLUMNS), row
        assert float(row["arrival_ps"]) > 0 and float(row["slew_ps"]) > 0


def test_receivers_take_the_kit_pin_capacitance():
    # sky130_fd_sc_hd__nand2_1 pin A holds capacitance 0.002315 pF in the kit's tt_025C_1v80 Liberty
    tree = spef.read_spef(SPEF.read_text(), "net197")
    found = nets.pin_capacitances([jobs.ROOT / "lib" / "onloaddelay__tt_025C_1v80.lib", kit.liberty_path(CORNER)], tree)
    cells = sorted({cell for cell, _ in found})
    print(f"net197 has {len(tree.receivers)} receivers of {', '.join(cells)}")
    assert len(tree.receivers) == 16 and found and all(value > 0 for value in found.values())
    nand = nets.pin_capacitances(kit.liberty_path(CORNER), nets.Tree(
        "hand", nets.Pin("d:Y", "d", "x", "Y"), ("d:Y", "r:A"), (-1, 0), (0.0, 1.0), (0.0, 1e-15),
        (nets.Pin("r:A", "r", "sky130_fd_sc_hd__nand2_1", "A"),)))
    print(f"sky130_fd_sc_hd__nand2_1 A: {nand[('sky130_fd_sc_hd__nand2_1', 'A')] * 1e15:.4f} fF")
    assert nand[("sky130_fd_sc_hd__nand2_1", "A")] == pytest.approx(2.315e-15, rel=1e-9, abs=0)


# against the transistor driver

@pytest.mark.spice
@pytest.mark.built
@pytest.mark.parametrize("name", ["net370", "net197"])
def test_calc_against_the_transistor_driver_on_a_net_of_the_extraction(tmp_path, name):
    # The reference holds what the calculator holds: coupling grounded at full value and each receiver a
    # capacitor of its kit pin capacitance; only the driver differs, the merged kit netlist of buf_8.
    cell = cells.cell("sky130_fd_sc_hd__buf_8")
    corner = spec.corner(CORNER)
    library = jobs.ROOT / liberty.LIBRARIES / f"{liberty.library_name(CORNER)}.lib"
    tables = calculate.TABLES / CORNER
    extracted = spef.read_spef(SPEF.read_text(), name)
    tree = driver_pin.with_driver(nets.with_plain_names(extracted, f"gcd_{name}"), cell)
    pin_capacitance = nets.pin_capacitances([library, kit.liberty_path(CORNER)], tree)
    print(f"{name}: {len(tree.nodes)} nodes, {len(tree.receivers)} receivers, {extracted.coupling} coupling capacitors, "
          f"driven by {cell.name} in place of {extracted.driver.cell}")

    # time it both ways
    results = {(tree.name, slew): calculate.calculate(library, tree, cell.name, slew, tables,
                                                      receiver_libraries=[kit.liberty_path(CORNER)])
               for slew in driver_pin.SLEWS}
    loaded = nets.loaded_capacitances(tree, pin_capacitance)
    constant = ROUGH_OHMS * sum(loaded) + max(moments.elmore(tree.parents, tree.resistances, loaded))
    load = playback.tree_load(tree, pin_capacitance)
    deck = playback.net_deck(cell, corner, kit.read_header(), tree.name, [load], driver_pin.SLEWS, constant)
    job = jobs.Job("fixture", cell.name, CORNER, tree.name, deck,
                   partial(playback.parse_net, count=len(driver_pin.SLEWS), names=playback.labels([load])))
    outcome, = jobs.run_all([job], 1, tmp_path / "runs")
    assert outcome.error is None, outcome.error
    cases, _, sink_cases, _ = driver_pin.cases_of(cell, tree, results, outcome.values)
    for case in cases:
        print(f"  {case.slew * 1e12:g} ps, pin {case.edge}: delay {case.delay * 1e12:.2f} ps against "
              f"{case.reference_delay * 1e12:.2f} ps, slew {case.transition * 1e12:.2f} ps against "
              f"{case.reference_transition * 1e12:.2f} ps, {case.share():.3f} of the bound")
    assert len(cases) == 2 * len(driver_pin.SLEWS)
    assert drive.worst(cases).share() <= 1

    print("every sink's arrival and slew, S2P by branches under the pin's waveform")
    for case in sink_cases:
        print(f"  {case.load} {case.slew * 1e12:g} ps {case.edge}: arrival {case.delay * 1e12:.2f} ps against "
              f"{case.reference_delay * 1e12:.2f} ps, slew {case.transition * 1e12:.2f} ps against "
              f"{case.reference_transition * 1e12:.2f} ps, {case.share():.3f} of the bound")
    assert len(sink_cases) == len(cases) * len(tree.receivers)
    assert drive.worst(sink_cases).share() <= 1
