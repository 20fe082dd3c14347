"""Limits and corners"""

import pytest

from onloaddelay import spec


@pytest.mark.parametrize("value, bound", [
    (100e-12, 5e-12),
    (-100e-12, 5e-12),
    (41e-12, 2.05e-12),
    (39e-12, 2e-12),
    (0.0, 2e-12),
])
def test_arc_bound_takes_the_larger_term(value, bound):
    print(f"bound of {value * 1e12:g} ps")
    assert spec.arc_bound(value) == pytest.approx(bound, rel=1e-12)


@pytest.mark.parametrize("error, inside", [(4.9e-12, True), (5.1e-12, False)])
def test_error_just_past_the_bound_near_100_ps(error, inside):
    print(f"{error * 1e12:g} ps off a 100 ps delay")
    assert (error <= spec.arc_bound(100e-12)) == inside


def test_eighteen_corners():
    names = [corner.name for corner in spec.corners()]
    assert len(names) == 18 == len(set(names))
    assert spec.corner("ss_n40C_1v60").vdd == 1.6 and spec.corner("ss_n40C_1v60").temp == -40
    with pytest.raises(KeyError):
        spec.corner("tt_150C_1v80")
