"""Divider and watchdog testbench: every ratio at the ring's fastest rate and at 2 GHz, first edge after release, power."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import ring  # noqa: E402
import spice  # noqa: E402

CELLS = ["div23", "div", "wdog"]
PUMP_CELLS = ["cpbias", "cp"]
RATIOS = range(8, 16)

# The fastest clock the loop can give the divider is the ring's top band at the pump's upper
# compliance, taken as the highest vctl at which the up current of a table code is still within
# COMPLIANCE_DROP of its value at mid-range. A tighter reading would clock the divider slower.
COMPLIANCE_DROP = 0.10
PUMP_MID = 0.35
PUMP_STEP = 0.005
TOP_BAND = 7

# The ring starts from its stopped operating point, where the band plates sit above their running
# level, and en rises at ring.ENABLE. The plates settle with a time constant of about 5 ns, so the
# window reads the ring fast (about 1 % at ss), which errs on the divider's side. From zero (uic, as
# in bench ring) they start below and read it up to 0.5 % slow. The run fails if the ring is still
# speeding up in its window by more than SPEEDUP_ALLOWED.
RING_SETTLE = 1.2e-9
RING_WINDOW = 1.2e-9
RING_STEP = 1e-12

# At the top rate every ratio runs for its release count and two whole periods, the clock held low
# before it starts as the stopped ring holds it. The low ratios run in their own deck, which stops
# earlier. A 2 ps step moved no feedback edge by more than 0.2 ps against 1 ps (tt, 5.83 GHz).
TOP_GROUPS = ((8, 9, 10, 11), (12, 13, 14, 15))
TOP_PERIODS = 2
TOP_STEPS = ("2p", "1p")

# At the lowest target, 8 x 250 MHz, the clock is held high before it starts. The ratios are those
# where no cell, each cell alone or every cell swallows, each for its release count and one whole
# period.
LOW_GHZ = 2.0
LOW_RATIOS = (8, 9, 10, 12, 15)
LOW_PERIODS = 1
LOW_STEPS = ("5p", "3p", "2p")

# The kit's models can stall ngspice on the clock driver's edges ("timestep too small"), and which
# edge depends on the step history: the low sweep stalls at 5 ps at ff and runs at 3 ps. A stalled
# sweep is repeated at the next smaller step, and one that stalls at every step fails.
STALL = re.compile(r"timestep too small", re.I)

POWER_GHZ = 3.75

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


def ratio_errors(results, periods):
    """Count of cases with fewer than periods feedback periods or one that is not exactly its ratio;
    results maps (rate, N) to the counts."""
    errors = 0
    for (_, ratio), counts in results.items():
        if len(counts) < periods or any(count != ratio for count in counts):
            errors += 1
    return errors


def fastest(tops):
    """The code whose compliance is highest, and that compliance, from {code: vctl}."""
    if not tops:
        raise measure.MeasureError("no pump code to take a compliance from")
    code = max(tops, key=tops.get)
    return code, tops[code]


def table_codes():
    """The pump codes of pll_ctrl's table, in rising order."""
    text = (spice.ROOT / "rtl" / "pll_ctrl.sv").read_text()
    return sorted(set(agreement.model_bench().logic_parameters(text)["CODE_TABLE"].values()))


def compliance(vctl, current, drop=COMPLIANCE_DROP):
    """Highest vctl up to which the current stays within drop of its value at the sweep's first point (V)."""
    vctl, current = np.asarray(vctl, float), np.asarray(current, float)
    if vctl.shape != current.shape or vctl.size < 2 or np.any(np.diff(vctl) <= 0):
        raise measure.MeasureError("the pump sweep needs two or more points in rising vctl")
    if not np.all(np.isfinite(current)) or current[0] <= 0:
        raise measure.MeasureError("the pump sources no current at the start of its sweep")
    floor = (1 - drop) * current[0]
    below = np.nonzero(current < floor)[0]
    if below.size == 0:
        raise measure.MeasureError(f"the current holds up to {vctl[-1]:.3f} V, the end of the sweep")
    k = below[0]
    return float(np.interp(floor, [current[k], current[k - 1]], [vctl[k], vctl[k - 1]]))


def pump_top(here, codes):
    """{code: upper compliance (V)} of the pump sourcing at each code, from mid-range to vdd."""
    vdd = here["vdd"]
    low = PUMP_MID * vdd / 0.70
    lines = [f"vsup vdd 0 {vdd}", f"vhold vctl 0 {low:.5f}"]
    for code in codes:
        nets = " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5))
        lines += [f"xbias{code} vdd ib{code} vdd 0 cpbias",
                  f"xcp{code} vdd 0 0 vdd {nets} out{code} ib{code} vdd 0 cp",
                  f"vsense{code} vctl out{code} 0"]
    save = [f"i(vsense{code})" for code in codes]
    body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(
        f"dc vhold {low:.5f} {vdd + PUMP_STEP / 2:.5f} {PUMP_STEP}", save, data="pump_top.txt")
    folder = spice.workdir("div")
    spice.run("pump_top", body, PUMP_CELLS, folder=folder)
    wave = measure.load(folder / "pump_top.txt")
    scale = [name for name in wave if name not in save]
    if len(scale) != 1 or any(name not in wave for name in save):
        raise measure.MeasureError(f"the pump sweep has the vectors {sorted(wave)}")
    # the sense source's current runs from vctl into the pump's output
    return {code: compliance(wave[scale[0]], -wave[f"i(vsense{code})"]) for code in codes}


# On the settled ring the two halves read up to 2e-5 apart, either way (tt and ss, scaled ring).
SPEEDUP_ALLOWED = 1e-3


def settling_from_above(rising, start, stop):
    """Frequency over the first and the second half of the window (Hz); fails where the second is
    higher by more than SPEEDUP_ALLOWED, since the window would then read the ring slow."""
    middle = (start + stop) / 2
    first, second = measure.frequency(rising, start, middle), measure.frequency(rising, middle, stop)
    if second > first * (1 + SPEEDUP_ALLOWED):
        raise measure.MeasureError(f"the ring speeds up from {first:.5g} to {second:.5g} Hz in its window")
    return first, second


def ring_rate(here, vctl):
    """Frequency (Hz) and swing (V) of the ring in its top band at vctl, with the divider and buffers on
    it as in bench ring, and the frequency in each half of the window."""
    loads, cells = ring.load_lines()
    start = ring.ENABLE + RING_SETTLE
    stop = start + RING_WINDOW
    lines = ["vring vdd 0 {vdd}", "vloads vload 0 {vdd}", "vss vss 0 0", f"vctl vctl 0 {vctl:.5f}",
             f"ven ensrc 0 pwl(0 0 {ring.ENABLE:.4e} 0 {ring.ENABLE + ring.EDGE:.4e} {{vdd}})", "Ren ensrc en 1k",
             f"Xring vctl en {ring.band_pins(TOP_BAND)} p0 p1 p2 p3 p4 p5 p6 p7 vdd vss ring",
             *[f"Cw{k} p{k} vss {{cwire}}" for k in range(8)], *loads, OPTIONS]
    save = ["v(p0)", "i(vring)"]
    body = "\n".join(lines) + "\n" + spice.control(f"tran {RING_STEP:.3e} {stop:.4e} 0 {RING_STEP:.3e}", save,
                                                   data="ring_top.txt")
    folder = spice.workdir("div")
    spice.run("ring_top", body, ring.RING + cells, folder=folder)
    wave = measure.load(folder / "ring_top.txt")
    time, signal = wave["time"], wave["v(p0)"]
    figures = ring.window_figures(time, signal, wave["i(vring)"], here["vdd"], start, stop)
    halves = settling_from_above(measure.crossings(time, signal, here["vdd"] / 2), start, stop)
    return figures["freq"], figures["low"], figures["high"], halves


def sweep(rate_ghz, ratios, periods, here, steps, stopped_high):
    """One divider per ratio on one clock, for the release count and periods more; returns {N: counts},
    {N: release delay}, {N: first edge error} and the maximum step of the run that finished."""
    vdd = here["vdd"]
    period = 1e-9 / rate_ghz
    stop = START + ((periods + 1) * max(ratios) + 1) * period
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0"] + clock_lines(period, vdd, stopped_high) + reset_lines(vdd)
    for ratio in ratios:
        lines.append(f"Xdiv{ratio} ck {code_pins(ratio)} rst fb{ratio} vdd vss div")
        lines += load_lines(ratio, f"fb{ratio}")
    save = ["v(ck)", "v(rst)"] + [f"v(fb{ratio})" for ratio in ratios]
    name = f"div_{rate_ghz:.4g}ghz_n{min(ratios)}".replace(".", "p")
    folder = spice.workdir("div")
    for step in steps:
        analysis = f"tran 1p {stop:.4g} 0 {step}"
        body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(analysis, save, data=f"{name}.txt")
        try:
            spice.run(name, body, CELLS, folder=folder)
            break
        except spice.SimulationError as error:
            if not STALL.search(str(error)) or step == steps[-1]:
                raise
    wave = measure.load(folder / f"{name}.txt")
    time = wave["time"]
    clock = measure.crossings(time, wave["v(ck)"], vdd / 2)
    clock_falling = measure.crossings(time, wave["v(ck)"], vdd / 2, rising=False)
    release = measure.crossings(time, wave["v(rst)"], vdd / 2, rising=False)
    if release.size != 1:
        raise measure.MeasureError(f"{name}: {release.size} falling edges on rst, one expected")
    counts, delays, errors = {}, {}, {}
    for ratio in ratios:
        feedback = measure.crossings(time, wave[f"v(fb{ratio})"], vdd / 2)
        counts[ratio] = ratio_counts(clock, feedback)
        delays[ratio] = release_delay(clock, feedback, release[0])
        errors[ratio] = first_edge_error(clock, clock_falling, feedback, release[0], ratio, period)
    return counts, delays, errors, step


def power(here):
    """Divider supply power at 3.75 GHz and N = 15, and the watchdog's frequency and power."""
    vdd = here["vdd"]
    period = 1e-9 / POWER_GHZ
    ratio = max(RATIOS)
    stop = START + (3 * ratio + 2) * period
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
    if feedback.size < 3:
        raise measure.MeasureError(f"{feedback.size} feedback edges in the power run, three needed")
    # the supply sources deliver current out of their positive node, so ngspice reads it negative
    divider = -measure.average_power(time, wave["i(vdiv)"], vdd, feedback[1], feedback[2])

    watchdog = measure.crossings(time, wave["v(wck)"], vdd / 2)
    watchdog = watchdog[watchdog > RELEASE + 1e-9]
    if watchdog.size < 3:
        raise measure.MeasureError(f"{watchdog.size} watchdog edges, three or more needed")
    rate = measure.frequency(watchdog)
    watchdog_power = -measure.average_power(time, wave["i(vwdog)"], vdd, watchdog[0], watchdog[-1])
    return divider, rate, watchdog_power


def main():
    here = spice.corner()
    results, delay_errors, first_errors = {}, 0, {}
    try:
        tops = pump_top(here, table_codes())
        code, vctl = fastest(tops)
        top, low, high, halves = ring_rate(here, vctl)
        top = max(top, halves[1])
        print(f"* pump compliance {', '.join(f'code {key} {value:.4f} V' for key, value in tops.items())}")
        print(f"* ring band {TOP_BAND} at {vctl:.4f} V (code {code}): {top * 1e-9:.4f} GHz, "
              f"{halves[0] * 1e-9:.4f} then {halves[1] * 1e-9:.4f} GHz, p0 from {low:.3f} to {high:.3f} V")
        top_cpu = cpu_seconds()

        errors = 0
        sweeps = [(top * 1e-9, group, TOP_PERIODS, TOP_STEPS, False) for group in TOP_GROUPS]
        sweeps.append((LOW_GHZ, LOW_RATIOS, LOW_PERIODS, LOW_STEPS, True))
        for rate, ratios, periods, steps, stopped_high in sweeps:
            counts, delay, first, step = sweep(rate, ratios, periods, here, steps, stopped_high)
            print(f"* {rate:.4g} GHz, ratios {min(ratios)} to {max(ratios)}: run at a {step} step")
            errors += ratio_errors({(rate, ratio): value for ratio, value in counts.items()}, periods)
            delay_errors += sum(delay[ratio] != ratio for ratio in ratios)
            first_errors.update({(rate, ratio): value for ratio, value in first.items()})
            for ratio in ratios:
                print(f"* {rate:.4g} GHz ratio {ratio}: periods {' '.join(map(str, counts[ratio]))}, "
                      f"release delay {delay[ratio]}, first edge error {first[ratio] * 1e12:.1f} ps")
        sweep_cpu = cpu_seconds()
        divider, rate, watchdog_power = power(here)
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        spice.fail(str(error))

    print(f"pump_top_v = {vctl:.4f}")
    print(f"top_ghz = {top * 1e-9:.4f}")
    print(f"ratio_errors = {errors}")
    print(f"rst_delay_errors = {delay_errors}")
    (worst_rate, worst_ratio), worst_error = worst(first_errors)
    print(f"* first edge error worst at {worst_rate:.4g} GHz, ratio {worst_ratio}")
    print(f"first_edge_err_ps = {worst_error * 1e12:.1f}")
    print(f"power_uw = {divider * 1e6:.2f}")
    print(f"wdog_ghz = {rate * 1e-9:.4f}")
    print(f"wdog_period_ps = {1e12 / rate:.1f}")
    print(f"wdog_power_uw = {watchdog_power * 1e6:.2f}")
    total = cpu_seconds()
    print(f"cpu_top_s = {top_cpu:.1f}")
    print(f"cpu_sweep_s = {sweep_cpu - top_cpu:.1f}")
    print(f"cpu_power_s = {total - sweep_cpu:.1f}")
    print(f"cpu_s = {total:.1f}")


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


if __name__ == "__main__":
    main()
