"""Bench pre: precharge to every tap from both ends of the control range, and the off-state leakage."""

import resource
import sys

import measure
import precharge
import spice

# ends of the control range at 0.70 V, scaled with the supply like the taps
STARTS = (0.20, 0.50)


def starts(vdd):
    """Start voltages of the runs at supply vdd."""
    return [end * vdd / 0.70 for end in STARTS]


def main():
    here = spice.corner()
    folder = spice.workdir("pre")
    errors, times, ladder = {}, {}, []

    # every tap from both ends
    for sel in precharge.CODES:
        level = precharge.tap_level(sel, here["vdd"])
        for end, start in zip(STARTS, starts(here["vdd"])):
            label = f"sel {sel} ({precharge.tap_node(sel)}) from {start:.3f} V"
            run = folder / f"sel{sel}_{int(end * 100)}"
            run.mkdir(exist_ok=True)
            result = precharge.precharge(sel, start, start, name="precharge", folder=run)
            if not result["done"]:
                raise measure.MeasureError(f"{label}: done never asserted")
            errors[label] = (result["level"] - level) * 1e3
            times[label] = result["time_ns"]
            ladder.append(result["ladder_ua"])
            print(f"# {label}: settles at {result['level']:.4f} V against {level:.4f} V, {result['time_ns']:.1f} ns, "
                  f"step {result['step_ps']} ps",
                  file=sys.stderr)

    worst_label, _ = measure.worst({label: abs(value) for label, value in errors.items()})
    slowest_label, slowest = measure.worst(times)
    leak, _ = precharge.leakage(folder=folder / "leakage")

    print(f"# worst error at {worst_label}, slowest at {slowest_label}", file=sys.stderr)
    print(f"err_mv = {errors[worst_label]:.2f}")
    print(f"err_abs_mv = {abs(errors[worst_label]):.2f}")
    print(f"time_ns = {slowest:.2f}")
    print(f"leak_na = {leak * 1e9:.3f}")
    print(f"ladder_ua = {max(ladder):.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, OSError, ValueError) as error:
        spice.fail(str(error))
