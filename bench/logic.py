"""Runs the logic against the real-number models in Icarus, and the reset test."""

import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CASES = ["retarget", "preset_off", "out_of_range", "narrow", "write_busy", "write_calibration", "lor_calibration",
         "lor_convert", "lor_precharge", "lor_midlock", "lor_locked", "lor_aligned", "hole", "hole_stuck", "drift",
         "no_lock", "lol", "spread", "refused_calibration", "refused_frozen", "lor_random", "steady_error",
         "lol_relock", "lol_hold", "fine_tap", "lor_fine", "write_fine", "top_interval", "top_interval_far",
         "top_interval_kept", "bottom_interval", "bottom_interval_far", "bottom_interval_kept", "replicas_fast",
         "replicas_slow", "boost", "lor_boost", "write_boost", "boost_clean", "boost_max", "boost_min",
         "boost_broken_run"]

# watchdog edges on the reference edges, for the case that looks for a false loss of reference
ALIGNED = "wdog.period_ns 2.0\nwdog.phase_ns 1.0\n"

# R and C at 0.8, where the lock count sees the largest overshoot
SPREAD = "lf.rscale 0.8\nlf.cscale 0.8\n"

CASE_PARAMS = {"lor_aligned": ALIGNED, "spread": SPREAD, "replicas_fast": "fdc.offset 0.10\n",
               "replicas_slow": "fdc.offset -0.10\n"}

# Cases run on logic built with other parameters. With BOOST_CLEAN below BOOST_MIN, the boost's
# lower limit is what ends it on a loop that is clean early.
VARIANTS = {"boost_min": ".BOOST_CLEAN(4)"}

# Failed checks that are known and listed in signoff/pending, by case and the start of the message.
# None is listed on the present fit. A listed miss that no longer fails counts as a failure until it
# is taken off the list.
MISSES = {}

# every case runs on the fit that bench model wrote at tt, with its own values appended
FIT = ROOT / "model" / "fit_tt.params"

MODELS = ["model/model_file.sv", "model/pfd_model.sv", "model/cp_lf_model.sv", "model/ring_curve.sv", "model/ring_model.sv",
          "model/div_model.sv", "model/fdc_model.sv", "model/pre_model.sv", "model/obuf_model.sv",
          "model/wdog_model.sv"]

FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
FAIL = re.compile(r"^FAIL \S+ ns (\w+): (.+)$")
LOCK = re.compile(r"^LOCK (\w+) ratio=(\d+) preset=([01]) ns=([0-9.]+)$")
NOTE = re.compile(r"^NOTE (\w+) .+$")
RESULT = re.compile(r"^RESULT (\w+) checks=(\d+) failures=(\d+) lock_worst_ns=([0-9.]+)$")
UNKNOWN = re.compile(r"^UNKNOWN \S+ .+$")
RESET = re.compile(r"^RESET unknown_outputs=(\d+)$")
RESET_FAIL = re.compile(r"^RESET FAIL (.+)$")


class BenchError(RuntimeError):
    pass


def parse_case(name, text, misses=()):
    """Checks, failures and preset lock times (ns) of one case's output; raises on anything odd.

    A failed check whose message starts with an entry of misses is a listed miss and is not counted
    as a failure. Every entry must match exactly one failed check, or it counts as a failure."""
    fails, locks, result, missed = 0, [], None, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line) or NOTE.match(line):
            continue
        if match := FAIL.match(line):
            if match[1] != name:
                raise BenchError(f"{name}: failure line of case {match[1]}")
            listed = [miss for miss in misses if match[2].startswith(miss)]
            if listed:
                missed.append(listed[0])
            else:
                fails += 1
        elif match := LOCK.match(line):
            if match[1] != name:
                raise BenchError(f"{name}: lock line of case {match[1]}")
            if match[3] == "1":
                locks.append(float(match[4]))
        elif match := RESULT.match(line):
            if result is not None or match[1] != name:
                raise BenchError(f"{name}: unexpected result line: {line}")
            result = (int(match[2]), int(match[3]))
        else:
            raise BenchError(f"{name}: unparsed line: {line}")
    if result is None:
        raise BenchError(f"{name}: no result line")
    checks, failures = result
    if failures != fails + len(missed):
        raise BenchError(f"{name}: {failures} failures reported against {fails + len(missed)} FAIL lines")
    if checks == 0:
        raise BenchError(f"{name}: no check ran")
    stale = [miss for miss in misses if missed.count(miss) != 1]
    return {"checks": checks, "failures": fails + len(stale), "locks": locks, "missed": sorted(set(missed) - set(stale)),
            "stale": stale}


def parse_reset(text):
    """Number of output and flip-flop bits ever unknown in the reset test; raises on anything odd."""
    listed, count = 0, None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if UNKNOWN.match(line):
            listed += 1
        elif match := RESET_FAIL.match(line):
            raise BenchError(f"reset: {match[1]}")
        elif match := RESET.match(line):
            if count is not None:
                raise BenchError("reset: two result lines")
            count = int(match[1])
        else:
            raise BenchError(f"reset: unparsed line: {line}")
    if count is None:
        raise BenchError("reset: no result line")
    if count != listed:
        raise BenchError(f"reset: {count} unknown outputs reported against {listed} listed")
    return count


def worst_lock(results):
    """Longest preset lock time over the cases (ns)."""
    times = [time for result in results for time in result["locks"]]
    if not times:
        raise BenchError("no preset lock time in any case")
    return max(times)


def run(command, folder):
    done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or done.stderr.strip():
        raise BenchError(f"{' '.join(command)} failed ({done.returncode}): {done.stderr.strip()[:2000]}")
    return done.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(ROOT / path) for path in MODELS + ["rtl/pll_ctrl.sv", "tb/pll_tb.sv"]]
    run(["iverilog", "-g2012", "-o", "pll_tb.vvp", *sources], folder)
    for name, parameters in VARIANTS.items():
        run(["iverilog", "-g2012", f"-DLOGIC_PARAMS={parameters}", "-o", f"pll_tb_{name}.vvp", *sources], folder)
    run(["iverilog", "-g2012", "-o", "reset_test.vvp", str(ROOT / "rtl/pll_ctrl.sv"),
         str(ROOT / "tb/reset_test.sv")], folder)

    fit = FIT.read_text().rstrip("\n") + "\n"

    def one(name):
        params = folder / f"{name}.params"
        params.write_text(fit + CASE_PARAMS.get(name, ""))
        image = f"pll_tb_{name}.vvp" if name in VARIANTS else "pll_tb.vvp"
        text = run(["vvp", "-n", image, f"+case={name}", f"+model_params={params.name}"], folder)
        (folder / f"{name}.log").write_text(text)
        return parse_case(name, text, MISSES.get(name, ()))

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, CASES))
    unknown = parse_reset(run(["vvp", "-n", "reset_test.vvp"], folder))

    for name, result in zip(CASES, results):
        print(f"{name}: {result['checks']} checks, {result['failures']} failed", file=sys.stderr)
        for miss in result["missed"]:
            print(f"{name}: listed miss: {miss}", file=sys.stderr)
        for miss in result["stale"]:
            print(f"{name}: listed miss did not fail exactly once, take it off the list: {miss}", file=sys.stderr)
    print(f"failures = {sum(result['failures'] for result in results)}")
    print(f"listed_misses = {sum(len(result['missed']) for result in results)}")
    print(f"unknown_outputs = {unknown}")
    print(f"lock_ns_worst = {worst_lock(results):.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
