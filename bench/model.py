"""Loop model at one corner: ring and pump measured on transistors, fitted, then analysed."""

import argparse
import re
import resource
import sys
from pathlib import Path

import numpy as np

# the project root goes first so that the model package wins over this script's own name
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import precharge  # noqa: E402
import spice  # noqa: E402
from model import loop  # noqa: E402

BANDS = range(8)
LEVELS = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
# each step leaves at least two periods at 0.9 GHz after the ring has followed vctl
FIRST_NS = 2.5
HOLD_NS = 2.8
SKIP_NS = 0.6
# Trap at 5 ps stalls on the loaded ring (time step too small), so the sweep runs gear at 5 ps and the
# point nearest 3.75 GHz is checked against trap at 1 ps. There the two differ by 1 % at tt and 2.4 %
# at ss, which moves Kvco and the bandwidth by about as much, so 3 % is allowed.
STEP, METHOD = "5p", "gear"
CHECK_STEP, CHECK_METHOD = "1p", "trap"
CHECK_TOLERANCE = 0.03
RING_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"]

PUMP_CELLS = ["cpbias", "cp"]
PUMP_SWEEP = (0.15, 0.55, 0.01)

PRESET_ERROR = 0.10
SETTLE_CYCLES = 250
# ladder levels V1 and V5 at 0.70 V, which scale with vdd
V1, V5 = 0.25, 0.45
# precharge from each end of the control range to the farther midpoint tap (m45 and m12)
TAP_LOW, TAP_HIGH = 5, 8
SPAN_LOW, SPAN_HIGH = 0.20, 0.50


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
        code_nets = " ".join(level(bit) for bit in bits(code, 4))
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

def precharge_seconds():
    """Longest precharge over both ends of the control range, from go to done (s)."""
    longest = 0.0
    for tap, start in ((TAP_HIGH, SPAN_LOW), (TAP_LOW, SPAN_HIGH)):
        folder = spice.workdir("model") / f"precharge_{tap}"
        folder.mkdir(parents=True, exist_ok=True)
        result = precharge.precharge(tap, start, start, name=f"precharge_{tap}", folder=folder)
        if not result["done"] or result["time_ns"] is None:
            raise measure.MeasureError(f"precharge to tap {tap} from {start} V never finished")
        longest = max(longest, result["time_ns"] * 1e-9)
    return longest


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
    """Reference cycles from a ratio write to the precharge: gate close, one to load the codes,
    the conversion and one to evaluate it."""
    return parameters["GATE_CYCLES"] + 1 + parameters["CONV_CYCLES"] + 1


# ---- analysis ----

def holding_bands(curves, ratio, vdd):
    """Bands whose converter window [f(V1), f(V5)] holds the ratio's target."""
    target = ratio * loop.F_REF
    scale = vdd / 0.70
    return [band for band, curve in curves.items()
            if curve.frequency(V1 * scale) <= target <= curve.frequency(V5 * scale)]


def searched_band(curves, ratio, vdd):
    """The band that the logic's calibration settles on, or None.

    As in pll_ctrl, the search starts at band 4 between 0 and 8, moves up when the ring is slow at V5
    (all ones), down when it is fast at V1 (all zeros), and stops on the first band that brackets."""
    target = ratio * loop.F_REF
    scale = vdd / 0.70
    low, top, band = 0, 8, 4
    while True:
        if band not in curves:
            raise measure.MeasureError(f"the band search for N={ratio} needs band {band}, which was not measured")
        curve = curves[band]
        if curve.frequency(V5 * scale) < target:
            low = band + 1
        elif curve.frequency(V1 * scale) >= target:
            top = band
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
    options = parser.parse_args()
    if options.choose:
        choose()
        return
    bands = [int(band) for band in options.bands.split(",")] if options.bands else list(BANDS)
    mark = "* " if options.bands else ""
    corner, curves, currents, points, locks = measure_corner(bands)
    vdd = corner["vdd"]
    iu = float(np.mean([np.interp(0.35 * vdd / 0.70, sweep, (up + down) / 2) / code
                        for code, (sweep, up, down) in currents.items()]))
    precharge = precharge_seconds()

    # linear analysis with the logic's own table and sequence
    parameters = logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())
    table = parameters["CODE_TABLE"]
    sequence = sequence_cycles(parameters)
    worst = loop.worst_cases(table, points, corner["rscale"])
    own = loop.choose_table({ratio: [(points[ratio], corner["rscale"])] for ratio in loop.RATIOS})

    # lock estimate
    tag, lock, settle, charge = lock_worst(table, curves, points, corner, precharge, sequence,
                                           parameters["PRE_MIN_CYCLES"])

    for ratio in loop.RATIOS:
        for label, (pump, kvco) in points[ratio].items():
            print(f"* N={ratio} {label}: vctl {locks[ratio][label]:.3f} V, Kvco {kvco / 1e9:.2f} GHz/V "
                  f"({kvco / (ratio * loop.F_REF):.2f} f/V), Icp {pump[table[ratio]] * 1e6:.1f} uA at code {table[ratio]}")
    print(f"* smallest bandwidth at {worst['bw_min'][0]}, largest at {worst['bw_max'][0]}, "
          f"smallest margin at {worst['pm_min'][0]}")
    print("* code table this corner alone would pick: " + " ".join(f"{ratio}:{own[ratio]}" for ratio in loop.RATIOS))
    for ratio in loop.RATIOS:
        print(f"{mark}code_n{ratio} = {table[ratio]}")
    print(f"{mark}iu_ua = {iu * 1e6:.3f}")
    print(f"{mark}bw_min_mhz = {worst['bw_min'][1] / 1e6:.3f}")
    print(f"{mark}bw_max_mhz = {worst['bw_max'][1] / 1e6:.3f}")
    print(f"{mark}pm_min_deg = {worst['pm_min'][1]:.2f}")
    print(f"* lock_ns comes from the Python model of the loop run cycle by cycle, not from a transistor run. "
          f"The slowest case is {tag}: {sequence} reference cycles of the sequencer, a precharge of "
          f"{charge * 1e9:.1f} ns seen through a two-cycle synchroniser, settling with the lock count "
          f"{settle * 1e9:.1f} ns")
    print(f"{mark}precharge_ns = {precharge * 1e9:.2f}")
    print(f"{mark}settle_ns = {settle * 1e9:.2f}")
    print(f"{mark}lock_ns = {lock * 1e9:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, loop.LoopError, ValueError) as error:
        spice.fail(str(error))
