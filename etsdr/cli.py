# Command line
import argparse
import os
import re
import shutil
import sys
import traceback
from pathlib import Path

from . import __version__, cells, tech

CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60"}

# external programs of each command, checked before anything is written
TOOLS = {
    "build": (),
    "list": (),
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
    cell = find_cell(args.cell, args.drive)
    corners = parse_corners(args.corner)
    check_kit()
    check_tools("build")

    from .build import build

    say(f"etsdr build {cell.name} into {args.out}")
    try:
        build(cell, args.out, log=say)
    except Exception as error:
        traceback.print_exc()
        print(f"etsdr build: {cell.name} was not built: {error}", file=sys.stderr)
        return 1

    say(f"{cell.name}: Liberty, Verilog and the datasheet are not made yet, "
        "because they come with characterisation.")
    say(f"{cell.name}: corners {', '.join(corners)} are known but not characterised in this release.")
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


def liberty_group(text, kind, name):
    """Body of the first group `kind (name) { ... }`, or None."""
    head = re.search(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text)
    if not head:
        return None
    depth = 0
    for index in range(head.end() - 1, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[head.end():index]
    raise Stop(f"unbalanced braces in the Liberty group {kind} ({name})")


def clock_capacitance(path, name):
    """CLK pin capacitance in fF from the typical Liberty, or None without one."""
    if not path.exists():
        return None
    text = re.sub(r"/\*.*?\*/", "", path.read_text(), flags=re.DOTALL)
    unit = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
    if not unit or unit.group(2).lower() not in ("pf", "ff"):
        raise Stop(f"{path} has no capacitive_load_unit in pf or ff")
    scale = float(unit.group(1)) * (1000.0 if unit.group(2).lower() == "pf" else 1.0)
    cell = liberty_group(text, "cell", name)
    if cell is None:
        return "not in Liberty"
    pin = liberty_group(cell, "pin", "CLK")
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


# commands of later releases

def not_built(command, reason):
    def run(args):
        print(f"etsdr {command} is not built yet: {reason}", file=sys.stderr)
        return 1
    return run


def parser():
    top = argparse.ArgumentParser(prog="etsdr", description="Dual-rail precharge cells for SKY130.")
    top.add_argument("--version", action="version", version=f"etsdr {__version__}")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    build = commands.add_parser("build", help="draw a cell and write its GDS, CDL and LEF")
    build.add_argument("cell", metavar="CELL", help="base name, as in dr_nlatch")
    build.add_argument("--drive", type=int, required=True, metavar="N")
    build.add_argument("--corner", default="tt,ss", metavar="C[,C]",
                       help="corners to characterise: tt, ss or both (default tt,ss)")
    build.add_argument("-o", "--out", required=True, metavar="DIR", help="output folder")
    build.set_defaults(run=run_build)

    listing = commands.add_parser("list", help="every cell and drive of the specification")
    listing.add_argument("--lib", default=str(LIB), metavar="DIR",
                         help="folder of the committed views (default: the repository's lib)")
    listing.add_argument("--drawn", action="store_true", help="print only the names of drawn cells")
    listing.set_defaults(run=run_list)

    balance = commands.add_parser("balance", help="charge balance of a cell (not built yet)")
    balance.add_argument("cell", nargs="?", metavar="CELL_DRIVE")
    balance.add_argument("--corner", metavar="C")
    balance.set_defaults(run=not_built("balance", "it comes with the balance benches"))

    block = commands.add_parser("block", help="the multiplier block (not built yet)")
    block.add_argument("name", nargs="?", metavar="NAME")
    block.set_defaults(run=not_built("block", "it comes with the block flow"))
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
