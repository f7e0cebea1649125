import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import loop, noise  # noqa: E402

PERIOD = 1 / 3.75e9


def kicked_edges(shifts, every=6, start=0.3):
    """Edges of a clean clock that jumps by each shift at a kick placed start of a period after an edge."""
    count = every * (len(shifts) + 1)
    edges = np.arange(count) * PERIOD
    kicks = []
    for index, shift in enumerate(shifts):
        edge = (index + 1) * every
        kicks.append(edges[edge - 1] + start * PERIOD + index * 0.01 * PERIOD)
        edges[edge:] += shift
    return edges, np.array(kicks)


@pytest.mark.parametrize("shifts", [(0.5e-12, -0.3e-12, 0.1e-12), (-0.3e-12, 0.5e-12, 0.0)])
def test_kick_steps_recover_each_shift_with_its_sign(shifts):
    edges, kicks = kicked_edges(shifts)
    assert noise.kick_steps(edges, kicks) == pytest.approx(shifts, abs=1e-16)


def test_kick_phases_and_sensitivity_sign():
    edges, kicks = kicked_edges((0.5e-12, 0.5e-12))
    assert noise.kick_phases(edges, kicks) == pytest.approx(2 * math.pi * np.array([0.3, 0.31]), rel=5e-3)
    # a kick that delays the edges retards the phase
    assert noise.sensitivity([0.5e-12], 1e-16, 3.75e9)[0] == pytest.approx(-2 * math.pi * 3.75e9 * 0.5e-12 / 1e-16)


def test_kick_steps_need_settled_edges():
    edges, kicks = kicked_edges((0.5e-12, 0.2e-12), every=4)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(edges, kicks)


def test_ring_phase_noise_of_a_flat_sensitivity():
    frequencies = np.array([1e5, 1e6, 1e7])
    sensitivity = np.full(8, 2e14)
    currents = np.full((8, 3), 1e-23)
    expected = (2e14) ** 2 * 1e-23 / (2 * math.pi * frequencies) ** 2
    assert noise.ring_phase_noise(frequencies, sensitivity, currents) == pytest.approx(expected)
    # noise that flows only where the ring is deaf adds nothing
    half = np.array([2e14] * 4 + [0.0] * 4)
    gated = np.vstack([np.zeros((4, 3)), np.full((4, 3), 1e-23)])
    assert np.all(noise.ring_phase_noise(frequencies, half, gated) == 0)


def test_free_ring_jitter_integrates_in_closed_form():
    frequencies = np.logspace(4, 9, 501)
    level = 1e-2
    weak = loop.Loop(icp=1e-12, kvco=3.75e9, ratio=15)
    total, parts = noise.output_jitter(weak, frequencies, ring=level / frequencies ** 2, resistor=False)
    expected = math.sqrt(level * (1 / noise.F_LOW - 1 / noise.F_HIGH)) / (2 * math.pi * 3.75e9)
    assert total == pytest.approx(expected, rel=0.01)
    assert parts["ring"] == pytest.approx(total)


def test_loop_removes_ring_noise_inside_its_bandwidth():
    frequencies = np.logspace(4, 9, 501)
    ring = 1e-2 / frequencies ** 2
    weak = loop.Loop(icp=1e-12, kvco=3.75e9, ratio=15)
    locked = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    free, _ = noise.output_jitter(weak, frequencies, ring=ring, resistor=False)
    tracked, _ = noise.output_jitter(locked, frequencies, ring=ring, resistor=False)
    assert tracked < free / 3


def test_reference_noise_passes_only_the_loop_bandwidth():
    frequencies = np.logspace(4, 9, 501)
    locked = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    white = np.full(frequencies.size, 1e-30)
    total, _ = noise.output_jitter(locked, frequencies, reference=white, resistor=False)
    bandwidth = loop.bandwidth(locked)
    assert math.sqrt(1e-30 * bandwidth) < total < math.sqrt(1e-30 * 3 * bandwidth)


def test_resistor_noise_grows_with_r():
    frequencies = np.logspace(4, 9, 501)
    base = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    larger = loop.at_spread(base, 1.2, 1.0)
    _, small = noise.output_jitter(base, frequencies)
    _, large = noise.output_jitter(larger, frequencies)
    assert 0 < small["resistor"] < large["resistor"]


def test_pump_and_edge_reference_levels():
    # 1e-22 A^2/Hz for 100 ps of 4 ns against 36 uA
    assert noise.pump_reference(1e-22, 36e-6, 100e-12) == pytest.approx(1e-22 * 0.025 / (36e-6 * 250e6) ** 2)
    assert noise.edge_reference(0.1e-12) == pytest.approx(1e-26 / 125e6)
    with pytest.raises(noise.NoiseError):
        noise.pump_reference(1e-22, 36e-6, 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.edge_reference(math.nan)


@pytest.mark.parametrize("case", ["short band", "negative", "shape", "nan", "none"])
def test_garbled_spectra_fail(case):
    frequencies = np.logspace(4, 9, 101)
    base = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    ring = 1e-2 / frequencies ** 2
    arguments = {"short band": dict(frequencies=np.logspace(6, 9, 101), ring=ring),
                 "negative": dict(frequencies=frequencies, ring=-ring),
                 "shape": dict(frequencies=frequencies, ring=ring[:-1]),
                 "nan": dict(frequencies=frequencies, ring=np.where(frequencies > 1e7, math.nan, ring)),
                 "none": dict(frequencies=frequencies, resistor=False)}[case]
    with pytest.raises(noise.NoiseError):
        noise.output_jitter(base, **arguments)


# ---- bench helpers ----

def bench_noise():
    import importlib.util
    path = Path(__file__).resolve().parent.parent / "bench" / "noise.py"
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location("bench_noise", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


NETLIST = (Path(__file__).resolve().parent / "cases" / "noise_stage.sp").read_text()


def test_stage_devices_follow_p0_through_the_hierarchy():
    bench = bench_noise()
    chosen = {name: terminals for name, terminals, _ in bench.stage_devices(NETLIST)}
    assert sorted(chosen) == ["ndown", "nup"]
    assert chosen["nup"] == {"d": "r0", "g": "r5", "s": "xring.xsecond.rail", "b": "vdd"}
    assert chosen["ndown"]["s"] == "0"
    assert [device[0] for device in bench.header_devices(NETLIST)] == ["nhead"]


def test_stage_devices_refuse_a_ring_without_the_node():
    bench = bench_noise()
    with pytest.raises(bench.measure.MeasureError):
        bench.stage_devices(NETLIST.replace("p0 p4 band0", "p6 p4 band0"))
    with pytest.raises(bench.measure.MeasureError):
        bench.stage_devices(NETLIST.replace(".subckt ring", ".subckt rung"))


def test_kicks_walk_once_through_the_cycle():
    bench = bench_noise()
    kicks = bench.kick_times(PERIOD)
    offsets = np.mod(kicks - kicks[0], PERIOD) / PERIOD
    assert offsets == pytest.approx(np.arange(bench.KICKS) / bench.KICKS, abs=1e-9)
    assert np.all(np.diff(kicks) > bench.KICK_EVERY * PERIOD)


def test_each_kick_carries_its_charge():
    bench = bench_noise()
    kicks = bench.kick_times(PERIOD)
    values = np.array(" ".join(bench.kick_pwl(kicks)).split(), float).reshape(-1, 2)
    time, current = values[:, 0], values[:, 1]
    assert np.all(np.diff(time) > 0)
    charge = np.trapezoid(current, time)
    assert charge == pytest.approx(bench.KICKS * bench.KICK_CHARGE, rel=1e-4)
    assert np.max(current) * bench.KICK_WIDTH == pytest.approx(bench.KICK_CHARGE)
