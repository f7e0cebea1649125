"""Runs ngspice decks for the command benches, inside or outside signoff."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"

# lines of a log that make a run worthless
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                   r"could not find a valid modelname", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner in force: signoff's environment, else tt from the limits file."""
    name = os.environ.get("SIGNOFF_CORNER", "tt")
    if "SIGNOFF_CORNER" in os.environ:
        return {"name": name, "process": os.environ["SIGNOFF_PROCESS"], "vdd": float(os.environ["SIGNOFF_VDD"]),
                "temp": float(os.environ["SIGNOFF_TEMP"]), "rscale": float(os.environ["SIGNOFF_RSCALE"]),
                "cscale": float(os.environ["SIGNOFF_CSCALE"]), "cwire": float(os.environ["SIGNOFF_CWIRE"])}
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    entry = next(entry for entry in limits["corner"] if entry["name"] == name)
    return {"name": name, "process": entry["process"], "vdd": entry["vdd"], "temp": entry["temp"], **entry["params"]}


def workdir(name):
    """The run folder: signoff's, else build/run/NAME."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "run" / name))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header():
    """Models, temperature and corner parameters, as signoff gives them."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    here = corner()
    lines = [f".include {KIT}/models/ngspice/7nm_{here['process'].upper()}.pm", f".temp {here['temp']}",
             f".param vdd={here['vdd']}"]
    lines += [f".param {key}={here[key]}" for key in ("rscale", "cscale", "cwire")]
    return "\n".join(lines) + "\n"


def cells(names):
    """Subcircuit text of our cells: signoff's netlist, else the files in spice/."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)



def has_cell(name):
    """Whether the netlist in force defines the cell: signoff's netlist, else a file in spice/."""
    if "SIGNOFF_NETLIST" in os.environ:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M) is not None
    return (ROOT / "spice" / f"{name}.sp").exists()

def environment(folder):
    """ngspice start-up: signoff's .spiceinit, else one written beside the deck."""
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (folder / ".spiceinit").write_text(
            f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {KIT}/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(folder)
    return env


def level(name):
    """Text of a parent level in spice/ (fdc, pll), which is not a signoff cell."""
    return (ROOT / "spice" / f"{name}.sp").read_text()


def run(name, body, cell_names, folder=None, minutes=30, netlist=None):
    """Run one deck; returns the log text. Raises SimulationError on any error or an unfinished run.

    The deck holds the header, the cells (or the given netlist text), the parent levels named among
    cell_names (fdc, pll) and the body."""
    folder = Path(folder) if folder else workdir(name)
    deck = folder / f"{name}.sp"
    parents = "\n".join(level(parent) for parent in ("fdc", "pll") if parent in cell_names)
    if netlist is None:
        netlist = cells([cell for cell in cell_names if cell not in ("fdc", "pll")])
    deck.write_text(f"* {name}\n{header()}\n{netlist}\n{parents}\n{body}\n.end\n")
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment(folder), capture_output=True,
                              text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran over {minutes} minutes") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    found = [line.strip() for line in text.split("\n") if FATAL.search(line)]
    if done.returncode or found:
        raise SimulationError(f"{name}: {found[:2] or ['exit code %d' % done.returncode]} (see {log})")
    if "bench finished" not in text:
        raise SimulationError(f"{name}: the run did not reach its end marker (see {log})")
    return text


def control(analysis, save, data="wave.txt"):
    """A .control block that runs one analysis, writes the saved vectors and marks its end."""
    return (".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n"
            f"{analysis}\nwrdata {data} {' '.join(save)}\necho bench finished\n.endc\n")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)
