"""Loop model at one corner: blocks measured on transistors, fitted, and the real-number loop run around the logic."""

import argparse
import math
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the project root goes first so that the model package wins over this script's own name
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import precharge  # noqa: E402
import spice  # noqa: E402
from model import loop  # noqa: E402

# after the model package, because div puts bench/ first on the path
import div as div_bench  # noqa: E402
import rnloop  # noqa: E402

BANDS = range(8)
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
# each step leaves at least two periods at 0.9 GHz after the ring has followed vctl
FIRST_NS = 2.5
HOLD_NS = 2.8
SKIP_NS = 0.6
# Trap at 5 ps stalls on the loaded ring (time step too small), so the sweep runs gear, at 4 ps
# since 5 ps stalls at ff, and the point nearest 3.75 GHz is checked against trap at 1 ps. At 5 ps
# the two differed by 1 % at tt and 2.4 % at ss, which moves Kvco and the bandwidth by about as
# much, so 3 % is allowed.
STEP, METHOD = "4p", "gear"
CHECK_STEP, CHECK_METHOD = "1p", "trap"
CHECK_TOLERANCE = 0.03
RING_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"]

PUMP_CELLS = ["cpbias", "cp"]
PUMP_SWEEP = (0.15, 0.55, 0.01)

PRESET_ERROR = 0.10
SETTLE_CYCLES = 250
# ladder levels V1, V2, V4 and V5 at 0.70 V, which scale with vdd
V1, V2, V4, V5 = 0.25, 0.30, 0.40, 0.45
# precharge from each end of the control range to the farther of the taps V1 (code 8) and V5 (code 9)
TAP_V1, TAP_V5 = 8, 9
SPAN_LOW, SPAN_HIGH = 0.20, 0.50

PFD_CELLS = ["pfd", "cpbias", "cp"]
DIV_RATE = 3.75e9

# W and 2W of spice/pfd.sp at each corner, the smallest over seeds 1 and 2 and both signs, as bench
# pfdcp printed them (doc/notes/pfd-lean-redesign.md). A window sweep costs more than this whole bench.
WINDOWS = {"tt": (51e-12, 102e-12), "ss": (69e-12, 144e-12), "ff": (33e-12, 72e-12)}

# replicas against the main ring in the two lock sweeps
OFFSETS = (0.05, -0.05)


def level(bit):
    return "vdd" if bit else "0"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ---- ring ----

def staircase(levels, first_ns, hold_ns):
    """PWL of vctl: the first level for first_ns, then each for hold_ns, with 20 ps steps."""
    points = [f"0 {levels[0]}"]
    for index, value in enumerate(levels[1:]):
        edge = first_ns + index * hold_ns
        points.append(f"{edge}n {levels[index]} {edge + 0.02}n {value}")
    return " ".join(points), first_ns + (len(levels) - 1) * hold_ns


def ring_deck(band, levels, step, method, extra=(), save=("v(r0)", "v(r4)"), stop=None):
    """The ring in one band with its divider and output buffers as load, vctl stepped through levels.

    extra lines go into the deck, and stop (ns) overrides the staircase's length."""
    pwl, length = staircase(levels, FIRST_NS, HOLD_NS)
    stop = length if stop is None else stop
    code = " ".join(level(bit) for bit in bits(band, 3))
    lines = [
        "vsupply vdd 0 {vdd}",
        f"vctl vctl 0 pwl({pwl})",
        "venable enable 0 pwl(0 0 0.1n 0 0.12n {vdd})",
        precharge.driver("en", "enable", "en").strip(),
        f"xring vctl en {code} r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring",
        "* The divider is held in reset. Its clock input stage still switches, so the ring sees its",
        "* real load, while the TSPC cells behind it, which stall a 5 ps step, stay quiet.",
        "xdiv r0 vdd vdd vdd vdd fb vdd 0 div",
        "* output buffers cleared and closed",
        "xobuf r0 r2 r4 r6 0 0 ck0 ck90 ck180 ck270 vdd 0 obuf",
        *(f"cload{index} {name} 0 20f" for index, name in enumerate(("ck0", "ck90", "ck180", "ck270"))),
        *(f"cwire{index} r{index} 0 {{cwire}}" for index in range(8)),
        "* A 1 TOhm shunt on every node (under 1 pA) keeps the time step from collapsing on static nets.",
        f".option method={method} rshunt=1e12",
        *extra,
    ]
    return "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop}n 0 {step}", save), stop


def ring_frequencies(band, levels=LEVELS, step=STEP, method=METHOD):
    """Ring frequency (Hz) at each vctl level of one band, from the differential p0 - p4 rising edges."""
    name = f"ring_band{band}_{step}"
    folder = spice.workdir("model") / name
    folder.mkdir(parents=True, exist_ok=True)
    body, _ = ring_deck(band, levels, step, method)
    spice.run(name, body, RING_CELLS, folder=folder, minutes=20)
    wave = measure.load(folder / "wave.txt")
    return level_frequencies(wave, len(levels))


def level_frequencies(wave, count):
    """Frequency on each step of the staircase, skipping SKIP_NS after each change of vctl (Hz)."""
    edges = measure.crossings(wave["time"], wave["v(r0)"] - wave["v(r4)"], 0.0)
    result = []
    for index in range(count):
        stop = (FIRST_NS + index * HOLD_NS) * 1e-9
        start = stop - (FIRST_NS if index == 0 else HOLD_NS) * 1e-9 + SKIP_NS * 1e-9
        result.append(measure.frequency(edges, start, stop))
    if wave["time"][-1] < stop - 1e-12:
        raise measure.MeasureError(f"the run ends at {wave['time'][-1]:g} s, before its last step")
    return np.array(result)


# ---- pump ----

def pump_deck(codes):
    """For each code one pump held up and one held down, each with its own bias, on a swept vctl."""
    lines = ["vsupply vdd 0 {vdd}", f"vctl vctl 0 {PUMP_SWEEP[0]}"]
    for code in codes:
        code_nets = " ".join(level(bit) for bit in bits(code, 5))
        for side, switches in (("up", "vdd 0 0 vdd"), ("dn", "0 vdd vdd 0")):
            lines += [f"xbias_{side}{code} vdd ib_{side}{code} vdd 0 cpbias",
                      f"xcp_{side}{code} {switches} {code_nets} out_{side}{code} ib_{side}{code} vdd 0 cp",
                      f"vsense_{side}{code} vctl out_{side}{code} 0"]
    # gates of the unused bank units float at DC; the 1 TOhm shunt gives them a path
    lines.append(".option rshunt=1e12")
    save = [f"i(vsense_{side}{code})" for code in codes for side in ("up", "dn")]
    low, high, step = PUMP_SWEEP
    analysis = f"dc vctl {low} {high + step / 2} {step}"
    return "\n".join(lines) + "\n" + spice.control(analysis, save), save


def pump_currents(codes):
    """Up and down pump currents (A) against vctl for each code: {code: (vctl, up, down)}."""
    folder = spice.workdir("model") / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    body, _ = pump_deck(codes)
    spice.run("pump", body, PUMP_CELLS, folder=folder, minutes=10)
    return pump_table(measure.load(folder / "wave.txt"), codes)


def pump_table(wave, codes):
    """{code: (vctl, up, down)} from the sweep of pump_deck, both currents positive (A)."""
    save = [f"i(vsense_{side}{code})" for code in codes for side in ("up", "dn")]
    missing = [name for name in save if name not in wave]
    if missing:
        raise measure.MeasureError(f"pump sweep lacks {', '.join(missing[:3])}")
    scale = [name for name in wave if name not in save]
    if len(scale) != 1:
        raise measure.MeasureError(f"pump sweep has {len(scale)} scale columns")
    vctl = wave[scale[0]]
    expected = round((PUMP_SWEEP[1] - PUMP_SWEEP[0]) / PUMP_SWEEP[2]) + 1
    if vctl.size != expected:
        raise measure.MeasureError(f"pump sweep has {vctl.size} points, {expected} expected")
    result = {}
    for code in codes:
        # the sense source's current runs from vctl into the pump's output
        up = -wave[f"i(vsense_up{code})"]
        down = wave[f"i(vsense_dn{code})"]
        if np.any(up <= 0) or np.any(down <= 0):
            raise measure.MeasureError(f"code {code}: the pump does not source up and sink down over the sweep")
        result[code] = (vctl, up, down)
    return result


def icp_at(currents, vctl):
    """{code: mean of up and down current at vctl} from pump_currents."""
    return {code: float(np.interp(vctl, sweep, (up + down) / 2)) for code, (sweep, up, down) in currents.items()}


# ---- precharge ----

def precharge_runs(vdd):
    """Precharge from the bottom of the control range up to V5 and from the top down to V1.

    Returns {"up": (start, tap level, result), "down": ...} with result as precharge.precharge gives it."""
    runs = {}
    for side, tap, start in (("up", TAP_V5, SPAN_LOW), ("down", TAP_V1, SPAN_HIGH)):
        folder = spice.workdir("model") / f"precharge_{tap}"
        folder.mkdir(parents=True, exist_ok=True)
        result = precharge.precharge(tap, start, start, name=f"precharge_{tap}", folder=folder)
        if not result["done"] or result["time_ns"] is None:
            raise measure.MeasureError(f"precharge to tap {tap} from {start} V never finished")
        runs[side] = (start, precharge.tap_level(tap, vdd), result)
    return runs


def precharge_fit(runs, capacitance):
    """pre_model's current (A) and overshoot past the tap (V) for each direction.

    The current moves the filter's whole capacitance from the start to where the run settled in the
    time from go to done, so the model's done comes when the run's did."""
    values = {}
    for side, (start, goal, result) in runs.items():
        sign = 1.0 if goal > start else -1.0
        moved = sign * (result["level"] - start)
        seconds = (result["time_ns"] or 0.0) * 1e-9
        if moved <= 0 or seconds <= 0:
            raise measure.MeasureError(f"the {side} precharge moved {moved:.3f} V in {seconds * 1e9:.2f} ns")
        values[f"pre.i_{side}"] = capacitance * moved / seconds
        values[f"pre.over_{side}"] = sign * (result["level"] - goal)
    return values


# ---- detector and divider ----

def pfd_reset(code, vdd):
    """Mean width of the up and down pulses (s) with ref and fb aligned, the pump as load."""
    if not all(spice.has_cell(cell) for cell in PFD_CELLS):
        raise measure.MeasureError(f"the netlist lacks one of {', '.join(PFD_CELLS)}")
    period = 1 / loop.F_REF
    code_nets = " ".join(level(bit) for bit in bits(code, 5))
    lines = ["vsupply vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
             precharge.driver("ref", "clock", "ref").strip(), precharge.driver("fb", "clock", "fb").strip(),
             "* released after the start, as the logic releases it, so that its latches start cleared",
             "ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})",
             "xpfd ref fb en up upb dn dnb win win2 vdd 0 pfd", "xbias vdd ib vdd 0 cpbias",
             f"xcp up upb dn dnb {code_nets} vctl ib vdd 0 cp", f"vctl vctl 0 {0.35 * vdd / 0.70:.4f}",
             ".option method=trap rshunt=1e12"]
    stop = 1e-9 + 4 * period
    folder = spice.workdir("model") / "pfd"
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4e} 0 2p", ["v(up)", "v(dn)"])
    spice.run("pfd", body, PFD_CELLS, folder=folder, minutes=15)
    wave = measure.load(folder / "wave.txt")
    return pulse_width(wave, vdd, 1e-9 + period)


# The window flags compare the window line's taps w5 (W) and w9 (2W), which start on the first of
# the two edges, with the start of the reset (rs0 falling), which follows the later edge. A flag is
# raised when the tap turns first, so each threshold is the tap's delay from the first edge less the
# reset's delay from the later one. One run holds a cycle with fb late and one with fb early by SKEW,
# which is past 2W at every corner, so each cycle shows the whole line.
SKEW = 200e-12
WINDOW_NODES = ("v(ref)", "v(fb)", "v(xpfd.w5)", "v(xpfd.w9)", "v(xpfd.rs0)")


def detector_windows(vdd, code=7):
    """W and 2W of the detector (s), the smaller of fb late and fb early, from one run at two skews."""
    if not all(spice.has_cell(cell) for cell in PFD_CELLS):
        raise measure.MeasureError(f"the netlist lacks one of {', '.join(PFD_CELLS)}")
    period = 1 / loop.F_REF
    first = 1e-9 + period
    edges = {"ref": [first, first + period], "fb": [first + SKEW, first + period - SKEW]}
    lines = ["vsupply vdd 0 {vdd}"]
    for name, times in edges.items():
        points = ["0 0"]
        for edge in times:
            points += [f"{edge - 10e-12:.5e} 0", f"{edge + 10e-12:.5e} {{vdd}}", f"{edge + period / 2 - 10e-12:.5e} {{vdd}}",
                       f"{edge + period / 2 + 10e-12:.5e} 0"]
        lines.append(f"v{name}src {name}src 0 pwl({' '.join(points)})")
        lines.append(precharge.driver(name, f"{name}src", name).strip())
    code_nets = " ".join(level(bit) for bit in bits(code, 5))
    lines += ["* released after the start, as the logic releases it, so that its latches start cleared",
              "ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})",
              "xpfd ref fb en up upb dn dnb win win2 vdd 0 pfd", "xbias vdd ib vdd 0 cpbias",
              f"xcp up upb dn dnb {code_nets} vctl ib vdd 0 cp", f"vctl vctl 0 {0.35 * vdd / 0.70:.4f}",
              ".option method=trap rshunt=1e12"]
    stop = first + 1.5 * period
    folder = spice.workdir("model") / "window"
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4e} 0 2p", list(WINDOW_NODES))
    spice.run("window", body, PFD_CELLS, folder=folder, minutes=15)
    return window_thresholds(measure.load(folder / "wave.txt"), vdd, first - period / 2)


def window_thresholds(wave, vdd, after):
    """(W, 2W) in seconds from a run of detector_windows: for each of its two cycles, each tap's
    rise after the earlier input edge less the fall of rs0 after the later one; the smaller of the
    two cycles."""
    missing = [name for name in WINDOW_NODES if name not in wave]
    if missing:
        raise measure.MeasureError(f"the window run lacks {', '.join(missing)}")
    time = wave["time"]
    half = vdd / 2

    def edges(name, rising=True):
        found = measure.crossings(time, wave[name], half, rising)
        return found[found > after]

    reference, feedback = edges("v(ref)"), edges("v(fb)")
    taps = {tap: edges(f"v(xpfd.{tap})") for tap in ("w5", "w9")}
    resets = edges("v(xpfd.rs0)", rising=False)
    if reference.size != 2 or feedback.size != 2 or resets.size != 2 or any(found.size != 2 for found in taps.values()):
        raise measure.MeasureError(f"the window run shows {reference.size} ref, {feedback.size} fb, "
                                   f"{resets.size} reset and {[found.size for found in taps.values()]} tap edges, "
                                   "two of each expected")
    found = {tap: [] for tap in taps}
    for cycle in range(2):
        earlier, later = sorted((reference[cycle], feedback[cycle]))
        if not later < resets[cycle]:
            raise measure.MeasureError(f"cycle {cycle}: the reset starts before the later edge")
        for tap, rises in taps.items():
            if not earlier < rises[cycle]:
                raise measure.MeasureError(f"cycle {cycle}: {tap} turns before the earlier edge")
            found[tap].append((rises[cycle] - earlier) - (resets[cycle] - later))
    windows = min(found["w5"]), min(found["w9"])
    if not 0 < windows[0] < windows[1]:
        raise measure.MeasureError(f"window thresholds {windows[0] * 1e12:.1f} and {windows[1] * 1e12:.1f} ps are not "
                                   "two rising positive delays")
    return windows


def pulse_width(wave, vdd, after):
    """Mean width (s) of the up and down pulses that start after the given time."""
    widths = []
    for name in ("v(up)", "v(dn)"):
        if name not in wave:
            raise measure.MeasureError(f"the detector run lacks {name}")
        rises = measure.crossings(wave["time"], wave[name], vdd / 2)
        falls = measure.crossings(wave["time"], wave[name], vdd / 2, rising=False)
        rises = rises[rises > after]
        if rises.size < 2:
            raise measure.MeasureError(f"{name}: {rises.size} pulses after {after * 1e9:g} ns, two needed")
        for rise in rises:
            later = falls[falls > rise]
            if later.size == 0:
                raise measure.MeasureError(f"{name}: a pulse never ends")
            widths.append(later[0] - rise)
    return float(np.mean(widths))


def divider_run(vdd):
    """The divider at N = 15 on a 3.75 GHz clock that starts as its reset is released.

    Returns the delay from the clock edge that raises fb to fb (s), and the count of that edge after
    the release for the first feedback edge."""
    period = 1 / DIV_RATE
    ratio = 15
    stop = div_bench.START + (3 * ratio + 2) * period
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", *div_bench.clock_lines(period, vdd), *div_bench.reset_lines(vdd),
             f"xdiv ck {div_bench.code_pins(ratio)} rst fb vdd vss div", *div_bench.load_lines("fb", "fb"),
             div_bench.OPTIONS]
    folder = spice.workdir("model") / "div"
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4g} 0 1p", ["v(ck)", "v(rst)", "v(fb)"])
    spice.run("div", body, ["div23", "div"], folder=folder, minutes=15)
    wave = measure.load(folder / "wave.txt")
    return divider_delay(wave, vdd, ratio)


def divider_delay(wave, vdd, ratio):
    """(delay s, count of the clock edge after the release that gives the first feedback edge)."""
    time = wave["time"]
    clock = measure.crossings(time, wave["v(ck)"], vdd / 2)
    release = measure.crossings(time, wave["v(rst)"], vdd / 2, rising=False)
    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2)
    if release.size != 1:
        raise measure.MeasureError(f"{release.size} falling edges on rst, one expected")
    clock, feedback = clock[clock > release[0]], feedback[feedback > release[0]]
    if feedback.size < 2:
        raise measure.MeasureError(f"{feedback.size} feedback edges after the release, two needed")
    first = int(np.count_nonzero(clock <= feedback[0]))
    delays = []
    for index, edge in enumerate(feedback):
        cause = first - 1 + index * ratio
        if cause >= clock.size or clock[cause] > edge:
            raise measure.MeasureError(f"feedback edge {index} does not follow every {ratio} clock edges")
        delays.append(edge - clock[cause])
    if np.ptp(delays) > 0.25 / DIV_RATE:
        raise measure.MeasureError(f"the divider's delay moves by {np.ptp(delays) * 1e12:.0f} ps between edges")
    return float(np.mean(delays)), first


# ---- fitted parameters ----

def spice_number(text):
    """A SPICE number with an optional scale suffix (4k, 1.25p, 20e-12)."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise measure.MeasureError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match[1]) * scale[match[2]]


def filter_values(text):
    """R, C1 and C2 of lf at unit scale, from its subcircuit text: {"r", "c1", "c2"}."""
    patterns = {"r": r"^r\w*\s+vctl\s+vz\s+\{\s*(\S+?)\s*\*\s*rscale\s*\}",
                "c1": r"^c\w*\s+vz\s+vss\s+\{\s*(\S+?)\s*\*\s*cscale\s*\}",
                "c2": r"^c\w*\s+vctl\s+vss\s+\{\s*(\S+?)\s*\*\s*cscale\s*\}"}
    cells = re.findall(r"^\.subckt\s+lf\s.*?^\.ends", text, re.I | re.M | re.S)
    if len(cells) != 1:
        raise measure.MeasureError(f"{len(cells)} definitions of lf, one expected")
    values = {}
    for name, pattern in patterns.items():
        found = re.findall(pattern, cells[0], re.I | re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"lf has {len(found)} devices that read as {name}, one expected")
        values[name] = spice_number(found[0])
        if values[name] <= 0:
            raise measure.MeasureError(f"lf's {name} is not positive")
    return values


# ---- boost path of the filter ----

# vz levels at 0.70 V for the boost resistance, moved with vdd; the gate's on-resistance rises
# towards either end of the control range
BOOST_LEVELS = (0.20, 0.275, 0.35, 0.425, 0.50)
BOOST_PROBE = 0.01


def boost_deck(levels, vdd):
    """lf with boost high, vz held at each level and vctl BOOST_PROBE above it, one copy a level."""
    lines = ["vsupply vdd 0 {vdd}"]
    for index, level_0 in enumerate(levels):
        vz = level_0 * vdd / 0.70
        lines += [f"xlf{index} vctl{index} vz{index} vdd vdd 0 lf",
                  f"vz{index} vz{index} 0 {vz:.5f}", f"vctl{index} vctl{index} 0 {vz + BOOST_PROBE:.5f}"]
    lines.append(".option rshunt=1e12")
    save = [f"i(vctl{index})" for index in range(len(levels))]
    return "\n".join(lines) + "\n" + spice.control("op", save), save


def boost_resistance(vdd):
    """The filter's resistance from vctl to vz with boost high (Ohm), the mean over BOOST_LEVELS, and
    the resistance at each level."""
    folder = spice.workdir("model") / "boost"
    folder.mkdir(parents=True, exist_ok=True)
    body, save = boost_deck(BOOST_LEVELS, vdd)
    spice.run("boost", body, ["lf"], folder=folder, minutes=5)
    return boost_values(measure.load(folder / "wave.txt"), save)


def boost_values(wave, save):
    """(mean, [each]) resistance (Ohm) from the currents of boost_deck's probes."""
    missing = [name for name in save if name not in wave]
    if missing:
        raise measure.MeasureError(f"the boost run lacks {', '.join(missing)}")
    each = []
    for name in save:
        # the probe's current runs from its + node through the filter, so it is negative
        current = -float(np.asarray(wave[name]).ravel()[-1])
        if not math.isfinite(current) or current <= 0:
            raise measure.MeasureError(f"{name}: {current!r} A does not flow from vctl to vz")
        each.append(BOOST_PROBE / current)
    return float(np.mean(each)), each


def band_tables(measured):
    """f (Hz) and df/dvctl (Hz/V) at LEVELS for every band, and the bands filled in.

    measured maps band to its measured frequencies. A band that no search visits is not run, and
    stands in as the nearest measured band scaled by the mean step between bands, so that the model
    is defined there. Returns ({band: (f, d)}, {band: (nearest, factor)})."""
    done = sorted(measured)
    if len(done) < 2:
        raise measure.MeasureError(f"{len(done)} bands measured, two needed to fill the others")
    middle = LEVELS.index(0.35)
    step = math.exp(np.polyfit(done, np.log([measured[band][middle] for band in done]), 1)[0])
    if not step > 1:
        raise measure.MeasureError(f"the bands step by {step:.3f}, so a higher band is not faster")
    tables, filled = {}, {}
    for band in BANDS:
        if band in measured:
            curve = loop.fit_curve(LEVELS, measured[band])
            tables[band] = (np.asarray(measured[band], float), np.asarray(curve.gain(LEVELS), float))
        else:
            nearest = min(done, key=lambda other: (abs(other - band), other))
            factor = step ** (band - nearest)
            curve = loop.fit_curve(LEVELS, measured[nearest])
            tables[band] = (np.asarray(measured[nearest], float) * factor,
                            np.asarray(curve.gain(LEVELS), float) * factor)
            filled[band] = (nearest, factor)
    return tables, filled


def fit_parameters(corner, tables, currents, precharge_values, reset, windows, delay, first_extra, filter_unit,
                   conv_cycles):
    """The model_file keys of the fitted real-number models, in file order."""
    vdd = corner["vdd"]
    middle = 0.35 * vdd / 0.70
    values = {"vdd": vdd, "fref": loop.F_REF, "ring.points": len(LEVELS)}
    values.update({f"ring.v_{index}": value for index, value in enumerate(LEVELS)})
    for band in BANDS:
        frequencies, slopes = tables[band]
        values.update({f"ring.f_{band}_{index}": float(value) for index, value in enumerate(frequencies)})
        values.update({f"ring.d_{band}_{index}": float(value) for index, value in enumerate(slopes)})
    pump = icp_at(currents, middle)
    values["cp.iu"] = float(np.mean([pump[code] / code for code in pump]))
    values.update({f"cp.i_{code}": pump[code] for code in sorted(pump)})
    values.update({"lf.r": filter_unit["r"], "lf.c1": filter_unit["c1"], "lf.c2": filter_unit["c2"],
                   "lf.rscale": corner["rscale"], "lf.cscale": corner["cscale"]})
    values.update(precharge_values)
    values.update({"pfd.reset_ns": reset * 1e9, "pfd.w_ns": windows[0] * 1e9, "pfd.w2_ns": windows[1] * 1e9,
                   "div.delay_ns": delay * 1e9, "div.first_extra": first_extra,
                   "fdc.conv_ns": (conv_cycles - 1) * 1e9 / loop.F_REF, "fdc.offset": 0.0})
    return values


# ---- real-number loop around the logic ----

def pair_sequence(ratios=loop.RATIOS):
    """Ratios to write in turn from the first, so that every ordered pair of two different ratios is
    one retarget, exactly once (an Euler circuit of the complete directed graph)."""
    ratios = list(ratios)
    if len(set(ratios)) != len(ratios) or len(ratios) < 2:
        raise ValueError("the ratios must be two or more and distinct")
    remaining = {ratio: [other for other in reversed(ratios) if other != ratio] for ratio in ratios}
    stack, circuit = [ratios[0]], []
    while stack:
        here = stack[-1]
        if remaining[here]:
            stack.append(remaining[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


LOCK_LINE = re.compile(r"LOCK from=(\d+) to=(\d+) ns=([0-9.]+) band=(\d) tap=(\d+)")
ABANDON_LINE = re.compile(r"ABANDON from=(\d+) via=(\d+) to=(\d+) ns=([0-9.]+) band=(\d) tap=(\d+)")


def parse_sweep(text, sequence):
    """Lock times of a lock_tb run: {(from, to): s} and the abandoned retarget ((from, via, to), s).

    Every retarget of the sequence must appear once, in order, and nothing may fail."""
    locks, abandoned, start, result = [], None, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
            continue
        if match := LOCK_LINE.fullmatch(line):
            locks.append(((int(match[1]), int(match[2])), float(match[3]) * 1e-9))
        elif (match := ABANDON_LINE.fullmatch(line)) and abandoned is None:
            abandoned = ((int(match[1]), int(match[2]), int(match[3])), float(match[4]) * 1e-9)
        elif (match := re.fullmatch(r"START ns=([0-9.]+)", line)) and start is None:
            start = float(match[1]) * 1e-9
        elif match := re.fullmatch(r"FAIL (.+)", line):
            raise measure.MeasureError(f"lock sweep: {match[1]}")
        elif (match := re.fullmatch(r"RESULT retargets=(\d+) failures=(\d+)", line)) and result is None:
            result = (int(match[1]), int(match[2]))
        else:
            raise measure.MeasureError(f"lock sweep: unparsed line {line!r}")
    pairs = list(zip(sequence, sequence[1:]))
    if result is None or start is None or abandoned is None:
        raise measure.MeasureError("lock sweep: the run did not finish")
    if [pair for pair, _ in locks] != pairs or result != (len(pairs) + 1, 0):
        raise measure.MeasureError(f"lock sweep: {len(locks)} retargets locked, {len(pairs)} written")
    return dict(locks), abandoned


def lock_sweeps(fit, folder):
    """Worst lock time (s) with its label, over every ordered pair and the abandoned retarget, with the
    replicas off the main ring by each of OFFSETS. Also returns the worst of each sweep."""
    sequence = pair_sequence()
    (folder / "sequence.txt").write_text("".join(f"{ratio}\n" for ratio in sequence))
    image = rnloop.compile_bench("tb/lock_tb.sv", folder, ["rtl/pll_ctrl.sv"])

    def one(offset):
        name = f"lock_{'plus' if offset > 0 else 'minus'}{abs(offset) * 100:g}"
        (folder / f"{name}.params").write_text(fit + f"fdc.offset {offset:g}\n")
        text = rnloop.run(["vvp", "-n", image, f"+model_params={name}.params", "+sequence=sequence.txt"], folder)
        (folder / f"{name}.log").write_text(text)
        return parse_sweep(text, sequence)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, OFFSETS))
    return slowest(zip(OFFSETS, results))


def slowest(sweeps):
    """The slowest retarget over sweeps [(offset, (locks, abandoned)), ...] as (label, s), and the
    slowest pair of each sweep."""
    worst, each = (None, -1.0), []
    for offset, (locks, abandoned) in sweeps:
        if not locks:
            raise measure.MeasureError(f"no retarget in the sweep with the replicas {offset:+.0%} off")
        pair = max(locks, key=locks.get)
        label = f"{pair[0]} to {pair[1]}, replicas {offset:+.0%}"
        each.append((label, locks[pair]))
        (start, via, end), seconds = abandoned
        for case in ((label, locks[pair]), (f"{start} to {via} abandoned for {end}, replicas {offset:+.0%}", seconds)):
            if case[1] > worst[1]:
                worst = case
    return worst, each


# ---- the logic's own numbers ----

def logic_parameters(text):
    """Integer parameters and the pump code table {ratio: code} from the text of pll_ctrl."""
    values = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    found = re.search(r"parameter\s+logic\s*\[31:0\]\s*CODE_TABLE\s*=\s*", text)
    if not found:
        raise measure.MeasureError("pll_ctrl has no CODE_TABLE parameter")
    rest, depth, end = text[found.end():], 0, 0
    for end, character in enumerate(rest):
        depth += {"{": 1, "}": -1}.get(character, 0)
        if depth == 0 and character in ",)\n;":
            break
    values["CODE_TABLE"] = code_table(rest[:end])
    missing = [name for name in ("GATE_CYCLES", "CONV_CYCLES", "PRE_MIN_CYCLES", "LOCK_CYCLES") if name not in values]
    if missing:
        raise measure.MeasureError(f"pll_ctrl lacks {', '.join(missing)}")
    if values["LOCK_CYCLES"] != loop.LOCK_COUNT:
        raise measure.MeasureError(f"pll_ctrl counts {values['LOCK_CYCLES']} cycles to lock, the model {loop.LOCK_COUNT}")
    return values


def code_table(literal):
    """{ratio: code} from a 32-bit SystemVerilog literal, ratio 8 in the low nibble.

    Takes 32'hXXXXXXXX, a replication such as {8{4'd12}}, or a concatenation of eight 4-bit values."""
    literal = literal.replace("_", "").replace(" ", "")
    hexadecimal = re.fullmatch(r"32'h([0-9a-fA-F]{8})", literal)
    repeated = re.fullmatch(r"\{8\{4'([dh])([0-9a-fA-F]+)\}\}", literal)
    listed = re.fullmatch(r"\{((?:4'[dh][0-9a-fA-F]+,){7}4'[dh][0-9a-fA-F]+)\}", literal)
    if hexadecimal:
        word = int(hexadecimal.group(1), 16)
        nibbles = [(word >> (4 * index)) & 15 for index in range(8)]
    elif repeated:
        nibbles = [int(repeated.group(2), 10 if repeated.group(1) == "d" else 16)] * 8
    elif listed:
        items = [re.fullmatch(r"4'([dh])([0-9a-fA-F]+)", item).groups() for item in listed.group(1).split(",")]
        nibbles = [int(value, 10 if base == "d" else 16) for base, value in reversed(items)]
    else:
        raise measure.MeasureError(f"cannot read the code table {literal!r}")
    if any(not 1 <= nibble <= 15 for nibble in nibbles):
        raise measure.MeasureError(f"a pump code of {literal!r} is outside 1 to 15")
    return {ratio: nibble for ratio, nibble in zip(loop.RATIOS, nibbles)}


def sequence_cycles(parameters):
    """Reference cycles from a ratio write to the precharge: gate close, one to load the codes, the
    coarse conversion and one to evaluate it, one with the converter off, and the fine conversion
    and one to evaluate it."""
    return parameters["GATE_CYCLES"] + 1 + 2 * (parameters["CONV_CYCLES"] + 1) + 1


# ---- analysis ----

def holding_bands(curves, ratio, vdd):
    """Bands whose converter window [f(V1), f(V5)] holds the ratio's target."""
    target = ratio * loop.F_REF
    scale = vdd / 0.70
    return [band for band, curve in curves.items()
            if curve.frequency(V1 * scale) <= target <= curve.frequency(V5 * scale)]


def searched_band(curves, ratio, vdd, offset=0.0):
    """The band that the logic's calibration settles on, or None.

    As in pll_ctrl, the search starts at band 4 between 0 and 8, moves up when the ring is slow at V5
    (all ones), down when it is fast at V1 (all zeros), and stops on the first band that brackets.
    A bracket between V4 and V5 below band 7 is tried once more in the next band up, and one between
    V1 and V2 above band 0 in the next band down, and that band is taken if it brackets too. offset is
    the replicas' frequency share above the main ring's."""
    target = ratio * loop.F_REF / (1 + offset)
    scale = vdd / 0.70

    def curve(band):
        if band not in curves:
            raise measure.MeasureError(f"the band search for N={ratio} needs band {band}, which was not measured")
        return curves[band]

    def brackets(band):
        return curve(band).frequency(V1 * scale) < target <= curve(band).frequency(V5 * scale)

    low, top, band = 0, 8, 4
    while True:
        if curve(band).frequency(V5 * scale) < target:
            low = band + 1
        elif curve(band).frequency(V1 * scale) >= target:
            top = band
        elif band < 7 and curve(band).frequency(V4 * scale) < target and brackets(band + 1):
            return band + 1
        elif band > 0 and curve(band).frequency(V2 * scale) >= target and brackets(band - 1):
            return band - 1
        else:
            return band
        if low == top:
            return None
        band = (low + top) // 2


def operating_points(curves, currents, vdd):
    """{ratio: {label: (pump, kvco)}} and {ratio: {label: lock vctl}} in the band the search picks."""
    points, locks = {}, {}
    for ratio in loop.RATIOS:
        band = searched_band(curves, ratio, vdd)
        if band is None:
            raise measure.MeasureError(f"the band search finds no band for {ratio * loop.F_REF / 1e9:.2f} GHz")
        curve = curves[band]
        vctl = curve.vctl(ratio * loop.F_REF)
        points[ratio] = {f"band{band}": (icp_at(currents, vctl), float(curve.gain(vctl)))}
        locks[ratio] = {f"band{band}": vctl}
    return points, locks


def lock_worst(table, curves, points, corner, precharge, sequence=11, precharge_min=3):
    """Longest retarget to lock over ratios, holding bands, spreads and both signs of the preset error.

    The precharge time measured at the corner's cscale is moved with the spread's capacitors. Returns
    (label, lock, settle, precharge) in seconds."""
    scale = corner["vdd"] / 0.70
    worst = (None, 0.0, 0.0, 0.0)
    for ratio in loop.RATIOS:
        for label, (pump, kvco) in points[ratio].items():
            curve = curves[int(label.removeprefix("band"))]
            base = loop.Loop(icp=loop.pump_current(pump, table[ratio]), kvco=kvco, ratio=ratio)
            for r_scale, c_scale in loop.SPREADS:
                case = loop.at_spread(base, r_scale, c_scale, corner["rscale"])
                charge = precharge * c_scale / corner["cscale"]
                for sign in (1, -1):
                    # the precharge can only land inside the ladder's span
                    target = ratio * loop.F_REF * (1 + sign * PRESET_ERROR)
                    top, bottom = curve.frequency(V5 * scale), curve.frequency(V1 * scale)
                    start = curve.vctl(min(max(target, bottom), top))
                    reference, errors, _ = loop.settle(case, curve, start, SETTLE_CYCLES)
                    locked = loop.lock_cycle(errors)
                    tag = f"N={ratio} {label} R{r_scale:g} C{c_scale:g} preset {sign * PRESET_ERROR:+.0%}"
                    if locked is None:
                        raise measure.MeasureError(f"{tag}: no lock within {SETTLE_CYCLES} cycles")
                    if loop.loses_lock(errors, locked):
                        raise measure.MeasureError(f"{tag}: lock is lost again after it is declared")
                    total = loop.lock_time(float(reference[locked]), charge, sequence, precharge_min)
                    if total > worst[1]:
                        worst = (tag, total, float(reference[locked]), charge)
    return worst


class Bands(dict):
    """Ring curves by band, each measured when the band search first asks for it."""

    def __init__(self, allowed):
        super().__init__()
        self.allowed = set(allowed)
        self.measured = {}

    def __contains__(self, band):
        return band in self.allowed

    def __missing__(self, band):
        if band not in self.allowed:
            raise KeyError(band)
        self.measured[band] = ring_frequencies(band)
        print("* band %d GHz at vctl %s: %s" % (band, " ".join(f"{v:g}" for v in LEVELS),
                                               " ".join(f"{f / 1e9:.3f}" for f in self.measured[band])))
        self[band] = loop.fit_curve(LEVELS, self.measured[band])
        return self[band]


def measure_corner(bands=BANDS):
    """Ring curves, pump currents and the operating points at the corner in force.

    Only the bands that the search visits are run, which is about six of the eight."""
    corner = spice.corner()
    vdd = corner["vdd"]
    curves = Bands(bands)
    measured = curves.measured

    # time step against a finer one, in the band and at the level nearest the fastest target
    top = searched_band(curves, loop.RATIOS[-1], vdd)
    if top is None:
        raise measure.MeasureError(f"the band search finds no band for {loop.RATIOS[-1] * loop.F_REF / 1e9:.2f} GHz")
    nearest = min(LEVELS, key=lambda value: abs(value - curves[top].vctl(loop.RATIOS[-1] * loop.F_REF)))
    fine = ring_frequencies(top, (nearest,), CHECK_STEP, CHECK_METHOD)[0]
    coarse = measured[top][LEVELS.index(nearest)]
    drift = abs(coarse / fine - 1)
    print(f"* band {top} at {nearest} V with {METHOD} at {STEP} against {CHECK_METHOD} at {CHECK_STEP}: "
          f"{100 * drift:.2f} % apart")
    if drift > CHECK_TOLERANCE:
        raise measure.MeasureError(f"the {STEP} step moves the ring by {100 * drift:.2f} %")

    # every band that the logic's search can visit with the replicas off by either offset
    for ratio in loop.RATIOS:
        for offset in OFFSETS:
            searched_band(curves, ratio, vdd, offset)

    currents = pump_currents(loop.CODES)
    points, locks = operating_points(curves, currents, vdd)
    return corner, curves, currents, points, locks


def choose():
    """Measure every corner of the limits and print the code table that suits them all."""
    import os
    import tomllib
    limits = tomllib.loads((spice.ROOT / "signoff/pll.limits.toml").read_text())
    groups = {ratio: [] for ratio in loop.RATIOS}
    for entry in limits["corner"]:
        os.environ.update({"SIGNOFF_CORNER": entry["name"], "SIGNOFF_PROCESS": entry["process"],
                           "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"]),
                           **{f"SIGNOFF_{key.upper()}": str(value) for key, value in entry["params"].items()},
                           "SIGNOFF_DIR": str(spice.ROOT / "build" / "run" / f"model_{entry['name']}")})
        print(f"* corner {entry['name']}")
        corner, _, _, points, _ = measure_corner()
        for ratio in loop.RATIOS:
            groups[ratio].append(({f"{entry['name']} {label}": point for label, point in points[ratio].items()},
                                  corner["rscale"]))
    table = loop.choose_table(groups)
    print("* code table for every corner: " + " ".join(f"{ratio}:{table[ratio]}" for ratio in loop.RATIOS))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--bands", default="", help="comma list of bands to measure, for hand runs")
    parser.add_argument("--choose", action="store_true", help="measure every corner and print a code table")
    parser.add_argument("--write", default="", help="also write the fitted parameters to this file")
    options = parser.parse_args()
    if options.choose:
        choose()
        return
    bands = [int(band) for band in options.bands.split(",")] if options.bands else list(BANDS)
    mark = "* " if options.bands else ""
    corner, curves, currents, points, locks = measure_corner(bands)
    vdd = corner["vdd"]
    parameters = logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())
    table = parameters["CODE_TABLE"]

    # block runs for the fit
    if corner["name"] not in WINDOWS:
        raise measure.MeasureError(f"no detector windows recorded for corner {corner['name']}")
    filter_unit = filter_values(spice.cells(["lf"]))
    runs = precharge_runs(vdd)
    precharge = max(result["time_ns"] for _, _, result in runs.values()) * 1e-9
    reset = pfd_reset(table[loop.RATIOS[-1]], vdd)
    delay, first = divider_run(vdd)
    tables, filled = band_tables(curves.measured)
    capacitance = (filter_unit["c1"] + filter_unit["c2"]) * corner["cscale"]
    values = fit_parameters(corner, tables, currents, precharge_fit(runs, capacitance), reset,
                            WINDOWS[corner["name"]], delay, first - 15, filter_unit, parameters["CONV_CYCLES"])
    comments = [f"generated by bench/model.py at corner {corner['name']} ({corner['process']}, {vdd:g} V, "
                f"{corner['temp']:g} C) from ring, pump, precharge, detector and divider runs",
                "pfd.w_ns and pfd.w2_ns are bench pfdcp's figures at this corner, not fitted in this run"]
    comments += [f"band {band} was not run: band {nearest} scaled by {factor:.4f}" for band, (nearest, factor)
                 in sorted(filled.items())]
    fit = rnloop.format_params(values, comments)
    folder = spice.workdir("model")
    (folder / "fit.params").write_text(fit)
    if options.write:
        Path(options.write).write_text(fit)

    # linear analysis with the logic's own table and sequence
    sequence = sequence_cycles(parameters)
    worst = loop.worst_cases(table, points, corner["rscale"])
    own = loop.choose_table({ratio: [(points[ratio], corner["rscale"])] for ratio in loop.RATIOS})

    # the Python cycle model, kept as a design calculator
    tag, calculated, settle, charge = lock_worst(table, curves, points, corner, precharge, sequence,
                                                 parameters["PRE_MIN_CYCLES"])

    # the real-number loop around the logic
    (label, lock), each = lock_sweeps(fit, folder)

    for ratio in loop.RATIOS:
        for label_band, (pump, kvco) in points[ratio].items():
            print(f"* N={ratio} {label_band}: vctl {locks[ratio][label_band]:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V "
                  f"({kvco / (ratio * loop.F_REF):.2f} f/V), Icp {pump[table[ratio]] * 1e6:.1f} uA at code {table[ratio]}")
    print(f"* fit: Iu {values['cp.iu'] * 1e6:.3f} uA, R {filter_unit['r'] * corner['rscale']:.0f} Ohm, "
          f"C1 {filter_unit['c1'] * corner['cscale'] * 1e12:.2f} pF, C2 {filter_unit['c2'] * corner['cscale'] * 1e12:.3f} pF, "
          f"precharge {values['pre.i_up'] * 1e6:.1f} uA up and {values['pre.i_down'] * 1e6:.1f} uA down, overshoot "
          f"{values['pre.over_up'] * 1e3:.1f} and {values['pre.over_down'] * 1e3:.1f} mV")
    print(f"* fit: PFD reset {reset * 1e12:.1f} ps, W {values['pfd.w_ns'] * 1e3:.0f} ps and 2W "
          f"{values['pfd.w2_ns'] * 1e3:.0f} ps from bench pfdcp, divider delay {delay * 1e12:.1f} ps with its first "
          f"edge on clock edge {first}, conversion {values['fdc.conv_ns']:.0f} ns")
    for band, (nearest, factor) in sorted(filled.items()):
        print(f"* fit: band {band} was not run and stands in as band {nearest} x {factor:.4f}")
    print(f"* fit written to {folder / 'fit.params'}" + (f" and {options.write}" if options.write else ""))
    print(f"* smallest bandwidth at {worst['bw_min'][0]}, largest at {worst['bw_max'][0]}, "
          f"smallest margin at {worst['pm_min'][0]}")
    print("* bw_min_mhz, bw_max_mhz and pm_min_deg come from the linear analysis of model/loop.py on the "
          "fitted ring gain and pump currents")
    print("* code table this corner alone would pick: " + " ".join(f"{ratio}:{own[ratio]}" for ratio in loop.RATIOS))
    print(f"* design calculator: the Python cycle model's slowest retarget is {tag}, "
          f"{calculated * 1e9:.1f} ns, settling {settle * 1e9:.1f} ns after a precharge of {charge * 1e9:.1f} ns")
    print(f"* design calculator: settle_ns = {settle * 1e9:.2f}, lock_ns = {calculated * 1e9:.2f}")
    for sweep_label, time in each:
        print(f"* real-number loop: slowest retarget {sweep_label}, {time * 1e9:.1f} ns")
    print(f"* lock_ns comes from the real-number models around rtl/pll_ctrl.sv in Icarus (tb/lock_tb.sv), "
          f"every ordered pair of ratios and one abandoned retarget, with the replicas 5 % fast and 5 % slow; "
          f"the slowest is {label}")
    for ratio in loop.RATIOS:
        print(f"{mark}code_n{ratio} = {table[ratio]}")
    print(f"{mark}iu_ua = {values['cp.iu'] * 1e6:.3f}")
    print(f"{mark}bw_min_mhz = {worst['bw_min'][1] / 1e6:.3f}")
    print(f"{mark}bw_max_mhz = {worst['bw_max'][1] / 1e6:.3f}")
    print(f"{mark}pm_min_deg = {worst['pm_min'][1]:.2f}")
    print(f"{mark}precharge_ns = {precharge * 1e9:.2f}")
    print(f"{mark}lock_ns = {lock * 1e9:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, loop.LoopError, rnloop.RnLoopError, ValueError,
            OSError) as error:
        spice.fail(str(error))
