"""Seeded threshold mismatch for SPICE netlists: every instance gets its own draw."""

import hashlib
import math
import re

import numpy as np

# 15 mV on a minimum device (one fin, one finger, 21 nm), falling as one over the square root of area
SIGMA_V = 0.015
MINIMUM_LENGTH = 21e-9

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MismatchError(ValueError):
    pass


def number(text):
    """A SPICE number such as 21n, 4.2e-8 or 3; anything else fails."""
    found = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise MismatchError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def sigma(nfin, nf, length):
    """Threshold sigma (V) of a device of nfin fins, nf fingers and the given length (m)."""
    area = nfin * nf * length / MINIMUM_LENGTH
    if area <= 0:
        raise MismatchError(f"device area {area} is not positive")
    return SIGMA_V / math.sqrt(area)


def device_sigma(line):
    """Sigma of one device line 'Nname d g s b model l=.. nfin=.. [nf=..]'."""
    code = line.split("$")[0].split(";")[0]
    words = code.split()
    params = dict(word.lower().split("=", 1) for word in words if "=" in word)
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5:
        raise MismatchError(f"expected four nodes and a model: {line.strip()!r}")
    if "delvtrand" in params:
        raise MismatchError(f"already has a mismatch draw: {line.strip()!r}")
    if "l" not in params or "nfin" not in params:
        raise MismatchError(f"l or nfin missing: {line.strip()!r}")
    return sigma(number(params["nfin"]), number(params.get("nf", "1")), number(params["l"]))


def joined(text):
    """Netlist lines with '+' continuations folded into the line they continue."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (header line, body lines)} of every .subckt in the text."""
    found, current = {}, None
    for line in joined(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            if current:
                raise MismatchError(f"nested .subckt {words[1]} inside {current}")
            current = words[1]
            found[current] = (line, [])
        elif head == ".ends":
            if not current:
                raise MismatchError(".ends without .subckt")
            current = None
        elif current:
            found[current][1].append(line)
    if current:
        raise MismatchError(f".subckt {current} has no .ends")
    return found


def instance_cell(line, known):
    """The subcircuit an X line instantiates, or None when it is not one of ours."""
    words = [word for word in line.split("$")[0].split() if "=" not in word]
    return words[-1] if len(words) > 1 and words[-1] in known else None


def apply(cells, body, seed):
    """Copy every cell that body instantiates, once per instance, with a fresh delvtrand on each device.

    Returns (subcircuit text, body) in which each instance names its own copy. Each draw follows
    from the seed and the device's path (path_offset), so a seed gives the same values every time and
    a device added to a cell leaves every other draw as it was. Seed None makes the copies without a
    draw.
    """
    known = subcircuits(cells)
    copies = []

    def drawn(line, path):
        spread = device_sigma(line)
        if seed is None:
            return line
        device = line.split()[0].lower()
        draw = spread * path_offset(seed, f"{path}/{device}" if path else device)
        code, _, comment = line.partition("$")
        return f"{code.rstrip()} delvtrand={draw:.6e}" + (f" ${comment}" if comment else "")

    def copy(cell, path):
        header, lines = known[cell]
        name = f"{cell}__{path}"
        words = header.split()
        out = [" ".join([words[0], name] + words[2:])]
        for line in lines:
            stripped = line.strip()
            if stripped[:1].lower() == "n":
                out.append(drawn(stripped, path))
            elif stripped[:1].lower() == "x" and instance_cell(stripped, known):
                out.append(renamed(stripped, path))
            else:
                out.append(line)
        out.append(".ends")
        copies.append("\n".join(out))
        return name

    def renamed(line, path):
        cell = instance_cell(line, known)
        instance = line.split()[0]
        name = copy(cell, f"{path}_{instance}" if path else instance)
        words = line.split("$")[0].split()
        index = len(words) - 1 - words[::-1].index(cell)
        words[index] = name
        return " ".join(words)

    out = []
    for line in joined(body):
        stripped = line.strip()
        if stripped[:1].lower() == "x" and instance_cell(stripped, known):
            out.append(renamed(stripped, ""))
        elif stripped[:1].lower() == "n":
            out.append(drawn(stripped, ""))
        else:
            out.append(line)
    return "\n\n".join(copies) + "\n", "\n".join(out)


# ---- draws keyed by device path ----

def path_offset(seed, path):
    """A device's threshold offset in units of its sigma, fixed by the seed and its path."""
    digest = hashlib.sha256(f"{seed}:{path}".encode()).digest()[:8]
    return float(np.random.default_rng([int.from_bytes(digest, "little"), seed]).standard_normal())


def by_path(text, tops, seed, top_name, fixed=None):
    """Cell text in which every instance has its own copy of its subcircuit, with delvtrand drawn.

    tops maps each instance of a deck to its cell, for example {"xring1": "rring"}, and top_name(cell,
    instance) names the copy that the deck instantiates. Each device's draw follows from the seed and
    its path below the deck's own instances, so a replica keeps its offsets in every deck that names it
    alike. A top copy that keeps its cell's own name (a parent level such as fdc) adds nothing to the
    paths below it. Deeper copies are named CELL__PATH.

    fixed ({path: V}, for example {"xcmp4/npb": -17.64e-3}) sets the delvtrand of the devices it names,
    and every other device keeps the seed's draw, or a draw of zero with seed None. Each path must
    name exactly one device of the deck."""
    cells = {name.lower(): found for name, found in subcircuits(text).items()}
    copies = []
    chosen = fixed_draws(fixed)
    used = set()

    def copy(cell, name, path):
        if cell not in cells:
            raise MismatchError(f"cell {cell} is not in the netlist")
        header, body = cells[cell]
        lines = [" ".join([".subckt", name, *header.split()[2:]])]
        for line in body:
            words = line.split("$")[0].split()
            if words and words[0][0].lower() == "x":
                child = words[-1].lower()
                child_path = f"{path}/{words[0].lower()}" if path else words[0].lower()
                words[-1] = copy(child, f"{child}__{child_path.replace('/', '_')}", child_path)
                lines.append(" ".join(words))
            elif words and words[0][0].lower() == "n":
                device = f"{path}/{words[0].lower()}" if path else words[0].lower()
                spread = device_sigma(" ".join(words))
                value = 0.0 if seed is None else spread * path_offset(seed, device)
                if device in chosen:
                    if device in used:
                        raise MismatchError(f"device {device} is placed twice in the deck")
                    used.add(device)
                    value = chosen[device]
                lines.append(" ".join(words) + f" delvtrand={value:.6f}")
            else:
                lines.append(line)
        copies.append("\n".join(lines + [f".ends {name}"]))
        return name

    for instance, cell in tops.items():
        name = top_name(cell, instance)
        copy(cell.lower(), name, "" if name == cell.lower() else instance.lower())
    missing = sorted(set(chosen) - used)
    if missing:
        raise MismatchError(f"no device of the deck at {', '.join(missing)}")
    return "\n\n".join(copies) + "\n"


def fixed_draws(fixed):
    """{path: V} with lower-case paths, from a dict of device paths and threshold offsets in volts.

    An offset must be a finite number under 0.2 V, so that a value typed in mV fails."""
    chosen = {}
    for path, value in (fixed or {}).items():
        key = str(path).strip().lower()
        if not re.fullmatch(r"[a-z0-9_]+(/[a-z0-9_]+)*", key):
            raise MismatchError(f"not a device path: {path!r}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MismatchError(f"offset of {path} is not a number: {value!r}")
        if abs(value) >= 0.2:
            raise MismatchError(f"offset of {path} is {value} V, not a threshold offset in volts")
        if key in chosen:
            raise MismatchError(f"device {key} is given twice")
        chosen[key] = float(value)
    return chosen
