# Cell template and device placement
import math
from dataclasses import dataclass, field

from ..circuit import swap_net
from .. import tech

# all lengths in nm
HEIGHT = 5440
MIDDLE = 2720
SITE = 460
SLOT_PITCH = 480
EDGE = 280                     # boundary to the first contact column, half a diffusion space clear
NDIFF_BOTTOM = 235
NDIFF_MAX = 420
PDIFF_TOP = 2485
PDIFF_MAX = 640
NPC_LOW = 805                  # lowest poly contact, 0.09 um of npc clear of n contacts
NPC_HIGH = 1635                # highest poly contact, likewise for p contacts

CONTACT = 170
CONTACT_SPACE = 170
DIFF_ENCLOSURE = 60
LI_EXTENSION = 80
POLY_ENDCAP = 130
PAD_HALF_X = 135               # poly around a poly contact, 0.05 um in x
PAD_HALF_Y = 165               # and 0.08 um in y
GATE_CLEAR = 55                # diffusion contact to gate
POLY_CONTACT_NDIFF = 190       # poly contact to n diffusion
POLY_CONTACT_PDIFF = 235       # poly contact to p diffusion, with the psdm enclosure added
NWELL_LOW = round(tech.NWELL[0] * 1000)
LONG_STEP = 85                 # a wider device stops short of its narrower neighbour's gate
RAIL_HALF = 240
LI_HALF = 85


def nm(value_um):
    return int(round(value_um * 1000))


def flip(y):
    return HEIGHT - y


@dataclass
class Placed:
    device: object
    row: str            # "n" or "p", lower half
    left: int           # slot index of the left terminal
    span: int           # gate columns taken
    left_net: str
    right_net: str

    @property
    def right(self):
        return self.left + self.span

    @property
    def gate_slot(self):
        """Position of the gate centre in half slots."""
        return 2 * self.left + self.span


@dataclass
class Plan:
    cell: object
    columns: int
    width: int
    x0: int
    placed: list = field(default_factory=list)
    seed: int = 1

    def slot_x(self, slot):
        return self.x0 + slot * SLOT_PITCH

    def half_x(self, half_slot):
        return self.x0 + half_slot * SLOT_PITCH // 2


def span_of(device):
    """Gate columns for a device: odd, so that its gate stays on a gate column."""
    length = nm(device.length)
    span = 1
    while span * SLOT_PITCH < length + 2 * (GATE_CLEAR + CONTACT // 2):
        span += 2
    return span


def plan(cell):
    """Place the rail T devices of the lower half and check the rows."""
    devices = {d.name: d for d in cell.devices()}
    table = cell.placement()
    placed = []
    columns = 0
    for row in ("n", "p"):
        slot = 0
        previous = None
        for token in table[row].split():
            if token == ".":
                slot += 2
                previous = None
                continue
            flipped = token.endswith("~")
            name = token.rstrip("~")
            if name not in devices:
                raise ValueError(f"{cell.name}: placement names unknown device {name}")
            device = devices.pop(name)
            if device.kind != row:
                raise ValueError(f"{cell.name}: {name} is not a {row}fet")
            left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
            if previous is not None and previous.right_net != left:
                raise ValueError(f"{cell.name}: {previous.device.name} and {name} share a contact "
                                 f"but not a net ({previous.right_net}, {left})")
            item = Placed(device, row, slot, span_of(device), left, right)
            placed.append(item)
            slot = item.right
            previous = item
        columns = max(columns, slot)
    columns = max(columns, table.get("columns", 0))

    # the rail F devices are the mirror images; every other device must be placed
    for name in list(devices):
        partner = swap_net(name)
        if partner == name or not any(p.device.name == partner for p in placed):
            raise ValueError(f"{cell.name}: device {name} is not placed")
        del devices[name]

    width = math.ceil((2 * EDGE + columns * SLOT_PITCH) / SITE) * SITE
    x0 = (width - columns * SLOT_PITCH) // 2 // 5 * 5
    result = Plan(cell, columns, width, x0, placed, table.get("seed", 1))
    check_columns(result)
    return result


def check_columns(plan):
    """A gate column holds at most one poly contact in each half."""
    gates = {}
    for item in plan.placed:
        gates.setdefault(item.gate_slot, []).append(item)
    for column, items in gates.items():
        if len(items) == 2 and items[0].device.gate != items[1].device.gate:
            continue
        if len(items) > 2:
            raise ValueError(f"{plan.cell.name}: three gates on column {column}")
    for a in plan.placed:
        for b in plan.placed:
            if a is b or a.row != b.row:
                continue
            if a.left < b.right and b.left < a.right:
                raise ValueError(f"{plan.cell.name}: {a.device.name} overlaps {b.device.name}")


def contacts(bottom, top):
    """Centres of the diffusion contacts that fit between bottom and top."""
    room = top - bottom - 2 * DIFF_ENCLOSURE
    count = max(1, (room + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
    pitch = CONTACT + CONTACT_SPACE
    first = (bottom + top) // 2 - (count - 1) * pitch // 2
    return [first + i * pitch for i in range(count)]


def diff_range(item):
    width = nm(item.device.width)
    if item.row == "n":
        return NDIFF_BOTTOM, NDIFF_BOTTOM + width
    return PDIFF_TOP - width, PDIFF_TOP


def row_limit(row):
    return NDIFF_MAX if row == "n" else PDIFF_MAX
