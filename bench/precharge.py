"""Precharge runs of pre with the ladder and the loop filter, and the off-state leakage of pre."""

import re
from pathlib import Path

import numpy as np

import measure
import spice

CELLS = ["ladder", "pre", "lf"]

# ladder nodes and their levels at 0.70 V
LADDER = {"v1": 0.25, "v2": 0.30, "v3": 0.35, "v4": 0.40, "v5": 0.45,
          "m12": 0.275, "m23": 0.325, "m34": 0.375, "m45": 0.425,
          **{f"t{k}": 0.2625 + 0.025 * k for k in range(8)}, "mid": 0.35}
LADDER_PORTS = "v1 v2 v3 v4 v5 m12 m23 m34 m45 t0 t1 t2 t3 t4 t5 t6 t7 mid"
PRE_TAPS = "t0 t1 t2 t3 t4 t5 t6 t7 v1 v5 mid"

# pre's tap codes: the quarter taps, then v1 and v5, and mid for every code from 10 up
TAPS = {**{k: f"t{k}" for k in range(8)}, 8: "v1", 9: "v5", **{code: "mid" for code in range(10, 16)}}
CODES = tuple(range(11))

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
OPTIONS = "* shunt: none, the run starts from a supply ramp with uic\n.option chgtol=1e-16\n"
RETRY_STEPS = (5, 2)
WRITTEN = ("v(go)", "v(done)", "v(vz)", "v(vctl)", "v(xpre.tap)", "i(vlad)")

# The leakage sweep's first operating point fails on the FF card without a shunt. 100 GOhm on
# every node raises the figure by about 30 pA (0.066 to 0.096 nA at tt), against 10 nA allowed.
LEAK_OPTIONS = "* shunt: 100 GOhm from every node to ground\n.option rshunt=1e11\n"
STALL = re.compile(r"timestep too small|op failed", re.I)


def tap_node(sel):
    """Ladder node that tap code sel selects."""
    if sel not in TAPS:
        raise ValueError(f"tap code {sel} is not one of 0 to 15")
    return TAPS[sel]


def tap_level(sel, vdd):
    """Nominal voltage of tap code sel at supply vdd: the ladder scales with vdd."""
    return LADDER[tap_node(sel)] * vdd / 0.70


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


def deck(sel, vctl0, vz0, vdd, step_ps, stop_ns, go_fall_ns=None):
    fall = "" if go_fall_ns is None else f" {go_fall_ns}n {{vdd}} {go_fall_ns + 0.02}n 0"
    ladder = " ".join(f"v({node})={level * vdd / 0.70:.6f}" for node, level in LADDER.items())
    return (
        "vsup vdd 0 pwl(0 0 50p {vdd})\n"
        "vlad vddl 0 pwl(0 0 50p {vdd})\n"
        f"xladder {LADDER_PORTS} vddl 0 ladder\n"
        f"xpre {PRE_TAPS} sel0 sel1 sel2 sel3 go vctl vz done vdd 0 pre\n"
        "xlf vctl vz 0 vdd 0 lf\n"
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
        # ngspice keeps every node at every step without a .save, for about a tenth more CPU
        + f".save {' '.join(WRITTEN)} v(late)\n"
        + spice.control(f"stop when v(late) > {vdd / 2:.4f}\ntran {step_ps}p {stop_ns}n 0 {step_ps}p uic", WRITTEN))


def precharge(sel, vctl0, vz0, name="precharge", folder=None, step_ps=5, stop_ns=STOP_NS, go_fall_ns=None,
              netlist=None):
    """Run pre from vctl0 and vz0 towards tap code sel.

    netlist is cell text for spice.run in place of the cells in spice/, for example a mismatch draw.
    Its subcircuits must keep the names ladder, pre and lf.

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
            spice.run(name, deck(sel, vctl0, vz0, vdd, step, stop_ns, go_fall_ns), CELLS, folder,
                      netlist=netlist)
            break
        except spice.SimulationError as error:
            if not STALL.search(str(error)) or step == RETRY_STEPS[-1]:
                raise
    result = summary(measure.load(folder / "wave.txt"), vdd, go_fall_ns is not None)
    result["step_ps"] = step
    return result


def summary(wave, vdd, go_falls=False):
    """Figures of one precharge run from its saved vectors (see precharge)."""
    missing = [key for key in ("time", *WRITTEN) if key not in wave]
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


def leakage(name="leakage", folder=None, sel=10, low=0.2, high=0.5, points=7, netlist=None):
    """Currents that pre, switched off, drives into vz and vctl held over a grid of voltages.

    Returns the worst of |I(vz)| + |I(vctl)| (A) and the grid as rows of (vz, vctl, i_vz, i_vctl)."""
    folder = spice.workdir(name) if folder is None else Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    step = (high - low) / (points - 1)
    body = ("vsup vdd 0 {vdd}\n"
            f"xladder {LADDER_PORTS} vdd 0 ladder\n"
            f"xpre {PRE_TAPS} sel0 sel1 sel2 sel3 go vctl vz done vdd 0 pre\n"
            "vgo go 0 0\n" + select_lines(sel) +
            "vz vz 0 0.35\nvctl vctl 0 0.35\n"
            + LEAK_OPTIONS + spice.control(f"dc vz {low} {high + step / 2} {step} vctl {low} {high + step / 2} {step}",
                            ["v(vctl)", "i(vz)", "i(vctl)"]))
    spice.run(name, body, ["ladder", "pre"], folder, netlist=netlist)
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
