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
    assert div.ratio_errors(good, 2) == 0
    assert div.ratio_errors({**good, (5.4, 9): [9, 10, 9]}, 2) == 1
    assert div.ratio_errors({**good, (5.4, 9): [10, 9, 9], (2.0, 9): [9]}, 2) == 2


def test_ratio_errors_counts_a_short_run():
    assert div.ratio_errors({(2.0, 12): [12]}, 1) == 0
    assert div.ratio_errors({(2.0, 12): [12]}, 2) == 1
    assert div.ratio_errors({(2.0, 12): []}, 1) == 1


def test_fastest_code_in_both_orders():
    assert div.fastest({6: 0.547, 7: 0.544}) == (6, 0.547)
    assert div.fastest({7: 0.544, 6: 0.547}) == (6, 0.547)
    assert div.fastest({6: 0.544, 7: 0.547}) == (7, 0.547)
    with pytest.raises(measure.MeasureError):
        div.fastest({})


def test_every_ratio_runs_at_the_top_rate():
    assert sorted(ratio for group in div.TOP_GROUPS for ratio in group) == list(div.RATIOS)
    assert div.TOP_PERIODS >= 2


def test_the_low_sweep_has_each_cell_swallow_alone_and_together():
    swallows = {ratio - 8 for ratio in div.LOW_RATIOS}
    assert {0, 1, 2, 4, 7} <= swallows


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


def pump_curve(knee=0.52, slope=200e-6, current=20e-6):
    """A pump current flat at current up to knee, then falling by slope per volt, on 5 mV steps from 0.35 V."""
    vctl = np.round(np.arange(0.35, 0.70001, 0.005), 6)
    return vctl, np.where(vctl <= knee, current, current - slope * (vctl - knee))


def test_compliance_known():
    vctl, current = pump_curve()
    # 10 % of 20 uA is lost 10 mV past the knee
    assert div.compliance(vctl, current) == pytest.approx(0.53)
    assert div.compliance(vctl, current, drop=0.2) == pytest.approx(0.54)


def test_compliance_takes_the_first_fall():
    vctl, current = pump_curve()
    current[-3:] = 20e-6
    assert div.compliance(vctl, current) == pytest.approx(0.53)


def test_compliance_reads_a_current_that_holds_as_a_failure():
    vctl, current = pump_curve(knee=0.9)
    with pytest.raises(measure.MeasureError):
        div.compliance(vctl, current)


def test_compliance_refuses_a_sinking_or_garbled_sweep():
    vctl, current = pump_curve()
    with pytest.raises(measure.MeasureError):
        div.compliance(vctl, -current)
    with pytest.raises(measure.MeasureError):
        div.compliance(vctl[::-1], current[::-1])
    with pytest.raises(measure.MeasureError):
        div.compliance(vctl[:5], current)
    with pytest.raises(measure.MeasureError):
        div.compliance(vctl[:1], current[:1])


def chirp(first_ghz, last_ghz, start=0.0, stop=3e-9):
    """Rising edges of a clock whose frequency moves linearly in time from first_ghz to last_ghz."""
    edges, time = [], start
    while time < stop:
        edges.append(time)
        rate = first_ghz + (last_ghz - first_ghz) * (time - start) / (stop - start)
        time += 1e-9 / rate
    return np.array(edges)


def test_settling_from_above_known():
    first, second = div.settling_from_above(chirp(5.0, 5.0), 1e-9, 3e-9)
    assert first == pytest.approx(5e9, rel=1e-6) and second == pytest.approx(5e9, rel=1e-6)
    first, second = div.settling_from_above(chirp(4.8, 4.6), 1e-9, 3e-9)
    assert 4.6e9 < second < first < 4.8e9


def test_settling_from_above_takes_a_speed_up_within_its_resolution():
    first, second = div.settling_from_above(chirp(5.0, 5.002), 1e-9, 3e-9)
    assert first < second < first * (1 + div.SPEEDUP_ALLOWED)


def test_settling_from_above_refuses_a_ring_speeding_up():
    with pytest.raises(measure.MeasureError):
        div.settling_from_above(chirp(4.6, 4.8), 1e-9, 3e-9)


def test_settling_from_above_needs_edges_in_each_half():
    edges = chirp(5.0, 5.0)
    with pytest.raises(measure.MeasureError):
        div.settling_from_above(edges[edges < 1.5e-9], 1e-9, 3e-9)
