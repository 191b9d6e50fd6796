# Route records
import hashlib
import json
import os
import time
from pathlib import Path

from .. import __version__, cells
from .draw import finish, prepare
from .rules import SPACING

FOLDER = Path(cells.__file__).resolve().parent / "routes"
KEYS = ("generated", "cell", "placement", "devices", "grid", "seed", "tries", "routes")


class RecordError(ValueError):
    pass


class StaleRecord(RecordError):
    def __init__(self, message, reasons=()):
        super().__init__(message)
        self.reasons = list(reasons)


def path_of(cell):
    return FOLDER / f"{cell.name}.json"


def command(cell):
    return f"etsdr routes --write {cell.name}"


def devices_digest(cell):
    """sha256 of the device list, one device a line in name order."""
    lines = [f"{d.name} {d.kind} {d.drain} {d.gate} {d.source} {d.width!r} {d.length!r}"
             for d in sorted(cell.devices(), key=lambda d: d.name)]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def grid_digest(grid):
    """sha256 of every unit that the router may hand to a net, with its shapes, and of the spacings
    that decide which units clash, so that a change to the grid or the rules makes a record stale."""
    units = sorted((unit.kind, unit.layer, unit.key, unit.rects) for unit in grid.units[:grid.routable])
    lines = [" ".join([kind, layer, *map(str, key), *(f"{name}:{rect.x1},{rect.y1},{rect.x2},{rect.y2}"
                                                     for name, rect in rects)])
             for kind, layer, key, rects in units]
    lines.append(" ".join(f"{layer}={space}" for layer, space in sorted(SPACING.items())))
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def table_of(cell):
    table = cell.placement()
    if table is None:
        raise RecordError(f"{cell.name} has no placement table")
    return dict(table)


def make(cell, drawn, grid=None):
    """The record of a routed cell. The grid is built again when the caller has none at hand."""
    if grid is None:
        grid = prepare(cell).grid
    routes = {}
    for net, units in drawn.routes.items():
        items = []
        for u in units:
            if u >= grid.routable:
                raise ValueError(f"{cell.name}: {net} holds unit {u}, which is no routing unit")
            unit = grid.units[u]
            items.append([unit.kind, unit.layer, *unit.key])
        routes[net] = sorted(items)
    return {
        "generated": f"This file is written by {command(cell)} of etsdr {__version__} "
                     f"and is not edited by hand.",
        "cell": cell.name,
        "placement": table_of(cell),
        "devices": devices_digest(cell),
        "grid": grid_digest(grid),
        "seed": drawn.seed,
        "tries": drawn.tries,
        "routes": routes,
    }


def text(data, listed=("routes",)):
    """JSON with sorted keys and one unit a line under the listed keys, so that two records diff by
    unit."""
    lines = ["{"]
    keys = sorted(data)
    for number, key in enumerate(keys):
        end = "," if number + 1 < len(keys) else ""
        if key not in listed:
            lines.append(f" {json.dumps(key)}: {json.dumps(data[key], sort_keys=True)}{end}")
            continue
        lines.append(f" {json.dumps(key)}: {{")
        nets = sorted(data[key])
        for position, net in enumerate(nets):
            units = data[key][net]
            after = "," if position + 1 < len(nets) else ""
            if not units:
                lines.append(f"  {json.dumps(net)}: []{after}")
                continue
            lines.append(f"  {json.dumps(net)}: [")
            lines += [f"   {json.dumps(unit)}" + ("," if k + 1 < len(units) else "") for k, unit in enumerate(units)]
            lines.append(f"  ]{after}")
        lines.append(f" }}{end}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def save(data, path, listed=("routes",)):
    """Write a record beside its place and move it in, so that a failed write leaves the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(f".{path.name}.tmp")
    scratch.write_text(text(data, listed))
    os.replace(scratch, path)
    return path


def write(cell, drawn, path=None):
    return save(make(cell, drawn), path or path_of(cell))


def check(data, where):
    """Refuse a record without every key, or with a key of the wrong type."""
    if not isinstance(data, dict):
        raise RecordError(f"{where}: a route record is a JSON object, not {type(data).__name__}")
    for key in KEYS:
        if key not in data:
            raise RecordError(f"{where}: the route record has no \"{key}\"")
    kinds = {"generated": str, "cell": str, "placement": dict, "devices": str, "grid": str, "seed": int,
             "tries": int, "routes": dict}
    for key, kind in kinds.items():
        if not isinstance(data[key], kind) or isinstance(data[key], bool):
            raise RecordError(f"{where}: \"{key}\" of the route record is no {kind.__name__}")
    for net, units in data["routes"].items():
        if not isinstance(units, list):
            raise RecordError(f"{where}: \"routes\" of {net} is no list")
        for unit in units:
            if not (isinstance(unit, list) and len(unit) > 2 and all(isinstance(v, str) for v in unit[:2])
                    and all(isinstance(v, int) and not isinstance(v, bool) for v in unit[2:])):
                raise RecordError(f"{where}: \"routes\" of {net} holds {unit!r}, which is no unit")


def load(cell, path=None):
    """The record of a cell, or None where it has none."""
    path = Path(path) if path else path_of(cell)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RecordError(f"{path}: not a route record: {error}") from None
    check(data, path)
    return data


def current(cell, grid=None):
    """What a record of the cell must hold besides its routes; the grid only where it is at hand."""
    found = {"cell": cell.name, "placement": table_of(cell), "devices": devices_digest(cell)}
    if grid is not None:
        found["grid"] = grid_digest(grid)
    return found


def differences(data, found):
    """What a record holds other than the cell, in words."""
    reasons = []
    if data["cell"] != found["cell"]:
        reasons.append(f"the record is of {data['cell']}")
    if data["placement"] != found["placement"]:
        rows = sorted(set(data["placement"]) | set(found["placement"]))
        changed = [row for row in rows if data["placement"].get(row) != found["placement"].get(row)]
        reasons.append(f"the placement table differs in {', '.join(changed)}")
    if data["devices"] != found["devices"]:
        reasons.append("the device list differs")
    if "grid" in found and data["grid"] != found["grid"]:
        reasons.append("the routing grid differs")
    return reasons


def changed_nets(data, found):
    """Nets whose units differ between two records."""
    nets = sorted(set(data["routes"]) | set(found["routes"]))
    return [net for net in nets if data["routes"].get(net) != found["routes"].get(net)]


def stale(cell, reasons, where):
    return StaleRecord(f"{cell.name}: the route record {where} is stale: {'; '.join(reasons)}; "
                       f"write it again with {command(cell)}", reasons)


def draw(cell, data, path=None):
    """Draw a cell from its record instead of routing it."""
    start = time.perf_counter()
    where = path or path_of(cell)
    check(data, where)

    # compare the cheap parts before the grid is built
    reasons = differences(data, current(cell))
    if reasons:
        raise stale(cell, reasons, where)
    prepared = prepare(cell)
    grid = prepared.grid
    if data["grid"] != grid_digest(grid):
        raise stale(cell, ["the routing grid differs"], where)

    # map every unit back to the grid
    routes = {}
    missing = []
    for net, units in data["routes"].items():
        routes[net] = set()
        for item in units:
            u = grid.index.get((item[0], item[1], tuple(item[2:])))
            if u is None or u >= grid.routable:
                missing.append(f"{item} of {net}")
            else:
                routes[net].add(u)
    if missing:
        shown = ", ".join(missing[:3]) + (f" and {len(missing) - 3} more" if len(missing) > 3 else "")
        raise stale(cell, [f"the grid has no unit {shown}"], where)

    try:
        drawn = finish(prepared, routes, data["seed"], data["tries"], time.perf_counter() - start)
    except ValueError as error:
        raise RecordError(f"{where}: {cell.name} does not draw from its route record: {error}; "
                          f"write it again with {command(cell)}") from None
    drawn.source = f"route record {shown_path(where)}"
    return drawn


def shown_path(path):
    """A record's path from the top of the package's checkout where it lies inside it."""
    path = Path(path).resolve()
    top = FOLDER.parent.parent.parent
    try:
        return str(path.relative_to(top))
    except ValueError:
        return str(path)


def drawing(cell, log):
    """The drawing of a library cell from its committed record, or None where the cell is a changed
    circuit, has a table of its own or has no record. A stale record is raised, never routed around,
    because the committed views must come from the committed record."""
    if cell.table is not None or not cell.module.__name__.startswith(cells.__name__ + "."):
        return None
    path = path_of(cell)
    data = load(cell, path)
    if data is None:
        return None
    log(f"drawing from the route record {path}")
    return draw(cell, data, path)
