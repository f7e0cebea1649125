"""Precharge runs of pre with the ladder and the loop filter, and the off-state leakage of pre."""

import re
from pathlib import Path

import numpy as np

import measure
import spice

CELLS = ["ladder", "pre", "lf"]

# tap codes, their ladder nodes and their levels at 0.70 V; codes 10 to 15 repeat 8 and 9
NODES = ("v1", "v2", "v3", "v4", "v5", "m12", "m23", "m34", "m45", "mid")
LEVELS = {0: 0.25, 1: 0.30, 2: 0.35, 3: 0.40, 4: 0.45, 5: 0.275, 6: 0.325, 7: 0.375, 8: 0.425, 9: 0.35}

RAMP_NS = 1.0
GO_NS = 2.0
STOP_NS = 65.0
SETTLE_NS = 1.5

# lf's C1 / C2
RATIO = 16.0

# The kit's models can stall ngspice on a fast switch edge ("timestep too small"), and which edge
# depends on the step history. A tight charge tolerance makes this rare, and a stalled run is
# repeated with a smaller maximum step. A run that stalls at every step fails.
# The operating point itself can fail on the FF card, so runs start from a 50 ps supply ramp with
# the filter and the ladder taps set by .ic (uic) instead.
OPTIONS = ".option chgtol=1e-16\n"
RETRY_STEPS = (5, 2)

# The leakage sweep's first operating point fails on the FF card without a shunt. 100 GOhm on
# every node raises the figure by about 30 pA (0.066 to 0.096 nA at tt), against 10 nA allowed.
LEAK_OPTIONS = ".option rshunt=1e11\n"
STALL = re.compile(r"timestep too small|op failed", re.I)


def tap_level(sel, vdd):
    """Nominal voltage of tap code sel at supply vdd: the ladder scales with vdd."""
    if sel not in LEVELS:
        raise ValueError(f"tap code {sel} is not one of 0 to 9")
    return LEVELS[sel] * vdd / 0.70


def driver(name, source, out):
    """Two inverters of kit devices, sized as the kit's INVx1, behind a PWL source."""
    return (f"Np{name}1 {name}m {source} vdd vdd pmos_rvt l=20n nfin=3\n"
            f"Nn{name}1 {name}m {source} 0 0 nmos_rvt l=20n nfin=3\n"
            f"Np{name}2 {out} {name}m vdd vdd pmos_rvt l=20n nfin=3\n"
            f"Nn{name}2 {out} {name}m 0 0 nmos_rvt l=20n nfin=3\n"
            f"cw{name}m {name}m 0 {{cwire}}\ncw{name} {out} 0 {{cwire}}\n")


def select_lines(sel):
    """Tie each select input to a rail."""
    return "".join(f"rsel{bit} sel{bit} {'vdd' if sel >> bit & 1 else '0'} 1k\n" for bit in range(4))


def netlist(sel, vctl0, vz0, vdd, step_ps, stop_ns, go_fall_ns=None):
    fall = "" if go_fall_ns is None else f" {go_fall_ns}n {{vdd}} {go_fall_ns + 0.02}n 0"
    ladder = " ".join(f"v({node})={tap_level(code, vdd):.6f}" for code, node in enumerate(NODES))
    return (
        "vsup vdd 0 pwl(0 0 50p {vdd})\n"
        "vlad vddl 0 pwl(0 0 50p {vdd})\n"
        "xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vddl 0 ladder\n"
        "xpre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid sel0 sel1 sel2 sel3 go vctl vz done vdd 0 pre\n"
        "xlf vctl vz 0 lf\n"
        f"vgo goraw 0 pwl(0 0 {GO_NS}n 0 {GO_NS + 0.02}n {{vdd}}{fall})\n"
        + driver("go", "goraw", "go") + select_lines(sel) +
        "* done loaded by a logic input\n"
        "Nldp donel done vdd vdd pmos_rvt l=20n nfin=3\n"
        "Nldn donel done 0 0 nmos_rvt l=20n nfin=3\n"
        "cwdonel donel 0 {cwire}\n"
        "* the run ends once a 3 ns RC copy of done crosses mid-rail\n"
        "rlate done late 30k\nclate late 0 100f\n"
        f".ic v(vz)={vz0} v(vctl)={vctl0} {ladder}\n"
        + OPTIONS
        + spice.control(f"stop when v(late) > {vdd / 2:.4f}\ntran {step_ps}p {stop_ns}n 0 {step_ps}p uic",
                        ["v(go)", "v(done)", "v(vz)", "v(vctl)", "v(xpre.tap)", "i(vlad)"]))


def precharge(sel, vctl0, vz0, name="precharge", folder=None, step_ps=5, stop_ns=STOP_NS, go_fall_ns=None):
    """Run pre from vctl0 and vz0 towards tap code sel.

    Returns vctl and vz at the end of the run (V), level (where both settle once R has evened them out,
    from the charge on C1 and C2, V), time_ns from go to done, done (True once asserted),
    tap (the selected ladder node at the end, V), ladder_ua (the ladder's supply current) and step_ps
    (the maximum time step of the run that finished)."""
    if not 0.0 < vctl0 < 1.0 or not 0.0 < vz0 < 1.0:
        raise ValueError(f"start voltages {vctl0}, {vz0} out of range")
    tap_level(sel, 0.70)
    vdd = spice.corner()["vdd"]
    folder = spice.workdir(name) if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for attempt in RETRY_STEPS:
        step = min(step_ps, attempt)
        try:
            spice.run(name, netlist(sel, vctl0, vz0, vdd, step, stop_ns, go_fall_ns), CELLS, folder)
            break
        except spice.SimulationError as error:
            if not STALL.search(str(error)) or step == RETRY_STEPS[-1]:
                raise
    result = summary(measure.load(folder / "wave.txt"), vdd, go_fall_ns is not None)
    result["step_ps"] = step
    return result


def summary(wave, vdd, go_falls=False):
    """Figures of one precharge run from its saved vectors (see precharge)."""
    missing = [key for key in ("time", "v(go)", "v(done)", "v(vz)", "v(vctl)", "v(xpre.tap)", "i(vlad)")
               if key not in wave]
    if missing:
        raise measure.MeasureError(f"run lacks {', '.join(missing)}")
    time = wave["time"]

    # edges while the supply ramps up are not the cell's
    go = measure.crossings(time, wave["v(go)"], vdd / 2)
    go = go[go > RAMP_NS * 1e-9]
    if go.size != 1:
        raise measure.MeasureError(f"{go.size} rising edges of go, one expected")
    rises = measure.crossings(time, wave["v(done)"], vdd / 2)
    falls = measure.crossings(time, wave["v(done)"], vdd / 2, rising=False)
    rises, falls = rises[rises > RAMP_NS * 1e-9], falls[falls > RAMP_NS * 1e-9]
    if rises.size > 1 or (falls.size and not go_falls):
        raise measure.MeasureError(f"done rose {rises.size} times and fell {falls.size} times")
    if rises.size and rises[0] < go[0]:
        raise measure.MeasureError("done rose before go")
    done = rises.size == 1
    if done and time[-1] - rises[0] < SETTLE_NS * 1e-9:
        raise measure.MeasureError(f"done at {rises[0] * 1e9:.1f} ns leaves too little of the run")
    vz, vctl = float(wave["v(vz)"][-1]), float(wave["v(vctl)"][-1])
    return {"vctl": vctl, "vz": vz, "level": (RATIO * vz + vctl) / (RATIO + 1), "done": done,
            "time_ns": float((rises[0] - go[0]) * 1e9) if done else None,
            "tap": float(wave["v(xpre.tap)"][-1]), "ladder_ua": float(-wave["i(vlad)"][-1] * 1e6)}


def leakage(name="leakage", folder=None, sel=9, low=0.2, high=0.5, points=7):
    """Currents that pre, switched off, drives into vz and vctl held over a grid of voltages.

    Returns the worst of |I(vz)| + |I(vctl)| (A) and the grid as rows of (vz, vctl, i_vz, i_vctl)."""
    folder = spice.workdir(name) if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = (high - low) / (points - 1)
    body = ("vsup vdd 0 {vdd}\n"
            "xladder v1 v2 v3 v4 v5 m12 m23 m34 m45 mid vdd 0 ladder\n"
            "xpre v1 v2 v3 v4 v5 m12 m23 m34 m45 mid sel0 sel1 sel2 sel3 go vctl vz done vdd 0 pre\n"
            "vgo go 0 0\n" + select_lines(sel) +
            "vz vz 0 0.35\nvctl vctl 0 0.35\n"
            + LEAK_OPTIONS + spice.control(f"dc vz {low} {high + step / 2} {step} vctl {low} {high + step / 2} {step}",
                            ["v(vctl)", "i(vz)", "i(vctl)"]))
    spice.run(name, body, ["ladder", "pre"], folder)
    return leakage_summary(measure.load(folder / "wave.txt"), points)


def leakage_summary(wave, points):
    """Worst |I(vz)| + |I(vctl)| (A) and the rows (vz, vctl, into vz, into vctl) of a leakage sweep."""
    names = ("v(vctl)", "i(vz)", "i(vctl)")
    scale = [key for key in wave if key not in names]
    if len(scale) != 1 or any(key not in wave for key in names):
        raise measure.MeasureError(f"leakage sweep has the vectors {sorted(wave)}")
    if wave[scale[0]].size != points * points:
        raise measure.MeasureError(f"leakage sweep returned {wave[scale[0]].size} points, {points * points} expected")

    # a source's current is positive into its + node, so the cell drives -i into the net
    into_vz, into_vctl = -wave["i(vz)"], -wave["i(vctl)"]
    total = np.abs(into_vz) + np.abs(into_vctl)
    rows = np.column_stack([wave[scale[0]], wave["v(vctl)"], into_vz, into_vctl])
    return float(total.max()), rows
