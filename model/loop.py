"""Charge-pump loop: linear analysis, pump code table and lock-time estimate."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import interpolate, optimize, signal

F_REF = 250e6
RATIOS = tuple(range(8, 16))
CODES = tuple(range(1, 16))
BOOST_CODES = tuple(range(1, 32))
# the plan's filter, which a Loop takes when it is given none
R_NOM = 4e3
C1_NOM = 20e-12
C2_NOM = 1.25e-12
SPREADS = ((0.8, 0.8), (0.8, 1.2), (1.2, 0.8), (1.2, 1.2))

# limits the code table is chosen against
BW_MIN = 5e6
BW_MAX = 15e6
PM_MIN = 50.0

# lock detector
WINDOW = 50e-12
LOCK_COUNT = 16
LOL_COUNT = 4


class LoopError(ValueError):
    pass


def _positive(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise LoopError(f"{name} is not a number: {value!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise LoopError(f"{name} must be positive and finite, not {value!r}")
    return value


@dataclass(frozen=True)
class Loop:
    """One operating point: pump current (A), ring gain (Hz/V), ratio and filter."""
    icp: float
    kvco: float
    ratio: int
    r: float = R_NOM
    c1: float = C1_NOM
    c2: float = C2_NOM
    f_ref: float = F_REF

    def __post_init__(self):
        for name in ("icp", "kvco", "r", "c1", "c2", "f_ref"):
            object.__setattr__(self, name, _positive(name, getattr(self, name)))
        if isinstance(self.ratio, bool) or not isinstance(self.ratio, (int, np.integer)) or self.ratio < 1:
            raise LoopError(f"ratio must be a positive integer, not {self.ratio!r}")

    @property
    def zero(self):
        """Filter zero (rad/s)."""
        return 1 / (self.r * self.c1)

    @property
    def pole(self):
        """Filter pole above the zero (rad/s)."""
        return (self.c1 + self.c2) / (self.r * self.c1 * self.c2)


def at_spread(loop, r_scale, c_scale, rscale=1.0):
    """The loop with R and both capacitors at the given scales of the loop's own, which are taken as
    the values at unit scale.

    Iu is a reference voltage across a resistor of the filter's kind, so Icp R holds: the pump current
    measured with the corner's rscale is moved by rscale / r_scale."""
    r_scale, c_scale, rscale = (_positive(name, value) for name, value in
                                (("r_scale", r_scale), ("c_scale", c_scale), ("rscale", rscale)))
    return replace(loop, icp=loop.icp * rscale / r_scale, r=loop.r * r_scale, c1=loop.c1 * c_scale,
                   c2=loop.c2 * c_scale)


def boost_code(code):
    """The pump code while the boost is on: four times the table's, at most 31, as pll_ctrl drives it."""
    return min(4 * code, BOOST_CODES[-1])


def base_loop(pump, code, kvco, ratio, filter_unit=None, boost_r=None, rscale=1.0):
    """The loop at unit scale of R and C for one operating point.

    filter_unit is {"r", "c1", "c2"} of lf at unit scale (the plan's filter if None). With boost_r, the
    filter's resistance with boost high at the corner (Ohm), the loop is the boosted one: the pump at
    boost_code(code) and R at boost_r over the corner's rscale."""
    values = {} if filter_unit is None else {name: filter_unit[name] for name in ("r", "c1", "c2")}
    if boost_r is None:
        return Loop(icp=pump_current(pump, code), kvco=kvco, ratio=ratio, **values)
    values["r"] = _positive("boost_r", boost_r) / _positive("rscale", rscale)
    return Loop(icp=pump_current(pump, boost_code(code)), kvco=kvco, ratio=ratio, **values)


# ---- linear model: PFD and pump Icp / 2 pi, filter, ring Kvco / s, divider 1 / N ----

def impedance(loop, s):
    """Filter impedance seen by the pump at complex frequency s (Ohm)."""
    return (1 + s * loop.r * loop.c1) / (s * (loop.c1 + loop.c2 + s * loop.r * loop.c1 * loop.c2))


def open_loop(loop, frequency):
    """Open-loop gain at the frequencies given in Hz."""
    s = 2j * math.pi * np.asarray(frequency, float)
    return loop.icp / (2 * math.pi) * impedance(loop, s) * 2 * math.pi * loop.kvco / s / loop.ratio


def closed_loop(loop, frequency):
    """Feedback phase over reference phase, G / (1 + G); one at low frequency."""
    gain = open_loop(loop, frequency)
    return gain / (1 + gain)


def unity_gain(loop):
    """Frequency at which the open-loop gain falls through one (Hz)."""
    magnitude = lambda f: math.log(abs(open_loop(loop, f)))
    low, high = 1e3, 1e11
    if magnitude(low) < 0 or magnitude(high) > 0:
        raise LoopError(f"no unity-gain crossing between {low:g} and {high:g} Hz")
    return optimize.brentq(magnitude, low, high, xtol=1e-3, rtol=1e-12)


def phase_margin(loop):
    """Phase margin at the unity-gain frequency (degrees)."""
    return 180 + math.degrees(np.angle(open_loop(loop, unity_gain(loop))))


def bandwidth(loop):
    """Closed-loop -3 dB bandwidth: the last frequency where |G / (1 + G)| falls through 1/sqrt(2) (Hz)."""
    level = 1 / math.sqrt(2)
    grid = np.logspace(3, 11, 1601)
    above = np.abs(closed_loop(loop, grid)) >= level
    if not above[0] or above[-1]:
        raise LoopError("the closed-loop response does not fall through -3 dB in range")
    last = np.nonzero(above)[0][-1]
    excess = lambda f: abs(closed_loop(loop, f)) - level
    return optimize.brentq(excess, grid[last], grid[last + 1], xtol=1e-3, rtol=1e-12)


def analyse(loop):
    """Unity gain and -3 dB bandwidth (Hz) and phase margin (degrees)."""
    return {"unity_hz": unity_gain(loop), "bw_hz": bandwidth(loop), "pm_deg": phase_margin(loop)}


def step_response(loop, times):
    """Feedback phase after a reference phase step, as a share of the step, at the given times (s).

    The continuous-time response of G / (1 + G); it starts at 0 and ends at 1."""
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0) or times[0] < 0:
        raise LoopError("times must rise from zero or later")
    k = loop.icp * loop.kvco / loop.ratio
    rc1, c_total, c_series = loop.r * loop.c1, loop.c1 + loop.c2, loop.r * loop.c1 * loop.c2
    # G = k (1 + s R C1) / (s^2 (C1 + C2 + s R C1 C2))
    numerator = [k * rc1, k]
    denominator = [c_series, c_total, k * rc1, k]
    _, response = signal.step((numerator, denominator), T=times)
    return response


# ---- pump code table ----

def _check_table(table):
    if not isinstance(table, dict) or sorted(table) != list(RATIOS):
        raise LoopError(f"the code table needs exactly the ratios {RATIOS[0]} to {RATIOS[-1]}")
    for ratio, code in table.items():
        if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or code not in CODES:
            raise LoopError(f"ratio {ratio}: code {code!r} is not 1 to 15")


def pump_current(pump, code):
    """Icp of a code: pump is the unit current Iu (A), or measured currents {code: A}."""
    if isinstance(pump, dict):
        if code not in pump:
            raise LoopError(f"no measured pump current for code {code}")
        return _positive(f"Icp at code {code}", pump[code])
    return code * _positive("iu", pump)


def cases(code, points, ratio, rscale=1.0, spreads=SPREADS, filter_unit=None, boost_r=None):
    """Every analysed case of one ratio and code at each R/C spread.

    points is {label: (pump, kvco)}, one entry for each band (or corner) that can hold the ratio,
    with pump as for pump_current, measured at rscale. filter_unit and boost_r are as for base_loop.
    Yields (label, analysis)."""
    if not points:
        raise LoopError(f"ratio {ratio}: no operating point to analyse")
    for label, (pump, kvco) in points.items():
        base = base_loop(pump, code, kvco, ratio, filter_unit, boost_r, rscale)
        for r_scale, c_scale in spreads:
            spread = at_spread(base, r_scale, c_scale, rscale)
            yield f"N={ratio} {label} R{r_scale:g} C{c_scale:g}", analyse(spread)


def score(results):
    """Worst distance to the limits over a code's cases: phase margin in degrees, bandwidth in dB."""
    worst = math.inf
    for result in results:
        margin = min(result["pm_deg"] - PM_MIN, 20 * math.log10(result["bw_hz"] / BW_MIN),
                     20 * math.log10(BW_MAX / result["bw_hz"]))
        worst = min(worst, margin)
    return worst


def choose_code(ratio, groups, filter_unit=None):
    """The code with the largest worst margin over groups [(points, rscale), ...], one per corner."""
    best = None
    for code in CODES:
        margin = score(result for points, rscale in groups
                       for _, result in cases(code, points, ratio, rscale, filter_unit=filter_unit))
        if best is None or margin > best[1]:
            best = (code, margin)
    return best[0]


def choose_table(groups, filter_unit=None):
    """A code for every ratio from {ratio: [(points, rscale), ...]}, typically every corner."""
    if sorted(groups) != list(RATIOS):
        raise LoopError(f"operating points needed for ratios {RATIOS[0]} to {RATIOS[-1]}")
    return {ratio: choose_code(ratio, groups[ratio], filter_unit) for ratio in RATIOS}


def worst_cases(table, points, rscale=1.0, spreads=SPREADS, filter_unit=None, boost_r=None):
    """Smallest and largest bandwidth and smallest phase margin over ratios and spreads, with labels.

    points is {ratio: {label: (pump, kvco)}}; filter_unit and boost_r are as for base_loop."""
    _check_table(table)
    bandwidths, margins = {}, {}
    for ratio in RATIOS:
        if ratio not in points:
            raise LoopError(f"no operating point for ratio {ratio}")
        for label, result in cases(table[ratio], points[ratio], ratio, rscale, spreads, filter_unit, boost_r):
            bandwidths[label] = result["bw_hz"]
            margins[label] = result["pm_deg"]
    low = min(bandwidths, key=bandwidths.get)
    high = max(bandwidths, key=bandwidths.get)
    phase = min(margins, key=margins.get)
    return {"bw_min": (low, bandwidths[low]), "bw_max": (high, bandwidths[high]), "pm_min": (phase, margins[phase])}


# ---- ring curve ----

class Curve:
    """A band's f(vctl) through measured points, by monotone cubic interpolation (Hz, V).

    A low-order polynomial cannot follow a starved ring, whose gain collapses at both ends of the
    range, so we interpolate and take the gain from the interpolant's slope."""

    def __init__(self, vctl, frequency):
        self.points = (tuple(vctl), tuple(frequency))
        self._curve = interpolate.PchipInterpolator(vctl, frequency, extrapolate=False)
        self._slope = self._curve.derivative()
        self.low, self.high = float(vctl[0]), float(vctl[-1])

    def _inside(self, vctl):
        vctl = np.asarray(vctl, float)
        if np.any(vctl < self.low - 1e-12) or np.any(vctl > self.high + 1e-12):
            raise LoopError(f"vctl outside the measured {self.low:g} to {self.high:g} V")
        return np.clip(vctl, self.low, self.high)

    def frequency(self, vctl):
        return self._curve(self._inside(vctl))

    def gain(self, vctl):
        """df / dvctl (Hz/V)."""
        return self._slope(self._inside(vctl))

    def running(self, vctl):
        """f(vctl) for the cycle-by-cycle loop, which lets the ripple on C2 leave the measured range:
        straight on from each end with that end's slope, and never below a tenth of the slowest point."""
        vctl = np.asarray(vctl, float)
        inside = np.clip(vctl, self.low, self.high)
        value = self._curve(inside) + self._slope(inside) * (vctl - inside)
        return np.maximum(value, 0.1 * float(self._curve(self.low)))

    def vctl(self, frequency):
        """The control voltage that gives the frequency, inside the measured range."""
        excess = lambda v: float(self._curve(v)) - frequency
        if excess(self.low) * excess(self.high) > 0:
            raise LoopError(f"{frequency / 1e9:.3f} GHz lies outside this band's "
                            f"{self._curve(self.low) / 1e9:.3f} to {self._curve(self.high) / 1e9:.3f} GHz")
        return optimize.brentq(excess, self.low, self.high, xtol=1e-9)


def fit_curve(vctl, frequency):
    """The curve through measured points; the frequency must rise with vctl."""
    vctl, frequency = np.asarray(vctl, float), np.asarray(frequency, float)
    if vctl.shape != frequency.shape or vctl.ndim != 1 or vctl.size < 4:
        raise LoopError(f"{vctl.size} points are too few for a curve")
    if not (np.all(np.isfinite(vctl)) and np.all(np.isfinite(frequency))):
        raise LoopError("a measured point is not a number")
    order = np.argsort(vctl)
    vctl, frequency = vctl[order], frequency[order]
    if np.any(np.diff(vctl) <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError("the frequency must rise with vctl at distinct points")
    return Curve(vctl, frequency)


# ---- cycle-by-cycle loop, tri-state PFD and the ring's measured curve ----

class _Filter:
    """Exact response of R, C1, C2 to a constant pump current between PFD events."""

    def __init__(self, r, c1, c2):
        self.c1, self.c2, self.total = c1, c2, c1 + c2
        self.tau = r * c1 * c2 / (c1 + c2)
        self.r = r

    def at(self, vctl, vz, current, dt):
        mean = (self.c1 * vz + self.c2 * vctl) / self.total + current * dt / self.total
        final = current * self.r * self.c1 / self.total
        diff = final + (vctl - vz - final) * math.exp(-dt / self.tau)
        return mean + self.c1 / self.total * diff, mean - self.c2 / self.total * diff


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(6)


def _cycles(curve, filt, vctl, vz, current, dt):
    """Ring cycles run in dt with the filter driven by current."""
    if dt <= 0:
        return 0.0
    times = dt * (_NODES + 1) / 2
    mean = (filt.c1 * vz + filt.c2 * vctl) / filt.total + current * times / filt.total
    final = current * filt.r * filt.c1 / filt.total
    diff = final + (vctl - vz - final) * np.exp(-times / filt.tau)
    return float(dt / 2 * np.dot(_WEIGHTS, curve.running(mean + filt.c1 / filt.total * diff)))


def _time_to(curve, filt, vctl, vz, current, cycles, limit):
    """Time within limit at which the ring completes the given cycles, else None."""
    if _cycles(curve, filt, vctl, vz, current, limit) < cycles:
        return None
    low, high = 0.0, limit
    guess = min(limit, cycles / max(float(curve.running(vctl)), 1.0))
    for _ in range(60):
        run = _cycles(curve, filt, vctl, vz, current, guess) - cycles
        if abs(run) < 1e-9:
            return guess
        if run > 0:
            high = guess
        else:
            low = guess
        rate = float(curve.running(filt.at(vctl, vz, current, guess)[0]))
        step = guess - run / rate if rate > 0 else -1
        guess = step if low < step < high else (low + high) / 2
    return guess


@dataclass(frozen=True)
class BoostRule:
    """When pll_ctrl ends the boost: on the first reference edge that sees `clean` comparisons in a row
    within the window, but not before `minimum` edges from the release, and on edge `maximum` at the
    latest. clean = 0 gives a boost of exactly `minimum` edges."""
    minimum: int
    clean: int
    maximum: int
    window: float = WINDOW

    def __post_init__(self):
        for name in ("minimum", "clean", "maximum"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
                raise LoopError(f"boost {name} {value!r} is not a count")
        if not 1 <= self.minimum <= self.maximum:
            raise LoopError(f"a boost of {self.minimum} to {self.maximum} edges")
        _positive("window", self.window)


def boost_length(errors, rule):
    """The reference edge, counted from the release, on which the boost ends, from the edge errors of
    a run (errors[i] belongs to edge i + 1), or None if the errors end first.

    The flag the logic sees on edge k is that of edge k - 1, and the one it sees on edge 1 is always
    an error, since the detector was held before the release."""
    errors = np.asarray(errors, float)
    run = 0
    for edge in range(1, rule.maximum + 1):
        if edge >= 2:
            if edge - 2 >= errors.size:
                return None
            error = errors[edge - 2]
            run = run + 1 if math.isfinite(error) and abs(error) <= rule.window else 0
        if edge == rule.maximum or (edge >= rule.minimum and run >= rule.clean):
            return edge
    return rule.maximum


def settle(loop, curve, vctl, cycles=200, phase_error=0.0, ref_step=0.0, step_cycle=None, icp_down=None,
           boost=None, boost_rule=None):
    """Run the loop cycle by cycle with a tri-state PFD from vctl = vz = vctl, the ring started on a
    reference edge at t = 0.

    phase_error delays the ring's start (s). ref_step moves every reference edge from step_cycle on
    (s), for a phase-step response. icp_down is the down current if it differs from loop.icp. boost
    is the loop's boosted form (its pump current and R), which runs from the start and hands over on
    the reference edge that boost_rule picks, as the logic does.
    Returns the reference edge times, the feedback edge error at each (feedback minus reference, s,
    nan where no feedback edge paired) and the vctl samples at the reference edges."""
    if not isinstance(cycles, int) or cycles < 2:
        raise LoopError("cycles must be an integer of two or more")
    if (boost is None) != (boost_rule is None):
        raise LoopError("a boost needs both the boosted loop and its rule")
    normal = (_Filter(loop.r, loop.c1, loop.c2), loop.icp,
              loop.icp if icp_down is None else _positive("icp_down", icp_down))
    boosted = (_Filter(boost.r, boost.c1, boost.c2), boost.icp, boost.icp) if boost is not None else normal
    ended = 0 if boost is None else None
    period = 1 / loop.f_ref
    # one spare reference edge closes the last cycle's up pulse
    reference = np.arange(1, cycles + 2) * period
    if step_cycle is not None:
        reference[step_cycle:] += ref_step
    errors = np.full(cycles + 1, np.nan)
    samples = np.zeros(cycles + 1)

    vz = vctl
    t = 0.0
    state = 0          # +1 up on, -1 down on
    pending = 0.0      # time of the edge that set the present state
    owner = 0          # reference cycle that an up pulse belongs to
    done = -phase_error * float(curve.running(vctl))
    index = 0
    while index <= cycles:
        # the interval up to edge index + 1 is boosted unless the boost ended on edge index or before
        if ended is None and index >= 1:
            ended = boost_length(errors[:index - 1], boost_rule)
        filt, up_current, down_current = boosted if ended is None else normal
        current = up_current if state > 0 else -down_current if state < 0 else 0.0
        gap = reference[index] - t
        edge = _time_to(curve, filt, vctl, vz, current, loop.ratio - done, gap)
        if edge is None:
            done += _cycles(curve, filt, vctl, vz, current, gap)
            vctl, vz = filt.at(vctl, vz, current, gap)
            t = reference[index]
            samples[index] = vctl
            if state < 0:
                errors[index] = pending - t
                state = 0
            elif state == 0:
                state, pending, owner = 1, t, index
            index += 1
        else:
            vctl, vz = filt.at(vctl, vz, current, edge)
            t += edge
            done = 0.0
            if state > 0:
                errors[owner] = t - pending
                state = 0
            elif state == 0:
                state, pending = -1, t
    return reference[:cycles], errors[:cycles], samples[:cycles]


def phase_step(loop, curve, step, cycles=150, step_cycle=10):
    """Edge errors of a loop started in lock whose reference edges move by step (s) from step_cycle on.

    The discrete counterpart of step_response, in the form a transistor run is measured."""
    start = curve.vctl(loop.ratio * loop.f_ref)
    return settle(loop, curve, start, cycles, ref_step=step, step_cycle=step_cycle)


def lock_cycle(errors, window=WINDOW, count=LOCK_COUNT, start=0):
    """Index of the reference cycle at which lock is declared: the last of count clean cycles in a row,
    counted from the cycle start on.

    A cycle is clean when its edge error is known and within the window. None if lock never comes."""
    run = 0
    for index, error in enumerate(np.asarray(errors, float)):
        run = run + 1 if index >= start and math.isfinite(error) and abs(error) <= window else 0
        if run == count:
            return index
    return None


def loses_lock(errors, start, window=WINDOW, count=LOL_COUNT):
    """True if the edge error exceeds 2 W for count cycles in a row from start on."""
    run = 0
    for error in np.asarray(errors, float)[start:]:
        run = run + 1 if not math.isfinite(error) or abs(error) > 2 * window else 0
        if run == count:
            return True
    return False


def settle_time(loop, curve, preset_error, cycles=250, phase_error=0.0):
    """Time from the ring's start to the lock flag, from a preset frequency error (share of target)."""
    target = loop.ratio * loop.f_ref
    start = curve.vctl(target * (1 + preset_error))
    reference, errors, _ = settle(loop, curve, start, cycles, phase_error)
    locked = lock_cycle(errors)
    if locked is None:
        raise LoopError(f"N={loop.ratio}: no lock within {cycles} cycles from a {100 * preset_error:+.0f} % preset")
    if loses_lock(errors, locked):
        raise LoopError(f"N={loop.ratio}: lock declared at cycle {locked} is lost again")
    return float(reference[locked])


def lock_time(settle_seconds, precharge_seconds, sequence_cycles, precharge_min_cycles=1, sync_cycles=2,
              f_ref=F_REF):
    """Retarget to lock flag (s): the sequencer's fixed cycles (gate close, conversion and the like),
    the precharge rounded up to reference cycles plus the synchroniser on done, then settling with
    the lock count from the ring's start."""
    period = 1 / f_ref
    precharge = max(precharge_min_cycles, math.ceil(precharge_seconds / period - 1e-9) + sync_cycles)
    return (sequence_cycles + precharge) * period + settle_seconds
