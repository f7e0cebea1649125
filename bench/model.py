"""Loop model at one corner: blocks measured on transistors, fitted, and the real-number loop run around the logic."""

import argparse
import hashlib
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
import flag_search  # noqa: E402
import measure  # noqa: E402
import precharge  # noqa: E402
import spice  # noqa: E402
from model import loop  # noqa: E402

# after the model package, because div puts bench/ first on the path
import div as div_bench  # noqa: E402
import rnloop  # noqa: E402

BANDS = range(8)
# The lock points of the sweeps lie between 0.235 and 0.459 V at every corner, with the replicas 10 %
# off, so the ring is run from 0.20 to 0.55 V.
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55)
# Each level is held for SKIP_NS, in which the ring follows the step, and 1.5 periods at a bound
# below the band's frequency, the band below's or SLOWEST_HZ for band 0 (0.71 GHz at 0.20 V at ss),
# which leaves three zero crossings of p0 - p4, a whole period.
FIRST_NS = 2.0
SKIP_NS = 0.25
PERIODS = 1.5
SLOWEST_HZ = 0.6e9
# Trap at 5 ps stalls on the loaded ring (time step too small), so the sweep runs gear, at 4 ps
# since 5 ps stalls at ff, and the point nearest 3.75 GHz is checked against trap at 1 ps. At 5 ps
# the two differed by 1 % at tt and 2.4 % at ss, which moves Kvco and the bandwidth by about as
# much, so 3 % is allowed.
STEP, METHOD = "4p", "gear"
CHECK_STEP, CHECK_METHOD = "1p", "trap"
CHECK_TOLERANCE = 0.03
RING_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"]
# every cell that a fit is measured on
FIT_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf", "cpbias", "cp", "lf", "ladder", "pre", "pfd", "wdog"]

PUMP_CELLS = ["cpbias", "cp"]
PUMP_SWEEP = (0.15, 0.55, 0.04)
PUMP_GROUP = 2

PRESET_ERROR = 0.10
SETTLE_CYCLES = 250
# ladder levels V1, V2, V4 and V5 at 0.70 V, which scale with vdd
V1, V2, V4, V5 = 0.25, 0.30, 0.40, 0.45
# precharge from each end of the control range to the farther of the taps V1 (code 8) and V5 (code 9)
TAP_V1, TAP_V5 = 8, 9
SPAN_LOW, SPAN_HIGH = 0.20, 0.50

PFD_CELLS = ["pfd", "cpbias", "cp"]
DIV_RATE = 3.75e9


# The replicas' offset against the main ring in the two lock sweeps is searched for at the corner,
# to OFFSET_STEP, so that the worst start of a scan is PRESET_ERROR fast and slow, with a small
# margin since the sweep's precharges start from locked loops rather than from fresh starts.
SCAN_TARGET = 0.101
OFFSET_COARSE = 0.03
OFFSET_LIMIT = 0.15
OFFSET_STEP = 0.001


def level(bit):
    return "vdd" if bit else "0"


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


# ---- ring ----

def staircase(levels, first_ns, hold_ns):
    """PWL of vctl: the first level for first_ns, then each for its hold (ns, one for all or one a
    level after the first), with 20 ps steps. Returns the PWL text, the edges (ns) and the length."""
    holds = [hold_ns] * (len(levels) - 1) if np.isscalar(hold_ns) else list(hold_ns)
    if len(holds) != len(levels) - 1:
        raise measure.MeasureError(f"{len(holds)} holds for {len(levels) - 1} steps")
    edges = list(np.cumsum([first_ns] + holds))
    points = [f"0 {levels[0]}"]
    for index, value in enumerate(levels[1:]):
        edge = round(edges[index], 4)
        points.append(f"{edge:g}n {levels[index]} {edge + 0.02:g}n {value}")
    return " ".join(points), edges, edges[-1]


def ring_deck(band, levels, step, method, extra=(), save=("v(r0)", "v(r4)"), stop=None, holds=(), from_zero=False):
    """The ring in one band with its divider and output buffers as load, vctl stepped through levels.

    extra lines go into the deck, stop (ns) overrides the staircase's length, and from_zero starts the
    run with every node at 0 V (uic) in place of an operating point."""
    pwl, _, length = staircase(levels, FIRST_NS, holds)
    # Band 0's staircase stopped on a time step too small exactly at its end, at 34.5 ns at tt and at
    # 34.6 ns at ff, both whole multiples of the 4 ps step. Both ran to 34.602 ns, so the run goes on
    # for 0.1 ns and half a step past its last reading.
    stop = length + 0.1 + spice_number(step) * 1e9 / 2 if stop is None else stop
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
    analysis = f"tran 1p {stop:g}n 0 {step}" + (" uic" if from_zero else "")
    return "\n".join(lines) + "\n" + spice.control(analysis, save), stop


def ring_sequence(levels, slowest=None):
    """vctl levels in the order they are run, and the hold of each after the first (ns).

    The ring's bias settles over about 2 ns after the enable, while a 50 mV step settles within a
    period, so the top level is run first without a reading, the others downwards, and the top level
    again last. Each hold is SKIP_NS and PERIODS periods at slowest (Hz at each level, a lower bound
    on the band's frequency), else at SLOWEST_HZ."""
    levels = [float(value) for value in levels]
    bound = [SLOWEST_HZ] * len(levels) if slowest is None else [float(value) for value in slowest]
    if len(bound) != len(levels) or not all(value > 0 for value in bound):
        raise measure.MeasureError("each level needs a positive lower bound on the frequency")
    top = max(range(len(levels)), key=levels.__getitem__)
    order = sorted((index for index in range(len(levels)) if index != top), key=lambda index: -levels[index])
    order.append(top)
    holds = [SKIP_NS + PERIODS * 1e9 / bound[index] for index in order]
    return order, [levels[top]] + [levels[index] for index in order], holds


def ring_frequencies(band, levels=LEVELS, step=STEP, method=METHOD, slowest=None, from_zero=False):
    """Ring frequency (Hz) at each vctl level of one band, from the differential p0 - p4 rising edges.

    slowest is as for ring_sequence, from_zero as for ring_deck."""
    name = f"ring_band{band}_{step}"
    folder = spice.workdir("model") / name
    folder.mkdir(parents=True, exist_ok=True)
    order, sequence, holds = ring_sequence(levels, slowest)
    body, _ = ring_deck(band, sequence, step, method, holds=holds, from_zero=from_zero)
    spice.run(name, body, RING_CELLS, folder=folder, minutes=20)
    found = level_frequencies(measure.load(folder / "wave.txt"), holds)
    result = np.zeros(len(levels))
    result[order] = found
    return result


def level_frequencies(wave, holds):
    """Frequency on each step of the staircase after the first, skipping SKIP_NS after each change of
    vctl (Hz), from the whole periods between an odd number of zero crossings of p0 - p4."""
    difference = wave["v(r0)"] - wave["v(r4)"]
    edges = np.sort(np.concatenate([measure.crossings(wave["time"], difference, 0.0, rising) for rising in (True, False)]))
    _, steps, length = staircase([0.0] * (len(holds) + 1), FIRST_NS, holds)
    if wave["time"][-1] < (length - 1e-3) * 1e-9:
        raise measure.MeasureError(f"the run ends at {wave['time'][-1]:g} s, before its last step")
    result = []
    for begin, end in zip(steps[:-1], steps[1:]):
        inside = edges[(edges >= (begin + SKIP_NS) * 1e-9) & (edges <= end * 1e-9)]
        if inside.size < 3:
            raise measure.MeasureError(f"{inside.size} zero crossings in the step at {begin:.2f} ns, three needed")
        inside = inside[:inside.size - 1 + inside.size % 2]
        result.append((inside.size - 1) / 2 / (inside[-1] - inside[0]))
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
    """Up and down pump currents (A) against vctl for each code: {code: (vctl, up, down)}.

    The codes run PUMP_GROUP to a deck. The operating point of one deck of 62 pumps took 138 s at
    ff, where decks of four pumps take under a second each."""
    codes = list(codes)
    result = {}
    for start in range(0, len(codes), PUMP_GROUP):
        group = codes[start:start + PUMP_GROUP]
        name = f"pump_{group[0]}_{group[-1]}"
        folder = spice.workdir("model") / "pump" / name
        folder.mkdir(parents=True, exist_ok=True)
        body, _ = pump_deck(group)
        spice.run(name, body, PUMP_CELLS, folder=folder, minutes=10)
        result.update(pump_table(measure.load(folder / "wave.txt"), group))
    return result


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


def mismatch_at(currents, vctl):
    """{code: (up - down) / mean at vctl} from pump_currents, as cp_lf_model's cp.mismatch reads it."""
    result = {}
    for code, (sweep, up, down) in currents.items():
        high, low = float(np.interp(vctl, sweep, up)), float(np.interp(vctl, sweep, down))
        result[code] = 2 * (high - low) / (high + low)
    return result


def leakage_deck(code):
    """One pump at a code with up and down off, on a swept vctl."""
    code_nets = " ".join(level(bit) for bit in bits(code, 5))
    lines = ["vsupply vdd 0 {vdd}", f"vctl vctl 0 {PUMP_SWEEP[0]}", "xbias vdd ib vdd 0 cpbias",
             f"xcp 0 vdd 0 vdd {code_nets} out ib vdd 0 cp", "vsense vctl out 0", ".option rshunt=1e12"]
    low, high, step = PUMP_SWEEP
    return "\n".join(lines) + "\n" + spice.control(f"dc vctl {low} {high + step / 2} {step}", ["i(vsense)"])


def pump_leakage(code):
    """The pump's current out of vctl with up and down off (A, positive when it drains vctl) against
    vctl: (vctl, current)."""
    folder = spice.workdir("model") / "leakage"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("leakage", leakage_deck(code), PUMP_CELLS, folder=folder, minutes=10)
    return leakage_table(measure.load(folder / "wave.txt"))


def leakage_table(wave):
    """(vctl, current) from a run of leakage_deck."""
    if "i(vsense)" not in wave:
        raise measure.MeasureError("the leakage sweep lacks i(vsense)")
    scale = [name for name in wave if name != "i(vsense)"]
    if len(scale) != 1:
        raise measure.MeasureError(f"the leakage sweep has {len(scale)} scale columns")
    vctl = wave[scale[0]]
    expected = round((PUMP_SWEEP[1] - PUMP_SWEEP[0]) / PUMP_SWEEP[2]) + 1
    if vctl.size != expected:
        raise measure.MeasureError(f"the leakage sweep has {vctl.size} points, {expected} expected")
    # the sense source's current runs from vctl into the pump's output
    return vctl, np.asarray(wave["i(vsense)"], float)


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

# The window flags compare the window line's taps w5 (W) and w9 (2W), which start on the first of
# the two edges, with the start of the reset (rs0 falling), which follows the later edge. The tap's
# delay from the first edge less the reset's from the later one, read at vdd/2, comes out 12 to 35 ps
# above the skew at which the flag really turns, because the samplers need the tap some time before
# the reset, and that time grows with the load on the samplers. So a first run reads those delays in
# one cycle with fb late and one with fb early by SKEW, and a second run sets fb late and early by the
# estimate less each of FLAG_BELOW, one reference cycle each, and reads win and win2 as the logic
# does. A flag that does not turn inside its skews is run again with as many skews beyond the end
# that missed, at most FLAG_WIDENINGS times. Each threshold is the midpoint between the largest skew
# that leaves its flag clear and the smallest that raises it.
SKEW = 200e-12
FLAG_SPACING = 5e-12
FLAG_BELOW = np.arange(1, 6) * FLAG_SPACING
FLAG_WIDENINGS = 4
# At a 10 ps step the flags turned within 0.4 ps of a 2 ps run at tt, at a third of its cost. The
# drivers' inner nodes stop trap on a time step too small at 5 ps and more unless the options
# below are used (doc/notes/model-detector-windows.md).
WINDOW_STEP = "10p"
WINDOW_OPTIONS = ".option method=trap chgtol=1e-17 klu rshunt=1e10"
WINDOW_NODES = ("v(ref)", "v(fb)", "v(xpfd.w5)", "v(xpfd.w9)", "v(xpfd.rs0)")
PULSE_NODES = ("v(up)", "v(dn)")
FLAG_NODES = ("v(ref)", "v(fb)", "v(win)", "v(win2)")
TAPS = (("w5", "win"), ("w9", "win2"))
LEAD_IN = 1e-9


def window_deck(skews, vdd, code, save, step=WINDOW_STEP):
    """pfd with the pump as load: an aligned cycle from LEAD_IN, then one reference cycle at each skew
    (fb less ref, s). Returns the deck body, the reference edges and the stop time (s)."""
    period = 1 / loop.F_REF
    reference = [LEAD_IN + index * period for index in range(len(skews) + 1)]
    edges = {"ref": reference, "fb": [edge + skew for edge, skew in zip(reference, [0.0, *skews])]}
    lines = ["vsupply vdd 0 {vdd}"]
    for name, times in edges.items():
        points = ["0 0"]
        for edge in times:
            points += [f"{edge - 10e-12:.6e} 0", f"{edge + 10e-12:.6e} {{vdd}}",
                       f"{edge + period / 2 - 10e-12:.6e} {{vdd}}", f"{edge + period / 2 + 10e-12:.6e} 0"]
        lines.append(f"v{name}src {name}src 0 pwl({' '.join(points)})")
        lines.append(precharge.driver(name, f"{name}src", name).strip())
    code_nets = " ".join(level(bit) for bit in bits(code, 5))
    lines += ["* released after the start, as the logic releases it, so that its latches start cleared",
              "ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})",
              "xpfd ref fb en up upb dn dnb win win2 vdd 0 pfd", "xbias vdd ib vdd 0 cpbias",
              f"xcp up upb dn dnb {code_nets} vctl ib vdd 0 cp", f"vctl vctl 0 {0.35 * vdd / 0.70:.4f}",
              WINDOW_OPTIONS]
    stop = reference[-1] + period
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4e} 0 {step}", list(save))
    return body, np.array(reference), stop


def window_run(name, skews, vdd, code, save, step=WINDOW_STEP):
    """Runs window_deck; returns the wave and the reference edges (s)."""
    if not all(spice.has_cell(cell) for cell in PFD_CELLS):
        raise measure.MeasureError(f"the netlist lacks one of {', '.join(PFD_CELLS)}")
    folder = spice.workdir("model") / name
    folder.mkdir(parents=True, exist_ok=True)
    body, reference, _ = window_deck(skews, vdd, code, save, step)
    spice.run(name, body, PFD_CELLS, folder=folder, minutes=15)
    return measure.load(folder / "wave.txt"), reference


def pfd_reset(code, vdd):
    """Mean width of the up and down pulses (s) with ref and fb aligned, the pump as load."""
    wave, reference = window_run("pfd", (0.0, 0.0), vdd, code, PULSE_NODES)
    return pulse_width(wave, vdd, reference[1] - 0.25 / loop.F_REF)


def detector(vdd, code):
    """The reset width (s) with ref and fb aligned, and W and 2W of the detector (s), each the smaller
    of fb late and fb early, from the flags: a run with two aligned cycles and the two skewed ones,
    then the flag runs (flag_search.bracket)."""
    period = 1 / loop.F_REF
    skews = (0.0, 0.0, SKEW, -SKEW)
    wave, reference = window_run("window", skews, vdd, code, WINDOW_NODES + PULSE_NODES)
    reset = pulse_width(wave, vdd, reference[1] - period / 4, reference[3] - period / 4)
    estimates = window_estimates(wave, vdd, reference[3:], skews[2:])
    first = {(tap, sign): estimates[tap][sign] - FLAG_BELOW for tap, _ in TAPS for sign in (1, -1)}
    runs = []

    def flags_at(cases):
        flag_skews = [key[1] * skew for key, skew in cases]
        name = "window_flags" + (f"_{len(runs)}" if runs else "")
        runs.append(name)
        wave, reference = window_run(name, flag_skews, vdd, code, FLAG_NODES)
        flags = window_flags(wave, vdd, reference[1:], flag_skews)
        return [flags[dict(TAPS)[key[0]]][index] for index, (key, _) in enumerate(cases)]

    tried = flag_search.bracket(first, flags_at, FLAG_SPACING, FLAG_WIDENINGS)
    found = {key: flag_threshold(list(seen), list(seen.values())) for key, seen in tried.items()}
    windows = (min(found[("w5", 1)], found[("w5", -1)]), min(found[("w9", 1)], found[("w9", -1)]))
    if not 0 < windows[0] < windows[1]:
        raise measure.MeasureError(f"window thresholds {windows[0] * 1e12:.1f} and {windows[1] * 1e12:.1f} ps are not "
                                   "two rising positive delays")
    return reset, windows, found, estimates


def detector_windows(vdd, code=7):
    """W and 2W of the detector (s), each the smaller of fb late and fb early, from the flags."""
    return detector(vdd, code)[1]


def window_estimates(wave, vdd, reference, skews):
    """{tap: {sign: s}}: each tap's rise after the earlier input edge less the fall of rs0 after the
    later one, in each cycle of a window run whose cycles start at the reference edges given, with fb
    late (sign 1) and early (sign -1)."""
    missing = [name for name in WINDOW_NODES if name not in wave]
    if missing:
        raise measure.MeasureError(f"the window run lacks {', '.join(missing)}")
    if sorted(np.sign(skews)) != [-1, 1]:
        raise measure.MeasureError("the window run needs one cycle with fb late and one with fb early")
    time = wave["time"]
    half = vdd / 2
    period = 1 / loop.F_REF

    def edge(name, start, rising=True):
        found = measure.crossings(time, wave[name], half, rising)
        found = found[(found > start - period / 4) & (found < start + period / 2)]
        if found.size != 1:
            raise measure.MeasureError(f"{name} has {found.size} {'rising' if rising else 'falling'} edges in the "
                                       f"cycle at {start * 1e9:.1f} ns, one expected")
        return found[0]

    result = {tap: {} for tap, _ in TAPS}
    for start, skew in zip(reference, skews):
        earlier, later = sorted((edge("v(ref)", start), edge("v(fb)", start)))
        reset = edge("v(xpfd.rs0)", start, rising=False)
        if not later < reset:
            raise measure.MeasureError(f"the cycle at {start * 1e9:.1f} ns: the reset starts before the later edge")
        for tap, _ in TAPS:
            rise = edge(f"v(xpfd.{tap})", start)
            if not earlier < rise:
                raise measure.MeasureError(f"the cycle at {start * 1e9:.1f} ns: {tap} turns before the earlier edge")
            result[tap][int(np.sign(skew))] = (rise - earlier) - (reset - later)
    return result


def window_flags(wave, vdd, reference, skews):
    """{"win": [raised], "win2": [raised]} for each cycle of a window run, read as the logic reads
    them: a flag set in a cycle comes out on ref's falling edge and holds for a period. Each cycle's
    reference edge must be where the deck put it, and each flag steady over its second half."""
    missing = [name for name in FLAG_NODES if name not in wave]
    if missing:
        raise measure.MeasureError(f"the flag run lacks {', '.join(missing)}")
    time = wave["time"]
    period = 1 / loop.F_REF
    rises = measure.crossings(time, wave["v(ref)"], vdd / 2)
    rises = rises[rises > reference[0] - period / 4]
    fb = measure.crossings(time, wave["v(fb)"], vdd / 2)
    if rises.size != len(reference) or np.any(np.abs(rises - reference) > 30e-12):
        raise measure.MeasureError(f"the flag run shows {rises.size} reference edges, {len(reference)} expected")
    flags = {"win": [], "win2": []}
    for start, skew in zip(rises, skews):
        near = fb[np.abs(fb - start - skew) < period / 4]
        if near.size != 1 or abs(near[0] - start - skew) > 30e-12:
            raise measure.MeasureError(f"the cycle at {start * 1e9:.1f} ns has no fb edge {skew * 1e12:.0f} ps from ref")
        for name in flags:
            values = [float(np.interp(start + share * period, time, wave[f"v({name})"])) for share in (0.7, 0.95)]
            if any(0.2 * vdd < value < 0.8 * vdd for value in values):
                raise measure.MeasureError(f"{name} sits between the rails in the cycle at {start * 1e9:.1f} ns")
            raised = [value > vdd / 2 for value in values]
            if raised[0] != raised[1]:
                raise measure.MeasureError(f"{name} moves in the second half of the cycle at {start * 1e9:.1f} ns")
            flags[name].append(raised[0])
    return flags


def flag_threshold(skews, raised):
    """The skew magnitude (s) midway between the largest that leaves the flag clear and the smallest
    that raises it; the flag must turn once as the skew grows."""
    order = np.argsort(np.abs(skews))
    skews, raised = np.abs(np.asarray(skews, float))[order], np.asarray(raised, bool)[order]
    if skews.size < 2 or raised[0] or not raised[-1]:
        raise measure.MeasureError(f"the flags at {', '.join(f'{value * 1e12:.0f}' for value in skews)} ps do not "
                                   "bracket the threshold")
    first = int(np.argmax(raised))
    if not raised[first:].all():
        raise measure.MeasureError("the flag does not turn once as the skew grows")
    return float((skews[first - 1] + skews[first]) / 2)


def pulse_width(wave, vdd, after, before=math.inf, least=2):
    """Mean width (s) of the up and down pulses that start between the given times, at least `least`
    of each."""
    widths = []
    for name in ("v(up)", "v(dn)"):
        if name not in wave:
            raise measure.MeasureError(f"the detector run lacks {name}")
        rises = measure.crossings(wave["time"], wave[name], vdd / 2)
        falls = measure.crossings(wave["time"], wave[name], vdd / 2, rising=False)
        rises = rises[(rises > after) & (rises < before)]
        if rises.size < least:
            raise measure.MeasureError(f"{name}: {rises.size} pulses after {after * 1e9:g} ns, {least} needed")
        for rise in rises:
            later = falls[falls > rise]
            if later.size == 0:
                raise measure.MeasureError(f"{name}: a pulse never ends")
            widths.append(later[0] - rise)
    return float(np.mean(widths))


def divider_run(vdd):
    """The divider at N = 15 on a 3.75 GHz clock that starts as its reset is released, and the watchdog
    enabled with that release, in one deck.

    Returns the delay from the clock edge that raises fb to fb (s), the count of that edge after the
    release for the first feedback edge, and the watchdog's period and the delay of its first rising
    edge after the enable (s)."""
    period = 1 / DIV_RATE
    ratio = 15
    stop = div_bench.START + (2 * ratio + 3) * period
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", *div_bench.clock_lines(period, vdd), *div_bench.reset_lines(vdd),
             f"xdiv ck {div_bench.code_pins(ratio)} rst fb vdd vss div", *div_bench.load_lines("fb", "fb"),
             f"ven ensrc 0 pwl(0 0 {div_bench.RELEASE} 0 {div_bench.RELEASE + div_bench.EDGE} {vdd})",
             "ren ensrc en 1k", "xwdog en wck vdd vss wdog", *div_bench.load_lines("wdog", "wck"),
             div_bench.OPTIONS]
    folder = spice.workdir("model") / "div"
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4g} 0 1p", ["v(ck)", "v(rst)", "v(fb)", "v(wck)"])
    spice.run("div", body, ["div23", "div", "wdog"], folder=folder, minutes=15)
    wave = measure.load(folder / "wave.txt")
    return (*divider_delay(wave, vdd, ratio), *watchdog_timing(wave, vdd, div_bench.RELEASE))


def watchdog_timing(wave, vdd, enable):
    """(period, first rising edge after the enable) of the watchdog's ck (s), from two rising edges or
    more. Its first period after the enable matched the later ones within 0.01 ps at tt."""
    if "v(wck)" not in wave:
        raise measure.MeasureError("the divider run lacks the watchdog's v(wck)")
    rises = measure.crossings(wave["time"], wave["v(wck)"], vdd / 2)
    rises = rises[rises > enable]
    if rises.size < 2:
        raise measure.MeasureError(f"{rises.size} watchdog edges after the enable, two or more needed")
    return 1 / measure.frequency(rises), float(rises[0] - enable)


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
    """f (Hz) and df/dvctl (Hz/V) at LEVELS for every band: {band: (f, d)}, from {band: frequencies}.

    Every band must have been run, since the calibration can reach each of them."""
    missing = [band for band in BANDS if band not in measured]
    if missing:
        raise measure.MeasureError(f"band {', '.join(map(str, missing))} not measured")
    tables = {}
    for band in BANDS:
        curve = loop.fit_curve(LEVELS, measured[band])
        tables[band] = (np.asarray(measured[band], float), np.asarray(curve.gain(LEVELS), float))
    return tables


def fit_parameters(corner, tables, currents, leakage, precharge_values, reset, windows, divider, filter_unit, boost_r,
                   code_table, conv_cycles):
    """The model_file keys of the fitted real-number models, in file order.

    divider is (delay, first edge count, watchdog period, watchdog's first edge), all in s but the
    count; leakage is (vctl, current) of pump_leakage."""
    vdd = corner["vdd"]
    middle = 0.35 * vdd / 0.70
    values = {"vdd": vdd, "fref": loop.F_REF, "ring.points": len(LEVELS)}
    values.update({f"ring.v_{index}": value for index, value in enumerate(LEVELS)})
    for band in BANDS:
        frequencies, slopes = tables[band]
        values.update({f"ring.f_{band}_{index}": float(value) for index, value in enumerate(frequencies)})
        values.update({f"ring.d_{band}_{index}": float(value) for index, value in enumerate(slopes)})
    values.update({"ring.vmin": LEVELS[0], "ring.vmax": LEVELS[-1]})
    missing = [code for code in loop.BOOST_CODES if code not in currents]
    if missing:
        raise measure.MeasureError(f"no pump current for code {', '.join(map(str, missing))}")
    pump = icp_at(currents, middle)
    values["cp.iu"] = float(np.mean([pump[code] / code for code in loop.CODES]))
    values.update({f"cp.i_{code}": pump[code] for code in loop.BOOST_CODES})
    values["cp.leak"] = float(np.interp(middle, *leakage))
    mismatch = mismatch_at(currents, middle)
    values["cp.mismatch"] = float(np.mean([mismatch[code] for code in sorted(set(code_table.values()))]))
    values.update({"lf.r": filter_unit["r"], "lf.c1": filter_unit["c1"], "lf.c2": filter_unit["c2"],
                   "lf.rscale": corner["rscale"], "lf.cscale": corner["cscale"], "lf.r_boost": boost_r,
                   "lf.vctl_init": 0.0, "lf.vz_init": 0.0})
    values.update(precharge_values)
    delay, first, wdog_period, wdog_first = divider
    values.update({"pfd.reset_ns": reset * 1e9, "pfd.w_ns": windows[0] * 1e9, "pfd.w2_ns": windows[1] * 1e9,
                   "div.delay_ns": delay * 1e9, "div.first_extra": first - 15,
                   "fdc.conv_ns": (conv_cycles - 1) * 1e9 / loop.F_REF, "fdc.offset": 0.0,
                   "wdog.period_ns": wdog_period * 1e9, "wdog.phase_ns": max(0.0, wdog_first - wdog_period / 2) * 1e9})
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


LOCK_LINE = re.compile(r"LOCK from=(\d+) to=(\d+) ns=([0-9.]+) band=(\d) tap=(\d+) start=(-?[0-9.]+)")
ABANDON_LINE = re.compile(r"ABANDON from=(\d+) via=(\d+) to=(\d+) ns=([0-9.]+) band=(\d) tap=(\d+) start=(-?[0-9.]+)")
START_LINE = re.compile(r"START from=(\d+)(?: via=(\d+))? to=(\d+) start=(-?[0-9.]+) band=(\d) tap=(\d+)")
FINISH_LINE = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def parse_sweep(text, sequence):
    """Lock times and starts of a lock_tb run: {(from, to): (s, start)} and the abandoned retarget as
    ((from, via, to), (s, start)), start being the ring's frequency error as it starts (share).

    Every retarget of the sequence must appear once, in order, and nothing may fail."""
    locks, abandoned, startup, result = [], None, None, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if match := LOCK_LINE.fullmatch(line):
            locks.append(((int(match[1]), int(match[2])), (float(match[3]) * 1e-9, float(match[6]))))
        elif (match := ABANDON_LINE.fullmatch(line)) and abandoned is None:
            abandoned = ((int(match[1]), int(match[2]), int(match[3])), (float(match[4]) * 1e-9, float(match[7])))
        elif (match := re.fullmatch(r"STARTUP ns=([0-9.]+)", line)) and startup is None:
            startup = float(match[1]) * 1e-9
        elif match := re.fullmatch(r"FAIL (.+)", line):
            raise measure.MeasureError(f"lock sweep: {match[1]}")
        elif (match := re.fullmatch(r"RESULT retargets=(\d+) failures=(\d+)", line)) and result is None:
            result = (int(match[1]), int(match[2]))
        else:
            raise measure.MeasureError(f"lock sweep: unparsed line {line!r}")
    pairs = list(zip(sequence, sequence[1:]))
    if result is None or startup is None or abandoned is None:
        raise measure.MeasureError("lock sweep: the run did not finish")
    if [pair for pair, _ in locks] != pairs or result != (len(pairs) + 1, 0):
        raise measure.MeasureError(f"lock sweep: {len(locks)} retargets locked, {len(pairs)} written")
    return dict(locks), abandoned


def parse_scan(text, sequence):
    """{(from, to): start} of a lock_tb run with +scan, the abandoned retarget under (from, 15, 9)."""
    starts, result = [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if match := START_LINE.fullmatch(line):
            key = (int(match[1]), int(match[3])) if match[2] is None else (int(match[1]), int(match[2]), int(match[3]))
            starts.append((key, float(match[4])))
        elif match := re.fullmatch(r"FAIL (.+)", line):
            raise measure.MeasureError(f"offset scan: {match[1]}")
        elif (match := re.fullmatch(r"RESULT retargets=(\d+) failures=(\d+)", line)) and result is None:
            result = (int(match[1]), int(match[2]))
        else:
            raise measure.MeasureError(f"offset scan: unparsed line {line!r}")
    keys = list(zip(sequence, sequence[1:])) + [(sequence[-1], 15, 9)]
    if result != (len(keys), 0) or [key for key, _ in starts] != keys:
        raise measure.MeasureError(f"offset scan: {len(starts)} ring starts, {len(keys)} expected")
    return dict(starts)


class LockBench:
    """tb/lock_tb.sv around rtl/pll_ctrl.sv on one fit, compiled once into folder.

    overrides, for hand runs, sets parameters of the logic: {name: value}."""

    def __init__(self, fit, folder, overrides=None):
        self.fit, self.folder = fit, Path(folder)
        self.sequence = pair_sequence()
        (self.folder / "sequence.txt").write_text("".join(f"{ratio}\n" for ratio in self.sequence))
        extra = ["rtl/pll_ctrl.sv"]
        self.tag = ""
        if overrides:
            self.tag = "_" + "_".join(f"{name.lower()}{value}" for name, value in sorted(overrides.items()))
            override = self.folder / f"override{self.tag}.sv"
            override.write_text("module logic_override;\n" + "".join(
                f"  defparam lock_tb.dut.{name} = {value};\n" for name, value in sorted(overrides.items())) + "endmodule\n")
            extra.append(str(override))
        self.image = f"lock_tb{self.tag}.vvp"
        sources = [str(spice.ROOT / path) for path in [*rnloop.MODELS, *extra, "tb/lock_tb.sv"]]
        rnloop.run(["iverilog", "-g2012", "-o", self.image, *sources], self.folder)

    def run(self, offset, scan, label=""):
        name = f"{'scan' if scan else 'lock'}{self.tag}{label}_{'plus' if offset >= 0 else 'minus'}{abs(offset) * 100:.3f}"
        (self.folder / f"{name}.params").write_text(self.fit + f"fdc.offset {offset:.6f}\n")
        command = ["vvp", "-n", self.image, f"+model_params={name}.params", "+sequence=sequence.txt"]
        text = rnloop.run(command + (["+scan"] if scan else []), self.folder)
        (self.folder / f"{name}.log").write_text(text)
        return parse_scan(text, self.sequence) if scan else parse_sweep(text, self.sequence)

    def offset(self, side):
        """The replicas' offset (share, positive when they run fast) that puts the worst start of the
        scan at least SCAN_TARGET on the given side (+1 fast, -1 slow) of the target, the smallest such
        offset to OFFSET_STEP, and the scan's starts there."""
        def worst(magnitude):
            starts = self.run(-side * magnitude, scan=True, label="_fast" if side > 0 else "_slow")
            return max(side * start for start in starts.values()), starts

        reached, starts = worst(0.0)
        if reached >= SCAN_TARGET:
            return 0.0, starts
        # upwards in coarse steps first, since a far larger offset can leave a ratio with no band
        low, high = 0.0, OFFSET_COARSE
        while True:
            reached, best = worst(high)
            if reached >= SCAN_TARGET:
                break
            if high >= OFFSET_LIMIT:
                raise measure.MeasureError(f"with the replicas {-side * high:+.0%} off the worst start is only "
                                           f"{side * reached:+.2%}")
            low, high = high, high + OFFSET_COARSE
        while high - low > OFFSET_STEP:
            middle = (low + high) / 2
            reached, starts = worst(middle)
            if reached >= SCAN_TARGET:
                high, best = middle, starts
            else:
                low = middle
        return -side * high, best


def lock_sweeps(bench):
    """The replicas' offsets that put the worst start PRESET_ERROR fast and slow, and the lock sweep
    at each: [(offset, scan starts, (locks, abandoned))], slow starts first."""
    def one(side):
        offset, starts = bench.offset(side)
        return offset, starts, bench.run(offset, scan=False)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(one, (-1, 1)))


def start_range(locks, abandoned):
    """Slowest and fastest start (share) of a sweep."""
    starts = [start for _, start in locks.values()] + [abandoned[1][1]]
    return min(starts), max(starts)


def slowest(sweeps):
    """The slowest retarget over sweeps [(offset, (locks, abandoned)), ...] as (label, s), and the
    slowest pair of each sweep."""
    worst, each = (None, -1.0), []
    for offset, (locks, abandoned) in sweeps:
        if not locks:
            raise measure.MeasureError(f"no retarget in the sweep with the replicas {offset:+.1%} off")
        pair = max(locks, key=lambda key: locks[key][0])
        label = f"{pair[0]} to {pair[1]}, replicas {offset:+.2%}, start {locks[pair][1]:+.2%}"
        each.append((label, locks[pair][0]))
        (start, via, end), (seconds, begun) = abandoned
        for case in ((label, locks[pair][0]),
                     (f"{start} to {via} abandoned for {end}, replicas {offset:+.2%}, start {begun:+.2%}", seconds)):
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
    missing = [name for name in ("GATE_CYCLES", "CONV_CYCLES", "PRE_MIN_CYCLES", "LOCK_CYCLES", "BOOST_MIN",
                                 "BOOST_CLEAN", "BOOST_MAX") if name not in values]
    if missing:
        raise measure.MeasureError(f"pll_ctrl lacks {', '.join(missing)}")
    if values["LOCK_CYCLES"] != loop.LOCK_COUNT:
        raise measure.MeasureError(f"pll_ctrl counts {values['LOCK_CYCLES']} cycles to lock, the model {loop.LOCK_COUNT}")
    return values


# the largest table code that the boost (four times, held at code 31) still raises 3.9 times or more
BOOST_TABLE_MAX = 8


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
    if max(nibbles) > BOOST_TABLE_MAX:
        raise measure.MeasureError(f"a pump code of {literal!r} is over {BOOST_TABLE_MAX}: the boost, four times the "
                                   f"code held at {loop.boost_code(15)}, would raise it only "
                                   f"{loop.boost_code(max(nibbles)) / max(nibbles):.2f} times")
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
    A bracket between V4 and V5 below band 7 is tried once more in the next band up, which is taken
    if it brackets above V2, and one between V1 and V2 above band 0 in the next band down, which is
    taken if it brackets below V4. offset is the replicas' frequency share above the main ring's."""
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
        elif band < 7 and curve(band).frequency(V4 * scale) < target:
            up = brackets(band + 1) and curve(band + 1).frequency(V2 * scale) < target
            return band + 1 if up else band
        elif band > 0 and curve(band).frequency(V2 * scale) >= target:
            down = brackets(band - 1) and curve(band - 1).frequency(V4 * scale) >= target
            return band - 1 if down else band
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


def boost_rule(parameters, window):
    """The logic's rule for the end of the boost, from logic_parameters."""
    return loop.BoostRule(parameters["BOOST_MIN"], parameters["BOOST_CLEAN"], parameters["BOOST_MAX"], window)


def lock_worst(table, curves, points, corner, precharge, filter_unit, boost_r, rule, sequence=11, precharge_min=3):
    """Longest retarget to lock over ratios, holding bands, spreads and both signs of the preset error,
    with the boost from the start until the edge that rule picks, and the lock counted after it.

    The precharge time measured at the corner's cscale is moved with the spread's capacitors. Returns
    (label, lock, settle, precharge) in seconds."""
    scale = corner["vdd"] / 0.70
    worst = (None, 0.0, 0.0, 0.0)
    for ratio in loop.RATIOS:
        for label, (pump, kvco) in points[ratio].items():
            curve = curves[int(label.removeprefix("band"))]
            base = loop.base_loop(pump, table[ratio], kvco, ratio, filter_unit)
            boosted = loop.base_loop(pump, table[ratio], kvco, ratio, filter_unit, boost_r, corner["rscale"])
            for r_scale, c_scale in loop.SPREADS:
                case = loop.at_spread(base, r_scale, c_scale, corner["rscale"])
                fast = loop.at_spread(boosted, r_scale, c_scale, corner["rscale"])
                charge = precharge * c_scale / corner["cscale"]
                for sign in (1, -1):
                    # the precharge can only land inside the ladder's span
                    target = ratio * loop.F_REF * (1 + sign * PRESET_ERROR)
                    top, bottom = curve.frequency(V5 * scale), curve.frequency(V1 * scale)
                    start = curve.vctl(min(max(target, bottom), top))
                    reference, errors, _ = loop.settle(case, curve, start, SETTLE_CYCLES, boost=fast, boost_rule=rule)
                    ended = loop.boost_length(errors, rule)
                    locked = None if ended is None else loop.lock_cycle(errors, rule.window, start=ended - 1)
                    tag = f"N={ratio} {label} R{r_scale:g} C{c_scale:g} preset {sign * PRESET_ERROR:+.0%}"
                    if locked is None:
                        raise measure.MeasureError(f"{tag}: no lock within {SETTLE_CYCLES} cycles")
                    if loop.loses_lock(errors, locked, rule.window):
                        raise measure.MeasureError(f"{tag}: lock is lost again after it is declared")
                    total = loop.lock_time(float(reference[locked]), charge, sequence, precharge_min)
                    if total > worst[1]:
                        worst = (tag, total, float(reference[locked]), charge)
    return worst


def ring_curves(vdd):
    """Every band's frequencies at LEVELS, from band 0 up, each band's holds bounded by the band below,
    and the fitted curves. The band that holds the top ratio is checked at a finer step."""
    measured = {}
    for band in BANDS:
        measured[band] = ring_frequencies(band, slowest=measured.get(band - 1))
        print("* band %d GHz at vctl %s: %s" % (band, " ".join(f"{v:g}" for v in LEVELS),
                                               " ".join(f"{f / 1e9:.4f}" for f in measured[band])))
    curves = {band: loop.fit_curve(LEVELS, measured[band]) for band in BANDS}

    # time step against a finer one, in the band and at the level nearest the fastest target
    top = searched_band(curves, loop.RATIOS[-1], vdd)
    if top is None:
        raise measure.MeasureError(f"the band search finds no band for {loop.RATIOS[-1] * loop.F_REF / 1e9:.2f} GHz")
    nearest = min(range(len(LEVELS)), key=lambda index: abs(LEVELS[index] - curves[top].vctl(loop.RATIOS[-1] * loop.F_REF)))
    coarse = measured[top][nearest]
    fine = ring_frequencies(top, (LEVELS[nearest],), CHECK_STEP, CHECK_METHOD, slowest=(0.9 * coarse,))[0]
    drift = abs(coarse / fine - 1)
    print(f"* band {top} at {LEVELS[nearest]} V with {METHOD} at {STEP} against {CHECK_METHOD} at {CHECK_STEP}: "
          f"{100 * drift:.2f} % apart")
    if drift > CHECK_TOLERANCE:
        raise measure.MeasureError(f"the {STEP} step moves the ring by {100 * drift:.2f} %")
    return curves, measured


class Parts:
    """CPU time (s) of the bench and its runs, by part."""

    def __init__(self):
        self.times, self.last = {}, self.now()

    @staticmethod
    def now():
        own, runs = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime

    def done(self, part):
        now = self.now()
        self.times[part] = self.times.get(part, 0.0) + now - self.last
        self.last = now

    def total(self):
        return self.now()


def hand_corner(entry):
    """Set signoff's variables for a corner of the limits file, for runs by hand outside signoff."""
    import os
    os.environ.update({"SIGNOFF_CORNER": entry["name"], "SIGNOFF_PROCESS": entry["process"],
                       "SIGNOFF_VDD": str(entry["vdd"]), "SIGNOFF_TEMP": str(entry["temp"]),
                       **{f"SIGNOFF_{key.upper()}": str(value) for key, value in entry["params"].items()},
                       "SIGNOFF_DIR": str(spice.ROOT / "build" / "run" / f"model_{entry['name']}")})


def limit_corners():
    import tomllib
    return tomllib.loads((spice.ROOT / "signoff/pll.limits.toml").read_text())["corner"]


def choose():
    """Measure every corner of the limits and print the code table that suits them all."""
    groups = {ratio: [] for ratio in loop.RATIOS}
    filter_unit = filter_values(spice.cells(["lf"]))
    for entry in limit_corners():
        hand_corner(entry)
        print(f"* corner {entry['name']}")
        corner = spice.corner()
        curves, _ = ring_curves(corner["vdd"])
        points, _ = operating_points(curves, pump_currents(loop.CODES), corner["vdd"])
        for ratio in loop.RATIOS:
            groups[ratio].append(({f"{entry['name']} {label}": point for label, point in points[ratio].items()},
                                  corner["rscale"]))
    table = loop.choose_table(groups, filter_unit)
    print("* code table for every corner: " + " ".join(f"{ratio}:{table[ratio]}" for ratio in loop.RATIOS))


def cells_digest(names):
    """SHA-256 of the cells' files in spice/, in the order given, which the committed fit names."""
    digest = hashlib.sha256()
    for name in names:
        path = spice.ROOT / "spice" / f"{name}.sp"
        digest.update(name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--choose", action="store_true", help="measure every corner and print a code table")
    parser.add_argument("--write", default="", help="also write the fitted parameters to this file")
    parser.add_argument("--logic", default="",
                        help="NAME=V1,V2,...: values of a parameter of the logic to run the lock sweeps and the design "
                             "calculator at as well, by hand")
    parser.add_argument("--corner", default="", help="a corner of the limits file, for runs by hand outside signoff")
    options = parser.parse_args()
    if options.choose:
        choose()
        return
    if options.corner:
        entries = [entry for entry in limit_corners() if entry["name"] == options.corner]
        if len(entries) != 1:
            raise measure.MeasureError(f"no corner {options.corner!r} in the limits file")
        hand_corner(entries[0])
    parts = Parts()
    corner = spice.corner()
    vdd = corner["vdd"]
    parameters = logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())
    table = parameters["CODE_TABLE"]

    # block runs for the fit
    curves, measured = ring_curves(vdd)
    parts.done("ring")
    currents = pump_currents(loop.BOOST_CODES)
    leakage = pump_leakage(max(table.values()))
    parts.done("pump")
    filter_unit = filter_values(spice.cells(["lf"]))
    boost_r, boost_each = boost_resistance(vdd)
    parts.done("filter")
    runs = precharge_runs(vdd)
    precharge_time = max(result["time_ns"] for _, _, result in runs.values()) * 1e-9
    capacitance = (filter_unit["c1"] + filter_unit["c2"]) * corner["cscale"]
    precharged = precharge_fit(runs, capacitance)
    parts.done("precharge")
    reset, windows, thresholds, estimates = detector(vdd, table[loop.RATIOS[-1]])
    parts.done("detector")
    divider = divider_run(vdd)
    parts.done("divider and watchdog")

    values = fit_parameters(corner, band_tables(measured), currents, leakage, precharged, reset, windows, divider,
                            filter_unit, boost_r, table, parameters["CONV_CYCLES"])
    comments = [f"generated by bench/model.py at corner {corner['name']} ({corner['process']}, {vdd:g} V, "
                f"{corner['temp']:g} C) from ring, pump, filter, precharge, detector, divider and watchdog runs",
                f"cells {' '.join(FIT_CELLS)} sha256 {cells_digest(FIT_CELLS)}",
                "command: make fit (python3 bench/model.py --write model/fit_tt.params, at tt)",
                "not measured: fref, fdc.conv_ns (the logic's CONV_CYCLES), fdc.offset (the replicas run as the main ring), "
                "lf.vctl_init and lf.vz_init (the filter starts discharged)"]
    fit = rnloop.format_params(values, comments)
    folder = spice.workdir("model")
    (folder / "fit.params").write_text(fit)
    if options.write:
        Path(options.write).write_text(fit)
    parts.done("fit")

    # the real-number loop around the logic, with the replicas off so that the worst start is at the
    # preset row's limit on either side
    bench = LockBench(fit, folder)
    sweeps = lock_sweeps(bench)
    (label, lock), each = slowest([(offset, result) for offset, _, result in sweeps])
    parts.done("real-number loop")

    # linear analysis and the design calculator with the logic's own table and sequence
    points, locks = operating_points(curves, currents, vdd)
    worst = loop.worst_cases(table, points, corner["rscale"], filter_unit=filter_unit)
    boosted = loop.worst_cases(table, points, corner["rscale"], filter_unit=filter_unit, boost_r=boost_r)
    own = loop.choose_table({ratio: [(points[ratio], corner["rscale"])] for ratio in loop.RATIOS}, filter_unit)
    sequence = sequence_cycles(parameters)
    calculated = lock_worst(table, curves, points, corner, precharge_time, filter_unit, boost_r,
                            boost_rule(parameters, windows[0]), sequence, parameters["PRE_MIN_CYCLES"])
    parts.done("analysis")

    if options.logic:
        name, _, listed = options.logic.partition("=")
        if name not in parameters or name == "CODE_TABLE" or not listed:
            raise measure.MeasureError(f"--logic {options.logic!r} does not name an integer parameter of pll_ctrl")
        offsets = [offset for offset, _, _ in sweeps]
        for value in (int(item) for item in listed.split(",")):
            other = LockBench(fit, folder, {name: value})
            with ThreadPoolExecutor(max_workers=2) as pool:
                results = list(pool.map(lambda offset: (offset, other.run(offset, scan=False)), offsets))
            (case, seconds), _ = slowest(results)
            tag, total, _, _ = lock_worst(table, curves, points, corner, precharge_time, filter_unit, boost_r,
                                          boost_rule({**parameters, name: value}, windows[0]), sequence,
                                          parameters["PRE_MIN_CYCLES"])
            print(f"* {name} {value}: real-number loop {seconds * 1e9:.1f} ns ({case}); "
                  f"design calculator {total * 1e9:.1f} ns ({tag})")
        parts.done("logic scan")

    # report
    for ratio in loop.RATIOS:
        for label_band, (pump, kvco) in points[ratio].items():
            print(f"* N={ratio} {label_band}: vctl {locks[ratio][label_band]:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V "
                  f"({kvco / (ratio * loop.F_REF):.2f} f/V), Icp {pump[table[ratio]] * 1e6:.1f} uA at code {table[ratio]}, "
                  f"{pump[loop.boost_code(table[ratio])] * 1e6:.1f} uA at code {loop.boost_code(table[ratio])} in the boost")
    print(f"* fit: Iu {values['cp.iu'] * 1e6:.3f} uA, leakage {values['cp.leak'] * 1e9:.3f} nA out of vctl "
          f"({leakage[1].min() * 1e9:.3f} to {leakage[1].max() * 1e9:.3f} nA over {PUMP_SWEEP[0]:g} to {PUMP_SWEEP[1]:g} V), "
          f"up/down mismatch {values['cp.mismatch'] * 100:.2f} %")
    print(f"* fit: R {filter_unit['r'] * corner['rscale']:.0f} Ohm, {boost_r:.0f} Ohm with boost high "
          f"({' '.join(f'{value:.0f}' for value in boost_each)} over vz {' '.join(f'{v:g}' for v in BOOST_LEVELS)} V at 0.70 V), "
          f"C1 {filter_unit['c1'] * corner['cscale'] * 1e12:.2f} pF, C2 {filter_unit['c2'] * corner['cscale'] * 1e12:.3f} pF")
    print(f"* fit: precharge {values['pre.i_up'] * 1e6:.1f} uA up and {values['pre.i_down'] * 1e6:.1f} uA down, "
          f"overshoot {values['pre.over_up'] * 1e3:.1f} and {values['pre.over_down'] * 1e3:.1f} mV")
    for (tap, sign), value in thresholds.items():
        print(f"* detector: {'W' if tap == 'w5' else '2W'} with fb {'late' if sign > 0 else 'early'}: "
              f"{value * 1e12:.1f} ps from the flags, {estimates[tap][sign] * 1e12:.1f} ps from the crossings")
    print(f"* fit: PFD reset {reset * 1e12:.1f} ps; W {windows[0] * 1e12:.1f} ps and 2W {windows[1] * 1e12:.1f} ps "
          f"from the flags; divider delay {values['div.delay_ns'] * 1e3:.1f} ps with its first edge on clock edge "
          f"{divider[1]}; watchdog period {values['wdog.period_ns']:.3f} ns; conversion {values['fdc.conv_ns']:.0f} ns")
    print(f"* fit written to {folder / 'fit.params'}" + (f" and {options.write}" if options.write else ""))
    for offset, starts, (locks_found, abandoned) in sweeps:
        scanned = min(starts.values()), max(starts.values())
        slow, fast = start_range(locks_found, abandoned)
        print(f"* replicas {offset:+.2%}: starts {scanned[0]:+.2%} to {scanned[1]:+.2%} in the offset scan, "
              f"{slow:+.2%} to {fast:+.2%} in the lock sweep")
        for (start, end), (seconds, begun) in locks_found.items():
            print(f"*   {start} to {end}: start {begun:+.2%}, lock {seconds * 1e9:.1f} ns")
        (start, via, end), (seconds, begun) = abandoned
        print(f"*   {start} to {via} abandoned for {end}: start {begun:+.2%}, lock {seconds * 1e9:.1f} ns")
    for offset, _, (locks_found, abandoned) in sweeps:
        slow, fast = start_range(locks_found, abandoned)
        reached = -slow if offset > 0 else fast
        if reached < PRESET_ERROR:
            raise measure.MeasureError(f"with the replicas {offset:+.2%} off the lock sweep's worst start is "
                                       f"{reached:.2%}, short of the preset row's {PRESET_ERROR:.0%}")
    print(f"* smallest bandwidth at {worst['bw_min'][0]}, largest at {worst['bw_max'][0]}, "
          f"smallest margin at {worst['pm_min'][0]}")
    print(f"* boost mode (pump at four times the code, R {boost_r:.0f} Ohm): "
          f"bandwidth {boosted['bw_min'][1] / 1e6:.3f} to {boosted['bw_max'][1] / 1e6:.3f} MHz, smallest margin "
          f"{boosted['pm_min'][1]:.2f} deg at {boosted['pm_min'][0]}")
    print("* bw_min_mhz, bw_max_mhz and pm_min_deg come from the linear analysis of model/loop.py in normal mode, "
          "on the fitted ring gain, pump currents and lf.sp's R, C1 and C2")
    print("* code table this corner alone would pick: " + " ".join(f"{ratio}:{own[ratio]}" for ratio in loop.RATIOS))
    tag, total, settle, charge = calculated
    print(f"* design calculator: the Python cycle model's slowest retarget is {tag}, {total * 1e9:.1f} ns, "
          f"settling {settle * 1e9:.1f} ns after a precharge of {charge * 1e9:.1f} ns")
    for sweep_label, seconds in each:
        print(f"* real-number loop: slowest retarget {sweep_label}, {seconds * 1e9:.1f} ns")
    print(f"* lock_ns comes from the real-number models around rtl/pll_ctrl.sv in Icarus (tb/lock_tb.sv), every "
          f"ordered pair of ratios and one abandoned retarget, with the replicas off so that the worst start is "
          f"{PRESET_ERROR:.0%} fast and {PRESET_ERROR:.0%} slow; the slowest is {label}")
    print("* cpu by part (s): " + ", ".join(f"{part} {seconds:.1f}" for part, seconds in parts.times.items()))
    for ratio in loop.RATIOS:
        print(f"code_n{ratio} = {table[ratio]}")
    print(f"iu_ua = {values['cp.iu'] * 1e6:.3f}")
    print(f"bw_min_mhz = {worst['bw_min'][1] / 1e6:.3f}")
    print(f"bw_max_mhz = {worst['bw_max'][1] / 1e6:.3f}")
    print(f"pm_min_deg = {worst['pm_min'][1]:.2f}")
    print(f"precharge_ns = {precharge_time * 1e9:.2f}")
    print(f"w_ps = {windows[0] * 1e12:.1f}")
    print(f"w2_ps = {windows[1] * 1e12:.1f}")
    print(f"lock_ns = {lock * 1e9:.2f}")
    print(f"cpu_s = {parts.total():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, loop.LoopError, rnloop.RnLoopError, ValueError,
            OSError) as error:
        spice.fail(str(error))
