# Command line
import argparse
import os
import re
import shutil
import sys
import traceback
from pathlib import Path

from . import __version__, cells, tech
from .views import liberty

CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}

# external programs of each command, checked before anything is written
TOOLS = {
    "build": ("signoff", "ngspice"),
    "list": (),
    "char": ("ngspice",),
    "balance": ("ngspice",),
    "block": ("make", "yosys", "openroad", "klayout"),
}

LIB = Path(__file__).resolve().parent.parent / "lib"
TYPICAL_LIBERTY = "liberty/etsdr_tt_025C_1v80.lib"


class Stop(Exception):
    """A problem found before anything is written; the command exits with 2."""


def say(text):
    print(text, flush=True)


def check_tools(command):
    missing = [tool for tool in TOOLS[command] if shutil.which(tool) is None]
    if missing:
        raise Stop(f"missing tool: {', '.join(missing)} (needed by etsdr {command}, not on PATH)")


def check_kit():
    kit = os.environ.get("PDK")
    if kit and kit != tech.KIT:
        raise Stop(f"PDK is {kit}, but etsdr supports only {tech.KIT}")
    try:
        tech.pdk_root()
    except RuntimeError as error:
        raise Stop(str(error)) from None


def parse_corners(text):
    names = []
    for item in text.split(","):
        item = item.strip()
        if item in CORNERS:
            names.append(CORNERS[item])
        elif item in CORNERS.values():
            names.append(item)
        else:
            known = ", ".join(f"{short} ({full})" for short, full in CORNERS.items())
            raise Stop(f"unknown corner {item!r}; the corners are {known}")
    return names


def find_cell(base, drive):
    if base not in cells.SPECIFIED:
        try:
            named, named_drive = cells.split(base)
        except cells.UnknownCell:
            named = None
        if named in cells.SPECIFIED:
            raise Stop(f"unknown cell {base}; give the base name, as in {named} --drive {named_drive}")
    try:
        return cells.get(base, drive)
    except cells.UnknownCell as error:
        raise Stop(str(error)) from None


# build

def run_build(args):
    # check everything before the output folder is touched
    if args.circuit:
        if not args.layout_only:
            raise Stop("--circuit draws a changed circuit and needs --layout-only")
        try:
            cell = cells.from_file(args.circuit, args.drive)
        except (cells.UnknownCell, OSError, SyntaxError) as error:
            raise Stop(str(error)) from None
        if cell.base != args.cell:
            raise Stop(f"{args.circuit} is a circuit of {cell.base}, not of {args.cell}")
    else:
        cell = find_cell(args.cell, args.drive)
    corners = [] if args.layout_only else parse_corners(args.corner)
    check_kit()
    if not args.layout_only:
        check_tools("build")

    from .build import build
    from .layout.place import NoRoute

    out = Path(args.out)
    say(f"etsdr build {cell.name} into {out}")
    try:
        build(cell, out, log=say, circuit=args.circuit)
    except NoRoute as error:
        print(f"etsdr build: {cell.name} was not built: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"etsdr build: {cell.name} was not built: {error}", file=sys.stderr)
        return 1
    if args.layout_only:
        return 0

    from .bench.local import run_all
    from .char.library import characterise_all, lef_area, write_views
    from .extract import ExtractError, extract
    from .views import datasheet

    # The partner latch is drawn too, because the data slew of the constraints is its output slew.
    partner = cells.get(*cells.split(cell.partner))
    if partner.name != cell.name:
        build(partner, out, log=say)
    try:
        extract(out, sorted({cell.name, partner.name}), log=say)
    except ExtractError as error:
        print(f"etsdr build: {error}", file=sys.stderr)
        return 1
    failures = characterise_all([cell.name], corners, out, netlist_folder=out / "extracted",
                                jobs=len(corners), log=say)
    if failures:
        for failure in failures:
            print(f"etsdr build: {failure}", file=sys.stderr)
        return 1
    write_views([cell.name], corners, out, log=say)

    # the datasheet quotes this build's own bench runs
    benches = run_all(cell.name, corners, out, jobs=os.cpu_count() or 1, log=say)
    try:
        path = datasheet.write(cell, out / "liberty", lef_area(out / "lef" / f"{cell.name}.lef", cell.name),
                               out / "char", benches, out / "datasheets" / f"{cell.name}.md", corners,
                               source="this build's own runs of the benches")
    except (datasheet.DatasheetError, OSError, ValueError) as error:
        print(f"etsdr build: no datasheet for {cell.name}: {error}", file=sys.stderr)
        return 1
    say(f"wrote {path}")
    return 0


# char

def named_cells(names):
    """Cells named as CELL_DRIVE, or every drawn cell."""
    if not names:
        return [cell.name for cell in cells.every_drawn()]
    found = []
    for name in names:
        try:
            base, drive = cells.split(name)
        except cells.UnknownCell as error:
            raise Stop(str(error)) from None
        found.append(find_cell(base, drive).name)
    return found


def run_char(args):
    names = named_cells(args.cells)
    corners = parse_corners(args.corner)
    check_kit()
    check_tools("char")

    from .char.library import characterise_all, write_views

    out = Path(args.out)
    failures = characterise_all(names, corners, out, netlist_folder=out / "extracted", jobs=args.jobs, log=say)
    if failures:
        print(f"etsdr char: {len(failures)} of {len(names) * len(corners)} runs failed:", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1
    write_views(names, corners, out, log=say)
    return 0


# balance

def run_balance(args):
    try:
        base, drive = cells.split(args.cell)
    except cells.UnknownCell as error:
        raise Stop(str(error)) from None
    cell = find_cell(base, drive)
    corners = parse_corners(args.corner)
    loads = ("latch", "max") if args.load == "both" else (args.load,)
    if args.netlist and not Path(args.netlist).is_file():
        raise Stop(f"no netlist {args.netlist}")
    check_kit()
    check_tools("balance")

    from .bench.balance import report, run_local, target
    from .bench.context import BenchError
    from .spice import SpiceError

    missed = failed = 0
    for corner in corners:
        for load in loads:
            title = f"{cell.name} at {corner}, load {'one ' + cell.partner if load == 'latch' else 'max_capacitance'}"
            say(f"etsdr balance: {title}")
            try:
                goal = target(cell.name, load)
                figures = run_local(cell.name, corner, load, folder=args.out, netlist=args.netlist)
            except (BenchError, SpiceError) as error:
                print(f"{title}: no figures: {error}", file=sys.stderr)
                failed += 1
                continue
            say(report(figures, goal))
            say("")
            missed += figures["ned_pct"] > goal
    if failed or missed:
        say(f"etsdr balance: {missed} below target, {failed} without figures")
        return 1
    return 0


# datasheet

def run_datasheet(args):
    names = named_cells(args.cells)
    check_kit()

    from .char.library import lef_area
    from .views import datasheet

    out = Path(args.out)
    for name in names:
        cell = cells.get(*cells.split(name))
        try:
            path = datasheet.write(cell, out / "liberty", lef_area(out / "lef" / f"{name}.lef", name),
                                   out / "char", Path(args.signoff), out / "datasheets" / f"{name}.md")
        except (datasheet.DatasheetError, OSError, ValueError) as error:
            print(f"etsdr datasheet: {name}: {error}", file=sys.stderr)
            return 1
        say(f"wrote {path}")
    return 0


# list

def lef_area(path, name):
    """Area in um2 from the SIZE of the cell's MACRO, or None without a LEF."""
    if not path.exists():
        return None
    text = path.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise Stop(f"{path} has no SIZE for {name}")
    return float(size.group(1)) * float(size.group(2))


def clock_capacitance(path, name):
    """CLK pin capacitance in fF from the typical Liberty, or None without one."""
    if not path.exists():
        return None
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(2).lower() not in ("pf", "ff"):
        raise Stop(f"{path} has no capacitive_load_unit in pf or ff")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).lower() == "pf" else 1.0)
    try:
        cell = liberty.group(text, "cell", name)
        pin = cell and liberty.group(cell, "pin", "CLK")
    except ValueError as error:
        raise Stop(f"{path}: {error}") from None
    if cell is None:
        return "not in Liberty"
    value = pin and re.search(r"^\s*capacitance\s*:\s*([-\d.eE+]+)\s*;", pin, re.MULTILINE)
    if not value:
        raise Stop(f"{path}: {name} has no capacitance on CLK")
    return float(value.group(1)) * scale


def run_list(args):
    lib = Path(args.lib)
    if args.drawn:
        for cell in cells.every_drawn():
            print(cell.name)
        return 0

    rows = [("cell", "layout", "area_um2", "CLK_fF")]
    for base, drives in cells.SPECIFIED.items():
        done = cells.drawn(base)
        for drive in drives:
            name = f"{base}_{drive}"
            area = lef_area(lib / "lef" / f"{name}.lef", name)
            clock = clock_capacitance(lib / TYPICAL_LIBERTY, name)
            rows.append((name,
                         "drawn" if drive in done else "not drawn",
                         "no LEF" if area is None else f"{area:.4f}",
                         "not characterised" if clock is None else
                         clock if isinstance(clock, str) else f"{clock:.3f}"))

    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    for row in rows:
        print("  ".join(value.ljust(width) for value, width in zip(row, widths)).rstrip())
    return 0


# place

def placing_cell(args):
    """The cell whose table is searched and the file that receives it."""
    if args.circuit:
        try:
            cell = cells.from_file(args.circuit, args.drive)
        except (cells.UnknownCell, OSError) as error:
            raise Stop(str(error)) from None
        if cell.base != args.cell:
            raise Stop(f"{args.circuit} is a circuit of {cell.base}, not of {args.cell}")
    elif args.cell in cells.MODULES and args.drive in cells.SPECIFIED[args.cell]:
        # a drive without a table yet is placed too, because this is how it gets one
        import importlib
        cell = cells.Cell(args.cell, args.drive, importlib.import_module(f"{cells.__name__}.{args.cell}"))
    else:
        cell = find_cell(args.cell, args.drive)
    try:
        cell.devices()
    except KeyError:
        raise Stop(f"{cell.name} has no device sizes yet") from None
    except ValueError as error:
        raise Stop(f"{cell.name} has no usable device list: {error}") from None
    return cell, Path(cell.module.__file__)


def run_place(args):
    from .layout import place

    args.candidates = place.CANDIDATES if args.candidates is None else args.candidates
    args.orders = place.ORDERS if args.orders is None else args.orders
    args.widths = place.WIDTHS if args.widths is None else args.widths
    if args.proof_limit is None:
        from .layout import proof
        args.proof_limit = proof.LIMIT
    if args.jobs < 1 or args.proof_limit < 0:
        raise Stop("--jobs must be at least 1 and --proof-limit at least 0")
    if args.candidates < 1 or args.orders < args.candidates:
        raise Stop("--candidates must be at least 1 and --orders at least --candidates")
    if args.widths < 1 or (args.tries is not None and args.tries < 1):
        raise Stop("--widths and --tries must be at least 1")
    cell, path = placing_cell(args)

    from .layout import place

    # score orders without routing
    say(f"etsdr place {cell.name}: {args.orders} orders from {args.candidates} starts, seed {args.seed}"
        + (", network last" if args.network_last else ""))
    try:
        candidates = place.search(cell, orders=args.orders, starts=args.candidates, seed=args.seed,
                                  columns=args.columns, log=say, network_last=args.network_last)
    except ValueError as error:
        raise Stop(str(error)) from None
    if not candidates:
        raise Stop(f"plan() accepted none of the {args.orders} orders")

    # route the open orders, narrowest width first
    open_orders = [candidate for candidate in candidates if not candidate.blocked]
    if not open_orders:
        print(f"etsdr place: {cell.name}: no order leaves a way across the centre line; the best "
              f"({candidates[0].describe()}) might find one with a wider --columns", file=sys.stderr)
        return 1
    try:
        chosen, _ = place.narrow_then_wide(cell, open_orders, args.candidates, log=say, jobs=args.jobs,
                                           limit=args.proof_limit, widths=args.widths, tries=args.tries)
    except place.NoRoute as error:
        print(f"etsdr place: {cell.name}: {error}; {path} is unchanged", file=sys.stderr)
        return 1
    say(f"chosen: {chosen.describe()}, CLK span {chosen.clock_span:g} columns")

    text = f"    {cell.drive}: {place.entry_text(chosen.table, 4)},"
    if args.dry_run:
        say(f"placement of {cell.name}, not written:")
        say(text)
        return 0
    try:
        place.write_table(cell, path, chosen.table)
    except (ValueError, OSError, SyntaxError) as error:
        print(f"etsdr place: {cell.name}: the table was not written: {error}", file=sys.stderr)
        return 1
    say(f"wrote the placement of {cell.name} into {path}:")
    say(text)
    return 0


def add_place(commands):
    place = commands.add_parser("place", help="search the device order of a cell's rows and write its "
                                "placement table")
    place.add_argument("cell", metavar="CELL", help="base name, as in dr_platch")
    place.add_argument("--drive", type=int, required=True, metavar="N")
    place.add_argument("--circuit", metavar="FILE",
                       help="a changed circuit, which also receives the table (default: the cell's module)")
    place.add_argument("--candidates", type=int, default=None, metavar="K",
                       help="orders routed at most at each width, best first (default 8)")
    place.add_argument("--widths", type=int, default=None, metavar="W",
                       help="widths routed at most, narrowest first (default 3)")
    place.add_argument("--tries", type=int, default=None, metavar="T",
                       help="orders routed at most over all widths (default K times W)")
    place.add_argument("--network-last", action="store_true",
                       help="end the network's row with the network devices, after the frame")
    place.add_argument("--orders", type=int, default=None, metavar="M",
                       help="orders scored without routing (default 4000)")
    place.add_argument("--seed", type=int, default=1, metavar="S", help="seed of the search (default 1)")
    place.add_argument("--columns", type=int, default=0, metavar="C",
                       help="least width in contact columns (default: the longest row)")
    place.add_argument("--jobs", "-j", type=int, default=1, metavar="J",
                       help="candidates proven and routed side by side (default 1)")
    place.add_argument("--proof-limit", type=float, default=None, metavar="S",
                       help="deterministic time in s of the proof filter on each candidate, 0 for none "
                            "(default: the filter's own limit)")
    place.add_argument("--dry-run", action="store_true", help="print the table and write nothing")
    place.set_defaults(run=run_place)


# routes

def route_cell(name):
    """Route one cell from its placement table: its fresh record, or why it did not route."""
    from .layout import draw, proof, record
    from .layout.router import RoutingError

    cell = cells.get(*cells.split(name))
    try:
        prepared = draw.prepare(cell)
        drawn = draw.route(cell, prepared=prepared)
    except RoutingError as error:
        # ask the filter whether the placement is blocked outright
        return {"name": name, "error": str(error), "proof": proof.prove(cell).describe()}
    except (ValueError, KeyError) as error:
        return {"name": name, "error": f"{type(error).__name__}: {error}", "proof": None}
    return {"name": name, "record": record.make(cell, drawn, prepared.grid), "seconds": drawn.route_seconds}


def compare_routes(cell, fresh, path):
    """How a cell's committed record stands against a fresh route: the words printed, and the
    failure they mean without --write, or None."""
    from .layout import record

    try:
        committed = record.load(cell, path)
    except record.RecordError as error:
        return f"unreadable ({error})", "has an unreadable record"
    if committed is None:
        return "no record", None
    reasons = record.differences(committed, fresh)
    if reasons:
        return f"stale ({'; '.join(reasons)})", "has a stale record"
    nets = record.changed_nets(committed, fresh)
    if nets:
        return f"differs on {', '.join(nets)}", "differs"
    if (committed["seed"], committed["tries"]) != (fresh["seed"], fresh["tries"]):
        return (f"differs in seed and tries (recorded: seed {committed['seed']} after {committed['tries']})",
                "differs")
    return "same", None


def run_routes(args):
    names = named_cells(args.cells)
    if args.jobs is not None and args.jobs < 1:
        raise Stop("-j must be at least 1")
    folder = Path(args.records) if args.records else None
    if folder is not None and not args.write and not folder.is_dir():
        raise Stop(f"no records folder {folder}")

    from concurrent.futures import ProcessPoolExecutor
    from contextlib import nullcontext

    from .layout import record

    # route every cell again, one process each
    jobs = min(args.jobs or os.cpu_count() or 1, len(names))
    say(f"etsdr routes: routing {', '.join(names)} with {jobs} {'job' if jobs == 1 else 'jobs'}")
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else nullcontext() as pool:
        results = pool.map(route_cell, names) if pool else map(route_cell, names)
        for result in results:
            name = result["name"]
            cell = cells.get(*cells.split(name))
            if "error" in result:
                say(f"{name}: not routed: {result['error']}")
                if result["proof"]:
                    say(f"{name}: proof of the grid: {result['proof']}")
                failures.append(f"{name} did not route")
                continue

            # compare with the committed record
            fresh = result["record"]
            path = folder / f"{name}.json" if folder else record.path_of(cell)
            state, failure = compare_routes(cell, fresh, path)
            tries = f"{fresh['tries']} {'try' if fresh['tries'] == 1 else 'tries'}"
            say(f"{name}: seed {fresh['seed']} after {tries}, routed in {result['seconds']:.1f} s, {state}")
            if args.write:
                say(f"wrote {record.save(fresh, path)}")
            elif failure:
                failures.append(f"{name} {failure}")

    if failures:
        print(f"etsdr routes: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


def add_routes(commands):
    routes = commands.add_parser("routes", help="route cells again from their placement tables and compare "
                                 "the routes with the committed records")
    routes.add_argument("cells", nargs="*", metavar="CELL_DRIVE", help="cells, as in dr_nlatch_1 (default: every drawn cell)")
    routes.add_argument("--write", action="store_true", help="write the record of every cell that routed")
    routes.add_argument("-j", "--jobs", type=int, default=None, metavar="N", help="cells routed at once (default: cores)")
    routes.add_argument("--records", default=None, metavar="DIR",
                        help="folder of the records (default: the package's etsdr/cells/routes)")
    routes.set_defaults(run=run_routes)


# frames

def cut_frame(key):
    """Route a frame's source cell whole and cut its frame record: the record, or why not."""
    from .layout import draw, frame
    from .layout.router import RoutingError

    form, drive = key
    cell = cells.get(*frame.SOURCES[key])
    try:
        prepared = draw.prepare(cell)
        drawn = draw.route(cell, prepared=prepared)
        data = frame.cut(cell, drawn, prepared)
    except (RoutingError, ValueError) as error:
        return {"key": key, "error": f"{cell.name}: {error}"}
    return {"key": key, "record": data, "seconds": drawn.route_seconds}


def run_frames(args):
    from concurrent.futures import ProcessPoolExecutor
    from contextlib import nullcontext

    from .layout import frame

    if args.jobs is not None and args.jobs < 1:
        raise Stop("-j must be at least 1")
    names = {frame.name_of(*key): key for key in frame.SOURCES}
    for name in args.frames:
        if name not in names:
            raise Stop(f"unknown frame {name}; the frames are {', '.join(sorted(names))}")
    keys = [names[name] for name in (args.frames or sorted(names))]
    folder = Path(args.records) if args.records else frame.FOLDER
    jobs = min(args.jobs or os.cpu_count() or 1, len(keys))
    say(f"etsdr frames: routing the source cells of {', '.join(frame.name_of(*k) for k in keys)} whole")
    failures = []
    with ProcessPoolExecutor(max_workers=jobs) if jobs > 1 else nullcontext() as pool:
        results = pool.map(cut_frame, keys) if pool else map(cut_frame, keys)
        for result in results:
            name = frame.name_of(*result["key"])
            if "error" in result:
                say(f"{name}: no record: {result['error']}")
                failures.append(f"{name} was not cut")
                continue
            fresh = result["record"]
            path = folder / f"{name}.json"
            try:
                committed = frame.load(*result["key"], path)
            except frame.FrameError as error:
                committed, state = None, f"unreadable ({error})"
            else:
                state = "no record" if committed is None else None
            if committed is not None:
                keys_differing = [k for k in sorted(fresh) if k != "generated" and fresh[k] != committed.get(k)]
                state = "same" if not keys_differing else f"differs in {', '.join(keys_differing)}"
            units = sum(len(items) for items in fresh["routes"].values())
            say(f"{name}: cut from {fresh['cut_from']} (seed {fresh['seed']}, {result['seconds']:.1f} s), "
                f"{len(fresh['routes'])} nets and {units} units kept, {state}")
            if args.write:
                say(f"wrote {frame.save(fresh, path)}")
            elif state != "same":
                failures.append(f"{name} {state}")
    if failures:
        print(f"etsdr frames: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


def add_frames(commands):
    frames = commands.add_parser("frames", help="route the source cell of each frame whole, cut the frame's "
                                 "record and compare it with the committed one")
    frames.add_argument("frames", nargs="*", metavar="FRAME", help="frames, as in nform_1 (default: every frame)")
    frames.add_argument("--write", action="store_true", help="write the record of every frame that was cut")
    frames.add_argument("-j", "--jobs", type=int, default=None, metavar="N", help="frames cut at once (default: cores)")
    frames.add_argument("--records", default=None, metavar="DIR",
                        help="folder of the records (default: the package's etsdr/cells/frames)")
    frames.set_defaults(run=run_frames)


# block

def run_block(args):
    if args.name == "mult4":
        raise Stop("mult4 is not built yet; it comes with the multiplier, and chain is the routed block until then")
    if args.name != "chain":
        raise Stop(f"unknown block {args.name}; the blocks are chain and mult4")
    check_kit()
    check_tools("block")
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise Stop("FLOW_HOME does not name an OpenROAD-flow-scripts flow folder with a Makefile")

    from .block import chain, flow

    root = LIB.parent
    try:
        views = flow.find_views(root, args.build)
        netlist = chain.chain()
    except (flow.FlowError, chain.ChainError) as error:
        raise Stop(str(error)) from None
    work = Path(args.out) if args.out else root / "build" / "block" / "chain"
    drawn = cells.every_drawn()
    say(f"etsdr block chain: {len(netlist.instances)} instances over {', '.join(cell.name for cell in drawn)}")
    for path in flow.stale_lefs(root, views):
        say(f"note: {path} differs from the LEF just drawn in build/lef, so it may not match build/gds")
    outcome = flow.run(work, netlist, views, drawn, log=say)

    # print the summary
    for stage, seconds in outcome.times.items():
        say(f"  {stage:<10} {seconds:7.1f} s")
    say(f"  {'total':<10} {sum(outcome.times.values()):7.1f} s")
    figures = outcome.figures
    if "die_um" in figures:
        say(f"die {figures['die_um'][0]:.2f} um by {figures['die_um'][1]:.2f} um, "
            f"wire length {figures['wire_length_um']} um, {figures['max_cap_violations']} max_capacitance "
            f"violations")
        say(f"final database {figures['odb']}")
        say(f"final layout {figures['gds']}")
    if outcome.passed:
        say("etsdr block chain: PASS")
        return 0
    for problem in outcome.problems:
        print(f"etsdr block chain: {problem}", file=sys.stderr)
    print("etsdr block chain: FAIL", file=sys.stderr)
    return 1


def parser():
    top = argparse.ArgumentParser(prog="etsdr", description="Dual-rail precharge cells for SKY130.")
    top.add_argument("--version", action="version", version=f"etsdr {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    build = commands.add_parser("build", help="draw a cell and write every view: GDS, CDL, LEF, Liberty, "
                                "Verilog and the datasheet")
    build.add_argument("cell", metavar="CELL", help="base name, as in dr_nlatch")
    build.add_argument("--drive", type=int, required=True, metavar="N")
    build.add_argument("--corner", default="tt,ss", metavar="C[,C]",
                       help="corners to characterise: tt, ss or both (default tt,ss)")
    build.add_argument("--layout-only", action="store_true",
                       help="write GDS, CDL and LEF only, without extraction and characterisation")
    build.add_argument("--circuit", metavar="FILE",
                       help="draw a changed circuit of the cell from this Python file (with --layout-only)")
    build.add_argument("-o", "--out", required=True, metavar="DIR", help="output folder")
    build.set_defaults(run=run_build)

    char = commands.add_parser("char", help="characterise cells and write Liberty and Verilog")
    char.add_argument("cells", nargs="*", metavar="CELL_DRIVE", help="cells, as in dr_nlatch_1 (default: every drawn cell)")
    char.add_argument("--corner", default="tt,ss", metavar="C[,C]", help="corners (default tt,ss)")
    char.add_argument("-o", "--out", default="build", metavar="DIR",
                      help="folder that holds extracted/ and lef/, and receives char/, liberty/ and verilog/")
    char.add_argument("-j", "--jobs", type=int, default=None, metavar="N", help="parallel ngspice runs (default: cores)")
    char.set_defaults(run=run_char)

    sheet = commands.add_parser("datasheet", help="write the one-page datasheet of each cell")
    sheet.add_argument("cells", nargs="*", metavar="CELL_DRIVE", help="cells (default: every drawn cell)")
    sheet.add_argument("-o", "--out", default="build", metavar="DIR",
                       help="folder that holds liberty/, lef/ and char/, and receives datasheets/")
    sheet.add_argument("--signoff", default="build/signoff/etsdr", metavar="DIR",
                       help="folder of the sign-off run whose bench figures are quoted")
    sheet.set_defaults(run=run_datasheet)

    listing = commands.add_parser("list", help="every cell and drive of the specification")
    listing.add_argument("--lib", default=str(LIB), metavar="DIR",
                         help="folder of the committed views (default: the repository's lib)")
    listing.add_argument("--drawn", action="store_true", help="print only the names of drawn cells")
    listing.set_defaults(run=run_list)

    balance = commands.add_parser("balance", help="per-cycle VPWR charge of a cell: NED and NSD against the target")
    balance.add_argument("cell", metavar="CELL_DRIVE", help="as in dr_nlatch_1")
    balance.add_argument("--corner", default="tt,ss", metavar="C[,C]", help="corners (default tt,ss)")
    balance.add_argument("--load", choices=("latch", "max", "both"), default="both",
                         help="one partner latch, max_capacitance, or both (default)")
    balance.add_argument("--netlist", metavar="FILE",
                         help="a netlist of the cell to use instead of build/extracted/CELL.spice")
    balance.add_argument("-o", "--out", default=None, metavar="DIR",
                         help="folder for the runs (default build/balance)")
    balance.set_defaults(run=run_balance)

    add_place(commands)
    add_frames(commands)
    add_routes(commands)

    block = commands.add_parser("block", help="write a block's netlist and run it through OpenROAD-flow-scripts")
    block.add_argument("name", metavar="NAME", help="chain (mult4 is not built yet)")
    block.add_argument("-o", "--out", default=None, metavar="DIR",
                       help="work folder of the flow (default build/block/NAME)")
    block.add_argument("--build", default=None, metavar="DIR",
                       help="folder whose lef/ and gds/ hold the cells (default: lib/lef and build/gds)")
    block.set_defaults(run=run_block)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        return args.run(args)
    except Stop as error:
        print(f"etsdr {args.command}: {error}", file=sys.stderr)
        return 2
    except BrokenPipeError:
        # Point stdout at /dev/null, because Python flushes it again on exit (etsdr list | head).
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 1
