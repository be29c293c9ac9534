import math

import pytest

from tis import offset
from tis.spice import SimulationError


def figures(offset_a, offset_b, **changes):
    found = {"unresolved": 0.0, "offset_a_v": offset_a, "offset_b_v": offset_b,
             "bracket_a_v": 4.88281e-05, "bracket_b_v": 4.88281e-05, "cpu_s": 13.0}
    found.update(changes)
    return found


def test_offsets_keep_their_sign_and_comparator():
    assert offset.check(figures(-21.8e-3, 12.2e-3)) == (-21.8e-3, 12.2e-3)
    assert offset.check(figures(12.2e-3, -21.8e-3)) == (12.2e-3, -21.8e-3)


def test_offset_at_an_end_of_the_range_fails():
    # as the deck prints them: the last bracket at the top of +-50 mV, and the one below it
    offset.check(figures(-1e-3, 0.0499268))
    for a, b in ((0.0499756, 1e-3), (-0.0499756, 1e-3), (1e-3, 0.0499756), (1e-3, -0.0499756)):
        with pytest.raises(SimulationError):
            offset.check(figures(a, b))


def test_unresolved_decision_fails():
    with pytest.raises(SimulationError):
        offset.check(figures(-1e-3, 2e-3, unresolved=1.0))


def test_coarse_bracket_fails():
    offset.check(figures(-1e-3, 2e-3, bracket_b_v=0.1e-3))
    with pytest.raises(SimulationError):
        offset.check(figures(-1e-3, 2e-3, bracket_b_v=0.2e-3))
    with pytest.raises(SimulationError):
        offset.check(figures(-1e-3, 2e-3, bracket_a_v=0.0))


def test_missing_or_garbled_figure_fails():
    broken = figures(-1e-3, 2e-3)
    del broken["offset_b_v"]
    with pytest.raises(SimulationError):
        offset.check(broken)
    with pytest.raises(SimulationError):
        offset.check(figures(math.nan, 2e-3))
    with pytest.raises(SimulationError):
        offset.check(figures(-1e-3, 0.2))
