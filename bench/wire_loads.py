"""Every bench figure at 1x and 2x wire load, from one `signoff sim` sweep of cwire, as doc/wire_loads.md."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
BASE_CWIRE = 0.15e-15
CORNERS = ("tt", "ss", "ff")

# converter and precharge path first, then the ring, divider, output, detector, loop and noise
BENCH_ORDER = ("preset", "pre", "ring", "div", "obuf", "pfdcp", "loop", "model", "noise")
FIRST_FIGURES = {"ring": ("window_margin_pct", "window_worst_ratio")}

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FOLDER = re.compile(r"^(tt|ss|ff)_cwire_(\S+)$")
ERROR = re.compile(r"^error: (.+)$", re.M)
# a run that stopped keeps its error under this key in place of figures
FAILED = "failed"


def parse_figures(text):
    """{name: value} of every "name = number" line a bench printed; a value that is not a number fails."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise measure.MeasureError(f"figure {found[1]} is not a number: {found[2]!r}") from None
        if not math.isfinite(value):
            raise measure.MeasureError(f"figure {found[1]} is {found[2]}")
        figures[found[1]] = value
    return figures


def collect(spec_folder, benches=()):
    """{(bench, corner, scale): figures} from a sweep's spec/ folder; scale is cwire over 0.15 fF.

    Each of benches must have run at every corner and both loads."""
    runs = {}
    for log in sorted(Path(spec_folder).glob("*/*/command.log")):
        found = FOLDER.match(log.parent.name)
        if not found:
            raise measure.MeasureError(f"{log.parent} is not a corner and cwire folder")
        scale = round(float(found[2]) / BASE_CWIRE, 3)
        text = log.read_text()
        figures = parse_figures(text)
        if not figures:
            stopped = ERROR.search(text)
            if not stopped:
                raise measure.MeasureError(f"{log} holds no figure and no error")
            figures = {FAILED: stopped[1].strip()}
        runs[(log.parent.parent.name, found[1], scale)] = figures
    if not runs:
        raise measure.MeasureError(f"no bench run under {spec_folder}")
    for bench, corner in {(bench, corner) for bench, corner, _ in runs} | {(b, c) for b in benches for c in CORNERS}:
        for scale in (1.0, 2.0):
            if (bench, corner, scale) not in runs:
                raise measure.MeasureError(f"{bench} at {corner} has no run at {scale:g}x")
    return runs


def bounds(limits_text):
    """[(row, bench, figure, min, max, corners)] of every bounded row in the limits file."""
    rows = []
    for entry in tomllib.loads(limits_text).get("spec", []):
        bench, _, figure = entry["figure"].partition(".")
        if "min" in entry or "max" in entry:
            rows.append((entry["name"], bench, figure, entry.get("min"), entry.get("max"), entry.get("corners")))
    return rows


def margin(value, low, high):
    """Distance from the nearer bound, negative when the value is outside."""
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides)


def row_table(runs, rows):
    """Rows of the specification at 1x and 2x, with the margin at each, converter path first, and
    [(change of margin over the bound, row, corner)]."""
    lines = ["| Row | Corner | 1x | 2x | Margin 1x | Margin 2x | Change |", "|---|---|---|---|---|---|---|"]
    order = {bench: index for index, bench in enumerate(BENCH_ORDER)}
    moves = []
    for name, bench, figure, low, high, corners in sorted(rows, key=lambda row: order.get(row[1], len(order))):
        for corner in corners or CORNERS:
            if (bench, corner, 1.0) not in runs:
                continue
            pair = [runs[(bench, corner, scale)] for scale in (1.0, 2.0)]
            if any(FAILED in run for run in pair):
                shown = [f"stopped ({run[FAILED]})" if FAILED in run else f"{run.get(figure)}" for run in pair]
                lines.append(f"| {name} | {corner} | {shown[0]} | {shown[1]} | | | |")
                continue
            one, two = pair[0].get(figure), pair[1].get(figure)
            if one is None or two is None:
                raise measure.MeasureError(f"{bench} at {corner} did not print {figure}")
            before, after = margin(one, low, high), margin(two, low, high)
            scale = max(abs(bound) for bound in (low, high) if bound is not None) or 1.0
            moves.append(((after - before) / scale, name, corner))
            lines.append(f"| {name} | {corner} | {one:g} | {two:g} | {before:.4g} | {after:.4g} | {after - before:+.4g} |")
    return lines, moves


def figure_table(runs):
    """Every figure of every bench at 1x and 2x, by bench and corner."""
    lines = ["| Bench | Figure | Corner | 1x | 2x | Change |", "|---|---|---|---|---|---|"]
    benches = sorted({bench for bench, _, _ in runs},
                     key=lambda bench: (BENCH_ORDER.index(bench) if bench in BENCH_ORDER else len(BENCH_ORDER), bench))
    for bench in benches:
        corners = [corner for corner in CORNERS if (bench, corner, 1.0) in runs]
        names = []
        for corner in corners:
            for scale in (1.0, 2.0):
                names += [name for name in runs[(bench, corner, scale)] if name not in names and name != FAILED]
        first = [name for name in FIRST_FIGURES.get(bench, ()) if name in names]
        for name in first + [name for name in names if name not in first]:
            for corner in corners:
                one, two = runs[(bench, corner, 1.0)].get(name), runs[(bench, corner, 2.0)].get(name)
                if one is None or two is None:
                    lines.append(f"| {bench} | {name} | {corner} | {one if one is not None else 'not printed'} | "
                                 f"{two if two is not None else 'not printed'} | |")
                    continue
                change = f"{(two - one) / abs(one) * 100:+.2f} %" if one else f"{two - one:+g}"
                lines.append(f"| {bench} | {name} | {corner} | {one:g} | {two:g} | {change} |")
    return lines


def report(runs, limits_text, run_name):
    """The text of doc/wire_loads.md."""
    texts = [limits_text] if isinstance(limits_text, str) else limits_text
    rows, moves = row_table(runs, [row for text in texts for row in bounds(text)])
    worst = sorted(moves)[:3]
    stopped = [f"* {bench} at {corner}, {scale:g}x: {figures[FAILED]}" for (bench, corner, scale), figures in sorted(runs.items())
               if FAILED in figures]
    text = ["# Wire loads doubled", "",
            "Generated by bench/wire_loads.py from " + run_name + ". Every net's `cwire` is 0.15 fF at 1x and",
            "0.30 fF at 2x, set through `signoff sim --at cwire=...`; everything else is as at each corner.",
            "All figures are from the schematic (pre-layout). A margin is the distance from the row's nearer",
            "bound in the row's unit, negative when the row fails.", "",
            "The margins that shrink most at 2x, as a share of the row's bound: " +
            "; ".join(f"{name} at {corner} ({change * 100:+.2f} % of the bound)" for change, name, corner in worst) + ".", "",
            "## Runs that stopped", "", *(stopped or ["None."]), "",
            "## Rows of the specification and of the project", "", *rows, "", "## Every figure of each bench", "", *figure_table(runs), ""]
    return "\n".join(text)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the spec/ folder of a signoff sim sweep over cwire")
    parser.add_argument("output")
    parser.add_argument("--benches", required=True, help="benches that must have run, with spaces between them")
    parser.add_argument("--run", help="the runs that made the folder, where they are more than one make wires")
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "spice", "bench"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    run_name = f"`make wires` on {commit}" + (" with uncommitted changes in spice/ or bench/" if dirty else "")
    runs = collect(args.spec_folder, args.benches.split())
    limits = [(ROOT / "signoff" / name).read_text() for name in ("pll.limits.toml", "pll.toml")]
    Path(args.output).write_text(report(runs, limits, args.run or run_name))


if __name__ == "__main__":
    main()
