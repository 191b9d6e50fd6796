# Frame records
import hashlib
import json
import random
import time
from pathlib import Path

from .. import __version__, cells
from . import draw, place, record, template as t
from .geometry import centre_crossings
from .router import Router, RoutingError

FOLDER = Path(cells.__file__).resolve().parent / "frames"
KEYS = ("generated", "frame", "form", "drive", "cut_from", "output", "devices", "circuit", "placement",
        "shapes", "seed", "routes", "crossings")
OUTPUT = "Q"                   # output name that the records use
PLACE = "*"                    # where the network stands in the frame's row
NETWORK_ORDERS = 8             # network orders tried beside a frame
NETWORK_DRAWS = 64             # random trails drawn to find them
WIDENING = 2                   # columns past the narrowest that a cell beside a frame may take
ROUTED_TRIES = 4               # tries of a cell without a table that reach the router
CROSSING_REACH = 12            # columns past the narrowest order searched for enough crossings

# the library cell that each frame is cut from
SOURCES = {("N", 1): ("dr_nlatch", 1), ("P", 1): ("dr_platch", 1)}


class FrameError(ValueError):
    pass


def name_of(form, drive):
    return f"{form.lower()}form_{drive}"


def path_of(form, drive):
    return FOLDER / f"{name_of(form, drive)}.json"


def command(form, drive):
    return f"etsdr frames --write {name_of(form, drive)}"


def network_names(cell):
    """Devices gated by an input rail, on either rail."""
    rails = place.input_rails(cell)
    return {d.name for d in cell.devices() if d.gate in rails}


def canonical(cell, net):
    """The record's name of a net: the cell's one output pair is called Q."""
    if len(cell.outputs) == 1:
        out = cell.outputs[0]
        for rail in "TF":
            if net == f"{out}_{rail}":
                return f"{OUTPUT}_{rail}"
    return net


def own_name(cell, net):
    if len(cell.outputs) == 1 and net in (f"{OUTPUT}_T", f"{OUTPUT}_F"):
        return f"{cell.outputs[0]}_{net[-1]}"
    return net


def frame_digest(cell, sizes=True):
    """sha256 of the frame's devices with the output named Q, one a line in name order; without sizes
    it names only the circuit."""
    network = network_names(cell)
    lines = []
    for d in sorted(cell.devices(), key=lambda d: d.name):
        if d.name in network:
            continue
        nets = " ".join(canonical(cell, net) for net in (d.drain, d.gate, d.source))
        size = f" {d.width!r} {d.length!r}" if sizes else ""
        lines.append(f"{d.name} {d.kind} {nets}{size}")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def split_table(cell, table):
    """The frame rows of a table, with PLACE where the network stands, the row that holds the network
    and the slots it takes. None where the network is not one run of one row."""
    network = network_names(cell)
    rows = {}
    network_row = None
    slots = 0
    for row in ("n", "p"):
        tokens = table.get(row, "").split()
        names = [token.rstrip("~") for token in tokens]
        inside = [k for k, name in enumerate(names) if name in network]
        if not inside:
            rows[row] = " ".join(tokens)
            continue
        if network_row is not None:
            return None
        first, last = inside[0], inside[-1]
        if any(name not in network and name != "." for name in names[first:last + 1]):
            return None
        network_row = row
        run = tokens[first:last + 1]
        devices = {d.name: d for d in cell.devices()}
        slots = sum(2 if token == "." else t.fingers(devices[token.rstrip("~")], row)[0]
                    * t.span_of(devices[token.rstrip("~")]) for token in run)
        rows[row] = " ".join(tokens[:first] + [PLACE] + tokens[last + 1:])
    if network_row is None:
        return None
    return {"n": rows["n"], "p": rows["p"], "network": network_row, "slots": slots}


def at_end(data):
    """A network at the end of its row may take any width; one inside the row only the record's."""
    return data["placement"][data["placement"]["network"]].split()[-1] == PLACE


def level(unit):
    if unit.kind == "edge":
        return max(unit.key[1], unit.key[3])
    return unit.key[1]


def point_kinds(grid):
    return {unit.kind for unit in grid.units[:grid.routable]} - {"edge", "via"}


def links(grid, units, net):
    """Adjacency of a net's units: each point to its links and the points beyond them."""
    points = point_kinds(grid)
    adjacent = {u: set() for u in units}
    for u in units:
        if grid.units[u].kind not in points:
            continue
        for link, v in grid.moves(u, net):
            if v not in units:
                continue
            if link is None:
                adjacent[u].add(v)
                adjacent[v].add(u)
            elif link in units:
                adjacent[u].add(link)
                adjacent[link].add(u)
                adjacent[link].add(v)
                adjacent[v].add(link)
    return adjacent


def prune(grid, units, net, goals):
    """The least part of a route that still joins the given goals: leaves outside them are cut
    until none is left."""
    units = set(units)
    adjacent = links(grid, units, net)
    holders = {}
    for number, goal in enumerate(goals):
        for u in goal & units:
            holders.setdefault(u, set()).add(number)
    degree = {u: len(adjacent[u]) + len(holders.get(u, ())) for u in units}
    left = {number: len(goal & units) for number, goal in enumerate(goals)}
    queue = [u for u in units if degree[u] <= 1]
    while queue:
        u = queue.pop()
        if u not in units or degree[u] > 1:
            continue
        # the last unit of a goal on its own stays, because it is that goal's contact
        owned = holders.get(u, ())
        if owned and (not adjacent[u] or any(left[n] == 1 for n in owned)):
            continue
        units.discard(u)
        for n in owned:
            left[n] -= 1
        for v in adjacent[u]:
            if v in units:
                adjacent[v].discard(u)
                degree[v] -= 1
                if degree[v] <= 1:
                    queue.append(v)
    return units


def components(grid, units, net, goals):
    """Groups of units joined by links or by a goal that they share."""
    adjacent = links(grid, units, net)
    for goal in goals:
        members = sorted(goal & units)
        for a, b in zip(members, members[1:]):
            adjacent[a].add(b)
            adjacent[b].add(a)
    seen = set()
    groups = []
    for start in sorted(units):
        if start in seen:
            continue
        stack, group = [start], set()
        while stack:
            u = stack.pop()
            if u in group:
                continue
            group.add(u)
            stack += [v for v in adjacent[u] if v not in group]
        seen |= group
        groups.append(group)
    return groups


def frame_goals(prepared, router, network):
    """Net -> goal unit sets of the frame's own devices in the lower half."""
    plan, grid, shapes = prepared.plan, prepared.grid, prepared.shapes
    slots = {}
    for item in plan.placed:
        for slot in (item.left, item.right):
            slots.setdefault((item.row, plan.slot_x(slot)), set()).add(item.device.name)
    goals = {}
    for term in shapes.terminals:
        if not term.lower or term.extra or term.net in ("VPWR", "VGND"):
            continue
        rect = term.rects[0]
        row = "n" if rect.y1 < t.NWELL_LOW else "p"
        names = slots.get((row, (rect.x1 + rect.x2) // 2), set())
        if names - network:
            goals.setdefault(term.net, []).append(frozenset(router.access_nodes(term)))
    inputs = place.input_rails(prepared.cell)
    for number, group in enumerate(shapes.groups):
        if group.lower and not group.extra and group.net not in inputs:
            goals.setdefault(group.net, []).append(frozenset(grid.pads[number]))
    return goals


def unit_item(unit):
    """A unit as the record keeps it; a gate contact loses its group number, which differs by cell."""
    if unit.kind == "pad":
        k, j, _, y, shape = unit.key
        return [unit.kind, unit.layer, k, j, y, shape]
    return [unit.kind, unit.layer, *unit.key]


def shapes_digest(grid, fixed, offset=0):
    """sha256 of the shapes of the kept units, with x taken from the frame's first column."""
    x0 = grid.xs[offset]
    lines = []
    for net in sorted(fixed):
        for u in sorted(fixed[net], key=lambda u: unit_item(grid.units[u])):
            unit = grid.units[u]
            rects = " ".join(f"{layer}:{r.x1 - x0},{r.y1},{r.x2 - x0},{r.y2}" for layer, r in unit.rects)
            kind, layer, *key = unit_item(unit)
            lines.append(f"{net} {kind} {layer} {' '.join(map(str, shifted(kind, key, -offset)))} {rects}")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def cut(cell, drawn, prepared):
    """The record of the frame of a routed cell: the frame rows and the lower half of every net's
    route, cut back to the frame's own devices. A net that crosses the centre line keeps the part that
    joins its frame devices below the line, and each cell routes the crossing and the pins again; the
    legs from there to the centre line are kept apart, for a cell with the frame in its middle."""
    table = cell.placement()
    rows = split_table(cell, table)
    if rows is None:
        raise FrameError(f"{cell.name}: the network is not one run of one row of the placement table")
    grid = prepared.grid
    router = Router(grid, prepared.shapes)
    network = network_names(cell)
    goals = frame_goals(prepared, router, network)
    fixed, crossings = {}, {}
    for net, units in sorted(drawn.routes.items()):
        if net not in goals:
            continue
        lower = {u for u in units if level(grid.units[u]) < grid.middle}
        kept = prune(grid, lower, net, goals[net])
        if kept:
            fixed[canonical(cell, net)] = kept

        # the legs to the centre line, which a cell with the frame in its middle keeps too
        folded = {u for u in units if level(grid.units[u]) <= grid.middle}
        points = [frozenset({u}) for u in folded if level(grid.units[u]) == grid.middle
                  and grid.units[u].kind == "node"]
        legs = prune(grid, folded, net, goals[net] + points) - kept if points else set()
        if legs:
            crossings[canonical(cell, net)] = legs
    form, drive = cell.form, cell.drive
    return {
        "generated": f"This file is written by {command(form, drive)} of etsdr {__version__} and is not "
                     f"edited by hand.",
        "frame": name_of(form, drive),
        "form": form,
        "drive": drive,
        "cut_from": cell.name,
        "output": OUTPUT,
        "devices": frame_digest(cell),
        "circuit": frame_digest(cell, sizes=False),
        "placement": dict(rows, columns=prepared.plan.columns),
        "shapes": shapes_digest(grid, fixed),
        "seed": drawn.seed,
        "routes": {net: sorted(unit_item(grid.units[u]) for u in units) for net, units in fixed.items()},
        "crossings": {net: sorted(unit_item(grid.units[u]) for u in units) for net, units in crossings.items()},
    }


def save(data, path):
    return record.save(data, path, listed=("routes", "crossings"))


def check(data, where):
    if not isinstance(data, dict):
        raise FrameError(f"{where}: a frame record is a JSON object, not {type(data).__name__}")
    kinds = {"generated": str, "frame": str, "form": str, "drive": int, "cut_from": str, "output": str,
             "devices": str, "circuit": str, "placement": dict, "shapes": str, "seed": int, "routes": dict,
             "crossings": dict}
    for key in KEYS:
        if key not in data:
            raise FrameError(f"{where}: the frame record has no \"{key}\"")
        if not isinstance(data[key], kinds[key]) or isinstance(data[key], bool):
            raise FrameError(f"{where}: \"{key}\" of the frame record is no {kinds[key].__name__}")
    rows = data["placement"]
    if not all(isinstance(rows.get(key), str) for key in ("n", "p", "network")) or rows["network"] not in ("n", "p") \
            or not all(isinstance(rows.get(key), int) for key in ("slots", "columns")) \
            or rows[rows["network"]].split().count(PLACE) != 1:
        raise FrameError(f"{where}: the frame record's placement needs n, p, a network row of n or p with one "
                         f"{PLACE}, the network's slots and the columns")
    for key in ("routes", "crossings"):
        for net, units in data[key].items():
            if not isinstance(units, list) or not units:
                raise FrameError(f"{where}: \"{key}\" of {net} is no list of units")
            for unit in units:
                if not (isinstance(unit, list) and len(unit) > 2 and all(isinstance(v, str) for v in unit[:2])
                        and all(isinstance(v, int) and not isinstance(v, bool) for v in unit[2:])):
                    raise FrameError(f"{where}: \"{key}\" of {net} holds {unit!r}, which is no unit")


def load(form, drive, path=None):
    """The frame record of a form and drive, or None where there is none."""
    path = Path(path) if path else path_of(form, drive)
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FrameError(f"{path}: not a frame record: {error}") from None
    check(data, path)
    return data


def fits(cell, data):
    """Why the frame record does not serve the cell, or an empty list. A frame of the same circuit with
    other sizes is tried, because its routes may still fit; the routing then decides."""
    reasons = []
    if len(cell.outputs) != 1:
        reasons.append(f"{cell.name} has {len(cell.outputs)} output pairs")
    if (data["form"], data["drive"]) != (cell.form, cell.drive):
        reasons.append(f"the record is of form {data['form']} drive {data['drive']}")
    if data["circuit"] != frame_digest(cell, sizes=False):
        reasons.append("the frame's circuit differs")
    return reasons


def composed(data, cell, network_tokens, shift=0):
    """A cell's table: the frame rows with the network tokens in the network's place, after shift empty
    columns."""
    rows = data["placement"]
    table = {}
    for row in ("n", "p"):
        tokens = ["."] * shift + rows[row].split()
        table[row] = " ".join(network_tokens if token == PLACE else token for token in tokens)
    table["columns"] = 0
    return table


def shifted(kind, key, offset):
    """A unit key moved offset grid columns to the right."""
    key = list(key)
    key[0] += offset
    if kind == "edge":
        key[2] += offset
    return key


def centred(data, cell, table, shift):
    """Whether the frame stands in the middle of the cell, so that the turn maps it as in its source
    cell and its legs to the centre line fit."""
    columns = t.plan(cell.with_placement(table)).columns
    return columns - 2 * shift - data["placement"]["columns"] == 2 * shift


def mapped(data, key, cell, grid, offset):
    """Net -> units of the grid for the record's units under key, moved offset grid columns."""
    fixed = {}
    missing = []
    for name, items in data[key].items():
        net = own_name(cell, name)
        units = set()
        for item in items:
            kind, layer, *place_key = item
            place_key = shifted(kind, place_key, offset)
            if kind == "pad":
                k, j, y, shape = place_key
                found = [u for u in grid.pads_at.get((k, j), ()) if grid.units[u].key[3:] == (y, shape)
                         and grid.units[u].net == net]
                u = found[0] if found else None
            else:
                u = grid.index.get((kind, layer, tuple(place_key)))
            if u is None or u >= grid.routable:
                missing.append(f"{item} of {net}")
            else:
                units.add(u)
        fixed[net] = units
    if missing:
        raise FrameError(f"the grid has no unit {', '.join(missing[:3])}"
                         + (f" and {len(missing) - 3} more" if len(missing) > 3 else ""))
    return fixed


def fixed_units(data, cell, prepared, shift=0, middle=False):
    """Net -> units of the cell's grid that the frame record holds, with the frame moved shift empty
    columns to the right and, where it stands in the middle, with its legs to the centre line; or
    FrameError."""
    grid = prepared.grid
    offset = 4 * shift
    fixed = mapped(data, "routes", cell, grid, offset)
    named = {canonical(cell, net): units for net, units in fixed.items()}
    if shapes_digest(grid, named, offset) != data["shapes"]:
        raise FrameError("the shapes of the frame's routes differ from the record")
    if middle:
        for net, units in mapped(data, "crossings", cell, grid, offset).items():
            fixed.setdefault(net, set()).update(units)
    return fixed


def route_kept(cell, data, log=None, limit=0, shift=0):
    """Route a cell whose table holds the frame, with the frame's routes fixed, and their legs to the
    centre line too where the frame stands in the middle. With limit above 0 the proof filter runs
    first, and a table that it proves unroutable is refused."""
    from . import proof

    start = time.perf_counter()
    prepared = draw.prepare(cell)
    fixed = fixed_units(data, cell, prepared, shift, centred(data, cell, cell.placement(), shift))
    router = Router(prepared.grid, prepared.shapes, fixed=fixed)

    # a resized device can meet a kept route, which no routing would mend
    for net, units in sorted(router.fixed.items()):
        for u in units:
            if router.blocked[u] - {net}:
                raise FrameError(f"the frame's route of {net} meets a shape of "
                                 f"{', '.join(sorted(router.blocked[u] - {net}))}")
    if limit:
        verdict = proof.prove_grid(prepared.grid, router, limit=limit)
        if log:
            log(f"  proof filter: {verdict.describe()}")
        if verdict.verdict == "unroutable":
            raise FrameError("the proof filter proves it unroutable")
    try:
        routes = router.run(log)
    except RoutingError as error:
        error.routed = True
        raise
    drawn = draw.finish(prepared, routes, router.seed, router.tries, time.perf_counter() - start)
    drawn.source = f"frame record {record.shown_path(path_of(cell.form, cell.drive))}"
    return drawn


def network_orders(cell, data, count=NETWORK_ORDERS, draws=NETWORK_DRAWS):
    """Token strings of the network's place, fewest breaks first, from trails drawn with fixed seeds.
    A trail shares a contact with the frame device beside it where their nets meet, and is set apart
    by an empty column where they do not."""
    devices = place.lower_half(cell, cell.devices())
    network = network_names(cell)
    names = [d.name for d in devices if d.name in network]
    row = data["placement"]["network"]
    _, ends, alone = place.ends_of(cell, devices, 0)
    tokens = data["placement"][row].split()
    spot = tokens.index(PLACE)
    left = tokens[spot - 1] if spot > 0 and tokens[spot - 1] != "." else None
    right = tokens[spot + 1] if spot + 1 < len(tokens) and tokens[spot + 1] != "." else None

    def end(token, side):
        return ends[token.rstrip("~"), token.endswith("~")][side]

    found = {}
    for seed in range(1, draws + 1):
        entries = place.trails(names, ends, alone, random.Random(seed))
        text = place.row_tokens(entries, ends, alone)
        first, last = entries[0], entries[-1]
        if left and (end(left, 1) != ends[first[0], first[1]][0] or first[0] in alone):
            text = ". " + text
        if right and (end(right, 0) != ends[last[0], last[1]][1] or last[0] in alone):
            text = text + " ."
        if text not in found:
            found[text] = (text.split().count("."), seed)
    ranked = sorted(found, key=lambda text: found[text])
    if not at_end(data):
        ranked = [text for text in ranked if split_table(cell, composed(data, cell, text))["slots"]
                  == data["placement"]["slots"]]
    return ranked[:count]


def trials(cell, data, log):
    """(table, shift) of a cell without a table: first the narrowest tables that the crossing count
    admits, then each network order with the frame in the middle of the cell, then the others up to
    WIDENING columns past the narrowest order that the count admits, with the frame moved towards the
    middle by empty columns where the width leaves room, and where it does not. Widths are searched at
    most CROSSING_REACH columns past the narrowest order for the crossing count."""
    orders = []
    for tokens in network_orders(cell, data):
        table = composed(data, cell, tokens)
        try:
            fewest = t.plan(cell.with_placement(table)).columns
        except ValueError as error:
            log(f"network order \"{tokens}\" does not fit the frame: {error}")
            continue
        orders.append((fewest, tokens))
    if not orders:
        return []

    def admitted(tokens, width, shift):
        trial = dict(composed(data, cell, tokens, shift), columns=width)
        plan = t.plan(cell.with_placement(trial))
        return trial if plan.columns == width and not centre_crossings(plan) else None

    def at(width):
        found = []
        for fewest, tokens in orders:
            if fewest <= width:
                for shift in sorted({(width - fewest + 2) // 4, 0}, reverse=True):
                    trial = admitted(tokens, width, shift)
                    if trial is not None:
                        found.append((trial, shift))
        return found

    # the frame in the middle: as many empty columns on the left as the network and its room take on the right
    middle = []
    source = data["placement"]["columns"]
    for fewest, tokens in orders:
        shift = next(s for s in range(fewest + 1) if source + 4 * s >= fewest + 2 * s)
        trial = admitted(tokens, source + 4 * shift, shift)
        if trial is not None:
            middle.append((trial, shift))

    fewest = min(columns for columns, _ in orders)
    narrowest = next((width for width in range(fewest, fewest + CROSSING_REACH + 1) if at(width)), None)
    if narrowest is None:
        log(f"the crossing count admits no network order from {fewest} to {fewest + CROSSING_REACH} columns")
        return middle
    wider = [trial for width in range(narrowest + 1, narrowest + WIDENING + 1) for trial in at(width)]
    everything = at(narrowest) + middle + wider
    least = min(trial["columns"] for trial, _ in everything)
    if least > fewest:
        log(f"the crossing count admits no network order under {least} columns")
    ranked = [item for item in everything if item[0]["columns"] == least] + middle + everything
    found, seen = [], set()
    for trial, shift in ranked:
        key = (trial["n"], trial["p"], trial["columns"], shift)
        if key not in seen:
            seen.add(key)
            found.append((trial, shift))
    return found


def drawing(cell, log, limit=None):
    """The cell drawn with its frame's routes fixed, or None where no frame record serves it. The
    cell's own table is used where it holds the frame; a cell without one tries network orders and
    widths, each first through the proof filter with limit seconds of deterministic time."""
    from . import proof

    data = load(cell.form, cell.drive)
    if data is None:
        log(f"no frame record for form {cell.form} drive {cell.drive}")
        return None
    reasons = fits(cell, data)
    if reasons:
        log(f"the frame record {name_of(cell.form, cell.drive)} does not fit: {'; '.join(reasons)}")
        return None
    if data["devices"] != frame_digest(cell):
        log(f"the frame's devices differ in size from the record {data['frame']}; trying its routes")
    table = cell.placement()
    if table is not None:
        rows = split_table(cell, table)
        if rows is None or any(rows[key] != data["placement"][key] for key in ("n", "p", "network")):
            log("the placement table does not hold the frame's rows")
            return None
        if not at_end(data) and rows["slots"] != data["placement"]["slots"]:
            log("the network inside the frame's row takes other slots than the record's")
            return None
        tables, limit = [(table, 0)], 0
    else:
        tables = trials(cell, data, log)
        limit = proof.LIMIT if limit is None else limit
    routed = 0
    for number, (trial, shift) in enumerate(tables, 1):
        log(f"frame {data['frame']} kept, try {number} of {len(tables)}, {trial['columns'] or 'fewest'} "
            f"columns: n \"{trial['n']}\", p \"{trial['p']}\"")
        if routed >= ROUTED_TRIES:
            log(f"  not routed: {ROUTED_TRIES} tries were routed already")
            break
        try:
            drawn = route_kept(cell if table is not None else cell.with_placement(trial), data, log, limit, shift)
        except (RoutingError, FrameError, ValueError) as error:
            log(f"  not routed with the frame kept: {error}")
            routed += getattr(error, "routed", False)
            continue
        tries = f"{drawn.tries} {'try' if drawn.tries == 1 else 'tries'}"
        log(f"  routed with the frame kept, seed {drawn.seed} after {tries} in {drawn.route_seconds:.1f} s")
        return drawn
    log(f"no try routed with the frame {data['frame']} kept")
    return None
