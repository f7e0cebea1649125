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


def start_edges(ratio, period=200e-12, cycles=60, start=1e-9, held_high=True, lag=40e-12):
    """Rising and falling clock edges of a clock started at start, and fb edges lag after its ratio-th rising edge.

    A clock held high starts with a fall and rises half a period later; one held low starts with a rise."""
    first_rise = start + (period / 2 if held_high else 0)
    rising = first_rise + period * np.arange(cycles)
    falling = (rising - period / 2)[1 if not held_high else 0:]
    feedback = rising[ratio - 1::ratio] + lag
    return rising, falling, feedback


@pytest.mark.parametrize("ratio", [8, 11, 15])
def test_first_edge_error_known(ratio):
    rising, falling, feedback = start_edges(ratio)
    error = div.first_edge_error(rising, falling, feedback, 0.9e-9, ratio, 200e-12)
    assert error == pytest.approx(40e-12 - 100e-12)


def test_first_edge_error_from_a_clock_held_low():
    rising, falling, feedback = start_edges(12, held_high=False)
    error = div.first_edge_error(rising, falling, feedback, 0.9e-9, 12, 200e-12)
    assert error == pytest.approx(40e-12 - 200e-12)


def test_first_edge_error_sees_a_count_of_eight():
    rising, falling, _ = start_edges(15)
    feedback = rising[7::15] + 40e-12
    error = div.first_edge_error(rising, falling, feedback, 0.9e-9, 15, 200e-12)
    assert error == pytest.approx(40e-12 - 100e-12 - 7 * 200e-12)


def test_first_edge_error_sees_a_late_edge():
    rising, falling, _ = start_edges(15)
    feedback = rising[15::15] + 40e-12
    error = div.first_edge_error(rising, falling, feedback, 0.9e-9, 15, 200e-12)
    assert error == pytest.approx(40e-12 + 100e-12)


def test_first_edge_error_ignores_edges_before_release():
    rising, falling, feedback = start_edges(9)
    early = np.concatenate([[0.2e-9], feedback])
    error = div.first_edge_error(np.concatenate([[0.1e-9], rising]), falling, early, 0.9e-9, 9, 200e-12)
    assert error == pytest.approx(-60e-12)


def test_first_edge_error_without_an_edge_fails():
    rising, falling, feedback = start_edges(10)
    with pytest.raises(measure.MeasureError):
        div.first_edge_error(rising, falling, feedback[:0], 0.9e-9, 10, 200e-12)
    with pytest.raises(measure.MeasureError):
        div.first_edge_error(rising, falling, feedback, rising[-1] + 1e-12, 10, 200e-12)
    with pytest.raises(measure.MeasureError):
        div.first_edge_error([], [], feedback, 0.9e-9, 10, 200e-12)


def test_worst_keeps_the_sign_in_both_orders():
    early, late = {8: -30e-12, 15: 120e-12}, {8: 30e-12, 15: -120e-12}
    assert div.worst(early) == (15, 120e-12)
    assert div.worst(late) == (15, -120e-12)
    assert div.worst({15: -120e-12, 8: 30e-12}) == (15, -120e-12)
    assert div.worst({15: 20e-12, 8: -90e-12}) == (8, -90e-12)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        div.worst({})
