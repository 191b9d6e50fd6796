# Device shapes, terminals and gate groups
from dataclasses import dataclass, field

from . import rules as r, template as t


@dataclass(frozen=True)
class Rect:
    x1: int
    y1: int
    x2: int
    y2: int

    def flipped(self):
        return Rect(self.x1, t.flip(self.y2), self.x2, t.flip(self.y1))

    def turned(self, width):
        """The rectangle turned by 180 degrees about the centre of a cell of this width."""
        return Rect(width - self.x2, t.flip(self.y2), width - self.x1, t.flip(self.y1))


def box(x, y, half_x, half_y):
    return Rect(x - half_x, y - half_y, x + half_x, y + half_y)


@dataclass
class Terminal:
    """A diffusion contact strip, fixed on li1."""
    net: str
    rects: list
    lower: bool
    upper: bool
    extra: bool = False


@dataclass
class Gate:
    """One transistor gate: its column, row, half and the ends of its poly over the diffusion."""
    net: str
    x: int
    row: str
    upper: bool
    half_length: int
    bottom: int
    top: int
    extra: bool = False


@dataclass
class GateGroup:
    """Gates joined by poly, with the poly that joins them."""
    net: str
    gates: list
    poly: list = field(default_factory=list)

    @property
    def lower(self):
        return any(not g.upper for g in self.gates)

    @property
    def upper(self):
        return any(g.upper for g in self.gates)

    @property
    def extra(self):
        return any(g.extra for g in self.gates)


@dataclass
class Shapes:
    layers: dict = field(default_factory=dict)
    terminals: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def add(self, layer, rect, net=None):
        self.layers.setdefault(layer, []).append((rect, net))


def net_count(plan):
    """Connections of every net over both halves, counted finger by finger."""
    cell = plan.cell
    count = {}
    for item in plan.placed:
        nets = [item.left_net, item.device.gate, item.right_net]
        if not item.extra:
            nets += [cell.image(net) for net in nets]
        for net in nets:
            count[net] = count.get(net, 0) + 1
    return count


def needs_contact(net, members, ports, count):
    """A slot needs a contact unless its net is internal and meets nothing beyond this slot."""
    return net in ports or net in ("VPWR", "VGND") or count.get(net, 0) > members


def half_shapes(plan, items, count, extra):
    """Diffusion, contacts and gates of some devices of the lower half."""
    cell = plan.cell
    ports = set(cell.ports())
    lower = Shapes()

    # slots: the devices meeting at each contact column
    slots = {}
    for item in items:
        slots.setdefault((item.row, item.left), []).append((item, item.left_net))
        slots.setdefault((item.row, item.right), []).append((item, item.right_net))

    # diffusion of each device, stepped where a wider one meets a narrower one
    for item in items:
        bottom, top = t.diff_range(item)
        ends = []
        for slot in (item.left, item.right):
            others = [o for o, _ in slots[(item.row, slot)] if o is not item]
            wider = any(item.width > o.width for o in others)
            ends.append(t.LONG_STEP if wider else r.LICON // 2 + r.DIFF_LICON)
        lower.add("diff", Rect(plan.slot_x(item.left) - ends[0], bottom, plan.slot_x(item.right) + ends[1], top))

    # contacts and li1 strips where the net leaves the slot
    for (row, slot), members in sorted(slots.items()):
        net = members[0][1]
        if not needs_contact(net, len(members), ports, count):
            continue
        ranges = [t.diff_range(item) for item, _ in members]
        bottom = max(r[0] for r in ranges)
        top = min(r[1] for r in ranges)
        x = plan.slot_x(slot)
        centres = t.contacts(bottom, top)
        for y in centres:
            lower.add("licon1", box(x, y, r.LICON // 2, r.LICON // 2))
        strip_bottom = centres[0] - r.LICON // 2 - r.LI_LICON_END
        strip_top = centres[-1] + r.LICON // 2 + r.LI_LICON_END
        if row == "n" and net == "VGND":
            strip_bottom = -r.LI_HALF
        if row == "p" and net == "VPWR":
            strip_top = t.MIDDLE + r.LI_HALF
        lower.terminals.append(Terminal(net, [Rect(x - r.LI_HALF, strip_bottom, x + r.LI_HALF, strip_top)],
                                        True, False, extra))

    # gates
    gates = []
    for item in items:
        bottom, top = t.diff_range(item)
        half = t.nm(item.device.length) // 2
        gates.append(Gate(item.device.gate, plan.half_x(item.gate_slot), item.row, False, half, bottom, top, extra))
    return lower, gates


def devices_shapes(plan):
    """Diffusion, gate poly over it, diffusion contacts and gate groups of both halves. The upper half
    is the lower half turned about the cell's centre, with the nets mapped; devices without a twin are
    drawn once."""
    cell = plan.cell
    width = plan.width
    count = net_count(plan)
    paired = [item for item in plan.placed if not item.extra]
    extras = [item for item in plan.placed if item.extra]
    lower, gates = half_shapes(plan, paired, count, False)

    # turn the paired half into the upper half
    shapes = Shapes()
    for layer, items in lower.layers.items():
        for rect, net in items:
            shapes.add(layer, rect, net)
            shapes.add(layer, rect.turned(width), cell.image(net) if net else None)
    for term in lower.terminals:
        shapes.terminals.append(term)
        shapes.terminals.append(Terminal(cell.image(term.net), [r.turned(width) for r in term.rects], False, True))
    turned = [Gate(cell.image(g.net), width - g.x, g.row, True, g.half_length, g.bottom, g.top) for g in gates]

    # add the devices without a twin
    once, extra_gates = half_shapes(plan, extras, count, True)
    for layer, items in once.layers.items():
        for rect, net in items:
            shapes.add(layer, rect, net)
    shapes.terminals += once.terminals
    shapes.groups = gate_groups(gates + turned + extra_gates)
    return shapes


def gate_groups(gates):
    """Join gates of one net that share a column, stand side by side in a row, or face each other
    across VPWR in the pfet rows, with the poly that joins them."""
    parent = list(range(len(gates)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(gates):
        for j, b in enumerate(gates):
            if j <= i or a.net != b.net or a.extra or b.extra:
                continue
            same_half = a.upper == b.upper
            joined = (same_half and a.x == b.x) \
                or (same_half and a.row == b.row and abs(a.x - b.x) == r.SLOT_PITCH) \
                or (not same_half and a.row == b.row == "p" and a.x == b.x)
            if joined:
                parent[find(i)] = find(j)
    groups = {}
    for i, g in enumerate(gates):
        groups.setdefault(find(i), []).append(g)

    result = []
    for members in groups.values():
        group = GateGroup(members[0].net, members)
        for g in members:
            group.poly.append(placed(Rect(g.x - g.half_length, g.bottom - r.POLY_ENDCAP,
                                          g.x + g.half_length, g.top + r.POLY_ENDCAP), g.upper))
            for o in members:
                if o.upper != g.upper:
                    if not g.upper and o.x == g.x and g.row == o.row == "p":
                        top = t.PDIFF_TOP + r.POLY_ENDCAP
                        group.poly.append(Rect(g.x - g.half_length, top, g.x + g.half_length, t.flip(top)))
                    continue
                if o.x == g.x and g.row == "n" and o.row == "p":
                    group.poly.append(placed(Rect(g.x - 75, g.top, g.x + 75, o.bottom), g.upper))
                if o.row == g.row and o.x - g.x == r.SLOT_PITCH:
                    group.poly += [placed(r, g.upper) for r in strap(g, o)]
        result.append(group)
    return result


def placed(rect, upper):
    return rect.flipped() if upper else rect


def strap(a, b):
    """Poly between two gates of one net side by side in a row, clear of their diffusion."""
    if a.row == "n":
        y = max(a.top, b.top) + 75
        return [Rect(a.x - 75, a.top, a.x + 75, y + 150), Rect(b.x - 75, b.top, b.x + 75, y + 150),
                Rect(a.x - 75, y, b.x + 75, y + 150)]
    y = min(a.bottom, b.bottom) - 75
    return [Rect(a.x - 75, y - 150, a.x + 75, a.bottom), Rect(b.x - 75, y - 150, b.x + 75, b.bottom),
            Rect(a.x - 75, y - 150, b.x + 75, y)]


def contact_slots(plan, row):
    """Slots of a row of the lower half that hold a diffusion contact."""
    ports = set(plan.cell.ports())
    count = net_count(plan)
    members = {}
    for item in plan.placed:
        if item.row == row:
            members.setdefault(item.left, []).append(item.left_net)
            members.setdefault(item.right, []).append(item.right_net)
    return {slot for slot, nets in members.items() if needs_contact(nets[0], len(nets), ports, count)}


def split_columns(plan):
    """Gate columns of the lower half whose n gate and p gate belong to different nets. Both gate
    contacts must then fit in the band between the rows, at its lowest and highest places."""
    gates = {}
    for item in plan.placed:
        gates.setdefault(item.gate_slot, {})[item.row] = item.device.gate
    return sorted(column for column, rows in gates.items() if len(rows) == 2 and rows["n"] != rows["p"])


def centre_crossings(plan):
    """Nets that must cross the centre line and can't."""
    return crossing_plan(plan)[0]


def jumper_slots(plan):
    """Slots where a poly jumper may cross the centre line. Neither pfet row may hold diffusion at the
    slot or a gate in the gate columns beside it, because a jumper beside the end of a diffusion strip
    comes closer to it than poly.4 allows. Neither nfet row may hold a gate beside it either, because
    that gate's contact in the band would come closer to the jumper's than poly.2 allows. The upper
    rows at a slot hold the turned devices of the slot columns - s; devices without a twin are drawn
    in the lower rows only."""
    columns = plan.columns
    lower = plan.placed
    upper = [item for item in lower if not item.extra]

    def clear(items, slot):
        return not any((item.row == "p" and item.left <= slot <= item.right) or abs(item.gate_slot - 2 * slot) == 1
                       for item in items)

    return {slot for slot in range(columns + 1) if clear(lower, slot) and clear(upper, columns - slot)}


def crossing_places(plan):
    """Nets that must cross the centre line, pairs once, the nets that cross by poly, and the slots
    free of contacts in both pfet rows: those left of the centre, each standing for itself and its
    turned slot, and the centre slot where it is free."""
    cell = plan.cell
    columns = plan.columns
    lower_nets = set()
    for item in plan.placed:
        if not item.extra:
            lower_nets.update((item.left_net, item.right_net, item.device.gate))
    lower_nets -= {"VPWR", "VGND"}
    crossing = sorted(net for net in lower_nets if cell.image(net) == net
                      or (cell.image(net) in lower_nets and net < cell.image(net)))

    # poly across VPWR
    gates = {item.gate_slot: item.device.gate for item in plan.placed if item.row == "p" and not item.extra}
    by_poly = set()
    for half, net in gates.items():
        facing = gates.get(2 * columns - half)
        if facing is not None and cell.image(facing) == net:
            by_poly.update((net, cell.image(net)))

    # slots free of pfet contacts
    taken = contact_slots(plan, "p")
    free = [s for s in range(columns + 1) if s not in taken and columns - s not in taken]
    pairs = [s for s in free if 2 * s < columns]
    centre = [s for s in free if 2 * s == columns]
    return crossing, by_poly, pairs, centre


def crossing_plan(plan):
    """Nets that must cross the centre line and can't, and those that cross through a free slot. A net
    crosses by poly where a pfet gate of the lower half faces the turned gate of the same net, or
    through a slot that is free of contacts in both pfet rows, on li1 or, where jumper_slots allows
    it, by a poly jumper. A net that gates only nfets takes a slot too. A pair of nets takes two
    slots at x and W - x, a net that is its own image the centre slot or two."""
    cell = plan.cell
    crossing, by_poly, pairs, centre = crossing_places(plan)
    missing, on_li1 = [], []
    for net in sorted((n for n in crossing if n not in by_poly), key=lambda n: cell.image(n) == n):
        if cell.image(net) == net and centre:
            centre.pop()
        elif pairs:
            pairs.pop(0)
        else:
            missing.append(net)
            continue
        on_li1.append(net)
    return missing, on_li1


def crossing_counts(plan):
    """(needed, offered, by_jumper): the nets that must cross, the crossings that the placement
    offers (nets that cross by poly, free slot pairs and the free centre slot) and how many of those
    slots may hold a jumper. A jumper's lower pad takes the li1 way into its column, so a slot counts
    once, by li1 or by jumper, never twice."""
    columns = plan.columns
    crossing, by_poly, pairs, centre = crossing_places(plan)
    jumpers = jumper_slots(plan)
    offered = sum(1 for net in crossing if net in by_poly) + len(pairs) + len(centre)
    by_jumper = sum(1 for s in pairs + centre if s in jumpers and columns - s in jumpers)
    return len(crossing), offered, by_jumper
