# dr_nlatch_1 with a 1.26 um output pull-down, drawn as three fingers
from etsdr.cells import dr_nlatch as base
from etsdr.cells.dr_nlatch import DRIVES, FORM, FUNCTION, INPUTS, OUTPUTS  # noqa: F401
from etsdr.circuit import Device, mirrored, nform_frame

CELL = "dr_nlatch"
SIZES = {1: dict(base.SIZES[1], down=1.26)}
PLACEMENT = base.PLACEMENT


def devices(drive):
    sizes = SIZES[drive]
    network = [Device("net_T", "n", "X_T", "D_T", "tail_T", sizes["net"])]
    return nform_frame("Q", sizes) + network + [mirrored(d) for d in network]
