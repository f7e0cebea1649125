"""Model against run comparison of the loop bench, on model-made runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import agreement  # noqa: E402
import measure  # noqa: E402

START = 0.6e-9
CYCLES = 60


def model(start=START, cycles=CYCLES):
    """A damped ring-down of the edge error from start, as a loop gives it."""
    cycle = np.arange(cycles)
    return start * np.exp(-cycle / 12) * np.cos(cycle / 9)


def score(errors):
    return agreement.step_err_pct(errors, model())[0]


# ---- agreement ----

def test_model_against_itself_is_zero():
    assert score(model()) == pytest.approx(0, abs=1e-9)


def test_scaled_run_is_a_share_of_its_own_step():
    # the step is the run's own largest error, so a run 1.3 times the model is 0.3 / 1.3 off
    assert score(1.3 * model()) == pytest.approx(100 * 0.3 / 1.3, abs=1e-6)
    assert score(0.7 * model()) == pytest.approx(100 * 0.3 / 0.7, abs=1e-6)


def test_sign_swapped_run_is_two_hundred_percent():
    assert score(-model()) == pytest.approx(200, abs=1e-6)


def test_largest_difference_wins_in_either_order():
    base = model()
    for early, late in ((60e-12, 30e-12), (30e-12, 60e-12)):
        run = base.copy()
        run[30] += early
        run[40] -= late
        assert score(run) == pytest.approx(100 * max(early, late) / START, abs=1e-6)


def test_share_is_of_the_step_not_of_the_run():
    run = np.full(20, 1e-12)
    modelled = np.zeros(20)
    assert agreement.difference_pct(run, modelled, 100e-12) == pytest.approx(1)
    assert agreement.difference_pct(run, modelled, -50e-12) == pytest.approx(2)


def test_unequal_lengths_take_the_shorter():
    short, long = np.zeros(12), np.zeros(30)
    long[11] = 3e-12
    long[12:] = 1e-9
    assert agreement.difference_pct(short, long, 100e-12) == pytest.approx(3)
    assert agreement.difference_pct(long, short, 100e-12) == pytest.approx(3)


# ---- inputs that must fail ----

@pytest.mark.parametrize("errors", [np.zeros(9), [], np.zeros((12, 2)), ["a"] * 12, None])
def test_short_or_garbled_run_fails(errors):
    with pytest.raises(measure.MeasureError):
        score(errors)


def test_missing_edge_fails():
    run = model()
    run[7] = np.nan
    with pytest.raises(measure.MeasureError, match="edge 7"):
        score(run)
    with pytest.raises(measure.MeasureError):
        agreement.step_err_pct(model(), run)
    with pytest.raises(measure.MeasureError):
        agreement.difference_pct(model(), run, START)
    with pytest.raises(measure.MeasureError):
        agreement.difference_pct(np.zeros(20), np.zeros(9), START)


def test_the_step_is_the_largest_run_error_of_either_sign():
    run = model()
    run[3] = -2 * START
    share, step = agreement.step_err_pct(run, model())
    assert step == pytest.approx(2 * START)
    assert share == pytest.approx(100 * (2 * START + model()[3]) / (2 * START))


@pytest.mark.parametrize("start", [0.0, float("nan"), "late", None])
def test_no_step_fails(start):
    with pytest.raises(measure.MeasureError):
        agreement.difference_pct(model(), model(), start)


def test_errors_unwrapped_through_a_slip_are_compared_as_they_are():
    # a run that slips a cycle against a model that does not is a whole period off
    run = np.concatenate((np.linspace(0, -2.6e-9, 10), np.full(10, -4e-9)))
    same = run.copy()
    assert agreement.step_err_pct(run, same)[0] == pytest.approx(0)
    unslipped = np.concatenate((np.linspace(0, -1.2e-9, 10), np.linspace(-1.0e-9, 0, 10)))
    share, step = agreement.step_err_pct(run, unslipped)
    assert step == pytest.approx(4e-9)
    assert share == pytest.approx(100, abs=1e-6)
