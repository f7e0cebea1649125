"""Draw the routed pll_ctrl from the flow bench's final database into a small PNG."""

import os
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image, PngImagePlugin

DATABASE = Path("work/results/asap7/pll_ctrl/base/6_final.odb")
WIDTH = 800
COLOURS = 32
LIMIT_BYTES = 200_000

# OpenROAD's image export needs its GUI, so the drawing runs inside gui::show, offscreen
DRAW = """\
gui::fit
gui::set_display_controls "Nets/Power" visible false
gui::set_display_controls "Nets/Ground" visible false
gui::set_display_controls "Instances/Physical/Fill cell" visible false
gui::set_display_controls "Misc/Scale bar" visible true
save_image -width {width} {{{image}}}
"""
OPEN = """\
read_db {{{database}}}
gui::show "source {{{draw}}}" false
"""


class LayoutError(RuntimeError):
    pass


def find_database(folder):
    """The final database in a run folder of the flow bench."""
    database = Path(folder) / DATABASE
    if not database.is_file():
        raise LayoutError(f"no routed database at {database}")
    return database


def export(database, image, width=WIDTH):
    """Full-colour image of the database by OpenROAD, which only warns when it cannot write one."""
    with tempfile.TemporaryDirectory() as scratch:
        draw, script = Path(scratch) / "draw.tcl", Path(scratch) / "open.tcl"
        draw.write_text(DRAW.format(width=width, image=image))
        script.write_text(OPEN.format(database=database, draw=draw))
        env = dict(os.environ, QT_QPA_PLATFORM="offscreen", XDG_RUNTIME_DIR=scratch)
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                              capture_output=True, text=True, env=env)
    log = done.stdout + done.stderr
    if done.returncode != 0 or "[ERROR" in log or "Error:" in log or "GUI-0078" in log or not Path(image).is_file():
        raise LayoutError(f"OpenROAD drew no image of {database} ({done.returncode}): {log[-400:]}")


def reduce(source, target, note, colours=COLOURS, limit=LIMIT_BYTES):
    """Palette copy of the image, with the note as its description; fails above the size limit."""
    with Image.open(source) as image:
        small = image.convert("RGB").quantize(colors=colours, method=Image.Quantize.MEDIANCUT)
    text = PngImagePlugin.PngInfo()
    text.add_text("Description", note)
    text.add_text("Software", "bench/plot_layout.py")
    small.save(target, optimize=True, pnginfo=text)
    size = Path(target).stat().st_size
    if size > limit:
        raise LayoutError(f"{target} holds {size} bytes, more than {limit}")
    return size


def main(arguments):
    if len(arguments) != 3:
        raise LayoutError("usage: plot_layout.py FLOW_RUN_FOLDER IMAGE.png NOTE")
    folder, target, note = arguments
    database = find_database(folder)
    with tempfile.TemporaryDirectory() as scratch:
        full = Path(scratch) / "full.png"
        export(database.resolve(), full)
        size = reduce(full, target, note)
    print(f"{target}: {size} bytes from {database}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LayoutError, OSError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
