"""Closed loop from the preset deck's codes and voltages, in the specification's two-run form."""

import argparse
import functools
import importlib.util
import resource
import string
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import preset  # noqa: E402
import rnloop  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
RATIO = 15
REF_PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 25e-12
SETTLE_CYCLES = 100             # from the starting error: about 65 to come inside 25 ps at ss, then 20 judged, and a margin
LOCK_CYCLES = 5                 # lock run length in reference cycles: four counts and the first correction
LAST = 20                       # cycles judged for lock
SETTLE_JUDGED = FIRST_EDGE + 2 * REF_PERIOD   # first reference edge the settling run's detector sees
RELEASE = SETTLE_JUDGED - REF_PERIOD            # reference edge on which the logic releases ring, divider and detector
LOGIC_DELAY = 50e-12            # the logic's clock-to-output delay
LOCK_OFFSET = 20e-12            # feedback lateness at the start of the lock run
IN_LOCK = 30e-12                # a lock run whose first edge error is larger did not start in lock
SMALLEST_CORRECTION = 0.02e-3   # vctl move (V) that counts as a correction
TOLERANCE = 25e-12              # lock_typical limit, for the settling time
FIT_START = 0.5e-9              # ring start in the fit runs
FIT_SPAN = 0.03                 # vctl either side of the preset for the oscillator fit
RING_STEP = "5p"                # 53 steps a 3.75 GHz cycle; within 0.1 % of 2 ps on ring and divider
# at ff the ring cells' load devices stall trap above 2.5 ps (doc/notes/rring-ff-step.md)
FAST_RING_STEP = "2.5p"
SETTLE_STEP = "20p"             # the watchdog ring stops on a time step too small at 50 ps (at 358 ns, tt)
TABLE_SPAN = 0.1                # V either side of the fit's middle in the oscillator's table
TABLE_STEP = 0.005              # V; straight lines within k2 (step/2)^2 of the curve, 2e-5 at k2 = 3
FB_EDGE = 20e-12                # the divider output's ramp in the settling run
FB_EVENT_DELAY = 0.1e-12        # the oscillator's delay from phase to event
SETTLE_CELLS = ["pfd", "cpbias", "cp", "lf", "ladder", "pre", "wdog"]
LOOP_CELLS = ["pfd", "cp", "cpbias", "lf", "ladder", "pre", "vco_bias", "vco_cell", "ring", "div23", "div", "obuf",
              "wdog"]
FIT_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"]


@functools.cache
def pump_code(ratio):
    """The logic's pump code for the ratio, from CODE_TABLE in pll_ctrl."""
    where = Path(__file__).resolve().parent / "model.py"
    found = importlib.util.spec_from_file_location("model_bench", where)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module.logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())["CODE_TABLE"][ratio]


def ring_step():
    """Maximum time step of the decks that hold the ring on transistors."""
    return FAST_RING_STEP if spice.corner()["name"] == "ff" else RING_STEP


def rails(value, count):
    """A code as rail names, least significant bit first."""
    return " ".join(map(preset.rail, preset.bits(value, count)))


def deck(name, **values):
    """A deck from bench/decks with its placeholders filled; a missing value fails."""
    text = (DECKS / f"{name}.sp").read_text()
    filled = {key: f"{value:.6e}" if isinstance(value, float) else str(value) for key, value in values.items()}
    try:
        return string.Template(text).substitute(filled)
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"deck {name}: placeholder {error} has no value") from error


def timing(release, start):
    """Placeholders of the reference, the detector's release and the ring's start."""
    return {"ref_delay": FIRST_EDGE - EDGE / 2, "edge": EDGE, "ref_high": REF_PERIOD / 2 - EDGE,
            "ref_period": REF_PERIOD, "pfd_release": release, "pfd_release_end": release + EDGE,
            "ring_start": start, "ring_start_end": start + EDGE}


# ---- oscillator and divider fit, on transistors ----

def fit_point(vctl, band, ratio, folder, stop):
    """Ring frequency at a held vctl, and the first feedback edge and divider delay where the run holds two."""
    start = FIT_START
    body = deck("fit", vctl=vctl, start=start, start_end=start + EDGE, band=rails(band, 3),
                divide=rails(ratio - 8, 3), stop=stop, max_step=ring_step())
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("fit", body, FIT_CELLS, folder=folder)
    data = measure.load(folder / "wave.txt")
    half = spice.corner()["vdd"] / 2
    ring = measure.crossings(data["time"], data["v(r0)"], half)
    feedback = measure.crossings(data["time"], data["v(fb)"], half)
    point = {"vctl": vctl, "freq": measure.frequency(ring, start=start + 1e-9)}
    if feedback.size >= 2:
        point["first_fb"] = float(feedback[0] - start)
        point["div_delay"] = float(feedback[1] - ring[ring <= feedback[1]][-1])
    return point


def fit_curve(points):
    """f0 at the last point and the coefficients of f = f0 (1 + k1 dv + k2 dv^2) through three points."""
    vmid, f0 = points[-1]["vctl"], points[-1]["freq"]
    volts = np.array([point["vctl"] for point in points]) - vmid
    ratios = np.array([point["freq"] for point in points]) / f0 - 1
    if np.unique(np.round(volts, 6)).size != 3:
        raise measure.MeasureError("the oscillator fit needs three distinct control voltages")
    k2, k1, constant = np.polyfit(volts, ratios, 2)
    if abs(constant) > 1e-9:
        raise measure.MeasureError("the oscillator fit does not pass through its last point")
    return {"f0": f0, "k1": float(k1), "k2": float(k2), "vmid": vmid}


def frequency_at(curve, vctl):
    dv = vctl - curve["vmid"]
    return curve["f0"] * (1 + curve["k1"] * dv + curve["k2"] * dv ** 2)


def lock_voltage(low, high, ratio):
    """vctl for N x 250 MHz on the straight line through two fit points."""
    target = ratio / REF_PERIOD
    slope = (high["freq"] - low["freq"]) / (high["vctl"] - low["vctl"])
    if slope <= 0:
        raise measure.MeasureError("the ring does not speed up with vctl")
    return low["vctl"] + (target - low["freq"]) / slope


def fit(state, ratio, folder):
    """Two points either side of the preset, then one at the lock voltage that they give, which also
    times the first feedback edge for the lock run."""
    low = fit_point(state["vctl"] - FIT_SPAN, state["band"], ratio, folder / "low", 4e-9)
    high = fit_point(state["vctl"] + FIT_SPAN, state["band"], ratio, folder / "high", 4e-9)
    target = lock_voltage(low, high, ratio)
    # the divider's first edge comes N ring cycles after the start, about a reference period
    locked = fit_point(target, state["band"], ratio, folder / "lock", FIT_START + 2.5 * REF_PERIOD)
    if "first_fb" not in locked:
        raise measure.MeasureError(f"fit at the lock voltage {target:.4f} V shows under two feedback edges")
    return {**fit_curve([low, high, locked]), "first_fb": locked["first_fb"], "div_delay": locked["div_delay"],
            "kv": (high["freq"] - low["freq"]) / (high["vctl"] - low["vctl"]) / locked["freq"]}


# ---- settling run ----

def oscillator_table(fitted, ratio):
    """Control voltages and feedback frequencies of the settling run's oscillator: the fitted curve at
    TABLE_STEP over TABLE_SPAN either side of the fit's middle, extended on the end slopes beyond."""
    volts = fitted["vmid"] + np.arange(-TABLE_SPAN, TABLE_SPAN + TABLE_STEP / 2, TABLE_STEP)
    freqs = frequency_at(fitted, volts) / ratio
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise measure.MeasureError("the fitted curve does not rise with vctl over the settling run's table")
    return volts, freqs


def first_phase(frequency, edge_at):
    """init_phase (degrees) of the oscillator for its first rising feedback edge, the ramp's midpoint,
    at edge_at: its rising events come where the phase passes half a cycle."""
    event = edge_at - FB_EVENT_DELAY - FB_EDGE / 2
    return 360 * ((0.5 - frequency * event) % 1.0)


def first_feedback(fitted, vctl, ratio):
    """Time from the ring's start to its first feedback edge at a held vctl: the fit's own, moved by
    the N ring cycles that the divider counts first."""
    return fitted["first_fb"] + ratio / frequency_at(fitted, vctl) - ratio / fitted["f0"]


def settle_deck(state, ratio, fitted, cycles):
    """From the release: ring, divider and detector start on the reference edge RELEASE, and the first
    feedback edge comes where the ring at the preset's vctl puts it."""
    start = RELEASE + LOGIC_DELAY
    stop = SETTLE_JUDGED + cycles * REF_PERIOD + 0.5e-9
    volts, freqs = oscillator_table(fitted, ratio)
    frequency = frequency_at(fitted, state["vctl"]) / ratio
    first = start + first_feedback(fitted, state["vctl"], ratio)
    enable = first - 0.5 / frequency
    if enable <= start:
        raise measure.MeasureError(f"the first feedback edge {(first - start) * 1e9:.2f} ns after the start "
                                   "comes within half a cycle of the release")
    body = deck("settle", **timing(start, start), code=rails(pump_code(ratio), 5),
                cntl=" ".join(f"{volt:.5f}" for volt in volts), freq=" ".join(f"{freq:.7e}" for freq in freqs),
                init_phase=f"{first_phase(frequency, first):.6f}", event_delay=FB_EVENT_DELAY, fb_edge=FB_EDGE,
                fb_enable=enable, fb_enable_end=enable + EDGE,
                vctl=state["vctl"], vz=state["vz"], stop=stop, max_step=SETTLE_STEP)
    return body, SETTLE_JUDGED - 1e-9, stop


def settling(reference_edges, feedback, start):
    """Settling time within the lock limit (ns), or None where the run ends outside it."""
    try:
        return measure.settling_time(reference_edges, feedback, TOLERANCE, start) * 1e9
    except measure.MeasureError:
        return None


def judge_settling(data, start, stop, ratio):
    time = data["time"]
    half = data["v(ref)"].max() / 2
    reference_edges = measure.crossings(time, data["v(ref)"], half)
    feedback = measure.crossings(time, data["v(fb)"], half)
    reference_edges = reference_edges[(reference_edges > start) & (reference_edges < stop - 0.2e-9)]
    if reference_edges.size < LAST + 5:
        raise measure.MeasureError(f"{reference_edges.size} reference edges after the start")
    window = reference_edges[-LAST - 1], reference_edges[-1]
    errors = measure.phase_errors(reference_edges, feedback)
    return {"lock_err_ps": abs(measure.worst_error(reference_edges, feedback, LAST)) * 1e12,
            "start_err_ps": errors[0] * 1e12, "errors": errors,
            "start_vctl": float(np.interp(reference_edges[0], time, data["v(vctl)"])),
            "start_vz": float(np.interp(reference_edges[0], time, data["v(vz)"])),
            "settle_ns": settling(reference_edges, feedback, start),
            "fout_ghz": measure.frequency(feedback, *window) * ratio / 1e9,
            "vctl": float(data["v(vctl)"][-1]), "vz": float(data["v(vz)"][-1])}


# ---- the real-number loop on the same start ----

STEP_NODES = np.linspace(-TABLE_SPAN, TABLE_SPAN, 5)     # V about the fit's middle, as the oscillator's table


def step_params(fitted, band, unit_current, filter_unit, reset, window, corner):
    """model_file keys of the real-number ring, pump, filter and detector for one band, from the
    oscillator fit, the pump's unit current (A), lf's values at unit scale, the detector's reset
    width and W (s)."""
    volts = fitted["vmid"] + STEP_NODES
    dv = volts - fitted["vmid"]
    values = {"vdd": corner["vdd"], "fref": 1 / REF_PERIOD, "ring.points": len(volts)}
    for index, volt in enumerate(volts):
        values[f"ring.v_{index}"] = float(volt)
        values[f"ring.f_{band}_{index}"] = float(frequency_at(fitted, volt))
        values[f"ring.d_{band}_{index}"] = float(fitted["f0"] * (fitted["k1"] + 2 * fitted["k2"] * dv[index]))
    values.update({"cp.iu": unit_current, "lf.r": filter_unit["r"], "lf.c1": filter_unit["c1"],
                   "lf.c2": filter_unit["c2"], "lf.rscale": corner["rscale"], "lf.cscale": corner["cscale"],
                   "pfd.reset_ns": reset * 1e9, "pfd.w_ns": window * 1e9})
    return values


# ---- lock run, every block on transistors ----

def lock_deck(state, ratio, fitted, cycles):
    """Started in lock: the first feedback edge LOCK_OFFSET after the first reference edge that counts."""
    judged = FIRST_EDGE + REF_PERIOD
    start = judged + LOCK_OFFSET - fitted["first_fb"]
    if start < FIT_START:
        raise measure.MeasureError(f"the ring would start {start * 1e9:.2f} ns into the lock run, earlier than in the fit")
    stop = judged + cycles * REF_PERIOD + 1e-9
    body = deck("lock", **timing(judged - 1e-9, start), code=rails(pump_code(ratio), 5), band=rails(state["band"], 3),
                divide=rails(ratio - 8, 3), vctl=state["vctl"], vz=state["vz"], stop=stop, max_step=ring_step())
    return body, judged, stop


def judge_lock(data, judged, stop, ratio, vdd):
    """Divide counts, edge errors, the first correction of vctl, power and output frequency of the lock run."""
    time = data["time"]
    half = vdd / 2
    reference_edges = measure.crossings(time, data["v(ref)"], half)
    reference_edges = reference_edges[(reference_edges > judged - 0.5e-9) & (reference_edges < stop - 1e-9)]
    feedback = measure.crossings(time, data["v(fb)"], half)
    ring = measure.crossings(time, data["v(xpll.r0)"], half)
    if feedback.size < 4 or reference_edges.size < 4:
        raise measure.MeasureError(f"lock run: {feedback.size} feedback and {reference_edges.size} reference edges")
    if feedback[0] > reference_edges[0] + REF_PERIOD / 2:
        raise measure.MeasureError("lock run: no feedback edge near the first reference edge")
    counts = [int(np.count_nonzero((ring > first) & (ring <= second))) for first, second in zip(feedback, feedback[1:])]
    errors = measure.phase_errors(reference_edges, feedback)
    vctl_at = [float(np.interp(edge, time, data["v(vctl)"])) for edge in reference_edges]
    window = feedback[0], feedback[-1]
    return {"count": counts, "errors_ps": errors * 1e12, "first_err_ps": errors[0] * 1e12,
            "correction_mv": (vctl_at[1] - vctl_at[0]) * 1e3,
            "power_mw": measure.average_power(time, -data["i(vsupply)"], vdd, *window) * 1e3,
            "fout_ghz": measure.frequency(feedback, *window) * ratio / 1e9}


def lock_faults(locked, ratio):
    """Why the lock run fails to show the right count and a correction of the right sign; empty if it does.

    Feedback late (a positive error) asks for a faster ring, so vctl must rise, and early for a fall."""
    faults = []
    if set(locked["count"]) != {ratio}:
        faults.append(f"the divider counted {locked['count']} ring cycles, {ratio} expected")
    first = locked["first_err_ps"] * 1e-12
    if abs(first) > IN_LOCK:
        faults.append(f"the first edge error {first * 1e12:.1f} ps is over {IN_LOCK * 1e12:.0f} ps, "
                      "so the run did not start in lock")
    correction = locked["correction_mv"] * 1e-3
    if abs(correction) < SMALLEST_CORRECTION or np.sign(correction) != np.sign(first):
        faults.append(f"vctl moved {correction * 1e3:.3f} mV after a first edge error of {first * 1e12:.1f} ps")
    return faults


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", default="", help="band,vctl,vz instead of the preset deck, for hand runs")
    parser.add_argument("--cycles", type=int, default=SETTLE_CYCLES)
    options = parser.parse_args()
    mark = "* " if options.start else ""
    corner = spice.corner()
    folder = spice.workdir("loop")

    if options.start:
        band, vctl, vz = options.start.split(",")
        state = {"band": int(band), "vctl": float(vctl), "vz": float(vz)}
    else:
        state = preset.preset(RATIO, folder=folder / "preset", search="replicas")
        print("* preset deck: band search and fine answer from the replica frequencies, precharge and main ring, "
              "on transistors; no conversion runs here, bench preset judges the converter's decisions")
        print(f"* preset: band {state['band']}, coarse {''.join(map(str, state['q']))}, "
              f"fine {''.join(map(str, state['fine'] or []))}, tap {state['tap_name']}")
        print(f"preset_err_pct = {state['err_pct']:.3f}")
        print(f"preset_band = {state['band']}")
    print(f"{mark}start_vctl = {state['vctl']:.4f}")

    fitted = fit(state, RATIO, folder / "fit")
    print(f"* oscillator fit on transistors: {fitted['f0'] / 1e9:.4f} GHz at {fitted['vmid']:.4f} V, "
          f"Kvco {fitted['kv']:.3f} f/V, divider delay {fitted['div_delay'] * 1e12:.1f} ps, "
          f"first feedback edge {fitted['first_fb'] * 1e9:.3f} ns after the start")

    settle_folder = folder / "settle"
    settle_folder.mkdir(exist_ok=True)
    body, start, stop = settle_deck(state, RATIO, fitted, options.cycles)
    spice.run("settle", body, SETTLE_CELLS, folder=settle_folder, minutes=30)
    settled = judge_settling(measure.load(settle_folder / "wave.txt"), start, stop, RATIO)
    print("* settling run: pfd, cp, cpbias, lf, ladder, pre (off) and wdog on transistors; "
          "oscillator and divider behavioural, fitted")
    for name in ("start_err_ps", "fout_ghz"):
        print(f"{mark}{name} = {settled[name]:.4g}")
    if settled["settle_ns"] is None:
        print(f"* the edge error is still outside {TOLERANCE * 1e12:.0f} ps at the end of the settling run")
    else:
        print(f"{mark}settle_ns = {settled['settle_ns']:.4g}")
    code = pump_code(RATIO)
    icp = agreement.pump_current(code)
    bench = agreement.model_bench()
    reset = bench.pfd_reset(code, corner["vdd"])
    params = step_params(fitted, state["band"], icp / code, bench.filter_values(spice.cells(["lf"])), reset,
                         bench.WINDOWS[corner["name"]][0], corner)
    model = rnloop.phase_step(params, RATIO, code, settled["start_vctl"], settled["start_vz"], settled["errors"][0],
                              len(settled["errors"]), folder / "step")
    step_err, step = agreement.step_err_pct(settled["errors"], model)
    print(f"* model agreement: the real-number loop (ring on the fit, pump {icp * 1e6:.2f} uA, detector reset "
          f"{reset * 1e12:.1f} ps) against the settling run from the same start; step {step * 1e12:.1f} ps, "
          "the run's largest edge error")
    print(f"{mark}step_err_pct = {step_err:.2f}")

    lock_folder = folder / "lock"
    lock_folder.mkdir(exist_ok=True)
    target = fitted["vmid"]
    body, judged, stop = lock_deck({**state, "vctl": target, "vz": target}, RATIO, fitted, LOCK_CYCLES)
    spice.run("lock", body, ["pll"] + LOOP_CELLS, folder=lock_folder, minutes=30)
    locked = judge_lock(measure.load(lock_folder / "wave.txt"), judged, stop, RATIO, corner["vdd"])
    print(f"* lock run: every loop block on transistors, started at the fitted lock voltage {target:.4f} V")
    print(f"* lock run edge errors (ps): {' '.join(f'{error:.1f}' for error in locked['errors_ps'])}")
    print(f"{mark}lock_run_fout_ghz = {locked['fout_ghz']:.4g}")
    print(f"{mark}lock_run_count = {min(locked['count'])}")
    print(f"{mark}lock_run_correction_mv = {locked['correction_mv']:.3f}")

    # The power row is taken at 3.75 GHz, and the settling run's error counts only where the lock
    # run shows the divide count and a correction of the right sign on transistors.
    if abs(locked["fout_ghz"] / (RATIO * 0.25) - 1) < 0.02:
        print(f"{mark}power_mw = {locked['power_mw']:.4g}")
    else:
        print(f"* no power figure: the lock run ran at {locked['fout_ghz']:.4g} GHz")
    faults = lock_faults(locked, RATIO)
    if faults:
        print(f"* no lock error figure: {'; '.join(faults)}")
    else:
        print(f"{mark}lock_err_ps = {settled['lock_err_ps']:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, rnloop.RnLoopError) as error:
        spice.fail(str(error))
