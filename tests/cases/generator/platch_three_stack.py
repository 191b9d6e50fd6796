# dr_platch_1 with a third series nfet in each rail of its interlock nand
from etsdr.cells import dr_platch as base
from etsdr.cells.dr_platch import DRIVES, FORM, FUNCTION, INPUTS, OUTPUTS  # noqa: F401
from etsdr.circuit import RAILS, Device, mirrored, other, pform_frame

CELL = "dr_platch"
SIZES = base.SIZES

# no placement table: the device list names one more device per rail than the cell's own table
PLACEMENT = {}


def devices(drive):
    sizes = SIZES[drive]
    frame = [d for d in pform_frame("Q", sizes) if not d.name.startswith("nandnb_")]

    # the stack runs ENB, Q_r, Q_other, Q_r down to VGND
    for rail in RAILS:
        q, q_other = f"Q_{rail}", f"Q_{other(rail)}"
        frame += [Device(f"nandnb_{rail}", "n", f"nand_{rail}", q_other, f"nandc_{rail}", sizes["nandn"]),
                  Device(f"nandnc_{rail}", "n", f"nandc_{rail}", q, "VGND", sizes["nandn"])]
    network = [Device("net_T", "p", "Z_T", "D_T", "tail_T", sizes["net"])]
    return frame + network + [mirrored(d) for d in network]
