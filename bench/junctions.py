"""Source and drain junction geometry for the kit's BSIM-CMG devices, and a one-device check of what the model does with it."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import mismatch  # noqa: E402
import spice  # noqa: E402

# Kit geometry: tfin and fpitch of the model cards, and the 54 nm gate pitch of the kit's own cell
# netlists. A source or drain fills the space between two gates of minimum length, whatever the
# device's own length, since a long gate is drawn on the same pitch.
FIN_THICKNESS = 6.5e-9
FIN_PITCH = 27e-9
GATE_PITCH = 54e-9
MINIMUM_LENGTH = 21e-9
DIFFUSION = GATE_PITCH - MINIMUM_LENGTH

# Zero-bias junction parameters that BSIM-CMG 111 takes when the card sets none (CJS, CJSWS,
# PBS, PBSWS, MJS, MJSWS), as in the kit's cards
CJS = 5e-4
CJSWS = 5e-10
PBS = PBSWS = 1.0
MJS, MJSWS = 0.5, 0.33

GEOMETRY = ("asej", "adej", "psej", "pdej")
MODEL = re.compile(r"^[np]mos_(lvt|rvt|slvt|sram)$", re.I)

# One-device check: each device alone, gate, source and bulk on ground, drain at each bias
FINS = (1, 2, 4)
BIASES = (0.0, 0.35, 0.70)
FREQUENCY = 1e9
TOLERANCE = 0.01


class JunctionError(ValueError):
    pass


def regions(fingers):
    """(drain regions, source regions, drain ends, source ends) of a device of the given fingers.

    Inner regions are shared by two fingers. The source takes the outer regions of an even count."""
    if fingers < 1 or fingers != int(fingers):
        raise JunctionError(f"{fingers} fingers")
    fingers = int(fingers)
    drains = (fingers + 1) // 2
    sources = fingers + 1 - drains
    if fingers % 2:
        return drains, sources, 1, 1
    return drains, sources, 0, 2


def geometry(fins, fingers=1, rule="fin"):
    """{asej, adej, psej, pdej} in m^2 and m.

    rule "fin": the junction is the base of each fin under a source or drain, tfin wide and DIFFUSION
    long, and its perimeter leaves out the gate edges (the model's gate-sidewall term, CJSWGS times
    the fin's width, covers those). rule "footprint": a planar device of nfin x fpitch width, which
    has four times the area and, from three fins on, less perimeter."""
    if fins < 1 or fins != int(fins):
        raise JunctionError(f"{fins} fins")
    drains, sources, drain_ends, source_ends = regions(fingers)
    if rule == "fin":
        width, end = fins * FIN_THICKNESS, fins * FIN_THICKNESS
        side = 2 * fins * DIFFUSION
    elif rule == "footprint":
        width, end = fins * FIN_PITCH, fins * FIN_PITCH
        side = 2 * DIFFUSION
    else:
        raise JunctionError(f"no rule {rule!r}")
    return {"asej": sources * width * DIFFUSION, "adej": drains * width * DIFFUSION,
            "psej": sources * side + source_ends * end, "pdej": drains * side + drain_ends * end}


def expected(area, perimeter, reverse):
    """Junction capacitance (F) at a reverse bias (V) from the model's equations and defaults."""
    if reverse < 0:
        raise JunctionError("forward bias is outside this check")
    return CJS * area * (1 + reverse / PBS) ** -MJS + CJSWS * perimeter * (1 + reverse / PBSWS) ** -MJSWS


def parse(line):
    """{name: value} of a kit device line's parameters, or None for any other line."""
    words = line.partition("$")[0].split()
    if not words or words[0][0] not in "Nn" or len(words) < 6 or not MODEL.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise JunctionError(f"expected name=value after the model: {line.strip()!r}")
        key, value = word.lower().split("=", 1)
        params[key] = value
    return params


def annotate(text, rule="fin"):
    """Netlist text with the junction geometry on every kit device line; other lines are kept as they are."""
    out = []
    for line in mismatch.joined(text):
        params = parse(line)
        if params is None:
            out.append(line)
            continue
        given = [key for key in GEOMETRY if key in params]
        if given:
            raise JunctionError(f"already has {', '.join(given)}: {line.strip()!r}")
        if "nfin" not in params:
            raise JunctionError(f"nfin missing: {line.strip()!r}")
        fins = mismatch.number(params["nfin"])
        fingers = mismatch.number(params.get("nf", "1"))
        extra = " ".join(f"{key}={value:.4g}" for key, value in geometry(fins, fingers, rule).items())
        code, bar, comment = line.partition("$")
        out.append(f"{code.rstrip()} {extra}" + (f" {bar}{comment}" if bar else ""))
    return "\n".join(out)


def devices(text):
    """(line, params) of every kit device line in a netlist."""
    found = []
    for line in mismatch.joined(text):
        params = parse(line)
        if params is not None:
            found.append((line.strip(), params))
    return found


def stale(text, rule="fin", tolerance=1e-3):
    """Device lines whose junction geometry is missing or is not the rule's for their fins and fingers."""
    problems = []
    for line, params in devices(text):
        if "nfin" not in params:
            problems.append(f"nfin missing: {line!r}")
            continue
        want = geometry(mismatch.number(params["nfin"]), mismatch.number(params.get("nf", "1")), rule)
        for key, value in want.items():
            if key not in params:
                problems.append(f"{key} missing: {line!r}")
                break
            if abs(mismatch.number(params[key]) / value - 1) > tolerance:
                problems.append(f"{key}={params[key]} against {value:.4g} by the {rule} rule: {line!r}")
                break
    return problems


def check_deck(biases=BIASES, fins=FINS):
    """One deck: every device type, fin count, bias and geometry (none, fin rule, footprint) alone."""
    lines, names = [], []
    for polarity, model in ((1, "nmos_lvt"), (-1, "pmos_lvt")):
        for count in fins:
            for bias in biases:
                for rule in ("none", "fin", "footprint"):
                    name = f"{model[0]}{count}_{round(bias * 1000)}_{rule}"
                    extra = "" if rule == "none" else " ".join(
                        f"{key}={value:.6g}" for key, value in geometry(count, 1, rule).items())
                    lines += [f"vd_{name} d_{name} 0 dc {polarity * bias:.3f} ac 1",
                              f"N{name} d_{name} 0 0 0 {model} l=21n nfin={count} {extra}".rstrip()]
                    names.append(name)
    control = [".control", "op"] + [f"let cjdt_{name} = @n{name}[cjdt]" for name in names]
    control += [f"print cjdt_{name}" for name in names]
    control += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    control += [f"let cdd_{name} = -imag(i(vd_{name}))/(2*pi*{FREQUENCY:g})" for name in names]
    control += [f"print cdd_{name}" for name in names] + ["echo bench finished", ".endc"]
    return "\n".join(lines + control), names


PRINTED = re.compile(r"^(cjdt|cdd)_(\w+?)\s*=\s*([-+0-9.eE]+)\s*$")


def printed(log, names):
    """{name: (cjdt, cdd)} from the deck's print lines; a missing or doubled value fails."""
    found = {}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match:
            kind, name, value = match.groups()
            entry = found.setdefault(name, {})
            if kind in entry:
                raise JunctionError(f"{kind} of {name} printed twice")
            entry[kind] = float(value)
    missing = [name for name in names if set(found.get(name, {})) != {"cjdt", "cdd"}]
    if missing:
        raise JunctionError(f"no values for {', '.join(missing[:3])}")
    return {name: (found[name]["cjdt"], found[name]["cdd"]) for name in names}


def table(values):
    """Rows of the check: model, fins, bias, Cdd without geometry, with each rule, the model's CJDT and the hand value."""
    rows = []
    for name in values:
        model, rest = name[0], name[1:]
        count, millivolts, rule = rest.split("_")
        if rule != "none":
            continue
        bias = int(millivolts) / 1000
        row = {"device": "nmos_lvt" if model == "n" else "pmos_lvt", "fins": int(count), "bias": bias,
               "cdd_none": values[name][1], "cjdt_none": values[name][0]}
        for other in ("fin", "footprint"):
            key = f"{model}{count}_{millivolts}_{other}"
            area = geometry(int(count), 1, other)
            row[f"cdd_{other}"] = values[key][1]
            row[f"cjdt_{other}"] = values[key][0]
            row[f"hand_{other}"] = expected(area["adej"], area["pdej"], bias)
        rows.append(row)
    return rows


def verdicts(rows, tolerance=TOLERANCE):
    """Problems found: junction capacitance without geometry, or a model value off the hand value."""
    problems = []
    for row in rows:
        label = f"{row['device']} {row['fins']} fins at {row['bias']:.2f} V"
        if row["cjdt_none"] != 0:
            problems.append(f"{label}: CJDT {row['cjdt_none']:.3g} F without geometry")
        for rule in ("fin", "footprint"):
            if abs(row[f"cjdt_{rule}"] / row[f"hand_{rule}"] - 1) > tolerance:
                problems.append(f"{label}: CJDT {row[f'cjdt_{rule}']:.4g} F against {row[f'hand_{rule}']:.4g} F "
                                f"by hand ({rule} rule)")
            added = row[f"cdd_{rule}"] - row["cdd_none"]
            if abs(added / row[f"cjdt_{rule}"] - 1) > tolerance:
                problems.append(f"{label}: Cdd grows by {added:.4g} F against CJDT {row[f'cjdt_{rule}']:.4g} F "
                                f"({rule} rule)")
    return problems


def check(folder):
    body, names = check_deck()
    log = spice.run("junctions", body, [], folder=folder, netlist="")
    rows = table(printed(log, names))
    print("| Device | Fins | Drain bias (V) | Cdd, no geometry (aF) | Cdd, fin rule (aF) | CJDT, fin rule (aF) | "
          "By hand, fin rule (aF) | Cdd, footprint (aF) | CJDT, footprint (aF) |")
    print("|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['device']} | {row['fins']} | {row['bias']:.2f} | {row['cdd_none'] * 1e18:.1f} | "
              f"{row['cdd_fin'] * 1e18:.1f} | {row['cjdt_fin'] * 1e18:.1f} | {row['hand_fin'] * 1e18:.1f} | "
              f"{row['cdd_footprint'] * 1e18:.1f} | {row['cjdt_footprint'] * 1e18:.1f} |")
    problems = verdicts(rows)
    for problem in problems:
        print(f"* {problem}")
    print(f"junction_problems = {len(problems)}")
    print(f"cjdt_none_max_af = {max(abs(row['cjdt_none']) for row in rows) * 1e18:.3g}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("check", "annotate", "stale"))
    parser.add_argument("files", nargs="*", help="netlists to annotate; the result goes to standard output")
    parser.add_argument("--rule", default="fin", choices=("fin", "footprint"))
    parser.add_argument("--out", default=None, help="run folder of the check")
    args = parser.parse_args()
    if args.action == "annotate":
        if not args.files:
            raise JunctionError("no netlist given")
        for name in args.files:
            sys.stdout.write(annotate(Path(name).read_text(), args.rule))
        return
    if args.action == "stale":
        problems = [f"{name}: {problem}" for name in args.files for problem in stale(Path(name).read_text(), args.rule)]
        print("\n".join(problems) or f"{len(args.files)} netlists follow the {args.rule} rule")
        if problems or not args.files:
            sys.exit(1)
        return
    folder = Path(args.out) if args.out else spice.workdir("junctions")
    folder.mkdir(parents=True, exist_ok=True)
    if check(folder):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (JunctionError, mismatch.MismatchError, measure.MeasureError, spice.SimulationError, OSError) as error:
        spice.fail(str(error))
