# The N-form frame of dr_nlatch_1 around a dr_xor2 network
from etsdr.cells import dr_nlatch
from etsdr.circuit import Device, nform_frame

CELL = "dr_xor2"
FORM = "N"
INPUTS = ("A", "B")
OUTPUTS = ("Y",)
DRIVES = (1,)
FUNCTION = {"Y": "A ^ B"}
SIZES = dr_nlatch.SIZES

# the turn exchanges B only, because A ^ !B = !(A ^ B); A_T and A_F are each their own image
IMAGE = {"A_T": "A_T", "A_F": "A_F"}

# no placement table: the build puts the network beside the frame record's rows
PLACEMENT = {}


def network(rail, sizes):
    """X_r falls through A_T with B_F or A_F with B_T on rail T, and their images on rail F."""
    other = "F" if rail == "T" else "T"
    x, tail = f"X_{rail}", f"tail_{rail}"
    b_low, b_high = f"B_{other}", f"B_{rail}"
    width = sizes["net"]
    return [Device(f"na1_{rail}", "n", x, "A_T", f"sa_{rail}", width),
            Device(f"nb1_{rail}", "n", f"sa_{rail}", b_low, tail, width),
            Device(f"na2_{rail}", "n", x, "A_F", f"sb_{rail}", width),
            Device(f"nb2_{rail}", "n", f"sb_{rail}", b_high, tail, width)]


def devices(drive):
    sizes = SIZES[drive]
    return nform_frame("Y", sizes) + network("T", sizes) + network("F", sizes)
