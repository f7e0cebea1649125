import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402
import precharge  # noqa: E402


def step(time, at, high=0.7, low=0.0, ramp=20e-12):
    """A clean edge from low to high centred at `at`."""
    return low + (high - low) * np.clip((time - at) / ramp + 0.5, 0, 1)


def run_wave(go_at=2e-9, done_at=30e-9, stop=90e-9, vz_end=0.2475, vctl_end=0.2476):
    time = np.linspace(0, stop, 9001)
    done = np.zeros_like(time) if done_at is None else step(time, done_at)
    return {"time": time, "v(go)": step(time, go_at), "v(done)": done,
            "v(vz)": np.linspace(0.5, vz_end, time.size), "v(vctl)": np.linspace(0.5, vctl_end, time.size),
            "v(xpre.tap)": np.full(time.size, 0.25), "i(vlad)": np.full(time.size, -20e-6)}


# tap codes

def test_tap_levels_follow_the_code_table():
    assert precharge.tap_level(0, 0.70) == pytest.approx(0.2625)
    assert precharge.tap_level(3, 0.70) == pytest.approx(0.3375)
    assert precharge.tap_level(4, 0.70) == pytest.approx(0.3625)
    assert precharge.tap_level(7, 0.70) == pytest.approx(0.4375)
    assert precharge.tap_level(8, 0.70) == pytest.approx(0.25)
    assert precharge.tap_level(9, 0.70) == pytest.approx(0.45)
    for code in range(10, 16):
        assert precharge.tap_level(code, 0.70) == pytest.approx(0.35)


def test_quarter_taps_sit_between_a_level_and_its_midpoint():
    assert precharge.tap_level(0, 0.70) == pytest.approx((precharge.LADDER["v1"] + precharge.LADDER["m12"]) / 2)
    assert precharge.tap_level(1, 0.70) == pytest.approx((precharge.LADDER["m12"] + precharge.LADDER["v2"]) / 2)
    assert precharge.tap_level(6, 0.70) == pytest.approx((precharge.LADDER["v4"] + precharge.LADDER["m45"]) / 2)
    assert precharge.tap_level(7, 0.70) == pytest.approx((precharge.LADDER["m45"] + precharge.LADDER["v5"]) / 2)


def test_bench_codes_cover_each_tap_once():
    nodes = [precharge.tap_node(code) for code in precharge.CODES]
    assert sorted(nodes) == sorted(precharge.PRE_TAPS.split())


def test_tap_levels_scale_with_supply():
    assert precharge.tap_level(8, 0.665) == pytest.approx(0.2375)
    assert precharge.tap_level(9, 0.735) == pytest.approx(0.4725)
    assert precharge.tap_level(0, 0.665) == pytest.approx(0.249375)


def test_unknown_tap_code_fails():
    with pytest.raises(ValueError):
        precharge.tap_level(16, 0.70)
    with pytest.raises(ValueError):
        precharge.tap_level(-1, 0.70)


def test_deck_ports_follow_the_cells():
    root = Path(__file__).resolve().parent.parent / "spice"
    for cell, ports in (("ladder", precharge.LADDER_PORTS), ("pre", precharge.PRE_TAPS)):
        header = next(line for line in (root / f"{cell}.sp").read_text().splitlines() if line.startswith(".subckt"))
        assert header.split()[2:2 + len(ports.split())] == ports.split()


def test_deck_starts_every_ladder_node_at_its_level():
    body = precharge.deck(0, 0.5, 0.5, 0.665, 5, 65)
    assert "v(t0)=0.249375" in body
    assert "v(v5)=0.427500" in body
    assert "v(m12)=0.261250" in body


def test_select_lines_tie_each_bit_to_its_rail():
    lines = precharge.select_lines(9).splitlines()
    assert lines == ["rsel0 sel0 vdd 1k", "rsel1 sel1 0 1k", "rsel2 sel2 0 1k", "rsel3 sel3 vdd 1k"]


# one precharge run

def test_time_runs_from_go_to_done():
    result = precharge.summary(run_wave(go_at=2e-9, done_at=30e-9), 0.70)
    assert result["done"] is True
    assert result["time_ns"] == pytest.approx(28.0, abs=0.01)
    assert result["vz"] == pytest.approx(0.2475)
    assert result["vctl"] == pytest.approx(0.2476)
    assert result["ladder_ua"] == pytest.approx(20.0)


def test_time_is_not_swapped_with_a_later_go():
    early = precharge.summary(run_wave(go_at=2e-9, done_at=30e-9), 0.70)["time_ns"]
    late = precharge.summary(run_wave(go_at=10e-9, done_at=30e-9), 0.70)["time_ns"]
    assert early == pytest.approx(28.0, abs=0.01)
    assert late == pytest.approx(20.0, abs=0.01)


def test_level_weights_vz_by_the_capacitor_ratio():
    result = precharge.summary(run_wave(vz_end=0.25, vctl_end=0.267), 0.70)
    assert result["level"] == pytest.approx(0.251)
    swapped = precharge.summary(run_wave(vz_end=0.267, vctl_end=0.25), 0.70)
    assert swapped["level"] == pytest.approx(0.266)


def test_done_too_near_the_end_fails():
    with pytest.raises(measure.MeasureError):
        precharge.summary(run_wave(done_at=89.5e-9, stop=90e-9), 0.70)


def test_missing_done_is_reported_not_timed():
    result = precharge.summary(run_wave(done_at=None), 0.70)
    assert result["done"] is False
    assert result["time_ns"] is None


def test_done_that_toggles_fails():
    wave = run_wave()
    wave["v(done)"] = step(wave["time"], 30e-9) - step(wave["time"], 40e-9) + step(wave["time"], 50e-9)
    with pytest.raises(measure.MeasureError):
        precharge.summary(wave, 0.70)


def test_edges_while_the_supply_ramps_are_ignored():
    wave = run_wave(go_at=2e-9, done_at=30e-9)
    blip = np.exp(-((wave["time"] - 0.2e-9) / 0.05e-9) ** 2)
    wave["v(done)"] = wave["v(done)"] + 0.6 * blip
    wave["v(go)"] = wave["v(go)"] + 0.6 * blip
    assert precharge.summary(wave, 0.70)["time_ns"] == pytest.approx(28.0, abs=0.01)


def test_done_before_go_fails():
    with pytest.raises(measure.MeasureError):
        precharge.summary(run_wave(go_at=20e-9, done_at=10e-9), 0.70)


def test_run_without_a_vector_fails():
    wave = run_wave()
    del wave["v(vctl)"]
    with pytest.raises(measure.MeasureError):
        precharge.summary(wave, 0.70)


# off-state leakage

def leak_wave(points, into_vz, into_vctl):
    grid = np.linspace(0.2, 0.5, points)
    vz, vctl = np.meshgrid(grid, grid)
    return {"v-sweep": vz.ravel(), "v(vctl)": vctl.ravel(),
            "i(vz)": -np.asarray(into_vz, float).ravel(), "i(vctl)": -np.asarray(into_vctl, float).ravel()}


def test_leakage_adds_both_pins_by_magnitude():
    into_vz = np.full((3, 3), 2e-9)
    into_vctl = np.full((3, 3), -1e-9)
    worst, rows = precharge.leakage_summary(leak_wave(3, into_vz, into_vctl), 3)
    assert worst == pytest.approx(3e-9)
    assert rows[0, 2] == pytest.approx(2e-9)
    assert rows[0, 3] == pytest.approx(-1e-9)


def test_leakage_takes_the_worst_point_in_either_order():
    small, large = np.full((2, 2), 1e-9), np.full((2, 2), 1e-9)
    large[1, 0] = 7e-9
    assert precharge.leakage_summary(leak_wave(2, large, small), 2)[0] == pytest.approx(8e-9)
    assert precharge.leakage_summary(leak_wave(2, small, large), 2)[0] == pytest.approx(8e-9)


def test_leakage_with_a_short_sweep_fails():
    wave = leak_wave(3, np.zeros((3, 3)), np.zeros((3, 3)))
    with pytest.raises(measure.MeasureError):
        precharge.leakage_summary(wave, 4)


def test_leakage_without_a_current_fails():
    wave = leak_wave(2, np.zeros((2, 2)), np.zeros((2, 2)))
    del wave["i(vctl)"]
    with pytest.raises(measure.MeasureError):
        precharge.leakage_summary(wave, 2)


# stalled runs

class Calls(list):
    """Maximum step of each run, with the netlists the runs were given in .netlists."""


def fake_runs(monkeypatch, outcomes):
    """Replace ngspice: each call takes the next outcome, an error text or None for a clean run."""
    steps, netlists = Calls(), []

    def run(name, body, cells, folder, netlist=None):
        steps.append(int(body.split("\ntran ")[1].split("p")[0]))
        netlists.append(netlist)
        outcome = outcomes[len(steps) - 1]
        if outcome:
            raise precharge.spice.SimulationError(outcome)
        wave = run_wave(stop=60e-9)
        names = list(wave)
        rows = np.column_stack([wave[key] for key in names])
        np.savetxt(Path(folder) / "wave.txt", rows, header=" ".join(names), comments="")
        return "bench finished"

    monkeypatch.setattr(precharge.spice, "run", run)
    monkeypatch.setattr(precharge.spice, "corner", lambda: {"vdd": 0.70})
    steps.netlists = netlists
    return steps


def test_stalled_run_is_repeated_with_a_smaller_step(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, ["precharge: ['Timestep too small; time = 3e-08']", None])
    result = precharge.precharge(0, 0.5, 0.5, folder=tmp_path)
    assert steps == [5, 2]
    assert result["step_ps"] == 2
    assert result["time_ns"] == pytest.approx(28.0, abs=0.01)


def test_run_that_stalls_at_every_step_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(precharge.spice.SimulationError):
        precharge.precharge(0, 0.5, 0.5, folder=tmp_path)


def test_other_errors_are_not_repeated(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, ["unable to open pre.sp", None])
    with pytest.raises(precharge.spice.SimulationError):
        precharge.precharge(0, 0.5, 0.5, folder=tmp_path)
    assert steps == [5]


def test_netlist_reaches_every_attempt(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, ["Timestep too small", None])
    precharge.precharge(0, 0.5, 0.5, folder=tmp_path, netlist="* seeded cells")
    assert steps.netlists == ["* seeded cells", "* seeded cells"]


def test_cells_from_spice_without_a_netlist(monkeypatch, tmp_path):
    steps = fake_runs(monkeypatch, [None])
    precharge.precharge(0, 0.5, 0.5, folder=tmp_path)
    assert steps.netlists == [None]


def test_deck_saves_the_written_vectors_and_the_stop_node():
    body = precharge.deck(0, 0.5, 0.5, 0.70, 5, 65)
    saved = [line for line in body.split("\n") if line.startswith(".save ")]
    assert len(saved) == 1
    assert set(saved[0].split()[1:]) == {*precharge.WRITTEN, "v(late)"}
    written = next(line for line in body.split("\n") if line.startswith("wrdata "))
    assert written.split()[2:] == list(precharge.WRITTEN)
    assert "stop when v(late) > 0.3500" in body
