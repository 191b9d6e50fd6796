# SKY130 process data
import os
from pathlib import Path

KIT = "sky130A"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"

# layer numbers as in the kit's GDS map
LAYERS = {
    "nwell": (64, 20),
    "nwell.pin": (64, 16),
    "nwell.label": (64, 5),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "hvtp": (78, 44),
    "npc": (95, 20),
    "areaid.sc": (81, 4),
    "prBoundary": (235, 4),
}

SITE = "unithddbl"
SITE_WIDTH = 0.46
CELL_HEIGHT = 5.44
HALF = CELL_HEIGHT / 2
RAIL_WIDTH = 0.48
LI_RAIL_WIDTH = 0.17
NWELL = (1.305, 4.135)
LENGTH = 0.15
MIN_WIDTH = 0.42
DBU = 0.001


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = Path(root) / KIT
    if not path.is_dir():
        raise RuntimeError(f"PDK_ROOT holds no {KIT} ({path})")
    return path


def model_library():
    return pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
