# Template geometry of the drawn cells
import klayout.db as db
import pytest

from etsdr import cells, tech

DRAWN = [cell.name for cell in cells.every_drawn()]
HEIGHT = 5440
MIDDLE = 2720
RAIL_HALF = 240
LI_RAIL_HALF = 85
RAILS = (("VGND", 0), ("VPWR", MIDDLE), ("VGND", HEIGHT))


def regions(layout, top):
    return {name: db.Region(top.begin_shapes_rec(layout.layer(*numbers))).merged()
            for name, numbers in tech.LAYERS.items()}


@pytest.fixture(params=DRAWN)
def drawn(request, layouts):
    layout, top = layouts[request.param]
    shapes = regions(layout, top)
    boundary = shapes["prBoundary"].bbox()
    return request.param, layout, top, shapes, boundary.width()


def band(width, y, half):
    return db.Region(db.Box(0, y - half, width, y + half))


def test_at_least_one_cell_is_drawn():
    assert DRAWN, "cells.every_drawn() is empty"


def test_height_is_5_44_um_and_width_a_multiple_of_0_46_um(drawn):
    name, _, _, shapes, width = drawn
    boundary = shapes["prBoundary"].bbox()
    assert (boundary.bottom, boundary.top) == (0, HEIGHT), name
    assert boundary.left == 0, name
    assert width > 0 and width % 460 == 0, f"{name}: width {width} nm"


def test_boundary_and_standardc_cover_the_cell(drawn):
    name, _, _, shapes, width = drawn
    cell_box = db.Region(db.Box(0, 0, width, HEIGHT))
    for marker in ("prBoundary", "areaid.sc"):
        assert (shapes[marker] ^ cell_box).is_empty(), f"{name}: {marker} is not the cell box"
    for layer in ("diff", "poly", "licon1"):
        assert (shapes[layer] - cell_box).is_empty(), f"{name}: {layer} outside the boundary"


def test_rails_on_met1_are_0_48_um_wide_at_0_2_72_and_5_44_um(drawn):
    name, layout, top, shapes, width = drawn
    pins = {(box.left, box.bottom, box.right, box.top) for box in
            (shape.bbox() for shape in top.shapes(layout.layer(*tech.LAYERS["met1.pin"])).each())}
    for net, y in RAILS:
        rail = band(width, y, RAIL_HALF)
        assert (rail - shapes["met1"]).is_empty(), f"{name}: {net} at y = {y} nm is not covered by met1"
        assert (0, y - RAIL_HALF, width, y + RAIL_HALF) in pins, f"{name}: no {net} pin at y = {y} nm"

        # check that a line just outside each edge is not wholly met1
        for edge in (y - RAIL_HALF - 10, y + RAIL_HALF):
            line = db.Region(db.Box(0, edge, width, edge + 10))
            assert not (line - shapes["met1"]).is_empty(), f"{name}: {net} rail wider than 0.48 um"


def test_rail_labels_name_vgnd_and_vpwr(drawn):
    name, layout, top, _, width = drawn
    labels = {}
    for shape in top.shapes(layout.layer(*tech.LAYERS["met1.label"])).each():
        if shape.is_text():
            labels.setdefault(shape.text.string, set()).add(shape.text.y)
    assert labels.get("VGND") == {0, HEIGHT}, f"{name}: VGND labels at {labels.get('VGND')}"
    assert labels.get("VPWR") == {MIDDLE}, f"{name}: VPWR labels at {labels.get('VPWR')}"


def test_rails_have_li1_and_mcon_under_them(drawn):
    name, _, _, shapes, width = drawn
    for net, y in RAILS:
        li = band(width, y, LI_RAIL_HALF)
        contacts = shapes["mcon"] & band(width, y, RAIL_HALF)
        assert not contacts.is_empty(), f"{name}: no mcon under {net} at y = {y} nm"

        # The li1 under VPWR is cut where a signal crosses the middle of the cell.
        if net == "VGND":
            assert (li - shapes["li1"]).is_empty(), f"{name}: li1 under {net} at y = {y} nm is broken"
        else:
            assert not (li & shapes["li1"]).is_empty(), f"{name}: no li1 under {net}"


def test_nwell_spans_1_305_to_4_135_um(drawn):
    name, _, _, shapes, width = drawn
    well = shapes["nwell"]
    assert not well.is_empty(), f"{name}: no nwell"
    assert (well.bbox().bottom, well.bbox().top) == (1305, 4135), f"{name}: nwell {well.bbox()}"
    assert (db.Region(db.Box(0, 1305, width, 4135)) - well).is_empty(), f"{name}: nwell has gaps"
