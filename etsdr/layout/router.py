# Grid router on li1 and met1
import heapq
import random
from dataclasses import dataclass

import numpy as np

from ..circuit import swap_net
from . import template as t
from .geometry import Rect, box

SPACING = {"li1": 170, "met1": 140, "mcon": 190, "poly": 210, "licon1": 170}
COST = {"li1": 2.0, "met1": 1.0, "via": 2.0, "pad": 1.0, "access": 1.0}
STEP = 70
FIRST_LEVEL = 385              # puts levels at both via rows and at the poly contacts nearest the rows
ATTEMPTS = 6
NEGOTIATION = 60
REPAIRS = 60
JITTER = 0.3
PAD_REACH = 0.3


class RoutingError(RuntimeError):
    pass


@dataclass
class Unit:
    kind: str                  # node, edge, via, pad or fixed
    layer: str
    key: tuple
    rects: tuple               # (layer, Rect) pairs
    net: str = None            # the net of a fixed unit, or the only net that may use a pad


def grown(r, d):
    return Rect(r.x1 - d, r.y1 - d, r.x2 + d, r.y2 + d)


def overlapping(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


class Grid:
    """Routing units of one cell and the pairs that may not belong to different nets."""

    def __init__(self, plan, shapes):
        self.plan = plan
        self.width = plan.width
        self.xs = [plan.x0 + 240 * k for k in range(2 * plan.columns + 1)]
        lower = list(range(FIRST_LEVEL, t.MIDDLE, STEP))
        self.ys = lower + [t.MIDDLE] + [t.flip(y) for y in reversed(lower)]
        self.middle = len(lower)
        self.units = []
        self.index = {}
        self._mirrors = {}
        self._build(shapes)
        self._near()

    def wire_ok(self, y):
        low = min(y, t.flip(y))
        return t.RAIL_HALF + 140 + 70 <= low <= t.MIDDLE - t.RAIL_HALF - 140 - 70

    def via_ok(self, y):
        low = min(y, t.flip(y))
        return t.RAIL_HALF + 140 + 115 <= low <= t.MIDDLE - t.RAIL_HALF - 140 - 115

    def mirror_j(self, j):
        return len(self.ys) - 1 - j

    def add(self, unit):
        self.index[(unit.kind, unit.layer, unit.key)] = len(self.units)
        self.units.append(unit)
        return len(self.units) - 1

    def unit(self, kind, layer, key):
        return self.index.get((kind, layer, key))

    def _build(self, shapes):
        xs, ys = self.xs, self.ys
        half = {"li1": t.LI_HALF, "met1": 70}
        for layer in ("li1", "met1"):
            h = half[layer]
            for j, y in enumerate(ys):
                if layer == "met1" and not self.wire_ok(y):
                    continue
                for k, x in enumerate(xs):
                    self.add(Unit("node", layer, (k, j), ((layer, box(x, y, h, h)),)))
                    if k + 1 < len(xs):
                        self.add(Unit("edge", layer, (k, j, k + 1, j), ((layer, Rect(x, y - h, xs[k + 1], y + h)),)))
                    if j + 1 < len(ys) and (layer == "li1" or self.wire_ok(ys[j + 1])):
                        self.add(Unit("edge", layer, (k, j, k, j + 1), ((layer, Rect(x - h, y, x + h, ys[j + 1])),)))
        for j, y in enumerate(ys):
            if self.via_ok(y):
                for k, x in enumerate(xs):
                    self.add(Unit("via", "via", (k, j), (("mcon", box(x, y, 85, 85)), ("met1", box(x, y, 145, 115)),
                                                         ("li1", box(x, y, 85, 85)))))

                    # the place where a block's router will drop its contact onto a pin: kept clear, never drawn
                    self.add(Unit("access", "access", (k, j), (("mcon", box(x, y, 85, 85)),
                                                               ("met1", box(x, y, 145, 115)))))

        # gate contacts: every height in the channel that keeps clear of the diffusion
        diffs = [rect for rect, _ in shapes.layers.get("diff", [])]
        pdiff = [d for d in diffs if t.NWELL_LOW <= d.y1 and d.y2 <= t.flip(t.NWELL_LOW)]
        self.pads = []
        self.pads_at = {}
        self.reach = {}
        for number, group in enumerate(shapes.groups):
            ids = []
            for gate in group.gates:
                for j, y in enumerate(ys):
                    if (y > t.MIDDLE) != gate.upper or not self.via_ok(y):
                        continue
                    contact = box(gate.x, y, 85, 85)
                    if any(overlapping(grown(contact, t.POLY_CONTACT_NDIFF), d) for d in diffs) or \
                            any(overlapping(grown(contact, t.POLY_CONTACT_PDIFF), d) for d in pdiff):
                        continue
                    if not t.NPC_LOW <= min(y, t.flip(y)) <= t.NPC_HIGH:
                        continue
                    k = self.xs.index(gate.x)
                    if (k, j) in [self.units[u].key[:2] for u in ids]:
                        continue
                    rects = [("li1", box(gate.x, y, t.LI_HALF, t.PAD_HALF_Y)),
                             ("poly", box(gate.x, y, t.PAD_HALF_X, t.PAD_HALF_Y)),
                             ("licon1", box(gate.x, y, 85, 85))]
                    rects += [("poly", r) for r in neck(group, gate.x, y)]
                    u = self.add(Unit("pad", "pad", (k, j, number), tuple(rects), group.net))
                    # a contact far from its own gate costs more, to leave the middle of the channel free
                    level = min(y, t.flip(y))
                    edge = gate.top if gate.row == "n" else gate.bottom
                    self.reach[u] = PAD_REACH * abs(level - edge) / STEP
                    ids.append(u)
                    self.pads_at.setdefault((k, j), []).append(u)
            if not ids:
                raise RoutingError(f"gate of {group.net} has no room for a contact")
            self.pads.append(ids)

        # fixed shapes: contacts, gate poly, rails and the cell edge
        self.routable = len(self.units)
        for term in shapes.terminals:
            for rect in term.rects:
                self.add(Unit("fixed", "li1", (term.net, rect), (("li1", rect),), term.net))
        for group in shapes.groups:
            for rect in group.poly:
                self.add(Unit("fixed", "poly", (group.net, rect), (("poly", rect),), group.net))
        w = self.width
        for y in (0, t.HEIGHT):
            self.add(Unit("fixed", "li1", ("VGND", y), (("li1", Rect(0, y - t.LI_HALF, w, y + t.LI_HALF)),), "VGND"))
            self.add(Unit("fixed", "met1", ("VGND", y), (("met1", Rect(0, y - t.RAIL_HALF, w, y + t.RAIL_HALF)),), "VGND"))
        self.add(Unit("fixed", "met1", ("VPWR", t.MIDDLE),
                      (("met1", Rect(0, t.MIDDLE - t.RAIL_HALF, w, t.MIDDLE + t.RAIL_HALF)),), "VPWR"))
        for layer, clear in (("li1", 85), ("met1", 70)):
            for rect in (Rect(-2000, -2000, -clear, t.HEIGHT + 2000), Rect(w + clear, -2000, w + 2000, t.HEIGHT + 2000)):
                self.add(Unit("fixed", layer, ("edge", rect), ((layer, rect),), "#edge"))

    def _near(self):
        """For each unit: the units too close to it, those facing it across a gap, and contacts near it."""
        by_layer = {}
        for u, unit in enumerate(self.units):
            for layer, rect in unit.rects:
                by_layer.setdefault(layer, []).append((u, rect))
        self.close = [set() for _ in self.units]
        self.facing = [set() for _ in self.units]
        self.vias_near = [set() for _ in self.units]
        for layer, items in by_layer.items():
            ids = np.array([u for u, _ in items])
            boxes = np.array([(r.x1, r.y1, r.x2, r.y2) for _, r in items])
            space = SPACING[layer]
            # sort by left edge so that each rectangle is compared with its neighbours only
            order = np.argsort(boxes[:, 0])
            ids, boxes = ids[order], boxes[order]
            right_max = np.maximum.accumulate(boxes[:, 2])
            for a in range(len(items)):
                lo = np.searchsorted(right_max, boxes[a, 0] - space, side="right")
                hi = np.searchsorted(boxes[:, 0], boxes[a, 2] + space, side="left")
                if hi <= lo:
                    continue
                seg = boxes[lo:hi]
                gx = np.maximum(boxes[a, 0], seg[:, 0]) - np.minimum(boxes[a, 2], seg[:, 2])
                gy = np.maximum(boxes[a, 1], seg[:, 1]) - np.minimum(boxes[a, 3], seg[:, 3])
                near = np.nonzero((gx < space) & (gy < space))[0]
                ua = ids[a]
                for b in near:
                    ub = ids[lo + b]
                    if ub == ua:
                        continue
                    self.close[ua].add(ub)
                    if layer in ("mcon", "licon1"):
                        self.vias_near[ua].add(ub)
                    elif (gx[b] < 0 < gy[b]) or (gy[b] < 0 < gx[b]):
                        self.facing[ua].add(ub)
        self.close = [frozenset(c) for c in self.close]

    def mirror(self, u):
        if u not in self._mirrors:
            self._mirrors[u] = self._mirror(u)
        return self._mirrors[u]

    def _mirror(self, u):
        unit = self.units[u]
        if unit.kind == "pad":
            k, j, _ = unit.key
            for v in self.pads_at.get((k, self.mirror_j(j)), ()):
                if self.units[v].net == swap_net(unit.net):
                    return v
            return None
        if unit.kind in ("node", "via", "access"):
            k, j = unit.key
            return self.unit(unit.kind, unit.layer, (k, self.mirror_j(j)))
        k1, j1, k2, j2 = unit.key
        a, b = sorted([(k1, self.mirror_j(j1)), (k2, self.mirror_j(j2))])
        return self.unit("edge", unit.layer, (a[0], a[1], b[0], b[1]))

    def moves(self, u, net):
        """Steps from a node, pad or pin access: (edge, via or None, next node, pad or access)."""
        unit = self.units[u]
        if unit.kind in ("pad", "access"):
            return [(None, self.unit("node", "li1", unit.key[:2]))]
        k, j = unit.key
        layer = unit.layer
        result = []
        for dk, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            k2, j2 = k + dk, j + dj
            node = self.unit("node", layer, (k2, j2))
            if node is None:
                continue
            a, b = sorted([(k, j), (k2, j2)])
            edge = self.unit("edge", layer, (a[0], a[1], b[0], b[1]))
            if edge is not None:
                result.append((edge, node))
        via = self.unit("via", "via", (k, j))
        if via is not None:
            result.append((via, self.unit("node", "met1" if layer == "li1" else "li1", (k, j))))
        if layer == "li1":
            for pad in self.pads_at.get((k, j), ()):
                if self.units[pad].net == net:
                    result.append((None, pad))
            access = self.unit("access", "access", (k, j))
            if access is not None:
                result.append((None, access))
        return result


def neck(group, x, y):
    """Poly from the gates of a group in column x to a contact at height y."""
    rects = []
    for g in group.gates:
        if g.x != x or (y > t.MIDDLE) != g.upper:
            continue
        level = t.flip(y) if g.upper else y
        if g.row == "n" and level > g.top:
            r = Rect(x - 75, g.top, x + 75, level)
        elif g.row == "p" and level < g.bottom:
            r = Rect(x - 75, level, x + 75, g.bottom)
        else:
            continue
        rects.append(r.flipped() if g.upper else r)
    return rects


class Router:
    """Routes every net, in mirror groups where the halves allow it."""

    def __init__(self, grid, shapes):
        self.grid = grid
        n = len(grid.units)
        self.owner = [set() for _ in range(n)]
        self.influence = [dict() for _ in range(n)]      # net -> units of that net near this unit
        self.via_influence = [dict() for _ in range(n)]
        self.blocked = [set() for _ in range(n)]         # fixed nets near this unit
        for u in range(grid.routable, n):
            for v in grid.close[u] | {u}:
                self.blocked[v].add(grid.units[u].net)
        self.history = np.zeros(n)
        self.seed = grid.plan.seed
        self.jitter = 1.0 + JITTER * np.random.default_rng(self.seed).random(n)
        self.goals = {}
        for term in shapes.terminals:
            if term.net in ("VPWR", "VGND"):
                continue
            self.goals.setdefault(term.net, []).append((self.access_nodes(term), term.lower, term.upper))
        for number, group in enumerate(shapes.groups):
            self.goals.setdefault(group.net, []).append((set(grid.pads[number]), group.lower, group.upper))

        # every pin keeps one place on its li1 where a contact and a met1 pad fit, anywhere the pin's li1
        # can reach
        spots = {u for u in range(grid.routable) if grid.units[u].kind == "access"}
        for pin in grid.plan.cell.ports():
            if pin in ("VPWR", "VGND") or pin not in self.goals:
                continue
            lower = any(lo for _, lo, _ in self.goals[pin])
            upper = any(up for _, _, up in self.goals[pin])
            self.goals[pin].append((set(spots), lower, upper))
        self.routes = {}
        self.near_terminals = {}

    def access_nodes(self, term):
        grid = self.grid
        nodes = set()
        for rect in term.rects:
            for u in range(grid.routable):
                unit = grid.units[u]
                if unit.kind == "node" and unit.layer == "li1":
                    r = unit.rects[0][1]
                    if r.x1 >= rect.x1 and r.x2 <= rect.x2 and r.y1 >= rect.y1 and r.y2 <= rect.y2:
                        nodes.add(u)
        if not nodes:
            raise RoutingError(f"contact of {term.net} at {term.rects[0]} has no grid node")
        return nodes

    def groups(self):
        """(net, mode) in routing order; pair nets take their mirror, self nets mirror onto themselves."""
        groups = []
        done = set()
        for net in sorted(self.goals):
            if net in done:
                continue
            partner = swap_net(net)
            goals = self.goals[net]
            if partner == net:
                groups.append((net, "self"))
                done.add(net)
            elif all(lower and not upper for _, lower, upper in goals):
                groups.append((net, "pair"))
                done.update((net, partner))
            elif all(upper and not lower for _, lower, upper in goals):
                continue
            else:
                groups.append((net, "none"))
                done.add(net)
        order = {"none": 0, "self": 1, "pair": 2}
        return sorted(groups, key=lambda g: (order[g[1]], g[0]))

    # ownership
    def take(self, u, net):
        if net in self.owner[u]:
            return
        self.owner[u].add(net)
        grid = self.grid
        for v in grid.close[u] | {u}:
            self.influence[v][net] = self.influence[v].get(net, 0) + 1
        if grid.units[u].kind in ("via", "pad"):
            for v in grid.vias_near[u]:
                self.via_influence[v][net] = self.via_influence[v].get(net, 0) + 1

    def drop(self, u, net):
        if net not in self.owner[u]:
            return
        self.owner[u].discard(net)
        grid = self.grid
        for v in grid.close[u] | {u}:
            self.influence[v][net] -= 1
            if not self.influence[v][net]:
                del self.influence[v][net]
        if grid.units[u].kind in ("via", "pad"):
            for v in grid.vias_near[u]:
                self.via_influence[v][net] -= 1
                if not self.via_influence[v][net]:
                    del self.via_influence[v][net]

    def conflicts(self, u, net):
        """How many units of other nets lie too close to u, or None where a fixed shape forbids it."""
        unit = self.grid.units[u]
        if unit.kind == "pad" and unit.net != net:
            return None
        blocked = self.blocked[u]
        if blocked and (len(blocked) > 1 or net not in blocked):
            return None
        count = sum(c for m, c in self.influence[u].items() if m != net)
        if unit.kind in ("via", "pad"):
            count += self.via_influence[u].get(net, 0)
        return count

    def cost(self, u, net, factor):
        unit = self.grid.units[u]
        base = COST[unit.layer if unit.kind in ("node", "edge") else unit.kind] + self.grid.reach.get(u, 0.0)
        count = self.conflicts(u, net)
        if count is None or (count and factor is None):
            return None
        others = self.near_terminals.get(u)
        if others and (len(others) > 1 or net not in others):
            base += 2.0
        return (base * self.jitter[u] + self.history[u]) * (1 + (factor or 0) * count)

    def search(self, sources, targets, allowed, price, net):
        grid = self.grid
        best = dict(sources)
        came = {}
        heap = [(d, s) for s, d in sources.items()]
        heapq.heapify(heap)
        while heap:
            d, u = heapq.heappop(heap)
            if d > best.get(u, float("inf")):
                continue
            if u in targets:
                path = [u]
                while path[-1] in came:
                    link, prev = came[path[-1]]
                    if link is not None:
                        path.append(link)
                    path.append(prev)
                return path
            for link, node in grid.moves(u, net):
                if node is None or not allowed(node):
                    continue
                step = 0.0 if link is None else price(link)
                if step is None:
                    continue
                step_node = price(node)
                if step_node is None:
                    continue
                nd = d + step + step_node
                if nd < best.get(node, float("inf")):
                    best[node] = nd
                    came[node] = (link, u)
                    heapq.heappush(heap, (nd, node))
        return None

    def route_group(self, net, mode, factor):
        grid = self.grid
        goals = self.goals[net]

        def level(u):
            return grid.units[u].key[1]

        if mode == "pair":
            partner = swap_net(net)

            def allowed(u):
                return level(u) < grid.middle

            def price(u):
                a = self.cost(u, net, factor)
                m = grid.mirror(u)
                b = None if m is None or a is None else self.cost(m, partner, factor)
                return None if b is None else a + b
        elif mode == "self":
            def allowed(u):
                return level(u) <= grid.middle

            def price(u):
                a = self.cost(u, net, factor)
                m = grid.mirror(u)
                if m is None or a is None:
                    return None
                b = 0.0 if m == u else self.cost(m, net, factor)
                return None if b is None else a + b
        else:
            def allowed(u):
                return True

            def price(u):
                return self.cost(u, net, factor)

        targets_list = [{u for u in units if allowed(u)} for units, lower, upper in goals
                        if mode == "none" or lower]
        targets_list = [g for g in targets_list if g]
        if mode == "self" and not any(lower and upper for _, lower, upper in goals):
            targets_list.append({grid.unit("node", "li1", (k, grid.middle)) for k in range(len(grid.xs))})

        first = targets_list[0]
        if len(targets_list) == 1:
            costs = [(price(u), u) for u in sorted(first)]
            costs = [(c, u) for c, u in costs if c is not None]
            if not costs:
                raise RoutingError(f"no room for {net}")
            return {min(costs)[1]}
        sources = {}
        for u in first:
            c = price(u) if grid.units[u].kind == "pad" else 0.0
            if c is not None:
                sources[u] = c
        used = set()
        tree = set()
        remaining = targets_list[1:]
        try:
            while remaining:
                path = self.search(sources, set().union(*remaining), allowed, price, net)
                if path is None:
                    raise RoutingError(f"no way for {net}")
                for u in path:
                    if u not in used:
                        self.take(u, net)
                used.update(path)
                for u in path:
                    if grid.units[u].kind in ("node", "pad", "access"):
                        tree.add(u)
                        sources[u] = 0.0
                remaining = [g for g in remaining if not (g & tree)]
        finally:
            for u in used:
                self.drop(u, net)
        return used

    def claim(self, net, mode, units):
        grid = self.grid
        claims = {net: set(units)}
        if mode == "pair":
            claims[swap_net(net)] = {grid.mirror(u) for u in units}
        elif mode == "self":
            claims[net] |= {grid.mirror(u) for u in units}
        return claims

    def commit(self, net, mode, units):
        for n, claimed in self.claim(net, mode, units).items():
            self.routes[n] = claimed
            for u in claimed:
                self.take(u, n)

    def release(self, net, mode):
        for n in ([net, swap_net(net)] if mode == "pair" else [net]):
            for u in self.routes.pop(n, ()):
                self.drop(u, n)

    def reserve(self):
        """Nets near each contact place, so that early nets leave room for later ones."""
        grid = self.grid
        near = {}
        for net, goals in self.goals.items():
            for units, _, _ in goals:
                for u in units:
                    for v in grid.close[u] | {u}:
                        near.setdefault(v, set()).add(net)
        return near

    def clear(self):
        for net in list(self.routes):
            for u in self.routes.pop(net):
                self.drop(u, net)

    def route_in_order(self, groups):
        """Route each group with no conflict allowed; return the group that found no way, or None."""
        self.clear()
        for net, mode in groups:
            try:
                units = self.route_group(net, mode, None)
            except RoutingError:
                return (net, mode)
            claims = self.claim(net, mode, units)
            if any(self.conflicts(u, n) for n, claimed in claims.items() for u in claimed):
                return (net, mode)
            self.commit(net, mode, units)
        return None

    def negotiate(self, groups, log):
        """Negotiated congestion: every net reroutes each pass, and conflicts grow dearer."""
        self.clear()
        factor = 0.5
        clashes = set()
        for iteration in range(NEGOTIATION):
            for net, mode in groups:
                self.release(net, mode)
                self.commit(net, mode, self.route_group(net, mode, factor))
            clashes = self.clashes()
            if log:
                log(f"routing pass {iteration + 1}: {len(clashes)} conflicts")
            if not clashes:
                return True
            for u in clashes:
                self.history[u] += 1.0
            factor = min(factor * 1.3, 1e4)
        return False

    def run(self, log=None):
        groups = self.groups()
        self.near_terminals = self.reserve()
        shuffle = random.Random(self.seed)
        for attempt in range(ATTEMPTS):
            failed = self.route_in_order(groups)
            if failed is None:
                if log:
                    log(f"routed in order, attempt {attempt + 1}")
                return self.routes
            groups = [failed] + [g for g in groups if g != failed]
            if attempt % 5 == 4:
                rest = groups[1:]
                shuffle.shuffle(rest)
                groups = groups[:1] + rest
        if self.negotiate(self.groups(), log) or self.repair(log):
            return self.routes
        raise RoutingError(f"routing left {len(self.clashes())} conflicts")

    def repair(self, log):
        """Rip up the groups still in conflict and route them again, one at a time and then all
        together, with no conflict allowed and the rest held, in shuffled orders."""
        shuffle = random.Random(self.seed)
        groups = dict(self.groups())
        primary = {}
        for net, mode in groups.items():
            primary[net] = net
            if mode == "pair":
                primary[swap_net(net)] = net
        for attempt in range(REPAIRS):
            clashes = self.clashes()
            if not clashes:
                return True
            hit = sorted({primary[net] for u in clashes for net in self.owner[u] if net in primary})
            shuffle.shuffle(hit)
            together = attempt % 2 == 1
            saved = {net: set(units) for net, units in self.routes.items()}
            if together:
                for net in hit:
                    self.release(net, groups[net])
            for net in hit:
                if not together:
                    self.release(net, groups[net])
                try:
                    units = self.route_group(net, groups[net], None)
                except RoutingError:
                    units = self.route_group(net, groups[net], 1e4)
                self.commit(net, groups[net], units)
            if log:
                log(f"repair {attempt + 1}: {len(self.clashes())} conflicts")
            if len(self.clashes()) > len(clashes):
                self.clear()
                for net, units in saved.items():
                    self.routes[net] = units
                    for u in units:
                        self.take(u, net)
        return not self.clashes()

    def clashes(self):
        bad = set()
        for net, units in self.routes.items():
            for u in units:
                c = self.conflicts(u, net)
                if c is None or c > 0:
                    bad.add(u)
        return bad
