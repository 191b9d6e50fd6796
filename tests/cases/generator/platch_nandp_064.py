# dr_platch_1 with its interlock nand pfets at 0.64 um
from etsdr.cells import dr_platch as base
from etsdr.cells.dr_platch import DRIVES, FORM, FUNCTION, INPUTS, OUTPUTS  # noqa: F401
from etsdr.circuit import Device, mirrored, pform_frame

CELL = "dr_platch"
SIZES = {1: dict(base.SIZES[1], nandp=0.64)}
PLACEMENT = base.PLACEMENT


def devices(drive):
    sizes = SIZES[drive]
    network = [Device("net_T", "p", "Z_T", "D_T", "tail_T", sizes["net"])]
    return pform_frame("Q", sizes) + network + [mirrored(d) for d in network]
