"""Random jitter at 3.75 GHz, estimated by source from impulse sensitivities and device noise."""

import importlib.util
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

# the project root goes first so that the model package wins over bench/model.py
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import precharge  # noqa: E402
import spice  # noqa: E402
from model import loop, noise  # noqa: E402

_spec = importlib.util.spec_from_file_location("bench_model", Path(__file__).resolve().parent / "model.py")
bench_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_model)
div_bench = bench_model.div_bench

RATIO = 15
TARGET = RATIO * loop.F_REF
STEP = "1p"
NOISE_SWEEP = "dec 10 1e4 1e9"
SPECTRA = "phase_noise.txt"
PFD_CELLS = ["pfd", "cpbias", "cp"]
PUMP_FIT = 30e6
DIV_CELLS = ["div23", "div"]
SUPPLIES = ("vdd", "0")
SEARCH_FLOOR = 0.4

# ring: a free run for the period and the bias points, then one run of kicks
# The period still drifts after the start, by 0.5 % over the first 6 ns at ss, so the kicks start
# after LEAD_NS and the free run reads the period just before that.
LEAD_NS = 6.5
FREE_NS = 6.0
SNAPSHOTS = 20
# (charge C, kicks, periods between kicks, cycles walked, edges skipped after each kick)
# The output's sensitivity has no symmetry, so its kicks walk the whole cycle. A header's rail feeds
# both sides of the cell and repeats every half cycle, so its kicks walk half a cycle, and its charge
# reaches the edges over two periods. The main rail holds a few fF: 0.1 fC there moved the edges 10 %
# less than four times 0.025 fC did, so the rails take an eighth of the output's charge.
OUTPUT_KICKS = (0.1e-15, 16, 3, 1.0, 1)
INNER_KICKS = (0.0125e-15, 6, 4, 0.5, 2)
# the check kicks land on the phases of every fourth or second main kick, so that a steep
# sensitivity is compared at the same phase
CHECK_KICKS = {"output": 4, "inner": 3}
CHECK_SCALE = noise.CHECK_SCALE
# Each kick is a Gaussian pulse of current, exp(-(t / KICK_WIDTH)^2), from a B-source. A PWL source's
# breakpoints alone, at no charge, moved the edges by up to 0.9 fs at ff, as much as 0.0125 fC does
# at a rail's quieter phases.
KICK_WIDTH = 1e-12

# detector and divider: the path of each edge, back to its source
TRACE_WINDOW = 100e-12
# The detector runs at 1 GHz here. Its edges and reset pulse do not depend on the rate.
PFD_PERIOD = 1e-9
PFD_PATHS = (("ref", "upb", False), ("fb", "dn", True))
# The detector's two input inverters on ref (refb_i, ref_i) are the reference buffer: the ref path
# is split after REFBUF_OUTPUT, and the nodes up to it are the buffer's term.
REFBUF_OUTPUT = "ref_i"
DIV_RATE = 3.75e9


class Stopwatch:
    """CPU seconds of the ngspice runs, by step."""

    def __init__(self):
        self.steps, self.last = [], 0.0

    def mark(self, name):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = usage.ru_utime + usage.ru_stime
        self.steps.append((name, total - self.last))
        self.last = total

    def total(self):
        return self.last


# ---- netlist reading ----

def subcircuits(text):
    """{name: (ports, lines)} of every .subckt in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", joined, re.I | re.M | re.S):
        lines = [line.split("$")[0].strip() for line in match.group(3).split("\n")]
        found[match.group(1).lower()] = (match.group(2).lower().split(), [line for line in lines if line and line[0] != "*"])
    return found


def flatten(cells, cell, path, nets, capacitors=None):
    """Devices of one instance of cell, every terminal as a vector name: [(name, {d, g, s, b}, rest)].

    path is the instance's vector prefix (xring, or empty at the top), nets the outer vector names of
    the cell's ports. Capacitors, as (name, net, net, value), go into the capacitors list if given."""
    if cell not in cells:
        raise measure.MeasureError(f"the netlist lacks {cell}")
    ports, lines = cells[cell]
    if len(ports) != len(nets):
        raise measure.MeasureError(f"{path} gives {len(nets)} nets to the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nets))

    def vector(net):
        if net in ("0", "gnd"):
            return "0"
        return mapping.get(net, f"{path}.{net}" if path else net)

    def named(word):
        return f"{path}.{word}" if path else word

    found = []
    for line in lines:
        words = line.lower().split()
        if words[0][0] == "n" and len(words) >= 6:
            terminals = dict(zip("dgsb", (vector(word) for word in words[1:5])))
            found.append((named(words[0]), terminals, " ".join(words[5:])))
        elif words[0][0] == "x":
            if any("=" in word for word in words):
                raise measure.MeasureError(f"{named(words[0])} carries parameters, which this reader does not follow")
            found += flatten(cells, words[-1], named(words[0]), [vector(word) for word in words[1:-1]], capacitors)
        elif words[0][0] == "c" and capacitors is not None and len(words) >= 4:
            capacitors.append((named(words[0]), vector(words[1]), vector(words[2]), " ".join(words[3:])))
    return found


def deck_elements(netlist, lines):
    """Devices and capacitors of a deck's own lines and every cell instance in them, flattened."""
    cells = subcircuits(netlist)
    cells["deck"] = ([], [line.split("$")[0].strip() for line in lines if line.strip() and line[0] not in "*."])
    capacitors = []
    devices = flatten(cells, "deck", "", [], capacitors)
    return devices, capacitors


def ring_devices(netlist):
    """Devices of the ring instanced as xring on vctl, en, band nets, r0 to r7, vdd and 0."""
    nets = ["vctl", "en", "band0", "band1", "band2", *(f"r{index}" for index in range(8)), "vdd", "0"]
    return flatten(subcircuits(netlist), "ring", "xring", nets)


def driving_stage(netlist, node="p0"):
    """Instance name of the ring's vco_cell whose outp is the ring's port node, and its port map."""
    cells = subcircuits(netlist)
    if "ring" not in cells or "vco_cell" not in cells:
        raise measure.MeasureError("the netlist lacks ring or vco_cell")
    cell_ports = cells["vco_cell"][0]
    for line in cells["ring"][1]:
        words = line.lower().split()
        if words[0].startswith("x") and words[-1] == "vco_cell" and words[1 + cell_ports.index("outp")] == node:
            return words[0], dict(zip(cell_ports, words[1:-1]))
    raise measure.MeasureError(f"no vco_cell of the ring drives {node} from outp")


def stage_nodes(netlist):
    """The kicked nodes of the stage that drives p0: its output (r0), its other output (r4), and the
    inner nets that its bias-gated devices drive (the headers' rails), as vector names."""
    instance, mapping = driving_stage(netlist)
    ring_ports = subcircuits(netlist)["ring"][0]
    top = dict(zip(ring_ports, ["vctl", "en", "band0", "band1", "band2", *(f"r{i}" for i in range(8)), "vdd", "0"]))
    output, other = top[mapping["outp"]], top[mapping["outn"]]
    prefix = f"xring.{instance}."
    devices = [device for device in ring_devices(netlist) if device[0].startswith(prefix)]
    bias = top.get(mapping["vb"], f"xring.{mapping['vb']}")
    inner = sorted({net for _, terminals, _ in devices if terminals["g"] == bias
                    for net in (terminals["d"], terminals["s"]) if net.startswith(prefix)})
    if not inner:
        raise measure.MeasureError("no device of the stage is gated by its bias")
    return output, other, inner, devices, bias


def stage_devices(netlist):
    """Devices of the stage that drives p0 whose channel touches one of its outputs or rails, each as
    (name, terminals, rest). A device on another of the stage's nets fails, since its sensitivity
    is not measured."""
    output, other, inner, devices, _ = stage_nodes(netlist)
    known = {output, other, *inner, *SUPPLIES}
    chosen = []
    for name, terminals, rest in devices:
        channel = {terminals["d"], terminals["s"]}
        if channel <= set(SUPPLIES) or terminals["d"] == terminals["s"]:
            continue
        if not channel & {output, other, *inner}:
            continue
        if not channel <= known:
            raise measure.MeasureError(f"{name} connects {' and '.join(sorted(channel - known))}, "
                                       "whose sensitivity the bench does not measure")
        chosen.append((name, terminals, rest))
    return chosen


# ---- operating point ----

def find_band(vdd):
    """The band that the logic's search settles on for the target, and its full curve.

    Each step of the search runs the ring at V1 and V5 only, as the converter would see it. Every
    level is held for 1.5 periods at SEARCH_FLOOR of the target, a bound under any band the search
    reaches, where the model bench's default bound suits band 0 at ss and holds a level 2.75 ns."""
    scale = vdd / 0.70
    window = (bench_model.V1 * scale, bench_model.V5 * scale)
    floor = SEARCH_FLOOR * TARGET
    low, top, band = 0, 8, 4
    while True:
        slow, fast = bench_model.ring_frequencies(band, window, slowest=[floor] * 2, from_zero=True)
        if fast < TARGET:
            low = band + 1
        elif slow >= TARGET:
            top = band
        else:
            break
        if low == top:
            raise measure.MeasureError(f"the band search finds no band for {TARGET / 1e9:.2f} GHz")
        band = (low + top) // 2
    levels = bench_model.LEVELS
    frequencies = bench_model.ring_frequencies(band, levels, slowest=[floor] * len(levels), from_zero=True)
    return band, loop.fit_curve(levels, frequencies)


# ---- ring runs ----

# Every ring deck here starts from 0 V (uic), as the ring bench's do. At ff the stopped ring's
# operating point rests on leakage of a few pA, and ngspice found none for band 4 at V5.
def ring_run(name, band, vctl, stop_ns, save, extra=()):
    folder = spice.workdir("noise") / name
    folder.mkdir(parents=True, exist_ok=True)
    body, _ = bench_model.ring_deck(band, (vctl,), STEP, "trap", extra=list(extra), save=save, stop=round(stop_ns, 4),
                                    from_zero=True)
    spice.run(name, body, bench_model.RING_CELLS, folder=folder, minutes=20)
    return measure.load(folder / "wave.txt")


def fine_crossings(time, signal):
    """Rising zero crossings, each from a cubic through the two samples on either side of it.

    A straight line between the two samples around a crossing missed shifts by up to 6 fs at a 1 ps
    step, as much as a 0.025 fC kick moves the edges; the cubic left under 1 fs there."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 4 or not np.all(np.isfinite(signal)):
        raise measure.MeasureError("a crossing needs four samples or more of a finite signal")
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError("time must not decrease")
    # ngspice repeats a time point at a breakpoint: keep the later value
    keep = np.append(np.diff(time) > 0, True)
    time, signal = time[keep], signal[keep]
    index = np.nonzero((signal[1:] > 0) & (signal[:-1] <= 0))[0]
    index = index[(index >= 1) & (index + 2 < time.size)]
    found = []
    for start in index:
        near = slice(start - 1, start + 3)
        origin, width = time[start], time[start + 1] - time[start]
        roots = np.roots(np.polyfit((time[near] - origin) / width, signal[near], 3))
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= 0) & (roots.real <= 1)].real
        fraction = roots[0] if roots.size == 1 else -signal[start] / (signal[start + 1] - signal[start])
        found.append(origin + fraction * width)
    return np.array(found)


def ring_edges(wave, after):
    edges = fine_crossings(wave["time"], wave["v(r0)"] - wave["v(r4)"])
    return edges[edges > after]


def free_run(band, vctl, nets):
    """The ring at vctl without kicks: its period after the lead-in (s) and the wave of the stage's nets."""
    save = ["v(r0)", "v(r4)", *(f"v({net})" for net in nets if net not in ("r0", "r4", *SUPPLIES))]
    stop = LEAD_NS + 0.6
    wave = ring_run("free", band, vctl, stop, save)
    edges = ring_edges(wave, FREE_NS * 1e-9)
    if edges.size < 3:
        raise measure.MeasureError(f"the free ring gives {edges.size} edges after its lead-in")
    return 1 / measure.frequency(edges), wave, edges


def kick_plan(output, inner, period):
    """Groups of kicks in the order they run: (label, node, charge, times, span, settle)."""
    groups, start = [], LEAD_NS * 1e-9
    plan = [("output", output, OUTPUT_KICKS)] + [(f"inner{index}", node, INNER_KICKS) for index, node in enumerate(inner)]
    for label, node, (charge, count, every, span, settle) in plan:
        kind = "output" if label == "output" else "inner"
        if count % CHECK_KICKS[kind]:
            raise measure.MeasureError(f"{CHECK_KICKS[kind]} check kicks do not fall on the phases of {count}")
        for tag, scale, number in ((label, 1.0, count), (f"{label}_check", CHECK_SCALE, CHECK_KICKS[kind])):
            times = noise.kick_times(start, period, number, every, span)
            groups.append((tag, node, charge * scale, times, span, settle))
            start = times[-1] + (every + span / number) * period
    return groups, start


def kick_sources(groups):
    """One B-source a node, each kick a Gaussian pulse centred on its time that carries its group's
    charge."""
    lines = []
    for index, node in enumerate(dict.fromkeys(node for _, node, *_ in groups)):
        kicks = sorted((time, charge) for _, where, charge, times, _, _ in groups if where == node for time in times)
        terms = [f"{charge / (KICK_WIDTH * math.sqrt(math.pi)):.6e}*exp(-((time-{time:.6e})/{KICK_WIDTH:.3e})^2)"
                 for time, charge in kicks]
        lines.append(f"bkick{index} 0 {node} i = {' + '.join(terms)}")
    return lines


def kick_run(band, vctl, groups, stop):
    wave = ring_run("kicks", band, vctl, stop * 1e9, ["v(r0)", "v(r4)"], kick_sources(groups))
    return ring_edges(wave, (LEAD_NS - 1.5) * 1e-9)


def group_sensitivities(edges, groups, frequency):
    """{label: (phases, sensitivities rad/C, shifts s)} of each kick group, with the spread checked."""
    times = np.concatenate([group[3] for group in groups])
    settle = np.concatenate([[group[5]] * len(group[3]) for group in groups])
    order = np.argsort(times)
    shifts = np.empty(times.size)
    # an edge within two widths before a kick's centre already sees part of its charge
    shifts[order] = noise.kick_steps(edges, times[order] - 2 * KICK_WIDTH, settle[order])
    phases = noise.kick_phases(edges, times)
    result, start = {}, 0
    for label, node, charge, kicks, span, _ in groups:
        part = slice(start, start + len(kicks))
        start += len(kicks)
        gap = noise.check_spread(phases[part], 2 * math.pi * span)
        result[label] = (phases[part], noise.sensitivity(shifts[part], charge, frequency), shifts[part], gap, span)
    return result


# ---- device noise at bias points ----

def noise_block(analyses):
    """A .control block of noise analyses, each (output, source, file), written as spectra."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for index, (output, source, data) in enumerate(analyses):
        lines += [f"noise v({output}) {source} {NOISE_SWEEP}", f"setplot noise{2 * index + 1}",
                  f"wrdata {data} onoise_spectrum inoise_spectrum"]
    return "\n".join(lines + ["echo bench finished", ".endc"]) + "\n"


def read_spectrum(path):
    wave = measure.load(path)
    scale = [name for name in wave if name not in ("onoise_spectrum", "inoise_spectrum")]
    if len(scale) != 1:
        raise measure.MeasureError(f"{path}: no frequency column")
    return wave[scale[0]], wave["onoise_spectrum"] ** 2, wave["inoise_spectrum"] ** 2


def level(wave, vector, time, vdd):
    if vector in SUPPLIES:
        return vdd if vector == "vdd" else 0.0
    if f"v({vector})" not in wave:
        raise measure.MeasureError(f"the run did not save v({vector})")
    return float(np.interp(time, wave["time"], wave[f"v({vector})"]))


def device_spectra(name, entries, vdd):
    """Drain-current noise of single devices at given bias points.

    entries are (terminals, rest, held, levels): the held terminal sits on a 1 Ohm hold, the others
    on sources at levels {terminal: V}. Returns the frequencies and one (white, flicker) pair an entry."""
    lines = ["vsupply vdd 0 {vdd}"]
    analyses = []
    for index, (_, rest, held, levels) in enumerate(entries):
        nets = []
        for terminal in "dgsb":
            if terminal == held:
                nets.append(f"node{index}")
            else:
                net = f"{terminal}{index}"
                lines.append(f"v{net} {net} 0 {levels[terminal]:.6f}")
                nets.append(net)
        lines += [f"vhold{index} hold{index} 0 dc {levels[held]:.6f} ac 1",
                  f"rhold{index} node{index} hold{index} 1 noisy=0", f"N{index} {' '.join(nets)} {rest}"]
        analyses.append((f"node{index}", f"vhold{index}", f"node{index}.txt"))
    folder = spice.workdir("noise") / name
    folder.mkdir(parents=True, exist_ok=True)
    spice.run(name, "\n".join(lines) + "\n" + noise_block(analyses), [], folder=folder, netlist="")
    frequencies = None
    result = []
    for _, _, data in analyses:
        found, output, _ = read_spectrum(folder / data)
        if frequencies is None:
            frequencies = found
        elif not np.allclose(found, frequencies):
            raise measure.MeasureError("the noise sweeps disagree in frequency")
        # the 1 Ohm hold turns the current into an equal voltage
        result.append(noise.split_flicker(frequencies, output))
    return frequencies, result


def snapshot_times(edges, period):
    """SNAPSHOTS times evenly over the first whole cycle after the lead-in, and their phases."""
    phases = 2 * math.pi * np.arange(SNAPSHOTS) / SNAPSHOTS
    return edges[0] + phases / (2 * math.pi) * period, phases


def ring_noise(netlist, wave, edges, period, sensitivity_of, vdd):
    """Phase-rate spectra of the whole ring's devices, split into the outputs' devices and the
    bias-gated ones, from one stage at SNAPSHOTS bias points times the four stages."""
    devices = stage_devices(netlist)
    _, _, _, _, bias = stage_nodes(netlist)
    times, phases = snapshot_times(edges, period)
    entries, owners = [], []
    for name, terminals, rest in devices:
        held = "d" if terminals["d"] not in SUPPLIES else "s"
        for time in times:
            levels = {terminal: level(wave, vector, time, vdd) for terminal, vector in terminals.items()}
            entries.append((terminals, rest, held, levels))
        owners.append((name, terminals))
    frequencies, spectra = device_spectra("ring_devices", entries, vdd)
    parts = {"ring": np.zeros(frequencies.size), "header": np.zeros(frequencies.size)}
    details = []
    for index, (name, terminals) in enumerate(owners):
        white, flicker = (np.array(values) for values in zip(*spectra[index * SNAPSHOTS:(index + 1) * SNAPSHOTS]))
        # the noise current runs from drain to source inside the device
        isf = sensitivity_of(terminals["s"], phases) - sensitivity_of(terminals["d"], phases)
        rate = 4 * noise.rate_spectrum(frequencies, isf, white, flicker)
        parts["header" if terminals["g"] == bias else "ring"] += rate
        details.append((name, float(np.mean(isf)), float(np.sqrt(np.mean(isf ** 2)))))
    return frequencies, parts, details


def control_noise(wave, vctl, netlist, vdd):
    """Noise of vco_bias at vb (V^2/Hz), referred to vctl through the cell's gain, with the ring's
    bias-gated gates as its load at their mean levels in the free run."""
    lines = ["vsupply vdd 0 {vdd}", f"vcontrol vctl 0 dc {vctl:.6f} ac 1", "venable en 0 {vdd}",
             "xbias vctl en vb vdd 0 vco_bias"]
    _, _, _, _, bias = stage_nodes(netlist)
    gated = [(name, terminals, rest) for name, terminals, rest in ring_devices(netlist) if terminals["g"] == bias]
    if len(gated) < 2:
        raise measure.MeasureError("the ring has no bias-gated devices to load vb")
    for index, (name, terminals, rest) in enumerate(gated):
        nets = []
        for terminal in "dsb":
            vector = terminals[terminal]
            value = vdd if vector == "vdd" else 0.0 if vector == "0" else float(np.mean(wave[f"v({vector})"])) \
                if f"v({vector})" in wave else None
            if value is None:
                raise measure.MeasureError(f"the free run did not save v({vector})")
            lines.append(f"vload{terminal}{index} load{terminal}{index} 0 {value:.6f}")
            nets.append(f"load{terminal}{index}")
        lines.append(f"Nload{index} {nets[0]} vb {nets[1]} {nets[2]} {rest}")
    folder = spice.workdir("noise") / "bias"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("bias", "\n".join(lines) + "\n" + noise_block([("vb", "vcontrol", "bias.txt")]), ["vco_bias"],
              folder=folder)
    return read_spectrum(folder / "bias.txt")


# ---- pump ----

def pump_noise(vctl, code):
    """Noise current of the pump with up and down both on (A^2/Hz), as during the detector's reset."""
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(5))
    lines = ["vsupply vdd 0 {vdd}", "xbias vdd ib vdd 0 cpbias", f"xcp vdd 0 vdd 0 {bits} out ib vdd 0 cp",
             f"vhold hold 0 dc {vctl:.6f} ac 1", "rhold out hold 1 noisy=0", ".option rshunt=1e12"]
    folder = spice.workdir("noise") / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("pump", "\n".join(lines) + "\n" + noise_block([("out", "vhold", "pump.txt")]), ["cpbias", "cp"],
              folder=folder)
    frequencies, output, _ = read_spectrum(folder / "pump.txt")
    return frequencies, output


# ---- edges through gates ----

def node_crossings(wave, vector, vdd):
    """All vdd / 2 crossings of a saved node: (times, rising flags), in time order."""
    if f"v({vector})" not in wave:
        raise measure.MeasureError(f"the run did not save v({vector})")
    rising = measure.crossings(wave["time"], wave[f"v({vector})"], vdd / 2)
    falling = measure.crossings(wave["time"], wave[f"v({vector})"], vdd / 2, rising=False)
    times = np.concatenate((rising, falling))
    order = np.argsort(times)
    return times[order], np.concatenate((np.ones(rising.size, bool), np.zeros(falling.size, bool)))[order]


def trace_path(devices, wave, source, output, rising, after, vdd, window=TRACE_WINDOW):
    """The chain of node crossings that makes the first edge of output after a given time, back to
    the source: [(node, time)], source first.

    At each node, among the gates and far channel ends of the devices on it, the one that crossed
    vdd / 2 last within the window before the node did is taken as its cause."""
    times, flags = node_crossings(wave, output, vdd)
    chosen = times[(times > after) & (flags == rising)]
    if chosen.size == 0:
        raise measure.MeasureError(f"no {'rising' if rising else 'falling'} edge of {output} after {after:g} s")
    path = [(output, float(chosen[0]))]
    while path[-1][0] != source:
        node, time = path[-1]
        candidates = set()
        for _, terminals, _ in devices:
            if node in (terminals["d"], terminals["s"]):
                far = terminals["s"] if terminals["d"] == node else terminals["d"]
                candidates |= {terminals["g"], far}
        best = None
        for candidate in sorted(candidates - set(SUPPLIES) - {node}):
            if f"v({candidate})" not in wave:
                continue
            crossed, _ = node_crossings(wave, candidate, vdd)
            crossed = crossed[(crossed < time) & (crossed > time - window)]
            if crossed.size and (best is None or crossed[-1] > best[1]):
                best = (candidate, float(crossed[-1]))
        if best is None:
            raise measure.MeasureError(f"nothing on {node} crossed within {window * 1e12:.0f} ps before it")
        if best[0] in (step[0] for step in path):
            raise measure.MeasureError(f"the path from {output} runs in a loop at {best[0]}")
        path.append(best)
    return path[::-1]


def slew(wave, vector, time):
    """Rate of change of a saved node at a time (V/s), over the step around it."""
    values = np.interp([time - 0.5e-12, time + 0.5e-12], wave["time"], wave[f"v({vector})"])
    return float(abs(values[1] - values[0]) / 1e-12)


def node_capacitance(name, devices, capacitors, wave, points, vdd):
    """Small-signal capacitance (F) of each node at its own time, from an ac run at 1 GHz with every
    device and capacitor on the node at the levels of that time, their other nets held."""
    lines = ["vsupply vdd 0 {vdd}"]
    control = []
    for index, (node, time) in enumerate(points):
        lines += [f"vac{index} hold{index} 0 dc {level(wave, node, time, vdd):.6f} ac 1",
                  f"rac{index} node{index} hold{index} 1 noisy=0"]
        count = 0
        for device, terminals, rest in devices:
            if node not in terminals.values():
                continue
            nets = []
            for terminal in "dgsb":
                if terminals[terminal] == node:
                    nets.append(f"node{index}")
                else:
                    nets.append(f"{terminal}{index}_{count}")
                    lines.append(f"v{terminal}{index}_{count} {terminal}{index}_{count} 0 "
                                 f"{level(wave, terminals[terminal], time, vdd):.6f}")
            lines.append(f"N{index}_{count} {' '.join(nets)} {rest}")
            count += 1
        for capacitor, first, second, value in capacitors:
            if node in (first, second):
                lines.append(f"c{index}_{count} node{index} 0 {value}")
                count += 1
        control += [f"let cap{index} = -imag(i(vac{index})) / (2 * pi * 1e9)", f"print cap{index}"]
    folder = spice.workdir("noise") / name
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n.control\nac lin 1 1e9 1e9\n" + "\n".join(control) + "\necho bench finished\n.endc\n"
    text = spice.run(name, body, [], folder=folder, netlist="")
    values = []
    for index, (node, _) in enumerate(points):
        found = re.findall(rf"^cap{index}\s*=\s*(\S+)", text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"the capacitance run printed {len(found)} values for {node}")
        values.append(float(found[0]))
        if not values[-1] > 0:
            raise measure.MeasureError(f"{node} reads a capacitance of {values[-1]:g} F")
    return np.array(values)


def path_noise(name, devices, capacitors, wave, path, vdd):
    """Window (s), sensitivity (s/C) and (white, flicker) of each device current on each node of the
    path after its source, at the node's crossing, and the nodes' figures for the report.

    A charge on a node that slews at SR through vdd / 2 moves its crossing by the charge over C SR.
    It is taken to move the path's edge as much (every later stage passes a delay on whole), and to
    do so while the node ramps from its rail to the crossing, (vdd / 2) / SR."""
    points = path[1:]
    capacitance = node_capacitance(f"{name}_cap", devices, capacitors, wave, points, vdd)
    entries, windows, sensitivities, nodes = [], [], [], []
    for (node, time), load in zip(points, capacitance):
        rate = slew(wave, node, time)
        window, sensitivity = vdd / 2 / rate, 1 / (load * rate)
        nodes.append((node, load, rate, window))
        for device, terminals, rest in devices:
            channel = (terminals["d"], terminals["s"])
            if node not in channel or terminals["d"] == terminals["s"]:
                continue
            held = "d" if terminals["d"] == node else "s"
            levels = {terminal: level(wave, vector, time, vdd) for terminal, vector in terminals.items()}
            entries.append((terminals, rest, held, levels))
            windows.append(window)
            sensitivities.append(sensitivity)
    frequencies, spectra = device_spectra(f"{name}_noise", entries, vdd)
    white, flicker = (np.array(values) for values in zip(*spectra))
    return frequencies, np.array(windows), np.array(sensitivities), white, flicker, nodes


def edge_terms(name, devices, capacitors, wave, paths, vdd):
    """Time spectrum at the detector (s^2/Hz) and rms edge jitter (s) of paths that each make one edge
    a reference period, and the nodes' figures."""
    frequencies, spectrum, variance, figures = None, 0.0, 0.0, []
    for index, path in enumerate(paths):
        found, windows, sensitivities, white, flicker, nodes = path_noise(f"{name}{index}", devices, capacitors,
                                                                          wave, path, vdd)
        if frequencies is not None and not np.allclose(found, frequencies):
            raise measure.MeasureError("the noise sweeps disagree in frequency")
        frequencies = found
        part, jitter = noise.edge_reference(frequencies, windows, sensitivities, white, flicker)
        spectrum = spectrum + part
        variance += jitter ** 2
        figures.append((path, nodes, jitter))
    return frequencies, spectrum, math.sqrt(variance), figures


def detector_lines(vctl, code):
    """The detector on ref and fb from one clock at PFD_PERIOD, with the pump at vctl as its load,
    enabled after the first clock edge so that its latches start cleared, as in the model bench."""
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(5))
    half = PFD_PERIOD / 2
    return ["vsupply vdd 0 {vdd}",
            f"vclock clock 0 pulse(0 {{vdd}} 0.3n 20p 20p {half - 20e-12:.4e} {PFD_PERIOD:.4e})",
            *precharge.driver("ref", "clock", "ref").strip().split("\n"),
            *precharge.driver("fb", "clock", "fb").strip().split("\n"),
            "ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})",
            "xpfd ref fb en up upb dn dnb win win2 vdd 0 pfd", "xbias vdd ib vdd 0 cpbias",
            f"xcp up upb dn dnb {bits} vctl ib vdd 0 cp", f"vctl vctl 0 {vctl:.6f}",
            *(f"cw_{net} {net} 0 {{cwire}}" for net in ("up", "upb", "dn", "dnb")),
            bench_model.WINDOW_OPTIONS]


def edge_run(name, netlist, lines, cells, stop):
    """One transient of a deck with every net of its devices saved; returns devices, capacitors, wave."""
    devices, capacitors = deck_elements(netlist, lines)
    nets = sorted({vector for _, terminals, _ in devices for vector in terminals.values()} - set(SUPPLIES))
    folder = spice.workdir("noise") / name
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4e} 0 {STEP}", [f"v({net})" for net in nets])
    spice.run(name, body, cells, folder=folder, minutes=15)
    return devices, capacitors, measure.load(folder / "wave.txt")


def split_reference(path, output=REFBUF_OUTPUT):
    """(buffer, detector) parts of the ref path, split at the buffer's output node, which both hold
    (as the buffer's last node and the detector's source)."""
    names = [node.split(".")[-1] for node, _ in path]
    if names.count(output) != 1 or names[0] == output:
        raise measure.MeasureError(f"the ref path {' '.join(names)} does not pass {output} once after its source")
    cut = names.index(output)
    if cut == len(names) - 1:
        raise measure.MeasureError(f"the ref path ends at {output}")
    return path[:cut + 1], path[cut:]


def detector_noise(netlist, vdd, vctl, code):
    """Edge time spectra of the reference buffer and the detector at its input (s^2/Hz), their rms edge
    jitter, the paths' figures and the reset pulse, from its third cycle."""
    cycles = 3
    devices, capacitors, wave = edge_run("pfd", netlist, detector_lines(vctl, code), PFD_CELLS,
                                         0.3e-9 + cycles * PFD_PERIOD)
    # the first cycle comes before the enable, the second is the first comparison
    after = 0.3e-9 + (cycles - 1) * PFD_PERIOD - 0.1e-9
    on_time = bench_model.pulse_width(wave, vdd, after, least=1)
    reference, feedback = (trace_path(devices, wave, source, output, rising, after, vdd)
                           for source, output, rising in PFD_PATHS)
    buffer, detector = split_reference(reference)
    return (edge_terms("refbuf", devices, capacitors, wave, [buffer], vdd),
            edge_terms("pfd", devices, capacitors, wave, [detector, feedback], vdd), on_time)


def divider_noise(netlist, vdd):
    """Edge time spectrum of the divider's fb at the detector (s^2/Hz), rms edge jitter and the path's
    figures, from the first fb edge after the release at RATIO on a DIV_RATE clock, fb loaded by
    the detector's input."""
    period = 1 / DIV_RATE
    pins = div_bench.code_pins(RATIO)
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", *div_bench.clock_lines(period, vdd), *div_bench.reset_lines(vdd),
             f"xdiv ck {pins} rst fb vdd vss div", *div_bench.load_lines("fb", "fb"), div_bench.OPTIONS]
    stop = div_bench.START + (RATIO + 2) * period
    devices, capacitors, wave = edge_run("div", netlist, lines, DIV_CELLS, stop)
    devices = [(device, {key: "0" if value == "vss" else value for key, value in terminals.items()}, rest)
               for device, terminals, rest in devices]
    capacitors = [(name, "0" if first == "vss" else first, "0" if second == "vss" else second, value)
                  for name, first, second, value in capacitors]
    paths = [trace_path(devices, wave, "ck", "fb", True, div_bench.RELEASE, vdd)]
    return edge_terms("div", devices, capacitors, wave, paths, vdd)


# ---- report ----

def write_spectra(path, frequencies, spectra, header):
    """Output phase noise of each source at the output frequency (rad^2/Hz, one-sided) in columns."""
    names = list(spectra)
    lines = [f"# {line}" for line in header]
    lines.append("frequency " + " ".join(names))
    for index, frequency in enumerate(frequencies):
        lines.append(f"{frequency:.6e} " + " ".join(f"{spectra[name][index]:.6e}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    cells = sorted(set(bench_model.RING_CELLS + PFD_CELLS + ["lf"]))
    netlist = spice.cells(cells)
    watch = Stopwatch()

    band, curve = find_band(vdd)
    vctl = curve.vctl(TARGET)
    kvco = float(curve.gain(vctl))
    watch.mark("band search and curve")

    # ring: the period at the kicks' step, then kicks spaced from it
    output, other, inner, _, bias = stage_nodes(netlist)
    nets = {vector for _, terminals, _ in stage_devices(netlist) for vector in terminals.values()}
    nets |= {vector for _, terminals, _ in ring_devices(netlist) if terminals["g"] == bias
             for vector in terminals.values()}
    period, free, free_edges = free_run(band, vctl, sorted(nets))
    running = 1 / period
    if abs(running / TARGET - 1) > 0.02:
        raise measure.MeasureError(f"the ring runs at {running / 1e9:.4f} GHz at vctl, not {TARGET / 1e9:.2f}")
    watch.mark("free run")
    groups, stop = kick_plan(output, inner, period)
    edges = kick_run(band, vctl, groups, stop)
    found = group_sensitivities(edges, groups, running)
    watch.mark("kicks")

    # linearity: the check kicks against the main ones at the same phases
    linear = {}
    for label, node, charge, *_ in groups:
        if label.endswith("_check"):
            continue
        phases, _, shifts, _, span = found[label]
        check_phases, _, check_shifts, _, _ = found[f"{label}_check"]
        ratio, misfit = noise.linearity(phases, shifts, check_phases, check_shifts, 2 * math.pi * span)
        linear[label] = (node, charge, ratio, misfit)
        try:
            noise.check_linear(ratio, misfit)
        except noise.NoiseError as error:
            raise noise.NoiseError(f"kicks on {node}: {error}") from error

    def sensitivity_of(vector, phases):
        if vector in SUPPLIES:
            return np.zeros(len(phases))
        if vector == other:
            vector, phases = output, np.asarray(phases) + math.pi
        labels = [label for label, node, *_ in groups if node == vector and not label.endswith("_check")]
        if len(labels) != 1:
            raise measure.MeasureError(f"no kicks measured the sensitivity of {vector}")
        kick_phases, values, _, _, span = found[labels[0]]
        return noise.periodic_interp(kick_phases, values, phases, 2 * math.pi * span)

    frequencies, rates, details = ring_noise(netlist, free, free_edges, period, sensitivity_of, vdd)
    ring = noise.phase_from_rate(frequencies, rates["ring"])
    header = noise.phase_from_rate(frequencies, rates["header"])
    watch.mark("ring device noise")

    bias_frequencies, bias_output, bias_referred = control_noise(free, vctl, netlist, vdd)
    if not np.allclose(bias_frequencies, frequencies):
        raise measure.MeasureError("the noise sweeps disagree in frequency")
    control = noise.control_phase_noise(frequencies, kvco, bias_referred)
    watch.mark("ring bias noise")

    code = bench_model.logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())["CODE_TABLE"][RATIO]
    _, pump_spectrum = pump_noise(vctl, code)
    # the pump's spectrum rises above about 100 MHz, so its flicker is read below PUMP_FIT
    _, pump_flicker = noise.split_flicker(frequencies, pump_spectrum, f_max=PUMP_FIT)
    pump_white = np.maximum(pump_spectrum - pump_flicker / frequencies, 0.0)
    currents_table = bench_model.pump_currents((code,))
    icp = bench_model.icp_at(currents_table, vctl)[code]
    watch.mark("pump")

    refbuf_terms, pfd_terms, on_time = detector_noise(netlist, vdd, vctl, code)
    refbuf_frequencies, refbuf, _, refbuf_figures = refbuf_terms
    pfd_frequencies, pfd, _, pfd_figures = pfd_terms
    watch.mark("detector")
    div_frequencies, div, _, div_figures = divider_noise(netlist, vdd)
    watch.mark("divider")
    for found_frequencies in (refbuf_frequencies, pfd_frequencies, div_frequencies):
        if not np.allclose(found_frequencies, frequencies):
            raise measure.MeasureError("the noise sweeps disagree in frequency")

    unit = bench_model.filter_values(netlist)
    case = loop.at_spread(loop.Loop(icp=icp, kvco=kvco, ratio=RATIO, **unit), corner["rscale"], corner["cscale"],
                          corner["rscale"])
    temperature = corner["temp"] + 273.15
    oscillator = {"ring": ring, "header": header, "control": control,
                  "resistor": noise.resistor_phase_noise(case, frequencies, temperature)}
    reference = {"pump": noise.pump_reference(frequencies, pump_white, pump_flicker, icp, on_time),
                 "pfd": pfd, "div": div, "refbuf": refbuf}
    spectra = noise.output_spectra(case, frequencies, oscillator, reference)
    parts = {name: math.sqrt(noise.integrate(frequencies, spectrum)) for name, spectrum in spectra.items()}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))

    # output phase noise at the output frequency, and the free ring for comparison
    to_phase = (2 * math.pi * TARGET) ** 2
    written = {name: spectrum * to_phase for name, spectrum in spectra.items()}
    written["total"] = sum(written.values())
    written["free_ring"] = ring + header + control
    folder = spice.workdir("noise")
    write_spectra(folder / SPECTRA, frequencies, written, [
        f"noise bench, corner {corner['name']}, band {band}, vctl {vctl:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
        f"Icp {icp * 1e6:.2f} uA, ratio {RATIO}",
        "output phase noise at the output frequency, rad^2/Hz one-sided; free_ring is the ring's own, unlocked",
        "an estimate from impulse sensitivities and .noise at bias points (schematic), shaped by the linear loop"])

    at_megahertz = float(np.interp(6.0, np.log10(frequencies), np.log10(written["free_ring"])))
    print(f"* band {band}, vctl {vctl:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V, ring at {running / 1e9:.4f} GHz "
          f"at a {STEP} step, Icp {icp * 1e6:.1f} uA, reset pulse {on_time * 1e12:.1f} ps")
    print("* rj_ps is an estimate from the noise budget (impulse sensitivities and .noise at the cycle's bias "
          "points, shaped by the linear loop model), not a measured jitter.")
    print(f"* weighting: {noise.WEIGHTING}")
    for label, (node, charge, ratio, misfit) in linear.items():
        gap = found[label][3]
        values = found[label][1]
        print(f"* kicks on {node}: {charge * 1e15:g} fC, {CHECK_SCALE:g} times the charge moved the edges "
              f"{ratio:.2f} times as far (misfit {misfit:.0%}); largest phase gap {gap:.2f} of the mean; "
              f"sensitivity DC part {np.mean(values):.3e} rad/C, rms {np.sqrt(np.mean(values ** 2)):.3e} rad/C")
    for name, mean, rms in details:
        print(f"* {name}: sensitivity DC part {mean:.3e} rad/C, rms {rms:.3e} rad/C")
    print(f"* free-running ring at 1 MHz offset: {10 * at_megahertz - 10 * math.log10(2):.1f} dBc/Hz")
    methods = {
        "ring": "every device of the ring cells, headers included: kicks on a stage's outputs and rails, "
                "its devices' .noise at 20 bias points of the cycle, four stages",
        "header": "the share of rj_ring_ps from the bias-gated devices (headers)",
        "control": "vco_bias with its control device, .noise at vb referred to vctl, times Kvco",
        "resistor": "thermal noise of the filter's R at the corner, through the filter",
        "pump": "pump .noise with up and down on, gated by the reset pulse",
        "pfd": "detector's paths from ref_i to upb and fb to dn, .noise and capacitance of each node at its crossing",
        "div": "divider's path from ck to fb, .noise and capacitance of each node at its crossing",
        "refbuf": "the detector's two input inverters on ref (refb_i, ref_i), which buffer the reference, as pfd",
    }
    for name, text in methods.items():
        print(f"* rj_{name}_ps: {text}")
    for path, nodes, jitter in refbuf_figures + pfd_figures + div_figures:
        steps = ", ".join(f"{node.split('.')[-1]} {load * 1e15:.2f} fF {rate / 1e9:.0f} V/ns" for node, load, rate, _ in nodes)
        print(f"* edge from {path[0][0]} to {path[-1][0]}: {jitter * 1e15:.1f} fs rms; {steps}")
    print("* cpu: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in watch.steps))
    print(f"rj_ring_ps = {math.hypot(parts['ring'], parts['header']) * 1e12:.4f}")
    for name in ("header", "control", "resistor", "pump", "pfd", "div", "refbuf"):
        print(f"rj_{name}_ps = {parts[name] * 1e12:.4f}")
    print(f"rj_ps = {total * 1e12:.4f}")
    print(f"kick_ratio = {linear['output'][2]:.3f}")
    print(f"cpu_s = {watch.total():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, loop.LoopError, noise.NoiseError, ValueError) as error:
        spice.fail(str(error))
