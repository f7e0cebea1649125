"""Loop bench judges on synthetic edges of known period, phase and power."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
STEP = 1e-12
PERIOD = loop.REF_PERIOD
JUDGED = loop.FIRST_EDGE + 2 * PERIOD
STOP = JUDGED + 10 * PERIOD + 1e-9


def square(time, rising, high):
    """A clock that is high for `high` seconds after each rising edge, with 10 ps ramps."""
    level = np.zeros_like(time)
    for edge in rising:
        level = np.maximum(level, np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
                           * np.clip((edge + high - time) / 10e-12 + 0.5, 0, 1))
    return VDD * level


def lock_run(first_error=20e-12, count=15, correction=0.3e-3, supply=-1e-3, missing=None, late_start=False):
    """A lock run whose feedback trails the reference by first_error, with count ring cycles a
    feedback period and vctl stepped by correction just after the first reference edge."""
    time = np.arange(0, STOP, STEP)
    references = loop.FIRST_EDGE + PERIOD * np.arange(12)
    feedback = JUDGED + first_error + PERIOD * np.arange(-1, 11)
    if late_start:
        feedback = feedback[2:]
    if missing is not None:
        feedback = np.delete(feedback, missing)
    ring_period = PERIOD / count
    ring = np.arange(feedback[0] - 0.5 * ring_period, STOP, ring_period)
    vctl = 0.35 + correction * (time > JUDGED + 0.1e-9)
    return {"time": time, "v(ref)": square(time, references, PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 2), "v(xpll.r0)": square(time, ring, ring_period / 2),
            "v(vctl)": vctl, "i(vsupply)": np.full_like(time, supply)}


def judged(**changes):
    return loop.judge_lock(lock_run(**changes), JUDGED, STOP, 15, VDD)


# ---- lock run ----

def test_lock_run_with_right_count_and_sign_passes():
    locked = judged()
    assert set(locked["count"]) == {15}
    assert locked["first_err_ps"] == pytest.approx(20, abs=0.5)
    assert locked["correction_mv"] == pytest.approx(0.3, abs=1e-6)
    assert loop.lock_faults(locked, 15) == []


@pytest.mark.parametrize("count", [14, 16])
def test_wrong_count_is_a_fault(count):
    faults = loop.lock_faults(judged(count=count), 15)
    assert any("counted" in fault for fault in faults)


def test_early_feedback_wants_vctl_to_fall():
    assert loop.lock_faults(judged(first_error=-20e-12, correction=-0.3e-3), 15) == []


@pytest.mark.parametrize("first_error, correction", [(20e-12, -0.3e-3), (-20e-12, 0.3e-3)])
def test_correction_of_the_wrong_sign_is_a_fault(first_error, correction):
    faults = loop.lock_faults(judged(first_error=first_error, correction=correction), 15)
    assert any("vctl moved" in fault for fault in faults)


def test_no_correction_is_a_fault():
    faults = loop.lock_faults(judged(correction=0.0), 15)
    assert any("vctl moved" in fault for fault in faults)


@pytest.mark.parametrize("first_error", [40e-12, -40e-12])
def test_a_run_not_started_in_lock_is_a_fault(first_error):
    faults = loop.lock_faults(judged(first_error=first_error, correction=np.sign(first_error) * 0.3e-3), 15)
    assert any("did not start in lock" in fault for fault in faults)


def test_power_from_the_supply_current():
    assert judged(supply=-1e-3)["power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert judged(supply=-2e-3)["power_mw"] == pytest.approx(1.4, rel=1e-6)


def test_output_frequency_is_the_ratio_times_the_feedback_rate():
    assert judged()["fout_ghz"] == pytest.approx(3.75, rel=1e-4)


def test_missing_feedback_edge_is_a_fault():
    faults = loop.lock_faults(judged(missing=5), 15)
    assert any("counted" in fault for fault in faults)


def test_no_feedback_near_the_first_reference_edge_fails():
    with pytest.raises(measure.MeasureError):
        judged(late_start=True)


def test_lock_run_without_edges_fails():
    data = lock_run()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        loop.judge_lock(data, JUDGED, STOP, 15, VDD)


# ---- settling run ----

def settle_run(errors):
    """Reference edges from JUDGED and feedback edges off them by the given errors."""
    references = JUDGED + PERIOD * np.arange(len(errors))
    stop = references[-1] + 0.5e-9
    time = np.arange(0, stop, STEP)
    return {"time": time, "v(ref)": square(time, references, PERIOD / 2),
            "v(fb)": square(time, references + np.asarray(errors), PERIOD / 2),
            "v(vctl)": np.full_like(time, 0.35), "v(vz)": np.full_like(time, 0.35)}, stop


def test_settling_judges_the_last_twenty_edges():
    errors = np.concatenate((np.linspace(600e-12, 30e-12, 20), np.full(19, 10e-12), [-18e-12]))
    data, stop = settle_run(errors)
    settled = loop.judge_settling(data, JUDGED - 1e-9, stop, 15)
    assert settled["lock_err_ps"] == pytest.approx(18, abs=0.5)
    assert settled["start_err_ps"] == pytest.approx(600, abs=0.5)
    assert settled["settle_ns"] == pytest.approx(20 * PERIOD * 1e9 + 1, abs=0.01)


def test_settling_picks_the_worst_of_either_sign():
    for late, early in ((22e-12, -12e-12), (12e-12, -22e-12)):
        errors = np.concatenate((np.full(10, 300e-12), np.full(20, 5e-12)))
        errors[15], errors[20] = late, early
        data, stop = settle_run(errors)
        assert loop.judge_settling(data, JUDGED - 1e-9, stop, 15)["lock_err_ps"] == pytest.approx(22, abs=0.5)


def test_unsettled_run_has_no_settling_time():
    data, stop = settle_run(np.full(30, 100e-12))
    settled = loop.judge_settling(data, JUDGED - 1e-9, stop, 15)
    assert settled["settle_ns"] is None
    assert settled["lock_err_ps"] == pytest.approx(100, abs=0.5)


def test_short_settling_run_fails():
    data, stop = settle_run(np.full(10, 5e-12))
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(data, JUDGED - 1e-9, stop, 15)


# ---- oscillator fit ----

def test_fit_curve_returns_the_parabola_through_three_points():
    curve = {"f0": 3.75e9, "k1": 1.6, "k2": 3.0, "vmid": 0.35}
    points = [{"vctl": v, "freq": loop.frequency_at(curve, v)} for v in (0.32, 0.38, 0.35)]
    fitted = loop.fit_curve(points)
    assert fitted["k1"] == pytest.approx(1.6, rel=1e-6)
    assert fitted["k2"] == pytest.approx(3.0, rel=1e-6)
    assert fitted["f0"] == pytest.approx(3.75e9)
    assert loop.frequency_at(fitted, 0.30) < loop.frequency_at(fitted, 0.40)


def test_fit_curve_needs_three_distinct_points():
    with pytest.raises(measure.MeasureError):
        loop.fit_curve([{"vctl": 0.35, "freq": 3.7e9}, {"vctl": 0.35, "freq": 3.7e9}, {"vctl": 0.36, "freq": 3.8e9}])


def test_lock_voltage_on_the_line_through_two_points():
    low, high = {"vctl": 0.32, "freq": 3.5e9}, {"vctl": 0.38, "freq": 4.1e9}
    assert loop.lock_voltage(low, high, 15) == pytest.approx(0.345, abs=1e-9)
    assert loop.lock_voltage(low, high, 14) == pytest.approx(0.32, abs=1e-9)


def test_lock_voltage_needs_a_rising_curve():
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage({"vctl": 0.32, "freq": 4.1e9}, {"vctl": 0.38, "freq": 3.5e9}, 15)



# ---- settling run's oscillator ----

CURVE = {"f0": 3.75e9, "k1": 1.6, "k2": 3.0, "vmid": 0.35}


def test_oscillator_table_follows_the_curve_divided_by_the_ratio():
    volts, freqs = loop.oscillator_table(CURVE, 15)
    assert volts[0] == pytest.approx(0.25) and volts[-1] == pytest.approx(0.45)
    assert np.interp(0.35, volts, freqs) == pytest.approx(250e6, rel=1e-9)
    assert np.interp(0.4, volts, freqs) == pytest.approx(3.75e9 * (1 + 1.6 * 0.05 + 3.0 * 0.05 ** 2) / 15, rel=1e-6)
    # between the table's points the straight lines stay within k2 (step / 2)^2 of the curve
    middle = 0.35 + loop.TABLE_STEP / 2
    assert np.interp(middle, volts, freqs) / (loop.frequency_at(CURVE, middle) / 15) - 1 < 2e-5


def test_oscillator_table_needs_a_rising_curve():
    with pytest.raises(measure.MeasureError):
        loop.oscillator_table({**CURVE, "k1": -1.6}, 15)


@pytest.mark.parametrize("edge_at, degrees", [(2e-9, 0.0), (1e-9, 90.0), (3e-9, 270.0)])
def test_first_phase_puts_the_ramp_midpoint_on_the_edge(edge_at, degrees):
    # the event comes half a ramp and the event delay before the midpoint
    shift = loop.FB_EVENT_DELAY + loop.FB_EDGE / 2
    assert loop.first_phase(250e6, edge_at + shift) == pytest.approx(degrees, abs=1e-6)


def test_first_phase_at_twice_the_frequency():
    shift = loop.FB_EVENT_DELAY + loop.FB_EDGE / 2
    assert loop.first_phase(500e6, 1e-9 + shift) == pytest.approx(0.0, abs=1e-6)


def test_first_feedback_follows_the_ring_speed():
    fitted = {**CURVE, "first_fb": 4.12e-9}
    assert loop.first_feedback(fitted, 0.35, 15) == pytest.approx(4.12e-9)
    # a ring 5 % fast counts its 15 cycles 5 % sooner, and the start and divider delays stay
    faster = loop.frequency_at(CURVE, 0.38)
    assert loop.first_feedback(fitted, 0.38, 15) == pytest.approx(4.12e-9 - 15 / 3.75e9 + 15 / faster)
    assert loop.first_feedback(fitted, 0.32, 15) > 4.12e-9


def test_settle_deck_starts_from_the_release(monkeypatch):
    monkeypatch.setattr(loop, "pump_code", lambda ratio: 7)
    fitted = {**CURVE, "first_fb": 4.12e-9}
    body, start, stop = loop.settle_deck({"vctl": 0.35, "vz": 0.35}, 15, fitted, 30)
    assert start == pytest.approx(loop.SETTLE_JUDGED - 1e-9)
    enable = float(body.split("vfb_en fb_en 0 pwl(0 0 ")[1].split()[0])
    release = loop.RELEASE + loop.LOGIC_DELAY
    assert enable == pytest.approx(release + 4.12e-9 - 2e-9, rel=1e-6)
    # a first edge within half a cycle of the release cannot be gated
    with pytest.raises(measure.MeasureError):
        loop.settle_deck({"vctl": 0.35, "vz": 0.35}, 15, {**fitted, "first_fb": 1.5e-9}, 30)


# ---- decks ----

def test_deck_with_a_missing_placeholder_fails():
    with pytest.raises(spice.SimulationError):
        loop.deck("fit", vctl=0.35)


def test_rails_are_least_significant_bit_first():
    assert loop.rails(0b110, 3) == "0 vdd vdd"
    assert loop.rails(7, 4) == "vdd vdd vdd 0"
