# dr_nlatch_1 with one nfet on X_T that has no twin on rail F
from etsdr.cells import dr_nlatch as base
from etsdr.cells.dr_nlatch import DRIVES, FORM, FUNCTION, INPUTS, OUTPUTS  # noqa: F401
from etsdr.circuit import Device, mirrored, nform_frame

CELL = "dr_nlatch"
SIZES = base.SIZES
PLACEMENT = {}


def devices(drive):
    sizes = SIZES[drive]
    network = [Device("net_T", "n", "X_T", "D_T", "tail_T", sizes["net"])]
    extra = [Device("extra_T", "n", "X_T", "D_T", "tail_T", 0.42)]
    return nform_frame("Q", sizes) + network + [mirrored(d) for d in network] + extra
