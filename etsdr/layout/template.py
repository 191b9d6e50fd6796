# Cell template and device placement
import math
from dataclasses import dataclass, field, replace

from ..circuit import swap_net
from .. import tech
from .rules import LICON, LICON_GATE, LICON_SPACE, DIFF_LICON, SLOT_PITCH

# all lengths in nm
HEIGHT = 5440
MIDDLE = 2720
SITE = 460
EDGE = 280                     # boundary to the first contact column, half a diffusion space clear
NDIFF_BOTTOM = 235
NDIFF_MAX = 420
PDIFF_TOP = 2485
PDIFF_MAX = 640
MIN_WIDTH = 420
NPC_LOW = 805                  # lowest poly contact, 0.09 um of npc clear of n contacts
NPC_HIGH = 1635                # highest poly contact, likewise for p contacts
NWELL_LOW = round(tech.NWELL[0] * 1000)
LONG_STEP = 85                 # a wider device stops short of its narrower neighbour's gate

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
    width: int = 0      # of this finger, in nm
    extra: bool = False # a device without a twin, drawn once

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

    def slot_x(self, slot):
        return self.x0 + slot * SLOT_PITCH

    def half_x(self, half_slot):
        return self.x0 + half_slot * SLOT_PITCH // 2


def span_of(device):
    """Gate columns for a device: odd, so that its gate stays on a gate column."""
    length = nm(device.length)
    span = 1
    while span * SLOT_PITCH < length + 2 * (LICON_GATE + LICON // 2):
        span += 2
    return span


def fingers(device, row):
    """Finger count and finger width in nm of a device in its row."""
    width = nm(device.width)
    count = -(-width // row_limit(row))
    if width % count or width // count < MIN_WIDTH or (width // count) % 5:
        raise ValueError(f"{device.name}: W = {device.width} um does not split into equal fingers of "
                         f"{MIN_WIDTH / 1000:.2f} to {row_limit(row) / 1000:.2f} um on the 5 nm grid")
    return count, width // count


def turned_device(cell, device):
    return replace(device, name=swap_net(device.name), drain=cell.image(device.drain),
                   gate=cell.image(device.gate), source=cell.image(device.source))


def plan(cell):
    """Place the devices of the lower half and check the rows. A device whose turned image is in the
    list is drawn again, turned, by the geometry; one without is drawn once, where it is placed."""
    devices = {d.name: d for d in cell.devices()}
    table = cell.placement()
    if table is None:
        raise ValueError(f"{cell.name}: no placement table")
    placed = []
    columns = 0
    used = set()
    for row in ("n", "p"):
        slot = 0
        previous = None
        for token in table.get(row, "").split():
            if token == ".":
                slot += 2
                previous = None
                continue
            flipped = token.endswith("~")
            name = token.rstrip("~")
            if name not in devices or name in used:
                raise ValueError(f"{cell.name}: placement names unknown or repeated device {name}")
            used.add(name)
            device = devices[name]
            if device.kind != row:
                raise ValueError(f"{cell.name}: {name} is not a {row}fet")
            twin = devices.get(swap_net(name)) if swap_net(name) != name else None
            extra = twin is None or twin != turned_device(cell, device)
            left, right = (device.source, device.drain) if flipped else (device.drain, device.source)
            if previous is not None and previous.right_net != left:
                raise ValueError(f"{cell.name}: {previous.device.name} and {name} share a contact "
                                 f"but not a net ({previous.right_net}, {left})")
            if previous is not None and previous.extra != extra:
                raise ValueError(f"{cell.name}: {name} shares a contact with {previous.device.name}, "
                                 f"but only one of them has a twin; put '.' between them")

            # fingers alternate drain and source, so an even count ends on the net it began with
            count, finger = fingers(device, row)
            nets = (left, right)
            for k in range(count):
                item = Placed(device, row, slot, span_of(device), nets[k % 2], nets[(k + 1) % 2], finger, extra)
                placed.append(item)
                slot = item.right
                previous = item
        columns = max(columns, slot)
    columns = max(columns, table.get("columns", 0))

    # every device left out must be the turned image of a placed one
    for name, device in devices.items():
        if name in used:
            continue
        twin = devices.get(swap_net(name))
        if twin is None or twin.name not in used or turned_device(cell, twin) != device:
            raise ValueError(f"{cell.name}: device {name} is not placed and is no turned image of a placed one")

    width = math.ceil((2 * EDGE + columns * SLOT_PITCH) / SITE) * SITE
    x0 = (width - columns * SLOT_PITCH) // 2
    result = Plan(cell, columns, width, x0, placed)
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
    room = top - bottom - 2 * DIFF_LICON
    count = max(1, (room + LICON_SPACE) // (LICON + LICON_SPACE))
    pitch = LICON + LICON_SPACE
    first = (bottom + top) // 2 - (count - 1) * pitch // 2
    return [first + i * pitch for i in range(count)]


def diff_range(item):
    width = item.width
    if item.row == "n":
        return NDIFF_BOTTOM, NDIFF_BOTTOM + width
    return PDIFF_TOP - width, PDIFF_TOP


def row_limit(row):
    return NDIFF_MAX if row == "n" else PDIFF_MAX
