#!/usr/bin/env python3
"""Detector-and-pump bench: static phase error with mismatch, window thresholds, leakage, up/down match and the
acquisition boost's pump codes."""

import fnmatch
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import flag_search  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

# Mismatch: each device draws delvtrand from the seed and its path (mismatch.path_offset), sigma 15 mV /
# sqrt(nfin nf L / 21 nm).
# CI runs seeds 1 and 2; PFDCP_SEEDS="1-10" runs the full list. PFDCP_DRAW="pfd" or "cp,cpbias" or
# "pfd/nfu*" keeps the draws of those cells or devices only ("none" keeps none), to split the error by block.
SEEDS = "1,2"
VCTL = (0.20, 0.35, 0.50)
CODE = 12
PERIOD = 4e-9
EDGE = 20e-12

# static phase error: two cycles either side of zero, interpolated
SPE_OFFSETS = (-10e-12, 10e-12)

# window thresholds: a sweep for W, then one around the 2W guess. A side whose flag does not turn
# inside its sweep is run again with as many offsets beyond the end that missed, at most
# WINDOW_WIDENINGS times.
WINDOW_PERIOD = 2e-9
WINDOW_SPACING = 6e-12
W_SWEEP = np.arange(5, 16) * WINDOW_SPACING
W2_SPAN = np.arange(-3.5, 4) * WINDOW_SPACING
WINDOW_WIDENINGS = 4

# acquisition boost: each normal code against four times it (31 at most), over the control range scaled
# with vdd as the ladder is, and a code step from the boost code to the normal one and back
BOOST_PAIRS = ((24, 6), (28, 7), (31, 8))
BOOST_SWEEP = (0.20, 0.50, 0.025)
STEP_AT = (1e-9, 6e-9, 11e-9)
SETTLE_TOLERANCE = 0.01
SETTLE_WINDOW = 50e-12

RING_PORTS = "vctl en band0 band1 band2 p0 p1 p2 p3 p4 p5 p6 p7 vdd vss".split()
PRE_PORTS = "t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid sel0 sel1 sel2 sel3 go vctl vz done vdd vss".split()
LADDER_PORTS = "v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid vdd vss".split()


def seeds(text):
    """Seed list from '1,2' or '1-10'."""
    chosen = []
    for part in text.replace(" ", "").split(","):
        low, _, high = part.partition("-")
        if not low.isdigit() or (high and not high.isdigit()):
            raise ValueError(f"bad seed list {text!r}")
        chosen += list(range(int(low), int(high or low) + 1))
    if not chosen:
        raise ValueError("no seeds")
    return chosen


def draw_list(text, cells):
    """[(cell, device pattern)] from a list such as 'pfd,cp/nbu*'; each entry must name a cell of the
    netlist text and match one of its devices. 'none' keeps no draw."""
    known = {name.lower(): body for name, (_, body) in mismatch.subcircuits(cells).items()}
    chosen = []
    if text.strip().lower() == "none":
        return chosen
    for part in text.replace(" ", "").lower().split(","):
        cell, _, pattern = part.partition("/")
        if cell not in known:
            raise ValueError(f"draw list {text!r}: no cell {cell!r}")
        devices = [line.split()[0].lower() for line in known[cell] if line.strip()[:1].lower() == "n"]
        if not fnmatch.filter(devices, pattern or "*"):
            raise ValueError(f"draw list {text!r}: no device of {cell} matches {pattern!r}")
        chosen.append((cell, pattern or "*"))
    return chosen


def keep_draws(copies, chosen):
    """The cell copies of mismatch.apply with delvtrand left on the chosen devices only."""
    out, cell = [], None
    for line in copies.split("\n"):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1].lower().split("__")[0]
        elif "delvtrand=" in line:
            device = words[0].lower()
            if not any(cell == name and fnmatch.fnmatch(device, pattern) for name, pattern in chosen):
                line = re.sub(r"\s+delvtrand=\S+", "", line)
        out.append(line)
    return "\n".join(out)


def clock(rising, period, vdd, edge=EDGE):
    """PWL text of a clock with the given rising edges (s), each high for half a period."""
    points = [(0.0, 0.0)]
    for start in rising:
        for time, level in ((start, vdd), (start + period / 2, 0.0)):
            points += [(time - edge / 2, vdd - level), (time + edge / 2, level)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("clock edges overlap")
    return "pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"


def cycle_charge(time, current, start, stop):
    """Charge (C) delivered between start and stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    keep = (time > start) & (time < stop)
    window = np.concatenate(([start], time[keep], [stop]))
    return float(np.trapezoid(np.interp(window, time, current), window))


def zero_offset(offsets, charges):
    """Offset (s) at which the net charge per cycle is zero, from a straight line through the points."""
    offsets, charges = np.asarray(offsets, float), np.asarray(charges, float)
    if offsets.size < 2 or offsets.size != charges.size or np.ptp(offsets) <= 0:
        raise measure.MeasureError("need two distinct offsets with a charge each")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise measure.MeasureError(f"charge falls as feedback lags more ({slope:.3g} C/s): edges swapped")
    return float(-intercept / slope)


def threshold(offsets, flags):
    """Midpoint between the largest offset without the flag and the smallest with it; flags must step once."""
    order = np.argsort(offsets)
    offsets, flags = np.asarray(offsets, float)[order], np.asarray(flags, bool)[order]
    if flags.size < 2 or flags[0] or not flags[-1]:
        raise measure.MeasureError("the sweep does not bracket the threshold")
    first = int(np.argmax(flags))
    if not flags[first:].all():
        raise measure.MeasureError("the flag is not monotonic in the offset")
    return float((offsets[first - 1] + offsets[first]) / 2)


def idle_offset(time, node, reference, start, stop):
    """Mean of node minus reference (V) between start and stop, which must hold two samples or more."""
    time = np.asarray(time, float)
    keep = (time > start) & (time < stop)
    if keep.sum() < 2:
        raise measure.MeasureError(f"fewer than two samples between {start:g} and {stop:g} s")
    return float(np.mean(np.asarray(node, float)[keep] - np.asarray(reference, float)[keep]))


def settle_time(time, current, start, stop, final, tolerance=SETTLE_TOLERANCE, window=SETTLE_WINDOW):
    """Time (s) after start at which the current, averaged over the window, enters and stays within
    tolerance of final until stop."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    if final == 0:
        raise measure.MeasureError("the final current is zero")
    grid = np.arange(start, stop, window / 10)
    average = np.convolve(np.interp(grid, time, current), np.ones(10) / 10, mode="valid")
    grid = grid[9:]
    outside = np.abs(average - final) > tolerance * abs(final)
    if outside[-1]:
        raise measure.MeasureError(f"the current is still {average[-1]:.4g} A against {final:.4g} A at {stop:g} s")
    if not outside.any():
        return 0.0
    return float(grid[np.nonzero(outside)[0][-1] + 1] - start)


def ratio_error_pct(boost, normal, boost_code, normal_code):
    """Boost current over normal current against the code ratio, in percent, at each point."""
    boost, normal = np.asarray(boost, float), np.asarray(normal, float)
    if np.any(boost <= 0) or np.any(normal <= 0):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return 100 * (boost / normal * normal_code / boost_code - 1)


def level(time, wave, at, vdd):
    """Logic level of a wave at a time; a level between 20 % and 80 % of vdd fails."""
    value = float(np.interp(at, time, wave))
    if 0.2 * vdd < value < 0.8 * vdd:
        raise measure.MeasureError(f"level {value:.3f} V at {at:g} s is neither low nor high")
    return value > vdd / 2


def ports(text, cell):
    """Port list of a .subckt in the text, or None when it is absent."""
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.M | re.I)
    return found.group(1).split() if found else None


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.vdd = self.corner["vdd"]
        self.folder = spice.workdir("pfdcp")
        self.notes = []
        names = ["pfd", "cp", "cpbias", "lf", "ring", "vco_cell", "vco_bias", "pre", "ladder"]
        missing = [name for name in names if not spice.has_cell(name)]
        if missing:
            raise measure.MeasureError(f"cells on vctl and vz not built: {', '.join(missing)} missing")
        self.cells = spice.cells(names)
        for cell, expected in (("ring", RING_PORTS), ("pre", PRE_PORTS), ("ladder", LADDER_PORTS)):
            if ports(self.cells, cell) != expected:
                raise measure.MeasureError(f"spice/{cell}.sp does not have the {cell} ports the bench drives")
        draws = os.environ.get("PFDCP_DRAW", "")
        self.draws = draw_list(draws, self.cells) if draws else None
        if self.draws is not None:
            self.notes.append(f"mismatch drawn only for {draws}")
        self.notes.append("ring input on vctl: ring held off")
        self.notes.append("precharge stage present, switched off")

    def loads(self, full=True):
        """The filter and what else hangs on vctl and vz; full=False leaves out the ring and precharge stage,
        for runs that hold vctl from a source."""
        code = [("vdd" if CODE >> bit & 1 else "0") for bit in range(5)]
        lines = [f"Xcp up upb dn dnb {' '.join(code)} vctl ib vdd 0 cp", "Xbias vdd ib vdd 0 cpbias",
                 "Xlf vctl vz 0 vdd 0 lf"]
        if full:
            lines += ["Xring vctl 0 0 0 0 p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 ring",
                      "Xpre t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid 0 0 0 0 0 prectl prez done vdd 0 pre",
                      "vprectl vctl prectl 0", "vprez vz prez 0",
                      "Xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid vdd 0 ladder"]
        return lines

    def deck(self, seed, lines):
        """Cells with this seed's draw and the body that uses them."""
        cells, body = mismatch.apply(self.cells, "\n".join(lines), seed)
        if self.draws is not None:
            cells = keep_draws(cells, self.draws)
        return cells, body

    def run(self, name, seed, lines, control):
        cells, body = self.deck(seed, lines)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        spice.run(name, cells + body + "\n" + control, [], folder=folder)
        return folder

    def clocks(self, ref, fb, period):
        vdd = self.vdd
        return [f"vsup vdd 0 {vdd}", f"vrefs refs 0 {clock(ref, period, vdd)}", "rref refs ref 1k",
                f"vfbs fbs 0 {clock(fb, period, vdd)}", "rfb fbs fb 1k",
                f"vens ens 0 pwl(0 0 0.2n 0 0.22n {vdd})", "ren ens en 1k",
                "Xpfd ref fb en up upb dn dnb win win2 vdd 0 pfd"]

    def static_phase(self, seed, vctl):
        """Zero-charge offset (s), idle current into vctl (A), charge gain (A), the precharge stage's idle
        current onto the filter (A) and the dummy node's offset from vctl while idle (V) at one control
        voltage."""
        first = 1e-9
        ref = [first + k * PERIOD for k in range(len(SPE_OFFSETS))]
        fb = [edge + offset for edge, offset in zip(ref, SPE_OFFSETS)]
        stop = ref[-1] + PERIOD - 0.7e-9 + 0.1e-9
        # sparse solver: KLU lost this deck's operating point on some seeds at tt
        lines = self.clocks(ref, fb, PERIOD) + self.loads() + [f"vhold vctl 0 {vctl}", ".option chgtol=1e-17 rshunt=1e10"]
        name = f"spe_s{seed}_v{round(vctl * 1000)}"
        probes = ["v(ref)", "v(fb)", "i(vhold)", "i(vprectl)", "i(vprez)", "v(vctl)", "v(xcp.vdm)"]
        folder = self.run(name, seed, lines, spice.control(f"tran 1p {stop:.4e} 0 5p", probes))
        wave = measure.load(folder / "wave.txt")
        time, current = wave["time"], wave["i(vhold)"]
        ref_edges = measure.crossings(time, wave["v(ref)"], self.vdd / 2)
        fb_edges = measure.crossings(time, wave["v(fb)"], self.vdd / 2)
        if ref_edges.size != len(ref) or fb_edges.size != len(fb):
            raise measure.MeasureError(f"{name}: {ref_edges.size} ref and {fb_edges.size} fb edges, {len(ref)} expected")
        offsets = fb_edges - ref_edges
        charges = [cycle_charge(time, current, edge - 0.7e-9, edge - 0.7e-9 + PERIOD) for edge in ref_edges]
        idle = (time > 0.05e-9) & (time < 0.15e-9)
        if idle.sum() < 2:
            raise measure.MeasureError(f"{name}: no samples before the detector starts")
        gain = float(np.polyfit(offsets, charges, 1)[0])
        pre = -float(np.mean(wave["i(vprectl)"][idle] + wave["i(vprez)"][idle]))
        dummy = idle_offset(time, wave["v(xcp.vdm)"], wave["v(vctl)"], 0.05e-9, 0.15e-9)
        return zero_offset(offsets, charges), float(np.mean(current[idle])), gain, pre, dummy

    def window_run(self, seed, offsets, tag):
        """win and win2 at each offset (fb minus ref), read on the following ref edge."""
        first = 1e-9
        steps = [0.0] + list(offsets) + [0.0]
        ref = [first + k * WINDOW_PERIOD for k in range(len(steps))]
        fb = [edge + offset for edge, offset in zip(ref, steps)]
        stop = ref[-1] + 0.5e-9
        lines = self.clocks(ref, fb, WINDOW_PERIOD) + self.loads(full=False) + ["vhold vctl 0 0.35", ".option chgtol=1e-17 klu rshunt=1e10"]
        name = f"window_{tag}_s{seed}"
        folder = self.run(name, seed, lines, spice.control(f"tran 1p {stop:.4e} 0 10p",
                                                           ["v(ref)", "v(win)", "v(win2)"]))
        wave = measure.load(folder / "wave.txt")
        time = wave["time"]
        edges = measure.crossings(time, wave["v(ref)"], self.vdd / 2)
        if edges.size != len(ref):
            raise measure.MeasureError(f"{name}: {edges.size} ref edges, {len(ref)} expected")
        flags = {"win": [], "win2": []}
        for k in range(1, len(steps) - 1):
            for key in flags:
                before = level(time, wave[f"v({key})"], edges[k + 1] - 50e-12, self.vdd)
                after = level(time, wave[f"v({key})"], edges[k + 1] + 50e-12, self.vdd)
                if before != after:
                    raise measure.MeasureError(f"{name}: {key} changes at the ref edge that samples it")
                flags[key].append(before)
        return flags

    def windows(self, seed):
        """W and 2W on each side: ref leading (fb lags) and fb leading."""
        found = self.flag_thresholds(seed, "win", {"lag": W_SWEEP, "lead": W_SWEEP}, "w")
        guess = {side: 2 * found[side] for side in found}
        found2 = self.flag_thresholds(seed, "win2", {side: guess[side] + W2_SPAN for side in guess}, "w2")
        return found, found2

    def flag_thresholds(self, seed, flag, first, tag):
        """{side: threshold (s)} of one flag with fb lagging and leading, from the offsets in first,
        widened until each side's flag turns (flag_search.bracket)."""
        runs = []

        def flags_at(cases):
            offsets = [skew if side == "lag" else -skew for side, skew in cases]
            flags = self.window_run(seed, offsets, tag + (f"_{len(runs)}" if runs else ""))
            runs.append(tag)
            return flags[flag]

        tried = flag_search.bracket(first, flags_at, WINDOW_SPACING, WINDOW_WIDENINGS)
        return {side: threshold(list(seen), list(seen.values())) for side, seen in tried.items()}

    def match(self, seed):
        """Up and down current (A) into vctl over the control range, one side on at a time."""
        vdd = self.vdd
        lines = [f"vsup vdd 0 {vdd}", f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
                 "vhold vctl 0 0.35", ".option klu rshunt=1e10"] + self.loads()[:2]
        sweep = "dc vhold 0.2 0.5 0.05"
        control = (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
                   f"{sweep}\nwrdata up.txt i(vhold)\n"
                   f"alter vup dc=0\nalter vupb dc={vdd}\nalter vdn dc={vdd}\nalter vdnb dc=0\n"
                   f"{sweep}\nwrdata dn.txt i(vhold)\necho bench finished\n.endc\n")
        folder = self.run(f"match_s{seed}", seed, lines, control)
        up, down = measure.load(folder / "up.txt"), measure.load(folder / "dn.txt")
        if up["v-sweep"].size != 7 or down["v-sweep"].size != 7:
            raise measure.MeasureError("the up/down sweep did not cover 0.20 to 0.50 V")
        return up["v-sweep"], up["i(vhold)"], -down["i(vhold)"]

    def pumps(self, code_nets):
        """For each tag, a pump held sourcing and one held sinking, each with its own bias and sense source.
        The idle side's switches are both off, so vdm carries no bank current."""
        lines = []
        for tag, nets in code_nets.items():
            for side, switches in (("up", "vdd 0 0 0"), ("dn", "vdd vdd vdd 0")):
                lines += [f"Xbias_{side}{tag} vdd ib_{side}{tag} vdd 0 cpbias",
                          f"Xcp_{side}{tag} {switches} {nets} out_{side}{tag} ib_{side}{tag} vdd 0 cp",
                          f"vs_{side}{tag} vctl out_{side}{tag} 0"]
        return lines

    def boost_sweep(self):
        """{code: (vctl, up, down)} over the control range for every code of BOOST_PAIRS, both currents
        positive (A)."""
        codes = sorted({code for pair in BOOST_PAIRS for code in pair})
        nets = {code: " ".join("vdd" if code >> bit & 1 else "0" for bit in range(5)) for code in codes}
        scale = self.vdd / 0.70
        low, high, step = (value * scale for value in BOOST_SWEEP)
        lines = [f"vsup vdd 0 {self.vdd}", f"vhold vctl 0 {low:.5f}", ".option rshunt=1e10"] + self.pumps(nets)
        save = [f"i(vs_{side}{code})" for code in codes for side in ("up", "dn")]
        control = spice.control(f"dc vhold {low:.5f} {high + step / 2:.5f} {step:.5f}", save)
        folder = self.run("boost_sweep", None, lines, control)
        wave = measure.load(folder / "wave.txt")
        expected = round((BOOST_SWEEP[1] - BOOST_SWEEP[0]) / BOOST_SWEEP[2]) + 1
        if wave["v-sweep"].size != expected:
            raise measure.MeasureError(f"the boost sweep has {wave['v-sweep'].size} points, {expected} expected")
        return {code: (wave["v-sweep"], -wave[f"i(vs_up{code})"], wave[f"i(vs_dn{code})"]) for code in codes}

    def code_step(self):
        """Settling time (s) of each pump current after the code steps from the boost code to the normal
        code and back, {(boost, side, direction): time}, with vctl held mid-range."""
        vdd, (down_at, up_at, stop) = self.vdd, STEP_AT
        # sparse solver: KLU lost this deck's operating point at ff
        lines = [f"vsup vdd 0 {vdd}", f"vhold vctl 0 {0.35 * vdd / 0.70:.5f}", ".option rshunt=1e10 method=gear"]
        nets = {}
        for boost, normal in BOOST_PAIRS:
            for bit in range(5):
                high, low = (boost >> bit & 1) * vdd, (normal >> bit & 1) * vdd
                lines.append(f"vc{boost}_{bit} c{boost}_{bit} 0 pwl(0 {high} {down_at:.4e} {high} {down_at + EDGE:.4e} "
                             f"{low} {up_at:.4e} {low} {up_at + EDGE:.4e} {high})")
            nets[boost] = " ".join(f"c{boost}_{bit}" for bit in range(5))
        lines += self.pumps(nets)
        save = [f"i(vs_{side}{boost})" for boost, _ in BOOST_PAIRS for side in ("up", "dn")]
        folder = self.run("code_step", None, lines, spice.control(f"tran 1p {stop:.4e} 0 1p", save))
        wave = measure.load(folder / "wave.txt")
        time, found = wave["time"], {}
        for boost, _ in BOOST_PAIRS:
            for side, sign in (("up", -1), ("dn", 1)):
                current = sign * wave[f"i(vs_{side}{boost})"]
                before = float(np.mean(current[(time > down_at - 0.5e-9) & (time < down_at)]))
                after = float(np.mean(current[(time > up_at - 0.5e-9) & (time < up_at)]))
                found[(boost, side, "down")] = settle_time(time, current, down_at, up_at, after)
                found[(boost, side, "up")] = settle_time(time, current, up_at, stop, before)
        return found


def mismatch_pct(up, down):
    """Up minus down over their mean, in percent, at each point."""
    up, down = np.asarray(up, float), np.asarray(down, float)
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasureError("a pump current is zero or flows the wrong way")
    return 100 * (up - down) / ((up + down) / 2)


def main():
    bench = Bench()
    chosen = seeds(os.environ.get("PFDCP_SEEDS", SEEDS))
    figures, notes = [], list(bench.notes)
    notes.append(f"mismatch sigma 15 mV / sqrt(nfin nf L / 21 nm), seeds {','.join(map(str, chosen))}")
    notes.append(f"pump code {CODE}, vctl held at each level, reference 250 MHz")
    notes.append("vdm_mv: V(vdm) - V(vctl) at the operating point, with the detector held and the pump idle")
    notes.append("boost_ratio_pct: codes 24, 28 and 31 against four times codes 6, 7 and 8 (31/8 for 31) at each "
                 "vctl; boost_iu_pct: against code x Iu, Iu from codes 6 to 8 mid-range; both over 0.20 to 0.50 V "
                 "x vdd / 0.70, no mismatch")
    notes.append(f"step_ns: time to within {SETTLE_TOLERANCE * 100:g} % of the final current after the code steps "
                 "from the boost code to the normal one (down) and back (up), vctl held mid-range, no mismatch")
    notes.append("window sweeps at 500 MHz with vctl held at 0.35 V, without the ring and precharge stage")

    volts, up, down = bench.match(None)
    nominal = mismatch_pct(up, down)
    middle = int(np.argmin(np.abs(volts - 0.35)))
    figures.append(("icp_ua", (up[middle] + down[middle]) / 2 * 1e6))
    figures.append(("mismatch_nom_pct", measure.worst({f"{v:.2f}": abs(x) for v, x in zip(volts, nominal)})[1]))

    spe, leak, spread, gains, pre_leak, dummy = {}, {}, {}, [], {}, {}
    for seed in chosen:
        volts, up, down = bench.match(seed)
        for v, x in zip(volts, mismatch_pct(up, down)):
            spread[f"s{seed} {v:.2f} V"] = abs(x)
        for vctl in VCTL:
            offset, idle, gain, pre, vdm = bench.static_phase(seed, vctl)
            gains.append(gain)
            key = f"s{seed}_v{round(vctl * 1000)}"
            pre_leak[key] = pre * 1e9
            dummy[key] = vdm * 1e3
            figures.append((f"vdm_mv_{key}", vdm * 1e3))
            spe[key], leak[key] = offset * 1e12, idle * 1e9
            figures.append((f"spe_ps_{key}", offset * 1e12))
        found, found2 = bench.windows(seed)
        for side in ("lag", "lead"):
            figures.append((f"w_{side}_ps_s{seed}", found[side] * 1e12))
            figures.append((f"w2_{side}_ps_s{seed}", found2[side] * 1e12))
        figures.append((f"w_ps_s{seed}", min(found.values()) * 1e12))
        figures.append((f"w2_ps_s{seed}", min(found2.values()) * 1e12))

    figures.append(("spe_ps", measure.worst({key: abs(value) for key, value in spe.items()})[1]))
    figures.append(("leak_na", measure.worst({key: abs(value) for key, value in leak.items()})[1]))
    figures.append(("mismatch_pct", measure.worst(spread)[1]))
    figures.append(("kpd_ua", float(np.mean(gains)) * 1e6))
    figures.append(("pre_leak_na", measure.worst({key: abs(value) for key, value in pre_leak.items()})[1]))
    figures.append(("vdm_mv", measure.worst({key: abs(value) for key, value in dummy.items()})[1]))

    sweep = bench.boost_sweep()
    ratio, unit_error = {}, {}
    for boost, normal in BOOST_PAIRS:
        volts, up, down = sweep[boost]
        _, normal_up, normal_down = sweep[normal]
        for side, boosted, base in (("up", up, normal_up), ("dn", down, normal_down)):
            for v, x in zip(volts, ratio_error_pct(boosted, base, boost, normal)):
                ratio[f"{boost} {side} {v:.3f} V"] = abs(x)
    middle = 0.35 * bench.vdd / 0.70
    unit = np.mean([np.interp(middle, sweep[code][0], (sweep[code][1] + sweep[code][2]) / 2) / code
                    for _, code in BOOST_PAIRS])
    for boost, _ in BOOST_PAIRS:
        volts, up, down = sweep[boost]
        for side, current in (("up", up), ("dn", down)):
            for v, x in zip(volts, 100 * (current / (boost * unit) - 1)):
                unit_error[f"{boost} {side} {v:.3f} V"] = abs(x)
    worst_ratio, worst_unit = measure.worst(ratio), measure.worst(unit_error)
    notes.append(f"boost_ratio_pct worst at code {worst_ratio[0]}, boost_iu_pct worst at code {worst_unit[0]}")
    figures.append(("boost_ratio_pct", worst_ratio[1]))
    figures.append(("boost_iu_pct", worst_unit[1]))
    steps = bench.code_step()
    for (boost, side, direction), value in steps.items():
        figures.append((f"step_ns_{boost}_{side}_{direction}", value * 1e9))
    figures.append(("step_ns", max(steps.values()) * 1e9))
    windows = [value for name, value in figures if re.fullmatch(r"w_(lag|lead)_ps_s\d+", name)]
    windows2 = [value for name, value in figures if re.fullmatch(r"w2_(lag|lead)_ps_s\d+", name)]
    figures += [("w_ps", min(windows)), ("w_ps_max", max(windows)), ("w2_ps", min(windows2)),
                ("w2_ps_max", max(windows2))]

    for note in notes:
        print(f"* {note}")
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError, mismatch.MismatchError, OSError, ValueError,
            KeyError) as error:
        spice.fail(str(error))
