import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402


def clock(period, high_time, stop, step=0.5e-12, vdd=0.7):
    """Synthetic clock with 10 ps linear edges, rising through vdd/2 at 5 ps past each multiple of the period."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time, period)
    ramp = 10e-12
    wave = np.clip(phase / ramp, 0, 1) - np.clip((phase - high_time) / ramp, 0, 1)
    return time, vdd * wave


def geometric_table(bottom=1.45e9, step=1.16, width=1.4):
    """Bands whose f(0.20), f(V1), f(V5), f(0.50) rise geometrically."""
    table = {}
    for band in ring.BANDS:
        low = bottom * step ** band
        table[band] = [low, low * width ** (1 / 6), low * width ** (5 / 6), low * width]
    return table


def test_levels_scale_with_supply():
    assert ring.levels(0.7) == pytest.approx([0.20, 0.25, 0.45, 0.50])
    assert ring.levels(0.665) == pytest.approx([0.20, 0.2375, 0.4275, 0.50])


def test_band_pins_follow_code():
    assert ring.band_pins(0) == "vss vss vss"
    assert ring.band_pins(1) == "vdd vss vss"
    assert ring.band_pins(6) == "vss vdd vdd"


def test_staircase_holds_each_level():
    points = np.array(ring.staircase([0.2, 0.5], [1e-9, 3e-9, 4e-9]).split(), float).reshape(-1, 2)
    assert points[:, 0] == pytest.approx([0, 3e-9, 3e-9 + ring.EDGE, 4e-9])
    assert points[:, 1] == pytest.approx([0.2, 0.2, 0.5, 0.5])
    assert np.all(np.diff(points[:, 0]) > 0)


def test_staircase_rejects_bad_boundaries():
    with pytest.raises(measure.MeasureError):
        ring.staircase([0.2, 0.5], [1e-9, 3e-9])
    with pytest.raises(measure.MeasureError):
        ring.staircase([0.2, 0.5], [1e-9, 3e-9, 2e-9])


def test_duty_cycle_of_known_clock():
    period = 1 / 3.75e9
    for share in (0.4, 0.6):
        time, wave = clock(period, share * period, 4e-9)
        rising = measure.crossings(time, wave, 0.35)
        falling = measure.crossings(time, wave, 0.35, rising=False)
        assert ring.duty_cycle(rising, falling, 0.5e-9, 4e-9) == pytest.approx(share, abs=2e-3)


def test_duty_cycle_needs_edges():
    with pytest.raises(measure.MeasureError):
        ring.duty_cycle([1e-9, 2e-9], [1.5e-9], 0, 3e-9)
    with pytest.raises(measure.MeasureError):
        ring.duty_cycle([1e-9, 2e-9, 3e-9], [1.5e-9], 0, 4e-9)


def test_window_figures_of_known_clock():
    period = 1 / 2.5e9
    time, wave = clock(period, period / 2, 6e-9)
    current = np.full(time.size, -2e-3)
    figures = ring.window_figures(time, wave, current, 0.7, 1e-9, 5.9e-9)
    assert figures["freq"] == pytest.approx(2.5e9, rel=1e-3)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-6)
    assert figures["high"] == pytest.approx(0.7)
    assert figures["low"] == pytest.approx(0.0)


def test_window_power_over_whole_cycles():
    period = 1 / 2.5e9
    time, wave = clock(period, period / 2, 6e-9)
    current = -1e-3 * (1 + (wave > 0.35))
    window = (1.0e-9, 1.0e-9 + 2.6 * period)
    figures = ring.window_figures(time, wave, current, 0.7, *window)
    assert figures["power"] == pytest.approx(0.7 * 1.5e-3, rel=0.01)


def test_cycle_frequency_from_either_edge():
    period = 1 / 1.5e9
    for share in (0.3, 0.7):
        time, wave = clock(period, share * period, 8e-9)
        rising = measure.crossings(time, wave, 0.35)
        falling = measure.crossings(time, wave, 0.35, rising=False)
        for start in np.linspace(1e-9, 1e-9 + period, 7):
            stop = start + (1.05 + max(share, 1 - share)) * period
            assert ring.cycle_frequency(rising, falling, start, stop) == pytest.approx(1.5e9, rel=1e-3)
        assert ring.cycle_frequency(falling, rising, 1e-9, 7e-9) == pytest.approx(1.5e9, rel=1e-3)


def test_cycle_frequency_needs_a_whole_cycle():
    with pytest.raises(measure.MeasureError):
        ring.cycle_frequency([1.0e-9], [1.3e-9], 0.5e-9, 1.6e-9)
    with pytest.raises(measure.MeasureError):
        ring.cycle_frequency([], [], 0.0, 1e-9)


def test_guesses_from_the_band_below():
    below = [1.0e9, 1.1e9, 1.5e9, 1.6e9]
    assert ring.guesses(below, "tt") == below
    bottom = ring.SLOWEST["ss"]
    assert ring.guesses(None, "ss") == pytest.approx([bottom, bottom, 1.3 * bottom, 1.3 * bottom])
    assert ring.holds([1e9, 2e9]) == pytest.approx([ring.SETTLE + ring.CYCLES * 1e-9,
                                                    ring.SETTLE + ring.CYCLES * 0.5e-9])


def test_time_step_follows_the_top_of_the_band_below():
    slow = ring.time_step([2e9, 2.1e9, 3e9, 3.2e9], "tt")
    fast = ring.time_step([2e9, 2.1e9, 3e9, 6.4e9], "tt")
    assert slow == pytest.approx(min(ring.LONGEST_OTHER, 1 / (ring.STEPS * ring.TOP_STEP * 3.2e9)))
    assert fast == pytest.approx(1 / (ring.STEPS * ring.TOP_STEP * 6.4e9))
    assert fast < slow
    assert ring.time_step(None, "ss") == pytest.approx(min(ring.LONGEST_OTHER,
                                                           1 / (ring.STEPS * ring.TOP_FIRST * ring.SLOWEST["ss"])))
    assert ring.time_step(None, "ff") == pytest.approx(ring.LONGEST_STEP["ff"])


def test_band_figures_of_geometric_bands():
    table = geometric_table()
    fmin, fmax, overlap = ring.band_figures(table)
    assert fmin == pytest.approx(1.45e9)
    assert fmax == pytest.approx(1.45e9 * 1.16 ** 7 * 1.4)
    assert overlap == pytest.approx(100 * (1.4 / 1.16 - 1))


def test_band_figures_pick_smallest_overlap_anywhere():
    for narrow in (1, 5):
        table = geometric_table()
        table[narrow + 1] = [value * 1.1 for value in table[narrow + 1]]
        _, _, overlap = ring.band_figures(table)
        assert overlap == pytest.approx(100 * (1.4 / (1.16 * 1.1) - 1))


def test_band_figures_sign_of_a_gap():
    table = geometric_table(step=1.5)
    _, _, overlap = ring.band_figures(table)
    assert overlap == pytest.approx(100 * (1.4 / 1.5 - 1))
    assert overlap < 0


def test_band_figures_refuse_bands_out_of_order():
    for band in (0, 5):
        table = geometric_table()
        table[band], table[band + 1] = table[band + 1], table[band]
        with pytest.raises(measure.MeasureError, match=f"band {band + 1} runs no faster"):
            ring.band_figures(table)
    table = geometric_table()
    table[6][2] = table[7][2]
    with pytest.raises(measure.MeasureError, match="at level 2"):
        ring.band_figures(table)


def test_band_figures_need_every_band():
    table = geometric_table()
    del table[3]
    with pytest.raises(measure.MeasureError):
        ring.band_figures(table)


def test_window_margin_of_one_band():
    table = {0: [1.0e9, 1.9e9, 2.2e9, 2.4e9]}
    label, margin = ring.window_margin(table, ratios=[8])
    assert label == "N8"
    assert margin == pytest.approx(100 * (1 - 1.9 / 2.0))
    label, margin = ring.window_margin(table, ratios=[8, 9])
    assert label == "N9"
    assert margin == pytest.approx(100 * (2.2 / 2.25 - 1))


def test_window_margin_takes_best_band_in_either_order():
    narrow = [1.0e9, 1.98e9, 2.02e9, 2.5e9]
    wide = [1.0e9, 1.8e9, 2.4e9, 2.5e9]
    for table in ({0: narrow, 1: wide}, {0: wide, 1: narrow}):
        _, margin = ring.window_margin(table, ratios=[8])
        assert margin == pytest.approx(10.0)
        assert table[ring.best_band(table, 2.0e9)] is wide


def test_vctl_for_interpolates():
    vctls = [0.20, 0.25, 0.45, 0.50]
    freqs = [3.0e9, 3.2e9, 4.0e9, 4.2e9]
    assert ring.vctl_for(vctls, freqs, 3.6e9) == pytest.approx(0.35)
    assert ring.vctl_for(vctls, freqs, 3.1e9) == pytest.approx(0.225)


def test_vctl_for_rejects_falling_or_outside():
    with pytest.raises(measure.MeasureError):
        ring.vctl_for([0.2, 0.5], [4e9, 3e9], 3.5e9)
    with pytest.raises(measure.MeasureError):
        ring.vctl_for([0.2, 0.5], [3e9, 4e9], 4.5e9)


def test_has_cell_reads_the_netlist(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n.subckt div ck p0 p1 p2 rst fb vdd vss\n.ends div\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert spice.has_cell("div")
    assert not spice.has_cell("div23")
    assert not spice.has_cell("obuf")


def test_ring_loads_fail_when_a_cell_is_missing(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n.subckt div ck p0 p1 p2 rst fb vdd vss\n.ends div\n"
                       ".subckt div23 a b c d e vdd vss\n.ends div23\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(measure.MeasureError, match="obuf"):
        ring.load_lines()


def test_ring_loads_with_every_cell(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("".join(f".subckt {name} a vdd vss\n.ends {name}\n" for name in ("div", "div23", "obuf")))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    lines, cells = ring.load_lines()
    assert cells == ["div23", "div", "obuf"]
    assert any(line.startswith("Xobuf ") for line in lines) and any(line.startswith("Xdiv ") for line in lines)
    assert not any(line.startswith(("Cdiv", "Cobuf")) for line in lines)


def fake_band(monkeypatch, frequency_at):
    """sweep_band with no ngspice: every level reads frequency_at(step); returns the steps run."""
    steps = []

    def deck(band, levels, stop, step, loads, data):
        steps.append(step)
        return ""

    monkeypatch.setattr(ring, "deck", deck)
    monkeypatch.setattr(ring.spice, "run", lambda *args, **options: "")
    monkeypatch.setattr(ring.measure, "load", lambda path: {"time": None, "v(p0)": None, "i(vring)": None})
    monkeypatch.setattr(ring, "window_figures", lambda *args: {"freq": frequency_at(steps[-1])})
    return steps


def test_a_band_faster_than_its_guess_runs_again_at_a_finer_step(monkeypatch, tmp_path):
    vctls = ring.levels(0.665)
    first = ring.time_step(None, "ss")
    steps = fake_band(monkeypatch, lambda step: 2.67e9)
    figures, step = ring.sweep_band(0, vctls, 0.665, [], [], tmp_path, None, "ss")
    assert 1 / (first * 2.67e9) < ring.MIN_STEPS
    assert steps == [first, pytest.approx(1 / (ring.STEPS * 2.67e9))] and step == steps[-1]
    assert step < first and figures[0]["freq"] == 2.67e9


def test_a_band_within_its_guess_runs_once(monkeypatch, tmp_path):
    steps = fake_band(monkeypatch, lambda step: 2.3e9)
    ring.sweep_band(0, ring.levels(0.665), 0.665, [], [], tmp_path, None, "ss")
    assert steps == [ring.time_step(None, "ss")]


def test_a_band_that_outruns_every_step_fails(monkeypatch, tmp_path):
    steps = fake_band(monkeypatch, lambda step: 1 / (60 * step))
    with pytest.raises(measure.MeasureError, match="60 time steps a period"):
        ring.sweep_band(0, ring.levels(0.665), 0.665, [], [], tmp_path, None, "ss")
    assert len(steps) == ring.RETRIES + 1
