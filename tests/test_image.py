# Turned halves of the drawn cells
import klayout.db as db
import pytest

from etsdr import cells, tech
from etsdr.layout import image

from conftest import DRAWN


def copy_of(layouts, name):
    layout, top = layouts[name]
    copy = db.Layout()
    copy.dbu = layout.dbu
    new_top = copy.create_cell(top.name)
    new_top.copy_tree(top)
    return copy, new_top


@pytest.mark.parametrize("name", DRAWN)
def test_layout_turned_is_itself_on_every_drawn_layer(layouts, name):
    layout, top = layouts[name]
    print(f"{name}: comparing {len(image.DRAWN)} layers with their turned copies")
    assert image.differences(layout, top) == {}


@pytest.mark.parametrize("name", DRAWN)
def test_labels_of_each_pair_sit_at_turned_places(layouts, name):
    layout, top = layouts[name]
    assert image.label_differences(layout, top, cells.get(*cells.split(name))) == []


def test_one_shape_off_the_image_is_found(layouts):
    layout, top = copy_of(layouts, DRAWN[0])
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(db.Box(300, 1000, 440, 1140))
    assert set(image.differences(layout, top)) == {"met1"}


def test_moved_label_is_found(layouts):
    layout, top = copy_of(layouts, DRAWN[0])
    shapes = top.shapes(layout.layer(*tech.LAYERS["li1.label"]))
    moved = next(s for s in shapes.each() if s.is_text() and s.text.string == "Q_T")
    moved.text = db.Text("Q_T", db.Trans(moved.text.x + 10, moved.text.y))
    problems = image.label_differences(layout, top, cells.get(*cells.split(DRAWN[0])))
    assert problems and all("Q_" in p for p in problems)


def test_missing_boundary_or_layer_fails(layouts):
    layout, top = copy_of(layouts, DRAWN[0])
    top.shapes(layout.layer(*tech.LAYERS["mcon"])).clear()
    with pytest.raises(image.ImageError, match="mcon"):
        image.differences(layout, top)
    top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).clear()
    with pytest.raises(image.ImageError, match="prBoundary"):
        image.differences(layout, top)
