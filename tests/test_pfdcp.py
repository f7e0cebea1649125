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
