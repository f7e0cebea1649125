"""Output buffer testbench: the ring drives obuf while the gate opens and closes at every phase offset."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["vco_cell", "vco_bias", "ring", "obuf"]
OUTPUTS = ["ck0", "ck90", "ck180", "ck270"]
TARGET = 3.75e9
BANDS = range(8)
# The tuning grid reaches above the loop's 0.50 V control range, so a slow ring at ss can still be set to
# 3.75 GHz. The output names the vctl used.
GRID = (0.20, 0.60)
EVENTS = 16
EDGE = 20e-12
RELEASE = 1.5e-9
FIRST_EVENT = 2.2e-9
LOAD = "20f"
CLEAR = 200e-12

# Gate edges come three ring periods apart (and a step of the walk). The reset comes four periods
# after the last edge, with the gate open, and the buffers reopen after it. The first output edge
# after an opening takes up to about three periods (805 ps at ss with R and C low), so a reset at a
# fixed 800 ps could fall before it.
APART = 3
RESET_PERIODS = 4
RESET_LENGTH = 0.6e-9
REOPEN = 1.5e-9

# Runs: the tuning grid, the tuning point, the rate check and the gate run, each with its own length,
# measuring window and trap step. The grid only picks a band and the tuning point's first guess, so
# it is short and coarse. The tuning point's rate sets the final vctl, about 0.13 V for every GHz it
# reads, and the ring start kicks vctl through the 1 kOhm and C2 (about 1.2 ns), so its window stays
# 1.2 to 3 ns. The check then reads the loaded ring's rate within 0.03 % of its settled value. The
# gate run at 2 ps gave the same narrowest pulse as at 1 ps within 0.04 ps (tt). At ff trap stalls on
# the ring cells' load devices above 2.5 ps (the grid stopped at 6 ps), so the grid runs at 2.5 ps there.
GRID_RUN = {"stop": 2.0e-9, "start": 0.8e-9, "step": "4p"}
FAST_GRID_STEP = "2.5p"
TUNE_RUN = {"stop": 3.0e-9, "start": 1.2e-9, "step": "2p"}
CHECK_RUN = {"stop": 5.0e-9, "start": 3.0e-9, "step": "2p"}
GATE_STEP = "2p"

# Every node gets a 10 GOhm shunt, so the operating point converges at -40 C, where the inner nodes of
# the stacks float with almost no leakage. It draws under 0.1 nA a node.
OPTIONS = ".options rshunt=1e10"


def band_pins(band):
    return " ".join("vdd" if band >> bit & 1 else "vss" for bit in range(3))


def ring_lines(tag, band, vctl, vdd):
    """One ring, its control voltage through 1 kOhm onto the filter's C2, and a divider input on p0."""
    nodes = " ".join(f"{tag}p{index}" for index in range(8))
    return [f"vctl{tag} vsrc{tag} 0 {vctl}", f"Rctl{tag} vsrc{tag} vctl{tag} 1k",
            f"Cctl{tag} vctl{tag} vss {{1.25p*cscale}}",
            f"Xring{tag} vctl{tag} en {band_pins(band)} {nodes} vdd vss ring",
            f"Ndiv{tag}n div{tag} {tag}p0 vss vss nmos_lvt l=21n nfin=2",
            f"Ndiv{tag}p div{tag} {tag}p0 vdd vdd pmos_lvt l=21n nfin=2",
            f"Cwdiv{tag} div{tag} vss {{cwire}}"]


def input_lines(tag):
    """The restore inverters that obuf puts on p0 p2 p4 p6, standing in for it while the ring is tuned."""
    lines = []
    for index in (0, 2, 4, 6):
        lines += [f"Nin{tag}{index}n in{tag}{index} {tag}p{index} vss vss nmos_lvt l=21n nfin=2",
                  f"Nin{tag}{index}p in{tag}{index} {tag}p{index} vdd vdd pmos_lvt l=21n nfin=2",
                  f"Cwin{tag}{index} in{tag}{index} vss {{cwire}}"]
    return lines


def enable_lines(vdd):
    return [f"vdd vdd 0 {vdd}", "vss vss 0 0", f"ven ensrc 0 pwl(0 0 50p 0 {50e-12 + EDGE} {vdd})", "Ren ensrc en 1k"]


def ring_rates(settings, vdd, name, run, loaded=False):
    """Frequency of p0 for each (band, vctl) in settings, all rings in one deck (Hz); nan if it barely runs.

    run gives the deck's stop, the start of its measuring window and its step. loaded puts a whole
    obuf, held in reset, on each ring in place of its input inverters."""
    lines = enable_lines(vdd)
    for index, (band, vctl) in enumerate(settings):
        tag = f"r{index}"
        lines += ring_lines(tag, band, vctl, vdd)
        if loaded:
            outputs = " ".join(f"{tag}{output}" for output in OUTPUTS)
            lines += [f"Xobuf{tag} {tag}p0 {tag}p2 {tag}p4 {tag}p6 vss vss {outputs} vdd vss obuf"]
        else:
            lines += input_lines(tag)
    save = [f"v(r{index}p0)" for index in range(len(settings))]
    analysis = f"tran {run['step']} {run['stop']:.4g} 0 {run['step']}"
    body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(analysis, save, data=f"{name}.txt")
    folder = spice.workdir("obuf")
    spice.run(name, body, CELLS, folder=folder)
    wave = measure.load(folder / f"{name}.txt")
    rates = []
    for index in range(len(settings)):
        edges = measure.crossings(wave["time"], wave[f"v(r{index}p0)"], vdd / 2)
        edges = edges[edges > run["start"]]
        rates.append(measure.frequency(edges) if edges.size >= 3 else float("nan"))
    return rates


def choose_band(table, target):
    """The band whose middle rate sits nearest the target, among those that reach it; None if none do."""
    best = None
    for band, rates in table.items():
        if np.all(np.isfinite(rates)) and min(rates) <= target <= max(rates):
            distance = abs(np.log(np.sqrt(min(rates) * max(rates)) / target))
            if best is None or distance < best[0]:
                best = (distance, band)
    return None if best is None else best[1]


def middle(rates):
    """Geometric middle of a band's rates; a band that barely runs counts as below any target."""
    return float(np.sqrt(min(rates) * max(rates))) if np.all(np.isfinite(rates)) else 0.0


def search_band(rates_of, target, bands=BANDS):
    """choose_band's answer over every band, from only the bands that a bisection measures; returns the
    band (None if no band reaches the target) and the rates measured, {band: rates}.

    The middle of a band's rates rises with the band, so the nearest middle lies at the first band
    whose middle reaches the target or at the band below it. rates_of(band) measures one band."""
    bands = list(bands)
    table = {}

    def rates(band):
        if band not in table:
            table[band] = list(rates_of(band))
        return table[band]

    low, high = 0, len(bands)
    while low < high:
        half = (low + high) // 2
        if middle(rates(bands[half])) >= target:
            high = half
        else:
            low = half + 1
    near = [bands[index] for index in (low - 1, low) if 0 <= index < len(bands)]
    chosen = choose_band({band: rates(band) for band in near}, target)
    order = [middle(table[band]) for band in sorted(table)]
    if any(later <= earlier for earlier, later in zip(order, order[1:]) if earlier > 0):
        raise measure.MeasureError(f"the bands' middle rates do not rise with the band: {order}")
    return chosen, table


def control_for(vctls, rates, target):
    """Control voltage for the target rate, interpolated on a monotonic curve."""
    order = np.argsort(rates)
    rates, vctls = np.asarray(rates, float)[order], np.asarray(vctls, float)[order]
    if not rates[0] <= target <= rates[-1]:
        raise measure.MeasureError(f"{target:g} Hz lies outside {rates[0]:g} to {rates[-1]:g} Hz")
    return float(np.interp(target, rates, vctls))


def tune(vdd, corner_name):
    """Band and vctl for a ring near 3.75 GHz, from the grid and one correction."""
    grid = {**GRID_RUN, "step": FAST_GRID_STEP} if corner_name == "ff" else GRID_RUN

    def rates_of(band):
        return ring_rates([(band, vctl) for vctl in GRID], vdd, f"obuf_grid_b{band}", grid)

    band, table = search_band(rates_of, TARGET)
    if band is None:
        raise measure.MeasureError("no band reaches 3.75 GHz")
    vctl = control_for(GRID, table[band], TARGET)
    rate = ring_rates([(band, vctl)], vdd, "obuf_tune", TUNE_RUN)[0]
    if not np.isfinite(rate):
        raise measure.MeasureError(f"band {band} at {vctl:.4f} V does not run")
    points = sorted(zip(list(GRID) + [vctl], table[band] + [rate]))
    return band, control_for([point[0] for point in points], [point[1] for point in points], TARGET)


def event_times(period):
    """Gate edges that walk through the period in steps of 1/EVENTS, opening at even and closing at odd steps."""
    step = (APART + 1 / EVENTS) * period
    return [FIRST_EVENT + index * step for index in range(EVENTS + 1)]


def pulse_widths(rises, falls, windows):
    """Widths of the complete pulses, high or low, that lie inside one of the windows (s)."""
    edges = sorted([(time, 1) for time in rises] + [(time, 0) for time in falls])
    for before, after in zip(edges, edges[1:]):
        if before[1] == after[1]:
            raise measure.MeasureError(f"two {'rising' if after[1] else 'falling'} edges in a row at {after[0]:g} s")
    widths = []
    for before, after in zip(edges, edges[1:]):
        if any(start <= before[0] and after[0] <= stop for start, stop in windows):
            widths.append(after[0] - before[0])
    return widths


def unopened(events, reset, rises):
    """Gate openings (even events) after which no rising edge comes before the next opening or the reset."""
    rises = np.asarray(rises, float)
    ends = list(events[2::2]) + [reset]
    return [start for start, stop in zip(events[0::2], ends) if not np.any((rises > start) & (rises < stop))]


def duty_cycle(rises, falls, period):
    """High time over period, summed over the cycles that run back to back (no longer than 1.5 periods)."""
    rises, falls = np.asarray(rises, float), np.asarray(falls, float)
    high = total = 0.0
    for start, stop in zip(rises, rises[1:]):
        if stop - start > 1.5 * period:
            continue
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} falling edges in the cycle from {start:g} s")
        high += inside[0] - start
        total += stop - start
    if total == 0:
        raise measure.MeasureError("no complete cycle")
    return high / total


def distinct_offsets(events, reference, period, separation):
    """How many clusters the events form by their delay after the last reference edge, on a circle of one period.

    Offsets closer than the separation fall in one cluster."""
    reference = np.asarray(reference, float)
    offsets = []
    for event in events:
        before = reference[reference <= event]
        if before.size == 0:
            raise measure.MeasureError(f"no reference edge before {event:g} s")
        offsets.append(((event - before[-1]) / period) % 1.0)
    offsets = np.sort(offsets)
    gaps = np.diff(np.concatenate((offsets, [offsets[0] + 1.0])))
    return max(1, int(np.count_nonzero(gaps >= separation / period)))


def run_gates(band, vctl, period, vdd):
    """The ring and obuf with the gate stepped through the offsets, then reset with the gate open."""
    events = event_times(period)
    reset = events[-1] + RESET_PERIODS * period
    restart = reset + RESET_LENGTH
    stop = restart + REOPEN

    gate = [(0.0, 0.0)]
    for index, time in enumerate(events):
        level = vdd if index % 2 == 0 else 0.0
        gate += [(time, vdd - level), (time + EDGE, level)]
    reset_points = [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, vdd), (reset, vdd), (reset + EDGE, 0.0),
                    (restart, 0.0), (restart + EDGE, vdd)]

    def pwl(points):
        return " ".join(f"{time:.6g} {value:g}" for time, value in points)

    lines = enable_lines(vdd) + ring_lines("", band, vctl, vdd)
    lines += [f"vgate gatesrc 0 pwl({pwl(gate)})", "Rgate gatesrc gate 1k",
              f"vrstb rstbsrc 0 pwl({pwl(reset_points)})", "Rrstb rstbsrc rstb 1k",
              "Xobuf p0 p2 p4 p6 gate rstb " + " ".join(OUTPUTS) + " vdd vss obuf"]
    lines += [f"Cload{name} {name} vss {LOAD}" for name in OUTPUTS]
    save = ["v(p0)", "v(gate)", "v(rstb)"] + [f"v({name})" for name in OUTPUTS]
    body = "\n".join(lines + [OPTIONS]) + "\n" + spice.control(f"tran {GATE_STEP} {stop:.6g} 0 {GATE_STEP}", save,
                                                                       data="obuf_gate.txt")
    folder = spice.workdir("obuf")
    spice.run("obuf_gate", body, CELLS, folder=folder)
    return measure.load(folder / "obuf_gate.txt"), events, reset, restart


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    here = spice.corner()
    vdd = here["vdd"]
    try:
        band, vctl = tune(vdd, here["name"])
        tune_cpu = cpu_seconds()

        # The gate edges step through the period only if the check sees the ring's real load and its
        # settled rate.
        rate = ring_rates([(band, vctl)], vdd, "obuf_check", CHECK_RUN, loaded=True)[0]
        if not np.isfinite(rate):
            raise measure.MeasureError(f"band {band} at {vctl:.4f} V does not run")
        check_cpu = cpu_seconds() - tune_cpu
        wave, events, reset, restart = run_gates(band, vctl, 1 / rate, vdd)
        time = wave["time"]

        reference = measure.crossings(time, wave["v(p0)"], vdd / 2)
        period = 1 / measure.frequency(reference, start=RELEASE)
        windows = [(RELEASE, reset), (restart, time[-1])]
        clear_start = measure.crossings(time, wave["v(rstb)"], vdd / 2, rising=False)
        clear_stop = measure.crossings(time, wave["v(rstb)"], vdd / 2)
        if clear_start.size != 1 or clear_stop.size != 2:
            raise measure.MeasureError("rstb does not fall once and rise twice")
        widths, duties, reset_errors, clear_times = {}, {}, 0, [0.0]
        for name in OUTPUTS:
            rises = measure.crossings(time, wave[f"v({name})"], vdd / 2)
            falls = measure.crossings(time, wave[f"v({name})"], vdd / 2, rising=False)
            missed = unopened(events, reset, rises)
            if missed:
                raise measure.MeasureError(f"{name}: no pulse after the gate opened at {missed[0]:g} s")
            widths[name] = min(pulse_widths(rises, falls, windows))
            duties[name] = duty_cycle(rises, falls, period)
            during = np.concatenate((rises, falls))
            during = during[(during > clear_start[0]) & (during <= clear_stop[1])]
            clear_times.append(float(during.max() - clear_start[0]) if during.size else 0.0)
            if np.any(during > clear_start[0] + CLEAR) or np.interp(clear_stop[1], time, wave[f"v({name})"]) > vdd / 2:
                reset_errors += 1
        worst_name, worst_width = measure.worst(widths, smallest=True)
        opens = distinct_offsets(events[0::2], reference, period, period / EVENTS)
        closes = distinct_offsets(events[1::2], reference, period, period / EVENTS)
    except (spice.SimulationError, measure.MeasureError) as error:
        spice.fail(str(error))

    print(f"* ring band {band}, vctl {vctl:.4f} V; narrowest pulse on {worst_name}")
    print(f"ring_ghz = {1e-9 / period:.4f}")
    print(f"min_pulse_ps = {worst_width * 1e12:.2f}")
    for name in OUTPUTS:
        print(f"duty_{name}_pct = {duties[name] * 100:.2f}")
    print(f"offsets_open = {opens}")
    print(f"offsets_close = {closes}")
    print(f"reset_clear_ps = {max(clear_times) * 1e12:.2f}")
    print(f"reset_errors = {reset_errors}")
    total = cpu_seconds()
    print(f"cpu_tune_s = {tune_cpu:.1f}")
    print(f"cpu_check_s = {check_cpu:.1f}")
    print(f"cpu_gate_s = {total - tune_cpu - check_cpu:.1f}")
    print(f"cpu_s = {total:.1f}")


if __name__ == "__main__":
    main()
