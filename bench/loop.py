"""Closed loop at ratio 15 in the specification's two-run form: a settling run and a lock run."""

import argparse
import functools
import resource
import string
import subprocess
import sys
import threading
from pathlib import Path

import numpy as np
from scipy import interpolate, optimize

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import measure  # noqa: E402
import precharge  # noqa: E402
import preset  # noqa: E402
import rnloop  # noqa: E402
import spice  # noqa: E402

DECKS = Path(__file__).resolve().parent / "decks"
RATIO = 15
REF_PERIOD = 4e-9
FIRST_EDGE = 1e-9
EDGE = 25e-12
LOGIC_DELAY = 50e-12            # the logic's clock-to-output delay
RING_STEP = "5p"                # 53 steps a 3.75 GHz cycle; within 0.1 % of 2 ps on ring and divider
# At ff the replica rings stall trap at 3 ps (doc/notes/rring-ff-step.md). A staircase of the main
# ring ran there at 5 ps, 0.08 % slow against 2.5 ps, which the bench keeps (loop-bench-cpu.md).
FAST_RING_STEP = "2.5p"

# ring staircase: every ladder level that the converter compares, coarse and fine
STAIR_NODES = tuple(sorted(set(preset.COARSE_NODES) | set(preset.FINE_NODES), key=precharge.LADDER.get))
RING_START = 0.5e-9
# A started ring runs about 0.7 % fast in its second nanosecond and 0.05 % in its fourth, as the
# band plates behind off switches settle (doc/notes/ring-bank-drift.md), so the first level and the
# lock point are measured late.
STAIR_FIRST = 4.5e-9            # the first level, ring start included
STAIR_FIRST_SKIP = 2.5e-9       # from the ring's start
STAIR_HOLD = 2.0e-9
STAIR_SKIP = 0.6e-9             # the ring follows a 25 mV step within 0.01 % after this
PRESET_HOLD = 4e-9              # held run at the precharged level
PRESET_SKIP = 1e-9              # as bench preset reads the main ring after a precharge
LOCK_SKIP = 5e-9                # the lock point, as the lock run's ring is from its first judged edge on
LOCK_TOLERANCE = 2e-4           # ring at the lock run's start against N x 250 MHz

# settling run
LAST = 20                       # cycles judged for lock, from the first one that the lock count takes
SETTLE_JUDGED = FIRST_EDGE + 2 * REF_PERIOD   # first reference edge the settling run's detector sees
RELEASE = SETTLE_JUDGED - REF_PERIOD            # reference edge on which the logic releases the loop
TOLERANCE = 25e-12              # lock_typical limit, for the settling time
SETTLE_STEP = "20p"
SETTLE_TAIL = 0.5e-9            # the run goes on this long after its last judged edge
WIN_LEAD = 0.2e-9               # win is read this long before the edge that samples it
TABLE_SPAN = 0.1                # V either side of the lock voltage in the oscillator's table
TABLE_STEP = 0.005              # V; straight lines within 2e-5 of the curve
FB_EDGE = 20e-12                # the divider output's ramp in the settling run
FB_EVENT_DELAY = 0.1e-12        # each of the oscillator, the divider's gate and the divider
FB_CHAIN_DELAY = 3 * FB_EVENT_DELAY
START_LEAD = 0.1e-9             # the filter's start is read this long before the first pump pulse
SETTLE_CELLS = ["pfd", "cpbias", "cp", "lf", "ladder", "pre"]

# lock run
LOCK_EDGES = 10                 # reference edges judged
LOCK_OFFSET = 20e-12            # feedback lateness at the first of them
STEP_EDGE = 5                   # from this edge on the reference comes REF_STEP later
REF_STEP = 40e-12
IN_LOCK = 30e-12                # a lock run whose first edge error is larger did not start in lock
CHARGE_FACTOR = 2.0             # filter charge against Icp x edge error, either way
BEFORE = -0.3e-9                # the filter's charge is read over whole ring cycles before this
AFTER = 0.4e-9                  # and after this, about each reference edge
WINDOW_CYCLES = 2
LOOP_CELLS = ["pfd", "cp", "cpbias", "lf", "ladder", "pre", "vco_bias", "vco_cell", "ring", "div23", "div", "obuf",
              "wdog"]
RING_CELLS = ["vco_bias", "vco_cell", "ring", "div23", "div", "obuf"]
WDOG_RUN = 20e-9


@functools.cache
def logic():
    """CODE_TABLE, the boost's limits and the rest of pll_ctrl's parameters."""
    values = agreement.model_bench().logic_parameters((spice.ROOT / "rtl" / "pll_ctrl.sv").read_text())
    missing = [name for name in ("BOOST_MIN", "BOOST_CLEAN", "BOOST_MAX") if name not in values]
    if missing:
        raise measure.MeasureError(f"pll_ctrl lacks {', '.join(missing)}")
    if not 1 <= values["BOOST_MIN"] <= values["BOOST_MAX"] or values["BOOST_CLEAN"] < 1:
        raise measure.MeasureError("pll_ctrl's BOOST_MIN, BOOST_CLEAN and BOOST_MAX do not make a boost")
    return values


def boost_end(flags, parameters=None):
    """The reference edge, counted from the release, on which pll_ctrl ends the boost, or None where
    the flags do not decide it yet. flags[i] is win as the logic samples it on edge i + 1, True for an
    error.

    As in ACQUIRE, the state timer reads edge - 1, and the clean count saturates at BOOST_CLEAN - 1
    and restarts on an error. The boost ends on the edge whose own flag completes BOOST_CLEAN clean
    ones in a row, from BOOST_MIN cycles on, or on edge BOOST_MAX whatever its flag."""
    values = logic() if parameters is None else parameters
    least, run, most = values["BOOST_MIN"], values["BOOST_CLEAN"], values["BOOST_MAX"]
    clean = 0
    for edge, error in enumerate(flags, 1):
        if not isinstance(error, (bool, np.bool_)):
            raise measure.MeasureError(f"the win flag of edge {edge} is {error!r}, not a level")
        timer = edge - 1
        if timer == most - 1 or (timer >= least - 1 and not error and clean == run - 1):
            return edge
        clean = 0 if error else min(clean + 1, run - 1)
    return None


def pump_code(ratio):
    return logic()["CODE_TABLE"][ratio]


def boost_code(code):
    """The logic's pump code during the boost: four times the table's, saturated at 31."""
    return min(4 * code, 31)


def ring_step():
    """Maximum time step of the decks that hold the ring on transistors."""
    return FAST_RING_STEP if spice.corner()["name"] == "ff" else RING_STEP


def rails(value, count):
    """A code as rail names, least significant bit first."""
    return " ".join(map(preset.rail, preset.bits(value, count)))


def deck(name, **values):
    """A deck from bench/decks with its placeholders filled; a missing value fails."""
    text = (DECKS / f"{name}.sp").read_text()
    filled = {key: f"{value:.6e}" if isinstance(value, float) else str(value) for key, value in values.items()}
    try:
        return string.Template(text).substitute(filled)
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"deck {name}: placeholder {error} has no value") from error


def steps(levels, times):
    """PWL points that hold levels[0] and move to levels[k] over EDGE from times[k - 1]."""
    points = [f"0 {levels[0]}"]
    for time, before, after in zip(times, levels, levels[1:]):
        points.append(f"{time:.6e} {before} {time + EDGE:.6e} {after}")
    return " ".join(points)


class Clock:
    """CPU time of the bench and its simulators, booked to parts."""

    def __init__(self):
        self.parts = {}
        self.last = self.now()

    @staticmethod
    def now():
        total = 0.0
        for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
            usage = resource.getrusage(who)
            total += usage.ru_utime + usage.ru_stime
        return total

    def book(self, part):
        now = self.now()
        self.parts[part] = self.parts.get(part, 0.0) + now - self.last
        self.last = now


class Session:
    """ngspice in pipe mode, run from stop to stop: the bench reads the last time point, may alter a
    source, and resumes the same transient."""

    def __init__(self, name, body, cell_names, folder, minutes=30):
        self.folder = Path(folder)
        self.name = name
        self.text = []
        self.count = 0
        self.started = False
        deck_file = self.folder / f"{name}.sp"
        deck_file.write_text(f"* {name}\n{spice.header()}\n{spice.cells(cell_names)}\n{body}\n.end\n")
        self.process = subprocess.Popen(["ngspice", "-p", deck_file.name], cwd=self.folder,
                                        env=spice.environment(self.folder), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        # a hung simulator is killed, and the read that waits on it then fails
        self.guard = threading.Timer(minutes * 60, self.process.kill)
        self.guard.start()
        self.command()

    def __enter__(self):
        return self

    def __exit__(self, *failure):
        self.close(failed=failure[0] is not None)

    def fail(self, message):
        self.close(failed=True)
        raise spice.SimulationError(f"{self.name}: {message} (see {self.folder / (self.name + '.log')})")

    def command(self, *lines):
        """Send the lines and return what ngspice printed for them; any error line fails."""
        self.count += 1
        marker = f"bench step {self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {marker}")))
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            self.fail("ngspice stopped")
        printed = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.text += printed
                self.fail("ngspice stopped")
            line = line.rstrip("\n")
            if line.strip() == marker:
                break
            printed.append(line)
        self.text += printed
        found = [line.strip() for line in printed if spice.FATAL.search(line)]
        if found:
            self.fail(str(found[:2]))
        return printed

    def run_to(self, time, stop, max_step):
        """Run the transient on until its first time point past time; stop is the transient's end."""
        if time >= stop:
            self.fail(f"a stop at {time * 1e9:.3f} ns lies past the run's end at {stop * 1e9:.3f} ns")
        start = "resume" if self.started else f"tran 1p {stop:.6e} 0 {max_step}"
        self.started = True
        printed = self.command("delete all", f"stop when time > {time:.6e}", start)
        if not any("condition met" in line for line in printed):
            self.fail(f"the transient did not stop at {time * 1e9:.3f} ns")
        reached = self.last("time")
        if not time < reached < time + 0.1e-9:
            self.fail(f"the transient stopped at {reached * 1e9:.4f} ns, asked for {time * 1e9:.4f} ns")

    def last(self, vector):
        """The vector's value at the last time point."""
        printed = self.command(f"print {vector}[length({vector}) - 1]")
        values = [line.split("=")[-1].strip() for line in printed if "=" in line and "->" not in line]
        try:
            return float(values[-1])
        except (IndexError, ValueError):
            self.fail(f"no value of {vector} in {printed!r}")

    def alter(self, source, points):
        self.command(f"alter {source} pwl = [ {points} ]")

    def write(self, file_name, vectors):
        self.command(f"wrdata {file_name} {' '.join(vectors)}")

    def close(self, failed=False):
        if self.process.poll() is None:
            if failed:
                self.process.kill()
            else:
                try:
                    self.process.stdin.write("quit\n")
                    self.process.stdin.flush()
                except (BrokenPipeError, ValueError):
                    pass
            rest = self.process.communicate()[0]
            self.text += (rest or "").splitlines()
        self.guard.cancel()
        (self.folder / f"{self.name}.log").write_text("\n".join(self.text) + "\n")
        if not failed and self.process.returncode:
            raise spice.SimulationError(f"{self.name}: ngspice exit code {self.process.returncode}")


# ---- ring on transistors ----

def stair_levels(vdd):
    """The ladder levels of STAIR_NODES at the supply (V)."""
    return np.array([precharge.LADDER[node] * vdd / 0.70 for node in STAIR_NODES])


def stair_times(count):
    """End of each level's hold (s)."""
    return STAIR_FIRST + STAIR_HOLD * np.arange(count)


def held_frequencies(time, ring, count):
    """Ring frequency on each hold of the staircase (Hz)."""
    ends = stair_times(count)
    if time[-1] < ends[-1] - 1e-12:
        raise measure.MeasureError(f"the staircase ends at {time[-1] * 1e9:.2f} ns, before its last level")
    starts = np.concatenate(([RING_START + STAIR_FIRST_SKIP], ends[:-1] + STAIR_SKIP))
    return np.array([measure.frequency(ring, start, end) for start, end in zip(starts, ends)])


def staircase(band, ratio, folder):
    """The main ring in one band, with its divider and output buffers, at every ladder level (Hz)."""
    levels = stair_levels(spice.corner()["vdd"])
    ends = stair_times(len(levels))
    body = deck("fit", vctl=f"pwl({steps([f'{level:.5f}' for level in levels], ends[:-1])})",
                start=RING_START, start_end=RING_START + EDGE, band=rails(band, 3), divide=rails(ratio - 8, 3),
                stop=float(ends[-1]), max_step=ring_step())
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("staircase", body, RING_CELLS, folder=folder)
    data = measure.load(folder / "wave.txt")
    ring = measure.crossings(data["time"], data["v(r0)"], spice.corner()["vdd"] / 2)
    return held_frequencies(data["time"], ring, len(levels))


def held_point(vctl, band, ratio, folder, stop, skip):
    """Ring frequency at a held vctl from skip after the start, and the first feedback edge and the
    divider's delay where the run holds two feedback edges."""
    body = deck("fit", vctl=f"{vctl:.6f}", start=RING_START, start_end=RING_START + EDGE, band=rails(band, 3),
                divide=rails(ratio - 8, 3), stop=stop, max_step=ring_step())
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("fit", body, RING_CELLS, folder=folder)
    data = measure.load(folder / "wave.txt")
    half = spice.corner()["vdd"] / 2
    ring = measure.crossings(data["time"], data["v(r0)"], half)
    feedback = measure.crossings(data["time"], data["v(fb)"], half)
    point = {"vctl": vctl, "freq": measure.frequency(ring, start=RING_START + skip)}
    if feedback.size >= 2:
        point["first_fb"] = float(feedback[0] - RING_START)
        point["div_delay"], point["first_extra"] = divider_timing(ring, feedback, ratio, RING_START)
    return point


def divider_timing(ring, feedback, ratio, start):
    """The divider's delay from the ring edge that raises fb to fb's edge (s), on the second feedback
    edge, and the ring edges past N after the start that the first feedback edge comes on (div_model's
    first_extra)."""
    ring, feedback = np.asarray(ring, float), np.asarray(feedback, float)
    ring, feedback = ring[ring > start], feedback[feedback > start]
    if feedback.size < 2 or ring.size < 2:
        raise measure.MeasureError(f"{feedback.size} feedback and {ring.size} ring edges after the start, two of each "
                                   "needed")
    counts = [int(np.count_nonzero(ring <= edge)) for edge in feedback[:2]]
    if counts[1] - counts[0] != ratio:
        raise measure.MeasureError(f"{counts[1] - counts[0]} ring edges between the first two feedback edges, "
                                   f"{ratio} expected")
    delay = float(feedback[1] - ring[counts[1] - 1])
    if not 0 < delay < float(np.median(np.diff(ring))):
        raise measure.MeasureError(f"the divider's delay {delay * 1e12:.1f} ps is not within a ring cycle")
    return delay, counts[0] - ratio


# ---- start: band search, precharge and the preset error ----

def fine_answer(frequencies, ratio):
    """The fine code from a band's staircase: the replicas at the ladder's midpoints and v5."""
    at = dict(zip(STAIR_NODES, frequencies))
    return preset.ideal_code([at[node] for node in preset.FINE_NODES], ratio)


def coarse_code(frequencies, ratio):
    at = dict(zip(STAIR_NODES, frequencies))
    return preset.ideal_code([at[node] for node in preset.COARSE_NODES], ratio)


def choose_tap(code, fine):
    """pre's tap code as the logic picks it: a quarter tap on a bracket, else v5."""
    return preset.tap(code, fine) if preset.bracketed(code) else preset.TAP_V5


def start(ratio, folder):
    """The logic's band search and fine answer on the main ring's own frequencies at the ladder levels,
    taken as ideal replicas, then the precharge on transistors and the ring where it lands."""
    vdd = spice.corner()["vdd"]
    stairs = {}

    def convert(band):
        stairs[band] = staircase(band, ratio, folder / f"band{band}")
        return coarse_code(stairs[band], ratio)

    band, code, _ = preset.band_search(convert)
    fine = fine_answer(stairs[band], ratio)
    sel = choose_tap(code, fine)
    low = preset.PRECHARGE_STARTS["up"] * vdd / 0.70
    charged = precharge.precharge(sel, low, low, name="precharge", folder=folder / "precharge")
    if not charged["done"]:
        raise measure.MeasureError(f"precharge to tap {precharge.tap_node(sel)} never asserted done")
    landed = held_point(charged["level"], band, ratio, folder / "landed", PRESET_HOLD, PRESET_SKIP)
    return {"band": band, "q": [int(answer) for answer in code], "fine": [int(answer) for answer in fine],
            "tap": sel, "tap_name": precharge.tap_node(sel), "vctl": charged["vctl"], "vz": charged["vz"],
            "level": charged["level"], "freq": landed["freq"], "err_pct": preset.error_pct(landed["freq"], ratio),
            "searched": sorted(stairs), "stair": stairs[band]}


# ---- oscillator curve ----

def ring_curve(volts, freqs):
    """f(vctl) through the measured points as cubic Hermite segments with monotone slopes, as the
    real-number ring joins its nodes."""
    volts, freqs = np.asarray(volts, float), np.asarray(freqs, float)
    if volts.size < 3 or volts.shape != freqs.shape:
        raise measure.MeasureError("the ring curve needs three points or more")
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(freqs) <= 0):
        raise measure.MeasureError("the ring does not speed up with vctl over its levels")
    slopes = interpolate.PchipInterpolator(volts, freqs).derivative()(volts)
    return {"volts": volts, "freqs": freqs, "slopes": np.asarray(slopes, float)}


def frequency_at(curve, vctl):
    """The curve at vctl, straight on past its ends with the end slopes (Hz)."""
    volts, freqs, slopes = curve["volts"], curve["freqs"], curve["slopes"]
    vctl = np.asarray(vctl, float)
    inside = interpolate.CubicHermiteSpline(volts, freqs, slopes)(np.clip(vctl, volts[0], volts[-1]))
    below = freqs[0] + slopes[0] * (vctl - volts[0])
    above = freqs[-1] + slopes[-1] * (vctl - volts[-1])
    result = np.where(vctl < volts[0], below, np.where(vctl > volts[-1], above, inside))
    return float(result) if result.ndim == 0 else result


def slope_at(curve, vctl):
    volts = curve["volts"]
    spline = interpolate.CubicHermiteSpline(volts, curve["freqs"], curve["slopes"])
    return float(spline.derivative()(np.clip(vctl, volts[0], volts[-1])))


def scaled(curve, factor):
    return {**curve, "freqs": curve["freqs"] * factor, "slopes": curve["slopes"] * factor}


def lock_voltage(curve, ratio):
    """vctl at which the curve gives N x 250 MHz, inside its points."""
    target = ratio / REF_PERIOD
    volts = curve["volts"]
    if not curve["freqs"][0] < target < curve["freqs"][-1]:
        raise measure.MeasureError(f"the band runs {curve['freqs'][0] / 1e9:.3f} to {curve['freqs'][-1] / 1e9:.3f} GHz "
                                   f"over its levels, without {target / 1e9:.2f} GHz")
    return float(optimize.brentq(lambda vctl: frequency_at(curve, vctl) - target, volts[0], volts[-1], xtol=1e-7))


def fit(curve, band, ratio, folder):
    """The lock voltage on the curve, checked with the ring held there; one more point where the ring
    misses N x 250 MHz by more than LOCK_TOLERANCE. Returns the curve scaled through the last point,
    with that point's vctl, frequency, first feedback edge and divider delay, and every point run."""
    target = ratio / REF_PERIOD
    tried = []
    for attempt in range(2):
        vctl = lock_voltage(curve, ratio)
        # the divider's first edge comes N ring cycles after the start, about a reference period
        point = held_point(vctl, band, ratio, folder / f"lock{attempt}", RING_START + 2.5 * REF_PERIOD, LOCK_SKIP)
        if "first_fb" not in point:
            raise measure.MeasureError(f"the ring held at {vctl:.4f} V shows under two feedback edges")
        point["miss"] = point["freq"] / target - 1
        tried.append(point)
        curve = scaled(curve, point["freq"] / frequency_at(curve, vctl))
        if abs(point["miss"]) <= LOCK_TOLERANCE:
            break
    else:
        raise measure.MeasureError(f"the ring at the lock voltage {vctl:.5f} V runs {point['miss'] * 100:+.4f} % off "
                                   f"N x 250 MHz after {len(tried)} points, over {LOCK_TOLERANCE * 100:.2f} %")
    return curve, point, tried


# ---- settling run ----

def oscillator_table(curve, centre):
    """Control voltages and ring frequencies of the settling run's oscillator, the curve at TABLE_STEP
    over TABLE_SPAN either side of the centre."""
    volts = centre + np.arange(-TABLE_SPAN, TABLE_SPAN + TABLE_STEP / 2, TABLE_STEP)
    freqs = frequency_at(curve, volts)
    if np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise measure.MeasureError("the curve does not rise with vctl over the settling run's table")
    return volts, freqs


def first_phase(frequency, edge_at):
    """init_phase (degrees) of the oscillator for the ring edge that gives the first rising feedback
    edge, the ramp's midpoint, at edge_at: its rising events come where the phase passes half a cycle."""
    event = edge_at - FB_CHAIN_DELAY - FB_EDGE / 2
    return 360 * ((0.5 - frequency * event) % 1.0)


def first_feedback(locked, curve, vctl, ratio):
    """Time from the ring's start to its first feedback edge at a held vctl: the lock point's own,
    moved by the N ring cycles that the divider counts first."""
    return locked["first_fb"] + ratio / frequency_at(curve, vctl) - ratio / locked["freq"]


def edge_time(edge):
    """Time of reference edge `edge` of the settling run, counted from the release (s)."""
    return RELEASE + edge * REF_PERIOD


def boost_schedule(code, cycles=None):
    """Pump codes and the times at which each after the first begins: the table's code before the
    release, the boost's from it, and the table's again after `cycles` reference cycles. Without
    cycles the boost is held."""
    rise = RELEASE + LOGIC_DELAY
    if cycles is None:
        return [code, boost_code(code)], [rise]
    return [code, boost_code(code), code], [rise, rise + cycles * REF_PERIOD]


def boost_sources(code, cycles=None, high="{vdd}"):
    """PWL points of the code and boost sources of the settling deck, {source: points}."""
    codes, times = boost_schedule(code, cycles)
    sources = {f"vcode{bit}src": steps([high if each >> bit & 1 else "0" for each in codes], times) for bit in range(5)}
    sources["vboostsrc"] = steps([high if index % 2 else "0" for index in range(len(codes))], times)
    return sources


def settle_deck(state, ratio, curve, locked):
    """From the release: ring, divider, detector and boost start on the reference edge RELEASE, and the
    first feedback edge comes where the ring at the preset's vctl puts it. The boost is held; the run
    ends it."""
    start = RELEASE + LOGIC_DELAY
    volts, freqs = oscillator_table(curve, locked["vctl"])
    frequency = frequency_at(curve, state["vctl"])
    first = start + first_feedback(locked, curve, state["vctl"], ratio)
    # the divider counts from a quarter of a ring cycle before the edge that gives the first feedback edge
    enable = first - FB_CHAIN_DELAY - FB_EDGE / 2 - 0.25 / frequency - EDGE / 2
    if enable <= start:
        raise measure.MeasureError(f"the first feedback edge {(first - start) * 1e9:.2f} ns after the start "
                                   "comes within a quarter of a ring cycle of the release")
    sources = boost_sources(pump_code(ratio))
    body = deck("settle", ref_delay=FIRST_EDGE - EDGE / 2, edge=EDGE, ref_high=REF_PERIOD / 2 - EDGE,
                ref_period=REF_PERIOD, pfd_release=start, pfd_release_end=start + EDGE,
                boost=sources["vboostsrc"], **{f"code{bit}": sources[f"vcode{bit}src"] for bit in range(5)},
                cntl=" ".join(f"{volt:.5f}" for volt in volts), freq=" ".join(f"{freq:.7e}" for freq in freqs),
                init_phase=f"{first_phase(frequency, first):.6f}", event_delay=FB_EVENT_DELAY, fb_edge=FB_EDGE,
                ratio=ratio, high_cycles=ratio // 2, fb_enable=enable, fb_enable_end=enable + EDGE, vctl=state["vctl"],
                vz=state["vz"])
    return body, SETTLE_JUDGED - 1e-9


def win_flag(level, vdd, edge):
    """win as the logic reads it (True: an error); a level between the rails fails."""
    if 0.2 * vdd < level < 0.8 * vdd:
        raise measure.MeasureError(f"win is at {level:.3f} V where edge {edge} samples it")
    return bool(level > vdd / 2)


def settling_run(state, ratio, curve, locked, folder):
    """The settling run with the logic's boost rule on its own win flags: stopped before each reference
    edge from the release on to read win, it ends the boost on the edge the rule names and then runs
    LAST cycles more. Returns the boost's end edge, the flags read, the judging start and the end."""
    vdd = spice.corner()["vdd"]
    body, start = settle_deck(state, ratio, curve, locked)
    most = logic()["BOOST_MAX"]
    bound = edge_time(most + LAST) + 2 * SETTLE_TAIL
    flags = []
    with Session("settle", body, SETTLE_CELLS, folder) as session:
        for edge in range(1, most + 1):
            session.run_to(edge_time(edge) - WIN_LEAD, bound, SETTLE_STEP)
            flags.append(win_flag(session.last("v(win)"), vdd, edge))
            end = boost_end(flags)
            if end is not None:
                break
        for source, points in boost_sources(pump_code(ratio), end, f"{vdd:.6g}").items():
            session.alter(source, points)
        stop = edge_time(end + LAST) + SETTLE_TAIL
        session.run_to(stop, bound, SETTLE_STEP)
        session.write("wave.txt", ["v(ref)", "v(fb)", "v(vctl)", "v(vz)", "v(win)", "v(boost)"])
    return end, flags, start, stop


def check_boost(data, reference_edges, end, flags):
    """Fails unless the run's saved win, sampled on its reference edges, gives the flags that were read
    while it ran and the same end by the rule, and the boost line is high on edges 1 to end and low
    after."""
    vdd = spice.corner()["vdd"]
    time = data["time"]
    sampled = reference_edges[:logic()["BOOST_MAX"]]
    saved = [win_flag(level, vdd, edge) for edge, level in enumerate(np.interp(sampled, time, data["v(win)"]), 1)]
    if saved[:end] != list(flags):
        raise measure.MeasureError("the saved win flags differ from those read during the run")
    if boost_end(saved) != end:
        raise measure.MeasureError(f"the rule ends the boost on edge {boost_end(saved)} of the saved flags, the run "
                                   f"on edge {end}")
    high = np.interp(reference_edges, time, data["v(boost)"]) > vdd / 2
    expected = np.arange(1, reference_edges.size + 1) <= end
    if np.any(high != expected):
        wrong = int(np.nonzero(high != expected)[0][0]) + 1
        raise measure.MeasureError(f"boost is {'high' if high[wrong - 1] else 'low'} on edge {wrong}, the end on "
                                   f"edge {end}")


def settling(reference_edges, feedback, start):
    """Settling time within the lock limit (ns), or None where the run ends outside it."""
    try:
        return measure.settling_time(reference_edges, feedback, TOLERANCE, start) * 1e9
    except measure.MeasureError:
        return None


def judge_settling(data, start, stop, ratio, boost_edge=None):
    """Figures of the settling run over its reference edges from start; with boost_edge, the boost's end
    edge counted from the release, the LAST judged must all come after it."""
    time = data["time"]
    half = data["v(ref)"].max() / 2
    reference_edges = measure.crossings(time, data["v(ref)"], half)
    feedback = measure.crossings(time, data["v(fb)"], half)
    reference_edges = reference_edges[(reference_edges > start) & (reference_edges < stop - 0.2e-9)]
    if reference_edges.size < LAST + 5:
        raise measure.MeasureError(f"{reference_edges.size} reference edges after the start")
    if boost_edge is not None and reference_edges.size - LAST < boost_edge:
        raise measure.MeasureError(f"the judged cycles start on edge {reference_edges.size - LAST + 1}, before the "
                                   f"boost ends on edge {boost_edge}")
    window = reference_edges[-LAST - 1], reference_edges[-1]
    errors = measure.phase_errors(reference_edges, feedback)
    unwrapped, slips = rnloop.pair_edges(reference_edges, feedback)
    # the filter as the first pump pulse finds it, which starts on the earlier of the two edges
    before = min(reference_edges[0], reference_edges[0] + errors[0]) - START_LEAD
    return {"lock_err_ps": abs(measure.worst_error(reference_edges, feedback, LAST)) * 1e12, "edges": reference_edges,
            "start_err_ps": errors[0] * 1e12, "errors": errors, "unwrapped": unwrapped, "slips": slips,
            "start_vctl": float(np.interp(before, time, data["v(vctl)"])),
            "start_vz": float(np.interp(before, time, data["v(vz)"])),
            "settle_ns": settling(reference_edges, feedback, start),
            "fout_ghz": measure.frequency(feedback, *window) * ratio / 1e9,
            "vctl": float(data["v(vctl)"][-1]), "vz": float(data["v(vz)"][-1])}


# ---- the real-number loop on the same starts ----

def step_params(curve, band, blocks, filter_unit, corner):
    """model_file keys of the real-number ring, pump, filter, detector and divider for one band: the
    fitted curve's points, with its span as the ring's range, and the blocks as measured at the corner.

    blocks holds "pump" {code: mean of up and down current (A)} for codes 1 to 31, "leak" (A, positive
    when it drains vctl), "mismatch" ((up - down) / mean), "r_boost" (Ohm), "reset", "w", "w2" and
    "div_delay" (s) and "first_extra" (ring edges)."""
    missing = [code for code in rnloop.CODES if code not in blocks["pump"]]
    if missing:
        raise measure.MeasureError(f"no pump current for code {', '.join(map(str, missing))}")
    values = {"vdd": corner["vdd"], "fref": 1 / REF_PERIOD, "ring.points": len(curve["volts"]),
              "ring.vmin": float(curve["volts"][0]), "ring.vmax": float(curve["volts"][-1])}
    for index, volt in enumerate(curve["volts"]):
        values[f"ring.v_{index}"] = float(volt)
        values[f"ring.f_{band}_{index}"] = float(curve["freqs"][index])
        values[f"ring.d_{band}_{index}"] = float(curve["slopes"][index])
    values.update({f"cp.i_{code}": float(blocks["pump"][code]) for code in rnloop.CODES})
    values.update({"cp.leak": blocks["leak"], "cp.mismatch": blocks["mismatch"],
                   "lf.r": filter_unit["r"], "lf.c1": filter_unit["c1"], "lf.c2": filter_unit["c2"],
                   "lf.rscale": corner["rscale"], "lf.cscale": corner["cscale"], "lf.r_boost": blocks["r_boost"],
                   "pfd.reset_ns": blocks["reset"] * 1e9, "pfd.w_ns": blocks["w"] * 1e9, "pfd.w2_ns": blocks["w2"] * 1e9,
                   "div.delay_ns": blocks["div_delay"] * 1e9, "div.first_extra": blocks["first_extra"]})
    return values


# ---- lock run, every block on transistors ----

def reference_pwl(count, step_edge, step):
    """PWL of a 250 MHz reference whose rising edges from step_edge on come `step` later."""
    points = ["0 0"]
    for index in range(count):
        edge = FIRST_EDGE + index * REF_PERIOD + (step if index >= step_edge else 0.0)
        for time, level in ((edge - EDGE / 2, "0"), (edge + EDGE / 2, "{vdd}"),
                            (edge + REF_PERIOD / 2 - EDGE / 2, "{vdd}"), (edge + REF_PERIOD / 2 + EDGE / 2, "0")):
            points.append(f"{time:.6e} {level}")
    return f"pwl({' '.join(points)})"


def lock_deck(state, ratio, locked, edges=LOCK_EDGES):
    """Started in lock: the first feedback edge LOCK_OFFSET after the first reference edge that counts,
    and the reference REF_STEP later from its edge STEP_EDGE on."""
    judged = FIRST_EDGE + REF_PERIOD
    start = judged + LOCK_OFFSET - locked["first_fb"]
    if start < RING_START:
        raise measure.MeasureError(f"the ring would start {start * 1e9:.2f} ns into the lock run, earlier than in the fit")
    stop = judged + (edges - 1) * REF_PERIOD + REF_STEP + AFTER + WINDOW_CYCLES * REF_PERIOD / ratio + 0.1e-9
    count = int((stop - FIRST_EDGE) / REF_PERIOD) + 1
    release = judged - 1e-9
    body = deck("lock", ref=reference_pwl(count, STEP_EDGE + 1, REF_STEP), pfd_release=release,
                pfd_release_end=release + EDGE, ring_start=start, ring_start_end=start + EDGE,
                code=rails(pump_code(ratio), 5), band=rails(state["band"], 3), divide=rails(ratio - 8, 3),
                vctl=state["vctl"], vz=state["vz"], stop=stop, max_step=ring_step())
    return body, judged, stop


def window_mean(time, values, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasureError(f"window {start * 1e9:.2f} to {stop * 1e9:.2f} ns lies outside the run")
    keep = (time > start) & (time < stop)
    span = np.concatenate(([start], time[keep], [stop]))
    return float(np.trapezoid(np.interp(span, time, values), span) / (stop - start))


def filter_charges(time, vctl, vz, edges, capacitance, cycle):
    """Charge that each reference edge's pump pulse left on the filter, C1 dvz + C2 dvctl (C), from the
    means of the two nodes over WINDOW_CYCLES ring cycles before BEFORE and after AFTER; R only moves
    the charge between them, and whole cycles average out the ring's ripple on vctl."""
    c1, c2 = capacitance
    charge = c1 * np.asarray(vz, float) + c2 * np.asarray(vctl, float)
    span = WINDOW_CYCLES * cycle
    return np.array([window_mean(time, charge, edge + AFTER, edge + AFTER + span)
                     - window_mean(time, charge, edge + BEFORE - span, edge + BEFORE) for edge in edges])


def judge_lock(data, judged, stop, ratio, vdd, pump, capacitance):
    """Divide counts, edge errors, the filter's charge after each edge against the pump's, power and
    output frequency of the lock run.

    pump is {"up": A, "down": A} at the lock voltage, capacitance (C1, C2) in F at the corner."""
    time = data["time"]
    half = vdd / 2
    reference_edges = measure.crossings(time, data["v(ref)"], half)
    cycle = REF_PERIOD / ratio
    reference_edges = reference_edges[(reference_edges > judged - 0.5e-9)
                                      & (reference_edges < stop - AFTER - WINDOW_CYCLES * cycle)]
    feedback = measure.crossings(time, data["v(fb)"], half)
    ring = measure.crossings(time, data["v(xpll.r0)"], half)
    if reference_edges.size != LOCK_EDGES:
        raise measure.MeasureError(f"lock run: {reference_edges.size} reference edges, {LOCK_EDGES} expected")
    if feedback.size < 2:
        raise measure.MeasureError(f"lock run: {feedback.size} feedback edges")
    if abs(measure.phase_errors(reference_edges[:1], feedback)[0]) > REF_PERIOD / 2:
        raise measure.MeasureError("lock run: no feedback edge near the first reference edge")
    counts = [int(np.count_nonzero((ring > first) & (ring <= second))) for first, second in zip(feedback, feedback[1:])]
    errors, slips = rnloop.pair_edges(reference_edges, feedback)
    charges = filter_charges(time, data["v(vctl)"], data["v(vz)"], reference_edges, capacitance, cycle)
    expected = np.where(errors > 0, pump["up"], pump["down"]) * errors
    window = feedback[0], feedback[-1]
    before = reference_edges[0] + BEFORE - WINDOW_CYCLES * cycle, reference_edges[0] + BEFORE
    return {"count": counts, "errors": errors, "slips": slips, "charges": charges, "expected": expected,
            "first_err_ps": errors[0] * 1e12,
            "start_vctl": window_mean(time, data["v(vctl)"], *before),
            "start_vz": window_mean(time, data["v(vz)"], *before),
            "power_mw": measure.average_power(time, -data["i(vsupply)"], vdd, *window) * 1e3,
            "fout_ghz": measure.frequency(feedback, *window) * ratio / 1e9}


def sides(locked):
    """{"late": (edges, measured charge, expected charge)} and "early", split at STEP_EDGE."""
    split = {"late": slice(0, STEP_EDGE), "early": slice(STEP_EDGE, LOCK_EDGES)}
    return {name: (locked["errors"][part], locked["charges"][part], locked["expected"][part])
            for name, part in split.items()}


def charge_ratio(measured, expected):
    total = float(np.sum(expected))
    return float(np.sum(measured)) / total if total else float("nan")


def lock_faults(locked, ratio):
    """Why the lock run fails to show the right count and corrections of the right size and sign; empty
    if it does.

    Feedback late (a positive error) asks the pump to charge the filter, so vctl rises and the ring
    speeds up; early asks it to discharge."""
    faults = []
    if len(locked["count"]) < LOCK_EDGES - 1 or set(locked["count"]) != {ratio}:
        faults.append(f"the divider counted {locked['count']} ring cycles, {ratio} each on {LOCK_EDGES - 1} "
                      "cycles expected")
    if locked["slips"]:
        faults.append(f"{locked['slips']} cycle slips")
    first = locked["first_err_ps"] * 1e-12
    if abs(first) > IN_LOCK:
        faults.append(f"the first edge error {first * 1e12:.1f} ps is over {IN_LOCK * 1e12:.0f} ps, "
                      "so the run did not start in lock")
    for (name, (errors, measured, expected)), sign in zip(sides(locked).items(), (1, -1)):
        if np.any(np.sign(errors) != sign):
            faults.append(f"the {name} edges were {' '.join(f'{error * 1e12:.1f}' for error in errors)} ps")
            continue
        ratio_found = charge_ratio(measured, expected)
        if not 1 / CHARGE_FACTOR <= ratio_found <= CHARGE_FACTOR:
            faults.append(f"after the {name} edges the filter took {np.sum(measured) * 1e15:.3f} fC against "
                          f"{np.sum(expected) * 1e15:.3f} fC from the pump")
    return faults


def watchdog_power(folder):
    """Supply power of the watchdog running on its own (W), over its whole cycles after the first half
    of the run."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.run("wdog", deck("wdog", stop=WDOG_RUN), ["wdog"], folder=folder, minutes=5)
    data = measure.load(folder / "wave.txt")
    vdd = spice.corner()["vdd"]
    edges = measure.crossings(data["time"], data["v(ck)"], vdd / 2)
    edges = edges[edges > WDOG_RUN / 2]
    if edges.size < 2:
        raise measure.MeasureError(f"the watchdog gives {edges.size} edges in the second half of its run")
    return measure.average_power(data["time"], -data["i(vsupply)"], vdd, edges[0], edges[-1])


# ---- the bench ----

def pump_at(currents, code, vctl):
    """(up, down) current (A) of one code at vctl from model.pump_currents' sweep."""
    sweep, up, down = currents[code]
    if not sweep[0] <= vctl <= sweep[-1]:
        raise measure.MeasureError(f"the pump sweep misses {vctl:.3f} V")
    return float(np.interp(vctl, sweep, up)), float(np.interp(vctl, sweep, down))


def block_values(bench, code, locked, vdd):
    """The blocks of the real-number loop, measured at the corner with the model bench's decks: the
    pump's up and down current of every code at the lock voltage, its leakage and mismatch at the
    code in use, the detector's reset, W and 2W, and the filter's R with boost high. The divider's
    timing is the lock point's own. Keys as step_params takes them."""
    vctl = locked["vctl"]
    currents = bench.pump_currents(rnloop.CODES)
    sides = {each: pump_at(currents, each, vctl) for each in rnloop.CODES}
    up, down = sides[code]
    sweep, drained = bench.pump_leakage(code)
    if not sweep[0] <= vctl <= sweep[-1]:
        raise measure.MeasureError(f"the leakage sweep misses {vctl:.3f} V")
    reset, (window, window2), _, _ = bench.detector(vdd, code)
    # the model bench gives the mean with the value at each level; a bare mean is taken as well
    resistance = bench.boost_resistance(vdd)
    return {"pump": {each: (high + low) / 2 for each, (high, low) in sides.items()},
            "up": {each: high for each, (high, _) in sides.items()},
            "down": {each: low for each, (_, low) in sides.items()},
            "mismatch": 2 * (up - down) / (up + down), "leak": float(np.interp(vctl, sweep, drained)),
            "reset": reset, "w": window, "w2": window2,
            "r_boost": float(resistance[0] if isinstance(resistance, tuple) else resistance),
            "div_delay": locked["div_delay"], "first_extra": locked["first_extra"]}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--start", default="", help="band,vctl,vz instead of the band search and precharge, for hand "
                                                    "runs; the band's staircase still runs")
    options = parser.parse_args()
    mark = "* " if options.start else ""
    corner = spice.corner()
    vdd = corner["vdd"]
    folder = spice.workdir("loop")
    clock = Clock()
    code = pump_code(RATIO)
    bench = agreement.model_bench()

    # start
    if options.start:
        band, vctl, vz = options.start.split(",")
        state = {"band": int(band), "vctl": float(vctl), "vz": float(vz)}
        state["stair"] = staircase(state["band"], RATIO, folder / f"band{band}")
    else:
        state = start(RATIO, folder / "start")
        print(f"* start: band search over bands {', '.join(map(str, state['searched']))} on the main ring's "
              "frequencies at the ladder levels (one staircase a band), taken as ideal replicas; no converter runs "
              "here, bench preset judges its decisions")
        print(f"* start: band {state['band']}, coarse {''.join(map(str, state['q']))}, "
              f"fine {''.join(map(str, state['fine']))}, tap {state['tap_name']}; precharge from "
              f"{preset.PRECHARGE_STARTS['up'] * vdd / 0.70:.3f} V on transistors settled at {state['level']:.4f} V, "
              f"where the ring runs {state['freq'] / 1e9:.4f} GHz")
        print(f"preset_err_pct = {state['err_pct']:.3f}")
        print(f"preset_band = {state['band']}")
    print(f"{mark}start_vctl = {state['vctl']:.4f}")
    clock.book("start")

    # oscillator fit
    stair = ring_curve(stair_levels(vdd), state["stair"])
    curve, locked, tried = fit(stair, state["band"], RATIO, folder / "fit")
    target = RATIO / REF_PERIOD
    kv = slope_at(curve, locked["vctl"]) / locked["freq"]
    print(f"* oscillator fit on transistors: band {state['band']} at {len(stair['volts'])} ladder levels, scaled by "
          f"{curve['freqs'][0] / stair['freqs'][0]:.5f} through the point at the lock voltage; Kvco {kv:.3f} f/V there, "
          f"divider delay {locked['div_delay'] * 1e12:.1f} ps, first feedback edge "
          f"{locked['first_fb'] * 1e9:.3f} ns after the start")
    for point in tried:
        print(f"* lock voltage {point['vctl']:.5f} V: ring at {point['freq'] / 1e9:.5f} GHz, "
              f"{point['miss'] * 100:+.4f} % off {target / 1e9:.2f} GHz")
    print(f"lock_run_start_err_pct = {locked['miss'] * 100:.4f}")
    clock.book("fit")

    # blocks for the real-number loop
    boosted = boost_code(code)
    blocks = block_values(bench, code, locked, vdd)
    filter_unit = bench.filter_values(spice.cells(["lf"]))
    capacitance = (filter_unit["c1"] * corner["cscale"], filter_unit["c2"] * corner["cscale"])
    params = step_params(curve, state["band"], blocks, filter_unit, corner)
    up, down = blocks["up"][code], blocks["down"][code]
    print(f"* blocks on transistors for the real-number loop at {locked['vctl']:.4f} V: pump "
          f"{blocks['pump'][code] * 1e6:.2f} uA at code {code} (up {up * 1e6:.2f}, down {down * 1e6:.2f}) and "
          f"{blocks['pump'][boosted] * 1e6:.2f} uA at code {boosted} (up {blocks['up'][boosted] * 1e6:.2f}, down "
          f"{blocks['down'][boosted] * 1e6:.2f}) from DC sweeps of codes 1 to 31, mismatch "
          f"{blocks['mismatch'] * 100:+.2f} % and leakage {blocks['leak'] * 1e12:.1f} pA at code {code}, detector reset "
          f"{blocks['reset'] * 1e12:.1f} ps, W {blocks['w'] * 1e12:.1f} ps and 2W {blocks['w2'] * 1e12:.1f} ps, R with "
          f"boost high {blocks['r_boost']:.0f} Ohm, divider delay {blocks['div_delay'] * 1e12:.1f} ps and first edge on "
          f"ring edge {RATIO + blocks['first_extra']}")
    sources = [f"loop bench at {corner['name']}: band {state['band']} from its staircase, scaled through the lock point; "
               f"pump, detector, filter and divider measured at {locked['vctl']:.4f} V"]
    clock.book("blocks")

    # settling run
    settle_folder = folder / "settle"
    settle_folder.mkdir(exist_ok=True)
    end, flags, settle_start, stop = settling_run(state, RATIO, curve, locked, settle_folder)
    data = measure.load(settle_folder / "wave.txt")
    settled = judge_settling(data, settle_start, stop, RATIO, end)
    check_boost(data, settled["edges"], end, flags)
    boost_fall = boost_schedule(code, end)[1][1]
    clock.book("settle")
    print(f"* settling run: pfd, cp, cpbias, lf, ladder and pre (off) on transistors, oscillator and divider "
          f"behavioural on the fitted curve, the watchdog left out since nothing in the run reads it; boost and "
          f"pump code {boosted} from the release until the logic's rule ends it on the run's own win flags, then "
          f"code {code}; {settled['edges'].size} cycles, the last {LAST} judged, which are the {LAST} after the edge "
          "the boost ends on, where the lock count starts")
    print(f"* settling run: win on edges 1 to {end} after the release as the logic samples it (1 an error): "
          f"{''.join(str(int(flag)) for flag in flags)}")
    print(f"{mark}settle_boost_cycles = {end}")
    print(f"{mark}settle_start_err_ps = {settled['start_err_ps']:.4g}")
    print(f"{mark}settle_fout_ghz = {settled['fout_ghz']:.5g}")
    print(f"{mark}settle_slips = {settled['slips']}")
    if settled["settle_ns"] is None:
        print(f"* the settling run's edge error is still outside {TOLERANCE * 1e12:.0f} ps at its end")
    else:
        print(f"{mark}settle_ns = {settled['settle_ns']:.4g}")

    model, model_slips = rnloop.phase_step(params, RATIO, code, settled["start_vctl"], settled["start_vz"],
                                           settled["errors"][0], len(settled["errors"]), folder / "step_settle",
                                           boost=(boosted, boost_fall - SETTLE_JUDGED), comments=sources)
    settle_agreement, settle_step = agreement.step_err_pct(settled["unwrapped"], model)
    print(f"* settling-run agreement: the real-number loop on the fitted curve with the boost ending on the same "
          f"edge, from the same release; step {settle_step * 1e12:.1f} ps, the run's largest edge error; slips "
          f"{settled['slips']} in the run and {model_slips} in the model")
    print(f"{mark}settle_step_err_pct = {settle_agreement:.2f}")
    print(f"{mark}settle_model_slips = {model_slips}")
    clock.book("settle model")

    # lock run
    lock_folder = folder / "lock"
    lock_folder.mkdir(exist_ok=True)
    body, judged, stop = lock_deck({"band": state["band"], "vctl": locked["vctl"], "vz": locked["vctl"]}, RATIO,
                                   locked)
    spice.run("lock", body, ["pll"] + LOOP_CELLS, folder=lock_folder, minutes=30)
    lock = judge_lock(measure.load(lock_folder / "wave.txt"), judged, stop, RATIO, vdd, {"up": up, "down": down},
                      capacitance)
    clock.book("lock")
    print(f"* lock run: every loop block on transistors, boost low and pump code {code}, watchdog held off, started at "
          f"the lock voltage {locked['vctl']:.5f} V with the feedback {LOCK_OFFSET * 1e12:.0f} ps late; the "
          f"reference comes {REF_STEP * 1e12:.0f} ps later from edge {STEP_EDGE} on")
    print(f"* lock run edge errors (ps): {' '.join(f'{error * 1e12:.1f}' for error in lock['errors'])}")
    print(f"* lock run filter charge after each edge (fC), measured/expected: "
          + " ".join(f"{measured * 1e15:.3f}/{expected * 1e15:.3f}"
                     for measured, expected in zip(lock["charges"], lock["expected"])))
    print(f"{mark}lock_run_first_err_ps = {lock['first_err_ps']:.2f}")
    for name, (errors, measured, expected) in sides(lock).items():
        print(f"{mark}lock_run_{name}_err_ps = {np.mean(errors) * 1e12:.2f}")
        print(f"{mark}lock_run_{name}_charge_fc = {np.sum(measured) * 1e15:.4f}")
        print(f"{mark}lock_run_{name}_expected_fc = {np.sum(expected) * 1e15:.4f}")
        print(f"{mark}lock_run_{name}_charge_ratio = {charge_ratio(measured, expected):.3f}")
    print(f"{mark}lock_run_count = {min(lock['count'])}")
    print(f"{mark}lock_run_fout_ghz = {lock['fout_ghz']:.5g}")

    lock_agreement = None
    if lock["errors"].size == LOCK_EDGES and not lock["slips"]:
        model, _ = rnloop.phase_step(params, RATIO, code, lock["start_vctl"], lock["start_vz"], lock["errors"][0],
                                     LOCK_EDGES, folder / "step_lock", ref_step=(STEP_EDGE, REF_STEP), comments=sources)
        lock_agreement = agreement.difference_pct(lock["errors"], model, REF_STEP)
        print(f"* lock-run agreement: the real-number loop on the fitted curve from the lock run's own start and "
              f"first error, with the same reference step, as a share of the step; model edge errors (ps): "
              f"{' '.join(f'{error * 1e12:.1f}' for error in model)}")
        print(f"{mark}lock_run_step_err_pct = {lock_agreement:.2f}")
    else:
        print("* no lock-run agreement: the lock run's feedback does not pair one to one with its reference edges")
    clock.book("lock model")

    # rows
    watchdog = watchdog_power(folder / "wdog")
    clock.book("watchdog")
    print(f"* lock_err_ps comes from the settling run, power_mw (at tt) and lock_run_power_mw from the lock run "
          f"with the watchdog's own run ({watchdog * 1e6:.1f} uW) added, step_err_pct is the worse of settle_step_err_pct and "
          "lock_run_step_err_pct, preset_err_pct from the ring held where the precharge landed; every lock_run_* "
          "figure is the lock run's and every settle_* figure the settling run's")
    if lock_agreement is not None:
        print(f"{mark}step_err_pct = {max(settle_agreement, lock_agreement):.2f}")
    # the power row is the typical corner's alone, and is taken at 3.75 GHz
    power = lock["power_mw"] + watchdog * 1e3
    print(f"{mark}lock_run_power_mw = {power:.4g}")
    if abs(lock["fout_ghz"] * 1e9 / target - 1) >= 0.02:
        print(f"* no power figure: the lock run ran at {lock['fout_ghz']:.4g} GHz")
    elif corner["name"] == "tt":
        print(f"{mark}power_mw = {power:.4g}")
    faults = lock_faults(lock, RATIO)
    if faults:
        print(f"* no lock error figure: {'; '.join(faults)}")
    else:
        print(f"{mark}lock_err_ps = {settled['lock_err_ps']:.4g}")
    print("* CPU by part (s): " + ", ".join(f"{part} {seconds:.0f}" for part, seconds in clock.parts.items()))
    for part, seconds in clock.parts.items():
        print(f"cpu_{part.replace(' ', '_')}_s = {seconds:.1f}")
    print(f"cpu_s = {Clock.now():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, spice.SimulationError, rnloop.RnLoopError, ValueError) as error:
        spice.fail(str(error))
