"""Trip measurement and mismatch copies of the comparator bench, on synthetic records."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import comparator  # noqa: E402
import mismatch  # noqa: E402
import preset  # noqa: E402

VDD = 0.7


def approximation(trip, cycles=comparator.CYCLES, range_pct=comparator.RANGE_PCT):
    """The record that the deck's successive approximation gives for an ideal comparator."""
    shortfall, record = 0.0, []
    for index in range(cycles):
        slow = shortfall < trip
        record.append((shortfall, slow))
        shortfall += (1 if slow else -1) * range_pct / 2 ** (index + 1)
    return record


@pytest.mark.parametrize("known", [1.234, -0.567, 0.0123, -6.1])
def test_trip_of_either_sign_from_the_approximation(known):
    value, width = comparator.trip(approximation(known))
    assert width == pytest.approx(comparator.RANGE_PCT / 2 ** (comparator.CYCLES - 1))
    assert abs(value - known) <= width / 2 + 1e-12


def test_trip_from_a_plain_staircase():
    steps = np.linspace(-3, 3, 13)
    value, width = comparator.trip([(step, step < 0.8) for step in steps])
    assert value == pytest.approx(0.75)
    assert width == pytest.approx(0.5)
    value, _ = comparator.trip([(step, step < -0.8) for step in steps[::-1]])
    assert value == pytest.approx(-0.75)


def test_a_record_that_reads_one_way_or_out_of_order_fails():
    with pytest.raises(comparator.TripError):
        comparator.trip([(step, True) for step in (-1.0, 0.0, 1.0)])
    with pytest.raises(comparator.TripError):
        comparator.trip([(step, False) for step in (-1.0, 0.0, 1.0)])
    with pytest.raises(comparator.TripError):
        comparator.trip([(-1.0, True), (0.0, False), (1.0, True)])
    with pytest.raises(comparator.TripError):
        comparator.trip([])


def synthetic(trips, times, stop):
    """Tally and q of five comparators as the deck writes them, each with its own trip."""
    time = np.arange(0, stop, 5e-12)
    wave = {"time": time}
    for k, known in enumerate(trips, start=1):
        record = approximation(known, len(times))
        tally = np.zeros_like(time)
        answer = np.zeros_like(time)
        for (shortfall, slow), (release, hold, read) in zip(record, times):
            tally[time >= release - 0.5e-9] = shortfall
            answer[(time >= hold + 0.1e-9) & (time < hold + 2e-9)] = VDD if slow else 0.0
        wave[f"v(d{k})"] = tally
        wave[f"v(q{k})"] = answer
    return wave


def test_records_read_the_tally_at_the_hold_and_q_at_its_read():
    times, stop = comparator.cycle_times()
    known = [0.4, -0.25, 1.9, -3.3, 0.0]
    found = comparator.records(synthetic(known, times, stop), times, VDD)
    for value, record in zip(known, found):
        assert len(record) == comparator.CYCLES
        trip, width = comparator.trip(record)
        assert abs(trip - value) <= width / 2 + 1e-9


def test_records_fail_on_a_missing_vector_a_short_run_or_an_undecided_q():
    times, stop = comparator.cycle_times()
    wave = synthetic([0.1] * 5, times, stop)
    broken = dict(wave)
    del broken["v(q3)"]
    with pytest.raises(comparator.TripError):
        comparator.records(broken, times, VDD)
    short = {name: values[: len(values) // 2] for name, values in wave.items()}
    with pytest.raises(comparator.TripError):
        comparator.records(short, times, VDD)
    middle = dict(wave)
    middle["v(q2)"] = np.full_like(wave["time"], VDD / 2)
    with pytest.raises(comparator.TripError):
        comparator.records(middle, times, VDD)


def test_cycles_keep_their_order_and_the_auto_zero():
    times, stop = comparator.cycle_times()
    assert len(times) == comparator.CYCLES
    for (release, hold, read), (after, _, _) in zip(times, times[1:]):
        assert release < hold < read < after
        assert after - hold - comparator.TIMING["reset"] == pytest.approx(comparator.TIMING["auto_zero"])
    assert stop > times[-1][2]


def test_planted_draws_parse_and_garbled_ones_fail():
    draws = comparator.planted("xcmp4/npa=2.51m, xcmp4/npb=-17.64m")
    assert draws == {("xcmp4", "npa"): pytest.approx(2.51e-3), ("xcmp4", "npb"): pytest.approx(-17.64e-3)}
    for text in ("xcmp6/npa=1m", "xcmp4/npa", "npa=1m", "xcmp4/npa=fast"):
        with pytest.raises((comparator.TripError, mismatch.MismatchError)):
            comparator.planted(text)


def draw(text, cell, device):
    block = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.M | re.S).group(0)
    line = next(line for line in block.split("\n") if line.split()[:1] == [device])
    return float(re.search(r"delvtrand=(\S+)", line).group(1))


def test_a_seed_gives_the_converter_draws():
    ours = comparator.netlist(seed=3)
    converter = preset.seeded(preset.CONVERTER, 3, {"xladder": "ladder", "xfdc": "fdc"})
    for instance in comparator.INSTANCES:
        for device in ("Npa", "Npb", "Nic", "Nxp2"):
            assert draw(ours, f"fcmp__{instance}", device) == draw(converter, f"fcmp__{instance}", device)
    assert draw(ours, "fcmp__xcmp1", "Npa") != draw(ours, "fcmp__xcmp2", "Npa")


def test_a_planted_draw_replaces_only_its_device():
    draws = {("xcmp4", "npb"): -17.64e-3}
    seeded = comparator.netlist(seed=3)
    planted = comparator.netlist(seed=3, draws=draws)
    assert draw(planted, "fcmp__xcmp4", "Npb") == pytest.approx(-17.64e-3)
    assert draw(planted, "fcmp__xcmp4", "Npa") == draw(seeded, "fcmp__xcmp4", "Npa")
    assert draw(planted, "fcmp__xcmp3", "Npb") == draw(seeded, "fcmp__xcmp3", "Npb")
    alone = comparator.netlist(draws=draws)
    assert draw(alone, "fcmp__xcmp4", "Npb") == pytest.approx(-17.64e-3)
    assert draw(alone, "fcmp__xcmp4", "Npa") == 0.0
    assert comparator.netlist() is None
    with pytest.raises(comparator.TripError):
        comparator.netlist(draws={("xcmp4", "nnone"): 1e-3})
