"""Closed loop on transistors, started from the preset deck's codes and voltages with a phase error."""

import argparse
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

RATIO = 15
REF_PERIOD = 4e-9
REF_CYCLES = 90                 # run length in reference cycles
LAST = 20                       # cycles judged for lock and power
START_OFFSET = 0.6e-9           # first feedback edge after its reference edge, the starting phase error
TOLERANCE = 25e-12              # lock_typical limit, for the settling time
DIV_LATENCY = 1                 # ring cycles from the divider's reset release to its first edge
STEP = "2p"                     # maximum time step; 133 steps a 3.75 GHz cycle
LOOP_CELLS = ["pfd", "cp", "cpbias", "lf", "ladder", "pre", "ring", "div", "obuf", "wdog"]
BEHAVE = Path(__file__).resolve().parent / "behave"


def pump_code(ratio):
    """First-cut pump code, flat over ratios since Kvco follows frequency."""
    return 12


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def level(bit):
    return "vdd" if bit else "0"


def loop_deck(state, ratio, cycles, latency, extra=()):
    """The transistor loop: pll.sp at the preset state, the first feedback edge START_OFFSET after a reference edge.

    The divider's first edge comes latency ring cycles after its reset falls, so the ring starts that much
    ahead of the chosen reference edge, and the PFD is released a nanosecond before that edge."""
    first_edge = 1e-9
    judged = first_edge + 3 * REF_PERIOD
    start = judged + START_OFFSET - latency / (ratio * 0.25e9)
    release = judged - 1e-9
    stop = first_edge + cycles * REF_PERIOD + 1e-9
    band = bits(state["band"], 3)
    divide = bits(ratio - 8, 3)
    code = bits(pump_code(ratio), 4)
    ports = ["ref", "pfd_en", "win", "win2", *map(level, code), "vdd", *map(level, band), "ring_en",
             *map(level, divide), "div_rst", "fb", "0", "0", "0", "0", "0", "pre_done", "vdd", "vdd",
             "ck0", "ck90", "ck180", "ck270", "vdd", "wdog_ck", "v1", "v2", "v3", "v4", "v5", "vctl", "vz",
             "vdd", "0"]
    edge = 25e-12
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vrefsrc refsrc 0 pulse(0 {{vdd}} {first_edge - edge / 2} {edge} {edge} {REF_PERIOD / 2 - edge} {REF_PERIOD})",
        "rref refsrc ref 200",
        f"venable enable 0 pwl(0 0 {start} 0 {start + edge} {{vdd}})",
        "renring enable ring_en 1k",
        f"vrelease release 0 pwl(0 0 {release} 0 {release + edge} {{vdd}})",
        "renpfd release pfd_en 1k",
        f"vreset reset 0 pwl(0 {{vdd}} {start} {{vdd}} {start + edge} 0)",
        "rreset reset div_rst 1k",
        "xpll " + " ".join(ports) + " pll",
        "cload0 ck0 0 20f",
        "cload90 ck90 0 20f",
        "cload180 ck180 0 20f",
        "cload270 ck270 0 20f",
        f".ic v(vctl)={state['vctl']} v(vz)={state['vz']}",
        ".option method=trap",
        *extra,
    ]
    save = ["v(ref)", "v(fb)", "v(vctl)", "v(vz)", "v(ck0)", "i(vsupply)"]
    body = "\n".join(lines) + "\n" + spice.control(f"save {' '.join(save)}\ntran 1p {stop} 0 {STEP}", save)
    return body, release, stop


def judge(data, start, stop, ratio):
    """Lock error, settling, frequency and power from the loop's waveforms."""
    time = data["time"]
    half = data["v(ref)"].max() / 2
    reference = measure.crossings(time, data["v(ref)"], half)
    feedback = measure.crossings(time, data["v(fb)"], half)
    reference = reference[(reference > start) & (reference < stop - 1e-9)]
    if reference.size < LAST + 5:
        raise measure.MeasureError(f"{reference.size} reference edges after the start")
    errors = measure.phase_errors(reference, feedback)
    window = reference[-LAST - 1], reference[-1]
    supply = -data["i(vsupply)"]
    return {
        "lock_err_ps": abs(measure.worst_error(reference, feedback, LAST)) * 1e12,
        "start_err_ps": errors[0] * 1e12,
        "settle_ns": measure.settling_time(reference, feedback, TOLERANCE, start) * 1e9,
        "fout_ghz": measure.frequency(feedback, *window) * ratio / 1e9,
        "power_mw": measure.average_power(time, supply, data["vdd"], *window) * 1e3,
        "errors": errors,
        "reference": reference,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--behave", default="", help="cells taken behavioural, for closing the loop by stages")
    parser.add_argument("--start", default="", help="band,vctl,vz instead of the preset deck, for hand runs")
    parser.add_argument("--cycles", type=int, default=REF_CYCLES)
    options = parser.parse_args()
    hand = bool(options.behave or options.start)
    mark = "* " if hand else ""
    corner = spice.corner()
    folder = spice.workdir("loop")

    if options.start:
        band, vctl, vz = options.start.split(",")
        state = {"band": int(band), "vctl": float(vctl), "vz": float(vz)}
    else:
        import preset
        state = preset.preset(RATIO)
        print(f"preset_err_pct = {state['err_pct']:.3f}")
        print(f"preset_swing_mv = {state['swing_mv']:.2f}")
        print(f"preset_band = {state['band']}")
        print(f"preset_conversions = {state['conversions']}")
    print(f"{mark}start_vctl = {state['vctl']:.4f}")

    if options.behave:
        names = options.behave.split(",")
        print(f"* behavioural cells: {', '.join(names)}")
        cells = "\n".join(((BEHAVE if name in names else spice.ROOT / "spice") / f"{name}.sp").read_text()
                          for name in LOOP_CELLS)
    else:
        cells = spice.cells(LOOP_CELLS)
    extra = [f".param iu=3u pfd_reset=40p ring_f0={RATIO * 0.25e9} ring_kv=1.0 ring_vmid={state['vctl']} ring_phase0=0",
             f".param div_n={RATIO} div_high={RATIO // 2} div_delay=20p"] if options.behave else []
    latency = 1 if "div" in options.behave.split(",") else DIV_LATENCY
    body, start, stop = loop_deck(state, RATIO, options.cycles, latency, extra)
    spice.run("loop", body, ["pll"], folder=folder, minutes=25, netlist=cells)
    data = measure.load(folder / "wave.txt")
    data["vdd"] = corner["vdd"]
    figures = judge(data, start, stop, RATIO)
    for name in ("lock_err_ps", "power_mw", "settle_ns", "start_err_ps", "fout_ghz"):
        print(f"{mark}{name} = {figures[name]:.4g}")
    if abs(figures["start_err_ps"]) < 500:
        raise SystemExit(f"error: starting phase error {figures['start_err_ps']:.0f} ps is under 0.5 ns")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError) as error:
        spice.fail(str(error))
