# Gap fill inside a net
import klayout.db as db
import pytest

from etsdr.layout import draw, rules
from etsdr.layout.geometry import Rect, Shapes
from etsdr.layout.rules import SPACING

MET1 = SPACING["met1"]


def errors(shapes, net):
    region = draw.net_region(shapes, "met1", net)
    return region.space_check(MET1, False, db.Metrics.Euclidian).count()


def corner_pair(gap):
    """A via's met1 pad and a pin's met1 pad of one net, corner to corner, gap nm apart on each axis."""
    shapes = Shapes()
    shapes.add("met1", Rect(4745, 1245, 5035, 1475), "Q_F")
    shapes.add("met1", Rect(5035 + gap, 1475 + gap, 5355 + gap, 1735 + gap), "Q_F")
    return shapes


def test_corners_nearer_than_the_spacing_are_joined():
    for gap, joined in ((95, True), (100, False)):
        shapes = corner_pair(gap)
        before = errors(shapes, "Q_F")
        draw.close_gaps(shapes)
        after = errors(shapes, "Q_F")
        print(f"corners {gap} nm apart on each axis ({(2 * gap * gap) ** 0.5:.0f} nm): {before} errors before, "
              f"{after} after the fill")
        assert after == 0 and (before > 0) == joined
        corners = [(rect.x1, rect.y1, rect.x2, rect.y2) for rect, _ in shapes.layers["met1"]]
        assert all(value % rules.GRID == 0 for corner in corners for value in corner), corners


def test_a_fill_near_another_net_fails():
    shapes = corner_pair(95)
    shapes.add("met1", Rect(5180, 1300, 5320, 1420), "Q_T")
    print("another net 145 nm beside the via pad and 150 nm below the pin pad, but nearer than the spacing to "
          "the fill between their corners")
    everything = db.Region([db.Box(r.x1, r.y1, r.x2, r.y2) for r, _ in shapes.layers["met1"]]).merged()
    assert everything.space_check(MET1, False, db.Metrics.Projection).is_empty()
    with pytest.raises(ValueError, match="comes near another net"):
        draw.close_gaps(shapes)
