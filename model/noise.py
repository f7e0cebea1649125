"""Random jitter budget: device noise through impulse sensitivities and the loop."""

import math

import numpy as np

from model import loop

# Every spectrum is one-sided: phase in rad^2/Hz at the ring's frequency, time in s^2/Hz.
BOLTZMANN = 1.380649e-23
F_LOW = 100e3
F_HIGH = 125e6
GAP_LIMIT = 1.5
CHECK_SCALE = 4.0
RATIO_TOLERANCE = 0.1
MISFIT_LIMIT = 0.15
FLICKER_FIT = 0.05
WEIGHTING = ("flicker weighted by the square of the sensitivity's DC part (Hajimiri and Lee), "
             "white noise by its mean square")


class NoiseError(ValueError):
    pass


def _array(name, values, positive=False):
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{name} must be a non-empty list of numbers")
    if positive and np.any(values <= 0):
        raise NoiseError(f"{name} must be positive")
    return values


# ---- kicks ----

def kick_steps(edges, kicks, settle=1, count=2):
    """Time shift of the edges at each kick (s), positive when the kick delays them.

    edges are the rising edges of one free-running transient with short charge kicks at the given
    times. Around each kick, count edges before it and count edges after it are fitted with one
    common period and an offset on each side, and the shift is the difference of the offsets. The
    first settle edges after a kick (a number, or one a kick) are left out, since its charge may
    still be arriving. Equal counts on both sides cancel a steady drift of the period."""
    edges, kicks = _array("edges", edges), _array("kicks", kicks)
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise NoiseError("edges and kicks must rise")
    settle = np.broadcast_to(np.asarray(settle), kicks.shape)
    if count < 2 or np.any(settle < 0) or not np.issubdtype(settle.dtype, np.integer):
        raise NoiseError("a fit needs two edges a side and a whole, non-negative number of settling edges")
    index = np.arange(edges.size)
    bounds = np.concatenate(([-math.inf], kicks, [math.inf]))
    shifts = []
    for number, kick in enumerate(kicks):
        before = index[(edges > bounds[number]) & (edges < kick)]
        if number > 0:
            before = before[settle[number - 1]:]
        before = before[-count:]
        after = index[(edges > kick) & (edges < bounds[number + 2])][settle[number]:settle[number] + count]
        if before.size < count or after.size < count:
            raise NoiseError(f"kick at {kick:g} s has {before.size} settled edges before and {after.size} after, "
                             f"{count} needed on each side")
        rows = np.concatenate((before, after))
        design = np.zeros((rows.size, 3))
        design[:count, 0] = 1
        design[count:, 1] = 1
        design[:, 2] = rows
        solution = np.linalg.lstsq(design, edges[rows], rcond=None)[0]
        shifts.append(solution[1] - solution[0])
    return np.array(shifts)


def kick_phases(edges, kicks):
    """Phase of each kick in the cycle (rad, 0 to 2 pi) after the last rising edge before it."""
    edges, kicks = _array("edges", edges), _array("kicks", kicks)
    index = np.searchsorted(edges, kicks) - 1
    if np.any(index < 0) or np.any(index + 1 >= edges.size):
        raise NoiseError("every kick needs an edge before and after it")
    period = edges[index + 1] - edges[index]
    return 2 * math.pi * (kicks - edges[index]) / period


def kick_times(start, period, count, every, span=1.0):
    """Kick times: one every `every` periods and a share of span cycles later each time, so that
    count kicks walk once through span cycles of the given (measured) period."""
    if not (math.isfinite(period) and period > 0 and count >= 1 and every >= 1 and 0 < span <= 1):
        raise NoiseError("kick times need a positive period, count, spacing and span")
    return start + np.arange(count) * (every + span / count) * period


def largest_gap(phases, span=2 * math.pi):
    """Largest gap between neighbouring phases around a cycle of span (rad), over the mean gap."""
    phases = np.sort(np.mod(_array("phases", phases), span))
    gaps = np.diff(np.concatenate((phases, [phases[0] + span])))
    return float(np.max(gaps) / (span / phases.size))


def check_spread(phases, span=2 * math.pi, limit=GAP_LIMIT):
    """The largest gap over the mean; fails when it is over limit, as for kicks that bunch up."""
    ratio = largest_gap(phases, span)
    if ratio > limit:
        raise NoiseError(f"the kicks' largest phase gap is {ratio:.2f} times the mean, over {limit:g}")
    return ratio


def periodic_interp(phases, values, at, span=2 * math.pi):
    """Values at phases `at`, linearly interpolated around a cycle of span from samples at phases."""
    phases, values = _array("phases", phases), _array("values", values)
    if phases.size != values.size:
        raise NoiseError("phases and values differ in length")
    phases = np.mod(phases, span)
    order = np.argsort(phases)
    x, y = phases[order], values[order]
    x = np.concatenate(([x[-1] - span], x, [x[0] + span]))
    y = np.concatenate(([y[-1]], y, [y[0]]))
    return np.interp(np.mod(np.asarray(at, float), span), x, y)


def linearity(phases, shifts, check_phases, check_shifts, span=2 * math.pi):
    """(ratio, misfit) of the shifts of a larger kick against those of the main kick, the latter
    interpolated to the larger kick's phases: the least-squares ratio and the rms misfit left over
    the rms of the larger shifts."""
    check_shifts = _array("check shifts", check_shifts)
    expected = periodic_interp(phases, shifts, check_phases, span)
    if not np.any(expected):
        raise NoiseError("the main kicks moved no edge")
    ratio = float(np.sum(expected * check_shifts) / np.sum(expected ** 2))
    misfit = float(np.sqrt(np.mean((check_shifts - ratio * expected) ** 2) / np.mean(check_shifts ** 2)))
    return ratio, misfit


def check_linear(ratio, misfit, scale=CHECK_SCALE, tolerance=RATIO_TOLERANCE, limit=MISFIT_LIMIT):
    """Fails unless kicks of scale times the charge moved the edges scale times as far, within
    tolerance of it, and left a misfit under limit."""
    if not (math.isfinite(ratio) and math.isfinite(misfit)):
        raise NoiseError("the kicks' ratio or misfit is not a number")
    if abs(ratio / scale - 1) > tolerance or misfit > limit:
        raise NoiseError(f"{scale:g} times the charge moved the edges {ratio:.2f} times as far, misfit {misfit:.0%}, "
                         "so the response is not linear")
    return ratio


def sensitivity(shifts, charge, frequency):
    """Phase sensitivity of a node (rad/C) from the time shifts of kicks of the given charge.

    A kick that delays the edges retards the phase, so the sensitivity is -2 pi f shift / charge."""
    shifts = _array("shifts", shifts)
    if not math.isfinite(charge) or charge == 0:
        raise NoiseError("the kick charge must be a non-zero number")
    if not math.isfinite(frequency) or frequency <= 0:
        raise NoiseError("the frequency must be positive")
    return -2 * math.pi * frequency * shifts / charge


# ---- device spectra ----

def split_flicker(frequencies, spectrum, tolerance=FLICKER_FIT, f_max=math.inf):
    """(white, flicker) of a current spectrum taken as white + flicker / f up to f_max: A^2/Hz and A^2.

    Fails when the fit misses a point there by more than tolerance of the spectrum, since a device
    whose flicker does not fall as 1 / f would be weighted wrongly."""
    frequencies = _array("frequencies", frequencies, positive=True)
    spectrum = _array("spectrum", spectrum)
    if spectrum.size != frequencies.size:
        raise NoiseError("a spectrum needs one point at each frequency")
    if np.any(spectrum < 0):
        raise NoiseError("a noise spectrum cannot be negative")
    keep = frequencies <= f_max
    frequencies, spectrum = frequencies[keep], spectrum[keep]
    if frequencies.size < 3:
        raise NoiseError(f"a spectrum needs three points or more up to {f_max:g} Hz")
    if not np.any(spectrum > 0):
        return 0.0, 0.0
    # relative weights, so the white floor counts as much as the flicker end
    weight = 1 / np.maximum(spectrum, np.max(spectrum) * 1e-12)
    design = np.column_stack((np.ones_like(frequencies), 1 / frequencies)) * weight[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, spectrum * weight, rcond=None)
    white, flicker = max(white, 0.0), max(flicker, 0.0)
    misfit = np.max(np.abs(white + flicker / frequencies - spectrum) * weight)
    if misfit > tolerance:
        raise NoiseError(f"a spectrum misses white + flicker / f by {misfit:.1%}")
    return float(white), float(flicker)


def rate_spectrum(frequencies, sensitivities, white, flicker):
    """Spectrum of the phase rate ((rad/s)^2/Hz) from one device whose noise current has white
    (A^2/Hz) and flicker (A^2, over f) parts at K evenly spread phases, with the sensitivity there
    (rad/C). White noise counts with the mean of h^2 S, flicker with the square of the mean of
    h sqrt(S), the DC part of the sensitivity that the noise itself modulates."""
    frequencies = _array("frequencies", frequencies, positive=True)
    sensitivities = _array("sensitivities", sensitivities)
    white, flicker = _array("white", white), _array("flicker", flicker)
    if not white.size == flicker.size == sensitivities.size:
        raise NoiseError("sensitivities and spectra differ in their number of phases")
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise spectrum cannot be negative")
    spread = np.mean(sensitivities ** 2 * white)
    dc = np.mean(sensitivities * np.sqrt(flicker))
    return spread + dc ** 2 / frequencies


def phase_from_rate(frequencies, rate):
    """Phase spectrum (rad^2/Hz) of a phase rate spectrum."""
    frequencies = _array("frequencies", frequencies, positive=True)
    return np.asarray(rate, float) / (2 * math.pi * frequencies) ** 2


def control_phase_noise(frequencies, kvco, voltage):
    """Phase noise (rad^2/Hz) of a ring frequency-modulated by a noise voltage at vctl (V^2/Hz)."""
    frequencies = _array("frequencies", frequencies, positive=True)
    voltage = np.broadcast_to(np.asarray(voltage, float), frequencies.shape)
    return kvco ** 2 * voltage / frequencies ** 2


def resistor_to_vctl(case, frequencies):
    """Transfer from a voltage in series with R to vctl, the pump left open."""
    s = 2j * math.pi * np.asarray(frequencies, float)
    return case.c1 / (case.c1 + case.c2 + s * case.r * case.c1 * case.c2)


def resistor_phase_noise(case, frequencies, temperature):
    """Phase noise of the free ring (rad^2/Hz) from the thermal noise of R, through the filter."""
    thermal = 4 * BOLTZMANN * temperature * case.r
    vctl = np.abs(resistor_to_vctl(case, frequencies)) ** 2 * thermal
    return control_phase_noise(frequencies, case.kvco, vctl)


# ---- edges at the detector ----

def pump_reference(frequencies, white, flicker, icp, on_time, f_ref=loop.F_REF):
    """Time spectrum at the detector's input (s^2/Hz) from pump noise that flows only for on_time
    in each reference period, both sources on during the reset pulse.

    white is the pump's spectrum less its flicker (A^2/Hz, a number or one a frequency), flicker
    its 1 / f part (A^2). The gate's mean square, its duty, weights the white part; its DC part, the
    duty again, weights flicker, so flicker counts with the duty squared."""
    frequencies = _array("frequencies", frequencies, positive=True)
    white = np.broadcast_to(np.asarray(white, float), frequencies.shape)
    if not 0 < on_time < 1 / f_ref:
        raise NoiseError("the on time must lie within one reference period")
    if np.any(white < 0) or flicker < 0 or not (np.all(np.isfinite(white)) and math.isfinite(flicker)):
        raise NoiseError("pump noise must be non-negative")
    duty = on_time * f_ref
    return (white * duty + flicker * duty ** 2 / frequencies) / (icp * f_ref) ** 2


def edge_reference(frequencies, windows, sensitivities, white, flicker, f_ref=loop.F_REF):
    """Time spectrum at the detector's input (s^2/Hz) and the rms edge jitter (s) of a path of
    gates that makes one edge a reference period.

    For each noise source on the path: the node's window (s), in which a charge on it moves the edge,
    the edge's sensitivity there (s/C), and the white (A^2/Hz) and flicker (A^2, over f) parts of
    the source's current at the node's crossing. A white source gives the edge the variance
    h^2 T S / 2 once a period; a slow one moves it by h T times its current."""
    frequencies = _array("frequencies", frequencies, positive=True)
    windows, sensitivities = _array("windows", windows), _array("sensitivities", sensitivities)
    white, flicker = _array("white", white), _array("flicker", flicker)
    if not windows.size == sensitivities.size == white.size == flicker.size:
        raise NoiseError("windows, sensitivities and spectra differ in length")
    if np.any(windows <= 0) or np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("windows must be positive and spectra non-negative")
    variance = float(np.sum(sensitivities ** 2 * windows * white / 2))
    slow = float(np.sum((sensitivities * windows) ** 2 * flicker))
    return variance / (f_ref / 2) + slow / frequencies, math.sqrt(variance)


# ---- through the loop ----

def output_spectra(case, frequencies, oscillator=None, reference=None):
    """Output time spectra (s^2/Hz) of each named source, shaped by the loop.

    oscillator holds phase spectra of the free-running ring (rad^2/Hz at its frequency), high-pass
    shaped by 1 / (1 + G). reference holds time spectra at the detector's input (s^2/Hz), low-pass
    shaped by G / (1 + G)."""
    frequencies = _array("frequencies", frequencies, positive=True)
    if np.any(np.diff(frequencies) <= 0):
        raise NoiseError("the frequencies must rise")
    gain = loop.open_loop(case, frequencies)
    high_pass = np.abs(1 / (1 + gain)) ** 2
    low_pass = np.abs(gain / (1 + gain)) ** 2
    to_time = 1 / (2 * math.pi * case.ratio * case.f_ref) ** 2
    result = {}
    for group, shaping in ((oscillator, high_pass * to_time), (reference, low_pass)):
        for name, spectrum in (group or {}).items():
            if name in result:
                raise NoiseError(f"two sources are named {name}")
            spectrum = np.asarray(spectrum, float)
            if spectrum.shape not in ((), frequencies.shape):
                raise NoiseError(f"the {name} spectrum has {spectrum.size} points for {frequencies.size} frequencies")
            shaped = np.broadcast_to(spectrum * shaping, frequencies.shape)
            if not np.all(np.isfinite(shaped)) or np.any(shaped < 0):
                raise NoiseError(f"the {name} spectrum is not a non-negative list over the frequencies")
            result[name] = shaped
    if not result:
        raise NoiseError("no noise source given")
    return result


def integrate(frequencies, spectrum, f_low=F_LOW, f_high=F_HIGH):
    """Integral of a spectrum from f_low to f_high, on a log scale since spectra fall as a power of f."""
    frequencies = _array("frequencies", frequencies, positive=True)
    if frequencies[0] > f_low or frequencies[-1] < f_high or np.any(np.diff(frequencies) <= 0):
        raise NoiseError(f"the frequencies must rise and cover {f_low:g} to {f_high:g} Hz")
    keep = (frequencies >= f_low) & (frequencies <= f_high)
    grid = np.unique(np.concatenate(([f_low], frequencies[keep], [f_high])))
    values = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.maximum(spectrum, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def output_jitter(case, frequencies, ring=None, control=None, reference=None, resistor=True, temperature=298.15,
                  f_low=F_LOW, f_high=F_HIGH):
    """RMS jitter at the output (s) and each contribution's share, shaped by the loop.

    ring and control are phase spectra of the free-running ring (rad^2/Hz at its frequency);
    reference is a time spectrum at the detector's input (s^2/Hz); resistor adds the thermal noise
    of R. Integrated from f_low to f_high."""
    frequencies = _array("frequencies", frequencies, positive=True)
    oscillator = {name: spectrum for name, spectrum in (("ring", ring), ("control", control)) if spectrum is not None}
    if resistor:
        oscillator["resistor"] = resistor_phase_noise(case, frequencies, temperature)
    spectra = output_spectra(case, frequencies, oscillator, None if reference is None else {"reference": reference})
    parts = {name: integrate(frequencies, spectrum, f_low, f_high) for name, spectrum in spectra.items()}
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}
