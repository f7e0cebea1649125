#!/usr/bin/env python3
"""Operating point of a bench deck at two node shunts, and the largest node move between them."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

# A move under 1 mV is what the preset bench's bias run already accepts as settled, and it is under
# a fifth of a percent of vdd at every corner, so no logic level or bias reads it.
LIMIT = 1e-3
# The second run is the bench's own and the first has a ten times stronger shunt, which converges
# wherever the bench's does. A node held by leakage moves about nine times as far between the two as
# the bench's own shunt moves it, so the limit holds with room.
RATIO = 10.0
SHOWN = 8


class OppointError(RuntimeError):
    pass


def bench_shunt(text):
    """The rshunt of the deck's .option lines (Ohm), or None."""
    found = re.findall(r"^\s*\.options?\b.*?\brshunt\s*=\s*([0-9.eE+-]+)", text, re.M | re.I)
    if len(set(found)) > 1:
        raise OppointError(f"the deck sets rshunt {len(found)} times: {', '.join(found)}")
    return float(found[0]) if found else None


def analysis(text):
    """op, or a one-step transient when the deck holds nodes with .ic, so that they are held as the
    bench's own transient holds them."""
    return "tran" if re.search(r"^\s*\.ic\b", text, re.M | re.I) else "op"


def circuit(text):
    """The deck without its .control blocks, .save cards and .end."""
    if not re.search(r"^\s*\.end\s*$", text, re.M | re.I):
        raise OppointError("the deck has no .end line")
    text = re.sub(r"^\s*\.control\b.*?^\s*\.endc\b[^\n]*\n?", "", text, flags=re.M | re.S | re.I)
    if re.search(r"^\s*\.(control|endc)\b", text, re.M | re.I):
        raise OppointError("the deck has an unclosed .control block")
    text = re.sub(r"^\s*\.save\b[^\n]*\n?", "", text, flags=re.M | re.I)
    text = re.sub(r"^\s*\.end\s*$.*", "", text, flags=re.M | re.S | re.I)
    if not re.search(r"^\s*[NnXxMm]\w*\s", text, re.M):
        raise OppointError("the deck has no devices")
    return text


def shunted(text, shunt):
    """The deck at one shunt: every rshunt in its .option lines replaced, or one .option added."""
    body = circuit(text)
    if bench_shunt(text) is None:
        return body + f".option rshunt={shunt:.3g}\n"
    return re.sub(r"(^\s*\.options?\b.*?\brshunt\s*=\s*)[0-9.eE+-]+", lambda match: f"{match.group(1)}{shunt:.3g}",
                  body, flags=re.M | re.I)


def deck(text, shunt, raw):
    command = "tran 1e-15 1e-15" if analysis(text) == "tran" else "op"
    return (shunted(text, shunt) + f"\n.control\nset filetype=ascii\n{command}\nwrite {raw}\n"
            "echo oppoint finished\n.endc\n.end\n")


def parse_raw(text):
    """Node voltages at the first point of an ngspice ASCII raw file: {node: V}.

    Device-internal nodes (a '#' in the name) and currents are left out."""
    count = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", text, re.M)
    head, found, values = text.partition("\nValues:\n")
    if not (count and points and found and "\nVariables:\n" in head):
        raise OppointError("not an ngspice ASCII raw file")
    count = int(count.group(1))
    if int(points.group(1)) < 1:
        raise OppointError("the raw file holds no point")
    names = []
    for line in head.split("\nVariables:\n", 1)[1].strip("\n").split("\n"):
        fields = line.split()
        if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
            raise OppointError(f"unparsed variable line {line!r}")
        names.append((fields[1], fields[2]))
    if len(names) != count:
        raise OppointError(f"{len(names)} variables listed, {count} declared")
    numbers = values.split()
    if len(numbers) < count + 1 or numbers[0] != "0":
        raise OppointError("the first point is incomplete")
    result = {}
    for (name, kind), field in zip(names, numbers[1:count + 1]):
        try:
            value = float(field.split(",")[0])
        except ValueError:
            raise OppointError(f"unparsed value {field!r} of {name}") from None
        if kind != "voltage" or "#" in name or name == "time":
            continue
        if not math.isfinite(value):
            raise OppointError(f"{name} is {value}")
        result[name.removeprefix("v(").removesuffix(")")] = value
    if not result:
        raise OppointError("the raw file holds no node voltage")
    return result


def statements(text):
    """The deck's lines with continuations joined and comments dropped, lower case."""
    lines = []
    for line in text.lower().split("\n"):
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def netlist(text):
    """{subcircuit: (ports, lines)} with the top level under the name '', from a deck's text."""
    cells, name = {"": ([], [])}, ""
    for line in statements(text):
        fields = line.split()
        if fields[0] == ".subckt":
            name = fields[1]
            cells[name] = ([field for field in fields[2:] if "=" not in field], [])
        elif fields[0] == ".ends":
            name = ""
        elif not fields[0].startswith("."):
            cells[name][1].append(fields)
    return cells


def gate_count(cells, node, cell=""):
    """How many device gates read the node, a dotted path such as xdiv.hin, through every level below.

    Devices are the kit's four-terminal N cards (drain gate source bulk); a node that no gate reads is
    the inner node of a series stack, a plate or a wire."""
    path = node.lower().split(".")
    for instance in path[:-1]:
        found = [fields for fields in cells[cell][1] if fields[0] == instance]
        if not found:
            raise OppointError(f"no instance {instance} on the path to {node}")
        cell = [field for field in found[0][1:] if "=" not in field][-1]
        if cell not in cells:
            raise OppointError(f"no subcircuit {cell} for {instance}")
    return _gates(cells, cell, path[-1])


def _gates(cells, cell, net):
    count = 0
    for fields in cells[cell][1]:
        if fields[0].startswith("n") and len(fields) >= 6 and fields[2] == net:
            count += 1
        elif fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            child, pins = nodes[-1], nodes[:-1]
            if child in cells and net in pins:
                ports = cells[child][0]
                count += sum(_gates(cells, child, ports[index]) for index, pin in enumerate(pins)
                             if pin == net and index < len(ports))
    return count


def moves(first, second):
    """(node, V at the first shunt, V at the second, |difference|), largest move first."""
    if set(first) != set(second):
        odd = sorted(set(first) ^ set(second))
        raise OppointError(f"the two runs differ in their nodes: {', '.join(odd[:5])}")
    table = [(node, first[node], second[node], abs(second[node] - first[node])) for node in first]
    return sorted(table, key=lambda row: (-row[3], row[0]))


def solve(text, shunt, folder, tag):
    """Node voltages of the deck at one shunt, run in folder."""
    raw = f"oppoint_{tag}.raw"
    name = f"oppoint_{tag}"
    (folder / f"{name}.sp").write_text(f"* {name}\n" + deck(text, shunt, raw))
    (folder / raw).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=spice.environment(folder),
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    fatal = [line.strip() for line in log.split("\n") if spice.FATAL.search(line)]
    fatal += [line.strip() for line in log.split("\n") if "could not be simulated" in line]
    if done.returncode or fatal or "oppoint finished" not in log or not (folder / raw).exists():
        reason = fatal[:2] or [f"exit code {done.returncode}"]
        raise OppointError(f"no operating point at rshunt {shunt:.3g}: {reason} (see {folder / name}.log)")
    return parse_raw((folder / raw).read_text())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--shunts", help="two shunts in Ohm, e.g. 1e11,1e12; default a tenth of the deck's "
                                         "own and the deck's own")
    parser.add_argument("--limit", type=float, default=LIMIT, help="largest node move allowed (V)")
    parser.add_argument("--folder", type=Path, help="run folder, default build/run/oppoint/DECK")
    parser.add_argument("--show", type=int, default=SHOWN, help="how many of the largest moves to list")
    options = parser.parse_args()
    text = options.deck.read_text()
    if options.shunts:
        shunts = [float(value) for value in options.shunts.split(",")]
        if len(shunts) != 2:
            raise OppointError("give exactly two shunts")
    else:
        own = bench_shunt(text)
        if own is None:
            raise OppointError("the deck sets no rshunt, so give --shunts")
        shunts = [own / RATIO, own]
    folder = options.folder or spice.workdir("oppoint") / options.deck.stem
    folder.mkdir(parents=True, exist_ok=True)

    first = solve(text, shunts[0], folder, "first")
    second = solve(text, shunts[1], folder, "second")
    table = moves(first, second)
    cells = netlist(text)
    print(f"* {options.deck}: {analysis(text)} at rshunt {shunts[0]:.3g} and {shunts[1]:.3g} Ohm, {len(table)} nodes")
    print(f"* {'node':<32} {'V first':>10} {'V second':>10} {'move':>12} gates")
    for node, low, high, move in table[:options.show]:
        print(f"* {node:<32} {low:10.6f} {high:10.6f} {move * 1e3:9.4f} mV {gate_count(cells, node):5d}")
    node, _, _, worst = table[0]
    print(f"largest_move_mv = {worst * 1e3:.4f}")
    print(f"largest_move_node = {node}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if worst > options.limit:
        spice.fail(f"{node} moves {worst * 1e3:.3f} mV between the two shunts, over {options.limit * 1e3:g} mV")


if __name__ == "__main__":
    try:
        main()
    except (OppointError, OSError, ValueError) as error:
        spice.fail(str(error))
