"""Plot the noise bench's output phase noise by source from the spectra it wrote in its run folder."""

import math
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SPECTRA = "phase_noise.txt"
F_LOW, F_HIGH = 10e3, 125e6
BAND = (100e3, 125e6)
LABELS = {"ring": "ring cells, output devices", "header": "ring cells, headers", "control": "ring bias (vco_bias)",
          "resistor": "filter R", "pump": "pump", "pfd": "detector", "div": "divider", "refbuf": "reference buffer",
          "total": "total",
          "free_ring": "free-running ring"}


def read_spectra(path):
    """(header lines, frequencies, {source: one-sided phase spectrum rad^2/Hz}) from the bench's file."""
    text = Path(path).read_text()
    header = [line[1:].strip() for line in text.splitlines() if line.startswith("#")]
    rows = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if len(rows) < 3 or rows[0][0] != "frequency":
        raise ValueError(f"{path}: no frequency column or too few rows")
    names = rows[0][1:]
    if "total" not in names or len(set(names)) != len(names):
        raise ValueError(f"{path}: the columns lack a total or repeat a name")
    try:
        values = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if values.ndim != 2 or values.shape[1] != len(names) + 1:
        raise ValueError(f"{path}: a row has the wrong number of columns")
    frequencies = values[:, 0]
    if not np.all(np.isfinite(values)) or np.any(values[:, 1:] < 0) or np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"{path}: a value is negative or not a number, or the frequencies do not rise")
    if frequencies[0] > F_LOW or frequencies[-1] < F_HIGH:
        raise ValueError(f"{path}: the spectra do not cover {F_LOW:g} to {F_HIGH:g} Hz")
    return header, frequencies, {name: values[:, index + 1] for index, name in enumerate(names)}


def dbc(spectrum):
    """Single-sideband phase noise in dBc/Hz of a one-sided phase spectrum."""
    return 10 * np.log10(np.maximum(spectrum, 1e-300) / 2)


def main(folder, output, title):
    header, frequencies, spectra = read_spectra(Path(folder) / SPECTRA)
    keep = (frequencies >= F_LOW) & (frequencies <= F_HIGH)
    figure, axes = plt.subplots(figsize=(7.2, 4.8), dpi=100)
    for name, spectrum in spectra.items():
        style = {"total": dict(color="black", linewidth=2), "free_ring": dict(color="gray", linestyle=":")}
        axes.semilogx(frequencies[keep], dbc(spectrum[keep]), label=LABELS.get(name, name), **style.get(name, {}))
    axes.axvspan(*BAND, color="tab:green", alpha=0.07, label="jitter band")
    axes.set_xlim(F_LOW, F_HIGH)
    # the free ring rises far above the locked spectra at low offsets, so the total sets the scale
    top = math.ceil(dbc(spectra["total"][keep]).max() / 10) * 10 + 10
    axes.set_ylim(top - 70, top)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise at the output (dBc/Hz)")
    axes.set_title("\n".join(textwrap.wrap(title, 90)), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower center", fontsize=8, ncol=3)
    footer = f"{header[0]}; " if header else ""
    figure.text(0.01, 0.01, f"{footer}plotted by bench/plot_noise.py from the run's {SPECTRA}", fontsize=6, color="gray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_noise.py RUN_FOLDER OUTPUT.png TITLE")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
