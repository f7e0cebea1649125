"""Closed loop from the preset deck's codes and voltages, in the specification's two-run form.

The settling run holds pfd, cp, cpbias, lf, ladder, pre (off) and wdog on transistors, with the
oscillator, divider and output gates behavioural and fitted to transistor runs at the same corner.
The lock run then holds every loop block on transistors for LOCK_CYCLES reference cycles, started in
lock at the fitted control voltage with the feedback a little late, and shows the divide count, the
sign of the correction and the supply power."""

import argparse
import functools
import importlib.util
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402

RATIO = 15
REF_PERIOD = 4e-9
FIRST_EDGE = 1e-9
SETTLE_CYCLES = 30              # settling run length in reference cycles, held short by its CPU time
LOCK_CYCLES = 10                # lock run length in reference cycles after the ring starts
LAST = 20                       # cycles judged for lock
START_OFFSET = 0.6e-9           # first feedback edge after its reference edge, the starting phase error
LOCK_OFFSET = 30e-12            # feedback lateness at the start of the lock run
TOLERANCE = 25e-12              # lock_typical limit, for the settling time
FIT_SPAN = 0.02                 # vctl either side of the preset for the oscillator fit
STEP = "5p"                     # 53 steps a 3.75 GHz cycle; within 0.1 % of 2 ps on ring and divider
# A tight charge tolerance and a shunt on every node keep the kit models from collapsing the step.
OPTIONS = ".option method=trap chgtol=1e-17 klu rshunt=1e12"
EDGE = 25e-12
TRANSISTOR_CELLS = ["pfd", "cp", "cpbias", "lf", "ladder", "pre", "vco_bias", "vco_cell", "ring", "div23", "div",
                    "obuf", "wdog"]
BEHAVIOURAL = ["ring", "div", "obuf"]
BEHAVE = Path(__file__).resolve().parent / "behave"


@functools.cache
def pump_code(ratio):
    """The logic's pump code for the ratio, from CODE_TABLE in pll_ctrl."""
    where = Path(__file__).resolve().parent / "model.py"
    found = importlib.util.spec_from_file_location("model_bench", where)
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module.logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())["CODE_TABLE"][ratio]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def level(bit):
    return "vdd" if bit else "0"


def step(name, time, rising=True, through="1k"):
    """A control edge at time, through a source resistance."""
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return [f"v{name}src {name}src 0 pwl(0 {low} {time:.5e} {low} {time + EDGE:.5e} {high})",
            f"r{name} {name}src {name} {through}"]


def reference():
    return [f"vrefsrc refsrc 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE / 2} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE} {REF_PERIOD})",
            "rref refsrc ref 200"]


def cells_text(behavioural=()):
    """The loop's cells, with the named ones swapped for their behavioural copies."""
    text = spice.cells(TRANSISTOR_CELLS)
    for name in behavioural:
        start = text.lower().find(f".subckt {name} ")
        if start < 0:
            raise spice.SimulationError(f"cell {name} is missing from the netlist")
        end = text.lower().index(f".ends", start)
        text = text[:start] + text[text.index("\n", end) + 1:]
        text += "\n" + (BEHAVE / f"{name}.sp").read_text()
    return text


def pll_line(band, ratio):
    code = bits(pump_code(ratio), 4)
    ports = ["ref", "pfd_en", "win", "win2", *map(level, code), "vdd", *map(level, bits(band, 3)), "ring_en",
             *map(level, bits(ratio - 8, 3)), "div_rst", "fb", "0", "0", "0", "0", "0", "pre_done", "vdd", "vdd",
             "ck0", "ck90", "ck180", "ck270", "vdd", "wdog_ck", "v1", "v2", "v3", "v4", "v5", "vctl", "vz", "vdd", "0"]
    return ["vsupply vdd 0 {vdd}", "xpll " + " ".join(ports) + " pll",
            *(f"cload{phase} ck{phase} 0 20f" for phase in (0, 90, 180, 270))]


# ---- oscillator and divider fit, on transistors ----

def fit(state, ratio, folder):
    """Frequency at two control levels, and the delay from ring start to the first feedback edge."""
    points = []
    for index, vctl in enumerate((state["vctl"] - FIT_SPAN, state["vctl"] + FIT_SPAN)):
        stop = 8e-9
        body = ["vsupply vdd 0 {vdd}", f"vctl vctl 0 {vctl}", *step("en", 0.5e-9), *step("rst", 0.5e-9, rising=False),
                "xring vctl en " + " ".join(map(level, bits(state["band"], 3))) + " r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring",
                "xdiv r0 " + " ".join(map(level, bits(ratio - 8, 3))) + " rst fb vdd 0 div",
                "xobuf r0 r2 r4 r6 vdd vdd ck0 ck90 ck180 ck270 vdd 0 obuf",
                *(f"cload{phase} ck{phase} 0 20f" for phase in (0, 90, 180, 270)),
                *(f"cw{net} {net} 0 {{cwire}}" for net in ("r0", "r1", "r2", "r3", "r4", "r5", "r6", "r7")),
                OPTIONS]
        save = ["v(r0)", "v(fb)"]
        run = folder / f"fit{index}"
        run.mkdir(exist_ok=True)
        spice.run("fit", "\n".join(body) + "\n" + spice.control(f"tran 1p {stop} 0 {STEP}", save),
                  ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"], folder=run)
        data = measure.load(run / "wave.txt")
        half = spice.corner()["vdd"] / 2
        ring = measure.crossings(data["time"], data["v(r0)"], half)
        feedback = measure.crossings(data["time"], data["v(fb)"], half)
        if feedback.size < 2:
            raise measure.MeasureError(f"fit at vctl {vctl:.3f}: {feedback.size} feedback edges")
        points.append({"vctl": vctl, "freq": measure.frequency(ring, start=2e-9), "first_fb": feedback[0] - 0.5e-9,
                       "delay": float(feedback[1] - ring[ring <= feedback[1]][-1])})
    low, high = points
    freq = (low["freq"] + high["freq"]) / 2
    return {"f0": freq, "kv": (high["freq"] - low["freq"]) / (high["vctl"] - low["vctl"]) / freq,
            "vmid": state["vctl"], "first_fb": (low["first_fb"] + high["first_fb"]) / 2,
            "div_delay": (low["delay"] + high["delay"]) / 2}


# ---- settling run ----

def settle_deck(state, ratio, fitted, cycles):
    """Behavioural oscillator and divider; the first feedback edge START_OFFSET after its reference edge."""
    judged = FIRST_EDGE + 3 * REF_PERIOD
    # the behavioural ring starts a quarter cycle before its first rising edge, and the divider counts
    # from the second, since its reset is released through a flip-flop on the falling edge
    start = judged + START_OFFSET - fitted["div_delay"] - 1.25 / fitted["f0"]
    release = judged - 1e-9
    stop = FIRST_EDGE + cycles * REF_PERIOD + 1e-9
    lines = [*reference(), *step("ring_en", start), *step("pfd_en", release), *step("div_rst", start, rising=False),
             *pll_line(state["band"], ratio),
             f".param ring_f0={fitted['f0']:.6e} ring_kv={fitted['kv']:.6f} ring_vmid={fitted['vmid']:.6f} ring_phase0=-0.25",
             f".param div_n={ratio} div_high={ratio // 2} div_delay={fitted['div_delay']:.4e}",
             f".ic v(vctl)={state['vctl']} v(vz)={state['vz']}", OPTIONS]
    save = ["v(ref)", "v(fb)", "v(vctl)", "v(vz)"]
    return "\n".join(lines) + "\n" + spice.control(f"save {' '.join(save)}\ntran 1p {stop} 0 {STEP}", save), release, stop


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
    reference_edges = reference_edges[(reference_edges > start) & (reference_edges < stop - 1e-9)]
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


# ---- lock run, every block on transistors ----

def lock_deck(state, ratio, fitted, cycles):
    """Started in lock: the first feedback edge LOCK_OFFSET after its reference edge."""
    judged = FIRST_EDGE + 2 * REF_PERIOD
    start = judged + LOCK_OFFSET - fitted["first_fb"]
    stop = judged + cycles * REF_PERIOD + 1e-9
    lines = [*reference(), *step("ring_en", start), *step("pfd_en", judged - 1e-9), *step("div_rst", start, rising=False),
             *pll_line(state["band"], ratio), f".ic v(vctl)={state['vctl']} v(vz)={state['vz']}", OPTIONS]
    save = ["v(ref)", "v(fb)", "v(vctl)", "v(vz)", "v(xpll.r0)", "v(ck0)", "i(vsupply)"]
    return "\n".join(lines) + "\n" + spice.control(f"save {' '.join(save)}\ntran 1p {stop} 0 {STEP}", save), judged, stop


def judge_lock(data, judged, stop, ratio, vdd):
    time = data["time"]
    half = vdd / 2
    reference_edges = measure.crossings(time, data["v(ref)"], half)
    reference_edges = reference_edges[(reference_edges > judged - 1e-9) & (reference_edges < stop - 1e-9)]
    feedback = measure.crossings(time, data["v(fb)"], half)
    ring = measure.crossings(time, data["v(xpll.r0)"], half)
    if feedback.size < 4 or reference_edges.size < 4:
        raise measure.MeasureError(f"lock run: {feedback.size} feedback and {reference_edges.size} reference edges")
    counts = [int(np.count_nonzero((ring > first) & (ring <= second))) for first, second in zip(feedback[1:], feedback[2:])]
    errors = measure.phase_errors(reference_edges, feedback)
    vctl_at = [float(np.interp(edge, time, data["v(vctl)"])) for edge in reference_edges]
    window = feedback[1], feedback[-1]
    return {"count": counts, "errors_ps": errors * 1e12,
            "correction_mv": (vctl_at[1] - vctl_at[0]) * 1e3,
            "power_mw": measure.average_power(time, -data["i(vsupply)"], vdd, *window) * 1e3,
            "fout_ghz": measure.frequency(feedback[1:], *window) * ratio / 1e9}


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
        import preset
        state = preset.preset(RATIO, folder=folder / "preset", search="replicas")
        print("* preset deck: replica search over bands, one conversion, precharge and ring on transistors")
        print(f"preset_err_pct = {state['err_pct']:.3f}")
        print(f"preset_swing_mv = {state['swing_mv']:.2f}")
        print(f"preset_band = {state['band']}")
        print(f"preset_conversions = {state['conversions']}")
    print(f"{mark}start_vctl = {state['vctl']:.4f}")

    fit_folder = folder / "fit"
    fit_folder.mkdir(exist_ok=True)
    fitted = fit(state, RATIO, fit_folder)
    print(f"* oscillator fit on transistors: {fitted['f0'] / 1e9:.4f} GHz at {fitted['vmid']:.4f} V, "
          f"Kvco {fitted['kv']:.3f} f/V, divider delay {fitted['div_delay'] * 1e12:.1f} ps")

    settle_folder = folder / "settle"
    settle_folder.mkdir(exist_ok=True)
    body, start, stop = settle_deck(state, RATIO, fitted, options.cycles)
    spice.run("settle", body, ["pll"], folder=settle_folder, minutes=60, netlist=cells_text(BEHAVIOURAL))
    settled = judge_settling(measure.load(settle_folder / "wave.txt"), start, stop, RATIO)
    print("* settling run: pfd, cp, cpbias, lf, ladder, pre and wdog on transistors; ring, div and obuf behavioural")
    for name in ("start_err_ps", "fout_ghz"):
        print(f"{mark}{name} = {settled[name]:.4g}")
    if settled["settle_ns"] is None:
        print(f"* the edge error is still outside {TOLERANCE * 1e12:.0f} ps at the end of the settling run")
    else:
        print(f"{mark}settle_ns = {settled['settle_ns']:.4g}")
    if settled["start_err_ps"] < 500:
        raise SystemExit(f"error: starting phase error {settled['start_err_ps']:.0f} ps is under 0.5 ns")
    icp = agreement.pump_current(pump_code(RATIO))
    step_err = agreement.step_err_pct(settled["errors"], settled["errors"][0], fitted["f0"], fitted["kv"], fitted["vmid"],
                                      settled["start_vctl"], settled["start_vz"], RATIO, icp)
    print(f"* model agreement: the Python loop model against the settling run, pump {icp * 1e6:.2f} uA")
    print(f"{mark}step_err_pct = {step_err:.2f}")

    lock_folder = folder / "lock"
    lock_folder.mkdir(exist_ok=True)
    # the lock run starts at the control voltage that the transistor fit gives for N x 250 MHz
    target = fitted["vmid"] + (RATIO * 0.25e9 / fitted["f0"] - 1) / fitted["kv"]
    body, judged, stop = lock_deck({**state, "vctl": target, "vz": target}, RATIO, fitted, LOCK_CYCLES)
    spice.run("lock", body, ["pll"], folder=lock_folder, minutes=40, netlist=cells_text())
    locked = judge_lock(measure.load(lock_folder / "wave.txt"), judged, stop, RATIO, corner["vdd"])
    print(f"* lock run: every loop block on transistors, started in lock at {target:.4f} V")
    print(f"* lock run edge errors (ps): {' '.join(f'{error:.1f}' for error in locked['errors_ps'])}")
    print(f"{mark}lock_run_fout_ghz = {locked['fout_ghz']:.4g}")
    print(f"{mark}lock_run_count = {min(locked['count'])}")
    print(f"{mark}lock_run_correction_mv = {locked['correction_mv']:.3f}")

    # The power row is taken at 3.75 GHz, and the settling run's error counts only where the lock
    # run confirms the divide count and the sign of the correction on transistors.
    if abs(locked["fout_ghz"] / (RATIO * 0.25) - 1) < 0.02:
        print(f"{mark}power_mw = {locked['power_mw']:.4g}")
    else:
        print(f"* no power figure: the lock run ran at {locked['fout_ghz']:.4g} GHz")
    if set(locked["count"]) == {RATIO} and locked["correction_mv"] > 0:
        print(f"{mark}lock_err_ps = {settled['lock_err_ps']:.4g}")
    else:
        print(f"* no lock error figure: the lock run counted {locked['count']} and moved vctl by "
              f"{locked['correction_mv']:.3f} mV")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        spice.fail(str(error))
