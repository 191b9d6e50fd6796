# Turned-image check
import klayout.db as db

from .. import tech
from . import template as t

DRAWN = ("diff", "poly", "licon1", "li1", "mcon", "met1", "nwell", "nsdm", "psdm", "hvtp", "npc",
         "areaid.sc", "prBoundary")


class ImageError(ValueError):
    pass


def cell_width(layout, top):
    boundary = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS["prBoundary"])))
    if boundary.is_empty():
        raise ImageError(f"{top.name} has no prBoundary")
    box = boundary.bbox()
    if box.left != 0 or box.bottom != 0 or box.top != t.HEIGHT:
        raise ImageError(f"{top.name}: prBoundary {box} does not start at the origin or is not {t.HEIGHT} nm high")
    return box.right


def turn(width):
    """x to W - x and y to the cell height - y."""
    return db.Trans(db.Trans.R180, width, t.HEIGHT)


def differences(layout, top):
    """Layer -> area in nm2 where the layout and its turned copy differ."""
    width = cell_width(layout, top)
    result = {}
    for name in DRAWN:
        region = db.Region(top.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()
        if region.is_empty():
            raise ImageError(f"{top.name} has nothing on {name}")
        xor = region ^ region.transformed(turn(width))
        if not xor.is_empty():
            result[name] = xor.area()
    return result


def labels(layout, top):
    texts = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS["li1.label"])).each():
        if shape.is_text():
            texts.setdefault(shape.text.string, []).append(db.Point(shape.text.x, shape.text.y))
    return texts


def label_differences(layout, top, cell):
    """Labels whose twin under the cell's net map is missing or not at the turned place."""
    width = cell_width(layout, top)
    texts = labels(layout, top)
    if not texts:
        raise ImageError(f"{top.name} has no li1 labels")
    problems = []
    for net, points in sorted(texts.items()):
        image = cell.image(net)
        if image == net:
            continue
        turned = sorted((width - p.x, t.HEIGHT - p.y) for p in points)
        found = sorted((p.x, p.y) for p in texts.get(image, []))
        if turned != found:
            problems.append(f"{net} at {[(p.x, p.y) for p in points]}, but {image} at {found}")
    return problems
