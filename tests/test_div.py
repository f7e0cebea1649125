import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import div  # noqa: E402
import measure  # noqa: E402


def edges(ratio, period=200e-12, first=8, cycles=60, lag=40e-12, start=1e-9):
    """Clock edges from start, and fb edges lag after the first-th clock edge and every ratio-th after it."""
    clock = start + period * np.arange(cycles)
    feedback = clock[first - 1::ratio] + lag
    return clock, feedback


@pytest.mark.parametrize("ratio", [8, 11, 15])
def test_ratio_counts_known(ratio):
    clock, feedback = edges(ratio)
    assert div.ratio_counts(clock, feedback) == [ratio] * (feedback.size - 1)


def test_ratio_counts_sees_a_swallowed_cycle():
    clock, feedback = edges(9)
    feedback[2] += 200e-12
    counts = div.ratio_counts(clock, feedback)
    assert counts[:3] == [9, 10, 8]


def test_ratio_counts_needs_two_edges_and_an_earlier_clock():
    clock, feedback = edges(8)
    with pytest.raises(measure.MeasureError):
        div.ratio_counts(clock, feedback[:1])
    with pytest.raises(measure.MeasureError):
        div.ratio_counts(clock[10:], feedback)


def test_release_delay_counts_edges_after_release():
    clock, feedback = edges(12, first=8)
    assert div.release_delay(clock, feedback, 0.9e-9) == 8
    assert div.release_delay(clock, feedback, 1.0e-9 + 300e-12) == 6


def test_release_delay_without_feedback_fails():
    clock, feedback = edges(12)
    with pytest.raises(measure.MeasureError):
        div.release_delay(clock, feedback, feedback[-1] + 1e-12)


def test_ratio_errors_counts_cases():
    good = {(5.4, 8): [8, 8, 8], (2.0, 15): [15, 15, 15]}
    assert div.ratio_errors(good) == 0
    assert div.ratio_errors({**good, (5.4, 9): [9, 10, 9]}) == 1
    assert div.ratio_errors({**good, (5.4, 9): [10, 9, 9], (2.0, 9): [9]}) == 2


def test_code_pins():
    assert div.code_pins(8) == "vss vss vss"
    assert div.code_pins(13) == "vdd vss vdd"
    assert div.code_pins(15) == "vdd vdd vdd"
