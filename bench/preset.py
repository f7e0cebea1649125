"""Preset bench: converter, precharge and ring on transistors, and the preset for the loop bench."""

import contextlib
import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import oppoint  # noqa: E402
import precharge  # noqa: E402
import spice  # noqa: E402

REF_PERIOD = 4e-9
REF_FIRST = 1e-9                # first reference rising edge
EN_AT = REF_FIRST + 0.5e-9      # en rises half a nanosecond after a reference edge, as from the logic
BIAS_RUN = 150e-9
BIAS_STEP = "20p"               # ib within 0.01 mV of a 10 ps run at tt
# The relock run at tt, seed 1, stops on a time step too small at a reference edge 86 ns after the
# return at 20 ps, at either charge tolerance, and runs to its end at 10 ps.
BIAS_STALL_STEP = "10p"
BIAS_DRIFT = 0.5e-3             # V a reference period at the end of the bias run, 1 mV over the last two
STEP = "3p"                     # about 90 steps a replica cycle; 4 ps and 5 ps stall on a ring edge
# At ff the ring cells' load devices ring under trap at 3 ps and the step collapses
# (doc/notes/rring-ff-step.md), at either charge tolerance, so the fastest corner runs at 2.5 ps.
FAST_STEP = "2.5p"


def max_step():
    return FAST_STEP if spice.corner()["name"] == "ff" else STEP

# The maximum step sets the step of the ring decks. At a charge tolerance of 1e-16 the small
# devices' charges cut the step at tt and ff and a fifth of the steps were rejected, for about 40 %
# more CPU and replicas within 0.1 % of these (doc/notes/preset-charge-tolerance.md). The 1 TOhm
# shunt lets KLU solve the nodes that only device capacitance ties down (0.5 pA at most onto an
# integrator, well under its 10 uA).
CHARGE_TOLERANCE = "1e-15"
OPTIONS = f"* shunt: 1 TOhm from every node to ground\n.option chgtol={CHARGE_TOLERANCE} klu rshunt=1e12\n"
# A run that stops on a time step too small runs once more at the tighter tolerance.
STALL_TOLERANCE = "1e-16"
STALL = re.compile(r"timestep too small", re.I)
# At ff no operating point of the conversion deck is found at the 1 TOhm shunt, because nodes that
# only leakage holds in the window counters' divider cells and elsewhere have no defined level
# (doc/notes/fdc-ff-start.md). At every corner the conversion therefore solves its operating point
# first at START_SHUNT and then runs at the bench's shunt from .ic on every node of that solution.
START_SHUNT = 1e9
EDGE = 20e-12
LEVELS = 5
CONVERTER = ["fdc", "ftime", "rring", "ring", "vco_bias", "vco_cell", "fwin", "div23", "fvc", "fcmp", "ladder"]

# A conversion: en at E0, rst falls at E1, start and twin at E2, twin ends at E3, the comparators
# decide at E5 and the logic samples q at E6. q is latched from E5, so the deck stops Q_READ after E5
# and reads q there.
REGISTER_EDGES = {"rst": 1, "start": 2, "twin_end": 3, "compare": 5}
Q_READ = 0.6e-9


# CPU of the ngspice runs by part of the bench (s), and the runs repeated after a stall
CPU_BY_PART = {}
STALLED = []


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def part(name):
    """Adds the CPU of the runs inside the block to CPU_BY_PART[name]."""
    before = children_cpu()
    try:
        yield
    finally:
        CPU_BY_PART[name] = CPU_BY_PART.get(name, 0.0) + children_cpu() - before


def simulate(name, body, cell_names, folder, netlist=None):
    """spice.run, repeated once at STALL_TOLERANCE if the run stops on a time step too small."""
    try:
        return spice.run(name, body, cell_names, folder=folder, netlist=netlist)
    except spice.SimulationError as error:
        if not STALL.search(str(error)) or OPTIONS not in body:
            raise
    STALLED.append(f"{Path(folder).name}/{name}")
    tight = OPTIONS.replace(f"chgtol={CHARGE_TOLERANCE}", f"chgtol={STALL_TOLERANCE}")
    return spice.run(name, body.replace(OPTIONS, tight), cell_names, folder=folder, netlist=netlist)


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def rail(bit):
    return "vdd" if bit else "0"


def driver(name, source, out):
    """Two inverters of kit size behind a PWL source, so that every edge is a real one."""
    return (f"Np{name}1 {name}m {source} vdd vdd pmos_rvt l=20n nfin=3\n"
            f"Nn{name}1 {name}m {source} 0 0 nmos_rvt l=20n nfin=3\n"
            f"Np{name}2 {out} {name}m vdd vdd pmos_rvt l=20n nfin=3\n"
            f"Nn{name}2 {out} {name}m 0 0 nmos_rvt l=20n nfin=3\n"
            f"cw{name}m {name}m 0 {{cwire}}\n")


def logic_load(net):
    """One logic input on a net."""
    return (f"Nl{net}p l{net} {net} vdd vdd pmos_rvt l=20n nfin=3\n"
            f"Nl{net}n l{net} {net} 0 0 nmos_rvt l=20n nfin=3\n"
            f"cwl{net} l{net} 0 {{cwire}}\n")


def reference(stop, gap=None):
    """A 250 MHz reference with 20 ps edges, first rising edge at REF_FIRST. gap (begin, end) is an
    outage: the periods that would start inside it stay low."""
    points = ["0 0"]
    time = REF_FIRST
    while time < stop:
        if gap is None or not gap[0] <= time < gap[1]:
            points += [f"{time - EDGE / 2:.4e} 0", f"{time + EDGE / 2:.4e} {{vdd}}",
                       f"{time + REF_PERIOD / 2 - EDGE / 2:.4e} {{vdd}}", f"{time + REF_PERIOD / 2 + EDGE / 2:.4e} 0"]
        time += REF_PERIOD
    return f"vrefsrc refsrc 0 pwl({' '.join(points)})\n" + driver("ref", "refsrc", "ref")


def bias_level(folder, seed=None):
    """The settled integrator bias of ftime, from a run of ftime alone with en low (V).

    The bias filter takes about 100 ns to settle, which a conversion deck cannot afford, so the
    conversion starts from this level. The run starts from the diode against the switched
    capacitor's mean resistance and lasts BIAS_RUN."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    with part("bias"):
        held_run("bias", bias_deck(settled_start(folder), BIAS_RUN, seed), ["v(ib)"], BIAS_RUN, folder, seed)
    return settled_bias(measure.load(Path(folder) / "wave.txt"))


def bias_deck(start, stop, seed=None, gap=None):
    """ftime alone with en low and the reference running to stop, ib and the diode starting at start."""
    return (f"vsup vdd 0 {{vdd}}\nxtime ref 0 rst start twin smp cmp ib vdd 0 {cell_name('ftime', 'xtime', seed)}\n"
            + reference(stop, gap) + f".ic v(ib)={start:.5f} v(xtime.ibr)={start:.5f}\n" + OPTIONS)


def held_run(name, deck, vectors, stop, folder, seed):
    """A bias deck run to stop from its operating point at START_SHUNT, every node held there.

    At ff the operating point at the bench's 1 TOhm shunt is not found for some seeds, because the
    inner nodes of ftime's nand stacks sit between two off devices while en is low
    (doc/notes/preset-ff-bias-junctions.md), so the bias runs start as the conversion does."""
    netlist = seeded(["ftime"], seed, {"xtime": "ftime"})
    voltages = start_point(f"{name}_start", deck, ["ftime"], folder, netlist)
    for step in (BIAS_STEP, BIAS_STALL_STEP):
        body = (held_start(deck, voltages) + saved(vectors)
                + spice.control(f"tran {step} {stop:.4e} 0 {step}", vectors))
        try:
            return simulate(name, body, ["ftime"], folder, netlist=netlist)
        except spice.SimulationError as error:
            if step == BIAS_STALL_STEP or not STALL.search(str(error)):
                raise
            STALLED.append(f"{Path(folder).name}/{name} at {BIAS_STALL_STEP}")


# Relock after a lost reference. ftime's bias only runs on the reference, and the logic raises en on
# the 77th reference edge after the return: 8 edges for the detector to clear lor, two for its
# synchroniser, RETURN_CYCLES (64) in FROZEN for the bias, then START and STOP (rtl/pll_ctrl.sv,
# confirmed in Icarus on the logic bench's case lor_convert). The reference stops low, which leaves
# csw off the diode, and for RELOCK_STOP.
RELOCK_EDGES = 77
RELOCK_STOP = 2e-6


def relock_times(stop=RELOCK_STOP):
    """(first edge after the outage, start of the conversion deck's time axis) in the relock run (s).

    The outage begins at BIAS_RUN and the reference returns on its own grid. The conversion deck
    begins REF_FIRST before the edge that raises en, so that its first edge is that one."""
    if stop < 2 * REF_PERIOD:
        raise ValueError(f"a stop of {stop * 1e9:.1f} ns is no outage")
    first = REF_FIRST + np.ceil((BIAS_RUN + stop - REF_FIRST) / REF_PERIOD - 1e-9) * REF_PERIOD
    return float(first), float(first + (RELOCK_EDGES - 1) * REF_PERIOD - REF_FIRST)


def relock_bias(folder, seed=None, stop=RELOCK_STOP):
    """ftime's bias where a conversion after a lost reference starts: the bias run of bias_level, then
    the reference stopped for stop and back for RELOCK_EDGES edges.

    Returns settled (ib before the stop), ib and ibr at the start of the conversion deck (V), and low
    (V), how far ib lies below its settled level there."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    _, begin = relock_times(stop)
    with part("relock"):
        deck = bias_deck(settled_start(folder), begin + REF_PERIOD, seed, (BIAS_RUN, BIAS_RUN + stop))
        held_run("relock_bias", deck, ["v(ib)", "v(xtime.ibr)"], begin + 1e-12, folder, seed)
    return relocked(measure.load(Path(folder) / "wave.txt"), begin)


def relocked(wave, begin):
    """settled, ib, ibr and low of relock_bias from its waves, with the conversion deck starting at begin."""
    time = wave["time"]
    if time[-1] < begin - 1e-12:
        raise measure.MeasureError(f"the relock run ends at {time[-1] * 1e9:.1f} ns, before {begin * 1e9:.1f} ns")
    if begin <= BIAS_RUN:
        raise ValueError("the conversion must start after the bias run")
    end = time[np.searchsorted(time, BIAS_RUN - 1e-12)]
    settled = settled_bias({name: values[time <= end] for name, values in wave.items()})
    ib = float(np.interp(begin, time, wave["v(ib)"]))
    ibr = float(np.interp(begin, time, wave["v(xtime.ibr)"]))
    return {"settled": settled, "ib": ib, "ibr": ibr, "low": settled - ib}


def settled_start(folder):
    """ib of ftime's diode against the switched capacitor's mean resistance (V), where a bias run starts."""
    estimate = ("* shunt: none, a diode against one resistor\nvsup vdd 0 {vdd}\n"
                "rsc vdd ibr {1/(200f*cscale*250e6)}\n"
                "Ndiode ibr ibr 0 0 nmos_lvt l=840n nfin=5 nf=2\n"
                + spice.control("op", ["v(ibr)"]))
    spice.run("bias_estimate", estimate, [], folder=folder)
    return float(measure.load(Path(folder) / "wave.txt")["v(ibr)"][0])


def settled_bias(wave):
    """Mean of ib over the last reference period of the bias run (V).

    The switched-capacitor bias ripples by about 1 mV at ff at the reference rate, so settling is
    judged on the mean of each period: the last two must agree within BIAS_DRIFT."""
    time, ib = wave["time"], wave["v(ib)"]
    if time[-1] < BIAS_RUN - 1e-12:
        raise measure.MeasureError(f"the bias run ends at {time[-1] * 1e9:.1f} ns, before {BIAS_RUN * 1e9:.0f} ns")
    last = time > BIAS_RUN - REF_PERIOD
    before = (time > BIAS_RUN - 2 * REF_PERIOD) & ~last
    if not last.any() or not before.any():
        raise measure.MeasureError("the bias run holds no point in its last two periods")
    drift = abs(float(ib[last].mean() - ib[before].mean()))
    if drift > BIAS_DRIFT:
        raise measure.MeasureError(f"the integrator bias still moves {drift * 1e3:.3f} mV a period at the end of its run")
    return float(ib[last].mean())


def conversion_deck(ratio, band, bias, stop, seed=None, fine=False, diode=None):
    """fdc with its ladder, one conversion from en at EN_AT, coarse or fine. ib starts at bias and
    ftime's diode node at diode, which is bias unless the reference has just returned."""
    band_bits, divide_bits = bits(band, 3), bits(ratio - 8, 3)
    lines = ["vsup vdd 0 {vdd}",
             f"xladder {precharge.LADDER_PORTS} vdd 0 {cell_name('ladder', 'xladder', seed)}",
             f"xfdc ref en fine {' '.join(f'b{i}' for i in range(3))} {' '.join(f'd{i}' for i in range(3))} "
             "v1 v2 v3 v4 v5 m12 m23 m34 m45 q0 q1 q2 q3 q4 vdd 0 fdc",
             f"rfine fine {rail(fine)} 1k"]
    lines += [f"rb{i} b{i} {rail(bit)} 1k" for i, bit in enumerate(band_bits)]
    lines += [f"rd{i} d{i} {rail(bit)} 1k" for i, bit in enumerate(divide_bits)]
    body = "\n".join(lines) + "\n" + reference(stop)
    body += f"vensrc ensrc 0 pwl(0 0 {EN_AT - EDGE / 2:.4e} 0 {EN_AT + EDGE / 2:.4e} {{vdd}})\n"
    body += driver("en", "ensrc", "en")
    body += "".join(logic_load(f"q{k}") for k in range(LEVELS))
    body += f".ic v(xfdc.ib)={bias:.5f} v(xfdc.xtime.ibr)={bias if diode is None else diode:.5f}\n"
    body += OPTIONS
    return body


def start_point(name, body, cell_names, folder, netlist):
    """Node voltages of a deck's operating point at START_SHUNT, with its own .ic nodes held: {node: V}.

    Device-internal nodes are left out, since the transient solves them again."""
    text = body.replace(OPTIONS, f"* shunt: {START_SHUNT:.0e} Ohm from every node to ground, for the start only\n"
                                 f".option chgtol={CHARGE_TOLERANCE} klu rshunt={START_SHUNT:.0e}\n")
    if text == body:
        raise ValueError("the deck does not hold the bench's options")
    text += (".control\nset filetype=ascii\ntran 1e-15 1e-15\nwrite start.raw\n"
             "echo bench finished\n.endc\n")
    spice.run(name, text, cell_names, folder=folder, netlist=netlist)
    return oppoint.parse_raw((Path(folder) / "start.raw").read_text())


def held_start(body, voltages):
    """body with its .ic line replaced by one that holds every node at voltages, except the nodes
    that a voltage source drives."""
    driven = {line.split()[1].lower() for line in body.split("\n") if line[:1].lower() == "v"}
    items = [f"v({node})={value:.6f}" for node, value in voltages.items() if node.lower() not in driven]
    lines = [(".ic " if index == 0 else "+ ") + " ".join(items[index:index + 8]) for index in range(0, len(items), 8)]
    found = [line for line in body.split("\n") if line.startswith(".ic ")]
    if len(found) != 1:
        raise ValueError(f"the deck holds {len(found)} .ic lines, one expected")
    return body.replace(found[0], "\n".join(lines))


def saved(names):
    """A .save card for the vectors a deck writes out.

    Without it ngspice keeps every node at every step, which costs a large deck about a tenth of its CPU."""
    return f".save {' '.join(names)}\n"


def conversion_save():
    names = ["v(ref)", "v(en)", "v(xfdc.twin)", "v(xfdc.smp)", "v(xfdc.cmp)", "v(xfdc.ib)"]
    for k in range(1, LEVELS + 1):
        names += [f"v(xfdc.ck{k})", f"v(xfdc.win{k})", f"v(xfdc.xrep{k}.x)", f"v(xfdc.xtgt{k}.x)",
                  f"v(xfdc.rep{k})", f"v(xfdc.tgt{k})"]
    return names + [f"v(q{k})" for k in range(LEVELS)]


def judge_conversion(wave, ratio, vdd):
    """Codes, swings and decision errors of one conversion's waveforms.

    For each level: f_ghz from the replica's edges inside its window, cycles (the window in replica
    cycles, which must be N), q after the comparators decide and q_before just ahead of that, the
    swings of both integrators at the hold, and implied_err_pct, the replica frequency that the two
    held swings imply against f_ghz."""
    time = wave["time"]
    half = vdd / 2
    refs = measure.crossings(time, wave["v(ref)"], half)
    en = measure.crossings(time, wave["v(en)"], half)
    if en.size != 1:
        raise measure.MeasureError(f"{en.size} rising edges of en, one expected")
    edges = refs[refs > en[0]]
    if edges.size < REGISTER_EDGES["compare"]:
        raise measure.MeasureError("the run ends before the comparators decide")
    compare = edges[REGISTER_EDGES["compare"] - 1]
    sample = compare + Q_READ - 0.05e-9
    if time[-1] < sample:
        raise measure.MeasureError("the run ends before q can be read")
    hold = measure.crossings(time, wave["v(xfdc.smp)"], half, rising=False)
    cmp_rise = measure.crossings(time, wave["v(xfdc.cmp)"], half)
    if hold.size != 1 or cmp_rise.size != 1:
        raise measure.MeasureError(f"smp fell {hold.size} times and cmp rose {cmp_rise.size} times, once each expected")
    if abs(cmp_rise[0] - compare) > 0.3e-9:
        raise measure.MeasureError(f"the comparators decide {(cmp_rise[0] - compare) * 1e9:.2f} ns off their edge")
    twin_open = measure.crossings(time, wave["v(xfdc.twin)"], half)
    twin_close = measure.crossings(time, wave["v(xfdc.twin)"], half, rising=False)
    if twin_open.size != 1 or twin_close.size != 1:
        raise measure.MeasureError("the target window must open and close once")
    target_window = twin_close[0] - twin_open[0]
    before = hold[0] - 20e-12

    def at(name, moment):
        return float(np.interp(moment, time, wave[name]))

    levels = []
    for k in range(1, LEVELS + 1):
        clock = measure.crossings(time, wave[f"v(xfdc.ck{k})"], half)
        opens = measure.crossings(time, wave[f"v(xfdc.win{k})"], half)
        closes = measure.crossings(time, wave[f"v(xfdc.win{k})"], half, rising=False)
        if opens.size > 1 or closes.size > 1 or (closes.size and not opens.size):
            raise measure.MeasureError(f"level {k}: the window opened {opens.size} and closed {closes.size} times")
        closed = bool(closes.size and closes[0] < before)
        span = (clock[0] + 1e-9, clock[-1]) if not closed else (opens[0], closes[0])
        frequency = measure.frequency(clock, *span)
        replica = at(f"v(xfdc.xrep{k}.x)", before)
        target = at(f"v(xfdc.xtgt{k}.x)", before)
        reset = at(f"v(xfdc.xtgt{k}.x)", twin_open[0] - 0.1e-9)
        swing_target, swing_replica = reset - target, reset - replica
        level = {"f_ghz": frequency / 1e9, "closed": closed,
                 "cycles": (closes[0] - opens[0]) * frequency if closed else None,
                 "q": at(f"v(q{k - 1})", sample) > half,
                 "q_before": at(f"v(q{k - 1})", compare - 0.1e-9) > half,
                 "swing_target_mv": swing_target * 1e3, "swing_replica_mv": swing_replica * 1e3,
                 "held_mv": (at(f"v(xfdc.tgt{k})", before) - at(f"v(xfdc.rep{k})", before)) * 1e3}
        if closed and swing_replica > 0:
            implied = ratio / REF_PERIOD * swing_target / swing_replica
            level["implied_err_pct"] = (implied / frequency - 1) * 100
        levels.append(level)
    counts = [abs(level["cycles"] - ratio) for level in levels if level["closed"]]
    return {"levels": levels, "target_window_ns": target_window * 1e9,
            "window_err_cycles": max(counts) if counts else None,
            "q": [level["q"] for level in levels], "code": sum(int(level["q"]) << k for k, level in enumerate(levels))}


def conversion(ratio, band, name="conversion", folder=None, seed=None, fine=False, fixed=None, start=None,
               label="conversion"):
    """One conversion at a ratio and band on transistors; returns judge_conversion's dict.

    fixed ({device path: V}) sets some devices' draws (mismatch.by_path). start is relock_bias's dict
    for a conversion after a lost reference; without it the conversion starts from the settled bias.
    label names the part of the bench that the deck's CPU counts in."""
    folder = spice.workdir(name) if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias, diode = (bias_level(folder, seed), None) if start is None else (start["ib"], start["ibr"])
    stop = REF_FIRST + REGISTER_EDGES["compare"] * REF_PERIOD + Q_READ
    deck = conversion_deck(ratio, band, bias, stop, seed, fine, diode)
    netlist = seeded(CONVERTER, seed, {"xladder": "ladder", "xfdc": "fdc"}, fixed)
    names = CONVERTER if netlist is None else [cell for cell in CONVERTER if cell != "fdc"]
    with part(label):
        voltages = start_point(f"{name}_start", deck, names, folder, netlist)
        body = (held_start(deck, voltages) + saved(conversion_save())
                + spice.control(f"tran {max_step()} {stop:.4e} 0 {max_step()}", conversion_save()))
        simulate(name, body, names, folder, netlist=netlist)
    result = judge_conversion(measure.load(folder / "wave.txt"), ratio, spice.corner()["vdd"])
    result["bias_v"] = bias
    return result


# ---- codes, taps and the band search ----

# pre's tap codes: the quarter taps t0..t7 are 0 to 7, then v1, v5 and vdd/2
TAP_V1 = 8
TAP_V5 = 9
TAP_MID = 10
# replica levels at 0.70 V, coarse (v1..v5) and fine (m12..m45, and v5 again)
COARSE_NODES = ("v1", "v2", "v3", "v4", "v5")
FINE_NODES = ("m12", "m23", "m34", "m45", "v5")


def ones(code):
    """Number of levels that read slow; the code must hold exactly five answers."""
    if len(code) != LEVELS:
        raise ValueError(f"a code has {LEVELS} answers, not {len(code)}")
    return sum(bool(answer) for answer in code)


def bracketed(code):
    count = ones(code)
    return 0 < count < LEVELS


def thermometer(code):
    """True when every slow answer sits below every fast one, as the levels rise."""
    ones(code)
    return all(bool(code[k]) >= bool(code[k + 1]) for k in range(LEVELS - 1))


def bracket(code):
    """b for a code that brackets the target between levels b and b + 1 (1 to 4)."""
    if not bracketed(code):
        raise ValueError(f"code {code} brackets no level")
    return ones(code)


def tap(code, fine):
    """pre's tap code after both conversions, as the logic picks it: the quarter tap in the half of
    the bracket that the fine answer of its midpoint replica names (slow: the upper half)."""
    b = bracket(code)
    if len(fine) != LEVELS:
        raise ValueError(f"a fine code has {LEVELS} answers, not {len(fine)}")
    return 2 * (b - 1) + int(bool(fine[b - 1]))


def band_search(convert):
    """Binary search of the logic over bands 0 to 7, one conversion a step.

    convert(band) returns a code. Returns (band, code, steps), steps being the (band, code) pairs
    converted in order. Without a bracket the search ends on the slower side of the gap, as the logic
    stores it, and the code returned is that band's."""
    low, top, band = 0, 8, 4
    steps = []
    while True:
        code = convert(band)
        steps.append((band, code))
        if bracketed(code):
            # A target in the top or bottom interval takes the next band that way where that band
            # brackets it away from its own far end: above V2 after a step up, below V4 after a
            # step down. A probed band is never probed again.
            up = ones(code) == LEVELS - 1
            neighbour = band + 1 if up else band - 1 if ones(code) == 1 else None
            if neighbour is not None and 0 <= neighbour <= 7:
                again = convert(neighbour)
                steps.append((neighbour, again))
                if bracketed(again) and (ones(again) > 1 if up else ones(again) < LEVELS - 1):
                    return neighbour, again, steps
            return band, code, steps
        if ones(code) == LEVELS:
            low = band + 1
        else:
            top = band
        if low == top:
            stored = max(low - 1, 0)
            for visited, visited_code in steps:
                if visited == stored:
                    return stored, visited_code, steps
            code = convert(stored)
            steps.append((stored, code))
            return stored, code, steps
        band = (low + top) // 2


def ideal_code(frequencies, ratio):
    """The code that exact decisions give: level k slow when its frequency is below N x 250 MHz."""
    target = ratio / REF_PERIOD
    return [frequency < target for frequency in frequencies]


def code_choices(frequencies, ratio, uncertainty_pct):
    """Every code that decisions within uncertainty_pct of the target may give, the exact one first."""
    target = ratio / REF_PERIOD
    choices = [ideal_code(frequencies, ratio)]
    doubtful = [k for k, frequency in enumerate(frequencies) if abs(frequency / target - 1) * 100 <= uncertainty_pct]
    for mask in range(1, 1 << len(doubtful)):
        code = list(choices[0])
        for index, k in enumerate(doubtful):
            if mask >> index & 1:
                code[k] = not code[k]
        choices.append(code)
    return choices


def error_pct(frequency, ratio):
    """Frequency against N x 250 MHz (%)."""
    if not frequency > 0:
        raise measure.MeasureError(f"frequency {frequency} is not positive")
    return (frequency * REF_PERIOD / ratio - 1) * 100


# ---- replica and main-ring frequencies ----

# Each band or level is held for HOLD and measured after BAND_SETTLE, about two periods of a 1.6 GHz
# replica. Every target is 2 GHz or more, so a slower replica only has to read slow, and one with
# fewer than two edges in the measured part reads a bound below every target (held_frequencies).
HOLD = 2.0e-9
BAND_SETTLE = 0.7e-9
RING_START = 0.2e-9
RING_CELLS = ["rring", "ring", "vco_bias", "vco_cell"]

# The search starts at band 4 and at high ratios stays in bands 4 to 7, so preset() sweeps that half
# first and bands 0 to 3 only when the search asks for one. The upper half waits UPPER_LEAD after
# the rings start, since the ladder taps recover slowly from the start. Band 4 then reads within
# 0.32 % of the full sweep at tt and ss, and bands 5 to 7 within 0.07 %.
SWEEP_HALVES = ((4, 5, 6, 7), (0, 1, 2, 3))
UPPER_LEAD = 4e-9


def hold_starts(bands, lead=0.0):
    """Start of each hold for a sequence of bands, and the end of the last; the first hold begins
    lead after the rings start."""
    return [RING_START + lead + index * HOLD for index in range(len(bands) + 1)]


def steps_pwl(name, values, out, starts, driven=True):
    """A source stepping through values at the hold starts, behind two inverters when driven."""
    points = [f"0 {values[0]}"]
    for index, value in enumerate(values[1:], start=1):
        moment = starts[index]
        points += [f"{moment - EDGE / 2:.4e} {values[index - 1]}", f"{moment + EDGE / 2:.4e} {value}"]
    source = f"v{name}src {name}src 0 pwl({' '.join(points)})\n"
    return source + driver(name, f"{name}src", out) if driven else source.replace(f"{name}src 0", f"{out} 0", 1)


def band_bits_lines(bands, lead=0.0):
    """Band inputs stepping through the bands, each bit behind two inverters (inverted twice)."""
    lines = ""
    for bit in range(3):
        values = ["{vdd}" if band >> bit & 1 else "0" for band in bands]
        lines += steps_pwl(f"b{bit}", values, f"b{bit}", hold_starts(bands, lead))
    return lines


def enable_lines():
    return (f"vensrc ensrc 0 pwl(0 0 {RING_START - EDGE / 2:.4e} 0 {RING_START + EDGE / 2:.4e} {{vdd}})\n"
            + driver("en", "ensrc", "en"))


def held_frequencies(wave, clocks, starts, bound=False):
    """Mean frequency of each clock over the measured part of each hold (Hz), [clock][hold].

    With bound, a clock with fewer than two edges in a measured part of length L reads 2 / L, a bound
    that lies below every target (2 GHz) for L of 1 ns or more; without it, such a clock fails."""
    time = wave["time"]
    table = []
    for clock in clocks:
        edges = measure.crossings(time, wave[clock], float(wave[clock].max() + wave[clock].min()) / 2)
        row = []
        for begin, end in zip(starts, starts[1:]):
            inside = np.count_nonzero((edges >= begin + BAND_SETTLE) & (edges <= end))
            if bound and inside < 2:
                row.append(2 / (end - begin - BAND_SETTLE))
            else:
                row.append(measure.frequency(edges, begin + BAND_SETTLE, end))
        table.append(row)
    return table


def replica_sweep(folder, seed=None, bands=tuple(range(8)), lead=0.0, fine=False):
    """Frequencies of the replicas in each of bands, held in that order (Hz), [level][index in
    bands]. The five replicas run at v1..v5, or with fine replicas 1 to 4 at m12..m45 alone, since
    replica 5 stays on v5 in a fine conversion and the coarse sweep has measured it there. The first
    hold begins lead after the rings start."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    name = "replicas_fine" if fine else "replicas"
    nodes = FINE_NODES if fine else COARSE_NODES
    count = LEVELS - 1 if fine else LEVELS
    tops = {"xladder": "ladder", **{f"xring{k}": "rring" for k in range(1, count + 1)}}
    body = (f"vsup vdd 0 {{vdd}}\nxladder {precharge.LADDER_PORTS} vdd 0 {cell_name('ladder', 'xladder', seed)}\n"
            + "".join(f"xring{k} {nodes[k - 1]} en b0 b1 b2 ck{k} vdd 0 {cell_name('rring', f'xring{k}', seed)}\n"
                      + logic_load(f"ck{k}") for k in range(1, count + 1))
            + enable_lines() + band_bits_lines(bands, lead) + OPTIONS)
    starts = hold_starts(bands, lead)
    clocks = [f"v(ck{k})" for k in range(1, count + 1)]
    body += saved(clocks) + spice.control(f"tran {max_step()} {starts[-1]:.4e} 0 {max_step()}", clocks, data=f"{name}.txt")
    with part("fine" if fine else "replicas"):
        simulate(name, body, RING_CELLS + ["ladder"], folder, netlist=seeded(RING_CELLS + ["ladder"], seed, tops))
    return held_frequencies(measure.load(Path(folder) / f"{name}.txt"), clocks, starts, bound=True)


def fine_sweep(folder, seed, bands, top):
    """{band: [level]} of the replicas at their fine levels, from UPPER_LEAD after the rings start,
    when the ladder taps have recovered from it. top is {band: frequency of replica 5 at v5} from the
    coarse sweep, which completes each row."""
    if not bands:
        return {}
    rows = replica_sweep(folder, seed, tuple(bands), UPPER_LEAD, fine=True)
    return {band: [row[index] for row in rows] + [top[band]] for index, band in enumerate(bands)}


def swept_codes(sweep, ratio, table=None):
    """convert(band) for band_search from replica frequencies, each half of the bank swept once and
    only when the search first asks for one of its bands. sweep(bands, lead) returns [level][index],
    and table ({band: [level]}) collects what was swept."""
    table = {} if table is None else table

    def convert(band):
        if band not in table:
            half = next(half for half in SWEEP_HALVES if band in half)
            rows = sweep(half, UPPER_LEAD if half[0] else 0.0)
            table.update({member: [row[index] for row in rows] for index, member in enumerate(half)})
        return ideal_code(table[band], ratio)

    return convert


def main_ring(pairs, folder, seed=None):
    """Frequency of the main ring with its loads at each (band, vctl) pair, in order (Hz).

    The ring is held at each control voltage as the filter holds it after precharge; rring is the
    ring with exactly the loads it sees in the loop, so it stands for the main ring here."""
    if not pairs:
        return []
    Path(folder).mkdir(parents=True, exist_ok=True)
    bands = [band for band, _ in pairs]
    body = (f"vsup vdd 0 {{vdd}}\nxring vctl en b0 b1 b2 ck vdd 0 {cell_name('rring', 'xring', seed)}\n"
            + logic_load("ck")
            + enable_lines() + band_bits_lines(bands)
            + steps_pwl("vctl", [f"{vctl:.5f}" for _, vctl in pairs], "vctl", hold_starts(bands), driven=False)
            + OPTIONS)
    starts = hold_starts(bands)
    body += saved(["v(ck)"]) + spice.control(f"tran {max_step()} {starts[-1]:.4e} 0 {max_step()}", ["v(ck)"], data="mainring.txt")
    with part("mainring"):
        simulate("mainring", body, RING_CELLS, folder, netlist=seeded(RING_CELLS, seed, {"xring": "rring"}))
    return held_frequencies(measure.load(Path(folder) / "mainring.txt"), ["v(ck)"], starts)[0]


# ---- mismatch ----

DEFAULT_SEEDS = (1, 2)


def seeds():
    """Mismatch seeds: 1 and 2, or the list in PRESET_SEEDS (comma-separated) for the full sweep."""
    text = os.environ.get("PRESET_SEEDS")
    if text is None:
        return list(DEFAULT_SEEDS)
    try:
        return [int(item) for item in text.split(",") if item.strip()]
    except ValueError as error:
        raise ValueError(f"PRESET_SEEDS={text!r} is not a list of integers") from error


def cell_name(cell, instance, seed):
    """The subcircuit a deck instantiates: the cell itself, or its own copy under mismatch."""
    return cell if seed is None or cell == "fdc" else f"{cell}__{instance}".lower()


def seeded(cell_names, seed, tops, fixed=None):
    """Netlist text for a deck with the seed's mismatch, or None for none (the cells as they are).
    fixed sets the draws of the devices it names (mismatch.by_path)."""
    if seed is None:
        if fixed:
            raise ValueError("a fixed draw needs a seed for the other devices")
        return None
    names = [name for name in cell_names if name != "fdc"]
    text = spice.cells(names)
    if "fdc" in cell_names:
        text += "\n" + spice.level("fdc")
    return mismatch.by_path(text, tops, seed, lambda cell, instance: cell_name(cell, instance, seed), fixed)


# ---- precharge ----

# A preset starts from wherever the last ratio left the filter, so pre runs from both ends of the
# control range (at 0.70 V, scaled with vdd) to the lowest and the highest tap. A tap in between
# takes the error of its direction, interpolated over the tap level.
PRECHARGE_STARTS = {"up": 0.20, "down": 0.50}
PRECHARGE_PROBES = (TAP_V1, TAP_V5)
PRECHARGE_CELLS = ["ladder", "pre", "lf"]


def precharge_netlist(seed):
    """ladder, pre and lf with the seed's mismatch under their own names, or None without a seed."""
    if seed is None:
        return None
    tops = {"xladder": "ladder", "xpre": "pre", "xlf": "lf"}
    return mismatch.by_path(spice.cells(PRECHARGE_CELLS), tops, seed, lambda cell, instance: cell.lower())


def precharge_errors(folder, vdd, seed=None):
    """{direction: [(tap level, error)]}, the settled control voltage less the tap's nominal level (V)
    at each probe tap, from each end of the control range."""
    netlist = precharge_netlist(seed)
    errors = {}
    for direction, start in PRECHARGE_STARTS.items():
        errors[direction] = []
        for sel in PRECHARGE_PROBES:
            name = f"precharge_{direction}_{precharge.tap_node(sel)}"
            with part("precharge"):
                result = precharge.precharge(sel, start * vdd / 0.70, start * vdd / 0.70, name=name,
                                             folder=Path(folder) / name, netlist=netlist)
            if not result["done"]:
                raise measure.MeasureError(f"precharge {direction} to {precharge.tap_node(sel)} never asserted done")
            nominal = precharge.tap_level(sel, vdd)
            errors[direction].append((nominal, result["level"] - nominal))
    return errors


def precharged_level(errors, direction, sel, vdd):
    """The settled control voltage after a precharge to tap sel from one end (V)."""
    nominal = precharge.tap_level(sel, vdd)
    points = sorted(errors[direction])
    return nominal + float(np.interp(nominal, [level for level, _ in points], [error for _, error in points]))


# ---- composition ----

RATIOS = range(8, 16)
DECISION_ALLOWANCE_PCT = 1.5    # decision error assumed before the conversion has measured it


def retarget(replicas, ratio, band, code):
    """Where the logic goes after a coarse conversion at band gives code: ("bracket", band, code) to
    convert again on the midpoints, or ("end", band, tap) for a precharge to v1 or v5.

    Without a bracket the logic steps one band towards the target and converts again, here with
    exact decisions. Across a gap between bands it takes the slower band's v5, and at the end of the
    bank v5 or v1."""
    if bracketed(code):
        return "bracket", band, tuple(bool(answer) for answer in code)
    up = ones(code) == LEVELS
    if up and band == 7:
        return "end", band, TAP_V5
    if not up and band == 0:
        return "end", band, TAP_V1
    neighbour = band + 1 if up else band - 1
    again = ideal_code([row[neighbour] for row in replicas], ratio)
    if bracketed(again):
        return "bracket", neighbour, tuple(again)
    if up and ones(again) == 0:
        return "end", band, TAP_V5
    if not up and ones(again) == LEVELS:
        return "end", neighbour, TAP_V5
    return "end", neighbour, TAP_V5 if up else TAP_V1


def fine_taps(outcome, fine, ratio, uncertainty_pct):
    """Every (band, tap) that an outcome of retarget may end on, given the fine replica frequencies
    {band: [level]}. The midpoint replica's answer may go either way within uncertainty_pct."""
    kind, band, value = outcome
    if kind == "end":
        return {(band, value)}
    b = bracket(value)
    if band not in fine:
        raise measure.MeasureError(f"no fine replica frequencies for band {band}")
    frequency = fine[band][b - 1]
    slow = frequency < ratio / REF_PERIOD
    answers = {slow}
    if abs(error_pct(frequency, ratio)) <= uncertainty_pct:
        answers.add(not slow)
    choices = set()
    for answer in answers:
        code = [False] * LEVELS
        code[b - 1] = answer
        choices.add((band, tap(value, code)))
    return choices


def outcomes(replicas, uncertainty_pct):
    """The band search and every coarse outcome for each ratio, from the replica table [level][band].

    A level within uncertainty_pct of the target may read either way at the searched band, so every
    outcome of such decisions is kept. Returns {ratio: {"band", "code", "outcomes", "steps"}}."""
    plan = {}
    for ratio in RATIOS:
        band, code, steps = band_search(lambda band: ideal_code([row[band] for row in replicas], ratio))
        frequencies = [row[band] for row in replicas]
        found = sorted({retarget(replicas, ratio, band, choice)
                        for choice in code_choices(frequencies, ratio, uncertainty_pct)})
        plan[ratio] = {"band": band, "code": code, "outcomes": found, "steps": len(steps)}
    return plan


def fine_bands(plan):
    """Bands in which some ratio converts again on the midpoints."""
    return sorted({band for entry in plan.values() for kind, band, _ in entry["outcomes"] if kind == "bracket"})


def compose(plan, fine, uncertainty_pct):
    """Adds to each ratio of an outcomes() plan its "choices", every (band, tap) a preset may reach."""
    for ratio, entry in plan.items():
        entry["choices"] = sorted(set().union(*(fine_taps(outcome, fine, ratio, uncertainty_pct)
                                                for outcome in entry["outcomes"])))
    return plan


def decision_error(result, ratio, span_pct=15.0):
    """Largest implied frequency error over the levels within span_pct of the target (%).

    Levels farther out may saturate their integrator, so they bound nothing; a conversion with no
    level inside the span fails."""
    target = ratio / REF_PERIOD
    errors = [level["implied_err_pct"] for level in result["levels"]
              if "implied_err_pct" in level and abs(level["f_ghz"] * 1e9 / target - 1) * 100 <= span_pct]
    if not errors:
        raise measure.MeasureError(f"no level within {span_pct} % of the target at ratio {ratio}")
    return max(errors, key=abs)


def wrong_decisions(result, ratio, uncertainty_pct):
    """Levels whose answer disagrees with their own frequency by more than uncertainty_pct."""
    target = ratio / REF_PERIOD
    wrong = []
    for k, level in enumerate(result["levels"]):
        offset = (level["f_ghz"] * 1e9 / target - 1) * 100
        if abs(offset) > uncertainty_pct and level["q"] != (offset < 0):
            wrong.append(k)
    return wrong


# ---- the preset for the loop bench ----

def preset(ratio, seed=None, folder=None, search="conversions"):
    """Band search, both conversions, precharge to the chosen tap from the low end of the control
    range, and the main ring measured there, all on transistors.

    With search="conversions" the logic's binary search runs with one full conversion of fdc a step
    (about 1900 devices for 22 ns, about 5 minutes of CPU at tt), and the fine conversion is run in
    full as well. With search="replicas" the search and the fine answer are the replicas' own
    frequencies against the target, bands 4 to 7 first and bands 0 to 3 only when the search asks for
    one (about 3 minutes), and no conversion runs: the decisions are exact, and bench preset measures
    how far a conversion on transistors departs from them. Precharge and the main ring add about a
    minute.

    Returns band, q (the coarse code), fine (the fine code or None), tap (pre's code), tap_name, vctl
    and vz after precharge, freq_ghz and err_pct of the main ring where they settle, swing_mv and
    decision_err_pct of the last coarse conversion (None without one), conversions (the number run)
    and cpu_s."""
    if ratio not in RATIOS:
        raise ValueError(f"ratio {ratio} is outside 8 to 15")
    if search not in ("conversions", "replicas"):
        raise ValueError(f"search {search!r} is neither conversions nor replicas")
    folder = Path(folder) if folder else spice.workdir("preset") / f"preset_{ratio}"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spice.corner()["vdd"]
    results = {}

    def convert(band):
        results[band] = conversion(ratio, band, name=f"conversion_{band}", folder=folder / f"band{band}", seed=seed)
        return results[band]["q"]

    if search == "conversions":
        band, code, steps = band_search(convert)
    else:
        def sweep(bands, lead):
            return replica_sweep(folder / f"replicas{bands[0]}", seed, bands, lead)

        swept = {}
        band, code, _ = band_search(swept_codes(sweep, ratio, swept))
    fine = None
    if not bracketed(code):
        sel = TAP_V5
    elif search == "conversions":
        fine = conversion(ratio, band, name="conversion_fine", folder=folder / f"band{band}_fine", seed=seed,
                          fine=True)["q"]
        sel = tap(code, fine)
    else:
        top = {band: swept[band][LEVELS - 1]}
        fine = ideal_code(fine_sweep(folder / "replicas_fine", seed, [band], top)[band], ratio)
        sel = tap(code, fine)
    start = PRECHARGE_STARTS["up"] * vdd / 0.70
    charged = precharge.precharge(sel, start, start, name="precharge", folder=folder / "precharge",
                                  netlist=precharge_netlist(seed))
    if not charged["done"]:
        raise measure.MeasureError(f"precharge to tap {precharge.tap_node(sel)} never asserted done")
    frequency = main_ring([(band, charged["level"])], folder, seed)[0]
    last = results.get(band)
    return {"ratio": ratio, "seed": seed, "band": band, "q": [int(answer) for answer in code],
            "fine": None if fine is None else [int(answer) for answer in fine], "tap": sel,
            "tap_name": precharge.tap_node(sel), "vctl": charged["vctl"], "vz": charged["vz"],
            "freq_ghz": frequency / 1e9, "err_pct": error_pct(frequency, ratio),
            "swing_mv": None if last is None else float(np.mean([level["swing_target_mv"] for level in last["levels"]])),
            "decision_err_pct": None if last is None else decision_error(last, ratio),
            "conversions": len(results) + (search == "conversions" and fine is not None),
            "cpu_s": children_cpu()}


# ---- the bench ----

def seed_folder(folder, seed):
    path = Path(folder) / ("nominal" if seed is None else f"seed{seed}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def ring_errors(plans, folder, vdd, seed, errors, replicas, measured):
    """err_pct of the main ring at every (band, tap) choice of every ratio, precharged from either
    end: {ratio: {(band, tap, direction): err}}.

    The two directions settle within a few mV of each other, so the main ring runs once a (band, tap),
    at the mean of their levels, and each direction is moved from there on the slope of the seed's
    replicas in that band. measured ({(band, tap): Hz}) holds the seed's main-ring runs so far, and
    only the pairs not in it are run."""
    pairs = sorted({pair for plan in plans.values() for pair in plan["choices"]})
    levels = {pair: {direction: precharged_level(errors, direction, pair[1], vdd) for direction in PRECHARGE_STARTS}
              for pair in pairs}
    middle = {pair: float(np.mean(list(levels[pair].values()))) for pair in pairs}
    missing = [pair for pair in pairs if pair not in measured]
    if missing:
        runs = seed_folder(folder, seed) / f"mainring{len(measured)}"
        measured.update(zip(missing, main_ring([(band, middle[(band, sel)]) for band, sel in missing], runs, seed)))
    frequencies = {}
    for pair in pairs:
        band, _ = pair
        slope = replica_slope(replicas, band, middle[pair], vdd)
        for direction, level in levels[pair].items():
            frequencies[(*pair, direction)] = measured[pair] + slope * (level - middle[pair])
    return {ratio: {(band, sel, direction): error_pct(frequencies[(band, sel, direction)], ratio)
                    for band, sel in plan["choices"] for direction in PRECHARGE_STARTS}
            for ratio, plan in plans.items()}


def replica_slope(replicas, band, level, vdd):
    """df/dvctl (Hz/V) of a band at a control level, from the replicas' coarse levels."""
    volts = np.array([precharge.LADDER[COARSE_NODES[k]] * vdd / 0.70 for k in range(LEVELS)])
    frequencies = np.array([row[band] for row in replicas])
    slopes = np.diff(frequencies) / np.diff(volts)
    middles = (volts[1:] + volts[:-1]) / 2
    return float(np.interp(level, middles, slopes))


def top_levels(replicas):
    """{band: frequency of replica 5} from a replica table [level][band]."""
    return dict(enumerate(replicas[LEVELS - 1]))


def planned(replicas, fine, folder, seed, uncertainty_pct):
    """outcomes() and compose() for one seed, sweeping the fine levels of any band not yet in fine."""
    plan = outcomes(replicas, uncertainty_pct)
    missing = [band for band in fine_bands(plan) if band not in fine]
    fine.update(fine_sweep(seed_folder(folder, seed) / f"fine{len(fine)}", seed, missing, top_levels(replicas)))
    return compose(plan, fine, uncertainty_pct)


def worst_preset(errors):
    """(seed, ratio, (band, tap, direction)) of the largest |error| in {seed: {ratio: {choice: err}}}."""
    keys = [(seed, ratio, choice) for seed, table in errors.items() for ratio, row in table.items() for choice in row]
    if not keys:
        raise measure.MeasureError("no preset was composed")
    return max(keys, key=lambda key: abs(errors[key[0]][key[1]][key[2]]))


# ---- the comparator case ----

# Seed 1 with comparator 4's input pair set to a draw of its own. Npb at -17.64 mV is 4.7 sigma of
# its 3.75 mV (case_sigmas), more than the converter's 1900 devices are expected to draw.
CASE_SEED = 1
CASE_RATIO = 12
CASE_DRAW = {"xcmp4/npa": 2.51e-3, "xcmp4/npb": -17.64e-3}


def case_sigmas(draw=None):
    """{device path: the fixed draw in units of that device's sigma}, from fcmp as it stands."""
    draw = CASE_DRAW if draw is None else draw
    _, lines = mismatch.subcircuits(spice.cells(["fcmp"]))["fcmp"]
    devices = {line.split()[0].lower(): line for line in lines if line.strip()[:1].lower() == "n"}
    sigmas = {}
    for path, value in draw.items():
        device = path.split("/")[-1]
        if device not in devices:
            raise measure.MeasureError(f"fcmp has no device {device}")
        sigmas[path] = value / mismatch.device_sigma(devices[device])
    return sigmas


# The integrators' swings leave the comparator out of the decision error, so the case's drawn
# comparator also runs alone on the conversion's own target, replica and cmp waves, with the
# replica's fall scaled until its answer turns. The ideal sources leave out its kickback onto the
# integrators. At tt, seed 1, the turn moved by 0.07 % between waves kept to 1 mV and to 0.2 mV, and
# by 0.1 % at a 3 ps step. The search spans half the target either way, because at ss this comparator
# still reads a replica 24.6 % fast as slow.
TURN_LEVEL = 4
TURN_SPAN_PCT = 50.0
TURN_STEPS = 8
TURN_STEP = "10p"
WAVE_TOLERANCE = 1e-3
WAVE_GAP = 100e-12


def thinned(time, values, tolerance=WAVE_TOLERANCE, gap=WAVE_GAP):
    """Indices of the points that a PWL source needs: each point that lies more than tolerance from
    the last one kept or gap after it, and the last point."""
    keep = [0]
    for index in range(1, len(time)):
        if abs(values[index] - values[keep[-1]]) > tolerance or time[index] - time[keep[-1]] > gap:
            keep.append(index)
    if keep[-1] != len(time) - 1:
        keep.append(len(time) - 1)
    return keep


def pwl_source(name, node, time, values):
    points = " ".join(f"{time[index]:.5e} {values[index]:.6f}" for index in thinned(time, values))
    return f"v{name} {node} 0 pwl({points})\n"


def comparator_deck(wave, level, scale, vdd, cell, start):
    """fcmp's copy at a level (cell) alone, driven by a conversion's target, replica and cmp waves,
    the replica's fall from its level before the target window scaled by scale; q carries one logic
    input. Its nodes start where the conversion's start point (start, {node: V}) holds them, since
    its latch starts undecided there. Returns (deck body, the moment q is read)."""
    time = wave["time"]
    half = vdd / 2
    en = measure.crossings(time, wave["v(en)"], half)
    opens = measure.crossings(time, wave["v(xfdc.twin)"], half)
    if en.size != 1 or opens.size != 1:
        raise measure.MeasureError(f"en rose {en.size} and twin opened {opens.size} times, once each expected")
    edges = measure.crossings(time, wave["v(ref)"], half)
    edges = edges[edges > en[0]]
    if edges.size < REGISTER_EDGES["compare"]:
        raise measure.MeasureError("the conversion's waves end before the comparators decide")
    sample = edges[REGISTER_EDGES["compare"] - 1] + Q_READ - 0.05e-9
    if time[-1] < sample:
        raise measure.MeasureError("the conversion's waves end before q can be read")
    replica = wave[f"v(xfdc.rep{level})"]
    pivot = float(np.interp(opens[0] - 0.1e-9, time, replica))
    inside = time <= sample + 0.02e-9
    cut = time[inside]
    body = (f"vsup vdd 0 {{vdd}}\n" + pwl_source("inp", "inp", cut, wave[f"v(xfdc.tgt{level})"][inside])
            + pwl_source("inn", "inn", cut, (pivot - scale * (pivot - replica))[inside])
            + pwl_source("ck", "ck", cut, wave["v(xfdc.cmp)"][inside])
            + f"xcmp inp inn ck q vdd 0 {cell}\n" + logic_load("q") + held_nodes(start, level) + OPTIONS
            + saved(["v(q)"]) + spice.control(f"tran {TURN_STEP} {cut[-1]:.4e} 0 {TURN_STEP}", ["v(q)"]))
    return body, sample


def held_nodes(start, level):
    """.ic lines for the nodes of comparator level's copy and its q, from a conversion deck's start.

    That start leaves the latch undecided (o1 and o2 within about 10 mV), which stalled some runs of
    the copy alone within 50 ps, so o1 and o2 start at the rails on the side they lean to. The
    precharge clears that decision long before the integrators start."""
    prefix = f"xfdc.xcmp{level}."
    nodes = {node[len(prefix):]: value for node, value in start.items() if node.startswith(prefix)}
    if not {"o1", "o2"} <= set(nodes) or f"q{level - 1}" not in start or "vdd" not in start:
        raise measure.MeasureError(f"the conversion's start holds no latch of comparator {level}")
    leans = nodes["o1"] >= nodes["o2"]
    nodes["o1"], nodes["o2"] = (start["vdd"], 0.0) if leans else (0.0, start["vdd"])
    items = [f"v(xcmp.{node})={value:.6f}" for node, value in sorted(nodes.items())]
    items.append(f"v(q)={start[f'q{level - 1}']:.6f}")
    return "".join(f".ic {' '.join(items[index:index + 8])}\n" for index in range(0, len(items), 8))


def turning_point(decide, frequency, ratio, answer):
    """The replica frequency (Hz) at which a comparator turns, by bisection within TURN_SPAN_PCT of
    the target: (low, high), the comparator reading slow at low and fast at high.

    decide(scale) is the comparator's answer (True for slow) with the replica's fall scaled, so a
    replica of frequency f reads like one of frequency / scale. answer is the conversion's own, which
    must agree where frequency lies outside (low, high)."""
    target = ratio / REF_PERIOD
    low, high = target * (1 - TURN_SPAN_PCT / 100), target * (1 + TURN_SPAN_PCT / 100)
    seen = set()
    for _ in range(TURN_STEPS):
        middle = (low + high) / 2
        slow = bool(decide(frequency / middle))
        seen.add(slow)
        if slow:
            low = middle
        else:
            high = middle
    if len(seen) < 2:
        raise measure.MeasureError(f"the comparator does not turn within {TURN_SPAN_PCT} % of the target")
    if (frequency < low and not answer) or (frequency > high and answer):
        raise measure.MeasureError(f"the comparator alone reads a replica at {frequency / 1e9:.4f} GHz otherwise "
                                   "than in its conversion")
    return low, high


def comparator_turn(folder, result, seed, fixed, ratio, level=TURN_LEVEL, label="turn"):
    """turning_point of the comparator at a level, run alone on the waves of the conversion in folder.
    Returns low_pct, high_pct and turn_pct (their middle), against the target."""
    vdd = spice.corner()["vdd"]
    wave = measure.load(Path(folder) / "wave.txt")
    start = oppoint.parse_raw((Path(folder) / "start.raw").read_text())
    cell = f"fcmp__xcmp{level}"
    netlist = seeded(CONVERTER, seed, {"xladder": "ladder", "xfdc": "fdc"}, fixed)
    header, lines = mismatch.subcircuits(netlist)[cell]
    text = "\n".join([header, *lines, f".ends {cell}"]) + "\n"
    runs = Path(folder) / f"turn{level}"
    runs.mkdir(parents=True, exist_ok=True)

    def decide(scale):
        body, sample = comparator_deck(wave, level, scale, vdd, cell, start)
        name = f"turn_{scale:.5f}"
        with part(label):
            simulate(name, body, [], runs, netlist=text)
        answer = measure.load(runs / "wave.txt")
        return float(np.interp(sample, answer["time"], answer["v(q)"])) > vdd / 2

    state = result["levels"][level - 1]
    low, high = turning_point(decide, state["f_ghz"] * 1e9, ratio, state["q"])
    low_pct, high_pct = error_pct(low, ratio), error_pct(high, ratio)
    return {"level": level, "low_pct": low_pct, "high_pct": high_pct, "turn_pct": (low_pct + high_pct) / 2}


def relock_wanted():
    """Whether PRESET_RELOCK=1 asks for the case's conversion after a lost reference as well."""
    text = os.environ.get("PRESET_RELOCK", "").strip()
    if text not in ("", "0", "1"):
        raise ValueError(f"PRESET_RELOCK={text!r} is neither 0 nor 1")
    return text == "1"


def case_seeds(listed):
    """The seed list with the case's seed added where it is missing."""
    return listed if CASE_SEED in listed else [*listed, CASE_SEED]


def reached_taps(result, ratio, band, replicas, fine, uncertainty_pct, sweep):
    """(outcome, {(band, tap)}) that a coarse conversion's own code leads to.

    The code goes through retarget (exact decisions in a neighbour band where it brackets nothing),
    and the fine answer is composed from the fine replicas, either way within uncertainty_pct.
    sweep(bands) returns fine rows for bands that fine ({band: [level]}) does not hold yet."""
    outcome = retarget(replicas, ratio, band, result["q"])
    if outcome[0] == "bracket" and outcome[1] not in fine:
        fine.update(sweep([outcome[1]]))
    return outcome, fine_taps(outcome, fine, ratio, uncertainty_pct)


def worst_reached(table, reached):
    """((band, tap, direction), err) of the largest |err| in {(band, tap, direction): err} over the
    (band, tap) pairs reached, from either end."""
    keys = [(band, sel, direction) for band, sel in sorted(reached) for direction in PRECHARGE_STARTS]
    if not keys:
        raise measure.MeasureError("a conversion reached no tap")
    worst = max(keys, key=lambda key: abs(table[key]))
    return worst, table[worst]


def level_lines(result, ratio):
    """One text line a level: frequency against the target and the answer read."""
    lines = []
    for k, level in enumerate(result["levels"], start=1):
        offset = (level["f_ghz"] * 1e9 * REF_PERIOD / ratio - 1) * 100
        lines.append(f"level {k} {level['f_ghz']:.4f} GHz ({offset:+.2f} %) read {'slow' if level['q'] else 'fast'}")
    return lines


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("preset")
    listed = seeds() or [None]
    seed_list = case_seeds(listed)
    every = os.environ.get("PRESET_CONVERSIONS", "") == "all"
    relock = relock_wanted()
    replicas = {seed: replica_sweep(seed_folder(folder, seed), seed) for seed in seed_list}
    fine = {seed: {} for seed in seed_list}
    charged = {seed: precharge_errors(seed_folder(folder, seed) / "precharge", vdd, seed) for seed in seed_list}
    rings = {seed: {} for seed in seed_list}

    # composition with the allowed decision error
    plans = {seed: planned(replicas[seed], fine[seed], folder, seed, DECISION_ALLOWANCE_PCT) for seed in seed_list}
    errors = {seed: ring_errors(plans[seed], folder, vdd, seed, charged[seed], replicas[seed], rings[seed]) for seed in seed_list}

    # The comparator case runs on transistors in place of a conversion at the seed and ratio of least
    # composed margin, and its decision error widens the composition. A full sweep converts every
    # seed and ratio as well.
    case_band = plans[CASE_SEED][CASE_RATIO]["band"]
    case_folder = seed_folder(folder, CASE_SEED)
    case = conversion(CASE_RATIO, case_band, name="case", folder=case_folder / "case", seed=CASE_SEED,
                      fixed=CASE_DRAW, label="case")
    conversions = {}
    if every:
        for seed, ratio in [(seed, ratio) for seed in seed_list for ratio in RATIOS]:
            conversions[(seed, ratio)] = conversion(ratio, plans[seed][ratio]["band"], name=f"conversion_{ratio}",
                                                    folder=seed_folder(folder, seed) / f"ratio{ratio}", seed=seed)
    turn = comparator_turn(case_folder / "case", case, CASE_SEED, CASE_DRAW, CASE_RATIO)
    start, after, relock_turn = None, None, None
    if relock:
        start = relock_bias(case_folder / "relock", CASE_SEED)
        after = conversion(CASE_RATIO, case_band, name="relock", folder=case_folder / "relock", seed=CASE_SEED,
                           fixed=CASE_DRAW, start=start, label="relock")
        relock_turn = comparator_turn(case_folder / "relock", after, CASE_SEED, CASE_DRAW, CASE_RATIO, label="relock")

    # Recompose if the measured decision error is larger than allowed: the integrators' share of
    # every conversion, or where the case's comparator turns. A relock can follow a retarget to any
    # ratio, so its decision error widens every ratio's choices as well.
    judged = [((CASE_SEED, CASE_RATIO), case), *conversions.items()]
    turns = [turn]
    if relock:
        judged.append(((CASE_SEED, CASE_RATIO), after))
        turns.append(relock_turn)
    integrators = max(abs(decision_error(result, ratio)) for (seed, ratio), result in judged)
    comparator = max(max(abs(found["low_pct"]), abs(found["high_pct"])) for found in turns)
    measured = max(integrators, comparator)
    uncertainty = max(measured, DECISION_ALLOWANCE_PCT)
    if measured > DECISION_ALLOWANCE_PCT:
        plans = {seed: planned(replicas[seed], fine[seed], folder, seed, measured) for seed in seed_list}
        errors = {seed: ring_errors(plans[seed], folder, vdd, seed, charged[seed], replicas[seed], rings[seed]) for seed in seed_list}

    # every converted ratio: the taps its own code reaches join the ratio's choices
    def chained(seed, ratio, result, allowance):
        def sweep(bands):
            return fine_sweep(seed_folder(folder, seed) / f"fine{len(fine[seed])}", seed, bands, top_levels(replicas[seed]))

        outcome, reached = reached_taps(result, ratio, result["band"], replicas[seed], fine[seed], allowance, sweep)
        if not reached <= set(plans[seed][ratio]["choices"]):
            plans[seed][ratio]["choices"] = sorted(set(plans[seed][ratio]["choices"]) | reached)
            errors[seed] = ring_errors(plans[seed], folder, vdd, seed, charged[seed], replicas[seed], rings[seed])
        return outcome, reached, worst_reached(errors[seed][ratio], reached)

    case["band"] = case_band
    case_chain = chained(CASE_SEED, CASE_RATIO, case, uncertainty)
    chain, wrong = {}, len(wrong_decisions(case, CASE_RATIO, uncertainty))
    for (seed, ratio), result in conversions.items():
        result["band"] = plans[seed][ratio]["band"]
        wrong += len(wrong_decisions(result, ratio, uncertainty))
        chain[(seed, ratio)] = chained(seed, ratio, result, uncertainty)[2][1]
    if relock:
        after["band"] = case_band
        relock_error = decision_error(after, CASE_RATIO)
        relock_chain = chained(CASE_SEED, CASE_RATIO, after, uncertainty)
        relock_wrong = len(wrong_decisions(after, CASE_RATIO, uncertainty))

    worst_key = worst_preset(errors)
    worst = abs(errors[worst_key[0]][worst_key[1]][worst_key[2]])
    settled_runs = [case, *conversions.values()]
    swings = [level["swing_target_mv"] for result in settled_runs for level in result["levels"]]
    report = {"corner": corner, "seeds": seed_list,
              "replicas_ghz": {str(seed): [[value / 1e9 for value in row] for row in replicas[seed]]
                               for seed in seed_list},
              "fine_ghz": {str(seed): {band: [value / 1e9 for value in row] for band, row in fine[seed].items()}
                           for seed in seed_list},
              "plans": {str(seed): plans[seed] for seed in seed_list},
              "errors_pct": {str(seed): {ratio: {f"{band}/{precharge.tap_node(sel)}/{direction}": value
                                                 for (band, sel, direction), value in table.items()}
                                         for ratio, table in errors[seed].items()} for seed in seed_list},
              "precharge_mv": {str(seed): {direction: [(level, error * 1e3) for level, error in points]
                                           for direction, points in charged[seed].items()} for seed in seed_list},
              "case": {"seed": CASE_SEED, "ratio": CASE_RATIO, "draw_v": CASE_DRAW, "coarse": case, "turn": turn,
                       "relock_start": start, "relock": after, "relock_turn": relock_turn},
              "conversions": {f"{seed}/{ratio}": result for (seed, ratio), result in conversions.items()}}
    (folder / "preset.json").write_text(json.dumps(report, indent=1, default=str))

    if CASE_SEED not in listed:
        print(f"* seed {CASE_SEED} is composed as well, because the comparator case runs on it")
    print("* composed: each ratio's band search, coarse and fine decisions from the seed's replica "
          f"frequencies (either answer where a replica is within {uncertainty:.2f} % of the target, the "
          "measured decision error with the case's comparator), the "
          "precharge error of each direction interpolated from runs to v1 and v5 from both ends, and the "
          "main ring run at the mean settled level of both directions and moved on the replicas' slope for "
          "each; the taps that a conversion on transistors reaches join its ratio's choices")
    for seed in seed_list:
        for direction, points in charged[seed].items():
            print(f"* seed {seed} precharge {direction}: " + ", ".join(f"{error * 1e3:+.2f} mV at {level:.3f} V"
                                                                      for level, error in points))
        for ratio in RATIOS:
            plan = plans[seed][ratio]
            taps = ", ".join(f"band {band} {precharge.tap_node(sel)} {direction} {errors[seed][ratio][(band, sel, direction)]:+.2f} %"
                             for band, sel in plan["choices"] for direction in PRECHARGE_STARTS)
            print(f"* seed {seed} ratio {ratio}: searched band {plan['band']}, {taps}")

    def chain_text(result, found):
        outcome, reached, ((band, sel, direction), value) = found
        taps = ", ".join(f"band {band} {precharge.tap_node(tap_code)}" for band, tap_code in sorted(reached))
        kind = "brackets" if outcome[0] == "bracket" else "ends"
        return (f"q {''.join(str(int(q)) for q in result['q'])} {kind} in band {outcome[1]}, reaching {taps}; "
                f"worst band {band} {precharge.tap_node(sel)} precharged {direction}, {value:+.2f} %")

    sigmas = case_sigmas()
    print(f"* comparator case: seed {CASE_SEED}, every device with its own draw but comparator 4's Npa at "
          f"{CASE_DRAW['xcmp4/npa'] * 1e3:+.2f} mV ({sigmas['xcmp4/npa']:+.2f} sigma) and Npb at "
          f"{CASE_DRAW['xcmp4/npb'] * 1e3:+.2f} mV ({sigmas['xcmp4/npb']:+.2f} sigma), ratio {CASE_RATIO}, band {case_band} as the "
          "seed's band search stores it; the coarse conversion ran on transistors and the fine answer is composed "
          "from the seed's fine replicas, since a fine conversion on transistors would cost as much CPU as the coarse one")
    print("* comparator case levels: " + ", ".join(level_lines(case, CASE_RATIO)))
    print(f"* comparator case: {chain_text(case, case_chain)}, decision error from the integrators "
          f"{decision_error(case, CASE_RATIO):+.3f} %")
    print(f"* comparator case: comparator {turn['level']} alone on the conversion's waves turns between "
          f"{turn['low_pct']:+.2f} and {turn['high_pct']:+.2f} % of the target (slow below, fast above)")
    if relock:
        print(f"* relock: the reference stops {RELOCK_STOP * 1e9:.0f} ns after the bias run and returns, and the "
              f"conversion starts {RELOCK_EDGES} edges later with ib at {start['ib'] * 1e3:.1f} mV, "
              f"{start['low'] * 1e3:.1f} mV below its settled {start['settled'] * 1e3:.1f} mV (ibr {start['ibr'] * 1e3:.1f} mV)")
        print("* relock levels: " + ", ".join(level_lines(after, CASE_RATIO)))
        print(f"* relock: {chain_text(after, relock_chain)}, decision error from the integrators {relock_error:+.3f} %, "
              "which the composition of every ratio allows")
        print(f"* relock: comparator {relock_turn['level']} alone turns between {relock_turn['low_pct']:+.2f} and "
              f"{relock_turn['high_pct']:+.2f} % of the target")
    else:
        print("* relock: not run (PRESET_RELOCK=1 runs the comparator case's conversion after a lost reference)")
    for (seed, ratio), result in conversions.items():
        print(f"* conversion seed {seed} ratio {ratio} (coarse, on transistors): "
              f"q {''.join(str(int(q)) for q in result['q'])}, decision error {decision_error(result, ratio):+.3f} %, "
              f"chain {chain[(seed, ratio)]:+.2f} %; its fine decision is composed")
    seed, ratio, (band, sel, direction) = worst_key
    print(f"* worst preset: seed {seed} ratio {ratio}, band {band} tap {precharge.tap_node(sel)} precharged {direction}, "
          f"{errors[seed][ratio][(band, sel, direction)]:+.3f} %")
    print(f"err_pct = {worst:.3f}")
    print(f"case_err_pct = {abs(case_chain[2][1]):.3f}")
    print(f"chain_err_pct = {max([abs(case_chain[2][1]), *map(abs, chain.values())]):.3f}")
    if relock:
        print(f"relock_err_pct = {abs(relock_chain[2][1]):.3f}")
        print(f"relock_low_mv = {start['low'] * 1e3:.2f}")
        print(f"relock_decision_err_pct = {abs(relock_error):.3f}")
        print(f"relock_wrong_decisions = {relock_wrong}")
    print(f"swing_mv = {min(swings):.2f}")
    print(f"decision_err_pct = {measured:.3f}")
    print(f"integrator_err_pct = {integrators:.3f}")
    print(f"comparator_err_pct = {comparator:.3f}")
    print(f"wrong_decisions = {wrong}")
    counts = [result["window_err_cycles"] for result in settled_runs]
    if any(count is None for count in counts):
        raise measure.MeasureError("a conversion closed no replica window before the hold")
    print(f"window_err_cycles = {max(counts):.4f}")
    print(f"* runs repeated at chgtol={STALL_TOLERANCE} after a stall: {', '.join(STALLED) or 'none'}")
    for name, seconds in CPU_BY_PART.items():
        print(f"cpu_{name}_s = {seconds:.1f}")
    print(f"cpu_s = {children_cpu():.1f}")

if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, ValueError, ImportError) as error:
        spice.fail(str(error))
