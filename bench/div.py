"""Divider and watchdog testbench: every ratio at two clock rates, first edge after release, supply power."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["div23", "div", "wdog"]
RATIOS = range(8, 16)
# clock cycles from release to the first feedback edge, at the top ratio
RELEASE_CYCLES = max(RATIOS)

# Highest ring frequency the divider must follow at each corner (GHz)
TOP_GHZ = {"tt": 5.4, "ss": 3.9, "ff": 5.4}
LOW_GHZ = 2.0
POWER_GHZ = 3.75

PERIODS = 2

RELEASE = 0.2e-9

# Every node gets a 10 GOhm shunt, so the operating point converges at -40 C, where the inner nodes of
# the stacks float with almost no leakage. It draws under 0.1 nA a node.
OPTIONS = ".options rshunt=1e10"
START = 0.4e-9
EDGE = 20e-12


def code_pins(ratio):
    """p0 p1 p2 tied to the rails for a ratio of 8 to 15."""
    value = ratio - 8
    return " ".join("vdd" if value >> bit & 1 else "vss" for bit in range(3))


def clock_lines(period, vdd, stopped_high=True):
    """A pulse source behind two inverters of kit size, held at one level until START like a disabled ring."""
    first, second = (vdd, 0) if stopped_high else (0, vdd)
    return [f"vclk clksrc 0 pulse({first} {second} {START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
            "Nclk1n clk1 clksrc vss vss nmos_rvt l=21n nfin=3",
            "Nclk1p clk1 clksrc vdd vdd pmos_rvt l=21n nfin=3",
            "Nclk2n ck clk1 vss vss nmos_rvt l=21n nfin=6",
            "Nclk2p ck clk1 vdd vdd pmos_rvt l=21n nfin=6",
            "Cwclk1 clk1 vss {cwire}", "Cwck ck vss {cwire}"]


def reset_lines(vdd):
    return [f"vrst rstsrc 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + EDGE} 0)", "Rrst rstsrc rst 1k"]


def load_lines(tag, node):
    """The detector's input inverter on fb."""
    return [f"Nload{tag}n load{tag} {node} vss vss nmos_lvt l=21n nfin=2",
            f"Nload{tag}p load{tag} {node} vdd vdd pmos_lvt l=21n nfin=2",
            f"Cwload{tag} load{tag} vss {{cwire}}"]


def ratio_counts(clock, feedback):
    """Rising clock edges in each feedback period, from just after one fb edge up to the next."""
    clock, feedback = np.asarray(clock, float), np.asarray(feedback, float)
    if feedback.size < 2:
        raise measure.MeasureError(f"{feedback.size} feedback edges, two or more needed")
    if clock.size == 0 or clock[0] > feedback[0]:
        raise measure.MeasureError("the clock starts after the first feedback edge")
    counts = np.diff(np.searchsorted(clock, feedback, side="right"))
    return [int(count) for count in counts]


def release_delay(clock, feedback, release):
    """Rising clock edges after release up to and including the one that raised fb first."""
    clock, feedback = np.asarray(clock, float), np.asarray(feedback, float)
    feedback = feedback[feedback > release]
    if feedback.size == 0:
        raise measure.MeasureError("no feedback edge after release")
    return int(np.count_nonzero((clock > release) & (clock <= feedback[0])))


def first_edge_error(rising, falling, feedback, release, ratio, period):
    """First feedback edge after release less the ideal, ratio periods after the clock's first edge of either sense (s)."""
    rising, falling, feedback = (np.asarray(edges, float) for edges in (rising, falling, feedback))
    starts = [edges[edges > release][0] for edges in (rising, falling) if np.any(edges > release)]
    if not starts:
        raise measure.MeasureError("no clock edge after release")
    feedback = feedback[feedback > release]
    if feedback.size == 0:
        raise measure.MeasureError("no feedback edge after release")
    return float(feedback[0] - (min(starts) + ratio * period))


def worst(values):
    """Key and signed value of the largest magnitude in a mapping."""
    if not values:
        raise measure.MeasureError("no values to pick a worst from")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def ratio_errors(results):
    """Count of cases whose every feedback period is not exactly its ratio; results maps (rate, N) to counts."""
    errors = 0
    for (_, ratio), counts in results.items():
        if len(counts) < PERIODS or any(count != ratio for count in counts):
            errors += 1
    return errors


def sweep(rate_ghz, here, step, stopped_high):
    """Eight dividers, one per ratio, on one clock; returns {N: counts}, {N: release delay} and {N: first edge error}."""
    vdd = here["vdd"]
    period = 1e-9 / rate_ghz
    stop = START + (PERIODS * max(RATIOS) + RELEASE_CYCLES + 3) * period
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"] + clock_lines(period, vdd, stopped_high) + reset_lines(vdd)
    for ratio in RATIOS:
        lines.append(f"Xdiv{ratio} ck {code_pins(ratio)} rst fb{ratio} vdd vss div")
        lines += load_lines(ratio, f"fb{ratio}")
    save = ["v(ck)", "v(rst)"] + [f"v(fb{ratio})" for ratio in RATIOS]
    name = f"div_{rate_ghz:g}ghz".replace(".", "p")
    analysis = f"tran 1p {stop:.4g} 0 {step}"
    body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(analysis, save, data=f"{name}.txt")
    folder = spice.workdir("div")
    spice.run(name, body, CELLS, folder=folder)
    wave = measure.load(folder / f"{name}.txt")
    time = wave["time"]
    clock = measure.crossings(time, wave["v(ck)"], vdd / 2)
    clock_falling = measure.crossings(time, wave["v(ck)"], vdd / 2, rising=False)
    release = measure.crossings(time, wave["v(rst)"], vdd / 2, rising=False)
    if release.size != 1:
        raise measure.MeasureError(f"{name}: {release.size} falling edges on rst, one expected")
    counts, delays, errors = {}, {}, {}
    for ratio in RATIOS:
        feedback = measure.crossings(time, wave[f"v(fb{ratio})"], vdd / 2)
        counts[ratio] = ratio_counts(clock, feedback)
        delays[ratio] = release_delay(clock, feedback, release[0])
        errors[ratio] = first_edge_error(clock, clock_falling, feedback, release[0], ratio, period)
    return counts, delays, errors


def power(here):
    """Divider supply power at 3.75 GHz and N = 15, and the watchdog's frequency and power."""
    vdd = here["vdd"]
    period = 1e-9 / POWER_GHZ
    ratio = max(RATIOS)
    stop = START + (RELEASE_CYCLES + 4 * ratio + 2) * period
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"vdiv vdiv 0 {vdd}", f"vwdog vwdog 0 {vdd}",
             f"ven ensrc 0 pwl(0 0 {RELEASE} 0 {RELEASE + EDGE} {vdd})", "Ren ensrc en 1k"]
    lines += clock_lines(period, vdd) + reset_lines(vdd)
    lines += [f"Xdiv ck {code_pins(ratio)} rst fb vdiv vss div"] + load_lines("fb", "fb")
    lines += ["Xwdog en wck vwdog vss wdog"] + load_lines("wdog", "wck")
    save = ["v(fb)", "v(wck)", "i(vdiv)", "i(vwdog)"]
    body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(f"tran 1p {stop:.4g}", save, data="div_power.txt")
    folder = spice.workdir("div")
    spice.run("div_power", body, CELLS, folder=folder)
    wave = measure.load(folder / "div_power.txt")
    time = wave["time"]

    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2)
    feedback = feedback[feedback > START]
    if feedback.size < 4:
        raise measure.MeasureError(f"{feedback.size} feedback edges in the power run, four needed")
    # the supply sources deliver current out of their positive node, so ngspice reads it negative
    divider = -measure.average_power(time, wave["i(vdiv)"], vdd, feedback[1], feedback[-1])

    watchdog = measure.crossings(time, wave["v(wck)"], vdd / 2)
    watchdog = watchdog[watchdog > RELEASE + 1e-9]
    if watchdog.size < 3:
        raise measure.MeasureError(f"{watchdog.size} watchdog edges, three or more needed")
    rate = measure.frequency(watchdog)
    watchdog_power = -measure.average_power(time, wave["i(vwdog)"], vdd, watchdog[0], watchdog[-1])
    return divider, rate, watchdog_power


def main():
    here = spice.corner()
    if here["name"] not in TOP_GHZ:
        spice.fail(f"no top clock rate for corner {here['name']}")
    results, delay_errors, first_errors = {}, 0, {}
    try:
        # The slow sweep only checks the count, so it may take 2 ps steps between edges. The two sweeps
        # hold the clock at opposite levels before it starts, as a stopped ring might.
        for rate, step, stopped_high in ((TOP_GHZ[here["name"]], "1p", True), (LOW_GHZ, "2p", False)):
            counts, delay, first = sweep(rate, here, step, stopped_high)
            results.update({(rate, ratio): value for ratio, value in counts.items()})
            delay_errors += sum(delay[ratio] != ratio for ratio in RATIOS)
            first_errors.update({(rate, ratio): value for ratio, value in first.items()})
            for ratio in RATIOS:
                periods = " ".join(map(str, counts[ratio]))
                print(f"* {rate:g} GHz ratio {ratio}: periods {periods}, release delay {delay[ratio]}, "
                      f"first edge error {first[ratio] * 1e12:.1f} ps")
            ratio, value = worst(first)
            print(f"* {rate:g} GHz: worst first edge error {value * 1e12:.1f} ps at ratio {ratio}")
        divider, rate, watchdog_power = power(here)
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.fail(str(error))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* ngspice cpu {used.ru_utime + used.ru_stime:.0f} s")
    print(f"top_ghz = {TOP_GHZ[here['name']]:g}")
    print(f"ratio_errors = {ratio_errors(results)}")
    print(f"rst_delay_errors = {delay_errors}")
    (worst_rate, worst_ratio), worst_error = worst(first_errors)
    print(f"* first edge error worst at {worst_rate:g} GHz, ratio {worst_ratio}")
    print(f"first_edge_err_ps = {worst_error * 1e12:.1f}")
    print(f"power_uw = {divider * 1e6:.2f}")
    print(f"wdog_ghz = {rate * 1e-9:.4f}")
    print(f"wdog_power_uw = {watchdog_power * 1e6:.2f}")


if __name__ == "__main__":
    main()
