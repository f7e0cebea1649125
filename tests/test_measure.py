import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402


def square(period, delay, stop, step=1e-12, high=0.7):
    """Synthetic clock with 10 ps linear edges, first rising edge centred at delay + 5 ps."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    ramp = 10e-12
    wave = np.clip(phase / ramp, 0, 1) - np.clip((phase - period / 2) / ramp, 0, 1)
    wave[time < delay] = 0.0
    return time, high * wave


def test_crossings_rising_and_falling():
    time, wave = square(4e-9, 1e-9, 20e-9)
    rising = measure.crossings(time, wave, 0.35, rising=True)
    falling = measure.crossings(time, wave, 0.35, rising=False)
    assert rising[0] == pytest.approx(1e-9 + 5e-12, abs=0.1e-12)
    assert falling[0] == pytest.approx(3e-9 + 5e-12, abs=0.1e-12)
    assert rising[0] < falling[0]


def test_frequency_of_known_period():
    time, wave = square(1 / 3.75e9, 0.1e-9, 10e-9)
    edges = measure.crossings(time, wave, 0.35)
    assert measure.frequency(edges) == pytest.approx(3.75e9, rel=1e-3)
    assert measure.frequency(edges, start=2e-9, stop=8e-9) == pytest.approx(3.75e9, rel=1e-3)


def test_frequency_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency([1e-9])


def test_phase_error_sign_follows_lag():
    reference = np.arange(10) * 4e-9 + 1e-9
    assert measure.phase_errors(reference, reference + 30e-12) == pytest.approx(np.full(10, 30e-12))
    assert measure.phase_errors(reference, reference - 30e-12) == pytest.approx(np.full(10, -30e-12))


def test_worst_error_keeps_sign_in_either_order():
    reference = np.arange(30) * 4e-9
    late = reference.copy()
    late[-5] += 20e-12
    late[-3] -= 40e-12
    assert measure.worst_error(reference, late, 20) == pytest.approx(-40e-12)
    early = reference.copy()
    early[-5] -= 40e-12
    early[-3] += 20e-12
    assert measure.worst_error(reference, early, 20) == pytest.approx(-40e-12)
    early[-5] += 80e-12
    assert measure.worst_error(reference, early, 20) == pytest.approx(40e-12)


def test_worst_error_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.worst_error(np.arange(5) * 4e-9, np.arange(5) * 4e-9, 20)


def test_settling_time():
    reference = np.arange(50) * 4e-9
    feedback = reference + np.where(np.arange(50) < 30, 100e-12, 5e-12)
    assert measure.settling_time(reference, feedback, 25e-12) == pytest.approx(reference[30])
    feedback[-1] += 100e-12
    with pytest.raises(measure.MeasureError):
        measure.settling_time(reference, feedback, 25e-12)


def test_average_power_of_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, 1e-3, 3e-3)
    assert measure.average_power(time, current, 0.7, 0, 4e-9) == pytest.approx(0.7e-3, rel=1e-6)
    assert measure.average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.7, 5e-9, 12e-9)


def test_worst_picks_in_either_order():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert measure.worst({"a": 1.0, "b": 3.0}, smallest=True) == ("a", 1.0)
    assert measure.worst({"b": 3.0, "a": 1.0}, smallest=True) == ("a", 1.0)
    with pytest.raises(measure.MeasureError):
        measure.worst({"a": math.nan, "b": 1.0})
    with pytest.raises(measure.MeasureError):
        measure.worst({})


def test_load_reads_and_rejects(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 0.1\n 1e-12 0.2\n")
    data = measure.load(good)
    assert data["v(a)"] == pytest.approx([0.1, 0.2])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0.1\n 1e-12 oops\n")
    with pytest.raises(measure.MeasureError):
        measure.load(garbled)
    with pytest.raises(measure.MeasureError):
        measure.load(tmp_path / "missing.txt")
    short = tmp_path / "short.txt"
    short.write_text(" time v(a) v(b)\n 0 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.load(short)


def test_crossings_rejects_bad_time():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_crossings_takes_repeated_time_point():
    edges = measure.crossings([0, 1, 1, 2], [0, 0.2, 0.4, 1.0], 0.5)
    assert edges == pytest.approx([1 + 0.1 / 0.6])
