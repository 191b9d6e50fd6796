# Pin access on met2 tracks
from dataclasses import dataclass

import klayout.db as db

from .. import tech
from . import image, template as t
from .rules import CONTACT_PADS, MET1_SPACE, MCON, TRACK_OFFSET, TRACK_PITCH, VIA_PADS

EDGE_CLEAR = MET1_SPACE // 2   # to a neighbour's met1 across the cell edge
CONTACT_HALF = MCON // 2

CONNECTED = ("li1", "mcon", "met1", "licon1", "poly")


class AccessError(ValueError):
    pass


@dataclass
class Access:
    """A stretch of a met2 track where a contact and a via stacked on it fit."""
    pin: str
    x: int
    y_low: int
    y_high: int
    contact_pad: tuple
    via_pad: tuple

    def __str__(self):
        return (f"{self.pin} at x {self.x / 1000:.3f} um, "
                f"y {self.y_low / 1000:.3f} to {self.y_high / 1000:.3f} um")


def tracks(width):
    x = TRACK_OFFSET
    while x < width:
        yield x
        x += TRACK_PITCH


def cell_width(layout, top):
    try:
        width = image.cell_width(layout, top)
    except image.ImageError as error:
        raise AccessError(str(error)) from None
    if width % TRACK_PITCH:
        raise AccessError(f"{top.name}: width {width} nm is no multiple of the met2 track pitch, "
                          "so the tracks move when the cell is flipped")
    return width


def net_shapes(layout, top):
    """Net name -> {layer: Region} for li1 and met1, from the drawn shapes joined by their contacts and
    named by the li1 and met1 labels."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*tech.LAYERS[name]), name) for name in CONNECTED}
    texts = {name: l2n.make_text_layer(layout.layer(*tech.LAYERS[name + ".label"]), name + ".label")
             for name in ("li1", "met1")}
    for name in CONNECTED:
        l2n.connect(layers[name])
    l2n.connect(layers["li1"], layers["mcon"])
    l2n.connect(layers["mcon"], layers["met1"])
    l2n.connect(layers["li1"], layers["licon1"])
    l2n.connect(layers["licon1"], layers["poly"])
    for name, text in texts.items():
        l2n.connect(layers[name], text)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise AccessError(f"{top.name}: no circuit was extracted")
    nets = {}
    unnamed = 0
    for net in circuit.each_net():
        name = net.name
        if not name:
            unnamed += 1
            name = f"#unnamed{unnamed}"
        elif "," in name:
            raise AccessError(f"{top.name}: labels {name} are on one net")
        nets[name] = {layer: l2n.shapes_of_net(net, layers[layer], True) for layer in ("li1", "met1")}
    return nets


def pins(layout, top):
    """Signal pins: the labels that stand on li1 pin shapes."""
    shapes = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["li1.pin"])))
    names = set()
    for shape in top.shapes(layout.layer(*tech.LAYERS["li1.label"])).each():
        if shape.is_text() and shape.text.string not in ("VPWR", "VGND"):
            point = db.Point(shape.text.x, shape.text.y)
            if shapes.interacting(db.Region(db.Box(point, point).enlarged(1))).count():
                names.add(shape.text.string)
    return sorted(names)


def covered(region, x, half):
    """Closed y intervals over which region covers the whole strip from x - half to x + half."""
    strip = db.Region(db.Box(x - half, -t.HEIGHT, x + half, 2 * t.HEIGHT))
    gaps = projections(strip - region)
    return subtract([(-t.HEIGHT, 2 * t.HEIGHT)], gaps)


def projections(region):
    """y extents of the pieces of a region, merged where they overlap."""
    spans = sorted((p.bbox().bottom, p.bbox().top) for p in region.merged().decompose_trapezoids_to_region().each()
                   if p.area() > 0)
    merged = []
    for low, high in spans:
        if merged and low <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], high))
        else:
            merged.append((low, high))
    return merged


def subtract(closed, open_spans):
    """Closed intervals less open ones."""
    result = list(closed)
    for low, high in open_spans:
        kept = []
        for a, b in result:
            if high <= a or low >= b:
                kept.append((a, b))
                continue
            if a <= low:
                kept.append((a, low))
            if high <= b:
                kept.append((high, b))
        result = kept
    return result


def points(layout, top, pin, nets=None, width=None):
    """Every stretch of a met2 track where a contact on the pin's li1 and a via stacked on it fit, with
    their met1 clear of every other net's met1 by 0.14 um and of the cell edge by half that."""
    width = cell_width(layout, top) if width is None else width
    nets = net_shapes(layout, top) if nets is None else nets
    if pin not in nets:
        raise AccessError(f"{top.name}: pin {pin} has no net in the drawn layout")
    li = nets[pin]["li1"]
    if li.is_empty():
        raise AccessError(f"{top.name}: pin {pin} has no li1")
    others = db.Region()
    for name, shapes in nets.items():
        if name != pin:
            others += shapes["met1"]
    keep_out = others.merged().sized(MET1_SPACE)

    found = []
    for x in tracks(width):
        fits = [(low + CONTACT_HALF, high - CONTACT_HALF) for low, high in covered(li, x, CONTACT_HALF)]
        fits = [(low, high) for low, high in fits if low <= high]
        if not fits:
            continue
        for contact in CONTACT_PADS:
            for via in VIA_PADS:
                if x - max(contact[0], via[0]) < EDGE_CLEAR or x + max(contact[0], via[0]) > width - EDGE_CLEAR:
                    continue
                spans = fits
                for half_x, half_y in (contact, via):
                    strip = keep_out & db.Region(db.Box(x - half_x, -t.HEIGHT, x + half_x, 2 * t.HEIGHT))
                    spans = subtract(spans, [(low - half_y, high + half_y) for low, high in projections(strip)])
                found += [Access(pin, x, low, high, contact, via) for low, high in spans if low <= high]
    return found


def check(layout, top):
    """Pin -> access stretches, for every signal pin of the cell."""
    width = cell_width(layout, top)
    names = pins(layout, top)
    if not names:
        raise AccessError(f"{top.name} has no signal pin")
    nets = net_shapes(layout, top)
    return {pin: points(layout, top, pin, nets, width) for pin in names}


def placements(layout, top):
    """The cell as a block places it: upright, flipped about x, flipped about y and turned."""
    width = cell_width(layout, top)
    result = {}
    for name, trans in (("N", db.Trans(db.Trans.R0, 0, 0)), ("FS", db.Trans(db.Trans.M0, 0, t.HEIGHT)),
                        ("FN", db.Trans(db.Trans.M90, width, 0)), ("S", db.Trans(db.Trans.R180, width, t.HEIGHT))):
        copy = db.Layout()
        copy.dbu = layout.dbu
        placed = copy.create_cell(top.name)
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            placed.shapes(copy.layer(info)).insert(db.Region(top.begin_shapes_rec(index)).transformed(trans))
            for shape in top.shapes(index).each():
                if shape.is_text():
                    placed.shapes(copy.layer(info)).insert(shape.text.transformed(trans))
        result[name] = (copy, placed)
    return result


def missing(layout, top):
    """Pins without access in any placement, as 'PIN (PLACEMENT)' strings."""
    result = []
    for name, (copy, placed) in placements(layout, top).items():
        for pin, found in check(copy, placed).items():
            if not found:
                result.append(f"{pin} ({name})")
    return result
