"""Ring testbench: band coverage and overlap, converter window, gain per band, power at 3.75 GHz."""

import json
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

RING = ["vco_bias", "vco_cell", "ring"]
BANDS = range(8)
RATIOS = range(8, 16)
REFERENCE = 250e6
POWER_TARGET = 3.75e9

# Control levels: the ends of the control range, then V1 and V5 of the ladder, which scale with vdd
RANGE = (0.20, 0.50)
LADDER = (0.25, 0.45)

# Each level settles for SETTLE after vctl steps, then is measured over CYCLES periods of a low guess
# of its frequency, which always holds one whole cycle of p0, rising or falling. Band 0 takes its
# guess from SLOWEST and SPEEDUP, every later band the band below it as measured, since a band with
# fewer capacitors in runs faster at every level. The first level starts one guessed period after
# the enable, which is about how long the ring takes to start.
ENABLE = 0.1e-9
SETTLE = 0.15e-9
SLOWEST = {"ss": 1.1e9, "tt": 1.3e9, "ff": 1.4e9}
SPEEDUP = [1.0, 1.0, 1.3, 1.3]
CYCLES = 1.6
EDGE = 10e-12
TAIL = 20e-12

# Trap at a step that gives each band at least STEPS points a period at its top, guessed as TOP_STEP
# times the top of the band below (band 0: TOP_FIRST times its SLOWEST guess), and no more than
# LONGEST_STEP. A run whose top gets under MIN_STEPS points a period runs again at STEPS points for
# the top it showed, and fails if it is still under (band 0 at ss and -40 C outruns the slow
# corner's guess). Against 1 ps, 88 points read band 7 at 0.50 V at tt 0.04 % slow and 59 points
# 0.12 % slow; band 0 at 6 ps (96 points) read within 0.03 % of 2 ps. At ff trap stalls on the ring
# cells' load devices above 2.5 ps (band 0 stopped at 6 ps), as in the preset and loop benches.
STEPS = 88
MIN_STEPS = 80
RETRIES = 1
TOP_STEP = 1.4
TOP_FIRST = 2.2
LONGEST_STEP = {"ff": 2.5e-12}
LONGEST_OTHER = 6e-12

POWER_TOLERANCE = 0.005
POWER_TRIES = 3
POWER_WINDOW = 1.0e-9
POWER_STEP = 3e-12


def levels(vdd):
    """vctl 0.20, V1, V5 and 0.50 V at this supply, in rising order."""
    return [RANGE[0], LADDER[0] * vdd / 0.7, LADDER[1] * vdd / 0.7, RANGE[1]]


def band_pins(band):
    return " ".join("vdd" if band >> bit & 1 else "vss" for bit in range(3))


def staircase(values, begins, edge=EDGE):
    """PWL points that hold values[k] from begins[k] to begins[k + 1], stepping with linear edges."""
    if len(begins) != len(values) + 1 or np.any(np.diff(begins) <= edge):
        raise measure.MeasureError("the staircase needs one more boundary than levels, each hold longer than an edge")
    points = [(0.0, values[0])]
    for index, value in enumerate(values):
        if index:
            points.append((begins[index] + edge, value))
        points.append((begins[index + 1], value))
    return " ".join(f"{time:.5e} {value:.4f}" for time, value in points)


def load_lines():
    """The divider on p0 and the output buffers on p0 p2 p4 p6, with the cells they need; a missing
    cell fails, since nothing stands in for it.

    The divider is held in reset and the buffers are cleared with the gate closed, so every node of
    the deck has a defined level while the ring is stopped. Their input stages still switch, and
    the ring runs within 0.005 % of its rate with both loads running."""
    missing = [name for name in ("div23", "div", "obuf") if not spice.has_cell(name)]
    if missing:
        raise measure.MeasureError(f"the ring's loads are not built: {', '.join(missing)} missing")
    lines = ["Xdiv p0 vload vload vload vload fb vload vss div", "Cfb fb vss 1f",
             "Xobuf p0 p2 p4 p6 vss vss ck0 ck90 ck180 ck270 vload vss obuf"]
    lines += [f"Cout{phase} ck{phase} vss 20f" for phase in (0, 90, 180, 270)]
    return lines, ["div23", "div", "obuf"]


def deck(band, vctl_points, stop, step, loads, data):
    # Every run starts from zero (uic), so the divider and buffers need no operating point. The bank
    # lines start low as well and reach their level about 0.2 ns after the supply.
    return "\n".join([
        "vring vdd 0 {vdd}",
        "vloads vload 0 {vdd}",
        "vss vss 0 0",
        f"vctl vctl 0 pwl({vctl_points})",
        f"ven ensrc 0 pwl(0 0 {ENABLE:.4e} 0 {ENABLE + EDGE:.4e} {{vdd}})",
        "Ren ensrc en 1k",
        f"Xring vctl en {band_pins(band)} p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring",
        *[f"Cw{k} p{k} vss {{cwire}}" for k in range(8)],
        *loads,
        spice.control(f"tran {step:.3e} {stop + TAIL:.4e} 0 {step:.3e} uic", ["v(p0)", "i(vring)"], data),
    ])


def cycle_frequency(rising, falling, start, stop):
    """Mean frequency over the whole cycles between start and stop, from rising to rising and from
    falling to falling edge (Hz); a window of 1.5 periods always holds one of either."""
    cycles = span = 0.0
    for edges in (rising, falling):
        edges = np.asarray(edges, float)
        edges = edges[(edges >= start) & (edges <= stop)]
        if edges.size >= 2:
            cycles += edges.size - 1
            span += edges[-1] - edges[0]
    if not cycles:
        raise measure.MeasureError(f"no whole cycle between {start:g} and {stop:g} s")
    return cycles / span


def window_figures(time, signal, current, vdd, start, stop):
    """Frequency and swing over one window, and ring power over its whole cycles."""
    rising = measure.crossings(time, signal, vdd / 2)
    falling = measure.crossings(time, signal, vdd / 2, rising=False)
    keep = (time >= start) & (time <= stop)
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 2:
        inside = falling[(falling >= start) & (falling <= stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"no whole cycle between {start:g} and {stop:g} s")
    return {"freq": cycle_frequency(rising, falling, start, stop), "high": float(signal[keep].max()),
            "low": float(signal[keep].min()),
            "power": measure.average_power(time, -current, vdd, inside[0], inside[-1])}


def duty_cycle(rising, falling, start, stop):
    """Mean high time over mean period of the whole cycles between start and stop."""
    rising = np.asarray(rising, float)
    rising = rising[(rising >= start) & (rising <= stop)]
    if rising.size < 3:
        raise measure.MeasureError(f"{rising.size} rising edges in the window, three or more needed")
    falling = np.asarray(falling, float)
    after = np.searchsorted(falling, rising[:-1])
    if np.any(after >= falling.size):
        raise measure.MeasureError("a cycle has no falling edge")
    high = falling[after] - rising[:-1]
    period = np.diff(rising)
    if np.any(high >= period):
        raise measure.MeasureError("a cycle has no falling edge before the next rise")
    return float(high.mean() / period.mean())


def band_figures(table):
    """fmin, fmax and the smallest overlap of adjacent bands from {band: [f(0.20), f(V1), f(V5), f(0.50)]}."""
    if sorted(table) != list(BANDS):
        raise measure.MeasureError(f"bands {sorted(table)} measured, 0 to 7 needed")
    # The band search assumes that a higher band runs faster at every level.
    for band in BANDS[:-1]:
        for level, (slow, fast) in enumerate(zip(table[band], table[band + 1])):
            if fast <= slow:
                raise measure.MeasureError(f"band {band + 1} runs no faster than band {band} at level {level}")
    overlaps = {}
    for band in BANDS[:-1]:
        top, bottom = table[band][-1], table[band + 1][0]
        overlaps[f"b{band}-b{band + 1}"] = 100 * (top - bottom) / bottom
    _, overlap = measure.worst(overlaps, smallest=True)
    return table[0][0], table[7][-1], overlap


def window_margin(table, ratios=RATIOS):
    """Worst over ratios of the best band's margin of N x 250 MHz inside [f(V1), f(V5)] (%)."""
    margins = {}
    for ratio in ratios:
        target = ratio * REFERENCE
        margins[f"N{ratio}"] = max(100 * min(table[band][2] / target - 1, 1 - table[band][1] / target)
                                   for band in table)
    return measure.worst(margins, smallest=True)


def best_band(table, target):
    """The band whose converter window holds the target with the most margin."""
    return max(table, key=lambda band: min(table[band][2] / target - 1, 1 - table[band][1] / target))


def vctl_for(vctls, freqs, target):
    """Control voltage giving the target, interpolated on a measured curve that must rise."""
    vctls, freqs = np.asarray(vctls, float), np.asarray(freqs, float)
    if np.any(np.diff(vctls) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("frequency does not rise with vctl")
    if not freqs[0] <= target <= freqs[-1]:
        raise measure.MeasureError(f"{target:g} Hz lies outside {freqs[0]:g} to {freqs[-1]:g} Hz")
    return float(np.interp(target, freqs, vctls))


def guesses(below, corner_name):
    """Low guesses of the band's frequency at each level: the band below as measured, else SLOWEST."""
    if below is not None:
        return list(below)
    bottom = SLOWEST.get(corner_name, min(SLOWEST.values()))
    return [bottom * factor for factor in SPEEDUP]


def time_step(below, corner_name):
    """Maximum time step for the band, from a high guess of its top frequency."""
    if below is None:
        top = TOP_FIRST * SLOWEST.get(corner_name, min(SLOWEST.values()))
    else:
        top = TOP_STEP * below[-1]
    return min(LONGEST_STEP.get(corner_name, LONGEST_OTHER), 1 / (STEPS * top))


def holds(guess):
    """Time at each level: SETTLE, then CYCLES periods of its guessed frequency."""
    return [SETTLE + CYCLES / frequency for frequency in guess]


def sweep_band(band, vctls, vdd, loads, cells, folder, below=None, corner_name="tt"):
    """One run through the control levels; returns the figures of each level and the time step."""
    guess = guesses(below, corner_name)
    if len(guess) != len(vctls):
        raise measure.MeasureError(f"{len(guess)} guesses for {len(vctls)} levels")
    step = time_step(below, corner_name)
    begins = ENABLE + 1 / guess[0] + np.concatenate(([0.0], np.cumsum(holds(guess))))
    stop = begins[-1]
    name = f"ring_b{band}"
    for _ in range(RETRIES + 1):
        body = deck(band, staircase(vctls, begins), stop, step, loads, f"{name}.txt")
        spice.run(name, body, RING + cells, folder=folder)
        wave = measure.load(folder / f"{name}.txt")
        figures = [window_figures(wave["time"], wave["v(p0)"], wave["i(vring)"], vdd, begins[index] + SETTLE,
                                  begins[index + 1]) for index in range(len(vctls))]
        top = max(level["freq"] for level in figures)
        points = 1 / (step * top)
        if points >= MIN_STEPS:
            return figures, step
        step = 1 / (STEPS * top)
    raise measure.MeasureError(f"band {band}: {points:.0f} time steps a period at its top, "
                               f"{MIN_STEPS} needed")


def power_point(band, vctl, vdd, loads, cells, folder):
    """Frequency, power, swing and duty cycle at one band and control voltage."""
    start = ENABLE + 1 / POWER_TARGET + SETTLE
    stop = start + POWER_WINDOW
    name = "ring_power"
    body = deck(band, f"0 {vctl:.4f} {stop:.4e} {vctl:.4f}", stop, POWER_STEP, loads, f"{name}.txt")
    spice.run(name, body, RING + cells, folder=folder)
    wave = measure.load(folder / f"{name}.txt")
    time, signal = wave["time"], wave["v(p0)"]
    figures = window_figures(time, signal, wave["i(vring)"], vdd, start, stop)
    figures["duty"] = duty_cycle(measure.crossings(time, signal, vdd / 2),
                                 measure.crossings(time, signal, vdd / 2, rising=False), start, stop)
    return figures


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    here = spice.corner()
    vdd = here["vdd"]
    folder = spice.workdir("ring")
    loads, cells = load_lines()

    # bands in rising order, each timed from the one below
    vctls = levels(vdd)
    runs, steps, below = {}, {}, None
    for band in BANDS:
        runs[band], steps[band] = sweep_band(band, vctls, vdd, loads, cells, folder, below, here["name"])
        below = [point["freq"] for point in runs[band]]
    table = {band: [point["freq"] for point in runs[band]] for band in BANDS}
    sweep_cpu = cpu_seconds()

    fmin, fmax, overlap = band_figures(table)
    worst_ratio, margin = window_margin(table)
    target_band = best_band(table, POWER_TARGET)
    target_vctl = vctl_for(vctls, table[target_band], POWER_TARGET)
    gain = (table[target_band][2] - table[target_band][1]) / (vctls[2] - vctls[1])
    for tries in range(1, POWER_TRIES + 1):
        point = power_point(target_band, target_vctl, vdd, loads, cells, folder)
        if abs(point["freq"] / POWER_TARGET - 1) < POWER_TOLERANCE:
            break
        target_vctl += (POWER_TARGET - point["freq"]) / gain
    else:
        raise measure.MeasureError(f"no control voltage within {POWER_TOLERANCE:.1%} of {POWER_TARGET:g} Hz")

    print(f"fmin_ghz = {fmin / 1e9:.4f}")
    print(f"fmax_ghz = {fmax / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"window_margin_pct = {margin:.2f}")
    print(f"window_worst_ratio = {int(worst_ratio[1:])}")
    for band in BANDS:
        kvco = (table[band][2] - table[band][1]) / (vctls[2] - vctls[1])
        print(f"kvco_b{band}_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"power_band = {target_band}")
    print(f"power_vctl_v = {target_vctl:.4f}")
    print(f"power_freq_ghz = {point['freq'] / 1e9:.4f}")
    print(f"power_mw = {point['power'] * 1e3:.4f}")
    every = [figures for band in BANDS for figures in runs[band]] + [point]
    print(f"swing_low_v = {max(figures['low'] for figures in every):.4f}")
    print(f"swing_high_v = {min(figures['high'] for figures in every):.4f}")
    print(f"duty_pct = {100 * point['duty']:.2f}")
    print(f"power_runs = {tries}")

    record = {"corner": here["name"], "vdd": vdd, "vctl": vctls, "loads": ["div in reset", "obuf cleared"],
              "step_s": {str(band): steps[band] for band in BANDS},
              "freq_hz": {str(band): table[band] for band in BANDS},
              "power_w": {str(band): [figures["power"] for figures in runs[band]] for band in BANDS},
              "power_point": {"band": target_band, "vctl": target_vctl, "freq_hz": point["freq"],
                              "power_w": point["power"]}}
    (folder / "ring_bands.json").write_text(json.dumps(record, indent=1) + "\n")
    total = cpu_seconds()
    print(f"cpu_sweep_s = {sweep_cpu:.1f}")
    print(f"cpu_power_s = {total - sweep_cpu:.1f}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, KeyError, ValueError) as error:
        spice.fail(str(error))
