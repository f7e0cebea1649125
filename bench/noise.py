"""Random jitter at 3.75 GHz, estimated from the ring's impulse sensitivity and device noise."""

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

RATIO = 15
TARGET = RATIO * loop.F_REF
KICKS = 20
KICK_EVERY = 5
KICK_CHARGE = 0.1e-15
KICK_WIDTH = 2e-12
KICK_START_NS = 2.5
KICK_STEP = "2p"
NOISE_SWEEP = "dec 10 1e4 1e9"
PFD_CELLS = ["pfd", "cpbias", "cp"]


# ---- netlist reading ----

def subcircuits(text):
    """{name: (ports, lines)} of every .subckt in a netlist, with continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", joined, re.I | re.M | re.S):
        lines = [line.split("$")[0].strip() for line in match.group(3).split("\n")]
        found[match.group(1).lower()] = (match.group(2).lower().split(), [line for line in lines if line and line[0] != "*"])
    return found


def devices(lines):
    """OSDI devices of a subcircuit: (name, drain, gate, source, bulk, rest of the line)."""
    result = []
    for line in lines:
        words = line.split()
        if words[0][0] in "nN" and len(words) >= 6:
            result.append((words[0].lower(), *(word.lower() for word in words[1:5]), " ".join(words[5:])))
    return result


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


def stage_devices(netlist, node="p0"):
    """Devices of the ring stage that drives the ring's port node, with each terminal as a vector name.

    The ring is instanced as xring with its ports on vctl, en, band nets, r0 to r7, vdd and 0."""
    instance, mapping = driving_stage(netlist, node)
    cells = subcircuits(netlist)
    ring_ports = cells["ring"][0]
    top = dict(zip(ring_ports, ["vctl", "en", "band0", "band1", "band2", *(f"r{i}" for i in range(8)), "vdd", "0"]))
    cell_ports, cell_lines = cells["vco_cell"]

    def vector(net):
        if net in cell_ports:
            outer = mapping[net]
            return top[outer] if outer in top else f"xring.{outer}"
        return f"xring.{instance}.{net}"

    chosen = []
    for name, drain, gate, source, bulk, rest in devices(cell_lines):
        if "outp" in (drain, source):
            chosen.append((name, {"d": vector(drain), "g": vector(gate), "s": vector(source), "b": vector(bulk)}, rest))
    if not chosen:
        raise measure.MeasureError("no device of vco_cell connects to outp")
    return chosen


def header_devices(netlist):
    """Devices of vco_cell gated by its bias port vb: (name, drain net, source net, bulk net, rest)."""
    ports, lines = subcircuits(netlist)["vco_cell"]
    return [(name, drain, source, bulk, rest) for name, drain, gate, source, bulk, rest in devices(lines) if gate == "vb"]


# ---- operating point ----

def find_band(vdd):
    """The band that the logic's search settles on for the target, and its full curve.

    Each step of the search runs the ring at V1 and V5 only, as the converter would see it."""
    scale = vdd / 0.70
    window = (bench_model.V1 * scale, bench_model.V5 * scale)
    low, top, band = 0, 8, 4
    while True:
        slow, fast = bench_model.ring_frequencies(band, window)
        if fast < TARGET:
            low = band + 1
        elif slow >= TARGET:
            top = band
        else:
            break
        if low == top:
            raise measure.MeasureError(f"the band search finds no band for {TARGET / 1e9:.2f} GHz")
        band = (low + top) // 2
    return band, loop.fit_curve(bench_model.LEVELS, bench_model.ring_frequencies(band))


# ---- impulse sensitivity ----

def kick_times(period):
    """Kick times: one every KICK_EVERY periods and a share of a period later each time."""
    start = KICK_START_NS * 1e-9
    return start + np.arange(KICKS) * (KICK_EVERY + 1 / KICKS) * period


def kick_pwl(kicks, ramp=0.5e-12):
    """PWL points of the kick current: KICK_CHARGE in each, ramps included, starting at each kick."""
    current = KICK_CHARGE / KICK_WIDTH
    points = ["0 0"]
    for time in kicks:
        points.append(f"{time:.6e} 0 {time + ramp:.6e} {current:.6e} {time + KICK_WIDTH:.6e} {current:.6e} "
                      f"{time + KICK_WIDTH + ramp:.6e} 0")
    return points


def kick_run(band, vctl, period, netlist):
    """The ring at vctl with charge kicks into p0; returns the wave and the kick times."""
    kicks = kick_times(period)
    points = kick_pwl(kicks)
    stop = (kicks[-1] + (KICK_EVERY + 2) * period) * 1e9
    snapshot = {vector for _, terminals, _ in stage_devices(netlist) for vector in terminals.values()}
    instance = driving_stage(netlist)[0]
    snapshot |= {"xring.vb"} | {f"xring.{instance}.{net}" for _, drain, source, bulk, _ in header_devices(netlist)
                                for net in (drain, source, bulk) if net not in ("vdd", "vss")}
    snapshot = sorted(snapshot - {"vdd", "0"})
    save = ["v(r0)", "v(r4)", *(f"v({vector})" for vector in snapshot if vector != "r0" and vector != "r4")]
    extra = [f"ikick 0 r0 pwl({' '.join(points)})"]
    body, _ = bench_model.ring_deck(band, (vctl,), KICK_STEP, "trap", extra=extra, save=save, stop=round(stop, 4))
    folder = spice.workdir("noise") / "kicks"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("kicks", body, bench_model.RING_CELLS, folder=folder, minutes=20)
    return measure.load(folder / "wave.txt"), kicks


# ---- device noise ----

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


def node_noise(wave, kicks, netlist, vdd):
    """Noise current into p0 (A^2/Hz) from the stage's devices at the bias just before each kick."""
    chosen = stage_devices(netlist)

    def value(vector, time):
        if vector in ("vdd", "0"):
            return vdd if vector == "vdd" else 0.0
        if f"v({vector})" not in wave:
            raise measure.MeasureError(f"the kick run did not save v({vector})")
        return float(np.interp(time, wave["time"], wave[f"v({vector})"]))

    lines = ["vsupply vdd 0 {vdd}"]
    analyses = []
    for index, time in enumerate(kicks - 1e-12):
        lines += [f"vhold{index} hold{index} 0 dc {value('r0', time):.6f} ac 1",
                  f"rhold{index} node{index} hold{index} 1 noisy=0"]
        for name, terminals, rest in chosen:
            nets = []
            for terminal in "dgsb":
                if terminals[terminal] == "r0":
                    nets.append(f"node{index}")
                else:
                    net = f"{terminal}{index}_{name}"
                    lines.append(f"v{net} {net} 0 {value(terminals[terminal], time):.6f}")
                    nets.append(net)
            lines.append(f"N{name}_{index} {' '.join(nets)} {rest}")
        analyses.append((f"node{index}", f"vhold{index}", f"node{index}.txt"))
    folder = spice.workdir("noise") / "nodes"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("nodes", "\n".join(lines) + "\n" + noise_block(analyses), [], folder=folder, netlist="")
    spectra = [read_spectrum(folder / data) for _, _, data in analyses]
    frequencies = spectra[0][0]
    # the 1 Ohm hold turns the current into an equal voltage
    return frequencies, np.array([output for _, output, _ in spectra])


def control_noise(wave, vctl, netlist, vdd):
    """Noise at vctl (V^2/Hz) that frequency-modulates the ring: the bias cell's own, referred to vctl,
    and the cells' bias-gated devices, referred to vb and from there to vctl.

    Each bias-gated device is taken to move the ring as much as a quarter of vb does, since one cell
    of four sees it. That is an upper bound for a device that shares its cell's current with another."""
    lines = ["vsupply vdd 0 {vdd}", f"vcontrol vctl 0 dc {vctl:.6f} ac 1", "venable en 0 {vdd}",
             "xbias vctl en vb vdd 0 vco_bias"]
    analyses = [("vb", "vcontrol", "bias.txt")]

    def level(net):
        if net in ("vdd", "vss", "0"):
            return vdd if net == "vdd" else 0.0
        if f"v({net})" not in wave:
            raise measure.MeasureError(f"the kick run did not save v({net})")
        return float(np.mean(wave[f"v({net})"]))

    vb = level("xring.vb")
    instance = driving_stage(netlist)[0]
    for name, drain, source, bulk, rest in header_devices(netlist):
        drain, source, bulk = (net if net in ("vdd", "vss") else f"xring.{instance}.{net}" for net in (drain, source, bulk))
        lines += [f"vgate_{name} gate_{name} 0 dc {vb:.6f} ac 1", f"vsource_{name} source_{name} 0 {level(source):.6f}",
                  f"vbulk_{name} bulk_{name} 0 {level(bulk):.6f}", f"vhold_{name} hold_{name} 0 {level(drain):.6f}",
                  f"rhold_{name} drain_{name} hold_{name} 1 noisy=0",
                  f"N{name} drain_{name} gate_{name} source_{name} bulk_{name} {rest}"]
        analyses.append((f"drain_{name}", f"vgate_{name}", f"{name}.txt"))
    folder = spice.workdir("noise") / "bias"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("bias", "\n".join(lines) + "\n" + noise_block(analyses), ["vco_bias"], folder=folder)
    frequencies, output, referred = read_spectrum(folder / "bias.txt")
    gain = output / referred
    total = referred.copy()
    for _, _, data in analyses[1:]:
        _, _, gate = read_spectrum(folder / data)
        # four cells, each moved by a quarter of what vb does
        total += 4 * gate / (16 * gain)
    return frequencies, total


def pump_noise(vctl, code, vdd):
    """Noise current of the pump with up and down both on (A^2/Hz), as during the PFD's reset pulse."""
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(5))
    lines = ["vsupply vdd 0 {vdd}", "xbias vdd ib vdd 0 cpbias", f"xcp vdd 0 vdd 0 {bits} out ib vdd 0 cp",
             f"vhold hold 0 dc {vctl:.6f} ac 1", "rhold out hold 1 noisy=0", ".option rshunt=1e12"]
    folder = spice.workdir("noise") / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("pump", "\n".join(lines) + "\n" + noise_block([("out", "vhold", "pump.txt")]), ["cpbias", "cp"],
              folder=folder)
    frequencies, output, _ = read_spectrum(folder / "pump.txt")
    return frequencies, output


def reset_pulse(code, vdd):
    """Mean width of the up and down pulses (s) with ref and fb aligned, the pump as load."""
    period = 1 / loop.F_REF
    bits = " ".join("vdd" if code >> index & 1 else "0" for index in range(5))
    lines = ["vsupply vdd 0 {vdd}",
             f"vclock clock 0 pulse(0 {{vdd}} 1n 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
             precharge.driver("ref", "clock", "ref").strip(), precharge.driver("fb", "clock", "fb").strip(),
             "xpfd ref fb vdd up upb dn dnb win win2 vdd 0 pfd", "xbias vdd ib vdd 0 cpbias",
             f"xcp up upb dn dnb {bits} vctl ib vdd 0 cp", "vctl vctl 0 0.35", ".option method=trap"]
    stop = 1e-9 + 4 * period
    folder = spice.workdir("noise") / "pfd"
    folder.mkdir(parents=True, exist_ok=True)
    body = "\n".join(lines) + "\n" + spice.control(f"tran 1p {stop:.4e} 0 2p", ["v(up)", "v(dn)"])
    spice.run("pfd", body, PFD_CELLS, folder=folder, minutes=15)
    wave = measure.load(folder / "wave.txt")
    widths = []
    for name in ("v(up)", "v(dn)"):
        rises = measure.crossings(wave["time"], wave[name], vdd / 2)
        falls = measure.crossings(wave["time"], wave[name], vdd / 2, rising=False)
        rises = rises[rises > 1e-9 + period]
        if rises.size < 2:
            raise measure.MeasureError(f"{name}: {rises.size} pulses after the first cycle")
        for rise in rises:
            after = falls[falls > rise]
            if after.size == 0:
                raise measure.MeasureError(f"{name}: a pulse never ends")
            widths.append(after[0] - rise)
    return float(np.mean(widths))


def main():
    corner = spice.corner()
    vdd = corner["vdd"]
    netlist = spice.cells(sorted(set(bench_model.RING_CELLS + PFD_CELLS)))

    band, curve = find_band(vdd)
    vctl = curve.vctl(TARGET)
    kvco = float(curve.gain(vctl))
    period = 1 / TARGET
    print(f"* band {band}, vctl {vctl:.4f} V, Kvco {kvco / 1e9:.2f} GHz/V")

    # ring sensitivity from kicks into p0, at the measured frequency
    wave, kicks = kick_run(band, vctl, period, netlist)
    edges = measure.crossings(wave["time"], wave["v(r0)"] - wave["v(r4)"], 0.0)
    # leave out the ring's start
    edges = edges[edges > kicks[0] - 1.5e-9]
    running = measure.frequency(edges, kicks[0] - 1.5e-9, kicks[0])
    if abs(running / TARGET - 1) > 0.01:
        raise measure.MeasureError(f"the kicked ring runs at {running / 1e9:.4f} GHz, not {TARGET / 1e9:.2f}")
    shifts = noise.kick_steps(edges, kicks)
    sensitivities = noise.sensitivity(shifts, KICK_CHARGE, running)
    frequencies, currents = node_noise(wave, kicks, netlist, vdd)
    # eight output nodes, each with its own devices
    ring = 8 * noise.ring_phase_noise(frequencies, sensitivities, currents)

    control_frequencies, control = control_noise(wave, vctl, netlist, vdd)
    if not np.allclose(control_frequencies, frequencies):
        raise measure.MeasureError("the noise sweeps disagree in frequency")
    code = bench_model.logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())["CODE_TABLE"][RATIO]
    _, pump = pump_noise(vctl, code, vdd)
    on_time = reset_pulse(code, vdd)

    currents_table = bench_model.pump_currents((code,))
    icp = bench_model.icp_at(currents_table, vctl)[code]
    case = loop.Loop(icp=icp, kvco=kvco, ratio=RATIO)
    total, parts = noise.output_jitter(case, frequencies, ring=ring,
                                       control=noise.control_phase_noise(frequencies, kvco, control),
                                       reference=noise.pump_reference(pump, icp, on_time),
                                       temperature=corner["temp"] + 273.15)

    h_rms = math.sqrt(np.mean(sensitivities ** 2))
    at_megahertz = float(np.interp(6.0, np.log10(frequencies), np.log10(ring + noise.control_phase_noise(
        frequencies, kvco, control))))
    print(f"* free-running ring at 1 MHz offset: {10 * at_megahertz - 10 * math.log10(2):.1f} dBc/Hz")
    print(f"* kick shifts {np.min(shifts) * 1e15:.1f} to {np.max(shifts) * 1e15:.1f} fs for {KICK_CHARGE * 1e15:g} fC, "
          f"rms sensitivity {h_rms:.3e} rad/C; PFD reset pulse {on_time * 1e12:.1f} ps; Icp {icp * 1e6:.1f} uA")
    print("* rj_ps is an estimate from the noise budget (impulse sensitivity and .noise at the cycle's "
          "bias points, shaped by the linear loop model), not a measured jitter. The PFD and divider are not in it.")
    print(f"rj_ring_ps = {parts['ring'] * 1e12:.4f}")
    print(f"rj_control_ps = {parts['control'] * 1e12:.4f}")
    print(f"rj_pump_ps = {parts['reference'] * 1e12:.4f}")
    print(f"rj_resistor_ps = {parts['resistor'] * 1e12:.4f}")
    print(f"rj_ps = {total * 1e12:.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, loop.LoopError, noise.NoiseError, ValueError) as error:
        spice.fail(str(error))
