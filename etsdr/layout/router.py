# Grid router on li1 and met1
import heapq
import random
from dataclasses import dataclass

import numpy as np

from . import rules as r, template as t
from .geometry import Rect, box
from .rules import SPACING, STEP_TO_TRACK, TRACK_OFFSET, TRACK_PITCH

COST = {"li1": 2.0, "met1": 1.0, "via": 2.0, "pad": 1.0, "access": 1.0,
        "jumper": 1.5, "poly": 1.0}      # a whole jumper, two halves and its crossing, as dear as two vias
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8)
NEGOTIATION = 600
PATIENCE = 80                  # passes without a new least conflict count before a seed is given up
REPAIRS = 30
JITTER = 0.3
PAD_REACH = 1.5                # cost of a gate contact per row pitch away from its own diffusion
GROWTH = 1.1                   # of the price of a conflict, each negotiation pass
FACTOR_CAP = 1e4
HISTORY = 1.0                  # added to a unit's cost for each pass it ends in conflict
BEND = 1.0                     # cost of a bend, as much as a step of met1
CENTRE_PULL = 0.1              # cost of a pin's access place, per grid column from the centre
CLOCK_PULL = 1.0               # cost of a CLK crossing of the centre line, per grid column from the centre
CONTACT_STEP = 5               # search step of the lowest and highest gate contact in a column

# li1 halves over a gate contact, with the li.5 end on two facing edges
PAD_LI = ((r.LI_HALF, r.PAD_HALF_Y), (r.PAD_HALF_Y, r.LI_HALF))


class RoutingError(RuntimeError):
    def __init__(self, message, units=()):
        super().__init__(message)
        self.units = frozenset(units)


@dataclass
class Unit:
    kind: str                  # node, edge, via, pad or fixed
    layer: str
    key: tuple
    rects: tuple               # (layer, Rect) pairs
    net: str = None            # the net of a fixed unit, or the only net that may use a pad


def grown(rect, d):
    return Rect(rect.x1 - d, rect.y1 - d, rect.x2 + d, rect.y2 + d)


def rows():
    """Track rows of the whole cell: the centre line and every 0.34 um from it that keeps li1 clear of
    the li1 under the VGND rails."""
    lowest = r.LI_HALF + r.LI_SPACE + r.LI_HALF
    lower = [y for y in range(t.MIDDLE - r.ROW_PITCH, lowest - 1, -r.ROW_PITCH)]
    return sorted(lower) + [t.MIDDLE] + [t.flip(y) for y in reversed(sorted(lower))]


def overlapping(a, b):
    return a.x1 < b.x2 and b.x1 < a.x2 and a.y1 < b.y2 and b.y1 < a.y2


class Grid:
    """Routing units of one cell and the pairs that may not belong to different nets."""

    def __init__(self, plan, shapes):
        self.plan = plan
        self.width = plan.width
        self.xs = [plan.x0 + r.COLUMN_PITCH * k for k in range(2 * plan.columns + 1)]
        self.ys = rows()
        self.middle = self.ys.index(t.MIDDLE)
        self.units = []
        self.index = {}
        self._turns = {}
        self._moves = {}
        self._build(shapes)
        self.heading = {}
        for u, unit in enumerate(self.units):
            if unit.kind == "edge":
                self.heading[u] = 1 if unit.key[1] == unit.key[3] else 2
        self._near()
        self._crowd_jumpers()
        self._match_groups(shapes)
        self.centre = self.unit("node", "li1", ((len(self.xs) - 1) // 2, self.middle))

    def wire_ok(self, y):
        low = min(y, t.flip(y))
        clear = r.RAIL_HALF + r.MET1_SPACE + r.MET1_WIDTH // 2
        return clear <= low <= t.MIDDLE - clear

    def via_ok(self, y):
        low = min(y, t.flip(y))
        clear = r.RAIL_HALF + r.MET1_SPACE + r.CONTACT_PADS[0][1]
        return clear <= low <= t.MIDDLE - clear

    def add(self, unit):
        self.index[(unit.kind, unit.layer, unit.key)] = len(self.units)
        self.units.append(unit)
        return len(self.units) - 1

    def unit(self, kind, layer, key):
        return self.index.get((kind, layer, key))

    def _build(self, shapes):
        xs, ys = self.xs, self.ys
        half = {"li1": r.LI_HALF, "met1": r.MET1_WIDTH // 2}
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
                    self.add(Unit("via", "via", (k, j), (("mcon", box(x, y, r.MCON // 2, r.MCON // 2)),
                                                         ("met1", box(x, y, *r.CONTACT_PADS[0])),
                                                         ("li1", box(x, y, r.LI_HALF, r.LI_HALF)))))
        self._add_access()

        # gate contacts: the rows of the channel and, off the rows, the lowest and highest place that
        # keeps clear of the diffusion, each joined by a stub of li1 to its nearest row
        diffs = [rect for rect, _ in shapes.layers.get("diff", [])]
        pdiff = [d for d in diffs if t.NWELL_LOW <= d.y1 and d.y2 <= t.flip(t.NWELL_LOW)]

        def clear(x, level, upper):
            y = t.flip(level) if upper else level
            contact = box(x, y, r.LICON // 2, r.LICON // 2)
            return not any(overlapping(grown(contact, r.POLY_LICON_NDIFF), d) for d in diffs) and \
                not any(overlapping(grown(contact, r.POLY_LICON_PDIFF), d) for d in pdiff)

        self.pads = []
        self.pads_at = {}
        self.reach = {}
        for number, group in enumerate(shapes.groups):
            ids = []
            for gate in group.gates:
                k = self.xs.index(gate.x)
                legal = [level for level in range(t.NPC_LOW, t.NPC_HIGH + 1, CONTACT_STEP)
                         if clear(gate.x, level, gate.upper)]
                if not legal:
                    continue
                for level in sorted({y for y in self.ys if y in legal} | {legal[0], legal[-1]}):
                    y = t.flip(level) if gate.upper else level
                    j = min(range(len(self.ys)), key=lambda j: (abs(self.ys[j] - y), j))
                    if any(self.units[u].key[:4] == (k, j, number, y) for u in ids):
                        continue

                    # the li1 over the contact runs along the column, or across it and within one row
                    stub = ("li1", Rect(gate.x - r.LI_HALF, min(y, self.ys[j]), gate.x + r.LI_HALF, max(y, self.ys[j])))
                    common = [("poly", box(gate.x, y, r.PAD_HALF_X, r.PAD_HALF_Y)),
                              ("licon1", box(gate.x, y, r.LICON // 2, r.LICON // 2))]
                    common += [("poly", rect) for rect in neck(group, gate.x, y)]
                    for shape, (half_x, half_y) in enumerate(PAD_LI):
                        rects = [("li1", box(gate.x, y, half_x, half_y)), stub] + common
                        u = self.add(Unit("pad", "pad", (k, j, number, y, shape), tuple(rects), group.net))

                        # a contact far from its own gate costs more, to leave the middle of the channel free
                        edge = gate.top if gate.row == "n" else gate.bottom
                        self.reach[u] = PAD_REACH * abs(level - edge) / r.ROW_PITCH
                        ids.append(u)
                        self.pads_at.setdefault((k, j), []).append(u)
            if not ids:
                raise RoutingError(f"gate of {group.net} has no room for a contact")
            self.pads.append(ids)
        self._add_jumpers(shapes)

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
            self.add(Unit("fixed", "li1", ("VGND", y), (("li1", Rect(0, y - r.LI_HALF, w, y + r.LI_HALF)),), "VGND"))
            self.add(Unit("fixed", "met1", ("VGND", y), (("met1", Rect(0, y - r.RAIL_HALF, w, y + r.RAIL_HALF)),), "VGND"))
        self.add(Unit("fixed", "met1", ("VPWR", t.MIDDLE),
                      (("met1", Rect(0, t.MIDDLE - r.RAIL_HALF, w, t.MIDDLE + r.RAIL_HALF)),), "VPWR"))
        for layer, clear in (("li1", 85), ("met1", 70)):
            for rect in (Rect(-2000, -2000, -clear, t.HEIGHT + 2000), Rect(w + clear, -2000, w + 2000, t.HEIGHT + 2000)):
                self.add(Unit("fixed", layer, ("edge", rect), ((layer, rect),), "#edge"))

    def _add_access(self):
        """Places where a block's router reaches a pin from met2: a contact and a via stacked on a met2
        track. Each is an li1 stub from a grid node to the track, the contact and the met1 of the via,
        which keeps its space from other nets."""
        self.tracks = list(range(TRACK_OFFSET, self.width, TRACK_PITCH))
        self.access_at = {}
        for j, y in enumerate(self.ys):
            low = min(y, t.flip(y))
            for m, x_track in enumerate(self.tracks):
                for k, x in enumerate(self.xs):
                    if abs(x - x_track) > STEP_TO_TRACK:
                        continue
                    # the stub alone meets li.6 where the route reaches the pin on met1
                    left, right = min(x, x_track) - r.LI_HALF, max(x, x_track) + r.LI_HALF
                    grow = max(0, r.LI_LENGTH - (right - left))
                    left, right = left - grow // 10 * 5, right + (grow - grow // 10 * 5)
                    stub = Rect(left, y - r.LI_HALF, right, y + r.LI_HALF)
                    for shape, (half_x, half_y) in enumerate(r.VIA_PADS):
                        if not r.RAIL_HALF + 140 + half_y <= low <= t.MIDDLE - r.RAIL_HALF - 140 - half_y:
                            continue
                        u = self.add(Unit("access", "access", (k, j, m, shape),
                                          (("li1", stub), ("mcon", box(x_track, y, 85, 85)),
                                           ("met1", box(x_track, y, half_x, half_y)))))
                        self.access_at.setdefault((k, j), []).append(u)

    def _add_jumpers(self, shapes):
        """Poly jumpers across the centre line, in the contact columns that jumper_slots allows. Each is
        three units: the lower contact with the strip up to the centre line, the crossing on the centre
        line, and the strip on to the upper contact. The contacts sit at the upper row of the
        gate-contact band and its turn, with the pads of a gate contact."""
        from .geometry import jumper_slots

        self.jumps = set()
        self.jumper_moves = {}
        diffs = [rect for rect, _ in shapes.layers.get("diff", [])]
        if not diffs:
            raise ValueError(f"{self.plan.cell.name}: the device shapes hold no diffusion to keep jumpers clear of")
        pdiff = [d for d in diffs if t.NWELL_LOW <= d.y1 and d.y2 <= t.flip(t.NWELL_LOW)]
        low = max(j for j, y in enumerate(self.ys) if t.NPC_LOW <= y <= t.NPC_HIGH)
        high = len(self.ys) - 1 - low
        half = r.LENGTH // 2
        for slot in sorted(jumper_slots(self.plan)):
            k = 2 * slot
            x = self.xs[k]
            halves = []
            for j in (low, high):
                y = self.ys[j]
                halves.append((("poly", box(x, y, r.PAD_HALF_X, r.PAD_HALF_Y)),
                               ("poly", Rect(x - half, min(y, t.MIDDLE), x + half, max(y, t.MIDDLE))),
                               ("licon1", box(x, y, r.LICON // 2, r.LICON // 2)),
                               ("li1", box(x, y, *PAD_LI[1]))))
            crossing = (("poly", box(x, t.MIDDLE, half, half)),)

            # keep poly.4 from every diffusion, and licon.14 at the contacts
            rects = halves[0] + halves[1] + crossing
            poly = [rect for layer, rect in rects if layer == "poly"]
            contacts = [rect for layer, rect in rects if layer == "licon1"]
            if any(overlapping(grown(p, r.POLY_DIFF), d) for p in poly for d in diffs):
                continue
            if any(overlapping(grown(c, r.POLY_LICON_NDIFF), d) for c in contacts for d in diffs) or \
                    any(overlapping(grown(c, r.POLY_LICON_PDIFF), d) for c in contacts for d in pdiff):
                continue

            lower = self.add(Unit("jumper", "poly", (k, low), halves[0]))
            cross = self.add(Unit("node", "poly", (k, self.middle), crossing))
            upper = self.add(Unit("jumper", "poly", (k, high), halves[1]))
            below = self.unit("node", "li1", (k, low))
            above = self.unit("node", "li1", (k, high))
            self.jumper_moves.setdefault(below, []).append((lower, cross, None))
            self.jumper_moves.setdefault(above, []).append((upper, cross, None))
            self.jumper_moves[cross] = [(lower, below, None), (upper, above, None)]

            # a half taken as a point, as a fixed route may hold it, steps to both of its ends
            self.jumper_moves[lower] = [(None, below, None), (None, cross, None)]
            self.jumper_moves[upper] = [(None, cross, None), (None, above, None)]
            self.jumps.add(cross)
        self.jumps = frozenset(self.jumps)

    def _crowd_jumpers(self):
        """A jumper's contact crowds a gate contact of its own net in the next gate column, because the
        two licon1 are closer than licon.2 allows."""
        extra = {}
        for u in range(self.routable):
            if self.units[u].kind != "jumper":
                continue
            for v in self.vias_near[u]:
                if self.units[v].kind in ("pad", "jumper"):
                    extra.setdefault(u, set()).add(v)
                    extra.setdefault(v, set()).add(u)
        for u, near in extra.items():
            self.crowd[u] = self.crowd[u] | near

    def _match_groups(self, shapes):
        """The gate group at the turned place of each group, under the cell's net map."""
        cell = self.plan.cell
        width = self.width
        places = {}
        for number, group in enumerate(shapes.groups):
            if not group.extra:
                places[(group.net, frozenset((g.x, g.row, g.upper) for g in group.gates))] = number
        self.image_group = {}
        for number, group in enumerate(shapes.groups):
            if group.extra:
                continue
            turned = frozenset((width - g.x, g.row, not g.upper) for g in group.gates)
            image = places.get((cell.image(group.net), turned))
            if image is None:
                raise RoutingError(f"gate group of {group.net} has no turned image")
            self.image_group[number] = image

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

        # contacts of one net too near each other, except a pin contact and the contact at its own grid
        # node, which the drawing leaves out
        contacts = ("via", "pad", "access")
        self.crowd = [frozenset() for _ in self.units]
        for u, near in enumerate(self.vias_near):
            if self.units[u].kind not in contacts:
                continue
            self.crowd[u] = frozenset(v for v in near if self.units[v].kind in contacts
                                      and not self.own_node_pair(u, v))

    def own_node_pair(self, u, v):
        a, b = sorted((self.units[u], self.units[v]), key=lambda unit: unit.kind != "access")
        return a.kind == "access" and b.kind == "via" and a.key[:2] == b.key

    def turn(self, u):
        """The unit at the place of u turned about the cell's centre, or None."""
        if u not in self._turns:
            self._turns[u] = self._turn(u)
        return self._turns[u]

    def _turn(self, u):
        unit = self.units[u]
        last_k, last_j = len(self.xs) - 1, len(self.ys) - 1
        if unit.kind == "pad":
            k, j, number, y, shape = unit.key
            image = self.image_group.get(number)
            if image is None:
                return None
            for v in self.pads_at.get((last_k - k, last_j - j), ()):
                if self.units[v].key[2:] == (image, t.flip(y), shape):
                    return v
            return None
        if unit.kind == "access":
            k, j, m, shape = unit.key
            return self.unit("access", "access", (last_k - k, last_j - j, len(self.tracks) - 1 - m, shape))
        if unit.kind in ("node", "via", "jumper"):
            k, j = unit.key
            return self.unit(unit.kind, unit.layer, (last_k - k, last_j - j))
        if unit.kind == "fixed":
            return None
        k1, j1, k2, j2 = unit.key
        a, b = sorted([(last_k - k1, last_j - j1), (last_k - k2, last_j - j2)])
        return self.unit("edge", unit.layer, (a[0], a[1], b[0], b[1]))

    def moves(self, u, net):
        """Steps from a node, pad or pin access: (edge, via or None, next node, pad or access)."""
        cached = self._moves.get(u)
        if cached is None:
            cached = self._moves[u] = self._all_moves(u)
        return [(link, node) for link, node, owner in cached if owner is None or owner == net]

    def _all_moves(self, u):
        unit = self.units[u]
        if unit.kind in ("pad", "access"):
            return [(None, self.unit("node", "li1", unit.key[:2]), None)]
        if unit.kind == "jumper" or unit.layer == "poly":
            return list(self.jumper_moves.get(u, ()))
        k, j = unit.key
        layer = unit.layer
        result = list(self.jumper_moves.get(u, ()))
        for dk, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            k2, j2 = k + dk, j + dj
            node = self.unit("node", layer, (k2, j2))
            if node is None:
                continue
            a, b = sorted([(k, j), (k2, j2)])
            edge = self.unit("edge", layer, (a[0], a[1], b[0], b[1]))
            if edge is not None:
                result.append((edge, node, None))
        via = self.unit("via", "via", (k, j))
        if via is not None:
            other = self.unit("node", "met1" if layer == "li1" else "li1", (k, j))
            if other is not None:
                result.append((via, other, None))
        if layer == "li1":
            for pad in self.pads_at.get((k, j), ()):
                result.append((None, pad, self.units[pad].net))
            for access in self.access_at.get((k, j), ()):
                result.append((None, access, None))
        return result


def neck(group, x, y):
    """Poly from the gates of a group in column x to a contact at height y."""
    rects = []
    for g in group.gates:
        if g.x != x or (y > t.MIDDLE) != g.upper:
            continue
        level = t.flip(y) if g.upper else y
        if g.row == "n" and level > g.top:
            piece = Rect(x - 75, g.top, x + 75, level)
        elif g.row == "p" and level < g.bottom:
            piece = Rect(x - 75, level, x + 75, g.bottom)
        else:
            continue
        rects.append(piece.flipped() if g.upper else piece)
    return rects


@dataclass
class Goal:
    """Units of which a route must reach one: a contact strip, a gate group's contact places or a pin's
    access place."""
    units: frozenset
    lower: bool
    upper: bool
    kind: str                  # terminal, gate or access
    extra: bool = False        # belongs to a device without a twin


class Router:
    """Routes every net once for itself and its turned twin, and the devices without a twin after."""

    def __init__(self, grid, shapes, fixed=None):
        self.grid = grid
        self.cell = grid.plan.cell
        n = len(grid.units)
        self.owner = [dict() for _ in range(n)]          # net -> claims on this unit
        self.influence = [dict() for _ in range(n)]      # net -> units of that net near this unit
        self.via_influence = [dict() for _ in range(n)]
        self.blocked = [set() for _ in range(n)]         # fixed nets near this unit
        for u in range(grid.routable, n):
            for v in grid.close[u] | {u}:
                self.blocked[v].add(grid.units[u].net)
        self.history = [0.0] * n
        self.jitter = np.ones(n)
        self.claims = {}
        self.unrouted = set()
        self.held = []
        self.seed = None
        self.tries = 0
        self.centre_k = (len(grid.xs) - 1) // 2
        self.base = self.base_costs()

        # pull the crossings of CLK towards the middle
        self.clock_pull = {}
        for k in range(len(grid.xs)):
            u = grid.unit("node", "li1", (k, grid.middle))
            if u is not None:
                self.clock_pull[u] = CLOCK_PULL * abs(k - self.centre_k)
        for u in grid.jumps:
            self.clock_pull[u] = CLOCK_PULL * abs(grid.units[u].key[0] - self.centre_k)

        # goals of every net: contact strips, gate groups and one access place for each pin
        self.goals = {}
        for term in shapes.terminals:
            if term.net in ("VPWR", "VGND"):
                continue
            self.goals.setdefault(term.net, []).append(
                Goal(frozenset(self.access_nodes(term)), term.lower, term.upper, "terminal", term.extra))
        for number, group in enumerate(shapes.groups):
            self.goals.setdefault(group.net, []).append(
                Goal(frozenset(grid.pads[number]), group.lower, group.upper, "gate", group.extra))
        spots = frozenset(u for u in range(grid.routable) if grid.units[u].kind == "access")
        for pin in self.cell.ports():
            if pin in ("VPWR", "VGND") or pin not in self.goals:
                continue
            image = [g for g in self.goals[pin] if not g.extra]
            lower = any(g.lower for g in image) or not image
            upper = any(g.upper for g in image)
            self.goals[pin].append(Goal(spots, lower, upper, "access", not image))
        self.near_terminals = self.reserve()
        self.fix(fixed or {})

        # a unit whose turned place is itself or too near it can't carry one net of a pair
        self.own_image_near = np.zeros(n, dtype=bool)
        for u in range(grid.routable):
            v = grid.turn(u)
            self.own_image_near[u] = v is not None and (v == u or v in grid.close[u])

    def fix(self, fixed):
        """Hold the routes of a frame record, and their turned images, for good. A net that they join
        whole is not routed; one that they join in part starts from them and reaches the rest, and a
        second piece of its fixed route is one more goal."""
        from .frame import components

        grid = self.grid
        self.fixed = {}
        for net, units in fixed.items():
            self.fixed.setdefault(net, set()).update(units)
            turned = {grid.turn(u) for u in units}
            if None in turned:
                raise RoutingError(f"the fixed route of {net} has no turned image")
            self.fixed.setdefault(self.cell.image(net), set()).update(turned)
        for net, units in self.fixed.items():
            for u in units:
                self.take(u, net)

        # a net whose fixed route reaches the centre line crosses already
        self.crossed = {net for net, units in self.fixed.items()
                        if any(grid.units[u].kind == "node" and self.level(u) == grid.middle for u in units)}
        self.fixed_sources = {}
        self.fixed_goals = {}
        for net, units in fixed.items():
            goals = [g.units for g in self.goals.get(net, ()) if not g.extra and g.kind != "access"]
            pieces = components(grid, units, net, goals)
            points = [frozenset(u for u in piece if grid.units[u].kind not in ("edge", "via")) for piece in pieces]
            self.fixed_sources[net] = {u: 0.0 for u in points[0]}
            self.fixed_goals[net] = points[1:]

    def open_goals(self, net, goals):
        """Goal unit sets that a net's fixed route does not reach, and the sources it starts from."""
        sources = self.fixed_sources.get(net)
        if not sources:
            return [g.units for g in goals], None
        held = self.fixed.get(net, set())
        left = [g.units for g in goals if not (g.units & held)] + self.fixed_goals[net]
        return left, dict(sources)

    def access_nodes(self, term):
        grid = self.grid
        nodes = set()
        for rect in term.rects:
            x = (rect.x1 + rect.x2) // 2
            if x not in grid.xs:
                continue
            k = grid.xs.index(x)
            for j, y in enumerate(grid.ys):
                u = grid.unit("node", "li1", (k, j))
                if u is not None and rect.y1 <= y <= rect.y2:
                    nodes.add(u)
        if not nodes:
            raise RoutingError(f"contact of {term.net} at {term.rects[0]} has no grid node")
        return nodes

    def groups(self):
        """(net, mode) in routing order. A pair's first net is routed and its twin takes the turned
        route; a net that is its own image takes its route and the turn of it; the devices without a
        twin are wired last."""
        cell = self.cell

        def halves(net):
            goals = [g for g in self.goals.get(net, ()) if not g.extra and g.kind != "access"]
            return any(g.lower for g in goals), any(g.upper for g in goals)

        first, later = [], []
        for net in sorted(self.goals):
            goals = self.goals[net]
            image = cell.image(net)
            if self.held_whole(net) or self.held_whole(image):
                goals = [g for g in goals if g.extra]
            if any(not g.extra for g in goals):
                if image == net:
                    first.append((0, net, "self"))
                elif not any(not g.extra for g in self.goals.get(image, ())):
                    first.append((2, net, "none"))
                elif halves(net) == (True, False) or (halves(image) != (True, False) and net < image):
                    first.append((1, net, "pair"))
            if any(g.extra for g in goals):
                later.append((3, net, "extra"))
        return [(net, mode) for _, net, mode in sorted(first) + later]

    def held_whole(self, net):
        """A net of one half that the fixed routes join whole."""
        if net not in self.fixed_sources or self.cell.image(net) == net:
            return False
        goals = [g for g in self.goals.get(net, ()) if not g.extra]
        if any(g.upper for g in goals) or not goals:
            return False
        return not self.open_goals(net, goals)[0]

    # ownership
    def take(self, u, net):
        claims = self.owner[u]
        claims[net] = claims.get(net, 0) + 1
        if claims[net] > 1:
            return
        grid = self.grid
        for v in grid.close[u] | {u}:
            self.influence[v][net] = self.influence[v].get(net, 0) + 1
        for v in grid.crowd[u]:
            self.via_influence[v][net] = self.via_influence[v].get(net, 0) + 1

    def drop(self, u, net):
        claims = self.owner[u]
        claims[net] -= 1
        if claims[net]:
            return
        del claims[net]
        grid = self.grid
        for v in grid.close[u] | {u}:
            self.influence[v][net] -= 1
            if not self.influence[v][net]:
                del self.influence[v][net]
        for v in grid.crowd[u]:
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
        return sum(c for m, c in self.influence[u].items() if m != net) + self.via_influence[u].get(net, 0)

    def base_costs(self):
        """Cost of each unit before conflicts and history, with the seed's jitter."""
        grid = self.grid
        costs = []
        for u, unit in enumerate(grid.units):
            if unit.kind == "fixed":
                costs.append(0.0)
                continue
            base = COST[unit.layer if unit.kind in ("node", "edge") else unit.kind] + grid.reach.get(u, 0.0)

            # pins sit near the centre column, so that the two pins of a pair are near each other
            if unit.kind == "access":
                base += CENTRE_PULL * abs(unit.key[0] - self.centre_k)
            costs.append(base * self.jitter[u])
        return costs

    def cost(self, u, net, factor):
        count = self.conflicts(u, net)
        if count is None or (count and factor is None):
            return None
        base = self.base[u]
        others = self.near_terminals.get(u)
        if others and (len(others) > 1 or net not in others):
            base += 2.0 * self.jitter[u]
        return (base + self.history[u]) * (1 + (factor or 0) * count)

    def search(self, sources, targets, allowed, price, net):
        """Cheapest path from any source to any target, with a charge for every bend, because a
        staircase takes far more room from other nets than an L of the same length."""
        grid = self.grid
        memo = {}

        def priced(u):
            if u not in memo:
                memo[u] = price(u)
            return memo[u]

        best = {(s, 0): d for s, d in sources.items()}
        came = {}
        heap = [(d, s, 0) for s, d in sources.items()]
        heapq.heapify(heap)
        while heap:
            d, u, direction = heapq.heappop(heap)
            if d > best.get((u, direction), float("inf")):
                continue
            if u in targets:
                path = [u]
                state = (u, direction)
                while state in came:
                    link, state = came[state]
                    if link is not None:
                        path.append(link)
                    path.append(state[0])
                return path
            for link, node in grid.moves(u, net):
                if node is None or not allowed(node):
                    continue
                step = 0.0 if link is None else priced(link)
                if step is None:
                    continue
                step_node = priced(node)
                if step_node is None:
                    continue
                turn = grid.heading.get(link, 0)
                nd = d + step + step_node
                if direction and turn and turn != direction:
                    nd += BEND
                if nd < best.get((node, turn), float("inf")):
                    best[(node, turn)] = nd
                    came[(node, turn)] = (link, (u, direction))
                    heapq.heappush(heap, (nd, node, turn))
        return None

    def level(self, u):
        return self.grid.units[u].key[1]

    def own_image(self, goal):
        """A goal that the turn maps onto itself, such as gates joined by poly across VPWR."""
        grid = self.grid
        return goal.kind != "access" and all(grid.turn(u) in goal.units for u in goal.units)

    def price_of(self, net, mode, factor):
        grid = self.grid
        image = self.cell.image(net)
        if mode == "pair":
            def price(u):
                if self.own_image_near[u]:
                    return None
                a = self.cost(u, net, factor)
                v = grid.turn(u)
                b = None if v is None or a is None else self.cost(v, image, factor)
                return None if b is None else a + b
        elif mode == "self":
            pull = self.clock_pull if net == "CLK" else {}

            def price(u):
                a = self.cost(u, net, factor)
                v = grid.turn(u)
                if v is None or a is None:
                    return None
                b = 0.0 if v == u else self.cost(v, net, factor)
                return None if b is None else a + b + pull.get(u, 0.0)
        else:
            def price(u):
                return self.cost(u, net, factor)
        return price

    def steiner(self, net, twin, targets, allowed, price, sources=None, follow=None):
        """A tree that reaches every target set, grown one shortest path at a time. Each path is held,
        with its turned twin, while the next is searched; follow may add targets as the tree grows."""
        grid = self.grid
        targets = [frozenset(u for u in units if allowed(u)) for units in targets]
        if not all(targets):
            raise RoutingError(f"no room for {net}")
        sources = dict(sources or {})
        tree = set(sources)
        remaining = [g for g in targets if not (g & tree)]
        if not sources:
            first = remaining.pop(0)
            if not remaining:
                costs = [(price(u), u) for u in sorted(first)]
                costs = [(c, u) for c, u in costs if c is not None]
                if not costs:
                    raise RoutingError(f"no room for {net}")
                return {min(costs)[1]}
            for u in first:
                c = price(u) if grid.units[u].kind == "pad" else 0.0
                if c is not None:
                    sources[u] = c
        used = set()
        while True:
            if follow is not None:
                remaining += [g for g in follow(tree) if not (g & tree) and g not in remaining]
            if not remaining:
                return used
            path = self.search(sources, set().union(*remaining), allowed, price, net)
            if path is None:
                raise RoutingError(f"no way for {net}", set().union(*remaining))
            for u in path:
                if u in used:
                    continue
                used.add(u)
                for v, owner in [(u, net)] + twin(u):
                    self.take(v, owner)
                    self.held.append((v, owner))
            for u in path:
                if grid.units[u].kind in ("node", "pad", "access"):
                    tree.add(u)
                    sources[u] = 0.0
            remaining = [g for g in remaining if not (g & tree)]

    def route_group(self, net, mode, factor):
        """Claims of one group: net -> units."""
        self.held = []
        try:
            return self._route_group(net, mode, factor)
        finally:
            for v, owner in self.held:
                self.drop(v, owner)
            self.held = []

    def _route_group(self, net, mode, factor):
        grid = self.grid
        image = self.cell.image(net)
        middle = grid.middle

        def folded(u):
            return self.level(u) <= middle

        def below(u):
            return self.level(u) < middle

        def anywhere(u):
            return True

        # crossings: li1 on the centre line and the jumpers across it
        centre_line = frozenset(grid.unit("node", "li1", (k, middle)) for k in range(len(grid.xs))) | grid.jumps
        price = self.price_of(net, mode, factor)

        if mode == "pair":
            goals = [g for g in self.goals[net] if not g.extra]
            twins = [g for g in self.goals[image] if not g.extra and g.kind != "access"]
            crossing = any(g.upper for g in goals if g.kind != "access")

            def twin(u):
                return [(grid.turn(u), image)]

            if not crossing:
                targets, sources = self.open_goals(net, goals)
                units = self.steiner(net, twin, targets, below, price, sources=sources)
                return {net: units, image: {grid.turn(u) for u in units}}

            # a pair that crosses the centre line: its first net's lower part, then the twin's lower
            # part, which meets the turn of the first at the turned crossing
            lower, sources = self.open_goals(net, [g for g in goals if g.lower])
            twin_lower, twin_sources = self.open_goals(image, [g for g in twins if g.lower])
            joined = any(g.lower and g.upper for g in goals if g.kind != "access") or net in self.crossed
            price_twin = self.price_of(image, "pair", factor)

            def twin_of_twin(u):
                return [(grid.turn(u), net)]

            crossings = set() if joined else set(centre_line) - {grid.centre}
            while True:
                first = self.steiner(net, twin, lower + ([frozenset(crossings)] if crossings else []), folded, price,
                                     sources=sources)
                second_targets = list(twin_lower)
                reached = frozenset(grid.turn(u) for u in first if u in centre_line)
                if not joined:
                    second_targets.append(reached)
                try:
                    second = self.steiner(image, twin_of_twin, second_targets, folded, price_twin, sources=twin_sources)
                    return {net: first | {grid.turn(u) for u in second},
                            image: second | {grid.turn(u) for u in first}}
                except RoutingError as error:
                    if joined or not (error.units & reached):
                        raise
                    crossings -= {grid.turn(u) for u in reached}
                    if not crossings:
                        raise
                    for v, owner in self.held:
                        self.drop(v, owner)
                    self.held = []

        if mode == "self":
            goals = [g for g in self.goals[net] if not g.extra]

            def twin(u):
                v = grid.turn(u)
                return [(v, net)] if v != u else []

            targets, sources = self.open_goals(net, [g for g in goals if g.lower])
            joined = any(self.own_image(g) or (g.lower and g.upper) for g in goals if g.kind != "access") \
                or net in self.crossed
            if joined:
                units = self.steiner(net, twin, targets, folded, price, sources=sources)
                return {net: units | {grid.turn(u) for u in units}}

            # the route and its turn meet at the centre, or at a pair of crossings at x and W - x; a
            # crossing whose turned place can't be reached is left out and the net routed again
            def follow(tree):
                return [frozenset({grid.turn(u)}) for u in tree if u in centre_line and grid.turn(u) != u]

            crossings = set(centre_line)
            while True:
                try:
                    units = self.steiner(net, twin, targets + [frozenset(crossings)], folded, price, sources=sources,
                                         follow=follow)
                    return {net: units | {grid.turn(u) for u in units}}
                except RoutingError as error:
                    dropped = {grid.turn(u) for u in error.units if u in centre_line}
                    if not dropped & crossings:
                        raise
                    crossings -= dropped
                    for v, owner in self.held:
                        self.drop(v, owner)
                    self.held = []

        # wiring of the devices without a twin starts from the net's own route
        goals = self.goals[net] if mode == "none" else [g for g in self.goals[net] if g.extra]
        sources = {u: 0.0 for u in self.routes().get(net, ()) if grid.units[u].kind in ("node", "pad", "access")}
        units = self.steiner(net, lambda u: [], [g.units for g in goals], anywhere, price, sources=sources)
        return {net: units - set(sources)}

    def commit(self, group, claims):
        self.claims[group] = claims
        for net, claimed in claims.items():
            for u in claimed:
                self.take(u, net)

    def release(self, group):
        for net, claimed in self.claims.pop(group, {}).items():
            for u in claimed:
                self.drop(u, net)

    def routes(self):
        """Net -> every unit it holds."""
        result = {net: set(units) for net, units in self.fixed.items()}
        for claims in self.claims.values():
            for net, claimed in claims.items():
                result.setdefault(net, set()).update(claimed)
        return result

    def reserve(self):
        """Nets near each diffusion contact, so that early nets leave room for later ones. Gate contact
        places are left out, because they cover the whole channel and would price every unit alike."""
        grid = self.grid
        near = {}
        for net, goals in self.goals.items():
            for goal in goals:
                if goal.kind != "terminal":
                    continue
                for u in goal.units:
                    for v in grid.close[u] | {u}:
                        near.setdefault(v, set()).add(net)
        return near

    def clear(self):
        for group in list(self.claims):
            self.release(group)
        self.unrouted = set()

    def clashes(self, groups=None):
        """Units where a claim is too close to another net."""
        bad = set()
        for group, claims in self.claims.items():
            if groups is not None and group not in groups:
                continue
            for net, units in claims.items():
                for u in units:
                    c = self.conflicts(u, net)
                    if c is None or c > 0:
                        bad.add(u)
        return bad

    def nets_in_conflict(self):
        nets = {net for net, _ in self.unrouted}
        for u in self.clashes():
            nets.update(self.owner[u])
            for v in self.grid.close[u]:
                nets.update(self.owner[v])
        return sorted(nets)

    def reroute(self, group, factor):
        """Route a group with conflicts priced by factor; a group with no way at all is left out."""
        try:
            self.commit(group, self.route_group(*group, factor))
            self.unrouted.discard(group)
        except RoutingError:
            self.unrouted.add(group)

    def negotiate(self, groups, log):
        """Negotiated congestion: the groups in conflict reroute each pass and conflicts grow dearer. The passes
        stop when the least conflict count has not fallen for PATIENCE passes."""
        self.clear()
        factor = 0.5
        least = None
        since = 0
        owners = {}
        for iteration in range(NEGOTIATION):
            # after the first pass only the groups in conflict are routed again
            if iteration:
                hit = {owners.get(net) for u in clashes for net in self.owner[u]} | self.unrouted
                batch = [group for group in groups if group in hit]
            else:
                batch = groups
            for group in batch:
                self.release(group)
                self.reroute(group, factor)
                for net in self.claims.get(group, {}):
                    owners[net] = group
            clashes = self.clashes()
            if log:
                log(f"seed {self.seed}, routing pass {iteration + 1}: {len(clashes)} conflicts"
                    + (f", {len(self.unrouted)} nets without a way" if self.unrouted else ""))
            if not clashes and not self.unrouted:
                return True
            if least is None or len(clashes) < least:
                least, since = len(clashes), 0
            else:
                since += 1
                if since >= PATIENCE:
                    return False
            for u in clashes:
                self.history[u] += HISTORY
            factor = min(factor * GROWTH, FACTOR_CAP)
        return False

    def repair(self, groups, log):
        """Rip up the groups still in conflict and route them again with the rest held, one at a time
        and then all together, in shuffled orders."""
        shuffle = random.Random(self.seed)
        owner_group = {}
        for group in groups:
            for net in self.claims.get(group, {}):
                owner_group.setdefault(net, []).append(group)
        least = len(self.clashes()) + len(self.unrouted)
        since = 0
        for attempt in range(REPAIRS):
            clashes = self.clashes()
            if not clashes and not self.unrouted:
                return True
            hit = sorted({g for u in clashes for net in self.owner[u] for g in owner_group.get(net, ())}
                         | self.unrouted)
            shuffle.shuffle(hit)
            together = attempt % 2 == 1
            saved = dict(self.claims)
            saved_unrouted = set(self.unrouted)
            if together:
                for group in hit:
                    self.release(group)
            for group in hit:
                if not together:
                    self.release(group)
                try:
                    self.commit(group, self.route_group(*group, None))
                    self.unrouted.discard(group)
                except RoutingError:
                    self.reroute(group, 1e4)
            count = len(self.clashes()) + len(self.unrouted)
            if log:
                log(f"seed {self.seed}, repair {attempt + 1}: {count} conflicts")
            if count > len(clashes) + len(saved_unrouted):
                self.clear()
                self.unrouted = saved_unrouted
                for group, claims in saved.items():
                    self.claims[group] = claims
                    for net, units in claims.items():
                        for u in units:
                            self.take(u, net)
            if count < least:
                least, since = count, 0
            else:
                since += 1
                if since >= PATIENCE:
                    break
        return not self.clashes()

    def attempt(self, seed, log):
        """One seed: negotiation, then repair."""
        self.clear()
        self.seed = seed
        self.history = [0.0] * len(self.grid.units)
        self.jitter = 1.0 + JITTER * np.random.default_rng(seed).random(len(self.grid.units))
        self.base = self.base_costs()
        groups = self.groups()
        return self.negotiate(groups, log) or self.repair(groups, log)

    def crowded_contacts(self):
        """Nets whose pin contact lies near a contact of the same net at another grid node. The drawing
        leaves out a contact at the pin's own node, which the pin contact replaces. The negotiation
        prices such a pair as a conflict, and this check is kept on the routes that it returns."""
        grid = self.grid
        nets = set()
        for net, units in self.routes().items():
            contacts = [u for u in units if grid.units[u].kind == "via"]
            for u in units:
                if grid.units[u].kind != "access":
                    continue
                for v in contacts:
                    if v in grid.vias_near[u] and grid.units[v].key != grid.units[u].key[:2]:
                        nets.add(net)
        return sorted(nets)

    def run(self, log=None):
        """Try the seeds in order; return net -> units of the first that routes."""
        best = None
        for number, seed in enumerate(SEEDS, start=1):
            self.tries = number
            if self.attempt(seed, log):
                nets = self.crowded_contacts()
                if not nets:
                    return self.routes()
                count = len(nets)
                if log:
                    log(f"seed {seed}: the pin contact of {', '.join(nets)} is too near a contact of its own net")
            else:
                count = len(self.clashes()) + len(self.unrouted)
                nets = self.nets_in_conflict()
                if log:
                    log(f"seed {seed}: {count} conflicts left, on {', '.join(nets)}")
            if best is None or count < best[0]:
                best = (count, seed, nets)
        count, seed, nets = best
        raise RoutingError(f"{self.cell.name}: none of the seeds {', '.join(map(str, SEEDS))} routed; the best, "
                           f"seed {seed}, left {count} conflicts on {', '.join(nets)}")
