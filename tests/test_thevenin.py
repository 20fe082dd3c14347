"""Thevenin playback into a capacitor"""

import math

import pytest

from onloaddelay import calculate, ceff, cells, characterise, cli, jobs, kit, liberty, spec, spice, thevenin
from onloaddelay.table import Table

CORNER = spec.NOMINAL_CORNER
CELL = "onloaddelay__inv_lvt_4"
SLEWS = (5e-12, 20e-12, 80e-12, 320e-12)
LOADS = (1e-15, 4e-15, 16e-15)

# Hold the deck to a tenth of the bound against the closed form, so that it cannot eat the bound it checks.
HAND_SHARE = 0.1


def synthetic_arc(transition=None, edge="rise"):
    """An arc whose delay and transition grow linearly with slew and load."""
    delay = [[5e-12 + 0.3 * slew + 2e3 * load for load in LOADS] for slew in SLEWS]
    transition = transition or [[2e-12 + 0.1 * slew + 4e3 * load for load in LOADS] for slew in SLEWS]
    return ceff.arc(f"{CELL} A to Y {edge}", Table(SLEWS, LOADS, delay), Table(SLEWS, LOADS, transition),
                    kit.read_header().thresholds(edge), edge)


def source(delay=100e-12, transition=100e-12, start=10e-12):
    return ceff.Thevenin(10e-15, 1000.0, 20e-12, start, delay, transition, False)


def point(delay_error=0.0, transition_error=0.0, delay=100e-12, transition=100e-12, load=10e-15):
    """A Point whose measurement misses the table by the given errors."""
    fitted = source(delay, transition)
    fit = thevenin.Fit(CELL, "A", "rise", 20e-12, load, fitted)
    return thevenin.Point(fit, delay + delay_error - fitted.start, transition + transition_error)


# synthetic logs

def log(count=3, drop=None, change=None, extra=(), tail=("finished",)):
    """A log as the deck prints it, with one line dropped or changed by its first two words."""
    lines = ["ngspice banner"]
    for at in range(count):
        lines.append(f"point {at} {20 + at}.5E-12 {30 + at}.25E-12")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if change:
        start, replacement = change
        lines = [replacement if line.startswith(start) else line for line in lines]
    return "\n".join([*lines, *extra, *tail]) + "\n"


def test_parse_reads_every_point():
    print("a log of three points")
    found = thevenin.parse_points(log(), 3)
    assert list(found) == ["0", "1", "2"]
    assert found["2"][0] == pytest.approx(22.5e-12, rel=1e-12, abs=0)
    assert found["2"][1] == pytest.approx(32.25e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("drop", ["point 0 ", "point 2 "])
def test_parse_fails_on_a_missing_line(drop):
    print(f"log without '{drop.strip()}'")
    with pytest.raises(thevenin.TheveninError, match="missing"):
        thevenin.parse_points(log(drop=drop), 3)


@pytest.mark.parametrize("start, replacement, message", [
    ("point 1 ", "point 1 2.1E-11", "expected 4 words"),
    ("point 1 ", "point 1 2.1E-11 3.1E-11 4.1E-11", "expected 4 words"),
    ("point 1 ", "point 1 2.1E-11 garbled", "unreadable"),
    ("point 1 ", "point 1 2.1E-11 nan", "expected 2 values"),
    ("point 1 ", "point x 2.1E-11 3.1E-11", "not a point index"),
    ("point 1 ", "point 1.5 2.1E-11 3.1E-11", "not a point index"),
    ("point 1 ", "point 3 2.1E-11 3.1E-11", "not a point index"),
    ("point 1 ", "point 1 -2.1E-11 3.1E-11", "not positive"),
])
def test_parse_fails_on_a_garbled_line(start, replacement, message):
    print(f"log with '{replacement}'")
    with pytest.raises((thevenin.TheveninError, characterise.CharacteriseError), match=message):
        thevenin.parse_points(log(change=(start, replacement)), 3)


def test_parse_fails_on_a_duplicated_line():
    print("log with point 1 twice")
    with pytest.raises(thevenin.TheveninError, match="twice"):
        thevenin.parse_points(log(extra=("point 1 2.15E-11 3.1E-11",)), 3)


@pytest.mark.parametrize("tail, message", [
    ((), "did not finish"),
    (("arrival failed!", "finished"), "measure failed"),
])
def test_parse_fails_on_an_unfinished_run(tail, message):
    print(f"log ending {tail}")
    with pytest.raises(characterise.CharacteriseError, match=message):
        thevenin.parse_points(log(tail=tail), 3)


# points

def test_points_lie_strictly_between_the_indices():
    arc = synthetic_arc()
    found = thevenin.points(arc)
    print(f"{len(found)} points on a {len(SLEWS)} x {len(LOADS)} grid")
    assert len(found) == (len(SLEWS) - 1) * (len(LOADS) - 1)

    # check each axis, the last interval included
    for axis, index in ((0, SLEWS), (1, LOADS)):
        taken = sorted({entry[axis] for entry in found})
        assert len(taken) == len(index) - 1
        for low, value, high in zip(index, taken, index[1:]):
            assert low < value < high
            assert value == pytest.approx(math.sqrt(low * high), rel=1e-12, abs=0)
        assert taken[-1] == pytest.approx(math.sqrt(index[-2] * index[-1]), rel=1e-12, abs=0)
    assert found[0][0] == pytest.approx(10e-12, rel=1e-12, abs=0)
    assert found[-1][0] == pytest.approx(160e-12, rel=1e-12, abs=0)


def test_points_refuse_tables_on_different_indices():
    arc = synthetic_arc()
    other = Table(SLEWS, (1e-15, 4e-15, 20e-15), arc.transition.values)
    mixed = ceff.Arc(arc.name, arc.delay, other, arc.middle, arc.lower, arc.upper)
    print("delay and transition tables on different load indices")
    with pytest.raises(thevenin.TheveninError, match="index_2"):
        thevenin.points(mixed)


def test_point_without_a_ramp_is_kept_by_name():
    # a transition 2 ps shorter than Rd C alone gives, at every load
    transition = [[4e3 * load - 2e-12 for load in LOADS] for _ in SLEWS]
    fits, no_ramps = thevenin.fit(synthetic_arc(transition), CELL, "A", "rise")
    print(f"{len(no_ramps)} points without a ramp, the first: {no_ramps[0].reason}")
    assert not fits
    assert len(no_ramps) == len(thevenin.points(synthetic_arc()))
    assert all(found.reason.startswith(f"{CELL} A to Y rise: no Thevenin ramp") for found in no_ramps)


def test_other_fit_errors_stop_the_study():
    transition = [[50e-12 - 1e3 * load for load in LOADS] for _ in SLEWS]
    print("a transition that falls with load")
    with pytest.raises(ceff.CeffError, match="does not grow with load"):
        thevenin.fit(synthetic_arc(transition), CELL, "A", "rise")


# shares and the worst point

@pytest.mark.parametrize("value, error, inside", [
    (100e-12, 0.999e-12, True),
    (100e-12, 1.001e-12, False),
    (100e-12, -1.001e-12, False),
    (10e-12, 0.199e-12, True),
    (10e-12, -0.199e-12, True),
    (10e-12, 0.201e-12, False),
])
def test_share_just_inside_and_past_the_bound(value, error, inside):
    governs = "1%" if spec.THEVENIN_ERROR_FRACTION * value > spec.THEVENIN_ERROR_SECONDS else "0.2 ps"
    print(f"{error * 1e12:+.3f} ps on {value * 1e12:g} ps, where {governs} governs")
    assert (thevenin.share(error, value) <= 1) == inside
    assert (point(delay_error=error, delay=value).share <= 1) == inside
    assert (point(transition_error=error, transition=value).share <= 1) == inside


def test_point_takes_its_greater_share():
    found = point(delay_error=0.5e-12, transition_error=-0.9e-12)
    print(f"delay {found.error('delay') * 1e12:+.2f} ps, transition {found.error('transition') * 1e12:+.2f} ps")
    assert found.quantity == "transition"
    assert found.delay == pytest.approx(100.5e-12, rel=1e-12, abs=0)
    assert found.share == pytest.approx(0.9, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_point_in_either_order(order):
    points = [point(delay_error=0.3e-12, load=1e-15), point(transition_error=-0.6e-12, load=2e-15)]
    chosen = thevenin.worst([points[at] for at in order])
    print(f"order {order}: worst at {chosen.fit.load * 1e15:g} fF, share {chosen.share:.2f}")
    assert chosen.fit.load == 2e-15


def test_worst_of_nothing_fails():
    with pytest.raises(thevenin.TheveninError, match="no points"):
        thevenin.worst([])


# deck and report

@pytest.fixture(scope="module")
def sample():
    return calculate.read_library(cells.SAMPLE_LIBRARY)


def test_deck_takes_the_thresholds_of_the_library(sample):
    fits = [thevenin.Fit(CELL, "A", "fall", 20e-12, 10e-15, source())]
    deck = thevenin.deck(sample, f"{CELL} A to Y fall", "fall", fits)
    print(deck.splitlines()[0])
    assert deck.startswith(f"* thevenin source of {CELL} A to Y fall at {CORNER}")
    assert "trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1" in deck
    assert "targ v(out) val=0.9 fall=1" in deck
    assert "alter @vsource[pulse] = [ 1.8 0 " in deck
    assert ".include" not in deck and ".lib" not in deck


@pytest.mark.spice
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_deck_against_the_closed_form(sample, tmp_path, edge):
    # a ramp slower than Rd C, one faster, and a step, which the deck runs as a ramp of Rd C / 1000
    cases = [(1000.0, 20e-15, 60e-12), (1000.0, 20e-15, 5e-12), (2000.0, 50e-15, 0.0)]
    fits = [thevenin.Fit(CELL, "A", edge, 20e-12, load, ceff.Thevenin(load, rd, ramp, 0.0, 0.0, 0.0, False))
            for rd, load, ramp in cases]
    deck = thevenin.deck(sample, f"hand {edge}", edge, fits)
    values = thevenin.parse_points(spice.run(deck, tmp_path, edge), len(fits))

    for at, (rd, load, ramp) in enumerate(cases):
        tau = rd * load
        arrival = ceff.lumped_crossing(0.5, tau, ramp)
        transition = ceff.lumped_slew(tau, ramp, 0.2, 0.8)
        found = values[str(at)]
        print(f"{edge}, TR {ramp * 1e12:g} ps, Rd C {tau * 1e12:g} ps: {found[0] * 1e12:.4f}, {found[1] * 1e12:.4f} ps "
              f"against {arrival * 1e12:.4f}, {transition * 1e12:.4f} ps in closed form")
        assert thevenin.share(found[0] - arrival, arrival) <= HAND_SHARE
        assert thevenin.share(found[1] - transition, transition) <= HAND_SHARE


def test_report_names_what_was_run(monkeypatch, tmp_path):
    monkeypatch.setattr(thevenin.anchors, "revision", lambda: ("abc1234", True))
    good = point(delay_error=0.05e-12)
    missing = thevenin.NoRamp(CELL, "A", "fall", 20e-12, 3e-15, f"{CELL} A to Y fall: no Thevenin ramp (reason)")
    plans = (thevenin.Plan(CELL, "A", "rise", (good.fit,), (), None), thevenin.Plan(CELL, "A", "fall", (), (missing,), None))
    result = thevenin.Study(CORNER, jobs.ROOT / "build" / "lib" / "onloaddelay__tt_025C_1v80.lib", plans, (good,), {}, ())
    text = thevenin.report(result, "onloaddelay thevenin --report reports/thevenin_playback.md")
    print(text)
    assert text.splitlines()[2].startswith("This report was generated by "
                                           "`onloaddelay thevenin --report reports/thevenin_playback.md` on commit abc1234.")
    assert "| library | `build/lib/onloaddelay__tt_025C_1v80.lib` |" in text
    assert "| points | 2 |" in text and "| points without a ramp | 1 |" in text
    assert f"| {CELL} | A to Y | rise | 1 | 0.050 | delay | 20.00 ps, 10.000 fF |" in text
    assert f"| {CELL} | A to Y | fall | 0 | no point was run |" in text
    assert "(reason)" in text and "so the study fails" in text


def test_command_line_holds_the_options_given():
    arguments = cli.parser().parse_args(["thevenin", "--report", "reports/thevenin_playback.md"])
    print(cli.thevenin_line(arguments))
    assert cli.thevenin_line(arguments) == "onloaddelay thevenin --report reports/thevenin_playback.md"
    arguments = cli.parser().parse_args(["--build", "/tmp/b", "thevenin", "--corner", "ss_n40C_1v60", "--workers", "2"])
    assert cli.thevenin_line(arguments) == "onloaddelay --build /tmp/b thevenin --corner ss_n40C_1v60 --workers 2"


def test_build_folder_holds_the_library(tmp_path, capsys):
    status = cli.main(["--build", str(tmp_path), "thevenin"])
    error = capsys.readouterr().err
    print(error)
    assert status == thevenin.STOPPED
    assert f"{tmp_path / 'lib' / liberty.library_name(CORNER)}.lib is missing" in error


def test_unknown_corner_is_one_line(capsys):
    status = cli.main(["thevenin", "--corner", "tt_999C_9v99"])
    error = capsys.readouterr().err
    print(error)
    assert status == thevenin.STOPPED and "no corner tt_999C_9v99" in error


# the study

@pytest.mark.built
@pytest.mark.spice
def test_every_point_within_its_bound(tmp_path):
    path = jobs.ROOT / liberty.LIBRARIES / f"{liberty.library_name(CORNER)}.lib"
    print(f"Thevenin playback of every sample arc and edge of {path.name} between its grid indices")
    result = thevenin.study(path, CORNER, runs=tmp_path)

    # print the worst point of each arc and edge
    print(thevenin.worst_table(result))
    for found in result.no_ramps:
        print(f"no ramp: {found.reason}")
    for found in result.misses:
        print(f"miss: {found.fit.cell} {found.fit.pin} {found.fit.edge} at {found.fit.slew * 1e12:.2f} ps, "
              f"{found.fit.load * 1e15:.3f} fF: {found.quantity} {found.error(found.quantity) * 1e12:+.4f} ps, {found.share:.2f}")
    # count the points of every arc and edge
    library = calculate.read_library(path)
    expected = 0
    for name in cells.SAMPLE:
        cell = cells.cell(name)
        for pin in cell.inputs:
            arc = calculate.timing_arc(library, name, pin, cell.output, "rise")
            expected += 2 * (len(arc.delay.index_1) - 1) * (len(arc.delay.index_2) - 1)
    print(f"{len(result.points)} points run of {expected}, the worst at {thevenin.worst(result.points).share:.3f} of its bound")
    assert not result.left_out
    assert not result.no_ramps, f"{len(result.no_ramps)} points had no ramp"
    assert len(result.points) == expected
    assert not result.misses, f"{len(result.misses)} of {len(result.points)} points miss their bound"
