# Cell views
import os
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from .layout import draw
from .views import cdl, lef

VIEWS = ("gds", "cdl", "lef")


def gds_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "etsdr"

    # Timestamps are left out so that a rebuild from the same source gives the same bytes.
    options.gds2_write_timestamps = False
    return options


def build(cell, out_dir, log=print):
    """Draw one cell and write out_dir/gds, cdl and lef; returns {view: path}."""
    out_dir = Path(out_dir)

    def say(text):
        log(f"{cell.name}: {text}")

    # draw and route before anything is written
    say("drawing")
    drawn = draw.route(cell, log=say)
    layout = draw.new_layout()
    top = layout.create_cell(cell.name)
    draw.write_layout(drawn, layout, top)

    # write beside out_dir, so that a failed write leaves out_dir as it was
    parent = out_dir.resolve().parent
    parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".etsdr-", dir=parent))
    try:
        files = {view: scratch / f"{cell.name}.{view}" for view in VIEWS}
        say("writing GDS, CDL and LEF")
        layout.write(str(files["gds"]), gds_options())
        cdl.write(cell, files["cdl"])
        lef.write(cell, drawn, layout, top, files["lef"])

        # move into place
        written = {}
        for view, path in files.items():
            target = out_dir / view / path.name
            target.parent.mkdir(parents=True, exist_ok=True)
            os.replace(path, target)
            written[view] = target
    finally:
        shutil.rmtree(scratch, ignore_errors=True)

    for view, path in written.items():
        say(f"wrote {path}")
    return written
