# Placement search
import ast
import math
import random
import time
import types
from collections import Counter, defaultdict
from dataclasses import dataclass

from ..circuit import swap_net
from . import geometry, rules, template

ROWS = ("n", "p")
POWER = ("VPWR", "VGND")
ALIGN = 2.0                    # wiring charged, in columns, for each n and p gate of one net not stacked
GAPS = 1                       # extra breaks a device may take in front of it

# The search walks on one number, with every net that finds no way across the centre line worth
# forty of wiring, every column of width ten and every slot of either row two, so that a break that
# does not widen the cell still costs something.
CROSSING_WEIGHT = 40.0
WIDTH_WEIGHT = 10.0
ROW_WEIGHT = 2.0
HOT = 10.0
COLD = 0.2
LI1_CROSSING = 8.0             # wiring charged, in columns, for a net that crosses the centre on li1
SPLIT_COLUMN = 20.0            # wiring charged, in columns, for a gate column with gates of two nets
CUT_FREE = 3                   # nets that may pass a column of the lower half at no charge
CROWDING = 4.0                 # wiring charged, in columns, for the square of each net past CUT_FREE
CANDIDATES = 8                 # orders routed at each width, best first
ORDERS = 4000                  # orders scored
WIDTHS = 3                     # widths routed, narrowest first
CLOCK_WEIGHT = 2.0             # wiring charged, in columns, for each column of CLK span in the lower half


class NoRoute(RuntimeError):
    pass


@dataclass
class Candidate:
    table: dict
    score: tuple               # nets without a way across, width in nm, columns, wiring in columns
    plan: object
    slots: int = 0             # length of both rows
    blocked: tuple = ()        # nets that find no way across the centre line
    clock_span: float = 0.0    # columns between the outermost CLK terminals of the lower half

    @property
    def clock(self):
        """Wiring charged for the CLK span, in columns."""
        return CLOCK_WEIGHT * self.clock_span

    @property
    def energy(self):
        return (CROSSING_WEIGHT * len(self.blocked) + WIDTH_WEIGHT * self.columns + ROW_WEIGHT * self.slots
                + self.wiring)

    @property
    def columns(self):
        return self.score[2]

    @property
    def wiring(self):
        return self.score[3]

    def describe(self):
        needed, offered, by_jumper = geometry.crossing_counts(self.plan)
        text = (f"{self.columns} columns, {self.plan.width / 1000:.2f} um, wiring {self.wiring:.1f}, "
                f"crossings {needed} needed, {offered} offered ({by_jumper} by jumper)")
        if self.blocked:
            text += f", no way across the centre line for {', '.join(self.blocked)}"
        return text


def lower_half(cell, devices):
    """Devices that the table places: every device but the rail F twins that are exactly the turned
    image of their rail T device."""
    named = {d.name: d for d in devices}
    placed = []
    for device in devices:
        twin = named.get(swap_net(device.name))
        if not (device.name.endswith("_F") and twin is not None and template.turned_device(cell, twin) == device):
            placed.append(device)
    return placed


def input_rails(cell):
    return {f"{name}_{rail}" for name in cell.inputs for rail in "TF"}


def network_names(cell):
    """Lower-half devices gated by an input rail of the cell, in the order of the device list."""
    rails = input_rails(cell)
    return [d.name for d in lower_half(cell, cell.devices()) if d.gate in rails]


def network_tails(cell, rows, ends, alone, rng):
    """The network devices that end each row, in a fixed order: the runs that pieces() draws with the
    search's rng, those with an image ahead of those drawn once. Where only the reversed run begins on
    a net that a frame device of the row has at one end, the whole tail is reversed, so that the last
    frame device can share a contact with it."""
    network = set(network_names(cell))
    if not network:
        raise ValueError(f"{cell.name}: no device is gated by an input rail, so no network can end a row")
    tails = {}
    for row in ROWS:
        names = [name for name in rows[row] if name in network]
        tail = []
        for once in (False, True):
            for piece in pieces([name for name in names if (name in alone) == once], ends, rng):
                tail += piece
        frame_nets = {net for name in rows[row] if name not in network for net in ends[name, False][:2]}
        back = turned(tail, ends)
        if tail and ends[tail[0][:2]][0] not in frame_nets and ends[back[0][:2]][0] in frame_nets:
            tail = back
        tails[row] = tail
    return tails


def clock_span(plan):
    """Columns between the outermost CLK terminals of the lower half, gates and diffusion ends."""
    points = []
    for item in plan.placed:
        ends = ((2 * item.left, item.left_net), (2 * item.right, item.right_net), (item.gate_slot, item.device.gate))
        points += [x for x, net in ends if net == "CLK"]
    return (max(points) - min(points)) / 2 if points else 0.0


def ends_of(cell, devices, columns):
    """Left net, right net and span of every lower-half device in both orientations, and the devices
    drawn once, as plan() draws them. Each orientation is read from a table that breaks the diffusion
    after every device, so that fingers come out as plan() makes them."""
    rows = {row: [d.name for d in devices if d.kind == row] for row in ROWS}
    ends = {}
    alone = set()
    for flipped in (False, True):
        mark = "~" if flipped else ""
        table = {row: " . ".join(name + mark for name in rows[row]) for row in ROWS}
        table["columns"] = columns
        try:
            plan = template.plan(cell.with_placement(table))
        except ValueError as error:
            raise ValueError(f"{cell.name}: the devices cannot be placed one by one: {error}") from None

        # join the fingers of each device
        items = defaultdict(list)
        for item in plan.placed:
            items[item.device.name].append(item)
            if item.extra:
                alone.add(item.device.name)
        for name, fingers in items.items():
            first = min(fingers, key=lambda item: item.left)
            last = max(fingers, key=lambda item: item.right)
            ends[name, flipped] = (first.left_net, last.right_net, last.right - first.left)

    missing = [d.name for d in devices if (d.name, False) not in ends or (d.name, True) not in ends]
    if missing:
        raise ValueError(f"{cell.name}: plan() left out {', '.join(missing)}")
    return rows, ends, alone


def row_tokens(entries, ends, alone):
    """Tokens of one row from (name, flipped, gaps) entries, with a break wherever nets differ or a
    device drawn once meets one that has an image."""
    tokens = []
    previous = None
    for name, flipped, gaps in entries:
        left, right, _ = ends[name, flipped]
        shared = previous is None or (previous[0] == left and previous[1] == (name in alone))
        tokens += ["."] * (gaps + (not shared))
        tokens.append(name + ("~" if flipped else ""))
        previous = right, name in alone
    return " ".join(tokens)


def make_table(state, ends, alone, columns, tails=None):
    tails = tails or {}
    table = {row: row_tokens(state[row] + tails.get(row, []), ends, alone) for row in ROWS}
    table["columns"] = columns
    return table


def wiring(plan, twice):
    """Horizontal span of every signal net over the whole cell, in columns, with the turned images at
    turned x and their own nets, plus a charge for gate nets whose n and p gates are not stacked."""
    cell = plan.cell
    points = defaultdict(list)
    gates = defaultdict(lambda: {"n": set(), "p": set()})
    for item in plan.placed:
        device = item.device
        ends = ((plan.slot_x(item.left), item.left_net),
                (plan.slot_x(item.right), item.right_net),
                (plan.half_x(item.gate_slot), device.gate))
        for x, net in ends:
            points[net].append(x)
        if device.name in twice:
            for x, net in ends:
                points[cell.image(net)].append(plan.width - x)
        gates[device.gate][item.row].add(item.gate_slot)

    span = sum(max(xs) - min(xs) for net, xs in points.items() if net not in POWER)
    apart = sum(min(len(rows["n"]), len(rows["p"])) - len(rows["n"] & rows["p"])
                for net, rows in gates.items() if net not in POWER)
    return span / rules.SLOT_PITCH + ALIGN * apart


def crowding(plan):
    """Sum over the column edges of the lower half of the square of the nets that pass each edge
    beyond CUT_FREE, so that orders which pile nets over a few columns rank lower."""
    points = defaultdict(list)
    for item in plan.placed:
        if item.extra:
            continue
        points[item.left_net].append(2 * item.left)
        points[item.right_net].append(2 * item.right)
        points[item.device.gate].append(item.gate_slot)
    spans = [(min(xs), max(xs)) for net, xs in points.items() if net not in POWER and len(set(xs)) > 1]
    total = 0
    for edge in range(2 * plan.columns):
        passing = sum(1 for low, high in spans if low <= edge < high)
        total += max(0, passing - CUT_FREE) ** 2
    return total


def score(cell, table, twice):
    """Candidate for a table, or None where plan() refuses it."""
    try:
        plan = template.plan(cell.with_placement(table))
    except ValueError:
        return None
    table = dict(table, columns=plan.columns)
    slots = sum(max((p.right for p in plan.placed if p.row == row), default=0) for row in ROWS)
    blocked, on_li1 = geometry.crossing_plan(plan)
    cost = (wiring(plan, twice) + LI1_CROSSING * len(on_li1) + SPLIT_COLUMN * len(geometry.split_columns(plan))
            + CROWDING * crowding(plan) + CLOCK_WEIGHT * clock_span(plan))
    return Candidate(table, (len(blocked), plan.width, plan.columns, round(cost, 3)), plan, slots,
                     tuple(blocked), clock_span=clock_span(plan))


def placement(plan):
    return plan.columns, tuple(sorted((p.device.name, p.row, p.left, p.span, p.left_net, p.right_net)
                                      for p in plan.placed))


def signature(plan):
    """The same key for an order and its left-right mirror, which sets the router the same problem."""
    columns, items = placement(plan)
    mirror = tuple(sorted((name, row, columns - left - span, span, right_net, left_net)
                          for name, row, left, span, left_net, right_net in items))
    return columns, min(items, mirror)


def turn(name, flipped, ends):
    """The orientation that runs a device the other way. A device whose two ends carry one net, such
    as one drawn as an even number of fingers, keeps its orientation, because a flip moves it to the
    other net."""
    left, right, _ = ends[name, flipped]
    if ends[name, not flipped][:2] == (right, left) and left != right:
        return not flipped
    return flipped


def turned(entries, ends):
    """Reversed, with every device turned, so that neighbours that shared a net still share it."""
    return [(name, turn(name, flipped, ends), gaps) for name, flipped, gaps in reversed(entries)]


def pieces(names, ends, rng):
    """The fewest runs of shared contacts that hold the devices, drawn at random. Each device is an
    edge between the nets of its ends, the odd nets of every connected group are paired by extra
    edges, and an Euler circuit of each group is cut at the extra edges, or at a random place where
    there are none."""
    edges = []
    for name in names:
        flipped = rng.random() < 0.5
        left, right, _ = ends[name, flipped]
        edges.append((name, flipped, left, right))

    # group the nets that devices connect
    group = {}

    def root(net):
        while group.setdefault(net, net) != net:
            net = group[net]
        return net

    for _, _, left, right in edges:
        group[root(left)] = root(right)
    degree = defaultdict(int)
    for _, _, left, right in edges:
        degree[left] += 1
        degree[right] += 1
    members = defaultdict(list)
    for net in sorted(degree):
        members[root(net)].append(net)

    # pair the odd nets of each group with extra edges
    for nets in members.values():
        odd = [net for net in nets if degree[net] % 2]
        rng.shuffle(odd)
        for a, b in zip(odd[::2], odd[1::2]):
            edges.append((None, False, a, b))

    touching = defaultdict(list)
    for number, (_, _, left, right) in enumerate(edges):
        touching[left].append(number)
        touching[right].append(number)
    for numbers in touching.values():
        rng.shuffle(numbers)

    found = []
    used = set()
    for nets in sorted(members.values(), key=lambda nets: nets[0]):
        # walk an Euler circuit of the group
        stack = [(rng.choice(nets), None)]
        circuit = []
        while stack:
            net, arrival = stack[-1]
            while touching[net] and touching[net][-1] in used:
                touching[net].pop()
            if touching[net]:
                number = touching[net].pop()
                used.add(number)
                _, _, left, right = edges[number]
                other = right if net == left else left
                stack.append((other, (number, net, other)))
            else:
                stack.pop()
                if arrival is not None:
                    circuit.append(arrival)
        circuit.reverse()

        # cut it into trails
        cuts = [k for k, (number, _, _) in enumerate(circuit) if edges[number][0] is None]
        first = cuts[0] if cuts else rng.randrange(len(circuit))
        circuit = circuit[first:] + circuit[:first]
        piece = []
        for number, start, end in circuit:
            name, flipped, left, right = edges[number]
            if name is None:
                if piece:
                    found.append(piece)
                piece = []
                continue
            if (start, end) != (left, right):
                flipped = turn(name, flipped, ends)
            piece.append((name, flipped, 0))
        if piece:
            found.append(piece)
    return found


def trails(names, ends, alone, rng):
    """A row with the fewest breaks, drawn at random. A device drawn once never shares a contact with
    one that has an image, so each kind is cut into runs of its own."""
    found = pieces([name for name in names if name not in alone], ends, rng)
    found += pieces([name for name in names if name in alone], ends, rng)
    rng.shuffle(found)
    entries = []
    for piece in found:
        entries += turned(piece, ends) if rng.random() < 0.5 else piece
    return entries


def neighbour(state, rng, ends, alone):
    """A copy of the state with one flip, gap change, swap, block move or new row."""
    state = {row: list(entries) for row, entries in state.items()}
    row = rng.choice([r for r in ROWS if state[r]])
    entries = state[row]
    count = len(entries)
    move = rng.choice(("flip", "gap", "swap", "block", "block", "row") if count > 1 else ("flip", "gap"))
    if move == "row":
        state[row] = trails([name for name, _, _ in entries], ends, alone, rng)
    elif move in ("flip", "gap"):
        i = rng.randrange(count)
        name, flipped, gaps = entries[i]
        if move == "flip":
            entries[i] = (name, not flipped, gaps)
        else:
            entries[i] = (name, flipped, (gaps + 1) % (GAPS + 1))
    elif move == "swap":
        i, j = rng.sample(range(count), 2)
        entries[i], entries[j] = entries[j], entries[i]
    else:
        # take out a run of devices, turn it or not, and put it back anywhere
        i, j = sorted(rng.sample(range(count + 1), 2))
        block = entries[i:j]
        rest = entries[:i] + entries[j:]
        if rng.random() < 0.5:
            block = turned(block, ends)
        k = rng.randrange(len(rest) + 1)
        state[row] = rest[:k] + block + rest[k:]
    return state


def ranked(candidates, firsts=()):
    """Open orders first, then narrow ones, and at one width the best of each start (signatures in
    firsts) ahead of the rest, then by wiring."""
    firsts = set(firsts)
    keyed = [(signature(c.plan), c) for c in candidates]
    keyed.sort(key=lambda item: (item[1].score[:3], item[0] not in firsts, item[1].score))
    return [candidate for _, candidate in keyed]


def search(cell, orders=ORDERS, starts=CANDIDATES, seed=1, columns=0, log=None, network_last=False):
    """Score orders by annealing from several starts and return every distinct order, best first.
    Every order scored counts against the limit, whether plan() accepts it or not. With network_last
    the network devices stay out of the annealing and end their row in the order of network_tails(),
    after the frame devices, which the annealing orders freely."""
    placed = lower_half(cell, cell.devices())
    rows, ends, alone = ends_of(cell, placed, columns)
    twice = {d.name for d in placed} - alone
    rng = random.Random(seed)
    tails = None
    if network_last:
        tails = network_tails(cell, rows, ends, alone, rng)
        network = set(network_names(cell))
        rows = {row: [name for name in rows[row] if name not in network] for row in ROWS}
    seen = {}
    leaders = []
    share = [orders // starts + (k < orders % starts) for k in range(starts)]

    def keep(candidate):
        if candidate is not None:
            key = signature(candidate.plan)
            if key not in seen or candidate.score < seen[key].score:
                seen[key] = candidate
        return candidate

    for start, budget in enumerate(share):
        if budget == 0:
            continue
        state = {row: trails(rows[row], ends, alone, rng) for row in ROWS}
        current = best = keep(score(cell, make_table(state, ends, alone, columns, tails), twice))

        # anneal, cooling by the count of orders scored
        for scored in range(1, budget):
            heat = HOT * (COLD / HOT) ** (scored / budget)
            trial_state = neighbour(state, rng, ends, alone)
            trial = keep(score(cell, make_table(trial_state, ends, alone, columns, tails), twice))
            if trial is None:
                continue
            rise = trial.energy - current.energy if current else 0.0
            if rise <= 0 or rng.random() < math.exp(-rise / heat):
                state, current = trial_state, trial
                if best is None or trial.score < best.score:
                    best = trial

        if best is not None:
            leaders.append(best)
        if log:
            found = best.describe() if best else "no order that plan() accepts"
            log(f"start {start + 1} of {starts}: {budget} orders, best {found}")

    return ranked(seen.values(), [signature(c.plan) for c in leaders])


def cell_source(cell):
    """What a worker process needs to load the cell again: its base, drive and module file."""
    return cell.base, cell.drive, getattr(cell.module, "__file__", None), cell.module.__name__


def load_cell(source, table):
    from .. import cells

    base, drive, path, module_name = source
    if module_name.startswith("etsdr.cells."):
        cell = cells.get(base, drive)
    else:
        cell = cells.from_file(path, drive)
    return cell.with_placement(table)


def filtered(prepared, limit):
    """The proof filter's verdict on a prepared candidate, or None where limit is 0."""
    from . import proof
    from .router import Router

    if not limit:
        return None
    return proof.prove_grid(prepared.grid, Router(prepared.grid, prepared.shapes), limit=limit)


def route_one(source, table, limit=0, cell=None):
    """Prove and route one candidate: the outcome, the drawing (in this process) or the routes as unit
    numbers (in a worker) or the error text, the proof (None without one) and the routing time."""
    from . import draw
    from .router import RoutingError

    worker = cell is None
    cell = load_cell(source, table) if worker else cell.with_placement(table)
    proven = None
    started = time.monotonic()
    try:
        prepared = draw.prepare(cell)
        proven = filtered(prepared, limit)
        if proven is not None and proven.verdict == "unroutable":
            return "refused", "proven unroutable", proven, 0.0
        started = time.monotonic()
        drawn = draw.route(cell, prepared=prepared)
    except RoutingError as error:
        return "not routed", str(error), proven, time.monotonic() - started
    except ValueError as error:
        return "cannot be drawn", str(error), proven, 0.0
    seconds = time.monotonic() - started
    if worker:
        return "routed", (drawn.routes, drawn.seed, drawn.tries), proven, seconds
    return "routed", drawn, proven, seconds


def route_candidates(cell, candidates, log=print, jobs=1, limit=0, tally=None):
    """Route the candidates and return the first in order that routes, with its drawing. With limit
    above 0 the proof filter runs first on each candidate, with that much deterministic time, and a
    candidate that it proves unroutable is not routed. With jobs above one the candidates are proven
    and routed side by side, one process each, and the first in order still wins, so the result does
    not depend on jobs. A Counter given as tally counts the candidates tried, each outcome, and the
    proof's undecided verdicts."""
    tally = Counter() if tally is None else tally
    from . import draw

    failures = []
    refused = 0
    source = cell_source(cell)
    if jobs > 1:
        import multiprocessing

        pool = multiprocessing.get_context("fork").Pool(jobs)
        pending = [pool.apply_async(route_one, (source, c.table, limit)) for c in candidates]
        outcomes = (result.get() for result in pending)
    else:
        pool = None
        outcomes = (route_one(source, c.table, limit, cell) for c in candidates)
    try:
        for number, (candidate, (state, outcome, proven, seconds)) in enumerate(zip(candidates, outcomes), 1):
            log(f"try {number} of {len(candidates)}: {candidate.describe()}, CLK span {candidate.clock_span:g} "
                f"columns")
            for row in ROWS:
                log(f"  {row}: {candidate.table[row]}")
            if proven:
                log(f"  proof filter: {proven.describe()}")
            tally["tried"] += 1
            tally[state] += 1
            tally["undecided"] += proven is not None and proven.verdict == "undecided"
            if state == "refused":
                refused += 1
                log("  not routed, because the filter proves it unroutable")
                continue
            if state != "routed":
                log(f"  {state}: {outcome} ({seconds:.1f} s)")
                if state == "not routed":
                    failures.append((candidate, outcome))
                continue
            if pool is None:
                drawn = outcome
            else:
                routes, seed, tries = outcome
                drawn = draw.finish(draw.prepare(cell.with_placement(candidate.table)), routes, seed, tries, seconds)
            log(f"  routed with seed {drawn.seed} after {drawn.tries} tries ({seconds:.1f} s)")
            return candidate, drawn
    finally:
        if pool is not None:
            pool.terminate()

    if not failures:
        raise NoRoute(f"none of the {len(candidates)} candidates could be drawn"
                      + (f"; the filter proved {refused} unroutable" if refused else ""))
    candidate, error = failures[0]
    raise NoRoute(f"none of the {len(candidates)} candidates routed"
                  + (f" ({refused} proven unroutable)" if refused else "")
                  + f"; the best of them ({candidate.describe()}) left this: {error}")


def narrow_then_wide(cell, candidates, per_width=CANDIDATES, log=print, jobs=1, limit=0, widths=WIDTHS,
                     tries=None):
    """Route the candidates narrowest first and return the first that routes, with its drawing. The
    candidates are grouped by columns, keeping their order within a group, and route_candidates() gets
    the first per_width of each group in turn, for at most widths groups and tries candidates in all
    (default per_width times widths). NoRoute says what each width gave."""
    tries = per_width * widths if tries is None else tries
    if per_width < 1 or widths < 1 or tries < 1:
        raise ValueError(f"per_width, widths and tries must be at least 1, not {per_width}, {widths} and {tries}")
    groups = defaultdict(list)
    for candidate in candidates:
        groups[candidate.columns].append(candidate)
    if not groups:
        raise NoRoute("no candidates to route")

    # route each width in turn
    order = sorted(groups)
    counts = []
    first_error = None
    left = tries
    for number, columns in enumerate(order[:widths], 1):
        if left < 1:
            log(f"stopped before {columns} columns: {tries} candidates tried, the limit")
            break
        group = groups[columns][:min(per_width, left)]
        log(f"width {number} of at most {min(widths, len(order))}: {columns} columns, "
            f"routing {len(group)} of its {len(groups[columns])} candidates")
        tally = Counter()
        try:
            return route_candidates(cell, group, log=log, jobs=jobs, limit=limit, tally=tally)
        except NoRoute as error:
            first_error = first_error or error
        finally:
            left -= tally["tried"]
            counts.append(f"{columns} columns: {tally_text(tally)}")
            log(counts[-1])
    if len(order) > widths:
        log(f"left {len(order) - widths} wider widths untried, past the limit of {widths}")
    raise NoRoute(f"no candidate routed ({'; '.join(counts)}); at {order[0]} columns {first_error}")


def tally_text(tally):
    text = (f"{tally['tried']} tried, {tally['refused']} refused by the proof, {tally['not routed']} not routed, "
            f"{tally['undecided']} undecided by the proof")
    if tally["cannot be drawn"]:
        text += f", {tally['cannot be drawn']} cannot be drawn"
    if tally["routed"]:
        text += ", routed"
    return text


# module file

def entry_text(table, indent):
    inner = " " * (indent + 4)
    lines = ["{"]
    lines += [f'{inner}"{row}": "{table[row]}",' for row in ROWS]
    lines.append(f'{inner}"columns": {table["columns"]},')
    lines.append(" " * indent + "}")
    return "\n".join(lines)


def placement_node(tree):
    """The dict literal of the last top-level assignment to PLACEMENT, or None."""
    found = None
    for node in tree.body:
        targets = node.targets if isinstance(node, ast.Assign) else []
        if isinstance(node, ast.AnnAssign) and node.value is not None:
            targets = [node.target]
        if any(isinstance(target, ast.Name) and target.id == "PLACEMENT" for target in targets):
            if not isinstance(node.value, ast.Dict):
                raise ValueError("PLACEMENT is not a dict literal")
            found = node.value
    return found


def replace_entry(source, drive, table):
    """Source bytes with the PLACEMENT entry of one drive replaced or added, the rest untouched."""
    tree = ast.parse(source)
    lines = source.splitlines(keepends=True)
    starts = [0]
    for line in lines:
        starts.append(starts[-1] + len(line))

    # ast gives columns in bytes of UTF-8, which is why the source stays in bytes
    def offset(line, column):
        return starts[line - 1] + column

    node = placement_node(tree)
    if node is None:
        tail = b"" if source.endswith(b"\n") or not source else b"\n"
        block = f"\n\nPLACEMENT = {{\n    {drive}: {entry_text(table, 4)},\n}}\n"
        return source + tail + block.encode()

    for key, value in zip(node.keys, node.values):
        if isinstance(key, ast.Constant) and key.value == drive:
            if not isinstance(value, ast.Dict):
                raise ValueError(f"PLACEMENT[{drive}] is not a dict literal")
            indent = len(lines[key.lineno - 1]) - len(lines[key.lineno - 1].lstrip())
            begin = offset(value.lineno, value.col_offset)
            end = offset(value.end_lineno, value.end_col_offset)
            return source[:begin] + entry_text(table, indent).encode() + source[end:]

    # add a new drive last, just ahead of the closing brace
    end = offset(node.end_lineno, node.end_col_offset) - 1
    line_start = starts[node.end_lineno - 1]
    if source[line_start:end].strip():
        raise ValueError("PLACEMENT does not end with its brace on a line of its own")
    indent = node.keys[0].col_offset if node.keys and node.keys[0] is not None else 4
    entry = f"{' ' * indent}{drive}: {entry_text(table, indent)},\n".encode()
    return source[:line_start] + entry + source[line_start:]


def load_placement(source, path, drive):
    """PLACEMENT[drive] of module source, run under the package of the cells so that its imports work."""
    module = types.ModuleType(f"etsdr.cells._placed_{path.stem}")
    module.__package__ = "etsdr.cells"
    module.__file__ = str(path)
    exec(compile(source, str(path), "exec"), module.__dict__)
    return module, getattr(module, "PLACEMENT", {}).get(drive)


def write_table(cell, path, table):
    """Write the table into the module file after a check that the new source gives it back."""
    source = path.read_bytes()
    changed = replace_entry(source, cell.drive, table)

    # check the new source before it replaces the old one
    module, written = load_placement(changed, path, cell.drive)
    if written != table:
        raise ValueError(f"{path}: the new source gives {written!r}, not the table")
    again = template.plan(type(cell)(cell.base, cell.drive, module))
    wanted = template.plan(cell.with_placement(table))
    if placement(again) != placement(wanted):
        raise ValueError(f"{path}: plan() of the new source differs from the chosen order")

    path.write_bytes(changed)
    if path.read_bytes() != changed:
        raise OSError(f"{path} does not hold what was written")
    return path
