"""Random jitter budget: device noise through the ring's impulse sensitivity and the loop."""

import math

import numpy as np

from model import loop

# Every spectrum is one-sided: phase in rad^2/Hz at the ring's frequency, time in s^2/Hz.
BOLTZMANN = 1.380649e-23
F_LOW = 100e3
F_HIGH = 125e6


class NoiseError(ValueError):
    pass


def _array(name, values, positive=False):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a non-empty list of numbers")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} must be positive")
    return values


def kick_steps(edges, kicks, settle=2):
    """Time shift of the edges at each kick (s), positive when the kick delays them.

    edges are the rising edges of one free-running transient with short charge kicks at the given
    times. A line is fitted to the edges between each pair of kicks, leaving settle edges after a
    kick for the amplitude to recover, and each shift is the jump of the line across its kick."""
    edges, kicks = _array("edges", edges), _array("kicks", kicks)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must rise")
    bounds = np.concatenate(([edges[0] - 1.0], kicks, [edges[-1] + 1.0]))
    lines = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        inside = edges[(edges > start) & (edges < stop)]
        inside = inside[settle:] if start > edges[0] - 1.0 else inside
        if inside.size < 3:
            raise NoiseError(f"{inside.size} settled edges between kicks at {start:g} and {stop:g} s, three needed")
        index = np.arange(inside.size)
        slope, offset = np.polyfit(index, inside, 1)
        lines.append((inside, slope, offset))
    shifts = []
    for kick, (before, slope_before, offset_before), (after, slope_after, offset_after) in zip(kicks, lines[:-1], lines[1:]):
        period = (slope_before + slope_after) / 2
        # extend the line before the kick to the first edge after it
        count = round((after[0] - before[0]) / period)
        shifts.append(offset_after - (offset_before + count * slope_before))
    return np.array(shifts)


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle (rad, 0 to 2 pi) after the last rising edge before it."""
    edges, kicks = _array("edges", edges), _array("kicks", kicks)
    index = np.searchsorted(edges, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= edges.size):
        raise NoiseError("every kick needs an edge before and after it")
    period = edges[index + 1] - edges[index]
    return 2 * math.pi * (kicks - edges[index]) / period


def sensitivity(shifts, charge, frequency):
    """Phase sensitivity of a node (rad/C) from the time shifts of kicks of the given charge.

    A kick that delays the edges retards the phase, so the sensitivity is -2 pi f shift / charge."""
    shifts = _array("shifts", shifts)
    if not math.isfinite(charge) or charge == 0:
        raise NoiseError("the kick charge must be a non-zero number")
    if not math.isfinite(frequency) or frequency <= 0:
        raise NoiseError("the frequency must be positive")
    return -2 * math.pi * frequency * shifts / charge


def ring_phase_noise(frequencies, sensitivities, currents):
    """Ring phase noise (rad^2/Hz) from one node's sensitivities and noise currents over the cycle.

    sensitivities holds h (rad/C) at K evenly spread phases, currents the node's noise current
    spectrum (A^2/Hz) at those phases over the frequencies, shape (K, len(frequencies)). The phase
    rate has the spectrum mean(h^2 S_i), so the phase has that over (2 pi f)^2."""
    frequencies = _array("frequencies", frequencies, positive=True)
    sensitivities = _array("sensitivities", sensitivities)
    currents = np.asarray(currents, float)
    if currents.shape != (sensitivities.size, frequencies.size) or not np.all(np.isfinite(currents)):
        raise NoiseError(f"currents must have shape {(sensitivities.size, frequencies.size)}")
    if np.any(currents < 0):
        raise NoiseError("a noise spectrum cannot be negative")
    rate = np.mean(sensitivities[:, None] ** 2 * currents, axis=0)
    return rate / (2 * math.pi * frequencies) ** 2


def control_phase_noise(frequencies, kvco, voltage):
    """Phase noise (rad^2/Hz) of a ring frequency-modulated by a noise voltage at vctl (V^2/Hz)."""
    frequencies = _array("frequencies", frequencies, positive=True)
    voltage = np.broadcast_to(np.asarray(voltage, float), frequencies.shape)
    return kvco ** 2 * voltage / frequencies ** 2


def resistor_to_vctl(case, frequencies):
    """Transfer from a voltage in series with R to vctl, the pump left open."""
    s = 2j * math.pi * np.asarray(frequencies, float)
    return case.c1 / (case.c1 + case.c2 + s * case.r * case.c1 * case.c2)


def output_jitter(case, frequencies, ring=None, control=None, reference=None, resistor=True, temperature=298.15,
                  f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter at the output (s) and each contribution's share, shaped by the loop.

    ring and control are phase spectra of the free-running ring (rad^2/Hz at its frequency), high-pass
    shaped by 1 / (1 + G). reference is a time spectrum at the PFD input (s^2/Hz), low-pass shaped by
    G / (1 + G). resistor adds the thermal noise of R. Integrated from f_low to f_high."""
    frequencies = _array("frequencies", frequencies, positive=True)
    if frequencies[0] > f_low or frequencies[-1] < f_high or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"the frequencies must rise and cover {f_low:g} to {f_high:g} Hz")
    gain = loop.open_loop(case, frequencies)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    f_out = case.ratio * case.f_ref
    to_time = 1 / (2 * math.pi * f_out) ** 2
    given = {"ring": (ring, high_pass * to_time), "control": (control, high_pass * to_time),
             "reference": (reference, low_pass)}
    parts = {}
    for name, (spectrum, shaping) in given.items():
        if spectrum is None:
            continue
        spectrum = np.asarray(spectrum, float)
        if spectrum.shape not in ((), frequencies.shape):
            raise NoiseError(f"the {name} spectrum has {spectrum.size} points for {frequencies.size} frequencies")
        parts[name] = spectrum * shaping
    if resistor:
        thermal = 4 * BOLTZMANN * temperature * case.r
        vctl = np.abs(resistor_to_vctl(case, frequencies)) ** 2 * thermal
        parts["resistor"] = control_phase_noise(frequencies, case.kvco, vctl) * high_pass * to_time
    if not parts:
        raise NoiseError("no noise source given")
    keep = (frequencies >= f_low) & (frequencies <= f_high)
    grid = np.unique(np.concatenate(([f_low], frequencies[keep], [f_high])))
    result = {}
    for name, spectrum in parts.items():
        spectrum = np.asarray(spectrum, float)
        if spectrum.shape != frequencies.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"the {name} spectrum is not a non-negative list over the frequencies")
        # spectra fall as a power of f, so integrate on a log scale
        values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(spectrum, 1e-300))))
        result[name] = float(np.trapezoid(values * grid, np.log(grid)))
    total = math.sqrt(sum(result.values()))
    return total, {name: math.sqrt(value) for name, value in result.items()}


def pump_reference(current_noise, icp, on_time, f_ref=loop.F_REF):
    """Time spectrum at the PFD input (s^2/Hz) from pump noise current (A^2/Hz) that flows only for
    on_time in each reference period, both sources on during the PFD's reset pulse."""
    current_noise = np.asarray(current_noise, float)
    if not 0 < on_time < 1 / f_ref:
        raise NoiseError("the on time must lie within one reference period")
    duty = on_time * f_ref
    return current_noise * duty / (icp * f_ref) ** 2


def edge_reference(jitter, f_ref=loop.F_REF):
    """Time spectrum at the PFD input (s^2/Hz) of white edge jitter (s rms) once a reference period."""
    if not math.isfinite(jitter) or jitter < 0:
        raise NoiseError("edge jitter must be a non-negative number")
    return np.asarray(jitter ** 2 / (f_ref / 2))
