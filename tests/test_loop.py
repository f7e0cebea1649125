"""Loop bench judges on synthetic edges of known period, phase, charge and power."""

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import loop  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

VDD = 0.7
STEP = 1e-12
PERIOD = loop.REF_PERIOD
RATIO = 15
C1, C2 = 20e-12, 1.25e-12
PUMP = {"up": 21e-6, "down": 20e-6}
RESET = 60e-12
LATE = np.array([20, 17.5, 15, 12.5, 10]) * 1e-12
EARLY = np.array([-30, -28, -26, -24, -22]) * 1e-12


def square(time, rising, high):
    """A clock that is high for `high` seconds after each rising edge, with 10 ps ramps."""
    level = np.zeros_like(time)
    for edge in rising:
        level = np.maximum(level, np.clip((time - edge) / 10e-12 + 0.5, 0, 1)
                           * np.clip((edge + high - time) / 10e-12 + 0.5, 0, 1))
    return VDD * level


def lock_edges():
    judged = loop.FIRST_EDGE + PERIOD
    edges = judged + PERIOD * np.arange(loop.LOCK_EDGES)
    edges[loop.STEP_EDGE:] += loop.REF_STEP
    return judged, edges


def lock_run(errors=None, up=1.0, down=1.0, counts=None, missing=None, supply=-1e-3, ripple=True):
    """A lock run whose feedback edges are off the reference edges by errors, with counts ring cycles
    in each feedback period, and a pump whose up and down currents are the given shares of PUMP.

    Each edge leaves up x PUMP["up"] x error (late) or down x PUMP["down"] x error (early) on the filter,
    besides the reset's overlap, in which both halves run; a dead half (share 0) carries none."""
    errors = np.concatenate((LATE, EARLY)) if errors is None else np.asarray(errors, float)
    judged, references = lock_edges()
    stop = references[-1] + loop.AFTER + loop.WINDOW_CYCLES * PERIOD / RATIO + 0.1e-9
    time = np.arange(0, stop, STEP)
    feedback = references + errors
    counts = [RATIO] * (feedback.size - 1) if counts is None else counts
    ring = [feedback[0] - 0.5 * PERIOD / RATIO]
    for first, second, count in zip(feedback, feedback[1:], counts):
        ring += list(first + (np.arange(count) + 0.5) * (second - first) / count)
    charge = np.zeros_like(time)
    for edge, error in zip(references, errors):
        up_on, down_on = RESET + max(error, 0), RESET + max(-error, 0)
        step = up * PUMP["up"] * up_on - down * PUMP["down"] * down_on
        charge += step * (time > edge + max(error, 0) + RESET)
    level = 0.35 + charge / (C1 + C2)
    # ring ripple on vctl, which the windows must average out
    vctl = level + (0.2e-3 * np.sin(2 * np.pi * time * RATIO / PERIOD) if ripple else 0)
    if missing is not None:
        feedback = np.delete(feedback, missing)
    data = {"time": time, "v(ref)": square(time, np.concatenate(([loop.FIRST_EDGE], references)), PERIOD / 2),
            "v(fb)": square(time, feedback, PERIOD / 2), "v(xpll.r0)": square(time, ring, PERIOD / RATIO / 2),
            "v(vctl)": vctl, "v(vz)": level, "i(vsupply)": np.full_like(time, supply)}
    return data, judged, stop


def judged(**changes):
    data, first, stop = lock_run(**changes)
    return loop.judge_lock(data, first, stop, RATIO, VDD, PUMP, (C1, C2))


def faults(**changes):
    return loop.lock_faults(judged(**changes), RATIO)


# ---- lock run ----

def test_right_run_passes():
    locked = judged()
    assert locked["count"] == [RATIO] * (loop.LOCK_EDGES - 1)
    assert locked["errors"] * 1e12 == pytest.approx(np.concatenate((LATE, EARLY)) * 1e12, abs=0.05)
    assert locked["first_err_ps"] == pytest.approx(20, abs=0.05)
    # the reset overlap moves the charge by (up - down) x reset, 0.06 fC an edge
    late, early = loop.sides(locked)["late"], loop.sides(locked)["early"]
    assert loop.charge_ratio(*late[1:]) == pytest.approx(1 + 1e-6 * 60e-12 / (21e-6 * np.mean(LATE)), rel=1e-3)
    assert loop.charge_ratio(*early[1:]) == pytest.approx(1 + 1e-6 * 60e-12 / (20e-6 * np.mean(EARLY)), rel=1e-3)
    assert loop.lock_faults(locked, RATIO) == []


def test_charges_follow_the_pump_and_the_edge():
    locked = judged()
    assert locked["expected"][0] == pytest.approx(21e-6 * 20e-12, rel=1e-3)
    assert locked["expected"][-1] == pytest.approx(-20e-6 * 22e-12, rel=1e-3)
    assert locked["charges"][0] == pytest.approx(21e-6 * 20e-12 + 1e-6 * RESET, rel=2e-3)


def test_wrong_sign_fails_on_both_sides():
    found = faults(up=-1.0, down=-1.0)
    assert any("late" in fault and "filter took" in fault for fault in found)
    assert any("early" in fault and "filter took" in fault for fault in found)


def test_quarter_current_fails():
    found = faults(up=0.25, down=0.25)
    assert len([fault for fault in found if "filter took" in fault]) == 2


@pytest.mark.parametrize("share", [0.6, 1.6])
def test_within_a_factor_of_two_passes(share):
    assert faults(up=share, down=share) == []


# A dead half also leaves the reset's overlap unbalanced, which charges the filter the other way on
# the edges that the live half serves, so each fails on both sides.

def test_dead_down_half_fails():
    found = faults(down=0.0)
    assert any("early" in fault and "filter took" in fault for fault in found)


def test_dead_up_half_fails():
    found = faults(up=0.0)
    assert any("late" in fault and "filter took" in fault for fault in found)


@pytest.mark.parametrize("count", [14, 16])
def test_miscount_fails(count):
    counts = [RATIO] * (loop.LOCK_EDGES - 1)
    counts[6] = count
    found = faults(counts=counts)
    assert any("counted" in fault for fault in found)


def test_missing_feedback_edge_fails():
    found = faults(missing=4)
    assert any("counted" in fault for fault in found)


def test_missing_reference_edge_fails():
    data, first, stop = lock_run()
    time = data["time"]
    gap = (time > first + 3 * PERIOD - 0.5e-9) & (time < first + 3 * PERIOD + 2.5e-9)
    data["v(ref)"][gap] = 0
    with pytest.raises(measure.MeasureError, match="reference edges"):
        loop.judge_lock(data, first, stop, RATIO, VDD, PUMP, (C1, C2))


def test_feedback_of_one_sign_only_fails():
    found = faults(errors=np.concatenate((LATE, -EARLY)))
    assert any("early edges were" in fault for fault in found)


@pytest.mark.parametrize("first", [40e-12, -40e-12])
def test_a_run_not_started_in_lock_fails(first):
    errors = np.concatenate((LATE, EARLY))
    errors[0] = first
    assert any("did not start in lock" in fault for fault in faults(errors=errors))


def test_no_feedback_near_the_first_reference_edge_fails():
    data, first, stop = lock_run()
    data["v(fb)"] = square(data["time"], lock_edges()[1][3:] + 10e-12, PERIOD / 2)
    with pytest.raises(measure.MeasureError):
        loop.judge_lock(data, first, stop, RATIO, VDD, PUMP, (C1, C2))


def test_lock_run_without_feedback_fails():
    data, first, stop = lock_run()
    data["v(fb)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        loop.judge_lock(data, first, stop, RATIO, VDD, PUMP, (C1, C2))


def test_power_and_output_frequency():
    assert judged(supply=-1e-3)["power_mw"] == pytest.approx(0.7, rel=1e-6)
    assert judged(supply=-2e-3)["power_mw"] == pytest.approx(1.4, rel=1e-6)
    assert judged(errors=np.zeros(loop.LOCK_EDGES) + 5e-12)["fout_ghz"] == pytest.approx(3.75 * (1 - 40e-12 / 36e-9),
                                                                                       rel=1e-4)


def test_filter_charge_windows_average_the_ripple():
    time = np.arange(0, 10e-9, STEP)
    vz = 0.35 + 1e-4 * (time > 5e-9)
    vctl = vz + 0.3e-3 * np.sin(2 * np.pi * time * 3.75e9)
    charges = loop.filter_charges(time, vctl, vz, [5e-9], (C1, C2), 1 / 3.75e9)
    assert charges[0] == pytest.approx(1e-4 * (C1 + C2), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        loop.filter_charges(time, vctl, vz, [9.5e-9], (C1, C2), 1 / 3.75e9)


# ---- settling run ----

def settle_run(errors, extra=()):
    """Reference edges from SETTLE_JUDGED and feedback edges off them by the given errors, and any
    extra feedback edges."""
    references = loop.SETTLE_JUDGED + PERIOD * np.arange(len(errors))
    stop = references[-1] + 0.5e-9
    time = np.arange(0, stop, STEP)
    feedback = np.sort(np.concatenate((references + np.asarray(errors), extra)))
    return {"time": time, "v(ref)": square(time, references, PERIOD / 2), "v(fb)": square(time, feedback, PERIOD / 2),
            "v(vctl)": np.full_like(time, 0.35), "v(vz)": np.full_like(time, 0.35)}, stop


def test_settling_judges_the_last_twenty_edges():
    errors = np.concatenate((np.linspace(600e-12, 30e-12, 20), np.full(19, 10e-12), [-18e-12]))
    data, stop = settle_run(errors)
    settled = loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)
    assert settled["lock_err_ps"] == pytest.approx(18, abs=0.5)
    assert settled["start_err_ps"] == pytest.approx(600, abs=0.5)
    assert settled["settle_ns"] == pytest.approx(20 * PERIOD * 1e9 + 1, abs=0.01)
    assert settled["slips"] == 0


@pytest.mark.parametrize("first", [150e-12, -150e-12])
def test_settling_start_is_read_before_the_first_pulse(first):
    # the first pulse moves vctl from the earlier of the two edges on
    errors = np.concatenate(([first], np.full(29, 5e-12)))
    data, stop = settle_run(errors)
    pulse = loop.SETTLE_JUDGED + min(first, 0)
    data["v(vctl)"] = 0.35 + 0.01 * (data["time"] > pulse)
    data["v(vz)"] = 0.34 + 0.01 * (data["time"] > pulse + 1e-9)
    settled = loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)
    assert settled["start_vctl"] == pytest.approx(0.35) and settled["start_vz"] == pytest.approx(0.34)


def test_settling_picks_the_worst_of_either_sign():
    for late, early in ((22e-12, -12e-12), (12e-12, -22e-12)):
        errors = np.concatenate((np.full(10, 300e-12), np.full(20, 5e-12)))
        errors[15], errors[20] = late, early
        data, stop = settle_run(errors)
        assert loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)["lock_err_ps"] == pytest.approx(22, abs=0.5)


def test_settling_unwraps_a_slip():
    # the feedback gains a cycle and locks one edge ahead
    errors = np.concatenate((np.linspace(0, -2.6e-9, 8), np.linspace(-2.6e-9, -4e-9, 8), np.full(24, -4e-9)))
    data, stop = settle_run(errors, [loop.SETTLE_JUDGED + 39 * PERIOD])
    settled = loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)
    assert settled["slips"] == 1
    assert settled["unwrapped"][10] == pytest.approx(errors[10], abs=1e-12)
    assert settled["lock_err_ps"] == pytest.approx(0, abs=0.5)


def test_judged_cycles_must_follow_the_end_of_the_boost():
    data, stop = settle_run(np.full(40, 5e-12))
    assert loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO, 40 - loop.LAST)["lock_err_ps"] \
        == pytest.approx(5, abs=0.5)
    with pytest.raises(measure.MeasureError, match="before the boost ends on edge 21"):
        loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO, 41 - loop.LAST)


def test_unsettled_run_has_no_settling_time():
    data, stop = settle_run(np.full(30, 100e-12))
    settled = loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)
    assert settled["settle_ns"] is None
    assert settled["lock_err_ps"] == pytest.approx(100, abs=0.5)


def test_short_settling_run_fails():
    data, stop = settle_run(np.full(10, 5e-12))
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(data, loop.SETTLE_JUDGED - 1e-9, stop, RATIO)


# ---- ring staircase, curve and fit ----

LEVELS = loop.stair_levels(0.7)


def exponential(volts, gain=1.8, centre=0.35):
    return 3.75e9 * np.exp(gain * (np.asarray(volts) - centre))


def test_staircase_frequencies_per_level():
    freqs = exponential(LEVELS)
    ends = loop.stair_times(len(LEVELS))
    edges, time = [loop.RING_START], loop.RING_START
    while time < ends[-1]:
        level = min(np.searchsorted(ends, time, side="right"), len(LEVELS) - 1)
        time += 1 / freqs[level]
        edges.append(time)
    found = loop.held_frequencies(np.array([0, ends[-1]]), np.array(edges), len(LEVELS))
    assert found == pytest.approx(freqs, rel=2e-3)
    with pytest.raises(measure.MeasureError):
        loop.held_frequencies(np.array([0, ends[-2]]), np.array(edges), len(LEVELS))


def test_curve_passes_through_its_points_and_runs_straight_past_them():
    curve = loop.ring_curve(LEVELS, exponential(LEVELS))
    assert loop.frequency_at(curve, LEVELS) == pytest.approx(exponential(LEVELS), rel=1e-12)
    assert loop.frequency_at(curve, 0.3625) == pytest.approx(exponential(0.3625), rel=2e-4)
    assert loop.slope_at(curve, 0.35) == pytest.approx(1.8 * 3.75e9, rel=0.01)
    below = loop.frequency_at(curve, LEVELS[0] - 0.05)
    assert below == pytest.approx(curve["freqs"][0] - 0.05 * curve["slopes"][0], rel=1e-12)


def test_curve_needs_a_rising_ring():
    with pytest.raises(measure.MeasureError):
        loop.ring_curve(LEVELS, exponential(LEVELS)[::-1])
    with pytest.raises(measure.MeasureError):
        loop.ring_curve(LEVELS[:2], exponential(LEVELS[:2]))


def test_lock_voltage_on_the_curve():
    curve = loop.ring_curve(LEVELS, exponential(LEVELS))
    assert loop.lock_voltage(curve, 15) == pytest.approx(0.35, abs=2e-5)
    assert loop.lock_voltage(curve, 14) == pytest.approx(0.35 + np.log(14 / 15) / 1.8, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        loop.lock_voltage(curve, 9)


def held(measured):
    """held_point from a ring whose true curve is `measured`, with the divider's timing fixed."""
    calls = []

    def point(vctl, band, ratio, folder, stop, skip):
        calls.append(vctl)
        return {"vctl": vctl, "freq": float(measured(vctl)), "first_fb": 4.1e-9, "div_delay": 30e-12}

    return point, calls


def test_fit_takes_one_point_when_the_curve_is_right(monkeypatch, tmp_path):
    point, calls = held(exponential)
    monkeypatch.setattr(loop, "held_point", point)
    curve, locked, tried = loop.fit(loop.ring_curve(LEVELS, exponential(LEVELS)), 6, 15, tmp_path)
    assert len(calls) == 1 and abs(locked["miss"]) < loop.LOCK_TOLERANCE
    assert loop.frequency_at(curve, locked["vctl"]) == pytest.approx(locked["freq"], rel=1e-12)


@pytest.mark.parametrize("offset", [1.003, 0.997])
def test_fit_refines_a_start_off_by_more_than_the_tolerance(monkeypatch, tmp_path, offset):
    point, calls = held(lambda vctl: offset * exponential(vctl))
    monkeypatch.setattr(loop, "held_point", point)
    curve, locked, tried = loop.fit(loop.ring_curve(LEVELS, exponential(LEVELS)), 6, 15, tmp_path)
    assert len(tried) == 2 and abs(tried[0]["miss"]) > loop.LOCK_TOLERANCE
    assert abs(locked["miss"]) < loop.LOCK_TOLERANCE
    assert loop.frequency_at(curve, locked["vctl"]) == pytest.approx(locked["freq"], rel=1e-12)


def test_fit_that_misses_twice_fails_with_its_figure(monkeypatch, tmp_path):
    # a ring 1 % faster each time it is run
    runs = []

    def point(vctl, band, ratio, folder, stop, skip):
        runs.append(vctl)
        return {"vctl": vctl, "freq": float(exponential(vctl) * 1.01 ** len(runs)), "first_fb": 4.1e-9,
                "div_delay": 30e-12}

    monkeypatch.setattr(loop, "held_point", point)
    with pytest.raises(measure.MeasureError, match=r"\+0\.99\d\d %"):
        loop.fit(loop.ring_curve(LEVELS, exponential(LEVELS)), 6, 15, tmp_path)


def test_codes_from_the_staircase():
    # band running 3.60 to 3.90 GHz over the levels: v1..v2 slow, v3 fast, so bracket 2
    freqs = np.linspace(3.60e9, 3.90e9, len(LEVELS))
    code = loop.coarse_code(freqs, 15)
    assert code == [True, True, False, False, False]
    fine = loop.fine_answer(freqs, 15)
    # the bracket's midpoint m23 (3.6375 + ...) decides the quarter tap
    assert fine[1] == (freqs[3] < 3.75e9)
    assert loop.choose_tap(code, fine) == 2 + int(fine[1])
    assert loop.choose_tap([True] * 5, [True] * 5) == loop.preset.TAP_V5


# ---- decks ----

CURVE = loop.ring_curve(LEVELS, exponential(LEVELS))
LOCKED = {"vctl": 0.35, "freq": 3.75e9, "first_fb": 4.12e-9, "div_delay": 30e-12}


def pwl_points(body, source):
    text = re.search(rf"^{source} \S+ 0 pwl\(([^)]*)\)", body, re.M)[1].replace("{vdd}", str(VDD))
    values = np.array(text.split(), float)
    return values[0::2], values[1::2]


def test_oscillator_table_follows_the_curve_at_the_ring_rate():
    volts, freqs = loop.oscillator_table(CURVE, 0.35)
    assert volts[0] == pytest.approx(0.25) and volts[-1] == pytest.approx(0.45)
    assert np.interp(0.35, volts, freqs) == pytest.approx(3.75e9, rel=1e-6)
    middle = 0.35 + loop.TABLE_STEP / 2
    assert abs(np.interp(middle, volts, freqs) / loop.frequency_at(CURVE, middle) - 1) < 2e-5


@pytest.mark.parametrize("edge_at, degrees", [(2e-9, 0.0), (1e-9, 90.0), (3e-9, 270.0)])
def test_first_phase_puts_the_ramp_midpoint_on_the_edge(edge_at, degrees):
    # at 250 MHz a nanosecond is a quarter cycle; the rising event comes at half a cycle
    shift = 3 * loop.FB_EVENT_DELAY + loop.FB_EDGE / 2
    assert loop.first_phase(250e6, edge_at + shift) == pytest.approx(degrees, abs=1e-6)


def test_first_feedback_follows_the_ring_speed():
    assert loop.first_feedback(LOCKED, CURVE, 0.35, 15) == pytest.approx(4.12e-9, rel=1e-6)
    faster = loop.frequency_at(CURVE, 0.38)
    assert loop.first_feedback(LOCKED, CURVE, 0.38, 15) == pytest.approx(4.12e-9 - 15 / 3.75e9 + 15 / faster)


def code_at(sources, time):
    return sum(int(np.interp(time, *pwl_values(sources[f"vcode{bit}src"])) > VDD / 2) << bit for bit in range(5))


def pwl_values(points):
    values = np.array(points.replace("{vdd}", str(VDD)).split(), float)
    return values[0::2], values[1::2]


def test_settle_deck_holds_the_boost_from_the_release(monkeypatch):
    monkeypatch.setattr(loop, "pump_code", lambda ratio: 7)
    body, start = loop.settle_deck({"vctl": 0.35, "vz": 0.35}, 15, CURVE, LOCKED)
    assert start == pytest.approx(loop.SETTLE_JUDGED - 1e-9)
    release = loop.RELEASE + loop.LOGIC_DELAY
    sources = {name: re.search(rf"^{name} \S+ 0 pwl\(([^)]*)\)", body, re.M)[1]
               for name in [f"vcode{bit}src" for bit in range(5)] + ["vboostsrc"]}
    assert [code_at(sources, time) for time in (release - 1e-9, release + 1e-9, release + 1e-6)] == [7, 28, 28]
    times, levels = pwl_values(sources["vboostsrc"])
    assert np.interp([release - 1e-12, release + 30e-12, release + 1e-6], times, levels) == pytest.approx([0, VDD, VDD])
    # the divider's gate opens a quarter of a ring cycle before the ring edge of the first feedback edge
    enable = float(body.split("vfb_en fb_en 0 pwl(0 0 ")[1].split()[0]) + loop.EDGE / 2
    ring_edge = release + 4.12e-9 - 3 * loop.FB_EVENT_DELAY - loop.FB_EDGE / 2
    assert enable == pytest.approx(ring_edge - 0.25 / 3.75e9, abs=1e-15)
    assert "div_factor=15 high_cycles=7 i_count=0" in body
    assert loop.first_phase(3.75e9, release + 4.12e-9) == pytest.approx(
        float(re.search(r"init_phase=(\S+)", body)[1]), abs=1e-5)
    assert not re.search(r"^tran", body, re.M) and "save v(ref) v(fb) v(vctl) v(vz) v(win) v(boost)" in body
    with pytest.raises(measure.MeasureError):
        loop.settle_deck({"vctl": 0.35, "vz": 0.35}, 15, CURVE, {**LOCKED, "first_fb": 0.08e-9})


@pytest.mark.parametrize("code, boosted", [(7, 28), (8, 31), (6, 24)])
def test_boost_ends_after_the_given_cycles(code, boosted):
    sources = loop.boost_sources(code, 36, "0.7")
    release = loop.RELEASE + loop.LOGIC_DELAY
    fall = loop.edge_time(36) + loop.LOGIC_DELAY
    assert [code_at(sources, time) for time in (release - 1e-12, release + 30e-12, fall - 1e-12, fall + 30e-12)] \
        == [code, boosted, boosted, code]
    times, levels = pwl_values(sources["vboostsrc"])
    assert np.interp([release - 1e-12, fall - 1e-12, fall + 30e-12], times, levels) == pytest.approx([0, VDD, 0])


def test_boost_code_is_four_times_saturated():
    assert [loop.boost_code(code) for code in (1, 6, 7, 8, 15)] == [4, 24, 28, 31, 31]


def test_lock_deck_steps_the_reference_late_from_its_edge(monkeypatch):
    monkeypatch.setattr(loop, "pump_code", lambda ratio: 7)
    body, judged_at, stop = loop.lock_deck({"band": 6, "vctl": 0.35, "vz": 0.35}, 15, LOCKED)
    times, levels = pwl_points(body, "vrefsrc")
    rising = measure.crossings(times, levels, VDD / 2)
    counted = rising[rising > judged_at - 0.5e-9]
    expected = judged_at + PERIOD * np.arange(counted.size)
    expected[loop.STEP_EDGE:] += loop.REF_STEP
    assert counted[:loop.LOCK_EDGES] == pytest.approx(expected[:loop.LOCK_EDGES], abs=1e-15)
    ring_start = float(re.search(r"vring_ensrc ring_ensrc 0 pwl\(0 0 (\S+)", body)[1])
    assert ring_start + LOCKED["first_fb"] == pytest.approx(judged_at + loop.LOCK_OFFSET, rel=1e-9)
    assert stop > counted[loop.LOCK_EDGES - 1] + loop.AFTER + loop.WINDOW_CYCLES * PERIOD / 15
    assert re.search(r"ck270 0 wdog_ck", body)


def test_deck_with_a_missing_placeholder_fails():
    with pytest.raises(spice.SimulationError):
        loop.deck("fit", vctl=0.35)


def test_rails_are_least_significant_bit_first():
    assert loop.rails(0b110, 3) == "0 vdd vdd"
    assert loop.rails(7, 4) == "vdd vdd vdd 0"


def test_pump_at_reads_each_half():
    sweep = np.linspace(0.15, 0.55, 41)
    currents = {7: (sweep, 21e-6 + 0 * sweep, 20e-6 + 10e-6 * (sweep - 0.35))}
    assert loop.pump_at(currents, 7, 0.40) == pytest.approx((21e-6, 20.5e-6))
    with pytest.raises(measure.MeasureError):
        loop.pump_at(currents, 7, 0.6)


# ---- divider timing and the real-number loop's keys ----

RING_PERIOD = PERIOD / RATIO


def divider_edges(first_count, delay, start=0.5e-9):
    """Ring edges from half a cycle after the start, and feedback edges `delay` after ring edge
    first_count and every RATIO after it."""
    ring = start + (np.arange(60) + 0.5) * RING_PERIOD
    return ring, ring[[first_count - 1, first_count - 1 + RATIO, first_count - 1 + 2 * RATIO]] + delay


@pytest.mark.parametrize("first_count, extra", [(15, 0), (16, 1), (13, -2)])
def test_divider_timing_reads_the_delay_and_the_first_edge(first_count, extra):
    ring, feedback = divider_edges(first_count, 40e-12)
    delay, found = loop.divider_timing(ring, feedback, RATIO, 0.5e-9)
    assert delay == pytest.approx(40e-12, abs=1e-15) and found == extra


def test_divider_timing_ignores_edges_before_the_start():
    ring, feedback = divider_edges(15, 40e-12)
    early = np.concatenate(([0.1e-9, 0.2e-9], ring))
    assert loop.divider_timing(early, np.concatenate(([0.25e-9], feedback)), RATIO, 0.5e-9) == \
        pytest.approx((40e-12, 0), abs=1e-15)


@pytest.mark.parametrize("case", ["wrong count", "one feedback edge", "no ring", "no delay"])
def test_divider_timing_of_a_wrong_run_fails(case):
    ring, feedback = divider_edges(15, 40e-12)
    if case == "wrong count":
        ring = np.delete(ring, 20)
    elif case == "one feedback edge":
        feedback = feedback[:1]
    elif case == "no ring":
        ring = ring[:0]
    else:
        feedback = ring[[14, 29, 44]]
    with pytest.raises(measure.MeasureError):
        loop.divider_timing(ring, feedback, RATIO, 0.5e-9)


class FakeBlocks:
    """The model bench's block measurements, with known answers: code c sources 3.1 c uA and sinks 2.9 c uA
    at every vctl."""

    def __init__(self):
        self.asked = {}

    def pump_currents(self, codes):
        self.asked["pump"] = list(codes)
        sweep = np.linspace(0.15, 0.55, 11)
        return {code: (sweep, np.full(11, 3.1e-6 * code), np.full(11, 2.9e-6 * code)) for code in codes}

    def pump_leakage(self, code):
        self.asked["leakage"] = code
        sweep = np.linspace(0.15, 0.55, 11)
        return sweep, 1e-9 * sweep

    def detector(self, vdd, code):
        self.asked["detector"] = code
        return 60e-12, (45e-12, 100e-12), {}, {}

    def boost_resistance(self, vdd):
        return 2000.0, [1900.0, 2100.0]


def test_block_values_at_the_lock_point():
    fake = FakeBlocks()
    blocks = loop.block_values(fake, 7, {"vctl": 0.35, "div_delay": 40e-12, "first_extra": 0}, VDD)
    assert fake.asked == {"pump": list(range(1, 32)), "leakage": 7, "detector": 7}
    assert blocks["pump"][28] == pytest.approx(84e-6) and blocks["up"][7] == pytest.approx(21.7e-6)
    assert blocks["down"][7] == pytest.approx(20.3e-6)
    # up over down, not the other way
    assert blocks["mismatch"] == pytest.approx(0.0667, abs=1e-4)
    assert blocks["leak"] == pytest.approx(0.35e-9)
    assert (blocks["reset"], blocks["w"], blocks["w2"], blocks["r_boost"]) == (60e-12, 45e-12, 100e-12, 2000.0)


def test_step_params_carry_every_key_of_the_step_run(tmp_path):
    fake = FakeBlocks()
    blocks = loop.block_values(fake, 7, {"vctl": 0.35, "div_delay": 40e-12, "first_extra": 0}, VDD)
    corner = {"vdd": VDD, "rscale": 1.1, "cscale": 0.9}
    params = loop.step_params(CURVE, 6, blocks, {"r": 4e3, "c1": C1, "c2": C2}, corner)
    assert set(loop.rnloop.STEP_KEYS) <= set(params)
    assert params["ring.vmin"] == LEVELS[0] and params["ring.vmax"] == LEVELS[-1]
    assert params["ring.f_6_3"] == CURVE["freqs"][3] and params["div.delay_ns"] == pytest.approx(0.04)
    assert params["pfd.w_ns"] == pytest.approx(0.045) and params["lf.rscale"] == 1.1
    errors, slips = loop.rnloop.phase_step(params, RATIO, 7, 0.35, 0.35, 20e-12, 6, tmp_path)
    assert errors[0] == pytest.approx(20e-12, abs=0.5e-12) and slips == 0


def test_step_params_without_every_pump_code_fail():
    fake = FakeBlocks()
    blocks = loop.block_values(fake, 7, {"vctl": 0.35, "div_delay": 40e-12, "first_extra": 0}, VDD)
    del blocks["pump"][31]
    with pytest.raises(measure.MeasureError, match="31"):
        loop.step_params(CURVE, 6, blocks, {"r": 4e3, "c1": C1, "c2": C2}, {"vdd": VDD, "rscale": 1, "cscale": 1})


# ---- the boost's end ----

SHIPPED = {"BOOST_MIN": 16, "BOOST_CLEAN": 16, "BOOST_MAX": 64}


def flags(*runs):
    """Win flags from (count, error) pairs."""
    return [error for count, error in runs for _ in range(count)]


def test_boost_limits_come_from_the_logic():
    values = loop.logic()
    assert {name: values[name] for name in SHIPPED} == SHIPPED


def test_logic_without_a_boost_limit_fails(monkeypatch):
    parameters = {name: value for name, value in loop.logic().items() if name != "BOOST_CLEAN"}
    bench = SimpleNamespace(logic_parameters=lambda text: parameters)
    monkeypatch.setattr(loop.agreement, "model_bench", lambda: bench)
    with pytest.raises(measure.MeasureError, match="BOOST_CLEAN"):
        loop.logic.__wrapped__()


def test_boost_ends_on_the_sixteenth_clean_comparison():
    # the first flag after the release is always an error
    assert loop.boost_end(flags((1, True), (30, False)), SHIPPED) == 17
    assert loop.boost_end(flags((5, True), (16, False)), SHIPPED) == 21
    assert loop.boost_end(flags((5, True), (15, False)), SHIPPED) is None


def test_boost_run_broken_at_its_fifteenth_clean_comparison():
    assert loop.boost_end(flags((1, True), (14, False), (1, True), (20, False)), SHIPPED) == 32


def test_boost_run_broken_on_the_edge_it_would_end():
    assert loop.boost_end(flags((1, True), (15, False), (1, True), (20, False)), SHIPPED) == 33


def test_boost_never_clean_ends_at_the_maximum():
    assert loop.boost_end(flags((70, True)), SHIPPED) == 64
    assert loop.boost_end(flags((63, True)), SHIPPED) is None
    # a clean run that would end on edge 65 ends on 64
    assert loop.boost_end(flags((49, True), (20, False)), SHIPPED) == 64
    assert loop.boost_end(flags((48, True), (20, False)), SHIPPED) == 64
    assert loop.boost_end(flags((47, True), (20, False)), SHIPPED) == 63


def test_boost_clean_before_its_minimum_ends_at_the_minimum():
    short = {**SHIPPED, "BOOST_CLEAN": 4}
    assert loop.boost_end(flags((1, True), (30, False)), short) == 16
    assert loop.boost_end(flags((30, False)), SHIPPED) == 16
    # the count saturates, so a run longer than BOOST_CLEAN still ends on the minimum
    assert loop.boost_end(flags((1, True), (10, False), (1, True), (20, False)), short) == 16
    assert loop.boost_end(flags((1, True), (11, False), (1, True), (20, False)), short) == 17
    assert loop.boost_end(flags((1, True), (12, False), (1, True), (20, False)), short) == 18


def test_boost_rule_takes_the_logic_by_default():
    assert loop.boost_end(flags((1, True), (40, False))) == 1 + loop.logic()["BOOST_CLEAN"]


def test_boost_rule_needs_levels():
    with pytest.raises(measure.MeasureError, match="edge 2"):
        loop.boost_end([True, 0.3, False], SHIPPED)


def test_win_flag_reads_the_rails_and_fails_between():
    assert loop.win_flag(0.69, VDD, 3) is True and loop.win_flag(0.01, VDD, 3) is False
    with pytest.raises(measure.MeasureError, match="edge 3"):
        loop.win_flag(0.35, VDD, 3)


class FakeSession:
    """Stands for ngspice: win from a list of flags, one an edge, and a record of every call."""

    def __init__(self, win, *args, **kwargs):
        self.win, self.calls, self.time = win, [], 0.0

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        pass

    def run_to(self, time, stop, max_step):
        assert time < stop
        self.calls.append(("run_to", time))
        self.time = time

    def last(self, vector):
        assert vector == "v(win)"
        edge = round((self.time + loop.WIN_LEAD - loop.RELEASE) / PERIOD)
        return VDD if self.win[edge - 1] else 0.0

    def alter(self, source, points):
        self.calls.append(("alter", source, points))

    def write(self, file_name, vectors):
        self.calls.append(("write", file_name, tuple(vectors)))


def test_settling_run_reads_win_before_each_edge_and_ends_the_boost_on_the_rule(monkeypatch):
    win = flags((1, True), (3, False), (1, True), (40, False))
    sessions = []

    def session(*args, **kwargs):
        sessions.append(FakeSession(win))
        return sessions[-1]

    monkeypatch.setattr(loop, "Session", session)
    monkeypatch.setattr(loop, "pump_code", lambda ratio: 7)
    end, read, start, stop = loop.settling_run({"vctl": 0.35, "vz": 0.35}, 15, CURVE, LOCKED, None)
    assert end == 21 and read == win[:21]
    calls = sessions[0].calls
    samples = [call[1] for call in calls if call[0] == "run_to"]
    assert samples[:-1] == pytest.approx([loop.edge_time(edge) - loop.WIN_LEAD for edge in range(1, 22)])
    assert samples[-1] == pytest.approx(loop.edge_time(21 + loop.LAST) + loop.SETTLE_TAIL) == stop
    altered = {call[1]: call[2] for call in calls if call[0] == "alter"}
    assert set(altered) == {f"vcode{bit}src" for bit in range(5)} | {"vboostsrc"}
    fall = loop.edge_time(21) + loop.LOGIC_DELAY
    assert code_at(altered, fall - 1e-12) == 28 and code_at(altered, fall + 30e-12) == 7
    assert [call[0] for call in calls[-8:]] == ["alter"] * 6 + ["run_to", "write"]
    assert "v(win)" in calls[-1][2] and "v(boost)" in calls[-1][2]


def boost_run(win, boost_end_edge, edges=40):
    """Saved settling data with win and boost levels: win[i] on edge i + 1, boost high to the end edge."""
    references = loop.SETTLE_JUDGED + PERIOD * np.arange(edges)
    time = np.arange(0, references[-1] + 0.5e-9, 10e-12)
    index = np.clip(np.searchsorted(references - PERIOD / 2, time) - 1, 0, edges - 1)
    levels = np.array(list(win) + [False] * (edges - len(win)))
    fall = loop.edge_time(boost_end_edge) + loop.LOGIC_DELAY
    boost = np.where((time > loop.RELEASE + loop.LOGIC_DELAY) & (time < fall), VDD, 0.0)
    # win changes on the falling reference edge before the edge that samples it
    return {"time": time, "v(win)": np.where(levels[index] & (time > loop.RELEASE), VDD, 0.0), "v(boost)": boost}, \
        references


def test_check_boost_passes_a_run_that_follows_the_rule():
    win = flags((1, True), (2, False), (1, True), (36, False))
    data, references = boost_run(win, 20)
    loop.check_boost(data, references, 20, win[:20])


def test_check_boost_fails_an_end_one_edge_late_or_early():
    win = flags((1, True), (2, False), (1, True), (36, False))
    for end in (19, 21):
        data, references = boost_run(win, end)
        with pytest.raises(measure.MeasureError, match="rule ends the boost on edge 20"):
            loop.check_boost(data, references, end, win[:end])


def test_check_boost_fails_flags_that_differ_from_those_read():
    win = flags((1, True), (2, False), (1, True), (36, False))
    data, references = boost_run(win, 20)
    read = list(win[:20])
    read[7] = True
    with pytest.raises(measure.MeasureError, match="differ"):
        loop.check_boost(data, references, 20, read)


def test_check_boost_fails_a_boost_line_that_stays_high():
    win = flags((1, True), (2, False), (1, True), (36, False))
    data, references = boost_run(win, 20)
    data["v(boost)"] = np.where(data["time"] > loop.RELEASE + loop.LOGIC_DELAY, VDD, 0.0)
    with pytest.raises(measure.MeasureError, match="high on edge 21"):
        loop.check_boost(data, references, 20, win[:20])


# ---- ngspice stopped and resumed ----

RC = """v1 a 0 pwl(0 0 1n 0 1.01n 0.7)
r1 a b 1k
c1 b 0 1p
.control
set wr_singlescale
set wr_vecnames
save v(a) v(b)
.endc
"""


def test_session_stops_alters_and_resumes(tmp_path):
    with loop.Session("rc", RC, [], tmp_path) as session:
        session.run_to(5e-9, 20e-9, "20p")
        assert 5e-9 < session.last("time") <= 5.02e-9
        assert session.last("v(b)") == pytest.approx(0.7 * (1 - np.exp(-(session.last("time") - 1.01e-9) / 1e-9)),
                                                      rel=2e-3)
        session.alter("v1", "0 0 1n 0 1.01n 0.7 6n 0.7 6.01n 0")
        session.run_to(12e-9, 20e-9, "20p")
        session.write("wave.txt", ["v(a)", "v(b)"])
    data = measure.load(tmp_path / "wave.txt")
    assert np.interp([5.9e-9, 6.1e-9, 11.9e-9], data["time"], data["v(a)"]) == pytest.approx([0.7, 0, 0])
    assert data["time"][-1] == pytest.approx(12e-9, abs=0.03e-9)
    assert (tmp_path / "rc.log").exists()


@pytest.mark.parametrize("step", ["alter", "vector", "past the end"])
def test_session_fails_on_a_bad_step(tmp_path, step):
    with pytest.raises(spice.SimulationError):
        with loop.Session("rc", RC, [], tmp_path) as session:
            session.run_to(5e-9, 20e-9, "20p")
            if step == "alter":
                session.alter("vnone", "0 0 1n 0.7")
            elif step == "vector":
                session.last("v(nowhere)")
            else:
                session.run_to(25e-9, 30e-9, "20p")


def test_session_fails_on_a_transient_that_ends_before_the_stop(tmp_path):
    with pytest.raises(spice.SimulationError, match="did not stop"):
        with loop.Session("rc", RC, [], tmp_path) as session:
            session.run_to(5e-9, 20e-9, "20p")
            session.command("delete all", "resume")
            session.run_to(25e-9, 30e-9, "20p")


# ---- lock plot ----

def plot_folder(folder, boost):
    references = loop.SETTLE_JUDGED + PERIOD * np.arange(30)
    time = np.arange(0, references[-1] + 2e-9, 10e-12)
    columns = {"time": time, "v(ref)": square(time, references, PERIOD / 2),
               "v(fb)": square(time, references + 5e-12, PERIOD / 2), "v(vctl)": np.full_like(time, 0.35),
               "v(vz)": np.full_like(time, 0.35), "v(boost)": boost(time)}
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "wave.txt", np.column_stack(list(columns.values())), header=" ".join(columns), comments="")


def test_lock_plot_marks_the_boost_end(tmp_path):
    import plot_lock
    plot_folder(tmp_path / "settle", lambda time: np.where((time > 5e-9) & (time < 60e-9), VDD, 0.0))
    plot_lock.main(tmp_path / "settle", tmp_path / "lock.png", "test")
    assert (tmp_path / "lock.png").stat().st_size > 0


def test_lock_plot_of_a_boost_that_never_ends_fails(tmp_path):
    import plot_lock
    plot_folder(tmp_path / "settle", lambda time: np.where(time > 5e-9, VDD, 0.0))
    with pytest.raises(measure.MeasureError, match="falls 0 times"):
        plot_lock.main(tmp_path / "settle", tmp_path / "lock.png", "test")
