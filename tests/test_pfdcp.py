import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import pfdcp  # noqa: E402


def test_seed_lists():
    assert pfdcp.seeds("1,2") == [1, 2]
    assert pfdcp.seeds("1-10") == list(range(1, 11))
    assert pfdcp.seeds("3, 5-6") == [3, 5, 6]
    for bad in ("", "a", "1-b", "1,,2"):
        with pytest.raises(ValueError):
            pfdcp.seeds(bad)


def test_clock_edges_land_where_asked():
    text = pfdcp.clock([1e-9, 5e-9], 4e-9, 0.7)
    values = [float(word) for word in text[4:-1].split()]
    time, wave = np.array(values[0::2]), np.array(values[1::2])
    assert measure.crossings(time, wave, 0.35) == pytest.approx([1e-9, 5e-9], abs=1e-15)
    assert measure.crossings(time, wave, 0.35, rising=False) == pytest.approx([3e-9, 7e-9], abs=1e-15)
    with pytest.raises(ValueError):
        pfdcp.clock([1e-9, 1.01e-9], 4e-9, 0.7)


def test_cycle_charge_of_a_known_pulse():
    time = np.linspace(0, 4e-9, 4001)
    current = np.where((time >= 1e-9) & (time < 1.05e-9), 36e-6, 0.0) - 2e-9
    charge = pfdcp.cycle_charge(time, current, 0.0, 4e-9)
    assert charge == pytest.approx(36e-6 * 50e-12 - 2e-9 * 4e-9, rel=0.03)
    with pytest.raises(measure.MeasureError):
        pfdcp.cycle_charge(time, current, 1e-9, 5e-9)


def test_zero_offset_from_a_line_and_its_sign():
    current, error = 36e-6, 3e-12
    offsets = np.array([-10e-12, 10e-12])
    charges = current * (offsets + error)
    assert pfdcp.zero_offset(offsets, charges) == pytest.approx(-error)
    assert pfdcp.zero_offset(offsets[::-1], charges[::-1]) == pytest.approx(-error)
    assert pfdcp.zero_offset(offsets, current * (offsets - 2 * error)) == pytest.approx(2 * error)
    with pytest.raises(measure.MeasureError):
        pfdcp.zero_offset(offsets, -charges)
    with pytest.raises(measure.MeasureError):
        pfdcp.zero_offset([1e-12], [1e-16])


def test_threshold_brackets_the_step():
    offsets = np.arange(30, 91, 6) * 1e-12
    flags = offsets > 52e-12
    assert pfdcp.threshold(offsets, flags) == pytest.approx(51e-12)
    assert pfdcp.threshold(offsets[::-1], flags[::-1]) == pytest.approx(51e-12)
    assert pfdcp.threshold(offsets, offsets > 80e-12) == pytest.approx(81e-12)


@pytest.mark.parametrize("flags", [
    [False] * 11,
    [True] * 11,
    [False, False, True, False, True, True, True, True, True, True, True],
])
def test_threshold_refuses_a_bad_sweep(flags):
    with pytest.raises(measure.MeasureError):
        pfdcp.threshold(np.arange(30, 91, 6) * 1e-12, flags)


def test_level_reads_only_clean_logic():
    time = np.array([0.0, 1e-9, 2e-9])
    wave = np.array([0.0, 0.7, 0.35])
    assert pfdcp.level(time, wave, 0.0, 0.7) is False
    assert pfdcp.level(time, wave, 1e-9, 0.7) is True
    with pytest.raises(measure.MeasureError):
        pfdcp.level(time, wave, 2e-9, 0.7)


def test_mismatch_percent_sign_and_size():
    assert pfdcp.mismatch_pct([37e-6], [35e-6])[0] == pytest.approx(100 * 2 / 36)
    assert pfdcp.mismatch_pct([35e-6], [37e-6])[0] == pytest.approx(-100 * 2 / 36)
    with pytest.raises(measure.MeasureError):
        pfdcp.mismatch_pct([35e-6], [-35e-6])


def test_ports_of_a_subcircuit():
    text = "* x\n.subckt ring vctl en vdd vss\n.ends\n"
    assert pfdcp.ports(text, "ring") == ["vctl", "en", "vdd", "vss"]
    assert pfdcp.ports(text, "pre") is None


def test_bench_fails_when_a_cell_on_vctl_is_missing(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.sp"
    present = ["pfd", "cp", "cpbias", "lf", "ring", "vco_cell", "vco_bias", "ladder"]
    netlist.write_text("".join(f".subckt {name} a vdd vss\n.ends {name}\n" for name in present))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasureError, match="pre missing"):
        pfdcp.Bench()


def test_idle_offset_sign_and_window():
    time = np.linspace(0, 1e-9, 101)
    vctl = np.full_like(time, 0.35)
    vdm = np.where(time < 0.5e-9, 0.362, 0.30)
    assert pfdcp.idle_offset(time, vdm, vctl, 0.05e-9, 0.15e-9) == pytest.approx(0.012)
    assert pfdcp.idle_offset(time, vctl, vdm, 0.05e-9, 0.15e-9) == pytest.approx(-0.012)
    assert pfdcp.idle_offset(time, vdm, vctl, 0.6e-9, 0.9e-9) == pytest.approx(-0.05)
    with pytest.raises(measure.MeasureError):
        pfdcp.idle_offset(time, vdm, vctl, 2e-9, 3e-9)


def test_settle_time_of_an_exponential_step():
    time = np.linspace(0, 6e-9, 6001)
    tau = 0.2e-9
    rising = np.where(time < 1e-9, 0.0, 20e-6 * (1 - np.exp(-(time - 1e-9) / tau)))
    assert pfdcp.settle_time(time, rising, 1e-9, 6e-9, 20e-6) == pytest.approx(tau * np.log(100), abs=0.06e-9)
    falling = np.where(time < 1e-9, 80e-6, 20e-6 + 60e-6 * np.exp(-(time - 1e-9) / tau))
    assert pfdcp.settle_time(time, falling, 1e-9, 6e-9, 20e-6) == pytest.approx(tau * np.log(300), abs=0.06e-9)
    assert pfdcp.settle_time(time, -falling, 1e-9, 6e-9, -20e-6) == pytest.approx(tau * np.log(300), abs=0.06e-9)


def test_settle_time_refuses_a_current_that_never_settles():
    time = np.linspace(0, 6e-9, 6001)
    ramp = 20e-6 * time / 6e-9
    with pytest.raises(measure.MeasureError):
        pfdcp.settle_time(time, ramp, 1e-9, 6e-9, 10e-6)
    with pytest.raises(measure.MeasureError):
        pfdcp.settle_time(time, ramp, 1e-9, 6e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        pfdcp.settle_time(time, ramp, 1e-9, 7e-9, 20e-6)


def test_ratio_error_sign_and_size():
    normal = np.array([18e-6, 20e-6])
    assert pfdcp.ratio_error_pct(4.08 * normal, normal, 24, 6) == pytest.approx([2.0, 2.0])
    assert pfdcp.ratio_error_pct(normal, 4.08 * normal, 24, 6)[0] == pytest.approx(100 * (1 / 16.32 - 1))
    assert pfdcp.ratio_error_pct(3.875 * normal, normal, 31, 8) == pytest.approx([0.0, 0.0])
    with pytest.raises(measure.MeasureError):
        pfdcp.ratio_error_pct(-normal, normal, 24, 6)


DRAW_CELLS = """* a detector and a pump stand-in
.subckt pfd a y vdd vss
Nia y a vdd vdd pmos_lvt l=21n nfin=2 $ input
Nfa y a vss vss nmos_lvt l=21n nfin=2
.ends
.subckt cp a y vdd vss
Nbias y a vss vss nmos_lvt l=84n nfin=4
.ends
"""


def drawn_devices(copies):
    found, cell = set(), None
    for line in copies.split("\n"):
        words = line.split()
        if words and words[0] == ".subckt":
            cell = words[1].split("__")[0]
        elif "delvtrand=" in line:
            found.add((cell, words[0]))
    return found


def test_keep_draws_by_cell_and_device():
    copies, _ = pfdcp.mismatch.apply(DRAW_CELLS, "Xpfd a b vdd 0 pfd\nXcp b c vdd 0 cp", 4)
    assert drawn_devices(copies) == {("pfd", "Nia"), ("pfd", "Nfa"), ("cp", "Nbias")}
    only_pfd = pfdcp.keep_draws(copies, pfdcp.draw_list("pfd", DRAW_CELLS))
    assert drawn_devices(only_pfd) == {("pfd", "Nia"), ("pfd", "Nfa")}
    only_cp = pfdcp.keep_draws(copies, pfdcp.draw_list("cp", DRAW_CELLS))
    assert drawn_devices(only_cp) == {("cp", "Nbias")}
    inputs = pfdcp.keep_draws(copies, pfdcp.draw_list("pfd/ni*, cp", DRAW_CELLS))
    assert drawn_devices(inputs) == {("pfd", "Nia"), ("cp", "Nbias")}
    assert "$ input" in inputs
    assert drawn_devices(pfdcp.keep_draws(copies, pfdcp.draw_list("none", DRAW_CELLS))) == set()


def test_kept_draws_keep_their_values():
    copies, _ = pfdcp.mismatch.apply(DRAW_CELLS, "Xpfd a b vdd 0 pfd\nXcp b c vdd 0 cp", 4)
    kept = pfdcp.keep_draws(copies, pfdcp.draw_list("cp", DRAW_CELLS))
    line = next(line for line in copies.split("\n") if line.startswith("Nbias"))
    assert line in kept.split("\n")


@pytest.mark.parametrize("text", ["lf", "pfd/nq*", "pfd,,cp", ""])
def test_draw_list_refuses_what_the_netlist_lacks(text):
    with pytest.raises(ValueError):
        pfdcp.draw_list(text, DRAW_CELLS)


def test_window_thresholds_widen_on_each_side(monkeypatch):
    # W past the first sweep with fb lagging and inside it with fb leading, and 2W off the guess of
    # twice W on both sides
    edges = {"win": (97e-12, 41e-12), "win2": (230e-12, 50e-12)}
    runs = []

    def window_run(seed, offsets, tag):
        runs.append(tag)
        return {flag: [offset > late if offset > 0 else -offset > early for offset in offsets]
                for flag, (late, early) in edges.items()}

    bench = object.__new__(pfdcp.Bench)
    monkeypatch.setattr(bench, "window_run", window_run, raising=False)
    found, found2 = bench.windows(1)
    assert found == pytest.approx({"lag": 99e-12, "lead": 39e-12})
    assert found2 == pytest.approx({"lag": 228e-12, "lead": 48e-12})
    assert runs == ["w", "w_1", "w2", "w2_1"]
