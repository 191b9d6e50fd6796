# dr_platch, P-form dual-rail latch
from ..circuit import Device, pform_frame, mirrored

FORM = "P"
INPUTS = ("D",)
OUTPUTS = ("Q",)
DRIVES = (1, 2)
FUNCTION = {"Q": "D"}

SIZES = {
    1: {"dis": 0.42, "foot": 0.42, "en": 0.64, "hold": 0.64, "down": 0.42, "up": 0.64,
        "clk": 0.64, "keepz": 0.42, "keepp": 0.42, "nandp": 0.42, "nandn": 0.42, "hinv": 0.42,
        "net": 0.64},
}


def devices(drive):
    sizes = SIZES[drive]
    # inputs are used crossed: the rail that rises on Z_T is gated by D_T, low for a 0
    network = [Device("net_T", "p", "Z_T", "D_T", "tail_T", sizes["net"])]
    return pform_frame("Q", sizes) + network + [mirrored(d) for d in network]


PLACEMENT = {
    1: {
        "n": "hinvn_T keepz_T~ keepe_T~ . dis_T~ . down_T nandnb_T~ nandna_T~",
        "p": "hinvp_T hold_T~ . net_T foot_T en_T clk_T~ up_T~ keepp_T nandp_T~",
        "columns": 13,
    },
}
