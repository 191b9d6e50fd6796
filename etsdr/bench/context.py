# Where a bench run gets its models, netlists and folder
import os
from dataclasses import dataclass
from pathlib import Path

from .. import cells, spice


class BenchError(RuntimeError):
    """A bench that cannot give its figures: a failed run, a wrong or late output, missing data."""


@dataclass
class Context:
    cell: object        # the cell under test (etsdr.cells.Cell)
    corner: spice.Corner
    header: str         # models, .temp and .param vdd
    netlists: str       # .subckt text of the cell and of its partner latch
    folder: Path        # this run's own folder


def _cell(name):
    try:
        return cells.get(*cells.split(name))
    except cells.UnknownCell as error:
        raise BenchError(str(error)) from None


def _check_subckts(text, names, source):
    lowered = text.lower()
    for name in names:
        if f".subckt {name.lower()} " not in lowered:
            raise BenchError(f"{source} holds no subcircuit {name}")


def from_signoff(cell_name):
    """The context of a [[bench]] command that sign-off runs, from its SIGNOFF_* variables."""
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
               if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by sign-off: {', '.join(missing)} not set")
    cell = _cell(cell_name)
    corner = spice.corner(os.environ["SIGNOFF_CORNER"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlists = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    _check_subckts(netlists, [cell.name, cell.partner], os.environ["SIGNOFF_NETLIST"])
    return Context(cell, corner, header, netlists, Path(os.environ["SIGNOFF_DIR"]))


def local(cell_name, corner_name, folder, netlist_folder=None, netlist=None):
    """The context of a run from the command line, on the netlists that `signoff extract` wrote.

    netlist replaces the cell's own extracted netlist, as for a study of another circuit with the same
    ports; it must define a subcircuit of the cell's name."""
    cell = _cell(cell_name)
    corner = spice.corner(corner_name)
    try:
        own = Path(netlist).read_text() if netlist else spice.extracted(cell.name, netlist_folder).read_text()
        partner = spice.extracted(cell.partner, netlist_folder).read_text()
    except (OSError, spice.SpiceError) as error:
        raise BenchError(str(error)) from None
    _check_subckts(own, [cell.name], netlist or cell.name)
    return Context(cell, corner, spice.header(corner.name), own + "\n" + partner, Path(folder))


def subckt_ports(netlists, name):
    """Port names of a subcircuit, as written in the netlist."""
    lines = []
    for line in netlists.splitlines():
        if lines:
            if not line.startswith("+"):
                break
            lines.append(line[1:])
            continue
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            lines.append(line)
    if not lines:
        raise BenchError(f"the netlists hold no subcircuit {name}")
    words = " ".join(lines).split()[2:]
    return [word for word in words if "=" not in word and word.lower() != "params:"]
