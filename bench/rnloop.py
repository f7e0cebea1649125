"""Real-number loop in Icarus: the model_file format and a phase-step run of ring, divider, PFD and filter."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent

MODELS = ["model/model_file.sv", "model/pfd_model.sv", "model/cp_lf_model.sv", "model/ring_curve.sv", "model/ring_model.sv",
          "model/div_model.sv", "model/fdc_model.sv", "model/pre_model.sv", "model/obuf_model.sv",
          "model/wdog_model.sv"]

KEY = re.compile(r"[a-z][a-z0-9_]*(\.[a-z0-9_]+)*")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")

# Every key that the step run's models read, besides the one band's curve. The pump model reads
# the current of every code, not only of those the run drives.
CODES = range(1, 32)
STEP_KEYS = ("vdd", "fref", "ring.vmin", "ring.vmax", *(f"cp.i_{code}" for code in CODES), "cp.leak", "cp.mismatch",
             "lf.r", "lf.rscale", "lf.r_boost", "lf.c1", "lf.c2", "lf.cscale", "pfd.reset_ns", "pfd.w_ns", "pfd.w2_ns",
             "div.delay_ns", "div.first_extra")
POSITIVE = ("vdd", "fref", *(f"cp.i_{code}" for code in CODES), "lf.r", "lf.rscale", "lf.r_boost", "lf.c1", "lf.c2",
            "lf.cscale", "pfd.reset_ns", "pfd.w_ns", "pfd.w2_ns")
# set by the run itself
OWN_KEYS = ("lf.vctl_init", "lf.vz_init")


class RnLoopError(RuntimeError):
    pass


# ---- parameter files ----

def format_params(values, comments=()):
    """Text of a parameter file: comment lines, then one "key value" line a key, in the given order."""
    lines = [f"# {comment}" for comment in comments]
    for key, value in values.items():
        if not isinstance(key, str) or not KEY.fullmatch(key):
            raise RnLoopError(f"bad parameter name {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
            raise RnLoopError(f"{key}: {value!r} is not a number")
        if not math.isfinite(float(value)):
            raise RnLoopError(f"{key}: {value!r} is not finite")
        lines.append(f"{key} {float(value):.10g}")
    return "\n".join(lines) + "\n"


def parse_params(text):
    """{key: value} from the text of a parameter file; comments start with #, and anything else odd fails."""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2 or not KEY.fullmatch(parts[0]) or not NUMBER.fullmatch(parts[1]):
            raise RnLoopError(f"line {number} is not 'key value': {line!r}")
        value = float(parts[1])
        if not math.isfinite(value):
            raise RnLoopError(f"line {number}: {parts[1]} is not finite")
        values[parts[0]] = value
    if not values:
        raise RnLoopError("no parameters in the file")
    return values


# ---- Icarus ----

def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip() or "FATAL" in done.stdout:
        raise RnLoopError(f"{' '.join(command[:3])} failed ({done.returncode}): "
                          f"{(done.stderr.strip() or done.stdout.strip())[:2000]}")
    return done.stdout


def compile_bench(bench, folder, extra=(), parameters=None):
    """Compile a testbench in tb/ with the models (and extra sources) into folder, with the testbench
    as the only top, so that no model it leaves out reads the parameter file; returns the image name.
    parameters are the testbench's own, {name: integer}."""
    top = Path(bench).stem
    image = f"{top}.vvp"
    sources = [str(ROOT / path) for path in [*MODELS, *extra, bench]]
    overrides = [f"-P{top}.{name}={int(value)}" for name, value in (parameters or {}).items()]
    run(["iverilog", "-g2012", "-s", top, *overrides, "-o", image, *sources], folder)
    return image


# ---- phase step ----

def step_band(params):
    """The one band whose curve the parameters give, after checking that curve."""
    bands = {int(match[1]) for key in params if (match := re.fullmatch(r"ring\.f_(\d)_\d+", key))}
    if len(bands) != 1:
        raise RnLoopError(f"the parameters hold the curves of {len(bands)} bands, one is needed")
    band = bands.pop()
    points = params.get("ring.points")
    if points is None or points != int(points) or not 2 <= points <= 16:
        raise RnLoopError(f"ring.points {points!r} is not 2 to 16")
    nodes = []
    for index in range(int(points)):
        for key in (f"ring.v_{index}", f"ring.f_{band}_{index}", f"ring.d_{band}_{index}"):
            if key not in params:
                raise RnLoopError(f"the ring curve lacks {key}")
        if not params[f"ring.f_{band}_{index}"] > 0:
            raise RnLoopError(f"ring.f_{band}_{index} is not positive")
        nodes.append(params[f"ring.v_{index}"])
    if np.any(np.diff(nodes) <= 0):
        raise RnLoopError("the ring curve's nodes do not rise")
    return band


def check_step_params(params):
    """The band of a phase step's parameters, after checking them: every key in STEP_KEYS and none of
    OWN_KEYS."""
    if not isinstance(params, dict):
        raise RnLoopError("params must be a dict of model_file keys")
    for key, value in params.items():
        if not isinstance(key, str) or not KEY.fullmatch(key):
            raise RnLoopError(f"bad parameter name {key!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(float(value)):
            raise RnLoopError(f"{key}: {value!r} is not a finite number")
    missing = [key for key in STEP_KEYS if key not in params]
    if missing:
        raise RnLoopError(f"params lack {', '.join(missing)}")
    given = [key for key in OWN_KEYS if key in params]
    if given:
        raise RnLoopError(f"params give {', '.join(given)}, which the run sets")
    for key in POSITIVE:
        if not params[key] > 0:
            raise RnLoopError(f"{key} must be positive")
    if not params["ring.vmin"] < params["ring.vmax"]:
        raise RnLoopError("ring.vmin is not below ring.vmax")
    if params["div.first_extra"] != int(params["div.first_extra"]):
        raise RnLoopError(f"div.first_extra {params['div.first_extra']!r} is not a whole count")
    return step_band(params)


def pump_code(code, name="pump code"):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in range(1, 32):
        raise RnLoopError(f"{name} {code!r} is not 1 to 31")
    return int(code)


def phase_step(params, ratio, code, vctl, vz, first_error_s, cycles, folder, boost=None, ref_step=None, comments=()):
    """Unwrapped feedback-minus-reference edge errors (s), one a reference cycle for cycles cycles, and
    the slips among them, of the real-number loop started at vctl and vz with its first feedback edge
    first_error_s after the first reference edge (positive: feedback late). No logic runs and the
    PFD is on from the start.

    boost is (code, end_s): the filter's boost and that pump code from the start until end_s after the
    first reference edge. ref_step is (edge, step_s): the reference's edges from that one on come
    step_s later. comments head the run's parameter file."""
    code = pump_code(code)
    arguments = []
    if boost is not None:
        boost_code, boost_end = boost
        boost_code = pump_code(boost_code, "boost code")
        if not math.isfinite(float(boost_end)) or boost_end <= 0:
            raise RnLoopError(f"boost end {boost_end!r} is not a time after the first reference edge")
        arguments += [f"+boost_code={boost_code}", f"+boost_end_ns={boost_end * 1e9:.6f}"]
    band = check_step_params(params)
    if isinstance(ratio, bool) or ratio not in range(8, 16):
        raise RnLoopError(f"ratio {ratio!r} is not 8 to 15")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 2:
        raise RnLoopError(f"cycles {cycles!r} must be an integer of two or more")
    if ref_step is not None:
        edge, step = ref_step
        if isinstance(edge, bool) or not isinstance(edge, (int, np.integer)) or not 0 < edge < cycles:
            raise RnLoopError(f"reference step edge {edge!r} is not inside the {cycles} cycles")
        if not math.isfinite(float(step)) or step == 0 or abs(step) >= 0.25 / params["fref"]:
            raise RnLoopError(f"reference step {step!r} s is not a phase step within a quarter period")
        arguments += [f"+step_edge={edge}", f"+step_ns={step * 1e9:.6f}"]
    for name, value in (("vctl", vctl), ("vz", vz), ("first_error_s", first_error_s)):
        if not math.isfinite(float(value)):
            raise RnLoopError(f"{name} is not a number")
    period = 1 / params["fref"]
    if abs(first_error_s) >= period / 2:
        raise RnLoopError(f"a first error of {first_error_s * 1e12:.0f} ps is not within half a reference period")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = {**params, "lf.vctl_init": float(vctl), "lf.vz_init": float(vz)}
    (folder / "step.params").write_text(format_params(values, ["phase step of the real-number loop", *comments]))
    image = compile_bench("tb/step_tb.sv", folder, parameters={"BAND": band})
    text = run(["vvp", "-n", image, "+model_params=step.params", f"+ratio={ratio}",
                f"+code={code}", f"+cycles={cycles}", f"+first_error_ns={first_error_s * 1e9:.9f}", *arguments], folder)
    (folder / "step.log").write_text(text)
    reference, feedback = step_edges(text)
    return step_errors(reference, feedback, cycles)


def step_edges(text):
    """Reference and feedback rising edges (s) of a step_tb run; fails on an unfinished run or an odd line."""
    reference, feedback, done = [], [], False
    for line in text.splitlines():
        line = line.strip()
        if not line or re.fullmatch(r"\S+:\d+: \$finish called at \d+ \(\w+\)", line):
            continue
        if match := re.fullmatch(r"(REF|FB) (\d+\.\d+)", line):
            (reference if match[1] == "REF" else feedback).append(float(match[2]) * 1e-9)
        elif line == "DONE" and not done:
            done = True
        else:
            raise RnLoopError(f"unparsed line of the step run: {line!r}")
    if not done:
        raise RnLoopError("the step run did not finish")
    return np.array(reference), np.array(feedback)


def step_errors(reference, feedback, cycles):
    """Unwrapped errors at the first cycles reference edges (s) and the slips among them."""
    if reference.size < cycles:
        raise RnLoopError(f"{reference.size} reference edges, {cycles} needed")
    errors, slips = pair_edges(reference[:cycles], feedback)
    if errors.size < cycles:
        raise RnLoopError(f"the feedback ends after {errors.size} of {cycles} reference edges")
    return errors, slips


def pair_edges(reference, feedback):
    """Feedback minus reference edge times (s), unwrapped through cycle slips, and the number of slips.

    The first reference edge takes the nearest feedback edge, which must lie within half a period, and
    each later one the next feedback edge in turn, so a cycle that the feedback gains or loses shows
    as an error that runs on past half a period. A slip is an edge at which the error crosses an odd
    multiple of half a period, where pairing by the nearest edge would jump by a cycle. Pairing stops
    where the feedback runs out."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.ndim != 1 or feedback.ndim != 1 or reference.size < 2 or feedback.size == 0:
        raise measure.MeasureError("pairing needs two reference edges or more and a feedback edge")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(feedback))):
        raise measure.MeasureError("an edge time is not a number")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise measure.MeasureError("edge times must rise")
    period = float(np.median(np.diff(reference)))
    first = int(np.argmin(np.abs(feedback - reference[0])))
    if abs(feedback[first] - reference[0]) >= period / 2:
        raise measure.MeasureError("no feedback edge within half a period of the first reference edge")
    count = min(reference.size, feedback.size - first)
    errors = feedback[first:first + count] - reference[:count]
    cycles = np.round(errors / period)
    return errors, int(np.sum(np.abs(np.diff(cycles))))
