import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import obuf  # noqa: E402

PERIOD = 266.7e-12


def clock(cycles, high, start=1e-9, period=PERIOD):
    rises = start + period * np.arange(cycles)
    return rises, rises + high


def test_pulse_widths_high_and_low():
    rises, falls = clock(10, 120e-12)
    widths = obuf.pulse_widths(rises, falls, [(0.0, 1.0)])
    assert min(widths) == pytest.approx(120e-12)
    assert max(widths) == pytest.approx(PERIOD - 120e-12)
    assert len(widths) == 19


def test_pulse_widths_finds_a_runt_and_keeps_to_the_windows():
    rises, falls = clock(10, 130e-12)
    falls[4] = rises[4] + 30e-12
    assert min(obuf.pulse_widths(rises, falls, [(0.0, 1.0)])) == pytest.approx(30e-12)
    assert min(obuf.pulse_widths(rises, falls, [(0.0, rises[4] + 10e-12)])) == pytest.approx(130e-12)
    later = obuf.pulse_widths(rises, falls, [(0.0, rises[4] + 10e-12), (falls[4], 1.0)])
    assert min(later) == pytest.approx(130e-12)
    assert max(later) == pytest.approx(PERIOD - 30e-12)


def test_pulse_widths_rejects_a_missing_edge():
    rises, falls = clock(10, 130e-12)
    with pytest.raises(measure.MeasureError):
        obuf.pulse_widths(rises, np.delete(falls, 3), [(0.0, 1.0)])


def test_duty_cycle_known_and_gaps_skipped():
    rises, falls = clock(20, 0.45 * PERIOD)
    assert obuf.duty_cycle(rises, falls, PERIOD) == pytest.approx(0.45)
    late_rises, late_falls = clock(20, 0.55 * PERIOD, start=20e-9)
    both = obuf.duty_cycle(np.concatenate((rises, late_rises)), np.concatenate((falls, late_falls)), PERIOD)
    assert both == pytest.approx(0.50)


def test_duty_cycle_fails_without_cycles_or_with_a_lost_edge():
    rises, falls = clock(1, 0.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        obuf.duty_cycle(rises, falls, PERIOD)
    rises, falls = clock(10, 0.5 * PERIOD)
    with pytest.raises(measure.MeasureError):
        obuf.duty_cycle(rises, np.delete(falls, 2), PERIOD)


def test_event_times_walk_the_period():
    events = obuf.event_times(PERIOD)
    for start in (0.1e-9, 0.1e-9 + PERIOD / 16 - 1e-15, 0.1e-9 + PERIOD / 32):
        reference = start + PERIOD * np.arange(400)
        assert obuf.distinct_offsets(events[0::2], reference, PERIOD, PERIOD / 16) == 8
        assert obuf.distinct_offsets(events[1::2], reference, PERIOD, PERIOD / 16) == 8
    assert np.all(np.diff(events) >= 3 * PERIOD)


def test_distinct_offsets_counts_clusters():
    reference = PERIOD * np.arange(1, 50)
    same = [reference[5] + 10e-12, reference[9] + 12e-12, reference[20] + PERIOD - 2e-12]
    assert obuf.distinct_offsets(same, reference, PERIOD, PERIOD / 16) == 1
    spread = [reference[5] + 10e-12, reference[9] + 0.6 * PERIOD]
    assert obuf.distinct_offsets(spread, reference, PERIOD, PERIOD / 16) == 2
    assert obuf.distinct_offsets(spread[::-1], reference, PERIOD, PERIOD / 16) == 2
    with pytest.raises(measure.MeasureError):
        obuf.distinct_offsets([0.5 * PERIOD], reference, PERIOD, PERIOD / 16)


def test_choose_band_prefers_the_target_near_mid_control():
    table = {0: [1.5e9, 2.0e9, 2.5e9], 1: [3.0e9, 3.7e9, 4.4e9], 2: [3.6e9, 4.3e9, 5.0e9]}
    assert obuf.choose_band(table, 3.75e9) == 1
    assert obuf.choose_band({2: table[2], 1: table[1]}, 3.75e9) == 1
    assert obuf.choose_band({0: table[0]}, 3.75e9) is None
    assert obuf.choose_band({0: [float("nan"), 4.0e9], 2: table[2]}, 3.75e9) == 2


def test_search_band_agrees_with_the_whole_grid():
    generator = np.random.default_rng(7)
    for _ in range(300):
        bottoms = 1.2e9 * np.cumprod(generator.uniform(1.05, 1.4, 8))
        widths = generator.uniform(1.5, 1.9) * generator.uniform(0.98, 1.02, 8)
        table = {band: [bottoms[band], bottoms[band] * widths[band]] for band in range(8)}
        if generator.uniform() < 0.3:
            table[0] = [float("nan"), table[0][1]]
        target = generator.uniform(1.0e9, 8.0e9)
        asked = []

        def rates_of(band):
            asked.append(band)
            return table[band]

        band, measured = obuf.search_band(rates_of, target)
        assert band == obuf.choose_band(table, target)
        assert len(asked) == len(set(asked)) <= 4
        assert all(measured[member] == table[member] for member in asked)


def test_search_band_near_the_ends():
    table = {band: [1e9 * 1.3 ** band, 1.7e9 * 1.3 ** band] for band in range(8)}
    assert obuf.search_band(lambda band: table[band], 1.2e9)[0] == 0
    assert obuf.search_band(lambda band: table[band], 1.5e9 * 1.3 ** 7)[0] == 7
    assert obuf.search_band(lambda band: table[band], 0.5e9)[0] is None
    assert obuf.search_band(lambda band: table[band], 2e10)[0] is None


def test_search_band_refuses_bands_out_of_order():
    table = {band: [1e9 * 1.3 ** band, 1.7e9 * 1.3 ** band] for band in range(8)}
    table[3], table[4] = table[4], table[3]
    with pytest.raises(measure.MeasureError):
        obuf.search_band(lambda band: table[band], np.sqrt(1.7) * 1e9 * 1.3 ** 3)


def test_control_for_interpolates_and_refuses_outside():
    assert obuf.control_for([0.2, 0.5], [3.0e9, 4.5e9], 3.75e9) == pytest.approx(0.35)
    assert obuf.control_for([0.5, 0.2], [4.5e9, 3.0e9], 4.0e9) == pytest.approx(0.4)
    with pytest.raises(measure.MeasureError):
        obuf.control_for([0.2, 0.5], [3.0e9, 3.5e9], 3.75e9)


def test_unopened_finds_a_burst_without_pulses():
    events = [1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    rises = [1.5e-9, 3.5e-9, 5.5e-9]
    assert obuf.unopened(events, 6e-9, rises) == []
    assert obuf.unopened(events, 6e-9, [1.5e-9, 5.5e-9]) == [3e-9]
    assert obuf.unopened(events, 6e-9, [1.5e-9, 3.5e-9]) == [5e-9]
    assert obuf.unopened(events, 6e-9, []) == [1e-9, 3e-9, 5e-9]
