"""Takes pll_ctrl through the stock OpenROAD flow on asap7, then times the routed block at both corners."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "pll_ctrl"
DERATE = 0.05

TIMING = """\
foreach lib {{{libs}}} {{ read_liberty $lib }}
read_verilog {results}/6_final.v
link_design {design}
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1
set_timing_derate -early {early}
set_timing_derate -late {late}
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
puts "== setup path"
report_checks -path_delay max -digits 1
puts "== hold path"
report_checks -path_delay min -digits 1
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.M)
START = re.compile(r"^Startpoint: (\S+)", re.M)
END = re.compile(r"^Endpoint: (\S+)", re.M)
PATH_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((?:MET|VIOLATED)\)$", re.M)
AREA = "finish__design__instance__area__stdcell"


class FlowError(RuntimeError):
    pass


def parse_slacks(text):
    """Setup and hold slack (ps) from OpenSTA's report_worst_slack lines; each must appear once."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FlowError(f"two worst {kind} slacks")
        try:
            found[kind] = float(value)
        except ValueError as error:
            raise FlowError(f"unreadable {kind} slack {value!r}") from error
    if set(found) != {"max", "min"}:
        raise FlowError(f"missing slack: found {sorted(found)}")
    if re.search(r"^Error", text, re.M):
        raise FlowError("OpenSTA reported an error")
    return found["max"], found["min"]


def worst_path(section):
    """Slack (ps), start and end point of the path with the least slack in one report_checks output,
    which holds one path for each path group."""
    paths = []
    for block in section.split("Startpoint: ")[1:]:
        block = "Startpoint: " + block
        start, end, slack = START.search(block), END.search(block), PATH_SLACK.findall(block)
        if not start or not end or len(slack) != 1:
            raise FlowError(f"path report without one start point, end point and slack: {block[:200]!r}")
        paths.append((float(slack[0]), start[1], end[1]))
    if not paths:
        raise FlowError("no path in the report")
    return min(paths)


def parse_paths(text):
    """Worst setup path and worst hold path as (slack, start, end), from the marked reports."""
    found = {}
    for kind in ("setup", "hold"):
        sections = text.split(f"== {kind} path\n")
        if len(sections) != 2:
            raise FlowError(f"{len(sections) - 1} {kind} path reports")
        found[kind] = worst_path(re.split(r"^== ", sections[1], flags=re.M)[0])
    return found["setup"], found["hold"]


def parse_area(text):
    """Standard-cell area of the finished block without fill (um2), from the flow's final metrics."""
    def pairs(items):
        keys = [key for key, _ in items]
        if keys.count(AREA) > 1:
            raise FlowError(f"final metrics hold {AREA} twice")
        return dict(items)

    try:
        metrics = json.loads(text, object_pairs_hook=pairs)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics unreadable: {error}") from error
    value = metrics.get(AREA)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
        raise FlowError(f"final metrics hold no cell area ({value!r})")
    return float(value)


def parse_violations(text):
    """Routing violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics unreadable: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics hold no violation count ({value!r})")
    return value


def make(arguments, folder, log):
    # one thread unless told otherwise, since the run is held to CPU time and two threads give the same layout
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=os.environ.get("NUM_CORES", "1"))
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"),
               f"DESIGN_CONFIG={folder / 'design' / 'config.mk'}", f"WORK_HOME={folder / 'work'}", *arguments]
    with open(log, "w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise FlowError(f"make {' '.join(arguments)} failed ({done.returncode}), see {log}")
    return Path(log).read_text()


def library_files(folder, corner):
    text = make(["-s", f"print-{corner}_LIB_FILES"], folder, folder / f"print_{corner}.log")
    match = re.search(rf"^{corner}_LIB_FILES: (.+)$", text, re.M)
    if not match or not match[1].split():
        raise FlowError(f"no {corner} Liberty files from the flow")
    return match[1].split()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "flow")).resolve()
    if (folder / "work").exists():
        shutil.rmtree(folder / "work")
    design = folder / "design"
    design.mkdir(parents=True, exist_ok=True)
    for source in ("rtl/pll_ctrl.sv", "flow/config.mk", "flow/constraint.sdc"):
        shutil.copy(ROOT / source, design)

    make([], folder, folder / "flow.log")
    base = folder / "work" / "{}" / "asap7" / DESIGN / "base"
    results = Path(str(base).format("results"))
    logs = Path(str(base).format("logs"))
    violations = parse_violations((logs / "5_2_route.json").read_text())
    area = parse_area((logs / "6_report.json").read_text())

    setups, holds = [], []
    for corner in ("SLOW", "FAST"):
        script = folder / f"timing_{corner.lower()}.tcl"
        script.write_text(TIMING.format(libs=" ".join(library_files(folder, corner)), results=results,
                                        design=DESIGN, early=1 - DERATE, late=1 + DERATE))
        done = subprocess.run(["sta", "-no_init", "-exit", str(script)], cwd=folder, capture_output=True, text=True)
        (folder / f"timing_{corner.lower()}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise FlowError(f"OpenSTA failed at the {corner.lower()} corner ({done.returncode})")
        setup, hold = parse_slacks(done.stdout)
        paths = parse_paths(done.stdout)

        # the paths are printed with one decimal, the worst slacks with two
        for kind, worst, (slack, start, end) in zip(("setup", "hold"), (setup, hold), paths):
            if abs(slack - worst) > 0.06:
                raise FlowError(f"worst {kind} path at {slack} ps against a worst slack of {worst} ps")
            print(f"* {corner.lower()} {kind}: {worst:.1f} ps from {start} to {end}")
        setups.append(setup)
        holds.append(hold)

    print(f"violations = {violations}")
    print(f"cell_area_um2 = {area:.2f}")
    print(f"setup_slack_ps = {min(setups):.1f}")
    print(f"hold_slack_ps = {min(holds):.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
