"""Measurement and composition code of the preset bench, on synthetic waveforms."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import mismatch  # noqa: E402
import precharge  # noqa: E402
import preset  # noqa: E402

VDD = 0.7
STEP = 1e-12
STOP = 26e-9


def square(time, period, first, width=None):
    """A rail-to-rail clock with 10 ps edges, rising first at first."""
    width = period / 2 if width is None else width
    phase = np.mod(time - first, period)
    wave = np.clip(phase / 10e-12, 0, 1) * VDD - np.clip((phase - width) / 10e-12, 0, 1) * VDD
    return np.where(time < first, 0.0, wave)


def pulse(time, rise, fall=None, high=VDD, low=0.0):
    """Low, then high from rise, then low again from fall, with 10 ps edges."""
    wave = low + (high - low) * np.clip((time - rise) / 10e-12, 0, 1)
    if fall is not None:
        wave = wave - (high - low) * np.clip((time - fall) / 10e-12, 0, 1)
    return wave


def ramp(time, start, stop, begin, end):
    """begin until start, then linear to end at stop, then held."""
    return begin + (end - begin) * np.clip((time - start) / (stop - start), 0, 1)


def synthetic(ratio=12, frequencies=(2.7e9, 2.85e9, 3.0e9, 3.15e9, 3.3e9), swing=0.2, answers=None):
    """A conversion as fdc should make it: ref at 1 ns + k 4 ns, en at 1.5 ns."""
    time = np.arange(0, STOP, STEP)
    edges = [1e-9 + k * 4e-9 for k in range(7)]
    start = edges[2]
    wave = {"time": time, "v(ref)": square(time, 4e-9, edges[0]), "v(en)": pulse(time, 1.5e-9),
            "v(xfdc.twin)": pulse(time, start + 10e-12, edges[3] + 10e-12),
            "v(xfdc.smp)": VDD - pulse(time, edges[5]), "v(xfdc.cmp)": pulse(time, edges[5] + 5e-12)}
    target = ratio / 4e-9
    for k, frequency in enumerate(frequencies, start=1):
        first = start + 0.1e-9
        opens = first + 7 / frequency
        closes = opens + ratio / frequency
        wave[f"v(xfdc.ck{k})"] = square(time, 1 / frequency, first)
        wave[f"v(xfdc.win{k})"] = pulse(time, opens, closes)
        wave[f"v(xfdc.xtgt{k}.x)"] = ramp(time, start, edges[3], VDD, VDD - swing)
        wave[f"v(xfdc.xrep{k}.x)"] = ramp(time, opens, closes, VDD, VDD - swing * target / frequency)
        wave[f"v(xfdc.tgt{k})"] = wave[f"v(xfdc.xtgt{k}.x)"]
        wave[f"v(xfdc.rep{k})"] = wave[f"v(xfdc.xrep{k}.x)"]
        slow = frequency < target if answers is None else answers[k - 1]
        wave[f"v(q{k - 1})"] = pulse(time, edges[5] + 50e-12) if slow else np.zeros_like(time)
    return wave


def test_judge_reads_codes_windows_and_swings():
    result = preset.judge_conversion(synthetic(), 12, VDD)
    assert result["q"] == [True, True, False, False, False]
    assert result["code"] == 0b00011
    assert result["target_window_ns"] == pytest.approx(4.0, abs=0.01)
    for level, frequency in zip(result["levels"], (2.7, 2.85, 3.0, 3.15, 3.3)):
        assert level["f_ghz"] == pytest.approx(frequency, rel=1e-3)
        assert level["cycles"] == pytest.approx(12, abs=0.02)
        assert level["swing_target_mv"] == pytest.approx(200, abs=0.5)
        assert level["implied_err_pct"] == pytest.approx(0, abs=0.1)
    assert not result["levels"][0]["q_before"]
    assert result["window_err_cycles"] == pytest.approx(0, abs=0.02)


def test_judge_sees_a_replica_swing_off_by_two_percent():
    wave = synthetic()
    wave["v(xfdc.xrep3.x)"] = VDD - (VDD - wave["v(xfdc.xrep3.x)"]) * 1.02
    level = preset.judge_conversion(wave, 12, VDD)["levels"][2]
    # a larger replica swing reads as a slower replica
    assert level["implied_err_pct"] == pytest.approx(100 / 1.02 - 100, abs=0.1)


def test_judge_rejects_a_missing_or_doubled_edge():
    wave = synthetic()
    wave["v(xfdc.cmp)"] = np.zeros_like(wave["time"])
    with pytest.raises(measure.MeasureError):
        preset.judge_conversion(wave, 12, VDD)
    wave = synthetic()
    wave["v(en)"] = pulse(wave["time"], 1.5e-9, 2e-9) + pulse(wave["time"], 3e-9)
    with pytest.raises(measure.MeasureError):
        preset.judge_conversion(wave, 12, VDD)
    wave = synthetic()
    del wave["v(q2)"]
    with pytest.raises(KeyError):
        preset.judge_conversion(wave, 12, VDD)


def test_the_saved_vectors_are_all_that_the_judge_reads():
    names = preset.conversion_save()
    wave = {key: value for key, value in synthetic().items() if key == "time" or key in names}
    assert preset.judge_conversion(wave, 12, VDD)["code"] == 0b00011
    assert preset.saved(names).split() == [".save", *names]
    del wave["v(xfdc.win4)"]
    with pytest.raises(KeyError):
        preset.judge_conversion(wave, 12, VDD)


def test_codes_and_taps():
    # bracket 1 (between v1 and v2): t0 below m12, t1 above it; bracket 4: t6 and t7
    assert preset.tap([1, 0, 0, 0, 0], [0, 0, 0, 0, 0]) == 0
    assert preset.tap([1, 0, 0, 0, 0], [1, 0, 0, 0, 0]) == 1
    assert preset.tap([1, 1, 0, 0, 0], [1, 0, 0, 0, 0]) == 2
    assert preset.tap([1, 1, 0, 0, 0], [1, 1, 0, 0, 0]) == 3
    assert preset.tap([1, 1, 1, 1, 0], [1, 1, 1, 0, 0]) == 6
    assert preset.tap([1, 1, 1, 1, 0], [1, 1, 1, 1, 0]) == 7
    assert precharge.tap_level(3, VDD) == pytest.approx((0.325 + 0.35) / 2)
    assert precharge.tap_node(preset.TAP_V1) == "v1" and precharge.tap_node(preset.TAP_V5) == "v5"
    assert preset.thermometer([1, 1, 0, 0, 0]) and not preset.thermometer([0, 1, 0, 0, 0])
    for code in ([0] * 5, [1] * 5):
        assert not preset.bracketed(code)
        with pytest.raises(ValueError):
            preset.tap(code, [0] * 5)
    with pytest.raises(ValueError):
        preset.ones([1, 0, 0])
    with pytest.raises(ValueError):
        preset.tap([1, 0, 0, 0, 0], [1, 0])


def test_ideal_code_and_choices():
    frequencies = [2.9e9, 2.98e9, 3.05e9, 3.2e9, 3.4e9]
    assert preset.ideal_code(frequencies, 12) == [True, True, False, False, False]
    choices = preset.code_choices(frequencies, 12, 1.0)
    # 2.98 GHz is 0.67 % below 3 GHz, 3.05 GHz is 1.67 % above it
    assert choices == [[True, True, False, False, False], [True, False, False, False, False]]
    assert len(preset.code_choices(frequencies, 12, 2.0)) == 4


def fake_converter(centres, ratio):
    """A converter whose band b has its replicas at centres[b] x (0.9, 0.95, 1, 1.05, 1.1)."""
    def convert(band):
        return preset.ideal_code([centres[band] * scale for scale in (0.9, 0.95, 1.0, 1.05, 1.1)], ratio)
    return convert


def test_band_search_finds_the_bracketing_band():
    centres = [2.0e9 * 1.12 ** band for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert band == 5 and preset.bracketed(code)
    assert [visited for visited, _ in steps] == [4, 6, 5]
    band, code, steps = preset.band_search(fake_converter(centres, 8))
    assert band == 0 and len(steps) == 4


def test_band_search_takes_the_faster_band_for_a_target_at_the_top():
    # 3.5 GHz at 1.07 x band 4's centre: the top interval of band 4, and inside band 5 as well
    centres = [3.5e9 / 1.07 * 1.12 ** (band - 4) for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert [visited for visited, _ in steps] == [4, 5] and band == 5 and preset.ones(code) == 2
    # with band 5 beyond it (all fast) band 4 is kept
    centres = [3.5e9 / 1.07 * 1.25 ** (band - 4) for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert [visited for visited, _ in steps] == [4, 5] and band == 4 and preset.ones(code) == 4
    # a bracket in a middle interval converts no further
    centres = [3.5e9 / 1.02 * 1.12 ** (band - 4) for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert [visited for visited, _ in steps] == [4] and band == 4


def test_band_search_takes_the_slower_band_for_a_target_at_the_bottom():
    # 3.5 GHz at 0.93 x band 4's centre: the bottom interval of band 4, and inside band 3 as well
    centres = [3.5e9 / 0.93 * 1.12 ** (band - 4) for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert [visited for visited, _ in steps] == [4, 3] and band == 3 and preset.ones(code) == 3
    # with band 3 below it (all slow) band 4 is kept
    centres = [3.5e9 / 0.93 * 1.25 ** (band - 4) for band in range(8)]
    band, code, steps = preset.band_search(fake_converter(centres, 14))
    assert [visited for visited, _ in steps] == [4, 3] and band == 4 and preset.ones(code) == 1


def test_swept_codes_sweep_each_half_once_and_only_when_asked():
    centres = [2.0e9 * 1.12 ** band for band in range(8)]
    calls = []

    def sweep(bands, lead):
        calls.append((bands, lead))
        return [[centres[band] * scale for band in bands] for scale in (0.9, 0.95, 1.0, 1.05, 1.1)]

    band, code, _ = preset.band_search(preset.swept_codes(sweep, 14))
    assert band == 5 and code == preset.ideal_code([centres[5] * scale for scale in (0.9, 0.95, 1.0, 1.05, 1.1)], 14)
    assert calls == [((4, 5, 6, 7), preset.UPPER_LEAD)]
    calls.clear()
    band, _, _ = preset.band_search(preset.swept_codes(sweep, 8))
    assert band == 0 and calls == [((4, 5, 6, 7), preset.UPPER_LEAD), ((0, 1, 2, 3), 0.0)]


def test_band_search_ends_on_the_slower_side_of_a_gap():
    centres = [1.5e9, 1.6e9, 1.7e9, 1.8e9, 4.0e9, 4.2e9, 4.4e9, 4.6e9]
    band, code, steps = preset.band_search(fake_converter(centres, 12))
    assert band == 3 and code == [True] * 5


def test_error_pct_sign_and_size():
    assert preset.error_pct(3.3e9, 12) == pytest.approx(10.0)
    assert preset.error_pct(2.7e9, 12) == pytest.approx(-10.0)
    with pytest.raises(measure.MeasureError):
        preset.error_pct(0.0, 12)


def test_decision_error_picks_the_worst_near_level():
    result = {"levels": [{"f_ghz": 2.9, "implied_err_pct": 0.4}, {"f_ghz": 3.1, "implied_err_pct": -0.9},
                         {"f_ghz": 4.0, "implied_err_pct": 30.0}]}
    assert preset.decision_error(result, 12) == pytest.approx(-0.9)
    result["levels"].reverse()
    assert preset.decision_error(result, 12) == pytest.approx(-0.9)
    with pytest.raises(measure.MeasureError):
        preset.decision_error({"levels": [{"f_ghz": 4.0, "implied_err_pct": 1.0}]}, 12)


def test_wrong_decisions_counts_clear_misreads_only():
    levels = [{"f_ghz": 2.8, "q": True}, {"f_ghz": 2.98, "q": False}, {"f_ghz": 3.2, "q": True}]
    assert preset.wrong_decisions({"levels": levels}, 12, 1.5) == [2]


def test_held_frequencies_per_hold():
    starts = preset.hold_starts([0, 5, 7])
    time = np.arange(0, starts[-1], STEP)
    clock = np.zeros_like(time)
    for begin, end, frequency in zip(starts, starts[1:], (1.6e9, 3e9, 4e9)):
        inside = (time >= begin) & (time < end)
        clock[inside] = square(time[inside], 1 / frequency, begin)
    table = preset.held_frequencies({"time": time, "v(ck)": clock}, ["v(ck)"], starts)
    assert table[0] == pytest.approx([1.6e9, 3e9, 4e9], rel=2e-3)
    assert starts == pytest.approx([preset.RING_START + k * preset.HOLD for k in range(4)])
    slow = {"time": time, "v(ck)": np.where(time < starts[1], square(time, 2.5e-9, 0.5e-9), clock)}
    with pytest.raises(measure.MeasureError):
        preset.held_frequencies(slow, ["v(ck)"], starts)
    bounded = preset.held_frequencies(slow, ["v(ck)"], starts, bound=True)[0]
    assert bounded[0] == pytest.approx(2 / (starts[1] - starts[0] - preset.BAND_SETTLE))
    assert bounded[1:] == pytest.approx([3e9, 4e9], rel=2e-3)


def test_seed_list(monkeypatch):
    monkeypatch.delenv("PRESET_SEEDS", raising=False)
    assert preset.seeds() == [1, 2]
    monkeypatch.setenv("PRESET_SEEDS", "3,5,8")
    assert preset.seeds() == [3, 5, 8]
    monkeypatch.setenv("PRESET_SEEDS", "3,x")
    with pytest.raises(ValueError):
        preset.seeds()


CELLS = """.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=21n nfin=2 $ pull-down
Np y a vdd vdd pmos_lvt l=42n nfin=2 nf=2
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss inv
.ends pair
.subckt fdc a y vdd vss
xring1 a y vdd vss pair
.ends fdc
"""


def uniquified(text, tops, seed):
    """The preset bench's seeded copies: mismatch.by_path with the bench's own copy names."""
    return mismatch.by_path(text, tops, seed, lambda cell, instance: preset.cell_name(cell, instance, seed))


def offsets(text):
    """delvtrand of every device line, by the subcircuit that holds it and the device name."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1]
        elif words and words[0].startswith("N"):
            found[(cell, words[0])] = float(words[-1].split("=")[1])
    return found


def test_every_instance_gets_its_own_offsets():
    values = offsets(uniquified(CELLS, {"xa": "pair", "xb": "pair"}, 1))
    assert values[("inv__xa_x1", "Nn")] != values[("inv__xa_x2", "Nn")]
    assert values[("inv__xa_x1", "Nn")] != values[("inv__xb_x1", "Nn")]
    assert len(values) == 8


def test_offsets_follow_the_seed_and_the_path():
    first = offsets(uniquified(CELLS, {"xring1": "pair"}, 1))
    again = offsets(uniquified(CELLS, {"xring1": "pair"}, 1))
    other = offsets(uniquified(CELLS, {"xring1": "pair"}, 2))
    inside = offsets(uniquified(CELLS, {"xfdc": "fdc"}, 1))
    assert first == again and first != other
    # a replica named alike inside fdc and alone in a deck is the same replica
    assert inside[("inv__xring1_x1", "Nn")] == first[("inv__xring1_x1", "Nn")]
    spread = np.array([mismatch.path_offset(7, f"x{index}/n") for index in range(2000)])
    assert abs(spread.mean()) < 0.1 and spread.std() == pytest.approx(1.0, abs=0.06)


def test_uniquified_rejects_a_missing_cell_or_a_second_offset():
    with pytest.raises(ValueError):
        uniquified(CELLS, {"xa": "ring"}, 1)
    with pytest.raises(ValueError):
        uniquified(CELLS.replace("nfin=2 $", "nfin=2 delvtrand=0.01 $"), {"xa": "pair"}, 1)


def test_retarget_steps_to_the_neighbour_or_takes_an_end():
    # five levels at band b run at centre(b) x (0.9 ... 1.1), 3 GHz is ratio 12
    centres = [2.0e9 * 1.12 ** band for band in range(8)]
    table = [[centre * scale for centre in centres] for scale in (0.9, 0.95, 1.0, 1.05, 1.1)]
    assert preset.retarget(table, 12, 4, [1, 1, 0, 0, 0]) == ("bracket", 4, (True, True, False, False, False))
    # all slow at band 3 steps up to band 4, whose exact code brackets 3 GHz
    exact = tuple(preset.ideal_code([row[4] for row in table], 12))
    assert preset.retarget(table, 12, 3, [1] * 5) == ("bracket", 4, exact)
    assert preset.retarget(table, 12, 7, [1] * 5) == ("end", 7, preset.TAP_V5)
    assert preset.retarget(table, 12, 0, [0] * 5) == ("end", 0, preset.TAP_V1)
    # a gap: band 5 all fast, band 4 all slow, so the slower band's V5
    gap = [[1.0e9] * 5 + [5.0e9] * 3 for _ in range(5)]
    assert preset.retarget(gap, 12, 5, [0] * 5) == ("end", 4, preset.TAP_V5)
    assert preset.retarget(gap, 12, 4, [1] * 5) == ("end", 4, preset.TAP_V5)


def test_fine_taps_pick_the_half_and_keep_both_when_in_doubt():
    # bracket 2 (v2 to v3) at band 4; the midpoint replica m23 is the second fine level
    outcome = ("bracket", 4, (True, True, False, False, False))
    slow = {4: [2.9e9, 2.95e9, 3.1e9, 3.2e9, 3.3e9]}
    fast = {4: [2.9e9, 3.05e9, 3.1e9, 3.2e9, 3.3e9]}
    assert preset.fine_taps(outcome, slow, 12, 1.0) == {(4, 3)}
    assert preset.fine_taps(outcome, fast, 12, 1.0) == {(4, 2)}
    # 1.7 % off the target: one answer at 1 %, both at 2 %
    assert preset.fine_taps(outcome, fast, 12, 2.0) == {(4, 2), (4, 3)}
    assert preset.fine_taps(("end", 6, preset.TAP_V5), {}, 12, 1.0) == {(6, preset.TAP_V5)}
    with pytest.raises(measure.MeasureError):
        preset.fine_taps(outcome, {5: slow[4]}, 12, 1.0)


def test_compose_ends_each_ratio_on_quarter_taps():
    centres = [2.0e9 * 1.12 ** band for band in range(8)]
    scales = (0.92, 0.96, 1.0, 1.04, 1.08)
    table = [[centre * scale for centre in centres] for scale in scales]
    plan = preset.outcomes(table, 0.5)
    bands = preset.fine_bands(plan)
    fine = {band: [centres[band] * (a + b) / 2 for a, b in zip(scales, scales[1:])] + [centres[band] * 1.08]
            for band in bands}
    plan = preset.compose(plan, fine, 0.5)
    for ratio, entry in plan.items():
        for band, sel in entry["choices"]:
            assert 0 <= sel <= 7 or sel in (preset.TAP_V1, preset.TAP_V5)
            if sel <= 7:
                # the quarter tap sits within a quarter level step of the target
                level = precharge.tap_level(sel, 0.70)
                frequency = centres[band] * (0.92 + (level - 0.25) / 0.05 * 0.04)
                assert abs(frequency / (ratio * 250e6) - 1) < 0.011 + 0.006


def test_precharged_level_interpolates_each_direction():
    errors = {"up": [(0.25, 0.004), (0.45, 0.002)], "down": [(0.45, -0.003), (0.25, -0.001)]}
    assert preset.precharged_level(errors, "up", 0, 0.70) == pytest.approx(0.2625 + 0.004 - 0.002 * 0.0625)
    assert preset.precharged_level(errors, "down", 7, 0.70) == pytest.approx(0.4375 - 0.001 - 0.002 * 0.9375)
    assert preset.precharged_level(errors, "up", preset.TAP_V5, 0.70) == pytest.approx(0.452)
    with pytest.raises(KeyError):
        preset.precharged_level(errors, "sideways", 0, 0.70)


def bias_wave(drift_per_ns=0.0, ripple=1.2e-3, stop=preset.BIAS_RUN):
    time = np.arange(0, stop + 1e-12, 20e-12)
    ib = 0.44 + drift_per_ns * time * 1e9 + ripple / 2 * np.sin(2 * np.pi * time / preset.REF_PERIOD)
    return {"time": time, "v(ib)": ib}


def test_settled_bias_takes_the_mean_through_the_ripple():
    assert preset.settled_bias(bias_wave()) == pytest.approx(0.44, abs=2e-5)


def test_a_bias_still_moving_or_cut_short_fails():
    with pytest.raises(measure.MeasureError, match="still moves"):
        preset.settled_bias(bias_wave(drift_per_ns=0.2e-3))
    with pytest.raises(measure.MeasureError, match="ends at"):
        preset.settled_bias(bias_wave(stop=100e-9))


def test_replica_slope_between_levels():
    # five levels of band 0 at 2.0, 2.1, 2.3, 2.4, 2.5 GHz: slopes of 2, 4, 2 and 2 GHz/V
    table = [[value] for value in (2.0e9, 2.1e9, 2.3e9, 2.4e9, 2.5e9)]
    assert preset.replica_slope(table, 0, 0.325, 0.70) == pytest.approx(4e9)
    assert preset.replica_slope(table, 0, 0.30, 0.70) == pytest.approx(3e9)
    # below the first midpoint the first slope holds
    assert preset.replica_slope(table, 0, 0.25, 0.70) == pytest.approx(2e9)


def test_held_start_holds_every_node_but_the_driven_ones():
    body = ("vsup vdd 0 {vdd}\nvrefsrc refsrc 0 pwl(0 0 1n 1)\nr1 a b 1k\n"
            ".ic v(xfdc.ib)=0.46 v(xfdc.xtime.ibr)=0.46\n.option klu\n")
    voltages = {"vdd": 0.7, "refsrc": 0.0, "a": 0.25, "xfdc.ib": 0.4601, **{f"n{k}": k / 100 for k in range(9)}}
    held = preset.held_start(body, voltages)
    lines = [line for line in held.split("\n") if line.startswith((".ic", "+ "))]
    values = dict(item[2:].split(")=") for line in lines for item in line.split()[1:])
    assert values == {"a": "0.250000", "xfdc.ib": "0.460100", **{f"n{k}": f"{k / 100:.6f}" for k in range(9)}}
    assert held.count(".ic ") == 1 and "v(xfdc.xtime.ibr)" not in held and held.endswith(".option klu\n")


def test_held_start_needs_exactly_one_ic_line():
    with pytest.raises(ValueError):
        preset.held_start("r1 a b 1k\n", {"a": 0.1})
    with pytest.raises(ValueError):
        preset.held_start(".ic v(a)=0.1\n.ic v(b)=0.2\n", {"a": 0.1})


def test_start_point_needs_the_bench_options():
    with pytest.raises(ValueError):
        preset.start_point("start", "r1 a 0 1k\n", [], Path("."), None)


def test_fine_sweep_completes_each_row_with_replica_five(monkeypatch):
    asked = {}

    def sweep(folder, seed, bands, lead, fine):
        asked.update(bands=bands, lead=lead, fine=fine)
        return [[1e9 * level + 1e8 * index for index in range(len(bands))] for level in range(1, 5)]

    monkeypatch.setattr(preset, "replica_sweep", sweep)
    rows = preset.fine_sweep("unused", 1, [6, 3], {3: 3.5e9, 6: 6.5e9})
    assert asked == {"bands": (6, 3), "lead": preset.UPPER_LEAD, "fine": True}
    assert rows == {6: [1e9, 2e9, 3e9, 4e9, 6.5e9], 3: [1.1e9, 2.1e9, 3.1e9, 4.1e9, 3.5e9]}
    assert preset.fine_sweep("unused", 1, [], {}) == {}
    with pytest.raises(KeyError):
        preset.fine_sweep("unused", 1, [5], {3: 3.5e9})


def test_ring_errors_run_each_pair_once(monkeypatch, tmp_path):
    runs = []

    def ring(pairs, folder, seed=None):
        runs.append([band for band, _ in pairs])
        return [2.5e9 + 1e8 * band for band, _ in pairs]

    monkeypatch.setattr(preset, "main_ring", ring)
    errors = {"up": [(0.25, 0.0), (0.45, 0.0)], "down": [(0.25, 0.0), (0.45, 0.0)]}
    table = [[1e9 * level] * 8 for level in range(1, 6)]
    measured = {}
    plans = {10: {"choices": [(4, 3)]}, 11: {"choices": [(4, 3), (6, 5)]}}
    first = preset.ring_errors(plans, tmp_path, 0.70, 1, errors, table, measured)
    assert runs == [[4, 6]]
    assert first[10][(4, 3, "up")] == pytest.approx((2.9e9 * 4e-9 / 10 - 1) * 100)
    plans[12] = {"choices": [(6, 5), (2, 1)]}
    again = preset.ring_errors(plans, tmp_path, 0.70, 1, errors, table, measured)
    assert runs == [[4, 6], [2]]
    assert again[11] == first[11]


def test_part_adds_the_cpu_of_each_block(monkeypatch):
    clock = iter([10.0, 12.5, 20.0, 21.0])
    monkeypatch.setattr(preset, "children_cpu", lambda: next(clock))
    monkeypatch.setattr(preset, "CPU_BY_PART", {})
    with preset.part("replicas"):
        pass
    with preset.part("replicas"):
        pass
    assert preset.CPU_BY_PART == {"replicas": pytest.approx(3.5)}


def test_worst_preset_takes_the_largest_magnitude_in_either_order():
    first = {1: {8: {(3, 3, "up"): -5.1, (3, 3, "down"): 2.0}}, 2: {9: {(4, 1, "up"): 4.9}}}
    assert preset.worst_preset(first) == (1, 8, (3, 3, "up"))
    second = {2: {9: {(4, 1, "up"): 4.9}}, 1: {8: {(3, 3, "down"): 2.0, (3, 3, "up"): -5.1}}}
    assert preset.worst_preset(second) == (1, 8, (3, 3, "up"))
    assert preset.worst_preset({1: {8: {(3, 3, "up"): -4.0}, 9: {(4, 2, "down"): 4.5}}}) == (1, 9, (4, 2, "down"))
    with pytest.raises(measure.MeasureError):
        preset.worst_preset({1: {8: {}}})


def test_band_search_keeps_the_first_band_where_the_probed_one_brackets_at_its_far_end():
    # band 4 reads its top interval (four slow levels); band 5 brackets only in its own bottom
    # interval (one slow level), so the step up is not taken
    codes = {4: [True, True, True, True, False], 5: [True, False, False, False, False]}
    band, code, steps = preset.band_search(codes.__getitem__)
    assert [visited for visited, _ in steps] == [4, 5] and band == 4 and preset.ones(code) == 4
    # the mirror case: band 4 in its bottom interval, band 3 bracketing only in its top interval
    codes = {4: [True, False, False, False, False], 3: [True, True, True, True, False]}
    band, code, steps = preset.band_search(codes.__getitem__)
    assert [visited for visited, _ in steps] == [4, 3] and band == 4 and preset.ones(code) == 1
    # two slow levels in the band above, or three in the band below, are far enough inside
    codes = {4: [True, True, True, True, False], 5: [True, True, False, False, False]}
    assert preset.band_search(codes.__getitem__)[0] == 5
    codes = {4: [True, False, False, False, False], 3: [True, True, True, False, False]}
    assert preset.band_search(codes.__getitem__)[0] == 3


# runs repeated after a stall

def fake_runs(monkeypatch, outcomes):
    """Replace ngspice: each call takes the next outcome, an error text or None for a clean run, and
    the decks are kept in order."""
    decks = []

    def run(name, body, cells, folder=None, netlist=None):
        decks.append(body)
        outcome = outcomes[len(decks) - 1]
        if outcome:
            raise preset.spice.SimulationError(outcome)
        return "bench finished"

    monkeypatch.setattr(preset.spice, "run", run)
    monkeypatch.setattr(preset, "STALLED", [])
    return decks


def test_a_stalled_run_is_repeated_at_the_tighter_tolerance(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["replicas: ['doAnalyses: TRAN:  Timestep too small; time = 5.9e-10']", None])
    preset.simulate("replicas", "r1 a 0 1k\n" + preset.OPTIONS, [], tmp_path / "seed1")
    assert len(decks) == 2
    assert "chgtol=1e-15" in decks[0] and "chgtol=1e-16" not in decks[0]
    assert "chgtol=1e-16" in decks[1] and "chgtol=1e-15" not in decks[1]
    assert decks[1].replace("chgtol=1e-16", "chgtol=1e-15") == decks[0]
    assert preset.STALLED == ["seed1/replicas"]


def test_a_clean_run_runs_once(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [None])
    preset.simulate("mainring", "r1 a 0 1k\n" + preset.OPTIONS, [], tmp_path)
    assert len(decks) == 1 and preset.STALLED == []


def test_other_errors_and_a_second_stall_are_not_repeated(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["bias: ['unable to open ftime.sp']"])
    with pytest.raises(preset.spice.SimulationError):
        preset.simulate("bias", "r1 a 0 1k\n" + preset.OPTIONS, [], tmp_path)
    assert len(decks) == 1
    decks = fake_runs(monkeypatch, ["Timestep too small", "Timestep too small", None])
    with pytest.raises(preset.spice.SimulationError):
        preset.simulate("conversion", "r1 a 0 1k\n" + preset.OPTIONS, [], tmp_path)
    assert len(decks) == 2


def test_a_deck_without_the_bench_options_is_not_repeated(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, ["Timestep too small", None])
    with pytest.raises(preset.spice.SimulationError):
        preset.simulate("other", "r1 a 0 1k\n.option chgtol=1e-15\n", [], tmp_path)
    assert len(decks) == 1


def test_ring_decks_carry_the_bench_options(monkeypatch, tmp_path):
    decks = fake_runs(monkeypatch, [None, None])
    monkeypatch.setattr(preset.spice, "corner", lambda: {"name": "tt", "vdd": 0.70})
    monkeypatch.setattr(preset.measure, "load", lambda path: {})
    monkeypatch.setattr(preset, "held_frequencies", lambda *args, **kwargs: [[2e9]])
    preset.main_ring([(4, 0.35)], tmp_path)
    preset.replica_sweep(tmp_path)
    for deck in decks:
        assert deck.count(preset.OPTIONS) == 1
        assert ".option chgtol=1e-15 klu rshunt=1e12" in deck
        assert "tran 3p " in deck
    assert preset.conversion_deck(12, 4, 0.46, 21.6e-9).count(preset.OPTIONS) == 1


# the comparator case and the relock

def test_the_case_draw_lands_on_comparator_four_of_the_converter_only():
    tops = {"xladder": "ladder", "xfdc": "fdc"}
    fixed = preset.seeded(preset.CONVERTER, preset.CASE_SEED, tops, preset.CASE_DRAW).splitlines()
    plain = preset.seeded(preset.CONVERTER, preset.CASE_SEED, tops).splitlines()
    changed = [(before, after) for before, after in zip(plain, fixed) if before != after]
    assert len(fixed) == len(plain) and len(changed) == 2
    assert changed[0][1].startswith("Npa pa ") and changed[0][1].endswith("delvtrand=0.002510")
    assert changed[1][1].startswith("Npb pb ") and changed[1][1].endswith("delvtrand=-0.017640")
    cell = next(line for line in reversed(fixed[:fixed.index(changed[0][1])]) if line.startswith(".subckt"))
    assert cell.split()[1] == "fcmp__xcmp4"
    # 4.7 sigma of a four-fin, two-finger device at twice the minimum length
    sigmas = preset.case_sigmas()
    assert sigmas["xcmp4/npb"] == pytest.approx(-17.64 / 3.75, abs=0.01)
    assert sigmas["xcmp4/npa"] == pytest.approx(2.51 / 3.75, abs=0.01)
    with pytest.raises(measure.MeasureError):
        preset.case_sigmas({"xcmp4/nzz": 1e-3})
    with pytest.raises(ValueError):
        preset.seeded(preset.CONVERTER, None, tops, preset.CASE_DRAW)
    with pytest.raises(mismatch.MismatchError):
        preset.seeded(["ftime"], preset.CASE_SEED, {"xtime": "ftime"}, preset.CASE_DRAW)


def rising_edges(text):
    """Rising edges (s) of the reference source in a deck's text."""
    values = [float(item) for item in text.split("pwl(")[1].split(")")[0].split()]
    points = list(zip(values[::2], values[1::2]))
    return [time for (time, level), (_, after) in zip(points, points[1:]) if level == 0 and after != 0]


def test_reference_leaves_its_outage_low():
    def edges(text):
        return [round(time * 1e9 + 0.01, 2) for time in rising_edges(text.replace("{vdd}", "0.7"))]

    assert edges(preset.reference(20e-9)) == [1.0, 5.0, 9.0, 13.0, 17.0]
    assert edges(preset.reference(30e-9, (8e-9, 21e-9))) == [1.0, 5.0, 21.0, 25.0, 29.0]


def test_relock_times_count_the_edges_after_the_return():
    first, begin = preset.relock_times(400e-9)
    # the first edge at or after 550 ns on the 4 ns grid from 1 ns, en on the 77th edge from there
    assert first == pytest.approx(553e-9)
    assert begin == pytest.approx(553e-9 + 76 * 4e-9 - preset.REF_FIRST)
    assert preset.relock_times(2e-6)[0] == pytest.approx(2153e-9)
    with pytest.raises(ValueError):
        preset.relock_times(4e-9)


def relock_wave(stop=400e-9, settled=0.46, low=0.06, diode=0.445):
    _, begin = preset.relock_times(stop)
    time = np.arange(0, begin + 2e-9, 20e-12)
    ripple = 0.6e-3 * np.sin(2 * np.pi * time / preset.REF_PERIOD)
    ib = np.where(time <= preset.BIAS_RUN, settled + ripple, settled - low + (time - begin) * 1e6)
    return {"time": time, "v(ib)": ib, "v(xtime.ibr)": np.where(time <= preset.BIAS_RUN, settled, diode)}, begin


def test_relocked_reads_the_bias_where_the_conversion_starts():
    wave, begin = relock_wave()
    found = preset.relocked(wave, begin)
    assert found["settled"] == pytest.approx(0.46, abs=1e-5)
    assert found["ib"] == pytest.approx(0.40, abs=1e-5)
    assert found["low"] == pytest.approx(0.06, abs=2e-5)
    assert found["ibr"] == pytest.approx(0.445)
    # a bias above its settled level reads as a negative low
    wave, begin = relock_wave(low=-0.01)
    assert preset.relocked(wave, begin)["low"] == pytest.approx(-0.01, abs=2e-5)


def test_relocked_fails_on_a_short_or_garbled_run():
    wave, begin = relock_wave()
    with pytest.raises(measure.MeasureError, match="ends at"):
        preset.relocked(wave, begin + 5e-9)
    with pytest.raises(ValueError):
        preset.relocked(wave, preset.BIAS_RUN - 1e-9)
    del wave["v(xtime.ibr)"]
    with pytest.raises(KeyError):
        preset.relocked(wave, begin)
    wave, begin = relock_wave()
    moving = dict(wave, **{"v(ib)": wave["v(ib)"] + np.where(wave["time"] <= preset.BIAS_RUN, wave["time"] * 2e5, 0)})
    with pytest.raises(measure.MeasureError, match="still moves"):
        preset.relocked(moving, begin)


def test_relock_decks_stop_the_reference_and_end_where_the_conversion_starts(monkeypatch, tmp_path):
    decks = []

    def run(name, body, cells, folder=None, netlist=None):
        decks.append(body)
        return "bench finished"

    starts = []

    def start_point(name, body, cells, folder, netlist):
        starts.append(body)
        return {"ib": 0.45, "xtime.ibr": 0.451, "refsrc": 0.0}

    monkeypatch.setattr(preset.spice, "run", run)
    monkeypatch.setattr(preset, "settled_start", lambda folder: 0.45)
    monkeypatch.setattr(preset, "start_point", start_point)
    monkeypatch.setattr(preset, "relocked", lambda wave, begin: {"begin": begin})
    monkeypatch.setattr(preset.measure, "load", lambda path: {})
    assert preset.relock_bias(tmp_path, None, 400e-9) == {"begin": pytest.approx(856e-9)}
    edges = rising_edges(decks[0].replace("{vdd}", "0.7"))
    assert max(edge for edge in edges if edge < 300e-9) == pytest.approx(149e-9, abs=0.1e-9)
    assert min(edge for edge in edges if edge > 150e-9) == pytest.approx(553e-9, abs=0.1e-9)
    assert "tran 20p 8.5600e-07 0 20p" in decks[0] and ".ic v(ib)=0.450000 v(xtime.ibr)=0.451000\n" in decks[0]
    # the operating point is solved on the same deck, from the diode's estimate
    assert len(starts) == 1 and ".ic v(ib)=0.45000 v(xtime.ibr)=0.45000" in starts[0]
    assert starts[0].count(preset.OPTIONS) == 1 and ".control" not in starts[0]


def test_a_conversion_after_the_return_starts_ib_and_the_diode_apart():
    deck = preset.conversion_deck(12, 4, 0.402, 21.6e-9, diode=0.445)
    assert ".ic v(xfdc.ib)=0.40200 v(xfdc.xtime.ibr)=0.44500" in deck
    assert ".ic v(xfdc.ib)=0.46000 v(xfdc.xtime.ibr)=0.46000" in preset.conversion_deck(12, 4, 0.46, 21.6e-9)


def test_relock_is_asked_for_by_zero_or_one_only(monkeypatch):
    monkeypatch.delenv("PRESET_RELOCK", raising=False)
    assert not preset.relock_wanted()
    monkeypatch.setenv("PRESET_RELOCK", "1")
    assert preset.relock_wanted()
    monkeypatch.setenv("PRESET_RELOCK", "0")
    assert not preset.relock_wanted()
    monkeypatch.setenv("PRESET_RELOCK", "yes")
    with pytest.raises(ValueError):
        preset.relock_wanted()


def test_the_case_seed_joins_the_list_once():
    assert preset.case_seeds([1, 2]) == [1, 2]
    assert preset.case_seeds([3, 5]) == [3, 5, 1]
    assert preset.case_seeds([None]) == [None, 1]


def test_reached_taps_follow_the_code_and_sweep_a_new_band_once():
    centres = [2.0e9 * 1.12 ** band for band in range(8)]
    table = [[centre * scale for centre in centres] for scale in (0.9, 0.95, 1.0, 1.05, 1.1)]
    swept = []

    def sweep(bands):
        swept.append(bands)
        return {band: [centres[band] * scale for scale in (0.925, 0.975, 1.025, 1.075)] + [centres[band] * 1.1]
                for band in bands}

    fine = {}
    # band 4 runs 3.15 GHz at its middle: 3 GHz lies between levels 2 and 3, where m23 (3.07 GHz) is fast
    result = {"q": [True, True, False, False, False]}
    outcome, reached = preset.reached_taps(result, 12, 4, table, fine, 1.0, sweep)
    assert outcome == ("bracket", 4, (True, True, False, False, False)) and reached == {(4, 2)}
    # a wrong answer on level 4 (3.31 GHz, 10 % fast, read slow) moves the bracket to levels 4 and 5
    result = {"q": [True, True, True, True, False]}
    outcome, reached = preset.reached_taps(result, 12, 4, table, fine, 1.0, sweep)
    assert outcome[2] == (True, True, True, True, False) and reached == {(4, 6)}
    assert swept == [[4]]
    # all slow: the next band up with exact decisions
    outcome, reached = preset.reached_taps({"q": [True] * 5}, 12, 3, table, fine, 1.0, sweep)
    assert outcome[:2] == ("bracket", 4) and swept == [[4]]
    with pytest.raises(ValueError):
        preset.reached_taps({"q": [True, False]}, 12, 4, table, fine, 1.0, sweep)


def test_worst_reached_takes_the_largest_magnitude_in_either_order():
    table = {(4, 6, "up"): 13.2, (4, 6, "down"): 12.9, (4, 7, "up"): -14.0, (4, 7, "down"): -13.5, (5, 1, "up"): 30.0}
    assert preset.worst_reached(table, {(4, 6)}) == ((4, 6, "up"), 13.2)
    assert preset.worst_reached(table, {(4, 6), (4, 7)}) == ((4, 7, "up"), -14.0)
    reverse = {key: -value for key, value in table.items()}
    assert preset.worst_reached(reverse, {(4, 7), (4, 6)}) == ((4, 7, "up"), 14.0)
    with pytest.raises(measure.MeasureError):
        preset.worst_reached(table, set())
    with pytest.raises(KeyError):
        preset.worst_reached(table, {(6, 2)})


def test_level_lines_give_each_offset_and_answer():
    result = {"levels": [{"f_ghz": 2.7, "q": True}, {"f_ghz": 3.334, "q": True}, {"f_ghz": 3.3, "q": False}]}
    lines = preset.level_lines(result, 12)
    assert lines[0] == "level 1 2.7000 GHz (-10.00 %) read slow"
    assert lines[1] == "level 2 3.3340 GHz (+11.13 %) read slow"
    assert lines[2].endswith("(+10.00 %) read fast")


# where the case's comparator turns

def test_thinned_keeps_moves_gaps_and_the_end():
    time = np.arange(0, 1e-9, 10e-12)
    values = np.where(time < 0.5e-9, 0.7, 0.5)
    kept = preset.thinned(time, values, tolerance=1e-3, gap=100e-12)
    assert kept[0] == 0 and kept[-1] == len(time) - 1
    assert int(np.argmax(values < 0.6)) in kept
    assert all(later - earlier <= 11 for earlier, later in zip(kept, kept[1:]))
    assert len(kept) < len(time) / 5


def test_turning_point_finds_where_a_comparator_turns_in_either_direction():
    target = 3e9
    frequency = 3.342e9

    def comparator(turn, replica=frequency):
        # slow while the replica reads below turn, a replica of f reading like f / scale
        return lambda scale: replica / scale < turn

    low, high = preset.turning_point(comparator(1.113 * target), frequency, 12, False)
    assert low < 1.113 * target < high and high - low < 0.005 * target
    low, high = preset.turning_point(comparator(0.94 * target, 2.9e9), 2.9e9, 12, False)
    assert low < 0.94 * target < high and high - low < 0.005 * target
    # an exact comparator turns at the target
    low, high = preset.turning_point(comparator(target), frequency, 12, False)
    assert low <= target <= high and high - low < 0.005 * target


def test_turning_point_fails_without_a_turn_or_against_its_conversion():
    with pytest.raises(measure.MeasureError, match="does not turn"):
        preset.turning_point(lambda scale: True, 3.342e9, 12, True)
    with pytest.raises(measure.MeasureError, match="does not turn"):
        preset.turning_point(lambda scale: False, 3.342e9, 12, False)
    # turning at +5 %, the comparator alone reads 3.342 GHz fast, which its conversion read slow
    with pytest.raises(measure.MeasureError, match="otherwise"):
        preset.turning_point(lambda scale: 3.342e9 / scale < 3.15e9, 3.342e9, 12, True)


def test_comparator_deck_scales_the_replica_about_its_level_and_starts_the_latch_held():
    wave = synthetic(frequencies=(2.7e9, 2.85e9, 3.0e9, 3.15e9, 3.3e9))
    start = {"xfdc.xcmp4.o1": 0.3281, "xfdc.xcmp4.o2": 0.3202, "xfdc.xcmp4.az": 0.69998, "xfdc.xcmp3.o1": 0.1,
             "q3": 0.7, "vdd": 0.7}
    body, sample = preset.comparator_deck(wave, 4, 1.1, VDD, "fcmp__xcmp4", start)
    # q is read as the judge reads it, Q_READ after the comparators' reference edge
    assert sample == pytest.approx(21e-9 + preset.Q_READ - 0.05e-9, abs=0.02e-9)
    sources = {line.split()[0]: line for line in body.split("\n") if line.startswith("v")}
    values = [float(item) for item in sources["vinn"].split("pwl(")[1].rstrip(")").split()]
    replica = min(values[1::2])
    held = float(wave["v(xfdc.rep4)"][np.searchsorted(wave["time"], sample)])
    assert VDD - replica == pytest.approx(1.1 * (VDD - held), rel=0.01)
    # the undecided latch starts on the side it leans to
    assert ".ic v(xcmp.az)=0.699980 v(xcmp.o1)=0.700000 v(xcmp.o2)=0.000000 v(q)=0.700000" in body
    leaning = dict(start, **{"xfdc.xcmp4.o1": 0.3202, "xfdc.xcmp4.o2": 0.3281})
    assert "v(xcmp.o1)=0.000000 v(xcmp.o2)=0.700000" in preset.comparator_deck(wave, 4, 1.1, VDD, "fcmp__xcmp4", leaning)[0]
    assert "xcmp3" not in body and "xcmp inp inn ck q vdd 0 fcmp__xcmp4" in body
    assert body.count(preset.OPTIONS) == 1 and f"tran {preset.TURN_STEP} " in body
    with pytest.raises(measure.MeasureError):
        preset.comparator_deck(wave, 4, 1.0, VDD, "fcmp__xcmp4", {"xfdc.xcmp3.o1": 0.1, "q3": 0.7, "vdd": 0.7})
    with pytest.raises(measure.MeasureError):
        preset.comparator_deck(wave, 4, 1.0, VDD, "fcmp__xcmp4", {"xfdc.xcmp4.o1": 0.3, "q3": 0.7, "vdd": 0.7})
    short = {name: values[wave["time"] < 20e-9] for name, values in wave.items()}
    with pytest.raises(measure.MeasureError):
        preset.comparator_deck(short, 4, 1.0, VDD, "fcmp__xcmp4", start)


def test_a_bias_run_that_stalls_runs_again_at_the_finer_step(monkeypatch, tmp_path):
    bodies = []

    def simulate(name, body, cells, folder, netlist=None):
        bodies.append(body)
        if len(bodies) == 1:
            raise preset.spice.SimulationError("relock_bias: ['Timestep too small; time = 2.2e-06']")
        return "bench finished"

    monkeypatch.setattr(preset, "simulate", simulate)
    monkeypatch.setattr(preset, "start_point", lambda *args: {"ib": 0.45})
    deck = preset.bias_deck(0.45, 20e-9)
    preset.held_run("relock_bias", deck, ["v(ib)"], 20e-9, tmp_path, None)
    assert "tran 20p 2.0000e-08 0 20p" in bodies[0] and "tran 10p 2.0000e-08 0 10p" in bodies[1]

    def broken(name, body, cells, folder, netlist=None):
        raise preset.spice.SimulationError("relock_bias: ['singular matrix']")

    monkeypatch.setattr(preset, "simulate", broken)
    with pytest.raises(preset.spice.SimulationError):
        preset.held_run("relock_bias", deck, ["v(ib)"], 20e-9, tmp_path, None)
