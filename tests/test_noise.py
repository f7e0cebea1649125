import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import loop, noise  # noqa: E402

PERIOD = 1 / 3.75e9


def kicked_edges(shifts, every=6, start=0.3, drift=0.0):
    """Edges of a clock that jumps by each shift at a kick placed start of a period after an edge.

    drift adds that much to each period in turn, a steadily slowing clock."""
    count = every * (len(shifts) + 1)
    steps = PERIOD + drift * np.arange(count)
    edges = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    kicks = []
    for index, shift in enumerate(shifts):
        edge = (index + 1) * every
        kicks.append(edges[edge - 1] + start * PERIOD + index * 0.01 * PERIOD)
        edges[edge:] += shift
    return edges, np.array(kicks)


# ---- kicks ----

@pytest.mark.parametrize("shifts", [(0.5e-12, -0.3e-12, 0.1e-12), (-0.3e-12, 0.5e-12, 0.0)])
def test_kick_steps_recover_each_shift_with_its_sign(shifts):
    edges, kicks = kicked_edges(shifts)
    assert noise.kick_steps(edges, kicks) == pytest.approx(shifts, abs=1e-16)


def test_kick_steps_cancel_a_steady_drift_of_the_period():
    shifts = (0.2e-12, -0.1e-12, 0.3e-12)
    # 20 fs longer every period, far more than the ring drifts after its lead-in
    edges, kicks = kicked_edges(shifts, every=5, drift=20e-15)
    assert noise.kick_steps(edges, kicks, settle=1) == pytest.approx(shifts, abs=1e-17)


def test_kick_steps_leave_each_kick_its_own_settling():
    shifts = (0.2e-12, -0.4e-12)
    edges, kicks = kicked_edges(shifts, every=5)
    # a charge that lands over two edges: half of the shift on the first edge after the kick
    for kick, shift in zip(kicks, shifts):
        first = np.searchsorted(edges, kick)
        edges[first] -= shift / 2
    assert noise.kick_steps(edges, kicks, settle=np.array([2, 2])) == pytest.approx(shifts, abs=1e-17)
    assert noise.kick_steps(edges, kicks, settle=0) != pytest.approx(shifts, abs=1e-14)


def test_kick_steps_need_settled_edges():
    edges, kicks = kicked_edges((0.5e-12, 0.2e-12), every=3)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(edges, kicks, settle=2)
    with pytest.raises(noise.NoiseError):
        noise.kick_steps(edges, kicks, settle=0.5)


def test_kick_phases_and_sensitivity_sign():
    edges, kicks = kicked_edges((0.5e-12, 0.5e-12))
    assert noise.kick_phases(edges, kicks) == pytest.approx(2 * math.pi * np.array([0.3, 0.31]), rel=5e-3)
    # a kick that delays the edges retards the phase
    assert noise.sensitivity([0.5e-12], 1e-16, 3.75e9)[0] == pytest.approx(-2 * math.pi * 3.75e9 * 0.5e-12 / 1e-16)


def test_kicks_spaced_from_the_measured_period_walk_once_through_the_cycle():
    # a ring 0.9 % off the nominal period: kicks spaced from the nominal one bunch up
    measured = PERIOD * 1.009
    kicks = noise.kick_times(4e-9, measured, 20, 3)
    phases = 2 * math.pi * np.mod((kicks - 4e-9) / measured, 1)
    assert np.sort(phases) == pytest.approx(2 * math.pi * np.arange(20) / 20, abs=1e-9)
    assert noise.check_spread(phases) == pytest.approx(1.0)
    nominal = noise.kick_times(4e-9, PERIOD, 20, 5)
    bunched = 2 * math.pi * np.mod((nominal - 4e-9) / measured, 1)
    assert np.ptp(bunched) < 2 * math.pi / 10
    with pytest.raises(noise.NoiseError):
        noise.check_spread(bunched)


def test_half_cycle_kicks_and_gap_limit():
    kicks = noise.kick_times(0.0, PERIOD, 10, 4, span=0.5)
    phases = 2 * math.pi * np.mod(kicks / PERIOD, 1)
    assert noise.largest_gap(phases, math.pi) == pytest.approx(1.0)
    # one kick missing from twelve leaves a gap of two: over 1.5 times the mean of 12 / 11
    even = 2 * math.pi * np.arange(12) / 12
    assert noise.largest_gap(np.delete(even, 5)) == pytest.approx(2 * 11 / 12)
    with pytest.raises(noise.NoiseError):
        noise.check_spread(np.delete(even, 5))
    # a gap of 1.4 means passes, in either order of the phases
    spread = np.array([0.0, 1.4, 2.4, 3.4, 4.4, 5.4]) * 2 * math.pi / 6
    assert noise.check_spread(spread) == pytest.approx(1.4)
    assert noise.check_spread(spread[::-1]) == pytest.approx(1.4)


def test_linearity_finds_the_ratio_between_phases():
    phases = 2 * math.pi * np.arange(20) / 20
    shape = lambda phase: np.sin(phase) + 0.3 * np.cos(2 * phase)  # noqa: E731
    check = 2 * math.pi * (np.arange(6) / 6 + 0.013)
    ratio, misfit = noise.linearity(phases, 1e-13 * shape(phases), check, 4e-13 * shape(check))
    assert ratio == pytest.approx(4.0, rel=0.02)
    assert misfit < 0.03
    assert noise.check_linear(ratio, misfit) == ratio
    # a response that grows half as fast as the charge fails
    ratio, misfit = noise.linearity(phases, 1e-13 * shape(phases), check, 2e-13 * shape(check))
    assert ratio == pytest.approx(2.0, rel=0.02)
    with pytest.raises(noise.NoiseError):
        noise.check_linear(ratio, misfit)
    # the right ratio with a scattered shape fails on its misfit
    with pytest.raises(noise.NoiseError):
        noise.check_linear(4.0, 0.3)
    with pytest.raises(noise.NoiseError):
        noise.check_linear(math.nan, 0.0)


def test_linearity_refuses_garbled_kicks():
    phases = 2 * math.pi * np.arange(4) / 4
    with pytest.raises(noise.NoiseError):
        noise.linearity(phases, np.zeros(4), phases, np.ones(4))
    with pytest.raises(noise.NoiseError):
        noise.linearity(phases, np.ones(3), phases, np.ones(4))
    with pytest.raises(noise.NoiseError):
        noise.linearity(phases, np.ones(4), phases, [1.0, math.nan, 1.0, 1.0])


def test_periodic_interpolation_wraps():
    phases = np.array([0.5, 2.0, 4.0, 6.0])
    values = np.array([1.0, 2.0, 3.0, 5.0])
    # halfway between 6.0 and 0.5 + 2 pi
    assert noise.periodic_interp(phases, values, [(6.0 + 0.5 + 2 * math.pi) / 2])[0] == pytest.approx(3.0)
    assert noise.periodic_interp(phases[::-1], values[::-1], [3.0])[0] == pytest.approx(2.5)


# ---- device noise ----

def test_split_flicker_recovers_white_and_flicker():
    frequencies = np.logspace(4, 9, 51)
    white, flicker = noise.split_flicker(frequencies, 2e-23 + 3e-18 / frequencies)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)
    assert noise.split_flicker(frequencies, np.zeros(51)) == (0.0, 0.0)


def test_split_flicker_reads_below_a_limit():
    frequencies = np.logspace(4, 9, 51)
    # a spectrum that rises above 100 MHz, as the pump's does
    spectrum = 2e-23 + 3e-18 / frequencies + 1e-40 * frequencies ** 2
    with pytest.raises(noise.NoiseError):
        noise.split_flicker(frequencies, spectrum)
    white, flicker = noise.split_flicker(frequencies, spectrum, f_max=30e6)
    assert (white, flicker) == pytest.approx((2e-23, 3e-18), rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.split_flicker(frequencies, spectrum, f_max=1.5e4)


@pytest.mark.parametrize("case", ["slope", "negative", "nan", "length"])
def test_split_flicker_refuses_a_garbled_spectrum(case):
    frequencies = np.logspace(4, 9, 51)
    spectrum = {"slope": 2e-23 + 3e-13 / frequencies ** 2, "negative": -(2e-23 + 3e-18 / frequencies),
                "nan": np.where(frequencies > 1e6, math.nan, 1e-23), "length": np.ones(50) * 1e-23}[case]
    with pytest.raises(noise.NoiseError):
        noise.split_flicker(frequencies, spectrum)


def test_white_noise_counts_with_the_mean_square_and_flicker_with_the_dc_part():
    frequencies = np.array([1e5, 1e6, 1e7])
    phases = 2 * math.pi * np.arange(40) / 40
    white = np.full(40, 1e-23)
    flicker = np.full(40, 1e-18)
    flat = np.full(40, 2e14)
    assert noise.rate_spectrum(frequencies, flat, white, flicker) == pytest.approx(
        (2e14) ** 2 * (1e-23 + 1e-18 / frequencies))
    # a sensitivity with no DC part turns no flicker into phase noise, but all of its white noise
    odd = 2e14 * math.sqrt(2) * np.sin(phases)
    assert noise.rate_spectrum(frequencies, odd, white, flicker) == pytest.approx(
        np.full(3, (2e14) ** 2 * 1e-23), rel=1e-9)
    # sensitive for half the cycle: the DC part is half, so flicker counts a quarter, white a half
    half = np.where(phases < math.pi, 2e14, 0.0)
    assert noise.rate_spectrum(frequencies, half, white, flicker) == pytest.approx(
        (2e14) ** 2 * (1e-23 / 2 + 1e-18 / 4 / frequencies))
    # flicker that flows only where the ring is deaf adds nothing
    gated = np.where(phases < math.pi, 0.0, 1e-18)
    assert noise.rate_spectrum(frequencies, half, np.zeros(40), gated) == pytest.approx(np.zeros(3))


def test_rate_spectrum_refuses_mismatched_phases():
    with pytest.raises(noise.NoiseError):
        noise.rate_spectrum([1e6], np.ones(4), np.ones(3), np.ones(4))
    with pytest.raises(noise.NoiseError):
        noise.rate_spectrum([1e6], np.ones(4), -np.ones(4), np.ones(4))


def test_phase_from_rate():
    assert noise.phase_from_rate([1e6], [4 * math.pi ** 2 * 1e12])[0] == pytest.approx(1.0)


# ---- through the loop ----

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


def test_output_spectra_keep_each_source_and_refuse_a_repeated_name():
    frequencies = np.logspace(4, 9, 101)
    locked = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    spectra = noise.output_spectra(locked, frequencies, {"ring": 1e-2 / frequencies ** 2}, {"pump": 1e-30})
    assert sorted(spectra) == ["pump", "ring"]
    # far above the bandwidth the ring passes whole and the reference not at all
    assert spectra["ring"][-1] == pytest.approx(1e-2 / 1e18 / (2 * math.pi * 3.75e9) ** 2, rel=0.01)
    assert spectra["pump"][-1] < 1e-33
    with pytest.raises(noise.NoiseError):
        noise.output_spectra(locked, frequencies, {"pump": 1e-20}, {"pump": 1e-30})


def test_resistor_noise_grows_with_r():
    frequencies = np.logspace(4, 9, 501)
    base = loop.Loop(icp=36e-6, kvco=3.75e9, ratio=15)
    larger = loop.at_spread(base, 1.2, 1.0)
    _, small = noise.output_jitter(base, frequencies)
    _, large = noise.output_jitter(larger, frequencies)
    assert 0 < small["resistor"] < large["resistor"]


def test_pump_reference_weights_white_by_the_duty_and_flicker_by_its_square():
    frequencies = np.array([1e5, 1e6])
    # 100 ps of 4 ns against 36 uA: a duty of 0.025
    white = noise.pump_reference(frequencies, 1e-22, 0.0, 36e-6, 100e-12)
    assert white == pytest.approx(np.full(2, 1e-22 * 0.025 / (36e-6 * 250e6) ** 2))
    slow = noise.pump_reference(frequencies, 0.0, 1e-17, 36e-6, 100e-12)
    assert slow == pytest.approx(1e-17 * 0.025 ** 2 / frequencies / (36e-6 * 250e6) ** 2)
    with pytest.raises(noise.NoiseError):
        noise.pump_reference(frequencies, 1e-22, 0.0, 36e-6, 5e-9)
    with pytest.raises(noise.NoiseError):
        noise.pump_reference(frequencies, -1e-22, 0.0, 36e-6, 100e-12)


def test_edge_reference_of_a_path():
    frequencies = np.array([1e5, 1e6])
    # two nodes: 5 ps and 10 ps windows, 1e16 and 2e16 s/C, 1e-23 A^2/Hz white each
    spectrum, jitter = noise.edge_reference(frequencies, [5e-12, 10e-12], [1e16, 2e16], [1e-23, 1e-23], [0.0, 0.0])
    variance = (1e32 * 5e-12 + 4e32 * 10e-12) * 1e-23 / 2
    assert jitter == pytest.approx(math.sqrt(variance))
    assert spectrum == pytest.approx(np.full(2, variance / 125e6))
    slow, _ = noise.edge_reference(frequencies, [5e-12], [1e16], [0.0], [1e-18])
    assert slow == pytest.approx((1e16 * 5e-12) ** 2 * 1e-18 / frequencies)
    with pytest.raises(noise.NoiseError):
        noise.edge_reference(frequencies, [5e-12], [1e16, 2e16], [1e-23], [0.0])
    with pytest.raises(noise.NoiseError):
        noise.edge_reference(frequencies, [0.0], [1e16], [1e-23], [0.0])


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

def load(name, path):
    sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bench_noise():
    return load("bench_noise", ROOT / "bench" / "noise.py")


NETLIST = (Path(__file__).resolve().parent / "cases" / "noise_stage.sp").read_text()


def test_stage_devices_follow_p0_through_the_hierarchy():
    bench = bench_noise()
    output, other, inner, _, bias = bench.stage_nodes(NETLIST)
    assert (output, other, inner, bias) == ("r0", "r4", ["xring.xsecond.rail"], "xring.vb")
    chosen = {name: terminals for name, terminals, _ in bench.stage_devices(NETLIST)}
    assert sorted(chosen) == ["xring.xsecond.ndown", "xring.xsecond.nhead", "xring.xsecond.nother",
                              "xring.xsecond.nup"]
    assert chosen["xring.xsecond.nup"] == {"d": "r0", "g": "r5", "s": "xring.xsecond.rail", "b": "vdd"}
    assert chosen["xring.xsecond.ndown"]["s"] == "0"
    assert chosen["xring.xsecond.nother"]["d"] == "r4"


def test_stage_devices_refuse_a_ring_without_the_node_or_an_unmeasured_net():
    bench = bench_noise()
    with pytest.raises(bench.measure.MeasureError):
        bench.stage_devices(NETLIST.replace("p0 p4 band0", "p6 p4 band0"))
    with pytest.raises(bench.measure.MeasureError):
        bench.stage_devices(NETLIST.replace(".subckt ring", ".subckt rung"))
    # a device between the output and a net that no kick measures
    with pytest.raises(bench.measure.MeasureError):
        bench.stage_devices(NETLIST.replace("Ndown outp inn vss vss", "Ndown outp inn foot vss"))


def test_kick_plan_and_sources_carry_each_charge():
    bench = bench_noise()
    groups, stop = bench.kick_plan("r0", ["xring.x.rail"], PERIOD)
    labels = [group[0] for group in groups]
    assert labels == ["output", "output_check", "inner0", "inner0_check"]
    times = np.concatenate([group[3] for group in groups])
    assert np.all(np.diff(times) > 2.5 * PERIOD) and stop > times[-1]
    assert groups[1][2] == pytest.approx(4 * groups[0][2])
    # each check kick falls on the phase of a main kick of its node, within the span its kicks walk
    for main, check in ((groups[0], groups[1]), (groups[2], groups[3])):
        span = main[4]
        phases = lambda group: np.mod(group[3] / PERIOD, span)  # noqa: E731
        distance = np.abs(phases(check)[:, None] - phases(main)[None, :])
        assert np.all(np.min(np.minimum(distance, span - distance), axis=1) < 1e-6)
    lines = bench.kick_sources(groups)
    assert len(lines) == 2
    for line, node in zip(lines, ("r0", "xring.x.rail")):
        assert line.split()[:3] == [line.split()[0], "0", node]
        terms = re.findall(r"([0-9.e+-]+)\*exp\(-\(\(time-([0-9.e+-]+)\)/([0-9.e+-]+)\)\^2\)", line)
        mine = [group for group in groups if group[1] == node]
        assert len(terms) == sum(len(group[3]) for group in mine)
        # each Gaussian carries its group's charge, centred on its kick
        charges = sorted((float(centre), float(scale) * float(width) * math.sqrt(math.pi)) for scale, centre, width in terms)
        expected = sorted((time, group[2]) for group in mine for time in group[3])
        assert np.array(charges) == pytest.approx(np.array(expected), rel=1e-5)
        # and its current is negligible two kicks' spacing away
        width = float(terms[0][2])
        assert 2.5 * PERIOD / width > 100


def test_flatten_names_nested_nets_and_keeps_capacitors():
    bench = bench_noise()
    cells = bench.subcircuits(NETLIST)
    capacitors = []
    devices = bench.flatten(cells, "ring", "xring", ["vctl", "en", "b0", "b1", "b2", *(f"r{i}" for i in range(8)),
                                                     "vdd", "0"], capacitors)
    names = [name for name, _, _ in devices]
    assert "xring.xfirst.nhead" in names and "xring.xsecond.nup" in names
    assert ("xring.xfirst.cw", "xring.xfirst.rail", "0", "{cwire}") in capacitors
    with pytest.raises(bench.measure.MeasureError):
        bench.flatten(cells, "ring", "xring", ["vctl"])


def chain_wave(shift=0.0):
    """A source and two inverters: in rises at 100 ps, mid falls 5 ps later, out rises 7 ps after that;
    a keeper on mid is gated by out, which crosses after mid."""
    time = np.arange(0, 300e-12, 1e-12)
    ramp = lambda centre, rising: np.clip((time - centre) / 10e-12 + 0.5, 0, 1) * 0.7 if rising else \
        np.clip((centre - time) / 10e-12 + 0.5, 0, 1) * 0.7  # noqa: E731
    return {"time": time, "v(in)": ramp(100e-12, True), "v(mid)": ramp(105e-12 + shift, False),
            "v(out)": ramp(112e-12 + shift, True), "v(other)": ramp(60e-12, True)}


CHAIN = [("n1", {"d": "mid", "g": "in", "s": "0", "b": "0"}, "nmos_lvt l=21n nfin=1"),
         ("n2", {"d": "mid", "g": "other", "s": "0", "b": "0"}, "nmos_lvt l=21n nfin=1"),
         ("keep", {"d": "mid", "g": "out", "s": "vdd", "b": "vdd"}, "pmos_lvt l=84n nfin=1"),
         ("n3", {"d": "out", "g": "mid", "s": "0", "b": "0"}, "nmos_lvt l=21n nfin=1")]


def test_trace_path_follows_the_latest_cause_back_to_the_source():
    bench = bench_noise()
    path = bench.trace_path(CHAIN, chain_wave(), "in", "out", True, 0.0, 0.7)
    assert [node for node, _ in path] == ["in", "mid", "out"]
    assert [time for _, time in path] == pytest.approx([100e-12, 105e-12, 112e-12], abs=1e-15)
    # a node whose causes all crossed long before fails
    with pytest.raises(bench.measure.MeasureError):
        bench.trace_path(CHAIN, chain_wave(shift=150e-12), "in", "out", True, 0.0, 0.7)
    # an output that never makes the edge asked for fails
    with pytest.raises(bench.measure.MeasureError):
        bench.trace_path(CHAIN, chain_wave(), "in", "out", False, 0.0, 0.7)


def test_slew_of_a_ramp():
    bench = bench_noise()
    assert bench.slew(chain_wave(), "mid", 105e-12) == pytest.approx(0.7 / 10e-12)


def test_write_spectra_reads_back_in_the_plot_script(tmp_path):
    bench = bench_noise()
    plot = load("plot_noise", ROOT / "bench" / "plot_noise.py")
    frequencies = np.logspace(4, 9, 51)
    spectra = {"ring": 1e-6 / frequencies, "pump": np.full(51, 1e-14)}
    spectra["total"] = spectra["ring"] + spectra["pump"]
    bench.write_spectra(tmp_path / bench.SPECTRA, frequencies, spectra, ["noise bench, corner tt"])
    header, found, read = plot.read_spectra(tmp_path / bench.SPECTRA)
    assert header == ["noise bench, corner tt"]
    assert found == pytest.approx(frequencies, rel=1e-6)
    assert read["ring"] == pytest.approx(spectra["ring"], rel=1e-6)
    # -10 log10(2) below the one-sided spectrum
    assert plot.dbc(np.array([2e-10]))[0] == pytest.approx(-100.0)
    plot.main(tmp_path, tmp_path / "plot.png", "test run")
    assert (tmp_path / "plot.png").stat().st_size > 0


@pytest.mark.parametrize("case", ["missing", "no total", "garbled", "short"])
def test_plot_script_refuses_a_garbled_spectra_file(tmp_path, case):
    plot = load("plot_noise", ROOT / "bench" / "plot_noise.py")
    rows = "\n".join(f"{frequency:.4e} 1e-12 1e-12" for frequency in np.logspace(4, 9, 11))
    text = {"missing": None, "no total": f"frequency ring pump\n{rows}\n",
            "garbled": f"frequency ring total\n{rows.replace('1e-12', 'x', 1)}\n",
            "short": "frequency ring total\n" + "\n".join(f"{frequency:.4e} 1 1" for frequency in np.logspace(4, 7, 11))}[case]
    path = tmp_path / plot.SPECTRA
    if text is not None:
        path.write_text(text)
    with pytest.raises((OSError, ValueError)):
        plot.read_spectra(path)


def test_fine_crossings_beat_a_straight_line_and_refuse_garbage():
    bench = bench_noise()
    # a sine with a second harmonic, so that it bends through its crossings, 20 samples a period
    period = 265e-12
    time = np.arange(0, 5 * period, period / 20)
    phase = 2 * math.pi * time / period + 0.3
    signal = np.sin(phase) + 0.3 * np.sin(2 * phase + 1.0)
    exact = []
    for start in np.nonzero((signal[1:] > 0) & (signal[:-1] <= 0))[0]:
        fine = np.linspace(time[start], time[start + 1], 200001)
        values = np.sin(2 * math.pi * fine / period + 0.3) + 0.3 * np.sin(2 * (2 * math.pi * fine / period + 0.3) + 1.0)
        exact.append(fine[np.argmin(np.abs(values))])
    exact = np.array(exact)
    found = bench.fine_crossings(time, signal)
    straight = bench.measure.crossings(time, signal, 0.0)
    assert found.size >= exact.size - 1
    error = lambda edges: np.max(np.min(np.abs(edges[:, None] - exact[None, :]), axis=1))  # noqa: E731
    assert error(found) < error(straight) / 10
    assert error(found) < 0.1e-12
    with pytest.raises(bench.measure.MeasureError):
        bench.fine_crossings(time, np.where(time > period, math.nan, signal))
    with pytest.raises(bench.measure.MeasureError):
        bench.fine_crossings(time[::-1], signal)


class Stop(Exception):
    pass


def test_every_ring_deck_starts_from_zero(monkeypatch, tmp_path):
    bench = bench_noise()
    bodies = []

    def run(name, body, *args, **keywords):
        bodies.append(body)
        raise Stop

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.spice, "run", run)
    for start in (lambda: bench.find_band(0.7), lambda: bench.ring_run("free", 4, 0.35, 7.1, ["v(r0)"])):
        with pytest.raises(Stop):
            start()
    analyses = [line for body in bodies for line in body.splitlines() if line.startswith("tran ")]
    assert len(analyses) == 2 and all(line.endswith(" uic") for line in analyses)
    # the model bench keeps its operating point
    body, _ = bench.bench_model.ring_deck(4, (0.35,), "4p", "gear")
    assert [line for line in body.splitlines() if line.startswith("tran ")] == ["tran 1p 2.102n 0 4p"]


def test_reference_path_splits_at_the_buffer_output():
    path = [("ref", 1.0), ("xpfd.refb_i", 2.0), ("xpfd.ref_i", 3.0), ("xpfd.up_eval", 4.0), ("upb", 5.0)]
    buffer, detector = bench_noise().split_reference(path)
    assert buffer == path[:3]
    assert detector == path[2:]
    # every node after the source lands in exactly one part
    assert buffer[1:] + detector[1:] == path[1:]


@pytest.mark.parametrize("path", [
    [("ref", 1.0), ("xpfd.up_eval", 2.0), ("upb", 3.0)],
    [("ref", 1.0), ("xpfd.ref_i", 2.0)],
    [("ref", 1.0), ("xpfd.ref_i", 2.0), ("x.ref_i", 3.0), ("upb", 4.0)],
])
def test_reference_path_without_one_inner_buffer_output_fails(path):
    bench = bench_noise()
    with pytest.raises(bench.measure.MeasureError):
        bench.split_reference(path)
