# Cell drawing
import time
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from . import rules as r, template as t
from .geometry import Rect, Shapes, centre_crossings, devices_shapes
from .router import Grid, Router, RoutingError
from .rules import SPACING

DYNAMIC = {"N": ("X_T", "X_F"), "P": ("Z_T", "Z_F")}
PROVENANCE_ATTRIBUTE = 1
FILL_ROUNDS = 4


@dataclass
class Drawn:
    cell: object
    plan: object
    shapes: Shapes
    routes: dict
    seed: int = None
    tries: int = 0
    route_seconds: float = 0.0
    source: str = "router"     # or the route record it was drawn from


@dataclass
class Prepared:
    """A cell's placement, device shapes and routing grid, before routing."""
    cell: object
    plan: object
    shapes: Shapes
    grid: Grid


def prepare(cell):
    """Place the devices, draw their shapes and build the grid. A placement with no way across the
    centre line for some net is refused here, before the grid is built."""
    plan = t.plan(cell)
    missing = centre_crossings(plan)
    if missing:
        raise RoutingError(f"{cell.name}: the placement leaves no way across the centre line for "
                           f"{', '.join(missing)}")
    shapes = devices_shapes(plan)
    return Prepared(cell, plan, shapes, Grid(plan, shapes))


def route(cell, log=None, prepared=None):
    """Route a prepared cell, or prepare it first, and draw the routes."""
    start = time.perf_counter()
    prepared = prepared or prepare(cell)
    router = Router(prepared.grid, prepared.shapes)
    routes = router.run(log)
    drawn = finish(prepared, routes, router.seed, router.tries, time.perf_counter() - start)
    if log:
        log(f"routed with seed {router.seed} after {router.tries} tries in {drawn.route_seconds:.1f} s")
    return drawn


def finish(prepared, routes, seed=None, tries=0, seconds=0.0):
    """Gates, wiring, rails and markers of a routed cell."""
    shapes, grid = prepared.shapes, prepared.grid
    add_gates(shapes, grid, routes)
    add_wiring(shapes, grid, routes)
    close_gaps(shapes)
    add_rails(shapes, prepared.plan.width)
    add_markers(shapes, prepared.plan.width)
    return Drawn(prepared.cell, prepared.plan, shapes, routes, seed, tries, seconds)


def add_gates(shapes, grid, routes):
    """Poly of each gate group, with contacts where the router put them."""
    for number, group in enumerate(shapes.groups):
        used = [u for u in grid.pads[number] if u in routes.get(group.net, ())]
        if not used:
            raise ValueError(f"gate group of {group.net} has no contact")
        for rect in group.poly:
            shapes.add("poly", rect)
        for u in used:
            for layer, rect in grid.units[u].rects:
                shapes.add(layer, rect, group.net if layer == "li1" else None)


def drawn_rects(unit):
    """Gate contacts are drawn with their groups."""
    if unit.kind == "pad":
        return ()
    return unit.rects


def add_wiring(shapes, grid, routes):
    """Turn the routed units into shapes and fill the gaps between facing pieces of one net. A contact
    at the grid node of a pin's access place is left out, because the pin contact beside it joins the
    same li1 and met1 and the two would be too close."""
    owned = {}
    pin_nodes = {(net, grid.units[u].key[:2]) for net, units in routes.items() for u in units
                 if grid.units[u].kind == "access"}
    for net, units in routes.items():
        for u in units:
            owned[u] = net
            unit = grid.units[u]
            replaced = unit.kind == "via" and (net, unit.key) in pin_nodes
            for layer, rect in drawn_rects(unit):
                if not (replaced and layer == "mcon"):
                    shapes.add(layer, rect, net)
    for u, net in owned.items():
        for v in grid.facing[u]:
            other = owned.get(v, grid.units[v].net if grid.units[v].kind == "fixed" else None)
            if other != net:
                continue
            for layer_a, a in drawn_rects(grid.units[u]):
                for layer_b, b in drawn_rects(grid.units[v]):
                    if layer_a == layer_b and layer_a != "mcon":
                        fill = gap_fill(a, b, SPACING[layer_a])
                        if fill:
                            shapes.add(layer_a, fill, net)


def close_gaps(shapes):
    """Fill holes, notches and corners too near each other inside each net's li1 and met1, which the
    grid can leave where a route turns back on itself or a pin's pad meets a via's, and make sure that
    no fill comes near another net. A fill can open a notch of its own, so the check runs again, at
    most FILL_ROUNDS times."""
    for layer in ("li1", "met1"):
        space = SPACING[layer]
        nets = {net for _, net in shapes.layers.get(layer, []) if net}
        for net in sorted(nets):
            region = net_region(shapes, layer, net)
            fill = db.Region()
            for polygon in region.each():
                for hole in range(polygon.holes()):
                    fill.insert(db.Polygon(list(polygon.each_point_hole(hole))))
            for _ in range(FILL_ROUNDS):
                checked = (region + fill).merged().space_check(space, False, db.Metrics.Euclidian)
                for pair in checked.each():
                    fill.insert(on_grid(pair.bbox()))
            if not (region + fill).merged().space_check(space, False, db.Metrics.Euclidian).is_empty():
                raise ValueError(f"filling the gaps of {net} on {layer} leaves gaps after {FILL_ROUNDS} rounds")
            fill -= region
            if fill.is_empty():
                continue
            others = db.Region()
            for rect, owner in shapes.layers[layer]:
                if owner != net:
                    others.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
            if layer == "li1":
                for term in shapes.terminals:
                    if term.net != net:
                        for rect in term.rects:
                            others.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
            if not fill.separation_check(others, space).is_empty() or not (fill & others).is_empty():
                raise ValueError(f"filling a gap of {net} on {layer} comes near another net")
            for piece in fill.merged().decompose_trapezoids_to_region().each():
                b = piece.bbox()
                shapes.add(layer, Rect(b.left, b.bottom, b.right, b.top), net)


def on_grid(box):
    """The box grown to the manufacturing grid, because a corner check gives points between it."""
    grid = r.GRID
    return db.Box(box.left // grid * grid, box.bottom // grid * grid,
                  -(-box.right // grid) * grid, -(-box.top // grid) * grid)


def gap_fill(a, b, space):
    gx = max(a.x1, b.x1) - min(a.x2, b.x2)
    gy = max(a.y1, b.y1) - min(a.y2, b.y2)
    if gx < 0 and 0 < gy < space:
        return Rect(max(a.x1, b.x1), min(a.y2, b.y2), min(a.x2, b.x2), max(a.y1, b.y1))
    if gy < 0 and 0 < gx < space:
        return Rect(min(a.x2, b.x2), max(a.y1, b.y1), max(a.x1, b.x1), min(a.y2, b.y2))
    return None


def add_rails(shapes, width):
    """VGND and VPWR on met1 with li1 under them, the VPWR li1 cut where a net crosses."""
    for y in (0, t.HEIGHT):
        shapes.add("li1", Rect(0, y - r.LI_HALF, width, y + r.LI_HALF), "VGND")
    for y, net in ((0, "VGND"), (t.MIDDLE, "VPWR"), (t.HEIGHT, "VGND")):
        shapes.add("met1", Rect(0, y - r.RAIL_HALF, width, y + r.RAIL_HALF), net)

    rail = db.Region(db.Box(0, t.MIDDLE - r.LI_HALF, width, t.MIDDLE + r.LI_HALF))
    keep_out = db.Region()
    space = SPACING["li1"]
    others = [rect for rect, net in shapes.layers.get("li1", []) if net != "VPWR"]
    others += [rect for term in shapes.terminals if term.net != "VPWR" for rect in term.rects]
    band = (t.MIDDLE - r.LI_HALF, t.MIDDLE + r.LI_HALF)
    for rect in others:
        if rect.y1 - space < band[1] and rect.y2 + space > band[0]:
            keep_out.insert(db.Box(rect.x1 - space, band[0], rect.x2 + space, band[1]))
    rail -= keep_out

    # keep a piece only where a strip meets it or where it is long enough to stand alone, because a
    # short piece at the edge would meet its mirror image in the next cell and fall under li1's area
    strips = [rect for term in shapes.terminals if term.net == "VPWR" for rect in term.rects]
    for segment in rail.each():
        b = segment.bbox()
        piece = Rect(b.left, b.bottom, b.right, b.top)
        touched = any(r.x1 < piece.x2 and piece.x1 < r.x2 and r.y1 <= piece.y2 and piece.y1 <= r.y2 for r in strips)
        if touched or piece.x2 - piece.x1 >= 2 * t.SITE:
            shapes.add("li1", piece, "VPWR")

    # contacts on every strip that reaches VPWR, whose li1 may be cut between crossings, then on every
    # site where the li1 under a rail holds one. VGND contacts stay on the site grid, because the row
    # above or below shares that rail.
    cuts = []
    for term in shapes.terminals:
        for rect in term.rects:
            if term.net == "VPWR" and rect.y1 <= t.MIDDLE - 85 and rect.y2 >= t.MIDDLE + 85:
                cuts.append((Rect(rect.x1, t.MIDDLE - 85, rect.x2, t.MIDDLE + 85), "VPWR"))
    li = {"VGND": [], "VPWR": []}
    for rect, net in shapes.layers["li1"]:
        if net in li:
            li[net].append(rect)
    for y, net in ((0, "VGND"), (t.MIDDLE, "VPWR"), (t.HEIGHT, "VGND")):
        x = t.SITE // 2
        while x + 85 <= width:
            cut = Rect(x - 85, y - 85, x + 85, y + 85)
            inside = any(r.x1 <= cut.x1 and r.x2 >= cut.x2 and r.y1 <= cut.y1 and r.y2 >= cut.y2 for r in li[net])
            clear = all(abs((c.x1 + c.x2) // 2 - x) >= 170 + 190 or c.y1 != cut.y1 for c, _ in cuts)
            if inside and clear:
                cuts.append((cut, net))
            x += t.SITE
    for cut, net in cuts:
        shapes.add("mcon", cut, net)


def add_markers(shapes, width):
    shapes.add("nwell", Rect(-190, t.nm(tech.NWELL[0]), width + 190, t.nm(tech.NWELL[1])))
    shapes.add("nsdm", Rect(0, -190, width, 1015))
    shapes.add("nsdm", Rect(0, t.flip(1015), width, t.HEIGHT + 190))
    shapes.add("psdm", Rect(0, 1355, width, t.flip(1355)))
    shapes.add("hvtp", Rect(0, 1250, width, t.flip(1250)))
    npc_bottom = t.NPC_LOW - 85 - 100
    npc_top = t.NPC_HIGH + 85 + 100
    shapes.add("npc", Rect(0, npc_bottom, width, npc_top))
    shapes.add("npc", Rect(0, t.flip(npc_top), width, t.flip(npc_bottom)))
    shapes.add("areaid.sc", Rect(0, 0, width, t.HEIGHT))
    shapes.add("prBoundary", Rect(0, 0, width, t.HEIGHT))


def net_region(shapes, layer, net):
    region = db.Region()
    for rect, owner in shapes.layers.get(layer, []):
        if owner == net:
            region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    for term in shapes.terminals:
        if layer == "li1" and term.net == net:
            for rect in term.rects:
                region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    return region.merged()


def label_point(region):
    """The centre of the largest rectangle of a net's li1."""
    pieces = region.decompose_trapezoids_to_region()
    best = max(pieces.each(), key=lambda p: p.area())
    return best.bbox().center()


def label_points(drawn, nets):
    """A label place on each net's li1. The twin of a pair takes the turned place of the first net, so
    that the labels of a pair are images."""
    cell = drawn.cell
    width = drawn.plan.width
    points = {}
    for net in sorted(nets):
        region = net_region(drawn.shapes, "li1", net)
        if region.is_empty():
            raise ValueError(f"{cell.name}: {net} has no li1")
        image = cell.image(net)
        if image in points and image != net:
            twin = points[image]
            turned = db.Point(width - twin.x, t.HEIGHT - twin.y)
            if region.interacting(db.Region(db.Box(turned, turned).enlarged(1))).count():
                points[net] = turned
                continue
        points[net] = label_point(region)
    return points


def write_layout(drawn, layout, top, command=None):
    """Draw the shapes into a klayout.db cell with labels and pins. The command that drew the cell is
    kept as a property of the boundary, because GDS has no place for a comment."""
    shapes = drawn.shapes
    index = {name: layout.layer(*numbers) for name, numbers in tech.LAYERS.items()}
    merged = {}
    for layer, items in shapes.layers.items():
        region = merged.setdefault(layer, db.Region())
        for rect, _ in items:
            region.insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    for term in shapes.terminals:
        for rect in term.rects:
            merged.setdefault("li1", db.Region()).insert(db.Box(rect.x1, rect.y1, rect.x2, rect.y2))
    for layer, region in merged.items():
        top.shapes(index[layer]).insert(region.merged())

    cell = drawn.cell
    pins = [p for p in cell.ports() if p not in ("VPWR", "VGND")]
    points = label_points(drawn, pins + list(DYNAMIC[cell.form]))
    for net in pins:
        top.shapes(index["li1.pin"]).insert(net_region(shapes, "li1", net))
    for net in pins + list(DYNAMIC[cell.form]):
        top.shapes(index["li1.label"]).insert(db.Text(net, db.Trans(points[net])))
    width = drawn.plan.width
    if command:
        boundary = top.shapes(index["prBoundary"]).each().__next__()
        boundary.prop_id = layout.properties_id([[PROVENANCE_ATTRIBUTE, command]])
    for y, net in ((0, "VGND"), (t.MIDDLE, "VPWR"), (t.HEIGHT, "VGND")):
        rail = db.Box(0, y - r.RAIL_HALF, width, y + r.RAIL_HALF)
        top.shapes(index["met1.pin"]).insert(rail)
        top.shapes(index["met1.label"]).insert(db.Text(net, db.Trans(db.Point(t.SITE // 2, y))))


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout
