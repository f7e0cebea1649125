"""Phase-step agreement of the loop model with the settling run, and the pump current the model takes."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

# the project root goes first so that the model package wins over the model bench
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import spice  # noqa: E402
from model import loop  # noqa: E402

MIN_EDGES = 10
# the straight ring curve is laid through points from half to one and a half times f0
CURVE_SPAN = 0.5
CURVE_POINTS = 5
# Iu is read at this vctl at 0.70 V, moved with vdd, as the model bench reads it
IU_VCTL = 0.35


# ---- run and model edge errors ----

def edge_errors(values, name="run"):
    """Edge errors as a finite 1-D array of at least MIN_EDGES (s)."""
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"the {name} edge errors are not numbers") from error
    if values.ndim != 1:
        raise measure.MeasureError(f"the {name} edge errors are not one sequence")
    if values.size < MIN_EDGES:
        raise measure.MeasureError(f"{values.size} {name} edges, {MIN_EDGES} or more needed")
    missing = np.nonzero(~np.isfinite(values))[0]
    if missing.size:
        raise measure.MeasureError(f"the {name} has no edge error at edge {missing[0]}")
    return values


def step_size(start_error):
    try:
        start_error = float(start_error)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"start error {start_error!r} is not a number") from error
    if not math.isfinite(start_error) or start_error == 0:
        raise measure.MeasureError(f"start error {start_error!r} is no phase step")
    return start_error


def difference_pct(run, model, step):
    """100 max |run - model| / |step| over the edges both sequences hold."""
    run, model = edge_errors(run), edge_errors(model, "model")
    step = step_size(step)
    length = min(run.size, model.size)
    return float(100 * np.max(np.abs(run[:length] - model[:length])) / abs(step))


# ---- model of the settling run ----

def ring_curve(f0, kv, vmid):
    """The behavioural ring's f = f0 (1 + kv (vctl - vmid)) as a model curve.

    The curve runs straight on past its points at the same slope, so it is the line everywhere the
    loop goes."""
    if not (math.isfinite(f0) and f0 > 0 and math.isfinite(kv) and kv > 0 and math.isfinite(vmid)):
        raise measure.MeasureError(f"ring fit f0 {f0!r} Hz, kv {kv!r} /V, vmid {vmid!r} V is not a rising line")
    vctl = vmid + np.linspace(-CURVE_SPAN, CURVE_SPAN, CURVE_POINTS) / kv
    return loop.fit_curve(vctl, f0 * (1 + kv * (vctl - vmid)))


def corner_loop(icp, kvco, ratio):
    """The loop with R, C1 and C2 at the corner in force; icp is measured there, so it stays."""
    here = spice.corner()
    base = loop.Loop(icp=icp, kvco=kvco, ratio=ratio)
    return loop.at_spread(base, here["rscale"], here["cscale"], here["rscale"])


def start_delay(case, curve, vctl, start_error):
    """The ring's start delay in settle() that makes the model's first edge error start_error (s)."""
    period = 1 / case.f_ref
    cycle = case.ratio / float(curve.running(vctl))

    def miss(delay):
        return loop.settle(case, curve, vctl, 2, phase_error=delay)[1][0] - start_error

    # settle() cannot start the ring more than a divide cycle early
    earliest = -0.99 * cycle
    guess = start_error - (cycle - period)
    width = period / 8
    low, high = max(guess - width, earliest), guess + width
    for _ in range(12):
        below, above = miss(low), miss(high)
        if below < 0 < above:
            return optimize.brentq(miss, low, high, xtol=1e-18)
        if not below < 0:
            low = max(low - width, earliest)
        if not above > 0:
            high += width
        width *= 2
    raise measure.MeasureError(f"the model cannot start with a {start_error * 1e12:.1f} ps edge error")


def model_errors(start_error, f0, kv, vmid, vctl0, vz0, ratio, icp, cycles):
    """Model edge errors at the first cycles reference edges, the first of them start_error (s)."""
    start_error = step_size(start_error)
    try:
        vctl0, vz0 = float(vctl0), float(vz0)
    except (TypeError, ValueError) as error:
        raise measure.MeasureError(f"start voltages {vctl0!r}, {vz0!r} are not numbers") from error
    if not (math.isfinite(vctl0) and math.isfinite(vz0)):
        raise measure.MeasureError(f"start voltages {vctl0!r}, {vz0!r} are not finite")
    try:
        case = corner_loop(icp, f0 * kv, ratio)
        curve = ring_curve(f0, kv, vmid)
        # settle() starts with vz equal to vctl, so both start at the charge-weighted mean, where they
        # meet with the pump off
        start = (case.c1 * vz0 + case.c2 * vctl0) / (case.c1 + case.c2)
        delay = start_delay(case, curve, start, start_error)
        _, errors, _ = loop.settle(case, curve, start, int(cycles), phase_error=delay)
    except loop.LoopError as error:
        raise measure.MeasureError(f"loop model: {error}") from error
    return errors


def step_err_pct(errors, start_error, f0, kv, vmid, vctl0, vz0, ratio, icp):
    """Largest difference of run and model edge errors as a share of the starting phase step (%).

    errors are the run's feedback-minus-reference errors (s) from its first judged reference edge on,
    start_error the first of them, and vctl0 and vz0 the filter's voltages at that edge. The model is
    the same loop run cycle by cycle from the same start, with the ring's straight fit (f0 Hz, kv per
    volt about vmid), ratio and pump current icp (A).

    Note that the start voltage weighs heavily: 1 mV on vctl and vz together moves the result by about
    6 % at tt, since the ring's frequency offset runs for several cycles before the loop takes it out."""
    run = edge_errors(errors)
    model = model_errors(start_error, f0, kv, vmid, vctl0, vz0, ratio, icp, run.size)
    return difference_pct(run, model, start_error)


# ---- pump current on transistors ----

def model_bench():
    """bench/model.py, loaded once under its own name since `model` is the model package."""
    if "model_bench" not in sys.modules:
        found = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
        module = importlib.util.module_from_spec(found)
        found.loader.exec_module(module)
        sys.modules["model_bench"] = module
    return sys.modules["model_bench"]


def unit_current(currents, vdd):
    """Iu (A): the mean over codes of the current a unit carries at IU_VCTL moved with vdd.

    currents is {code: (vctl, up, down)} from the model bench's pump sweep."""
    if not currents:
        raise measure.MeasureError("no pump currents to take Iu from")
    vctl = IU_VCTL * vdd / 0.70
    units = []
    for code, (sweep, up, down) in currents.items():
        if not sweep[0] <= vctl <= sweep[-1]:
            raise measure.MeasureError(f"code {code}: the pump sweep misses {vctl:.3f} V")
        units.append(float(np.interp(vctl, sweep, (up + down) / 2)) / code)
    iu = float(np.mean(units))
    if not math.isfinite(iu) or iu <= 0:
        raise measure.MeasureError(f"Iu {iu!r} A is not a current")
    return iu


def pump_current(code):
    """code x Iu (A), with Iu from the pump sweep on transistors at the corner in force."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in loop.CODES:
        raise measure.MeasureError(f"pump code {code!r} is not 1 to 15")
    currents = model_bench().pump_currents(loop.CODES)
    return code * unit_current(currents, spice.corner()["vdd"])
