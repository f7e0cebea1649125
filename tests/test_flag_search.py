import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import flag_search  # noqa: E402
import measure  # noqa: E402

PS = 1e-12


class Flags:
    """A detector whose flag of each key rises at a known skew, recording every run it is given."""

    def __init__(self, thresholds):
        self.thresholds, self.runs = thresholds, []

    def __call__(self, cases):
        self.runs.append([(key, round(skew / PS, 6)) for key, skew in cases])
        return [skew > self.thresholds[key] for key, skew in cases]


def midpoint(seen):
    clear = max(skew for skew, raised in seen.items() if not raised)
    raised = min(skew for skew, raised in seen.items() if raised)
    return (clear + raised) / 2


def test_a_bracketing_first_try_runs_once():
    flags = Flags({"w": 52 * PS})
    tried = flag_search.bracket({"w": np.arange(30, 91, 6) * PS}, flags, 6 * PS, 4)
    assert len(flags.runs) == 1
    assert midpoint(tried["w"]) == pytest.approx(51 * PS)


def test_the_search_widens_below_and_above_until_it_brackets():
    # W late far under the first try, W early far over it, 2W inside it
    flags = Flags({"late": 37 * PS, "early": 141 * PS, "wide": 100 * PS})
    first = {"late": [80 * PS, 85 * PS, 90 * PS], "early": [80 * PS, 85 * PS, 90 * PS],
             "wide": [95 * PS, 105 * PS]}
    tried = flag_search.bracket(first, flags, 5 * PS, 4)
    assert midpoint(tried["late"]) == pytest.approx(37.5 * PS)
    assert midpoint(tried["early"]) == pytest.approx(142.5 * PS)
    assert midpoint(tried["wide"]) == pytest.approx(100 * PS)
    # each widening adds as many skews as the first try, next to the end that missed
    assert flags.runs[1] == [("late", 75), ("late", 70), ("late", 65), ("early", 95), ("early", 100),
                             ("early", 105)]
    assert [key for key, _ in flags.runs[-1]] == ["early"] * 3
    assert len(flags.runs) == 5


def test_a_flag_that_never_turns_fails_after_the_widenings():
    flags = Flags({"w": 1.0})
    with pytest.raises(measure.MeasureError, match="after 3 widenings"):
        flag_search.bracket({"w": [30 * PS, 36 * PS]}, flags, 6 * PS, 3)
    assert len(flags.runs) == 4


def test_a_flag_raised_at_every_positive_skew_fails():
    flags = Flags({"w": -1.0})
    with pytest.raises(measure.MeasureError, match="every skew down to"):
        flag_search.bracket({"w": [12 * PS, 18 * PS]}, flags, 6 * PS, 4)
    assert flags.runs[1] == [("w", 6)]


@pytest.mark.parametrize("tried", [{30 * PS: True, 36 * PS: False, 42 * PS: True},
                                   {30 * PS: False, 36 * PS: True, 42 * PS: False},
                                   {30 * PS: True, 36 * PS: False}])
def test_a_flag_that_clears_again_fails_at_once(tried):
    with pytest.raises(measure.MeasureError, match="clears again"):
        flag_search.next_skews(tried, 6 * PS, 3)


def test_next_skews_keeps_the_spacing():
    assert np.allclose(flag_search.next_skews({30 * PS: True, 36 * PS: True}, 6 * PS, 3), [24 * PS, 18 * PS, 12 * PS])
    assert np.allclose(flag_search.next_skews({30 * PS: False, 36 * PS: False}, 6 * PS, 2), [42 * PS, 48 * PS])
    assert flag_search.next_skews({30 * PS: False, 36 * PS: True}, 6 * PS, 2) == []
    with pytest.raises(measure.MeasureError):
        flag_search.next_skews({}, 6 * PS, 2)


def test_a_run_that_reads_the_wrong_number_of_flags_fails():
    with pytest.raises(measure.MeasureError, match="flags read"):
        flag_search.bracket({"w": [30 * PS, 36 * PS]}, lambda cases: [False], 6 * PS, 2)
