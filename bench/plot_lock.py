"""Plot the lock transient of a loop run: edge error and control voltage against time."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402
import measure  # noqa: E402


def main(folder, output, title):
    data = measure.load(Path(folder) / "wave.txt")
    time = data["time"]
    half = data["v(ref)"].max() / 2
    reference = measure.crossings(time, data["v(ref)"], half)
    feedback = measure.crossings(time, data["v(fb)"], half)
    # only the edges from the first one the released detector compares count
    reference = reference[(reference > loop.SETTLE_JUDGED - 0.5e-9) & (reference < time[-1] - 1e-9)]
    errors = measure.phase_errors(reference, feedback)

    falls = measure.crossings(time, data["v(boost)"], half, rising=False)
    if falls.size != 1:
        raise measure.MeasureError(f"the boost falls {falls.size} times in the run, once expected")
    boost_end = falls[0]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(reference * 1e9, errors * 1e12, ".-", markersize=3)
    top.axhspan(-25, 25, color="tab:green", alpha=0.2, label="lock_typical limit")
    top.set_ylabel("fb - ref edge (ps)")
    top.set_ylim(min(-200, errors.min() * 1e12 * 1.05), max(200, errors.max() * 1e12 * 1.05))
    top.set_title(title)
    bottom.plot(time * 1e9, data["v(vctl)"] * 1e3, label="vctl")
    bottom.plot(time * 1e9, data["v(vz)"] * 1e3, label="vz")
    for axes in (top, bottom):
        axes.axvline(boost_end * 1e9, color="tab:gray", linestyle=":", label="end of boost" if axes is top else None)
    top.legend(loc="upper right")
    bottom.set_ylabel("mV")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png TITLE")
    main(*sys.argv[1:])
