# Pin access in the committed LEF
import re
from pathlib import Path

import klayout.db as db
import pytest

from etsdr import cells

LEF = Path(__file__).resolve().parent.parent / "lib" / "lef"
DRAWN = [cell.name for cell in cells.every_drawn()]
MET1_SPACE = 140
PADS = ((145, 115), (115, 145))        # met1 around a contact, 0.06 um on two opposite sides


def read(name):
    """Pins as {name: {layer: Region}} and the met1 that a block must avoid, in nm."""
    path = LEF / f"{name}.lef"
    if not path.exists():
        pytest.fail(f"{path} is missing")
    pins, obstruction = {}, db.Region()
    target, layer = None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = "obs"
        elif words[0] == "END" and len(words) > 1 and words[1] in pins:
            target = None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and target is not None:
            x1, y1, x2, y2 = (round(float(v) * 1000) for v in words[1:5])
            box = db.Box(x1, y1, x2, y2)
            if target == "obs":
                if layer == "met1":
                    obstruction.insert(box)
            else:
                target.setdefault(layer, db.Region()).insert(box)
    return pins, obstruction


def has_contact_place(li, blocked):
    """Is there a contact on the li1 whose met1 pad keeps 0.14 um from the blocked met1?"""
    keep_out = blocked.sized(MET1_SPACE - 1)

    # centres where a 0.17 um contact lies inside the li1, less those whose pad would reach the keep-out
    centres = li.merged().sized(-84)
    for half_x, half_y in PADS:
        if not (centres - keep_out.sized(half_x - 1, half_y - 1)).is_empty():
            return True
    return False


@pytest.mark.parametrize("name", DRAWN)
def test_every_signal_pin_can_be_reached_from_met1(name):
    pins, obstruction = read(name)
    rails = {"VPWR", "VGND"}
    signals = [pin for pin in pins if pin not in rails]
    assert signals, f"{name}: no signal pin in the LEF"
    rail_met1 = db.Region()
    for rail in rails & set(pins):
        rail_met1 += pins[rail].get("met1", db.Region())
    for pin in signals:
        print(f"{name}: pin {pin}")
        if "met1" in pins[pin]:
            continue
        assert "li1" in pins[pin], f"{name}: pin {pin} has neither li1 nor met1"
        assert has_contact_place(pins[pin]["li1"], obstruction + rail_met1), \
            f"{name}: pin {pin} has no place for a contact clear of the cell's met1"


def test_contact_place_needs_the_full_met1_space():
    # A 0.17 by 0.40 um li1 pin with met1 to its right. The narrow pad orientation ends 0.115 um right of
    # the contact's centre at x = 0.085 um, so met1 must start at 0.34 um or further.
    li = db.Region(db.Box(0, 0, 170, 400))
    assert has_contact_place(li, db.Region(db.Box(340, -1000, 1000, 1400)))
    assert not has_contact_place(li, db.Region(db.Box(335, -1000, 1000, 1400)))


def test_missing_lef_fails():
    with pytest.raises(pytest.fail.Exception):
        read("dr_nosuchcell_1")
