# Pin access on met2 tracks
import klayout.db as db
import pytest

from etsdr import cells, tech
from etsdr.layout import access

DRAWN = [cell.name for cell in cells.every_drawn()]
HEIGHT = 5440


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def sketch(width, pins=(), metal=(), boundary=True):
    """A cell of the given width with li1 pins (name, box) and met1 of other nets (boxes), in nm."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("sketch")

    def layer(name):
        return top.shapes(layout.layer(*tech.LAYERS[name]))

    if boundary:
        layer("prBoundary").insert(db.Box(0, 0, width, HEIGHT))
    for name, box in pins:
        layer("li1").insert(box)
        layer("li1.pin").insert(box)
        layer("li1.label").insert(db.Text(name, db.Trans(box.center())))
    for box in metal:
        layer("met1").insert(box)
    return layout, top


@pytest.mark.parametrize("name", DRAWN)
def test_every_pin_has_a_contact_and_via_on_a_track_in_every_placement(name, gds_files):
    layout, top = read(gds_files[name])
    for placement, (copy, placed) in access.placements(layout, top).items():
        found = access.check(copy, placed)
        assert found, f"{name}: no signal pin"
        for pin, stretches in sorted(found.items()):
            print(f"{name} {placement} {pin}: {len(stretches)} stretches"
                  + (f", first {stretches[0]}" if stretches else ""))
            assert stretches, f"{name}: pin {pin} has no access on a met2 track when placed {placement}"


def test_access_needs_the_full_met1_clearance():
    # The narrowest stack is L1M1_PR_R under M1M2_PR_R, whose met1 ends 0.13 um right of the track at
    # x = 0.23 um, so the other net's met1 may start at 0.23 + 0.13 + 0.14 = 0.50 um and no nearer.
    pin = ("A", db.Box(145, 1000, 315, 1600))
    layout, top = sketch(920, [pin], [db.Box(500, 600, 640, 2000)])
    found = access.check(layout, top)["A"]
    assert found and all(a.x == 230 for a in found)
    assert {(a.contact_pad, a.via_pad) for a in found} == {((115, 145), (130, 160))}
    assert (found[0].y_low, found[0].y_high) == (1085, 1515)

    layout, top = sketch(920, [pin], [db.Box(495, 600, 640, 2000)])
    assert access.check(layout, top)["A"] == []


def test_access_clearance_holds_above_and_below():
    # The tall via (M1M2_PR_R) reaches 0.16 um over and under its centre. Over the pin's top contact
    # place at y = 1.515 um, met1 may start at 1.515 + 0.16 + 0.14 um; under its lowest at 1.085 um, it
    # may end at 1.085 - 0.16 - 0.14 um.
    pin = ("A", db.Box(145, 1000, 315, 1600))

    def tall(metal):
        layout, top = sketch(920, [pin], [metal])
        return [(a.y_low, a.y_high) for a in access.check(layout, top)["A"] if a.via_pad == (130, 160)]

    above = 1515 + 160 + 140
    assert max(high for _, high in tall(db.Box(0, above, 920, above + 140))) == 1515
    assert max(high for _, high in tall(db.Box(0, above - 5, 920, above + 140))) == 1510
    below = 1085 - 160 - 140
    assert min(low for low, _ in tall(db.Box(0, below - 140, 920, below))) == 1085
    assert min(low for low, _ in tall(db.Box(0, below - 140, 920, below + 5))) == 1090


def test_pin_between_tracks_has_no_access():
    layout, top = sketch(920, [("A", db.Box(375, 1000, 545, 1600))])
    assert access.check(layout, top)["A"] == []
    assert access.missing(layout, top) == ["A (N)", "A (FS)", "A (FN)", "A (S)"]


def test_own_met1_is_no_obstacle_but_another_nets_is():
    pin = db.Box(145, 1000, 315, 2400)
    layout, top = sketch(920, [("A", pin)])
    top.shapes(layout.layer(*tech.LAYERS["met1"])).insert(db.Box(145, 1200, 600, 1400))
    top.shapes(layout.layer(*tech.LAYERS["mcon"])).insert(db.Box(145, 1215, 315, 1385))
    assert access.check(layout, top)["A"]

    layout, top = sketch(920, [("A", pin)], [db.Box(145, 1200, 600, 1400)])
    stretches = access.check(layout, top)["A"]
    assert stretches and all(a.y_low >= 1400 + 140 + 130 or a.y_high <= 1200 - 140 - 130 for a in stretches)


def test_pin_at_the_cell_edge_keeps_half_the_met1_space():
    # a track 0.23 um from the edge leaves 0.10 um outside the narrowest stack, more than 0.07 um
    layout, top = sketch(460, [("A", db.Box(145, 1000, 315, 1600))])
    assert access.check(layout, top)["A"]


def test_width_off_the_track_pitch_fails():
    layout, top = sketch(700, [("A", db.Box(145, 1000, 315, 1600))])
    with pytest.raises(access.AccessError, match="multiple"):
        access.check(layout, top)


def test_missing_boundary_fails():
    layout, top = sketch(920, [("A", db.Box(145, 1000, 315, 1600))], boundary=False)
    with pytest.raises(access.AccessError, match="prBoundary"):
        access.check(layout, top)


def test_cell_without_pins_fails():
    layout, top = sketch(920)
    with pytest.raises(access.AccessError, match="no signal pin"):
        access.check(layout, top)


def test_unknown_pin_fails():
    layout, top = sketch(920, [("A", db.Box(145, 1000, 315, 1600))])
    with pytest.raises(access.AccessError, match="no net"):
        access.points(layout, top, "B")

