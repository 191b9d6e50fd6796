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
        "n": ". nandna_T nandnb_T . down_T dis_T~ keepe_T keepz_T hinvn_T~",
        "p": "net_T foot_T . nandp_T keepp_T~ up_T clk_T en_T~ hold_T hinvp_T~",
        "seed": 3,
        "columns": 12,
    },
}
