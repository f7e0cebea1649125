"""Edge-error agreement of the real-number loop with the runs on transistors."""

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

MIN_EDGES = 10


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


def step_err_pct(run, model):
    """Largest difference of the run's and the model's edge errors as a share of the step, the run's
    largest edge error, and that step (%, s). Both start from the same release, so the step is the
    whole excursion that the preset's frequency error and the first edge's phase error set. Errors
    unwrapped through a slip may run past half a period."""
    run = edge_errors(run)
    step = float(np.max(np.abs(run)))
    return difference_pct(run, model, step), step


# ---- the model bench's block runs ----

def model_bench():
    """bench/model.py, loaded once under its own name since `model` is the model package."""
    if "model_bench" not in sys.modules:
        found = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent / "model.py")
        module = importlib.util.module_from_spec(found)
        found.loader.exec_module(module)
        sys.modules["model_bench"] = module
    return sys.modules["model_bench"]
