# KLayout library and PCells
import time

import klayout.db as db
import pytest

import etsdr
from etsdr import cells, tech
from etsdr.layout import draw, frame, pcell, record

DRAWN_BASES = [base for base in cells.SPECIFIED if cells.drawn(base)]


@pytest.fixture
def quick_drawing(monkeypatch):
    """Stand in for the router with a bare boundary as wide as the drive, to keep these tests short."""
    def route(cell, log=None):
        return cell

    def write_layout(cell, layout, top):
        box = db.Box(0, 0, 460 * cell.drive, 5440)
        top.shapes(layout.layer(*tech.LAYERS["prBoundary"])).insert(box)

    monkeypatch.setattr(frame, "drawing", lambda cell, log: None)
    monkeypatch.setattr(record, "drawing", lambda cell, log: None)
    monkeypatch.setattr(draw, "route", route)
    monkeypatch.setattr(draw, "write_layout", write_layout)

    # Use a library of its own, so that the stand-in cells never reach the shared one.
    return pcell.Library()


@pytest.mark.parametrize("base", DRAWN_BASES)
def test_library_cell_equals_the_built_gds(base, layouts):
    name = f"{base}_1"
    print(f"drawing {name} through the library and comparing it with the built GDS")
    started = time.perf_counter()
    cell = etsdr.Library().create_cell(base, {"drive": 1})
    seconds = time.perf_counter() - started
    print(f"{name}: create_cell took {seconds:.2f} s")
    assert seconds < 10, f"{name}: create_cell took {seconds:.1f} s"
    layout, top = layouts[name]
    for layer, numbers in tech.LAYERS.items():
        drawn = db.Region(cell.begin_shapes_rec(cell.layout().layer(*numbers)))
        built = db.Region(top.begin_shapes_rec(layout.layer(*numbers)))
        assert (drawn ^ built).is_empty(), f"{name}: {layer} of the PCell differs from the GDS"
        assert labels(cell, numbers) == labels(top, numbers), f"{name}: {layer} labels differ"


def labels(cell, numbers):
    texts = cell.shapes(cell.layout().layer(*numbers)).each()
    return sorted((shape.text.string, shape.text.x, shape.text.y) for shape in texts if shape.is_text())


def test_library_is_registered_as_etsdr():
    lib = etsdr.Library()
    assert lib.name() == "etsdr"
    assert db.Library.library_by_name("etsdr") is lib
    assert set(lib.layout().pcell_names()) == set(DRAWN_BASES)


def test_library_twice_in_one_process_does_not_fail():
    first = etsdr.Library()
    assert etsdr.Library() is first
    pcell.Library()
    assert etsdr.Library().name() == "etsdr"


def test_create_cell_returns_the_drawn_cell_in_the_library_layout(quick_drawing):
    cell = quick_drawing.create_cell(DRAWN_BASES[0], {"drive": 1})
    assert cell.layout() is quick_drawing.layout()
    assert cell.name == f"{DRAWN_BASES[0]}_1"
    assert cell.bbox() == db.Box(0, 0, 460, 5440)


def test_pcell_placed_in_another_layout_keeps_its_size(quick_drawing):
    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell(DRAWN_BASES[0], "etsdr", {"drive": 1})
    assert cell is not None
    assert cell.dbbox() == db.DBox(0, 0, 0.46, 5.44)


def test_create_cell_refuses_a_drive_not_drawn(quick_drawing):
    with pytest.raises(cells.UnknownCell, match="drive 3"):
        quick_drawing.create_cell(DRAWN_BASES[0], {"drive": 3})
