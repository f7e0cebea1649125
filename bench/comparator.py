"""Trip points of the converter's five comparators on the converter's own input waveform."""

import argparse
import json
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import junctions  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import oppoint  # noqa: E402
import preset  # noqa: E402
import spice  # noqa: E402

COMPARATORS = 5
INSTANCES = tuple(f"xcmp{k}" for k in range(1, COMPARATORS + 1))

# Target integrator swing at each corner with the bias settled (mV)
SWING_MV = {"tt": 168.6, "ss": 98.8, "ff": 249.8}

# The input path of fvc: a follower behind SOURCE_OHMS, the sample switch, the series hold and the
# clamp to vdd. The follower rests FOLLOWER_DROP below vdd while the integrator is reset.
SOURCE_OHMS = 15e3
FOLLOWER_DROP = 0.25
HOLD_CAP = "50f"

# One compare cycle (s): release of clamp and latch, the fall of both inputs over RAMP from LEAD
# after it, the hold SETTLE after the fall, ck rising CK_DELAY after the hold as ftime's nand
# makes it, q read READ after ck, then clamp and auto-zero again from RESET after the hold for AUTO_ZERO.
# The converter auto-zeroes for 20 ns or more; 4 ns gives the same trips at ss as 8 ns.
TIMING = {"first": 0.3e-9, "lead": 0.3e-9, "ramp": 1.0e-9, "settle": 0.5e-9, "ck_delay": 20e-12, "read": 0.6e-9,
          "reset": 0.8e-9, "auto_zero": 4.0e-9}
EDGE = 20e-12

# Successive approximation over the cycles: the replica swing starts equal to the target's and
# moves by RANGE_PCT / 2, / 4, ... after each decision, up (shorter) after a slow answer and down
# after a fast one. Each comparator has its own, so all five converge in the same run.
RANGE_PCT = 8.0
CYCLES = 9
UPDATE = 0.1e-9                 # the step is added over this long, from 50 ps after q is read
TALLY_FARAD = 90e-15            # tally capacitor; 1 mA for 90 ps moves it by 1 V, which stands for 1 %

# Gear at 5 ps gave every trip within 0.011 % of trap at 1 ps, for a quarter of the CPU; trap at 5 ps
# stopped on a time step too small while a latch regenerated.
STEP = "5p"
OPTIONS = ".option chgtol=1e-16 rshunt=1e12 method=gear\n"
# A run that stops on a time step too small, as a latch that starts from balanced inputs can, runs
# once more at STALL_STEP.
STALL_STEP = "2p"
STALL = re.compile(r"timestep too small", re.I)
STALLED = []
# At ff and -40 C no operating point is found at 1 TOhm, with or without .ic, since the stored gates
# and latch inputs float while ck is low. Each run therefore starts (uic) from the node voltages of a
# first point solved at START_SHUNT.
START_SHUNT = "1e9"


class TripError(ValueError):
    pass


# ---- mismatch ----

def planted(text):
    """{(instance, device): volts} from 'xcmp4/npb=-17.64m,xcmp4/npa=2.51m'; anything else fails."""
    draws = {}
    for item in (part.strip() for part in text.split(",")):
        if not item:
            continue
        found = re.fullmatch(r"(xcmp[1-5])/(n\w+)=(\S+)", item.lower())
        if not found:
            raise TripError(f"not a planted draw: {item!r}")
        draws[(found.group(1), found.group(2))] = mismatch.number(found.group(3))
    return draws


def netlist(seed=None, draws=None):
    """fcmp once for each instance, each with its own draws as in the converter's conversion deck, or
    None (fcmp itself for all five) with neither a seed nor a planted draw.

    The draws follow mismatch.by_path with the instances named xcmp1..xcmp5, the paths that
    preset.seeded gives the comparators under fdc. Without a seed every draw is zero but the planted ones."""
    if seed is None and not draws:
        return None
    fixed = {f"{instance}/{device}": value for (instance, device), value in (draws or {}).items()}
    try:
        return mismatch.by_path(spice.cells(["fcmp"]), {instance: "fcmp" for instance in INSTANCES}, seed,
                                lambda cell, instance: f"{cell}__{instance}", fixed)
    except mismatch.MismatchError as error:
        raise TripError(str(error)) from error


# ---- the deck ----

def cycle_times(timing=TIMING, cycles=CYCLES):
    """[(release, hold, read)] of each cycle, and the end of the run (s)."""
    length = timing["lead"] + timing["ramp"] + timing["settle"] + timing["reset"] + timing["auto_zero"]
    first = timing["first"] + timing["auto_zero"]
    times = []
    for index in range(cycles):
        release = first + index * length
        hold = release + timing["lead"] + timing["ramp"] + timing["settle"]
        times.append((release, hold, hold + timing["ck_delay"] + timing["read"]))
    return times, times[-1][2] + 0.1e-9


def pwl(points):
    return "pwl(" + " ".join(f"{time:.5e} {value}" for time, value in points) + ")"


def edges(changes, low, high):
    """PWL points of a logic signal from [(time, level)], the first at time 0."""
    points = [(0.0, high if changes[0][1] else low)]
    for moment, level in changes[1:]:
        before = points[-1][1]
        value = high if level else low
        points += [(moment - EDGE / 2, before), (moment + EDGE / 2, value)]
    return points


def drives(times, timing=TIMING):
    """PWL sources behind kit inverters for ck, the clamp gate (rstb) and the sample switch (smp, smpb),
    and the ramp of the integrators (0 at reset, 1 after the fall)."""
    ck = [(0.0, False), (timing["first"], True)]
    rstb = [(0.0, False)]
    smp = [(0.0, True)]
    ramp = [(0.0, 0.0)]
    for release, hold, _ in times:
        ck += [(release, False), (hold + timing["ck_delay"], True)]
        rstb += [(release, True), (hold + timing["reset"], False)]
        smp += [(hold, False), (hold + timing["reset"], True)]
        fall = release + timing["lead"]
        ramp += [(fall, 0.0), (fall + timing["ramp"], 1.0), (hold + timing["reset"], 1.0),
                 (hold + timing["reset"] + 0.1e-9, 0.0)]
    lines = ""
    for name, changes in (("ck", ck), ("rstb", rstb), ("smp", smp)):
        lines += f"v{name}src {name}src 0 {pwl(edges(changes, '0', '{vdd}'))}\n"
        lines += preset.driver(name, f"{name}src", name)
    lines += f"vsmpbsrc smpbsrc 0 {pwl(edges([(moment, not level) for moment, level in smp], '0', '{vdd}'))}\n"
    lines += preset.driver("smpb", "smpbsrc", "smpb")
    lines += f"vramp ramp 0 {pwl(ramp)}\n"
    return lines


def kit_device(name, drain, gate, source, bulk, model, fins):
    extra = " ".join(f"{key}={value:.4g}" for key, value in junctions.geometry(fins).items())
    return f"{name} {drain} {gate} {source} {bulk} {model} l=21n nfin={fins} {extra}\n"


def input_path(side):
    """One integrator output as fvc drives fcmp: follower source, sample switch, hold and clamp."""
    return (f"r{side} {side}y {side}src {{{SOURCE_OHMS:g}*rscale}}\n"
            + kit_device(f"Ns{side}n", f"{side}y", "smp", f"{side}z", "0", "nmos_lvt", 1)
            + kit_device(f"Ns{side}p", f"{side}y", "smpb", f"{side}z", "vdd", "pmos_lvt", 1)
            + f"ch{side} {side}z {side} {{{HOLD_CAP}*cscale}}\n"
            + kit_device(f"Nc{side}", side, "rstb", "vdd", "vdd", "pmos_lvt", 1)
            + f"cw{side}y {side}y 0 {{cwire}}\ncw{side}z {side}z 0 {{cwire}}\ncw{side} {side} 0 {{cwire}}\n")


def tally(k, times, range_pct=RANGE_PCT):
    """The successive approximation of comparator k: node d{k} holds the replica's shortfall (1 V = 1 %).

    The tally is bookkeeping, not circuit, so its capacitor takes no cscale."""
    points = [(0.0, 0.0)]
    for index, (_, _, read) in enumerate(times):
        size = range_pct / 2 ** (index + 1)
        begin = read + 0.05e-9
        points += [(begin, 0.0), (begin + 5e-12, size), (begin + UPDATE - 5e-12, size), (begin + UPDATE, 0.0)]
    scale = TALLY_FARAD / (UPDATE - 5e-12)
    return (f"vstep{k} step{k} 0 {pwl(points)}\n"
            f"ctally{k} d{k} 0 {TALLY_FARAD:g}\n"
            f"btally{k} 0 d{k} i = tanh((v(q{k}) - {{vdd/2}}) * 40) * v(step{k}) * {scale:.6g}\n")


def deck(swing_mv, names, timing=TIMING, cycles=CYCLES, range_pct=RANGE_PCT, save_more=()):
    """Five comparators, each between a target and a replica input path, the replica's swing moved by
    its own successive approximation; names are the subcircuits of xcmp1..xcmp5."""
    times, stop = cycle_times(timing, cycles)
    swing = swing_mv * 1e-3
    lines = "vsup vdd 0 {vdd}\n" + drives(times, timing)
    for k, name in zip(range(1, COMPARATORS + 1), names):
        lines += (f"btsrc{k} t{k}src 0 v = {{vdd-{FOLLOWER_DROP}}} - {swing:.6g} * v(ramp)\n"
                  f"brsrc{k} r{k}src 0 v = {{vdd-{FOLLOWER_DROP}}} - {swing:.6g} * (1 - v(d{k}) / 100) * v(ramp)\n"
                  + input_path(f"t{k}") + input_path(f"r{k}")
                  + f"xcmp{k} t{k} r{k} ck q{k} vdd 0 {name}\n"
                  + preset.logic_load(f"q{k}") + tally(k, times, range_pct))
    saved = ["v(ck)"] + [f"v(q{k})" for k in range(1, COMPARATORS + 1)] + [f"v(d{k})" for k in range(1, COMPARATORS + 1)]
    saved += list(save_more)
    lines += "cwck ck 0 {cwire}\n" + preset.saved(saved)
    return lines, spice.control(f"tran {STEP} {stop:.5e} 0 {STEP}", saved), times


def start_point(name, circuit, folder, text):
    """Node voltages of the deck's first point at START_SHUNT: {node: V}."""
    body = (circuit + f".option chgtol=1e-16 rshunt={START_SHUNT}\n"
            ".control\nset filetype=ascii\ntran 1e-15 1e-15\nwrite start.raw\necho bench finished\n.endc\n")
    spice.run(f"{name}_start", body, ["fcmp"], folder=folder, netlist=text)
    return oppoint.parse_raw((Path(folder) / "start.raw").read_text())


def held(circuit, voltages):
    """.ic lines for every node but those a source drives."""
    driven = {line.split()[1].lower() for line in circuit.split("\n")
              if line[:1].lower() == "v" or (line[:1].lower() == "b" and " v = " in line)}
    items = [f"v({node})={value:.6f}" for node, value in voltages.items() if node.lower() not in driven]
    return "".join((".ic " if index == 0 else "+ ") + " ".join(items[index:index + 8]) + "\n"
                   for index in range(0, len(items), 8))


# ---- the measurement ----

def records(wave, times, vdd):
    """[(shortfall %, slow)] of each comparator at each cycle: the tally at the hold and q at its read."""
    time = wave["time"]
    if time[-1] < times[-1][2]:
        raise TripError(f"the run ends at {time[-1] * 1e9:.2f} ns, before the last read")
    found = []
    for k in range(1, COMPARATORS + 1):
        for name in (f"v(d{k})", f"v(q{k})"):
            if name not in wave:
                raise TripError(f"no vector {name}")
        row = []
        for _, hold, read in times:
            level = float(np.interp(read, time, wave[f"v(q{k})"]))
            if vdd * 0.2 < level < vdd * 0.8:
                raise TripError(f"comparator {k}: q is {level:.3f} V at {read * 1e9:.2f} ns, neither high nor low")
            row.append((float(np.interp(hold, time, wave[f"v(d{k})"])), level > vdd / 2))
        found.append(row)
    return found


def trip(record):
    """Trip point (%) of one comparator from [(shortfall %, slow)], and the width of the bracket.

    The comparator should read slow below the trip and fast above it. The trip is the middle of the
    gap between the largest shortfall read slow and the smallest read fast; a record that reads
    only one way, or reads slow above a fast answer, fails."""
    slow = [value for value, answer in record if answer]
    fast = [value for value, answer in record if not answer]
    if not slow or not fast:
        raise TripError(f"every answer reads {'slow' if slow else 'fast'}: the trip lies outside the range")
    low, high = max(slow), min(fast)
    if low > high:
        raise TripError(f"read slow at {low:+.4f} % and fast at {high:+.4f} %: not a single trip")
    return (low + high) / 2, high - low


def trips(swing_mv, seed=None, draws=None, folder=None, timing=TIMING, cycles=CYCLES, range_pct=RANGE_PCT,
          name="comparator"):
    """[(trip %, bracket %)] of xcmp1..xcmp5 at the corner in force, in one run."""
    folder = Path(folder) if folder else spice.workdir(name)
    folder.mkdir(parents=True, exist_ok=True)
    text = netlist(seed, draws)
    names = ["fcmp" if text is None else f"fcmp__{instance}" for instance in INSTANCES]
    circuit, control, times = deck(swing_mv, names, timing, cycles, range_pct)
    voltages = start_point(name, circuit, folder, text)
    start = circuit + held(circuit, voltages) + OPTIONS
    try:
        spice.run(name, start + control.replace(f" 0 {STEP}\n", f" 0 {STEP} uic\n"), ["fcmp"], folder=folder,
                  netlist=text)
    except spice.SimulationError as error:
        if not STALL.search(str(error)):
            raise
        STALLED.append(str(folder))
        step = control.replace(f"tran {STEP} ", f"tran {STALL_STEP} ").replace(f" 0 {STEP}\n", f" 0 {STALL_STEP} uic\n")
        spice.run(name, start + step, ["fcmp"], folder=folder, netlist=text)
    wave = measure.load(folder / "wave.txt")
    return [trip(record) for record in records(wave, times, spice.corner()["vdd"])]


# ---- outside signoff ----

def use_corner(name):
    """Sets the corner's figures as signoff gives them, for a run outside signoff."""
    limits = tomllib.loads((spice.ROOT / "signoff/pll.limits.toml").read_text())
    entry = next((entry for entry in limits["corner"] if entry["name"] == name), None)
    if entry is None:
        raise TripError(f"no corner {name}")
    os.environ.update({"SIGNOFF_CORNER": name, "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": str(entry["vdd"]),
                       "SIGNOFF_TEMP": str(entry["temp"]), "SIGNOFF_RSCALE": str(entry["params"]["rscale"]),
                       "SIGNOFF_CSCALE": str(entry["params"]["cscale"]), "SIGNOFF_CWIRE": str(entry["params"]["cwire"])})


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, help="tt, ss or ff outside signoff")
    parser.add_argument("--seeds", default="", help="comma-separated mismatch seeds; none for no mismatch")
    parser.add_argument("--plant", default="", help="fixed draws, for example xcmp4/npa=2.51m,xcmp4/npb=-17.64m")
    parser.add_argument("--scale", type=float, default=1.0, help="swing as a share of the corner's nominal")
    parser.add_argument("--range", type=float, default=RANGE_PCT, help="span of the search (%% of the swing)")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="compare cycles of the search")
    parser.add_argument("--out", default=None, help="run folder")
    args = parser.parse_args()
    if args.corner and "SIGNOFF_HEADER" not in os.environ:
        use_corner(args.corner)
    corner = spice.corner()
    swing = SWING_MV[corner["name"]] * args.scale
    draws = planted(args.plant)
    seeds = [int(item) for item in args.seeds.split(",") if item.strip()] or [None]
    folder = Path(args.out) if args.out else spice.workdir("comparator")
    results = {}
    for seed in seeds:
        found = trips(swing, seed, draws, folder / ("nominal" if seed is None else f"seed{seed}"), cycles=args.cycles,
                      range_pct=args.range)
        results[str(seed)] = found
        print(f"* seed {seed}: " + ", ".join(f"xcmp{k} {value:+.3f} %" for k, (value, _) in enumerate(found, start=1)))
    every = [value for found in results.values() for value, _ in found]
    print(f"swing_mv = {swing:.2f}")
    print(f"trip_worst_pct = {max(every, key=abs):+.3f}")
    if len(every) > 1:
        print(f"trip_mean_pct = {np.mean(every):+.3f}")
        print(f"trip_sigma_pct = {np.std(every, ddof=1):.3f}")
    print(f"bracket_pct = {max(width for found in results.values() for _, width in found):.4f}")
    print(f"* runs repeated at a {STALL_STEP}s step after a stall: {', '.join(STALLED) or 'none'}")
    print(f"cpu_s = {preset.children_cpu():.1f}")
    (folder / "trips.json").write_text(json.dumps({"corner": corner, "swing_mv": swing, "plant": args.plant,
                                                   "trips": results}, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (TripError, measure.MeasureError, mismatch.MismatchError, spice.SimulationError, ValueError) as error:
        spice.fail(str(error))
