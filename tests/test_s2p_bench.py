"""S2P far-end bench"""

import io
import math
import re
import shutil

import pytest

from onloaddelay import nets, spec, wire
from onloaddelay.benches import s2p_far_end
from onloaddelay.benches.s2p_far_end import BenchError, SinkCase
from onloaddelay.nets import Pin, Tree

RECEIVER = ("onloaddelay__inv_lvt_4", "A")
SLEW = 40e-12
# a 20% to 80% slew is 0.6 of a full 0 to 1 V ramp
RAMP = SLEW / 0.6


def sink_case(delay, reference_delay, slew_out=100e-12, reference_slew=100e-12, sink="r1:A"):
    return SinkCase("long_01", sink, SLEW, delay, slew_out, reference_delay, reference_slew)


def fork():
    """Driver pin, 100 ohm to a branch point, then 200 ohm to r1 and 300 ohm to r2; receivers listed r2 first."""
    driver = Pin("driver:X", "driver", "onloaddelay__buf_hvt_16", "X")
    receivers = (Pin("r2:A", "r2", *RECEIVER), Pin("r1:A", "r1", *RECEIVER))
    return Tree("fork", driver, ("driver:X", "fork:1", "r1:A", "r2:A"), (-1, 0, 1, 1), (0.0, 100.0, 200.0, 300.0),
                (0.0, 20e-15, 10e-15, 15e-15), receivers)


# shares

@pytest.mark.parametrize("quantity", ["delay", "slew"])
@pytest.mark.parametrize("reference, error, expected", [
    (100e-12, 4.99e-12, 0.998), (100e-12, -5.01e-12, 1.002),
    (20e-12, 1.99e-12, 0.995), (20e-12, -2.01e-12, 1.005),
])
def test_share_is_the_error_over_five_percent_or_two_picoseconds(quantity, reference, error, expected):
    branch = "5%" if spec.ARC_ERROR_FRACTION * reference > spec.ARC_ERROR_SECONDS else "2 ps"
    print(f"{quantity} {error * 1e12:+g} ps on {reference * 1e12:g} ps, the {branch} branch, other quantity exact")
    if quantity == "delay":
        case = sink_case(reference + error, reference)
    else:
        case = sink_case(50e-12, 50e-12, reference + error, reference)
    assert case.share() == pytest.approx(expected, rel=1e-9, abs=0)
    assert (case.share() <= 1) == (expected < 1)


def test_share_takes_the_larger_of_delay_and_slew():
    print("delay 3 ps on 100 ps (0.6), slew 8 ps on 200 ps (0.8), and the reverse")
    assert sink_case(103e-12, 100e-12, 208e-12, 200e-12).share() == pytest.approx(0.8, rel=1e-9, abs=0)
    assert sink_case(108e-12, 100e-12, 203e-12, 200e-12).share() == pytest.approx(1.6, rel=1e-9, abs=0)


@pytest.mark.parametrize("reference, error, expected", [
    (100e-12, 2.49e-12, 0.996), (100e-12, -2.51e-12, 1.004),
    (20e-12, 0.99e-12, 0.99), (20e-12, -1.01e-12, 1.01),
])
def test_wire_share_is_the_delay_error_over_two_and_a_half_percent_or_one_picosecond(reference, error, expected):
    branch = "2.5%" if s2p_far_end.WIRE_FRACTION * reference > s2p_far_end.WIRE_SECONDS else "1 ps"
    print(f"delay {error * 1e12:+g} ps on {reference * 1e12:g} ps, the {branch} branch, a slew 30 ps off that is ignored")
    case = sink_case(reference + error, reference, 130e-12, 100e-12)
    assert case.wire_share() == pytest.approx(expected, rel=1e-9, abs=0)
    assert (case.wire_share() <= 1) == (expected < 1)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_worst_takes_the_greatest_share_in_either_order(order):
    found = [sink_case(101e-12, 100e-12, sink="small"), sink_case(104e-12, 100e-12, 100e-12, 100e-12, "delay_worst"),
             sink_case(100e-12, 100e-12, 107e-12, 100e-12, "slew_worst")]
    found = [found[at] for at in order]
    print(f"cases in the order {[case.sink for case in found]}")
    assert s2p_far_end.worst(found, SinkCase.share).sink == "slew_worst"
    assert s2p_far_end.worst(found, SinkCase.wire_share).sink == "delay_worst"


def test_worst_of_no_sink_fails():
    print("an empty list has no worst case")
    with pytest.raises(BenchError, match="no sink"):
        s2p_far_end.worst([], SinkCase.share)


# cases

def test_cases_carry_the_reference_of_their_own_node():
    tree = fork()
    capacitances = {RECEIVER: 5e-15}
    values = {1: (3e-12, 41e-12), 2: (8.5e-12, 40.5e-12), 3: (11.5e-12, 41.5e-12)}
    found = {case.sink: case for case in s2p_far_end.cases_of(tree, capacitances, SLEW, RAMP, values)}
    rows = {row.node: row for row in wire.s2p_branches(tree, nets.loaded_capacitances(tree, capacitances), RAMP)}
    for case in found.values():
        print(f"{case.sink}: S2P {case.delay * 1e12:.3f} ps and {case.slew_out * 1e12:.3f} ps against "
              f"{case.reference_delay * 1e12:.3f} ps and {case.reference_slew * 1e12:.3f} ps")

    assert sorted(found) == ["r1:A", "r2:A"]
    for sink, at in (("r1:A", 2), ("r2:A", 3)):
        case = found[sink]
        assert (case.net, case.slew) == ("fork", SLEW)
        assert (case.reference_delay, case.reference_slew) == values[at]
        assert (case.delay, case.slew_out) == (rows[sink].delay, rows[sink].slew)
        assert math.isfinite(case.share())


def test_values_read_back_from_a_finished_run_carry_text_keys():
    tree = fork()
    capacitances = {RECEIVER: 5e-15}
    values = {1: (3e-12, 41e-12), 2: (8.5e-12, 40.5e-12), 3: (11.5e-12, 41.5e-12)}
    print("a reused run's values come back from JSON with the node indices as text")
    fresh = s2p_far_end.cases_of(tree, capacitances, SLEW, RAMP, values)
    reused = s2p_far_end.cases_of(tree, capacitances, SLEW, RAMP, {str(key): list(value) for key, value in values.items()})
    assert [(case.reference_delay, case.reference_slew) for case in reused] == \
        [(case.reference_delay, case.reference_slew) for case in fresh]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_flagged_sink_leaves_the_figure_without_a_value(monkeypatch, order):
    flagged = wire.S2P("r1:A", 8.5e-12, math.nan, math.nan, math.nan, (wire.NOT_MONOTONIC,))
    valued = wire.S2P("r2:A", 11.5e-12, 12e-12, 41e-12, 0.0)
    rows = [[flagged, valued][at] for at in order]
    monkeypatch.setattr(wire, "s2p_branches", lambda tree, capacitances, ramp: rows)
    print("S2P by branches flags r1:A as not monotonic, so the sink has no value to compare")
    cases = s2p_far_end.cases_of(fork(), {RECEIVER: 5e-15}, SLEW, RAMP, {1: (0.0, 0.0), 2: (9e-12, 40e-12),
                                                                           3: (11.5e-12, 41e-12)})
    found = s2p_far_end.worst(cases, s2p_far_end.SinkCase.share)
    print(f"worst {found.sink} {found.flags}, share {found.share()}")
    assert found.sink == "r1:A" and found.flags == (wire.NOT_MONOTONIC,) and math.isnan(found.share())
    stream = io.StringIO()
    s2p_far_end.report(cases, stream)
    assert "fork r1:A 40 ps: no S2P value (not monotonic)" in stream.getvalue()


def test_plan_takes_one_ramp_deck_a_net_and_slew():
    tree = fork()
    ramps = {slew: slew / 0.6 for slew in s2p_far_end.SLEWS}
    found = s2p_far_end.plan([tree], {tree.name: {RECEIVER: 5e-15}}, ramps)
    print([job.name for job in found])
    assert [job.name for job in found] == ["fork_40ps", "fork_250ps"]
    assert all(job.study == s2p_far_end.STUDY and job.cell == "fork" for job in found)
    assert all(f"t50_{at} " in job.deck for job in found for at in range(len(tree.nodes)))


def test_a_ramp_log_cut_short_fails():
    text = "t20_0 = 1e-12\nt50_0 = 2e-12\nt80_0 = 3e-12\nt20_1 = 2e-12\nt50_1 = 4e-12\nt80_1 = 7e-12\n"
    print("every time present but no 'finished' line")
    with pytest.raises(wire.WireError, match="did not finish"):
        wire.parse_ramp(text, 2)


# runs

def test_a_folder_without_nets_fails_by_name(tmp_path):
    (tmp_path / "short_01.spice").write_text("* not a SPEF file\n")
    print(f"{tmp_path} holds no .spef file")
    with pytest.raises(BenchError, match=f"no verification net in {re.escape(str(tmp_path))}"):
        s2p_far_end.run(tmp_path, runs=tmp_path / "runs")


@pytest.mark.spice
def test_the_bench_runs_on_a_short_net_and_prints_both_figures(tmp_path, capsys):
    folder = tmp_path / "nets"
    folder.mkdir()
    shutil.copy(nets.FOLDER / "short_01.spef", folder)
    print("short_01 alone at both slews: both figures printed and within the bound")
    status = s2p_far_end.main(["--nets", str(folder), "--workers", "1"], environment={"SIGNOFF_DIR": str(tmp_path)})
    printed = capsys.readouterr()
    print(printed.out[-800:], printed.err[-600:])
    assert status == s2p_far_end.DONE

    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    assert list(figures) == ["s2p_far_end_share", "wire_model_share"]
    assert all(0 <= float(value) <= 1 for value in figures.values())
    assert (tmp_path / "runs" / s2p_far_end.STUDY / "short_01").is_dir()
