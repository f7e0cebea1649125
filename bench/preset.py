"""Preset bench: converter, precharge and ring on transistors, and the preset for the loop bench."""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

REF_PERIOD = 4e-9
REF_FIRST = 1e-9                # first reference rising edge
EN_AT = REF_FIRST + 0.5e-9      # en rises half a nanosecond after a reference edge, as from the logic
BIAS_RUN = 150e-9
BIAS_STEP = "20p"               # ib within 0.01 mV of a 10 ps run at tt
STEP = "3p"                     # about 90 steps a replica cycle; 4 ps and 5 ps stall on a ring edge

# A tight charge tolerance keeps the step from growing until the models stall on an edge, and the
# 1 TOhm shunt lets KLU solve the nodes that only device capacitance ties down (0.5 pA at most
# onto an integrator, well under its 10 uA).
OPTIONS = ".option chgtol=1e-16 klu rshunt=1e12\n"
# The conversion deck's operating point takes about 1600 iterations of gmin stepping and 80 of
# source stepping, which lands on the same node voltages within 0.2 mV, so gmin stepping is skipped.
CONVERSION_OPTIONS = OPTIONS.replace("\n", " gminsteps=0\n")
EDGE = 20e-12
LEVELS = 5
CONVERTER = ["fdc", "ftime", "rring", "ring", "vco_bias", "vco_cell", "fwin", "div23", "fvc", "fcmp", "ladder"]

# A conversion: en at E0, rst falls at E1, start and twin at E2, twin ends at E3, the comparators
# decide at E5 and the logic samples q at E6. q is latched from E5, so the deck stops Q_READ after E5
# and reads q there.
REGISTER_EDGES = {"rst": 1, "start": 2, "twin_end": 3, "compare": 5}
Q_READ = 0.6e-9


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


def reference(stop):
    """A 250 MHz reference with 20 ps edges, first rising edge at REF_FIRST."""
    points = ["0 0"]
    time = REF_FIRST
    while time < stop:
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
    # a copy of ftime's diode, for the starting point only
    estimate = ("vsup vdd 0 {vdd}\n"
                "rsc vdd ibr {1/(200f*cscale*250e6)}\n"
                "Ndiode ibr ibr 0 0 nmos_lvt l=840n nfin=5 nf=2\n"
                + spice.control("op", ["v(ibr)"]))
    spice.run("bias_estimate", estimate, [], folder=folder)
    start = float(measure.load(Path(folder) / "wave.txt")["v(ibr)"][0])
    body = (f"vsup vdd 0 {{vdd}}\nxtime ref 0 rst start twin smp cmp ib vdd 0 {cell_name('ftime', 'xtime', seed)}\n"
            + reference(BIAS_RUN) + f".ic v(ib)={start:.5f} v(xtime.ibr)={start:.5f}\n" + OPTIONS
            + saved(["v(ib)"]) + spice.control(f"tran {BIAS_STEP} {BIAS_RUN:.4e} 0 {BIAS_STEP}", ["v(ib)"]))
    spice.run("bias", body, ["ftime"], folder=folder, netlist=seeded(["ftime"], seed, {"xtime": "ftime"}))
    wave = measure.load(Path(folder) / "wave.txt")
    last = wave["time"] > BIAS_RUN - 2 * REF_PERIOD
    drift = float(np.ptp(wave["v(ib)"][last]))
    if drift > 1e-3:
        raise measure.MeasureError(f"the integrator bias still moves {drift * 1e3:.2f} mV at the end of its run")
    return float(wave["v(ib)"][last].mean())


def conversion_deck(ratio, band, bias, stop, seed=None):
    """fdc with its ladder, one conversion from en at EN_AT."""
    band_bits, divide_bits = bits(band, 3), bits(ratio - 8, 3)
    lines = ["vsup vdd 0 {vdd}",
             f"xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd 0 {cell_name('ladder', 'xladder', seed)}",
             f"xfdc ref en {' '.join(f'b{i}' for i in range(3))} {' '.join(f'd{i}' for i in range(3))} "
             "v1 v2 v3 v4 v5 q0 q1 q2 q3 q4 vdd 0 fdc"]
    lines += [f"rb{i} b{i} {rail(bit)} 1k" for i, bit in enumerate(band_bits)]
    lines += [f"rd{i} d{i} {rail(bit)} 1k" for i, bit in enumerate(divide_bits)]
    body = "\n".join(lines) + "\n" + reference(stop)
    body += f"vensrc ensrc 0 pwl(0 0 {EN_AT - EDGE / 2:.4e} 0 {EN_AT + EDGE / 2:.4e} {{vdd}})\n"
    body += driver("en", "ensrc", "en")
    body += "".join(logic_load(f"q{k}") for k in range(LEVELS))
    body += f".ic v(xfdc.ib)={bias:.5f} v(xfdc.xtime.ibr)={bias:.5f}\n"
    body += CONVERSION_OPTIONS
    return body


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


def conversion(ratio, band, name="conversion", folder=None, seed=None):
    """One conversion at a ratio and band on transistors; returns judge_conversion's dict."""
    folder = spice.workdir(name) if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bias = bias_level(folder, seed)
    stop = REF_FIRST + REGISTER_EDGES["compare"] * REF_PERIOD + Q_READ
    body = (conversion_deck(ratio, band, bias, stop, seed) + saved(conversion_save())
            + spice.control(f"tran {STEP} {stop:.4e} 0 {STEP}", conversion_save()))
    netlist = seeded(CONVERTER, seed, {"xladder": "ladder", "xfdc": "fdc"})
    names = CONVERTER if netlist is None else [cell for cell in CONVERTER if cell != "fdc"]
    spice.run(name, body, names, folder=folder, netlist=netlist)
    result = judge_conversion(measure.load(folder / "wave.txt"), ratio, spice.corner()["vdd"])
    result["bias_v"] = bias
    return result


# ---- codes, taps and the band search ----

# pre's tap codes: V1..V5 are 0 to 4, the midpoints m12..m45 are 5 to 8
TAP_V1 = 0
TAP_V5 = 4
TAP_NAMES = {0: "v1", 1: "v2", 2: "v3", 3: "v4", 4: "v5", 5: "m12", 6: "m23", 7: "m34", 8: "m45", 9: "mid"}
TAP_LEVELS = {0: 0.25, 1: 0.30, 2: 0.35, 3: 0.40, 4: 0.45, 5: 0.275, 6: 0.325, 7: 0.375, 8: 0.425, 9: 0.35}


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


def tap(code):
    """pre's tap code for a bracketing code: the midpoint above the last slow level, as the logic picks it."""
    if not bracketed(code):
        raise ValueError(f"code {code} brackets no level")
    return ones(code) + 4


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

# Each band or level is held for its hold and measured after BAND_SETTLE. The slow bands are held
# longer so that two edges fall in the measured part down to 0.75 GHz at ss.
BAND_HOLDS = (3.4e-9, 3.0e-9, 2.6e-9, 2.2e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9)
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
    starts = [RING_START + lead]
    for band in bands:
        starts.append(starts[-1] + BAND_HOLDS[band])
    return starts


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


def replica_sweep(folder, seed=None, bands=tuple(range(8)), lead=0.0):
    """Frequencies of the five replicas at V1..V5 in each of bands, held in that order (Hz),
    [level][index in bands]. The first hold begins lead after the rings start."""
    Path(folder).mkdir(parents=True, exist_ok=True)
    tops = {"xladder": "ladder", **{f"xring{k}": "rring" for k in range(1, LEVELS + 1)}}
    body = (f"vsup vdd 0 {{vdd}}\nxladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd 0 {cell_name('ladder', 'xladder', seed)}\n"
            + "".join(f"xring{k} v{k} en b0 b1 b2 ck{k} vdd 0 {cell_name('rring', f'xring{k}', seed)}\n"
                      + logic_load(f"ck{k}") for k in range(1, LEVELS + 1))
            + enable_lines() + band_bits_lines(bands, lead) + OPTIONS)
    starts = hold_starts(bands, lead)
    clocks = [f"v(ck{k})" for k in range(1, LEVELS + 1)]
    body += saved(clocks) + spice.control(f"tran {STEP} {starts[-1]:.4e} 0 {STEP}", clocks, data="replicas.txt")
    spice.run("replicas", body, RING_CELLS + ["ladder"], folder=folder,
              netlist=seeded(RING_CELLS + ["ladder"], seed, tops))
    return held_frequencies(measure.load(Path(folder) / "replicas.txt"), clocks, starts, bound=True)


def swept_codes(sweep, ratio):
    """convert(band) for band_search from replica frequencies, each half of the bank swept once and
    only when the search first asks for one of its bands. sweep(bands, lead) returns [level][index]."""
    table = {}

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
    body += saved(["v(ck)"]) + spice.control(f"tran {STEP} {starts[-1]:.4e} 0 {STEP}", ["v(ck)"], data="mainring.txt")
    spice.run("mainring", body, RING_CELLS, folder=folder, netlist=seeded(RING_CELLS, seed, {"xring": "rring"}))
    return held_frequencies(measure.load(Path(folder) / "mainring.txt"), ["v(ck)"], starts)[0]


# ---- mismatch ----

DEFAULT_SEEDS = (1, 2)
SIGMA_MIN = 15e-3               # threshold sigma of a minimum device (one fin, one finger, 21 nm)


def seeds():
    """Mismatch seeds: 1 and 2, or the list in PRESET_SEEDS (comma-separated) for the full sweep."""
    text = os.environ.get("PRESET_SEEDS")
    if text is None:
        return list(DEFAULT_SEEDS)
    try:
        return [int(item) for item in text.split(",") if item.strip()]
    except ValueError as error:
        raise ValueError(f"PRESET_SEEDS={text!r} is not a list of integers") from error


def device_sigma(line):
    """Threshold sigma of a device line (V): SIGMA_MIN over the root of fins x fingers x L / 21 nm."""
    values = dict(token.lower().split("=", 1) for token in line.split()[1:] if "=" in token)
    try:
        length = float(values["l"].rstrip("n")) * 1e-9 if values["l"].endswith("n") else float(values["l"])
        fins = int(values.get("nfin", 1))
        fingers = int(values.get("nf", 1))
    except (KeyError, ValueError) as error:
        raise ValueError(f"no size in device line: {line}") from error
    return SIGMA_MIN / np.sqrt(fins * fingers * length / 21e-9)


def offset(seed, path):
    """The threshold offset of one device in units of its sigma, fixed by the seed and its path."""
    digest = np.frombuffer(__import__("hashlib").sha256(f"{seed}:{path}".encode()).digest()[:8], dtype=np.uint64)
    return float(np.random.default_rng([int(digest[0]), seed]).standard_normal())


def uniquified(text, tops, seed):
    """Cell text in which every instance has its own copy of its subcircuit, with delvtrand drawn.

    tops maps each instance of the deck to its cell, for example {"xfdc": "fdc"}. Every device gets
    its offset from the seed and its path below the deck's own instances, so that a replica keeps its
    offsets from deck to deck when the decks name it alike. Copies are named CELL__PATH; the cells
    of tops keep their names, since each is instantiated once."""
    cells, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = [line]
        elif words and words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current].append(line)
    copies = []

    def copy(cell, name, path):
        if cell not in cells:
            raise ValueError(f"cell {cell} is not in the netlist")
        header, *body = cells[cell]
        lines = [" ".join([".subckt", name, *header.split()[2:]])]
        for line in body:
            words = line.split("$")[0].split()
            if words and words[0][0].lower() == "x":
                child = words[-1].lower()
                child_path = f"{path}/{words[0].lower()}" if path else words[0].lower()
                words[-1] = copy(child, f"{child}__{child_path.replace('/', '_')}", child_path)
                lines.append(" ".join(words))
            elif words and words[0][0].lower() == "n":
                if any(word.lower().startswith("delvtrand") for word in words):
                    raise ValueError(f"device already carries an offset: {line}")
                device = f"{path}/{words[0].lower()}" if path else words[0].lower()
                value = device_sigma(" ".join(words)) * offset(seed, device)
                lines.append(" ".join(words) + f" delvtrand={value:.6f}")
            else:
                lines.append(line)
        copies.append("\n".join(lines + [f".ends {name}"]))
        return name

    for instance, cell in tops.items():
        copy(cell.lower(), cell_name(cell, instance, seed), "" if cell == "fdc" else instance.lower())
    return "\n\n".join(copies) + "\n"


def cell_name(cell, instance, seed):
    """The subcircuit a deck instantiates: the cell itself, or its own copy under mismatch."""
    return cell if seed is None or cell == "fdc" else f"{cell}__{instance}".lower()


def seeded(cell_names, seed, tops):
    """Netlist text for a deck with the seed's mismatch, or None for none (the cells as they are)."""
    if seed is None:
        return None
    names = [name for name in cell_names if name != "fdc"]
    text = spice.cells(names)
    if "fdc" in cell_names:
        text += "\n" + spice.level("fdc")
    return uniquified(text, tops, seed)


# ---- precharge ----

def precharged(sel, folder, vdd):
    """vctl and vz after pre drives the filter from vdd/2 to tap code sel."""
    import precharge
    Path(folder).mkdir(parents=True, exist_ok=True)
    start = 0.35 * vdd / 0.70
    result = precharge.precharge(sel, start, start, name=f"precharge_{sel}", folder=folder)
    if not result["done"]:
        raise measure.MeasureError(f"precharge to tap {TAP_NAMES[sel]} never asserted done")
    return result


# ---- composition ----

RATIOS = range(8, 16)
DECISION_ALLOWANCE_PCT = 1.5    # decision error assumed before the conversion has measured it


def retarget(replicas, ratio, band, code):
    """The (band, tap) that the logic settles on when a conversion at band gives code.

    A bracket picks its midpoint. Otherwise the logic steps one band towards the target and converts
    again, here with exact decisions. Across a gap between bands it takes the slower band's V5, and
    at the end of the bank V5 or V1."""
    if bracketed(code):
        return band, tap(code)
    up = ones(code) == LEVELS
    if up and band == 7:
        return band, TAP_V5
    if not up and band == 0:
        return band, TAP_V1
    neighbour = band + 1 if up else band - 1
    again = ideal_code([row[neighbour] for row in replicas], ratio)
    if bracketed(again):
        return neighbour, tap(again)
    if up and ones(again) == 0:
        return band, TAP_V5
    if not up and ones(again) == LEVELS:
        return neighbour, TAP_V5
    return neighbour, TAP_V5 if up else TAP_V1


def compose(replicas, uncertainty_pct):
    """Band, exact code and every (band, tap) a preset may reach, for each ratio, from the replica
    table [level][band].

    A level within uncertainty_pct of the target may read either way at the searched band, so every
    outcome of such decisions is kept. Returns {ratio: {"band", "code", "choices", "steps"}}."""
    plan = {}
    for ratio in RATIOS:
        band, code, steps = band_search(lambda band: ideal_code([row[band] for row in replicas], ratio))
        frequencies = [row[band] for row in replicas]
        choices = sorted({retarget(replicas, ratio, band, choice)
                          for choice in code_choices(frequencies, ratio, uncertainty_pct)})
        plan[ratio] = {"band": band, "code": code, "choices": choices, "steps": len(steps)}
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
    """Band search, precharge to the chosen tap, and the main ring measured there, all on transistors.

    With search="conversions" the logic's binary search runs with one full conversion of fdc a step
    (about 1800 devices for 22 ns, 9 to 12 minutes of CPU at tt), so a search of three or four steps
    costs 30 to 50 minutes. With search="replicas" the search runs on the replica frequencies, bands
    4 to 7 first and bands 0 to 3 only when it asks for one (about 2 minutes), and one conversion
    confirms the band it picks. Precharge and the main ring add under a minute.

    Returns band, q (the last code), tap (pre's code), tap_name, vctl and vz after precharge,
    freq_ghz and err_pct of the main ring there, swing_mv and decision_err_pct of the last
    conversion, conversions (the number run) and cpu_s."""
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

        band, _, _ = band_search(swept_codes(sweep, ratio))
        code, steps = convert(band), [band]
    sel = tap(code) if bracketed(code) else TAP_V5
    charged = precharged(sel, folder, vdd)
    frequency = main_ring([(band, charged["vctl"])], folder, seed)[0]
    last = results[band]
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return {"ratio": ratio, "seed": seed, "band": band, "q": [int(answer) for answer in code], "tap": sel,
            "tap_name": TAP_NAMES[sel], "vctl": charged["vctl"], "vz": charged["vz"],
            "freq_ghz": frequency / 1e9, "err_pct": error_pct(frequency, ratio),
            "swing_mv": float(np.mean([level["swing_target_mv"] for level in last["levels"]])),
            "decision_err_pct": decision_error(last, ratio), "conversions": len(results),
            "cpu_s": usage.ru_utime + usage.ru_stime}


# ---- the bench ----

def seed_folder(folder, seed):
    path = Path(folder) / ("nominal" if seed is None else f"seed{seed}")
    path.mkdir(parents=True, exist_ok=True)
    return path


def ring_errors(plans, folder, vdd, seed, charged):
    """err_pct of the main ring at every (band, tap) choice of every ratio, {ratio: {(band, tap): err}}."""
    for sel in sorted({sel for plan in plans.values() for _, sel in plan["choices"]} - set(charged)):
        charged[sel] = precharged(sel, Path(folder) / "precharge", vdd)
    pairs = sorted({pair for plan in plans.values() for pair in plan["choices"]})
    frequencies = main_ring([(band, charged[sel]["vctl"]) for band, sel in pairs], seed_folder(folder, seed), seed)
    by_pair = dict(zip(pairs, frequencies))
    return {ratio: {pair: error_pct(by_pair[pair], ratio) for pair in plan["choices"]}
            for ratio, plan in plans.items()}


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("preset")
    seed_list = seeds() or [None]
    every = os.environ.get("PRESET_CONVERSIONS", "") == "all"
    charged = {}
    replicas = {seed: replica_sweep(seed_folder(folder, seed), seed)
                for seed in seed_list}

    # composition with the allowed decision error, then the conversion at the ratio with least margin
    plans = {seed: compose(replicas[seed], DECISION_ALLOWANCE_PCT) for seed in seed_list}
    errors = {seed: ring_errors(plans[seed], folder, vdd, seed, charged) for seed in seed_list}
    worst_seed, worst_ratio = max(((seed, ratio) for seed in seed_list for ratio in RATIOS),
                                  key=lambda key: max(abs(value) for value in errors[key[0]][key[1]].values()))
    checked = [(worst_seed, worst_ratio)]
    if every:
        checked = [(seed, ratio) for seed in seed_list for ratio in RATIOS]
    conversions = {}
    for seed, ratio in checked:
        band = plans[seed][ratio]["band"]
        conversions[(seed, ratio)] = conversion(ratio, band, name=f"conversion_{ratio}",
                                                folder=seed_folder(folder, seed) / f"ratio{ratio}",
                                                seed=seed)

    # recompose if the measured decision error is larger than allowed
    measured = max(abs(decision_error(result, ratio)) for (seed, ratio), result in conversions.items())
    if measured > DECISION_ALLOWANCE_PCT:
        plans = {seed: compose(replicas[seed], measured) for seed in seed_list}
        errors = {seed: ring_errors(plans[seed], folder, vdd, seed, charged) for seed in seed_list}

    # every converted ratio: its own code's tap must be one the composition allowed
    chain = {}
    wrong = 0
    for (seed, ratio), result in conversions.items():
        wrong += len(wrong_decisions(result, ratio, max(measured, DECISION_ALLOWANCE_PCT)))
        pair = retarget(replicas[seed], ratio, plans[seed][ratio]["band"], result["q"])
        if pair not in errors[seed][ratio]:
            plans[seed][ratio]["choices"].append(pair)
            errors[seed] = ring_errors(plans[seed], folder, vdd, seed, charged)
        chain[(seed, ratio)] = errors[seed][ratio][pair]

    worst = max(abs(value) for seed in seed_list for ratio in RATIOS for value in errors[seed][ratio].values())
    swings = [level["swing_target_mv"] for result in conversions.values() for level in result["levels"]]
    report = {"corner": corner, "seeds": seed_list, "replicas_ghz": {str(seed): [[value / 1e9 for value in row]
                                                                                 for row in replicas[seed]]
                                                                     for seed in seed_list},
              "plans": {str(seed): plans[seed] for seed in seed_list},
              "errors_pct": {str(seed): {ratio: {f"{band}/{TAP_NAMES[sel]}": value
                                                 for (band, sel), value in table.items()}
                                         for ratio, table in errors[seed].items()} for seed in seed_list},
              "precharge": charged,
              "conversions": {f"{seed}/{ratio}": result for (seed, ratio), result in conversions.items()}}
    (folder / "preset.json").write_text(json.dumps(report, indent=1, default=str))

    for seed in seed_list:
        for ratio in RATIOS:
            plan = plans[seed][ratio]
            taps = ", ".join(f"band {band} {TAP_NAMES[sel]} {errors[seed][ratio][(band, sel)]:+.2f} %"
                             for band, sel in plan["choices"])
            print(f"* seed {seed} ratio {ratio}: searched band {plan['band']}, {taps}")
    for (seed, ratio), result in conversions.items():
        print(f"* conversion seed {seed} ratio {ratio}: q {''.join(str(int(q)) for q in result['q'])}, "
              f"decision error {decision_error(result, ratio):+.3f} %, chain {chain[(seed, ratio)]:+.2f} %")
    print(f"err_pct = {worst:.3f}")
    print(f"chain_err_pct = {max(abs(value) for value in chain.values()):.3f}")
    print(f"swing_mv = {min(swings):.2f}")
    print(f"decision_err_pct = {measured:.3f}")
    print(f"wrong_decisions = {wrong}")
    counts = [result["window_err_cycles"] for result in conversions.values()]
    if any(count is None for count in counts):
        raise measure.MeasureError("a conversion closed no replica window before the hold")
    print(f"window_err_cycles = {max(counts):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, ValueError, ImportError) as error:
        spice.fail(str(error))
