"""Lock time in both modes at every ratio and corner, from the real-number loop around the logic."""

import argparse
import importlib.util
import math
import re
import resource
import shlex
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402
import rnloop  # noqa: E402
from model import loop  # noqa: E402

_spec = importlib.util.spec_from_file_location("bench_model", Path(__file__).resolve().parent / "model.py")
bench_model = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench_model)

ROOT = rnloop.ROOT
CORNERS = ("tt", "ss", "ff")
MODES = ("preset", "midrail")
MODE_TITLES = {"preset": "with preset", "midrail": "preset off, from mid-rail"}
MODE_SHORT = {"preset": "preset", "midrail": "mid-rail"}
NOT_LOCKED = math.inf

SWEEP_PARAMS = re.compile(r"lock_(plus|minus)(\d+\.\d{3})\.params")
CELLS_LINE = re.compile(r"^# cells (.+) sha256 ([0-9a-f]{64})$", re.M)
ROW_LINE = re.compile(r"^lock_ns = ([0-9.]+)$", re.M)
FAIL_LINE = re.compile(r"FAIL (-?[0-9.]+) ns: (.+)")
NO_LOCK = re.compile(r"no lock from (\d+) to (\d+)")


class TableError(RuntimeError):
    pass


# ---- the fit of each corner ----

def testbench_limit(text):
    """(cycles, ns) that tb/lock_tb.sv waits for a lock before it calls it a failure."""
    found = {name: re.search(rf"localparam\s+real\s+{name}\s*=\s*([0-9.]+)\s*;", text) for name in ("TREF", "LIMIT_NS")}
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise TableError(f"lock_tb.sv has no {', '.join(missing)}")
    period, limit = float(found["TREF"][1]), float(found["LIMIT_NS"][1])
    if period <= 0 or limit <= 0:
        raise TableError("lock_tb.sv's TREF and LIMIT_NS must be positive")
    return round(limit / period), limit


def corner_fit(folder, digest):
    """The fit of one corner's bench model run and the replicas' offsets of its two lock sweeps.

    folder is the run folder of the corner; digest the sha256 of the present cells, which the fit must
    name. Returns {"fit": text, "offsets": [share, share], "lock_ns": the row's figure}."""
    folder = Path(folder)
    fit_path = folder / "fit.params"
    if not fit_path.is_file():
        raise TableError(f"{folder} holds no fit.params of bench model")
    fit = fit_path.read_text()
    rnloop.parse_params(fit)
    found = CELLS_LINE.search(fit)
    if not found:
        raise TableError(f"{fit_path} does not name the cells it was measured on")
    if found[1].split() != bench_model.FIT_CELLS or found[2] != digest:
        raise TableError(f"{fit_path} was measured on other cells than those in spice/ now; run bench model again")

    offsets = []
    for path in sorted(folder.glob("lock_*.params")):
        match = SWEEP_PARAMS.fullmatch(path.name)
        if not match:
            continue
        text = path.read_text()
        if not text.startswith(fit):
            raise TableError(f"{path.name} is not the corner's fit with an offset")
        rest = rnloop.parse_params(text[len(fit):])
        if set(rest) != {"fdc.offset"}:
            raise TableError(f"{path.name} adds {sorted(rest)} to the fit, fdc.offset alone expected")
        offsets.append(rest["fdc.offset"])
    if len(offsets) != 2:
        raise TableError(f"{folder} holds {len(offsets)} lock sweeps of bench model, two expected")

    log = folder / "command.log"
    row = ROW_LINE.findall(log.read_text()) if log.is_file() else []
    if len(row) != 1:
        raise TableError(f"{log} does not print lock_ns once")
    return {"fit": fit, "offsets": offsets, "lock_ns": float(row[0])}


# ---- runs ----

def parse_run(text, sequence, preset):
    """Lock times (ns) of a lock_tb run: {"startup": ns, "locks": {(from, to): ns}, "abandoned":
    ((from, via, to), ns) or None, "failures": [text]}, math.inf standing for no lock within the
    testbench's limit. Every retarget of the sequence must show up once, in order."""
    startup, locks, abandoned, failures, result = None, [], None, [], None
    for line in text.splitlines():
        line = line.strip()
        if not line or bench_model.FINISH_LINE.fullmatch(line):
            continue
        if match := bench_model.LOCK_LINE.fullmatch(line):
            locks.append(((int(match[1]), int(match[2])), float(match[3])))
        elif (match := bench_model.ABANDON_LINE.fullmatch(line)) and abandoned is None and preset:
            abandoned = ((int(match[1]), int(match[2]), int(match[3])), float(match[4]))
        elif (match := re.fullmatch(r"STARTUP ns=([0-9.]+)", line)) and startup is None:
            startup = float(match[1])
        elif match := FAIL_LINE.fullmatch(line):
            what = match[2]
            if pair := NO_LOCK.fullmatch(what):
                locks.append(((int(pair[1]), int(pair[2])), NOT_LOCKED))
            elif what == "no lock after start-up" and startup is None:
                startup = NOT_LOCKED
            elif what == "no lock after the abandoned retarget" and abandoned is None and preset:
                abandoned = ((sequence[-1], 15, 9), NOT_LOCKED)
            else:
                failures.append(f"{match[1]} ns: {what}")
        elif (match := re.fullmatch(r"RESULT retargets=(\d+) failures=(\d+)", line)) and result is None:
            result = (int(match[1]), int(match[2]))
        else:
            raise TableError(f"unparsed line of the lock sweep: {line!r}")

    pairs = list(zip(sequence, sequence[1:]))
    if result is None or startup is None or (preset and abandoned is None):
        raise TableError("the lock sweep did not finish")
    if [pair for pair, _ in locks] != pairs:
        raise TableError(f"the lock sweep shows {len(locks)} retargets, the {len(pairs)} of its sequence expected")
    misses = sum(value == NOT_LOCKED for _, value in locks) + (preset and abandoned[1] == NOT_LOCKED) \
        + (startup == NOT_LOCKED)
    if result != (len(pairs) + preset, misses + len(failures)):
        raise TableError(f"the lock sweep counts {result[0]} retargets and {result[1]} failures, "
                         f"{len(pairs) + preset} and {misses + len(failures)} expected")
    return {"startup": startup, "locks": dict(locks), "abandoned": abandoned, "failures": failures}


def sweep(bench, fit, offset, preset):
    """One lock_tb run on a compiled bench: the fit with the replicas offset, with or without preset."""
    name = f"{'preset' if preset else 'midrail'}_{'plus' if offset >= 0 else 'minus'}{abs(offset) * 100:.3f}"
    (bench.folder / f"{name}.params").write_text(fit + f"fdc.offset {offset:.6f}\n")
    command = ["vvp", "-n", bench.image, f"+model_params={name}.params", "+sequence=sequence.txt"]
    text = rnloop.run(command + ([] if preset else ["+nopreset"]), bench.folder)
    (bench.folder / f"{name}.log").write_text(text)
    return parse_run(text, bench.sequence, preset)


def run_corners(fits, out, workers=2):
    """Both modes at both offsets of every corner, workers runs at once: {corner: {mode: [run, run]}}."""
    jobs = []
    for corner, entry in fits.items():
        folder = Path(out) / corner
        folder.mkdir(parents=True, exist_ok=True)
        bench = bench_model.LockBench(entry["fit"], folder)
        jobs += [(corner, mode, bench, entry["fit"], offset) for mode in MODES for offset in entry["offsets"]]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(lambda job: sweep(job[2], job[3], job[4], job[1] == "preset"), jobs))
    result = {corner: {mode: [] for mode in MODES} for corner in fits}
    for (corner, mode, _, _, _), run in zip(jobs, done):
        result[corner][mode].append(run)
    return result


def check_against_row(corner, runs, folder, entry):
    """The preset sweeps run here must give the retarget times of bench model's own sweeps in folder,
    so that the table stands on the row's fit, logic and models."""
    for offset, run in zip(entry["offsets"], runs):
        name = f"lock_{'plus' if offset >= 0 else 'minus'}{abs(offset) * 100:.3f}.log"
        path = Path(folder) / name
        if not path.is_file():
            raise TableError(f"{path} is missing")
        locks, abandoned = bench_model.parse_sweep(path.read_text(), bench_model.pair_sequence())
        own = {pair: seconds * 1e9 for pair, (seconds, _) in locks.items()}
        if any(abs(own[pair] - value) > 1e-3 for pair, value in run["locks"].items()) \
                or abs(abandoned[1][0] * 1e9 - run["abandoned"][1]) > 1e-3:
            raise TableError(f"at {corner} the preset sweep differs from bench model's {name}: the logic or the "
                             "models have changed since that run, so run bench model again")
    worst = worst_pair(runs, preset=True)[2]
    if abs(worst - entry["lock_ns"]) > 0.01:
        raise TableError(f"at {corner} the preset sweeps' worst is {worst:.2f} ns, the row's lock_ns "
                         f"{entry['lock_ns']:.2f}")


# ---- the table ----

def by_target(runs, ratios=None):
    """{ratio: (ns, from)} worst over start ratios and runs, a missed lock counting as the worst; every
    ratio (loop.RATIOS unless given) must be a target."""
    table = {}
    for run in runs:
        for (start, end), value in run["locks"].items():
            if end not in table or value > table[end][0]:
                table[end] = (value, start)
    missing = [ratio for ratio in (loop.RATIOS if ratios is None else ratios) if ratio not in table]
    if missing:
        raise TableError(f"no retarget to ratio {', '.join(map(str, missing))}")
    return table


def worst_pair(runs, preset):
    """(from, to, ns) of the slowest retarget over runs; with preset the abandoned retarget counts as
    (from, to) of its second write."""
    worst = None
    for run in runs:
        cases = [(start, end, value) for (start, end), value in run["locks"].items()]
        if preset:
            (start, via, end), value = run["abandoned"]
            cases.append((f"{start}, {via} abandoned", end, value))
        for case in cases:
            if worst is None or case[2] > worst[2]:
                worst = case
    if worst is None:
        raise TableError("no retarget in the runs")
    return worst


def figure_text(value, cycles):
    return f"not locked within {cycles} cycles" if value == NOT_LOCKED else f"{value:.0f}"


def row_limit(text, name):
    """The max of the specification's row of that name, from the limits file's text."""
    import tomllib

    rows = [row for row in tomllib.loads(text).get("spec", []) if row.get("name") == name]
    if len(rows) != 1 or "max" not in rows[0]:
        raise TableError(f"the limits give no single row {name} with a max")
    return float(rows[0]["max"])


def git_state(root):
    """Commit of the tree and the files that differ from it, ignoring the table's own outputs."""
    def git(*arguments):
        done = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True)
        if done.returncode != 0:
            raise TableError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short=7", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith("doc/lock_time")]
    return commit, changed


def document(results, fits, cycles, logic, source, command, state, cpu):
    """Text of doc/lock_time.md; logic holds pll_ctrl's parameters."""
    commit, changed = state
    extra = bench_model.sequence_cycles(logic) - logic["GATE_CYCLES"] - 1
    corners = list(results)
    tables = {(mode, corner): by_target(results[corner][mode]) for corner in corners for mode in MODES}
    lines = ["# Lock time", "",
             "<!-- generated by bench/lock_table.py (make lock-table); edit the script, not this file -->", "",
             "The table gives the time from a write of CTRL to the lock flag, in ns, for every target ratio at "
             "every corner. With the preset the logic converts, precharges to the quarter tap and acquires. With "
             "the preset off (CTRL.preset_en clear) it precharges the filter to vdd/2, the middle of the control "
             "range, and acquires from there with the same boost. Each figure is the worst over every start "
             "ratio and over both replica offsets below. The preset's two conversions add "
             f"{extra} reference cycles ({extra * 1e9 / loop.F_REF:.0f} ns) before the precharge, which a start from "
             "mid-rail skips.", ""]
    header = "| N | " + " | ".join(f"{corner}, preset" for corner in corners) + " | " + \
        " | ".join(f"{corner}, mid-rail" for corner in corners) + " |"
    lines += [header, "|---" * (1 + 2 * len(corners)) + "|"]
    for ratio in loop.RATIOS:
        cells = [figure_text(tables[(mode, corner)][ratio][0], cycles) for mode in MODES for corner in corners]
        lines.append(f"| {ratio} | " + " | ".join(cells) + " |")
    lines += ["", "The slowest retarget of each mode and corner:", "",
              "| Mode | Corner | From | To | Lock (ns) |", "|---|---|---|---|---|"]
    for mode in MODES:
        for corner in corners:
            start, end, value = worst_pair(results[corner][mode], mode == "preset")
            lines.append(f"| {MODE_TITLES[mode]} | {corner} | {start} | {end} | {figure_text(value, cycles)} |")
    startups = ", ".join(f"{figure_text(max(run['startup'] for run in results[corner]['preset']), cycles)} ns at "
                         f"{corner}" for corner in corners)
    lines += ["", "The preset row's retarget abandoned by a second write (15, then 9 during the fine conversion) is "
              "timed from the second write and counts in the preset mode's slowest retarget. From reset, "
              f"calibration and the first lock at ratio 8 take {startups}.", ""]
    failures = [f"{corner}, {MODE_SHORT[mode]}: {failure}" for corner in corners for mode in MODES
                for run in results[corner][mode] for failure in run["failures"]]
    if failures:
        lines += ["The testbench also reported these failures, which the figures above do not show:", "",
                  *[f"* {failure}" for failure in failures], ""]
    offsets = ", ".join(f"{' and '.join(f'{offset * 100:+.2f} %' for offset in fits[corner]['offsets'])} at {corner}"
                        for corner in corners)
    rows = ", ".join(f"{fits[corner]['lock_ns']:.0f} ns at {corner}" for corner in corners)
    lines += ["## How the figures were made", "",
              "Every figure comes from the model: the real-number models in model/ closed around rtl/pll_ctrl.sv "
              "in Icarus by tb/lock_tb.sv, over every ordered pair of ratios. None comes from the transistor loop, "
              "since bench loop runs only the two-run form at ratio 15.", "",
              f"The model's parameters are the fit that bench model measured at each corner in {source}, the same "
              "fit that the lock_time row of that run was judged on. The fit names the cells it was measured on, "
              "and the script refuses a fit whose cells differ from those in spice/. The replicas run off the main "
              f"ring by the two offsets that bench model found for the row ({offsets}), so that the worst start "
              f"of its preset sweep is {bench_model.PRESET_ERROR * 100:.0f} % fast and "
              f"{bench_model.PRESET_ERROR * 100:.0f} % slow. "
              "The preset sweeps were run again here and gave "
              f"exactly the retarget times of bench model's own, whose worst is the row's lock_ns ({rows}).", "",
              f"A retarget that has not locked {cycles} reference cycles after its write is shown as not locked. "
              f"The logic gives up an acquisition after {logic['TIMEOUT_CYCLES']} cycles and searches the band again.", "",
              f"Made on commit {commit}" + (f" with changes to {', '.join(changed)}" if changed else "") +
              f" by `{command}`. The Icarus runs took {cpu:.0f} s of CPU. doc/lock_time.png plots the table.", ""]
    return "\n".join(lines)


def plot(results, cycles, output, limit):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
    styles = {"preset": ("-", "o"), "midrail": ("--", "s")}
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    top = 0.0
    for corner in results:
        for mode in MODES:
            table = by_target(results[corner][mode])
            values = [table[ratio][0] for ratio in loop.RATIOS]
            top = max([top] + [value for value in values if value != NOT_LOCKED])
    ceiling = max(top, limit) * 1.1
    for corner in results:
        for mode in MODES:
            table = by_target(results[corner][mode])
            values = [table[ratio][0] for ratio in loop.RATIOS]
            line, marker = styles[mode]
            shown = [ceiling if value == NOT_LOCKED else value for value in values]
            axes.plot(list(loop.RATIOS), shown, line, marker=marker, markersize=4, color=colours.get(corner),
                      label=f"{corner}, {MODE_SHORT[mode]}")
            missed = [ratio for ratio, value in zip(loop.RATIOS, values) if value == NOT_LOCKED]
            if missed:
                axes.plot(missed, [ceiling] * len(missed), "x", color=colours.get(corner), markersize=9)
    axes.axhline(limit, color="tab:gray", linestyle=":", label=f"lock_time limit, {limit:.0f} ns")
    axes.set_ylim(0, ceiling * 1.05)
    axes.set_xlabel("ratio N (target)")
    axes.set_ylabel("lock time, worst start (ns)")
    axes.set_title(f"lock time from a ratio write, model (x: not locked in {cycles} cycles)", fontsize=10)
    axes.legend(fontsize=8, ncol=2, loc="lower right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("fits", help="bench model's run folder, holding one folder a corner (spec/model of a signoff run)")
    parser.add_argument("--out", default="build/lock_table/runs", help="folder for the Icarus runs")
    parser.add_argument("--doc", default="doc/lock_time.md")
    parser.add_argument("--plot", default="doc/lock_time.png")
    parser.add_argument("--source", default="", help="words that name the run the fits come from")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args()

    corners = [name for name in options.corners.split(",") if name]
    digest = bench_model.cells_digest(bench_model.FIT_CELLS)
    fits = {corner: corner_fit(Path(options.fits) / corner, digest) for corner in corners}
    cycles, _ = testbench_limit((ROOT / "tb" / "lock_tb.sv").read_text())
    state = git_state(ROOT)

    results = run_corners(fits, options.out)
    for corner in corners:
        check_against_row(corner, results[corner]["preset"], Path(options.fits) / corner, fits[corner])
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = usage.ru_utime + usage.ru_stime

    limit = row_limit((ROOT / "signoff" / "pll.limits.toml").read_text(), "lock_time")
    logic = bench_model.logic_parameters((ROOT / "rtl" / "pll_ctrl.sv").read_text())
    source = options.source or f"the run folder {options.fits}"
    command = shlex.join(["python3", "bench/lock_table.py", *sys.argv[1:]])
    Path(options.doc).write_text(document(results, fits, cycles, logic, source, command, state, cpu))
    plot(results, cycles, options.plot, limit)
    for corner in corners:
        for mode in MODES:
            start, end, value = worst_pair(results[corner][mode], mode == "preset")
            print(f"* {corner} {MODE_TITLES[mode]}: slowest {start} to {end}, {figure_text(value, cycles)} ns")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (TableError, measure.MeasureError, rnloop.RnLoopError, OSError, ValueError) as error:
        sys.exit(f"lock_table: {error}")
