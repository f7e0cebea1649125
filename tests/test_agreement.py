"""Model against run comparison of the loop bench, on model-made runs."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import agreement  # noqa: E402
import measure  # noqa: E402
from model import loop  # noqa: E402

# a ring fit and start like the settling run's at tt, the ring on target at the start voltage
F0, KV, VMID = 3.7152e9, 1.942, 0.345
VCTL = VMID + (3.75e9 / F0 - 1) / KV
START = 0.6e-9
RATIO, ICP = 15, 21e-6
CYCLES = 60
SS = {"SIGNOFF_CORNER": "ss", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
      "SIGNOFF_RSCALE": "1.2", "SIGNOFF_CSCALE": "1.2", "SIGNOFF_CWIRE": "0.15e-15"}


@pytest.fixture(autouse=True)
def typical(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)


def model(start=START, vctl=VCTL, vz=VCTL, cycles=CYCLES):
    return agreement.model_errors(start, F0, KV, VMID, vctl, vz, RATIO, ICP, cycles)


def score(errors, start=START):
    return agreement.step_err_pct(errors, start, F0, KV, VMID, VCTL, VCTL, RATIO, ICP)


# ---- the model's own run ----

def test_model_starts_at_the_step_and_settles():
    errors = model()
    assert errors[0] == pytest.approx(START, abs=1e-15)
    assert np.argmax(np.abs(errors)) == 0
    assert np.all(np.isfinite(errors))
    assert abs(errors[-1]) < 25e-12


def test_early_start_is_matched_too():
    errors = model(start=-0.4e-9)
    assert errors[0] == pytest.approx(-0.4e-9, abs=1e-15)
    assert abs(errors[-1]) < 25e-12


def test_ring_curve_is_the_fitted_line():
    curve = agreement.ring_curve(F0, KV, VMID)
    vctl = np.array([0.05, 0.2, VMID, 0.5, 0.65])
    assert curve.running(vctl) == pytest.approx(F0 * (1 + KV * (vctl - VMID)), rel=1e-12)


def test_corner_scales_the_filter(monkeypatch):
    for key, value in SS.items():
        monkeypatch.setenv(key, value)
    case = agreement.corner_loop(ICP, F0 * KV, RATIO)
    assert (case.r, case.c1, case.c2, case.icp) == pytest.approx((4.8e3, 24e-12, 1.5e-12, ICP))
    slow = model()
    curve = agreement.ring_curve(F0, KV, VMID)
    delay = agreement.start_delay(case, curve, VCTL, START)
    _, direct, _ = loop.settle(case, curve, VCTL, CYCLES, phase_error=delay)
    assert slow == pytest.approx(direct, abs=1e-18)
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert np.max(np.abs(slow - model())) > 10e-12


def test_zero_node_starts_at_the_shared_voltage():
    offset = 0.005
    shared = VCTL + offset * 20 / 21.25
    assert model(vz=VCTL + offset) == pytest.approx(model(vctl=shared, vz=shared), abs=1e-18)
    # a higher zero node speeds the ring, so the late edge closes faster
    assert model(vz=VCTL + offset)[3] < model()[3]


# ---- agreement ----

def test_model_against_itself_is_zero():
    assert score(model()) == pytest.approx(0, abs=1e-9)


def test_scaled_run_is_thirty_percent():
    assert score(1.3 * model()) == pytest.approx(30, abs=1e-6)
    assert score(0.7 * model()) == pytest.approx(30, abs=1e-6)


def test_sign_swapped_run_is_two_hundred_percent():
    assert score(-model()) == pytest.approx(200, abs=1e-6)


def test_largest_difference_wins_in_either_order():
    base = model()
    for early, late in ((60e-12, 30e-12), (30e-12, 60e-12)):
        run = base.copy()
        run[5] += early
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
        agreement.difference_pct(model(), run, START)
    with pytest.raises(measure.MeasureError):
        agreement.difference_pct(np.zeros(20), np.zeros(9), START)


@pytest.mark.parametrize("start", [0.0, float("nan"), "late", None])
def test_no_step_fails(start):
    with pytest.raises(measure.MeasureError):
        score(model(), start)


@pytest.mark.parametrize("f0, kv", [(F0, -KV), (F0, 0.0), (-F0, KV), (float("nan"), KV)])
def test_falling_or_broken_ring_fit_fails(f0, kv):
    with pytest.raises(measure.MeasureError):
        agreement.step_err_pct(model(), START, f0, kv, VMID, VCTL, VCTL, RATIO, ICP)


@pytest.mark.parametrize("ratio, icp, vz", [(0, ICP, VCTL), (15.5, ICP, VCTL), (RATIO, 0.0, VCTL),
                                            (RATIO, ICP, float("nan"))])
def test_bad_loop_fails(ratio, icp, vz):
    with pytest.raises(measure.MeasureError):
        agreement.step_err_pct(model(), START, F0, KV, VMID, VCTL, vz, ratio, icp)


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
