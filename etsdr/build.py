# Cell views
import json
import os
import shutil
import tempfile
from pathlib import Path

import klayout.db as db

from . import __version__, cells
from .layout import access, draw
from .layout.geometry import crossing_counts
from .views import cdl, lef

VIEWS = ("gds", "cdl", "lef")
BUILD_CANDIDATES = 2           # orders of each width that a build without a fitting table routes at most
BUILD_WIDENING = 2             # columns that such a build may add to the library cell's width


def gds_options():
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = "etsdr"

    # Timestamps are left out so that a rebuild from the same source gives the same bytes.
    options.gds2_write_timestamps = False
    return options


def provenance(circuit=None, drawn=None):
    source = f"the circuit in {Path(circuit).name}" if circuit else "the cell's device list"
    routes = f" and {drawn.source}" if drawn is not None and drawn.source != "router" else ""
    return f"Written by etsdr {__version__} (etsdr build) from {source}, placement table{routes}."


def drawing(cell, log):
    """Route the networks beside the frame's record where one serves the cell; else route the whole cell
    with its placement table, or search one where the table is missing, names other devices than the
    device list or does not route a changed circuit. A cell of the library never searches, because its
    committed table must route."""
    from .layout import frame, place, proof, record
    from .layout.router import RoutingError

    drawn = frame.drawing(cell, log)
    if drawn is not None:
        log(f"drawn with the frame kept, from the {drawn.source}")
        return drawn
    log("routing the whole cell")
    drawn = record.drawing(cell, log)
    if drawn is not None:
        return drawn
    library_cell = cell.table is None and cell.module.__name__.startswith(__package__ + ".cells")
    if cell.placement() is None:
        log("no placement table; searching one")
    else:
        try:
            prepared = draw.prepare(cell)
        except ValueError as error:
            prepared = None
            log(f"the placement table does not fit the circuit ({error}); searching one")
        except RoutingError as error:
            if library_cell:
                raise
            prepared = None
            log(f"the placement table does not route the circuit ({error}); searching one")
        if prepared is not None:
            try:
                return draw.route(cell, log=log, prepared=prepared)
            except RoutingError as error:
                if library_cell:
                    raise
                log(f"the placement table does not route the circuit ({error}); searching one")

    # start from the width of the library cell's own table, because a changed circuit seldom fits in less,
    # and widen by a column after each width whose best orders do not route
    try:
        own = cells.get(cell.base, cell.drive).placement() or {}
    except cells.UnknownCell:
        own = {}
    columns = own.get("columns", 0)
    failures = []
    for _ in range(BUILD_WIDENING + 1):
        candidates = [c for c in place.search(cell, columns=columns, log=log) if not c.blocked]
        if not candidates:
            failures.append(f"no order of {columns} columns leaves a way across the centre line")
            columns += 1
            continue
        try:
            chosen, drawn = place.narrow_then_wide(cell.with_placement(None), candidates[:BUILD_CANDIDATES],
                                                   log=log, limit=proof.LIMIT)
        except place.NoRoute as error:
            failures.append(str(error))
            columns = candidates[0].columns + 1
            continue
        log(f"placement found: n \"{chosen.table['n']}\", p \"{chosen.table['p']}\", "
            f"{chosen.table['columns']} columns")
        return drawn
    raise place.NoRoute(f"{cell.name}: no placement routed; " + "; ".join(failures))


def build(cell, out_dir, log=print, circuit=None):
    """Draw one cell and write out_dir/gds, cdl and lef, and a note of how it was drawn in out_dir/layout;
    returns {view: path}."""
    out_dir = Path(out_dir)

    def say(text):
        log(f"{cell.name}: {text}")

    # draw and route before anything is written
    say("drawing")
    drawn = drawing(cell, say)
    layout = draw.new_layout()
    top = layout.create_cell(cell.name)
    draw.write_layout(drawn, layout, top, provenance(circuit, drawn))

    # refuse a cell whose pin a block's router can't reach
    unreachable = access.missing(layout, top)
    if unreachable:
        raise access.AccessError(f"{cell.name}: no contact and via on a met2 track fit on pin "
                                 f"{', '.join(unreachable)}")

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

    # note how the cell was drawn, for the layout guide
    record = out_dir / "layout" / f"{cell.name}.json"
    record.parent.mkdir(parents=True, exist_ok=True)
    command = f"etsdr build {cell.base} --drive {cell.drive}" + (f" --circuit {circuit}" if circuit else "")
    needed, offered, by_jumper = crossing_counts(drawn.plan)
    record.write_text(json.dumps({"cell": cell.name, "seed": drawn.seed, "tries": drawn.tries,
                                  "route_seconds": round(drawn.route_seconds, 2), "command": command,
                                  "drawn_from": drawn.source, "columns": drawn.plan.columns,
                                  "crossings": f"{needed} needed, {offered} offered, {by_jumper} by jumper"},
                                 indent=1) + "\n")

    for view, path in written.items():
        say(f"wrote {path}")
    return written
