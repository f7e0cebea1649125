"""Model against run comparison of the loop bench, on model-made runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import agreement  # noqa: E402
import measure  # noqa: E402
from model import loop  # noqa: E402

START = 0.6e-9
CYCLES = 60


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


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


# ---- pump current ----

def sweep(iu, vdd=0.70, codes=loop.CODES, slope=0.2):
    """Pump currents of code x iu at mid-rail, rising with vctl."""
    vctl = np.arange(0.15, 0.555, 0.01)
    gain = 1 + slope * (vctl - 0.35 * vdd / 0.70)
    return {code: (vctl, code * iu * gain * 1.02, code * iu * gain * 0.98) for code in codes}


def test_unit_current_is_read_at_mid_rail():
    assert agreement.unit_current(sweep(3e-6), 0.70) == pytest.approx(3e-6, rel=1e-9)
    assert agreement.unit_current(sweep(3e-6, 0.735), 0.735) == pytest.approx(3e-6, rel=1e-9)
    assert agreement.unit_current(sweep(3e-6, 0.735), 0.70) != pytest.approx(3e-6, rel=1e-3)


def test_unit_current_averages_the_codes():
    currents = sweep(3e-6, codes=(1, 2))
    vctl, up, down = currents[2]
    currents[2] = (vctl, 1.5 * up, 1.5 * down)
    assert agreement.unit_current(currents, 0.70) == pytest.approx(3.75e-6, rel=1e-9)


def test_unit_current_fails_without_a_reading():
    with pytest.raises(measure.MeasureError):
        agreement.unit_current({}, 0.70)
    vctl, up, down = sweep(3e-6)[1]
    with pytest.raises(measure.MeasureError):
        agreement.unit_current({1: (vctl[25:], up[25:], down[25:])}, 0.70)
    with pytest.raises(measure.MeasureError):
        agreement.unit_current({1: (vctl, -up, -down)}, 0.70)


def test_pump_current_is_code_times_unit(monkeypatch):
    bench = agreement.model_bench()
    asked = []
    monkeypatch.setattr(bench, "pump_currents", lambda codes: asked.append(codes) or sweep(3e-6))
    assert agreement.pump_current(7) == pytest.approx(21e-6, rel=1e-9)
    assert agreement.pump_current(12) == pytest.approx(36e-6, rel=1e-9)
    assert asked == [loop.CODES, loop.CODES]


@pytest.mark.parametrize("code", [0, 16, True, 7.0, "7"])
def test_pump_code_outside_the_table_fails(code):
    with pytest.raises(measure.MeasureError):
        agreement.pump_current(code)
