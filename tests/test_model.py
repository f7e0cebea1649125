import math
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop  # noqa: E402

TABLE = {ratio: 12 for ratio in loop.RATIOS}
FILTER = {"r": 4e3, "c1": 20e-12, "c2": 1.25e-12}


def second_order(icp=36e-6, kvco=3.75e9, ratio=15, r=4e3, c1=20e-12):
    """A loop with C2 negligible, whose bandwidth and margin have closed forms."""
    return loop.Loop(icp=icp, kvco=kvco, ratio=ratio, r=r, c1=c1, c2=1e-19)


def exponential_band(target, gain_share=1.0, centre=0.35):
    """A band whose f(vctl) rises exponentially through the target at the centre voltage."""
    vctl = np.linspace(0.15, 0.55, 9)
    return loop.fit_curve(vctl, target * np.exp(gain_share * (vctl - centre)))


# ---- linear model ----

def test_second_order_closed_forms():
    case = second_order()
    natural = math.sqrt(case.icp * case.kvco / (case.ratio * case.c1))
    tau = case.r * case.c1
    zeta = natural * tau / 2
    unity = math.sqrt((natural ** 4 * tau ** 2 + math.sqrt(natural ** 8 * tau ** 4 + 4 * natural ** 4)) / 2)
    three_db = natural * math.sqrt(1 + 2 * zeta ** 2 + math.sqrt((1 + 2 * zeta ** 2) ** 2 + 1))
    result = loop.analyse(case)
    assert result["unity_hz"] == pytest.approx(unity / (2 * math.pi), rel=1e-4)
    assert result["pm_deg"] == pytest.approx(math.degrees(math.atan(unity * tau)), abs=0.01)
    assert result["bw_hz"] == pytest.approx(three_db / (2 * math.pi), rel=1e-4)


def test_plan_filter_peaks_its_margin_between_zero_and_pole():
    case = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    assert case.zero / (2 * math.pi) == pytest.approx(1.989e6, rel=1e-3)
    assert case.pole / (2 * math.pi) == pytest.approx(33.8e6, rel=1e-3)
    best = math.degrees(math.atan(math.sqrt(17)) - math.atan(1 / math.sqrt(17)))
    margins = [loop.phase_margin(loop.Loop(icp=icp, kvco=3.75e9, ratio=15)) for icp in np.geomspace(5e-6, 200e-6, 60)]
    assert max(margins) == pytest.approx(best, abs=0.1)


def test_pump_current_moves_bandwidth_the_right_way():
    base = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    middle = loop.bandwidth(base)
    assert loop.bandwidth(loop.Loop(icp=72e-6, kvco=3.75e9, ratio=15)) > 1.3 * middle
    assert loop.bandwidth(loop.Loop(icp=18e-6, kvco=3.75e9, ratio=15)) < middle / 1.3
    # the same gain from a doubled ratio undoes a doubled current
    assert loop.bandwidth(loop.Loop(icp=72e-6, kvco=3.75e9, ratio=30)) == pytest.approx(middle, rel=1e-6)


def test_spread_holds_icp_r_and_scales_capacitors():
    base = loop.Loop(icp=30e-6, kvco=3e9, ratio=12)
    spread = loop.at_spread(base, 0.8, 1.2, rscale=1.2)
    assert spread.icp == pytest.approx(45e-6)
    assert spread.r == pytest.approx(3.2e3)
    assert spread.c1 == pytest.approx(24e-12) and spread.c2 == pytest.approx(1.5e-12)
    assert spread.icp * spread.r == pytest.approx(base.icp * 1.2 * base.r)


def test_short_rc_costs_margin_and_long_rc_bandwidth():
    base = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    short = loop.analyse(loop.at_spread(base, 0.8, 0.8))
    long = loop.analyse(loop.at_spread(base, 1.2, 1.2))
    nominal = loop.analyse(base)
    assert short["pm_deg"] < nominal["pm_deg"] < long["pm_deg"]
    assert short["bw_hz"] > nominal["bw_hz"] > long["bw_hz"]


def test_step_response_rises_to_one_and_faster_with_more_current():
    times = np.linspace(0, 800e-9, 8001)
    slow = loop.step_response(loop.Loop(icp=18e-6, kvco=3.75e9, ratio=15), times)
    fast = loop.step_response(loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15), times)
    assert slow[0] == pytest.approx(0, abs=1e-9) and slow[-1] == pytest.approx(1, abs=0.01)
    assert times[np.argmax(fast > 0.5)] < times[np.argmax(slow > 0.5)]


@pytest.mark.parametrize("field, value", [("icp", -1e-6), ("kvco", 0.0), ("r", math.nan), ("c1", "20p"),
                                          ("ratio", 8.5), ("ratio", "8"), ("ratio", True), ("ratio", 0)])
def test_garbled_loop_fails(field, value):
    arguments = {"icp": 36e-6, "kvco": 3.75e9, "ratio": 15, field: value}
    with pytest.raises(loop.LoopError):
        loop.Loop(**arguments)


# ---- code table ----

def flat_gain(ratio):
    return {"band": (3e-6, 4e9)}


def following_gain(ratio):
    return {"band": (3e-6, 1.0 * ratio * loop.F_REF)}


def test_code_law_follows_the_ring_gain():
    following = loop.choose_table({ratio: [(following_gain(ratio), 1.0)] for ratio in loop.RATIOS})
    flat = loop.choose_table({ratio: [(flat_gain(ratio), 1.0)] for ratio in loop.RATIOS})
    assert max(following.values()) - min(following.values()) <= 1
    assert flat[15] > flat[8] + 2
    assert flat[15] / flat[8] == pytest.approx(15 / 8, rel=0.2)


def test_chosen_codes_meet_the_limits_over_spreads():
    table = loop.choose_table({ratio: [(following_gain(ratio), 1.0)] for ratio in loop.RATIOS})
    worst = loop.worst_cases(table, {ratio: following_gain(ratio) for ratio in loop.RATIOS})
    assert worst["bw_min"][1] >= loop.BW_MIN and worst["bw_max"][1] <= loop.BW_MAX
    assert worst["pm_min"][1] >= loop.PM_MIN


def test_measured_pump_currents_stand_in_for_code_times_unit():
    unit = loop.worst_cases(TABLE, {ratio: following_gain(ratio) for ratio in loop.RATIOS})
    measured = {code: code * 3e-6 for code in loop.CODES}
    table = loop.worst_cases(TABLE, {ratio: {"band": (measured, 1.0 * ratio * loop.F_REF)}
                                               for ratio in loop.RATIOS})
    assert table == unit
    with pytest.raises(loop.LoopError):
        loop.pump_current({12: 36e-6}, 11)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_cases_pick_the_right_band_in_either_order(order):
    gains = {"slow": (3e-6, 2.5e9), "fast": (3e-6, 5e9)}
    points = {ratio: {name: gains[name] for name in order} for ratio in loop.RATIOS}
    worst = loop.worst_cases(TABLE, points)
    assert "fast R0.8 C0.8" in worst["bw_max"][0]
    assert "slow R1.2 C1.2" in worst["bw_min"][0]
    assert "R0.8 C0.8" in worst["pm_min"][0]
    assert worst["bw_min"][1] < worst["bw_max"][1]


def test_garbled_table_or_gains_fail():
    points = {ratio: following_gain(ratio) for ratio in loop.RATIOS}
    with pytest.raises(loop.LoopError):
        loop.worst_cases({**TABLE, 15: 16}, points)
    with pytest.raises(loop.LoopError):
        loop.worst_cases({ratio: 12 for ratio in range(8, 15)}, points)
    with pytest.raises(loop.LoopError):
        loop.worst_cases(TABLE, {ratio: points[ratio] for ratio in range(9, 16)})
    with pytest.raises(loop.LoopError):
        loop.worst_cases(TABLE, {**points, 12: {}})
    with pytest.raises(loop.LoopError):
        loop.worst_cases(TABLE, {**points, 12: {"band": (math.nan, 3e9)}})


# ---- ring curve ----

def test_curve_fit_inverts_and_gives_gain():
    band = exponential_band(3.75e9)
    assert band.vctl(3.75e9) == pytest.approx(0.35, abs=1e-4)
    assert band.gain(0.35) == pytest.approx(3.75e9, rel=0.01)


@pytest.mark.parametrize("vctl, frequency", [
    ([0.2, 0.3, 0.4, 0.5, 0.6], [3e9, 2.9e9, 3.1e9, 3.2e9, 3.3e9]),   # folds
    ([0.2, 0.3, 0.4], [3e9, 3.1e9, 3.2e9]),                           # too few points
    ([0.2, 0.3, 0.4, 0.5, 0.6], [3e9, 3.1e9, math.nan, 3.3e9, 3.4e9]),
])
def test_garbled_curve_fails(vctl, frequency):
    with pytest.raises(loop.LoopError):
        loop.fit_curve(vctl, frequency)


def test_curve_refuses_a_target_outside_the_band():
    with pytest.raises(loop.LoopError):
        exponential_band(3.75e9).vctl(6e9)


# ---- cycle by cycle ----

def test_lock_count_needs_sixteen_clean_cycles_in_a_row():
    errors = np.zeros(40)
    assert loop.lock_cycle(errors) == 15
    errors[10] = 60e-12
    assert loop.lock_cycle(errors) == 26
    errors[20] = math.nan
    assert loop.lock_cycle(errors) == 36
    errors[30] = -51e-12
    assert loop.lock_cycle(errors) is None


def test_loss_of_lock_needs_four_cycles_beyond_twice_the_window():
    errors = np.zeros(20)
    errors[5:8] = 120e-12
    assert not loop.loses_lock(errors, 0)
    errors[8] = -101e-12
    assert loop.loses_lock(errors, 0)
    assert not loop.loses_lock(errors, 9)


def test_loop_started_on_target_locks_after_the_count():
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    assert loop.settle_time(case, band, 0.0) == pytest.approx(16 / loop.F_REF, rel=1e-9)


@pytest.mark.parametrize("preset, sign", [(0.1, -1), (-0.1, 1)])
def test_preset_error_sign_and_recovery(preset, sign):
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    _, errors, vctl = loop.settle(case, band, band.vctl(3.75e9 * (1 + preset)), cycles=200)
    # a fast ring sends feedback early, by about the error share of a period
    assert np.sign(errors[0]) == sign
    assert abs(errors[0]) == pytest.approx(abs(preset) / (1 + preset) * 4e-9, rel=0.1)
    assert abs(errors[-1]) < 10e-12
    assert vctl[-1] == pytest.approx(0.35, abs=2e-3)
    assert 150e-9 < loop.settle_time(case, band, preset) < 500e-9


def test_started_late_the_feedback_lags():
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    _, errors, _ = loop.settle(case, band, 0.35, cycles=20, phase_error=40e-12)
    assert errors[0] == pytest.approx(40e-12, abs=1e-12)
    assert errors[-1] < errors[0]


def test_less_current_settles_slower():
    band = exponential_band(3.75e9)
    fast = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    slow = loop.Loop(icp=18e-6, kvco=float(band.gain(0.35)), ratio=15)
    assert loop.settle_time(slow, band, 0.1) > loop.settle_time(fast, band, 0.1)


def test_discrete_step_follows_the_linear_response():
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    step = 20e-12
    reference, errors, _ = loop.phase_step(case, band, step, cycles=120, step_cycle=10)
    after = reference[10:] - reference[10]
    linear = -step * (1 - loop.step_response(case, after))
    assert errors[9] == pytest.approx(0, abs=0.2e-12)
    assert errors[10] == pytest.approx(-step, rel=0.02)
    assert np.max(np.abs(errors[10:] - linear)) < 0.15 * step


def test_lock_time_adds_the_sequence():
    # 45 ns of precharge ends in the 12th cycle, seen two cycles later
    assert loop.lock_time(300e-9, 45e-9, 11) == pytest.approx((11 + 12 + 2) * 4e-9 + 300e-9)
    assert loop.lock_time(300e-9, 44e-9, 11) == pytest.approx((11 + 11 + 2) * 4e-9 + 300e-9)
    assert loop.lock_time(300e-9, 1e-9, 11, precharge_min_cycles=5) == pytest.approx((11 + 5) * 4e-9 + 300e-9)


def test_lock_count_starts_after_the_boost():
    errors = np.zeros(80)
    assert loop.lock_cycle(errors, start=47) == 62
    errors[50] = 80e-12
    assert loop.lock_cycle(errors, start=47) == 66
    assert loop.lock_cycle(errors, window=100e-12, start=47) == 62


def test_boost_code_follows_the_logic():
    assert [loop.boost_code(code) for code in (1, 5, 7, 8, 15)] == [4, 20, 28, 31, 31]


def test_boosted_loop_doubles_the_bandwidth_at_the_same_damping():
    unit = {code: code * 3e-6 for code in loop.BOOST_CODES}
    normal = loop.base_loop(unit, 6, 4e9, 12, FILTER)
    boosted = loop.base_loop(unit, 6, 4e9, 12, FILTER, boost_r=2.4e3, rscale=1.2)
    assert boosted.icp == pytest.approx(4 * normal.icp) and boosted.r == pytest.approx(2e3)
    assert boosted.c1 == normal.c1 and boosted.c2 == normal.c2
    # four times the current with half the resistance: the natural frequency doubles and the zero halves
    assert loop.bandwidth(boosted) / loop.bandwidth(normal) == pytest.approx(2.0, rel=0.15)
    assert loop.phase_margin(boosted) == pytest.approx(loop.phase_margin(normal), abs=8)
    spread = loop.at_spread(boosted, 0.8, 1.2, rscale=1.2)
    assert spread.r == pytest.approx(1.6e3) and spread.icp == pytest.approx(boosted.icp * 1.5)


def test_worst_cases_take_the_filter_given():
    points = {ratio: following_gain(ratio) for ratio in loop.RATIOS}
    plan = loop.worst_cases(TABLE, points)
    same = loop.worst_cases(TABLE, points, filter_unit=FILTER)
    assert same == plan
    # a larger R raises the bandwidth, and the boost's halved R with four times the pump raises it more
    larger = loop.worst_cases(TABLE, points, filter_unit={**FILTER, "r": 5e3})
    assert larger["bw_max"][1] > plan["bw_max"][1]
    unit = {code: code * 3e-6 for code in loop.BOOST_CODES}
    measured = {ratio: {"band": (unit, 1.0 * ratio * loop.F_REF)} for ratio in loop.RATIOS}
    table = {ratio: 6 for ratio in loop.RATIOS}
    boosted = loop.worst_cases(table, measured, filter_unit=FILTER, boost_r=2e3)
    normal = loop.worst_cases(table, measured, filter_unit=FILTER)
    assert boosted["bw_min"][1] > 1.6 * normal["bw_min"][1]


@pytest.mark.parametrize("preset", [0.1, -0.1])
def test_boost_settles_a_large_start_faster(preset):
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=21e-6, kvco=float(band.gain(0.35)), ratio=15)
    boost = replace(case, icp=84e-6, r=2e3)
    start = band.vctl(3.75e9 * (1 + preset))
    _, plain, _ = loop.settle(case, band, start, cycles=200)
    _, boosted, _ = loop.settle(case, band, start, cycles=200, boost=boost, boost_rule=loop.BoostRule(48, 0, 48))
    # the peak error shrinks, the tail after the boost is a fraction of the plain loop's, and lock
    # comes 50 cycles earlier though it is counted only after the boost
    assert np.max(np.abs(boosted)) < 0.6 * np.max(np.abs(plain))
    assert np.max(np.abs(boosted[48:])) < 0.4 * np.max(np.abs(plain[48:]))
    assert loop.lock_cycle(boosted, start=47) < loop.lock_cycle(plain) - 50
    with pytest.raises(loop.LoopError):
        loop.settle(case, band, start, cycles=20, boost_rule=loop.BoostRule(4, 0, 4))
    with pytest.raises(loop.LoopError):
        loop.BoostRule(8, 4, 6)


def test_boost_ends_on_a_clean_run_between_its_limits():
    rule = loop.BoostRule(16, 16, 64, 50e-12)
    errors = np.zeros(100)
    # the flag seen on edge 1 is an error, so sixteen clean ones are seen by edge 17
    assert loop.boost_length(errors, rule) == 17
    errors[:30] = 60e-12
    # edges 2 to 31 see the errors, and the run of sixteen clean flags ends on edge 47
    assert loop.boost_length(errors, rule) == 47
    errors[:80] = -60e-12
    assert loop.boost_length(errors, rule) == 64
    assert loop.boost_length(np.zeros(10), rule) is None
    assert loop.boost_length(np.zeros(40), loop.BoostRule(20, 4, 64, 50e-12)) == 20
    assert loop.boost_length(np.zeros(60), loop.BoostRule(48, 0, 48)) == 48


def test_adaptive_boost_hands_over_when_the_loop_is_clean():
    band = exponential_band(3.75e9)
    case = loop.Loop(icp=36e-6, kvco=float(band.gain(0.35)), ratio=15)
    boost = replace(case, icp=144e-6, r=2e3)
    rule = loop.BoostRule(16, 16, 64, 50e-12)
    _, errors, _ = loop.settle(case, band, band.vctl(3.75e9 * 1.1), cycles=200, boost=boost, boost_rule=rule)
    ended = loop.boost_length(errors, rule)
    assert 17 < ended < 64
    # the sixteen flags before the hand-over are clean
    assert np.all(np.abs(errors[ended - 17:ended - 1]) <= 50e-12)
    locked = loop.lock_cycle(errors, 50e-12, start=ended - 1)
    assert locked is not None and locked >= ended + 14


# ---- bench helpers ----

def bench_model():
    """bench/model.py under another name, since the model package holds the name model."""
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "bench" / "model.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("bench_model", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_staircase_holds_each_level():
    bench = bench_model()
    pwl, edges, stop = bench.staircase((0.2, 0.3, 0.4), 2.5, 2.0)
    assert pwl == "0 0.2 2.5n 0.2 2.52n 0.3 4.5n 0.3 4.52n 0.4"
    assert stop == pytest.approx(6.5) and edges == pytest.approx([2.5, 4.5, 6.5])
    pwl, edges, stop = bench.staircase((0.5, 0.45, 0.2), 2.0, [1.0, 3.25])
    assert pwl == "0 0.5 2n 0.5 2.02n 0.45 3n 0.45 3.02n 0.2"
    assert stop == pytest.approx(6.25)
    with pytest.raises(bench.measure.MeasureError):
        bench.staircase((0.5, 0.45, 0.2), 2.0, [1.0])


def test_ring_sequence_runs_the_top_level_first_and_last():
    bench = bench_model()
    order, sequence, holds = bench.ring_sequence((0.2, 0.35, 0.5), slowest=(1e9, 2e9, 4e9))
    assert sequence == [0.5, 0.35, 0.2, 0.5]
    assert order == [1, 0, 2]
    # SKIP_NS and PERIODS periods of each level's bound
    periods = bench.PERIODS
    assert holds == pytest.approx([bench.SKIP_NS + periods * 0.5, bench.SKIP_NS + periods, bench.SKIP_NS + periods * 0.25])
    _, _, slow = bench.ring_sequence((0.2, 0.35, 0.5))
    assert slow == pytest.approx([bench.SKIP_NS + periods * 1e9 / bench.SLOWEST_HZ] * 3)
    with pytest.raises(bench.measure.MeasureError):
        bench.ring_sequence((0.2, 0.35, 0.5), slowest=(1e9, 0.0, 4e9))


def staircase_wave(frequencies, holds, stop_ns=None, step=1e-12):
    """Differential ring outputs whose frequency steps as the bench's staircase does: the first of
    frequencies for FIRST_NS, then each for its hold."""
    bench = bench_model()
    _, edges, length = bench.staircase([0.0] * len(frequencies), bench.FIRST_NS, holds)
    stop_ns = stop_ns or length
    time = np.arange(0, stop_ns * 1e-9, step)
    rate = np.array(frequencies)[np.searchsorted(np.array(edges[:-1]) * 1e-9, time, side="right")]
    phase = np.cumsum(rate) * step
    return {"time": time, "v(r0)": 0.35 + 0.3 * np.sin(2 * np.pi * phase), "v(r4)": 0.35 - 0.3 * np.sin(2 * np.pi * phase)}


def test_level_frequencies_read_each_step_after_the_first():
    bench = bench_model()
    frequencies = [3.9e9, 2.0e9, 2.6e9, 3.3e9]
    holds = [1.5, 1.2, 1.0]
    found = bench.level_frequencies(staircase_wave(frequencies, holds), holds)
    assert found == pytest.approx(frequencies[1:], rel=2e-3)


def test_level_frequencies_refuse_a_short_run_or_a_short_hold():
    bench = bench_model()
    holds = [1.5, 1.2, 1.0]
    with pytest.raises(bench.measure.MeasureError):
        bench.level_frequencies(staircase_wave([3.9e9, 2.0e9, 2.6e9, 3.3e9], holds, stop_ns=5.0), holds)
    # a hold with room for less than a period after the skip
    short = [0.8, 1.2, 1.0]
    with pytest.raises(bench.measure.MeasureError):
        bench.level_frequencies(staircase_wave([3.9e9, 1.0e9, 2.6e9, 3.3e9], short), short)


def test_ring_frequencies_put_the_levels_back_in_order(monkeypatch):
    bench = bench_model()
    seen = {}

    def fake_run(name, body, cells, folder=None, minutes=30):
        seen["body"] = body

    def fake_load(path):
        return "wave"

    def fake_levels(wave, holds):
        # the run's order: 0.45 and 0.20 downwards, then the top level 0.5
        return np.array([2.45e9, 2.20e9, 2.50e9])

    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench.measure, "load", fake_load)
    monkeypatch.setattr(bench, "level_frequencies", fake_levels)
    monkeypatch.setattr(bench.spice, "workdir", lambda name: Path(seen.setdefault("dir", "/tmp")))
    found = bench.ring_frequencies(3, (0.20, 0.45, 0.50))
    assert found == pytest.approx([2.20e9, 2.45e9, 2.50e9])
    assert "pwl(0 0.5 2n 0.5 2.02n 0.45" in seen["body"]


def pump_wave(up, down, codes=(1, 2)):
    bench = bench_model()
    low, high, step = bench.PUMP_SWEEP
    vctl = np.arange(low, high + step / 2, step)
    wave = {"v-sweep": vctl}
    for code in codes:
        wave[f"i(vsense_up{code})"] = np.full(vctl.size, -code * up)
        wave[f"i(vsense_dn{code})"] = np.full(vctl.size, code * down)
    return wave


def test_pump_table_signs_and_mean():
    bench = bench_model()
    table = bench.pump_table(pump_wave(3.0e-6, 3.2e-6), (1, 2))
    vctl, up, down = table[2]
    assert up == pytest.approx(np.full(vctl.size, 6.0e-6))
    assert down == pytest.approx(np.full(vctl.size, 6.4e-6))
    assert bench.icp_at(table, 0.35)[2] == pytest.approx(6.2e-6)


@pytest.mark.parametrize("wave", [pump_wave(-3e-6, 3e-6), pump_wave(3e-6, -3e-6), pump_wave(3e-6, 3e-6, codes=(1,))])
def test_pump_table_refuses_swapped_or_missing_currents(wave):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.pump_table(wave, (1, 2))


def test_holding_bands_use_the_ladder_at_the_supply():
    bench = bench_model()
    vctl = np.linspace(0.15, 0.55, 9)
    # over V1 to V5 at 0.70 V, band 0 spans 2.2 to 2.6 GHz and band 1 3.0 to 3.55 GHz
    curves = {0: loop.fit_curve(vctl, 2.2e9 + 2e9 * (vctl - 0.25)), 1: loop.fit_curve(vctl, 3.0e9 + 2.75e9 * (vctl - 0.25))}
    assert bench.holding_bands(curves, 9, 0.70) == [0]
    assert bench.holding_bands(curves, 14, 0.70) == [1]
    assert bench.holding_bands(curves, 11, 0.70) == []
    # the ladder follows vdd, so at 0.665 V band 1 tops out at 3.50 GHz less 1 %
    assert bench.holding_bands(curves, 14, 0.665) == []
    assert bench.holding_bands(curves, 9, 0.665) == [0]


def synthetic_bands(count=8, slowest=1.7e9, step=1.18, share=1.2):
    """Bands with Kvco at share times f per volt through the centre level, in geometric steps."""
    vctl = np.array(bench_model().LEVELS)
    return {band: loop.fit_curve(vctl, slowest * step ** band * np.exp(share * (vctl - 0.35))) for band in range(count)}


def unit_pump(iu=3e-6):
    sweep = np.arange(0.15, 0.5551, 0.02)
    return {code: (sweep, np.full(sweep.size, code * iu), np.full(sweep.size, code * iu)) for code in loop.BOOST_CODES}


def test_band_search_follows_the_logic():
    bench = bench_model()
    curves = synthetic_bands()
    # 2.5 GHz: band 4 is fast at V1, band 2 brackets it first, though band 3 would too
    assert set(bench.holding_bands(curves, 10, 0.70)) == {2, 3}
    assert bench.searched_band(curves, 10, 0.70) == 2
    assert bench.searched_band(curves, 15, 0.70) == 5
    # a ring too slow for 3.75 GHz in every band
    assert bench.searched_band(synthetic_bands(slowest=0.8e9), 15, 0.70) is None
    with pytest.raises(bench.measure.MeasureError):
        bench.searched_band({band: curve for band, curve in curves.items() if band != 4}, 10, 0.70)


def straight_bands(lowest):
    """Bands rising 4 GHz/V from f(V1) = lowest[band] at 0.70 V, so V1 to V5 reads f(V1) + 0, 0.2, 0.4,
    0.6 and 0.8 GHz."""
    vctl = np.array(bench_model().LEVELS)
    return {band: loop.fit_curve(vctl, start + 4e9 * (vctl - 0.25)) for band, start in enumerate(lowest)}


# 2.75 GHz (ratio 11) lies between V4 and V5 of band 4, which the search converts first
TOP_OF_FOUR = [0.9e9, 1.1e9, 1.4e9, 1.7e9, 2.0e9, 2.3e9, 2.9e9, 3.3e9]


def test_band_search_moves_up_from_the_top_interval():
    bench = bench_model()
    assert bench.searched_band(straight_bands(TOP_OF_FOUR), 11, 0.70) == 5
    # the next band reads all zeros, so the first is kept
    assert bench.searched_band(straight_bands(TOP_OF_FOUR[:5] + [2.76e9] + TOP_OF_FOUR[6:]), 11, 0.70) == 4
    # between V3 and V4 the first band is kept, though the next one brackets too
    assert bench.searched_band(straight_bands(TOP_OF_FOUR), 10, 0.70) == 4
    # replicas 5 % slow read 2.5 GHz as 2.63 GHz, in the top interval
    assert bench.searched_band(straight_bands(TOP_OF_FOUR), 10, 0.70, -0.05) == 5
    assert bench.searched_band(straight_bands(TOP_OF_FOUR), 10, 0.70, 0.05) == 4


def test_band_search_stays_in_band_7_at_its_top():
    bench = bench_model()
    # 3.75 GHz between V4 (3.7 GHz) and V5 (3.9 GHz) of band 7, reached through bands 4 and 6
    lowest = [0.9e9, 1.1e9, 1.4e9, 1.7e9, 2.0e9, 2.3e9, 2.6e9, 3.1e9]
    assert bench.searched_band(straight_bands(lowest), 15, 0.70) == 7


def test_band_search_needs_the_next_band_for_the_top_interval():
    bench = bench_model()
    curves = straight_bands(TOP_OF_FOUR)
    del curves[5]
    with pytest.raises(bench.measure.MeasureError):
        bench.searched_band(curves, 11, 0.70)


# 2.25 GHz (ratio 9) lies between V1 and V2 of band 4, and band 3 brackets it between V3 and V4
BOTTOM_OF_FOUR = [0.9e9, 1.1e9, 1.4e9, 1.7e9, 2.2e9, 2.6e9, 2.9e9, 3.3e9]


def test_band_search_moves_down_from_the_bottom_interval():
    bench = bench_model()
    assert bench.searched_band(straight_bands(BOTTOM_OF_FOUR), 9, 0.70) == 3
    # the slower band reads all ones, so the first is kept
    assert bench.searched_band(straight_bands(BOTTOM_OF_FOUR[:3] + [1.4e9] + BOTTOM_OF_FOUR[4:]), 9, 0.70) == 4
    # between V2 and V3 the first band is kept, though the slower one brackets too
    assert bench.searched_band(straight_bands(BOTTOM_OF_FOUR), 10, 0.70) == 4
    # replicas 5 % fast read 2.5 GHz as 2.38 GHz, in the bottom interval, but band 3 reads it between
    # V4 and V5, so the first band is kept
    assert bench.searched_band(straight_bands(BOTTOM_OF_FOUR), 10, 0.70, 0.05) == 4
    assert bench.searched_band(straight_bands(BOTTOM_OF_FOUR), 10, 0.70, -0.05) == 4


def test_band_search_probes_one_band_only():
    bench = bench_model()
    # band 3 reads 2.25 GHz between V1 and V2 too, and band 2 would bracket it, but is never tried
    assert bench.searched_band(straight_bands([0.9e9, 1.1e9, 2.0e9, 2.1e9, 2.2e9, 2.6e9, 2.9e9, 3.3e9]), 9, 0.70) == 3
    # from the top: band 5 reads 2.75 GHz between V1 and V2, its far end, so band 4 is kept
    assert bench.searched_band(straight_bands([0.9e9, 1.1e9, 1.4e9, 1.7e9, 2.0e9, 2.7e9, 2.9e9, 3.3e9]), 11, 0.70) == 4
    # and with band 5 reading it between V2 and V3 it is taken
    assert bench.searched_band(straight_bands([0.9e9, 1.1e9, 1.4e9, 1.7e9, 2.0e9, 2.5e9, 2.9e9, 3.3e9]), 11, 0.70) == 5


def test_band_search_stays_in_band_0_at_its_bottom():
    bench = bench_model()
    # 2.0 GHz between V1 (1.9 GHz) and V2 (2.1 GHz) of band 0, reached through bands 4, 2 and 1
    lowest = [1.9e9, 2.3e9, 2.6e9, 2.9e9, 3.2e9, 3.5e9, 3.8e9, 4.1e9]
    assert bench.searched_band(straight_bands(lowest), 8, 0.70) == 0


def test_band_search_needs_the_next_band_for_the_bottom_interval():
    bench = bench_model()
    curves = straight_bands(BOTTOM_OF_FOUR)
    del curves[3]
    with pytest.raises(bench.measure.MeasureError):
        bench.searched_band(curves, 9, 0.70)


def test_operating_points_and_lock_estimate_on_synthetic_blocks():
    bench = bench_model()
    curves = synthetic_bands()
    corner = {"vdd": 0.70, "rscale": 1.0, "cscale": 1.0}
    points, locks = bench.operating_points(curves, unit_pump(), corner["vdd"])
    assert set(points[10]) == {"band2"}
    band = curves[2]
    assert locks[10]["band2"] == pytest.approx(band.vctl(2.5e9), abs=1e-4)
    assert points[10]["band2"][1] == pytest.approx(1.2 * 2.5e9, rel=0.02)
    assert points[10]["band2"][0][12] == pytest.approx(36e-6)
    # a boost of one edge is next to none
    plain = loop.BoostRule(1, 0, 1, 50e-12)
    tag, lock, settle, charge = bench.lock_worst(TABLE, curves, points, corner, 40e-9, FILTER, 2000.0, plain, 11, 3)
    assert charge == pytest.approx(40e-9 * 1.2)
    assert lock == pytest.approx(loop.lock_time(settle, charge, 11, 3))
    assert 16 / loop.F_REF < settle < 450e-9
    assert "C1.2" in tag
    # with the boost, lock is counted only after it, and comes sooner
    rule = loop.BoostRule(16, 16, 64, 50e-12)
    _, _, boosted, _ = bench.lock_worst(TABLE, curves, points, corner, 40e-9, FILTER, 2000.0, rule, 11, 3)
    assert 32 / loop.F_REF <= boosted < settle


def test_operating_points_refuse_a_ratio_no_band_holds():
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.operating_points(synthetic_bands(slowest=1.2e9, step=1.05), unit_pump(), 0.70)


@pytest.mark.parametrize("literal, expected", [
    ("{8{4'd7}}", [7] * 8),
    ("{4'd7, 4'd8, 4'd6, 4'd5, 4'd6, 4'd3, 4'd5, 4'd6}", [6, 5, 3, 6, 5, 6, 8, 7]),
    ("32'h7865_6356", [6, 5, 3, 6, 5, 6, 8, 7]),
])
def test_code_table_reads_the_logic_with_ratio_8_lowest(literal, expected):
    bench = bench_model()
    text = f"module pll_ctrl #(\n  parameter int GATE_CYCLES = 2,\n  parameter int CONV_CYCLES = 7,\n" \
           f"  parameter int PRE_MIN_CYCLES = 3,\n  parameter int LOCK_CYCLES = 16,\n  parameter int BOOST_MIN = 16,\n" \
           f"  parameter int BOOST_CLEAN = 16,\n  parameter int BOOST_MAX = 64,\n" \
           f"  parameter logic [31:0] CODE_TABLE = {literal}\n) ();"
    parameters = bench.logic_parameters(text)
    assert [parameters["CODE_TABLE"][ratio] for ratio in loop.RATIOS] == expected
    assert bench.sequence_cycles(parameters) == 20


@pytest.mark.parametrize("literal", ["{8{4'd0}}", "{7{4'd7}}", "32'h7F65", "table", "32'h7677_76A7", "{8{4'd9}}"])
def test_code_table_refuses_a_garbled_literal(literal):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.code_table(literal)


def test_logic_parameters_need_the_lock_count_of_the_model():
    bench = bench_model()
    text = "parameter int GATE_CYCLES = 2, parameter int CONV_CYCLES = 7, parameter int PRE_MIN_CYCLES = 3,\n" \
           "parameter int BOOST_MIN = 16, parameter int BOOST_CLEAN = 16, parameter int BOOST_MAX = 64,\n" \
           "parameter int LOCK_CYCLES = 8, parameter logic [31:0] CODE_TABLE = {8{4'd7}}"
    with pytest.raises(bench.measure.MeasureError):
        bench.logic_parameters(text)
    right = text.replace("LOCK_CYCLES = 8", "LOCK_CYCLES = 16") + ";"
    assert bench.boost_rule(bench.logic_parameters(right), 50e-12) == loop.BoostRule(16, 16, 64, 50e-12)
    with pytest.raises(bench.measure.MeasureError):
        bench.logic_parameters(right.replace("CODE_TABLE", "PUMP_TABLE"))
    with pytest.raises(bench.measure.MeasureError):
        bench.logic_parameters(right.replace("BOOST_MAX", "BOOST_LAST"))


def test_running_curve_goes_straight_on_past_the_ends():
    band = loop.fit_curve([0.2, 0.3, 0.4, 0.5], [2.0e9, 2.4e9, 2.8e9, 3.2e9])
    assert band.running(0.35) == pytest.approx(band.frequency(0.35))
    assert band.running(0.6) == pytest.approx(3.6e9, rel=0.01)
    assert band.running(0.1) == pytest.approx(1.6e9, rel=0.01)
    assert band.running(-5.0) == pytest.approx(0.2e9)
    with pytest.raises(loop.LoopError):
        band.frequency(0.6)


# ---- fitted real-number models ----

LF_TEXT = """* lf
.subckt lf vctl vz vss
r1 vctl vz {4k*rscale}
c1 vz vss {20p*cscale}
c2 vctl vss {1.25p*cscale}
.ends lf
"""


def test_filter_values_read_lf():
    bench = bench_model()
    assert bench.filter_values(LF_TEXT) == pytest.approx({"r": 4e3, "c1": 20e-12, "c2": 1.25e-12})
    other = LF_TEXT.replace("4k*", "3.3k*").replace("20p*", "2e-11*")
    assert bench.filter_values(other) == pytest.approx({"r": 3.3e3, "c1": 20e-12, "c2": 1.25e-12})
    assert bench.spice_number("1meg") == 1e6 and bench.spice_number("15f") == pytest.approx(15e-15)


@pytest.mark.parametrize("text", [
    LF_TEXT.replace("c2 vctl vss {1.25p*cscale}\n", ""),
    LF_TEXT.replace("{4k*rscale}", "4k"),
    LF_TEXT.replace("20p", "20x"),
    LF_TEXT + LF_TEXT,
    "",
])
def test_garbled_filter_fails(text):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.filter_values(text)


def test_band_tables_need_every_band():
    bench = bench_model()
    levels = np.array(bench.LEVELS)
    synthetic = synthetic_bands()
    measured = {band: synthetic[band].frequency(levels) for band in range(8)}
    tables = bench.band_tables(measured)
    assert sorted(tables) == list(range(8))
    assert tables[4][0] == pytest.approx(measured[4])
    # the slopes are the interpolant's, so a band at share 1.2 has df/dvctl = 1.2 f at the centre
    assert tables[4][1][3] == pytest.approx(1.2 * measured[4][3], rel=0.02)
    del measured[7]
    with pytest.raises(bench.measure.MeasureError):
        bench.band_tables(measured)
    with pytest.raises(bench.loop.LoopError):
        bench.band_tables({**measured, 7: synthetic[3].frequency(levels)[::-1]})


def precharge_result(level, time_ns):
    return {"level": level, "time_ns": time_ns, "done": True}


def test_precharge_fit_takes_current_and_overshoot_of_each_direction():
    bench = bench_model()
    runs = {"up": (0.20, 0.45, precharge_result(0.455, 30.0)), "down": (0.50, 0.25, precharge_result(0.246, 20.0))}
    values = bench.precharge_fit(runs, 21.25e-12)
    assert values["pre.i_up"] == pytest.approx(21.25e-12 * 0.255 / 30e-9)
    assert values["pre.i_down"] == pytest.approx(21.25e-12 * 0.254 / 20e-9)
    assert values["pre.over_up"] == pytest.approx(0.005)
    assert values["pre.over_down"] == pytest.approx(0.004)


@pytest.mark.parametrize("result", [precharge_result(0.19, 30.0), precharge_result(0.455, 0.0),
                                    precharge_result(0.455, None)])
def test_garbled_precharge_fails(result):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.precharge_fit({"up": (0.20, 0.45, result)}, 21.25e-12)


def pulses(starts, width, stop=20e-9, step=1e-12):
    time = np.arange(0, stop, step)
    wave = np.zeros(time.size)
    for start in starts:
        wave[(time >= start) & (time < start + width)] = 0.7
    return time, wave


def test_pulse_width_is_the_mean_of_up_and_down():
    bench = bench_model()
    time, up = pulses([5e-9, 9e-9, 13e-9], 60e-12)
    _, down = pulses([5.01e-9, 9.01e-9, 13.01e-9], 70e-12)
    wave = {"time": time, "v(up)": up, "v(dn)": down}
    assert bench.pulse_width(wave, 0.7, 4e-9) == pytest.approx(65e-12, abs=1e-12)
    with pytest.raises(bench.measure.MeasureError):
        bench.pulse_width({"time": time, "v(up)": up}, 0.7, 4e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.pulse_width(wave, 0.7, 12e-9)
    _, open_ended = pulses([5e-9, 9e-9, 19.99e-9], 60e-12)
    with pytest.raises(bench.measure.MeasureError):
        bench.pulse_width({**wave, "v(up)": open_ended}, 0.7, 4e-9)


def divider_wave(first, delay, ratio=15, period=0.25e-9, release=0.3e-9, skip=()):
    time = np.arange(0, release + 0.1e-9 + 50 * period, 1e-12)
    clock = np.where(((time - release - 0.1e-9) % period < period / 2) & (time > release + 0.1e-9), 0.7, 0.0)
    rises = release + 0.1e-9 + np.arange(50) * period
    feedback = np.zeros(time.size)
    for index, cause in enumerate(range(first - 1, 50, ratio)):
        if index in skip:
            continue
        feedback[(time >= rises[cause] + delay) & (time < rises[cause] + delay + period * 3)] = 0.7
    reset = np.where(time < release, 0.7, 0.0)
    return {"time": time, "v(ck)": clock, "v(rst)": reset, "v(fb)": feedback}


@pytest.mark.parametrize("first, delay", [(15, 80e-12), (16, 40e-12)])
def test_divider_delay_and_first_edge(first, delay):
    bench = bench_model()
    found, count = bench.divider_delay(divider_wave(first, delay), 0.7, 15)
    assert found == pytest.approx(delay, abs=2e-12)
    assert count == first


def test_divider_with_a_missing_edge_fails():
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.divider_delay(divider_wave(15, 80e-12, skip=(1,)), 0.7, 15)
    with pytest.raises(bench.measure.MeasureError):
        bench.divider_delay(divider_wave(15, 80e-12, ratio=14), 0.7, 15)


def test_pair_sequence_writes_every_ordered_pair_once():
    bench = bench_model()
    sequence = bench.pair_sequence()
    pairs = list(zip(sequence, sequence[1:]))
    assert sequence[0] == 8 and len(pairs) == 56
    assert set(pairs) == {(a, b) for a in loop.RATIOS for b in loop.RATIOS if a != b}
    with pytest.raises(ValueError):
        bench.pair_sequence([8, 9, 9])


def sweep_text(sequence, times, abandoned=512.0, fails=(), starts=None):
    starts = starts or [-0.1] * len(times)
    lines = ["STARTUP ns=1042.000"]
    lines += [f"LOCK from={a} to={b} ns={time:.3f} band=4 tap=3 start={start:.6f}"
              for (a, b), time, start in zip(zip(sequence, sequence[1:]), times, starts)]
    lines += [f"FAIL 100.000 ns: {what}" for what in fails]
    lines += [f"ABANDON from={sequence[-1]} via=15 to=9 ns={abandoned:.3f} band=2 tap=1 start=0.031000",
              f"RESULT retargets={len(sequence)} failures={len(fails)}",
              "tb/lock_tb.sv:141: $finish called at 46010000000 (1fs)"]
    return "\n".join(lines) + "\n"


def test_sweep_parse_and_slowest_in_either_order():
    bench = bench_model()
    sequence = [8, 9, 10, 8]
    locks, abandoned = bench.parse_sweep(sweep_text(sequence, [400.0, 551.5, 420.0], starts=[-0.1, -0.02, 0.05]),
                                         sequence)
    assert locks == {(8, 9): pytest.approx((400e-9, -0.1)), (9, 10): pytest.approx((551.5e-9, -0.02)),
                     (10, 8): pytest.approx((420e-9, 0.05))}
    assert abandoned == ((8, 15, 9), pytest.approx((512e-9, 0.031)))
    assert bench.start_range(locks, abandoned) == pytest.approx((-0.1, 0.05))
    other = ({(8, 9): (580e-9, 0.1), (9, 10): (300e-9, 0.02)}, ((8, 15, 9), (450e-9, 0.0)))
    for order in ([(0.05, (locks, abandoned)), (-0.05, other)], [(-0.05, other), (0.05, (locks, abandoned))]):
        (label, time), each = bench.slowest(order)
        assert time == pytest.approx(580e-9) and label == "8 to 9, replicas -5.00%, start +10.00%"
        assert len(each) == 2
    slow_abandon = ({(8, 9): (300e-9, 0.0)}, ((8, 15, 9), (700e-9, -0.1)))
    (label, time), _ = bench.slowest([(0.05, (locks, abandoned)), (0.05, slow_abandon)])
    assert "abandoned" in label and time == pytest.approx(700e-9)


@pytest.mark.parametrize("text", [
    sweep_text([8, 9, 10, 8], [400.0, 551.5, 420.0], fails=["no lock from 9 to 10"]),
    sweep_text([8, 9, 10, 8], [400.0, 551.5]),
    sweep_text([8, 9, 10, 8], [400.0, 551.5, 420.0]).replace("RESULT", "RESULTS"),
    sweep_text([8, 9, 10, 8], [400.0, 551.5, 420.0]) + "VCD warning\n",
    "\n".join(line for line in sweep_text([8, 9, 10, 8], [400.0, 551.5, 420.0]).splitlines() if "ABANDON" not in line),
    sweep_text([8, 10, 9, 8], [400.0, 551.5, 420.0]),
    sweep_text([8, 9, 10, 8], [400.0, 551.5, 420.0]).replace(" start=-0.100000", "", 1),
    "",
])
def test_garbled_sweep_fails(text):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.parse_sweep(text, [8, 9, 10, 8])


def scan_text(sequence, starts, abandoned=-0.05, fails=()):
    lines = [f"START from={a} to={b} start={start:.6f} band=3 tap=5" for (a, b), start in zip(zip(sequence, sequence[1:]), starts)]
    lines += [f"FAIL 100.000 ns: {what}" for what in fails]
    lines += [f"START from={sequence[-1]} via=15 to=9 start={abandoned:.6f} band=3 tap=5",
              f"RESULT retargets={len(sequence)} failures={len(fails)}",
              "tb/lock_tb.sv:186: $finish called at 7010000000 (1fs)"]
    return "\n".join(lines) + "\n"


def test_scan_parse_keeps_every_start():
    bench = bench_model()
    sequence = [8, 9, 10, 8]
    starts = bench.parse_scan(scan_text(sequence, [-0.08, 0.02, -0.101]), sequence)
    assert starts == {(8, 9): pytest.approx(-0.08), (9, 10): pytest.approx(0.02), (10, 8): pytest.approx(-0.101),
                      (8, 15, 9): pytest.approx(-0.05)}


@pytest.mark.parametrize("text", [
    scan_text([8, 9, 10, 8], [-0.08, 0.02, -0.101], fails=["the ring never starts from 9 to 10"]),
    scan_text([8, 9, 10, 8], [-0.08, 0.02]),
    "\n".join(line for line in scan_text([8, 9, 10, 8], [-0.08, 0.02, -0.1]).splitlines() if "via" not in line),
    scan_text([8, 9, 10, 8], [-0.08, 0.02, -0.1]) + "LOCK from=8 to=9\n",
    "",
])
def test_garbled_scan_fails(text):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.parse_scan(text, [8, 9, 10, 8])


class FakeScans:
    """A LockBench whose scans give a worst start that steps with the offset, as discrete taps do."""

    def __init__(self, steps):
        self.steps, self.asked = steps, []

    def run(self, offset, scan, label=""):
        self.asked.append(offset)
        # the slowest start falls by 2 % each time the offset passes a step, the fastest mirrors it
        slow = -0.03 - 0.02 * sum(offset >= step for step in self.steps)
        fast = 0.03 + 0.02 * sum(-offset >= step for step in self.steps)
        return {(8, 9): slow, (9, 8): fast, (8, 15, 9): 0.0}


@pytest.mark.parametrize("side", [-1, 1])
def test_offset_search_finds_the_smallest_offset_at_the_limit(side):
    bench = bench_model()
    fake = FakeScans([0.01, 0.03, 0.042, 0.07, 0.09])
    offset, starts = bench.LockBench.offset(fake, side)
    # the worst start reaches 10.1 % only past the fourth step, at 7 %
    assert offset == pytest.approx(-side * 0.07, abs=bench.OFFSET_STEP)
    assert abs(offset) >= 0.07
    assert max(side * start for start in starts.values()) >= bench.SCAN_TARGET


def test_offset_search_fails_when_no_offset_reaches_the_limit():
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.LockBench.offset(FakeScans([0.3]), -1)


def test_offset_search_keeps_no_offset_when_the_taps_alone_reach_the_limit():
    bench = bench_model()
    fake = FakeScans([-1.0, -0.5, -0.2, -0.1])
    offset, _ = bench.LockBench.offset(fake, -1)
    assert offset == 0.0 and fake.asked == [0.0]


PRECHARGE = {"pre.i_up": 90e-6, "pre.over_up": 1e-3, "pre.i_down": 95e-6, "pre.over_down": 2e-3}
MODEL_FILES = ("model_file.sv", "ring_curve.sv", "ring_model.sv", "fdc_model.sv", "pre_model.sv", "cp_lf_model.sv",
               "pfd_model.sv", "div_model.sv", "wdog_model.sv")


def synthetic_fit():
    """The parameters bench model would fit on the synthetic bands, a unit pump and round figures."""
    bench = bench_model()
    levels = np.array(bench.LEVELS)
    synthetic = synthetic_bands()
    tables = bench.band_tables({band: synthetic[band].frequency(levels) for band in range(8)})
    corner = {"vdd": 0.70, "rscale": 1.0, "cscale": 1.0}
    sweep = np.arange(0.15, 0.5551, 0.02)
    leakage = (sweep, np.full(sweep.size, 2e-9))
    values = bench.fit_parameters(corner, tables, unit_pump(), leakage, PRECHARGE, 60e-12, (50e-12, 100e-12),
                                  (70e-12, 16, 2.05e-9, 1.4e-9), FILTER, 2100.0, TABLE, 7)
    return values, synthetic


def probe_models(tmp_path, params, lines):
    """Every model in one probe module on the given parameter file; returns the finished vvp run."""
    probe = tmp_path / "probe.sv"
    probe.write_text("`timescale 1ns/1fs\nmodule probe;\n  real vctl, vz, i_vz, i_vctl, freq;\n"
                     "  logic p0, p2, p4, p6, done, up, dn, win, win2, fb, ck;\n  logic [4:0] q;\n"
                     "  ring_model ring (.vctl(0.35), .en(1'b0), .band(3'd0), .p0, .p2, .p4, .p6, .freq);\n"
                     "  fdc_model fdc (.ref_clk(1'b0), .en(1'b0), .fine(1'b0), .band(3'd0), .p(3'd0), .q);\n"
                     "  pre_model pre (.go(1'b0), .sel(4'd0), .vz(0.3), .i_vz, .i_vctl, .done);\n"
                     "  cp_lf_model cp (.up(1'b0), .dn(1'b0), .code(5'd12), .boost(1'b0), .en(1'b1), .pre_vz(0.0),\n"
                     "                  .pre_vctl(0.0), .vctl, .vz);\n"
                     "  pfd_model pfd (.ref_clk(1'b0), .fb(1'b0), .en(1'b0), .up, .dn, .win, .win2);\n"
                     "  div_model div (.ck(1'b0), .p(3'd0), .rst(1'b1), .fb);\n"
                     "  wdog_model wdog (.en(1'b1), .ck);\n"
                     "  initial begin\n    #1;\n    " + "\n    ".join(lines) + "\n    $finish;\n  end\nendmodule\n")
    root = Path(__file__).resolve().parent.parent
    sources = [str(root / "model" / name) for name in MODEL_FILES]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), *sources, str(probe)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    return subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp"), f"+model_params={params}"],
                          capture_output=True, text=True)


def test_fitted_models_follow_the_python_curve_and_the_tap_map(tmp_path):
    """The fit written as bench model writes it, read back by every model."""
    bench = bench_model()
    values, synthetic = synthetic_fit()
    values["fdc.offset"] = 0.05
    assert values["cp.i_12"] == pytest.approx(36e-6) and values["cp.i_31"] == pytest.approx(93e-6)
    assert values["fdc.conv_ns"] == pytest.approx(24.0) and values["div.first_extra"] == 1
    assert values["cp.leak"] == pytest.approx(2e-9) and values["lf.r_boost"] == pytest.approx(2100.0)
    assert values["wdog.period_ns"] == pytest.approx(2.05) and values["wdog.phase_ns"] == pytest.approx(0.375)
    params = tmp_path / "fit.params"
    params.write_text(bench.rnloop.format_params(values, ["generated by a test"]))
    probes = [(band, vctl) for band in (0, 3, 7) for vctl in (0.21, 0.275, 0.33, 0.35, 0.4625, 0.49)]
    lines = [f'$display("RING %0d %.4f %.6e", {band}, {vctl}, ring.frequency({band}, {vctl}));' for band, vctl in probes]
    lines += [f'$display("FDC %0d %0d %.6f", {index}, {fine}, fdc.level({index}, {fine}));'
              for index in range(5) for fine in (0, 1)]
    lines += [f'$display("TAP %0d %.6f", {code}, pre.tap({code}));' for code in range(16)]
    lines += ['$display("REPLICA %.6e", fdc.frequency(3, 0.35));', '$display("PUMP %.6e", cp.pump[31]);',
              '$display("BOOST %.3f", cp.r_boost);', '$display("HELD %.6e", ring.frequency(7, 0.7));']
    run = probe_models(tmp_path, params, lines)
    assert run.returncode == 0 and "FATAL" not in run.stdout, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        parts = line.split()
        if parts and parts[0] in ("RING", "FDC", "TAP", "REPLICA", "PUMP", "BOOST", "HELD"):
            found[tuple(parts[:-1])] = float(parts[-1])
    for band, vctl in probes:
        assert found[("RING", str(band), f"{vctl:.4f}")] == pytest.approx(float(synthetic[band].frequency(vctl)), rel=1e-6)
    assert found[("REPLICA",)] == pytest.approx(1.05 * float(synthetic[3].frequency(0.35)), rel=1e-6)
    assert found[("PUMP",)] == pytest.approx(93e-6) and found[("BOOST",)] == pytest.approx(2100.0)
    # past ring.vmax the frequency holds at the top of the swept range
    assert found[("HELD",)] == pytest.approx(float(synthetic[7].frequency(bench.LEVELS[-1])), rel=1e-6)
    coarse = [0.25, 0.30, 0.35, 0.40, 0.45]
    fine = [0.275, 0.325, 0.375, 0.425, 0.45]
    for index in range(5):
        assert found[("FDC", str(index), "0")] == pytest.approx(coarse[index])
        assert found[("FDC", str(index), "1")] == pytest.approx(fine[index])
    taps = [0.2625 + 0.025 * k for k in range(8)] + [0.25, 0.45] + [0.35] * 6
    for code, level in enumerate(taps):
        assert found[("TAP", str(code))] == pytest.approx(level)


@pytest.mark.parametrize("key", ["cp.leak", "lf.r_boost", "cp.i_31", "cp.mismatch", "ring.vmax", "ring.f_7_6",
                                 "pfd.w2_ns", "pre.over_down", "div.first_extra", "wdog.period_ns", "wdog.phase_ns",
                                 "lf.vz_init", "fdc.offset"])
def test_a_fit_without_a_key_stops_the_run(tmp_path, key):
    bench = bench_model()
    values, _ = synthetic_fit()
    del values[key]
    params = tmp_path / "fit.params"
    params.write_text(bench.rnloop.format_params(values, ["a fit with a key taken out"]))
    run = probe_models(tmp_path, params, ['$display("RAN");'])
    assert "RAN" not in run.stdout
    assert f"has no value for {key}" in run.stdout + run.stderr


def test_a_garbled_fit_stops_the_models(tmp_path):
    root = Path(__file__).resolve().parent.parent
    probe = tmp_path / "probe.sv"
    probe.write_text("module probe;\n  real freq;\n  logic p0, p2, p4, p6;\n"
                     "  ring_model ring (.vctl(0.35), .en(1'b0), .band(3'd0), .p0, .p2, .p4, .p6, .freq);\n"
                     "  initial begin #1; $display(\"RING %e\", ring.frequency(0, 0.3)); $finish; end\nendmodule\n")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), str(root / "model/model_file.sv"),
                            str(root / "model/ring_curve.sv"), str(root / "model/ring_model.sv"), str(probe)], capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    for text in ("ring.f_0_0 2e9 3e9\n", "ring.f_0_0\n", "ring.v_1 0.1\n", "ring.points 40\n"):
        (tmp_path / "bad.params").write_text("# a test\n" + text)
        run = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp"), f"+model_params={tmp_path / 'bad.params'}"],
                             capture_output=True, text=True)
        assert "RING" not in run.stdout, text
    run = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp"), f"+model_params={tmp_path / 'missing.params'}"],
                         capture_output=True, text=True)
    assert "RING" not in run.stdout


def test_boost_values_take_the_mean_resistance():
    save = ["i(vctl0)", "i(vctl1)"]
    wave = {"i(vctl0)": np.array([-5e-6]), "i(vctl1)": np.array([-4e-6])}
    mean, each = bench_model().boost_values(wave, save)
    assert each == pytest.approx([2000.0, 2500.0])
    assert mean == pytest.approx(2250.0)


@pytest.mark.parametrize("wave", [{"i(vctl0)": np.array([-5e-6])}, {"i(vctl0)": np.array([5e-6]), "i(vctl1)": np.array([-4e-6])},
                                  {"i(vctl0)": np.array([np.nan]), "i(vctl1)": np.array([-4e-6])}])
def test_boost_values_reject_a_missing_or_backward_probe(wave):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.boost_values(wave, ["i(vctl0)", "i(vctl1)"])


def window_wave(w5=230e-12, w9=280e-12, reset=30e-12, vdd=0.7):
    """Synthetic crossing run: an aligned cycle at 1 ns, then ref at 5 and 9 ns with fb 200 ps late and
    200 ps early, the taps turning w5 and w9 after the earlier edge and rs0 falling reset after the later."""
    time = np.arange(0, 13e-9, 1e-12)

    def pulses(edges, high=True, width=2e-9):
        signal = np.zeros_like(time)
        for edge in edges:
            signal = np.where((time >= edge) & (time < edge + width), vdd, signal)
        return signal if high else vdd - signal

    ref, fb = [1e-9, 5e-9, 9e-9], [1e-9, 5.2e-9, 8.8e-9]
    earlier = [min(pair) for pair in zip(ref, fb)]
    later = [max(pair) for pair in zip(ref, fb)]
    wave = {"time": time, "v(ref)": pulses(ref), "v(fb)": pulses(fb),
            "v(xpfd.w5)": pulses([edge + w5 for edge in earlier], width=0.3e-9),
            "v(xpfd.w9)": pulses([edge + w9 for edge in earlier], width=0.3e-9),
            "v(xpfd.rs0)": pulses([edge + reset for edge in later], high=False, width=0.1e-9)}
    return wave, np.array(ref[1:])


def test_window_estimates_take_tap_less_reset_delay():
    bench = bench_model()
    wave, reference = window_wave()
    found = bench.window_estimates(wave, 0.7, reference, (200e-12, -200e-12))
    # the taps turn 230 and 280 ps after the earlier edge and rs0 falls 30 ps after the later
    assert found["w5"][1] == pytest.approx(200e-12, abs=2e-12) and found["w5"][-1] == pytest.approx(200e-12, abs=2e-12)
    assert found["w9"][1] == pytest.approx(250e-12, abs=2e-12)
    wave, reference = window_wave(reset=60e-12)
    assert bench.window_estimates(wave, 0.7, reference, (200e-12, -200e-12))["w5"][-1] == pytest.approx(170e-12, abs=2e-12)


def test_window_estimates_reject_a_missing_tap_or_one_sign():
    bench = bench_model()
    wave, reference = window_wave()
    with pytest.raises(bench.measure.MeasureError):
        bench.window_estimates(wave, 0.7, reference, (200e-12, 200e-12))
    del wave["v(xpfd.w9)"]
    with pytest.raises(bench.measure.MeasureError):
        bench.window_estimates(wave, 0.7, reference, (200e-12, -200e-12))


def flag_wave(skews, win, win2, vdd=0.7, period=4e-9):
    """Synthetic flag run: an aligned cycle at 1 ns, then a cycle at each skew whose flags come out on
    ref's falling edge and hold for a period."""
    time = np.arange(0, 1e-9 + (len(skews) + 1) * period, 1e-12)
    reference = 1e-9 + np.arange(len(skews) + 1) * period
    fb_edges = reference + np.array([0.0, *skews])

    def clock(edges):
        signal = np.zeros_like(time)
        for edge in edges:
            signal = np.where((time >= edge) & (time < edge + period / 2), vdd, signal)
        return signal

    def flag(values):
        signal = np.full(time.size, vdd)
        for edge, raised in zip(reference[1:], values):
            signal = np.where((time >= edge + period / 2) & (time < edge + 1.5 * period), vdd if raised else 0.0, signal)
        return signal

    wave = {"time": time, "v(ref)": clock(reference), "v(fb)": clock(fb_edges), "v(win)": flag(win), "v(win2)": flag(win2)}
    return wave, reference[1:]


def test_window_flags_read_each_cycle_and_the_threshold_brackets():
    bench = bench_model()
    skews = [30e-12, 40e-12, 50e-12, -30e-12, -40e-12, -50e-12]
    win = [False, True, True, False, False, True]
    wave, reference = flag_wave(skews, win, [False] * 6)
    flags = bench.window_flags(wave, 0.7, reference, skews)
    assert flags["win"] == win and flags["win2"] == [False] * 6
    assert bench.flag_threshold(skews[:3], flags["win"][:3]) == pytest.approx(35e-12)
    assert bench.flag_threshold(skews[3:], flags["win"][3:]) == pytest.approx(45e-12)
    # the order of the cycles does not matter
    assert bench.flag_threshold(skews[3:][::-1], flags["win"][3:][::-1]) == pytest.approx(45e-12)


@pytest.mark.parametrize("skews, raised", [([30e-12, 40e-12, 50e-12], [False, False, False]),
                                           ([30e-12, 40e-12, 50e-12], [True, True, True]),
                                           ([30e-12, 40e-12, 50e-12], [False, True, False]),
                                           ([30e-12], [False])])
def test_flag_threshold_needs_one_clean_turn(skews, raised):
    bench = bench_model()
    with pytest.raises(bench.measure.MeasureError):
        bench.flag_threshold(skews, raised)


def test_detector_widens_each_flag_search_on_its_own_side(monkeypatch):
    bench = bench_model()
    # true thresholds below the crossing estimates by 33, 17, 31 and -1 ps
    estimates = {"w5": {1: 140e-12, -1: 100e-12}, "w9": {1: 250e-12, -1: 200e-12}}
    edges = {"win": {1: 106e-12, -1: 83e-12}, "win2": {1: 219e-12, -1: 201e-12}}
    runs = []

    def window_run(name, skews, vdd, code, save):
        runs.append(name)
        return {"skews": list(skews)}, 1e-9 + np.arange(len(skews) + 1) * 4e-9

    def window_flags(wave, vdd, reference, skews):
        assert list(skews) == wave["skews"] and len(reference) == len(skews)
        return {flag: [abs(skew) > sides[int(np.sign(skew))] for skew in skews] for flag, sides in edges.items()}

    monkeypatch.setattr(bench, "window_run", window_run)
    monkeypatch.setattr(bench, "window_flags", window_flags)
    monkeypatch.setattr(bench, "window_estimates", lambda *args: estimates)
    monkeypatch.setattr(bench, "pulse_width", lambda *args: 60e-12)
    reset, windows, found, _ = bench.detector(0.7, 7)
    assert reset == 60e-12
    assert found == pytest.approx({("w5", 1): 107.5e-12, ("w5", -1): 82.5e-12, ("w9", 1): 217.5e-12,
                                   ("w9", -1): 202.5e-12})
    assert windows == pytest.approx((82.5e-12, 202.5e-12))
    assert runs == ["window", "window_flags", "window_flags_1"]


def test_window_flags_refuse_a_missing_edge_or_a_moving_flag():
    bench = bench_model()
    skews = [30e-12, 40e-12]
    wave, reference = flag_wave(skews, [False, True], [False, False])
    with pytest.raises(bench.measure.MeasureError):
        bench.window_flags(wave, 0.7, reference, [30e-12, 80e-12])
    moving = dict(wave)
    moving["v(win)"] = np.where((wave["time"] > reference[0] + 3.5e-9) & (wave["time"] < reference[0] + 3.9e-9), 0.7,
                                wave["v(win)"])
    with pytest.raises(bench.measure.MeasureError):
        bench.window_flags(moving, 0.7, reference, skews)
    del wave["v(win2)"]
    with pytest.raises(bench.measure.MeasureError):
        bench.window_flags(wave, 0.7, reference, skews)


def test_watchdog_timing_reads_period_and_first_edge():
    bench = bench_model()
    time = np.arange(0, 12e-9, 1e-12)
    enable = 0.2e-9
    # first rise 1.3 ns after the enable, then every 2 ns
    wave = {"time": time, "v(wck)": np.where((time > enable + 1.3e-9) & (((time - enable - 1.3e-9) % 2e-9) < 1e-9), 0.7, 0.0)}
    period, first = bench.watchdog_timing(wave, 0.7, enable)
    assert period == pytest.approx(2e-9, rel=1e-3) and first == pytest.approx(1.3e-9, abs=2e-12)
    with pytest.raises(bench.measure.MeasureError):
        bench.watchdog_timing({"time": time, "v(wck)": np.zeros(time.size)}, 0.7, enable)
    one = {"time": time, "v(wck)": np.where(time > enable + 1.3e-9, 0.7, 0.0)}
    with pytest.raises(bench.measure.MeasureError):
        bench.watchdog_timing(one, 0.7, enable)


def test_pump_leakage_and_mismatch_tables():
    bench = bench_model()
    low, high, step = bench.PUMP_SWEEP
    vctl = np.arange(low, high + step / 2, step)
    sweep, current = bench.leakage_table({"v-sweep": vctl, "i(vsense)": np.full(vctl.size, 3e-9)})
    assert current == pytest.approx(np.full(vctl.size, 3e-9))
    with pytest.raises(bench.measure.MeasureError):
        bench.leakage_table({"v-sweep": vctl[:-1], "i(vsense)": np.full(vctl.size - 1, 3e-9)})
    with pytest.raises(bench.measure.MeasureError):
        bench.leakage_table({"v-sweep": vctl})
    table = bench.pump_table(pump_wave(3.1e-6, 2.9e-6), (1, 2))
    # up 3.1 and down 2.9 against a mean of 3.0
    assert bench.mismatch_at(table, 0.35)[2] == pytest.approx(0.2 / 3.0)
    assert bench.mismatch_at(bench.pump_table(pump_wave(2.9e-6, 3.1e-6), (1, 2)), 0.35)[1] == pytest.approx(-0.2 / 3.0)


def test_committed_fit_matches_the_cells_it_was_measured_on():
    """model/fit_tt.params names the cells and their hash; a change to any of them needs `make fit`."""
    bench = bench_model()
    root = Path(__file__).resolve().parent.parent
    text = (root / "model" / "fit_tt.params").read_text()
    found = re.search(r"^# cells (.+) sha256 ([0-9a-f]{64})$", text, re.M)
    assert found, "the committed fit does not name its cells and their hash"
    names = found[1].split()
    assert names == bench.FIT_CELLS
    assert bench.cells_digest(names) == found[2], "the cells in spice/ have moved on from the committed fit: run make fit"
    assert "command: make fit" in text
    values, _ = synthetic_fit()
    missing = sorted(set(values) - set(bench.rnloop.parse_params(text)))
    assert not missing, f"the committed fit lacks {missing}"


def test_cells_digest_moves_with_any_cell(tmp_path, monkeypatch):
    bench = bench_model()
    (tmp_path / "spice").mkdir()
    for name, body in (("cp", "* cp\n"), ("lf", "* lf\n")):
        (tmp_path / "spice" / f"{name}.sp").write_text(body)
    monkeypatch.setattr(bench.spice, "ROOT", tmp_path)
    first = bench.cells_digest(["cp", "lf"])
    (tmp_path / "spice" / "lf.sp").write_text("* lf\nr1 a b 4k\n")
    assert bench.cells_digest(["cp", "lf"]) != first
    with pytest.raises(OSError):
        bench.cells_digest(["cp", "lf", "pfd"])


def test_a_conversion_started_while_an_aborted_one_waits_still_answers(tmp_path):
    """fdc_model: a conversion cut short, and a new one begun before the first would have ended."""
    bench = bench_model()
    values, _ = synthetic_fit()
    params = tmp_path / "fit.params"
    params.write_text(bench.rnloop.format_params(values, ["a test"]))
    # band 7 is far faster than 2.0 GHz at every level, band 0 far slower
    lines = ["band = 3'd7; fine = 1'b0; en = 1'b1;", "#12 en = 1'b0;", "#8 band = 3'd0; en = 1'b1;",
             "#30 $display(\"Q %b\", q);"]
    probe = tmp_path / "probe.sv"
    probe.write_text("`timescale 1ns/1fs\nmodule probe;\n  logic en = 0, fine = 0;\n  logic [2:0] band = 0;\n"
                     "  logic [4:0] q;\n"
                     "  fdc_model fdc (.ref_clk(1'b0), .en, .fine, .band, .p(3'd0), .q);\n"
                     "  initial begin\n    #1;\n    " + "\n    ".join(lines) + "\n    $finish;\n  end\nendmodule\n")
    root = Path(__file__).resolve().parent.parent
    sources = [str(root / "model" / name) for name in ("model_file.sv", "ring_curve.sv", "fdc_model.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), *sources, str(probe)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp"), f"+model_params={params}"], capture_output=True,
                         text=True)
    # band 0 reads every replica slow; a missed conversion would leave q as it started, all zeros
    assert "Q 11111" in run.stdout, run.stdout + run.stderr


def test_the_filter_follows_a_current_that_starts_while_it_rests(tmp_path):
    """cp_lf_model at rest for long enough to take its coarse step, then a precharge current."""
    bench = bench_model()
    values, _ = synthetic_fit()
    values["cp.leak"] = 0.0
    params = tmp_path / "fit.params"
    params.write_text(bench.rnloop.format_params(values, ["a test"]))
    lines = ["#100.4;", "pre_vz = 20e-6; pre_vctl = 1.25e-6;", "#0.1 $display(\"VZ %.6e\", vz);",
             "#0.4 $display(\"VZ %.6e\", vz);"]
    probe = tmp_path / "probe.sv"
    probe.write_text("`timescale 1ns/1fs\nmodule probe;\n  real vctl, vz, pre_vz = 0, pre_vctl = 0;\n"
                     "  cp_lf_model cp (.up(1'b0), .dn(1'b0), .code(5'd0), .boost(1'b0), .en(1'b1), .pre_vz,\n"
                     "                  .pre_vctl, .vctl, .vz);\n"
                     "  initial begin\n    " + "\n    ".join(lines) + "\n    $finish;\n  end\nendmodule\n")
    root = Path(__file__).resolve().parent.parent
    sources = [str(root / "model" / name) for name in ("model_file.sv", "cp_lf_model.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "probe.vvp"), *sources, str(probe)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "probe.vvp"), f"+model_params={params}"], capture_output=True,
                         text=True)
    found = [float(line.split()[1]) for line in run.stdout.splitlines() if line.startswith("VZ")]
    assert len(found) == 2, run.stdout + run.stderr
    # 21.25 uA into 21.25 pF is 1 mV/ns
    assert found[0] == pytest.approx(0.1e-3, rel=0.3)
    assert found[1] == pytest.approx(0.5e-3, rel=0.1)


def test_pump_currents_run_a_few_codes_a_deck(monkeypatch, tmp_path):
    bench = bench_model()
    decks = []

    def fake_run(name, body, cells, folder=None, minutes=30):
        decks.append(name)

    def fake_load(path):
        first, last = (int(value) for value in Path(path).parent.name.split("_")[1:])
        return pump_wave(3.0e-6, 3.2e-6, codes=range(first, last + 1))

    monkeypatch.setattr(bench.spice, "run", fake_run)
    monkeypatch.setattr(bench.measure, "load", fake_load)
    monkeypatch.setattr(bench.spice, "workdir", lambda name: tmp_path)
    currents = bench.pump_currents(range(1, 6))
    assert decks == ["pump_1_2", "pump_3_4", "pump_5_5"]
    assert sorted(currents) == [1, 2, 3, 4, 5]
    assert bench.icp_at(currents, 0.35)[5] == pytest.approx(5 * 3.1e-6)
